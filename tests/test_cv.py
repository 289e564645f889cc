import shutil

import numpy as np
import pytest

from laveff import cv, kit, spice

LENGTHS = np.array([0.15, 0.30, 1.0]) * 1e-6
# orthogonal to a constant and to LENGTHS, so it is exactly the residual of a line fit
BEND = np.array([0.7, -0.85, 0.15])


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return spice.Cache(tmp_path_factory.mktemp("cache"))


@pytest.fixture(scope="module")
def nfet(tmp_path_factory, cache):
    return cv.measure("nfet_01v8", 25, tmp_path_factory.mktemp("nfet"), cache)


@pytest.fixture(scope="module")
def hvt(tmp_path_factory):
    return cv.measure("pfet_01v8_hvt", 25, tmp_path_factory.mktemp("hvt"))


# HAND FIGURES

def test_short_nfet_cgg_by_hand(nfet):
    # overlap, fringe and dlc of the kit's nfet_01v8 cards at tt: cgso = cgdo = 2.449068e-10 F/m,
    # cf = 1.4067e-12 F/m, dlc = 9.87908e-9 m
    width, length = 1.0e-6, 0.15e-6
    cox = 3.9 * 8.854e-12 / nfet["tox"]
    intrinsic = cox * width * (length - 2 * 9.87908e-9)
    fixed = 2 * width * (2.449068e-10 + 1.4067e-12)
    assert nfet["sizes"][0] == (1.0, 0.15)
    assert nfet["cgg"][0] == pytest.approx(intrinsic + fixed, rel=0.01)


def test_nfet_tox_near_the_kit_toxe(nfet):
    assert cv.kit_toxe("nfet_01v8") == 4.148e-9
    assert nfet["tox"] == pytest.approx(cv.kit_toxe("nfet_01v8"), rel=0.25)


def test_hvt_tox_near_the_kit_toxe(hvt):
    assert cv.kit_toxe("pfet_01v8_hvt") == 4.23e-9
    assert hvt["tox"] == pytest.approx(cv.kit_toxe("pfet_01v8_hvt"), rel=0.25)
    assert np.all(hvt["cgg"] > 0)


# SECOND SIMULATION

def test_ramp_charge_gives_the_same_cgg(nfet, hvt, tmp_path):
    # gate current over a slow ramp through |Vgs| = 1.8 V is Cgg dV/dt
    slope = 0.2 / 200e-9
    text = f"""* Cgg from a gate ramp
.lib {kit.kit_library()} tt
.temp 25
vgn gn 0 pwl 0 1.7 200n 1.9
vgp gp 0 pwl 0 -1.7 200n -1.9
xn 0 gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp 0 gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.control
option reltol=1e-5 abstol=1e-18 chgtol=1e-20
tran 1n 200n
meas tran ign find i(vgn) at=100n
meas tran igp find i(vgp) at=100n
quit
.endc
.end
"""
    measures = spice.run_deck(spice.Deck("cgg_ramp", text, {}, ("ign", "igp")), tmp_path).measures
    assert -measures["ign"] / slope == pytest.approx(nfet["cgg"][0], rel=0.02)
    assert measures["igp"] / slope == pytest.approx(hvt["cgg"][0], rel=0.02)


# CACHE

def test_second_call_comes_from_the_cache(nfet, cache, tmp_path, monkeypatch):
    assert len(list(cache.root.glob("*.npz"))) == 1
    monkeypatch.setenv("LAVEFF_NGSPICE", str(tmp_path / "no_ngspice"))
    monkeypatch.setattr(spice, "_version", spice.version_line())
    assert cv.tox("nfet_01v8", 25, tmp_path, cache) == nfet["tox"]


# LINE FIT

def test_line_fit_in_both_orders():
    cgg = 7.8e-3 * 1e-6 * LENGTHS + 0.35e-15 + 2e-18 * BEND
    forward = cv.line(LENGTHS, cgg)
    backward = cv.line(LENGTHS[::-1], cgg[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward[0] == pytest.approx(7.8e-9, rel=1e-9)
    assert forward[1] == pytest.approx(0.35e-15, rel=1e-9)


def test_worst_residual_in_both_orders():
    cgg = 7.8e-3 * 1e-6 * LENGTHS + 0.35e-15 + 2e-18 * BEND
    expected = np.max(np.abs(2e-18 * BEND) / cgg) * 100
    for order in (slice(None), slice(None, None, -1)):
        slope, intercept = cv.line(LENGTHS[order], cgg[order])
        assert cv.worst_residual_pct(LENGTHS[order], cgg[order], slope, intercept) == pytest.approx(expected)


def test_tox_from_a_hand_slope():
    # 7.8065 fF per um of length at W = 1 um
    found = cv.oxide(1e-6, LENGTHS, 7.8065e-9 * LENGTHS + 0.35e-15)
    assert found["tox"] == pytest.approx(3.9 * 8.854e-12 / 7.8065e-3, rel=1e-9)


@pytest.mark.parametrize(
    "lengths, cgg, words",
    [
        ([0.15e-6, 0.15e-6], [1.5e-15, 1.6e-15], "two different lengths"),
        ([0.15e-6, 1e-6], [1.5e-15], "differ in count"),
        ([0.15e-6, 1e-6], [1.5e-15, np.nan], "not a number"),
        ([0.15e-6, 1e-6], [8e-15, 1.5e-15], "not positive"),
    ],
)
def test_oxide_refuses_bad_points(lengths, cgg, words):
    with pytest.raises(ValueError, match=words):
        cv.oxide(1e-6, lengths, cgg)


# LINEARITY LIMIT

def bent(target_pct):
    """Cgg of the three lengths whose worst residual is target_pct."""
    base = 7.8e-9 * LENGTHS + 0.35e-15
    amount = 1e-17
    for _ in range(30):
        cgg = base + amount * BEND
        found = cv.worst_residual_pct(LENGTHS, cgg, *cv.line(LENGTHS, cgg))
        amount *= target_pct / found
    return cgg


def fake_run(monkeypatch, cgg, frequency=1e6):
    def run_deck(deck, workdir, cache=None, store=True):
        names = ["frequency"] + [f"cgg{index}" for index in range(len(cgg))]
        table = spice.Table(names, np.array([[frequency, *cgg]]))
        return spice.Result(tables={"cgg.txt": table}, key="0" * 64)
    monkeypatch.setattr(spice, "run_deck", run_deck)


@pytest.mark.parametrize("target, passes", [(0.999, True), (1.001, False)])
def test_linearity_limit(monkeypatch, tmp_path, target, passes):
    fake_run(monkeypatch, bent(target))
    if passes:
        assert cv.measure("nfet_01v8", 25, tmp_path)["residual_pct"] == pytest.approx(target)
    else:
        with pytest.raises(spice.SpiceError, match="off a straight line"):
            cv.measure("nfet_01v8", 25, tmp_path)


@pytest.mark.parametrize(
    "cgg, frequency, words",
    [
        ([1.5e-15, -2.7e-15, 8.2e-15], 1e6, "negative"),
        ([1.5e-15, np.nan, 8.2e-15], 1e6, "not a number"),
        ([1.5e-15, 2.7e-15, 8.2e-15], 1e3, "not 1e\\+06 Hz"),
    ],
)
def test_bad_deck_output_fails(monkeypatch, tmp_path, cgg, frequency, words):
    fake_run(monkeypatch, cgg, frequency)
    with pytest.raises(spice.SpiceError, match=words):
        cv.measure("nfet_01v8", 25, tmp_path)


# BAD INPUT

@pytest.mark.parametrize(
    "name, temp, sizes, words",
    [
        ("nfet_99v9", 25, None, "unknown device 'nfet_99v9'"),
        ("nfet_01v8", 37, None, "temperature 37 C is not swept"),
        ("nfet_01v8", 25.0, None, "temperature 25.0 C is not swept"),
        ("nfet_01v8", 25, [(1.0, 0.5), (1.0, 1.0)], "geometry 1/0.5 is not swept"),
        ("nfet_01v8", 25, [(1.0, 0.15), (2.0, 0.15)], "one width"),
        ("nfet_01v8", 25, [(1.0, 0.15)], "two lengths"),
        ("nfet_01v8", 25, [(1.0, 0.15), (1.0, 0.15)], "repeats"),
    ],
)
def test_bad_request_fails_before_any_deck(tmp_path, monkeypatch, name, temp, sizes, words):
    monkeypatch.setenv("LAVEFF_NGSPICE", str(tmp_path / "no_ngspice"))
    with pytest.raises(kit.KitError, match=words):
        cv.measure(name, temp, tmp_path, sizes=sizes)
    assert not any(tmp_path.iterdir())


def config_with(monkeypatch, tmp_path, text):
    shutil.copy(kit.CONFIG / "devices.toml", tmp_path / "devices.toml")
    if text is not None:
        (tmp_path / "cgg.toml").write_text(text)
    monkeypatch.setattr(kit, "CONFIG", tmp_path)


GOOD = "frequency = 1e6\nvgs = 1.8\nlinearity_pct = 1.0\nsizes = [[1.0, 0.15], [1.0, 1.0]]\n"


@pytest.mark.parametrize(
    "text, words",
    [
        (None, "cgg.toml is missing"),
        ("frequency = 1e6\nvgs = 1.8\nsizes = [[1.0, 0.15], [1.0, 1.0]]\n", "key linearity_pct is missing"),
        (GOOD.replace("1e6", "0.0"), "frequency must be positive"),
        (GOOD.replace("[[1.0, 0.15], [1.0, 1.0]]", '"wide"'), "sizes must be list"),
        (GOOD.replace("[[1.0, 0.15], [1.0, 1.0]]", "[[1.0], [1.0, 1.0]]"), "list of \\[W, L\\] pairs"),
        (GOOD.replace("vgs = 1.8", "vgs = 1.8 V"), "not valid TOML"),
    ],
)
def test_garbled_settings_fail(monkeypatch, tmp_path, text, words):
    config_with(monkeypatch, tmp_path, text)
    with pytest.raises(kit.KitError, match=words):
        cv.settings()


def test_good_settings_are_read(monkeypatch, tmp_path):
    config_with(monkeypatch, tmp_path, GOOD)
    assert cv.settings()["sizes"] == [(1.0, 0.15), (1.0, 1.0)]


def test_pfet_deck_drives_its_gates_negative():
    text = cv.cgg_deck("pfet_01v8", 25, [(1.0, 0.15), (1.0, 1.0)], 1e6, 1.8).text
    assert "vg0 g0 0 dc -1.8 ac 1" in text and "vg1 g1 0 dc -1.8 ac 1" in text
    assert "x1 d g1 0 b sky130_fd_pr__pfet_01v8 w=1 l=1" in text
    assert "ac lin 1 1e+06 1e+06" in text


@pytest.mark.parametrize(
    "card, words",
    [
        ("", "defined 0 times"),
        (".subckt sky130_fd_pr__nfet_01v8 d g s b\n.model n1 nmos toxe = {tox_x*2}\n.ends\n", "not a plain number"),
        (".subckt sky130_fd_pr__nfet_01v8 d g s b\n.model n1 nmos vth0 = 0.5\n.ends\n", "toxe nowhere"),
        (".subckt sky130_fd_pr__nfet_01v8 d g s b\n.model n1 nmos toxe = 4.1e-9\n"
         ".model n2 nmos toxe = 4.2e-9\n.ends\n", "not one value"),
    ],
)
def test_kit_toxe_refuses_a_garbled_card(monkeypatch, tmp_path, card, words):
    path = tmp_path / "models.spice"
    path.write_text(card)
    monkeypatch.setattr(spice, "model_files", lambda *args, **kwargs: [path])
    with pytest.raises(kit.KitError, match=words):
        cv.kit_toxe("nfet_01v8")
