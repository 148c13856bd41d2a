import re
from dataclasses import dataclass, field

from ..cells import CELLS

CONSTANTS = ("1'b0", "1'b1")


class VerilogError(ValueError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict            # pin -> net, in the order written
    line: int = 0


@dataclass
class Netlist:
    module: str
    ports: dict           # name -> (direction, width); width None for a scalar
    wires: list
    instances: list = field(default_factory=list)
    header: str = ""

    def width(self, port):
        return self.ports[port][1]

    def bits(self, direction):
        """Every bit net of the ports of one direction, in port order."""
        nets = []
        for name, (kind, width) in self.ports.items():
            if kind == direction:
                nets.extend([name] if width is None else [f"{name}[{bit}]" for bit in range(width)])
        return nets

    def drivers(self):
        """net -> instance whose output drives it."""
        return {instance.pins[CELLS[instance.cell].output]: instance for instance in self.instances}

    def loads(self):
        """net -> [(instance, pin)] of the input pins on it, constants left out."""
        loads = {}
        for instance in self.instances:
            for pin in CELLS[instance.cell].inputs:
                net = instance.pins[pin]
                if net not in CONSTANTS:
                    loads.setdefault(net, []).append((instance, pin))
        return loads


# WRITING
def text(netlist):
    lines = []
    if netlist.header:
        lines.append(f"// {netlist.header}")
    lines.append(f"module {netlist.module} ({', '.join(netlist.ports)});")
    declared = []
    for name, (direction, width) in netlist.ports.items():
        span = "" if width is None else f"[{width - 1}:0] "
        if declared and declared[-1][0] == (direction, span):
            declared[-1][1].append(name)
        else:
            declared.append(((direction, span), [name]))
    for (direction, span), names in declared:
        lines.append(f"  {direction} {span}{', '.join(names)};")
    for wire in netlist.wires:
        lines.append(f"  wire {wire};")
    for instance in netlist.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# READING
NAME = r"[A-Za-z_][A-Za-z0-9_]*"
MODULE = re.compile(rf"module\s+({NAME})\s*\(\s*({NAME}(?:\s*,\s*{NAME})*)\s*\)\s*;$")
DECLARATION = re.compile(rf"(input|output|wire)\s+(?:\[\s*(\d+)\s*:\s*0\s*\]\s*)?({NAME}(?:\s*,\s*{NAME})*)\s*;$")
INSTANCE = re.compile(rf"({NAME})\s+({NAME})\s*\((.*)\)\s*;$")
CONNECTION = re.compile(rf"\s*\.({NAME})\s*\(\s*({NAME}(?:\[\d+\])?|1'b[01])\s*\)\s*$")


def parse(source, name="netlist"):
    """The netlist of the contract's structural Verilog. Every line must be a comment, a module,
    port or wire declaration, an instance of one of the seven cells or endmodule."""
    module = None
    ports = {}
    order = []
    wires = []
    instances = []
    header = ""
    ended = False
    for number, raw in enumerate(source.splitlines(), 1):
        line = raw.strip()
        where = f"{name} line {number}"
        if not line:
            continue
        if line.startswith("//"):
            if number == 1:
                header = line[2:].strip()
            continue
        if ended:
            raise VerilogError(f"{where}: '{line}' after endmodule")
        if module is None:
            match = MODULE.match(line)
            if not match:
                raise VerilogError(f"{where}: expected 'module NAME (PORTS);', read '{line}'")
            module = match.group(1)
            order = [port.strip() for port in match.group(2).split(",")]
            continue
        if line == "endmodule":
            ended = True
            continue
        match = DECLARATION.match(line)
        if match:
            kind, top, names = match.groups()
            width = None if top is None else int(top) + 1
            for item in (part.strip() for part in names.split(",")):
                if item in ports or item in wires:
                    raise VerilogError(f"{where}: '{item}' declared twice")
                if kind == "wire":
                    if width is not None:
                        raise VerilogError(f"{where}: wire '{item}' is a vector; the contract's wires are single bits")
                    wires.append(item)
                else:
                    if item not in order:
                        raise VerilogError(f"{where}: port '{item}' is not in the module's port list")
                    ports[item] = (kind, width)
            continue
        match = INSTANCE.match(line)
        if match:
            instances.append(_instance(match, number, where))
            continue
        raise VerilogError(f"{where}: cannot read '{line}'")

    if module is None:
        raise VerilogError(f"{name}: no module")
    if not ended:
        raise VerilogError(f"{name}: no endmodule")
    missing = [port for port in order if port not in ports]
    if missing:
        raise VerilogError(f"{name}: port {', '.join(missing)} has no input or output declaration")
    netlist = Netlist(module, {port: ports[port] for port in order}, wires, instances, header)
    _check_nets(netlist, name)
    return netlist


def _instance(match, number, where):
    cell_name, instance_name, body = match.groups()
    if cell_name not in CELLS:
        raise VerilogError(f"{where}: unknown cell '{cell_name}' (instance {instance_name}); "
                           f"the netlist takes {', '.join(CELLS)}")
    cell = CELLS[cell_name]
    pins = {}
    for part in body.split(","):
        connection = CONNECTION.match(part)
        if not connection:
            raise VerilogError(f"{where}: cannot read the connection '{part.strip()}' of {instance_name}")
        pin, net = connection.groups()
        if pin not in cell.inputs and pin != cell.output:
            raise VerilogError(f"{where}: {cell_name} has no pin {pin} (instance {instance_name})")
        if pin in pins:
            raise VerilogError(f"{where}: pin {pin} of {instance_name} connected twice")
        pins[pin] = net
    for pin in (*cell.inputs, cell.output):
        if pin not in pins:
            raise VerilogError(f"{where}: pin {pin} of {instance_name} ({cell_name}) is not connected")
    if pins[cell.output] in CONSTANTS:
        raise VerilogError(f"{where}: output {cell.output} of {instance_name} is tied to {pins[cell.output]}")
    return Instance(cell_name, instance_name, pins, number)


def _check_nets(netlist, name):
    """Every net named is declared, and every net read has one driver: an input port bit or
    one cell output."""
    known = set(netlist.wires)
    for port, (direction, width) in netlist.ports.items():
        known.update([port] if width is None else [f"{port}[{bit}]" for bit in range(width)])

    seen = set()
    for instance in netlist.instances:
        if instance.name in seen:
            raise VerilogError(f"{name} line {instance.line}: instance name {instance.name} used twice")
        seen.add(instance.name)
        for pin, net in instance.pins.items():
            if net not in CONSTANTS and net not in known:
                raise VerilogError(f"{name} line {instance.line}: net '{net}' on {instance.name}.{pin} "
                                   "is not declared")

    drivers = {net: "input port" for net in netlist.bits("input")}
    for instance in netlist.instances:
        net = instance.pins[CELLS[instance.cell].output]
        if net in drivers:
            raise VerilogError(f"{name}: net {net} has two drivers, {drivers[net]} and {instance.name} "
                               f"(line {instance.line})")
        drivers[net] = instance.name

    read = set(netlist.loads()) | set(netlist.bits("output"))
    undriven = sorted(read - set(drivers))
    if undriven:
        raise VerilogError(f"{name}: net {', '.join(undriven)} has no driver")
