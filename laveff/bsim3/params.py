from collections import OrderedDict
from dataclasses import dataclass


@dataclass(frozen=True)
class Parameter:
    name: str
    unit: str
    default: float
    group: str
    low: float
    high: float
    note: str = ""


# Defaults follow ngspice's BSIM3 model code for an nmos card. Ranges are wide
# on purpose, because they only exist to refuse a value given in the wrong unit.
_TABLE = [
    # GENERAL
    ("tox", "m", 1.5e-8, "general", 5e-10, 1e-7),
    ("xj", "m", 1.5e-7, "general", 1e-9, 1e-5),
    ("nch", "cm^-3", 1.7e17, "general", 1e14, 1e20),
    ("nsub", "cm^-3", 6.0e16, "general", 1e13, 1e20, "ignored because k1 and k2 are given"),
    ("ngate", "cm^-3", 0.0, "general", 0.0, 1e23, "poly depletion is active only above 1e18"),
    ("lint", "m", 0.0, "general", -1e-6, 1e-6),
    ("ll", "m^lln", 0.0, "general", -1.0, 1.0),
    ("lln", "", 1.0, "general", -5.0, 5.0),
    ("lw", "m^lwn", 0.0, "general", -1.0, 1.0),
    ("lwn", "", 1.0, "general", -5.0, 5.0),
    ("lwl", "m^(lln+lwn)", 0.0, "general", -1.0, 1.0),
    ("wint", "m", 0.0, "general", -1e-6, 1e-6),
    ("wl", "m^wln", 0.0, "general", -1.0, 1.0),
    ("wln", "", 1.0, "general", -5.0, 5.0),
    ("ww", "m^wwn", 0.0, "general", -1.0, 1.0),
    ("wwn", "", 1.0, "general", -5.0, 5.0),
    ("wwl", "m^(wln+wwn)", 0.0, "general", -1.0, 1.0),
    ("dwg", "m/V", 0.0, "general", -1e-6, 1e-6),
    ("dwb", "m/V^0.5", 0.0, "general", -1e-6, 1e-6),
    ("rdsw", "ohm um^wr", 0.0, "general", 0.0, 1e5),
    ("prwb", "V^-0.5", 0.0, "general", -10.0, 10.0),
    ("prwg", "V^-1", 0.0, "general", -10.0, 10.0),
    ("wr", "", 1.0, "general", 0.0, 3.0),
    ("a0", "", 1.0, "general", -10.0, 50.0),
    ("ags", "V^-1", 0.0, "general", -10.0, 50.0),
    ("b0", "m", 0.0, "general", -1e-5, 1e-5),
    ("b1", "m", 0.0, "general", -1e-5, 1e-5),
    ("keta", "V^-1", -0.047, "general", -1.0, 1.0),
    ("a1", "V^-1", 0.0, "general", -10.0, 10.0),
    ("a2", "", 1.0, "general", 0.01, 2.0),
    ("delta", "V", 0.01, "general", 1e-5, 0.5),
    ("mobmod", "", 1, "general", 1, 3),
    # THRESHOLD
    ("vth0", "V", 0.7, "threshold", -3.0, 3.0),
    ("k1", "V^0.5", 0.53, "threshold", -2.0, 5.0),
    ("k2", "", -0.0186, "threshold", -2.0, 2.0),
    ("k3", "", 80.0, "threshold", -1e3, 1e3),
    ("k3b", "V^-1", 0.0, "threshold", -1e3, 1e3),
    ("w0", "m", 2.5e-6, "threshold", -1e-5, 1e-4),
    ("nlx", "m", 1.74e-7, "threshold", -1e-6, 1e-5),
    ("dvt0", "", 2.2, "threshold", -10.0, 100.0),
    ("dvt1", "", 0.53, "threshold", 0.0, 10.0),
    ("dvt2", "V^-1", -0.032, "threshold", -2.0, 2.0),
    ("dvt0w", "m^-1", 0.0, "threshold", -1e3, 1e3),
    ("dvt1w", "m^-1", 5.3e6, "threshold", 0.0, 1e9),
    ("dvt2w", "V^-1", -0.032, "threshold", -2.0, 2.0),
    ("vbm", "V", -3.0, "threshold", -30.0, 0.0, "only limits vbsc, because k1 and k2 are given"),
    ("eta0", "", 0.08, "threshold", -1.0, 5.0),
    ("etab", "V^-1", -0.07, "threshold", -5.0, 5.0),
    ("dsub", "", 0.56, "threshold", 0.0, 10.0),
    # MOBILITY
    ("u0", "m^2/Vs", 0.067, "mobility", 1e-4, 0.2),
    ("ua", "m/V", 2.25e-9, "mobility", -1e-7, 1e-7),
    ("ub", "(m/V)^2", 5.87e-19, "mobility", -1e-15, 1e-15),
    ("uc", "m/V^2", -4.65e-11, "mobility", -1e-8, 1e-8, "1/V for mobmod 3"),
    ("vsat", "m/s", 8.0e4, "mobility", 1e3, 1e6),
    # SUBTHRESHOLD
    ("voff", "V", -0.08, "subthreshold", -2.0, 1.0),
    ("nfactor", "", 1.0, "subthreshold", -5.0, 20.0),
    ("cit", "F/m^2", 0.0, "subthreshold", -1e-1, 1e-1),
    ("cdsc", "F/m^2", 2.4e-4, "subthreshold", -1e-1, 1e-1),
    ("cdscb", "F/(V m^2)", 0.0, "subthreshold", -1e-1, 1e-1),
    ("cdscd", "F/(V m^2)", 0.0, "subthreshold", -1e-1, 1e-1),
    # ROUT
    ("pclm", "", 1.3, "rout", 0.0, 50.0),
    ("pdiblc1", "", 0.39, "rout", 0.0, 10.0),
    ("pdiblc2", "", 0.0086, "rout", 0.0, 10.0),
    ("pdiblcb", "V^-1", 0.0, "rout", -10.0, 10.0),
    ("drout", "", 0.56, "rout", 0.0, 10.0),
    ("pscbe1", "V/m", 4.24e8, "rout", 0.0, 1e11),
    ("pscbe2", "m/V", 1.0e-5, "rout", 0.0, 1e-2),
    ("pvag", "", 0.0, "rout", -10.0, 100.0),
    # TEMPERATURE
    ("tnom", "C", 27.0, "temperature", -100.0, 250.0),
    ("kt1", "V", -0.11, "temperature", -2.0, 2.0),
    ("kt1l", "V m", 0.0, "temperature", -1e-6, 1e-6),
    ("kt2", "", 0.022, "temperature", -1.0, 1.0),
    ("ute", "", -1.5, "temperature", -5.0, 5.0),
    ("ua1", "m/V", 4.31e-9, "temperature", -1e-7, 1e-7),
    ("ub1", "(m/V)^2", -7.61e-18, "temperature", -1e-14, 1e-14),
    ("uc1", "m/V^2", -5.6e-11, "temperature", -1e-8, 1e-8, "1/V for mobmod 3"),
    ("at", "m/s", 3.3e4, "temperature", -1e6, 1e6),
    ("prt", "ohm um", 0.0, "temperature", -1e5, 1e5),
]

PARAMETERS = OrderedDict((row[0], Parameter(*row)) for row in _TABLE)

# Not in the table, so ngspice derives them exactly as the evaluator does:
# vfb from vth0, k1 and phi, toxm equal to tox, dlc and dwc equal to lint and wint.
# xt, vbx, gamma1 and gamma2 are never read, because k1 and k2 are given.
ASSUMED = ("vfb", "toxm", "dlc", "dwc", "xt", "vbx", "gamma1", "gamma2")

# uc and uc1 are in 1/V and 1/(V K) scaled terms for mobmod 3, so their range changes with it
MOBMOD3_RANGES = {"uc": (-1.0, 1.0), "uc1": (-1.0, 1.0)}

_PMOS = {"vth0": -0.7, "u0": 0.025}


def defaults(polarity):
    if polarity not in ("n", "p"):
        raise ValueError(f"polarity must be 'n' or 'p', not {polarity!r}")
    values = {name: entry.default for name, entry in PARAMETERS.items()}
    if polarity == "p":
        values.update(_PMOS)
    return values
