import re
from dataclasses import dataclass
from pathlib import Path

from .. import waveform
from ..kit import KitError
from ..spice.run import RunError

# The deck's first input edge starts here, after the operating point at time 0.
START = 10e-12


@dataclass
class Setup:
    """What every deck of one cell at one corner shares."""
    kit: object
    corner: object
    view: str
    cell: object
    netlist: Path
    ports: tuple
    header: object
    runner: object
    shape: object             # the input edge of the signoff configuration (egcarry.waveform)
    driver: Path = None       # netlist of the sg13g2_inv_1 that drives pins in capacitance decks
    leakage: dict = None      # supply leakage power (pW) of each input state, by its when
    leakage_pending: object = None   # a future of the leakage run's (values, decks), until then
    stretch: float = 1.0      # the slew index's stretch at this corner, which the pilot's window follows

    def supply_leakage(self, when):
        """Leakage power (W) that VDD gives in one input state, from the leakage run."""
        if self.leakage is None and self.leakage_pending is not None:
            values, _ = self.leakage_pending.result()
            self.leakage = {state["when"]: state["supply"] for state in values["states"]}
        if self.leakage is None or when not in self.leakage:
            raise RunError(f"{self.cell.name} at {self.corner.name}: no leakage of state {when}, "
                           f"which the switching energy needs")
        return self.leakage[when] * 1e-12

    @property
    def vdd(self):
        return self.corner.vdd(self.cell.family)

    @property
    def section(self):
        return self.kit.model_section(self.corner.process)

    def level(self, key):
        """A threshold of the shipped header as a voltage."""
        return round(self.header.thresholds[key] / 100 * self.vdd, 6)

    def ramp(self, slew, edge):
        """Full-swing time (s) of a straight ramp whose slew-threshold time is the index slew (ns).
        Windows and time steps scale with it; the decks drive the shaped edge below."""
        t = self.header.thresholds
        span = (t[f"slew_upper_threshold_pct_{edge}"] - t[f"slew_lower_threshold_pct_{edge}"]) / 100
        return slew * 1e-9 * self.header.slew_derate / span

    def edge(self, slew, edge, start):
        """PWL points (s, V) of one input edge of the declared shape, from start."""
        return waveform.pwl(self.shape, slew, edge, self.header, self.vdd, start)

    def duration(self, slew, edge):
        return waveform.duration(self.shape, slew, edge, self.header)

    def pulse(self, slew, start, high, fall_slew=None):
        """The input of a deck: low, a rising edge from start, high for 'high' seconds after it,
        then a falling edge (of fall_slew where given). Returns the PWL text, the end of the high
        time and the end of the fall."""
        rise = self.edge(slew, "rise", start)
        fall_from = rise[-1][0] + high
        fall = self.edge(slew if fall_slew is None else fall_slew, "fall", fall_from)
        points = [(0.0, 0.0)] + rise + fall
        return pwl_text(points), fall_from, fall[-1][0]

    def conditions(self):
        return dict(corner=self.corner.name, view=self.view, section=self.section,
                    temp=self.corner.temp, vdd=self.vdd)

    def common(self, arc_text):
        return dict(cell=self.cell.name, arc=arc_text, netlist=self.netlist,
                    ports=" ".join(self.ports), **self.conditions())

    def sources(self, values, prefix="VSIDE"):
        return "\n".join(f"{prefix}_{pin} {pin} 0 {self.vdd if value else 0}"
                         for pin, value in sorted(values.items()))

    def deck_name(self, *parts):
        text = ".".join([self.cell.name, self.corner.name, *parts])
        return re.sub(r"[^A-Za-z0-9_.+-]", "_", text)


def pwl_text(points):
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)


def subckt_ports(netlist, cell):
    pattern = re.compile(r"^\.subckt\s+%s\s+(.*)$" % re.escape(cell), re.M | re.I)
    match = pattern.search(Path(netlist).read_text())
    if match is None:
        raise KitError(f"{netlist}: no .subckt {cell}")
    return tuple(match.group(1).split())
