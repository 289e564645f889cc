import csv
import io
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from laveff import kit, spice, sweep
from laveff.effort import cells, kitlib, model, netlist, table

COLUMNS = ("cell", "arc", "sense", "edge", "side_state", "kind", "s", "load", "h", "delay", "out_slew",
           "residual", "slew_residual")
TEXT = ("cell", "arc", "sense", "edge", "side_state", "kind")
KINDS = ("grid", "held_out")
TIMES = ("s", "delay", "out_slew", "residual", "slew_residual")
MATCH_FLOOR_S = 1e-15     # a stored residual against its table row: 1 fs plus a millionth of the delay
MATCH_REL = 1e-6
ON_LINE = 1e-6          # relative; the kit writes one index value as 0.3314308 and as 0.331431
H_REL = 1e-6            # stored h against load / load_cin of its table row
UNITS = re.compile(r"; times in (\S+) s, loads in (\S+) F$")
EDGES = ("rise", "fall")


class SurfaceError(ValueError):
    pass


def settings(held_out=False):
    """Surface settings; held_out for the held-out decks of the effort benches, whose transient keys
    [surface.held_out] may set apart from the grid decks'."""
    config = kit.load_config("effort.toml")
    where = "effort.toml"
    found = {"cells": kit.entry(where, config, "surface", "cells", kind=list)}
    passes = kit.entry(where, config, "surface", "split_slews_above", kind=list)
    if not passes or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in passes):
        raise kit.KitError(f"configuration config/{where}: surface.split_slews_above must be a list of numbers")
    found["split_slews_above"] = [float(value) for value in passes]
    found["split_loads_above"] = float(kit.entry(where, config, "surface", "split_loads_above"))
    for key in ("rise_start", "window", *netlist.TRANSIENT_KEYS):
        found[key] = float(kit.entry(where, config, "surface", key))
    if held_out:
        found.update(netlist.family(config, "surface", "held_out", where))
    found["settled_pct"] = float(kit.entry(where, config, "transient", "settled_pct"))
    if not all(found[key] > 0 for key in ("window", *netlist.TRANSIENT_KEYS)):
        raise kit.KitError(f"configuration config/{where}: surface window, steps and tolerances must be positive")
    return found


def surface_path(folder, cell, temp):
    return Path(folder) / "surface" / f"{cell.split('__')[-1]}_{kit.temp_label(temp)}.csv"


# AXES

def refine(axis, split_above):
    """The axis with the geometric midpoint of every interval that ends above split_above added;
    the last interval is always split."""
    axis = [float(value) for value in axis]
    found = [axis[0]]
    for index, (low, high) in enumerate(zip(axis, axis[1:])):
        if high > split_above or index == len(axis) - 2:
            found.append(math.sqrt(low * high))
        found.append(high)
    return np.array(found)


def grid_axes(cell, config=None, libraries=None):
    """Input slew (s) and load (F) lines of a cell's surface grid, spanning the kit's tables."""
    config = config or settings()
    paths = list((libraries or kitlib.libraries()).values())
    slews, loads = kitlib.axes(cell, paths)
    for split_above in config["split_slews_above"]:
        slews = refine(slews, split_above)
    return slews, refine(loads, config["split_loads_above"])


def held_out(slews, loads):
    """Points between grid lines in both axes, each once: the geometric middles of the slew and load
    intervals paired in turn until every interval of both axes has one; every slew middle at the
    lightest load middle; every load middle at the slowest slew middle."""
    s_middle = np.sqrt(slews[:-1] * slews[1:])
    c_middle = np.sqrt(loads[:-1] * loads[1:])
    found = [(s_middle[index % len(s_middle)], c_middle[index % len(c_middle)])
             for index in range(max(len(s_middle), len(c_middle)))]
    found += [(s, c_middle[0]) for s in s_middle]
    found += [(s_middle[-1], c) for c in c_middle]
    return list(dict.fromkeys((float(s), float(c)) for s, c in found))


# DECK

@dataclass(frozen=True)
class Point:
    tag: str
    arc: cells.Arc
    state: tuple
    s: float             # 20-80% input slew at the header's thresholds, s
    load: float          # F
    kind: str


def points_of(arcs, slews, loads):
    """Every grid and held-out point of every arc and side state."""
    found = []
    for arc in arcs:
        for state in arc.states:
            pairs = [(s, c, "grid") for s in slews for c in loads]
            pairs += [(s, c, "held_out") for s, c in held_out(slews, loads)]
            for s, load, kind in pairs:
                found.append(Point(f"p{len(found)}", arc, state, float(s), float(load), kind))
    return found


def points_by_state(cell, config=None):
    """{(arc, sense, side state): [Point]} of every point that the build simulates for the cell."""
    found = {}
    for point in points_of(cells.load([cell])[cell], *grid_axes(cell, config)):
        found.setdefault((point.arc.name, point.arc.sense, cells.state_text(point.state)), []).append(point)
    return found


def ramp_time(s, thresholds, edge):
    """0-100% time of a straight ramp whose slew, as Liberty measures it, is s."""
    lower = getattr(thresholds, f"slew_lower_threshold_pct_{edge}")
    upper = getattr(thresholds, f"slew_upper_threshold_pct_{edge}")
    return s * thresholds.slew_derate_from_library * 100.0 / (upper - lower)


def _level(thresholds, name, vdd):
    return vdd * getattr(thresholds, name) / 100.0


def output_edges(arc):
    """Output edges after the ramp's rise and after its fall."""
    return ("fall", "rise") if arc.inverting else ("rise", "fall")


def surface_deck(cell, points, temp, netlist_path, thresholds, config, header=None, title="effort surface"):
    """Every point on its own nets in one transient; ngspice measures every crossing."""
    vdd = kit.devices()["vdd"]
    ports = cells.ports(Path(netlist_path).read_text(), cell)
    start, window = config["rise_start"], config["window"]
    fall_start, stop = start + window, start + 2 * window
    slews = sorted({point.s for point in points})
    longest = max(ramp_time(s, thresholds, edge) for s in slews for edge in ("rise", "fall"))
    if longest >= window:
        raise SurfaceError(f"{cell}: a ramp of {longest:.3g} s does not fit the {window:.3g} s surface window")
    ramps, measures, names = [], [], []
    for index, s in enumerate(slews):
        rise, fall = ramp_time(s, thresholds, "rise"), ramp_time(s, thresholds, "fall")
        ramps.append(f"vr{index} r{index} 0 pwl(0 0 {start:.9g} 0 {start + rise:.9g} {vdd:g} "
                     f"{fall_start:.9g} {vdd:g} {fall_start + fall:.9g} 0)")
        for edge, begin in (("rise", start), ("fall", fall_start)):
            level = _level(thresholds, f"input_threshold_pct_{edge}", vdd)
            names.append(f"r{index}_{edge}")
            measures.append(f"meas tran {names[-1]} when v(r{index})={level:.9g} {edge}=1 td={begin:.9g}")
    lines, probes = [], [f"v(r{index})" for index in range(len(slews))]
    for point in points:
        net = f"r{slews.index(point.s)}"
        lines.append(netlist.instance(point.tag, cell, ports, point.arc, point.state, net, point.tag))
        lines.append(f"c{point.tag} {point.tag} 0 {point.load:.9g}")
        probes.append(f"v({point.tag})")
        for number, (edge, begin) in enumerate(zip(output_edges(point.arc), (start, fall_start)), 1):
            middle = _level(thresholds, f"output_threshold_pct_{edge}", vdd)
            lower = _level(thresholds, f"slew_lower_threshold_pct_{edge}", vdd)
            upper = _level(thresholds, f"slew_upper_threshold_pct_{edge}", vdd)
            first, second = (lower, upper) if edge == "rise" else (upper, lower)
            for suffix, level in (("m", middle), ("a", first), ("b", second)):
                names.append(f"{point.tag}_{suffix}{number}")
                measures.append(f"meas tran {names[-1]} when v({point.tag})={level:.9g} {edge}=1 td={begin:.9g}")
        for suffix, at in (("v1", fall_start), ("v2", stop)):
            names.append(f"{point.tag}_{suffix}")
            measures.append(f"meas tran {names[-1]} find v({point.tag}) at={at:.9g}")
    values = {
        "title": title, "cell": cell, "temp": temp, "models": sweep.models_lines(temp, header),
        "netlist": Path(netlist_path).resolve(), "vdd": f"{vdd:g}",
        "rise_start": f"{start:.6g}", "fall_start": f"{fall_start:.6g}",
        "ramps": "\n".join(ramps), "points": "\n".join(lines), "probes": " ".join(probes),
        "measures": "\n".join(measures), "step": f"{config['step']:.6g}", "stop": f"{stop:.6g}",
        "max_step": f"{config['max_step']:.6g}", "numdgt": netlist.NUMDGT,
        "trtol": f"{config['trtol']:.6g}", "chgtol": f"{config['chgtol']:.6g}",
    }
    text = spice.render(spice.template("effort_surface.sp"), values)
    states = {(point.arc, point.state) for point in points}
    if len(states) == 1:
        name = netlist.deck_name("surface", *next(iter(states)), temp)
    else:
        name = f"surface_{cell.split('__')[-1]}_{kit.temp_label(temp)}"
    return spice.Deck(name, text, {}, tuple(names), options=netlist.deck_options(temp, header, config))


def measured(result, points, thresholds, config, where):
    """{tag: {output edge: (delay, output slew)}} from the deck's measures; an output that has not
    settled within 5% of its rail by the next edge or the end fails."""
    vdd = kit.devices()["vdd"]
    values = result.measures
    slews = sorted({point.s for point in points})
    settled = config["settled_pct"] / 100.0 * vdd
    found = {}
    for point in points:
        index = slews.index(point.s)
        edges = {}
        for number, (edge, source) in enumerate(zip(output_edges(point.arc), ("rise", "fall")), 1):
            crossing = values[f"{point.tag}_m{number}"] - values[f"r{index}_{source}"]
            slew = (values[f"{point.tag}_b{number}"] - values[f"{point.tag}_a{number}"]) \
                / thresholds.slew_derate_from_library
            final = vdd if edge == "rise" else 0.0
            level = values[f"{point.tag}_v{number}"]
            if abs(level - final) > settled:
                raise SurfaceError(f"{where}: {point.tag} ({point.arc.name}, s {point.s:.4g} s, load "
                                   f"{point.load:.4g} F) is at {level:.4g} V, not within {config['settled_pct']:g}% of {final:g} V, "
                                   "at the end of its window")
            if not slew > 0:
                raise SurfaceError(f"{where}: {point.tag} output slew {slew:.4g} s is not positive")
            edges[edge] = (crossing, slew)
        found[point.tag] = edges
    return found


# FILE

def rows_of(points, found, table_rows):
    """File rows of every point and output edge, residuals against the table row of its arc state."""
    by_key = {(row["arc"], row["sense"], row["edge"], row["side_state"]): row for row in table_rows}
    rows = []
    for point in points:
        for edge, (delay, slew) in found[point.tag].items():
            key = (point.arc.name, point.arc.sense, edge, cells.state_text(point.state))
            if key not in by_key:
                raise SurfaceError(f"no table row of {point.arc.cell} {' '.join(key)}")
            row = by_key[key]
            h = point.load / row["load_cin"]
            rows.append({
                "cell": point.arc.cell, "arc": key[0], "sense": key[1], "edge": edge, "side_state": key[3],
                "kind": point.kind, "s": point.s, "load": point.load, "h": h, "delay": delay, "out_slew": slew,
                "residual": delay - model.predict(row["g"], row["p"], row["tau"], h),
                "slew_residual": slew - natural_slew(row, h),
            })
    return rows


def write(rows, path, header, generator):
    buffer = io.StringIO()
    buffer.write(f"# generated by {generator}; {units_text(header.time_unit_s, header.cap_unit_f)}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        values = []
        for key in COLUMNS:
            if key in TEXT:
                values.append(row[key])
            elif key in TIMES:
                values.append(f"{row[key] / header.time_unit_s:.9g}")
            elif key == "load":
                values.append(f"{row[key] / header.cap_unit_f:.9g}")
            else:
                values.append(f"{row[key]:.9g}")
        writer.writerow(values)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.partial")
    partial.write_text(buffer.getvalue())
    os.replace(partial, path)
    return path


def units_text(time_unit, cap_unit):
    return f"times in {time_unit:g} s, loads in {cap_unit:g} F"


def check_units(path, header):
    """The units on the first line must be the header's, as the writer puts them."""
    table.check_units(path, header, UNITS, units_text, SurfaceError, "surface")


def read(path, header):
    """Rows of a surface file in SI units, each with its line number; a missing column, a non-number,
    a cut row or units other than the writer's fail."""
    rows = []
    for number, row in table.csv_rows(path, COLUMNS, TEXT, SurfaceError, "surface"):
        for key in TIMES:
            row[key] *= header.time_unit_s
        row["load"] *= header.cap_unit_f
        if row["kind"] not in KINDS:
            raise SurfaceError(f"{path} line {number}: kind '{row['kind']}' is not grid or held_out")
        if row["s"] <= 0 or row["load"] <= 0 or row["h"] <= 0:
            raise SurfaceError(f"{path} line {number}: s, load and h must be positive")
        row["line"] = number
        rows.append(row)
    check_units(path, header)
    if not rows:
        raise SurfaceError(f"{path}: no rows")
    return rows


def _index(axis, value):
    close = np.flatnonzero(np.abs(axis - value) <= ON_LINE * axis)
    return int(close[0]) if close.size else None


def check_points(path, rows, cell):
    """Every grid and held-out point of every arc state of the cell, as the build derives them from the
    configuration, once for each output edge. A file cut at a line end fails here."""
    expected = points_by_state(cell)
    slews = np.unique([point.s for mine in expected.values() for point in mine])
    loads = np.unique([point.load for mine in expected.values() for point in mine])
    wanted = {(state, point.kind, _index(slews, point.s), _index(loads, point.load))
              for state, mine in expected.items() for point in mine}
    held = {}
    for row in rows:
        state = (row["arc"], row["sense"], row["side_state"])
        key = (state, row["kind"], _index(slews, row["s"]), _index(loads, row["load"]))
        if key not in wanted:
            raise SurfaceError(f"{path} line {row['line']}: {row['kind']} point s {row['s'] * 1e9:.6g} ns, load "
                               f"{row['load'] * 1e12:.6g} pF of {' '.join(state)} is not one that the build simulates")
        if (key, row["edge"]) in held:
            raise SurfaceError(f"{path} line {row['line']}: {row['edge']} row repeats line {held[(key, row['edge'])]}")
        held[(key, row["edge"])] = row["line"]
    for state, mine in expected.items():
        for point in mine:
            key = (state, point.kind, _index(slews, point.s), _index(loads, point.load))
            for edge in EDGES:
                if (key, edge) not in held:
                    raise SurfaceError(f"{path}: {' '.join(state)} has no {edge} row at its {point.kind} point "
                                       f"s {point.s * 1e9:.6g} ns, load {point.load * 1e12:.6g} pF")


# INTERPOLATION

class Grid:
    """R(C, s) of one arc, side state and edge on its grid, bilinear in (C, log s). The first axis is the
    load in farads, as simulated, so a surface never depends on the Cin of a later table."""

    def __init__(self, x_axis, s_axis, values, name="surface", x_name="load"):
        self.x = np.asarray(x_axis, dtype=float)
        self.s = np.asarray(s_axis, dtype=float)
        self.values = np.asarray(values, dtype=float)
        self.name = name
        self.x_name = x_name
        if self.x.ndim != 1 or self.s.ndim != 1 or self.x.size < 2 or self.s.size < 2:
            raise SurfaceError(f"{name}: a grid needs two lines or more in {x_name} and in s")
        if self.values.shape != (self.x.size, self.s.size):
            raise SurfaceError(f"{name}: values are {self.values.shape}, the axes {self.x.size} x {self.s.size}")
        if np.any(np.diff(self.x) <= 0) or np.any(np.diff(self.s) <= 0) or self.s[0] <= 0:
            raise SurfaceError(f"{name}: axes must rise, and s must be positive")
        if not np.all(np.isfinite(self.values)):
            raise SurfaceError(f"{name}: a value is not finite")

    @staticmethod
    def _place(axis, value, what, name):
        """Interval index and share of the way through it; a value within ON_LINE of a line is on it."""
        value = float(value)
        close = np.flatnonzero(np.abs(axis - value) <= ON_LINE * np.abs(axis))
        if close.size:
            index = int(close[0])
            return (index, 0.0) if index < axis.size - 1 else (index - 1, 1.0)
        if not axis[0] < value < axis[-1]:
            raise SurfaceError(f"{name}: {what} = {value:.9g} lies outside the grid "
                               f"{axis[0]:.9g} .. {axis[-1]:.9g}")
        index = int(np.searchsorted(axis, value) - 1)
        return index, None

    def at(self, x, s):
        i, share_x = self._place(self.x, x, self.x_name, self.name)
        j, share_s = self._place(self.s, s, "s", self.name)
        if share_x is None:
            share_x = (x - self.x[i]) / (self.x[i + 1] - self.x[i])
        if share_s is None:
            share_s = math.log(s / self.s[j]) / math.log(self.s[j + 1] / self.s[j])
        low = self.values[i, j] * (1 - share_s) + self.values[i, j + 1] * share_s
        high = self.values[i + 1, j] * (1 - share_s) + self.values[i + 1, j + 1] * share_s
        return float(low * (1 - share_x) + high * share_x)


@dataclass
class Surface:
    delay: Grid          # R(C, s)
    slew: Grid           # S(C, s)
    held: list           # held-out rows of the file


def surfaces(rows, path="surface"):
    """{(arc, sense, edge, side state): Surface} from a surface file's rows."""
    groups = {}
    for row in rows:
        groups.setdefault((row["arc"], row["sense"], row["edge"], row["side_state"]), []).append(row)
    found = {}
    for key, mine in groups.items():
        grid = [row for row in mine if row["kind"] == "grid"]
        load_axis = sorted({row["load"] for row in grid})
        s_axis = sorted({row["s"] for row in grid})
        where = f"{path}: {' '.join(key)}"
        if len(grid) != len(load_axis) * len(s_axis):
            raise SurfaceError(f"{where}: {len(grid)} grid rows do not fill {len(load_axis)} loads by {len(s_axis)} s")
        delay = np.full((len(load_axis), len(s_axis)), np.nan)
        slew = np.full_like(delay, np.nan)
        for row in grid:
            i, j = load_axis.index(row["load"]), s_axis.index(row["s"])
            delay[i, j], slew[i, j] = row["residual"], row["slew_residual"]
        if np.isnan(delay).any():
            raise SurfaceError(f"{where}: a grid point repeats, so another is missing")
        found[key] = Surface(Grid(load_axis, s_axis, delay, where), Grid(load_axis, s_axis, slew, where),
                             [row for row in mine if row["kind"] == "held_out"])
    return found


def mismatch(row, line):
    """|stored residual - (stored delay - the line's LE delay)| over its tolerance; above 1 the
    surface was built against another line than the table row's."""
    expected = row["delay"] - model.predict(line["g"], line["p"], line["tau"], row["h"])
    return abs(expected - row["residual"]) / (MATCH_FLOOR_S + MATCH_REL * abs(row["delay"]))


def _paired(path, rows, cell, table_rows):
    """(table rows by key, [(file row, table row)]); every file row's h must be its load over the
    table row's load_cin, so a load column in other units than the first line's fails here."""
    by_key = {(row["arc"], row["sense"], row["edge"], row["side_state"]): row
              for row in table_rows if row["cell"] == cell}
    pairs = []
    for row in rows:
        key = (row["arc"], row["sense"], row["edge"], row["side_state"])
        if row["cell"] != cell or key not in by_key:
            raise SurfaceError(f"{path}: {row['cell']} {' '.join(key)} has no row in the effort table")
        h = row["load"] / by_key[key]["load_cin"]
        if abs(row["h"] - h) > H_REL * h:
            raise SurfaceError(f"{path} line {row['line']}: h {row['h']:.9g} is not load / load_cin = {h:.9g} "
                               f"of its table row {' '.join(key)}")
        pairs.append((row, by_key[key]))
    return by_key, pairs


def checked(folder, cell, temp, header, table_rows):
    """A surface file's rows paired with their table rows, after every check that needs no delay."""
    path = surface_path(folder, cell, temp)
    rows = read(path, header)
    by_key, pairs = _paired(path, rows, cell, table_rows)
    check_points(path, rows, cell)
    return path, rows, by_key, pairs


def worst_mismatch(folder, cell, temp, header, table_rows):
    """The largest mismatch of the cell's surface file against the table rows, and its file row."""
    _, _, _, pairs = checked(folder, cell, temp, header, table_rows)
    return max(((mismatch(row, line), row) for row, line in pairs), key=lambda item: item[0])


def load(folder, cell, temp, header, table_rows, check=True):
    """The cell's surfaces at one temperature. The file must hold every point of the configuration's
    grid and held-out set and agree with the table rows' load_cin. With check, the stored residual
    must also be the stored delay less its table row's LE line, or the surface is older than the row.
    The benches read without it and print the mismatch as a figure of its own, so that a stale
    surface fails a row."""
    path, rows, by_key, pairs = checked(folder, cell, temp, header, table_rows)
    for row, line in pairs:
        if check and mismatch(row, line) > 1:
            key = (row["arc"], row["sense"], row["edge"], row["side_state"])
            raise SurfaceError(f"{path}: residual of {' '.join(key)} at s {row['s']:.4g} s, h {row['h']:.4g} "
                               "does not match the effort table's row; rebuild the surface")
    found = surfaces(rows, path)
    missing = [key for key in by_key if key not in found]
    if missing:
        raise SurfaceError(f"{path}: no surface of {cell} {' '.join(missing[0])}")
    return found


# PREDICTIONS

def natural_slew(row, h):
    return row["slew_s0"] + row["slew_s1"] * h


def natural_input_slew(row, h):
    return row["snat_s0"] + row["snat_s1"] * h


def _load(row, h):
    """The load in farads of h copies of the row's Cin: the surface's own axis."""
    return h * row["load_cin"]


def ramp_delay(row, found, h, s):
    """A ramp of slew s into h load copies' worth of capacitor."""
    return model.predict(row["g"], row["p"], row["tau"], h) + found.delay.at(_load(row, h), s)


def ramp_slew(row, found, h, s):
    return natural_slew(row, h) + found.slew.at(_load(row, h), s)


def gate_delay(row, found, h, s):
    """A stage driven by a gate of output slew s: the ramp's offset from a gate at the same slew
    cancels against the surface at the chain's own input slew."""
    natural = natural_input_slew(row, h)
    load = _load(row, h)
    return model.predict(row["g"], row["p"], row["tau"], h) + found.delay.at(load, s) - found.delay.at(load, natural)


def gate_slew(row, found, h, s):
    natural = natural_input_slew(row, h)
    load = _load(row, h)
    return natural_slew(row, h) + found.slew.at(load, s) - found.slew.at(load, natural)
