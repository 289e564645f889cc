import itertools

import numpy as np
import pytest

from laveff import kit, sweep


def points(name):
    axes = sweep.grid(name)
    return {tuple(np.round(p, 6)) for p in itertools.product(axes["vgs"], axes["vds"], axes["vbs"])}


def test_held_out_points_are_disjoint_from_training():
    assert not points("training") & points("held_out")


def test_held_out_covers_both_ends_of_vbs():
    assert {0.0, -1.8} <= set(sweep.grid("held_out")["vbs"].tolist())


def test_axes_have_the_planned_counts():
    training, held = sweep.grid("training"), sweep.grid("held_out")
    assert (len(training["vgs"]), len(training["vds"]), len(training["vbs"])) == (41, 41, 5)
    assert (len(held["vgs"]), len(held["vds"]), len(held["vbs"])) == (40, 40, 6)


def test_grids_reach_past_the_supply_and_into_forward_bias():
    training, held = sweep.grid("training"), sweep.grid("held_out")
    assert training["vds"][0] == 0.025 and training["vds"][-1] == 2.0 and training["vgs"][-1] == 2.0
    assert held["vds"][0] == 0.0375 and held["vds"][-1] == 1.975
    assert training["vbs"].max() == 0.2 and held["vbs"].max() == 0.1


def test_vds_is_never_zero():
    for name in sweep.GRIDS:
        assert np.all(sweep.grid(name)["vds"] >= 0.025)


def test_pfet_deck_sweeps_its_own_signs(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit_lib = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    kit_lib.parent.mkdir(parents=True)
    kit_lib.write_text("* empty\n")
    text = sweep.sweep_deck("pfet_01v8", 25, [(1.0, 0.15)]).text
    assert "dc vg 0 -2 -0.05" in text
    assert "foreach vbs 1.8 1.2 0.6 0 -0.2" in text
    assert "foreach vds -0.025 -0.05 -0.1 -0.15" in text
    assert "dc vg -0.025 -1.975 -0.05" in text
    assert "foreach vds -0.0375 -0.075 -0.125" in text
    nfet = sweep.sweep_deck("nfet_01v8", 25, [(1.0, 0.15)]).text
    assert "dc vg 0 2 0.05" in nfet
    assert "foreach vbs -1.8 -1.2 -0.6 0 0.2" in nfet
    assert "foreach vds 0.025 0.05 0.1" in nfet


def test_no_held_out_vgs_or_vds_equals_a_training_value():
    # review D3: one grid serves every device and temperature, so one check covers them
    training, held = sweep.grid("training"), sweep.grid("held_out")
    for bias in ("vgs", "vds"):
        assert not set(np.round(training[bias], 6)) & set(np.round(held[bias], 6)), bias


# TEMPERATURE GRID

def grid_table(added, training=(-40, 25, 125, 150), held_out=(0, 100)):
    return {"training": list(training), "held_out": list(held_out), "added": list(added)}


@pytest.mark.parametrize("added", [[9], [91], [-9], [109]])
def test_a_training_temperature_closer_than_10_c_to_a_held_out_one_is_refused(added):
    with pytest.raises(kit.KitError, match=f"training temperature {added[0]} C lies"):
        kit.check_temperature_grid(grid_table(added))


@pytest.mark.parametrize("added", [[10], [90], [-10], [110]])
def test_a_training_temperature_10_c_away_is_taken(added):
    assert kit.check_temperature_grid(grid_table(added))["added"] == added


def test_a_requirements_training_temperature_is_held_to_the_same_gap():
    with pytest.raises(kit.KitError, match="training temperature 95 C lies 5 C from held-out 100 C"):
        kit.check_temperature_grid(grid_table([], training=(-40, 25, 95, 150)))


@pytest.mark.parametrize("table, words", [
    (None, r"\[temperature\] is missing"),
    ({"training": [25], "held_out": [0], "added": 10}, "temperature.added must be a list"),
    ({"training": [25.5], "held_out": [0]}, "temperature.training must be a list"),
    ({"training": [25], "held_out": []}, "must not be empty"),
    ({"training": [25, 25], "held_out": [0]}, "stands twice"),
    ({"training": [25], "held_out": [0], "added": [25]}, "stands twice"),
])
def test_a_garbled_temperature_table_fails(table, words):
    with pytest.raises(kit.KitError, match=words):
        kit.check_temperature_grid(table)


def test_added_card_temperatures_stand_beside_the_six_corners():
    assert kit.temperatures() == [-40, 0, 25, 100, 125, 150]
    assert kit.sweep_temperatures() == sorted(kit.temperatures() + kit.devices()["temperature"]["added"])
    assert kit.training() == [-40, 25, 125, 150] + kit.devices()["temperature"]["added"]


# UNION GRID OF PLAYBACK

def test_the_union_grid_holds_every_value_of_either_grid():
    union = sweep.grid(sweep.UNION)
    assert (len(union["vgs"]), len(union["vds"]), len(union["vbs"])) == (81, 81, 9)
    assert np.allclose(np.diff(union["vgs"]), 0.025)
    assert points("training") | points("held_out") <= points(sweep.UNION)
    assert {-1.2, -0.6, 0.2, -1.5, 0.1} <= set(union["vbs"].tolist())


def _index(axes, vgs, vds, vbs):
    return tuple(int(np.flatnonzero(np.isclose(axes[bias], value))[0])
                 for bias, value in (("vbs", vbs), ("vds", vds), ("vgs", vgs)))


@pytest.mark.parametrize("vgs, vds, vbs, seen", [
    (1.1, 0.1, -1.2, True),            # a training point
    (1.125, 0.075, -1.2, False),       # held-out Vgs and Vds at a training Vbs (issue case at -40 C)
    (0.8, 0.175, 0.1, False),          # training Vgs, held-out Vds and Vbs
    (1.0, 0.025, 0.1, False),          # training Vgs and Vds, held-out Vbs
    (1.0, 0.1, 0.0, True),             # Vbs = 0 lies on both grids
    (1.125, 0.075, -1.5, False),       # the held-out lattice
])
def test_at_a_training_temperature_only_training_points_are_left_out(vgs, vds, vbs, seen):
    axes = sweep.grid(sweep.UNION)
    assert sweep.unseen(axes, 25)[_index(axes, vgs, vds, vbs)] == (not seen)
    assert sweep.unseen(axes, -40)[_index(axes, vgs, vds, vbs)] == (not seen)
    # no fit is trained at 0 or 100 C, so every bias there is unseen
    assert sweep.unseen(axes, 0)[_index(axes, vgs, vds, vbs)] and sweep.unseen(axes, 100)[_index(axes, vgs, vds, vbs)]


def test_the_unseen_count_at_a_training_temperature():
    axes = sweep.grid(sweep.UNION)
    assert int(sweep.unseen(axes, 25).sum()) == 81 * 81 * 9 - 41 * 41 * 5


def test_the_playback_deck_sweeps_the_union_grid_alone():
    from laveff import playback

    deck = sweep.sweep_deck("nfet_01v8", 25, [(1.0, 0.15)], None, {"title": "playback"}, grids=(playback.GRID,))
    assert list(deck.outputs) == ["union.txt"] and deck.outputs["union.txt"] == 81 * 81 * 9
    assert deck.text.count("wrdata") == 1 and "dc vg 0 2 0.025" in deck.text


def test_the_near_vth_grid_lies_on_training_vds_and_vbs_with_held_out_vgs():
    near, training, held = sweep.grid(sweep.NEAR_VTH), sweep.grid("training"), sweep.grid("held_out")
    assert np.array_equal(near["vds"], training["vds"]) and np.array_equal(near["vbs"], training["vbs"])
    assert np.array_equal(near["vgs"], held["vgs"])


def test_a_sweep_bench_deck_holds_no_near_vth_grid():
    deck = sweep.sweep_deck("nfet_01v8", 25, [(1.0, 0.15)])
    assert set(deck.outputs) == {"training.txt", "held_out.txt"}
    assert set(sweep.sweep_deck("nfet_01v8", 25, [(1.0, 0.15)], grids=sweep.SWEPT).outputs) == \
        {"training.txt", "held_out.txt", "near_vth.txt"}
