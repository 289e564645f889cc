import json
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from laveff import fit, kit, peer, sweep
from laveff.bsim3 import kernel, model, params
from laveff.bsim3 import floors
from laveff.bsim3.floors import RDS_FLOOR, VSAT_FLOOR
from laveff.ga import genes as gene_table

COEFFICIENTS = ("kt1", "kt1l", "kt2", "ute", "ua1", "ub1", "uc1", "at", "prt")

# Applied as coefficient x (T / TNOM - 1) in model.prepare and in the Vth of
# model.evaluate. ute is an exponent of T / TNOM and needs no scaling.
SCALED = ("kt1", "kt1l", "kt2", "ua1", "ub1", "uc1", "at", "prt")

GRIDS = ("training", "held_out")


class TempcoError(ValueError):
    pass


@dataclass
class Start:
    name: str
    start: np.ndarray
    values: np.ndarray
    worst: float         # largest |I_card - I_kit| / allowance, inf when not playable
    power: int
    evaluations: int


@dataclass
class Tempco:
    temp: int
    coefficients: dict
    fitted: list         # neighbouring training temperatures
    played: list         # held-out temperatures this card serves
    figures: dict        # {temp: {grid: peer.Figures}}
    kept: Start
    starts: list
    at_bound: list
    held: dict           # coefficients with no playable range to fit


# SETTINGS

def settings(name="tempco.toml"):
    config = kit.load_config(name) if isinstance(name, str) else name
    source = name if isinstance(name, str) else "tempco.toml"
    table = kit.entry(source, config, "coefficients", kind=dict)
    if set(table) != set(COEFFICIENTS):
        raise kit.KitError(f"configuration config/{source}: [coefficients] must hold exactly "
                           f"{', '.join(COEFFICIENTS)}")
    rows = {name: dict(table[name], group="temperature") for name in COEFFICIENTS}
    try:
        genes = gene_table.load({"coefficients": rows}, polarity="coefficients")
    except gene_table.GeneError as exc:
        raise kit.KitError(f"configuration config/{source}: {exc}") from None
    for gene in genes:
        entry = params.PARAMETERS[gene.name]
        if gene.low < entry.low or gene.high > entry.high:
            raise kit.KitError(f"configuration config/{source}: {gene.name} range leaves "
                               f"{entry.low:g} .. {entry.high:g} {entry.unit}")

    restarts = kit.entry(source, config, "fit", "restarts", kind=int)
    seed = kit.entry(source, config, "fit", "seed", kind=int)
    max_nfev = kit.entry(source, config, "fit", "max_nfev", kind=int)
    if restarts < 0 or max_nfev < 1:
        raise kit.KitError(f"configuration config/{source}: fit.restarts must be 0 or more "
                           "and fit.max_nfev a positive count")
    return {"genes": genes, "restarts": restarts, "seed": seed, "max_nfev": max_nfev,
            "powers": peer.settings()["powers"]}


def ci_config(name="tempco.toml"):
    """The configuration with the [ci] starts and evaluations in place of [fit]'s."""
    config = kit.load_config(name)
    config["fit"] = dict(config["fit"], restarts=kit.entry(name, config, "ci", "restarts", kind=int),
                         max_nfev=kit.entry(name, config, "ci", "max_nfev", kind=int))
    return config


# TEMPERATURES

def neighbours(temp, training=None):
    """Training temperatures next to temp, which its coefficients are fitted on."""
    training = sorted(training or kit.training())
    if temp not in training:
        raise TempcoError(f"{temp} C is not a training temperature ({', '.join(map(str, training))})")
    index = training.index(temp)
    return [training[side] for side in (index - 1, index + 1) if 0 <= side < len(training)]


def served(temp, training=None, held_out=None):
    """Held-out temperatures whose nearest training temperature is temp."""
    table = kit.devices()["temperature"]
    training = sorted(training or kit.training())
    held_out = sorted(table["held_out"] if held_out is None else held_out)
    found = []
    for held in held_out:
        distances = sorted(abs(held - candidate) for candidate in training)
        if len(distances) > 1 and distances[0] == distances[1]:
            raise TempcoError(f"held-out {held} C is as far from two training temperatures")
        if min(training, key=lambda candidate: abs(held - candidate)) == temp:
            found.append(held)
    return found


# D2 RULE

def scale_to(coefficients, tnom_fit, tnom_card):
    """Coefficients fitted on a card of tnom_fit, for a card of tnom_card (design review D2).

    Each of SCALED moves its quantity by c (T - TNOM) / TNOM, so multiplying c by
    TNOM_card / TNOM_fit in kelvin keeps the fitted slope from the card's own TNOM."""
    unknown = [name for name in coefficients if name not in COEFFICIENTS]
    if unknown:
        raise TempcoError(f"not a temperature coefficient: {', '.join(unknown)}")
    kelvin = [float(tnom) + model.KELVIN for tnom in (tnom_fit, tnom_card)]
    if not all(np.isfinite(value) and value > 0 for value in kelvin):
        raise TempcoError(f"tnom {tnom_fit!r} or {tnom_card!r} is not a temperature")
    factor = kelvin[1] / kelvin[0]
    return {name: float(value) * factor if name in SCALED else float(value)
            for name, value in coefficients.items()}


def vth_shift(card, polarity, geometry, temp, vds=0.05, vbs=0.0):
    """Vth at temp less Vth at the card's tnom, in V in ngspice's nmos convention.
    Geometry in um, biases in nfet signs."""
    sign = 1.0 if polarity == "n" else -1.0
    width, length = (size * 1e-6 for size in geometry)

    def vth(at):
        found = model.intermediates(card, polarity, width, length, sign * 1.0, sign * vds, sign * vbs, at)
        return float(np.ravel(found["Vth"])[0])

    return vth(temp) - vth(card["tnom"])


# CARD OF A FIT RECORD

def card_of(record, where="fit record"):
    """(device, polarity, geometry, temp, card) of one fit record; a garbled record fails."""
    if not isinstance(record, dict):
        raise TempcoError(f"{where}: not a JSON object")
    missing = [key for key in ("device", "temp", "geometry", "values") if key not in record]
    if missing:
        raise TempcoError(f"{where}: missing {', '.join(missing)}")
    device, temp, geometry, values = (record[key] for key in ("device", "temp", "geometry", "values"))
    try:
        polarity = kit.device(device)["polarity"]
    except (kit.KitError, TypeError):
        raise TempcoError(f"{where}: unknown device {device!r}") from None
    if isinstance(temp, bool) or not isinstance(temp, int):
        raise TempcoError(f"{where}: temperature {temp!r} is not a whole number of C")
    if (not isinstance(geometry, list) or len(geometry) != 2
            or not all(_number(size) and size > 0 for size in geometry)):
        raise TempcoError(f"{where}: geometry {geometry!r} is not a positive W, L pair")
    if not isinstance(values, dict) or not values:
        raise TempcoError(f"{where}: values is not a table of card parameters")
    bad = [name for name, value in values.items() if name not in params.PARAMETERS or not _number(value)]
    if bad:
        raise TempcoError(f"{where}: parameter {', '.join(bad)} is unknown or not a finite number")
    if values.get("tnom") != temp:
        raise TempcoError(f"{where}: tnom {values.get('tnom')!r} is not the fit temperature {temp}")
    if values.get("mobmod", 1) != 1:
        raise TempcoError(f"{where}: mobmod {values['mobmod']!r}, the uc1 range is for mobmod 1")

    card = params.defaults(polarity)
    card.update({name: float(value) for name, value in values.items()})
    geometry = (float(geometry[0]), float(geometry[1]))
    try:
        model.prepare(card, polarity, geometry[0] * 1e-6, geometry[1] * 1e-6, temp)
    except (model.ParameterError, model.GeometryError) as exc:
        raise TempcoError(f"{where}: {exc}") from None
    return device, polarity, geometry, temp, card


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and np.isfinite(value)


# EVALUATION

def with_coefficients(card, coefficients):
    trial = dict(card)
    trial.update({name: float(value) for name, value in coefficients.items()})
    return trial


def playable(card, polarity, geometry, temps):
    """False when, at one of temps, Rds is under RDS_FLOOR but not zero, or vsat under VSAT_FLOOR."""
    width, length = (size * 1e-6 for size in geometry)
    for temp in temps:
        prep = model.prepare(card, polarity, width, length, temp)
        rds0 = prep["rds0"]
        if np.any((rds0 != 0) & (rds0 < RDS_FLOOR)) or np.any(prep["vsattemp"] < VSAT_FLOOR):
            return False
    return True


def _snap(gene, low, high):
    """The part of gene's range within low .. high, on its resolution grid."""
    bottom = gene.low + np.ceil((max(low, gene.low) - gene.low) / gene.resolution - 1e-9) * gene.resolution
    top = gene.low + np.floor((min(high, gene.high) - gene.low) / gene.resolution + 1e-9) * gene.resolution
    if bottom > top + 0.5 * gene.resolution:
        raise TempcoError(f"no value of {gene.name} in {gene.low:g} .. {gene.high:g} keeps the card playable")
    return replace(gene, low=float(bottom), high=float(top))


def playable_genes(genes, card, polarity, geometry, temps):
    """Genes with the prt and at ranges cut to what keeps the card playable at temps, and
    the coefficients held because their cut range is under two steps: (genes, held).

    rds0 and vsat are linear in prt and at, so each limit is a bound of its range."""
    tnom = card["tnom"] + model.KELVIN
    ratios = [(temp + model.KELVIN) / tnom - 1.0 for temp in temps if temp != card["tnom"]]
    # A relative margin of 1e-6 keeps an L-M result on a cut bound playable despite rounding.
    rdsw_floor = (1.0 + 1e-6) * floors.rdsw_floor(card, polarity, geometry)
    vsat_floor = (1.0 + 1e-6) * VSAT_FLOOR
    low = {"prt": -np.inf, "at": -np.inf}
    high = {"prt": np.inf, "at": np.inf}
    held = {}
    if card["rdsw"] == 0:
        held["prt"] = 0.0
    elif card["rdsw"] < rdsw_floor:
        raise TempcoError(f"rdsw {card['rdsw']:g} gives an Rds under {RDS_FLOOR:g} ohm at any prt")
    for delta in ratios:
        prt = (rdsw_floor - card["rdsw"]) / delta
        at = (card["vsat"] - vsat_floor) / delta
        if delta > 0:
            low["prt"], high["at"] = max(low["prt"], prt), min(high["at"], at)
        else:
            high["prt"], low["at"] = min(high["prt"], prt), max(low["at"], at)

    found = []
    for gene in genes:
        if gene.name in low and gene.name not in held:
            gene = _snap(gene, low[gene.name], high[gene.name])
            if gene.steps < 2:
                held[gene.name] = 0.5 * (gene.low + gene.high)
                continue
        if gene.name not in held:
            found.append(gene)
    return found, held


def currents(card, found):
    return np.ravel(kernel.drain_current(card, found.polarity, found.width * 1e-6, found.length * 1e-6,
                                         found.vgs, found.vds, found.vbs, found.temp))


def scoring(found):
    return peer.Scoring(found.vgs, found.vds, found.vbs, found.current, found.vth, found.ion)


def figures(card, found, checks):
    """Worst figures of card against found; an unplayable card fails."""
    if not playable(card, found.polarity, (found.width, found.length), checks):
        raise TempcoError(f"coefficients give an Rds under {RDS_FLOOR:g} ohm or a vsat under "
                          f"{VSAT_FLOOR:g} m/s")
    return scoring(found).figures(currents(card, found))


# FIT

def starting_points(genes, polarity, restarts, seed):
    """BSIM3 defaults, then restarts draws of a fixed seed, each one resolution inside its range."""
    table = params.defaults(polarity)
    found = [("defaults", peer.inside(genes, [table[gene.name] for gene in genes]))]
    generator = np.random.default_rng(seed)
    low = np.array([gene.low for gene in genes])
    high = np.array([gene.high for gene in genes])
    for draw in range(1, restarts + 1):
        found.append((f"seed {seed} draw {draw}", peer.inside(genes, generator.uniform(low, high))))
    return found


def best_start(starts):
    """Lowest worst allowance ratio; the earlier start on a tie."""
    finite = [start for start in starts if np.isfinite(start.worst)]
    if not finite:
        raise TempcoError("no start reached a finite and playable fit")
    return min(finite, key=lambda start: start.worst)


def fit_card(card, temp, fitted, played=None, config="tempco.toml"):
    """Nine temperature coefficients of a card of tnom = temp with its DC values held.

    fitted maps each neighbouring training temperature to its training-grid fit.Points.
    played maps a held-out temperature to {grid: fit.Points}, which are only scored."""
    setup = settings(config)
    played = played or {}
    if card.get("tnom") != temp:
        raise TempcoError(f"card tnom {card.get('tnom')!r} is not its temperature {temp}")
    if not fitted:
        raise TempcoError(f"no neighbouring temperature to fit the {temp} C card on")
    pairs = [*fitted.items(), *((at, found) for at, grids in played.items() for found in grids.values())]
    polarity = pairs[0][1].polarity
    geometry = (pairs[0][1].width, pairs[0][1].length)
    for at, found in pairs:
        if found.temp != at or found.polarity != polarity or (found.width, found.length) != geometry:
            raise TempcoError(f"points at {found.temp} C are not of one bin at {at} C")
    checks = sorted(set(fitted) | set(played))
    genes, held = playable_genes(setup["genes"], card, polarity, geometry, checks)
    names = [gene.name for gene in genes]

    # SCORE AGAINST EACH NEIGHBOUR
    targets = [(found, scoring(found)) for found in fitted.values()]

    def trial(values):
        return with_coefficients(card, {**held, **dict(zip(names, values))})

    def ratio(values):
        return np.concatenate([score.ratio(currents(trial(values), found)) for found, score in targets])

    # RESTARTS
    starts = []
    for name, start in starting_points(genes, polarity, setup["restarts"], setup["seed"]):
        values, power, evaluations, _ = peer.levenberg(ratio, genes, start, setup["powers"],
                                                       setup["max_nfev"])
        error = ratio(values)
        worst = np.inf
        if np.all(np.isfinite(error)) and playable(trial(values), polarity, geometry, checks):
            worst = float(np.max(np.abs(error)))
        starts.append(Start(name, start, values, worst, power, evaluations))
    kept = best_start(starts)

    # FIGURES
    final = trial(kept.values)
    table = {at: {"training": figures(final, found, checks)} for at, found in fitted.items()}
    for at, grids in played.items():
        table[at] = {grid: figures(final, found, checks) for grid, found in grids.items()}
    coefficients = {name: float(final[name]) for name in COEFFICIENTS}
    return Tempco(temp, coefficients, sorted(fitted), sorted(played), table, kept, starts,
                  peer.at_bound(genes, kept.values), held)


def _sweep(build, device, temp):
    path = sweep.sweep_path(Path(build) / "sweeps", device, temp)
    if not path.is_file():
        raise kit.KitError(f"sweep of {device} at {temp} C is missing ({path}): run 'laveff sweep' first")
    return path


def fit_tempco(record, build="build", config="tempco.toml", where="fit record"):
    """Coefficients of one fit record's card from the kit sweeps in BUILD/sweeps."""
    device, _, geometry, temp, card = card_of(record, where)
    fitted_temps, played_temps = neighbours(temp), served(temp)
    held_out = set(kit.devices()["temperature"]["held_out"])
    if held_out & set(fitted_temps):
        raise TempcoError(f"a held-out temperature is among the neighbours of {temp} C")
    paths = {at: _sweep(build, device, at) for at in fitted_temps + played_temps}

    def grid(at, name):
        data = sweep.load(paths[at])
        if str(data["device"]) != device or float(data["temp"]) != at:
            raise TempcoError(f"{paths[at]} holds {data['device']} at {data['temp']} C")
        return fit.points(data, geometry, name)

    fitted = {at: grid(at, "training") for at in fitted_temps}
    played = {at: {name: grid(at, name) for name in GRIDS} for at in played_temps}
    return device, geometry, fit_card(card, temp, fitted, played, config)


# RECORDS

def _figures_table(found):
    table = {}
    for name in ("ratio", "above", "below"):
        worst = getattr(found, name)
        table[name] = None if worst is None else {"value": float(worst.value), "bias": list(worst.bias)}
    return table


def tempco_record(device, geometry, result):
    kept = result.kept
    return {
        "device": device, "temp": result.temp, "geometry": list(geometry), "tnom": result.temp,
        "coefficients": result.coefficients,
        "fitted": result.fitted, "played": result.played,
        "kept_start": kept.name, "power": kept.power, "at_bound": result.at_bound, "held": result.held,
        "starts": [{"name": start.name, "worst": start.worst, "power": start.power,
                    "evaluations": start.evaluations} for start in result.starts],
        "figures": {kit.temp_label(at): {grid: _figures_table(found) for grid, found in grids.items()}
                    for at, grids in result.figures.items()},
    }


def tempco_path(build, device, geometry, temp):
    return Path(build) / "tempco" / fit.record_path(build, device, geometry, temp).name


def _read(record):
    if isinstance(record, dict):
        return record, "fit record"
    path = Path(record)
    try:
        return json.loads(path.read_text()), str(path)
    except (OSError, json.JSONDecodeError) as exc:
        raise TempcoError(f"fit record {path} cannot be read: {exc}") from None


def _tempco_job(args):
    record, where, build, config = args
    device, geometry, result = fit_tempco(record, build, config, where)
    path = tempco_path(build, device, geometry, result.temp)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + f".{os.getpid()}.partial")
    partial.write_text(json.dumps(tempco_record(device, geometry, result), indent=1) + "\n")
    os.replace(partial, path)
    kept = result.kept
    return device, geometry, result.temp, kept.worst, kept.name, str(path)


def fit_all_tempco(records, build="build", jobs=None, config="tempco.toml"):
    """Coefficients of every fit record (a path or a loaded record) in a pool of
    single-thread workers; one JSON file per bin in BUILD/tempco."""
    tasks = []
    for record in records:
        loaded, where = _read(record)
        device, _, _, temp, _ = card_of(loaded, where)
        for at in neighbours(temp) + served(temp):
            _sweep(build, device, at)
        tasks.append((loaded, where, str(build), config))
    if not tasks:
        raise TempcoError("no fit records to fit temperature coefficients on")
    settings(config)

    workers = min(jobs or os.cpu_count() or 1, len(tasks))
    done = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for device, geometry, temp, worst, start, path in pool.map(_tempco_job, tasks):
            print(f"tempco {device} {geometry[0]:g}/{geometry[1]:g} {temp} C: worst {worst:.3g} allowances "
                  f"on the neighbours, from {start} -> {path}", flush=True)
            done.append(path)
    return done


def load_coefficients(paths):
    """{(device, (W, L), temp): {coefficient: value}} from tempco records, each at tnom = temp."""
    found = {}
    for path in paths:
        try:
            record = json.loads(Path(path).read_text())
            key = (record["device"], tuple(float(size) for size in record["geometry"]), record["temp"])
            coefficients = record["coefficients"]
            tnom = record["tnom"]
        except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as exc:
            raise TempcoError(f"tempco record {path} cannot be read: {exc!r}") from None
        if (not isinstance(coefficients, dict) or set(coefficients) != set(COEFFICIENTS)
                or not all(_number(value) for value in coefficients.values())):
            raise TempcoError(f"tempco record {path}: coefficients must be {', '.join(COEFFICIENTS)}, "
                              "each a finite number")
        if tnom != key[2] or len(key[1]) != 2:
            raise TempcoError(f"tempco record {path}: tnom {tnom!r} or geometry does not match the card")
        if key in found:
            raise TempcoError(f"tempco record {path}: a second record of {key}")
        found[key] = {name: float(coefficients[name]) for name in COEFFICIENTS}
    if not found:
        raise TempcoError("no tempco records")
    return found
