import ast
import json
import math
import operator
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from laveff import kit, spice
from laveff.bsim3 import card as card_writer
from laveff.bsim3 import params

PREFIX = "laveff__"
SCALE = 1e-6                 # kit's .option scale=1.0u
RATIO_TOLERANCE = 1e-6
BIN_SLACK = 1e-9             # m, how far ngspice 45 takes a device past a bin edge

TEMPCO = ("kt1", "kt1l", "kt2", "ute", "ua1", "ub1", "uc1", "at", "prt")
REQUIRED_VALUES = ("tox", "nch", "xj", "tnom")
RECORD_KEYS = ("device", "temp", "geometry", "values")
PENDING = kit.ROOT / "signoff" / "pending"
PENDING_ROW = re.compile(r"card:(\w+):(\d+(?:\.\d+)?)x(\d+(?:\.\d+)?):(m?\d+C)")
CARD_FILE = re.compile(r"sky130_tt_(m?\d+C)\.spice")

# The fits model channel current only, so the junction saturation currents are 0.
JUNCTION_OFF = {"js": 0.0, "jsw": 0.0}

# kit subcircuit parameters and their defaults, in the kit's order
KIT_PARAMETERS = (
    ("l", "1"), ("w", "1"), ("nf", "1"), ("ad", "0"), ("as", "0"), ("pd", "0"), ("ps", "0"),
    ("nrd", "{0.14/w}"), ("nrs", "{0.14/w}"), ("sa", "0"), ("sb", "0"), ("sd", "0"), ("mult", "1"),
)

ELEMENT = "m0"
INSTANCE = "x0"


class CardError(ValueError):
    pass


def short_name(device):
    return f"{PREFIX}{device}"


def model_name(device):
    return f"{PREFIX}{device}__model"


def card_name(temp):
    return f"sky130_tt_{kit.temp_label(temp)}.spice"


# RECORDS

def check_record(record, where="record"):
    if not isinstance(record, dict):
        raise CardError(f"{where} is not a JSON object")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise CardError(f"{where} has no {', '.join(missing)}")
    device, temp, geometry, values = (record[key] for key in RECORD_KEYS)
    if device not in kit.devices()["devices"]:
        raise CardError(f"{where}: unknown device {device!r}")
    if isinstance(temp, bool) or not isinstance(temp, int) or temp not in kit.devices()["temperature"]["training"]:
        raise CardError(f"{where}: {temp!r} is not a training temperature")
    if (not isinstance(geometry, list) or len(geometry) != 2
            or not all(isinstance(size, (int, float)) and not isinstance(size, bool) for size in geometry)):
        raise CardError(f"{where}: geometry {geometry!r} is not [W, L]")
    try:
        size = kit.geometries([tuple(float(size) for size in geometry)])[0]
    except kit.KitError as exc:
        raise CardError(f"{where}: {exc}") from None
    if not isinstance(values, dict):
        raise CardError(f"{where}: values is not an object")
    unknown = sorted(set(values) - set(params.PARAMETERS))
    if unknown:
        raise CardError(f"{where}: unknown parameter {', '.join(unknown)}")
    absent = [name for name in REQUIRED_VALUES if name not in values]
    if absent:
        raise CardError(f"{where}: values have no {', '.join(absent)}")
    fitted = sorted(set(values) & set(TEMPCO))
    if fitted:
        raise CardError(f"{where}: values set {', '.join(fitted)}, which only the temperature fit may set")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CardError(f"{where}: {name} = {value!r} is not a finite number")
    check_genes(device, values, where)
    if values["tnom"] != temp:
        raise CardError(f"{where}: tnom {values['tnom']:g} differs from the fit temperature {temp}")
    return device, size, temp, dict(values)


def check_genes(device, values, where, complete=False):
    """Every fitted gene of the record inside its range of config/genes.toml; with complete,
    every gene of the table must be there."""
    from laveff.ga import genes as gene_table

    for gene in gene_table.load(polarity=kit.device(device)["polarity"]):
        if gene.name not in values:
            if complete:
                raise CardError(f"{where}: values have no {gene.name}")
            continue
        value = values[gene.name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CardError(f"{where}: {gene.name} = {value!r} is not a finite number")
        if not gene.low <= value <= gene.high:
            raise CardError(f"{where}: {gene.name} = {value:g} lies outside its range {gene.low:g} .. {gene.high:g} "
                            "in config/genes.toml")


def read_record(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise CardError(f"fit record {path} cannot be read: {exc}") from None


def load_records(folder):
    folder = Path(folder)
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise CardError(f"no fit records in {folder}: run the fits first")
    records = []
    for path in paths:
        records.append(read_record(path))
        if not isinstance(records[-1], dict):
            raise CardError(f"fit record {path} is not a JSON object")
        records[-1]["_source"] = str(path)
    return records


# BINS

def geometric_edges(sizes, low, high):
    sizes = sorted(sizes)
    inner = [math.sqrt(a * b) for a, b in zip(sizes, sizes[1:])]
    return list(zip([low] + inner, inner + [high]))


def bins(geometries=None):
    """Bin box in um of every swept geometry: {(W, L): (wmin, wmax, lmin, lmax)}.

    Each swept length owns a band of L between the geometric midpoints to its
    neighbours, and the widths swept at that length split the whole W range of
    the band the same way. Outer edges sit on the swept extremes, so the boxes
    tile the plane between them and only share edges."""
    geometries = [tuple(size) for size in (geometries or kit.geometries())]
    widths = [w for w, _ in geometries]
    lengths = sorted({l for _, l in geometries})
    boxes = {}
    for length, (lmin, lmax) in zip(lengths, geometric_edges(lengths, lengths[0], lengths[-1])):
        row = [w for w, l in geometries if l == length]
        for width, (wmin, wmax) in zip(sorted(row), geometric_edges(row, min(widths), max(widths))):
            boxes[(width, length)] = (wmin, wmax, lmin, lmax)
    return boxes


# WRITING

def _parameter_text():
    return " ".join(f"{name}={value}" for name, value in KIT_PARAMETERS)


def wrapper(device):
    return (
        f".subckt {short_name(device)} d g s b {_parameter_text()}\n"
        f"{ELEMENT} d g s b {model_name(device)} w={{w}} l={{l}} ad={{ad}} as={{as}} "
        "pd={max(pd, w)} ps={max(ps, w)}\n"
        f".ends {short_name(device)}\n"
    )


def alias(device):
    kit_name = kit.device(device)["subckt"]
    passed = " ".join(f"{name}={{{name}}}" for name, _ in KIT_PARAMETERS)
    return (
        f".subckt {kit_name} d g s b {_parameter_text()}\n"
        f"{INSTANCE} d g s b {short_name(device)} {passed}\n"
        f".ends {kit_name}\n"
    )


def _coefficients(tempco, device, size, temp):
    if tempco is None:
        return {}
    key = (device, size, temp)
    if key not in tempco:
        raise CardError(f"no temperature coefficients for {device} {size[0]:g}/{size[1]:g} at {temp} C")
    found = dict(tempco[key])
    unknown = sorted(set(found) - set(TEMPCO))
    if unknown:
        raise CardError(f"temperature coefficients of {device} {size[0]:g}/{size[1]:g} at {temp} C "
                        f"hold {', '.join(unknown)}")
    return found


def _header(tag, count):
    return f"* generated by laveff.cards.write_cards ('laveff cards') from {count} fit records; run {tag}\n"


WRAPPER_NOTE = """\
* WRAPPERS
* Instances take the kit's ports, parameter names and defaults, in um under
* scale = 1.0u. pd and ps are raised to at least w, because BSIM3 warns about a
* perimeter below W and gives a bare instance (no area, no perimeter) a default
* junction saturation current of 1e-14 A. With js and jsw at 0 the junctions then
* carry only gmin, and the channel current does not depend on pd or ps. The hd
* cells are extracted with pd and ps above w, so they are passed on unchanged.
* nrd and nrs are not used, because the kit's diffusion resistance is part of the
* fitted rdsw and the card has no rsh. mult is not used either. The kit takes it
* for mismatch only, and a netlist multiplies a device with m= on its instance
* line. nf, sa, sb and sd have no BSIM3 counterpart.
"""

BIN_NOTE = """\
* BINS
* Edges in metres. Each swept L owns a band between the geometric midpoints to
* its neighbours, and the widths swept at that L split the whole W range of the
* band at their geometric midpoints. Outer edges are the swept extremes, so the
* bins tile the (W, L) plane between them and share only their edges. A device
* outside every bin stops ngspice.
"""


def card_text(device_bins, temp, tag, count, tempco_given):
    """device_bins: {device: [(index, (W, L), box, values, coefficients)]}"""
    lines = [_header(tag, count)]
    coefficients = "from the temperature fit" if tempco_given else "the BSIM3 defaults, as no fit of them exists yet"
    lines.append(f"* BSIM3v3 DC cards for {temp} C, tnom {temp}. Junction saturation currents js and jsw are 0,\n"
                 f"* because the fits model channel current only. {', '.join(TEMPCO)}\n"
                 f"* are {coefficients}.\n")
    lines.append(".option scale=1.0u\n\n")
    lines.append(WRAPPER_NOTE)
    for device in device_bins:
        lines.append(wrapper(device))
    lines.append("\n" + BIN_NOTE)
    for device, entries in device_bins.items():
        polarity = kit.device(device)["polarity"]
        lines.append(f"\n* {device.upper()}\n")
        for index, size, (wmin, wmax, lmin, lmax), values, found in entries:
            edges = {"lmin": lmin * SCALE, "lmax": lmax * SCALE, "wmin": wmin * SCALE, "wmax": wmax * SCALE}
            lines.append(f"* W/L {size[0]:g}/{size[1]:g} um\n")
            lines.append(card_writer.model_card(f"{model_name(device)}.{index}", polarity,
                                                {**edges, **values, "tnom": float(temp)},
                                                {**JUNCTION_OFF, **found}))
    return "".join(lines)


@dataclass
class Written:
    cards: list
    alias: Path
    figures: dict
    unresolved: list = field(default_factory=list)


def write_cards(records, out_folder, tempco=None, tag=None):
    """One card per training temperature with a record, the alias file, and the card check over both."""
    if tag is None:
        from laveff import report

        tag = report.run_tag()
    geometries = kit.geometries()
    boxes = bins(geometries)
    found = {}
    for position, record in enumerate(records, 1):
        where = record.get("_source", f"record {position}") if isinstance(record, dict) else f"record {position}"
        device, size, temp, values = check_record(record, where)
        key = (device, size, temp)
        if key in found:
            raise CardError(f"{where}: a second record for {device} {size[0]:g}/{size[1]:g} at {temp} C")
        found[key] = values
    if not found:
        raise CardError("no fit records given")

    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    order = list(kit.devices()["devices"])
    written = []
    for temp in sorted({temp for _, _, temp in found}):
        device_bins = {}
        for device in order:
            entries = []
            for index, size in enumerate(geometries, 1):
                if (device, size, temp) in found:
                    entries.append((index, size, boxes[size], found[(device, size, temp)],
                                    _coefficients(tempco, device, size, temp)))
            if entries:
                device_bins[device] = entries
        count = sum(len(entries) for entries in device_bins.values())
        path = out / card_name(temp)
        _replace(path, card_text(device_bins, temp, tag, count, tempco is not None))
        written.append(path)

    devices = [device for device in order if any(key[0] == device for key in found)]
    alias_path = out / "kit_alias.spice"
    text = (_header(tag, len(found))
            + "* The kit's device names on top of ours, for decks that load a card instead of the kit.\n"
            + "* Loaded beside the kit, it would define those names twice.\n\n"
            + "\n".join(alias(device) for device in devices))
    _replace(alias_path, text)
    rows = [row for path in written for row in card_check(path, alias_path)]
    missed = unresolved(found, out)
    return Written(written, alias_path, {**deviations(rows), "card_bins_unresolved": len(missed)}, missed)


def _replace(path, text):
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


# CARD CHECK

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpf])?(?![\w.])",
                    re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)")
FUNCTIONS = {"max": max, "min": min, "abs": abs, "sqrt": math.sqrt}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def number(text, where):
    text = text.strip()
    sign = -1.0 if text.startswith("-") else 1.0
    match = NUMBER.fullmatch(text.lstrip("+-"))
    if not match:
        raise CardError(f"{where}: {text!r} is not a number")
    return sign * float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, names, where):
    """A parameter value: a number, or a {...} expression of numbers, names and max/min/abs/sqrt."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")) and not (text.startswith("'") and text.endswith("'")):
        return number(text, where)
    body = NUMBER.sub(lambda m: repr(number(m.group(0), where)), text[1:-1]).replace("^", "**")
    try:
        tree = ast.parse(body, mode="eval")
    except SyntaxError:
        raise CardError(f"{where}: expression {text} is not understood") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise CardError(f"{where}: expression {text} uses {node.id}, which is not a parameter")
            return names[node.id.lower()]()
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS
                and not node.keywords):
            return FUNCTIONS[node.func.id.lower()](*(walk(arg) for arg in node.args))
        raise CardError(f"{where}: expression {text} is not understood")

    try:
        value = walk(tree)
    except (ZeroDivisionError, OverflowError, ValueError, TypeError) as exc:
        raise CardError(f"{where}: expression {text} cannot be evaluated ({exc})") from None
    if not math.isfinite(value):
        raise CardError(f"{where}: expression {text} is not finite")
    return value


def statements(text, source):
    """Logical lines of a SPICE file with their line numbers, comments dropped, + lines joined."""
    found = []
    for line_number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise CardError(f"{source} line {line_number}: continuation with no line before it")
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip())
        else:
            found.append((f"{source} line {line_number}", line.strip()))
    return found


@dataclass
class Subcircuit:
    name: str
    defaults: dict    # name -> value text
    element: tuple    # (kind, target, {name: value text}, where)


@dataclass
class Parsed:
    scale: float
    subcircuits: dict
    models: dict      # base name -> {number: (wmin, wmax, lmin, lmax) in m}


def _assignments(text, where):
    pairs = ASSIGNMENT.findall(text)
    rest = ASSIGNMENT.sub(" ", text).strip()
    if "=" in rest or "{" in rest or "}" in rest:
        raise CardError(f"{where}: {rest!r} is not understood")
    found = {}
    for name, value in pairs:
        if name.lower() in found:
            raise CardError(f"{where}: {name} given twice")
        found[name.lower()] = value
    return found, rest.split()


def parse(paths):
    scale = None
    subcircuits, models = {}, {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise CardError(f"card {path} is missing")
        open_subcircuit = None
        for where, line in statements(path.read_text(errors="replace"), path):
            word = line.split()[0].lower()
            if word in (".option", ".options"):
                values, _ = _assignments(line, where)
                if "scale" in values:
                    value = number(values["scale"], where)
                    if scale is not None and value != scale:
                        raise CardError(f"{where}: a second scale, {value:g} after {scale:g}")
                    scale = value
            elif word == ".model":
                words = line.split()
                if len(words) < 3:
                    raise CardError(f"{where}: model line has no type")
                name = words[1].lower()
                values, _ = _assignments(" ".join(words[3:]), where)
                base, _, index = name.rpartition(".")
                if not base or not index.isdigit():
                    raise CardError(f"{where}: model {name} is not binned")
                edges = [values.get(edge) for edge in ("wmin", "wmax", "lmin", "lmax")]
                if None in edges:
                    raise CardError(f"{where}: model {name} has no wmin, wmax, lmin and lmax")
                if int(index) in models.get(base, {}):
                    raise CardError(f"{where}: model {name} defined twice")
                models.setdefault(base, {})[int(index)] = tuple(number(edge, where) for edge in edges)
            elif word == ".subckt":
                if open_subcircuit is not None:
                    raise CardError(f"{where}: .subckt inside {open_subcircuit.name}")
                values, words = _assignments(line, where)
                if len(words) < 2:
                    raise CardError(f"{where}: .subckt has no name")
                open_subcircuit = Subcircuit(words[1].lower(), values, None)
            elif word == ".ends":
                if open_subcircuit is None or open_subcircuit.element is None:
                    raise CardError(f"{where}: .ends with no subcircuit or no device in it")
                if open_subcircuit.name in subcircuits:
                    raise CardError(f"{where}: subcircuit {open_subcircuit.name} defined twice")
                subcircuits[open_subcircuit.name] = open_subcircuit
                open_subcircuit = None
            elif open_subcircuit is not None and word[0] in "mx" and open_subcircuit.element is None:
                values, words = _assignments(line, where)
                if len(words) != 6:
                    raise CardError(f"{where}: element needs four nodes and a model or subcircuit")
                open_subcircuit.element = (word[0], words[5].lower(), values, where)
            else:
                raise CardError(f"{where}: line not understood: {line}")
        if open_subcircuit is not None:
            raise CardError(f"{path}: subcircuit {open_subcircuit.name} has no .ends")
    if scale is None:
        raise CardError(f"{', '.join(map(str, paths))}: no .option scale")
    return Parsed(scale, subcircuits, models)


def _scope(defaults, given, outer, where):
    """Parameter values of one subcircuit instance, evaluated on demand."""
    done, busy = {}, set()

    def value_of(name):
        def get():
            if name not in done:
                if name in busy:
                    raise CardError(f"{where}: parameter {name} depends on itself")
                busy.add(name)
                done[name] = given_value(name)
                busy.discard(name)
            return done[name]
        return get

    def given_value(name):
        if name in given:
            return evaluate(given[name], outer, where)
        return evaluate(defaults[name], names, where)

    names = {name: value_of(name) for name in {**defaults, **given}}
    return names


def effective_size(parsed, subcircuit, width, length, others=None):
    """W and L in metres of the device at the end of the subcircuit chain, and its model base name."""
    given = {**(others or {}), "w": repr(float(width)), "l": repr(float(length))}
    outer = {}
    name = subcircuit.lower()
    for _ in range(len(parsed.subcircuits) + 1):
        if name not in parsed.subcircuits:
            raise CardError(f"subcircuit {name} is not defined in the card")
        found = parsed.subcircuits[name]
        kind, target, values, where = found.element
        unknown = sorted(set(given) - set(found.defaults))
        if unknown:
            raise CardError(f"{where}: {name} has no parameter {', '.join(unknown)}")
        scope = _scope(found.defaults, given, outer, where)
        if kind == "m":
            missing = [key for key in ("w", "l") if key not in values]
            if missing:
                raise CardError(f"{where}: device line gives no {' and '.join(missing)}")
            return (evaluate(values["w"], scope, where) * parsed.scale,
                    evaluate(values["l"], scope, where) * parsed.scale, target)
        given, outer, name = values, scope, target
    raise CardError(f"subcircuit {subcircuit} never reaches a device")


@dataclass
class Ratio:
    device: str
    subcircuit: str
    width: float           # meant, um
    length: float
    width_ratio: float     # effective over meant
    length_ratio: float
    bins: tuple            # model numbers whose edges hold the effective size


def card_check(path, alias_path=None):
    """Effective W and L of every committed geometry through the wrappers (and the alias, if given)
    and the scale option, as ratios to the meant sizes."""
    paths = [Path(path)] + ([Path(alias_path)] if alias_path else [])
    parsed = parse(paths)
    pattern = re.compile(rf"{PREFIX}(\w+)__model")
    matches = [pattern.fullmatch(base) for base in parsed.models]
    if not matches or None in matches:
        raise CardError(f"{path}: models are not all named {PREFIX}<device>__model.<n>")
    devices = sorted(match.group(1) for match in matches)
    rows = []
    for device in devices:
        if device not in kit.devices()["devices"]:
            raise CardError(f"{path}: models of an unknown device {device!r}")
        names = [short_name(device)] + ([kit.device(device)["subckt"]] if alias_path else [])
        for name in names:
            for width, length in kit.geometries():
                w, l, target = effective_size(parsed, name, width, length)
                if target != model_name(device):
                    raise CardError(f"{path}: {name} places model {target}, not {model_name(device)}")
                held = tuple(index for index, (wmin, wmax, lmin, lmax) in sorted(parsed.models[target].items())
                             if wmin - BIN_SLACK <= w <= wmax + BIN_SLACK and lmin - BIN_SLACK <= l <= lmax + BIN_SLACK)
                rows.append(Ratio(device, name, width, length, w / (width * SCALE), l / (length * SCALE), held))
    return rows


def deviations(rows):
    if not rows:
        raise CardError("card check has no geometry to judge")
    return {"width_ratio_dev": max(abs(row.width_ratio - 1) for row in rows),
            "length_ratio_dev": max(abs(row.length_ratio - 1) for row in rows)}


def passed(figures):
    return all(value <= (0 if name == "card_bins_unresolved" else RATIO_TOLERANCE) for name, value in figures.items())


# BIN RESOLUTION

def _held(parsed, target, width, length):
    """Model numbers of target whose edges hold W and L in metres."""
    return tuple(index for index, (wmin, wmax, lmin, lmax) in sorted(parsed.models.get(target, {}).items())
                 if wmin - BIN_SLACK <= width <= wmax + BIN_SLACK and lmin - BIN_SLACK <= length <= lmax + BIN_SLACK)


def unresolved(keys, cards_folder):
    """Bins (device, (W, L), temp) that the cards of the folder must hold and that do not land in
    exactly their own model, laveff__<device>__model.<n>, through both the wrapper and the alias.
    [(device, size, temp, reason)]"""
    folder = Path(cards_folder)
    geometries = kit.geometries()
    parsed_cards = {}
    missed = []
    for device, size, temp in sorted(keys, key=lambda key: (key[2], key[0], key[1])):
        path = folder / card_name(temp)
        if temp not in parsed_cards:
            parsed_cards[temp] = parse([path, folder / "kit_alias.spice"])
        parsed = parsed_cards[temp]
        own = f"{model_name(device)}.{geometries.index(tuple(size)) + 1}"
        for name in (short_name(device), kit.device(device)["subckt"].lower()):
            if name not in parsed.subcircuits:
                missed.append((device, size, temp, f"{name} is not defined in {path.name} or the alias"))
                break
            width, length, target = effective_size(parsed, name, *size)
            landed = [f"{target}.{index}" for index in _held(parsed, target, width, length)]
            if landed != [own]:
                missed.append((device, size, temp, f"{name} w={size[0]:g} l={size[1]:g} lands in "
                                                   f"{', '.join(landed) or 'no bin'} of {path.name}, not in {own}"))
                break
    return missed


def unresolved_in(cards_folder, fits_folder):
    """unresolved() over the bins that the fit records behind the cards name."""
    keys = [check_record(record, record["_source"])[:3] for record in load_records(fits_folder)]
    return unresolved(keys, cards_folder)


# PENDING BINS

def card_label(card):
    match = CARD_FILE.fullmatch(Path(card).name)
    if not match:
        raise CardError(f"card {card} is not named sky130_tt_<temperature>.spice")
    return match.group(1)


def pending_key(device, size, label):
    return f"card:{device}:{size[0]:g}x{size[1]:g}:{label}"


def pending_rows(path=None):
    """The card rows of the pending list (card:<device>:<W>x<L>:<temperature>)."""
    path = Path(path or PENDING)
    if not path.is_file():
        raise CardError(f"pending list {path} is missing")
    labels = {kit.temp_label(temp) for temp in kit.devices()["temperature"]["training"]}
    rows = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split(maxsplit=1)
        if not words or not words[0].startswith("card:"):
            continue
        match = PENDING_ROW.fullmatch(words[0])
        if (not match or len(words) < 2 or match.group(1) not in kit.devices()["devices"]
                or (float(match.group(2)), float(match.group(3))) not in kit.geometries()
                or match.group(4) not in labels):
            raise CardError(f"{path} line {number}: {words[0]} is not a card row "
                            "(card:<device>:<W>x<L>:<training temperature> and its reason)")
        rows.add(words[0])
    return rows


# DECKS THAT LOAD A CARD

def _instances(text, source):
    """Subcircuit instances outside .control blocks: (where, instance, subcircuit, {name: value text})."""
    control = False
    for where, line in statements(text, source):
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control and word.startswith("x"):
            values, words = _assignments(line, where)
            if len(words) < 2:
                raise CardError(f"{where}: instance has no subcircuit name")
            yield where, words[0], words[-1].lower(), values


def check_deck(text, name="deck", base=Path("."), pending=None):
    """Stop a deck that places one of our devices where the card it loads has no bin.

    Our devices are the laveff__ wrappers and, when the deck loads the alias, the kit's
    subcircuit names. Instances are looked for in the deck and in every file it includes
    (an extracted cell netlist, for one), apart from the card, the alias and the kit."""
    files = spice.model_files(text, base)
    kit_root = os.environ.get("PDK_ROOT")
    kit_names = {kit.device(device)["subckt"].lower(): device for device in kit.devices()["devices"]}
    card_files, alias_files, sources = [], [], [(name, text)]
    for path in files:
        if kit_root and path.is_relative_to(Path(kit_root).resolve()):
            continue
        content = path.read_text(errors="replace")
        if re.search(rf"^\s*\.model\s+{PREFIX}", content, re.M | re.I):
            card_files.append(path)
        elif PREFIX in content and any(re.search(rf"^\s*\.subckt\s+{re.escape(kit_name)}\s", content, re.M | re.I)
                                       for kit_name in kit_names):
            alias_files.append(path)
        else:
            sources.append((path, content))
    ours = {short_name(device): device for device in kit.devices()["devices"]}
    if alias_files:
        ours.update(kit_names)

    placed = [(where, instance, subcircuit, values) for source, content in sources
              for where, instance, subcircuit, values in _instances(content, source) if subcircuit in ours]
    if not placed:
        return
    if len(card_files) != 1:
        found = ", ".join(map(str, card_files)) or "none"
        raise CardError(f"{placed[0][0]}: {placed[0][1]} places {placed[0][2]}, and the deck must load exactly "
                        f"one card (it loads {found})")
    card = card_files[0]
    parsed = parse(card_files + alias_files)

    missing = []
    for where, instance, subcircuit, values in placed:
        meant = [evaluate(values.get(key, "1"), {}, where) for key in ("w", "l")]
        if subcircuit in parsed.subcircuits:
            others = {key: value for key, value in values.items() if key not in ("w", "l", "m")}
            width, length, target = effective_size(parsed, subcircuit, *meant, others)
            if _held(parsed, target, width, length):
                continue
        missing.append((where, instance, ours[subcircuit], *meant))
    if not missing:
        return

    where, instance, device, width, length = missing[0]
    slack = BIN_SLACK / SCALE
    boxes = [size for size, (wmin, wmax, lmin, lmax) in bins().items()
             if wmin - slack <= width <= wmax + slack and lmin - slack <= length <= lmax + slack]
    more = f"; {len(missing) - 1} more instances have no bin" if len(missing) > 1 else ""
    if not boxes:
        raise CardError(f"{where}: {instance} ({device} w={width:g} l={length:g}) lies outside every bin "
                        f"of card {card}{more}")
    rows = pending_rows(pending)
    listed = pending or PENDING
    named = []
    for size in boxes:
        key = pending_key(device, size, card_label(card))
        named.append(f"pending row {key}" if key in rows else f"{listed} has no row {key}")
    wanted = " or ".join(f"{size[0]:g}/{size[1]:g}" for size in boxes)
    raise CardError(f"{where}: {instance} ({device} w={width:g} l={length:g}) needs bin {wanted}, which card "
                    f"{card} leaves out ({', '.join(named)}){more}")


def command(fits, out, tempco_folder=None, verdict=True):
    """Cards from records; with verdict=False the figures are printed and judged elsewhere
    (the playback bench under signoff)."""
    tempco = None
    if tempco_folder is not None:
        from laveff import tempco as tempco_fit

        tempco = tempco_fit.load_coefficients(sorted(Path(tempco_folder).glob("*.json")))
    written = write_cards(load_records(fits), out, tempco)
    for path in written.cards + [written.alias]:
        print(f"wrote {path}")
    for device, size, temp, reason in written.unresolved:
        print(f"# {device} {size[0]:g}/{size[1]:g} at {temp} C: {reason}")
    figures = written.figures
    result = "pass" if passed(figures) else "FAIL"
    print(f"card check: width_ratio_dev {figures['width_ratio_dev']:.6g}, "
          f"length_ratio_dev {figures['length_ratio_dev']:.6g} (limit {RATIO_TOLERANCE:g}), "
          f"card_bins_unresolved {figures['card_bins_unresolved']} (limit 0): {result}")
    return 0 if result == "pass" or not verdict else 1
