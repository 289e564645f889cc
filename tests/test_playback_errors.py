import numpy as np
import pytest

from laveff import peer

KIT = [1e-4, 2e-4, 3e-5, 1e-6, 4e-7, 1e-8]
VGS = [1.2, 0.9, 0.6, 0.3, 0.2, 0.1]


def scoring(current=KIT, vgs=VGS, vth=0.5, ion=1e-3):
    size = len(current)
    return peer.Scoring(list(vgs)[:size], [1.0] * size, [0.0] * size, current, [vth] * size, ion)


# MAX IS THE WORST FIGURE

@pytest.mark.parametrize("card", [
    [1.03e-4, 2.08e-4, 3.1e-5, 1e-6 + 2e-6, 4e-7 + 7e-6, 1e-8],
    [1.08e-4, 2.03e-4, 3.1e-5, 1e-6 + 7e-6, 4e-7 + 2e-6, 1e-8],
    [0.97e-4, 1.92e-4, 2.9e-5, 1e-6 - 9e-7, 4e-7 - 3e-7, 2e-8],
])
def test_largest_point_error_is_the_worst_figure(card):
    scored = scoring()
    above, below = scored.errors(card)
    figures = scored.figures(card)
    assert above.max() == figures.above.value and below.max() == figures.below.value
    assert above.size == 3 and below.size == 3


def test_point_errors_in_point_order():
    above, below = scoring().errors([1.01e-4, 2.1e-4, 3e-5, 1e-6 + 1e-6, 4e-7, 1e-8 + 1e-5])
    assert above == pytest.approx([1.0, 5.0, 0.0], rel=1e-9)
    assert below == pytest.approx([0.1, 0.0, 1.0], rel=1e-9)


def test_pmos_errors_use_magnitudes():
    pmos = peer.Scoring([-0.6, -0.4], [-1.0, -1.0], [0.0, 0.0], [-1e-4, -1e-7], [-0.5, -0.5], 1e-3)
    above, below = pmos.errors([-1.04e-4, -1e-7 - 2e-6])
    assert above == pytest.approx([4.0]) and below == pytest.approx([0.2])


def test_one_side_of_vth_only():
    above, below = scoring([1e-4, 2e-4], vgs=[1.2, 0.9]).errors([1.01e-4, 2e-4])
    assert above.size == 2 and below.size == 0
    above, below = scoring([1e-6, 1e-7], vgs=[0.2, 0.1]).errors([1e-6, 1e-7])
    assert above.size == 0 and below.size == 2


@pytest.mark.parametrize("card, message", [
    ([1e-4, 2e-4], "shape"),
    ([1e-4, 2e-4, 3e-5, float("nan"), 4e-7, 1e-8], "not finite"),
    ([1e-4, 2e-4, 3e-5, 1e-6, float("inf"), 1e-8], "not finite"),
])
def test_garbled_card_currents_fail(card, message):
    with pytest.raises(peer.FitError, match=message):
        scoring().errors(card)


def test_errors_leave_the_figures_alone():
    scored = scoring()
    card = np.array([1.03e-4, 2.08e-4, 3.1e-5, 3e-6, 7.4e-6, 1e-8])
    before = scored.figures(card)
    scored.errors(card)
    assert scored.figures(card) == before
