import hashlib

import pytest

from conftest import case_deck
from laveff import spice


def runs(tmp_path):
    path = tmp_path / "count.txt"
    return len(path.read_text().splitlines()) if path.exists() else 0


@pytest.fixture
def model(tmp_path):
    path = tmp_path / "leg.spice"
    path.write_text(".param rlow=1k\n")
    return path


def test_hit_runs_nothing(tmp_path, fake_ngspice, model):
    fake_ngspice("count")
    cache = spice.Cache(tmp_path / "cache")
    deck = case_deck("divider_model.sp", model=model)
    first = spice.run_deck(deck, tmp_path / "run", cache)
    second = spice.run_deck(deck, tmp_path / "run", cache)
    assert runs(tmp_path) == 1
    assert second.tables["out.txt"].names == first.tables["out.txt"].names
    assert (second.tables["out.txt"].data == first.tables["out.txt"].data).all()


def test_changed_deck_misses(tmp_path, fake_ngspice, model):
    fake_ngspice("count")
    cache = spice.Cache(tmp_path / "cache")
    deck = case_deck("divider_model.sp", model=model)
    spice.run_deck(deck, tmp_path / "run", cache)
    deck.text = deck.text.replace("r1 a b 1k", "r1 a b 3k")
    result = spice.run_deck(deck, tmp_path / "run", cache)
    assert runs(tmp_path) == 2
    assert result.tables["out.txt"].column("v(b)")[-1] == pytest.approx(0.25)


def test_changed_model_file_misses(tmp_path, fake_ngspice, model):
    fake_ngspice("count")
    cache = spice.Cache(tmp_path / "cache")
    deck = case_deck("divider_model.sp", model=model)
    spice.run_deck(deck, tmp_path / "run", cache)
    model.write_text(".param rlow=3k\n")
    result = spice.run_deck(deck, tmp_path / "run", cache)
    assert runs(tmp_path) == 2
    assert result.tables["out.txt"].column("v(b)")[-1] == pytest.approx(0.75)


def test_failed_run_is_not_cached(tmp_path, fake_ngspice, model):
    fake_ngspice("short")
    cache = spice.Cache(tmp_path / "cache")
    deck = case_deck("divider_model.sp", model=model)
    with pytest.raises(spice.SpiceError):
        spice.run_deck(deck, tmp_path / "run", cache)
    assert not (tmp_path / "cache").exists() or not any((tmp_path / "cache").iterdir())


@pytest.mark.parametrize("damage", ["truncate", "drop_digest", "truncate_with_digest", "not_a_zip"])
def test_damaged_entry_runs_again(tmp_path, fake_ngspice, model, damage):
    fake_ngspice("count")
    cache = spice.Cache(tmp_path / "cache")
    deck = case_deck("divider_model.sp", model=model)
    first = spice.run_deck(deck, tmp_path / "run", cache)
    entry = next((tmp_path / "cache").glob("*.npz"))
    if damage == "truncate":
        entry.write_bytes(entry.read_bytes()[:100])
    elif damage == "drop_digest":
        entry.with_suffix(".sha256").unlink()
    else:
        # damaged data whose digest was written to match it
        blob = entry.read_bytes()[:100] if damage == "truncate_with_digest" else b"not a zip file"
        entry.write_bytes(blob)
        entry.with_suffix(".sha256").write_text(hashlib.sha256(blob).hexdigest() + "\n")
    again = spice.run_deck(deck, tmp_path / "run", cache)
    assert runs(tmp_path) == 2
    assert (again.tables["out.txt"].data == first.tables["out.txt"].data).all()
    third = spice.run_deck(deck, tmp_path / "run", cache)
    assert runs(tmp_path) == 2
    assert (third.tables["out.txt"].data == first.tables["out.txt"].data).all()
