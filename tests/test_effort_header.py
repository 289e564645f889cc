import re

import pytest
from liberty.parser import parse_liberty

from conftest import CASES
from laveff.effort import header
from laveff.effort.header import HeaderError

OK = CASES / "header_ok.lib"

REQUIRED = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "time_unit", "capacitive_load_unit",
)


def variant(tmp_path, *edits):
    text = OK.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "header.lib"
    path.write_text(text)
    return path


def refused(path, *words):
    with pytest.raises(HeaderError) as info:
        header.read(path)
    message = str(info.value)
    assert str(path) in message and len(message.splitlines()) == 1
    for word in words:
        assert word in message
    return message


# KIT AND OWN HEADER

def test_kit_header():
    path = header.kit_liberty()
    found = header.read()
    assert found.source == path
    assert (found.input_threshold_pct_rise, found.input_threshold_pct_fall) == (50.0, 50.0)
    assert (found.output_threshold_pct_rise, found.output_threshold_pct_fall) == (50.0, 50.0)
    assert (found.slew_lower_threshold_pct_rise, found.slew_upper_threshold_pct_rise) == (20.0, 80.0)
    assert (found.slew_lower_threshold_pct_fall, found.slew_upper_threshold_pct_fall) == (20.0, 80.0)
    assert found.slew_derate_from_library == 1.0
    assert found.time_unit_s == pytest.approx(1e-9, rel=1e-12)
    assert found.cap_unit_f == pytest.approx(1e-12, rel=1e-12)
    assert (found.nom_voltage, found.nom_temperature) == (1.8, 25.0)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT") as info:
        header.read()
    assert len(str(info.value).splitlines()) == 1


def test_own_header():
    found = header.read(OK)
    assert found.source == OK
    assert (found.input_threshold_pct_rise, found.input_threshold_pct_fall) == (45.0, 55.0)
    assert (found.output_threshold_pct_rise, found.output_threshold_pct_fall) == (48.0, 52.0)
    assert (found.slew_lower_threshold_pct_rise, found.slew_upper_threshold_pct_rise) == (30.0, 70.0)
    assert (found.slew_lower_threshold_pct_fall, found.slew_upper_threshold_pct_fall) == (25.0, 75.0)
    assert found.slew_derate_from_library == 0.6
    assert found.time_unit_s == pytest.approx(1e-12, rel=1e-12)
    assert found.cap_unit_f == pytest.approx(1e-15, rel=1e-12)
    assert (found.nom_voltage, found.nom_temperature) == (1.62, -40.0)


def test_own_header_cell_is_unreadable():
    with pytest.raises(Exception):
        parse_liberty(OK.read_text())


def test_file_without_cell_is_read_whole(tmp_path):
    text = OK.read_text()
    path = tmp_path / "whole.lib"
    path.write_text(text[: text.index("    /*")] + "}\n")
    assert header.read(path).slew_derate_from_library == 0.6

    path.write_text(text[: text.index("    /*")])
    refused(path, "liberty-parser", "end of text")


def test_optional_values_absent(tmp_path):
    path = variant(tmp_path, ("    nom_temperature : -40.0;\n", ""), ("    nom_voltage : 1.62;\n", ""))
    found = header.read(path)
    assert (found.nom_voltage, found.nom_temperature) == (None, None)


# GARBLED AND MISSING

@pytest.mark.parametrize("edit, words", [
    (("slew_derate_from_library : 0.6;", "slew_derate_from_library : ;"), ["slew_derate_from_library", "not a number"]),
    (("slew_derate_from_library : 0.6;", "slew_derate_from_library 0.6;"), ["liberty-parser", "line 36"]),
    (("        temperature : -40.0;\n    }\n", "        temperature : -40.0;\n"), ["liberty-parser", "end of text"]),
    (("        voltage : 1.62;\n", "        voltage : 1.62;\n    }\n"), ["liberty-parser"]),
    (('capacitive_load_unit(1, "ff");', 'capacitive_load_unit(1, "ff";'), ["liberty-parser", "line 9"]),
    (("nom_voltage : 1.62;", 'nom_voltage : "1.62";'), ["nom_voltage", "not a number"]),
])
def test_garbled_line(tmp_path, edit, words):
    refused(variant(tmp_path, edit), *words)


@pytest.mark.parametrize("name", REQUIRED)
def test_missing_attribute(tmp_path, name):
    text = OK.read_text()
    line = re.search(rf"^ *{name}\b.*\n", text, re.MULTILINE)[0]
    refused(variant(tmp_path, (line, "")), name, "missing")


def test_repeated_attribute(tmp_path):
    line = "    slew_derate_from_library : 0.6;\n"
    refused(variant(tmp_path, (line, line + line.replace("0.6", "0.7"))), "given 2 times")


def test_missing_file(tmp_path):
    refused(tmp_path / "absent.lib", "missing")


# LIMITS

@pytest.mark.parametrize("name, old", [
    ("input_threshold_pct_rise", "45.0"),
    ("output_threshold_pct_fall", "52.0"),
])
@pytest.mark.parametrize("value, good", [("0.0", True), ("-0.001", False), ("100.0", True), ("100.001", False)])
def test_delay_threshold_limits(tmp_path, name, old, value, good):
    path = variant(tmp_path, (f"{name} : {old};", f"{name} : {value};"))
    if good:
        assert getattr(header.read(path), name) == float(value)
    else:
        refused(path, name, "outside 0..100")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper, good", [
    ("0.0", "100.0", True),
    ("-0.001", "70.0", False),
    ("30.0", "100.001", False),
    ("49.999", "50.0", True),
    ("50.0", "50.0", False),
    ("70.0", "30.0", False),
])
def test_slew_threshold_limits(tmp_path, edge, lower, upper, good):
    old_lower, old_upper = {"rise": ("30.0", "70.0"), "fall": ("25.0", "75.0")}[edge]
    path = variant(
        tmp_path,
        (f"slew_lower_threshold_pct_{edge} : {old_lower};", f"slew_lower_threshold_pct_{edge} : {lower};"),
        (f"slew_upper_threshold_pct_{edge} : {old_upper};", f"slew_upper_threshold_pct_{edge} : {upper};"),
    )
    if good:
        found = header.read(path)
        assert getattr(found, f"slew_lower_threshold_pct_{edge}") == float(lower)
        assert getattr(found, f"slew_upper_threshold_pct_{edge}") == float(upper)
    else:
        refused(path, "slew_")


@pytest.mark.parametrize("value, good", [("0.001", True), ("0.0", False), ("-0.6", False)])
def test_derate_limit(tmp_path, value, good):
    path = variant(tmp_path, ("slew_derate_from_library : 0.6;", f"slew_derate_from_library : {value};"))
    if good:
        assert header.read(path).slew_derate_from_library == float(value)
    else:
        refused(path, "slew_derate_from_library", "not above 0")


# UNITS

@pytest.mark.parametrize("value, seconds", [('"100ps"', 1e-10), ('"10ps"', 1e-11), ("1ns", 1e-9), ('"1.0ns"', 1e-9)])
def test_time_unit(tmp_path, value, seconds):
    path = variant(tmp_path, ('time_unit : "1ps";', f"time_unit : {value};"))
    assert header.read(path).time_unit_s == pytest.approx(seconds, rel=1e-12)


@pytest.mark.parametrize("value, words", [
    ('"1sec"', ["unknown unit 'sec'"]),
    ('"ns"', ["not a number and a unit"]),
    ('"0ns"', ["not a positive number"]),
    ("1.5", ["not a number and a unit"]),
])
def test_bad_time_unit(tmp_path, value, words):
    refused(variant(tmp_path, ('time_unit : "1ps";', f"time_unit : {value};")), "time_unit", *words)


@pytest.mark.parametrize("value, farads", [('(1, "pf")', 1e-12), ("(10, ff)", 1e-14), ('(0.1, "pF")', 1e-13)])
def test_cap_unit(tmp_path, value, farads):
    path = variant(tmp_path, ('capacitive_load_unit(1, "ff");', f"capacitive_load_unit{value};"))
    assert header.read(path).cap_unit_f == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("value, words", [
    ('(1, "nf")', ["unknown unit 'nf'"]),
    ('(0, "ff")', ["not a positive number"]),
    ('(-1, "ff")', ["not a positive number"]),
    ('("ff")', ["not (number, unit)"]),
    ('(1, "ff", 2)', ["not (number, unit)"]),
])
def test_bad_cap_unit(tmp_path, value, words):
    refused(variant(tmp_path, ('capacitive_load_unit(1, "ff");', f"capacitive_load_unit{value};")),
            "capacitive_load_unit", *words)
