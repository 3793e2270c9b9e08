import math

from nodred import choose, modes, passivity, reduced
from nodred.descriptor import stamp, terminate
from nodred.moments import worst_sink
from nodred.prima import prima

STEP_BOUND_PCT = 1.0
UNSEEN_RTOL = choose.UNSEEN_RTOL


class ReductionError(RuntimeError):
    pass


def playback_form(net):
    """The net with its driver pin as voltage input and every sink a current input with no termination."""
    return stamp(net, net.ports[0], net.ports[1:], {sink: 0.0 for sink in net.ports[1:]})


def check_unseen(name, corner, ramp):
    if not (isinstance(ramp, (int, float)) and math.isfinite(ramp) and ramp > 0):
        raise ReductionError(f"corner {corner}, net {name}: validation ramp {ramp!r} s is not a positive time")
    training = choose.near_training(ramp, choose.TRAINING_RAMPS)
    if training is not None:
        raise ReductionError(f"corner {corner}, net {name}: validation ramp {ramp:.6g} s is within "
                             f"{UNSEEN_RTOL:.0%} of the training ramp {training:.6g} s")


def delays(model, loads, point, thresholds):
    """Sink delays of a model from its poles and residues, at a point's ramp and extra load."""
    extra = point.get("extra_load", 0.0)
    return modes.t50(modes.modes(terminate(model, {sink: value + extra for sink, value in loads.items()})),
                     point["rise_time"], input_threshold=thresholds.driver, output_threshold=thresholds.sink)


def relative_errors(name, found, wanted, reference):
    """Error in percent of each sink delay against the wanted delay of that sink."""
    errors = {}
    for sink, delay in found.items():
        if sink not in wanted:
            raise ReductionError(f"{name}: {reference} has no sink {sink}")
        if not (math.isfinite(delay) and math.isfinite(wanted[sink]) and wanted[sink] > 0):
            raise ReductionError(f"{name}: sink {sink} delay {delay!r} s against {reference} {wanted[sink]!r} s")
        errors[sink] = abs(delay - wanted[sink]) / wanted[sink] * 100
    return errors


def step_errors(model, loads, proof, thresholds):
    """Error in percent of the model's sink delays against the ngspice transient of the full net."""
    measured = {sink: figures["t50"] for sink, figures in proof["sinks"].items()}
    return relative_errors(model.name, delays(model, loads, proof, thresholds), measured, "the ngspice proof")


def check_unseen_load(name, corner, extra):
    if not (isinstance(extra, (int, float)) and math.isfinite(extra) and extra >= 0):
        raise ReductionError(f"corner {corner}, net {name}: validation load {extra!r} F is not a capacitance")
    training = choose.near_training(extra, choose.TRAINING_LOADS)
    if training is not None:
        raise ReductionError(f"corner {corner}, net {name}: validation load {extra:.6g} F is the training "
                             f"load {training:.6g} F")


def build(name, corner, net, orders=choose.ORDERS):
    """The PRIMA model of every role of one net at one corner, ([(role, reduction)], [(role, reduction, other)]).

    A role whose order an earlier role already has is left out, since a subcircuit is named by its order, and
    is returned second with the role that has the order.
    """
    form = playback_form(net)
    roles, order = choose.models(name, corner, orders)
    built, left = [], []
    for role, expansions in roles:
        reduction = prima(form, expansions)
        if role == "chosen" and reduction.order != order:
            raise ReductionError(f"corner {corner}, net {name}: the recorded order is {order} and PRIMA gives "
                                 f"{reduction.order}; run nodred choose {name}")
        same = next((other for other, found in built if found.order == reduction.order), None)
        if same is None:
            built.append((role, reduction))
        else:
            left.append((role, reduction, same))
    return built, left


def reduce_net(name, corner, net, loads, proof, validation, out, orders=choose.ORDERS, skipped=None, full=None,
               models=None):
    """Every played-back model of one net at one corner, written, checked and proved.

    The validation point is unseen by the choice, and the release 1 proof's near step is reported beside it.
    A model whose order an earlier role already has is not written, since a subcircuit is named by its order,
    and is told in skipped, without which it fails the net. full gives the full net's own delays at the validation
    point, and models the result of build, where the caller has them.
    """
    if "rise_time" not in validation or "rise_time" not in proof:
        raise ReductionError(f"corner {corner}, net {name}: the validation point and the proof each need a rise_time")
    check_unseen(name, corner, validation["rise_time"])
    check_unseen_load(name, corner, validation.get("extra_load", 0.0))
    thresholds = choose.thresholds(corner)
    playback = playback_form(net)
    if full is None:
        full = delays(playback, loads, validation, thresholds)
    built, left = build(name, corner, net, orders) if models is None else models
    for role, reduction, same in left:
        if skipped is None:
            raise ReductionError(f"corner {corner}, net {name}: the {role} model has the order "
                                 f"{reduction.order} of the {same} model, and no list takes the skip")
        points = ", ".join(f"{item.point:.4g}/s x{item.blocks}" for item in reduction.expansions)
        skipped.append(f"{role} (q{reduction.order} at {points}) has the order of the {same} model and is not played back")
    found = {}
    for role, reduction in built:
        path = reduced.write(reduction, name, corner, out / "reduced" / corner / f"{name}_q{reduction.order}.json")
        verdict = passivity.check(reduction.model)
        try:
            errors = step_errors(reduction.model, loads, validation, thresholds)
            near = step_errors(reduction.model, loads, proof, thresholds)
            poles = relative_errors(reduction.model.name, delays(reduction.model, loads, validation, thresholds), full,
                                    "the full net's poles")
        except ReductionError as error:
            raise ReductionError(f"corner {corner}: {error}") from None
        worst = worst_sink(errors)
        found[role] = {
            "order": reduction.order,
            "points": [expansion.point for expansion in reduction.expansions],
            "blocks": [expansion.blocks for expansion in reduction.expansions],
            "deflations": [list(item) for item in reduction.deflations],
            "smallest_kept_ratio": reduction.smallest_kept,
            "file": str(path),
            "passive": verdict.passive,
            "passivity": {"asymmetry": verdict.asymmetry, "g_smallest": verdict.g_smallest,
                          "e_smallest": verdict.e_smallest, "driver": verdict.driver,
                          "hermitian_smallest": verdict.hermitian_smallest,
                          "frequency": verdict.frequency, "failures": verdict.failures},
            "step_error_pct": errors,
            "worst_sink": worst,
            "pole_error_pct": poles,
            "near_step_error_pct": near,
            "near_worst_sink": worst_sink(near),
            "misses": ([f"linear step error {errors[worst]:.4g}% at {worst} (bound {STEP_BOUND_PCT:g}%)"]
                       if not errors[worst] <= STEP_BOUND_PCT else [])
                      + [f"passivity: {failure}" for failure in verdict.failures],
        }
    return found
