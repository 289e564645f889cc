from pathlib import Path

from laveff import kit, spice
from laveff.effort import cells, chain, header as liberty_header, model, netlist, table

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


def run(cell, table_folder, netlist_path, header_path, temp, workdir, prefix="", required=()):
    """Simulate the held-out points of every arc and edge of the cell and print the figures.
    The table must hold every row of the cell and of each required cell."""
    config = netlist.settings()
    thresholds = liberty_header.read()
    vdd = kit.devices()["vdd"]
    path = table.table_path(table_folder, temp)
    rows = table.read(path, thresholds, required=list(dict.fromkeys([cell, *required])))
    everything = []
    for (arc, state), mine in groups(rows, cell, path).items():
        own = netlist.settings(cell, arc.pin)
        chains = held_out_chains(mine, own)
        deck = netlist.chain_deck(arc, state, temp, chains, netlist_path, header_path, own, title="effort held-out")
        result = spice.run_deck(deck, Path(workdir))
        where = f"deck {deck.name}"
        measured = {c.tag: chain.measure_chain(result.tables["waves.txt"], c, arc, vdd, thresholds, own, where)
                    for c in chains}
        found = points(mine, measured, config)
        for row in mine:
            pairs = [(predicted, simulated) for item, _, predicted, simulated in found if item is row]
            errors = [model.error(predicted, simulated) for predicted, simulated in pairs]
            name = f"{prefix}{arc.pin.lower()}_{arc.sense[:3]}_{netlist.state_tag(state)}_{row['edge']}"
            marked = ", the arc's slowest" if row["slowest"] == "yes" else ""
            print(f"# {cell} {row['arc']} {row['sense']} {row['edge']}: side state {row['side_state']}{marked}")
            print(f"{name}_worst_pct = {max(abs(pct) for pct, _ in errors):.6g}")
            print(f"{name}_worst_ps = {max(abs(seconds) for _, seconds in errors) * 1e12:.6g}", flush=True)
        everything += [(predicted, simulated) for _, _, predicted, simulated in found]
    excess, _ = model.holdout_excess(everything, config["floor_s"])
    print(f"{prefix}holdout_excess = {excess:.6g}", flush=True)
    return excess
