import json
import math
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from liberty.parser import parse_liberty

from . import char
from . import waveform as waveforms
from .cells import CELLS, CellError, arcs, cell as cell_named
from .char.capacitance import DEFINITION, CapacitanceError, solve
from .char.setup import pwl_text, subckt_ports
from .files import write_whole
from .pending import Item, check_items
from .kit import KitError
from .liberty.writer import LibertyError, check_provenance
from .spice.measure import check_echo, records
from .spice.run import RunError, Stopped, render, run_all

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "paths"
WALKER = ROOT / "tcl" / "path.tcl"

# The input slews of the command are this cell's FO4 slews from its char record.
DRIVER = "sg13g2_inv_1"

# BOUNDS
PATH_BOUND = 0.10         # whole path against ngspice, the specification's timed-path bound
STAGE_BOUND = 0.10        # a stage past this stands in signoff/pending

# TRANSIENT
# Each half holds one input edge. Both counts scale with the input slew, so that the slow corners
# get the longer halves and steps that their slower edges need.
RISE_AT = 100e-12         # s, after the operating point at 0
# 80 slews: at slow_0.6_-55 (schematic view, 0.45 ns slews) the longest training path takes 24 ns,
# about 53 slews, and every node of every path settled within SETTLED in the 36 ns half.
HALF_SLEWS = 80
# 20 steps a slew, as char's capacitance decks: ten times as many moved no delay of the paths at
# typ_nom_25 (schematic view) by more than 0.1 % and no slew by more than 0.3 %.
STEP_SLEWS = 20
SETTLED = 0.02            # of the supply, at the end of each half
INPUT_SLEW_MATCH = 0.01   # the measured input slew against the asked one
LOAD_ECHO = 1e-5          # ngspice echoes 6 significant digits

EDGES = ("rise", "fall")
INVERSE = {"rise": "fall", "fall": "rise"}


class PathError(Exception):
    pass


class StaError(PathError):
    pass


# PATH DESCRIPTIONS
NAME = re.compile(r"[a-z][a-z0-9_]*")
# Keys of signoff/pending that a path's rows must not take (egcarry.pending).
RESERVED = ("plan", "gate", "effort")
USES = ("choose", "show", "case")
RECEIVERS = 3             # off-path receivers a stage output may drive


@dataclass(frozen=True)
class Receiver:
    cell: str
    pin: str
    ties: dict


@dataclass(frozen=True)
class Stage:
    number: int
    cell: str
    pin: str
    ties: dict
    fanout: tuple

    @property
    def instance(self):
        return f"stage{self.number}"


@dataclass(frozen=True)
class PathCase:
    name: str
    use: str
    load: float               # pF at out
    stages: tuple

    def input_net(self, number):
        return "in" if number == 1 else f"n{number - 1}"

    def output_net(self, number):
        return "out" if number == len(self.stages) else f"n{number}"

    def cells(self):
        return sorted({s.cell for s in self.stages} | {r.cell for s in self.stages for r in s.fanout})


def _positive(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
            and value > 0)


def _table(value, keys, required, what):
    if not isinstance(value, dict):
        raise PathError(f"{what} is not a table")
    unknown = sorted(set(value) - set(keys))
    if unknown:
        raise PathError(f"{what} has unknown keys {', '.join(unknown)}")
    missing = [key for key in required if key not in value]
    if missing:
        raise PathError(f"{what} has no {', '.join(missing)}")
    return value


def _input(entry, what):
    """The cell and its input pin, and the ties of every other input, 0 or 1."""
    try:
        c = cell_named(str(entry["cell"]))
    except CellError as error:
        raise PathError(f"{what}: {error}")
    pin = entry["pin"]
    if pin not in c.inputs:
        raise PathError(f"{what}: pin {pin!r} is not an input of {c.name} ({', '.join(c.inputs)})")
    ties = entry.get("ties", {})
    if not isinstance(ties, dict):
        raise PathError(f"{what}: ties is not a table")
    others = [p for p in c.inputs if p != pin]
    missing = [p for p in others if p not in ties]
    extra = [p for p in ties if p not in others]
    if missing or extra:
        raise PathError(f"{what}: ties must give {', '.join(others) or 'no input'} of {c.name}"
                        + (f", {', '.join(missing)} missing" if missing else "")
                        + (f", {', '.join(extra)} not another input" if extra else ""))
    for p, value in ties.items():
        if type(value) is not int or value not in (0, 1):
            raise PathError(f"{what}: tie {p} = {value!r} is not 0 or 1")
    return c.name, pin, {p: ties[p] for p in others}


def _stage(number, entry, what):
    _table(entry, ("cell", "pin", "ties", "fanout"), ("cell", "pin"), what)
    name, pin, ties = _input(entry, what)
    fanout = entry.get("fanout", [])
    if not isinstance(fanout, list) or len(fanout) > RECEIVERS:
        raise PathError(f"{what}: fanout is not a list of 0 to {RECEIVERS} receivers")
    receivers = []
    for index, receiver in enumerate(fanout, 1):
        where = f"{what}, receiver {index}"
        _table(receiver, ("cell", "pin", "ties"), ("cell", "pin"), where)
        receivers.append(Receiver(*_input(receiver, where)))
    return Stage(number, name, pin, ties, tuple(receivers))


def read(file):
    """The path of one TOML file of tests/cases/paths."""
    path = Path(file)
    name = path.stem
    if NAME.fullmatch(name) is None or name in RESERVED or name in CELLS:
        raise PathError(f"{path}: name '{name}' is not [a-z][a-z0-9_]*, or is taken "
                        f"({', '.join(RESERVED)} or a cell's)")
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise PathError(f"{path}: cannot be read ({error.strerror or error})")
    except tomllib.TOMLDecodeError as error:
        raise PathError(f"{path}: not TOML ({error})")
    try:
        _table(data, ("use", "load", "stage"), ("use", "load", "stage"), "the file")
        if data["use"] not in USES:
            raise PathError(f"use {data['use']!r} is not one of {', '.join(USES)}")
        if not _positive(data["load"]):
            raise PathError(f"load {data['load']!r} pF is not a positive number")
        if not isinstance(data["stage"], list) or not data["stage"]:
            raise PathError("no [[stage]]")
        stages = tuple(_stage(number, entry, f"stage {number}")
                       for number, entry in enumerate(data["stage"], 1))
        for stage in stages:
            arc_of(stage)
    except PathError as error:
        raise PathError(f"{path}: {error}")
    return PathCase(name, data["use"], float(data["load"]), stages)


def cases(folder=CASES, use=None):
    """Every path of the folder, sorted by name, only those of use when given."""
    if use is not None and use not in USES:
        raise PathError(f"use {use!r} is not one of {', '.join(USES)}")
    found = [read(path) for path in sorted(Path(folder).glob("*.toml"))]
    return [case for case in found if use is None or case.use == use]


def arc_of(stage):
    """The arc of egcarry.cells.arcs that the stage's ties select."""
    for arc in arcs(stage.cell):
        if arc.pin == stage.pin and all(stage.ties[pin] == value for pin, value in arc.bias):
            return arc
    ties = ", ".join(f"{pin} = {value}" for pin, value in stage.ties.items())
    raise PathError(f"stage {stage.number}: ties {ties} block {stage.cell} {stage.pin}")


def output_edge(stage, input_edge):
    return INVERSE[input_edge] if arc_of(stage).sense == "negative_unate" else input_edge


def edges(case, input_edge):
    """(stage, its input edge, its output edge) along the path for one edge at in."""
    found = []
    for stage in case.stages:
        out = output_edge(stage, input_edge)
        found.append((stage, input_edge, out))
        input_edge = out
    return found


def alone(case, capacitor):
    """Stage 1 of the path with no receivers, into a plain capacitor (pF)."""
    return PathCase(f"{case.name}_alone", case.use, capacitor, (replace(case.stages[0], fanout=()),))


# WIRING
def instances(case):
    """(instance, cell, pins) of the stages and then of each stage's receivers. A pin maps to its
    net, a tie to 0 or 1, and a receiver's output to None."""
    found = []
    for stage in case.stages:
        found.append((stage.instance, stage.cell, {stage.pin: case.input_net(stage.number), **stage.ties,
                                                   CELLS[stage.cell].output: case.output_net(stage.number)}))
    for stage in case.stages:
        for letter, receiver in zip("abc", stage.fanout):
            found.append((f"load{stage.number}{letter}", receiver.cell,
                          {receiver.pin: case.output_net(stage.number), **receiver.ties,
                           CELLS[receiver.cell].output: None}))
    return found


def verilog(case):
    nets = [case.output_net(stage.number) for stage in case.stages[:-1]]
    lines = [f"// Path {case.name} of tests/cases/paths, {len(case.stages)} stages from in to out.",
             f"module {case.name} (in, out);", "  input in;", "  output out;"]
    lines += [f"  wire {', '.join(nets)};"] if nets else []
    constant = {None: "", 0: "1'b0", 1: "1'b1"}
    heading = None
    for name, cell, pins in instances(case):
        if heading != name.startswith("load"):
            heading = name.startswith("load")
            lines += ["", "  // RECEIVERS" if heading else "  // STAGES"]
        wired = ", ".join(f".{pin}({constant.get(net, net)})" for pin, net in pins.items())
        lines.append(f"  {cell} {name} ({wired});")
    return "\n".join(lines + ["endmodule", ""])


# SETTING
@dataclass
class Setting:
    """What the path decks and STA share at one corner."""
    kit: object
    corner: object
    view: str
    header: object
    netlists: dict            # cell -> netlist path
    ports: dict               # cell -> subckt ports in order
    shape: object             # the driver shape of the configuration that judges the corner

    @property
    def vdd(self):
        return self.corner.vdd("core")


def shape_of(corner):
    """The driver shape of the configuration that judges the corner (design review, finding 35)."""
    try:
        return waveforms.judging([corner.name])[corner.name]
    except waveforms.WaveformError as error:
        raise PathError(str(error))


def setting(kit, corner, cells, view="extracted", build="build"):
    netlists, ports = {}, {}
    for name in cells:
        netlist = kit.netlist(view, name, build)
        found = subckt_ports(netlist, name)
        expected = {*CELLS[name].inputs, CELLS[name].output, "VDD", "VSS"}
        if set(found) != expected or len(found) != len(expected):
            raise PathError(f"{netlist}: {name} has ports {' '.join(found)}, the path deck wires "
                            f"{' '.join(sorted(expected))}")
        netlists[name], ports[name] = netlist, found
    return Setting(kit=kit, corner=corner, view=view, header=kit.core_header(corner.process),
                   netlists=netlists, ports=ports, shape=shape_of(corner))


# DECKS
THRESHOLDS = {"input": "input_threshold", "output": "output_threshold",
              "slew_low": "slew_lower_threshold", "slew_high": "slew_upper_threshold"}


def levels(header, vdd):
    """The shipped header's thresholds as the deck's voltages, e.g. slew_low_rise."""
    return {f"{name}_{edge}": round(header.thresholds[f"{key}_pct_{edge}"] / 100 * vdd, 6)
            for name, key in THRESHOLDS.items() for edge in EDGES}


@dataclass(frozen=True)
class Timing:
    half: float               # s
    step: float               # s, the largest time step

    @property
    def fall_at(self):
        return RISE_AT + self.half

    @property
    def end(self):
        return RISE_AT + 2 * self.half

    @property
    def stop(self):
        """The transient runs one step past the second half, so that its last find lies inside."""
        return self.end + self.step


def timing(slews):
    for edge in EDGES:
        if not _positive(slews.get(edge)):
            raise PathError(f"input slew {slews.get(edge)!r} ns of the {edge} edge is not a positive number")
    return Timing(half=HALF_SLEWS * max(slews.values()) * 1e-9,
                  step=min(slews.values()) * 1e-9 / STEP_SLEWS)


def input_points(s, slews, t):
    """PWL points of the input, low at 0, rising from RISE_AT and falling from t.fall_at, each edge
    built as char builds its inputs."""
    rise = waveforms.pwl(s.shape, slews["rise"], "rise", s.header, s.vdd, RISE_AT)
    if rise[-1][0] >= t.fall_at:
        raise PathError(f"the rising edge ends at {rise[-1][0]:g} s, after the falling edge starts")
    return [(0.0, 0.0)] + rise + waveforms.pwl(s.shape, slews["fall"], "fall", s.header, s.vdd, t.fall_at)


def _crossing(net, edge, level, start):
    return f"v({net}) val={level} td={start:.9g} {edge}=1"


def _slew_measure(v, net, edge, start):
    """trig and targ of a slew measure on the net's edge from start (s), at the levels v."""
    low, high = (v["slew_low_rise"], v["slew_high_rise"]) if edge == "rise" else \
        (v["slew_high_fall"], v["slew_low_fall"])
    return f"trig {_crossing(net, edge, low, start)} targ {_crossing(net, edge, high, start)}"


def measures(s, case, t):
    """The .measure lines and the echo line of each half."""
    v = levels(s.header, s.vdd)
    eighty = {"rise": v["slew_high_rise"], "fall": v["slew_low_fall"]}
    lines, echoes = [], []
    for half, input_edge in enumerate(EDGES, 1):
        start, end = (0.0, t.fall_at) if half == 1 else (t.fall_at, t.end)
        lines.append(f"* HALF {half}: IN {input_edge.upper()}S")
        fields = [f"half={half}"]

        def meas(name, text):
            lines.append(f"meas tran {name}_{half} {text}")
            fields.append(f"{name}=$&{name}_{half}")

        def slew(net, edge):
            return _slew_measure(v, net, edge, start)

        meas("input_slew", slew("in", input_edge))
        for stage, edge_in, edge_out in edges(case, input_edge):
            k = stage.number
            trig = f"trig {_crossing(case.input_net(k), edge_in, v[f'input_{edge_in}'], start)}"
            out = case.output_net(k)
            meas(f"delay{k}", f"{trig} targ {_crossing(out, edge_out, v[f'output_{edge_out}'], start)}")
            meas(f"slew{k}", slew(out, edge_out))
            meas(f"cross{k}", f"{trig} targ {_crossing(out, edge_out, eighty[edge_out], start)}")
            meas(f"settle{k}", f"find v({out}) at={end:.9g}")
        trig = f"trig {_crossing('in', input_edge, v[f'input_{input_edge}'], start)}"
        edge_out = edges(case, input_edge)[-1][2]
        meas("path", f"{trig} targ {_crossing('out', edge_out, v[f'output_{edge_out}'], start)}")
        meas("path_cross", f"{trig} targ {_crossing('out', edge_out, eighty[edge_out], start)}")
        fields += ["load=$&load_seen", "temper=$&temper_seen", "vdd=$&vdd_seen"]
        lines.append("")
        echoes.append('echo "egc ' + " ".join(fields) + '"')
    return "\n".join(lines).rstrip(), "\n".join(echoes)


def deck(s, case, slews):
    t = timing(slews)
    netlists = list(dict.fromkeys(s.netlists[name] for name in case.cells()))
    lines = []
    for name, cell, pins in instances(case):
        nodes = {pin: {0: "VSS", 1: "VDD", None: f"free_{name}"}.get(net, net) for pin, net in pins.items()}
        nodes.update(VDD="VDD", VSS="VSS")
        lines.append(f"X{name.upper()} " + " ".join(nodes[port] for port in s.ports[cell]) + f" {cell}")
    text, echo = measures(s, case, t)
    return render(
        "path.sp", path=case.name, stages=len(case.stages), corner=s.corner.name, vdd=s.vdd,
        temp=s.corner.temp, view=s.view, section=s.kit.model_section(s.corner.process),
        rise_slew=f"{slews['rise']:g}", fall_slew=f"{slews['fall']:g}", load_ff=f"{case.load * 1e3:g}",
        shape=s.shape.source, includes="\n".join(f".include {path}" for path in netlists),
        input=pwl_text(input_points(s, slews, t)), instances="\n".join(lines),
        ports="; ".join(f"{name} {' '.join(s.ports[name])}" for name in case.cells()),
        load=f"{case.load * 1e-12:.9g}", step=f"{t.step:.6g}", stop=f"{t.stop:.9g}", measures=text,
        echo=echo)


# NGSPICE
def fields(case):
    return ("half", "input_slew", "path", "path_cross", "load", "temper", "vdd",
            *(f"{kind}{stage.number}" for stage in case.stages for kind in ("delay", "slew", "cross", "settle")))


def settled(value, edge, vdd):
    rail = vdd if edge == "rise" else 0.0
    return abs(value - rail) <= SETTLED * vdd


def deck_name(case, corner, label=""):
    return re.sub(r"[^A-Za-z0-9_.+-]", "_", ".".join([case.name, corner.name] + ([label] if label else [])))


def spice(s, case, slews, runner, label=""):
    """Per input edge: each stage's delay, slew and 80 % crossing (ns), the whole path and the
    measured input slew, from one transient."""
    result = runner.run(deck_name(case, s.corner, label), deck(s, case, slews))
    rows = records(result, fields(case))
    where = f"deck {result.deck}, log {result.log}"
    if [row["half"] for row in rows] != [1, 2]:
        raise RunError(f"halves {[row['half'] for row in rows]} printed, 1 and 2 expected: {where}")
    derate = s.header.slew_derate
    measured = {}
    for row, input_edge in zip(rows, EDGES):
        check_echo(row, s.corner, s.vdd, result)
        if abs(row["load"] * 1e12 / case.load - 1) > LOAD_ECHO:
            raise RunError(f"load echoed {row['load']:g} F for {case.load:g} pF: {where}")
        input_slew = row["input_slew"] * 1e9 / derate
        if abs(input_slew / slews[input_edge] - 1) > INPUT_SLEW_MATCH:
            raise RunError(f"input slew {input_slew * 1e3:.2f} ps on the {input_edge} edge, "
                           f"{slews[input_edge] * 1e3:g} ps asked: {where}")
        stages = {}
        for stage, _, edge_out in edges(case, input_edge):
            k = stage.number
            if not settled(row[f"settle{k}"], edge_out, s.vdd):
                raise RunError(f"{case.output_net(k)} at {row[f'settle{k}']:g} V at the end of the "
                               f"{input_edge} half, not settled {edge_out}: {where}")
            stages[k] = (row[f"delay{k}"] * 1e9, row[f"slew{k}"] * 1e9 / derate, row[f"cross{k}"] * 1e9)
        measured[input_edge] = dict(stages=stages, path=row["path"] * 1e9,
                                    path_cross=row["path_cross"] * 1e9, input_slew=input_slew)
    return measured, result


# STA
NUMBER = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"
POINT = re.compile(rf"path point (rise|fall) (\S+) (rise|fall) {NUMBER} {NUMBER}")


@dataclass(frozen=True)
class Point:
    pin: str
    edge: str
    arrival: float            # ns
    slew: float               # ns


def expected(case, input_edge):
    """(pin, edge) of every path point from in to out."""
    points = [("in", input_edge)]
    for stage, edge_in, edge_out in edges(case, input_edge):
        points += [(f"{stage.instance}/{stage.pin}", edge_in),
                   (f"{stage.instance}/{CELLS[stage.cell].output}", edge_out)]
    return points + [("out", points[-1][1])]


def _words(points):
    return " ".join(f"{pin} {edge}" for pin, edge in points)


@dataclass(frozen=True)
class Walk:
    points: dict              # input edge -> [Point], with the tied-off edges disabled
    as_is: dict               # input edge -> arrival at out before they were disabled, ns
    disabled: int             # timing edges disabled


AS_IS = re.compile(rf"path as_is (rise|fall) {NUMBER}")
DISABLED = re.compile(r"path disabled ([0-9]+)")


def parse_sta(text, case, where="sta"):
    """Parse the walker's lines: a units line, the arrival at out as OpenSTA gives it per input
    edge, the count of disabled edges, then a section per input edge. Anything else fails, an
    OpenSTA warning among it."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != "path units ns":
        raise StaError(f"{where}: first line is not 'path units ns': '{lines[0] if lines else ''}'")
    as_is = {}
    for input_edge, line in zip(EDGES, lines[1:3]):
        match = AS_IS.fullmatch(line)
        if match is None or match.group(1) != input_edge:
            raise StaError(f"{where}: line '{line}' where 'path as_is {input_edge} ARRIVAL' belongs")
        as_is[input_edge] = float(match.group(2))
    match = DISABLED.fullmatch(lines[3]) if len(lines) > 3 else None
    if len(as_is) != len(EDGES) or match is None:
        raise StaError(f"{where}: no 'path as_is' line for each input edge and then 'path disabled N'")
    disabled = int(match.group(1))
    walked = {}
    current = None
    for line in lines[4:]:
        if current is None:
            match = re.fullmatch(r"path begin (rise|fall)", line)
            if match is None or match.group(1) in walked:
                raise StaError(f"{where}: unparsed line '{line}'")
            current = match.group(1)
            walked[current] = []
            continue
        if line == f"path end {current}":
            current = None
            continue
        match = POINT.fullmatch(line)
        if match is None or match.group(1) != current:
            raise StaError(f"{where}: unparsed line '{line}'")
        walked[current].append(Point(match.group(2), match.group(3), float(match.group(4)),
                                    float(match.group(5))))
    if current is not None:
        raise StaError(f"{where}: the {current} path has no end line")
    for input_edge in EDGES:
        if input_edge not in walked:
            raise StaError(f"{where}: no {input_edge} path")
        found = [(p.pin, p.edge) for p in walked[input_edge]]
        if found != expected(case, input_edge):
            raise StaError(f"{where}: the {input_edge} path runs {_words(found)}, "
                           f"not {_words(expected(case, input_edge))}")
    return Walk(points=walked, as_is=as_is, disabled=disabled)


def _tcl_word(text):
    text = str(text)
    if re.search(r"[{}\\\s]", text):
        raise StaError(f"path '{text}' holds a brace, backslash or space that the Tcl cannot take")
    return "{" + text + "}"


def sta_script(case, libraries, netlist, slews):
    return "\n".join([
        f"# Path {case.name}, filled by egcarry/paths.py.",
        f"set design {case.name}",
        "set libraries [list " + " ".join(_tcl_word(Path(path).resolve()) for path in libraries) + "]",
        f"set netlist {_tcl_word(Path(netlist).resolve())}",
        f"set rise_slew {slews['rise']:.9g}",
        f"set fall_slew {slews['fall']:.9g}",
        f"set load {case.load:.9g}",
        f"source {_tcl_word(WALKER)}",
        "",
    ])


def run_sta(case, libraries, folder, slews, sta="sta"):
    """The path points of each input edge, from OpenSTA on the path's Verilog."""
    program = shutil.which(sta)
    if program is None:
        raise StaError(f"{sta} not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{case.name}.v"
    netlist.write_text(verilog(case))
    script = folder / f"{case.name}_sta.tcl"
    script.write_text(sta_script(case, libraries, netlist, slews))
    done = subprocess.run([program, "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = folder / f"{case.name}_sta.log"
    log.write_text(done.stdout + done.stderr)
    where = f"script {script}, log {log}"
    if done.returncode != 0:
        raise StaError(f"sta exited {done.returncode}: {where}")
    if done.stderr.strip():
        raise StaError(f"sta wrote to stderr '{done.stderr.strip().splitlines()[0]}': {where}")
    return parse_sta(done.stdout, case, where), script, log


def libraries(folder, case, view, shape):
    """The per-cell library in the folder of each cell of the path, each written from the view's
    runs with the driver shape given (its source file)."""
    found = [Path(folder) / f"{name}.lib" for name in case.cells()]
    for path in found:
        if not path.is_file():
            raise PathError(f"{path} missing: run 'make char'")
    for path in found:
        try:
            check_provenance(path, view, shape)
        except LibertyError as error:
            raise PathError(str(error))
    return found


def fo4_slews(build, corner):
    """The FO4 slews (ns) of DRIVER at the corner, from its char record."""
    try:
        record = char.load(corner, DRIVER, build)
    except (OSError, char.RecordError) as error:
        raise PathError(str(error))
    slews = record.get("capacitance")
    for key in ("A", "fo4_slew"):
        slews = slews.get(key) if isinstance(slews, dict) else None
    if not (isinstance(slews, dict) and sorted(slews) == sorted(EDGES) and all(map(_positive, slews.values()))):
        raise PathError(f"{record['record']}: no FO4 slews rise and fall under capacitance A fo4_slew "
                        f"({slews!r}): run 'egcarry char' for {DRIVER} at {corner} again")
    return {edge: float(slews[edge]) for edge in EDGES}


# STAGE TABLE
@dataclass(frozen=True)
class Row:
    path: str
    corner: str
    input_edge: str
    stage: int                # 0 for the whole path
    cell: str
    pin: str
    output_edge: str
    sta_delay: float          # ns
    spice_delay: float
    sta_slew: float
    spice_slew: float
    spice_cross: float        # to 80 % of the output's swing
    sta_as_is: float = None   # whole path only: OpenSTA's delay before the tied-off edges were disabled

    @property
    def as_is_error(self):
        return self.sta_as_is / self.spice_delay - 1

    @property
    def delay_error(self):
        return self.sta_delay / self.spice_delay - 1

    @property
    def slew_error(self):
        return self.sta_slew / self.spice_slew - 1

    @property
    def key(self):
        """The pending row's key: the stage's number and the path's input edge."""
        return f"{self.path}:stage:{self.stage}_{self.input_edge}"


def stage_table(case, corner, walked, measured):
    """Per input edge, a row per stage and one for the whole path. Errors are STA / ngspice - 1."""
    rows = []
    for input_edge in EDGES:
        points = {p.pin: p for p in walked.points[input_edge]}
        spice = measured[input_edge]
        for stage, _, _ in edges(case, input_edge):
            into = points[f"{stage.instance}/{stage.pin}"]
            out = points[f"{stage.instance}/{CELLS[stage.cell].output}"]
            delay, slew, cross = spice["stages"][stage.number]
            rows.append(Row(case.name, corner, input_edge, stage.number, stage.cell, stage.pin, out.edge,
                            out.arrival - into.arrival, delay, out.slew, slew, cross))
        start, end = points["in"], points["out"]
        rows.append(Row(case.name, corner, input_edge, 0, "path", "in to out", end.edge,
                        end.arrival - start.arrival, spice["path"], end.slew,
                        spice["stages"][len(case.stages)][1], spice["path_cross"],
                        walked.as_is[input_edge] - start.arrival))
    for row in rows:
        names = ("sta_delay", "spice_delay", "sta_slew", "spice_slew", "spice_cross")
        for name in names + (("sta_as_is",) if row.stage == 0 else ()):
            value = getattr(row, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise PathError(f"{row.path} at {row.corner}, {row.input_edge} input, stage {row.stage}: "
                                f"{name} is {value!r}")
    return rows


def path_rows(rows):
    return [row for row in rows if row.stage == 0]


def stage_rows(rows):
    return [row for row in rows if row.stage != 0]


# ONE PATH AT ONE CORNER
@dataclass
class PathRun:
    case: PathCase
    corner: str
    view: str
    slews: dict               # input edge -> asked input slew, ns
    input_slews: dict         # input edge -> measured, ns
    rows: list
    timing: Timing
    shape: str
    deck: Path
    log: Path
    sta_script: Path
    sta_log: Path
    libraries: list
    netlists: dict

    def record(self):
        return {
            "path": self.case.name, "use": self.case.use, "corner": self.corner, "view": self.view,
            "load": self.case.load, "stages": [asdict(stage) for stage in self.case.stages],
            "slews": self.slews, "input_slews": self.input_slews, "shape": self.shape,
            "half": self.timing.half, "step": self.timing.step, "deck": str(self.deck),
            "log": str(self.log), "sta_script": str(self.sta_script), "sta_log": str(self.sta_log),
            "libraries": [str(p) for p in self.libraries],
            "netlists": {name: str(p) for name, p in self.netlists.items()},
            "path_bound": PATH_BOUND, "stage_bound": STAGE_BOUND,
            "rows": [dict(asdict(row), delay_error=row.delay_error, slew_error=row.slew_error)
                     for row in self.rows],
        }


def time_path(kit, corner, case, slews, runner, folder, library_folder, view="extracted", build="build"):
    """The path at one corner, STA on the library folder's per-cell files and ngspice on the view's
    netlists, both input edges."""
    s = setting(kit, corner, case.cells(), view, build)
    found = libraries(library_folder, case, view, s.shape.source)
    walked, script, log = run_sta(case, found, folder, slews)
    measured, result = spice(s, case, slews, runner)
    return PathRun(case=case, corner=corner.name, view=view, slews=dict(slews),
                   input_slews={e: measured[e]["input_slew"] for e in EDGES},
                   rows=stage_table(case, corner.name, walked, measured), timing=timing(slews),
                   shape=s.shape.source, deck=result.deck, log=result.log, sta_script=script,
                   sta_log=log, libraries=found, netlists=s.netlists)


# PENDING ROWS
# A stage whose delay error passes STAGE_BOUND stands in signoff/pending as
# 'NAME:stage:N_EDGE  REASON', N the stage and EDGE the path's input edge, the reason naming each
# corner where the stage is past the bound with its error in percent.
STAGE_KEY = re.compile(r"(?P<path>[a-z][a-z0-9_]*):stage:(?P<stage>[1-9][0-9]*)_(?P<edge>rise|fall)")
DEFINITION_KEY = re.compile(r"(?P<path>[a-z][a-z0-9_]*):definition:(?P<edge>rise|fall)")
def items_of(rows, comparisons=()):
    items = [Item(row.key, row.corner, row.delay_error, abs(row.delay_error) > STAGE_BOUND,
                  f"stage {row.stage} of {row.path} ({row.cell} {row.pin}, {row.input_edge} input, at "
                  f"{row.corner}) is {{}} off ngspice", f"{100 * STAGE_BOUND:.0f} %",
                  f"{100 * row.delay_error:+.1f} %")
             for row in stage_rows(rows)]
    items += [Item(c.key, c.corner, c.error, not c.passed,
                   f"the written fanout of {c.path} stage 1 ({c.edge} out, at {c.corner}) is {{}} off "
                   f"its {DEFINITION} match", f"{100 * DEFINITION_BOUND:.0f} %", f"{100 * c.error:+.1f} %")
              for c in comparisons]
    return items


def check_pending(rows, pending, comparisons=()):
    """What the pending rows (key, reason) miss or hold wrongly for the paths and corners run. Every
    stage past STAGE_BOUND, and every stage-1 fanout past DEFINITION_BOUND, needs its row naming
    the corner with the figure, and no row may name a corner where its item is within the bound."""
    names = {row.path for row in rows} | {c.path for c in comparisons}
    return check_items(items_of(rows, comparisons), pending, lambda key: key.split(":")[0] in names,
                       (STAGE_KEY, DEFINITION_KEY),
                       "NAME:stage:N_EDGE or NAME:definition:EDGE with EDGE rise or fall")


# THE COMMAND
def line(row):
    what = "path in to out" if row.stage == 0 else f"stage {row.stage} {row.cell} {row.pin}"
    text = (f"{row.corner} {row.path} {row.input_edge} input, {what}, {row.output_edge} out: "
            f"delay STA {1e3 * row.sta_delay:.2f} ps, ngspice {1e3 * row.spice_delay:.2f} ps, "
            f"{100 * row.delay_error:+.1f} %; slew STA {1e3 * row.sta_slew:.2f} ps, ngspice "
            f"{1e3 * row.spice_slew:.2f} ps, {100 * row.slew_error:+.1f} %")
    if row.stage == 0:
        text += (f"; OpenSTA with the tied-off edges' slews {1e3 * row.sta_as_is:.2f} ps, "
                 f"{100 * row.as_is_error:+.1f} %, not gated")
    return text


def check(kit, corners, chosen, runner, pending, view="extracted", build="build"):
    """Every chosen path at every corner on build/lib/CORNER: the lines to print and whether every
    whole path is within PATH_BOUND, every pending row right and every case judged."""
    build = Path(build)

    def one(unit):
        corner, case = unit
        try:
            slews = fo4_slews(build, corner.name)
            found = time_path(kit, corner, case, slews, runner, build / "paths" / corner.name / case.name,
                              build / "lib" / corner.name, view, build)
            comparisons = {}
            if len(case.stages) > 1:
                comparisons = definition_check(kit, corner, found, runner, build / "lib" / corner.name,
                                               DEFINITION, view, build)
        except Stopped:
            raise
        except (PathError, RunError, KitError, CellError, waveforms.WaveformError, OSError) as error:
            return None, f"could not judge {case.name} at {corner.name}: {error}"
        record = dict(found.record(), definition=DEFINITION, definition_bound=DEFINITION_BOUND,
                      definition_check=[dict(asdict(c), error=c.error) for c in comparisons.values()])
        with runner.writing:
            runner.check()
            write_whole(build / "paths" / corner.name / f"{case.name}.json", json.dumps(record, indent=1))
        return (found, list(comparisons.values())), None

    units = [(corner, case) for corner in corners for case in chosen]
    outcomes = run_all(runner, one, units, min(runner.jobs, len(units)))
    lines, rows, checked, passed = [], [], [], True
    for outcome, failure in outcomes:
        if failure:
            lines.append(failure)
            passed = False
            continue
        found, comparisons = outcome
        lines += [line(row) for row in found.rows]
        rows += found.rows
        checked += comparisons
        for c in comparisons:
            lines.append(f"{c.corner} {c.path} stage 1, {c.edge} out: written fanout {1e3 * c.written:.3f} fF, "
                         f"{DEFINITION} matched {1e3 * c.matched:.3f} fF, {100 * c.error:+.1f} %")
        for row in path_rows(found.rows):
            if abs(row.delay_error) > PATH_BOUND:
                lines.append(f"{row.path} at {row.corner}, {row.input_edge} input: the whole path is "
                             f"{100 * row.delay_error:+.1f} % off ngspice, past {100 * PATH_BOUND:.0f} %")
                passed = False
    problems = check_pending(rows, pending, checked)
    lines += problems
    return lines, passed and not problems


# WRITTEN FANOUT
def read_library(path):
    """The parsed Liberty file."""
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as error:
        raise PathError(f"{path}: {error}")
    except Exception as error:
        raise PathError(f"{path} does not parse: {error}")


def pin_value(library, path, cell, pin, name):
    """A pin's one positive attribute name (pF for a capacitance) of a parsed library; path names
    the file in errors."""
    # Count groups and attributes here: liberty-parser's get_group and get_attribute assert on
    # none or two.
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise PathError(f"{path}: {len(groups)} cells {cell}, one expected")
    pins = groups[0].get_groups("pin", pin)
    if len(pins) != 1:
        raise PathError(f"{path}: {cell} has {len(pins)} pins {pin}, one expected")
    values = pins[0].get_attributes(name)
    if not values:
        raise PathError(f"{path}: {cell} {pin} has no {name}")
    if len(values) > 1:
        raise PathError(f"{path}: {cell} {pin} has {len(values)} {name}, one expected")
    value = values[0]
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PathError(f"{path}: {cell} {pin} {name} is {value}, not a number")
    if not (math.isfinite(number) and number > 0):
        raise PathError(f"{path}: {cell} {pin} {name} is {value}")
    return number


def pin_capacitance(path, cell, pin, edge):
    """A pin's written rise_capacitance or fall_capacitance (pF)."""
    return pin_value(read_library(path), path, cell, pin, f"{edge}_capacitance")


def written_fanout(case, library_folder, edge):
    """The written capacitance (pF) that stage 1's output net carries for an edge there: stage 2's
    pin and stage 1's receivers."""
    if len(case.stages) < 2:
        raise PathError(f"{case.name}: stage 1 drives out, not a stage")
    second = case.stages[1]
    total = 0.0
    for name, pin in [(second.cell, second.pin)] + [(r.cell, r.pin) for r in case.stages[0].fanout]:
        path = Path(library_folder) / f"{name}.lib"
        if not path.is_file():
            raise PathError(f"{path} missing: run 'make char'")
        total += pin_capacitance(path, name, pin, edge)
    return total


# DEFINITION CHECK (architecture section 5)
# Stage 1 of a path alone, driven by the same source, into plain capacitors around its written
# fanout. The capacitor that gives it the path's own figure of the written definition (its 50 %
# delay or its 80 % crossing) must lie within DEFINITION_BOUND of the written sum.
DEFINITION_BOUND = 0.05
FACTORS = (0.5, 0.7, 0.85, 1.0, 1.15, 1.4, 2.0)   # of the written fanout, the sweep of the check
PLACE = {"delay": 0, "crossing": 2}              # in the path's (delay, slew, crossing)


@dataclass(frozen=True)
class Comparison:
    path: str
    corner: str
    edge: str                 # at stage 1's output
    written: float            # pF
    matched: float            # pF

    @property
    def error(self):
        return self.written / self.matched - 1

    @property
    def passed(self):
        return abs(self.error) <= DEFINITION_BOUND

    @property
    def key(self):
        """The pending row's key: the path and the edge at stage 1's output."""
        return f"{self.path}:definition:{self.edge}"


def compare(path, corner, edge, written, matched):
    for name, value in (("written", written), ("matched", matched)):
        if not _positive(value) or value <= 0:
            raise PathError(f"{path} at {corner}, {edge} edge: {name} capacitance {value!r} is not "
                            f"a positive number")
    return Comparison(path, corner, edge, float(written), float(matched))


def definition_check(kit, corner, found, runner, library_folder, definition, view="extracted",
                     build="build"):
    """Per edge at stage 1's output, the written fanout against the plain capacitor that gives
    stage 1 alone the path run's figure of the definition."""
    if definition not in PLACE:
        raise PathError(f"no check of definition {definition} on its own terms")
    case, place = found.case, PLACE[definition]
    s = setting(kit, corner, case.cells(), view, build)
    written = {edge: written_fanout(case, library_folder, edge) for edge in EDGES}
    targets = {}
    for input_edge in EDGES:
        edge = output_edge(case.stages[0], input_edge)
        row = [r for r in stage_rows(found.rows) if r.stage == 1 and r.input_edge == input_edge][0]
        targets[edge] = (input_edge, (row.spice_delay, row.spice_slew, row.spice_cross)[place])

    # SWEEP OF STAGE 1 ALONE
    middle = sum(written.values()) / 2
    capacitors = [float(f"{factor * middle:.6g}") for factor in FACTORS]
    with ThreadPoolExecutor(max_workers=len(capacitors)) as pool:
        runs = list(pool.map(lambda c: spice(s, alone(case, c), found.slews, runner, f"{c:.6g}")[0],
                             capacitors))
    comparisons = {}
    for edge, (input_edge, target) in targets.items():
        curve = [run[input_edge]["stages"][1][place] for run in runs]
        try:
            matched = solve(capacitors, curve, target, f"{case.name} at {corner.name}, stage 1 {edge}")
        except CapacitanceError as error:
            raise PathError(str(error))
        comparisons[edge] = compare(case.name, corner.name, edge, written[edge], matched)
    return comparisons


# ONE-EDGE DECKS (architecture section 8, "Path reference")
# The adders' critical paths take one input edge through any netlist: the driver shape at one
# node, the cells with their nodes, the wires and loads as plain elements, and per probed node the
# 50 % crossing and the slew from the input's 50 %. The setting, thresholds, driver edge, echo and
# settle checks are those of the chain's decks above.
EDGE_STEP_SLEWS = STEP_SLEWS
EDGE_WINDOW_ARRIVALS = 3  # the window after the edge starts, in STA arrivals of the path
EDGE_WINDOW_SLEWS = 40    # and in input slews on top
PROBE = re.compile(r"[a-z][a-z0-9_]*")


@dataclass(frozen=True)
class Probe:
    name: str                 # label of its measures
    node: str
    edge: str                 # the node's edge


@dataclass(frozen=True)
class EdgeDeck:
    title: str                # the title line after 'egcarry '
    made_from: str            # what the fields were filled from
    source: str               # node that the driver drives
    edge: str                 # its edge
    slew: float               # ns, the driver's slew
    instances: tuple          # (name, cell, {port: node}) with every port of the cell
    elements: tuple           # resistor and capacitor lines
    probes: tuple             # Probe of every measured node
    window: float             # s, from the start of the edge to the settle checks
    step: float               # s, the largest time step


def edge_window(slew, arrival, slews):
    """(window, step) in s for an input slew and the path's expected arrival (ns), the step a
    twentieth of the fastest of the input slew and the expected slews."""
    for name, value in [("input slew", slew), ("arrival", arrival)] + [("slew", v) for v in slews]:
        if not _positive(value):
            raise PathError(f"{name} {value!r} ns is not a positive number")
    window = (EDGE_WINDOW_ARRIVALS * arrival + EDGE_WINDOW_SLEWS * slew) * 1e-9
    return window, min([slew, *slews]) * 1e-9 / EDGE_STEP_SLEWS


def edge_input(s, d):
    """PWL points of the driver, at its starting rail from 0, one edge from RISE_AT."""
    start = 0.0 if d.edge == "rise" else s.vdd
    return [(0.0, start)] + waveforms.pwl(s.shape, d.slew, d.edge, s.header, s.vdd, RISE_AT)


def edge_measures(s, d):
    v = levels(s.header, s.vdd)
    end = RISE_AT + d.window
    lines, fields = [], []

    def meas(name, text):
        lines.append(f"meas tran {name} {text}")
        fields.append(f"{name}=$&{name}")

    def slew(node, edge):
        return _slew_measure(v, node, edge, 0.0)

    meas("input_slew", slew(d.source, d.edge))
    trig = f"trig {_crossing(d.source, d.edge, v[f'input_{d.edge}'], 0.0)}"
    for probe in d.probes:
        lines.append(f"* {probe.name.upper()}: {probe.node.upper()} {probe.edge.upper()}S")
        meas(f"at_{probe.name}", f"{trig} targ {_crossing(probe.node, probe.edge, v[f'output_{probe.edge}'], 0.0)}")
        meas(f"slew_{probe.name}", slew(probe.node, probe.edge))
        meas(f"settle_{probe.name}", f"find v({probe.node}) at={end:.9g}")
    fields += ["temper=$&temper_seen", "vdd=$&vdd_seen"]
    return "\n".join(lines), 'echo "egc ' + " ".join(fields) + '"'


def edge_deck(s, d):
    """The filled one-edge deck."""
    names = [probe.name for probe in d.probes]
    bad = [name for name in names if PROBE.fullmatch(name) is None]
    if bad or len(set(names)) != len(names):
        raise PathError(f"probe names {', '.join(names)}: each must be [a-z][a-z0-9_]* and used once")
    cells = list(dict.fromkeys(cell for _, cell, _ in d.instances))
    missing = [cell for cell in cells if cell not in s.netlists]
    if missing:
        raise PathError(f"the setting has no netlist of {', '.join(missing)}")
    lines = []
    for name, cell, nodes in d.instances:
        if set(nodes) != set(s.ports[cell]):
            raise PathError(f"instance {name} ({cell}) wires {' '.join(sorted(nodes))}, its netlist has "
                            f"ports {' '.join(s.ports[cell])}")
        lines.append(f"X{name.upper()} " + " ".join(nodes[port] for port in s.ports[cell]) + f" {cell}")
    text, echo = edge_measures(s, d)
    return render(
        "edge_path.sp", title=d.title, made_from=d.made_from, corner=s.corner.name, vdd=s.vdd,
        temp=s.corner.temp, view=s.view, section=s.kit.model_section(s.corner.process),
        includes="\n".join(f".include {netlist}" for netlist in dict.fromkeys(s.netlists[cell] for cell in cells)),
        edge=d.edge,
        slew=f"{d.slew:g}", shape=s.shape.source, source=d.source, input=pwl_text(edge_input(s, d)),
        ports="; ".join(f"{cell} {' '.join(s.ports[cell])}" for cell in cells),
        instances="\n".join(lines), elements="\n".join(d.elements), step=f"{d.step:.6g}",
        stop=f"{RISE_AT + d.window + d.step:.9g}", measures=text, echo=echo)


def edge_spice(s, d, runner, name):
    """Per probe (arrival from the input's 50 %, slew), both ns, the measured input slew and the
    run. A probe that never crosses, or that has not settled at the end of the window, fails."""
    result = runner.run(name, edge_deck(s, d))
    fields = ["input_slew", "temper", "vdd"] + [f"{kind}_{probe.name}" for probe in d.probes
                                                for kind in ("at", "slew", "settle")]
    rows = records(result, fields)
    where = f"deck {result.deck}, log {result.log}"
    if len(rows) != 1:
        raise RunError(f"{len(rows)} measurement lines printed, one expected: {where}")
    row = rows[0]
    check_echo(row, s.corner, s.vdd, result)
    derate = s.header.slew_derate
    input_slew = row["input_slew"] * 1e9 / derate
    if abs(input_slew / d.slew - 1) > INPUT_SLEW_MATCH:
        raise RunError(f"input slew {input_slew * 1e3:.2f} ps, {d.slew * 1e3:g} ps asked: {where}")
    found = {}
    for probe in d.probes:
        if not settled(row[f"settle_{probe.name}"], probe.edge, s.vdd):
            raise RunError(f"{probe.node} at {row[f'settle_{probe.name}']:g} V at the end of the window, "
                           f"not settled {probe.edge}: {where}")
        arrival, slew = row[f"at_{probe.name}"] * 1e9, row[f"slew_{probe.name}"] * 1e9 / derate
        if not slew > 0:
            raise RunError(f"{probe.node}: slew {slew:g} ns is not positive: {where}")
        found[probe.name] = (arrival, slew)
    return found, input_slew, result
