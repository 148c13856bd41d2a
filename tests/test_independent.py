import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from egcarry import char
from egcarry.cells import arcs, cell
from egcarry.char import capacitance
from egcarry.char.timing import ArcRun
from egcarry.corners import corner
from egcarry.spice.run import Runner

CASES = Path(__file__).parent / "cases"
INVERTER = "sg13g2_inv_1"

# The point is a 30 ps input slew and a 60 fF load. The second deck's ramp runs 0 to VDD in
# 30 / 0.6 = 50 ps.
SLEW, LOAD = 0.03, 0.06
RAMP = 50e-12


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
            for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)\s+(?:targ|from)=", output, re.M)}


@pytest.fixture
def setup(kit, tmp_path):
    k = corner("typ_nom_25", kit)
    runner = Runner(kit, jobs=1, build=tmp_path)
    s = char.setup_for(kit, k, "schematic", cell(INVERTER), runner, build=tmp_path)
    yield s
    runner.close()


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
                    netlist=kit.netlist("schematic", INVERTER), ramp=RAMP, load=LOAD * 1e-12)
    assert second["input_slew"] == pytest.approx(SLEW * 1e-9, rel=1e-3)

    # Rise and fall differ by more than 10 %, so a swap or a factor of 2 misses 1 %.
    rise, fall = second["rise_delay"] * 1e9, second["fall_delay"] * 1e9
    assert abs(rise - fall) > 0.1 * min(rise, fall)

    assert product["cell_rise"] == pytest.approx(rise, rel=0.01)
    assert product["cell_fall"] == pytest.approx(fall, rel=0.01)
    assert product["rise_transition"] == pytest.approx(second["rise_slew"] * 1e9, rel=0.01)
    assert product["fall_transition"] == pytest.approx(second["fall_slew"] * 1e9, rel=0.01)


# PIN CAPACITANCE AGAINST THE SECOND DECK
# typ_nom_25, schematic view, both from the runs of this test.
def test_inverter_capacitance(kit, setup, tmp_path):
    slews, loads = kit.template("typ", INVERTER)
    job = capacitance.submit(setup, arcs(INVERTER)[0], slews, loads)
    product, _ = capacitance.collect(setup, job)

    # The same ramp, 0 to VDD in slew / 0.6, and the same load.
    second = run_case(kit, tmp_path / "second", "inv_1_capacitance.sp",
                    netlist=kit.netlist("schematic", INVERTER),
                    ramp=f"{product['slew'] * 1e-9 / 0.6:.6g}", load=f"{product['load'] * 1e-12:.6g}")
    rise = second["charge_rise"] / 1.2 * 1e12
    fall = -second["charge_fall"] / 1.2 * 1e12
    assert rise > 0 and fall > 0

    assert product["rise_capacitance"] == pytest.approx(rise, rel=0.02)
    assert product["fall_capacitance"] == pytest.approx(fall, rel=0.02)
    assert product["capacitance"] == pytest.approx((rise + fall) / 2, rel=0.02)
