import math
import re
import tomllib
from pathlib import Path

import pytest

from nodred import cases, choose, corners, flow, netlist, ngspice, playback, subckt
from nodred.cases import ROOT

BARS = flow.limits()


@pytest.fixture(scope="module")
def nets(tmp_path_factory):
    out = tmp_path_factory.mktemp("nets")
    chosen = [cases.load()["dlclkp2_fan4_60um"]]
    return flow.write_nets(chosen, corners.load(), out)


def reorder(path, name, order, folder):
    """A copy of a per-corner net file with the sinks listed in another order."""
    text = Path(path).read_text()
    net = re.search(rf"(?m)^\.subckt {name} (\S+) (.*)$", text)
    load = re.search(rf"(?m)^\.subckt {name}__load (.*)$", text)
    text = text.replace(net[0], f".subckt {name} {net[1]} {' '.join(order)}")
    text = text.replace(load[0], f".subckt {name}__load {' '.join(order)}")
    copy = folder / "reordered.spice"
    copy.write_text(text)
    return copy


# worst sink

def test_worst_sink_is_the_same_named_sink_in_both_orders(nets, tmp_path):
    path = nets["tt_025C_1v80", "dlclkp2_fan4_60um"]
    net, loads = flow.read_net(path, "dlclkp2_fan4_60um")
    forward = flow.analyse(net, loads)
    sinks = net.ports[1:]
    backward = flow.analyse(*flow.read_net(reorder(path, "dlclkp2_fan4_60um", sinks[::-1], tmp_path), "dlclkp2_fan4_60um"))
    assert forward["worst_sink"] == backward["worst_sink"] == "s4_CLK"
    delays = forward["elmore"]
    assert delays["s4_CLK"] == max(delays.values())
    assert min(delays, key=delays.get) != forward["worst_sink"]
    for sink in sinks:
        assert backward["elmore"][sink] == pytest.approx(delays[sink], rel=1e-12)


@pytest.mark.parametrize("name", ["sdlclkp4_fan8_240um", "dlclkp2_fan2_1500um", "dlclkp2_loop_fan4_300um"])
def test_worst_sink_of_a_new_net_is_named_in_both_orders(tmp_path, name):
    path = flow.write_nets([cases.load()[name]], corners.load()[:1], tmp_path)["tt_025C_1v80", name]
    net, loads = flow.read_net(path, name)
    forward = flow.analyse(net, loads)
    sinks = net.ports[1:]
    backward = flow.analyse(*flow.read_net(reorder(path, name, sinks[::-1], tmp_path), name))
    delays = forward["elmore"]
    assert forward["worst_sink"] == backward["worst_sink"] == max(delays, key=delays.get)
    assert len(set(delays.values())) == len(delays)
    for sink in sinks:
        assert backward["elmore"][sink] == pytest.approx(delays[sink], rel=1e-12)


# limits

def figures(**changes):
    sink = {"first_moment_error_pct": 0.0, "step_t50_error_pct": 0.0, "t50_over_elmore": 0.5}
    return {"sinks": {"s1_CLK": sink | changes.get("sink", {}), "s2_CLK": dict(sink)},
            "total_capacitance_error_pct": changes.get("capacitance", 0.0)}


@pytest.mark.parametrize("quantity, figure", [
    ("first_moment_error_pct", "moments.first_moment_error_pct"),
    ("step_t50_error_pct", "poles.step_t50_error_pct"),
    ("t50_over_elmore", "elmore.t50_over_elmore"),
])
def test_each_sink_limit_holds_at_the_bar_and_misses_just_past_it(quantity, figure):
    bar = BARS[figure]
    assert flow.misses("net", figures(sink={quantity: bar}), False, BARS) == []
    missed = flow.misses("net", figures(sink={quantity: bar * (1 + 1e-9)}), False, BARS)
    assert len(missed) == 1 and quantity in missed[0] and "s1_CLK" in missed[0]


def test_capacitance_limit_holds_at_the_bar_and_misses_just_past_it():
    bar = BARS["moments.total_capacitance_error_pct"]
    assert flow.misses("net", figures(capacitance=bar), False, BARS) == []
    assert "total_capacitance_error_pct" in flow.misses("net", figures(capacitance=bar * (1 + 1e-9)), False, BARS)[0]


def test_a_loop_is_not_held_to_the_elmore_bound_but_to_the_others():
    assert flow.misses("net", figures(sink={"t50_over_elmore": 1.2}), True, BARS) == []
    assert flow.misses("net", figures(sink={"t50_over_elmore": 1.2, "first_moment_error_pct": 0.2}), True, BARS)


def test_a_figure_that_is_not_a_number_misses():
    assert flow.misses("net", figures(sink={"first_moment_error_pct": math.nan}), False, BARS)


def test_limits_come_from_the_locked_file_and_a_missing_row_fails(tmp_path):
    locked = tomllib.loads((ROOT / "signoff" / "clock_nets.limits.toml").read_text())
    rows = {row["figure"]: row["max"] for row in locked["spec"]}
    assert BARS["moments.first_moment_error_pct"] == rows["moments.first_moment_error_pct"] == 0.1
    assert BARS["poles.step_t50_error_pct"] == 1.0 and BARS["elmore.t50_over_elmore"] == 1.0
    cut = tmp_path / "limits.toml"
    cut.write_text((ROOT / "signoff" / "clock_nets.limits.toml").read_text().replace(
        'figure = "poles.step_t50_error_pct"', 'figure = "poles.other"'))
    with pytest.raises(flow.FlowError, match="poles.step_t50_error_pct"):
        flow.limits(cut)


@pytest.mark.parametrize("value, reference", [(1.0, 0.0), (1.0, -1.0), (math.nan, 1.0), (1.0, math.inf)])
def test_an_error_against_a_reference_that_is_not_positive_fails(value, reference):
    with pytest.raises(flow.FlowError):
        flow.error_pct(value, reference)


def test_error_is_relative_to_ngspice_in_both_directions():
    assert flow.error_pct(1.001, 1.0) == pytest.approx(0.1)
    assert flow.error_pct(0.999, 1.0) == pytest.approx(0.1)
    assert flow.error_pct(1.0, 2.0) == pytest.approx(50.0)


# per-corner net files

def test_a_net_file_terminates_every_sink_with_its_clock_pin_rise_capacitance(nets):
    net, loads = flow.read_net(nets["tt_025C_1v80", "dlclkp2_fan4_60um"], "dlclkp2_fan4_60um")
    assert list(loads) == net.ports[1:]
    latch = flow.liberty.read_cells(flow.clock_library("tt_025C_1v80"), ["sky130_fd_sc_hd__dlxtp_1"])
    assert loads["s3_GATE"] == pytest.approx(latch["sky130_fd_sc_hd__dlxtp_1"].pins["GATE"].rise_capacitance,
                                             rel=1e-9, abs=0)
    assert 1.5e-15 < loads["s3_GATE"] < 2.5e-15


def test_a_missing_clock_cell_liberty_stops_the_nets(monkeypatch, tmp_path):
    monkeypatch.setattr(flow, "CLOCK_LIBRARY", tmp_path / "{corner}" / "none.lib")
    with pytest.raises(flow.FlowError, match="no clock-cell Liberty .*tt_025C_1v80.*nodred characterise"):
        flow.terminations(cases.load()["dlclkp2_fan4_60um"], "tt_025C_1v80")


def test_a_case_table_pin_that_is_not_the_clock_pin_fails():
    case = cases.load()["dlclkp2_fan4_60um"]
    wrong = cases.Case(**{**case.__dict__, "sinks": (case.sinks[0], case.sinks[1],
                                                      cases.Sink(case.sinks[2].cell, "CLK", 1, 42.0), case.sinks[3])})
    with pytest.raises(flow.FlowError, match="GATE"):
        flow.terminations(wrong, "tt_025C_1v80")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("dlclkp2_fan4_60um__load", "other__load"), "needs"),
    (lambda text: re.sub(r"(?m)^(Cs2_CLK s2_CLK) 0 ", r"\1 s1_CLK ", text), "one grounded capacitor"),
    (lambda text: re.sub(r"(?m)^Cs4_CLK .*\n", "", text), "every sink"),
])
def test_a_garbled_net_file_fails(nets, tmp_path, change, message):
    copy = tmp_path / "net.spice"
    copy.write_text(change(nets["tt_025C_1v80", "dlclkp2_fan4_60um"].read_text()))
    with pytest.raises((flow.FlowError, netlist.NetlistError), match=message):
        flow.read_net(copy, "dlclkp2_fan4_60um")


def test_a_net_file_takes_its_corner_s_rc_subcircuit(nets):
    fixture = netlist.read(ROOT / "tests" / "cases" / "dlclkp2_fan4_60um.spice")
    for corner, suffix in (("tt_025C_1v80", "nom"), ("ss_100C_1v60", "max"), ("ff_n40C_1v95", "min")):
        net, _ = flow.read_net(nets[corner, "dlclkp2_fan4_60um"], "dlclkp2_fan4_60um")
        source = fixture[f"dlclkp2_fan4_60um__{suffix}"]
        assert [element.value for element in net.elements()] == [element.value for element in source.elements()]


# loops

def loop_net(tmp_path, text):
    path = tmp_path / "loop.spice"
    path.write_text(f".subckt loop a b\n{text}.ends loop\n")
    return netlist.read(path)["loop"]


def test_a_ring_of_resistors_is_a_loop_and_parallel_resistors_are_not(tmp_path):
    assert flow.has_loop(loop_net(tmp_path, "R1 a n1 1\nR2 n1 b 1\nR3 a n2 1\nR4 n2 b 1\nC1 b 0 1f\n"))
    assert not flow.has_loop(loop_net(tmp_path, "R1 a n1 1\nR2 a n1 2\nR3 n1 b 1\nC1 b 0 1f\n"))


# pending rows of missed nets

def results(missed):
    return {"corners": {"tt_025C_1v80": {"net_a": {"misses": ["first_moment_error_pct 0.2 at s1"] if missed else []}}}}


def test_a_missed_net_needs_its_pending_row_and_a_passing_net_must_not_keep_one(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# rows\n")
    assert flow.unlisted(results(True), pending) == (["net_a/tt_025C_1v80"], [])
    pending.write_text("nodred:model:net_a/tt_025C_1v80  first moment error 0.2% at s1\n")
    assert flow.unlisted(results(True), pending) == ([], [])
    assert flow.unlisted(results(False), pending) == ([], ["net_a/tt_025C_1v80"])


def reduced_results(missed):
    models = {"chosen": {"order": 5, "misses": ["linear step error 1.2% at s1 (bound 1%)"] if missed else []},
              "stress": {"order": 13, "misses": []}}
    return {"corners": {"tt_025C_1v80": {"net_a": {"misses": []}}},
            "reduction": {"tt_025C_1v80": {"net_a": models}}}


def test_a_missed_reduced_model_needs_its_own_row_by_order(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# rows\n")
    assert flow.unlisted(reduced_results(True), pending) == (["net_a/tt_025C_1v80/q5"], [])
    pending.write_text("nodred:model:net_a/tt_025C_1v80/q13  linear step error 1.2% at s1\n")
    assert flow.unlisted(reduced_results(True), pending) == (["net_a/tt_025C_1v80/q5"], ["net_a/tt_025C_1v80/q13"])
    pending.write_text("nodred:model:net_a/tt_025C_1v80/q5  linear step error 1.2% at s1\n")
    assert flow.unlisted(reduced_results(True), pending) == ([], [])
    assert flow.unlisted(reduced_results(False), pending) == ([], ["net_a/tt_025C_1v80/q5"])


def test_the_signoff_cells_are_the_ci_sample_less_its_listed_misses():
    config = tomllib.loads((ROOT / "signoff" / "clock_nets.toml").read_text())
    # a reduced model's row, NET/CORNER/qN, leaves its net in: the net's own figures still pass
    listed = set(re.findall(r"(?m)^nodred:model:([^/\s]+)/[^/\s]+\s", (ROOT / "signoff" / "pending").read_text()))
    sample = [case.name for case in cases.sample()]
    nets = [cell["name"] for cell in config["cell"] if cell["netlist"].startswith("build/nets/")]
    assert nets == [name for name in sample if name not in listed]
    for bench in config["bench"]:
        if "cell" in bench:
            assert bench["cell"] == nets


# signoff command benches

def test_a_bench_without_its_signoff_variables_fails(monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(flow.FlowError, match="SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_DIR"):
        flow.bench("moments")


def test_a_bench_missing_one_signoff_variable_names_it(monkeypatch, tmp_path, nets):
    bench_environment(monkeypatch, tmp_path, nets, [])
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(flow.FlowError, match=r"sets SIGNOFF_VDD$"):
        flow.bench("moments")


@pytest.mark.parametrize("text, message", [
    ("[[spec]\nname = 1\n", "Expected"),
    ('[[spec]]\nname = "first_moment"\nmax = 0.1\n', "row 1 needs a name and a figure"),
    ('[[spec]]\nfigure = "moments.first_moment_error_pct"\nmax = 0.1\n', "row 1 needs a name and a figure"),
])
def test_a_garbled_limits_file_is_named(tmp_path, text, message):
    path = tmp_path / "clock_nets.limits.toml"
    path.write_text(text)
    for read in (flow.limits, lambda where: flow.accuracy_rows([], where)):
        with pytest.raises(flow.FlowError, match=f"^{path}: .*{message}"):
            read(path)


def bench_environment(monkeypatch, tmp_path, nets, includes):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n" + "".join(f'.include "{path}"\n' for path in includes))
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_1v80")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_the_moments_bench_prints_a_figure_per_sink_and_per_net(monkeypatch, tmp_path, nets):
    bench_environment(monkeypatch, tmp_path, nets, [nets["tt_025C_1v80", "dlclkp2_fan4_60um"]])
    lines = flow.bench("moments")
    values = [float(line.split(" = ")[1]) for line in lines if " = " in line]
    names = [line.split(" = ")[0] for line in lines if " = " in line]
    assert names == ["first_moment_error_pct"] * 4 + ["total_capacitance_error_pct"]
    assert all(0 <= value < BARS["moments.first_moment_error_pct"] for value in values)
    assert all(" = " not in line for line in lines if line.startswith("#"))


RESCAP = "/pdk/sky130A/libs.tech/combined/rescap"


def rescap_header(path, resistance, capacitance):
    path.write_text(f".temp 25\n.include {RESCAP}/res_{resistance}__cap_{capacitance}.spice\n"
                    f".include {RESCAP}/res_{resistance}__cap_{capacitance}__lin.spice\n")
    return path


@pytest.mark.parametrize("corner, rc", [("tt_025C_1v80", "typical"), ("ss_100C_1v60", "high"), ("ff_n40C_1v95", "low")])
def test_a_header_of_the_paired_rc_corner_passes(tmp_path, corner, rc):
    flow.check_header(rescap_header(tmp_path / "header.spice", rc, rc), corner)


@pytest.mark.parametrize("corner, resistance, capacitance", [
    ("tt_025C_1v80", "high", "high"), ("ss_100C_1v60", "typical", "typical"), ("ff_n40C_1v95", "low", "high")])
def test_a_header_of_another_rc_corner_fails(tmp_path, corner, resistance, capacitance):
    with pytest.raises(flow.FlowError, match=f"but {corner} takes"):
        flow.check_header(rescap_header(tmp_path / "header.spice", resistance, capacitance), corner)


def test_a_header_without_an_rc_corner_or_of_an_unknown_corner_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    with pytest.raises(flow.FlowError, match="corner none, but tt_025C_1v80 takes nominal RC"):
        flow.check_header(header, "tt_025C_1v80")
    with pytest.raises(flow.FlowError, match="corner nokit is not in the corner table"):
        flow.check_header(rescap_header(header, "typical", "typical"), "nokit")


def test_the_passivity_bench_reads_the_header_of_its_corner(monkeypatch, tmp_path, nets):
    bench_environment(monkeypatch, tmp_path, nets, [nets["tt_025C_1v80", "dlclkp2_fan4_60um"]])
    rescap_header(tmp_path / "header.spice", "high", "high")
    with pytest.raises(flow.FlowError, match="but tt_025C_1v80 takes nominal RC"):
        flow.bench("passivity")


def test_the_passivity_bench_prints_one_figure_per_net_and_a_line_per_model(monkeypatch, tmp_path, nets):
    bench_environment(monkeypatch, tmp_path, nets, [nets["tt_025C_1v80", "dlclkp2_fan4_60um"]])
    rescap_header(tmp_path / "header.spice", "typical", "typical")
    lines = flow.bench("passivity")
    assert [line for line in lines if " = " in line] == ["failed_models = 0"]
    comments = [line for line in lines if line.startswith("#")]
    assert [line.split()[2] for line in comments] == ["chosen", "stress"]
    assert all(" = " not in line for line in comments)
    assert all(line.endswith("passive") for line in comments)


def test_a_model_that_cannot_be_built_is_a_failed_model_not_a_crash(monkeypatch, tmp_path, nets):
    bench_environment(monkeypatch, tmp_path, nets, [nets["tt_025C_1v80", "dlclkp2_fan4_60um"]])
    rescap_header(tmp_path / "header.spice", "typical", "typical")

    def broken(descriptor, expansions):
        raise ArithmeticError(f"{descriptor.name}: every Krylov vector deflated")

    monkeypatch.setattr(flow, "prima", broken)
    lines = flow.bench("passivity")
    assert lines[-1] == "failed_models = 1"
    assert "not built, dlclkp2_fan4_60um: every Krylov vector deflated" in lines[0]


def test_the_passivity_bench_fails_on_a_net_with_no_recorded_order(monkeypatch, tmp_path, nets):
    bench_environment(monkeypatch, tmp_path, nets, [nets["tt_025C_1v80", "dlclkp2_fan4_60um"]])
    rescap_header(tmp_path / "header.spice", "typical", "typical")
    empty = tmp_path / "orders.toml"
    empty.write_text("# no model\n")
    monkeypatch.setattr(choose, "ORDERS", empty)
    monkeypatch.setattr(choose.models, "__defaults__", (empty,))
    with pytest.raises(choose.OrderError, match="no recorded order for dlclkp2_fan4_60um at tt_025C_1v80"):
        flow.bench("passivity")


def test_a_bench_whose_netlist_includes_no_net_fails(monkeypatch, tmp_path, nets):
    bench_environment(monkeypatch, tmp_path, nets, [])
    with pytest.raises(flow.FlowError, match="includes no net"):
        flow.bench("poles")


# pending list

def test_an_accuracy_gate_may_not_stand_on_the_pending_list():
    rows = [("clock_nets:spec:first_moment", "worst sink misses by 0.2%"),
            ("clock_nets:spec", "benches do not run yet"),
            ("nodred:moments:total_capacitance", "missed on one net"),
            ("nodred:poles:step_t50_error_pct", "missed on one net")]
    assert flow.accuracy_rows(rows) == [key for key, _ in rows]


def test_the_passivity_row_is_a_gate_that_may_not_stand():
    rows = [("clock_nets:spec:passivity", "one net fails"),
            ("nodred:passivity:failed_models", "one net fails"),
            ("nodred:reduce:passivity", "the check is not built yet")]
    assert flow.accuracy_rows(rows) == [key for key, _ in rows]


def test_the_clock_cell_arcs_and_kit_median_may_not_stand_but_a_left_out_cell_may():
    rows = [("clock_cells:arcs:sky130_fd_sc_hd__dlclkp_2/ss_100C_1v60/delay/CLK-GCLK/rise", "misses by 6%"),
            ("clock_cells:reference", "kit median 12% at ss"),
            ("clock_cells:liberty:sky130_fd_sc_hd__dlclkp_2/ss_100C_1v60/present", "left out, misses by 6%"),
            ("clock_cells:liberty:ss_100C_1v60/present", "left out, kit median 12%"),
            ("nodred:constraints:sky130_fd_sc_hd__dfrtp_1", "setup and hold are not built yet")]
    assert flow.accuracy_rows(rows) == [key for key, _ in rows[:2]]


def test_a_configuration_that_includes_no_limits_fails(tmp_path):
    config = tmp_path / "clock_nets.toml"
    config.write_text('name = "clock_nets"\n')
    with pytest.raises(flow.FlowError, match="includes no limits file"):
        flow.included_limits(config)
    config.write_text('include = "signoff/clock_nets.limits.toml"\n')
    assert flow.included_limits(config) == [ROOT / "signoff" / "clock_nets.limits.toml"]


def test_a_stretch_row_a_missed_net_and_an_unbuilt_part_may_stand():
    rows = [("clock_nets:spec:elmore_bound_loops", "the loop case is not drawn yet"),
            ("nodred:model:dlclkp2_fan4_60um/tt_025C_1v80", "first moment error 0.2% at s1_CLK"),
            ("nodred:model:dlclkp2_fan4_60um/tt_025C_1v80/q5", "linear step error 1.2% at s1_CLK"),
            ("nodred:reduce:tbr", "balanced truncation is not built yet")]
    assert flow.accuracy_rows(rows) == []


def test_the_committed_pending_list_holds_no_accuracy_gate():
    assert flow.accuracy_rows(flow.pending_rows(ROOT / "signoff" / "pending")) == []


@pytest.mark.parametrize("line", ["nodred:reduce:prima", "nodred:reduce:prima not built"])
def test_a_pending_row_without_a_reason_fails(tmp_path, line):
    path = tmp_path / "pending"
    path.write_text(f"# rows\n{line}\n")
    with pytest.raises(flow.FlowError, match=":2:"):
        flow.pending_rows(path)


def test_unequal_driver_and_sink_thresholds_fail(monkeypatch):
    monkeypatch.setattr(flow, "thresholds", lambda corner: (0.5, 0.5))
    assert flow.proof_threshold("tt_025C_1v80") == 0.5
    monkeypatch.setattr(flow, "thresholds", lambda corner: (0.5, 0.5000001))
    with pytest.raises(flow.FlowError, match="differ"):
        flow.proof_threshold("tt_025C_1v80")


def test_a_pending_reason_of_exactly_three_words_is_taken(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# rows\nnodred:reduce:prima is not built\n")
    assert flow.pending_rows(path) == [("nodred:reduce:prima", "is not built")]


# sink terminations from the Liberty

TINY_LIBERTY = """\
library (tiny) {
    time_unit : "1ns" ;
    capacitive_load_unit (1.0, pf) ;
    cell (flop) {
        pin (CLK) {
            direction : input ;
            clock : true ;
            RISE
        }
    }
}
"""


def tiny_case(monkeypatch, tmp_path, rise):
    path = tmp_path / "tiny.lib"
    path.write_text(TINY_LIBERTY.replace("RISE", rise))
    monkeypatch.setattr(flow, "clock_library", lambda corner: path)
    case = cases.Case(name="tiny", driver="sky130_fd_sc_hd__dlclkp_2", driver_pin="GCLK",
                      sinks=(cases.Sink("flop", "CLK", 1, 10.0),), trunk_layer="met1",
                      trunk_width_um=0.14, segment_um=10.0)
    return case, path


def test_the_least_positive_rise_capacitance_is_a_termination(monkeypatch, tmp_path):
    case, path = tiny_case(monkeypatch, tmp_path, "rise_capacitance : 1e-9 ;")
    loads, library = flow.terminations(case, "tt_025C_1v80")
    assert loads == {"s1_CLK": pytest.approx(1e-21, rel=1e-12, abs=0)} and library == path


@pytest.mark.parametrize("rise, message", [("rise_capacitance : 0 ;", "has a rise_capacitance of 0.0 F, which is not positive"),
                                           ("rise_capacitance : 0.0 ;", "has a rise_capacitance of 0.0 F, which is not positive"),
                                           ("capacitance : 0.002 ;", "has no rise_capacitance")])
def test_a_sink_pin_with_a_zero_or_missing_rise_capacitance_fails(monkeypatch, tmp_path, rise, message):
    case, path = tiny_case(monkeypatch, tmp_path, rise)
    with pytest.raises(flow.FlowError, match=rf"^{re.escape(str(path))}: flop pin CLK {message}"):
        flow.terminations(case, "tt_025C_1v80")


def test_a_sink_pin_with_a_negative_rise_capacitance_fails(monkeypatch, tmp_path):
    case, path = tiny_case(monkeypatch, tmp_path, "rise_capacitance : -1e-9 ;")
    with pytest.raises(flow.liberty.LibertyError, match=rf"^{re.escape(str(path))}:8: cell 'flop' pin 'CLK': "
                                                        r"rise_capacitance -1e-9 is negative"):
        flow.terminations(case, "tt_025C_1v80")


# build folders

def test_nets_written_twice_into_one_folder_are_the_same(tmp_path):
    chosen = [cases.load()["dlclkp2_fan4_60um"]]
    first = flow.write_nets(chosen, corners.load(), tmp_path)
    texts = {key: path.read_text() for key, path in first.items()}
    second = flow.write_nets(chosen, corners.load(), tmp_path)
    assert second == first
    assert {key: path.read_text() for key, path in second.items()} == texts


# linear stand-ins for the kit cells keep a whole run to seconds, while every stage writes its files
STUB_KIT = ROOT / "tests" / "cases" / "playback" / "stub_kit_cells.spice"


@pytest.fixture
def stub_kit(monkeypatch):
    def header(corner, cells, files):
        included = dict.fromkeys([*cells, *files])
        return "\n".join([f".param vdd = {corner.vdd!r}", *(f'.include "{Path(path).resolve()}"' for path in included)])

    monkeypatch.setattr(playback, "header", header)
    return {cell: STUB_KIT for cell in playback.cell_view()}


def test_a_second_run_into_an_existing_build_folder_succeeds(tmp_path, stub_kit):
    chosen = [cases.load()["dlclkp2_fan4_60um"]]
    first = flow.run(chosen, 1, tmp_path, cells=stub_kit)
    second = flow.run(chosen, 1, tmp_path, cells=stub_kit)
    for corner, nets in first["corners"].items():
        assert second["corners"][corner]["dlclkp2_fan4_60um"]["elmore"] == nets["dlclkp2_fan4_60um"]["elmore"]
        assert (tmp_path / "models" / corner / "dlclkp2_fan4_60um.json").is_file() == (not nets["dlclkp2_fan4_60um"]["misses"])
        assert second["playback"][corner]["transients"] == first["playback"][corner]["transients"] == 3
        transient = second["validation"][corner]["dlclkp2_fan4_60um"]["transient_error_pct"]
        assert sorted(transient) == sorted(nets["dlclkp2_fan4_60um"]["sinks"]) and max(transient.values()) < 0.1
    assert (tmp_path / "nets" / "schematic" / "dlclkp2_fan4_60um.spice").is_file()
    assert first["benches"] == second["benches"] == ["dlclkp2_fan4_60um"]
    assert (tmp_path / "benches" / "playback.sp").is_file() and (tmp_path / "benches" / "elmore.sp").is_file()


# inputs checked before anything is simulated

def user_table(tmp_path, sample):
    """The project's case table with its own ci_sample line, as a user's table would have."""
    text = re.sub(r"(?m)^ci_sample = .*$", "ci_sample = " + repr(list(sample)).replace("'", '"'),
                  cases.TABLE.read_text(), count=1)
    path = tmp_path / "cases.toml"
    path.write_text(text)
    return path


def nothing_simulated(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("ngspice ran before the inputs were checked")

    monkeypatch.setattr(ngspice, "run_ngspice", refuse)
    monkeypatch.setattr(playback, "extract_cells", refuse)


def test_signoff_s_benches_hold_the_sample_that_the_configuration_names(tmp_path):
    table = cases.load()
    chosen = [table[name] for name in ("sdlclkp4_fan2_30um", "dlclkp2_fan2_20um", "dlclkp2_fan4_60um")]
    assert [case.name for case in flow.signoff_nets(chosen)] == ["dlclkp2_fan2_20um", "dlclkp2_fan4_60um"]
    assert flow.signoff_nets(chosen[:1]) == []

    # a user's sample that the configuration does not name has no bench, and one that it names in part fails
    assert flow.signoff_nets(chosen, user_table(tmp_path, ["sdlclkp4_fan2_30um", "dlclkp2_fan6_150um"])) == []
    with pytest.raises(flow.FlowError, match="no \\[\\[cell\\]\\] for sdlclkp4_fan2_30um, which the case table's sample"):
        flow.signoff_nets(chosen, user_table(tmp_path, ["dlclkp2_fan2_20um", "sdlclkp4_fan2_30um"]))


def test_a_configuration_without_the_sample_s_models_fails_before_anything_runs(tmp_path, monkeypatch):
    config = tmp_path / "clock_nets.toml"
    config.write_text(re.sub(r'(?ms)^\[\[cell\]\]\nname = "dlclkp2_fan4_60um_q30"\n.*?\n\n', "",
                             playback.CONFIG.read_text()))
    assert "dlclkp2_fan4_60um_q30" not in config.read_text()
    nothing_simulated(monkeypatch)
    with pytest.raises(flow.FlowError, match="before any simulation: .*no \\[\\[cell\\]\\] for dlclkp2_fan4_60um_q30"):
        flow.run([cases.load()["dlclkp2_fan4_60um"]], 1, tmp_path / "build", config=config)


def test_the_models_are_planned_before_the_run_as_the_run_builds_them(tmp_path):
    chosen = [cases.load()[name] for name in ("dlclkp2_fan2_1500um", "sdlclkp4_fan2_2800um")]
    paths = flow.write_nets(chosen, corners.load(), tmp_path)
    planned, models = flow.planned_models(chosen, corners.load(), paths)
    assert planned == {"dlclkp2_fan2_1500um": ["dlclkp2_fan2_1500um_q5", "dlclkp2_fan2_1500um_q9", "dlclkp2_fan2_1500um_q13"],
                       "sdlclkp4_fan2_2800um": ["sdlclkp4_fan2_2800um_q5", "sdlclkp4_fan2_2800um_q7",
                                                "sdlclkp4_fan2_2800um_q13"]}
    named = playback.config_cells()
    assert all(name in named for names in planned.values() for name in names)
    for (corner, name), (built, left) in models.items():
        assert [subckt.name(name, reduction.order) for _, reduction in sorted(built, key=lambda item: item[1].order)] \
            == planned[name]
        assert [role for role, _ in built][0] == "chosen" and left == []
    assert [role for role, _ in models["tt_025C_1v80", "dlclkp2_fan2_1500um"][0]] == ["chosen", "multipoint", "stress"]


def test_a_multipoint_model_that_would_take_another_model_s_order_fails_before_anything_runs(tmp_path, monkeypatch):
    orders = tmp_path / "orders.toml"
    text = choose.ORDERS.read_text()
    row = re.search(r'(?ms)^\[\[multipoint\]\]\nnet = "dlclkp2_fan2_1500um"\ncorner = "ss_100C_1v60"\n.*?\n\n', text)[0]
    orders.write_text(text.replace(row, re.sub(r"blocks = \[2, 2\]", "blocks = [1, 1]", row)))
    monkeypatch.setattr(choose, "ORDERS", orders)
    case = cases.load()["dlclkp2_fan2_1500um"]
    paths = flow.write_nets([case], corners.load(), tmp_path / "nets")
    with pytest.raises(flow.FlowError, match="corner ss_100C_1v60, net dlclkp2_fan2_1500um: the multipoint model has "
                                             "the order 5 of the chosen model, so it would not be built"):
        flow.planned_models([case], corners.load(), paths)


def test_a_net_without_recorded_orders_fails_before_anything_runs(tmp_path, monkeypatch):
    orders = tmp_path / "orders.toml"
    orders.write_text(re.sub(r'(?ms)^\[\[model\]\]\nnet = "dlclkp2_fan4_60um"\ncorner = "ss_100C_1v60"\n.*?\n\n', "",
                             choose.ORDERS.read_text()))
    monkeypatch.setattr(choose, "ORDERS", orders)
    nothing_simulated(monkeypatch)
    with pytest.raises(flow.FlowError, match="no \\[\\[model\\]\\] row for dlclkp2_fan4_60um at ss_100C_1v60; run nodred choose"):
        flow.run([cases.load()["dlclkp2_fan4_60um"]], 1, tmp_path / "build")


def test_a_net_marked_multipoint_without_its_rows_fails_before_anything_runs(tmp_path, monkeypatch):
    orders = tmp_path / "orders.toml"
    orders.write_text(re.sub(r'(?ms)^\[\[multipoint\]\]\nnet = "dlclkp2_fan2_1500um"\ncorner = "ff_n40C_1v95"\n.*?(\n\n|\Z)', "",
                             choose.ORDERS.read_text()))
    assert len(choose.recorded(orders, "multipoint")) == 2
    monkeypatch.setattr(choose, "ORDERS", orders)
    nothing_simulated(monkeypatch)
    with pytest.raises(flow.FlowError, match="no \\[\\[multipoint\\]\\] row for dlclkp2_fan2_1500um at ff_n40C_1v95"):
        flow.run([cases.load()["dlclkp2_fan2_1500um"]], 1, tmp_path / "build")


def test_a_kit_cell_outside_the_configuration_s_view_fails_before_anything_runs(tmp_path, monkeypatch):
    config = tmp_path / "clock_nets.toml"
    config.write_text(playback.CONFIG.read_text().replace('"sky130_fd_sc_hd__dlxtp_1", ', ""))
    nothing_simulated(monkeypatch)
    with pytest.raises(flow.FlowError, match="\\[library\\] cells lacks sky130_fd_sc_hd__dlxtp_1$"):
        flow.run([cases.load()["dlclkp2_fan4_60um"]], 1, tmp_path / "build", config=config)


def test_a_user_s_own_sample_runs_through_without_signoff_s_configuration_rows(tmp_path, stub_kit):
    table = user_table(tmp_path, ["sdlclkp4_fan2_30um"])
    chosen = cases.sample(table)
    results = flow.run(chosen, 2, tmp_path / "build", table=table, cells=stub_kit)
    assert results["benches"] == []
    assert not (tmp_path / "build" / "benches" / "playback.sp").exists()
    assert not (tmp_path / "build" / "benches" / "elmore.sp").exists()
    assert all(sorted(entry["full"]) for entry in results["playback"].values())
