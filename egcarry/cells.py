import itertools
import re
from dataclasses import dataclass


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    function: str
    family: str = "core"


# THE CELL TABLE
CELLS = {
    cell.name: cell
    for cell in (
        Cell("sg13g2_inv_1", ("A",), "Y", "!A"),
        Cell("sg13g2_nand2_2", ("A", "B"), "Y", "!(A&B)"),
        Cell("sg13g2_a21oi_1", ("A1", "A2", "B1"), "Y", "!((A1&A2)|B1)"),
        Cell("sg13g2_o21ai_1", ("A1", "A2", "B1"), "Y", "!((A1|A2)&B1)"),
        Cell("sg13g2_xor2_1", ("A", "B"), "X", "(A^B)"),
        Cell("sg13g2_mux2_1", ("A0", "A1", "S"), "X", "(A0&!S)|(A1&S)"),
        Cell("sg13g2_buf_8", ("A",), "X", "A"),
    )
}


def cell(name):
    if name not in CELLS:
        raise CellError(f"unknown cell '{name}': egcarry knows {', '.join(CELLS)}")
    return CELLS[name]


# LIBERTY FUNCTIONS
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


def _tokens(text):
    tokens = []
    for name, symbol in TOKEN.findall(text):
        if name:
            tokens.append(name)
        elif symbol.strip():
            tokens.append(symbol)
    return tokens


def parse_function(text):
    """Parse a Liberty function into nested tuples: ('var', X), ('not', e), ('and'|'or'|'xor', a, b)."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise CellError(f"function '{text}': expected {expected or 'more'} at token {position}")
        position += 1
        return token

    def primary():
        token = take()
        if token == "!":
            node = ("not", primary())
        elif token == "(":
            node = expr_or()
            take(")")
        elif re.match(r"[A-Za-z_]", token):
            node = ("var", token)
        else:
            raise CellError(f"function '{text}': unexpected '{token}'")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    # Liberty's order: inversion, then XOR, then AND, then OR.
    def expr_xor():
        node = primary()
        while peek() == "^":
            take()
            node = ("xor", node, primary())
        return node

    def expr_and():
        node = expr_xor()
        while True:
            if peek() in ("&", "*"):
                take()
                node = ("and", node, expr_xor())
            elif peek() is not None and (peek() in ("!", "(") or re.match(r"[A-Za-z_]", peek())):
                node = ("and", node, expr_xor())
            else:
                return node

    def expr_or():
        node = expr_and()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, expr_and())
        return node

    tree = expr_or()
    if position != len(tokens):
        raise CellError(f"function '{text}': trailing '{tokens[position]}'")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "var":
        if tree[1] not in values:
            raise CellError(f"function uses '{tree[1]}', which has no value")
        return bool(values[tree[1]])
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def variables(tree):
    if tree[0] == "var":
        return {tree[1]}
    return set().union(*(variables(node) for node in tree[1:]))


# ARCS AND SIDE STATES
@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    state: tuple          # ((pin, value), ...) of the `when`; empty for an unconditional arc
    sense: str            # positive_unate or negative_unate
    bias: tuple           # ((pin, value), ...) that sensitise the arc, also for an unconditional one
    free: tuple = ()      # other inputs that the state leaves free (mux2 A1 under A0 when !S)

    @property
    def when(self):
        return when_of(self.state)

    @property
    def sdf_cond(self):
        return " && ".join(f"{p} == 1'b{int(v)}" for p, v in self.state)

    @property
    def key(self):
        return f"{self.pin}->{self.output}" + (f" when {self.when}" if self.state else "")

    def side_states(self):
        """DC values of every other input, one dict for each assignment of the free inputs. The
        arc's tables are the slowest of these, as signoff times the slowest state its when allows."""
        states = []
        for values in itertools.product((0, 1), repeat=len(self.free)):
            states.append({**dict(self.bias), **dict(zip(self.free, values))})
        return states


def _behaviour(tree, pin, assignment):
    low = evaluate(tree, {**assignment, pin: 0})
    high = evaluate(tree, {**assignment, pin: 1})
    if low == high:
        return None
    return "positive_unate" if high else "negative_unate"


def arcs(cell_or_name):
    """One arc per input and side state. The state is the smallest set of other inputs (the
    first such set in name order) whose every assignment either blocks the input or passes it
    with one sense whatever the rest do; each passing assignment is a state."""
    c = cell(cell_or_name) if isinstance(cell_or_name, str) else cell_or_name
    tree = parse_function(c.function)
    unknown = variables(tree) - set(c.inputs)
    if unknown:
        raise CellError(f"{c.name}: function names {', '.join(sorted(unknown))}, not an input")
    result = []
    for pin in sorted(c.inputs):
        others = sorted(p for p in c.inputs if p != pin)
        for size in range(len(others) + 1):
            found = None
            for subset in itertools.combinations(others, size):
                rest = [p for p in others if p not in subset]
                states = []
                pure = True
                for values in itertools.product((0, 1), repeat=len(subset)):
                    fixed = dict(zip(subset, values))
                    senses = {_behaviour(tree, pin, {**fixed, **dict(zip(rest, free))})
                              for free in itertools.product((0, 1), repeat=len(rest))}
                    if len(senses) != 1:
                        pure = False
                        break
                    sense = senses.pop()
                    if sense is not None:
                        states.append((tuple(zip(subset, values)), sense, fixed))
                if pure:
                    found = states
                    break
            if found is not None:
                break
        if not found:
            raise CellError(f"{c.name}: output does not depend on {pin}")
        # Unconditional only where one state fixes every other input. A state that leaves an
        # input free (mux2 A0 under !S) keeps its when, so that a tied select disables it in STA.
        free = tuple(p for p in others if p not in dict(found[0][0]))
        unconditional = len(found) == 1 and not free
        for state, sense, fixed in found:
            result.append(Arc(c.name, pin, c.output, () if unconditional else state, sense,
                              tuple(sorted(fixed.items())), free))
    return result


def quiet_states(cell_or_name):
    """(pin, state) for each input and each assignment of the other inputs under which the
    output does not follow it. Such a toggle still moves internal nodes, whose energy Liberty
    books as the input pin's internal_power."""
    c = cell(cell_or_name) if isinstance(cell_or_name, str) else cell_or_name
    tree = parse_function(c.function)
    result = []
    for pin in sorted(c.inputs):
        others = sorted(p for p in c.inputs if p != pin)
        for values in itertools.product((0, 1), repeat=len(others)):
            state = tuple(zip(others, values))
            if _behaviour(tree, pin, dict(state)) is None:
                result.append((pin, state))
    return result


def leakage_states(cell_or_name):
    c = cell(cell_or_name) if isinstance(cell_or_name, str) else cell_or_name
    names = sorted(c.inputs)
    return [tuple(zip(names, values)) for values in itertools.product((0, 1), repeat=len(names))]


def when_of(state):
    return "&".join(p if v else f"!{p}" for p, v in state)
