import csv
import io
import json
import math
import re
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from . import char, paths, runs
from . import waveform as waveforms
from .cells import CELLS, CellError, arcs
from .char.setup import pwl_text
from .files import write_whole
from .pending import Item, check_items
from .kit import KitError
from .spice.measure import check_echo, records
from .spice.run import RunError, Stopped, render, run_all

# LOGICAL EFFORT (architecture section 6)
# Per arc and output edge, the 50 % delay d(h) of the gate under test against its electrical
# effort h = Cout / Cin, the line d = a h + b through it, and g and p in units of the inverter's
# own line of the same output edge.
INVERTER = "sg13g2_inv_1"
FANOUTS = (1, 2, 3, 4, 6, 8)
RESIDUAL_LIMIT = 0.05     # worst |d - (a h + b)| / d of a line that is written
EDGES = ("rise", "fall")

# TRANSIENT
# A half lasts 20 input slews and a step is a twentieth of one, as in the path deck. A deck whose
# nodes have not settled at the end of a half runs again with halves twice as long, since xor2 and
# mux2 at h = 6 and 8 need about 40 (issue 22).
HALF_SLEWS = 20
SETTLE_TRIES = 3
SETTLED = 0.02            # of the supply, at the end of each half
MULTIPLIER_ECHO = 1e-5    # ngspice echoes 6 significant digits

COLUMNS = ("cell", "input", "when", "edge", "g", "p", "p_over_p_inv", "tau_ps", "residual_pct",
           "extrapolated")


class EffortError(Exception):
    pass


class Unsettled(RunError):
    """A node had not settled at the end of a half."""


# UNITS
def side_state(arc):
    """The DC values of the arc's other inputs. An arc with a free input (mux2 A0 under !S) takes
    the first of its side states, the free input low."""
    return arc.side_states()[0]


def units():
    """Every arc of the seven cells, the inverter's among them."""
    return [arc for name in CELLS for arc in arcs(name)]


def key(cell, pin, when, edge):
    """The pending row's key. A when keeps its '&' and '!' as written, since a key holds no space."""
    return f"effort:{cell}:{pin}_{when + '_' if when else ''}{edge}"


KEY = re.compile(r"effort:(?P<cell>sg13g2_[a-z0-9_]+):(?P<pin>[A-Z][A-Z0-9]*)_(?:(?P<when>!?[A-Z][A-Z0-9]*"
                 r"(?:&!?[A-Z][A-Z0-9]*)*)_)?(?P<edge>rise|fall)")


# CHAR RECORDS
def capacitance(build, corner, cell, pin):
    """The pin's written capacitance (pF) from its char record."""
    try:
        record = char.load(corner, cell, build)
    except (OSError, char.RecordError) as error:
        raise EffortError(str(error))
    where = record["record"]
    if record.get("status") != "passed":
        raise EffortError(f"{where} holds a failed run: run 'egcarry char' for {cell} at {corner} again")
    values = record.get("capacitance")
    values = values.get(pin) if isinstance(values, dict) else None
    value = values.get("capacitance") if isinstance(values, dict) else None
    if not paths._positive(value):
        raise EffortError(f"{where}: pin {pin} has no capacitance ({value!r}): run 'egcarry char' for "
                          f"{cell} at {corner} again")
    return float(value)


# DECK
def timing(slews, half_slews=HALF_SLEWS):
    """The path deck's timing, which checks the slews, with a half of half_slews slews."""
    return replace(paths.timing(slews), half=half_slews * max(slews.values()) * 1e-9)


def multipliers(cin, cinv, fanouts=FANOUTS):
    """Load stages at each h, to 6 significant digits as ngspice echoes them."""
    for name, value in (("Cin", cin), ("C_inv", cinv)):
        if not paths._positive(value):
            raise EffortError(f"{name} {value!r} pF is not a positive number")
    return [float(f"{h * cin / cinv:.6g}") for h in fanouts]


def _instance(s, name, cell, nodes):
    return f"{name} " + " ".join(nodes[port] for port in s.ports[cell]) + f" {cell}"


def input_edges(arc):
    """The gate's input edge in each half. The shaping stage has the gate's sense, so the output
    follows the source: it rises in the first half and falls in the second."""
    return ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")


def deck(s, arc, cin, cinv, slews, fanouts=FANOUTS, half_slews=HALF_SLEWS):
    """One arc's deck: both edges at every h in one ngspice run."""
    t = timing(slews, half_slews)
    state = side_state(arc)
    ties = {pin: "VDD" if value else "VSS" for pin, value in state.items()}
    output = CELLS[arc.cell].output
    supplies = {"VDD": "VDD", "VSS": "VSS"}
    shaping = _instance(s, "XSHAPE", arc.cell, {arc.pin: "in", output: "shaped", **ties, **supplies})
    gate = _instance(s, "XGATE", arc.cell, {arc.pin: "shaped", output: "out", **ties, **supplies})
    stage = [_instance(s, "XSTAGE", INVERTER, {"A": "in", "Y": "y", **supplies}) + " m=1"]
    stage += [_instance(s, f"XFAN{k}", INVERTER, {"A": "y", "Y": f"fan{k}", **supplies}) + " m=1"
              for k in range(1, 5)]

    v = paths.levels(s.header, s.vdd)
    edges = input_edges(arc)
    blocks = [render("effort_point.sp", point=k, h=h, multiplier=f"{n:.6g}",
                     step=f"{t.step:.6g}", stop=f"{t.stop:.9g}", fall_at=f"{t.fall_at:.9g}", end=f"{t.end:.9g}",
                     input1=v[f"input_{edges[0]}"], edge1=edges[0], input2=v[f"input_{edges[1]}"], edge2=edges[1],
                     output_rise=v["output_rise"], output_fall=v["output_fall"])
              for k, (h, n) in enumerate(zip(fanouts, multipliers(cin, cinv, fanouts)))]
    netlists = dict.fromkeys(s.netlists[name] for name in (arc.cell, INVERTER))
    side = ", ".join(f"{pin} = {value}" for pin, value in state.items()) or "no side input"
    return render(
        "effort.sp", cell=arc.cell, arc=arc.key, side=side, fanouts=", ".join(map(str, fanouts)),
        rise_slew=f"{slews['rise']:g}", fall_slew=f"{slews['fall']:g}", cin_ff=f"{cin * 1e3:.4g}",
        cinv_ff=f"{cinv * 1e3:.4g}", corner=s.corner.name, vdd=s.vdd, temp=s.corner.temp, view=s.view,
        section=s.kit.model_section(s.corner.process), includes="\n".join(f".include {p}" for p in netlists),
        shape=s.shape.source, input=pwl_text(paths.input_points(s, slews, t)), load_stage="\n".join(stage),
        ports="; ".join(f"{name} {' '.join(s.ports[name])}" for name in dict.fromkeys((arc.cell, INVERTER))),
        shaping=shaping, gate=gate, points="\n".join(blocks))


# NGSPICE
FIELDS = ("point", "h", "multiplier", "delay1", "settle1", "shaped1", "delay2", "settle2", "shaped2",
          "temper", "vdd")


def deck_name(arc, corner, half_slews=HALF_SLEWS):
    return re.sub(r"[^A-Za-z0-9_.+-]", "_", ".".join(["effort", arc.cell, arc.pin, arc.when or "always",
                                                      corner.name, f"half{half_slews}"]))


def spice(s, arc, cin, cinv, slews, runner, fanouts=FANOUTS, half_slews=HALF_SLEWS):
    """The delays (ns) at each h of each output edge, and the run."""
    result = runner.run(deck_name(arc, s.corner, half_slews), deck(s, arc, cin, cinv, slews, fanouts, half_slews))
    rows = records(result, FIELDS)
    where = f"deck {result.deck}, log {result.log}"
    if [row["point"] for row in rows] != list(range(len(fanouts))):
        raise RunError(f"points {[row['point'] for row in rows]} printed, 0 to {len(fanouts) - 1} "
                       f"expected: {where}")
    edges = input_edges(arc)
    delays = {edge: [] for edge in EDGES}
    for row, h, n in zip(rows, fanouts, multipliers(cin, cinv, fanouts)):
        check_echo(row, s.corner, s.vdd, result)
        if row["h"] != h:
            raise RunError(f"point {int(row['point'])} echoed h = {row['h']:g}, {h} expected: {where}")
        if abs(row["multiplier"] / n - 1) > MULTIPLIER_ECHO:
            raise RunError(f"multiplier echoed {row['multiplier']:g} at h = {h}, {n:g} set: {where}")
        for half, edge in enumerate(EDGES, 1):
            for net, value, level in (("out", row[f"settle{half}"], edge),
                                      ("shaped", row[f"shaped{half}"], edges[half - 1])):
                if not paths.settled(value, level, s.vdd):
                    raise Unsettled(f"{net} at {value:g} V at the end of half {half} at h = {h}, not settled "
                                   f"{level}: {where}")
            delay = row[f"delay{half}"] * 1e9
            if not delay > 0:
                raise RunError(f"{edge} delay {delay:g} ns at h = {h} is not positive: {where}")
            delays[edge].append(delay)
    return delays, result


def settled_spice(s, arc, cin, cinv, slews, runner, fanouts=FANOUTS):
    """spice, run again with halves twice as long while a node has not settled, SETTLE_TRIES in all."""
    for attempt in range(SETTLE_TRIES):
        half_slews = HALF_SLEWS * 2 ** attempt
        try:
            return spice(s, arc, cin, cinv, slews, runner, fanouts, half_slews)
        except Unsettled as error:
            unsettled = error
    raise Unsettled(f"not settled with halves of {half_slews} input slews: {unsettled}")


# LINE FIT
@dataclass(frozen=True)
class Line:
    a: float                  # ns per unit of h
    b: float                  # ns
    residual: float           # worst |d - (a h + b)| / d

    @property
    def passed(self):
        return self.residual <= RESIDUAL_LIMIT


def fit(fanouts, delays):
    """The least-squares line d = a h + b and its worst residual over d."""
    if len(fanouts) != len(delays) or len(set(fanouts)) < 2:
        raise EffortError(f"{len(delays)} delays at h = {list(fanouts)}: a line needs one a fanout "
                          f"and two fanouts or more")
    for h, d in zip(fanouts, delays):
        if not (paths._positive(h) and paths._positive(d)):
            raise EffortError(f"delay {d!r} ns at h = {h!r}: both must be positive numbers")
    count = len(fanouts)
    mean_h, mean_d = sum(fanouts) / count, sum(delays) / count
    a = (sum((h - mean_h) * (d - mean_d) for h, d in zip(fanouts, delays))
         / sum((h - mean_h) ** 2 for h in fanouts))
    b = mean_d - a * mean_h
    residual = max(abs(d - (a * h + b)) / d for h, d in zip(fanouts, delays))
    return Line(a, b, residual)


# NORMALISED ROWS
@dataclass(frozen=True)
class Row:
    cell: str
    pin: str
    when: str
    edge: str                 # of the output
    g: float
    p: float
    p_over_p_inv: float
    tau: float                # ns
    residual: float


def convert(cell, pin, when, edge, line, inverter):
    """A gate's line in units of the inverter's line of the same output edge."""
    tau = inverter.a
    if not (math.isfinite(tau) and tau > 0 and inverter.b > 0):
        raise EffortError(f"the inverter's {edge} line (a = {inverter.a:g} ns, b = {inverter.b:g} ns) "
                          f"gives no tau and p_inv")
    p_inv = inverter.b / tau
    return Row(cell, pin, when, edge, line.a / tau, line.b / tau, line.b / tau / p_inv, tau, line.residual)


def table(lines):
    """Rows of every line within the limit, and (key, line) of the misses. lines maps (cell, pin,
    when, edge) to a Line and holds the inverter's line of each edge."""
    inverter = {}
    for edge in EDGES:
        found = lines.get((INVERTER, "A", "", edge))
        if found is None:
            raise EffortError(f"no {edge} line of {INVERTER} A: tau of that edge is unknown")
        if not found.passed:
            raise EffortError(f"the {edge} line of {INVERTER} A misses by {100 * found.residual:.1f} %: "
                              f"tau of that edge is unknown")
        inverter[edge] = found
    rows, misses = [], []
    for (cell, pin, when, edge), line in lines.items():
        if line.passed:
            rows.append(convert(cell, pin, when, edge, line, inverter[edge]))
        else:
            misses.append((key(cell, pin, when, edge), line))
    return rows, misses


def csv_text(rows, corner, view, shape):
    stream = io.StringIO()
    stream.write(f"# 'egcarry effort' at {corner.name}, {view} view, driver shape {shape}, h "
                 f"{' '.join(map(str, FANOUTS))}\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(COLUMNS)
    for r in rows:
        writer.writerow([r.cell, r.pin, r.when, r.edge, f"{r.g:.4f}", f"{r.p:.4f}", f"{r.p_over_p_inv:.4f}",
                         f"{1e3 * r.tau:.3f}", f"{100 * r.residual:.2f}", "yes" if corner.extrapolated else "no"])
    return stream.getvalue()


# BESIDE THE TUTORIAL
# The static rows of the slide "Normalized L.E" that its text copy gives whole: g and p / p_inv,
# each normalised to the tutorial's own inverter, in its own process. For comparison only.
TUTORIAL = (("Inverter", 1.0, 1.0, INVERTER), ("Mux", 1.68, 2.93, "sg13g2_mux2_1"),
            ("XOR", 1.69, 2.97, "sg13g2_xor2_1"))


def span(values):
    low, high = min(values), max(values)
    return f"{low:.2f}" if f"{low:.2f}" == f"{high:.2f}" else f"{low:.2f} to {high:.2f}"


def markdown_text(rows, corner, view, shape):
    """Our g and p / p_inv of each cell that the tutorial's slide lists, beside its figures."""
    mark = ", models extrapolated" if corner.extrapolated else ""
    lines = [
        f"# Logical effort at {corner.name} beside the tutorial",
        "",
        f"'egcarry effort' at {corner.name}{mark}, {view} view, driver shape {shape}. The tutorial's "
        "figures are from the slide \"Normalized L.E\" of \"Speed and Power Trade-offs: Applied to "
        "Adder Design\", in its own process. Ours are the range over every written line of the cell "
        "(input, side state and output edge). For comparison only.",
        "",
    ]
    found = []
    for gate, g, p, cell in TUTORIAL:
        ours = [r for r in rows if r.cell == cell]
        if ours:
            found.append((gate, f"{g:.2f}", f"{p:.2f}", cell, span([r.g for r in ours]),
                          span([r.p_over_p_inv for r in ours]), len(ours)))
        else:
            found.append((gate, f"{g:.2f}", f"{p:.2f}", cell, "no line written", "no line written", 0))
    lines += runs.table(("gate", "tutorial g", "tutorial p / p_inv", "our cell", "our g", "our p / p_inv",
                         "our lines"), found)
    return "\n".join(lines) + "\n"


# PENDING ROWS
# A line past RESIDUAL_LIMIT stands in signoff/pending as 'effort:CELL:PIN_WHEN_EDGE  REASON', the
# reason naming each corner where it misses with its residual in percent (egcarry.pending.check_items).
def check_pending(items, pending):
    """items: (key, corner, residual) of every line fitted. What the pending rows miss or hold wrongly."""
    found = [Item(name, corner, residual, residual > RESIDUAL_LIMIT, f"{name} at {corner} misses by {{}}",
                  f"{100 * RESIDUAL_LIMIT:.0f} %", f"{100 * residual:.1f} %")
             for name, corner, residual in items]
    return check_items(found, pending, lambda name: name.startswith("effort:"), (KEY,),
                       "effort:CELL:PIN_WHEN_EDGE with EDGE rise or fall")


# THE COMMAND
def check(kit, corners, runner, pending, view="extracted", build="build"):
    """Every arc at every corner: the lines to print and whether every run passed, every table was
    written and every pending row is right."""
    build = Path(build)

    # INPUTS OF EACH CORNER
    # Read before any run, so that a missing record stops the command at once.
    inputs = {}
    for corner in corners:
        s = paths.setting(kit, corner, list(CELLS), view, build)
        slews = paths.fo4_slews(build, corner.name)
        pins = {(arc.cell, arc.pin): capacitance(build, corner.name, arc.cell, arc.pin) for arc in units()}
        inputs[corner.name] = (s, slews, pins)

    def one(unit):
        corner, arc = unit
        s, slews, pins = inputs[corner.name]
        try:
            delays, result = settled_spice(s, arc, pins[(arc.cell, arc.pin)], pins[(INVERTER, "A")], slews, runner)
        except Stopped:
            raise
        except (RunError, EffortError, paths.PathError, KitError, CellError, waveforms.WaveformError,
                OSError) as error:
            return None, f"could not fit {arc.cell} {arc.key} at {corner.name}: {error}"
        return (delays, str(result.deck), str(result.log)), None

    work = [(corner, arc) for corner in corners for arc in units()]
    outcomes = run_all(runner, one, work, min(runner.jobs, len(work)))
    lines, items, passed = [], [], True
    for corner in corners:
        s, slews, _ = inputs[corner.name]
        fitted, runs, failed = {}, [], False
        for (at, arc), (outcome, failure) in zip(work, outcomes):
            if at is not corner:
                continue
            if failure:
                lines.append(failure)
                failed = True
                continue
            delays, deck_path, log = outcome
            for edge in EDGES:
                line = fit(FANOUTS, delays[edge])
                fitted[(arc.cell, arc.pin, arc.when, edge)] = line
                items.append((key(arc.cell, arc.pin, arc.when, edge), corner.name, line.residual))
                runs.append(dict(cell=arc.cell, pin=arc.pin, when=arc.when, edge=edge, side=side_state(arc),
                                 delays=delays[edge], **asdict(line), deck=deck_path, log=log))
        if failed:
            lines.append(f"{corner.name}: no effort table written, a run failed")
            passed = False
            continue
        try:
            rows, misses = table(fitted)
        except EffortError as error:
            lines.append(f"{corner.name}: no effort table written: {error}")
            passed = False
            continue
        for name, line in misses:
            lines.append(f"{corner.name} miss: {name} worst residual {100 * line.residual:.1f} %, past "
                         f"{100 * RESIDUAL_LIMIT:.0f} %")
        for r in rows:
            lines.append(f"{corner.name} {r.cell} {r.pin} {r.when or '-'} {r.edge}: g {r.g:.3f}, p {r.p:.3f}, "
                         f"p/p_inv {r.p_over_p_inv:.3f}, tau {1e3 * r.tau:.2f} ps, residual "
                         f"{100 * r.residual:.2f} %")
        worst = max(fitted.values(), key=lambda line: line.residual)
        lines.append(f"{corner.name}: worst residual {100 * worst.residual:.2f} % over {len(fitted)} lines")
        record = dict(corner=corner.name, view=view, shape=s.shape.source, extrapolated=corner.extrapolated,
                      fanouts=list(FANOUTS), slews=slews, residual_limit=RESIDUAL_LIMIT, lines=runs)
        with runner.writing:
            runner.check()
            write_whole(build / "effort" / f"{corner.name}.json", json.dumps(record, indent=1))
            written = write_whole(build / "effort" / f"{corner.name}.csv", csv_text(rows, corner, view, s.shape.source))
            beside = write_whole(build / "effort" / f"{corner.name}.md",
                                 markdown_text(rows, corner, view, s.shape.source))
            lines.append(f"wrote {written}")
            lines.append(f"wrote {beside}")
    problems = check_pending(items, pending)
    return lines + problems, passed and not problems
