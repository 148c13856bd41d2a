from collections import defaultdict

from ..cells import when_of
from ..liberty.interp import bilinear
from ..liberty.writer import timing_fault
from ..spice.measure import check_echo, records
from ..spice.run import RunError, progress, render
from .setup import START

# REFINEMENT LIMITS (architecture section 5)
CAP = 20                  # points an axis
RELATIVE = 0.03           # a margin under signoff's 5 %
ABSOLUTE = 0.0015         # ns, a margin under signoff's 2 ps
ENERGY_ABSOLUTE = 0.00075  # pJ, a margin under the specification's 1 fJ
EXTRA_FIRST_LOADS = 2     # inside the first load interval, where delay bends most
CENTRE_SHARE = 0.5        # of the bound, for a cell centre that its eight neighbours decide

# WINDOW AND STEP
PILOT_WINDOW = 10e-9      # s after the input edge, first try, times the slew index's stretch
PILOT_TRIES = 4           # each four times longer
SETTLE_TRIES = 3          # a point whose output has not settled runs again with twice the window
SETTLED = 0.02            # of the supply, at the end of each half
STEPS_PER_SLEW = 15       # longest time step: the expected output slew over this
HOLD_SPANS = 3            # each half holds this many expected output spans past the input edge
COARSE = 0.75             # a point whose output slew is under this share of the expected one runs again
POINTS_PER_DECK = 48      # points a deck, since each ngspice start costs about one point (issue 22)

# The longest step follows the output edge only. The input's PWL corners are breakpoints, at which
# ngspice cuts its step, so the input edge needs no step of its own (reports/time_step.md).

FIELDS = ("point", "load", "delay1", "slew1", "settle1", "delay2", "slew2", "settle2",
          "charge1", "charge2", "load1", "load2", "temper", "vdd")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER = ("rise_power", "fall_power")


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


def centre_error(corners, middles):
    """The bilinear error at a cell centre that the eight-node serendipity element of its four
    corners and four edge midpoints predicts: half the midpoints' sum less half the corners'."""
    return sum(middles) / 2 - sum(corners) / 2


# DECIDED CENTRES (issue 22)
# A cell centre is not run where its eight neighbours decide it. The serendipity element through
# the four corners and four edge midpoints is exact up to the s^2 l and s l^2 terms, so the
# bilinear error it predicts at the centre is off by the fourth-order term f_ssll hs^2 hl^2 / 64
# only. A centre whose predicted error is within CENTRE_SHARE of char's bound leaves the other
# half, and the margin between char's bound and signoff's, to that term (doc/char.rst).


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


def slowest(by_state):
    """Each timing table's largest value over the side states of one point, with the state's
    index, and each energy table's mean over them."""
    values, states = {}, {}
    for name in TABLES:
        index = max(range(len(by_state)), key=lambda k: by_state[k][name])
        values[name] = by_state[index][name]
        states[name] = index
    for name in POWER:
        values[name] = sum(state[name] for state in by_state) / len(by_state)
    return values, states


def internal_energy(row, vdd, window, edges, leakage):
    """Internal energy (pJ) of each half of a point: the supply's energy less leakage over the
    half, less the load's charge times VDD where the output rises. row holds the deck's fields
    (C), window the half limits (s), edges the output edges and leakage the supply's leakage power
    (W) of the state that each half ends in."""
    start, middle, end = window
    energies = []
    for half, (edge, power) in enumerate(zip(edges, leakage)):
        duration = (middle - start) if half == 0 else (end - middle)
        energy = -vdd * row[f"charge{half + 1}"] - power * duration
        if edge == "rise":
            energy -= vdd * row[f"load{half + 1}"]
        energies.append(energy * 1e12)
    return energies


# Take the load's charge as the integral of its own current at the supply's time points, not as
# C_load times the swing. ngspice takes a backward Euler step after each PWL corner of the input,
# after which a capacitor's trapezoidal charge is not exactly C times its swing. At large loads
# the difference reaches a tenth of the internal energy and moves from point to point, so the
# refinement chased it to its cap (reports/energy_method.md).


def too_coarse(output_slew, step, steps_per_slew=STEPS_PER_SLEW):
    """The step was longer than COARSE of the output slew over steps_per_slew."""
    return output_slew < COARSE * steps_per_slew * step


def miss(direct, interpolated, absolute=ABSOLUTE):
    error = abs(interpolated - direct)
    return error > max(RELATIVE * abs(direct), absolute), error


class ArcRun:
    def __init__(self, setup, arc, steps_per_slew=STEPS_PER_SLEW, hold_spans=HOLD_SPANS):
        self.setup = setup
        # reports/time_step.py and reports/step_hold.py set other ones
        self.steps_per_slew = steps_per_slew
        self.hold_spans = hold_spans
        self.arc = arc
        self.sides = arc.side_states()
        self.points = {}          # (slew, load) -> dict of the four tables' values, ns
        self.decks = {}           # deck name -> text
        self.transients = 0
        self.runs = 0
        self.estimate = None
        self.skipped = []         # centres of the last pass decided without a run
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

    def deck(self, name, points, highs, steps, side=0):
        """One deck for (slew, load) points, each with its own input, load, window and step."""
        s = self.setup
        mid1, from1, to1 = self._levels(self.edge1)
        mid2, from2, to2 = self._levels(self.edge2)
        blocks = []
        windows = []
        first_input = None
        for point, ((slew, load), high, step) in enumerate(zip(points, highs, steps)):
            text, first_end, fall_end = s.pulse(slew, START, high)
            first_input = first_input or text
            stop = fall_end + high
            first_end, last = float(f"{first_end:.6g}"), float(f"{stop - high / 100:.6g}")
            windows.append((START, first_end, last))
            blocks.append(render(
                "timing_point.sp", point=point, slew=f"{slew:g}", load=f"{load * 1e-12:.6g}",
                input=text, step=f"{step:.6g}", stop=f"{stop:.6g}", start=f"{START:.6g}",
                first_end=f"{first_end:.6g}", last=f"{last:.6g}", pin=self.arc.pin,
                output=self.arc.output,
                input_rise=s.level("input_threshold_pct_rise"),
                input_fall=s.level("input_threshold_pct_fall"),
                edge1=self.edge1, output_mid1=mid1, slew_from1=from1, slew_to1=to1,
                edge2=self.edge2, output_mid2=mid2, slew_from2=from2, slew_to2=to2,
            ))
        slews = sorted({slew for slew, _ in points})
        text = render(
            "timing_row.sp", **s.common(self.arc.key), count=len(points),
            slews=" ".join(f"{slew:g}" for slew in slews), pin=self.arc.pin, output=self.arc.output,
            side_sources=s.sources(self.sides[side]),
            shape=s.shape.source, first_input=first_input, points="\n".join(blocks),
        )
        self.decks[name] = text
        return text, windows

    def _settled(self, row):
        vdd = self.setup.vdd
        first = row["settle1"] < SETTLED * vdd if self.edge1 == "fall" else row["settle1"] > (1 - SETTLED) * vdd
        second = row["settle2"] < SETTLED * vdd if self.edge2 == "fall" else row["settle2"] > (1 - SETTLED) * vdd
        return first and second

    def _collect(self, future, points):
        result = future.result()
        rows = records(result, FIELDS)
        if len(rows) != len(points):
            raise RunError(f"{len(rows)} points printed for {len(points)} in the deck: "
                           f"deck {result.deck}, log {result.log}")
        self.transients += len(rows)
        self.runs += 1
        # Match each printed point to its load. ngspice echoes 6 digits, and loads on the grid lie
        # at least 1e-3 apart relative, so 1e-4 tells them apart.
        for index, (row, (_, load)) in enumerate(zip(rows, points)):
            check_echo(row, self.setup.corner, self.setup.vdd, result)
            if int(row["point"]) != index or abs(row["load"] * 1e12 - load) > 1e-4 * load:
                raise RunError(f"point {index} echoes point {row['point']:g}, load {row['load']:g} F "
                               f"for {load:g} pF: deck {result.deck}, log {result.log}")
            # A slew that is not positive crossed its thresholds out of order, as on a glitch.
            for key in ("slew1", "slew2"):
                if not row[key] > 0:
                    raise RunError(f"point {index}: {key} is {row[key]:g} s, not positive: "
                                   f"deck {result.deck}, log {result.log}")
        return rows, result

    # PILOT: the window and time step of every later point
    def pilot(self, slews, loads):
        """The fastest and the slowest input at the smallest and largest load, in one deck."""
        corner_slews = [slews[0], slews[-1]]
        corner_loads = [loads[0], loads[-1]]
        points = [(s, l) for s in corner_slews for l in corner_loads]
        high = PILOT_WINDOW * self.setup.stretch
        for attempt in range(PILOT_TRIES):
            name = self.setup.deck_name(self.arc.key, "pilot", str(attempt))
            text, _ = self.deck(name, points, [high] * 4, [high / 500] * 4)
            rows, result = self._collect(self.setup.runner.submit(name, text), points)
            if all(self._settled(r) for r in rows):
                break
            high *= 4
        else:
            raise RunError(f"output of {self.arc.key} does not settle within {high:g} s: "
                           f"deck {result.deck}, log {result.log}")
        span = [[max(r["delay1"] + r["slew1"], r["delay2"] + r["slew2"]) for r in rows[k:k + 2]]
                for k in (0, 2)]
        fastest = [[min(r["slew1"], r["slew2"]) for r in rows[k:k + 2]] for k in (0, 2)]
        self.estimate = (corner_slews, corner_loads, span, fastest)

    def expected(self, slew, load):
        """Output span (delay and slew, s) and fastest output slew (s) from the pilot's corners."""
        corner_slews, corner_loads, span, fastest = self.estimate
        slew = min(max(slew, corner_slews[0]), corner_slews[1])
        load = min(max(load, corner_loads[0]), corner_loads[1])
        return (bilinear(corner_slews, corner_loads, span, slew, load),
                bilinear(corner_slews, corner_loads, fastest, slew, load))

    def _window(self, slew, load, output_slew=None):
        expected_span, expected_slew = self.expected(slew, load)
        ramp = max(self.setup.ramp(slew, "rise"), self.setup.ramp(slew, "fall"))
        high = self.hold_spans * expected_span + 0.5 * ramp + 20e-12
        step = max((expected_slew if output_slew is None else output_slew) / self.steps_per_slew, 1e-14)
        return high, step

    # POINTS
    def ensure(self, pairs):
        """Simulate every (slew, load) not yet known, POINTS_PER_DECK points a deck for each side
        state, all decks at once. A point takes each table's slowest side state."""
        wanted = sorted({pair for pair in pairs if pair not in self.points})
        widen = {}
        measured = {}             # output slew of a point run with too long a step
        for attempt in range(SETTLE_TRIES):
            jobs = []
            for first in range(0, len(wanted), POINTS_PER_DECK):
                points = wanted[first:first + POINTS_PER_DECK]
                windows = [self._window(s, l, measured.get((s, l))) for s, l in points]
                highs = [h * widen.get(point, 1) for (h, _), point in zip(windows, points)]
                steps = [step for _, step in windows]
                for side in range(len(self.sides)):
                    parts = [self.arc.key, f"s{points[0][0]:g}"] + ([f"side{side}"] if len(self.sides) > 1 else [])
                    name = self.setup.deck_name(*parts, f"n{len(self.decks)}")
                    text, limits = self.deck(name, points, highs, steps, side)
                    jobs.append((points, steps, limits, side, self.setup.runner.submit(name, text)))
            found = defaultdict(dict)
            again = set()
            late = set()
            for points, steps, limits, side, future in jobs:
                rows, result = self._collect(future, points)
                for point, step, window, row in zip(points, steps, limits, rows):
                    if not self._settled(row):
                        again.add(point)
                        late.add(point)
                        continue
                    output_slew = min(row["slew1"], row["slew2"])
                    if too_coarse(output_slew, step, self.steps_per_slew):
                        again.add(point)
                        measured[point] = min(output_slew, measured.get(point, output_slew))
                        continue
                    found[point][side] = self._tables(row, result.deck.name, window, side)
            for point in late:
                widen[point] = widen.get(point, 1) * 2
            for point, by_side in found.items():
                if point in again:
                    continue
                by_state = [by_side[side] for side in range(len(self.sides))]
                values, states = slowest(by_state)
                values["deck"] = by_state[0]["deck"]
                if len(self.sides) > 1:
                    values["slowest_side"] = states
                    values["sides"] = [{name: v[name] for name in TABLES + POWER} for v in by_state]
                self.points[point] = values
            if not again:
                return
            wanted = sorted(again)
        raise RunError(f"{self.arc.key}: output does not settle, or needs a shorter step, at "
                       + ", ".join(f"slew {s:g} load {l:g}" for s, l in wanted))

    def _tables(self, row, deck, window, side):
        s = self.setup
        delay1, slew1 = row["delay1"] * 1e9, row["slew1"] * 1e9 / s.header.slew_derate
        delay2, slew2 = row["delay2"] * 1e9, row["slew2"] * 1e9 / s.header.slew_derate
        ends = [when_of(sorted({**self.sides[side], self.arc.pin: value}.items())) for value in (1, 0)]
        energy1, energy2 = internal_energy(row, s.vdd, window, (self.edge1, self.edge2),
                                           [s.supply_leakage(state) for state in ends])
        if self.edge1 == "fall":
            values = dict(cell_fall=delay1, fall_transition=slew1, cell_rise=delay2, rise_transition=slew2,
                          fall_power=energy1, rise_power=energy2)
        else:
            values = dict(cell_rise=delay1, rise_transition=slew1, cell_fall=delay2, fall_transition=slew2,
                          rise_power=energy1, fall_power=energy2)
        values["deck"] = deck
        return values

    def table(self, name, slews, loads):
        return [[self.points[(s, l)][name] for l in loads] for s in slews]

    # REFINEMENT
    def decided(self, slew, load, slews, loads):
        """Whether the centre (slew, load) of a grid cell meets the bound in every table by its
        eight neighbours alone, each already run."""
        i = max(k for k, x in enumerate(slews) if x < slew)
        j = max(k for k, x in enumerate(loads) if x < load)
        corners = [(slews[a], loads[b]) for a in (i, i + 1) for b in (j, j + 1)]
        middles = [(slew, loads[j]), (slew, loads[j + 1]), (slews[i], load), (slews[i + 1], load)]
        for name in TABLES + POWER:
            corner_values = [self.points[point][name] for point in corners]
            error = centre_error(corner_values, [self.points[point][name] for point in middles])
            estimate = sum(corner_values) / 4 + error
            absolute = ENERGY_ABSOLUTE if name in POWER else ABSOLUTE
            if abs(error) > CENTRE_SHARE * max(RELATIVE * abs(estimate), absolute):
                return False
        return True

    def characterise(self, slews, loads):
        slews, loads = start_grid(slews, loads)
        self.pilot(slews, loads)
        passes = 0
        while True:
            passes += 1
            checks = check_points(slews, loads)

            # Grid and edge midpoints first, then the centres they leave open.
            sides = [check for check in checks if check[2] != "centre"]
            self.ensure([(s, l) for s in slews for l in loads] + [(s, l) for s, l, _ in sides])
            centres = [check for check in checks if check[2] == "centre"]
            self.skipped = [(s, l) for s, l, _ in centres
                            if (s, l) not in self.points and self.decided(s, l, slews, loads)]
            checks = sides + [check for check in centres if check[:2] not in self.skipped]
            self.ensure([(s, l) for s, l, _ in checks])

            tables = {name: self.table(name, slews, loads) for name in TABLES + POWER}
            misses = []
            for s, l, kind in checks:
                for name in TABLES + POWER:
                    direct = self.points[(s, l)][name]
                    interpolated = bilinear(slews, loads, tables[name], s, l)
                    absolute = ENERGY_ABSOLUTE if name in POWER else ABSOLUTE
                    missed, error = miss(direct, interpolated, absolute)
                    if missed:
                        excess = error / max(RELATIVE * abs(direct), absolute)
                        misses.append((excess, error / max(abs(direct), 1e-30), error, name, s, l, kind))
            progress(f"{self.setup.cell.name} at {self.setup.corner.name}: {self.arc.key} pass {passes}, "
                     f"{len(slews)}x{len(loads)} points, {len(misses)} of {len(checks) * len(TABLES + POWER)} "
                     f"checks missed, {len(self.skipped)} centres decided")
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
                _, relative, error, name, s, l, _ = misses[0]
                unit = "fJ" if name in POWER else "ps"
                raise ArcFailure(
                    f"{self.arc.key} misses by {100 * relative:.1f} % ({1000 * error:.1f} {unit}) in "
                    f"{name} at slew {s:g} ns, load {l:g} pF with "
                    f"{len(slews)}x{len(loads)} points (cap {CAP} an axis)")
            slews = sorted(set(slews) | new_slews)
            loads = sorted(set(loads) | new_loads)
        self.monotonic(slews, loads)
        return slews, loads, passes

    def monotonic(self, slews, loads):
        """Every delay and slew positive and rising strictly with load, the writer's own rule."""
        for name in TABLES:
            fault = timing_fault(name, slews, loads, self.table(name, slews, loads))
            if fault:
                raise ArcFailure(f"{self.arc.key}: {fault}")

    def summary(self, slews, loads, passes):
        arc = self.arc
        return {
            "pin": arc.pin, "output": arc.output, "when": arc.when, "sdf_cond": arc.sdf_cond,
            "timing_sense": arc.sense, "side_states": self.sides,
            "index_1": slews, "index_2": loads,
            "tables": {name: self.table(name, slews, loads) for name in TABLES + POWER},
            "passes": passes, "transients": self.transients, "runs": self.runs,
            "decided_centres": [[s, l] for s, l in self.skipped],
            "points": [dict(slew=s, load=l, **v) for (s, l), v in sorted(self.points.items())],
        }
