import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from nodred import cases, choose, corners, flow, modes, moments, ngspice, reduce, validation
from nodred.descriptor import stamp, terminate
from nodred.ngspice import NgspiceError
from nodred.validation import ValidationError

TT = "tt_025C_1v80"
NAMES = ("dlclkp2_fan2_20um", "dlclkp2_fan4_60um")
RAMPS = [ramp for ramp in choose.TRAINING_RAMPS if ramp > 0]
# the modes of the terminated net and the ngspice transient at its step limit agreed within 2.1e-4%
AGREEMENT_PCT = 0.01


def off_every_training_ramp(value):
    return all(abs(value - training) > 0.01 * training for training in choose.TRAINING_RAMPS)


# ramp

# the nearest five-digit values either side of the 1% limit, since the ramp is rounded down to five digits
@pytest.mark.parametrize("training", RAMPS)
@pytest.mark.parametrize("factor", [1.0099, 0.9901])
def test_a_moment_just_inside_one_percent_is_moved_off(training, factor):
    value = validation.ramp(training * factor)
    assert value != pytest.approx(training * factor, rel=1e-3)
    assert value == pytest.approx(1.5 * training * factor, rel=1e-4) and value <= 1.5 * training * factor
    assert off_every_training_ramp(value)
    reduce.check_unseen("tree", TT, value)


@pytest.mark.parametrize("training", RAMPS)
@pytest.mark.parametrize("factor", [1.0101, 0.9899])
def test_a_moment_just_outside_one_percent_is_kept(training, factor):
    value = validation.ramp(training * factor)
    assert value == pytest.approx(training * factor, rel=1e-12)
    assert off_every_training_ramp(value)
    reduce.check_unseen("tree", TT, value)


def test_a_moment_is_rounded_down_to_five_digits():
    assert f"{validation.ramp(1.234567e-11):.4e}" == "1.2345e-11"
    assert validation.ramp(1.234567e-11) <= 1.234567e-11
    assert validation.ramp(9.99999e-12) == pytest.approx(9.9999e-12, rel=1e-12)


def test_a_moved_ramp_that_lands_near_another_training_ramp_moves_again(monkeypatch):
    monkeypatch.setattr(choose, "TRAINING_RAMPS", (0.0, 5e-12, 7.5e-12))
    value = validation.ramp(5.0495e-12)
    assert value == pytest.approx(1.5 * 1.5 * 5.0495e-12, rel=1e-4)
    assert off_every_training_ramp(value)


@pytest.mark.parametrize("moment", [0.0, -1e-12, math.nan, math.inf])
def test_a_moment_that_is_not_a_positive_time_fails(moment):
    with pytest.raises(ValidationError, match="not a positive time"):
        validation.ramp(moment)


# validation point

def proof(**first_moments):
    return {"sinks": {sink: {"first_moment": value, "t50": 2 * value} for sink, value in first_moments.items()}}


@pytest.mark.parametrize("first_moments", [{"s1": 2.345678e-12, "s2": 7.123456e-12},
                                           {"s1": 7.123456e-12, "s2": 2.345678e-12}])
def test_the_largest_moment_gives_the_ramp_and_the_smallest_the_step(first_moments):
    found = validation.point(proof(**first_moments))
    assert found == {"rise_time": pytest.approx(7.1234e-12, rel=1e-12), "step_limit": pytest.approx(2.3456e-14, rel=1e-12),
                     "stop_time": pytest.approx(7.8358e-11, rel=1e-12), "extra_load": 10e-15}
    assert found["step_limit"] <= 0.01 * 2.345678e-12
    assert found["stop_time"] >= 10 * 7.123456e-12 + found["rise_time"]


@pytest.mark.parametrize("first_moments", [{"s1": 1.1e-12, "s2": 5.02e-12}, {"s1": 5.02e-12, "s2": 1.1e-12}])
def test_the_stop_time_takes_the_moved_ramp(first_moments):
    found = validation.point(proof(**first_moments))
    assert found["rise_time"] == pytest.approx(7.53e-12, rel=1e-12)
    assert found["stop_time"] == pytest.approx(5.773e-11, rel=1e-12)


@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan, math.inf])
@pytest.mark.parametrize("where", ["s1", "s2"])
def test_a_first_moment_that_is_not_a_positive_time_fails(value, where):
    first_moments = {"s1": 2e-12, "s2": 3e-12} | {where: value}
    with pytest.raises(ValidationError, match=f"sink {where}: first moment .* is not a positive time"):
        validation.point(proof(**first_moments))


@pytest.mark.parametrize("record", [{"sinks": {}}, {"sinks": {"s1": {"t50": 1e-12}}}, {}])
def test_a_missing_first_moment_fails(record):
    with pytest.raises((ValidationError, KeyError)):
        validation.point(record)


def test_a_bad_first_moment_is_named_by_its_sink():
    with pytest.raises(ValidationError, match="s2"):
        validation.point(proof(s1=2e-12, s2=-3e-12))


def test_a_step_count_just_past_the_limit_fails(monkeypatch):
    found = validation.point(proof(s1=2.345678e-12, s2=7.123456e-12))
    count = found["stop_time"] / found["step_limit"]
    assert count != math.ceil(count)

    monkeypatch.setattr(ngspice, "MAX_STEPS", math.ceil(count))
    assert validation.point(proof(s1=2.345678e-12, s2=7.123456e-12)) == found
    monkeypatch.setattr(ngspice, "MAX_STEPS", math.ceil(count) - 1)
    with pytest.raises(ValidationError, match=f"{count:.0f} steps, over the limit of {math.ceil(count) - 1}"):
        validation.point(proof(s1=2.345678e-12, s2=7.123456e-12))


def test_moments_too_far_apart_fail_at_the_kit_limit():
    with pytest.raises(ValidationError, match=f"over the limit of {ngspice.MAX_STEPS}"):
        validation.point(proof(s1=1e-13, s2=1e-9))


# sample nets at tt

@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    """Two committed fixture nets at tt with their validation points from their own first moments."""
    corner = next(corner for corner in corners.load() if corner.name == TT)
    paths = flow.write_nets([cases.load()[name] for name in NAMES], [corner], tmp_path_factory.mktemp("nets"))
    nets, full = [], {}
    for name in NAMES:
        net, loads = flow.read_net(paths[TT, name], name)
        full[name] = stamp(net, net.ports[0], net.ports[1:], loads)
        elmore = moments.moments(full[name], 1).elmore
        settings = validation.point({"sinks": {sink: {"first_moment": value} for sink, value in elmore.items()}})
        nets.append((name, paths[TT, name], net.ports, settings))
    threshold = flow.proof_threshold(TT)
    found = validation.run(TT, corner.vdd, nets, threshold, tmp_path_factory.mktemp("run"))
    return SimpleNamespace(vdd=corner.vdd, nets=nets, full=full, threshold=threshold, found=found)


# deck

def test_the_deck_refuses_a_missing_net_file(sample, tmp_path):
    name, _, ports, settings = sample.nets[0]
    with pytest.raises(FileNotFoundError, match=f"corner {TT}, net {name}: no net file .*absent.spice"):
        validation.write_deck(tmp_path, TT, sample.vdd, [(name, tmp_path / "absent.spice", ports, settings)],
                              sample.threshold)
    assert not (tmp_path / validation.DECK_NAME).exists()


def test_the_deck_has_the_extra_load_at_every_sink_and_each_net_its_own_ramp(sample, tmp_path):
    nets = [(name, file, ports, settings | {"extra_load": (1 + index) * 7e-15})
            for index, (name, file, ports, settings) in enumerate(sample.nets)]
    text = validation.write_deck(tmp_path, TT, sample.vdd, nets, sample.threshold).read_text()
    lines = text.splitlines()

    # extra capacitors
    extras = [line.split() for line in lines if line.startswith("Cextra")]
    assert len(extras) == sum(len(ports) - 1 for _, _, ports, _ in nets)
    for name, _, ports, settings in nets:
        for sink in ports[1:]:
            assert [f"Cextra__{name}__{sink}", f"{name}__{sink}", "0", repr(settings["extra_load"])] in extras
        assert not any(ports[0] in words[1] for words in extras if words[0].startswith(f"Cextra__{name}__"))

    # ramp, step and stop of each net
    for name, _, ports, settings in nets:
        rise = repr(settings["rise_time"])
        assert f"V{name} {name}__{ports[0]} 0 dc 0 pulse(0 {sample.vdd!r} {{delay__{name}}} {rise} {rise} 1 2)" in lines
        block = text.split(f"alterparam delay__{name} = 0\n")[1].split(f"alterparam delay__{name} = 1\n")[0]
        step, stop = repr(settings["step_limit"]), repr(settings["stop_time"])
        assert re.findall(r"(?m)^tran .*$", block) == [f"tran {step} {stop} 0 {step}"]
        assert [float(word) for word in (rise, step, stop)] == [settings[key] for key in
                                                                 ("rise_time", "step_limit", "stop_time")]


# ngspice against the modes of the full net

def second_delays(sample, name, extra=validation.EXTRA_LOAD, rise_factor=1.0, threshold_factor=1.0):
    full, settings = sample.full[name], next(net[3] for net in sample.nets if net[0] == name)
    thresholds = choose.thresholds(TT)
    model = modes.modes(terminate(full, {sink: extra for sink in full.sinks}))
    return modes.t50(model, rise_factor * settings["rise_time"], input_threshold=thresholds.driver,
                     output_threshold=threshold_factor * thresholds.sink)


def worst_error_pct(sample, name, **changes):
    delays = second_delays(sample, name, **changes)
    found = sample.found[name]["sinks"]
    return max(abs(found[sink]["t50"] - delay) / delay * 100 for sink, delay in delays.items())


@pytest.mark.parametrize("name", NAMES)
def test_ngspice_delays_at_the_validation_point_match_the_modes(sample, name):
    record = sample.found[name]
    settings = next(net[3] for net in sample.nets if net[0] == name)
    assert {key: record[key] for key in settings} == settings
    assert sorted(record["sinks"]) == sorted(sample.full[name].sinks)
    assert worst_error_pct(sample, name) <= AGREEMENT_PCT


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("changes", [{"extra": 0.0}, {"rise_factor": 2.0}, {"threshold_factor": 0.5}])
def test_the_comparison_catches_a_left_out_load_a_doubled_ramp_or_a_halved_threshold(sample, name, changes):
    assert worst_error_pct(sample, name, **changes) > 50 * AGREEMENT_PCT


# the log

def replay(monkeypatch, sample, edit):
    """validation.run with the log of the real run edited, in place of a second ngspice session."""
    text = edit(Path(sample.found[NAMES[0]]["log"]).read_text())

    def run_ngspice(deck, corner, figures):
        log = deck.parent / ngspice.LOG_NAME
        log.write_text(text)
        return log

    monkeypatch.setattr(ngspice, "run_ngspice", run_ngspice)


def with_line(value, count=1):
    def edit(text):
        line = re.compile(r"(?m)^t50__dlclkp2_fan4_60um__s3_gate = \S+\n")
        assert len(line.findall(text)) == 1
        return line.sub(f"t50__dlclkp2_fan4_60um__s3_gate = {value}\n" * count if value is not None else "", text)
    return edit


@pytest.mark.parametrize("edit, reason", [
    (with_line(None), "no line 't50__dlclkp2_fan4_60um__s3_gate = ...'"),
    (with_line("1.376416e-12x"), "'1.376416e-12x' is not a finite number"),
    (with_line("nan"), "'nan' is not a finite number"),
    (with_line("1.376416e-12 s"), "no line"),
    (with_line("1.376416e-12", count=2), "'t50__dlclkp2_fan4_60um__s3_gate' printed 2 times"),
])
def test_a_garbled_or_missing_delay_line_fails_naming_net_and_sink(monkeypatch, sample, tmp_path, edit, reason):
    replay(monkeypatch, sample, edit)
    with pytest.raises(NgspiceError, match=f"corner {TT}, net dlclkp2_fan4_60um, sink s3_GATE, t50: {re.escape(reason)}"):
        validation.run(TT, sample.vdd, sample.nets, sample.threshold, tmp_path)


@pytest.mark.parametrize("value", ["0.000000000000e+00", "-1.376416000000e-12"])
def test_a_delay_that_is_not_positive_fails(monkeypatch, sample, tmp_path, value):
    replay(monkeypatch, sample, with_line(value))
    with pytest.raises(ValidationError, match=f"corner {TT}, net dlclkp2_fan4_60um, sink s3_GATE: delay .* not positive"):
        validation.run(TT, sample.vdd, sample.nets, sample.threshold, tmp_path)


def test_a_run_without_ngspice_fails(monkeypatch, sample, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(NgspiceError, match="ngspice is not on PATH"):
        validation.run(TT, sample.vdd, sample.nets, sample.threshold, tmp_path / "run")
