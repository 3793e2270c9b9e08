import dataclasses
import shutil
from pathlib import Path

import pytest

from nodred import corners as corner_table
from nodred import playback
from nodred.characterise import cells
from nodred.characterise.cells import CellsError

INPUTS = Path(__file__).parent / "cases" / "cells"
OURS = INPUTS / "buf_nodred.spice"
THEIRS = INPUTS / "buf_signoff.spice"
RAW = INPUTS / "buf_magic.spice"
BUFFER = "sky130_fd_sc_hd__buf_1"
CELL = "sky130_fd_sc_hd__dlclkp_2"
CORNERS = {corner.rc: corner for corner in corner_table.load()}
STEP = cells.TOLERANCE_AF * 1e-18


def require(*tools):
    """A missing tool fails the test that needs it."""
    missing = [tool for tool in tools if shutil.which(tool) is None]
    assert not missing, f"{', '.join(missing)} not on PATH"


def edited(tmp_path, source, *changes):
    text = source.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / source.name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    require("magic", "signoff")
    folder = tmp_path_factory.mktemp("cells")
    ours = {rc: cells.extract(CELL, CORNERS[rc], folder) for rc in ("nominal", "maximum")}
    theirs = playback.extract_cells([CELL], folder / "signoff")[CELL]
    return ours, theirs


# extraction

def test_the_high_style_gives_more_capacitance_than_nominal(extracted):
    ours, _ = extracted
    nominal, high = (cells.read_netlist(ours[rc], CELL) for rc in ("nominal", "maximum"))
    assert high.total_capacitance() > 1.05 * nominal.total_capacitance() > 0
    assert len(high.devices) == len(nominal.devices) == 22


def test_the_nominal_extraction_equals_signoffs(extracted):
    ours, theirs = extracted
    comparison = cells.compare_with_signoff(ours["nominal"], theirs)
    assert comparison.matched_by == "name" and comparison.devices == 22
    assert comparison.worst_difference <= STEP and comparison.total_difference <= STEP


def test_the_extraction_keeps_the_kit_pin_order_and_names_its_maker(extracted):
    ours, _ = extracted
    lines = ours["maximum"].read_text().splitlines()
    assert lines[0].startswith(f"* {CELL} extracted by nodred with Magic {cells.magic_version()}, style ngspice(hrhc)")
    assert lines[1].split()[2:] == cells.kit_pins(CELL) == ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]
    assert (ours["maximum"].parent.name, ours["maximum"].name) == ("ss_100C_1v60", f"{CELL}.spice")
    assert not list(cells.layout_path(CELL).parent.glob(f"{CELL}.ext"))


def test_every_cell_at_every_corner_extracts_and_matches_its_schematic(tmp_path):
    require("magic", "netgen")
    paths = cells.extract_all(tmp_path, jobs=4)
    assert set(paths) == {(cell, corner.name) for cell in cells.CELLS for corner in CORNERS.values()}
    assert all(path == tmp_path / corner / f"{cell}.spice" and path.is_file() for (cell, corner), path in paths.items())
    assert all((tmp_path / corner / cell / "lvs.out").is_file() for cell, corner in paths)


def test_a_magic_crash_names_cell_and_corner(tmp_path, monkeypatch):
    require("magic")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "magic").write_text("#!/bin/sh\nkill -SEGV $$\n")
    (tools / "magic").chmod(0o755)
    monkeypatch.setattr(cells, "MAGIC_PATH", f"{tools}:/usr/bin:/bin")
    with pytest.raises(CellsError, match=f"{CELL} at tt_025C_1v80: Magic failed"):
        cells.extract(CELL, CORNERS["nominal"], tmp_path / "out")


def test_an_unknown_style_fails(tmp_path):
    require("magic")
    corner = dataclasses.replace(CORNERS["nominal"], magic_style="ngspice(nokit)")
    with pytest.raises(CellsError, match="did not take the extraction style ngspice\\(nokit\\)"):
        cells.extract(CELL, corner, tmp_path)


def test_magics_netlist_is_tidied_to_the_kit_pins():
    netlist = cells.tidy(cells.read_netlist(RAW, BUFFER), BUFFER, CORNERS["nominal"], cells.kit_pins(BUFFER))
    assert netlist.pins == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert "a_27_47" in netlist.nets() and len(netlist.capacitors) == 8
    assert netlist.total_capacitance() == pytest.approx(1.04e-15)


@pytest.mark.parametrize("changes, message", [
    ([(f"X{index} ", f"* X{index} ") for index in range(4)] + [("+ w=1", "* w=1")], "no devices"),
    ([("C7 a_27_47# VNB 0.3f", "C7 a_27_47# VNB -0.2f")], "net a_27_47 has a negative capacitance of -70.00 aF$"),
    ([("C7 a_27_47# VNB 0.3f", "C7 a_27_47# VNB -0.5f")], "net a_27_47 has .* of -370.00 aF, as do VNB$"),
])
def test_magics_netlist_without_devices_or_with_negative_capacitance_fails(tmp_path, changes, message):
    raw = cells.read_netlist(edited(tmp_path, RAW, *changes), BUFFER)
    with pytest.raises(CellsError, match=f"{BUFFER} at tt_025C_1v80: .*{message}"):
        cells.tidy(raw, BUFFER, CORNERS["nominal"], cells.kit_pins(BUFFER))


# lvs

def test_netgen_matches_a_real_extraction(extracted, tmp_path):
    require("netgen")
    ours, _ = extracted
    for path in ours.values():
        assert "Circuits match uniquely." in cells.lvs(CELL, path, tmp_path / path.parent.name).read_text()


@pytest.mark.parametrize("change", ["removed", "swapped"])
def test_netgen_fails_on_a_changed_device(extracted, tmp_path, change):
    require("netgen")
    ours, _ = extracted
    lines = ours["nominal"].read_text().splitlines()
    device = next(index for index, line in enumerate(lines) if line.startswith("X0 "))
    if change == "removed":
        del lines[device]
    else:
        words = lines[device].split()
        assert words[1] != words[2]
        words[1], words[2] = words[2], words[1]
        lines[device] = " ".join(words)
    path = tmp_path / f"{CELL}.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CellsError, match=f"{CELL} lvs: netgen does not match"):
        cells.lvs(CELL, path, tmp_path / "lvs")


@pytest.mark.parametrize("text", [None, "", "garbled\n", ".subckt sky130_fd_sc_hd__dlclkp_2 CLK GATE\nX0 a b\n.ends\n"])
def test_netgen_fails_on_a_missing_or_garbled_netlist(tmp_path, text):
    require("netgen")
    path = tmp_path / f"{CELL}.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CellsError, match=f"{CELL} lvs: "):
        cells.lvs(CELL, path, tmp_path / "lvs")


def test_netgen_result_needs_a_unique_match():
    matched = f"Netlists match uniquely.\nDevice classes {CELL} and {CELL} are equivalent.\n"
    assert cells.netgen_result(CELL, matched + "Final result: Circuits match uniquely.\n") is None
    assert cells.netgen_result(CELL, "Netlists match uniquely with property errors.\n" + matched +
                               "Final result: Circuits match uniquely.\n") == "Netlists match uniquely with property errors."
    assert cells.netgen_result(CELL, "Final result: \nNetlists do not match.\n") == "final result 'Netlists do not match.'"
    assert cells.netgen_result(CELL, "") == "no final result"


# against signoff's extraction

def test_the_hand_netlists_match_by_name():
    comparison = cells.compare_with_signoff(OURS, THEIRS)
    assert (comparison.matched_by, comparison.devices, comparison.nets) == ("name", 4, 7)
    assert comparison.worst_difference == 0 and comparison.total_ours == pytest.approx(1.04e-15)


@pytest.mark.parametrize("steps, passes", [(0.9, True), (1.1, False)])
def test_a_net_just_inside_the_tolerance_passes_and_just_past_fails(tmp_path, steps, passes):
    ours = edited(tmp_path, OURS, ("C1 A VNB 2e-16", f"C1 A VNB {2e-16 + steps * STEP!r}"))
    if passes:
        assert cells.compare_with_signoff(ours, THEIRS).worst_difference == pytest.approx(steps * STEP)
    else:
        with pytest.raises(CellsError, match=f"{BUFFER}: net A has .* apart by more than {cells.TOLERANCE_AF} aF"):
            cells.compare_with_signoff(ours, THEIRS)


@pytest.mark.parametrize("first, second, worst", [(0.4, 0.8, "X"), (0.8, 0.4, "A")])
def test_the_worst_net_is_named_in_either_order(tmp_path, first, second, worst):
    ours = edited(tmp_path, OURS, ("C1 A VNB 2e-16", f"C1 A VNB {2e-16 + first * STEP!r}"),
                  ("C4 VNB X 1.5e-16", f"C4 VNB X {1.5e-16 - second * STEP!r}"))
    comparison = cells.compare_with_signoff(ours, THEIRS)
    assert comparison.worst_net == worst
    assert comparison.worst_difference == pytest.approx(max(first, second) * STEP)


def test_internal_nets_named_otherwise_match_through_the_device_graph(tmp_path):
    ours = tmp_path / OURS.name
    ours.write_text(OURS.read_text().replace("a_27_47", "a_35_199"))
    comparison = cells.compare_with_signoff(ours, THEIRS)
    assert comparison.matched_by == "graph" and comparison.worst_difference == 0


@pytest.mark.parametrize("old, new", [("X3 X a_27_47 VPWR", "* X3 X a_27_47 VPWR"), ("w=0.65", "w=0.6")])
def test_a_missing_or_changed_device_fails(tmp_path, old, new):
    with pytest.raises(CellsError, match=f"{BUFFER}: devices differ from signoff's \\(graph matching\\)"):
        cells.compare_with_signoff(edited(tmp_path, OURS, (old, new)), THEIRS)


# area

@pytest.mark.parametrize("cell", cells.CELLS)
def test_layout_and_lef_areas_agree(cell):
    assert cells.area_um2(cell) == pytest.approx(cells.lef_area_um2(cell), rel=1e-12)


def test_a_layout_without_fixed_bbox_fails(tmp_path):
    source = cells.layout_path(CELL)
    path = tmp_path / source.name
    path.write_text("".join(line for line in source.read_text().splitlines(keepends=True)
                            if not line.startswith("string FIXED_BBOX")))
    with pytest.raises(CellsError, match=f"{CELL}: .* has 0 FIXED_BBOX lines"):
        cells.area_um2(CELL, path)
