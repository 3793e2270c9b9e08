import subprocess

import pytest

from nodred import cases, flow, report

BARS = flow.limits()
SMALL = cases.ROOT / "tests" / "cases" / "extract" / "cases.toml"


def entry(loop=False, ratio=0.7):
    return {"sinks": {"s1_CLK": {"elmore": 1e-12, "t50_ngspice": ratio * 1e-12, "t50_over_elmore": ratio,
                                 "first_moment_error_pct": 1e-9, "step_t50_error_pct": 2e-3}},
            "terminations": {"s1_CLK": 1.8e-15}, "total_capacitance": 1e-14, "total_capacitance_ngspice": 1e-14,
            "total_capacitance_error_pct": 0.0, "pi": {"near": 1e-15, "resistance": 10.0, "far": 9e-15},
            "poles": 3, "slowest_pole": -1e12, "worst_sink": "s1_CLK", "rise_time": 1e-15, "loop": loop,
            "misses": []}


def reduced_entry(order=5, error=0.02, passive=True, misses=()):
    return {"order": order, "points": [0.0], "blocks": [2], "deflations": [], "passive": passive,
            "passivity": {"hermitian_smallest": 1e-10, "failures": [] if passive else ["symmetry: G or E is 0.2 from symmetric"]},
            "step_error_pct": {"s1_CLK": error}, "worst_sink": "s1_CLK", "misses": list(misses),
            "near_step_error_pct": {"s1_CLK": 0.5}, "near_worst_sink": "s1_CLK"}


def results(nets, reduction=None):
    if reduction is None:
        reduction = {name: {"chosen": reduced_entry(), "stress": reduced_entry(order=13)} for name in nets}
    return {"corners": {"tt_025C_1v80": nets}, "ngspice": "45", "limits": BARS,
            "reduction": {"tt_025C_1v80": reduction},
            "validation": {"tt_025C_1v80": {name: {"rise_time": 3e-12} for name in reduction}}}


def git(folder, *words):
    subprocess.run(["git", "-C", str(folder), *words], check=True, capture_output=True,
                   env={"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
                        "GIT_COMMITTER_EMAIL": "t@t", "HOME": str(folder), "PATH": "/usr/bin:/bin"})


# the run that made the figures

def test_a_run_on_named_nets_names_them_and_its_command():
    made = results({"dlclkp2_fan2_20um": entry(), "dlclkp2_fan4_60um": entry()})
    command = report.command(["run", "dlclkp2_fan2_20um", "dlclkp2_fan4_60um", "--jobs", "2"], {})
    assert command == "`nodred run dlclkp2_fan2_20um dlclkp2_fan4_60um --jobs 2`"
    text = report.text(made, command, "abc1234", "2026-12-19")
    assert "made by `nodred run dlclkp2_fan2_20um dlclkp2_fan4_60um --jobs 2` at commit abc1234 on 2026-12-19" in text
    assert "Simulated: dlclkp2_fan2_20um, dlclkp2_fan4_60um at tt_025C_1v80." in text
    assert "`make`" not in text
    left = [case.name for case in cases.nets() if case.name not in ("dlclkp2_fan2_20um", "dlclkp2_fan4_60um")]
    assert "Not simulated: " + ", ".join(left) + "." in text


@pytest.mark.parametrize("caller, said", [("make", "`nodred run --jobs 2`, called by `make`,"),
                                          ("make full", "`nodred run --jobs 2`, called by `make full`,"),
                                          ("", "`nodred run --jobs 2`")])
def test_the_make_target_that_called_the_run_is_named(caller, said):
    assert report.command(["run", "--jobs", "2"], {"NODRED_CALLER": caller}) == said


def test_a_tree_with_changes_is_marked(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("one\n")
    git(tmp_path, "add", "a.txt")
    git(tmp_path, "commit", "-q", "-m", "one")
    clean = report.commit(tmp_path)
    assert clean and " " not in clean
    (tmp_path / "a.txt").write_text("two\n")
    assert report.commit(tmp_path) == f"{clean} with uncommitted changes"
    git(tmp_path, "checkout", "-q", "a.txt")
    (tmp_path / "new.spice").write_text("* new\n")
    assert report.commit(tmp_path) == f"{clean} with uncommitted changes"


def test_a_folder_outside_git_is_said_so(tmp_path):
    assert report.commit(tmp_path) == "none (not a git tree)"


# segments

def test_a_table_without_segments_writes_no_segment_sentence(tmp_path):
    table = tmp_path / "cases.toml"
    text = SMALL.read_text()
    table.write_text(text[:text.index("[[segment]]")])
    assert cases.segments(table) == []
    written = report.text(results({"two_sinks": entry()}), "`nodred run`", "abc1234", "2026-12-19", table)
    assert "segment" not in written.lower()
    assert "Not simulated: none of the case table." in written


def test_the_segments_are_named_when_they_exist_and_were_not_run():
    written = report.text(results({"dlclkp2_fan4_60um": entry()}), "`nodred run`", "abc1234", "2026-12-19")
    names = ", ".join(case.name for case in cases.segments())
    assert f"The segments {names} check the extracted resistance" in written


def test_a_segment_that_was_run_is_not_called_unsimulated():
    written = report.text(results({"seg_met1_100um": entry()}), "`nodred run seg_met1_100um`", "abc1234",
                          "2026-12-19")
    assert "Simulated: seg_met1_100um at tt_025C_1v80." in written
    sentence = next(line for line in written.splitlines() if line.startswith("The segments"))
    assert "seg_met1_100um" not in sentence


# loops

@pytest.mark.parametrize("order", [1, -1])
def test_the_loop_ratio_stands_apart_from_the_trees(order):
    nets = [("tree_net", entry(ratio=0.75)), ("loop_net", entry(loop=True, ratio=1.2))][::order]
    written = report.text(results(dict(nets)), "`nodred run`", "abc1234", "2026-12-19")
    row = next(line for line in written.splitlines() if line.startswith("| tt_025C_1v80"))
    assert row.endswith("| 0.7500 (tree_net s1_CLK) | 1.2000 (loop_net s1_CLK) |")


def test_a_run_without_a_loop_says_so():
    written = report.text(results({"tree_net": entry()}), "`nodred run`", "abc1234", "2026-12-19")
    row = next(line for line in written.splitlines() if line.startswith("| tt_025C_1v80"))
    assert row.endswith("| no loop |")


# where the report goes

@pytest.mark.parametrize("argv, where", [(["run", "--all"], "reports"),
                                         (["run", "dlclkp2_fan2_20um"], "build/reports"),
                                         (["run"], "build/reports")])
def test_only_the_run_of_every_net_rewrites_the_committed_reports(monkeypatch, tmp_path, capsys, argv, where):
    from nodred import cli

    chosen = []
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(report, "REPORT", tmp_path / "reports" / "release1.md")
    monkeypatch.setattr(report, "REPORT2", tmp_path / "reports" / "release2.md")
    monkeypatch.setattr(report, "commit", lambda: "abc1234")
    monkeypatch.setattr(flow, "run", lambda nets, jobs: chosen.extend(nets) or results({"dlclkp2_fan2_20um": entry()}))
    assert cli.main(argv) == 0
    written = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*.md"))
    assert written == [f"{where}/release1.md", f"{where}/release2.md"]
    for name in written:
        assert "at commit abc1234 on" in (tmp_path / name).read_text()
    printed = capsys.readouterr().out
    for name in written:
        assert f"report: {name}" in printed
        assert f"`nodred {' '.join(argv)}`" in (tmp_path / name).read_text()
    if "--all" in argv:
        assert [case.name for case in chosen] == [case.name for case in cases.nets()]


# release 2

def test_release2_names_training_and_validation_points_and_lists_misses():
    reduction = {"net_a": {"chosen": reduced_entry(error=1.3, misses=["linear step error 1.3% at s1_CLK (bound 1%)"]),
                           "stress": reduced_entry(order=13, passive=False)}}
    made = results({"net_a": entry()}, reduction)
    training = {"ramps": (0.0, 5e-12, 50e-12), "loads": (0.0, 2e-14), "target": 0.1, "validation_load": 1e-14}
    written = report.release2_text(made, "`nodred run net_a`", "abc1234", "2026-12-19", training)
    assert "driver ramps of 0 ps, 5 ps, 50 ps (0 to 100%)" in written
    assert "extra capacitance of 0 fF, 20 fF" in written
    assert "Validation point, which the choice never saw" in written
    assert "with an extra\n10 fF at every sink" in written
    assert "| net_a | chosen | 5 | 0/s x2 | 0 | 3 | 1.3 (s1_CLK) | 0.5 (s1_CLK) | passive (1e-10) |" in written
    assert ("| net_a | stress | 13 | 0/s x2 | 0 | 3 | 0.02 (s1_CLK) | 0.5 (s1_CLK) "
            "| fails: symmetry: G or E is 0.2 from symmetric |") in written
    assert "Missed, listed in signoff/pending: net_a q5: linear step error 1.3% at s1_CLK (bound 1%)." in written


def test_both_reports_name_the_tree_as_it_was_before_either_was_written(monkeypatch, tmp_path):
    from nodred import cli

    states = iter(["abc1234", "abc1234 with uncommitted changes", "abc1234 with uncommitted changes"])
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(report, "REPORT", tmp_path / "reports" / "release1.md")
    monkeypatch.setattr(report, "REPORT2", tmp_path / "reports" / "release2.md")
    monkeypatch.setattr(report, "commit", lambda: next(states))
    monkeypatch.setattr(flow, "run", lambda nets, jobs: results({"dlclkp2_fan2_20um": entry()}))
    assert cli.main(["run", "--all"]) == 0
    for name in ("release1.md", "release2.md"):
        assert "at commit abc1234 on" in (tmp_path / "reports" / name).read_text()
