import numpy as np

from laveff.bsim3 import model, params

# ngspice warns below these, and a card deck fails on a warning
VSAT_FLOOR = 1.0e3  # m/s
RDS_FLOOR = 1.0e-3  # ohm, for an Rds that is not zero


def rdsw_floor(card, polarity, geometry):
    """Least rdsw, other than zero, whose Rds at the card's tnom is not under RDS_FLOOR."""
    width, length = (size * 1e-6 for size in geometry)
    prep = model.prepare(card, polarity, width, length, card["tnom"])
    return RDS_FLOOR * float(np.ravel(prep["weff"])[0] * 1e6) ** card["wr"]


def zero_small_rdsw(card, polarity, geometry):
    """A fit's rdsw under rdsw_floor written as 0, its value otherwise. ngspice warns on such an
    Rds and a card deck fails on a warning, while the current changes by far less than 1e-6."""
    card = {**params.defaults(polarity), **card}
    if 0 < card["rdsw"] < rdsw_floor(card, polarity, geometry):
        return 0.0
    return card["rdsw"]
