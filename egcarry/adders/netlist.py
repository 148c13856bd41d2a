import argparse
import re
import sys
from pathlib import Path

from ..cells import CELLS
from ..files import write_whole
from . import graph as graphs
from .graph import BLOCK, DESIGNS, WidthError, check_width
from .verilog import Instance, Netlist, text

# CELL MAPPING (architecture section 8)
# Static and inverting. Level 0 gives G# = nand2(a, b), P# = NOR2(a, b) and H = xor2(a, b). Merge
# level k reads the polarity of level k-1, so odd levels turn inverted inputs true (o21ai merges
# generate, NOR2 propagate) and even levels turn true inputs inverted (a21oi, nand2_2). A NOR2 is
# sg13g2_a21oi_1 with A2 tied high, the set having no nor2.
FANOUT_LIMIT = 6          # input pins on one cell output, past it a sg13g2_buf_8 takes the rest
TREE = ("gm", "pm", "inv", "buf")
NAME = re.compile(r"(?P<role>[a-z]+)_(?P<bit>\d+)_(?P<level>\d+)(?:_(?P<k>\d+))?$")

NAND2, NOR2, AOI, OAI = "sg13g2_nand2_2", "sg13g2_a21oi_1", "sg13g2_a21oi_1", "sg13g2_o21ai_1"
INV, XOR, MUX, BUF = "sg13g2_inv_1", "sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_buf_8"

POLARITY = ("polarity: G#, P#, H at level 0, merge levels alternate (odd levels true from "
            "o21ai and NOR2 = a21oi with A2 tied 1'b1, even levels inverted from a21oi and nand2_2), "
            "inv_1 where a group skips to a level of the other polarity and on H where a sum's "
            "carry is inverted")
CHOICES = {
    "kogge_stone": "choices: none open (every bit's carry, no carry-in)",
    "sparse_tree": ("choices: 4-bit groups in levels 1-2, then the Sklansky prefix of the groups "
                    "(at 32 bits the higher fanout falls on (7:0) at level 3 and (15:0) at level 4, the "
                    "nodes section IV.A names); side path of section IV.C with the rails' carry-in 0 and 1 "
                    "taken as G# and P# of the block's first bit, ripple o21ai then a21oi, kept apart from "
                    "the tree's gates, an xor2 per rail and bit and rail 1 of the first bit an inv_1 of H; "
                    "block 0 takes rail 0 only, the adder having no carry-in; each mux2 selected by the "
                    "tree carry in its own polarity, the rails swapped where it is inverted; every gate "
                    "sits in the top bit of its group"),
}


def inverted(level):
    """Whether the outputs of a level are inverted (G#, P#)."""
    return level % 2 == 0


class Mapper:
    def __init__(self, width, design):
        self.width = width
        self.design = design
        self.graph = graphs.build(width, design)
        self.levels = self.graph.levels
        self.instances = []
        self.names = set()
        self.nets = {}            # (node, kind, inverted) -> net
        self.halves = {}           # half sums: (bit, inverted) -> net

    # INSTANCES
    def gate(self, cell, role, bit, level, **pins):
        name = f"{role}_{bit}_{level}"
        count = 0
        while name in self.names:
            count += 1
            name = f"{role}_{bit}_{level}_{count}"
        self.names.add(name)
        output = f"{name}_y"
        self.instances.append(Instance(cell, name, {**pins, CELLS[cell].output: output}))
        return output

    # SIGNALS
    def signal(self, node, kind, want_inverted, level):
        """The node's generate (kind g) or propagate (p) in the wanted polarity, through a shared
        inv_1 named after the first level that needs it. A bit's P# is made when first asked for,
        bit 0's being needed by no design."""
        native = inverted(node.level)
        if kind == "p" and node.level == 0 and (node, "p", True) not in self.nets:
            a, b = f"a[{node.top}]", f"b[{node.top}]"
            self.nets[(node, "p", True)] = self.gate(NOR2, "pn", node.top, 0, A1=a, A2="1'b1", B1=b)
        key = (node, kind, want_inverted)
        if key not in self.nets:
            source = self.nets[(node, kind, native)]
            self.nets[key] = self.gate(INV, "inv", node.top, level, A=source)
        return self.nets[key]

    def half(self, bit, want_inverted, level):
        key = (bit, want_inverted)
        if key not in self.halves:
            self.halves[key] = self.gate(INV, "inv", bit, level, A=self.halves[(bit, False)])
        return self.halves[key]

    # LEVEL 0
    def inputs(self):
        for leaf in self.graph.leaves:
            bit = leaf.top
            a, b = f"a[{bit}]", f"b[{bit}]"
            self.nets[(leaf, "g", True)] = self.gate(NAND2, "gn", bit, 0, A=a, B=b)
            self.halves[(bit, False)] = self.gate(XOR, "h", bit, 0, A=a, B=b)

    # PREFIX TREE
    def tree(self):
        for node in self.graph.merges:
            level = node.level
            want = inverted(level - 1)
            high_g = self.signal(node.high, "g", want, level)
            high_p = self.signal(node.high, "p", want, level)
            low_g = self.signal(node.low, "g", want, level)
            if want:
                self.nets[(node, "g", False)] = self.gate(OAI, "gm", node.top, level, A1=high_p, A2=low_g,
                                                          B1=high_g)
            else:
                self.nets[(node, "g", True)] = self.gate(AOI, "gm", node.top, level, A1=high_p, A2=low_g,
                                                         B1=high_g)
            if node.propagate:
                low_p = self.signal(node.low, "p", want, level)
                if want:
                    self.nets[(node, "p", False)] = self.gate(NOR2, "pm", node.top, level, A1=high_p,
                                                              A2="1'b1", B1=low_p)
                else:
                    self.nets[(node, "p", True)] = self.gate(NAND2, "pm", node.top, level, A=high_p, B=low_p)

    def carry(self, bit):
        """The carry out of a bit as (net, inverted)."""
        node = self.graph.carries[bit]
        native = inverted(node.level)
        return self.nets[(node, "g", native)], native

    # SUM STAGE
    def kogge_stone_sums(self):
        level = self.levels + 1
        outputs = {0: self.halves[(0, False)]}
        for bit in range(1, self.width):
            carry, carry_inverted = self.carry(bit - 1)
            half = self.half(bit, carry_inverted, level)
            outputs[bit] = self.gate(XOR, "sum", bit, level, A=half, B=carry)
        return outputs

    def sparse_tree_sums(self):
        level = self.levels + 1
        outputs = {}
        for base in self.graph.blocks():
            rails = self.block(base)
            if base == 0:
                outputs.update({base + j: rails[0][j] for j in range(BLOCK)})
                continue
            select, select_inverted = self.carry(base - 1)
            for j in range(BLOCK):
                zero, one = rails[0][j], rails[1][j]
                if select_inverted:
                    zero, one = one, zero
                outputs[base + j] = self.gate(MUX, "mx", base + j, level, A0=zero, A1=one, S=select)
        return outputs

    # CONDITIONAL-SUM BLOCK (sections IV.B and IV.C)
    # LEVEL in the block is the gate's step: 1 and 2 the ripple carries of its second and third
    # bits, 3 the rails' sums. Rail r assumes a block carry-in of r.
    def block(self, base):
        leaves = self.graph.leaves
        rails = (0,) if base == 0 else (0, 1)
        sums = {rail: {} for rail in rails}

        # first bit
        first = leaves[base]
        sums[0][0] = self.halves[(base, False)]
        if 1 in rails:
            sums[1][0] = self.gate(INV, "cs", base, 3, A=self.halves[(base, False)])
        carries = {0: self.signal(first, "g", True, 1)}
        if 1 in rails:
            carries[1] = self.signal(first, "p", True, 1)

        # second bit, inverted carries in
        second = leaves[base + 1]
        half = self.half(base + 1, True, 3)
        for rail in rails:
            sums[rail][1] = self.gate(XOR, "cs", base + 1, 3, A=half, B=carries[rail])
        generate = self.signal(second, "g", True, 1)
        propagate = self.signal(second, "p", True, 1)
        for rail in rails:
            carries[rail] = self.gate(OAI, "cs", base + 1, 1, A1=propagate, A2=carries[rail], B1=generate)

        # third bit, true carries in
        third = leaves[base + 2]
        half = self.half(base + 2, False, 3)
        for rail in rails:
            sums[rail][2] = self.gate(XOR, "cs", base + 2, 3, A=half, B=carries[rail])
        generate = self.signal(third, "g", False, 2)
        propagate = self.signal(third, "p", False, 2)
        for rail in rails:
            carries[rail] = self.gate(AOI, "cs", base + 2, 2, A1=propagate, A2=carries[rail], B1=generate)

        # fourth bit, inverted carries in
        half = self.half(base + 3, True, 3)
        for rail in rails:
            sums[rail][3] = self.gate(XOR, "cs", base + 3, 3, A=half, B=carries[rail])
        return sums

    # BUFFERS
    def buffer(self):
        """Past the limit, a net keeps its earliest tree loads and the rest move to as few
        sg13g2_buf_8s as bring it within the limit, each buffer driving at most the limit."""
        loads = {}
        for instance in self.instances:
            for pin in CELLS[instance.cell].inputs:
                loads.setdefault(instance.pins[pin], []).append((instance, pin))
        for driver in list(self.instances):
            net = driver.pins[CELLS[driver.cell].output]
            on_net = sorted(loads.get(net, []), key=lambda load: _priority(load[0].name))
            if len(on_net) <= FANOUT_LIMIT:
                continue
            count = 1
            while FANOUT_LIMIT - count + count * FANOUT_LIMIT < len(on_net):
                count += 1
            where = NAME.match(driver.name)
            rest = on_net[FANOUT_LIMIT - count:]
            for start in range(0, len(rest), FANOUT_LIMIT):
                output = self.gate(BUF, "buf", int(where["bit"]), int(where["level"]), A=net)
                for instance, pin in rest[start:start + FANOUT_LIMIT]:
                    instance.pins[pin] = output

    # NETLIST
    def netlist(self, header):
        self.inputs()
        self.tree()
        outputs = self.kogge_stone_sums() if self.design == "kogge_stone" else self.sparse_tree_sums()

        carry, carry_inverted = self.carry(self.width - 1)
        if carry_inverted:
            carry = self.gate(INV, "inv", self.width - 1, self.levels + 1, A=carry)
        renames = {net: f"s[{bit}]" for bit, net in outputs.items()}
        renames[carry] = "co"
        for instance in self.instances:
            instance.pins = {pin: renames.get(net, net) for pin, net in instance.pins.items()}
        self.buffer()

        self.instances.sort(key=lambda instance: _order(instance.name))
        wires = [instance.pins[CELLS[instance.cell].output] for instance in self.instances]
        wires = [net for net in wires if net not in renames.values()]
        ports = {"a": ("input", self.width), "b": ("input", self.width), "s": ("output", self.width),
                 "co": ("output", None)}
        return Netlist(self.design, ports, wires, self.instances, header)


def _priority(name):
    match = NAME.match(name)
    return (match["role"] not in TREE, int(match["level"]), int(match["bit"]), name)


def _order(name):
    match = NAME.match(name)
    return (int(match["level"]), int(match["bit"]), name)


# FILES
def command(width, folder):
    return f"python -m egcarry.adders.netlist --width {width} --output {folder}"


def header(width, design, made_by=None):
    source = f"`{made_by}`" if made_by else "egcarry.adders.netlist"
    return (f"Generated by {source}: {design}, {width} bits, "
            f"{{co, s}} = a + b, no carry-in; {POLARITY}; fanout limit {FANOUT_LIMIT} input pins per "
            f"net, past it sg13g2_buf_8s take the sum and side-path loads first, then the latest merges; "
            f"{CHOICES[design]}.")


def build(width, design, made_by=None):
    check_width(width)
    if design not in DESIGNS:
        raise ValueError(f"design {design!r} is not one of {', '.join(DESIGNS)}")
    return Mapper(width, design).netlist(header(width, design, made_by))


def write(width, design, folder, name=None, made_by=None):
    """Write DESIGN.v (or name) in folder and return its path. made_by is the command that the
    header names."""
    netlist = build(width, design, made_by)
    return write_whole(Path(folder) / (name or f"{design}.v"), text(netlist))


def generate(width, folder, with_width=False, made_by=None):
    """Both designs; file names DESIGN.v, or DESIGN_W.v with with_width."""
    check_width(width)
    return {design: write(width, design, folder, f"{design}_{width}.v" if with_width else None, made_by)
            for design in DESIGNS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m egcarry.adders.netlist",
                                     description="Write the Kogge-Stone and sparse-tree netlists as DESIGN_W.v")
    parser.add_argument("--width", type=int, required=True)
    parser.add_argument("--output", required=True)
    options = parser.parse_args(argv)
    try:
        written = generate(options.width, options.output, with_width=True,
                           made_by=command(options.width, options.output))
    except (WidthError, OSError) as error:
        print(f"egcarry.adders.netlist: {error}", file=sys.stderr)
        return 1
    for path in written.values():
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
