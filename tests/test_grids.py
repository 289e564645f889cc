import itertools

import numpy as np

from laveff import sweep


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
