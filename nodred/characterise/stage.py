import json
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import liberty, ngspice
from . import arcs, deck, grid

GRIDS = Path(__file__).resolve().parent / "grids.toml"
# a side state that is slower than the one characterised by more than this, or the floor where that is more,
# stops the cell, because its tables would not be the slowest state that the arc allows
SIDE_STATE_FRACTION = 0.005
SIDE_STATE_FLOOR = 0.2e-12
CAPACITANCE_SLEW = 100e-12


class StageError(RuntimeError):
    pass


@dataclass
class KindResult:
    slews: list
    loads: list
    values: dict = field(default_factory=dict)  # (slew, load) -> {(output, table): seconds}
    centres: dict = field(default_factory=dict)
    worst: object = None
    missed: bool = False


@dataclass
class CellResult:
    cell: str
    corner: str
    kinds: dict
    capacitance: dict = field(default_factory=dict)
    side_states: dict = field(default_factory=dict)
    runs: int = 0
    sessions: int = 0
    seconds: float = 0.0
    failed: str | None = None


def read_grids(path=GRIDS):
    """{(cell, kind, corner): (slews, loads)} in seconds and farads, from the committed grid file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StageError(f"{path}: {error}") from None
    found = {}
    for number, entry in enumerate(data.get("grid", []), 1):
        try:
            key = (entry["cell"], entry["kind"], entry["corner"])
            slews = [value * 1e-12 for value in entry["slews_ps"]]
            loads = [value * 1e-15 for value in entry["loads_ff"]]
        except (KeyError, TypeError) as error:
            raise StageError(f"{path}: grid {number} lacks {error}") from None
        grid.check_axis(slews, f"{path}: grid {number} slews")
        grid.check_axis(loads, f"{path}: grid {number} loads")
        if key in found:
            raise StageError(f"{path}: grid {number} repeats {key}")
        found[key] = (slews, loads)
    return found


def grids_text(results):
    lines = ["# grids of the clock-cell Liberty, written by nodred characterise after its refinement; a run starts",
             "# from these, so a run that needs no new point simulates the grid and its centres once", ""]
    for result in results:
        for name, kind in result.kinds.items():
            lines += ["[[grid]]", f'cell = "{result.cell}"', f'kind = "{name}"', f'corner = "{result.corner}"',
                      "slews_ps = [" + ", ".join(f"{value * 1e12:.6g}" for value in kind.slews) + "]",
                      "loads_ff = [" + ", ".join(f"{value * 1e15:.6g}" for value in kind.loads) + "]", ""]
    return "\n".join(lines)


def _key(value):
    return float(f"{value:.6e}")


def _table(kind, output, name, slews, loads, source):
    return [[source[_key(slew), _key(load)][output, name] for load in loads] for slew in slews]


def _needed(result, first_round, plan):
    """Runs of this round: grid points and centres not simulated yet, side states and pin capacitance once."""
    runs = []
    for arc in plan.arcs:
        kind = result.kinds[arc.kind.name]
        for slew in kind.slews:
            for load in kind.loads:
                if (_key(slew), _key(load)) not in kind.values:
                    runs.append(("grid", arc.kind.name, arcs.Run(f"g{len(runs)}", arc.kind, slew, load)))
        for slew in grid.centres(kind.slews):
            for load in grid.centres(kind.loads):
                if (_key(slew), _key(load)) not in kind.centres:
                    runs.append(("centre", arc.kind.name, arcs.Run(f"c{len(runs)}", arc.kind, slew, load)))
        if first_round:
            for variant in arc.variants:
                for slew in (kind.slews[0], kind.slews[-1]):
                    for load in (kind.loads[0], kind.loads[-1]):
                        runs.append(("side", arc.kind.name, arcs.Run(f"s{len(runs)}", variant, slew, load)))
    if first_round:
        runs.append(("capacitance", "", arcs.Run("capacitance", arcs.capacitance_kind(plan), CAPACITANCE_SLEW, 0.0)))
    return runs


def _session(job):
    """One session's results, or the error that voids them, so that the other cells run on."""
    plan, corner, netlist, runs, values, folder = job
    began = time.monotonic()
    ramp = arcs.ramp_of(CAPACITANCE_SLEW, values, "rise")
    try:
        found = deck.simulate(plan, corner, netlist, [run for _, _, run in runs], values, ramp, folder)
    except (arcs.ArcsError, ngspice.NgspiceError, ValueError, OSError) as error:
        return None, time.monotonic() - began, str(error)
    return found, time.monotonic() - began, None


def characterise(corners, netlists, folder, jobs=2, cells=None, grids=None, rounds=grid.MAX_ROUNDS):
    """Every arc of every cell at every corner, with its grid refined until interpolation meets its tolerance
    at every grid-cell centre, or the rounds or points run out.

    netlists maps (cell, corner name) to the netlist that is characterised.
    """
    plans = arcs.plans()
    cells = list(cells or plans)
    grids = read_grids() if grids is None else grids
    values = {corner.name: liberty.thresholds(liberty.kit_library(corner.name)) for corner in corners}
    results = {}
    for corner in corners:
        for cell in cells:
            plan = plans[cell]
            kinds = {}
            for arc in plan.arcs:
                if (cell, arc.kind.name, corner.name) not in grids:
                    raise StageError(f"no grid for {cell} {arc.kind.name} at {corner.name}")
                slews, loads = grids[cell, arc.kind.name, corner.name]
                kinds[arc.kind.name] = KindResult(list(slews), list(loads))
            results[cell, corner.name] = CellResult(cell, corner.name, kinds)

    open_cells = set(results)
    for number in range(1, rounds + 1):
        jobs_of_round = []
        for key in sorted(open_cells):
            cell, corner_name = key
            corner = next(item for item in corners if item.name == corner_name)
            runs = _needed(results[key], number == 1, plans[cell])
            if runs:
                run_folder = Path(folder) / corner_name / cell / f"round{number}"
                jobs_of_round.append((key, runs, (plans[cell], corner, netlists[key], runs, values[corner_name],
                                                  run_folder)))
        if not jobs_of_round:
            break
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            done = list(pool.map(_session, [job for _, _, job in jobs_of_round]))
        for (key, runs, _), (found, seconds, error) in zip(jobs_of_round, done):
            result = results[key]
            result.runs += len(runs)
            result.sessions += 1
            result.seconds += seconds
            if error is None:
                try:
                    _take(result, runs, found, plans[key[0]])
                except StageError as taken:
                    error = str(taken)
            if error is not None:
                result.failed = error
                open_cells.discard(key)
            elif not _refine(result, last=number == rounds):
                open_cells.discard(key)
    for result in results.values():
        for kind in result.kinds.values():
            kind.missed = result.failed is not None or kind.worst is None or kind.worst.of_tolerance > 1
    return results


def _take(result, runs, found, plan):
    side = {}
    for role, kind_name, run in runs:
        values = found[run.tag]
        if role == "capacitance":
            result.capacitance = values
        elif role == "grid":
            result.kinds[kind_name].values[_key(run.slew), _key(run.load)] = values
        elif role == "centre":
            result.kinds[kind_name].centres[_key(run.slew), _key(run.load)] = values
        else:
            side.setdefault(kind_name, []).append((run, values))
    for kind_name, entries in side.items():
        main = result.kinds[kind_name].values
        worst = 0.0
        for run, values in entries:
            reference = main[_key(run.slew), _key(run.load)]
            for (output, table), value in values.items():
                if not table.startswith("cell_"):
                    continue
                slower = (value - reference[output, table]) / abs(reference[output, table])
                if value - reference[output, table] > max(SIDE_STATE_FRACTION * abs(reference[output, table]),
                                                          SIDE_STATE_FLOOR):
                    raise StageError(f"{result.cell} at {result.corner}: side state {run.kind.name} gives {output} "
                                     f"{table} {value:.4g} s at slew {run.slew:.3g} s and load {run.load:.3g} F, "
                                     f"{slower:.2%} slower than the state characterised")
                worst = max(worst, slower)
        result.side_states[kind_name] = worst


def tables_of(kind):
    """{(output, table): values[slew][load]} of a kind's grid."""
    first = kind.values[_key(kind.slews[0]), _key(kind.loads[0])]
    return {name: _table(kind, name[0], name[1], kind.slews, kind.loads, kind.values) for name in first}


def _refine(result, last=False):
    """Check every centre of every kind and add points, except in the last round; True where the cell needs
    another round."""
    again = False
    for name, kind in result.kinds.items():
        tables = tables_of(kind)
        centre_slews, centre_loads = grid.centres(kind.slews), grid.centres(kind.loads)
        centre_tables = {table: _table(kind, table[0], table[1], centre_slews, centre_loads, kind.centres)
                         for table in tables}
        flat = {f"{output}/{table}": values for (output, table), values in tables.items()}
        flat_centres = {f"{output}/{table}": values for (output, table), values in centre_tables.items()}
        kind.worst = grid.worst(kind.slews, kind.loads, flat, flat_centres)
        found = grid.misses(kind.slews, kind.loads, flat, flat_centres)
        if not found or last:
            continue
        slews, loads = grid.refine(kind.slews, kind.loads, flat, found)
        if len(slews) > grid.MAX_POINTS or len(loads) > grid.MAX_POINTS:
            continue
        if (slews, loads) != (kind.slews, kind.loads):
            kind.slews, kind.loads = slews, loads
            again = True
    return again


def summary(results):
    """Run counts, times and the worst centre of every cell and corner, for the report and the log."""
    rows = []
    for (cell, corner), result in sorted(results.items()):
        for name, kind in result.kinds.items():
            worst = kind.worst
            rows.append({"cell": cell, "corner": corner, "kind": name, "failed": result.failed, "slews": len(kind.slews),
                         "loads": len(kind.loads), "runs": result.runs, "sessions": result.sessions,
                         "seconds": round(result.seconds, 1), "missed": kind.missed,
                         "side_state_pct": 100 * result.side_states.get(name, 0.0),
                         "worst_table": worst.table if worst else None,
                         "worst_of_tolerance": worst.of_tolerance if worst else None,
                         "worst_error_pct": 100 * worst.error / abs(worst.simulated) if worst else None,
                         "worst_at": [worst.slew, worst.load] if worst else None})
    return rows


def write_summary(results, path):
    Path(path).write_text(json.dumps(summary(results), indent=1) + "\n")


# results kept between runs, so that the libraries can be written again without simulating

def results_data(results):
    data = []
    for (cell, corner), result in sorted(results.items()):
        kinds = {}
        for name, kind in result.kinds.items():
            kinds[name] = {"slews": kind.slews, "loads": kind.loads, "missed": kind.missed,
                           "worst": vars(kind.worst) if kind.worst else None,
                           "values": [[slew, load, {f"{output}/{table}": value for (output, table), value in found.items()}]
                                      for (slew, load), found in kind.values.items()]}
        data.append({"cell": cell, "corner": corner, "failed": result.failed, "runs": result.runs,
                     "sessions": result.sessions, "seconds": result.seconds, "side_states": result.side_states,
                     "capacitance": [[pin, edge, value] for (pin, edge), value in result.capacitance.items()],
                     "kinds": kinds})
    return data


def results_from(data):
    results = {}
    for entry in data:
        kinds = {}
        for name, kind in entry["kinds"].items():
            found = KindResult(kind["slews"], kind["loads"], missed=kind["missed"],
                               worst=grid.Miss(**kind["worst"]) if kind["worst"] else None)
            found.values = {(slew, load): {tuple(key.split("/")): value for key, value in tables.items()}
                            for slew, load, tables in kind["values"]}
            kinds[name] = found
        results[entry["cell"], entry["corner"]] = CellResult(
            entry["cell"], entry["corner"], kinds, {(pin, edge): value for pin, edge, value in entry["capacitance"]},
            entry["side_states"], entry["runs"], entry["sessions"], entry["seconds"], entry["failed"])
    return results
