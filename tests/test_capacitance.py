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
# It answers the capacitance decks from a made-up driver: its figure q (delay, crossing, slew)
# into C (pF) for an output edge is OFFSET + SLOPE x C ns. A made-up pin gives the driver the
# figures of plain capacitors PIN[q][edge] pF and holds a settled charge of SETTLED[edge] pF x VDD.
# The cell's own delay from the pin is THROUGH ns. The FO4 deck echoes its input slews, so the
# slew settles on the first run, unless 'grow' multiplies them.
SLOPE = {"delay": {"rise": 3.0, "fall": 2.5}, "crossing": {"rise": 4.0, "fall": 3.5},
         "slew": {"rise": 5.0, "fall": 4.0}}          # ns/pF
OFFSET = {"delay": {"rise": 0.012, "fall": 0.010}, "crossing": {"rise": 0.020, "fall": 0.018},
          "slew": {"rise": 0.015, "fall": 0.013}}     # ns
THROUGH = {"rise": 0.021, "fall": 0.017}              # ns, by the pin's edge


def figure(quantity, edge, capacitor):
    return OFFSET[quantity][edge] + SLOPE[quantity][edge] * capacitor


def pin_of(rise, fall, crossing=1.1, slew=1.2):
    """A pin that looks like rise and fall pF to the delay, and larger to the later figures."""
    return {"delay": {"rise": rise, "fall": fall},
            "crossing": {"rise": crossing * rise, "fall": crossing * fall},
            "slew": {"rise": slew * rise, "fall": slew * fall}}


# The FO4 stand-in's delay of each output edge, as a share of its slew.
FO4_DELAY = {"rise": 0.7, "fall": 0.5}


class FakeRunner:
    def __init__(self, pin, settled, folder, grow=1.0, lines=1, settle_high=VDD, drop=0, echo=1.0):
        self.pin, self.settled, self.folder = pin, settled, folder
        self.grow, self.lines, self.settle_high = grow, lines, settle_high
        self.drop, self.echo = drop, echo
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
            lines = [f"egc delay_rise={FO4_DELAY['rise'] * rise:.9e} slew_rise={rise:.9e} "
                     f"delay_fall={FO4_DELAY['fall'] * fall:.9e} slew_fall={fall:.9e} {settle} {echo}"]
        elif title.startswith("* egcarry pin capacitance"):
            load = float(re.search(r"^CLOAD \S+ 0 (\S+)$", text, re.M).group(1))
            figures = " ".join(f"{q}_{e}={figure(q, e, self.pin[q][e]) * 1e-9:.9e}"
                               for q in capacitance.QUANTITIES for e in ("rise", "fall"))
            lines = [f"egc load={load:.6g} {figures} through_rise={THROUGH['rise'] * 1e-9:.9e} "
                     f"through_fall={THROUGH['fall'] * 1e-9:.9e} "
                     f"charge_fall={-self.settled['fall'] * VDD * 1e-12:.9e} "
                     f"charge_rise={self.settled['rise'] * VDD * 1e-12:.9e} {settle} {echo}"]
        elif title.startswith("* egcarry plain capacitor sweep"):
            farads = [float(x) for x in re.findall(r"^alter cplain (\S+)$", text, re.M)]
            lines = []
            for point, farad in enumerate(farads[:len(farads) - self.drop]):
                figures = " ".join(f"{q}_{e}={figure(q, e, farad * 1e12) * 1e-9:.9e}"
                                   for q in capacitance.QUANTITIES for e in ("rise", "fall"))
                lines.append(f"egc point={point} capacitor={farad * self.echo:.6g} {figures} {settle} {echo}")
        else:
            raise AssertionError(f"unknown deck: {title}")
        return Result(self.folder / f"{name}.sp", self.folder / f"{name}.log",
                      "\n".join(lines * self.lines) + "\n")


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
    swept = capacitance.sweep(setup, slews, record)
    record = capacitance.Record()
    values = capacitance.measure(setup, arcs("sg13g2_inv_1")[0], slews, swept, record)
    return values, record, runner, swept


# EDGES NOT SWAPPED
# Unequal rise and fall capacitances, in both orders; each candidate comes back on its own edge.
# The made-up figures are straight in C, so the sweep's interpolation is exact but for rounding.
@pytest.mark.parametrize("rise, fall", [(0.003, 0.002), (0.002, 0.003)])
def test_edges(tmp_path, header, rise, fall):
    pin = pin_of(rise, fall)
    values, record, _, _ = measure(tmp_path, header, pin, {"rise": 0.004, "fall": 0.004})
    for quantity in capacitance.QUANTITIES:
        assert values["candidates"][quantity] == pytest.approx(pin[quantity], rel=1e-6)
    assert values["settled_capacitance"] == pytest.approx({"rise": 0.004, "fall": 0.004})
    assert values["pin"]["through"] == pytest.approx(THROUGH)
    # The unloaded pin run, then one pin run on each pass.
    assert record.transients == len(record.decks) == 3


# OUTPUT LOAD
# Four times the settled charge's mean on the first pass, then four times the first delay match's mean.
def test_output_load(tmp_path, header):
    values, _, runner, _ = measure(tmp_path, header, pin_of(0.003, 0.002), {"rise": 0.005, "fall": 0.004})
    first, second = values["passes"]
    assert first["load"] == pytest.approx(4 * 0.0045)
    assert second["load"] == pytest.approx(4 * 0.0025, rel=1e-6)
    assert values["load"] == second["load"]
    loads = [float(x) for x in re.findall(r"^CLOAD Y 0 (\S+)$", "\n".join(runner.decks), re.M)]
    assert loads == pytest.approx([1e-18, 4 * 0.0045e-12, 4 * 0.0025e-12], rel=1e-6)


# SWEEP ENDS
# A pin past the sweep's last capacitor, or under its first, fails the pin.
@pytest.mark.parametrize("value, says", [(capacitance.SWEEP_HIGH * 1.01, "above"),
                                         (capacitance.SWEEP_LOW * 0.99, "below")])
def test_pin_past_sweep(tmp_path, header, value, says):
    with pytest.raises(CapacitanceError, match=f"lies {says} the sweep"):
        measure(tmp_path, header, pin_of(value, 0.002, crossing=1.0, slew=1.0), {"rise": 0.004, "fall": 0.004})


# SOLVE
# A made-up rising curve on an uneven grid, bent so that linear interpolation differs from the
# curve between points: the solve must be linear between the two points around the target.
GRID = (1.0, 2.0, 4.0, 7.0)
CURVE = (10.0, 13.0, 21.0, 40.0)


@pytest.mark.parametrize("target, expected", [
    (11.5, 1.5),                    # first interval
    (17.0, 3.0),                    # middle interval, off the grid
    (30.5, 5.5),                    # last interval
    (40.0, 7.0),                    # the last point itself
    (10.0, 1.0),                    # the first
])
def test_solve(target, expected):
    assert capacitance.solve(GRID, CURVE, target, "made-up") == pytest.approx(expected)


@pytest.mark.parametrize("target, says", [(40.001, "above"), (9.999, "below")])
def test_solve_past_ends(target, says):
    with pytest.raises(CapacitanceError, match=f"lies {says}"):
        capacitance.solve(GRID, CURVE, target, "made-up")


@pytest.mark.parametrize("curve", [(10.0, 13.0, 13.0, 40.0), (10.0, 13.0, 12.0, 40.0), (40.0, 21.0, 13.0, 10.0)])
def test_solve_curve_not_rising(curve):
    with pytest.raises(CapacitanceError, match="does not rise"):
        capacitance.solve(GRID, curve, 20.0, "made-up")


def test_solve_garbled():
    with pytest.raises(CapacitanceError, match="3 values for 4"):
        capacitance.solve(GRID, CURVE[:3], 20.0, "made-up")


# SWEEP DECK
def test_sweep_capacitors():
    found = capacitance.sweep_capacitors()
    assert len(found) == capacitance.SWEEP_POINTS
    assert found[0] == capacitance.SWEEP_LOW and found[-1] == pytest.approx(capacitance.SWEEP_HIGH)
    ratios = [b / a for a, b in zip(found, found[1:])]
    assert max(ratios) < 1.046 and min(ratios) > 1.044


def test_sweep_one_point_short(tmp_path, header):
    with pytest.raises(RunError, match="capacitors printed for"):
        measure(tmp_path, header, pin_of(0.003, 0.002), {"rise": 0.004, "fall": 0.004}, drop=1)


def test_sweep_capacitor_echo(tmp_path, header):
    with pytest.raises(RunError, match="capacitor echoed"):
        measure(tmp_path, header, pin_of(0.003, 0.002), {"rise": 0.004, "fall": 0.004}, echo=1.001)


# TWO-STAGE CANDIDATE
# A made-up receiver table, delay = 0.002 + 0.2 x slew + 0.5 x load (ns, slew ns, load pF), which
# bilinear interpolation holds exactly. With the driver above, the two-stage capacitor C solves
# OFFSET_d + SLOPE_d C + 0.002 + 0.2 (OFFSET_s + SLOPE_s C) + 0.5 load = target.
# The falling output's table lies FALL_EXTRA above the rising one's, so a swapped edge misses.
FALL_EXTRA = 0.003


def receiver_summary():
    slews, loads = [0.01, 0.1, 0.5], [0.001, 0.01, 0.05]
    tables = {name: [[0.002 + extra + 0.2 * s + 0.5 * l for l in loads] for s in slews]
              for name, extra in (("cell_rise", 0.0), ("cell_fall", FALL_EXTRA))}
    return {"index_1": slews, "index_2": loads, "tables": tables}


def test_two_stage(tmp_path, header):
    values, _, _, swept = measure(tmp_path, header, pin_of(0.003, 0.002), {"rise": 0.004, "fall": 0.004})
    load = values["load"]
    capacitance.complete(values, receiver_summary(), swept, definition="two_stage")
    # inv_1 inverts: a rising pin gives a falling output.
    for edge, pin, extra in (("rise", 0.003, FALL_EXTRA), ("fall", 0.002, 0.0)):
        target = figure("delay", edge, pin) + THROUGH[edge]
        expected = ((target - OFFSET["delay"][edge] - 0.002 - extra - 0.2 * OFFSET["slew"][edge] - 0.5 * load)
                    / (SLOPE["delay"][edge] + 0.2 * SLOPE["slew"][edge]))
        assert values["candidates"]["two_stage"][edge] == pytest.approx(expected, rel=1e-6)
    assert values["rise_capacitance"] == values["candidates"]["two_stage"]["rise"]
    assert values["fall_capacitance"] == values["candidates"]["two_stage"]["fall"]
    assert values["definition"] == "two_stage"


# CHOSEN DEFINITION
@pytest.mark.parametrize("definition", ["delay", "crossing", "slew"])
def test_complete_writes_chosen(tmp_path, header, definition):
    values, _, _, swept = measure(tmp_path, header, pin_of(0.003, 0.002), {"rise": 0.004, "fall": 0.004})
    capacitance.complete(values, receiver_summary(), swept, definition=definition)
    chosen = values["candidates"][definition]
    assert (values["rise_capacitance"], values["fall_capacitance"]) == (chosen["rise"], chosen["fall"])
    assert values["capacitance"] == pytest.approx((chosen["rise"] + chosen["fall"]) / 2)


def test_complete_unchosen_failure_recorded(tmp_path, header):
    values, _, _, swept = measure(tmp_path, header, pin_of(0.003, 0.002), {"rise": 0.004, "fall": 0.004})
    capacitance.complete(values, None, swept, definition="delay")
    assert "has no tables" in values["candidate_failures"]["two_stage"]
    assert values["rise_capacitance"] == values["candidates"]["delay"]["rise"]


def test_complete_chosen_failure_fails(tmp_path, header):
    values, _, _, swept = measure(tmp_path, header, pin_of(0.003, 0.002), {"rise": 0.004, "fall": 0.004})
    with pytest.raises(CapacitanceError, match="has no tables"):
        capacitance.complete(values, None, swept, definition="two_stage")


# GARBLED OUTPUT
def test_two_lines(tmp_path, header):
    with pytest.raises(RunError, match="2 lines printed for one"):
        measure(tmp_path, header, pin_of(0.003, 0.002), {"rise": 0.004, "fall": 0.004}, lines=2)


def test_unsettled(tmp_path, header):
    with pytest.raises(CapacitanceError, match="has not settled"):
        measure(tmp_path, header, pin_of(0.003, 0.002), {"rise": 0.004, "fall": 0.004},
                settle_high=0.9 * VDD)


# FO4 SLEW
# An output slew that keeps growing with the input's never settles, and fails at the count with
# the match in percent. An output 1.01 % over its input misses FO4_MATCH, 0.99 % over meets it.
def test_fo4_never_settles(tmp_path, header):
    with pytest.raises(CapacitanceError, match=f"within 1 % in {capacitance.FO4_TRIES} runs"):
        measure(tmp_path, header, pin_of(0.003, 0.002), {"rise": 0.004, "fall": 0.004}, grow=1.5)


def test_fo4_match_met(tmp_path, header):
    runner = FakeRunner(pin_of(0.003, 0.002), {"rise": 0.004, "fall": 0.004}, tmp_path, grow=1.0099)
    assert capacitance.fo4(setup_of(runner, header), capacitance.Record()).slews == {"rise": 0.05, "fall": 0.05}
    assert len(runner.decks) == 1


def test_fo4_match_missed(tmp_path, header):
    runner = FakeRunner(pin_of(0.003, 0.002), {"rise": 0.004, "fall": 0.004}, tmp_path, grow=1.0101)
    with pytest.raises(CapacitanceError, match="the FO4 slew does not settle within 1 % in 8 runs"):
        capacitance.fo4(setup_of(runner, header), capacitance.Record())
    assert len(runner.decks) == capacitance.FO4_TRIES


# FO4 DELAY
# The stand-in gives back the input slew, so the first run settles at the kit's second slew,
# 0.05 ns, and the delays are 0.7 and 0.5 of it: 0.035 ns rise, 0.025 ns fall, 0.030 ns mean.
def test_fo4_delay(tmp_path, header):
    runner = FakeRunner(pin_of(0.003, 0.002), {"rise": 0.004, "fall": 0.004}, tmp_path)
    found = capacitance.fo4(setup_of(runner, header), capacitance.Record())
    assert found.slews == {"rise": 0.05, "fall": 0.05}
    assert found.delays == pytest.approx({"rise": 0.035, "fall": 0.025})
    assert found.delay == pytest.approx(0.030)


# CHOICE
# The least worst stage error among the centred definitions, in both orders; a definition whose
# median whole-path error lies just past 2 % is refused however small its stage errors.
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_choose_least_worst(order):
    figures = {"a": ([0.05, -0.09], [0.01, -0.005, 0.0]), "b": ([0.07, -0.06], [0.015, 0.01, -0.01])}
    chosen, table = capacitance.choose({name: figures[name] for name in order})
    assert chosen == "b"
    assert table["a"]["worst_stage"] == -0.09 and table["b"]["worst_stage"] == 0.07


@pytest.mark.parametrize("median, centred", [(0.0201, False), (0.0199, True), (-0.0201, False), (-0.0199, True)])
def test_choose_median_bound(median, centred):
    figures = {"tight": ([0.01], [median - 0.05, median, median + 0.05]), "loose": ([0.2], [0.0])}
    chosen, table = capacitance.choose(figures)
    assert table["tight"]["median_path"] == pytest.approx(median)
    assert chosen == ("tight" if centred else "loose")


def test_choose_none_centred():
    with pytest.raises(CapacitanceError, match="no definition has its median"):
        capacitance.choose({"a": ([0.01], [0.03]), "b": ([0.01], [-0.05])})


def test_choose_garbled():
    with pytest.raises(CapacitanceError, match="no stage or whole-path error"):
        capacitance.choose({"a": ([], [0.0])})
