import functools
import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import networkx
import numpy as np
import pytest
from spicelib import SpiceEditor

from nodred import cases, corners, liberty, netlist, techfile
from nodred.extract import magic_version

FIXTURES = Path(__file__).parent / "cases"
TABLE = cases.load()
CORNERS = corners.load()
SUFFIX = {"nominal": "nom", "maximum": "max", "minimum": "min"}
GENERATOR = "nodred extract"

SEGMENT_TOLERANCE = 1e-4

# the segment pairs met the technology file to 4.5e-6 at worst (six printed digits per
# resistor), so 2e-5 leaves a factor four and stays far inside the 13.8 % between the nearest corners
PAIR_TOLERANCE = 2e-5

_TRUNK_LINE = re.compile(r"\* trunk (\w+) (\d+\.?\d*) um long, (\d+\.?\d*) um wide, labelled every (\d+\.?\d*) um")
_SOURCE_LINE = re.compile(r"\* extracted by (.+?) \(.*\) with Magic (\d+\.\d+\.\d+), styles (.+)")
_STYLE = re.compile(r"(\w+) (\w+\(\w*\))")
_TRUNK_NODE = re.compile(r"trunk_(\d+)")


class FixtureError(Exception):
    pass


@dataclass(frozen=True)
class Header:
    generator: str
    magic: str
    styles: dict
    source_line: int
    layer: str
    trunk_um: float
    width_um: float
    segment_um: float
    trunk_line: int


@dataclass(frozen=True)
class Figures:
    length_um: float
    capacitance: float
    resistance: float


def fixture_path(case):
    return FIXTURES / f"{case.name}.spice"


def suffix(corner):
    return SUFFIX[corner.rc]


@functools.cache
def read_fixture(path):
    return netlist.read(path)


def read_header(path):
    """Generator, Magic version, styles and trunk of a fixture's comment header."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FixtureError(f"{path}: cannot read the fixture ({error.strerror})") from None

    # header lines
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("*"):
            break
        for key, opening in (("source", "* extracted by "), ("trunk", "* trunk ")):
            if line.startswith(opening):
                if key in found:
                    raise FixtureError(f"{path}:{number}: second '{opening.strip()}' line (first on line {found[key][0]})")
                found[key] = (number, line)
    for key, opening in (("source", "* extracted by"), ("trunk", "* trunk")):
        if key not in found:
            raise FixtureError(f"{path}: the header has no '{opening}' line")

    # generator and styles
    number, line = found["source"]
    source = _SOURCE_LINE.fullmatch(line.rstrip())
    if source is None:
        raise FixtureError(f"{path}:{number}: unreadable source line, expected "
                           "'* extracted by GENERATOR (SCRIPT) with Magic X.Y.Z, styles SUFFIX STYLE, ...'")
    styles = {}
    for item in source[3].split(", "):
        style = _STYLE.fullmatch(item.strip())
        if style is None or style[1] in styles:
            raise FixtureError(f"{path}:{number}: unreadable or repeated style {item.strip()!r}")
        styles[style[1]] = style[2]

    # trunk
    trunk_number, line = found["trunk"]
    trunk = _TRUNK_LINE.fullmatch(line.rstrip())
    if trunk is None:
        raise FixtureError(f"{path}:{trunk_number}: unreadable trunk line, expected "
                           "'* trunk LAYER L um long, W um wide, labelled every S um'")
    return Header(source[1], source[2], styles, number, trunk[1], float(trunk[2]), float(trunk[3]),
                  float(trunk[4]), trunk_number)


def check_header(path, case, magic):
    """The header names the generator, this Magic version, the corners' styles and the case's trunk."""
    header = read_header(path)
    problems = []
    source = f"{path}:{header.source_line}"
    if header.generator != GENERATOR:
        problems.append(f"{source}: generator {header.generator!r}, expected {GENERATOR!r}")
    if header.magic != magic:
        problems.append(f"{source}: Magic {header.magic}, the machine has Magic {magic}")
    styles = {suffix(corner): corner.magic_style for corner in CORNERS}
    if header.styles != styles:
        problems.append(f"{source}: styles {header.styles}, the corner table gives {styles}")
    trunk = f"{path}:{header.trunk_line}"
    for quantity, got, wanted in (("layer", header.layer, case.trunk_layer),
                                  ("width", header.width_um, case.trunk_width_um),
                                  ("label pitch", header.segment_um, case.segment_um)):
        if got != wanted:
            problems.append(f"{trunk}: trunk {quantity} {got}, the case table gives {wanted}")
    if problems:
        raise FixtureError("\n".join(problems))


def check_ports(circuits, case, path):
    """The fixture holds exactly NET__nom, NET__max and NET__min, each with the case's ports in order."""
    names = {f"{case.name}__{suffix(corner)}" for corner in CORNERS}
    problems = []
    if missing := sorted(names - set(circuits)):
        problems.append(f"{path}: no subcircuit {', '.join(missing)}")
    for name, subckt in circuits.items():
        if name not in names:
            problems.append(f"{path}:{subckt.line}: subcircuit {name} is not one of {', '.join(sorted(names))}")
        elif subckt.ports != case.ports:
            problems.append(f"{path}:{subckt.line}: {name} has ports {' '.join(subckt.ports)}, "
                            f"expected {' '.join(case.ports)}")
    if problems:
        raise FixtureError("\n".join(problems))


def check_sink_pins(case, library, table=cases.TABLE):
    """Each sink's pin in the case table is its cell's clock pin in one Liberty file."""
    cells = liberty.read_cells(library, sorted({sink.cell for sink in case.sinks}))
    problems = []
    for index, sink in enumerate(case.sinks, 1):
        pin = liberty.clock_pin(cells[sink.cell])
        if pin != sink.pin:
            problems.append(f"{table}: {case.name} sink {index} ({sink.cell}) gives pin {sink.pin}, "
                            f"{library} marks {pin} as its clock pin")
    if problems:
        raise FixtureError("\n".join(problems))


def trunk_segments(subckt):
    """Resistors that join trunk_k and trunk_k+1 directly."""
    found = []
    for resistor in subckt.resistors:
        numbers = [_TRUNK_NODE.fullmatch(node) for node in resistor.nodes]
        if all(numbers) and abs(int(numbers[0][1]) - int(numbers[1][1])) == 1:
            found.append(resistor)
    return found


def check_segment_resistance(subckt, expected, tolerance=SEGMENT_TOLERANCE):
    """Every trunk_k to trunk_k+1 resistor equals the expected ohms within a relative tolerance."""
    segments = trunk_segments(subckt)
    if not segments:
        raise FixtureError(f"{subckt.path}:{subckt.line}: {subckt.name} has no resistor joining trunk_k and trunk_k+1")
    misses = [f"{subckt.path}:{resistor.line}: {resistor.name} is {resistor.value:.6g} ohm, "
              f"{resistor.value / expected - 1:+.2e} off {expected:.6g} ohm"
              for resistor in segments if abs(resistor.value / expected - 1) > tolerance]
    if misses:
        raise FixtureError("\n".join(misses))


def path_resistance(subckt, driver, sink):
    """Effective resistance from driver to sink through the subcircuit's resistors."""
    graph = networkx.MultiGraph()
    for resistor in subckt.resistors:
        graph.add_edge(*resistor.nodes, ohms=resistor.value)
    for port in (driver, sink):
        if port not in graph:
            raise FixtureError(f"{subckt.path}:{subckt.line}: {subckt.name} has no resistor on {port}")
    reached = networkx.node_connected_component(graph, driver)
    if sink not in reached:
        raise FixtureError(f"{subckt.path}:{subckt.line}: {subckt.name} does not join {driver} to {sink} through resistors")

    nodes = [node for node in reached if node != driver]
    index = {node: position for position, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, data in graph.subgraph(reached).edges(data=True):
        siemens = 1 / data["ohms"]
        for node, other in ((first, second), (second, first)):
            if node in index:
                conductance[index[node], index[node]] += siemens
                if other in index:
                    conductance[index[node], index[other]] -= siemens
    current = np.zeros(len(nodes))
    current[index[sink]] = 1.0
    return float(np.linalg.solve(conductance, current)[index[sink]])


def total_capacitance(subckt):
    return math.fsum(capacitor.value for capacitor in subckt.capacitors)


def segment_pairs(table=cases.TABLE):
    """(layer, short, long) segment cases of each trunk layer, ordered by trunk length."""
    by_layer = {}
    for case in cases.segments(table):
        by_layer.setdefault(case.trunk_layer, []).append(case)
    if not by_layer:
        raise FixtureError(f"{table}: no [[segment]] entries")
    pairs = []
    for layer, group in by_layer.items():
        names = ", ".join(case.name for case in group)
        if len(group) != 2:
            raise FixtureError(f"{table}: {len(group)} [[segment]] entries on {layer} ({names}), expected a pair")
        short, long = sorted(group, key=lambda case: max(sink.tap_um for sink in case.sinks))
        if max(sink.tap_um for sink in short.sinks) == max(sink.tap_um for sink in long.sinks):
            raise FixtureError(f"{table}: segments {names} have trunks of one length")
        if (short.driver, short.trunk_width_um, [sink.cell for sink in short.sinks]) != \
                (long.driver, long.trunk_width_um, [sink.cell for sink in long.sinks]):
            raise FixtureError(f"{table}: segments {names} differ in more than trunk length")
        pairs.append((layer, short, long))
    return pairs


def pair_figures(short_path, long_path, name_short, name_long, driver, sink):
    """Trunk length, capacitance and driver-to-sink resistance that the long segment adds."""
    short_header, long_header = read_header(short_path), read_header(long_path)
    length = long_header.trunk_um - short_header.trunk_um
    if not length > 0:
        raise FixtureError(f"{long_path}:{long_header.trunk_line}: trunk is not longer than "
                           f"{short_path}:{short_header.trunk_line}")
    short_subckt = netlist.read(short_path).get(name_short)
    long_subckt = netlist.read(long_path).get(name_long)
    for path, name, subckt in ((short_path, name_short, short_subckt), (long_path, name_long, long_subckt)):
        if subckt is None:
            raise FixtureError(f"{path}: no subcircuit {name}")
    return Figures(length,
                   total_capacitance(long_subckt) - total_capacitance(short_subckt),
                   path_resistance(long_subckt, driver, sink) - path_resistance(short_subckt, driver, sink))


def expected_figures(length_um, width_um, style, layer):
    area, fringe = techfile.wire_capacitance(style, layer)
    capacitance = length_um * (width_um * area + 2 * fringe) * 1e-18
    resistance = length_um / width_um * techfile.sheet_resistance(style, layer)
    return Figures(length_um, capacitance, resistance)


def check_pair(measured, expected, where, tolerance=PAIR_TOLERANCE):
    """Relative misses (capacitance, resistance) of a segment pair, raising past the tolerance."""
    misses, problems = [], []
    for quantity, got, wanted, unit in (("capacitance", measured.capacitance, expected.capacitance, "F"),
                                        ("resistance", measured.resistance, expected.resistance, "ohm")):
        miss = got / wanted - 1
        misses.append(miss)
        if abs(miss) > tolerance:
            problems.append(f"{where}: {quantity} difference {got:.6g} {unit}, the technology file gives "
                            f"{wanted:.6g} {unit} ({miss:+.2e}, limit {tolerance:g})")
    if problems:
        raise FixtureError("\n".join(problems))
    return tuple(misses)


def spicelib_disagreements(path):
    """Where spicelib's reading of a fixture differs from nodred.netlist.read."""
    ours = netlist.read(path)
    editor = SpiceEditor(str(path))
    problems = []
    theirs = editor.get_subcircuit_names()
    if sorted(theirs) != sorted(ours):
        problems.append(f"{path}: spicelib reads subcircuits {sorted(theirs)}, nodred {sorted(ours)}")
    for name in sorted(set(theirs) & set(ours)):
        subckt, circuit = ours[name], editor.get_subcircuit_named(name)

        # ports, from the .subckt line as spicelib keeps it, because spicelib 1.6.4 offers no port call
        ports = str(circuit.netlist[0]).split()[2:]
        if ports != subckt.ports:
            problems.append(f"{path}:{subckt.line}: spicelib reads ports {ports}, nodred {subckt.ports}")

        # elements
        elements = {element.name: element for element in subckt.elements()}
        names = circuit.get_components()
        if sorted(names) != sorted(elements):
            problems.append(f"{path}:{subckt.line}: spicelib reads {len(names)} elements in {name}, "
                            f"nodred {len(elements)}, differing in {sorted(set(names) ^ set(elements))[:5]}")
        for element_name in sorted(set(names) & set(elements), key=lambda key: elements[key].line):
            element = elements[element_name]
            nodes = tuple(circuit.get_component_nodes(element_name))
            value = circuit.get_component_floatvalue(element_name)
            if nodes != element.nodes:
                problems.append(f"{path}:{element.line}: {element_name} joins {nodes} in spicelib, {element.nodes} in nodred")
            if not math.isclose(value, element.value, rel_tol=1e-12, abs_tol=0):
                problems.append(f"{path}:{element.line}: {element_name} is {value!r} in spicelib, {element.value!r} in nodred")
    return problems


def copy_with(path, destination, changes):
    """A copy of a fixture with whole lines replaced, {line number: text}."""
    lines = Path(path).read_text().splitlines(keepends=True)
    for number, text in changes.items():
        lines[number - 1] = text + "\n"
    destination.write_text("".join(lines))
    return destination


def element_line(element, value):
    return f"{element.name} {element.nodes[0]} {element.nodes[1]} {value!r}"


CASE_IDS = sorted(TABLE)
CORNER_IDS = [corner.name for corner in CORNERS]
CORNER_BY_NAME = {corner.name: corner for corner in CORNERS}
PAIRS = {layer: (short, long) for layer, short, long in segment_pairs()}
SINK_CELLS = sorted({(case.name, index) for case in TABLE.values() for index in range(len(case.sinks))})


# header and ports

def test_every_fixture_is_in_the_table():
    files = sorted(path.stem for path in FIXTURES.glob("*.spice"))
    assert files == CASE_IDS


@pytest.mark.parametrize("name", CASE_IDS)
def test_header_names_generator_magic_and_trunk(name):
    check_header(fixture_path(TABLE[name]), TABLE[name], magic_version())


@pytest.mark.parametrize("name", CASE_IDS)
def test_ports_are_driver_then_sinks(name):
    case, path = TABLE[name], fixture_path(TABLE[name])
    check_ports(read_fixture(path), case, path)
    assert len(case.ports) == 1 + len(case.sinks)


def test_swapped_ports_fail_with_file_and_line(tmp_path):
    case = TABLE["dlclkp2_fan4_60um"]
    path = fixture_path(case)
    subckt = read_fixture(path)[f"{case.name}__max"]
    ports = list(case.ports)
    ports[1], ports[2] = ports[2], ports[1]
    copy = copy_with(path, tmp_path / path.name, {subckt.line: f".subckt {subckt.name} {' '.join(ports)}"})
    with pytest.raises(FixtureError, match=re.escape(f"{copy}:{subckt.line}: {subckt.name} has ports")):
        check_ports(netlist.read(copy), case, copy)


def test_missing_corner_subcircuit_fails(tmp_path):
    case = TABLE["seg_met1_100um"]
    path = fixture_path(case)
    subckt = read_fixture(path)[f"{case.name}__min"]
    lines = path.read_text().splitlines(keepends=True)
    end = next(number for number, line in enumerate(lines, 1)
               if number > subckt.line and line.startswith(".ends"))
    copy = tmp_path / path.name
    copy.write_text("".join(lines[:subckt.line - 1] + lines[end:]))
    with pytest.raises(FixtureError, match=re.escape(f"{copy}: no subcircuit {subckt.name}")):
        check_ports(netlist.read(copy), case, copy)


def test_header_missing_file_fails(tmp_path):
    with pytest.raises(FixtureError, match=re.escape(f"{tmp_path / 'nothing.spice'}: cannot read")):
        read_header(tmp_path / "nothing.spice")


@pytest.mark.parametrize("line_start, message", [
    ("* trunk ", "the header has no '* trunk' line"),
    ("* extracted by ", "the header has no '* extracted by' line"),
])
def test_header_missing_line_fails(tmp_path, line_start, message):
    path = fixture_path(TABLE["seg_met2_100um"])
    copy = tmp_path / path.name
    copy.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(line_start)))
    with pytest.raises(FixtureError, match=re.escape(f"{copy}: {message}")):
        read_header(copy)


@pytest.mark.parametrize("broken, text", [
    (2, "* trunk met2 99.815 um, 0.140 um wide, labelled every 10 um"),
    (3, "* extracted by nodred extract (layout/route.tcl) with Magic eight, styles nom ngspice()"),
    (3, "* extracted by nodred extract (layout/route.tcl) with Magic 8.3.629, styles nom ngspice(), nom ngspice()"),
])
def test_header_garbled_line_fails(tmp_path, broken, text):
    path = fixture_path(TABLE["seg_met2_100um"])
    copy = copy_with(path, tmp_path / path.name, {broken: text})
    with pytest.raises(FixtureError, match=re.escape(f"{copy}:{broken}: unreadable")):
        read_header(copy)


@pytest.mark.parametrize("line, old, new, message", [
    (3, GENERATOR, "hand edit", "generator 'hand edit'"),
    (3, "Magic 8.3.629", "Magic 8.3.628", "Magic 8.3.628, the machine has Magic 8.3.629"),
    (3, "max ngspice(hrhc)", "max ngspice(lrlc)", "styles"),
    (2, "0.140 um wide", "0.280 um wide", "trunk width 0.28"),
    (2, "trunk met2", "trunk met1", "trunk layer met1"),
])
def test_header_disagreeing_with_table_fails(tmp_path, line, old, new, message):
    case = TABLE["seg_met2_100um"]
    path = fixture_path(case)
    text = path.read_text().splitlines()[line - 1]
    assert old in text
    copy = copy_with(path, tmp_path / path.name, {line: text.replace(old, new)})
    with pytest.raises(FixtureError, match=re.escape(f"{copy}:{line}: {message}")):
        check_header(copy, case, "8.3.629")


# netlist check

@pytest.mark.parametrize("corner", CORNER_IDS)
@pytest.mark.parametrize("name", CASE_IDS)
def test_fixture_check(name, corner):
    case = TABLE[name]
    subckt = read_fixture(fixture_path(case))[f"{name}__{suffix(CORNER_BY_NAME[corner])}"]
    netlist.check(subckt, case.driver_port, case.sink_ports)


@pytest.mark.parametrize("value", ["", "8.9.2"])
@pytest.mark.parametrize("name", CASE_IDS)
def test_garbled_element_fails_with_file_and_line(tmp_path, name, value):
    path = fixture_path(TABLE[name])
    element = read_fixture(path)[f"{name}__max"].resistors[3]
    copy = copy_with(path, tmp_path / path.name, {element.line: f"{element.name} {' '.join(element.nodes)} {value}"})
    with pytest.raises(netlist.NetlistError, match=re.escape(f"{copy}:{element.line}: ")):
        netlist.read(copy)


@pytest.mark.parametrize("name", CASE_IDS)
def test_removed_sink_port_fails_with_file_and_line(tmp_path, name):
    case = TABLE[name]
    path = fixture_path(case)
    subckt = read_fixture(path)[f"{name}__min"]
    ports = case.ports[:-1]
    copy = copy_with(path, tmp_path / path.name, {subckt.line: f".subckt {subckt.name} {' '.join(ports)}"})
    damaged = netlist.read(copy)[subckt.name]
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.check(damaged, case.driver_port, case.sink_ports)
    assert f"{copy}:{subckt.line}: port {case.ports[-1]} is missing from the subcircuit" in str(caught.value)


# clock pins

@pytest.mark.parametrize("corner", CORNER_IDS)
@pytest.mark.parametrize("name", CASE_IDS)
def test_sink_pins_are_liberty_clock_pins(name, corner):
    check_sink_pins(TABLE[name], CORNER_BY_NAME[corner].liberty())


def test_latch_listed_with_clk_fails(tmp_path):
    table = tmp_path / "cases.toml"
    table.write_text(cases.TABLE.read_text().replace(
        '{cell = "sky130_fd_sc_hd__dlxtp_1", pin = "GATE"', '{cell = "sky130_fd_sc_hd__dlxtp_1", pin = "CLK"'))
    case = cases.load(table)["dlclkp2_fan4_60um"]
    with pytest.raises(FixtureError, match=re.escape(f"{table}: dlclkp2_fan4_60um sink 3 (sky130_fd_sc_hd__dlxtp_1) "
                                                     "gives pin CLK") + ".*marks GATE"):
        check_sink_pins(case, CORNERS[0].liberty(), table)


# one straight segment

def segment_ohms(case, corner):
    return techfile.sheet_resistance(corner.magic_style, case.trunk_layer) * case.segment_um / case.trunk_width_um


@pytest.mark.parametrize("corner", CORNER_IDS)
@pytest.mark.parametrize("name", CASE_IDS)
def test_segment_resistance_matches_techfile(name, corner):
    case, corner = TABLE[name], CORNER_BY_NAME[corner]
    check_segment_resistance(read_fixture(fixture_path(case))[f"{name}__{suffix(corner)}"], segment_ohms(case, corner))


@pytest.mark.parametrize("factor, fails", [(1 + 2e-4, True), (1 - 2e-4, True), (1 + 5e-5, False), (1 - 5e-5, False)])
@pytest.mark.parametrize("corner", CORNER_IDS)
@pytest.mark.parametrize("name", CASE_IDS)
def test_segment_resistor_moved_past_limit(tmp_path, name, corner, factor, fails):
    case, corner = TABLE[name], CORNER_BY_NAME[corner]
    path = fixture_path(case)
    subckt_name = f"{name}__{suffix(corner)}"
    resistor = trunk_segments(read_fixture(path)[subckt_name])[0]
    copy = copy_with(path, tmp_path / path.name, {resistor.line: element_line(resistor, resistor.value * factor)})
    moved = netlist.read(copy)[subckt_name]
    if fails:
        with pytest.raises(FixtureError, match=re.escape(f"{copy}:{resistor.line}: {resistor.name} is ")):
            check_segment_resistance(moved, segment_ohms(case, corner))
    else:
        check_segment_resistance(moved, segment_ohms(case, corner))


def test_fixture_without_trunk_segment_fails(tmp_path):
    case = TABLE["seg_met1_100um"]
    path = fixture_path(case)
    copy = tmp_path / path.name
    copy.write_text(re.sub(r"\btrunk_(\d+)\b", lambda match: f"wire_{match[1]}", path.read_text()))
    subckt = netlist.read(copy)[f"{case.name}__nom"]
    with pytest.raises(FixtureError, match=re.escape(f"{copy}:{subckt.line}: {subckt.name} has no resistor joining")):
        check_segment_resistance(subckt, segment_ohms(case, CORNERS[0]))


# capacitance and resistance of a bare segment

def measured(layer, corner):
    short, long = PAIRS[layer]
    return pair_figures(fixture_path(short), fixture_path(long), f"{short.name}__{suffix(corner)}",
                        f"{long.name}__{suffix(corner)}", short.driver_port, short.sink_ports[-1])


def expected(layer, corner, length_um):
    return expected_figures(length_um, PAIRS[layer][0].trunk_width_um, corner.magic_style, layer)


def where(layer, corner):
    short, long = PAIRS[layer]
    return f"{fixture_path(long)} less {fixture_path(short)} at {suffix(corner)}"


def test_both_layers_have_a_pair():
    assert sorted(PAIRS) == ["met1", "met2"]


@pytest.mark.parametrize("corner", CORNER_IDS)
@pytest.mark.parametrize("layer", ["met1", "met2"])
def test_segment_pair_matches_techfile(layer, corner):
    corner = CORNER_BY_NAME[corner]
    figures = measured(layer, corner)
    misses = check_pair(figures, expected(layer, corner, figures.length_um), where(layer, corner))
    assert all(abs(miss) < PAIR_TOLERANCE for miss in misses)


@pytest.mark.parametrize("measured_at, expected_at", list(itertools.permutations(CORNER_IDS, 2)))
@pytest.mark.parametrize("layer", ["met1", "met2"])
def test_segment_pair_separates_corners(layer, measured_at, expected_at):
    figures = measured(layer, CORNER_BY_NAME[measured_at])
    other = expected(layer, CORNER_BY_NAME[expected_at], figures.length_um)
    with pytest.raises(FixtureError) as caught:
        check_pair(figures, other, where(layer, CORNER_BY_NAME[measured_at]))
    assert "capacitance difference" in str(caught.value)
    assert "resistance difference" in str(caught.value)


def long_copy(tmp_path, layer, corner, changes):
    """A copy of the long segment fixture with {element: new value} and its figures at one corner."""
    short, long = PAIRS[layer]
    path = fixture_path(long)
    copy = copy_with(path, tmp_path / path.name,
                     {element.line: element_line(element, value) for element, value in changes.items()})
    return pair_figures(fixture_path(short), copy, f"{short.name}__{suffix(corner)}", f"{long.name}__{suffix(corner)}",
                        short.driver_port, short.sink_ports[-1])


def long_subckt(layer, corner):
    long = PAIRS[layer][1]
    return read_fixture(fixture_path(long))[f"{long.name}__{suffix(corner)}"]


@pytest.mark.parametrize("corner", CORNER_IDS)
@pytest.mark.parametrize("layer", ["met1", "met2"])
def test_doubled_capacitance_fails(tmp_path, layer, corner):
    corner = CORNER_BY_NAME[corner]
    figures = long_copy(tmp_path, layer, corner, {capacitor: 2 * capacitor.value
                                                  for capacitor in long_subckt(layer, corner).capacitors})
    with pytest.raises(FixtureError, match="capacitance difference"):
        check_pair(figures, expected(layer, corner, figures.length_um), where(layer, corner))


@pytest.mark.parametrize("shift, fails", [(3e-5, True), (-3e-5, True), (1e-5, False), (-1e-5, False)])
@pytest.mark.parametrize("quantity", ["capacitance", "resistance"])
@pytest.mark.parametrize("corner", CORNER_IDS)
@pytest.mark.parametrize("layer", ["met1", "met2"])
def test_segment_pair_moved_past_limit(tmp_path, layer, corner, quantity, shift, fails):
    corner = CORNER_BY_NAME[corner]
    wanted = expected(layer, corner, measured(layer, corner).length_um)
    subckt = long_subckt(layer, corner)
    if quantity == "capacitance":
        element = next(capacitor for capacitor in subckt.capacitors if capacitor.nodes[0] == "trunk_5")
        value = element.value + shift * wanted.capacitance
    else:
        element = trunk_segments(subckt)[4]
        value = element.value + shift * wanted.resistance
    figures = long_copy(tmp_path, layer, corner, {element: value})
    if fails:
        with pytest.raises(FixtureError, match=f"{quantity} difference"):
            check_pair(figures, wanted, where(layer, corner))
    else:
        check_pair(figures, wanted, where(layer, corner))


def test_segment_pairs_ordered_by_length_in_either_table_order(tmp_path):
    text = cases.TABLE.read_text()
    short_block = text[text.index('[[segment]]\nname = "seg_met1_100um"'):text.index('[[segment]]\nname = "seg_met1_300um"')]
    swapped = tmp_path / "cases.toml"
    swapped.write_text(text.replace(short_block, "") + "\n" + short_block)
    for table in (cases.TABLE, swapped):
        pairs = {layer: (short.name, long.name) for layer, short, long in segment_pairs(table)}
        assert pairs == {"met1": ("seg_met1_100um", "seg_met1_300um"), "met2": ("seg_met2_100um", "seg_met2_300um")}
    assert [case.name for case in cases.segments(swapped)][-1] == "seg_met1_100um"


def test_segment_without_partner_fails(tmp_path):
    text = cases.TABLE.read_text()
    block = text[text.index('[[segment]]\nname = "seg_met2_300um"'):]
    table = tmp_path / "cases.toml"
    table.write_text(text.replace(block, ""))
    with pytest.raises(FixtureError, match=re.escape(f"{table}: 1 [[segment]] entries on met2 (seg_met2_100um)")):
        segment_pairs(table)


def test_pair_with_equal_trunks_fails(tmp_path):
    table = tmp_path / "cases.toml"
    table.write_text(cases.TABLE.read_text().replace("tap_um = 300.0}]", "tap_um = 100.0}]"))
    with pytest.raises(FixtureError, match="have trunks of one length"):
        segment_pairs(table)


def test_pair_short_fixture_not_shorter_fails(tmp_path):
    short, long = PAIRS["met1"]
    with pytest.raises(FixtureError, match=re.escape(f"{fixture_path(short)}:2: trunk is not longer than")):
        pair_figures(fixture_path(long), fixture_path(short), f"{long.name}__nom", f"{short.name}__nom",
                     short.driver_port, short.sink_ports[-1])


def test_path_resistance_of_a_broken_chain_fails(tmp_path):
    case = TABLE["seg_met1_100um"]
    path = fixture_path(case)
    subckt = read_fixture(path)[f"{case.name}__nom"]
    resistor = trunk_segments(subckt)[2]
    copy = copy_with(path, tmp_path / path.name, {resistor.line: f"{resistor.name} {resistor.nodes[0]} cut_end 8.9"})
    broken = netlist.read(copy)[subckt.name]
    with pytest.raises(FixtureError, match=re.escape(f"{copy}:{subckt.line}: {subckt.name} does not join")):
        path_resistance(broken, case.driver_port, case.sink_ports[0])


def test_path_resistance_of_parallel_and_series():
    subckt = netlist.Subcircuit("chk__nom", ["a", "b"], "chk.spice", 1, resistors=[
        netlist.Element("R1", ("a", "n1"), 10.0, 2),
        netlist.Element("R2", ("n1", "b"), 30.0, 3),
        netlist.Element("R3", ("n1", "b"), 60.0, 4),
    ])
    assert path_resistance(subckt, "a", "b") == pytest.approx(30.0, rel=1e-12)
    assert path_resistance(subckt, "b", "a") == pytest.approx(30.0, rel=1e-12)


# second reading

@pytest.mark.parametrize("name", CASE_IDS)
def test_spicelib_reads_the_same_elements(name):
    assert spicelib_disagreements(fixture_path(TABLE[name])) == []


def test_spicelib_comparison_names_a_value_it_reads_differently(tmp_path):
    # spicelib 1.6.4 reads the suffix meg as milli, where ngspice and nodred read mega
    path = fixture_path(TABLE["seg_met1_100um"])
    resistor = read_fixture(path)["seg_met1_100um__max"].resistors[0]
    copy = copy_with(path, tmp_path / path.name,
                     {resistor.line: f"{resistor.name} {' '.join(resistor.nodes)} {resistor.value / 1e6!r}meg"})
    problems = spicelib_disagreements(copy)
    assert len(problems) == 1
    assert problems[0].startswith(f"{copy}:{resistor.line}: {resistor.name} is ")


# load on the driver

def driver_load(case, subckt, library):
    """Route capacitance plus the larger of each sink pin's rise and fall capacitance, and the driver's limit."""
    cells = liberty.read_cells(library, sorted({case.driver, *(sink.cell for sink in case.sinks)}))
    pins = []
    for sink in case.sinks:
        pin = cells[sink.cell].pins[sink.pin]
        values = [value for value in (pin.rise_capacitance, pin.fall_capacitance, pin.capacitance) if value is not None]
        if not values:
            raise FixtureError(f"{library}: {sink.cell} pin {sink.pin} has no capacitance")
        pins.append(max(values))
    limit = cells[case.driver].pins[case.driver_pin].max_capacitance
    if limit is None:
        raise FixtureError(f"{library}: {case.driver} pin {case.driver_pin} has no max_capacitance")
    return total_capacitance(subckt) + math.fsum(pins), limit


def check_driver_load(case, subckt, library):
    load, limit = driver_load(case, subckt, library)
    if not load <= limit:
        raise FixtureError(f"{subckt.path}:{subckt.line}: {case.name} loads {case.driver} {case.driver_pin} with "
                           f"{load * 1e15:.2f} fF, over its max_capacitance of {limit * 1e15:.2f} fF in {library}")
    return load, limit


@pytest.mark.parametrize("corner", CORNER_IDS)
@pytest.mark.parametrize("name", [case.name for case in cases.nets()])
def test_net_is_within_the_driver_max_capacitance(name, corner):
    case, corner = TABLE[name], CORNER_BY_NAME[corner]
    check_driver_load(case, read_fixture(fixture_path(case))[f"{name}__{suffix(corner)}"], corner.liberty())


@pytest.mark.parametrize("factor, fails", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_driver_load_just_past_max_capacitance(tmp_path, factor, fails):
    case, corner = TABLE["sdlclkp4_fan2_2800um"], CORNER_BY_NAME["ss_100C_1v60"]
    path = fixture_path(case)
    subckt = read_fixture(path)[f"{case.name}__max"]
    load, limit = driver_load(case, subckt, corner.liberty())
    capacitor = subckt.capacitors[0]
    value = capacitor.value + (limit * factor - load)
    copy = copy_with(path, tmp_path / path.name, {capacitor.line: element_line(capacitor, value)})
    moved = netlist.read(copy)[subckt.name]
    if fails:
        with pytest.raises(FixtureError, match=re.escape(f"{copy}:{subckt.line}: {case.name} loads")):
            check_driver_load(case, moved, corner.liberty())
    else:
        check_driver_load(case, moved, corner.liberty())
