import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import eigh
from scipy.optimize import brentq

from nodred import ngspice
from nodred.ngspice import Figure, NgspiceError

CORNER = "tt_025C_1v80"
VDD = 1.8
THRESHOLD = 0.5

# single resistor
R = 1e3
C = 10e-15

# two-sink ladder with wire capacitance in the net and pin capacitance in its load
R1, R2 = 1e3, 2e3
WIRE1, WIRE2 = 5e-15, 3e-15
PIN1, PIN2 = 10e-15, 7e-15

SINGLE = """\
.subckt single drv_GCLK s1_CLK
R1 drv_GCLK s1_CLK 1k
.ends
.subckt single__load s1_CLK
C1 s1_CLK 0 10f
.ends
"""

LADDER = """\
.subckt {name} drv_GCLK {first} {second}
R1 drv_GCLK s1_CLK 1k
Cw1 s1_CLK 0 5f
R2 s1_CLK s2_GATE 2k
Cw2 s2_GATE 0 3f
.ends
.subckt {name}__load {first} {second}
C1 s1_CLK 0 10f
C2 s2_GATE 0 7f
.ends
"""

LOOP = """\
.subckt loopnet drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK a 500
R2 a s1_CLK 2k
R3 a b 1k
R4 b s1_CLK 1k
R5 s1_CLK s2_CLK 1k
Ca a 0 2f
Cb b 0 3f
.ends
.subckt loopnet__load s1_CLK s2_CLK
C1 s1_CLK 0 5f
C2 s2_CLK 0 8f
.ends
"""

# the sink settles at a third of vdd and never reaches the threshold
DIVIDER = """\
.subckt divider drv_GCLK s1_CLK
R1 drv_GCLK s1_CLK 1k
Rleak s1_CLK 0 500
.ends
.subckt divider__load s1_CLK
C1 s1_CLK 0 10f
.ends
"""

GARBLED = """\
.subckt single drv_GCLK s1_CLK
R1 drv_GCLK s1_CLK 1k 2k 3k
.ends
.subckt single__load s1_CLK
C1 s1_CLK 0 10f
.ends
"""

# first moments 1e-15 s and 1e-9 s, so the transient would need about 1e9 steps
SPREAD = """\
.subckt spread drv_GCLK s1_CLK s2_CLK
R1 drv_GCLK s1_CLK 0.1
R2 s1_CLK s2_CLK 100k
.ends
.subckt spread__load s1_CLK s2_CLK
C1 s1_CLK 0 0.01f
C2 s2_CLK 0 10f
.ends
"""

LADDER_PORTS = ["drv_GCLK", "s1_CLK", "s2_GATE"]
REVERSED_PORTS = ["drv_GCLK", "s2_GATE", "s1_CLK"]


def write(folder, name, text):
    path = folder / f"{name}.spice"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def nets(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nets")
    return [
        ("single", write(folder, "single", SINGLE), ["drv_GCLK", "s1_CLK"]),
        ("ladder", write(folder, "ladder", LADDER.format(name="ladder", first="s1_CLK", second="s2_GATE")), LADDER_PORTS),
        ("reversed", write(folder, "reversed", LADDER.format(name="reversed", first="s2_GATE", second="s1_CLK")), REVERSED_PORTS),
    ]


@pytest.fixture(scope="module")
def proofs(nets, tmp_path_factory):
    return ngspice.prove(CORNER, VDD, nets, THRESHOLD, tmp_path_factory.mktemp("run"))


def ramp_delay(resistances, capacitances, sink, rise, threshold):
    """Threshold delay at a sink of an RC ladder driven by a ramp, from its modes."""
    count = len(resistances)
    conductance = np.zeros((count, count))
    for index, resistance in enumerate(resistances):
        conductance[index, index] += 1 / resistance
        if index:
            conductance[index - 1, index - 1] += 1 / resistance
            conductance[index - 1, index] -= 1 / resistance
            conductance[index, index - 1] -= 1 / resistance
    rates, modes = eigh(conductance, np.diag(capacitances))
    weights = modes[sink] * (modes.T @ np.diag(capacitances) @ np.ones(count))
    factors = (np.exp(rates * rise) - 1) / (rates * rise)

    def response(time):
        return 1 - np.sum(weights * factors * np.exp(-rates * time)) - threshold

    crossing = brentq(response, rise, 100 * np.sum(capacitances) * np.sum(resistances), xtol=1e-22)
    return crossing - threshold * rise


# closed forms

def test_single_resistor_gives_rc_and_rc_ln2(proofs):
    net = proofs["nets"]["single"]
    sink = net["sinks"]["s1_CLK"]
    assert sink["first_moment"] == pytest.approx(R * C, rel=1e-9)
    assert net["total_capacitance"] == pytest.approx(C, rel=1e-9)
    # a ramp of x = rise/RC adds RC x^2/24, at most 4.2e-6 RC at x = 0.01, and the rest of the
    # 1e-5 RC bound covers trapezoidal steps of at most the rise time and the seven digits of meas
    assert abs(sink["t50"] - R * C * math.log(2)) <= 1e-5 * R * C


def test_ladder_gives_closed_form_elmore_at_each_sink(proofs):
    net = proofs["nets"]["ladder"]
    near = R1 * (WIRE1 + PIN1 + WIRE2 + PIN2)
    far = near + R2 * (WIRE2 + PIN2)
    assert net["sinks"]["s1_CLK"]["first_moment"] == pytest.approx(near, rel=1e-9)
    assert net["sinks"]["s2_GATE"]["first_moment"] == pytest.approx(far, rel=1e-9)
    assert net["total_capacitance"] == pytest.approx(WIRE1 + PIN1 + WIRE2 + PIN2, rel=1e-9)

    # the expected delay includes the ramp, and trapezoidal steps of at most the rise time
    # left about 1.3e-5 of the near sink's delay in runs on this machine, inside the 1e-4 allowed
    capacitances = [WIRE1 + PIN1, WIRE2 + PIN2]
    for index, sink in enumerate(["s1_CLK", "s2_GATE"]):
        expected = ramp_delay([R1, R2], capacitances, index, net["rise_time"], THRESHOLD)
        assert net["sinks"][sink]["t50"] == pytest.approx(expected, rel=1e-4)


def test_port_order_does_not_change_the_figures(proofs):
    ladder = proofs["nets"]["ladder"]
    reversed_ = proofs["nets"]["reversed"]
    for sink in ["s1_CLK", "s2_GATE"]:
        assert reversed_["sinks"][sink]["first_moment"] == pytest.approx(ladder["sinks"][sink]["first_moment"], rel=1e-9)
        assert reversed_["sinks"][sink]["t50"] == pytest.approx(ladder["sinks"][sink]["t50"], rel=1e-6)
    assert reversed_["rise_time"] == ladder["rise_time"]


def test_result_records_run(proofs):
    for net in proofs["nets"].values():
        assert net["ngspice_version"] == "45"
        assert net["log"] == proofs["log"]
    assert proofs["threshold"] == THRESHOLD


# rise time and step limit

def test_rise_time_is_one_percent_of_smallest_first_moment(proofs):
    for name, net in proofs["nets"].items():
        smallest = min(sink["first_moment"] for sink in net["sinks"].values())
        largest = max(sink["first_moment"] for sink in net["sinks"].values())
        assert net["rise_time"] <= 0.01 * smallest, name
        # within the five digits of rounding, so a rise time from the largest moment fails here
        assert net["rise_time"] >= 0.01 * smallest * (1 - 1e-4), name
        assert net["step_limit"] <= net["rise_time"], name
        assert net["stop_time"] >= ngspice.STOP_MULTIPLE * largest, name


def test_deck_carries_rise_time_and_step_limit(proofs):
    deck = open(proofs["deck"]).read()
    for name in ["single", "ladder", "reversed"]:
        assert re.search(rf"^V{name} \S+ 0 dc 0 ac 1 pulse\(0 1\.8 \{{delay__{name}\}} \{{rise__{name}\}} \{{rise__{name}\}} ", deck, re.M)
        assert f"tran $&step_limit__{name} $&stop_time__{name} 0 $&step_limit__{name}" in deck
    log = open(proofs["log"]).read()
    # the input crosses half of vdd at half the rise time
    trig = re.search(r"^t50__single__s1_clk\s*=\s*\S+ targ=\s*\S+ trig=\s*(\S+)$", log, re.M)
    assert float(trig.group(1)) == pytest.approx(0.5 * proofs["nets"]["single"]["rise_time"], rel=1e-6)


@pytest.mark.parametrize("writer", ["proofs", "elmore"])
def test_writer_refuses_rise_fraction_past_one_percent(writer, nets, tmp_path):
    def write_deck(fraction):
        if writer == "proofs":
            return ngspice.write_proofs_deck(tmp_path, CORNER, VDD, nets, THRESHOLD, rise_fraction=fraction)
        return ngspice.write_elmore_bench(tmp_path / "elmore.sp", [(name, ports, False) for name, _, ports in nets], rise_fraction=fraction)

    assert write_deck(0.01).is_file()
    for fraction in [0.010001, None, 0.0, -0.01, math.nan]:
        with pytest.raises(ValueError, match="rise"):
            write_deck(fraction)


@pytest.mark.parametrize("template", ["proofs", "elmore"])
@pytest.mark.parametrize(
    "old, new",
    [
        ("{rise__<<net>>} {rise__<<net>>}", "1p 1p"),
        ("alterparam rise__<<net>> = $&rise_time__<<net>>", "alterparam rise__<<net>> = 1p"),
        ("tran $&step_limit__<<net>> $&stop_time__<<net>> 0 $&step_limit__<<net>>", "tran $&step_limit__<<net>> $&stop_time__<<net>>"),
        ("let step_limit__<<net>> = rise_time__<<net>>", "let step_limit__<<net>> = 10*rise_time__<<net>>"),
    ],
)
def test_writer_refuses_deck_without_explicit_rise_time(template, old, new, nets, tmp_path):
    source = ngspice.PROOFS_TEMPLATE if template == "proofs" else ngspice.ELMORE_TEMPLATE
    text = source.read_text()
    assert old in text
    edited = tmp_path / "edited.sp"
    edited.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match="no explicit rise time"):
        if template == "proofs":
            ngspice.write_proofs_deck(tmp_path / "run", CORNER, VDD, nets, THRESHOLD, template=edited)
        else:
            ngspice.write_elmore_bench(tmp_path / "elmore.sp", [(name, ports, False) for name, _, ports in nets], template=edited)


def test_writer_refuses_threshold_and_vdd_out_of_range(nets, tmp_path):
    for threshold in [0.0, 1.0, 1.5]:
        with pytest.raises(ValueError, match="threshold"):
            ngspice.write_proofs_deck(tmp_path, CORNER, VDD, nets, threshold)
    with pytest.raises(ValueError, match="vdd"):
        ngspice.write_proofs_deck(tmp_path, CORNER, 0.0, nets, THRESHOLD)


def edited_log(proofs, tmp_path, name, value):
    text = open(proofs["log"]).read()
    pattern = rf"^{name} = \S+$"
    assert len(re.findall(pattern, text, re.M)) == 1
    log = tmp_path / "ngspice.log"
    log.write_text(re.sub(pattern, f"{name} = {value:.12e}", text, flags=re.M))
    return log


def test_collect_refuses_rise_time_just_past_one_percent(proofs, nets, tmp_path):
    smallest = proofs["nets"]["ladder"]["sinks"]["s1_CLK"]["first_moment"]
    log = edited_log(proofs, tmp_path, "rise_time__ladder", 0.01 * smallest)
    assert ngspice.collect(CORNER, VDD, nets, THRESHOLD, log)["nets"]["ladder"]["rise_time"] == pytest.approx(0.01 * smallest)
    log = edited_log(proofs, tmp_path, "rise_time__ladder", 0.010001 * smallest)
    with pytest.raises(NgspiceError, match="rise time") as error:
        ngspice.collect(CORNER, VDD, nets, THRESHOLD, log)
    assert (error.value.net, error.value.sink) == ("ladder", "s1_CLK")


def test_collect_refuses_step_limit_just_past_rise_time(proofs, nets, tmp_path):
    rise = proofs["nets"]["ladder"]["rise_time"]
    log = edited_log(proofs, tmp_path, "step_limit__ladder", rise * (1 + 1e-9))
    with pytest.raises(NgspiceError, match="step limit") as error:
        ngspice.collect(CORNER, VDD, nets, THRESHOLD, log)
    assert error.value.net == "ladder"


def test_collect_refuses_stop_time_just_short_of_multiple(proofs, nets, tmp_path):
    far = proofs["nets"]["ladder"]["sinks"]["s2_GATE"]["first_moment"]
    log = edited_log(proofs, tmp_path, "stop_time__ladder", ngspice.STOP_MULTIPLE * far)
    assert "ladder" in ngspice.collect(CORNER, VDD, nets, THRESHOLD, log)["nets"]
    log = edited_log(proofs, tmp_path, "stop_time__ladder", ngspice.STOP_MULTIPLE * far * (1 - 1e-9))
    with pytest.raises(NgspiceError, match="stop time") as error:
        ngspice.collect(CORNER, VDD, nets, THRESHOLD, log)
    assert (error.value.net, error.value.sink) == ("ladder", "s2_GATE")


def test_collect_refuses_step_count_just_past_limit(proofs, nets, tmp_path):
    log = edited_log(proofs, tmp_path, "step_count__single", ngspice.MAX_STEPS)
    assert "single" in ngspice.collect(CORNER, VDD, nets, THRESHOLD, log)["nets"]
    log = edited_log(proofs, tmp_path, "step_count__single", ngspice.MAX_STEPS + 1)
    with pytest.raises(NgspiceError, match="over the limit") as error:
        ngspice.collect(CORNER, VDD, nets, THRESHOLD, log)
    assert error.value.net == "single"


@pytest.mark.parametrize(
    "name, value, quantity",
    [("first_moment__single__s1_clk", 0.0, "first_moment"), ("total_capacitance__single", -1e-14, "total_capacitance")],
)
def test_collect_refuses_figure_that_is_not_positive(proofs, nets, tmp_path, name, value, quantity):
    log = edited_log(proofs, tmp_path, name, value)
    with pytest.raises(NgspiceError, match="not positive") as error:
        ngspice.collect(CORNER, VDD, nets, THRESHOLD, log)
    assert (error.value.net, error.value.quantity) == ("single", quantity)


def test_net_needing_too_many_steps_is_not_run(tmp_path):
    nets = [("spread", write(tmp_path, "spread", SPREAD), ["drv_GCLK", "s1_CLK", "s2_CLK"])]
    with pytest.raises(NgspiceError, match="over the limit") as error:
        ngspice.prove(CORNER, VDD, nets, THRESHOLD, tmp_path / "run")
    assert error.value.net == "spread"
    assert "Transient" not in open(error.value.log).read()


# failures

def test_measure_that_never_crosses_is_an_error(nets, tmp_path):
    divider = ("divider", write(tmp_path, "divider", DIVIDER), ["drv_GCLK", "s1_CLK"])
    with pytest.raises(NgspiceError) as error:
        ngspice.prove(CORNER, VDD, [nets[1], divider], THRESHOLD, tmp_path / "run")
    assert (error.value.net, error.value.sink, error.value.quantity) == ("divider", "s1_CLK", "t50")
    assert str(tmp_path / "run" / "ngspice.log") in str(error.value)
    assert CORNER in str(error.value)


def test_garbled_net_file_is_an_error(nets, tmp_path):
    garbled = ("single", write(tmp_path, "garbled", GARBLED), ["drv_GCLK", "s1_CLK"])
    with pytest.raises(NgspiceError, match="ngspice exited 1") as error:
        ngspice.prove(CORNER, VDD, [nets[1], garbled], THRESHOLD, tmp_path / "run")
    assert (error.value.net, error.value.sink) == ("single", "s1_CLK")
    assert error.value.log == str(tmp_path / "run" / "ngspice.log")


def test_log_cut_short_is_an_error(proofs, nets, tmp_path):
    lines = open(proofs["log"]).read().splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith("t50__reversed__s2_gate = "))
    log = tmp_path / "ngspice.log"
    log.write_text("\n".join(lines[:last]) + "\n")
    with pytest.raises(NgspiceError, match="no line") as error:
        ngspice.collect(CORNER, VDD, nets, THRESHOLD, log)
    assert (error.value.net, error.value.sink, error.value.quantity) == ("reversed", "s2_GATE", "t50")


def test_log_removed_is_an_error(proofs, nets, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(Path(proofs["log"]).parent, folder)
    (folder / "ngspice.log").unlink()
    with pytest.raises(NgspiceError, match="no ngspice log") as error:
        ngspice.collect(CORNER, VDD, nets, THRESHOLD, folder / "ngspice.log")
    assert (error.value.net, error.value.sink) == ("single", "s1_CLK")


# parser

FIGURES = [Figure("neta", "s1_CLK", "first_moment"), Figure("neta", None, "total_capacitance")]
GOOD = "first_moment__neta__s1_clk = 1.000000000000e-11\ntotal_capacitance__neta = 1.000000000000e-14\n"


def parse(tmp_path, text):
    log = tmp_path / "ngspice.log"
    log.write_text(text)
    return ngspice.read_figures(log, FIGURES, CORNER)


def test_parser_reads_each_line(tmp_path):
    values = parse(tmp_path, "meas noise = 3 lines\n" + GOOD)
    assert values == {FIGURES[0]: 1e-11, FIGURES[1]: 1e-14}


def test_parser_refuses_duplicated_line(tmp_path):
    with pytest.raises(NgspiceError, match="printed 2 times") as error:
        parse(tmp_path, GOOD + "first_moment__neta__s1_clk = 1.000000000000e-11\n")
    assert (error.value.net, error.value.sink) == ("neta", "s1_CLK")


def test_parser_refuses_missing_line(tmp_path):
    with pytest.raises(NgspiceError, match="no line") as error:
        parse(tmp_path, GOOD.splitlines()[1] + "\n")
    assert (error.value.net, error.value.sink, error.value.quantity) == ("neta", "s1_CLK", "first_moment")
    assert str(tmp_path / "ngspice.log") in str(error.value)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1.0e-12x", "1.0e+400"])
def test_parser_refuses_non_finite_value(tmp_path, value):
    with pytest.raises(NgspiceError, match="not a finite number"):
        parse(tmp_path, GOOD.replace("1.000000000000e-14", value))


def test_parser_refuses_unexpected_figure(tmp_path):
    with pytest.raises(NgspiceError, match="unexpected"):
        parse(tmp_path, GOOD + "t50__neta__s9_clk = 1.0e-12\n")


# elmore bound bench

def test_elmore_bench_prints_one_ratio_per_sink(tmp_path, proofs):
    write(tmp_path, "ladder", LADDER.format(name="ladder", first="s1_CLK", second="s2_GATE"))
    write(tmp_path, "loopnet", LOOP)
    bench = ngspice.write_elmore_bench(
        tmp_path / "elmore.sp", [("ladder", LADDER_PORTS, False), ("loopnet", ["drv_GCLK", "s1_CLK", "s2_CLK"], True)]
    )
    text = bench.read_text()
    assert not text.startswith(".") and text.splitlines()[0].strip()
    assert not re.search(r"(?im)^\s*\.(include|inc|lib|temp|model|subckt)\b", text)
    assert "let crossing__ladder = 0.5*vecmax(v(ladder__drv_GCLK))" in text.splitlines()

    (tmp_path / "wrapper.sp").write_text(
        "* elmore bench wrapper\n.param vdd=1.8\n.include ladder.spice\n.include loopnet.spice\n.include elmore.sp\n.end\n"
    )
    run = subprocess.run(["ngspice", "-b", "wrapper.sp"], cwd=tmp_path, capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"(?i)\b(error|warning|failed)\b", output), output
    tree = [float(value) for value in re.findall(r"^t50_over_elmore = (\S+)$", output, re.M)]
    loop = [float(value) for value in re.findall(r"^loop_t50_over_elmore = (\S+)$", output, re.M)]
    assert len(tree) == 2 and len(loop) == 2
    assert all(0 < ratio <= 1 for ratio in tree + loop)

    # the same ratios as the proofs deck at a threshold of one half
    ladder = proofs["nets"]["ladder"]["sinks"]
    expected = [ladder[sink]["t50"] / ladder[sink]["first_moment"] for sink in ["s1_CLK", "s2_GATE"]]
    assert tree == pytest.approx(expected, rel=1e-6)


# blame of a run that fails

def stand_in(tmp_path, monkeypatch, log_text, status):
    """A folder for a run, with a stand-in ngspice first on PATH that prints log_text and exits with status."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tmp_path / "log.txt").write_text(log_text)
    binary = tools / "ngspice"
    binary.write_text(f"#!/bin/sh\ncat '{tmp_path / 'log.txt'}'\nexit {status}\n")
    binary.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def fake_run(tmp_path, monkeypatch, figures, log_text, status):
    """The error of run_ngspice against a stand-in binary that prints log_text and exits with status."""
    folder = stand_in(tmp_path, monkeypatch, log_text, status)
    with pytest.raises(NgspiceError) as error:
        ngspice.run_ngspice(folder / "proofs.sp", CORNER, figures)
    return error.value


# the one runner of every ngspice session

@pytest.mark.parametrize("line, found", [("** ngspice-44\n", "['44']"), ("", "[]"),
                                         ("** ngspice-45\n** ngspice-44\n", "['44', '45']")])
@pytest.mark.parametrize("figures", [[Figure("single", "s1_CLK", "t50")], []])
def test_a_log_of_another_or_no_ngspice_version_fails(tmp_path, monkeypatch, line, found, figures):
    folder = stand_in(tmp_path, monkeypatch, f"{line}t50__single__s1_clk = 1.0e-12\n", 0)
    with pytest.raises(NgspiceError, match=re.escape(f"ngspice version {found}, wanted 45")) as error:
        ngspice.run_ngspice(folder / "proofs.sp", CORNER, figures)
    assert (error.value.net, error.value.quantity) == (("single", "version") if figures else (None, None))


def test_a_clean_run_writes_its_settings_and_returns_its_log(tmp_path, monkeypatch):
    folder = stand_in(tmp_path, monkeypatch, "** ngspice-45\nt50__single__s1_clk = 1.0e-12\n", 0)
    (folder / ".spiceinit").write_text("set num_threads=8\n")
    log = ngspice.run_ngspice(folder / "proofs.sp", CORNER, settings=ngspice.KIT_SETTINGS, line_buffered=True)
    assert log == folder / ngspice.LOG_NAME and "t50__single__s1_clk = 1.0e-12" in log.read_text()
    assert (folder / ".spiceinit").read_text().splitlines() == list(ngspice.KIT_SETTINGS)
    assert ngspice.KIT_SETTINGS[0] == "set num_threads=1"


def test_a_problem_line_fails_a_run_with_no_figures_in_one_line(tmp_path, monkeypatch):
    folder = stand_in(tmp_path, monkeypatch, "** ngspice-45\nError: no such vector\n", 0)
    with pytest.raises(NgspiceError) as error:
        ngspice.run_ngspice(folder / "playback.sp", CORNER, settings=ngspice.KIT_SETTINGS, line_buffered=True)
    assert str(error.value) == (f"corner {CORNER}: ngspice exited 0: Error: no such vector "
                                f"(log {folder / ngspice.LOG_NAME})")


def test_a_run_of_no_corner_fails_naming_only_its_reason(tmp_path, monkeypatch):
    folder = stand_in(tmp_path, monkeypatch, "Error: no such vector\n", 1)
    with pytest.raises(NgspiceError) as error:
        ngspice.run_ngspice(folder / "ladder.sp", None)
    assert str(error.value) == f"ngspice exited 1: Error: no such vector (log {folder / ngspice.LOG_NAME})"


@pytest.mark.parametrize("missing", ["ngspice", "stdbuf"])
def test_a_missing_binary_fails_before_anything_runs(tmp_path, monkeypatch, missing):
    folder = stand_in(tmp_path, monkeypatch, "** ngspice-45\n", 0)
    which = ngspice.shutil.which
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: None if name == missing else which(name))
    with pytest.raises(NgspiceError, match=f"corner {CORNER}: {missing} is not on PATH"):
        ngspice.run_ngspice(folder / "playback.sp", CORNER, line_buffered=True)
    assert not (folder / ngspice.LOG_NAME).exists() and not (folder / ".spiceinit").exists()


@pytest.mark.parametrize("problem, status", [
    ("Error: vector ladder__s2_gate is not available", 0),
    ("Error: measure failed", 1),
    ("", 1),
])
def test_a_run_that_leaves_one_figure_unprinted_blames_that_figure(tmp_path, monkeypatch, problem, status):
    figures = ngspice.proof_figures([("single", ["drv_GCLK", "s1_CLK"]), ("ladder", LADDER_PORTS)])
    missing = Figure("ladder", "s2_GATE", "t50")
    assert figures.index(missing) > figures.index(Figure("ladder", "s1_CLK", "first_moment"))
    printed = "".join(f"{figure.name} = 1.0e-12\n" for figure in figures if figure != missing)
    error = fake_run(tmp_path, monkeypatch, figures, f"** ngspice-45\n{printed}{problem}\n", status)
    assert (error.corner, error.net, error.sink, error.quantity) == (CORNER, "ladder", "s2_GATE", "t50")
    assert f"ngspice exited {status}" in str(error)
