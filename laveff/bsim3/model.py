import numpy as np

from .params import MOBMOD3_RANGES, PARAMETERS

EPSOX = 3.453133e-11
EPSSI = 1.03594e-10
CHARGE = 1.60219e-19
KBOQ = 8.617087e-5
KELVIN = 273.15
EXP_THRESHOLD = 34.0
MAX_EXP = 5.834617425e14
MIN_EXP = 1.713908431e-15


class ParameterError(ValueError):
    pass


class GeometryError(ValueError):
    pass


class BiasError(ValueError):
    pass


# INPUT CHECKS

def _type_sign(polarity):
    if polarity == "n":
        return 1.0
    if polarity == "p":
        return -1.0
    raise ParameterError(f"polarity must be 'n' or 'p', not {polarity!r}")


def _check_params(params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ParameterError(f"missing BSIM3 parameter(s): {', '.join(missing)}")
    unknown = [name for name in params if name not in PARAMETERS]
    if unknown:
        raise ParameterError(f"unknown BSIM3 parameter(s): {', '.join(unknown)}")

    values = {}
    population = None
    for name, entry in PARAMETERS.items():
        value = np.asarray(params[name], dtype=float)
        if value.ndim > 1:
            raise ParameterError(f"parameter {name} must be a float or a 1-D array")
        if value.ndim == 1:
            if population is None:
                population = value.shape[0]
            elif value.shape[0] != population:
                raise ParameterError(
                    f"parameter {name} has {value.shape[0]} values, others have {population}")
        if not np.all(np.isfinite(value)):
            raise ParameterError(f"parameter {name} is not finite")
        values[name] = value

    mobmod = values["mobmod"]
    if np.any(mobmod != np.round(mobmod)) or np.any((mobmod < 1) | (mobmod > 3)):
        raise ParameterError("parameter mobmod must be 1, 2 or 3")

    # range check
    for name, entry in PARAMETERS.items():
        value = values[name]
        low, high = entry.low, entry.high
        if name in MOBMOD3_RANGES:
            low = np.where(mobmod == 3, MOBMOD3_RANGES[name][0], low)
            high = np.where(mobmod == 3, MOBMOD3_RANGES[name][1], high)
        outside = (value < low) | (value > high)
        if np.any(outside):
            index = np.argmax(outside) if outside.ndim else ()
            value, low, high = (np.broadcast_to(item, outside.shape)[index] for item in (value, low, high))
            raise ParameterError(
                f"parameter {name} = {value:g} is outside {low:g} .. {high:g} {entry.unit}, "
                f"which suggests a wrong unit")

    # Column vectors so that a population broadcasts against the bias points.
    if population is not None:
        for name, value in values.items():
            values[name] = np.broadcast_to(value, (population,)).reshape(population, 1)
    return values, population


# SIZE AND TEMPERATURE

def prepare(params, polarity, w, l, temp):
    """Per-parameter-set quantities of the model, computed once per call."""
    p, population = _check_params(params)
    sign = _type_sign(polarity)
    w = float(w)
    l = float(l)
    if not (w > 0 and l > 0):
        raise GeometryError(f"drawn w and l must be positive (w={w:g}, l={l:g})")
    if not -273.0 < float(temp) < 1000.0:
        raise ParameterError(f"temperature {temp} C is not plausible")

    # effective geometry
    length_term = l ** p["lln"]
    width_term = w ** p["lwn"]
    dl = p["lint"] + p["ll"] / length_term + p["lw"] / width_term + p["lwl"] / (length_term * width_term)
    length_term = l ** p["wln"]
    width_term = w ** p["wwn"]
    dw = p["wint"] + p["wl"] / length_term + p["ww"] / width_term + p["wwl"] / (length_term * width_term)
    leff = l - 2.0 * dl
    weff = w - 2.0 * dw
    if np.any(leff <= 0):
        raise GeometryError(f"effective channel length Leff <= 0 (min {np.min(leff):g} m)")
    if np.any(weff <= 0):
        raise GeometryError(f"effective channel width Weff <= 0 (min {np.min(weff):g} m)")

    # temperature
    kelvin = float(temp) + KELVIN
    tnom = p["tnom"] + KELVIN
    ratio = kelvin / tnom
    delta_ratio = ratio - 1.0
    vtm0 = KBOQ * tnom
    gap0 = 1.16 - 7.02e-4 * tnom * tnom / (tnom + 1108.0)
    intrinsic = 1.45e10 * (tnom / 300.15) * np.sqrt(tnom / 300.15) * np.exp(21.5565981 - gap0 / (2.0 * vtm0))

    tox = p["tox"]
    cox = EPSOX / tox
    factor1 = np.sqrt(EPSSI / EPSOX * tox)
    nch = p["nch"]
    phi = 2.0 * vtm0 * np.log(nch / intrinsic)
    if np.any(phi <= 0):
        raise ParameterError("nch gives a non-positive surface potential phi")
    sqrt_phi = np.sqrt(phi)
    xdep0 = np.sqrt(2.0 * EPSSI / (CHARGE * nch * 1.0e6)) * sqrt_phi
    vbi = vtm0 * np.log(1.0e20 * nch / (intrinsic * intrinsic))
    cdep0 = np.sqrt(CHARGE * EPSSI * nch * 1.0e6 / 2.0 / phi)

    # body effect limit
    k1 = p["k1"]
    k2 = p["k2"]
    safe_k2 = np.where(k2 < 0.0, k2, -1.0)
    vbsc = np.clip(0.9 * (phi - (0.5 * k1 / safe_k2) ** 2), -30.0, -3.0)
    vbsc = np.where(k2 < 0.0, vbsc, -30.0)
    vbsc = np.minimum(vbsc, p["vbm"])

    # short channel factors
    root = np.sqrt(EPSSI / EPSOX * tox * xdep0)
    decay = np.exp(-0.5 * p["dsub"] * leff / root)
    theta0vb0 = decay + 2.0 * decay * decay
    decay = np.exp(-0.5 * p["drout"] * leff / root)
    theta_rout = p["pdiblc1"] * (decay + 2.0 * decay * decay) + p["pdiblc2"]

    weff_um = weff * 1.0e6
    prep = dict(p)
    prep.update(
        sign=sign, population=population, leff=leff, weff=weff,
        vtm=KBOQ * kelvin, delta_ratio=delta_ratio, cox=cox, factor1=factor1,
        phi=phi, sqrt_phi=sqrt_phi, phis3=sqrt_phi * phi, xdep0=xdep0, vbi=vbi, cdep0=cdep0,
        litl=np.sqrt(3.0 * p["xj"] * tox), vbsc=vbsc, theta0vb0=theta0vb0, theta_rout=theta_rout,
        vth0=sign * p["vth0"], vfb=sign * p["vth0"] - phi - k1 * sqrt_phi,
        ua=p["ua"] + p["ua1"] * delta_ratio,
        ub=p["ub"] + p["ub1"] * delta_ratio,
        uc=p["uc"] + p["uc1"] * delta_ratio,
        u0temp=p["u0"] * ratio ** p["ute"],
        vsattemp=p["vsat"] - p["at"] * delta_ratio,
        rds0=(p["rdsw"] + p["prt"] * delta_ratio) / weff_um ** p["wr"],
        ngate=np.where(p["ngate"] > 1.0e23, p["ngate"] * 1.0e-6, p["ngate"]),
    )
    return prep


# DC EVALUATION

def evaluate(prep, vgs, vds, vbs):
    """All intermediate quantities in ngspice's internal nmos convention."""
    sign = prep["sign"]
    vgs = sign * np.asarray(vgs, dtype=float)
    vds = sign * np.asarray(vds, dtype=float)
    vbs = sign * np.asarray(vbs, dtype=float)
    vgs, vds, vbs = np.broadcast_arrays(vgs, vds, vbs)

    # source and drain swap
    reverse = vds < 0.0
    mode = np.where(reverse, -1.0, 1.0)
    Vds = np.abs(vds)
    Vgs = np.where(reverse, vgs - vds, vgs)
    Vbs = np.where(reverse, vbs - vds, vbs)

    p = prep
    leff = p["leff"]
    weff = p["weff"]
    cox = p["cox"]
    tox = p["tox"]
    vtm = p["vtm"]
    phi = p["phi"]

    # effective body bias
    vbsc = p["vbsc"]
    T0 = Vbs - vbsc - 0.001
    T1 = np.sqrt(T0 * T0 - 0.004 * vbsc)
    Vbseff = np.maximum(vbsc + 0.5 * (T0 + T1), Vbs)

    forward = Vbseff > 0.0
    Phis = np.where(forward, phi * phi / (phi + Vbseff), phi - Vbseff)
    sqrtPhis = np.where(forward, p["phis3"] / (phi + 0.5 * Vbseff), np.sqrt(np.abs(phi - Vbseff)))
    Xdep = p["xdep0"] * sqrtPhis / p["sqrt_phi"]

    # threshold voltage
    sqrtXdep = np.sqrt(Xdep)
    V0 = p["vbi"] - phi

    def body_factor(dvt2):
        T0 = dvt2 * Vbseff
        return np.where(T0 >= -0.5, 1.0 + T0, (1.0 + 3.0 * T0) / (3.0 + 8.0 * T0))

    def theta(argument):
        T1 = np.where(argument > -EXP_THRESHOLD, np.exp(np.maximum(argument, -EXP_THRESHOLD)), MIN_EXP)
        return T1 * (1.0 + 2.0 * T1)

    lt1 = p["factor1"] * sqrtXdep * body_factor(p["dvt2"])
    ltw = p["factor1"] * sqrtXdep * body_factor(p["dvt2w"])
    Theta0 = theta(-0.5 * p["dvt1"] * leff / lt1)
    delta_short = p["dvt0"] * Theta0 * V0
    delta_narrow = p["dvt0w"] * theta(-0.5 * p["dvt1w"] * weff * leff / ltw) * V0

    temperature_shift = p["k1"] * (np.sqrt(1.0 + p["nlx"] / leff) - 1.0) * p["sqrt_phi"] \
        + (p["kt1"] + p["kt1l"] / leff + p["kt2"] * Vbseff) * p["delta_ratio"]
    narrow_width = p["tox"] * phi / (weff + p["w0"])

    T3 = p["eta0"] + p["etab"] * Vbseff
    T3 = np.where(T3 < 1.0e-4, (2.0e-4 - T3) / (3.0 - 2.0e4 * T3), T3)
    dibl_shift = T3 * p["theta0vb0"] * Vds

    Vth = p["vth0"] - p["k1"] * p["sqrt_phi"] + p["k1"] * sqrtPhis - p["k2"] * Vbseff \
        - delta_short - delta_narrow + (p["k3"] + p["k3b"] * Vbseff) * narrow_width \
        + temperature_shift - dibl_shift

    # subthreshold swing factor
    tmp4 = (p["nfactor"] * EPSSI / Xdep + (p["cdsc"] + p["cdscb"] * Vbseff + p["cdscd"] * Vds) * Theta0
            + p["cit"]) / cox
    n = np.where(tmp4 >= -0.5, 1.0 + tmp4, (1.0 + 3.0 * tmp4) / (3.0 + 8.0 * tmp4))

    # poly gate depletion
    Vgs_eff = Vgs
    ngate = p["ngate"]
    if np.any((ngate > 1.0e18) & (ngate < 1.0e25)):
        onset = p["vfb"] + phi
        active = (ngate > 1.0e18) & (ngate < 1.0e25) & (Vgs > onset)
        T1 = 1.0e6 * CHARGE * EPSSI * ngate / (cox * cox)
        T4 = np.sqrt(1.0 + 2.0 * np.maximum(Vgs - onset, 0.0) / T1)
        T2 = T1 * (T4 - 1.0)
        T7 = 1.12 - 0.5 * T2 * T2 / T1 - 0.05
        T5 = 1.12 - 0.5 * (T7 + np.sqrt(T7 * T7 + 0.224))
        Vgs_eff = np.where(active, Vgs - T5, Vgs)
    Vgst = Vgs_eff - Vth

    # effective gate overdrive
    T10 = 2.0 * n * vtm
    VgstNVt = Vgst / T10
    ExpArg = (2.0 * p["voff"] - Vgst) / T10
    strong = VgstNVt > EXP_THRESHOLD
    weak = ~strong & (ExpArg > EXP_THRESHOLD)
    scale = vtm * p["cdep0"] / cox
    blend = T10 * np.log1p(np.exp(np.minimum(VgstNVt, EXP_THRESHOLD))) \
        / (1.0 + T10 / scale * np.exp(np.minimum(ExpArg, EXP_THRESHOLD)))
    if np.any(weak):
        tail = scale * np.exp(np.minimum((Vgst - p["voff"]) / (n * vtm), 2.0 * EXP_THRESHOLD))
        blend = np.where(weak, tail, blend)
    Vgsteff = np.where(strong, Vgst, blend)

    # effective width and series resistance
    T9 = sqrtPhis - p["sqrt_phi"]
    Weff = weff - 2.0 * (p["dwg"] * Vgsteff + p["dwb"] * T9)
    Weff = np.where(Weff < 2.0e-8, 2.0e-8 * (4.0e-8 - Weff) / (6.0e-8 - 2.0 * Weff), Weff)
    T0 = p["prwg"] * Vgsteff + p["prwb"] * T9
    Rds = p["rds0"] * np.where(T0 >= -0.9, 1.0 + T0, (0.8 + T0) / (17.0 + 20.0 * T0))

    # bulk charge factor
    T1 = 0.5 * p["k1"] / sqrtPhis
    T5 = leff / (leff + 2.0 * np.sqrt(p["xj"] * Xdep))
    Abulk0 = 1.0 + T1 * (p["a0"] * T5 + p["b0"] / (weff + p["b1"]))
    Abulk = Abulk0 - T1 * p["ags"] * p["a0"] * T5 ** 3 * Vgsteff
    Abulk = np.where(Abulk < 0.1, (0.2 - Abulk) / (3.0 - 20.0 * Abulk), Abulk)
    T2 = p["keta"] * Vbseff
    Abulk = Abulk * np.where(T2 >= -0.9, 1.0 / (1.0 + T2), (17.0 + 20.0 * T2) / (0.8 + T2))

    # mobility
    mobmod = p["mobmod"]
    denominator = None
    for model in (1, 2, 3):
        chosen = mobmod == model
        if not np.any(chosen):
            continue
        if model == 1:
            field = (Vgsteff + 2.0 * Vth) / tox
            T5 = field * (p["ua"] + p["uc"] * Vbseff + p["ub"] * field)
        elif model == 2:
            field = Vgsteff / tox
            T5 = field * (p["ua"] + p["uc"] * Vbseff + p["ub"] * field)
        else:
            field = (Vgsteff + 2.0 * Vth) / tox
            T5 = field * (p["ua"] + p["ub"] * field) * (1.0 + p["uc"] * Vbseff)
        denominator = T5 if denominator is None else np.where(chosen, T5, denominator)
    Denomi = np.where(denominator >= -0.8, 1.0 + denominator,
                      (0.6 + denominator) / (7.0 + 10.0 * denominator))
    ueff = p["u0temp"] / Denomi

    # saturation voltage
    vsat = p["vsattemp"]
    WVCoxRds = Weff * vsat * cox * Rds
    EsatL = 2.0 * vsat / ueff * leff

    a1 = p["a1"]
    a2 = p["a2"]
    T0 = 1.0 - a2
    T1 = T0 - a1 * Vgsteff - 0.0001
    positive = a2 + T0 - 0.5 * (T1 + np.sqrt(T1 * T1 + 0.0004 * T0))
    T1 = a2 + a1 * Vgsteff - 0.0001
    negative = 0.5 * (T1 + np.sqrt(np.abs(T1 * T1 + 0.0004 * a2)))
    Lambda = np.where(a1 == 0.0, a2, np.where(a1 > 0.0, positive, negative))

    Vgst2Vtm = Vgsteff + 2.0 * vtm
    simple = (Rds == 0.0) & (Lambda == 1.0)
    Vdsat_simple = EsatL * Vgst2Vtm / (Abulk * EsatL + Vgst2Vtm)
    if np.all(simple):
        Vdsat = Vdsat_simple
    else:
        T9 = Abulk * WVCoxRds
        T0 = 2.0 * Abulk * (T9 - 1.0 + 1.0 / Lambda)
        T1 = Vgst2Vtm * (2.0 / Lambda - 1.0) + Abulk * EsatL + 3.0 * Vgst2Vtm * T9
        T2 = Vgst2Vtm * (EsatL + 2.0 * Vgst2Vtm * WVCoxRds)
        T3 = np.sqrt(np.abs(T1 * T1 - 2.0 * T0 * T2))
        T0 = np.where(simple, 1.0, T0)
        Vdsat = np.where(simple, Vdsat_simple, (T1 - T3) / T0)

    # effective drain voltage
    delta = p["delta"]
    T1 = Vdsat - Vds - delta
    Vdseff = Vdsat - 0.5 * (T1 + np.sqrt(T1 * T1 + 4.0 * delta * Vdsat))
    Vdseff = np.where(Vds == 0.0, 0.0, np.minimum(Vdseff, Vds))
    diffVds = Vds - Vdseff

    # output resistance
    tmp4 = 1.0 - 0.5 * Abulk * Vdsat / Vgst2Vtm
    Vasat = (EsatL + Vdsat + 2.0 * WVCoxRds * Vgsteff * tmp4) / (2.0 / Lambda - 1.0 + WVCoxRds * Abulk)

    pclm = p["pclm"]
    litl = p["litl"]
    clm_on = (pclm > 0.0) & (diffVds > 1.0e-10)
    safe_pclm = np.where(pclm > 0.0, pclm, 1.0)
    VACLM = np.where(clm_on, leff * (Abulk + Vgsteff / EsatL) / (safe_pclm * Abulk * litl) * diffVds,
                     MAX_EXP)

    theta_rout = p["theta_rout"]
    T8 = Abulk * Vdsat
    VADIBL = (Vgst2Vtm - Vgst2Vtm * T8 / (Vgst2Vtm + T8)) / np.where(theta_rout > 0.0, theta_rout, 1.0)
    T7 = p["pdiblcb"] * Vbseff
    VADIBL = VADIBL * np.where(T7 >= -0.9, 1.0 / (1.0 + T7), (17.0 + 20.0 * T7) / (0.8 + T7))
    VADIBL = np.where(theta_rout > 0.0, VADIBL, MAX_EXP)

    T9 = p["pvag"] / EsatL * Vgsteff
    T0 = np.where(T9 > -0.9, 1.0 + T9, (0.8 + T9) / (17.0 + 20.0 * T9))
    Va = Vasat + T0 * VACLM * VADIBL / (VACLM + VADIBL)

    pscbe1 = p["pscbe1"]
    pscbe2 = p["pscbe2"]
    safe_pscbe2 = np.where(pscbe2 > 0.0, pscbe2, 1.0)
    scbe_on = diffVds > pscbe1 * litl / EXP_THRESHOLD
    exponent = pscbe1 * litl / np.where(scbe_on, diffVds, 1.0)
    VASCBE = np.where(scbe_on, leff * np.exp(np.minimum(exponent, EXP_THRESHOLD)), MAX_EXP * leff) / safe_pscbe2
    VASCBE = np.where(pscbe2 > 0.0, VASCBE, MAX_EXP)

    # drain current
    beta = ueff * cox * Weff / leff
    fgche1 = Vgsteff * (1.0 - 0.5 * Abulk * Vdseff / Vgst2Vtm)
    fgche2 = 1.0 + Vdseff / EsatL
    gche = beta * fgche1 / fgche2
    Idl = gche * Vdseff / (1.0 + gche * Rds)
    Ids = Idl * (1.0 + diffVds / Va) * (1.0 + diffVds / VASCBE)

    return dict(
        mode=mode, Vds=Vds, Vgs=Vgs, Vbs=Vbs, Vbseff=Vbseff, Vth=Vth, n=n, Vgsteff=Vgsteff,
        Weff=Weff, Rds=Rds, Abulk=Abulk, ueff=ueff, EsatL=EsatL, Lambda=Lambda, Vdsat=Vdsat,
        Vdseff=Vdseff, Vasat=Vasat, VACLM=VACLM, VADIBL=VADIBL, Va=Va, VASCBE=VASCBE, Ids=Ids,
        Id=sign * mode * Ids,
    )


def intermediates(params, polarity, w, l, vgs, vds, vbs, temp):
    return evaluate(prepare(params, polarity, w, l, temp), vgs, vds, vbs)


def channel_current(params, polarity, w, l, vgs, vds, vbs, temp):
    """Channel current into the drain in A, as ngspice reports @m[id]."""
    current = intermediates(params, polarity, w, l, vgs, vds, vbs, temp)["Id"]
    if not np.all(np.isfinite(current)):
        raise BiasError("BSIM3 evaluation gave a non-finite drain current")
    return current
