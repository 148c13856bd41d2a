import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from egcarry.adders.yosys import YosysError, bind, map_small, prove
from egcarry.cells import CELLS
from egcarry.liberty import corner_library
from test_corner_library import AREA, write_cells

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "adders"
RIPPLE = CASES / "ripple_4.v"
SWAPPED = ROOT / "tests" / "faults" / "adder_swapped_merge.patch"
BUILD = Path(os.environ.get("EGCARRY_BUILD", ROOT / "build"))

# ripple_4.v by cell, as its instance lines give them.
RIPPLE_CELLS = {"sg13g2_a21oi_1": 4, "sg13g2_buf_8": 1, "sg13g2_inv_1": 4, "sg13g2_mux2_1": 1,
                "sg13g2_nand2_2": 4, "sg13g2_o21ai_1": 2, "sg13g2_xor2_1": 6}


@pytest.fixture
def corner(tmp_path, header):
    """A build folder with made-up per-cell libraries of the seven cells at typ_nom_25 and their
    combined library."""
    build = tmp_path / "build"
    write_cells(build, header)
    corner_library.write(build, "typ_nom_25")
    return build


def combined(build):
    return build / "lib" / "egcarry_typ_nom_25.lib"


def per_cell(build):
    return sorted((build / "lib" / "typ_nom_25").glob("*.lib"))


def patched(tmp_path, patch):
    """A copy of the netlist that the patch names, with the patch applied, and its width."""
    target = re.search(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M).group(1)
    copy = tmp_path / Path(target).name
    subprocess.run(["patch", "--quiet", "-o", str(copy), str(ROOT / target), str(patch)], check=True)
    width = int(re.search(r"input\s*\[(\d+):0\]\s*a\b", copy.read_text()).group(1)) + 1
    return copy, width


# PROOF
def test_ripple_proves(tmp_path, corner):
    log = prove(RIPPLE, 4, combined(corner), tmp_path / "prove")
    assert "SAT proof finished - no model found: SUCCESS!" in log.read_text()
    assert (tmp_path / "prove" / "prove_ripple_4.ys").is_file()


# The carry into bit 2 and bit 2's generate trade pins on the ripple's merge gm_2_2.
RIPPLE_SWAP = """--- a/tests/cases/adders/ripple_4.v
+++ b/tests/cases/adders/ripple_4.v
@@ -29,1 +29,1 @@
-  sg13g2_a21oi_1 gm_2_2 (.A1(inv_2_1_y), .A2(gm_1_1_y), .B1(inv_2_1_1_y), .Y(gm_2_2_y));
+  sg13g2_a21oi_1 gm_2_2 (.A1(inv_2_1_y), .A2(inv_2_1_1_y), .B1(gm_1_1_y), .Y(gm_2_2_y));
"""


def test_swapped_ripple_merge_fails_the_proof(tmp_path, corner):
    patch = tmp_path / "ripple_swap.patch"
    patch.write_text(RIPPLE_SWAP)
    netlist, width = patched(tmp_path, patch)
    assert width == 4
    with pytest.raises(YosysError, match="differs from a \\+ b at width 4: SAT found a counterexample"):
        prove(netlist, width, combined(corner), tmp_path / "prove")


def test_planted_swapped_merge_fails_the_proof(tmp_path, corner):
    # tests/faults/adder_swapped_merge.patch, on a copy of the netlist it names.
    netlist, width = patched(tmp_path, SWAPPED)
    prove(CASES / netlist.name, width, combined(corner), tmp_path / "whole")
    refused = f"differs from a \\+ b at width {width}: SAT found a counterexample"
    with pytest.raises(YosysError, match=refused):
        prove(netlist, width, combined(corner), tmp_path / "prove")


@pytest.mark.parametrize("name", ["kogge_stone_8", "sparse_tree_8"])
def test_committed_netlists_prove_and_bind(tmp_path, corner, name):
    netlist = CASES / f"{name}.v"
    prove(netlist, 8, combined(corner), tmp_path / "prove")
    found = bind(netlist, per_cell(corner), tmp_path / "bind")
    assert set(found["cells"]) <= set(CELLS)


def test_missing_liberty_fails_the_proof(tmp_path):
    with pytest.raises(YosysError, match="egcarry_typ_nom_25.lib: no such library"):
        prove(RIPPLE, 4, tmp_path / "egcarry_typ_nom_25.lib", tmp_path / "prove")


def test_wrong_width_fails_the_proof(tmp_path, corner):
    with pytest.raises(YosysError, match="No matching port"):
        prove(RIPPLE, 5, combined(corner), tmp_path / "prove")


def test_cell_the_liberty_lacks_fails_the_proof(tmp_path, corner):
    netlist = tmp_path / "ripple_4.v"
    netlist.write_text(RIPPLE.read_text().replace("sg13g2_inv_1 inv_2_3", "sg13g2_inv_2 inv_2_3"))
    with pytest.raises(YosysError, match="sg13g2_inv_2"):
        prove(netlist, 4, combined(corner), tmp_path / "prove")


def test_undriven_net_fails_the_proof(tmp_path, corner):
    netlist = tmp_path / "ripple_4.v"
    netlist.write_text(RIPPLE.read_text().replace(".A2(gn_0_0_y)", ".A2(floating)")
                       .replace("  wire buf_1_2_x;", "  wire buf_1_2_x;\n  wire floating;"))
    with pytest.raises(YosysError, match="problems in 'check -assert'"):
        prove(netlist, 4, combined(corner), tmp_path / "prove")


# BINDING
def test_bind_counts_cells(tmp_path, corner):
    found = bind(RIPPLE, per_cell(corner), tmp_path / "bind")
    assert found["cells"] == RIPPLE_CELLS
    area = sum(AREA[name] * count for name, count in RIPPLE_CELLS.items())
    assert found["area"] == pytest.approx(area)


@pytest.mark.parametrize("left_out", ["sg13g2_mux2_1", "sg13g2_xor2_1"])
def test_bind_fails_by_the_missing_cell(tmp_path, corner, left_out):
    (corner / "lib" / "typ_nom_25" / f"{left_out}.lib").unlink()
    with pytest.raises(YosysError, match=f"holds cell {left_out}$"):
        bind(RIPPLE, per_cell(corner), tmp_path / "bind")


def test_bind_names_the_missing_cell_from_yosys(tmp_path, corner):
    # Ordered connections, which the netlist's own scan does not take: Yosys names the cell.
    netlist = tmp_path / "ripple_4.v"
    netlist.write_text(RIPPLE.read_text().replace(
        "sum_1_4 (.A0(inv_0_1_y), .A1(gn_0_0_y), .S(h_1_0_y), .X(s[1]))",
        "sum_1_4 (inv_0_1_y, gn_0_0_y, h_1_0_y, s[1])"))
    (corner / "lib" / "typ_nom_25" / "sg13g2_mux2_1.lib").unlink()
    with pytest.raises(YosysError, match="holds cell sg13g2_mux2_1 \\(instance sum_1_4\\)"):
        bind(netlist, per_cell(corner), tmp_path / "bind")


def test_bind_fails_on_a_missing_library_file(tmp_path, corner):
    libraries = per_cell(corner) + [corner / "lib" / "typ_nom_25" / "sg13g2_nor2_1.lib"]
    with pytest.raises(YosysError, match="sg13g2_nor2_1.lib: no such library"):
        bind(RIPPLE, libraries, tmp_path / "bind")


def test_yosys_warning_fails_the_binding(tmp_path, corner):
    # A two-bit net on a one-bit pin: hierarchy warns that it resizes the port, and goes on.
    netlist = tmp_path / "ripple_4.v"
    netlist.write_text(RIPPLE.read_text().replace("gn_0_0 (.A(a[0])", "gn_0_0 (.A({1'b0, a[0]})"))
    with pytest.raises(YosysError, match="warned 1 times, first 'Warning: Resizing cell port"):
        bind(netlist, per_cell(corner), tmp_path / "bind")


def test_undriven_port_fails_the_binding(tmp_path, corner):
    netlist = tmp_path / "ripple_4.v"
    netlist.write_text(RIPPLE.read_text().replace(".X(s[3])", ".X(loose)")
                       .replace("  wire buf_1_2_x;", "  wire buf_1_2_x;\n  wire loose;"))
    with pytest.raises(YosysError, match="problems in 'check -assert'"):
        bind(netlist, per_cell(corner), tmp_path / "bind")


# MAPPING THE SMALL DESIGN
def test_map_small_onto_made_up_library(tmp_path, corner):
    found = map_small(combined(corner), tmp_path / "map")
    assert set(found["cells"]) <= set(CELLS)
    assert sum(found["cells"].values()) > 0


def test_map_small_refuses_a_library_of_too_few_cells(tmp_path, header):
    # Yosys 0.69's ABC refuses a library of fewer than three cell classes.
    build = tmp_path / "build"
    write_cells(build, header, ("sg13g2_inv_1", "sg13g2_nand2_2"))
    corner_library.write(build, "typ_nom_25")
    with pytest.raises(YosysError, match="Library with only 2 cell classes cannot be used"):
        map_small(combined(build), tmp_path / "map")


@pytest.mark.built
def test_map_small_onto_the_built_library(tmp_path):
    folder = BUILD / "lib" / "typ_nom_25"
    assert folder.is_dir(), f"{folder} missing: run 'make char'"
    build = tmp_path / "build"
    shutil.copytree(folder, build / "lib" / "typ_nom_25")
    library = corner_library.write(build, "typ_nom_25")
    found = map_small(library, tmp_path / "map")
    assert set(found["cells"]) <= set(CELLS)
    assert sum(found["cells"].values()) > 0
