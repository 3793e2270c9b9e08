import tomllib

import pytest

from nodred import modes, shift
from nodred.descriptor import stamp
from nodred.netlist import Element, Subcircuit

NAME = "standin"
CELL = "linear_driver"
DRIVER_RESISTANCE = 3e3
PI = {"near": 10e-15, "resistance": 3e3, "far": 100e-15}

# pins in an order no cell uses, so the deck must read them from the .subckt line
STAND_IN = f"""\
* linear stand-in for a clock gating cell
.subckt {CELL} GCLK VPWR SCE CLK VGND GATE VNB VPB
Rd CLK GCLK {DRIVER_RESISTANCE!r}
.ends {CELL}
"""

# unequal thresholds per edge and a derate below one, so that a swapped edge, a swapped
# threshold or a ramp off by the derate each moves a delay
THRESHOLDS = {
    "input_threshold_pct_rise": 40.0,
    "input_threshold_pct_fall": 55.0,
    "output_threshold_pct_rise": 60.0,
    "output_threshold_pct_fall": 35.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_lower_threshold_pct_fall": 10.0,
    "slew_upper_threshold_pct_fall": 90.0,
    "slew_derate_from_library": 0.8,
}


def linear_delay(near, far, ramp, input_threshold, output_threshold):
    """Delay at the driver pin of the stand-in driving a pi, from its modes."""
    net = Subcircuit(name="reference", ports=["clk", "gclk"], path="reference", line=1,
                     resistors=[Element("Rd", ("clk", "gclk"), DRIVER_RESISTANCE, 1),
                                Element("R1", ("gclk", "far"), PI["resistance"], 2)],
                     capacitors=[Element("Cfar", ("far", "0"), far, 3)])
    model = modes.modes(stamp(net, "clk", ["gclk"], {"gclk": near}))
    return modes.t50(model, ramp, input_threshold=input_threshold, output_threshold=output_threshold)["gclk"]


def expected(copy, edge, slew):
    near, far = (PI["near"], PI["far"]) if copy == "correct" else (PI["far"], PI["near"])
    span = THRESHOLDS[f"slew_upper_threshold_pct_{edge}"] - THRESHOLDS[f"slew_lower_threshold_pct_{edge}"]
    ramp = slew * 1e-12 * THRESHOLDS["slew_derate_from_library"] * 100 / span
    into, out = THRESHOLDS[f"input_threshold_pct_{edge}"] / 100, THRESHOLDS[f"output_threshold_pct_{edge}"] / 100

    # the network is linear, so a fall from a settled high mirrors a rise through the complementary thresholds
    if edge == "fall":
        into, out = 1 - into, 1 - out
    return linear_delay(near, far, ramp, into, out)


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("shift")
    driver = folder / f"{CELL}.spice"
    driver.write_text(STAND_IN)
    return shift.simulate(NAME, CELL, driver, PI, shift.nominal_corner(), THRESHOLDS, folder)


def log_text(slews, leave_out=None, printed=None):
    """A log with every figure of the deck, one left out or some printed otherwise."""
    printed = printed or {}
    lines = []
    for figure, edge, copy, slew in shift.figures(NAME, slews):
        if figure.name == leave_out:
            continue
        if figure.quantity.startswith("level"):
            value = 0.0 if edge == "rise" else 1.8
        else:
            value = 1e-10 * (1.1 if copy == "swapped" else 1.0)
        lines.append(f"{figure.name} = {printed.get(figure.name, value)}")
    return "\n".join(lines) + "\n"


# the deck machinery against a linear network

@pytest.mark.parametrize("copy", shift.COPIES)
@pytest.mark.parametrize("edge", shift.EDGES)
def test_stand_in_delays_match_linear_network(stand_in, copy, edge):
    for slew, measured in zip(stand_in["slews_ps"], stand_in["delays"][edge][copy]):
        assert measured == pytest.approx(expected(copy, edge, slew), rel=5e-3), (copy, edge, slew)


def test_stand_in_swap_moves_delay_past_tolerance(stand_in):
    for edge in shift.EDGES:
        for value in stand_in["shifts_pct"][edge]:
            assert abs(value) > 1.0


def test_stand_in_ramps_follow_liberty_slew_thresholds(stand_in):
    assert stand_in["ramps"]["rise"][0] == pytest.approx(40e-12 * 0.8 / 0.6)
    assert stand_in["ramps"]["fall"][0] == pytest.approx(40e-12 * 0.8 / 0.8)


def test_gclk_that_never_switches_fails(tmp_path):
    driver = tmp_path / f"{CELL}.spice"
    driver.write_text(STAND_IN.replace("Rd CLK GCLK", "Rd GCLK VGND"))
    with pytest.raises(shift.ShiftError, match="net standin, rise edge, correct pi, 40 ps input slew, delay_rise"):
        shift.simulate(NAME, CELL, driver, PI, shift.nominal_corner(), THRESHOLDS, tmp_path / "run", slews=(40,))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    driver = tmp_path / f"{CELL}.spice"
    driver.write_text(STAND_IN)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(shift.ShiftError, match="ngspice is not on PATH"):
        shift.simulate(NAME, CELL, driver, PI, shift.nominal_corner(), THRESHOLDS, tmp_path / "run")


# least shift

def test_least_takes_rise_when_smaller_and_negative():
    found = {"rise": [12.0, -11.0, 15.0], "fall": [20.0, 13.0, 14.0]}
    assert shift.least(found, [40, 150, 400]) == (11.0, "rise", 150)


def test_least_takes_fall_when_smaller():
    found = {"rise": [12.0, 30.0, 15.0], "fall": [20.0, 10.5, -14.0]}
    assert shift.least(found, [40, 150, 400]) == (10.5, "fall", 150)


def test_least_refuses_a_nan():
    with pytest.raises(shift.ShiftError):
        shift.least({"rise": [12.0, float("nan")], "fall": [20.0, 13.0]}, [40, 150])


def test_shift_is_relative_to_correct_pi():
    delays = {"rise": {"correct": [100e-12], "swapped": [110e-12]}, "fall": {"correct": [200e-12], "swapped": [190e-12]}}
    found = shift.shifts(delays)
    assert found["rise"][0] == pytest.approx(10.0)
    assert found["fall"][0] == pytest.approx(-5.0)


# log and driver netlist

def test_complete_log_reads(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text(log_text([40, 150]))
    delays = shift.read_delays(log, NAME, "tt_025C_1v80", 1.8, [40, 150])
    assert delays["fall"]["swapped"] == pytest.approx([1.1e-10, 1.1e-10])


@pytest.mark.parametrize("figure, words", [
    ("delay_fall__standin__swapped_150ps", ["fall edge", "swapped pi", "150 ps"]),
    ("delay_rise__standin__correct_40ps", ["rise edge", "correct pi", "40 ps"]),
    ("level_fall__standin__correct_150ps", ["fall edge", "correct pi", "level_fall"]),
])
def test_log_missing_a_figure_fails(tmp_path, figure, words):
    log = tmp_path / "ngspice.log"
    log.write_text(log_text([40, 150], leave_out=figure))
    with pytest.raises(shift.ShiftError) as error:
        shift.read_delays(log, NAME, "tt_025C_1v80", 1.8, [40, 150])
    for word in words:
        assert word in str(error.value)


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text(log_text([40, 150], printed={"delay_rise__standin__correct_150ps": "failed"}))
    with pytest.raises(shift.ShiftError, match="rise edge, correct pi, 150 ps"):
        shift.read_delays(log, NAME, "tt_025C_1v80", 1.8, [40, 150])


def test_missing_log_fails(tmp_path):
    with pytest.raises(shift.ShiftError, match="no ngspice log"):
        shift.read_delays(tmp_path / "ngspice.log", NAME, "tt_025C_1v80", 1.8, [40])


def test_negative_delay_fails(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text(log_text([40], printed={"delay_fall__standin__correct_40ps": -1e-10}))
    with pytest.raises(shift.ShiftError, match="fall edge, correct pi, 40 ps input slew, delay_fall"):
        shift.read_delays(log, NAME, "tt_025C_1v80", 1.8, [40])


@pytest.mark.parametrize("fraction, fails", [(1.01e-3, True), (0.99e-3, False)])
def test_unsettled_level_just_past_limit_fails(tmp_path, fraction, fails):
    log = tmp_path / "ngspice.log"
    level = 1.8 * (1 - fraction)
    log.write_text(log_text([40], printed={"level_fall__standin__swapped_40ps": repr(level)}))
    if fails:
        with pytest.raises(shift.ShiftError, match="fall edge, swapped pi, 40 ps input slew, level_fall"):
            shift.read_delays(log, NAME, "tt_025C_1v80", 1.8, [40])
    else:
        shift.read_delays(log, NAME, "tt_025C_1v80", 1.8, [40])


def test_driver_without_gclk_fails_naming_cell(tmp_path):
    driver = tmp_path / "driver.spice"
    driver.write_text(STAND_IN.replace("GCLK", "Q"))
    with pytest.raises(shift.ShiftError, match=f"driver cell {CELL} has no pin GCLK"):
        shift.driver_pins(driver, CELL)


def test_driver_with_unknown_pin_fails(tmp_path):
    driver = tmp_path / "driver.spice"
    driver.write_text(STAND_IN.replace(" VPB\n", " VPB DE\n"))
    with pytest.raises(shift.ShiftError, match="pin DE"):
        shift.driver_pins(driver, CELL)


def test_driver_pins_in_file_order(tmp_path):
    driver = tmp_path / "driver.spice"
    driver.write_text(STAND_IN)
    assert shift.driver_pins(driver, CELL) == ["GCLK", "VPWR", "SCE", "CLK", "VGND", "GATE", "VNB", "VPB"]


def test_netlist_without_the_cell_fails(tmp_path):
    driver = tmp_path / "driver.spice"
    driver.write_text(STAND_IN)
    with pytest.raises(shift.ShiftError, match="no .subckt nokit_cell"):
        shift.driver_pins(driver, "nokit_cell")


# deck limits

@pytest.mark.parametrize("slews", [(), (40, 40), (40, 12.5), (0, 40)])
def test_bad_slews_fail(tmp_path, slews):
    with pytest.raises(shift.ShiftError, match="input slews"):
        shift.write_deck(tmp_path, NAME, CELL, tmp_path / "driver.spice", [], PI, shift.nominal_corner(), THRESHOLDS, slews)


@pytest.mark.parametrize("margin, fails", [(-1, True), (1, False)])
def test_step_count_just_past_limit_fails(tmp_path, monkeypatch, margin, fails):
    times = shift.schedule(PI, shift.SLEWS, THRESHOLDS)
    steps = times["stop_time"] / times["step_limit"]
    monkeypatch.setattr(shift, "MAX_STEPS", int(steps) + (0 if margin < 0 else 1))
    driver = tmp_path / "driver.spice"
    driver.write_text(STAND_IN)
    pins = shift.driver_pins(driver, CELL)
    arguments = (tmp_path, NAME, CELL, driver, pins, PI, shift.nominal_corner(), THRESHOLDS, shift.SLEWS)
    if fails:
        with pytest.raises(shift.ShiftError, match="step_count"):
            shift.write_deck(*arguments)
    else:
        deck, _ = shift.write_deck(*arguments)
        assert f"tran {times['step_limit']!r} {times['stop_time']!r} 0 {times['step_limit']!r}" in deck.read_text()


def test_kit_thresholds_give_ramp_over_twenty_to_eighty():
    values = {"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
              "slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_fall": 80.0,
              "slew_derate_from_library": 1.0}
    ramps = shift.ramp_times(150e-12, values)
    assert ramps["rise"] == pytest.approx(250e-12)
    assert ramps["fall"] == pytest.approx(250e-12)


# case table line

def test_table_line_round_trips():
    record = {"corner": "tt_025C_1v80", "slews_ps": [40, 150, 400],
              "shifts_pct": {"rise": [12.344, -10.5, 15.0], "fall": [20.0, 13.126, 10.2]},
              "least_pct": 10.2, "run": "nodred shift sdlclkp4_fan2_2800um", "commit": "abc1234-dirty"}
    line = shift.table_line(record)
    assert "\n" not in line
    parsed = tomllib.loads(line)["pi_swap_shift"]
    assert parsed["corner"] == record["corner"]
    assert parsed["slews_ps"] == record["slews_ps"]
    for edge in shift.EDGES:
        assert parsed[f"{edge}_pct"] == pytest.approx(record["shifts_pct"][edge], abs=0.5 * 10 ** -shift.DIGITS)
    assert parsed["least_pct"] == min(abs(value) for edge in shift.EDGES for value in parsed[f"{edge}_pct"])
    assert parsed["run"] == record["run"]
    assert parsed["commit"] == record["commit"]
