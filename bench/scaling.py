import argparse
import datetime
import math
import os
import re
import shlex
import sys
import time
from pathlib import Path

# pin numpy and scipy to one BLAS thread before they load, so that every stage
# runs on one core as ngspice does and leaves the other cores to other runs
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_variable] = "1"

import numpy as np  # noqa: E402

from nodred import descriptor, moments, modes, netlist, ngspice  # noqa: E402
from nodred.ngspice import NGSPICE_VERSION  # noqa: E402
from nodred.report import commit as report_commit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIZES = (100, 1_000, 10_000, 100_000)
SHAPES = ("tree", "ladder")
SEED = 2024
SINKS = 4
RESISTANCE = (2.0, 40.0)
CAPACITANCE = (0.05e-15, 1e-15)
CHAIN_FRACTION = 0.9
REPEATS = 3

# the dense eigenproblem holds two n by n matrices and costs n^3, so poles stop at this state count
POLE_STATE_LIMIT = 2_000

TRANSIENT_STEPS = 1_000
STOP_MULTIPLE = 5
RISE_STEPS = 10

_PROBLEM = re.compile(r"\b(error|warning|failed|aborted|fatal|too small|singular)\b", re.IGNORECASE)
_VERSION = re.compile(r"\*\* ngspice-(\S+)")
_FIGURE = re.compile(r"(.+?) = (\S+)")
_NUMBER = re.compile(r"[-+]?\d+(\.\d+)?([eE][-+]?\d+)?")
_LABELS = {"analysis": "Transient analysis time", "timepoints": "Accepted timepoints"}


class ScalingError(RuntimeError):
    pass


def _written(values):
    """Values rounded to the seven digits that the net file carries, so the file reads back exactly."""
    return [float(f"{value:.6e}") for value in values]


def _net(count, parents, sinks, rng):
    names = [f"n{k}" for k in range(count)]
    names[0] = "drv"
    for position, node in enumerate(sinks, start=1):
        names[node] = f"s{position}"
    resistances = _written(rng.uniform(*RESISTANCE, count - 1))
    capacitances = _written(rng.uniform(*CAPACITANCE, count))
    return {
        "ports": ["drv", *(names[node] for node in sinks)],
        "resistors": [(names[parent], names[k], value)
                      for k, parent, value in zip(range(1, count), parents[1:], resistances)],
        "capacitors": list(zip(names, capacitances)),
    }


def tree(count, sinks=SINKS, seed=SEED):
    """Random RC tree of count nodes, mostly chains with branches, sinks on leaves."""
    rng = np.random.default_rng(seed)
    parents = [None]
    for k in range(1, count):
        parents.append(k - 1 if rng.random() < CHAIN_FRACTION else int(rng.integers(0, k)))
    leaves = sorted(set(range(1, count)) - set(parents))
    if len(leaves) < sinks:
        raise ValueError(f"tree of {count} nodes has {len(leaves)} leaves, fewer than {sinks} sinks")
    chosen = sorted(int(node) for node in rng.choice(leaves, size=sinks, replace=False))
    return _net(count, parents, chosen, rng)


def ladder(count, sinks=SINKS, seed=SEED):
    """RC ladder of count nodes in one chain, sinks at even taps with the last at the far end."""
    if count - 1 < sinks:
        raise ValueError(f"ladder of {count} nodes has {count - 1} taps, fewer than {sinks} sinks")
    rng = np.random.default_rng(seed)
    taps = [(count - 1) * (position + 1) // sinks for position in range(sinks)]
    return _net(count, [None, *range(count - 1)], taps, rng)


def write_net(path, name, net, note):
    lines = [f"* {name}: {note}", f".subckt {name} {' '.join(net['ports'])}"]
    lines += [f"R{k} {first} {second} {value:.6e}"
              for k, (first, second, value) in enumerate(net["resistors"], start=1)]
    lines += [f"C{k} {node} 0 {value:.6e}" for k, (node, value) in enumerate(net["capacitors"], start=1)]
    lines += [f".ends {name}", ".end"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def least_time(call, repeats=REPEATS, clock=time.perf_counter):
    """Least time of repeats calls, and the last call's result."""
    if repeats < 1:
        raise ValueError(f"repeat count {repeats} is below 1")
    times = []
    for _ in range(repeats):
        start = clock()
        result = call()
        times.append(clock() - start)
    return min(times), result


def poles_affordable(states):
    return states <= POLE_STATE_LIMIT


# ngspice transient

def write_deck(folder, name, ports, elmore):
    stop = STOP_MULTIPLE * elmore
    step = stop / TRANSIENT_STEPS
    rise = RISE_STEPS * step
    driver = ports[0]
    deck = Path(folder) / "transient.sp"
    deck.write_text("\n".join([
        f"* nodred scaling transient of {name}",
        f'.include "{name}.spice"',
        f"X{name} {' '.join(ports)} {name}",
        f"Vdrive {driver} 0 dc 0 pulse(0 1 0 {rise:.6e} {rise:.6e} 1 2)",
        ".save " + " ".join(f"v({port})" for port in ports),
        ".options klu noinit",
        ".control",
        "version -s",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        "rusage all",
        ".endc",
        ".end",
    ]) + "\n")
    return deck


def transient(deck):
    """Run ngspice once on a deck in its own folder, returning the wall-clock time and the log."""
    start = time.perf_counter()
    try:
        log = ngspice.run_ngspice(deck, None)
    except ngspice.NgspiceError as error:
        raise ScalingError(f"{deck}: {error}") from None
    return time.perf_counter() - start, log


def read_log(log, steps=TRANSIENT_STEPS):
    """Transient analysis time, accepted timepoints and version from an ngspice log with rusage."""
    log = Path(log)
    if not log.is_file():
        raise ScalingError(f"{log}: no ngspice log")
    found = {key: [] for key in _LABELS}
    versions = set()
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        text = line.strip()
        if _PROBLEM.search(text):
            raise ScalingError(f"{log}:{number}: {text}")
        version = _VERSION.fullmatch(text)
        if version:
            versions.add(version.group(1))
        figure = _FIGURE.fullmatch(text)
        for key, label in _LABELS.items():
            if figure and figure.group(1) == label:
                found[key].append((number, figure.group(2)))

    values = {}
    for key, label in _LABELS.items():
        if len(found[key]) != 1:
            raise ScalingError(f"{log}: '{label} = ...' printed {len(found[key])} times, wanted once")
        number, raw = found[key][0]
        value = float(raw) if _NUMBER.fullmatch(raw) else math.nan
        if not (math.isfinite(value) and value >= 0):
            raise ScalingError(f"{log}:{number}: {label} '{raw}' is not a finite number")
        values[key] = value
    if not values["timepoints"] >= steps:
        raise ScalingError(f"{log}: {values['timepoints']:g} accepted timepoints, under the "
                           f"{steps} steps of the step limit")
    if versions != {NGSPICE_VERSION}:
        raise ScalingError(f"{log}: ngspice version {sorted(versions)}, wanted {NGSPICE_VERSION}")
    return {"analysis": values["analysis"], "timepoints": int(values["timepoints"]),
            "version": NGSPICE_VERSION}


# one net

def run_net(row, folder, repeats):
    """Time every stage of one net into row, leaving out the stages that are not run."""
    name, shape, count = row["name"], row["shape"], row["nodes"]
    net = (tree if shape == "tree" else ladder)(count)
    driver, *sinks = net["ports"]
    path = write_net(folder / name / f"{name}.spice", name, net,
                     f"{shape} of {count} nodes, seed {SEED}, written by bench/scaling.py")

    def load():
        subckt = netlist.read(path)[name]
        netlist.check(subckt, driver, sinks)
        return subckt

    row["load"], subckt = least_time(load, repeats)
    row["stamp"], form = least_time(
        lambda: descriptor.stamp(subckt, driver, sinks, dict.fromkeys(sinks, 0.0)), repeats)
    row["states"] = len(form.states)
    row["moments"], result = least_time(lambda: moments.moments(form, 1), repeats)
    if poles_affordable(row["states"]):
        row["poles"], _ = least_time(lambda: modes.modes(form), repeats)

    deck = write_deck(folder / name, name, net["ports"], max(result.elmore.values()))
    row["ngspice"], log = transient(deck)
    row.update(read_log(log))


# report

def _cell(row, key):
    if key in row:
        micro = row[key] / row["nodes"] * 1e6
        return f"{micro:.3g}" if micro < 1000 else f"{micro:,.0f}"
    if key == "poles" and "states" in row and not poles_affordable(row["states"]):
        return "not run"
    return "failed" if "failed" in row else "not run"


def _ratio(row):
    if not all(key in row for key in ("load", "stamp", "moments", "ngspice")):
        return "failed" if "failed" in row else "not run"
    return f"{(row['load'] + row['stamp'] + row['moments']) / row['ngspice']:.3g}"


def _count_list(counts):
    words = [f"{count:,}" for count in sorted(set(counts))]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def report(rows, run):
    sizes = _count_list(row["nodes"] for row in rows)
    skipped = [row for row in rows if "states" in row and not poles_affordable(row["states"])]
    failed = [row for row in rows if "failed" in row]
    points = [row["timepoints"] for row in rows if "timepoints" in row]
    lines = [
        "# Scaling of the linear analysis", "",
        f"Synthetic nets of {sizes} nodes are built in two shapes from seed {SEED}, each with a driver "
        f"pin and {SINKS} sinks. A tree grows one node at a time, joined to the node before it with "
        f"probability {CHAIN_FRACTION} and otherwise to a random earlier node, and its sinks are leaves "
        "drawn at random. A ladder is one chain with its sinks at even taps, the last at the far end. "
        f"Segment resistors are drawn uniformly from {RESISTANCE[0]:g} to {RESISTANCE[1]:g} Ohm, and "
        f"every node has a grounded capacitance drawn uniformly from {CAPACITANCE[0] * 1e15:g} to "
        f"{CAPACITANCE[1] * 1e15:g} fF. Each net is written in the fixture format under "
        "`build/scaling/` and timed through netlist read and check (load), the descriptor stamp with "
        "open sinks (stamp), the moments with the Elmore delays (moments) and the dense generalised "
        f"eigenproblem (poles), each run {REPEATS} times with the least time kept.", "",
        "ngspice runs one transient per net with one thread and KLU. The driver pin is driven by a ramp "
        f"of {RISE_STEPS} steps, the stop time is {STOP_MULTIPLE} times the net's largest Elmore delay "
        f"and the step limit is 1/{TRANSIENT_STEPS:,} of the stop time"
        + (f", and every run accepted {points[0]:,} timepoints. " if len(set(points)) == 1 else
           f", and the runs accepted from {min(points):,} to {max(points):,} timepoints. " if points else ". ")
        + "The wall-clock time covers the whole ngspice process, netlist parsing included, and the "
        "analysis time is the transient analysis time that ngspice's rusage prints.", "",
        f"Poles are run up to {POLE_STATE_LIMIT:,} states, because the dense eigenproblem holds two "
        "full matrices and its work grows with the cube of the state count. "
        + (f"They were not run on the nets of {_count_list(row['nodes'] for row in skipped)} nodes. "
           if skipped else "Every size was within that limit. ")
        + ("".join(f"{row['name']} failed with {row['failed']}. " for row in failed)
           if failed else "Every other stage ran on every net."), "",
        f"The figures were made by `{run['command']}` at commit {run['commit']} on {run['date']}, "
        f"on a machine with {run['cores']} cores and a load average of {run['load']:.2f} at the start, "
        f"with ngspice-{run['version']}.", "",
        "| Net | Nodes | Load | Stamp | Moments | Poles | ngspice wall clock | ngspice analysis "
        "| Nodred over ngspice |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        cells = [row["name"], f"{row['nodes']:,}"]
        cells += [_cell(row, key) for key in ("load", "stamp", "moments", "poles", "ngspice", "analysis")]
        lines.append("| " + " | ".join(cells + [_ratio(row)]) + " |")
    lines += ["", "Times are in microseconds per node. The last column is the time of load, stamp and "
                  "moments over the ngspice wall-clock time."]
    return "\n".join(lines) + "\n"


def _command():
    executable = Path(sys.executable)
    if executable.is_relative_to(Path.cwd()):
        executable = executable.relative_to(Path.cwd())
    return shlex.join([str(executable), *sys.argv])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time Nodred's linear analysis against ngspice on "
                                                 "synthetic RC trees and ladders.")
    parser.add_argument("--sizes", type=int, nargs="+", default=list(SIZES))
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "scaling")
    parser.add_argument("--report", type=Path, default=ROOT / "reports" / "scaling.md")
    args = parser.parse_args(argv)

    run = {"command": _command(), "commit": report_commit(ROOT), "date": datetime.date.today().isoformat(),
           "cores": os.cpu_count(), "load": os.getloadavg()[0]}

    rows = []
    for shape in SHAPES:
        for count in args.sizes:
            row = {"name": f"{shape}_{count}", "shape": shape, "nodes": count}
            rows.append(row)
            try:
                run_net(row, args.folder, REPEATS)
            except Exception as error:
                row["failed"] = f"{type(error).__name__}: {error}"
            print(row, flush=True)

    versions = {row["version"] for row in rows if "version" in row}
    run["version"] = ", ".join(sorted(versions)) or "none (no transient finished)"
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(rows, run))
    return 1 if any("failed" in row for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
