import math
import tomllib
from dataclasses import replace
from types import SimpleNamespace

import pytest
import scipy.sparse as sp
from scipy.optimize import brentq

from nodred import cases, choose, corners, flow, modes, reduce, validation
from nodred.choose import OrderError, Thresholds
from nodred.descriptor import terminate
from nodred.cases import ROOT
from nodred.liberty import LibertyError
from nodred.netlist import read
from nodred.prima import Expansion, prima

TT = "tt_025C_1v80"
SAMPLE = [case.name for case in cases.sample()]
CORNERS = [corner.name for corner in corners.load()]


def write_net(tmp_path, name, ports, elements):
    path = tmp_path / f"{name}.spice"
    path.write_text(f"* {name}\n.subckt {name} {' '.join(ports)}\n" + "\n".join(elements) + f"\n.ends {name}\n")
    return read(path)[name]


def one_pole(tmp_path, resistance=1000.0, capacitance=30e-15):
    return write_net(tmp_path, "rc", ["drv", "snk"], [f"R1 drv snk {resistance!r}", f"C1 snk 0 {capacitance!r}"])


def tree(tmp_path):
    return write_net(tmp_path, "tree", ["drv", "s1", "s2", "s3"],
                     ["R1 drv n1 100", "R2 n1 s1 200", "R3 n1 n2 150", "R4 n2 s2 300", "R5 n2 s3 250",
                      "C1 n1 0 5f", "C2 n2 0 4f", "C3 s1 0 3f", "C4 s2 0 2f", "C5 s3 0 6f"])


@pytest.fixture(scope="module")
def sample_nets(tmp_path_factory):
    out = tmp_path_factory.mktemp("nets")
    return flow.write_nets(cases.sample(), corners.load(), out)


@pytest.fixture(scope="module")
def short_net(sample_nets):
    net, loads = flow.read_net(sample_nets[TT, "dlclkp2_fan2_20um"], "dlclkp2_fan2_20um")
    playback = reduce.playback_form(net)
    thresholds = choose.thresholds(TT)
    return playback, loads, thresholds, choose.reference(playback, loads, thresholds)


# candidates and thresholds

def test_candidates_in_order():
    tau = 40e-12
    found = choose.candidates(tau)
    assert len(found) == 2 * choose.MOST_BLOCKS == 12
    for index, blocks in enumerate(range(1, 7)):
        assert found[2 * index] == (Expansion(0.0, blocks),)
        assert found[2 * index + 1] == (Expansion(0.0, blocks), Expansion(1 / tau, blocks))
    assert found[1][1].point == 2.5e10


@pytest.mark.parametrize("tau", [0.0, -40e-12, math.nan, math.inf])
def test_a_garbled_time_constant_gives_no_model(tmp_path, tau):
    playback = reduce.playback_form(one_pole(tmp_path))
    with pytest.raises((ZeroDivisionError, ValueError)):
        for expansions in choose.candidates(tau):
            prima(playback, expansions)


def test_thresholds_from_the_kit_liberty_header():
    assert choose.thresholds(TT) == Thresholds(driver=0.5, sink=0.5, lower=0.2, upper=0.8)


def test_thresholds_of_an_unknown_corner_fail():
    with pytest.raises(LibertyError, match="nokit"):
        choose.thresholds("nokit")


# choice and its tie rules

def one(blocks):
    return (Expansion(0.0, blocks),)


def two(blocks):
    return (Expansion(0.0, blocks), Expansion(1e10, blocks))


def designed(monkeypatch, table, reverse=False):
    """Candidates, orders and training errors as given, the list possibly reversed."""
    listed = list(table)[::-1] if reverse else list(table)
    seen = {}

    def candidates(tau):
        seen["tau"] = tau
        return listed

    monkeypatch.setattr(choose, "candidates", candidates)
    monkeypatch.setattr(choose, "prima", lambda descriptor, expansions:
                        SimpleNamespace(model=expansions, order=table[expansions][0]))
    monkeypatch.setattr(choose, "training_error", lambda model, loads, thresholds, full:
                        (table[model][1], f"designed {model[0].blocks}x{len(model)}"))
    return seen


def run_choice(tmp_path, loads=2e-15):
    playback = reduce.playback_form(one_pole(tmp_path))
    return choose.choose(playback, {"snk": loads}, choose.thresholds(TT))


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("table, winner", [
    ({one(3): (9, 0.01), two(1): (6, 0.05)}, two(1)),
    ({one(2): (6, 0.09), two(1): (6, 0.001)}, one(2)),
    ({one(2): (6, 0.08), one(3): (6, 0.001)}, one(2)),
    ({one(1): (3, 0.2), one(2): (6, 0.05)}, one(2)),
    ({two(1): (6, 0.0), one(1): (3, choose.TARGET_PCT), two(2): (12, 0.0)}, one(1)),
])
def test_choice_takes_least_order_then_fewer_points_then_fewer_blocks(monkeypatch, tmp_path, table, winner, reverse):
    designed(monkeypatch, table, reverse)
    choice = run_choice(tmp_path)
    assert choice.expansions == winner
    assert (choice.order, choice.error_pct) == table[winner]
    assert choice.where == f"designed {winner[0].blocks}x{len(winner)}"


def test_choice_takes_the_time_constant_of_the_terminated_net(monkeypatch, tmp_path):
    seen = designed(monkeypatch, {one(1): (1, 0.0)})
    run_choice(tmp_path, loads=2e-15)
    assert seen["tau"] == pytest.approx(1000.0 * 32e-15, rel=1e-12)


@pytest.mark.parametrize("factor, taken", [(1 + 1e-9, False), (1.0, True), (1 - 1e-9, True)])
def test_training_error_at_the_target(monkeypatch, tmp_path, factor, taken):
    designed(monkeypatch, {one(1): (1, choose.TARGET_PCT * factor), one(2): (2, 0.0)})
    assert run_choice(tmp_path).expansions == (one(1) if taken else one(2))


@pytest.mark.parametrize("reverse", [False, True])
def test_no_candidate_within_target_names_the_net_and_the_least_error(monkeypatch, tmp_path, reverse):
    designed(monkeypatch, {one(1): (1, 0.5), one(2): (2, 0.3125), two(1): (2, 0.7)}, reverse)
    with pytest.raises(OrderError, match=r"rc: no candidate within 0.1% .* least 0.3125% at q = 2 \(designed 2x1\)"):
        run_choice(tmp_path)


# training error

def test_training_error_of_the_full_net_is_zero(short_net):
    playback, loads, thresholds, full = short_net
    assert choose.training_error(playback, loads, thresholds, full)[0] == 0.0
    whole = prima(playback, one(4))
    assert whole.order == len(playback.states)
    assert choose.training_error(whole.model, loads, thresholds, full)[0] < 1e-6


def altered(model, matrix, row, column, factor):
    values = getattr(model, matrix).toarray()
    values[row, column] *= factor
    if matrix != "B" and row != column:
        values[column, row] *= factor
    return replace(model, **{matrix: sp.csc_matrix(values)})


@pytest.mark.parametrize("matrix, row, column, factor", [
    ("G", 1, 2, -1.0), ("E", 0, 1, -1.0), ("E", 0, 0, 1.05), ("B", 0, 0, 2.0),
])
def test_training_error_of_a_wrong_entry_is_large(short_net, matrix, row, column, factor):
    playback, loads, thresholds, full = short_net
    model = prima(playback, one(4)).model
    error, where = choose.training_error(altered(model, matrix, row, column, factor), loads, thresholds, full)
    assert error > 10 * choose.TARGET_PCT and where


def test_training_error_of_a_driver_column_of_wrong_sign_fails(short_net):
    playback, loads, thresholds, full = short_net
    model = altered(prima(playback, one(4)).model, "B", 0, 0, -1.0)
    with pytest.raises((OrderError, ValueError), match=model.name):
        choose.training_error(model, loads, thresholds, full)


def spoiled(full, item, value):
    copy = {key: {sink: list(figures) for sink, figures in sinks.items()} for key, sinks in full.items()}
    copy[50e-12, 20e-15]["s2_CLK"][item] = value
    return copy


@pytest.mark.parametrize("item", [0, 1])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_a_non_finite_reference_figure_fails(short_net, item, value):
    playback, loads, thresholds, full = short_net
    with pytest.raises(OrderError, match=f"{playback.name}: {('delay', 'slew')[item]} at s2_CLK"):
        choose.training_error(playback, loads, thresholds, spoiled(full, item, value))


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_a_reference_figure_that_is_not_positive_fails(short_net, value):
    playback, loads, thresholds, full = short_net
    with pytest.raises(OrderError, match="s2_CLK"):
        choose.training_error(playback, loads, thresholds, spoiled(full, 0, value))


def test_a_reference_without_a_sink_fails(short_net):
    playback, loads, thresholds, full = short_net
    cut = {key: {sink: figures for sink, figures in sinks.items() if sink != "s2_CLK"} for key, sinks in full.items()}
    with pytest.raises((OrderError, KeyError), match="s2_CLK"):
        choose.training_error(playback, loads, thresholds, cut)


def ramp_response(tau, rise_time, time):
    if rise_time == 0:
        return -math.expm1(-time / tau)
    if time <= rise_time:
        return (time - tau * -math.expm1(-time / tau)) / rise_time
    return 1 - tau / rise_time * math.exp(-time / tau) * math.expm1(rise_time / tau)


@pytest.mark.parametrize("thresholds", [Thresholds(0.5, 0.5, 0.2, 0.8), Thresholds(0.3, 0.6, 0.1, 0.9)])
def test_reference_of_one_pole_against_the_closed_form(tmp_path, thresholds):
    resistance, capacitance, load = 1000.0, 30e-15, 2e-15
    full = choose.reference(reduce.playback_form(one_pole(tmp_path, resistance, capacitance)),
                            {"snk": load}, thresholds)
    assert sorted(full) == sorted((ramp, extra) for ramp in choose.TRAINING_RAMPS for extra in choose.TRAINING_LOADS)

    for (ramp, extra), sinks in full.items():
        tau = resistance * (capacitance + load + extra)

        def crossing(level):
            return brentq(lambda time: ramp_response(tau, ramp, time) - level, 0.0, ramp + 40 * tau,
                          xtol=1e-24, rtol=1e-14)

        delay, slew = sinks["snk"]
        assert delay == pytest.approx(crossing(thresholds.sink) - thresholds.driver * ramp, rel=1e-9)
        assert slew == pytest.approx(crossing(thresholds.upper) - crossing(thresholds.lower), rel=1e-9)


# recorded orders

ROW = '[[model]]\nnet = "tree"\ncorner = "tt_025C_1v80"\npoints = [0.0]\nblocks = [2]\norder = 6\n'


def test_the_committed_orders_parse():
    found = choose.recorded()
    assert {(net, corner) for net in SAMPLE for corner in CORNERS} <= set(found)
    for (net, corner), entry in found.items():
        expansions, order = choose.lookup(net, corner)
        assert expansions == choose.expansions(entry) and order == entry["order"] > 0
        assert all(point >= 0 and blocks >= 1 for point, blocks in zip(entry["points"], entry["blocks"]))


def test_a_garbled_multipoint_row_fails_naming_its_table(tmp_path):
    path = tmp_path / "orders.toml"
    path.write_text(ROW + ROW.replace("[[model]]", "[[multipoint]]").replace("blocks = [2]", "blocks = [0]"))
    assert choose.recorded(path)[("tree", TT)]["order"] == 6
    with pytest.raises(OrderError, match=r"\[\[multipoint\]\] 1 needs"):
        choose.recorded(path, "multipoint")
    with pytest.raises(OrderError, match=r"\[\[multipoint\]\] 1 needs"):
        choose.models("tree", TT, path)


@pytest.mark.parametrize("points, blocks", [("[0.0]", "[2]"), ("[0.0, 0.0]", "[1, 1]")], ids=["one", "repeated"])
def test_a_multipoint_row_of_fewer_than_two_different_points_fails(tmp_path, points, blocks):
    path = tmp_path / "orders.toml"
    path.write_text(ROW + ROW.replace("[[model]]", "[[multipoint]]").replace("points = [0.0]", f"points = {points}")
                    .replace("blocks = [2]", f"blocks = {blocks}"))
    with pytest.raises(OrderError, match=r"\[\[multipoint\]\] 1 needs two or more different expansion points"):
        choose.recorded(path, "multipoint")


def test_a_count_of_points_that_no_candidate_has_fails(tmp_path):
    with pytest.raises(OrderError, match="tree: no candidate has 3 expansion points"):
        choose.choose(reduce.playback_form(tree(tmp_path)), LOADS, choose.thresholds(TT), points=3)


def test_the_committed_orders_are_the_generator_text():
    text = choose.ORDERS.read_text()
    assert "Written by nodred choose" in text.splitlines()[1]
    assert choose.text(list(choose.recorded().values()), list(choose.recorded(table="multipoint").values())) == text


@pytest.mark.parametrize("text, message", [
    ("[[model]\nnet = 1\n", "Expected"),
    (ROW.replace("points = [0.0]\n", ""), r"\[\[model\]\] 1 needs"),
    (ROW.replace("blocks = [2]", "blocks = [2, 2]"), r"\[\[model\]\] 1 needs"),
    (ROW.replace("points = [0.0]", "points = []").replace("blocks = [2]", "blocks = []"), r"\[\[model\]\] 1 needs"),
    (ROW.replace("order = 6\n", ""), r"\[\[model\]\] 1 needs"),
    (ROW + "\n" + ROW.replace("points = [0.0]", "points = [1.0]"), r"\[\[model\]\] 2 repeats tree at tt_025C_1v80"),
])
def test_a_garbled_orders_file_fails_naming_it(tmp_path, text, message):
    path = tmp_path / "orders.toml"
    path.write_text(text)
    with pytest.raises(OrderError, match=f"{path}: .*{message}"):
        choose.recorded(path)
    with pytest.raises(OrderError, match=str(path)):
        choose.lookup("tree", TT, path)


def test_a_missing_orders_file_fails_naming_it(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(OrderError, match=str(path)):
        choose.recorded(path)


def test_lookup_of_an_unknown_net_names_it(tmp_path):
    path = tmp_path / "orders.toml"
    path.write_text(ROW)
    assert choose.lookup("tree", TT, path) == ((Expansion(0.0, 2),), 6)
    with pytest.raises(OrderError, match=f"{path}: no recorded order for branch at {TT}"):
        choose.lookup("branch", TT, path)
    with pytest.raises(OrderError, match="no recorded order for tree at nokit"):
        choose.lookup("tree", "nokit", path)


@pytest.mark.parametrize("text", [
    ROW.replace("points = [0.0]", 'points = ["fast"]'),
    ROW.replace("points = [0.0]", "points = [-1.0]"),
    ROW.replace("blocks = [2]", "blocks = [0]"),
    ROW.replace("order = 6", "order = true"),
    ROW.replace("blocks = [2]", "blocks = [true]"),
    "model = 3\n",
])
def test_a_garbled_value_fails_naming_the_file(tmp_path, text):
    path = tmp_path / "orders.toml"
    path.write_text(text)
    with pytest.raises(OrderError, match=str(path)):
        choose.lookup("tree", TT, path)


# regeneration

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", SAMPLE)
def test_the_committed_order_is_what_choose_gives_now(sample_nets, name, corner):
    net, loads = flow.read_net(sample_nets[corner, name], name)
    choice = choose.choose(reduce.playback_form(net), loads, choose.thresholds(corner))
    entry = choose.recorded()[name, corner]
    assert choice.order == entry["order"]
    assert [expansion.blocks for expansion in choice.expansions] == entry["blocks"]
    assert [expansion.point for expansion in choice.expansions] == pytest.approx(entry["points"], rel=1e-9)
    assert choice.error_pct <= choose.TARGET_PCT


MARKED = [case.name for case in cases.nets() if case.multipoint]


def test_the_sample_holds_a_net_marked_multipoint_with_a_row_at_every_corner():
    assert MARKED and set(MARKED) <= set(SAMPLE)
    assert set(choose.recorded(table="multipoint")) == {(name, corner) for name in MARKED for corner in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", MARKED)
def test_the_committed_multipoint_model_is_what_choose_gives_now(sample_nets, name, corner):
    net, loads = flow.read_net(sample_nets[corner, name], name)
    choice = choose.choose(reduce.playback_form(net), loads, choose.thresholds(corner), points=2)
    entry = choose.recorded(table="multipoint")[name, corner]
    assert len(choice.expansions) == 2 and choice.order == entry["order"]
    assert [expansion.blocks for expansion in choice.expansions] == entry["blocks"]
    assert [expansion.point for expansion in choice.expansions] == pytest.approx(entry["points"], rel=1e-9)
    assert choice.error_pct <= choose.TARGET_PCT
    roles, _ = choose.models(name, corner)
    assert ("multipoint", choose.expansions(entry)) in roles


# unseen validation point

@pytest.mark.parametrize("training", [ramp for ramp in choose.TRAINING_RAMPS if ramp > 0])
@pytest.mark.parametrize("side", [-1, 1])
def test_a_validation_ramp_near_a_training_ramp_fails(training, side):
    inside = training * (1 + side * reduce.UNSEEN_RTOL * (1 - 1e-9))
    outside = training * (1 + side * reduce.UNSEEN_RTOL * (1 + 1e-9))
    with pytest.raises(reduce.ReductionError, match=f"corner {TT}, net tree: validation ramp"):
        reduce.check_unseen("tree", TT, inside)
    reduce.check_unseen("tree", TT, outside)


def test_the_ideal_step_of_the_training_set_refuses_only_itself():
    assert choose.TRAINING_RAMPS[0] == 0.0
    for ramp in (0.0, -0.0):
        with pytest.raises(reduce.ReductionError, match=f"corner {TT}, net tree: validation ramp"):
            reduce.check_unseen("tree", TT, ramp)
    for ramp in (5e-324, 1e-18):
        reduce.check_unseen("tree", TT, ramp)


@pytest.mark.parametrize("ramp", [math.nan, math.inf, -50e-12])
def test_a_garbled_validation_ramp_fails(ramp):
    with pytest.raises(reduce.ReductionError, match="tree"):
        reduce.check_unseen("tree", TT, ramp)


@pytest.mark.parametrize("side", [-1, 1])
def test_a_validation_load_just_inside_one_percent_of_a_training_load_fails(side):
    training = 20e-15
    with pytest.raises(reduce.ReductionError, match=f"corner {TT}, net tree: validation load .* training load 2e-14 F"):
        reduce.check_unseen_load("tree", TT, training * (1 + side * reduce.UNSEEN_RTOL * (1 - 1e-9)))


@pytest.mark.parametrize("side", [-1, 1])
def test_a_validation_load_just_outside_one_percent_of_a_training_load_passes(side):
    reduce.check_unseen_load("tree", TT, 20e-15 * (1 + side * reduce.UNSEEN_RTOL * (1 + 1e-9)))


def test_the_training_load_of_zero_refuses_only_itself():
    assert choose.TRAINING_LOADS == (0.0, 20e-15)
    with pytest.raises(reduce.ReductionError, match=f"corner {TT}, net tree: validation load 0 F is the training load 0 F"):
        reduce.check_unseen_load("tree", TT, 0.0)
    for extra in (1e-21, 10e-15):
        reduce.check_unseen_load("tree", TT, extra)


@pytest.mark.parametrize("extra", [math.nan, math.inf, -1e-15])
def test_a_garbled_validation_load_fails(extra):
    with pytest.raises(reduce.ReductionError, match=f"corner {TT}, net tree: validation load .* not a capacitance"):
        reduce.check_unseen_load("tree", TT, extra)


# step proof at the validation point, and the near step beside it

VALIDATION_RISE = 20e-12
NEAR_RISE = 0.05e-12
LOADS = {"s1": 1.5e-15, "s2": 1.5e-15, "s3": 1.5e-15}
EXACT = {"s1": 0.0, "s2": 0.0, "s3": 0.0}


@pytest.fixture
def proved(tmp_path):
    """A three-sink net, its recorded order, and records whose sink delays miss the chosen model by given errors."""
    net = tree(tmp_path)
    playback = reduce.playback_form(net)
    reduction = prima(playback, one(1))
    orders = tmp_path / "orders.toml"
    orders.write_text(choose.text([choose.row("tree", TT, choose.Choice(one(1), reduction.order, 0.0, "designed"))]))
    thresholds = choose.thresholds(TT)

    def delays(rise, extra):
        loaded = terminate(reduction.model, {sink: value + extra for sink, value in LOADS.items()})
        return modes.t50(modes.modes(loaded), rise, input_threshold=thresholds.driver, output_threshold=thresholds.sink)

    at_validation, at_near = delays(VALIDATION_RISE, validation.EXTRA_LOAD), delays(NEAR_RISE, 0.0)

    def sinks(errors, wanted):
        return {sink: {"t50": wanted[sink] / (1 + errors[sink] / 100)} for sink in errors}

    def proof(errors):
        return {"rise_time": NEAR_RISE, "sinks": sinks(errors, at_near)}

    def checked(errors):
        return {"rise_time": VALIDATION_RISE, "extra_load": validation.EXTRA_LOAD, "sinks": sinks(errors, at_validation)}

    def run(errors, near=EXACT):
        return reduce.reduce_net("tree", TT, net, LOADS, proof(near), checked(errors), tmp_path / "out", orders)

    return SimpleNamespace(net=net, reduction=reduction, thresholds=thresholds, orders=orders, proof=proof,
                           checked=checked, run=run)


@pytest.mark.parametrize("errors, worst", [
    ({"s1": 3.0, "s2": 0.5, "s3": 0.25}, "s1"),
    ({"s1": 0.25, "s2": 0.5, "s3": 3.0}, "s3"),
])
def test_step_proof_names_the_worst_sink(proved, errors, worst):
    near = {sink: errors[other] for sink, other in zip(("s1", "s2", "s3"), ("s3", "s2", "s1"))}
    record = proved.run(errors, near)
    chosen = record["chosen"]
    assert chosen["order"] == proved.reduction.order and chosen["points"] == [0.0] and chosen["blocks"] == [1]
    assert chosen["step_error_pct"] == pytest.approx(errors, rel=1e-9)
    assert chosen["worst_sink"] == worst
    assert chosen["misses"] == [f"linear step error 3% at {worst} (bound 1%)"]
    assert record["stress"]["worst_sink"] == worst and record["stress"]["blocks"] == [6]


@pytest.mark.parametrize("factor, missed", [(1 + 1e-9, True), (1 - 1e-9, False)])
def test_step_bound_just_past_and_just_inside(proved, factor, missed):
    chosen = proved.run({"s1": 0.5, "s2": reduce.STEP_BOUND_PCT * factor, "s3": 0.25})["chosen"]
    assert chosen["worst_sink"] == "s2"
    assert any("linear step error" in miss for miss in chosen["misses"]) == missed


@pytest.mark.parametrize("near, worst", [
    ({"s1": 50.0, "s2": 5.0, "s3": 20.0}, "s1"),
    ({"s1": 20.0, "s2": 5.0, "s3": 50.0}, "s3"),
])
def test_the_near_step_is_reported_and_never_gates(proved, near, worst):
    errors = {"s1": 0.25, "s2": 0.5, "s3": 0.75}
    record = proved.run(errors, near)
    chosen = record["chosen"]
    assert chosen["near_step_error_pct"] == pytest.approx(near, rel=1e-9)
    assert chosen["near_worst_sink"] == worst
    assert chosen["step_error_pct"] == pytest.approx(errors, rel=1e-9) and chosen["worst_sink"] == "s3"
    assert chosen["misses"] == []
    assert record["stress"]["near_worst_sink"] == worst and record["stress"]["misses"] == []


def test_each_model_is_also_held_against_the_full_net_s_own_poles(proved):
    # the records put ngspice 0.5% off the chosen model's delays, and the stress model, exact on this small tree,
    # takes the transient's whole error as its step error while it sits on the full net's poles
    record = proved.run({"s1": 0.5, "s2": 0.5, "s3": 0.5})
    point = proved.checked({"s1": 0.5, "s2": 0.5, "s3": 0.5})
    full = reduce.delays(reduce.playback_form(proved.net), LOADS, point, proved.thresholds)
    own = reduce.delays(proved.reduction.model, LOADS, point, proved.thresholds)
    chosen, stress = record["chosen"], record["stress"]
    assert chosen["pole_error_pct"] == pytest.approx({sink: abs(own[sink] - full[sink]) / full[sink] * 100 for sink in full},
                                                     rel=1e-9)
    transient = reduce.step_errors(reduce.playback_form(proved.net), LOADS, point, proved.thresholds)
    assert stress["step_error_pct"] == pytest.approx(transient, rel=1e-6)
    assert max(stress["pole_error_pct"].values()) < 1e-9 < 1e-3 < max(chosen["pole_error_pct"].values())


def test_the_full_net_against_a_transient_gives_the_transient_s_own_error(proved):
    point = proved.checked(EXACT)
    full = reduce.delays(reduce.playback_form(proved.net), LOADS, point, proved.thresholds)
    point["sinks"] = {sink: {"t50": delay * 1.002} for sink, delay in full.items()}
    errors = reduce.step_errors(reduce.playback_form(proved.net), LOADS, point, proved.thresholds)
    assert errors == pytest.approx({sink: 0.2 / 1.002 for sink in full}, rel=1e-9)


def test_the_validation_extra_load_is_applied(proved):
    record = proved.checked({"s1": 0.5, "s2": 0.25, "s3": 0.125})
    errors = reduce.step_errors(proved.reduction.model, LOADS, record, proved.thresholds)
    assert errors == pytest.approx({"s1": 0.5, "s2": 0.25, "s3": 0.125}, rel=1e-9)
    del record["extra_load"]
    errors = reduce.step_errors(proved.reduction.model, LOADS, record, proved.thresholds)
    assert min(errors.values()) > 10 * reduce.STEP_BOUND_PCT


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -1e-12])
@pytest.mark.parametrize("record", ["proof", "checked"])
def test_a_proof_with_a_bad_t50_fails(proved, value, record):
    found = getattr(proved, record)(EXACT)
    found["sinks"]["s2"]["t50"] = value
    with pytest.raises(reduce.ReductionError, match="tree_q4: sink s2 delay"):
        reduce.step_errors(proved.reduction.model, LOADS, found, proved.thresholds)


@pytest.mark.parametrize("value", [math.nan, 0.0])
@pytest.mark.parametrize("record", ["proof", "checked"])
def test_a_bad_t50_in_either_record_fails_the_net(proved, tmp_path, value, record):
    proof, checked = proved.proof(EXACT), proved.checked(EXACT)
    {"proof": proof, "checked": checked}[record]["sinks"]["s2"]["t50"] = value
    with pytest.raises(reduce.ReductionError, match=f"corner {TT}: tree_q4: sink s2 delay"):
        reduce.reduce_net("tree", TT, proved.net, LOADS, proof, checked, tmp_path / "out", proved.orders)


@pytest.mark.parametrize("record", ["proof", "checked"])
def test_a_proof_without_a_sink_fails(proved, record):
    found = getattr(proved, record)({"s1": 0.0, "s3": 0.0})
    with pytest.raises(reduce.ReductionError, match="tree.*s2"):
        reduce.step_errors(proved.reduction.model, LOADS, found, proved.thresholds)


@pytest.mark.parametrize("change, message", [
    ({"rise_time": 50e-12}, ".* training ramp 5e-11 s"),
    ({"rise_time": 0.0}, "ramp 0.0 s is not a positive time"),
    ({"extra_load": 20e-15}, ".* training load 2e-14 F"),
    ({"extra_load": None}, ".* training load 0 F"),
])
def test_a_validation_point_near_training_fails_before_any_model(proved, tmp_path, change, message):
    checked = proved.checked(EXACT) | change
    if checked["extra_load"] is None:
        del checked["extra_load"]
    with pytest.raises(reduce.ReductionError, match=f"corner {TT}, net tree: validation {message}"):
        reduce.reduce_net("tree", TT, proved.net, LOADS, proved.proof(EXACT), checked, tmp_path / "unseen", proved.orders)
    assert not (tmp_path / "unseen").exists()


def test_a_validation_point_without_a_ramp_fails_before_any_model(proved, tmp_path):
    checked = proved.checked(EXACT)
    del checked["rise_time"]
    with pytest.raises((reduce.ReductionError, KeyError), match="rise_time"):
        reduce.reduce_net("tree", TT, proved.net, LOADS, proved.proof(EXACT), checked, tmp_path / "unseen", proved.orders)
    assert not (tmp_path / "unseen").exists()


# An expansion point away from zero is the slowest pole of the full net, whose last digits follow the host's
# LAPACK kernels: on an AMD EPYC host the tt point of dlclkp2_fan2_1500um came out 1.05e-12 from the recorded one.
POINT_RTOL = 1e-9
RECORDED = 'net = "n"\npoints = [0.0, 13288478892.873299]\norder = 9\n'


def same_orders(text, recorded):
    """Whether two orders.toml texts are equal line for line, the expansion points within POINT_RTOL."""
    lines, wanted = text.splitlines(), recorded.splitlines()
    if len(lines) != len(wanted):
        return False
    for line, want in zip(lines, wanted):
        if line == want:
            continue
        if not (line.startswith("points = [") and want.startswith("points = [")):
            return False
        ours, theirs = tomllib.loads(line)["points"], tomllib.loads(want)["points"]
        if len(ours) != len(theirs) or not all(
                math.isclose(a, b, rel_tol=POINT_RTOL, abs_tol=0.0) for a, b in zip(ours, theirs)):
            return False
    return True


@pytest.mark.parametrize("factor, same", [(1 + 0.99e-9, True), (1 - 0.99e-9, True), (1 + 1.01e-9, False),
                                          (1 - 1.01e-9, False)])
def test_same_orders_takes_points_to_the_tolerance_only(factor, same):
    text = RECORDED.replace("13288478892.873299", repr(13288478892.873299 * factor))
    assert same_orders(text, RECORDED) is same
    assert same_orders(RECORDED, text) is same


@pytest.mark.parametrize("text", ['net = "n"\npoints = [0.0, 13288478892.873299]\norder = 8\n',
                                  'net = "n"\npoints = [0.0]\norder = 9\n',
                                  'net = "n"\npoints = [0.0, 13288478892.873299]\n'])
def test_same_orders_refuses_any_other_difference(text):
    assert not same_orders(text, RECORDED)


def test_same_orders_fails_on_a_garbled_point_line():
    with pytest.raises(tomllib.TOMLDecodeError):
        same_orders(RECORDED.replace("873299]", "873299"), RECORDED)


def test_the_command_rewrites_the_rows_of_a_marked_net_as_they_stand(tmp_path, monkeypatch, capsys):
    from nodred import cli

    orders = tmp_path / "orders.toml"
    orders.write_text(choose.ORDERS.read_text())
    monkeypatch.setattr(choose, "ORDERS", orders)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    write_nets = flow.write_nets
    monkeypatch.setattr(flow, "write_nets", lambda chosen, corners: write_nets(chosen, corners, tmp_path / "nets"))
    assert cli.main(["choose", "dlclkp2_fan2_1500um"]) == 0
    assert (tmp_path / "nets" / "tt_025C_1v80" / "dlclkp2_fan2_1500um.spice").is_file()
    assert same_orders(orders.read_text(), (ROOT / "orders.toml").read_text())
    printed = capsys.readouterr().out
    assert printed.count("dlclkp2_fan2_1500um: multipoint q = 9 at 0/s x2, ") == len(CORNERS)
    assert printed.count("dlclkp2_fan2_1500um: chosen q = 5 at 0/s x2, ") == len(CORNERS)
