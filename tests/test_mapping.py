import re
from pathlib import Path

import pytest

from nodred.characterise import mapping
from nodred.characterise.mapping import MappingError

CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "mapping" / "gated.v"
LIBRARY = CASES / "liberty" / "nodred_clock_cells_tt_025C_1v80.lib"
COUNTS = {
    "sky130_fd_sc_hd__dlclkp_2": 1,
    "sky130_fd_sc_hd__sdlclkp_4": 1,
    "sky130_fd_sc_hd__dfrtp_1": 2,
    "sky130_fd_sc_hd__sdfxtp_2": 1,
    "sky130_fd_sc_hd__dlxtp_1": 1,
    "sky130_fd_sc_hd__dfxbp_1": 3,
}
# the ff group of dfrtp_1, the only cell with a clear
CLEARED_FF = r'(ff \("IQ", "IQ_N"\) \{[^}]*clear[^}]*)\}'


def edited(tmp_path, source, pattern, replacement):
    text, found = re.subn(pattern, replacement, source.read_text(), count=1)
    assert found == 1, f"{pattern} not in {source}"
    path = tmp_path / source.name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapping")
    return mapping.map_design(DESIGN, LIBRARY, folder), folder / mapping.NETLIST_NAME


def test_the_design_maps_onto_the_six_cells(mapped):
    counts, netlist = mapped
    assert counts == COUNTS
    assert "sky130_fd_sc_hd__dlclkp_2" not in DESIGN.read_text()
    assert re.search(r"\.Q_N\(pair_n\)", netlist.read_text())


def test_opensta_times_the_mapped_design_without_warning(mapped, tmp_path):
    _, netlist = mapped
    path = mapping.time_design(netlist, LIBRARY, tmp_path)
    assert path.arrival > 0 and path.slack == pytest.approx(path.required - path.arrival, abs=2e-15)
    assert re.search(r"/GCLK \(sky130_fd_sc_hd__s?dlclkp_[24]\)", (tmp_path / mapping.REPORT_NAME).read_text())


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(MappingError, match="No such file"):
        mapping.map_design(DESIGN, tmp_path / "nokit.lib", tmp_path / "run")


@pytest.mark.parametrize("pattern, replacement, reason", [
    (CLEARED_FF, r"\1", "Syntax error in liberty file"),
    (CLEARED_FF, "", r".*\$_DFF_PN0_.*cannot be legalized"),
], ids=["brace_removed", "ff_group_deleted"])
def test_a_garbled_library_fails(tmp_path, pattern, replacement, reason):
    library = edited(tmp_path, LIBRARY, pattern, replacement)
    with pytest.raises(MappingError, match=f"Yosys failed: {reason}"):
        mapping.map_design(DESIGN, library, tmp_path / "run")


def test_a_gate_outside_the_six_cells_fails(tmp_path):
    design = edited(tmp_path, DESIGN, r"output reg held\n",
                    "output reg held,\n    input a,\n    input b,\n    output both\n")
    design.write_text(design.read_text().replace("endmodule", "    assign both = a & b;\nendmodule"))
    with pytest.raises(MappingError, match=r"cells outside the six remain after mapping: 1 \$_AND_"):
        mapping.map_design(design, LIBRARY, tmp_path / "run")


def test_opensta_fails_on_a_pin_the_library_lacks(mapped, tmp_path):
    _, netlist = mapped
    wrong = edited(tmp_path, netlist, r"\.Q_N\(", ".QN(")
    with pytest.raises(MappingError, match="port QN not found"):
        mapping.time_design(wrong, LIBRARY, tmp_path / "run")


@pytest.mark.parametrize("tool", ["yosys", "sta"])
def test_a_missing_tool_fails(tmp_path, monkeypatch, tool):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match=f"{tool} is not on PATH"):
        if tool == "yosys":
            mapping.map_design(DESIGN, LIBRARY, tmp_path / "run")
        else:
            mapping.time_design(DESIGN, LIBRARY, tmp_path / "run")
