import os
import time

import numpy as np

from laveff import spice
from laveff.bsim3 import card as card_writer
from laveff.bsim3 import check, kernel, model


def sweep_range(start, stop, count):
    """ngspice dc start, stop and step for count points; the stop lies half a step
    beyond the last point, so rounding in the loop neither drops nor adds one."""
    step = (stop - start) / (count - 1)
    return f"{start:.9g} {start + step * (count - 0.5):.9g} {step:.9g}"


def ngspice_rate(values, folder, steps):
    """DC points per second of one level-8 instance, less the cost of an empty run."""
    timings = []
    for vgs_steps in (2, steps):
        vgs = sweep_range(0.0, 1.8, vgs_steps)
        vds = sweep_range(0.05, 1.8, steps)
        points = vgs_steps * steps
        deck = spice.Deck(
            f"rate_{points}",
            spice.render(spice.template("bsim3_rate.sp"), {
                "points": points, "card": card_writer.model_card("card", "n", values),
                "vgs": vgs, "vds": vds}),
            {"rate.txt": points},
            options={"gmin": 1e-12}, strict=True,
        )
        start = time.perf_counter()
        spice.run_deck(deck, folder)
        timings.append((points, time.perf_counter() - start))
    (small, small_time), (large, large_time) = timings
    return (large - small) / (large_time - small_time)


def evaluator_rate(values, population=60, points=400, repeats=20, evaluator=model.channel_current):
    """Point-evaluations per second, and the seconds of the first call (the kernel's compile
    or cache load)."""
    rng = np.random.default_rng(1)
    chromosomes = {key: np.full(population, value, dtype=float) for key, value in values.items()}
    chromosomes["vth0"] = chromosomes["vth0"] * rng.uniform(0.9, 1.1, population)
    chromosomes["u0"] = chromosomes["u0"] * rng.uniform(0.9, 1.1, population)
    vgs = rng.uniform(0.0, 1.8, points)
    vds = rng.uniform(0.05, 1.8, points)
    vbs = rng.uniform(-1.8, 0.0, points)
    start = time.perf_counter()
    evaluator(chromosomes, "n", 1e-6, 0.15e-6, vgs, vds, vbs, 25.0)
    first = time.perf_counter() - start
    start = time.perf_counter()
    for _ in range(repeats):
        evaluator(chromosomes, "n", 1e-6, 0.15e-6, vgs, vds, vbs, 25.0)
    return population * points * repeats / (time.perf_counter() - start), first


def report(folder):
    # one core for both: ngspice started from here inherits the affinity
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})
    values = next(item for item in check.cards() if item.name == "short_n").values
    ours, _ = evaluator_rate(values)
    compiled, first = evaluator_rate(values, evaluator=kernel.channel_current)
    theirs = ngspice_rate(values, folder, 400)
    print(f"evaluator benchmark, pinned to core {core}, card short_n")
    print(f"NumPy evaluator: {ours:,.0f} point-evaluations per second (population 60 x 400 points)")
    print(f"compiled kernel: {compiled:,.0f} point-evaluations per second, same population; "
          f"first call {first:.1f} s (compile or cache load)")
    print(f"ngspice BSIM3 DC: {theirs:,.0f} points per second (one instance, 160,000-point sweep)")
    print(f"ratio: {ours / theirs:.1f} NumPy, {compiled / theirs:.1f} compiled (target at least 20)")
    return 0
