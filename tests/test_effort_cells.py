import itertools

import pytest

from laveff import kit
from laveff.effort import cells

# truth tables written out here, independent of the function parser: output for each input row
TRUTH = {
    "sky130_fd_sc_hd__inv_2": (["A"], lambda a: 1 - a),
    "sky130_fd_sc_hd__nand3_1": (["A", "B", "C"], lambda a, b, c: 0 if a and b and c else 1),
    "sky130_fd_sc_hd__nor2_4": (["A", "B"], lambda a, b: 0 if a or b else 1),
    "sky130_fd_sc_hd__a21oi_1": (["A1", "A2", "B1"], lambda a1, a2, b1: 0 if (a1 and a2) or b1 else 1),
    "sky130_fd_sc_hd__o22ai_1": (["A1", "A2", "B1", "B2"], lambda a1, a2, b1, b2: 0 if (a1 or a2) and (b1 or b2) else 1),
    "sky130_fd_sc_hd__mux2i_1": (["A0", "A1", "S"], lambda a0, a1, s: 1 - (a1 if s else a0)),
}


def arcs_from_truth(pins, table):
    found = set()
    for pin in pins:
        others = [other for other in pins if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low = table(*[0 if p == pin else side[p] for p in pins])
            high = table(*[1 if p == pin else side[p] for p in pins])
            if low != high:
                sense = "positive_unate" if high else "negative_unate"
                found.add((pin, sense, tuple(sorted(side.items()))))
    return found


@pytest.mark.parametrize("cell", sorted(TRUTH))
def test_configured_arcs_match_the_truth_table(cell):
    pins, table = TRUTH[cell]
    arcs = cells.load([cell])[cell]
    configured = {(arc.pin, arc.sense, state) for arc in arcs for state in arc.states}
    assert configured == arcs_from_truth(pins, table)


def test_mux_select_is_split_by_side_state():
    arcs = [arc for arc in cells.load(["sky130_fd_sc_hd__mux2i_1"])["sky130_fd_sc_hd__mux2i_1"] if arc.pin == "S"]
    assert {(arc.sense, arc.states) for arc in arcs} == {
        ("positive_unate", ((("A0", 1), ("A1", 0)),)),
        ("negative_unate", ((("A0", 0), ("A1", 1)),)),
    }


def test_b1_of_a21oi_1_has_three_side_states():
    arc = [arc for arc in cells.load(["sky130_fd_sc_hd__a21oi_1"])["sky130_fd_sc_hd__a21oi_1"] if arc.pin == "B1"][0]
    assert [cells.state_text(state) for state in arc.states] == ["A1=0 A2=0", "A1=0 A2=1", "A1=1 A2=0"]


@pytest.mark.parametrize("text", ["!(A&B", "A&&B", "A&", "A B", "(A))"])
def test_garbled_function_fails(text):
    with pytest.raises(cells.CellError):
        cells.Function(text)


def test_config_arcs_that_differ_from_the_function_fail(monkeypatch):
    original = kit.load_config

    def edited(name):
        config = original(name)
        if name == cells.CELLS:
            entry = config["cells"]["sky130_fd_sc_hd__a21oi_1"]
            entry["arcs"] = [dict(item) for item in entry["arcs"]]
            entry["arcs"][2]["states"] = entry["arcs"][2]["states"][:2]      # B1 loses A1=1 A2=0
        return config

    monkeypatch.setattr(kit, "load_config", edited)
    with pytest.raises(cells.CellError, match="differ from its function"):
        cells.load(["sky130_fd_sc_hd__a21oi_1"])


@pytest.mark.parametrize("text", ["A1=2", "A1", "A1=1,B1=0"])
def test_garbled_side_state_fails(text):
    with pytest.raises(cells.CellError, match="side state"):
        cells.parse_state(text, "case")
