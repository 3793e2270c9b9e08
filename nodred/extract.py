import dataclasses
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import networkx

from . import cases as case_table
from .cases import ROOT

UNIT_UM = 0.005
ROW_HEIGHT = 544
CHANNEL_TOP = 2 * ROW_HEIGHT
TRUNK_Y = (ROW_HEIGHT + CHANNEL_TOP) // 2
SITE = 92
STUB = 28
PAD_X = 9
PAD_Y = 15
METAL1_SPACE = 28
MCON_SPACE = 38
RAIL = 48
STYLES = {"nom": "ngspice()", "max": "ngspice(hrhc)", "min": "ngspice(lrlc)"}
EXT_SCALE = "scale 1000 1 500000"
MAGIC_PATH = "/usr/local/bin:/usr/bin:/bin"


class ExtractError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_folder():
    return pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "mag"


def rc_file():
    return pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


@dataclasses.dataclass
class KitCell:
    name: str
    width: int
    sites: dict
    metal1: list
    mcon: list


def read_kit_cell(name):
    path = kit_folder() / f"{name}.mag"
    if not path.is_file():
        raise ExtractError(f"{path}: no layout for {name}")
    text = path.read_text()
    box = re.search(r"string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", text)
    if not box:
        raise ExtractError(f"{path}: no FIXED_BBOX")
    sections = dict(re.findall(r"<< (\w+) >>\n((?:rect .*\n)*)", text))

    def rects(layer):
        return [tuple(map(int, line.split()[1:5])) for line in sections.get(layer, "").splitlines()]

    sites = {}
    for x1, y1, x2, y2, pin in re.findall(r"(?m)^flabel locali \w+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\w+)$", text):
        sites.setdefault(pin, []).append((int(x1), int(y1), int(x2), int(y2)))
    width = int(box[3]) - int(box[1])
    return KitCell(name, width, sites, rects("metal1"), rects("viali"))


def _gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    overlap = a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]
    return -1 if overlap else max(dx, dy)


def pin_site(cell, pin):
    """The clock pin's label square whose via stack keeps clear of the cell's metal1, nearest the channel."""
    free = []
    for site in cell.sites.get(pin, []):
        pad = (site[0] - PAD_X, site[1] - PAD_Y, site[2] + PAD_X, site[3] + PAD_Y)
        clear = all(_gap(pad, rect) >= METAL1_SPACE for rect in cell.metal1)
        clear = clear and all(_gap(site, rect) >= MCON_SPACE for rect in cell.mcon)
        if clear:
            free.append(site)
    if not free:
        raise ExtractError(f"{cell.name}: no site of pin {pin} leaves room for a via stack")
    return max(free, key=lambda site: (site[1], -site[0]))


@dataclasses.dataclass
class Placed:
    instance: str
    cell: KitCell
    x: int
    row: int
    site: tuple

    @property
    def y(self):
        return 0 if self.row == 0 else CHANNEL_TOP

    @property
    def orientation(self):
        return "N" if self.row == 0 else "FS"

    def to_layout(self, x, y):
        return (self.x + x, self.y + y) if self.row == 0 else (self.x + x, self.y + ROW_HEIGHT - y)

    @property
    def pin_box(self):
        (ax, ay), (bx, by) = self.to_layout(*self.site[:2]), self.to_layout(*self.site[2:])
        return (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

    @property
    def tap(self):
        box = self.pin_box
        return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


@dataclasses.dataclass
class Plan:
    case: case_table.Case
    placed: list
    trunk: tuple
    stubs: list
    labels: list
    shunt: list = dataclasses.field(default_factory=list)

    @property
    def route_um(self):
        stubs = sum(abs(y2 - y1) for _, y1, _, y2 in self.stubs)
        shunt = sum(max(x2 - x1, y2 - y1) for x1, y1, x2, y2 in self.shunt)
        return self.trunk_um + (stubs + shunt) * UNIT_UM

    @property
    def trunk_um(self):
        return (self.trunk[2] - self.trunk[0] - STUB) * UNIT_UM


def _units(um):
    value = round(um / UNIT_UM)
    if abs(value * UNIT_UM - um) > 1e-9:
        raise ExtractError(f"{um} um is off the 5 nm grid")
    return value


def plan(case):
    width = _units(case.trunk_width_um)
    if width % 2:
        raise ExtractError(f"{case.name}: trunk width must be an even number of 5 nm units")
    driver = read_kit_cell(case.driver)
    placed = [Placed(case.driver_port, driver, 0, 0, pin_site(driver, case.driver_pin))]
    origin = placed[0].tap[0]
    for port, sink in zip(case.sink_ports, case.sinks):
        cell = read_kit_cell(sink.cell)
        site = pin_site(cell, sink.pin)
        centre = (site[0] + site[2]) // 2
        target = origin + _units(sink.tap_um) - centre
        placed.append(Placed(port, cell, round(target / SITE) * SITE, sink.row, site))
    for row in (0, 1):
        spans = sorted((one.x, one.x + one.cell.width, one.instance) for one in placed if one.row == row)
        for (_, end, first), (start, _, second) in zip(spans, spans[1:]):
            if start < end:
                raise ExtractError(f"{case.name}: {first} and {second} overlap in row {row}")
    taps = [one.tap[0] for one in placed]
    trunk = (min(taps) - STUB // 2, TRUNK_Y - width // 2, max(taps) + STUB // 2, TRUNK_Y + width // 2)
    stubs = [(one.tap[0] - STUB // 2, one.tap[1], one.tap[0] + STUB // 2, TRUNK_Y) for one in placed]
    shunt, joins = _shunt(case, origin, width, taps)

    # trunk labels split the trunk into straight segments that extresist keeps as nodes
    pitch = _units(case.segment_um)
    labels, x = [], min(taps) + pitch
    while x < max(taps):
        if all(abs(x - tap) > pitch // 4 + STUB for tap in taps + joins):
            labels.append((f"trunk_{len(labels) + 1}", x, TRUNK_Y))
        x += pitch
    return Plan(case, placed, trunk, stubs, labels, shunt)


def _shunt(case, origin, width, taps):
    """A second wire below the trunk, strapped to it at both ends, which closes a resistive loop."""
    if case.loop is None:
        return [], []
    centre = TRUNK_Y - _units(case.loop["offset_um"])

    # clear of row 0's power rail below and of the via pads on the trunk above
    lowest = ROW_HEIGHT + RAIL + METAL1_SPACE + width // 2
    highest = TRUNK_Y - 32 - METAL1_SPACE - width // 2
    if not lowest <= centre <= highest:
        raise ExtractError(f"{case.name}: a loop offset of {case.loop['offset_um']} um leaves the channel, "
                           f"which allows {(TRUNK_Y - highest) * UNIT_UM:.2f} to {(TRUNK_Y - lowest) * UNIT_UM:.2f} um")
    joins = [origin + _units(case.loop["start_um"]), origin + _units(case.loop["end_um"])]
    for join in joins:
        if any(abs(join - tap) < 26 + METAL1_SPACE + width for tap in taps):
            raise ExtractError(f"{case.name}: a loop strap at {(join - origin) * UNIT_UM:g} um touches a via pad")
    half = width // 2
    wire = (joins[0] - half, centre - half, joins[1] + half, centre + half)
    straps = [(join - half, centre - half, join + half, TRUNK_Y) for join in joins]
    return [wire, *straps], joins


def case_script(layout_plan):
    case = layout_plan.case
    layer = case_table.LAYERS[case.trunk_layer]
    lines = ["source route.tcl",
             "set styles {" + " ".join(f"{corner} {style}" for corner, style in STYLES.items()) + "}",
             "set folder {}",
             f"start {case.name}"]
    for one in layout_plan.placed:
        lines.append(f"place {one.cell.name} {one.instance.split('_')[0]} {one.x} {one.y} {one.orientation}")
    ports = " ".join(f"{one.instance} {' '.join(map(str, one.pin_box))}" for one in layout_plan.placed)
    taps = " ".join(f"{name} {layer} {x} {y}" for name, x, y in layout_plan.labels)
    lines.append(f"extract_bare {case.name} $folder $styles {{{ports}}}")

    # route
    for one in layout_plan.placed:
        lines.append(f"pad {' '.join(map(str, one.pin_box))}")
    for x1, y1, x2, y2 in layout_plan.stubs:
        lines.append(f"wire metal2 {x1} {min(y1, y2)} {x2} {max(y1, y2)}")
    lines.append(f"wire {layer} {' '.join(map(str, layout_plan.trunk))}")
    for rect in layout_plan.shunt:
        lines.append(f"wire {layer} {' '.join(map(str, rect))}")
    if layer == "metal1":
        for one in layout_plan.placed:
            lines.append(f"via {one.tap[0]} {TRUNK_Y}")
    lines.append(f"extract_routed {case.name} $folder $styles {{{ports}}} {{{taps}}}")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def magic_version():
    done = subprocess.run(["magic", "--version"], capture_output=True, text=True)
    if done.returncode != 0 or not re.fullmatch(r"\d+\.\d+\.\d+", done.stdout.strip()):
        raise ExtractError(f"magic --version gave {done.stdout.strip()!r} (exit {done.returncode})")
    return done.stdout.strip()


def run_magic(case, folder):
    folder = Path(folder).resolve()
    layout_plan = plan(case)

    # extresist's last digits follow Magic's memory layout, so address randomization is off and Magic runs
    # with one environment in a scratch folder whose path has one length wherever the build lies
    with tempfile.TemporaryDirectory(prefix="nodred-magic-", dir="/tmp") as scratch:
        scratch = Path(scratch)
        (scratch / "case.tcl").write_text(case_script(layout_plan))
        shutil.copyfile(ROOT / "layout" / "route.tcl", scratch / "route.tcl")
        command = ["setarch", os.uname().machine, "-R",
                   "magic", "-dnull", "-noconsole", "-rcfile", str(rc_file()), "case.tcl"]
        environment = {"PATH": MAGIC_PATH, "PDK_ROOT": str(pdk_root()), "HOME": "/nonexistent", "LANG": "C"}
        with open(scratch / "magic.log", "w") as stream:
            done = subprocess.run(command, cwd=scratch, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
        shutil.rmtree(folder, ignore_errors=True)
        shutil.copytree(scratch, folder)
    log = folder / "magic.log"
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?i)segmentation fault|^error|core dumped|couldn't open|does not exist",
                                         text, re.M):
        raise ExtractError(f"{case.name}: Magic failed (exit {done.returncode}); see {log}")
    return layout_plan


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# .ext and .res.ext

@dataclasses.dataclass
class Ext:
    path: Path
    nodes: dict
    equiv: list
    caps: list


def read_ext(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: missing")
    nodes, equiv, caps, scale = {}, [], [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "scale":
                scale = line.strip()
                if scale != EXT_SCALE:
                    raise ExtractError(f"{path}:{number}: expected '{EXT_SCALE}', found {scale!r}")
            elif words[0] == "node":
                nodes[words[1].strip('"')] = float(words[3])
            elif words[0] == "equiv":
                equiv.append((words[1].strip('"'), words[2].strip('"')))
            elif words[0] == "cap":
                caps.append((words[1].strip('"'), words[2].strip('"'), float(words[3])))
        except (IndexError, ValueError):
            raise ExtractError(f"{path}:{number}: unreadable line: {line}") from None
    if scale != EXT_SCALE:
        raise ExtractError(f"{path}: expected '{EXT_SCALE}', found {scale!r}")
    return Ext(path, nodes, equiv, caps)


def net_names(ext, label):
    """Every name of the net that carries this label."""
    graph = networkx.Graph()
    graph.add_nodes_from(ext.nodes)
    graph.add_edges_from(ext.equiv)
    if label not in graph:
        raise ExtractError(f"{ext.path}: no net carries the label {label}")
    return set(networkx.node_connected_component(graph, label))


def net_capacitance(ext, names, inside=()):
    """Substrate plus coupling capacitance of a net in aF, leaving out coupling to the nets in inside."""
    own = [name for name in names if name in ext.nodes]
    if len(own) != 1:
        raise ExtractError(f"{ext.path}: the net {sorted(names)} has {len(own)} node lines")
    total = ext.nodes[own[0]]
    coupling = {}
    for first, second, value in ext.caps:
        if (first in names) == (second in names):
            continue
        other = second if first in names else first
        if other in inside:
            continue
        total += value
        coupling[other] = coupling.get(other, 0.0) + value
    return total, coupling


@dataclasses.dataclass
class ResExt:
    path: Path
    rnodes: dict
    resistors: list
    terminals: set


def read_res_ext(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: missing")
    rnodes, resistors, terminals, scale = {}, [], set(), None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "scale":
                scale = line.strip()
                if scale != EXT_SCALE:
                    raise ExtractError(f"{path}:{number}: expected '{EXT_SCALE}', found {scale!r}")
            elif words[0] == "rnode":
                name = words[1].strip('"')
                if name in rnodes:
                    raise ExtractError(f"{path}:{number}: rnode {name} is named twice")
                rnodes[name] = (float(words[3]), int(words[4]), int(words[5]))
            elif words[0] == "resist":
                resistors.append((words[1].strip('"'), words[2].strip('"'), float(words[3])))
            elif words[0] == "device":
                terminals.update(re.findall(r'"([^"]+)"', line))
        except (IndexError, ValueError):
            raise ExtractError(f"{path}:{number}: unreadable line: {line}") from None
    if scale != EXT_SCALE:
        raise ExtractError(f"{path}: expected '{EXT_SCALE}', found {scale!r}")
    return ResExt(path, rnodes, resistors, terminals)


@dataclasses.dataclass
class Network:
    corner: str
    ports: list
    resistors: list
    capacitors: dict
    coupling: dict
    route_af: float
    dropped: int


def cut(res, ports, taps):
    """Split the extracted net at the pins: each port keeps the route side of the node its label hangs on."""
    graph = networkx.MultiGraph()
    for first, second, ohms in res.resistors:
        graph.add_edge(first, second, ohms=ohms)
    labels = [*ports, *taps]
    for label in labels:
        if label not in graph:
            raise ExtractError(f"{res.path}: label {label} is not on the resistor network")
    net = networkx.node_connected_component(graph, ports[0])
    if missing := [label for label in labels if label not in net]:
        raise ExtractError(f"{res.path}: {missing} are not connected to {ports[0]}")
    graph = graph.subgraph(net).copy()

    attach, cell_side = {}, set()
    for port in ports:
        neighbours = set(graph.neighbors(port)) - {port}
        node = next(iter(neighbours)) if len(neighbours) == 1 else port
        attach[port] = node
        rest = graph.copy()
        rest.remove_node(node)
        for part in networkx.connected_components(rest):
            if not part & (set(labels) - {port}):
                cell_side |= part
    kept = set(graph) - cell_side
    if clash := [port for port in ports if attach[port] not in kept or list(attach.values()).count(attach[port]) > 1]:
        raise ExtractError(f"{res.path}: the pins of {clash} do not cut the net cleanly")
    if left := sorted(kept & res.terminals):
        raise ExtractError(f"{res.path}: device terminals {left[:5]} remain on the route after the cut")
    return graph.subgraph(kept).copy(), attach, len(cell_side)


def network(corner, case, routed_ext, routed_res, bare_ext, taps):
    ports = case.ports
    graph, attach, dropped = cut(routed_res, ports, taps)

    # capacitance that the route adds, spread by Magic's own area weights
    routed_names = net_names(routed_ext, ports[0])
    if missing := [port for port in ports if port not in routed_names]:
        raise ExtractError(f"{routed_ext.path}: {missing} are not on the routed net")
    total, coupling = net_capacitance(routed_ext, routed_names)
    pins = [net_names(bare_ext, port) for port in ports]
    every_pin = set().union(*pins)
    if len(every_pin) != sum(map(len, pins)):
        raise ExtractError(f"{bare_ext.path}: two pins share a net before routing")
    bare, bare_coupling = 0.0, {}
    for names in pins:
        pin_total, pin_coupling = net_capacitance(bare_ext, names, every_pin)
        bare += pin_total
        for other, value in pin_coupling.items():
            bare_coupling[other] = bare_coupling.get(other, 0.0) + value
    route_af = total - bare
    added = {other: coupling.get(other, 0.0) - bare_coupling.get(other, 0.0) for other in {*coupling, *bare_coupling}}
    coupling = {other: value for other, value in added.items() if abs(value) >= 0.001}
    if route_af <= 0:
        raise ExtractError(f"{routed_ext.path}: the route adds {route_af:g} aF")
    weights = {node: routed_res.rnodes[node][0] for node in graph if node in routed_res.rnodes}
    if missing := [node for node in graph if node not in weights]:
        raise ExtractError(f"{routed_res.path}: no rnode line for {missing[:5]}")
    spread = math.fsum(weights.values())
    if spread <= 0:
        raise ExtractError(f"{routed_res.path}: the route's rnodes carry no area")

    # ports and trunk labels keep their names
    rename = {attach[port]: port for port in ports}
    rename |= {tap: tap for tap in taps if tap not in rename}
    others = sorted((node for node in graph if node not in rename),
                    key=lambda node: (routed_res.rnodes[node][1], routed_res.rnodes[node][2], node))
    rename |= {node: f"n{index}" for index, node in enumerate(others, 1)}
    ends = [(*sorted((rename[a], rename[b]), key=natural), data["ohms"]) for a, b, data in graph.edges(data=True)]
    resistors = sorted(ends, key=lambda item: (natural(item[0]), natural(item[1]), item[2]))
    capacitors = {rename[node]: route_af * 1e-18 * weight / spread for node, weight in weights.items()}
    return Network(corner, ports, resistors, capacitors, coupling, route_af, dropped)


def subcircuit(name, net):
    lines = [f".subckt {name} {' '.join(net.ports)}"]
    lines += [f"R{index} {a} {b} {ohms:.6g}" for index, (a, b, ohms) in enumerate(net.resistors, 1)]
    nodes = sorted(net.capacitors, key=natural)
    lines += [f"C{index} {node} 0 {net.capacitors[node]:.6e}" for index, node in enumerate(nodes, 1)]
    lines.append(f".ends {name}")
    return lines


def fixture_text(case, layout_plan, networks, version):
    lines = [f"* {case.name}: {case.driver} driving {len(case.sinks)} sink(s) over {layout_plan.route_um:.1f} um of route",
             f"* trunk {case.trunk_layer} {layout_plan.trunk_um:.3f} um long, {case.trunk_width_um:.3f} um wide, "
             f"labelled every {case.segment_um:g} um",
             *([f"* loop: a {case.trunk_layer} wire {case.loop['offset_um']:g} um below the trunk, strapped to it "
                f"{case.loop['start_um']:g} and {case.loop['end_um']:g} um from the driver's tap"] if case.loop else []),
             f"* extracted by nodred extract (layout/route.tcl) with Magic {version}, styles "
             + ", ".join(f"{corner} {style}" for corner, style in STYLES.items()),
             "* resistors from extresist; the capacitance that the route adds (routed net less the bare pins)",
             "* is spread over the route's nodes by extresist's area weights and grounded",
             f"* ports: {' '.join(case.ports)}"]
    for net in networks:
        lines.append(f"* {net.corner}: the route adds {net.route_af / 1000:.4f} fF; {net.dropped} nodes inside the cells dropped")
        lines.append("*   coupling that the route adds, aF, to ground in the subcircuit:")
        pairs = [f"{other} {value:.4g}" for other, value in sorted(net.coupling.items(), key=lambda item: natural(item[0]))]
        lines += ["*     " + "  ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    for net in networks:
        lines += subcircuit(f"{case.name}__{net.corner}", net)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def build(case, folder, fixture):
    folder = Path(folder)
    layout_plan = run_magic(case, folder)
    taps = [name for name, _, _ in layout_plan.labels]
    networks = []
    for corner in STYLES:
        routed = folder / "routed" / corner
        bare = folder / "bare" / corner
        networks.append(network(corner, case,
                                read_ext(routed / f"{case.name}_routed.ext"),
                                read_res_ext(routed / f"{case.name}_routed.res.ext"),
                                read_ext(bare / f"{case.name}_bare.ext"), taps))
    text = fixture_text(case, layout_plan, networks, magic_version())
    Path(fixture).write_text(text)
    return networks
