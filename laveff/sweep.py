import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from laveff import kit, spice

GRIDS = ("training", "held_out")
UNION = "union"     # every value of either grid on each axis; playback judges it
NEAR_VTH = "near_vth"               # fit-only points just above vth
SWEPT = (*GRIDS, NEAR_VTH)          # the grids of 'laveff sweep'; the sweep bench takes GRIDS
KELVIN = 273.15
SETTINGS = {"gmin": 1e-15, "numdgt": 10}    # set in both sweep decks


# GRIDS

def axis(spec, training=None, where="axis"):
    """Axis values from a list, a start/stop/step table, the training axis, or its midpoints."""
    if spec in ("midpoints", "training"):
        if training is None:
            raise kit.KitError(f"configuration config/grids.toml: {where} takes the {spec} of no axis")
        values = (training[1:] + training[:-1]) / 2 if spec == "midpoints" else np.array(training)
    elif isinstance(spec, list):
        if not spec or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in spec):
            raise kit.KitError(f"configuration config/grids.toml: key {where} must be a list of numbers")
        values = np.array(spec, dtype=float)
    elif isinstance(spec, dict):
        table = {where: spec}
        start, stop, step = (kit.entry("grids.toml", table, where, key) for key in ("start", "stop", "step"))
        extra = kit.entry("grids.toml", table, where, "extra", kind=list) if "extra" in spec else []
        if not step > 0 or not stop >= start:
            raise kit.KitError(f"configuration config/grids.toml: key {where} needs stop >= start and step > 0")
        if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in extra):
            raise kit.KitError(f"configuration config/grids.toml: key {where}.extra must be a list of numbers")
        count = int(round((stop - start) / step)) + 1
        values = start + step * np.arange(count)
        values = np.concatenate([values, extra])
    else:
        raise kit.KitError(f"configuration config/grids.toml: key {where} must be a list, a "
                           f"start/stop/step table, \"training\" or \"midpoints\", not {spec!r}")
    values = np.round(np.sort(values), 9) + 0.0
    if len(np.unique(values)) != len(values):
        raise kit.KitError(f"configuration config/grids.toml: key {where} repeats a value")
    return values


def grid(name):
    config = kit.load_config("grids.toml")
    training = {}
    for bias in ("vgs", "vds", "vbs"):
        where = f"training.{bias}"
        training[bias] = axis(kit.entry("grids.toml", config, "training", bias, kind=(list, dict)), where=where)
    if name == "training":
        return training
    if name == UNION:
        held = grid("held_out")
        return {bias: np.unique(np.concatenate([training[bias], held[bias]])) for bias in training}
    axes = {}
    for bias in ("vgs", "vds", "vbs"):
        spec = kit.entry("grids.toml", config, name, bias, kind=(list, dict, str))
        axes[bias] = axis(spec, training[bias], where=f"{name}.{bias}")
    return axes


def unseen(axes, temp):
    """Mask [vbs, vds, vgs] of the grid's biases that no fit saw at temp: every one at a temperature
    that no fit is trained at, and at a training temperature every one off the training grid."""
    shape = tuple(len(axes[bias]) for bias in ("vbs", "vds", "vgs"))
    if temp not in kit.training():
        return np.ones(shape, bool)
    training = grid("training")
    on = [np.any(np.isclose(np.asarray(axes[bias])[:, None], training[bias][None, :], atol=1e-9, rtol=0), axis=1)
          for bias in ("vbs", "vds", "vgs")]
    return ~(on[0][:, None, None] & on[1][None, :, None] & on[2][None, None, :])


def bias_point(section):
    """A named bias of config/grids.toml, as nfet magnitudes."""
    config = kit.load_config("grids.toml")
    return {bias: float(kit.entry("grids.toml", config, section, bias)) for bias in ("vgs", "vds", "vbs")}


def op_limit_pct():
    return float(kit.entry("grids.toml", kit.load_config("grids.toml"), "op_check", "limit_pct"))


def check_config():
    """Read every grid and bias before any deck runs, so a bad file stops the run at once."""
    training = grid("training")
    for name in (*SWEPT, UNION):
        try:
            dc_range(grid(name)["vgs"])
        except ValueError:
            raise kit.KitError(f"configuration config/grids.toml: {name}.vgs must have equal steps, "
                               "because it is a dc sweep") from None
    config = kit.load_config("grids.toml")
    points = [(section, bias_point(section)) for section in ("op_check", "ion")]
    points.append(("vth", {bias: float(kit.entry("grids.toml", config, "vth", bias)) for bias in ("vds", "vbs")}))
    for section, found in points:
        for bias, value in found.items():
            if not np.any(np.isclose(training[bias], value, atol=1e-9, rtol=0)):
                raise kit.KitError(f"configuration config/grids.toml: {section}.{bias} = {value:g} "
                                   "is not on the training grid")
    if not op_limit_pct() > 0:
        raise kit.KitError("configuration config/grids.toml: op_check.limit_pct must be positive")


def signed(values, polarity):
    """pfet biases are the nfet magnitudes with every sign flipped."""
    values = np.asarray(values, dtype=float)
    return (-values if polarity == "p" else values) + 0.0


def dc_range(values):
    steps = np.diff(values)
    if len(values) < 2 or not np.allclose(steps, steps[0], atol=1e-9, rtol=0):
        raise ValueError("a dc sweep axis must have equal steps")
    return f"{values[0]:.6g} {values[-1]:.6g} {steps[0]:.6g}"


def value_list(values):
    return " ".join(f"{v:.6g}" for v in values)


# DECKS

def models_lines(temp, header=None):
    if header:
        return f".include {header}"
    return f".lib {kit.kit_library()} {kit.devices()['section']}\n.temp {temp}"


def deck_options(temp, header=None):
    """Options that the sweep decks set, as ngspice lists them. Under signoff the header
    sets the temperature, which is then checked by the header, not here."""
    options = dict(SETTINGS)
    if not header:
        options["temp"] = temp + KELVIN
    return options


def instance_lines(subckt, sizes):
    lines = []
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vs{index} d d{index} 0")
        lines.append(f"x{index} d{index} g 0 b {subckt} w={width:g} l={length:g}")
    return "\n".join(lines)


# kit device quantities saved beside the terminal current: vth, channel current, GIDL and GISL
PROBES = ("vth", "id", "igidl", "igisl")


def probe_names(subckt, count):
    names = []
    for index in range(count):
        names.append(f"i(vs{index})")
        names += [f"@m.x{index}.m{subckt}[{item}]" for item in PROBES]
    return names


def sweep_deck(name, temp, sizes, header=None, extra=None, grids=GRIDS):
    """The I-V sweep deck over the named grids, each into its own table. extra adds lines to the
    models, instances and probes (playback places card devices beside the kit's) and sets the title
    and strict mode."""
    spec = kit.device(name)
    polarity = spec["polarity"]
    extra = extra or {}
    probes = " ".join(probe_names(spec["subckt"], len(sizes)) + extra.get("probes", []))
    values = {
        "title": extra.get("title", "I-V sweep"),
        "device": name,
        "temp": temp,
        "models": "\n".join([models_lines(temp, header)] + extra.get("models", [])),
        "instances": "\n".join([instance_lines(spec["subckt"], sizes)] + extra.get("instances", [])),
        "probes": probes,
        **SETTINGS,
    }
    outputs, blocks = {}, []
    for grid_name in grids:
        axes = grid(grid_name)
        blocks.append(spice.render(spice.template("iv_grid.sp"), {
            "label": grid_name.replace("_", "-") + " grid", "name": grid_name, "probes": probes,
            "vbs": value_list(signed(axes["vbs"], polarity)), "vgs": dc_range(signed(axes["vgs"], polarity)),
            "vds": value_list(signed(axes["vds"], polarity))}))
        outputs[f"{grid_name}.txt"] = len(axes["vgs"]) * len(axes["vds"]) * len(axes["vbs"])
    values["grids"] = "\n".join(blocks)
    text = spice.render(spice.template("iv_sweep.sp"), values)
    prefix = extra.get("prefix", "iv")
    return spice.Deck(f"{prefix}_{name}_{kit.temp_label(temp)}", text, outputs, options=deck_options(temp, header),
                      strict=extra.get("strict", False))


def op_deck(name, temp, sizes, header=None, bias=None):
    spec = kit.device(name)
    bias = bias or bias_point("op_check")
    sign = -1 if spec["polarity"] == "p" else 1
    values = {
        "device": name,
        "temp": temp,
        "models": models_lines(temp, header),
        "instances": instance_lines(spec["subckt"], sizes),
        "probes": " ".join(f"i(vs{index})" for index in range(len(sizes))),
        "vgs": f"{sign * bias['vgs']:.6g}",
        "vds": f"{sign * bias['vds']:.6g}",
        "vbs": f"{sign * bias['vbs']:.6g}",
        **SETTINGS,
    }
    text = spice.render(spice.template("op_point.sp"), values)
    return spice.Deck(f"op_{name}_{kit.temp_label(temp)}", text, {"op.txt": 1}, options=deck_options(temp, header))


# RESULTS

def unpack(table, name, sizes, polarity, grid_name):
    """Terminal current and kit probes as arrays [geometry, vbs, vds, vgs]."""
    subckt = kit.device(name)["subckt"]
    axes = grid(grid_name)
    shape = (len(axes["vbs"]), len(axes["vds"]), len(axes["vgs"]))
    expected = np.meshgrid(*(signed(axes[b], polarity) for b in ("vbs", "vds", "vgs")), indexing="ij")
    for column, want in zip(("v(b)", "v(d)", "v(g)"), expected):
        got = table.column(column).reshape(shape)
        if not np.allclose(got, want, atol=1e-9, rtol=0):
            raise spice.SpiceError(f"{name}: {grid_name} sweep is not on the planned grid ({column})")
    found = {key: np.empty((len(sizes),) + shape) for key in ("id", "vth", "channel", "gidl", "gisl")}
    # the kit reports a pfet's channel current as a magnitude; it is signed like the terminal here
    sign = -1.0 if polarity == "p" else 1.0
    for index in range(len(sizes)):
        probe = f"@m.x{index}.m{subckt}"
        found["id"][index] = table.column(f"i(vs{index})").reshape(shape)
        found["vth"][index] = table.column(f"{probe}[vth]").reshape(shape)
        found["channel"][index] = sign * table.column(f"{probe}[id]").reshape(shape)
        found["gidl"][index] = table.column(f"{probe}[igidl]").reshape(shape)
        found["gisl"][index] = table.column(f"{probe}[igisl]").reshape(shape)
    return found


def sweep_device(name, temp, workdir, sizes=None, header=None, cache=None, op_limit="config", grids=GRIDS):
    """Run the sweep over the named grids and the .op check of one device at one temperature.

    A sweep whose .op check differs by more than op_limit (%) is an error, and neither
    deck is cached; op_limit=None leaves the figure to the caller (the signoff bench)."""
    sizes = kit.geometries(sizes)
    polarity = kit.device(name)["polarity"]
    if op_limit == "config":
        op_limit = op_limit_pct()
    sweep_run = spice.run_deck(sweep_deck(name, temp, sizes, header, grids=grids), workdir, cache, store=False)
    op_run = spice.run_deck(op_deck(name, temp, sizes, header), workdir, cache, store=False)

    data = {
        "device": np.array(name),
        "polarity": np.array(polarity),
        "temp": np.array(float(temp)),
        "sizes": np.array(sizes, dtype=float),
        "ngspice": np.array(spice.version_line()),
    }
    for grid_name in grids:
        axes = grid(grid_name)
        for bias in ("vgs", "vds", "vbs"):
            data[f"{grid_name}_{bias}"] = signed(axes[bias], polarity)
        found = unpack(sweep_run.tables[f"{grid_name}.txt"], name, sizes, polarity, grid_name)
        for key, values in found.items():
            data[f"{grid_name}_{key}"] = values

    op_table = op_run.tables["op.txt"]
    data["op_id"] = np.array([op_table.column(f"i(vs{index})")[0] for index in range(len(sizes))])
    data["op_sweep_id"] = point(data, "training", **bias_point("op_check"))
    mismatch = op_mismatch_pct(data)
    if op_limit is not None and mismatch > op_limit:
        raise spice.SpiceError(
            f"{name} {temp} C: the .op deck ({deck_place(op_run)}) differs from the sweep deck "
            f"({deck_place(sweep_run)}) by {mismatch:.4g}%, over the {op_limit:g}% limit; nothing was written")
    spice.settle(sweep_run, cache)
    spice.settle(op_run, cache)
    return data


def deck_place(result):
    if result.folder is not None:
        return str(result.folder / "deck.sp")
    return f"cache entry {result.key[:12]}"


def point(data, grid_name, vgs, vds, vbs, quantity="id"):
    """One saved quantity of every geometry at one bias, given as nfet magnitudes."""
    polarity = str(data["polarity"])
    index = []
    for bias, value in (("vbs", vbs), ("vds", vds), ("vgs", vgs)):
        axis_values = data[f"{grid_name}_{bias}"]
        hits = np.flatnonzero(np.isclose(axis_values, signed(value, polarity), atol=1e-9, rtol=0))
        if len(hits) != 1:
            raise ValueError(f"{bias} = {value} is not on the {grid_name} grid")
        index.append(hits[0])
    return data[f"{grid_name}_{quantity}"][:, index[0], index[1], index[2]]


def op_mismatch_pct(data):
    """Worst difference, in %, between the .op deck and the sweep over the geometries."""
    op_id = np.asarray(data["op_id"], dtype=float)
    sweep_id = np.asarray(data["op_sweep_id"], dtype=float)
    if op_id.shape != sweep_id.shape or op_id.size == 0:
        raise ValueError("op check: the two simulations give different geometry counts")
    if not np.all(np.isfinite(op_id)) or not np.all(np.isfinite(sweep_id)) or np.any(op_id == 0):
        raise ValueError("op check: a current is zero or not a number")
    return float(np.max(np.abs(sweep_id - op_id) / np.abs(op_id)) * 100.0)


def figures(data):
    """Ion, Ioff and the kit's vth (linear region, Vbs = 0) of each geometry."""
    config = kit.load_config("grids.toml")
    ion_bias = bias_point("ion")
    off = dict(vgs=0.0, vds=ion_bias["vds"], vbs=0.0)
    ion = np.abs(point(data, "training", **ion_bias))
    ioff = np.abs(point(data, "training", **off))
    ioff_channel = np.abs(point(data, "training", **off, quantity="channel"))
    gidl = np.abs(point(data, "training", **off, quantity="gidl"))
    polarity = str(data["polarity"])
    vth_bias = {bias: float(kit.entry("grids.toml", config, "vth", bias)) for bias in ("vds", "vbs")}
    vbs = np.flatnonzero(np.isclose(data["training_vbs"], signed(vth_bias["vbs"], polarity)))[0]
    vds = np.flatnonzero(np.isclose(data["training_vds"], signed(vth_bias["vds"], polarity)))[0]
    vth = data["training_vth"][:, vbs, vds, -1]
    return {"ion": ion, "ioff": ioff, "ioff_channel": ioff_channel, "gidl": gidl, "vth": vth}


# FILES

def sweep_path(root, name, temp):
    return Path(root) / f"{name}_{kit.temp_label(temp)}.npz"


def save(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + f".{os.getpid()}.partial.npz")
    np.savez(partial, **data)
    os.replace(partial, path)


def load(path):
    with np.load(path, allow_pickle=False) as arrays:
        return {key: arrays[key] for key in arrays.files}


def _job(args):
    name, temp, build, use_cache, sizes = args
    cache = spice.Cache(Path(build) / "cache") if use_cache else None
    data = sweep_device(name, temp, Path(build) / "run", sizes=sizes, cache=cache, grids=SWEPT)
    path = sweep_path(Path(build) / "sweeps", name, temp)
    save(data, path)
    return name, temp, op_mismatch_pct(data), str(path)


def writable(folder):
    """Make the folder and prove that a file can be written there, before any deck runs."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        probe = folder / f".probe.{os.getpid()}"
        probe.write_text("")
        probe.unlink()
    except (FileExistsError, NotADirectoryError):
        spot = next((part for part in [folder, *folder.parents] if part.is_file()), folder)
        raise kit.KitError(f"{spot} is a file, not a folder") from None
    except OSError as exc:
        raise kit.KitError(f"{folder} is not writable: {exc.strerror or exc}") from None


def unique(values):
    return list(dict.fromkeys(values))


def check_run(device_names, temps, build, jobs, use_cache, output, kit_name=None):
    """Devices, temperatures, job count, ngspice and the build folders of a pool of decks, checked
    before the first deck. Returns the devices and temperatures with repeats dropped."""
    kit.kit_library(kit_name)
    device_names, temps = unique(device_names), unique(temps)
    for name in device_names:
        kit.device(name)
    for temp in temps:
        if temp not in kit.sweep_temperatures():
            raise kit.KitError(f"temperature {temp} C is not swept: the list is {kit.sweep_temperatures()}")
    if jobs is not None and jobs < 1:
        raise kit.KitError(f"--jobs must be at least 1, not {jobs}")
    spice.version_line()
    for folder in ("run", output) + (("cache",) if use_cache else ()):
        writable(Path(build) / folder)
    return device_names, temps


def sweep_all(device_names, temps, build="build", jobs=None, use_cache=True, sizes=None, kit_name=None):
    """One deck per device and temperature, run in a pool of single-thread workers."""
    check_config()
    device_names, temps = check_run(device_names, temps, build, jobs, use_cache, "sweeps", kit_name)
    sizes = kit.geometries(unique(sizes) if sizes else None)

    tasks = [(name, temp, str(build), use_cache, sizes) for name in device_names for temp in temps]
    workers = min(jobs or os.cpu_count() or 1, len(tasks))
    results = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for name, temp, mismatch, path in pool.map(_job, tasks):
            tag = " (extrapolated)" if kit.is_extrapolated(temp) else ""
            print(f"sweep {name} {temp} C{tag}: op mismatch {mismatch:.4f}% -> {path}", flush=True)
            results.append((name, temp, mismatch, path))
    return results, workers
