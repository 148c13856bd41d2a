import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from egcarry import char
from egcarry.cells import arcs, cell
from egcarry.char import capacitance
from egcarry.char.timing import ArcRun
from egcarry.corners import corner
from egcarry.spice.run import Runner
from egcarry import waveform

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
INVERTER = "sg13g2_inv_1"

# The point is a 30 ps input slew and a 60 fF load.
SLEW, LOAD = 0.03, 0.06
RISE_AT, FALL_AT = 100e-12, 3e-9


# THE DRIVER SHAPE, STRETCHED HERE
# The table's 0.2 and 0.8 points lie one table unit apart, so one unit is the 20-80 % slew. Read
# apart from egcarry.waveform, straight from the configuration's file.
def second_input(slew, vdd=1.2, fall_slew=None):
    with open(ROOT / "signoff" / "waveform_typ_nom_25.toml", "rb") as handle:
        table = tomllib.load(handle)["models"]["waveform"]
    shares = [share for _, share in table]
    span = table[shares.index(0.8)][0] - table[shares.index(0.2)][0]
    rise_unit = slew * 1e-9 / span
    fall_unit = (slew if fall_slew is None else fall_slew) * 1e-9 / span
    rise = [(RISE_AT + t * rise_unit, vdd * share) for t, share in table]
    fall = [(FALL_AT + t * fall_unit, vdd * (1 - share)) for t, share in table]
    points = [(0.0, 0.0)] + rise + fall
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)


# SECOND DECKS
# Each runs in its own folder beside a copy of the kit's .spiceinit, with PDK_ROOT and PDK set
# as the runner sets them.
def run_case(kit, folder, case, **values):
    text = (CASES / case).read_text()
    for name, value in values.items():
        text = text.replace("{{%s}}" % name, str(value))
    assert "{{" not in text, case
    folder.mkdir()
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / case).write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(kit.root.parent), PDK=kit.name)
    done = subprocess.run(["ngspice", "-b", case], cwd=folder, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    (folder / f"{case}.log").write_text(output)
    assert done.returncode == 0, output
    assert not re.search(r"^Error|failed", output, re.M), output
    return {name: float(value)
            for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)(?:\s|$)", output, re.M)}


def make_setup(kit, tmp_path, name):
    k = corner("typ_nom_25", kit)
    runner = Runner(kit, jobs=1, build=tmp_path)
    shape = waveform.read(ROOT / "signoff" / "egcarry.toml")
    return char.setup_for(kit, k, "schematic", cell(name), runner, shape, build=tmp_path)


@pytest.fixture
def setup(kit, tmp_path):
    s = make_setup(kit, tmp_path, INVERTER)
    yield s
    s.runner.close()


def test_setup(kit, setup):
    assert setup.netlist == kit.netlist("schematic", INVERTER)
    assert setup.vdd == 1.2
    assert setup.ports == ("Y", "A", "VDD", "VSS")


# DELAY AGAINST THE SECOND DECK
# typ_nom_25, schematic view, both from the runs of this test.
def test_inverter_delay(kit, setup, tmp_path):
    slews, loads = kit.template("typ", INVERTER)
    run = ArcRun(setup, arcs(INVERTER)[0])
    run.pilot(list(slews), list(loads))
    run.ensure([(SLEW, LOAD)])
    product = run.points[(SLEW, LOAD)]

    second = run_case(kit, tmp_path / "second", "inv_1_delay.sp",
                    netlist=kit.netlist("schematic", INVERTER), input=second_input(SLEW),
                    load=LOAD * 1e-12)
    assert second["input_slew"] == pytest.approx(SLEW * 1e-9, rel=1e-3)

    # Rise and fall differ by more than 10 %, so a swap or a factor of 2 misses 1 %.
    rise, fall = second["rise_delay"] * 1e9, second["fall_delay"] * 1e9
    assert abs(rise - fall) > 0.1 * min(rise, fall)

    assert product["cell_rise"] == pytest.approx(rise, rel=0.01)
    assert product["cell_fall"] == pytest.approx(fall, rel=0.01)
    assert product["rise_transition"] == pytest.approx(second["rise_slew"] * 1e9, rel=0.01)
    assert product["fall_transition"] == pytest.approx(second["fall_slew"] * 1e9, rel=0.01)


# PIN CAPACITANCE AGAINST THE SECOND DECK
# typ_nom_25, schematic view, both from the runs of this test. The second deck drives the pin
# and two plain capacitors of the written values from like drivers at the product's FO4 slews;
# each capacitor must delay its driver as the pin does. At about 3 ps a fF on a 36 ps delay, a
# capacitor of twice the value moves the delay by more than 15 %, so 1 % catches a factor of 2.
def test_inverter_capacitance(kit, setup, tmp_path):
    record = capacitance.Record()
    slews = capacitance.fo4(setup, record)
    product = capacitance.measure(setup, arcs(INVERTER)[0], slews, record)
    rise, fall = product["rise_capacitance"], product["fall_capacitance"]
    assert product["load"] == pytest.approx(4 * (rise + fall) / 2, rel=0.02)

    second = run_case(kit, tmp_path / "second", "inv_1_capacitance.sp",
                      netlist=kit.netlist("schematic", INVERTER),
                      input=second_input(slews["rise"], fall_slew=slews["fall"]),
                      load=f"{product['load'] * 1e-12:.6g}", c_rise=f"{rise * 1e-12:.6g}",
                      c_fall=f"{fall * 1e-12:.6g}")
    assert second["plain_rise"] == pytest.approx(second["pin_rise"], rel=0.01)
    assert second["plain_fall"] == pytest.approx(second["pin_fall"], rel=0.01)
    assert product["delay"]["rise"] == pytest.approx(second["pin_rise"] * 1e9, rel=0.01)
    assert product["delay"]["fall"] == pytest.approx(second["pin_fall"] * 1e9, rel=0.01)


# XOR2 SENSES AGAINST THE SECOND DECK
# typ_nom_25, schematic view, both from the runs of this test. With B low, A rising raises X
# (when !B, positive_unate); with B high it lowers X (when B, negative_unate). The second deck holds
# B and reads the output level around each edge, so a swapped sense or state is caught by the
# levels, and the delay after A rises must be the table of the edge that the sense gives.
XOR = "sg13g2_xor2_1"


@pytest.fixture
def xor_setup(kit, tmp_path):
    s = make_setup(kit, tmp_path, XOR)
    yield s
    s.runner.close()


@pytest.mark.parametrize("b, when, sense, edge_after_rise, edge_after_fall", [
    (0, "!B", "positive_unate", "rise", "fall"),
    (1, "B", "negative_unate", "fall", "rise"),
])
def test_xor2_sense(kit, xor_setup, tmp_path, b, when, sense, edge_after_rise, edge_after_fall):
    arc = next(a for a in arcs(XOR) if a.pin == "A" and a.when == when)
    assert arc.sense == sense
    slews, loads = kit.template("typ", XOR)
    run = ArcRun(xor_setup, arc)
    run.pilot(list(slews), list(loads))
    run.ensure([(SLEW, LOAD)])
    product = run.points[(SLEW, LOAD)]

    second = run_case(kit, tmp_path / "second", "xor2_delay.sp",
                      netlist=kit.netlist("schematic", XOR), input=second_input(SLEW), b=b,
                      load=LOAD * 1e-12)
    high = {"rise": 1.2, "fall": 0.0}
    assert second["level_before"] == pytest.approx(1.2 * b, abs=0.02)
    assert second["level_after_rise"] == pytest.approx(high[edge_after_rise], abs=0.02)
    assert second["level_after_fall"] == pytest.approx(high[edge_after_fall], abs=0.02)

    # The two output edges differ by more than 10 %, so a swap or a factor of 2 misses 1 %.
    after_rise, after_fall = second["delay_after_rise"] * 1e9, second["delay_after_fall"] * 1e9
    assert abs(after_rise - after_fall) > 0.1 * min(after_rise, after_fall)
    assert product[f"cell_{edge_after_rise}"] == pytest.approx(after_rise, rel=0.01)
    assert product[f"cell_{edge_after_fall}"] == pytest.approx(after_fall, rel=0.01)
