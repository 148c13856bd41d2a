import math
import re
from dataclasses import dataclass
from importlib.metadata import version
from pathlib import Path

from ..cells import CELLS
from ..files import write_whole
from ..kit import KitError, lef_sizes
from .netlist import NAME

# WIRE MODEL (architecture section 8, "Wire model")
# One cell row a bit, the bit pitch the core site's row height. A net that spans k bits (lowest to
# highest bit of its driver and sinks) is k pitches of vertical Metal2, the trunk, plus one cell
# width of horizontal Metal3, the stub, at the driver. R and C per um are the tech LEF's at minimum
# width. Lengths in um, R in ohm, C in fF.
#
#   driver pin --stub pi-- NET:j --trunk pi-- ... --trunk pi-- NET:n
#
# - Trunk: equal pi segments from the lowest bit up, one under 4 bits and four from 4 bits, nodes
#   NET:1, NET:2 ... The segment count is the trunk's, the stub being a pi of its own.
# - Stub: from the driver pin to the trunk node nearest the driver's bit, the lower on a tie. An
#   input port has no cell, so its stub takes the width of the widest cell it drives.
# - One row (k = 0): no trunk, and the stub still runs from the driver pin to NET:1.
# - Taps: each sink on the trunk node nearest its own bit, the one farther from the driver on a
#   tie. Taps are ideal (no via or Metal1 resistance). SPEF writes them as 0 ohm resistors so that
#   every pin lies on the RC tree, and a SPICE deck joins the pin to its node instead.
# - Tied constants (1'b0, 1'b1) and a net that nothing reads get no wire.
METAL2, METAL3 = "Metal2", "Metal3"
DIRECTIONS = {METAL2: "VERTICAL", METAL3: "HORIZONTAL"}
LONG = 4                 # bits from which a trunk has four segments
PORT = re.compile(r"(?P<name>[abs])\[(?P<bit>\d+)\]$")
CARRY_OUT = "co"
PLAIN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\[\d+\])?$")


class WireError(ValueError):
    pass


# TECHNOLOGY
@dataclass(frozen=True)
class Layer:
    name: str
    direction: str
    width: float             # um, the minimum
    rpersq: float            # ohm per square
    cpersqdist: float        # pF per um2
    edgecapacitance: float   # pF per um of each edge

    @property
    def resistance(self):
        """Ohm per um at minimum width."""
        return self.rpersq / self.width

    @property
    def capacitance(self):
        """fF per um at minimum width: area plus both edges."""
        return (self.cpersqdist * self.width + 2 * self.edgecapacitance) * 1000.0


@dataclass(frozen=True)
class Technology:
    tech_lef: Path
    stdcell_lef: Path
    metal2: Layer
    metal3: Layer
    row_height: float        # um, the bit pitch
    cell_widths: dict        # cell -> um, from the stdcell LEF SIZE

    def cell_width(self, cell):
        if cell not in self.cell_widths:
            raise WireError(f"{self.stdcell_lef}: no MACRO {cell} with a SIZE")
        return self.cell_widths[cell]


def technology(kit):
    """The wire figures of the kit: its tech LEF lies beside the stdcell LEF."""
    return read_technology(Path(kit.lef).parent / "sg13g2_tech.lef", kit.lef)


def read_technology(tech_lef, stdcell_lef):
    tech_lef, stdcell_lef = Path(tech_lef), Path(stdcell_lef)
    tech_words = _words(tech_lef)
    metal2 = _layer(tech_lef, tech_words, METAL2)
    metal3 = _layer(tech_lef, tech_words, METAL3)
    stdcell_words = _words(stdcell_lef)
    try:
        widths = {cell: size[0] for cell, size in lef_sizes(stdcell_lef).items()}
    except KitError as error:
        raise WireError(str(error))
    return Technology(tech_lef, stdcell_lef, metal2, metal3, _row_height(stdcell_lef, stdcell_words), widths)


def _words(path):
    """(line, word) of a LEF file, comments dropped and each ';' a word of its own."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise WireError(f"LEF missing: {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise WireError(f"{path}: cannot be read ({error})")
    words = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0]
        words.extend((number, word) for word in re.findall(r";|[^\s;]+", line))
    return words


def _blocks(path, words, keyword, name=None):
    """The statements of each 'KEYWORD NAME ... END NAME' block (a header without ';'), as
    (name, [(line, [words])])."""
    blocks = []
    index = 0
    while index < len(words) - 2:
        line, word = words[index]
        following = words[index + 1][1]
        if word == keyword and (name is None or following == name) and words[index + 2][1] != ";":
            block, statements, statement = following, [], []
            index += 2
            while index < len(words) - 1 and not (words[index][1] == "END" and words[index + 1][1] == block):
                number, word = words[index]
                if word == ";":
                    if statement:
                        statements.append((statement[0][0], [item for _, item in statement]))
                    statement = []
                else:
                    statement.append((number, word))
                index += 1
            if index >= len(words) - 1:
                raise WireError(f"{path}:{line}: {keyword} {block} has no END {block}")
            if statement:
                raise WireError(f"{path}:{statement[0][0]}: statement without ';' in {keyword} {block}")
            blocks.append((block, statements))
        index += 1
    return blocks


def _figure(path, where, statements, keywords):
    """The one number of the statement that begins with keywords."""
    found = [(line, words) for line, words in statements if words[:len(keywords)] == list(keywords)]
    label = " ".join(keywords)
    if not found:
        raise WireError(f"{path}: {where} has no {label}")
    if len(found) > 1:
        raise WireError(f"{path}:{found[1][0]}: {where} states {label} twice")
    line, words = found[0]
    if len(words) != len(keywords) + 1:
        raise WireError(f"{path}:{line}: {where} {label} is not '{label} NUMBER ;': '{' '.join(words)} ;'")
    try:
        value = float(words[-1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise WireError(f"{path}:{line}: {where} {label} '{words[-1]}' is not a positive number")
    return value


def _layer(path, words, name):
    blocks = _blocks(path, words, "LAYER", name)
    if not blocks:
        raise WireError(f"{path}: no LAYER {name}")
    if len(blocks) > 1:
        raise WireError(f"{path}: LAYER {name} stated {len(blocks)} times")
    statements = blocks[0][1]
    where = f"LAYER {name}"
    found = [(line, words) for line, words in statements if words[0] == "DIRECTION"]
    if len(found) != 1 or len(found[0][1]) != 2:
        raise WireError(f"{path}: {where} needs one 'DIRECTION VERTICAL|HORIZONTAL ;'")
    direction = found[0][1][1]
    if direction != DIRECTIONS[name]:
        raise WireError(f"{path}:{found[0][0]}: {where} is {direction}, the wire model takes "
                        f"{DIRECTIONS[name]} (architecture section 8)")
    return Layer(
        name=name,
        direction=direction,
        width=_figure(path, where, statements, ("WIDTH",)),
        rpersq=_figure(path, where, statements, ("RESISTANCE", "RPERSQ")),
        cpersqdist=_figure(path, where, statements, ("CAPACITANCE", "CPERSQDIST")),
        edgecapacitance=_figure(path, where, statements, ("EDGECAPACITANCE",)),
    )


def _row_height(path, words):
    """The height of the core site, the one site with CLASS CORE."""
    heights = {}
    for name, statements in _blocks(path, words, "SITE"):
        if ["CLASS", "CORE"] not in [words for _, words in statements]:
            continue
        sizes = [(line, words) for line, words in statements if words[0] == "SIZE"]
        if len(sizes) != 1:
            raise WireError(f"{path}: SITE {name} needs one SIZE")
        line, size = sizes[0]
        try:
            if len(size) != 4 or size[2] != "BY":
                raise ValueError
            height = float(size[3])
        except ValueError:
            height = math.nan
        if not math.isfinite(height) or height <= 0:
            raise WireError(f"{path}:{line}: SITE {name} SIZE is not 'SIZE W BY H ;' with H positive: "
                            f"'{' '.join(size)} ;'")
        heights[name] = height
    if len(heights) != 1:
        raise WireError(f"{path}: {len(heights)} SITEs of CLASS CORE ({', '.join(heights) or 'none'}), "
                        f"one expected for the row height")
    return next(iter(heights.values()))


# THE MODEL
@dataclass(frozen=True)
class Wire:
    """One net's RC tree. Nodes are SPEF names: a port (a[3]), a cell pin (gn_3_0:Y) or an
    internal node (NET:1). Resistance in ohm, capacitance in fF, lengths in um."""
    net: str
    driver: str
    sinks: tuple
    driver_bit: int
    low: int
    high: int
    stub: float              # Metal3
    trunk: float             # Metal2
    segments: int            # pi segments of the trunk
    capacitors: tuple        # (node, fF) to ground
    resistors: tuple         # (node, node, ohm), stub first, then the trunk from the lowest bit
    taps: tuple              # (sink, node), ideal

    @property
    def span(self):
        return self.high - self.low

    @property
    def resistance(self):
        return sum(value for _, _, value in self.resistors)

    @property
    def capacitance(self):
        return sum(value for _, value in self.capacitors)

    @property
    def nodes(self):
        return tuple(dict.fromkeys([self.driver] + [node for node, _ in self.capacitors]))


def port_bit(port, width):
    match = PORT.match(port)
    if match:
        bit = int(match["bit"])
    elif port == CARRY_OUT:
        bit = width - 1
    else:
        raise WireError(f"port {port} has no bit: the wire model places a[i], b[i], s[i] at bit i "
                        f"and {CARRY_OUT} at bit W-1")
    if not 0 <= bit < width:
        raise WireError(f"port {port} lies outside bits 0 to {width - 1}")
    return bit


def instance_bit(instance, width):
    match = NAME.match(instance.name)
    if match is None:
        raise WireError(f"instance {instance.name} is not named ROLE_BIT_LEVEL: its bit is unknown")
    bit = int(match["bit"])
    if not 0 <= bit < width:
        raise WireError(f"instance {instance.name} lies outside bits 0 to {width - 1}")
    return bit


def model(netlist, technology, width):
    """net -> Wire for every net that has a driver and a sink, inputs first, then the cell outputs
    in netlist order."""
    if width < 1:
        raise WireError(f"width {width} is not a positive number of bits")
    drivers = netlist.drivers()
    loads = netlist.loads()
    outputs = set(netlist.bits("output"))
    nets = netlist.bits("input")
    nets += [instance.pins[CELLS[instance.cell].output] for instance in netlist.instances]
    wires = {}
    for net in nets:
        if not PLAIN.match(net):
            raise WireError(f"net {net} is not a plain name or bus bit, and the SPEF writer escapes none")
        sinks = [(f"{instance.name}:{pin}", instance_bit(instance, width), instance.cell)
                 for instance, pin in loads.get(net, [])]
        if net in outputs:
            sinks.append((net, port_bit(net, width), None))
        if not sinks:
            continue
        if net in drivers:
            instance = drivers[net]
            driver = f"{instance.name}:{CELLS[instance.cell].output}"
            driver_bit = instance_bit(instance, width)
            stub = technology.cell_width(instance.cell)
        else:
            cells = [cell for _, _, cell in sinks if cell]
            if not cells:
                raise WireError(f"net {net} joins two ports and no cell: no width for its Metal3")
            driver, driver_bit = net, port_bit(net, width)
            stub = max(technology.cell_width(cell) for cell in cells)
        wires[net] = _wire(net, driver, driver_bit, sinks, stub, technology)
    return wires


def _wire(net, driver, driver_bit, sinks, stub, technology):
    bits = [driver_bit] + [bit for _, bit, _ in sinks]
    low, high = min(bits), max(bits)
    span = high - low
    segments = 0 if span == 0 else 1 if span < LONG else 4
    trunk = span * technology.row_height

    # Trunk nodes
    positions = [low + index * span / segments for index in range(segments + 1)] if segments else [low]
    names = [f"{net}:{index + 1}" for index in range(len(positions))]
    caps = {driver: 0.0}
    caps.update({name: 0.0 for name in names})
    resistors = []

    def nearest(bit, farther):
        """The trunk node nearest bit. A tie goes to the node farther from the driver, or else to
        the lower one."""
        return min(range(len(positions)),
                   key=lambda index: (abs(positions[index] - bit),
                                      -abs(positions[index] - driver_bit) if farther else index))

    # Stub pi
    metal3 = technology.metal3
    landing = names[nearest(driver_bit, farther=False)]
    resistors.append((driver, landing, metal3.resistance * stub))
    caps[driver] += metal3.capacitance * stub / 2
    caps[landing] += metal3.capacitance * stub / 2

    # Trunk pi segments
    metal2 = technology.metal2
    if segments:
        length = trunk / segments
        for near, far in zip(names, names[1:]):
            resistors.append((near, far, metal2.resistance * length))
            caps[near] += metal2.capacitance * length / 2
            caps[far] += metal2.capacitance * length / 2

    # Taps
    taps = tuple((sink, names[nearest(bit, farther=True)]) for sink, bit, _ in sinks)
    return Wire(net=net, driver=driver, sinks=tuple(sink for sink, _, _ in sinks), driver_bit=driver_bit,
                low=low, high=high, stub=stub, trunk=trunk, segments=segments,
                capacitors=tuple(caps.items()), resistors=tuple(resistors), taps=taps)


# SPEF (IEEE 1481)
def _number(value):
    return f"{value:.6f}".rstrip("0").rstrip(".") if value else "0"


def spef(netlist, model, design, made_by=None):
    """The SPEF text: units ns, fF, ohm, no name map, node-to-ground capacitance only. The total
    of each *D_NET is its wire capacitance, the pins' being the libraries'."""
    source = f"`{made_by}`" if made_by else "egcarry.adders.wires"
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE ""',
        '*VENDOR "egcarry"',
        '*PROGRAM "egcarry.adders.wires"',
        f'*VERSION "{version("egcarry")}"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        f"// Generated by {source}: the wire model of architecture section 8, one cell row a bit, "
        f"Metal2 along the bits, one cell width of Metal3 at the driver, ideal taps as 0 ohm.",
        "",
        "*PORTS",
    ]
    directions = {"input": "I", "output": "O"}
    for kind in ("input", "output"):
        lines += [f"{port} {directions[kind]}" for port in netlist.bits(kind)]
    for wire in model.values():
        lines += ["", f"*D_NET {wire.net} {_number(wire.capacitance)}", "*CONN"]
        lines.append(_connection(wire.driver, "I" if ":" not in wire.driver else "O"))
        lines += [_connection(sink, "O" if ":" not in sink else "I") for sink in wire.sinks]
        lines.append("*CAP")
        lines += [f"{index} {node} {_number(value)}"
                  for index, (node, value) in enumerate(wire.capacitors, 1)]
        lines.append("*RES")
        resistors = list(wire.resistors) + [(node, sink, 0.0) for sink, node in wire.taps]
        lines += [f"{index} {near} {far} {_number(value)}"
                  for index, (near, far, value) in enumerate(resistors, 1)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


def _connection(node, direction):
    return f"*I {node} {direction}" if ":" in node else f"*P {node} {direction}"


def write_spef(netlist, model, path, design, made_by=None):
    """Write the SPEF of the model to path and return the path."""
    return write_whole(path, spef(netlist, model, design, made_by))
