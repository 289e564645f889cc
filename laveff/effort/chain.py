import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from laveff import kit, spice
from laveff.effort import measure, netlist

EDGES = ("rise", "fall")


def other(edge):
    return "fall" if edge == "rise" else "rise"


@dataclass
class Edge:
    input_edge: str
    output_edge: str
    delay: float             # s, at the header's delay thresholds
    input_slew: float        # s, at the header's slew thresholds and derate
    output_slew: float
    charge_full: float       # C into the load from the edge's start to the next edge, or to the end
    charge_half: float       # C into the load up to the output's 50% crossing


def windows(config):
    """Source edges of the ramp: (source edge, from, to)."""
    return [("rise", config["rise_start"], config["fall_start"]), ("fall", config["fall_start"], config["stop"])]


def waveform(table, name, where):
    if name not in table.names:
        raise spice.SpiceError(f"{where}: no vector {name} in the waveforms")
    return table.column(name)


def settled(time, volts, at, level, vdd, pct, where):
    value = float(np.interp(at, time, volts))
    if abs(value - level) > pct / 100 * vdd:
        raise measure.MeasureError(f"{where}: output is at {value:.4g} V at {at:.4g} s, not within {pct}% of "
                                   f"{level:g} V; the ramp's edges are too close for this chain")


def measure_chain(table, chain, arc, vdd, thresholds, config, where):
    """Delay, slews and load charge of the device under test on both output edges."""
    time = waveform(table, "time", where)
    nets = chain.nets
    v_in = waveform(table, f"v({nets['input']})", where)
    v_out = waveform(table, f"v({nets['output']})", where)
    current = waveform(table, f"i({nets['sensor']})", where)
    found = {}
    for index, (source_edge, start, stop) in enumerate(windows(config)):
        # two driver stages of the same sense leave the edge as the source gave it
        input_edge = source_edge
        output_edge = other(input_edge) if arc.inverting else input_edge
        final = vdd if output_edge == "rise" else 0.0
        # the second edge starts from where the first one ends, so the first must settle; the
        # last needs only its slew's far threshold, which the slew measurement demands
        if index == 0:
            settled(time, v_out, stop, final, vdd, config["settled_pct"], f"{where}, {chain.tag} {output_edge}")
        delay = measure.delay(time, v_in, v_out, vdd, input_edge, output_edge, thresholds, after=start)
        half = measure.crossing(time, v_out, 0.5 * vdd, output_edge, after=start)
        found[output_edge] = Edge(
            input_edge, output_edge, delay,
            measure.slew(time, v_in, vdd, input_edge, thresholds, after=start),
            measure.slew(time, v_out, vdd, output_edge, thresholds, after=start),
            measure.charge(time, current, start, stop),
            measure.charge(time, current, start, half),
        )
    return found


def pin_capacitance(table, vdd, config, where):
    """Full-swing capacitance of the pin driven by the ramp source, per pin edge."""
    time = waveform(table, "time", where)
    current = waveform(table, "i(vpin)", where)
    found = {}
    for edge, start, stop in windows(config):
        # ngspice's source current flows into its plus node, so a source that charges the pin reads negative
        charge = -measure.charge(time, current, start, stop) if edge == "rise" else measure.charge(time, current, start, stop)
        if charge <= 0:
            raise measure.MeasureError(f"{where}: pin charge on the {edge} edge is {charge:.4g} C, not positive")
        found[edge] = charge / vdd
    return found


def effective_cin(edges, h, vdd, where):
    """Charge into the h load copies up to the driver output's 50% crossing, per copy and half swing,
    by the copies' own pin edge (the driver's output edge)."""
    found = {}
    for edge, figures in edges.items():
        value = figures.charge_half / h / (0.5 * vdd) * (1 if edge == "rise" else -1)
        if value <= 0:
            raise measure.MeasureError(f"{where}: effective Cin on the {edge} edge is {value:.4g} F, not positive")
        found[edge] = value
    return found


# ONE ARC, STATE AND TEMPERATURE

def chains_of(config, ceff=None):
    chains = [netlist.natural(h) for h in sorted(config["training_h"] + config["held_out_h"])]
    chains += [netlist.driven(h, fanout) for h in config["training_h"] for fanout in config["driver_fanouts"]
               if fanout != h]
    if ceff is not None:
        h = config["effective_h"]
        chains += [netlist.capacitor(h, h * ceff[edge], edge) for edge in EDGES]
    return chains


def run_state(arc, state, temp, netlist_path, workdir, thresholds, header=None, cache=None, config=None):
    """Pin capacitance, then the chain deck with its capacitor-loaded chains. JSON-ready dict."""
    config = config or netlist.settings(arc.cell, arc.pin)
    vdd = kit.devices()["vdd"]
    deck = netlist.pin_cap_deck(arc, state, temp, netlist_path, header, config)
    start = time.perf_counter()
    result = spice.run_deck(deck, Path(workdir), cache)
    seconds = {"pin_cap": time.perf_counter() - start, "pin_cap_cached": result.cached}
    table, where = result.tables["waves.txt"], f"deck {deck.name}"
    cin_full = pin_capacitance(table, vdd, config, where)
    h = config["effective_h"]
    ceff = effective_cin(measure_chain(table, netlist.natural(h), arc, vdd, thresholds, config, where), h, vdd, where)

    chains = chains_of(config, ceff)
    deck = netlist.chain_deck(arc, state, temp, chains, netlist_path, header, config)
    start = time.perf_counter()
    result = spice.run_deck(deck, Path(workdir), cache)
    seconds.update(chain=time.perf_counter() - start, chain_cached=result.cached)
    table, where = result.tables["waves.txt"], f"deck {deck.name}"
    found = {chain.tag: measure_chain(table, chain, arc, vdd, thresholds, config, where) for chain in chains}
    record = {
        "cell": arc.cell, "pin": arc.pin, "sense": arc.sense, "state": [list(pair) for pair in state],
        "temp": temp, "cin_full": cin_full, "cin_eff": ceff,
        "natural": {}, "driven": [], "capacitor": {}, "wall_s": seconds,
    }
    for chain in chains:
        edges = {edge: asdict(figures) for edge, figures in found[chain.tag].items()}
        if chain.cap:
            # a capacitor chain stands for its own output edge only
            edge = chain.tag.removeprefix("cap")
            record["capacitor"][edge] = {"farads": chain.cap, "h": chain.h, **edges[edge]}
        elif chain.fanout == chain.h:
            record["natural"][str(chain.h)] = edges
        else:
            record["driven"].append({"h": chain.h, "fanout": chain.fanout, "edges": edges})
    return record
