import numpy as np
import pytest

from laveff import kit, spice, sweep
from laveff.effort import cells, header, measure, netlist, surface, table
from laveff.effort import paths

from conftest import CASES

INV = "sky130_fd_sc_hd__inv_2"
A21OI = "sky130_fd_sc_hd__a21oi_1"
NAND3 = "sky130_fd_sc_hd__nand3_1"
NEG = "negative_unate"
PS, FF = 1e-12, 1e-15
TABLES = kit.ROOT / "models" / "effort"


# A MADE-UP THREE-STAGE TABLE
# tau is 10 ps on every row. Each surface holds R = A log10(s / 10 ps) and S = B log10(s / 10 ps)
# at every load, so a gate-driven stage adds A log10(s / s_nat(h)) to its LE delay and B log10(s / s_nat(h))
# to its natural output slew, and the numbers below put every s on a decade of s_nat.

def row(cell, arc, edge, state, slowest, g, p, cin, load, slew, snat):
    return {"cell": cell, "arc": arc, "sense": NEG, "edge": edge, "side_state": state,
            "slowest": "yes" if slowest else "no", "g": g, "p": p, "tau": 10 * PS,
            "cin_eff": cin * FF, "load_cin": load * FF, "slew_s0": slew[0] * PS, "slew_s1": slew[1] * PS,
            "snat_s0": snat[0] * PS, "snat_s1": snat[1] * PS}


def grids(a_ps, b_ps):
    loads, slews = [1 * FF, 100 * FF], [10 * PS, 1000 * PS]
    values = lambda top: [[0.0, 2 * top * PS], [0.0, 2 * top * PS]]
    return surface.Surface(surface.Grid(loads, slews, values(a_ps)), surface.Grid(loads, slews, values(b_ps)), [])


RISE_A21, FALL_A21, OTHER_A21 = "A1=0 A2=0", "A1=1 A2=0", "A1=0 A2=1"

ROWS = [
    # cell, arc, edge, side state, slowest, g, p, Cin, load Cin (fF), slew and s_nat lines (ps, ps per h)
    row(INV, "A->Y", "rise", "-", True, 1.0, 0.5, 5, 5, (95, 0), (45, 20)),
    row(INV, "A->Y", "fall", "-", True, 0.8, 0.4, 5, 5, (810, 50), (2, 2)),
    row(A21OI, "B1->Y", "rise", RISE_A21, True, 1.5, 2.0, 10, 4, (50, 20), (60, 20)),
    row(A21OI, "B1->Y", "rise", FALL_A21, False, 9.0, 9.0, 40, 4, (50, 20), (60, 20)),
    row(A21OI, "B1->Y", "rise", OTHER_A21, False, 9.0, 9.0, 40, 4, (50, 20), (60, 20)),
    row(A21OI, "B1->Y", "fall", FALL_A21, True, 1.0, 1.0, 5, 3, (900, 40), (4, 3)),
    row(A21OI, "B1->Y", "fall", RISE_A21, False, 9.0, 9.0, 40, 3, (900, 40), (4, 3)),
    row(A21OI, "B1->Y", "fall", OTHER_A21, False, 9.0, 9.0, 40, 3, (900, 40), (4, 3)),
    row(NAND3, "A->Y", "rise", "B=1 C=1", True, 1.6, 2.0, 6, 2.5, (30, 10), (40, 20)),
    row(NAND3, "A->Y", "fall", "B=1 C=1", True, 1.2, 1.4, 8, 2, (20, 10), (1, 3)),
]

SURFACES = {
    INV: {("A->Y", NEG, "rise", "-"): grids(2, 5), ("A->Y", NEG, "fall", "-"): grids(1, -10)},
    A21OI: {("B1->Y", NEG, "rise", RISE_A21): grids(3, 10), ("B1->Y", NEG, "fall", FALL_A21): grids(5, 20)},
    NAND3: {("A->Y", NEG, "rise", "B=1 C=1"): grids(6, 3), ("A->Y", NEG, "fall", "B=1 C=1"): grids(4, 2)},
}

THREE = paths.Paths(paths.StageSpec(INV, "A", NEG, 1), (paths.PathSpec("three", (
    paths.StageSpec(INV, "A", NEG, 2), paths.StageSpec(A21OI, "B1", NEG, 1), paths.StageSpec(NAND3, "A", NEG, 3))),))


def predicted(edge, rows=ROWS):
    driver, stages = paths.stages_of(THREE, THREE.paths[0], rows, edge)
    return paths.predict(driver, stages, SURFACES, 100 * PS)


# Rising input, driver on its rise row: h = 5 / 5 = 1, slew 95 + 5 log10(100 / 10) = 100 ps.
#   inv_2 fall: C = 2 x 10 fF, h = 4, s_nat 10 ps: 10 (0.8 x 4 + 0.4) + 1 = 37 ps; slew 810 + 200 - 10 = 1000 ps
#   a21oi_1 B1 rise (A1=0 A2=0): C = 8 fF, h = 2, s_nat 100 ps: 10 (1.5 x 2 + 2) + 3 = 53 ps; slew 50 + 40 + 10 = 100 ps
#   nand3_1 fall, three copies of itself: h = 3, s_nat 10 ps: 10 (1.2 x 3 + 1.4) + 4 = 54 ps
# Falling input, driver on its fall row: h = 1, slew 810 + 50 - 10 = 850 ps.
#   inv_2 rise: C = 2 x 5 fF, h = 2, s_nat 85 ps: 10 (1.0 x 2 + 0.5) + 2 = 27 ps; slew 95 + 5 = 100 ps
#   a21oi_1 B1 fall (A1=1 A2=0): C = 6 fF, h = 2, s_nat 10 ps: 10 (1.0 x 2 + 1.0) + 5 = 35 ps; slew 900 + 80 + 20 = 1000 ps
#   nand3_1 rise: h = 3, s_nat 100 ps: 10 (1.6 x 3 + 2.0) + 6 = 74 ps
HAND = {"rise": ([37, 53, 54], [100, 1000, 100], [4, 2, 3], [FALL_A21, RISE_A21]),
        "fall": ([27, 35, 74], [850, 100, 1000], [2, 2, 3], [RISE_A21, FALL_A21])}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_three_stage_prediction_against_a_hand_calculation(edge):
    delays, slews, hs, _ = HAND[edge]
    found = predicted(edge)
    assert [item.delay / PS for item in found] == pytest.approx(delays, abs=1e-9)
    assert [item.input_slew / PS for item in found] == pytest.approx(slews, abs=1e-9)
    assert [item.h for item in found] == pytest.approx(hs, abs=1e-12)
    assert sum(item.delay for item in found) / PS == pytest.approx(sum(delays), abs=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_side_state_is_the_slowest_on_the_stage_output_edge(edge):
    stage = predicted(edge)[1].stage
    assert cells.state_text(stage.state) == (RISE_A21 if stage.output_edge == "rise" else FALL_A21)


def test_a_stage_whose_row_is_missing_fails():
    rows = [item for item in ROWS if (item["cell"], item["edge"]) != (NAND3, "rise")]
    predicted("rise", rows)
    with pytest.raises(paths.PathError, match="0 rows of nand3_1 A->Y negative_unate rise marked slowest"):
        predicted("fall", rows)


def test_a_stage_whose_surface_is_missing_fails():
    driver, stages = paths.stages_of(THREE, THREE.paths[0], ROWS, "rise")
    lacking = {**SURFACES, NAND3: {}}
    with pytest.raises(paths.PathError, match="no surface of nand3_1 A->Y negative_unate fall B=1 C=1"):
        paths.predict(driver, stages, lacking, 100 * PS)


def test_a_slew_off_the_surface_fails():
    driver, stages = paths.stages_of(THREE, THREE.paths[0], ROWS, "rise")
    with pytest.raises(paths.PathError, match="driver: .*outside the grid"):
        paths.predict(driver, stages, SURFACES, 2000 * PS)


def test_loads_count_the_next_pins_and_the_last_stage_its_own_copies():
    _, stages = paths.stages_of(THREE, THREE.paths[0], ROWS, "rise")
    assert [load / FF for load in paths.loads(stages)] == pytest.approx([20, 8, 6])


# WORST

def result(name, predicted_ps, simulated_ps, stage_errors=()):
    stages = [paths.StageResult(paths.Predicted(None, FF, 1.0, 10 * PS, (100 + pct) * PS, 10 * PS), 100 * PS,
                                10 * PS, 10 * PS) for pct in stage_errors]
    if not stages:
        stages = [paths.StageResult(paths.Predicted(None, FF, 1.0, 10 * PS, predicted_ps * PS, 10 * PS),
                                    simulated_ps * PS, 10 * PS, 10 * PS)]
    return paths.PathResult(name, "rise", 25, stages, simulated_ps * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_path_is_picked_by_size_in_both_orders(order):
    small, large = result("small", 103.0, 100.0), result("large", 93.0, 100.0)
    assert paths.worst_path([small, large][::order]) is large


@pytest.mark.parametrize("order", [1, -1])
def test_worst_stage_is_picked_by_size_in_both_orders(order):
    found = [result("one", 0, 300.0, [2.0, -9.0]), result("two", 0, 300.0, [8.0])][::order]
    chosen, item = paths.worst_stage(found)
    assert chosen.name == "one" and item.error[0] == pytest.approx(-9.0)


def test_worst_of_nothing_fails():
    with pytest.raises(paths.PathError):
        paths.worst_path([])
    with pytest.raises(paths.PathError):
        paths.worst_stage([])


# PATH FILE

STAGE = '{cell = "sky130_fd_sc_hd__inv_2", pin = "A", sense = "negative_unate", fanout = FANOUT}'
FILE = f"""[driver]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
sense = "negative_unate"

[[path]]
name = "short"
stages = [{STAGE}, CELL_STAGE]
"""


def path_file(tmp_path, fanout=1, cell=INV, pin="A"):
    stage = STAGE.replace("FANOUT", "1").replace(INV, cell).replace('pin = "A"', f'pin = "{pin}"')
    path = tmp_path / "paths.toml"
    path.write_text(FILE.replace("FANOUT", str(fanout)).replace("CELL_STAGE", stage))
    return path


def test_committed_path_file_reads():
    found = paths.load()
    assert [path.name for path in found.paths] == ["inv_2", "six_cells"]
    assert [stage.fanout for stage in found.paths[0].stages] == [8, 1, 1, 8, 1]
    assert len(found.cells) == 6


@pytest.mark.parametrize("fanout, good", [(0, False), (1, True), (8, True), (9, False)])
def test_fanout_lies_within_the_training_h(tmp_path, fanout, good):
    assert max(netlist.settings()["training_h"]) == 8
    if good:
        assert paths.load(path_file(tmp_path, fanout)).paths[0].stages[0].fanout == fanout
    else:
        with pytest.raises(paths.PathError, match="is not a whole number from 1 to 8"):
            paths.load(path_file(tmp_path, fanout))


def test_a_pin_that_is_no_arc_fails(tmp_path):
    with pytest.raises(paths.PathError, match="no arc from B"):
        paths.load(path_file(tmp_path, pin="B"))


def test_a_garbled_path_file_fails(tmp_path):
    path = tmp_path / "paths.toml"
    path.write_text("[driver\n")
    with pytest.raises(paths.PathError, match="not valid TOML"):
        paths.load(path)
    with pytest.raises(paths.PathError, match="is missing"):
        paths.load(tmp_path / "none.toml")


def test_a_path_naming_a_cell_with_no_table_fails(tmp_path):
    # a table of inv_2 alone, cut from the committed 25 C table
    lines = table.table_path(TABLES, 25).read_text().splitlines()
    kept = lines[:2] + [line for line in lines[2:] if line.startswith(INV + ",")]
    folder = tmp_path / "tables"
    folder.mkdir()
    table.table_path(folder, 25).write_text("\n".join(kept) + "\n")
    found = paths.load(path_file(tmp_path, cell=NAND3))
    netlists = {cell: cells.netlist_path(cell) for cell in found.cells}
    with pytest.raises(table.TableError, match=f"no row of {NAND3}"):
        paths.read_inputs(found, folder, 25, header.read(), netlists)


# DECK

def test_every_stage_drives_its_fanout_of_loaded_copies():
    spec = paths.load()
    rows = table.read(table.table_path(TABLES, 25), header.read())
    path = spec.paths[0]
    driver, stages = paths.stages_of(spec, path, rows, "rise")
    netlists = {INV: cells.netlist_path(INV)}
    text = paths.path_deck(path, driver, stages, "rise", 25, netlists).text
    assert text.startswith("* laveff timed path inv_2, rise input")
    instances = [line for line in text.splitlines() if line.startswith("x")]
    # driver, five stages, two copies for each extra load of stages 1 and 4 and the last stage's load
    assert len(instances) == 1 + 5 + 2 * (7 + 7 + 1)
    assert not any(" m=" in line for line in instances)
    assert sum(line.split()[1] == "p1" for line in instances) == 8
    assert sum(line.split()[1] == "p5" for line in instances) == 1


def test_the_timed_edge_is_second():
    config = {"rise_start": 0.1e-9, "fall_start": 2.6e-9, "edge": 0.05e-9}
    assert paths.source(config, 1.8, "fall") == "0 0 1e-10 0 1.5e-10 1.8 2.6e-09 1.8 2.65e-09 0"
    assert paths.source(config, 1.8, "rise") == "0 1.8 1e-10 1.8 1.5e-10 0 2.6e-09 0 2.65e-09 1.8"


def test_ramp_slew_from_the_header_thresholds():
    config = {"edge": 0.05e-9}
    assert paths.ramp_slew(config, header.read(), "rise") == pytest.approx(30 * PS)


def waves(stop=5.1e-9, late=None):
    """p0 rises at 2.6 ns and p1 falls 50 ps later; late leaves p1 short of its rail at stop."""
    time = np.linspace(0, stop, 5101)
    p0 = np.interp(time, [0, 0.1e-9, 0.15e-9, 2.6e-9, 2.65e-9], [1.8, 1.8, 0, 0, 1.8])
    p1 = np.interp(time, [0, 0.15e-9, 0.2e-9, 2.65e-9, 2.7e-9], [0, 0, 1.8, 1.8, 0])
    if late is not None:
        p1[time > 2.65e-9] = late
    return spice.Table(["time", "v(in)", "v(p0)", "v(p1)"], np.column_stack([time, 1.8 - p0, p0, p1]))


def one_stage():
    stage = paths.Stage(1, cells.load([INV])[INV][0], (), "rise", "fall", {}, 1)
    return [stage], {**netlist.settings()}


def test_measured_stage_and_path_delay():
    stages, config = one_stage()
    found = paths.measured(waves(), stages, header.read(), config, "case")
    assert found.delays[0] == pytest.approx(50 * PS, rel=1e-3)
    assert found.path == pytest.approx(found.delays[0])


def test_a_node_short_of_its_rail_or_a_missing_probe_fails():
    stages, config = one_stage()
    with pytest.raises(measure.MeasureError, match="node p1 at the end"):
        paths.measured(waves(late=0.5), stages, header.read(), config, "case")
    table_ = waves()
    table_.names[3] = "v(p9)"
    with pytest.raises(spice.SpiceError, match=r"no vector v\(p1\)"):
        paths.measured(table_, stages, header.read(), config, "case")


def test_path_delay_against_a_deck_outside_the_generator(tmp_path):
    spec = paths.load()
    path = spec.paths[0]
    rows = table.read(table.table_path(TABLES, 25), header.read())
    driver, stages = paths.stages_of(spec, path, rows, "rise")
    netlist_path = cells.netlist_path(INV)
    deck = paths.path_deck(path, driver, stages, "rise", 25, {INV: netlist_path})
    found = paths.measured(spice.run_deck(deck, tmp_path).tables["waves.txt"], stages, header.read(),
                           netlist.settings(), deck.name)

    text = (CASES / "inv2_path_rise.sp").read_text()
    text = text.replace("{{models}}", sweep.models_lines(25)).replace("{{netlist}}", str(netlist_path))
    other = spice.run_deck(spice.Deck("inv2_path", text, measures=("path_delay",)), tmp_path)
    assert found.path == pytest.approx(other.measures["path_delay"], rel=0.01)
