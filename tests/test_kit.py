import re

import pytest

from egcarry.kit import Kit, KitError, lef_area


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
