from dataclasses import dataclass, field

WIDTHS = (8, 16, 32, 64)
DESIGNS = ("kogge_stone", "sparse_tree")
BLOCK = 4                 # bits in a conditional-sum block, one tree carry each


class WidthError(ValueError):
    pass


@dataclass(frozen=True)
class Node:
    """The group (top:bottom). A leaf (level 0) is the G#, P# pair of one bit, and a merge takes its
    generate and propagate from high (top:k+1) and low (k:bottom). The node sits in bit top."""
    top: int
    bottom: int
    level: int
    high: "Node | None" = None
    low: "Node | None" = None

    @property
    def propagate(self):
        """Whether the group's propagate is ever used: a group from bit 0 is a carry and only
        ever the low half of a merge that reaches bit 0 too."""
        return self.bottom > 0

    @property
    def name(self):
        return f"({self.top}:{self.bottom})"


@dataclass
class Graph:
    width: int
    design: str
    leaves: list
    merges: list = field(default_factory=list)
    carries: dict = field(default_factory=dict)     # bit -> node (bit:0), the carry out of that bit

    @property
    def levels(self):
        return self.width.bit_length() - 1

    def per_level(self):
        """{level: (generate merges, propagate merges)}."""
        counts = {level: [0, 0] for level in range(1, self.levels + 1)}
        for node in self.merges:
            counts[node.level][0] += 1
            counts[node.level][1] += node.propagate
        return {level: tuple(pair) for level, pair in counts.items()}

    def blocks(self):
        """The sparse tree's conditional-sum blocks, first bit of each."""
        return list(range(0, self.width, BLOCK)) if self.design == "sparse_tree" else []


def check_width(width):
    if isinstance(width, bool) or not isinstance(width, int) or width not in WIDTHS:
        allowed = ", ".join(str(w) for w in WIDTHS)
        raise WidthError(f"adder width {width!r} is not one of {allowed}")
    return width


def merge(high, low, level):
    if high.bottom != low.top + 1:
        raise ValueError(f"groups {high.name} and {low.name} do not meet")
    return Node(high.top, low.bottom, level, high, low)


# KOGGE-STONE
# Level k merges, in every bit i of at least 2^(k-1), the group of bit i with the group that ends
# at bit i - 2^(k-1). A bit whose group already reaches bit 0 keeps it.
def kogge_stone(width):
    check_width(width)
    leaves = [Node(bit, bit, 0) for bit in range(width)]
    graph = Graph(width, "kogge_stone", leaves)
    current = list(leaves)
    for level in range(1, graph.levels + 1):
        span = 1 << (level - 1)
        following = list(current)
        for bit in range(span, width):
            node = merge(current[bit], current[bit - span], level)
            graph.merges.append(node)
            following[bit] = node
        current = following
    graph.carries = {bit: current[bit] for bit in range(width)}
    return graph


# SPARSE TREE
# Levels 1 and 2 build the 4-bit groups (bit 4k+3 : 4k): pairs (i:i-1) in every odd bit, then
# pairs of pairs. Levels 3 to log2 W take the prefix of the W/4 groups by the Sklansky rule: at
# step t every group whose index has bit t-1 set merges with the prefix ending just below its run
# of 2^(t-1) groups. At 32 bits this gives (7:0) at level 3 two merges to feed and (15:0) at level
# 4 four, the two higher-fanout nodes that section IV.A names.
def sparse_tree(width):
    check_width(width)
    leaves = [Node(bit, bit, 0) for bit in range(width)]
    graph = Graph(width, "sparse_tree", leaves)

    pairs = {}
    for bit in range(1, width, 2):
        pairs[bit] = merge(leaves[bit], leaves[bit - 1], 1)
        graph.merges.append(pairs[bit])

    groups = []
    for bit in range(BLOCK - 1, width, BLOCK):
        groups.append(merge(pairs[bit], pairs[bit - 2], 2))
        graph.merges.append(groups[-1])

    current = list(groups)
    steps = len(groups).bit_length() - 1
    for step in range(1, steps + 1):
        run = 1 << (step - 1)
        following = list(current)
        for index in range(len(groups)):
            if index & run:
                partner = ((index >> (step - 1)) << (step - 1)) - 1
                node = merge(current[index], current[partner], step + 2)
                graph.merges.append(node)
                following[index] = node
        current = following
    graph.carries = {node.top: node for node in current}
    return graph


def build(width, design):
    check_width(width)
    if design == "kogge_stone":
        return kogge_stone(width)
    if design == "sparse_tree":
        return sparse_tree(width)
    raise ValueError(f"design {design!r} is not one of {', '.join(DESIGNS)}")
