import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

DECKS = Path(__file__).resolve().parent / "decks"
PROOFS_TEMPLATE = DECKS / "proofs.sp"
ELMORE_TEMPLATE = DECKS / "elmore.sp"

# (2 pi f tau)^2 is 3.9e-9 at tau = 10 ns, far below the 1e-4 of a 0.01% figure
AC_FREQUENCY = 1e3
RISE_FRACTION = 0.01
STOP_MULTIPLE = 10
MAX_STEPS = 2_000_000
NGSPICE_VERSION = "45"

DECK_NAME = "proofs.sp"
LOG_NAME = "ngspice.log"

SETTINGS = ("set num_threads=1",)
# the compatibility mode and the model check that signoff sets for its decks, under which the kit's models
# load in seconds rather than minutes
KIT_SETTINGS = (*SETTINGS, "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa")

_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
_FIGURE_LINE = re.compile(r"(\S+) = (\S+)")
_NUMBER = re.compile(r"[-+]?\d+(\.\d+)?([eE][-+]?\d+)?\Z")
_PROBLEM = re.compile(r"\b(error|warning|failed|aborted|fatal|too small|singular)\b", re.IGNORECASE)
_VERSION = re.compile(r"^\*\* ngspice-(\S+)$", re.MULTILINE)
_PLACEHOLDER = re.compile(r"<<(\w+)>>")
_BLOCK = re.compile(r"\*@each (\w+)\s*\Z")
_BLOCK_END = re.compile(r"\*@end\s*\Z")

NET_QUANTITIES = ("total_capacitance", "rise_time", "step_limit", "stop_time", "step_count")


class NgspiceError(RuntimeError):
    """An ngspice run, or a figure from it, that gives no value."""

    def __init__(self, corner, net, sink, quantity, reason, log):
        self.corner = corner
        self.net = net
        self.sink = sink
        self.quantity = quantity
        self.reason = reason
        self.log = str(log)
        where = [f"{label} {value}" for label, value in (("corner", corner), ("net", net), ("sink", sink)) if value]
        where += [quantity] if quantity else []
        super().__init__(f"{', '.join(where)}: {reason} (log {self.log})" if where else f"{reason} (log {self.log})")


@dataclass(frozen=True)
class Figure:
    net: str
    sink: str | None
    quantity: str

    @property
    def name(self) -> str:
        parts = [self.quantity, self.net] + ([self.sink] if self.sink else [])
        return "__".join(parts).lower()


# net names and ports

def _check_name(name, what):
    if not isinstance(name, str) or not _NAME.match(name) or "__" in name:
        raise ValueError(f"{what} {name!r} is not a plain SPICE name without '__'")


def _check_nets(nets):
    if not nets:
        raise ValueError("no nets given")
    seen = set()
    for name, ports in nets:
        _check_name(name, "net")
        if name.lower() in seen:
            raise ValueError(f"net {name} is given twice")
        seen.add(name.lower())
        if len(ports) < 2:
            raise ValueError(f"net {name} needs a driver port and at least one sink port, got {list(ports)}")
        lowered = set()
        for port in ports:
            _check_name(port, f"port of net {name}")
            if port.lower() in lowered:
                raise ValueError(f"net {name} has port {port} twice")
            lowered.add(port.lower())


def _node(net, port):
    return f"{net}__{port}"


def _net_scope(name, ports, **extra):
    driver, sinks = ports[0], list(ports[1:])
    scope = {
        "net": name,
        "driver_node": _node(name, driver),
        "nodes": " ".join(_node(name, port) for port in ports),
        "sink_nodes": " ".join(_node(name, sink) for sink in sinks),
        "first_sink_node": _node(name, sinks[0]),
        "sinks": [{"sink": sink, "sink_node": _node(name, sink)} for sink in sinks],
    }
    scope.update(extra)
    return scope


def proof_figures(nets) -> list[Figure]:
    """Every figure that the proofs deck prints, in the order checked."""
    figures = []
    for name, ports in nets:
        sinks = ports[1:]
        figures += [Figure(name, sink, "first_moment") for sink in sinks]
        figures += [Figure(name, None, quantity) for quantity in NET_QUANTITIES]
        figures += [Figure(name, sink, "t50") for sink in sinks]
    return figures


# deck templates

def _parse_template(lines, path, start=0, depth=0):
    items = []
    index = start
    while index < len(lines):
        line = lines[index]
        opening = _BLOCK.match(line)
        if opening:
            body, index = _parse_template(lines, path, index + 1, depth + 1)
            items.append((opening.group(1), body))
            continue
        if _BLOCK_END.match(line):
            if depth == 0:
                raise ValueError(f"{path}:{index + 1}: '*@end' with no open block")
            return items, index + 1
        items.append(line)
        index += 1
    if depth:
        raise ValueError(f"{path}: block opened and never closed")
    return items, index


def _render(items, scope, path):
    out = []
    for item in items:
        if isinstance(item, tuple):
            kind, body = item
            key = kind[:-1] + "ies" if kind.endswith("y") else kind + "s"
            if not isinstance(scope.get(key), list):
                raise ValueError(f"{path}: block '*@each {kind}' has no list {key} here")
            for child in scope[key]:
                out += _render(body, {**scope, **child}, path)
            continue

        def value(match):
            key = match.group(1)
            if key not in scope or isinstance(scope[key], list):
                raise ValueError(f"{path}: placeholder <<{key}>> has no value here")
            return str(scope[key])

        out.append(_PLACEHOLDER.sub(value, item))
    return out


def fill(template, scope):
    template = Path(template)
    items, _ = _parse_template(template.read_text().splitlines(), template)
    return "\n".join(_render(items, scope, template)) + "\n"


def _check_rise_fraction(rise_fraction):
    if rise_fraction is None or not math.isfinite(rise_fraction) or rise_fraction <= 0:
        raise ValueError(f"a linear deck needs an explicit rise time, got a rise fraction of {rise_fraction!r}")
    if rise_fraction > RISE_FRACTION:
        raise ValueError(f"rise fraction {rise_fraction!r} is over {RISE_FRACTION} of the smallest first moment")


def _check_stimulus(text, nets, path):
    """Refuse a deck whose transient lacks the explicit rise time or its step limit."""
    for name, _ in nets:
        net = re.escape(name)
        wanted = {
            "a source ramp of its own": rf"(?im)^V{net} \S+ 0 dc 0 ac 1 pulse\(0 \S+ \{{delay__{net}\}} \{{rise__{net}\}} \{{rise__{net}\}} ",
            "a rise time from the smallest first moment": rf"(?m)^let rise_time__{net} = [0-9.e+-]+\*smallest__{net}$",
            "the rise time on its source": rf"(?m)^alterparam rise__{net} = \$&rise_time__{net}$",
            "a step limit equal to the rise time": rf"(?m)^let step_limit__{net} = rise_time__{net}$",
            "a transient with that step limit": rf"(?m)^tran \$&step_limit__{net} \$&stop_time__{net} 0 \$&step_limit__{net}$",
        }
        for what, pattern in wanted.items():
            if not re.search(pattern, text):
                raise ValueError(f"{path}: net {name} has no {what}, so its deck has no explicit rise time")


def _number(value):
    return repr(float(value))


def write_proofs_deck(folder, corner, vdd, nets, threshold, rise_fraction=RISE_FRACTION, template=PROOFS_TEMPLATE,
                      header=None) -> Path:
    """Write the proofs deck of one corner into its run folder."""
    _check_rise_fraction(rise_fraction)
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"corner {corner}: vdd {vdd!r} is not a positive voltage")
    if not (isinstance(threshold, (int, float)) and 0 < threshold < 1):
        raise ValueError(f"corner {corner}: threshold {threshold!r} is not a fraction between 0 and 1")
    _check_nets([(name, ports) for name, _, ports in nets])
    scopes = []
    for name, file, ports in nets:
        file = Path(file).resolve()
        if not file.is_file():
            raise FileNotFoundError(f"corner {corner}, net {name}: no net file {file}")
        scopes.append(_net_scope(name, list(ports), file=file))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK_NAME
    if header is not None and not Path(header).is_file():
        raise FileNotFoundError(f"corner {corner}: no deck header {header}")
    text = fill(template, {
        "corner": corner,
        "header": f'.include "{Path(header).resolve()}"' if header is not None else "",
        "vdd": _number(vdd),
        "threshold_voltage": _number(threshold * vdd),
        "frequency": _number(AC_FREQUENCY),
        "rise_fraction": _number(rise_fraction),
        "stop_multiple": STOP_MULTIPLE,
        "max_steps": MAX_STEPS,
        "nets": scopes,
    })
    _check_stimulus(text, [(name, ports) for name, _, ports in nets], template)
    deck.write_text(text)
    return deck


def write_elmore_bench(path, nets, rise_fraction=RISE_FRACTION, template=ELMORE_TEMPLATE) -> Path:
    """Write the Elmore bound bench that signoff runs with its own net files, temperature and vdd."""
    _check_rise_fraction(rise_fraction)
    _check_nets([(name, ports) for name, ports, _ in nets])
    scopes = []
    for name, ports, has_loop in nets:
        ratio = "loop_t50_over_elmore" if has_loop else "t50_over_elmore"
        scopes.append(_net_scope(name, list(ports), ratio=ratio))
    text = fill(template, {
        "frequency": _number(AC_FREQUENCY),
        "rise_fraction": _number(rise_fraction),
        "stop_multiple": STOP_MULTIPLE,
        "max_steps": MAX_STEPS,
        "nets": scopes,
    })
    _check_stimulus(text, [(name, ports) for name, ports, _ in nets], template)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ngspice runs

def run_ngspice(deck, corner, figures=(), settings=SETTINGS, line_buffered=False) -> Path:
    """Run one batch ngspice process on a deck in its own folder and return its log.

    A problem line, a non-zero exit or another ngspice version fails the run, blamed on the first figure that
    the log names or leaves unprinted.
    """
    deck = Path(deck)
    folder = deck.parent
    log = folder / LOG_NAME
    log.unlink(missing_ok=True)
    first = figures[0] if figures else Figure(None, None, None)
    command = [shutil.which("ngspice")]
    if command[0] is None:
        raise NgspiceError(corner, first.net, first.sink, first.quantity, "ngspice is not on PATH", log)
    if line_buffered:
        # ngspice's notes go to stderr between the printed lines, so stdout is flushed a line at a time
        command[:0] = [shutil.which("stdbuf"), "-oL"]
        if command[0] is None:
            raise NgspiceError(corner, first.net, first.sink, first.quantity, "stdbuf is not on PATH", log)

    # a .spiceinit in the run folder keeps any user's own from being read
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in settings))
    with log.open("w") as out:
        status = subprocess.run([*command, "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    problems = _problems(text)
    if status != 0 or problems:
        figure = _blame(problems, figures, text) if figures else first
        detail = "; ".join(problems[:4]) or "no message"
        raise NgspiceError(corner, figure.net, figure.sink, figure.quantity, f"ngspice exited {status}: {detail}", log)
    versions = set(_VERSION.findall(text))
    if versions != {NGSPICE_VERSION}:
        raise NgspiceError(corner, first.net, None, "version" if figures else None,
                           f"ngspice version {sorted(versions)}, wanted {NGSPICE_VERSION}", log)
    return log


def _problems(text):
    """Each line that reports a problem, joined with the indented lines that quote its source."""
    problems = []
    quoting = False
    for line in text.splitlines():
        if _PROBLEM.search(line):
            problems.append(line.strip())
            quoting = True
        elif quoting and line[:1].isspace() and line.strip():
            problems[-1] += " " + line.strip()
        else:
            quoting = False
    return problems


def _blame(problems, figures, text):
    """The figure that the first attributable problem line is about."""
    printed = _scan(text)
    for line in problems:
        tokens = set(re.split(r"[^a-z0-9_]+", line.lower()))
        for figure in figures:
            if figure.name in tokens:
                return figure
        for figure in figures:
            net = figure.net.lower()
            if figure.name not in printed and any(
                token in (net, "x" + net) or token.startswith(net + "__") or f"__{net}__" in token for token in tokens
            ):
                return figure
    missing = [figure for figure in figures if figure.name not in printed]
    return (missing or figures)[0]


def _scan(text):
    found = {}
    for line in text.splitlines():
        match = _FIGURE_LINE.fullmatch(line.rstrip())
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2).strip())
    return found


def read_figures(log, figures, corner) -> dict[Figure, float]:
    """Each expected figure from an ngspice log, present exactly once as a finite number."""
    log = Path(log)
    if not log.is_file():
        first = figures[0]
        raise NgspiceError(corner, first.net, first.sink, first.quantity, "no ngspice log", log)
    found = _scan(log.read_text(errors="replace"))
    expected = {figure.name: figure for figure in figures}
    if len(expected) != len(figures):
        raise ValueError("two figures share one printed name")
    for name in found:
        if name not in expected:
            net = next((figure.net for figure in figures if f"__{figure.net.lower()}" in name), figures[0].net)
            raise NgspiceError(corner, net, None, name, f"unexpected figure line '{name}'", log)

    values = {}
    for figure in figures:
        lines = found.get(figure.name, [])
        if not lines:
            raise NgspiceError(corner, figure.net, figure.sink, figure.quantity, f"no line '{figure.name} = ...'", log)
        if len(lines) > 1:
            raise NgspiceError(corner, figure.net, figure.sink, figure.quantity, f"'{figure.name}' printed {len(lines)} times", log)
        raw = lines[0]
        value = float(raw) if _NUMBER.match(raw) else math.nan
        if not math.isfinite(value):
            raise NgspiceError(corner, figure.net, figure.sink, figure.quantity, f"'{raw}' is not a finite number", log)
        values[figure] = value
    return values


def _check_net(corner, name, sinks, values, log):
    def fail(sink, quantity, reason):
        raise NgspiceError(corner, name, sink, quantity, reason, log)

    moments = {sink: values[Figure(name, sink, "first_moment")] for sink in sinks}
    for sink, moment in moments.items():
        if moment <= 0:
            fail(sink, "first_moment", f"first moment {moment!r} s is not positive")
    capacitance = values[Figure(name, None, "total_capacitance")]
    if capacitance <= 0:
        fail(None, "total_capacitance", f"total capacitance {capacitance!r} F is not positive")

    smallest = min(moments, key=moments.get)
    rise = values[Figure(name, None, "rise_time")]
    step = values[Figure(name, None, "step_limit")]
    if not 0 < rise <= RISE_FRACTION * moments[smallest]:
        fail(smallest, "rise_time", f"rise time {rise!r} s is not within {RISE_FRACTION} of the first moment {moments[smallest]!r} s")
    if not 0 < step <= rise:
        fail(None, "step_limit", f"step limit {step!r} s is over the rise time {rise!r} s")
    largest = max(moments, key=moments.get)
    stop = values[Figure(name, None, "stop_time")]
    if stop < STOP_MULTIPLE * moments[largest]:
        fail(largest, "stop_time", f"stop time {stop!r} s is under {STOP_MULTIPLE} first moments of {moments[largest]!r} s")
    return rise, step, stop, capacitance, moments


def collect(corner, vdd, nets, threshold, log) -> dict:
    """The proofs of one corner from the log of its ngspice run."""
    plain = [(name, list(ports)) for name, _, ports in nets]
    figures = proof_figures(plain)
    log = Path(log)

    # a step count over the limit leaves the transient unrun, so name it before the delays it left missing
    text = log.read_text(errors="replace") if log.is_file() else ""
    printed = _scan(text)
    for name, _ in plain:
        count = printed.get(Figure(name, None, "step_count").name, [])
        if len(count) == 1 and _NUMBER.match(count[0]) and float(count[0]) > MAX_STEPS:
            raise NgspiceError(corner, name, None, "step_count", f"{count[0]} steps, over the limit of {MAX_STEPS}", log)
    values = read_figures(log, figures, corner)

    result = {"corner": corner, "vdd": vdd, "threshold": threshold, "log": str(log), "nets": {}}
    for name, ports in plain:
        sinks = ports[1:]
        rise, step, stop, capacitance, moments = _check_net(corner, name, sinks, values, log)
        result["nets"][name] = {
            "sinks": {
                sink: {"first_moment": moments[sink], "t50": values[Figure(name, sink, "t50")]} for sink in sinks
            },
            "total_capacitance": capacitance,
            "rise_time": rise,
            "step_limit": step,
            "stop_time": stop,
            "ngspice_version": NGSPICE_VERSION,
            "log": str(log),
        }
    return result


def prove(corner, vdd, nets, threshold, folder, header=None) -> dict:
    """First moments, total capacitances and threshold delays of every net at one corner from one ngspice run."""
    deck = write_proofs_deck(folder, corner, vdd, nets, threshold, header=header)
    figures = proof_figures([(name, list(ports)) for name, _, ports in nets])
    log = run_ngspice(deck, corner, figures)
    return {**collect(corner, vdd, nets, threshold, log), "deck": str(deck)}
