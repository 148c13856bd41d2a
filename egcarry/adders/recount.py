import csv
import io
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import CELLS
from ..files import write_whole
from .graph import DESIGNS, check_width
from .simulate import SimulationError, check_ports, order
from .verilog import CONSTANTS, VerilogError, parse

ROLES = ("gn", "pn", "h", "gm", "pm", "inv", "buf", "sum", "cs", "mx")
NAME = re.compile(r"(?P<role>[a-z]+)_(?P<bit>\d+)_(?P<level>\d+)(?:_\d+)?$")
KINDS = {"gn": "generate", "gm": "generate", "pn": "propagate", "pm": "propagate"}
COLUMNS = ("width", "design", "figure", "value", "detail")


class RecountError(ValueError):
    pass


@dataclass
class Structure:
    design: str
    width: int
    merges: dict = field(default_factory=dict)      # (role, level) -> count, role gm or pm
    fanouts: dict = field(default_factory=dict)     # (kind, level) -> [(fanout, net)]
    merge_fanouts: dict = field(default_factory=dict)   # the same, gm and pm pins only
    stages: int = 0
    path: list = field(default_factory=list)
    largest: tuple = (0, "")                        # (fanout, net) over every net
    span: tuple = (0, "")                           # (bits, net), the longest
    total_span: int = 0
    merge_span: int = 0                             # over nets that feed a carry merge
    cells: dict = field(default_factory=dict)
    side: int = 0                                   # conditional-sum gates

    @property
    def merge_gates(self):
        return sum(self.merges.values())


def place(name, width):
    """(role, bit, level) from an instance name."""
    match = NAME.match(name)
    if not match or match["role"] not in ROLES:
        raise RecountError(f"instance {name} is not named ROLE_BIT_LEVEL with a role of {', '.join(ROLES)}")
    bit = int(match["bit"])
    if bit >= width:
        raise RecountError(f"instance {name} sits in bit {bit}, outside the adder's {width} bits")
    return match["role"], bit, int(match["level"])


def input_bit(net):
    match = re.match(r"[ab]\[(\d+)\]$", net)
    return int(match.group(1)) if match else None


# RECOUNT
def recount(netlist):
    """The structure of a parsed netlist, from its instances and names only."""
    try:
        width = check_ports(netlist)
    except SimulationError as error:
        raise RecountError(str(error))
    structure = Structure(netlist.module, width)
    places = {instance.name: place(instance.name, width) for instance in netlist.instances}
    drivers = netlist.drivers()
    loads = netlist.loads()
    ports = set(netlist.bits("output"))

    # carry merges per level
    for role, bit, level in places.values():
        if role in ("gm", "pm"):
            structure.merges[(role, level)] = structure.merges.get((role, level), 0) + 1

    # fanout: input pins on the net, an output port counting as one
    for net, driver in drivers.items():
        fanout = len(loads.get(net, [])) + (net in ports)
        role, _, level = places[driver.name]
        if role in KINDS:
            structure.fanouts.setdefault((KINDS[role], level), []).append((fanout, net))
            merges = sum(1 for load, _ in loads.get(net, []) if places[load.name][0] in ("gm", "pm"))
            structure.merge_fanouts.setdefault((KINDS[role], level), []).append((merges, net))
        structure.largest = max(structure.largest, (fanout, net), key=lambda item: item[0])

    # wire span in bits
    for net in sorted(set(drivers) | set(loads)):
        bits = [places[load.name][1] for load, _ in loads.get(net, [])]
        bits.append(places[drivers[net].name][1] if net in drivers else input_bit(net))
        bits = [bit for bit in bits if bit is not None]
        span = max(bits) - min(bits)
        structure.total_span += span
        if any(places[load.name][0] in ("gm", "pm") for load, _ in loads.get(net, [])):
            structure.merge_span += span
        structure.span = max(structure.span, (span, net), key=lambda item: item[0])

    # longest chain of gates from an input bit
    try:
        ordered = order(netlist)
    except SimulationError as error:
        raise RecountError(str(error))
    depth = {net: (0, None) for net in netlist.bits("input")}
    for instance in ordered:
        cell = CELLS[instance.cell]
        sources = [instance.pins[pin] for pin in cell.inputs if instance.pins[pin] not in CONSTANTS]
        best = max(sources, key=lambda net: depth[net][0], default=None)
        depth[instance.pins[cell.output]] = (1 + (depth[best][0] if best else 0), (instance.name, best))
    end = max(netlist.bits("output"), key=lambda net: depth[net][0])
    structure.stages = depth[end][0]
    structure.path = [end]
    net = end
    while depth[net][1] is not None:
        name, net = depth[net][1]
        structure.path.insert(0, name)
        if net is None:
            break
    if net is not None:
        structure.path.insert(0, net)

    structure.cells = dict(sorted(Counter(instance.cell for instance in netlist.instances).items()))
    structure.side = sum(1 for role, _, _ in places.values() if role == "cs")
    return structure


def distribution(entries):
    counts = Counter(fanout for fanout, _ in entries)
    return " ".join(f"{count}x{fanout}" for fanout, count in sorted(counts.items()))


def rows(structure):
    width, design = structure.width, structure.design
    levels = max([width.bit_length() - 1] + [level for _, level in structure.merges])
    table = [("stages", structure.stages, " ".join(structure.path))]
    for role in ("gm", "pm"):
        for level in range(1, levels + 1):
            table.append((f"{role} level {level}", structure.merges.get((role, level), 0), ""))
        table.append((f"{role} total", sum(n for (r, _), n in structure.merges.items() if r == role), ""))
    table.append(("carry-merge gates", structure.merge_gates, "gm + pm"))
    for label, fanouts in (("fanout", structure.fanouts), ("merge fanout", structure.merge_fanouts)):
        for kind in ("generate", "propagate"):
            for level in range(0, levels + 1):
                entries = fanouts.get((kind, level), [])
                largest = max(entries, default=(0, ""), key=lambda item: item[0])
                detail = f"{distribution(entries)} (count x fanout); largest {largest[1]}" if entries else "none"
                table.append((f"{kind} {label} level {level}", largest[0], detail))
    table.append(("largest fanout", structure.largest[0], structure.largest[1]))
    table.append(("longest wire span (bits)", structure.span[0], structure.span[1]))
    table.append(("total wire span (bits)", structure.total_span, "every net"))
    table.append(("carry-merge wire span (bits)", structure.merge_span, "nets feeding gm or pm"))
    table.append(("side path gates", structure.side, "cs"))
    for cell, count in structure.cells.items():
        table.append((f"cells {cell}", count, ""))
    table.append(("cells total", sum(structure.cells.values()), ""))
    return [{"width": width, "design": design, "figure": figure, "value": value, "detail": detail}
            for figure, value, detail in table]


def savings(baseline, other):
    """The other design's saving against the baseline in percent: carry-merge gates and wiring."""
    def saving(old, new):
        return round(100.0 * (1 - new / old), 1) if old else 0.0
    against = f"against {baseline.design}"
    return [{"width": other.width, "design": other.design, "figure": figure, "value": value, "detail": detail}
            for figure, value, detail in (
                ("carry-merge gate saving (%)", saving(baseline.merge_gates, other.merge_gates),
                 f"{other.merge_gates} against {baseline.merge_gates}, {against}"),
                ("carry-merge wire span saving (%)", saving(baseline.merge_span, other.merge_span),
                 f"{other.merge_span} against {baseline.merge_span} bits, {against}"),
                ("total wire span saving (%)", saving(baseline.total_span, other.total_span),
                 f"{other.total_span} against {baseline.total_span} bits, {against}"))]


# FILES
def read(path):
    path = Path(path)
    try:
        source = path.read_text()
    except OSError as error:
        raise RecountError(f"netlist {path} cannot be read: {error.strerror or error}")
    try:
        return parse(source, str(path))
    except VerilogError as error:
        raise RecountError(str(error))


def table(width, build="build"):
    """Recount build/adders/W/{kogge_stone,sparse_tree}.v, write structure.csv beside them and
    return its rows."""
    check_width(width)
    folder = Path(build) / "adders" / str(width)
    structures = {}
    for design in DESIGNS:
        structure = recount(read(folder / f"{design}.v"))
        if structure.width != width or structure.design != design:
            raise RecountError(f"{folder / f'{design}.v'} holds {structure.design} at {structure.width} bits, "
                               f"not {design} at {width}")
        structures[design] = structure
    result = []
    for design in DESIGNS:
        result.extend(rows(structures[design]))
    result.extend(savings(structures["kogge_stone"], structures["sparse_tree"]))
    stream = io.StringIO()
    writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(result)
    write_whole(folder / "structure.csv", stream.getvalue())
    return result
