import json
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .cells import CELLS

YOSYS_SCRIPT = "map.ys"
YOSYS_LOG = "yosys.log"
COUNTS_NAME = "cells.json"
NETLIST_NAME = "mapped.v"
STA_SCRIPT = "time.tcl"
STA_LOG = "sta.log"
REPORT_NAME = "path.rpt"
FINISHED = "nodred timing finished"
CLOCK = "clk"
PERIOD_NS = 10.0

# Yosys warns of every latch that it infers from RTL; a design asks for its latches, so that warning alone passes
ALLOWED_WARNINGS = (re.compile(r"^Latch inferred for signal "),)

_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.MULTILINE)
_MODULE = re.compile(r"^\s*module\s+([^\s(;]+)", re.MULTILINE)
_YOSYS_ERROR = re.compile(r"^ERROR: (.*)$", re.MULTILINE)
_YOSYS_WARNING = re.compile(r"^Warning: (.*)$", re.MULTILINE)
_STA_PROBLEM = re.compile(r"^\s*(warning|error)\b.*$", re.MULTILINE | re.IGNORECASE)
_NANOSECONDS = re.compile(r"^\s*time 1ns\s*$", re.MULTILINE)
_TIME = r"\s+(-?\d+(?:\.\d+)?)\s+"
_REPORT = {
    "startpoint": re.compile(r"^Startpoint: (\S+)", re.MULTILINE),
    "endpoint": re.compile(r"^Endpoint: (\S+)", re.MULTILINE),
    "arrival": re.compile(rf"^{_TIME}data arrival time$", re.MULTILINE),
    "required": re.compile(rf"^{_TIME}data required time$", re.MULTILINE),
    "slack": re.compile(rf"^{_TIME}slack \((?:MET|VIOLATED)\)$", re.MULTILINE),
}


class MappingError(RuntimeError):
    pass


@dataclass
class TimingPath:
    startpoint: str
    endpoint: str
    arrival: float  # s
    required: float
    slack: float


def _tool(name):
    if shutil.which(name) is None:
        raise MappingError(f"{name} is not on PATH")


def library_cells(liberty):
    """Names of the cells in a Liberty file, which must hold the six."""
    path = Path(liberty)
    try:
        text = path.read_text()
    except OSError as error:
        raise MappingError(f"library {path}: {error.strerror}") from None
    found = _CELL.findall(text)
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise MappingError(f"library {path}: no cell {', '.join(missing)}")
    return found


def yosys_script(verilog, liberty, others):
    """Map onto the six cells only: abc does not run, so any cell that is not one of them stops the script."""
    dont_use = "".join(f" -dont_use {cell}" for cell in others)
    outside = " ".join(f"t:{cell} %d" for cell in CELLS)
    return "\n".join([
        f'read_verilog "{verilog}"',
        f'read_liberty -lib "{liberty}"',
        "synth -auto-top -flatten -noabc",
        f'clockgate -liberty "{liberty}"{dont_use}',
        f'dfflibmap -liberty "{liberty}"{dont_use}',
        "opt_clean -purge",
        f"tee -q -o {COUNTS_NAME} stat -json",
        f"select -assert-none t:* {outside}",
        f"write_verilog -noattr -noexpr {NETLIST_NAME}",
        ""])


def _read_counts(path):
    try:
        modules = json.loads(path.read_text())["modules"]
        if len(modules) != 1:
            raise MappingError(f"{path}: {len(modules)} modules, the flattened design must be one")
        (module,) = modules.values()
        return {name: int(count) for name, count in module["num_cells_by_type"].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"{path}: unparsed cell counts: {error!r}") from None


def map_design(verilog, liberty, folder):
    """{cell type: count} of the design mapped by Yosys onto the six cells of the library; the netlist is
    folder / NETLIST_NAME."""
    _tool("yosys")
    verilog, liberty, folder = Path(verilog).resolve(), Path(liberty).resolve(), Path(folder)
    if not verilog.is_file():
        raise MappingError(f"no design {verilog}")
    others = [cell for cell in library_cells(liberty) if cell not in CELLS]
    folder.mkdir(parents=True, exist_ok=True)
    for name in (YOSYS_LOG, COUNTS_NAME, NETLIST_NAME):
        (folder / name).unlink(missing_ok=True)
    (folder / YOSYS_SCRIPT).write_text(yosys_script(verilog, liberty, others))

    log = folder / YOSYS_LOG
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["yosys", "-s", YOSYS_SCRIPT], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MappingError(f"{verilog.name}: Yosys did not start: {error}") from None
    text = log.read_text(errors="replace")

    counts = _read_counts(folder / COUNTS_NAME) if (folder / COUNTS_NAME).is_file() else None
    outside = sorted(set(counts or ()) - set(CELLS))
    if outside:
        found = ", ".join(f"{counts[name]} {name}" for name in outside)
        raise MappingError(f"{verilog.name}: cells outside the six remain after mapping: {found}; see {log}")
    errors = _YOSYS_ERROR.findall(text)
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {done.returncode}"
        raise MappingError(f"{verilog.name}: Yosys failed: {reason}; see {log}")
    warnings = [line for line in dict.fromkeys(_YOSYS_WARNING.findall(text))
                if not any(allowed.search(line) for allowed in ALLOWED_WARNINGS)]
    if warnings:
        raise MappingError(f"{verilog.name}: Yosys warned: {warnings[0]}; see {log}")

    if counts is None:
        raise MappingError(f"{verilog.name}: Yosys wrote no {COUNTS_NAME}; see {log}")
    netlist = folder / NETLIST_NAME
    if not netlist.is_file() or not _MODULE.search(netlist.read_text(errors="replace")):
        raise MappingError(f"{verilog.name}: Yosys wrote no netlist {netlist}; see {log}")
    return counts


def sta_script(netlist, liberty, top, clock=CLOCK, period_ns=PERIOD_NS):
    # the clock is propagated, so that the delay of the gating cells is in the clock path
    return "\n".join([
        f"read_liberty {{{liberty}}}",
        f"read_verilog {{{netlist}}}",
        f"link_design {top}",
        "set_cmd_units -time ns",
        "report_units",
        f"create_clock -name {clock} -period {period_ns:g} [get_ports {clock}]",
        "set_propagated_clock [all_clocks]",
        f"set_input_delay 0 -clock {clock} [delete_from_list [all_inputs] [get_ports {clock}]]",
        f"set_output_delay 0 -clock {clock} [all_outputs]",
        f"report_checks -path_delay max -format full_clock_expanded -digits 6 > {REPORT_NAME}",
        "check_setup -verbose",
        f'puts "{FINISHED}"',
        ""])


def read_report(path):
    """The first path of a report_checks report in nanoseconds, as seconds."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MappingError(f"report {path}: {error.strerror}") from None
    if "No paths found." in text:
        raise MappingError(f"report {path}: OpenSTA reported no path")
    found = {}
    for key, pattern in _REPORT.items():
        match = pattern.search(text)
        if not match:
            raise MappingError(f"report {path}: no {key} line")
        found[key] = match.group(1)
    return TimingPath(found["startpoint"], found["endpoint"],
                      *(float(found[key]) * 1e-9 for key in ("arrival", "required", "slack")))


def time_design(netlist, liberty, folder, top=None, clock=CLOCK, period_ns=PERIOD_NS):
    """The worst setup path that OpenSTA reports for the netlist with a clock on its clock input; any warning
    or error of OpenSTA fails."""
    _tool("sta")
    netlist, liberty, folder = Path(netlist).resolve(), Path(liberty).resolve(), Path(folder)
    if not liberty.is_file():
        raise MappingError(f"no library {liberty}")
    try:
        modules = _MODULE.findall(netlist.read_text(errors="replace"))
    except OSError as error:
        raise MappingError(f"netlist {netlist}: {error.strerror}") from None
    if top is None:
        if len(modules) != 1:
            raise MappingError(f"netlist {netlist}: {len(modules)} modules and no top named")
        top = modules[0]
    elif top not in modules:
        raise MappingError(f"netlist {netlist}: no module {top}")
    folder.mkdir(parents=True, exist_ok=True)
    for name in (STA_LOG, REPORT_NAME):
        (folder / name).unlink(missing_ok=True)
    (folder / STA_SCRIPT).write_text(sta_script(netlist, liberty, top, clock, period_ns))

    log = folder / STA_LOG
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["sta", "-no_init", "-exit", STA_SCRIPT], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MappingError(f"{netlist.name}: OpenSTA did not start: {error}") from None
    text = log.read_text(errors="replace")
    report = folder / REPORT_NAME

    # OpenSTA writes a warning that comes while report_checks writes to a file into that file
    written = report.read_text(errors="replace") if report.is_file() else ""
    problems = [match.group(0).strip() for match in _STA_PROBLEM.finditer(text + "\n" + written)]
    if problems:
        raise MappingError(f"{netlist.name}: OpenSTA: {problems[0]}; see {log}")
    if done.returncode != 0:
        raise MappingError(f"{netlist.name}: OpenSTA failed (exit {done.returncode}); see {log}")
    if FINISHED not in text.splitlines():
        raise MappingError(f"{netlist.name}: OpenSTA stopped before the end of {STA_SCRIPT}; see {log}")
    if not _NANOSECONDS.search(text):
        raise MappingError(f"{netlist.name}: OpenSTA does not report time in ns; see {log}")
    return read_report(report)
