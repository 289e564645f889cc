import copy
import re
from types import SimpleNamespace

import numpy as np
import pytest

from laveff import kit, thesis
from laveff.ga import genes


@pytest.fixture(scope="module")
def spec():
    return thesis.setup()


@pytest.fixture(scope="module")
def study(spec):
    # three generations per seed keep the run short; the weight runs still go to 300
    return thesis.study(spec, cap=3)


@pytest.fixture(scope="module")
def text(study):
    return thesis.markdown(study, "TAG")


def section(text, heading):
    body = text.split(f"## {heading}\n", 1)[1]
    return body.split("\n## ", 1)[0]


def table_rows(block):
    return [line for line in block.splitlines() if re.match(r"\| \d", line)]


# CURVES

def test_single_curve_has_the_thesis_biases(spec):
    target = thesis.curves(spec, spec.single)
    assert target.points == 17
    assert np.all(target.vgs == 2.0) and np.all(target.vbs == 0.0)
    assert np.allclose(target.vds, np.arange(1, 18) * 0.2, rtol=0, atol=1e-12)


def test_three_curves_repeat_the_sweep_per_gate_voltage(spec):
    single = thesis.curves(spec, spec.single)
    multiple = thesis.curves(spec, spec.multiple)
    assert multiple.points == 51
    assert list(multiple.vgs[::17]) == [2.0, 2.5, 3.0]
    assert np.array_equal(multiple.vds[:17], single.vds) and np.array_equal(multiple.vds[34:], single.vds)
    assert np.allclose(multiple.current[:17], single.current, rtol=1e-12)
    per_gate = multiple.current.reshape(3, 17)
    assert np.all(per_gate[0] < per_gate[1]) and np.all(per_gate[1] < per_gate[2])


@pytest.mark.parametrize("gates", [[2.0], [2.0, 2.5, 3.0]])
def test_synthetic_card_scores_zero(spec, gates):
    fitness, norm = thesis.curves(spec, gates)(spec.card[None, :])
    assert fitness[0] == pytest.approx(0.0, abs=1e-12) and norm[0] == pytest.approx(0.0, abs=1e-12)


# CONFIGURATION

def config():
    return copy.deepcopy(kit.load_config("thesis.toml"))


@pytest.mark.parametrize("key", ["epsilon", "vds", "single", "weight_seed"])
def test_missing_thesis_key_fails(key):
    broken = config()
    del broken[key]
    with pytest.raises(kit.KitError, match=f"key {key} is missing"):
        thesis.setup(broken)


def test_card_without_a_gene_fails():
    broken = config()
    del broken["card"]["pclm"]
    with pytest.raises(kit.KitError, match="pclm"):
        thesis.setup(broken)


def test_card_value_off_its_grid_fails():
    broken = config()
    broken["card"]["vth0"] = 0.4505
    with pytest.raises(genes.GeneError, match="vth0"):
        thesis.setup(broken)


def test_vds_span_not_whole_steps_fails():
    broken = config()
    broken["vds"]["stop"] = 3.45
    with pytest.raises(kit.KitError, match="whole number"):
        thesis.setup(broken)


def test_garbled_gate_list_fails():
    broken = config()
    broken["multiple"] = [2.0, "2.5"]
    with pytest.raises(kit.KitError, match="multiple"):
        thesis.setup(broken)


# TABLE D.17 READINGS

def test_readings_take_fifteen_generations():
    found = thesis.readings(list(np.arange(300.0)), 300)
    assert [step for step, _ in found] == list(thesis.TABLE_D17)
    assert len(found) == 15 and found[0] == (20, 19.0) and found[-1] == (300, 299.0)


def test_readings_of_a_short_run_fail():
    with pytest.raises(ValueError, match="299 generations"):
        thesis.readings([1.0] * 299, 300)


def test_readings_off_the_step_fail():
    with pytest.raises(ValueError, match="multiple of 20"):
        thesis.readings([1.0] * 320, 310)


# FIGURES

@pytest.mark.parametrize("errors", [[0.01, 0.03], [0.03, 0.01]])
def test_worst_point_in_either_order(spec, errors):
    target = thesis.curves(spec, spec.single)
    values = np.zeros(17)
    values[[3, 9]] = errors
    run = SimpleNamespace(errors=values)
    expected = target.vds[3] if errors[0] > errors[1] else target.vds[9]
    assert thesis.worst_points(target, [run]) == [((2.0, float(expected)), 1)]


def test_bound_counts_take_only_values_on_a_bound(spec):
    index = [gene.name for gene in spec.genes].index("vth0")
    ends = [0.2, 0.8, 0.201, 0.799]
    runs = []
    for value in ends:
        values = spec.card.copy()
        values[index] = value
        runs.append(SimpleNamespace(values=values))
    assert thesis.bound_counts(spec, runs)["vth0"] == 2


def test_bound_holding_the_card_value_is_not_counted(spec):
    names = [gene.name for gene in spec.genes]
    assert spec.card[names.index("a1")] == 0.0
    values = spec.card.copy()
    values[names.index("a1")] = 0.1
    counts = thesis.bound_counts(spec, [SimpleNamespace(values=spec.card), SimpleNamespace(values=values)])
    assert counts["a1"] == 1 and sum(counts.values()) == 1


def test_region_without_points_fails(spec):
    target = thesis.curves(spec, spec.single)
    target.vds = target.vds + 5.0
    with pytest.raises(ValueError, match="no curve point"):
        thesis.region_errors(target, [SimpleNamespace(errors=np.zeros(17))])


# REPORT

def test_report_names_its_generator(text):
    assert text.splitlines()[0].startswith("<!-- generated by 'laveff study thesis'")


@pytest.mark.parametrize("heading, thesis_rows", [
    ("One curve (Table D.15)", thesis.TABLE_D15),
    ("Three curves (Table D.16)", thesis.TABLE_D16),
])
def test_run_tables_list_ten_seeds(text, heading, thesis_rows):
    rows = table_rows(section(text, heading))
    assert len(rows) == 10
    cells = [[cell.strip() for cell in row.strip("|").split("|")] for row in rows]
    assert [int(row[4]) for row in cells] == list(range(1, 11))
    assert [int(row[1]) for row in cells] == [row[0] for row in thesis_rows]
    assert all(row[7] in ("epsilon", "cap") for row in cells)


def test_weight_tables_have_fifteen_generations(text):
    block = section(text, "Weight functions (Table D.17)")
    rows = table_rows(block)
    assert len(rows) == 30
    assert [int(row.split("|")[1]) for row in rows[:15]] == list(range(20, 301, 20))


def test_recorded_norm_matches_the_run(study):
    for run in study.single + study.multiple:
        assert run.generations == len(run.norms) and run.norms[-1] == run.norm


def test_run_count_must_match_the_thesis_table(study):
    with pytest.raises(ValueError, match="9 runs against 10"):
        thesis._run_table(thesis.TABLE_D15, study.single[:9])


def test_configuration_edited_while_read_fails(monkeypatch, tmp_path):
    digests = iter(["before", "after"])
    monkeypatch.setattr(thesis, "_config_digest", lambda: next(digests))
    monkeypatch.setattr(thesis, "study", lambda *args, **kwargs: pytest.fail("study ran on a changed configuration"))
    with pytest.raises(kit.KitError, match="configuration changed"):
        thesis.run(tmp_path)
    assert not (tmp_path / "thesis.md").exists()
