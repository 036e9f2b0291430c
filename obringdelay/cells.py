import itertools
import os
import re
import tomllib
from dataclasses import dataclass

from . import kits, netlists
from .errors import ObringdelayError

CELL_FOLDER = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells")
SOURCE_KEYS = {"output", "function", "drive"}
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'*&+|^()]))")
OPERAND_START = ("name", "constant", "(", "!")


class CellError(ObringdelayError):
    pass


@dataclass(frozen=True)
class SideState:
    pin: str
    others: tuple
    sense: str

    @property
    def label(self):
        return " ".join(f"{name}={value}" for name, value in self.others) or "none"


@dataclass(frozen=True)
class Cell:
    name: str
    output: str
    function: str
    drive: float
    inputs: tuple
    pins: tuple
    rails: tuple = tuple(kits.ASAP7.rails.items())

    def full_name(self, flavour):
        return netlists.cell_name(self.name, flavour)

    def side_states(self):
        return side_states(self.function, self.inputs)


def tokens(text):
    found = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CellError(f"function {text!r}: cannot read {text[position:].strip()!r}")
        name, constant, operator = match.groups()
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("constant", int(constant)))
        else:
            found.append((operator, operator))
        position = match.end()
    if not found:
        raise CellError("function is empty")
    return found


class Parser:
    """Liberty function syntax; from loosest to tightest: + |, then * & and a blank, then ^, then ! and '"""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def fail(self, message):
        raise CellError(f"function {self.text!r}: {message}")

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            self.fail(f"unexpected {self.tokens[self.position][1]!r}")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in ("+", "|"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while self.peek() in ("*", "&") or self.peek() in OPERAND_START:
            if self.peek() in ("*", "&"):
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
        if kind == "(":
            self.take()
            tree = self.either()
            if self.peek() != ")":
                self.fail("a parenthesis is not closed")
            self.take()
            return tree
        if kind in ("name", "constant"):
            return self.take()
        self.fail(f"{self.tokens[self.position][1]!r} where an operand is expected")


def parse(text):
    return Parser(text).parse()


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(names(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        return values[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def truth_table(function, inputs):
    tree = parse(function)
    unknown = names(tree) - set(inputs)
    if unknown:
        raise CellError(f"function {function!r} names {', '.join(sorted(unknown))}, which the cell has not")
    return {values: evaluate(tree, dict(zip(inputs, values))) for values in itertools.product((0, 1), repeat=len(inputs))}


def side_states(function, inputs):
    """{pin: [SideState]}: every assignment of the other inputs under which the output follows pin"""
    table = truth_table(function, inputs)
    found = {}
    for index, pin in enumerate(inputs):
        others = [name for name in inputs if name != pin]
        states = []
        for values in itertools.product((0, 1), repeat=len(others)):
            low = table[values[:index] + (0,) + values[index:]]
            high = table[values[:index] + (1,) + values[index:]]
            if low != high:
                states.append(SideState(pin, tuple(zip(others, values)),
                                        "positive_unate" if high > low else "negative_unate"))
        if not states:
            raise CellError(f"function {function!r} does not depend on input {pin}")
        found[pin] = states
    return found


def name_drive(name, kit=kits.ASAP7):
    try:
        return kit.drive(name)
    except kits.KitError as error:
        raise CellError(str(error)) from None


def read_source(name, folder=CELL_FOLDER, kit=kits.ASAP7):
    path = os.path.join(folder, f"{name}.toml")
    try:
        with open(path, "rb") as handle:
            source = tomllib.load(handle)
    except FileNotFoundError:
        raise CellError(f"{path}: cell source not found")
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}")
    if set(source) != SOURCE_KEYS:
        raise CellError(f"{path}: expected the keys {', '.join(sorted(SOURCE_KEYS))}, found "
                        f"{', '.join(sorted(source)) or 'none'}")
    if not all(isinstance(source[key], str) and source[key].strip() for key in ("output", "function")):
        raise CellError(f"{path}: output and function must be text")
    if not isinstance(source["drive"], (int, float)) or source["drive"] != name_drive(name, kit):
        raise CellError(f"{path}: drive {source['drive']!r} does not match the name, which gives "
                        f"{name_drive(name, kit):g}")
    return source


def load(name, flavour, netlist_text, folder=CELL_FOLDER):
    """the cell source checked against the kit's subcircuit line, whose order the pins keep"""
    kit = kits.for_flavour(flavour)
    source = read_source(name, folder, kit)
    pins = tuple(netlists.pins(netlist_text, kit.cell_name(name, flavour)))
    missing = [pin for pin in (*kit.rails, source["output"]) if pin not in pins]
    if missing:
        raise CellError(f"{name}: the subcircuit has no pin {', '.join(missing)}")
    inputs = tuple(pin for pin in pins if pin not in (*kit.rails, source["output"]))
    tree = parse(source["function"])
    named = names(tree)
    if named - set(inputs):
        raise CellError(f"{name}: function {source['function']!r} names {', '.join(sorted(named - set(inputs)))}, "
                        f"which the subcircuit has not")
    if set(inputs) - named:
        raise CellError(f"{name}: function {source['function']!r} leaves out input "
                        f"{', '.join(pin for pin in inputs if pin not in named)}")
    return Cell(name, source["output"], source["function"], float(source["drive"]), inputs, pins,
                tuple(kit.rails.items()))


def load_all(flavour, netlist_text, cell_names=None, folder=CELL_FOLDER):
    names = kits.for_flavour(flavour).cells if cell_names is None else cell_names
    return [load(name, flavour, netlist_text, folder) for name in names]


def spice_nodes(cell, nets):
    """the nodes of one instance in the order of the kit's subcircuit line: power pins on their rail (vdd or 0), and
    every other pin on the node that nets gives it"""
    rails = dict(cell.rails)
    missing = [pin for pin in cell.pins if pin not in rails and pin not in nets]
    unknown = [pin for pin in nets if pin not in cell.pins or pin in rails]
    if missing or unknown:
        raise CellError(f"{cell.name}: no node for pin {', '.join(missing)}" if missing else
                        f"{cell.name}: no signal pin {', '.join(unknown)}")
    return " ".join(rails[pin] if pin in rails else nets[pin] for pin in cell.pins)


def connections(cell, state, pin_node, output_node):
    """the nodes of a cell whose pin follows pin_node, with the other inputs tied to the rails of the side state"""
    return spice_nodes(cell, {state.pin: pin_node, cell.output: output_node,
                              **{pin: "vdd" if value else "0" for pin, value in state.others}})
