import numpy as np
import pytest

from laveff.effort.model import (HELD_OUT_H, TRAINING_H, effort, error, fit_line, holdout_excess, predict,
                                 slew_terms, slowest, tau)

PS = 1e-12

# orthogonal to a constant and to TRAINING_H, so it is exactly the residual of a line fit
BEND = np.array([6.0, -7.0, 0.0, 1.0])


def line_delays(slope, intercept, hs=TRAINING_H):
    return {h: (slope * h + intercept) * PS for h in hs}


RISE = line_delays(12, 20)
FALL = line_delays(9, 15)


# LINE FITS

LINES = {"rise": (RISE, 12, 20), "fall": (FALL, 9, 15)}


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_fit_line_rise_and_fall_in_either_order(order):
    for name in order:
        delays, slope, intercept = LINES[name]
        line = fit_line(delays)
        assert line.slope == pytest.approx(slope * PS, rel=1e-12)
        assert line.intercept == pytest.approx(intercept * PS, rel=1e-12)
        assert line.residual < 1e-9 * PS


def test_fit_line_residual_is_worst_miss():
    bent = {h: value + bend * PS for (h, value), bend in zip(RISE.items(), BEND)}
    line = fit_line(bent)
    assert line.slope == pytest.approx(12 * PS, rel=1e-12)
    assert line.residual == pytest.approx(7 * PS, rel=1e-9)


def test_fit_line_missing_h_raises():
    delays = {h: value for h, value in RISE.items() if h != 4}
    with pytest.raises(ValueError, match="h = 4"):
        fit_line(delays)


def test_fit_line_non_finite_raises():
    with pytest.raises(ValueError, match="h = 8"):
        fit_line({**RISE, 8: float("nan")})


def test_fit_line_ignores_held_out_h():
    wild = {**RISE, 3: 1.0, 6: -5.0}
    assert set(HELD_OUT_H) <= set(wild)
    assert fit_line(wild) == fit_line(RISE)


# EFFORT

def test_tau_is_mean_of_inverter_slopes():
    rise, fall = fit_line(RISE), fit_line(FALL)
    assert tau(rise, fall) == pytest.approx(10.5 * PS, rel=1e-12)
    assert tau(fall, rise) == pytest.approx(10.5 * PS, rel=1e-12)


def test_effort_and_prediction_by_hand():
    g, p = effort(fit_line(RISE), 10.5 * PS)
    assert g == pytest.approx(12 / 10.5, rel=1e-12)
    assert p == pytest.approx(20 / 10.5, rel=1e-12)
    assert predict(g, p, 10.5 * PS, 3) == pytest.approx(56 * PS, rel=1e-12)


@pytest.mark.parametrize("value", [0.0, -1 * PS, float("inf")])
def test_tau_not_positive_raises(value):
    with pytest.raises(ValueError, match="tau"):
        effort(fit_line(RISE), value)


# HELD-OUT FIGURE

def off_by(seconds, percent):
    simulated = abs(seconds / (percent / 100))
    return simulated * (1 + percent / 100), simulated


def test_error_sign_and_size():
    assert error(63 * PS, 60 * PS) == (5.0, 3 * PS)
    assert error(57 * PS, 60 * PS) == (-5.0, -3 * PS)


def test_error_needs_positive_simulated_delay():
    with pytest.raises(ValueError, match="positive"):
        error(1 * PS, 0.0)


def test_holdout_just_past_the_limit_fails():
    figure, index = holdout_excess([off_by(2.1 * PS, 5.1)])
    assert figure > 5 and index == 0


def test_holdout_inside_the_floor_counts_zero():
    assert holdout_excess([off_by(1.9 * PS, 40)]) == (0.0, None)
    assert holdout_excess([(12 * PS, 10 * PS)]) == (0.0, None)


def test_holdout_on_the_limit_passes():
    figure, index = holdout_excess([(63 * PS, 60 * PS)])
    assert figure == 5.0 and figure <= 5 and index == 0


@pytest.mark.parametrize("points, index", [
    ([off_by(3 * PS, 4.0), off_by(3 * PS, -4.5)], 1),
    ([off_by(3 * PS, -4.5), off_by(3 * PS, 4.0)], 0),
])
def test_holdout_picks_worst_in_either_order(points, index):
    assert holdout_excess(points) == (4.5, index)


def test_holdout_empty_raises():
    with pytest.raises(ValueError):
        holdout_excess([])


# SIDE-INPUT STATE

@pytest.mark.parametrize("delays", [{"a0": 30 * PS, "a1": 41 * PS}, {"a1": 41 * PS, "a0": 30 * PS}])
def test_slowest_in_either_order(delays):
    assert slowest(delays) == "a1"


def test_slowest_of_three_by_sum():
    delays = {"b00": (10 * PS, 50 * PS), "b01": (40 * PS, 30 * PS), "b10": (20 * PS, 20 * PS)}
    assert slowest(delays) == "b01"


def test_slowest_tie_goes_to_first():
    assert slowest({"b1": 5 * PS, "b0": 5 * PS}) == "b1"


@pytest.mark.parametrize("delays", [{}, {"a0": float("nan")}, {"a0": ()}])
def test_slowest_bad_input_raises(delays):
    with pytest.raises(ValueError):
        slowest(delays)


# SLEW TERMS

S0, S1, K_DELAY, K_SLEW = 30 * PS, 7 * PS, 0.35, 0.6


def chains():
    natural = {h: ((40 + 2 * h) * PS, (15 + 9 * h) * PS, S0 + S1 * h) for h in TRAINING_H + HELD_OUT_H}
    driven = []
    for h in TRAINING_H:
        slew_in, delay, slew_out = natural[h]
        for step in ((-5 - h) * PS, (20 + 2 * h) * PS):
            driven.append((h, slew_in + step, delay + K_DELAY * step, slew_out + K_SLEW * step))
    driven.append((6, 1.0, 1.0, 1.0))
    return natural, driven


def test_slew_terms_recovered():
    terms = slew_terms(*chains())
    for found, wanted in zip((terms.s0, terms.s1, terms.k_delay, terms.k_slew), (S0, S1, K_DELAY, K_SLEW)):
        assert found == pytest.approx(wanted, rel=1e-9)
    assert terms.residual < 1e-9 * PS


def test_slew_terms_one_driven_point_raises():
    natural, driven = chains()
    with pytest.raises(ValueError, match="two driven points"):
        slew_terms(natural, driven[:1] + driven[-1:])


def test_slew_terms_no_slew_change_raises():
    natural, _ = chains()
    driven = [(h, *natural[h]) for h in TRAINING_H]
    with pytest.raises(ValueError, match="natural input slew"):
        slew_terms(natural, driven)


def test_slew_terms_missing_natural_h_raises():
    natural, driven = chains()
    del natural[2]
    with pytest.raises(ValueError, match="h = 2"):
        slew_terms(natural, driven)
