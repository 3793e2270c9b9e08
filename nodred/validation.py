import math
from pathlib import Path

from nodred import choose, ngspice
from nodred.ngspice import Figure

TEMPLATE = ngspice.DECKS / "validation.sp"
DECK_NAME = "validation.sp"

# between the training loads, and a ramp of the net's own largest first moment
EXTRA_LOAD = 10e-15
RAMP_STEP = 1.5
STEP_FRACTION = ngspice.RISE_FRACTION
STOP_MULTIPLE = ngspice.STOP_MULTIPLE


class ValidationError(RuntimeError):
    pass


def _round(value, up):
    """A time rounded to five digits, so that the deck's text carries it exactly."""
    exponent = math.floor(math.log10(value))
    digits = value / 10 ** exponent * 1e4
    digits = math.ceil(digits - 1e-6) if up else math.floor(digits + 1e-6)
    return float(f"{digits}e{exponent - 4}")


def ramp(largest_moment):
    """The net's largest first moment, moved off any training ramp it lies within 1% of."""
    if not (math.isfinite(largest_moment) and largest_moment > 0):
        raise ValidationError(f"first moment {largest_moment!r} s is not a positive time")
    value = _round(largest_moment, up=False)
    while choose.near_training(value, choose.TRAINING_RAMPS) is not None:
        value = _round(value * RAMP_STEP, up=False)
    return value


def point(proof):
    """Ramp, step limit and stop time of one net from its release 1 proof."""
    sinks = proof.get("sinks") or {}
    if not sinks:
        raise ValidationError("the proof has no sink")
    for sink, figures in sinks.items():
        value = figures.get("first_moment") if isinstance(figures, dict) else None
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValidationError(f"sink {sink}: first moment {value!r} s is not a positive time")
    moments = [figures["first_moment"] for figures in sinks.values()]
    rise = ramp(max(moments))
    step = _round(STEP_FRACTION * min(moments), up=False)
    stop = _round(STOP_MULTIPLE * max(moments) + rise, up=True)
    if stop / step > ngspice.MAX_STEPS:
        raise ValidationError(f"{stop / step:.0f} steps, over the limit of {ngspice.MAX_STEPS}")
    return {"rise_time": rise, "step_limit": step, "stop_time": stop, "extra_load": EXTRA_LOAD}


def figures(nets):
    return [Figure(name, sink, "t50") for name, _, ports, _ in nets for sink in ports[1:]]


def write_deck(folder, corner, vdd, nets, threshold, header=None, template=TEMPLATE):
    """Deck of one corner: each net with its own ramp, the kit terminations and the extra load at every sink."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"corner {corner}: vdd {vdd!r} is not a positive voltage")
    if not (isinstance(threshold, (int, float)) and 0 < threshold < 1):
        raise ValueError(f"corner {corner}: threshold {threshold!r} is not a fraction between 0 and 1")
    if header is not None and not Path(header).is_file():
        raise FileNotFoundError(f"corner {corner}: no deck header {header}")
    ngspice._check_nets([(name, ports) for name, _, ports, _ in nets])
    scopes = []
    for name, file, ports, values in nets:
        file = Path(file).resolve()
        if not file.is_file():
            raise FileNotFoundError(f"corner {corner}, net {name}: no net file {file}")
        scope = ngspice._net_scope(name, list(ports), file=file)
        scope.update(rise=repr(values["rise_time"]), step=repr(values["step_limit"]), stop=repr(values["stop_time"]),
                     extra=repr(values["extra_load"]))
        scopes.append(scope)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK_NAME
    deck.write_text(ngspice.fill(template, {
        "corner": corner,
        "header": f'.include "{Path(header).resolve()}"' if header is not None else "",
        "vdd": repr(float(vdd)),
        "threshold_voltage": repr(threshold * vdd),
        "nets": scopes,
    }))
    return deck


def run(corner, vdd, nets, threshold, folder, header=None):
    """Sink delays of every net at its validation point from one ngspice run."""
    deck = write_deck(folder, corner, vdd, nets, threshold, header)
    wanted = figures(nets)
    log = ngspice.run_ngspice(deck, corner, wanted)
    values = ngspice.read_figures(log, wanted, corner)
    found = {}
    for name, _, ports, settings in nets:
        delays = {sink: values[Figure(name, sink, "t50")] for sink in ports[1:]}
        for sink, delay in delays.items():
            if not delay > 0:
                raise ValidationError(f"corner {corner}, net {name}, sink {sink}: delay {delay!r} s is not positive")
        found[name] = {**settings, "sinks": {sink: {"t50": delay} for sink, delay in delays.items()},
                       "log": str(log)}
    return found
