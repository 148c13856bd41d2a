import itertools
from dataclasses import dataclass

import numpy as np

from ..cells import CELLS, evaluate, parse_function
from .verilog import CONSTANTS

SEED = 14


class SimulationError(ValueError):
    pass


@dataclass
class Check:
    vectors: int
    mismatches: int
    first: tuple | None       # (a, b, netlist's {co, s}, a + b) of the first mismatch

    @property
    def passed(self):
        return self.vectors > 0 and self.mismatches == 0


# TRUTH TABLES
# Each cell's table comes from its Liberty function in the cell table. The row index is the sum
# of input k's value times 2^k, inputs in the cell's order.
def table(cell_name):
    cell = CELLS[cell_name]
    tree = parse_function(cell.function)
    rows = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        assignment = dict(zip(reversed(cell.inputs), values))
        rows.append(evaluate(tree, assignment))
    return np.array(rows, dtype=bool)


TABLES = {name: table(name) for name in CELLS}


# LEVELS
def order(netlist):
    """Instances so that each follows the drivers of its inputs. A loop is an error naming the
    instances on it."""
    output = {instance.name: instance.pins[CELLS[instance.cell].output] for instance in netlist.instances}
    driver = {net: name for name, net in output.items()}
    waiting = {}
    users = {}
    for instance in netlist.instances:
        sources = {driver[net] for pin, net in instance.pins.items()
                   if pin in CELLS[instance.cell].inputs and net in driver}
        waiting[instance.name] = len(sources)
        for source in sources:
            users.setdefault(source, []).append(instance.name)
    by_name = {instance.name: instance for instance in netlist.instances}
    ready = [name for name, count in waiting.items() if count == 0]
    ordered = []
    while ready:
        name = ready.pop()
        ordered.append(by_name[name])
        for user in users.get(name, []):
            waiting[user] -= 1
            if waiting[user] == 0:
                ready.append(user)
    if len(ordered) != len(netlist.instances):
        stuck = sorted(name for name, count in waiting.items() if count > 0)
        raise SimulationError(f"netlist {netlist.module} has a combinational loop through "
                              f"{', '.join(stuck[:8])}{' ...' if len(stuck) > 8 else ''}")
    return ordered


# EVALUATION
def bits(values, width):
    """Python integers as a (vectors, width) array of bools, bit 0 first."""
    if width < 63:
        values = np.asarray(values, dtype=np.int64)
        return ((values[:, None] >> np.arange(width)) & 1).astype(bool)
    return np.array([[(value >> bit) & 1 for bit in range(width)] for value in values], dtype=bool)


def outputs(netlist, a, b):
    """{co, s} of the netlist for each pair of operands, as Python integers."""
    width = check_ports(netlist)
    a_bits, b_bits = bits(a, width), bits(b, width)
    count = len(a_bits)
    low, high = CONSTANTS
    nets = {low: np.zeros(count, dtype=bool), high: np.ones(count, dtype=bool)}
    for bit in range(width):
        nets[f"a[{bit}]"] = a_bits[:, bit]
        nets[f"b[{bit}]"] = b_bits[:, bit]
    for instance in order(netlist):
        cell = CELLS[instance.cell]
        index = np.zeros(count, dtype=np.int64)
        for position, pin in enumerate(cell.inputs):
            index |= nets[instance.pins[pin]].astype(np.int64) << position
        nets[instance.pins[cell.output]] = TABLES[instance.cell][index]
    result = np.zeros(count, dtype=object)
    for bit in range(width):
        result += nets[f"s[{bit}]"].astype(object) << bit
    result += nets["co"].astype(object) << width
    return [int(value) for value in result]


def check_ports(netlist):
    expected = {"a": ("input", None), "b": ("input", None), "s": ("output", None), "co": ("output", None)}
    if list(netlist.ports) != list(expected):
        raise SimulationError(f"netlist {netlist.module} has ports {', '.join(netlist.ports)}, "
                              "not a, b, s, co")
    width = netlist.ports["a"][1]
    if not width or netlist.ports["b"][1] != width or netlist.ports["s"][1] != width \
            or netlist.ports["co"][1] is not None:
        raise SimulationError(f"netlist {netlist.module}: ports a, b, s are not of one width with co a single bit")
    return width


# CHECKS
def compare(netlist, a, b):
    got = outputs(netlist, a, b)
    mismatches = 0
    first = None
    for x, y, value in zip(a, b, got):
        if value != x + y:
            mismatches += 1
            if first is None:
                first = (x, y, value, x + y)
    return Check(len(got), mismatches, first)


def random_check(netlist, width, vectors=1000, seed=SEED):
    """Random operand pairs against Python's a + b."""
    if check_ports(netlist) != width:
        raise SimulationError(f"netlist {netlist.module} is {check_ports(netlist)} bits wide, not {width}")
    if vectors < 1:
        raise SimulationError(f"{vectors} vectors: a check needs at least one")
    generator = np.random.default_rng(seed)
    words = generator.integers(0, 1 << 16, size=(2, vectors, (width + 15) // 16), dtype=np.int64)
    a, b = ([sum(int(word) << (16 * k) for k, word in enumerate(row)) & ((1 << width) - 1) for row in half]
            for half in words)
    return compare(netlist, a, b)


def exhaustive_check(netlist):
    """Every operand pair of an 8-bit netlist (2^16)."""
    width = check_ports(netlist)
    if width != 8:
        raise SimulationError(f"netlist {netlist.module} is {width} bits wide: the exhaustive check takes 8")
    pairs = list(itertools.product(range(256), repeat=2))
    return compare(netlist, [a for a, _ in pairs], [b for _, b in pairs])
