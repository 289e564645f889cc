import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from laveff import kit, records, sweep


@dataclass
class Points:
    """Bias points of one device, geometry and temperature, in signed volts and amperes."""
    polarity: str
    width: float      # um
    length: float     # um
    temp: float
    vgs: np.ndarray
    vds: np.ndarray
    vbs: np.ndarray
    current: np.ndarray
    vth: np.ndarray
    ion: float

    def __post_init__(self):
        arrays = [np.asarray(getattr(self, name), dtype=float) for name in ("vgs", "vds", "vbs", "current", "vth")]
        if len({item.shape for item in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size == 0:
            raise ValueError("fit points: biases, currents and vth must be 1-D arrays of one length")
        if not all(np.all(np.isfinite(item)) for item in arrays):
            raise ValueError("fit points: a bias, current or vth is not finite")
        if not self.ion > 0:
            raise ValueError("fit points: Ion must be positive")
        self.vgs, self.vds, self.vbs, self.current, self.vth = arrays

    @property
    def above(self):
        return np.abs(self.vgs) > np.abs(self.vth)

    def take(self, mask):
        return Points(self.polarity, self.width, self.length, self.temp, self.vgs[mask], self.vds[mask],
                      self.vbs[mask], self.current[mask], self.vth[mask], self.ion)

    def joined(self, other):
        """These points and those of other, of the same device, geometry and temperature."""
        if (other.polarity, other.width, other.length, other.temp, other.ion) != \
                (self.polarity, self.width, self.length, self.temp, self.ion):
            raise ValueError("fit points: only points of one device, geometry and temperature join")
        return Points(self.polarity, self.width, self.length, self.temp,
                      *(np.concatenate([getattr(self, name), getattr(other, name)])
                        for name in ("vgs", "vds", "vbs", "current", "vth")), self.ion)


def geometry_index(data, geometry):
    sizes = [tuple(np.round(size, 6)) for size in data["sizes"]]
    wanted = tuple(np.round(np.asarray(geometry, dtype=float), 6))
    if wanted not in sizes:
        raise kit.KitError(f"geometry {wanted[0]:g}/{wanted[1]:g} is not in the sweep of {data['device']}")
    return sizes.index(wanted)


def points(data, geometry, grid_name="training"):
    """Every point of one grid for one geometry, flattened in the order vbs, vds, vgs."""
    index = geometry_index(data, geometry)
    vbs, vds, vgs = np.meshgrid(data[f"{grid_name}_vbs"], data[f"{grid_name}_vds"], data[f"{grid_name}_vgs"],
                                indexing="ij")
    ion = float(np.abs(sweep.point(data, "training", **sweep.bias_point("ion"))[index]))
    return Points(str(data["polarity"]), float(geometry[0]), float(geometry[1]), float(data["temp"]),
                  vgs.ravel(), vds.ravel(), vbs.ravel(), data[f"{grid_name}_id"][index].ravel(),
                  data[f"{grid_name}_vth"][index].ravel(), ion)


def subset(found, config=None):
    """The GA's curve subset: Id against Vgs on the chosen Vds, every Vbs; on each curve the
    first points above vth, then every vgs_step above them, and a few points under vth."""
    config = config or kit.load_config("fit.toml")
    table = {"subset": config["subset"]} if "subset" in config else config
    limit = int(kit.entry("fit.toml", table, "subset", "max_points"))
    near = int(kit.entry("fit.toml", table, "subset", "near_vth"))
    step = float(kit.entry("fit.toml", table, "subset", "vgs_step"))
    chosen_vds = kit.entry("fit.toml", table, "subset", "vds", kind=list)
    below = kit.entry("fit.toml", table, "subset", "below_vth", kind=list)

    keep = np.zeros(found.vgs.size, bool)
    magnitude = np.abs(found.vgs)
    for vds in chosen_vds:
        on_vds = np.isclose(np.abs(found.vds), vds, atol=1e-9, rtol=0)
        if not on_vds.any():
            raise kit.KitError(f"configuration config/fit.toml: subset Vds {vds:g} V is not on the grid")
        for vbs in np.unique(found.vbs[on_vds]):
            curve = np.flatnonzero(on_vds & np.isclose(found.vbs, vbs, atol=1e-9, rtol=0))
            curve = curve[np.argsort(magnitude[curve])]
            over = curve[found.above[curve]]
            keep[over[:near]] = True
            if over.size:
                start = magnitude[over[0]]
                spaced = np.round((magnitude[over] - start) / step, 6)
                keep[over[(spaced == np.round(spaced)) & (spaced > 0)]] = True
                for margin in below:
                    target = np.abs(found.vth[over[0]]) - margin
                    under = curve[~found.above[curve]]
                    if under.size:
                        keep[under[np.argmin(np.abs(magnitude[under] - target))]] = True
    count = int(keep.sum())
    if count > limit:
        raise kit.KitError(f"configuration config/fit.toml: the subset holds {count} points, "
                           f"more than max_points = {limit}")
    return found.take(keep)


def near_vth_band(config=None):
    """Band (V) above the kit's vth in which a fit adds the near_vth points."""
    config = config or kit.load_config("fit.toml")
    band = float(kit.entry("fit.toml", config, "near_vth", "band"))
    if not 0 <= band <= 0.5:
        raise kit.KitError(f"configuration config/fit.toml: near_vth.band = {band:g} V must lie in 0 .. 0.5")
    return band


def near_vth(data, geometry, band):
    """The near_vth points of one geometry whose |Vgs| lies above the kit's vth by at most band."""
    if f"{sweep.NEAR_VTH}_id" not in data:
        raise kit.KitError(f"the sweep of {data['device']} holds no {sweep.NEAR_VTH} grid: run 'laveff sweep' again")
    found = points(data, geometry, sweep.NEAR_VTH)
    over = np.abs(found.vgs) - np.abs(found.vth)
    return found.take((over > 0) & (over <= band + 1e-12))


def load_points(device, temp, geometry, build="build"):
    path = sweep.sweep_path(f"{build}/sweeps", device, temp)
    if not path.is_file():
        raise kit.KitError(f"sweep result {path} is missing: run 'laveff sweep' first")
    return sweep.load(path)


# FIRST FIT

def curves_of(found, genes, fixed, weight="power"):
    """The GA problem on a set of points; eq. 3.9 is taken over the points above vth, whose
    currents are never zero (a point below it can read exactly 0 A, as a cold forward-biased
    pfet_01v8_hvt does at Vgs = 0)."""
    from laveff.ga import problem

    return problem.Curves(found.polarity, found.width * 1e-6, found.length * 1e-6, found.temp,
                          found.vgs, found.vds, found.vbs, found.current, found.ion, fixed,
                          [gene.name for gene in genes], weight=weight, norm_mask=found.above)


def stop_norm(points, epsilon=0.05):
    """Thesis eq. 3.9 stop at the thesis's per-point tolerance, set on 17 points."""
    return epsilon * points / 17


@dataclass
class Start:
    """The polish and trust-region stage from one GA run's best chromosome."""
    outcome: object      # engine.Outcome
    polish: object       # peer.Fit
    refine: object       # peer.Fit
    held: object         # peer.Figures of the refined values on the held-out grid, reported only

    @property
    def seed(self):
        return self.outcome.seed

    @property
    def training(self):
        """Training score: worst |I_card - I_kit| / allowance over every training point."""
        return self.refine.after.ratio.value


def choose_start(starts):
    """The start with the lowest training score; a tie goes to the lower seed. Held-out
    figures never choose (architecture, Step 4)."""
    if not starts:
        raise ValueError("no trust-region start to choose from")
    for start in starts:
        if not np.isfinite(start.training):
            raise ValueError(f"start of GA seed {start.seed}: training score {start.training!r} is not finite")
    return min(starts, key=lambda start: (start.training, start.seed))


def bin_name(device, geometry, temp):
    return f"{device} {geometry[0]:g}/{geometry[1]:g} {temp} C"


def fit_bin(device, temp, geometry, build="build", cap="release", runs=None, weight="power", progress=None,
            say=None):
    """GA with fixed seeds on the curve subset; from each run's best chromosome an L-M polish and a
    trust-region stage on every training point, the start with the best training score kept; and
    L-M alone beside it. Figures on both grids come from the evaluator. say(text) gets progress lines."""
    from laveff import cv, peer, spice
    from laveff.ga import engine, genes as gene_table

    name = bin_name(device, geometry, temp)
    data = load_points(device, temp, geometry, build)
    polarity = str(data["polarity"])
    band = near_vth_band()
    training, held = points(data, geometry), points(data, geometry, "held_out")
    # the GA's subset comes from the training grid; the polish and the trust-region stage take
    # every training point and the near_vth points in the band
    chosen = subset(training)
    added = near_vth(data, geometry, band) if band > 0 else None
    if added is not None:
        training = training.joined(added)
    genes = gene_table.load(polarity=polarity)
    fixed = gene_table.fixed(polarity=polarity)
    fixed["tox"] = cv.tox(device, temp, f"{build}/run", spice.Cache(f"{build}/cache"))
    fixed["tnom"] = float(temp)

    ga_curves = curves_of(chosen, genes, fixed, weight)
    config = engine.settings()
    count = config["caps"][cap]
    seeds = range(1, (runs or config["runs"]) + 1)
    limit = stop_norm(ga_curves.points)
    block = None
    if say:
        def block(seed, generation, norm):
            say(f"fit {name}: GA seed {seed}, generation {generation} of {count}, eq. 3.9 norm {norm:.4g}")
    ga_best, outcomes = engine.best_of(ga_curves, genes, config, seeds, count, limit, progress, block)

    full = curves_of(training, genes, fixed, weight)
    held_curves = curves_of(held, genes, fixed, weight)
    scoring = peer.Scoring.of(held_curves, held.vth)
    starts = []
    for outcome in outcomes:
        polished = peer.polish(full, genes, outcome.values, training.vth)
        refined = peer.refine(full, genes, polished.values, training.vth, cap=cap)
        start = Start(outcome, polished, refined, scoring.figures(held_curves.simulate(refined.values)[0]))
        starts.append(start)
        if say:
            say(f"fit {name}: start from GA seed {start.seed}: training worst {start.training:.4g} allowances "
                f"after {polished.evaluations} polish and {refined.evaluations} trust-region calls")
    won = choose_start(starts)
    alone = peer.peer(full, genes, training.vth)
    return {
        "refine": won.refine, "held_refine": won.held, "starts": starts, "won": won, "ga_best": ga_best,
        "device": device, "temp": temp, "geometry": tuple(geometry), "tox": fixed["tox"], "fixed": fixed,
        "genes": genes, "subset_points": int(chosen.vgs.size), "norm_points": ga_curves.points,
        "near_vth_band": band, "near_vth_points": 0 if added is None else int(added.vgs.size),
        "training_points": int(training.vgs.size),
        "stop_norm": limit, "cap": count, "outcomes": outcomes, "best": won.outcome,
        "polish": won.polish, "peer": alone,
        "held_polish": scoring.figures(held_curves.simulate(won.polish.values)[0]),
        "held_peer": scoring.figures(held_curves.simulate(alone.values)[0]),
        "held_ga": scoring.figures(held_curves.simulate(won.outcome.values)[0]),
    }


def _worst_text(worst):
    if worst is None:
        return "no points", ""
    vgs, vds, vbs = worst.bias
    return f"{worst.value:.3g}", f"({vgs:g}, {vds:g}, {vbs:g})"


def first_fit_markdown(result, tag, feasibility=None):
    """Short report of one bin's GA, polish and L-M peer. Nothing in it is gated."""
    device, temp = result["device"], result["temp"]
    width, length = result["geometry"]
    best, outcomes = result["best"], result["outcomes"]
    lines = [
        f"<!-- generated by 'laveff study first-fit' from build/sweeps; run {tag} -->",
        f"# First fit: {device} {width:g}/{length:g} at {temp} C",
        "",
        f"Run: {tag}. These figures are reported, not gated.",
        "",
        f"The GA fitted {result['subset_points']} points of the training grid (the curve subset of "
        f"config/fit.toml), {len(result['genes'])} genes of config/genes.toml, tox = "
        f"{result['tox'] * 1e9:.4f} nm from the device's Cgg and tnom = {temp} C. It stops when thesis "
        f"eq. 3.9 over the {result['norm_points']} subset points above vth is at most "
        f"0.05 x {result['norm_points']} / 17 = {result['stop_norm']:.4g}, or at {result['cap']} generations. "
        "The L-M polish starts from the best of the GA runs and the L-M peer from the BSIM3 defaults, "
        "both on every training point with each point scored against its own allowance "
        "(5% of the kit current above the kit's vth, 1% of Ion below it). Held-out figures are the "
        "evaluator against the kit on the held-out grid, which no fit saw.",
        "",
        "## GA runs",
        "",
        "| seed | generations | stop | eq. 3.9 norm | fitness (eq. 3.7) |",
        "| ---: | ---: | --- | ---: | ---: |",
    ]
    for outcome in outcomes:
        mark = " (kept)" if outcome is best else ""
        lines.append(f"| {outcome.seed}{mark} | {outcome.generations} | {outcome.stopped} | "
                     f"{outcome.norm:.4g} | {outcome.fitness:.4g} |")
    lines += [
        "",
        "## Worst errors",
        "",
        "Above vth in % of the kit current, below vth in % of Ion, biases as (|Vgs|, |Vds|, Vbs) in V.",
        "",
        "| stage | work | training above | held-out above | at | held-out below | at |",
        "| --- | ---: | ---: | ---: | --- | ---: | --- |",
    ]
    polish, peer_fit = result["polish"], result["peer"]
    generations = sum(outcome.generations for outcome in outcomes)
    rows = [
        ("GA, best of runs", f"{generations} generations", polish.before, result["held_ga"]),
        ("GA, then L-M polish", f"{polish.evaluations} evaluations", polish.after, result["held_polish"]),
        ("L-M peer alone", f"{peer_fit.evaluations} evaluations", peer_fit.after, result["held_peer"]),
    ]
    if "refine" in result:
        refined = result["refine"]
        rows.insert(2, ("then trust region", f"{refined.evaluations} calls", refined.after, result["held_refine"]))
    for name, work, training, held in rows:
        train_above, _ = _worst_text(training.above)
        held_above, held_above_at = _worst_text(held.above)
        held_below, held_below_at = _worst_text(held.below)
        lines.append(f"| {name} | {work} | {train_above} | {held_above} | {held_above_at} | "
                     f"{held_below} | {held_below_at} |")
    if feasibility:
        lines.append(f"| {feasibility['name']} | | {feasibility['training']} | {feasibility['held']} | "
                     f"{feasibility['at']} | {feasibility['below']} | |")
    lines += ["", "## Genes at a bound", ""]
    for name, fitted in (("polish", polish), ("peer", peer_fit)):
        values = dict(zip((gene.name for gene in result["genes"]), fitted.values))
        ranges = {gene.name: gene for gene in result["genes"]}
        if fitted.at_bound:
            text = ", ".join(f"{gene} = {values[gene]:.4g} ({ranges[gene].low:g} .. {ranges[gene].high:g})"
                             for gene in fitted.at_bound)
        else:
            text = "none"
        lines.append(f"- after the {name}: {text}")
    return "\n".join(lines) + "\n"


# RELEASE FITS

def _figures_dict(figures):
    found = {}
    for name in ("ratio", "above", "below"):
        worst = getattr(figures, name)
        found[name] = None if worst is None else {"value": float(worst.value), "bias": list(worst.bias)}
    return found


def _refine_dict(refined, held):
    return {"calls": refined.evaluations,
            "power": refined.power, "stages": [list(stage) for stage in refined.stages],
            "training": _figures_dict(refined.after), "held_out": _figures_dict(held),
            "at_bound": refined.at_bound}


def fit_record(result):
    """What a card needs of one bin's fit, and the figures that go in the report. The card
    takes the trust-region values; its power 0 means the polished values were kept."""
    polish, peer_fit, refined = result["polish"], result["peer"], result["refine"]
    names = [gene.name for gene in result["genes"]]
    return {
        "device": result["device"], "temp": result["temp"], "geometry": list(result["geometry"]),
        "values": {**result["fixed"], **dict(zip(names, map(float, refined.values)))},
        "stage": "refine" if refined.power else "polish",
        "refine": _refine_dict(refined, result["held_refine"]),
        "peer_values": {**result["fixed"], **dict(zip(names, map(float, peer_fit.values)))},
        "at_bound": {"polish": polish.at_bound, "peer": peer_fit.at_bound},
        "ga": [{"seed": o.seed, "generations": o.generations, "norm": o.norm, "fitness": o.fitness,
                "stopped": o.stopped} for o in result["outcomes"]],
        "kept_seed": result["best"].seed,
        "ga_best_seed": result["ga_best"].seed,
        "starts": [{"seed": start.seed, "polish_calls": start.polish.evaluations,
                    "refine_calls": start.refine.evaluations, "training_ratio": float(start.training),
                    "training": _figures_dict(start.refine.after), "held_out": _figures_dict(start.held)}
                   for start in result["starts"]],
        "stop_norm": result["stop_norm"], "cap": result["cap"],
        "near_vth_band": result["near_vth_band"], "near_vth_points": result["near_vth_points"],
        "training_points": result["training_points"],
        "polish": {"evaluations": polish.evaluations, "power": polish.power,
                   "training": _figures_dict(polish.after), "held_out": _figures_dict(result["held_polish"])},
        "peer": {"evaluations": peer_fit.evaluations, "power": peer_fit.power,
                 "training": _figures_dict(peer_fit.after), "held_out": _figures_dict(result["held_peer"])},
        "ga_best": {"training": _figures_dict(polish.before), "held_out": _figures_dict(result["held_ga"])},
    }


def record_path(build, device, geometry, temp):
    width, length = geometry
    return Path(build) / "fits" / f"{device}_{width:g}x{length:g}_{kit.temp_label(temp)}.json"


def _say(text):
    # one write a line, so that lines of parallel workers never run into each other
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def _fit_job(args):
    from laveff.bsim3 import floors

    device, temp, geometry, build, cap, runs = args
    _say(f"fit {bin_name(device, geometry, temp)}: started")
    began = time.process_time()
    result = fit_bin(device, temp, geometry, build, cap=cap, runs=runs, say=_say)
    record = fit_record(result)
    rdsw = floors.zero_small_rdsw(record["values"], kit.device(device)["polarity"], geometry)
    if rdsw != record["values"]["rdsw"]:
        _say(f"fit {bin_name(device, geometry, temp)}: rdsw {record['values']['rdsw']:.3g} gives an Rds under "
             f"ngspice's floor and is written as 0")
        record["rdsw_fitted"], record["values"]["rdsw"] = record["values"]["rdsw"], rdsw
    # one core: every worker is a single-thread process
    record["cpu_seconds"] = round(time.process_time() - began, 1)
    path = record_path(build, device, geometry, temp)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + f".{os.getpid()}.partial")
    partial.write_text(json.dumps(record, indent=1) + "\n")
    os.replace(partial, path)
    held = result["held_refine"]
    return device, temp, tuple(geometry), held.above.value if held.above else None, \
        held.below.value if held.below else None, str(path), result["won"].seed, record["cpu_seconds"]


def fit_all(pairs, temps, build="build", jobs=None, cap="release", runs=None, missing_only=False):
    """Every (device, geometry) pair at every temperature in a pool of single-thread
    workers; one JSON record per bin in BUILD/fits. missing_only: bins that have a
    record already are left as they are."""
    training = kit.training()
    for device in sweep.unique(device for device, _ in pairs):
        kit.device(device)
    for temp in temps:
        if temp not in training:
            raise kit.KitError(f"{temp} C is not a training temperature: fits run at {training} only")
    tasks = [(device, temp, tuple(geometry), str(build), cap, runs)
             for device, geometry in pairs for temp in temps]
    if missing_only:
        tasks = [task for task in tasks if not record_path(build, task[0], task[2], task[1]).is_file()]
        print(f"fit: {len(tasks)} bins have no record in {Path(build) / 'fits'}", flush=True)
        if not tasks:
            return []
    for device, temp, geometry, _, _, _ in tasks:
        if not sweep.sweep_path(Path(build) / "sweeps", device, temp).is_file():
            raise kit.KitError(f"sweep of {device} at {temp} C is missing: run 'laveff sweep' first")
    workers = min(jobs or os.cpu_count() or 1, len(tasks))
    done = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_fit_job, task): position for position, task in enumerate(tasks)}
        for future in as_completed(futures):
            device, temp, geometry, above, below, path, seed, seconds = future.result()
            _say(f"fit {bin_name(device, geometry, temp)}: finished, start from GA seed {seed} kept, held-out "
                 f"worst {above:.3g}% above vth, {below:.3g}% of Ion below, {seconds:.0f} s of one core -> {path}")
            done[futures[future]] = path
    return [done[position] for position in sorted(done)]


# TRUST-REGION STAGE ON EXISTING RECORDS

def _refine_job(args):
    from laveff import peer
    from laveff.ga import genes as gene_table

    path, build, cap = args
    record = json.loads(Path(path).read_text())
    device, temp, geometry = record["device"], record["temp"], tuple(record["geometry"])
    data = load_points(device, temp, geometry, build)
    genes = gene_table.load(polarity=str(data["polarity"]))
    names = [gene.name for gene in genes]
    fixed = {key: value for key, value in record["values"].items() if key not in names}
    start = np.array([record["values"][name] for name in names])
    training, held = points(data, geometry), points(data, geometry, "held_out")
    full, held_curves = curves_of(training, genes, fixed), curves_of(held, genes, fixed)
    refined = peer.refine(full, genes, start, training.vth, cap=cap)
    held_figures = peer.Scoring.of(held_curves, held.vth).figures(held_curves.simulate(refined.values)[0])
    record["values"] = {**fixed, **dict(zip(names, map(float, refined.values)))}
    record["stage"] = "refine" if refined.power else "polish"
    record["refine"] = _refine_dict(refined, held_figures)
    partial = Path(path).with_name(Path(path).name + f".{os.getpid()}.partial")
    partial.write_text(json.dumps(record, indent=1) + "\n")
    os.replace(partial, path)
    return device, temp, geometry, held_figures.above.value if held_figures.above else None, str(path)


def refine_records(paths, build="build", jobs=None, cap="release"):
    """The trust-region stage on fit records made before it existed; each record is rewritten."""
    # every record is checked here, because a worker's error comes back as a traceback with no file named
    tasks, sweeps = [], []
    for path in paths:
        record = records.read_record(path)
        device, _, temp, values = records.check_record(record, str(path))
        records.check_genes(device, values, str(path), complete=True)
        if "refine" not in record:
            tasks.append((str(path), str(build), cap))
            sweeps.append((path, device, temp))
    for path, device, temp in sweeps:
        if not sweep.sweep_path(Path(build) / "sweeps", device, temp).is_file():
            raise kit.KitError(f"{path}: sweep of {device} at {temp} C is missing: run 'laveff sweep' first")
    if not tasks:
        return []
    with ProcessPoolExecutor(max_workers=min(jobs or os.cpu_count() or 1, len(tasks))) as pool:
        for device, temp, geometry, above, path in pool.map(_refine_job, tasks):
            print(f"refine {device} {geometry[0]:g}/{geometry[1]:g} {temp} C: held-out worst {above:.3g}% "
                  f"above vth -> {path}", flush=True)
    return [task[0] for task in tasks]
