import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from egcarry import char
from egcarry.cells import cell
from egcarry.char import leakage
from egcarry.corners import corner
from egcarry.spice.run import Runner

CASES = Path(__file__).parent / "cases"
VDD = 1.2

# Sources of each state in the second deck: the supply, then each input held high.
STATES = {
    "sg13g2_inv_1": {
        "!A": ["VSUPPLY_INV_0"],
        "A": ["VSUPPLY_INV_1", "VA_INV_1"],
    },
    "sg13g2_nand2_2": {
        "!A&!B": ["VSUPPLY_NAND_00"],
        "!A&B": ["VSUPPLY_NAND_01", "VB_NAND_01"],
        "A&!B": ["VSUPPLY_NAND_10", "VA_NAND_10"],
        "A&B": ["VSUPPLY_NAND_11", "VA_NAND_11", "VB_NAND_11"],
    },
}


# SECOND DECK
# It runs in its own folder beside a copy of the kit's .spiceinit, with PDK_ROOT and PDK set as
# the runner sets them, and prints the current of every source.
def second_currents(kit, folder):
    text = (CASES / "inv_1_leakage.sp").read_text().replace(
        "{{netlist}}", str(kit.netlist("schematic", "sg13g2_inv_1")))
    assert "{{" not in text
    folder.mkdir()
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "inv_1_leakage.sp").write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(kit.root.parent), PDK=kit.name, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "inv_1_leakage.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    (folder / "inv_1_leakage.sp.log").write_text(output)
    assert done.returncode == 0, output
    assert not re.search(r"^Error|failed", output, re.M), output
    return {name.upper(): float(value)
            for name, value in re.findall(r"^i\((\w+)\) = (\S+)$", output, re.M)}


def product_states(kit, name, build):
    runner = Runner(kit, jobs=1, build=build)
    try:
        # An operating point has no input edge, so no shape.
        setup = char.setup_for(kit, corner("typ_nom_25", kit), "schematic", cell(name), runner,
                               None, build=build)
        values, _ = leakage.collect(setup, leakage.submit(setup))
    finally:
        runner.close()
    return {state["when"]: state for state in values["states"]}


# LEAKAGE AGAINST THE SECOND DECK
# typ_nom_25, schematic view, both from the runs of this test. A state's power is what its
# sources deliver, VDD times the current each drives out into the cell (-i in ngspice), in pW.
# Its supply is the VDD source's share alone, which switching energy takes off.
def test_leakage_states(kit, tmp_path):
    currents = second_currents(kit, tmp_path / "second")
    assert len(currents) == 16

    hand = {}
    for name, states in STATES.items():
        for when, sources in states.items():
            supply_pw = -VDD * currents[sources[0]] * 1e12
            inputs_pw = sum(-VDD * currents[source] * 1e12 for source in sources[1:])
            hand[name, when] = supply_pw, inputs_pw

    # Two states more than a factor of 2 apart, and an input share that a sign flip of the
    # input current moves by more than 1 %.
    assert sum(hand["sg13g2_nand2_2", "A&B"]) > 2 * sum(hand["sg13g2_nand2_2", "A&!B"])
    supply_pw, inputs_pw = hand["sg13g2_inv_1", "A"]
    assert 2 * inputs_pw > 0.01 * (supply_pw + inputs_pw)

    for name, states in STATES.items():
        product = product_states(kit, name, tmp_path / name)
        assert sorted(product) == sorted(states)
        for when in states:
            supply_pw, inputs_pw = hand[name, when]
            print(f"{name} {when}: product {product[when]['value']:.4g} pW, supply "
                  f"{product[when]['supply']:.4g} pW, hand calculation {supply_pw + inputs_pw:.4g} pW "
                  f"(supply {supply_pw:.4g} pW, inputs {inputs_pw:.4g} pW)")
            assert product[when]["value"] == pytest.approx(supply_pw + inputs_pw, rel=0.01), \
                f"{name} {when}, pW"
            assert product[when]["supply"] == pytest.approx(supply_pw, rel=0.01), \
                f"{name} {when}, supply pW"
