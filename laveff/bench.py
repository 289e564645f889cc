import os
from pathlib import Path

from laveff import kit, sweep


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_TEMP", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise kit.KitError(f"bench must run under signoff: {', '.join(missing)} not set")
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise kit.KitError(f"signoff header {header} is missing")
    return header, int(round(float(os.environ["SIGNOFF_TEMP"]))), Path(os.environ["SIGNOFF_DIR"])


def worst(values):
    values = list(values)
    if not values:
        raise ValueError("no figure to take the worst of")
    return max(values)


def sweep_bench():
    header, temp, folder = environment()
    if kit.is_extrapolated(temp):
        print(f"# {temp} C lies above the kit model's range: figures are extrapolated")
    mismatches = []
    for name, spec in kit.devices()["devices"].items():
        data = sweep.sweep_device(name, temp, folder / "run", header=header, op_limit=None)
        mismatch = sweep.op_mismatch_pct(data)
        mismatches.append(mismatch)
        sizes = [tuple(size) for size in data["sizes"]]
        index = sizes.index(tuple(spec["cell_size"]))
        found = sweep.figures(data)
        print(f"{name}_op_mismatch_pct = {mismatch:.6g}")
        print(f"{name}_ion_ua = {found['ion'][index] * 1e6:.6g}")
        print(f"{name}_ioff_pa = {found['ioff'][index] * 1e12:.6g}")
        print(f"{name}_vth_v = {found['vth'][index]:.6g}", flush=True)
    print(f"op_mismatch_pct = {worst(mismatches):.6g}")
    return 0


def evaluator_bench():
    from laveff.bsim3 import check

    _, temp, folder = environment()
    results = check.run(temp, folder / "run")
    for name, found in results.items():
        print(f"{name}_rel_diff = {found['worst_rel']:.6g}")
        print(f"{name}_abs_diff_a = {found['worst_abs']:.6g}")
    print(f"worst_rel_diff = {worst(found['worst_rel'] for found in results.values()):.6g}")
    print(f"worst_abs_diff_a = {worst(found['worst_abs'] for found in results.values()):.6g}")
    return 0


def run(name):
    return {"sweep": sweep_bench, "evaluator": evaluator_bench}[name]()
