import math

import numpy as np

from laveff.effort import model

EDGES = ("rise", "fall")


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _samples(time, values):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("waveform holds a value that is not a number") from None
    if time.ndim != 1 or values.ndim != 1:
        raise MeasureError("waveform arrays must be one-dimensional")
    if time.size != values.size:
        raise MeasureError(f"waveform has {time.size} times but {values.size} values")
    if time.size == 0:
        raise MeasureError("waveform is empty")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("waveform time is not strictly increasing")
    return time, values


def _edge(edge):
    if edge not in EDGES:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    return edge


def _finite(value, name):
    try:
        return model.number(value, name)
    except ValueError as exc:
        raise MeasureError(str(exc)) from None


def _setting(thresholds, name):
    if not hasattr(thresholds, name):
        raise MeasureError(f"thresholds lack {name}")
    return _finite(getattr(thresholds, name), name)


def _level(thresholds, name, vdd):
    percent = _setting(thresholds, name)
    if not 0 < percent < 100:
        raise MeasureError(f"{name} = {percent:g} lies outside 0 .. 100 %")
    return vdd * percent / 100


def _supply(vdd):
    vdd = _finite(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, not {vdd:g}")
    return vdd


# CROSSINGS

def crossing(time, volts, level, edge, after=0.0):
    time, volts = _samples(time, volts)
    edge = _edge(edge)
    level = _finite(level, "level")
    after = _finite(after, "after")

    earlier, following = volts[:-1], volts[1:]
    if edge == "rise":
        hits = np.flatnonzero((earlier < level) & (following >= level))
    else:
        hits = np.flatnonzero((earlier > level) & (following <= level))
    step = time[hits + 1] - time[hits]
    times = time[hits] + (level - earlier[hits]) * step / (following[hits] - earlier[hits])

    found = times[times > after]
    if found.size == 0:
        raise MeasureError(f"waveform never crosses {level:.6g} V going {edge} after {after:.6g} s")
    return float(found[0])


def delay(time, v_in, v_out, vdd, in_edge, out_edge, thresholds, after=0.0):
    vdd = _supply(vdd)
    in_level = _level(thresholds, f"input_threshold_pct_{_edge(in_edge)}", vdd)
    out_level = _level(thresholds, f"output_threshold_pct_{_edge(out_edge)}", vdd)

    # Both crossings are searched from the same start, because a fast gate can
    # reach its output threshold before its input does and Liberty keeps that
    # negative delay.
    start = crossing(time, v_in, in_level, in_edge, after)
    end = crossing(time, v_out, out_level, out_edge, after)
    return end - start


def slew(time, volts, vdd, edge, thresholds, after=0.0):
    vdd = _supply(vdd)
    edge = _edge(edge)
    lower = _level(thresholds, f"slew_lower_threshold_pct_{edge}", vdd)
    upper = _level(thresholds, f"slew_upper_threshold_pct_{edge}", vdd)
    if not lower < upper:
        raise MeasureError(f"slew thresholds for {edge} must have lower below upper")
    derate = _setting(thresholds, "slew_derate_from_library")
    if not 0 < derate <= 1:
        raise MeasureError(f"slew_derate_from_library = {derate:g} lies outside 0 .. 1")

    if edge == "rise":
        first = crossing(time, volts, lower, edge, after)
        second = crossing(time, volts, upper, edge, first)
    else:
        first = crossing(time, volts, upper, edge, after)
        second = crossing(time, volts, lower, edge, first)
    return (second - first) / derate


# CHARGE

def charge(time, current, start, stop):
    time, current = _samples(time, current)
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    if start > stop:
        raise MeasureError(f"charge window starts at {start:.6g} s after it stops at {stop:.6g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"charge window {start:.6g} .. {stop:.6g} s leaves the samples "
                           f"{time[0]:.6g} .. {time[-1]:.6g} s")

    inside = time[(time > start) & (time < stop)]
    points = np.concatenate(([start], inside, [stop]))
    return float(np.trapezoid(np.interp(points, time, current), points))
