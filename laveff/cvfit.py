from dataclasses import dataclass

import lmfit
import numpy as np

from laveff import spice

# JUNCTION PARAMETERS
# name: (start, low, high); capacitances in F/m^2 and F/m, potentials in V
JUNCTION = {
    "cj": (1.0e-3, 1.0e-5, 1.0e-2),
    "cjsw": (1.0e-10, 1.0e-13, 1.0e-8),
    "mj": (0.4, 0.05, 0.95),
    "mjsw": (0.3, 0.05, 0.95),
    "pb": (0.7, 0.1, 2.0),
    "pbsw": (0.7, 0.1, 2.0),
}

# temperature terms, per K; pb, pbsw and pbswg fall by tpb (V/K) from tnom
JUNCTION_TEMPERATURE = {
    "tcj": (1.0e-3, -1.0e-2, 1.0e-2),
    "tcjsw": (5.0e-4, -1.0e-2, 1.0e-2),
    "tpb": (1.5e-3, -1.0e-2, 1.0e-2),
    "tpbsw": (1.5e-3, -1.0e-2, 1.0e-2),
}

# The two drain shapes give two equations per bias, so the gate-edge sidewall
# cannot be told apart from the field sidewall; it takes the field values.
TIED = {"cjswg": "cjsw", "mjswg": "mjsw", "pbswg": "pbsw", "tcjswg": "tcjsw", "tpbswg": "tpbsw"}

PB_FLOOR = 0.01   # V, ngspice clamps pb, pbsw and pbswg here


class FitError(ValueError):
    pass


def full(values):
    """Every junction parameter that the card needs, the tied ones from their partners."""
    found = dict(values)
    for name, partner in TIED.items():
        if partner in found:
            found[name] = found[partner]
    return found


def junction(values, area, perimeter, weff, reverse, delta_t=0.0):
    """Drain junction capacitance in F of BSIM3v3.3 at reverse bias (V, >= 0), delta_t = T - tnom in K.

    area in m^2, perimeter and weff in m. A perimeter under weff is all gate edge, as in ngspice."""
    values = full(values)
    reverse = np.asarray(reverse, dtype=float)
    if np.any(reverse < 0) or not np.all(np.isfinite(reverse)):
        raise FitError("junction: reverse bias must be finite and not negative")
    if not (area >= 0 and perimeter >= 0 and weff > 0):
        raise FitError("junction: area and perimeter must not be negative and weff must be positive")

    def unit(name, coefficient):
        factor = 1.0 + values.get(coefficient, 0.0) * delta_t
        return values[name] * factor if factor >= 0.0 else 0.0

    def potential(name, coefficient):
        return max(values[name] - values.get(coefficient, 0.0) * delta_t, PB_FLOOR)

    if perimeter < weff:
        bottom, field, gate = area, 0.0, perimeter
    else:
        bottom, field, gate = area, perimeter - weff, weff
    parts = (
        (unit("cj", "tcj") * bottom, potential("pb", "tpb"), values["mj"]),
        (unit("cjsw", "tcjsw") * field, potential("pbsw", "tpbsw"), values["mjsw"]),
        (unit("cjswg", "tcjswg") * gate, potential("pbswg", "tpbswg"), values["mjswg"]),
    )
    return sum(zero * (1.0 + reverse / phi) ** (-grade) for zero, phi, grade in parts)


@dataclass
class Shape:
    area: float        # m^2
    perimeter: float   # m


@dataclass
class JunctionFit:
    values: dict
    worst_pct: float   # over the points fitted
    evaluations: int


def _check(measured, shapes, reverse):
    measured = np.asarray(measured, dtype=float)
    reverse = np.asarray(reverse, dtype=float)
    if measured.shape != (len(shapes), reverse.size):
        raise FitError(f"junction data has shape {measured.shape}, not {(len(shapes), reverse.size)}")
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise FitError("junction data must be finite and positive")
    return measured, reverse


def shaped(values, shapes, weff, reverse, delta_t=0.0, width=None):
    """[shape, bias] junction capacitance; with width (m), less that of a drain of no area whose
    perimeter the card wrapper raises to W, as the C-V deck subtracts its ad = pd = 0 drain."""
    found = np.array([junction(values, shape.area, max(shape.perimeter, width or 0.0), weff, reverse, delta_t)
                      for shape in shapes])
    if width is not None:
        found = found - junction(values, 0.0, width, weff, reverse, delta_t)
    return found


def fit_junction(measured, shapes, weff, reverse, width=None):
    """cj, cjsw, mj, mjsw, pb and pbsw at the card's own temperature, from measured[shape, bias] in F."""
    measured, reverse = _check(measured, shapes, reverse)
    parameters = lmfit.Parameters()
    for name, (start, low, high) in JUNCTION.items():
        parameters.add(name, value=start, min=low, max=high)

    def residual(trial):
        values = {name: trial[name].value for name in JUNCTION}
        return ((shaped(values, shapes, weff, reverse, width=width) - measured) / measured).ravel()

    result = lmfit.minimize(residual, parameters, method="leastsq", max_nfev=4000)
    values = {name: float(result.params[name].value) for name in JUNCTION}
    worst = float(np.max(np.abs(residual(result.params)))) * 100.0
    return JunctionFit(full(values), worst, int(result.nfev))


def fit_junction_temperature(values, neighbours, shapes, weff, reverse, width=None):
    """tcj, tcjsw, tpb and tpbsw of a card with values at its tnom, on {delta_t: measured[shape, bias]}."""
    if not neighbours:
        raise FitError("no neighbouring temperature to fit the junction temperature terms on")
    checked = {delta: _check(measured, shapes, reverse)[0] for delta, measured in neighbours.items()}
    reverse = np.asarray(reverse, dtype=float)
    parameters = lmfit.Parameters()
    for name, (start, low, high) in JUNCTION_TEMPERATURE.items():
        parameters.add(name, value=start, min=low, max=high)

    def residual(trial):
        found = {**values, **{name: trial[name].value for name in JUNCTION_TEMPERATURE}}
        errors = []
        for delta, measured in checked.items():
            model = shaped(found, shapes, weff, reverse, delta, width)
            errors.append(((model - measured) / measured).ravel())
        return np.concatenate(errors)

    result = lmfit.minimize(residual, parameters, method="leastsq", max_nfev=4000)
    found = {**values, **{name: float(result.params[name].value) for name in JUNCTION_TEMPERATURE}}
    worst = float(np.max(np.abs(residual(result.params)))) * 100.0
    return JunctionFit(full(found), worst, int(result.nfev))


# GATE PARAMETERS
# name: (start, low, high); fitted with ngspice on the card, capmod = 3
GATE = {
    "cgso": (2.0e-10, 0.0, 2.0e-9),      # F/m
    "cgsl": (1.0e-10, 0.0, 2.0e-9),      # F/m
    "ckappa": (0.6, 0.05, 5.0),          # V
    "dlc": (0.0, -5.0e-8, 5.0e-8),       # m
    "noff": (1.0, 0.1, 4.0),
    "voffcv": (0.0, -0.5, 0.5),          # V
    "acde": (1.0, 0.4, 1.6),             # m/V
    "moin": (15.0, 5.0, 25.0),
    "cf": (1.0e-10, 0.0, 5.0e-10),       # F/m
}
# each power p fits sum |r|^p, from the step before, towards the worst point
POWERS = (2, 6, 12)
# drain and source overlaps of a symmetric device
TIED_GATE = {"cgdo": "cgso", "cgdl": "cgsl"}
CAPMOD = 3
FREQUENCY = 1.0e6     # Hz
NUMDGT = 12


def gate_values(values):
    found = {"capmod": CAPMOD, **values}
    for name, partner in TIED_GATE.items():
        if partner in found:
            found[name] = found[partner]
    return found


def gate_deck(dc, cap, polarity, geometry, temp, vgs, vds, name="cvfit"):
    """The card's own model, no wrapper, at W and L in um; vgs and vds as magnitudes in V."""
    from laveff.bsim3 import card as card_writer

    sign = 1.0 if polarity == "n" else -1.0
    model = card_writer.model_card(name, polarity, {**dc, **gate_values(cap)}, {"js": 0.0, "jsw": 0.0})
    values = {"name": name, "temp": f"{float(temp):g}", "model": model.rstrip(),
              "width": f"{geometry[0]:g}u", "length": f"{geometry[1]:g}u", "numdgt": NUMDGT,
              "frequency": f"{FREQUENCY:g}",
              "vds": " ".join(f"{sign * value:.6g}" for value in vds),
              "vgs": " ".join(f"{sign * value:.6g}" for value in vgs)}
    text = spice.render(spice.template("cv_fit.sp"), values)
    return spice.Deck(f"cvfit_{polarity}_{geometry[0]:g}x{geometry[1]:g}", text,
                      {"cv.txt": len(vgs) * len(vds)}, options={"numdgt": NUMDGT}, strict=True)


def gate_cv(dc, cap, polarity, geometry, temp, vgs, vds, workdir):
    """(cgg, cgd) of the card, each [vds, vgs] in F."""
    deck = gate_deck(dc, cap, polarity, geometry, temp, vgs, vds)
    result = spice.run_deck(deck, workdir, store=True)
    table = result.tables["cv.txt"]
    shape = (len(vds), len(vgs))
    return table.column("cgg").reshape(shape), table.column("cgd").reshape(shape)


@dataclass
class GateFit:
    values: dict
    worst_cgg_pct: float
    worst_cgd_pct: float    # of Cgg
    evaluations: int


def gate_errors(card, kit_cgg, kit_cgd):
    """Errors in % of the kit's Cgg: (cgg, cgd), each [vds, vgs]."""
    card_cgg, card_cgd = card
    return 100.0 * (card_cgg - kit_cgg) / kit_cgg, 100.0 * (card_cgd - kit_cgd) / kit_cgg


def fit_gate(dc, polarity, geometry, temp, kit_cgg, kit_cgd, vgs, vds, workdir, max_nfev=400):
    """Gate parameters of one bin at its card temperature on the kit's training C-V points."""
    kit_cgg, kit_cgd = (np.asarray(item, dtype=float) for item in (kit_cgg, kit_cgd))
    shape = (len(vds), len(vgs))
    if kit_cgg.shape != shape or kit_cgd.shape != shape:
        raise FitError(f"gate C-V data has shapes {kit_cgg.shape} and {kit_cgd.shape}, not {shape}")
    if not (np.all(np.isfinite(kit_cgg)) and np.all(np.isfinite(kit_cgd)) and np.all(kit_cgg > 0)):
        raise FitError("gate C-V data must be finite, with every Cgg positive")
    parameters = lmfit.Parameters()
    starts = {**{name: start for name, (start, _, _) in GATE.items()}, "dlc": float(dc.get("lint", 0.0))}
    for name, (_, low, high) in GATE.items():
        parameters.add(name, value=min(max(starts[name], low), high), min=low, max=high)
    count = {"calls": 0}
    kept = None

    for power in POWERS:
        def residual(trial):
            count["calls"] += 1
            values = {name: trial[name].value for name in GATE}
            cgg, cgd = gate_errors(gate_cv(dc, values, polarity, geometry, temp, vgs, vds, workdir),
                                   kit_cgg, kit_cgd)
            error = np.concatenate([cgg.ravel(), cgd.ravel()]) / 5.0
            return np.sign(error) * np.abs(error) ** (power / 2)

        result = lmfit.minimize(residual, parameters, method="leastsq", max_nfev=max_nfev, epsfcn=1e-6)
        parameters = result.params
        values = gate_values({name: float(parameters[name].value) for name in GATE})
        cgg, cgd = gate_errors(gate_cv(dc, values, polarity, geometry, temp, vgs, vds, workdir), kit_cgg, kit_cgd)
        worst = max(float(np.max(np.abs(cgg))), float(np.max(np.abs(cgd))))
        if kept is None or worst < kept[0]:
            kept = (worst, GateFit(values, float(np.max(np.abs(cgg))), float(np.max(np.abs(cgd))), 0))
    kept[1].evaluations = count["calls"]
    return kept[1]


# STUDY
# Capacitance fits of a few bins against the kit's C-V sweep, reported and not gated

STUDY_TEMPS = (25, 150)


def _study_job(args):
    import json
    from pathlib import Path

    from laveff import cvsweep, kit
    from laveff.bsim3 import model, params

    device, size, temp, build, fits = args
    data = cvsweep.load(cvsweep.cv_path(Path(build) / "cv", device, temp))
    index = [tuple(np.round(row, 6)) for row in data["sizes"]].index(tuple(np.round(size, 6)))
    record = json.loads((Path(fits) / f"{device}_{size[0]:g}x{size[1]:g}_{kit.temp_label(temp)}.json").read_text())
    polarity = kit.device(device)["polarity"]
    dc = record["values"]
    workdir = Path(build) / "run"
    vds = [float(value) for value in data["vds"]]

    gate = fit_gate(dc, polarity, size, temp, data["training_cgg"][index], data["training_cgd"][index],
                    data["training_vgs"], vds, workdir)
    held = gate_errors(gate_cv(dc, gate.values, polarity, size, temp, data["held_out_vgs"], vds, workdir),
                       data["held_out_cgg"][index], data["held_out_cgd"][index])

    card = {**params.defaults(polarity), **dc}
    weff = float(np.ravel(model.prepare(card, polarity, size[0] * 1e-6, size[1] * 1e-6, temp)["weff"])[0])
    shapes = [Shape(area * 1e-12, perimeter * 1e-6) for area, perimeter in zip(data["ad"], data["pd"])]
    width = size[0] * 1e-6
    junction_fit = fit_junction(data["training_cj"][index], shapes, weff, data["training_vr"], width)
    found = shaped(junction_fit.values, shapes, weff, data["held_out_vr"], width=width)
    held_junction = 100.0 * np.abs(found - data["held_out_cj"][index]) / data["held_out_cj"][index]
    return {"device": device, "size": size, "temp": temp, "gate": gate, "junction": junction_fit,
            "held_cgg": float(np.max(np.abs(held[0]))), "held_cgd": float(np.max(np.abs(held[1]))),
            "held_junction": float(np.max(held_junction))}


def study(build, fits, out, tag, jobs=None):
    """Gate and junction fits of the cells' two bins at STUDY_TEMPS into out/cv_fit.md."""
    from concurrent.futures import ProcessPoolExecutor
    from pathlib import Path

    from laveff import kit

    bins = [(device, tuple(kit.device(device)["cell_size"]), temp)
            for device in ("nfet_01v8", "pfet_01v8_hvt") for temp in STUDY_TEMPS]
    tasks = [(device, size, temp, str(build), str(fits)) for device, size, temp in bins]
    with ProcessPoolExecutor(max_workers=min(jobs or len(tasks), len(tasks))) as pool:
        results = list(pool.map(_study_job, tasks))
    lines = [
        f"<!-- generated by 'laveff study cv-fit' from build/cv and models/fits; run {tag} -->",
        "# Capacitance fit study",
        "",
        f"Run: {tag}. The gate parameters of BSIM3v3 capmod {CAPMOD} ({', '.join(GATE)}; cgdo and cgdl "
        "tied to cgso and cgsl) were fitted with lmfit, running ngspice on the card with its DC values held, "
        f"to the kit's Cgg and Cgd on the training C-V points, with the powers {', '.join(map(str, POWERS))} "
        "towards the worst point. The junction parameters were fitted in BSIM3's closed form, which a test "
        "checks against ngspice, to the kit's drain junction of both shapes. Errors are the worst over the "
        "held-out C-V points, Cgg and the junction in % of their own value and Cgd in % of Cgg. These "
        "figures are reported, not gated, and no card carries them yet.",
        "",
        "| device | W/L (um) | T (C) | ngspice runs | Cgg training | Cgg held-out | Cgd training | Cgd held-out "
        "| junction training | junction held-out |",
        "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |",
    ]
    for found in results:
        gate, junction_fit = found["gate"], found["junction"]
        lines.append(f"| {found['device']} | {found['size'][0]:g}/{found['size'][1]:g} | {found['temp']} | "
                     f"{gate.evaluations} | {gate.worst_cgg_pct:.2f} | {found['held_cgg']:.2f} | "
                     f"{gate.worst_cgd_pct:.2f} | {found['held_cgd']:.2f} | {junction_fit.worst_pct:.2f} | "
                     f"{found['held_junction']:.2f} |")
    lines += ["", "## Fitted values", ""]
    for found in results:
        values = {**found["gate"].values, **found["junction"].values}
        text = ", ".join(f"{name} = {value:.4g}" for name, value in values.items())
        lines.append(f"- {found['device']} {found['size'][0]:g}/{found['size'][1]:g} at {found['temp']} C: {text}")
    path = Path(out) / "cv_fit.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
