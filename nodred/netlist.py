import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

GROUND = "0"

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# accept only farad and ohm as units, because ngspice reads other letters
# such as a (atto) or mil as scale factors and a free unit would hide them
_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?(f|ohms?)?",
                    re.IGNORECASE)
_INLINE_COMMENT = re.compile(r";|\s\$(?=\s|$)")


class NetlistError(ValueError):
    def __init__(self, message, problems=()):
        super().__init__(message)
        self.problems = list(problems)


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple[str, str]
    value: float
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    path: str
    line: int
    resistors: list[Element] = field(default_factory=list)
    capacitors: list[Element] = field(default_factory=list)

    def elements(self):
        return sorted(self.resistors + self.capacitors, key=lambda element: element.line)


def parse_value(text):
    """Read a SPICE number with an optional scale suffix and unit."""
    match = _VALUE.fullmatch(text)
    if match is None:
        raise ValueError(f"bad value {text!r}")
    number, suffix, _ = match.groups()
    value = float(number) * (_SCALE[suffix.lower()] if suffix else 1.0)
    if not math.isfinite(value):
        raise ValueError(f"bad value {text!r}")
    return value


def logical_lines(path):
    lines = []
    ended = None
    raw = Path(path).read_bytes().splitlines()
    for number, data in enumerate(raw, start=1):
        try:
            text = data.decode("utf-8")
        except UnicodeDecodeError:
            raise NetlistError(f"{path}:{number}: line is not UTF-8 text") from None
        text = _INLINE_COMMENT.split(text, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if ended is not None:
            raise NetlistError(f"{path}:{number}: text after .end on line {ended}")
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1].extend(text[1:].split())
            continue
        lines.append((number, text.split()))
        if text.lower().split()[0] == ".end":
            ended = number
    return lines, len(raw)


def read(path):
    """Read every subcircuit of an extracted net file, refusing anything it does not know."""
    path = str(path)
    lines, last_line = logical_lines(path)
    circuits = {}
    current = None
    names = {}
    spellings = {}

    def fail(line, message):
        raise NetlistError(f"{path}:{line}: {message}")

    def note_node(node, line):
        if node.lower() == "gnd":
            fail(line, f"node {node} is ground to ngspice, write 0")
        known = spellings.setdefault(node.lower(), node)
        if known != node:
            fail(line, f"nodes {known} and {node} differ only in case, which SPICE takes as one")

    for line, tokens in lines:
        keyword = tokens[0].lower()

        if keyword == ".subckt":
            if current is not None:
                fail(line, f".subckt inside subcircuit {current.name} (line {current.line})")
            if len(tokens) < 2 or any("=" in token for token in tokens):
                fail(line, "garbled .subckt line, expected .subckt NAME PORT...")
            name, ports = tokens[1], tokens[2:]
            if not ports:
                fail(line, f"subcircuit {name} has no port")
            for other in circuits.values():
                if other.name.lower() == name.lower():
                    fail(line, f"subcircuit {name} is defined twice (line {other.line})")
            current = Subcircuit(name=name, ports=ports, path=path, line=line)
            names, spellings = {}, {}
            for index, port in enumerate(ports):
                if port in ports[:index]:
                    fail(line, f"port {port} is listed twice")
                if port == GROUND:
                    fail(line, "ground cannot be a port")
                note_node(port, line)

        elif keyword == ".ends":
            if current is None:
                fail(line, ".ends without .subckt")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1].lower() != current.name.lower()):
                fail(line, f".ends does not close subcircuit {current.name} (line {current.line})")
            circuits[current.name] = current
            current = None

        elif keyword == ".end":
            if len(tokens) > 1:
                fail(line, "garbled .end line")
            if current is not None:
                fail(line, f".end inside subcircuit {current.name} (line {current.line})")

        elif keyword.startswith("."):
            fail(line, f"control line {tokens[0]} is not supported")

        else:
            kind = keyword[0]
            if kind not in "rc":
                fail(line, f"element {tokens[0]} is not a resistor or capacitor")
            if current is None:
                fail(line, f"element {tokens[0]} is outside a subcircuit")
            if len(tokens) != 4:
                fail(line, f"garbled element line, expected {tokens[0]} NODE NODE VALUE")
            name, first, second, text = tokens
            if name.lower() in names:
                fail(line, f"element {name} is defined twice (line {names[name.lower()]})")
            names[name.lower()] = line
            try:
                value = parse_value(text)
            except ValueError as error:
                fail(line, f"element {name}: {error}")
            for node in (first, second):
                note_node(node, line)
            if first == second:
                fail(line, f"element {name} has both ends on node {first}")
            element = Element(name=name, nodes=(first, second), value=value, line=line)
            (current.resistors if kind == "r" else current.capacitors).append(element)

    if current is not None:
        fail(current.line, f"subcircuit {current.name} has no .ends (file ends on line {last_line})")
    if last_line == 0:
        fail(1, "file is empty")
    if not circuits:
        fail(last_line, "file holds no subcircuit")
    return circuits


def _reached(subckt, driver):
    neighbours = defaultdict(set)
    for resistor in subckt.resistors:
        first, second = resistor.nodes
        if GROUND not in resistor.nodes:
            neighbours[first].add(second)
            neighbours[second].add(first)
    reached = {driver}
    frontier = [driver]
    while frontier:
        node = frontier.pop()
        for other in neighbours[node] - reached:
            reached.add(other)
            frontier.append(other)
    return reached


def check(subckt, driver, sinks):
    """Check an extracted net as a fixture, raising one NetlistError that lists every problem."""
    problems = []
    expected = [driver, *sinks]
    head = subckt.line

    # driver and sink ports
    if not sinks:
        problems.append((head, f"no sink port, the net needs one or more besides driver {driver}"))
    for index, name in enumerate(expected):
        if name in expected[:index]:
            problems.append((head, f"{name} is given twice as driver or sink"))
    for name in expected:
        if name not in subckt.ports:
            problems.append((head, f"port {name} is missing from the subcircuit"))
    for name in subckt.ports:
        if name not in expected:
            problems.append((head, f"port {name} is neither the driver nor a sink"))
    if sorted(subckt.ports) == sorted(expected) and subckt.ports != expected:
        problems.append((head, f"ports are in the order {' '.join(subckt.ports)}, "
                               f"expected {' '.join(expected)}"))

    # reach through resistors
    reached = _reached(subckt, driver)
    for name in expected:
        if name in subckt.ports and name not in reached:
            problems.append((head, f"port {name} is not reached from {driver} through resistors"))
    floating = {}
    for element in subckt.elements():
        for node in element.nodes:
            if node != GROUND and node not in reached and node not in subckt.ports:
                floating.setdefault(node, element.line)
    for node, line in floating.items():
        problems.append((line, f"node {node} is not reached from {driver} through resistors"))

    # element values
    for resistor in subckt.resistors:
        if GROUND in resistor.nodes:
            problems.append((resistor.line, f"resistor {resistor.name} goes to ground"))
        if not resistor.value > 0:
            problems.append((resistor.line, f"resistor {resistor.name} is {resistor.value:g} ohm"))
    grounded = defaultdict(list)
    for capacitor in subckt.capacitors:
        if GROUND in capacitor.nodes:
            node = capacitor.nodes[0] if capacitor.nodes[1] == GROUND else capacitor.nodes[1]
            grounded[node].append(capacitor)
    for node, capacitors in grounded.items():
        total = math.fsum(capacitor.value for capacitor in capacitors)
        if total < 0:
            lines = ", ".join(str(capacitor.line) for capacitor in capacitors)
            problems.append((capacitors[0].line, f"node {node} has total grounded capacitance "
                                                 f"{total:.6g} F (lines {lines})"))

    if problems:
        listing = [f"{subckt.path}:{line}: {text}" for line, text in problems]
        raise NetlistError(f"{subckt.path}:{head}: subcircuit {subckt.name} fails the fixture "
                           f"check with {len(problems)} problem(s)\n" + "\n".join(listing), listing)
