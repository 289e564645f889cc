import shutil
from pathlib import Path

import pytest

from laveff import spice

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    """Route the runner through the stand-in script; returns a setter for its mode."""
    real = shutil.which("ngspice")
    monkeypatch.setenv("REAL_NGSPICE", real or "ngspice")
    monkeypatch.setenv("LAVEFF_NGSPICE", str(CASES / "fake_ngspice.py"))
    monkeypatch.setenv("FAKE_NGSPICE_COUNT", str(tmp_path / "count.txt"))
    monkeypatch.setattr(spice, "_version", None)

    def mode(name):
        monkeypatch.setenv("FAKE_NGSPICE_MODE", name)

    mode("pass")
    yield mode
    spice._version = None


def case_deck(name, outputs=None, measures=(), **values):
    text = (CASES / name).read_text()
    if values:
        text = spice.render(text, values)
    return spice.Deck(Path(name).stem, text, outputs if outputs is not None else {"out.txt": 5}, measures)
