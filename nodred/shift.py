import json
import math
import os
from pathlib import Path

from . import corners as corner_table
from . import flow, liberty, netlist, ngspice, playback, report
from .cases import ROOT
from .ngspice import Figure, NgspiceError

TEMPLATE = ngspice.DECKS / "shift.sp"
SLEWS = (40, 150, 400)
EDGES = ("rise", "fall")
COPIES = ("correct", "swapped")

# the settling window is sized for a driver of this output resistance, above the kit's
# clock gating cells at tt (about 5 kOhm for dlclkp_2), and the gclk levels measured
# at each clock edge confirm it
DRIVER_RESISTANCE = 6e3
SETTLE_MULTIPLE = 10
SETTLE_FLOOR = 1e-9
SETTLED_FRACTION = 1e-3
STEP_DIVISIONS = 100
MAX_STEPS = ngspice.MAX_STEPS

TIES = {"GATE": "supply", "SCE": "0", "VGND": "0", "VNB": "0", "VPB": "supply", "VPWR": "supply"}
OPTIONAL_PINS = {"SCE"}
DIGITS = 2


class ShiftError(RuntimeError):
    pass


def _problem(corner, name, edge, copy, slew, quantity, reason):
    where = ", ".join(part for part in (
        f"corner {corner}", f"net {name}",
        f"{edge} edge" if edge else "", f"{copy} pi" if copy else "",
        f"{slew} ps input slew" if slew is not None else "") if part)
    return ShiftError(f"{where}, {quantity}: {reason}")


def _blame(error, name, slews):
    """The ngspice error restated with the edge, copy and slew of its figure."""
    where = {(figure.sink, figure.quantity): (edge, copy, slew) for figure, edge, copy, slew in figures(name, slews)}
    edge, copy, slew = where.get((error.sink, error.quantity), (None, None, None))
    return _problem(error.corner, name, edge, copy, slew, error.quantity, f"{error.reason} (log {error.log})")


# inputs

def nominal_corner():
    found = [corner for corner in corner_table.load() if corner.rc == "nominal"]
    if len(found) != 1:
        raise ShiftError(f"the corner table has {len(found)} corners with nominal RC, the shift takes one")
    return found[0]


def pi_model(case, corner):
    fixture = ROOT / "tests" / "cases" / f"{case.name}.spice"
    name = f"{case.name}__{flow.RC_SUFFIX[corner.rc]}"
    subckt = netlist.read(fixture).get(name)
    if subckt is None:
        raise ShiftError(f"{fixture}: no subcircuit {name}")
    netlist.check(subckt, case.driver_port, case.sink_ports)
    loads, _ = flow.terminations(case, corner.name)
    return flow.analyse(subckt, loads)["pi"]


def extract_driver(cell, folder):
    """The cell's kit layout extracted with capacitance by signoff, into the run folder."""
    try:
        return playback.extract_cells([cell], Path(folder) / "driver")[cell]
    except playback.PlaybackError as error:
        raise ShiftError(f"{cell}: {error}") from None


def driver_pins(path, cell):
    """Pins of the cell's .subckt line in file order, checked against the ties the deck makes."""
    try:
        pins = playback.pins(path, cell)
    except playback.PlaybackError as error:
        raise ShiftError(str(error)) from None
    upper = [pin.upper() for pin in pins]
    wanted = ["CLK", "GCLK", *(pin for pin in TIES if pin not in OPTIONAL_PINS)]
    if missing := [pin for pin in wanted if pin not in upper]:
        raise ShiftError(f"{path}: driver cell {cell} has no pin {', '.join(missing)}")
    if unknown := [pin for pin in pins if pin.upper() not in ("CLK", "GCLK", *TIES)]:
        raise ShiftError(f"{path}: driver cell {cell} has pin {', '.join(unknown)}, which the deck cannot tie")
    return pins


def ramp_times(slew, values):
    """0-100% time of a linear clock ramp per edge whose Liberty slew is the given one."""
    ramps = {}
    for edge in EDGES:
        span = values[f"slew_upper_threshold_pct_{edge}"] - values[f"slew_lower_threshold_pct_{edge}"]
        ramps[edge] = slew * values["slew_derate_from_library"] / (span / 100)
    return ramps


# deck

def figures(name, slews):
    """(figure, edge, copy, slew) of every line the deck prints."""
    found = []
    for slew in slews:
        for copy in COPIES:
            for edge in EDGES:
                for quantity in ("level", "delay"):
                    found.append((Figure(name, f"{copy}_{slew}ps", f"{quantity}_{edge}"), edge, copy, slew))
    return found


def schedule(pi, slews, values):
    settle = max(SETTLE_FLOOR, SETTLE_MULTIPLE * (DRIVER_RESISTANCE + pi["resistance"]) * (pi["near"] + pi["far"]))
    ramps = {slew: ramp_times(slew * 1e-12, values) for slew in slews}
    fall_starts = {slew: settle + ramps[slew]["rise"] + settle for slew in slews}
    stop = max(fall_starts[slew] + ramps[slew]["fall"] for slew in slews) + settle
    step = min(min(ramp.values()) for ramp in ramps.values()) / STEP_DIVISIONS
    return {"settle": settle, "ramps": ramps, "fall_starts": fall_starts, "stop_time": stop, "step_limit": step}


def write_deck(folder, name, cell, driver_file, pins, pi, corner, values, slews):
    if not slews or len(set(slews)) != len(slews) or not all(
            isinstance(slew, int) and not isinstance(slew, bool) and slew > 0 for slew in slews):
        raise ShiftError(f"net {name}: input slews {list(slews)} must be distinct positive whole picoseconds")
    times = schedule(pi, slews, values)
    steps = times["stop_time"] / times["step_limit"]
    if steps > MAX_STEPS:
        raise _problem(corner.name, name, None, None, None, "step_count", f"{steps:.0f} steps, over the limit of {MAX_STEPS}")
    if not os.environ.get("PDK_ROOT"):
        raise ShiftError(f"corner {corner.name}: PDK_ROOT is not set, so the device models cannot be found")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        raise ShiftError(f"corner {corner.name}: no device models {models}")

    def number(value):
        return repr(float(value))

    blocks = []
    for slew in slews:
        label = f"{slew}ps"
        copies = []
        for copy in COPIES:
            near, far = (pi["near"], pi["far"]) if copy == "correct" else (pi["far"], pi["near"])
            nodes = {"CLK": f"clk__{label}", "GCLK": f"gclk__{copy}__{label}"} | TIES
            copies.append({"copy": copy, "pins": " ".join(nodes[pin.upper()] for pin in pins),
                           "near": number(near), "far": number(far)})
        ramps = times["ramps"][slew]
        blocks.append({"slew": label, "rise_ramp": number(ramps["rise"]), "fall_ramp": number(ramps["fall"]),
                       "width": number(times["settle"]), "fall_start": number(times["fall_starts"][slew]), "sinks": copies})
    text = ngspice.fill(TEMPLATE, {
        "name": name, "corner": corner.name, "models": models, "section": corner.process,
        "driver_file": Path(driver_file).resolve(), "cell": cell, "temperature": number(corner.temp),
        "vdd": number(corner.vdd), "resistance": number(pi["resistance"]),
        "start": number(times["settle"]), "period": number(2 * times["stop_time"]),
        "step_limit": number(times["step_limit"]), "stop_time": number(times["stop_time"]),
        **{f"clock_{edge}": number(values[f"input_threshold_pct_{edge}"] / 100 * corner.vdd) for edge in EDGES},
        **{f"gclk_{edge}": number(values[f"output_threshold_pct_{edge}"] / 100 * corner.vdd) for edge in EDGES},
        "nets": blocks,
    })
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "shift.sp"
    deck.write_text(text)
    return deck, times


# figures

def read_delays(log, name, corner, vdd, slews):
    """{edge: {copy: [delay per slew]}} from the log, with the gclk level at each clock edge checked."""
    listed = figures(name, slews)
    where = {figure: (edge, copy, slew) for figure, edge, copy, slew in listed}
    try:
        values = ngspice.read_figures(log, [figure for figure, *_ in listed], corner)
    except NgspiceError as error:
        raise _blame(error, name, slews) from None

    delays = {edge: {copy: [] for copy in COPIES} for edge in EDGES}
    for figure, (edge, copy, slew) in where.items():
        value = values[figure]
        if figure.quantity.startswith("level"):
            target = 0.0 if edge == "rise" else vdd
            if abs(value - target) > SETTLED_FRACTION * vdd:
                raise _problem(corner, name, edge, copy, slew, figure.quantity,
                               f"gclk is at {value:.6g} V where the clock edge starts, not settled at {target:g} V (log {log})")
        elif not value > 0:
            raise _problem(corner, name, edge, copy, slew, figure.quantity, f"delay {value!r} s is not positive (log {log})")
    for slew in slews:
        for copy in COPIES:
            for edge in EDGES:
                delays[edge][copy].append(values[Figure(name, f"{copy}_{slew}ps", f"delay_{edge}")])
    return delays


def shifts(delays):
    return {edge: [(swapped - correct) / correct * 100 for correct, swapped in
                   zip(delays[edge]["correct"], delays[edge]["swapped"])] for edge in EDGES}


def least(found, slews):
    """(smallest absolute shift, its edge, its slew) over both edges and every slew."""
    points = [(abs(value), edge, slew) for edge in EDGES for value, slew in zip(found[edge], slews)]
    if not points or any(not math.isfinite(value) for value, *_ in points):
        raise ShiftError(f"no finite shifts to compare: {found}")
    return min(points, key=lambda point: point[0])


# runs

def simulate(name, cell, driver_file, pi, corner, values, folder, slews=SLEWS):
    pins = driver_pins(driver_file, cell)
    deck, times = write_deck(folder, name, cell, driver_file, pins, pi, corner, values, slews)
    listed = [figure for figure, *_ in figures(name, slews)]
    try:
        log = ngspice.run_ngspice(deck, corner.name, listed, settings=ngspice.KIT_SETTINGS)
    except NgspiceError as error:
        raise _blame(error, name, slews) from None
    delays = read_delays(log, name, corner.name, corner.vdd, slews)
    found = shifts(delays)
    smallest, edge, slew = least(found, slews)
    return {
        "net": name, "cell": cell, "corner": corner.name, "pi": dict(pi), "slews_ps": list(slews),
        "ramps": {edge: [times["ramps"][slew][edge] for slew in slews] for edge in EDGES},
        "delays": delays, "shifts_pct": found, "least_pct": smallest, "least_at": {"edge": edge, "slew_ps": slew},
        "step_limit": times["step_limit"], "stop_time": times["stop_time"],
        "driver_netlist": str(driver_file), "deck": str(deck), "log": str(log),
    }


def measure(case, folder, slews=SLEWS, command=None):
    """Driver-arc delays of the correct and the swapped pi model of one case, and the shift between them."""
    corner = nominal_corner()
    pi = pi_model(case, corner)
    values = liberty.thresholds(liberty.kit_library(corner.name))
    driver_file = extract_driver(case.driver, folder)
    record = simulate(case.name, case.driver, driver_file, pi, corner, values, folder, tuple(slews))
    return record | {"commit": report.commit(), "run": command or f"nodred shift {case.name}"}


def table_line(record):
    """The record as the pi_swap_shift line of the case table."""
    def numbers(values):
        return "[" + ", ".join(f"{value:.{DIGITS}f}" for value in values) + "]"

    return (f"pi_swap_shift = {{corner = {json.dumps(record['corner'])}, "
            f"slews_ps = [{', '.join(str(slew) for slew in record['slews_ps'])}], "
            f"rise_pct = {numbers(record['shifts_pct']['rise'])}, fall_pct = {numbers(record['shifts_pct']['fall'])}, "
            f"least_pct = {record['least_pct']:.{DIGITS}f}, run = {json.dumps(record['run'])}, "
            f"commit = {json.dumps(record['commit'])}}}")
