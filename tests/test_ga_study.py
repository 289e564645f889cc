import numpy as np
import pytest

from laveff import kit
from laveff.ga import genes, study

GA = {"population": 10, "pairs": 10, "weak_share": 0.2, "mhigh": 0.2, "mlow": 0.01, "dlow": 0.1,
      "dhigh": 0.5, "scope": 5, "runs": 2}


def table():
    return [genes.Gene("vth0", "threshold", "V", 0.2, 0.8, 0.001),
            genes.Gene("u0", "mobility", "m^2/Vs", 0.01, 0.06, 0.0001)]


class Bowl:
    def __call__(self, values):
        distance = np.sum(np.abs(values - np.array([0.5, 0.03])) / np.array([0.6, 0.05]), axis=1)
        return distance, distance


def result(norm, stopped="cap", generations=50):
    return {"norm": norm, "stopped": stopped, "generations": generations, "ms": 1.0, "at_mlow": 1.0}


# SCORING

@pytest.mark.parametrize("norms", [(0.3, 0.1), (0.1, 0.3)])
def test_score_takes_median_and_spread_in_either_order(norms):
    found = study.score([result(value) for value in norms], cap=50)
    assert found["norm"] == pytest.approx(0.2)
    assert found["spread"] == pytest.approx(0.2)


def test_capped_runs_count_at_the_cap():
    half = study.score([result(0.2), result(0.04, "epsilon", 7)], cap=50)
    assert half["reached"] == 1 and half["generations"] == pytest.approx(28.5) and half["capped_median"]
    most = study.score([result(0.04, "epsilon", 7), result(0.04, "epsilon", 9), result(0.2)], cap=50)
    assert most["generations"] == 9 and not most["capped_median"]
    assert study.generations_text(half) == "over 28 (7)"
    assert study.generations_text(most) == "9"


def test_share_at_mlow_follows_the_diversity():
    recorder = study.Recorder(Bowl())
    recorder.best, recorder.worst = [1.0, 1.0, 1.0], [1.05, 1.05, 1.05]
    assert recorder.share_at_mlow(GA) == 0.0
    recorder.worst = [3.0, 3.0, 3.0]
    assert recorder.share_at_mlow(GA) == 1.0


def test_study_on_a_tiny_problem():
    easy = study.Case("easy", Bowl(), table(), 0.5, 40)
    never = study.Case("never", Bowl(), table(), -1.0, 12)
    levels = {"population": [{"population": 10, "pairs": 10}, {"population": 6, "pairs": 6}]}
    rows = study.study({"ga": GA}, [easy, never], seeds=(1, 2), levels=levels, workers=1)
    assert [row["setting"] for row in rows] == ["base", "population 6, pairs 6"]
    for row in rows:
        assert row["easy"]["reached"] == 2 and row["easy"]["generations"] < 40
        assert row["never"]["reached"] == 0 and row["never"]["generations"] == 12
        assert 0.0 <= row["never"]["at_mlow"] <= 1.0
    again = study.study({"ga": GA}, [never], seeds=(1, 2), levels={}, workers=1)
    assert again[0]["never"]["norm"] == rows[0]["never"]["norm"]


# BAD INPUT

def test_missing_setting_fails():
    settings = dict(GA)
    del settings["pairs"]
    with pytest.raises(ValueError, match="missing pairs"):
        study.base_settings({"ga": settings})


def test_level_with_an_unknown_setting_fails():
    with pytest.raises(ValueError, match="unknown setting: mutation"):
        study.variants(dict(GA), {"mutation": [{"mutation": 0.1}]})


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        study.kit_case(build=tmp_path)


# PROBLEMS

def test_thesis_case_scores_its_own_card_at_zero():
    case = study.thesis_case(cap=10)
    config = kit.load_config("thesis.toml")
    names = [gene.name for gene in case.genes]
    truth = np.array([config["card"][name] for name in names])
    fitness, norm = case.curves(truth[None, :])
    assert fitness[0] == pytest.approx(0.0, abs=1e-9) and norm[0] < 1e-9
    shifted = truth.copy()
    shifted[names.index("vth0")] += 0.01
    assert case.curves(shifted[None, :])[1][0] > case.stop_norm
    assert case.curves.vgs.size == 51
