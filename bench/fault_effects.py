import argparse
import datetime
import json
import os
import shlex
import shutil
import subprocess
import sys
import tempfile
import warnings
from pathlib import Path

import numpy as np
import scipy.linalg as la

import nodred
from nodred import cases, choose, corners, flow, modes, moments, passivity, reduce, report
from nodred.descriptor import terminate
from nodred.prima import Expansion, prima

ROOT = Path(__file__).resolve().parent.parent
FAULTS = {"one_sided_projection": "One-sided projection",
          "arnoldi_no_orthogonalisation": "Arnoldi without orthogonalisation"}
# moments that PRIMA matches agree to about 1e-15; the first one past them came within 9.5e-9 on
# dlclkp2_fan2_20um at tt, so a looser tolerance would count it
MOMENT_RTOL = 1e-10
RAMP = 5e-12
SEARCH_BLOCKS = 12
# one BLAS thread per measurement, as the other benches run
THREADS = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
FAILURES = (ArithmeticError, ValueError, la.LinAlgError, la.LinAlgWarning)


class FaultError(RuntimeError):
    pass


# figures of one model

def condition(basis):
    """2-norm condition number of the columns, infinite when there are more columns than rows."""
    basis = np.asarray(basis, dtype=float)
    if basis.ndim != 2 or basis.size == 0 or not np.all(np.isfinite(basis)):
        raise ValueError(f"basis of shape {basis.shape} is empty or not finite")
    values = la.svdvals(basis)
    return float(np.inf if basis.shape[1] > basis.shape[0] or values[-1] == 0 else values[0] / values[-1])


def eigen_ratio(matrix):
    """Smallest over largest eigenvalue of the symmetric part, and whether the matrix is symmetric."""
    matrix = np.asarray(matrix, dtype=float)
    symmetric = bool(la.norm(matrix - matrix.T) <= passivity.SYMMETRY_RTOL * la.norm(matrix))
    values = la.eigvalsh((matrix + matrix.T) / 2)
    if not values[-1] > 0:
        raise ArithmeticError(f"largest eigenvalue {values[-1]:.3g} is not positive")
    return float(values[0] / values[-1]), symmetric


def matched_moments(reduced, full, rtol=MOMENT_RTOL):
    """Leading moments (columns) that match the full net's at every sink (rows)."""
    reduced, full = np.asarray(reduced, dtype=float), np.asarray(full, dtype=float)
    if reduced.shape != full.shape or full.ndim != 2 or full.size == 0:
        raise ValueError(f"moments of shape {reduced.shape} against {full.shape}")
    if not (np.all(np.isfinite(reduced)) and np.all(np.isfinite(full))):
        raise ValueError("a moment is not finite")

    # a subnormal moment of the full net has lost the digits the comparison needs
    if np.any(np.abs(full) < np.finfo(float).tiny):
        raise ValueError("a moment of the full net is below the smallest normal number")
    close = np.all(np.abs(reduced - full) <= rtol * np.abs(full), axis=0)
    return int(close.size if close.all() else np.argmin(close))


def general_modes(model):
    """Poles and residues from the general eigenproblem, because a faulty E need not be symmetric."""
    G, E = model.G.toarray(), model.E.toarray()
    rates, vectors = la.eig(G, E)
    if not np.all(np.isfinite(rates)):
        raise ArithmeticError(f"{model.name}: a pole is not finite")
    if np.any(rates.imag != 0):
        pole = -rates[np.argmax(np.abs(rates.imag))]
        raise ArithmeticError(f"{model.name}: pole at {pole.real:.4g}{pole.imag:+.4g}j 1/s is not real")
    if not np.all(rates.real > 0):
        raise ArithmeticError(f"{model.name}: pole at {-rates.real.min():.4g} 1/s is not negative")
    weights = la.solve(E @ vectors.real, model.b)
    return modes.Modes(name=model.name, sinks=list(model.sinks), poles=-rates.real,
                       residues=(model.L.T @ vectors.real) * weights, terminations=dict(model.terminations))


def worst_error(delays, reference):
    """Worst delay error in percent over the sinks and its sink, the first name in sort order on a tie."""
    errors = {}
    for sink, wanted in reference.items():
        if not (np.isfinite(delays.get(sink, np.nan)) and np.isfinite(wanted) and wanted > 0):
            raise ValueError(f"sink {sink} delay {delays.get(sink)!r} s against {wanted!r} s")
        errors[sink] = abs(delays[sink] - wanted) / wanted * 100
    sink = min(errors, key=lambda name: (-errors[name], name))
    return errors[sink], sink


def attempt(call):
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", la.LinAlgWarning)
            return {"value": call()}
    except FAILURES as error:
        return {"reason": f"{type(error).__name__}: {error}"}


def figures(playback, expansions, loads, full, delays, thresholds):
    row = {"expansions": [[expansion.point, expansion.blocks] for expansion in expansions]}
    built = attempt(lambda: prima(playback, expansions))
    if "reason" in built:
        return row | {"reason": f"not built, {built['reason']}"}
    reduction, count = built["value"], 2 * sum(expansion.blocks for expansion in expansions) + 2
    loaded, verdict = terminate(reduction.model, loads), passivity.check(reduction.model)
    evaluation = [failure for failure in verdict.failures if failure.startswith("evaluation")]
    hermitian = [verdict.hermitian_smallest, verdict.frequency]
    return row | {
        "q": reduction.order,
        "kappa": attempt(lambda: condition(reduction.basis)),
        "E": attempt(lambda: eigen_ratio(reduction.model.E.toarray())),
        "G": attempt(lambda: eigen_ratio(reduction.model.G.toarray())),
        "moments": attempt(lambda: [matched_moments(moments.transfer_moments(loaded, count),
                                                    moments.transfer_moments(full, count)), count]),
        "delay": attempt(lambda: worst_error(modes.t50(general_modes(loaded), RAMP, input_threshold=thresholds.driver,
                                                       output_threshold=thresholds.sink), delays)),
        "passive": {"value": sorted({failure.partition(":")[0] for failure in verdict.failures})},
        "hermitian": {"reason": evaluation[0]} if evaluation else {"value": hermitian},
    }


def least_indefinite(playback, limit=SEARCH_BLOCKS):
    """Fewest blocks at s0 = 0 whose reduced E fails the definite test, None within the limit."""
    for blocks in range(1, limit + 1):
        if not passivity.check(prima(playback, (Expansion(0.0, blocks),)).model).e_smallest > passivity.DEFINITE_RTOL:
            return blocks
    return None


def measure_net(name, corner, path, search=False, least=None, orders=choose.ORDERS):
    net, loads = flow.read_net(path, name)
    playback = reduce.playback_form(net)
    roles = {"chosen": choose.lookup(name, corner, orders)[0], "stress": choose.STRESS}
    thresholds = choose.thresholds(corner)
    full = terminate(playback, loads)
    delays = modes.t50(modes.modes(full), RAMP, input_threshold=thresholds.driver, output_threshold=thresholds.sink)
    least = least_indefinite(playback) if search else least
    if least is not None:
        roles["least"] = (Expansion(0.0, least),)
    return {"least": least, "models": {role: figures(playback, expansions, loads, full, delays, thresholds)
                                        for role, expansions in roles.items()}}


def measure(job_path, out_path):
    home, job = Path(nodred.__file__).resolve().parent.parent, json.loads(Path(job_path).read_text())
    if home != Path(job_path).resolve().parent:
        raise FaultError(f"nodred is imported from {home}, not from the copy {Path(job_path).parent}")
    found = {f"{corner}/{name}": measure_net(name, corner, path, job["search"], job["least"].get(f"{corner}/{name}"))
             for corner, name, path in job["nets"]}
    Path(out_path).write_text(json.dumps(found, indent=1) + "\n")


# copies of the project

def apply(copy, patch):
    if shutil.which("patch") is None:
        raise FaultError(f"{patch}: patch is not on PATH")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                           "--reject-file=-", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    if done.returncode != 0:
        raise FaultError(f"{patch}: does not apply to {copy} (patch exited {done.returncode}): "
                         + " ".join((done.stdout + done.stderr).split()))


def copy_project(folder, fault, root=ROOT):
    copy = Path(folder) / (fault or "clean")
    shutil.copytree(root / "nodred", copy / "nodred", ignore=shutil.ignore_patterns("__pycache__"))
    for file in ("orders.toml", "layout/cases.toml"):
        (copy / file).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / file, copy / file)
    if fault:
        apply(copy, root / "tests" / "faults" / f"{fault}.patch")
    return copy


def run_copy(copy, nets, search=False, least=None):
    job, out = copy / "job.json", copy / "result.json"
    job.write_text(json.dumps({"nets": nets, "search": search, "least": least or {}}))
    command = [sys.executable, str(Path(__file__).resolve()), "--measure", str(job), "--out", str(out)]
    done = subprocess.run(command, cwd=copy, env=os.environ | {"PYTHONPATH": str(copy)} | THREADS,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise FaultError(f"{copy}: measurement exited {done.returncode}: {done.stderr.strip()}")
    return json.loads(out.read_text())


# report

FORMATS = {"q": str, "kappa": "{:.3g}".format, "E": lambda value: f"{value[0]:.3g}" + ("" if value[1] else "*"),
           "G": lambda value: f"{value[0]:.3g}" + ("" if value[1] else "*"),
           "moments": lambda value: f"{value[0]} of {value[1]}", "delay": lambda value: f"{value[0]:.3g} ({value[1]})",
           "passive": lambda failed: "fails " + ", ".join(failed) if failed else "passes",
           "hermitian": lambda value: f"{value[0]:.3g} at {value[1]:.3g} rad/s"}


def cell(row, key, notes):
    """A figure as text, or the number of the note that gives why it was not computed."""
    figure = row if "reason" in row else {"value": row["q"]} if key == "q" else row[key]
    if "reason" in figure:
        return f"note {notes.setdefault(figure['reason'], len(notes) + 1)}"
    return FORMATS[key](figure["value"])


def text(results, run):
    tolerance = f"{MOMENT_RTOL:g}".replace("e-0", "e-")
    lines = ["This report is written by `bench/fault_effects.py`.", "", "# Effects of the planted faults", "",
             f"`{run['command']}` ran at commit {run['commit']} on {run['date']}. It wrote the CI sample's nets at "
             "every corner from the committed fixtures, applied each fault's patch with `patch -p1` to a copy of the "
             "package and measured that copy, and an unpatched one, each in a process of its own. The models are the "
             "chosen order of orders.toml, the stress order and, for the Arnoldi fault, the least number of blocks at "
             f"s0 = 0 (of up to {SEARCH_BLOCKS}) whose faulty E fails the definite test. Every cell gives the faulty "
             "model, then the clean one of the same expansion points and blocks. κ(V) is the 2-norm condition number "
             "of the basis. E and G give the smallest over the largest eigenvalue, of the symmetric part where marked "
             f"* (not symmetric to {passivity.SYMMETRY_RTOL:g}). Moments counts the leading sink transfer moments "
             f"about s = 0 that match the full net's to {tolerance}, and the delay error is the worst over the "
             f"sinks for a {RAMP * 1e12:g} ps ramp at the Liberty thresholds, both with the kit pin capacitances at "
             "the sinks. A reduced model's poles come from the general eigenproblem of its G and E. A figure that "
             "could not be computed refers to a note with the reason.", ""]
    for fault, title in FAULTS.items():
        notes, missing = {}, []
        lines += [f"## {title}", "", "| Net | Corner | Model | q | κ(V) | E | G | Moments | Worst delay error (%) "
                  "| Passivity | Worst Hermitian ratio |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for key, net in results[fault].items():
            corner, name = key.split("/")
            if fault == "arnoldi_no_orthogonalisation" and net["least"] is None:
                missing.append(f"{name} at {corner}")
            for role, row in net["models"].items():
                clean = results["clean"][key]["models"][role]
                model = role + " " + " + ".join(f"{point:.4g}/s x{blocks}" for point, blocks in row["expansions"])
                pairs = [f"{cell(row, item, notes)} / {cell(clean, item, notes)}" for item in FORMATS]
                lines.append(f"| {name} | {corner} | {model} | " + " | ".join(pairs) + " |")
        if missing:
            lines += ["", f"E passes the definite test up to {SEARCH_BLOCKS} blocks on {', '.join(missing)}."]
        lines += ["", *[f"{number}. {reason}" for reason, number in notes.items()], ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure what each planted fault does to the reduced models.")
    parser.add_argument("--report", type=Path, default=ROOT / "reports" / "faults.md")
    parser.add_argument("--measure", type=Path, help=argparse.SUPPRESS)
    parser.add_argument("--out", type=Path, help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.measure:
        return measure(args.measure, args.out)

    executable = Path(sys.executable)
    executable = executable.relative_to(Path.cwd()) if executable.is_relative_to(Path.cwd()) else executable
    run = {"command": shlex.join([str(executable), *sys.argv]), "commit": report.commit(ROOT),
           "date": datetime.date.today().isoformat()}
    with tempfile.TemporaryDirectory(prefix="fault_effects_") as folder:
        paths = flow.write_nets(cases.sample(), corners.load(), Path(folder) / "nets")
        nets = [[corner, name, str(path)] for (corner, name), path in paths.items()]

        # faults first, so the clean copy is measured at the least failing order too
        results = {fault: run_copy(copy_project(folder, fault), nets, search=fault == "arnoldi_no_orthogonalisation")
                   for fault in FAULTS}
        least = {key: net["least"] for key, net in results["arnoldi_no_orthogonalisation"].items()}
        results["clean"] = run_copy(copy_project(folder, None), nets, least=least)
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(text(results, run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
