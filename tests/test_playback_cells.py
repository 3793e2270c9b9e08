import pytest

from nodred import cases, netlist, playback
from nodred import corners as corner_table
from nodred.cases import ROOT

NET = "dlclkp2_fan2_1500um"
POINT = [(35e-12, 4e-15)]
SETTLE = [6e-9]


def write_net(path, name, scale):
    """The net's nominal network as a subcircuit of the given name, every resistor scaled."""
    subckt = netlist.read(ROOT / "tests" / "cases" / f"{NET}.spice")[f"{NET}__nom"]
    lines = [f".subckt {name} {' '.join(subckt.ports)}"]
    for element in subckt.elements():
        value = element.value * scale if element.name.upper().startswith("R") else element.value
        lines.append(f"{element.name} {element.nodes[0]} {element.nodes[1]} {value!r}")
    path.write_text("\n".join(lines + [f".ends {name}", ""]))
    return path


@pytest.fixture(scope="module")
def played(tmp_path_factory):
    """The full net against itself and against a copy with every wire resistance doubled, with the kit cells at tt.

    The doubled copy stands listed, so the deck prints its figures under the listed names.
    """
    folder = tmp_path_factory.mktemp("cells")
    case = cases.load()[NET]
    kit = sorted({case.driver, *(sink.cell for sink in case.sinks)})
    cells = playback.extract_cells(kit, folder / "extracted")
    files = [write_net(folder / "full.sp", NET, 1.0), write_net(folder / "same.sp", f"{NET}_q98", 1.0),
             write_net(folder / "doubled.sp", f"{NET}_q99", 2.0)]
    tt = next(corner for corner in corner_table.load() if corner.rc == "nominal")
    nets = [playback.net_plan(case, [f"{NET}_q98", f"{NET}_q99"])]
    listed = {(f"{NET}_q99", tt.name)}
    return playback.simulate(tt, nets, POINT, listed, cells, files, SETTLE, folder / "run")


# the two copies of one circuit cross at times that differ by a few tens of units in the last place of a double
# near 10 ns (1.7e-24 s), the floor of a shift measured between crossings
FLOOR = 1e-21


def test_the_full_net_against_itself_has_no_error(played):
    record = played["models"][f"{NET}_q98"]
    assert not record["listed"] and not record["misses"]
    assert all(row[key] <= FLOOR for row in record["rows"] for key in ("delay_error", "slew_error", "driver_error"))
    assert all(row[key] <= 1e-9 for row in record["rows"] for key in playback.JUDGED)


def test_doubled_wire_resistance_misses_the_bound_on_the_long_net(played):
    record = played["models"][f"{NET}_q99"]
    assert record["listed"]
    assert record["worst_delay_error_of_bound"]["value"] > 1.0
    assert any(miss.startswith("delay_error_of_bound") for miss in record["misses"])

    # the wire delay grows and the driver sees more resistive shielding, on both edges
    for row in record["rows"]:
        assert row["model_delay"] > row["full_delay"]
        assert row["wire_error"] > 0.5 * abs(row["model_delay"] - row["full_delay"])


def test_the_deck_prints_the_listed_model_under_the_listed_names(played):
    found = playback.read_log(played["log"])
    rows = 2 * len(cases.load()[NET].sinks)
    for key in playback.JUDGED:
        assert len(found[key]) == rows and len(found[f"listed_{key}"]) == rows
    assert max(float(value) for value in found["listed_delay_error_of_bound"]) > 1.0
    assert max(float(value) for value in found["delay_error_of_bound"]) <= 1e-9
