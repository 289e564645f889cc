import lmfit
import numpy as np
import pytest

from laveff import kit, peer
from laveff.bsim3 import model
from laveff.ga import genes as gene_table
from laveff.ga import problem

ANSWER = np.array([0.3, 0.7, -0.2, 0.1])
X = np.linspace(-1.0, 1.0, 21)
SETTINGS = {"polish": {"powers": [2, 6, 12], "max_nfev": 3000}, "peer": {"start": "defaults"}}


def cubic(values):
    a, b, c, d = values
    return a + b * X + c * X**2 + d * X**3


def cubic_genes():
    return [gene_table.Gene(name, "general", "", -1.0, 1.0, 0.001) for name in "abcd"]


# DESIGN REVIEW D1

def test_plain_lmfit_stalls_on_a_start_at_its_bound():
    parameters = lmfit.Parameters()
    for gene, value in zip(cubic_genes(), [1.0, *ANSWER[1:]]):
        parameters.add(gene.name, value=value, min=gene.low, max=gene.high)
    result = lmfit.minimize(lambda p: cubic([p[n].value for n in "abcd"]) - cubic(ANSWER),
                            parameters, method="leastsq")
    assert abs(result.params["a"].value - ANSWER[0]) > 0.1


@pytest.mark.parametrize("powers", [[2], [2, 6, 12]])
def test_start_at_a_bound_reaches_the_answer(powers):
    start = [1.0, *ANSWER[1:]]
    values, _, evaluations, _ = peer.levenberg(lambda v: cubic(v) - cubic(ANSWER), cubic_genes(),
                                               start, powers, 1000)
    assert np.allclose(values, ANSWER, rtol=0, atol=1e-6)
    assert evaluations < 1000


def test_gene_of_a_tiny_range_is_fitted():
    genes = [gene_table.Gene("ub", "mobility", "(m/V)^2", 0.0, 5e-18, 1e-21)]
    values, _, _, _ = peer.levenberg(lambda v: (v[0] - 1.2e-18) * 1e18 * X, genes, [0.0], [2], 200)
    assert values[0] == pytest.approx(1.2e-18, rel=1e-6)


# START AND BOUNDS

def test_start_is_moved_inside_its_range():
    genes = cubic_genes()[:3]
    assert np.allclose(peer.inside(genes, [-1.0, 1.0, 0.25]), [-0.999, 0.999, 0.25], rtol=0, atol=1e-12)


@pytest.mark.parametrize("values", [[0.1, 0.2], [0.1, 0.2, float("nan")]])
def test_garbled_start_fails(values):
    with pytest.raises(peer.FitError):
        peer.inside(cubic_genes()[:3], values)


def test_range_of_one_step_fails():
    with pytest.raises(peer.FitError, match="too narrow"):
        peer.inside([gene_table.Gene("a", "general", "", 0.0, 0.001, 0.001)], [0.0])


def test_gene_at_bound_within_half_a_resolution():
    genes = cubic_genes()
    values = [-0.9995, 0.9995, -0.99949, 0.99949]
    assert peer.at_bound(genes, values) == ["a", "b"]


# SCORING

def scoring(current, vgs=(1.0, 1.0, 0.2, 0.2), vth=0.5, ion=1e-3):
    size = len(current)
    return peer.Scoring(list(vgs)[:size], [1.0] * size, [0.0] * size, current, [vth] * size, ion)


def test_allowance_at_each_point():
    kit_current = [1e-4, 1e-4, 1e-6, 1e-6]
    card = [1.051e-4, 0.951e-4, 1e-6 + 1.01e-5, 1e-6 - 0.99e-5]
    ratio = scoring(kit_current).ratio(card)
    assert ratio == pytest.approx([1.02, -0.98, 1.01, -0.99], rel=1e-9)


def test_threshold_compares_magnitudes():
    pmos = peer.Scoring([-0.6, -0.4], [-1.0, -1.0], [0.0, 0.0], [-1e-4, -1e-7], [-0.5, -0.5], 1e-3)
    assert list(pmos.above) == [True, False]


def test_figures_at_their_points():
    figures = scoring([1e-4, 1e-4, 1e-6, 1e-6]).figures([1.049e-4, 1.02e-4, 1e-6 + 1.01e-5, 1e-6])
    assert figures.ratio.value == pytest.approx(1.01) and figures.ratio.index == 2
    assert figures.above.value == pytest.approx(4.9) and figures.above.index == 0
    assert figures.below.value == pytest.approx(1.01) and figures.below.bias == (0.2, 1.0, 0.0)


@pytest.mark.parametrize("card, index", [([1.02e-4, 1.03e-4], 1), ([1.03e-4, 1.02e-4], 0)])
def test_worst_above_in_either_order(card, index):
    figures = scoring([1e-4, 1e-4]).figures(card)
    assert figures.above.value == pytest.approx(3.0) and figures.above.index == index
    assert figures.below is None


@pytest.mark.parametrize("card, index", [([2e-6, 5e-6], 1), ([5e-6, 2e-6], 0)])
def test_worst_below_in_either_order(card, index):
    figures = scoring([1e-6, 1e-6], vgs=(0.2, 0.3)).figures(card)
    assert figures.below.value == pytest.approx(0.4) and figures.below.index == index
    assert figures.ratio.index == index and figures.above is None


@pytest.mark.parametrize("change, message", [
    ({"vgs": [1.0, 1.0]}, "one length"),
    ({"current": [1e-4, float("nan"), 1e-6]}, "kit current is not finite"),
    ({"vth": [0.5, float("nan"), 0.5]}, "vth is not finite"),
    ({"ion": 0.0}, "Ion must be positive"),
    ({"ion": -1e-3}, "Ion must be positive"),
    ({"current": [1e-4, 0.0, 1e-6]}, "zero above vth"),
    ({"vgs": []}, "one length"),
])
def test_garbled_points_fail(change, message):
    inputs = dict(vgs=[1.0, 1.0, 0.2], vds=[1.0] * 3, vbs=[0.0] * 3, current=[1e-4, 1e-4, 1e-6],
                  vth=[0.5] * 3, ion=1e-3)
    inputs.update(change)
    with pytest.raises(peer.FitError, match=message):
        peer.Scoring(**inputs)


@pytest.mark.parametrize("card", [[1e-4, 1e-4], [1e-4, 1e-4, float("nan")]])
def test_garbled_card_currents_fail(card):
    with pytest.raises(peer.FitError):
        scoring([1e-4, 1e-4, 1e-6]).figures(card)


# SETTINGS

def test_settings_from_the_config():
    assert peer.settings()["powers"] == [2, 6, 12]


@pytest.mark.parametrize("polish, start", [
    ({"powers": [2, 6, 12]}, "defaults"),
    ({"powers": [2, 5], "max_nfev": 100}, "defaults"),
    ({"powers": [2], "max_nfev": 0}, "defaults"),
    ({"powers": [2], "max_nfev": 10.5}, "defaults"),
    ({"powers": [2], "max_nfev": 100}, "midpoints"),
])
def test_bad_settings_fail(polish, start):
    with pytest.raises(kit.KitError):
        peer.settings({"polish": polish, "peer": {"start": start}})


# SYNTHETIC FIT

NAMES = ["vth0", "k1", "u0", "vsat", "ua", "voff"]


@pytest.fixture(scope="module")
def synthetic():
    """Kit currents from the thesis card, so an exact answer exists."""
    thesis = kit.load_config("thesis.toml")
    table = {gene.name: gene for gene in gene_table.load("genes.toml", "thesis")}
    genes = [table[name] for name in NAMES]
    fixed = gene_table.fixed("genes.toml", "thesis")
    fixed.update({key: value for key, value in thesis["card"].items() if key not in NAMES})
    truth = np.array([thesis["card"][name] for name in NAMES])
    vgs, vds, vbs = (item.ravel() for item in np.meshgrid(
        np.arange(0.1, 3.01, 0.1), [0.1, 1.0, 3.0], [0.0, -1.0], indexing="ij"))
    geometry = ("n", thesis["w"], thesis["l"], thesis["temp"])
    probe = problem.Curves(*geometry, vgs, vds, vbs, np.ones_like(vgs), 1.0, fixed, NAMES)
    out = model.evaluate(model.prepare(probe.parameters(truth), *geometry), vgs, vds, vbs)
    current = out["Id"][0]
    vth = np.broadcast_to(out["Vth"], (1, vgs.size))[0]
    curves = problem.Curves(*geometry, vgs, vds, vbs, current, np.max(np.abs(current)), fixed, NAMES)
    return curves, genes, truth, vth


def test_polish_returns_within_the_allowance(synthetic):
    curves, genes, truth, vth = synthetic
    start = truth * np.array([1.15, 0.8, 0.7, 1.3, 1.5, 0.5])
    start[3] = genes[3].high
    fit = peer.polish(curves, genes, start, vth, SETTINGS)
    assert fit.before.ratio.value > 5
    assert fit.after.ratio.value < 1e-3
    assert fit.at_bound == []
    assert fit.before.below is not None and fit.after.above is not None


def test_polish_cap_keeps_the_best_point_seen(synthetic):
    curves, genes, truth, vth = synthetic
    start = truth * np.array([1.15, 0.8, 0.7, 1.3, 1.5, 0.5])
    fit = peer.polish(curves, genes, start, vth, {"polish": {"powers": [2, 6], "max_nfev": 5},
                                                   "peer": {"start": "defaults"}})
    assert [stage[2] for stage in fit.stages] == ["cap", "cap"]
    assert fit.after.ratio.value <= fit.before.ratio.value
    assert fit.evaluations <= 2 * (5 + 3)


def test_peer_starts_from_the_defaults(synthetic):
    curves, genes, truth, vth = synthetic
    assert peer.defaults(curves, genes)[NAMES.index("vth0")] == pytest.approx(0.7)
    fit = peer.peer(curves, genes, vth, SETTINGS)
    assert fit.after.ratio.value < 1e-3


def test_gene_table_and_curves_must_agree(synthetic):
    curves, genes, truth, vth = synthetic
    with pytest.raises(peer.FitError, match="different genes"):
        peer.polish(curves, genes[::-1], truth[::-1], vth, SETTINGS)


@pytest.mark.parametrize("index, value", [(0, 0.1), (3, 2.1e5), (2, float("nan"))])
def test_polish_start_outside_the_genes_fails(synthetic, index, value):
    curves, genes, truth, vth = synthetic
    start = truth.copy()
    start[index] = value
    with pytest.raises(peer.FitError, match="outside the gene range"):
        peer.polish(curves, genes, start, vth, SETTINGS)


def test_levenberg_refuses_no_powers_and_a_zero_cap():
    for powers, cap in (([], 10), ([2], 0)):
        with pytest.raises(peer.FitError):
            peer.levenberg(lambda v: cubic(v) - cubic(ANSWER), cubic_genes(), ANSWER, powers, cap)


# TRUST REGION

def test_trust_region_reaches_the_answer_from_a_bound():
    start = [1.0, *ANSWER[1:]]
    values, power, calls, stages = peer.trust_region(lambda v: cubic(v) - cubic(ANSWER), cubic_genes(),
                                                     start, [2, 6], 2000)
    assert np.allclose(values, ANSWER, rtol=0, atol=1e-5)
    assert power in (2, 6) and calls == 1 + sum(stage[1] for stage in stages)


def test_trust_region_cap_counts_every_call():
    counted = []

    def ratio(values):
        counted.append(1)
        return cubic(values) - cubic(ANSWER)

    _, _, calls, stages = peer.trust_region(ratio, cubic_genes(), [1.0, 0.0, 0.0, 0.0], [2, 6], 7)
    assert [stage[1] for stage in stages] == [7, 7] and [stage[2] for stage in stages] == ["cap", "cap"]
    assert calls == len(counted) == 15


def test_trust_region_keeps_a_start_that_no_step_beats():
    _, power, _, _ = peer.trust_region(lambda v: cubic(v) - cubic(ANSWER), cubic_genes(), ANSWER, [2], 50)
    assert power == 0


@pytest.mark.parametrize("cap", [0, 5, True, 10.0])
def test_trust_region_refuses_a_cap_that_is_no_count(cap):
    with pytest.raises(peer.FitError, match="call cap"):
        peer.trust_region(lambda v: cubic(v), cubic_genes(), ANSWER, [2], cap)
