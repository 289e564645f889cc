import re

import pytest

from laveff import kit, spice, sweep
from laveff.effort import cells, header, kitlib, kitref

from conftest import CASES

INV = "sky130_fd_sc_hd__inv_2"
CELL = "nokit_cell"
PS = 1e-12


def point(kit_ps, predicted_ps, cell=INV):
    return kitref.Point(cell, "A->Y", "negative_unate", "rise", "delay", 0.1e-9, 1e-15, kit_ps * PS,
                        predicted_ps * PS)


# FIGURES

def test_median_on_odd_and_even_counts():
    assert kitref.median([3.0, 1.0, 2.0]) == 2.0
    assert kitref.median([4.0, 1.0, 3.0, 2.0]) == 2.5
    with pytest.raises(kitref.KitRefError, match="no point"):
        kitref.median([])


def test_error_is_against_the_kit_with_its_sign():
    assert point(100.0, 104.0).error_pct == pytest.approx(4.0)
    assert point(100.0, 97.0).error_pct == pytest.approx(-3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_by_size_in_both_orders(order):
    small, large = point(100.0, 104.0), point(100.0, 93.0)
    assert kitref.worst([small, large][::order]) is large


# KIT TABLES

def library(tmp_path, text=None):
    path = tmp_path / "lib.lib"
    path.write_text(text or (CASES / "kitlib_cell.lib").read_text())
    return path


def arcs(monkeypatch, pins):
    found = [cells.Arc(CELL, pin, "Y", "negative_unate", ((),)) for pin in pins]
    monkeypatch.setattr(cells, "load", lambda names=None: {CELL: found})


def test_an_arc_without_a_kit_table_fails(monkeypatch, tmp_path):
    arcs(monkeypatch, ["A"])
    # the case library has no rise_transition of A
    with pytest.raises(kitref.KitRefError, match="no slew table of A->Y negative_unate rise"):
        kitref.kit_tables(library(tmp_path), CELL)
    # nor any table of a pin that the cell lacks
    arcs(monkeypatch, ["B"])
    with pytest.raises(kitref.KitRefError, match="no delay table of B->Y negative_unate rise"):
        kitref.kit_tables(library(tmp_path), CELL)


def test_a_repeated_kit_group_fails(monkeypatch, tmp_path):
    arcs(monkeypatch, ["A"])
    text = (CASES / "kitlib_cell.lib").read_text()
    start = text.index("                cell_fall")
    end = text.index("}", text.index("values", start)) + 1
    text = text[:end] + "\n" + text[start:end] + text[end:]
    with pytest.raises(kitref.KitRefError, match="cell_fall is given twice"):
        kitref.kit_tables(library(tmp_path, text), CELL)


def test_a_kit_value_read_back_against_the_file_text():
    path = kitlib.libraries()[25]
    text = kitlib.cell_text(path, INV)
    body = text[text.index("cell_rise"):]
    first = float(re.search(r'values\s*\(\s*"\s*([-0-9.eE+]+)', body).group(1))
    units = header.read(path)
    found = [table for table in kitlib.tables(path, INV) if table.group == "cell_rise"]
    assert len(found) == 1
    assert found[0].values[0][0] == pytest.approx(first * units.time_unit_s, rel=1e-12)


# PREDICTION AGAINST A SEPARATE DECK

def test_kitref_prediction_against_a_ramp_deck_outside_the_generator(tmp_path):
    thresholds = header.read()
    library_path = kitlib.libraries()[25]
    found = kitref.points(INV, 25, library_path, kit.ROOT / "models" / "effort", thresholds)
    # the index point of the case deck: 0.282311 ns into 0.012873 pF
    chosen = {p.edge: p for p in found if p.kind == "delay" and p.s == pytest.approx(0.282311e-9, rel=1e-6, abs=0)
              and p.load == pytest.approx(0.012873e-12, rel=1e-6, abs=0)}
    assert sorted(chosen) == ["fall", "rise"]
    text = (CASES / "inv2_surface_point.sp").read_text()
    text = text.replace("{{models}}", sweep.models_lines(25)).replace("{{netlist}}", str(cells.netlist_path(INV)))
    other = spice.run_deck(spice.Deck("inv2_kit_point", text, measures=("fall_delay", "rise_delay")), tmp_path)
    for edge, item in chosen.items():
        assert item.predicted == pytest.approx(other.measures[f"{edge}_delay"], rel=0.01), edge
    # the two edges differ, so a swapped edge fails
    assert other.measures["rise_delay"] != pytest.approx(other.measures["fall_delay"], rel=0.05)


def test_a_bad_surface_of_a_later_cell_fails_before_any_deck(monkeypatch, tmp_path):
    import shutil
    from laveff.effort import surface, table

    models = kit.ROOT / "models" / "effort"
    folder = tmp_path / "tables"
    (folder / "surface").mkdir(parents=True)
    shutil.copy(table.table_path(models, 25), table.table_path(folder, 25))
    cells_ = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nor2_4"]
    for cell in cells_:
        shutil.copy(surface.surface_path(models, cell, 25), surface.surface_path(folder, cell, 25))
    cut = surface.surface_path(folder, cells_[-1], 25)
    cut.write_text("".join(cut.read_text().splitlines(keepends=True)[:-4]))
    decks = []
    monkeypatch.setattr(spice, "run_deck", lambda deck, *args, **kwargs: decks.append(deck.name))
    with pytest.raises(ValueError, match="nor2_4_025C.csv"):
        kitref.run(25, folder, tmp_path / "header.spice", header.read(), tmp_path / "run", cells_)
    assert decks == []
