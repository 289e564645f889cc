import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

from laveff import gate

CASES = Path(__file__).resolve().parent / "cases" / "gate"
REPORT = json.loads((CASES / "report_pass.json").read_text())
CONFIG = CASES / "laveff.toml"
PENDING = "plan:paths                    mixed-fanout path bench is not built yet\n"
EFFORT_ROWS = ["effort_inv_2", "effort_a21oi_1", "effort_inv_2_sample", "effort_nand3_1", "effort_nor2_4",
               "effort_o22ai_1", "effort_mux2i_1"]


def run_gate(tmp_path, capsys, report=REPORT, pending=PENDING, config=CONFIG, text=None):
    report_path, pending_path = tmp_path / "report.json", tmp_path / "pending"
    report_path.write_text(text if text is not None else json.dumps(report))
    pending_path.write_text(pending)
    code = gate.main(["--report", str(report_path), "--config", str(config), "--pending", str(pending_path)])
    out, err = capsys.readouterr()
    return code, out, err


def with_status(**statuses):
    report = copy.deepcopy(REPORT)
    for item in report["checks"]["spec"]["items"]:
        if item["name"] in statuses:
            if statuses[item["name"]] is None:
                del item["status"]
            else:
                item["status"] = statuses[item["name"]]
    return report


def named_rows(err):
    return {line.split(":")[1].strip() for line in err.splitlines()}


# PASSING REPORT

def test_passing_report_passes(tmp_path, capsys):
    code, out, err = run_gate(tmp_path, capsys)
    assert code == 0 and not err
    assert "9 accuracy rows" in out


def test_command_line_exit_codes(tmp_path):
    good, bad = tmp_path / "good.json", tmp_path / "bad.json"
    good.write_text(json.dumps(REPORT))
    bad.write_text(json.dumps(with_status(effort_nor2_4="fail")))
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    command = [sys.executable, "-m", "laveff.gate", "--config", str(CONFIG), "--pending", str(pending), "--report"]

    passed = subprocess.run(command + [str(good)], capture_output=True, text=True, timeout=60)
    failed = subprocess.run(command + [str(bad)], capture_output=True, text=True, timeout=60)
    assert passed.returncode == 0 and not passed.stderr
    assert failed.returncode == 1 and failed.stderr.startswith("gate: effort_nor2_4:") and not failed.stdout


# STATUS OF EACH ROW

@pytest.mark.parametrize("status", ["fail", "error", "open", "pending", "n/a", "Pass", "", None])
@pytest.mark.parametrize("row", ["playback_above", "playback_below", "effort_inv_2", "effort_inv_2_sample"])
def test_any_status_but_pass_fails(tmp_path, capsys, row, status):
    code, _, err = run_gate(tmp_path, capsys, report=with_status(**{row: status}))
    assert code == 1 and named_rows(err) == {row}


@pytest.mark.parametrize("first, second", [("pass", "fail"), ("fail", "pass")])
def test_two_rows_differ_in_either_order(tmp_path, capsys, first, second):
    code, _, err = run_gate(tmp_path, capsys, report=with_status(playback_above=first, playback_below=second))
    assert code == 1
    assert named_rows(err) == {"playback_above" if first == "fail" else "playback_below"}


def test_every_failing_row_is_named(tmp_path, capsys):
    code, _, err = run_gate(tmp_path, capsys, report=with_status(effort_nand3_1="fail", effort_mux2i_1="error"))
    assert code == 1 and named_rows(err) == {"effort_nand3_1", "effort_mux2i_1"}
    assert len(err.splitlines()) == 2


def test_missing_accuracy_row_fails(tmp_path, capsys):
    report = copy.deepcopy(REPORT)
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "effort_o22ai_1"]
    code, _, err = run_gate(tmp_path, capsys, report=report)
    assert code == 1 and named_rows(err) == {"effort_o22ai_1"} and "not in the report" in err


@pytest.mark.parametrize("row", ["op_mismatch", "evaluator_rel", "evaluator_abs", "card_width"])
def test_non_accuracy_row_is_left_to_signoff(tmp_path, capsys, row):
    code, _, err = run_gate(tmp_path, capsys, report=with_status(**{row: "fail"}))
    assert code == 0 and not err


# PENDING LIST

@pytest.mark.parametrize("key, rows", [
    ("laveff:spec:effort_inv_2", {"effort_inv_2"}),
    ("laveff:spec:effort_*", set(EFFORT_ROWS)),
    ("laveff:spec:*_sample", {"effort_inv_2_sample"}),
    ("laveff:spec:playback_*", {"playback_above", "playback_below"}),
    ("laveff:spec", {"playback_above", "playback_below", *EFFORT_ROWS}),
    ("lav*:spec:effort_mux2i_1", {"effort_mux2i_1"}),
])
def test_pending_row_on_an_accuracy_row_fails(tmp_path, capsys, key, rows):
    code, _, err = run_gate(tmp_path, capsys, pending=PENDING + f"{key}    not met yet, see the report\n")
    assert code == 1 and named_rows(err) == rows
    assert all(key in line for line in err.splitlines())


@pytest.mark.parametrize("line", [
    "laveff:spec:op_mismatch        sweep and .op differ at 150 C",
    "laveff:spec:effort_inv_2x      no such row",
    "laveff:faults:effort_inv_2     a fault item, not the spec row",
    "other:spec:effort_inv_2        another design's row",
    "# laveff:spec:effort_inv_2     commented out",
    "plan:kitref                    the project's own key",
])
def test_pending_rows_on_other_items_pass(tmp_path, capsys, line):
    code, _, err = run_gate(tmp_path, capsys, pending=PENDING + line + "\n")
    assert code == 0 and not err


def test_missing_pending_list_fails(tmp_path, capsys):
    report = tmp_path / "report.json"
    report.write_text(json.dumps(REPORT))
    code = gate.main(["--report", str(report), "--config", str(CONFIG), "--pending", str(tmp_path / "nothing")])
    assert code == 1 and "pending list" in capsys.readouterr().err


# UNREADABLE INPUT

@pytest.mark.parametrize("text", ["", "{", '{"name": "laveff", "checks": {"spec": {"items": [', "\x00\xff"])
def test_empty_or_garbled_report_fails(tmp_path, capsys, text):
    code, _, err = run_gate(tmp_path, capsys, text=text)
    assert code == 1 and "not valid JSON" in err


def test_missing_report_fails(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    code = gate.main(["--report", str(tmp_path / "report.json"), "--config", str(CONFIG), "--pending", str(pending)])
    assert code == 1 and "missing" in capsys.readouterr().err


@pytest.mark.parametrize("report", [
    [],
    {"name": "laveff"},
    {"name": "laveff", "checks": {}},
    {"name": "laveff", "checks": {"spec": {"status": "pass"}}},
    {"name": "laveff", "checks": {"spec": {"items": {}}}},
    {"name": "laveff", "checks": {"spec": {"items": [{"status": "pass"}]}}},
    {"checks": REPORT["checks"]},
])
def test_report_without_spec_items_fails(tmp_path, capsys, report):
    code, _, err = run_gate(tmp_path, capsys, report=report)
    assert code == 1 and err.startswith("gate: report")


# CONFIGURATION

def test_config_with_no_accuracy_row_fails(tmp_path, capsys):
    config = tmp_path / "laveff.toml"
    config.write_text('[[spec]]\nname = "op_mismatch"\nfigure = "sweep.op_mismatch_pct"\nmax = 0.1\n')
    code, _, err = run_gate(tmp_path, capsys, config=config)
    assert code == 1 and "no accuracy row" in err


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = ", '[[spec]]\nname = "playback_above"\n',
                                  '[[spec]]\nname = "playback_above"\nfigure = "above_pct"\n'])
def test_empty_or_garbled_config_fails(tmp_path, capsys, text):
    config = tmp_path / "laveff.toml"
    config.write_text(text)
    code, _, err = run_gate(tmp_path, capsys, config=config)
    assert code == 1 and err.startswith("gate: configuration")


def test_new_accuracy_rows_are_read(tmp_path, capsys):
    config = tmp_path / "laveff.toml"
    config.write_text(CONFIG.read_text() + '\n[[spec]]\nname = "kitref_25c"\nfigure = "kitref.delay_err_pct"\nmax = 5\n'
                      '\n[[spec]]\nname = "paths_inv_2"\nfigure = "paths.inv_2_err_pct"\nmax = 5\n')
    code, _, err = run_gate(tmp_path, capsys, config=config)
    assert code == 1 and named_rows(err) == {"kitref_25c", "paths_inv_2"}


def test_stretch_accuracy_row_fails(tmp_path, capsys):
    config = tmp_path / "laveff.toml"
    config.write_text(CONFIG.read_text().replace('name = "effort_nor2_4"\n', 'name = "effort_nor2_4"\nstretch = true\n'))
    code, _, err = run_gate(tmp_path, capsys, config=config)
    assert code == 1 and named_rows(err) == {"effort_nor2_4"} and "stretch" in err


# INCLUDED LIMITS

def split_config(tmp_path, moved=("effort_a21oi_1",)):
    """The case configuration with the named rows moved into an included limits file."""
    blocks = CONFIG.read_text().split("[[spec]]")
    head, rows = blocks[0], ["[[spec]]" + block for block in blocks[1:]]
    kept = [row for row in rows if not any(f'name = "{name}"\n' in row for name in moved)]
    limits = [row for row in rows if row not in kept]
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "limits.toml").write_text("".join(limits))
    config = tmp_path / "signoff" / "laveff.toml"
    config.write_text('include = "signoff/limits.toml"\n' + head + "".join(kept))
    return config


def run_split(tmp_path, capsys, config, report=REPORT):
    report_path, pending_path = tmp_path / "report.json", tmp_path / "pending"
    report_path.write_text(json.dumps(report))
    pending_path.write_text(PENDING)
    code = gate.main(["--report", str(report_path), "--config", str(config), "--pending", str(pending_path),
                      "--root", str(tmp_path)])
    out, err = capsys.readouterr()
    return code, out, err


def test_included_rows_are_read(tmp_path, capsys):
    code, out, err = run_split(tmp_path, capsys, split_config(tmp_path))
    assert code == 0 and not err and "9 accuracy rows" in out


def test_failing_row_of_the_included_file_fails(tmp_path, capsys):
    config = split_config(tmp_path)
    assert "effort_a21oi_1" not in config.read_text()
    code, _, err = run_split(tmp_path, capsys, config, with_status(effort_a21oi_1="fail"))
    assert code == 1 and named_rows(err) == {"effort_a21oi_1"}


def test_included_row_missing_from_the_report_fails(tmp_path, capsys):
    report = copy.deepcopy(REPORT)
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "effort_a21oi_1"]
    code, _, err = run_split(tmp_path, capsys, split_config(tmp_path), report)
    assert code == 1 and named_rows(err) == {"effort_a21oi_1"} and "not in the report" in err


def test_missing_include_fails(tmp_path, capsys):
    config = split_config(tmp_path)
    (tmp_path / "signoff" / "limits.toml").unlink()
    code, _, err = run_split(tmp_path, capsys, config)
    assert code == 1 and "limits.toml can't be read" in err


@pytest.mark.parametrize("text", ["[[spec]]\nname = ", '[[spec]]\nname = "effort_a21oi_1"\n', "\x00\xff"])
def test_garbled_include_fails(tmp_path, capsys, text):
    config = split_config(tmp_path)
    (tmp_path / "signoff" / "limits.toml").write_text(text)
    code, _, err = run_split(tmp_path, capsys, config)
    assert code == 1 and "limits.toml" in err


@pytest.mark.parametrize("include", ["include = 3\n", "include = ['']\n"])
def test_include_of_the_wrong_type_fails(tmp_path, capsys, include):
    config = split_config(tmp_path)
    config.write_text(include + config.read_text().split("\n", 1)[1])
    code, _, err = run_split(tmp_path, capsys, config)
    assert code == 1 and "include must be" in err


def test_row_in_both_files_fails(tmp_path, capsys):
    config = split_config(tmp_path)
    (tmp_path / "signoff" / "limits.toml").write_text(
        (tmp_path / "signoff" / "limits.toml").read_text() + '\n[[spec]]\nname = "op_mismatch"\n'
        'figure = "sweep.op_mismatch_pct"\nmax = 0.2\n')
    code, _, err = run_split(tmp_path, capsys, config)
    assert code == 1 and "op_mismatch stands twice" in err


def test_project_configuration_reads_the_lock_copy():
    rows = gate.accuracy_rows(gate.CONFIG)
    assert {"playback_above", "effort_mux2i_1", "surface_match_nor2_4", "kitref_median"} <= set(rows)
