import dataclasses
import os
import re
import shutil
import subprocess
import tempfile
from collections import Counter, defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import networkx
from networkx.algorithms import isomorphism

from .. import corners as corner_table
from .. import netlist
from ..extract import MAGIC_PATH, magic_version, pdk_root, rc_file
from ..netlist import parse_value
from . import arcs

CELLS = tuple(arcs.plans())
GENERATOR = "nodred"
MAG_UNIT_UM = 0.005
MAG_SCALE = "magscale 1 2"
GROUND = "0"
DIFFUSION = "diffusion"

# both extractions are Magic 8.3.629 on the same shapes, ours from the .mag and signoff's from the GDS that Magic
# writes of it; on the six cells at tt every capacitor came out equal, so every net and cell total differed by
# 0.0 aF, and the bound is one step of ext2spice's printed resolution (1e-5 fF), room for summation order only
TOLERANCE_AF = 0.01

FINISHED = "nodred extraction finished"
STYLE_SET = re.compile(r'Extraction style is now "([^"]*)"')
MAGIC_FAILURE = re.compile(r"(?im)segmentation fault|core dumped|^error|couldn't|not found|unknown|no such")


class CellsError(RuntimeError):
    pass


def library_folder():
    return pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def layout_path(cell):
    return library_folder() / "mag" / f"{cell}.mag"


def schematic_path():
    return library_folder() / "spice" / "sky130_fd_sc_hd.spice"


def lef_path():
    return library_folder() / "lef" / "sky130_fd_sc_hd.lef"


def setup_path():
    return pdk_root() / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl"


def _tool(name, what):
    if shutil.which(name) is None:
        raise CellsError(f"{what}: {name} is not on PATH")


# netlists

@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    parameters: tuple

    @property
    def w(self):
        return self.parameter("w")

    @property
    def l(self):
        return self.parameter("l")

    def parameter(self, key):
        found = [text for name, text in self.parameters if name.lower() == key]
        if len(found) != 1:
            raise CellsError(f"device {self.name} ({self.model}) has {len(found)} values of {key}")
        try:
            return parse_value(found[0])
        except ValueError as error:
            raise CellsError(f"device {self.name} ({self.model}): {key}: {error}") from None


@dataclasses.dataclass
class Netlist:
    path: Path
    cell: str
    pins: list
    devices: list
    capacitors: list

    def nets(self):
        found = set(self.pins)
        for device in self.devices:
            found.update(device.nets)
        for first, second, _ in self.capacitors:
            found.update((first, second))
        found.discard(GROUND)
        return found

    def net_capacitance(self):
        """Every net's capacitors summed, to ground and to other nets, in farads."""
        totals = dict.fromkeys(self.nets(), 0.0)
        for first, second, value in self.capacitors:
            for net in (first, second):
                if net != GROUND:
                    totals[net] += value
        return totals

    def total_capacitance(self):
        return sum(value for _, _, value in self.capacitors)


def _logical_lines(path):
    try:
        return netlist.logical_lines(path)[0]
    except netlist.NetlistError as error:
        raise CellsError(str(error)) from None


def read_netlist(path, cell):
    """The cell's subcircuit as Magic or signoff writes it: X devices, two-terminal capacitors, nothing else."""
    path = Path(path)
    if not path.is_file():
        raise CellsError(f"{cell}: no netlist {path}")
    found = None
    inside = False
    for number, words in _logical_lines(path):
        keyword = words[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt":
            if inside or found is not None:
                raise CellsError(f"{where}: a second .subckt, {cell} must be the only one")
            if len(words) < 3 or words[1] != cell or any("=" in word for word in words):
                raise CellsError(f"{where}: expected .subckt {cell} PIN...")
            found, inside = Netlist(path, cell, words[2:], [], []), True
        elif keyword == ".ends":
            if not inside or len(words) > 2 or (len(words) == 2 and words[1] != cell):
                raise CellsError(f"{where}: .ends does not close {cell}")
            inside = False
        elif keyword == ".end" and not inside and len(words) == 1:
            continue
        elif not inside:
            raise CellsError(f"{where}: unparsed line outside .subckt {cell}: {' '.join(words)}")
        elif keyword.startswith("x"):
            parameters = [word for word in words[1:] if "=" in word]
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) != 5 or words[1:6] != plain:
                raise CellsError(f"{where}: expected {words[0]} D G S B MODEL NAME=VALUE...")
            split = [tuple(word.split("=", 1)) for word in parameters]
            if any(not name or not value for name, value in split):
                raise CellsError(f"{where}: garbled parameter in {' '.join(parameters)}")
            device = Device(words[0], tuple(plain[:4]), plain[4], tuple(split))
            try:
                sizes = (device.w, device.l)
            except CellsError as error:
                raise CellsError(f"{where}: {error}") from None
            if min(sizes) <= 0:
                raise CellsError(f"{where}: device {device.name} has w {sizes[0]:g}, l {sizes[1]:g}")
            found.devices.append(device)
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise CellsError(f"{where}: expected {words[0]} NET NET VALUE")
            try:
                value = parse_value(words[3])
            except ValueError as error:
                raise CellsError(f"{where}: {error}") from None
            found.capacitors.append((words[1], words[2], value))
        else:
            raise CellsError(f"{where}: unparsed line in {cell}: {' '.join(words)}")
    if found is None:
        raise CellsError(f"{path}: no .subckt {cell}")
    if inside:
        raise CellsError(f"{path}: .subckt {cell} has no .ends")
    return found


def subckt_name(path):
    if not Path(path).is_file():
        raise CellsError(f"no netlist {path}")
    for _, words in _logical_lines(path):
        if words[0].lower() == ".subckt" and len(words) > 1:
            return words[1]
    raise CellsError(f"{path}: no .subckt")


def kit_subckt(cell):
    """The cell's subcircuit text from the kit's schematic file."""
    path = schematic_path()
    if not path.is_file():
        raise CellsError(f"{cell}: no kit schematic {path}")
    lines = path.read_text(errors="replace").splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            for end in range(start + 1, len(lines)):
                if lines[end].lower().startswith(".ends"):
                    return "\n".join(lines[start:end + 1]) + "\n"
            raise CellsError(f"{path}: .subckt {cell} has no .ends")
    raise CellsError(f"{path}: no .subckt {cell}")


def kit_pins(cell):
    words = []
    for line in kit_subckt(cell).splitlines():
        if words and not line.startswith("+"):
            break
        words += line.lstrip("+").split()
    return [word for word in words[2:] if "=" not in word]


def write_netlist(netlist, path, header):
    lines = [f"* {header}", f".subckt {netlist.cell} {' '.join(netlist.pins)}"]
    for index, device in enumerate(netlist.devices):
        parameters = " ".join(f"{name}={value}" for name, value in device.parameters)
        lines.append(f"X{index} {' '.join(device.nets)} {device.model} {parameters}".rstrip())
    for index, (first, second, value) in enumerate(netlist.capacitors):
        lines.append(f"C{index} {first} {second} {value:.8g}")
    lines.append(f".ends {netlist.cell}")
    Path(path).write_text("\n".join(lines) + "\n")


# extraction

def magic_script(cell, style):
    return "\n".join([
        "crashbackups stop",
        "drc off",
        f"load {cell}",
        "select top cell",
        f"extract style {style}",
        "extract do local",
        "extract do capacitance",
        "extract no resistance",
        "extract do aliases",
        "extract all",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        f"ext2spice -o {cell}.magic.spice",
        f'puts "{FINISHED}"',
        "quit -noprompt",
        ""])


def _run_magic(cell, corner, run):
    """Magic on a copy of the kit layout, so that the .ext and every other file it writes stay in the run folder."""
    source = layout_path(cell)
    if not source.is_file():
        raise CellsError(f"{cell} at {corner.name}: no layout {source}")

    # Magic's order of capacitors follows its memory layout, so address randomization is off as in extract.run_magic
    with tempfile.TemporaryDirectory(prefix="nodred-cell-", dir="/tmp") as scratch:
        scratch = Path(scratch)
        shutil.copyfile(source, scratch / source.name)
        (scratch / "extract.tcl").write_text(magic_script(cell, corner.magic_style))
        command = ["setarch", os.uname().machine, "-R",
                   "magic", "-dnull", "-noconsole", "-rcfile", str(rc_file()), "extract.tcl"]
        environment = {"PATH": MAGIC_PATH, "PDK_ROOT": str(pdk_root()), "HOME": "/nonexistent", "LANG": "C"}
        try:
            with open(scratch / "magic.log", "w") as stream:
                done = subprocess.run(command, cwd=scratch, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                                      stdin=subprocess.DEVNULL)
        except OSError as error:
            raise CellsError(f"{cell} at {corner.name}: Magic did not start: {error}") from None
        shutil.rmtree(run, ignore_errors=True)
        shutil.copytree(scratch, run)
    return done.returncode


def _check_magic(cell, corner, run, code):
    log = run / "magic.log"
    text = log.read_text(errors="replace")
    where = f"{cell} at {corner.name}"
    if code != 0 or MAGIC_FAILURE.search(text) or FINISHED not in text.splitlines():
        raise CellsError(f"{where}: Magic failed (exit {code}); see {log}")
    if STYLE_SET.findall(text)[-1:] != [corner.magic_style]:
        raise CellsError(f"{where}: Magic did not take the extraction style {corner.magic_style}; see {log}")
    ext = run / f"{cell}.ext"
    if not ext.is_file() or f"style {corner.magic_style}" not in ext.read_text(errors="replace").splitlines():
        raise CellsError(f"{where}: {ext} is missing or not of style {corner.magic_style}")


def _rename(net):
    return net[:-1] if net.endswith("#") else net


def tidy(raw, cell, corner, pins):
    """Magic's netlist with the kit's pin order, internal names without Magic's '#', zero capacitors dropped."""
    where = f"{cell} at {corner.name}"
    if sorted(raw.pins) != sorted(pins):
        raise CellsError(f"{where}: Magic's pins {raw.pins} are not the kit schematic's {pins}")
    names = {}
    for net in raw.nets():
        other = names.setdefault(_rename(net), net)
        if other != net:
            raise CellsError(f"{where}: nets {other} and {net} get one name")
    devices = [dataclasses.replace(device, nets=tuple(_rename(net) for net in device.nets)) for device in raw.devices]
    capacitors = sorted(tuple(sorted((_rename(first), _rename(second)))) + (value,)
                        for first, second, value in raw.capacitors if value != 0)
    netlist = Netlist(raw.path, cell, list(pins), devices, capacitors)

    if not netlist.devices:
        raise CellsError(f"{where}: Magic extracted no devices")
    if not netlist.capacitors:
        raise CellsError(f"{where}: Magic extracted no capacitance")
    if negative := {net: value for net, value in netlist.net_capacitance().items() if value < 0}:
        worst = min(negative, key=negative.get)
        others = f", as do {', '.join(sorted(set(negative) - {worst}))}" if len(negative) > 1 else ""
        raise CellsError(f"{where}: net {worst} has a negative capacitance of {negative[worst] * 1e18:.2f} aF{others}")
    return netlist


def extract(cell, corner, folder):
    """The kit layout of one cell extracted by Magic in the corner's style, capacitance only."""
    folder = Path(folder).resolve()
    _tool("magic", f"{cell} at {corner.name}")
    run = folder / corner.name / cell
    code = _run_magic(cell, corner, run)
    _check_magic(cell, corner, run, code)
    try:
        raw = read_netlist(run / f"{cell}.magic.spice", cell)
    except CellsError as error:
        raise CellsError(f"{cell} at {corner.name}: {error}") from None
    netlist = tidy(raw, cell, corner, kit_pins(cell))
    path = folder / corner.name / f"{cell}.spice"
    header = f"{cell} extracted by {GENERATOR} with Magic {magic_version()}, style {corner.magic_style}, C only"
    write_netlist(netlist, path, header)
    return path


def extract_all(folder, jobs, cells=CELLS, corners=None):
    """Every cell at every corner, one Magic process per worker, each extraction held to the kit schematic."""
    corners = corner_table.load() if corners is None else corners
    if not isinstance(jobs, int) or jobs < 1:
        raise CellsError(f"{jobs!r} workers cannot extract")
    tasks = [(cell, corner) for cell in cells for corner in corners]

    def one(task):
        cell, corner = task
        path = extract(cell, corner, folder)
        lvs(cell, path, Path(folder) / corner.name / cell)
        return path

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        paths = list(pool.map(one, tasks))
    return {(cell, corner.name): path for (cell, corner), path in zip(tasks, paths)}


# lvs

def netgen_result(cell, text):
    """Why netgen's report is not a unique match of the cell, or None when it is."""
    lines = [line.strip() for line in text.splitlines()]
    finals = [index for index, line in enumerate(lines) if line.startswith("Final result:")]
    if not finals:
        return "no final result"
    index = finals[-1]
    verdict = lines[index][len("Final result:"):].strip()
    if not verdict:
        verdict = next((line for line in lines[index + 1:] if line), "")
    if verdict != "Circuits match uniquely.":
        return f"final result {verdict!r}"
    if "Netlists match uniquely." not in lines:
        return "no 'Netlists match uniquely.'"
    if f"Device classes {cell} and {cell} are equivalent." not in lines:
        return f"no equivalence of {cell} with itself"
    if bad := [line for line in lines if "property error" in line.lower() or "do not match" in line
               or "mismatch" in line.lower()]:
        return bad[0]
    return None


def lvs(cell, netlist, folder):
    """Netgen with the kit's setup on the extracted devices against the kit schematic."""
    folder = Path(folder).resolve()
    _tool("netgen", f"{cell} lvs")
    try:
        extracted = read_netlist(netlist, cell)
    except CellsError as error:
        raise CellsError(f"{cell} lvs: {error}") from None
    if not extracted.devices:
        raise CellsError(f"{cell} lvs: {netlist} has no devices")
    if extracted.pins != kit_pins(cell):
        raise CellsError(f"{cell} lvs: pins {extracted.pins} of {netlist} are not in the kit schematic's order")
    folder.mkdir(parents=True, exist_ok=True)

    # capacitors are left out, since netgen counts them as devices that the schematic lacks
    layout = folder / "lvs_layout.spice"
    write_netlist(dataclasses.replace(extracted, capacitors=[]), layout, f"{cell} devices of {netlist}")
    schematic = folder / "lvs_schematic.spice"
    schematic.write_text(kit_subckt(cell))
    report = folder / "lvs.out"
    report.unlink(missing_ok=True)
    command = ["netgen", "-batch", "lvs", f"{layout.name} {cell}", f"{schematic.name} {cell}", str(setup_path()),
               report.name]
    with open(folder / "netgen.log", "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or not report.is_file():
        raise CellsError(f"{cell} lvs: netgen failed (exit {done.returncode}); see {folder / 'netgen.log'}")
    problem = netgen_result(cell, report.read_text(errors="replace"))
    if problem is not None:
        raise CellsError(f"{cell} lvs: netgen does not match {netlist} to the kit schematic uniquely: {problem}; "
                         f"see {report}")
    return report


# against signoff's extraction

@dataclasses.dataclass
class Comparison:
    cell: str
    devices: int
    nets: int
    matched_by: str
    worst_net: str
    worst_ours: float
    worst_theirs: float
    total_ours: float
    total_theirs: float

    @property
    def worst_difference(self):
        return abs(self.worst_ours - self.worst_theirs)

    @property
    def total_difference(self):
        return abs(self.total_ours - self.total_theirs)


def _device_key(device, nets):
    # drain and source are one diffusion each, so their order says nothing
    drain, gate, source, body = (nets.get(net, net) for net in device.nets)
    return (device.model, round(device.w, 6), round(device.l, 6), gate, body, tuple(sorted((drain, source))))


def _graph(netlist):
    graph = networkx.Graph()
    pins = set(netlist.pins)
    for net in netlist.nets():
        graph.add_node(("net", net), label=net if net in pins else "")
    for device in netlist.devices:
        node = ("device", device.name)
        graph.add_node(node, label=(device.model, round(device.w, 6), round(device.l, 6)))
        drain, gate, source, body = device.nets
        roles = defaultdict(set)
        for net, role in ((drain, DIFFUSION), (source, DIFFUSION), (gate, "gate"), (body, "body")):
            roles[net].add(role)
        for net, role in roles.items():
            graph.add_edge(node, ("net", net), roles=frozenset(role))
    return graph


def net_mapping(ours, theirs):
    """Each of our nets' name in their netlist: by name when the devices agree so, else through the device graph."""
    same = {net: net for net in ours.nets()}
    if ours.nets() == theirs.nets() and \
            Counter(_device_key(device, same) for device in ours.devices) == \
            Counter(_device_key(device, same) for device in theirs.devices):
        return same, "name"
    matcher = isomorphism.GraphMatcher(_graph(ours), _graph(theirs),
                                       node_match=lambda a, b: a["label"] == b["label"],
                                       edge_match=lambda a, b: a["roles"] == b["roles"])
    if not matcher.is_isomorphic():
        return None, "graph"
    return {ours_node[1]: theirs_node[1] for ours_node, theirs_node in matcher.mapping.items()
            if ours_node[0] == "net"}, "graph"


def compare_with_signoff(ours, theirs):
    """Our nominal extraction against signoff's of the same cell: devices, each net's and the cell's capacitance."""
    cell = subckt_name(ours)
    mine, signoff = read_netlist(ours, cell), read_netlist(theirs, cell)
    if mine.pins != signoff.pins:
        raise CellsError(f"{cell}: pins {mine.pins} differ from signoff's {signoff.pins}")
    if not mine.devices:
        raise CellsError(f"{cell}: {ours} has no devices")

    mapping, matched_by = net_mapping(mine, signoff)
    mine_devices = Counter(_device_key(device, mapping or {}) for device in mine.devices)
    their_devices = Counter(_device_key(device, {}) for device in signoff.devices)
    if mapping is None or mine_devices != their_devices:
        unmatched = [f"{sum(left.values())} of {whose} unmatched, such as {min(left)}"
                     for whose, left in (("signoff's", their_devices - mine_devices), ("ours", mine_devices - their_devices))
                     if left]
        raise CellsError(f"{cell}: devices differ from signoff's ({matched_by} matching): {', '.join(unmatched)}")

    our_nets = {mapping[net]: value for net, value in mine.net_capacitance().items()}
    their_nets = signoff.net_capacitance()
    if our_nets.keys() != their_nets.keys():
        raise CellsError(f"{cell}: nets {sorted(our_nets.keys() ^ their_nets.keys())} are in only one netlist")
    worst = max(sorted(their_nets), key=lambda net: abs(our_nets[net] - their_nets[net]))
    comparison = Comparison(cell, len(mine.devices), len(their_nets), matched_by, worst, our_nets[worst],
                            their_nets[worst], mine.total_capacitance(), signoff.total_capacitance())
    bound = TOLERANCE_AF * 1e-18
    if comparison.worst_difference > bound:
        raise CellsError(f"{cell}: net {worst} has {comparison.worst_ours * 1e15:.6f} fF, signoff's extraction "
                         f"{comparison.worst_theirs * 1e15:.6f} fF, apart by more than {TOLERANCE_AF} aF")
    if comparison.total_difference > bound:
        raise CellsError(f"{cell}: {comparison.total_ours * 1e15:.6f} fF in all, signoff's extraction "
                         f"{comparison.total_theirs * 1e15:.6f} fF, apart by more than {TOLERANCE_AF} aF")
    return comparison


# area

def area_um2(cell, path=None):
    """The cell's area from the FIXED_BBOX of its layout."""
    path = Path(path) if path else layout_path(cell)
    if not path.is_file():
        raise CellsError(f"{cell}: no layout {path}")
    text = path.read_text(errors="replace")
    if MAG_SCALE not in text.splitlines():
        raise CellsError(f"{cell}: {path} lacks '{MAG_SCALE}', so its units are not {MAG_UNIT_UM} um")
    boxes = re.findall(r"(?m)^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text)
    if len(boxes) != 1:
        raise CellsError(f"{cell}: {path} has {len(boxes)} FIXED_BBOX lines")
    x1, y1, x2, y2 = map(int, boxes[0])
    if x2 <= x1 or y2 <= y1:
        raise CellsError(f"{cell}: {path} has an empty FIXED_BBOX")
    return (x2 - x1) * MAG_UNIT_UM * (y2 - y1) * MAG_UNIT_UM


def lef_area_um2(cell, path=None):
    """The cell's area from the SIZE line of its LEF macro."""
    path = Path(path) if path else lef_path()
    if not path.is_file():
        raise CellsError(f"{cell}: no LEF {path}")
    macro = re.search(rf"(?ms)^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", path.read_text())
    if macro is None:
        raise CellsError(f"{cell}: no MACRO in {path}")
    sizes = re.findall(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1])
    if len(sizes) != 1:
        raise CellsError(f"{cell}: {len(sizes)} SIZE lines in its MACRO of {path}")
    try:
        width, height = map(float, sizes[0])
    except ValueError:
        raise CellsError(f"{cell}: unreadable SIZE {sizes[0]} in {path}") from None
    return width * height
