import numpy as np
import pytest

from laveff import cvfit, spice

VALUES = {"cj": 1.2e-3, "cjsw": 2.0e-10, "mj": 0.42, "mjsw": 0.3, "pb": 0.72, "pbsw": 0.8,
          "tcj": 9e-4, "tcjsw": 6e-4, "tpb": 1.6e-3, "tpbsw": 1.4e-3}
AREA, PERIMETER, WEFF = 4e-12, 8e-6, 1e-6
SHAPES = [cvfit.Shape(4e-12, 8e-6), cvfit.Shape(0.2e-12, 20e-6)]
REVERSE = np.linspace(0.0, 1.8, 10)

DECK = """* laveff junction check
.model probe nmos level=8 version=3.3.0 tnom={tnom} js=0 jsw=0 xw=0 wint=0
+ cj={cj} cjsw={cjsw} cjswg={cjsw} mj={mj} mjsw={mjsw} mjswg={mjsw}
+ pb={pb} pbsw={pbsw} pbswg={pbsw} tcj={tcj} tcjsw={tcjsw} tcjswg={tcjsw} tpb={tpb} tpbsw={tpbsw} tpbswg={tpbsw}
vd d 0 dc {reverse} ac 1
vz z 0 dc {reverse} ac 1
m1 d 0 0 0 probe w=1u l=1u ad=4p pd=8u
m0 z 0 0 0 probe w=1u l=1u ad=0 pd=0
.control
option numdgt=12
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let cj = -imag(i(vd)) / (2 * pi * 1e6) + imag(i(vz)) / (2 * pi * 1e6)
wrdata junction.txt cj
option
echo numdgt = $numdgt
quit
.endc
.end
"""


def test_zero_bias_is_cj_area_plus_both_sidewalls():
    found = cvfit.junction(VALUES, AREA, PERIMETER, WEFF, [0.0])
    assert found[0] == pytest.approx(1.2e-3 * AREA + 2.0e-10 * (PERIMETER - WEFF) + 2.0e-10 * WEFF, rel=1e-12)


def test_a_perimeter_under_weff_is_all_gate_edge():
    values = {**VALUES, "cjsw": 2e-10}
    short = cvfit.junction(values, 0.0, 0.5e-6, WEFF, [0.0])
    assert short[0] == pytest.approx(2e-10 * 0.5e-6, rel=1e-12)


def test_the_closed_form_matches_ngspice_at_one_point(tmp_path):
    # 0.9 V reverse, 40 K above tnom, so every temperature term and grading acts
    tnom, temp = 25.0, 65.0
    text = DECK.format(tnom=tnom, reverse=0.9, **VALUES)
    deck = spice.Deck("junction_check", text.replace(".control", f".temp {temp}\n.control"), {"junction.txt": 1},
                      options={"numdgt": 12})
    result = spice.run_deck(deck, tmp_path, store=True)
    simulated = float(result.tables["junction.txt"].column("cj")[0])
    expected = cvfit.junction(VALUES, AREA, PERIMETER, WEFF, [0.9], delta_t=temp - tnom)[0]
    assert simulated == pytest.approx(expected, rel=1e-3)


def test_a_fit_finds_the_values_that_made_the_data():
    truth = {"cj": 9e-4, "cjsw": 1.5e-10, "mj": 0.35, "mjsw": 0.25, "pb": 0.65, "pbsw": 0.9}
    measured = np.array([cvfit.junction(truth, s.area, s.perimeter, WEFF, REVERSE) for s in SHAPES])
    found = cvfit.fit_junction(measured, SHAPES, WEFF, REVERSE)
    assert found.worst_pct < 0.01
    assert found.values["cjswg"] == found.values["cjsw"]


def test_temperature_terms_are_found_on_two_neighbours():
    base = {"cj": 9e-4, "cjsw": 1.5e-10, "mj": 0.35, "mjsw": 0.25, "pb": 0.65, "pbsw": 0.9}
    truth = {**base, "tcj": 8e-4, "tcjsw": 5e-4, "tpb": 1.5e-3, "tpbsw": 1.2e-3}
    neighbours = {delta: np.array([cvfit.junction(truth, s.area, s.perimeter, WEFF, REVERSE, delta)
                                   for s in SHAPES]) for delta in (-65.0, 100.0)}
    found = cvfit.fit_junction_temperature(base, neighbours, SHAPES, WEFF, REVERSE)
    assert found.worst_pct < 0.01


@pytest.mark.parametrize("data, words", [
    (np.ones((2, 9)) * 1e-15, "shape"),
    (np.full((2, 10), np.nan), "finite and positive"),
    (np.zeros((2, 10)), "finite and positive"),
])
def test_garbled_junction_data_fails(data, words):
    with pytest.raises(cvfit.FitError, match=words):
        cvfit.fit_junction(data, SHAPES, WEFF, REVERSE)


def test_a_negative_reverse_bias_fails():
    with pytest.raises(cvfit.FitError, match="reverse bias"):
        cvfit.junction(VALUES, AREA, PERIMETER, WEFF, [-0.1])


def test_no_neighbour_fails():
    with pytest.raises(cvfit.FitError, match="no neighbouring"):
        cvfit.fit_junction_temperature(VALUES, {}, SHAPES, WEFF, REVERSE)


# GATE

def test_the_gate_deck_gives_cgg_near_w_l_cox_plus_overlaps(tmp_path):
    import json

    from laveff import kit

    record = json.loads((kit.ROOT / "models" / "fits" / "nfet_01v8_1x1_025C.json").read_text())
    dc = {**record["values"], "lint": 0.0, "wint": 0.0}
    cap = {"cgso": 2e-10, "cgsl": 0.0, "cf": 0.0, "dlc": 0.0, "dwc": 0.0}
    cgg, cgd = cvfit.gate_cv(dc, cap, "n", (1.0, 1.0), 25, [1.8], [0.0], tmp_path)
    cox = 3.9 * 8.854e-12 / dc["tox"]
    hand = 1e-6 * 1e-6 * cox + 2 * 1e-6 * 2e-10
    # capmod 3 takes the charge centroid off Cox, so the deck lies below the hand figure
    assert 0.8 * hand < cgg[0, 0] < 1.02 * hand
    assert 0.4 * hand < cgd[0, 0] < 0.6 * hand


@pytest.mark.parametrize("cgg, cgd, words", [
    (np.ones((2, 3)) * 1e-15, np.ones((2, 4)) * 1e-16, "shapes"),
    (np.zeros((2, 4)), np.ones((2, 4)) * 1e-16, "Cgg positive"),
    (np.full((2, 4), np.nan), np.ones((2, 4)) * 1e-16, "finite"),
])
def test_garbled_gate_data_fails_before_any_run(tmp_path, cgg, cgd, words):
    with pytest.raises(cvfit.FitError, match=words):
        cvfit.fit_gate({}, "n", (1.0, 1.0), 25, cgg, cgd, [0.0, 0.6, 1.2, 1.8], [0.0, 1.8], tmp_path)
