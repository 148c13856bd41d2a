import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "reports"))

from corner_grid import GridError, parse_char

# A made-up char log: the unit lines, a cell left out with its reason, the one total line.
LOG = """\
char: 2 cells at 2 corners, extracted view, -j 6, watchdog 900 s
sg13g2_inv_1 at typ_0.8_25: written, 656 transients
sg13g2_inv_1 at fast_0.6_-55 (models extrapolated): left out, 120 transients
  the FO4 output has not settled
sg13g2_buf_8 at typ_0.8_25: written, 700 transients
sg13g2_buf_8 at fast_0.6_-55 (models extrapolated): written, 710 transients
char: 2186 transients in 90 ngspice runs, 812.5 s wall with -j 6
left out: sg13g2_inv_1 at fast_0.6_-55: the FO4 output has not settled
"""


def test_parse_char():
    totals, units, reasons = parse_char(LOG)
    assert totals == {"transients": 2186, "runs": 90, "wall": 812.5, "jobs": 6}
    assert units[("sg13g2_inv_1", "fast_0.6_-55")] == ("left out", 120)
    assert units[("sg13g2_buf_8", "fast_0.6_-55")] == ("written", 710)
    assert units[("sg13g2_inv_1", "typ_0.8_25")] == ("written", 656)
    assert reasons == {("sg13g2_inv_1", "fast_0.6_-55"): "the FO4 output has not settled"}


@pytest.mark.parametrize("text", [
    LOG.replace("char: 2186 transients in 90 ngspice runs, 812.5 s wall with -j 6\n", ""),
    LOG + "char: 1 transients in 1 ngspice runs, 1.0 s wall with -j 6\n",
    LOG.replace("2186 transients", "2186 transient"),
    "",
])
def test_parse_char_refuses_totals(text):
    with pytest.raises(GridError, match="total lines, one expected"):
        parse_char(text)
