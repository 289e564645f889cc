import re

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
        ("ignored_line.sp", {"out.txt": 1}, (), "'r3 b 0' is not a valid resistor instance line, ignored!"),
        ("no_convergence.sp", {"out.txt": 1}, (), "Dynamic gmin stepping failed"),
        ("klu_singular.sp", {"out.txt": 1}, (), "KLU Matrix is SINGULAR"),
        ("digits_misspelled.sp", {"out.txt": 5}, (), "numdgt: no such variable"),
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


# LOG LINES

@pytest.mark.parametrize(
    "line",
    [
        "Warning: 'r3 b 0' is not a valid resistor instance line, ignored!",
        "Warning: Dynamic gmin stepping failed",
        "Warning: True gmin stepping failed",
        "Warning: source stepping failed",
        "DC solution failed -",
        "AC operating point failed -",
        "Warning (Factor): KLU Matrix is SINGULAR",
        "Warning (ReFactor): KLU Matrix is SINGULAR",
        "iteration limit reached",
        "Netlist line no. 5:",
    ],
)
def test_failure_line_fails(line):
    with pytest.raises(spice.SpiceError, match=re.escape(line)):
        spice.check_log(f"Circuit: * t\n{line}\nngspice-45 done\n", "t")


def test_option_listing_headings_pass():
    spice.check_log("Iteration limits:\nitl1 (DC iterations) = 100\nTruncation error correction:\n", "t")
    with pytest.raises(spice.SpiceError, match="iteration limit"):
        spice.check_log("Iteration limits: iteration limit reached\n", "t")


def test_strict_log_fails_on_any_warning():
    log = "Circuit: * t\nWarning: nsub is ignored because k1 or k2 is given.\nngspice-45 done\n"
    spice.check_log(log, "t")
    with pytest.raises(spice.SpiceError, match="nsub is ignored"):
        spice.check_log(log, "t", strict=True)


@pytest.mark.parametrize("count, more", [(12, None), (13, "and 1 more"), (14, "and 2 more")])
def test_failure_lines_are_reported_up_to_a_count(count, more):
    log = "".join(f"Warning: singular matrix:  check node n{index}\n" for index in range(count))
    with pytest.raises(spice.SpiceError) as caught:
        spice.check_log(log + log, "t")
    message = str(caught.value)
    assert message.count("check node") == min(count, spice.REPORTED_LINES)
    assert (more in message) if more else ("more" not in message)


# OPTION READBACK

OPTIONS_ASKED = {"gmin": 1e-13, "reltol": 1e-4, "temp": 233.15, "numdgt": 12}


def run_log(tmp_path, name):
    result = spice.run_deck(case_deck(name), tmp_path, store=False)
    return (result.folder / "ngspice.log").read_text()


def test_options_in_effect_are_read_back(tmp_path):
    log = run_log(tmp_path, "options.sp")
    spice.check_log(log, "t", strict=True)
    spice.check_options(log, OPTIONS_ASKED, "t")


def test_misspelled_option_fails_readback(tmp_path):
    log = run_log(tmp_path, "options_misspelled.sp")
    with pytest.raises(spice.SpiceError, match="option gmin is 1e-12, the deck asked for 1e-13"):
        spice.check_options(log, OPTIONS_ASKED, "t")


def listing(gmin):
    return f"* Current simulation options *\ngmin     (devices)  = {gmin}\n"


@pytest.mark.parametrize("wanted, good", [(1.000005e-13, True), (1.00002e-13, False), (0.99998e-13, False)])
def test_option_tolerance(wanted, good):
    if good:
        spice.check_options(listing("1e-13"), {"gmin": wanted}, "t")
    else:
        with pytest.raises(spice.SpiceError, match="option gmin is 1e-13"):
            spice.check_options(listing("1e-13"), {"gmin": wanted}, "t")


@pytest.mark.parametrize("first, last", [("1e-12", "1e-13"), ("1e-13", "1e-12")])
def test_last_listing_counts(first, last):
    log = listing(first) + "Doing analysis at TEMP = 27.000000\n" + listing(last)
    if last == "1e-13":
        spice.check_options(log, {"gmin": 1e-13}, "t")
    else:
        with pytest.raises(spice.SpiceError, match="option gmin is 1e-12"):
            spice.check_options(log, {"gmin": 1e-13}, "t")


@pytest.mark.parametrize(
    "log, words",
    [
        ("gmin     (devices)  = 1e-13\n", "no option listing printed"),
        ("", "no option listing printed"),
        (listing("1e-1x3"), "option gmin not printed"),
        (listing("1e-13") + "numdgt =\n", "option numdgt not printed"),
    ],
)
def test_missing_or_garbled_listing_fails(log, words):
    with pytest.raises(spice.SpiceError, match=words):
        spice.check_options(log, {"gmin": 1e-13, "numdgt": 12}, "t")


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


@pytest.mark.parametrize("value", ["inf", "nan", "-inf"])
def test_result_value_that_is_not_finite_fails(tmp_path, value):
    path = tmp_path / "out.txt"
    path.write_text(f" v(a)  v(b)\n 1.0 2.0\n 1.0 {value}\n")
    with pytest.raises(spice.SpiceError, match="line 3 holds a value that is not finite"):
        spice.read_table(path, 2, "test")


def test_runner_stops_ngspice_at_its_first_failure_line(tmp_path):
    # without the stop this deck never ends
    deck = case_deck("gmin_zero_singular.sp", outputs={})
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        spice.run_deck(deck, tmp_path)


# FAILURE BLOCKS

@pytest.mark.parametrize("name, instance, cause", [
    ("undefined_model.sp", "m1 d g 0 0 nomodel w=1u l=0.15u", "can't find model 'nomodel'"),
    ("no_model_bin.sp", "Error on line 4 or its substitute: m1 d g 0 0 nch w=1u l=5u",
     "could not find a valid modelname"),
])
def test_failure_names_the_instance_and_the_cause(tmp_path, name, instance, cause):
    deck = case_deck(name, outputs={})
    with pytest.raises(spice.SpiceError) as caught:
        spice.run_deck(deck, tmp_path)
    assert instance in str(caught.value) and cause in str(caught.value)
    assert cause in (spice.run_folder(tmp_path, deck) / "ngspice.log").read_text()


def test_card_value_that_is_not_a_number_names_its_line(tmp_path):
    # ngspice ends this block with "fatal error in ngspice", which gives no cause
    deck = case_deck("vth0_nan.sp", outputs={})
    with pytest.raises(spice.SpiceError, match=re.escape("Netlist line no. 5: Undefined parameter [nan]")):
        spice.run_deck(deck, tmp_path)


@pytest.mark.parametrize("past", [-2, -1, 0])
def test_runner_reads_a_failure_block_up_to_a_count(tmp_path, past):
    count = spice.BLOCK_LINES + past
    deck = case_deck("long_failure_block.sp", outputs={}, count=count)
    with pytest.raises(spice.SpiceError) as caught:
        spice.run_deck(deck, tmp_path)
    log = (spice.run_folder(tmp_path, deck) / "ngspice.log").read_text()

    read = min(count, spice.BLOCK_LINES - 1)
    said = " / ".join(["Error: long block"] + [f"under {index}" for index in range(1, read + 1)])
    assert f"ngspice said: {said}" in str(caught.value)
    assert log.endswith(f"under {read}\n" + ("\n" if count < spice.BLOCK_LINES - 1 else ""))
    assert "after the block" not in log and f"under {read + 1}" not in log


@pytest.mark.parametrize("past", [-1, 0])
def test_failure_block_is_reported_up_to_a_count(past):
    count = spice.BLOCK_LINES + past
    log = "Error on line 4 or its substitute:\n" + "".join(f"  under {index}\n" for index in range(count))
    assert spice.failure_blocks(log)[0].count("under") == min(count, spice.BLOCK_LINES - 1)


@pytest.mark.parametrize("log, blocks", [
    ("Netlist line no. 5:\nUndefined parameter [nan]\nNetlist line no. 5:\nCannot compute substitute\n\nCircuit: t\n",
     ["Netlist line no. 5: Undefined parameter [nan]", "Netlist line no. 5: Cannot compute substitute"]),
    ("warning, can't find model 'nomodel' from line\n    m1 d g 0 0 nomodel\n\nNote: t\n",
     ["warning, can't find model 'nomodel' from line / m1 d g 0 0 nomodel"]),
    ("Circuit: t\nError on line 4 or its substitute:", ["Error on line 4 or its substitute:"]),
    ("Circuit: t\n\nngspice-45 done\n", []),
])
def test_failure_block_ends_at_a_blank_or_failure_line(log, blocks):
    assert spice.failure_blocks(log) == blocks


@pytest.mark.xfail(reason="listed miss runner:extra_token in signoff/pending: ngspice prints nothing", strict=True)
def test_instance_line_with_an_extra_value_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run_deck(case_deck("extra_token.sp"), tmp_path)


# ngspice prints these after the first failure line, where the runner has already stopped it
@pytest.mark.parametrize("line", [
    "Warning: True gmin stepping failed",
    "Warning: source stepping failed",
    "DC solution failed -",
    "Warning (Factor): KLU Matrix is SINGULAR",
])
def test_later_failure_lines_fail_too(line):
    assert spice.failing(line)
    with pytest.raises(spice.SpiceError, match=re.escape(line)):
        spice.check_log(f"Circuit: x\n{line}\nngspice-45 done\n", "test")


def test_ngspice_runs_one_thread(tmp_path):
    # ngspice 45 otherwise starts two OpenMP threads for the device models
    text = "* threads\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho threads = $num_threads\nquit\n.endc\n.end\n"
    result = spice.run_deck(spice.Deck("threads", text, measures=("threads",)), tmp_path)
    assert result.measures["threads"] == 1
