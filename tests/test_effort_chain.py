import math

import pytest

from laveff import cv, spice, sweep
from laveff.effort import cells, chain, header, netlist

from conftest import CASES

INV = "sky130_fd_sc_hd__inv_2"

# kit overlap capacitance per side and unit width, from the tt cards of the bins that hold
# nfet_01v8 0.65/0.15 and pfet_01v8_hvt 1.0/0.15 (cgso = cgdo)
OVERLAP_NFET = 2.449068e-10     # F/m
OVERLAP_PFET_HVT = 5.93202e-11
EPSILON_OX = 3.9 * 8.8541878128e-12


@pytest.fixture(scope="module")
def inv_record(tmp_path_factory):
    arc = cells.load([INV])[INV][0]
    folder = tmp_path_factory.mktemp("effort")
    return chain.run_state(arc, arc.states[0], 25, cells.netlist_path(INV), folder, header.read())


def test_chain_delay_against_a_deck_outside_the_generator(inv_record, tmp_path):
    text = (CASES / "inv2_chain_h4.sp").read_text()
    text = text.replace("{{models}}", sweep.models_lines(25)).replace("{{netlist}}", str(cells.netlist_path(INV)))
    result = spice.run_deck(spice.Deck("inv2_h4", text, measures=("fall_delay", "rise_delay")), tmp_path)
    for edge in ("fall", "rise"):
        mine = inv_record["natural"]["4"][edge]["delay"]
        other = result.measures[f"{edge}_delay"]
        assert mine == pytest.approx(other, rel=0.01), edge


def test_pin_capacitance_against_a_hand_calculation(inv_record, tmp_path):
    # inv_2 A: two nfet 0.65/0.15 and two pfet_01v8_hvt 1.0/0.15, tox from the C-V run
    cox_n = EPSILON_OX / cv.tox("nfet_01v8", 25, tmp_path)
    cox_p = EPSILON_OX / cv.tox("pfet_01v8_hvt", 25, tmp_path)
    channel = 2 * 0.65e-6 * 0.15e-6 * cox_n + 2 * 1.0e-6 * 0.15e-6 * cox_p
    overlap = 2 * 2 * 0.65e-6 * OVERLAP_NFET + 2 * 2 * 1.0e-6 * OVERLAP_PFET_HVT
    hand = channel + overlap
    for edge in ("rise", "fall"):
        assert inv_record["cin_full"][edge] == pytest.approx(hand, rel=0.25), edge


def test_effective_cin_lies_below_the_full_swing_figure(inv_record):
    for edge in ("rise", "fall"):
        assert 0.5 * inv_record["cin_full"][edge] < inv_record["cin_eff"][edge] < inv_record["cin_full"][edge]


def test_capacitor_point_stands_for_six_copies(inv_record):
    for edge in ("rise", "fall"):
        copies = inv_record["natural"]["6"][edge]["delay"]
        assert inv_record["capacitor"][edge]["delay"] == pytest.approx(copies, rel=0.05), edge


# NETLIST

def arcs_of(cell):
    return cells.load([cell])[cell]


def test_chain_has_no_multiplier_and_the_planned_copies():
    arc = arcs_of("sky130_fd_sc_hd__a21oi_1")[0]
    ports = cells.ports(cells.netlist_path(arc.cell).read_text(), arc.cell)
    for h, fanout in ((1, 1), (3, 3), (2, 8)):
        lines = netlist.chain_lines(netlist.driven(h, fanout), ports, arc, arc.states[0])
        instances = [line for line in lines if line.startswith("x")]
        assert not any("m=" in line.lower() for line in lines)
        # two drivers, their extra copies (the second's each loaded), the device, h loads each loaded
        assert len(instances) == 2 + (fanout - 1) * 3 + 1 + 2 * h


def test_side_pins_take_the_state():
    arc = arcs_of("sky130_fd_sc_hd__a21oi_1")[0]           # A1, side A2 = 1, B1 = 0
    line = netlist.instance("t", arc.cell, ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"], arc,
                            arc.states[0], "a", "y")
    assert line == "xt a vdd 0 0 0 vdd vdd y sky130_fd_sc_hd__a21oi_1"


def test_port_with_no_net_fails():
    arc = arcs_of("sky130_fd_sc_hd__a21oi_1")[0]
    with pytest.raises(cells.CellError, match="port C1"):
        netlist.instance("t", arc.cell, ["A1", "C1", "Y"], arc, arc.states[0], "a", "y")


def test_measure_refuses_an_output_that_has_not_settled():
    import numpy as np

    from laveff.effort import measure

    time = np.linspace(0, 5e-9, 501)
    volts = np.where(time < 3e-9, 0.0, 1.8)
    with pytest.raises(measure.MeasureError, match="not within"):
        chain.settled(time, volts, 2.6e-9, 1.8, 1.8, 5, "case")


def test_mux_select_delay_against_a_deck_outside_the_generator(tmp_path):
    cell = "sky130_fd_sc_hd__mux2i_1"
    arc = [arc for arc in arcs_of(cell) if arc.pin == "S" and arc.sense == "positive_unate"][0]
    config = netlist.settings(cell, "S")
    deck = netlist.chain_deck(arc, arc.states[0], 25, [netlist.natural(1)], cells.netlist_path(cell), config=config)
    table = spice.run_deck(deck, tmp_path).tables["waves.txt"]
    mine = chain.measure_chain(table, netlist.natural(1), arc, 1.8, header.read(), config, "case")

    text = (CASES / "mux2i_s_chain_h1.sp").read_text()
    text = text.replace("{{models}}", sweep.models_lines(25)).replace("{{netlist}}", str(cells.netlist_path(cell)))
    other = spice.run_deck(spice.Deck("mux_h1", text, measures=("rise_delay", "fall_delay")), tmp_path).measures
    for edge in ("rise", "fall"):
        assert mine[edge].delay == pytest.approx(other[f"{edge}_delay"], rel=0.01), edge
