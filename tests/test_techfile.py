import re
from pathlib import Path

import pytest

from nodred.techfile import TechError, extract_values, kit_techfile, sheet_resistance, wire_capacitance

SMALL = Path(__file__).parent / "cases" / "extract" / "small.tech"

# the kit's sky130A.tech, read with grep, with the line each number sits on
KIT = [
    ("ngspice()", "met1", 125, 4990, 25.78, 5192, 40.57, 5193),
    ("ngspice()", "met2", 125, 4991, 17.5, 5214, 37.76, 5215),
    ("ngspice(hrhc)", "met1", 145, 5038, 35.7, 5628, 49.59, 5629),
    ("ngspice(hrhc)", "met2", 145, 5039, 23.5, 5650, 46.03, 5651),
    ("ngspice(lrlc)", "met1", 105, 5086, 20.2, 5410, 34.41, 5411),
    ("ngspice(lrlc)", "met2", 105, 5087, 14.0, 5432, 32.60, 5433),
]


def garbled(tmp_path, number, text):
    lines = SMALL.read_text().splitlines()
    lines[number - 1] = text
    path = tmp_path / "garbled.tech"
    path.write_text("\n".join(lines) + "\n")
    return path


# kit values

@pytest.mark.parametrize("style, layer, milliohms, resist_line, area, area_line, fringe, fringe_line", KIT)
def test_kit_wire_values(style, layer, milliohms, resist_line, area, area_line, fringe, fringe_line):
    assert sheet_resistance(style, layer) == milliohms / 1000
    assert wire_capacitance(style, layer) == (area, fringe)

    # a kit update that moves or changes these lines shows up here
    lines = kit_techfile().read_text().splitlines()
    types, plane = {"met1": ("allm1", "metal1"), "met2": ("allm2", "metal2")}[layer]
    assert lines[resist_line - 1].split() == ["resist", f"({types})/{plane}", str(milliohms)]
    assert lines[area_line - 1].split()[:3] == ["defaultareacap", types, plane]
    assert float(lines[area_line - 1].split()[3]) == area
    assert lines[fringe_line - 1].split()[:3] == ["defaultperimeter", types, plane]
    assert float(lines[fringe_line - 1].split()[3]) == fringe


def test_kit_corners_are_ordered():
    for layer in ("met1", "met2"):
        low, nominal, high = (wire_capacitance(style, layer) for style in ("ngspice(lrlc)", "ngspice()", "ngspice(hrhc)"))
        assert all(a < b < c for a, b, c in zip(low, nominal, high))
        ohms = [sheet_resistance(style, layer) for style in ("ngspice(lrlc)", "ngspice()", "ngspice(hrhc)")]
        assert ohms == sorted(set(ohms))


# small copy

def test_small_copy_keeps_each_variant_apart():
    assert sheet_resistance("ngspice(hrhc)", "met1", SMALL) == 0.145
    assert wire_capacitance("ngspice(lrlc)", "met2", SMALL) == (14.0, 32.60)
    assert wire_capacitance("ngspice()", "met1", SMALL) == (25.78, 40.57)
    assert extract_values("pnm()", SMALL)[("resist", "(allm1)/metal1")] == 1


@pytest.mark.parametrize("number, text", [
    (12, " resist (allm1)/metal1 12S"),
    (12, " resist (allm1)/metal1"),
    (28, " defaultareacap     allm1 metal1 25,78"),
    (28, " defaultareacap     allm1 metal1"),
])
def test_garbled_line_names_file_and_line(tmp_path, number, text):
    path = garbled(tmp_path, number, text)
    with pytest.raises(TechError, match=rf"^{re.escape(str(path))}:{number}: unreadable line"):
        extract_values("ngspice()", path)


def test_garbled_variants_line(tmp_path):
    path = garbled(tmp_path, 15, "variants hrhc")
    with pytest.raises(TechError, match=rf"^{re.escape(str(path))}:15: unreadable variants line"):
        extract_values("ngspice(hrhc)", path)


def test_unknown_style_fails():
    with pytest.raises(TechError, match=rf"^{re.escape(str(SMALL))}: no extraction style nostyle"):
        sheet_resistance("nostyle()", "met1", SMALL)
    with pytest.raises(TechError, match="no extraction style nostyle"):
        wire_capacitance("nostyle()", "met2")


def test_unknown_variant_fails():
    with pytest.raises(TechError, match=rf"^{re.escape(str(SMALL))}: style ngspice\(zz\) gives no sheet resistance"):
        sheet_resistance("ngspice(zz)", "met1", SMALL)
    with pytest.raises(TechError, match="gives no area or fringe capacitance"):
        wire_capacitance("ngspice(zz)", "met1", SMALL)


def test_style_without_variant_brackets_fails():
    with pytest.raises(TechError, match="is not NAME"):
        extract_values("ngspice", SMALL)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TechError, match=rf"^{re.escape(str(tmp_path / 'none.tech'))}: missing"):
        sheet_resistance("ngspice()", "met1", tmp_path / "none.tech")


def test_missing_extract_section_fails(tmp_path):
    path = tmp_path / "noextract.tech"
    path.write_text("\n".join(SMALL.read_text().splitlines()[:5]) + "\n")
    with pytest.raises(TechError, match=rf"^{re.escape(str(path))}: no extraction style ngspice"):
        wire_capacitance("ngspice()", "met1", path)


def test_missing_layer_value_fails(tmp_path):
    path = garbled(tmp_path, 31, "")
    with pytest.raises(TechError, match=rf"^{re.escape(str(path))}: style ngspice\(\) gives no area or fringe"):
        wire_capacitance("ngspice()", "met2", path)


# resist lines

def test_a_resist_line_with_its_fourth_word_reads_the_third(tmp_path):
    path = garbled(tmp_path, 12, " resist (allm1)/metal1 125 0.5")
    assert sheet_resistance("ngspice()", "met1", path) == 0.125
    assert extract_values("ngspice()", path)[("resist", "(allm1)/metal1")] == 125


def test_a_kit_resist_line_with_four_words_reads_the_third():
    # sky130A.tech, style ngspice(): resist (rpw)/well 3050000 0.5
    assert extract_values("ngspice()")[("resist", "(rpw)/well")] == 3050000


@pytest.mark.parametrize("text", [
    " resist (allm1)/metal1 125 0,5",
    " resist (allm1)/metal1 125 0.5 1",
    " defaultareacap     allm1 metal1 well space substrate 25.78",
    " defaultareacap     allm1 metal1 inf",
])
def test_a_line_past_its_word_count_or_with_a_bad_number_fails(tmp_path, text):
    number = 12 if "resist" in text else 28
    path = garbled(tmp_path, number, text)
    with pytest.raises(TechError, match=rf"^{re.escape(str(path))}:{number}: unreadable line"):
        extract_values("ngspice()", path)


# lines of the styles and variants not asked for must parse too

@pytest.mark.parametrize("number, text", [
    (16, " resist (allm1)/metal1 14S"),
    (34, " defaultareacap     allm1 metal1 20,2"),
    (48, " resist (allm1)/metal1"),
    (49, " defaultareacap     allm1 metal1 l"),
])
def test_a_garbled_line_of_another_variant_or_style_fails(tmp_path, number, text):
    assert SMALL.read_text().splitlines()[number - 1].split()[0] == text.split()[0]
    path = garbled(tmp_path, number, text)
    with pytest.raises(TechError, match=rf"^{re.escape(str(path))}:{number}: unreadable line"):
        wire_capacitance("ngspice()", "met1", path)
