import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


# SECOND DECKS WRITTEN APART FROM THE BUILDERS
def hand_input(rise_slew, fall_slew, vdd=1.2):
    """The typ_nom_25 shape, whose 0.2 and 0.8 points lie one table unit apart, rising from 0.1 ns
    and falling from 3 ns."""
    with open(ROOT / "signoff" / "waveform_typ_nom_25.toml", "rb") as handle:
        table = tomllib.load(handle)["models"]["waveform"]
    shares = [share for _, share in table]
    span = table[shares.index(0.8)][0] - table[shares.index(0.2)][0]
    points = ([(0.0, 0.0)] + [(1e-10 + t * rise_slew * 1e-9 / span, vdd * s) for t, s in table]
              + [(3e-9 + t * fall_slew * 1e-9 / span, vdd * (1 - s)) for t, s in table])
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)


def hand_delays(runner, name, text, input_slew):
    """Rise and fall delay (ns) that the deck prints, its input slew checked against input_slew (ns)."""
    output = runner.run(name, text).text
    found = {key: float(value) for key, value in
             re.findall(r"^(input_slew|fall_delay|rise_delay)\s+=\s+([-+0-9.eE]+)", output, re.M)}
    assert sorted(found) == ["fall_delay", "input_slew", "rise_delay"], output
    assert found["input_slew"] * 1e9 == pytest.approx(input_slew, rel=1e-3)
    return {"fall": found["fall_delay"] * 1e9, "rise": found["rise_delay"] * 1e9}
