from collections import defaultdict

import numpy as np

from ..liberty.interp import bilinear
from ..spice.measure import check_echo, records
from ..spice.run import RunError, progress, render
from .setup import START

# REFINEMENT LIMITS (architecture section 5)
CAP = 20                  # points an axis
RELATIVE = 0.03           # a margin under signoff's 5 %
ABSOLUTE = 0.0015         # ns, a margin under signoff's 2 ps
EXTRA_FIRST_LOADS = 2     # inside the first load interval, where delay bends most

# WINDOW AND STEP
PILOT_WINDOW = 10e-9      # s after the input edge, first try
PILOT_TRIES = 4           # each four times longer
SETTLE_TRIES = 3          # a point whose output has not settled runs again with twice the window
SETTLED = 0.02            # of the supply, at the end of each half
STEPS_PER_SLEW = 10       # time step: the faster of input ramp and expected output slew over this

FIELDS = ("point", "load", "delay1", "slew1", "settle1", "delay2", "slew2", "settle2",
          "temper", "vdd")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class ArcFailure(Exception):
    """The arc cannot be written: a failed run or a measured miss."""


def start_grid(slews, loads):
    """The kit's index plus loads evenly inside the first load interval."""
    first, second = loads[0], loads[1]
    extra = [round(first + (second - first) * k / (EXTRA_FIRST_LOADS + 1), 6)
             for k in range(1, EXTRA_FIRST_LOADS + 1)]
    return list(slews), sorted(set(loads) | set(extra))


def midpoint(a, b):
    return round((a + b) / 2, 6)


def check_points(slews, loads):
    """Interval midpoints on each axis and cell centres: (slew, load, kind), kind 'load' for a
    load midpoint on a slew row, 'slew' for a slew midpoint on a load column, 'centre'."""
    mid_slews = [midpoint(a, b) for a, b in zip(slews, slews[1:])]
    mid_loads = [midpoint(a, b) for a, b in zip(loads, loads[1:])]
    points = [(s, m, "load") for s in slews for m in mid_loads]
    points += [(m, l, "slew") for m in mid_slews for l in loads]
    points += [(m, n, "centre") for m in mid_slews for n in mid_loads]
    return points


def additions(missed, slews, loads):
    """Axis points that the missed checks add. A centre adds the axis whose neighbouring edge
    midpoints missed too, and both axes where neither did."""
    new_slews, new_loads = set(), set()
    load_misses = {(s, l) for s, l, kind in missed if kind == "load"}
    slew_misses = {(s, l) for s, l, kind in missed if kind == "slew"}
    for s, l, kind in missed:
        if kind == "load":
            new_loads.add(l)
        elif kind == "slew":
            new_slews.add(s)
        else:
            i = max(k for k, x in enumerate(slews) if x < s)
            j = max(k for k, x in enumerate(loads) if x < l)
            by_load = (slews[i], l) in load_misses or (slews[i + 1], l) in load_misses
            by_slew = (s, loads[j]) in slew_misses or (s, loads[j + 1]) in slew_misses
            if by_load or not by_slew:
                new_loads.add(l)
            if by_slew or not by_load:
                new_slews.add(s)
    return new_slews, new_loads


def miss(direct, interpolated):
    error = abs(interpolated - direct)
    return error > max(RELATIVE * abs(direct), ABSOLUTE), error


class ArcRun:
    def __init__(self, setup, arc):
        self.setup = setup
        self.arc = arc
        self.points = {}          # (slew, load) -> dict of the four tables' values, ns
        self.decks = {}           # deck name -> text
        self.transients = 0
        self.rows = 0
        self.estimate = None
        negative = arc.sense == "negative_unate"
        self.edge1 = "fall" if negative else "rise"
        self.edge2 = "rise" if negative else "fall"

    # DECKS
    def _levels(self, edge):
        s = self.setup
        if edge == "rise":
            return (s.level("output_threshold_pct_rise"), s.level("slew_lower_threshold_pct_rise"),
                    s.level("slew_upper_threshold_pct_rise"))
        return (s.level("output_threshold_pct_fall"), s.level("slew_upper_threshold_pct_fall"),
                s.level("slew_lower_threshold_pct_fall"))

    def deck(self, name, slew, loads, highs, steps):
        s = self.setup
        mid1, from1, to1 = self._levels(self.edge1)
        mid2, from2, to2 = self._levels(self.edge2)
        blocks = []
        first_input = None
        for point, (load, high, step) in enumerate(zip(loads, highs, steps)):
            text, first_end, fall_end = s.pulse(slew, START, high)
            first_input = first_input or text
            stop = fall_end + high
            blocks.append(render(
                "timing_point.sp", point=point, load=f"{load * 1e-12:.6g}", input=text,
                step=f"{step:.6g}", stop=f"{stop:.6g}", first_end=f"{first_end:.6g}",
                last=f"{stop - high / 100:.6g}", pin=self.arc.pin, output=self.arc.output,
                input_rise=s.level("input_threshold_pct_rise"),
                input_fall=s.level("input_threshold_pct_fall"),
                edge1=self.edge1, output_mid1=mid1, slew_from1=from1, slew_to1=to1,
                edge2=self.edge2, output_mid2=mid2, slew_from2=from2, slew_to2=to2,
            ))
        text = render(
            "timing_row.sp", **s.common(self.arc.key),
            slew=slew, pin=self.arc.pin, output=self.arc.output,
            side_sources=s.sources(self.arc.side_values(s.cell.inputs)),
            shape=s.shape.source, first_input=first_input, points="\n".join(blocks),
        )
        self.decks[name] = text
        return text

    def _settled(self, row):
        vdd = self.setup.vdd
        first = row["settle1"] < SETTLED * vdd if self.edge1 == "fall" else row["settle1"] > (1 - SETTLED) * vdd
        second = row["settle2"] < SETTLED * vdd if self.edge2 == "fall" else row["settle2"] > (1 - SETTLED) * vdd
        return first and second

    def _collect(self, future, slew, loads):
        result = future.result()
        rows = records(result, FIELDS)
        if len(rows) != len(loads):
            raise RunError(f"{len(rows)} points printed for {len(loads)} loads: "
                           f"deck {result.deck}, log {result.log}")
        self.transients += len(rows)
        self.rows += 1
        # Match each printed point to its load. ngspice echoes 6 digits, and loads on the grid lie
        # at least 1e-3 apart relative, so 1e-4 tells them apart.
        for index, (row, load) in enumerate(zip(rows, loads)):
            check_echo(row, self.setup.corner, self.setup.vdd, result)
            if int(row["point"]) != index or abs(row["load"] * 1e12 - load) > 1e-4 * load:
                raise RunError(f"point {index} echoes point {row['point']:g}, load {row['load']:g} F "
                               f"for {load:g} pF: deck {result.deck}, log {result.log}")
        return rows, result

    # PILOT: the window and time step of every later point
    def pilot(self, slews, loads):
        slew = slews[0]
        pair = [loads[0], loads[-1]]
        high = PILOT_WINDOW
        for attempt in range(PILOT_TRIES):
            name = self.setup.deck_name(self.arc.key, "pilot", str(attempt))
            text = self.deck(name, slew, pair, [high] * 2, [high / 500] * 2)
            rows, result = self._collect(self.setup.runner.submit(name, text), slew, pair)
            if all(self._settled(r) for r in rows):
                break
            high *= 4
        else:
            raise RunError(f"output of {self.arc.key} does not settle within {high:g} s: "
                           f"deck {result.deck}, log {result.log}")
        span = [max(r["delay1"] + r["slew1"], r["delay2"] + r["slew2"]) for r in rows]
        fastest = [min(r["slew1"], r["slew2"]) for r in rows]
        self.estimate = (pair, span, fastest)

    def _window(self, slew, load):
        pair, span, fastest = self.estimate
        ramp = max(self.setup.ramp(slew, "rise"), self.setup.ramp(slew, "fall"))
        expected_span = max(float(np.interp(load, pair, span)), span[0])
        expected_slew = max(float(np.interp(load, pair, fastest)), min(fastest))
        high = 3 * expected_span + 0.5 * ramp + 20e-12
        step = max(min(ramp, expected_slew) / STEPS_PER_SLEW, 1e-14)
        return high, step

    # POINTS
    def ensure(self, pairs):
        """Simulate every (slew, load) not yet known, one deck a slew row, all rows at once."""
        wanted = defaultdict(list)
        for slew, load in pairs:
            if (slew, load) not in self.points:
                wanted[slew].append(load)
        widen = {}
        for attempt in range(SETTLE_TRIES):
            jobs = []
            for slew, loads in sorted(wanted.items()):
                loads = sorted(set(loads))
                windows = [self._window(slew, l) for l in loads]
                highs = [h * widen.get((slew, l), 1) for (h, _), l in zip(windows, loads)]
                steps = [t for _, t in windows]
                name = self.setup.deck_name(self.arc.key, f"s{slew:g}", f"n{len(self.decks)}")
                text = self.deck(name, slew, loads, highs, steps)
                jobs.append((slew, loads, self.setup.runner.submit(name, text)))
            unsettled = defaultdict(list)
            for slew, loads, future in jobs:
                rows, result = self._collect(future, slew, loads)
                for load, row in zip(loads, rows):
                    if not self._settled(row):
                        unsettled[slew].append(load)
                        widen[(slew, load)] = widen.get((slew, load), 1) * 2
                        continue
                    self.points[(slew, load)] = self._tables(row, result.deck.name)
            if not unsettled:
                return
            wanted = unsettled
        raise RunError(f"{self.arc.key}: output does not settle at "
                       + ", ".join(f"slew {s:g} load {l:g}" for s, ls in wanted.items() for l in ls))

    def _tables(self, row, deck):
        delay1, slew1 = row["delay1"] * 1e9, row["slew1"] * 1e9 / self.setup.header.slew_derate
        delay2, slew2 = row["delay2"] * 1e9, row["slew2"] * 1e9 / self.setup.header.slew_derate
        if self.edge1 == "fall":
            values = dict(cell_fall=delay1, fall_transition=slew1, cell_rise=delay2, rise_transition=slew2)
        else:
            values = dict(cell_rise=delay1, rise_transition=slew1, cell_fall=delay2, fall_transition=slew2)
        values["deck"] = deck
        return values

    def table(self, name, slews, loads):
        return [[self.points[(s, l)][name] for l in loads] for s in slews]

    # REFINEMENT
    def characterise(self, slews, loads):
        slews, loads = start_grid(slews, loads)
        self.pilot(slews, loads)
        passes = 0
        while True:
            passes += 1
            checks = check_points(slews, loads)
            self.ensure([(s, l) for s in slews for l in loads] + [(s, l) for s, l, _ in checks])
            tables = {name: self.table(name, slews, loads) for name in TABLES}
            misses = []
            for s, l, kind in checks:
                for name in TABLES:
                    direct = self.points[(s, l)][name]
                    interpolated = bilinear(slews, loads, tables[name], s, l)
                    missed, error = miss(direct, interpolated)
                    if missed:
                        misses.append((error / abs(direct), error, name, s, l, kind))
            progress(f"{self.setup.cell.name} at {self.setup.corner.name}: {self.arc.key} pass {passes}, "
                     f"{len(slews)}x{len(loads)} points, {len(misses)} of {len(checks) * len(TABLES)} "
                     f"checks missed")
            if not misses:
                break
            misses.sort(key=lambda m: -m[0])
            new_slews, new_loads = additions([(s, l, kind) for *_, s, l, kind in misses], slews, loads)
            # Worst first where the cap cuts the list.
            slew_rank, load_rank = {}, {}
            for rank, (*_, s, l, kind) in enumerate(misses):
                slew_rank.setdefault(s, rank)
                load_rank.setdefault(l, rank)
            new_slews = set(sorted(new_slews, key=slew_rank.get)[:max(CAP - len(slews), 0)])
            new_loads = set(sorted(new_loads, key=load_rank.get)[:max(CAP - len(loads), 0)])
            if not new_slews and not new_loads:
                worst = misses[0]
                raise ArcFailure(
                    f"{self.arc.key} misses by {100 * worst[0]:.1f} % ({1000 * worst[1]:.1f} ps) in "
                    f"{worst[2]} at slew {worst[3]:g} ns, load {worst[4]:g} pF with "
                    f"{len(slews)}x{len(loads)} points (cap {CAP} an axis)")
            slews = sorted(set(slews) | new_slews)
            loads = sorted(set(loads) | new_loads)
        self.monotonic(slews, loads)
        return slews, loads, passes

    def monotonic(self, slews, loads):
        for name in TABLES:
            for s, row in zip(slews, self.table(name, slews, loads)):
                for (l0, a), (l1, b) in zip(zip(loads, row), zip(loads[1:], row[1:])):
                    if not b > a:
                        raise ArcFailure(
                            f"{self.arc.key}: {name} does not rise with load at slew {s:g} ns "
                            f"({a:.6g} ns at {l0:g} pF, {b:.6g} ns at {l1:g} pF)")

    def summary(self, slews, loads, passes):
        arc = self.arc
        return {
            "pin": arc.pin, "output": arc.output, "when": arc.when, "sdf_cond": arc.sdf_cond,
            "timing_sense": arc.sense, "side_values": arc.side_values(self.setup.cell.inputs),
            "index_1": slews, "index_2": loads,
            "tables": {name: self.table(name, slews, loads) for name in TABLES},
            "passes": passes, "transients": self.transients, "rows": self.rows,
            "points": [dict(slew=s, load=l, **v) for (s, l), v in sorted(self.points.items())],
        }
