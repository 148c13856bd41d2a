import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from egcarry.cells import CELLS, arcs
from egcarry.char import capacitance
from egcarry.char.capacitance import CapacitanceError
from egcarry.char.setup import Setup
from egcarry.corners import Corner
from egcarry.spice.run import Result, RunError
from egcarry.waveform import Shape

VDD = 1.2


# A FAKE RUNNER
# It answers the three capacitance decks from a made-up driver: its delay into C (pF) for an
# output edge is A + B x C ns. A made-up pin behaves as a plain capacitor of PIN[edge] pF and
# holds a settled charge of SETTLED[edge] pF x VDD. The FO4 deck echoes its input slews, so the
# slew settles on the first run, unless 'grow' multiplies them.
SLOPE = {"rise": 3.0, "fall": 2.5}        # ns/pF
OFFSET = {"rise": 0.012, "fall": 0.010}   # ns


def driver_delay(edge, capacitor):
    return OFFSET[edge] + SLOPE[edge] * capacitor


# The FO4 stand-in's delay of each output edge, as a share of its slew.
FO4_DELAY = {"rise": 0.7, "fall": 0.5}


class FakeRunner:
    def __init__(self, pin, settled, folder, grow=1.0, lines=1, settle_high=VDD):
        self.pin, self.settled, self.folder = pin, settled, folder
        self.grow, self.lines, self.settle_high = grow, lines, settle_high
        self.decks = []

    def run(self, name, text):
        self.decks.append(text)
        title = text.splitlines()[0]
        temper = re.search(r"^[.]temp (\S+)$", text, re.M).group(1)
        echo = f"temper={temper} vdd={VDD}"
        settle = f"settle_fall=0 settle_rise={self.settle_high}"
        if title.startswith("* egcarry FO4 slew and delay"):
            rise, fall = (float(x) * 1e-9 * self.grow
                          for x in re.search(r"input slew (\S+)/(\S+) ns", title).groups())
            line = (f"egc delay_rise={FO4_DELAY['rise'] * rise:.9e} slew_rise={rise:.9e} "
                    f"delay_fall={FO4_DELAY['fall'] * fall:.9e} slew_fall={fall:.9e} {settle} {echo}")
        elif title.startswith("* egcarry pin capacitance"):
            load = float(re.search(r"^CLOAD \S+ 0 (\S+)$", text, re.M).group(1))
            delays = {e: driver_delay(e, self.pin[e]) * 1e-9 for e in ("rise", "fall")}
            line = (f"egc load={load:.6g} delay_fall={delays['fall']:.9e} "
                    f"charge_fall={-self.settled['fall'] * VDD * 1e-12:.9e} "
                    f"delay_rise={delays['rise']:.9e} charge_rise={self.settled['rise'] * VDD * 1e-12:.9e} "
                    f"{settle} {echo}")
        elif title.startswith("* egcarry plain capacitor"):
            farad = float(re.search(r"^CPLAIN drive 0 (\S+)$", text, re.M).group(1))
            delays = {e: driver_delay(e, farad * 1e12) * 1e-9 for e in ("rise", "fall")}
            line = (f"egc capacitor={farad:.6g} delay_fall={delays['fall']:.9e} "
                    f"delay_rise={delays['rise']:.9e} {settle} {echo}")
        else:
            raise AssertionError(f"unknown deck: {title}")
        return Result(self.folder / f"{name}.sp", self.folder / f"{name}.log", (line + "\n") * self.lines)


def setup_of(runner, header):
    inverter = CELLS["sg13g2_inv_1"]
    return Setup(
        kit=SimpleNamespace(model_section=lambda process: "mos_tt",
                            template=lambda process, cell: ((0.02, 0.05, 0.2), (0.001, 0.01))),
        corner=Corner(name="typ_nom_25", process="typ", factor="nom", temp=25,
                      supplies={"core": {"VDD": VDD}}),
        view="extracted", cell=inverter, netlist=Path("dut.spice"), ports=("Y", "A", "VDD", "VSS"),
        header=header, runner=runner, driver=Path("driver.spice"),
        shape=Shape(points=((0.0, 0.0), (0.5, 0.2), (1.5, 0.8), (3.0, 1.0)), source="test"))


def measure(tmp_path, header, pin, settled, **options):
    runner = FakeRunner(pin, settled, tmp_path, **options)
    setup = setup_of(runner, header)
    record = capacitance.Record()
    slews = capacitance.fo4(setup, record).slews
    record = capacitance.Record()
    values = capacitance.measure(setup, arcs("sg13g2_inv_1")[0], slews, record)
    return values, record, runner


# EDGES NOT SWAPPED
# Unequal rise and fall capacitances, in both orders; each comes back on its own edge.
@pytest.mark.parametrize("rise, fall", [(0.003, 0.002), (0.002, 0.003)])
def test_edges(tmp_path, header, rise, fall):
    values, record, _ = measure(tmp_path, header, {"rise": rise, "fall": fall},
                                {"rise": 0.004, "fall": 0.004})
    tolerance = capacitance.TOLERANCE * 0.004
    assert values["rise_capacitance"] == pytest.approx(rise, abs=tolerance)
    assert values["fall_capacitance"] == pytest.approx(fall, abs=tolerance)
    assert values["capacitance"] == pytest.approx((rise + fall) / 2, abs=tolerance)
    assert values["settled_capacitance"] == pytest.approx({"rise": 0.004, "fall": 0.004})
    # The unloaded pin run, then a pin run and 13 capacitors an edge on each pass.
    assert record.transients == len(record.decks) == 1 + 2 * (1 + 2 * 13)


# OUTPUT LOAD
# Four times the settled charge's mean on the first pass, then four times the first match's mean.
def test_output_load(tmp_path, header):
    values, _, runner = measure(tmp_path, header, {"rise": 0.003, "fall": 0.002},
                                {"rise": 0.005, "fall": 0.004})
    first, second = values["passes"]
    assert first["load"] == pytest.approx(4 * 0.0045)
    assert second["load"] == pytest.approx(4 * 0.0025, rel=1e-3)
    assert values["load"] == second["load"]
    loads = [float(x) for x in re.findall(r"^CLOAD Y 0 (\S+)$", "\n".join(runner.decks), re.M)]
    assert loads == pytest.approx([1e-18, 4 * 0.0045e-12, 4 * 0.0025e-12], rel=1e-3)


# BRACKET
# A settled charge under half the matched value puts the match past the bracket's top.
def test_not_bracketed(tmp_path, header):
    with pytest.raises(CapacitanceError, match="lies above the function's"):
        measure(tmp_path, header, {"rise": 0.003, "fall": 0.002}, {"rise": 0.001, "fall": 0.004})


# GARBLED OUTPUT
def test_two_lines(tmp_path, header):
    with pytest.raises(RunError, match="2 lines printed for one"):
        measure(tmp_path, header, {"rise": 0.003, "fall": 0.002}, {"rise": 0.004, "fall": 0.004},
                lines=2)


def test_unsettled(tmp_path, header):
    with pytest.raises(CapacitanceError, match="has not settled"):
        measure(tmp_path, header, {"rise": 0.003, "fall": 0.002}, {"rise": 0.004, "fall": 0.004},
                settle_high=0.9 * VDD)


# FO4 SLEW
# An output slew that keeps growing with the input's never settles, and fails at the count.
def test_fo4_never_settles(tmp_path, header):
    with pytest.raises(CapacitanceError, match=f"in {capacitance.FO4_TRIES} runs"):
        measure(tmp_path, header, {"rise": 0.003, "fall": 0.002}, {"rise": 0.004, "fall": 0.004},
                grow=1.5)


# FO4 DELAY
# The stand-in gives back the input slew, so the first run settles at the kit's second slew,
# 0.05 ns, and the delays are 0.7 and 0.5 of it: 0.035 ns rise, 0.025 ns fall, 0.030 ns mean.
def test_fo4_delay(tmp_path, header):
    runner = FakeRunner({"rise": 0.003, "fall": 0.002}, {"rise": 0.004, "fall": 0.004}, tmp_path)
    found = capacitance.fo4(setup_of(runner, header), capacitance.Record())
    assert found.slews == {"rise": 0.05, "fall": 0.05}
    assert found.delays == pytest.approx({"rise": 0.035, "fall": 0.025})
    assert found.delay == pytest.approx(0.030)
