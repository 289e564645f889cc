import datetime
import hashlib
import subprocess
from pathlib import Path

import numpy as np

from laveff import kit, sweep


def run_tag():
    """Date, commit and configuration hash of the run that makes a report."""
    root = kit.ROOT
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
        commit += "+changes" if dirty else ""
    except (OSError, subprocess.CalledProcessError):
        commit = "no-git"
    digest = hashlib.sha256()
    for path in sorted(kit.CONFIG.glob("*.toml")):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"{date}, commit {commit}, config {digest.hexdigest()[:12]}"


def temp_text(temp):
    return f"{temp:g} (extrapolated)" if kit.is_extrapolated(temp) else f"{temp:g}"


def sweep_rows(folder):
    rows = []
    names = list(kit.devices()["devices"])
    for name in names:
        for temp in kit.temperatures():
            path = sweep.sweep_path(folder, name, temp)
            if not path.is_file():
                raise FileNotFoundError(f"sweep result {path} is missing: run 'laveff sweep' first")
            data = sweep.load(path)
            found = sweep.figures(data)
            mismatch = sweep.op_mismatch_pct(data)
            for index, (width, length) in enumerate(data["sizes"]):
                rows.append({
                    "device": name, "w": width, "l": length, "temp": temp,
                    "ion_ua": found["ion"][index] * 1e6,
                    "ioff_pa": found["ioff"][index] * 1e12,
                    "vth_v": found["vth"][index],
                    "op_pct": mismatch,
                })
    return rows


def sweep_markdown(rows, tag):
    grids = kit.load_config("grids.toml")
    ion = grids["ion"]
    lines = [
        "# Kit device sweeps",
        "",
        f"Run: {tag}. Kit sky130A, section tt, {spice_version()}.",
        "",
        f"Ion is |Id| at |Vgs| = {ion['vgs']} V, |Vds| = {ion['vds']} V, Vbs = 0. "
        f"Ioff is |Id| at Vgs = 0 and the same Vds. vth is the kit's own figure at "
        f"|Vds| = {grids['vth']['vds']:g} V and Vbs = {grids['vth']['vbs']:g}. "
        "The .op column is the worst difference between the separate operating-point deck and the sweep "
        f"over the geometries of that device and temperature (bias {grids['op_check']['vgs']}, "
        f"{grids['op_check']['vds']}, {grids['op_check']['vbs']} V as nfet Vgs, Vds, Vbs).",
        "",
        "The kit model is built for -40 to 125 C, so the 150 C rows are extrapolated.",
        "",
        "| device | W/L (um) | T (C) | Ion (uA) | Ioff (pA) | vth (V) | .op vs sweep (%) |",
        "| --- | --- | --- | ---: | ---: | ---: | ---: |",
    ]
    for row in rows:
        lines.append(
            f"| {row['device']} | {row['w']:g}/{row['l']:g} | {temp_text(row['temp'])} | "
            f"{row['ion_ua']:.2f} | {row['ioff_pa']:.3g} | {row['vth_v']:.4f} | {row['op_pct']:.2g} |"
        )
    return "\n".join(lines) + "\n"


def spice_version():
    from laveff import spice

    return spice.version_line()


def iv_plot(folder, name, path, tag):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec = kit.device(name)
    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=90)
    styles = {-40: ":", 25: "-", 150: "--"}
    for temp, style in styles.items():
        data = sweep.load(sweep.sweep_path(folder, name, temp))
        sizes = [tuple(size) for size in data["sizes"]]
        index = sizes.index(tuple(spec["cell_size"]))
        vbs = int(np.flatnonzero(np.isclose(data["training_vbs"], 0.0))[0])
        vds = np.abs(data["training_vds"])
        for vgs in (0.9, 1.2, 1.5, 1.8):
            column = int(np.flatnonzero(np.isclose(np.abs(data["training_vgs"]), vgs))[0])
            current = np.abs(data["training_id"][index, vbs, :, column]) * 1e6
            label = f"{temp:g} C" + (" (extrapolated)" if kit.is_extrapolated(temp) else "") if vgs == 1.8 else None
            ax.plot(vds, current, style, color=f"C{[0.9, 1.2, 1.5, 1.8].index(vgs)}", label=label)
    width, length = spec["cell_size"]
    ax.set_title(f"{name} {width:g}/{length:g}, Vbs = 0, |Vgs| = 0.9, 1.2, 1.5, 1.8 V (bottom to top)", fontsize=8)
    ax.set_xlabel("|Vds| (V)")
    ax.set_ylabel("|Id| (uA)")
    ax.legend(fontsize=7, title="line style", title_fontsize=7)
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.01, f"run {tag}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def sweep_report(folder, out):
    out.mkdir(parents=True, exist_ok=True)
    tag = run_tag()
    rows = sweep_rows(folder)
    written = [out / "sweeps.md"]
    written[0].write_text(sweep_markdown(rows, tag))
    for name in kit.devices()["devices"]:
        path = out / f"iv_{name}.png"
        iv_plot(folder, name, path, tag)
        written.append(path)
    return written
