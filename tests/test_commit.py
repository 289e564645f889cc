import copy
import json
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from laveff import cards, cli, kit, release, report, tempco
from laveff.peer import Figures, Worst
from laveff.records import RecordError, check_record, load_records

CASES = Path(__file__).resolve().parent / "cases" / "commit"
NFET = [f"nfet_01v8_2x0.15_{label}.json" for label in ("m40C", "025C", "125C", "150C")]
PFET = [f"pfet_01v8_1x0.15_{label}.json" for label in ("025C", "125C", "150C")]
TAG = "test run"


def snapshot(root):
    """Every file's bytes and every folder under root."""
    return {str(path.relative_to(root)): path.read_bytes() if path.is_file() else None
            for path in sorted(root.rglob("*"))}


def narrow(monkeypatch, training=None):
    """Release of nfet_01v8 2/0.15 alone, so four records make a complete build."""
    config = copy.deepcopy(kit.load_config("devices.toml"))
    config["devices"] = {"nfet_01v8": config["devices"]["nfet_01v8"]}
    config["geometry"]["sizes"] = [[2.0, 0.15]]
    config["temperature"]["added"] = []
    if training:
        config["temperature"]["training"] = training
    monkeypatch.setattr(kit, "devices", lambda: config)


# COMMITTED ROOT AND BUILD

@pytest.fixture
def root(tmp_path, monkeypatch):
    folder = tmp_path / "root"
    for kind in ("fits", "tempco"):
        shutil.copytree(CASES / kind, folder / "models" / kind)
    records = load_records(folder / "models" / "fits")
    coefficients = tempco.load_coefficients(sorted((folder / "models" / "tempco").glob("*.json")))
    cards.write_cards(records, folder / "models" / "cards", coefficients, "committed run")
    (folder / "models" / "effort").mkdir()
    (folder / "models" / "effort" / "table.csv").write_text("committed table\n")
    (folder / "reports" / "cards").mkdir(parents=True)
    for name in release.HISTOGRAMS.values():
        (folder / "reports" / "cards" / name).write_bytes(b"committed histogram")
    (folder / "reports" / "cards.md").write_text("committed card report\n")
    (folder / "reports" / "sweeps.md").write_text("committed sweep report\n")
    monkeypatch.setattr(kit, "ROOT", folder)
    monkeypatch.setattr(report, "run_tag", lambda: TAG)
    return folder


def make_build(folder, names):
    """Build records of the named bins, each marked so that the committed copy can be told apart."""
    for kind in ("fits", "tempco"):
        (folder / kind).mkdir(parents=True, exist_ok=True)
        for name in names:
            record = json.loads((CASES / kind / name).read_text())
            del record["generated_by"]
            record["run"] = "new build"
            (folder / kind / name).write_text(json.dumps(record, indent=1) + "\n")
    return folder


def figures(above, below):
    return Figures(Worst(above / 5, 0, (0.8, 0.1, 0.0)), Worst(above, 1, (0.8, 0.1, 0.0)),
                   Worst(below, 2, (0.3, 1.0, 0.0)))


@pytest.fixture
def played(monkeypatch):
    """Playback stand-in: every bin passes unless named in failing, and no ngspice runs."""
    calls = []
    failing = set()

    def select(records, tempco_folder, out, workdir, jobs=None, tag=None, errors=None):
        found = {}
        keys = []
        for record in records:
            device, size, temp, _ = check_record(record)
            keys.append((device, size, temp))
            above = 7.0 if (device, size, temp) in failing else 1.0
            found.setdefault(temp, {})[(device, size, "held_out")] = figures(above, 0.1)
            if errors is not None:
                errors.setdefault(temp, {})[(device, size, "held_out")] = (np.array([above, 0.5]), np.array([0.1]))
        calls.append(sorted(keys))
        return release.judge(found)

    monkeypatch.setattr(release, "select", select)
    return calls, failing


def commit(build, **options):
    return cli.select_cards(build, build / "models" / "cards", 1, True, **options)


# REFUSED BEFORE PLAYBACK

def test_a_build_of_four_bins_is_refused_and_models_stay_as_they_were(root, played, tmp_path):
    build = make_build(tmp_path / "build", NFET)
    before = snapshot(root)
    with pytest.raises(kit.KitError, match=r"release bin nfet_01v8 0\.42/0\.15 at -40 C") as caught:
        commit(build)
    assert snapshot(root) == before
    assert "\n" not in str(caught.value)
    assert played[0] == []


@pytest.mark.parametrize("training, named", [([-40, 25, 125, 150], 25), ([150, 125, 25, -40], 150)])
def test_the_first_missing_bin_in_config_order_is_named(root, played, tmp_path, monkeypatch, training, named):
    narrow(monkeypatch, training)
    build = make_build(tmp_path / "build", [NFET[0], NFET[2]])
    before = snapshot(root)
    with pytest.raises(kit.KitError, match=rf"nfet_01v8 2/0\.15 at {named} C"):
        commit(build)
    assert snapshot(root) == before and played[0] == []


def test_a_build_one_bin_short_is_refused_and_a_complete_one_is_not(root, played, tmp_path, monkeypatch):
    narrow(monkeypatch)
    build = make_build(tmp_path / "build", NFET[:3])
    with pytest.raises(kit.KitError, match=r"nfet_01v8 2/0\.15 at 150 C"):
        commit(build)
    assert played[0] == []
    make_build(build, NFET[3:])
    commit(build)
    assert len(played[0]) == 1


def test_a_plain_file_in_place_of_models_tempco_fails_and_models_stay(root, played, tmp_path, monkeypatch):
    narrow(monkeypatch)
    build = make_build(tmp_path / "build", NFET)
    shutil.rmtree(root / "models" / "tempco")
    (root / "models" / "tempco").write_text("not a folder\n")
    before = snapshot(root)
    with pytest.raises((ValueError, OSError)):
        commit(build)
    assert snapshot(root) == before
    assert played[0] == []


@pytest.mark.parametrize("target", ["models/fits", "models/cards", "reports/cards"])
def test_a_plain_file_in_place_of_a_committed_folder_fails(root, played, tmp_path, monkeypatch, target):
    narrow(monkeypatch)
    build = make_build(tmp_path / "build", NFET)
    shutil.rmtree(root / target)
    (root / target).write_text("not a folder\n")
    before = snapshot(root)
    with pytest.raises(kit.KitError, match="is not a folder"):
        commit(build)
    assert snapshot(root) == before


def test_a_folder_in_place_of_the_card_report_fails(root, played, tmp_path, monkeypatch):
    narrow(monkeypatch)
    build = make_build(tmp_path / "build", NFET)
    (root / "reports" / "cards.md").unlink()
    (root / "reports" / "cards.md").mkdir()
    before = snapshot(root)
    with pytest.raises(kit.KitError, match="is not a file"):
        commit(build)
    assert snapshot(root) == before


def test_a_garbled_build_record_is_refused(root, played, tmp_path, monkeypatch):
    narrow(monkeypatch)
    build = make_build(tmp_path / "build", NFET)
    (build / "fits" / NFET[1]).write_text('{"device": "nfet_01v8", "temp": 25,')
    before = snapshot(root)
    with pytest.raises(RecordError, match="cannot be read"):
        commit(build)
    assert snapshot(root) == before and played[0] == []



# FOLDERS THAT TAKE NO FILE

def read_only(folder):
    """Put in place of folder a link to a /proc folder, in which not even root can make a file."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.symlink_to(f"/proc/{os.getpid()}")


def test_a_read_only_models_folder_fails_before_playback(root, played, tmp_path):
    build = make_build(tmp_path / "build", NFET)
    read_only(root / "models")
    with pytest.raises(kit.KitError) as caught:
        commit(build, replace=["nfet_01v8:2/0.15:25"])
    assert str(caught.value) == f"{root / 'models'} cannot be written (No such file or directory), so nothing is played"
    assert played[0] == []


@pytest.mark.parametrize("target", ["reports", "select", "models"])
def test_a_build_folder_under_a_plain_file_fails_before_playback(root, played, tmp_path, monkeypatch, target):
    narrow(monkeypatch)
    build = make_build(tmp_path / "build", NFET)
    blocked = build / target
    blocked.write_text("not a folder\n")
    before = snapshot(root)
    with pytest.raises(kit.KitError, match=re.escape(str(blocked))) as caught:
        commit(build)
    assert "\n" not in str(caught.value) and played[0] == []
    assert snapshot(root) == before


def test_select_without_commit_checks_its_build_folders(played, tmp_path):
    build = make_build(tmp_path / "build", NFET)
    (build / "select").write_text("not a folder\n")
    with pytest.raises(kit.KitError, match=f"{re.escape(str(build / 'select'))} cannot be written"):
        cli.select_cards(build, build / "models" / "cards", 1, False)
    assert played[0] == []


def test_writable_folders_pass_and_keep_no_probe(tmp_path):
    (tmp_path / "made").mkdir()
    release.check_writable([tmp_path / "made", tmp_path / "not" / "made" / "yet"])
    assert [path.name for path in tmp_path.rglob("*")] == ["made"]


@pytest.mark.parametrize("inside", ["", "not_made"])
def test_a_read_only_folder_or_one_to_be_made_in_it_fails(tmp_path, inside):
    read_only(tmp_path / "models")
    folder = tmp_path / "models" / inside
    with pytest.raises(kit.KitError) as caught:
        release.check_writable([tmp_path / "build", folder])
    assert str(caught.value) == f"{folder} cannot be written (No such file or directory), so nothing is played"


def test_a_folder_under_a_plain_file_names_the_file(tmp_path):
    (tmp_path / "build").write_text("not a folder\n")
    with pytest.raises(kit.KitError) as caught:
        release.check_writable([tmp_path / "build" / "select" / "candidate"])
    assert str(caught.value) == (f"{tmp_path / 'build' / 'select' / 'candidate'} cannot be written, as "
                                 f"{tmp_path / 'build'} is not a folder, so nothing is played")


# COMPLETE BUILD

def test_a_complete_build_swaps_in_the_new_set_and_its_reports(root, played, tmp_path, monkeypatch):
    narrow(monkeypatch)
    build = make_build(tmp_path / "build", NFET)
    played[1].add(("nfet_01v8", (2.0, 0.15), 150))
    untouched = {name: (root / name).read_bytes() for name in ("models/effort/table.csv", "reports/sweeps.md")}
    commit(build)

    written = NFET[:3]
    for kind in ("fits", "tempco"):
        assert sorted(path.name for path in (root / "models" / kind).iterdir()) == sorted(written)
        for name in written:
            record = json.loads((root / "models" / kind / name).read_text())
            assert record["generated_by"] == f"laveff select --commit, run {TAG}" and record["run"] == "new build"
    assert sorted(path.name for path in (root / "models" / "cards").iterdir()) == [
        "kit_alias.spice", "sky130_tt_025C.spice", "sky130_tt_125C.spice", "sky130_tt_m40C.spice"]
    assert (root / "models" / "cards" / "kit_alias.spice").read_text().startswith(
        f"* generated by laveff.cards.write_cards ('laveff cards') from 3 fit records; run {TAG}")
    assert (root / "reports" / "cards.md").read_bytes() == (build / "reports" / "cards.md").read_bytes()
    for name in release.HISTOGRAMS.values():
        assert (root / "reports" / "cards" / name).read_bytes() == (build / "reports" / "cards" / name).read_bytes()
    assert "card:nfet_01v8:2x0.15:150C" in (build / "misses.txt").read_text()
    assert {name: (root / name).read_bytes() for name in untouched} == untouched
    assert not [path for path in root.rglob(".commit-*")]


def test_a_commit_that_no_bin_passes_is_refused(root, played, tmp_path, monkeypatch):
    narrow(monkeypatch)
    build = make_build(tmp_path / "build", NFET)
    played[1].update(check_record(json.loads((build / "fits" / name).read_text()))[:3] for name in NFET)
    before = snapshot(root)
    with pytest.raises(cards.CardError, match="no bin passed playback"):
        commit(build)
    assert snapshot(root) == before


# FAILURES AFTER PLAYBACK

def test_a_missing_build_tempco_record_fails_while_staging(root, played, tmp_path, monkeypatch):
    narrow(monkeypatch)
    build = make_build(tmp_path / "build", NFET)
    (build / "tempco" / NFET[2]).unlink()
    before = snapshot(root)
    with pytest.raises(OSError):
        commit(build)
    assert snapshot(root) == before


def test_a_failed_card_check_on_the_staged_cards_leaves_the_release(root, played, tmp_path, monkeypatch):
    narrow(monkeypatch)
    build = make_build(tmp_path / "build", NFET)
    monkeypatch.setattr(cards, "passed", lambda figures: False)
    before = snapshot(root)
    with pytest.raises(cards.CardError, match="staged cards"):
        commit(build)
    assert snapshot(root) == before


@pytest.mark.parametrize("failing", range(1, 11))
def test_a_rename_failing_midway_restores_the_old_release(root, played, tmp_path, monkeypatch, failing):
    narrow(monkeypatch)
    build = make_build(tmp_path / "build", NFET)
    before = snapshot(root)
    rename = Path.rename
    count = []

    def flaky(self, target):
        count.append(self)
        if len(count) == failing:
            raise OSError(f"rename {failing} refused")
        return rename(self, target)

    monkeypatch.setattr(Path, "rename", flaky)
    with pytest.raises(OSError, match=f"rename {failing} refused"):
        commit(build)
    assert snapshot(root) == before


def test_a_commit_swaps_with_ten_renames(root, played, tmp_path, monkeypatch):
    narrow(monkeypatch)
    build = make_build(tmp_path / "build", NFET)
    rename = Path.rename
    count = []
    monkeypatch.setattr(Path, "rename", lambda self, target: count.append(self) or rename(self, target))
    commit(build)
    assert len(count) == 10


def test_a_failed_restore_keeps_the_old_copy_in_the_staging_folder(root, played, tmp_path, monkeypatch):
    narrow(monkeypatch)
    build = make_build(tmp_path / "build", NFET)
    before = snapshot(root)
    rename = Path.rename
    count = []

    def flaky(self, target):
        count.append(self)
        if len(count) in (6, 7):
            raise OSError(f"rename {len(count)} refused")
        return rename(self, target)

    monkeypatch.setattr(Path, "rename", flaky)
    with pytest.raises(release.RestoreError, match=r"could not restore .*models/cards from"):
        commit(build)
    [kept] = root.glob("models/.commit-*/cards.old/kit_alias.spice")
    assert kept.read_bytes() == before["models/cards/kit_alias.spice"]
    after = snapshot(root)
    for name in ("models/fits", "models/tempco", "reports"):
        assert {key: data for key, data in after.items() if key.startswith(name)} == {
            key: data for key, data in before.items() if key.startswith(name)}


# REPLACE

def test_replace_swaps_the_named_bins_and_keeps_every_other_committed_bin(root, played, tmp_path):
    build = make_build(tmp_path / "build", NFET + PFET)
    named = {"nfet_01v8_2x0.15_025C.json", "pfet_01v8_1x0.15_125C.json"}
    before = snapshot(root)
    commit(build, replace=["nfet_01v8:2/0.15:25", "pfet_01v8:1/0.15:125"])

    assert played[0] == [[("nfet_01v8", (2.0, 0.15), 25), ("pfet_01v8", (1.0, 0.15), 125)]]
    for kind in ("fits", "tempco"):
        assert sorted(path.name for path in (root / "models" / kind).iterdir()) == sorted(NFET + PFET)
        for name in NFET + PFET:
            data = (root / "models" / kind / name).read_bytes()
            if name in named:
                assert json.loads(data)["run"] == "new build"
            else:
                assert data == before[f"models/{kind}/{name}"]
    assert (root / "models" / "cards" / "kit_alias.spice").read_text().startswith(
        f"* generated by laveff.cards.write_cards ('laveff cards') from 7 fit records; run {TAG}")
    text = (root / "reports" / "cards.md").read_text()
    assert "The other 5 bins of the release were kept as committed" in text
    assert "2 of 2 played bins pass" in text


def test_a_replaced_bin_that_misses_is_left_out(root, played, tmp_path):
    build = make_build(tmp_path / "build", NFET)
    played[1].add(("nfet_01v8", (2.0, 0.15), 25))
    before = snapshot(root)
    commit(build, replace=["nfet_01v8:2/0.15:25"])
    names = sorted(path.name for path in (root / "models" / "fits").iterdir())
    assert names == sorted(set(NFET + PFET) - {NFET[1]})
    for name in names:
        assert (root / "models" / "fits" / name).read_bytes() == before[f"models/fits/{name}"]
    assert "card:nfet_01v8:2x0.15:025C" in (build / "misses.txt").read_text()


def test_replace_of_a_bin_that_the_build_lacks_fails(root, played, tmp_path):
    build = make_build(tmp_path / "build", NFET)
    before = snapshot(root)
    with pytest.raises(kit.KitError, match=r"pfet_01v8 1/0\.15 at 25 C, which --replace names"):
        commit(build, replace=["nfet_01v8:2/0.15:25", "pfet_01v8:1/0.15:25"])
    assert snapshot(root) == before and played[0] == []


def test_replace_fails_when_a_kept_bin_has_no_committed_tempco(root, played, tmp_path):
    build = make_build(tmp_path / "build", NFET)
    (root / "models" / "tempco" / PFET[0]).unlink()
    before = snapshot(root)
    with pytest.raises(kit.KitError, match="so its bin cannot be kept"):
        commit(build, replace=["nfet_01v8:2/0.15:25"])
    assert snapshot(root) == before and played[0] == []


@pytest.mark.parametrize("text, said", [
    ("nfet_01v8:2x0.15:25", "is not DEVICE:W/L:T"),
    ("nfet_01v8:2/0.15", "is not DEVICE:W/L:T"),
    ("nfet_01v8:2/0.15:25.5", "is not DEVICE:W/L:T"),
    ("nokit:2/0.15:25", "unknown device"),
    ("nfet_01v8:3/0.15:25", "is not swept"),
    ("nfet_01v8:2/0.15:0", "not a training temperature"),
    ("nfet_01v8:2/0.15:124", "not a training temperature"),
])
def test_a_garbled_or_unknown_bin_is_refused(text, said):
    with pytest.raises(kit.KitError, match=said):
        release.parse_bins([text])


def test_bins_are_read_in_order_once_each():
    assert release.parse_bins(["pfet_01v8:1/0.15:-40", "nfet_01v8:2/0.15:125", "pfet_01v8:1/0.15:-40"]) == [
        ("pfet_01v8", (1.0, 0.15), -40), ("nfet_01v8", (2.0, 0.15), 125)]


def test_replace_without_commit_is_refused(root, played, tmp_path):
    build = make_build(tmp_path / "build", NFET)
    with pytest.raises(kit.KitError, match="needs --commit"):
        cli.select_cards(build, build / "models" / "cards", 1, False, replace=["nfet_01v8:2/0.15:25"])
    assert played[0] == []


def test_select_help_says_what_a_commit_writes(capsys):
    with pytest.raises(SystemExit):
        cli.main(["select", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    for name in ("models/fits", "models/tempco", "models/cards", "reports/cards.md", "reports/cards/", "--replace"):
        assert name in text
