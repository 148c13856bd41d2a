import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from egcarry.char.setup import subckt_ports
from egcarry.corners import CornerError, corner
from egcarry.kit import Kit, KitError
from egcarry.spice.measure import check_echo, records
from egcarry.spice.run import RunError, Runner, fill as fill_template, render
from egcarry.runs import IdentityError, identity, percent, table
from egcarry.waveform import Shape, WaveformError, check, duration, pwl

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "reports/driver_waveform.py"

INVERTER = "sg13g2_inv_1"
VIEW = "extracted"
PORTS = ("Y", "A", "VDD", "VSS")

# CONFIGURATIONS
# Each signoff configuration declares its own corner's shape. The edge corner's file serves the
# configuration of a later issue.
COMMITTED = {"typ_nom_25": "signoff/waveform_typ_nom_25.toml",
             "slow_0.6_-55": "signoff/waveform_slow_0.6_-55.toml"}
SPREAD_CORNERS = ("slow_nom_125", "fast_nom_-40")
LOAD_CORNERS = ("typ_nom_25", "slow_0.6_-55")
EDGE_CORNER = "typ_nom_25"

# TABLE OF THE SHAPE
# Points by share of the swing. The ends sit where the simulated edge leaves 0.1 % and reaches
# 99.9 %, since it only approaches the rails. The slew thresholds join the list if not in it.
SHARES = (0.0, 0.02, 0.1, 0.2, 0.35, 0.5, 0.65, 0.75, 0.8, 0.85, 0.9, 0.94, 0.97, 0.99, 1.0)
ENDS = 0.001
DECIMALS = 6

# DRIVER DECK
# The input ramp's slews follow stage 1's output slews until they agree within RAMP_AGREES.
FIRST_RAMP = 0.1          # ns, first guess of the ramp's slew
FIRST_WINDOW = 10e-9      # s, each half of the first run, long enough for the edge corner
RAMP_AGREES = 0.01
RAMP_RUNS = 6
WINDOW = 10               # each half lasts this many times the ramp plus the driver's slew
SETTLE_TRIES = 3          # a run whose edge has not reached 99.9 % runs again with twice the window
STEPS_PER_SLEW = 100      # largest time step: the fastest slew in the deck over this
STEP_MARGIN = 0.9         # a rerun's step against the bar that the last run's edge set
START = 10e-12            # s, first input edge, after the operating point

# STUDY POINTS
# The kit's index of sg13g2_inv_1 (2nd, 4th and 6th slews with the loads of like rank) and
# the edge corner's point of the architecture, section 5.
RANKS = (1, 3, 5)
MID_RANK = 3
EDGE_POINT = (0.85, 0.010)    # ns, pF
SETTLED = 0.02                # of the supply, at the end of each half
STUDY_TRIES = 4
SLEW_MATCH = 1e-3             # the input's measured slew against the asked one

RAMP = Shape(points=((0.0, 0.0), (1.0, 1.0)), source="straight ramp")

STUDY_DECK = """\
* egcarry waveform study: {{cell}} driven by {{source}}, input slew {{slew}} ns, load {{load}} pF, corner {{corner}} ({{vdd}} V, {{temp}} C), {{view}} view
* Run with 'ngspice -b' beside the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2.
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.temp {{temp}}

* SUPPLIES
VVDD VDD 0 {{vdd}}
VVSS VSS 0 0

* SHAPED INPUT, CELL AND LOAD
VIN A 0 PWL(
{{pwl}}
+ )
XDUT Y A VDD VSS {{cell}}
CLOAD Y 0 {{load_farad}}

* TEMPERATURE ECHO
BTEMPER temper_echo 0 V=temper

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}

* FIRST EDGE: INPUT RISES
meas tran input_rise trig v(A) val={{lower_rise}} rise=1 targ v(A) val={{upper_rise}} rise=1
meas tran delay_fall trig v(A) val={{input_rise}} rise=1 targ v(Y) val={{output_fall}} fall=1
meas tran slew_fall trig v(Y) val={{upper_fall}} fall=1 targ v(Y) val={{lower_fall}} fall=1
meas tran settle1 find v(Y) at={{first_end}}

* SECOND EDGE: INPUT FALLS
meas tran input_fall trig v(A) val={{upper_fall}} fall=1 targ v(A) val={{lower_fall}} fall=1
meas tran delay_rise trig v(A) val={{input_fall}} fall=1 targ v(Y) val={{output_rise}} rise=1
meas tran slew_rise trig v(Y) val={{lower_rise}} rise=1 targ v(Y) val={{upper_rise}} rise=1
meas tran settle2 find v(Y) at={{last}}

meas tran temper_seen find v(temper_echo) at=0
meas tran vdd_seen find v(VDD) at=0
echo "egc input_rise=$&input_rise delay_fall=$&delay_fall slew_fall=$&slew_fall settle1=$&settle1 input_fall=$&input_fall delay_rise=$&delay_rise slew_rise=$&slew_rise settle2=$&settle2 temper=$&temper_seen vdd=$&vdd_seen"
.endc
.end
"""
STUDY_FIELDS = ("input_rise", "delay_fall", "slew_fall", "settle1", "input_fall", "delay_rise",
                "slew_rise", "settle2", "temper", "vdd")
DRIVER_FIELDS = ("slew0_fall", "slew1_rise", "slew0_rise", "slew1_fall", "temper", "vdd")


class StudyError(Exception):
    pass


# CORNER SET-UP
class Place:
    """Corner, supply, thresholds and netlist of one corner's decks."""

    def __init__(self, kit, name, build):
        self.corner = corner(name, kit)
        self.header = kit.core_header(self.corner.process)
        self.vdd = self.corner.vdd("core")
        self.section = kit.model_section(self.corner.process)
        self.netlist = kit.netlist(VIEW, INVERTER, build)
        ports = subckt_ports(self.netlist, INVERTER)
        if ports != PORTS:
            raise StudyError(f"{self.netlist}: {INVERTER} ports {' '.join(ports)}, the decks "
                             f"wire {' '.join(PORTS)}")

    @property
    def name(self):
        return self.corner.name

    @property
    def label(self):
        if self.corner.extrapolated:
            return f"{self.name} (models extrapolated below -40 C)"
        return self.name

    def share(self, kind, edge):
        return self.header.thresholds[f"{kind}_pct_{edge}"] / 100

    def level(self, kind, edge):
        return f"{self.share(kind, edge) * self.vdd:.6g}"

    def levels(self):
        return dict(
            lower_rise=self.level("slew_lower_threshold", "rise"),
            upper_rise=self.level("slew_upper_threshold", "rise"),
            lower_fall=self.level("slew_lower_threshold", "fall"),
            upper_fall=self.level("slew_upper_threshold", "fall"))

    def ramp(self, slew, edge):
        """Full-swing time (s) of a straight ramp of that slew (ns)."""
        span = self.share("slew_upper_threshold", edge) - self.share("slew_lower_threshold", edge)
        return slew * 1e-9 * self.header.slew_derate / span

    def common(self):
        return dict(corner=self.name, vdd=self.vdd, temp=self.corner.temp, view=VIEW,
                    section=self.section, netlist=self.netlist)

    def deck_name(self, *parts):
        return ".".join(["waveform", self.name, *parts]).replace("-", "m")


# THE DRIVER'S EDGE
def fanout_loads(loaded):
    if not loaded:
        return "* none: the fanout inverters drive nothing"
    return "\n".join(f"XLOAD{i}{j} load{i}{j} fan{i} VDD VSS {INVERTER}"
                     for i in range(1, 5) for j in range(1, 5))


def read_edges(path):
    with open(path) as handle:
        names = handle.readline().split()
    if names != ["time", "v(ramp)", "v(edge0)", "v(edge1)"]:
        raise RunError(f"{path}: columns {names}, expected time v(ramp) v(edge0) v(edge1)")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 4 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise RunError(f"{path}: {data.shape} values, not four finite columns")
    return data


def first_time(times, rising, share):
    """Time at which a non-decreasing trace first reaches the share, or None."""
    index = int(np.searchsorted(rising, share, side="left"))
    if index >= len(rising):
        return None
    if index == 0:
        return float(times[0])
    t0, t1, s0, s1 = times[index - 1], times[index], rising[index - 1], rising[index]
    return float(t0 + (share - s0) / (s1 - s0) * (t1 - t0))


class Edge:
    """One simulated edge of stage 1 as a share rising from 0 to 1 (1 - v / VDD for a fall)."""

    def __init__(self, times, share, lower, upper):
        self.times = times
        self.raw = np.clip(share, 0, 1)
        self.rising = np.maximum.accumulate(self.raw)
        self.lower, self.upper = lower, upper

    def settled(self):
        return self.rising[-1] >= 1 - ENDS

    def table(self):
        """The edge as a table of (time, share), time normalised to the slew thresholds."""
        shares = sorted(set(SHARES) | {self.lower, self.upper})
        at = [first_time(self.times, self.rising,
                         ENDS if s == 0 else 1 - ENDS if s == 1 else s) for s in shares]
        if None in at:
            raise StudyError(f"the edge never reaches share {shares[at.index(None)]:g}")
        first = at[shares.index(self.lower)]
        span = at[shares.index(self.upper)] - first
        times = [round((t - at[0]) / span, DECIMALS) for t in at]

        # Snap the lower threshold's time by at most a few 1e-6 so that it and the upper one,
        # written as decimals, read back exactly 1 apart.
        low, high = shares.index(self.lower), shares.index(self.upper)
        for offset in (0, -1, 1, -2, 2, -3, 3, -4, 4, -5, 5):
            candidate = round(times[low] + offset * 10 ** -DECIMALS, DECIMALS)
            upper_time = candidate + 1.0
            if upper_time - candidate == 1.0 and float(f"{upper_time:.{DECIMALS}f}") == upper_time:
                times[low], times[high] = candidate, upper_time
                break
        else:
            raise StudyError(f"no time near {times[low]} lies exactly 1 from another "
                             f"in {DECIMALS} decimals")
        points = check([[t, s] for t, s in zip(times, shares)], "driver edge")
        self.scale = (at[0], span)
        return points

    def errors(self, points):
        """Largest share difference between the table's PWL and the simulated edge, as simulated
        (clipped) and made monotonic."""
        origin, span = self.scale
        table_times = [t for t, _ in points]
        table_shares = [s for _, s in points]
        read = np.interp((self.times - origin) / span, table_times, table_shares)
        return float(np.max(np.abs(read - self.raw))), float(np.max(np.abs(read - self.rising)))

    def span(self, lower, upper):
        return first_time(self.times, self.rising, upper) - first_time(self.times, self.rising, lower)


def thresholds(place, edge):
    """Shares of an edge's table at the header's slew thresholds. A fall is read as 1 - v / VDD,
    so its upper threshold comes first. Rounded, so that 1 - 0.8 is the table's 0.2."""
    lower = place.share("slew_lower_threshold", edge)
    upper = place.share("slew_upper_threshold", edge)
    if edge == "fall":
        lower, upper = 1 - upper, 1 - lower
    return round(lower, DECIMALS), round(upper, DECIMALS)


def driver_edge(runner, place, loaded):
    """Stage 1's rising and falling edges with the input ramp set to a like edge."""
    fanout = "fanout loaded" if loaded else "fanout unloaded"
    slews = {"rise": FIRST_RAMP, "fall": FIRST_RAMP}
    expected = FIRST_RAMP
    runs = 0
    for attempt in range(RAMP_RUNS):
        high = WINDOW * (max(place.ramp(slews["rise"], "rise"), place.ramp(slews["fall"], "fall"))
                         + expected * 1e-9)
        if attempt == 0:
            high = max(high, FIRST_WINDOW)
        for tries in range(SETTLE_TRIES):
            step = min(*slews.values(), expected) * 1e-9 / STEPS_PER_SLEW
            name = place.deck_name("driver", "loaded" if loaded else "unloaded",
                                   f"r{attempt}", f"w{tries}")
            data = name + ".data"
            ramp_rise, ramp_fall = place.ramp(slews["rise"], "rise"), place.ramp(slews["fall"], "fall")
            first_end = START + ramp_rise + high
            stop = first_end + ramp_fall + high
            text = render(
                "driver_edge.sp", **place.common(), **place.levels(), fanout=fanout,
                slew_rise=f"{slews['rise']:.4g}", slew_fall=f"{slews['fall']:.4g}", data=data,
                start=START, ramp_rise=f"{ramp_rise:.6g}", ramp_fall=f"{ramp_fall:.6g}",
                high=f"{high:.6g}", period=f"{2 * stop:.6g}", step=f"{step:.6g}", stop=f"{stop:.6g}",
                fanout_loads=fanout_loads(loaded))
            result = runner.run(name, text)
            runs += 1
            row = records(result, DRIVER_FIELDS)
            if len(row) != 1:
                raise RunError(f"{len(row)} measurement lines: deck {result.deck}, log {result.log}")
            row = row[0]
            check_echo(row, place.corner, place.vdd, result)
            table = read_edges(result.deck.parent / data)
            times, edge1 = table[:, 0], table[:, 3] / place.vdd
            first, second = times <= first_end, times >= first_end
            rise = Edge(times[first], edge1[first], *thresholds(place, "rise"))
            fall = Edge(times[second], 1 - edge1[second], *thresholds(place, "fall"))
            if rise.settled() and fall.settled():
                break
            high *= 2
        else:
            raise RunError(f"stage 1 does not reach {100 * (1 - ENDS):g} % within {high:g} s: "
                           f"deck {result.deck}, log {result.log}")

        # A LIKE EDGE: THE RAMP TAKES THE DRIVER'S SLEWS
        measured = {"rise": row["slew1_rise"] * 1e9 / place.header.slew_derate,
                    "fall": row["slew1_fall"] * 1e9 / place.header.slew_derate}
        if all(abs(slews[e] / measured[e] - 1) <= RAMP_AGREES for e in slews):
            return dict(place=place, loaded=loaded, rise=rise, fall=fall, row=row, ramp=dict(slews),
                        runs=runs, deck=result.deck.name)
        slews = {e: float(f"{measured[e]:.4g}") for e in measured}
        expected = min(measured.values())
    raise StudyError(f"{place.name}, {fanout}: the ramp does not settle on the driver's slews within "
                     f"{RAMP_RUNS} runs ({slews})")


def shapes_of(result):
    """The rising shape and the real falling edge as a shape of 1 - v / VDD."""
    rise, fall = result["rise"], result["fall"]
    rising = Shape(points=rise.table(), source=f"{result['place'].name} driver rise")
    falling = Shape(points=fall.table(), source=f"{result['place'].name} driver fall")
    result.update(shape=rising, fall_shape=falling,
                  error=rise.errors(rising.points)[0], monotonic_error=rise.errors(rising.points)[1],
                  fall_error=fall.errors(falling.points)[0],
                  wide=rise.span(0.1, 0.9) / rise.span(rise.lower, rise.upper))
    return result


# THE INVERTER UNDER TEST
def fill(template, **values):
    return fill_template(template, "study deck", **values)


def inverter(runner, place, rise_shape, fall_shape, slew, load, label):
    """Delays and slews (ps) of sg13g2_inv_1 with the shapes at its input."""
    header, vdd = place.header, place.vdd
    longest = max(duration(rise_shape, slew, "rise", header),
                  duration(fall_shape, slew, "fall", header))
    high = 2 * longest + 1e-9
    step = slew * 1e-9 / STEPS_PER_SLEW
    for attempt in range(STUDY_TRIES):
        rise = pwl(rise_shape, slew, "rise", header, vdd, START)
        first_end = rise[-1][0] + high
        fall = pwl(fall_shape, slew, "fall", header, vdd, first_end)
        stop = fall[-1][0] + high
        points = rise + fall
        name = place.deck_name("inv", label, f"s{slew:g}", f"l{load:g}", f"t{attempt}")
        text = fill(
            STUDY_DECK, **place.common(), **place.levels(), cell=INVERTER,
            source=f"{rise_shape.source} rising, {fall_shape.source} falling", slew=slew, load=load,
            pwl="\n".join(f"+ {t:.9g} {v:.9g}" for t, v in points),
            load_farad=f"{load * 1e-12:.6g}", step=f"{step:.6g}", stop=f"{stop:.6g}",
            first_end=f"{first_end - high / 100:.6g}", last=f"{stop - high / 100:.6g}",
            input_rise=place.level("input_threshold", "rise"),
            input_fall=place.level("input_threshold", "fall"),
            output_rise=place.level("output_threshold", "rise"),
            output_fall=place.level("output_threshold", "fall"))
        result = runner.run(name, text)
        rows = records(result, STUDY_FIELDS)
        if len(rows) != 1:
            raise RunError(f"{len(rows)} measurement lines: deck {result.deck}, log {result.log}")
        row = rows[0]
        check_echo(row, place.corner, vdd, result)
        for key in ("input_rise", "input_fall"):
            seen = row[key] * 1e9 / header.slew_derate
            if abs(seen / slew - 1) > SLEW_MATCH:
                raise RunError(f"input slew {seen:g} ns where {slew:g} ns was asked: "
                               f"deck {result.deck}, log {result.log}")
        settled = row["settle1"] < SETTLED * vdd and row["settle2"] > (1 - SETTLED) * vdd
        fastest = min(row["slew_fall"], row["slew_rise"], slew * 1e-9)
        fine = step <= fastest / STEPS_PER_SLEW * (1 + 1e-6)
        if settled and fine:
            return {key: row[key] * 1e12
                    for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall")}
        if not settled:
            high *= 2
        # Take the step a tenth finer than the edge asks: a finer step makes the edge a little
        # faster again, and a step set just at the bar chases it run after run.
        step = min(step, STEP_MARGIN * fastest / STEPS_PER_SLEW)
    raise RunError(f"{INVERTER} at {place.name}, slew {slew:g} ns, load {load:g} pF: output "
                   f"unsettled or time step too coarse after {STUDY_TRIES} runs: deck {result.deck}, "
                   f"log {result.log}")


# REPORT
def write_shape(path, result, command, commit, date, script=SCRIPT):
    place = result["place"]
    points = result["shape"].points
    lower, upper = (100 * place.share(f"slew_{kind}_threshold", "rise") for kind in ("lower", "upper"))
    lines = [
        f"# Generated by {script} with `{command}`",
        f"# at commit {commit} on {date}.",
        f"# Rising output edge of {INVERTER} (fanout of four inv_1, each loaded with four inv_1,",
        f"# driven by a like stage) at {place.label}, {VIEW} view.",
        f"# {result['runs']} ngspice runs, the last deck {result['deck']}.",
        f"# Time in units of the library's {lower:g}-{upper:g} % slew, share of the swing. "
        "The table departs from",
        f"# the simulated edge by at most {result['error']:.4f} of the swing.",
        "[models]",
        "waveform = [",
        *(f"    [{t!r}, {s!r}]," for t, s in points),
        "]",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    top = argparse.ArgumentParser(description="driver waveform: shapes, signoff files and the study")
    top.add_argument("--build", default="build",
                     help="build folder with extracted/, relative to the repository")
    top.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once")
    top.add_argument("--output", default="reports/driver_waveform.md")
    args = top.parse_args(argv)
    os.chdir(ROOT)

    try:
        command, commit, date = identity(ROOT, SCRIPT, argv)
        kit = Kit()
        names = sorted({*COMMITTED, *SPREAD_CORNERS, *LOAD_CORNERS, EDGE_CORNER})
        places = {name: Place(kit, name, args.build) for name in names}
        runner = Runner(kit, jobs=args.jobs, build=Path(args.build) / "driver_waveform")
        try:
            lines = study(runner, kit, places, command, commit, date)
        finally:
            runner.close()
    except (StudyError, IdentityError, KitError, CornerError, RunError, WaveformError, OSError, KeyError) as error:
        print(f"driver_waveform: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.output} and " + ", ".join(COMMITTED.values()))
    return 0


def study(runner, kit, places, command, commit, date):
    run = f"`{command}` at commit {commit}"

    # SHAPES
    wanted = [(name, True) for name in places] + [(name, False) for name in LOAD_CORNERS]
    with ThreadPoolExecutor(max_workers=len(wanted)) as pool:
        done = list(pool.map(lambda w: shapes_of(driver_edge(runner, places[w[0]], w[1])), wanted))
    edges = {(r["place"].name, r["loaded"]): r for r in done}
    for name, path in COMMITTED.items():
        write_shape(path, edges[(name, True)], command, commit, date)

    own = {name: edges[(name, True)]["shape"] for name in places}
    typical = own["typ_nom_25"]
    index = kit.template("typ", INVERTER)

    def point(rank):
        return index[0][rank], index[1][rank]

    # STUDY RUNS
    jobs = {}
    with ThreadPoolExecutor(max_workers=24) as pool:
        def ask(key, place, rise_shape, fall_shape, slew, load, label):
            jobs[key] = pool.submit(inverter, runner, places[place], rise_shape, fall_shape,
                                    slew, load, label)

        for name in SPREAD_CORNERS:
            template = kit.template(places[name].corner.process, INVERTER)
            for rank in RANKS:
                slew, load = template[0][rank], template[1][rank]
                ask(("spread", name, rank, "typ"), name, typical, typical, slew, load, "typshape")
                ask(("spread", name, rank, "own"), name, own[name], own[name], slew, load, "own")
        for name in LOAD_CORNERS:
            slew, load = EDGE_POINT if name == "slow_0.6_-55" else point(MID_RANK)
            shapes = {"straight ramp": RAMP}
            for source in sorted({name, "typ_nom_25"}, key=lambda n: n != "typ_nom_25"):
                for loaded in (False, True):
                    shapes[(source, loaded)] = edges[(source, loaded)]["shape"]
            for key, shape in shapes.items():
                label = key if isinstance(key, str) else f"{key[0]}.{'loaded' if key[1] else 'unloaded'}"
                ask(("load", name, key), name, shape, shape, slew, load, label.replace(" ", ""))
        real_fall = edges[(EDGE_CORNER, True)]["fall_shape"]
        for rank in RANKS:
            slew, load = point(rank)
            ask(("edge", rank, "mirror"), EDGE_CORNER, typical, typical, slew, load, "mirror")
            ask(("edge", rank, "real"), EDGE_CORNER, typical, real_fall, slew, load, "realfall")
    results = {key: job.result() for key, job in jobs.items()}

    # THE SHAPE
    lines = [
        "# Driver waveform: the input edge of every deck",
        "",
        f"Generated by {SCRIPT} with `{command}` at commit {commit} on {date}, "
        f"{runner.count} ngspice runs. Every figure below is from this run, {VIEW} view "
        f"(`signoff extract` netlists), sg13g2_inv_1 throughout. Design review findings 23, 24 and 27, "
        "architecture sections 1 and 5.",
        "",
        "## The shape",
        "",
        f"The deck `driver_edge.sp` drives a shaping {INVERTER} (stage 0) with a straight ramp. Stage 0 "
        f"drives the driver {INVERTER} (stage 1) and three more inv_1. Stage 1 drives four inv_1, each "
        "loaded with four inv_1 of its own (\"loaded\"), or with nothing (\"unloaded\"). The ramp's "
        f"20-80 % time follows stage 1's output slew of the same edge until the two agree within "
        f"{100 * RAMP_AGREES:g} %. We take stage 1's rising output, clip its share of VDD to 0..1, make "
        "it monotonic and read the time of each share of the table. Share 0 sits where the edge "
        f"leaves {100 * ENDS:g} % and share 1 where it reaches {100 * (1 - ENDS):g} %. Time is in units "
        "of the header's 20-80 % slew, so 0.2 and 0.8 lie exactly 1 apart. The error is the largest "
        "share difference between the table read linearly and the simulated edge, clipped, and "
        "the same against the edge made monotonic, which leaves out the edge's own dips that no "
        f"monotonic table can follow. {VIEW.capitalize()} view, run {run}.",
        "",
    ]
    likes = [r["row"][stage0] / r["row"][stage1] for r in edges.values()
             for stage0, stage1 in (("slew0_fall", "slew1_rise"), ("slew0_rise", "slew1_fall"))]
    rows = []
    for (name, loaded), r in sorted(edges.items(), key=lambda item: (item[0][0], not item[0][1])):
        row = r["row"]
        rows.append((places[name].label, "loaded" if loaded else "unloaded",
                     f"{1e3 * r['ramp']['rise']:.1f} / {1e3 * r['ramp']['fall']:.1f}",
                     f"{1e12 * row['slew0_fall']:.1f} / {1e12 * row['slew0_rise']:.1f}",
                     f"{1e12 * row['slew1_rise']:.1f} / {1e12 * row['slew1_fall']:.1f}",
                     f"{r['wide']:.2f}", f"{r['error']:.4f} / {r['monotonic_error']:.4f}", r["runs"]))
    lines += table(("corner", "fanout", "ramp slew rise / fall (ps)",
                    "stage 0 slew fall / rise (ps)", "stage 1 slew rise / fall (ps)",
                    "10-90 % / 20-80 %", "table error, simulated / monotonic (share)",
                    "ngspice runs"), rows)
    lines += [
        "",
        f"Stage 0's edge is the one that makes stage 1's (its fall for stage 1's rise). Its slew is "
        f"{min(likes):.2f} to {max(likes):.2f} times stage 1's over both edges and all rows. Stage 0's "
        "side inverters drive nothing, stage 1's fanout is loaded or not. A straight ramp has "
        "10-90 % / 20-80 % = 1.33. Decks and logs are in "
        "build/driver_waveform/run/. Committed: "
        + ", ".join(f"`{path}` ({name}, loaded)" for name, path in COMMITTED.items())
        + f". The typ_nom_25 table from this run ({run}):",
        "",
    ]
    lines += table(("share",) + tuple(f"{s:g}" for _, s in typical.points),
                   [("time",) + tuple(f"{t:.3f}" for t, _ in typical.points)])

    # 1. SPREAD
    lines += [
        "",
        "## 1. The typ_nom_25 shape at other corners",
        "",
        f"{INVERTER} delay with the typ_nom_25 shape (loaded) against the corner's own shape (loaded), "
        "at the kit index's 2nd, 4th and 6th slews with the loads of like rank. Change = typ_nom_25 "
        f"shape / own shape - 1. {VIEW.capitalize()} view, run {run}.",
        "",
    ]
    rows = []
    for name in SPREAD_CORNERS:
        template = kit.template(places[name].corner.process, INVERTER)
        for rank in RANKS:
            typ_values = results[("spread", name, rank, "typ")]
            own_values = results[("spread", name, rank, "own")]
            rows.append((places[name].label, f"{template[0][rank]:g}", f"{1e3 * template[1][rank]:g}",
                         *(f"{own_values[k]:.1f} / {typ_values[k]:.1f} / "
                           f"{percent(typ_values[k] / own_values[k] - 1)}"
                           for k in ("delay_rise", "delay_fall"))))
    lines += table(("corner", "slew (ns)", "load (fF)", "cell_rise own / typ (ps) / change",
                    "cell_fall own / typ (ps) / change"), rows)

    # 2. DRIVER'S LOAD
    lines += [
        "",
        "## 2. The driver's own load",
        "",
        f"{INVERTER} delay with shapes taken with the fanout unloaded and loaded, and with a straight "
        "ramp. Change against the corner's own loaded shape, the one its configuration declares. "
        f"{VIEW.capitalize()} view, run {run}.",
        "",
    ]
    rows = []
    for name in LOAD_CORNERS:
        slew, load = EDGE_POINT if name == "slow_0.6_-55" else point(MID_RANK)
        reference = results[("load", name, (name, True))]
        keys = [key[2] for key in results if key[0] == "load" and key[1] == name]
        keys.sort(key=lambda k: (0, "") if isinstance(k, str) else (1 + (k[0] != "typ_nom_25"), k[1]))
        for key in keys:
            values = results[("load", name, key)]
            source = key if isinstance(key, str) else f"{key[0]} shape, {'loaded' if key[1] else 'unloaded'}"
            rows.append((places[name].label, f"{slew:g}", f"{1e3 * load:g}", source,
                         *(f"{values[k]:.1f} ({percent(values[k] / reference[k] - 1)})"
                           for k in ("delay_rise", "delay_fall"))))
    lines += table(("corner", "slew (ns)", "load (fF)", "input", "cell_rise (ps)", "cell_fall (ps)"), rows)

    # 3. PER EDGE
    lines += [
        "",
        "## 3. The real falling edge against the mirror",
        "",
        f"signoff mirrors its one shape for a falling input, and so will char. Here {INVERTER} at "
        f"{EDGE_CORNER} takes the input fall either as that mirror or as stage 1's own falling output "
        "(loaded), stretched to the same slew by the fall thresholds. Its output rises. Change = real "
        f"/ mirror - 1. {VIEW.capitalize()} view, run {run}.",
        "",
    ]
    rows = []
    for rank in RANKS:
        slew, load = point(rank)
        mirror, real = results[("edge", rank, "mirror")], results[("edge", rank, "real")]
        rows.append((places[EDGE_CORNER].label, f"{slew:g}", f"{1e3 * load:g}",
                     *(f"{mirror[k]:.1f} / {real[k]:.1f} / {percent(real[k] / mirror[k] - 1)}"
                       for k in ("delay_rise", "slew_rise"))))
    lines += table(("corner", "slew (ns)", "load (fF)", "cell_rise mirror / real (ps) / change",
                    "rise_transition mirror / real (ps) / change"), rows)
    fall = edges[(EDGE_CORNER, True)]
    lines += [
        "",
        f"The real falling edge's table departs from its simulated edge by {fall['fall_error']:.4f} "
        "of the swing. The rising input edge is the declared shape in both decks.",
    ]

    # OUTCOME
    def change(key, reference, kind):
        return results[key][kind] / results[reference][kind] - 1

    spread = {name: max(abs(change(("spread", name, r, "typ"), ("spread", name, r, "own"), k))
                        for r in RANKS for k in ("delay_rise", "delay_fall"))
              for name in SPREAD_CORNERS}
    edge = "slow_0.6_-55"
    against = {loaded: [change(("load", edge, ("typ_nom_25", loaded)), ("load", edge, (edge, loaded)), k)
                        for k in ("delay_rise", "delay_fall")] for loaded in (False, True)}
    delays = [change(("edge", r, "real"), ("edge", r, "mirror"), "delay_rise") for r in RANKS]
    slews = [change(("edge", r, "real"), ("edge", r, "mirror"), "slew_rise") for r in RANKS]

    def span(values):
        low, high = sorted((min(values), max(values)), key=abs)
        return f"{percent(low)} to {percent(high)}"

    lines += [
        "",
        "## Outcome",
        "",
        "- Within the shipped configuration the typ_nom_25 shape moves inv_1's delay by at most "
        + " and ".join(f"{100 * v:.1f} % at {n}" for n, v in spread.items()) + ".",
        f"- At {places[edge].label}, the typ_nom_25 shape against the corner's own gives "
        f"{span(against[False])} with both taken unloaded and {span(against[True])} with both "
        "loaded. The edge configuration needs its own shape, taken loaded.",
        f"- The real falling edge moves inv_1's cell_rise by {span(delays)} and its rise_transition "
        f"by {span(slews)} against the mirror at {EDGE_CORNER}. signoff mirrors one shape, so this "
        "stays a measured limitation.",
    ]
    return lines


if __name__ == "__main__":
    sys.exit(main())
