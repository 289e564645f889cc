import pytest

from laveff import cli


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
