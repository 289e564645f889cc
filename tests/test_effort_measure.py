from types import SimpleNamespace

import numpy as np
import pytest

from laveff.effort.measure import MeasureError, charge, crossing, delay, slew

NS = 1e-9
VDD = 1.8

# Input ramps over 1 .. 2 ns, output swings the other way over 1.5 .. 3.5 ns
TIME = np.array([0.0, 1.0, 1.5, 2.0, 3.5, 5.0]) * NS
RISING_IN = np.array([0.0, 0.0, 0.9, 1.8, 1.8, 1.8])
FALLING_OUT = np.array([1.8, 1.8, 1.8, 1.35, 0.0, 0.0])
FALLING_IN = VDD - RISING_IN
RISING_OUT = VDD - FALLING_OUT


def thresholds(delay_in, delay_out, lower, upper, derate):
    return SimpleNamespace(
        input_threshold_pct_rise=delay_in, input_threshold_pct_fall=delay_in,
        output_threshold_pct_rise=delay_out, output_threshold_pct_fall=delay_out,
        slew_lower_threshold_pct_rise=lower, slew_upper_threshold_pct_rise=upper,
        slew_lower_threshold_pct_fall=lower, slew_upper_threshold_pct_fall=upper,
        slew_derate_from_library=derate)


PLAIN = thresholds(50, 50, 20, 80, 1.0)
DERATED = thresholds(30, 70, 10, 90, 0.6)


# CROSSINGS

def test_crossing_interpolates_both_edges():
    assert crossing(TIME, RISING_IN, 0.45, "rise") == pytest.approx(1.25 * NS, rel=1e-12)
    assert crossing(TIME, FALLING_OUT, 0.45, "fall") == pytest.approx(3.0 * NS, rel=1e-12)


def test_crossing_is_strictly_after_the_start():
    time, volts = [0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 2.0, 2.0]
    assert crossing(time, volts, 1.0, "rise", after=np.nextafter(1.5, 0.0)) == 1.5
    with pytest.raises(MeasureError, match="never crosses"):
        crossing(time, volts, 1.0, "rise", after=1.5)


def test_crossing_wrong_direction_raises():
    with pytest.raises(MeasureError, match="never crosses"):
        crossing(TIME, RISING_IN, 0.9, "fall")


@pytest.mark.parametrize("time, volts, edge, reason", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise", "3 times but 2 values"),
    ([], [], "rise", "empty"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], "rise", "not finite"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], "rise", "not strictly increasing"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], "rise", "not strictly increasing"),
    ([0.0, 1.0, 2.0], [0.0, "x", 2.0], "rise", "not a number"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], "up", "rise or fall"),
])
def test_crossing_garbled_input_raises(time, volts, edge, reason):
    with pytest.raises(MeasureError, match=reason):
        crossing(time, volts, 0.5, edge)


# DELAY AND SLEW

@pytest.mark.parametrize("v_in, v_out, in_edge, out_edge, plain, derated", [
    (RISING_IN, FALLING_OUT, "rise", "fall", 1.0, 0.8),
    (FALLING_IN, RISING_OUT, "fall", "rise", 1.0, 1.2),
])
def test_delay_by_hand(v_in, v_out, in_edge, out_edge, plain, derated):
    assert delay(TIME, v_in, v_out, VDD, in_edge, out_edge, PLAIN) == pytest.approx(plain * NS, rel=1e-12)
    assert delay(TIME, v_in, v_out, VDD, in_edge, out_edge, DERATED) == pytest.approx(derated * NS, rel=1e-12)


@pytest.mark.parametrize("volts, edge, plain, derated", [
    (RISING_IN, "rise", 0.6, 0.8 / 0.6),
    (FALLING_IN, "fall", 0.6, 0.8 / 0.6),
    (RISING_OUT, "rise", 1.2, 1.6 / 0.6),
    (FALLING_OUT, "fall", 1.2, 1.6 / 0.6),
])
def test_slew_by_hand(volts, edge, plain, derated):
    assert slew(TIME, volts, VDD, edge, PLAIN) == pytest.approx(plain * NS, rel=1e-12)
    assert slew(TIME, volts, VDD, edge, DERATED) == pytest.approx(derated * NS, rel=1e-12)


def test_output_ahead_of_input_gives_negative_delay():
    time = np.array([0.0, 0.5, 1.0, 1.5, 2.0, 5.0]) * NS
    v_in = np.array([0.0, 0.0, 0.0, 0.9, 1.8, 1.8])
    v_out = np.array([1.8, 1.8, 0.9, 0.0, 0.0, 0.0])
    found = delay(time, v_in, v_out, VDD, "rise", "fall", PLAIN, after=0.4 * NS)
    assert found == pytest.approx(-0.5 * NS, rel=1e-12)


def test_missing_threshold_raises():
    partial = SimpleNamespace(**{key: value for key, value in vars(PLAIN).items()
                                 if key != "output_threshold_pct_fall"})
    with pytest.raises(MeasureError, match="output_threshold_pct_fall"):
        delay(TIME, RISING_IN, FALLING_OUT, VDD, "rise", "fall", partial)


@pytest.mark.parametrize("derate", [0.0, 1.0000001, float("nan")])
def test_derate_out_of_range_raises(derate):
    with pytest.raises(MeasureError, match="slew_derate_from_library"):
        slew(TIME, RISING_IN, VDD, "rise", thresholds(50, 50, 20, 80, derate))


# CHARGE

def test_charge_of_constant_current():
    time = np.arange(6) * NS
    current = np.full(6, 2e-3)
    assert charge(time, current, 1 * NS, 4 * NS) == pytest.approx(6e-12, rel=1e-12)
    assert charge(time, current, 0.5 * NS, 3.25 * NS) == pytest.approx(5.5e-12, rel=1e-12)


def test_charge_of_triangle():
    time, current = [0.0, 1.0, 2.0], [0.0, 1.0, 0.0]
    assert charge(time, current, 0.0, 2.0) == pytest.approx(1.0, rel=1e-12)
    assert charge(time, current, 0.5, 1.5) == pytest.approx(0.75, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-1e-3, 1.0), (0.0, 2.001), (1.5, 0.5)])
def test_charge_window_outside_samples_raises(start, stop):
    with pytest.raises(MeasureError):
        charge([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], start, stop)
