import csv
import io
import itertools
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path


from .. import paths
from ..cells import CELLS, CellError, arcs, evaluate, parse_function
from ..corners import CornerError, corner as corner_named
from ..files import write_whole
from ..kit import KitError
from ..liberty.writer import LibertyError, check_provenance
from ..spice.run import RunError, Stopped
from ..waveform import WaveformError
from . import sta
from .verilog import CONSTANTS, VerilogError, parse

# PATH REFERENCE (architecture section 8, "Path reference" and "LE estimate")
# The slowest path that OpenSTA wrote for a design at a corner, built again at transistor level
# from the view's cell netlists and the SPEF's wires, and timed by ngspice. STA's whole-path
# arrival must lie within PATH_BOUND of the deck's delay. The logical-effort estimate of the same
# path is set beside the deck's delay as a finding.
PATH_BOUND = paths.PATH_BOUND
STATE_LIMIT = 64          # decks of one path, one per combination of the stages' matching states
SPEF_TOTAL_MATCH = 1e-3   # a *D_NET total against the sum of its *CAP lines
EDGES = ("rise", "fall")
INVERSE = {"rise": "fall", "fall": "rise"}
INVERTER = "sg13g2_inv_1"


class DeckError(Exception):
    """The path could not be judged: the gate fails."""


class GateMiss(DeckError):
    """STA's whole-path arrival lies past PATH_BOUND of the deck's delay."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


def files_of(build, width, design, corner):
    folder = Path(build) / "adders" / str(width)
    return {"path": folder / f"{design}.{corner}.path.json", "verilog": folder / f"{design}.v",
            "spef": folder / f"{design}.spef"}


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# PATH OF OPENSTA
@dataclass(frozen=True)
class StaStage:
    instance: str
    cell: str
    input: str
    output: str
    input_net: str
    output_net: str
    input_edge: str
    edge: str
    input_arrival: float      # ns
    arrival: float
    delay: float
    input_slew: float
    slew: float
    arc_slew: float
    load: float               # pF
    when: tuple
    ties: dict
    as_is_slew: float         # the output pin's slew before the constant-disabled edges are disabled

    @property
    def tied_nor2(self):
        """An a21oi with an A input tied high, the netlist's NOR2."""
        return self.cell == "sg13g2_a21oi_1" and 1 in (self.ties.get("A1"), self.ties.get("A2"))


@dataclass(frozen=True)
class StaPath:
    design: str
    width: int
    corner: str
    view: str
    extrapolation: bool
    input_transition: dict    # edge -> ns
    output_load: float        # pF
    startpoint: str
    start_edge: str
    endpoint: str
    end_edge: str
    arrival: float            # ns
    as_is: float
    stages: tuple
    source: str = ""


# The fields of the walker's JSON that a deck reads. sta.read_path checks the whole record.
STAGE_FIELDS = ("instance", "cell", "input", "output", "input_net", "output_net", "input_edge", "edge",
                "input_arrival", "arrival", "delay", "input_slew", "slew", "arc_slew", "load", "as_is_slew")
PATH_FIELDS = ("design", "width", "corner", "view", "extrapolation", "output_load", "startpoint",
               "start_edge", "endpoint", "end_edge", "arrival", "as_is")


def _edge(value, what):
    if value not in EDGES:
        raise DeckError(f"{what} is {value!r}, not rise or fall")
    return value


def read_path(text, where="path"):
    """The walker's path JSON, checked by sta.read_path, as a StaPath."""
    try:
        data = sta.read_path(text, where)
    except sta.StaError as error:
        raise DeckError(str(error))
    stages = tuple(StaStage(**{key: entry[key] for key in STAGE_FIELDS}, when=tuple(entry["when"]),
                            ties=dict(entry["ties"])) for entry in data["stages"])
    return StaPath(**{key: data[key] for key in PATH_FIELDS}, input_transition=dict(data["input_transition"]),
                   stages=stages, source=where)


def load_path(file):
    try:
        text = Path(file).read_text()
    except OSError as error:
        raise DeckError(f"{file}: cannot be read ({error.strerror or error}): the STA walker "
                             "writes it in 'egcarry adders'")
    return read_path(text, str(file))


# SPEF (the contract's form)
@dataclass(frozen=True)
class WireNet:
    name: str
    total: float              # pF, the wire only
    pins: dict                # connection (INSTANCE:PIN or a port) -> direction
    caps: dict                # node -> pF
    resistors: tuple          # (node, node, ohm)


@dataclass(frozen=True)
class Spef:
    design: str
    ports: dict               # port bit -> direction
    nets: dict                # net -> WireNet

    def wire(self, net):
        """The net's wire capacitance (pF), 0 for a net without a *D_NET."""
        return self.nets[net].total if net in self.nets else 0.0


C_UNITS = {"FF": 1e-3, "PF": 1.0}
R_UNITS = {"OHM": 1.0, "KOHM": 1e3}
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
          "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
DIRECTIONS = ("I", "O", "B")


def _name(word):
    """A SPEF name with its escapes taken out."""
    return re.sub(r"\\(.)", r"\1", word)


def _value(word, where):
    try:
        number = float(word)
    except ValueError:
        raise DeckError(f"{where}: '{word}' is not a number")
    if not math.isfinite(number) or number < 0:
        raise DeckError(f"{where}: {word} is not a finite figure of 0 or more")
    return number


def read_spef(text, where="spef"):
    """Ports and wires of the contract's SPEF: header with units, *PORTS, and *D_NET blocks of
    *CONN, node-to-ground *CAP and *RES. A name map, a coupling capacitor, a line outside these
    or a total that differs from its *CAP lines fails."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//", 1)[0].strip()
        if line:
            lines.append((number, line.split()))
    if not lines or lines[0][1][0] != "*SPEF":
        raise DeckError(f"{where}: the first line is not *SPEF")
    header, ports, nets = {}, {}, {}
    section, net = "header", None
    c_unit = r_unit = None
    for number, words in lines:
        at = f"{where} line {number}"
        key = words[0]
        if key in HEADER and section == "header":
            if key in header:
                raise DeckError(f"{at}: {key} given twice")
            header[key] = words[1:]
            if key in ("*C_UNIT", "*R_UNIT"):
                units = C_UNITS if key == "*C_UNIT" else R_UNITS
                if len(words) != 3 or words[2].upper() not in units:
                    raise DeckError(f"{at}: {' '.join(words)}, unit not one of {', '.join(units)}")
                scale = _value(words[1], at) * units[words[2].upper()]
                if key == "*C_UNIT":
                    c_unit = scale
                else:
                    r_unit = scale
            continue
        if key == "*NAME_MAP":
            raise DeckError(f"{at}: a name map, which the contract's SPEF does not take")
        if key == "*PORTS" and section == "header":
            section = "ports"
            continue
        if key == "*D_NET":
            if section == "net":
                raise DeckError(f"{at}: *D_NET before the *END of {net['name']}")
            if len(words) != 3:
                raise DeckError(f"{at}: '{' '.join(words)}' is not *D_NET NET TOTAL")
            name = _name(words[1])
            if name in nets:
                raise DeckError(f"{at}: net {name} given twice")
            section, net = "net", {"name": name, "total": _value(words[2], at), "part": None,
                                   "pins": {}, "caps": {}, "resistors": []}
            continue
        if section == "ports":
            if len(words) < 2 or words[1] not in DIRECTIONS:
                raise DeckError(f"{at}: '{' '.join(words)}' is not a port and its direction")
            ports[_name(words[0])] = words[1]
            continue
        if section != "net":
            raise DeckError(f"{at}: cannot read '{' '.join(words)}' here")
        if key in ("*CONN", "*CAP", "*RES"):
            net["part"] = key
            continue
        if key == "*END":
            total = sum(net["caps"].values())
            if abs(total - net["total"]) > SPEF_TOTAL_MATCH * max(net["total"], 1e-3):
                raise DeckError(f"{at}: net {net['name']} totals {net['total']:g}, its *CAP lines "
                                     f"{total:g}")
            if c_unit is None or r_unit is None:
                raise DeckError(f"{where}: no *C_UNIT and *R_UNIT before the first net")
            nets[net["name"]] = WireNet(
                net["name"], net["total"] * c_unit, dict(net["pins"]),
                {node: value * c_unit for node, value in net["caps"].items()},
                tuple((a, b, value * r_unit) for a, b, value in net["resistors"]))
            section, net = "nets", None
            continue
        part = net["part"]
        if part == "*CONN" and key in ("*P", "*I"):
            if len(words) < 3 or words[2] not in DIRECTIONS:
                raise DeckError(f"{at}: '{' '.join(words)}' is not {key} NAME DIRECTION")
            pin = _name(words[1])
            if (key == "*I") != (":" in pin):
                raise DeckError(f"{at}: {key} {pin}: an *I names INSTANCE:PIN, a *P a port")
            net["pins"][pin] = words[2]
        elif part == "*CAP" and len(words) == 3:
            node = _name(words[1])
            net["caps"][node] = net["caps"].get(node, 0.0) + _value(words[2], at)
        elif part == "*CAP" and len(words) == 4:
            raise DeckError(f"{at}: a coupling capacitor, which the contract's SPEF does not take")
        elif part == "*RES" and len(words) == 4:
            net["resistors"].append((_name(words[1]), _name(words[2]), _value(words[3], at)))
        else:
            raise DeckError(f"{at}: cannot read '{' '.join(words)}' in {part or 'a net before *CONN'}")
    if net is not None:
        raise DeckError(f"{where}: net {net['name']} has no *END")
    for key in ("*C_UNIT", "*R_UNIT", "*DELIMITER"):
        if key not in header:
            raise DeckError(f"{where}: no {key}")
    if header["*DELIMITER"] != [":"]:
        raise DeckError(f"{where}: *DELIMITER {' '.join(header['*DELIMITER'])}, the contract's is ':'")
    design = " ".join(header.get("*DESIGN", [])).strip('"')
    return Spef(design, ports, nets)


def load_spef(file):
    try:
        text = Path(file).read_text()
    except OSError as error:
        raise DeckError(f"{file}: cannot be read ({error.strerror or error}): the wire model "
                             "writes it in 'egcarry adders'")
    return read_spef(text, str(file))


# PIN CAPACITANCE OF OUR LIBRARIES
def library_pins(folder, view, shape):
    """pins(cell, pin, kind) in pF from the per-cell libraries in the folder, each written from
    the view's runs with the driver shape given: kind rise or fall for rise_capacitance or
    fall_capacitance, None for capacitance."""
    cache = {}

    def pins(cell, pin, kind):
        path = Path(folder) / f"{cell}.lib"
        if cell not in cache:
            if not path.is_file():
                raise DeckError(f"{path} missing: run 'egcarry char' for {cell}")
            try:
                check_provenance(path, view, shape)
                cache[cell] = paths.read_library(path)
            except (LibertyError, paths.PathError) as error:
                raise DeckError(str(error))
        try:
            return paths.pin_value(cache[cell], path, cell, pin,
                                   "capacitance" if kind is None else f"{kind}_capacitance")
        except paths.PathError as error:
            raise DeckError(str(error))

    return pins


# STATES OF A STAGE
@dataclass(frozen=True)
class State:
    arc: object               # egcarry.cells.Arc
    side: dict                # every other input -> 0 or 1

    @property
    def label(self):
        free = [f"{pin}={self.side[pin]}" for pin in self.arc.free]
        return " ".join([self.arc.when or "always"] + free)


def _same_condition(cell, pin, when, arc):
    """Whether the when text and the arc's state hold for the same values of the other inputs."""
    others = [p for p in CELLS[cell].inputs if p != pin]
    try:
        tree = parse_function(when)
    except CellError as error:
        raise DeckError(f"when '{when}' of {cell} {pin} does not read: {error}")
    for values in itertools.product((0, 1), repeat=len(others)):
        assignment = dict(zip(others, values))
        held = all(assignment[p] == v for p, v in arc.state)
        try:
            if evaluate(tree, assignment) != held:
                return False
        except CellError as error:
            raise DeckError(f"when '{when}' of {cell} {pin}: {error}")
    return True


def states(stage):
    """Every state of the stage that its when list names, each free input at each value allowed
    by the ties: one deck each, the slowest kept (second review, case 2)."""
    what = f"stage {stage.instance} ({stage.cell} {stage.input})"
    if stage.cell not in CELLS:
        raise DeckError(f"{what}: unknown cell")
    found = []
    for when in stage.when:
        candidates = [arc for arc in arcs(stage.cell) if arc.pin == stage.input]
        if when == "":
            matched = [arc for arc in candidates if not arc.state]
        else:
            matched = [arc for arc in candidates if arc.state and _same_condition(stage.cell, stage.input,
                                                                                   when, arc)]
        if len(matched) != 1:
            raise DeckError(f"{what}: when '{when}' matches {len(matched)} of its arcs, one expected")
        arc = matched[0]
        sense = arc.sense == "negative_unate"
        if (INVERSE[stage.input_edge] if sense else stage.input_edge) != stage.edge:
            raise DeckError(f"{what}: a {stage.input_edge} input gives a {stage.edge} output, "
                                 f"against the arc's {arc.sense}")
        for side in arc.side_states():
            clash = [p for p, v in stage.ties.items() if p in side and side[p] != v]
            if any(p not in arc.free for p in clash):
                raise DeckError(f"{what}: when '{when}' needs {', '.join(clash)} at "
                                     f"{', '.join(str(side[p]) for p in clash)}, the netlist ties "
                                     f"{', '.join(str(stage.ties[p]) for p in clash)}")
            if not clash:
                found.append(State(arc, side))
    return found


def off_path_state(cell, pin, ties):
    """The first state that passes the pin with the instance's ties kept, its other inputs at a
    non-controlling value; None where the ties block the pin."""
    for arc in arcs(cell):
        if arc.pin != pin:
            continue
        for side in arc.side_states():
            if all(side[p] == v for p, v in ties.items() if p in side):
                return State(arc, side)
    return None


def output_edge(state, edge):
    return INVERSE[edge] if state.arc.sense == "negative_unate" else edge


# THE DESIGN AROUND THE PATH
def _ties(instance):
    return {pin: int(net[-1]) for pin, net in instance.pins.items() if net in CONSTANTS}


def check_stages(path, netlist):
    """Every stage is an instance of the netlist with the path's cell, pins, nets and ties."""
    instances = {instance.name: instance for instance in netlist.instances}
    for number, stage in enumerate(path.stages, 1):
        what = f"stage {number} ({stage.instance})"
        instance = instances.get(stage.instance)
        if instance is None:
            raise DeckError(f"{what} is missing from the netlist {netlist.module}")
        if instance.cell != stage.cell:
            raise DeckError(f"{what} is a {instance.cell} in the netlist, the path names {stage.cell}")
        if CELLS[stage.cell].output != stage.output or stage.input not in CELLS[stage.cell].inputs:
            raise DeckError(f"{what}: {stage.cell} has no arc {stage.input} to {stage.output}")
        for pin, net in ((stage.input, stage.input_net), (stage.output, stage.output_net)):
            if instance.pins[pin] != net:
                raise DeckError(f"{what}: pin {pin} is on {instance.pins[pin]} in the netlist, the "
                                     f"path puts it on {net}")
        if _ties(instance) != stage.ties:
            raise DeckError(f"{what}: the netlist ties {_ties(instance)}, the path {stage.ties}")
        doubled = [p for p in CELLS[stage.cell].inputs if p != stage.input and instance.pins[p] == stage.input_net]
        if doubled:
            raise DeckError(f"{what}: pin {', '.join(doubled)} sits on its input net too")
    return instances


def _output_ports(netlist):
    return set(netlist.bits("output"))


def net_load(netlist, spef, pins, net, kind, output_load):
    """The capacitance (pF) on a net as STA loads it: its pins of that kind, its wire and, at an
    output port, the output load."""
    total = sum(pins(instance.cell, pin, kind) for instance, pin in netlist.loads().get(net, []))
    total += spef.wire(net)
    return total + (output_load if net in _output_ports(netlist) else 0.0)


# DECK
class Nodes:
    """SPICE node names for the design's net and SPEF node names, unique and free of brackets."""

    def __init__(self):
        self.names = {}
        self.taken = {"vdd", "vss", "0", "temper_echo"}

    def __call__(self, key):
        if key not in self.names:
            base = re.sub(r"[^a-z0-9_]", "_", key.lower()).strip("_") or "n"
            name, count = base, 0
            while name in self.taken:
                count += 1
                name = f"{base}_{count}"
            self.taken.add(name)
            self.names[key] = name
        return self.names[key]


def _wire(net, spef, nodes, required, driver):
    """(connection -> node, element lines) of one net: the SPEF's pi-models with 0 ohm resistors
    merged, or one node where the net has no wire. Every connection the netlist puts on the net
    must be the SPEF's and reach the driver."""
    if net not in spef.nets:
        node = nodes(f"net {net}")
        return {pin: node for pin in required}, []
    wire = spef.nets[net]
    if set(wire.pins) != set(required):
        raise DeckError(f"SPEF net {net} connects {' '.join(sorted(wire.pins))}, the netlist "
                             f"{' '.join(sorted(required))}")

    # MERGED NODES
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for node in [*wire.pins, *wire.caps]:
        root(node)
    for a, b, ohm in wire.resistors:
        if ohm == 0:
            parent[root(a)] = root(b)
    name = {}
    for node in list(parent):
        top = root(node)
        if top not in name:
            name[top] = nodes(f"{net} {top}")

    # REACH
    links = {}
    for a, b, _ in wire.resistors:
        links.setdefault(root(a), set()).add(root(b))
        links.setdefault(root(b), set()).add(root(a))
    reached, frontier = {root(driver)}, [root(driver)]
    while frontier:
        for other in links.get(frontier.pop(), ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    cut = sorted(pin for pin in required if root(pin) not in reached)
    if cut:
        raise DeckError(f"SPEF net {net}: {' '.join(cut)} not joined to its driver {driver}")

    lines = []
    label = nodes(f"element {net}")
    for index, (a, b, ohm) in enumerate(wire.resistors, 1):
        if ohm > 0:
            lines.append(f"R{label}_{index} {name[root(a)]} {name[root(b)]} {ohm:.9g}")
    for index, (node, value) in enumerate(wire.caps.items(), 1):
        if value > 0:
            lines.append(f"C{label}_{index} {name[root(node)]} 0 {value * 1e-12:.9g}")
    return {pin: name[root(pin)] for pin in required}, lines


@dataclass
class Built:
    deck: object              # paths.EdgeDeck
    chosen: tuple             # State of each stage
    off_path: list            # (copy, instance, pin, net, output edge, load pF)


def build_deck(path, netlist, spef, pins, chosen, view, made_from=""):
    """The one-edge deck of the path with each stage in its chosen state."""
    instances = check_stages(path, netlist)
    loads = netlist.loads()
    outputs = _output_ports(netlist)
    nodes = Nodes()
    supply = {0: "VSS", 1: "VDD"}
    cells, elements, off_path = [], [], []
    on_path = [(path.startpoint, None, path.start_edge)] + [(s.output_net, s, s.edge) for s in path.stages]
    pin_node = {}

    # WIRES
    for index, (net, driver_stage, _) in enumerate(on_path):
        driver = path.startpoint if driver_stage is None else f"{driver_stage.instance}:{driver_stage.output}"
        if driver_stage is None and net not in netlist.bits("input"):
            raise DeckError(f"startpoint {net} is not an input port of {netlist.module}")
        required = [driver] + [f"{i.name}:{p}" for i, p in loads.get(net, [])]
        if net in outputs:
            required.append(net)
        if index + 1 < len(on_path):
            follower = path.stages[index]
            if (instances[follower.instance], follower.input) not in loads.get(net, []):
                raise DeckError(f"stage {follower.instance} is not on net {net} in the netlist")
        found, lines = _wire(net, spef, nodes, required, driver)
        pin_node.update({(net, pin): node for pin, node in found.items()})
        elements += lines

    # ON-PATH CELLS
    for stage, state in zip(path.stages, chosen):
        wired = {pin: supply[value] for pin, value in state.side.items()}
        wired[stage.input] = pin_node[(stage.input_net, f"{stage.instance}:{stage.input}")]
        wired[stage.output] = pin_node[(stage.output_net, f"{stage.instance}:{stage.output}")]
        cells.append((stage.instance, stage.cell, {**wired, "VDD": "VDD", "VSS": "VSS"}))

    # OFF-PATH CELLS
    # Every other pin on an on-path net gets a copy of its cell, other inputs non-controlling, its
    # output into a capacitor of its STA load (pins of its output edge, wire, output load).
    followers = {(s.instance, s.input) for s in path.stages}
    for net, _, edge in on_path:
        for instance, pin in loads.get(net, []):
            if (instance.name, pin) in followers:
                continue
            ties = _ties(instance)
            doubled = [p for p in CELLS[instance.cell].inputs if p != pin and instance.pins[p] == net]
            if doubled:
                raise DeckError(f"off-path cell {instance.name} has {pin} and {', '.join(doubled)} on "
                                     f"path net {net}")
            state = off_path_state(instance.cell, pin, ties)
            side = state.side if state else {p: ties.get(p, 0) for p in CELLS[instance.cell].inputs if p != pin}
            out_edge = output_edge(state, edge) if state else None
            output_net = instance.pins[CELLS[instance.cell].output]
            load = net_load(netlist, spef, pins, output_net, out_edge, path.output_load)
            copy = nodes(f"off {instance.name} {pin}")
            out = nodes(f"{copy} out")
            wired = {p: supply[v] for p, v in side.items()}
            wired.update({pin: pin_node[(net, f"{instance.name}:{pin}")], CELLS[instance.cell].output: out,
                          "VDD": "VDD", "VSS": "VSS"})
            cells.append((copy, instance.cell, wired))
            elements.append(f"C{copy} {out} 0 {load * 1e-12:.9g}")
            off_path.append((copy, instance.name, pin, net, out_edge, load))

    # OUTPUT LOAD AND PROBES
    end = pin_node[(path.endpoint, path.endpoint)]
    elements.append(f"COUTPUT {end} 0 {path.output_load * 1e-12:.9g}")
    probes = []
    for number, stage in enumerate(path.stages, 1):
        probes.append(paths.Probe(f"i{number}", pin_node[(stage.input_net, f"{stage.instance}:{stage.input}")],
                                  stage.input_edge))
        probes.append(paths.Probe(f"o{number}", pin_node[(stage.output_net, f"{stage.instance}:{stage.output}")],
                                  stage.edge))
    probes.append(paths.Probe("end", end, path.end_edge))

    slew = path.input_transition[path.start_edge]
    window, step = paths.edge_window(slew, path.arrival, [s.slew for s in path.stages])
    states_text = ", ".join(f"{s.instance} {state.label}" for s, state in zip(path.stages, chosen))
    deck = paths.EdgeDeck(
        title=(f"critical path of {path.design} {path.width} bits: {len(path.stages)} stages from "
               f"{path.startpoint} to {path.endpoint}, {path.output_load * 1e3:g} fF at the end; states "
               f"{states_text}"),
        made_from=made_from or path.source, source=pin_node[(path.startpoint, path.startpoint)],
        edge=path.start_edge, slew=slew, instances=tuple(cells), elements=tuple(elements),
        probes=tuple(probes), window=window, step=step)
    return Built(deck, tuple(chosen), off_path)


def combinations(path):
    """Every combination of the stages' states, at most STATE_LIMIT."""
    each = [states(stage) for stage in path.stages]
    count = math.prod(len(found) for found in each)
    if count == 0:
        empty = [s.instance for s, found in zip(path.stages, each) if not found]
        raise DeckError(f"stage {', '.join(empty)}: no state of its when list is reachable with its ties")
    if count > STATE_LIMIT:
        raise DeckError(f"{count} combinations of matching states, past the limit of {STATE_LIMIT} decks")
    return list(itertools.product(*each))


# ROWS
@dataclass(frozen=True)
class Row:
    design: str
    width: int
    corner: str
    view: str
    stage: int                # 0 for the whole path
    instance: str
    cell: str
    input: str
    input_edge: str
    edge: str
    state: str
    sta_arrival: float        # ns, from the startpoint
    deck_arrival: float
    sta_delay: float          # ns, the stage's input pin to its output pin
    deck_delay: float
    sta_slew: float           # ns, at the output pin
    arc_slew: float
    deck_slew: float
    tied_nor2: bool
    states: int               # decks timed
    deck: str
    sta_as_is: float = None   # whole path: OpenSTA's arrival before the constant-disabled edges
    sta_as_is_slew: float = None  # stage: OpenSTA's slew before them, where the walker gives it

    @property
    def delay_error(self):
        return self.sta_delay / self.deck_delay - 1

    @property
    def slew_error(self):
        return self.sta_slew / self.deck_slew - 1

    @property
    def arc_slew_error(self):
        return self.arc_slew / self.deck_slew - 1

    @property
    def slew_bias(self):
        """OpenSTA's merged slew over the slew of the arc taken (design review, finding 14)."""
        return self.sta_slew / self.arc_slew - 1

    @property
    def as_is_slew_bias(self):
        """The same before the constant-disabled edges were disabled, where given."""
        return None if self.sta_as_is_slew is None else self.sta_as_is_slew / self.arc_slew - 1

    @property
    def passed(self):
        return abs(self.delay_error) <= PATH_BOUND


@dataclass
class Reference:
    path: StaPath
    rows: list
    decks: list               # (states label, path delay ns, deck file) of every deck timed
    chosen: tuple             # State of each stage in the slowest deck
    built: Built
    netlist: object = None
    spef: Spef = None
    pins: object = None

    @property
    def whole(self):
        return self.rows[0]


def table(path, built, measured, timed, deck):
    """The whole path's row, then a row per stage."""
    rows = []
    base = dict(design=path.design, width=path.width, corner=path.corner, view=path.view, states=timed,
                deck=str(deck))
    end_arrival, end_slew = measured["end"]
    last = path.stages[-1]
    rows.append(Row(**base, stage=0, instance=f"{path.startpoint} to {path.endpoint}", cell="path",
                    input=path.startpoint, input_edge=path.start_edge, edge=path.end_edge,
                    state="; ".join(f"{s.instance} {c.label}" for s, c in zip(path.stages, built.chosen)),
                    sta_arrival=path.arrival, deck_arrival=end_arrival, sta_delay=path.arrival,
                    deck_delay=end_arrival, sta_slew=last.slew, arc_slew=last.arc_slew, deck_slew=end_slew,
                    tied_nor2=False, sta_as_is=path.as_is))
    for number, (stage, state) in enumerate(zip(path.stages, built.chosen), 1):
        into, _ = measured[f"i{number}"]
        out, slew = measured[f"o{number}"]
        rows.append(Row(**base, stage=number, instance=stage.instance, cell=stage.cell, input=stage.input,
                        input_edge=stage.input_edge, edge=stage.edge, state=state.label,
                        sta_arrival=stage.arrival, deck_arrival=out, sta_delay=stage.arrival - stage.input_arrival,
                        deck_delay=out - into, sta_slew=stage.slew, arc_slew=stage.arc_slew, deck_slew=slew,
                        tied_nor2=stage.tied_nor2, sta_as_is_slew=stage.as_is_slew))
    if not rows[0].deck_delay > 0:
        raise DeckError(f"{path.design} at {path.corner}: the deck's path delay is "
                             f"{rows[0].deck_delay!r} ns (deck {deck})")
    return rows


# THE GATE
def gate(result):
    """STA's whole-path arrival within PATH_BOUND of the deck's delay, or GateMiss."""
    row = result.whole
    if not row.passed:
        raise GateMiss(f"{row.design} {row.width} bits at {row.corner}: STA {1e3 * row.sta_delay:.2f} ps "
                       f"against the path deck's {1e3 * row.deck_delay:.2f} ps, {100 * row.delay_error:+.1f} %, "
                       f"past {100 * PATH_BOUND:.0f} % (deck {row.deck})", result)
    return row


def time_path(path, netlist, spef, pins, s, runner, made_from=""):
    """Every combination of matching states as its own deck, the slowest kept."""
    decks, best = [], None
    for index, chosen in enumerate(combinations(path)):
        built = build_deck(path, netlist, spef, pins, chosen, s.view, made_from)
        name = re.sub(r"[^A-Za-z0-9_.+-]", "_", f"{path.design}_{path.width}.{path.corner}.state{index}")
        try:
            measured, _, result = paths.edge_spice(s, built.deck, runner, name)
        except Stopped:
            raise
        except (RunError, paths.PathError) as error:
            raise DeckError(f"{path.design} {path.width} bits at {path.corner}, states "
                                 f"{', '.join(c.label for c in chosen)}: {error}")
        delay = measured["end"][0]
        decks.append((", ".join(c.label for c in chosen), delay, str(result.deck)))
        if best is None or delay > best[0]:
            best = (delay, built, measured, result.deck)
    _, built, measured, deck = best
    rows = table(path, built, measured, len(decks), deck)
    return Reference(path, rows, decks, built.chosen, built, netlist, spef, pins)


def reference(build, width, design, corner, runner, view="extracted", pins=None, files=None, check=True):
    """The path deck of the design's slowest path at the corner against STA: rows of the whole path
    and of each stage. A miss raises GateMiss, a path that cannot be judged DeckError."""
    build = Path(build)
    where = {**files_of(build, width, design, corner), **(files or {})}
    path = load_path(where["path"])
    for key, value in (("design", design), ("width", width), ("corner", corner), ("view", view)):
        if getattr(path, key) != value:
            raise DeckError(f"{where['path']}: {key} {getattr(path, key)!r}, {value!r} asked")
    try:
        netlist = parse(Path(where["verilog"]).read_text(), str(where["verilog"]))
    except OSError as error:
        raise DeckError(f"{where['verilog']}: cannot be read ({error.strerror or error})")
    except VerilogError as error:
        raise DeckError(str(error))
    spef = load_spef(where["spef"])
    try:
        s = paths.setting(runner.kit, corner_named(corner, runner.kit), list(CELLS), view, build)
    except (paths.PathError, KitError, CornerError, WaveformError) as error:
        raise DeckError(str(error))
    if pins is None:
        pins = library_pins(build / "lib" / corner, view, s.shape.source)
    result = time_path(path, netlist, spef, pins, s, runner, str(where["path"]))
    if check:
        gate(result)
    return result


# REFERENCE.CSV
REFERENCE_COLUMNS = ("design", "width", "corner", "view", "stage", "instance", "cell", "input", "input_edge",
                     "edge", "state", "sta_arrival_ps", "deck_arrival_ps", "sta_delay_ps", "deck_delay_ps",
                     "delay_error_pct", "sta_slew_ps", "arc_slew_ps", "deck_slew_ps", "slew_error_pct",
                     "arc_slew_error_pct", "tied_nor2_slew_bias_pct", "tied_nor2_as_is_slew_bias_pct", "sta_as_is_ps", "gate", "states", "deck")


def _ps(value):
    return "" if value is None else f"{1e3 * value:.2f}"


def reference_csv(results, made_by="egcarry adders"):
    stream = io.StringIO()
    stream.write(f"# '{made_by}': STA against the path deck, whole path (stage 0) within "
                 f"{100 * PATH_BOUND:.0f} %, stages beside it\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(REFERENCE_COLUMNS)
    for result in results:
        for r in result.rows:
            writer.writerow([
                r.design, r.width, r.corner, r.view, r.stage, r.instance, r.cell, r.input, r.input_edge, r.edge,
                r.state, _ps(r.sta_arrival), _ps(r.deck_arrival), _ps(r.sta_delay), _ps(r.deck_delay),
                f"{100 * r.delay_error:+.2f}", _ps(r.sta_slew), _ps(r.arc_slew), _ps(r.deck_slew),
                f"{100 * r.slew_error:+.2f}", f"{100 * r.arc_slew_error:+.2f}",
                f"{100 * r.slew_bias:+.2f}" if r.tied_nor2 else "",
                f"{100 * r.as_is_slew_bias:+.2f}" if r.tied_nor2 and r.as_is_slew_bias is not None else "",
                _ps(r.sta_as_is),
                ("pass" if r.passed else "miss") if r.stage == 0 else "", r.states, r.deck])
    return stream.getvalue()


def write_reference(build, width, results, made_by="egcarry adders"):
    return write_whole(Path(build) / "adders" / str(width) / "reference.csv", reference_csv(results, made_by))


# LOGICAL-EFFORT ESTIMATE
# D = sum of tau_e (g h + p) over the stages, g and p from the effort row of the stage's input,
# state and output edge e, tau_e the inverter's of that edge, h = (C on-path + C off-path + C
# wire) / C in with every pin at its written capacitance (the one effort's h is built on) and the
# wire's from the SPEF: the tutorial's branching with wire capacitance.
EFFORT_COLUMNS = ("cell", "input", "when", "edge", "g", "p", "p_over_p_inv", "tau_ps", "residual_pct",
                  "extrapolated")


def read_effort(text, where="effort"):
    """(cell, input, when, edge) -> (g, p), and edge -> tau (ns) from the inverter's rows."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.reader(lines)
    heading = next(reader, None)
    if heading is None or tuple(heading) != EFFORT_COLUMNS:
        raise DeckError(f"{where}: heading {heading}, not {', '.join(EFFORT_COLUMNS)}")
    rows, taus = {}, {}
    for number, row in enumerate(reader, 2):
        if len(row) != len(EFFORT_COLUMNS):
            raise DeckError(f"{where} row {number}: {len(row)} fields, {len(EFFORT_COLUMNS)} expected")
        entry = dict(zip(EFFORT_COLUMNS, row))
        try:
            g, p, tau = float(entry["g"]), float(entry["p"]), float(entry["tau_ps"]) * 1e-3
        except ValueError:
            raise DeckError(f"{where} row {number}: g, p or tau_ps is not a number")
        if not all(math.isfinite(v) and v > 0 for v in (g, p, tau)):
            raise DeckError(f"{where} row {number}: g {g}, p {p}, tau {tau} ns must be positive")
        _edge(entry["edge"], f"{where} row {number}: edge")
        key = (entry["cell"], entry["input"], entry["when"], entry["edge"])
        if key in rows:
            raise DeckError(f"{where} row {number}: {' '.join(key)} given twice")
        rows[key] = (g, p)
        if entry["cell"] == INVERTER and entry["input"] == "A" and entry["when"] == "":
            taus[entry["edge"]] = tau
    return rows, taus


def load_effort(build, corner):
    file = Path(build) / "effort" / f"{corner}.csv"
    try:
        text = file.read_text()
    except OSError as error:
        raise DeckError(f"{file}: cannot be read ({error.strerror or error}): run 'egcarry effort' "
                             f"at {corner}; no LE estimate there")
    return read_effort(text, str(file))


@dataclass(frozen=True)
class Term:
    stage: int
    instance: str
    cell: str
    input: str
    when: str
    free: str                 # free inputs' values the deck set, as 'A1=1'
    edge: str                 # of the output
    c_in: float               # pF
    c_on: float
    c_off: float
    c_wire: float
    g: float = None           # None where the effort row is missing
    p: float = None
    tau: float = None         # ns

    @property
    def h(self):
        return (self.c_on + self.c_off + self.c_wire) / self.c_in

    @property
    def branching(self):
        return (self.c_on + self.c_off + self.c_wire) / self.c_on

    @property
    def missing(self):
        return self.g is None or self.tau is None

    @property
    def lacks(self):
        """What the term misses, '' when whole."""
        found = []
        if self.g is None:
            found.append(f"effort row {self.cell} {self.input} {self.when or '-'} {self.edge}")
        if self.tau is None:
            found.append(f"effort row {INVERTER} A - {self.edge} (tau_{self.edge})")
        return " and ".join(found)

    @property
    def delay(self):
        """tau_e (g h + p), ns; None where the effort row is missing."""
        return None if self.missing else self.tau * (self.g * self.h + self.p)


def terms(path, netlist, spef, pins, chosen, effort, taus):
    """One term a stage, in the state the deck set."""
    loads = netlist.loads()
    found = []
    for number, (stage, state) in enumerate(zip(path.stages, chosen), 1):
        if number < len(path.stages):
            follower = path.stages[number]
            c_on = pins(follower.cell, follower.input, None)
            others = [(i, p) for i, p in loads.get(stage.output_net, [])
                      if (i.name, p) != (follower.instance, follower.input)]
        else:
            c_on = path.output_load
            others = loads.get(stage.output_net, [])
        c_off = sum(pins(i.cell, p, None) for i, p in others)
        row = effort.get((stage.cell, stage.input, state.arc.when, stage.edge))
        tau = taus.get(stage.edge)
        found.append(Term(
            number, stage.instance, stage.cell, stage.input, state.arc.when,
            " ".join(f"{p}={state.side[p]}" for p in state.arc.free), stage.edge,
            pins(stage.cell, stage.input, None), c_on, c_off, spef.wire(stage.output_net),
            g=row[0] if row else None, p=row[1] if row else None, tau=tau))
    return found


def total(found):
    """D (ns), or None when a stage has no effort row."""
    if any(term.missing for term in found):
        return None
    return sum(term.delay for term in found)


@dataclass
class Estimate:
    result: Reference
    terms: list

    @property
    def delay(self):
        return total(self.terms)

    @property
    def missing(self):
        return [term for term in self.terms if term.missing]

    @property
    def error(self):
        return None if self.delay is None else self.delay / self.result.whole.deck_delay - 1


def estimate(build, result, effort=None):
    """The LE estimate of a timed path at its corner, from build/effort/CORNER.csv unless effort
    (rows, taus) is given."""
    rows, taus = effort if effort is not None else load_effort(build, result.path.corner)
    return Estimate(result, terms(result.path, result.netlist, result.spef, result.pins, result.chosen,
                                  rows, taus))


ESTIMATE_COLUMNS = ("design", "width", "corner", "view", "stage", "instance", "cell", "input", "when", "free",
                    "edge", "tau_ps", "g", "p", "c_in_ff", "c_on_ff", "c_off_ff", "c_wire_ff", "sta_load_ff", "branching", "h",
                    "le_delay_ps", "deck_delay_ps", "le_error_pct", "status")


def estimate_csv(estimates, made_by="egcarry adders"):
    stream = io.StringIO()
    stream.write(f"# '{made_by}': LE estimate D = sum of tau_e (g h + p) against the path deck, per stage "
                 "and whole path (stage 0); a finding, not a gate\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(ESTIMATE_COLUMNS)
    for found in estimates:
        path = found.result.path
        deck = {row.stage: row.deck_delay for row in found.result.rows}
        base = [path.design, path.width, path.corner, path.view]
        delay = found.delay
        status = ("complete" if not found.missing else
                  f"no estimate: {len(found.missing)} stage(s) without an effort row")
        writer.writerow(base + [0, f"{path.startpoint} to {path.endpoint}", "path", path.startpoint, "", "",
                                path.end_edge, "", "", "", "", "", "", "", "", "", "", _ps(delay), _ps(deck[0]),
                                "" if delay is None else f"{100 * found.error:+.2f}", status])
        for term in found.terms:
            writer.writerow(base + [
                term.stage, term.instance, term.cell, term.input, term.when, term.free, term.edge,
                _ps(term.tau), "" if term.g is None else f"{term.g:.4f}", "" if term.p is None else f"{term.p:.4f}",
                f"{1e3 * term.c_in:.4f}", f"{1e3 * term.c_on:.4f}", f"{1e3 * term.c_off:.4f}",
                f"{1e3 * term.c_wire:.4f}", f"{1e3 * path.stages[term.stage - 1].load:.4f}",
                f"{term.branching:.4f}", f"{term.h:.4f}", _ps(term.delay),
                _ps(deck[term.stage]),
                "" if term.missing else f"{100 * (term.delay / deck[term.stage] - 1):+.2f}",
                f"missing: {term.lacks}" if term.missing else "ok"])
    return stream.getvalue()


def write_estimate(build, width, estimates, made_by="egcarry adders"):
    return write_whole(Path(build) / "adders" / str(width) / "estimate.csv", estimate_csv(estimates, made_by))
