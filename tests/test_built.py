import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from egcarry.liberty.interp import bilinear

ROOT = Path(__file__).resolve().parent.parent

# These tests read the libraries and extracted netlists of 'make char'. EGCARRY_BUILD names
# another build folder. A missing file fails with the command that makes it.
BUILD = Path(os.environ.get("EGCARRY_BUILD", ROOT / "build"))

pytestmark = pytest.mark.built


# The chain and the training paths run in 'egcarry paths', after char in .ci/run.

# A21OI USED AS NOR2 (design review, finding 2)
# OpenSTA on tests/cases/tied/nor2.v, A2 tied high, at typ_nom_25 with the built library. The B1
# arrival must be the written table of the one reachable state (A1 0, A2 1), not the slowest
# state's. The point lies off the grid on both axes.
TIED = ROOT / "tests" / "cases" / "tied"
TIED_SLEW, TIED_LOAD = 0.2, 0.03
REACHABLE = "!A1&A2"


def written_tables(path, cell, pin):
    """Each `when` of a pin's arcs to its cell_rise and cell_fall (index_1, index_2, values)."""
    library = parse_liberty(Path(path).read_text())
    found = {}
    for output in library.get_group("cell", cell).get_groups("pin"):
        for timing in output.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') != pin:
                continue
            tables = {}
            for name in ("cell_rise", "cell_fall"):
                group = timing.get_groups(name)[0]
                axis = [[float(x) for x in str(group[key][0]).strip('"').split(",")]
                        for key in ("index_1", "index_2")]
                values = [[float(x) for x in str(row).strip('"').split(",")] for row in group["values"]]
                tables[name] = (axis[0], axis[1], values)
            found[str(timing["when"]).strip('"')] = tables
    return found


@pytest.fixture(scope="module")
def tied_arrivals(tmp_path_factory):
    library = BUILD / "lib" / "typ_nom_25" / "sg13g2_a21oi_1.lib"
    if not library.is_file():
        pytest.fail(f"{library} missing: run 'make char'")
    assert shutil.which("sta"), "sta not found on PATH"
    folder = tmp_path_factory.mktemp("tied")
    script = folder / "run.tcl"
    script.write_text(f"set library {library}\nset netlist {TIED / 'nor2.v'}\n"
                      f"set slew {TIED_SLEW}\nset load {TIED_LOAD}\nsource {TIED / 'nor2.tcl'}\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0 and not done.stderr.strip(), done.stdout + done.stderr
    arrivals = {edge: float(value)
                for edge, value in re.findall(r"^nor2 arrival (rise|fall) (\S+)$", done.stdout, re.M)}
    assert sorted(arrivals) == ["fall", "rise"], done.stdout
    return library, arrivals


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_tied_a21oi_times_reachable_state(tied_arrivals, edge):
    library, arrivals = tied_arrivals
    tables = written_tables(library, "sg13g2_a21oi_1", "B1")
    assert sorted(tables) == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    delays = {when: bilinear(*found[f"cell_{edge}"], TIED_SLEW, TIED_LOAD) for when, found in tables.items()}
    assert arrivals[edge] == pytest.approx(delays[REACHABLE], rel=1e-4)
    slowest = max(delays, key=delays.get)
    if slowest != REACHABLE:
        assert arrivals[edge] < delays[slowest] * (1 - 1e-3)


# The case tells the states apart only where the reachable state is not the slowest: on the
# rising output, the slowest is A1&!A2 by more than 1 % at this point.
def test_tied_case_tells_states_apart(tied_arrivals):
    library, _ = tied_arrivals
    tables = written_tables(library, "sg13g2_a21oi_1", "B1")
    delays = {when: bilinear(*found["cell_rise"], TIED_SLEW, TIED_LOAD) for when, found in tables.items()}
    slowest = max(delays, key=delays.get)
    assert slowest != REACHABLE and delays[slowest] > 1.01 * delays[REACHABLE], delays
