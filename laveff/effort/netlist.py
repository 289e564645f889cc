import re
from dataclasses import dataclass
from pathlib import Path

from laveff import kit, spice, sweep
from laveff.effort import cells

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
NUMDGT = 10


TRANSIENT_KEYS = ("step", "max_step", "trtol", "chgtol")   # a deck family may set its own


def family(config, table, name, where):
    """The transient keys of a deck family's own table under table, over those of table."""
    own = config.get(table, {}).get(name, {})
    if not isinstance(own, dict):
        raise kit.KitError(f"configuration config/{where}: {table}.{name} must be a table")
    unknown = sorted(set(own) - set(TRANSIENT_KEYS))
    if unknown:
        raise kit.KitError(f"configuration config/{where}: {table}.{name}.{unknown[0]} is not a transient key")
    return {key: float(kit.entry(where, own, key)) for key in own}


def settings(cell=None, pin=None, held_out=False):
    """The effort configuration; with a cell and its input pin, the arc's own ramp and transient
    where config/effort.toml [windows] gives them; held_out for the held-out chain decks of the
    effort benches, whose transient keys [transient.held_out] may set apart."""
    config = kit.load_config("effort.toml")
    where = "effort.toml"
    found = {
        "cells": kit.entry(where, config, "cells", kind=list),
        "sample_cells": kit.entry(where, config, "sample_cells", kind=list),
        "sample_temps": kit.entry(where, config, "sample_temps", kind=list),
        "tau_cell": kit.entry(where, config, "tau_cell", kind=str),
        "training_h": kit.entry(where, config, "training_h", kind=list),
        "held_out_h": kit.entry(where, config, "held_out_h", kind=list),
        "driver_fanouts": kit.entry(where, config, "driver_fanouts", kind=list),
        "effective_h": kit.entry(where, config, "effective_h", kind=int),
        "limit_pct": kit.entry(where, config, "holdout", "limit_pct"),
        "floor_s": kit.entry(where, config, "holdout", "floor_s"),
        "settled_pct": kit.entry(where, config, "transient", "settled_pct"),
    }
    for key in ("rise_start", "fall_start", "edge"):
        found[key] = float(kit.entry(where, config, "ramp", key))
    for key in ("stop", *TRANSIENT_KEYS):
        found[key] = float(kit.entry(where, config, "transient", key))
    if held_out:
        found.update(family(config, "transient", "held_out", where))
    own = config.get("windows", {}).get(cell, {}).get(pin, {}) if cell and pin else {}
    for key in own:
        if key not in ("rise_start", "fall_start", "edge", "stop"):
            raise kit.KitError(f"configuration config/{where}: windows.{cell}.{pin}.{key} is not a ramp or stop time")
        found[key] = float(kit.entry(where, own, key))
    for key in ("training_h", "held_out_h", "driver_fanouts"):
        values = found[key]
        if not values or not all(isinstance(v, int) and not isinstance(v, bool) and v >= 1 for v in values):
            raise kit.KitError(f"configuration config/{where}: key {key} must list whole numbers of at least 1")
    if set(found["training_h"]) & set(found["held_out_h"]):
        raise kit.KitError(f"configuration config/{where}: an h is both training and held out")
    if not found["rise_start"] + found["edge"] < found["fall_start"] < found["stop"] - found["edge"]:
        raise kit.KitError(f"configuration config/{where}: the ramp does not fit in the transient")
    return found


# CHAINS

@dataclass(frozen=True)
class Chain:
    tag: str
    h: int               # load copies at the device under test, or the h that a capacitor stands for
    fanout: int          # fanout of the two driver stages
    cap: float = None    # farads; a plain capacitor in place of the h copies

    @property
    def nets(self):
        return {"input": f"{self.tag}_n2", "output": f"{self.tag}_n3", "sensor": f"vsense_{self.tag}"}


def natural(h):
    return Chain(f"h{h}", h, h)


def driven(h, fanout):
    return Chain(f"h{h}f{fanout}", h, fanout)


def capacitor(h, farads, edge):
    return Chain(f"cap{edge}", h, h, farads)


def instance(name, cell, ports, arc, state, input_net, output_net):
    levels = dict(state)
    nets = []
    for port in ports:
        if port == arc.pin:
            nets.append(input_net)
        elif port == arc.output:
            nets.append(output_net)
        elif port in SUPPLY:
            nets.append(SUPPLY[port])
        elif port in levels:
            nets.append("vdd" if levels[port] else "0")
        else:
            raise cells.CellError(f"{cell}: port {port} has no net in arc {arc.name}, state {cells.state_text(state)}")
    return f"x{name} {' '.join(nets)} {cell}"


def chain_lines(chain, ports, arc, state):
    """Two driver stages at the chain's fanout, then the device under test with its load.
    A load copy drives one more copy, and so does each extra copy on the second driver,
    so every input sees a loaded gate; the first driver's extra copies drive nothing."""
    tag, cell = chain.tag, arc.cell
    load = f"{chain.cap:.6g} F capacitor" if chain.cap else f"{chain.h} copies"
    lines = [f"* {tag}: drivers at fanout {chain.fanout}, {load}"]

    def add(name, input_net, output_net):
        lines.append(instance(f"{tag}_{name}", cell, ports, arc, state, input_net, output_net))

    add("s1", "in", f"{tag}_n1")
    for index in range(chain.fanout - 1):
        add(f"s1x{index}", f"{tag}_n1", f"{tag}_o1x{index}")
    add("s2", f"{tag}_n1", f"{tag}_n2")
    for index in range(chain.fanout - 1):
        add(f"s2x{index}", f"{tag}_n2", f"{tag}_o2x{index}")
        add(f"s2y{index}", f"{tag}_o2x{index}", f"{tag}_o2y{index}")
    add("dut", f"{tag}_n2", f"{tag}_n3")
    lines.append(f"vsense_{tag} {tag}_n3 {tag}_n3l 0")
    if chain.cap:
        lines.append(f"c{tag}_load {tag}_n3l 0 {chain.cap:.6g}")
    else:
        for index in range(chain.h):
            add(f"l{index}", f"{tag}_n3l", f"{tag}_o3l{index}")
            add(f"m{index}", f"{tag}_o3l{index}", f"{tag}_o3m{index}")
    return lines


def probes(chain):
    nets = chain.nets
    return [f"v({nets['input']})", f"v({nets['output']})", f"i({nets['sensor']})"]


def tag_of(text):
    return re.sub(r"[^a-z0-9]+", "", text.lower())


def state_tag(state):
    return "".join(f"{pin.lower()}{level}" for pin, level in state) or "none"


# DECKS

def _common(arc, state, temp, netlist, header, config):
    vdd = kit.devices()["vdd"]
    return {
        "cell": arc.cell,
        "arc": f"{arc.name} {arc.sense}",
        "state": cells.state_text(state),
        "temp": temp,
        "models": sweep.models_lines(temp, header),
        "netlist": Path(netlist).resolve(),
        "vdd": f"{vdd:g}",
        "rise_start": f"{config['rise_start']:.6g}",
        "rise_end": f"{config['rise_start'] + config['edge']:.6g}",
        "fall_start": f"{config['fall_start']:.6g}",
        "fall_end": f"{config['fall_start'] + config['edge']:.6g}",
        "step": f"{config['step']:.6g}",
        "stop": f"{config['stop']:.6g}",
        "max_step": f"{config['max_step']:.6g}",
        "trtol": f"{config['trtol']:.6g}",
        "chgtol": f"{config['chgtol']:.6g}",
        "numdgt": NUMDGT,
    }


def deck_options(temp, header, config):
    options = {"numdgt": NUMDGT, "trtol": config["trtol"], "chgtol": config["chgtol"]}
    if not header:
        options["temp"] = temp + sweep.KELVIN
    return options


def deck_name(kind, arc, state, temp):
    return f"{kind}_{arc.cell.split('__')[-1]}_{arc.pin.lower()}_{arc.sense[:3]}_{state_tag(state)}_{kit.temp_label(temp)}"


def chain_deck(arc, state, temp, chains, netlist, header=None, config=None, title="effort chain"):
    config = config or settings(arc.cell, arc.pin)
    ports = cells.ports(Path(netlist).read_text(), arc.cell)
    tags = [chain.tag for chain in chains]
    if len(set(tags)) != len(tags):
        raise cells.CellError(f"chain names repeat: {tags}")
    lines, wanted = [], []
    for chain in chains:
        lines += chain_lines(chain, ports, arc, state) + [""]
        wanted += probes(chain)
    values = {**_common(arc, state, temp, netlist, header, config), "title": title,
              "chains": "\n".join(lines).rstrip(), "probes": " ".join(wanted)}
    text = spice.render(spice.template("effort_chain.sp"), values)
    return spice.Deck(deck_name("chain", arc, state, temp), text, {"waves.txt": None},
                      options=deck_options(temp, header, config))


def pin_cap_deck(arc, state, temp, netlist, header=None, config=None):
    config = config or settings(arc.cell, arc.pin)
    ports = cells.ports(Path(netlist).read_text(), arc.cell)
    chain = natural(config["effective_h"])
    pin_copy = [instance("pin", arc.cell, ports, arc, state, "pin", "pin_out"),
                instance("pin_load", arc.cell, ports, arc, state, "pin_out", "pin_load_out")]
    values = {**_common(arc, state, temp, netlist, header, config), "h": chain.h,
              "pin_copy": "\n".join(pin_copy), "chain": "\n".join(chain_lines(chain, ports, arc, state)),
              "probes": " ".join(["v(pin)", "i(vpin)"] + probes(chain))}
    text = spice.render(spice.template("pin_cap.sp"), values)
    return spice.Deck(deck_name("pincap", arc, state, temp), text, {"waves.txt": None},
                      options=deck_options(temp, header, config))
