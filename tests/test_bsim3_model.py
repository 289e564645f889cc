import math

import numpy as np
import pytest

from laveff.bsim3 import PARAMETERS, channel_current, defaults, intermediates
from laveff.bsim3.model import EPSOX, EPSSI, KBOQ

W = 1.0e-6
L = 0.5e-6


def point(params, vgs, vds, vbs, polarity="n", temp=27.0):
    values = intermediates(params, polarity, W, L, [vgs], [vds], [vbs], temp)
    return {name: float(np.ravel(value)[0]) for name, value in values.items()}


# HAND CALCULATION

def silicon(params):
    tnom = params["tnom"] + 273.15
    vtm0 = KBOQ * tnom
    gap = 1.16 - 7.02e-4 * tnom**2 / (tnom + 1108.0)
    intrinsic = 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2.0 * vtm0))
    phi = 2.0 * vtm0 * math.log(params["nch"] / intrinsic)
    xdep0 = math.sqrt(2.0 * EPSSI / (1.60219e-19 * params["nch"] * 1.0e6)) * math.sqrt(phi)
    vbi = vtm0 * math.log(1.0e20 * params["nch"] / intrinsic**2)
    return phi, xdep0, vbi


def hand_vth(params, vds, vbs):
    p = params
    phi, xdep0, vbi = silicon(p)
    shifted = vbs + 30.0 - 0.001  # vbsc is -30 for the table defaults
    vbseff = -30.0 + 0.5 * (shifted + math.sqrt(shifted**2 + 0.12))
    sqrt_phis = math.sqrt(phi - vbseff)
    xdep = xdep0 * sqrt_phis / math.sqrt(phi)
    length = math.sqrt(EPSSI / EPSOX * p["tox"] * xdep) * (1.0 + p["dvt2"] * vbseff)
    decay = math.exp(-0.5 * p["dvt1"] * L / length)
    short = p["dvt0"] * (decay + 2.0 * decay**2) * (vbi - phi)
    root = math.sqrt(EPSSI / EPSOX * p["tox"] * xdep0)
    decay = math.exp(-0.5 * p["dsub"] * L / root)
    dibl = (p["eta0"] + p["etab"] * vbseff) * (decay + 2.0 * decay**2) * vds
    return (p["vth0"] + p["k1"] * (sqrt_phis - math.sqrt(phi)) - p["k2"] * vbseff - short
            + (p["k3"] + p["k3b"] * vbseff) * p["tox"] * phi / (W + p["w0"])
            + p["k1"] * (math.sqrt(1.0 + p["nlx"] / L) - 1.0) * math.sqrt(phi) - dibl)


@pytest.mark.parametrize("vbs", [0.0, -1.8])
def test_threshold_matches_hand_calculation(vbs):
    params = defaults("n")
    got = point(params, 1.2, 0.05, vbs)["Vth"]
    assert got == pytest.approx(hand_vth(params, 0.05, vbs), abs=1e-9)


def test_body_effect_raises_threshold():
    params = defaults("n")
    assert point(params, 1.2, 0.05, -1.8)["Vth"] - point(params, 1.2, 0.05, 0.0)["Vth"] > 0.2


@pytest.mark.parametrize("mobmod", [1, 2, 3])
def test_mobility_matches_hand_calculation(mobmod):
    params = dict(defaults("n"), mobmod=mobmod)
    if mobmod == 3:
        params.update(uc=-0.0465, uc1=-0.056)
    got = point(params, 1.5, 0.1, -0.9)
    tox = params["tox"]
    vbseff = got["Vbseff"]
    vgsteff = got["Vgsteff"]
    vth = got["Vth"]
    if mobmod == 1:
        field = (vgsteff + 2.0 * vth) / tox
        denominator = 1.0 + (params["ua"] + params["uc"] * vbseff) * field + params["ub"] * field**2
    elif mobmod == 2:
        field = vgsteff / tox
        denominator = 1.0 + (params["ua"] + params["uc"] * vbseff) * field + params["ub"] * field**2
    else:
        field = (vgsteff + 2.0 * vth) / tox
        denominator = 1.0 + (params["ua"] * field + params["ub"] * field**2) * (1.0 + params["uc"] * vbseff)
    assert got["ueff"] == pytest.approx(params["u0"] / denominator, rel=1e-12)
    assert 0.01 < got["ueff"] < params["u0"]


def test_saturation_voltage_matches_hand_calculation():
    params = defaults("n")
    got = point(params, 1.2, 1.0, 0.0)
    vtm = KBOQ * 300.15
    esat_l = 2.0 * params["vsat"] / got["ueff"] * L
    overdrive = got["Vgsteff"] + 2.0 * vtm
    expected = esat_l * overdrive / (got["Abulk"] * esat_l + overdrive)
    assert got["Vdsat"] == pytest.approx(expected, rel=1e-12)
    assert 0.1 < got["Vdsat"] < got["Vgsteff"]


def test_effective_drain_voltage_at_saturation():
    params = defaults("n")
    vds = 0.5
    for _ in range(20):
        vds = point(params, 1.2, vds, 0.0)["Vdsat"]
    got = point(params, 1.2, vds, 0.0)
    delta = params["delta"]
    expected = got["Vdsat"] - 0.5 * (-delta + math.sqrt(delta**2 + 4.0 * delta * got["Vdsat"]))
    assert got["Vdseff"] == pytest.approx(expected, rel=1e-9)
    assert 0.5 * got["Vdsat"] < got["Vdseff"] < got["Vdsat"]


# BROADCASTING

def test_population_matches_single_calls():
    base = defaults("n")
    population = dict(base, vth0=np.array([0.5, 0.7, 0.9]), u0=np.array([0.05, 0.067, 0.08]),
                      rdsw=np.array([0.0, 200.0, 500.0]))
    vgs = np.linspace(0.0, 1.8, 7)
    vds = np.full(7, 1.2)
    together = channel_current(population, "n", W, L, vgs, vds, -0.5, 27.0)
    assert together.shape == (3, 7)
    for index in range(3):
        single = dict(base, vth0=population["vth0"][index], u0=population["u0"][index],
                      rdsw=population["rdsw"][index])
        alone = channel_current(single, "n", W, L, vgs, vds, -0.5, 27.0)
        assert alone.shape == (7,)
        np.testing.assert_allclose(together[index], alone, rtol=1e-14, atol=0.0)


# SIGN CONVENTIONS

def test_pmos_mirrors_nmos():
    nmos = defaults("n")
    pmos = dict(nmos, vth0=-nmos["vth0"])
    vgs = np.linspace(0.0, 1.8, 10)
    current_n = channel_current(nmos, "n", W, L, vgs, 1.0, -0.4, 27.0)
    current_p = channel_current(pmos, "p", W, L, -vgs, -1.0, 0.4, 27.0)
    assert np.all(current_n >= 0.0) and np.all(current_p <= 0.0)
    np.testing.assert_allclose(current_p, -current_n, rtol=1e-14)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_swapped_terminals(polarity):
    sign = 1.0 if polarity == "n" else -1.0
    params = defaults(polarity)
    vgs = sign * np.array([0.3, 0.9, 1.8])
    vds = sign * np.array([-0.1, -0.7, -1.5])
    vbs = sign * np.array([0.0, -0.5, -1.0])
    reverse = channel_current(params, polarity, W, L, vgs, vds, vbs, 60.0)
    mirrored = channel_current(params, polarity, W, L, vgs - vds, -vds, vbs - vds, 60.0)
    assert np.all(sign * reverse < 0.0)
    np.testing.assert_allclose(reverse, -mirrored, rtol=1e-14)


# BAD INPUT

def test_missing_parameter():
    params = defaults("n")
    del params["k3b"]
    with pytest.raises(ValueError, match="k3b"):
        channel_current(params, "n", W, L, [1.0], [1.0], [0.0], 27.0)


def test_unknown_parameter():
    params = dict(defaults("n"), nokit=1.0)
    with pytest.raises(ValueError, match="nokit"):
        channel_current(params, "n", W, L, [1.0], [1.0], [0.0], 27.0)


def test_oxide_thickness_in_wrong_unit():
    params = dict(defaults("n"), tox=4.1)
    with pytest.raises(ValueError, match="tox"):
        channel_current(params, "n", W, L, [1.0], [1.0], [0.0], 27.0)


def test_negative_effective_length():
    params = dict(defaults("n"), lint=0.3e-6)
    with pytest.raises(ValueError, match="Leff"):
        channel_current(params, "n", W, L, [1.0], [1.0], [0.0], 27.0)


def test_non_finite_bias():
    with pytest.raises(ValueError, match="non-finite"):
        channel_current(defaults("n"), "n", W, L, [np.nan], [1.0], [0.0], 27.0)


def test_table_covers_the_defaults():
    assert set(defaults("p")) == set(PARAMETERS)
    assert defaults("p")["vth0"] < 0.0 < defaults("n")["vth0"]
