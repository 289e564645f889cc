import math
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from laveff import kit, spice
from laveff.effort import cells, header as liberty_header, model, netlist, surface, table
from laveff.effort import paths as bench
from laveff.effort.paths import PathError, PathSpec, Paths, StageSpec, short

CONFIG = kit.CONFIG / "stage_study.toml"
KEYS = ("seed", "count", "stages", "fanouts", "heavy_fanouts", "redraw_limit", "temps", "fall_start", "stop")
CANDIDATES = {"ramp": ("(a) ramp surface as stored", bench.RAMP),
              "gate": ("(b) gate correction", bench.GATE)}


# SETTINGS

@dataclass(frozen=True)
class Settings:
    seed: int
    count: int
    stages: tuple          # fewest, most
    fanouts: tuple         # lowest, highest
    heavy_fanouts: tuple
    redraw_limit: int
    temps: tuple
    fall_start: float      # s, the timed edge
    stop: float            # s


def _whole(value, where, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise PathError(f"{where} must be a whole number of at least {least}, not {value!r}")
    return value


def _span(value, where, least, most=None):
    if not isinstance(value, list) or len(value) != 2:
        raise PathError(f"{where} must be a pair [low, high], not {value!r}")
    low, high = (_whole(item, where, least) for item in value)
    if low > high:
        raise PathError(f"{where}: {low} is above {high}")
    if most is not None and high > most:
        raise PathError(f"{where}: {high} is above {most}")
    return low, high


def settings(path=CONFIG):
    path = Path(path)
    config = bench.read_toml(path, "study file")
    unknown = sorted(set(config) - set(KEYS))
    if unknown:
        raise PathError(f"study file {path}: {unknown[0]} is not a key ({', '.join(KEYS)})")
    missing = [key for key in KEYS if key not in config]
    if missing:
        raise PathError(f"study file {path}: {missing[0]} is missing")

    where = f"study file {path}:"
    largest = max(netlist.settings()["training_h"])
    fanouts = _span(config["fanouts"], f"{where} fanouts", 1, largest)
    heavy = _span(config["heavy_fanouts"], f"{where} heavy_fanouts", fanouts[0], fanouts[1])
    temps = config["temps"]
    if not isinstance(temps, list) or not temps:
        raise PathError(f"{where} temps must be a list of temperatures")
    for temp in temps:
        _whole(temp, f"{where} temperature", -273)
        if temp not in kit.temperatures():
            raise PathError(f"{where} {temp} C is not a configured temperature "
                            f"({', '.join(f'{t:g}' for t in kit.temperatures())} C)")
    if len(set(temps)) != len(temps):
        raise PathError(f"{where} a temperature repeats")

    # the first edge must be over before the timed one starts, and the timed one before the end
    for key in ("fall_start", "stop"):
        if isinstance(config[key], bool) or not isinstance(config[key], (int, float)):
            raise PathError(f"{where} {key} must be a time in seconds, not {config[key]!r}")
    effort = netlist.settings()
    first_end = effort["rise_start"] + effort["edge"]
    if not first_end < config["fall_start"] < config["stop"]:
        raise PathError(f"{where} the timed edge at {config['fall_start']:g} s must follow the first edge's end at "
                        f"{first_end:g} s and come before the stop at {config['stop']:g} s")
    return Settings(_whole(config["seed"], f"{where} seed", 0), _whole(config["count"], f"{where} count", 1),
                    _span(config["stages"], f"{where} stages", 1), fanouts, heavy,
                    _whole(config["redraw_limit"], f"{where} redraw_limit", 0), tuple(temps),
                    float(config["fall_start"]), float(config["stop"]))


# DRAW

def arc_choices(names=None):
    """(pin, sense) of every arc of each cell, in the order of config/cells.toml."""
    return {cell: [(arc.pin, arc.sense) for arc in arcs] for cell, arcs in cells.load(names).items()}


def draw_path(rng, name, choices, config):
    cell_names = list(choices)
    length = int(rng.integers(config.stages[0], config.stages[1] + 1))
    heavy = int(rng.integers(length))
    stages = []
    for index in range(length):
        cell = cell_names[int(rng.integers(len(cell_names)))]
        pin, sense = choices[cell][int(rng.integers(len(choices[cell])))]
        low, high = config.heavy_fanouts if index == heavy else config.fanouts
        stages.append(StageSpec(cell, pin, sense, int(rng.integers(low, high + 1))))
    return PathSpec(name, tuple(stages))


def draw(config, choices, refused):
    """config.count paths from one generator, and the number of draws refused. refused(path) lists
    the reasons a path cannot run; such a path is drawn again from the same generator."""
    rng = np.random.default_rng(config.seed)
    found, redraws = [], 0
    while len(found) < config.count:
        path = draw_path(rng, f"drawn_{len(found) + 1}", choices, config)
        reasons = refused(path)
        if not reasons:
            found.append(path)
            continue
        redraws += 1
        if redraws > config.redraw_limit:
            raise PathError(f"{redraws} draws refused, more than the limit of {config.redraw_limit}; "
                            f"the last: {reasons[0]}")
    return tuple(found), redraws


# INPUTS

@dataclass
class Corner:
    temp: int
    rows: list
    surfaces: dict


def read_corners(tables_folder, temps, thresholds, cell_names):
    """Table rows and surfaces of every cell at each temperature; a missing or garbled file fails."""
    found = {}
    for temp in temps:
        rows = table.read(table.table_path(tables_folder, temp), thresholds, required=cell_names)
        found[temp] = Corner(temp, rows, {cell: surface.load(tables_folder, cell, temp, thresholds, rows)
                                          for cell in cell_names})
    return found


def _inside(axis, value):
    return axis[0] * (1 - surface.ON_LINE) <= value <= axis[-1] * (1 + surface.ON_LINE)


def outside(driver, path, corners):
    """Every stage of the path, the driver too, whose load lies off its surface's load axis at any
    temperature and input edge, as text."""
    found = []
    spec = Paths(driver, (path,))
    for corner in corners.values():
        for edge in bench.EDGES:
            first, stages = bench.stages_of(spec, path, corner.rows, edge)
            loads = [stages[0].row["cin_eff"]] + bench.loads(stages)
            for stage, load in zip([first] + stages, loads):
                mine = corner.surfaces.get(stage.arc.cell, {}).get(stage.key)
                if mine is None:
                    raise PathError(f"{path.name} {edge} at {corner.temp} C, {stage.label}: no surface of "
                                    f"{short(stage.arc.cell)} {' '.join(stage.key)}")
                axis = mine.delay.x
                if not _inside(axis, load):
                    found.append(f"{path.name} {edge} at {corner.temp} C, {stage.label} ({short(stage.arc.cell)} "
                                 f"{stage.arc.name}, fanout {stage.fanout}): load {load * 1e15:.3f} fF lies outside "
                                 f"the surface's {axis[0] * 1e15:.3f} .. {axis[-1] * 1e15:.3f} fF")
    return found


def check_inside(driver, path_list, corners):
    for path in path_list:
        reasons = outside(driver, path, corners)
        if reasons:
            raise PathError(f"{reasons[0]}; the study refuses the path")


# RUNS

def _job(args):
    run, temp, workdir, config, cache_folder = args
    thresholds = liberty_header.read()
    cache = spice.Cache(cache_folder) if cache_folder else None
    cached = cache is not None and cache.get(spice.cache_key(run.deck.text)) is not None
    start = time.perf_counter()
    result = bench.simulate([run], temp, workdir, thresholds, config, cache)[0]
    return result, time.perf_counter() - start, cached


def simulate(runs, workdir, jobs, config, cache_folder=None):
    """Every (temperature, run) pair in a pool of single-thread workers; each worker's ngspice runs in
    a folder of its own."""
    tasks = [(run, temp, str(workdir), config, str(cache_folder) if cache_folder else None) for temp, run in runs]
    workers = max(1, min(jobs or 1, len(tasks)))
    print(f"stage-model study: {len(tasks)} path decks, {workers} workers", flush=True)
    found = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for (temp, run), (result, seconds, cached) in zip(runs, pool.map(_job, tasks)):
            said = "cached" if cached else f"{seconds:.1f} s"
            print(f"stage-model study: {run.deck.name} done ({said})", flush=True)
            found.append((result, seconds, cached))
    return found


def rejudge(result, predicted):
    """The simulated path with another candidate's stage predictions."""
    stages = [bench.StageResult(mine, item.simulated, item.input_slew, item.output_slew)
              for mine, item in zip(predicted, result.stages)]
    return bench.PathResult(result.name, result.edge, result.temp, stages, result.simulated)


# FIGURES

@dataclass
class Figures:
    candidate: str
    temp: int
    results: list          # PathResult
    ratios: list           # (PathResult, StageResult, error over its allowance)
    seconds: float         # prediction wall time of the corner
    decks: int             # decks the candidate needs beyond the stored surfaces

    @property
    def worst_path(self):
        return bench.worst_path(self.results)

    @property
    def over(self):
        return sum(1 for *_, ratio in self.ratios if ratio > 1)

    @property
    def worst_stage(self):
        if not self.ratios:
            raise PathError("no stage to take the worst of")
        return max(self.ratios, key=lambda item: item[2])


def stage_ratios(results, limit_pct, floor_s):
    """(path, stage, error over max(limit_pct of the simulated delay, floor_s)) of every stage."""
    found = []
    for result in results:
        for item in result.stages:
            ratio, _ = model.holdout_ratio([(item.predicted.delay, item.simulated)], limit_pct, floor_s)
            found.append((result, item, ratio))
    return found


def stage_name(result, item):
    stage = item.stage
    return (f"{result.name} {result.edge} {stage.label}, {short(stage.arc.cell)} {stage.arc.name} "
            f"{stage.output_edge}, fanout {stage.fanout}")


# RANKING

@dataclass(frozen=True)
class Score:
    candidate: str
    worst_path_pct: float  # signed, predicted - simulated over simulated
    over: int              # stages over max(5%, 2 ps)
    stages: int
    worst_stage: float     # error over its allowance
    worst_stage_name: str


def score(candidate, figures):
    """One candidate over every corner: its worst path, its stages over the bound and its worst stage."""
    mine = [item for item in figures if item.candidate == candidate]
    if not mine:
        raise PathError(f"no figures of candidate {candidate}")
    path = bench.worst_path([item.worst_path for item in mine])
    result, item, ratio = max((item.worst_stage for item in mine), key=lambda found: found[2])
    return Score(candidate, path.error[0], sum(item.over for item in mine), sum(len(item.ratios) for item in mine),
                 ratio, f"{stage_name(result, item)} at {result.temp} C")


def rank(scores):
    """Best first: the least worst whole-path error, then the fewest stages over the bound, then the
    least worst stage."""
    scores = list(scores)
    if not scores:
        raise PathError("no candidate to rank")
    for found in scores:
        figures = (found.worst_path_pct, found.worst_stage)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in figures):
            raise PathError(f"candidate {found.candidate}: a figure is not a finite number")
        if isinstance(found.over, bool) or not isinstance(found.over, int) or found.over < 0:
            raise PathError(f"candidate {found.candidate}: stages over the bound must be a count, not {found.over!r}")
    return sorted(scores, key=lambda found: (abs(found.worst_path_pct), found.over, found.worst_stage))


# STUDY

@dataclass
class Study:
    config: Settings
    paths: Paths
    redraws: int
    figures: list
    scores: list           # ranked
    decks: int
    cached: int
    deck_seconds: dict     # temp: summed ngspice time
    wall: float


def run(tables_folder, build, jobs, use_cache=True, config_path=CONFIG, path_file=bench.CONFIG):
    start = time.perf_counter()
    config = settings(config_path)
    fixed = bench.load(path_file)
    thresholds = liberty_header.read()
    effort = dict(netlist.settings(), fall_start=config.fall_start, stop=config.stop)
    choices = arc_choices()

    # inputs, draw and checks before any deck
    corners = read_corners(tables_folder, config.temps, thresholds, list(choices))
    drawn, redraws = draw(config, choices, lambda path: outside(fixed.driver, path, corners))
    every = Paths(fixed.driver, fixed.paths + drawn)
    check_inside(every.driver, every.paths, corners)
    netlists = {cell: cells.netlist_path(cell) for cell in every.cells}
    print(f"stage-model study: {len(drawn)} drawn paths, {redraws} draws refused", flush=True)

    runs = []
    for temp in config.temps:
        runs += [(temp, item) for item in bench.prepare(every, tables_folder, temp, thresholds, netlists, None, effort)]
    build = Path(build)
    simulated = simulate(runs, build / "study" / "stage_model" / "run", jobs, effort,
                         build / "cache" if use_cache else None)

    # both candidates on the same decks
    figures = []
    for name, (_, stage_model) in CANDIDATES.items():
        for temp in config.temps:
            corner = corners[temp]
            mine = [(item, result) for (at, item), (result, *_) in zip(runs, simulated) if at == temp]
            began = time.perf_counter()
            results = []
            for item, result in mine:
                source = bench.ramp_slew(effort, thresholds, item.driver.input_edge)
                where = f"{item.path.name} {item.edge} at {temp} C, {name}"
                predicted = bench.predict(item.driver, item.stages, corner.surfaces, source, where, stage_model)
                results.append(rejudge(result, predicted))
            seconds = time.perf_counter() - began
            ratios = stage_ratios(results, effort["limit_pct"], effort["floor_s"])
            figures.append(Figures(name, temp, results, ratios, seconds, 0))

    scores = rank(score(name, figures) for name in CANDIDATES)
    deck_seconds = {temp: sum(seconds for (at, _), (_, seconds, _) in zip(runs, simulated) if at == temp)
                    for temp in config.temps}
    return Study(config, every, redraws, figures, scores, len(runs), sum(1 for *_, cached in simulated if cached),
                 deck_seconds, time.perf_counter() - start)


# REPORT

def _signed(value, digits=2):
    return f"{value:+.{digits}f}"


def _path_text(path):
    return ", ".join(f"{short(stage.cell)} {stage.pin}{'+' if stage.sense == 'positive_unate' else ''} "
                     f"x{stage.fanout}" for stage in path.stages)


def markdown(study, tag, tables_folder):
    config = study.config
    temps = ", ".join(f"{temp:g}" for temp in config.temps)
    fixed = [path for path in study.paths.paths if not path.name.startswith("drawn_")]
    lines = [
        f"<!-- generated by 'laveff study stage-model' from {tables_folder} and cells/extracted; run {tag} -->",
        "# Stage-model study: ramp surface and gate correction",
        "",
        f"We run every path whole at {temps} C, once with a rising and once with a falling input at its "
        "first stage, on the committed extractions with the kit models, and predict each stage from the "
        "committed effort tables and slew surfaces. Each stage's input slew is the predicted output slew of "
        "the stage before, and the fixed inv_2 driver is read ramp-driven from the source ramp. Candidate (a) "
        "reads each stage's surface as stored, tau (g h + p) + R(C, s). Candidate (b) is the gate correction "
        "that the paths bench uses, tau (g h + p) + R(C, s) - R(C, s_nat(h)). Both candidates are judged on "
        "the same decks. The decks are those of the paths bench with the timed edge at "
        f"{config.fall_start * 1e9:g} ns and the end at {config.stop * 1e9:g} ns, so that the slowest drawn "
        "path settles.",
        "",
        "A stage misses when its delay error exceeds max(5% of its simulated delay, 2 ps), so the figure "
        "of a stage is its error over that bound. A path's error is predicted less simulated in % of "
        "simulated, so a positive sign means the candidate predicts the path slow. The candidates are ranked "
        "by the worst whole-path error over every corner, then by the count of stages over the bound, then "
        "by the worst stage.",
        "",
        "## Paths",
        "",
        f"The {len(fixed)} paths of config/paths.toml run beside {len(study.paths.paths) - len(fixed)} paths drawn "
        f"with seed {config.seed} (config/stage_study.toml). A drawn path has {config.stages[0]} to "
        f"{config.stages[1]} stages, each at any arc of any of the six cells and a fanout from {config.fanouts[0]} "
        f"to {config.fanouts[1]}, with one stage at {config.heavy_fanouts[0]} to {config.heavy_fanouts[1]}. "
        f"A draw with a load outside its cell's surface load axis at any of the temperatures is drawn again. "
        f"{study.redraws} draws were refused this way (limit {config.redraw_limit}). A stage is written as cell, "
        "pin and fanout, and + marks the positive-unate arc of mux2i_1 S.",
        "",
        "| path | stages |",
        "| --- | --- |",
    ]
    lines += [f"| {path.name} | {_path_text(path)} |" for path in study.paths.paths]

    lines += ["", "## Results", "",
              "| candidate | T (C) | worst path (%) | worst path | stages over the bound | worst stage | "
              "its error over the bound |",
              "| --- | ---: | ---: | --- | ---: | --- | ---: |"]
    for item in study.figures:
        path = item.worst_path
        result, stage, ratio = item.worst_stage
        lines.append(f"| {CANDIDATES[item.candidate][0]} | {item.temp:g} | {_signed(path.error[0])} | "
                     f"{path.name} {path.edge} | {item.over} of {len(item.ratios)} | {stage_name(result, stage)} "
                     f"({stage.predicted.delay * 1e12:.1f} / {stage.simulated * 1e12:.1f} ps) | {ratio:.2f} |")

    heads = [f"{letter} {temp:g} C" for letter in ("(a)", "(b)") for temp in config.temps]
    lines += ["", "Every path's error in %, predicted less simulated:", "",
              "| path | input edge | " + " | ".join(heads) + " |",
              "| --- | --- | " + " | ".join("---:" for _ in heads) + " |"]
    by_key = {(item.candidate, item.temp): {(result.name, result.edge): result for result in item.results}
              for item in study.figures}
    for path in study.paths.paths:
        for edge in bench.EDGES:
            values = [_signed(by_key[(name, temp)][(path.name, edge)].error[0])
                      for name in CANDIDATES for temp in config.temps]
            lines.append(f"| {path.name} | {edge} | " + " | ".join(values) + " |")

    lines += ["", "## Cost", "",
              f"Both candidates read the stored surfaces, so neither needs a deck of its own. The study's "
              f"{study.decks} path decks ({study.cached} from the cache) are the reference for both. The study took "
              f"{study.wall:.1f} s wall in all.", "",
              "| candidate | T (C) | decks of its own | prediction time (ms) | path decks | ngspice time (s) |",
              "| --- | ---: | ---: | ---: | ---: | ---: |"]
    per_corner = study.decks // len(config.temps)
    for item in study.figures:
        lines.append(f"| {CANDIDATES[item.candidate][0]} | {item.temp:g} | {item.decks} | {item.seconds * 1e3:.1f} | "
                     f"{per_corner} | {study.deck_seconds[item.temp]:.1f} |")

    lines += ["", "## Ranking", "",
              "| rank | candidate | worst path (%) | stages over the bound | worst stage | its error over the bound |",
              "| ---: | --- | ---: | ---: | --- | ---: |"]
    for place, found in enumerate(study.scores, 1):
        lines.append(f"| {place} | {CANDIDATES[found.candidate][0]} | {_signed(found.worst_path_pct)} | "
                     f"{found.over} of {found.stages} | {found.worst_stage_name} | {found.worst_stage:.2f} |")
    return "\n".join(lines) + "\n"


def write(study, path, tag, tables_folder):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(markdown(study, tag, tables_folder))
    return path
