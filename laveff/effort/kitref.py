from dataclasses import dataclass
from pathlib import Path

import numpy as np

from laveff import kit, spice
from laveff.effort import cells, kitlib, netlist, surface, table

# three fixed index points a cell, (index_1, index_2) positions, simulated as a reference line
REFERENCE_POINTS = ((1, 1), (3, 3), (5, 5))


class KitRefError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    arc: str
    sense: str
    edge: str            # output edge
    kind: str            # delay or slew
    s: float             # index_1, s
    load: float          # index_2, F
    kit: float           # s
    predicted: float     # s

    @property
    def error_pct(self):
        return (self.predicted - self.kit) / abs(self.kit) * 100.0


def median(values):
    values = sorted(values)
    if not values:
        raise KitRefError("no point to take the median of")
    middle = len(values) // 2
    return values[middle] if len(values) % 2 else 0.5 * (values[middle - 1] + values[middle])


def worst(points):
    if not points:
        raise KitRefError("no point to take the worst of")
    return max(points, key=lambda point: abs(point.error_pct))


def slowest_rows(rows, cell, where):
    """{(arc, sense, edge): row} of the side state each arc reports."""
    found = {}
    for row in rows:
        if row["cell"] == cell and row["slowest"] == "yes":
            found[(row["arc"], row["sense"], row["edge"])] = row
    if not found:
        raise KitRefError(f"{where}: no row of {cell}")
    return found


def kit_tables(path, cell):
    """The kit's delay and transition tables of the cell by (arc, sense, output edge, kind); every
    configured arc must have both edges of both kinds, and no group may repeat."""
    arcs = cells.load([cell])[cell]
    found = {}
    for item in kitlib.tables(path, cell):
        arc = f"{item.pin}->{next(iter(arc.output for arc in arcs))}"
        kind = "delay" if item.group in kitlib.DELAY_GROUPS else "slew"
        key = (arc, item.sense, item.edge, kind)
        if key in found:
            raise KitRefError(f"{path}: {cell} {arc} {item.sense} {item.group} is given twice")
        found[key] = item
    for arc in arcs:
        for edge in ("rise", "fall"):
            for kind in ("delay", "slew"):
                if (arc.name, arc.sense, edge, kind) not in found:
                    raise KitRefError(f"{path}: {cell} has no {kind} table of {arc.name} {arc.sense} {edge}")
    return found


def predict(row, found, kind, load, s):
    h = load / row["load_cin"]
    if kind == "delay":
        return surface.ramp_delay(row, found, h, s)
    return surface.ramp_slew(row, found, h, s)


def points(cell, temp, library, tables_folder, header):
    """Every index point of the kit's tables of the cell's configured arcs, predicted from the LE line
    and surface of the arc's slowest side state."""
    path = table.table_path(tables_folder, temp)
    rows = table.read(path, header)
    slowest = slowest_rows(rows, cell, path)
    surfaces = surface.load(tables_folder, cell, temp, header, rows)
    found = []
    for (arc, sense, edge, kind), item in kit_tables(library, cell).items():
        if (arc, sense, edge) not in slowest:
            continue
        row = slowest[(arc, sense, edge)]
        mine = surfaces[(arc, sense, edge, row["side_state"])]
        for i, s in enumerate(item.index_1):
            for j, load in enumerate(item.index_2):
                found.append(Point(cell, arc, sense, edge, kind, s, load, item.values[i][j],
                                   predict(row, mine, kind, load, s)))
    return found


def reference_points(cell, temp, library, tables_folder, header):
    """The fixed index points of the cell's first arc at its slowest side state, both edges."""
    arc = cells.load([cell])[cell][0]
    rows = table.read(table.table_path(tables_folder, temp), header)
    slowest = slowest_rows(rows, cell, tables_folder)
    tables = kit_tables(library, cell)
    chosen = []
    for edge in ("rise", "fall"):
        row = slowest[(arc.name, arc.sense, edge)]
        item = tables[(arc.name, arc.sense, edge, "delay")]
        for i, j in REFERENCE_POINTS:
            if i >= len(item.index_1) or j >= len(item.index_2):
                raise KitRefError(f"{library}: {cell} {arc.name} {edge} index is {len(item.index_1)} x "
                                  f"{len(item.index_2)}, too short for the reference point ({i}, {j})")
            chosen.append((arc, cells.parse_state(row["side_state"], cell), edge, item.index_1[i],
                           item.index_2[j], item.values[i][j]))
    return chosen


def simulate_reference(cell, temp, chosen, netlist_path, header_path, header, workdir):
    """[(edge, s, load, kit, simulated)] of the reference points, ramp into a capacitor, one deck."""
    config = surface.settings()
    pairs = list(dict.fromkeys((arc, state, s, load) for arc, state, _, s, load, _ in chosen))
    points_ = [surface.Point(f"p{index}", arc, state, s, load, "reference")
               for index, (arc, state, s, load) in enumerate(pairs)]
    deck = surface.surface_deck(cell, points_, temp, netlist_path, header, config, header_path,
                                title="kit reference")
    measured = surface.measured(spice.run_deck(deck, Path(workdir)), points_, header, config, f"deck {deck.name}")
    found = []
    for arc, state, edge, s, load, kit_value in chosen:
        tag = points_[pairs.index((arc, state, s, load))].tag
        found.append((edge, s, load, kit_value, measured[tag][edge][0]))
    return found


def short(cell):
    return cell.split("__")[-1]


def run(temp, tables_folder, header_path, header, workdir, cell_names=None):
    """Print the kit comparison at one temperature: medians over all points and by cell, the worst
    point, and the reference line. Returns the delay median in %."""
    libraries = kitlib.libraries()
    if temp not in libraries:
        raise KitRefError(f"the kit ships no tt table at {temp} C (config/effort.toml [kit.libraries] "
                          f"gives {', '.join(str(t) for t in sorted(libraries))} C)")
    library = libraries[temp]
    cell_names = cell_names or surface.settings()["cells"]
    left = [cell for cell in netlist.settings()["cells"] if cell not in cell_names]
    if left:
        # listed in signoff/pending (surface:*)
        print(f"# no surface yet, so left out: {', '.join(short(cell) for cell in left)}")
    # every table, surface and kit table is read before the first deck, so a bad file costs no simulation
    found = {cell: (points(cell, temp, library, tables_folder, header),
                    reference_points(cell, temp, library, tables_folder, header)) for cell in cell_names}
    everything = []
    for cell, (mine, chosen) in found.items():
        everything += mine
        delays = [point for point in mine if point.kind == "delay"]
        slews = [point for point in mine if point.kind == "slew"]
        print(f"{short(cell)}_median_pct = {median(abs(p.error_pct) for p in delays):.6g}")
        print(f"{short(cell)}_slew_median_pct = {median(abs(p.error_pct) for p in slews):.6g}")
        reference = simulate_reference(cell, temp, chosen, cells.netlist_path(cell), header_path, header,
                                       Path(workdir))
        for edge, s, load, kit_value, simulated in reference:
            print(f"# {short(cell)} reference {edge}, s {s * 1e9:.4g} ns, C {load * 1e12:.4g} pF: kit "
                  f"{kit_value * 1e12:.2f} ps, our ngspice {simulated * 1e12:.2f} ps, "
                  f"{(simulated - kit_value) / abs(kit_value) * 100:+.2f}%")
        print(f"{short(cell)}_reference_median_pct = "
              f"{median(abs(simulated - kit_value) / abs(kit_value) * 100 for *_, kit_value, simulated in reference):.6g}")
    for kind, name in (("delay", ""), ("slew", "slew_")):
        chosen = [point for point in everything if point.kind == kind]
        point = worst(chosen)
        print(f"# worst {kind}: {short(point.cell)} {point.arc} {point.edge}, s {point.s * 1e9:.4g} ns, "
              f"C {point.load * 1e12:.4g} pF: kit {point.kit * 1e12:.2f} ps, predicted {point.predicted * 1e12:.2f} ps")
        print(f"{name}worst_pct = {abs(point.error_pct):.6g}")
        print(f"{name}points = {len(chosen)}")
    value = median(abs(point.error_pct) for point in everything if point.kind == "delay")
    print(f"slew_median_pct = {median(abs(p.error_pct) for p in everything if p.kind == 'slew'):.6g}")
    print(f"median_pct = {value:.6g}", flush=True)
    return value
