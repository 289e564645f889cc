import numpy as np
import pytest

from laveff import fit, kit

CONFIG = {"subset": {"max_points": 400, "vds": [0.05, 1.0], "near_vth": 2, "vgs_step": 0.2,
                     "below_vth": [0.1, 0.3]}}


def made_up_points():
    vbs, vds, vgs = np.meshgrid([-1.2, 0.0], [0.05, 0.5, 1.0], np.round(np.arange(0, 2.0001, 0.05), 6),
                                indexing="ij")
    vth = 0.52 + 0.1 * np.abs(vbs) - 0.02 * vds
    current = 1e-4 * np.maximum(vgs - vth, 0.0) ** 2 + 1e-12
    return fit.Points("n", 0.65, 0.15, 25.0, vgs.ravel(), vds.ravel(), vbs.ravel(), current.ravel(),
                      vth.ravel(), 2e-4)


def test_subset_keeps_the_first_points_above_vth_of_every_curve():
    found = made_up_points()
    chosen = fit.subset(found, CONFIG)
    for vds in (0.05, 1.0):
        for vbs in (-1.2, 0.0):
            on = np.isclose(chosen.vds, vds) & np.isclose(chosen.vbs, vbs)
            vth = 0.52 + 0.1 * abs(vbs) - 0.02 * vds
            above = np.sort(chosen.vgs[on & chosen.above])
            grid = np.round(np.arange(0, 2.0001, 0.05), 6)
            first = grid[grid > vth][:2]
            assert above[:2] == pytest.approx(first)
            # then every 0.2 V, and two points under vth
            assert np.diff(above[1:]) == pytest.approx([0.15] + [0.2] * (len(above) - 3))
            assert np.sum(on & ~chosen.above) == 2
    assert not np.any(np.isclose(chosen.vds, 0.5))


def test_subset_just_past_its_limit_fails():
    count = fit.subset(made_up_points(), CONFIG).vgs.size
    exact = {"subset": dict(CONFIG["subset"], max_points=count)}
    assert fit.subset(made_up_points(), exact).vgs.size == count
    with pytest.raises(kit.KitError, match=f"holds {count} points"):
        fit.subset(made_up_points(), {"subset": dict(CONFIG["subset"], max_points=count - 1)})


@pytest.mark.parametrize("change, words", [
    ({"vds": [0.07]}, "Vds 0.07 V is not on the grid"),
    ({"near_vth": "two"}, "near_vth must be int or float"),
])
def test_subset_with_a_bad_setting_fails(change, words):
    with pytest.raises(kit.KitError, match=words):
        fit.subset(made_up_points(), {"subset": dict(CONFIG["subset"], **change)})


def test_subset_with_a_missing_setting_fails():
    table = dict(CONFIG["subset"])
    del table["vgs_step"]
    with pytest.raises(kit.KitError, match="subset.vgs_step is missing"):
        fit.subset(made_up_points(), {"subset": table})


@pytest.mark.parametrize("field, value, words", [
    ("current", np.array([1.0, np.nan]), "not finite"),
    ("vth", np.array([0.5]), "one length"),
    ("ion", 0.0, "Ion must be positive"),
])
def test_points_refuse_garbled_input(field, value, words):
    values = dict(polarity="n", width=1.0, length=0.15, temp=25.0, vgs=np.array([1.0, 1.2]),
                  vds=np.array([0.1, 0.1]), vbs=np.array([0.0, 0.0]), current=np.array([1e-5, 2e-5]),
                  vth=np.array([0.5, 0.5]), ion=1e-4)
    values[field] = value
    with pytest.raises(ValueError, match=words):
        fit.Points(**values)


@pytest.mark.parametrize("points, norm", [(17, 0.05), (34, 0.1), (296, 0.05 * 296 / 17)])
def test_stop_norm_keeps_the_thesis_per_point_tolerance(points, norm):
    assert fit.stop_norm(points) == pytest.approx(norm)
