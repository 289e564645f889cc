import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import EscapedString, WithUnit

from laveff import kit

LIBERTY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

CELL_GROUP = re.compile(r"[ \t]*cell[ \t]*\(")
SCALED_UNIT = re.compile(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([A-Za-z]+)")

TIME_UNITS = {"ps": 1e-12, "ns": 1e-9}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}

DELAY_THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
)
SLEW_THRESHOLDS = (
    ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"),
    ("slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"),
)
DERATE = "slew_derate_from_library"
OPTIONAL = ("nom_voltage", "nom_temperature")


class HeaderError(ValueError):
    pass


@dataclass(frozen=True)
class Header:
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_upper_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit_s: float
    cap_unit_f: float
    nom_voltage: float | None
    nom_temperature: float | None
    source: Path


def kit_liberty():
    return kit.pdk_root() / kit.devices()["kit"] / LIBERTY


# TEXT CUT

def header_text(path):
    """Library text up to its first cell group, closed again; the whole file when it has no cell."""
    lines = []
    try:
        with open(path, encoding="utf-8") as handle:
            for line in handle:
                if CELL_GROUP.match(line):
                    return "".join(lines) + "}\n"
                lines.append(line)
    except FileNotFoundError:
        raise HeaderError(f"Liberty file {path} is missing") from None
    except UnicodeDecodeError as exc:
        raise HeaderError(f"{path}: not UTF-8 text ({exc.reason} at byte {exc.start})") from None
    return "".join(lines)


def parser_reason(exc):
    inner = getattr(exc, "e", exc)
    if isinstance(inner, UnexpectedToken):
        reason = f"expected {token_text(inner.expected)}, found {token_text(inner.actual)}"
    elif isinstance(inner, UnexpectedEndOfFile):
        reason = "text ends inside a statement"
    else:
        reason = f"{type(inner).__name__}: {inner}"
    if hasattr(exc, "line_num"):
        reason = f"near line {exc.line_num + 1}: {reason}"
    return " ".join(reason.split())


def token_text(token):
    if token is None:
        return "end of text"
    if isinstance(token, list):
        token = "".join(token)
    return token


# ATTRIBUTES

def attribute(library, name, path, required=True):
    values = library.get_attributes(name)
    if not values:
        if required:
            raise HeaderError(f"{path}: library attribute {name} is missing")
        return None
    if len(values) > 1:
        raise HeaderError(f"{path}: library attribute {name} is given {len(values)} times")
    return values[0]


def number(value, name, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HeaderError(f"{path}: {name} is not a number ({value})")
    return float(value)


def percent(library, name, path):
    value = number(attribute(library, name, path), name, path)
    if not 0.0 <= value <= 100.0:
        raise HeaderError(f"{path}: {name} {value:g} is outside 0..100")
    return value


def unit_scale(multiplier, unit, units, name, path):
    scale = units.get(str(unit).lower())
    if scale is None:
        raise HeaderError(f"{path}: {name} has unknown unit '{unit}' (known: {', '.join(units)})")
    if isinstance(multiplier, bool) or not isinstance(multiplier, (int, float)) \
            or not math.isfinite(multiplier) or multiplier <= 0:
        raise HeaderError(f"{path}: {name} multiplier {multiplier} is not a positive number")
    return multiplier * scale


def time_unit(library, path):
    value = attribute(library, "time_unit", path)
    if isinstance(value, WithUnit):
        return unit_scale(value.value, value.unit, TIME_UNITS, "time_unit", path)
    text = value.value if isinstance(value, EscapedString) else value
    match = SCALED_UNIT.fullmatch(text.strip()) if isinstance(text, str) else None
    if match is None:
        raise HeaderError(f"{path}: time_unit {value} is not a number and a unit (like \"1ns\")")
    return unit_scale(float(match[1]), match[2], TIME_UNITS, "time_unit", path)


def cap_unit(library, path):
    value = attribute(library, "capacitive_load_unit", path)
    if not isinstance(value, list) or len(value) != 2:
        raise HeaderError(f"{path}: capacitive_load_unit {value} is not (number, unit)")
    multiplier, unit = value
    unit = unit.value if isinstance(unit, EscapedString) else unit
    return unit_scale(multiplier, unit, CAP_UNITS, "capacitive_load_unit", path)


# HEADER

def read(path=None):
    path = Path(path) if path is not None else kit_liberty()
    text = header_text(path)

    # The parser raises many exception types (IndexError on a stray brace among them), so all are caught.
    try:
        library = parse_liberty(text)
    except Exception as exc:
        raise HeaderError(f"{path}: liberty-parser cannot read the header, {parser_reason(exc)}") from None
    if library.group_name != "library":
        raise HeaderError(f"{path}: top group is {library.group_name}, not library")

    values = {name: percent(library, name, path) for name in DELAY_THRESHOLDS}
    for lower, upper in SLEW_THRESHOLDS:
        values[lower] = percent(library, lower, path)
        values[upper] = percent(library, upper, path)
        if values[lower] >= values[upper]:
            raise HeaderError(f"{path}: {lower} {values[lower]:g} is not below {upper} {values[upper]:g}")

    derate = number(attribute(library, DERATE, path), DERATE, path)
    if derate <= 0:
        raise HeaderError(f"{path}: {DERATE} {derate:g} is not above 0")

    optional = {}
    for name in OPTIONAL:
        value = attribute(library, name, path, required=False)
        optional[name] = None if value is None else number(value, name, path)

    return Header(
        **values,
        slew_derate_from_library=derate,
        time_unit_s=time_unit(library, path),
        cap_unit_f=cap_unit(library, path),
        **optional,
        source=path,
    )
