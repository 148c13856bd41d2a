from ..cells import cell as cell_of, evaluate, parse_function, when_of
from ..spice.measure import check_echo, records
from ..spice.run import RunError, render
from .setup import START
from .timing import POINTS_PER_DECK, SETTLE_TRIES, SETTLED

# An input that toggles while the output holds still moves internal nodes only. Liberty books
# that energy as the input pin's internal_power under the state's when (architecture section 5).

FIELDS = ("point", "charge1", "tail1", "charge2", "tail2", "end1", "end2", "low", "high",
          "temper", "vdd")
TAIL = 0.2                # last share of each half, whose charge shows that the nodes have settled
TAIL_SHARE = 0.005        # of the half's energy, the most the tail may take beyond leakage
TAIL_FLOOR = 1e-4         # pJ, the same where the half's energy is small

# The tail may hold a tenth of the specification's switching-energy bound (5 % or 1 fJ). A node
# between series devices that a toggle leaves floating creeps on by subthreshold current and never
# settles, so the window is part of the figure. sg13g2_nand2_2 A when !B at typ_nom_25 gains
# 0.14 fJ from a 0.75 ns half to a 2.9 ns one (tests/test_independent.py, schematic view).


def half_energies(row, vdd, window, leakage):
    """Internal energy (pJ) of each half and of its tail, less leakage over each. window holds
    the start, the middle and the end of the point and the start of each tail (s); leakage the
    supply's leakage power (W) of the state each half ends in."""
    start, middle, end, tail1, tail2 = window
    halves = (("charge1", start, middle, leakage[0]), ("charge2", middle, end, leakage[1]),
              ("tail1", tail1, middle, leakage[0]), ("tail2", tail2, end, leakage[1]))
    return [(-vdd * row[key] - power * (to - since)) * 1e12 for key, since, to, power in halves]


def settled(energy, tail):
    return abs(tail) <= max(TAIL_SHARE * abs(energy), TAIL_FLOOR)


class PinEnergy:
    """The energy of one input's toggles in one state that holds the output, at a list of input
    slews. arc_run is a run of an arc of the same pin whose pilot is done: its windows and time
    steps serve here, at the smallest load of its pilot, which also loads the output."""

    def __init__(self, setup, pin, state, arc_run):
        self.setup = setup
        self.pin = pin
        self.state = tuple(state)
        self.arc_run = arc_run
        self.decks = {}
        self.transients = 0
        self.runs = 0
        tree = parse_function(cell_of(setup.cell.name).function)
        self.level = setup.vdd if evaluate(tree, {**dict(self.state), pin: 0}) else 0.0

    @property
    def load(self):
        return self.arc_run.estimate[1][0]

    @property
    def when(self):
        return when_of(self.state)

    def deck(self, name, slews, highs, steps):
        s = self.setup
        blocks = []
        windows = []
        first_input = None
        for point, (slew, high, step) in enumerate(zip(slews, highs, steps)):
            text, first_end, fall_end = s.pulse(slew, START, high)
            first_input = first_input or text
            stop = fall_end + high
            middle, end = float(f"{first_end:.6g}"), float(f"{stop - high / 100:.6g}")
            tail1 = float(f"{middle - TAIL * (middle - START):.6g}")
            tail2 = float(f"{end - TAIL * (end - middle):.6g}")
            windows.append((START, middle, end, tail1, tail2))
            blocks.append(render(
                "pin_energy_point.sp", point=point, slew=f"{slew:g}", input=text,
                step=f"{step:.6g}", stop=f"{stop:.6g}", start=f"{START:.6g}",
                first_end=f"{middle:.6g}", last=f"{end:.6g}", tail1=f"{tail1:.6g}",
                tail2=f"{tail2:.6g}", output=s.cell.output))
        text = render(
            "pin_energy_row.sp", **s.common(f"{self.pin} toggling when {self.when}"),
            count=len(slews), slews=" ".join(f"{slew:g}" for slew in slews), pin=self.pin,
            output=s.cell.output, load=f"{self.load * 1e-12:.6g}",
            side_sources=s.sources(dict(self.state)), shape=s.shape.source,
            first_input=first_input, points="\n".join(blocks))
        self.decks[name] = text
        return text, windows

    def measure(self, slews):
        """rise_power and fall_power (pJ) at each slew, with the largest excursion of the output."""
        s = self.setup
        ends = [when_of(sorted({**dict(self.state), self.pin: value}.items())) for value in (1, 0)]
        leakage = [s.supply_leakage(state) for state in ends]
        wanted = sorted(set(slews))
        widen = {}
        found = {}
        for attempt in range(SETTLE_TRIES):
            jobs = []
            for first in range(0, len(wanted), POINTS_PER_DECK):
                chosen = wanted[first:first + POINTS_PER_DECK]
                windows = [self.arc_run._window(slew, self.load) for slew in chosen]
                highs = [high * widen.get(slew, 1) for (high, _), slew in zip(windows, chosen)]
                steps = [step for _, step in windows]
                name = s.deck_name(self.pin, "quiet", self.when, f"s{chosen[0]:g}", f"n{len(self.decks)}")
                text, limits = self.deck(name, chosen, highs, steps)
                jobs.append((chosen, limits, s.runner.submit(name, text)))
            again = []
            for chosen, limits, future in jobs:
                result = future.result()
                rows = records(result, FIELDS)
                if len(rows) != len(chosen):
                    raise RunError(f"{len(rows)} points printed for {len(chosen)} in the deck: "
                                   f"deck {result.deck}, log {result.log}")
                self.transients += len(rows)
                self.runs += 1
                for index, (slew, window, row) in enumerate(zip(chosen, limits, rows)):
                    check_echo(row, s.corner, s.vdd, result)
                    if int(row["point"]) != index:
                        raise RunError(f"point {index} echoes point {row['point']:g}: "
                                       f"deck {result.deck}, log {result.log}")
                    if max(abs(row["end1"] - self.level), abs(row["end2"] - self.level)) > SETTLED * s.vdd:
                        raise RunError(
                            f"{self.pin} when {self.when}: the output does not hold at {self.level:g} V "
                            f"(ends at {row['end1']:g} V and {row['end2']:g} V): deck {result.deck}, log {result.log}")
                    rise, fall, tail_rise, tail_fall = half_energies(row, s.vdd, window, leakage)
                    if not (settled(rise, tail_rise) and settled(fall, tail_fall)):
                        again.append(slew)
                        continue
                    excursion = max(abs(row["high"] - self.level), abs(row["low"] - self.level))
                    found[slew] = dict(rise_power=rise, fall_power=fall, excursion=excursion,
                                       deck=result.deck.name)
            if not again:
                break
            for slew in again:
                widen[slew] = widen.get(slew, 1) * 2
            wanted = sorted(again)
        else:
            raise RunError(f"{s.cell.name} at {s.corner.name}: {self.pin} when {self.when}: the supply "
                           f"current has not settled at slew " + ", ".join(f"{x:g}" for x in wanted))
        return found

    def summary(self, slews):
        found = self.measure(slews)
        return {
            "pin": self.pin, "when": self.when, "state": dict(self.state), "load": self.load,
            "level": self.level, "index_1": list(slews),
            "rise_power": [found[x]["rise_power"] for x in slews],
            "fall_power": [found[x]["fall_power"] for x in slews],
            "excursion": [found[x]["excursion"] for x in slews],
            "transients": self.transients, "runs": self.runs,
        }
