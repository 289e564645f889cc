import time
from pathlib import Path

import numpy as np

from laveff import spice
from laveff.effort import cells, header as liberty_header, holdout, model, netlist, surface, table

CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__a21oi_1")
TEMPS = (25, 150)


# SLEW LAW
# R(h, s) = c0 + c1 h + (c2 + c3 h) s + (c4 + c5 h) s^2 with s in ns, fitted to the grid of one
# arc state and edge

NS = 1e-9


def terms(h, s):
    h, s = np.asarray(h, dtype=float), np.asarray(s, dtype=float) / NS
    return np.stack([np.ones_like(h), h, s, s * h, s * s, s * s * h], axis=-1)


def fit_law(grid_rows):
    h = np.array([row["h"] for row in grid_rows])
    s = np.array([row["s"] for row in grid_rows])
    residual = np.array([row["residual"] for row in grid_rows])
    if h.size < terms(h, s).shape[-1]:
        raise surface.SurfaceError("the slew law needs six grid points or more")
    coefficients, *_ = np.linalg.lstsq(terms(h, s), residual, rcond=None)
    return coefficients


def law(coefficients, h, s):
    return float(terms(h, s) @ coefficients)


def compare_forms(tables_folder, cell, temp, thresholds, limits):
    """Worst and median |error| / allowance of the table and of the slew law on the surface's
    held-out points, both from the same grid."""
    rows = [row for row in table.read(table.table_path(tables_folder, temp), thresholds) if row["cell"] == cell]
    by_key = {(row["arc"], row["sense"], row["edge"], row["side_state"]): row for row in rows}
    file_rows = surface.read(surface.surface_path(tables_folder, cell, temp), thresholds)
    found = surface.surfaces(file_rows)
    ratios = {"table": [], "law": []}
    for key, mine in found.items():
        grid = [row for row in file_rows if row["kind"] == "grid"
                and (row["arc"], row["sense"], row["edge"], row["side_state"]) == key]
        coefficients = fit_law(grid)
        line = by_key[key]
        for held in mine.held:
            base = model.predict(line["g"], line["p"], line["tau"], held["h"])
            for form, predicted in (("table", base + mine.delay.at(held["load"], held["s"])),
                                    ("law", base + law(coefficients, held["h"], held["s"]))):
                ratios[form].append(abs(predicted - held["delay"]) / model.allowance(held["delay"], *limits))
    return {form: (max(values), float(np.median(values)), len(values)) for form, values in ratios.items()}


# DECK COST

def deck_cost(tables_folder, cell, temp, thresholds, workdir):
    """Wall time of the held-out surface points in one deck against one deck an arc state."""
    config = surface.settings()
    rows = [row for row in table.read(table.table_path(tables_folder, temp), thresholds) if row["cell"] == cell]
    points = holdout.surface_points(cell, surface.load(tables_folder, cell, temp, thresholds, rows))
    groups = {}
    for point in points:
        groups.setdefault((point.arc, point.state), []).append(point)
    found = {}
    for label, decks in (("one deck", [points]), ("a deck an arc state", list(groups.values()))):
        start = time.perf_counter()
        for number, mine in enumerate(decks):
            deck = surface.surface_deck(cell, mine, temp, cells.netlist_path(cell), thresholds, config,
                                        title=f"effort surface study {number}")
            spice.run_deck(deck, Path(workdir))
        found[label] = (time.perf_counter() - start, len(decks), len(points))
    return found


def run(tables_folder, workdir, out):
    thresholds = liberty_header.read()
    config = netlist.settings()
    limits = (config["limit_pct"], config["floor_s"])
    lines = ["| cell | T (C) | table worst | table median | law worst | law median | points |",
             "| --- | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for cell in CELLS:
        for temp in TEMPS:
            forms = compare_forms(tables_folder, cell, temp, thresholds, limits)
            lines.append(f"| {cell.split('__')[-1]} | {temp} | {forms['table'][0]:.3f} | {forms['table'][1]:.3f} | "
                         f"{forms['law'][0]:.3f} | {forms['law'][1]:.3f} | {forms['table'][2]} |")
    lines += ["", "| cell | T (C) | decks | model loads | points | wall (s) |", "| --- | ---: | --- | ---: | ---: | ---: |"]
    for cell in CELLS:
        for label, (seconds, count, points) in deck_cost(tables_folder, cell, 25, thresholds, workdir).items():
            lines.append(f"| {cell.split('__')[-1]} | 25 | {label} | {count} | {points} | {seconds:.1f} |")
    text = "\n".join(lines) + "\n"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    return 0
