import datetime
import subprocess

from . import cases as case_table
from .cases import ROOT

REPORT = ROOT / "reports" / "release1.md"


def _commit():
    done = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "no git"


def _worst(rows, key):
    return max(rows, key=lambda row: row[2][key])


def text(results, command, commit, day):
    corners = list(results["corners"])
    simulated = list(next(iter(results["corners"].values())))
    table = case_table.nets()
    left = [case.name for case in table if case.name not in simulated]
    bars = results["limits"]
    lines = [
        "# Release 1: moments, Elmore delays, poles and residues",
        "",
        "Each extracted net is stamped with its driver pin as the voltage input and its sinks terminated by the kit",
        "Liberty's rise capacitance of their clock pins. Its Elmore delays, total capacitance and the step response",
        "from its poles and residues are compared with ngspice on the same network: the first moment and the",
        "capacitance with a low-frequency AC analysis, the delays with a transient whose ramp rises in 1% of the",
        "net's smallest first moment. Delays are taken between the corner's Liberty thresholds.",
        "",
        f"The figures below were made by `{command}` at commit {commit} on {day}, with ngspice-{results['ngspice']}.",
        f"Simulated: {', '.join(simulated)} at {', '.join(corners)}.",
        "Not simulated: " + (", ".join(left) if left else "none of the case table") + ".",
        "The segments " + ", ".join(case.name for case in case_table.segments())
        + " check the extracted resistance and capacitance against Magic's technology file and are not simulated.",
        "",
        "## Worst figures",
        "",
        "| Corner | First moment error (%) | Capacitance error (%) | Pole t50 error (%) | t50 over Elmore, trees |",
        "|---|---|---|---|---|",
    ]
    for corner, nets in results["corners"].items():
        rows = [(name, sink, values) for name, figures in nets.items() for sink, values in figures["sinks"].items()]
        trees = [row for row in rows if not nets[row[0]]["loop"]]
        moment, pole = _worst(rows, "first_moment_error_pct"), _worst(rows, "step_t50_error_pct")
        capacitance = max(nets.items(), key=lambda item: item[1]["total_capacitance_error_pct"])
        ratio = _worst(trees, "t50_over_elmore") if trees else None
        lines.append(f"| {corner} | {moment[2]['first_moment_error_pct']:.2e} ({moment[0]} {moment[1]}) "
                     f"| {capacitance[1]['total_capacitance_error_pct']:.2e} ({capacitance[0]}) "
                     f"| {pole[2]['step_t50_error_pct']:.2e} ({pole[0]} {pole[1]}) "
                     + (f"| {ratio[2]['t50_over_elmore']:.4f} ({ratio[0]} {ratio[1]}) |" if ratio else "| no tree |"))
    lines += ["", f"Limits: first moment and capacitance {bars['moments.first_moment_error_pct']:g}%, "
                  f"pole t50 {bars['poles.step_t50_error_pct']:g}%, t50 over Elmore {bars['elmore.t50_over_elmore']:g} on trees.", ""]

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


def write(results, full, path=REPORT):
    command = "make full" if full else "make"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(results, command, _commit(), datetime.date.today().isoformat()))
    return path
