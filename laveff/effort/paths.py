import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from laveff import kit, spice, sweep
from laveff.effort import cells, chain, measure, model, netlist, surface, table

CONFIG = kit.CONFIG / "paths.toml"
EDGES = ("rise", "fall")
NAME = re.compile(r"[a-z][a-z0-9_]*")
STAGE_KEYS = ("cell", "pin", "sense", "fanout")


class PathError(ValueError):
    pass


def short(cell):
    return cell.split("__")[-1]


# PATH FILE

@dataclass(frozen=True)
class StageSpec:
    cell: str
    pin: str
    sense: str
    fanout: int


@dataclass(frozen=True)
class PathSpec:
    name: str
    stages: tuple


@dataclass(frozen=True)
class Paths:
    driver: StageSpec
    paths: tuple

    @property
    def cells(self):
        return list(dict.fromkeys([self.driver.cell] + [stage.cell for path in self.paths for stage in path.stages]))


def _stage(item, where, largest, fanout=True):
    keys = STAGE_KEYS if fanout else STAGE_KEYS[:3]
    if not isinstance(item, dict):
        raise PathError(f"{where} is not a table")
    unknown = sorted(set(item) - set(keys))
    if unknown:
        raise PathError(f"{where}: {unknown[0]} is not a stage key ({', '.join(keys)})")
    for key in keys:
        if key not in item:
            raise PathError(f"{where}: {key} is missing")
    for key in keys[:3]:
        if not isinstance(item[key], str):
            raise PathError(f"{where}: {key} must be text, not {item[key]!r}")
    count = item.get("fanout", 1)
    if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= largest:
        raise PathError(f"{where}: fanout {count!r} is not a whole number from 1 to {largest}")
    spec = StageSpec(item["cell"], item["pin"], item["sense"], count)
    arc_of(spec, where)
    return spec


def read_toml(path, kind):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{kind} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise PathError(f"{kind} {path} is not valid TOML: {problem}") from None


def load(path=CONFIG):
    """The driver and the paths of a path file. Every stage must name an arc of config/cells.toml,
    and a fanout must lie within the effort chains' training h."""
    path = Path(path)
    config = read_toml(path, "path file")
    unknown = sorted(set(config) - {"driver", "path"})
    if unknown:
        raise PathError(f"path file {path}: {unknown[0]} is not a key of a path file (driver, path)")
    largest = max(netlist.settings()["training_h"])
    if "driver" not in config:
        raise PathError(f"path file {path}: no [driver]")
    driver = _stage(config["driver"], f"path file {path}: driver", largest, fanout=False)
    items = config.get("path")
    if not isinstance(items, list) or not items:
        raise PathError(f"path file {path}: no [[path]]")
    found, names = [], set()
    for number, item in enumerate(items, 1):
        where = f"path file {path}: path {number}"
        if not isinstance(item, dict) or set(item) != {"name", "stages"}:
            raise PathError(f"{where} must hold exactly name and stages")
        name = item["name"]
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise PathError(f"{where}: name {name!r} is not lower-case letters, digits and _")
        if name in names:
            raise PathError(f"{where}: name {name} repeats")
        names.add(name)
        stages = item["stages"]
        if not isinstance(stages, list) or not stages:
            raise PathError(f"{where}: {name} has no stage")
        found.append(PathSpec(name, tuple(_stage(stage, f"{where}, stage {index}", largest)
                                          for index, stage in enumerate(stages, 1))))
    return Paths(driver, tuple(found))


def arc_of(spec, where):
    try:
        arcs = cells.load([spec.cell])[spec.cell]
    except cells.CellError as problem:
        raise PathError(f"{where}: {problem}") from None
    for arc in arcs:
        if (arc.pin, arc.sense) == (spec.pin, spec.sense):
            return arc
    raise PathError(f"{where}: {short(spec.cell)} has no arc from {spec.pin} with sense {spec.sense}")


# STAGES

@dataclass(frozen=True)
class Stage:
    number: int           # 0 for the driver
    arc: cells.Arc
    state: tuple
    input_edge: str
    output_edge: str
    row: dict
    fanout: int

    @property
    def label(self):
        return "driver" if self.number == 0 else f"stage {self.number}"

    @property
    def key(self):
        return (self.arc.name, self.arc.sense, self.output_edge, cells.state_text(self.state))


def other(edge):
    return "fall" if edge == "rise" else "rise"


def slowest_row(rows, arc, edge, where):
    found = [row for row in rows if (row["cell"], row["arc"], row["sense"], row["edge"]) ==
             (arc.cell, arc.name, arc.sense, edge) and row["slowest"] == "yes"]
    if len(found) != 1:
        raise PathError(f"{where}: the effort table has {len(found)} rows of {short(arc.cell)} {arc.name} "
                        f"{arc.sense} {edge} marked slowest, not one")
    return found[0]


def _resolve(spec, number, input_edge, rows, where):
    arc = arc_of(spec, where)
    output_edge = other(input_edge) if arc.inverting else input_edge
    row = slowest_row(rows, arc, output_edge, where)
    state = cells.parse_state(row["side_state"], where)
    return Stage(number, arc, state, input_edge, output_edge, row, spec.fanout)


def stages_of(paths, path, rows, input_edge):
    """The driver and the stages of a path run whose first stage sees input_edge, each at the side
    state that the table marks slowest for its output edge in that run."""
    if input_edge not in EDGES:
        raise PathError(f"input edge must be rise or fall, not {input_edge!r}")
    arc = arc_of(paths.driver, "driver")
    driver_input = other(input_edge) if arc.inverting else input_edge
    driver = _resolve(paths.driver, 0, driver_input, rows, f"{path.name} {input_edge}: driver")
    stages, edge = [], input_edge
    for number, spec in enumerate(path.stages, 1):
        stage = _resolve(spec, number, edge, rows, f"{path.name} {input_edge}: stage {number}")
        stages.append(stage)
        edge = stage.output_edge
    return driver, stages


def loads(stages):
    """Load of each stage in farads: fanout copies of the next stage's pin at its effective Cin on this
    stage's output edge. The last stage drives copies of itself, as in the chain, so its h is its fanout."""
    found = []
    for index, stage in enumerate(stages):
        if index + 1 < len(stages):
            found.append(stage.fanout * stages[index + 1].row["cin_eff"])
        else:
            found.append(stage.fanout * stage.row["load_cin"])
    return found


# PREDICTION

@dataclass
class Predicted:
    stage: Stage
    load: float           # F
    h: float
    input_slew: float     # s
    delay: float          # s
    output_slew: float    # s


def ramp_slew(config, thresholds, edge):
    """20-80% slew, as the header measures it, of the source ramp's 0-100% edge."""
    lower = getattr(thresholds, f"slew_lower_threshold_pct_{edge}")
    upper = getattr(thresholds, f"slew_upper_threshold_pct_{edge}")
    return config["edge"] * (upper - lower) / 100.0 / thresholds.slew_derate_from_library


def _surface(surfaces, stage, where):
    found = surfaces.get(stage.arc.cell, {}).get(stage.key)
    if found is None:
        raise PathError(f"{where}: no surface of {short(stage.arc.cell)} {' '.join(stage.key)}")
    return found


GATE = (surface.gate_delay, surface.gate_slew)
RAMP = (surface.ramp_delay, surface.ramp_slew)


def predict(driver, stages, surfaces, source_slew, where="path", stage_model=GATE):
    """Stage by stage: each stage's input slew is the predicted output slew of the stage before, and
    the driver's comes from the source ramp. Every stage is read gate-driven unless stage_model gives
    another (delay, slew) pair of the surface module; the driver is always read ramp-driven."""
    stage_delay, stage_slew = stage_model
    driver_h = stages[0].row["cin_eff"] / driver.row["load_cin"]
    try:
        slew = surface.ramp_slew(driver.row, _surface(surfaces, driver, where), driver_h, source_slew)
    except surface.SurfaceError as problem:
        raise PathError(f"{where}, driver: {problem}") from None
    found = []
    for stage, load in zip(stages, loads(stages)):
        at = f"{where}, {stage.label} ({short(stage.arc.cell)} {stage.arc.name} {stage.output_edge})"
        if not slew > 0:
            raise PathError(f"{at}: predicted input slew {slew:.4g} s is not positive")
        h = load / stage.row["load_cin"]
        mine = _surface(surfaces, stage, at)
        try:
            delay = stage_delay(stage.row, mine, h, slew)
            output_slew = stage_slew(stage.row, mine, h, slew)
        except surface.SurfaceError as problem:
            raise PathError(f"{at}: {problem}") from None
        found.append(Predicted(stage, load, h, slew, delay, output_slew))
        slew = output_slew
    return found


# DECK

def source(config, vdd, timed_edge):
    """PWL of the source: a first edge at rise_start, then timed_edge at fall_start."""
    start, timed, edge = config["rise_start"], config["fall_start"], config["edge"]
    outer, inner = (0.0, vdd) if timed_edge == "fall" else (vdd, 0.0)
    points = ((0, outer), (start, outer), (start + edge, inner), (timed, inner), (timed + edge, outer))
    return " ".join(f"{time:.9g} {level:g}" for time, level in points)


def stage_lines(driver, stages, ports):
    def place(name, stage, input_net, output_net):
        return netlist.instance(name, stage.arc.cell, ports[stage.arc.cell], stage.arc, stage.state,
                                input_net, output_net)

    lines = [f"* driver: {short(driver.arc.cell)} {driver.arc.name}", place("drv", driver, "in", "p0")]
    for index, stage in enumerate(stages):
        number = stage.number
        last = index + 1 == len(stages)
        copy = stage if last else stages[index + 1]
        extra = stage.fanout if last else stage.fanout - 1
        lines += ["", f"* stage {number}: {short(stage.arc.cell)} {stage.arc.name}, side state "
                      f"{cells.state_text(stage.state)}, fanout {stage.fanout}",
                  place(f"s{number}", stage, f"p{number - 1}", f"p{number}")]
        for item in range(extra):
            lines.append(place(f"s{number}x{item}", copy, f"p{number}", f"p{number}x{item}"))
            lines.append(place(f"s{number}y{item}", copy, f"p{number}x{item}", f"p{number}y{item}"))
    return lines


def probes(stages):
    return ["v(in)"] + [f"v(p{number})" for number in range(len(stages) + 1)]


def deck_name(path, input_edge, temp):
    return f"path_{path.name}_{input_edge}_{kit.temp_label(temp)}"


def path_deck(path, driver, stages, input_edge, temp, netlists, header=None, config=None):
    """One transient of the whole path, with every stage on its own nets and the path's cells
    read from netlists ({cell: file})."""
    config = config or netlist.settings()
    vdd = kit.devices()["vdd"]
    used = list(dict.fromkeys([driver.arc.cell] + [stage.arc.cell for stage in stages]))
    missing = [cell for cell in used if cell not in netlists]
    if missing:
        raise PathError(f"{path.name}: no netlist of {short(missing[0])}")
    ports = {cell: cells.ports(Path(netlists[cell]).read_text(), cell) for cell in used}
    files = list(dict.fromkeys(Path(netlists[cell]).resolve() for cell in used))
    wanted = probes(stages)
    values = {
        "path": path.name, "edge": input_edge, "temp": temp,
        "models": sweep.models_lines(temp, header),
        "netlists": "\n".join(f".include {name}" for name in files),
        "vdd": f"{vdd:g}", "ramp": source(config, vdd, driver.input_edge),
        "stages": "\n".join(stage_lines(driver, stages, ports)),
        "probes": " ".join(wanted), "numdgt": netlist.NUMDGT,
        "step": f"{config['step']:.6g}", "stop": f"{config['stop']:.6g}",
        "max_step": f"{config['max_step']:.6g}",
        "trtol": f"{config['trtol']:.6g}", "chgtol": f"{config['chgtol']:.6g}",
    }
    text = spice.render(spice.template("path.sp"), values)
    return spice.Deck(deck_name(path, input_edge, temp), text, {"waves.txt": None},
                      options=netlist.deck_options(temp, header, config))


# MEASUREMENT

@dataclass
class Simulated:
    delays: list          # s, each stage
    input_slews: list     # s, at each stage's input
    output_slews: list
    path: float           # s, first stage's input to the last stage's output


def measured(waves, stages, thresholds, config, where):
    """Stage and path delays on the timed edge. Every node must sit within settled_pct of its rail
    when the timed edge starts and at the end of the transient."""
    vdd = kit.devices()["vdd"]
    timed, stop, pct = config["fall_start"], config["stop"], config["settled_pct"]
    time = chain.waveform(waves, "time", where)
    nodes = [("p0", stages[0].input_edge)] + [(f"p{stage.number}", stage.output_edge) for stage in stages]
    volts = {}
    for net, edge in nodes:
        volts[net] = chain.waveform(waves, f"v({net})", where)
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        chain.settled(time, volts[net], timed, start, vdd, pct, f"{where}, node {net} before the timed edge")
        chain.settled(time, volts[net], stop, end, vdd, pct, f"{where}, node {net} at the end")
    delays, inputs, outputs = [], [], []
    for stage in stages:
        v_in, v_out = volts[f"p{stage.number - 1}"], volts[f"p{stage.number}"]
        delays.append(measure.delay(time, v_in, v_out, vdd, stage.input_edge, stage.output_edge, thresholds, timed))
        inputs.append(measure.slew(time, v_in, vdd, stage.input_edge, thresholds, timed))
        outputs.append(measure.slew(time, v_out, vdd, stage.output_edge, thresholds, timed))
    whole = measure.delay(time, volts["p0"], volts[f"p{stages[-1].number}"], vdd, stages[0].input_edge,
                          stages[-1].output_edge, thresholds, timed)
    return Simulated(delays, inputs, outputs, whole)


# RESULTS

@dataclass
class StageResult:
    predicted: Predicted
    simulated: float      # s
    input_slew: float     # s, simulated
    output_slew: float    # s, simulated

    @property
    def stage(self):
        return self.predicted.stage

    @property
    def error(self):
        return model.error(self.predicted.delay, self.simulated)


@dataclass
class PathResult:
    name: str
    edge: str             # at the first stage's input
    temp: int
    stages: list          # StageResult
    simulated: float      # s, whole path

    @property
    def predicted(self):
        return sum(item.predicted.delay for item in self.stages)

    @property
    def error(self):
        return model.error(self.predicted, self.simulated)


def worst_path(results):
    if not results:
        raise PathError("no path to take the worst of")
    return max(results, key=lambda result: abs(result.error[0]))


def worst_stage(results):
    found = [(result, item) for result in results for item in result.stages]
    if not found:
        raise PathError("no stage to take the worst of")
    return max(found, key=lambda pair: abs(pair[1].error[0]))


# RUNS

@dataclass
class Run:
    path: PathSpec
    edge: str
    driver: Stage
    stages: list
    predicted: list
    deck: spice.Deck


def read_inputs(paths, tables_folder, temp, thresholds, netlists):
    """Table rows and surfaces of every cell of the paths, and the ports of every arc in its netlist."""
    rows = table.read(table.table_path(tables_folder, temp), thresholds, required=paths.cells)
    specs = [paths.driver] + [stage for path in paths.paths for stage in path.stages]
    for cell in paths.cells:
        if cell not in netlists:
            raise PathError(f"no netlist of {short(cell)}")
        used = list(dict.fromkeys(arc_of(spec, cell) for spec in specs if spec.cell == cell))
        cells.check_ports(used, netlists[cell])
    surfaces = {cell: surface.load(tables_folder, cell, temp, thresholds, rows) for cell in paths.cells}
    return rows, surfaces


def prepare(paths, tables_folder, temp, thresholds, netlists, header=None, config=None):
    """Every input read and every path predicted and its deck written, before any deck runs."""
    config = config or netlist.settings()
    rows, surfaces = read_inputs(paths, tables_folder, temp, thresholds, netlists)
    runs = []
    for path in paths.paths:
        for edge in EDGES:
            driver, stages = stages_of(paths, path, rows, edge)
            where = f"{path.name} {edge} at {temp} C"
            predicted = predict(driver, stages, surfaces, ramp_slew(config, thresholds, driver.input_edge), where)
            deck = path_deck(path, driver, stages, edge, temp, netlists, header, config)
            runs.append(Run(path, edge, driver, stages, predicted, deck))
    return runs


def simulate(runs, temp, workdir, thresholds, config=None, cache=None):
    config = config or netlist.settings()
    results = []
    for run in runs:
        result = spice.run_deck(run.deck, Path(workdir), cache)
        found = measured(result.tables["waves.txt"], run.stages, thresholds, config, f"deck {run.deck.name}")
        stages = [StageResult(predicted, delay, inputs, outputs) for predicted, delay, inputs, outputs
                  in zip(run.predicted, found.delays, found.input_slews, found.output_slews)]
        results.append(PathResult(run.path.name, run.edge, temp, stages, found.path))
    return results


def describe(result, item):
    stage = item.stage
    return (f"{result.name} {result.edge} {stage.label}: {short(stage.arc.cell)} {stage.arc.name} {stage.output_edge}, "
            f"side state {cells.state_text(stage.state)}, fanout {stage.fanout}, h {item.predicted.h:.3g}")


def report(results):
    """Print every stage and path, then the worst path and stage; returns worst_path_pct."""
    for result in results:
        for item in result.stages:
            pct, seconds = item.error
            name = f"{result.name}_{result.edge}_stage{item.stage.number}"
            print(f"# {describe(result, item)}: input slew {item.predicted.input_slew * 1e12:.2f} ps predicted, "
                  f"{item.input_slew * 1e12:.2f} ps simulated; delay {item.predicted.delay * 1e12:.2f} ps predicted, "
                  f"{item.simulated * 1e12:.2f} ps simulated")
            print(f"{name}_pct = {pct:.6g}")
            print(f"{name}_ps = {seconds * 1e12:.6g}")
        pct, seconds = result.error
        print(f"# {result.name} {result.edge}: {result.predicted * 1e12:.2f} ps predicted, "
              f"{result.simulated * 1e12:.2f} ps simulated")
        print(f"{result.name}_{result.edge}_path_pct = {pct:.6g}")
        print(f"{result.name}_{result.edge}_path_ps = {seconds * 1e12:.6g}", flush=True)
    result, item = worst_stage(results)
    print(f"# worst stage: {describe(result, item)}, {item.predicted.delay * 1e12:.2f} ps predicted, "
          f"{item.simulated * 1e12:.2f} ps simulated")
    print(f"worst_stage_pct = {abs(item.error[0]):.6g}")
    print(f"worst_stage_ps = {abs(item.error[1]) * 1e12:.6g}")
    result = worst_path(results)
    print(f"# worst path: {result.name} {result.edge}, {result.predicted * 1e12:.2f} ps predicted, "
          f"{result.simulated * 1e12:.2f} ps simulated")
    figure = abs(result.error[0])
    print(f"worst_path_pct = {figure:.6g}", flush=True)
    return figure
