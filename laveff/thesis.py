import hashlib
import os
import platform
import time
from dataclasses import dataclass, field

import numpy as np

from laveff import kit
from laveff.bsim3 import params
from laveff.ga import engine, genes, operators, problem

TITLE = ('"A Genetic Algorithm for Deep-Submicron MOSFET Parameters Extraction and Simulation" '
         "(National Chiao Tung University, 2002)")
COMMAND = "laveff study thesis"
CONFIG_FILES = ("thesis.toml", "ga.toml", "genes.toml")

# THESIS TABLES
# Generations, computational time (s) and final error of its ten runs, as printed.
TABLE_D15 = [
    (4352, 1506, 0.04286), (4097, 1406, 0.04881), (1170, 405, 0.04968), (1126, 398, 0.04994),
    (761, 257, 0.04182), (2834, 976, 0.04924), (1007, 384, 0.04991), (1283, 445, 0.04899),
    (4293, 1478, 0.04166), (880, 296, 0.04946),
]
TABLE_D16 = [
    (8821, 3406, 0.04992), (4097, 1406, 0.04021), (3170, 1045, 0.04982), (1926, 893, 0.04994),
    (6862, 2251, 0.04132), (3384, 1176, 0.04224), (7305, 2381, 0.04931), (2287, 984, 0.04324),
    (5329, 2018, 0.04148), (4880, 1562, 0.04228),
]
# Error norm at a generation for the constant, linear and power law weights
TABLE_D17 = {
    20: (69.814, 51.5758, 35.1115), 40: (28.0412, 40.0487, 14.7367),
    60: (20.8392, 18.1099, 9.08731), 80: (12.507, 13.00649, 8.206),
    100: (10.2639, 11.00222, 7.92674), 120: (9.8391, 10.98492, 6.52684),
    140: (9.80239, 10.55774, 6.15121), 160: (9.42851, 10.20099, 5.65315),
    180: (9.28894, 10.02429, 5.33504), 200: (9.28427, 9.88222, 5.24839),
    220: (9.28417, 9.27141, 4.81587), 240: (9.26113, 8.86964, 4.74585),
    260: (9.16339, 8.66859, 4.70573), 280: (9.03131, 7.85095, 4.34517),
    300: (9.01212, 7.63121, 4.02546),
}
READ_EVERY = 20

# Vds ranges of the zoomed views in the thesis's Section 4.1
REGIONS = (("linear", 0.2, 0.6), ("knee", 1.2, 1.6), ("saturation", 3.0, 3.4))


# SET-UP

@dataclass
class Setup:
    w: float
    l: float
    temp: float
    vds: np.ndarray
    single: list
    multiple: list
    epsilon: float
    weight_generations: int
    weight_seed: int
    card: np.ndarray
    genes: list
    fixed: dict
    ga: dict
    cap: int
    seeds: list


def vds_points(spec):
    start, stop, step = (kit.entry("thesis.toml", spec, key) for key in ("start", "stop", "step"))
    if not step > 0 or not stop > start:
        raise kit.KitError("configuration config/thesis.toml: vds needs start < stop and a positive step")
    span = (stop - start) / step
    if abs(span - round(span)) > 1e-9 * max(1.0, span):
        raise kit.KitError("configuration config/thesis.toml: vds span is not a whole number of steps")
    return np.round(start + step * np.arange(int(round(span)) + 1), 12)


def _gate_list(config, key):
    values = kit.entry("thesis.toml", config, key, kind=list)
    if not values or not all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in values):
        raise kit.KitError(f"configuration config/thesis.toml: key {key} must be a non-empty list of volts")
    return [float(item) for item in values]


def setup(config=None, ga=None, table=None):
    config = kit.load_config("thesis.toml") if config is None else config
    ga_config = kit.load_config("ga.toml") if ga is None else ga
    gene_config = kit.load_config("genes.toml") if table is None else table

    gene_list = genes.load(gene_config, "thesis")
    card_table = kit.entry("thesis.toml", config, "card", kind=dict)
    missing = [gene.name for gene in gene_list if gene.name not in card_table]
    if missing:
        raise kit.KitError(f"configuration config/thesis.toml: card lacks gene(s) {', '.join(missing)}")
    card = np.array([kit.entry("thesis.toml", config, "card", gene.name) for gene in gene_list], dtype=float)
    genes.encode(gene_list, card)  # every card value must sit on its gene grid

    settings = engine.settings(ga_config)
    cap = kit.entry("ga.toml", ga_config, "caps", "thesis", kind=int)
    weight_generations = kit.entry("thesis.toml", config, "weight_generations", kind=int)
    if weight_generations < READ_EVERY or weight_generations % READ_EVERY:
        raise kit.KitError(f"configuration config/thesis.toml: weight_generations must be a multiple of {READ_EVERY}")
    return Setup(
        w=kit.entry("thesis.toml", config, "w"),
        l=kit.entry("thesis.toml", config, "l"),
        temp=kit.entry("thesis.toml", config, "temp"),
        vds=vds_points(kit.entry("thesis.toml", config, "vds", kind=dict)),
        single=_gate_list(config, "single"),
        multiple=_gate_list(config, "multiple"),
        epsilon=kit.entry("thesis.toml", config, "epsilon"),
        weight_generations=weight_generations,
        weight_seed=kit.entry("thesis.toml", config, "weight_seed", kind=int),
        card=card,
        genes=gene_list,
        fixed=genes.fixed(gene_config, "thesis"),
        ga=settings,
        cap=cap,
        seeds=list(range(1, int(settings["runs"]) + 1)),
    )


def curves(spec, gates, weight="power"):
    """Target curves made by the synthetic card, at Vbs = 0."""
    vgs = np.repeat(np.asarray(gates, dtype=float), spec.vds.size)
    vds = np.tile(spec.vds, len(gates))
    vbs = np.zeros_like(vds)
    names = [gene.name for gene in spec.genes]
    probe = problem.Curves("n", spec.w, spec.l, spec.temp, vgs, vds, vbs, np.ones_like(vds), 1.0,
                           spec.fixed, names, weight="constant")
    current = probe.simulate(spec.card)[0]
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise ValueError("synthetic card gives a non-positive or non-finite drain current")
    return problem.Curves("n", spec.w, spec.l, spec.temp, vgs, vds, vbs, current, current.max(),
                          spec.fixed, names, weight=weight)


# RUNS

class Recorder:
    """Passes a population to the curves and keeps what the GA saw of each generation."""

    def __init__(self, target, settings):
        self.target = target
        self.settings = settings
        self.norms, self.worst, self.best, self.diversity = [], [], [], []
        self.last = None

    def __call__(self, values):
        fitness, norm = self.target(values)
        finite = np.where(np.isfinite(fitness), fitness, np.inf)
        best = int(np.argmin(finite))
        kept = finite[np.isfinite(finite)]
        self.norms.append(float(norm[best]))
        self.worst.append(float(kept.max()) if kept.size else float("inf"))
        self.best.append(float(finite[best]))
        self.diversity.append(operators.diversity(self.worst, self.best, self.settings["scope"]))
        self.last = values
        return fitness, norm

    def used_diversity(self):
        # the last generation never breeds, so its diversity sets no rate
        return self.diversity[:-1]

    def rate_shares(self):
        """Shares of the breeding generations with the rate at Mlow and at Mhigh."""
        rates = [operators.mutation_rate(value, self.settings) for value in self.used_diversity()]
        if not rates:
            return float("nan"), float("nan")
        return (float(np.mean(np.isclose(rates, self.settings["mlow"]))),
                float(np.mean(np.isclose(rates, self.settings["mhigh"]))))

    def distinct(self):
        return int(np.unique(np.round(self.last, 15), axis=0).shape[0])


@dataclass
class Run:
    seed: int
    generations: int
    norm: float
    stopped: str
    seconds: float
    values: np.ndarray
    errors: np.ndarray       # relative error per point
    low_rate_share: float
    high_rate_share: float
    lowest_diversity: float
    distinct: int
    norms: list = field(default_factory=list)


def fit(spec, target, seed, cap, stop):
    recorder = Recorder(target, spec.ga)
    start = time.perf_counter()
    outcome = engine.evolve(recorder, spec.genes, spec.ga, seed, cap, stop)
    seconds = time.perf_counter() - start
    if len(recorder.norms) != outcome.generations:
        raise RuntimeError(f"seed {seed}: {len(recorder.norms)} evaluations for {outcome.generations} generations")
    simulated = target.simulate(outcome.values)[0]
    errors = np.abs(simulated / target.current - 1.0)
    used = recorder.used_diversity()
    return Run(seed, outcome.generations, outcome.norm, outcome.stopped, seconds, outcome.values, errors,
               *recorder.rate_shares(), min(used) if used else float("nan"), recorder.distinct(),
               recorder.norms)


def experiment(spec, gates, cap, progress=None):
    target = curves(spec, gates)
    runs = []
    for seed in spec.seeds:
        run = fit(spec, target, seed, cap, spec.epsilon)
        runs.append(run)
        if progress:
            progress(run)
    return target, runs


def readings(norms, generations):
    """Error norm after every 20th generation, as Table D.17 lists it."""
    if generations < READ_EVERY or generations % READ_EVERY:
        raise ValueError(f"readings need a multiple of {READ_EVERY} generations, not {generations}")
    if len(norms) < generations:
        raise ValueError(f"run has {len(norms)} generations, the readings need {generations}")
    return [(step, norms[step - 1]) for step in range(READ_EVERY, generations + 1, READ_EVERY)]


def weight_study(spec, gates):
    found = {}
    for weight in problem.WEIGHTS:
        # A norm is never negative, so these runs go on to their count of generations.
        run = fit(spec, curves(spec, gates, weight), spec.weight_seed, spec.weight_generations, -1.0)
        found[weight] = readings(run.norms, spec.weight_generations)
    return found


@dataclass
class Study:
    spec: Setup
    single: list
    multiple: list
    single_target: problem.Curves
    multiple_target: problem.Curves
    weights_single: dict
    weights_multiple: dict
    cap: int
    seconds: float


def study(spec=None, cap=None, progress=None):
    spec = spec or setup()
    cap = cap or spec.cap
    start = time.perf_counter()
    single_target, single = experiment(spec, spec.single, cap, progress)
    multiple_target, multiple = experiment(spec, spec.multiple, cap, progress)
    weights_single = weight_study(spec, spec.single)
    weights_multiple = weight_study(spec, spec.multiple)
    return Study(spec, single, multiple, single_target, multiple_target, weights_single, weights_multiple,
                 cap, time.perf_counter() - start)


# FIGURES

def region_errors(target, runs):
    """Mean relative error (%) and mean difference (uA) over the runs in each Vds region of Section 4.1."""
    relative, difference = {}, {}
    for name, low, high in REGIONS:
        mask = (target.vds >= low - 1e-9) & (target.vds <= high + 1e-9)
        if not mask.any():
            raise ValueError(f"no curve point in the {name} region {low:g} to {high:g} V")
        relative[name] = 100.0 * float(np.mean([run.errors[mask].mean() for run in runs]))
        difference[name] = 1e6 * float(np.mean([(run.errors * target.current)[mask].mean() for run in runs]))
    return relative, difference


def worst_points(target, runs):
    """Bias of the largest point error of each run, counted."""
    counts = {}
    for run in runs:
        index = int(np.argmax(run.errors))
        key = (float(target.vgs[index]), float(target.vds[index]))
        counts[key] = counts.get(key, 0) + 1
    return sorted(counts.items(), key=lambda item: (-item[1], item[0]))


def spread(spec, runs):
    """Distance of each fitted gene from the card, in % of its range: median and largest over the runs."""
    span = np.array([gene.high - gene.low for gene in spec.genes])
    distance = 100.0 * np.abs(np.array([run.values for run in runs]) - spec.card) / span
    return np.median(distance, axis=0), distance.max(axis=0)


def bound_counts(spec, runs):
    """How many runs ended with each gene on a bound of its range where the card is not."""
    counts = {}
    for index, gene in enumerate(spec.genes):
        values = np.array([run.values[index] for run in runs])
        half = 0.5 * gene.resolution
        near = (np.abs(values - gene.low) < half) | (np.abs(values - gene.high) < half)
        counts[gene.name] = int(np.sum(near & (np.abs(values - spec.card[index]) >= half)))
    return counts


def transfer_norms(spec, runs):
    """Eq. 3.9 norm of the single-curve fits on the gate voltages they were not fitted to."""
    others = [gate for gate in spec.multiple if gate not in spec.single]
    if not others:
        return others, []
    target = curves(spec, others)
    return others, [float(target(run.values)[1][0]) for run in runs]


# REPORT

def _cpu():
    try:
        for line in open("/proc/cpuinfo"):
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return platform.processor() or platform.machine()


def _run_table(thesis_rows, runs):
    lines = [
        "| run | thesis generations | thesis time (s) | thesis final error | our seed | generations "
        "| final norm | stop | wall time (s) |",
        "| ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | ---: |",
    ]
    if len(runs) != len(thesis_rows):
        raise ValueError(f"{len(runs)} runs against {len(thesis_rows)} thesis rows")
    for number, ((generations, seconds, error), run) in enumerate(zip(thesis_rows, runs), start=1):
        lines.append(f"| {number} | {generations} | {seconds} | {error:.5f} | {run.seed} | {run.generations} "
                     f"| {run.norm:.5f} | {run.stopped} | {run.seconds:.2f} |")
    return lines


def _summary(runs, thesis_rows, epsilon):
    reached = [run for run in runs if run.stopped == "epsilon"]
    ours = np.median([run.generations for run in runs])
    theirs = np.median([row[0] for row in thesis_rows])
    text = (f"{len(reached)} of {len(runs)} runs reached the error norm of {epsilon:g}. "
            f"The median is {ours:g} generations against {theirs:g} in the thesis")
    if len(reached) < len(runs):
        text += ", and a run that stopped at the cap counts with its cap"
    return text + "."


def _weight_table(weights):
    lines = [
        "| generation | thesis constant | thesis linear | thesis power law | constant | linear | power law |",
        "| ---: | ---: | ---: | ---: | ---: | ---: | ---: |",
    ]
    ours = {weight: dict(weights[weight]) for weight in problem.WEIGHTS}
    for generation, thesis_row in TABLE_D17.items():
        if generation not in ours["power"]:
            raise ValueError(f"no reading at generation {generation}")
        mine = [ours[weight][generation] for weight in problem.WEIGHTS]
        lines.append(f"| {generation} | " + " | ".join(f"{value:g}" for value in thesis_row) + " | "
                     + " | ".join(f"{value:.4g}" for value in mine) + " |")
    return lines


def _final_order(weights):
    last = {weight: weights[weight][-1][1] for weight in problem.WEIGHTS}
    order = sorted(problem.WEIGHTS, key=lambda weight: last[weight])
    names = {"constant": "constant", "linear": "linear", "power": "power law"}
    return ", ".join(f"{names[weight]} {last[weight]:.3g}" for weight in order)


def markdown(result, tag):
    spec = result.spec
    ga = spec.ga
    single_points = result.single_target.points
    multiple_points = result.multiple_target.points
    first, last = spec.seeds[0], spec.seeds[-1]
    gates = ", ".join(f"{gate:g}" for gate in spec.multiple)
    fixed = ", ".join(f"{name} = {value:g} {params.PARAMETERS[name].unit}" for name, value in spec.fixed.items())

    lines = [
        f"<!-- generated by '{COMMAND}'; run {tag} -->",
        "# Recomputation of the thesis GA experiments",
        "",
        f"Run: {tag}. One process and one thread on {_cpu()}, {os.cpu_count()} logical cores present.",
        "",
        f"We repeat the experiments of Sections 4.1 and 4.2 of the thesis {TITLE} with our own GA and "
        "BSIM3v3 evaluator. A synthetic card makes the target curves, and the GA fits them from a random "
        "population. The thesis used its own 0.25 um card, which its transcript does not give, so the "
        "generation counts can be compared only in kind.",
        "",
        "## Set-up",
        "",
        f"- Card: nmos, W/L = {spec.w * 1e6:g}/{spec.l * 1e6:g} um at {spec.temp:g} C, {fixed}, "
        "and the card values of the table below. Every other parameter is at its BSIM3 default.",
        f"- Genes: the {len(spec.genes)} parameters of the table below, each on its own range and "
        "resolution grid. Every card value lies on its grid, so an exact solution exists.",
        f"- Points: Vds from {spec.vds[0]:g} to {spec.vds[-1]:g} V in {spec.vds[1] - spec.vds[0]:g} V steps "
        f"at Vbs = 0. One curve at Vgs = {spec.single[0]:g} V ({single_points} points) and three curves "
        f"at Vgs = {gates} V ({multiple_points} points).",
        "- Fitness: eq. 3.7 with the power law weight of eq. 3.8, on currents in units of the largest "
        "target current, with K = 1 + the largest target.",
        f"- Stop: the error norm of eq. 3.9 (sum of the relative errors over the points) of the fittest "
        f"chromosome at most {spec.epsilon:g}, or the cap of {result.cap} generations.",
        f"- GA: population {ga['population']}, {ga.get('pairs', ga['population'])} tournaments per generation, "
        f"weak share {ga['weak_share']:g}, Mhigh = {ga['mhigh']:g}, Mlow = {ga['mlow']:g}, "
        f"Dlow = {ga['dlow']:g}, Dhigh = {ga['dhigh']:g}, scope {ga['scope']} generations, "
        f"seeds {first} to {last}.",
        "",
        "The thesis lists its best ten runs, and it gives no seeds. Rows are therefore paired by position only.",
        "",
        f"## One curve (Table D.15)",
        "",
        *_run_table(TABLE_D15, result.single),
        "",
        _summary(result.single, TABLE_D15, spec.epsilon),
        "",
        f"## Three curves (Table D.16)",
        "",
        *_run_table(TABLE_D16, result.multiple),
        "",
        _summary(result.multiple, TABLE_D16, spec.epsilon),
        "Note that run 2 of Table D.16 repeats run 2 of Table D.15 (4097 generations, 1406 s) as printed.",
        "",
        "## Weight functions (Table D.17)",
        "",
        f"Every weight function runs exactly {spec.weight_generations} generations with seed {spec.weight_seed} "
        "and no stop on the norm. The table gives the eq. 3.9 norm of the fittest chromosome. The thesis "
        "does not say whether it fitted one curve or three, so both are given.",
        "",
        f"One curve (Vgs = {spec.single[0]:g} V):",
        "",
        *_weight_table(result.weights_single),
        "",
        f"Three curves (Vgs = {gates} V):",
        "",
        *_weight_table(result.weights_multiple),
        "",
        f"At generation {spec.weight_generations} the norms rank as follows. One curve: "
        f"{_final_order(result.weights_single)}. Three curves: {_final_order(result.weights_multiple)}. "
        "In the thesis the power law is lowest, then linear, then constant.",
        "",
    ]
    lines += _parameter_section(result)
    lines += _error_section(result)
    lines += _findings(result)
    return "\n".join(lines) + "\n"


def _parameter_section(result):
    spec = result.spec
    single_median, single_max = spread(spec, result.single)
    multiple_median, multiple_max = spread(spec, result.multiple)
    lines = [
        "## Fitted parameters",
        "",
        "The distance of a fitted gene from the card is given in % of the gene's range, as the median and "
        "the largest over the ten runs.",
        "",
        "| gene | group | card | range | one curve, median (%) | one curve, largest (%) "
        "| three curves, median (%) | three curves, largest (%) |",
        "| --- | --- | ---: | --- | ---: | ---: | ---: | ---: |",
    ]
    for index, gene in enumerate(spec.genes):
        unit = f" {gene.unit}" if gene.unit else ""
        lines.append(f"| {gene.name} | {gene.group} | {spec.card[index]:g} | {gene.low:g} to {gene.high:g}{unit} "
                     f"| {single_median[index]:.1f} | {single_max[index]:.1f} "
                     f"| {multiple_median[index]:.1f} | {multiple_max[index]:.1f} |")
    return lines + [""]


def _error_section(result):
    lines = [
        "## Curve error",
        "",
        "The fitted curves are compared with the targets in the three Vds regions that Section 4.1 of the "
        "thesis zooms into (Figures E.8 to E.10). Each value is the mean over every curve of the region and "
        "the ten runs. The thesis gives the plain difference, so it is listed too.",
        "",
        "| experiment | measure | " + " | ".join(f"{name}, {low:g} to {high:g} V" for name, low, high in REGIONS)
        + " |",
        "| --- | --- | " + " | ".join("---:" for _ in REGIONS) + " |",
    ]
    extremes = []
    for name, target, runs in (("one curve", result.single_target, result.single),
                               ("three curves", result.multiple_target, result.multiple)):
        relative, difference = region_errors(target, runs)
        lines.append(f"| {name} | relative error (%) | " + " | ".join(f"{relative[key]:.3f}" for key, _, _ in REGIONS)
                     + " |")
        lines.append(f"| {name} | difference (uA) | " + " | ".join(f"{difference[key]:.3g}" for key, _, _ in REGIONS)
                     + " |")
        largest = 100.0 * max(float(run.errors.max()) for run in runs)
        where = ", ".join(f"{vgs:g}/{vds:g} V in {count}" for (vgs, vds), count in worst_points(target, runs))
        extremes.append(f"{name} {largest:.2f}% (Vgs/Vds {where})")
    lines += [
        "",
        "The largest single-point relative error of any run, with the bias of the largest error of each run "
        f"and how many runs had it there: {'; '.join(extremes)}.",
    ]
    return lines + [""]


def _findings(result):
    spec = result.spec
    lines = ["## Findings", ""]
    single_median, _ = spread(spec, result.single)
    multiple_median, _ = spread(spec, result.multiple)
    close = 5.0
    held_single = [gene.name for gene, value in zip(spec.genes, single_median) if value <= close]
    held_multiple = [gene.name for gene, value in zip(spec.genes, multiple_median) if value <= close]
    fast = [run for run in result.single if run.stopped == "epsilon"]
    if fast:
        lines.append(
            ("- A single curve is loosely constrained. " if len(held_single) < len(spec.genes) / 2 else "- ")
            + f"{len(fast)} one-curve runs reached {spec.epsilon:g} "
            f"after {min(run.generations for run in fast)} to {max(run.generations for run in fast)} "
            f"generations, while the thesis needed 761 to 4352. The median distance from the card is within "
            f"{close:g}% of the range for {len(held_single)} of {len(spec.genes)} genes "
            f"({', '.join(held_single) or 'none'}).")
    else:
        lines.append(f"- No one-curve run reached {spec.epsilon:g} within {result.cap} generations.")
    others, transfer = transfer_norms(spec, result.single)
    if transfer:
        own = [run.norm for run in result.single]
        points = result.single_target.points * len(others)
        lines.append(
            f"- The one-curve fits do not carry to other gate voltages. On the {points} points at Vgs = "
            f"{', '.join(f'{gate:g}' for gate in others)} V their eq. 3.9 norm is {min(transfer):.3g} to "
            f"{max(transfer):.3g} (median {np.median(transfer):.3g}), against {min(own):.3g} to {max(own):.3g} "
            "on the fitted curve.")
    reached = sum(run.stopped == "epsilon" for run in result.multiple)
    lines.append(
        f"- Three curves: {reached} of {len(result.multiple)} runs reached {spec.epsilon:g} within {result.cap} "
        f"generations, and the final norms run from {min(run.norm for run in result.multiple):.4g} to "
        f"{max(run.norm for run in result.multiple):.4g}. The median distance from the card is within {close:g}% "
        f"of the range for {len(held_multiple)} of {len(spec.genes)} genes ({', '.join(held_multiple) or 'none'}).")
    every = result.single + result.multiple
    shares = [run.low_rate_share for run in every if np.isfinite(run.low_rate_share)]
    high = [run.high_rate_share for run in every if np.isfinite(run.high_rate_share)]
    distinct = [run.distinct for run in every]
    lowest = [run.lowest_diversity for run in every if np.isfinite(run.lowest_diversity)]
    if shares and lowest:
        lines.append(
            f"- The mutation rate of eq. 3.10 was at Mlow in {100 * min(shares):.1f} to {100 * max(shares):.1f}% "
            f"and at Mhigh in {100 * min(high):.1f} to {100 * max(high):.1f}% of the generations of a run "
            f"({len(every)} runs), and the lowest diversity (eq. 3.11) of any run was "
            f"{min(lowest):.3g} against Dhigh = {spec.ga['dhigh']:g}. "
            + ("The worst fitness of a generation stays far above the best, so the rate stays at Mlow even "
               "while the best stalls. " if min(lowest) > spec.ga["dhigh"] else "")
            + f"In the last generation a run held {min(distinct)} to {max(distinct)} distinct chromosomes of "
            f"{spec.ga['population']}.")
    pinned = []
    for name, runs in (("One curve", result.single), ("Three curves", result.multiple)):
        found = [f"{gene} {count}" for gene, count in bound_counts(spec, runs).items() if count]
        if found:
            pinned.append(f"{name}: {', '.join(found)}")
    if pinned:
        lines.append(
            "- Runs that ended with a gene on a bound of its range where the card is not, by gene. "
            f"{'; '.join(pinned)}. A tournament keeps any gain in fitness, however small, so a gene that "
            "changes the curves little can drift to its bound.")
    rebound = [(run.seed, min(run.norms), run.norm) for run in result.multiple if min(run.norms) < run.norm]
    if rebound:
        lines.append(
            "- The GA ranks by the weighted difference of eq. 3.7, and the stop reads the relative norm of "
            "eq. 3.9, so the norm of the fittest chromosome can rise while its fitness falls. It did so in "
            f"{len(rebound)} of {len(result.multiple)} three-curve runs "
            f"({', '.join(f'seed {seed}: {low:.3g} on the way, {final:.3g} at the end' for seed, low, final in rebound)}).")
    lines.append(_region_finding(result))
    lines.append(_weight_finding(result))
    lines.append(f"- The whole study took {result.seconds:.0f} s of wall time.")
    return lines


def _region_finding(result):
    relative, difference = region_errors(result.single_target, result.single)
    names = [name for name, _, _ in REGIONS]
    rising = all(difference[low] < difference[high] for low, high in zip(names, names[1:]))
    text = (f"- On one curve the mean difference {'rises' if rising else 'does not rise'} from the linear "
            f"region to saturation ({', '.join(f'{difference[name]:.3g}' for name in names)} uA). The thesis "
            "reports E1 < E2 < E3 and reads it as the weight stressing the linear region.")
    worst = max(names, key=lambda name: relative[name])
    return text + (f" Relative to the current, the {worst} region is fitted worst "
                   f"({', '.join(f'{relative[name]:.3g}' for name in names)}%).")


def _weight_finding(result):
    first = min(TABLE_D17)
    ours = [dict(weights[weight])[first] for weights in (result.weights_single, result.weights_multiple)
            for weight in problem.WEIGHTS]
    return (f"- At generation {first} our norms in the Table D.17 runs are {min(ours):.3g} to {max(ours):.3g}, "
            f"against {min(TABLE_D17[first]):g} to {max(TABLE_D17[first]):g} in the thesis. The thesis's norms stay "
            f"above 4 after {max(TABLE_D17)} generations, while its Table D.15 runs reach 0.05 after 761 or more.")


def _config_digest():
    digest = hashlib.sha256()
    for name in CONFIG_FILES:
        digest.update((kit.CONFIG / name).read_bytes())
    return digest.hexdigest()


def write(result, out, tag):
    out.mkdir(parents=True, exist_ok=True)
    path = out / "thesis.md"
    path.write_text(markdown(result, tag))
    return path


def run(out):
    from laveff import report

    def progress(item):
        print(f"seed {item.seed}: {item.generations} generations, norm {item.norm:.5f}, "
              f"{item.stopped}, {item.seconds:.1f} s", flush=True)

    # The tag is taken as the configuration is read, and the files read are checked on both sides,
    # because other work can edit config/ during the several minutes of the study.
    before = _config_digest()
    tag = report.run_tag()
    spec = setup()
    if _config_digest() != before:
        raise kit.KitError("configuration changed while the study read it: run it again")
    result = study(spec, progress=progress)
    path = write(result, out, tag)
    print(f"study wall time {result.seconds:.1f} s")
    print(f"wrote {path}")
    return 0
