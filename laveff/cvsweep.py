import math
import os
import re
import time
import zipfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from laveff import cv, kit, spice, sweep

GRIDS = ("training", "held_out")
DIGITS = 12
AXIS_GAP = 1e-6     # V, least distance of a held-out bias from every training bias
ZERO_BIAS_MAX = 1e-5    # V, largest reverse bias that stands in for 0 V
UNITS = "C in F, biases in V as nfet magnitudes, W and L in um, ad in um^2, pd in um"
QUANTITIES = ("cgg", "cgd", "cgs")


# SETTINGS

def _numbers(value):
    return isinstance(value, list) and bool(value) and all(
        isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)


def axis(spec, training=None, where="axis"):
    """Bias values from a list, a start/stop/step table, or the midpoints of the training axis."""
    said = f"configuration config/cv.toml: key {where}"
    if spec == "midpoints":
        if training is None or len(training) < 2:
            raise kit.KitError(f"{said} takes the midpoints of no axis")
        values = (training[1:] + training[:-1]) / 2
    elif isinstance(spec, list):
        if not _numbers(spec):
            raise kit.KitError(f"{said} must be a list of numbers")
        values = np.array(spec, dtype=float)
    elif isinstance(spec, dict):
        table = {where: spec}
        start, stop, step = (kit.entry("cv.toml", table, where, key) for key in ("start", "stop", "step"))
        if not step > 0 or not stop >= start:
            raise kit.KitError(f"{said} needs stop >= start and step > 0")
        count = int(round((stop - start) / step)) + 1
        values = start + step * np.arange(count)
    else:
        raise kit.KitError(f"{said} must be a list, a start/stop/step table or \"midpoints\", not {spec!r}")
    values = np.round(np.sort(values), 9) + 0.0
    if len(np.unique(values)) != len(values):
        raise kit.KitError(f"{said} repeats a value")
    if np.any(values < 0):
        raise kit.KitError(f"{said} holds a negative magnitude")
    return values


def check_held_out(training, held_out, where):
    """A held-out bias must lie off the training axis, by AXIS_GAP at least."""
    for value in held_out:
        gap = float(np.min(np.abs(np.asarray(training) - value)))
        if gap < AXIS_GAP:
            raise kit.KitError(f"configuration config/cv.toml: key {where} = {value:g} V is a training "
                               f"value (within {AXIS_GAP:g} V)")


def shapes(config):
    entries = kit.entry("cv.toml", config, "junction", "shapes", kind=list)
    found = []
    for index, item in enumerate(entries):
        where = f"junction.shapes[{index}]"
        if not isinstance(item, dict):
            raise kit.KitError(f"configuration config/cv.toml: key {where} must be a table")
        name = kit.entry("cv.toml", {where: item}, where, "name", kind=str)
        area, perimeter = (float(kit.entry("cv.toml", {where: item}, where, key)) for key in ("ad", "pd"))
        if not area > 0 or not perimeter > 0:
            raise kit.KitError(f"configuration config/cv.toml: {where} needs ad > 0 and pd > 0")
        found.append((name, area, perimeter))
    if not found:
        raise kit.KitError("configuration config/cv.toml: junction.shapes is empty")
    if len({name for name, _, _ in found}) != len(found):
        raise kit.KitError("configuration config/cv.toml: junction.shapes repeats a name")
    return found


def settings():
    config = kit.load_config("cv.toml")
    found = {"frequency": cv.settings()["frequency"]}

    vgs = axis(kit.entry("cv.toml", config, "gate", "vgs", kind=(list, dict)), where="gate.vgs")
    held_vgs = axis(kit.entry("cv.toml", config, "gate", "held_out_vgs", kind=(list, dict, str)), vgs,
                    where="gate.held_out_vgs")
    check_held_out(vgs, held_vgs, "gate.held_out_vgs")
    found["vgs"] = {"training": vgs, "held_out": held_vgs}
    found["vds"] = axis(kit.entry("cv.toml", config, "gate", "vds", kind=list), where="gate.vds")

    vr = axis(kit.entry("cv.toml", config, "junction", "vr", kind=(list, dict)), where="junction.vr")
    held_vr = axis(kit.entry("cv.toml", config, "junction", "held_out_vr", kind=(list, dict, str)), vr,
                   where="junction.held_out_vr")
    check_held_out(vr, held_vr, "junction.held_out_vr")
    zero = float(kit.entry("cv.toml", config, "junction", "zero_bias"))
    if not 0 < zero <= ZERO_BIAS_MAX:
        raise kit.KitError(f"configuration config/cv.toml: key junction.zero_bias must lie above 0 V "
                           f"and at most {ZERO_BIAS_MAX:g} V")
    found["vr"] = {name: np.where(values == 0, zero, values) for name, values in
                   (("training", vr), ("held_out", held_vr))}
    found["shapes"] = shapes(config)
    return found


# DECK

def _omega(frequency):
    return f"(2 * pi * {frequency:.9g})"


def cv_deck(name, temp, sizes, config):
    spec = kit.device(name)
    polarity, subckt = spec["polarity"], spec["subckt"]
    omega = _omega(config["frequency"])
    # zero drain first: it holds the overlap and gate-edge part that every shape subtracts
    drains = [(0.0, 0.0)] + [(area, perimeter) for _, area, perimeter in config["shapes"]]

    gate_lines, gate_caps, gate_names = [], [], []
    junction_lines, junction_caps, junction_names = [], [], []
    for index, (width, length) in enumerate(sizes):
        geometry = f"w={width:g} l={length:g}"
        gate_lines += [
            f"vsg{index} g g{index} 0",
            f"vsd{index} d d{index} 0",
            f"vss{index} 0 s{index} 0",
            f"vsb{index} 0 b{index} 0",
            f"xg{index} d{index} g{index} s{index} b{index} {subckt} {geometry}",
        ]
        # each sensor runs from the bias node into its terminal, so i() flows into the device
        gate_caps += [
            f"    let cgg{index} = imag(i(vsg{index})) / {omega}",
            f"    let cgd{index} = -imag(i(vsd{index})) / {omega}",
            f"    let cgs{index} = -imag(i(vss{index})) / {omega}",
        ]
        gate_names += [f"cgg{index}", f"cgd{index}", f"cgs{index}"]
        for shape, (area, perimeter) in enumerate(drains):
            tag = f"{index}_{shape}"
            junction_lines += [
                f"vsj{tag} j j{tag} 0",
                f"xj{tag} j{tag} 0 0 0 {subckt} {geometry} ad={area:g} pd={perimeter:g}",
            ]
            junction_caps.append(f"  let cdd{tag} = imag(i(vsj{tag})) / {omega}")
            junction_names.append(f"cdd{tag}")

    values = {
        "device": name,
        "temp": temp,
        "models": sweep.models_lines(temp),
        "gate_instances": "\n".join(gate_lines),
        "junction_instances": "\n".join(junction_lines),
        "gate_capacitances": "\n".join(gate_caps),
        "junction_capacitances": "\n".join(junction_caps),
        "gate_names": " ".join(gate_names),
        "junction_names": " ".join(junction_names),
        "frequency": f"{config['frequency']:.9g}",
        "vds": sweep.value_list(sweep.signed(config["vds"], polarity)),
        "numdgt": DIGITS,
    }
    for grid_name in GRIDS:
        values[f"{grid_name}_vgs"] = sweep.value_list(sweep.signed(config["vgs"][grid_name], polarity))
        # a reverse-biased drain sits above the bulk on an nfet and below it on a pfet
        values[f"{grid_name}_vdb"] = sweep.value_list(sweep.signed(config["vr"][grid_name], polarity))
    text = spice.render(spice.template("cv_sweep.sp"), values)
    # row counts are checked here, not by the runner, so that a missing row is named by its line
    outputs = {output_name(kind, grid_name): None for kind in ("gate", "junction") for grid_name in GRIDS}
    options = {"numdgt": DIGITS, "temp": temp + sweep.KELVIN}
    return spice.Deck(f"cv_{name}_{kit.temp_label(temp)}", text, outputs, options=options)


def output_name(kind, grid_name):
    return f"{kind}_{grid_name}.txt"


# RESULTS

def data_lines(path):
    """File line number of each data row, or None when the file is gone (a cached result)."""
    if path is None or not path.is_file():
        return None
    lines = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        fields = text.split()
        if fields and re.fullmatch(spice.NUMBER, fields[0]):
            lines.append(number)
    return lines


def _place(file, lines, row):
    if lines is not None and row < len(lines):
        return f"{file} line {lines[row]}"
    if lines is not None and lines:
        return f"{file} after line {lines[-1]}"
    return f"{file} data row {row + 1}"


def check_rows(table, file, planned, columns, frequency, where, lines=None):
    """Every row at its planned bias, in order, at the deck's frequency, and no row missing."""
    for row, want in enumerate(planned):
        if row >= len(table.data):
            raise spice.SpiceError(f"{where}: {_place(file, lines, row)}: row missing, "
                                   f"{len(planned)} rows planned and {len(table.data)} written")
        got = np.array([table.data[row, table.names.index(column)] for column in columns])
        if not np.allclose(got, want, atol=1e-9, rtol=0):
            said = ", ".join(f"{c} = {g:g}" for c, g in zip(columns, got))
            raise spice.SpiceError(f"{where}: {_place(file, lines, row)} holds {said}, "
                                   f"not the planned {', '.join(f'{w:g}' for w in want)}")
        if not math.isclose(table.data[row, table.names.index("frequency")], frequency, rel_tol=1e-9):
            raise spice.SpiceError(f"{where}: {_place(file, lines, row)} is not at {frequency:g} Hz")
    if len(table.data) > len(planned):
        raise spice.SpiceError(f"{where}: {_place(file, lines, len(planned))} is a row past the "
                               f"{len(planned)} planned")


def check_positive(values, file, lines, rows, label, where):
    """values [size, ..., row] of one file; the first value that is not positive is named."""
    bad = np.argwhere(~(values > 0))
    if len(bad):
        first = bad[np.argmin(rows[tuple(bad.T)])]
        row = int(rows[tuple(first)])
        raise spice.SpiceError(f"{where}: {_place(file, lines, row)}: {label} of geometry {first[0]} is "
                               f"{values[tuple(first)]:.4g} F, not positive")


def unpack(result, name, sizes, config, where):
    polarity = kit.device(name)["polarity"]
    data = {}
    vds = sweep.signed(config["vds"], polarity)
    for grid_name in GRIDS:
        file = output_name("gate", grid_name)
        table = result.tables[file]
        lines = data_lines(result.folder / file if result.folder is not None else None)
        vgs = sweep.signed(config["vgs"][grid_name], polarity)
        planned = np.array([(d, g) for d in vds for g in vgs])
        check_rows(table, file, planned, ("bias_vds", "bias_vgs"), config["frequency"], where, lines)
        shape = (len(vds), len(vgs))
        rows = np.broadcast_to(np.arange(len(planned)).reshape(shape), (len(sizes),) + shape)
        for quantity in QUANTITIES:
            values = np.array([table.column(f"{quantity}{index}").reshape(shape) for index in range(len(sizes))])
            data[f"{grid_name}_{quantity}"] = values
        check_positive(data[f"{grid_name}_cgg"], file, lines, rows, "Cgg", where)

        file = output_name("junction", grid_name)
        table = result.tables[file]
        lines = data_lines(result.folder / file if result.folder is not None else None)
        vdb = sweep.signed(config["vr"][grid_name], polarity)
        check_rows(table, file, vdb[:, None], ("bias_vdb",), config["frequency"], where, lines)
        raw = np.array([[table.column(f"cdd{index}_{shape}") for shape in range(len(config["shapes"]) + 1)]
                        for index in range(len(sizes))])
        data[f"{grid_name}_cj_zero"] = raw[:, 0, :]
        data[f"{grid_name}_cj"] = raw[:, 1:, :] - raw[:, :1, :]
        rows = np.broadcast_to(np.arange(len(vdb)), data[f"{grid_name}_cj"].shape)
        check_positive(data[f"{grid_name}_cj"], file, lines, rows, "junction C", where)
    return data


def cv_device(name, temp, workdir, cache=None, sizes=None):
    """Run the C-V deck of one device at one temperature and return its arrays."""
    kit.device(name)
    if isinstance(temp, bool) or not isinstance(temp, int) or temp not in kit.sweep_temperatures():
        raise kit.KitError(f"temperature {temp} C is not swept: the list is {kit.sweep_temperatures()}")
    sizes = kit.geometries(sizes)
    config = settings()
    run = spice.run_deck(cv_deck(name, temp, sizes, config), workdir, cache, store=False)
    where = f"{name} {temp} C C-V deck ({sweep.deck_place(run)})"
    found = unpack(run, name, sizes, config, where)
    spice.settle(run, cache)

    data = {
        "device": np.array(name),
        "polarity": np.array(kit.device(name)["polarity"]),
        "temp": np.array(float(temp)),
        "units": np.array(UNITS),
        "ngspice": np.array(spice.version_line()),
        "frequency": np.array(float(config["frequency"])),
        "sizes": np.array(sizes, dtype=float),
        "vds": config["vds"],
        "shape_names": np.array([shape for shape, _, _ in config["shapes"]]),
        "ad": np.array([area for _, area, _ in config["shapes"]]),
        "pd": np.array([perimeter for _, _, perimeter in config["shapes"]]),
    }
    for grid_name in GRIDS:
        data[f"{grid_name}_vgs"] = config["vgs"][grid_name]
        data[f"{grid_name}_vr"] = config["vr"][grid_name]
    data.update(found)
    return data


# FILES

def cv_path(root, name, temp):
    return Path(root) / f"{name}_{kit.temp_label(temp)}.npz"


def expected_shapes(data):
    sizes, vds, shapes_count = len(data["sizes"]), len(data["vds"]), len(data["ad"])
    found = {"sizes": (sizes, 2), "vds": (vds,), "ad": (shapes_count,), "pd": (shapes_count,),
             "shape_names": (shapes_count,)}
    for grid_name in GRIDS:
        vgs, vr = len(data[f"{grid_name}_vgs"]), len(data[f"{grid_name}_vr"])
        for quantity in QUANTITIES:
            found[f"{grid_name}_{quantity}"] = (sizes, vds, vgs)
        found[f"{grid_name}_cj"] = (sizes, shapes_count, vr)
        found[f"{grid_name}_cj_zero"] = (sizes, vr)
    return found


SCALARS = ("device", "polarity", "temp", "units", "ngspice", "frequency")
AXES = ("sizes", "vds", "ad", "pd", "shape_names") + tuple(
    f"{grid_name}_{bias}" for grid_name in GRIDS for bias in ("vgs", "vr"))


def check(data, where):
    """Units, keys, shapes, finite values and positive Cgg and junction C of one C-V record."""
    missing = [key for key in SCALARS + AXES + tuple(expected_shapes_keys()) if key not in data]
    if missing:
        raise kit.KitError(f"{where}: missing {', '.join(missing)}")
    if str(data["units"]) != UNITS:
        raise kit.KitError(f"{where}: units are '{data['units']}', not '{UNITS}'")
    for key in SCALARS:
        if np.shape(data[key]) != ():
            raise kit.KitError(f"{where}: {key} is not a single value")
    for key in ("vds",) + tuple(f"{g}_{b}" for g in GRIDS for b in ("vgs", "vr")):
        if np.ndim(data[key]) != 1 or len(data[key]) < 1:
            raise kit.KitError(f"{where}: {key} is not an axis")
    for key, shape in expected_shapes(data).items():
        if np.shape(data[key]) != shape:
            raise kit.KitError(f"{where}: {key} has shape {np.shape(data[key])}, not {shape}")
        if key != "shape_names" and not np.all(np.isfinite(np.asarray(data[key], dtype=float))):
            raise kit.KitError(f"{where}: {key} holds a value that is not finite")
    for grid_name in GRIDS:
        for key in (f"{grid_name}_cgg", f"{grid_name}_cj"):
            if not np.all(data[key] > 0):
                raise kit.KitError(f"{where}: {key} holds a value that is not positive")
    for grid_name, bias in (("held_out", "vgs"), ("held_out", "vr")):
        try:
            check_held_out(data[f"training_{bias}"], data[f"{grid_name}_{bias}"], f"{grid_name}_{bias}")
        except kit.KitError as exc:
            raise kit.KitError(f"{where}: {str(exc).split(': ', 1)[1]}") from None


def expected_shapes_keys():
    for grid_name in GRIDS:
        for quantity in QUANTITIES + ("cj", "cj_zero"):
            yield f"{grid_name}_{quantity}"


def save(data, path):
    check(data, f"C-V record for {path}")
    sweep.save(data, path)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise kit.KitError(f"C-V file {path} is missing")
    try:
        with np.load(path, allow_pickle=False) as arrays:
            data = {key: arrays[key] for key in arrays.files}
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as exc:
        raise kit.KitError(f"C-V file {path} is not readable: {exc}") from None
    check(data, f"C-V file {path}")
    return data


# RUN

def _job(args):
    name, temp, build, use_cache = args
    cache = spice.Cache(Path(build) / "cache") if use_cache else None
    data = cv_device(name, temp, Path(build) / "run", cache)
    path = cv_path(Path(build) / "cv", name, temp)
    save(data, path)
    cell = [i for i, size in enumerate(data["sizes"].tolist()) if tuple(size) == tuple(kit.device(name)["cell_size"])]
    figure = f"{data['training_cgg'][cell[0], 0, -1] * 1e15:.4g} fF" if cell else "not swept"
    return name, temp, f"{figure} at |Vgs| = {data['training_vgs'][-1]:g} V, Vds = {data['vds'][0]:g} V", str(path)


def cv_all(device_names, temps, build="build", jobs=None, use_cache=True):
    """One C-V deck per device and temperature, in a pool of single-thread workers."""
    settings()
    device_names, temps = sweep.check_run(device_names, temps, build, jobs, use_cache, "cv")

    tasks = [(name, temp, str(build), use_cache) for name in device_names for temp in temps]
    workers = min(jobs or os.cpu_count() or 1, len(tasks))
    start = time.perf_counter()
    results = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for name, temp, figure, path in pool.map(_job, tasks):
            tag = " (extrapolated)" if kit.is_extrapolated(temp) else ""
            print(f"cv {name} {temp} C{tag}: Cgg of the cell size {figure} -> {path}", flush=True)
            results.append((name, temp, path))
    print(f"cv: {len(results)} decks on {workers} workers in {time.perf_counter() - start:.1f} s wall", flush=True)
    return results, workers


# KIT CARD

CARD_ITEM = re.compile(r"(\w+)\s*=\s*")
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max,
             # the mean of a Monte Carlo draw, which the tt section switches off anyway
             "agauss": lambda mean, *rest: mean, "gauss": lambda mean, *rest: mean}
EXPRESSION = re.compile(r"^[\w.+\-*/(), ]*$")


def _statements(path, section=None):
    """Joined statements of a model file, of one .lib section when given, with their file."""
    found = []
    inside = section is None
    for text in path.read_text(errors="replace").splitlines():
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        if section is not None and words[0].lower() == ".lib" and len(words) == 2:
            inside = words[1].lower() == section.lower()
            continue
        if section is not None and words[0].lower() == ".endl":
            inside = False
            continue
        if not inside:
            continue
        if stripped.startswith("+"):
            if found:
                found[-1] += " " + stripped[1:]
            continue
        found.append(stripped)
    return found


def _items(text):
    """name = value pairs of a .param or .model statement; a value runs to the next name =."""
    marks = list(CARD_ITEM.finditer(text))
    items = {}
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        items[mark.group(1).lower()] = text[mark.end():end].strip()
    return items


class Card:
    """The kit's parameters as the tt section sets them, and its model bins, read from the files."""

    def __init__(self, library, section):
        self.params = {}
        self.models = {}
        self.subckts = {}
        pending = [(Path(library), section)]
        seen = set()
        while pending:
            path, part = pending.pop(0)
            if path in seen:
                continue
            seen.add(path)
            subckt = None
            for statement in _statements(path, part):
                words = statement.split()
                keyword = words[0].lower()
                if keyword in (".include", ".inc"):
                    pending.append((path.parent / words[1].strip("'\""), None))
                elif keyword == ".subckt":
                    subckt = words[1].lower()
                elif keyword == ".ends":
                    subckt = None
                elif keyword == ".param" and subckt is None:
                    self.params.update(_items(statement[len(words[0]):]))
                elif keyword == ".model":
                    self.models[words[1].lower()] = (path, _items(" ".join(words[3:])))
                elif subckt is not None and keyword.startswith("m") and len(words) > 5:
                    self.subckts[subckt] = words[5].lower()
        self.values = {}

    def value(self, text, where, stack=()):
        text = text.strip()
        if text.startswith("{") or text.startswith("'"):
            closing = "}" if text.startswith("{") else "'"
            end = text.find(closing, 1)
            if end < 0:
                raise kit.KitError(f"{where}: unclosed expression {text}")
            text = text[1:end] + text[end + 1:]
        text = text.replace("^", "**").lower()
        if not EXPRESSION.match(text.replace("**", "*")):
            raise kit.KitError(f"{where}: expression {text!r} is not understood")
        names = {}
        for word in set(re.findall(r"\b[a-z_]\w*\b", text)):
            if word in FUNCTIONS or re.fullmatch(r"e\d*", word):
                continue
            names[word] = self.param(word, where, stack)
        try:
            return float(eval(text, {"__builtins__": {}}, {**FUNCTIONS, **names}))
        except Exception as exc:
            raise kit.KitError(f"{where}: expression {text!r} gives {type(exc).__name__}: {exc}") from None

    def param(self, name, where, stack=()):
        if name in stack:
            raise kit.KitError(f"{where}: parameter {name} depends on itself")
        if name not in self.values:
            if name not in self.params:
                raise kit.KitError(f"{where}: parameter {name} is defined nowhere in the kit's tt section")
            self.values[name] = self.value(self.params[name], f"{where}, parameter {name}", stack + (name,))
        return self.values[name]

    def bin(self, subckt, width, length, keys):
        """Values of keys in the model bins of subckt that hold W and L (um); all such bins must agree."""
        subckt = subckt.lower()
        if subckt not in self.subckts:
            raise kit.KitError(f"{subckt} is not defined in the kit's tt section")
        base = self.subckts[subckt]
        found = []
        for model, (path, items) in self.models.items():
            if model.split(".")[0] != base:
                continue
            where = f"{path} model {model}"
            limits = [self.value(items.get(key, "nan"), where) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")]
            # edges counted in to 1 nm, as ngspice takes them
            if limits[0] - 1e-3 <= length <= limits[1] + 1e-3 and limits[2] - 1e-3 <= width <= limits[3] + 1e-3:
                missing = [key for key in keys if key not in items]
                if missing:
                    raise kit.KitError(f"{where} gives no {', '.join(missing)}")
                found.append((model, {key: self.value(items[key], f"{where}, {key}") for key in keys}))
        if not found:
            raise kit.KitError(f"{subckt}: no model bin holds W/L = {width:g}/{length:g}")
        for model, values in found[1:]:
            if values != found[0][1]:
                raise kit.KitError(f"{subckt} W/L = {width:g}/{length:g}: bins {found[0][0]} and {model} "
                                   f"give different {', '.join(keys)}")
        return found[0][1]


def kit_card(name, width, length, keys):
    """Parameters of one device's kit bin, read from the tt section of the kit library."""
    card = Card(kit.kit_library(), kit.devices()["section"])
    return card.bin(kit.device(name)["subckt"], width, length, keys)
