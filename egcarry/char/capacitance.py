from dataclasses import dataclass

from ..bisect import BisectError, bisect
from ..spice.measure import check_echo, records
from ..spice.run import RunError, render
from .setup import START

# PIN CAPACITANCE BY DELAY MATCHING (architecture section 5)
# For each input pin and edge, the plain capacitor that gives an sg13g2_inv_1 driver, at the
# corner's FO4 slew, the same 50 % delay as the pin does. It is the load a driver sees. A charge
# window cannot define it: the driven gate's output switches inside the window and its whole
# Miller charge is counted.
DRIVER = "sg13g2_inv_1"
EDGES = ("rise", "fall")

# FO4 SLEW
FO4_START = 1             # index of the kit's slew axis to start from
FO4_TRIES = 8             # runs to bring the input slew within FO4_MATCH of the output's
FO4_MATCH = 0.01

# BISECTION
# The bracket runs from a quarter to twice the pin's settled charge over the swing, which holds
# the driven gate's Miller charge and so lies above the delay-matched value (1.40 times it for
# inv_1 A at typ_nom_25). A match outside the bracket fails the pin. The two ends and 11 halvings
# bring the bracket under a thousandth of that charge, and the limit leaves two evaluations spare.
LOW, HIGH = 0.25, 2.0
TOLERANCE = 1e-3
STEPS = 15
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
                      **_window(s, slews), **_levels(s),
                      slew_low_rise=s.level("slew_lower_threshold_pct_rise"),
                      slew_high_rise=s.level("slew_upper_threshold_pct_rise"),
                      slew_low_fall=s.level("slew_lower_threshold_pct_fall"),
                      slew_high_fall=s.level("slew_upper_threshold_pct_fall"))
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


# PIN AND PLAIN CAPACITOR
def _includes(setup):
    # The schematic view holds every cell in one file, which is included once.
    files = [setup.netlist] if setup.driver == setup.netlist else [setup.driver, setup.netlist]
    return "\n".join(f".include {path}" for path in files)


def pin_run(setup, arc, slews, load, record, label):
    """Driver delays (ns) into the pin and the pin's settled charge over each half (pC)."""
    s = setup
    name = s.deck_name(arc.pin, "capacitance", label)
    fields = {key: value for key, value in s.common(arc.key).items() if key != "netlist"}
    text = render("capacitance.sp", **fields, includes=_includes(s),
                  pin=arc.pin, output=arc.output, load=f"{load:.6g}",
                  load_farad=f"{load * 1e-12:.6g}",
                  side_sources=s.sources(arc.side_states()[0]), start=START,
                  **_window(s, slews), **_levels(s))
    row, result = record.run(s, name, text, ("load", "delay_fall", "charge_fall", "settle_fall",
                                             "delay_rise", "charge_rise", "settle_rise", "temper", "vdd"))
    if abs(row["load"] * 1e12 - load) > 1e-5 * load:
        raise RunError(f"load echoed {row['load']:g} F for {load:g} pF: deck {result.deck}, log {result.log}")
    _settled(s, row, result, f"pin {arc.pin}")
    return {
        "delay": {edge: row[f"delay_{edge}"] * 1e9 for edge in EDGES},
        "charge": {edge: row[f"charge_{edge}"] * 1e12 for edge in EDGES},
        "deck": name,
    }


def plain_delay(setup, slews, capacitor, edge, record, label):
    """Driver delay (ns) of one edge into a plain capacitor (pF)."""
    s = setup
    name = s.deck_name("capacitor", label)
    text = render("capacitor.sp", **s.conditions(), inverter=s.driver,
                  capacitor=f"{capacitor:.9g}", capacitor_farad=f"{capacitor * 1e-12:.9g}",
                  **_window(s, slews), **_levels(s))
    row, result = record.run(s, name, text, ("capacitor", "delay_fall", "settle_fall", "delay_rise",
                                             "settle_rise", "temper", "vdd"))
    # ngspice echoes 6 significant digits.
    if abs(row["capacitor"] * 1e12 - capacitor) > 1e-5 * capacitor:
        raise RunError(f"capacitor echoed {row['capacitor']:g} F for {capacitor:g} pF: "
                       f"deck {result.deck}, log {result.log}")
    _settled(s, row, result, "the plain capacitor")
    return row[f"delay_{edge}"] * 1e9


# MATCH
def match(setup, slews, targets, charges, record, label):
    """Per edge, the plain capacitor (pF) whose driver delay equals the pin's."""
    found = {}
    for edge in EDGES:
        scale = charges[edge]
        count = 0

        def delay(capacitor):
            nonlocal count
            count += 1
            return plain_delay(setup, slews, capacitor, edge, record, f"{label}.{edge}.{count}")

        try:
            found[edge] = bisect(delay, targets[edge], LOW * scale, HIGH * scale, STEPS,
                                 TOLERANCE * scale)
        except BisectError as error:
            raise CapacitanceError(f"{setup.cell.name} at {setup.corner.name}, {label} {edge}: {error}")
    return found


def measure(setup, arc, slews, record):
    """rise_capacitance, fall_capacitance and capacitance of the arc's pin (pF), with the settled
    charge and every figure that made them. Decks and transients go to record."""
    s = setup

    # FIRST ESTIMATE: THE SETTLED CHARGE, OUTPUT UNLOADED
    first = pin_run(s, arc, slews, UNLOADED, record, "unloaded")
    charges = {edge: abs(first["charge"][edge]) / s.vdd for edge in EDGES}

    # TWO PASSES: OUTPUT AT FOUR TIMES THE ESTIMATE, THEN AT FOUR TIMES THE MATCH
    estimate = sum(charges.values()) / 2
    passes = []
    for number in (1, 2):
        load = LOAD_FACTOR * estimate
        pin = pin_run(s, arc, slews, load, record, f"pass{number}")
        charges = {edge: abs(pin["charge"][edge]) / s.vdd for edge in EDGES}
        found = match(s, slews, pin["delay"], charges, record, f"{arc.pin}.pass{number}")
        passes.append({"load": load, "delay": pin["delay"], "settled": charges,
                       "matched": {edge: found[edge].value for edge in EDGES},
                       "evaluations": {edge: found[edge].evaluations for edge in EDGES}})
        estimate = sum(found[edge].value for edge in EDGES) / 2

    final = passes[-1]
    rise, fall = final["matched"]["rise"], final["matched"]["fall"]
    values = {
        "rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2,
        "definition": "delay matching", "fo4_slew": dict(slews), "load": final["load"],
        "delay": final["delay"], "settled_capacitance": final["settled"],
        "passes": passes, "decks": list(record.decks), "side_state": arc.side_states()[0],
    }
    return values
