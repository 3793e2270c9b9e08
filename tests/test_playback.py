import math
import os
import re
import subprocess
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from nodred import (cases, choose, corners, flow, liberty, netlist, ngspice, passivity, playback, reduce, reduced,
                    subckt, validation)
from nodred.cases import ROOT
from nodred.playback import LAST, Net, PlaybackError, Sink
from nodred.prima import Expansion, prima

CASES = Path(__file__).parent / "cases" / "playback"
KIT_SPICE = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
DRIVERS = ("sky130_fd_sc_hd__dlclkp_2", "sky130_fd_sc_hd__sdlclkp_4")
DLCLKP, SDLCLKP = DRIVERS
TT, SS, FF = "tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"
CORNERS = {corner.name: corner for corner in corners.load()}


def thresholds(rise=(20.0, 80.0), fall=(20.0, 80.0), derate=1.0, inputs=(50.0, 50.0)):
    return {"input_threshold_pct_rise": inputs[0], "input_threshold_pct_fall": inputs[1],
            "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
            "slew_lower_threshold_pct_rise": rise[0], "slew_upper_threshold_pct_rise": rise[1],
            "slew_lower_threshold_pct_fall": fall[0], "slew_upper_threshold_pct_fall": fall[1],
            "slew_derate_from_library": derate}


# two small driver grids for the point checks: last slew intervals 1000 to 2000 ps and 1200 to 2500 ps, last load
# interval 20 to 40 fF, and a 0 to 100% ramp of the slew over 0.6
GRIDS = {"drvcell": (10e-12, 100e-12, 1000e-12, 2000e-12), "othercell": (10e-12, 150e-12, 1200e-12, 2500e-12)}
RAMPS = (0.0, 5e-12, 50e-12, 500e-12)
LOADS = (0.0, 20e-15, 10e-15)
BASE = [(1500e-12, 30e-15)]


def check(*extra, values=None):
    playback.check_points(BASE + list(extra), GRIDS, values or thresholds(), RAMPS, LOADS)


# validation points

@pytest.mark.parametrize("value", [100e-12, 1000e-12, 150e-12, 1200e-12])
def test_a_slew_within_one_percent_of_either_driver_s_index_fails_on_either_side(value):
    for factor in (1.0099, 0.9901):
        with pytest.raises(PlaybackError, match="Liberty slew index"):
            check((value * factor, 15e-15))
    check((value * 1.0101, 15e-15), (value * 0.9899, 5e-15))


def test_a_ramp_within_one_percent_of_a_training_or_validation_ramp_fails_on_either_side():
    for factor in (1.0099, 0.9901):
        with pytest.raises(PlaybackError, match="training or validation ramp"):
            check((500e-12 * 0.6 * factor, 15e-15))
    check((500e-12 * 0.6 * 1.0101, 15e-15), (500e-12 * 0.6 * 0.9899, 5e-15))


@pytest.mark.parametrize("values, slew", [
    (thresholds(rise=(20.0, 80.0), fall=(10.0, 90.0)), 300e-12),
    (thresholds(rise=(20.0, 80.0), fall=(10.0, 90.0)), 400e-12),
    (thresholds(rise=(10.0, 90.0), fall=(20.0, 80.0)), 400e-12),
    (thresholds(derate=0.5), 600e-12),
], ids=["rise", "fall", "rise of the other span", "derated"])
def test_the_ramp_of_either_edge_is_checked_with_its_own_thresholds(values, slew):
    with pytest.raises(PlaybackError, match=r"of 5e-10 of a training or validation ramp"):
        check((slew, 15e-15), values=values)
    check((slew * 1.05, 15e-15), values=values)


@pytest.mark.parametrize("value", [20e-15, 10e-15])
def test_a_load_within_a_femtofarad_of_a_training_or_validation_load_fails_on_either_side(value):
    for offset in (0.99e-15, -0.99e-15):
        with pytest.raises(PlaybackError, match="training or validation load"):
            check((700e-12, value + offset))
    check((700e-12, value + 1.01e-15), (400e-12, value - 1.01e-15))


def test_a_load_near_nothing_is_the_training_load():
    for load in (0.0, 0.99e-15):
        with pytest.raises(PlaybackError, match="training or validation load"):
            check((700e-12, load))
    check((700e-12, 1.01e-15))


def test_a_load_near_the_top_of_the_load_axis_fails():
    with pytest.raises(PlaybackError, match="of 4e-14 of the load axis"):
        check((700e-12, 39.2e-15))
    check((700e-12, 38.9e-15))


def test_a_load_within_one_percent_of_a_large_axis_value_fails_beyond_the_femtofarad():
    axis = (0.0, 200e-15, 400e-15)
    for factor in (1.0099, 0.9901):
        with pytest.raises(PlaybackError, match="of 2e-13 of the load axis"):
            playback.check_points([(1500e-12, 300e-15), (700e-12, 200e-15 * factor)], GRIDS, thresholds(), RAMPS,
                                  LOADS, axis)
    playback.check_points([(1500e-12, 300e-15), (700e-12, 200e-15 * 1.0101), (400e-12, 200e-15 * 0.9899)], GRIDS,
                          thresholds(), RAMPS, LOADS, axis)


def test_a_repeated_point_or_an_empty_set_fails():
    with pytest.raises(PlaybackError, match="repeat"):
        check(BASE[0])
    with pytest.raises(PlaybackError, match="empty"):
        playback.check_points([], GRIDS, thresholds(), RAMPS, LOADS)


@pytest.mark.parametrize("point", [
    (math.nan, 15e-15), (300e-12, math.nan), (math.inf, 15e-15), (-300e-12, 15e-15), (300e-12, -15e-15),
    (1, 15e-15), (300e-12, 0), (None, 15e-15), (300e-12, None), ("300e-12", 15e-15), (LAST, 15e-15),
])
def test_a_garbled_slew_or_load_fails(point):
    with pytest.raises(PlaybackError, match="positive slew"):
        check(point)


@pytest.mark.parametrize("point", [(5e-12, 15e-15), (2600e-12, 15e-15), (700e-12, 50e-15)])
def test_a_point_outside_the_axes_fails(point):
    with pytest.raises(PlaybackError, match="outside the axes"):
        check(point)


def test_a_set_without_a_slew_in_the_last_interval_of_each_driver_s_grid_fails():
    with pytest.raises(PlaybackError, match="last interval of the Liberty index of othercell, 1.2e-09 to 2.5e-09 s"):
        playback.check_points([(1100e-12, 30e-15), (700e-12, 15e-15)], GRIDS, thresholds(), RAMPS, LOADS)
    with pytest.raises(PlaybackError, match="last interval of the Liberty index of drvcell, 1e-09 to 2e-09 s"):
        playback.check_points([(2200e-12, 30e-15), (700e-12, 15e-15)], GRIDS, thresholds(), RAMPS, LOADS)
    playback.check_points([(1100e-12, 30e-15), (2200e-12, 15e-15)], GRIDS, thresholds(), RAMPS, LOADS)


def test_a_set_without_a_load_in_the_last_interval_of_the_load_axis_fails():
    with pytest.raises(PlaybackError, match="last interval of the load axis"):
        playback.check_points([(1500e-12, 15e-15), (700e-12, 5e-15)], GRIDS, thresholds(), RAMPS, LOADS)


# the points of a corner

def test_last_is_the_middle_of_the_last_interval_that_every_driver_shares():
    grids = {"cell_a": (10e-12, 500e-12, 2000e-12), "cell_b": (10e-12, 800e-12, 3000e-12)}
    spec = [(35e-12, 4e-15), (LAST, 30e-15), (LAST, 14e-15)]
    for ordered in (grids, dict(reversed(grids.items()))):
        found = playback.corner_points(spec, ordered)
        # the shared interval is 800 to 2000 ps, whose geometric middle is 1264.9 ps
        assert found == [(35e-12, 4e-15), (pytest.approx(1.26e-9, rel=1e-12), 30e-15),
                         (pytest.approx(1.26e-9, rel=1e-12), 14e-15)]


def test_a_spec_without_last_is_kept_as_it_is():
    spec = [(35e-12, 4e-15), (180e-12, 30e-15)]
    assert playback.corner_points(spec, GRIDS) == spec


@pytest.mark.parametrize("grids", [
    {"cell_a": (10e-12, 100e-12, 500e-12), "cell_b": (10e-12, 800e-12, 3000e-12)},
    {"cell_a": (10e-12, 200e-12, 800e-12), "cell_b": (10e-12, 800e-12, 3000e-12)},
], ids=["apart", "touching"])
def test_grids_that_share_no_last_interval_fail(grids):
    for ordered in (grids, dict(reversed(grids.items()))):
        with pytest.raises(PlaybackError, match=r"grids \['cell_a', 'cell_b'\] share no last interval"):
            playback.corner_points(playback.CI_POINTS, ordered)


@pytest.mark.parametrize("middle, wanted", [
    (1.2346e-9, 1.23e-9), (1.2354e-9, 1.24e-9), (987.96e-12, 988e-12), (99.96e-12, 100e-12), (10.04e-12, 10e-12),
])
def test_last_is_rounded_to_three_digits(middle, wanted):
    grids = {"cell_a": (1e-12, middle / 1.5, middle * 1.5)}
    assert playback.corner_points([(LAST, 30e-15)], grids)[0][0] == pytest.approx(wanted, rel=1e-12)


def test_last_is_exactly_the_three_digit_value():
    grids = {"cell_a": (1e-12, 650.7e-12, 1500e-12)}
    assert playback.corner_points([(LAST, 30e-15)], grids)[0][0] == 988e-12


@pytest.mark.parametrize("step, grids", [
    (playback.corner_points, {"cell_a": (10e-12,)}), (playback.corner_points, {}), (playback.check_points, {}),
], ids=["corner points of one value", "corner points of no driver", "check of no driver"])
def test_a_grid_too_short_for_a_last_interval_fails_as_a_playback_error(step, grids):
    with pytest.raises(PlaybackError):
        if step is playback.corner_points:
            playback.corner_points(playback.CI_POINTS, grids)
        else:
            playback.check_points(BASE, grids, thresholds(), RAMPS, LOADS)


@pytest.fixture(scope="module")
def kit_grids():
    return {corner: playback.slew_grids(DRIVERS, corner) for corner in CORNERS}


@pytest.mark.parametrize("corner, last", [(TT, 988e-12), (SS, 2.98e-9), (FF, 988e-12)])
def test_last_of_the_kit_is_the_middle_of_each_corner_s_last_interval(kit_grids, corner, last):
    # 650.7 to 1500 ps at tt and ff, 1.775 to 5 ns at ss, the same for both drivers
    lows, highs = ({grid[index] for grid in kit_grids[corner].values()} for index in (-2, -1))
    assert len(lows) == len(highs) == 1
    assert math.sqrt(lows.pop() * highs.pop()) == pytest.approx(last, rel=2e-3)
    assert playback.corner_points([(LAST, 30e-15)], kit_grids[corner])[0][0] == pytest.approx(last, rel=1e-12)


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("spec", [playback.CI_POINTS, playback.FULL_POINTS], ids=["ci", "full"])
def test_the_committed_points_pass_at_every_corner(kit_grids, corner, spec):
    points = playback.corner_points(spec, kit_grids[corner])
    playback.check_points(points, kit_grids[corner], playback.common_thresholds([corner]), list(choose.TRAINING_RAMPS),
                          list(choose.TRAINING_LOADS) + [validation.EXTRA_LOAD])


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("spec", [playback.CI_POINTS, playback.FULL_POINTS], ids=["ci", "full"])
def test_the_committed_points_stay_clear_of_the_kit_grid_and_the_training_values(kit_grids, corner, spec):
    grids = kit_grids[corner]
    union = sorted({value for grid in grids.values() for value in grid})
    values = playback.common_thresholds([corner])
    loads = list(choose.TRAINING_LOADS) + [validation.EXTRA_LOAD] + list(playback.LOAD_AXIS)
    points = playback.corner_points(spec, grids)
    for slew, load in points:
        assert union[0] < slew < union[-1] and playback.LOAD_AXIS[0] < load < playback.LOAD_AXIS[-1]
        assert all(abs(slew - value) > 0.01 * value for value in union)
        for edge in playback.EDGES:
            assert all(abs(playback.ramp(slew, values, edge) - value) > 0.01 * value for value in choose.TRAINING_RAMPS)
        assert all(abs(load - value) > max(0.01 * value, 1e-15) for value in loads)
    assert all(any(grid[-2] < slew < grid[-1] for slew, _ in points) for grid in grids.values())
    assert any(playback.LOAD_AXIS[-2] < load < playback.LOAD_AXIS[-1] for _, load in points)


def test_the_flow_takes_each_corner_s_own_last_slew():
    found = flow.playback_points(playback.CI_POINTS, list(DRIVERS), corners.load(), list(choose.TRAINING_RAMPS))
    assert list(found) == list(CORNERS)
    for corner, last in ((TT, 988e-12), (SS, 2.98e-9), (FF, 988e-12)):
        assert found[corner][:2] == [(35e-12, 4e-15), (180e-12, 14e-15)]
        assert found[corner][2] == (pytest.approx(last, rel=1e-12), 30e-15)


def test_the_flow_refuses_a_point_that_touches_one_corner_s_grid():
    # 224.7 ps lies within 1% of 223.6 ps of the ss index and clear of the tt and ff indexes
    spec = (*playback.CI_POINTS, (223.6e-12 * 1.005, 4e-15))
    grids = playback.slew_grids(DRIVERS, TT)
    playback.check_points(playback.corner_points(spec, grids), grids, playback.common_thresholds([TT]),
                          list(choose.TRAINING_RAMPS), list(choose.TRAINING_LOADS))
    with pytest.raises(flow.FlowError, match="of 2.236e-10 of the Liberty slew index"):
        flow.playback_points(spec, list(DRIVERS), corners.load(), list(choose.TRAINING_RAMPS))


def test_a_point_refused_at_one_corner_names_the_corner():
    spec = (*playback.CI_POINTS, (223.6e-12 * 1.005, 4e-15))
    with pytest.raises(flow.FlowError, match=f"corner {SS}: playback points"):
        flow.playback_points(spec, list(DRIVERS), corners.load(), list(choose.TRAINING_RAMPS))


# liberty slew index

def test_the_transition_index_takes_only_the_delay_tables_of_the_clock_arcs():
    found = liberty.transition_index(CASES / "gating_ns.lib", "gate_two_arcs", "CLK")
    assert found == pytest.approx([0.01e-9, 0.1e-9, 0.2e-9, 1.5e-9], rel=1e-12)


@pytest.mark.parametrize("cell, message", [
    ("gate_load_first", "does not index input_net_transition first"),
    ("gate_no_clock_arc", "no delay table related to pin 'CLK'"),
    ("gate_garbled_index", "not a list of numbers"),
])
def test_a_cell_without_a_clean_clock_index_fails(cell, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.transition_index(CASES / "gating_ns.lib", cell, "CLK")


def test_a_missing_cell_has_no_index():
    with pytest.raises(liberty.LibertyError, match="not found"):
        liberty.transition_index(CASES / "gating_ns.lib", "gate_absent", "CLK")


@pytest.fixture
def two_libraries(monkeypatch):
    files = {TT: CASES / "gating_ns.lib", SS: CASES / "gating_ps.lib"}
    monkeypatch.setattr(liberty, "kit_library", lambda corner, pdk_root=None: files[corner])


def test_each_corner_s_grids_come_from_its_own_library_in_seconds(two_libraries):
    assert playback.slew_grids(["gate_two_arcs"], SS) == {"gate_two_arcs": pytest.approx([10e-12, 400e-12, 2000e-12],
                                                                                       rel=1e-12)}
    assert playback.slew_grids(["gate_two_arcs"], TT) == {
        "gate_two_arcs": pytest.approx([10e-12, 100e-12, 200e-12, 1500e-12], rel=1e-12)}


def test_the_slew_grids_fail_on_a_cell_without_a_clock_arc(two_libraries):
    with pytest.raises(liberty.LibertyError, match="no delay table"):
        playback.slew_grids(["gate_two_arcs", "gate_no_clock_arc"], TT)


# clock ramp

def test_a_ramp_spans_the_liberty_slew_over_the_threshold_span():
    values = thresholds()
    for edge in playback.EDGES:
        assert playback.ramp(180e-12, values, edge) == pytest.approx(180e-12 / 0.6, rel=1e-12)


def test_a_ramp_takes_each_edge_s_own_thresholds_and_the_derate():
    values = thresholds(rise=(10.0, 90.0), fall=(30.0, 70.0), derate=0.5)
    assert playback.ramp(180e-12, values, "rise") == pytest.approx(180e-12 * 0.5 / 0.8, rel=1e-12)
    assert playback.ramp(180e-12, values, "fall") == pytest.approx(180e-12 * 0.5 / 0.4, rel=1e-12)
    values = thresholds(rise=(30.0, 70.0), fall=(10.0, 90.0), derate=0.5)
    assert playback.ramp(180e-12, values, "fall") == pytest.approx(180e-12 * 0.5 / 0.8, rel=1e-12)


# cell pins

def test_pins_follow_continuation_lines_and_skip_parameters():
    assert playback.pins(CASES / "heads.spice", "one_line") == ["A", "B", "C"]
    assert playback.pins(CASES / "heads.spice", "continued") == ["CLK", "GATE", "VGND", "VPWR", "GCLK"]
    assert playback.pins(CASES / "heads.spice", "with_parameters") == ["A", "B"]


def test_the_params_keyword_ends_the_pins():
    assert playback.pins(CASES / "heads.spice", "with_params_keyword") == ["A", "B"]
    assert playback.pins(CASES / "heads.spice", "params_continued") == ["A", "B", "C"]


def test_a_missing_cell_has_no_pins():
    with pytest.raises(PlaybackError, match=r"heads.spice: no .subckt absent"):
        playback.pins(CASES / "heads.spice", "absent")


KIT_PINS = {
    "sky130_fd_sc_hd__dlclkp_2": (["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"], "CLK"),
    "sky130_fd_sc_hd__sdlclkp_4": (["CLK", "GATE", "SCE", "VGND", "VNB", "VPB", "VPWR", "GCLK"], "CLK"),
    "sky130_fd_sc_hd__dfrtp_1": (["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"], "CLK"),
    "sky130_fd_sc_hd__sdfxtp_2": (["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"], "CLK"),
    "sky130_fd_sc_hd__dlxtp_1": (["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"], "GATE"),
    "sky130_fd_sc_hd__dfxbp_1": (["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"], "CLK"),
}

# the node each pin takes: the gating cell enabled, scan and data low, reset released, supplies on their rails
TIED = {"GATE": "supply", "SCE": "0", "SCD": "0", "D": "0", "RESET_B": "supply",
        "VGND": "0", "VNB": "0", "VPB": "supply", "VPWR": "supply"}


@pytest.mark.parametrize("cell", KIT_PINS)
def test_every_pin_of_each_kit_cell_is_connected(cell):
    wanted, clock = KIT_PINS[cell]
    found = playback.pins(KIT_SPICE, cell)
    assert found == wanted
    assigned = {clock: "clock_node"} | ({"GCLK": "driver_node"} if "GCLK" in found else {})
    nodes = playback.connect(cell, found, assigned, "here").split()
    assert len(nodes) == len(found)
    for pin, node in zip(found, nodes):
        if pin in assigned:
            assert node == assigned[pin]
        elif pin in ("Q", "Q_N"):
            assert node == f"here__{pin.lower()}"
        else:
            assert node == TIED[pin]


def test_every_sink_cell_of_the_kit_has_a_q_output_and_a_data_input_tied_low():
    sinks = [cell for cell, (pins, _) in KIT_PINS.items() if "GCLK" not in pins]
    assert len(sinks) == 4
    for cell in sinks:
        found = playback.pins(KIT_SPICE, cell)
        nodes = dict(zip(found, playback.connect(cell, found, {KIT_PINS[cell][1]: "clock_node"}, "here").split()))
        assert nodes["Q"] == "here__q" and nodes["D"] == "0"
        assert nodes.get("SCE", "0") == "0" and nodes.get("RESET_B", "supply") == "supply"


def test_a_cell_with_a_pin_the_deck_cannot_tie_fails():
    with pytest.raises(PlaybackError, match="cell_x: pin SLEEP_B"):
        playback.connect("cell_x", ["CLK", "SLEEP_B", "VGND"], {"CLK": "clk"}, "here")


def test_an_assigned_pin_that_the_cell_lacks_fails():
    pins = playback.pins(KIT_SPICE, "sky130_fd_sc_hd__dlxtp_1")
    with pytest.raises(PlaybackError, match="sky130_fd_sc_hd__dlxtp_1: no pin CLK"):
        playback.connect("sky130_fd_sc_hd__dlxtp_1", pins, {"CLK": "clk"}, "here")


# deck text

SMALL_PINS = {"drvcell": ["CLK", "GATE", "VGND", "VPWR", "GCLK"],
              "ffcell": ["CLK", "D", "VGND", "VPWR", "Q"],
              "latchcell": ["D", "GATE", "VGND", "VPWR", "Q"]}
NET_A = Net("neta", "drvcell", "drv_GCLK", "GCLK",
            [Sink("s1_CLK", "ffcell", "CLK"), Sink("s2_GATE", "latchcell", "GATE")], ["neta_q4", "neta_q9"])
NET_B = Net("netb", "drvcell", "drv_GCLK", "GCLK", [Sink("s1_CLK", "ffcell", "CLK")], ["netb_q3"])
TT_POINTS = [(35e-12, 4e-15), (1000e-12, 30e-15)]
SS_POINTS = [(50e-12, 4e-15), (2980e-12, 30e-15)]
TT_SETTLES, SS_SETTLES = [1.5e-9, 2e-9], [2.5e-9, 3.5e-9]
SMALL_CORNERS = [(TT, 1.8, TT_SETTLES, TT_POINTS), (SS, 1.6, SS_SETTLES, SS_POINTS)]
UNEVEN = thresholds(rise=(20.0, 80.0), fall=(10.0, 90.0), inputs=(45.0, 55.0))


@pytest.fixture
def uneven(monkeypatch):
    table = {TT: UNEVEN, SS: UNEVEN}
    monkeypatch.setattr(liberty, "kit_library", lambda corner, pdk_root=None: corner)
    monkeypatch.setattr(liberty, "thresholds", lambda path: dict(table[path]))
    return table


def small_deck(**changes):
    arguments = {"nets": [NET_A, NET_B], "corners": SMALL_CORNERS, "listed": {("neta_q9", SS)},
                 "cell_pins": SMALL_PINS} | changes
    return playback.deck_text(**arguments).splitlines()


def test_every_copy_has_its_driver_net_sinks_and_extra_loads(uneven):
    wanted = set()
    for net, subckts in ((NET_A, ["neta", "neta_q4", "neta_q9"]), (NET_B, ["netb", "netb_q3"])):
        for copy, name in zip(["full", *[model.split("_")[-1] for model in subckts[1:]]], subckts):
            tag = f"{net.name}__{copy}"
            wanted.add(f"Xdriver__{tag} clk supply 0 supply {tag}__drv_gclk drvcell")
            wanted.add(f"X{tag} {tag}__drv_gclk {' '.join(f'{tag}__{sink.port.lower()}' for sink in net.sinks)} {name}")
            wanted.add(f"Xsink__{tag}__s1_clk {tag}__s1_clk 0 0 supply {tag}__s1_clk__q ffcell")
            wanted.add(f"Cextra__{tag}__s1_clk {tag}__s1_clk 0 {{extra_load}}")
            if net is NET_A:
                wanted.add(f"Xsink__{tag}__s2_gate 0 {tag}__s2_gate 0 supply {tag}__s2_gate__q latchcell")
                wanted.add(f"Cextra__{tag}__s2_gate {tag}__s2_gate 0 {{extra_load}}")
    lines = small_deck()
    instances = [line for line in lines if re.match(r"[XC]\w+ ", line)]
    assert len(instances) == len(set(instances)) == len(wanted) == 26
    assert set(instances) == wanted


def test_every_sink_the_q_of_its_cell_and_every_driver_pin_are_saved(uneven):
    lines = small_deck()
    saved = [line for line in lines if line.startswith(".save ")]
    assert saved[0] == ".save v(clk)"
    assert ".save v(neta__q9__s2_gate) v(neta__q9__s2_gate__q)" in saved
    assert ".save v(neta__q9__drv_gclk)" in saved and ".save v(netb__full__drv_gclk)" in saved
    assert len(saved) == 1 + 8 + 5


def corner_block(lines, vdd):
    start = lines.index(f"if abs(supply_voltage - {vdd}) lt 1e-6")
    return lines[start + 1:lines.index("end", start)]


def test_each_corner_block_sets_its_index_and_only_its_own_listed_models(uneven):
    lines = small_deck()
    assert corner_block(lines, 1.8) == ["let corner_index = 1", "let listed__neta_q4 = 0",
                                        "let listed__neta_q9 = 0", "let listed__netb_q3 = 0"]
    assert corner_block(lines, 1.6) == ["let corner_index = 2", "let listed__neta_q4 = 0",
                                        "let listed__neta_q9 = 1", "let listed__netb_q3 = 0"]
    assert corner_block(small_deck(listed=set()), 1.6)[2] == "let listed__neta_q9 = 0"


def test_the_deck_takes_each_threshold_from_the_liberty_header(uneven):
    lines = small_deck()
    for name, fraction in (("clock_rise", 0.45), ("clock_fall", 0.55), ("sink_rise", 0.45), ("sink_fall", 0.55),
                           ("lower_rise", 0.2), ("upper_rise", 0.8), ("lower_fall", 0.1), ("upper_fall", 0.9),
                           ("driver_rise", 0.5), ("driver_fall", 0.5)):
        assert f"let {name} = {fraction!r}*supply_voltage" in lines


@pytest.mark.parametrize("derate", [0.5, 2.0])
def test_a_slew_derate_other_than_one_is_refused(uneven, tmp_path, derate):
    for corner in (TT, SS):
        uneven[corner] = UNEVEN | {"slew_derate_from_library": derate}
    with pytest.raises(PlaybackError, match=f"slew_derate_from_library is {derate:g}"):
        small_deck()
    with pytest.raises(PlaybackError, match="slew_derate_from_library"):
        playback.write_bench(tmp_path / "playback.sp", [NET_A, NET_B], SMALL_CORNERS, set(), SMALL_PINS,
                             configuration(tmp_path, ALL_NAMES))
    assert not (tmp_path / "playback.sp").exists()


def test_a_slew_derate_refusal_names_the_corners(uneven):
    for corner in (TT, SS):
        uneven[corner] = UNEVEN | {"slew_derate_from_library": 0.5}
    with pytest.raises(PlaybackError, match=TT):
        small_deck()


def slew_blocks(lines):
    """{(point, corner index): lines} of the blocks that set each corner's slew at each point."""
    found, point = {}, None
    for number, line in enumerate(lines):
        if match := re.match(r"\* point (\d+): ", line):
            point = int(match.group(1))
        elif (match := re.fullmatch(r"if corner_index eq (\d+)", line)) and point is not None:
            found[point, int(match.group(1))] = lines[number + 1:lines.index("end", number)]
    return found


def test_each_corner_sets_its_own_ramps_and_settling_time_at_each_point(uneven):
    blocks = slew_blocks(small_deck())
    assert sorted(blocks) == [(1, 1), (1, 2), (2, 1), (2, 2)]
    for index, points, settles in ((1, TT_POINTS, TT_SETTLES), (2, SS_POINTS, SS_SETTLES)):
        for point, (slew, _) in enumerate(points, 1):
            block = blocks[point, index]
            assert block[0] == f"* {slew * 1e12:g} ps input slew"
            assert block[1] == f"let settle = {settles[point - 1]!r}"
            ramps = [float(line.rpartition("= ")[2]) for line in block[2:]]
            assert [line.rpartition(" = ")[0] for line in block[2:]] == [
                "let ramp_rise", "let ramp_fall", "alterparam ramp_rise", "alterparam ramp_fall"]
            assert ramps == pytest.approx([slew / 0.6, slew / 0.8] * 2, rel=1e-15)


def alterations(lines, name):
    return [float(line.split("=")[1]) for line in lines if line.startswith(f"alterparam {name} = ")]


def test_each_point_sets_the_extra_load_that_every_corner_shares(uneven):
    lines = small_deck()
    assert alterations(lines, "extra_load") == [4e-15, 30e-15]
    assert "* point 2: 30 fF extra at every sink, and the slew and settling time of each corner" in lines


def test_each_point_has_three_clock_edges_and_runs_two_steps_past_the_stop_time(uneven):
    lines = small_deck()
    start = playback.START
    for line in ("let fall_start = {start!r} + ramp_rise + settle", "let rise_start = fall_start + ramp_fall + settle",
                 "let stop_time = rise_start + ramp_rise + settle", "let width = settle",
                 "let period = rise_start - {start!r}", f"let run_time = stop_time + 2*{playback.STEP_LIMIT!r}",
                 f"tran {playback.STEP_LIMIT!r} $&run_time 0 {playback.STEP_LIMIT!r}"):
        assert lines.count(line.format(start=start)) == 2
    assert f"Vclk clk 0 pulse(0 {{vdd}} {start!r} {{ramp_rise}} {{ramp_fall}} {{width}} {{period}})" in lines
    assert lines.index("let period = rise_start - 5e-11") < lines.index("alterparam period = $&period")


def test_every_copy_sink_and_point_has_its_measures_in_order(uneven):
    lines = small_deck()
    names = [line.split()[2] for line in lines if line.startswith("meas tran ")]
    copies = [("neta", "full"), ("neta", "q4"), ("neta", "q9"), ("netb", "full"), ("netb", "q3")]
    wanted = []
    for point in (1, 2):
        for net, copy in copies:
            wanted += [f"p{point}__{net}__{copy}__{quantity}" for quantity in playback.DRIVER_QUANTITIES]
            wanted += [f"p{point}__{net}__{copy}__{sink}__{quantity}"
                       for sink in (("s1_clk", "s2_gate") if net == "neta" else ("s1_clk",))
                       for quantity in playback.QUANTITIES]
        for net, copy in copies:
            if copy != "full":
                wanted += [f"p{point}__{net}__{copy}__{quantity}" for quantity in playback.DRIVER_SHIFTS]
                wanted += [f"p{point}__{net}__{copy}__{sink}__{quantity}"
                           for sink in (("s1_clk", "s2_gate") if net == "neta" else ("s1_clk",))
                           for quantity in playback.SHIFTS]
    assert names == wanted
    assert len(names) == 2 * (5 * 2 + 8 * 8 + 3 * 2 + 5 * 6)


@pytest.mark.parametrize("line", [
    "meas tran p1__neta__q4__s1_clk__state find v(neta__q4__s1_clk__q) at=$&fall_start",
    "meas tran p1__neta__q4__s1_clk__level_high find v(neta__q4__s1_clk) at=$&fall_start",
    "meas tran p1__neta__q4__s1_clk__level_low find v(neta__q4__s1_clk) at=$&rise_start",
    "meas tran p2__netb__q3__s1_clk__level_end find v(netb__q3__s1_clk) at=$&stop_time",
    "meas tran p2__neta__q9__s2_gate__delay_fall trig v(clk) val=$&clock_fall fall=1 "
    "targ v(neta__q9__s2_gate) val=$&sink_fall fall=1",
    "meas tran p2__neta__q9__s2_gate__slew_fall trig v(neta__q9__s2_gate) val=$&upper_fall fall=1 "
    "targ v(neta__q9__s2_gate) val=$&lower_fall fall=1",
    "meas tran p2__neta__q9__s2_gate__delay_rise trig v(clk) val=$&clock_rise rise=2 "
    "targ v(neta__q9__s2_gate) val=$&sink_rise rise=2",
    "meas tran p2__neta__q9__s2_gate__slew_rise trig v(neta__q9__s2_gate) val=$&lower_rise rise=2 "
    "targ v(neta__q9__s2_gate) val=$&upper_rise rise=2",
    "meas tran p1__netb__full__driver_rise trig v(clk) val=$&clock_rise rise=2 "
    "targ v(netb__full__drv_gclk) val=$&driver_rise rise=2",
    "meas tran p1__netb__full__driver_fall trig v(clk) val=$&clock_fall fall=1 "
    "targ v(netb__full__drv_gclk) val=$&driver_fall fall=1",
    "meas tran p2__neta__q9__s2_gate__shift_rise trig v(neta__full__s2_gate) val=$&sink_rise rise=2 "
    "targ v(neta__q9__s2_gate) val=$&sink_rise rise=2",
    "meas tran p2__neta__q9__s2_gate__lower_shift_fall trig v(neta__full__s2_gate) val=$&lower_fall fall=1 "
    "targ v(neta__q9__s2_gate) val=$&lower_fall fall=1",
    "meas tran p1__neta__q4__s1_clk__upper_shift_rise trig v(neta__full__s1_clk) val=$&upper_rise rise=2 "
    "targ v(neta__q4__s1_clk) val=$&upper_rise rise=2",
    "meas tran p1__netb__q3__driver_shift_fall trig v(netb__full__drv_gclk) val=$&driver_fall fall=1 "
    "targ v(netb__q3__drv_gclk) val=$&driver_fall fall=1",
], ids=["state", "level_high", "level_low", "level_end", "delay_fall", "slew_fall", "delay_rise", "slew_rise",
        "driver_rise", "driver_fall", "shift_rise", "lower_shift_fall", "upper_shift_rise", "driver_shift_fall"])
def test_each_measure_takes_its_own_edge_or_time(uneven, line):
    assert line in small_deck()


def test_every_measure_is_preset_just_before_it_is_taken(uneven):
    lines = small_deck()
    taken = [number for number, line in enumerate(lines) if line.startswith("meas tran ")]
    assert len(taken) == 220
    for number in taken:
        name = lines[number].split()[2]
        kind = name.split("__")[-1].rpartition("_")[0]
        preset = playback.SHIFT_PRESETS[kind] if "shift" in kind else playback.PRESETS[name.split("__")[2] == "full"]
        assert lines[number - 1] == f"let {name} = {preset!r}"
    assert playback.PRESETS == {True: -1.0, False: 1.0}
    assert playback.SHIFT_PRESETS == {"shift": 1.0, "lower_shift": -1.0, "upper_shift": 1.0, "driver_shift": 1.0}


def test_each_model_is_compared_with_its_own_full_net_under_its_own_flag(uneven):
    lines = small_deck()
    errors = [line for line in lines if line.startswith("let error = ")]
    assert len(errors) == 2 * (2 * 2 + 1) * 2
    at = lines.index("let error = abs(p2__neta__q9__s2_gate__shift_fall)")
    assert lines[at + 1] == "let bound = 0.05*p2__neta__full__s2_gate__delay_fall"
    assert lines[at + 5] == "let slew_error = abs(p2__neta__q9__s2_gate__upper_shift_fall - p2__neta__q9__s2_gate__lower_shift_fall)"
    assert lines[at + 6] == "let slew_bound = 0.05*p2__neta__full__s2_gate__slew_fall"
    assert "if listed__neta_q9 eq 1" in lines[at:at + 12]


def test_a_header_goes_right_after_the_title(uneven):
    text = playback.deck_text([NET_B], SMALL_CORNERS[:1], set(), SMALL_PINS, header="* header here")
    assert text.splitlines()[1] == "* header here"


@pytest.mark.parametrize("other", [1.8, 1.8 * (1 + 0.99 * playback.SUPPLY_RTOL),
                                   1.8 / (1 + 0.99 * playback.SUPPLY_RTOL)])
def test_corners_whose_supplies_the_deck_cannot_tell_apart_fail(uneven, other):
    for ordered in ([(TT, 1.8, TT_SETTLES, TT_POINTS), (SS, other, SS_SETTLES, SS_POINTS)],
                    [(SS, other, SS_SETTLES, SS_POINTS), (TT, 1.8, TT_SETTLES, TT_POINTS)]):
        with pytest.raises(PlaybackError, match="too close for the deck to tell them apart"):
            small_deck(corners=ordered)


@pytest.mark.parametrize("other", [1.8 * (1 + 1.01 * playback.SUPPLY_RTOL), 1.8 / (1 + 1.01 * playback.SUPPLY_RTOL)])
def test_corners_just_past_the_supply_tolerance_pass(uneven, other):
    for ordered in ([(TT, 1.8, TT_SETTLES, TT_POINTS), (SS, other, SS_SETTLES, SS_POINTS)],
                    [(SS, other, SS_SETTLES, SS_POINTS), (TT, 1.8, TT_SETTLES, TT_POINTS)]):
        small_deck(corners=ordered)


@pytest.mark.parametrize("points", [
    [(50e-12, 4e-15), (2980e-12, 31e-15)],
    [(50e-12, 30e-15), (2980e-12, 4e-15)],
    [(50e-12, 4e-15)],
    [(50e-12, 4e-15), (2980e-12, 30e-15), (700e-12, 14e-15)],
], ids=["other load", "loads swapped", "fewer points", "more points"])
def test_corners_whose_points_differ_in_load_or_count_fail(uneven, points):
    for ordered in ([(TT, 1.8, TT_SETTLES, TT_POINTS), (SS, 1.6, SS_SETTLES[:len(points)] + [3.5e-9] * (len(points) - 2), points)],
                    [(SS, 1.6, SS_SETTLES[:len(points)] + [3.5e-9] * (len(points) - 2), points), (TT, 1.8, TT_SETTLES, TT_POINTS)]):
        with pytest.raises(PlaybackError, match="different point loads"):
            small_deck(corners=ordered)


def test_corners_with_unequal_liberty_thresholds_fail(uneven):
    uneven[SS] = UNEVEN | {"slew_upper_threshold_pct_fall": 80.0}
    with pytest.raises(PlaybackError, match=f"thresholds of {SS} differ"):
        small_deck()


@pytest.mark.parametrize("changes", [
    {"nets": []}, {"corners": []}, {"corners": [(TT, 1.8, [], [])]},
    {"corners": [(TT, 1.8, TT_SETTLES, TT_POINTS), (SS, 1.6, [], [])]},
], ids=["nets", "corners", "points", "points of one corner"])
def test_a_deck_without_nets_corners_or_points_fails(uneven, changes):
    with pytest.raises(PlaybackError, match="needs nets, corners and points"):
        small_deck(**changes)


@pytest.mark.parametrize("settles", [[2e-9], [2e-9, 2e-9, 2e-9]], ids=["fewer", "more"])
def test_a_corner_without_one_settling_time_per_point_fails(uneven, settles):
    with pytest.raises(PlaybackError, match=f"corners {SS} do not give one settling time for each point"):
        small_deck(corners=[(TT, 1.8, TT_SETTLES, TT_POINTS), (SS, 1.6, settles, SS_POINTS)])


def test_a_net_without_sinks_fails(uneven):
    with pytest.raises(PlaybackError):
        small_deck(nets=[NET_A, Net("netc", "drvcell", "drv_GCLK", "GCLK", [], ["netc_q3"])])


# settling time

def settling(first, total):
    return {"elmore": {"s1_CLK": 10e-12, "s2_CLK": first}, "total_capacitance": total}


def test_the_settling_time_is_five_time_constants_rounded_up_to_three_digits():
    # 5 x (6 kOhm x (50 fF + 2 x 30 fF) + 21 ps) = 3.405 ns
    assert playback.settle_time(settling(21e-12, 50e-15), 30e-15, DLCLKP) == pytest.approx(3.41e-9, rel=1e-12)
    assert playback.settle_time(settling(20e-12, 50e-15), 30e-15, DLCLKP) == pytest.approx(3.4e-9, rel=1e-12)


def test_the_two_drivers_give_one_net_different_settling_times():
    # 5 x (3 kOhm x 110 fF + 21 ps) = 1.755 ns
    figures = settling(21e-12, 50e-15)
    assert playback.settle_time(figures, 30e-15, SDLCLKP) == pytest.approx(1.76e-9, rel=1e-12)
    assert playback.settle_time(figures, 30e-15, DLCLKP) == pytest.approx(3.41e-9, rel=1e-12)


def test_a_driver_without_a_resistance_fails():
    with pytest.raises(PlaybackError, match="no driver resistance for drvcell"):
        playback.settle_time(settling(21e-12, 50e-15), 30e-15, "drvcell")


def test_every_driver_of_the_case_table_has_a_resistance():
    assert {case.driver for case in cases.nets()} == set(playback.DRIVER_RESISTANCE) == set(DRIVERS)


@pytest.mark.parametrize("total", [math.nan, -50e-15], ids=["nan", "negative"])
def test_a_garbled_figure_fails_as_a_playback_error(total):
    with pytest.raises(PlaybackError):
        playback.settle_time(settling(21e-12, total), 30e-15, DLCLKP)


def test_a_deck_settles_each_point_for_its_slowest_net_at_that_point_s_load():
    # at tt the net on dlclkp_2 is the slower one although the net on sdlclkp_4 has more capacitance:
    # 5 x (6 kOhm x 110 fF + 21 ps) = 3.405 ns against 5 x (3 kOhm x 160 fF + 21 ps) = 2.505 ns at 30 fF, and
    # 5 x (6 kOhm x 58 fF + 21 ps) = 1.845 ns against 5 x (3 kOhm x 108 fF + 21 ps) = 1.725 ns at 4 fF
    plans = [Net("slow", DLCLKP, "drv_GCLK", "GCLK", [], []), Net("heavy", SDLCLKP, "drv_GCLK", "GCLK", [], [])]
    results = {"corners": {TT: {"slow": settling(21e-12, 50e-15), "heavy": settling(21e-12, 100e-15)},
                           SS: {"slow": settling(21e-12, 50e-15), "heavy": settling(40e-12, 300e-15)}}}
    points = {TT: [(35e-12, 30e-15), (180e-12, 4e-15)], SS: [(35e-12, 30e-15), (2980e-12, 4e-15)]}
    for ordered in (plans, plans[::-1]):
        # at ss, 5 x (3 kOhm x 360 fF + 40 ps) = 5.6 ns and 5 x (3 kOhm x 308 fF + 40 ps) = 4.82 ns
        assert flow.bench_corners(ordered, [CORNERS[TT], CORNERS[SS]], results, points) == [
            (TT, 1.8, pytest.approx([3.41e-9, 1.85e-9], rel=1e-12), points[TT]),
            (SS, 1.6, pytest.approx([5.6e-9, 4.82e-9], rel=1e-12), points[SS])]


# signoff bench

def configuration(folder, names, cells=("drvcell", "ffcell", "latchcell"), library='parasitics = "c"'):
    path = folder / "clock_nets.toml"
    entries = "".join(f'[[cell]]\nname = "{name}"\nnetlist = "build/nets/{{corner}}/{name}.spice"\n\n' for name in names)
    cells = ", ".join(f'"{cell}"' for cell in cells)
    path.write_text(f"[library]\ncells = [{cells}]\n{library}\n\n{entries}")
    return path


ALL_NAMES = ["neta", "neta_q4", "neta_q9", "netb", "netb_q3"]


def test_the_bench_is_the_deck_without_a_header(uneven, tmp_path):
    path = playback.write_bench(tmp_path / "benches" / "playback.sp", [NET_A, NET_B], SMALL_CORNERS, {("neta_q9", SS)},
                                SMALL_PINS, configuration(tmp_path, ALL_NAMES))
    text = path.read_text()
    assert text == "\n".join(small_deck()) + "\n"
    assert not re.search(r"(?im)^\.(lib|include|param vdd)", text)


@pytest.mark.parametrize("absent", ["neta_q9", "netb"])
def test_the_bench_refuses_a_model_or_net_without_a_cell_entry(uneven, tmp_path, absent):
    config = configuration(tmp_path, [name for name in ALL_NAMES if name != absent])
    with pytest.raises(PlaybackError, match=f"no \\[\\[cell\\]\\] for {absent}"):
        playback.write_bench(tmp_path / "playback.sp", [NET_A, NET_B], SMALL_CORNERS, set(), SMALL_PINS, config)
    assert not (tmp_path / "playback.sp").exists()


def test_the_bench_refuses_a_kit_cell_missing_from_the_library_cells(uneven, tmp_path):
    config = configuration(tmp_path, ALL_NAMES, cells=("drvcell", "ffcell"))
    with pytest.raises(PlaybackError, match=r"\[library\] cells lacks latchcell"):
        playback.write_bench(tmp_path / "playback.sp", [NET_A, NET_B], SMALL_CORNERS, set(), SMALL_PINS, config)


@pytest.mark.parametrize("library", ['parasitics = "c"\nnetlist = "cells.spice"', 'parasitics = "rc"', ""])
def test_a_library_view_other_than_the_cells_with_capacitance_fails(tmp_path, library):
    with pytest.raises(PlaybackError, match="must be given either"):
        playback.cell_view(configuration(tmp_path, ALL_NAMES, library=library))


def test_the_committed_configuration_gives_the_six_kit_cells_with_capacitance():
    assert sorted(playback.cell_view()) == sorted(KIT_PINS)
    assert playback.cell_source() == playback.CELL_NETLIST


def per_corner(folder, cells=("drvcell", "ffcell", "latchcell"), skip=()):
    entries = "".join(f'[[cell]]\nname = "{cell}"\nnetlist = "build/cells/{{corner}}/{cell}.spice"\n\n'
                      for cell in cells if cell not in skip)
    return configuration(folder, ALL_NAMES, cells=cells, library="") .read_text() + entries


def test_the_cells_of_each_corner_are_a_view_too(tmp_path):
    path = tmp_path / "clock_nets.toml"
    path.write_text(per_corner(tmp_path))
    assert playback.cell_source(path) == playback.CELL_NETLIST
    assert playback.cell_view(path) == ["drvcell", "ffcell", "latchcell"]


@pytest.mark.parametrize("change", [lambda text: text.replace('[library]\n', '[library]\nparasitics = "c"\n'),
                                    lambda text: text.replace("build/cells/{corner}/ffcell.spice", "ffcell.spice")])
def test_a_mixed_or_other_view_of_the_cells_fails(tmp_path, change):
    path = tmp_path / "clock_nets.toml"
    path.write_text(change(per_corner(tmp_path)))
    with pytest.raises(PlaybackError, match="must be given either"):
        playback.cell_source(path)


def test_a_cell_missing_from_the_corner_view_is_listed(tmp_path):
    path = tmp_path / "clock_nets.toml"
    path.write_text(per_corner(tmp_path, skip=("latchcell",)))
    with pytest.raises(PlaybackError, match="must be given either"):
        playback.cell_source(path)


def test_the_corner_view_needs_the_cells_that_nodred_characterise_extracts(tmp_path):
    path = tmp_path / "clock_nets.toml"
    path.write_text(per_corner(tmp_path, cells=("nokit_cell",)))
    with pytest.raises(PlaybackError, match="no extracted cell .*nokit_cell.spice.*nodred characterise"):
        playback.view_cells(path, [CORNERS[SS]], tmp_path)


# header of nodred's own runs

def test_a_header_loads_the_corner_s_models_supply_and_files(tmp_path):
    corner = CORNERS[SS]
    net = tmp_path / "net.spice"
    net.write_text("* net\n")
    lines = playback.header(corner, [CASES / "stub_cells.spice"], [net]).splitlines()
    assert re.fullmatch(r'\.lib ".*/sky130A/libs.tech/combined/sky130.lib.spice" ss', lines[0])
    assert lines[1:] == [".temp 100.0", ".param vdd = 1.6", f'.include "{(CASES / "stub_cells.spice").resolve()}"',
                         f'.include "{net.resolve()}"']


def test_a_header_without_the_kit_or_a_file_fails(tmp_path, monkeypatch):
    corner = CORNERS[TT]
    with pytest.raises(PlaybackError, match=f"corner {TT}: no file"):
        playback.header(corner, [], [tmp_path / "absent.spice"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PlaybackError, match=f"corner {TT}: no device models"):
        playback.header(corner, [], [])
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(PlaybackError, match=f"corner {TT}: PDK_ROOT is not set"):
        playback.header(corner, [], [])


# log figures

LOG_NET = Net("neta", "drvcell", "drv_GCLK", "GCLK", [Sink("s1_CLK", "ffcell", "CLK")], ["neta_q4"])
LOG = CASES / "one_point.log"


def log_file(folder, text=None):
    path = folder / "ngspice.log"
    path.write_text(LOG.read_text() if text is None else text)
    return path


def log_values(folder, text=None):
    log = log_file(folder, text)
    return playback.measures(playback.read_log(log), [LOG_NET], [(35e-12, 4e-15)], TT, log)


def test_a_log_in_both_formats_gives_every_measure_once(tmp_path):
    values = log_values(tmp_path)
    assert len(values) == (2 * (len(playback.DRIVER_QUANTITIES) + len(playback.QUANTITIES))
                           + len(playback.DRIVER_SHIFTS) + len(playback.SHIFTS)) == 2 * (2 + 8) + 2 + 6
    assert values[1, "neta", "q4", "s1_CLK", "shift_fall"] == -2.0e-12
    assert values[1, "neta", "q4", None, "driver_shift_fall"] == -1.5e-12
    assert values[1, "neta", "full", "s1_CLK", "delay_rise"] == 3.0e-11
    assert values[1, "neta", "q4", "s1_CLK", "level_high"] == 1.799999
    assert values[1, "neta", "full", "s1_CLK", "level_low"] == 2.584686e-18
    assert values[1, "neta", "q4", "s1_CLK", "level_end"] == 1.799998
    assert values[1, "neta", "q4", "s1_CLK", "state"] == 2.31e-6
    assert values[1, "neta", "full", None, "driver_rise"] == 2.0e-11
    assert values[1, "neta", "q4", None, "driver_fall"] == 3.35e-11
    found = playback.read_log(log_file(tmp_path))
    assert found["delay_error_pct"] == ["3.333333333333e+00", "4.000000000000e+00"]
    assert "temp" not in found and "doing analysis at temp" not in found


WHERE = f"corner {TT}, net neta, q4, sink s1_CLK, point 1, slew_fall"
SLEW_FALL = "p1__neta__q4__s1_clk__slew_fall=  8.300000e-11 targ=  2.219312e-09 trig=  2.136312e-09\n"
DRIVER_FALL = "p1__neta__q4__driver_fall=  3.350000e-11 targ=  2.171000e-09 trig=  2.137500e-09\n"


@pytest.mark.parametrize("line, where", [
    (SLEW_FALL, WHERE),
    ("p1__neta__full__s1_clk__state=  2.300000e-06\n", f"corner {TT}, net neta, full, sink s1_CLK, point 1, state"),
    ("p1__neta__q4__s1_clk__level_end=  1.799998e+00\n", f"corner {TT}, net neta, q4, sink s1_CLK, point 1, level_end"),
    (DRIVER_FALL, f"corner {TT}, net neta, q4, driver pin, point 1, driver_fall"),
], ids=["slew", "state", "level_end", "driver"])
def test_a_missing_measure_fails_naming_where(tmp_path, line, where):
    text = LOG.read_text()
    assert line in text
    with pytest.raises(PlaybackError, match=f"{where}: printed 0 times"):
        log_values(tmp_path, text.replace(line, ""))


def test_a_measure_printed_twice_fails_naming_where(tmp_path):
    with pytest.raises(PlaybackError, match=f"{WHERE}: printed 2 times"):
        log_values(tmp_path, LOG.read_text().replace(SLEW_FALL, SLEW_FALL * 2))
    with pytest.raises(PlaybackError, match=f"corner {TT}, net neta, q4, driver pin, point 1, driver_fall: printed 2"):
        log_values(tmp_path, LOG.read_text().replace(DRIVER_FALL, DRIVER_FALL * 2))


@pytest.mark.parametrize("raw", ["nan", "NaN", "inf", "fast", "8.3e-11x"])
def test_a_garbled_measure_fails_naming_where(tmp_path, raw):
    with pytest.raises(PlaybackError, match=f"{WHERE}: '{re.escape(raw)}' is not a finite number"):
        log_values(tmp_path, LOG.read_text().replace(SLEW_FALL, SLEW_FALL.replace("8.300000e-11", raw)))


def level(quantity, value, sink_quantity="delay_rise", sink_value=1e-11):
    sink = None if quantity.startswith("driver") else "s1_CLK"
    return {(1, "neta", "q4", sink, quantity): value, (1, "neta", "q4", "s1_CLK", sink_quantity): sink_value}


@pytest.mark.parametrize("quantity, inside, past", [
    ("level_high", 1.8 * (1 - 0.0099), 1.8 * (1 - 0.0101)),
    ("level_high", 1.8 * (1 + 0.0099), 1.8 * (1 + 0.0101)),
    ("level_low", 1.8 * 0.0099, 1.8 * 0.0101),
    ("level_low", -1.8 * 0.0099, -1.8 * 0.0101),
    ("level_end", 1.8 * (1 - 0.0099), 1.8 * (1 - 0.0101)),
    ("level_end", 1.8 * (1 + 0.0099), 1.8 * (1 + 0.0101)),
    ("state", 1.8 * 0.0099, 1.8 * 0.0101),
    ("state", -1.8 * 0.0099, -1.8 * 0.0101),
])
def test_a_level_or_state_just_past_the_settled_fraction_fails_and_one_inside_passes(quantity, inside, past):
    playback.check_levels(level(quantity, inside), 1.8, TT, "ngspice.log")
    target = 1.8 if quantity in ("level_high", "level_end") else 0.0
    with pytest.raises(PlaybackError, match=f"corner {TT}, net neta, q4, sink s1_CLK, point 1: {quantity} is "
                                            f".* V, not within 1% of {target:g} V"):
        playback.check_levels(level(quantity, past), 1.8, TT, "ngspice.log")


@pytest.mark.parametrize("vdd", [corner.vdd for corner in CORNERS.values()])
def test_the_state_is_taken_against_ground_at_every_supply(vdd):
    playback.check_levels(level("state", 0.0099 * vdd), vdd, TT, "ngspice.log")
    with pytest.raises(PlaybackError, match="state is"):
        playback.check_levels(level("state", 0.0101 * vdd), vdd, TT, "ngspice.log")
    with pytest.raises(PlaybackError, match="state is"):
        playback.check_levels(level("state", vdd), vdd, TT, "ngspice.log")


def test_a_high_state_fails_although_every_copy_has_it():
    values = {(1, "neta", copy, "s1_CLK", "state"): 1.8 for copy in ("full", "q4")}
    with pytest.raises(PlaybackError, match=f"corner {TT}, net neta, full, sink s1_CLK, point 1: state is 1.8 V, not "
                                            f"within 1% of 0 V"):
        playback.check_levels(values, 1.8, TT, "ngspice.log")


@pytest.mark.parametrize("quantity", ["delay_rise", "slew_rise", "delay_fall", "slew_fall"])
@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_a_delay_or_slew_that_is_not_positive_fails(quantity, value):
    playback.check_levels(level("level_high", 1.8, quantity, 1e-15), 1.8, TT, "ngspice.log")
    with pytest.raises(PlaybackError, match=f"sink s1_CLK, point 1: {quantity} .* is not positive"):
        playback.check_levels(level("level_high", 1.8, quantity, value), 1.8, TT, "ngspice.log")


@pytest.mark.parametrize("quantity", playback.DRIVER_QUANTITIES)
@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan])
def test_a_driver_delay_that_is_not_positive_fails_naming_the_driver_pin(quantity, value):
    playback.check_levels(level(quantity, 1e-15), 1.8, TT, "ngspice.log")
    with pytest.raises(PlaybackError, match=f"corner {TT}, net neta, q4, driver pin, point 1: {quantity} .* is not "
                                            f"positive"):
        playback.check_levels(level(quantity, value), 1.8, TT, "ngspice.log")


@pytest.mark.parametrize("quantity", ["level_high", "level_low", "level_end", "state"])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_a_level_that_is_not_a_finite_number_fails(quantity, value):
    with pytest.raises(PlaybackError, match=f"point 1: {quantity} is {value}"):
        playback.check_levels(level(quantity, value), 1.8, TT, "ngspice.log")


@pytest.mark.parametrize("vdd", [corner.vdd for corner in CORNERS.values()])
@pytest.mark.parametrize("copy", ["full", "q4"])
@pytest.mark.parametrize("quantity", ["level_high", "level_low", "level_end", "state"])
def test_a_preset_fails_every_level_check_at_every_corner(vdd, copy, quantity):
    preset = playback.PRESETS[copy == "full"]
    with pytest.raises(PlaybackError, match=f"{copy}, sink s1_CLK, point 1: {quantity} is"):
        playback.check_levels({(1, "neta", copy, "s1_CLK", quantity): preset}, vdd, TT, "ngspice.log")


# a full net that never crosses fails its own delay and the shift, a model that never crosses the shift alone
@pytest.mark.parametrize("full, shift", [(-1.0, 1.0), (30e-12, 1.0), (30e-12, -2.0)], ids=["full", "model", "slew"])
def test_a_preset_delay_or_slew_fails_the_bound(full, shift):
    assert playback.errors(full, shift)[0] > 1e10


# errors and the worst row

@pytest.mark.parametrize("full, shift, of_bound, pct", [
    (30e-12, 1e-12, 0.5, 100 / 30), (30e-12, -1e-12, 0.5, 100 / 30),
    (50e-12, 2e-12, 0.8, 4.0), (50e-12, -2e-12, 0.8, 4.0),
])
def test_errors_take_the_larger_of_five_percent_and_two_picoseconds(full, shift, of_bound, pct):
    assert playback.errors(full, shift) == pytest.approx((of_bound, pct), rel=1e-9)


def row(point, sink, edge, delay, slew, pct, driver=0.1e-12, wire=0.2e-12):
    return {"point": point, "sink": sink, "edge": edge, "delay_error_of_bound": delay,
            "slew_error_of_bound": slew, "delay_error_pct": pct, "driver_error": driver, "wire_error": wire}


def test_the_worst_row_of_each_error_is_named_in_either_order():
    rows = [row(1, "s1_CLK", "rise", 0.3, 0.9, 2.0, 1.5e-12, 0.2e-12),
            row(2, "s2_CLK", "fall", 0.7, 0.1, 1.0, 0.4e-12, 0.6e-12)]
    for ordered in (rows, rows[::-1]):
        found = playback.worst(ordered)
        assert found["worst_delay_error_of_bound"] == {"value": 0.7, "point": 2, "sink": "s2_CLK", "edge": "fall"}
        assert found["worst_slew_error_of_bound"] == {"value": 0.9, "point": 1, "sink": "s1_CLK", "edge": "rise"}
        assert found["worst_delay_error_pct"] == {"value": 2.0, "point": 1, "sink": "s1_CLK", "edge": "rise"}
        assert found["worst_driver_error"] == {"value": 1.5e-12, "point": 1, "sink": "s1_CLK", "edge": "rise"}
        assert found["worst_wire_error"] == {"value": 0.6e-12, "point": 2, "sink": "s2_CLK", "edge": "fall"}
        assert found["misses"] == []


@pytest.mark.parametrize("key", ["delay_error_of_bound", "slew_error_of_bound"])
def test_a_model_just_past_the_bound_misses_and_one_at_it_does_not(key):
    at = row(1, "s1_CLK", "rise", 0.5, 0.5, 20.0) | {key: 1.0}
    past = row(2, "s2_CLK", "fall", 0.5, 0.5, 20.0) | {key: 1.0000001}
    assert playback.worst([at, row(2, "s2_CLK", "fall", 0.2, 0.2, 50.0)])["misses"] == []
    for rows in ([at, past], [past, at]):
        misses = playback.worst(rows)["misses"]
        assert len(misses) == 1 and misses[0].startswith(f"{key} 1 at s2_CLK fall, point 2")


def test_driver_and_wire_errors_gate_nothing():
    rows = [row(1, "s1_CLK", "rise", 0.5, 0.5, 20.0, driver=1.0, wire=1.0)]
    assert playback.worst(rows)["misses"] == []


@pytest.mark.parametrize("index", [0, 1, 2, 3, 4])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_an_error_that_is_not_a_finite_number_fails_in_either_order(index, value):
    numbers = [0.5, 0.5, 1.0, 0.1e-12, 0.2e-12]
    numbers[index] = value
    rows = [row(1, "s1_CLK", "rise", 0.5, 0.5, 1.0), row(2, "s2_CLK", "fall", *numbers)]
    for ordered in (rows, rows[::-1]):
        key = (*playback.JUDGED, "driver_error", "wire_error")[index]
        with pytest.raises(PlaybackError, match=f"{key} of s2_CLK fall at point 2 is not finite"):
            playback.worst(ordered)


def test_an_error_that_is_not_a_finite_number_is_named():
    rows = [row(1, "s1_CLK", "rise", 0.5, 0.5, 1.0), row(2, "s2_CLK", "fall", 0.5, 0.5, 1.0, wire=math.nan)]
    with pytest.raises(PlaybackError, match="wire_error"):
        playback.worst(rows)


def test_the_log_s_figures_give_the_hand_calculated_errors(tmp_path):
    log = log_file(tmp_path)
    found = playback.read_log(log)
    values = playback.measures(found, [LOG_NET], [(35e-12, 4e-15)], TT, log)
    playback.check_levels(values, 1.8, TT, log)
    compared = playback.compare(values, [LOG_NET], [(35e-12, 4e-15)], TT, set())
    rows = compared["neta_q4"]["rows"]
    assert [(item["edge"], item["delay_error_of_bound"], item["slew_error_of_bound"], item["delay_error_pct"])
            for item in rows] == [("rise", pytest.approx(0.5), pytest.approx(2 / 3), pytest.approx(100 / 30)),
                                  ("fall", pytest.approx(0.8), pytest.approx(0.75), pytest.approx(4.0))]
    assert compared["neta_q4"]["misses"] == [] and not compared["neta_q4"]["listed"]
    playback.check_printed(found, compared, [LOG_NET], [(35e-12, 4e-15)], TT, log)


def test_the_log_s_figures_give_the_hand_calculated_driver_and_wire_errors(tmp_path):
    log = log_file(tmp_path)
    values = playback.measures(playback.read_log(log), [LOG_NET], [(35e-12, 4e-15)], TT, log)
    compared = playback.compare(values, [LOG_NET], [(35e-12, 4e-15)], TT, set())["neta_q4"]
    rise, fall = compared["rows"]

    # at the rise the driver pin takes 20 and 20.4 ps and the sink 30 and 31 ps, so the wire takes 10 and 10.6 ps
    assert (rise["full_driver"], rise["model_driver"]) == (20e-12, 20.4e-12)
    assert rise["driver_error"] == pytest.approx(0.4e-12, rel=1e-9)
    assert rise["wire_error"] == pytest.approx(0.6e-12, rel=1e-9)

    # at the fall the driver pin takes 35 and 33.5 ps and the sink 50 and 48 ps, so the wire takes 15 and 14.5 ps
    assert (fall["full_driver"], fall["model_driver"]) == (35e-12, 33.5e-12)
    assert fall["driver_error"] == pytest.approx(1.5e-12, rel=1e-9)
    assert fall["wire_error"] == pytest.approx(0.5e-12, rel=1e-9)

    assert compared["worst_driver_error"] == {"value": pytest.approx(1.5e-12, rel=1e-9), "point": 1, "sink": "s1_CLK",
                                              "edge": "fall"}
    assert compared["worst_wire_error"] == {"value": pytest.approx(0.6e-12, rel=1e-9), "point": 1, "sink": "s1_CLK",
                                            "edge": "rise"}


# the deck's printed errors

TWO_SINKS = Net("neta", "drvcell", "drv_GCLK", "GCLK", [Sink("s1_CLK", "ffcell", "CLK"), Sink("s2_CLK", "ffcell", "CLK")],
                ["neta_q4", "neta_q9"])
TWO_POINTS = [(35e-12, 4e-15), (1000e-12, 30e-15)]


def measured():
    """Delays and slews with a model error of its own in every row, so that any shuffle of the rows shows, and
    driver delays of their own at every point, copy and edge."""
    values = {}
    rows = [(point, copy, sink, edge) for point in (1, 2) for copy in ("q4", "q9") for sink in ("s1_CLK", "s2_CLK")
            for edge in ("rise", "fall")]
    for count, (point, copy, sink, edge) in enumerate(rows, 1):
        full = (30 + 7 * point + 3 * int(sink[1])) * 1e-12 * (1.13 if edge == "fall" else 1.0)
        sign = 1 if copy == "q4" else -1
        values |= {(point, "neta", "full", sink, f"delay_{edge}"): full,
                   (point, "neta", "full", sink, f"slew_{edge}"): 2 * full,
                   (point, "neta", copy, sink, f"delay_{edge}"): full * (1 + sign * 0.003 * count),
                   (point, "neta", copy, sink, f"slew_{edge}"): 2 * full * (1 - sign * 0.002 * count),
                   (point, "neta", copy, sink, f"shift_{edge}"): full * sign * 0.003 * count,
                   (point, "neta", copy, sink, f"lower_shift_{edge}"): full * 0.001 * count,
                   (point, "neta", copy, sink, f"upper_shift_{edge}"): full * (0.001 * count - sign * 0.004 * count)}
    for point in (1, 2):
        for offset, copy in enumerate(("full", "q4", "q9")):
            for edge in playback.EDGES:
                values[point, "neta", copy, None, f"driver_{edge}"] = (
                    (20 + 2 * point + 0.3 * offset) * 1e-12 * (1.2 if edge == "fall" else 1.0))
        for copy in ("q4", "q9"):
            for edge in playback.EDGES:
                values[point, "neta", copy, None, f"driver_shift_{edge}"] = (
                    values[point, "neta", copy, None, f"driver_{edge}"] - values[point, "neta", "full", None, f"driver_{edge}"])
    return values


def test_each_row_takes_the_driver_of_its_own_point_copy_and_edge():
    values = measured()
    compared = playback.compare(values, [TWO_SINKS], TWO_POINTS, TT, set())
    for model, copy in (("neta_q4", "q4"), ("neta_q9", "q9")):
        for item in compared[model]["rows"]:
            full = values[item["point"], "neta", "full", None, f"driver_{item['edge']}"]
            own = values[item["point"], "neta", copy, None, f"driver_{item['edge']}"]
            assert (item["full_driver"], item["model_driver"]) == (full, own)
            assert item["driver_error"] == abs(own - full)
            sink_full = values[item["point"], "neta", "full", item["sink"], f"delay_{item['edge']}"]
            sink_own = values[item["point"], "neta", copy, item["sink"], f"delay_{item['edge']}"]
            assert item["wire_error"] == pytest.approx(abs((sink_own - own) - (sink_full - full)), rel=1e-9, abs=1e-27)
            assert item["delay_error"] == pytest.approx(abs(sink_own - sink_full), rel=1e-9)
            slew_full = values[item["point"], "neta", "full", item["sink"], f"slew_{item['edge']}"]
            slew_own = values[item["point"], "neta", copy, item["sink"], f"slew_{item['edge']}"]
            assert item["slew_error"] == pytest.approx(abs(slew_own - slew_full), rel=1e-9)


def printed(compared, listed_name=True, form="{:.12e}"):
    """The deck's prints, in its order: point, net, model, sink, edge."""
    found = {}
    for point in (1, 2):
        for model in ("neta_q4", "neta_q9"):
            record = compared[model]
            for sink in ("s1_CLK", "s2_CLK"):
                for edge in ("rise", "fall"):
                    values = next(item for item in record["rows"]
                                  if (item["point"], item["sink"], item["edge"]) == (point, sink, edge))
                    for key in playback.JUDGED:
                        name = f"listed_{key}" if record["listed"] and listed_name else key
                        found.setdefault(name, []).append(form.format(values[key]))
    return found


@pytest.fixture
def compared():
    return playback.compare(measured(), [TWO_SINKS], TWO_POINTS, TT, {("neta_q9", TT)})


def check_printed(found, compared):
    playback.check_printed(found, compared, [TWO_SINKS], TWO_POINTS, TT, "ngspice.log")


def test_prints_in_the_deck_s_order_agree(compared):
    found = printed(compared)
    assert len(found["delay_error_of_bound"]) == len(found["listed_delay_error_of_bound"]) == 8
    check_printed(found, compared)


def test_prints_in_another_order_fail(compared):
    found = printed(compared)
    found["slew_error_of_bound"][0:2] = found["slew_error_of_bound"][1::-1]
    with pytest.raises(PlaybackError, match="slew_error_of_bound number 1"):
        check_printed(found, compared)


@pytest.mark.parametrize("key", playback.JUDGED)
@pytest.mark.parametrize("name", ["{key}", "listed_{key}"])
def test_a_print_just_past_the_agreement_fails_and_one_inside_passes(compared, key, name):
    name = name.format(key=key)
    for factor, passes in ((0.99, True), (1.01, False)):
        found = printed(compared)
        exact = float(printed(compared, form="{!r}")[name][5])
        assert exact != 0
        found[name][5] = repr(exact * (1 + factor * playback.AGREEMENT_RTOL))
        if passes:
            check_printed(found, compared)
        else:
            with pytest.raises(PlaybackError, match=f"{name} number 6 is"):
                check_printed(found, compared)


def test_a_count_that_differs_fails(compared):
    found = printed(compared)
    found["delay_error_pct"].pop()
    with pytest.raises(PlaybackError, match="delay_error_pct printed 7 times, 8 expected"):
        check_printed(found, compared)
    found = printed(compared)
    found["listed_slew_error_of_bound"].append(found["listed_slew_error_of_bound"][-1])
    with pytest.raises(PlaybackError, match="listed_slew_error_of_bound printed 9 times, 8 expected"):
        check_printed(found, compared)


def test_a_listed_model_printed_under_the_judged_name_fails(compared):
    with pytest.raises(PlaybackError, match="printed 16 times, 8 expected"):
        check_printed(printed(compared, listed_name=False), compared)


def test_a_garbled_print_fails(compared):
    found = printed(compared)
    found["listed_delay_error_pct"][2] = "nan"
    with pytest.raises(PlaybackError, match="listed_delay_error_pct: 'nan' is not a finite number"):
        check_printed(found, compared)


# the deck in ngspice, with linear stand-ins for the kit cells

STUB_NET = Net("stubnet", "stub_gate", "drv_GCLK", "GCLK",
               [Sink("s1_CLK", "stub_sink", "CLK"), Sink("s2_CLK", "stub_sink", "CLK")], ["stubnet_q4"])
STUB_CELLS = {"stub_gate": CASES / "stub_cells.spice", "stub_sink": CASES / "stub_cells.spice"}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def stub_header(corner, cells, files):
    included = dict.fromkeys([*cells, *files])
    return "\n".join([f".param vdd = {corner.vdd!r}", *(f'.include "{Path(path).resolve()}"' for path in included)])


@pytest.fixture
def stubbed(monkeypatch):
    monkeypatch.setattr(playback, "header", stub_header)
    return CORNERS


def test_the_deck_runs_and_its_prints_agree_with_its_measures(stubbed, tmp_path):
    found = playback.simulate(stubbed[TT], [STUB_NET], [(35e-12, 4e-15)], {("stubnet_q4", TT)}, STUB_CELLS,
                              [CASES / "stub_nets.spice"], [2e-9], tmp_path)
    record = found["models"]["stubnet_q4"]
    assert record["listed"] and record["misses"] == [] and len(record["rows"]) == 4
    assert 0.1 < record["worst_delay_error_of_bound"]["value"] < 1
    assert sorted(found["full"]) == ["stubnet/driver/p1", "stubnet/s1_CLK/p1", "stubnet/s2_CLK/p1"]
    assert sorted(found["full"]["stubnet/driver/p1"]) == sorted(playback.DRIVER_QUANTITIES)
    assert sorted(found["full"]["stubnet/s1_CLK/p1"]) == sorted(playback.QUANTITIES)
    assert found["full"]["stubnet/s1_CLK/p1"]["state"] == pytest.approx(0.0, abs=1e-9)

    # the RC net puts every sink behind the driver pin
    for row in record["rows"]:
        assert 0 < row["full_driver"] < row["full_delay"] and 0 < row["model_driver"] < row["model_delay"]
        assert row["driver_error"] > 0 and row["wire_error"] > 0
    assert (tmp_path / ".spiceinit").read_text() == SPICEINIT
    names = playback.read_log(tmp_path / playback.LOG_NAME)
    assert len(names["listed_delay_error_of_bound"]) == 4 and "delay_error_of_bound" not in names


# ngspice 45 fails a find at the transient's last time point on some stop times, here 6.225 ns and 8.05 ns, unless
# the transient runs past the stop time
@pytest.mark.parametrize("points, settle", [([(35e-12, 4e-15), (1000e-12, 30e-15)], [2e-9, 2e-9]),
                                           ([(100e-12, 4e-15)], [2.5e-9])],
                         ids=["slow point", "longer settling"])
def test_the_deck_runs_at_any_stop_time(stubbed, tmp_path, points, settle):
    found = playback.simulate(stubbed[TT], [STUB_NET], points, set(), STUB_CELLS, [CASES / "stub_nets.spice"], settle,
                              tmp_path)
    assert found["transients"] == len(points)


def test_a_missing_stdbuf_fails_before_ngspice_runs(stubbed, tmp_path, monkeypatch):
    which = ngspice.shutil.which
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: None if name == "stdbuf" else which(name))
    with pytest.raises(PlaybackError, match=f"corner {TT}: stdbuf is not on PATH"):
        playback.simulate(stubbed[TT], [STUB_NET], [(35e-12, 4e-15)], set(), STUB_CELLS, [CASES / "stub_nets.spice"],
                          [2e-9], tmp_path)
    assert not (tmp_path / playback.LOG_NAME).exists()


STUB_TT = [(35e-12, 4e-15), (180e-12, 30e-15)]
STUB_SS = [(100e-12, 4e-15), (600e-12, 30e-15)]
STUB_CORNERS = [(TT, 1.8, [1.5e-9, 2e-9], STUB_TT), (SS, 1.6, [2e-9, 2.5e-9], STUB_SS)]


def run_deck(folder, vdd, corners_of_deck, listed):
    pins = {cell: playback.pins(path, cell) for cell, path in STUB_CELLS.items()}
    header = f".param vdd = {vdd!r}\n" + "\n".join(f'.include "{(CASES / name).resolve()}"'
                                                   for name in ("stub_cells.spice", "stub_nets.spice"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "playback.sp").write_text(playback.deck_text([STUB_NET], corners_of_deck, listed, pins, header))
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / "ngspice.log"
    with log.open("w") as out:
        status = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "playback.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    return log, status


@pytest.fixture(scope="module")
def two_corner_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_corners")
    return {corner: run_deck(folder / corner, vdd, STUB_CORNERS, {("stubnet_q4", SS)})
            for corner, vdd in ((TT, 1.8), (SS, 1.6))}


@pytest.mark.parametrize("corner", [TT, SS])
def test_a_deck_of_two_corners_takes_the_slews_and_settling_of_its_supply(two_corner_runs, corner):
    log, status = two_corner_runs[corner]
    text = log.read_text()
    assert status == 0 and not ngspice._problems(text)
    _, vdd, settles, points = next(item for item in STUB_CORNERS if item[0] == corner)
    for index, ((slew, _), settle) in enumerate(zip(points, settles), 1):
        assert f"nodred point {index} stop {playback.START + 3 * slew / 0.6 + 3 * settle:.6G}" in text
    found = playback.read_log(log)
    values = playback.measures(found, [STUB_NET], points, corner, log)
    playback.check_levels(values, vdd, corner, log)
    compared = playback.compare(values, [STUB_NET], points, corner, {("stubnet_q4", SS)})
    playback.check_printed(found, compared, [STUB_NET], points, corner, log)
    listed = "listed_slew_error_of_bound" if corner == SS else "slew_error_of_bound"
    assert len(found[listed]) == 2 * 2 * 2 and not {"listed_slew_error_of_bound", "slew_error_of_bound"} <= set(found)


def crossings(log):
    """{measure: (trig, targ)} of every delay and slew printed in a log."""
    found = re.findall(r"(?m)^(\w+)=\s*\S+\s+targ=\s*(\S+)\s+trig=\s*(\S+)\s*$", log.read_text())
    return {name: (float(trig), float(targ)) for name, targ, trig in found}


@pytest.mark.parametrize("corner", [TT, SS])
def test_the_fall_and_the_second_rise_are_measured(two_corner_runs, corner):
    log, _ = two_corner_runs[corner]
    found = crossings(log)
    _, _, settles, points = next(item for item in STUB_CORNERS if item[0] == corner)
    for index, ((slew, _), settle) in enumerate(zip(points, settles), 1):
        ramp = slew / 0.6
        fall_start = playback.START + ramp + settle
        rise_start = fall_start + ramp + settle
        for copy in ("full", "q4"):
            for name, start in ((f"{copy}__driver_fall", fall_start), (f"{copy}__s2_clk__delay_fall", fall_start),
                                (f"{copy}__driver_rise", rise_start), (f"{copy}__s2_clk__delay_rise", rise_start)):
                trig, targ = found[f"p{index}__stubnet__{name}"]
                assert trig == pytest.approx(start + ramp / 2, abs=0.1e-12)
                assert trig < targ < trig + settle / 4


def test_the_slower_slews_of_a_corner_reach_its_sinks(two_corner_runs):
    slews = {}
    for corner, (log, _) in two_corner_runs.items():
        points = STUB_TT if corner == TT else STUB_SS
        values = playback.measures(playback.read_log(log), [STUB_NET], points, corner, log)
        slews[corner] = [values[point, "stubnet", "full", "s1_CLK", "slew_rise"] for point in (1, 2)]
    # the stand-in driver follows the clock, so each sink's 20 to 80% slew is at least the clock's
    for corner, points in ((TT, STUB_TT), (SS, STUB_SS)):
        assert all(measured > slew for measured, (slew, _) in zip(slews[corner], points))
    assert slews[SS][0] > slews[TT][0] and slews[SS][1] > 2 * slews[TT][1]


def test_a_supply_of_no_corner_of_the_deck_simulates_nothing_and_fails(tmp_path):
    log, status = run_deck(tmp_path, 1.7, STUB_CORNERS, set())
    text = log.read_text()
    assert "supply 1.7 V is none of the corners" in text
    assert "nodred point" not in text
    assert status != 0 and ngspice._problems(text)
    with pytest.raises(PlaybackError, match="printed 0 times"):
        playback.measures(playback.read_log(log), [STUB_NET], STUB_TT, "nokit", log)


# a measure that fails

CUT_MODEL = Net("stubnet", "stub_gate", "drv_GCLK", "GCLK",
                [Sink("s1_CLK", "stub_sink", "CLK"), Sink("s2_CLK", "stub_sink", "CLK")], ["stubnet_q2"])
CUT_FULL = Net("stubcut", "stub_gate", "drv_GCLK", "GCLK",
               [Sink("s1_CLK", "stub_sink", "CLK"), Sink("s2_CLK", "stub_sink", "CLK")], ["stubcut_q4"])


@pytest.fixture(scope="module")
def cut_runs(tmp_path_factory):
    """The failure and the log of a run of a model, and of a full net, whose s2_CLK is cut from the trunk."""
    folder = tmp_path_factory.mktemp("cut")
    runs = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(playback, "header", stub_header)
        for net in (CUT_MODEL, CUT_FULL):
            with pytest.raises(PlaybackError) as failure:
                playback.simulate(CORNERS[TT], [net], [(35e-12, 4e-15)], set(), STUB_CELLS, [CASES / "stub_nets.spice"],
                                  [2e-9], folder / net.name)
            runs[net.name] = SimpleNamespace(error=str(failure.value), log=folder / net.name / playback.LOG_NAME)
    return runs


def test_a_model_that_never_reaches_a_threshold_fails_nodred_s_run(cut_runs):
    run = cut_runs["stubnet"]
    assert run.error.startswith(f"corner {TT}: ngspice exited 0: ")
    assert "p1__stubnet__q2__s2_clk__delay_fall" in run.error and "failed" in run.error
    with pytest.raises(PlaybackError, match=f"corner {TT}, net stubnet, q2, sink s2_CLK, point 1, delay_fall: printed 0 "
                                            f"times"):
        playback.measures(playback.read_log(run.log), [CUT_MODEL], [(35e-12, 4e-15)], TT, run.log)


def test_a_failed_measure_of_a_model_shows_its_preset_in_the_printed_errors(cut_runs):
    found = playback.read_log(cut_runs["stubnet"].log)
    for quantity in ("delay_fall", "slew_fall", "delay_rise", "slew_rise"):
        assert f"p1__stubnet__q2__s2_clk__{quantity}" not in found
    assert float(found["p1__stubnet__q2__s2_clk__level_high"][0]) == pytest.approx(0.0, abs=1e-6)

    # the rows are s1_CLK rise and fall, then s2_CLK rise and fall, and each shift of s2_CLK keeps its preset, a
    # second for the delay and two seconds between the slew thresholds, over the larger of 5% of the full net's
    # figure and 2 ps
    for position, edge in ((2, "rise"), (3, "fall")):
        assert not [kind for kind in ("shift", "lower_shift", "upper_shift") if f"p1__stubnet__q2__s2_clk__{kind}_{edge}" in found]
        full_delay = float(found[f"p1__stubnet__full__s2_clk__delay_{edge}"][0])
        full_slew = float(found[f"p1__stubnet__full__s2_clk__slew_{edge}"][0])
        assert float(found["delay_error_of_bound"][position]) == pytest.approx(
            1.0 / max(0.05 * full_delay, 2e-12), rel=1e-9)
        assert float(found["slew_error_of_bound"][position]) == pytest.approx(
            2.0 / max(0.05 * full_slew, 2e-12), rel=1e-9)
        assert float(found["delay_error_pct"][position]) == pytest.approx(100 / full_delay, rel=1e-9)
        assert float(found["delay_error_of_bound"][position]) > 1e10


def test_a_failed_measure_of_the_full_net_fails_the_bound(cut_runs):
    run = cut_runs["stubcut"]
    assert "p1__stubcut__full__s2_clk__delay_fall" in run.error and "failed" in run.error
    found = playback.read_log(run.log)
    assert "p1__stubcut__full__s2_clk__delay_rise" not in found
    for position in (2, 3):
        assert float(found["delay_error_of_bound"][position]) > 1e10
        assert float(found["slew_error_of_bound"][position]) > 1e10


def test_a_failed_measure_of_the_full_net_fails_the_percent_error(cut_runs):
    found = playback.read_log(cut_runs["stubcut"].log)
    assert all(float(found["delay_error_pct"][position]) > 1.0 for position in (2, 3))


# flow: listed models, names, skips, shards, delivery

def test_listed_models_take_only_well_formed_model_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# rows\n"
                       "nodred:model:neta/tt_025C_1v80/q4       playback delay error 1.2 of the bound\n"
                       "nodred:model:neta/ss_100C_1v60/q4       playback delay error 1.3 of the bound\n"
                       "nodred:model:netb/tt_025C_1v80          first moment error 0.2% at s1\n"
                       "nodred:model:netb/tt_025C_1v80/qx       a garbled order is no listing\n"
                       "nodred:model:netb/tt_025C_1v80/q3/q4    one part too many here\n"
                       "nodred:model:netb/tt_025C_1v80/Q3       an upper case order letter\n"
                       "nodred:reduce:tbr                       balanced truncation is not built\n")
    assert flow.listed_models(pending) == {("neta_q4", TT), ("neta_q4", SS)}
    assert flow.listed_models(tmp_path / "absent") == set()


def test_listed_models_refuse_a_row_without_a_reason(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("nodred:model:neta/tt_025C_1v80/q4 too short\n")
    with pytest.raises(flow.FlowError, match="pending:1"):
        flow.listed_models(pending)


def figures(order, points=(0.0,), blocks=(2,)):
    return {"order": order, "points": list(points), "blocks": list(blocks)}


def test_model_names_are_sorted_by_order_and_shared_by_roles():
    reduction = {corner: {"neta": {"chosen": figures(5), f"chosen at {other}": figures(5), "stress": figures(13, blocks=(6,))}}
                 for corner, other in ((TT, SS), (SS, TT))}
    assert flow.model_names(reduction) == {"neta": ["neta_q5", "neta_q13"]}


def test_model_names_that_differ_between_corners_fail():
    reduction = {TT: {"neta": {"chosen": figures(5), "stress": figures(13, blocks=(6,))}},
                 SS: {"neta": {"chosen": figures(6, blocks=(3,)), "stress": figures(13, blocks=(6,))}}}
    with pytest.raises(flow.FlowError, match=f"net neta: the models .* of {TT} differ from {SS}"):
        flow.model_names(reduction)


def test_two_roles_of_one_order_at_different_points_fail():
    reduction = {TT: {"neta": {"chosen": figures(5), "chosen at ss": figures(5, (0.0, 1e10), (1, 1))}}}
    for models in (reduction[TT]["neta"], dict(reversed(reduction[TT]["neta"].items()))):
        with pytest.raises(flow.FlowError, match=f"corner {TT}, net neta: two models of order 5"):
            flow.model_names({TT: {"neta": models}})


# a comb of eight sections with a sink at the fourth and the eighth: (0) x2 and (0, 1e10/s) x1 both give q = 6
COMB = ["R1 drv n1 100", *(f"R{index} n{index - 1} n{index} 100" for index in range(2, 9)),
        *(f"C{index} n{index} 0 2f" for index in range(1, 9)),
        "R9 n4 s1 50", "R10 n8 s2 50", "C9 s1 0 1f", "C10 s2 0 1f"]
COMB_TWO_BLOCKS = (Expansion(0.0, 2),)
COMB_TWO_POINTS = (Expansion(0.0, 1), Expansion(1e10, 1))


@pytest.fixture
def comb(tmp_path):
    path = tmp_path / "comb.spice"
    path.write_text("* comb\n.subckt comb drv s1 s2\n" + "\n".join(COMB) + "\n.ends comb\n")
    net = netlist.read(path)["comb"]
    sinks = {sink: {"t50": 10e-12} for sink in ("s1", "s2")}
    loads = {sink: 1.5e-15 for sink in ("s1", "s2")}

    def run(corner, choices, skipped):
        orders = tmp_path / "orders.toml"
        orders.write_text(choose.text([choose.row("comb", name, choose.Choice(expansions, order, 0.0, "designed"))
                                       for name, (expansions, order) in choices.items()]))
        return reduce.reduce_net("comb", corner, net, loads, {"rise_time": 0.05e-12, "sinks": sinks},
                                 {"rise_time": 20e-12, "extra_load": validation.EXTRA_LOAD, "sinks": sinks},
                                 tmp_path / "out", orders, skipped=skipped)

    return SimpleNamespace(net=net, run=run, out=tmp_path / "out" / "reduced")


def test_the_comb_gives_the_orders_the_skip_tests_need(comb):
    playback_form = reduce.playback_form(comb.net)
    orders = [prima(playback_form, expansions).order for expansions in (COMB_TWO_BLOCKS, COMB_TWO_POINTS, choose.STRESS)]
    assert orders == [6, 6, 10]


@pytest.mark.parametrize("corner, chosen, other, other_corner", [
    (TT, COMB_TWO_BLOCKS, COMB_TWO_POINTS, SS),
    (SS, COMB_TWO_POINTS, COMB_TWO_BLOCKS, TT),
])
def test_a_model_of_an_order_that_an_earlier_role_has_is_skipped_and_told(comb, corner, chosen, other, other_corner):
    skipped = []
    found = comb.run(corner, {corner: (chosen, 6), other_corner: (other, 6)}, skipped)
    assert list(found) == ["chosen", "stress"]
    assert [found["chosen"]["order"], found["stress"]["order"]] == [6, 10]
    assert found["chosen"]["points"] == [item.point for item in chosen]
    assert found["chosen"]["blocks"] == [item.blocks for item in chosen]
    points = ", ".join(f"{item.point:.4g}/s x{item.blocks}" for item in other)
    assert skipped == [f"chosen at {other_corner} (q6 at {points}) has the order of the chosen model and is not "
                       f"played back"]

    # the file named by the order holds the chosen model
    assert sorted(path.name for path in (comb.out / corner).iterdir()) == ["comb_q10.json", "comb_q6.json"]
    _, record = reduced.read(comb.out / corner / "comb_q6.json")
    assert record["expansions"] == tuple(chosen)
    assert flow.model_names({corner: {"comb": found}}) == {"comb": ["comb_q6", "comb_q10"]}


def test_models_of_other_orders_are_all_kept(comb):
    skipped = []
    found = comb.run(TT, {TT: (COMB_TWO_BLOCKS, 6), SS: ((Expansion(0.0, 1),), 3)}, skipped)
    assert skipped == []
    assert {role: record["order"] for role, record in found.items()} == {"chosen": 6, f"chosen at {SS}": 3, "stress": 10}


def test_both_corners_name_the_same_subcircuits_after_the_skips(comb):
    choices = {TT: (COMB_TWO_BLOCKS, 6), SS: (COMB_TWO_POINTS, 6)}
    reduction = {corner: {"comb": comb.run(corner, choices, [])} for corner in (TT, SS)}
    assert flow.model_names(reduction) == {"comb": ["comb_q6", "comb_q10"]}


def test_a_skip_without_a_list_to_tell_it_in_fails(comb):
    with pytest.raises(reduce.ReductionError, match=f"chosen at {SS}"):
        comb.run(TT, {TT: (COMB_TWO_BLOCKS, 6), SS: (COMB_TWO_POINTS, 6)}, None)


@pytest.fixture
def build(monkeypatch, tmp_path):
    """{corner: {net: {role: figures}}} from reduce_net's own roles, PRIMA and skips, without its passivity sweep and
    step proofs, which take about a minute for the case table."""
    monkeypatch.setattr(reduce, "passivity", SimpleNamespace(check=lambda model: passivity.Passivity(name=model.name)))
    monkeypatch.setattr(reduce, "step_errors",
                        lambda model, loads, proof, thresholds: {sink: 0.0 for sink in model.sinks})

    def models(chosen, orders=choose.ORDERS):
        reduction, skipped = {}, []
        for corner in corners.load():
            for case in chosen:
                fixture = ROOT / "tests" / "cases" / f"{case.name}.spice"
                net = netlist.read(fixture)[f"{case.name}__{flow.RC_SUFFIX[corner.rc]}"]
                reduction.setdefault(corner.name, {})[case.name] = reduce.reduce_net(
                    case.name, corner.name, net, {sink: 2e-15 for sink in net.ports[1:]}, {"rise_time": 0.05e-12},
                    {"rise_time": 20e-12, "extra_load": validation.EXTRA_LOAD}, tmp_path / "built", orders,
                    skipped=skipped)
        return reduction, skipped

    return models


def test_the_sample_s_models_have_one_set_of_names_at_every_corner(build):
    reduction, skipped = build(cases.sample())
    names = flow.model_names(reduction)
    assert names["sdlclkp4_fan2_2800um"] == ["sdlclkp4_fan2_2800um_q5", "sdlclkp4_fan2_2800um_q7",
                                             "sdlclkp4_fan2_2800um_q13"]
    assert skipped == []


# sdlclkp4_fan2_1200um takes (0) x2 at tt and ff and (0, 1.41e10/s) x1 at ss, both q = 5; each corner keeps its own
# chosen model as sdlclkp4_fan2_1200um_q5 and skips the other
def test_every_net_of_the_case_table_has_one_set_of_names(build):
    reduction, skipped = build(cases.nets())
    names = flow.model_names(reduction)
    assert names["sdlclkp4_fan2_1200um"] == ["sdlclkp4_fan2_1200um_q5", "sdlclkp4_fan2_1200um_q13"]
    assert len(skipped) == 3 and all("has the order of the chosen model" in entry for entry in skipped)
    assert list(reduction[SS]["sdlclkp4_fan2_1200um"]) == ["chosen", "stress"]
    assert reduction[SS]["sdlclkp4_fan2_1200um"]["chosen"]["blocks"] == [1, 1]
    assert reduction[TT]["sdlclkp4_fan2_1200um"]["chosen"]["blocks"] == [2]


class InProcess:
    """A stand-in for the process pool, so that the fakes below reach the jobs."""

    def __init__(self, max_workers):
        self.workers = max_workers

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        return False

    def map(self, function, items):
        return list(map(function, items))


# five nets on one driver whose settling times at 30 fF rank n3, n1, n5, n2, n4
SHARD_FIGURES = {"n1": (20e-12, 60e-15), "n2": (20e-12, 120e-15), "n3": (20e-12, 30e-15), "n4": (20e-12, 150e-15),
                 "n5": (20e-12, 90e-15)}


@pytest.fixture
def shards(monkeypatch, tmp_path):
    runs = []

    def simulate(corner, nets, points, listed, cells, files, settle, folder):
        runs.append({"corner": corner.name, "nets": [net.name for net in nets], "points": points, "files": files,
                     "settle": settle, "folder": Path(folder).relative_to(tmp_path)})
        misses = {"n4_q3": ["delay_error_of_bound 1.2 at s1_CLK rise, point 2 (bound 1)"]}
        return {"corner": corner.name, "settle": settle, "transients": len(points), "deck": f"{folder}/playback.sp",
                "log": f"{folder}/ngspice.log", "full": {f"{net.name}/s1_CLK/p1": {} for net in nets},
                "models": {model: {"misses": misses.get(model, [])} for net in nets for model in net.models}}

    monkeypatch.setattr(flow, "ProcessPoolExecutor", InProcess)
    monkeypatch.setattr(playback, "cell_view", lambda config=None: ["stub_gate"])
    monkeypatch.setattr(playback, "extract_cells", lambda cells, folder, config=None: {"stub_gate": "stub_gate.spice"})
    monkeypatch.setattr(playback, "simulate", simulate)
    plans = [Net(name, DLCLKP, "drv_GCLK", "GCLK", [Sink("s1_CLK", "stub_sink", "CLK")], [f"{name}_q3"])
             for name in SHARD_FIGURES]
    results = {"corners": {TT: {name: {"elmore": {"s1_CLK": first}, "total_capacitance": total}
                                for name, (first, total) in SHARD_FIGURES.items()}},
               "reduction": {TT: {name: {"chosen": {"order": 3, "subckt": f"/reduced/{name}_q3.sp", "misses": []}}
                                  for name in SHARD_FIGURES}}}
    paths = {(TT, name): Path(f"/nets/{name}.spice") for name in SHARD_FIGURES}
    points = {TT: [(35e-12, 4e-15), (988e-12, 30e-15)]}
    return SimpleNamespace(runs=runs, plans=plans, results=results, paths=paths, points=points, out=tmp_path)


@pytest.mark.parametrize("reverse", [False, True])
def test_each_corner_s_nets_are_played_in_shards_by_settling_time(shards, reverse):
    plans = shards.plans[::-1] if reverse else shards.plans
    merged = flow.play(plans, [CORNERS[TT]], shards.results, shards.paths, set(), shards.points,
                       {"stub_gate": "stub_gate.spice"}, 2, shards.out)
    assert playback.SHARD_NETS == 4
    assert [run["nets"] for run in shards.runs] == [["n3", "n1", "n5", "n2"], ["n4"]]
    assert [run["folder"] for run in shards.runs] == [Path("playback", TT, "shard1"), Path("playback", TT, "shard2")]

    # each session settles for its own slowest net, 5 x (6 kOhm x (120 or 150 fF + 4 or 30 fF) + 20 ps)
    assert [run["settle"] for run in shards.runs] == [pytest.approx([3.82e-9, 4.6e-9], rel=1e-12),
                                                      pytest.approx([4.72e-9, 5.5e-9], rel=1e-12)]
    assert shards.runs[1]["files"] == [Path("/nets/n4.spice"), Path("/reduced/n4_q3.sp")]
    assert all(run["points"] == shards.points[TT] for run in shards.runs)

    entry = merged[TT]
    assert sorted(entry["models"]) == [f"{name}_q3" for name in sorted(SHARD_FIGURES)]
    assert entry["transients"] == 2 * 2 and len(entry["sessions"]) == 2
    assert entry["points"] == [list(point) for point in shards.points[TT]]
    models = shards.results["reduction"][TT]
    assert models["n4"]["chosen"]["misses"] == ["playback delay_error_of_bound 1.2 at s1_CLK rise, point 2 (bound 1)"]
    assert models["n4"]["chosen"]["playback_misses"] == ["delay_error_of_bound 1.2 at s1_CLK rise, point 2 (bound 1)"]
    assert all(models[name]["chosen"]["misses"] == [] for name in SHARD_FIGURES if name != "n4")


def delivered_results(tmp_path):
    source = tmp_path / "reduced" / TT
    source.mkdir(parents=True)
    models = {}
    for role, order, misses in (("chosen", 10, []), ("stress", 30, ["playback delay_error_of_bound 1.2"])):
        for suffix in (".json", ".sp"):
            (source / f"neta_q{order}{suffix}").write_text(f"neta q{order}{suffix}\n")
        models[role] = {"order": order, "file": str(source / f"neta_q{order}.json"),
                        "subckt": str(source / f"neta_q{order}.sp"), "misses": misses}
    return {"reduction": {TT: {"neta": models}}}


def test_only_models_without_misses_are_delivered_and_stale_ones_go(tmp_path):
    folder = tmp_path / "models" / TT
    folder.mkdir(parents=True)
    for name in ("old_q3.json", "old_q3.sp", "neta_q30.json", "neta_q30.sp"):
        (folder / name).write_text("earlier run\n")
    (folder / "neta.json").write_text("release 1 figures\n")
    results = delivered_results(tmp_path)
    flow.deliver(results, tmp_path)
    assert sorted(path.name for path in folder.iterdir()) == ["neta.json", "neta_q10.json", "neta_q10.sp"]
    assert (folder / "neta_q10.sp").read_text() == "neta q10.sp\n"
    assert (folder / "neta.json").read_text() == "release 1 figures\n"
    models = results["reduction"][TT]["neta"]
    assert models["chosen"]["delivered"] and not models["stress"]["delivered"]


# the committed signoff configuration

def built_names(reduction):
    return {subckt.name(name, figures["order"]) for nets in reduction.values() for name, models in nets.items()
            for figures in models.values()}


def test_the_configuration_lists_exactly_the_models_of_the_ci_sample(build):
    config = tomllib.loads((ROOT / "signoff" / "clock_nets.toml").read_text())
    listed = {entry["name"]: entry for entry in config["cell"] if entry["netlist"].startswith("build/reduced/")}
    reduction, _ = build(cases.sample())
    assert sorted(listed) == sorted(built_names(reduction))
    nominal = next(corner.name for corner in corners.load() if corner.rc == "nominal")
    for name, entry in listed.items():
        assert entry["netlist"] == f"build/reduced/{{corner}}/{name}.sp"
        assert entry["schematic"] == [f"build/reduced/{nominal}/{name}.sp"]


def test_a_changed_order_leaves_the_configuration_behind(build, tmp_path):
    rows = list(choose.recorded().values())
    for entry in rows:
        if entry["net"] == "dlclkp2_fan2_20um":
            net = netlist.read(ROOT / "tests" / "cases" / "dlclkp2_fan2_20um.spice")[
                f"dlclkp2_fan2_20um__{flow.RC_SUFFIX[CORNERS[entry['corner']].rc]}"]
            entry["blocks"] = [blocks + 1 for blocks in entry["blocks"]]
            entry["order"] = prima(reduce.playback_form(net), choose.expansions(entry)).order
    orders = tmp_path / "orders.toml"
    orders.write_text(choose.text(rows))
    config = tomllib.loads((ROOT / "signoff" / "clock_nets.toml").read_text())
    listed = {entry["name"] for entry in config["cell"] if entry["netlist"].startswith("build/reduced/")}
    reduction, _ = build(cases.sample(), orders)
    assert "dlclkp2_fan2_20um_q6" in listed - built_names(reduction)


# points against the kit Liberty's limits

LIMITED = cases.load()["dlclkp2_fan2_1500um"]


def limited_full(slews, point=1):
    return {f"{LIMITED.name}/{port}/p{point}": {"slew_rise": rise, "slew_fall": fall}
            for port, (rise, fall) in zip(LIMITED.sink_ports, slews)}


def test_the_kit_limits_of_the_sample_s_cells_are_read():
    found = playback.kit_limits(LIMITED, TT)
    assert found["clock"] == pytest.approx(1.5e-9, rel=1e-9) and found["load"] == pytest.approx(295.725e-15, rel=1e-9)
    assert found["sinks"] == pytest.approx({"s1_CLK": 1.5e-9, "s2_CLK": 1.5e-9}, rel=1e-9)


@pytest.mark.parametrize("which", ["clock", "load", "sink"])
@pytest.mark.parametrize("past, inside", [(False, True), (True, False)])
def test_a_point_just_past_each_limit_lies_outside_and_one_at_it_inside(which, past, inside):
    limits = playback.kit_limits(LIMITED, TT)
    clock, load, sink = limits["clock"], limits["load"], limits["sinks"]["s2_CLK"]

    def at(value):
        return math.nextafter(value, math.inf) if past else value

    extra = 10e-15
    slew = at(clock) if which == "clock" else 0.5 * clock
    total = at(load) if which == "load" else 0.5 * load
    slews = [(0.3e-9, 0.4e-9), (0.2e-9, at(sink) if which == "sink" else 0.1e-9)]
    row, = playback.point_limits(LIMITED, TT, {"total_capacitance": total - 2 * extra}, limited_full(slews),
                                 [(slew, extra)], limits)
    assert row["inside"] is inside
    assert row["load_limit"] == load and row["clock_limit"] == clock and row["clock_slew"] == slew


@pytest.mark.parametrize("slews, sink, edge", [
    ([(0.9e-9, 0.7e-9), (1.2e-9, 1.1e-9)], "s2_CLK", "rise"),
    ([(1.1e-9, 1.2e-9), (0.7e-9, 0.9e-9)], "s1_CLK", "fall"),
    ([(1.2e-9, 0.7e-9), (0.9e-9, 1.2e-9)], "s1_CLK", "rise"),
], ids=["second", "first", "tie"])
def test_the_worst_sink_slew_is_named_in_either_order_and_the_first_on_a_tie(slews, sink, edge):
    limits = playback.kit_limits(LIMITED, TT)
    row, = playback.point_limits(LIMITED, TT, {"total_capacitance": 100e-15}, limited_full(slews), [(100e-12, 4e-15)],
                                 limits)
    assert (row["sink"], row["edge"], row["sink_slew"]) == (sink, edge, 1.2e-9)
    assert row["sink_limit"] == limits["sinks"][sink] and row["inside"]


def test_a_point_without_its_full_net_figures_fails():
    with pytest.raises(PlaybackError, match=f"corner {TT}, net {LIMITED.name}: no full-net figures at s1_CLK, point 2"):
        playback.point_limits(LIMITED, TT, {"total_capacitance": 100e-15}, limited_full([(1e-10, 1e-10)] * 2),
                              [(100e-12, 4e-15), (200e-12, 4e-15)], playback.kit_limits(LIMITED, TT))


def kit_copy(tmp_path, monkeypatch, cell, pin, name, replacement):
    """The tt kit Liberty with one attribute of one pin renamed, in place of the kit's."""
    text = liberty.kit_library(TT).read_text(errors="replace")
    start = text.index(f'cell ("{cell}")')
    at = text.index(name, text.index(f'pin ("{pin}")', start))
    garbled = tmp_path / "kit.lib"
    garbled.write_text(text[:at] + replacement + text[at + len(name):])
    monkeypatch.setattr(liberty, "kit_library", lambda corner: garbled)


def test_a_driver_without_max_capacitance_fails_before_anything_is_simulated(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch, LIMITED.driver, "GCLK", "max_capacitance", "max_capacitance_gone")
    with pytest.raises(liberty.LibertyError, match="kit.lib:[0-9]+: cell 'sky130_fd_sc_hd__dlclkp_2' pin 'GCLK' has no "
                                                   "max_capacitance and the library no default_max_capacitance"):
        flow.check_inputs([LIMITED], [CORNERS[TT]])


def test_a_sink_without_max_transition_takes_the_library_default(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch, "sky130_fd_sc_hd__dfrtp_1", "CLK", "max_transition : 1.5", "max_transition_gone : 1.5")
    assert playback.kit_limits(LIMITED, TT)["sinks"]["s2_CLK"] == pytest.approx(1.5e-9, rel=1e-12)
    text = liberty.kit_library(TT).read_text().replace("default_max_transition : 1.5", "default_max_transition : 1.2")
    liberty.kit_library(TT).write_text(text)
    assert playback.kit_limits(LIMITED, TT)["sinks"]["s2_CLK"] == pytest.approx(1.2e-9, rel=1e-12)
    assert playback.kit_limits(LIMITED, TT)["sinks"]["s1_CLK"] == pytest.approx(1.5e-9, rel=1e-12)
