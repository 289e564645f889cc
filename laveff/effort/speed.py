import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from laveff import spice
from laveff.effort import cells, netlist

CELL = "sky130_fd_sc_hd__inv_2"
TEMP = 25


def _run(args):
    hs, workdir = args
    arc = cells.load([CELL])[CELL][0]
    deck = netlist.chain_deck(arc, arc.states[0], TEMP, [netlist.natural(h) for h in hs], cells.netlist_path(CELL))
    start = time.perf_counter()
    spice.run_deck(deck, Path(workdir))
    return time.perf_counter() - start


def report(workdir, jobs=None):
    """One netlist with every h chain against one deck per h run side by side, no cache."""
    config = netlist.settings()
    hs = sorted(config["training_h"] + config["held_out_h"])
    workers = min(jobs or os.cpu_count() or 1, len(hs))
    start = time.perf_counter()
    _run((hs, workdir))
    together = time.perf_counter() - start
    start = time.perf_counter()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        apart = list(pool.map(_run, [([h], workdir) for h in hs]))
    separate = time.perf_counter() - start
    print(f"effort benchmark: {CELL} A->Y at {TEMP} C, natural chains h = {', '.join(map(str, hs))}")
    print(f"one netlist: wall time {together:.1f} s, 1 model load")
    print(f"one deck per h: wall time {separate:.1f} s on {workers} workers, {len(hs)} model loads, "
          f"deck times {', '.join(f'{t:.1f}' for t in apart)} s, sum {sum(apart):.1f} s")
    print(f"ratio, one netlist over one deck per h: wall {together / separate:.2f}, "
          f"ngspice time {together / sum(apart):.2f}")
    return 0
