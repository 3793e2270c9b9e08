import importlib.util
import itertools
from pathlib import Path

import networkx as nx
import pytest

from nodred import descriptor, moments, netlist

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "scaling.py"
_spec = importlib.util.spec_from_file_location("scaling", SCRIPT)
scaling = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(scaling)

RUSAGE = """\
** ngspice-45
Using KLU as Direct Linear Solver
No. of Data Rows : 1011
Total elapsed time (seconds) = 0.041
Total analysis time (seconds) = 0.0377757
Transient analysis time = 0.0372009
Transient timepoints = 1011
Accepted timepoints = 1011
Rejected timepoints = 0
"""


def resistor_graph(net):
    graph = nx.Graph()
    graph.add_nodes_from(node for node, _ in net["capacitors"])
    graph.add_edges_from((first, second) for first, second, _ in net["resistors"])
    return graph


def write_log(tmp_path, text):
    path = tmp_path / "ngspice.log"
    path.write_text(text)
    return path


# builders

@pytest.mark.parametrize("count", [100, 1000])
def test_tree_is_connected_without_loop(count):
    net = scaling.tree(count)
    graph = resistor_graph(net)

    assert graph.number_of_nodes() == count
    assert len(net["resistors"]) == count - 1
    assert nx.is_tree(graph)
    assert net["ports"][0] == "drv"
    assert len(net["ports"]) == 1 + scaling.SINKS
    assert all(graph.degree(sink) == 1 for sink in net["ports"][1:])


@pytest.mark.parametrize("count", [5, 100, 1000])
def test_ladder_is_one_chain(count):
    net = scaling.ladder(count)
    graph = resistor_graph(net)

    assert graph.number_of_nodes() == count
    assert nx.is_tree(graph)
    assert max(degree for _, degree in graph.degree()) <= 2
    chain = nx.shortest_path(graph, "drv", net["ports"][-1])
    assert len(chain) == count
    taps = [chain.index(sink) for sink in net["ports"][1:]]
    assert taps == sorted(taps) and taps[-1] == count - 1


def test_builders_at_their_sink_limits():
    assert len(scaling.ladder(5, sinks=4)["ports"]) == 5
    with pytest.raises(ValueError, match="ladder of 4 nodes has 3 taps, fewer than 4 sinks"):
        scaling.ladder(4, sinks=4)
    assert len(scaling.tree(2, sinks=1)["ports"]) == 2
    with pytest.raises(ValueError, match="tree of 2 nodes has 1 leaves, fewer than 2 sinks"):
        scaling.tree(2, sinks=2)


def test_builders_repeat_with_the_seed():
    assert scaling.tree(300) == scaling.tree(300)
    assert scaling.tree(300, seed=1) != scaling.tree(300, seed=2)


def test_values_are_within_their_ranges():
    for net in (scaling.tree(1000), scaling.ladder(1000)):
        assert all(scaling.RESISTANCE[0] <= value <= scaling.RESISTANCE[1]
                   for _, _, value in net["resistors"])
        assert all(scaling.CAPACITANCE[0] <= value <= scaling.CAPACITANCE[1]
                   for _, value in net["capacitors"])


# net file

@pytest.mark.parametrize("build", [scaling.tree, scaling.ladder])
def test_written_net_loads_and_passes_the_check(tmp_path, build):
    net = build(200)
    path = scaling.write_net(tmp_path / "net.spice", "net_200", net, "test net")
    subckt = netlist.read(path)["net_200"]
    netlist.check(subckt, net["ports"][0], net["ports"][1:])

    assert subckt.ports == net["ports"]
    assert [(*r.nodes, r.value) for r in subckt.resistors] == net["resistors"]
    assert [(c.nodes[0], c.value) for c in subckt.capacitors] == net["capacitors"]
    assert all(c.nodes[1] == netlist.GROUND for c in subckt.capacitors)


def test_ladder_elmore_is_the_hand_formula(tmp_path):
    count = 12
    net = scaling.ladder(count, sinks=3)
    path = scaling.write_net(tmp_path / "ladder.spice", "ladder_12", net, "test ladder")
    driver, *sinks = net["ports"]
    subckt = netlist.read(path)["ladder_12"]
    result = moments.moments(descriptor.stamp(subckt, driver, sinks, dict.fromkeys(sinks, 0.0)), 1)

    # segment k joins node k-1 to node k and carries every capacitance from node k on
    chain = [node for node, _ in net["capacitors"]]
    capacitance = [value for _, value in net["capacitors"]]
    for sink in sinks:
        tap = chain.index(sink)
        hand = sum(resistance * sum(capacitance[k:])
                   for k, (_, _, resistance) in enumerate(net["resistors"][:tap], start=1))
        assert result.elmore[sink] == pytest.approx(hand, rel=1e-12), sink


# timing and limits

def fake_clock(durations):
    ticks = []
    for start, duration in zip(itertools.count(0.0, 10.0), durations):
        ticks += [start, start + duration]
    return iter(ticks).__next__


@pytest.mark.parametrize("durations", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_least_time_keeps_the_least(durations):
    calls = iter(range(3))
    least, result = scaling.least_time(lambda: next(calls), 3, clock=fake_clock(durations))
    assert least == 1.0
    assert result == 2


def test_least_time_needs_a_repeat():
    with pytest.raises(ValueError, match="repeat count 0"):
        scaling.least_time(lambda: None, 0)


def test_poles_stop_past_the_state_limit():
    assert scaling.poles_affordable(scaling.POLE_STATE_LIMIT)
    assert not scaling.poles_affordable(scaling.POLE_STATE_LIMIT + 1)


# ngspice log

def test_log_gives_analysis_time_and_timepoints(tmp_path):
    figures = scaling.read_log(write_log(tmp_path, RUSAGE), steps=1000)
    assert figures == {"analysis": 0.0372009, "timepoints": 1011, "version": "45"}


def test_missing_log_fails(tmp_path):
    with pytest.raises(scaling.ScalingError, match="no ngspice log"):
        scaling.read_log(tmp_path / "ngspice.log")


@pytest.mark.parametrize("old, new, message", [
    ("Transient analysis time = 0.0372009", "Transient analysis time = 0.03x", "is not a finite number"),
    ("Transient analysis time = 0.0372009", "Transient analysis time = nan", "is not a finite number"),
    ("Transient analysis time = 0.0372009", "Transient analysis time = -1", "is not a finite number"),
    ("Transient analysis time = 0.0372009\n", "", "printed 0 times"),
    ("Accepted timepoints = 1011\n", "", "printed 0 times"),
    ("Accepted timepoints = 1011", "Accepted timepoints = 1011\nAccepted timepoints = 1011", "printed 2 times"),
    ("Using KLU", "Error: singular matrix\nUsing KLU", "Error: singular matrix"),
    ("Using KLU", "Warning: timestep too small\nUsing KLU", "timestep too small"),
    ("** ngspice-45", "** ngspice-44", "version"),
    ("** ngspice-45\n", "", "version"),
])
def test_garbled_log_fails(tmp_path, old, new, message):
    assert old in RUSAGE
    with pytest.raises(scaling.ScalingError, match=message):
        scaling.read_log(write_log(tmp_path, RUSAGE.replace(old, new)), steps=1000)


def test_timepoints_under_the_step_count_fail(tmp_path):
    log = write_log(tmp_path, RUSAGE)
    assert scaling.read_log(log, steps=1011)["timepoints"] == 1011
    with pytest.raises(scaling.ScalingError, match="1011 accepted timepoints, under the 1012 steps"):
        scaling.read_log(log, steps=1012)


def test_empty_log_fails(tmp_path):
    with pytest.raises(scaling.ScalingError, match="printed 0 times"):
        scaling.read_log(write_log(tmp_path, ""))


def test_transient_of_a_small_ladder(tmp_path):
    net = scaling.ladder(100)
    scaling.write_net(tmp_path / "ladder_100.spice", "ladder_100", net, "test ladder")
    deck = scaling.write_deck(tmp_path, "ladder_100", net["ports"], elmore=1e-9)
    _, log = scaling.transient(deck)
    figures = scaling.read_log(log)

    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"
    assert figures["timepoints"] >= scaling.TRANSIENT_STEPS
    assert figures["version"] == "45"
