import math
from types import SimpleNamespace

import numpy as np
import pytest

from laveff.effort import kitlib, model, surface

PS = 1e-12
NS = 1e-9
HEADER = SimpleNamespace(time_unit_s=1e-9, cap_unit_f=1e-12)

# a made-up residual whose corners all differ, in ps: rows h = 1, 2, 4, columns s = 0.01, 0.1, 1 ns
H_AXIS = [1.0, 2.0, 4.0]
S_AXIS = [0.01 * NS, 0.1 * NS, 1.0 * NS]
VALUES = np.array([[1.0, 2.0, 4.0], [8.0, 16.0, 32.0], [64.0, 128.0, 256.0]]) * PS


def grid():
    return surface.Grid(H_AXIS, S_AXIS, VALUES, "made-up")


# INTERPOLATION

@pytest.mark.parametrize("h, s, expected", [
    (1.0, 0.01 * NS, 1.0),                                  # a corner
    (4.0, 1.0 * NS, 256.0),                                 # the far corner
    (1.5, math.sqrt(0.01 * 0.1) * NS, (1 + 2 + 8 + 16) / 4),  # first cell, middle in both axes
    (3.0, math.sqrt(0.1 * 1.0) * NS, (16 + 32 + 128 + 256) / 4),  # last interval of both axes
    # last interval, off the middle: a quarter of the way in log s, three quarters in h
    (3.5, 0.1 * 10 ** 0.25 * NS, 0.25 * (0.75 * 16 + 0.25 * 32) + 0.75 * (0.75 * 128 + 0.25 * 256)),
    (2.0, math.sqrt(0.01 * 0.1) * NS, (8 + 16) / 2),         # on an h line, between s lines
    (1.25, 0.1 * NS, 0.75 * 2 + 0.25 * 16),                 # on an s line, between h lines
])
def test_interpolation_in_h_and_log_s(h, s, expected):
    assert grid().at(h, s) == pytest.approx(expected * PS, rel=1e-12)


@pytest.mark.parametrize("h, s", [
    (0.999, 0.1 * NS), (4.001, 0.1 * NS),                   # one step outside each end in h
    (2.0, 0.00999 * NS), (2.0, 1.001 * NS),                 # and in s
])
def test_a_point_outside_the_grid_fails(h, s):
    with pytest.raises(surface.SurfaceError, match="outside the grid"):
        grid().at(h, s)


def test_a_query_within_a_millionth_of_a_line_is_on_it():
    # the kit writes one load as 0.3314308 in one group and 0.331431 in another
    lines = surface.Grid([0.1, 0.331431], S_AXIS, [[1 * PS, 2 * PS, 3 * PS], [5 * PS, 7 * PS, 11 * PS]], "kit")
    assert lines.at(0.3314308, 0.1 * NS) == pytest.approx(7 * PS)
    assert lines.at(0.1, 1.0 * NS * (1 + 5e-7)) == pytest.approx(3 * PS)
    with pytest.raises(surface.SurfaceError, match="outside"):
        lines.at(0.331431 * (1 + 2e-6), 0.1 * NS)


@pytest.mark.parametrize("values, words", [
    (VALUES[:2], "values are"),
    (np.where(VALUES == VALUES[1, 1], np.nan, VALUES), "not finite"),
])
def test_a_garbled_grid_fails(values, words):
    with pytest.raises(surface.SurfaceError, match=words):
        surface.Grid(H_AXIS, S_AXIS, values, "made-up")


def test_a_falling_axis_fails():
    with pytest.raises(surface.SurfaceError, match="must rise"):
        surface.Grid([1.0, 4.0, 2.0], S_AXIS, VALUES, "made-up")


# AXES AND HELD-OUT POINTS

def test_refine_splits_the_last_interval_and_those_above_the_bound():
    assert surface.refine([0.01, 0.1, 1.0, 10.0], 0.5) == pytest.approx(
        [0.01, 0.1, math.sqrt(0.1), 1.0, math.sqrt(10.0), 10.0])
    assert surface.refine([0.01, 0.1, 1.0, 10.0], 20.0) == pytest.approx([0.01, 0.1, 1.0, math.sqrt(10.0), 10.0])


def test_held_out_points_lie_between_lines_in_both_axes_and_reach_the_last_interval():
    slews, loads = np.array([1.0, 2.0, 4.0, 8.0]), np.array([1.0, 9.0, 81.0])
    points = surface.held_out(slews, loads)
    assert points[-1] == (math.sqrt(32.0), 27.0)
    for s, load in points:
        assert not np.any(np.isclose(slews, s)) and not np.any(np.isclose(loads, load))
    assert {load for _, load in points} == {3.0, 27.0}
    assert len(points) == len(set(points))


def test_held_out_points_fill_the_lightest_load_and_the_slowest_slew_interval():
    slews, loads = np.array([1.0, 4.0, 16.0, 64.0, 256.0]), np.array([1.0, 9.0, 81.0])
    points = surface.held_out(slews, loads)
    assert {s for s, load in points if load == 3.0} == {2.0, 8.0, 32.0, 128.0}
    assert {load for s, load in points if s == 128.0} == {3.0, 27.0}
    assert len(points) == len(set(points)) == 6    # four diagonal pairs, (8, 3) and (128, 3)


def test_the_100c_kit_point_lies_inside_the_load_axis():
    libraries = kitlib.libraries()
    slews, loads = kitlib.axes("sky130_fd_sc_hd__inv_2", libraries.values())
    top_100 = max(table.index_2[-1] for table in kitlib.tables(libraries[100], "sky130_fd_sc_hd__inv_2",
                                                                 kitlib.DELAY_GROUPS))
    top_025 = max(table.index_2[-1] for table in kitlib.tables(libraries[25], "sky130_fd_sc_hd__inv_2",
                                                                 kitlib.DELAY_GROUPS))
    assert top_100 == pytest.approx(0.344248e-12) and top_025 == pytest.approx(0.331431e-12, rel=1e-5)
    assert loads[-1] == pytest.approx(top_100) and loads[0] <= 0.0005e-12
    assert slews[0] == pytest.approx(0.01e-9) and slews[-1] == pytest.approx(1.5e-9)


# HOLDOUT RATIO

@pytest.mark.parametrize("predicted, simulated, passes", [
    (-20.0 + 2.1, -20.0, False),          # delay below zero, 2.1 ps off
    (-20.0 + 1.9, -20.0, True),
    (2.1, 0.0, False),                    # delay of zero
    (1.9, 0.0, True),
    (3.0 / 0.051 + 3.0, 3.0 / 0.051, False),   # 3 ps that is 5.1% of the delay
    (3.0 / 0.049 + 3.0, 3.0 / 0.049, True),    # 3 ps that is 4.9%
])
def test_holdout_ratio_against_its_limits(predicted, simulated, passes):
    ratio, _ = model.holdout_ratio([(predicted * PS, simulated * PS)])
    assert (ratio <= 1) == passes


@pytest.mark.parametrize("order", [1, -1])
def test_holdout_ratio_picks_the_worst_in_either_order(order):
    points = [(102 * PS, 100 * PS), (-14 * PS, -17 * PS), (53 * PS, 50 * PS)][::order]
    ratio, index = model.holdout_ratio(points)
    assert ratio == pytest.approx(1.5)
    assert points[index] == (-14 * PS, -17 * PS)


@pytest.mark.parametrize("points", [[], [(1 * PS, float("nan"))], [("x", 1 * PS)]])
def test_holdout_ratio_refuses_garbled_input(points):
    with pytest.raises(ValueError):
        model.holdout_ratio(points)


# FILE AND PREDICTIONS

ROW = {"cell": "sky130_fd_sc_hd__inv_2", "arc": "A->Y", "sense": "negative_unate", "side_state": "-",
       "g": 1.0, "p": 0.5, "tau": 20 * PS, "load_cin": 4 * 1e-15, "slew_s0": 7 * PS, "slew_s1": 30 * PS,
       "snat_s0": 10 * PS, "snat_s1": 25 * PS}
RESIDUAL = {"rise": 10.0, "fall": 20.0}      # ps, everywhere, so a swapped edge shows


LOADS = [h * ROW["load_cin"] for h in H_AXIS]


@pytest.fixture
def made_up_axes(monkeypatch):
    """The build's grid of the made-up files below, in place of the kit's axes."""
    monkeypatch.setattr(surface, "grid_axes", lambda cell, config=None: (np.array(S_AXIS), np.array(LOADS)))


def file_rows(residual=RESIDUAL):
    points = [(s, load, "grid") for load in LOADS for s in S_AXIS]
    points += [(s, load, "held_out") for s, load in surface.held_out(np.array(S_AXIS), np.array(LOADS))]
    rows = []
    for edge in ("rise", "fall"):
        for s, load, kind in points:
            h = load / ROW["load_cin"]
            delay = 20 * PS * (h + 0.5) + residual[edge] * PS * (1 + s / NS)
            slew = 7 * PS + 30 * PS * h + 5 * PS
            rows.append({**{key: ROW[key] for key in ("cell", "arc", "sense", "side_state")}, "edge": edge,
                         "kind": kind, "s": s, "load": load, "h": h, "delay": delay,
                         "out_slew": slew, "residual": delay - 20 * PS * (h + 0.5),
                         "slew_residual": 5 * PS})
    return rows


def table_rows():
    return [{**ROW, "edge": edge} for edge in ("rise", "fall")]


def test_file_round_trip_and_edges_kept_apart(tmp_path, made_up_axes):
    path = surface.write(file_rows(), tmp_path / "surface" / "inv_2_025C.csv", HEADER, "a test")
    assert path.read_text().startswith("# generated by a test")
    found = surface.load(tmp_path, "sky130_fd_sc_hd__inv_2", 25, HEADER, table_rows())
    h, s = 3.0, math.sqrt(0.1) * NS
    for edge in ("rise", "fall"):
        row = {**ROW, "edge": edge}
        mine = found[("A->Y", "negative_unate", edge, "-")]
        predicted = surface.ramp_delay(row, mine, h, s)
        # residual on the s lines 0.1 and 1 ns: r (1 + 0.1) and r (2), halfway in log s
        assert predicted == pytest.approx(20 * PS * 3.5 + RESIDUAL[edge] * PS * (1.1 + 2.0) / 2, rel=1e-9)


def test_gate_driven_stage_at_its_natural_slew_is_the_le_line(tmp_path, made_up_axes):
    surface.write(file_rows(), tmp_path / "surface" / "inv_2_025C.csv", HEADER, "a test")
    found = surface.load(tmp_path, "sky130_fd_sc_hd__inv_2", 25, HEADER, table_rows())
    for edge in ("rise", "fall"):
        row = {**ROW, "edge": edge}
        mine = found[("A->Y", "negative_unate", edge, "-")]
        for h in (1.0, 1.7, 3.0):
            natural = surface.natural_input_slew(row, h)
            assert surface.gate_delay(row, mine, h, natural) == pytest.approx(model.predict(1.0, 0.5, 20 * PS, h))
            assert surface.gate_slew(row, mine, h, natural) == pytest.approx(surface.natural_slew(row, h))
        # away from it the gate-driven form moves by the residual's change only
        h, s = 2.0, 0.5 * NS
        load = h * ROW["load_cin"]
        shift = mine.delay.at(load, s) - mine.delay.at(load, surface.natural_input_slew(row, h))
        assert surface.gate_delay(row, mine, h, s) - model.predict(1.0, 0.5, 20 * PS, h) == pytest.approx(shift)
        assert shift != pytest.approx(0.0)


def test_a_surface_older_than_its_table_row_fails(tmp_path, made_up_axes):
    surface.write(file_rows(), tmp_path / "surface" / "inv_2_025C.csv", HEADER, "a test")
    moved = [{**row, "p": 0.6} for row in table_rows()]
    with pytest.raises(surface.SurfaceError, match="does not match the effort table's row"):
        surface.load(tmp_path, "sky130_fd_sc_hd__inv_2", 25, HEADER, moved)


def test_a_table_row_without_a_surface_fails(tmp_path, made_up_axes):
    surface.write([row for row in file_rows() if row["edge"] == "rise"], tmp_path / "surface" / "inv_2_025C.csv",
                  HEADER, "a test")
    with pytest.raises(surface.SurfaceError, match="A->Y negative_unate - has no fall row at its grid point"):
        surface.load(tmp_path, "sky130_fd_sc_hd__inv_2", 25, HEADER, table_rows())


def test_a_missing_grid_point_fails(tmp_path, made_up_axes):
    rows = file_rows()
    del rows[4]
    surface.write(rows, tmp_path / "surface" / "inv_2_025C.csv", HEADER, "a test")
    with pytest.raises(surface.SurfaceError, match="no rise row at its grid point s 0.1 ns, load 0.008 pF"):
        surface.load(tmp_path, "sky130_fd_sc_hd__inv_2", 25, HEADER, table_rows())


@pytest.mark.parametrize("change, words", [
    (lambda text: text[:-30], "cut short"),
    (lambda text: text.replace(",grid,", ",grd,", 1), "not grid or held_out"),
    (lambda text: text.replace("# generated by", "# made by"), "generator"),
    (lambda text: text.replace(",out_slew", ",slew"), "columns"),
])
def test_a_garbled_surface_file_fails(tmp_path, made_up_axes, change, words):
    path = surface.write(file_rows(), tmp_path / "surface" / "inv_2_025C.csv", HEADER, "a test")
    path.write_text(change(path.read_text()))
    with pytest.raises(surface.SurfaceError, match=words):
        surface.load(tmp_path, "sky130_fd_sc_hd__inv_2", 25, HEADER, table_rows())


def test_a_missing_surface_file_fails(tmp_path, made_up_axes):
    with pytest.raises(surface.SurfaceError, match="missing"):
        surface.load(tmp_path, "sky130_fd_sc_hd__inv_2", 25, HEADER, table_rows())


def test_a_stale_surface_is_read_as_stored_when_asked(tmp_path, made_up_axes):
    surface.write(file_rows(), tmp_path / "surface" / "inv_2_025C.csv", HEADER, "a test")
    moved = [{**row, "p": 0.6} for row in table_rows()]
    found = surface.load(tmp_path, "sky130_fd_sc_hd__inv_2", 25, HEADER, moved, check=False)
    row = {**moved[0]}
    mine = found[("A->Y", "negative_unate", row["edge"], "-")]
    # the new line plus the residual as stored, so a rebuilt line shows in the prediction
    assert surface.ramp_delay(row, mine, 1.0, 0.01 * NS) == pytest.approx(20 * PS * 1.6 + RESIDUAL["rise"] * PS * 1.01)


def test_a_table_with_a_new_cin_needs_a_rebuilt_surface(tmp_path, made_up_axes):
    # a rebuilt table whose Cin doubled: every stored h is twice load / load_cin, even with check off
    surface.write(file_rows(), tmp_path / "surface" / "inv_2_025C.csv", HEADER, "a test")
    moved = [{**row, "load_cin": 2 * row["load_cin"]} for row in table_rows()]
    with pytest.raises(surface.SurfaceError, match=r"inv_2_025C.csv line 3: h 1 is not load / load_cin = 0.5"):
        surface.load(tmp_path, "sky130_fd_sc_hd__inv_2", 25, HEADER, moved, check=False)


def test_the_committed_surfaces_belong_to_the_committed_tables():
    from laveff import kit
    from laveff.effort import header, table

    thresholds = header.read()
    folder = kit.ROOT / "models" / "effort"
    for cell in surface.settings()["cells"]:
        for temp in kit.temperatures():
            rows = [row for row in table.read(table.table_path(folder, temp), thresholds) if row["cell"] == cell]
            assert surface.load(folder, cell, temp, thresholds, rows)


# SLEW LAW OF THE STUDY

def test_the_slew_law_recovers_its_coefficients():
    from laveff.effort import study

    wanted = np.array([1.0, -2.0, 0.5, 0.25, -0.1, 0.05]) * PS
    rows = [{"h": h, "s": s * NS, "residual": study.law(wanted, h, s * NS)} for h in (0.5, 1.0, 2.0, 4.0)
            for s in (0.1, 0.5, 1.0)]
    found = study.fit_law(rows)
    assert found == pytest.approx(wanted, rel=1e-6, abs=1e-18)
    with pytest.raises(surface.SurfaceError, match="six grid points"):
        study.fit_law(rows[:5])


def test_forms_compared_on_the_same_held_out_points(tmp_path):
    from laveff.effort import study, table

    # a residual that is exactly the slew law: the law has no error, the table's bilinear form some
    wanted = np.array([2.0, -0.5, 30.0, 4.0, -8.0, 1.0]) * PS
    rows = []
    for edge in ("rise", "fall"):
        for kind, points in (("grid", [(h, s) for h in H_AXIS for s in S_AXIS]),
                             ("held_out", [(1.5, math.sqrt(0.01 * 0.1) * NS), (3.0, math.sqrt(0.1) * NS)])):
            for h, s in points:
                residual = study.law(wanted, h, s)
                line = model.predict(1.0, 0.5, 20 * PS, h)
                rows.append({"cell": ROW["cell"], "arc": "A->Y", "sense": "negative_unate", "edge": edge,
                             "side_state": "-", "kind": kind, "s": s, "load": h * ROW["load_cin"], "h": h,
                             "delay": line + residual, "out_slew": 40 * PS, "residual": residual,
                             "slew_residual": 0.0})
    surface.write(rows, surface.surface_path(tmp_path, ROW["cell"], 25), HEADER, "a test")
    table_rows_ = [{**ROW, "edge": edge, "slowest": "yes", "cin_eff": 4e-15, "cin_full": 4.5e-15,
                    "residual": 0.1 * PS, "residual_pct": 0.3} for edge in ("rise", "fall")]
    table.write(table_rows_, table.table_path(tmp_path, 25), HEADER, "a test")
    forms = study.compare_forms(tmp_path, ROW["cell"], 25, HEADER, (5.0, 2e-12))
    assert forms["law"][0] == pytest.approx(0.0, abs=1e-6)
    assert forms["table"][0] > 0.01
    assert forms["table"][2] == forms["law"][2] == 4


def test_mismatch_just_past_its_limit(tmp_path):
    row = {"delay": 100 * PS, "h": 2.0, "residual": 100 * PS - model.predict(1.0, 0.5, 20 * PS, 2.0)}
    line = {"g": 1.0, "p": 0.5, "tau": 20 * PS}
    tolerance = surface.MATCH_FLOOR_S + surface.MATCH_REL * 100 * PS
    assert surface.mismatch(row, line) == pytest.approx(0.0, abs=1e-6)
    assert surface.mismatch({**row, "residual": row["residual"] + 0.99 * tolerance}, line) < 1
    assert surface.mismatch({**row, "residual": row["residual"] - 1.01 * tolerance}, line) > 1


def test_worst_mismatch_names_the_row_of_a_moved_line(tmp_path, made_up_axes):
    surface.write(file_rows(), tmp_path / "surface" / "inv_2_025C.csv", HEADER, "a test")
    worst, _ = surface.worst_mismatch(tmp_path, "sky130_fd_sc_hd__inv_2", 25, HEADER, table_rows())
    assert worst < 1
    # p of the fall row moved by 0.1: 2 ps on every fall row, and none on the rise
    moved = [{**row, "p": 0.6} if row["edge"] == "fall" else row for row in table_rows()]
    worst, row = surface.worst_mismatch(tmp_path, "sky130_fd_sc_hd__inv_2", 25, HEADER, moved)
    assert row["edge"] == "fall" and worst > 1
    moved = [{**row, "p": 0.6} if row["edge"] == "rise" else row for row in table_rows()]
    assert surface.worst_mismatch(tmp_path, "sky130_fd_sc_hd__inv_2", 25, HEADER, moved)[1]["edge"] == "rise"
