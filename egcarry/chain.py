import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import waveform as waveforms
from .bisect import BisectError, bisect
from .char.setup import subckt_ports
from .spice.measure import check_echo, records
from .spice.run import RunError, Runner, render

CASE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "chain"

# THE CHAIN (issues 12 and 13)
CORNER = "typ_nom_25"
SLEW = 0.05               # ns, 20-80 % at in
LOAD = 0.010              # pF at out
CELLS = ("sg13g2_inv_1", "sg13g2_nand2_2")
PORTS = {"sg13g2_inv_1": ("Y", "A", "VDD", "VSS"), "sg13g2_nand2_2": ("Y", "A", "B", "VDD", "VSS")}


@dataclass(frozen=True)
class Stage:
    number: int
    cell: str
    pin: str
    instance: str
    input_net: str
    output_net: str


STAGES = (
    Stage(1, "sg13g2_inv_1", "A", "stage1", "in", "n1"),
    Stage(2, "sg13g2_nand2_2", "A", "stage2", "n1", "n2"),
    Stage(3, "sg13g2_inv_1", "A", "stage3", "n2", "n3"),
    Stage(4, "sg13g2_nand2_2", "B", "stage4", "n3", "n4"),
    Stage(5, "sg13g2_inv_1", "A", "stage5", "n4", "n5"),
    Stage(6, "sg13g2_inv_1", "A", "stage6", "n5", "out"),
)

# Stage 1 drives these input pins on n1.
STAGE1_FANOUT = (("sg13g2_nand2_2", "A"), ("sg13g2_inv_1", "A"), ("sg13g2_inv_1", "A"))

# BOUNDS
PATH_BOUND = 0.10         # whole path against ngspice, the specification's timed-path bound
STAGE_BOUND = 0.10        # a stage past this stands in signoff/pending
STAGE1_BOUND = 0.05       # written stage-1 fanout against the matched capacitor

# TRANSIENT
# Each half holds one input edge and lasts far longer than the chain's 0.3 ns path at typ_nom_25.
# A node that has not settled within 2 % of its rail by the end of a half fails the run.
RISE_AT = 100e-12         # s, after the operating point at 0
HALF = 2e-9               # s
# A run at a quarter of STEP moved no delay or slew of the chain by more than 0.06 %.
STEP = 1e-12              # s, the largest time step
SETTLED = 0.02            # of the supply
INPUT_SLEW_MATCH = 0.01   # the measured input slew against the asked one

# STAGE-1 BISECTION
# 1 to 30 fF brackets the stage-1 fanout. The two ends and 13 halvings bring 29 fF under 0.005 fF,
# and the limit leaves one evaluation spare.
CAPACITOR_LOW = 0.001     # pF
CAPACITOR_HIGH = 0.030    # pF
CAPACITOR_STEPS = 16
CAPACITOR_TOLERANCE = 5e-6  # pF

EDGES = ("rise", "fall")
INVERSE = {"rise": "fall", "fall": "rise"}


class ChainError(Exception):
    pass


# INPUT SOURCE
CONFIGURATION = "signoff/egcarry.toml"


def shaped(shape, header, vdd):
    """The chain decks' input, a function of (slew, edge) giving PWL points from time 0: the
    driver shape of the configuration, built by the same function as char's inputs."""
    return lambda slew, edge: waveforms.pwl(shape, slew, edge, header, vdd, 0.0)


def _edge(points, edge, vdd):
    if len(points) < 2:
        raise ChainError(f"{edge} edge: {len(points)} PWL points, at least 2 are needed")
    for time, volts in points:
        if not (math.isfinite(time) and math.isfinite(volts)):
            raise ChainError(f"{edge} edge: point ({time!r}, {volts!r}) is not finite")
        if not -1e-9 <= volts <= vdd + 1e-9:
            raise ChainError(f"{edge} edge: {volts:g} V lies outside 0 to {vdd:g} V")
    times = [time for time, _ in points]
    if times[0] < 0 or any(b <= a for a, b in zip(times, times[1:])):
        raise ChainError(f"{edge} edge: times must start at 0 or later and rise strictly")
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    if abs(points[0][1] - start) > 1e-9 or abs(points[-1][1] - end) > 1e-9:
        raise ChainError(f"{edge} edge runs from {points[0][1]:g} to {points[-1][1]:g} V, "
                         f"not {start:g} to {end:g} V")
    return points


def input_points(waveform, slew, vdd, rise_at=RISE_AT, fall_at=None):
    """PWL points of the input, low at 0, rising from rise_at and falling from fall_at."""
    fall_at = rise_at + HALF if fall_at is None else fall_at
    if rise_at <= 0:
        raise ChainError(f"the rising edge starts at {rise_at:g} s, after the operating point at 0")
    rise = _edge(waveform(slew, "rise"), "rise", vdd)
    fall = _edge(waveform(slew, "fall"), "fall", vdd)
    if rise_at + rise[-1][0] >= fall_at:
        raise ChainError(f"the rising edge lasts {rise[-1][0]:g} s and runs into the falling edge at "
                         f"{fall_at:g} s")
    return ([(0.0, 0.0)] + [(rise_at + t, v) for t, v in rise]
            + [(fall_at + t, v) for t, v in fall])


def pwl_text(points):
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)


# DECKS
def levels(header, vdd):
    """The shipped header's thresholds as the deck's voltages."""
    t = header.thresholds

    def volts(key):
        return round(t[key] / 100 * vdd, 6)

    return {
        "input_rise": volts("input_threshold_pct_rise"),
        "input_fall": volts("input_threshold_pct_fall"),
        "output_rise": volts("output_threshold_pct_rise"),
        "output_fall": volts("output_threshold_pct_fall"),
        "slew_low_rise": volts("slew_lower_threshold_pct_rise"),
        "slew_high_rise": volts("slew_upper_threshold_pct_rise"),
        "slew_low_fall": volts("slew_lower_threshold_pct_fall"),
        "slew_high_fall": volts("slew_upper_threshold_pct_fall"),
    }


@dataclass
class Setting:
    """What the chain deck, the stage-1 deck and STA share at one corner."""
    kit: object
    corner: object
    view: str
    header: object
    netlists: dict            # cell -> netlist path
    waveform: object          # (slew, edge) -> PWL points from time 0
    slew: float = SLEW
    load: float = LOAD

    @property
    def vdd(self):
        return self.corner.vdd("core")

    @property
    def fall_at(self):
        return RISE_AT + HALF

    @property
    def stop(self):
        return RISE_AT + 2 * HALF

    def common(self):
        return dict(
            corner=self.corner.name, vdd=self.vdd, temp=self.corner.temp, view=self.view,
            slew=self.slew, section=self.kit.model_section(self.corner.process),
            input=pwl_text(input_points(self.waveform, self.slew, self.vdd, RISE_AT, self.fall_at)),
            step=f"{STEP:.6g}", stop=f"{self.stop:.9g}", fall_at=f"{self.fall_at:.9g}",
            **levels(self.header, self.vdd),
        )


def setting(kit, corner, view="extracted", build="build", waveform=None, configuration=CONFIGURATION):
    netlists = {}
    for name in CELLS:
        netlist = kit.netlist(view, name, build)
        ports = subckt_ports(netlist, name)
        if ports != PORTS[name]:
            raise ChainError(f"{netlist}: {name} has ports {' '.join(ports)}, the chain deck wires "
                             f"{' '.join(PORTS[name])}")
        netlists[name] = netlist
    header = kit.core_header(corner.process)
    vdd = corner.vdd("core")
    return Setting(kit=kit, corner=corner, view=view, header=header, netlists=netlists,
                   waveform=waveform or shaped(waveforms.read(configuration), header, vdd))


def chain_deck(s, case=CASE):
    return render(Path(case) / "chain.sp", **s.common(), inv_1=s.netlists["sg13g2_inv_1"],
                nand2_2=s.netlists["sg13g2_nand2_2"], load=f"{s.load * 1e-12:.6g}",
                load_ff=f"{s.load * 1e3:g}")


def stage1_deck(s, capacitor, case=CASE):
    return render(Path(case) / "stage1.sp", **s.common(), inv_1=s.netlists["sg13g2_inv_1"],
                load=f"{capacitor * 1e-12:.9g}")


# NGSPICE
CHAIN_FIELDS = ("half", "input_slew", "path", "temper", "vdd",
                *(f"{kind}{stage.number}" for stage in STAGES for kind in ("delay", "slew", "settle")))
STAGE1_FIELDS = ("load", "delay_fall", "slew_fall", "settle_fall", "delay_rise", "slew_rise",
                 "settle_rise", "temper", "vdd")


def settled(value, level, vdd):
    rail = vdd if level == "high" else 0.0
    return abs(value - rail) <= SETTLED * vdd


def output_edge(stage_number, input_edge):
    """Every stage inverts, so stage N's output moves against the chain input when N is odd."""
    return INVERSE[input_edge] if stage_number % 2 else input_edge


def chain_spice(s, runner, name="chain", case=CASE):
    """Delays and slews (ns) of each stage and the whole path, per input edge, from one transient."""
    result = runner.run(name, chain_deck(s, case))
    rows = records(result, CHAIN_FIELDS)
    where = f"deck {result.deck}, log {result.log}"
    if [row["half"] for row in rows] != [1, 2]:
        raise RunError(f"halves {[row['half'] for row in rows]} printed, 1 and 2 expected: {where}")
    measured = {}
    for row, input_edge in zip(rows, EDGES):
        check_echo(row, s.corner, s.vdd, result)
        if abs(row["input_slew"] * 1e9 / s.slew - 1) > INPUT_SLEW_MATCH:
            raise RunError(f"input slew {row['input_slew'] * 1e12:.2f} ps on the {input_edge} edge, "
                           f"{s.slew * 1e3:g} ps asked: {where}")
        stages = {}
        for stage in STAGES:
            level = "high" if output_edge(stage.number, input_edge) == "rise" else "low"
            value = row[f"settle{stage.number}"]
            if not settled(value, level, s.vdd):
                raise RunError(f"{stage.output_net} at {value:g} V at the end of the {input_edge} half, "
                               f"not settled {level}: {where}")
            stages[stage.number] = (row[f"delay{stage.number}"] * 1e9, row[f"slew{stage.number}"] * 1e9)
        measured[input_edge] = dict(stages=stages, path=row["path"] * 1e9,
                                    input_slew=row["input_slew"] * 1e9)
    return measured, result


def stage1_spice(s, runner, capacitor, name, case=CASE):
    """Stage-1 delay and slew (ns) per output edge into a plain capacitor (pF)."""
    result = runner.run(name, stage1_deck(s, capacitor, case))
    rows = records(result, STAGE1_FIELDS)
    where = f"deck {result.deck}, log {result.log}"
    if len(rows) != 1:
        raise RunError(f"{len(rows)} lines printed for one capacitor: {where}")
    row = rows[0]
    check_echo(row, s.corner, s.vdd, result)
    # ngspice echoes 6 significant digits.
    if abs(row["load"] * 1e12 - capacitor) > 1e-5 * capacitor:
        raise RunError(f"capacitor echoed {row['load']:g} F for {capacitor:g} pF: {where}")
    for edge, level in (("fall", "low"), ("rise", "high")):
        if not settled(row[f"settle_{edge}"], level, s.vdd):
            raise RunError(f"n1 at {row[f'settle_{edge}']:g} V after its {edge}, not settled: {where}")
    return {edge: (row[f"delay_{edge}"] * 1e9, row[f"slew_{edge}"] * 1e9) for edge in EDGES}


# STA
POINT = re.compile(r"chain point (rise|fall) (\S+) (rise|fall) (-?[0-9.]+(?:e[-+]?[0-9]+)?) "
                   r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)")


class StaError(ChainError):
    pass


@dataclass(frozen=True)
class Point:
    pin: str
    edge: str
    arrival: float            # ns
    slew: float               # ns


def expected_pins():
    pins = ["in"]
    for stage in STAGES:
        pins += [f"{stage.instance}/{stage.pin}", f"{stage.instance}/Y"]
    return pins + ["out"]


def expected_edges(input_edge):
    edges = [input_edge, input_edge]
    for stage in STAGES:
        out = output_edge(stage.number, input_edge)
        edges += [out, out]
    return edges


def parse_sta(text, where="sta"):
    """Parse the Tcl's lines, a units line and then a section per input edge. Anything else
    fails, an OpenSTA warning among it."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != "chain units ns":
        raise StaError(f"{where}: first line is not 'chain units ns': "
                       f"'{lines[0] if lines else ''}'")
    paths = {}
    current = None
    for line in lines[1:]:
        if current is None:
            match = re.fullmatch(r"chain path (rise|fall)", line)
            if match is None or match.group(1) in paths:
                raise StaError(f"{where}: unparsed line '{line}'")
            current = match.group(1)
            paths[current] = []
            continue
        if line == f"chain end {current}":
            current = None
            continue
        match = POINT.fullmatch(line)
        if match is None or match.group(1) != current:
            raise StaError(f"{where}: unparsed line '{line}'")
        paths[current].append(Point(match.group(2), match.group(3), float(match.group(4)),
                                    float(match.group(5))))
    if current is not None:
        raise StaError(f"{where}: the {current} path has no end line")
    for input_edge in EDGES:
        if input_edge not in paths:
            raise StaError(f"{where}: no {input_edge} path")
        points = paths[input_edge]
        pins = [p.pin for p in points]
        edges = [p.edge for p in points]
        if pins != expected_pins():
            raise StaError(f"{where}: the {input_edge} path runs {' '.join(pins)}, "
                           f"not {' '.join(expected_pins())}")
        if edges != expected_edges(input_edge):
            raise StaError(f"{where}: the {input_edge} path has edges {' '.join(edges)}, "
                           f"not {' '.join(expected_edges(input_edge))}")
    return paths


def _tcl_word(text):
    text = str(text)
    if re.search(r"[{}\\\s]", text):
        raise StaError(f"path '{text}' holds a brace, backslash or space that the Tcl cannot take")
    return "{" + text + "}"


def sta_script(libraries, netlist, slew, load, case=CASE):
    return "\n".join([
        "# Chain case, filled by egcarry/chain.py.",
        "set libraries [list " + " ".join(_tcl_word(Path(path).resolve()) for path in libraries) + "]",
        f"set netlist {_tcl_word(Path(netlist).resolve())}",
        f"set slew {slew:g}",
        f"set load {load:g}",
        f"source {_tcl_word(Path(case).resolve() / 'chain.tcl')}",
        "",
    ])


def run_sta(libraries, folder, slew=SLEW, load=LOAD, case=CASE, sta="sta"):
    """The path points of each input edge, from OpenSTA on the chain's Verilog."""
    program = shutil.which(sta)
    if program is None:
        raise StaError(f"{sta} not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "chain_run.tcl"
    script.write_text(sta_script(libraries, Path(case).resolve() / "chain.v", slew, load, case))
    done = subprocess.run([program, "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = folder / "chain_run.log"
    log.write_text(done.stdout + done.stderr)
    where = f"script {script}, log {log}"
    if done.returncode != 0:
        raise StaError(f"sta exited {done.returncode}: {where}")
    if done.stderr.strip():
        raise StaError(f"sta wrote to stderr '{done.stderr.strip().splitlines()[0]}': {where}")
    return parse_sta(done.stdout, where)


def libraries(build, corner):
    """The corner's per-cell libraries, which must hold each cell of the chain."""
    folder = Path(build) / "lib" / corner
    for name in CELLS:
        path = folder / f"{name}.lib"
        if not path.is_file():
            raise ChainError(f"{path} missing: run 'make char'")
    return sorted(folder.glob("*.lib"))


# STAGE TABLE
@dataclass(frozen=True)
class Row:
    input_edge: str
    stage: int                # 0 for the whole path
    cell: str
    pin: str
    output_edge: str
    sta_delay: float          # ns
    spice_delay: float
    sta_slew: float
    spice_slew: float

    @property
    def delay_error(self):
        return self.sta_delay / self.spice_delay - 1

    @property
    def slew_error(self):
        return self.sta_slew / self.spice_slew - 1

    @property
    def key(self):
        """The pending row's key: the stage's number and the chain's input edge."""
        return f"chain:stage:{self.stage}_{self.input_edge}"


def stage_table(paths, measured):
    """Per input edge, a row per stage and one for the whole path. Errors are STA / ngspice - 1."""
    rows = []
    for input_edge in EDGES:
        points = {p.pin: p for p in paths[input_edge]}
        spice = measured[input_edge]
        for stage in STAGES:
            into = points[f"{stage.instance}/{stage.pin}"]
            out = points[f"{stage.instance}/Y"]
            delay, slew = spice["stages"][stage.number]
            rows.append(Row(input_edge, stage.number, stage.cell, stage.pin, out.edge,
                            out.arrival - into.arrival, delay, out.slew, slew))
        start, end = points["in"], points["out"]
        rows.append(Row(input_edge, 0, "path", "in to out", end.edge, end.arrival - start.arrival,
                        spice["path"], end.slew, spice["stages"][STAGES[-1].number][1]))
    for row in rows:
        for name in ("sta_delay", "spice_delay", "sta_slew", "spice_slew"):
            value = getattr(row, name)
            if not (math.isfinite(value) and value > 0):
                raise ChainError(f"{row.input_edge} input, stage {row.stage}: {name} is {value!r}")
    return rows


@dataclass
class ChainRun:
    rows: list
    input_slews: dict         # input edge -> measured 20-80 % time at in, ns
    deck: Path
    log: Path
    libraries: list
    netlists: dict
    sta_folder: Path


def run_chain(kit, corner, build="build", runs="build/chain", view="extracted", waveform=None,
              case=CASE):
    """The chain at one corner, STA on build/lib/CORNER and ngspice on the view's netlists."""
    s = setting(kit, corner, view, build, waveform)
    found = libraries(build, corner.name)
    paths = run_sta(found, Path(runs) / "sta", s.slew, s.load, case)
    runner = Runner(kit, jobs=1, build=runs)
    try:
        measured, result = chain_spice(s, runner, case=case)
    finally:
        runner.close()
    return ChainRun(rows=stage_table(paths, measured),
                    input_slews={e: measured[e]["input_slew"] for e in EDGES},
                    deck=result.deck, log=result.log, libraries=found, netlists=s.netlists,
                    sta_folder=Path(runs) / "sta")


def path_rows(rows):
    return [row for row in rows if row.stage == 0]


def stage_rows(rows):
    return [row for row in rows if row.stage != 0]


# PENDING ROWS
# A stage whose delay error passes STAGE_BOUND stands in signoff/pending as
# 'chain:stage:N_EDGE  REASON', N the stage and EDGE the chain's input edge, the reason giving the
# error in percent.
STAGE_KEY = re.compile(r"chain:stage:(?P<stage>[1-6])_(?P<edge>rise|fall)")
FIGURE = re.compile(r"([0-9]+(?:\.[0-9]+)?)\s*%")


def figure_given(reason, error):
    """The reason states the error in percent to one decimal or finer."""
    return any(abs(float(number) - 100 * abs(error)) <= 0.05 + 1e-9
               for number in FIGURE.findall(reason))


def check_pending(rows, pending):
    """What the pending rows (key, reason) miss or hold wrongly. Every stage past STAGE_BOUND
    needs its row with its figure, and no row may name a stage within it."""
    stages = {row.key: row for row in stage_rows(rows)}
    listed = {}
    problems = []
    for key, reason in pending:
        if not key.startswith("chain:"):
            continue
        if STAGE_KEY.fullmatch(key) is None:
            problems.append(f"pending row '{key}' is not chain:stage:N_EDGE with N 1 to 6, EDGE rise or fall")
            continue
        if key not in stages:
            problems.append(f"pending row '{key}' names no stage of the chain")
            continue
        if key in listed:
            problems.append(f"pending row '{key}' stands twice")
        listed[key] = reason
    for key, row in sorted(stages.items()):
        over = abs(row.delay_error) > STAGE_BOUND
        if over and key not in listed:
            problems.append(f"stage {row.stage} ({row.cell} {row.pin}, {row.input_edge} input) is "
                            f"{100 * row.delay_error:+.1f} % off ngspice and has no pending row {key}")
        elif over and not figure_given(listed[key], row.delay_error):
            problems.append(f"pending row {key} does not give the stage's "
                            f"{100 * row.delay_error:+.1f} %")
        elif not over and key in listed:
            problems.append(f"pending row {key} names a stage within {100 * STAGE_BOUND:.0f} % "
                            f"({100 * row.delay_error:+.1f} %)")
    return problems


# STAGE-1 CHECK (issue 13)
def pin_capacitance(path, cell, pin, edge):
    """A pin's written rise_capacitance or fall_capacitance (pF)."""
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise ChainError(f"{path}: {error}")
    except Exception as error:
        raise ChainError(f"{path} does not parse: {error}")
    group = library.get_group("cell", cell)
    if group is None:
        raise ChainError(f"{path}: no cell {cell}")
    pin_group = group.get_group("pin", pin)
    if pin_group is None:
        raise ChainError(f"{path}: {cell} has no pin {pin}")
    value = pin_group[f"{edge}_capacitance"]
    if value is None:
        raise ChainError(f"{path}: {cell} {pin} has no {edge}_capacitance")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ChainError(f"{path}: {cell} {pin} {edge}_capacitance is {value}, not a number")
    if not (math.isfinite(number) and number > 0):
        raise ChainError(f"{path}: {cell} {pin} {edge}_capacitance is {value}")
    return number


def written_fanout(build, corner, edge):
    """The stage-1 fanout's written capacitance (pF) for an edge at n1."""
    folder = Path(build) / "lib" / corner
    total = 0.0
    for name, pin in STAGE1_FANOUT:
        path = folder / f"{name}.lib"
        if not path.is_file():
            raise ChainError(f"{path} missing: run 'make char'")
        total += pin_capacitance(path, name, pin, edge)
    return total


@dataclass(frozen=True)
class Comparison:
    edge: str
    written: float            # pF
    matched: float            # pF

    @property
    def error(self):
        return self.written / self.matched - 1

    @property
    def passed(self):
        return abs(self.error) <= STAGE1_BOUND


def compare(edge, written, matched):
    for name, value in (("written", written), ("matched", matched)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ChainError(f"{edge} edge: {name} capacitance {value!r} is not a positive number")
    return Comparison(edge, float(written), float(matched))


@dataclass
class Stage1Match:
    edge: str
    target: float             # ns, stage 1's delay in the chain
    bisection: object
    delay: float              # ns at the matched capacitor, from one more run


def match_stage1(s, runner, targets, case=CASE):
    """Per output edge, the plain capacitor (pF) that gives stage 1 the target delay (ns)."""
    def one(edge):
        count = 0

        def delay(capacitor):
            nonlocal count
            count += 1
            return stage1_spice(s, runner, capacitor, f"stage1_{edge}_{count:02d}", case)[edge][0]

        try:
            found = bisect(delay, targets[edge], CAPACITOR_LOW, CAPACITOR_HIGH, CAPACITOR_STEPS,
                           CAPACITOR_TOLERANCE)
        except BisectError as error:
            raise ChainError(f"stage 1, output {edge}: {error}")
        check = delay(found.value)
        return Stage1Match(edge, targets[edge], found, check)

    with ThreadPoolExecutor(max_workers=len(EDGES)) as pool:
        return {edge: job for edge, job in zip(EDGES, pool.map(one, EDGES))}


@dataclass
class Stage1Check:
    matches: dict
    comparisons: dict


def stage1_check(kit, corner, rows, build="build", runs="build/chain", view="extracted",
                 waveform=None, case=CASE):
    """Stage 1 into a plain capacitor, bisected to its delay in the chain, against the written
    capacitances of its fanout (rise_capacitance for a rise at n1, fall_capacitance for a fall)."""
    s = setting(kit, corner, view, build, waveform)
    targets = {row.output_edge: row.spice_delay for row in stage_rows(rows) if row.stage == 1}
    if sorted(targets) != sorted(EDGES):
        raise ChainError(f"stage 1 has delays for {sorted(targets)}, both edges are needed")
    runner = Runner(kit, jobs=len(EDGES), build=Path(runs) / "stage1")
    try:
        matches = match_stage1(s, runner, targets, case)
    finally:
        runner.close()
    comparisons = {edge: compare(edge, written_fanout(build, corner.name, edge),
                                 matches[edge].bisection.value) for edge in EDGES}
    return Stage1Check(matches, comparisons)
