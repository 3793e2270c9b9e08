import re
from pathlib import Path

import pytest

from nodred import cases
from nodred.cases import CaseError

SMALL = Path(__file__).parent / "cases" / "extract" / "cases.toml"

TWO_SINKS = """sinks = [
    {cell = "sky130_fd_sc_hd__dfxbp_1", pin = "CLK", row = 0, tap_um = 20.0},
    {cell = "sky130_fd_sc_hd__dlxtp_1", pin = "GATE", row = 1, tap_um = 40.0},
]"""
ONE_SINK = 'sinks = [{cell = "sky130_fd_sc_hd__dfxbp_1", pin = "CLK", row = 0, tap_um = 50.0}]'


def variant(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "cases.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def sinks(count):
    rows = [f'    {{cell = "sky130_fd_sc_hd__dfxbp_1", pin = "CLK", row = {index % 2}, tap_um = {20.0 * index}}},'
            for index in range(1, count + 1)]
    return "sinks = [\n" + "\n".join(rows) + "\n]"


def refused(path, pattern, reader=cases.load):
    with pytest.raises(CaseError, match=pattern) as caught:
        reader(path)
    assert str(caught.value).startswith(str(path))


# committed table

def test_committed_table_loads():
    table = cases.load()
    assert {"dlclkp2_fan4_60um", "sdlclkp4_fan2_1200um", "seg_met2_100um"} <= set(table)
    assert [case.name for case in cases.sample()] == ["dlclkp2_fan4_60um", "dlclkp2_fan2_20um", "sdlclkp4_fan8_240um",
                                                      "dlclkp2_loop_fan4_300um", "dlclkp2_fan2_1500um",
                                                      "sdlclkp4_fan2_2800um"]
    assert [case.name for case in cases.segments()] == ["seg_met1_100um", "seg_met1_300um",
                                                        "seg_met2_100um", "seg_met2_300um"]
    assert {case.name for case in cases.nets()} | {case.name for case in cases.segments()} == set(table)

    branch = table["dlclkp2_fan4_60um"]
    assert branch.ports == ["drv_GCLK", "s1_CLK", "s2_CLK", "s3_GATE", "s4_CLK"]
    assert branch.sink_cell("s3_GATE") == "sky130_fd_sc_hd__dlxtp_1"


def test_small_table_loads():
    table = cases.load(SMALL)
    assert list(table) == ["two_sinks", "one_segment"]
    assert table["two_sinks"].sinks[1] == cases.Sink("sky130_fd_sc_hd__dlxtp_1", "GATE", 1, 40.0)
    assert table["one_segment"].ports == ["drv_GCLK", "s1_CLK"]


# sink count

@pytest.mark.parametrize("count", [2, 8])
def test_case_sink_count_at_limit_passes(tmp_path, count):
    path = variant(tmp_path, TWO_SINKS, sinks(count))
    assert len(cases.load(path)["two_sinks"].sinks) == count


@pytest.mark.parametrize("count", [1, 9])
def test_case_sink_count_past_limit_fails(tmp_path, count):
    path = variant(tmp_path, TWO_SINKS, sinks(count))
    refused(path, "case 1: a case has 2 to eight sinks")


@pytest.mark.parametrize("count", [0, 9])
def test_segment_sink_count_past_limit_fails(tmp_path, count):
    path = variant(tmp_path, ONE_SINK, sinks(count))
    refused(path, "segment 1: a case has 1 to eight sinks")


# trunk

@pytest.mark.parametrize("layer", ["met3", "li1", "metal2"])
def test_trunk_layer_outside_met1_met2_fails(tmp_path, layer):
    path = variant(tmp_path, 'trunk_layer = "met2"', f'trunk_layer = "{layer}"')
    refused(path, "case 1: trunk_layer must be one of")


def test_trunk_width_just_under_minimum_fails(tmp_path):
    path = variant(tmp_path, "trunk_width_um = 0.14", "trunk_width_um = 0.135")
    refused(path, "case 1: .*trunk_width_um at least 0.14")


def test_trunk_width_at_minimum_passes(tmp_path):
    path = variant(tmp_path, "trunk_width_um = 0.14", "trunk_width_um = 0.140")
    assert cases.load(path)["two_sinks"].trunk_width_um == 0.14


def test_segment_pitch_must_be_positive(tmp_path):
    path = variant(tmp_path, "segment_um = 5.0", "segment_um = 0.0")
    refused(path, "case 1: segment_um must be positive")


# names and keys

def test_unknown_case_key_fails(tmp_path):
    path = variant(tmp_path, 'driver_pin = "GCLK"', 'driver_pin = "GCLK"\nfanout = 2')
    refused(path, re.escape("case 1: unknown keys ['fanout']"))


@pytest.mark.parametrize("value", ['"yes"', "1"])
def test_a_multipoint_mark_other_than_true_or_false_fails(tmp_path, value):
    assert cases.load(variant(tmp_path, 'driver_pin = "GCLK"', 'driver_pin = "GCLK"\nmultipoint = true'))["two_sinks"].multipoint
    refused(variant(tmp_path, 'driver_pin = "GCLK"', f'driver_pin = "GCLK"\nmultipoint = {value}'), "multipoint is true or false")


def test_unknown_sink_key_fails(tmp_path):
    path = variant(tmp_path, "row = 1, tap_um = 40.0}", "row = 1, tap_um = 40.0, layer = 1}")
    refused(path, "case 1: .*layer")


def test_missing_case_key_fails(tmp_path):
    path = variant(tmp_path, 'driver_pin = "GCLK"\n', "")
    refused(path, "case 1: .*driver_pin")


def test_unknown_table_key_fails(tmp_path):
    path = variant(tmp_path, "[[segment]]", "[[segments]]")
    refused(path, re.escape("unknown keys ['segments']"))


def test_duplicate_case_name_fails(tmp_path):
    text = SMALL.read_text()
    block = text[text.index("[[case]]"):text.index("[[segment]]")]
    path = tmp_path / "cases.toml"
    path.write_text(text.replace("[[segment]]", block + "[[segment]]"))
    refused(path, "case two_sinks is listed twice")


def test_segment_named_as_case_fails(tmp_path):
    path = variant(tmp_path, 'name = "one_segment"', 'name = "two_sinks"')
    refused(path, "two_sinks is listed twice")


def test_unknown_ci_sample_fails(tmp_path):
    path = variant(tmp_path, 'ci_sample = ["two_sinks"]', 'ci_sample = ["two_sinks", "three_sinks"]')
    cases.load(path)
    refused(path, re.escape("ci_sample names unknown cases ['three_sinks']"), cases.sample)


# unreadable table

def test_garbled_table_names_file_and_line(tmp_path):
    path = variant(tmp_path, 'driver_pin = "GCLK"', 'driver_pin "GCLK"')
    for reader in (cases.load, cases.sample, cases.segments, cases.nets):
        refused(path, r"line 6, column", reader)


def test_missing_table_fails(tmp_path):
    for reader in (cases.load, cases.sample):
        refused(tmp_path / "nocases.toml", "missing", reader)


def test_a_row_other_than_0_or_1_and_a_width_written_as_text_fail(tmp_path):
    text = cases.TABLE.read_text()
    for change, message in ((text.replace("row = 1, tap_um = 14.0", "row = 2, tap_um = 14.0"), "row"),
                            (text.replace("trunk_width_um = 0.14\nsegment_um = 2.0", 'trunk_width_um = "0.14"\nsegment_um = 2.0'), "numbers")):
        path = tmp_path / "cases.toml"
        path.write_text(change)
        assert change != text
        with pytest.raises(cases.CaseError, match=message):
            cases.load(path)


# the case set

KIT_CLOCK_PINS = {"sky130_fd_sc_hd__dfrtp_1": "CLK", "sky130_fd_sc_hd__sdfxtp_2": "CLK",
                  "sky130_fd_sc_hd__dfxbp_1": "CLK", "sky130_fd_sc_hd__dlxtp_1": "GATE"}


def trunk_um(case):
    return max(sink.tap_um for sink in case.sinks)


def test_sixteen_nets_cover_drivers_sinks_fanouts_lengths_and_layers():
    nets = cases.nets()
    assert len(nets) == 16
    assert {case.driver for case in nets} == {"sky130_fd_sc_hd__dlclkp_2", "sky130_fd_sc_hd__sdlclkp_4"}
    assert {(sink.cell, sink.pin) for case in nets for sink in case.sinks} == set(KIT_CLOCK_PINS.items())
    assert {len(case.sinks) for case in nets} >= {2, 4, 6, 8}
    assert {case.trunk_layer for case in nets} == {"met1", "met2"}
    lengths = sorted(trunk_um(case) for case in nets)
    assert lengths[0] <= 25 and lengths[-1] >= 2900
    assert [case.name for case in nets if case.loop] == ["dlclkp2_loop_fan4_300um"]


def test_the_stress_case_is_long_thin_met1_on_the_large_gate_with_few_sinks():
    stress = cases.load()["sdlclkp4_fan2_2800um"]
    assert stress.driver == "sky130_fd_sc_hd__sdlclkp_4"
    assert stress.trunk_layer == "met1" and stress.trunk_width_um == 0.14
    assert 2500 <= trunk_um(stress) <= 3000
    assert len(stress.sinks) == 2


def test_the_ci_sample_holds_the_stress_case_the_loop_and_a_latch():
    sample = cases.sample()
    assert len(sample) == 6
    names = [case.name for case in sample]
    assert "sdlclkp4_fan2_2800um" in names
    assert any(case.loop for case in sample)
    assert any(sink.cell == "sky130_fd_sc_hd__dlxtp_1" and sink.pin == "GATE" for case in sample for sink in case.sinks)


# loops

LOOP = 'loop = {start_um = 5.0, end_um = 15.0, offset_um = 0.6}'


def looped(tmp_path, loop=LOOP, layer="met2"):
    path = variant(tmp_path, 'segment_um = 5.0\n', f'segment_um = 5.0\n{loop}\n')
    text = path.read_text()
    if layer == "met1":
        path.write_text(text.replace('trunk_layer = "met2"', 'trunk_layer = "met1"', 1))
    return path


def test_a_loop_on_met1_loads(tmp_path):
    case = cases.load(looped(tmp_path, layer="met1"))["two_sinks"]
    assert case.loop == {"start_um": 5.0, "end_um": 15.0, "offset_um": 0.6}
    assert hash(case)


def test_a_loop_on_met2_fails(tmp_path):
    refused(looped(tmp_path), "a loop is drawn on a met1 trunk")


@pytest.mark.parametrize("loop, message", [
    ('loop = {start_um = 5.0, end_um = 15.0}', "loop is a table of exactly"),
    ('loop = {start_um = 5.0, end_um = 15.0, offset_um = 0.6, width_um = 1.0}', "loop is a table of exactly"),
    ('loop = {start_um = 5.0, end_um = "15", offset_um = 0.6}', "numbers in um"),
    ('loop = true', "loop is a table of exactly"),
    ('loop = {start_um = 0.0, end_um = 15.0, offset_um = 0.6}', "must start after the driver's tap"),
    ('loop = {start_um = 15.0, end_um = 15.0, offset_um = 0.6}', "must start after the driver's tap"),
    ('loop = {start_um = 5.0, end_um = 40.001, offset_um = 0.6}', "end on the trunk"),
])
def test_a_garbled_or_misplaced_loop_fails(tmp_path, loop, message):
    refused(looped(tmp_path, loop, layer="met1"), message)


def test_a_loop_ending_at_the_last_tap_loads(tmp_path):
    loop = 'loop = {start_um = 5.0, end_um = 40.0, offset_um = 0.6}'
    assert cases.load(looped(tmp_path, loop, layer="met1"))["two_sinks"].loop["end_um"] == 40.0


def test_a_recorded_shift_must_be_a_table(tmp_path):
    path = variant(tmp_path, 'segment_um = 5.0\n', 'segment_um = 5.0\npi_swap_shift = 12.5\n')
    refused(path, "pi_swap_shift is a table")


# recorded fault shifts

DRIVER_ARC_BOUND_PCT = 5.0


@pytest.mark.parametrize("name", ["sdlclkp4_fan2_2800um", "dlclkp2_fan2_1500um"])
def test_a_recorded_shift_names_its_run_and_its_least_value(name):
    shift = cases.load()[name].pi_swap_shift
    assert set(shift) == {"corner", "slews_ps", "rise_pct", "fall_pct", "least_pct", "run", "commit"}
    assert shift["run"] == f"nodred shift {name}" and shift["corner"] == "tt_025C_1v80"
    assert len(shift["rise_pct"]) == len(shift["fall_pct"]) == len(shift["slews_ps"])
    assert shift["least_pct"] == min(abs(value) for value in shift["rise_pct"] + shift["fall_pct"])


def test_the_stress_case_shifts_by_twice_the_driver_arc_bound_on_both_edges():
    shift = cases.load()["sdlclkp4_fan2_2800um"].pi_swap_shift
    assert min(shift["rise_pct"]) >= 2 * DRIVER_ARC_BOUND_PCT
    assert min(shift["fall_pct"]) >= 2 * DRIVER_ARC_BOUND_PCT
