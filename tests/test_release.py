import json
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from laveff import cards, kit, playback, release
from laveff.peer import Figures, Worst

SIZE = (0.65, 0.15)


def figures(above, below):
    return Figures(Worst(above / 5, 0, (0.8, 0.1, 0.0)), Worst(above, 1, (0.8, 0.1, 0.0)),
                   Worst(below, 2, (0.3, 1.0, 0.0)))


@pytest.mark.parametrize("temp, card", [(-40, -40), (0, 25), (25, 25), (100, 125), (125, 125), (150, 150)])
def test_each_corner_plays_the_card_of_the_nearest_training_temperature(temp, card):
    assert playback.card_temperature(temp) == card


@pytest.mark.parametrize("first, second", [(4.0, 4.9), (4.9, 4.0)])
def test_judge_keeps_the_worst_corner_of_a_card_in_either_order(first, second):
    found = {0: {("nfet_01v8", SIZE, "held_out"): figures(first, 0.1)},
             25: {("nfet_01v8", SIZE, "held_out"): figures(second, 0.2)}}
    worst, misses = release.judge(found)
    row = worst[("nfet_01v8", SIZE, 25)]
    assert row["above"][0] == 4.9 and row["below"][0] == 0.2
    assert row["above"][1][0] == (0 if first > second else 25)
    assert not misses


@pytest.mark.parametrize("above, below, missed", [
    (5.01, 0.1, True), (4.99, 0.1, False), (1.0, 1.01, True), (1.0, 0.99, False),
])
def test_judge_just_past_and_just_under_each_limit(above, below, missed):
    worst, misses = release.judge({150: {("pfet_01v8", (1.0, 0.15), "held_out"): figures(above, below)}})
    assert (("pfet_01v8", (1.0, 0.15), 150) in misses) is missed


def test_a_miss_is_listed_with_its_figures():
    _, misses = release.judge({100: {("nfet_01v8", SIZE, "training"): figures(7.82, 0.31)}})
    [row] = release.miss_rows(misses)
    assert row.startswith("card:nfet_01v8:0.65x0.15:125C")
    assert "7.82% above vth at 100 C (training grid)" in row and "0.31% of Ion below" in row


class InProcess:
    def __init__(self, max_workers):
        assert max_workers >= 1

    def __enter__(self):
        return self

    def __exit__(self, *problem):
        return False

    def map(self, function, items):
        return list(map(function, items))


@pytest.mark.parametrize("labels, corners", [
    (["025C"], [0, 25]), (["125C"], [100, 125]), (["m40C", "150C"], [-40, 150]),
])
def test_select_plays_only_the_corners_of_the_cards_it_writes(tmp_path, monkeypatch, labels, corners):
    cases = Path(__file__).resolve().parent / "cases" / "commit"
    records = []
    for label in labels:
        name = f"nfet_01v8_2x0.15_{label}.json"
        records.append({**json.loads((cases / "fits" / name).read_text()), "_source": str(cases / "fits" / name)})
        (tmp_path / "tempco").mkdir(exist_ok=True)
        shutil.copy(cases / "tempco" / name, tmp_path / "tempco" / name)
    played = []

    def play(folder, temp, workdir):
        played.append(temp)
        key = ("nfet_01v8", (2.0, 0.15), "held_out")
        return {key: figures(1.0, 0.1)}, {key: (np.array([1.0]), np.array([0.1]))}

    monkeypatch.setattr(release, "ProcessPoolExecutor", InProcess)
    monkeypatch.setattr(playback, "play", play)
    worst, misses = release.select(records, tmp_path / "tempco", tmp_path / "out", tmp_path / "work", tag="test run")
    assert sorted(played) == corners
    assert sorted(worst) == sorted({("nfet_01v8", (2.0, 0.15), playback.card_temperature(temp)) for temp in corners})
    assert not misses


# PER-POINT ERRORS

def points(above, below, device="nfet_01v8", size=SIZE, grid="held_out"):
    return {(device, size, grid): (np.array(above, dtype=float), np.array(below, dtype=float))}


def spread(seed=7):
    generator = np.random.default_rng(seed)
    errors = {}
    for temp in kit.temperatures():
        errors[temp] = {}
        for device in kit.devices()["devices"]:
            errors[temp].update(points(10 ** generator.uniform(-4, 0.8, 400), 10 ** generator.uniform(-6, -0.5, 300),
                                       device, (1.0, 0.15)))
    return errors


def test_histograms_are_small_pngs_named_in_the_report(tmp_path):
    errors = spread()
    written = release.histograms(errors, tmp_path / "cards", "test run")
    assert [path.name for path in written] == list(release.HISTOGRAMS.values())
    for path in written:
        data = path.read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 100_000
        assert struct.unpack(">II", data[16:24]) == (600, 400)
    text = "\n".join(release.distribution(errors))
    for name in release.HISTOGRAMS.values():
        assert f"(cards/{name})" in text
    assert "| 150 C (extrapolated) |" in text and "| pfet_01v8_hvt |" in text


@pytest.mark.parametrize("errors", [{}, {25: {}}, {25: points([], [])}])
def test_histograms_refuse_an_empty_input(errors, tmp_path):
    with pytest.raises(cards.CardError, match="no playback errors") as caught:
        release.histograms(errors, tmp_path / "cards", "test run")
    assert "\n" not in str(caught.value)
    assert not (tmp_path / "cards").exists()


@pytest.mark.parametrize("above", [[1.0, float("nan")], [1.0, -0.5], [[1.0, 2.0]]])
def test_garbled_errors_fail(above, tmp_path):
    with pytest.raises(cards.CardError, match="not a list of finite errors"):
        release.histograms({25: points(above, [0.1])}, tmp_path / "cards", "test run")


@pytest.mark.parametrize("above, below", [
    ([5.0, 5.000001], [1.0, 1.000001]),
    ([5.000001, 5.0], [1.000001, 1.0]),
])
def test_a_point_on_the_limit_is_within_it_in_either_order(above, below):
    counted = release.shares({150: points(above, below, "pfet_01v8")})
    assert counted["device"]["pfet_01v8"] == {"above": (2, 1), "below": (2, 1)}
    assert counted["temperature"][150] == {"above": (2, 1), "below": (2, 1)}
    rows = release.distribution({150: points(above, below, "pfet_01v8")})
    assert "| pfet_01v8 | 2 | 1 (50%) | 2 | 1 (50%) |" in rows
    assert "| 150 C (extrapolated) | 2 | 1 (50%) | 2 | 1 (50%) |" in rows


def test_shares_split_by_device_and_corner():
    errors = {0: {**points([1.0, 6.0], [0.1]), **points([2.0], [], "pfet_01v8")},
              25: points([3.0], [0.4]),
              100: points([7.0, 8.0, 0.5], [1.5, 0.2], grid="training")}
    counted = release.shares(errors)
    assert counted["device"] == {"nfet_01v8": {"above": (6, 3), "below": (4, 1)},
                                 "pfet_01v8": {"above": (1, 0), "below": (0, 0)}}
    assert counted["temperature"] == {0: {"above": (3, 1), "below": (1, 0)}, 25: {"above": (1, 0), "below": (1, 0)},
                                      100: {"above": (3, 2), "below": (2, 1)}}
    rows = release.distribution(errors)
    assert "| pfet_01v8 | 1 | 0 | 0 | no points |" in rows
    # nfet at 0 and 25 C is one bin, the 25 C card's
    assert "Every point of the 3 played bins" in rows[2]


def test_errors_saved_and_read_back_exactly(tmp_path):
    errors = spread()
    for temp, found in errors.items():
        release.save_errors(temp, found, tmp_path / f"errors_{kit.temp_label(temp)}.npz")
    loaded = release.load_errors(tmp_path)
    assert sorted(loaded) == sorted(errors)
    for temp, found in errors.items():
        assert loaded[temp].keys() == found.keys()
        for key, (above, below) in found.items():
            assert np.array_equal(loaded[temp][key][0], above) and np.array_equal(loaded[temp][key][1], below)


def test_missing_or_garbled_saved_errors_fail(tmp_path):
    with pytest.raises(cards.CardError, match="no playback errors in"):
        release.load_errors(tmp_path)
    (tmp_path / "errors_025C.npz").write_bytes(b"not an archive")
    with pytest.raises(cards.CardError, match="cannot be read"):
        release.load_errors(tmp_path)
    one_side = {"nfet_01v8:0.65:0.15:held_out:above": [1.0]}
    np.savez_compressed(tmp_path / "errors_025C.npz", temp=np.array(25), **one_side)
    with pytest.raises(cards.CardError, match="lacks one side of vth"):
        release.load_errors(tmp_path)


def test_report_gains_the_distribution_only_with_errors():
    found = {25: {("nfet_01v8", SIZE, "held_out"): figures(4.0, 0.1)}}
    worst, misses = release.judge(found)
    records = [{"device": "nfet_01v8", "geometry": list(SIZE), "temp": 25}]
    assert "## Error distribution" not in release.markdown(worst, misses, records, "test run")
    text = release.markdown(worst, misses, records, "test run", {25: points([4.0, 0.2], [0.1])})
    assert "## Error distribution" in text and "| nfet_01v8 | 2 | 0 | 1 | 0 |" in text
