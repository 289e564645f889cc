import json
import subprocess
import sys

import numpy as np
import pytest

from laveff import fit, kit
from laveff.ga import genes as gene_table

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


# COMMAND LINE REFUSALS

def laveff(build, *words):
    done = subprocess.run([sys.executable, "-m", "laveff", "--build", str(build), "--jobs", "1", *words],
                          cwd=kit.ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return done.returncode, done.stderr.splitlines()


def fit_record(device="nfet_01v8", size=(0.65, 0.15), temp=25):
    """A record as fit_record writes it before the trust-region stage, every gene at its low end."""
    polarity = kit.device(device)["polarity"]
    values = {gene.name: gene.low for gene in gene_table.load(polarity=polarity)}
    values.update(gene_table.fixed(polarity=polarity), tox=4.1e-9, tnom=float(temp))
    return {"device": device, "temp": temp, "geometry": list(size), "values": values, "stage": "polish"}


def write_fits(build, *changes):
    fits = build / "fits"
    fits.mkdir(parents=True)
    paths = []
    for size, change in zip(kit.geometries(), changes):
        record = fit_record(size=size)
        change(record)
        path = fits / f"nfet_01v8_{size[0]:g}x{size[1]:g}_025C.json"
        path.write_text(json.dumps(record, indent=1) + "\n")
        paths.append(path)
    return paths


def keep(record):
    pass


@pytest.mark.parametrize("change, words", [
    (lambda r: r["values"].pop("k1"), ": values have no k1"),
    (lambda r: r["values"].update(vth0=3.0), ": vth0 = 3 lies outside its range 0.2 .. 0.9 in config/genes.toml"),
    (lambda r: r["values"].update(u0=-0.02), ": u0 = -0.02 lies outside its range 0.005 .. 0.08 in config/genes.toml"),
    (lambda r: r.pop("geometry"), " has no geometry"),
])
@pytest.mark.parametrize("sample", [True, False])
def test_refine_refuses_a_bad_record_before_any_work(tmp_path, change, words, sample):
    build = tmp_path / "build"
    _, bad = write_fits(build, keep, change)
    before = bad.read_text()
    code, err = laveff(build, "refine", *(["--sample"] if sample else []))
    assert code == 1
    assert err == [f"laveff: {bad}{words}"]
    assert bad.read_text() == before


def test_refine_names_a_truncated_record(tmp_path):
    build = tmp_path / "build"
    _, bad = write_fits(build, keep, keep)
    bad.write_text(bad.read_text()[:200])
    code, err = laveff(build, "refine")
    assert code == 1 and len(err) == 1
    assert err[0].startswith(f"laveff: fit record {bad} cannot be read: ")


def test_refine_of_good_records_asks_for_their_sweep(tmp_path):
    build = tmp_path / "build"
    first, _ = write_fits(build, keep, keep)
    code, err = laveff(build, "refine")
    assert code == 1
    assert err == [f"laveff: {first}: sweep of nfet_01v8 at 25 C is missing: run 'laveff sweep' first"]


def test_fit_of_an_unknown_device_names_the_known_ones(tmp_path):
    code, err = laveff(tmp_path / "build", "fit", "--device", "nokit")
    known = ", ".join(kit.devices()["devices"])
    assert code == 1
    assert err == [f"laveff: unknown device 'nokit': known are {known}"]
    assert not (tmp_path / "build").exists()


def test_refine_of_a_swept_bin_lacking_k1_gives_one_line(tmp_path):
    build = tmp_path / "build"
    code, err = laveff(build, "sweep", "--device", "nfet_01v8", "--temp", "25", "--geometry", "0.65/0.15")
    assert code == 0, err
    record = fit_record(size=(0.65, 0.15))
    del record["values"]["k1"]
    path = build / "fits" / "nfet_01v8_0.65x0.15_025C.json"
    path.parent.mkdir()
    path.write_text(json.dumps(record, indent=1) + "\n")
    code, err = laveff(build, "refine", "--sample")
    assert code == 1
    assert err == [f"laveff: {path}: values have no k1"]


# START CHOICE

def made_up_start(seed, training, held):
    from types import SimpleNamespace

    worst = lambda value: SimpleNamespace(value=value)  # noqa: E731
    refine = SimpleNamespace(after=SimpleNamespace(ratio=worst(training)))
    return fit.Start(SimpleNamespace(seed=seed), None, refine, SimpleNamespace(above=worst(held)))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_best_training_score_wins_over_a_better_held_out_score(order):
    starts = [made_up_start(3, 0.61, 9.0), made_up_start(7, 0.74, 2.0)]
    assert fit.choose_start([starts[index] for index in order]).seed == 3


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_training_tie_goes_to_the_lower_seed(order):
    starts = [made_up_start(2, 0.5, 4.0), made_up_start(5, 0.5, 1.0)]
    assert fit.choose_start([starts[index] for index in order]).seed == 2


@pytest.mark.parametrize("score", [float("nan"), float("inf")])
def test_a_start_whose_training_score_is_not_finite_fails(score):
    with pytest.raises(ValueError, match="GA seed 4: training score"):
        fit.choose_start([made_up_start(1, 0.5, 1.0), made_up_start(4, score, 1.0)])


def test_no_start_fails():
    with pytest.raises(ValueError, match="no trust-region start"):
        fit.choose_start([])


# POINTS NEAR VTH

def made_up_sweep():
    """A sweep record with training and near_vth grids of one geometry, nfet signs."""
    data = {"device": np.array("nfet_01v8"), "polarity": np.array("n"), "temp": np.array(25.0),
            "sizes": np.array([[0.65, 0.15]])}
    axes = {"training": np.round(np.arange(0, 2.0001, 0.05), 6), "near_vth": np.round(np.arange(0.025, 2.0, 0.05), 6)}
    for name, vgs_axis in axes.items():
        vbs, vds, vgs = np.meshgrid([-1.8, 0.0], [0.05, 1.8], vgs_axis, indexing="ij")
        vth = np.full(vgs.shape, 0.5)
        data.update({f"{name}_vgs": vgs_axis, f"{name}_vds": np.array([0.05, 1.8]), f"{name}_vbs": np.array([-1.8, 0.0]),
                     f"{name}_vth": vth[None], f"{name}_id": (1e-4 * np.maximum(vgs - 0.5, 0) ** 2 + 1e-12)[None]})
    return data


@pytest.mark.parametrize("band, vgs", [
    (0.05, [0.525]),                 # vth 0.5: 0.525 is 25 mV above it, 0.575 is 75 mV above
    (0.0749, [0.525]),
    (0.075, [0.525, 0.575]),
    (0.1, [0.525, 0.575]),
])
def test_near_vth_takes_the_points_in_the_band_above_vth_alone(monkeypatch, band, vgs):
    monkeypatch.setattr(fit.sweep, "point", lambda data, grid, **bias: np.array([1e-4]))
    found = fit.near_vth(made_up_sweep(), (0.65, 0.15), band)
    assert sorted(set(np.round(found.vgs, 6).tolist())) == vgs
    assert found.vgs.size == len(vgs) * 4            # two Vds by two Vbs


def test_near_vth_of_a_sweep_without_its_grid_fails():
    data = {key: value for key, value in made_up_sweep().items() if not key.startswith("near_vth")}
    with pytest.raises(kit.KitError, match="no near_vth grid"):
        fit.near_vth(data, (0.65, 0.15), 0.05)


@pytest.mark.parametrize("band, words", [(-0.01, "must lie in"), (0.51, "must lie in"), ("50 mV", "int or float")])
def test_a_garbled_band_fails(band, words):
    with pytest.raises(kit.KitError, match=words):
        fit.near_vth_band({"near_vth": {"band": band}})


def test_a_band_at_its_limits_is_taken():
    assert fit.near_vth_band({"near_vth": {"band": 0}}) == 0.0
    assert fit.near_vth_band({"near_vth": {"band": 0.5}}) == 0.5


def test_points_of_another_geometry_do_not_join():
    points = made_up_points()
    other = fit.Points("n", 1.0, 0.15, 25.0, points.vgs, points.vds, points.vbs, points.current, points.vth, 2e-4)
    with pytest.raises(ValueError, match="only points of one device"):
        points.joined(other)
    assert points.joined(points).vgs.size == 2 * points.vgs.size
