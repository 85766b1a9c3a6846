"""Sensitised arcs of a cell, derived from its Liberty function strings."""

import re
from collections import Counter
from dataclasses import dataclass, replace
from itertools import product


class ExpressionError(ValueError):
    pass


class ArcError(ValueError):
    pass


# Liberty boolean expressions

_EXPRESSION_TOKEN = re.compile(
    r"\s*(?:([A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?)|([01])(?![A-Za-z0-9_])|([!'&*|+^()]))")


class _Parser:
    """Inversion binds first, then XOR, then AND, then OR, and juxtaposed operands (A B) are an AND.

    That is the precedence the Liberty Reference Manual gives for the function attribute of the pin group.
    """

    def __init__(self, text):
        self.text = text
        self.tokens = []
        position = 0
        while text[position:].strip():
            match = _EXPRESSION_TOKEN.match(text, position)
            if match is None:
                self.fail(f"cannot read {text[position:].strip()[:10]!r}")
            name, constant, operator = match.groups()
            if name is not None:
                self.tokens.append(("name", name))
            elif constant is not None:
                self.tokens.append(("constant", int(constant)))
            else:
                self.tokens.append(("operator", operator))
            position = match.end()
        self.position = 0

    def fail(self, message):
        raise ExpressionError(f"{message} in {self.text!r}")

    def parse(self):
        if not self.tokens:
            self.fail("empty expression")
        tree = self.either()
        if self.position != len(self.tokens):
            self.fail(f"unexpected {self.tokens[self.position][1]!r}")
        return tree

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def either(self):
        tree = self.both()
        while self.peek() in (("operator", "|"), ("operator", "+")):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while True:
            kind, text = self.peek()
            if (kind, text) in (("operator", "&"), ("operator", "*")):
                self.take()
            elif not (kind in ("name", "constant") or text in ("!", "(")):
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.unary()
        while self.peek() == ("operator", "^"):
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        kind, text = self.take()
        if (kind, text) == ("operator", "!"):
            tree = ("not", self.unary())
        elif kind == "name":
            tree = ("pin", text)
        elif kind == "constant":
            tree = ("constant", text)
        elif (kind, text) == ("operator", "("):
            tree = self.either()
            if self.take() != ("operator", ")"):
                self.fail("unbalanced '('")
        elif kind is None:
            self.fail("missing operand at the end")
        else:
            self.fail(f"unexpected {text!r}")

        while self.peek() == ("operator", "'"):
            self.take()
            tree = ("not", tree)
        return tree


def _names(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(_names(branch) for branch in tree[1:]))


def _value(tree, levels):
    operator = tree[0]
    if operator == "pin":
        return 1 if levels[tree[1]] else 0
    if operator == "constant":
        return tree[1]
    if operator == "not":
        return 1 - _value(tree[1], levels)
    left = _value(tree[1], levels)
    right = _value(tree[2], levels)
    if operator == "and":
        return left & right
    if operator == "or":
        return left | right
    return left ^ right


class Expression:
    def __init__(self, text):
        self.text = text
        self.tree = _Parser(text).parse()
        self.pins = frozenset(_names(self.tree))

    def evaluate(self, levels):
        missing = self.pins - set(levels)
        if missing:
            raise ExpressionError(f"no level for {', '.join(sorted(missing))} in {self.text!r}")
        return _value(self.tree, levels)


# Arcs

@dataclass(frozen=True)
class Arc:
    """One input, one output and a side state under which the input moves the output.

    A combinational arc has the edges rise and fall (of the output). A three_state arc
    is one arc per side state of an input that turns the driver on and off, and its two
    edges are enable and disable. Its sense relates the input to the enable, so
    negative_unate means that a rising input turns the driver off.
    output_levels holds the output level for input 0 and input 1, None where the
    output is in high impedance.
    """

    cell: str
    input: str
    output: str
    side: dict
    kind: str
    sense: str
    name: str
    output_levels: tuple


def _parse(cell, pin, attribute):
    text = getattr(pin, attribute)
    try:
        return Expression(text)
    except ExpressionError as error:
        line = pin.lines.get(attribute, pin.line)
        raise ArcError(f"{cell.path}:{line}: {attribute} of {cell.name} pin {pin.name}: {error}") from None


def _output_arcs(cell, pin, inputs):
    function = _parse(cell, pin, "function")
    three_state = _parse(cell, pin, "three_state") if pin.three_state is not None else None
    support = set(function.pins) | (three_state.pins if three_state else set())
    unknown = support - set(inputs)
    if unknown:
        line = pin.lines.get("function", pin.line)
        raise ArcError(f"{cell.path}:{line}: {cell.name} pin {pin.name} depends on "
                       f"{', '.join(sorted(unknown))}, which is not an input")

    def level(state):
        if three_state is not None and three_state.evaluate(state):
            return None
        return function.evaluate(state)

    arcs = []
    for moving in inputs:
        others = [name for name in inputs if name != moving]
        for values in product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            levels = (level({**side, moving: 0}), level({**side, moving: 1}))
            if None not in levels and levels[0] != levels[1]:
                kind = "combinational"
                sense = "positive_unate" if levels[1] > levels[0] else "negative_unate"
            elif (levels[0] is None) != (levels[1] is None):
                kind = "three_state"
                sense = "negative_unate" if levels[1] is None else "positive_unate"
            else:
                continue
            arcs.append(Arc(cell.name, moving, pin.name, side, kind, sense, "", levels))
    return arcs


def _check_timing(cell, pin, arcs):
    """Compare the derived arcs with the timing groups that the kit Liberty gives the pin."""
    def pins_and_senses(groups):
        found = {}
        for timing in groups:
            for related in timing.related_pin.split():
                found.setdefault(related, set()).add(timing.timing_sense)
        return found

    # A timing group without timing_type is combinational in Liberty
    combinational = pins_and_senses(timing for timing in pin.timing
                                     if timing.timing_type in (None, "combinational"))
    enable = pins_and_senses(timing for timing in pin.timing
                             if timing.timing_type == "three_state_enable")
    disable = pins_and_senses(timing for timing in pin.timing
                              if timing.timing_type == "three_state_disable")

    derived = {}
    derived_three_state = {}
    for arc in arcs:
        target = derived if arc.kind == "combinational" else derived_three_state
        target.setdefault(arc.input, set()).add(arc.sense)

    problems = []
    for related in sorted(set(combinational) | set(derived)):
        given = combinational.get(related, set())
        found = derived.get(related, set())
        if "non_unate" in given:
            given = (given - {"non_unate"}) | {"positive_unate", "negative_unate"}
        if given != found:
            problems.append(f"{related} has {sorted(found)} from the function "
                            f"but {sorted(given)} in its timing groups")
    for related in sorted(set(enable) | set(disable) | set(derived_three_state)):
        found = derived_three_state.get(related, set())
        if related not in enable or related not in disable or enable[related] != found:
            problems.append(f"{related} has enable {sorted(found)} from three_state "
                            f"but {sorted(enable.get(related, set()))} in its timing groups, "
                            f"{'with' if related in disable else 'without'} a disable group")
    if problems:
        raise ArcError(f"{cell.path}:{pin.line}: {cell.name} pin {pin.name}: " + "; ".join(problems))


# Arc keys: one spelling in IBIS model names, deck names, records and pending rows

def arc_key(moving, side):
    """B1 with side {A1: 0, A2: 1} is B1_A1_0_A2_1; the side pins go in sorted order."""
    return moving + "".join(f"_{pin}_{side[pin]}" for pin in sorted(side))


def parse_arc_key(key, inputs):
    """The moving input and side state of a key, given the cell's input names (which may hold '_')."""
    names = "|".join(re.escape(name) for name in sorted(inputs, key=len, reverse=True))
    match = re.fullmatch(rf"({names})((?:_(?:{names})_[01])*)", key)
    if match is None:
        raise ArcError(f"{key!r} is not an arc key over the inputs {', '.join(sorted(inputs))}")
    moving = match.group(1)
    pairs = re.findall(rf"_({names})_([01])", match.group(2))
    side = {pin: int(value) for pin, value in pairs}
    if moving in side or len(side) != len(pairs) or [pin for pin, _ in pairs] != sorted(side):
        raise ArcError(f"{key!r} repeats a pin, holds the moving input or is out of order")
    return moving, side


def list_arcs(cell):
    """Arcs of a LibertyCell, named by the input alone when it has a single side state, else by arc_key."""
    inputs = sorted(name for name, pin in cell.pins.items() if pin.direction == "input")
    arcs = []
    for output in sorted(cell.pins):
        pin = cell.pins[output]
        if pin.direction not in ("output", "inout") or pin.function is None:
            continue
        found = _output_arcs(cell, pin, inputs)
        _check_timing(cell, pin, found)
        arcs += found
    if not arcs:
        raise ArcError(f"{cell.path}:{cell.line}: {cell.name} has no sensitised arc")

    counts = Counter(arc.input for arc in arcs)
    named = [replace(arc, name=arc_key(arc.input, arc.side if counts[arc.input] > 1 else {}))
             for arc in arcs]

    repeated = [name for name, count in Counter(arc.name for arc in named).items() if count > 1]
    if repeated:
        raise ArcError(f"{cell.path}:{cell.line}: {cell.name} arc names repeat: {', '.join(repeated)}")
    return named


def edges(arc):
    return ("rise", "fall") if arc.kind == "combinational" else ("enable", "disable")


def drive_levels(arc, edge):
    """Start and end level of every input for one edge of the arc, side pins held."""
    if edge not in edges(arc):
        raise ArcError(f"{arc.cell} arc {arc.name} has no {edge} edge")

    if edge in ("rise", "fall"):
        start = arc.output_levels.index(0 if edge == "rise" else 1)
    else:
        off = arc.output_levels.index(None)
        start = off if edge == "enable" else 1 - off

    levels = {pin: (value, value) for pin, value in arc.side.items()}
    levels[arc.input] = (start, 1 - start)
    return dict(sorted(levels.items()))


def output_high_input(arc):
    if 1 not in arc.output_levels:
        raise ArcError(f"{arc.cell} arc {arc.name} never drives the output high")
    return arc.output_levels.index(1)
