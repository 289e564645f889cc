import json
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from laveff import kit, report, spice
from laveff.effort import cells, chain, header as liberty_header, netlist, table

MODELS = kit.ROOT / "models" / "effort"


def record_path(build, arc, state, temp):
    return Path(build) / "effort" / "records" / f"{netlist.deck_name('arc', arc, state, temp)}.json"


def _job(args):
    arc, state, temp, netlist_path, build, use_cache = args
    thresholds = liberty_header.read()
    cache = spice.Cache(Path(build) / "cache") if use_cache else None
    record = chain.run_state(arc, state, temp, netlist_path, Path(build) / "run", thresholds, cache=cache)
    path = record_path(build, arc, state, temp)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + f".{os.getpid()}.partial")
    partial.write_text(json.dumps(record, indent=1) + "\n")
    os.replace(partial, path)
    return arc.cell, arc.name, cells.state_text(state), temp, str(path)


def tasks_of(cell_names, temps, build, use_cache):
    arcs = cells.load(cell_names)
    tasks = []
    for cell in cell_names:
        path = cells.netlist_path(cell)
        for arc in arcs[cell]:
            for state in arc.states:
                for temp in temps:
                    tasks.append((arc, state, temp, str(path), str(build), use_cache))
    return tasks


def build(cell_names=None, temps=None, build_folder="build", out=MODELS, jobs=None, use_cache=True, generator=None):
    """Effort tables at each temperature. Cells not named keep their rows; tau then comes
    from the table's own tau cell rows, which must be there."""
    config = netlist.settings()
    cell_names = cell_names or config["cells"]
    temps = temps or kit.temperatures()
    header = liberty_header.read()
    tasks = tasks_of(cell_names, temps, build_folder, use_cache)
    workers = min(jobs or os.cpu_count() or 1, len(tasks))
    print(f"effort: {len(tasks)} arc states x temperatures, {workers} workers", flush=True)
    records = {temp: [] for temp in temps}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for cell, arc, state, temp, path in pool.map(_job, tasks):
            print(f"effort {cell} {arc} [{state}] {temp} C -> {path}", flush=True)
            records[temp].append(json.loads(Path(path).read_text()))

    generator = generator or f"laveff effort, run {report.run_tag()}"
    written = []
    for temp in temps:
        path = table.table_path(out, temp)
        kept_cells = set(config["cells"]) - set(cell_names)
        existing = table.read(path, header) if path.is_file() and kept_cells else []
        others = [row for row in existing if row["cell"] not in cell_names]
        if config["tau_cell"] in cell_names:
            tau, chosen = table.fit_temperature(records[temp], config)
        else:
            taus = {row["tau"] for row in existing if row["cell"] == config["tau_cell"]}
            if len(taus) != 1:
                raise table.TableError(f"{path}: no single tau from {config['tau_cell']} rows, so "
                                       f"{', '.join(cell_names)} cannot be fitted alone")
            tau, chosen = table.fit_temperature(records[temp], config, tau=taus.pop())
        rows = table.every_state(chosen)
        order = {name: index for index, name in enumerate(config["cells"])}
        merged = sorted(rows + others, key=lambda row: (order.get(row["cell"], len(order)), row["cell"],
                                                         row["arc"], row["sense"], row["edge"], row["side_state"]))
        written.append(table.write(merged, path, header, generator))
        print(f"effort {kit.temp_label(temp)}: tau {tau * 1e12:.3f} ps -> {path}", flush=True)
    return written
