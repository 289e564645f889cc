import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from laveff import kit
from laveff.effort import header as liberty_header

DELAY_GROUPS = ("cell_rise", "cell_fall")
SLEW_GROUPS = ("rise_transition", "fall_transition")
CELL_LINE = re.compile(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)')


class KitTableError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    cell: str
    pin: str            # related pin
    sense: str
    group: str          # cell_rise, cell_fall, rise_transition or fall_transition
    index_1: tuple      # input slew, s
    index_2: tuple      # load, F
    values: tuple       # rows along index_1, s

    @property
    def edge(self):
        return "rise" if "rise" in self.group else "fall"


def libraries():
    """The kit's tt Liberty files that the surfaces and the kit comparison read, by temperature."""
    config = kit.load_config("effort.toml")
    found = kit.entry("effort.toml", config, "kit", "libraries", kind=dict)
    root = kit.pdk_root() / kit.devices()["kit"]
    return {int(temp): root / kit.entry("effort.toml", found, temp, kind=str) for temp in found}


# TEXT CUT
# the libraries are 13 MB each, so only the cell's own group is handed to the parser

def cell_text(path, cell):
    path = Path(path)
    if not path.is_file():
        raise KitTableError(f"Liberty file {path} is missing")
    lines = path.read_text(errors="replace").splitlines(keepends=True)
    start = next((index for index, line in enumerate(lines)
                  if (match := CELL_LINE.match(line)) and match.group(1) == cell), None)
    if start is None:
        raise KitTableError(f"{path}: no cell {cell}")
    depth, opened = 0, False
    for index in range(start, len(lines)):
        depth += lines[index].count("{") - lines[index].count("}")
        opened = opened or "{" in lines[index]
        if opened and depth == 0:
            return "library (cut) {\n" + "".join(lines[start:index + 1]) + "}\n"
    raise KitTableError(f"{path}: cell {cell} is not closed")


def _numbers(text, where):
    if isinstance(text, list):
        text = ", ".join(str(item) for item in text)
    text = str(text).strip().strip('"')
    try:
        values = [float(item) for item in text.replace('"', "").split(",") if item.strip()]
    except ValueError:
        raise KitTableError(f"{where}: '{text}' is not a list of numbers") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise KitTableError(f"{where}: '{text}' is not a list of finite numbers")
    return values


def _axis(group, name, where):
    found = group.get_attributes(name)
    if not found:
        raise KitTableError(f"{where}: no {name}")
    if len(found) > 1:
        raise KitTableError(f"{where}: {name} given {len(found)} times")
    values = _numbers(found[0], f"{where} {name}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise KitTableError(f"{where}: {name} does not rise")
    return values


def tables(path, cell, groups=DELAY_GROUPS + SLEW_GROUPS):
    """Every delay and transition table of the cell, in SI units."""
    text = cell_text(path, cell)
    try:
        library = parse_liberty(text)
    except Exception as exc:
        raise KitTableError(f"{path}: liberty-parser cannot read cell {cell}, "
                            f"{liberty_header.parser_reason(exc)}") from None
    header = liberty_header.read(path)
    found = []
    for pin in library.get_groups("cell")[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            sense = str(timing["timing_sense"]).strip('"')
            for name in groups:
                for group in timing.get_groups(name):
                    where = f"{path}: {cell} {related} {sense} {name}"
                    index_1 = _axis(group, "index_1", where)
                    index_2 = _axis(group, "index_2", where)
                    values = group.get_attributes("values")
                    if not values:
                        raise KitTableError(f"{where}: no values")
                    rows = [_numbers(row, f"{where} values") for row in
                            (values[0] if isinstance(values[0], list) else values)]
                    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
                        raise KitTableError(f"{where}: values are {len(rows)} x "
                                            f"{sorted({len(row) for row in rows})}, the index is "
                                            f"{len(index_1)} x {len(index_2)}")
                    found.append(Table(cell, related, sense, name,
                                       tuple(value * header.time_unit_s for value in index_1),
                                       tuple(value * header.cap_unit_f for value in index_2),
                                       tuple(tuple(value * header.time_unit_s for value in row) for row in rows)))
    if not any(table.group in DELAY_GROUPS for table in found):
        raise KitTableError(f"{path}: cell {cell} has no cell_rise or cell_fall table")
    return found


# SURFACE AXES

def merged(values, tolerance=1e-6):
    """Sorted values, with those within tolerance (relative) of the one before dropped."""
    found = []
    for value in sorted(values):
        if not found or value > found[-1] * (1 + tolerance):
            found.append(value)
    return found


def axes(cell, paths):
    """Input slews of the kit's delay tables of every library (merged), and a load axis on the
    first library's index_2 whose ends reach the lowest and highest index_2 of them all."""
    slews, loads = [], None
    low, high = math.inf, -math.inf
    for path in paths:
        for table in tables(path, cell, DELAY_GROUPS):
            slews += table.index_1
            low, high = min(low, table.index_2[0]), max(high, table.index_2[-1])
            if loads is None:
                loads = list(table.index_2)
    loads[0], loads[-1] = low, high
    return np.array(merged(slews)), np.array(loads)
