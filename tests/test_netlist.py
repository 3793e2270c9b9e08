from pathlib import Path

import pytest

from nodred.netlist import NetlistError, check, parse_value, read

BAD = Path(__file__).parent / "cases" / "bad"
SUFFIX_FORMS = Path(__file__).parent / "cases" / "suffixes" / "suffix_forms.spice"

BAD_FILES = {
    "after_end.spice": (7, "text after .end"),
    "bad_value.spice": (6, "bad value '1.2x'"),
    "control_line.spice": (3, "control line .param"),
    "duplicate_element.spice": (5, "element R2 is defined twice"),
    "duplicate_subckt.spice": (6, "subcircuit bad_twice__nom is defined twice"),
    "element_outside.spice": (2, "element C9 is outside a subcircuit"),
    "element_type.spice": (4, "element L1 is not a resistor or capacitor"),
    "empty.spice": (1, "file is empty"),
    "garbled_element.spice": (4, "garbled element line"),
    "nested_subckt.spice": (5, ".subckt inside subcircuit bad_nested__nom"),
    "no_ports.spice": (2, "subcircuit bad_no_ports__nom has no port"),
    "no_subckt.spice": (3, "file holds no subcircuit"),
    "node_case.spice": (4, "nodes n1 and N1 differ only in case"),
    "stray_ends.spice": (6, ".ends without .subckt"),
    "truncated.spice": (6, "subcircuit bad_truncated__max has no .ends"),
}

# files that read but fail the fixture check: (driver, sinks, line, cause)
FAILED_CHECKS = {
    "driver_only.spice": ("drv_GCLK", [], 2, "no sink port, the net needs one or more besides driver drv_GCLK"),
    "floating.spice": ("drv_GCLK", ["s1_CLK"], 7, "node n8 is not reached from drv_GCLK through resistors"),
    "missing_driver.spice": ("drv_GCLK", ["s1_CLK", "s2_CLK"], 2, "port drv_GCLK is missing from the subcircuit"),
    "missing_sink.spice": ("drv_GCLK", ["s1_CLK", "s2_CLK"], 2, "port s2_CLK is missing from the subcircuit"),
    "negative_capacitance.spice": ("drv_GCLK", ["s1_CLK"], 5,
                                   "node n1 has total grounded capacitance -2.5e-16 F (lines 5, 7)"),
    "negative_resistor.spice": ("drv_GCLK", ["s1_CLK"], 4, "resistor R2 is -12.5 ohm"),
    "zero_resistor.spice": ("drv_GCLK", ["s1_CLK"], 4, "resistor R2 is 0 ohm"),
}

SINKS = ["s1_CLK", "s2_CLK"]


def write(tmp_path, text, name="net.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def fixture_net(tmp_path, ports="drv_GCLK s1_CLK s2_CLK", r1="9.3", c1a="0.85f", c1b="0.2f",
                branch="R3 n1 s2_CLK 8.0", extra=""):
    text = (
        "* chk: extracted by nodred extract\n"
        f".subckt chk__nom {ports}\n"
        f"R1 drv_GCLK n1 {r1}\n"
        "R2 n1 s1_CLK 12.5\n"
        f"{branch}\n"
        f"C1 n1 0 {c1a}\n"
        f"C2 n1 0 {c1b}\n"
        "C3 s1_CLK 0 1.2f\n"
        "C4 s2_CLK 0 0.9f\n"
        f"{extra}\n"
        ".ends chk__nom\n"
    )
    path = write(tmp_path, text)
    return read(path)["chk__nom"], path


def check_message(subckt, sinks=SINKS):
    with pytest.raises(NetlistError) as caught:
        check(subckt, "drv_GCLK", sinks)
    return str(caught.value)


# value forms

@pytest.mark.parametrize("text, value", [
    ("1.2f", 1.2e-15),
    ("1.2e-15", 1.2e-15),
    ("1.2fF", 1.2e-15),
    ("1.2F", 1.2e-15),
    ("1.2meg", 1.2e6),
    ("1.2MEG", 1.2e6),
    ("1.2m", 1.2e-3),
    ("1.2M", 1.2e-3),
    ("1.2k", 1.2e3),
    ("1.2", 1.2),
    ("1.2p", 1.2e-12),
    ("1.2n", 1.2e-9),
    ("1.2u", 1.2e-6),
    ("1.2g", 1.2e9),
    ("1.2t", 1.2e12),
    ("10ohm", 10.0),
    ("2.5kOhm", 2.5e3),
    (".5f", 0.5e-15),
    ("-0.4f", -0.4e-15),
    ("1.2E-15", 1.2e-15),
    # ngspice 45 also reads an F after an exponent as femto
    ("1.2e-15F", 1.2e-30),
])
def test_value_form(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-15, abs=0)


@pytest.mark.parametrize("text", ["1.2x", "1.2a", "1.2mil", "1e", "", "f", "1.2.3", "1e400",
                                  "nan", "inf", "1.2fff", "1,2f", "fF1.2"])
def test_bad_value_is_refused(text):
    with pytest.raises(ValueError):
        parse_value(text)


# file reader

def test_reader_keeps_elements_and_lines(tmp_path):
    text = (
        "* two: extracted by nodred extract with Magic 8.3.629 (ext2spice, extresist)\n"
        ".subckt two__nom drv_GCLK s1_CLK s2_GATE\n"
        "R1 drv_GCLK n1 9.3\n"
        "R2 n1\n"
        "+ s1_CLK 12.5 ; trunk\n"
        "\n"
        "* branch to the latch\n"
        "R3 n1 s2_GATE 10ohm\n"
        "C1 n1 0 0.85f\n"
        "C2 s1_CLK 0 1.2e-15 $ grounded coupling to s1.D\n"
        "C3 n1 s2_GATE 0.1fF\n"
        ".ends two__nom\n"
        ".SUBCKT two__max drv_GCLK s1_CLK s2_GATE\n"
        "R1 drv_GCLK s1_CLK 11\n"
        "R2 drv_GCLK s2_GATE 12\n"
        ".ENDS\n"
        ".end\n"
    )
    path = write(tmp_path, text)
    circuits = read(path)
    assert list(circuits) == ["two__nom", "two__max"]

    nominal = circuits["two__nom"]
    assert nominal.ports == ["drv_GCLK", "s1_CLK", "s2_GATE"]
    assert nominal.path == str(path)
    assert nominal.line == 2
    assert [(r.name, r.nodes, r.value, r.line) for r in nominal.resistors] == [
        ("R1", ("drv_GCLK", "n1"), 9.3, 3),
        ("R2", ("n1", "s1_CLK"), 12.5, 4),
        ("R3", ("n1", "s2_GATE"), 10.0, 8),
    ]
    assert [(c.name, c.nodes, c.line) for c in nominal.capacitors] == [
        ("C1", ("n1", "0"), 9),
        ("C2", ("s1_CLK", "0"), 10),
        ("C3", ("n1", "s2_GATE"), 11),
    ]
    assert nominal.capacitors[1].value == pytest.approx(1.2e-15, rel=1e-15, abs=0)
    assert circuits["two__max"].resistors[1].line == 15


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_file_is_refused(name):
    line, fragment = BAD_FILES[name]
    path = BAD / name
    with pytest.raises(NetlistError) as caught:
        read(path)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert fragment in str(caught.value)


@pytest.mark.parametrize("name", sorted(FAILED_CHECKS))
def test_bad_file_fails_the_check(name):
    driver, sinks, line, cause = FAILED_CHECKS[name]
    path = BAD / name
    subckt, = read(path).values()
    with pytest.raises(NetlistError) as caught:
        check(subckt, driver, sinks)
    assert f"{path}:{line}: {cause}" in caught.value.problems
    assert f"\n{path}:{line}: {cause}" in str(caught.value)


def test_bad_corpus_is_listed():
    assert sorted(path.name for path in BAD.iterdir()) == sorted(BAD_FILES | FAILED_CHECKS)


@pytest.mark.parametrize("element, value", [
    ("R1", 9.3),
    ("R2", 12.5),
    ("R3", 8.1),
    ("R4", 10.5),
    ("R5", 7.5),
    ("C1", 1.2e-15),
    ("C2", 1.2e-15),
    ("C3", 1.2e-15),
    ("C4", 1.2e-15),
    ("C5", 1.2e-15),
    ("C6", 0.5e-15),
    ("C7", 0.4e-15),
])
def test_suffix_forms_file_value(element, value):
    subckt = read(SUFFIX_FORMS)["suffix_forms__nom"]
    found = {item.name: item.value for item in subckt.elements()}
    assert found[element] == pytest.approx(value, rel=1e-15, abs=0)


def test_suffix_forms_file_passes_the_check():
    subckt = read(SUFFIX_FORMS)["suffix_forms__nom"]
    check(subckt, "drv_GCLK", ["s1_CLK", "s2_CLK", "s3_CLK"])


@pytest.mark.parametrize("line, fragment", [
    ("r2 n1 s1_CLK 12.5", "element r2 is defined twice"),
    ("R9 n1 gnd 5", "node gnd is ground to ngspice"),
    ("C9 n1 n1 1f", "both ends on node n1"),
    ("R9 n1 s1_CLK 5 tc1=0.1", "garbled element line"),
])
def test_line_faults_are_refused(tmp_path, line, fragment):
    text = (".subckt one drv_GCLK s1_CLK\n"
            "R1 drv_GCLK n1 9.3\n"
            "R2 n1 s1_CLK 12.5\n"
            f"{line}\n"
            ".ends one\n")
    path = write(tmp_path, text)
    with pytest.raises(NetlistError) as caught:
        read(path)
    assert str(caught.value).startswith(f"{path}:4: ")
    assert fragment in str(caught.value)


def test_subckt_with_one_port_is_read(tmp_path):
    path = write(tmp_path, ".subckt one a\nC1 a 0 1f\n.ends one\n")
    assert read(path)["one"].ports == ["a"]


@pytest.mark.parametrize("line, fragment", [
    (".subckt one", "subcircuit one has no port"),
    (".subckt", "garbled .subckt line"),
])
def test_subckt_without_port_is_refused(tmp_path, line, fragment):
    path = write(tmp_path, f"* no port\n{line}\nC1 a 0 1f\n.ends one\n")
    with pytest.raises(NetlistError) as caught:
        read(path)
    assert str(caught.value).startswith(f"{path}:2: {fragment}")


def test_continuation_without_line_is_refused(tmp_path):
    path = write(tmp_path, "* head\n+ R1 a b 1\n")
    with pytest.raises(NetlistError, match=r":2: continuation line"):
        read(path)


def test_ends_of_another_subcircuit_is_refused(tmp_path):
    path = write(tmp_path, ".subckt one a b\nR1 a b 1\n.ends two\n")
    with pytest.raises(NetlistError, match=r":3: \.ends does not close subcircuit one"):
        read(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError, match="nonet.spice"):
        read(tmp_path / "nonet.spice")


# fixture check

def test_good_fixture_passes(tmp_path):
    subckt, _ = fixture_net(tmp_path)
    check(subckt, "drv_GCLK", SINKS)


def test_zero_resistor_fails(tmp_path):
    subckt, path = fixture_net(tmp_path, r1="0")
    message = check_message(subckt)
    assert message.startswith(f"{path}:2: ")
    assert f"{path}:3: resistor R1 is 0 ohm" in message


def test_slightly_negative_resistor_fails(tmp_path):
    subckt, path = fixture_net(tmp_path, r1="-1e-9")
    assert f"{path}:3: resistor R1 is -1e-09 ohm" in check_message(subckt)


def test_tiny_positive_resistor_passes(tmp_path):
    subckt, _ = fixture_net(tmp_path, r1="1e-9")
    check(subckt, "drv_GCLK", SINKS)


def test_slightly_negative_node_capacitance_fails(tmp_path):
    subckt, path = fixture_net(tmp_path, c1a="1f", c1b="-1.000001f")
    message = check_message(subckt)
    assert f"{path}:6: node n1 has total grounded capacitance -1e-21 F (lines 6, 7)" in message


def test_zero_node_capacitance_passes(tmp_path):
    subckt, _ = fixture_net(tmp_path, c1a="1f", c1b="-1f")
    check(subckt, "drv_GCLK", SINKS)


def test_one_sink_passes(tmp_path):
    path = write(tmp_path, ".subckt one drv_GCLK s1_CLK\nR1 drv_GCLK s1_CLK 9.3\nC1 s1_CLK 0 1.2f\n.ends one\n")
    check(read(path)["one"], "drv_GCLK", ["s1_CLK"])


def test_no_sink_fails(tmp_path):
    subckt, path = fixture_net(tmp_path, ports="drv_GCLK")
    message = check_message(subckt, sinks=[])
    assert f"{path}:2: no sink port, the net needs one or more besides driver drv_GCLK" in message


def test_missing_port_fails(tmp_path):
    subckt, path = fixture_net(tmp_path, ports="drv_GCLK s1_CLK")
    assert f"{path}:2: port s2_CLK is missing from the subcircuit" in check_message(subckt)


def test_port_reached_only_through_capacitor_fails(tmp_path):
    subckt, path = fixture_net(tmp_path, branch="C5 n1 s2_CLK 0.1f")
    message = check_message(subckt)
    assert f"{path}:2: port s2_CLK is not reached from drv_GCLK through resistors" in message


def test_extra_port_fails(tmp_path):
    subckt, path = fixture_net(tmp_path, ports="drv_GCLK s1_CLK s2_CLK s3_CLK",
                               extra="R6 s2_CLK s3_CLK 4.0")
    assert f"{path}:2: port s3_CLK is neither the driver nor a sink" in check_message(subckt)


def test_port_order_fails(tmp_path):
    subckt, path = fixture_net(tmp_path)
    message = check_message(subckt, sinks=["s2_CLK", "s1_CLK"])
    assert "ports are in the order drv_GCLK s1_CLK s2_CLK, expected drv_GCLK s2_CLK s1_CLK" in message


def test_floating_node_fails(tmp_path):
    subckt, path = fixture_net(tmp_path, extra="C6 n9 0 0.1f")
    assert f"{path}:10: node n9 is not reached from drv_GCLK through resistors" in check_message(subckt)


def test_resistor_to_ground_fails(tmp_path):
    subckt, path = fixture_net(tmp_path, extra="R7 n1 0 1meg")
    assert f"{path}:10: resistor R7 goes to ground" in check_message(subckt)


def test_every_problem_is_listed(tmp_path):
    subckt, path = fixture_net(tmp_path, ports="drv_GCLK s1_CLK", r1="0",
                               c1a="1f", c1b="-2f", extra="C6 n9 0 0.1f")
    message = check_message(subckt)
    assert message.startswith(f"{path}:2: subcircuit chk__nom fails the fixture check with 4 problem(s)")
    for fragment in (":2: port s2_CLK is missing", ":3: resistor R1 is 0 ohm",
                     ":6: node n1 has total grounded", ":10: node n9 is not reached"):
        assert fragment in message
    assert "port s1_CLK" not in message
