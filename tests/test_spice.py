import pytest

from conftest import case_deck
from laveff import spice


def test_render_fills_every_place():
    assert spice.render("r1 a b {{value}}", {"value": "1k"}) == "r1 a b 1k"


def test_render_refuses_missing_and_unused_values():
    with pytest.raises(spice.SpiceError, match="needs value"):
        spice.render("r1 a b {{value}}", {})
    with pytest.raises(spice.SpiceError, match="no place for extra"):
        spice.render("r1 a b {{value}}", {"value": 1, "extra": 2})


def test_good_deck_gives_its_table(tmp_path):
    result = spice.run_deck(case_deck("divider.sp"), tmp_path)
    table = result.tables["out.txt"]
    assert table.names == ["v-sweep", "v(a)", "v(b)"]
    assert table.column("v(b)") == pytest.approx([0, 0.125, 0.25, 0.375, 0.5])


def test_measure_is_read(tmp_path):
    result = spice.run_deck(case_deck("measure.sp", outputs={}, measures=("rise_time",)), tmp_path)
    # 10-90% of an RC step: 2.2 RC
    assert result.measures["rise_time"] == pytest.approx(2.2e-9, rel=0.08)


@pytest.mark.parametrize(
    "name, outputs, measures, words",
    [
        ("error_line.sp", {"out.txt": 1}, (), "no such device"),
        ("missing_vector.sp", {"out.txt": 1}, (), "not available"),
        ("failed_measure.sp", {}, ("rise_time", "never"), "never"),
        ("redefinition.sp", {"out.txt": 1}, (), "redefinition of .subckt leg"),
        ("divider.sp", {"out.txt": 6}, (), "5 rows, 6 expected"),
        ("divider.sp", {"result.txt": 5}, (), "result.txt is missing"),
        ("measure.sp", {}, ("fall_time",), "fall_time not printed"),
    ],
)
def test_bad_run_fails_and_keeps_deck_and_log(tmp_path, name, outputs, measures, words):
    deck = case_deck(name, outputs=outputs, measures=measures)
    with pytest.raises(spice.SpiceError, match=words) as caught:
        spice.run_deck(deck, tmp_path)
    folder = spice.run_folder(tmp_path, deck)
    assert (folder / "deck.sp").is_file() and (folder / "ngspice.log").is_file()
    assert str(folder / "deck.sp") in str(caught.value)
    assert str(folder / "ngspice.log") in str(caught.value)


def test_nonzero_exit_fails(tmp_path, fake_ngspice):
    fake_ngspice("exit")
    with pytest.raises(spice.SpiceError, match="exited 3"):
        spice.run_deck(case_deck("divider.sp"), tmp_path)


def test_unparsed_result_line_fails(tmp_path, fake_ngspice):
    fake_ngspice("garbled")
    with pytest.raises(spice.SpiceError, match="line 3 is not parsed"):
        spice.run_deck(case_deck("divider.sp", outputs={"out.txt": 2}), tmp_path)


def test_short_result_file_fails(tmp_path, fake_ngspice):
    fake_ngspice("short")
    with pytest.raises(spice.SpiceError, match="1 rows, 5 expected"):
        spice.run_deck(case_deck("divider.sp"), tmp_path)


def test_model_files_follow_includes(tmp_path):
    inner = tmp_path / "inner.spice"
    inner.write_text(".param rlow=1k\n")
    outer = tmp_path / "outer.lib"
    outer.write_text(".lib tt\n.include inner.spice\n.endl tt\n")
    deck = f"* t\n.lib {outer} tt\n"
    assert spice.model_files(deck) == [outer.resolve(), inner.resolve()]


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="is missing"):
        spice.model_files(f".include {tmp_path / 'nothing.spice'}\n")
