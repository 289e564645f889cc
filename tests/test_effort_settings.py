import tomllib

import pytest

from laveff import kit
from laveff.effort import netlist, surface

INV = "sky130_fd_sc_hd__inv_2"


def with_config(monkeypatch, change):
    """config/effort.toml as committed, changed by change(dict), served to the settings readers."""
    with open(kit.CONFIG / "effort.toml", "rb") as handle:
        config = tomllib.load(handle)
    change(config)
    real = kit.load_config
    monkeypatch.setattr(kit, "load_config", lambda name: config if name == "effort.toml" else real(name))
    return config


# DECK FAMILIES

def test_held_out_chains_take_their_own_transient_keys(monkeypatch):
    with_config(monkeypatch, lambda c: c["transient"].update(held_out={"max_step": 7e-12, "trtol": 3}))
    training, held = netlist.settings(INV, "A"), netlist.settings(INV, "A", held_out=True)
    assert held["max_step"] == 7e-12 and held["trtol"] == 3
    assert training["max_step"] != 7e-12
    assert {key: held[key] for key in ("step", "stop", "chgtol")} == \
        {key: training[key] for key in ("step", "stop", "chgtol")}


def test_held_out_surfaces_take_their_own_transient_keys(monkeypatch):
    with_config(monkeypatch, lambda c: c["surface"].update(held_out={"max_step": 9e-12, "chgtol": 1e-17}))
    grid, held = surface.settings(), surface.settings(held_out=True)
    assert held["max_step"] == 9e-12 and held["chgtol"] == 1e-17
    assert grid["max_step"] != 9e-12 and grid["window"] == held["window"]


def test_a_family_without_a_table_keeps_the_common_keys(monkeypatch):
    def drop(config):
        config["transient"].pop("held_out", None)
        config["surface"].pop("held_out", None)
    with_config(monkeypatch, drop)
    assert netlist.settings(INV, "A", held_out=True) == netlist.settings(INV, "A")
    assert surface.settings(held_out=True) == surface.settings()


@pytest.mark.parametrize("own, message", [
    ({"stop": 9e-9}, "transient.held_out.stop is not a transient key"),
    ({"max_step": "5ps"}, "max_step"),
    (5e-12, "transient.held_out must be a table"),
])
def test_a_garbled_family_table_fails(monkeypatch, own, message):
    with_config(monkeypatch, lambda c: c["transient"].update(held_out=own))
    with pytest.raises(kit.KitError, match=message):
        netlist.settings(INV, "A", held_out=True)


@pytest.mark.parametrize("key", ["max_step", "trtol", "chgtol"])
def test_a_surface_tolerance_of_zero_fails(monkeypatch, key):
    with_config(monkeypatch, lambda c: c["surface"].update(held_out={key: 0.0}))
    with pytest.raises(kit.KitError, match="must be positive"):
        surface.settings(held_out=True)


def test_the_decks_carry_the_family_s_tolerances(monkeypatch):
    with_config(monkeypatch, lambda c: c["transient"].update(held_out={"max_step": 7e-12, "trtol": 3,
                                                                        "chgtol": 2e-18}))
    from laveff.effort import cells
    arc = cells.load([INV])[INV][0]
    own = netlist.settings(INV, "A", held_out=True)
    deck = netlist.chain_deck(arc, arc.states[0], 25, [netlist.natural(3)], cells.netlist_path(INV), None, own)
    assert "tran 1e-12 5.1e-09 0 7e-12" in deck.text
    assert "option trtol=3 chgtol=2e-18" in deck.text
    assert deck.options["trtol"] == 3 and deck.options["chgtol"] == 2e-18


# SURFACE GRID

@pytest.mark.parametrize("passes", [0.1e-9, [], ["0.1 ns"], [True]])
def test_a_garbled_slew_split_list_fails(monkeypatch, passes):
    with_config(monkeypatch, lambda c: c["surface"].update(split_slews_above=passes))
    with pytest.raises(kit.KitError, match="split_slews_above"):
        surface.settings()


def test_each_slew_split_pass_adds_middles_above_its_bound(monkeypatch):
    monkeypatch.setattr(surface.kitlib, "axes", lambda cell, paths: ([1.0, 2.0, 4.0, 8.0], [1.0, 4.0]))
    config = {"split_slews_above": [2.5, 5.0], "split_loads_above": 0.0}
    slews, loads = surface.grid_axes(INV, config, libraries={25: "made-up"})
    # first pass: (2, 4) and (4, 8) end above 2.5; second: every interval of the split axis
    # that ends above 5, and the last
    middle_48 = 32.0 ** 0.5
    assert list(slews) == pytest.approx([1.0, 2.0, 8.0 ** 0.5, 4.0, (4.0 * middle_48) ** 0.5, middle_48,
                                         (middle_48 * 8.0) ** 0.5, 8.0])
    assert list(loads) == pytest.approx([1.0, 2.0, 4.0])
