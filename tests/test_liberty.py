import os
import re
from pathlib import Path

import pytest

from nodred import corners, liberty
from nodred.liberty import LibertyError

CASES = Path(__file__).parent / "cases" / "liberty"
CORNER_NAMES = [c.name for c in corners.load()]

# drivers and sinks of the gated clock nets
CELLS = {
    "sky130_fd_sc_hd__dlclkp_2": "CLK",
    "sky130_fd_sc_hd__sdlclkp_4": "CLK",
    "sky130_fd_sc_hd__dfrtp_1": "CLK",
    "sky130_fd_sc_hd__sdfxtp_2": "CLK",
    "sky130_fd_sc_hd__dfxbp_1": "CLK",
    "sky130_fd_sc_hd__dlxtp_1": "GATE",
}


def si(value: float):
    """A value in SI units to 1e-9 relative."""
    # drop the absolute tolerance, because pytest.approx's default of 1e-12
    # would take any femtofarad for any other
    return pytest.approx(value, rel=1e-9, abs=0)


def line_of(path: Path, marker: str) -> int:
    """Number of the one line of path that contains marker."""
    hits = [i for i, text in enumerate(path.read_text().splitlines(), 1) if marker in text]
    assert len(hits) == 1, f"{marker!r} on lines {hits} of {path}"
    return hits[0]


def assert_names(exc: LibertyError, path: Path, line: int) -> None:
    assert exc.path == path
    assert exc.line == line
    assert str(exc).startswith(f"{path}:{line}: "), str(exc)


# kit liberty files

def test_corner_table_names_the_three_kit_corners():
    assert CORNER_NAMES == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_kit_library_path(corner):
    path = liberty.kit_library(corner)
    assert path.is_file()
    assert path.name == f"sky130_fd_sc_hd__{corner}.lib"
    assert path.parent == Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"


def test_kit_library_missing_corner(tmp_path):
    lib_dir = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    lib_dir.mkdir(parents=True)
    with pytest.raises(LibertyError, match=r"sky130_fd_sc_hd__nokit_025C_1v80\.lib.*no Liberty file for corner"):
        liberty.kit_library("nokit_025C_1v80", tmp_path)


def test_kit_library_missing_corner_in_the_kit():
    with pytest.raises(LibertyError, match=r"nokit_025C_1v80"):
        liberty.kit_library("nokit_025C_1v80")


def test_kit_library_missing_root(tmp_path):
    root = tmp_path / "no_such_kit"
    with pytest.raises(LibertyError, match=r"kit root .*no_such_kit does not exist"):
        liberty.kit_library("tt_025C_1v80", root)


def test_kit_library_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LibertyError, match="PDK_ROOT"):
        liberty.kit_library("tt_025C_1v80")


def test_kit_library_rejects_a_path_as_corner(tmp_path):
    with pytest.raises(LibertyError, match="not a Liberty corner name"):
        liberty.kit_library("../tt_025C_1v80", tmp_path)


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_clock_pins_of_the_six_cells(corner):
    path = liberty.kit_library(corner)
    cells = liberty.read_cells(path, list(CELLS))
    assert set(cells) == set(CELLS)
    for name, expected in CELLS.items():
        cell = cells[name]
        assert cell.name == name
        assert cell.time_unit == si(1e-9)
        assert liberty.clock_pin(cell) == expected, name
        pin = cell.pins[expected]
        assert pin.direction == "input" and pin.clock
        # a clock pin of a small cell loads its net with a few femtofarads
        for cap in (pin.capacitance, pin.rise_capacitance, pin.fall_capacitance):
            assert 0.5e-15 < cap < 20e-15, (name, cap)
    for driver in ("sky130_fd_sc_hd__dlclkp_2", "sky130_fd_sc_hd__sdlclkp_4"):
        gclk = cells[driver].pins["GCLK"]
        assert gclk.direction == "output" and not gclk.clock
        assert 10e-15 < gclk.max_capacitance < 1e-12
    assert cells["sky130_fd_sc_hd__dlclkp_2"].pins["GATE"].clock is False


# clock pin line and rise and fall capacitance in farads, read with grep -n from each
# kit file, whose capacitive_load_unit(1.0000000000, "pf") makes one unit 1e-12 F
KIT_CLOCK_CAPS = {
    "tt_025C_1v80": {
        "sky130_fd_sc_hd__dlclkp_2": ("CLK", 57501, 4.273e-15, 3.992e-15),
        "sky130_fd_sc_hd__dlxtp_1": ("GATE", 65781, 1.822e-15, 1.680e-15),
    },
    "ss_100C_1v60": {
        "sky130_fd_sc_hd__dlclkp_2": ("CLK", 57503, 3.944e-15, 3.688e-15),
        "sky130_fd_sc_hd__dlxtp_1": ("GATE", 65783, 1.690e-15, 1.581e-15),
    },
    "ff_n40C_1v95": {
        "sky130_fd_sc_hd__dlclkp_2": ("CLK", 58093, 4.401e-15, 4.122e-15),
        "sky130_fd_sc_hd__dlxtp_1": ("GATE", 66417, 1.894e-15, 1.751e-15),
    },
}


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_clock_pin_capacitance_against_the_file(corner):
    path = liberty.kit_library(corner)
    cells = liberty.read_cells(path, list(KIT_CLOCK_CAPS[corner]))
    for name, (pin_name, line, rise, fall) in KIT_CLOCK_CAPS[corner].items():
        assert liberty.clock_pin(cells[name]) == pin_name
        pin = cells[name].pins[pin_name]
        assert pin.line == line
        assert pin.rise_capacitance == si(rise)
        assert pin.fall_capacitance == si(fall)


def test_cells_are_cached_by_path():
    path = liberty.kit_library("tt_025C_1v80")
    a = liberty.read_cells(path, ["sky130_fd_sc_hd__dlxtp_1"])
    b = liberty.read_cells(str(path), "sky130_fd_sc_hd__dlxtp_1")
    assert a["sky130_fd_sc_hd__dlxtp_1"] is b["sky130_fd_sc_hd__dlxtp_1"]
    with pytest.raises(TypeError):
        a["sky130_fd_sc_hd__dlxtp_1"].pins["GATE"] = None  # shared, so read-only


def test_missing_cell_in_the_kit():
    path = liberty.kit_library("tt_025C_1v80")
    with pytest.raises(LibertyError, match=r"cell 'sky130_fd_sc_hd__dlclkp_3' not found") as info:
        liberty.read_cells(path, ["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_3"])
    assert_names(info.value, path, 1)


# kit thresholds, read with grep -n and the same in all three files
# (tt lines 147-160, ss 149-162, ff 170-183)
KIT_THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}


@pytest.mark.parametrize("corner", CORNER_NAMES)
def test_kit_thresholds(corner):
    assert liberty.thresholds(liberty.kit_library(corner)) == KIT_THRESHOLDS


# small libraries

def test_units_are_scaled_to_si():
    path = CASES / "small_ff.lib"
    cells = liberty.read_cells(path, ["latch_a", "flop_b"])
    a, b = cells["latch_a"], cells["flop_b"]
    assert a.time_unit == si(10e-12)
    assert a.pins["D"].capacitance == si(1.5e-15)
    assert a.pins["D"].rise_capacitance == si(1.6e-15)
    assert a.pins["D"].fall_capacitance == si(1.4e-15)
    assert a.pins["D"].clock is False
    assert a.pins["Q"].max_capacitance == si(120e-15)
    assert a.pins["Q"].capacitance is None
    assert a.pins["EN"].max_transition == si(1.5e-9) and a.pins["Q"].max_transition is None
    assert liberty.clock_pin(a) == "EN"
    assert liberty.clock_pin(b) == "CK"
    assert set(b.pins) == {"CK", "Q", "QN"}
    assert liberty.time_unit(path) == si(10e-12)
    assert liberty.capacitance_unit(path) == si(1e-15)


def test_thresholds_as_printed():
    assert liberty.thresholds(CASES / "small_ff.lib") == {
        "input_threshold_pct_rise": 40.0,
        "input_threshold_pct_fall": 60.0,
        "output_threshold_pct_rise": 45.0,
        "output_threshold_pct_fall": 55.0,
        "slew_lower_threshold_pct_rise": 10.0,
        "slew_lower_threshold_pct_fall": 10.0,
        "slew_upper_threshold_pct_rise": 90.0,
        "slew_upper_threshold_pct_fall": 90.0,
        "slew_derate_from_library": 0.5,
    }


def test_header_missing_attribute():
    path = CASES / "header_missing_attribute.lib"
    with pytest.raises(LibertyError, match="no slew_upper_threshold_pct_rise") as info:
        liberty.thresholds(path)
    assert_names(info.value, path, line_of(path, 'library ("'))


def test_header_value_not_a_number():
    path = CASES / "header_not_a_number.lib"
    with pytest.raises(LibertyError, match="input_threshold_pct_rise '5O.000000000' is not a number") as info:
        liberty.thresholds(path)
    assert_names(info.value, path, line_of(path, "input_threshold_pct_rise :"))


def test_header_unterminated_group():
    path = CASES / "header_unterminated_group.lib"
    with pytest.raises(LibertyError, match=r"operating_conditions\(tt_025C_1v80\) is not closed") as info:
        liberty.thresholds(path)
    assert_names(info.value, path, line_of(path, "operating_conditions ("))
    # the cells of a library with a garbled header are not read either
    with pytest.raises(LibertyError) as info:
        liberty.read_cells(path, ["tiny_buf"])
    assert_names(info.value, path, line_of(path, "operating_conditions ("))


def test_header_threshold_out_of_range(tmp_path):
    path = tmp_path / "pct.lib"
    text = (CASES / "small_ff.lib").read_text().replace(
        "slew_upper_threshold_pct_fall : 90 ;", "slew_upper_threshold_pct_fall : 900 ;"
    )
    path.write_text(text)
    with pytest.raises(LibertyError, match="not a percentage") as info:
        liberty.thresholds(path)
    assert_names(info.value, path, line_of(path, "slew_upper_threshold_pct_fall"))


def test_header_threshold_given_twice(tmp_path):
    path = tmp_path / "twice.lib"
    text = (CASES / "small_ff.lib").read_text().replace(
        "    slew_derate_from_library : 0.5 ;\n",
        "    slew_derate_from_library : 0.5 ;\n    slew_derate_from_library : 1.0 ;\n",
    )
    path.write_text(text)
    with pytest.raises(LibertyError, match="given twice") as info:
        liberty.thresholds(path)
    assert_names(info.value, path, line_of(path, "slew_derate_from_library : 1.0"))


@pytest.mark.parametrize("case, unit", [("no_cap_unit", "capacitive_load_unit"), ("no_time_unit", "time_unit")])
def test_missing_unit(case, unit):
    path = CASES / f"{case}.lib"
    with pytest.raises(LibertyError, match=f"has no {unit}") as info:
        liberty.read_cells(path, ["buf"])
    assert_names(info.value, path, line_of(path, "library ("))


def test_bad_capacitance_unit(tmp_path):
    path = tmp_path / "bad_unit.lib"
    path.write_text((CASES / "small_ff.lib").read_text().replace("(1.0, ff)", "(1.0, farads)"))
    with pytest.raises(LibertyError, match="capacitive_load_unit") as info:
        liberty.read_cells(path, ["latch_a"])
    assert_names(info.value, path, line_of(path, "capacitive_load_unit"))


def test_missing_cell():
    path = CASES / "two_clocks.lib"
    with pytest.raises(LibertyError, match="cell 'three_clocks' not found") as info:
        liberty.read_cells(path, ["one_clock", "three_clocks"])
    assert_names(info.value, path, line_of(path, "library ("))


def test_two_clock_pins():
    path = CASES / "two_clocks.lib"
    cell = liberty.read_cells(path, ["two_clocks"])["two_clocks"]
    with pytest.raises(LibertyError, match=r"cell 'two_clocks' has 2 input pins \(CLK, CLK2\)") as info:
        liberty.clock_pin(cell)
    assert_names(info.value, path, line_of(path, 'cell ("two_clocks")'))


@pytest.mark.parametrize("name", ["no_clock", "clock_out_only"])
def test_no_clock_input_pin(name):
    path = CASES / "two_clocks.lib"
    cell = liberty.read_cells(path, [name])[name]
    with pytest.raises(LibertyError, match=f"cell '{name}' has no input pin with clock"):
        liberty.clock_pin(cell)


def test_one_clock_input_pin_besides_a_clock_output():
    cell = liberty.read_cells(CASES / "two_clocks.lib", ["one_clock"])["one_clock"]
    assert liberty.clock_pin(cell) == "CLK"


GARBLED = CASES / "cells_garbled.lib"


@pytest.mark.parametrize(
    "name, message",
    [
        ("cap_not_a_number", r"capacitance '0\.00x2' is not a number"),
        ("transition_not_a_number", r"max_transition '1\.5ns' is not a number"),
        ("transition_negative", r"max_transition -1\.5 is negative"),
        ("clock_not_boolean", r"clock 'maybe' is not true or false"),
        ("bad_direction", r"direction 'sideways'"),
        ("no_semicolon", r"attribute 'direction' is not ended by ';'"),
        ("bad_group_head", r"bad argument list of 'pin'"),
        ("twice", r"rise_capacitance given twice"),
        ("unclosed_mid", r"group pin\(CLK\) is not closed before the cell group"),
        ("unclosed_at_end", r"group pin\(CLK\) is not closed \(end of file"),
    ],
)
def test_garbled_cell(name, message):
    with pytest.raises(LibertyError, match=message) as info:
        liberty.read_cells(GARBLED, ["good", name])
    assert_names(info.value, GARBLED, line_of(GARBLED, f"GARBLE {name}"))


def test_good_cell_beside_garbled_ones():
    cell = liberty.read_cells(GARBLED, ["good"])["good"]
    assert liberty.clock_pin(cell) == "CLK"
    assert cell.pins["CLK"].capacitance == si(2e-15)


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        liberty.read_cells(tmp_path / "absent.lib", ["x"])


# limits of the header thresholds

@pytest.mark.parametrize("value, accepted", [("0", True), ("-1e-9", False), ("100", True), ("100.000000001", False)])
def test_threshold_percentage_just_inside_and_just_past_each_end(tmp_path, value, accepted):
    path = tmp_path / "pct.lib"
    path.write_text((CASES / "small_ff.lib").read_text().replace(
        "input_threshold_pct_rise : 40 ;", f"input_threshold_pct_rise : {value} ;"
    ))
    if accepted:
        assert liberty.thresholds(path)["input_threshold_pct_rise"] == float(value)
        return
    with pytest.raises(LibertyError, match=rf"input_threshold_pct_rise {re.escape(value)} is not a percentage") as info:
        liberty.thresholds(path)
    assert_names(info.value, path, line_of(path, "input_threshold_pct_rise"))


# group heads

@pytest.mark.parametrize("mark", [",", ")", "{", "}", ";"])
def test_a_stray_mark_where_a_pin_head_wants_its_parenthesis_fails(tmp_path, mark):
    path = tmp_path / "stray.lib"
    path.write_text((CASES / "small_ff.lib").read_text().replace("pin (EN) {", f"pin {mark} EN) {{"))
    with pytest.raises(LibertyError, match=rf"expected ':' or '\(' after 'pin', found '{re.escape(mark)}'") as info:
        liberty.read_cells(path, ["latch_a"])
    assert_names(info.value, path, line_of(path, f"pin {mark} EN)"))


@pytest.mark.parametrize("mark", [",", ")", "{", "}", ";"])
def test_a_stray_mark_where_a_cell_head_wants_its_parenthesis_fails(tmp_path, mark):
    path = tmp_path / "stray.lib"
    path.write_text((CASES / "small_ff.lib").read_text().replace('cell ("flop_b") {', f'cell {mark} "flop_b") {{'))
    with pytest.raises(LibertyError, match=r"garbled header of cell 'flop_b': expected ':' or '\('") as info:
        liberty.read_cells(path, ["latch_a", "flop_b"])
    assert_names(info.value, path, line_of(path, f'cell {mark} "flop_b")'))
    assert liberty.clock_pin(liberty.read_cells(path, ["latch_a"])["latch_a"]) == "EN"


def test_a_negative_pin_capacitance_names_the_cell_and_pin(tmp_path):
    path = tmp_path / "negative.lib"
    path.write_text((CASES / "small_ff.lib").read_text().replace("rise_capacitance : 1.6 ;", "rise_capacitance : -1.6 ;"))
    with pytest.raises(LibertyError, match=r"cell 'latch_a' pin 'D': rise_capacitance -1.6 is negative") as info:
        liberty.read_cells(path, ["latch_a"])
    assert_names(info.value, path, line_of(path, "rise_capacitance : -1.6"))


def test_a_liberty_error_is_a_value_error():
    assert issubclass(LibertyError, ValueError)
