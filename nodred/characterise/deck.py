from pathlib import Path

from .. import ngspice, playback
from . import arcs

TEMPLATE = ngspice.DECKS / "arcs.sp"
DECK_NAME = "arcs.sp"
RELTOL = 1e-5
TRTOL = 1
# the print step, and a step limit just below it: with the two equal, ngspice stopped some runs at their very
# stop time with its time step too small, which an unequal limit avoided on every such run
STEP = 50e-12
STEP_LIMIT = 49e-12


def _number(value):
    return f"{value:.9g}"


def deck_text(plan, corner, netlist, runs, values, capacitance_ramp, header=None):
    """One session of a cell and corner: every run as alterparam, reset, tran and its measures."""
    cell_pins = playback.pins(netlist, plan.name)
    arcs.check_plan(plan, cell_pins)
    kinds = {run.kind.name: run.kind for run in runs}
    counts = arcs.parameters(plan, kinds.values())
    tags = [run.tag for run in runs]
    if len(set(tags)) != len(tags):
        raise arcs.ArcsError(f"{plan.name} at {corner.name}: two runs share a tag")

    first, _ = arcs.run_parameters(plan, counts, runs[0], corner.vdd, values, _ramp_for(runs[0], capacitance_ramp))
    scope_runs = []
    for run in runs:
        ramp = _ramp_for(run, capacitance_ramp)
        settings, timing = arcs.run_parameters(plan, counts, run, corner.vdd, values, ramp)
        if run.kind.name == "capacitance":
            lines = arcs.capacitance_lines(run, timing)
        else:
            lines = arcs.measure_lines(run, timing, values, corner.vdd)
        scope_runs.append({
            "comment": f"{run.tag}: {run.kind.name}, slew {run.slew:.6g} s, load {run.load:.6g} F",
            "alterations": [{"name": name, "value": _number(value)} for name, value in settings.items()],
            "step": _number(STEP), "stop": _number(timing.stop), "limit": _number(STEP_LIMIT),
            "lines": [{"text": line} for line in lines],
        })
    scope = {
        "cell": plan.name, "corner": corner.name,
        "header": header if header is not None else playback.header(corner, [netlist], []),
        "parameters": [{"name": name, "value": _number(value)} for name, value in first.items()],
        "sources": [{"line": arcs.source_line(pin, counts[pin])} for pin in plan.inputs],
        "nodes": " ".join(arcs.node_of(pin) for pin in cell_pins),
        "outputs": [{"pin": pin, "node": pin.lower()} for pin in plan.outputs],
        "reltol": _number(RELTOL), "trtol": _number(TRTOL),
        "runs": scope_runs,
    }
    return ngspice.fill(TEMPLATE, scope)


def _ramp_for(run, capacitance_ramp):
    return capacitance_ramp if run.kind.name == "capacitance" else None


def figures(runs):
    out = []
    for run in runs:
        if run.kind.name == "capacitance":
            out += arcs.capacitance_names(run)
        else:
            out += arcs.figure_names(run)
    return out


def simulate(plan, corner, netlist, runs, values, capacitance_ramp, folder, header=None):
    """Write and run one session; every run's delays and transitions, or its pin capacitances."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK_NAME
    deck.write_text(deck_text(plan, corner, netlist, runs, values, capacitance_ramp, header))
    expected = figures(runs)
    log = ngspice.run_ngspice(deck, corner.name, expected, settings=ngspice.KIT_SETTINGS)
    found = ngspice.read_figures(log, expected, corner.name)
    by_run = {}
    for figure, value in found.items():
        by_run.setdefault(figure.net, {})[figure.quantity] = value
    where = f"{plan.name} at {corner.name} (log {log})"
    results = {}
    for run in runs:
        values_of_run = by_run.get(run.tag, {})
        if run.kind.name == "capacitance":
            results[run.tag] = arcs.capacitance_result(values_of_run, run, corner.vdd, where)
        else:
            arcs.check_levels(values_of_run, run, corner.vdd, where)
            results[run.tag] = arcs.timing_result(values_of_run, run, values)
    return results
