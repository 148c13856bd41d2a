import dataclasses

import pytest

from egcarry import cells, paths
from egcarry.paths import PathCase, Receiver, Stage

# THE CLASSES
# One class is one arc of the cell table: a pin under one side state.
CELLS = ("sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_xor2_1",
         "sg13g2_mux2_1", "sg13g2_buf_8")
CLASSES = [arc for name in CELLS for arc in cells.arcs(name)]

# LIMITS
STAGES_LEAST, STAGES_MOST = 5, 8
FANOUT_LEAST, FANOUT_MOST = 1, 4
LARGE_LOAD = 0.2          # pF on out after buf_8
SMALL_LOAD = 0.010        # pF on out of every other path, about four inv_1 inputs
USES = ("choose", "show")


def missing(cases, first=1):
    """The classes that no on-path stage from number first on selects, in the order of CLASSES."""
    seen = {paths.arc_of(stage) for case in cases for stage in case.stages if stage.number >= first}
    return [arc for arc in CLASSES if arc not in seen]


def fanout(stage):
    # The next stage, or the port out on the last one, counts as one input.
    return 1 + len(stage.fanout)


def problems(case):
    found = []
    if not STAGES_LEAST <= len(case.stages) <= STAGES_MOST:
        found.append(f"{case.name}: {len(case.stages)} stages")
    for stage in case.stages:
        if not FANOUT_LEAST <= fanout(stage) <= FANOUT_MOST:
            found.append(f"{case.name} stage {stage.number}: fanout {fanout(stage)}")
    return found


def ends_large(case):
    return case.stages[-1].cell == "sg13g2_buf_8" and case.load >= LARGE_LOAD


def shape(case):
    return tuple((s.cell, s.pin, tuple(sorted(s.ties.items())),
                  tuple((r.cell, r.pin, tuple(sorted(r.ties.items()))) for r in s.fanout))
                 for s in case.stages)


@pytest.fixture(scope="module")
def sets():
    return {use: paths.cases(use=use) for use in USES}


# COVERAGE
def test_twenty_two_classes():
    assert len(CLASSES) == 22


@pytest.mark.parametrize("use", USES)
def test_every_class_on_path(sets, use):
    assert sets[use]
    assert missing(sets[use]) == []


# The source at in drives stage 1, so only a later stage puts its pin on a timed net.
@pytest.mark.parametrize("use", USES)
def test_every_class_loads_a_stage(sets, use):
    assert missing(sets[use], first=2) == []


@pytest.mark.parametrize("left_out", CLASSES, ids=lambda arc: f"{arc.cell}:{arc.key}")
def test_coverage_reports_a_left_out_class(sets, left_out):
    made_up = [dataclasses.replace(case, stages=tuple(
        stage for stage in case.stages if paths.arc_of(stage) != left_out))
        for case in sets["choose"]]
    assert missing(made_up) == [left_out]


def test_coverage_of_nothing_reports_every_class():
    assert missing([]) == CLASSES


def test_coverage_past_stage_one_skips_stage_one(sets):
    first_only = [dataclasses.replace(case, stages=case.stages[:1]) for case in sets["choose"]]
    assert missing(first_only) != CLASSES
    assert missing(first_only, first=2) == CLASSES


# SHAPE OF EACH PATH
@pytest.mark.parametrize("use", USES)
def test_stages_and_fanouts(sets, use):
    assert [problem for case in sets[use] for problem in problems(case)] == []


@pytest.mark.parametrize("use", USES)
def test_one_path_ends_in_buf_8_on_a_large_load(sets, use):
    assert len([case for case in sets[use] if ends_large(case)]) == 1
    assert {case.load for case in sets[use] if not ends_large(case)} == {SMALL_LOAD}


@pytest.mark.parametrize("use", USES)
def test_file_name_follows_use(sets, use):
    assert all(case.name.startswith(f"{use}_") for case in sets[use])


# LIMITS OF THE SHAPE CHECK
def _made_up(stage_count, receivers):
    stage = Stage(1, "sg13g2_inv_1", "A", {}, (Receiver("sg13g2_inv_1", "A", {}),) * receivers)
    stages = tuple(dataclasses.replace(stage, number=n) for n in range(1, stage_count + 1))
    return PathCase("made_up", "choose", 0.010, stages)


@pytest.mark.parametrize("stage_count", [STAGES_LEAST, STAGES_MOST])
def test_shape_check_takes_the_ends(stage_count):
    assert problems(_made_up(stage_count, 0)) == []
    assert problems(_made_up(stage_count, FANOUT_MOST - 1)) == []


@pytest.mark.parametrize("stage_count", [STAGES_LEAST - 1, STAGES_MOST + 1])
def test_shape_check_refuses_stage_count(stage_count):
    assert problems(_made_up(stage_count, 0)) == [f"made_up: {stage_count} stages"]


def test_shape_check_refuses_fanout_past_four():
    case = _made_up(STAGES_LEAST, FANOUT_MOST)
    assert len(problems(case)) == STAGES_LEAST
    assert problems(case)[0] == "made_up stage 1: fanout 5"


def test_large_load_check_takes_buf_8_and_load_apart():
    case = _made_up(STAGES_LEAST, 0)
    last = dataclasses.replace(case.stages[-1], cell="sg13g2_buf_8")
    on_buf = dataclasses.replace(case, stages=case.stages[:-1] + (last,))
    assert ends_large(dataclasses.replace(on_buf, load=LARGE_LOAD))
    assert not ends_large(dataclasses.replace(on_buf, load=0.199))
    assert not ends_large(dataclasses.replace(case, load=LARGE_LOAD))


# THE TWO SETS
def test_no_path_in_both_sets(sets):
    chosen, shown = sets["choose"], sets["show"]
    assert chosen and shown
    assert not {case.name for case in chosen} & {case.name for case in shown}
    assert not {shape(case) for case in chosen} & {shape(case) for case in shown}


def test_sets_alike_in_make_up(sets):
    def make_up(cases):
        return sorted(len(case.stages) for case in cases), sorted(
            fanout(stage) for case in cases for stage in case.stages)

    assert make_up(sets["choose"]) == make_up(sets["show"])


def test_same_path_under_another_name_is_caught(sets):
    copy = dataclasses.replace(sets["show"][0], name="choose_9", use="choose")
    assert {shape(copy)} & {shape(case) for case in sets["show"]}
    assert not {shape(copy)} & {shape(case) for case in sets["choose"]}
