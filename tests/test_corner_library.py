from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from egcarry.adders.yosys import run
from egcarry.cells import CELLS, cell as cell_of
from egcarry.liberty import corner_library
from egcarry.liberty.corner_library import CornerLibraryError
from egcarry.liberty.writer import provenance, write

SHAPE = "signoff/waveform_typ_nom_25.toml"
SENSE = {"sg13g2_inv_1": "negative_unate", "sg13g2_nand2_2": "negative_unate",
         "sg13g2_a21oi_1": "negative_unate", "sg13g2_o21ai_1": "negative_unate",
         "sg13g2_xor2_1": "non_unate", "sg13g2_mux2_1": "positive_unate",
         "sg13g2_buf_8": "positive_unate"}

# Made-up areas, unequal so that a sum over cells tells them apart.
AREA = {name: 5.0 + k for k, name in enumerate(CELLS)}


# MADE-UP PER-CELL LIBRARIES
# One arc a pin, 3x3 tables. Every cell's templates are named delay_K_3x3 and energy_K_3x3, as
# the writer names them, but the slew index differs by cell, so a template shared by name would
# give one cell another's index.
def slews(name):
    step = 1 + list(CELLS).index(name)
    return [0.02 * step, 0.2 * step, 1.0 * step]


def record(name, corner="typ_nom_25", vdd=1.2, temp=25, view="extracted"):
    cell = cell_of(name)
    loads = [0.001, 0.05, 0.2]
    arcs = []
    for k, pin in enumerate(cell.inputs):
        tables = {table: [[round(0.1 + t + 0.2 * k + 0.1 * i + 0.01 * j, 6) for j in range(3)]
                          for i in range(3)]
                  for t, table in enumerate(("cell_rise", "rise_transition", "cell_fall",
                                             "fall_transition", "rise_power", "fall_power"))}
        arcs.append({"pin": pin, "output": cell.output, "when": "", "sdf_cond": "",
                     "timing_sense": SENSE[name], "index_1": slews(name), "index_2": loads,
                     "tables": tables})
    return {
        "cell": name, "corner": corner, "view": view, "family": "core", "process": "tt",
        "vdd": vdd, "temp": temp, "extrapolated": False,
        "waveform": {"configuration": "signoff/egcarry.toml", "source": SHAPE,
                     "points": [[0, 0], [1, 1]]},
        "status": "passed", "failures": [], "arcs": arcs, "pin_energy": [],
        "capacitance": {pin: {"capacitance": 0.002, "rise_capacitance": 0.0021,
                              "fall_capacitance": 0.0019}
                        for pin in cell.inputs},
        "leakage": {"cell_leakage_power": 100.0,
                    "states": [{"when": f"!{cell.inputs[0]}", "value": 100.0}]},
    }


def write_cells(build, header, names=tuple(CELLS), corner="typ_nom_25", **fields):
    """Per-cell libraries of the cells at the corner under build/lib/CORNER/."""
    return [write(record(name, corner, **fields), header, AREA[name], build) for name in names]


def template_index(library, cell):
    """index_1 of the template that the cell's first cell_rise names."""
    output = library.get_group("cell", cell).get_group("pin", cell_of(cell).output)
    template = str(output.get_groups("timing")[0].get_group("cell_rise").args[0])
    index = str(library.get_group("lu_table_template", template)["index_1"][0]).strip('"')
    return [float(value) for value in index.split(",")]


# COMBINING
def test_cells_combine(tmp_path, header):
    names = ("sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_xor2_1")
    write_cells(tmp_path, header, names)
    path = corner_library.write(tmp_path, "typ_nom_25")
    assert path == tmp_path / "lib" / "egcarry_typ_nom_25.lib"

    library = parse_liberty(path.read_text())
    assert sorted(str(c.args[0]) for c in library.get_groups("cell")) == sorted(names)
    assert str(library.args[0]).strip('"') == "egcarry_typ_nom_25"
    assert len(library.get_groups("operating_conditions")) == 1
    assert provenance(path) == ("extracted", SHAPE)

    log = run("read", [f"read_liberty {path}", "ls"], tmp_path / "yosys")
    assert all(name in log for name in names)


def test_same_template_name_does_not_collide(tmp_path, header):
    names = ("sg13g2_inv_1", "sg13g2_buf_8")
    written = write_cells(tmp_path, header, names)
    for path in written:
        assert "lu_table_template (delay_0_3x3)" in path.read_text()
    library = parse_liberty(corner_library.write(tmp_path, "typ_nom_25").read_text())
    templates = [str(g.args[0]) for g in library.groups if g.group_name.endswith("_template")]
    assert len(templates) == len(set(templates)) == 4
    for name in names:
        assert template_index(library, name) == pytest.approx(slews(name))


def test_every_table_keeps_its_values(tmp_path, header):
    write_cells(tmp_path, header, ("sg13g2_mux2_1", "sg13g2_a21oi_1"))
    combined = parse_liberty(corner_library.write(tmp_path, "typ_nom_25").read_text())
    for name in ("sg13g2_mux2_1", "sg13g2_a21oi_1"):
        alone = parse_liberty((tmp_path / "lib" / "typ_nom_25" / f"{name}.lib").read_text())
        renamed = str(combined.get_group("cell", name)).replace(f"{name}__", "")
        assert renamed == str(alone.get_group("cell", name))


# HEADERS THAT DIFFER
# One file's header edited; the error names it whether it sorts first or last.
EDITS = {
    "time_unit": ('time_unit : "1ns";', 'time_unit : "1ps";'),
    "threshold": ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 90;"),
    "nom_voltage": ("nom_voltage : 1.2;", "nom_voltage : 1.3;"),
    "nom_temperature": ("nom_temperature : 25;", "nom_temperature : 26;"),
    "operating_conditions": ("    temperature : 25;", "    temperature : 26;"),
    "voltage_map": ("voltage_map (VDD, 1.2);", "voltage_map (VDD, 1.3);"),
    "view": ("of the extracted view", "of the schematic view"),
}


@pytest.mark.parametrize("edit", EDITS)
@pytest.mark.parametrize("odd", ["sg13g2_a21oi_1", "sg13g2_xor2_1"])
def test_header_differs(tmp_path, header, edit, odd):
    write_cells(tmp_path, header, ("sg13g2_a21oi_1", "sg13g2_inv_1", "sg13g2_xor2_1"))
    path = tmp_path / "lib" / "typ_nom_25" / f"{odd}.lib"
    old, new = EDITS[edit]
    assert path.read_text().count(old) == 1
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(CornerLibraryError, match=f"{odd}.lib"):
        corner_library.write(tmp_path, "typ_nom_25")
    assert not (tmp_path / "lib" / "egcarry_typ_nom_25.lib").exists()


# MISSING AND GARBLED FILES
def test_corner_without_files(tmp_path, header):
    write_cells(tmp_path, header, ("sg13g2_inv_1",), corner="typ_nom_25")
    (tmp_path / "lib" / "fast_nom_-40").mkdir()
    for corner in ("fast_nom_-40", "slow_nom_125"):
        with pytest.raises(CornerLibraryError, match=f"corner {corner}: no per-cell library"):
            corner_library.write(tmp_path, corner)


@pytest.mark.parametrize("garble", ["truncated", "not_liberty", "two_cells", "wrong_cell"])
def test_garbled_file(tmp_path, header, garble):
    paths = write_cells(tmp_path, header, ("sg13g2_inv_1", "sg13g2_nand2_2"))
    first = corner_library.write(tmp_path, "typ_nom_25").read_text()
    path = paths[1]
    text = path.read_text()
    if garble == "truncated":
        path.write_text(text[: len(text) // 2])
    elif garble == "not_liberty":
        path.write_text("this is not a library\n")
    elif garble == "two_cells":
        cell = text[text.index("  cell (sg13g2_nand2_2)"): text.rindex("}")]
        second = cell.replace("sg13g2_nand2_2", "sg13g2_nand2_1")
        path.write_text(text[: text.rindex("}")] + second + "}\n")
    else:
        path.write_text(text.replace("cell (sg13g2_nand2_2)", "cell (sg13g2_nand2_1)"))
    with pytest.raises(CornerLibraryError, match="sg13g2_nand2_2.lib"):
        corner_library.write(tmp_path, "typ_nom_25")

    # The file of the last good run stays whole.
    assert (tmp_path / "lib" / "egcarry_typ_nom_25.lib").read_text() == first
