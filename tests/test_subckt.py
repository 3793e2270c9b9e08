import math
import re
import shutil
import sys

import numpy as np
import pytest
import scipy.linalg as la
import scipy.sparse as sp

from nodred import modes, ngspice, reduced, subckt
from nodred.descriptor import Descriptor, terminate
from nodred.netlist import read
from nodred.ngspice import Figure
from nodred.prima import Expansion, prima
from nodred.reduce import playback_form
from nodred.subckt import AC_RTOL, SubcircuitError

CORNER = "tt_025C_1v80"
NGSPICE = shutil.which("ngspice")

# two nodes in a line behind the driver pin, a sink at each, with a coupling capacitor between them
R1, R2 = 100.0, 400.0
C1, C2, COUPLING, C_DRIVER = 4e-15, 6e-15, 1e-15, 1e-15
GAIN, BRANCH = 1e-2, 4e-3

TREE = """\
* tree
.subckt tree drv sa sb
R1 drv n1 40
R2 n1 n2 75
R3 n2 n3 60
R4 n3 sa 120
R5 n1 n4 30
R6 n4 n5 210
R7 n5 sb 90
R8 n2 n6 150
R9 n6 n7 45
C0 drv 0 0.5f
C1 n1 0 1.2f
C2 n2 0 0.8f
C3 n3 0 2.5f
C4 sa 0 0.6f
C5 n4 0 1.7f
C6 n5 0 0.9f
C7 sb 0 3.1f
C8 n6 0 1.4f
C9 n7 0 2.2f
.ends tree
"""

# transient of the tree model behind a driver resistance, with a load at each sink
DRIVE = 200.0
LOADS = {"sa": 5e-15, "sb": 8e-15}
RISE = 20e-12
STEP = RISE / 100

# steps of a hundredth of the ramp leave 7e-6 of the delay (measured, sink sa) and ngspice's measure
# keeps 7 digits, so 1e-4 holds with room, while the slowest mode's capacitor 10% high moves it by 3e-2
TRANSIENT_RTOL = 1e-4


def model(G, E, B, G_dd, C_dd, name="hand_q2", sinks=("s1_CLK", "s2_GATE")):
    G, E, B = (np.asarray(matrix, dtype=float) for matrix in (G, E, B))
    return Descriptor(name=name, driver="drv_GCLK", sinks=list(sinks), states=[f"x{k}" for k in range(len(G))],
                      E=sp.csc_matrix(E), G=sp.csc_matrix(G), B=sp.csc_matrix(B), G_dd=G_dd, C_dd=C_dd,
                      terminations={sink: 0.0 for sink in sinks})


def hand():
    G = [[1 / R1 + 1 / R2, -1 / R2], [-1 / R2, 1 / R2]]
    E = [[C1 + COUPLING, -COUPLING], [-COUPLING, C2 + COUPLING]]
    B = [[1 / R1, 1.0, 0.0], [0.0, 0.0, 1.0]]
    return model(G, E, B, 1 / R1, C_DRIVER), {"net": "hand", "corner": CORNER, "order": 2,
                                              "expansions": (Expansion(0.0, 1),), "deflations": []}


def symmetric():
    """A hub behind the driver pin with two equal branches to the sinks, so the odd mode is not driven."""
    G = [[GAIN + 2 * BRANCH, -BRANCH, -BRANCH], [-BRANCH, BRANCH, 0.0], [-BRANCH, 0.0, BRANCH]]
    E = np.diag([3e-15, 2e-15, 2e-15])
    B = [[GAIN, 0.0, 0.0], [0.0, 1.0, 0.0], [0.0, 0.0, 1.0]]
    return model(G, E, B, GAIN, 0.0, name="star_q3")


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tree")
    (folder / "tree.spice").write_text(TREE)
    net = read(folder / "tree.spice")["tree"]
    reduction = prima(playback_form(net), [Expansion(0.0, 2)])
    return reduced.read(reduced.write(reduction, "tree", CORNER, folder / "tree_q6.json"))


def written(folder, pair):
    model, record = pair
    return subckt.write(model, record, folder / f"{subckt.name(record['net'], record['order'])}.sp")


def planted(path, element, change):
    lines = path.read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.split()[:1] == [element])
    words = lines[index].split()
    if change is None:
        del lines[index]
    else:
        lines[index] = " ".join(words[:-1] + [change(words[-1])])
    path.write_text("\n".join(lines) + "\n")


def values(path):
    """Last word of each element line, by element name."""
    return {line.split()[0]: line.split()[-1] for line in path.read_text().splitlines()
            if line and line[0] not in "*."}


# written file

def test_header_names_generator_net_corner_order_and_expansions(tmp_path, tree):
    lines = written(tmp_path, hand()).read_text().splitlines()
    assert lines[0] == f"* nodred run, net hand, corner {CORNER}, q = 2"
    assert lines[1] == "* expansion points 0.0 1/s (1 block)"
    assert lines[2] == "* deflations none"
    assert lines[4] == ".subckt hand_q2 drv_GCLK s1_CLK s2_GATE"

    lines = written(tmp_path, tree).read_text().splitlines()
    assert lines[0] == f"* nodred run, net tree, corner {CORNER}, q = 6"
    assert lines[1] == "* expansion points 0.0 1/s (2 blocks)"
    assert lines[4] == ".subckt tree_q6 drv sa sb"

    model_, record = hand()
    record["deflations"] = [{"point": 2e10, "block": 2, "column": 1, "ratio": 3e-9}]
    lines = subckt.write(model_, record, tmp_path / "deflated.sp").read_text().splitlines()
    assert lines[2] == "* deflations s0 20000000000.0 block 2 column 1 ratio 3e-09"


def test_every_number_reads_back_exactly_and_elements_are_counted(tmp_path):
    pair = hand()
    path = written(tmp_path, pair)
    found = values(path)
    wanted = subckt.modal(pair[0])
    for k in (1, 2):
        assert float(found[f"Cmode{k}"]) == wanted["capacitance"][k - 1]
        assert float(found[f"Gmode{k}"]) == wanted["conductance"][k - 1]
        assert float(found[f"Gin{k}"]) == wanted["driver"][k - 1]
        assert float(found[f"Gout{k}"]) == -wanted["driver"][k - 1]
        for j in (1, 2):
            assert float(found[f"Fmode{k}_{j}"]) == wanted["sinks"][k - 1, j - 1]
            assert float(found[f"Esum{j}_{k}"]) == wanted["sinks"][k - 1, j - 1]
    assert float(found["Gdriver"]) == 1 / R1 and float(found["Cdriver"]) == C_DRIVER
    counts = {}
    for element in found:
        counts[element[0]] = counts.get(element[0], 0) + 1
    assert counts == {"C": 2 + 1, "G": 3 * 2 + 1, "F": 4, "E": 4, "V": 2}


def test_a_failed_write_leaves_no_file(tmp_path):
    pair = hand()
    pair[0].sinks[1] = "mode1"
    with pytest.raises(ValueError, match="mode1"):
        written(tmp_path, pair)
    assert list(tmp_path.iterdir()) == []


def test_record_order_must_match_the_model(tmp_path):
    model_, record = hand()
    with pytest.raises(ValueError, match="q = 3"):
        subckt.write(model_, {**record, "order": 3}, tmp_path / "hand_q3.sp")


# modal form

def test_each_mode_is_scaled_to_one_volt_at_dc():
    model_, _ = hand()
    found = subckt.modal(model_)
    assert np.all(found["capacitance"] > 0) and np.all(found["conductance"] > 0)
    driver = found["driver"] / found["conductance"]
    sink = model_.G_dd * np.max(np.abs(found["sinks"]), axis=1) / found["conductance"]
    assert np.all(driver > 0)
    np.testing.assert_allclose(np.maximum(driver, sink), 1.0, rtol=1e-12)


def test_a_mode_the_driver_misses_is_scaled_by_its_sinks():
    found = subckt.modal(symmetric())
    undriven = int(np.argmin(np.abs(found["driver"])))
    assert abs(found["driver"][undriven]) < 1e-12 * np.max(np.abs(found["driver"]))
    sink = GAIN * np.max(np.abs(found["sinks"][undriven])) / found["conductance"][undriven]
    assert sink == pytest.approx(1.0, rel=1e-12)


def test_a_mode_neither_driven_nor_seen_is_refused():
    # state 2 is joined to nothing, and its slow pole comes first
    hidden = model(np.diag([1e-2, 3e-3]), np.diag([2e-15, 5e-15]), [[1e-2, 1.0], [0.0, 0.0]], 1e-2, 0.0,
                   name="hidden_q2", sinks=("s1_CLK",))
    with pytest.raises(ValueError, match="hidden_q2: mode 1 is neither driven nor seen"):
        subckt.modal(hidden)


def at_the_limit(matrix):
    """A symmetry limit that the matrix's asymmetry meets exactly in floating point, and the limit just under it."""
    asymmetry, size = np.linalg.norm(matrix - matrix.T), np.linalg.norm(matrix)
    limit = asymmetry / size
    for _ in range(8):
        if limit * size == asymmetry:
            return limit, np.nextafter(limit, 0.0)
        limit = np.nextafter(limit, math.inf if limit * size < asymmetry else 0.0)
    raise AssertionError("no limit meets the asymmetry exactly")


@pytest.mark.parametrize("which", ["G", "E"])
def test_a_pencil_exactly_at_the_symmetry_limit_is_taken_and_just_past_it_refused(monkeypatch, which):
    found, _ = hand()
    matrix = getattr(found, which).toarray()
    matrix[0, 1] += 3e-11 * abs(matrix[0, 1])
    skewed = model(*(matrix if label == which else getattr(found, label).toarray() for label in ("G", "E")),
                   found.B.toarray(), found.G_dd, found.C_dd)
    limit, tighter = at_the_limit(matrix)
    monkeypatch.setattr(subckt, "SYMMETRY_RTOL", limit)
    assert subckt.poles(skewed).size == 2
    monkeypatch.setattr(subckt, "SYMMETRY_RTOL", tighter)
    with pytest.raises(ValueError, match=f"{which} is not symmetric"):
        subckt.poles(skewed)


def test_frequencies_span_the_poles():
    model_, _ = hand()
    rates = np.sort(la.eigvals(model_.G.toarray(), model_.E.toarray()).real) / (2 * math.pi)
    np.testing.assert_allclose(subckt.frequencies(model_), [rates[0] / 10, rates[0], rates[1] * 10], rtol=1e-12)
    np.testing.assert_allclose(subckt.poles(model_), -2 * math.pi * rates, rtol=1e-12)


@pytest.mark.parametrize("errors, wanted", [
    ([(1e-12, 1.0, "a"), (3e-12, 2.0, "b")], (3e-12, 2.0, "b")),
    ([(3e-12, 2.0, "b"), (1e-12, 1.0, "a")], (3e-12, 2.0, "b")),
    ([(1e-12, 1.0, "a"), (1e-12, 2.0, "b")], (1e-12, 1.0, "a")),
])
def test_worst_picks_the_greatest_error(errors, wanted):
    assert subckt.worst(errors) == wanted


def test_worst_takes_nan_as_greatest_and_refuses_none():
    assert math.isnan(subckt.worst([(1.0, 1.0, "a"), (math.nan, 2.0, "b")])[0])
    with pytest.raises(ValueError):
        subckt.worst([])


# ngspice conventions

def test_ngspice_signs_of_g_e_and_f(tmp_path):
    deck = tmp_path / "signs.sp"
    deck.write_text("* signs\nVb b 0 dc 1\nRb b 0 1k\nG1 0 a b 0 2m\nRa a 0 1k\nE1 c 0 b 0 3\nRc c 0 1k\n"
                    "Vs b x dc 0\nRx x 0 1k\nF1 0 d Vs 2\nRd d 0 1k\n.control\nset numdgt=16\nversion -s\nop\n"
                    "let g__signs = v(a)\nlet e__signs = v(c)\nlet sense__signs = i(Vs)\nlet f__signs = v(d)\n"
                    "print g__signs e__signs sense__signs f__signs\n.endc\n.end\n")
    figures = [Figure("signs", None, quantity) for quantity in ("g", "e", "sense", "f")]
    found = {figure.quantity: value for figure, value in
             ngspice.read_figures(ngspice.run_ngspice(deck, CORNER, figures), figures, CORNER).items()}
    # G from 0 to a pushes its current into a, F likewise, and a V source's current enters its + node
    assert found == pytest.approx({"g": 2.0, "e": 3.0, "sense": 1e-3, "f": 2.0}, rel=1e-12, abs=0)


# ac check

def test_hand_and_prima_models_match_numpy(tmp_path, tree):
    hand_pair = hand()
    records = subckt.ac_check([(written(tmp_path, hand_pair), hand_pair[0]), (written(tmp_path, tree), tree[0])],
                              tmp_path / "run", CORNER)
    assert sorted(records) == ["hand_q2", "tree_q6"]
    for name, pair in (("hand_q2", hand_pair), ("tree_q6", tree)):
        assert 0 < records[name]["worst_error"] <= AC_RTOL
        assert records[name]["frequency"] in subckt.frequencies(pair[0])

    # no warning from ngspice on either file
    log = (tmp_path / "run" / ngspice.LOG_NAME).read_text()
    assert not re.search(r"warning|error", log, re.IGNORECASE)
    for name in ("hand_q2", "tree_q6"):
        assert len(re.findall(rf"^(re|im)[0-2]__{name}__[0-2]_[0-2] = ", log, re.MULTILINE)) == 2 * 3 * 9


def test_a_model_with_an_undriven_mode_matches_numpy(tmp_path):
    record = {"net": "star", "corner": CORNER, "order": 3, "expansions": (Expansion(0.0, 1),), "deflations": []}
    records = subckt.ac_check([(written(tmp_path, (symmetric(), record)), symmetric())], tmp_path / "run", CORNER)
    assert records["star_q3"]["worst_error"] <= AC_RTOL


def test_an_entry_with_no_terms_must_come_back_zero(tmp_path):
    # the driver reaches state 1 only and the sinks see state 2 only, so every transfer is exactly zero
    apart = model(np.diag([1e-2, 3e-3]), np.diag([2e-15, 5e-15]), [[1e-2, 0.0, 0.0], [0.0, 0.0, 1.0]], 1e-2, 0.0,
                  name="apart_q2")
    record = {"net": "apart", "corner": CORNER, "order": 2, "expansions": (Expansion(0.0, 1),), "deflations": []}
    path = written(tmp_path, (apart, record))
    assert subckt.ac_check([(path, apart)], tmp_path / "run", CORNER)["apart_q2"]["worst_error"] <= AC_RTOL

    planted(path, "Esum2_2", lambda word: "1e-30")
    with pytest.raises(SubcircuitError, match=r"model apart_q2, .* Hz, v\(s2_GATE\)/v\(drv_GCLK\): error inf"):
        subckt.ac_check([(path, apart)], tmp_path / "run", CORNER)


def test_limit_is_applied_at_the_worst_error(tmp_path, monkeypatch):
    pair = hand()
    entries = [(written(tmp_path, pair), pair[0])]
    worst = subckt.ac_check(entries, tmp_path / "run", CORNER)["hand_q2"]["worst_error"]
    monkeypatch.setattr(subckt, "AC_RTOL", worst * (1 + 1e-6))
    subckt.ac_check(entries, tmp_path / "run", CORNER)
    monkeypatch.setattr(subckt, "AC_RTOL", worst * (1 - 1e-6))
    with pytest.raises(SubcircuitError, match=f"corner {CORNER}, model hand_q2, .* Hz, "):
        subckt.ac_check(entries, tmp_path / "run", CORNER)


def negate(word):
    return repr(-float(word))


@pytest.mark.parametrize("element, change", [
    ("Cmode1", lambda word: repr(2 * float(word))),
    ("Cmode2", lambda word: repr(2 * float(word))),
    ("Fmode1_2", negate),
    ("Fmode2_1", negate),
    ("Gin1", negate),
    ("Gout2", negate),
    ("Esum2_1", lambda word: "0.0"),
    ("Esum1_2", None),
    ("Gdriver", lambda word: repr(2 * float(word))),
])
def test_planted_mistakes_are_caught(tmp_path, element, change):
    pair = hand()
    path = written(tmp_path, pair)
    planted(path, element, change)
    with pytest.raises(SubcircuitError, match=f"corner {CORNER}, model hand_q2, [0-9.e+]+ Hz, "):
        subckt.ac_check([(path, pair[0])], tmp_path / "run", CORNER)


def test_planted_mistake_in_a_prima_model_is_caught(tmp_path, tree):
    path = written(tmp_path, tree)
    planted(path, "Fmode1_2", negate)
    with pytest.raises(SubcircuitError, match=f"corner {CORNER}, model tree_q6, "):
        subckt.ac_check([(path, tree[0])], tmp_path / "run", CORNER)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(SubcircuitError, match=f"corner {CORNER}, model hand_q2: no subcircuit file"):
        subckt.ac_check([(tmp_path / "hand_q2.sp", hand()[0])], tmp_path / "run", CORNER)


def test_a_file_with_its_sinks_swapped_fails(tmp_path):
    pair = hand()
    path = written(tmp_path, pair)
    path.write_text(path.read_text().replace("drv_GCLK s1_CLK s2_GATE", "drv_GCLK s2_GATE s1_CLK"))
    with pytest.raises(SubcircuitError, match=f"corner {CORNER}, model hand_q2, .* Hz, .* error"):
        subckt.ac_check([(path, pair[0])], tmp_path / "run", CORNER)


def test_a_file_of_another_model_fails(tmp_path):
    pair = hand()
    path = written(tmp_path, pair)
    pair[0].name = "hand_q3"
    with pytest.raises(SubcircuitError, match=f"corner {CORNER}, model hand_q3, .* Hz, .*ngspice exited"):
        subckt.ac_check([(path, pair[0])], tmp_path / "run", CORNER)


def test_an_element_ngspice_refuses_fails(tmp_path):
    pair = hand()
    path = written(tmp_path, pair)
    text = path.read_text().replace("Fmode1_1 0 mode1 Vsense1", "Fmode1_1 0 mode1 Vnowhere")
    path.write_text(text)
    with pytest.raises(SubcircuitError, match=f"corner {CORNER}, model hand_q2, .* Hz, .*ngspice exited"):
        subckt.ac_check([(path, pair[0])], tmp_path / "run", CORNER)


def test_ngspice_off_path_fails(tmp_path, monkeypatch):
    pair = hand()
    path = written(tmp_path, pair)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SubcircuitError, match=f"corner {CORNER}, model hand_q2, .* Hz, .*not on PATH"):
        subckt.ac_check([(path, pair[0])], tmp_path / "run", CORNER)


def wrapped(tmp_path, monkeypatch, change):
    """An ngspice on PATH that runs the real one and rewrites the first figure line at the second frequency."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"""#!{sys.executable}
import subprocess, sys
run = subprocess.run([{NGSPICE!r}, *sys.argv[1:]], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
lines = run.stdout.splitlines()
index = next(k for k, line in enumerate(lines) if line.startswith("re1__hand_q2__0_0 = "))
lines[index:index + 1] = {change!r}.replace("LINE", lines[index]).split("\\n") if {change!r} else []
print("\\n".join(lines))
sys.exit(run.returncode)
""")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")


@pytest.mark.parametrize("change, reason", [
    ("re1__hand_q2__0_0 = 1.2.3e-01", "is not a finite number"),
    ("LINE\nLINE", "printed 2 times"),
    ("", "no line"),
])
def test_a_garbled_doubled_or_missing_figure_fails(tmp_path, monkeypatch, change, reason):
    pair = hand()
    path = written(tmp_path, pair)
    wrapped(tmp_path, monkeypatch, change)
    frequency = subckt.frequencies(pair[0])[1]
    with pytest.raises(SubcircuitError, match=re.escape(f"corner {CORNER}, model hand_q2, {frequency:.6g} Hz, "
                                                        f"i(drv_GCLK)/v(drv_GCLK) real part: ") + f".*{reason}"):
        subckt.ac_check([(path, pair[0])], tmp_path / "run", CORNER)


# transient

def driven(model_, resistance):
    """The model behind a series resistance, the source voltage its input and the driver pin a state."""
    b, count = model_.b, model_.G.shape[0]
    G = np.block([[np.array([[model_.G_dd + 1 / resistance]]), -b[None, :]], [-b[:, None], model_.G.toarray()]])
    E = la.block_diag(model_.C_dd, model_.E.toarray())
    B = np.zeros((count + 1, 1 + len(model_.sinks)))
    B[0, 0] = 1 / resistance
    B[1:, 1:] = model_.L.toarray()
    return Descriptor(name=model_.name, driver="source", sinks=list(model_.sinks), states=["pin", *model_.states],
                      E=sp.csc_matrix(E), G=sp.csc_matrix(G), B=sp.csc_matrix(B), G_dd=1 / resistance, C_dd=0.0,
                      terminations={sink: 0.0 for sink in model_.sinks})


def test_transient_through_a_driver_resistance_matches_the_poles(tmp_path, tree):
    model_, _ = tree
    path = written(tmp_path, tree)
    wanted = modes.t50(modes.modes(terminate(driven(model_, DRIVE), LOADS)), RISE,
                       input_threshold=0.5, output_threshold=0.5)

    # ngspice transient of the written subcircuit
    run = tmp_path / "tran"
    run.mkdir()
    deck = [f"* {model_.name} transient", f'.include "{path}"', f"Vsource source 0 pulse(0 1 0 {RISE!r} {RISE!r} 1 2)",
            f"Rdrive source drv {DRIVE!r}", f"X1 drv n_sa n_sb {model_.name}"]
    deck += [f"Cload_{sink} n_{sink} 0 {value!r}" for sink, value in LOADS.items()]
    deck += [".control", "set numdgt=16", "version -s", f"tran {STEP!r} {10 * RISE!r} 0 {STEP!r}"]
    figures = [Figure(model_.name, sink, "t50") for sink in LOADS]
    for figure in figures:
        deck += [f"meas tran {figure.name} trig v(source) val=0.5 rise=1 targ v(n_{figure.sink}) val=0.5 rise=1",
                 f"print {figure.name}"]
    (run / "tran.sp").write_text("\n".join(deck + [".endc", ".end"]) + "\n")
    found = ngspice.read_figures(ngspice.run_ngspice(run / "tran.sp", CORNER, figures), figures, CORNER)

    for figure, value in found.items():
        assert value == pytest.approx(wanted[figure.sink], rel=TRANSIENT_RTOL, abs=0)
