import json
import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from laveff import kit, spice

EXTRACTED = kit.ROOT / "cells" / "extracted"
REPORT = kit.ROOT / "reports" / "extraction.md"
SCRIPT = kit.ROOT / "magic" / "extract_cell.tcl"
SIZES = ("w", "l", "ad", "as", "pd", "ps")
CDL_PREFIX = "sky130_fd_pr__"
SUFFIXES = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}    # capacitor value to fF
NAME = re.compile(r"^[A-Za-z_][\w]*$")


class LayoutError(kit.KitError):
    pass


@dataclass
class Device:
    name: str
    nets: list
    model: str
    sizes: dict


@dataclass
class Circuit:
    cell: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)    # (name, net, net, fF)
    header: str = ""


@dataclass
class Comparison:
    cell: str
    problems: list
    folder: Path = None

    @property
    def passed(self):
        return not self.problems


# SETTINGS

def settings():
    config = kit.load_config("cells.toml")
    found = {key: kit.entry("cells.toml", config, "kit", key, kind=str)
             for key in ("layouts", "schematic", "magicrc", "netgen_setup")}
    found["tolerance_pct"] = float(kit.entry("cells.toml", config, "extraction", "capacitance_tolerance_pct"))
    if not found["tolerance_pct"] > 0:
        raise LayoutError("configuration config/cells.toml: key extraction.capacitance_tolerance_pct "
                          "must be positive")
    cells = kit.entry("cells.toml", config, "cells", kind=dict)
    if not cells:
        raise LayoutError("configuration config/cells.toml: key cells lists no cell")
    found["cells"] = {name: kit.entry("cells.toml", config, "cells", name, "output", kind=str) for name in cells}
    return found


def kit_folder(kit_name=None):
    expected = kit.devices()["kit"]
    name = kit_name or expected
    if name != expected:
        raise LayoutError(f"unknown kit '{name}': laveff is set up for {expected} only")
    folder = kit.pdk_root() / name
    if not folder.is_dir():
        raise LayoutError(f"kit folder {folder} is missing")
    return folder


def kit_file(key, kit_name=None):
    path = kit_folder(kit_name) / settings()[key]
    if not path.is_file():
        raise LayoutError(f"kit file {path} is missing")
    return path


def layout_file(cell, kit_name=None):
    folder = kit_folder(kit_name) / settings()["layouts"]
    path = folder / f"{cell}.mag"
    if not path.is_file():
        raise LayoutError(f"layout {path} is missing")
    return path


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LayoutError(f"{name} is not on PATH")
    return path


def select(names=None, kit_name=None):
    """Cells to work on, in config order; a name must be in the kit and in config/cells.toml."""
    kit_folder(kit_name)
    configured = settings()["cells"]
    if not names:
        return list(configured)
    known = schematic_cells(kit_name)
    chosen = []
    for name in names:
        if name not in known:
            raise LayoutError(f"cell '{name}' is not in the kit's schematic {kit_file('schematic', kit_name)}")
        if name not in configured:
            raise LayoutError(f"cell '{name}' is not listed in config/cells.toml")
        if name not in chosen:
            chosen.append(name)
    return chosen


# NETLISTS

def logical_lines(text):
    """(line number, text) with continuation lines joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise LayoutError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def plain_number(text, where):
    if not re.fullmatch(spice.NUMBER, text):
        raise LayoutError(f"{where}: '{text}' is not a plain number (sizes are microns under the kit's scale)")
    return float(text)


def capacitance(text, where):
    match = re.fullmatch(rf"({spice.NUMBER})([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SUFFIXES:
        raise LayoutError(f"{where}: capacitance '{text}' is not understood")
    return float(match.group(1)) * SUFFIXES[match.group(2).lower()]


def parse_netlist(text, where, devices=None):
    """A flat extracted netlist: one .subckt of kit devices and capacitors, nothing else."""
    models = set(devices or (spec["subckt"] for spec in kit.devices()["devices"].values()))
    circuit = None
    ended = False
    first = text.splitlines()[0] if text.strip() else ""
    for number, line in logical_lines(text):
        at = f"{where} line {number}"
        # ext2spice appends notes such as '$ **FLOATING' to a line
        words = line.split("$", 1)[0].split()
        keyword = words[0].lower()
        if ended:
            raise LayoutError(f"{at}: text after .ends: {line}")
        if keyword == ".subckt":
            if circuit is not None or len(words) < 3:
                raise LayoutError(f"{at}: not understood: {line}")
            circuit = Circuit(words[1], words[2:], header=first)
        elif keyword == ".ends":
            if circuit is None:
                raise LayoutError(f"{at}: .ends without .subckt")
            ended = True
        elif circuit is None:
            raise LayoutError(f"{at}: not understood outside .subckt: {line}")
        elif keyword.startswith("x"):
            if len(words) < 6 or words[5] not in models:
                raise LayoutError(f"{at}: not a kit device line: {line}")
            sizes = {}
            for item in words[6:]:
                key, equals, value = item.partition("=")
                key = key.lower()
                if not equals or key not in SIZES or key in sizes:
                    raise LayoutError(f"{at}: parameter '{item}' is not understood")
                sizes[key] = plain_number(value, at)
            missing = [key for key in SIZES if key not in sizes]
            if missing:
                raise LayoutError(f"{at}: {words[0]} has no {', '.join(missing)}")
            circuit.devices.append(Device(words[0], words[1:5], words[5], sizes))
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise LayoutError(f"{at}: not a capacitor line: {line}")
            circuit.capacitors.append((words[0], words[1], words[2], capacitance(words[3], at)))
        else:
            raise LayoutError(f"{at}: not understood: {line}")
    if circuit is None or not ended:
        raise LayoutError(f"{where}: no complete .subckt")
    names = [device.name.lower() for device in circuit.devices] + [c[0].lower() for c in circuit.capacitors]
    repeated = sorted(name for name, count in Counter(names).items() if count > 1)
    if repeated:
        raise LayoutError(f"{where}: element {repeated[0]} appears twice")
    if not circuit.devices:
        raise LayoutError(f"{where}: no device")
    return circuit


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"netlist {path} is missing")
    return parse_netlist(path.read_text(errors="replace"), str(path))


def net_names(circuit):
    names = list(circuit.ports)
    for device in circuit.devices:
        names += device.nets
    for _, first, second, _ in circuit.capacitors:
        names += [first, second]
    return list(dict.fromkeys(names))


def plain_names(circuit, where):
    """Magic marks generated nets with '#' (a_199_47#), which netgen does not keep apart."""
    names = net_names(circuit)
    renamed = {}
    for name in names:
        if NAME.match(name):
            continue
        new = re.sub(r"\W", "_", name.rstrip("#"))
        if not NAME.match(new) or new in names or new in renamed.values():
            raise LayoutError(f"{where}: net {name} cannot be renamed to a plain name ({new})")
        renamed[name] = new
    if renamed:
        circuit.ports = [renamed.get(net, net) for net in circuit.ports]
        for device in circuit.devices:
            device.nets = [renamed.get(net, net) for net in device.nets]
        circuit.capacitors = [(name, renamed.get(a, a), renamed.get(b, b), value)
                              for name, a, b, value in circuit.capacitors]
    return circuit


def net_capacitance(circuit):
    """Total extracted capacitance on each net, in fF; a coupling capacitor counts on both nets."""
    totals = dict.fromkeys(net_names(circuit), 0.0)
    for _, first, second, value in circuit.capacitors:
        totals[first] += value
        totals[second] += value
    return totals


def format_netlist(circuit):
    lines = [circuit.header, f".subckt {circuit.cell} {' '.join(circuit.ports)}"]
    for device in circuit.devices:
        sizes = " ".join(f"{key}={device.sizes[key]:.6g}" for key in SIZES)
        lines.append(f"{device.name} {' '.join(device.nets)} {device.model} {sizes}")
    for name, first, second, value in circuit.capacitors:
        lines.append(f"{name} {first} {second} {value:.6g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def tidy(circuit, ports, where):
    """Kit port order, plain net names, capacitors sorted by net pair with zeros dropped."""
    if sorted(circuit.ports) != sorted(ports):
        raise LayoutError(f"{where}: ports {' '.join(circuit.ports)} are not the kit's {' '.join(ports)}")
    circuit.ports = list(ports)
    plain_names(circuit, where)
    pairs = Counter()
    for name, first, second, value in circuit.capacitors:
        if value < 0:
            raise LayoutError(f"{where}: capacitor {name} is negative ({value:g} fF)")
        if value > 0:
            pairs[tuple(sorted((first, second)))] += value
    circuit.capacitors = [(f"C{index}", first, second, value)
                          for index, ((first, second), value) in enumerate(sorted(pairs.items()))]
    return circuit


# KIT SCHEMATIC

_schematics = {}


def schematic_text(kit_name=None):
    path = kit_file("schematic", kit_name)
    if path not in _schematics:
        _schematics[path] = path.read_text(errors="replace")
    return path, _schematics[path]


def schematic_cells(kit_name=None):
    _, text = schematic_text(kit_name)
    return set(re.findall(r"^\.SUBCKT\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))


def schematic(cell, kit_name=None):
    """The kit's schematic of a cell as kit device instances; m=N becomes N instances."""
    path, text = schematic_text(kit_name)
    where = f"kit schematic {path}, {cell}"
    models = {spec["subckt"].removeprefix(CDL_PREFIX): spec["subckt"] for spec in kit.devices()["devices"].values()}
    block = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s.*?^\.ENDS\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise LayoutError(f"cell '{cell}' is not in the kit's schematic {path}")
    circuit = None
    for number, line in logical_lines(block.group(0)):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            circuit = Circuit(cell, words[2:])
        elif keyword == ".ends":
            break
        elif keyword.startswith("m") and len(words) >= 6 and words[5] in models:
            values = dict(item.partition("=")[::2] for item in words[6:])
            for key in ("w", "l", "m"):
                if key not in values:
                    raise LayoutError(f"{where}: {words[0]} has no {key}")
            if float(values.get("mult", 1)) != 1:
                raise LayoutError(f"{where}: {words[0]} has mult={values['mult']}, which is not understood")
            count = plain_number(values["m"], where)
            if count != int(count) or count < 1:
                raise LayoutError(f"{where}: {words[0]} has m={values['m']}")
            sizes = {"w": plain_number(values["w"], where), "l": plain_number(values["l"], where)}
            for copy in range(int(count)):
                name = words[0] if count == 1 else f"{words[0]}_{copy + 1}"
                circuit.devices.append(Device(name, words[1:5], models[words[5]], sizes))
        else:
            raise LayoutError(f"{where}: line not understood: {line}")
    return circuit


# NETGEN

RESULT_LINES = {
    "Circuits match uniquely.": "match",
    "Property errors were found.": "property errors",
    "Netlists do not match.": "no match",
    "Top level cell failed pin matching.": "pins",
    "Port matching may fail to disambiguate symmetries.": "note",
    "The following cells had property errors:": "note",
}
RESULT_KEYS = {"name", "devices", "nets", "badnets", "badelements", "properties", "pins"}


def device_lines(circuit, with_sizes=("w", "l")):
    lines = [f".subckt {circuit.cell} {' '.join(circuit.ports)}"]
    for device in circuit.devices:
        name = device.name if device.name.lower().startswith("x") else f"X{device.name}"
        sizes = " ".join(f"{key}={device.sizes[key]:.6g}" for key in with_sizes)
        lines.append(f"{name} {' '.join(device.nets)} {device.model} {sizes}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def shown(text, layout_side):
    """netgen shows a device as class:name without its first letter, which is X on both sides here."""
    model, _, name = text.rpartition(":")
    if not model:
        return text
    return f"X{name} ({model})" if layout_side else name


def pin_rows(text):
    """Rows of the last pin table of a netgen report, as (extracted, kit schematic)."""
    table = text.rsplit("Subcircuit pins:", 1)
    if len(table) < 2:
        return []
    rows = []
    for line in table[1].splitlines()[3:]:
        if line.startswith("---") or "|" not in line:
            break
        left, right = (part.replace("**Mismatch**", "").strip() for part in line.split("|", 1))
        rows.append((left, right))
    return rows


def pin_text(text):
    node = re.fullmatch(r"\(no pin, node is (\S+)\)", text)
    if node:
        return f"net {node.group(1)} (no pin)"
    return "no pin" if text.startswith("(no matching pin") else f"pin {text}"


def read_result(folder, cell):
    """Problems that netgen found, from its JSON and the final result of its report."""
    report, data = folder / "comp.out", folder / "comp.json"
    for path in (report, data):
        if not path.is_file():
            raise LayoutError(f"netgen wrote no {path}")
    try:
        entries = json.loads(data.read_text())
    except json.JSONDecodeError as exc:
        raise LayoutError(f"netgen result {data} is not JSON: {exc}") from None
    top = [entry for entry in entries if isinstance(entry, dict) and entry.get("name") == [cell, cell]]
    if len(top) != 1:
        raise LayoutError(f"netgen result {data} holds {len(top)} comparisons of {cell}, not one")
    top = top[0]
    unknown = set(top) - RESULT_KEYS
    if unknown or not {"devices", "nets", "badnets", "badelements", "pins"} <= set(top):
        raise LayoutError(f"netgen result {data}: keys {sorted(set(top))} are not understood")

    text = report.read_text(errors="replace")
    if "Final result:" not in text:
        raise LayoutError(f"netgen report {report} has no final result")
    verdicts = []
    tail = text.rsplit("Final result:", 1)[1].splitlines()
    in_cells = False
    for line in tail:
        line = line.strip()
        if not line or line == ".":
            continue
        if in_cells and line == cell:
            continue
        if line not in RESULT_LINES:
            raise LayoutError(f"netgen report {report}: final result line not understood: {line}")
        in_cells = line.startswith("The following cells")
        verdicts.append(RESULT_LINES[line])

    problems = []
    layout_devices, kit_devices = (dict(map(tuple, side)) for side in top["devices"])
    for model in sorted(set(layout_devices) | set(kit_devices)):
        if layout_devices.get(model, 0) != kit_devices.get(model, 0):
            problems.append(f"{layout_devices.get(model, 0)} {model} in the extracted netlist, "
                            f"{kit_devices.get(model, 0)} in the kit's schematic")
    for layout_side, kit_side in top.get("properties", []):
        layout_values, kit_values = dict(map(tuple, layout_side[1])), dict(map(tuple, kit_side[1]))
        for key in sorted(set(layout_values) | set(kit_values)):
            problems.append(f"{shown(layout_side[0], True)} {key} = {layout_values.get(key, 'none')} in the "
                            f"extracted netlist, {kit_values.get(key, 'none')} in the kit's schematic "
                            f"({shown(kit_side[0], False)})")
    for kind, groups in (("devices", top["badelements"]), ("nets", top["badnets"])):
        for layout_side, kit_side in groups:
            names = [[shown(item[0], index == 0) for item in side if not item[0].startswith("(no matching")]
                     for index, side in enumerate((layout_side, kit_side))]
            problems.append(f"{kind} not matched: {', '.join(names[0]) or 'none'} in the extracted netlist, "
                            f"{', '.join(names[1]) or 'none'} in the kit's schematic")
    layout_pins, kit_pins = top["pins"]
    if sorted(layout_pins) != sorted(kit_pins) or any(pin.startswith("(no") for pin in layout_pins + kit_pins):
        pairs = pin_rows(text) or list(zip(layout_pins, kit_pins))
        said = [f"{pin_text(left)} against {pin_text(right)}" for left, right in pairs
                if left != right or left.startswith("(no")]
        problems.append(f"pins differ, extracted netlist against the kit's schematic: {'; '.join(said)}")
    if top["nets"][0] != top["nets"][1]:
        problems.append(f"{top['nets'][0]} nets in the extracted netlist, {top['nets'][1]} in the kit's schematic")

    matched = verdicts.count("match") == 1 and not set(verdicts) & {"property errors", "no match", "pins"}
    if matched and problems:
        raise LayoutError(f"netgen report {report} says the circuits match, its JSON lists: {problems[0]}")
    if not matched and not problems:
        problems.append(f"netgen does not match the circuits ({', '.join(verdicts) or 'no verdict'})")
    return problems


def compare(cell, netlist, workdir, kit_name=None):
    """netgen with the kit's setup, extracted netlist against the kit's schematic, sizes included."""
    netgen = tool("netgen")
    setup = kit_file("netgen_setup", kit_name)
    circuit = plain_names(read_netlist(netlist), str(netlist))
    reference = schematic(cell, kit_name)
    problems = []
    if circuit.cell != cell:
        raise LayoutError(f"{netlist} holds {circuit.cell}, not {cell}")
    if circuit.ports != reference.ports:
        problems.append(f"ports {' '.join(circuit.ports)} are not in the kit's order {' '.join(reference.ports)}")
    for port in circuit.ports:
        if not any(port in device.nets for device in circuit.devices):
            problems.append(f"port {port} reaches no device of the extracted netlist")

    folder = Path(workdir).resolve() / f"{cell}.{os.getpid()}"
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copyfile(setup, folder / "setup.tcl")
        # capacitors are left out, since the schematic has none
        (folder / "layout.spice").write_text(device_lines(circuit))
        (folder / "schematic.spice").write_text(device_lines(reference))
    except OSError as exc:
        raise LayoutError(f"run folder {folder}: {exc.strerror or exc}") from None
    with open(folder / "netgen.log", "w") as log:
        code = subprocess.run(
            [netgen, "-batch", "lvs", f"layout.spice {cell}", f"schematic.spice {cell}", "setup.tcl",
             "comp.out", "-json"],
            cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
            env=dict(os.environ, OMP_NUM_THREADS="1"),
        ).returncode
    if code != 0:
        raise LayoutError(f"netgen exited {code} on {cell} (log {folder / 'netgen.log'})")
    problems += read_result(folder, cell)
    if not problems:
        shutil.rmtree(folder, ignore_errors=True)
        folder = None
    return Comparison(cell, problems, folder)


def check(cells, workdir, folder=EXTRACTED, kit_name=None):
    """Compare committed netlists only; nothing is extracted."""
    results = []
    for cell in cells:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise LayoutError(f"extracted netlist {path} is missing")
        results.append(compare(cell, path, workdir, kit_name))
    return results


# MAGIC

def magic_version():
    out = subprocess.run([tool("magic"), "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    version = out.stdout.strip()
    if out.returncode != 0 or not re.fullmatch(r"\d+(\.\d+)+", version):
        raise LayoutError(f"'magic --version' gave no version ({version or out.stderr.strip()})")
    return version


def extract_cell(cell, out_folder, workdir, kit_name=None, tag=None):
    """Extract one cell with Magic and write its tidy netlist; returns the path."""
    from laveff import report

    magic = tool("magic")
    layout = layout_file(cell, kit_name)
    reference = schematic(cell, kit_name)
    rcfile = kit_file("magicrc", kit_name)
    folder = Path(workdir).resolve() / f"{cell}.{os.getpid()}"
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copyfile(rcfile, folder / "magicrc")
        shutil.copyfile(SCRIPT, folder / "extract_cell.tcl")
    except OSError as exc:
        raise LayoutError(f"run folder {folder}: {exc.strerror or exc}") from None
    raw = folder / f"{cell}.magic.spice"
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(kit_folder(kit_name).parent),
               LAVEFF_LAYOUT=str(layout), LAVEFF_CELL=cell, LAVEFF_NETLIST=str(raw))
    with open(folder / "magic.log", "w") as log:
        code = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", "magicrc", "extract_cell.tcl"],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env=env).returncode
    said = [line for line in (folder / "magic.log").read_text(errors="replace").splitlines()
            if line.startswith("extract_cell:")]
    if code != 0 or not raw.is_file():
        raise LayoutError(f"Magic failed on {cell} ({said[-1] if said else f'exit {code}'}; "
                          f"log {folder / 'magic.log'})")

    circuit = tidy(parse_netlist(raw.read_text(errors="replace"), str(raw)), reference.ports, str(raw))
    circuit.header = (f"* generated by 'laveff extract' with magic/extract_cell.tcl (Magic {magic_version()}) "
                      f"from {kit_folder(kit_name).name} {layout.name}; run {tag or report.run_tag()}")
    out = Path(out_folder) / f"{cell}.spice"
    partial = out.with_name(f"{out.name}.{os.getpid()}.partial")
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(format_netlist(circuit))
        os.replace(partial, out)
    except OSError as exc:
        raise LayoutError(f"cannot write {out}: {exc.strerror or exc}") from None
    shutil.rmtree(folder, ignore_errors=True)
    return out


def extract(cells, out_folder, workdir, kit_name=None):
    from laveff import report

    tool("magic")
    tool("netgen")
    tag = report.run_tag()
    return [extract_cell(cell, out_folder, workdir, kit_name, tag) for cell in cells]


# REPRODUCTION

def differences(committed, fresh, tolerance_pct):
    """Where a fresh extraction differs from the committed one: devices, sizes, net capacitance."""
    found = []
    if committed.ports != fresh.ports:
        found.append(f"ports {' '.join(fresh.ports)}, committed {' '.join(committed.ports)}")
    old = {device.name: device for device in committed.devices}
    new = {device.name: device for device in fresh.devices}
    for name in sorted(set(old) ^ set(new)):
        found.append(f"device {name} is only in the {'committed' if name in old else 'fresh'} netlist")
    for name in sorted(set(old) & set(new)):
        a, b = old[name], new[name]
        if a.model != b.model or a.nets != b.nets:
            found.append(f"{name} is {b.model} on {' '.join(b.nets)}, committed {a.model} on {' '.join(a.nets)}")
        for key in SIZES:
            if abs(a.sizes[key] - b.sizes[key]) > 1e-9 * max(abs(a.sizes[key]), 1.0):
                found.append(f"{name} {key} = {b.sizes[key]:g}, committed {a.sizes[key]:g}")
    old_c, new_c = net_capacitance(committed), net_capacitance(fresh)
    for net in sorted(set(old_c) | set(new_c)):
        a, b = old_c.get(net), new_c.get(net)
        if a is None or b is None:
            found.append(f"net {net} is only in the {'committed' if b is None else 'fresh'} netlist")
        elif abs(b - a) > tolerance_pct / 100 * abs(a) or (a == 0 and b != 0):
            found.append(f"net {net} has {b:.5g} fF, committed {a:.5g} fF (limit {tolerance_pct:g}%)")
    return found


def reproduces(cells, workdir, folder=EXTRACTED, kit_name=None):
    """Extract again into the work folder and compare with the committed netlists."""
    tolerance = settings()["tolerance_pct"]
    fresh_folder = Path(workdir) / "fresh"
    found = {}
    for cell in cells:
        committed = read_netlist(Path(folder) / f"{cell}.spice")
        fresh = read_netlist(extract_cell(cell, fresh_folder, workdir, kit_name, tag="reproduction"))
        found[cell] = differences(committed, fresh, tolerance)
    return found


# REPORT

def summary(cells, results, folder=EXTRACTED):
    outputs = settings()["cells"]
    rows = []
    for cell, result in zip(cells, results):
        circuit = read_netlist(Path(folder) / f"{cell}.spice")
        output = outputs[cell]
        totals = net_capacitance(circuit)
        if output not in totals:
            raise LayoutError(f"{cell}: output net {output} is not in its netlist")
        rows.append({"cell": cell, "devices": len(circuit.devices), "output": output,
                     "output_ff": totals[output], "passed": result.passed,
                     "problems": result.problems})
    return rows


def write_report(rows, path=REPORT):
    from laveff import report

    lines = [
        f"<!-- generated by 'laveff extract' from cells/extracted; run {report.run_tag()} -->",
        "# Extracted cells",
        "",
        "Each cell was extracted by Magic from the kit layout with coupling capacitance and no resistance, "
        "and compared by netgen with the kit's schematic, device sizes included. The output capacitance is "
        "the sum of every extracted capacitor on the output net, coupling capacitors included. It holds "
        "wiring only, because the device capacitances come from the models.",
        "",
        "| cell | devices | output | wiring C on output (fF) | netgen against the kit schematic |",
        "| --- | ---: | --- | ---: | --- |",
    ]
    for row in rows:
        verdict = "match" if row["passed"] else "MISMATCH: " + "; ".join(row["problems"])
        lines.append(f"| {row['cell']} | {row['devices']} | {row['output']} | {row['output_ff']:.4f} | {verdict} |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# NGSPICE

INVERTER = "sky130_fd_sc_hd__inv_2"
RAMP_NS = 10.0

INVERTER_DECK = """* laveff extracted {cell} with the kit models
{models}
.include {netlist}

* SOURCES
* A rises over 1 to 11 ns and falls over 21 to 31 ns, slowly enough for the gate charge to settle.
vpwr vpwr 0 {vdd}
va a 0 pwl(0 0 1n 0 11n {vdd} 21n {vdd} 31n 0 41n 0)

* CELL
x1 a 0 0 vpwr vpwr y {cell}
cload y 0 {load_ff}f

.control
tran 10p 41n 0 10p
meas tran y_start find v(y) at=0.9n
meas tran y_low find v(y) at=20n
meas tran y_end find v(y) at=40n
meas tran q_rise integ i(va) from=0.5n to=20n
meas tran q_fall integ i(va) from=20.5n to=40n
option
quit
.endc
.end
"""
INVERTER_MEASURES = ("y_start", "y_low", "y_end", "q_rise", "q_fall")


def inverter_run(netlist, workdir, temp=25, load_ff=2.0):
    """The extracted inv_2 under a slow input ramp: output levels and the input charge of each edge."""
    from laveff import sweep

    netlist = Path(netlist).resolve()
    circuit = read_netlist(netlist)
    if circuit.cell != INVERTER or circuit.ports != ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]:
        raise LayoutError(f"{netlist} is not {INVERTER} with the kit's ports")
    vdd = float(kit.devices()["vdd"])
    text = INVERTER_DECK.format(cell=INVERTER, models=sweep.models_lines(temp), netlist=netlist,
                                vdd=f"{vdd:g}", load_ff=f"{load_ff:g}")
    deck = spice.Deck(f"inv_2_extracted_{kit.temp_label(temp)}", text, {}, INVERTER_MEASURES,
                      options={"temp": temp + sweep.KELVIN})
    found = spice.run_deck(deck, workdir).measures
    # i(va) flows into the source's positive node, so charge into the gate is its negative
    return {"vdd": vdd, "y_start": found["y_start"], "y_low": found["y_low"], "y_end": found["y_end"],
            "cin_rise_ff": -found["q_rise"] / vdd * 1e15,
            "cin_fall_ff": found["q_fall"] / vdd * 1e15}


def gate_area(cell, pin, kit_name=None):
    """Gate area W x L in um^2 of the kit schematic's devices on a pin, by device subcircuit."""
    areas = Counter()
    for device in schematic(cell, kit_name).devices:
        if device.nets[1] == pin:
            areas[device.model] += device.sizes["w"] * device.sizes["l"]
    if not areas:
        raise LayoutError(f"{cell}: no device has its gate on {pin}")
    return dict(areas)


def pin_wiring(circuit, pin, output):
    """Extracted capacitance on a pin in fF, the part to the output counted twice (it swings the other way)."""
    total = 0.0
    for _, first, second, value in circuit.capacitors:
        if pin in (first, second):
            total += value * (2 if output in (first, second) else 1)
    return total


def inverter_input(netlist, workdir, temp=25):
    """Gate capacitance of inv_2's input A: ngspice on the extracted netlist against a hand figure.

    The extracted netlist holds wiring only, so its gate capacitance is the full-swing input
    charge over the swing (mean of both edges) less the extracted capacitance on A, and the hand
    figure is the kit schematic's gate area on A times Cox = eps_ox / tox of each device."""
    from laveff import cv

    run = inverter_run(netlist, workdir, temp)
    wiring = pin_wiring(read_netlist(netlist), "A", "Y")
    device_names = {spec["subckt"]: name for name, spec in kit.devices()["devices"].items()}
    hand = 0.0
    oxides = {}
    for model, area in gate_area(INVERTER, "A").items():
        oxides[model] = cv.tox(device_names[model], temp, workdir)
        hand += cv.EPSILON_OX / oxides[model] * area * 1e-12 * 1e15
    measured = (run["cin_rise_ff"] + run["cin_fall_ff"]) / 2
    device = measured - wiring
    return dict(run, measured_ff=measured, wiring_ff=wiring, device_ff=device, hand_ff=hand, tox=oxides,
                error_pct=(device / hand - 1) * 100)
