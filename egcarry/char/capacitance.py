import statistics
from bisect import bisect_right
from dataclasses import dataclass

from ..liberty.interp import TableError, bilinear
from ..spice.measure import check_echo, records
from ..spice.run import RunError, render
from .setup import START

# PIN CAPACITANCE (architecture section 5)
# For each input pin and edge, the plain capacitor that gives an sg13g2_inv_1 driver, at the
# corner's FO4 slew, the same figure as the pin does. Four figures are candidates (DEFINITIONS
# below), and the one that times paths best is written. A charge window cannot define it: the
# driven gate's output switches inside the window and its whole Miller charge is counted.
DRIVER = "sg13g2_inv_1"
EDGES = ("rise", "fall")

# FO4 SLEW
FO4_START = 1             # index of the kit's slew axis to start from
FO4_TRIES = 8             # runs to bring the input slew within FO4_MATCH of the output's
FO4_MATCH = 0.01

# PIN RUNS
LOAD_FACTOR = 4           # the cell's output carries four times its own input capacitance
UNLOADED = 1e-6           # pF at the output on the first pin run, before any value is known
SETTLED = 0.02            # of the supply, at the end of each half

# WINDOW
HOLD = 2e-9               # s after each edge, plus HOLD_SLEWS FO4 slews
HOLD_SLEWS = 20
STEPS_PER_SLEW = 20


class CapacitanceError(RunError):
    pass


# SHARED PIECES
def _window(setup, slews):
    hold = HOLD + HOLD_SLEWS * max(slews.values()) * 1e-9
    text, first_end, fall_end = setup.pulse(slews["rise"], START, hold, slews["fall"])
    stop = fall_end + hold
    step = min(slews.values()) * 1e-9 / STEPS_PER_SLEW
    return dict(input=text, first_end=f"{first_end:.6g}", stop=f"{stop:.6g}",
                last=f"{stop - hold / 100:.6g}", step=f"{step:.6g}",
                slew_rise=slews["rise"], slew_fall=slews["fall"], shape=setup.shape.source)


def _levels(setup):
    return dict(input_rise=setup.level("input_threshold_pct_rise"),
                input_fall=setup.level("input_threshold_pct_fall"),
                output_rise=setup.level("output_threshold_pct_rise"),
                output_fall=setup.level("output_threshold_pct_fall"))


def _slew_levels(setup):
    return dict(slew_low_rise=setup.level("slew_lower_threshold_pct_rise"),
                slew_high_rise=setup.level("slew_upper_threshold_pct_rise"),
                slew_low_fall=setup.level("slew_lower_threshold_pct_fall"),
                slew_high_fall=setup.level("slew_upper_threshold_pct_fall"))


def _settled(setup, row, result, what):
    vdd = setup.vdd
    if abs(row["settle_rise"] - vdd) > SETTLED * vdd or abs(row["settle_fall"]) > SETTLED * vdd:
        raise CapacitanceError(f"{what} has not settled at the end of each half "
                               f"({row['settle_fall']:g} V low, {row['settle_rise']:g} V high): "
                               f"deck {result.deck}, log {result.log}")


def _one(setup, name, text, fields):
    result = setup.runner.run(name, text)
    rows = records(result, fields)
    if len(rows) != 1:
        raise RunError(f"{len(rows)} lines printed for one: deck {result.deck}, log {result.log}")
    check_echo(rows[0], setup.corner, setup.vdd, result)
    return rows[0], result


class Record:
    """Decks and transients of one pin's measurement."""

    def __init__(self):
        self.decks = {}
        self.transients = 0

    def run(self, setup, name, text, fields):
        self.decks[name] = text
        self.transients += 1
        return _one(setup, name, text, fields)


# FO4 STAGE
@dataclass(frozen=True)
class FO4:
    slews: dict               # ns, each edge's output slew, equal to its input slew within FO4_MATCH
    delays: dict              # ns, each output edge's 50 % delay at those slews

    @property
    def delay(self):
        return sum(self.delays.values()) / len(self.delays)


def fo4(setup, record):
    """Output slews and delays (ns) of an inv_1 with a fanout of four loaded inv_1, driven by a
    like stage, with the input slew brought to the output's for each edge."""
    s = setup
    fanout = "\n".join(
        [f"XFAN{k} fan{k} out VDD VSS {DRIVER}" for k in range(1, 5)]
        + [f"XLOAD{k}{j} load{k}{j} fan{k} VDD VSS {DRIVER}" for k in range(1, 5) for j in range(1, 5)])
    slew = s.kit.template(s.corner.process, DRIVER)[0][FO4_START]
    slews = {"rise": slew, "fall": slew}
    for attempt in range(FO4_TRIES):
        name = s.deck_name("fo4", str(attempt))
        text = render("fo4.sp", **s.conditions(), inverter=s.driver, fanout=fanout,
                      **_window(s, slews), **_levels(s), **_slew_levels(s))
        row, result = record.run(s, name, text, ("delay_rise", "slew_rise", "delay_fall", "settle_rise",
                                                 "slew_fall", "settle_fall", "temper", "vdd"))
        _settled(s, row, result, "the FO4 output")
        measured = {edge: row[f"slew_{edge}"] * 1e9 / s.header.slew_derate for edge in EDGES}
        if all(abs(measured[e] / slews[e] - 1) <= FO4_MATCH for e in EDGES):
            return FO4(slews=slews, delays={edge: row[f"delay_{edge}"] * 1e9 for edge in EDGES})
        slews = measured
    raise CapacitanceError(f"{s.cell.name} at {s.corner.name}: the FO4 slew does not settle within "
                           f"{100 * FO4_MATCH:g} % in {FO4_TRIES} runs (last {slews['rise']:g} ns rise, "
                           f"{slews['fall']:g} ns fall)")


# PLAIN-CAPACITOR SWEEP
# One run a corner: the inv_1 driver at the FO4 slews into each capacitor of the sweep, both
# edges. The deck does not depend on the cell, so its curves serve every pin at the corner. The
# sweep is geometric, 4.5 % a step, and spans the pins' capacitances with room on either side.
SWEEP_LOW = 0.0002        # pF
SWEEP_HIGH = 0.040        # pF
SWEEP_POINTS = 121
QUANTITIES = ("delay", "crossing", "slew")


def sweep_capacitors(low=SWEEP_LOW, high=SWEEP_HIGH, count=SWEEP_POINTS):
    """Geometric capacitors (pF) to 6 significant digits, as ngspice echoes them."""
    ratio = (high / low) ** (1 / (count - 1))
    return tuple(float(f"{low * ratio ** k:.6g}") for k in range(count))


@dataclass(frozen=True)
class Sweep:
    capacitors: tuple         # pF
    curves: dict              # quantity -> edge -> ns at each capacitor

    def as_record(self):
        return {"capacitors": list(self.capacitors),
                "curves": {q: {e: list(v) for e, v in edges.items()} for q, edges in self.curves.items()}}


def sweep(setup, slews, record, capacitors=None):
    """Delay, 80 % crossing and 20-80 % slew (ns) of the driver into each plain capacitor."""
    s = setup
    capacitors = capacitors or sweep_capacitors()
    window = _window(s, slews)
    blocks = [render("capacitor_point.sp", point=k, capacitor=f"{c:.6g}", capacitor_farad=f"{c * 1e-12:.6g}",
                     step=window["step"], stop=window["stop"], first_end=window["first_end"],
                     last=window["last"], **_levels(s), **_slew_levels(s))
              for k, c in enumerate(capacitors)]
    text = render("capacitor.sp", **s.conditions(), inverter=s.driver, count=len(capacitors),
                  low=f"{capacitors[0]:g}", high=f"{capacitors[-1]:g}", input=window["input"],
                  slew_rise=window["slew_rise"], slew_fall=window["slew_fall"], shape=window["shape"],
                  points="\n".join(blocks))
    name = s.deck_name("capacitor", "sweep")
    record.decks[name] = text
    result = s.runner.run(name, text)
    fields = ("point", "capacitor", *(f"{q}_{e}" for q in QUANTITIES for e in EDGES),
              "settle_fall", "settle_rise", "temper", "vdd")
    rows = records(result, fields)
    record.transients += len(rows)
    where = f"deck {result.deck}, log {result.log}"
    if [int(row["point"]) for row in rows] != list(range(len(capacitors))):
        raise RunError(f"{len(rows)} capacitors printed for {len(capacitors)} in the sweep: {where}")
    for row, capacitor in zip(rows, capacitors):
        check_echo(row, s.corner, s.vdd, result)
        # ngspice echoes 6 significant digits.
        if abs(row["capacitor"] * 1e12 - capacitor) > 1e-5 * capacitor:
            raise RunError(f"capacitor echoed {row['capacitor']:g} F for {capacitor:g} pF: {where}")
        _settled(s, row, result, f"the plain capacitor of {capacitor:g} pF")
    curves = {q: {e: tuple(row[f"{q}_{e}"] * 1e9 for row in rows) for e in EDGES} for q in QUANTITIES}
    return Sweep(tuple(capacitors), curves)


def solve(capacitors, values, target, what):
    """The capacitor (pF) at which a rising curve reaches target, linear between sweep points.
    A curve that does not rise, or a target outside it, fails."""
    if len(capacitors) != len(values) or len(values) < 2:
        raise CapacitanceError(f"{what}: {len(values)} values for {len(capacitors)} capacitors")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise CapacitanceError(f"{what}: the sweep's curve does not rise with the capacitor")
    if not values[0] <= target <= values[-1]:
        side = "below" if target < values[0] else "above"
        raise CapacitanceError(f"{what}: target {target:.6g} ns lies {side} the sweep's "
                               f"{values[0]:.6g} to {values[-1]:.6g} ns ({capacitors[0]:g} to "
                               f"{capacitors[-1]:g} pF)")
    k = min(bisect_right(values, target), len(values) - 1)
    share = (target - values[k - 1]) / (values[k] - values[k - 1])
    return capacitors[k - 1] + share * (capacitors[k] - capacitors[k - 1])


# PIN RUN
def _includes(setup):
    # The schematic view holds every cell in one file, which is included once.
    files = [setup.netlist] if setup.driver == setup.netlist else [setup.driver, setup.netlist]
    return "\n".join(f".include {path}" for path in files)


def output_edges(arc):
    """The cell output's edge for each edge of the pin."""
    if arc.sense == "positive_unate":
        return {"rise": "rise", "fall": "fall"}
    return {"rise": "fall", "fall": "rise"}


def pin_run(setup, arc, slews, load, record, label):
    """Driver delay, 80 % crossing and slew (ns) into the pin, the cell's own delay from the pin
    (through, ns) and the pin's settled charge over each half (pC), per pin edge."""
    s = setup
    name = s.deck_name(arc.pin, "capacitance", label)
    fields = {key: value for key, value in s.common(arc.key).items() if key != "netlist"}
    outputs = output_edges(arc)
    text = render("capacitance.sp", **fields, includes=_includes(s),
                  pin=arc.pin, output=arc.output, load=f"{load:.6g}",
                  load_farad=f"{load * 1e-12:.6g}",
                  side_sources=s.sources(arc.side_states()[0]), start=START,
                  **{f"output_edge_{e}": outputs[e] for e in EDGES},
                  **{f"output_level_{e}": s.level(f"output_threshold_pct_{outputs[e]}") for e in EDGES},
                  **_window(s, slews), **_levels(s), **_slew_levels(s))
    row, result = record.run(s, name, text, (
        "load", *(f"{q}_{e}" for q in (*QUANTITIES, "through", "charge", "settle") for e in EDGES),
        "temper", "vdd"))
    if abs(row["load"] * 1e12 - load) > 1e-5 * load:
        raise RunError(f"load echoed {row['load']:g} F for {load:g} pF: deck {result.deck}, log {result.log}")
    _settled(s, row, result, f"pin {arc.pin}")
    found = {q: {e: row[f"{q}_{e}"] * 1e9 for e in EDGES} for q in (*QUANTITIES, "through")}
    found["charge"] = {e: row[f"charge_{e}"] * 1e12 for e in EDGES}
    found["deck"] = name
    return found


# CANDIDATES
# Each is the plain capacitor that gives the inv_1 driver the pin's figure: its 50 % delay, its
# 80 % crossing, its 20-80 % slew, or the delay of driver and receiving stage together, the
# receiver's share read from the cell's own tables at the driver's slew into the capacitor.
DEFINITIONS = {
    "delay": "delay matching, the plain capacitor that gives an sg13g2_inv_1 driver at the "
             "corner's FO4 slew the same 50 % delay",
    "crossing": "crossing matching, the plain capacitor that gives an sg13g2_inv_1 driver at the "
                "corner's FO4 slew the same 80 % crossing",
    "slew": "slew matching, the plain capacitor that gives an sg13g2_inv_1 driver at the corner's "
            "FO4 slew the same 20-80 % slew",
    "two_stage": "two-stage matching, the plain capacitor that gives an sg13g2_inv_1 driver at the "
                 "corner's FO4 slew and the cell's own tables the same delay of both stages",
}
DEFINITION = "crossing"


def matched(sweep, pin, label):
    """Per quantity and edge, the plain capacitor (pF) that gives the driver the pin's figure."""
    return {q: {e: solve(sweep.capacitors, sweep.curves[q][e], pin[q][e], f"{label} {q} {e}")
                for e in EDGES} for q in QUANTITIES}


def measure(setup, arc, slews, found_sweep, record):
    """Candidate capacitances of the arc's pin (pF) but the two-stage one, which needs the cell's
    tables, with the settled charge and every figure that made them."""
    s = setup
    where = f"{s.cell.name} at {s.corner.name}, pin {arc.pin}"

    # FIRST ESTIMATE: THE SETTLED CHARGE, OUTPUT UNLOADED
    first = pin_run(s, arc, slews, UNLOADED, record, "unloaded")
    estimate = sum(abs(first["charge"][e]) / s.vdd for e in EDGES) / 2

    # TWO PASSES: OUTPUT AT FOUR TIMES THE ESTIMATE, THEN AT FOUR TIMES THE DELAY MATCH
    # The second pass's load follows the delay match whatever the definition, so that every
    # candidate comes from the same runs.
    passes = []
    for number in (1, 2):
        load = LOAD_FACTOR * estimate
        pin = pin_run(s, arc, slews, load, record, f"pass{number}")
        values = matched(found_sweep, pin, f"{where}, pass {number}")
        passes.append({"load": load, "pin": {k: v for k, v in pin.items() if k != "deck"},
                       "settled": {e: abs(pin["charge"][e]) / s.vdd for e in EDGES},
                       "candidates": values})
        estimate = sum(values["delay"].values()) / 2

    final = passes[-1]
    return {
        "candidates": dict(final["candidates"]), "candidate_failures": {},
        "fo4_slew": dict(slews), "load": final["load"], "pin": final["pin"],
        "settled_capacitance": final["settled"], "output_edges": output_edges(arc),
        "arc": arc.key, "when": arc.when, "passes": passes, "decks": list(record.decks),
        "side_state": arc.side_states()[0],
    }


def two_stage(found_sweep, values, table_of):
    """Per pin edge, the plain capacitor (pF) at which the driver's delay plus the cell's table
    delay at the driver's slew equals the pin run's delay into the pin and through the cell.
    table_of(output_edge, slew) is the cell's delay (ns) at the pin run's load."""
    found = {}
    for edge in EDGES:
        output = values["output_edges"][edge]
        curve = [delay + table_of(output, slew) for delay, slew in
                 zip(found_sweep.curves["delay"][edge], found_sweep.curves["slew"][edge])]
        target = values["pin"]["delay"][edge] + values["pin"]["through"][edge]
        found[edge] = solve(found_sweep.capacitors, curve, target, f"two-stage {edge}")
    return found


def table_lookup(summary, load):
    """table_of for two_stage, from an arc summary of the char record."""
    def lookup(output, slew):
        table = summary["tables"][f"cell_{output}"]
        return bilinear(summary["index_1"], summary["index_2"], table, slew, load)
    return lookup


def complete(values, summary, found_sweep, definition=DEFINITION):
    """Add the two-stage candidate from the arc's tables and write the chosen definition as
    rise_capacitance, fall_capacitance and capacitance. A failed unchosen candidate is recorded."""
    if summary is None:
        values["candidate_failures"]["two_stage"] = f"arc {values['arc']} has no tables"
    else:
        try:
            values["candidates"]["two_stage"] = two_stage(found_sweep, values,
                                                          table_lookup(summary, values["load"]))
        except (CapacitanceError, TableError) as error:
            values["candidate_failures"]["two_stage"] = str(error)
    if definition not in values["candidates"]:
        raise CapacitanceError(f"pin capacitance by {definition}: "
                               f"{values['candidate_failures'].get(definition, 'not measured')}")
    rise, fall = (values["candidates"][definition][e] for e in EDGES)
    values.update({"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2,
                   "definition": definition})
    return values


# CHOICE ON THE TRAINING PATHS (architecture section 5)
# The written definition has the least worst stage error over the choosing paths among those
# whose whole-path errors centre on zero.
MEDIAN_BOUND = 0.02


def choose(figures, bound=MEDIAN_BOUND):
    """figures: definition -> (stage errors, whole-path errors), each STA / ngspice - 1 over the
    choosing paths, corners and input edges. The chosen definition and, per definition, its worst
    stage error, median whole-path error and whether it centres."""
    table = {}
    for name, (stages, paths) in figures.items():
        if not stages or not paths:
            raise CapacitanceError(f"definition {name}: no stage or whole-path error to judge")
        median = statistics.median(paths)
        table[name] = {"worst_stage": max(stages, key=abs), "median_path": median,
                       "centred": abs(median) <= bound}
    centred = [name for name in table if table[name]["centred"]]
    if not centred:
        medians = ", ".join(f"{name} {100 * row['median_path']:+.2f} %" for name, row in table.items())
        raise CapacitanceError(f"no definition has its median whole-path error within "
                               f"{100 * bound:g} % ({medians})")
    return min(centred, key=lambda name: abs(table[name]["worst_stage"])), table
