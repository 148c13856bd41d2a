import os
from pathlib import Path

import pytest

from egcarry import chain
from egcarry.corners import corner
from egcarry.pending import read

ROOT = Path(__file__).resolve().parent.parent

# These tests read the libraries and extracted netlists of 'make char'. EGCARRY_BUILD names
# another build folder. A missing file fails with the command that makes it.
BUILD = Path(os.environ.get("EGCARRY_BUILD", ROOT / "build"))

pytestmark = pytest.mark.built


@pytest.fixture(scope="module")
def chain_run(kit, tmp_path_factory):
    at = corner(chain.CORNER, kit)
    runs = tmp_path_factory.mktemp("chain")
    return at, runs, chain.run_chain(kit, at, build=BUILD, runs=runs)


# WHOLE PATH
# The specification's timed-path bound, an accuracy gate: no pending row can stand for it.
@pytest.mark.parametrize("input_edge", chain.EDGES)
def test_chain_path(chain_run, input_edge):
    _, _, result = chain_run
    path = [row for row in chain.path_rows(result.rows) if row.input_edge == input_edge][0]
    assert abs(path.delay_error) <= chain.PATH_BOUND, (
        f"whole path, {input_edge} input: STA {1e3 * path.sta_delay:.2f} ps against ngspice "
        f"{1e3 * path.spice_delay:.2f} ps, {100 * path.delay_error:+.1f} %")


# STAGES PAST 10 %
def test_chain_stages_pending(chain_run):
    _, _, result = chain_run
    problems = chain.check_pending(result.rows, read(ROOT / "signoff" / "pending"))
    assert not problems, "\n".join(problems)


# STAGE-1 CAPACITANCE (issue 13)
@pytest.fixture(scope="module")
def stage1(kit, chain_run):
    at, runs, result = chain_run
    return chain.stage1_check(kit, at, result.rows, build=BUILD, runs=runs)


@pytest.mark.parametrize("edge", chain.EDGES)
def test_stage1_capacitance(stage1, edge):
    comparison = stage1.comparisons[edge]
    assert comparison.passed, (
        f"{edge} at n1: written fanout {1e3 * comparison.written:.3f} fF against the matched "
        f"{1e3 * comparison.matched:.3f} fF, {100 * comparison.error:+.1f} %")
