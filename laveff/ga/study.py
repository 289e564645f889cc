import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from laveff import fit, kit
from laveff.ga import engine, operators, problem
from laveff.ga import genes as gene_table

SETTINGS = ("population", "pairs", "weak_share", "mhigh", "mlow", "dlow", "dhigh", "scope")

# Levels tried one setting at a time around the base. Population moves pairs with it,
# because the base holds one tournament per chromosome.
LEVELS = {
    "population": [{"population": size, "pairs": size} for size in (40, 60, 100)],
    "weak_share": [{"weak_share": share} for share in (0.0, 0.2, 0.4)],
    "mhigh/mlow": [{"mhigh": high, "mlow": low} for high, low in ((0.05, 0.005), (0.1, 0.02), (0.2, 0.05), (0.3, 0.1))],
    "dlow/dhigh": [{"dlow": low, "dhigh": high} for low, high in ((0.02, 0.5), (10.0, 100.0), (100.0, 1000.0))],
    "scope": [{"scope": scope} for scope in (10, 20, 40)],
}

SEEDS = (1, 2, 3, 4, 5)
THESIS_CAP = 4000          # generations
KIT_GENERATIONS = 500
CONVERGENCE = (100, 300, 1000, 2000)
CONVERGENCE_SEEDS = (1, 2, 3)

# kit problem
DEVICE = "nfet_01v8"
GEOMETRY = (0.65, 0.15)
TEMP = 25
TOX = 4.148e-9


@dataclass
class Case:
    name: str
    curves: object        # callable: values -> (fitness, norm)
    genes: list
    stop_norm: float
    cap: int


# PROBLEMS

def thesis_case(cap=THESIS_CAP):
    """Three Id-Vds curves of the synthetic card, as in the thesis's second experiment."""
    config = kit.load_config("thesis.toml")
    genes = gene_table.load("genes.toml", "thesis")
    fixed = gene_table.fixed("genes.toml", "thesis")
    names = [gene.name for gene in genes]
    missing = [name for name in names if name not in config["card"]]
    if missing:
        raise ValueError(f"thesis card has no value for {', '.join(missing)}")
    truth = gene_table.decode(genes, gene_table.encode(genes, [config["card"][name] for name in names]))

    start, stop, step = (kit.entry("thesis.toml", config, "vds", key) for key in ("start", "stop", "step"))
    vds_axis = np.round(start + step * np.arange(int(round((stop - start) / step)) + 1), 9)
    vgs = np.repeat(np.asarray(config["multiple"], dtype=float), vds_axis.size)
    vds = np.tile(vds_axis, len(config["multiple"]))
    vbs = np.zeros_like(vds)
    width, length, temp = config["w"], config["l"], config["temp"]
    placeholder = problem.Curves("n", width, length, temp, vgs, vds, vbs, np.ones_like(vds), 1.0, fixed, names)
    current = placeholder.simulate(truth)[0]

    # Ion is the largest target current, so weights run from exp(1) to exp(2)
    curves = problem.Curves("n", width, length, temp, vgs, vds, vbs, current, float(np.max(np.abs(current))),
                            fixed, names)
    return Case("thesis", curves, genes, float(config["epsilon"]), cap)


def kit_case(build="build", cap=KIT_GENERATIONS, device=DEVICE, temp=TEMP):
    """The first fit's problem on the curve subset of config/fit.toml, with tox held."""
    data = fit.load_points(device, temp, GEOMETRY, build)
    chosen = fit.subset(fit.points(data, GEOMETRY))
    genes = gene_table.load("genes.toml", chosen.polarity)
    fixed = gene_table.fixed("genes.toml", chosen.polarity)
    fixed.update(tox=TOX, tnom=float(temp))
    curves = problem.Curves(chosen.polarity, chosen.width * 1e-6, chosen.length * 1e-6, chosen.temp,
                            chosen.vgs, chosen.vds, chosen.vbs, chosen.current, chosen.ion, fixed,
                            [gene.name for gene in genes], norm_mask=chosen.above)

    # thesis epsilon per point of its 17-point curve, over the points above vth
    stop_norm = 0.05 * curves.points / 17
    return Case("kit", curves, genes, stop_norm, cap)


# RUNS

class Recorder:
    """Wraps a problem and keeps, per generation, the best and worst fitness and the best's norm."""

    def __init__(self, curves):
        self.curves = curves
        self.best, self.worst, self.norm = [], [], []

    def __call__(self, values):
        fitness, norm = self.curves(values)
        finite = fitness[np.isfinite(fitness)]
        best = int(np.argmin(np.where(np.isfinite(fitness), fitness, np.inf)))
        self.best.append(float(fitness[best]))
        self.worst.append(float(finite.max()) if finite.size else float("inf"))
        self.norm.append(float(norm[best]))
        return fitness, norm

    def share_at_mlow(self, config):
        """Share of the mutation steps that ran at Mlow, with D and Mr(D) as the engine takes them."""
        steps = len(self.best) - 1
        if steps < 1:
            return float("nan")
        at_low = 0
        for count in range(1, steps + 1):
            diversity = operators.diversity(self.worst[:count], self.best[:count], config["scope"])
            at_low += operators.mutation_rate(diversity, config) == config["mlow"]
        return at_low / steps


def one_run(job):
    case, config, seed = job
    recorder = Recorder(case.curves)
    start = time.perf_counter()
    outcome = engine.evolve(recorder, case.genes, config, seed, case.cap, case.stop_norm)
    seconds = time.perf_counter() - start
    return {"case": case.name, "seed": seed, "generations": outcome.generations, "stopped": outcome.stopped,
            "norm": outcome.norm, "ms": seconds / outcome.generations * 1e3,
            "at_mlow": recorder.share_at_mlow(config), "norm_history": recorder.norm}


def run_all(jobs, workers):
    if workers == 1:
        return [one_run(job) for job in jobs]
    with ProcessPoolExecutor(workers) as pool:
        return list(pool.map(one_run, jobs))


# SCORING

def base_settings(config):
    """The [ga] table of ga.toml, checked, with every setting the study moves."""
    table = config["ga"] if "ga" in config else config
    missing = [key for key in SETTINGS if key not in table]
    if missing:
        raise ValueError(f"GA settings: missing {', '.join(missing)}")
    settings = engine.settings({"ga": table, "caps": config.get("caps", {})})
    settings.pop("caps")
    return settings


def variants(base, levels=LEVELS):
    """The base, then each level of each setting that differs from it."""
    rows = [("base", base)]
    for setting, choices in levels.items():
        for change in choices:
            unknown = [key for key in change if key not in SETTINGS]
            if unknown:
                raise ValueError(f"study level names an unknown setting: {', '.join(unknown)}")
            if all(base[key] == value for key, value in change.items()):
                continue
            label = ", ".join(f"{key} {value:g}" for key, value in change.items())
            rows.append((label, {**base, **change}))
    return rows


def score(results, cap):
    """Median, spread and stop counts over the seeds of one setting on one problem."""
    if not results:
        raise ValueError("no runs to score")
    norms = np.array([item["norm"] for item in results])
    generations = np.array([item["generations"] if item["stopped"] == "epsilon" else cap for item in results])
    reached = sum(item["stopped"] == "epsilon" for item in results)
    return {
        "runs": len(results),
        "reached": reached,
        "reached_generations": sorted(item["generations"] for item in results if item["stopped"] == "epsilon"),
        "generations": float(np.median(generations)),
        "capped_median": reached * 2 <= len(results),
        "norm": float(np.median(norms)),
        "spread": float(norms.max() - norms.min()),
        "ms": float(np.median([item["ms"] for item in results])),
        "at_mlow": float(np.mean([item["at_mlow"] for item in results])),
    }


def study(config, cases, seeds=SEEDS, levels=LEVELS, workers=2):
    """One row per setting tried: each case's score over the seeds."""
    base = base_settings(config)
    rows = variants(base, levels)
    jobs = [(case, settings, seed) for _, settings in rows for case in cases for seed in seeds]
    results = run_all(jobs, workers)
    table = []
    for position, (label, settings) in enumerate(rows):
        row = {"setting": label, "settings": settings}
        for case_position, case in enumerate(cases):
            first = (position * len(cases) + case_position) * len(seeds)
            row[case.name] = score(results[first:first + len(seeds)], case.cap)
        table.append(row)
    return table


def convergence(config, case, seeds=CONVERGENCE_SEEDS, checkpoints=CONVERGENCE, workers=2):
    """Best error norm at each checkpoint generation, one list per seed."""
    settings = base_settings(config)
    longest = Case(case.name, case.curves, case.genes, case.stop_norm, max(checkpoints))
    results = run_all([(longest, settings, seed) for seed in seeds], workers)
    rows = []
    for item in results:
        history = item["norm_history"]
        rows.append([history[min(point, len(history)) - 1] for point in checkpoints])
    return rows


def generation_time(case, config, generations=30, seed=1):
    """Seconds per generation of one process, with no early stop."""
    settings = base_settings(config)
    quick = Case(case.name, case.curves, case.genes, -1.0, 2)
    one_run((quick, settings, seed))
    timed = Case(case.name, case.curves, case.genes, -1.0, generations)
    return one_run((timed, settings, seed))["ms"] / 1e3


# TABLE

def generations_text(result):
    # capped runs count at the cap, so such a median is only a lower bound
    if not result["capped_median"]:
        return f"{result['generations']:.0f}"
    text = f"over {result['generations']:.0f}"
    if result["reached_generations"]:
        text += f" ({', '.join(str(count) for count in result['reached_generations'])})"
    return text


def table_text(table, cases):
    thesis, kit_problem = cases
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - setting",
        "     - thesis runs at epsilon",
        "     - thesis generations (median)",
        "     - thesis norm (median)",
        f"     - kit norm at {kit_problem.cap} (median)",
        "     - kit norm spread",
        "     - kit ms per generation",
        "     - steps at Mlow, thesis / kit (%)",
    ]
    for row in table:
        first, second = row[thesis.name], row[kit_problem.name]
        lines += [
            f"   * - {row['setting']}",
            f"     - {first['reached']} of {first['runs']}",
            f"     - {generations_text(first)}",
            f"     - {first['norm']:.3f}",
            f"     - {second['norm']:.1f}",
            f"     - {second['spread']:.1f}",
            f"     - {second['ms']:.1f}",
            f"     - {100 * first['at_mlow']:.0f} / {100 * second['at_mlow']:.0f}",
        ]
    return "\n".join(lines) + "\n"


def run(build="build", workers=2, out=None):
    """The whole study on ga.toml's current values; prints the run tag, timings and tables."""
    from laveff import report

    config = kit.load_config("ga.toml")
    cases = [thesis_case(), kit_case(build)]
    tag = report.run_tag()
    lines = [f"GA settings study, run {tag}", ""]
    lines.append(f"kit problem: {DEVICE} {GEOMETRY[0]:g}/{GEOMETRY[1]:g} at {TEMP} C, "
                 f"{cases[1].curves.vgs.size} points, {cases[1].curves.points} above vth, "
                 f"stop norm {cases[1].stop_norm:.3f}")
    for case in cases:
        for size in (40, 60, 100):
            sized = {**config, "ga": {**config["ga"], "population": size, "pairs": size}}
            seconds = generation_time(case, sized)
            lines.append(f"{case.name}: {seconds * 1e3:.1f} ms per generation at population {size}, one process")
    print("\n".join(lines), flush=True)

    start = time.perf_counter()
    table = study(config, cases, SEEDS, LEVELS, workers)
    text = table_text(table, cases)
    print(f"\none setting at a time, seeds {SEEDS[0]} to {SEEDS[-1]}, "
          f"{time.perf_counter() - start:.0f} s on {workers} processes\n", flush=True)
    print(text, flush=True)

    start = time.perf_counter()
    history = convergence(config, cases[1], CONVERGENCE_SEEDS, CONVERGENCE, workers)
    trend = [f"kit best norm at generations {', '.join(map(str, CONVERGENCE))}, seeds "
             f"{', '.join(map(str, CONVERGENCE_SEEDS))}, {time.perf_counter() - start:.0f} s"]
    for seed, norms in zip(CONVERGENCE_SEEDS, history):
        trend.append(f"seed {seed}: " + ", ".join(f"{value:.1f}" for value in norms))
    print("\n".join(trend))
    if out:
        Path(out).write_text("\n".join(lines) + "\n\n" + text + "\n" + "\n".join(trend) + "\n")
    return 0
