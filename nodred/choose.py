import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from nodred import liberty, modes
from nodred.cases import ROOT
from nodred.descriptor import terminate
from nodred.prima import Expansion, prima

ORDERS = ROOT / "orders.toml"

# training set: driver pin ramps (0 to 100%, the first an ideal step) and extra capacitance at every sink
TRAINING_RAMPS = (0.0, 5e-12, 50e-12, 500e-12)
TRAINING_LOADS = (0.0, 20e-15)
TARGET_PCT = 0.1
MOST_BLOCKS = 6
STRESS = (Expansion(0.0, 6),)
# a point this close to a training point is not unseen
UNSEEN_RTOL = 0.01


class OrderError(ValueError):
    pass


@dataclass(frozen=True)
class Choice:
    expansions: tuple[Expansion, ...]
    order: int
    error_pct: float
    where: str


@dataclass(frozen=True)
class Thresholds:
    driver: float
    sink: float
    lower: float
    upper: float


def near_training(value, points):
    """The training point that value lies within UNSEEN_RTOL of, or None."""
    return next((point for point in points if abs(value - point) <= UNSEEN_RTOL * point), None)


def candidates(time_constant):
    """Point sets (0) and (0, 1/time_constant) with 1 to MOST_BLOCKS blocks at each point."""
    found = []
    for blocks in range(1, MOST_BLOCKS + 1):
        found.append((Expansion(0.0, blocks),))
        found.append((Expansion(0.0, blocks), Expansion(float(1.0 / time_constant), blocks)))
    return found


def thresholds(corner_name):
    """Delay and slew thresholds of a rising edge from the corner's kit Liberty, as fractions."""
    values = liberty.thresholds(liberty.kit_library(corner_name))
    return Thresholds(driver=values["output_threshold_pct_rise"] / 100, sink=values["input_threshold_pct_rise"] / 100,
                      lower=values["slew_lower_threshold_pct_rise"] / 100, upper=values["slew_upper_threshold_pct_rise"] / 100)


def _figures(model, ramp, thresholds):
    """Delay and slew at each sink for one driver ramp."""
    def crossing(level):
        return modes.t50(model, ramp, input_threshold=thresholds.driver, output_threshold=level)

    delays = crossing(thresholds.sink)
    lower, upper = crossing(thresholds.lower), crossing(thresholds.upper)
    return {sink: (delays[sink], upper[sink] - lower[sink]) for sink in model.sinks}


def reference(playback, loads, thresholds):
    """Delay and slew of the full net at every training point, keyed by (ramp, extra load)."""
    found = {}
    for extra in TRAINING_LOADS:
        model = modes.modes(terminate(playback, {sink: value + extra for sink, value in loads.items()}))
        for ramp in TRAINING_RAMPS:
            found[ramp, extra] = _figures(model, ramp, thresholds)
    return found


def training_error(reduced, loads, thresholds, full):
    """Worst delay or slew error in percent of the reduced model over the training set, and where."""
    worst, where = -math.inf, ""
    for extra in TRAINING_LOADS:
        model = modes.modes(terminate(reduced, {sink: value + extra for sink, value in loads.items()}))
        for ramp in TRAINING_RAMPS:
            figures = _figures(model, ramp, thresholds)
            for sink, (delay, slew) in figures.items():
                if sink not in full[ramp, extra]:
                    raise OrderError(f"{reduced.name}: no full-net figures at {sink}")
                for label, value, wanted in (("delay", delay, full[ramp, extra][sink][0]),
                                             ("slew", slew, full[ramp, extra][sink][1])):
                    if not (math.isfinite(value) and math.isfinite(wanted) and wanted > 0):
                        raise OrderError(f"{reduced.name}: {label} at {sink} is {value!r} against {wanted!r}")
                    error = abs(value - wanted) / wanted * 100
                    if error > worst:
                        worst, where = error, f"{label} at {sink}, {ramp * 1e12:g} ps ramp, {extra * 1e15:g} fF extra"
    return worst, where


def choose(playback, loads, thresholds, points=None):
    """The candidate of least order within TARGET_PCT on the training set, then fewest points and blocks; with
    points given, among the candidates of that many expansion points only."""
    full = reference(playback, loads, thresholds)
    slowest = max(modes.modes(terminate(playback, loads)).poles)
    tried = []
    for expansions in candidates(-1.0 / slowest):
        if points is not None and len(expansions) != points:
            continue
        reduction = prima(playback, expansions)
        try:
            error, where = training_error(reduction.model, loads, thresholds, full)
        except ValueError as failure:
            error, where = math.inf, f"refused: {failure}"
        tried.append(Choice(expansions, reduction.order, error, where))
    if not tried:
        raise OrderError(f"{playback.name}: no candidate has {points} expansion points")
    within = [choice for choice in tried if choice.error_pct <= TARGET_PCT]
    if not within:
        best = min(tried, key=lambda choice: choice.error_pct)
        raise OrderError(f"{playback.name}: no candidate within {TARGET_PCT}% on the training set, "
                         f"least {best.error_pct:.4g}% at q = {best.order} ({best.where})")
    return min(within, key=lambda choice: (choice.order, len(choice.expansions), choice.expansions[0].blocks))


# the recorded choices

def text(rows, multipoint=()):
    lines = ["# Orders and expansion points of the reduced models, per net and corner.",
             "# Written by nodred choose from the training set of nodred/choose.py; the flow reads it and never",
             "# writes it. Points are in 1/s, and error_pct is the worst training error of delay or slew.", ""]
    for table, group in (("model", rows), ("multipoint", multipoint)):
        if table == "multipoint" and group:
            lines += ["# A second model of the nets that the case table marks multipoint: the least order with two",
                      "# expansion points, played back and checked for passivity beside the chosen model.", ""]
        for row in group:
            lines += [f"[[{table}]]",
                      f'net = "{row["net"]}"',
                      f'corner = "{row["corner"]}"',
                      f'points = [{", ".join(repr(float(point)) for point in row["points"])}]',
                      f'blocks = [{", ".join(str(blocks) for blocks in row["blocks"])}]',
                      f'order = {row["order"]}',
                      f'error_pct = {row["error_pct"]:.4g}',
                      f'where = "{row["where"]}"', ""]
    return "\n".join(lines)


def row(net, corner, choice):
    return {"net": net, "corner": corner, "points": [expansion.point for expansion in choice.expansions],
            "blocks": [expansion.blocks for expansion in choice.expansions], "order": choice.order,
            "error_pct": choice.error_pct, "where": choice.where}


def recorded(path=ORDERS, table="model"):
    """{(net, corner): row} of the recorded choices, or of the multipoint models with table="multipoint"."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text()).get(table, [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise OrderError(f"{path}: {error}") from None
    if not (isinstance(rows, list) and all(isinstance(entry, dict) for entry in rows)):
        raise OrderError(f"{path}: {table} must be a list of [[{table}]] tables")
    found = {}
    for index, entry in enumerate(rows, 1):
        points, blocks = entry.get("points"), entry.get("blocks")
        if not (isinstance(entry.get("net"), str) and isinstance(entry.get("corner"), str)
                and isinstance(points, list) and isinstance(blocks, list) and points and len(points) == len(blocks)
                and type(entry.get("order")) is int and entry["order"] > 0
                and all(type(point) in (int, float) and math.isfinite(point) and point >= 0 for point in points)
                and all(type(count) is int and count >= 1 for count in blocks)):
            raise OrderError(f"{path}: [[{table}]] {index} needs net, corner, a positive order, and equal lists of "
                             f"points (finite, not negative) and blocks (one or more)")
        if table == "multipoint" and len(set(points)) < 2:
            raise OrderError(f"{path}: [[multipoint]] {index} needs two or more different expansion points")
        key = entry["net"], entry["corner"]
        if key in found:
            raise OrderError(f"{path}: [[{table}]] {index} repeats {key[0]} at {key[1]}")
        found[key] = entry
    return found


def expansions(entry):
    return tuple(Expansion(float(point), int(blocks)) for point, blocks in zip(entry["points"], entry["blocks"]))


def lookup(net, corner, path=ORDERS):
    entry = recorded(path).get((net, corner))
    if entry is None:
        raise OrderError(f"{path}: no recorded order for {net} at {corner}; run nodred choose {net}")
    return expansions(entry), entry["order"]


def models(net, corner, path=ORDERS):
    """(role, expansions) of every model of a net that is played back, and the chosen model's recorded order.

    The chosen models of the other corners are built at this corner too, because one playback deck serves
    every corner and names the same subcircuits at each. A net with a multipoint row has that model as well.
    """
    table = recorded(path)
    if (net, corner) not in table:
        raise OrderError(f"{path}: no recorded order for {net} at {corner}; run nodred choose {net}")
    chosen, order = expansions(table[net, corner]), table[net, corner]["order"]
    roles = [("chosen", chosen)]
    for (name, other), entry in table.items():
        if name == net and other != corner and expansions(entry) not in [item for _, item in roles]:
            roles.append((f"chosen at {other}", expansions(entry)))
    multipoint = recorded(path, "multipoint").get((net, corner))
    if multipoint is not None and expansions(multipoint) not in [item for _, item in roles]:
        roles.append(("multipoint", expansions(multipoint)))
    if STRESS not in [item for _, item in roles]:
        roles.append(("stress", STRESS))
    return roles, order
