import json
import os
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from nodred import corners, flow, liberty
from nodred.characterise import arcs, build, deck, grid, library, stage

CASES = Path(__file__).parent / "cases" / "characterise"
TT = corners.load()[0]
VALUES = liberty.thresholds(liberty.kit_library(TT.name))
PLANS = arcs.plans()
LATCH = PLANS["sky130_fd_sc_hd__dlxtp_1"]


# ramps and schedules

def test_a_liberty_slew_is_the_time_between_the_slew_thresholds():
    assert arcs.ramp_of(60e-12, VALUES, "rise") == pytest.approx(100e-12, rel=1e-12)
    assert arcs.ramp_of(60e-12, {**VALUES, "slew_derate_from_library": 0.5}, "fall") == pytest.approx(50e-12)


def test_every_step_settles_longer_under_a_larger_load():
    kind = LATCH.arcs[0].kind
    light = arcs.schedule(LATCH.name, kind, 20e-12, 1e-15, VALUES)
    heavy = arcs.schedule(LATCH.name, kind, 20e-12, 40e-15, VALUES)
    assert all(b > a for a, b in zip(light.starts[1:], heavy.starts[1:]))
    assert heavy.stop > heavy.ends[-1] > heavy.starts[-1]


def test_only_the_related_pin_takes_the_point_ramp():
    kind = LATCH.arcs[0].kind
    timing = arcs.schedule(LATCH.name, kind, 600e-12, 1e-15, VALUES)
    ramps = dict(zip(range(len(kind.steps)), timing.ramps))
    assert [ramps[index] for index, step in enumerate(kind.steps) if step.pin == "GATE"] == [pytest.approx(1e-9)] * 6
    assert {ramps[index] for index, step in enumerate(kind.steps) if step.pin == "D"} == {arcs.SET_RAMP}


def test_transitions_a_kind_does_not_make_fall_after_its_stop():
    kind = LATCH.arcs[1].kind
    counts = arcs.parameters(LATCH, [arc.kind for arc in LATCH.arcs])
    settings, timing = arcs.run_parameters(LATCH, counts, arcs.Run("r", kind, 20e-12, 1e-15), 1.8, VALUES)
    assert counts == {"D": 2, "GATE": 6}
    assert all(settings[f"t_GATE_{number}"] > timing.stop for number in range(1, 7))
    assert settings["v_GATE_0"] == settings["v_GATE_6"] == 1.8


def test_a_kind_without_a_start_level_for_a_pin_fails():
    kind = arcs.Kind("broken", "D", "Q", {"D": 0}, (arcs.Step("D", 1),), (arcs.Measure(0, "Q", "rise"),))
    with pytest.raises(arcs.ArcsError, match="GATE no start level"):
        arcs.run_parameters(LATCH, {"D": 1, "GATE": 1}, arcs.Run("r", kind, 1e-11, 1e-15), 1.8, VALUES)


# measures

def levels(before, after):
    return {"before_q_rise": before, "after_q_rise": after, "delay_q_rise": 1e-10, "slew_q_rise": 2e-11}


def test_levels_just_inside_one_percent_pass_and_just_past_fail():
    run = arcs.Run("r", arcs.Kind("k", "D", "Q", {}, (arcs.Step("D", 1),), (arcs.Measure(0, "Q", "rise"),)), 1e-11, 1e-15)
    arcs.check_levels(levels(0.0179, 1.8 - 0.0179), run, 1.8, "here")
    with pytest.raises(arcs.ArcsError, match="went from 0.0181 V"):
        arcs.check_levels(levels(0.0181, 1.8), run, 1.8, "here")
    with pytest.raises(arcs.ArcsError, match="to 1.78"):
        arcs.check_levels(levels(0.0, 1.8 - 0.0181), run, 1.8, "here")


def test_a_transition_is_divided_by_the_derate():
    run = arcs.Run("r", arcs.Kind("k", "D", "Q", {}, (arcs.Step("D", 1),), (arcs.Measure(0, "Q", "rise"),)), 1e-11, 1e-15)
    found = arcs.timing_result(levels(0.0, 1.8), run, {**VALUES, "slew_derate_from_library": 0.5})
    assert found == {("Q", "cell_rise"): 1e-10, ("Q", "rise_transition"): pytest.approx(4e-11)}


def test_a_falling_output_gives_the_fall_tables():
    run = arcs.Run("r", arcs.Kind("k", "D", "Q", {}, (arcs.Step("D", 0),), (arcs.Measure(0, "Q", "fall"),)), 1e-11, 1e-15)
    found = arcs.timing_result({"delay_q_fall": 3e-10, "slew_q_fall": 5e-11}, run, VALUES)
    assert found == {("Q", "cell_fall"): 3e-10, ("Q", "fall_transition"): 5e-11}


def test_a_charge_of_the_wrong_sign_is_no_capacitance():
    kind = arcs.Kind("capacitance", "", "", {"D": 0}, (arcs.Step("D", 1), arcs.Step("D", 0)), ())
    run = arcs.Run("capacitance", kind, 1e-10, 0.0)
    found = arcs.capacitance_result({"charge_d_0": -3.6e-15, "charge_d_1": 3.5e-15}, run, 1.8, "here")
    assert found == {("D", "rise"): pytest.approx(2e-15), ("D", "fall"): pytest.approx(3.5e-15 / 1.8)}
    with pytest.raises(arcs.ArcsError, match="pin D drew 3.6e-15 C on its rise"):
        arcs.capacitance_result({"charge_d_0": 3.6e-15, "charge_d_1": 3.5e-15}, run, 1.8, "here")


@pytest.mark.parametrize("pins, message", [(["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q", "EXTRA"], "does not know"),
                                           (["D", "VGND", "VNB", "VPB", "VPWR", "Q"], "lacks pins \\['GATE'\\]")])
def test_a_netlist_with_other_pins_than_the_plan_fails(pins, message):
    with pytest.raises(arcs.ArcsError, match=message):
        arcs.check_plan(LATCH, pins)


def test_a_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(Exception, match="no .subckt sky130_fd_sc_hd__dlxtp_1"):
        deck.deck_text(LATCH, TT, path, [arcs.Run("g0", LATCH.arcs[1].kind, 1e-11, 1e-15)], VALUES, 1e-10, header="")


# a real session of the smallest cell, and a second simulation of its pin capacitances

@pytest.fixture(scope="module")
def latch_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    done = subprocess.run(["signoff", "extract", "signoff/clock_cells.toml", LATCH.name, "--to", str(folder),
                           "--out", str(folder / "log")], cwd=flow.ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / f"{LATCH.name}.spice"


@pytest.fixture(scope="module")
def latch_session(latch_netlist, tmp_path_factory):
    runs = [arcs.Run("g0", LATCH.arcs[0].kind, 50e-12, 5e-15), arcs.Run("g1", LATCH.arcs[1].kind, 50e-12, 5e-15),
            arcs.Run("capacitance", arcs.capacitance_kind(LATCH), 100e-12, 0.0)]
    return deck.simulate(LATCH, TT, latch_netlist, runs, VALUES, arcs.ramp_of(100e-12, VALUES, "rise"),
                         tmp_path_factory.mktemp("session"))


def test_a_session_gives_every_table_and_every_pin_edge(latch_session):
    assert set(latch_session["g0"]) == {("Q", name) for name in ("cell_rise", "rise_transition", "cell_fall",
                                                                 "fall_transition")}
    assert set(latch_session["capacitance"]) == {(pin, edge) for pin in ("D", "GATE") for edge in ("rise", "fall")}
    assert 50e-12 < latch_session["g1"]["Q", "cell_rise"] < 1e-9


def test_pin_capacitance_agrees_with_a_fixed_second_deck(latch_netlist, latch_session, tmp_path):
    text = (CASES / "gate_charge.sp").read_text().replace("NETLIST", str(latch_netlist))
    text = text.replace("PDK_ROOT", os.environ["PDK_ROOT"])
    (tmp_path / "gate_charge.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "gate_charge.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"^(charge_\w+) = (\S+)", done.stdout, re.M))
    assert set(found) == {"charge_rise", "charge_fall"}, done.stdout[-2000:]
    assert latch_session["capacitance"]["GATE", "rise"] == pytest.approx(-float(found["charge_rise"]) / 1.8, rel=0.01)
    assert latch_session["capacitance"]["GATE", "fall"] == pytest.approx(float(found["charge_fall"]) / 1.8, rel=0.01)


# the library

def fake_result(plan, corner="tt_025C_1v80"):
    kinds = {}
    for number, arc in enumerate(plan.arcs):
        slews, loads = [10e-12, 100e-12, 1e-9], [1e-15, 10e-15]
        kind = stage.KindResult(slews, loads)
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                kind.values[stage._key(slew), stage._key(load)] = {
                    (arc.pin, name): 1e-10 * (1 + i + 10 * j + 100 * number) + 1e-12 * index
                    for edge in arc.edges for index, name in enumerate(arcs.TABLES[edge])}
        kinds[arc.kind.name] = kind
    capacitance = {(pin, edge): (2e-15 if edge == "rise" else 1.5e-15) for pin in plan.inputs for edge in ("rise", "fall")}
    return stage.CellResult(plan.name, corner, kinds, capacitance)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    plans = list(PLANS.values())
    results = {(plan.name, "tt_025C_1v80"): fake_result(plan) for plan in plans}
    path = tmp_path_factory.mktemp("lib") / library.FILE_NAME
    areas = {plan.name: 10.0 + number for number, plan in enumerate(plans)}
    library.write(path, "tt_025C_1v80", library.kit_header("tt_025C_1v80"), plans, results, areas)
    return path


def test_the_written_library_reads_back_with_its_pins_and_capacitances(written):
    cells = liberty.read_cells(written, list(PLANS))
    gate = cells["sky130_fd_sc_hd__dlxtp_1"]
    assert liberty.clock_pin(gate) == "GATE"
    assert gate.pins["GATE"].rise_capacitance == pytest.approx(2e-15) and gate.pins["GATE"].fall_capacitance == pytest.approx(1.5e-15)
    assert liberty.transition_index(written, "sky130_fd_sc_hd__dlclkp_2", "CLK") == pytest.approx([10e-12, 100e-12, 1e-9])
    assert liberty.thresholds(written) == VALUES


def test_the_written_tables_keep_their_values_and_axes(written):
    parsed = parse_liberty(written.read_text())
    cell = parsed.get_group("cell", "sky130_fd_sc_hd__dfxbp_1")
    q_n = [pin for pin in cell.get_groups("pin") if pin.args[0] == "Q_N"][0]
    table = q_n.get_group("timing").get_group("cell_fall")
    values = table.get_array("values")
    # dfxbp_1's second arc is CLK to Q_N, its falling delay the first of the fall tables
    assert values.shape == (3, 2)
    assert values[0][0] == pytest.approx(0.1 * 101) and values[2][1] == pytest.approx(0.1 * 113)


def test_opensta_reads_the_written_library_with_no_warning(written, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written}\nputs nodred_read_done\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    text = done.stdout + done.stderr
    assert done.returncode == 0 and "nodred_read_done" in text and not re.search(r"(?i)warning|error", text), text


def test_a_cell_without_its_pin_capacitance_is_not_written(tmp_path):
    plan = PLANS["sky130_fd_sc_hd__dfxbp_1"]
    result = fake_result(plan)
    del result.capacitance["D", "fall"]
    with pytest.raises(library.LibraryError, match="pin D has no measured capacitance"):
        library.write(tmp_path / "x.lib", "tt_025C_1v80", library.kit_header("tt_025C_1v80"), [plan],
                      {(plan.name, "tt_025C_1v80"): result}, {plan.name: 1.0})


def test_the_kit_header_gives_units_thresholds_and_conditions():
    found = liberty.header(liberty.kit_library("ss_100C_1v60"))
    assert found.units["time_unit"] == "1ns" and found.capacitive_load_unit == (1.0, "pf")
    assert found.conditions == {"process": 1.0, "temperature": 100.0, "voltage": 1.6}
    assert found.conditions_name == "ss_100C_1v60"


def test_a_header_missing_an_attribute_names_its_file_and_line(tmp_path):
    text = liberty.kit_library("tt_025C_1v80").read_text(encoding="latin-1")
    path = tmp_path / "broken.lib"
    path.write_text(text.replace('    voltage_unit : "1V";\n', "", 1), encoding="latin-1")
    with pytest.raises(liberty.LibertyError, match=rf"^{re.escape(str(path))}:\d+: .*voltage_unit"):
        liberty.header(path)


def test_a_garbled_operating_voltage_names_its_line(tmp_path):
    text = liberty.kit_library("tt_025C_1v80").read_text(encoding="latin-1")
    path = tmp_path / "broken.lib"
    path.write_text(text.replace("voltage : 1.8000000000;", "voltage : high;", 1), encoding="latin-1")
    with pytest.raises(liberty.LibertyError, match=rf"^{re.escape(str(path))}:\d+: operating_conditions voltage 'high'"):
        liberty.header(path)


# the stage's configuration and pending rows

def config(tmp_path, text):
    path = tmp_path / "clock_cells.toml"
    cells = ", ".join(f'"{name}"' for name in PLANS)
    path.write_text(f"[library]\ncells = [{cells}]\n{text}")
    return path


def test_the_view_is_read_from_the_configuration(tmp_path):
    assert build.view(config(tmp_path, 'parasitics = "c"\n'))[1] == "signoff"
    entries = "".join(f'[[cell]]\nname = "{name}"\nnetlist = "build/cells/{{corner}}/{name}.spice"\n' for name in PLANS)
    assert build.view(config(tmp_path, entries))[1] == "corner"


@pytest.mark.parametrize("text", ['parasitics = "rc"\n', "", '[[cell]]\nname = "x"\nnetlist = "y"\n'])
def test_a_configuration_that_gives_no_single_view_fails(tmp_path, text):
    with pytest.raises(build.BuildError, match="must be given either"):
        build.view(config(tmp_path, text))


def test_a_configuration_with_other_cells_fails(tmp_path):
    path = tmp_path / "clock_cells.toml"
    path.write_text('[library]\ncells = ["sky130_fd_sc_hd__dlclkp_2"]\nparasitics = "c"\n')
    with pytest.raises(build.BuildError, match="not the six cells"):
        build.view(path)


def test_left_out_cells_and_corners_are_read_from_the_pending_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("clock_cells:liberty:sky130_fd_sc_hd__dfrtp_1/ss_100C_1v60/present  misses by 3.1% at ss\n"
                    "clock_cells:liberty:ff_n40C_1v95/present  kit median 12% at ff\n"
                    "nodred:reduce:tbr  is not built yet\n")
    assert build.left_out(path) == {("sky130_fd_sc_hd__dfrtp_1", "ss_100C_1v60"), (None, "ff_n40C_1v95")}


def test_a_grid_file_without_an_axis_fails(tmp_path):
    path = tmp_path / "grids.toml"
    path.write_text('[[grid]]\ncell = "a"\nkind = "b"\ncorner = "c"\nslews_ps = [1, 2]\n')
    with pytest.raises(stage.StageError, match="grid 1 lacks 'loads_ff'"):
        stage.read_grids(path)


def test_the_committed_grids_cover_every_arc_at_every_corner():
    found = stage.read_grids()
    for plan in PLANS.values():
        for arc in plan.arcs:
            for corner in corners.load():
                assert (plan.name, arc.kind.name, corner.name) in found


# the simulator settings against a fine fixed step, at the fast corner's smallest load

FF = corners.load()[2]
FLOP = PLANS["sky130_fd_sc_hd__dfxbp_1"]


@pytest.fixture(scope="module")
def flop_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop")
    done = subprocess.run(["signoff", "extract", "signoff/clock_cells.toml", FLOP.name, "--to", str(folder),
                           "--out", str(folder / "log")], cwd=flow.ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / f"{FLOP.name}.spice"


def test_transitions_at_the_smallest_load_agree_with_a_fine_step(flop_netlist, tmp_path, monkeypatch):
    values = liberty.thresholds(liberty.kit_library(FF.name))
    runs = [arcs.Run(f"g{number}", FLOP.arcs[0].kind, slew, 0.5e-15) for number, slew in enumerate((10e-12, 100e-12))]
    ours = deck.simulate(FLOP, FF, flop_netlist, runs, values, 1e-10, tmp_path / "ours")
    monkeypatch.setattr(deck, "STEP_LIMIT", 0.25e-12)
    monkeypatch.setattr(deck, "RELTOL", 1e-6)
    fine = deck.simulate(FLOP, FF, flop_netlist, runs, values, 1e-10, tmp_path / "fine")
    for run in runs:
        for table, value in fine[run.tag].items():
            assert ours[run.tag][table] == pytest.approx(value, abs=0.2e-12), (run.tag, table)


# the library's clock pin capacitance as a lumped load, against real sink cells

@pytest.mark.xfail(strict=True, raises=AssertionError, reason="eight lumped dfrtp_1 clock pins make dlclkp_2's delay 3.1% (rise) and 1.5% "
                                       "(fall) longer than eight real sinks; listed in signoff/pending")
def test_lumped_clock_pins_load_the_gating_cell_as_real_sinks_do(tmp_path):
    cells = ["sky130_fd_sc_hd__dlclkp_2", "sky130_fd_sc_hd__dfrtp_1"]
    done = subprocess.run(["signoff", "extract", "signoff/clock_cells.toml", *cells, "--to", str(tmp_path),
                           "--out", str(tmp_path / "log")], cwd=flow.ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    flop = liberty.read_cells(flow.clock_library("tt_025C_1v80"), cells[1:])[cells[1]].pins["CLK"]
    text = (CASES / "lumped_pins.sp").read_text().replace("PDK_ROOT", os.environ["PDK_ROOT"])
    text = text.replace("GATING", str(tmp_path / f"{cells[0]}.spice")).replace("FLOP", str(tmp_path / f"{cells[1]}.spice"))
    text = text.replace("RISE", repr(flop.rise_capacitance)).replace("FALL", repr(flop.fall_capacitance))
    (tmp_path / "lumped_pins.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "lumped_pins.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    assert set(found) == {"real_rise", "real_fall", "lumped_rise", "lumped_fall"}, done.stdout[-2000:]
    for edge in ("rise", "fall"):
        real = found[f"real_{edge}"]
        assert abs(found[f"lumped_{edge}"] - real) <= max(0.01 * real, 1e-12), edge


def missing_result(cell, corner, missed=False, failed=None):
    kind = stage.KindResult([1e-12, 2e-12], [1e-15, 2e-15], missed=missed)
    return stage.CellResult(cell, corner, {"k": kind}, failed=failed)


def test_a_missed_or_failed_cell_must_be_listed_unless_its_corner_is():
    results = {("a", "tt_025C_1v80"): missing_result("a", "tt_025C_1v80", missed=True),
               ("b", "tt_025C_1v80"): missing_result("b", "tt_025C_1v80", missed=True, failed="no value"),
               ("c", "tt_025C_1v80"): missing_result("c", "tt_025C_1v80"),
               ("a", "ss_100C_1v60"): missing_result("a", "ss_100C_1v60", missed=True)}
    assert build.unlisted_misses(results, set()) == [("a", "ss_100C_1v60"), ("a", "tt_025C_1v80"),
                                                     ("b", "tt_025C_1v80")]
    assert build.unlisted_misses(results, {("a", "tt_025C_1v80"), (None, "ss_100C_1v60")}) == [("b", "tt_025C_1v80")]


def test_saved_results_give_the_same_library(written, tmp_path):
    plans = list(PLANS.values())
    results = {(plan.name, "tt_025C_1v80"): fake_result(plan) for plan in plans}
    again = stage.results_from(json.loads(json.dumps(stage.results_data(results))))
    path = tmp_path / library.FILE_NAME
    areas = {plan.name: 10.0 + number for number, plan in enumerate(plans)}
    library.write(path, "tt_025C_1v80", library.kit_header("tt_025C_1v80"), plans, again, areas)
    assert path.read_text() == written.read_text()
