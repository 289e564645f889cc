import json
import re
import shutil
from pathlib import Path

import pytest

from laveff import bench, cards, kit, peer, playback
from laveff.bsim3 import params
from laveff.records import TEMPCO, RecordError, load_records

CASES = Path(__file__).resolve().parent / "cases"
PENDING = CASES / "pending_card_bins"
INV_2 = kit.ROOT / "cells" / "extracted" / "sky130_fd_sc_hd__inv_2.spice"


def made_up(device, size, temp):
    polarity = kit.device(device)["polarity"]
    values = {name: value for name, value in params.defaults(polarity).items() if name not in TEMPCO}
    values.update(tox=4.1e-9, nch=3e17, tnom=temp)
    return {"device": device, "temp": temp, "geometry": list(size), "values": values}


def write_release(folder, devices=None, left_out=()):
    """Fit records in folder/fits and the cards made from them in folder/cards, all at 25 C."""
    fits = folder / "fits"
    fits.mkdir(parents=True)
    for device in devices or kit.devices()["devices"]:
        for size in kit.geometries():
            if (device, size) not in left_out:
                name = f"{device}_{size[0]:g}x{size[1]:g}_025C.json"
                (fits / name).write_text(json.dumps(made_up(device, size, 25)))
    cards.write_cards(load_records(fits), folder / "cards", tag="test run")
    return folder / "cards"


@pytest.fixture(scope="module")
def release(tmp_path_factory):
    return write_release(tmp_path_factory.mktemp("release") / "models")


@pytest.fixture
def copied(release, tmp_path):
    shutil.copytree(release.parent, tmp_path / "models")
    return tmp_path / "models" / "cards"


def model_block(text, name):
    found = re.findall(rf"\.model {re.escape(name)} [np]mos\n(?:\+[^\n]*\n)+", text)
    assert len(found) == 1
    return found[0]


def edit_card(folder, change):
    path = folder / "sky130_tt_025C.spice"
    path.write_text(change(path.read_text()))


def drop(name):
    return lambda text: text.replace(model_block(text, name), "")


def wmin_in_um(name):
    def change(text):
        block = model_block(text, name)
        return text.replace(block, re.sub(r"wmin=\S+", "wmin=0.42", block))
    return change


def swap(first, second):
    def change(text):
        return text.replace(f"{first} ", "@ ").replace(f"{second} ", f"{first} ").replace("@ ", f"{second} ")
    return change


NFET_2 = "laveff__nfet_01v8__model.2"          # 0.65/0.15
NFET_5 = "laveff__nfet_01v8__model.5"          # 1/0.3


# CARD BINS UNRESOLVED

def bench_output(cards_folder, monkeypatch, capsys, training=(25,)):
    monkeypatch.setattr(bench, "CARD_SETS", {"": cards_folder})
    # the made-up release holds a 25 C card alone
    if training:
        holes = cards.card_holes
        monkeypatch.setattr(cards, "card_holes", lambda folder: holes(folder, temps=training))
    bench.card_check_bench()
    return capsys.readouterr().out


def unresolved_figure(output):
    found = re.findall(r"^card_bins_unresolved = (\d+)$", output, re.M)
    assert len(found) == 1, output
    return int(found[0])


def test_every_bin_of_a_card_set_resolves(copied, monkeypatch, capsys):
    assert unresolved_figure(bench_output(copied, monkeypatch, capsys)) == 0


def test_committed_cards_resolve_every_bin(monkeypatch, capsys):
    assert unresolved_figure(bench_output(kit.ROOT / "models" / "cards", monkeypatch, capsys, training=None)) == 0


@pytest.mark.parametrize("change, count, words", [
    (drop(NFET_2), 1, "laveff__nfet_01v8 w=0.65 l=0.15 lands in no bin"),
    (wmin_in_um(NFET_2), 1, "laveff__nfet_01v8 w=0.65 l=0.15 lands in no bin"),
    (lambda text: drop("laveff__pfet_01v8_hvt__model.6")(drop(NFET_2)(text)), 2, "pfet_01v8_hvt 1/1"),
    (swap(NFET_2, "laveff__nfet_01v8__model.3"), 2, f"lands in laveff__nfet_01v8__model.3 of "
                                                     f"sky130_tt_025C.spice, not in {NFET_2}"),
    (lambda text: text.replace(".option scale=1.0u", ".option scale=1.0n"), 18, "lands in no bin"),
])
def test_a_bin_that_does_not_resolve_is_counted(copied, monkeypatch, capsys, change, count, words):
    edit_card(copied, change)
    output = bench_output(copied, monkeypatch, capsys)
    assert unresolved_figure(output) == count
    assert words in output


def test_a_bin_reached_through_the_alias_only_is_counted(copied, monkeypatch, capsys):
    alias = copied / "kit_alias.spice"
    text = alias.read_text()
    old = "x0 d g s b laveff__nfet_01v8 l={l} "
    assert text.count(old) == 1
    alias.write_text(text.replace(old, "x0 d g s b laveff__nfet_01v8 l={l*2} "))
    output = bench_output(copied, monkeypatch, capsys)
    assert unresolved_figure(output) == 6
    assert "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 lands in laveff__nfet_01v8__model.5 of" in output


def test_card_writer_reports_the_figure(copied, tmp_path):
    written = cards.write_cards(load_records(copied.parent / "fits"), tmp_path / "again", tag="t")
    assert written.figures["card_bins_unresolved"] == 0 and cards.passed(written.figures)
    assert not cards.passed({**written.figures, "card_bins_unresolved": 1})


@pytest.mark.parametrize("damage, words", [
    (lambda folder: shutil.rmtree(folder.parent / "fits"), "no fit records"),
    (lambda folder: (folder / "kit_alias.spice").unlink(), "kit_alias.spice is missing"),
    (lambda folder: (folder.parent / "fits" / "nfet_01v8_1x1_125C.json").write_text(
        json.dumps(made_up("nfet_01v8", (1.0, 1.0), 125))), "sky130_tt_125C.spice is missing"),
    (lambda folder: (folder.parent / "fits" / "nfet_01v8_1x1_025C.json").write_text('{"device": "nfet_01v8"'),
     "cannot be read"),
])
def test_resolution_without_its_inputs_fails(copied, damage, words):
    damage(copied)
    with pytest.raises((cards.CardError, RecordError), match=re.escape(words)):
        cards.unresolved_in(copied, copied.parent / "fits")


# PLAYBACK BENCH

def playback_output(cards_folder, tmp_path, monkeypatch, capsys, pending=PENDING):
    header = tmp_path / "header.spice"
    header.write_text("* stand-in for the signoff header, as playback.run is replaced below\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    monkeypatch.setattr(bench, "CARD_SETS", {"": cards_folder})
    monkeypatch.setattr(cards, "PENDING", pending, raising=False)
    figure = peer.Figures(peer.Worst(0.2, 0, (1.8, 1.8, 0.0)), peer.Worst(1.0, 0, (1.8, 1.8, 0.0)),
                          peer.Worst(0.1, 0, (0.2, 1.8, 0.0)))

    def run(folder, temp, workdir, header=None):
        held = playback.bins(playback.card_path(folder, temp))
        return {(device, size, "held_out"): figure for device, sizes in held.items() for size in sizes}

    monkeypatch.setattr(playback, "run", run)
    bench.playback_bench()
    return capsys.readouterr().out


@pytest.mark.parametrize("change", [drop(NFET_2), wmin_in_um(NFET_2)])
def test_playback_names_the_pending_row_of_a_hole(copied, tmp_path, monkeypatch, capsys, change):
    edit_card(copied, change)
    output = playback_output(copied, tmp_path, monkeypatch, capsys)
    holes = [line for line in output.splitlines() if "no bin in" in line]
    assert holes == ["# nfet_01v8 0.65/0.15: no bin in sky130_tt_025C.spice (card:nfet_01v8:0.65x0.15:025C)"]
    assert "above_pct = 1\n" in output


def test_playback_of_a_full_card_names_no_hole(copied, tmp_path, monkeypatch, capsys):
    assert "no bin in" not in playback_output(copied, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("change", [drop(NFET_5), wmin_in_um(NFET_5)])
def test_playback_of_an_unlisted_hole_fails(copied, tmp_path, monkeypatch, capsys, change):
    edit_card(copied, change)
    with pytest.raises(kit.KitError, match="does not list: card:nfet_01v8:1x0.3:025C$"):
        playback_output(copied, tmp_path, monkeypatch, capsys)


def test_playback_without_the_pending_list_fails(copied, tmp_path, monkeypatch, capsys):
    with pytest.raises(cards.CardError, match="pending list .* is missing"):
        playback_output(copied, tmp_path, monkeypatch, capsys, tmp_path / "none")


@pytest.mark.parametrize("row", [
    "card:nfet_01v8:0.65x0.15            no temperature",
    "card:nokit:0.65x0.15:025C           unknown device",
    "card:nfet_01v8:0.7x0.15:025C        geometry not swept",
    "card:nfet_01v8:0.65x0.15:100C       not a training temperature",
    "card:nfet_01v8:0.65x0.15:025C",
])
def test_garbled_pending_row_fails(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text(PENDING.read_text() + row + "\n")
    with pytest.raises(cards.CardError, match="line 5: .* is not a card row"):
        cards.pending_rows(path)


def test_pending_rows_are_read():
    assert cards.pending_rows(PENDING) == {"card:nfet_01v8:0.65x0.15:025C", "card:pfet_01v8:2x0.15:025C"}


# DECKS ASKING FOR A LEFT-OUT BIN

def test_playback_deck_for_a_left_out_bin_stops_before_ngspice(copied, monkeypatch):
    monkeypatch.setattr(cards, "PENDING", PENDING, raising=False)
    edit_card(copied, drop(NFET_2))
    card = copied / "sky130_tt_025C.spice"
    with pytest.raises(cards.CardError) as raised:
        playback.playback_deck("nfet_01v8", 25, [(1.0, 0.15), (0.65, 0.15)], card)
    message = str(raised.value)
    assert len(message.splitlines()) == 1
    assert str(card) in message and "needs bin 0.65/0.15" in message
    assert "pending row card:nfet_01v8:0.65x0.15:025C" in message


def test_playback_deck_for_an_unlisted_left_out_bin_says_so(copied, monkeypatch):
    monkeypatch.setattr(cards, "PENDING", PENDING, raising=False)
    edit_card(copied, drop(NFET_5))
    with pytest.raises(cards.CardError, match="has no row card:nfet_01v8:1x0.3:025C"):
        playback.playback_deck("nfet_01v8", 25, [(1.0, 0.3)], copied / "sky130_tt_025C.spice")


def test_playback_deck_of_held_bins_is_built(copied):
    deck = playback.playback_deck("nfet_01v8", 25, kit.geometries(), copied / "sky130_tt_025C.spice")
    assert "xc3 c3 g 0 b laveff__nfet_01v8 w=2 l=0.15" in deck.text


def cell_deck(folder, alias=True):
    lines = ["* inv_2 on a card", f".include {folder / 'sky130_tt_025C.spice'}"]
    lines += [f".include {folder / 'kit_alias.spice'}"] if alias else []
    lines += [f".include {INV_2}", "vpwr vpwr 0 1.8", "x1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_2",
              ".control", "op", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_extracted_cell_on_a_card_that_holds_its_bins(copied):
    assert cards.check_deck(cell_deck(copied), pending=PENDING) is None


def test_extracted_cell_asking_for_a_left_out_bin_fails(copied):
    edit_card(copied, drop(NFET_2))
    with pytest.raises(cards.CardError) as raised:
        cards.check_deck(cell_deck(copied), pending=PENDING)
    message = str(raised.value)
    assert message.startswith(f"{INV_2} line 4: X1 (nfet_01v8 w=0.65 l=0.15) needs bin 0.65/0.15")
    assert "pending row card:nfet_01v8:0.65x0.15:025C" in message and "1 more instances" in message


def test_device_the_card_lacks_altogether_fails(tmp_path):
    folder = write_release(tmp_path.resolve() / "models", devices=["nfet_01v8", "pfet_01v8_hvt"])
    deck = cell_deck(folder).replace("x1 a vgnd", "xp d g s b laveff__pfet_01v8 w=2 l=0.15\nx1 a vgnd")
    with pytest.raises(cards.CardError, match=re.escape("xp (pfet_01v8 w=2 l=0.15) needs bin 2/0.15, which card "
                                                        f"{folder / 'sky130_tt_025C.spice'} leaves out "
                                                        "(pending row card:pfet_01v8:2x0.15:025C)")):
        cards.check_deck(deck, pending=PENDING)


@pytest.mark.parametrize("instance, words", [
    ("xe d g 0 0 laveff__nfet_01v8 w=2 l=0.15", None),
    ("xe d g 0 0 laveff__nfet_01v8 w=1.995 l=1", None),
    ("xe d g 0 0 laveff__nfet_01v8 w=2.005 l=0.15", "lies outside every bin"),
    ("xe d g 0 0 laveff__nfet_01v8 w=1 l=1.005", "lies outside every bin"),
    ("xe d g 0 0 laveff__nfet_01v8 w={wn} l=0.15", "uses wn, which is not a parameter"),
    ("xe d g 0 0 laveff__nfet_01v8 w=0.65 l=0.15 wide=1", "has no parameter wide"),
    ("xe d g 0 0 laveff__nfet_01v8 w=0.65x l=0.15", "is not a number"),
])
def test_instance_at_and_past_the_bin_edges(copied, instance, words):
    deck = cell_deck(copied).replace("vpwr vpwr 0 1.8", f"vpwr vpwr 0 1.8\n{instance}")
    if words is None:
        cards.check_deck(deck, pending=PENDING)
    else:
        with pytest.raises(cards.CardError, match=re.escape(words)):
            cards.check_deck(deck, pending=PENDING)


@pytest.mark.parametrize("includes, words", [
    (0, r"must load exactly one card \(it loads none\)"),
    (2, r"must load exactly one card \(it loads \S+/sky130_tt_025C.spice, \S+/sky130_tt_125C.spice\)"),
])
def test_deck_with_our_device_and_not_one_card_fails(copied, tmp_path, includes, words):
    second = tmp_path / "sky130_tt_125C.spice"
    second.write_text((copied / "sky130_tt_025C.spice").read_text())
    loads = [f".include {copied / 'sky130_tt_025C.spice'}", f".include {second}"][:includes]
    deck = "\n".join(["* two cards"] + loads + ["x0 d g 0 0 laveff__nfet_01v8 w=1 l=1", ".end"])
    with pytest.raises(cards.CardError, match=words):
        cards.check_deck(deck, pending=PENDING)
