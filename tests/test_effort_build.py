import json
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from laveff import cli, kit
from laveff.effort import cells, header as liberty_header, netlist, run, table

INV = "sky130_fd_sc_hd__inv_2"
A21OI = "sky130_fd_sc_hd__a21oi_1"
NAND3 = "sky130_fd_sc_hd__nand3_1"
PS = 1e-12
HEADER = SimpleNamespace(time_unit_s=1e-9, cap_unit_f=1e-12)


# RECORDS ON EXACT LINES

def edges(delay, slew):
    return {edge: {"input_edge": "fall" if edge == "rise" else "rise", "output_edge": edge, "delay": delay,
                   "input_slew": slew, "output_slew": slew, "charge_full": 0.0, "charge_half": 0.0}
            for edge in ("rise", "fall")}


def record(arc, state, temp, g, p, tau=20 * PS):
    """An arc state whose delays lie on d = tau (g h + p) on both edges."""
    line = lambda h: tau * (g * h + p)
    natural = {str(h): edges(line(h), 20 * PS * h) for h in (1, 2, 3, 4, 6, 8)}
    driven = [{"h": h, "fanout": 8, "edges": edges(line(h) + 5 * PS, 20 * PS * h + 50 * PS)} for h in (1, 2)]
    capacitor = {edge: {"farads": 1e-14, "h": 6, **edges(line(6), 120 * PS)[edge]} for edge in ("rise", "fall")}
    return {"cell": arc.cell, "pin": arc.pin, "sense": arc.sense, "state": [list(pair) for pair in state],
            "temp": temp, "cin_full": {"rise": 4.7e-15, "fall": 4.6e-15}, "cin_eff": {"rise": 4.4e-15, "fall": 3.8e-15},
            "natural": natural, "driven": driven, "capacitor": capacitor}


# g of each cell's new records; the tables start with other values
NEW_G = {INV: 1.0, A21OI: 2.5, NAND3: 1.75}
OLD_G = {INV: 1.0, A21OI: 1.5, NAND3: 1.25}


def records_of(cell_names, temp, efforts):
    arcs = cells.load(cell_names)
    return [record(arc, state, temp, efforts[arc.cell], 1.0) for name in cell_names
            for arc in arcs[name] for state in arc.states]


def start_table(folder, temp, cell_names, efforts=OLD_G, tau=None):
    config = netlist.settings()
    found = records_of(cell_names, temp, efforts)
    tau, rows = table.fit_temperature(found, config, tau=tau)
    return table.write(table.every_state(rows), table.table_path(folder, temp), liberty_header.read(), "a test")


CALLS = {}


def fake_job(args):
    arc, state, temp, _, build, _ = args
    with open(CALLS["path"], "a") as handle:
        handle.write(f"{arc.cell} {arc.name} {cells.state_text(state)} {temp}\n")
    path = run.record_path(build, arc, state, temp)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record(arc, state, temp, NEW_G[arc.cell], 1.0)))
    return arc.cell, arc.name, cells.state_text(state), temp, str(path)


@pytest.fixture
def jobs(monkeypatch, tmp_path):
    """Every arc state 'simulated' from exact lines, no ngspice; each call is counted in a file.
    The pool's workers are forked, so they see the patched job and the file's name."""
    calls = tmp_path / "calls.txt"
    calls.touch()
    monkeypatch.setitem(CALLS, "path", calls)
    monkeypatch.setattr(run, "_job", fake_job)
    monkeypatch.setattr(run, "build_surfaces", lambda *args, **kwargs: [])
    return lambda: calls.read_text().splitlines()


def rows_of(path, cell):
    found = [row for row in table.read(path, HEADER) if row["cell"] == cell]
    return sorted(found, key=lambda row: (row["arc"], row["sense"], row["edge"], row["side_state"]))


# MERGE

def test_rows_of_a_cell_outside_the_configured_list_are_kept(monkeypatch, tmp_path, jobs, capsys):
    config = netlist.settings()
    monkeypatch.setattr(netlist, "settings", lambda *args: {**config, "cells": [INV]} if not args else config)
    path = start_table(tmp_path / "tables", 25, [INV, A21OI])
    before = rows_of(path, A21OI)
    run.build(None, [25], tmp_path / "build", tmp_path / "tables", jobs=1)
    assert rows_of(path, A21OI) == before
    assert len(jobs()) == 1
    assert f"kept as read from {path}: {A21OI}" in capsys.readouterr().out


def test_two_builds_on_one_table_folder_keep_both_cells(monkeypatch, tmp_path, jobs):
    folder = tmp_path / "tables"
    path = start_table(folder, 25, [INV, A21OI, NAND3])
    original = table.write
    first = threading.Event()

    def slow_write(*args, **kwargs):
        # the first writer waits while the other build reads, merges and writes
        if not first.is_set():
            first.set()
            time.sleep(2)
        return original(*args, **kwargs)

    monkeypatch.setattr(table, "write", slow_write)
    threads = [threading.Thread(target=run.build, args=([cell], [25], tmp_path / f"build_{index}", folder, 1))
               for index, cell in enumerate((A21OI, NAND3))]
    for thread in threads:
        thread.start()
        time.sleep(0.5)
    for thread in threads:
        thread.join()
    for cell in (A21OI, NAND3):
        assert {round(row["g"] * row["tau"] / (20 * PS), 6) for row in rows_of(path, cell)} == {NEW_G[cell]}


# CHECKS BEFORE THE FIRST DECK

def test_a_missing_tau_cell_stops_before_any_deck(tmp_path, jobs):
    with pytest.raises(table.TableError, match=f"tau from {INV} rows.*add --cell {INV}.*--out"):
        run.build([A21OI], [25], tmp_path / "build", tmp_path / "empty", jobs=1)
    assert jobs() == []


def test_a_table_without_tau_rows_stops_before_any_deck(tmp_path, jobs):
    start_table(tmp_path / "tables", 25, [A21OI], tau=20 * PS)
    with pytest.raises(table.TableError, match=f"holds no tau of {INV} rows"):
        run.build([A21OI], [25], tmp_path / "build", tmp_path / "tables", jobs=1)
    assert jobs() == []


def test_a_negative_tau_in_the_table_stops_before_any_deck(tmp_path, jobs):
    path = start_table(tmp_path / "tables", 25, [INV])
    lines = path.read_text().splitlines()
    tau = lines[2].split(",")[table.COLUMNS.index("tau")]
    path.write_text(path.read_text().replace(f",{tau},", f",-{tau},"))
    with pytest.raises(table.TableError, match="tau is -.*, not positive"):
        run.build([A21OI], [25], tmp_path / "build", tmp_path / "tables", jobs=1)
    assert jobs() == []


@pytest.mark.parametrize("temp", ["7", "26", "-41"])
def test_an_unconfigured_temperature_is_refused_before_any_deck(tmp_path, jobs, capsys, temp):
    code = cli.main(["--build", str(tmp_path / "build"), "--jobs", "1", "effort", "--cell", INV, "--temp", temp,
                     "--out", str(tmp_path / "tables")])
    assert code == 1
    assert f"temperature {temp} C is not one of the configured temperatures -40, 0, 25, 100, 125, 150 C" \
        in capsys.readouterr().err
    assert jobs() == []
    assert not list((tmp_path / "tables").glob("*.csv")) if (tmp_path / "tables").exists() else True


def test_a_repeated_tau_cell_runs_once(tmp_path, jobs):
    code = cli.main(["--build", str(tmp_path / "build"), "--jobs", "1", "effort", "--cell", INV, "--cell", INV,
                     "--temp", "25", "--out", str(tmp_path / "tables")])
    assert code == 0
    assert jobs() == [f"{INV} A->Y - 25"]


def test_a_pin_that_the_netlist_lacks_fails_before_any_deck(monkeypatch, tmp_path, jobs, capsys):
    config = kit.load_config(cells.CELLS)
    changed = {**config, "cells": {**config["cells"], INV: {
        "output": "Y", "function": "!(A&D)",
        "arcs": [{"pin": "A", "sense": "negative_unate", "states": ["D=1"]},
                 {"pin": "D", "sense": "negative_unate", "states": ["A=1"]}]}}}
    real = kit.load_config
    monkeypatch.setattr(kit, "load_config", lambda name: changed if name == cells.CELLS else real(name))
    code = cli.main(["--build", str(tmp_path / "build"), "--jobs", "1", "effort", "--cell", INV, "--temp", "25",
                     "--out", str(tmp_path / "tables")])
    assert code == 1
    said = capsys.readouterr().err
    assert "config/cells.toml" in said and "pin D" in said
    assert jobs() == []


def test_a_netlist_that_differs_from_the_schematic_stops_before_any_deck(monkeypatch, tmp_path, jobs):
    folder = tmp_path / "extracted"
    folder.mkdir()
    text = (cells.EXTRACTED / f"{INV}.spice").read_text()
    kept = [line for line in text.splitlines() if not line.split()[:1] == ["X0"]]
    assert len(kept) == len(text.splitlines()) - 1
    (folder / f"{INV}.spice").write_text("\n".join(kept) + "\n")
    monkeypatch.setattr(cells, "EXTRACTED", folder)
    with pytest.raises(kit.KitError, match="differs from the kit's schematic"):
        run.build([INV], [25], tmp_path / "build", tmp_path / "tables", jobs=1)
    assert jobs() == []
    assert not (tmp_path / "tables").exists() or not list((tmp_path / "tables").glob("*.csv"))


def test_a_netlist_check_can_be_skipped_for_a_netlist_meant_to_differ(monkeypatch, tmp_path, jobs):
    folder = tmp_path / "extracted"
    folder.mkdir()
    text = (cells.EXTRACTED / f"{INV}.spice").read_text()
    (folder / f"{INV}.spice").write_text(text.replace("l=0.15", "l=0.3", 1))
    monkeypatch.setattr(cells, "EXTRACTED", folder)
    paths = run.build([INV], [25], tmp_path / "build", tmp_path / "tables", jobs=1, check_netlists=False)
    assert [Path(path).name for path in paths] == ["sky130_fd_sc_hd_tt_025C.csv"]
    assert len(jobs()) == 1


# THE BENCH'S TABLE

@pytest.mark.parametrize("cut", ["bytes", "rise_row"])
def test_the_bench_refuses_a_truncated_table_before_any_deck(tmp_path, cut):
    from laveff.effort import holdout

    folder = tmp_path / "tables"
    folder.mkdir()
    source = table.table_path(kit.ROOT / "models" / "effort", 25)
    path = table.table_path(folder, 25)
    if cut == "bytes":
        path.write_bytes(source.read_bytes()[:600])
    else:
        path.write_text("".join(line for line in source.read_text().splitlines(keepends=True)
                                if not line.startswith(f"{INV},A->Y,negative_unate,rise,")))
    with pytest.raises(table.TableError, match=str(path)):
        holdout.run(INV, folder, cells.EXTRACTED / f"{INV}.spice", tmp_path / "no_header.spice", 25, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_a_cell_with_no_row_names_the_table():
    from laveff.effort import holdout

    with pytest.raises(table.TableError, match="no row of sky130_fd_sc_hd__nand3_1 in /some/table.csv"):
        holdout.groups([], NAND3, "/some/table.csv")


# SURFACE DECKS

def test_a_surface_is_built_one_deck_an_arc_state_and_written_once(monkeypatch, tmp_path, capsys):
    # a 2 by 2 grid keeps the five a21oi_1 decks small; the forked workers see the patch
    import numpy as np
    from laveff.effort import surface
    monkeypatch.setattr(surface, "grid_axes",
                        lambda cell, config=None: (np.array([0.02e-9, 0.2e-9]), np.array([2e-15, 8e-15])))
    tables = tmp_path / "tables"
    tables.mkdir()
    committed = table.table_path(kit.ROOT / "models" / "effort", 25)
    (tables / committed.name).write_text(committed.read_text())
    written = run.build_surfaces([A21OI], [25], tmp_path / "build", tables, 2, False, "a test")
    out = capsys.readouterr().out
    assert "1 slew surfaces in 5 decks" in out
    assert len(written) == 1
    rows = surface.read(Path(written[0]), liberty_header.read())
    states = {(row["arc"], row["side_state"]) for row in rows}
    assert len(states) == 5
    # four grid points and one held-out point an arc state, both output edges each
    assert len(rows) == 5 * 5 * 2


def fake_surface_job(args):
    """A deck that returns no point of B1's A1=0 A2=0 state, and made-up values for the rest."""
    from laveff.effort import surface
    cell, arc, state, temp, *_ = args
    points = [point for point in surface.points_of(cells.load([cell])[cell], *surface.grid_axes(cell))
              if point.arc == arc and point.state == state]
    if arc.pin == "B1" and cells.state_text(state) == "A1=0 A2=0":
        points = points[:-1]
    return cell, temp, points, {point.tag: {"rise": (1e-11, 1e-11), "fall": (1e-11, 1e-11)} for point in points}


def test_a_surface_short_of_one_point_is_not_written(monkeypatch, tmp_path):
    import numpy as np
    from laveff.effort import surface
    monkeypatch.setattr(surface, "grid_axes",
                        lambda cell, config=None: (np.array([0.02e-9, 0.2e-9]), np.array([2e-15, 8e-15])))
    monkeypatch.setattr(run, "_surface_job", fake_surface_job)
    with pytest.raises(surface.SurfaceError, match="B1->Y negative_unate A1=0 A2=0 has 4 of 5 surface points"):
        run.build_surfaces([A21OI], [25], tmp_path / "build", tmp_path / "tables", 2, False, "a test")
    assert not (tmp_path / "tables" / "surface").exists()


def test_surfaces_only_refuses_a_cell_without_a_surface(tmp_path):
    from laveff.effort import surface
    with pytest.raises(surface.SurfaceError, match="sky130_fd_sc_hd__nand2_1 is not a surface cell"):
        run.surfaces_only(["sky130_fd_sc_hd__nand2_1"], [25], tmp_path / "build", tmp_path / "tables")
