from pathlib import Path

import numpy as np

from laveff import kit, spice, sweep
from laveff.peer import Scoring


def card_temperature(temp):
    """Training temperature whose card plays at temp: the nearest of kit.training(), the warmer on a tie."""
    training = kit.training()
    return min(training, key=lambda item: (abs(item - temp), -item))


def card_path(folder, temp):
    return Path(folder) / f"sky130_tt_{kit.temp_label(card_temperature(temp))}.spice"


GRID = sweep.UNION     # every bias of either grid; at a training temperature the training points are left out


# CARD CONTENT

def bins(path):
    """Swept geometries of each device that some bin of the card holds."""
    from laveff import cards

    path = Path(path)
    if not path.is_file():
        raise kit.KitError(f"card {path} is missing")
    parsed = cards.parse([path])
    found = {}
    for device in kit.devices()["devices"]:
        boxes = parsed.models.get(cards.model_name(device), {}).values()
        held = [(width, length) for width, length in kit.geometries()
                if any(wmin - cards.BIN_SLACK <= width * cards.SCALE <= wmax + cards.BIN_SLACK
                       and lmin - cards.BIN_SLACK <= length * cards.SCALE <= lmax + cards.BIN_SLACK
                       for wmin, wmax, lmin, lmax in boxes)]
        if boxes:
            found[device] = held
    unknown = set(parsed.models) - {cards.model_name(device) for device in kit.devices()["devices"]}
    if unknown:
        raise kit.KitError(f"card {path} has models of unknown devices: {', '.join(sorted(unknown))}")
    if not found:
        raise kit.KitError(f"card {path} holds no laveff model")
    return found


def holes(path, pending=None):
    """Swept geometries of every device that the card leaves out, each with its pending row.
    [(device, (W, L), row)]; a hole with no row fails."""
    from laveff import cards

    held = bins(path)
    label = cards.card_label(path)
    rows = cards.pending_rows(pending)
    found, unlisted = [], []
    for device in kit.devices()["devices"]:
        for size in kit.geometries():
            if size not in held.get(device, []):
                row = cards.pending_key(device, size, label)
                if row in rows:
                    found.append((device, size, row))
                else:
                    unlisted.append(row)
    if unlisted:
        raise kit.KitError(f"card {path} leaves out bins that {pending or cards.PENDING} does not list: "
                           f"{', '.join(unlisted)}")
    return found


# DECK

def playback_deck(device, temp, sizes, card, header=None):
    """The sweep deck with a card device beside each kit device, under the same sources."""
    from laveff import cards

    instances, probes = [], []
    for index, (width, length) in enumerate(sizes):
        instances.append(f"vc{index} d c{index} 0")
        instances.append(f"xc{index} c{index} g 0 b laveff__{device} w={width:g} l={length:g}")
        probes.append(f"i(vc{index})")
    extra = {"title": "playback", "prefix": "playback", "strict": True,
             "models": [f".include {Path(card).resolve()}"], "instances": instances, "probes": probes}
    deck = sweep.sweep_deck(device, temp, sizes, header, extra, grids=(GRID,))
    cards.check_deck(deck.text, deck.name)
    return deck


# FIGURES

def ion_of(table, device, sizes, grid_name=GRID):
    """Kit Ion of each geometry, from the grid of the same deck."""
    polarity = kit.device(device)["polarity"]
    found = sweep.unpack(table, device, sizes, polarity, grid_name)
    data = {f"{grid_name}_{b}": sweep.signed(sweep.grid(grid_name)[b], polarity) for b in ("vgs", "vds", "vbs")}
    data.update({"polarity": np.array(polarity), f"{grid_name}_id": found["id"]})
    return np.abs(sweep.point(data, grid_name, **sweep.bias_point("ion")))


def _scored(table, device, sizes, grid_name, ion, temp):
    """Scoring of each geometry's kit points that no fit saw at temp, with the card currents beside it."""
    polarity = kit.device(device)["polarity"]
    found = sweep.unpack(table, device, sizes, polarity, grid_name)
    axes = sweep.grid(grid_name)
    mask = sweep.unseen(axes, temp).ravel()
    vbs, vds, vgs = np.meshgrid(*(sweep.signed(axes[b], polarity) for b in ("vbs", "vds", "vgs")), indexing="ij")
    for index, size in enumerate(sizes):
        card = table.column(f"i(vc{index})")[mask]
        scoring = Scoring(vgs.ravel()[mask], vds.ravel()[mask], vbs.ravel()[mask], found["id"][index].ravel()[mask],
                          found["vth"][index].ravel()[mask], ion[index])
        yield size, scoring, card


def figures(table, device, sizes, grid_name, ion, temp):
    """Worst error of each geometry: % of the kit current above its vth, % of its Ion below."""
    return {size: scoring.figures(card) for size, scoring, card in _scored(table, device, sizes, grid_name, ion, temp)}


def play(card_folder, temp, workdir, header=None):
    """Every bin of the card that plays at temp, against the kit, with its worst figures and
    the error of every point. ({(device, size, grid): Figures}, {(device, size, grid): (above, below)})"""
    card = card_path(card_folder, temp)
    results, errors = {}, {}
    for device, sizes in bins(card).items():
        if not sizes:
            continue
        result = spice.run_deck(playback_deck(device, temp, sizes, card, header), Path(workdir))
        table = result.tables[f"{GRID}.txt"]
        ion = ion_of(table, device, sizes)
        for size, scoring, current in _scored(table, device, sizes, GRID, ion, temp):
            results[(device, size, GRID)] = scoring.figures(current)
            errors[(device, size, GRID)] = scoring.errors(current)
    if not results:
        raise kit.KitError(f"card {card} holds no swept geometry")
    return results, errors


def run(card_folder, temp, workdir, header=None):
    """Every bin of the card that plays at temp, against the kit. {(device, size, grid): Figures}"""
    return play(card_folder, temp, workdir, header)[0]
