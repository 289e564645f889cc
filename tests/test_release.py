import pytest

from laveff import playback, release
from laveff.peer import Figures, Worst

SIZE = (0.65, 0.15)


def figures(above, below):
    return Figures(Worst(above / 5, 0, (0.8, 0.1, 0.0)), Worst(above, 1, (0.8, 0.1, 0.0)),
                   Worst(below, 2, (0.3, 1.0, 0.0)))


@pytest.mark.parametrize("temp, card", [(-40, -40), (0, 25), (25, 25), (100, 125), (125, 125), (150, 150)])
def test_each_corner_plays_the_card_of_the_nearest_training_temperature(temp, card):
    assert playback.card_temperature(temp) == card


@pytest.mark.parametrize("first, second", [(4.0, 4.9), (4.9, 4.0)])
def test_judge_keeps_the_worst_corner_of_a_card_in_either_order(first, second):
    found = {0: {("nfet_01v8", SIZE, "held_out"): figures(first, 0.1)},
             25: {("nfet_01v8", SIZE, "held_out"): figures(second, 0.2)}}
    worst, misses = release.judge(found)
    row = worst[("nfet_01v8", SIZE, 25)]
    assert row["above"][0] == 4.9 and row["below"][0] == 0.2
    assert row["above"][1][0] == (0 if first > second else 25)
    assert not misses


@pytest.mark.parametrize("above, below, missed", [
    (5.01, 0.1, True), (4.99, 0.1, False), (1.0, 1.01, True), (1.0, 0.99, False),
])
def test_judge_just_past_and_just_under_each_limit(above, below, missed):
    worst, misses = release.judge({150: {("pfet_01v8", (1.0, 0.15), "held_out"): figures(above, below)}})
    assert (("pfet_01v8", (1.0, 0.15), 150) in misses) is missed


def test_a_miss_is_listed_with_its_figures():
    _, misses = release.judge({100: {("nfet_01v8", SIZE, "training"): figures(7.82, 0.31)}})
    [row] = release.miss_rows(misses)
    assert row.startswith("card:nfet_01v8:0.65x0.15:125C")
    assert "7.82% above vth at 100 C (training grid)" in row and "0.31% of Ion below" in row
