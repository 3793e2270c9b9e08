import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import choose, liberty, ngspice
from .cases import ROOT

TEMPLATE = ngspice.DECKS / "playback.sp"
CONFIG = ROOT / "signoff" / "clock_nets.toml"
CELL_NETLIST = "build/cells/{corner}/{cell}.spice"
DECK_NAME = "playback.sp"
LOG_NAME = ngspice.LOG_NAME
EDGES = ("rise", "fall")
FULL = "full"

# the bound of the specification, the larger of 5% of the full net's value and 2 ps
BOUND_FRACTION = 0.05
BOUND_FLOOR = 2e-12

# validation points, each a Liberty slew at the driver's clock pin and an extra capacitance at every sink; the
# slew axis is each driver's Liberty index at the corner, and LAST stands for the geometric middle of its last
# interval, while the load axis spans the training and validation loads
LAST = "last"
LOAD_AXIS = (0.0, 10e-15, 20e-15, 40e-15)
CI_POINTS = ((35e-12, 4e-15), (180e-12, 14e-15), (LAST, 30e-15))
FULL_POINTS = tuple((slew, load) for slew in (35e-12, 180e-12, LAST) for load in (4e-15, 14e-15, 30e-15))
NEAR_RTOL = choose.UNSEEN_RTOL
# a load within this of a training load is that load, which a relative test cannot see at zero
NEAR_LOAD = 1e-15

# the clock starts after the operating point, and each edge is given a settling time from the slowest net, with
# a driver resistance at or above the gating cell's own at tt (about 5 kOhm for dlclkp_2, 2 to 3 kOhm for
# sdlclkp_4 from the kit's delay slope); the levels checked at each edge confirm the settling at every corner
START = 50e-12
STEP_LIMIT = 10e-12
DRIVER_RESISTANCE = {"sky130_fd_sc_hd__dlclkp_2": 6e3, "sky130_fd_sc_hd__sdlclkp_4": 3e3}
SETTLE_MULTIPLE = 5
SETTLED_FRACTION = 0.01
SHARD_NETS = 4
# the deck knows a corner by its supply to within 1 uV, and the writer keeps the corners' supplies this far apart
SUPPLY_RTOL = 1e-3

TIES = {"GATE": "supply", "SCE": "0", "SCD": "0", "D": "0", "RESET_B": "supply",
        "VGND": "0", "VNB": "0", "VPB": "supply", "VPWR": "supply"}
OUTPUTS = ("Q", "Q_N")
QUANTITIES = ("state", "level_high", "delay_fall", "slew_fall", "level_low", "delay_rise", "slew_rise", "level_end")
DRIVER_QUANTITIES = ("driver_rise", "driver_fall")
# a model copy's crossings less the full net's, at the sink threshold and the two slew thresholds of each edge
SHIFTS = tuple(f"{kind}_{edge}" for edge in EDGES for kind in ("shift", "lower_shift", "upper_shift"))
DRIVER_SHIFTS = tuple(f"driver_shift_{edge}" for edge in EDGES)
CROSSINGS = {"rise": "rise=2", "fall": "fall=1"}
# a measure that fails keeps its preset, which differs between the full net and a model, so the errors printed
# for it pass no bound and nodred's level and delay checks fail; a shift that fails is a second off, and the two
# slew shifts fail a second apart in opposite senses
PRESETS = {True: -1.0, False: 1.0}
SHIFT_PRESETS = {"shift": 1.0, "lower_shift": -1.0, "upper_shift": 1.0, "driver_shift": 1.0}
JUDGED = ("delay_error_of_bound", "slew_error_of_bound", "delay_error_pct")

# ngspice keeps a measure to seven digits, and the deck prints each error to thirteen from the same measures that
# nodred reads, so the two agree but for the rounding of that print
AGREEMENT_RTOL = 1e-11

_MEASURE = re.compile(r"^([A-Za-z_][\w.]*)\s*=\s*(\S+)(?:\s+targ=\s*\S+\s+trig=\s*\S+)?\s*$")
_NUMBER = re.compile(r"[-+]?\d+(\.\d+)?([eE][-+]?\d+)?\Z")


class PlaybackError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sink:
    port: str
    cell: str
    pin: str


@dataclass
class Net:
    name: str
    driver_cell: str
    driver_port: str
    driver_pin: str
    sinks: list[Sink]
    models: list[str] = field(default_factory=list)

    @property
    def copies(self):
        return [FULL] + [model.rpartition("_")[2] for model in self.models]


def net_plan(case, models):
    return Net(case.name, case.driver, case.driver_port, case.driver_pin,
               [Sink(port, sink.cell, sink.pin) for port, sink in zip(case.sink_ports, case.sinks)], list(models))


# points

def ramp(slew, values, edge):
    """0 to 100% time of a linear clock edge whose Liberty slew is the given one."""
    span = values[f"slew_upper_threshold_pct_{edge}"] - values[f"slew_lower_threshold_pct_{edge}"]
    return slew * values["slew_derate_from_library"] / (span / 100)


def _near(value, grid, floor=0.0):
    return next((point for point in grid if abs(value - point) <= max(NEAR_RTOL * abs(point), floor)), None)


def corner_points(spec, grids):
    """The points of one corner, LAST becoming the geometric middle of the last interval of every driver's grid."""
    _check_grids(grids)
    low, high = max(grid[-2] for grid in grids.values()), min(grid[-1] for grid in grids.values())
    if not low < high:
        raise PlaybackError(f"the drivers' slew grids {sorted(grids)} share no last interval")
    last = float(f"{math.sqrt(low * high):.3g}")
    return [(last if slew == LAST else slew, load) for slew, load in spec]


def _check_grids(grids):
    if not grids:
        raise PlaybackError("no driver slew grid is given")
    for cell, grid in grids.items():
        if len(grid) < 2 or not all(math.isfinite(value) and value > 0 for value in grid) or list(grid) != sorted(set(grid)):
            raise PlaybackError(f"the slew grid of {cell}, {list(grid)}, is not two or more rising positive values")


def check_points(points, grids, values, training_ramps, training_loads, load_axis=LOAD_AXIS):
    """Refuse points of one corner that repeat, touch a grid or training value, or leave out a last interval."""
    if not points or len(set(points)) != len(points):
        raise PlaybackError(f"points {list(points)} are empty or repeat")
    _check_grids(grids)
    union = sorted({value for grid in grids.values() for value in grid})
    for slew, load in points:
        if not (isinstance(slew, float) and math.isfinite(slew) and slew > 0
                and isinstance(load, float) and math.isfinite(load) and load >= 0):
            raise PlaybackError(f"point ({slew!r} s, {load!r} F) needs a positive slew and a load that is not negative")
        if not (union[0] <= slew <= union[-1] and load_axis[0] <= load <= load_axis[-1]):
            raise PlaybackError(f"point ({slew:.4g} s, {load:.4g} F) lies outside the axes")
        ramps = [ramp(slew, values, edge) for edge in EDGES]
        for value, grid, what, floor in [(slew, union, "the Liberty slew index", 0.0),
                                         *((edge_ramp, training_ramps, "a training or validation ramp (0 to 100%)", 0.0)
                                           for edge_ramp in ramps),
                                         (load, training_loads, "a training or validation load", NEAR_LOAD),
                                         (load, load_axis, "the load axis", NEAR_LOAD)]:
            touched = _near(value, grid, floor)
            if touched is not None:
                raise PlaybackError(f"point ({slew:.4g} s, {load:.4g} F) lies within {NEAR_RTOL:.0%} of "
                                    f"{touched:.4g} of {what}")
    for cell, grid in grids.items():
        if not any(grid[-2] < slew < grid[-1] for slew, _ in points):
            raise PlaybackError(f"no point has a slew in the last interval of the Liberty index of {cell}, "
                                f"{grid[-2]:.4g} to {grid[-1]:.4g} s")
    if not any(load_axis[-2] < load < load_axis[-1] for _, load in points):
        raise PlaybackError(f"no point has a load in the last interval of the load axis, "
                            f"{load_axis[-2]:.4g} to {load_axis[-1]:.4g} F")


def slew_grids(cells, corner):
    """Input transitions of each driver's clock arcs in the corner's kit Liberty, sorted."""
    return {cell: liberty.transition_index(liberty.kit_library(corner), cell, "CLK") for cell in cells}


def kit_limits(case, corner):
    """The kit Liberty's limits that a net's points are held against at a corner: max_transition of the gating
    cell's clock pin, max_capacitance of its driver pin, and max_transition of each sink's clock pin."""
    library = liberty.kit_library(corner)
    try:
        cells = liberty.read_cells(library, sorted({case.driver, *(sink.cell for sink in case.sinks)}))
        driver = cells[case.driver]
        found = {"clock": liberty.pin_limit(driver, liberty.clock_pin(driver), "max_transition"),
                 "load": liberty.pin_limit(driver, case.driver_pin, "max_capacitance"),
                 "sinks": {port: liberty.pin_limit(cells[sink.cell], sink.pin, "max_transition")
                           for port, sink in zip(case.sink_ports, case.sinks)}}
    except KeyError as error:
        raise PlaybackError(f"corner {corner}, net {case.name}: the limits of its points: no pin {error} in "
                            f"{library}") from None
    if bad := [name for name, value in (("clock", found["clock"]), ("load", found["load"]), *found["sinks"].items())
               if not value > 0]:
        raise PlaybackError(f"corner {corner}, net {case.name}: limits of {', '.join(bad)} in {library} are not positive")
    return found


def point_limits(case, corner, figures, full, points, limits):
    """Each point of one net at one corner against its kit limits, the worst sink being the first in port order
    of those with the largest slew over its limit."""
    rows = []
    for index, (slew, load) in enumerate(points, 1):
        sinks = []
        for port in case.sink_ports:
            measured = full.get(f"{case.name}/{port}/p{index}")
            if measured is None:
                raise PlaybackError(f"corner {corner}, net {case.name}: no full-net figures at {port}, point {index}")
            edge = max(EDGES, key=lambda item: measured[f"slew_{item}"])
            sinks.append((port, edge, measured[f"slew_{edge}"], limits["sinks"][port]))
        port, edge, value, limit = max(sinks, key=lambda item: item[2] / item[3])
        total = figures["total_capacitance"] + len(case.sinks) * load
        rows.append({"point": index, "clock_slew": slew, "clock_limit": limits["clock"], "load": total,
                     "load_limit": limits["load"], "sink_slew": value, "sink_limit": limit, "sink": port, "edge": edge,
                     "inside": (slew <= limits["clock"] and total <= limits["load"]
                                and all(found <= bound for _, _, found, bound in sinks))})
    return rows


# the transistor view

def _library_and_cells(config):
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlaybackError(f"{config}: {error}") from None
    return data.get("library", {}), {entry.get("name"): entry.get("netlist") for entry in data.get("cell", [])}


def cell_source(config=CONFIG):
    """How the signoff configuration gives its decks the kit cells: 'signoff' for its own extraction
    (parasitics = "c"), or the netlist pattern of nodred's per-corner extraction that every cell's [[cell]]
    names."""
    library, entries = _library_and_cells(config)
    cells = library.get("cells")
    if not (isinstance(cells, list) and cells and all(isinstance(cell, str) for cell in cells)):
        raise PlaybackError(f"{config}: [library] lists no cells")
    if library.get("parasitics") == "c" and "netlist" not in library and not any(cell in entries for cell in cells):
        return "signoff"
    if "parasitics" not in library and all(entries.get(cell) == CELL_NETLIST.format(corner="{corner}", cell=cell)
                                           for cell in cells):
        return CELL_NETLIST
    raise PlaybackError(f"{config}: the kit cells must be given either by [library] parasitics = \"c\" or each "
                        f"by [[cell]] netlist = \"{CELL_NETLIST.format(corner='{corner}', cell='CELL')}\", the two "
                        f"views that nodred reproduces")


def cell_view(config=CONFIG):
    """The kit cells of the signoff configuration, which gives them to its decks in one of two views."""
    cell_source(config)
    return _library_and_cells(config)[0]["cells"]


def view_cells(config, corners, out):
    """{corner: {cell: netlist}} of the kit cells in the configuration's view: signoff's extraction, the same at
    every corner, or nodred's extraction of each corner, which nodred characterise writes."""
    cells = cell_view(config)
    if cell_source(config) == "signoff":
        paths = extract_cells(cells, Path(out) / "extracted", config)
        return {corner.name: paths for corner in corners}
    found = {corner.name: {cell: ROOT / CELL_NETLIST.format(corner=corner.name, cell=cell) for cell in cells}
             for corner in corners}
    if missing := [str(path) for paths in found.values() for path in paths.values() if not path.is_file()]:
        raise PlaybackError(f"no extracted cell {', '.join(missing[:2])}{' and more' if len(missing) > 2 else ''}; "
                            f"nodred characterise extracts the cells of every corner")
    return found


def config_cells(config=CONFIG):
    """Names of the [[cell]] entries of the signoff configuration."""
    try:
        entries = tomllib.loads(Path(config).read_text()).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlaybackError(f"{config}: {error}") from None
    return {entry.get("name") for entry in entries}


def extract_cells(cells, folder, config=CONFIG):
    """The cells' kit layouts extracted with capacitance by signoff, one file each."""
    folder = Path(folder)
    if shutil.which("signoff") is None:
        raise PlaybackError("signoff is not on PATH, so the cells cannot be extracted")
    command = ["signoff", "extract", str(config), *cells, "--to", str(folder), "--out", str(folder.parent / "extract_log")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    paths = {cell: folder / f"{cell}.spice" for cell in cells}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if done.returncode != 0 or missing:
        tail = " ".join((done.stdout + done.stderr).strip().splitlines()[-3:])
        raise PlaybackError(f"{' '.join(command)} exited {done.returncode}, missing {missing or 'nothing'}: {tail}")
    return paths


def pins(path, cell):
    """Pins of the cell's .subckt line, in file order."""
    lines = Path(path).read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != cell.lower():
            continue
        found = words[2:]
        for more in lines[number:]:
            if not more.startswith("+"):
                break
            found += more[1:].split()
        if "params:" in [word.lower() for word in found]:
            found = found[:[word.lower() for word in found].index("params:")]
        return [pin for pin in found if "=" not in pin]
    raise PlaybackError(f"{path}: no .subckt {cell}")


def connect(cell, cell_pins, assigned, where):
    """Node of each pin: the signal pins as assigned, outputs to their own nodes, every other pin tied."""
    nodes = []
    for pin in cell_pins:
        upper = pin.upper()
        if upper in assigned:
            nodes.append(assigned[upper])
        elif upper in OUTPUTS:
            nodes.append(f"{where}__{pin.lower()}")
        elif upper in TIES:
            nodes.append(TIES[upper])
        else:
            raise PlaybackError(f"{cell}: pin {pin} is neither a signal of the deck nor one it can tie")
    if missing := [pin for pin in assigned if pin not in [name.upper() for name in cell_pins]]:
        raise PlaybackError(f"{cell}: no pin {', '.join(missing)}")
    return " ".join(nodes)


# deck

def common_thresholds(corners):
    """Liberty thresholds as fractions, which must be one set for every corner the deck serves."""
    found = {corner: liberty.thresholds(liberty.kit_library(corner)) for corner in corners}
    first = next(iter(found.values()))
    if differ := [corner for corner, values in found.items() if values != first]:
        raise PlaybackError(f"the Liberty thresholds of {', '.join(differ)} differ from those of {next(iter(found))}, "
                            f"and one playback deck serves every corner")
    return first


def settle_time(figures, load, driver):
    """Settling time of one net from its driver, total capacitance and largest first moment, rounded up."""
    if driver not in DRIVER_RESISTANCE:
        raise PlaybackError(f"no driver resistance for {driver}, so its nets' settling time is not known")
    values = [figures["total_capacitance"], load, *figures["elmore"].values()]
    if not (figures["elmore"] and all(isinstance(value, float) and math.isfinite(value) and value >= 0 for value in values)
            and figures["total_capacitance"] > 0):
        raise PlaybackError(f"settling time from a total capacitance of {figures['total_capacitance']!r} F, a load of "
                            f"{load!r} F and first moments {figures['elmore']}, which are not all finite and positive")
    sinks = len(figures["elmore"])
    tau = DRIVER_RESISTANCE[driver] * (figures["total_capacitance"] + sinks * load) + max(figures["elmore"].values())
    value = SETTLE_MULTIPLE * tau
    scale = 10 ** math.floor(math.log10(value))
    return math.ceil(value / scale * 100 - 1e-9) / 100 * scale


def flag(model):
    return f"listed__{model}".lower()


def prefix(point, net, copy, sink=None):
    return (f"p{point}__{net}__{copy}__" + (f"{sink}__" if sink else "")).lower()


def _tag(net, copy):
    return f"{net}__{copy}".lower()


def node(net, copy, port):
    """The node of one port of one copy of a net."""
    return f"{_tag(net, copy)}__{port}".lower()


def state_node(net, copy, sink):
    """The sink cell's Q output, by which the copies' states before the first edge are compared."""
    return f"{node(net, copy, sink)}__q"


def deck_text(nets, corners, listed, cell_pins, header=""):
    """The playback deck of some nets at the given corners, each corner as (name, vdd, settles, points), with one
    settling time for each point.

    Every corner has as many points with the same loads, and its own slews and settling times.
    """
    if not nets or not corners or not all(points for *_, points in corners):
        raise PlaybackError("a playback deck needs nets, corners and points")
    if uneven := [name for name, _, settles, points in corners if len(settles) != len(points)]:
        raise PlaybackError(f"corners {', '.join(uneven)} do not give one settling time for each point")
    for index, (name, vdd, _, points) in enumerate(corners):
        for other, other_vdd, _, other_points in corners[index + 1:]:
            if abs(vdd - other_vdd) <= SUPPLY_RTOL * max(vdd, other_vdd):
                raise PlaybackError(f"corners {name} and {other} have supplies {vdd:g} V and {other_vdd:g} V, too close "
                                    f"for the deck to tell them apart")
            if [load for _, load in points] != [load for _, load in other_points]:
                raise PlaybackError(f"corners {name} and {other} have different point loads, which the deck shares")
    values = common_thresholds([name for name, *_ in corners])
    if values["slew_derate_from_library"] != 1.0:
        raise PlaybackError(f"slew_derate_from_library is {values['slew_derate_from_library']:g} in the kit Liberty of "
                            f"{', '.join(name for name, *_ in corners)}, and the deck measures slews between the "
                            f"thresholds with no derate")
    if empty := [net.name for net in nets if not net.sinks]:
        raise PlaybackError(f"nets {', '.join(empty)} have no sinks to play back")
    number = ngspice._number

    circuit = []
    for net in nets:
        copies = []
        for copy, subckt in zip(net.copies, [net.name] + net.models):
            tag = _tag(net.name, copy)
            driver_node = node(net.name, copy, net.driver_port)
            sinks = []
            for sink in net.sinks:
                sink_node = node(net.name, copy, sink.port)
                sinks.append({"sink": sink.port.lower(), "sink_node": sink_node, "sink_cell": sink.cell,
                              "state_node": state_node(net.name, copy, sink.port),
                              "sink_pins": connect(sink.cell, cell_pins[sink.cell], {sink.pin.upper(): sink_node},
                                                   sink_node)})
            copies.append({"copy_tag": tag, "subckt": subckt, "driver_node": driver_node,
                           "copy_nodes": " ".join([driver_node] + [item["sink_node"] for item in sinks]),
                           "driver_cell": net.driver_cell,
                           "driver_pins": connect(net.driver_cell, cell_pins[net.driver_cell],
                                                  {"CLK": "clk", net.driver_pin.upper(): driver_node}, f"{tag}__driver"),
                           "sinks": sinks})
        circuit.append({"copies": copies})

    models = [model for net in nets for model in net.models]
    corner_scopes = [{"corner_index": index, "vdd": number(vdd),
                      "listings": [{"flag": flag(model), "listed": int((model, name) in listed)} for model in models]}
                     for index, (name, vdd, _, _) in enumerate(corners, 1)]

    point_scopes = []
    for index, (_, load) in enumerate(corners[0][3], 1):
        measured = []
        for net in nets:
            measured.append({
                "copies": [{"copy_prefix": prefix(index, net.name, copy),
                            "driver_node": node(net.name, copy, net.driver_port),
                            "preset": number(PRESETS[copy == FULL]),
                            "sinks": [{"sink_node": node(net.name, copy, sink.port),
                                       "state_node": state_node(net.name, copy, sink.port),
                                       "figure_prefix": prefix(index, net.name, copy, sink.port)}
                                      for sink in net.sinks]} for copy in net.copies],
                "models": [{"flag": flag(model),
                            "edges": [{"edge": edge, "crossing": CROSSINGS[edge],
                                       "model_prefix": prefix(index, net.name, copy),
                                       "full_driver_node": node(net.name, FULL, net.driver_port),
                                       "model_driver_node": node(net.name, copy, net.driver_port)}
                                      for edge in EDGES],
                            "sinks": [{"edges": [{"edge": edge, "crossing": CROSSINGS[edge],
                                                  "model_prefix": prefix(index, net.name, copy, sink.port),
                                                  "full_prefix": prefix(index, net.name, FULL, sink.port),
                                                  "full_node": node(net.name, FULL, sink.port),
                                                  "model_node": node(net.name, copy, sink.port)}
                                                 for edge in EDGES]} for sink in net.sinks]}
                           for model, copy in zip(net.models, net.copies[1:])],
            })
        slews = [{"corner_index": position, "slew_ps": f"{points[index - 1][0] * 1e12:g}",
                  "settle": number(settles[index - 1]),
                  "ramp_rise": number(ramp(points[index - 1][0], values, "rise")),
                  "ramp_fall": number(ramp(points[index - 1][0], values, "fall"))}
                 for position, (_, _, settles, points) in enumerate(corners, 1)]
        point_scopes.append({"point": index, "load_ff": f"{load * 1e15:g}", "slews": slews,
                             "extra_load": number(load), "nets": measured})

    return ngspice.fill(TEMPLATE, {
        "header": header, "start": number(START), "step": number(STEP_LIMIT),
        **{f"{kind}_preset": number(value) for kind, value in SHIFT_PRESETS.items()},
        "nets": circuit, "corners": corner_scopes, "points": point_scopes,
        "clock_rise": number(values["input_threshold_pct_rise"] / 100),
        "clock_fall": number(values["input_threshold_pct_fall"] / 100),
        "sink_rise": number(values["input_threshold_pct_rise"] / 100),
        "sink_fall": number(values["input_threshold_pct_fall"] / 100),
        "lower_rise": number(values["slew_lower_threshold_pct_rise"] / 100),
        "upper_rise": number(values["slew_upper_threshold_pct_rise"] / 100),
        "lower_fall": number(values["slew_lower_threshold_pct_fall"] / 100),
        "upper_fall": number(values["slew_upper_threshold_pct_fall"] / 100),
        "driver_rise": number(values["output_threshold_pct_rise"] / 100),
        "driver_fall": number(values["output_threshold_pct_fall"] / 100),
    })


def check_kit(cells, config=CONFIG):
    """Refuse kit cells that the signoff configuration's [library] does not list."""
    if missing := sorted(set(cells) - set(cell_view(config))):
        raise PlaybackError(f"{config}: [library] cells lacks {', '.join(missing)}")


def check_config(nets, config=CONFIG):
    """Refuse nets whose copies or kit cells the signoff configuration does not give its decks."""
    known = config_cells(config)
    wanted = [name for net in nets for name in [net.name, *net.models]]
    if missing := [name for name in wanted if name not in known]:
        raise PlaybackError(f"{config}: no [[cell]] for {', '.join(missing)}, which the playback deck names")
    check_kit({cell for net in nets for cell in [net.driver_cell, *(sink.cell for sink in net.sinks)]}, config)


def write_bench(path, nets, corners, listed, cell_pins, config=CONFIG):
    """The deck that signoff simulates, naming only cells that the configuration gives it."""
    check_config(nets, config)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck_text(nets, corners, listed, cell_pins))
    return path


def header(corner, cells, files):
    """Models, cells, nets and supply of a run outside signoff, as signoff would give them."""
    if not os.environ.get("PDK_ROOT"):
        raise PlaybackError(f"corner {corner.name}: PDK_ROOT is not set, so the device models cannot be found")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        raise PlaybackError(f"corner {corner.name}: no device models {models}")
    lines = [f'.lib "{models}" {corner.process}', f".temp {ngspice._number(corner.temp)}",
             f".param vdd = {ngspice._number(corner.vdd)}"]
    for path in [*cells, *files]:
        if not Path(path).is_file():
            raise PlaybackError(f"corner {corner.name}: no file {path}")
        lines.append(f'.include "{Path(path).resolve()}"')
    return "\n".join(lines)


# figures

def read_log(log):
    """Every 'name = value' line of a log, measures included, as {name: [raw values]}."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = _MEASURE.match(line.strip())
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))
    return found


def _value(raw, what, log):
    value = float(raw) if _NUMBER.match(raw) else math.nan
    if not math.isfinite(value):
        raise PlaybackError(f"{what}: '{raw}' is not a finite number (log {log})")
    return value


def measures(found, nets, points, corner, log):
    """{(point, net, copy, sink, quantity): value}, each printed once; the driver pin's have sink None."""
    values = {}
    for index in range(1, len(points) + 1):
        for net in nets:
            for copy in net.copies:
                wanted = [(None, quantity) for quantity in DRIVER_QUANTITIES]
                wanted += [(sink.port, quantity) for sink in net.sinks for quantity in QUANTITIES]
                if copy != FULL:
                    wanted += [(None, quantity) for quantity in DRIVER_SHIFTS]
                    wanted += [(sink.port, quantity) for sink in net.sinks for quantity in SHIFTS]
                for sink, quantity in wanted:
                    name = prefix(index, net.name, copy, sink) + quantity
                    where = (f"corner {corner}, net {net.name}, {copy}, " + (f"sink {sink}" if sink else "driver pin")
                             + f", point {index}, {quantity}")
                    lines = found.get(name, [])
                    if len(lines) != 1:
                        raise PlaybackError(f"{where}: printed {len(lines)} times, not once (log {log})")
                    values[index, net.name, copy, sink, quantity] = _value(lines[0], where, log)
    return values


def check_levels(values, vdd, corner, log):
    """Every sink settled at the rail where each edge starts and at the end, every sink cell's Q low after the
    first edge (its data input is tied low), and every delay and slew positive."""
    targets = {"level_high": vdd, "level_low": 0.0, "level_end": vdd, "state": 0.0}
    for (point, net, copy, sink, quantity), value in values.items():
        where = f"corner {corner}, net {net}, {copy}, " + (f"sink {sink}" if sink else "driver pin") + f", point {point}"
        if quantity in SHIFTS or quantity in DRIVER_SHIFTS:
            continue
        target = targets.get(quantity)
        if target is not None and not abs(value - target) <= SETTLED_FRACTION * vdd:
            raise PlaybackError(f"{where}: {quantity} is {value:.6g} V, not within {SETTLED_FRACTION:.0%} of "
                                f"{target:g} V (log {log})")
        if target is None and not (math.isfinite(value) and value > 0):
            raise PlaybackError(f"{where}: {quantity} {value!r} s is not positive (log {log})")


def errors(full, shift):
    """Error of a model's figure that lies shift from the full net's, as a fraction of the bound and in percent."""
    error = abs(shift)
    return error / max(BOUND_FRACTION * full, BOUND_FLOOR), error / full * 100


def compare(values, nets, points, corner, listed):
    """Per model, every (point, sink, edge) row of full and model figures with their errors."""
    found = {}
    for net in nets:
        for model, copy in zip(net.models, net.copies[1:]):
            rows = []
            for index, point in enumerate(points, 1):
                for sink in net.sinks:
                    for edge in EDGES:
                        def value(quantity, which=copy, pin=sink.port):
                            return values[index, net.name, which, pin, quantity]

                        shift, driver_shift = value(f"shift_{edge}"), value(f"driver_shift_{edge}", pin=None)
                        slew_shift = value(f"upper_shift_{edge}") - value(f"lower_shift_{edge}")
                        full_delay, full_slew = value(f"delay_{edge}", FULL), value(f"slew_{edge}", FULL)
                        delay_of_bound, delay_pct = errors(full_delay, shift)
                        slew_of_bound, _ = errors(full_slew, slew_shift)
                        rows.append({"point": index, "slew": point[0], "load": point[1], "sink": sink.port,
                                     "edge": edge, "full_delay": full_delay, "model_delay": value(f"delay_{edge}"),
                                     "full_slew": full_slew, "model_slew": value(f"slew_{edge}"),
                                     "full_driver": value(f"driver_{edge}", FULL, None),
                                     "model_driver": value(f"driver_{edge}", pin=None),
                                     "delay_error": abs(shift), "slew_error": abs(slew_shift),
                                     "driver_error": abs(driver_shift), "wire_error": abs(shift - driver_shift),
                                     "delay_error_of_bound": delay_of_bound, "slew_error_of_bound": slew_of_bound,
                                     "delay_error_pct": delay_pct})
            try:
                found[model] = {"net": net.name, "listed": (model, corner) in listed, "rows": rows} | worst(rows)
            except PlaybackError as error:
                raise PlaybackError(f"corner {corner}, net {net.name}, model {model}: {error}") from None
    return found


def worst(rows):
    """The largest of each error with the row that has it, and the misses of the bound."""
    found = {}
    if not rows:
        raise PlaybackError("no rows to take the worst of")
    keys = (*JUDGED, "driver_error", "wire_error")
    for row in rows:
        if bad := [key for key in keys if not math.isfinite(row[key])]:
            raise PlaybackError(f"{', '.join(bad)} of {row['sink']} {row['edge']} at point {row['point']} "
                                f"is not finite")
    for key in (*JUDGED, "driver_error", "wire_error"):
        row = max(rows, key=lambda item: item[key])
        found[f"worst_{key}"] = {"value": row[key], "point": row["point"], "sink": row["sink"], "edge": row["edge"]}
    found["misses"] = [f"{key} {found[f'worst_{key}']['value']:.4g} at {found[f'worst_{key}']['sink']} "
                       f"{found[f'worst_{key}']['edge']}, point {found[f'worst_{key}']['point']} (bound 1)"
                       for key in ("delay_error_of_bound", "slew_error_of_bound")
                       if not found[f"worst_{key}"]["value"] <= 1.0]
    return found


def check_printed(found, compared, nets, points, corner, log):
    """The deck's own errors, in the order printed, must be those rebuilt from its measures."""
    expected = {name: [] for key in JUDGED for name in (key, f"listed_{key}")}
    for index in range(1, len(points) + 1):
        for net in nets:
            for model in net.models:
                record = compared[model]
                rows = {(row["point"], row["sink"], row["edge"]): row for row in record["rows"]}
                for sink in net.sinks:
                    for edge in EDGES:
                        for key in JUDGED:
                            name = f"listed_{key}" if record["listed"] else key
                            expected[name].append((rows[index, sink.port, edge][key], key))
    for name, wanted in expected.items():
        printed = [_value(raw, f"corner {corner}, {name}", log) for raw in found.get(name, [])]
        if len(printed) != len(wanted):
            raise PlaybackError(f"corner {corner}: {name} printed {len(printed)} times, {len(wanted)} expected (log {log})")
        for count, (value, (rebuilt, key)) in enumerate(zip(printed, wanted), 1):
            if not abs(value - rebuilt) <= AGREEMENT_RTOL * abs(rebuilt):
                raise PlaybackError(f"corner {corner}: {name} number {count} is {value:.9g} in the deck and "
                                    f"{rebuilt:.9g} from its measures (log {log})")


# runs

def simulate(corner, nets, points, listed, cells, files, settles, folder):
    """One ngspice session of some nets at one corner, every point in turn with its settling time, checked and
    compared."""
    cell_pins = {cell: pins(path, cell) for cell, path in cells.items()}
    text = deck_text(nets, [(corner.name, corner.vdd, settles, points)], listed, cell_pins,
                     header(corner, list(cells.values()), files))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK_NAME
    deck.write_text(text)
    try:
        log = ngspice.run_ngspice(deck, corner.name, settings=ngspice.KIT_SETTINGS, line_buffered=True)
    except ngspice.NgspiceError as error:
        raise PlaybackError(str(error)) from None

    found = read_log(log)
    values = measures(found, nets, points, corner.name, log)
    check_levels(values, corner.vdd, corner.name, log)
    compared = compare(values, nets, points, corner.name, listed)
    check_printed(found, compared, nets, points, corner.name, log)
    full = {}
    for (point, net, copy, sink, quantity), value in values.items():
        if copy == FULL:
            full.setdefault(f"{net}/{sink or 'driver'}/p{point}", {})[quantity] = value
    return {"corner": corner.name, "settle": list(settles), "points": [list(point) for point in points],
            "transients": len(points), "deck": str(deck), "log": str(log), "models": compared, "full": full}
