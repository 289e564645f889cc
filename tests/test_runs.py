import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from laveff import kit, spice, sweep

ROOT = Path(__file__).resolve().parent.parent
NARROW, WIDE = "0.42/0.15", "2.0/0.15"


def laveff(build, geometry, env, *more):
    words = [sys.executable, "-m", "laveff", "--jobs", "1", "--build", str(build), "sweep",
             "--device", "nfet_01v8", "--temp", "25", "--geometry", geometry, *more]
    return subprocess.Popen(words, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def fake_env(tmp_path, mode, **more):
    env = dict(os.environ, LAVEFF_NGSPICE=str(CASES / "fake_ngspice.py"), FAKE_NGSPICE_MODE=mode,
               FAKE_NGSPICE_SIGNALS=str(tmp_path), FAKE_NGSPICE_PIDS=str(tmp_path / "pids.txt"))
    env.update(more)
    return env


def finish(proc):
    out, err = proc.communicate()
    return proc.returncode, out, err


def wait_for(test, count=2400):
    for _ in range(count):
        if test():
            return True
        time.sleep(0.05)
    return False


def cache_entries(build):
    found = {}
    for path in sorted((Path(build) / "cache").glob("*.npz")):
        entry = spice.Cache(path.parent).get(path.stem)
        assert entry is not None, f"cache entry {path.name} is damaged"
        found[path.stem] = entry
    return found


def same_tables(first, second):
    return all(np.array_equal(first.tables[name].data, second.tables[name].data) for name in first.tables)


@pytest.fixture(scope="module")
def single(tmp_path_factory):
    """One plain run per geometry, each in a build of its own, run side by side."""
    root = tmp_path_factory.mktemp("single")
    procs = {geometry: laveff(root / geometry.replace("/", "_"), geometry, dict(os.environ))
             for geometry in (NARROW, WIDE)}
    found = {}
    for geometry, proc in procs.items():
        code, _, err = finish(proc)
        assert code == 0, err
        build = root / geometry.replace("/", "_")
        found[geometry] = (sweep.load(sweep.sweep_path(build / "sweeps", "nfet_01v8", 25)), cache_entries(build))
    return found


def check_against_single(build, single):
    data = sweep.load(sweep.sweep_path(build / "sweeps", "nfet_01v8", 25))
    width, length = data["sizes"][0]
    reference, _ = single[f"{width:g}/{length:g}"]
    assert np.array_equal(data["training_id"], reference["training_id"])
    assert np.array_equal(data["held_out_id"], reference["held_out_id"])
    assert sweep.op_mismatch_pct(data) < 0.1
    known = {}
    for _, entries in single.values():
        known.update(entries)
    entries = cache_entries(build)
    assert entries
    for key, entry in entries.items():
        assert key in known and same_tables(entry, known[key])


@pytest.mark.parametrize("second", [WIDE, NARROW], ids=["other_geometry", "same_sweep"])
def test_concurrent_runs_on_one_build(tmp_path, single, second):
    # the first run holds its results back after ngspice, while the second runs to the end
    build = tmp_path / "build"
    first = laveff(build, NARROW, fake_env(tmp_path, "pause"))
    assert wait_for(lambda: any(tmp_path.glob("paused.*")) or first.poll() is not None)
    code, _, err = finish(laveff(build, second, dict(os.environ)))
    assert code == 0, err
    (tmp_path / "go").write_text("")
    code, _, err = finish(first)
    assert code == 0, err
    check_against_single(build, single)


def test_op_mismatch_stops_the_sweep(tmp_path):
    build = tmp_path / "build"
    code, _, err = finish(laveff(build, NARROW, fake_env(tmp_path, "scale_op", FAKE_NGSPICE_SCALE="1.0011")))
    assert code == 1
    assert "over the 0.1% limit" in err and len(err.strip().splitlines()) == 1
    assert err.count("deck.sp") == 2
    assert not list((build / "sweeps").glob("*.npz"))
    assert not list((build / "cache").glob("*.npz"))


def test_op_mismatch_just_under_the_limit_passes(tmp_path):
    build = tmp_path / "build"
    code, _, err = finish(laveff(build, NARROW, fake_env(tmp_path, "scale_op", FAKE_NGSPICE_SCALE="1.0009")))
    assert code == 0, err
    assert len(list((build / "sweeps").glob("*.npz"))) == 1


def test_killed_worker_ends_its_ngspice(tmp_path):
    proc = laveff(tmp_path / "build", NARROW, fake_env(tmp_path, "hang"))
    pids = tmp_path / "pids.txt"
    assert wait_for(lambda: pids.exists() and pids.read_text().endswith("\n"))
    ngspice, worker = (int(word) for word in pids.read_text().split())
    assert os.getpgid(ngspice) == ngspice
    os.kill(worker, signal.SIGKILL)
    code, _, err = finish(proc)
    assert code == 1
    assert "worker process ended without a result" in err and len(err.strip().splitlines()) == 1

    def gone():
        try:
            os.kill(ngspice, 0)
        except ProcessLookupError:
            return True
        # a zombie has ended too
        stat = Path(f"/proc/{ngspice}/stat")
        return stat.exists() and stat.read_text().split(") ")[1].startswith("Z")

    assert wait_for(gone, count=200)
