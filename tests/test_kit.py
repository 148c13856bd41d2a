import re
import shlex

import pytest

from egcarry.kit import Kit, KitError, lef_area, read_cell_index, read_header


# UNKNOWN KIT
# A folder named nokit under the root would let the kit through if the name were not checked.
def test_unknown_kit(tmp_path):
    (tmp_path / "nokit").mkdir()
    with pytest.raises(KitError) as error:
        Kit("nokit", root=tmp_path)
    assert "nokit" in str(error.value)
    assert "ihp-sg13g2" in str(error.value)


# AREAS FROM THE KIT'S LEF
# Width and height read here from each MACRO's SIZE line with a regex of its own.
@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_nand2_2"])
def test_kit_area(kit, cell):
    text = kit.lef.read_text()
    size = re.search(r"^MACRO %s\n(?:(?!END %s\n).*\n)*?\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;"
                     % (cell, cell), text, re.M)
    assert size, cell
    width, height = float(size[1]), float(size[2])
    assert kit.area(cell) == pytest.approx(width * height, abs=1e-6)


# A MADE-UP LEF
# Two MACROs of unequal size, the first with its SIZE after other lines.
LEF = """VERSION 5.8 ;
SITE CoreSite
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO small
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.5 BY 2.0 ;
END small

MACRO large
  CLASS CORE ;
  SIZE 4.0 BY 3.0 ;
END large

END LIBRARY
"""


def test_two_macros(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(LEF)
    assert lef_area(lef, "small") == pytest.approx(3.0)
    assert lef_area(lef, "large") == pytest.approx(12.0)


def test_macro_without_size(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(LEF.replace("  SIZE 1.5 BY 2.0 ;\n", ""))
    with pytest.raises(KitError, match="small"):
        lef_area(lef, "small")


def test_macro_not_in_lef(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(LEF)
    with pytest.raises(KitError, match="medium"):
        lef_area(lef, "medium")


# A SITE AFTER A MACRO
# The SITE's SIZE must not replace the MACRO's once the MACRO has ended.
def test_site_after_macro(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(LEF.replace("END LIBRARY\n", "SITE LateSite\n  SIZE 0.48 BY 3.78 ;\nEND LateSite\n\nEND LIBRARY\n"))
    assert lef_area(lef, "large") == pytest.approx(12.0)


@pytest.mark.parametrize("line", ["  SIZE 1.5 BY ;\n", "  SIZE 1.5 2.0 ;\n", "  SIZE wide BY 2.0 ;\n"])
def test_garbled_size(tmp_path, line):
    lef = tmp_path / "cells.lef"
    lef.write_text(LEF.replace("  SIZE 1.5 BY 2.0 ;\n", line))
    with pytest.raises(KitError, match="SIZE of MACRO small"):
        lef_area(lef, "small")


# A MADE-UP KIT
# A kit folder with one shipped Liberty, a header and one cell, each test changing one part.
HEADER = """library (made_up) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  slew_derate_from_library : 1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 20;
  voltage_map (VDD, 1.2);
"""
CELL = """  cell (sg13g2_inv_1) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
}
"""


def made_up_kit(tmp_path, text=HEADER + CELL):
    root = tmp_path / "pdk"
    folder = root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    folder.mkdir(parents=True)
    path = folder / "sg13g2_stdcell_typ_1p20V_25C.lib"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    return Kit(root=root), path


def test_made_up_kit(tmp_path):
    kit, _ = made_up_kit(tmp_path)
    header = kit.core_header("typ")
    assert (header.nom_voltage, header.time_unit, header.capacitive_load_unit) == (1.2, "1ns", (1.0, "pf"))
    assert header.thresholds["slew_lower_threshold_pct_fall"] == 80.0
    assert kit.template("typ", "sg13g2_inv_1") == ((0.01, 0.1, 0.5), (0.001, 0.01))


# MISSING SHIPPED LIBERTY
def test_shipped_liberty_missing(tmp_path):
    kit, path = made_up_kit(tmp_path, None)
    for read in (lambda: kit.core_liberty("typ"), lambda: kit.core_header("typ"),
                 lambda: kit.template("typ", "sg13g2_inv_1")):
        with pytest.raises(KitError, match=f"shipped Liberty missing: {re.escape(str(path))}"):
            read()
    with pytest.raises(KitError, match=f"shipped Liberty missing: {re.escape(str(path))}"):
        read_header(path)
    with pytest.raises(KitError, match="shipped Liberty missing"):
        read_cell_index(path, "sg13g2_inv_1")


def test_shipped_liberty_not_text(tmp_path):
    kit, path = made_up_kit(tmp_path, (HEADER + CELL).encode().replace(b"made_up", b"made\xff"))
    with pytest.raises(KitError, match=f"{re.escape(str(path))}: not UTF-8"):
        kit.core_header("typ")


# MISSING OR TWICE-GIVEN PARTS
# liberty-parser asserts on a group or attribute it does not find once; each ends in KitError
# naming the library.
@pytest.mark.parametrize("old, new, says", [
    ("cell (sg13g2_inv_1)", "cell (sg13g2_inv_2)", "no cell sg13g2_inv_1"),
    ("cell_rise (delay)", "cell_fall (delay)", "cell sg13g2_inv_1 has no cell_rise table"),
    ('          index_1 ("0.01, 0.1, 0.5");\n', "", "cell_rise index that does not read"),
    ('          index_2 ("0.001, 0.01");\n', '          index_2 ("0.001, 0.01");\n' * 2,
     "cell_rise index that does not read"),
    ('"0.01, 0.1, 0.5"', '"0.01, fast, 0.5"', "cell_rise index that does not read"),
    ("    pin (Y) {", "    pin (Y) {{", "does not parse"),
])
def test_cell_garbled(tmp_path, old, new, says):
    assert old in CELL
    kit, path = made_up_kit(tmp_path, HEADER + CELL.replace(old, new, 1))
    with pytest.raises(KitError, match=says) as error:
        kit.template("typ", "sg13g2_inv_1")
    assert str(path) in str(error.value)


@pytest.mark.parametrize("old, new, says", [
    ("  nom_voltage : 1.2;\n", "", "header lacks nom_voltage"),
    ("  nom_voltage : 1.2;\n", "  nom_voltage : 1.2;\n  nom_voltage : 1.32;\n", "header does not read"),
    ("  nom_process : 1;\n", "  nom_process : typical;\n", "header does not read"),
])
def test_header_garbled(tmp_path, old, new, says):
    assert old in HEADER
    kit, path = made_up_kit(tmp_path, HEADER.replace(old, new, 1) + CELL)
    with pytest.raises(KitError, match=says) as error:
        kit.core_header("typ")
    assert str(path) in str(error.value)


# MISSING NETLIST
# The hint's command writes to the build folder that was asked for.
@pytest.mark.parametrize("build", ["build", "other build"])
def test_netlist_missing(tmp_path, kit, build):
    folder = tmp_path / build
    with pytest.raises(KitError) as error:
        kit.netlist("extracted", "sg13g2_inv_1", folder)
    assert str(error.value) == (f"netlist {folder}/extracted/sg13g2_inv_1.spice missing: run 'signoff extract "
                                f"signoff/egcarry.toml --to {shlex.quote(str(folder / 'extracted'))}' first")
