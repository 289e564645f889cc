import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from laveff import kit, spice

GRIDS = ("training", "held_out")


# GRIDS

def axis(spec, training=None):
    if spec == "midpoints":
        values = (training[1:] + training[:-1]) / 2
    elif isinstance(spec, list):
        values = np.array(spec, dtype=float)
    else:
        count = int(round((spec["stop"] - spec["start"]) / spec["step"])) + 1
        values = spec["start"] + spec["step"] * np.arange(count)
        values = np.concatenate([values, spec.get("extra", [])])
    return np.round(np.sort(values), 9) + 0.0


def grid(name):
    config = kit.load_config("grids.toml")
    training = {bias: axis(config["training"][bias]) for bias in ("vgs", "vds", "vbs")}
    if name == "training":
        return training
    return {bias: axis(config[name][bias], training[bias]) for bias in ("vgs", "vds", "vbs")}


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


def instance_lines(subckt, sizes):
    lines = []
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vs{index} d d{index} 0")
        lines.append(f"x{index} d{index} g 0 b {subckt} w={width:g} l={length:g}")
    return "\n".join(lines)


def probe_names(subckt, count):
    names = []
    for index in range(count):
        names += [f"i(vs{index})", f"@m.x{index}.m{subckt}[vth]"]
    return names


def sweep_deck(name, temp, sizes, header=None):
    spec = kit.device(name)
    polarity = spec["polarity"]
    values = {
        "device": name,
        "temp": temp,
        "models": models_lines(temp, header),
        "instances": instance_lines(spec["subckt"], sizes),
        "probes": " ".join(probe_names(spec["subckt"], len(sizes))),
    }
    outputs = {}
    for grid_name in GRIDS:
        axes = grid(grid_name)
        values[f"{grid_name}_vbs"] = value_list(signed(axes["vbs"], polarity))
        values[f"{grid_name}_vgs"] = dc_range(signed(axes["vgs"], polarity))
        values[f"{grid_name}_vds"] = value_list(signed(axes["vds"], polarity))
        outputs[f"{grid_name}.txt"] = len(axes["vgs"]) * len(axes["vds"]) * len(axes["vbs"])
    text = spice.render(spice.template("iv_sweep.sp"), values)
    return spice.Deck(f"iv_{name}_{kit.temp_label(temp)}", text, outputs)


def op_deck(name, temp, sizes, header=None, bias=None):
    spec = kit.device(name)
    bias = bias or kit.load_config("grids.toml")["op_check"]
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
    }
    text = spice.render(spice.template("op_point.sp"), values)
    return spice.Deck(f"op_{name}_{kit.temp_label(temp)}", text, {"op.txt": 1})


# RESULTS

def unpack(table, name, sizes, polarity, grid_name):
    """Currents and vth as arrays [geometry, vbs, vds, vgs]."""
    subckt = kit.device(name)["subckt"]
    axes = grid(grid_name)
    shape = (len(axes["vbs"]), len(axes["vds"]), len(axes["vgs"]))
    expected = np.meshgrid(*(signed(axes[b], polarity) for b in ("vbs", "vds", "vgs")), indexing="ij")
    for column, want in zip(("v(b)", "v(d)", "v(g)"), expected):
        got = table.column(column).reshape(shape)
        if not np.allclose(got, want, atol=1e-9, rtol=0):
            raise spice.SpiceError(f"{name}: {grid_name} sweep is not on the planned grid ({column})")
    current = np.empty((len(sizes),) + shape)
    vth = np.empty_like(current)
    for index in range(len(sizes)):
        current[index] = table.column(f"i(vs{index})").reshape(shape)
        vth[index] = table.column(f"@m.x{index}.m{subckt}[vth]").reshape(shape)
    return current, vth


def sweep_device(name, temp, workdir, sizes=None, header=None, cache=None):
    """Run the sweep and the .op check of one device at one temperature."""
    sizes = kit.geometries(sizes)
    polarity = kit.device(name)["polarity"]
    sweep = spice.run_deck(sweep_deck(name, temp, sizes, header), workdir, cache)
    op = spice.run_deck(op_deck(name, temp, sizes, header), workdir, cache)

    data = {
        "device": np.array(name),
        "polarity": np.array(polarity),
        "temp": np.array(float(temp)),
        "sizes": np.array(sizes, dtype=float),
        "ngspice": np.array(spice.version_line()),
    }
    for grid_name in GRIDS:
        axes = grid(grid_name)
        for bias in ("vgs", "vds", "vbs"):
            data[f"{grid_name}_{bias}"] = signed(axes[bias], polarity)
        current, vth = unpack(sweep.tables[f"{grid_name}.txt"], name, sizes, polarity, grid_name)
        data[f"{grid_name}_id"] = current
        data[f"{grid_name}_vth"] = vth

    op_table = op.tables["op.txt"]
    data["op_id"] = np.array([op_table.column(f"i(vs{index})")[0] for index in range(len(sizes))])
    data["op_sweep_id"] = point(data, "training", **kit.load_config("grids.toml")["op_check"])
    return data


def point(data, grid_name, vgs, vds, vbs, **_):
    """Currents of every geometry at one bias, given as nfet magnitudes."""
    polarity = str(data["polarity"])
    index = []
    for bias, value in (("vbs", vbs), ("vds", vds), ("vgs", vgs)):
        axis_values = data[f"{grid_name}_{bias}"]
        hits = np.flatnonzero(np.isclose(axis_values, signed(value, polarity), atol=1e-9, rtol=0))
        if len(hits) != 1:
            raise ValueError(f"{bias} = {value} is not on the {grid_name} grid")
        index.append(hits[0])
    return data[f"{grid_name}_id"][:, index[0], index[1], index[2]]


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
    ion_bias = config["ion"]
    ion = np.abs(point(data, "training", **ion_bias))
    ioff = np.abs(point(data, "training", vgs=0.0, vds=ion_bias["vds"], vbs=0.0))
    polarity = str(data["polarity"])
    vbs = np.flatnonzero(np.isclose(data["training_vbs"], signed(config["vth"]["vbs"], polarity)))[0]
    vds = np.flatnonzero(np.isclose(data["training_vds"], signed(config["vth"]["vds"], polarity)))[0]
    vth = data["training_vth"][:, vbs, vds, -1]
    return {"ion": ion, "ioff": ioff, "vth": vth}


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
    workdir = Path(build) / "run" / f"{name}_{kit.temp_label(temp)}"
    cache = spice.Cache(Path(build) / "cache") if use_cache else None
    data = sweep_device(name, temp, workdir, sizes=sizes, cache=cache)
    path = sweep_path(Path(build) / "sweeps", name, temp)
    save(data, path)
    return name, temp, op_mismatch_pct(data), str(path)


def sweep_all(device_names, temps, build="build", jobs=None, use_cache=True, sizes=None, kit_name=None):
    """One deck per device and temperature, run in a pool of single-thread workers."""
    kit.kit_library(kit_name)
    for name in device_names:
        kit.device(name)
    sizes = kit.geometries(sizes)
    for temp in temps:
        if temp not in kit.temperatures():
            raise kit.KitError(f"temperature {temp} C is not swept: the list is {kit.temperatures()}")
    spice.version_line()
    tasks = [(name, temp, str(build), use_cache, sizes) for name in device_names for temp in temps]
    jobs = jobs or os.cpu_count() or 1
    results = []
    with ProcessPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
        for name, temp, mismatch, path in pool.map(_job, tasks):
            tag = " (extrapolated)" if kit.is_extrapolated(temp) else ""
            print(f"sweep {name} {temp} C{tag}: op mismatch {mismatch:.4f}% -> {path}", flush=True)
            results.append((name, temp, mismatch, path))
    return results
