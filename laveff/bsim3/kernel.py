import numpy as np
from numba import njit

from . import model
from .model import CHARGE, EPSOX, EPSSI, EXP_THRESHOLD, KBOQ, KELVIN, MAX_EXP, MIN_EXP
from .params import MOBMOD3_RANGES, PARAMETERS

# COLUMNS
# numba's cache is keyed on this file alone, so the column order is spelled out here and
# checked against the parameter table at import, rather than taken from it.
COLUMNS = (
    "tox", "xj", "nch", "nsub", "ngate", "lint", "ll", "lln", "lw", "lwn", "lwl", "wint", "wl", "wln",
    "ww", "wwn", "wwl", "dwg", "dwb", "rdsw", "prwb", "prwg", "wr", "a0", "ags", "b0", "b1", "keta",
    "a1", "a2", "delta", "mobmod", "vth0", "k1", "k2", "k3", "k3b", "w0", "nlx", "dvt0", "dvt1",
    "dvt2", "dvt0w", "dvt1w", "dvt2w", "vbm", "eta0", "etab", "dsub", "u0", "ua", "ub", "uc", "vsat",
    "voff", "nfactor", "cit", "cdsc", "cdscb", "cdscd", "pclm", "pdiblc1", "pdiblc2", "pdiblcb",
    "drout", "pscbe1", "pscbe2", "pvag", "tnom", "kt1", "kt1l", "kt2", "ute", "ua1", "ub1", "uc1",
    "at", "prt",
)
(TOX, XJ, NCH, NSUB, NGATE, LINT, LL, LLN, LW, LWN, LWL, WINT, WL, WLN,
 WW, WWN, WWL, DWG, DWB, RDSW, PRWB, PRWG, WR, A0, AGS, B0, B1, KETA,
 A1, A2, DELTA, MOBMOD, VTH0, K1, K2, K3, K3B, W0, NLX, DVT0, DVT1,
 DVT2, DVT0W, DVT1W, DVT2W, VBM, ETA0, ETAB, DSUB, U0, UA, UB, UC, VSAT,
 VOFF, NFACTOR, CIT, CDSC, CDSCB, CDSCD, PCLM, PDIBLC1, PDIBLC2, PDIBLCB,
 DROUT, PSCBE1, PSCBE2, PVAG, TNOM, KT1, KT1L, KT2, UTE, UA1, UB1, UC1,
 AT, PRT) = range(len(COLUMNS))

if COLUMNS != tuple(PARAMETERS):
    raise ImportError("laveff.bsim3.kernel: COLUMNS no longer follow the parameter table")

LOW = np.array([entry.low for entry in PARAMETERS.values()])
HIGH = np.array([entry.high for entry in PARAMETERS.values()])
LOW_MOBMOD3, HIGH_MOBMOD3 = LOW.copy(), HIGH.copy()
for _name, (_low, _high) in MOBMOD3_RANGES.items():
    LOW_MOBMOD3[COLUMNS.index(_name)] = _low
    HIGH_MOBMOD3[COLUMNS.index(_name)] = _high

# kernel status
GOOD = 0
SHORT = 1    # Leff or Weff not positive
PHI = 2      # nch gives phi <= 0


# SCALAR HELPERS
# np.maximum and np.minimum pass a NaN on, where Python's max and min may drop it.

@njit(cache=True, error_model="numpy")
def _maximum(a, b):
    if a >= b or a != a:
        return a
    return b


@njit(cache=True, error_model="numpy")
def _minimum(a, b):
    if a <= b or a != a:
        return a
    return b


@njit(cache=True, error_model="numpy")
def _body_factor(dvt2, vbseff):
    t0 = dvt2 * vbseff
    if t0 >= -0.5:
        return 1.0 + t0
    return (1.0 + 3.0 * t0) / (3.0 + 8.0 * t0)


@njit(cache=True, error_model="numpy")
def _theta(argument):
    if argument > -EXP_THRESHOLD:
        t1 = np.exp(_maximum(argument, -EXP_THRESHOLD))
    else:
        t1 = MIN_EXP
    return t1 * (1.0 + 2.0 * t1)


@njit(cache=True, error_model="numpy")
def _limited(t, floor, a, b, c, d):
    """1 + t at or above floor, (a + b t) / (c + d t) below it."""
    if t >= floor:
        return 1.0 + t
    return (a + b * t) / (c + d * t)


# KERNEL
# Each line repeats model.prepare and model.evaluate operation for operation and in the
# same order, so that both give the same rounding. Edit the two together.

@njit(cache=True, error_model="numpy")
def evaluate_table(table, sign, w, l, temp, vgs, vds, vbs, out):
    members = table.shape[0]
    points = vgs.shape[0]
    for member in range(members):
        p = table[member]
        tox = p[TOX]

        # effective geometry
        length_term = l ** p[LLN]
        width_term = w ** p[LWN]
        dl = p[LINT] + p[LL] / length_term + p[LW] / width_term + p[LWL] / (length_term * width_term)
        length_term = l ** p[WLN]
        width_term = w ** p[WWN]
        dw = p[WINT] + p[WL] / length_term + p[WW] / width_term + p[WWL] / (length_term * width_term)
        leff = l - 2.0 * dl
        weff = w - 2.0 * dw
        if not (leff > 0.0 and weff > 0.0):
            return SHORT

        # temperature
        kelvin = temp + KELVIN
        tnom = p[TNOM] + KELVIN
        ratio = kelvin / tnom
        delta_ratio = ratio - 1.0
        vtm0 = KBOQ * tnom
        gap0 = 1.16 - 7.02e-4 * tnom * tnom / (tnom + 1108.0)
        intrinsic = 1.45e10 * (tnom / 300.15) * np.sqrt(tnom / 300.15) * np.exp(21.5565981 - gap0 / (2.0 * vtm0))

        cox = EPSOX / tox
        factor1 = np.sqrt(EPSSI / EPSOX * tox)
        nch = p[NCH]
        phi = 2.0 * vtm0 * np.log(nch / intrinsic)
        if not phi > 0.0:
            return PHI
        sqrt_phi = np.sqrt(phi)
        phis3 = sqrt_phi * phi
        xdep0 = np.sqrt(2.0 * EPSSI / (CHARGE * nch * 1.0e6)) * sqrt_phi
        vbi = vtm0 * np.log(1.0e20 * nch / (intrinsic * intrinsic))
        cdep0 = np.sqrt(CHARGE * EPSSI * nch * 1.0e6 / 2.0 / phi)

        # body effect limit
        k1 = p[K1]
        k2 = p[K2]
        safe_k2 = k2 if k2 < 0.0 else -1.0
        t0 = 0.5 * k1 / safe_k2
        vbsc = _minimum(_maximum(0.9 * (phi - t0 * t0), -30.0), -3.0)
        if not k2 < 0.0:
            vbsc = -30.0
        vbsc = _minimum(vbsc, p[VBM])

        # short channel factors
        root = np.sqrt(EPSSI / EPSOX * tox * xdep0)
        decay = np.exp(-0.5 * p[DSUB] * leff / root)
        theta0vb0 = decay + 2.0 * decay * decay
        decay = np.exp(-0.5 * p[DROUT] * leff / root)
        theta_rout = p[PDIBLC1] * (decay + 2.0 * decay * decay) + p[PDIBLC2]

        weff_um = weff * 1.0e6
        vtm = KBOQ * kelvin
        litl = np.sqrt(3.0 * p[XJ] * tox)
        vth0 = sign * p[VTH0]
        vfb = sign * p[VTH0] - phi - k1 * sqrt_phi
        ua = p[UA] + p[UA1] * delta_ratio
        ub = p[UB] + p[UB1] * delta_ratio
        uc = p[UC] + p[UC1] * delta_ratio
        u0temp = p[U0] * ratio ** p[UTE]
        vsat = p[VSAT] - p[AT] * delta_ratio
        rds0 = (p[RDSW] + p[PRT] * delta_ratio) / weff_um ** p[WR]
        ngate = p[NGATE] * 1.0e-6 if p[NGATE] > 1.0e23 else p[NGATE]
        depletion = ngate > 1.0e18 and ngate < 1.0e25
        mobmod = p[MOBMOD]

        # bias independent parts of the point loop
        V0 = vbi - phi
        k1_shift = k1 * (np.sqrt(1.0 + p[NLX] / leff) - 1.0) * sqrt_phi
        narrow_width = tox * phi / (weff + p[W0])
        scale = vtm * cdep0 / cox
        pclm = p[PCLM]
        safe_pclm = pclm if pclm > 0.0 else 1.0
        pscbe1 = p[PSCBE1]
        pscbe2 = p[PSCBE2]
        safe_pscbe2 = pscbe2 if pscbe2 > 0.0 else 1.0
        a1 = p[A1]
        a2 = p[A2]
        delta = p[DELTA]

        # Terms that depend on Vbs alone are kept from the point before while Vbs repeats,
        # which it does along every sweep curve. They are the same operations either way.
        last_vbs = np.nan
        Theta0 = vth_body = dibl_body = swing_body = cdsc_body = width_body = rds_body = 0.0
        Abulk0 = ags_body = keta_factor = mobility_body = dibl_factor = 0.0

        for point in range(points):
            vgs_n = sign * vgs[point]
            vds_n = sign * vds[point]
            vbs_n = sign * vbs[point]

            # source and drain swap
            if vds_n < 0.0:
                mode = -1.0
                Vgs = vgs_n - vds_n
                Vbs = vbs_n - vds_n
            else:
                mode = 1.0
                Vgs = vgs_n
                Vbs = vbs_n
            Vds = np.abs(vds_n)

            if Vbs != last_vbs:
                last_vbs = Vbs

                # effective body bias
                t0 = Vbs - vbsc - 0.001
                t1 = np.sqrt(t0 * t0 - 0.004 * vbsc)
                Vbseff = _maximum(vbsc + 0.5 * (t0 + t1), Vbs)
                if Vbseff > 0.0:
                    sqrtPhis = phis3 / (phi + 0.5 * Vbseff)
                else:
                    sqrtPhis = np.sqrt(np.abs(phi - Vbseff))
                Xdep = xdep0 * sqrtPhis / sqrt_phi

                # threshold voltage less its DIBL term
                sqrtXdep = np.sqrt(Xdep)
                lt1 = factor1 * sqrtXdep * _body_factor(p[DVT2], Vbseff)
                ltw = factor1 * sqrtXdep * _body_factor(p[DVT2W], Vbseff)
                Theta0 = _theta(-0.5 * p[DVT1] * leff / lt1)
                delta_short = p[DVT0] * Theta0 * V0
                delta_narrow = p[DVT0W] * _theta(-0.5 * p[DVT1W] * weff * leff / ltw) * V0
                temperature_shift = k1_shift + (p[KT1] + p[KT1L] / leff + p[KT2] * Vbseff) * delta_ratio
                t3 = p[ETA0] + p[ETAB] * Vbseff
                if t3 < 1.0e-4:
                    t3 = (2.0e-4 - t3) / (3.0 - 2.0e4 * t3)
                dibl_body = t3 * theta0vb0
                vth_body = vth0 - k1 * sqrt_phi + k1 * sqrtPhis - k2 * Vbseff \
                    - delta_short - delta_narrow + (p[K3] + p[K3B] * Vbseff) * narrow_width \
                    + temperature_shift

                # swing, width, resistance, bulk charge, mobility and DIBL terms
                swing_body = p[NFACTOR] * EPSSI / Xdep
                cdsc_body = p[CDSC] + p[CDSCB] * Vbseff
                t9 = sqrtPhis - sqrt_phi
                width_body = p[DWB] * t9
                rds_body = p[PRWB] * t9
                t1_bulk = 0.5 * k1 / sqrtPhis
                t5 = leff / (leff + 2.0 * np.sqrt(p[XJ] * Xdep))
                Abulk0 = 1.0 + t1_bulk * (p[A0] * t5 + p[B0] / (weff + p[B1]))
                ags_body = t1_bulk * p[AGS] * p[A0] * np.power(t5, 3.0)
                t2 = p[KETA] * Vbseff
                if t2 >= -0.9:
                    keta_factor = 1.0 / (1.0 + t2)
                else:
                    keta_factor = (17.0 + 20.0 * t2) / (0.8 + t2)
                if mobmod == 3.0:
                    mobility_body = 1.0 + uc * Vbseff
                else:
                    mobility_body = ua + uc * Vbseff
                t7 = p[PDIBLCB] * Vbseff
                if t7 >= -0.9:
                    dibl_factor = 1.0 / (1.0 + t7)
                else:
                    dibl_factor = (17.0 + 20.0 * t7) / (0.8 + t7)

            Vth = vth_body - dibl_body * Vds

            # subthreshold swing factor
            tmp4 = (swing_body + (cdsc_body + p[CDSCD] * Vds) * Theta0 + p[CIT]) / cox
            n = _limited(tmp4, -0.5, 1.0, 3.0, 3.0, 8.0)

            # poly gate depletion
            Vgs_eff = Vgs
            if depletion and Vgs > vfb + phi:
                t1 = 1.0e6 * CHARGE * EPSSI * ngate / (cox * cox)
                t4 = np.sqrt(1.0 + 2.0 * _maximum(Vgs - (vfb + phi), 0.0) / t1)
                t2 = t1 * (t4 - 1.0)
                t7 = 1.12 - 0.5 * t2 * t2 / t1 - 0.05
                t5 = 1.12 - 0.5 * (t7 + np.sqrt(t7 * t7 + 0.224))
                Vgs_eff = Vgs - t5
            Vgst = Vgs_eff - Vth

            # effective gate overdrive
            t10 = 2.0 * n * vtm
            VgstNVt = Vgst / t10
            ExpArg = (2.0 * p[VOFF] - Vgst) / t10
            if VgstNVt > EXP_THRESHOLD:
                Vgsteff = Vgst
            elif ExpArg > EXP_THRESHOLD:
                Vgsteff = scale * np.exp(_minimum((Vgst - p[VOFF]) / (n * vtm), 2.0 * EXP_THRESHOLD))
            else:
                Vgsteff = t10 * np.log1p(np.exp(_minimum(VgstNVt, EXP_THRESHOLD))) \
                    / (1.0 + t10 / scale * np.exp(_minimum(ExpArg, EXP_THRESHOLD)))

            # effective width and series resistance
            Weff = weff - 2.0 * (p[DWG] * Vgsteff + width_body)
            if Weff < 2.0e-8:
                Weff = 2.0e-8 * (4.0e-8 - Weff) / (6.0e-8 - 2.0 * Weff)
            t0 = p[PRWG] * Vgsteff + rds_body
            Rds = rds0 * _limited(t0, -0.9, 0.8, 1.0, 17.0, 20.0)

            # bulk charge factor
            Abulk = Abulk0 - ags_body * Vgsteff
            if Abulk < 0.1:
                Abulk = (0.2 - Abulk) / (3.0 - 20.0 * Abulk)
            Abulk = Abulk * keta_factor

            # mobility
            if mobmod == 1.0:
                field = (Vgsteff + 2.0 * Vth) / tox
                t5 = field * (mobility_body + ub * field)
            elif mobmod == 2.0:
                field = Vgsteff / tox
                t5 = field * (mobility_body + ub * field)
            else:
                field = (Vgsteff + 2.0 * Vth) / tox
                t5 = field * (ua + ub * field) * mobility_body
            if t5 >= -0.8:
                Denomi = 1.0 + t5
            else:
                Denomi = (0.6 + t5) / (7.0 + 10.0 * t5)
            ueff = u0temp / Denomi

            # saturation voltage
            WVCoxRds = Weff * vsat * cox * Rds
            EsatL = 2.0 * vsat / ueff * leff
            if a1 == 0.0:
                Lambda = a2
            elif a1 > 0.0:
                t0 = 1.0 - a2
                t1 = t0 - a1 * Vgsteff - 0.0001
                Lambda = a2 + t0 - 0.5 * (t1 + np.sqrt(t1 * t1 + 0.0004 * t0))
            else:
                t1 = a2 + a1 * Vgsteff - 0.0001
                Lambda = 0.5 * (t1 + np.sqrt(np.abs(t1 * t1 + 0.0004 * a2)))

            Vgst2Vtm = Vgsteff + 2.0 * vtm
            if Rds == 0.0 and Lambda == 1.0:
                Vdsat = EsatL * Vgst2Vtm / (Abulk * EsatL + Vgst2Vtm)
            else:
                t9 = Abulk * WVCoxRds
                t0 = 2.0 * Abulk * (t9 - 1.0 + 1.0 / Lambda)
                t1 = Vgst2Vtm * (2.0 / Lambda - 1.0) + Abulk * EsatL + 3.0 * Vgst2Vtm * t9
                t2 = Vgst2Vtm * (EsatL + 2.0 * Vgst2Vtm * WVCoxRds)
                t3 = np.sqrt(np.abs(t1 * t1 - 2.0 * t0 * t2))
                Vdsat = (t1 - t3) / t0

            # effective drain voltage
            t1 = Vdsat - Vds - delta
            Vdseff = Vdsat - 0.5 * (t1 + np.sqrt(t1 * t1 + 4.0 * delta * Vdsat))
            if Vds == 0.0:
                Vdseff = 0.0
            else:
                Vdseff = _minimum(Vdseff, Vds)
            diffVds = Vds - Vdseff

            # output resistance
            tmp4 = 1.0 - 0.5 * Abulk * Vdsat / Vgst2Vtm
            Vasat = (EsatL + Vdsat + 2.0 * WVCoxRds * Vgsteff * tmp4) / (2.0 / Lambda - 1.0 + WVCoxRds * Abulk)

            if pclm > 0.0 and diffVds > 1.0e-10:
                VACLM = leff * (Abulk + Vgsteff / EsatL) / (safe_pclm * Abulk * litl) * diffVds
            else:
                VACLM = MAX_EXP

            if theta_rout > 0.0:
                t8 = Abulk * Vdsat
                VADIBL = (Vgst2Vtm - Vgst2Vtm * t8 / (Vgst2Vtm + t8)) / theta_rout * dibl_factor
            else:
                VADIBL = MAX_EXP

            t9 = p[PVAG] / EsatL * Vgsteff
            if t9 > -0.9:
                t0 = 1.0 + t9
            else:
                t0 = (0.8 + t9) / (17.0 + 20.0 * t9)
            Va = Vasat + t0 * VACLM * VADIBL / (VACLM + VADIBL)

            if pscbe2 > 0.0:
                if diffVds > pscbe1 * litl / EXP_THRESHOLD:
                    VASCBE = leff * np.exp(_minimum(pscbe1 * litl / diffVds, EXP_THRESHOLD)) / safe_pscbe2
                else:
                    VASCBE = MAX_EXP * leff / safe_pscbe2
            else:
                VASCBE = MAX_EXP

            # drain current
            beta = ueff * cox * Weff / leff
            fgche1 = Vgsteff * (1.0 - 0.5 * Abulk * Vdseff / Vgst2Vtm)
            fgche2 = 1.0 + Vdseff / EsatL
            gche = beta * fgche1 / fgche2
            Idl = gche * Vdseff / (1.0 + gche * Rds)
            Ids = Idl * (1.0 + diffVds / Va) * (1.0 + diffVds / VASCBE)
            out[member, point] = sign * mode * Ids
    return GOOD


# CHECKED CALLS

def valid(table):
    """True when every row passes model.prepare's parameter checks."""
    if not np.all(np.isfinite(table)):
        return False
    mobmod = table[:, MOBMOD]
    if np.any(mobmod != np.round(mobmod)) or np.any((mobmod < 1) | (mobmod > 3)):
        return False
    third = (mobmod == 3)[:, None]
    low = np.where(third, LOW_MOBMOD3, LOW)
    high = np.where(third, HIGH_MOBMOD3, HIGH)
    return not np.any((table < low) | (table > high))


def table_of(params):
    """(table, population) of a parameter dict, or None where model.prepare must judge it."""
    if len(params) != len(COLUMNS) or any(name not in params for name in COLUMNS):
        return None
    try:
        columns = [np.asarray(params[name], dtype=float) for name in COLUMNS]
    except (TypeError, ValueError):
        return None
    sizes = {column.shape[0] for column in columns if column.ndim == 1}
    if any(column.ndim > 1 for column in columns) or len(sizes) > 1:
        return None
    population = sizes.pop() if sizes else None
    rows = 1 if population is None else population
    table = np.empty((rows, len(COLUMNS)))
    for index, column in enumerate(columns):
        table[:, index] = column
    return table, population


def _scalar(value):
    try:
        return float(value)
    except (TypeError, ValueError):
        return None


def table_current(table, population, polarity, w, l, vgs, vds, vbs, temp):
    """model.evaluate(...)["Id"] of a parameter table, in the same shape.

    Whatever the kernel does not take (a bad polarity, parameter, geometry or temperature,
    or 2-D biases of a population) goes to model.prepare and model.evaluate instead, so
    every error is theirs."""
    vgs, vds, vbs = np.broadcast_arrays(*(np.asarray(item, dtype=float) for item in (vgs, vds, vbs)))
    width, length, celsius = _scalar(w), _scalar(l), _scalar(temp)
    simple = (polarity in ("n", "p") and None not in (width, length, celsius)
              and width > 0 and length > 0 and -273.0 < celsius < 1000.0
              and (population is None or vgs.ndim == 1) and table.shape[0] > 0 and valid(table))
    if simple:
        sign = 1.0 if polarity == "n" else -1.0
        out = np.empty((table.shape[0], vgs.size))
        # writeable C arrays only, because numba compiles once more for every other layout
        flat = [np.require(item, float, "CW").ravel() for item in (vgs, vds, vbs)]
        status = evaluate_table(np.require(table, float, "CW"), sign, width, length, celsius, *flat, out)
        if status == GOOD:
            return out if population is not None else out.reshape(vgs.shape)
    params = {name: (table[:, index] if population is not None else table[0, index])
              for index, name in enumerate(COLUMNS)}
    return model.evaluate(model.prepare(params, polarity, w, l, temp), vgs, vds, vbs)["Id"]


def drain_current(params, polarity, w, l, vgs, vds, vbs, temp):
    """model.evaluate(model.prepare(params, ...), ...)["Id"], compiled."""
    found = table_of(params)
    if found is None:
        return model.evaluate(model.prepare(params, polarity, w, l, temp), vgs, vds, vbs)["Id"]
    return table_current(*found, polarity, w, l, vgs, vds, vbs, temp)


def channel_current(params, polarity, w, l, vgs, vds, vbs, temp):
    """model.channel_current, compiled."""
    current = drain_current(params, polarity, w, l, vgs, vds, vbs, temp)
    if not np.all(np.isfinite(current)):
        raise model.BiasError("BSIM3 evaluation gave a non-finite drain current")
    return current
