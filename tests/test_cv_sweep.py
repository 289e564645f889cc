import shutil

import numpy as np
import pytest

from laveff import cvsweep, kit, spice

EPSILON_0 = 8.854e-12
CELL = (0.65, 0.15)


@pytest.fixture(scope="module")
def nfet(tmp_path_factory):
    return cvsweep.cv_device("nfet_01v8", 25, tmp_path_factory.mktemp("nfet"))


def size_index(data, size):
    return [tuple(row) for row in data["sizes"].tolist()].index(size)


# HAND FIGURES

def test_cgg_in_strong_inversion_by_hand(nfet):
    # toxe, epsrox, cgso and cgdo of the kit bin that holds 0.65/0.15, read from the tt section
    # of the kit library (the nfet_01v8 cards of its continuous FET models)
    card = cvsweep.kit_card("nfet_01v8", *CELL, ("toxe", "epsrox", "cgso", "cgdo"))
    width, length = CELL[0] * 1e-6, CELL[1] * 1e-6
    cox = card["epsrox"] * EPSILON_0 / card["toxe"]
    hand = width * length * cox + width * (card["cgso"] + card["cgdo"])
    cgg = nfet["training_cgg"][size_index(nfet, CELL), 0, -1]
    assert nfet["training_vgs"][-1] == 1.8 and nfet["vds"][0] == 0.0
    # The hand figure leaves out the channel shortening by 2 dlc (13% of W L Cox at L = 0.15 um)
    # and the inversion charge centroid of capmod 2, which both lower the kit's Cgg. 20% covers
    # them and still fails a factor of 2 either way.
    assert cgg == pytest.approx(hand, rel=0.20)


@pytest.mark.parametrize("vds_index", [0, 1])
def test_cgd_of_an_off_device_is_its_overlap(nfet, vds_index):
    # Vgs = 0: what is left of Cgd is the overlap and fringe, so a wrong sensor sign shows
    card = cvsweep.kit_card("nfet_01v8", *CELL, ("cgdo", "cf"))
    hand = CELL[0] * 1e-6 * (card["cgdo"] + card["cf"])
    index = size_index(nfet, CELL)
    assert nfet["training_vgs"][0] == 0.0
    assert nfet["training_cgd"][index, vds_index, 0] == pytest.approx(hand, rel=0.05)
    assert nfet["training_cgs"][index, vds_index, 0] > 0


def test_junction_at_zero_bias_by_hand(nfet):
    # BSIM4 cards with permod = 1: pd counts the gate edge, which is taken off as W (dwj = 0)
    # and carried by cjswgs in every instance, the ad = pd = 0 one too, so it cancels.
    assert list(nfet["shape_names"]) == ["area", "perimeter"]
    for index, (width, length) in enumerate(nfet["sizes"].tolist()):
        card = cvsweep.kit_card("nfet_01v8", width, length, ("cjs", "cjsws", "tcj", "tcjsw", "tnom", "cgdo", "permod"))
        assert card["permod"] == 1
        rise = 25 - card["tnom"]
        area = card["cjs"] * (1 + card["tcj"] * rise) * nfet["ad"] * 1e-12
        side = card["cjsws"] * (1 + card["tcjsw"] * rise) * (nfet["pd"] - width) * 1e-6
        hand = area + side
        found = nfet["training_cj"][index, :, 0]
        # The point runs at 1 uV, so little more than rounding is left. 0.5% is under half of
        # the overlap W cgdo that a failed subtraction would leave, the smallest share of
        # which is 1.8% (area shape at W = 0.42 um).
        assert found == pytest.approx(hand, rel=0.005)
        overlap = width * 1e-6 * card["cgdo"]
        assert np.all(overlap > 2 * 0.005 * hand)
        assert nfet["training_cj_zero"][index, 0] > overlap


def test_record_round_trip(nfet, tmp_path):
    path = cvsweep.cv_path(tmp_path, "nfet_01v8", 25)
    cvsweep.save(nfet, path)
    data = cvsweep.load(path)
    assert path.name == "nfet_01v8_025C.npz"
    assert data["training_cgg"].shape == (6, 2, 37) and data["held_out_cgg"].shape == (6, 2, 36)
    assert data["training_cj"].shape == (6, 2, 10) and data["held_out_cj"].shape == (6, 2, 9)
    assert str(data["polarity"]) == "n" and float(data["temp"]) == 25.0


# OUTPUT CHECKS

SIZES = [(1.0, 0.15)]


def output_texts(cgg=1e-15):
    """Output files of a one-geometry deck as ngspice writes them, header over every row."""
    config = cvsweep.settings()
    frequency = config["frequency"]
    texts = {}
    for grid_name in cvsweep.GRIDS:
        names = ["frequency", "bias_vds", "bias_vgs", "cgg0", "cgd0", "cgs0"]
        rows = [[frequency, vds, vgs, cgg, 3e-16, 3e-16] for vds in config["vds"] for vgs in config["vgs"][grid_name]]
        texts[f"gate_{grid_name}.txt"] = (names, rows)
        names = ["frequency", "bias_vdb", "cdd0_0", "cdd0_1", "cdd0_2"]
        rows = [[frequency, vr, 4e-16, 6e-15, 1.4e-15] for vr in config["vr"][grid_name]]
        texts[f"junction_{grid_name}.txt"] = (names, rows)
    return texts


def render(names, rows):
    header = " ".join(f"{name:>20}" for name in names)
    return "".join(f"{header}\n" + " ".join(f"{value:20.12e}" for value in row) + "\n" for row in rows)


def fake_run(monkeypatch, texts):
    def run_deck(deck, workdir, cache=None, store=True):
        folder = workdir / "fake"
        folder.mkdir()
        for name, text in texts.items():
            (folder / name).write_text(text)
        result = spice.Result(folder=folder)
        for name, rows in deck.outputs.items():
            result.tables[name] = spice.read_table(folder / name, rows, f"deck {folder / 'deck.sp'}")
        return result
    monkeypatch.setattr(spice, "run_deck", run_deck)


def edited(file, edit, cgg=1e-15):
    texts = {name: render(*parts) for name, parts in output_texts(cgg).items()}
    texts[file] = edit(texts[file])
    return texts


def drop_lines(*numbers):
    return lambda text: "".join(line for index, line in enumerate(text.splitlines(True), 1) if index not in numbers)


@pytest.mark.parametrize(
    "file, edit, words",
    [
        ("gate_training.txt", lambda t: t.replace("3.000000000000e-16", "3.0000000e-16x", 1),
         "gate_training.txt line 2 is not parsed"),
        ("gate_training.txt", drop_lines(3, 4), "gate_training.txt line 4 holds bias_vds = 0, bias_vgs = 0.1, "
         "not the planned 0, 0.05"),
        ("junction_held_out.txt", lambda t: "".join(t.splitlines(True)[:-2]),
         "junction_held_out.txt after line 16: row missing, 9 rows planned and 8 written"),
        ("gate_held_out.txt", lambda t: t.replace("1.000000000000e+06", "1.000000000000e+03", 1),
         "gate_held_out.txt line 2 is not at 1e\\+06 Hz"),
        ("junction_training.txt", lambda t: "", "junction_training.txt has no header"),
        ("junction_training.txt", lambda t: t + t.splitlines(True)[-1],
         "junction_training.txt line 21 is a row past the 10 planned"),
    ],
)
def test_bad_output_fails_with_file_and_line(monkeypatch, tmp_path, file, edit, words):
    fake_run(monkeypatch, edited(file, edit))
    with pytest.raises(spice.SpiceError, match=words):
        cvsweep.cv_device("nfet_01v8", 25, tmp_path, sizes=SIZES)


def test_missing_output_file_fails(monkeypatch, tmp_path):
    texts = edited("gate_training.txt", lambda t: t)
    del texts["junction_held_out.txt"]
    fake_run(monkeypatch, texts)
    with pytest.raises(spice.SpiceError, match="result file junction_held_out.txt is missing"):
        cvsweep.cv_device("nfet_01v8", 25, tmp_path, sizes=SIZES)


@pytest.mark.parametrize("cgg, passes", [(1e-21, True), (0.0, False), (-1e-21, False)])
def test_cgg_must_be_positive(monkeypatch, tmp_path, cgg, passes):
    fake_run(monkeypatch, edited("gate_training.txt", lambda t: t, cgg=cgg))
    if passes:
        monkeypatch.setattr(spice, "_version", "ngspice-45")
        assert cvsweep.cv_device("nfet_01v8", 25, tmp_path, sizes=SIZES)["training_cgg"].min() == cgg
    else:
        with pytest.raises(spice.SpiceError, match="gate_training.txt line 2: Cgg of geometry 0 is .* not positive"):
            cvsweep.cv_device("nfet_01v8", 25, tmp_path, sizes=SIZES)


@pytest.mark.parametrize("order, geometry", [((3, 7), 0), ((7, 3), 1)])
def test_first_bad_row_is_named_in_both_orders(order, geometry):
    values = np.ones((2, 10))
    values[0, order[0]] = -1.0
    values[1, order[1]] = 0.0
    rows = np.broadcast_to(np.arange(10), values.shape)
    lines = [2 * (row + 1) for row in range(10)]
    with pytest.raises(spice.SpiceError, match=f"x.txt line 8: junction C of geometry {geometry} is"):
        cvsweep.check_positive(values, "x.txt", lines, rows, "junction C", "deck")


# SETTINGS

def config_with(monkeypatch, tmp_path, old, new):
    for name in ("devices.toml", "cgg.toml"):
        shutil.copy(kit.CONFIG / name, tmp_path / name)
    text = (kit.CONFIG / "cv.toml").read_text()
    assert old in text
    (tmp_path / "cv.toml").write_text(text.replace(old, new))
    monkeypatch.setattr(kit, "CONFIG", tmp_path)


@pytest.mark.parametrize(
    "old, new, words",
    [
        ('held_out_vgs = "midpoints"', "held_out_vgs = [0.025, 0.1]", "gate.held_out_vgs = 0.1 V is a training value"),
        ('held_out_vgs = "midpoints"', "held_out_vgs = [0.1000005]", "is a training value"),
        ('held_out_vr = "midpoints"', "held_out_vr = [0.4]", "junction.held_out_vr = 0.4 V is a training value"),
        ("zero_bias = 1e-6", "zero_bias = 1.00001e-5", "zero_bias must lie above 0 V"),
        ("zero_bias = 1e-6", "zero_bias = 0.0", "zero_bias must lie above 0 V"),
        ("ad = 0.2", "ad = 0.0", "needs ad > 0"),
        ('name = "perimeter"', 'name = "area"', "repeats a name"),
        ("vds = [0.0, 1.8]", "vds = [0.0, -1.8]", "negative magnitude"),
    ],
)
def test_bad_settings_fail(monkeypatch, tmp_path, old, new, words):
    config_with(monkeypatch, tmp_path, old, new)
    with pytest.raises(kit.KitError, match=words):
        cvsweep.settings()


@pytest.mark.parametrize(
    "old, new",
    [
        ('held_out_vgs = "midpoints"', "held_out_vgs = [0.100002]"),
        ("zero_bias = 1e-6", "zero_bias = 1e-5"),
    ],
)
def test_settings_just_inside_the_limits(monkeypatch, tmp_path, old, new):
    config_with(monkeypatch, tmp_path, old, new)
    assert cvsweep.settings()


def test_pfet_deck_flips_every_bias():
    text = cvsweep.cv_deck("pfet_01v8_hvt", 25, SIZES, cvsweep.settings()).text
    assert "foreach vds 0 -1.8" in text
    assert "foreach vgs 0 -0.05 -0.1" in text and "foreach vgs -0.025 -0.075" in text
    assert "foreach vdb -1e-06 -0.2 -0.4" in text and "foreach vdb -0.1 -0.3" in text
    assert "xj0_2 j0_2 0 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.2 pd=20" in text


# RECORD READER

def record():
    sizes, vds, vgs, held, vr, held_vr = 2, 2, 3, 2, 3, 2
    data = {"device": np.array("nfet_01v8"), "polarity": np.array("n"), "temp": np.array(25.0),
            "units": np.array(cvsweep.UNITS), "ngspice": np.array("ngspice-45"), "frequency": np.array(1e6),
            "sizes": np.array([[1.0, 0.15], [1.0, 1.0]]), "vds": np.array([0.0, 1.8]),
            "shape_names": np.array(["area", "perimeter"]), "ad": np.array([4.0, 0.2]), "pd": np.array([8.0, 20.0]),
            "training_vgs": np.array([0.0, 0.9, 1.8]), "held_out_vgs": np.array([0.45, 1.35]),
            "training_vr": np.array([1e-6, 0.9, 1.8]), "held_out_vr": np.array([0.45, 1.35])}
    for grid_name, count, bias in (("training", vgs, vr), ("held_out", held, held_vr)):
        for quantity in cvsweep.QUANTITIES:
            data[f"{grid_name}_{quantity}"] = np.full((sizes, vds, count), 1e-15)
        data[f"{grid_name}_cj"] = np.full((sizes, 2, bias), 1e-15)
        data[f"{grid_name}_cj_zero"] = np.full((sizes, bias), 4e-16)
    return data


@pytest.mark.parametrize(
    "change, words",
    [
        (lambda d: d.pop("held_out_cgd"), "missing held_out_cgd"),
        (lambda d: d.update(units=np.array("C in pF")), "units are 'C in pF'"),
        (lambda d: d.update(training_cgs=np.ones((2, 2, 2))), "training_cgs has shape \\(2, 2, 2\\)"),
        (lambda d: d["held_out_cj"].__setitem__((1, 1, 1), np.nan), "held_out_cj holds a value that is not finite"),
        (lambda d: d["training_cgg"].__setitem__((0, 1, 2), 0.0), "training_cgg holds a value that is not positive"),
        (lambda d: d.update(held_out_vgs=np.array([0.45, 0.9])), "held_out_vgs = 0.9 V is a training value"),
    ],
)
def test_reader_refuses_a_bad_record(tmp_path, change, words):
    data = record()
    change(data)
    path = tmp_path / "nfet_01v8_025C.npz"
    np.savez(path, **data)
    with pytest.raises(kit.KitError, match=words):
        cvsweep.load(path)


def test_reader_takes_a_good_record(tmp_path):
    np.savez(tmp_path / "good.npz", **record())
    assert cvsweep.load(tmp_path / "good.npz")["training_cj"].shape == (2, 2, 3)


def test_reader_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(kit.KitError, match="is missing"):
        cvsweep.load(tmp_path / "none.npz")
    (tmp_path / "bad.npz").write_bytes(b"PK\x03\x04 garbled")
    with pytest.raises(kit.KitError, match="bad.npz is not readable"):
        cvsweep.load(tmp_path / "bad.npz")


# KIT CARD

@pytest.mark.parametrize(
    "card, words",
    [
        (".model nshort_model.1 nmos lmin = 1e-7 lmax = 1e-5 wmin = 1e-7 wmax = 1e-5 cgso = {cgx*2}",
         "parameter cgx is defined nowhere"),
        (".model nshort_model.1 nmos lmin = 1e-7 lmax = 1e-5 wmin = 1e-7 wmax = 1e-5 cgso = {2e-10; 1}",
         "is not understood"),
        (".model nshort_model.1 nmos lmin = 5e-6 lmax = 1e-5 wmin = 1e-7 wmax = 1e-5 cgso = 2e-10",
         "no model bin holds"),
        (".model nshort_model.1 nmos lmin = 1e-7 lmax = 1e-5 wmin = 1e-7 wmax = 1e-5 cgso = 2e-10\n"
         ".model nshort_model.2 nmos lmin = 1e-7 lmax = 1e-6 wmin = 1e-7 wmax = 1e-5 cgso = 3e-10",
         "give different cgso"),
    ],
)
def test_kit_card_refuses_a_garbled_card(tmp_path, card, words):
    path = tmp_path / "kit.lib"
    path.write_text(".lib tt\n.param ratio = 1\n.subckt sky130_fd_pr__nfet_01v8 d g s b\n"
                    "msky130 d g s b nshort_model l = {l} w = {w}\n.ends\n" + card + "\n.endl tt\n")
    with pytest.raises(kit.KitError, match=words):
        cvsweep.Card(path, "tt").bin("sky130_fd_pr__nfet_01v8", 1.0, 0.15, ("cgso",))
