import datetime
import os
import shlex
import subprocess

from . import cases as case_table
from .cases import ROOT

REPORT = ROOT / "reports" / "release1.md"
REPORT2 = ROOT / "reports" / "release2.md"


def commit(root=ROOT):
    """The commit of the tree, marked when the tree holds changes that are not committed."""
    described = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(["git", "-C", str(root), "status", "--porcelain"], capture_output=True, text=True)
    if described.returncode != 0 or status.returncode != 0:
        return "none (not a git tree)"
    changed = " with uncommitted changes" if status.stdout.strip() else ""
    return described.stdout.strip() + changed


def command(argv, environ=None):
    """The command line that ran, and the make target that called it where make did."""
    environ = os.environ if environ is None else environ
    line = "`nodred " + shlex.join(argv) + "`"
    caller = environ.get("NODRED_CALLER", "").strip()
    return f"{line}, called by `{caller}`," if caller else line


def _worst(rows, key):
    return max(rows, key=lambda row: row[2][key])


def text(results, command, commit, day, table=case_table.TABLE):
    corners = list(results["corners"])
    simulated = list(next(iter(results["corners"].values())))
    left = [case.name for case in case_table.nets(table) if case.name not in simulated]
    bars = results["limits"]
    segments = [case.name for case in case_table.segments(table) if case.name not in simulated]
    lines = [
        "# Release 1: moments, Elmore delays, poles and residues",
        "",
        "Each extracted net is stamped with its driver pin as the voltage input and its sinks terminated by the kit",
        "Liberty's rise capacitance of their clock pins. Its Elmore delays, total capacitance and the step response",
        "from its poles and residues are compared with ngspice on the same network: the first moment and the",
        "capacitance with a low-frequency AC analysis, the delays with a transient whose ramp rises in 1% of the",
        "net's smallest first moment. Delays are taken between the corner's Liberty thresholds.",
        "",
        f"The figures below were made by {command} at commit {commit} on {day}, with ngspice-{results['ngspice']}.",
        f"Simulated: {', '.join(simulated)} at {', '.join(corners)}.",
        "Not simulated: " + (", ".join(left) if left else "none of the case table") + ".",
        *([f"The segments {', '.join(segments)} check the extracted resistance and capacitance against Magic's "
           "technology file and are not simulated."] if segments else []),
        "",
        "## Worst figures",
        "",
        "| Corner | First moment error (%) | Capacitance error (%) | Pole t50 error (%) | t50 over Elmore, trees "
        "| t50 over Elmore, loops |",
        "|---|---|---|---|---|---|",
    ]
    for corner, nets in results["corners"].items():
        rows = [(name, sink, values) for name, figures in nets.items() for sink, values in figures["sinks"].items()]
        trees = [row for row in rows if not nets[row[0]]["loop"]]
        moment, pole = _worst(rows, "first_moment_error_pct"), _worst(rows, "step_t50_error_pct")
        capacitance = max(nets.items(), key=lambda item: item[1]["total_capacitance_error_pct"])
        ratio = _worst(trees, "t50_over_elmore") if trees else None
        loops = [row for row in rows if nets[row[0]]["loop"]]
        loop = _worst(loops, "t50_over_elmore") if loops else None
        lines.append(f"| {corner} | {moment[2]['first_moment_error_pct']:.2e} ({moment[0]} {moment[1]}) "
                     f"| {capacitance[1]['total_capacitance_error_pct']:.2e} ({capacitance[0]}) "
                     f"| {pole[2]['step_t50_error_pct']:.2e} ({pole[0]} {pole[1]}) "
                     + (f"| {ratio[2]['t50_over_elmore']:.4f} ({ratio[0]} {ratio[1]}) " if ratio else "| no tree ")
                     + (f"| {loop[2]['t50_over_elmore']:.4f} ({loop[0]} {loop[1]}) |" if loop else "| no loop |"))
    lines += ["", f"Limits: first moment and capacitance {bars['moments.first_moment_error_pct']:g}%, "
                  f"pole t50 {bars['poles.step_t50_error_pct']:g}%, t50 over Elmore {bars['elmore.t50_over_elmore']:g} on trees. "
                  "On nets with a resistive loop the Elmore delay is no bound, and their ratio stands under a stretch "
                  "row that gates nothing.", ""]

    for corner, nets in results["corners"].items():
        lines += [f"## {corner}", ""]
        for name, figures in nets.items():
            pi = figures["pi"]
            lines += [f"### {name}", "",
                      f"Total capacitance {figures['total_capacitance'] * 1e15:.4f} fF (ngspice "
                      f"{figures['total_capacitance_ngspice'] * 1e15:.4f} fF, error {figures['total_capacitance_error_pct']:.2e}%). "
                      f"Pi model: near {pi['near'] * 1e15:.4f} fF, {pi['resistance']:.3f} Ohm, far {pi['far'] * 1e15:.4f} fF. "
                      f"{figures['poles']} poles, slowest {figures['slowest_pole']:.4e} 1/s. "
                      f"Worst sink {figures['worst_sink']}. Ramp {figures['rise_time'] * 1e15:.4g} fs"
                      + (". The net has a resistive loop." if figures["loop"] else "."),
                      "",
                      "| Sink | Load (fF) | Elmore (ps) | t50 ngspice (ps) | t50 over Elmore | First moment error (%) | Pole t50 error (%) |",
                      "|---|---|---|---|---|---|---|"]
            for sink, values in figures["sinks"].items():
                lines.append(f"| {sink} | {figures['terminations'][sink] * 1e15:.4f} | {values['elmore'] * 1e12:.4f} "
                             f"| {values['t50_ngspice'] * 1e12:.4f} | {values['t50_over_elmore']:.4f} "
                             f"| {values['first_moment_error_pct']:.2e} | {values['step_t50_error_pct']:.2e} |")
            if figures["misses"]:
                lines += ["", "Missed, left out of the written models: " + "; ".join(figures["misses"]) + "."]
            lines.append("")
    return "\n".join(lines)


def write(results, path, command, made_at=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(results, command, made_at or commit(), datetime.date.today().isoformat()))
    return path


def _points(figures):
    return ", ".join(f"{point:.4g}/s x{blocks}" for point, blocks in zip(figures["points"], figures["blocks"]))


def _passivity(figures):
    if figures["passive"]:
        return f"passive ({figures['passivity']['hermitian_smallest']:.2g})"
    return "fails: " + "; ".join(figures["passivity"]["failures"])


def release2_text(results, command, commit, day, training, table=case_table.TABLE):
    reduction = results["reduction"]
    corners = list(reduction)
    simulated = list(next(iter(reduction.values())))
    left = [case.name for case in case_table.nets(table) if case.name not in simulated]
    ramps = ", ".join(f"{ramp * 1e12:g} ps" for ramp in training["ramps"])
    loads = ", ".join(f"{load * 1e15:g} fF" for load in training["loads"])
    lines = [
        "# Release 2, part 1: PRIMA models and their passivity",
        "",
        "Each net is reduced by PRIMA in its playback form (driver pin voltage and sink currents as inputs, no",
        "termination), at the order and expansion points recorded in orders.toml, and by a stress model of six",
        "blocks at s0 = 0. Each model is checked for passivity, and its sink delays, with the sinks terminated by",
        "the kit Liberty's clock pin capacitance, are compared with the ngspice transient of the full net.",
        "",
        f"The figures below were made by {command} at commit {commit} on {day}, with ngspice-{results['ngspice']}.",
        f"Reduced: {', '.join(simulated)} at {', '.join(corners)}.",
        "Not reduced: " + (", ".join(left) if left else "none of the case table") + ".",
        "",
        f"Training points, on which orders.toml was chosen: driver ramps of {ramps} (0 to 100%), each with an",
        f"extra capacitance of {loads} at every sink, against the full net's own poles and residues, with a target",
        f"of {training['target']:g}% on sink delay and slew.",
        "Validation point, which the choice never saw: a ramp of the net's largest first moment, with an extra",
        f"{training['validation_load'] * 1e15:g} fF at every sink, against a transient of the full net in ngspice. The bound is 1% of each",
        "sink's delay. The near step beside it is the ramp of the release 1 proofs deck (1% of the net's smallest",
        "first moment, no extra load), which lies next to the training set's ideal step, so it gates nothing.",
        "",
    ]
    for corner, nets in reduction.items():
        lines += [f"## {corner}", "",
                  "| Net | Role | q | Expansion points | Deflated | Validation ramp (ps) | Step error at validation (%) "
                  "| Near-step error (%) | Passivity |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for name, models in nets.items():
            ramp = results["validation"][corner][name]["rise_time"]
            for role, figures in models.items():
                worst, near = figures["worst_sink"], figures["near_worst_sink"]
                deflated = len(figures["deflations"])
                lines.append(f"| {name} | {role} | {figures['order']} | {_points(figures)} | {deflated} "
                             f"| {ramp * 1e12:.4g} | {figures['step_error_pct'][worst]:.3g} ({worst}) "
                             f"| {figures['near_step_error_pct'][near]:.3g} ({near}) | {_passivity(figures)} |")
        missed = [f"{name} q{figures['order']}: " + "; ".join(figures["misses"])
                  for name, models in nets.items() for figures in models.values() if figures["misses"]]
        lines += ["", ("Missed, listed in signoff/pending: " + "; ".join(missed) + ".") if missed else "No model missed.", ""]
    return "\n".join(lines)


def write_release2(results, path, command, training, made_at=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(release2_text(results, command, made_at or commit(), datetime.date.today().isoformat(), training))
    return path
