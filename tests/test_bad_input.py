import shutil

import numpy as np
import pytest

from conftest import case_deck
from laveff import cli, kit, spice, sweep


def run_cli(tmp_path, capsys, *words):
    build = tmp_path / "build"
    code = cli.main(["--build", str(build), *words])
    err = capsys.readouterr().err.strip()
    return code, err, build


@pytest.mark.parametrize(
    "words, message",
    [
        (["--kit", "nokit", "sweep"], "unknown kit 'nokit'"),
        (["sweep", "--device", "nfet_99v9"], "unknown device 'nfet_99v9'"),
        (["sweep", "--geometry", "0.5/0.15"], "geometry 0.5/0.15 is not swept"),
        (["sweep", "--geometry", "wide"], "geometry 'wide' is not W/L"),
        (["sweep", "--temp", "37"], "temperature 37 C is not swept"),
    ],
)
def test_bad_input_gives_one_line_and_no_files(tmp_path, capsys, words, message):
    code, err, build = run_cli(tmp_path, capsys, *words)
    assert code == 1
    assert message in err
    assert len(err.splitlines()) == 1
    assert not build.exists()


def test_missing_pdk_root(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, err, build = run_cli(tmp_path, capsys, "sweep")
    assert code == 1
    assert "PDK_ROOT is not set" in err and len(err.splitlines()) == 1
    assert not build.exists()


def test_bench_outside_signoff(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    code, err, _ = run_cli(tmp_path, capsys, "bench", "sweep")
    assert code == 1 and "must run under signoff" in err


@pytest.mark.parametrize("jobs", ["0", "-2"])
def test_jobs_below_one_refused(tmp_path, capsys, jobs):
    build = tmp_path / "build"
    code = cli.main(["--jobs", jobs, "--build", str(build), "sweep"])
    err = capsys.readouterr().err.strip()
    assert code == 1 and f"--jobs must be at least 1, not {jobs}" in err and len(err.splitlines()) == 1
    assert not build.exists()


def test_repeated_values_run_once(tmp_path, fake_ngspice):
    fake_ngspice("count")
    results, workers = sweep.sweep_all(["nfet_01v8", "nfet_01v8"], [25, 25], tmp_path / "build",
                                       sizes=[(0.42, 0.15), (0.42, 0.15)])
    assert len(results) == 1 and workers == 1
    # one sweep deck and one .op deck
    assert len((tmp_path / "count.txt").read_text().splitlines()) == 2
    data = sweep.load(results[0][3])
    assert data["sizes"].tolist() == [[0.42, 0.15]]


GRIDS = (kit.CONFIG / "grids.toml").read_text()


@pytest.mark.parametrize(
    "text, words",
    [
        (GRIDS.replace("step = 0.05}", 'step = "0.05"}', 1), "key training.vgs.step must be int or float"),
        (GRIDS.replace("vbs = -0.6\n", "", 1), "key op_check.vbs is missing"),
        (GRIDS.replace("limit_pct = 0.1\n", "", 1), "key op_check.limit_pct is missing"),
        ("", "key training is missing"),
        ("[training\n", "is not valid TOML"),
        (GRIDS.replace("vgs = 1.2\n", "vgs = 1.23\n", 1), "op_check.vgs = 1.23 is not on the training grid"),
    ],
    ids=["string_for_number", "missing_bias", "missing_limit", "empty", "garbled", "off_grid"],
)
def test_bad_grid_file_stops_before_any_deck(tmp_path, capsys, monkeypatch, fake_ngspice, text, words):
    fake_ngspice("count")
    config = tmp_path / "config"
    shutil.copytree(kit.CONFIG, config)
    (config / "grids.toml").write_text(text)
    monkeypatch.setattr(kit, "CONFIG", config)
    code, err, build = run_cli(tmp_path, capsys, "sweep", "--device", "nfet_01v8", "--temp", "25")
    assert code == 1
    assert "grids.toml" in err and words in err and len(err.splitlines()) == 1
    assert not (tmp_path / "count.txt").exists()
    assert not build.exists()


@pytest.mark.parametrize("spot, words", [("run", "build/run is a file"), ("cache", "build/cache is a file"),
                                         ("", "build is a file")])
def test_build_spot_taken_by_a_file(tmp_path, capsys, fake_ngspice, spot, words):
    fake_ngspice("count")
    target = tmp_path / "build" / spot if spot else tmp_path / "build"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("")
    code, err, _ = run_cli(tmp_path, capsys, "sweep", "--device", "nfet_01v8", "--temp", "25")
    assert code == 1 and words in err and len(err.splitlines()) == 1
    assert not (tmp_path / "count.txt").exists()


def test_build_below_a_file_names_the_file(tmp_path, capsys, fake_ngspice):
    fake_ngspice("count")
    (tmp_path / "plain").write_text("")
    code = cli.main(["--build", str(tmp_path / "plain" / "build"), "sweep", "--device", "nfet_01v8", "--temp", "25"])
    err = capsys.readouterr().err.strip()
    assert code == 1 and "plain is a file" in err and len(err.splitlines()) == 1
    assert not (tmp_path / "count.txt").exists()


def test_unwritable_cache_keeps_the_result(tmp_path, capsys, monkeypatch):
    # as root a read-only folder is still writable, so the failing write is made here
    def refuse(self, key, result):
        raise OSError(13, "Permission denied", str(self.root / f"{key}.npz"))

    monkeypatch.setattr(np, "savez", lambda *a, **k: refuse(spice.Cache(tmp_path / "cache"), "k" * 64, None))
    cache = spice.Cache(tmp_path / "cache")
    result = spice.run_deck(case_deck("divider.sp"), tmp_path / "run", cache)
    err = capsys.readouterr().err
    assert "cannot write entry" in err and "kept but not cached" in err
    assert result.tables["out.txt"].column("v(b)")[-1] == pytest.approx(0.5)
