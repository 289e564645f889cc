from dataclasses import dataclass
from pathlib import Path

from laveff import kit, spice
from laveff.effort import cells, chain, header as liberty_header, model, netlist, surface, table

PREFIX = "sky130_fd_sc_hd__"


def groups(rows, cell, where="the effort table"):
    """Rows of one cell by (arc, side state): one deck each."""
    arcs = cells.load([cell])[cell]
    found = {}
    for row in rows:
        if row["cell"] != cell:
            continue
        pin = row["arc"].split("->")[0]
        matches = [arc for arc in arcs if arc.pin == pin and arc.sense == row["sense"]]
        if len(matches) != 1:
            raise table.TableError(f"{where}: {cell} arc {row['arc']} {row['sense']} is not in config/cells.toml")
        state = cells.parse_state(row["side_state"], f"{cell} {row['arc']}")
        if state not in matches[0].states:
            raise table.TableError(f"{where}: {cell} {row['arc']} side state {row['side_state']} does not sensitise it")
        found.setdefault((matches[0], state), []).append(row)
    if not found:
        raise table.TableError(f"no row of {cell} in {where}")
    return found


def held_out_chains(rows, config):
    h = config["effective_h"]
    chains = [netlist.natural(value) for value in config["held_out_h"]]
    chains += [netlist.capacitor(h, h * row["load_cin"], row["edge"]) for row in rows]
    return chains


def points(rows, measured, config):
    """(label, predicted, simulated) of every held-out point of the rows."""
    found = []
    for row in rows:
        edge = row["edge"]
        for h in config["held_out_h"]:
            simulated = measured[netlist.natural(h).tag][edge].delay
            found.append((row, f"h={h}", model.predict(row["g"], row["p"], row["tau"], h), simulated))
        simulated = measured[f"cap{edge}"][edge].delay
        found.append((row, "capacitor", model.predict(row["g"], row["p"], row["tau"], config["effective_h"]), simulated))
    return found


def row_name(prefix, arc, state, edge):
    return f"{prefix}{arc.pin.lower()}_{arc.sense[:3]}_{netlist.state_tag(state)}_{edge}"


def surface_points(cell, found):
    """The held-out points of a cell's surfaces, one instance for both edges of each."""
    arcs = {(arc.name, arc.sense): arc for arc in cells.load([cell])[cell]}
    points, seen = [], set()
    for (arc_name, sense, _, side_state), mine in found.items():
        arc = arcs[(arc_name, sense)]
        state = cells.parse_state(side_state, f"{cell} {arc_name}")
        for row in mine.held:
            key = (arc_name, sense, side_state, row["s"], row["load"])
            if key not in seen:
                seen.add(key)
                points.append(surface.Point(f"p{len(points)}", arc, state, row["s"], row["load"], "held_out"))
    if not points:
        raise table.TableError(f"{cell}: its surfaces hold no held-out point")
    return points


@dataclass
class Bench:
    """Every input of one effort bench on one table set, read and checked, and its decks written."""
    cell: str
    temp: int
    prefix: str
    workdir: Path
    thresholds: object
    chains: list              # (arc, state, table rows, chains, settings, deck)
    surfaces: dict            # {(arc, sense, edge, side state): Surface}; empty without surfaces
    mismatch: tuple           # (worst, file row) of the surface file, or None
    surface_decks: list       # (points, deck)
    by_key: dict              # the cell's table rows by (arc, sense, edge, side state)


def surface_decks(cell, found, netlist_path, header_path, temp, thresholds):
    """One deck of held-out points between the surface's grid lines per arc state, both edges each."""
    config = surface.settings(held_out=True)
    groups = {}
    for point in surface_points(cell, found):
        groups.setdefault((point.arc, point.state), []).append(point)
    return [(mine, surface.surface_deck(cell, mine, temp, netlist_path, thresholds, config, header_path,
                                        title="effort surface held-out"))
            for mine in groups.values()]


def prepare(cell, table_folder, netlist_path, header_path, temp, workdir, prefix="", required=(), surfaces=False):
    """Read and check the table, the netlist's ports and with surfaces the cell's surface file, and
    write every deck. The table must hold every row of the cell and of each required cell."""
    thresholds = liberty_header.read()
    path = table.table_path(table_folder, temp)
    rows = table.read(path, thresholds, required=list(dict.fromkeys([cell, *required])))
    cells.check_ports(cells.load([cell])[cell], netlist_path)
    chains = []
    for (arc, state), mine in groups(rows, cell, path).items():
        own = netlist.settings(cell, arc.pin, held_out=True)
        held = held_out_chains(mine, own)
        deck = netlist.chain_deck(arc, state, temp, held, netlist_path, header_path, own, title="effort held-out")
        chains.append((arc, state, mine, held, own, deck))
    found, worst, decks = {}, None, []
    if surfaces:
        found = surface.load(table_folder, cell, temp, thresholds, rows, check=False)
        worst = surface.worst_mismatch(table_folder, cell, temp, thresholds, rows)
        decks = surface_decks(cell, found, netlist_path, header_path, temp, thresholds)
    by_key = {(row["arc"], row["sense"], row["edge"], row["side_state"]): row for row in rows if row["cell"] == cell}
    return Bench(cell, temp, prefix, Path(workdir), thresholds, chains, found, worst, decks, by_key)


def surface_run(bench):
    """Ramp-driven held-out points between the surface's grid lines: (label, predicted, simulated) pairs."""
    config = surface.settings(held_out=True)
    measured = {}
    for mine, deck in bench.surface_decks:
        result = spice.run_deck(deck, bench.workdir)
        measured.update(surface.measured(result, mine, bench.thresholds, config, f"deck {deck.name}"))
    pairs = {}
    for mine, _ in bench.surface_decks:
        for point in mine:
            for edge, (delay, _) in measured[point.tag].items():
                key = (point.arc.name, point.arc.sense, edge, cells.state_text(point.state))
                row = bench.by_key[key]
                h = point.load / row["load_cin"]
                label = f"s {point.s * 1e9:.4g} ns, h {h:.4g}"
                pairs.setdefault((point.arc, point.state, edge), []).append(
                    (label, surface.ramp_delay(row, bench.surfaces[key], h, point.s), delay))
    return pairs


def run(cell, table_folder, netlist_path, header_path, temp, workdir, prefix="", required=(), surfaces=False):
    """Simulate the held-out points of every arc and edge of the cell, and with surfaces the held-out
    points of its slew surfaces, and print the figures. Every input is read before the first deck."""
    return measure(prepare(cell, table_folder, netlist_path, header_path, temp, workdir, prefix, required, surfaces))


def measure(bench):
    config = netlist.settings()
    vdd = kit.devices()["vdd"]
    cell, prefix, thresholds = bench.cell, bench.prefix, bench.thresholds
    limits = (config["limit_pct"], config["floor_s"])
    chained, everything = [], []
    for arc, state, mine, chains, own, deck in bench.chains:
        result = spice.run_deck(deck, bench.workdir)
        where = f"deck {deck.name}"
        measured = {c.tag: chain.measure_chain(result.tables["waves.txt"], c, arc, vdd, thresholds, own, where)
                    for c in chains}
        found = points(mine, measured, config)
        for row in mine:
            pairs = [(predicted, simulated) for item, _, predicted, simulated in found if item is row]
            errors = [model.error(predicted, simulated) for predicted, simulated in pairs]
            name = row_name(prefix, arc, state, row["edge"])
            marked = ", the arc's slowest" if row["slowest"] == "yes" else ""
            print(f"# {cell} {row['arc']} {row['sense']} {row['edge']}: side state {row['side_state']}{marked}")
            print(f"{name}_worst_pct = {max(abs(pct) for pct, _ in errors):.6g}")
            print(f"{name}_worst_ps = {max(abs(seconds) for _, seconds in errors) * 1e12:.6g}")
            print(f"{name}_worst_ratio = {model.holdout_ratio(pairs, *limits)[0]:.6g}", flush=True)
        chained += [(predicted, simulated) for _, _, predicted, simulated in found]
    everything += chained

    if bench.mismatch is not None:
        # a surface built against another line than the table's still gives its figures, and fails here
        worst, row = bench.mismatch
        print(f"# {cell} surface against the table: worst at {row['arc']} {row['edge']} {row['side_state']}, "
              f"s {row['s'] * 1e9:.4g} ns, h {row['h']:.4g}")
        print(f"{prefix}surface_mismatch = {worst:.6g}", flush=True)
        for (arc, state, edge), found in surface_run(bench).items():
            ratio, worst = model.holdout_ratio([(predicted, simulated) for _, predicted, simulated in found], *limits)
            label, predicted, simulated = found[worst]
            print(f"# {cell} {arc.name} {edge} surface, side state {cells.state_text(state)}: worst at {label}, "
                  f"{predicted * 1e12:.2f} ps predicted, {simulated * 1e12:.2f} ps simulated")
            print(f"{row_name(prefix, arc, state, edge)}_surface_worst_ratio = {ratio:.6g}", flush=True)
            everything += [(predicted, simulated) for _, predicted, simulated in found]

    excess, _ = model.holdout_excess(chained, config["floor_s"])
    ratio, _ = model.holdout_ratio(everything, *limits)
    print(f"{prefix}holdout_excess = {excess:.6g}")
    print(f"{prefix}holdout_ratio = {ratio:.6g}", flush=True)
    return ratio
