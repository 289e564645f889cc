import dataclasses
import shutil

import pytest

from laveff import kit
from laveff.effort import header, paths, pathstudy, surface, table
from laveff.effort.paths import PathSpec, StageSpec

from test_paths import ROWS, SURFACES, THREE

PS, FF = 1e-12, 1e-15
TABLES = kit.ROOT / "models" / "effort"
MUX = "sky130_fd_sc_hd__mux2i_1"
NOR = "sky130_fd_sc_hd__nor2_4"
INV = "sky130_fd_sc_hd__inv_2"
NEG = "negative_unate"


@pytest.fixture(scope="module")
def config():
    return pathstudy.settings()


@pytest.fixture(scope="module")
def corners(config):
    return pathstudy.read_corners(TABLES, config.temps, header.read(), list(pathstudy.arc_choices()))


@pytest.fixture(scope="module")
def driver():
    return paths.load().driver


def never(path):
    return []


# DRAW

def test_one_seed_draws_the_same_paths_and_another_seed_others(config):
    choices = pathstudy.arc_choices()
    first, _ = pathstudy.draw(config, choices, never)
    again, _ = pathstudy.draw(config, choices, never)
    other, _ = pathstudy.draw(dataclasses.replace(config, seed=config.seed + 1), choices, never)
    assert first == again
    assert first != other
    assert len(first) == config.count


def test_drawn_stages_lie_in_the_fanout_range_and_inside_every_surface(config, corners, driver):
    drawn, redraws = pathstudy.draw(config, pathstudy.arc_choices(), lambda path: pathstudy.outside(driver, path, corners))
    assert redraws <= config.redraw_limit
    whole = paths.Paths(driver, drawn)
    for path in drawn:
        assert 4 <= len(path.stages) <= 6
        assert all(1 <= stage.fanout <= 8 for stage in path.stages)
        assert any(6 <= stage.fanout <= 8 for stage in path.stages)
        for corner in corners.values():
            for edge in paths.EDGES:
                _, stages = paths.stages_of(whole, path, corner.rows, edge)
                for stage, load in zip(stages, paths.loads(stages)):
                    axis = corner.surfaces[stage.arc.cell][stage.key].delay.x
                    assert axis[0] <= load <= axis[-1]


def test_a_stage_outside_the_load_axis_is_refused(corners, driver):
    # eight nor2_4 B pins are 72.5 fF at 25 C, past the 72.34 fF end of mux2i_1's axis
    heavy = PathSpec("heavy", (StageSpec(MUX, "A0", NEG, 8), StageSpec(NOR, "B", NEG, 1)))
    lighter = PathSpec("lighter", (StageSpec(MUX, "A0", NEG, 7), StageSpec(NOR, "B", NEG, 1)))
    reasons = pathstudy.outside(driver, heavy, corners)
    assert reasons and all("stage 1 (mux2i_1 A0->Y, fanout 8)" in reason for reason in reasons)
    assert any("at 25 C" in reason for reason in reasons)
    assert pathstudy.outside(driver, lighter, corners) == []
    with pytest.raises(paths.PathError, match="the study refuses the path"):
        pathstudy.check_inside(driver, [lighter, heavy], corners)
    pathstudy.check_inside(driver, [lighter], corners)


def refusing(count):
    calls = []

    def refused(path):
        calls.append(path)
        return ["outside"] if len(calls) <= count else []

    return refused


def test_redraws_are_counted_up_to_the_limit_and_one_more_fails(config):
    choices = pathstudy.arc_choices()
    limited = dataclasses.replace(config, count=1, redraw_limit=3)
    assert pathstudy.draw(limited, choices, refusing(3))[1] == 3
    with pytest.raises(paths.PathError, match="4 draws refused, more than the limit of 3"):
        pathstudy.draw(limited, choices, refusing(4))


# SETTINGS

GOOD = """seed = 5
count = 6
stages = [4, 6]
fanouts = [1, 8]
heavy_fanouts = [6, 8]
redraw_limit = 10
temps = [-40, 25, 150]
fall_start = 5.1e-9
stop = 10.1e-9
"""


def settings_of(tmp_path, text):
    path = tmp_path / "stage_study.toml"
    path.write_text(text)
    return pathstudy.settings(path)


def test_settings_read_a_good_file(tmp_path):
    found = settings_of(tmp_path, GOOD)
    assert (found.seed, found.count, found.fanouts, found.temps) == (5, 6, (1, 8), (-40, 25, 150))


@pytest.mark.parametrize("old, new, said", [
    ("fanouts = [1, 8]", "fanouts = [1, 9]", "9 is above 8"),
    ("fanouts = [1, 8]", "fanouts = [0, 8]", "at least 1"),
    ("heavy_fanouts = [6, 8]", "heavy_fanouts = [6, 9]", "9 is above 8"),
    ("stages = [4, 6]", "stages = [6, 4]", "6 is above 4"),
    ("count = 6", "count = 0", "count must be a whole number of at least 1"),
    ("redraw_limit = 10", "redraw_limit = -1", "redraw_limit must be a whole number of at least 0"),
    ("temps = [-40, 25, 150]", "temps = [-40, 26]", "26 C is not a configured temperature"),
    ("temps = [-40, 25, 150]", "temps = [25, 25]", "a temperature repeats"),
    ("fall_start = 5.1e-9", "fall_start = 0.14e-9", "must follow the first edge"),
    ("stop = 10.1e-9", "stop = 5.1e-9", "before the stop"),
    ("seed = 5", "seed = 5\nsize = 3", "size is not a key"),
    ("count = 6\n", "", "count is missing"),
    ("seed = 5", "seed = [5", "not valid TOML"),
])
def test_settings_past_a_limit_or_garbled_fail(tmp_path, old, new, said):
    with pytest.raises(paths.PathError, match=said):
        settings_of(tmp_path, GOOD.replace(old, new))


def test_a_missing_settings_file_fails(tmp_path):
    with pytest.raises(paths.PathError, match="is missing"):
        pathstudy.settings(tmp_path / "nothing.toml")


# INPUTS

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(table.TableError, match="is missing"):
        pathstudy.read_corners(tmp_path, [25], header.read(), [INV])


def test_a_missing_surface_fails(tmp_path):
    shutil.copy(table.table_path(TABLES, 25), table.table_path(tmp_path, 25))
    with pytest.raises(surface.SurfaceError, match="is missing"):
        pathstudy.read_corners(tmp_path, [25], header.read(), [INV])


def test_a_cut_surface_fails(tmp_path):
    shutil.copy(table.table_path(TABLES, 25), table.table_path(tmp_path, 25))
    target = surface.surface_path(tmp_path, INV, 25)
    target.parent.mkdir()
    text = surface.surface_path(TABLES, INV, 25).read_text()
    target.write_text(text[: len(text) // 2])
    with pytest.raises(surface.SurfaceError):
        pathstudy.read_corners(tmp_path, [25], header.read(), [INV])


# CANDIDATES
# The made-up table of the paths bench's tests: R = A log10(s / 10 ps) and S = B log10(s / 10 ps), so the
# ramp candidate adds A log10(s / 10 ps) where the gate correction adds A log10(s / s_nat(h)).
# Rising input: inv_2 fall 36 + 1 = 37 ps, slew 1010 - 10 = 1000 ps;
# a21oi_1 rise 50 + 3 x 2 = 56 ps, slew 90 + 10 x 2 = 110 ps; nand3_1 fall 50 + 4 log10(11) ps.

def test_the_ramp_candidate_reads_the_surface_as_stored():
    driver, stages = paths.stages_of(THREE, THREE.paths[0], ROWS, "rise")
    ramp = paths.predict(driver, stages, SURFACES, 100 * PS, stage_model=paths.RAMP)
    gate = paths.predict(driver, stages, SURFACES, 100 * PS)
    assert [item.delay / PS for item in ramp] == pytest.approx([37, 56, 50 + 4 * 1.0413926851582251], abs=1e-9)
    assert [item.input_slew / PS for item in ramp] == pytest.approx([100, 1000, 110], abs=1e-9)
    assert [item.delay / PS for item in gate] == pytest.approx([37, 53, 54], abs=1e-9)


def result(name, predicted_ps, simulated_ps):
    _, stages = paths.stages_of(THREE, THREE.paths[0], ROWS, "rise")
    predicted = [paths.Predicted(stages[index % len(stages)], FF, 1.0, 10 * PS, value * PS, 10 * PS)
                 for index, value in enumerate(predicted_ps)]
    stages = [paths.StageResult(item, value * PS, 10 * PS, 10 * PS) for item, value in zip(predicted, simulated_ps)]
    return paths.PathResult(name, "rise", 25, stages, sum(simulated_ps) * PS)


def test_a_stage_just_past_its_bound_counts_and_one_on_it_does_not():
    found = result("p", [105.0, 105.1, 22.0, 22.1], [100.0, 100.0, 20.0, 20.0])
    ratios = pathstudy.stage_ratios([found], 5.0, 2 * PS)
    assert [ratio for *_, ratio in ratios] == pytest.approx([1.0, 1.02, 1.0, 1.05])
    figures = pathstudy.Figures("gate", 25, [found], ratios, 0.0, 0)
    assert figures.over == 2
    assert figures.worst_stage[2] == pytest.approx(1.05)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_stage_and_path_are_picked_in_both_orders(order):
    small, large = result("small", [103.0], [100.0]), result("large", [80.0], [100.0])
    figures = pathstudy.Figures("gate", 25, [small, large][::order],
                                pathstudy.stage_ratios([small, large][::order], 5.0, 2 * PS), 0.0, 0)
    assert figures.worst_path is large
    assert figures.worst_stage[0] is large
    found = pathstudy.score("gate", [figures])
    assert found.worst_path_pct == pytest.approx(-20.0)
    assert found.worst_stage_name == "large rise stage 1, inv_2 A->Y fall, fanout 2 at 25 C"


# RANKING

def make(name, path=5.0, over=3, stage=2.0):
    return pathstudy.Score(name, path, over, 100, stage, "a stage")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("better, worse", [
    (make("better", path=-4.0), make("worse", path=5.0)),
    (make("better", path=4.0), make("worse", path=-5.0)),
    (make("better", over=2), make("worse", over=3)),
    (make("better", stage=1.5), make("worse", stage=2.0)),
    # an earlier key decides against the later ones
    (make("better", path=4.0, over=9, stage=9.0), make("worse", path=5.0, over=1, stage=1.0)),
    (make("better", over=2, stage=9.0), make("worse", over=3, stage=1.0)),
])
def test_ranking_picks_by_each_key_in_both_orders(better, worse, order):
    assert [found.candidate for found in pathstudy.rank([better, worse][::order])] == ["better", "worse"]


@pytest.mark.parametrize("bad", [make("nan", path=float("nan")), make("inf", stage=float("inf")),
                                 make("count", over=-1), make("text", over="3")])
def test_ranking_refuses_a_garbled_score(bad):
    with pytest.raises(paths.PathError):
        pathstudy.rank([make("good"), bad])


def test_ranking_nothing_fails():
    with pytest.raises(paths.PathError, match="no candidate"):
        pathstudy.rank([])
