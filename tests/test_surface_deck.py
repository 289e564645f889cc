import numpy as np
import pytest

from laveff import spice, sweep
from laveff.effort import cells, header, surface

from conftest import CASES

INV = "sky130_fd_sc_hd__inv_2"
SLEWS = np.array([0.122474e-9, 0.282311e-9])
LOADS = np.array([0.0043595e-12, 0.012873e-12])


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """A small surface deck of inv_2 at 25 C from the generator: two slews by two loads."""
    arc = cells.load([INV])[INV][0]
    points = [surface.Point(f"p{index}", arc, (), float(s), float(load), "grid")
              for index, (s, load) in enumerate((s, load) for s in SLEWS for load in LOADS)]
    thresholds = header.read()
    config = surface.settings()
    deck = surface.surface_deck(INV, points, 25, cells.netlist_path(INV), thresholds, config)
    result = spice.run_deck(deck, tmp_path_factory.mktemp("surface"))
    return points, surface.measured(result, points, thresholds, config, deck.name)


def test_le_line_plus_residual_against_a_deck_outside_the_generator(generated, tmp_path):
    points, found = generated
    # a made-up LE row: the residual carries the rest, so LE + R is the ramp delay at a grid point
    rows = [{"cell": INV, "arc": "A->Y", "sense": "negative_unate", "edge": edge, "side_state": "-",
             "g": 1.1, "p": 0.6, "tau": 21e-12, "load_cin": 4e-15, "slew_s0": 7e-12, "slew_s1": 29e-12,
             "snat_s0": 9e-12, "snat_s1": 25e-12} for edge in ("rise", "fall")]
    file_rows = surface.rows_of(points, found, rows)
    grid = surface.surfaces(file_rows)

    text = (CASES / "inv2_surface_point.sp").read_text()
    text = text.replace("{{models}}", sweep.models_lines(25)).replace("{{netlist}}", str(cells.netlist_path(INV)))
    other = spice.run_deck(spice.Deck("inv2_surface_point", text, measures=("fall_delay", "rise_delay")), tmp_path)
    for row in rows:
        h = LOADS[1] / row["load_cin"]
        predicted = surface.ramp_delay(row, grid[("A->Y", "negative_unate", row["edge"], "-")], h, SLEWS[1])
        simulated = other.measures[f"{row['edge']}_delay"]
        assert predicted == pytest.approx(simulated, rel=0.01), row["edge"]
        assert abs(predicted - simulated) < 0.1e-12, row["edge"]


def test_the_ramp_has_the_slew_asked_for(generated):
    points, found = generated
    # the input of an inverter is the ramp itself, so its 20-80% time is s; the output edges differ
    for point in points:
        rise_out, fall_out = found[point.tag]["rise"][1], found[point.tag]["fall"][1]
        assert rise_out != pytest.approx(fall_out, rel=0.01)
    assert surface.ramp_time(0.3e-9, header.read(), "rise") == pytest.approx(0.5e-9)


def test_rise_and_fall_are_not_swapped(generated):
    points, found = generated
    # inv_2 pulls down through two nfets 0.65 wide and up through two pfets 1.0 wide, and the rise is slower
    for point in points:
        assert found[point.tag]["rise"][0] > found[point.tag]["fall"][0]
