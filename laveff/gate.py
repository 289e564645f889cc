import argparse
import json
import re
import sys
import tomllib
from fnmatch import fnmatchcase
from pathlib import Path

from laveff import kit

ACCURACY_BENCHES = ("playback", "kitref", "paths", "effort_*")
REPORT = kit.ROOT / "build" / "signoff" / "laveff" / "report.json"
CONFIG = kit.ROOT / "signoff" / "laveff.toml"
PENDING = kit.ROOT / "signoff" / "pending"


class GateError(ValueError):
    pass


def load_config(path, root, seen=()):
    """The [[spec]] rows of a configuration and of every file it includes, paths relative to root."""
    path = Path(path)
    if path.resolve() in seen:
        raise GateError(f"configuration {path} includes itself")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as exc:
        raise GateError(f"configuration {path} can't be read: {exc.strerror}") from None
    except tomllib.TOMLDecodeError as exc:
        raise GateError(f"configuration {path} is not valid TOML: {exc}") from None

    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(item, str) and item for item in included):
        raise GateError(f"configuration {path}: include must be a path or a list of paths")
    spec = config.get("spec", [])
    if not isinstance(spec, list):
        raise GateError(f"configuration {path}: spec must be a list of [[spec]] tables")
    rows = [(path, row) for row in spec]
    for item in included:
        rows += load_config(Path(root) / item, root, (*seen, path.resolve()))
    return rows


def accuracy_rows(path, root=kit.ROOT):
    """The [[spec]] rows whose figure comes from an accuracy bench, in the configuration and the files
    it includes, as {row: stretch}."""
    rows, names = {}, set()
    for number, (where, row) in enumerate(load_config(path, root), 1):
        name = row.get("name") if isinstance(row, dict) else None
        figure = row.get("figure") if isinstance(row, dict) else None
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise GateError(f"configuration {where}: [[spec]] row {number} lacks a name or a BENCH.NAME figure")
        if name in names:
            raise GateError(f"configuration {where}: [[spec]] row {name} stands twice")
        names.add(name)
        bench = figure.split(".", 1)[0]
        if any(fnmatchcase(bench, pattern) for pattern in ACCURACY_BENCHES):
            rows[name] = row.get("stretch") is True
    if not rows:
        raise GateError(f"configuration {path} has no accuracy row (benches {', '.join(ACCURACY_BENCHES)}), "
                        "so there is nothing to read")
    return rows


def spec_items(path):
    """The design's name and the spec check's items of a signoff report, as {row: [item, ...]}."""
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise GateError(f"report {path} is missing; signoff run writes it") from None
    except OSError as exc:
        raise GateError(f"report {path} can't be read: {exc.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise GateError(f"report {path} is not valid JSON: {exc}") from None

    if not isinstance(report, dict) or not isinstance(report.get("name"), str):
        raise GateError(f"report {path} has no design name")
    checks = report.get("checks")
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise GateError(f"report {path} has no spec check with its items")

    items = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise GateError(f"report {path}: a spec item has no name")
        items.setdefault(item["name"], []).append(item)
    return report["name"], items


def star_pattern(text):
    return re.compile(".*".join(re.escape(part) for part in text.split("*")))


def pending_keys(path):
    """Keys of the pending list, the first word of each row."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise GateError(f"pending list {path} can't be read: {exc.strerror}") from None
    return [line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")]


def covers(key, design, row):
    """True when a pending key (NAME:CHECK or NAME:CHECK:ITEM, * in NAME and ITEM) covers DESIGN:spec:ROW."""
    parts = key.split(":", 2)
    if len(parts) < 2 or parts[1] != "spec":
        return False

    # the file's name covers its variants too (laveff covers laveff-dense)
    name = star_pattern(parts[0])
    if not (name.fullmatch(design) or name.fullmatch(design.split("-", 1)[0])):
        return False
    return len(parts) == 2 or bool(star_pattern(parts[2]).fullmatch(row))


def problems(report, config, pending, root=kit.ROOT):
    """Lines naming each accuracy row that is not met, and the count of rows read."""
    rows = accuracy_rows(config, root)
    design, items = spec_items(report)
    keys = pending_keys(pending)

    found = []
    for row, stretch in rows.items():
        if stretch:
            found.append(f"{row}: accuracy row of {config} is a stretch row, which signoff reports as a note only")
        elif row not in items:
            found.append(f"{row}: accuracy row of {config} is not in the report")
        for item in items.get(row, []):
            status = item.get("status")
            if status != "pass":
                opened = f" [open: {item['pending']}]" if "pending" in item else ""
                found.append(f"{row}: status {status!r} in the report ({item.get('text', 'no text')}){opened}")
        for key in keys:
            if covers(key, design, row):
                found.append(f"{row}: pending row {key} in {pending} covers {design}:spec:{row}")
    return found, len(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m laveff.gate",
                                     description="fails when an accuracy spec row of the signoff report is unmet")
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--root", type=Path, default=kit.ROOT, help="folder that include paths are relative to")
    args = parser.parse_args(argv)

    try:
        found, count = problems(args.report, args.config, args.pending, args.root)
    except GateError as exc:
        print(f"gate: {exc}", file=sys.stderr)
        return 1
    for line in found:
        print(f"gate: {line}", file=sys.stderr)
    if found:
        return 1
    print(f"gate: {count} accuracy rows read from {args.report}, all pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
