import pytest

from laveff import cards, kit, playback, spice

CARDS = kit.ROOT / "models" / "cards"
INV_2 = kit.ROOT / "cells" / "extracted" / "sky130_fd_sc_hd__inv_2.spice"
TEMPERATURES = range(-40, 151, 10)


def inv_2_deck(card, temp):
    """inv_2 on a card and the alias in place of the kit, its input toggled once."""
    text = "\n".join([
        f"* inv_2 served by {card.name} at {temp} C",
        f".include {card}", f".include {CARDS / 'kit_alias.spice'}", f".include {INV_2}",
        f".temp {temp}",
        "vpwr vpwr 0 1.8", "vgnd vgnd 0 0", "va a 0 pulse(0 1.8 1n 50p 50p 2n 4n)",
        "x1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_2",
        ".control", "tran 5p 5n",
        "meas tran yhigh find v(y) at=0.9n", "meas tran ylow find v(y) at=2.9n", ".endc", ".end"]) + "\n"
    return spice.Deck(f"inv_2_{kit.temp_label(temp)}", text, {}, ("yhigh", "ylow"), strict=True)


def missing_bins(deck):
    """The project's own deck check, for the device that a failed run had no bin for."""
    try:
        cards.check_deck(deck.text, deck.name)
    except (cards.CardError, spice.SpiceError) as exc:
        return str(exc)
    return "the deck check finds every device a bin"


@pytest.mark.parametrize("temp", TEMPERATURES, ids=lambda temp: f"{temp}C")
def test_cards_serve_inv_2(tmp_path, temp):
    card = playback.card_path(CARDS, temp)
    if not card.is_file():
        pytest.fail(f"{temp} C: card {card.name} of {playback.card_temperature(temp)} C is missing, "
                    "so no device of inv_2 has a bin")
    deck = inv_2_deck(card, temp)
    try:
        result = spice.run_deck(deck, tmp_path / f"run_{kit.temp_label(temp)}")
    except spice.SpiceError as exc:
        pytest.fail(f"{temp} C on {card.name}: {missing_bins(deck)}\n{exc}")
    assert result.measures["yhigh"] > 1.75 and result.measures["ylow"] < 0.05
