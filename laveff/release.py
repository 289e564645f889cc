import json
import os
import shutil
import sys
import tempfile
import zipfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from laveff import cards, kit, playback, tempco
from laveff.records import check_record, load_records

LIMITS = {"above": 5.0, "below": 1.0}   # % of the kit current above vth, % of Ion below
HISTOGRAMS = {"device": "errors_by_device.png", "temperature": "errors_by_temperature.png"}
FIGURE = {"figsize": (6.0, 4.0), "dpi": 100}
DECADES = 5     # histogram span below each limit
COLOURS = ["tab:blue", "tab:cyan", "tab:green", "tab:orange", "tab:red", "tab:brown"]   # cold to hot


def _play(args):
    folder, temp, workdir = args
    return temp, playback.play(folder, temp, Path(workdir) / f"playback_{kit.temp_label(temp)}")


def judge(found, limits=LIMITS):
    """Worst figures of each bin over the corners its card serves, and the bins that miss.

    found: {corner temp: {(device, size, grid): Figures}}. Returns ({(device, size, card temp): row}, misses)."""
    worst = {}
    for temp, results in found.items():
        card_temp = playback.card_temperature(temp)
        for (device, size, grid), figures in results.items():
            row = worst.setdefault((device, size, card_temp), {"above": (0.0, None), "below": (0.0, None)})
            for name in ("above", "below"):
                item = getattr(figures, name)
                if item is not None and item.value > row[name][0]:
                    row[name] = (item.value, (temp, grid, item.bias))
    misses = {key: row for key, row in worst.items()
              if any(row[name][0] > limits[name] for name in limits)}
    return worst, misses


def select(records, tempco_folder, out, workdir, jobs=None, tag=None, errors=None):
    """Write candidate cards, play them at every corner, and write the bins that pass into out.

    The error of every played point is saved per corner in workdir (load_errors reads it back)
    and, when errors is a dict, put into it as {corner temp: {(device, size, grid): (above, below)}}."""
    coefficients = tempco.load_coefficients(sorted(Path(tempco_folder).glob("*.json")))
    candidate = Path(workdir) / "candidate"
    cards.write_cards(records, candidate, coefficients, tag)
    for old in Path(workdir).glob("errors_*.npz"):
        old.unlink()
    fitted = {record["temp"] for record in records}
    temps = [temp for temp in kit.sweep_temperatures() if playback.card_temperature(temp) in fitted]
    with ProcessPoolExecutor(max_workers=min(jobs or len(temps), len(temps))) as pool:
        played = dict(pool.map(_play, [(candidate, temp, workdir) for temp in temps]))
    found = {temp: figures for temp, (figures, _) in played.items()}
    for temp, (_, points) in played.items():
        save_errors(temp, points, Path(workdir) / f"errors_{kit.temp_label(temp)}.npz")
        if errors is not None:
            errors[temp] = points
    worst, misses = judge(found)
    kept = [record for record in records
            if (record["device"], tuple(record["geometry"]), record["temp"]) not in misses]
    if kept:
        written = cards.write_cards(kept, out, coefficients, tag)
        if not cards.passed(written.figures):
            raise cards.CardError(f"card check failed on the written cards: {written.figures}")
    return worst, misses


def miss_rows(misses):
    """signoff/pending rows of the bins left out, with their measured errors."""
    rows = []
    for (device, (width, length), temp), row in sorted(misses.items()):
        above, where_above = row["above"]
        below, where_below = row["below"]
        text = f"card:{device}:{width:g}x{length:g}:{kit.temp_label(temp)}"
        said = [f"worst {above:.3g}% above vth"]
        if where_above:
            said[-1] += f" at {where_above[0]} C ({where_above[1]} grid)"
        said.append(f"{below:.3g}% of Ion below")
        rows.append(f"{text:<40} left out of the card: {', '.join(said)}; limits 5% and 1%")
    return rows


def _where(found):
    if not found:
        return ""
    temp, grid, (vgs, vds, vbs) = found
    return f"{temp} C, {grid.replace('_', '-')}, ({abs(vgs):g}, {abs(vds):g}, {vbs:g})"


def _serving_text():
    table = kit.devices()["temperature"]
    return ", ".join(f"{held} C from the {playback.card_temperature(held)} C card" for held in sorted(table["held_out"]))


def _start_text(record):
    starts = record.get("starts")
    if not starts:
        return f"{record['kept_seed']}; {record['kept_seed']} (one start)" if "kept_seed" in record else ""
    return f"{record['kept_seed']} of {len(starts)}; {record.get('ga_best_seed', '')}"


def _seconds_text(record):
    return f"{record['cpu_seconds']:.0f}" if isinstance(record.get("cpu_seconds"), (int, float)) else ""


def markdown(worst, misses, records, tag, errors=None, unplayed=None):
    """Per bin: ngspice playback of the candidate card against the kit, and the fit figures beside it.
    With the per-point errors, also their distribution (histograms() draws the linked PNGs).
    unplayed counts the committed bins that a commit with --replace keeps without playing them."""
    by_key = {(r["device"], tuple(r["geometry"]), r["temp"]): r for r in records}
    lines = [
        f"<!-- generated by 'laveff select' from build/fits and build/tempco; run {tag} -->",
        "# Card playback",
        "",
        f"Run: {tag}. Each fitted bin was written into a candidate card with its temperature "
        "coefficients and played in ngspice beside the kit device, under the same sources, at every "
        f"corner that its card serves ({_serving_text()}). The worst error "
        "above the kit's vth is in % of the kit current, below it in % of that geometry's Ion, over every "
        "bias of the union of the training and held-out grids that no fit saw: each combination of a Vgs, a Vds "
        "and a Vbs value from either grid, less the training points at a training temperature. "
        "Biases are (|Vgs|, |Vds|, Vbs) in V. "
        "A bin over 5% or 1% is left out of the written card. 150 C figures are extrapolated. The GA columns "
        "give the kept seed's eq. 3.9 norm and its generation count, with what stopped it. The polish and the "
        "trust-region stage run from the best chromosome of every GA run, and the start with the lowest "
        "training worst is kept; the start column gives its seed and the GA run of lowest norm. Records "
        "without a start list were fitted from the lowest-norm run alone. The L-M peer is "
        "the fit from the BSIM3 defaults run beside the chain, scored in the evaluator on the held-out grid. "
        "Fit time is the worker's processor time on one core, a benchmark figure.",
        "",
        "| device | W/L (um) | card (C) | above (%) | at | below (% Ion) | GA norm, kept seed | GA generations "
        "| start kept (seed; lowest norm) | L-M peer held-out above (%) | card from | fit time (s) | result |",
        "| --- | --- | ---: | ---: | --- | ---: | ---: | ---: | --- | ---: | ---: | ---: | --- |",
    ]
    for key in sorted(worst, key=lambda item: (item[0], item[1], item[2])):
        device, (width, length), temp = key
        row = worst[key]
        record = by_key.get(key, {})
        kept = next((run for run in record.get("ga", []) if run["seed"] == record.get("kept_seed")), None)
        norm = f"{kept['norm']:.3g}" if kept else ""
        generations = f"{kept['generations']} ({kept['stopped']})" if kept and "stopped" in kept else ""
        peer_above = ((record.get("peer") or {}).get("held_out") or {}).get("above") or {}
        peer_text = f"{peer_above['value']:.3g}" if "value" in peer_above else ""
        stage = record.get("stage", "polish")
        if stage == "refine":
            stage = f"trust region, {record['refine']['calls']} calls"
        else:
            stage = f"polish, {record.get('polish', {}).get('evaluations', '')} evaluations"
        label = f"{temp:g} (extrapolated)" if kit.is_extrapolated(temp) else f"{temp:g}"
        result = "left out" if key in misses else "written"
        lines.append(f"| {device} | {width:g}/{length:g} | {label} | {row['above'][0]:.3g} | "
                     f"{_where(row['above'][1])} | {row['below'][0]:.3g} | {norm} | {generations} | "
                     f"{_start_text(record)} | {peer_text} | {stage} | {_seconds_text(record)} | {result} |")
    fitted = {(r["device"], tuple(r["geometry"]), r["temp"]) for r in records}
    missing = [(device, size, temp) for device in kit.devices()["devices"] for size in kit.geometries()
               for temp in kit.training() if (device, size, temp) not in fitted]
    lines += ["", f"{len(worst) - len(misses)} of {len(worst)} played bins pass. "
              f"{len(missing)} of the {len(missing) + len(fitted)} planned bins have no release fit yet."]
    if unplayed is not None:
        lines += ["", f"This run played only the bins named by --replace. The other {unplayed} bins of the release "
                  "were kept as committed and were not played again, so their figures are not in this report."]
    if errors is not None:
        lines += [""] + distribution(errors)
    return "\n".join(lines) + "\n"


# COMMIT

MODEL_FOLDERS = ("fits", "tempco", "cards")
REPORT_TARGETS = ("cards", "cards.md")     # histogram folder, then the report


def release_bins():
    """Every bin of a full release in config order: device, then geometry, then training temperature."""
    training = kit.training()
    return [(device, size, temp) for device in kit.devices()["devices"] for size in kit.geometries()
            for temp in training]


def bin_text(key):
    device, (width, length), temp = key
    return f"{device} {width:g}/{length:g} at {temp} C"


def parse_bins(texts):
    """Bins given as DEVICE:W/L:T, with W and L in um and T in C, checked against config/devices.toml."""
    training = kit.training()
    found = []
    for text in texts:
        try:
            device, size, temp = text.split(":")
            width, length = (float(part) for part in size.split("/"))
            temp = int(temp)
        except ValueError:
            raise kit.KitError(f"bin '{text}' is not DEVICE:W/L:T (for example nfet_01v8:2/0.15:25)") from None
        kit.device(device)
        size = kit.geometries([(width, length)])[0]
        if temp not in training:
            raise kit.KitError(f"bin '{text}': {temp} C is not a training temperature "
                               f"({', '.join(str(item) for item in training)} C)")
        found.append((device, size, temp))
    return list(dict.fromkeys(found))


def keyed(records):
    """{bin: record} of checked fit records. Two records of one bin fail."""
    found = {}
    for position, record in enumerate(records, 1):
        where = record.get("_source", f"fit record {position}") if isinstance(record, dict) else f"fit record {position}"
        device, size, temp, _ = check_record(record, where)
        if (device, size, temp) in found:
            raise cards.CardError(f"{where}: a second record of {bin_text((device, size, temp))}")
        found[(device, size, temp)] = record
    return found


def check_targets(root):
    """Every target of a commit under root is absent or of its own kind, so that no rename of the swap
    trips over it."""
    for parent, names in (("models", MODEL_FOLDERS), ("reports", REPORT_TARGETS)):
        folder = Path(root) / parent
        if folder.exists() and not folder.is_dir():
            raise kit.KitError(f"{folder} is not a folder, so nothing is committed")
        for name in names:
            path = folder / name
            wanted = name.endswith(".md")
            if path.exists() and path.is_file() != wanted:
                kind = "file" if wanted else "folder"
                raise kit.KitError(f"{path} is not a {kind}, so nothing is committed")


def select_folders(build, out, root=None):
    """Every folder that select writes into, and with a root the commit's targets and their parents."""
    build = Path(build)
    folders = [build, build / "select", Path(out), build / "reports", build / "reports" / "cards"]
    if root is not None:
        models, reports = Path(root) / "models", Path(root) / "reports"
        folders += [models, reports, reports / "cards"] + [models / name for name in MODEL_FOLDERS]
    return folders


def check_writable(folders):
    """Each folder, or the nearest parent of one not made yet, takes a new file.

    A probe file is made and removed, because mode bits tell nothing for root, an immutable
    folder or a read-only mount."""
    for folder in map(Path, folders):
        nearest = folder
        while not nearest.exists() and nearest != nearest.parent:
            nearest = nearest.parent
        if not nearest.is_dir():
            raise kit.KitError(f"{folder} cannot be written, as {nearest} is not a folder, so nothing is played")
        try:
            handle, probe = tempfile.mkstemp(prefix=".probe-", dir=nearest)
            os.close(handle)
            os.unlink(probe)
        except OSError as exc:
            raise kit.KitError(f"{folder} cannot be written ({exc.strerror or exc}), so nothing is played") from None


def plan(records, root, replace=None):
    """The build records that a commit plays and the committed records it keeps, checked before any playback.

    Without replace the build must hold every release bin. With replace (a list of bins) it must hold
    each of them, only those are played, and every other committed bin is kept as committed."""
    root = Path(root)
    check_targets(root)
    built = keyed(records)
    if replace is None:
        for key in release_bins():
            if key not in built:
                raise kit.KitError(f"the build has no fit record of the release bin {bin_text(key)}, so nothing is "
                                   "committed. A commit needs every device, geometry and training temperature of "
                                   "config/devices.toml, or --replace with the bins it replaces.")
        return list(built.values()), []

    for key in replace:
        if key not in built:
            raise kit.KitError(f"the build has no fit record of {bin_text(key)}, which --replace names, "
                               "so nothing is committed")
    fits = root / "models" / "fits"
    committed = keyed(load_records(fits)) if any(fits.glob("*.json")) else {}
    kept = [record for key, record in committed.items() if key not in replace]
    for record in kept:
        coefficients = root / "models" / "tempco" / Path(record["_source"]).name
        if not coefficients.is_file():
            raise kit.KitError(f"committed fit {record['_source']} has no {coefficients}, so its bin cannot be kept")
    return [built[key] for key in replace], kept


def _create(path, data):
    with open(path, "xb") as handle:
        handle.write(data)


def export(records, tempco_folder, folder, tag, kept=(), kept_tempco=None):
    """Fit and temperature-coefficient records of the written bins into folder/fits and folder/tempco,
    so the cards can be written again without a fit (the planted W fault rebuilds them so). Build
    records gain a generated_by line, and kept committed records are copied byte for byte."""
    folder = Path(folder)
    for kind in ("fits", "tempco"):
        (folder / kind).mkdir(parents=True)
    for record in records:
        source = Path(record["_source"])
        for kind, path in (("fits", source), ("tempco", Path(tempco_folder) / source.name)):
            loaded = json.loads(path.read_text())
            loaded.pop("_source", None)
            text = json.dumps({"generated_by": f"laveff select --commit, run {tag}", **loaded}, indent=1)
            _create(folder / kind / source.name, (text + "\n").encode())
    for record in kept:
        source = Path(record["_source"])
        for kind, path in (("fits", source), ("tempco", Path(kept_tempco) / source.name)):
            _create(folder / kind / source.name, path.read_bytes())


class RestoreError(OSError):
    pass


def swap(pairs):
    """Rename each staged path onto its target, the old target first moved beside the staged one.
    When a rename fails, the targets already swapped get their old content back."""
    done = []
    try:
        for staged, target in pairs:
            old = None
            if target.exists():
                old = staged.with_name(staged.name + ".old")
                target.rename(old)
            done.append((staged, target, old))
            staged.rename(target)
    except OSError as failure:
        lost = []
        for staged, target, old in reversed(done):
            try:
                if not staged.exists() and target.exists():
                    target.rename(staged)
                if old is not None:
                    old.rename(target)
            except OSError as problem:
                lost.append(f"{target} from {old} ({problem})")
        if lost:
            raise RestoreError(f"the commit failed ({failure}) and could not restore {'; '.join(lost)}") from None
        raise


def commit(records, misses, tempco_folder, report_folder, root, tag, kept=()):
    """Stage the new release beside the committed one, write and check its cards from the staged
    records, then swap models/fits, models/tempco, models/cards, reports/cards and reports/cards.md
    in. Any failure before the swap leaves root as it was.

    records are the played build records, misses the bins left out of them (judge), and kept the
    committed records carried over unchanged. report_folder holds this run's cards.md and histograms."""
    root = Path(root)
    check_targets(root)
    written = [record for key, record in keyed(records).items() if key not in misses]
    if not written and not kept:
        raise cards.CardError("no bin passed playback, so nothing is committed")

    staging = []
    try:
        for parent in ("models", "reports"):
            (root / parent).mkdir(parents=True, exist_ok=True)
            staging.append(Path(tempfile.mkdtemp(prefix=".commit-", dir=root / parent)))
        models, reports = staging

        # records and cards
        export(written, tempco_folder, models, tag, kept, root / "models" / "tempco")
        coefficients = tempco.load_coefficients(sorted((models / "tempco").glob("*.json")))
        staged = load_records(models / "fits")
        if len(staged) != len(written) + len(kept):
            raise cards.CardError(f"{models / 'fits'} holds {len(staged)} records, not {len(written) + len(kept)}")
        checked = cards.write_cards(staged, models / "cards", coefficients, tag)
        if not cards.passed(checked.figures):
            raise cards.CardError(f"card check failed on the staged cards: {checked.figures}")

        # reports
        (reports / "cards").mkdir()
        for name in HISTOGRAMS.values():
            shutil.copyfile(Path(report_folder) / "cards" / name, reports / "cards" / name)
        shutil.copyfile(Path(report_folder) / "cards.md", reports / "cards.md")

        swap([(models / name, root / "models" / name) for name in MODEL_FOLDERS]
             + [(reports / name, root / "reports" / name) for name in REPORT_TARGETS])
    except RestoreError:
        # A staging folder that still holds an old target is kept for a manual restore.
        staging = [folder for folder in staging if not any(folder.glob("*.old"))]
        raise
    finally:
        for folder in staging:
            shutil.rmtree(folder, ignore_errors=True)
            if folder.exists():
                print(f"laveff: staging folder {folder} could not be removed", file=sys.stderr)
    return len(written) + len(kept)


# PER-POINT ERRORS

def save_errors(temp, points, path):
    arrays = {"temp": np.array(temp)}
    for (device, (width, length), grid), (above, below) in points.items():
        arrays[f"{device}:{width!r}:{length!r}:{grid}:above"] = above
        arrays[f"{device}:{width!r}:{length!r}:{grid}:below"] = below
    np.savez_compressed(path, **arrays)


def load_errors(folder):
    """The per-point errors that select saved in folder: {corner temp: {(device, size, grid): (above, below)}}."""
    paths = sorted(Path(folder).glob("errors_*.npz"))
    if not paths:
        raise cards.CardError(f"no playback errors in {folder}: run select first")
    found = {}
    for path in paths:
        try:
            with np.load(path) as data:
                temp = int(data["temp"])
                points = {}
                for name in data.files:
                    if name == "temp":
                        continue
                    device, width, length, grid, side = name.split(":")
                    pair = points.setdefault((device, (float(width), float(length)), grid), {})
                    pair[side] = np.array(data[name], dtype=float)
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as exc:
            raise cards.CardError(f"playback errors {path} cannot be read: {exc}") from None
        for key, pair in points.items():
            if set(pair) != {"above", "below"}:
                raise cards.CardError(f"playback errors {path}: {key[0]} {key[1][0]:g}x{key[1][1]:g} "
                                      f"{key[2]} lacks one side of vth")
            points[key] = (pair["above"], pair["below"])
        found[temp] = points
    return found


def groups(errors):
    """Per-point errors pooled by device and by corner temperature:
    {"device": {device: (above, below)}, "temperature": {temp: (above, below)}}."""
    pooled = {"device": {}, "temperature": {}}
    total = 0
    for temp, points in sorted(errors.items()):
        for (device, size, grid), pair in points.items():
            checked = []
            for side, values in zip(("above", "below"), pair):
                values = np.asarray(values, dtype=float)
                if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(values < 0):
                    raise cards.CardError(f"playback errors of {device} {size[0]:g}x{size[1]:g} {grid} at {temp} C: "
                                          f"{side} vth is not a list of finite errors of 0 or more")
                checked.append(values)
                total += values.size
            for kind, name in (("device", device), ("temperature", temp)):
                pooled[kind].setdefault(name, []).append(checked)
    if not total:
        raise cards.CardError("no playback errors to count: no bin was played")
    order = list(kit.devices()["devices"])
    pooled["device"] = dict(sorted(pooled["device"].items(),
                                   key=lambda item: order.index(item[0]) if item[0] in order else len(order)))
    return {kind: {name: tuple(np.concatenate([pair[side] for pair in pairs]) for side in (0, 1))
                   for name, pairs in table.items()}
            for kind, table in pooled.items()}


def shares(errors, limits=LIMITS):
    """Point counts and points over each limit, by device and by corner temperature:
    {kind: {name: {"above": (count, over), "below": (count, over)}}}. A point on a limit is within it."""
    return {kind: {name: {side: (values.size, int(np.count_nonzero(values > limits[side])))
                          for side, values in zip(("above", "below"), pair)}
                   for name, pair in table.items()}
            for kind, table in groups(errors).items()}


def _temp_text(temp):
    return f"{temp:g} C (extrapolated)" if kit.is_extrapolated(temp) else f"{temp:g} C"


def histograms(errors, out_folder, tag):
    """Error histograms of the played points, one PNG split by device and one by corner temperature."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pooled = groups(errors)
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    axis_names = {"above": "above vth (% of kit current)", "below": "below vth (% of Ion)"}
    temps = sorted(pooled["temperature"])
    written = []
    for kind, table in pooled.items():
        fig, axes = plt.subplots(1, 2, figsize=FIGURE["figsize"], dpi=FIGURE["dpi"], sharey=True)
        for column, (axis, side) in enumerate(zip(axes, ("above", "below"))):
            limit = LIMITS[side]
            top = max([limit] + [float(pair[column].max()) for pair in table.values() if pair[column].size])
            # Eight bins a decade with the limit on an edge. Points under the lowest edge
            # are drawn in the first bin, so every point is counted.
            low = np.log10(limit) - DECADES
            edges = 10.0 ** (low + np.arange(int(np.ceil(8 * (np.log10(1.5 * top) - low))) + 1) / 8)
            for name, pair in table.items():
                values = pair[column]
                if not values.size:
                    continue
                if kind == "device":
                    style = {"label": name}
                else:
                    style = {"label": _temp_text(name), "color": COLOURS[temps.index(name) % len(COLOURS)],
                             "linestyle": "--" if kit.is_extrapolated(name) else "-"}
                axis.hist(np.maximum(values, edges[0]), edges, weights=np.full(values.size, 100.0 / values.size),
                          histtype="step", linewidth=1.2, **style)
            axis.axvline(limit, color="black", linewidth=0.8, linestyle=":")
            axis.text(limit, 1.0, f" {limit:g}%", transform=axis.get_xaxis_transform(), fontsize=7, va="top")
            axis.set_xscale("log")
            axis.set_yscale("log")
            axis.set_xlabel(f"error {axis_names[side]}", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.grid(True, which="major", linewidth=0.3, alpha=0.5)
        axes[0].set_ylabel("share of points (%)", fontsize=8)
        axes[1].legend(fontsize=6, loc="lower center", frameon=False)
        fig.suptitle(f"Card playback errors by {kind}, run {tag}", fontsize=8)
        fig.tight_layout()
        path = out_folder / HISTOGRAMS[kind]
        fig.savefig(path)
        plt.close(fig)
        written.append(path)
    return written


def distribution(errors, limits=LIMITS):
    """Markdown lines of the error distribution: the histograms and the share over each limit."""
    counted = shares(errors, limits)
    played = {(device, size, playback.card_temperature(temp)) for temp, points in errors.items()
              for device, size, _ in points}
    lines = [
        "## Error distribution",
        "",
        f"Every point of the {len(played)} played bins counts here, each bin at the corners its card serves: "
        "every union point off the training grid, and at 0 and 100 C every union point. The bins left out of the written "
        f"card are counted too. A point exactly on a limit ({limits['above']:g}% above vth, {limits['below']:g}% "
        f"of Ion below) is within it. The histograms span {DECADES} decades below each limit, and the first bin "
        "also holds every point under that span.",
        "",
        f"![Playback errors by device](cards/{HISTOGRAMS['device']})",
        "",
        f"![Playback errors by corner temperature](cards/{HISTOGRAMS['temperature']})",
    ]
    for kind, heading in (("device", "device"), ("temperature", "corner")):
        lines += ["", f"| {heading} | points above vth | over {limits['above']:g}% | points below vth | "
                  f"over {limits['below']:g}% of Ion |", "| --- | ---: | ---: | ---: | ---: |"]
        for name, row in counted[kind].items():
            cells = []
            for side in ("above", "below"):
                count, over = row[side]
                if not count:
                    cells += ["0", "no points"]
                else:
                    cells += [str(count), f"{over} ({100.0 * over / count:.3g}%)" if over else "0"]
            label = name if kind == "device" else _temp_text(name)
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines
