import math
from dataclasses import dataclass

import numpy as np

TRAINING_H = (1, 2, 4, 8)
HELD_OUT_H = (3, 6)
DIGITS = 12


@dataclass
class Line:
    slope: float         # s per unit of h
    intercept: float     # s
    residual: float      # worst |delay - line| over TRAINING_H, s


@dataclass
class SlewTerms:
    s0: float            # s
    s1: float            # s per unit of h
    k_delay: float       # s of delay per s of input slew
    k_slew: float        # s of output slew per s of input slew
    residual: float      # worst misfit of the three fits, s


# INPUT CHECKS

def number(value, where):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{where} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{where} is not finite")
    return value


def _training(values, where):
    found = []
    for h in TRAINING_H:
        if h not in values:
            raise ValueError(f"{where} lack h = {h}")
        found.append(number(values[h], f"{where} at h = {h}"))
    return np.array(found)


def _tau(tau):
    tau = number(tau, "tau")
    if tau <= 0:
        raise ValueError(f"tau must be positive, not {tau:g}")
    return tau


def _round(value):
    return float(f"{value:.{DIGITS}g}")


# LINE FITS

def fit_line(delays):
    h = np.array(TRAINING_H, dtype=float)
    values = _training(delays, "delays")
    slope, intercept = np.polyfit(h, values, 1)
    residual = np.max(np.abs(values - (slope * h + intercept)))
    return Line(float(slope), float(intercept), float(residual))


def tau(inv_rise, inv_fall):
    return _tau((inv_rise.slope + inv_fall.slope) / 2)


def effort(line, tau):
    tau = _tau(tau)
    return line.slope / tau, line.intercept / tau


def predict(g, p, tau, h):
    return _tau(tau) * (g * h + p)


# SLEW TERMS

def slew_terms(natural, driven):
    h = np.array(TRAINING_H, dtype=float)
    rows = {}
    for key, row in natural.items():
        try:
            rows[key] = tuple(row)
        except TypeError:
            rows[key] = ()
        if len(rows[key]) != 3:
            raise ValueError(f"natural chain at h = {key} must hold input slew, delay and output slew")
    columns = [_training({key: row[column] for key, row in rows.items()}, f"natural {name}s")
               for column, name in enumerate(("input slew", "delay", "output slew"))]
    s1, s0 = np.polyfit(h, columns[2], 1)
    misfits = list(np.abs(columns[2] - (s0 + s1 * h)))

    # Driven points at a held-out h are skipped to keep held-out data out of every fit
    steps, delays, slews = [], [], []
    for index, point in enumerate(driven):
        try:
            point = tuple(point)
        except TypeError:
            point = ()
        if len(point) != 4:
            raise ValueError(f"driven point {index} must hold h, input slew, delay and output slew")
        point_h, slew_in, delay, slew_out = (number(value, f"driven point {index}") for value in point)
        if point_h not in TRAINING_H:
            continue
        row = TRAINING_H.index(point_h)
        steps.append(slew_in - columns[0][row])
        delays.append(delay - columns[1][row])
        slews.append(slew_out - columns[2][row])
    if len(steps) < 2:
        raise ValueError(f"slew terms need two driven points at training h, not {len(steps)}")
    steps, delays, slews = np.array(steps), np.array(delays), np.array(slews)
    spread = np.dot(steps, steps)
    if spread == 0:
        raise ValueError("driven points all share the natural input slew")

    k_delay = np.dot(steps, delays) / spread
    k_slew = np.dot(steps, slews) / spread
    misfits += list(np.abs(delays - k_delay * steps)) + list(np.abs(slews - k_slew * steps))
    return SlewTerms(float(s0), float(s1), float(k_delay), float(k_slew), float(max(misfits)))


# FIGURES

def error(predicted, simulated):
    predicted = number(predicted, "predicted delay")
    simulated = number(simulated, "simulated delay")
    if simulated <= 0:
        raise ValueError(f"simulated delay must be positive, not {simulated:g}")

    # Rounded to 12 significant digits so that a figure on its limit (63 ps
    # against 60 ps is 5 %) is not carried past it by the subtraction.
    seconds = predicted - simulated
    return _round(100 * seconds / simulated), _round(seconds)


def holdout_excess(points, floor_s=2e-12):
    floor_s = number(floor_s, "floor")
    if floor_s < 0:
        raise ValueError(f"floor must not be negative, not {floor_s:g}")
    if not points:
        raise ValueError("no held-out points")

    figure, worst = 0.0, None
    for index, (predicted, simulated) in enumerate(points):
        percent, seconds = error(predicted, simulated)
        if abs(seconds) > floor_s and abs(percent) > figure:
            figure, worst = abs(percent), index
    return figure, worst


def allowance(simulated, limit_pct=5.0, floor_s=2e-12):
    """What a held-out point may miss by: limit_pct of |d| or floor_s, whichever is larger."""
    return max(limit_pct / 100.0 * abs(number(simulated, "simulated delay")), floor_s)


def holdout_ratio(points, limit_pct=5.0, floor_s=2e-12):
    """Worst error over allowance of (predicted, simulated) pairs, and its index. Unlike a percentage
    this judges a delay at or below zero too (slow input into a small load)."""
    limit_pct = number(limit_pct, "limit")
    floor_s = number(floor_s, "floor")
    if limit_pct <= 0 or floor_s <= 0:
        raise ValueError("limit and floor must be positive")
    if not points:
        raise ValueError("no held-out points")

    figure, worst = -1.0, None
    for index, (predicted, simulated) in enumerate(points):
        predicted = number(predicted, "predicted delay")
        ratio = _round(abs(predicted - number(simulated, "simulated delay")) / allowance(simulated, limit_pct, floor_s))
        if ratio > figure:
            figure, worst = ratio, index
    return figure, worst


def slowest(delays_by_state):
    if not delays_by_state:
        raise ValueError("no side-input states to choose from")

    chosen, longest = None, -math.inf
    for state, delays in delays_by_state.items():
        try:
            values = np.asarray(delays, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"delay of state {state} is not a number") from None
        if values.ndim > 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"state {state} needs one or more finite delays")
        total = float(np.sum(values))
        if total > longest:
            chosen, longest = state, total
    return chosen
