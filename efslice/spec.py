"""Cell specs: function, switch networks, legs and drive."""

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from .files import read_toml

NAME_PREFIX = "efslice__"
POWER_PORTS = ["VGND", "VNB", "VPB", "VPWR"]
NETWORK_KEYS = ["pull_down", "pull_up"]
PMOS_STYLES = ["shared", "row"]
REQUIRED_KEYS = ["name", "function", "inputs", "output", "pull_down", "legs", "drive", "pmos"]
OPTIONAL_KEYS = ["pull_up", "widths", "equal_fingers"]

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class SpecError(ValueError):
    pass


class ParseError(ValueError):
    pass


@dataclass
class CellSpec:
    name: str
    short: str
    function: str
    inputs: list
    output: str
    pull_down: object
    pull_up: object
    legs: dict
    drive: float
    pmos: str
    widths: dict = field(default_factory=dict)
    equal_fingers: dict = field(default_factory=dict)
    path: Path = None
    logic: object = None

    @property
    def ports(self):
        return [*self.inputs, *POWER_PORTS, self.output]

    def value(self, vector):
        return evaluate(self.logic, vector)


# Tokens

def tokenize(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, symbol = match.groups()
        tokens.append(name if name is not None else symbol)
        position = match.end()
    return tokens


class Tokens:
    def __init__(self, text):
        if not isinstance(text, str):
            raise ParseError(f"expected a string, got {text!r}")
        self.text = text
        self.items = tokenize(text)
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise ParseError(f"unexpected end of {self.text!r}")
        if expected is not None and token != expected:
            raise ParseError(f"expected {expected!r} but found {token!r} in {self.text!r}")
        self.index += 1
        return token

    def identifier(self):
        token = self.take()
        if not IDENTIFIER.fullmatch(token):
            raise ParseError(f"expected a name but found {token!r} in {self.text!r}")
        return token

    def finish(self):
        if self.peek() is not None:
            raise ParseError(f"unexpected {self.peek()!r} in {self.text!r}")


# Boolean function, ! before & before |

def parse_function(text):
    tokens = Tokens(text)
    tree = parse_or(tokens)
    tokens.finish()
    return tree


def parse_or(tokens):
    terms = [parse_and(tokens)]
    while tokens.peek() == "|":
        tokens.take()
        terms.append(parse_and(tokens))
    return terms[0] if len(terms) == 1 else ("or", tuple(terms))


def parse_and(tokens):
    factors = [parse_unary(tokens)]
    while tokens.peek() == "&":
        tokens.take()
        factors.append(parse_unary(tokens))
    return factors[0] if len(factors) == 1 else ("and", tuple(factors))


def parse_unary(tokens):
    if tokens.peek() == "!":
        tokens.take()
        return ("not", parse_unary(tokens))
    if tokens.peek() == "(":
        tokens.take()
        tree = parse_or(tokens)
        tokens.take(")")
        return tree
    return ("input", tokens.identifier())


def evaluate(tree, vector):
    kind = tree[0]
    if kind == "input":
        return vector[tree[1]]
    if kind == "not":
        return not evaluate(tree[1], vector)
    if kind == "and":
        return all(evaluate(term, vector) for term in tree[1])
    return any(evaluate(term, vector) for term in tree[1])


def function_inputs(tree):
    if tree[0] == "input":
        return [tree[1]]
    if tree[0] == "not":
        return function_inputs(tree[1])
    return [name for term in tree[1] for name in function_inputs(term)]


# Switch networks

def parse_network(text):
    tokens = Tokens(text)
    tree = parse_member(tokens)
    tokens.finish()
    return tree


def parse_member(tokens):
    name = tokens.identifier()
    if tokens.peek() != "(":
        return name
    if name not in ("series", "parallel"):
        raise ParseError(f"unknown group {name!r} in {tokens.text!r}")
    tokens.take("(")
    members = [parse_member(tokens)]
    while tokens.peek() == ",":
        tokens.take()
        members.append(parse_member(tokens))
    tokens.take(")")
    return (name, tuple(members))


def devices(network):
    if isinstance(network, str):
        return [network]
    return [name for member in network[1] for name in devices(member)]


def dual(network):
    if isinstance(network, str):
        return network
    kind = "parallel" if network[0] == "series" else "series"
    return (kind, tuple(dual(member) for member in network[1]))


def conducts(network, on):
    if isinstance(network, str):
        return on[network]
    results = (conducts(member, on) for member in network[1])
    return all(results) if network[0] == "series" else any(results)


def format_network(network):
    if isinstance(network, str):
        return network
    return f"{network[0]}({', '.join(format_network(member) for member in network[1])})"


# Loading

def load_cell(path):
    path = Path(path)
    data = read_toml(path, SpecError)

    short = path.parent.name
    label = data.get("name") if isinstance(data.get("name"), str) else short

    def fail(message):
        raise SpecError(f"{path}: {label}: {message}")

    for key in REQUIRED_KEYS:
        if key not in data:
            fail(f"missing key {key}")
    for key in data:
        if key not in REQUIRED_KEYS + OPTIONAL_KEYS:
            fail(f"unknown key {key}")

    # Names and ports
    name = data["name"]
    if name != NAME_PREFIX + short:
        fail(f"name must be {NAME_PREFIX + short!r} to match its folder")

    inputs = data["inputs"]
    if not isinstance(inputs, list) or not inputs:
        fail("inputs must be a non-empty list of names")
    for port in inputs:
        if not isinstance(port, str) or not IDENTIFIER.fullmatch(port):
            fail(f"inputs: {port!r} is not a name")
        if port in POWER_PORTS or port in ("series", "parallel"):
            fail(f"inputs: {port!r} is a reserved name")
    if len(set(inputs)) != len(inputs):
        fail("inputs: a name is listed twice")

    output = data["output"]
    if not isinstance(output, str) or not IDENTIFIER.fullmatch(output):
        fail(f"output: {output!r} is not a name")
    if output in inputs or output in POWER_PORTS:
        fail(f"output: {output!r} clashes with another port")

    # Function
    try:
        logic = parse_function(data["function"])
    except ParseError as error:
        fail(f"function: {error}")
    for port in function_inputs(logic):
        if port not in inputs:
            fail(f"function: unknown input {port}")

    # Networks
    networks = {}
    for key in NETWORK_KEYS:
        if key not in data:
            continue
        try:
            networks[key] = parse_network(data[key])
        except ParseError as error:
            fail(f"{key}: {error}")
        used = devices(networks[key])
        for port in used:
            if port not in inputs:
                fail(f"{key}: unknown input {port}")
        for port in inputs:
            if used.count(port) != 1:
                fail(f"{key}: input {port} must appear exactly once, not {used.count(port)} times")
    if "pull_up" not in networks:
        networks["pull_up"] = dual(networks["pull_down"])

    # Sizing options
    legs = data["legs"]
    if isinstance(legs, dict):
        for key in legs:
            if key not in NETWORK_KEYS:
                fail(f"legs: unknown key {key}")
        for key in NETWORK_KEYS:
            if key not in legs:
                fail(f"legs: missing key {key}")
    else:
        legs = {key: legs for key in NETWORK_KEYS}
    for key, count in legs.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            fail(f"legs: {key} is {count!r}, must be a whole number of at least 1")

    drive = data["drive"]
    if isinstance(drive, bool) or not isinstance(drive, (int, float)) or drive <= 0:
        fail(f"drive is {drive!r}, must be a positive number")

    pmos = data["pmos"]
    if pmos not in PMOS_STYLES:
        fail(f"pmos is {pmos!r}, must be one of {PMOS_STYLES}")

    widths = data.get("widths", {})
    if not isinstance(widths, dict):
        fail("widths must be a table")
    for key, table in widths.items():
        if key not in NETWORK_KEYS or not isinstance(table, dict):
            fail(f"widths: unknown table {key}")
        for port, units in table.items():
            if port not in inputs:
                fail(f"widths.{key}: unknown input {port}")
            if isinstance(units, bool) or not isinstance(units, (int, float)) or units <= 0:
                fail(f"widths.{key}.{port} is {units!r}, must be a positive number")

    # Pairs of devices whose fingers share a diffusion edge
    equal = data.get("equal_fingers", {})
    if not isinstance(equal, dict):
        fail("equal_fingers must be a table")
    for key, pairs in equal.items():
        if key not in NETWORK_KEYS:
            fail(f"equal_fingers: unknown network {key}")
        if not isinstance(pairs, list):
            fail(f"equal_fingers.{key} must be a list of pairs of inputs")
        for pair in pairs:
            if (not isinstance(pair, list) or len(pair) != 2
                    or not all(isinstance(port, str) for port in pair)):
                fail(f"equal_fingers.{key}: {pair!r} is not a pair of inputs")
            for port in pair:
                if port not in inputs:
                    fail(f"equal_fingers.{key}: unknown input {port}")
            if pair[0] == pair[1]:
                fail(f"equal_fingers.{key}: {pair[0]} is paired with itself")

    spec = CellSpec(
        name=name, short=short, function=data["function"], inputs=list(inputs), output=output,
        pull_down=networks["pull_down"], pull_up=networks["pull_up"], legs=dict(legs),
        drive=drive, pmos=pmos, widths={key: dict(table) for key, table in widths.items()},
        equal_fingers={key: [tuple(pair) for pair in pairs] for key, pairs in equal.items()},
        path=path, logic=logic)

    mismatch = check_networks(spec)
    if mismatch:
        fail(mismatch)
    return spec


def check_networks(spec):
    """Return a message for the first input vector where a network disagrees with the function."""
    for bits in itertools.product([0, 1], repeat=len(spec.inputs)):
        vector = dict(zip(spec.inputs, bits))
        value = 1 if spec.value(vector) else 0
        down = conducts(spec.pull_down, {port: bit == 1 for port, bit in vector.items()})
        up = conducts(spec.pull_up, {port: bit == 0 for port, bit in vector.items()})
        where = " ".join(f"{port}={bit}" for port, bit in vector.items())
        for key, conducting, wanted in [("pull_down", down, value == 0), ("pull_up", up, value == 1)]:
            if conducting and not wanted:
                return f"{key} conducts at {where} where {spec.output} = {value}"
            if wanted and not conducting:
                return f"{key} does not conduct at {where} where {spec.output} = {value}"
    return None
