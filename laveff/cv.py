import re

import numpy as np

from laveff import kit, spice, sweep

EPSILON_OX = 3.9 * 8.854e-12   # F/m
MICRON = 1e-6                  # kit scale = 1.0u


# SETTINGS

def check_sizes(sizes, where="configuration config/cgg.toml: key sizes"):
    """Cgg sizes must be swept geometries of one width with at least two lengths."""
    if not isinstance(sizes, list) or not all(
        isinstance(size, (list, tuple)) and len(size) == 2
        and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in size)
        for size in sizes
    ):
        raise kit.KitError(f"{where} must be a list of [W, L] pairs")
    sizes = kit.geometries([tuple(float(v) for v in size) for size in sizes])
    if len(set(sizes)) != len(sizes):
        raise kit.KitError(f"{where} repeats a geometry")
    if len({width for width, _ in sizes}) != 1:
        raise kit.KitError(f"{where} must hold one width, not {sorted({w for w, _ in sizes})}")
    if len(sizes) < 2:
        raise kit.KitError(f"{where} needs at least two lengths")
    return sizes


DIGITS = 12


def settings():
    config = kit.load_config("cgg.toml")
    found = {key: float(kit.entry("cgg.toml", config, key)) for key in ("frequency", "vgs", "linearity_pct")}
    for key, value in found.items():
        if not value > 0:
            raise kit.KitError(f"configuration config/cgg.toml: key {key} must be positive")
    found["sizes"] = check_sizes(kit.entry("cgg.toml", config, "sizes", kind=list))
    return found


# DECK

def cgg_deck(name, temp, sizes, frequency, vgs):
    spec = kit.device(name)
    gate = float(sweep.signed(vgs, spec["polarity"]))
    gates, instances, capacitances = [], [], []
    for index, (width, length) in enumerate(sizes):
        gates.append(f"vg{index} g{index} 0 dc {gate:.6g} ac 1")
        instances.append(f"x{index} d g{index} 0 b {spec['subckt']} w={width:g} l={length:g}")
        capacitances.append(f"let cgg{index} = -imag(i(vg{index})) / (2 * pi * {frequency:.6g})")
    values = {
        "device": name,
        "temp": temp,
        "models": sweep.models_lines(temp),
        "gates": "\n".join(gates),
        "instances": "\n".join(instances),
        "currents": " ".join(f"i(vg{index})" for index in range(len(sizes))),
        "frequency": f"{frequency:.6g}",
        "capacitances": "\n".join(capacitances),
        "names": " ".join(f"cgg{index}" for index in range(len(sizes))),
        "numdgt": DIGITS,
    }
    text = spice.render(spice.template("cgg.sp"), values)
    options = {"numdgt": DIGITS, "temp": temp + sweep.KELVIN}
    return spice.Deck(f"cgg_{name}_{kit.temp_label(temp)}", text, {"cgg.txt": 1}, options=options)


# FIT

def line(lengths, cgg):
    """Least-squares straight line Cgg = slope L + intercept."""
    lengths = np.asarray(lengths, dtype=float)
    cgg = np.asarray(cgg, dtype=float)
    if lengths.shape != cgg.shape or lengths.ndim != 1:
        raise ValueError("Cgg fit: lengths and capacitances differ in count")
    if not np.all(np.isfinite(lengths)) or not np.all(np.isfinite(cgg)):
        raise ValueError("Cgg fit: a length or a capacitance is not a number")
    if len(np.unique(lengths)) < 2:
        raise ValueError("Cgg fit: needs at least two different lengths")
    centre = lengths.mean()
    slope = np.sum((lengths - centre) * (cgg - cgg.mean())) / np.sum((lengths - centre) ** 2)
    return float(slope), float(cgg.mean() - slope * centre)


def worst_residual_pct(lengths, cgg, slope, intercept):
    """Largest distance of a point from the line, in % of its own Cgg."""
    lengths = np.asarray(lengths, dtype=float)
    cgg = np.asarray(cgg, dtype=float)
    if cgg.size == 0 or np.any(cgg <= 0):
        raise ValueError("Cgg fit: a capacitance is zero or negative")
    return float(np.max(np.abs(cgg - (slope * lengths + intercept)) / cgg) * 100.0)


def oxide(width, lengths, cgg):
    """tox from the slope of Cgg over L at one width, sizes in m.

    Cgg(L) = Cox_eff W (L - dL) + C_fixed W, so the slope is Cox_eff W. W is taken as
    the drawn width. The kit's capacitance cards of these devices have dwc = 0, and
    any length offset (dlc, lint) falls into the intercept."""
    slope, intercept = line(lengths, cgg)
    if not slope > 0:
        raise ValueError(f"Cgg fit: slope {slope:.4g} F/m is not positive")
    cox = slope / width
    return {"slope": slope, "intercept": intercept, "cox": cox, "tox": EPSILON_OX / cox}


# RUN

def measure(name, temp, workdir, cache=None, sizes=None):
    """Cgg at |Vgs| = vgs, Vds = Vbs = 0 for each size, and the tox it gives."""
    config = settings()
    sizes = config["sizes"] if sizes is None else check_sizes(list(sizes), where="Cgg sizes")
    kit.device(name)
    if isinstance(temp, bool) or not isinstance(temp, int) or temp not in kit.sweep_temperatures():
        raise kit.KitError(f"temperature {temp} C is not swept: the list is {kit.sweep_temperatures()}")
    deck = cgg_deck(name, temp, sizes, config["frequency"], config["vgs"])
    run = spice.run_deck(deck, workdir, cache, store=False)

    table = run.tables["cgg.txt"]
    where = f"{name} {temp} C Cgg deck ({sweep.deck_place(run)})"
    if not np.isclose(table.column("frequency")[0], config["frequency"], rtol=1e-9, atol=0):
        raise spice.SpiceError(f"{where}: ran at {table.column('frequency')[0]:g} Hz, "
                               f"not {config['frequency']:g} Hz")
    cgg = np.array([table.column(f"cgg{index}")[0] for index in range(len(sizes))])
    if not np.all(np.isfinite(cgg)) or np.any(cgg <= 0):
        raise spice.SpiceError(f"{where}: a Cgg is zero, negative or not a number: {cgg.tolist()}")

    width = sizes[0][0] * MICRON
    lengths = np.array([length for _, length in sizes]) * MICRON
    try:
        found = oxide(width, lengths, cgg)
        residual = worst_residual_pct(lengths, cgg, found["slope"], found["intercept"])
    except ValueError as exc:
        raise spice.SpiceError(f"{where}: {exc}") from None
    if residual > config["linearity_pct"]:
        raise spice.SpiceError(f"{where}: Cgg is {residual:.3g}% off a straight line in L, over the "
                               f"{config['linearity_pct']:g}% limit, so no tox is taken")
    spice.settle(run, cache)

    return dict(found, device=name, temp=temp, sizes=sizes, cgg=cgg, residual_pct=residual,
                frequency=config["frequency"], vgs=config["vgs"])


def tox(device, temp, workdir, cache=None):
    """Electrical oxide thickness in m, fixed for the fits of this device and temperature."""
    return measure(device, temp, workdir, cache)["tox"]


# KIT FIGURE

TOXE = re.compile(r"\btoxe\s*=\s*(\S+)", re.IGNORECASE)


def kit_toxe(name):
    """The kit's own toxe of a device, as a comparison figure. The fits never take it."""
    subckt = kit.device(name)["subckt"]
    start = re.compile(rf"^\s*\.subckt\s+{re.escape(subckt)}\s", re.IGNORECASE)
    end = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
    values = set()
    blocks = 0
    for path in spice.model_files(sweep.models_lines(25)):
        inside = False
        for line_text in path.read_text(errors="replace").splitlines():
            if start.match(line_text):
                inside = True
                blocks += 1
            elif inside and end.match(line_text):
                inside = False
            elif inside and not line_text.lstrip().startswith("*"):
                for text in TOXE.findall(line_text):
                    if not re.fullmatch(spice.NUMBER, text):
                        raise kit.KitError(f"{subckt}: toxe = {text} in {path} is not a plain number")
                    values.add(float(text))
    if blocks != 1:
        raise kit.KitError(f"{subckt} is defined {blocks} times in the kit library, not once")
    if len(values) != 1:
        raise kit.KitError(f"{subckt}: the kit cards give toxe {sorted(values) or 'nowhere'}, not one value")
    return values.pop()
