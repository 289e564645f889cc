import io
import json
import math
from pathlib import Path

import numpy as np

from laveff import kit
from laveff.effort import cells, model, netlist, surface, table
from laveff.effort.chain import EDGES

REFERENCE_TEMP = 25
PLOT_TEMPS = (25, 150)
FIGURE = {"figsize": (6.0, 4.0), "dpi": 100}
FIGURES = ("delay", "input_slew", "output_slew")   # of each edge of a chain point


class ReportError(ValueError):
    pass


# RECORDS

def load(folder, config):
    """Records by temperature, and each record by (cell, pin, sense, side state, temperature)."""
    folder = Path(folder)
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise ReportError(f"no effort record in {folder}: run 'laveff effort' first")
    arcs = cells.load()
    by_temp, index = {}, {}
    for path in paths:
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as problem:
            raise ReportError(f"effort record {path} is not valid JSON: {problem}") from None
        try:
            table.check_record(record, path, config)
        except table.TableError as problem:
            raise ReportError(str(problem)) from None
        check_arc(record, path, arcs)
        check_figures(record, path)
        key = (record["cell"], record["pin"], record["sense"],
               cells.state_text(tuple(map(tuple, record["state"]))), record["temp"])
        if key in index:
            raise ReportError(f"effort records {index[key][0]} and {path} hold the same arc state and temperature")
        index[key] = (path, record)
        by_temp.setdefault(record["temp"], []).append(record)
    return by_temp, {key: record for key, (_, record) in index.items()}


def check_arc(record, path, arcs):
    """The record's cell, arc, side state and temperature are those of config/cells.toml and
    config/devices.toml."""
    cell, pin, sense = record["cell"], record["pin"], record["sense"]
    if not isinstance(cell, str) or cell not in arcs:
        raise ReportError(f"effort record {path}: cell {cell!r} is not in config/cells.toml")
    mine = [arc for arc in arcs[cell] if (arc.pin, arc.sense) == (pin, sense)]
    if not mine:
        raise ReportError(f"effort record {path}: pin {pin!r} with sense {sense!r} is not an arc of {cell}")
    try:
        state = tuple(sorted((side, level) for side, level in record["state"]))
    except (TypeError, ValueError):
        state = None
    if state not in mine[0].states:
        raise ReportError(f"effort record {path}: state {record['state']!r} is not a side state of "
                          f"{cell} {mine[0].name}")
    if record["temp"] not in kit.temperatures():
        raise ReportError(f"effort record {path}: temp {record['temp']!r} is not a temperature of "
                          "config/devices.toml")


def _positive(record, path, keys):
    found = record
    try:
        for key in keys:
            found = found[key]
    except (KeyError, IndexError, TypeError):
        raise ReportError(f"effort record {path} lacks {_label(keys)}") from None
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found) or found <= 0:
        raise ReportError(f"effort record {path}: {_label(keys)} is {found!r}, not a positive number")


def _label(keys):
    return "".join(f"[{key}]" if isinstance(key, int) else f".{key}" for key in keys).lstrip(".")


def check_figures(record, path):
    """Every delay, slew and load of the record a positive number, so that no fit meets a nan or a
    negative delay."""
    natural, driven = record["natural"], record["driven"]
    if not isinstance(natural, dict) or not isinstance(driven, list):
        raise ReportError(f"effort record {path} is garbled: natural is not an object or driven not a list")
    for h in natural:
        if not h.isdigit() or int(h) < 1:
            raise ReportError(f"effort record {path}: natural {h!r} is not a load count")
        for edge in EDGES:
            for name in FIGURES:
                _positive(record, path, ("natural", h, edge, name))
    for index in range(len(driven)):
        _positive(record, path, ("driven", index, "h"))
        for edge in EDGES:
            for name in FIGURES:
                _positive(record, path, ("driven", index, "edges", edge, name))
    for edge in EDGES:
        for name in ("h", "delay"):
            _positive(record, path, ("capacitor", edge, name))


def fit(by_temp, config, folder="the records"):
    taus, rows = {}, []
    for temp in sorted(by_temp):
        try:
            taus[temp], found = table.fit_temperature(by_temp[temp], config)
        except (KeyError, TypeError, ValueError) as problem:
            raise ReportError(f"effort records in {folder} at {temp:g} C cannot be fitted: {problem!r}") from None
        rows += [{**row, "temp": temp} for row in found]
    return taus, rows


# FIGURES

def temp_text(temp, unit=" C"):
    return f"{temp:g}{unit}" + (" (extrapolated)" if kit.is_extrapolated(temp) else "")


def points(rows):
    """Every held-out point of the chosen side states, with its row."""
    return [(row, point) for row in rows for point in row["held"]]


def worst(found):
    """The point with the largest error in %, then in seconds."""
    if not found:
        raise ReportError("no held-out points")
    return max(found, key=lambda item: (abs(item[1]["error_pct"]), abs(item[1]["error_s"])))


def over_limit(found, config):
    return [(row, point) for row, point in found
            if abs(point["error_pct"]) > config["limit_pct"] and abs(point["error_s"]) > config["floor_s"]]


def short(cell):
    return cell.split("__")[-1]


def cell_order(rows, config):
    order = {name: index for index, name in enumerate(config["cells"])}
    return sorted({row["cell"] for row in rows}, key=lambda name: (order.get(name, len(order)), name))


def arc_key(row):
    return (row["arc"], row["sense"], EDGES.index(row["edge"]))


# MARKDOWN

def _listed(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else items[0]


def _where(point, temp):
    return f"{point['point']}, {temp_text(temp)}"


def _method(config):
    training = _listed(str(h) for h in config["training_h"])
    held = _listed(str(h) for h in config["held_out_h"])
    return (
        "Every arc is simulated in a chain of the cell itself: two driver stages, the cell under test and "
        f"h copies of the cell as its load. We fit d = tau (g h + p) to the delays at h = {training}. "
        f"Tau is the mean slope of the {short(config['tau_cell'])} rise and fall lines at each temperature, "
        f"so its g averages to 1. The fit is then checked at h = {held}, which it did not see, and with a "
        f"capacitor of {config['effective_h']} effective Cin in place of the {config['effective_h']} load copies. "
        "The tables in models/effort hold every side state of an arc, and the effort benches judge each. "
        "Where an arc has several, this report shows for each output edge the one with the largest sum of "
        "training delays, which the tables mark as slowest. The error of a held-out point is (predicted - simulated) / simulated, and a "
        f"point is over the limit when it exceeds both {config['limit_pct']:g}% and "
        f"{config['floor_s'] * 1e12:g} ps (the [holdout] limits in config/effort.toml)."
    )


def _cell_section(cell, rows, records, temps, png):
    mine = sorted((row for row in rows if row["cell"] == cell), key=arc_key)
    lines = [f"## {cell}", ""]

    # g and p
    groups = {}
    for row in mine:
        groups.setdefault((row["arc"], row["sense"], row["edge"], row["side_state"]), {})[row["temp"]] = row
    head = " | ".join(temp_text(temp) for temp in temps)
    lines += ["Logical effort g and parasitic delay p, as g / p:", "",
              f"| arc | sense | edge | side state | {head} |",
              "| --- | --- | --- | --- |" + " ---: |" * len(temps)]
    for (arc, sense, edge, state), by_temp in groups.items():
        values = " | ".join(f"{by_temp[temp]['g']:.3f} / {by_temp[temp]['p']:.3f}" if temp in by_temp else ""
                            for temp in temps)
        lines.append(f"| {arc} | {sense} | {edge} | {state} | {values} |")
    lines.append("")

    # Cin and held-out errors
    lines += [f"Input capacitance at {REFERENCE_TEMP} C, on the input edge that gives the output edge, and the "
              "worst held-out point over every temperature:", "",
              "| arc | sense | edge | Cin eff (fF) | Cin full (fF) | worst error (%) | worst error (ps) | point |",
              "| --- | --- | --- | ---: | ---: | ---: | ---: | --- |"]
    arcs = {}
    for row in mine:
        arcs.setdefault((row["arc"], row["sense"], row["edge"]), []).append(row)
    for (arc, sense, edge), found in arcs.items():
        reference = [row for row in found if row["temp"] == REFERENCE_TEMP]
        if not reference:
            raise ReportError(f"{cell} {arc} {edge}: no record at {REFERENCE_TEMP} C")
        row, point = worst(points(found))
        lines.append(f"| {arc} | {sense} | {edge} | {reference[0]['cin_eff'] * 1e15:.3f} | {reference[0]['cin_full'] * 1e15:.3f} "
                     f"| {point['error_pct']:.2f} | {point['error_s'] * 1e12:.2f} | {_where(point, row['temp'])} |")
    lines.append("")

    # side states without records
    for arc in cells.load([cell])[cell]:
        held = {key[3] for key in records if key[:3] == (cell, arc.pin, arc.sense)}
        if not held:
            lines += [f"{arc.name} has no records.", ""]
            continue
        temps_by_missing = {}
        for temp in temps:
            found = {key[3] for key in records if key[:3] == (cell, arc.pin, arc.sense) and key[4] == temp}
            missing = tuple(text for text in map(cells.state_text, arc.states) if text not in found)
            if missing:
                temps_by_missing.setdefault(missing, []).append(f"{temp:g}")
        if temps_by_missing:
            lines += [f"Side states of {arc.name} without a record:", ""]
            for missing, found in temps_by_missing.items():
                named = "every one" if len(missing) == len(arc.states) else ", ".join(missing)
                lines.append(f"- {named} at {_listed(found)} C")
            if any(len(missing) < len(arc.states) for missing in temps_by_missing):
                lines += ["", "Where some are missing, the side state is the slowest of those with a record."]
            lines.append("")

    lines += [f"![LE lines of {short(cell)}]({png})", ""]
    return lines


def markdown(taus, rows, records, config, tag, source, pngs):
    temps = sorted(taus)
    found = points(rows)
    over = over_limit(found, config)
    lines = [
        f"<!-- generated by 'laveff report effort' (laveff.effort.report) from {source}; run {tag} -->",
        "# Logical effort of the cells",
        "",
        f"Run: {tag}.",
        "",
        _method(config),
        "",
        "## Tau",
        "",
        "| T (C) | tau (ps) |",
        "| --- | ---: |",
    ]
    lines += [f"| {temp_text(temp, unit='')} | {taus[temp] * 1e12:.3f} |" for temp in temps]
    lines.append("")
    for cell in cell_order(rows, config):
        lines += _cell_section(cell, rows, records, temps, pngs[cell])

    lines += ["## Held-out points", "",
              f"{len(over)} of {len(found)} held-out points are over the limit{':' if over else '.'}"]
    if over:
        lines.append("")
        for row, point in over:
            lines.append(f"- {short(row['cell'])} {row['arc']} {row['edge']}, side state {row['side_state']}, "
                         f"{_where(point, row['temp'])}: {point['error_pct']:.2f}% "
                         f"({point['error_s'] * 1e12:.2f} ps)")
    lines += ["", "The histograms hold every held-out point of the chosen side states.", "",
              f"![Held-out errors by cell]({pngs['by_cell']})", "",
              f"![Held-out errors by temperature]({pngs['by_temp']})", ""]
    return "\n".join(lines)


# PLOTS

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def _save(fig, path):
    # Quantized to 64 colours, which keeps each plot well under 60 kB
    from PIL import Image

    buffer = io.BytesIO()
    fig.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def lines_plot(cell, rows, records, config, path, tag):
    plt = _pyplot()
    temps = [temp for temp in PLOT_TEMPS if any(row["temp"] == temp for row in rows if row["cell"] == cell)]
    if not temps:
        raise ReportError(f"{cell}: no record at {' or '.join(f'{temp} C' for temp in PLOT_TEMPS)} to plot")
    fig, axes = plt.subplots(1, len(temps), figsize=FIGURE["figsize"], dpi=FIGURE["dpi"], sharey=True, squeeze=False)
    top = max(config["training_h"] + config["held_out_h"] + [config["effective_h"]])
    span = np.array([0.0, top + 1.0])
    for ax, temp in zip(axes[0], temps):
        mine = sorted((row for row in rows if row["cell"] == cell and row["temp"] == temp), key=arc_key)
        for number, row in enumerate(mine):
            colour = f"C{number % 10}"
            pin = row["arc"].split("->")[0]
            record = records[(cell, pin, row["sense"], row["side_state"], temp)]
            training = table.delays(record, row["edge"], config["training_h"])
            ax.plot(span, row["tau"] * (row["g"] * span + row["p"]) * 1e12, "-", color=colour, lw=1,
                    label=f"{row['arc']} {row['edge']}")
            ax.plot(list(training), np.array(list(training.values())) * 1e12, "o", color=colour, ms=4)
            for point in row["held"]:
                style = {"marker": "x", "ms": 6} if point["point"] == "capacitor" else \
                        {"marker": "o", "ms": 5, "mfc": "none"}
                ax.plot([point["h"]], [point["simulated"] * 1e12], ls="none", color=colour, **style)
        ax.set_title(temp_text(temp), fontsize=8)
        ax.set_xlabel("h", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("delay (ps)", fontsize=8)
    axes[0][0].legend(fontsize=6, loc="upper left")
    fig.suptitle(f"{short(cell)}: line fitted, training filled, h = "
                 f"{', '.join(str(h) for h in config['held_out_h'])} hollow, capacitor cross", fontsize=8)
    fig.text(0.01, 0.01, f"run {tag}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    _save(fig, path)
    plt.close(fig)


PERCENT = "held-out error, (predicted - simulated) / simulated (%)"
RATIO = "held-out error over its allowance, (predicted - simulated) / max(5% |d|, 2 ps)"


def histogram(groups, path, title, limit, tag, axis_label=PERCENT, limit_text=None):
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=FIGURE["figsize"], dpi=FIGURE["dpi"])
    values = [np.array(errors) for errors in groups.values()]
    everything = np.concatenate(values)
    reach = max(limit, float(np.max(np.abs(everything)))) * 1.1
    ax.hist(values, bins=np.linspace(-reach, reach, 31), stacked=True, label=list(groups))
    for side in (-1, 1):
        ax.axvline(side * limit, color="k", ls="--", lw=0.8)
    ax.set_xlabel(axis_label, fontsize=8)
    ax.set_ylabel("points", fontsize=8)
    ax.set_title(f"{title}, {len(everything)} points; dashed at {limit_text or f'the {limit:g}% limit'}", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.01, f"run {tag}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    _save(fig, path)
    plt.close(fig)


# SURFACES

def surface_errors(tables_folder, temps, thresholds, config):
    """Every held-out surface point of the surface cells, as (cell, temp, row, predicted, ratio)."""

    found = []
    for cell in surface.settings()["cells"]:
        for temp in temps:
            rows = [row for row in table.read(table.table_path(tables_folder, temp), thresholds) if row["cell"] == cell]
            by_key = {(row["arc"], row["sense"], row["edge"], row["side_state"]): row for row in rows}
            for key, mine in surface.load(tables_folder, cell, temp, thresholds, rows).items():
                for held in mine.held:
                    line = by_key[key]
                    predicted = surface.ramp_delay(line, mine, held["load"] / line["load_cin"], held["s"])
                    allowance = model.allowance(held["delay"], config["limit_pct"], config["floor_s"])
                    found.append((cell, temp, held, predicted, (predicted - held["delay"]) / allowance))
    if not found:
        raise ReportError(f"no held-out surface point in {tables_folder}")
    return found


def surface_section(found, temps, pngs):
    lines = ["## Slew surfaces", "",
             "Each surface cell has a residual table R(C, s) = d - tau (g h + p), h = C / Cin, for every arc, side state and edge, "
             "simulated with a straight ramp of 20-80% slew s into a capacitor of h load copies' effective Cin, on a "
             "grid that spans the kit's tt delay tables at 25 and 100 C. A ramp-driven delay is predicted as "
             "tau (g h + p) + R(C, s), bilinear in C and log s between grid lines. Each point below lies between grid "
             "lines in both axes and is judged by its error over max(5% of |d|, 2 ps); a ratio over 1 misses.", "",
             "| cell | " + " | ".join(temp_text(temp) for temp in temps) + " |",
             "| --- |" + " ---: |" * len(temps)]
    for cell in dict.fromkeys(item[0] for item in found):
        cells_text = []
        for temp in temps:
            mine = [item for item in found if item[0] == cell and item[1] == temp]
            worst = max(mine, key=lambda item: abs(item[4]))
            held = worst[2]
            cells_text.append(f"{abs(worst[4]):.2f} ({held['arc']} {held['edge']}, s {held['s'] * 1e9:.3g} ns, "
                              f"h {held['h']:.3g})")
        lines.append(f"| {short(cell)} | " + " | ".join(cells_text) + " |")
    lines += ["", "Worst |error| / allowance per cell and temperature, with its point.", ""]
    for cell in dict.fromkeys(item[0] for item in found):
        lines += [f"![Slew surface of {short(cell)}]({pngs['surface_' + short(cell)]})", ""]
    lines += [f"![Surface held-out errors by cell]({pngs['surface_by_cell']})", "",
              f"![Surface held-out errors by temperature]({pngs['surface_by_temp']})", ""]
    return lines


def surface_plot(cell, tables_folder, thresholds, temps, path, tag):
    """R(C, s) against s at every load line, the slowest side state of each arc and edge, at two temperatures."""

    plt = _pyplot()
    temps = [temp for temp in PLOT_TEMPS if temp in temps] or temps[:1]
    fig, axes = plt.subplots(len(temps), 2, figsize=FIGURE["figsize"], dpi=FIGURE["dpi"], sharex=True, squeeze=False)
    for line, temp in enumerate(temps):
        rows = [row for row in table.read(table.table_path(tables_folder, temp), thresholds) if row["cell"] == cell]
        found = surface.load(tables_folder, cell, temp, thresholds, rows)
        for column, edge in enumerate(EDGES):
            ax = axes[line][column]
            slowest = [row for row in rows if row["edge"] == edge and row["slowest"] == "yes"]
            for number, row in enumerate(slowest):
                grid = found[(row["arc"], row["sense"], edge, row["side_state"])].delay
                for index, _ in enumerate(grid.x[::3]):
                    ax.plot(grid.s * 1e9, grid.values[3 * index] * 1e12, "-", color=f"C{number % 10}", lw=0.8,
                            alpha=0.4 + 0.6 * index / max(1, len(grid.x[::3]) - 1),
                            label=row["arc"] if index == 0 else None)
            ax.set_xscale("log")
            ax.set_title(f"{edge}, {temp_text(temp)}", fontsize=7)
            ax.tick_params(labelsize=6)
            ax.grid(alpha=0.3)
        axes[line][0].set_ylabel("R (ps)", fontsize=7)
    for ax in axes[-1]:
        ax.set_xlabel("input slew s (ns), lines darker as h grows", fontsize=7)
    axes[0][0].legend(fontsize=6)
    fig.suptitle(f"{short(cell)}: residual over the LE line, slowest side state of each arc", fontsize=8)
    fig.text(0.01, 0.01, f"run {tag}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    _save(fig, path)
    plt.close(fig)


# KIT COMPARISON

KIT_CLIP_PCT = 50.0


def kit_errors(tables_folder, temps, thresholds):
    """kitref points of every cell at each temperature that the kit has a tt table of."""
    from laveff.effort import kitlib, kitref

    libraries = kitlib.libraries()
    found = {}
    for temp in [temp for temp in temps if temp in libraries]:
        for cell in surface.settings()["cells"]:
            found[(cell, temp)] = kitref.points(cell, temp, libraries[temp], tables_folder, thresholds)
    if not found:
        raise ReportError(f"no temperature of {temps} has a kit tt table")
    return found


def kit_section(found, pngs):
    from laveff.effort import kitref

    temps = sorted({temp for _, temp in found})
    lines = ["## Kit comparison", "",
             "Every index point of the kit's tt cell_rise and cell_fall tables (and rise_transition and "
             "fall_transition for slews) is predicted as tau (g h + p) + R(C, s) at the arc's slowest side "
             "state, with s from index_1 and C from index_2. The table gives the median |error| against the "
             "kit in %, which the kitref bench holds to 10% over all the surface cells together.", "",
             "| cell | " + " | ".join(f"delay {temp_text(t)} | slew {temp_text(t)}" for t in temps) + " |",
             "| --- |" + " ---: | ---: |" * len(temps)]
    cell_names = list(dict.fromkeys(cell for cell, _ in found))
    for cell in cell_names:
        texts = []
        for temp in temps:
            mine = found[(cell, temp)]
            texts += [f"{kitref.median(abs(p.error_pct) for p in mine if p.kind == kind):.1f}"
                      for kind in ("delay", "slew")]
        lines.append(f"| {short(cell)} | " + " | ".join(texts) + " |")
    texts = []
    for temp in temps:
        mine = [point for (_, t), points_ in found.items() if t == temp for point in points_]
        texts += [f"{kitref.median(abs(p.error_pct) for p in mine if p.kind == kind):.1f}" for kind in ("delay", "slew")]
    lines += [f"| all | " + " | ".join(texts) + " |", "",
              f"![Kit comparison by cell]({pngs['kit_by_cell']})", "",
              f"![Kit comparison by temperature]({pngs['kit_by_temp']})", ""]
    return lines


def kit_histograms(found, out_folder, pngs, tag):
    clip = lambda values: list(np.clip(values, -KIT_CLIP_PCT, KIT_CLIP_PCT))
    delays = {key: [p.error_pct for p in points_ if p.kind == "delay"] for key, points_ in found.items()}
    cell_names = list(dict.fromkeys(cell for cell, _ in found))
    temps = sorted({temp for _, temp in found})
    label = f"delay error against the kit, (predicted - kit) / kit (%), ends at +-{KIT_CLIP_PCT:g}% hold all beyond"
    histogram({short(cell): clip(sum((v for (c, _), v in delays.items() if c == cell), [])) for cell in cell_names},
              out_folder / pngs["kit_by_cell"], "Kit comparison by cell", 10.0, tag, label, "the 10% median bound")
    histogram({temp_text(temp): clip(sum((v for (_, t), v in delays.items() if t == temp), [])) for temp in temps},
              out_folder / pngs["kit_by_temp"], "Kit comparison by temperature", 10.0, tag, label,
              "the 10% median bound")


# TIMED PATHS

def path_results(tables_folder, thresholds, build):
    """The paths of config/paths.toml at the plot temperatures, on the committed extraction with the
    kit models. Every table and surface is read and every path predicted before the first deck."""
    from laveff import spice
    from laveff.effort import paths

    spec = paths.load()
    netlists = {cell: cells.netlist_path(cell) for cell in spec.cells}
    runs = {temp: paths.prepare(spec, tables_folder, temp, thresholds, netlists) for temp in PLOT_TEMPS}
    cache = spice.Cache(Path(build) / "cache")
    return [result for temp, mine in runs.items()
            for result in paths.simulate(mine, temp, Path(build) / "run", thresholds, cache=cache)]


def path_section(results, pngs):
    from laveff.effort import paths

    temps = sorted({result.temp for result in results})
    lines = ["## Timed paths", "",
             "The paths of config/paths.toml are simulated whole with the kit models on our extraction, one "
             "transient for each input edge, and predicted stage by stage. Each stage's input slew is the "
             "predicted output slew of the stage before, and its delay is tau (g h + p) + R(C, s) - R(C, s_nat(h)), "
             "with h the next pins' effective Cin over the stage's load Cin. The error is (predicted - simulated) "
             "/ simulated. The paths bench runs the same paths at every corner and holds the worst whole-path "
             "error to 10%.", "",
             "| path | input | stage | arc, output edge, side state | " +
             " | ".join(f"{temp_text(temp)} predicted (ps) | simulated (ps) | error (%)" for temp in temps) + " |",
             "| --- | --- | --- | --- |" + " ---: | ---: | ---: |" * len(temps)]
    by_key = {(result.name, result.edge, result.temp): result for result in results}
    for name, edge in dict.fromkeys((result.name, result.edge) for result in results):
        mine = [by_key[(name, edge, temp)] for temp in temps]
        for index, item in enumerate(mine[0].stages):
            stage = item.stage
            states = " / ".join(dict.fromkeys(cells.state_text(other.stages[index].stage.state) for other in mine))
            texts = [f"{other.stages[index].predicted.delay * 1e12:.2f} | {other.stages[index].simulated * 1e12:.2f} | "
                     f"{other.stages[index].error[0]:+.2f}" for other in mine]
            lines.append(f"| {name} | {edge} | {stage.number} | {paths.short(stage.arc.cell)} {stage.arc.name} "
                         f"{stage.output_edge}, {states} | " + " | ".join(texts) + " |")
        texts = [f"**{other.predicted * 1e12:.2f}** | **{other.simulated * 1e12:.2f}** | **{other.error[0]:+.2f}**"
                 for other in mine]
        lines.append(f"| {name} | {edge} | path | | " + " | ".join(texts) + " |")
    result = paths.worst_path(results)
    worst, item = paths.worst_stage(results)
    lines += ["", f"The worst path is {result.name} with a {result.edge} input at {temp_text(result.temp)} "
                  f"({result.error[0]:+.2f}%), and the worst stage is {paths.describe(worst, item)} at "
                  f"{temp_text(worst.temp)} ({item.error[0]:+.2f}%, {item.error[1] * 1e12:+.2f} ps).", "",
              f"![Stage errors by cell]({pngs['paths_by_cell']})", "",
              f"![Stage errors by temperature]({pngs['paths_by_temp']})", ""]
    return lines


def path_histograms(results, out_folder, pngs, tag):
    from laveff.effort import paths

    found = [(result.temp, item) for result in results for item in result.stages]
    label = "stage error, (predicted - simulated) / simulated (%)"
    names = list(dict.fromkeys(item.stage.arc.cell for _, item in found))
    histogram({paths.short(cell): [item.error[0] for _, item in found if item.stage.arc.cell == cell] for cell in names},
              out_folder / pngs["paths_by_cell"], "Path stage errors by cell", 10.0, tag, label, "the 10% path bound")
    histogram({temp_text(temp): [item.error[0] for t, item in found if t == temp]
               for temp in sorted({temp for temp, _ in found})},
              out_folder / pngs["paths_by_temp"], "Path stage errors by temperature", 10.0, tag, label,
              "the 10% path bound")


# REPORT

def write(records_folder, out_folder, tag, tables_folder=None, build=None):
    config = netlist.settings()
    by_temp, records = load(records_folder, config)
    taus, rows = fit(by_temp, config, records_folder)
    out_folder = Path(out_folder)
    images = out_folder / "effort"
    order = cell_order(rows, config)
    pngs = {**{cell: f"effort/lines_{short(cell)}.png" for cell in order},
            "by_cell": "effort/errors_by_cell.png", "by_temp": "effort/errors_by_temp.png"}
    source = Path(records_folder).resolve()
    source = source.relative_to(kit.ROOT) if source.is_relative_to(kit.ROOT) else source
    try:
        text = markdown(taus, rows, records, config, tag, source, pngs)
        images.mkdir(parents=True, exist_ok=True)
        for cell in order:
            lines_plot(cell, rows, records, config, out_folder / pngs[cell], tag)
    except ReportError as problem:
        raise ReportError(f"effort records in {records_folder}: {problem}") from None
    if tables_folder is not None:
        from laveff.effort import header as liberty_header

        thresholds = liberty_header.read()
        temps = sorted(taus)
        found = surface_errors(tables_folder, temps, thresholds, config)
        surface_cells = list(dict.fromkeys(item[0] for item in found))
        pngs.update({f"surface_{short(cell)}": f"effort/surface_{short(cell)}.png" for cell in surface_cells})
        pngs.update(surface_by_cell="effort/surface_errors_by_cell.png", surface_by_temp="effort/surface_errors_by_temp.png")
        text = text.rstrip("\n") + "\n\n" + "\n".join(surface_section(found, temps, pngs))
        for cell in surface_cells:
            surface_plot(cell, tables_folder, thresholds, temps, out_folder / pngs[f"surface_{short(cell)}"], tag)
        for key, title, groups in (
                ("surface_by_cell", "Surface held-out errors by cell",
                 {short(cell): [item[4] for item in found if item[0] == cell] for cell in surface_cells}),
                ("surface_by_temp", "Surface held-out errors by temperature",
                 {temp_text(temp): [item[4] for item in found if item[1] == temp] for temp in temps})):
            histogram(groups, out_folder / pngs[key], title, 1.0, tag, RATIO, "the bound of 1")
        kit_found = kit_errors(tables_folder, temps, thresholds)
        pngs.update(kit_by_cell="effort/kit_errors_by_cell.png", kit_by_temp="effort/kit_errors_by_temp.png")
        text = text.rstrip("\n") + "\n\n" + "\n".join(kit_section(kit_found, pngs))
        kit_histograms(kit_found, out_folder, pngs, tag)
        found_paths = path_results(tables_folder, thresholds, Path(build or Path(records_folder).parent.parent))
        pngs.update(paths_by_cell="effort/path_errors_by_cell.png", paths_by_temp="effort/path_errors_by_temp.png")
        text = text.rstrip("\n") + "\n\n" + "\n".join(path_section(found_paths, pngs))
        path_histograms(found_paths, out_folder, pngs, tag)
    found = points(rows)
    by_cell = {short(cell): [point["error_pct"] for row, point in found if row["cell"] == cell] for cell in order}
    by_temp_errors = {temp_text(temp): [point["error_pct"] for row, point in found if row["temp"] == temp]
                      for temp in sorted(taus)}
    histogram(by_cell, out_folder / pngs["by_cell"], "Held-out errors by cell", config["limit_pct"], tag)
    histogram(by_temp_errors, out_folder / pngs["by_temp"], "Held-out errors by temperature", config["limit_pct"], tag)

    report = out_folder / "effort.md"
    report.write_text(text)
    return [report] + [out_folder / name for name in pngs.values()]
