import pytest

from laveff.bsim3 import floors, params


def card(rdsw):
    return {**params.defaults("p"), "tnom": 10.0, "tox": 4.1e-9, "nch": 3e17, "rdsw": rdsw}


@pytest.mark.parametrize("share, zeroed", [(0.99, True), (1.01, False)])
def test_an_rdsw_just_under_its_floor_is_written_as_zero(share, zeroed):
    floor = floors.rdsw_floor(card(1.0), "p", (1.0, 1.0))
    rdsw = share * floor
    assert floors.zero_small_rdsw(card(rdsw), "p", (1.0, 1.0)) == (0.0 if zeroed else rdsw)


def test_the_floor_is_rds_floor_over_the_effective_width():
    # wr = 1 by default, so the floor is 1 mohm times Weff in um
    found = card(1.0)
    weff_um = 1.0 - 2 * found["wint"] * 1e6
    assert floors.rdsw_floor(found, "p", (1.0, 1.0)) == pytest.approx(floors.RDS_FLOOR * weff_um, rel=1e-9)


def test_zero_and_large_rdsw_stay_as_they_are():
    assert floors.zero_small_rdsw(card(0.0), "p", (1.0, 1.0)) == 0.0
    assert floors.zero_small_rdsw(card(660.6), "p", (1.0, 0.3)) == 660.6


def test_the_release_case_of_6e_7_is_zeroed():
    assert floors.zero_small_rdsw(card(6e-7), "p", (1.0, 1.0)) == 0.0
