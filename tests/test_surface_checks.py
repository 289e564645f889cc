import shutil

import pytest

from laveff import bench, kit, spice
from laveff.effort import cells, header, holdout, surface, table

INV = "sky130_fd_sc_hd__inv_2"
MODELS = kit.ROOT / "models" / "effort"
NETLIST = cells.EXTRACTED / f"{INV}.spice"


@pytest.fixture(scope="module")
def thresholds():
    return header.read()


def tables_with(tmp_path, change=None, cell=INV, temp=25):
    """A table folder holding the committed table and the committed surface of the cell, changed."""
    folder = tmp_path / "tables"
    (folder / "surface").mkdir(parents=True)
    shutil.copy(table.table_path(MODELS, temp), table.table_path(folder, temp))
    source = surface.surface_path(MODELS, cell, temp)
    text = source.read_text()
    surface.surface_path(folder, cell, temp).write_text(change(text) if change else text)
    return folder


def cell_rows(folder, thresholds, cell=INV, temp=25):
    return [row for row in table.read(table.table_path(folder, temp), thresholds) if row["cell"] == cell]


def load(folder, thresholds, check=True):
    return surface.load(folder, INV, 25, thresholds, cell_rows(folder, thresholds), check=check)


def without_last_lines(count):
    return lambda text: "".join(text.splitlines(keepends=True)[:-count])


def times_column(name, factor):
    """Every value of one column scaled, as a writer in other units would give it."""
    def change(text):
        lines = text.splitlines(keepends=True)
        index = lines[1].rstrip("\n").split(",").index(name)
        for number in range(2, len(lines)):
            fields = lines[number].rstrip("\n").split(",")
            fields[index] = f"{float(fields[index]) * factor:.9g}"
            lines[number] = ",".join(fields) + "\n"
        return "".join(lines)
    return change


def first_line(new):
    return lambda text: new + "\n" + text.split("\n", 1)[1]


# COMMITTED SURFACES

def test_every_committed_surface_loads_through_the_checks(thresholds):
    for cell in surface.settings()["cells"]:
        for temp in kit.temperatures():
            rows = cell_rows(MODELS, thresholds, cell, temp)
            found = surface.load(MODELS, cell, temp, thresholds, rows, check=False)
            held = sum(len(mine.held) for mine in found.values())
            points = surface.points_by_state(cell)
            assert held == 2 * sum(point.kind == "held_out" for mine in points.values() for point in mine)


# POINT SET

def test_a_surface_cut_at_a_line_end_fails_naming_the_point(tmp_path, thresholds):
    # the last ten lines are the last five held-out points, both edges each
    folder = tables_with(tmp_path, without_last_lines(10))
    path = surface.surface_path(folder, INV, 25)
    with pytest.raises(surface.SurfaceError) as problem:
        load(folder, thresholds, check=False)
    text = str(problem.value)
    assert text.startswith(f"{path}: A->Y negative_unate - has no rise row at its held_out point s ")
    assert "ns, load" in text and "\n" not in text


def test_one_row_short_fails(tmp_path, thresholds):
    # the file ends on the rise row of the last held-out point
    folder = tables_with(tmp_path, without_last_lines(1))
    with pytest.raises(surface.SurfaceError, match="has no rise row at its held_out point s 1.35131 ns, load 0.148537 pF$"):
        load(folder, thresholds)


def test_a_repeated_row_fails(tmp_path, thresholds):
    folder = tables_with(tmp_path, lambda text: text + text.splitlines(keepends=True)[2])
    with pytest.raises(surface.SurfaceError, match="line 407: fall row repeats line 3"):
        load(folder, thresholds)


def test_a_point_off_the_configured_grid_fails(tmp_path, thresholds):
    # the first s line moved by two millionths, just past the on-line tolerance, h kept
    change = lambda text: text.replace(",grid,0.01,0.0005,", ",grid,0.01000002,0.0005,", 1)
    folder = tables_with(tmp_path, change)
    with pytest.raises(surface.SurfaceError, match="line 3: grid point s 0.01 ns, .* not one that the build simulates"):
        load(folder, thresholds)


def test_a_point_within_a_millionth_of_its_line_is_on_it(tmp_path, thresholds):
    # the point check alone: the grid itself is built from the stored values as they are
    change = lambda text: text.replace(",grid,0.01,0.0005,", ",grid,0.0100000099,0.0005,", 1)
    path = surface.surface_path(tables_with(tmp_path, change), INV, 25)
    surface.check_points(path, surface.read(path, thresholds), INV)


# H AGAINST THE TABLE

def test_a_load_column_in_ff_under_a_pf_line_fails_naming_the_row(tmp_path, thresholds):
    folder = tables_with(tmp_path, times_column("load", 1000.0))
    path = surface.surface_path(folder, INV, 25)
    with pytest.raises(surface.SurfaceError, match=f"^{path} line 3: h 0.133163949 is not load / load_cin"):
        load(folder, thresholds, check=False)


@pytest.mark.parametrize("factor, passes", [(1 + 0.9e-6, True), (1 + 1.1e-6, False),
                                            (1 - 0.9e-6, True), (1 - 1.1e-6, False)])
def test_h_just_inside_and_past_its_limit(tmp_path, thresholds, factor, passes):
    folder = tables_with(tmp_path)
    rows = cell_rows(folder, thresholds)
    moved = [{**row, "load_cin": row["load_cin"] * factor} for row in rows]
    if passes:
        assert surface.load(folder, INV, 25, thresholds, moved, check=False)
    else:
        with pytest.raises(surface.SurfaceError, match="line 3: h"):
            surface.load(folder, INV, 25, thresholds, moved, check=False)


# UNITS

@pytest.mark.parametrize("units, words", [
    ("times in 1e-09 s, loads in 1e-15 F", "gives times in 1e-09 s, loads in 1e-15 F; the surface writer uses"),
    ("times in 1e-12 s, loads in 1e-12 F", "gives times in 1e-12 s"),
    ("times in ns s, loads in 1e-12 F", "units 'times in ns s, loads in 1e-12 F', not numbers"),
    ("loads in 1e-12 F", "does not end with its units"),
])
def test_units_other_than_the_writer_s_fail_naming_the_file(tmp_path, thresholds, units, words):
    folder = tables_with(tmp_path, lambda text: text.replace("times in 1e-09 s, loads in 1e-12 F", units, 1))
    path = surface.surface_path(folder, INV, 25)
    with pytest.raises(surface.SurfaceError, match=f"^{path}: .*{words}"):
        load(folder, thresholds, check=False)


def test_a_first_line_without_units_fails(tmp_path, thresholds):
    folder = tables_with(tmp_path, first_line("# generated by laveff effort"))
    with pytest.raises(surface.SurfaceError, match="first line does not end with its units"):
        load(folder, thresholds)


def test_a_missing_first_line_fails(tmp_path, thresholds):
    folder = tables_with(tmp_path, lambda text: text.split("\n", 1)[1])
    with pytest.raises(surface.SurfaceError, match="first line does not name its generator"):
        load(folder, thresholds)


# BENCH ORDER

@pytest.fixture
def no_deck(monkeypatch):
    """Every deck that the bench would run, recorded and not run."""
    decks = []

    def record(deck, *args, **kwargs):
        decks.append(deck.name)
        raise AssertionError(f"deck {deck.name} ran")

    monkeypatch.setattr(spice, "run_deck", record)
    return decks


def signoff_environment(monkeypatch, tmp_path, sets):
    header_path = tmp_path / "header.spice"
    header_path.write_text("* made-up signoff header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    monkeypatch.setattr(bench, "EFFORT_SETS", sets)


@pytest.mark.parametrize("change, error", [
    (without_last_lines(10), "has no rise row at its held_out point"),
    (times_column("load", 1000.0), "is not load / load_cin"),
    (lambda text: text.replace("loads in 1e-12 F", "loads in 1e-15 F", 1), "the surface writer uses"),
])
def test_the_bench_refuses_a_bad_surface_before_any_deck(tmp_path, monkeypatch, no_deck, change, error):
    signoff_environment(monkeypatch, tmp_path, {"": tables_with(tmp_path, change)})
    with pytest.raises(surface.SurfaceError, match=error):
        bench.effort_bench(INV)
    assert no_deck == []


def test_holdout_refuses_a_bad_surface_before_any_deck(tmp_path, no_deck):
    folder = tables_with(tmp_path, without_last_lines(10))
    with pytest.raises(surface.SurfaceError, match="held_out point"):
        holdout.run(INV, folder, NETLIST, tmp_path / "header.spice", 25, tmp_path / "run", surfaces=True)
    assert no_deck == []


def test_the_bench_reads_the_sample_table_before_the_release_decks(tmp_path, monkeypatch, no_deck):
    sample = tmp_path / "sample"
    sample.mkdir()
    table.table_path(sample, 25).write_text(table.table_path(MODELS, 25).read_text()[:600])
    signoff_environment(monkeypatch, tmp_path, {"": MODELS, "sample_": sample})
    with pytest.raises(table.TableError, match=str(table.table_path(sample, 25))):
        bench.effort_bench(INV)
    assert no_deck == []


def test_a_netlist_without_an_arc_s_pin_fails_before_any_deck(tmp_path, monkeypatch, no_deck):
    netlist = tmp_path / f"{INV}.spice"
    netlist.write_text(NETLIST.read_text().replace(f".subckt {INV} A ", f".subckt {INV} AX ", 1))
    with pytest.raises(cells.CellError, match="names pin A, which is not a port"):
        holdout.run(INV, MODELS, netlist, tmp_path / "header.spice", 25, tmp_path / "run", surfaces=True)
    assert no_deck == []
