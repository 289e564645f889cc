import numpy as np
import pytest

from laveff.bsim3 import card, check, params


def parse_card(text):
    words = " ".join(line.lstrip("+ ") for line in text.splitlines()[1:]).split()
    return dict(word.split("=") for word in words)


def test_card_writes_every_parameter():
    values = params.defaults("n")
    text = card.model_card("c1", "n", values, {"js": 0.0})
    assert text.startswith(".model c1 nmos\n+ level=8 version=3.3.0")
    written = parse_card(text)
    assert set(written) == set(values) | {"level", "version", "js"}
    for key, value in values.items():
        assert float(written[key]) == pytest.approx(value, rel=1e-11, abs=0)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "4.1n", None])
def test_card_refuses_bad_values(bad):
    with pytest.raises(ValueError):
        card.value_text(bad)


def test_card_refuses_unknown_polarity():
    with pytest.raises(ValueError, match="polarity"):
        card.model_card("c1", "x", {})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_differences_pick_the_largest_in_either_order(order):
    reference = np.array([1e-6, 2e-6, 1e-12, 2e-12])[::order]
    evaluated = np.array([1.00001e-6, 2.0004e-6, 1.05e-12, 2.2e-12])[::order]
    found = check.worst_differences(reference, evaluated, 1e-9)
    assert found["worst_rel"] == pytest.approx(2e-4)
    assert found["worst_abs"] == pytest.approx(2e-13)
    assert reference[found["worst_rel_at"]] == 2e-6
    assert reference[found["worst_abs_at"]] == 2e-12


def test_split_current_sorts_just_above_and_below():
    found = check.worst_differences(np.array([1.001e-9, 0.999e-9]), np.array([1.002e-9, 1.0e-9]), 1e-9)
    assert found["worst_rel"] == pytest.approx(1e-12 / 1.001e-9)
    assert found["worst_abs"] == pytest.approx(1e-12)


@pytest.mark.parametrize(
    "reference, evaluated, words",
    [([1e-6, np.nan], [1e-6, 1e-6], "not finite"), ([1e-6], [1e-6, 1e-6], "shape"), ([], [], "shape")],
)
def test_worst_differences_refuse_bad_input(reference, evaluated, words):
    with pytest.raises(ValueError, match=words):
        check.worst_differences(np.array(reference), np.array(evaluated), 1e-9)


@pytest.fixture(scope="module")
def defaults_run(tmp_path_factory):
    selected = [item for item in check.cards() if item.name in ("defaults_n", "short_p")]
    return check.run(25.0, tmp_path_factory.mktemp("check"), selected)


def at_bias(found, vgs, vds, vbs):
    hit = np.flatnonzero(np.isclose(found["vgs"], vgs) & np.isclose(found["vds"], vds) & np.isclose(found["vbs"], vbs))
    assert len(hit) == 1
    return hit[0]


def test_gmin_case_channel_against_terminal(defaults_run):
    # Vgs = 0, Vds = 1.8 V, Vbs = -1.8 V: the drain terminal carries gmin x 3.6 V on top of the channel
    found = defaults_run["defaults_n"]
    index = at_bias(found, 0.0, 1.8, -1.8)
    channel, terminal = found["channel"][index], found["terminal"][index]
    assert abs(channel) < 1e-13
    assert terminal - channel == pytest.approx(1e-12 * 3.6, rel=0.01)
    assert abs(found["evaluated"][index] - channel) <= 1e-13


def test_pmos_channel_current_is_negative_when_on(defaults_run):
    found = defaults_run["short_p"]
    index = at_bias(found, -1.8, -1.8, 0.0)
    assert found["channel"][index] < -1e-5
    assert found["evaluated"][index] == pytest.approx(found["channel"][index], rel=1e-3)
