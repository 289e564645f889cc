import csv
import io
import math
import os
import re
from pathlib import Path

from laveff import kit
from laveff.effort import cells, model
from laveff.effort.chain import EDGES

COLUMNS = ("cell", "arc", "sense", "edge", "side_state", "slowest", "g", "p", "tau", "cin_eff", "cin_full", "load_cin",
           "slew_s0", "slew_s1", "snat_s0", "snat_s1", "residual", "residual_pct")
TEXT = ("cell", "arc", "sense", "edge", "side_state", "slowest")
SLOWEST = ("yes", "no")
TIMES = ("tau", "slew_s0", "slew_s1", "snat_s0", "snat_s1", "residual")   # in the header's time unit
CAPACITANCES = ("cin_eff", "cin_full", "load_cin")         # in its capacitive load unit
POSITIVE = ("tau",) + CAPACITANCES
UNITS = re.compile(r"; times in (\S+) s, capacitances in (\S+) F$")


class TableError(ValueError):
    pass


def table_path(folder, temp):
    return Path(folder) / f"sky130_fd_sc_hd_tt_{kit.temp_label(temp)}.csv"


# RECORDS

RECORD_KEYS = ("cell", "pin", "sense", "state", "temp", "cin_full", "cin_eff", "natural", "driven", "capacitor")


def check_record(record, path, config):
    """One arc state's chain record as written by the effort step; a record that lacks a figure,
    holds the wrong kind of value or a capacitance of zero or less fails, naming its file."""
    if not isinstance(record, dict):
        raise TableError(f"effort record {path} is not a JSON object")
    try:
        _check_keys(record, path, config)
    except (AttributeError, TypeError):
        raise TableError(f"effort record {path} is garbled: a key holds the wrong kind of value") from None
    return record


def _positive(value, path, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TableError(f"effort record {path}: {what} is {value!r}, not a positive number")


def _check_keys(record, path, config):
    for key in RECORD_KEYS:
        if key not in record:
            raise TableError(f"effort record {path} lacks '{key}'")
    for key in ("cin_full", "cin_eff", "capacitor"):
        for edge in EDGES:
            if edge not in record[key]:
                raise TableError(f"effort record {path} lacks {key} {edge}")
    for key in ("cin_full", "cin_eff"):
        for edge in EDGES:
            _positive(record[key][edge], path, f"{key} {edge}")
    for h in config["training_h"] + config["held_out_h"]:
        for edge in EDGES:
            if "delay" not in record["natural"].get(str(h), {}).get(edge, {}):
                raise TableError(f"effort record {path} lacks the delay at h = {h}, {edge}")
    for edge in EDGES:
        for key in ("h", "delay"):
            if key not in record["capacitor"][edge]:
                raise TableError(f"effort record {path} lacks capacitor {edge} {key}")
        if "farads" in record["capacitor"][edge]:
            _positive(record["capacitor"][edge]["farads"], path, f"capacitor {edge} farads")


# FIT OF ONE TEMPERATURE

def delays(record, edge, hs):
    return {int(h): record["natural"][str(h)][edge]["delay"] for h in hs if str(h) in record["natural"]}


def tau_of(records, tau_cell, training_h):
    mine = [record for record in records if record["cell"] == tau_cell]
    if len(mine) != 1:
        raise TableError(f"tau needs exactly one arc state of {tau_cell}, found {len(mine)}")
    lines = [model.fit_line(delays(mine[0], edge, training_h)) for edge in EDGES]
    return model.tau(*lines)


def slew_inputs(record, edge):
    natural = {int(h): (edges[edge]["input_slew"], edges[edge]["delay"], edges[edge]["output_slew"])
               for h, edges in record["natural"].items()}
    driven = [(item["h"], item["edges"][edge]["input_slew"], item["edges"][edge]["delay"],
               item["edges"][edge]["output_slew"]) for item in record["driven"]]
    return natural, driven


def input_edge(sense, output_edge):
    return output_edge if sense == "positive_unate" else ("fall" if output_edge == "rise" else "rise")


def fit_state(record, edge, tau, config):
    """LE line, slew terms and the held-out points of one arc state and output edge."""
    line = model.fit_line(delays(record, edge, config["training_h"]))
    g, p = model.effort(line, tau)
    terms = model.slew_terms(*slew_inputs(record, edge))
    # the chain's own input slew at each training h, for gate-driven predictions off the surface
    natural_input = model.fit_line({int(h): edges[edge]["input_slew"] for h, edges in record["natural"].items()
                                    if int(h) in config["training_h"]})
    held = []
    for h in config["held_out_h"]:
        simulated = record["natural"][str(h)][edge]["delay"]
        held.append({"point": f"h={h}", "h": h, "predicted": model.predict(g, p, tau, h), "simulated": simulated})
    cap = record["capacitor"][edge]
    held.append({"point": "capacitor", "h": cap["h"], "predicted": model.predict(g, p, tau, cap["h"]),
                 "simulated": cap["delay"]})
    for point in held:
        point["error_pct"], point["error_s"] = model.error(point["predicted"], point["simulated"])
    return {
        "g": g, "p": p, "tau": tau, "line": line, "terms": terms, "snat": natural_input, "held": held,
        "cin_eff": record["cin_eff"][input_edge(record["sense"], edge)],
        "cin_full": record["cin_full"][input_edge(record["sense"], edge)],
        "load_cin": record["cin_eff"][edge],
        "training_sum": sum(delays(record, edge, config["training_h"]).values()),
    }


def fit_temperature(records, config, tau=None):
    """Rows of one temperature: for each arc and output edge, the slowest side state."""
    if tau is None:
        tau = tau_of(records, config["tau_cell"], config["training_h"])
    groups = {}
    for record in records:
        key = (record["cell"], record["pin"], record["sense"])
        groups.setdefault(key, []).append(record)
    rows = []
    for (cell, pin, sense), group in groups.items():
        for edge in EDGES:
            fitted = {cells.state_text(tuple(map(tuple, record["state"]))): fit_state(record, edge, tau, config)
                      for record in group}
            state = model.slowest({name: found["training_sum"] for name, found in fitted.items()})
            rows.append({"cell": cell, "arc": f"{pin}->{_output(cell)}", "sense": sense, "edge": edge,
                         "side_state": state, "states": fitted, **fitted[state]})
    return tau, rows


def every_state(rows):
    """Table rows of every side state of each fitted arc and edge; the one the arc reports is marked slowest."""
    found = []
    for row in rows:
        for state, fitted in row["states"].items():
            found.append({**{key: row[key] for key in ("cell", "arc", "sense", "edge")}, "side_state": state,
                          "slowest": "yes" if state == row["side_state"] else "no", **fitted})
    return found


def _output(cell):
    return kit.load_config(cells.CELLS)["cells"][cell]["output"]


# CSV

def flat(row):
    """A fitted row as the table's columns, in SI units; a row read from a table is one already."""
    if "terms" not in row:
        return row
    return {
        **{key: row[key] for key in TEXT},
        "g": row["g"], "p": row["p"], "tau": row["tau"],
        "cin_eff": row["cin_eff"], "cin_full": row["cin_full"], "load_cin": row["load_cin"],
        "slew_s0": row["terms"].s0, "slew_s1": row["terms"].s1,
        "snat_s0": row["snat"].intercept, "snat_s1": row["snat"].slope,
        "residual": row["line"].residual,
        "residual_pct": 100 * row["line"].residual / min(delays_of_row(row)),
    }


def write(rows, path, header, generator):
    """One temperature's table in the header's units; the first line names its generator."""
    buffer = io.StringIO()
    buffer.write(f"# generated by {generator}; {units_text(header.time_unit_s, header.cap_unit_f)}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in map(flat, rows):
        values = dict(row)
        for key in TIMES:
            values[key] = row[key] / header.time_unit_s
        for key in CAPACITANCES:
            values[key] = row[key] / header.cap_unit_f
        writer.writerow([values[key] if key in TEXT else f"{values[key]:.6g}" for key in COLUMNS])
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    partial = Path(path).with_name(f"{Path(path).name}.{os.getpid()}.partial")
    partial.write_text(buffer.getvalue())
    os.replace(partial, path)
    return path


def units_text(time_unit, cap_unit):
    return f"times in {time_unit:g} s, capacitances in {cap_unit:g} F"


def check_units(path, header, pattern=UNITS, text=units_text, error=TableError, what="table"):
    """The units on a generated file's first line must be the header's, as its writer puts them."""
    first = Path(path).read_text().split("\n", 1)[0]
    wanted = text(header.time_unit_s, header.cap_unit_f)
    match = pattern.search(first)
    if not match:
        raise error(f"{path}: first line does not end with its units ({wanted})")
    try:
        found = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise error(f"{path}: first line gives units '{match.group(0)[2:]}', not numbers") from None
    if not all(math.isclose(value, unit, rel_tol=1e-12)
               for value, unit in zip(found, (header.time_unit_s, header.cap_unit_f))):
        raise error(f"{path}: first line gives {text(*found)}; the {what} writer uses {wanted}")


def delays_of_row(row):
    return [model.predict(row["g"], row["p"], row["tau"], h) for h in model.TRAINING_H]


def csv_rows(path, columns, text_keys, error, what):
    """(line number, row) of a generated CSV file, numbers as floats in the file's own units. A file
    cut inside a row, a first line that names no generator, other columns, an empty field, a
    non-number or a value that is not finite fails with error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} is missing")
    text = path.read_text()
    # the writers end every row with a newline, so a file cut inside a row is caught here
    if text and not text.endswith("\n"):
        raise error(f"{what} {path} ends inside a row: it is cut short")
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# generated by"):
        raise error(f"{path}: first line does not name its generator")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames is None or tuple(reader.fieldnames) != columns:
        raise error(f"{path}: columns are {reader.fieldnames}, expected {list(columns)}")
    found = []
    for number, raw in enumerate(reader, 3):
        row = {}
        for key in columns:
            value = raw.get(key)
            if value is None or value == "":
                raise error(f"{path} line {number}: {key} is empty")
            if key in text_keys:
                row[key] = value
                continue
            try:
                row[key] = float(value)
            except ValueError:
                raise error(f"{path} line {number}: {key} '{value}' is not a number") from None
            if not math.isfinite(row[key]):
                raise error(f"{path} line {number}: {key} is not finite")
        found.append((number, row))
    return found


def read(path, header, required=()):
    """Rows of a committed table in SI units. A missing column, a non-number, a repeated row, a
    capacitance or tau of zero or less, and a cell without every arc, side state and edge of
    config/cells.toml fail; so does a cell of required that has no row."""
    rows, seen = [], set()
    for number, raw in csv_rows(path, COLUMNS, TEXT, TableError, "effort table"):
        row = dict(raw)
        for key in TIMES:
            row[key] *= header.time_unit_s
        for key in CAPACITANCES:
            row[key] *= header.cap_unit_f
        if row["slowest"] not in SLOWEST:
            raise TableError(f"{path} line {number}: slowest is '{row['slowest']}', not yes or no")
        for key in POSITIVE:
            if row[key] <= 0:
                raise TableError(f"{path} line {number}: {key} is {raw[key]:g}, not positive")
        key = (row["cell"], row["arc"], row["sense"], row["edge"], row["side_state"])
        if key in seen:
            raise TableError(f"{path} line {number}: {' '.join(key)} repeats")
        seen.add(key)
        rows.append(row)
    marked = {}
    for row in rows:
        key = (row["cell"], row["arc"], row["sense"], row["edge"])
        marked[key] = marked.get(key, 0) + (row["slowest"] == "yes")
    for key, count in marked.items():
        if count != 1:
            raise TableError(f"{path}: {' '.join(key)} has {count} rows marked slowest, not one")
    check_units(path, header)
    if not rows:
        raise TableError(f"{path}: no rows")
    complete(rows, path, required)
    return rows


def complete(rows, path, required=()):
    """Every arc, side state and edge of each cell in the table, and of each required cell."""
    present = {row["cell"] for row in rows}
    names = list(dict.fromkeys(list(required) + sorted(present)))
    configured = kit.load_config(cells.CELLS).get("cells", {})
    unknown = [name for name in names if name not in configured]
    if unknown:
        raise TableError(f"{path}: cell {unknown[0]} is not in config/{cells.CELLS}, so its rows cannot be checked")
    held = {(row["cell"], row["arc"], row["sense"], row["edge"], row["side_state"]) for row in rows}
    for name, arcs in cells.load(names).items():
        if name not in present:
            raise TableError(f"{path}: no row of {name}")
        for arc in arcs:
            for state in arc.states:
                for edge in EDGES:
                    key = (name, arc.name, arc.sense, edge, cells.state_text(state))
                    if key not in held:
                        raise TableError(f"{path}: no row of {name} {arc.name} {arc.sense} {edge}, "
                                         f"side state {key[-1]}")
