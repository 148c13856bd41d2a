import re
from dataclasses import dataclass
from pathlib import Path

from ..kit import KitError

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
        """Full-swing time (s) of an input ramp whose slew-threshold time is the index slew (ns)."""
        t = self.header.thresholds
        span = (t[f"slew_upper_threshold_pct_{edge}"] - t[f"slew_lower_threshold_pct_{edge}"]) / 100
        return slew * 1e-9 * self.header.slew_derate / span

    def common(self, arc_text):
        return dict(
            cell=self.cell.name, arc=arc_text, corner=self.corner.name, view=self.view,
            section=self.section, netlist=self.netlist, temp=self.corner.temp, vdd=self.vdd,
            ports=" ".join(self.ports),
        )

    def sources(self, values, prefix="VSIDE"):
        return "\n".join(f"{prefix}_{pin} {pin} 0 {self.vdd if value else 0}"
                         for pin, value in sorted(values.items()))

    def deck_name(self, *parts):
        text = ".".join([self.cell.name, self.corner.name, *parts])
        return re.sub(r"[^A-Za-z0-9_.+-]", "_", text)


def subckt_ports(netlist, cell):
    pattern = re.compile(r"^\.subckt\s+%s\s+(.*)$" % re.escape(cell), re.M | re.I)
    match = pattern.search(Path(netlist).read_text())
    if match is None:
        raise KitError(f"{netlist}: no .subckt {cell}")
    return tuple(match.group(1).split())
