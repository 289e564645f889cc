import json

import numpy as np
import pytest

from laveff import fit, kit, tempco
from laveff.bsim3 import model, params

GEOMETRY = (0.65, 0.15)
TRUTH = {"kt1": -0.28, "kt1l": 0.0, "kt2": -0.03, "ute": -1.2, "ua1": 1.0e-9, "ub1": -5.0e-19,
         "uc1": 3.0e-11, "at": 5.0e4, "prt": 40.0}
CONFIG = {"fit": {"restarts": 1, "seed": 1, "max_nfev": 300},
          "coefficients": kit.load_config("tempco.toml")["coefficients"]}


def made_up_card(tnom=25.0, **coefficients):
    card = params.defaults("n")
    card.update(tox=4.4e-9, nch=3.0e17, vth0=0.47, k1=0.5, k2=0.01, dvt0=2.0, u0=0.035, ua=1.0e-9,
                ub=1.5e-18, vsat=1.2e5, rdsw=150.0, lint=1.0e-8, wint=2.0e-8, voff=-0.1, tnom=tnom)
    card.update(coefficients)
    return card


def kit_points(card, temp, vgs_step=0.1):
    vbs, vds, vgs = np.meshgrid([-1.2, 0.0], [0.05, 0.5, 1.0, 1.8],
                                np.round(np.arange(0.0, 1.8001, vgs_step), 6), indexing="ij")
    width, length = (size * 1e-6 for size in GEOMETRY)
    found = model.intermediates(card, "n", width, length, vgs, vds, vbs, temp)
    ion = abs(float(model.channel_current(card, "n", width, length, 1.8, 1.8, 0.0, temp)))
    return fit.Points("n", *GEOMETRY, float(temp), vgs.ravel(), vds.ravel(), vbs.ravel(),
                      np.ravel(found["Id"]), np.ravel(found["Vth"]), ion)


def record(**change):
    values = {name: value for name, value in made_up_card().items() if name not in tempco.COEFFICIENTS}
    found = {"device": "nfet_01v8", "temp": 25, "geometry": list(GEOMETRY), "values": values}
    found.update(change)
    return found


@pytest.fixture(scope="module")
def recovered():
    kit_card = made_up_card(**TRUTH)
    fitted = {temp: kit_points(kit_card, temp) for temp in (-40, 125)}
    played = {0: {"training": kit_points(kit_card, 0), "held_out": kit_points(kit_card, 0, 0.05)}}
    return tempco.fit_card(made_up_card(), 25, fitted, played, CONFIG)


# FIT

def test_coefficients_are_recovered_from_two_neighbours(recovered):
    found = recovered.coefficients
    leff = GEOMETRY[1] * 1e-6 - 2.0 * 1.0e-8
    assert found["kt1"] + found["kt1l"] / leff == pytest.approx(TRUTH["kt1"], abs=1e-3)
    for name in ("kt2", "ute", "ua1", "ub1", "uc1", "at", "prt"):
        assert found[name] == pytest.approx(TRUTH[name], rel=1e-3), name
    assert recovered.kept.worst < 0.02
    assert recovered.fitted == [-40, 125] and recovered.played == [0]
    for grid in ("training", "held_out"):
        assert recovered.figures[0][grid].above.value < 0.1
        assert recovered.figures[0][grid].below.value < 0.02


def test_restart_choice_keeps_the_lower_worst_in_either_order():
    better = tempco.Start("a", None, None, 1.5, 2, 10)
    worse = tempco.Start("b", None, None, 2.5, 2, 10)
    assert tempco.best_start([better, worse]) is better
    assert tempco.best_start([worse, better]) is better


def test_restart_choice_drops_unplayable_results_and_fails_without_any():
    dropped = tempco.Start("a", None, None, np.inf, 2, 10)
    kept = tempco.Start("b", None, None, 9.0, 2, 10)
    assert tempco.best_start([dropped, kept]) is kept
    with pytest.raises(tempco.TempcoError, match="no start"):
        tempco.best_start([dropped])


@pytest.mark.parametrize("margin, playable", [(1.0, True), (-1.0, False)])
def test_vsat_just_under_its_floor_is_not_playable(margin, playable):
    delta = (125 + model.KELVIN) / (25 + model.KELVIN) - 1.0
    card = made_up_card(at=(1.2e5 - tempco.VSAT_FLOOR - margin) / delta)
    assert tempco.playable(card, "n", GEOMETRY, [125]) is playable


def unit_rds(temp):
    width, length = (size * 1e-6 for size in GEOMETRY)
    return float(model.prepare(made_up_card(rdsw=0.0, prt=1.0), "n", width, length, temp)["rds0"])


@pytest.mark.parametrize("temp, rds, playable", [
    (125, 1.1e-3, True), (125, 0.9e-3, False), (25, 1.0, True), (-40, 1.0, False)])
def test_rds_under_its_floor_is_not_playable(temp, rds, playable):
    card = made_up_card(rdsw=0.0, prt=rds / unit_rds(125))
    assert tempco.playable(card, "n", GEOMETRY, [temp]) is playable


@pytest.mark.parametrize("rdsw", [20.0, 0.0])
def test_cut_ranges_end_just_inside_playable(rdsw):
    card = made_up_card(rdsw=rdsw, vsat=3.0e4)
    temps = [-40, 0, 125]
    configured = {gene.name: gene for gene in tempco.settings(CONFIG)["genes"]}
    genes, held = tempco.playable_genes(configured.values(), card, "n", GEOMETRY, temps)
    assert ("prt" in held) == (rdsw == 0.0) and "at" not in held
    for gene in genes:
        wide = configured[gene.name]
        ends = [(end, past) for end, past, limit in ((gene.low, gene.low - gene.resolution, wide.low),
                                                     (gene.high, gene.high + gene.resolution, wide.high))
                if end != limit]
        assert bool(ends) == (gene.name in ("prt", "at"))
        for end, past in ends:
            assert tempco.playable(dict(card, **{gene.name: end}), "n", GEOMETRY, temps)
            assert not tempco.playable(dict(card, **{gene.name: past}), "n", GEOMETRY, temps)


# DESIGN REVIEW D2

@pytest.mark.parametrize("temp", [0, 100])
@pytest.mark.parametrize("vbs", [0.0, -1.2])
def test_scaled_coefficients_keep_the_vth_shift_of_the_fit(recovered, temp, vbs):
    fitted = recovered.coefficients
    reference = made_up_card(25.0, **fitted)
    expected = tempco.vth_shift(reference, "n", GEOMETRY, temp, vbs=vbs) \
        - tempco.vth_shift(reference, "n", GEOMETRY, 125, vbs=vbs)
    scaled = made_up_card(125.0, **tempco.scale_to(fitted, 25, 125))
    unscaled = made_up_card(125.0, **fitted)
    assert abs(tempco.vth_shift(scaled, "n", GEOMETRY, temp, vbs=vbs) - expected) < 1e-4
    assert abs(tempco.vth_shift(unscaled, "n", GEOMETRY, temp, vbs=vbs) - expected) > 1e-3


def moved(card, name, temp):
    width, length = (size * 1e-6 for size in GEOMETRY)
    if name.startswith("kt"):
        return float(np.ravel(model.intermediates(card, "n", width, length, 1.0, 0.05, -1.2, temp)["Vth"])[0])
    prep = model.prepare(card, "n", width, length, temp)
    quantity = {"ute": "u0temp", "ua1": "ua", "ub1": "ub", "uc1": "uc", "at": "vsattemp", "prt": "rds0"}[name]
    return float(np.log(prep[quantity]) if name == "ute" else prep[quantity])


@pytest.mark.parametrize("name", tempco.COEFFICIENTS)
def test_exactly_the_coefficients_of_t_over_tnom_are_scaled(name):
    quiet = {other: 0.0 for other in tempco.COEFFICIENTS}
    fitted = made_up_card(25.0, **dict(quiet, **{name: TRUTH[name] or 2e-8}))
    card = made_up_card(125.0, **dict(quiet, **tempco.scale_to({name: TRUTH[name] or 2e-8}, 25, 125)))
    for temp in (0, 100):
        expected = moved(fitted, name, temp) - moved(fitted, name, 125)
        assert moved(card, name, temp) - moved(card, name, 125) == pytest.approx(expected, rel=1e-9, abs=1e-30)
    assert (name in tempco.SCALED) == (name != "ute")


def test_unknown_coefficient_is_not_scaled():
    with pytest.raises(tempco.TempcoError, match="vth0"):
        tempco.scale_to({"vth0": 0.5}, 25, 125)


# TEMPERATURES

def test_neighbours_and_served_temperatures():
    assert tempco.neighbours(25) == [-40, 125] and tempco.served(25) == [0]
    assert tempco.neighbours(125) == [25, 150] and tempco.served(125) == [100]
    assert tempco.neighbours(-40) == [25] and tempco.served(-40) == []
    assert tempco.neighbours(150) == [125] and tempco.served(150) == []
    with pytest.raises(tempco.TempcoError, match="not a training"):
        tempco.neighbours(0)
    with pytest.raises(tempco.TempcoError, match="as far"):
        tempco.served(25, training=[25, 75], held_out=[50])


def test_an_added_training_temperature_takes_the_held_out_one_it_is_nearest():
    training = [-40, 10, 25, 125, 150]
    assert tempco.neighbours(10, training) == [-40, 25] and tempco.served(10, training) == [0]
    assert tempco.neighbours(25, training) == [10, 125] and tempco.served(25, training) == []


# BAD INPUT

def test_missing_neighbour_sweep_fails(tmp_path):
    (tmp_path / "sweeps").mkdir()
    (tmp_path / "sweeps" / "nfet_01v8_m40C.npz").write_bytes(b"")
    with pytest.raises(kit.KitError, match="at 125 C is missing"):
        tempco.fit_tempco(record(), build=tmp_path)
    with pytest.raises(kit.KitError, match="at 125 C is missing"):
        tempco.fit_all_tempco([record()], build=tmp_path, jobs=1)


@pytest.mark.parametrize("change, words", [
    ({"temp": 27}, "tnom 25.0 is not the fit temperature 27"),
    ({"geometry": [0.65]}, "not a positive W, L pair"),
    ({"device": "nokit_nfet"}, "unknown device"),
    ({"values": dict(record()["values"], vth0="0.47")}, "vth0 is unknown or not a finite number"),
    ({"values": dict(record()["values"], vth00=0.47)}, "vth00"),
    ({"values": dict(record()["values"], vth0=float("nan"))}, "vth0"),
    ({"values": {name: value for name, value in record()["values"].items() if name != "tnom"}}, "tnom None"),
    ({"values": dict(record()["values"], tox=-4e-9)}, "tox"),
])
def test_garbled_record_fails(change, words):
    with pytest.raises(tempco.TempcoError, match=words):
        tempco.card_of(record(**change))


def test_record_that_is_not_json_fails(tmp_path):
    path = tmp_path / "nfet_01v8_0.65x0.15_025C.json"
    path.write_text('{"device": "nfet_01v8", "temp": 25,')
    with pytest.raises(tempco.TempcoError, match="cannot be read"):
        tempco.fit_all_tempco([path], build=tmp_path, jobs=1)


def test_written_coefficients_load_by_bin_and_a_garbled_one_fails(recovered, tmp_path):
    path = tempco.tempco_path(tmp_path, "nfet_01v8", GEOMETRY, 25)
    path.parent.mkdir()
    written = tempco.tempco_record("nfet_01v8", GEOMETRY, recovered)
    path.write_text(json.dumps(written))
    assert path.name == "nfet_01v8_0.65x0.15_025C.json"
    assert tempco.load_coefficients([path]) == {("nfet_01v8", GEOMETRY, 25): recovered.coefficients}
    del written["coefficients"]["prt"]
    path.write_text(json.dumps(written))
    with pytest.raises(tempco.TempcoError, match="coefficients must be"):
        tempco.load_coefficients([path])


@pytest.mark.parametrize("change, words", [
    ({"fit": {"restarts": -1, "seed": 1, "max_nfev": 10}}, "restarts must be 0 or more"),
    ({"fit": {"restarts": 1, "seed": 1}}, "fit.max_nfev is missing"),
    ({"coefficients": {name: row for name, row in CONFIG["coefficients"].items() if name != "prt"}},
     "must hold exactly"),
    ({"coefficients": dict(CONFIG["coefficients"], kt2={"unit": "", "min": -2.0, "max": 0.3,
                                                        "resolution": 0.00001})}, "kt2 range leaves"),
])
def test_bad_settings_fail(change, words):
    with pytest.raises(kit.KitError, match=words):
        tempco.settings(dict(CONFIG, **change))
