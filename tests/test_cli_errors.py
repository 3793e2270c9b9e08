import importlib
import pkgutil
import subprocess
import sys
from pathlib import Path

import pytest

import nodred
from nodred import cli, flow, liberty
from nodred.cases import ROOT

CASE = "dlclkp2_fan4_60um"
CORNER = "tt_025C_1v80"
KIT_FILE = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")

# the tt Liberty's header line 20, read with grep -n
UNIT_LINE = 20
UNIT_TEXT = 'capacitive_load_unit(1.0000000000, "pf");'


def missing_kit(tmp_path):
    """A kit whose Liberty folder holds no file, and the path the run looks for."""
    root = tmp_path / "kit"
    (root / KIT_FILE).parent.mkdir(parents=True)
    return root, root / KIT_FILE


def garbled_kit(tmp_path):
    """A kit whose tt Liberty has lost the comma of its capacitive_load_unit."""
    root = tmp_path / "kit"
    path = root / KIT_FILE
    path.parent.mkdir(parents=True)
    lines = liberty.kit_library(CORNER).read_text(encoding="latin-1").split("\n")
    assert lines[UNIT_LINE - 1].strip() == UNIT_TEXT
    lines[UNIT_LINE - 1] = lines[UNIT_LINE - 1].replace('1.0000000000, "pf"', '1.0000000000 "pf"')
    path.write_text("\n".join(lines), encoding="latin-1")
    return root, path


KITS = {
    "missing": (missing_kit, "", "no such kit Liberty file, because the kit has no Liberty file for corner"),
    "garbled": (garbled_kit, f":{UNIT_LINE}", "bad argument list of 'capacitive_load_unit'"),
}


def redirected_run(monkeypatch, build):
    run = flow.run
    monkeypatch.setattr(flow, "run", lambda chosen, jobs, points: run(chosen, jobs, build, points))


def one_line(stderr):
    assert "Traceback" not in stderr
    lines = stderr.splitlines()
    assert len(lines) == 1, stderr
    return lines[0]


# kit liberty files

@pytest.mark.parametrize("kind", KITS)
def test_a_missing_or_garbled_kit_liberty_ends_the_run_in_one_line(tmp_path, monkeypatch, capsys, kind):
    make, where, cause = KITS[kind]
    root, path = make(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(root))
    build = tmp_path / "build"
    redirected_run(monkeypatch, build)

    assert cli.main(["run", CASE]) == 1
    out, err = capsys.readouterr()
    line = one_line(err)
    assert line.startswith(f"nodred run: {path}{where}: {cause}"), line
    assert out == ""

    # the nets fail before any is written, so ngspice never runs
    assert not (build / "proofs").exists() and not (build / "nets").exists()


def test_the_command_line_process_reports_a_missing_kit_liberty_in_one_line(tmp_path):
    root, path = missing_kit(tmp_path)
    build = tmp_path / "build"
    code = ("import sys\nfrom pathlib import Path\nfrom nodred import cli, flow\nrun = flow.run\n"
            "flow.run = lambda chosen, jobs, points: run(chosen, jobs, Path(sys.argv[1]), points)\nsys.exit(cli.main(sys.argv[2:]))\n")
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(root), "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-c", code, str(build), "run", CASE], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1, done.stderr
    line = one_line(done.stderr)
    assert line.startswith(f"nodred run: {path}: no such kit Liberty file"), line
    assert done.stdout == ""
    assert not build.exists() or not any(build.iterdir())


# every error class of the package

def package_errors():
    found = set()
    for module in pkgutil.iter_modules(nodred.__path__):
        loaded = importlib.import_module(f"nodred.{module.name}")
        for value in vars(loaded).values():
            if (isinstance(value, type) and issubclass(value, BaseException)
                    and value.__module__.startswith("nodred.")):
                found.add(value)
    return found


def instance(error_class, path, cause):
    """One error of the class, naming path and cause on as many lines as the class allows."""
    if issubclass(error_class, liberty.LibertyError):
        return error_class(path, 7, cause)
    if error_class.__name__ == "NgspiceError":
        return error_class(CORNER, "net", "s1_CLK", "t50", cause, path)
    return error_class(f"{path}:7: {cause}\n  and a second problem")


def test_every_error_class_of_the_package_reaches_the_user_in_one_line(tmp_path, monkeypatch, capsys):
    classes = package_errors()
    assert {error.__name__ for error in classes} >= {"LibertyError", "TechError", "FlowError", "NgspiceError"}
    path = tmp_path / "input.txt"
    for error_class in sorted(classes, key=lambda error: error.__name__):
        error = instance(error_class, path, "the cause")

        def fail(chosen, jobs, points):
            raise error

        monkeypatch.setattr(flow, "run", fail)
        assert cli.main(["run", CASE]) == 1, error_class
        out, err = capsys.readouterr()
        line = one_line(err)
        assert line.startswith("nodred run: ") and str(path) in line and "the cause" in line, (error_class, line)
