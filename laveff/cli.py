import argparse
import os
import sys
import time
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from laveff import kit, spice, sweep


def _temps(values):
    if not values:
        return kit.temperatures()
    temps = []
    for value in values:
        try:
            temps.append(int(value))
        except ValueError:
            raise kit.KitError(f"temperature '{value}' is not a whole number of degrees C") from None
    return temps


def _sizes(values):
    if not values:
        return None
    sizes = []
    for value in values:
        try:
            width, length = (float(part) for part in value.split("/"))
        except ValueError:
            raise kit.KitError(f"geometry '{value}' is not W/L in um")
        sizes.append((width, length))
    return kit.geometries(sizes)


def cmd_sweep(args):
    names = args.device or list(kit.devices()["devices"])
    temps = _temps(args.temp) if args.temp else kit.sweep_temperatures()
    sweep.sweep_all(names, temps, args.build, args.jobs, not args.no_cache,
                    sizes=_sizes(args.geometry), kit_name=args.kit)
    return 0


def cmd_cv(args):
    from laveff import cvsweep

    names = args.device or list(kit.devices()["devices"])
    temps = _temps(args.temp) if args.temp else kit.sweep_temperatures()
    cvsweep.cv_all(names, temps, args.build, args.jobs, not args.no_cache)
    return 0


def report_folder(args):
    if getattr(args, "out", None):
        return Path(args.out)
    return kit.ROOT / "reports" if getattr(args, "commit", False) else Path(args.build) / "reports"


def cmd_report(args):
    from laveff import report

    if args.what == "effort":
        from laveff.effort import report as effort_report

        from laveff.effort import run as effort_run

        tables = Path(args.tables) if args.tables else effort_run.MODELS
        paths = effort_report.write(Path(args.build) / "effort" / "records", report_folder(args), report.run_tag(), tables,
                                    Path(args.build))
    else:
        paths = report.sweep_report(Path(args.build) / "sweeps", report_folder(args))
    for path in paths:
        print(f"wrote {path}")
    return 0


def cmd_run(args):
    from laveff import fit, tempco
    from laveff.effort import netlist as effort_netlist, run as effort_run

    devices = list(kit.devices()["devices"])
    training = kit.training()
    build = Path(args.build)
    if args.sample:
        # CI sample: the sample devices at their cell size, two GA runs, CI caps
        devices = kit.entry("devices.toml", kit.devices(), "sample_devices", kind=list)
        pairs = [(device, tuple(kit.device(device)["cell_size"])) for device in devices]
        sizes = sweep.unique(size for _, size in pairs)
        out = build / "models" / "cards"
    else:
        pairs = [(device, size) for device in devices for size in kit.geometries()]
        sizes = None
        out = build / "models" / "cards"

    sweep.sweep_all(devices, kit.sweep_temperatures(), build, args.jobs, not args.no_cache, sizes=sizes, kit_name=args.kit)
    records = fit.fit_all(pairs, training, build, args.jobs, cap="ci" if args.sample else "release",
                          runs=2 if args.sample else None)
    tempco.fit_all_tempco(records, build, args.jobs, tempco.ci_config() if args.sample else "tempco.toml")
    select_cards(build, out, args.jobs, args.commit and not args.sample)
    if args.sample:
        # the sample cells and the tau cell at the sample temperatures of config/effort.toml;
        # no slew surface, so that CI ends within its hour (plan:sample_surface)
        config = effort_netlist.settings()
        cells = list(dict.fromkeys([config["tau_cell"], *config["sample_cells"]]))
        effort_run.build(cells, config["sample_temps"], build, build / "models" / "effort", args.jobs,
                         not args.no_cache, surfaces=False)
        return 0
    effort_out = kit.ROOT / "models" / "effort" if args.commit else build / "models" / "effort"
    effort_run.build(None, kit.temperatures(), build, effort_out, args.jobs, not args.no_cache)
    args.what = "sweeps"
    return cmd_report(args)


def cmd_effort(args):
    from laveff.effort import run as effort_run

    temps = _temps(args.temp) if args.temp else kit.temperatures()
    out = Path(args.out) if args.out else effort_run.MODELS
    if args.surface_only:
        if args.no_surface:
            raise kit.KitError("--surface-only and --no-surface exclude each other")
        effort_run.surfaces_only(args.cell, temps, args.build, out, args.jobs, not args.no_cache)
        return 0
    effort_run.build(args.cell, temps, args.build, out, args.jobs, not args.no_cache,
                     check_netlists=not args.no_netlist_check, surfaces=not args.no_surface)
    return 0


def cmd_refine(args):
    from laveff import fit

    paths = sorted((Path(args.build) / "fits").glob("*.json"))
    if not paths:
        raise kit.KitError(f"no fit records in {Path(args.build) / 'fits'}: run 'laveff fit' first")
    fit.refine_records(paths, args.build, args.jobs, cap="ci" if args.sample else "release")
    return 0


def cmd_tempco(args):
    from laveff import tempco

    records = sorted((Path(args.build) / "fits").glob("*.json"))
    if not records:
        raise kit.KitError(f"no fit records in {Path(args.build) / 'fits'}: run 'laveff fit' first")
    if args.missing:
        records = [path for path in records if not (Path(args.build) / "tempco" / path.name).is_file()]
        print(f"tempco: {len(records)} fit records have no coefficients in {Path(args.build) / 'tempco'}", flush=True)
        if not records:
            return 0
    tempco.fit_all_tempco(records, args.build, args.jobs)
    return 0


def select_cards(build, out, jobs, commit, replace=None, root=None):
    """Candidate cards played at every corner, the bins that pass written into out and the report
    into BUILD/reports. With commit the new release is staged under root (default: the checkout)
    and swapped in whole: models/fits, models/tempco, models/cards, reports/cards.md and
    reports/cards/. replace (DEVICE:W/L:T texts) limits a commit to those bins, see release.plan."""
    from laveff import release, report
    from laveff.records import load_records

    build = Path(build)
    root = Path(root or kit.ROOT)
    records = load_records(build / "fits")
    kept = []
    if commit:
        records, kept = release.plan(records, root, release.parse_bins(replace) if replace else None)
        # the committed cards come from the swap only
        out = build / "models" / "cards"
    elif replace:
        raise kit.KitError("--replace names the bins of a commit, so it needs --commit")
    release.check_writable(release.select_folders(build, out, root if commit else None))

    errors = {}
    worst, misses = release.select(records, build / "tempco", out, build / "select", jobs, errors=errors)
    rows = release.miss_rows(misses)
    (build / "misses.txt").write_text("".join(row + "\n" for row in rows))
    print("\n".join(rows))
    print(f"cards: {len(worst) - len(misses)} of {len(worst)} bins pass playback -> {out}")

    tag = report.run_tag()
    folder = build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cards.md"
    path.write_text(release.markdown(worst, misses, records + kept, tag, errors, len(kept) if replace else None))
    print(f"wrote {path}")
    for written in release.histograms(errors, folder / "cards", tag) or []:
        print(f"wrote {written}")

    if commit:
        count = release.commit(records, misses, build / "tempco", folder, root, tag, kept)
        print(f"committed {count} bins ({len(kept)} kept as they were) into {root / 'models'} "
              f"fits, tempco and cards, with {root / 'reports' / 'cards.md'} and its histograms")


def cmd_select(args):
    build = Path(args.build)
    select_cards(build, build / "models" / "cards", args.jobs, args.commit, args.replace)
    return 0


def cmd_bench(args):
    from laveff import bench

    start = time.perf_counter()
    code = bench.run(args.name)
    # a comment, so signoff keeps it in the log without judging it
    print(f"# bench {args.name} at {os.environ.get('SIGNOFF_CORNER', 'no corner')}: "
          f"{time.perf_counter() - start:.1f} s wall", flush=True)
    return code


def cmd_benchmark(args):
    if args.what == "evaluator":
        from laveff.bsim3 import speed

        return speed.report(Path(args.build) / "benchmark")
    if args.what == "effort":
        from laveff.effort import speed as effort_speed

        return effort_speed.report(Path(args.build) / "benchmark", args.jobs)
    names = list(kit.devices()["devices"])
    temps = kit.sweep_temperatures()
    start = time.perf_counter()
    results, workers = sweep.sweep_all(names, temps, args.build, args.jobs, use_cache=False, kit_name=args.kit)
    wall = time.perf_counter() - start
    print(f"sweep benchmark: {len(names)} devices x {len(temps)} temperatures, {workers} workers")
    print(f"wall time {wall:.1f} s")
    print(f"model loads: {len(results)} I-V sweep decks, one per device and temperature, "
          f"and {len(results)} separate .op check decks")
    return 0


# the trust-region fit of the fit feasibility note, nfet_01v8 0.65/0.15 at 25 C, for the report
FEASIBILITY = {"name": "trust-region fit, fit feasibility note", "training": "2.24", "held": "3.29",
               "at": "(0.775, 0.075, 0)", "below": "0.17"}


def cmd_study(args):
    if args.what == "ga":
        from laveff.ga import study

        return study.run(args.build, args.jobs or 2)
    if args.what == "thesis":
        from laveff import thesis

        return thesis.run(report_folder(args))
    if args.what == "cv-fit":
        from laveff import cvfit, report

        path = cvfit.study(args.build, kit.ROOT / "models" / "fits", report_folder(args), report.run_tag(), args.jobs)
        print(f"wrote {path}")
        return 0
    if args.what == "stage-model":
        from laveff import report
        from laveff.effort import pathstudy, run as effort_run

        tables = Path(args.tables) if args.tables else effort_run.MODELS
        study = pathstudy.run(tables, args.build, args.jobs)
        shown = tables.resolve().relative_to(kit.ROOT) if tables.resolve().is_relative_to(kit.ROOT) else tables
        path = pathstudy.write(study, report_folder(args) / "stage_model.md", report.run_tag(), shown)
        print(f"stage-model study: {study.decks} path decks, {study.wall:.1f} s wall")
        print(f"wrote {path}")
        return 0
    if args.what == "surface":
        from laveff.effort import run as effort_run, study as surface_study

        tables = Path(args.tables) if args.tables else effort_run.MODELS
        return surface_study.run(tables, Path(args.build) / "study" / "surface",
                                 report_folder(args) / "surface_study.md")
    from laveff import fit, report

    config = kit.load_config("fit.toml")["first_fit"]
    geometry = tuple(config["geometry"])
    result = fit.fit_bin(config["device"], config["temp"], geometry, args.build, cap="release",
                         progress=lambda o: print(f"GA seed {o.seed}: {o.generations} generations, "
                                                  f"norm {o.norm:.4g} ({o.stopped})", flush=True))
    folder = report_folder(args)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "first_fit.md"
    path.write_text(fit.first_fit_markdown(result, report.run_tag(), FEASIBILITY))
    print(f"wrote {path}")
    return 0


def cmd_fit(args):
    from laveff import fit

    devices = args.device or list(kit.devices()["devices"])
    temps = _temps(args.temp) if args.temp else kit.training()
    sizes = _sizes(args.geometry) or kit.geometries()
    pairs = [(device, size) for device in sweep.unique(devices) for size in sweep.unique(sizes)]
    fit.fit_all(pairs, sweep.unique(temps), args.build, args.jobs,
                cap="ci" if args.sample else "release", runs=2 if args.sample else None,
                missing_only=args.missing)
    return 0


def cmd_extract(args):
    from laveff import layout

    cells = layout.select(args.cell, args.kit)
    workdir = Path(args.build) / "extract"
    if not args.check:
        for path in layout.extract(cells, layout.EXTRACTED, workdir, args.kit):
            print(f"wrote {path}")
    results = layout.check(cells, workdir, layout.EXTRACTED, args.kit)
    for result in results:
        said = "matches the kit's schematic" if result.passed else "MISMATCH: " + "; ".join(result.problems)
        print(f"{result.cell}: {said}", flush=True)
    if not args.check and not args.cell:
        print(f"wrote {layout.write_report(layout.summary(cells, results, layout.EXTRACTED), layout.REPORT)}")
    failed = [result.cell for result in results if not result.passed]
    if failed:
        print(f"laveff: extracted netlists differ from the kit's schematic: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def _bins(p, temps):
    p.add_argument("--device", action="append", help="device name, repeatable (default: all)")
    p.add_argument("--temp", action="append", help=f"temperature in C, repeatable (default: {temps})")
    p.add_argument("--geometry", action="append", help="W/L in um, repeatable (default: all)")


def build_parser():
    parser = argparse.ArgumentParser(prog="laveff")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--jobs", type=int, default=None, help="worker processes (default: the cores this process may use)")
    parser.add_argument("--kit", default=None, help="process kit under $PDK_ROOT (default: sky130A)")
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("sweep", help="I-V sweeps of the kit devices")
    _bins(p, "all")
    p.add_argument("--no-cache", action="store_true", help="run every deck again")
    p.set_defaults(func=cmd_sweep)

    p = sub.add_parser("cv", help="C-V sweeps of the kit devices: Cgg, Cgd and Cgs against Vgs, drain junctions "
                       "against reverse bias (into BUILD/cv)")
    p.add_argument("--device", action="append", help="device name, repeatable (default: all)")
    p.add_argument("--temp", action="append", help="temperature in C, repeatable (default: every swept one)")
    p.add_argument("--no-cache", action="store_true", help="run every deck again")
    p.set_defaults(func=cmd_cv)

    p = sub.add_parser("report", help="short reports from what is built (into BUILD/reports)")
    p.add_argument("what", choices=["sweeps", "effort"])
    p.add_argument("--commit", action="store_true", help="write the committed reports/ instead")
    p.add_argument("--out", default=None, help="another folder")
    p.add_argument("--tables", default=None, help="effort tables and their surfaces, for 'effort' "
                   "(default: models/effort)")
    p.set_defaults(func=cmd_report)

    p = sub.add_parser("run", help="every step built so far, on the default configuration")
    p.add_argument("--no-cache", action="store_true")
    p.add_argument("--commit", action="store_true", help="commit the release as 'select --commit' does, "
                   "then write models/effort and the sweep report into reports/")
    p.add_argument("--sample", action="store_true", help="the fixed CI sample, cards into build/models/cards")
    p.set_defaults(func=cmd_run, out=None)

    p = sub.add_parser("effort", help="logical effort tables of the cells, one per temperature")
    p.add_argument("--cell", action="append", help="cell name, repeatable (default: config/effort.toml); "
                   "every other cell keeps its rows in the table")
    p.add_argument("--temp", action="append", help="temperature in C, repeatable (default: all six)")
    p.add_argument("--out", default=None, help="table folder (default: models/effort)")
    p.add_argument("--no-cache", action="store_true")
    p.add_argument("--no-netlist-check", action="store_true",
                   help="skip the netgen comparison of each cell's committed netlist with the kit's schematic, "
                        "for a netlist that is meant to differ from it")
    p.add_argument("--no-surface", action="store_true", help="leave the slew surfaces as they are")
    p.add_argument("--surface-only", action="store_true",
                   help="build the slew surfaces of the cells against the table rows as they are")
    p.set_defaults(func=cmd_effort)

    p = sub.add_parser("bench", help="a signoff bench at the corner that signoff sets")
    p.add_argument("name", choices=["sweep", "evaluator", "playback", "cards", "kitref", "paths"] + [f"effort_{cell.split('__')[-1]}"
                   for cell in kit.load_config("cells.toml")["cells"]])
    p.set_defaults(func=cmd_bench)

    p = sub.add_parser("benchmark", help="sweep wall time with no cache, evaluator speed against ngspice, "
                       "or the one-netlist effort chain against one deck per h")
    p.add_argument("what", choices=["sweep", "evaluator", "effort"])
    p.set_defaults(func=cmd_benchmark)

    p = sub.add_parser("extract", help="Magic extraction of the cells into cells/extracted, netgen against the kit")
    p.add_argument("--cell", action="append", help="cell name, repeatable (default: config/cells.toml)")
    p.add_argument("--check", action="store_true", help="only compare the committed netlists with the kit")
    p.set_defaults(func=cmd_extract)

    p = sub.add_parser("study", help="thesis recomputation, GA settings study, first fit report or the slew "
                       "surface study, table against a slew law and one deck against many (into BUILD/reports)")
    p.add_argument("what", choices=["thesis", "first-fit", "ga", "surface", "cv-fit", "stage-model"])
    p.add_argument("--tables", default=None, help="effort tables and surfaces for 'surface' and 'stage-model' "
                   "(default: models/effort)")
    p.add_argument("--commit", action="store_true", help="write the committed reports/ instead")
    p.add_argument("--out", default=None, help="another folder")
    p.set_defaults(func=cmd_study)

    p = sub.add_parser("refine", help="trust-region stage on fit records made without it (rewrites them)")
    p.add_argument("--sample", action="store_true", help="the CI call cap")
    p.set_defaults(func=cmd_refine)

    p = sub.add_parser("tempco", help="temperature coefficients of every fitted bin into BUILD/tempco")
    p.add_argument("--missing", action="store_true", help="only fit records with no coefficients in BUILD/tempco")
    p.set_defaults(func=cmd_tempco)

    p = sub.add_parser("select", help="play every fitted bin against the kit; the bins that pass go into "
                       "BUILD/models/cards and the report into BUILD/reports")
    p.add_argument("--commit", action="store_true", help="also replace models/fits, models/tempco, models/cards, "
                   "reports/cards.md and reports/cards/ together, once the new set is written and its card check "
                   "passes. The commit is refused before any playback unless the build holds every bin of "
                   "config/devices.toml.")
    p.add_argument("--replace", action="append", metavar="DEVICE:W/L:T",
                   help="with --commit, a bin to replace (T in C), repeatable. Only the named bins are played and "
                   "reported, a named bin that misses is left out, and every other committed bin is kept as it is.")
    p.set_defaults(func=cmd_select)

    p = sub.add_parser("fit", help="GA, polish and L-M peer of every bin into BUILD/fits")
    _bins(p, "every training one")
    p.add_argument("--sample", action="store_true", help="two GA runs with the CI cap")
    p.add_argument("--missing", action="store_true", help="only bins with no record in BUILD/fits")
    p.set_defaults(func=cmd_fit)

    p = sub.add_parser("cards", help="BSIM3 cards from the fit records, then the card check")
    p.add_argument("--fits", default=None, help="fit records (default: BUILD/fits)")
    p.add_argument("--out", default=None, help="card folder (default: models/cards)")
    p.add_argument("--tempco", default=None, help="temperature coefficient records (default: none, BSIM3 defaults)")
    p.add_argument("--no-verdict", action="store_true", help="exit 0 whatever the card check gives; "
                   "the playback bench judges its figures")
    p.set_defaults(func=cmd_cards)
    return parser


def cmd_cards(args):
    from laveff import cards

    return cards.command(args.fits or Path(args.build) / "fits", args.out or kit.ROOT / "models" / "cards",
                         args.tempco, verdict=not args.no_verdict)


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        if args.jobs is not None and args.jobs < 1:
            raise kit.KitError(f"--jobs must be at least 1, not {args.jobs}")
        if args.jobs is None:
            # the cores this process may run on, which a CI runner or taskset can narrow
            args.jobs = len(os.sched_getaffinity(0))
        return args.func(args)
    except (kit.KitError, spice.SpiceError, ValueError) as exc:
        print(f"laveff: {exc}", file=sys.stderr)
    except BrokenProcessPool as exc:
        print(f"laveff: a worker process ended without a result ({exc or 'killed'}); "
              "failed decks are kept under the build folder's run/", file=sys.stderr)
    except OSError as exc:
        where = f" {exc.filename}" if exc.filename else ""
        print(f"laveff:{where}: {exc.strerror or exc}", file=sys.stderr)
    return 1
