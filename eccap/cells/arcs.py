import itertools
import re
from dataclasses import dataclass

from ..kit import LIBRARY, Corner, corner as corner_named

SENSES = ("negative_unate", "positive_unate")

NOT_BUILT = {
    ("mux2i_1", "S"): "S->Y arcs of mux2i_1 are outside release 2",
}


class ArcError(RuntimeError):
    pass


def short_name(cell_name):
    return cell_name[len(LIBRARY) + 2:] if cell_name.startswith(LIBRARY + "__") else cell_name


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    state: tuple  # (pin, 0 or 1) pairs, sorted by pin
    sense: str

    def __post_init__(self):
        if self.sense not in SENSES:
            raise ArcError(f"{self.cell} {self.pin}: sense {self.sense!r} is not one of {', '.join(SENSES)}")
        pairs = isinstance(self.state, tuple) and all(
            isinstance(pair, tuple) and len(pair) == 2 for pair in self.state)
        pins = [pair[0] for pair in self.state] if pairs else []
        if (not pairs or pins != sorted(set(pins)) or self.pin in pins
                or any(value not in (0, 1) for _, value in self.state)):
            raise ArcError(f"{self.cell} {self.pin}: garbled side state {self.state!r}")

    @property
    def name(self):
        return f"{self.pin}->{self.output}"

    @property
    def state_text(self):
        return " ".join(f"{pin}={value}" for pin, value in self.state) or "none"

    @property
    def when(self):
        return "&".join(pin if value else f"!{pin}" for pin, value in self.state)


def not_built(cell_name):
    cell_name = short_name(cell_name)
    return [(pin, reason) for (cell, pin), reason in NOT_BUILT.items() if cell == cell_name]


def _arcs(cell_name, inputs, output, logic, sensitising_states):
    name = short_name(cell_name)
    skipped = {pin for pin, _ in not_built(name)}
    if skipped - set(inputs):
        raise ArcError(f"{name}: NOT_BUILT names {', '.join(sorted(skipped - set(inputs)))}, "
                       f"which is not among its inputs {', '.join(inputs)}")
    arcs = []
    for pin in inputs:
        if pin in skipped:
            continue
        states = sensitising_states(pin)
        if not states:
            raise ArcError(f"{name}: input {pin} has no sensitising state")
        for state in states:
            low, high = logic({**state, pin: 0}), logic({**state, pin: 1})
            if low == high:
                raise ArcError(f"{name}: input {pin} does not switch {output} at {state}, "
                               "which was given as sensitising")
            sense = "positive_unate" if high > low else "negative_unate"
            arcs.append(Arc(name, pin, output, tuple(sorted(state.items())), sense))
    return arcs


def find_arcs(cell):
    """Arcs of every built input from the cell's DC solve, in input order."""
    return _arcs(cell.name, cell.inputs, cell.output, cell.logic, cell.sensitising_states)


# LIBERTY FUNCTIONS

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)|(?P<number>[0-9]+)"
                   r"|(?P<operator>[!'&*|+^()]))")
OPERAND_START = ("name", "number", "(", "!")


def _tokens(function):
    text = "" if function is None else str(function)
    tokens, position = [], 0
    while text[position:].strip():
        match = TOKEN.match(text, position)
        if not match:
            raise ArcError(f"function {text!r}: cannot read {text[position:].strip()!r}")
        if match.group("name"):
            tokens.append(("name", match.group("name")))
        elif match.group("number"):
            if match.group("number") not in ("0", "1"):
                raise ArcError(f"function {text!r}: constant {match.group('number')} is not 0 or 1")
            tokens.append(("number", int(match.group("number"))))
        else:
            tokens.append((match.group("operator"), None))
        position = match.end()
    if not tokens:
        raise ArcError(f"function {text!r} is empty")
    return tokens


class _Parser:
    """Liberty precedence: negation, then ^, then & (or * or a space), then |."""

    def __init__(self, function):
        self.function = "" if function is None else str(function)
        self.tokens = _tokens(function)
        self.position = 0

    def fail(self, problem):
        raise ArcError(f"function {self.function!r}: {problem}")

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            self.fail("unbalanced parenthesis")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while self.peek() in ("&", "*") or self.peek() in OPERAND_START:
            if self.peek() in ("&", "*"):
                self.take()
            tree = ("and", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.inverted()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.inverted())
        return tree

    def inverted(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.inverted())
        tree = self.operand()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        kind = self.peek()
        if kind is None:
            self.fail("ends where an operand is expected")
        kind, value = self.take()
        if kind == "name":
            return ("pin", value)
        if kind == "number":
            return ("constant", value)
        if kind == "(":
            tree = self.either()
            if self.peek() != ")":
                self.fail("unbalanced parenthesis")
            self.take()
            return tree
        return self.fail(f"{kind!r} where an operand is expected")


def _pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(_pins(branch) for branch in tree[1:]))


def _value(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - _value(tree[1], values)
    left, right = _value(tree[1], values), _value(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def _checked(function, tree, names):
    unknown = sorted(_pins(tree) - set(names))
    if unknown:
        raise ArcError(f"function {str(function)!r}: unknown pin {', '.join(unknown)}")


def evaluate(function, values):
    tree = _Parser(function).parse()
    _checked(function, tree, values)
    for pin, value in values.items():
        if value not in (0, 1):
            raise ArcError(f"function {str(function)!r}: {pin} = {value!r} is not 0 or 1")
    return _value(tree, {pin: int(value) for pin, value in values.items()})


def arcs_of_function(function, inputs, output, cell_name):
    """Arcs that a Liberty function implies, in the order of find_arcs."""
    tree = _Parser(function).parse()
    inputs = list(inputs)
    _checked(function, tree, inputs)

    def logic(values):
        return _value(tree, values)

    def sensitising_states(pin):
        others = [other for other in inputs if other != pin]
        states = (dict(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others)))
        return [state for state in states if logic({**state, pin: 0}) != logic({**state, pin: 1})]

    return _arcs(cell_name, inputs, output, logic, sensitising_states)


# KIT LIBERTY

def _text(value):
    return str(getattr(value, "value", value))


def _output_pin(kit, cell_name, corner):
    if not isinstance(corner, Corner):
        corner = corner_named(corner)
    group, _ = kit.cell_group(cell_name, corner)
    outputs = [pin for pin in group.get_groups("pin") if _text(pin.get("direction")) == "output"]
    if len(outputs) != 1:
        raise ArcError(f"{short_name(cell_name)}: {len(outputs)} output pins in {corner.liberty}, expected one")
    name, function = _text(outputs[0].args[0]), outputs[0].get("function")
    if function is None or not _text(function).strip():
        raise ArcError(f"{short_name(cell_name)}: output pin {name} has no function in {corner.liberty}")
    return name, _text(function), corner


def function_of(kit, cell_name, corner):
    """The output pin's function in the kit Liberty."""
    return _output_pin(kit, cell_name, corner)[1]


def check_against_kit(cell, kit, corner):
    """Fails with every arc in which the DC solve and the kit function disagree."""
    output, function, corner = _output_pin(kit, cell.name, corner)
    differences = []
    if output != cell.output:
        differences.append(f"output {cell.output} in the netlist, {output} in the kit Liberty")
    solved = {(arc.pin, arc.state): arc for arc in find_arcs(cell)}
    implied = {(arc.pin, arc.state): arc for arc in arcs_of_function(function, cell.inputs, cell.output, cell.name)}
    for key in sorted(solved.keys() | implied.keys()):
        arc = solved.get(key) or implied[key]
        where = f"{arc.name} at {arc.state_text}"
        if key not in implied:
            differences.append(f"{where}: {solved[key].sense} in the DC solve, no arc in the kit function")
        elif key not in solved:
            differences.append(f"{where}: {implied[key].sense} in the kit function, no arc in the DC solve")
        elif solved[key].sense != implied[key].sense:
            differences.append(f"{where}: {solved[key].sense} in the DC solve, {implied[key].sense} in the kit function")
    if differences:
        raise ArcError(f"{short_name(cell.name)}: arcs differ from the kit function {function!r} "
                       f"of {corner.liberty}:\n  " + "\n  ".join(differences))
