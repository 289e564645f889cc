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
    if name.startswith("effort_"):
        return effort_bench("sky130_fd_sc_hd__" + name.removeprefix("effort_"))
    return {"sweep": sweep_bench, "evaluator": evaluator_bench, "playback": playback_bench, "cards": card_check_bench,
            "kitref": kitref_bench, "paths": paths_bench}[name]()


# EFFORT TABLES judged by the effort benches: the committed tables, and the CI sample's
# (the cells of sample_cells in config/effort.toml, made by 'laveff run --sample' before signoff runs)
EFFORT_SETS = {"": kit.ROOT / "models" / "effort", "sample_": kit.ROOT / "build" / "models" / "effort"}


def cell_netlist():
    """signoff's own extraction of the bench's cell."""
    text = os.environ.get("SIGNOFF_NETLIST")
    if not text:
        raise kit.KitError("effort bench needs SIGNOFF_NETLIST: set 'cell' on the bench")
    path = Path(text)
    if not path.is_file():
        raise kit.KitError(f"signoff netlist {path} is missing")
    return path


def effort_bench(cell):
    """Held-out points (h = 3, 6, the capacitor and the surfaces' points between grid lines) on signoff's
    extraction against the table's prediction."""
    from laveff.effort import holdout, netlist, surface

    header, temp, folder = environment()
    netlist_path = cell_netlist()
    if kit.is_extrapolated(temp):
        print(f"# {temp} C lies above the kit model's range: figures are extrapolated")
    config = netlist.settings()
    benches = []
    for prefix, tables in EFFORT_SETS.items():
        # the release tables hold every configured cell, the sample's its own cells
        required = config["cells"]
        if prefix:
            if cell not in config["sample_cells"] and cell != config["tau_cell"]:
                continue
            if temp not in config["sample_temps"]:
                # listed in signoff/pending (plan:sample_effort)
                print(f"# {prefix}: the CI sample builds its cells at {config['sample_temps']} C only, so its "
                      f"table is not judged at {temp} C")
                continue
            required = list(dict.fromkeys([config["tau_cell"], *config["sample_cells"]]))
        # the CI sample builds no surface (plan:sample_surface)
        with_surfaces = not prefix and cell in surface.settings()["cells"]
        benches.append(holdout.prepare(cell, tables, netlist_path, header, temp,
                                       folder / f"run_{prefix or 'release_'}".rstrip("_"), prefix, required, with_surfaces))

    # decks once every set is read
    for bench in benches:
        holdout.measure(bench)
    return 0


def kitref_bench():
    """The committed LE lines and surfaces against every index point of the kit's tt tables of the
    corner's temperature. The reference points run on the committed extraction, because the bench
    spans several cells and signoff hands a command bench one cell's netlist."""
    from laveff.effort import header as liberty_header, kitref

    header, temp, folder = environment()
    kitref.run(temp, EFFORT_SETS[""], header, liberty_header.read(), folder / "run")
    return 0


def _holds(netlist_path, cell):
    from laveff.effort import cells

    try:
        cells.ports(netlist_path.read_text(), cell)
    except cells.CellError:
        return False
    return True


def paths_bench():
    """The timed paths of config/paths.toml, simulated whole and predicted stage by stage from the
    committed tables and surfaces. The bench's cell runs on signoff's extraction and every other cell
    on the committed one, because signoff hands a command bench one cell's netlist."""
    from laveff.effort import cells, header as liberty_header, paths

    header, temp, folder = environment()
    if kit.is_extrapolated(temp):
        print(f"# {temp} C lies above the kit model's range: figures are extrapolated")
    spec = paths.load()
    own = cell_netlist()
    netlists = {cell: cells.netlist_path(cell) for cell in spec.cells}
    mine = [cell for cell in spec.cells if _holds(own, cell)]
    if not mine:
        raise kit.KitError(f"signoff netlist {own} holds no cell of the paths")
    netlists.update({cell: own for cell in mine})
    print(f"# signoff's extraction: {', '.join(paths.short(cell) for cell in mine)}; committed extraction: "
          f"{', '.join(paths.short(cell) for cell in spec.cells if cell not in mine)}")
    thresholds = liberty_header.read()
    runs = paths.prepare(spec, EFFORT_SETS[""], temp, thresholds, netlists, header)
    paths.report(paths.simulate(runs, temp, folder / "run", thresholds))
    return 0


# CARD SETS judged by the playback bench: the committed release. The CI sample joins
# when CI runs it (plan:sample), as "sample_": kit.ROOT / "build" / "models" / "cards".
CARD_SETS = {"": kit.ROOT / "models" / "cards"}


def card_check_bench():
    """Card check of every committed card through the wrappers, the alias and the scale, every
    bin of the fit records beside the cards (models/fits) followed to its own model, and the swept
    geometries that land in no bin or in overlapping ones."""
    from laveff import cards

    for prefix, cards_folder in CARD_SETS.items():
        paths = sorted(Path(cards_folder).glob("sky130_tt_*.spice"))
        if not paths:
            raise kit.KitError(f"no card in {cards_folder}")
        rows = [row for path in paths for row in cards.card_check(path, Path(cards_folder) / "kit_alias.spice")]
        checked = cards.deviations(rows)
        print(f"{prefix}width_ratio_dev = {checked['width_ratio_dev']:.6g}")
        print(f"{prefix}length_ratio_dev = {checked['length_ratio_dev']:.6g}", flush=True)
        missed = cards.unresolved_in(cards_folder, Path(cards_folder).parent / "fits")
        for device, size, temp, reason in missed:
            print(f"# {prefix}{device} {size[0]:g}/{size[1]:g} at {temp} C: {reason}")
        print(f"{prefix}card_bins_unresolved = {len(missed)}", flush=True)

        holes = cards.card_holes(cards_folder)
        rows = cards.pending_rows()
        for hole in holes:
            row = cards.pending_key(hole.device, hole.size, cards.card_label(hole.card))
            listed = f" (pending row {row})" if row in rows else ""
            print(f"# {prefix}{hole.card.name} {hole.device} {hole.size[0]:g}/{hole.size[1]:g}: "
                  f"{hole.reason}{listed}")
        print(f"{prefix}card_holes = {len(holes)}", flush=True)
    return 0


def playback_bench():
    from laveff import cards, playback

    header, temp, folder = environment()
    if kit.is_extrapolated(temp):
        print(f"# {temp} C lies above the kit model's range: figures are extrapolated")
    for prefix, cards_folder in CARD_SETS.items():
        card = playback.card_path(cards_folder, temp)
        # ngspice stops on a device outside every bin, so a card that fails its check is not played
        if not cards.passed(cards.deviations(cards.card_check(card, card.parent / "kit_alias.spice"))):
            raise kit.KitError(f"{card} fails the card check (laveff bench cards), so it is not played")
        for device, size, row in playback.holes(card):
            print(f"# {prefix}{device} {size[0]:g}/{size[1]:g}: no bin in {card.name} ({row})")
        found = playback.run(cards_folder, temp, folder / f"run_{prefix or 'release_'}".rstrip("_"), header)
        above, below = [], []
        for device in kit.devices()["devices"]:
            mine = [figures for (name, _, _), figures in found.items() if name == device]
            if not mine:
                print(f"# {prefix}{device}: no bin in {card.name}")
                continue
            device_above = worst(f.above.value for f in mine if f.above is not None)
            device_below = worst(f.below.value for f in mine if f.below is not None)
            print(f"{prefix}{device}_above_pct = {device_above:.6g}")
            print(f"{prefix}{device}_below_pct_ion = {device_below:.6g}", flush=True)
            above.append(device_above)
            below.append(device_below)
        print(f"{prefix}above_pct = {worst(above):.6g}")
        print(f"{prefix}below_pct_ion = {worst(below):.6g}", flush=True)
    return 0


