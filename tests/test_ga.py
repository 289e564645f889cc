import numpy as np
import pytest

from laveff.ga import engine, genes, operators

SETTINGS = {"mhigh": 0.2, "mlow": 0.01, "dlow": 0.1, "dhigh": 0.5}


def table():
    return [genes.Gene("vth0", "threshold", "V", 0.2, 0.8, 0.001),
            genes.Gene("u0", "mobility", "m^2/Vs", 0.01, 0.06, 0.0001)]


# ENCODING

@pytest.mark.parametrize("values, integers", [
    ([0.2, 0.01], [0, 0]),
    ([0.8, 0.06], [600, 500]),
    ([0.201, 0.0101], [1, 1]),
])
def test_encoding_round_trip(values, integers):
    assert list(genes.encode(table(), values)) == integers
    assert np.allclose(genes.decode(table(), integers), values, rtol=0, atol=1e-12)


def test_value_off_the_grid_is_refused():
    with pytest.raises(genes.GeneError, match="vth0: value is off its resolution grid"):
        genes.encode(table(), [0.2005, 0.01])


def test_value_outside_the_range_is_refused():
    with pytest.raises(genes.GeneError, match="u0"):
        genes.encode(table(), [0.3, 0.0601])


def test_gene_table_with_a_missing_key_fails():
    with pytest.raises(genes.GeneError, match="missing resolution"):
        genes.load({"n": {"vth0": {"group": "threshold", "unit": "V", "min": 0.2, "max": 0.8}}}, "n")


# MUTATION RATE

# 0.3 is the middle of the interval, where exchanged rates give the same value,
# so 0.2 stands inside it too
@pytest.mark.parametrize("diversity, rate", [
    (0.05, 0.2),
    (0.1, 0.2),
    (0.2, 0.1525),
    (0.3, 0.105),
    (0.5, 0.01),
    (0.9, 0.01),
])
def test_mutation_rate(diversity, rate):
    found = operators.mutation_rate(diversity, SETTINGS)
    assert found == pytest.approx(rate, abs=1e-12), f"Mr(D) at D = {diversity} is {found}, not {rate}"


def test_mutation_rate_of_an_infinite_diversity_is_mlow():
    assert operators.mutation_rate(float("inf"), SETTINGS) == SETTINGS["mlow"]


def test_mutation_rate_refuses_garbled_diversity():
    with pytest.raises(ValueError):
        operators.mutation_rate(float("nan"), SETTINGS)


@pytest.mark.parametrize("worst, best", [([5.0, 9.0], [2.0, 1.0]), ([9.0, 5.0], [1.0, 2.0])])
def test_diversity_takes_worst_and_best_in_either_order(worst, best):
    current = best[-1]
    assert operators.diversity(worst, best, scope=2) == pytest.approx((9.0 - 1.0) / current)


def test_diversity_only_sees_the_scope():
    assert operators.diversity([100.0, 3.0, 3.0], [1.0, 2.0, 2.0], scope=2) == pytest.approx(0.5)


# SELECTION AND CROSSOVER

class Pairs:
    """Stands in for the generator: fixed pairs for the tournament."""

    def __init__(self, first, second):
        self.draws = [np.array(first), np.array(second)]

    def integers(self, low, high, size):
        return self.draws.pop(0)


@pytest.mark.parametrize("first, second", [([0], [1]), ([1], [0])])
def test_tournament_keeps_the_fitter(first, second):
    winners, losers = operators.tournament(np.array([3.0, 1.0]), 1, Pairs(first, second))
    assert winners[0] == 1 and losers[0] == 0, f"tournament of {first + second} kept the less fit"


def test_weak_strong_pairs_pick_a_weak_and_a_strong_parent():
    fitness = np.array([1.0, 2.0, 8.0, 9.0])
    winners, losers = np.array([0, 1]), np.array([2, 3])
    weak, strong = operators.weak_strong_pairs(fitness, winners, losers, 20, np.random.default_rng(1))
    assert set(weak) == {3} and set(strong) == {0}


def test_uniform_crossover_takes_each_gene_from_a_parent():
    rng = np.random.default_rng(7)
    first = np.zeros((4, 30), dtype=int)
    second = np.ones((4, 30), dtype=int)
    child, other = operators.uniform_crossover(first, second, rng)
    assert np.all((child == 0) | (child == 1))
    assert np.all(child + other == 1)
    assert 0 < child.sum() < child.size
    again, _ = operators.uniform_crossover(first, second, np.random.default_rng(7))
    assert np.array_equal(child, again)


# RUNS

class Bowl:
    """Error norm and fitness equal to the distance from a target value set."""

    def __init__(self, offset=0.0):
        self.offset = offset

    def __call__(self, values):
        distance = np.sum(np.abs(values - np.array([0.5, 0.03])) / np.array([0.6, 0.05]), axis=1)
        return distance + self.offset, distance + self.offset


def config():
    return {"population": 10, "weak_share": 0.2, "scope": 5, "pairs": 10, **SETTINGS}


def test_run_just_under_epsilon_stops_at_once():
    stopped = engine.evolve(lambda v: (np.full(len(v), 0.0499), np.full(len(v), 0.0499)),
                            table(), config(), 1, 50, 0.05)
    assert stopped.stopped == "epsilon" and stopped.generations == 1


def test_run_just_over_epsilon_goes_on_to_the_cap():
    outcome = engine.evolve(lambda v: (np.full(len(v), 0.0501), np.full(len(v), 0.0501)),
                            table(), config(), 1, 50, 0.05)
    assert outcome.stopped == "cap" and outcome.generations == 50


def test_same_seed_same_result_and_different_seeds_differ():
    first = engine.evolve(Bowl(), table(), config(), 3, 20, 0.0)
    again = engine.evolve(Bowl(), table(), config(), 3, 20, 0.0)
    other = engine.evolve(Bowl(), table(), config(), 4, 20, 0.0)
    assert np.array_equal(first.values, again.values) and first.best_history == again.best_history
    assert first.best_history != other.best_history


def test_best_fitness_never_worsens():
    outcome = engine.evolve(Bowl(), table(), config(), 1, 40, 0.0)
    assert all(b <= a for a, b in zip(outcome.best_history, outcome.best_history[1:]))


def test_single_tournament_still_fills_the_generation():
    outcome = engine.evolve(Bowl(), table(), {**config(), "pairs": 1}, 1, 5, 0.0)
    assert outcome.generations == 5


def test_cap_must_be_a_count():
    with pytest.raises(ValueError, match="count"):
        engine.evolve(Bowl(), table(), config(), 1, 2.5, 0.05)
