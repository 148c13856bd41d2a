import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from egcarry import char
from egcarry.cells import arcs, cell
from egcarry.char import capacitance, leakage
from egcarry.char.pin_energy import PinEnergy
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
# Each runs in its own folder beside a copy of the kit's .spiceinit, with PDK_ROOT, PDK and
# OMP_NUM_THREADS set as the runner sets them.
def second_environment(kit):
    return dict(os.environ, PDK_ROOT=str(kit.root.parent), PDK=kit.name, OMP_NUM_THREADS="1")


def run_case(kit, folder, case, **values):
    text = (CASES / case).read_text()
    for name, value in values.items():
        text = text.replace("{{%s}}" % name, str(value))
    assert "{{" not in text, case
    assert one_thread(text), case
    folder.mkdir()
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / case).write_text(text)
    done = subprocess.run(["ngspice", "-b", case], cwd=folder, env=second_environment(kit),
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    (folder / f"{case}.log").write_text(output)
    assert done.returncode == 0, output
    assert not re.search(r"^Error|failed", output, re.M), output
    return {name: float(value)
            for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)(?:\s|$)", output, re.M)}


# ONE THREAD A RUN
# ngspice takes two threads unless num_threads is set before the analysis. Each second deck sets
# it in a .control block, which batch mode runs before the deck's analysis.
DECKS = sorted(CASES.glob("*.sp")) + sorted((CASES / "paths").glob("*.sp"))


def one_thread(text):
    blocks = re.findall(r"^\.control$(.*?)^\.endc$", text, re.M | re.S)
    return any(re.search(r"^set num_threads=1$", block, re.M) for block in blocks)


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_deck_takes_one_thread(deck):
    assert one_thread(deck.read_text())


@pytest.mark.parametrize("text, found", [
    (".control\nset num_threads=1\n.endc\n", True),
    (".control\nset num_threads=2\n.endc\n", False),
    ("set num_threads=1\n.control\nop\n.endc\n", False),
    (".control\nset num_threads=1\n", False),
    ("* set num_threads=1\n", False),
    ("", False),
])
def test_one_thread_check(text, found):
    assert one_thread(text) is found


def test_second_environment(kit):
    assert second_environment(kit)["OMP_NUM_THREADS"] == "1"


def make_setup(kit, tmp_path, name):
    k = corner("typ_nom_25", kit)
    runner = Runner(kit, jobs=1, build=tmp_path)
    shape = waveform.read(ROOT / "signoff" / "egcarry.toml")
    setup = char.setup_for(kit, k, "schematic", cell(name), runner, shape, build=tmp_path)
    fill_leakage(setup)
    return setup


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
# and two plain capacitors of one candidate's values from like drivers at the product's FO4
# slews. Each capacitor must give its driver the pin's figure of that candidate: 50 % delay, 80 %
# crossing or 20-80 % slew. At about 3 ps a fF on a 36 ps delay, a capacitor of twice the value
# moves each figure by more than 15 %, so 1 % catches a factor of 2 or a swapped edge.
@pytest.fixture(scope="module")
def inverter_capacitance(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacitance")
    s = make_setup(kit, folder, INVERTER)
    try:
        record = capacitance.Record()
        slews = capacitance.fo4(s, record).slews
        swept = capacitance.sweep(s, slews, record)
        product = capacitance.measure(s, arcs(INVERTER)[0], slews, swept, record)
    finally:
        s.runner.close()
    return folder, slews, product


@pytest.mark.parametrize("quantity", capacitance.QUANTITIES)
def test_inverter_capacitance(kit, inverter_capacitance, quantity):
    folder, slews, product = inverter_capacitance
    rise, fall = (product["candidates"][quantity][e] for e in ("rise", "fall"))
    assert product["load"] == pytest.approx(4 * sum(product["candidates"]["delay"].values()) / 2, rel=0.02)

    second = run_case(kit, folder / f"second_{quantity}", "inv_1_capacitance.sp",
                      netlist=kit.netlist("schematic", INVERTER),
                      input=second_input(slews["rise"], fall_slew=slews["fall"]),
                      load=f"{product['load'] * 1e-12:.6g}", c_rise=f"{rise * 1e-12:.6g}",
                      c_fall=f"{fall * 1e-12:.6g}")
    for edge in ("rise", "fall"):
        assert second[f"plain_{quantity}_{edge}"] == pytest.approx(second[f"pin_{quantity}_{edge}"], rel=0.01)
        assert product["pin"][quantity][edge] == pytest.approx(second[f"pin_{quantity}_{edge}"] * 1e9, rel=0.01)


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


# SWITCHING ENERGY AGAINST A HAND CALCULATION
# typ_nom_25, schematic view, both from the runs of this test. The inverter is driven at the kit's
# smallest slew into 0.108 pF, the kit's fifth load, and into twice that. Keep 2C under the kit's
# largest load, 0.3 pF, since second_input's 2.9 ns high time must let the output fall settle
# before the input falls, and this test checks the charge left over. The bound, a tenth of the
# specification's 1 fJ, lies under a factor of 2 on either half's internal energy, and this test
# asserts so.
ENERGY_SLEW = 0.0186      # ns
ENERGY_LOAD = 0.108       # pF
VDD = 1.2                 # V
LOAD_ENERGY = 0.15552     # pJ, C_load x VDD^2
ENERGY_BOUND = 0.0001     # pJ
FALL_HALF, RISE_HALF = 3e-9, 12e-9  # s, the second deck's halves


def fill_leakage(setup):
    values, _ = leakage.collect(setup, leakage.submit(setup))
    setup.leakage = {state["when"]: state["supply"] for state in values["states"]}


def test_inverter_energy(kit, setup, tmp_path):
    # HAND CALCULATION
    # C_load = 0.108 pF and VDD = 1.2 V give C_load x VDD^2 = 0.108 x 1.44 = 0.15552 pJ. A whole
    # cycle draws that from the supply, all of it in the output-rise half, plus the internal part.
    # Doubling the load adds 0.15552 pJ a cycle and leaves the internal part nearly alone, since
    # at so fast an input both devices conduct together only briefly.
    assert ENERGY_LOAD * VDD ** 2 == pytest.approx(LOAD_ENERGY, rel=1e-9)

    # PRODUCT
    slews, loads = kit.template("typ", INVERTER)
    assert slews[0] == ENERGY_SLEW and ENERGY_LOAD in loads and 2 * ENERGY_LOAD < loads[-1]
    run = ArcRun(setup, arcs(INVERTER)[0])
    run.pilot(list(slews), list(loads))
    run.ensure([(ENERGY_SLEW, ENERGY_LOAD)])
    product = run.points[(ENERGY_SLEW, ENERGY_LOAD)]

    # SECOND DECK AT C AND 2C
    second = {}
    for load in (ENERGY_LOAD, 2 * ENERGY_LOAD):
        second[load] = run_case(kit, tmp_path / f"second_{load:g}", "inv_1_energy.sp",
                                netlist=kit.netlist("schematic", INVERTER),
                                input=second_input(ENERGY_SLEW), load=f"{load * 1e-12:.6g}")
        assert second[load]["input_slew"] == pytest.approx(ENERGY_SLEW * 1e-9, rel=1e-3)

        # Check the halves settle, so that the charge left over is under a tenth of the bound
        # (0.05 uV at 0.108 pF and 21 uV at 0.216 pF after the output falls in this test's deck).
        left = max(second[load]["fall_end"], VDD - second[load]["rise_end"])
        assert load * VDD * left < ENERGY_BOUND / 10

    # LEAKAGE LEFT IN
    # The second deck keeps the supply's leakage, which this test's leakage run puts at 41 pW
    # with the output high and 54 pW with it low, about 0.0007 fJ over the 12 ns half.
    assert max(setup.leakage.values()) * 1e-12 * max(FALL_HALF, RISE_HALF) * 1e12 < ENERGY_BOUND / 10

    # EACH HALF AGAINST THE SECOND DECK
    # This test's deck gives about 4.8 fJ internal on the output rise and -0.7 fJ on the fall.
    # A factor of 2 on either, a missing or doubled C_load x VDD^2, or a swap would miss by more
    # than the bound.
    rise = second[ENERGY_LOAD]["rise_energy"] * 1e12
    fall = second[ENERGY_LOAD]["fall_energy"] * 1e12
    rise_internal = rise - LOAD_ENERGY
    assert min(abs(rise_internal), abs(fall), abs(rise_internal - fall)) > 2 * ENERGY_BOUND
    assert product["rise_power"] + LOAD_ENERGY == pytest.approx(rise, abs=ENERGY_BOUND)
    assert product["fall_power"] == pytest.approx(fall, abs=ENERGY_BOUND)

    # SHORT-CIRCUIT-FREE LIMIT
    # E(2C) - E(C) is the hand calculation's C_load x VDD^2, and 2 E(C) - E(2C) the internal part
    # with the load taken away (about 4.1 fJ a cycle in this test's deck).
    cycle = {load: (values["rise_energy"] + values["fall_energy"]) * 1e12
             for load, values in second.items()}
    assert cycle[2 * ENERGY_LOAD] - cycle[ENERGY_LOAD] == pytest.approx(LOAD_ENERGY, abs=ENERGY_BOUND)
    internal = 2 * cycle[ENERGY_LOAD] - cycle[2 * ENERGY_LOAD]
    assert internal > 2 * ENERGY_BOUND
    assert product["rise_power"] + product["fall_power"] == pytest.approx(internal, abs=ENERGY_BOUND)


# A QUIET TOGGLE AGAINST THE SECOND DECK
# typ_nom_25, schematic view, both from the runs of this test. With B low, sg13g2_nand2_2 holds Y
# high while A toggles, and the supply's energy over each A edge is pin A's own internal_power
# when !B. The node between the two NMOS floats in this state and creeps on, so the energy grows
# with the window. We keep the second deck's 0.75 ns halves near the product's, and check here
# that the product's lie within 10 % of them, since a 10 % longer half adds about 0.01 fJ of creep.
# This test's deck gives -4.35 fJ for the A rise and 5.25 fJ for the A fall. The halves have
# opposite signs and each lies beyond twice the bound, so a swap or a factor of 2 would miss.
NAND = "sg13g2_nand2_2"
QUIET_SLEW = 0.1          # ns
QUIET_HALF = 0.75e-9      # s, each half of the second deck


@pytest.fixture
def nand_setup(kit, tmp_path):
    s = make_setup(kit, tmp_path, NAND)
    yield s
    s.runner.close()


def test_nand2_quiet_toggle(kit, nand_setup, tmp_path):
    # PRODUCT
    slews, loads = kit.template("typ", NAND)
    run = ArcRun(nand_setup, next(a for a in arcs(NAND) if a.pin == "A"))
    run.pilot(list(slews), list(loads))
    energy = PinEnergy(nand_setup, "A", (("B", 0),), run)
    product = energy.summary([QUIET_SLEW])
    assert product["when"] == "!B" and product["level"] == VDD

    # THE PRODUCT'S HALVES
    deck = list(energy.decks.values())[-1]
    limits = re.findall(r"charge[12] integ i\(VVDD\) from=(\S+) to=(\S+)", deck)
    halves = [float(end) - float(begin) for begin, end in limits]
    assert len(halves) == 2
    assert all(half == pytest.approx(QUIET_HALF, rel=0.1) for half in halves)

    # SECOND DECK
    second = run_case(kit, tmp_path / "second", "nand2_pin_energy.sp",
                      netlist=kit.netlist("schematic", NAND), input=second_input(QUIET_SLEW),
                      load=f"{product['load'] * 1e-12:.6g}")
    assert second["input_slew"] == pytest.approx(QUIET_SLEW * 1e-9, rel=1e-3)
    assert second["low"] > 0.95 * VDD

    # CREEP OF THE FLOATING NODE
    # Over the whole 2.9 ns high time this test's deck gives the A rise about 0.14 fJ more than
    # over 0.75 ns, more than the bound, which is why the halves must match.
    creep = (second["rise_energy_whole"] - second["rise_energy"]) * 1e12
    assert ENERGY_BOUND < creep < 3 * ENERGY_BOUND

    # LEAKAGE LEFT IN
    # The second deck keeps the supply's leakage, at most 93 pW in this test's leakage run, about
    # 0.00007 fJ over a half.
    assert max(nand_setup.leakage.values()) * 1e-12 * QUIET_HALF * 1e12 < ENERGY_BOUND / 10

    # EACH HALF AGAINST THE SECOND DECK
    rise, fall = second["rise_energy"] * 1e12, second["fall_energy"] * 1e12
    assert rise < -2 * ENERGY_BOUND and fall > 2 * ENERGY_BOUND
    assert product["rise_power"] == [pytest.approx(rise, abs=ENERGY_BOUND)]
    assert product["fall_power"] == [pytest.approx(fall, abs=ENERGY_BOUND)]
