from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from laveff import cards, kit, playback, tempco

LIMITS = {"above": 5.0, "below": 1.0}   # % of the kit current above vth, % of Ion below


def _play(args):
    folder, temp, workdir = args
    return temp, playback.run(folder, temp, Path(workdir) / f"playback_{kit.temp_label(temp)}")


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


def select(records, tempco_folder, out, workdir, jobs=None, tag=None):
    """Write candidate cards, play them at every corner, and write the bins that pass into out."""
    coefficients = tempco.load_coefficients(sorted(Path(tempco_folder).glob("*.json")))
    candidate = Path(workdir) / "candidate"
    cards.write_cards(records, candidate, coefficients, tag)
    temps = kit.temperatures()
    with ProcessPoolExecutor(max_workers=min(jobs or len(temps), len(temps))) as pool:
        found = dict(pool.map(_play, [(candidate, temp, workdir) for temp in temps]))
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
