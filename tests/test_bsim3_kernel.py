import numpy as np
import pytest

from laveff.bsim3 import check, kernel, model, params
from laveff.ga import problem

RELATIVE = 1e-12
ABSOLUTE = 1e-20  # A, near zero


def reference(values, polarity, w, l, vgs, vds, vbs, temp):
    # NumPy works out both sides of every branch, so the side not taken may overflow
    with np.errstate(all="ignore"):
        return model.evaluate(model.prepare(values, polarity, w, l, temp), vgs, vds, vbs)["Id"]


def assert_same(got, want):
    assert got.shape == want.shape
    assert np.all(np.isfinite(want))
    excess = np.abs(got - want) - (RELATIVE * np.abs(want) + ABSOLUTE)
    assert excess.max() <= 0, f"worst excess {excess.max():.3g} A"


def biases(polarity, count, seed):
    """Random points with forward and reverse Vds, forward body bias and points beyond the
    supply, then a grid swept as the sweeps are (Vbs outermost), in nfet signs."""
    rng = np.random.default_rng(seed)
    sign = 1.0 if polarity == "n" else -1.0
    vgs = rng.uniform(-0.3, 2.0, count)
    vds = rng.uniform(-2.0, 2.0, count)
    vbs = rng.uniform(-1.8, 0.3, count)
    vds[:5] = 0.0
    grid = np.meshgrid([-1.8, -0.6, 0.0, 0.2], [-0.5, 0.0, 0.025, 0.1, 1.0, 2.0], np.linspace(0.0, 2.0, 9),
                       indexing="ij")
    vbs, vds, vgs = (np.concatenate([random, swept.ravel()]) for random, swept in zip((vbs, vds, vgs), grid))
    return sign * vgs, sign * vds, sign * vbs


def population(card, size, mobmod, seed):
    """The card with its DC and temperature parameters spread, and each rare branch taken by some members."""
    rng = np.random.default_rng(seed)
    values = {name: np.full(size, float(value)) for name, value in card.items()}
    for name in ("vth0", "k1", "dvt0", "dvt1", "nlx", "eta0", "u0", "vsat", "a0", "ags", "pclm",
                 "pdiblc1", "pdiblc2", "drout", "pscbe1", "pscbe2", "nfactor", "rdsw", "delta",
                 "kt1", "ute", "at", "ua1", "prt", "dvt0w", "k3"):
        values[name] = values[name] * rng.uniform(0.7, 1.3, size)
    values["voff"] = rng.uniform(-0.2, 0.0, size)
    values["keta"] = rng.uniform(-0.1, 0.05, size)
    values["a1"] = rng.choice([-0.02, 0.0, 0.02], size)
    values["a2"] = rng.uniform(0.5, 1.0, size)
    values["ngate"] = rng.choice([0.0, 5e19, 5e22], size)
    values["pdiblcb"] = rng.uniform(-0.5, 0.1, size)
    values["pvag"] = rng.uniform(0.0, 2.0, size)
    values["dwg"] = rng.uniform(-5e-9, 5e-9, size)
    values["prwg"] = rng.uniform(-0.2, 0.2, size)
    values["mobmod"] = np.full(size, float(mobmod))
    if mobmod == 3:
        values["uc"] = rng.uniform(-0.05, 0.0, size)
        values["uc1"] = rng.uniform(-0.06, 0.0, size)
    else:
        values["uc"] = rng.uniform(-6e-11, 0.0, size)
        values["uc1"] = rng.uniform(-6e-11, 0.0, size)
    # simple Vdsat (no Rds, Lambda of 1), no CLM, no SCBE and no DIBL on one member each
    values["rdsw"][0], values["a1"][0], values["a2"][0] = 0.0, 0.0, 1.0
    values["pclm"][1] = 0.0
    values["pscbe2"][2] = 0.0
    values["pdiblc1"][3], values["pdiblc2"][3] = 0.0, 0.0
    return values


def temperatures(card):
    return [card["tnom"], card["tnom"] + 60.0, -40.0, 150.0]


# CHECK CARDS

@pytest.mark.parametrize("item", check.cards(), ids=lambda item: item.name)
def test_check_cards_match_the_numpy_evaluator(item):
    vgs, vds, vbs = biases(item.polarity, 600, 1)
    w, l = item.width * 1e-6, item.length * 1e-6
    for temp in temperatures(item.values):
        got = kernel.drain_current(item.values, item.polarity, w, l, vgs, vds, vbs, temp)
        assert_same(got, reference(item.values, item.polarity, w, l, vgs, vds, vbs, temp))


def test_check_cards_span_every_mobmod_and_both_polarities():
    found = {(item.polarity, item.values["mobmod"]) for item in check.cards()}
    assert {("n", 1), ("n", 2), ("n", 3), ("p", 1), ("p", 3)} <= found


# RANDOM POPULATIONS

@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("mobmod", [1, 2, 3])
def test_random_populations_match_the_numpy_evaluator(polarity, mobmod):
    base = next(item for item in check.cards() if item.name == f"short_{polarity}").values
    values = population(base, 40, mobmod, seed=10 * mobmod + (polarity == "p"))
    vgs, vds, vbs = biases(polarity, 300, 2)
    for temp in temperatures(base):
        got = kernel.drain_current(values, polarity, 0.65e-6, 0.15e-6, vgs, vds, vbs, temp)
        assert got.shape == (40, vgs.size)
        assert_same(got, reference(values, polarity, 0.65e-6, 0.15e-6, vgs, vds, vbs, temp))


def test_mixed_mobmod_population_matches():
    base = params.defaults("n")
    values = population(base, 30, 1, seed=5)
    values["mobmod"] = np.tile([1.0, 2.0, 3.0], 10)
    vgs, vds, vbs = biases("n", 200, 3)
    got = kernel.drain_current(values, "n", 1e-6, 0.15e-6, vgs, vds, vbs, 80.0)
    assert_same(got, reference(values, "n", 1e-6, 0.15e-6, vgs, vds, vbs, 80.0))


def test_shapes_follow_the_numpy_evaluator():
    card = params.defaults("n")
    grid = np.meshgrid(np.linspace(0, 1.8, 4), np.linspace(0.05, 1.8, 3), indexing="ij")
    for vgs, vds, vbs in ((1.2, 0.9, 0.0), (grid[0], grid[1], -0.5), ([1.0, 1.8], 1.8, [0.0, -1.0])):
        got = kernel.drain_current(card, "n", 1e-6, 1e-6, vgs, vds, vbs, 25.0)
        assert_same(got, reference(card, "n", 1e-6, 1e-6, vgs, vds, vbs, 25.0))


def test_curves_simulate_matches_the_reference():
    base = next(item for item in check.cards() if item.name == "short_n").values
    names = ["vth0", "u0", "vsat", "rdsw", "pclm", "eta0"]
    fixed = {name: value for name, value in base.items() if name not in names}
    vgs, vds, vbs = biases("n", 250, 4)
    curves = problem.Curves("n", 0.65e-6, 0.15e-6, 25.0, vgs, vds, vbs, np.ones(vgs.size), 1.0, fixed, names)
    rng = np.random.default_rng(6)
    values = np.array([base[name] for name in names]) * rng.uniform(0.8, 1.2, (20, len(names)))
    assert_same(curves.simulate(values), curves.reference(values))
    assert_same(curves.simulate(values[0]), curves.reference(values[0]))


# ERRORS ARE THE NUMPY PATH'S

def failure(call):
    with pytest.raises(Exception) as caught:
        call()
    return type(caught.value), str(caught.value)


def both_fail(values, polarity="n", w=1e-6, l=0.15e-6, temp=25.0):
    arguments = (values, polarity, w, l, [1.0, 1.8], [0.1, 1.8], [0.0, -0.9], temp)
    want = failure(lambda: reference(*arguments))
    assert failure(lambda: kernel.drain_current(*arguments)) == want
    return want


@pytest.mark.parametrize("value", [np.nan, -np.inf, "0.7V", [[0.7]]])
def test_garbled_or_non_finite_parameter_fails_as_numpy(value):
    card = params.defaults("n")
    card["vth0"] = value
    kind, message = both_fail(card)
    assert issubclass(kind, ValueError) and message


def test_non_finite_member_of_a_population_fails_as_numpy():
    values = population(params.defaults("n"), 4, 1, seed=7)
    values["u0"][2] = np.nan
    kind, message = both_fail(values)
    assert kind is model.ParameterError and "u0" in message


def test_range_ends_are_those_of_the_numpy_path():
    card = params.defaults("n")
    card["u0"] = params.PARAMETERS["u0"].high
    vgs, vds, vbs = biases("n", 50, 8)
    assert_same(kernel.drain_current(card, "n", 1e-6, 0.15e-6, vgs, vds, vbs, 25.0),
                reference(card, "n", 1e-6, 0.15e-6, vgs, vds, vbs, 25.0))
    card["u0"] = params.PARAMETERS["u0"].high * (1.0 + 1e-9)
    assert both_fail(card)[0] is model.ParameterError


@pytest.mark.parametrize("change, polarity, w, l, temp", [
    ({"mobmod": 3, "uc": 1.5}, "n", 1e-6, 0.15e-6, 25.0),
    ({"mobmod": 4}, "n", 1e-6, 0.15e-6, 25.0),
    ({"lint": 0.8e-7}, "n", 1e-6, 0.15e-6, 25.0),     # Leff below zero
    ({"nch": 1e14, "tnom": 250.0}, "n", 1e-6, 0.15e-6, 25.0),  # phi below zero
    ({}, "x", 1e-6, 0.15e-6, 25.0),
    ({}, "n", 0.0, 0.15e-6, 25.0),
    ({}, "n", 1e-6, 0.15e-6, 1000.0),
])
def test_bad_card_geometry_or_temperature_fails_as_numpy(change, polarity, w, l, temp):
    card = params.defaults("n")
    card.update(change)
    kind, _ = both_fail(card, polarity, w, l, temp)
    assert issubclass(kind, ValueError)


def test_first_bad_parameter_is_the_one_named():
    card = params.defaults("n")
    card["tox"] = [[4e-9]]
    card["u0"] = "fast"
    kind, message = both_fail(card)
    assert kind is model.ParameterError and "tox" in message


def test_missing_and_unknown_parameters_fail_as_numpy():
    card = params.defaults("n")
    del card["k1"]
    assert both_fail(card)[0] is model.ParameterError
    card = params.defaults("n")
    card["gamma1"] = 0.5
    assert both_fail(card)[0] is model.ParameterError


def test_curves_with_a_garbled_fixed_value_fail_as_the_reference():
    curves = problem.Curves("n", 1e-6, 0.15e-6, 25.0, [1.0], [1.0], [0.0], [1e-4], 1e-4,
                            {"rdsw": "high"}, ["vth0"])
    assert failure(lambda: curves.simulate([0.5])) == failure(lambda: curves.reference([0.5]))


def test_agreement_limit_is_held():
    want = np.array([1e-3, -2e-6, 0.0])
    assert_same(want * (1.0 + 0.5e-12), want)
    for step in (2e-12 * want[0], -2e-12 * want[0]):
        with pytest.raises(AssertionError):
            assert_same(want + [step, 0.0, 0.0], want)
    with pytest.raises(AssertionError):
        assert_same(want + [0.0, 0.0, 2e-20], want)


def test_columns_follow_the_parameter_table():
    assert kernel.COLUMNS == tuple(params.PARAMETERS)
    for index, name in enumerate(kernel.COLUMNS):
        assert getattr(kernel, name.upper()) == index


def test_non_finite_bias_fails_as_numpy():
    card = params.defaults("n")
    arguments = (card, "n", 1e-6, 0.15e-6, [1.0, np.nan], 1.0, 0.0, 25.0)
    want = failure(lambda: model.channel_current(*arguments))
    assert want[0] is model.BiasError
    assert failure(lambda: kernel.channel_current(*arguments)) == want


# BENCHMARK

def test_benchmark_times_both_evaluators():
    from laveff.bsim3 import speed

    values = params.defaults("n")
    for evaluator in (model.channel_current, kernel.channel_current):
        rate, first = speed.evaluator_rate(values, population=4, points=10, repeats=2, evaluator=evaluator)
        assert rate > 0 and first > 0
