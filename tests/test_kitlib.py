import pytest

from laveff.effort import kitlib

from conftest import CASES

CELL = "nokit_cell"


def library(tmp_path, old=None, new=None):
    text = (CASES / "kitlib_cell.lib").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "lib.lib"
    path.write_text(text)
    return path


def test_tables_in_si_units(tmp_path):
    found = {table.group: table for table in kitlib.tables(library(tmp_path), CELL)}
    assert sorted(found) == ["cell_fall", "cell_rise", "fall_transition"]
    assert {(table.pin, table.sense) for table in found.values()} == {("A", "negative_unate")}
    fall = found["cell_fall"]
    assert fall.index_1 == pytest.approx((10e-12, 100e-12, 1500e-12))
    assert fall.index_2 == pytest.approx((0.5e-15, 5e-15))
    assert fall.values[2][1] == pytest.approx(23e-12) and fall.edge == "fall"
    assert found["cell_rise"].values[0][0] == pytest.approx(31e-12) and found["cell_rise"].edge == "rise"


def test_axes_span_every_delay_table_of_every_library(tmp_path):
    first = library(tmp_path)
    second = tmp_path / "second.lib"
    second.write_text(first.read_text().replace('index_2("0.5, 6.0")', 'index_2("0.4, 7.0")'))
    slews, loads = kitlib.axes(CELL, [first, second])
    assert slews == pytest.approx([10e-12, 100e-12, 1500e-12])
    # the first library's load lines, with the ends widened to the lowest and highest of all
    assert loads == pytest.approx([0.4e-15, 7.0e-15])


def test_a_value_within_a_millionth_is_merged():
    assert kitlib.merged([0.331431, 0.3314308, 0.1, 0.2]) == [0.1, 0.2, 0.3314308]


@pytest.mark.parametrize("old, new, words", [
    ('                    index_2("0.5, 5.0");\n                    values("11.0', '                    values("11.0',
     "no index_2"),
    ('index_1("10.0, 100.0, 1500.0");\n                    index_2("0.5, 6.0")',
     'index_1("10.0, 100.0");\n                    index_2("0.5, 6.0")', "values are 3 x"),
    ('"12.0, 22.0"', '"12.0, 22.0, 32.0"', "values are 3 x"),
    ('index_1("10.0, 100.0, 1500.0");', 'index_1("10.0, ten, 1500.0");', "not a list of numbers"),
    ('index_1("10.0, 100.0, 1500.0");', 'index_1("100.0, 10.0, 1500.0");', "does not rise"),
    ('cell_fall ("del_1_2_2") {', 'cell_fall ("del_1_2_2") {{', "cannot read cell"),
])
def test_a_missing_or_garbled_index_fails(tmp_path, old, new, words):
    with pytest.raises(kitlib.KitTableError, match=words):
        kitlib.axes(CELL, [library(tmp_path, old, new)])


def test_a_cell_with_no_delay_table_fails(tmp_path):
    path = library(tmp_path, 'related_pin : "A";', 'related_pin : "A";\n')
    text = path.read_text()
    start, end = text.index("                cell_fall"), text.index("                fall_transition")
    path.write_text(text[:start] + text[end:])
    with pytest.raises(kitlib.KitTableError, match="no cell_rise or cell_fall"):
        kitlib.axes(CELL, [path])


def test_a_missing_cell_or_library_fails(tmp_path):
    with pytest.raises(kitlib.KitTableError, match="no cell other_cell"):
        kitlib.tables(library(tmp_path), "other_cell")
    with pytest.raises(kitlib.KitTableError, match="missing"):
        kitlib.tables(tmp_path / "none.lib", CELL)
