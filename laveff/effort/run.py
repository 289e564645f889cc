import fcntl
import json
import os
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from laveff import kit, report, spice
from laveff.effort import cells, chain, header as liberty_header, netlist, surface, table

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


def _surface_job(args):
    """Every grid and held-out point of one arc state of a cell at one temperature."""
    cell, arc, state, temp, netlist_path, build, use_cache = args
    thresholds = liberty_header.read()
    config = surface.settings()
    slews, loads = surface.grid_axes(cell, config)
    points = [point for point in surface.points_of(cells.load([cell])[cell], slews, loads)
              if point.arc == arc and point.state == state]
    deck = surface.surface_deck(cell, points, temp, netlist_path, thresholds, config)
    cache = spice.Cache(Path(build) / "cache") if use_cache else None
    result = spice.run_deck(deck, Path(build) / "run", cache)
    return cell, temp, points, surface.measured(result, points, thresholds, config, f"deck {deck.name}")


# INPUT CHECKS
# everything that can be checked is checked before the first deck, because one arc state takes minutes

def checked_temps(temps):
    known = kit.temperatures()
    found = []
    for temp in temps or known:
        if temp not in known:
            raise kit.KitError(f"temperature {temp} C is not one of the configured temperatures "
                               f"{', '.join(f'{t:g}' for t in known)} C (config/devices.toml)")
        if temp not in found:
            found.append(temp)
    return found


def compare_netlists(cell_names, workdir):
    """netgen on each cell's committed netlist against the kit's schematic, as 'laveff extract --check'."""
    from laveff import layout

    hint = "; --no-netlist-check characterises a netlist that is meant to differ from the kit's schematic"
    try:
        results = layout.check(cell_names, workdir, cells.EXTRACTED)
    except layout.LayoutError as problem:
        raise layout.LayoutError(f"{problem}{hint}") from None
    for result in results:
        if not result.passed:
            raise layout.LayoutError(f"{cells.EXTRACTED / (result.cell + '.spice')} differs from the kit's schematic: "
                                     f"{'; '.join(result.problems)}{hint}")


def table_tau(path, header, tau_cell, cell_names):
    """tau of the rows that a table already holds, for a build that leaves the tau cell out."""
    ways = (f"add --cell {tau_cell} to this run, or write into a table folder (--out) whose tables "
            f"already hold its rows")
    if not Path(path).is_file():
        raise table.TableError(f"{', '.join(cell_names)} need tau from {tau_cell} rows, and {path} does not exist: {ways}")
    rows = table.read(path, header)
    taus = {row["tau"] for row in rows if row["cell"] == tau_cell}
    if len(taus) != 1:
        said = "no" if not taus else f"{len(taus)} different"
        raise table.TableError(f"{path} holds {said} tau of {tau_cell} rows, so {', '.join(cell_names)} "
                               f"cannot be fitted alone: {ways}")
    return taus.pop()


@contextmanager
def locked(folder):
    """Whole-folder lock over read, merge and write, so that two builds on one table folder
    never write back rows that the other has just replaced."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    handle = os.open(folder, os.O_RDONLY)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield
    finally:
        os.close(handle)


# BUILD

def simulate(cell_names, temps, build_folder, jobs, use_cache, config):
    tasks = tasks_of(cell_names, temps, build_folder, use_cache)
    workers = min(jobs or os.cpu_count() or 1, len(tasks))
    print(f"effort: {len(tasks)} arc states x temperatures, {workers} workers", flush=True)
    records = {temp: [] for temp in temps}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for cell, arc, state, temp, path in pool.map(_job, tasks):
            print(f"effort {cell} {arc} [{state}] {temp} C: pin-cap and chain decks done -> {path}", flush=True)
            records[temp].append(table.check_record(json.loads(Path(path).read_text()), path, config))
    return records


def merge(records, cell_names, temp, out, header, config, generator):
    """Rows of the built cells at one temperature, with every other cell's rows kept as read."""
    path = table.table_path(out, temp)
    with locked(out):
        existing = table.read(path, header) if path.is_file() else []
        others = [row for row in existing if row["cell"] not in cell_names]
        kept = list(dict.fromkeys(row["cell"] for row in others))
        print(f"effort {kit.temp_label(temp)}: kept as read from {path}: {', '.join(kept) or 'no cell'}", flush=True)
        if config["tau_cell"] in cell_names:
            tau, chosen = table.fit_temperature(records, config)
        else:
            tau = table_tau(path, header, config["tau_cell"], cell_names)
            tau, chosen = table.fit_temperature(records, config, tau=tau)
        rows = table.every_state(chosen)
        order = {name: index for index, name in enumerate(config["cells"])}
        merged = sorted(rows + others, key=lambda row: (order.get(row["cell"], len(order)), row["cell"],
                                                         row["arc"], row["sense"], row["edge"], row["side_state"]))
        table.write(merged, path, header, generator)
    print(f"effort {kit.temp_label(temp)}: tau {tau * 1e12:.3f} ps -> {path}", flush=True)
    return path


def build(cell_names=None, temps=None, build_folder="build", out=MODELS, jobs=None, use_cache=True, generator=None,
          check_netlists=True, surfaces=True):
    """Effort tables at each temperature, then the slew surfaces of the cells that config/effort.toml
    gives them. Every row and surface of a cell not named is kept as read; tau then comes from the
    table's own tau cell rows, which must be there."""
    config = netlist.settings()
    cell_names = list(dict.fromkeys(cell_names or config["cells"]))
    temps = checked_temps(temps)
    header = liberty_header.read()
    for cell, arcs in cells.load(cell_names).items():
        cells.check_ports(arcs, cells.netlist_path(cell))
    if check_netlists:
        compare_netlists(cell_names, Path(build_folder) / "extract")
    if config["tau_cell"] not in cell_names:
        for temp in temps:
            table_tau(table.table_path(out, temp), header, config["tau_cell"], cell_names)

    records = simulate(cell_names, temps, build_folder, jobs, use_cache, config)
    generator = generator or f"laveff effort, run {report.run_tag()}"
    written = [merge(records[temp], cell_names, temp, out, header, config, generator) for temp in temps]
    if surfaces:
        written += build_surfaces([cell for cell in cell_names if cell in surface.settings()["cells"]], temps,
                                  build_folder, out, jobs, use_cache, generator)
    return written


def surfaces_only(cell_names, temps, build_folder="build", out=MODELS, jobs=None, use_cache=True, generator=None):
    """Slew surfaces against the table rows as they stand; every named cell must be a surface cell
    and have its rows in each table."""
    config = netlist.settings()
    known = surface.settings()["cells"]
    cell_names = list(dict.fromkeys(cell_names or known))
    others = [cell for cell in cell_names if cell not in known]
    if others:
        raise surface.SurfaceError(f"{others[0]} is not a surface cell of config/effort.toml [surface]")
    temps = checked_temps(temps)
    header = liberty_header.read()
    for temp in temps:
        table.read(table.table_path(out, temp), header, required=list(dict.fromkeys([config["tau_cell"], *cell_names])))
    generator = generator or f"laveff effort, run {report.run_tag()}"
    return build_surfaces(cell_names, temps, build_folder, out, jobs, use_cache, generator)


def check_surface_points(cell, temp, points, found):
    """Every arc state of the cell, its full count of points and both edges of each, before a file is written."""
    expected = {key: [point.tag for point in mine] for key, mine in surface.points_by_state(cell).items()}
    got = {}
    for point in points:
        got.setdefault((point.arc.name, point.arc.sense, cells.state_text(point.state)), []).append(point.tag)
    for key, tags in expected.items():
        if got.get(key) != tags:
            raise surface.SurfaceError(f"{cell} {temp} C: {' '.join(key)} has {len(got.get(key, []))} of "
                                       f"{len(tags)} surface points; no surface file is written")
    for point in points:
        if len(found.get(point.tag, {})) != 2:
            raise surface.SurfaceError(f"{cell} {temp} C: {point.tag} lacks an output edge; no surface file is written")


def build_surfaces(cell_names, temps, build_folder, out, jobs, use_cache, generator):
    """Slew surfaces of the cells at each temperature, one deck an arc state, from the rows now in the
    tables. A cell's file is written once all its decks at that temperature are in."""
    arcs = cells.load(cell_names) if cell_names else {}
    tasks = [(cell, arc, state, temp, str(cells.netlist_path(cell)), str(build_folder), use_cache)
             for cell in cell_names for temp in temps for arc in arcs[cell] for state in arc.states]
    if not tasks:
        return []
    left = {}
    for cell, _, _, temp, *_ in tasks:
        left[(cell, temp)] = left.get((cell, temp), 0) + 1
    workers = min(jobs or os.cpu_count() or 1, len(tasks))
    print(f"effort: {len(left)} slew surfaces in {len(tasks)} decks, {workers} workers", flush=True)
    header = liberty_header.read()
    points, found, written = {}, {}, []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for cell, temp, mine, measured in pool.map(_surface_job, tasks):
            key = (cell, temp)
            points.setdefault(key, []).extend(mine)
            found.setdefault(key, {}).update(measured)
            left[key] -= 1
            print(f"effort surface {cell} {temp} C: deck done, {left[key]} to go", flush=True)
            if left[key]:
                continue
            ordered = sorted(points[key], key=lambda point: int(point.tag[1:]))
            check_surface_points(cell, temp, ordered, found[key])
            rows = [row for row in table.read(table.table_path(out, temp), header) if row["cell"] == cell]
            path = surface.write(surface.rows_of(ordered, found[key], rows), surface.surface_path(out, cell, temp),
                                 header, generator)
            print(f"effort surface {cell} {temp} C, {len(ordered)} points -> {path}", flush=True)
            written.append(str(path))
    return written
