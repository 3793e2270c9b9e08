import json
import subprocess
import sys
from pathlib import Path

import pytest

from nodred import cli
from nodred.cases import ROOT

CASES = Path(__file__).parent / "cases"
BAD = CASES / "bad"
SUFFIX_FORMS = CASES / "suffixes" / "suffix_forms.spice"

# corpus file: (extra arguments, line, cause on the first line)
REFUSED = {
    "after_end.spice": ([], 7, "text after .end on line 6"),
    "bad_value.spice": ([], 6, "element C2: bad value '1.2x'"),
    "control_line.spice": ([], 3, "control line .param is not supported"),
    "driver_only.spice": ([], 2, "no sink port, the net needs one or more besides driver drv_GCLK"),
    "duplicate_element.spice": ([], 5, "element R2 is defined twice (line 4)"),
    "duplicate_subckt.spice": ([], 6, "subcircuit bad_twice__nom is defined twice (line 2)"),
    "element_outside.spice": ([], 2, "element C9 is outside a subcircuit"),
    "element_type.spice": ([], 4, "element L1 is not a resistor or capacitor"),
    "empty.spice": ([], 1, "file is empty"),
    "floating.spice": ([], 7, "node n8 is not reached from drv_GCLK through resistors"),
    "garbled_element.spice": ([], 4, "garbled element line, expected R2 NODE NODE VALUE"),
    "missing_driver.spice": (["--driver", "drv_GCLK", "--sink", "s1_CLK", "s2_CLK"], 2,
                             "port drv_GCLK is missing from the subcircuit"),
    "missing_sink.spice": (["--sink", "s1_CLK", "s2_CLK"], 2, "port s2_CLK is missing from the subcircuit"),
    "negative_capacitance.spice": ([], 5, "node n1 has total grounded capacitance -2.5e-16 F (lines 5, 7)"),
    "negative_resistor.spice": ([], 4, "resistor R2 is -12.5 ohm"),
    "nested_subckt.spice": ([], 5, ".subckt inside subcircuit bad_nested__nom (line 2)"),
    "no_ports.spice": ([], 2, "subcircuit bad_no_ports__nom has no port"),
    "no_subckt.spice": ([], 3, "file holds no subcircuit"),
    "node_case.spice": ([], 4, "nodes n1 and N1 differ only in case, which SPICE takes as one"),
    "stray_ends.spice": ([], 6, ".ends without .subckt"),
    "truncated.spice": ([], 6, "subcircuit bad_truncated__max has no .ends (file ends on line 8)"),
    "zero_resistor.spice": ([], 4, "resistor R2 is 0 ohm"),
}

TREE = """\
* tree: three resistors from the driver pin
.subckt tree__nom drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK n1 100
R2 n1 s1_CLK {r2}
R3 n1 s2_CLK {r3}
C0 drv_GCLK 0 0.5f
C1 n1 0 2f
C2 s1_CLK 0 {c2}
C3 s2_CLK 0 {c3}
.ends tree__nom
"""

# Elmore delay is the sum over the resistors on the path of R times the capacitance
# beyond it, and the driver pin capacitance lies beyond none of them
#   s1: 100 ohm * (2 + 1 + 3) fF + 200 ohm * 1 fF = 600 fs + 200 fs = 800 fs
#   s2: 100 ohm * (2 + 1 + 3) fF +  50 ohm * 3 fF = 600 fs + 150 fs = 750 fs
# and with the branches swapped the sinks swap delays
#   total capacitance 0.5 + 2 + 1 + 3 = 6.5 fF
TREES = [
    ({"r2": "200", "c2": "1f", "r3": "50", "c3": "3f"}, {"s1_CLK": 800e-15, "s2_CLK": 750e-15}, "s1_CLK"),
    ({"r2": "50", "c2": "3f", "r3": "200", "c3": "1f"}, {"s1_CLK": 750e-15, "s2_CLK": 800e-15}, "s2_CLK"),
]


def write(folder, text, name="net.spice"):
    path = folder / name
    path.write_text(text)
    return path


def load(capsys, *argv):
    code = cli.main(["load", *map(str, argv)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def summary(path):
    return json.loads(Path(path).read_text())


# refused inputs

def test_corpus_is_listed():
    assert sorted(path.name for path in BAD.iterdir()) == sorted(REFUSED)


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_corpus_file_is_refused(tmp_path, capsys, name):
    arguments, line, cause = REFUSED[name]
    path = BAD / name
    out = tmp_path / "out" / "net.json"
    code, printed, message = load(capsys, path, *arguments, "--out", out)
    assert code != 0
    assert message.splitlines()[0].startswith(f"nodred load: {path}:{line}: {cause}")
    assert printed == ""
    assert not out.parent.exists()


def test_corpus_file_is_refused_by_the_command(tmp_path):
    path = BAD / "negative_resistor.spice"
    out = tmp_path / "net.json"
    done = subprocess.run([sys.executable, "-m", "nodred.cli", "load", str(path), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.splitlines()[0].startswith(f"nodred load: {path}:4: resistor R2 is -12.5 ohm")
    assert done.stdout == ""
    assert list(tmp_path.iterdir()) == []


def test_refusal_keeps_an_older_summary(tmp_path, capsys):
    out = write(tmp_path, "older\n", "net.json")
    code, _, message = load(capsys, BAD / "zero_resistor.spice", "--out", out)
    assert code != 0
    assert "resistor R2 is 0 ohm" in message.splitlines()[0]
    assert out.read_text() == "older\n"
    assert list(tmp_path.iterdir()) == [out]


def test_refusal_in_a_later_subcircuit_writes_nothing(tmp_path, capsys):
    good = TREE.format(**TREES[0][0])
    bad = good.replace("tree__nom", "tree__max").replace("R3 n1 s2_CLK 50", "R3 n1 s2_CLK 0")
    path = write(tmp_path, good + bad)
    out = tmp_path / "out" / "net.json"
    code, printed, message = load(capsys, path, "--out", out)
    assert code != 0
    assert message.splitlines()[0].startswith(f"nodred load: {path}:15: resistor R3 is 0 ohm")
    assert printed == ""
    assert not out.parent.exists()


def test_missing_file_is_refused(tmp_path, capsys):
    path = tmp_path / "nonet.spice"
    out = tmp_path / "net.json"
    code, _, message = load(capsys, path, "--out", out)
    assert code != 0
    assert message.splitlines()[0] == f"nodred load: {path}: cannot read the file (No such file or directory)"
    assert list(tmp_path.iterdir()) == []


def test_capacitor_from_driver_to_state_is_refused(tmp_path, capsys):
    path = write(tmp_path, TREE.format(**TREES[0][0]).replace(".ends", "C4 drv_GCLK n1 0.1f\n.ends"))
    out = tmp_path / "net.json"
    code, _, message = load(capsys, path, "--out", out)
    assert code != 0
    assert message.splitlines()[0].startswith(f"nodred load: {path}:10: capacitor C4 joins driver pin drv_GCLK")
    assert not out.exists()


def test_near_singular_net_is_refused(tmp_path, capsys):
    # 1e12 ohm to the driver and 1 ohm beyond leaves a pivot of 1e-12 of its diagonal
    path = write(tmp_path, ".subckt weak__nom drv_GCLK s1_CLK\nR1 drv_GCLK n1 1e12\nR2 n1 s1_CLK 1\n"
                           "C1 n1 0 1f\nC2 s1_CLK 0 1f\n.ends weak__nom\n")
    out = tmp_path / "net.json"
    code, _, message = load(capsys, path, "--out", out)
    assert code != 0
    assert message.splitlines()[0].startswith(f"nodred load: {path}:1: weak__nom: pivot at ")
    assert not out.exists()


def test_output_on_a_folder_is_refused_and_cleaned(tmp_path, capsys):
    path = write(tmp_path, TREE.format(**TREES[0][0]))
    out = tmp_path / "taken"
    out.mkdir()
    code, printed, message = load(capsys, path, "--out", out)
    assert code != 0
    assert str(out) in message.splitlines()[0]
    assert printed == ""
    assert sorted(tmp_path.iterdir()) == sorted([path, out])
    assert list(out.iterdir()) == []


# loaded nets

@pytest.mark.parametrize("values, delays, worst", TREES, ids=["s1_worst", "s2_worst"])
def test_tree_elmore_matches_hand_calculation(tmp_path, capsys, values, delays, worst):
    path = write(tmp_path, TREE.format(**values))
    out = tmp_path / "net.json"
    code, printed, message = load(capsys, path, "--out", out)
    assert (code, message) == (0, "")

    figures = summary(out)["subcircuits"]["tree__nom"]
    assert figures["elmore"] == pytest.approx(delays, rel=1e-12, abs=0)
    assert figures["total_capacitance"] == pytest.approx(6.5e-15, rel=1e-12, abs=0)
    assert figures["worst_sink"] == worst
    assert (figures["driver"], figures["sinks"]) == ("drv_GCLK", ["s1_CLK", "s2_CLK"])
    assert (figures["nodes"], figures["resistors"], figures["capacitors"], figures["line"]) == (4, 3, 4, 2)
    assert printed == (f"tree__nom: drv_GCLK to 2 sinks, 4 nodes, 3 R, 4 C, 6.5 fF, "
                       f"worst sink {worst} Elmore 0.8 ps\n")


def test_tree_through_the_command(tmp_path):
    path = write(tmp_path, TREE.format(**TREES[1][0]))
    out = tmp_path / "net.json"
    done = subprocess.run([sys.executable, "-m", "nodred.cli", "load", str(path), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert (done.returncode, done.stderr) == (0, "")
    figures = summary(out)["subcircuits"]["tree__nom"]
    assert figures["elmore"] == pytest.approx(TREES[1][1], rel=1e-12, abs=0)
    assert figures["worst_sink"] == "s2_CLK"
    assert sorted(tmp_path.iterdir()) == sorted([out, path])


def test_one_sink_is_loaded(tmp_path, capsys):
    # 100 ohm * 1 fF = 100 fs
    path = write(tmp_path, ".subckt one__nom drv_GCLK s1_CLK\nR1 drv_GCLK s1_CLK 100\nC1 s1_CLK 0 1f\n"
                           ".ends one__nom\n")
    out = tmp_path / "net.json"
    assert load(capsys, path, "--out", out)[0] == 0
    assert summary(out)["subcircuits"]["one__nom"]["elmore"] == {"s1_CLK": pytest.approx(100e-15, rel=1e-12)}


def test_every_subcircuit_is_summarised(tmp_path, capsys):
    nominal = TREE.format(**TREES[0][0])
    maximum = nominal.replace("tree__nom", "tree__max").replace("R1 drv_GCLK n1 100", "R1 drv_GCLK n1 200")
    path = write(tmp_path, nominal + maximum)
    out = tmp_path / "net.json"
    code, printed, _ = load(capsys, path, "--out", out)
    assert code == 0
    assert [line.split(":")[0] for line in printed.splitlines()] == ["tree__nom", "tree__max"]

    # R1 doubled adds 100 ohm * 6 fF to both sinks
    figures = summary(out)["subcircuits"]
    assert figures["tree__max"]["elmore"] == pytest.approx({"s1_CLK": 1400e-15, "s2_CLK": 1350e-15}, rel=1e-12)
    assert figures["tree__max"]["line"] == 12


def test_driver_and_sinks_given(tmp_path, capsys):
    path = write(tmp_path, TREE.format(**TREES[0][0]))
    out = tmp_path / "net.json"
    code, _, _ = load(capsys, path, "--driver", "drv_GCLK", "--sink", "s1_CLK", "--sink", "s2_CLK", "--out", out)
    assert code == 0
    assert summary(out)["subcircuits"]["tree__nom"]["sinks"] == ["s1_CLK", "s2_CLK"]


def test_sinks_given_out_of_port_order_are_refused(tmp_path, capsys):
    path = write(tmp_path, TREE.format(**TREES[0][0]))
    out = tmp_path / "net.json"
    code, _, message = load(capsys, path, "--sink", "s2_CLK", "s1_CLK", "--out", out)
    assert code != 0
    assert message.splitlines()[0].startswith(f"nodred load: {path}:2: ports are in the order "
                                              "drv_GCLK s1_CLK s2_CLK, expected drv_GCLK s2_CLK s1_CLK")
    assert not out.exists()


def test_success_replaces_an_older_summary(tmp_path, capsys):
    path = write(tmp_path, TREE.format(**TREES[0][0]))
    out = write(tmp_path, "older\n", "net.json")
    assert load(capsys, path, "--out", out)[0] == 0
    assert summary(out)["file"] == str(path)
    assert sorted(tmp_path.iterdir()) == sorted([path, out])


def test_default_output_path(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    path = write(tmp_path, TREE.format(**TREES[0][0]), "tree.spice")
    assert load(capsys, path)[0] == 0
    assert summary(tmp_path / "build" / "loaded" / "tree.json")["subcircuits"]["tree__nom"]["worst_sink"] == "s1_CLK"


def test_suffix_forms_are_loaded(tmp_path, capsys):
    # capacitance 4 * 1.2 + 1.2 + 0.5 + 0.4 = 6.9 fF
    # s1: 9.3 * 6.5 fF + 12.5 * 1.2 fF = 75.45 fs
    # s2: 9.3 * 6.5 fF + 8.1 * 4.1 fF + 10.5 * 1.2 fF = 106.26 fs
    # s3: 9.3 * 6.5 fF + 8.1 * 4.1 fF + 7.5 * 1.2 fF = 102.66 fs
    out = tmp_path / "net.json"
    code, printed, _ = load(capsys, SUFFIX_FORMS, "--out", out)
    assert code == 0
    figures = summary(out)["subcircuits"]["suffix_forms__nom"]
    assert figures["total_capacitance"] == pytest.approx(6.9e-15, rel=1e-12, abs=0)
    assert figures["elmore"] == pytest.approx({"s1_CLK": 75.45e-15, "s2_CLK": 106.26e-15, "s3_CLK": 102.66e-15},
                                              rel=1e-12, abs=0)
    assert figures["worst_sink"] == "s2_CLK"
