import numpy as np
import pytest

from laveff import spice
from laveff.bsim3 import card, check, params


def parse_card(text):
    words = " ".join(line.lstrip("+ ") for line in text.splitlines()[1:]).split()
    return dict(word.split("=") for word in words)


def test_card_writes_every_parameter():
    values = params.defaults("n")
    text = card.model_card("c1", "n", values, {"js": 0.0})
    assert text.startswith(".model c1 nmos\n+ level=8 version=3.3.0")
    written = parse_card(text)
    assert set(written) == set(values) - {"nsub"} | {"level", "version", "js"}
    for key in set(values) - {"nsub"}:
        assert float(written[key]) == pytest.approx(values[key], rel=1e-11, abs=0)


@pytest.mark.parametrize(
    "params, extra, kept",
    [
        ({"k1": 0.5, "k2": -0.02}, {}, False),
        ({"k1": 0.5}, {}, False),
        ({"k2": -0.02}, {}, False),
        ({}, {"k1": 0.5}, False),
        ({"vth0": 0.5}, {}, True),
    ],
)
def test_card_leaves_out_nsub_when_k1_or_k2_is_given(params, extra, kept):
    written = parse_card(card.model_card("c1", "n", {**params, "nsub": 6e16, "xt": 1.55e-7}, extra))
    assert ("nsub" in written) == kept
    assert ("xt" in written) == kept
    assert set(params) | set(extra) <= set(written)


def test_card_refuses_a_bad_value_it_leaves_out():
    with pytest.raises(ValueError):
        card.model_card("c1", "n", {"k1": 0.5, "k2": -0.02, "nsub": float("nan")})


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


def test_check_deck_fails_on_a_card_warning(tmp_path):
    # k1 without k2 makes ngspice print "Warning: k2 should be specified with k1."
    item = next(item for item in check.cards() if item.name == "defaults_n")
    values = {key: value for key, value in item.values.items() if key != "k2"}
    alone = check.Card("k1_alone", "n", item.width, item.length, values)
    with pytest.raises(spice.SpiceError, match="k2 should be specified with k1"):
        spice.run_deck(check.check_deck([alone], "n", 25.0), tmp_path)


def test_check_deck_fails_when_its_options_differ(tmp_path):
    item = next(item for item in check.cards() if item.name == "defaults_n")
    with pytest.raises(spice.SpiceError, match="option temp is 298.15, the deck asked for 323.15"):
        deck = check.check_deck([item], "n", 25.0)
        deck.options = check.deck_options(50.0)
        spice.run_deck(deck, tmp_path)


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
