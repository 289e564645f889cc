import numpy as np
import pytest

from laveff import bench, kit, spice, sweep

SIZES = [(1.0, 0.15), (2.0, 0.15)]


@pytest.fixture(scope="module")
def pfet(tmp_path_factory):
    return sweep.sweep_device("pfet_01v8", 25, tmp_path_factory.mktemp("pfet"), sizes=SIZES)


def test_op_deck_agrees_with_sweep(pfet):
    assert sweep.op_mismatch_pct(pfet) < 0.1
    assert pfet["op_id"] == pytest.approx(pfet["op_sweep_id"], rel=1e-3)


def test_op_check_sees_a_shifted_bias(pfet, tmp_path):
    # 10 mV more gate drive must show as far more than 0.1%
    shifted = dict(kit.load_config("grids.toml")["op_check"], vgs=1.21)
    deck = sweep.op_deck("pfet_01v8", 25, SIZES, bias=shifted)
    table = spice.run_deck(deck, tmp_path).tables["op.txt"]
    moved = dict(pfet, op_id=np.array([table.column(f"i(vs{i})")[0] for i in range(len(SIZES))]))
    assert sweep.op_mismatch_pct(moved) > 0.5


def test_pfet_current_sign_and_width(pfet, tmp_path):
    on = sweep.point(pfet, "training", vgs=1.8, vds=1.8, vbs=0.0)
    assert np.all(on < 0)
    assert 1.85 < on[1] / on[0] < 2.15

    # second simulation of the wide device alone
    deck = sweep.op_deck("pfet_01v8", 25, [SIZES[1]], bias={"vgs": 1.8, "vds": 1.8, "vbs": 0.0})
    alone = spice.run_deck(deck, tmp_path).tables["op.txt"].column("i(vs0)")[0]
    assert alone == pytest.approx(on[1], rel=1e-3)


def test_vth_is_saved_at_every_bias(pfet):
    vth = pfet["training_vth"][0]
    # body effect across Vbs and DIBL along Vds
    assert len(np.unique(np.round(vth[:, :, -1], 6))) > 20
    assert np.all((np.abs(vth) > 0.2) & (np.abs(vth) < 1.5))
    # pfet Vbs axis runs from +1.8 V (reverse) to -0.2 V (forward)
    assert pfet["training_vbs"][0] == 1.8 and pfet["training_vbs"][-1] == -0.2
    reverse, forward = np.abs(vth[0, 0, -1]), np.abs(vth[-1, 0, -1])
    assert reverse > forward + 0.1


def test_held_out_currents_lie_between_training_neighbours(pfet):
    # Vgs midpoint at the top of the Vds range, Vbs = 0
    train = pfet["training_id"][0]
    held = pfet["held_out_id"][0]
    vbs_t = int(np.flatnonzero(pfet["training_vbs"] == 0)[0])
    vbs_h = int(np.flatnonzero(pfet["held_out_vbs"] == 0)[0])
    low, high = np.abs(train[vbs_t, -1, -2]), np.abs(train[vbs_t, -1, -1])
    middle = np.abs(held[vbs_h, -1, -1])
    assert np.abs(pfet["held_out_vds"][-1]) < np.abs(pfet["training_vds"][-1])
    assert min(low, high) < middle < max(low, high) * 1.01


@pytest.mark.parametrize("values, expected", [([0.01, 0.2], 0.2), ([0.2, 0.01], 0.2), ([0.05], 0.05)])
def test_worst_takes_the_largest(values, expected):
    assert bench.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        bench.worst([])


@pytest.mark.parametrize(
    "op_id, sweep_id, words",
    [
        ([1e-4, np.nan], [1e-4, 2e-4], "not a number"),
        ([1e-4, 0.0], [1e-4, 2e-4], "zero"),
        ([1e-4], [1e-4, 2e-4], "geometry counts"),
    ],
)
def test_op_mismatch_refuses_bad_input(op_id, sweep_id, words):
    with pytest.raises(ValueError, match=words):
        sweep.op_mismatch_pct({"op_id": np.array(op_id), "sweep_id": None, "op_sweep_id": np.array(sweep_id)})


def test_op_mismatch_hand_figure():
    data = {"op_id": np.array([1.0e-4, -2.0e-4]), "op_sweep_id": np.array([1.0005e-4, -2.0004e-4])}
    assert sweep.op_mismatch_pct(data) == pytest.approx(0.05)


@pytest.fixture(scope="module")
def cold_hvt(tmp_path_factory):
    return sweep.sweep_device("pfet_01v8_hvt", -40, tmp_path_factory.mktemp("hvt"), sizes=[(1.0, 0.15)])


def test_cold_ioff_is_gidl_not_channel(cold_hvt, tmp_path):
    found = sweep.figures(cold_hvt)
    terminal, channel, gidl = found["ioff"][0], found["ioff_channel"][0], found["gidl"][0]
    # terminal current is GIDL plus a channel current many decades smaller
    assert channel < 1e-3 * terminal
    assert terminal == pytest.approx(gidl + channel, rel=0.02)

    # second simulation: the same bias in a plain .op deck of its own
    probe = "@m.x0.msky130_fd_pr__pfet_01v8_hvt"
    text = f"""* cold hvt Ioff
.lib {kit.kit_library()} tt
.temp -40
.option gmin=1e-15
vg g 0 0
vd d 0 -1.8
vb b 0 0
vs0 d d0 0
x0 d0 g 0 b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.control
set wr_vecnames
option numdgt=10
op
wrdata op.txt {probe}[id] {probe}[igidl] i(vs0)
quit
.endc
.end
"""
    table = spice.run_deck(spice.Deck("cold_ioff", text, {"op.txt": 1}), tmp_path).tables["op.txt"]
    assert channel == pytest.approx(table.column(f"{probe}[id]")[0], rel=1e-6)
    assert gidl == pytest.approx(table.column(f"{probe}[igidl]")[0], rel=1e-6)
    assert terminal == pytest.approx(abs(table.column("i(vs0)")[0]), rel=1e-6)


def test_channel_current_signed_like_the_terminal(pfet):
    on_terminal = sweep.point(pfet, "training", vgs=1.8, vds=1.8, vbs=0.0)
    on_channel = sweep.point(pfet, "training", vgs=1.8, vds=1.8, vbs=0.0, quantity="channel")
    assert np.all(on_channel < 0)
    assert on_channel == pytest.approx(on_terminal, rel=1e-3)
