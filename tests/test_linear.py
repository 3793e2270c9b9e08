import itertools
import math

import networkx as nx
import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from nodred.descriptor import PIVOT_RTOL, SingularNetError, factorise, graph, stamp
from nodred.moments import moments, worst_sink
from nodred.netlist import GROUND, NetlistError, read
from nodred.modes import modes, response, t50
from nodred.pimodel import PiModelError, pi_model


def write_net(tmp_path, name, ports, elements):
    text = f"* {name}\n.subckt {name} {' '.join(ports)}\n" + "\n".join(elements) + f"\n.ends {name}\n"
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return read(path)[name]


def descriptor_of(subckt, terminations=None):
    driver, *sinks = subckt.ports
    return stamp(subckt, driver, sinks, terminations or {sink: 0.0 for sink in sinks})


def ladder(tmp_path, resistances, capacitances, sinks, near=0.0, name="ladder"):
    elements = [f"R{k} n{k - 1} n{k} {value!r}" for k, value in enumerate(resistances, start=1)]
    elements += [f"C{k} n{k} 0 {value!r}" for k, value in enumerate(capacitances, start=1)]
    if near:
        elements.append(f"C0 n0 0 {near!r}")
    return write_net(tmp_path, name, ["n0", *sinks], elements)


def one_resistor(tmp_path, near, far, resistance, name="wire"):
    return write_net(tmp_path, name, ["drv", "snk"],
                     [f"R1 drv snk {resistance!r}", f"C1 drv 0 {near!r}", f"C2 snk 0 {far!r}"])


def dense_reference(subckt, driver, terminations, count):
    nodes = sorted({node for element in subckt.resistors + subckt.capacitors
                    for node in element.nodes} - {GROUND})
    index = {node: k for k, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    capacitance = np.zeros_like(conductance)
    for matrix, elements, value in ((conductance, subckt.resistors, lambda e: 1 / e.value),
                                    (capacitance, subckt.capacitors, lambda e: e.value)):
        for element in elements:
            ends = [index[node] for node in element.nodes if node != GROUND]
            for first in ends:
                matrix[first, first] += value(element)
            if len(ends) == 2:
                matrix[ends[0], ends[1]] -= value(element)
                matrix[ends[1], ends[0]] -= value(element)
    for sink, value in terminations.items():
        capacitance[index[sink], index[sink]] += value

    d = index[driver]
    x = [k for k in range(len(nodes)) if k != d]
    states = [np.linalg.solve(conductance[np.ix_(x, x)], -conductance[x, d])]
    for _ in range(count - 1):
        states.append(np.linalg.solve(conductance[np.ix_(x, x)], -capacitance[np.ix_(x, x)] @ states[-1]))
    admittance = [conductance[d, x] @ states[k] + (capacitance[d, d] if k == 1 else 0.0) for k in (1, 2, 3)]
    rows = {node: x.index(index[node]) for node in terminations}
    return {sink: np.array([m[row] for m in states]) for sink, row in rows.items()}, admittance


# elmore delays

def test_elmore_of_uniform_ladder(tmp_path):
    sections, resistance, capacitance = 10, 50.0, 2e-15
    inner = 4
    subckt = ladder(tmp_path, [resistance] * sections, [capacitance] * sections,
                    sinks=[f"n{inner}", f"n{sections}"])
    result = moments(descriptor_of(subckt), order=2)

    far = resistance * capacitance * sections * (sections + 1) / 2
    near = resistance * capacitance * inner * (2 * sections - inner + 1) / 2
    assert result.elmore[f"n{sections}"] == pytest.approx(far, rel=1e-12, abs=0)
    assert result.elmore[f"n{inner}"] == pytest.approx(near, rel=1e-12, abs=0)
    for sink in (f"n{inner}", f"n{sections}"):
        assert result.transfer[sink][0] == pytest.approx(1.0, rel=1e-12, abs=0)
        assert result.elmore[sink] > 0


# admittance moments and pi model

def test_y1_is_total_capacitance(tmp_path):
    subckt = write_net(tmp_path, "tree", ["drv", "sa", "sb", "sc"], [
        "R1 drv n1 20", "R2 n1 sa 35", "R3 n1 n2 15", "R4 n2 sb 40", "R5 n2 sc 25",
        "C1 drv 0 0.3f", "C2 n1 0 0.85f", "C3 n2 0 1.2f", "C4 sa 0 0.4f", "C5 sb 0 2.0f",
    ])
    terminations = {"sa": 1.33e-15, "sb": 1.82e-15, "sc": 0.0}
    y1, _, _ = moments(descriptor_of(subckt, terminations), order=1).admittance
    # 0.3 + 0.85 + 1.2 + 0.4 + 2.0 fF of wire and 1.33 + 1.82 fF of pins
    assert y1 == pytest.approx(7.9e-15, rel=1e-12, abs=0)


def test_y2_and_y3_of_one_resistor(tmp_path):
    near, far, resistance, pin = 3e-15, 7e-15, 250.0, 1.5e-15
    subckt = one_resistor(tmp_path, near, far, resistance)
    result = moments(descriptor_of(subckt, {"snk": pin}), order=1)
    y1, y2, y3 = result.admittance
    load = far + pin
    assert y1 == pytest.approx(near + load, rel=1e-12, abs=0)
    assert y2 == pytest.approx(-resistance * load ** 2, rel=1e-12, abs=0)
    assert y3 == pytest.approx(resistance ** 2 * load ** 3, rel=1e-12, abs=0)
    assert result.terminations == {"snk": pin}


@pytest.mark.parametrize("near, far", [(3e-15, 7e-15), (7e-15, 3e-15)])
def test_pi_model_of_one_resistor(tmp_path, near, far):
    resistance = 250.0
    subckt = one_resistor(tmp_path, near, far, resistance)
    pi = pi_model(*moments(descriptor_of(subckt), order=1).admittance, subckt.name)
    assert pi.near == pytest.approx(near, rel=1e-12, abs=0)
    assert pi.far == pytest.approx(far, rel=1e-12, abs=0)
    assert pi.resistance == pytest.approx(resistance, rel=1e-12, abs=0)
    assert pi.spef_order() == (pi.near, pi.resistance, pi.far)


def test_pi_model_of_uniform_line(tmp_path):
    # N pi sections of a line of R and C, with C/2N at both ends of each R/N, have
    # y2 = -RC^2/3 (1 - u) and y3 = 2R^2C^3/15 (1 - u^2) with u = 1/(4N^2). near, R and far
    # are then the line's C/6, 12R/25 and 5C/6 times (1 + 11u)/(1 + u), (1 + u)^2/(1 - u)
    # and (1 - u)/(1 + u), within 10u, 4u and 2u.
    sections, resistance, capacitance = 100, 1000.0, 100e-15
    u = 1.0 / (4 * sections ** 2)
    caps = [capacitance / sections] * (sections - 1) + [capacitance / (2 * sections)]
    subckt = ladder(tmp_path, [resistance / sections] * sections, caps, sinks=[f"n{sections}"],
                    near=capacitance / (2 * sections))
    y1, y2, y3 = moments(descriptor_of(subckt), order=1).admittance
    assert y2 == pytest.approx(-resistance * capacitance ** 2 / 3 * (1 - u), rel=1e-10, abs=0)
    assert y3 == pytest.approx(2 * resistance ** 2 * capacitance ** 3 / 15 * (1 - u * u), rel=1e-10, abs=0)

    pi = pi_model(y1, y2, y3, subckt.name)
    assert pi.near == pytest.approx(capacitance / 6, rel=10 * u, abs=0)
    assert pi.resistance == pytest.approx(12 * resistance / 25, rel=4 * u, abs=0)
    assert pi.far == pytest.approx(5 * capacitance / 6, rel=2 * u, abs=0)
    assert pi.near == pytest.approx(capacitance / 6 * (1 + 11 * u) / (1 + u), rel=1e-9, abs=0)
    assert pi.resistance == pytest.approx(12 * resistance / 25 * (1 + u) ** 2 / (1 - u), rel=1e-9, abs=0)
    assert pi.far == pytest.approx(5 * capacitance / 6 * (1 - u) / (1 + u), rel=1e-9, abs=0)


@pytest.mark.parametrize("moments_in, fragment", [
    ((1.0, 0.0, 4.0), "y2 = 0 is not negative"),
    ((1.0, -2.0, 0.0), "y3 = 0 is not positive"),
    ((1.0 - 1e-12, -2.0, 4.0), "near capacitance"),
    ((1.0, float("nan"), 4.0), "not finite"),
])
def test_pi_model_refuses_moments_of_no_rc_line(moments_in, fragment):
    with pytest.raises(PiModelError, match=fragment) as caught:
        pi_model(*moments_in, "nokit_net")
    assert "nokit_net" in str(caught.value)


@pytest.mark.parametrize("moments_in", [(1.0, -1e-6, 4.0), (1.0, -1e-6, 2e-12), (1.0, -2.0, 4.0)])
def test_pi_model_takes_moments_just_inside(moments_in):
    pi = pi_model(*moments_in, "nokit_net")
    assert pi.near >= 0 and pi.far > 0 and pi.resistance > 0


def test_pi_model_refuses_overflow():
    with pytest.raises(PiModelError, match="not finite"):
        pi_model(1.0, -1e-300, 4.0, "nokit_net")


# worst sink

def branches(tmp_path, ports, name):
    return write_net(tmp_path, name, ports, [
        "R1 drv n1 20", "R2 n1 sa 100", "R3 n1 sb 300", "R4 n1 sc 50",
        "C1 n1 0 1f", "C2 sa 0 2f", "C3 sb 0 2f", "C4 sc 0 2f",
    ])


def test_worst_sink_is_named_in_both_port_orders(tmp_path):
    forward = branches(tmp_path, ["drv", "sa", "sb", "sc"], "forward")
    backward = branches(tmp_path, ["drv", "sc", "sb", "sa"], "backward")
    for subckt in (forward, backward):
        delays = moments(descriptor_of(subckt), order=1).elmore
        assert worst_sink(delays) == "sb"
        assert min(delays, key=delays.get) != "sb"
        assert delays["sb"] > delays["sa"] > delays["sc"]


@pytest.mark.parametrize("delays, worst", [
    ({"s1": 2e-12, "s2": 3e-12, "s3": 1e-12}, "s2"),
    ({"s1": 3e-12, "s2": 3e-12, "s3": 1e-12}, "s1"),
])
def test_worst_sink_in_every_order(delays, worst):
    for order in itertools.permutations(delays):
        assert worst_sink({sink: delays[sink] for sink in order}) == worst


@pytest.mark.parametrize("delays", [{}, {"s1": 1e-12, "s2": float("nan")}])
def test_worst_sink_refuses_bad_delays(delays):
    with pytest.raises(ValueError):
        worst_sink(delays)


# schur elimination against the unreduced network

def test_moments_match_dense_solve_of_unreduced_net(tmp_path):
    subckt = write_net(tmp_path, "mesh", ["drv", "sa", "sb", "sc"], [
        "R1 drv z1 4.5", "R2 z1 z2 7.25", "R3 z2 n1 3.0", "R4 n1 sa 120", "R5 n1 z3 18",
        "R6 z3 sb 60", "R7 z3 n2 33", "R8 n2 sc 0.75", "R9 n2 n1 240", "R10 n2 n1 400",
        "R11 z3 z4 2.5", "R12 z4 sc 80",
        "C1 drv 0 0.4f", "C2 n1 0 1.1f", "C3 n2 0 0.6f", "C4 sa 0 1.7f", "C5 sb 0 0.9f",
        "C6 sc 0 2.2f", "C7 n1 n2 0.25f", "C8 sa sb 0.15f", "C9 z4 0 0",
    ])
    terminations = {"sa": 1.33e-15, "sb": 1.68e-15, "sc": 0.0}
    descriptor = descriptor_of(subckt, terminations)
    assert not {"z1", "z2", "z3", "z4"} & set(descriptor.states)
    for matrix in (descriptor.E, descriptor.G):
        assert abs(matrix - matrix.T).max() == 0
        assert np.linalg.eigvalsh(matrix.toarray()).min() > 0
    assert descriptor.terminations == terminations

    result = moments(descriptor, order=5)
    expected, admittance = dense_reference(subckt, "drv", terminations, 6)
    for sink in terminations:
        np.testing.assert_allclose(result.transfer[sink], expected[sink], rtol=1e-10)
        assert result.elmore[sink] == pytest.approx(-expected[sink][1], rel=1e-10, abs=0)
    np.testing.assert_allclose(result.admittance, admittance, rtol=1e-10)


@pytest.mark.parametrize("value", [1e-16, 5e-324, -1e-16])
def test_driver_capacitor_to_a_state_is_refused(tmp_path, value):
    subckt = one_resistor(tmp_path, 1e-15, 2e-15, 50.0)
    subckt.capacitors.append(type(subckt.capacitors[0])("C9", ("drv", "snk"), value, 9))
    with pytest.raises(NetlistError, match=r"wire\.spice:9: capacitor C9 joins driver pin drv"):
        descriptor_of(subckt)


def test_driver_capacitor_of_zero_to_a_state_changes_no_moment(tmp_path):
    plain = one_resistor(tmp_path, 1e-15, 2e-15, 50.0)
    zero = one_resistor(tmp_path, 1e-15, 2e-15, 50.0, name="zero")
    zero.capacitors.append(type(zero.capacitors[0])("C9", ("drv", "snk"), 0.0, 9))
    expected, found = moments(descriptor_of(plain), 3), moments(descriptor_of(zero), 3)
    assert found.admittance == expected.admittance
    np.testing.assert_array_equal(found.transfer["snk"], expected.transfer["snk"])


def test_terminations_must_name_every_sink(tmp_path):
    subckt = one_resistor(tmp_path, 1e-15, 2e-15, 50.0)
    with pytest.raises(ValueError, match="terminations"):
        stamp(subckt, "drv", ["snk"], {})
    with pytest.raises(ValueError, match="termination of snk"):
        stamp(subckt, "drv", ["snk"], {"snk": -1e-18})
    with pytest.raises(ValueError, match="must all differ"):
        stamp(subckt, "drv", ["snk", "drv"], {"snk": 0.0, "drv": 0.0})


# singular nets

def test_net_without_path_to_driver_fails(tmp_path):
    subckt = write_net(tmp_path, "island", ["drv", "sa", "sb"], [
        "R1 drv sa 20", "R2 n5 sb 30", "C1 sa 0 1f", "C2 sb 0 1f", "C3 n5 0 1f", "C4 sa n5 0.2f",
    ])
    descriptor = descriptor_of(subckt)
    with pytest.raises(SingularNetError, match="island"):
        moments(descriptor, order=1)
    with pytest.raises(SingularNetError, match="island"):
        modes(descriptor)


def test_isolated_node_without_capacitance_fails(tmp_path):
    subckt = write_net(tmp_path, "stub", ["drv", "sa"], [
        "R1 drv sa 20", "R2 z1 z2 30", "C1 sa 0 1f",
    ])
    with pytest.raises(SingularNetError, match="stub: node z2"):
        descriptor_of(subckt)


def test_current_inputs_at_every_pin_fail(tmp_path):
    subckt = branches(tmp_path, ["drv", "sa", "sb", "sc"], "laplacian")
    net = graph(subckt)
    net.remove_node(GROUND)
    nodes = list(net)
    laplacian = nx.laplacian_matrix(net, nodelist=nodes, weight="conductance")
    with pytest.raises(SingularNetError, match="laplacian"):
        factorise(laplacian.astype(float), subckt.name, nodes)


@pytest.mark.parametrize("factor, fails", [(0.99, True), (1.01, False)])
def test_pivot_limit(tmp_path, factor, fails):
    # states a and s1 give pivots g1 + g2 and g1 g2 / (g1 + g2), so the smaller
    # is R2 / (R1 + R2) of its diagonal whichever is eliminated first
    ratio = PIVOT_RTOL * factor
    far = 1.0
    subckt = write_net(tmp_path, "weak", ["drv", "s1"], [
        f"R1 drv a {far * (1 - ratio) / ratio!r}", f"R2 a s1 {far!r}", "C1 a 0 1f", "C2 s1 0 1f",
    ])
    descriptor = descriptor_of(subckt)
    if fails:
        with pytest.raises(SingularNetError, match="weak: pivot at"):
            moments(descriptor, order=1)
    else:
        assert moments(descriptor, order=1).transfer["s1"][0] == pytest.approx(1.0, rel=1e-5, abs=0)


def test_sink_without_capacitance_fails_modes(tmp_path):
    subckt = write_net(tmp_path, "bare", ["drv", "sa"], ["R1 drv n1 20", "R2 n1 sa 30", "C1 n1 0 1f"])
    with pytest.raises(SingularNetError, match="bare"):
        modes(descriptor_of(subckt))


# poles, residues and responses

def test_single_rc_poles_and_t50(tmp_path):
    resistance, capacitance = 300.0, 2e-15
    tau = resistance * capacitance
    subckt = write_net(tmp_path, "rc", ["drv", "snk"], [f"R1 drv snk {resistance!r}",
                                                       f"C1 snk 0 {capacitance!r}"])
    model = modes(descriptor_of(subckt))
    np.testing.assert_allclose(model.poles, [-1 / tau], rtol=1e-12)
    np.testing.assert_allclose(model.residues, [[1 / tau]], rtol=1e-12)

    delays = t50(model, 0.0, input_threshold=0.5, output_threshold=0.5)
    assert delays["snk"] == pytest.approx(tau * math.log(2), rel=1e-12, abs=0)


@pytest.mark.parametrize("rise", [0.3, 2.0])
def test_single_rc_ramp_against_closed_form(tmp_path, rise):
    resistance, capacitance = 300.0, 2e-15
    tau = resistance * capacitance
    rise_time = rise * tau
    subckt = write_net(tmp_path, "rc", ["drv", "snk"], [f"R1 drv snk {resistance!r}",
                                                       f"C1 snk 0 {capacitance!r}"])
    model = modes(descriptor_of(subckt))

    def closed(t):
        if t <= rise_time:
            return (t - tau * (1 - math.exp(-t / tau))) / rise_time
        return 1 - tau / rise_time * math.exp(-t / tau) * (math.exp(rise_time / tau) - 1)

    times = np.array([0.0, 0.1, 0.5, 1.0, 1.5, 3.0, 10.0]) * rise_time
    np.testing.assert_allclose(response(model, rise_time, times)[0],
                               [closed(t) for t in times], rtol=1e-11, atol=1e-15)

    for low, high in ((0.5, 0.5), (0.3, 0.7)):
        crossing = brentq(lambda t: closed(t) - high, 0.0, rise_time + 10 * tau, xtol=1e-30, rtol=1e-15)
        delays = t50(model, rise_time, input_threshold=low, output_threshold=high)
        assert delays["snk"] == pytest.approx(crossing - low * rise_time, rel=1e-10, abs=0)


def three_node_ladder(tmp_path):
    return write_net(tmp_path, "ladder3", ["drv", "n3", "n2"], [
        "R1 drv n1 120", "R2 n1 n2 80", "R3 n2 n3 200",
        "C1 n1 0 3f", "C2 n2 0 1.5f", "C3 n3 0 4f", "C4 n1 n3 0.5f",
    ])


def integrate(descriptor, rise_time, times):
    capacitance = descriptor.E.toarray()
    conductance = descriptor.G.toarray()
    column = descriptor.b

    def source(t):
        return min(t / rise_time, 1.0) if rise_time > 0 else 1.0

    def slope(t, x):
        return np.linalg.solve(capacitance, -conductance @ x + column * source(t))

    # the ramp's corner is integrated as two pieces
    pieces = [(0.0, rise_time), (rise_time, times[-1])] if rise_time > 0 else [(0.0, times[-1])]
    state = np.zeros(len(descriptor.states))
    values = np.empty((len(state), len(times)))
    for start, stop in pieces:
        solution = solve_ivp(slope, (start, stop), state, method="Radau", dense_output=True,
                             rtol=1e-11, atol=1e-14)
        assert solution.success, solution.message
        inside = (times >= start) & (times <= stop)
        values[:, inside] = solution.sol(times[inside])
        state = solution.y[:, -1]
    return values[[descriptor.sink_index[sink] for sink in descriptor.sinks]]


@pytest.mark.parametrize("rise_time", [0.0, 1.5e-12])
def test_ladder_response_against_integration(tmp_path, rise_time):
    descriptor = descriptor_of(three_node_ladder(tmp_path))
    model = modes(descriptor)
    assert np.all(model.poles < 0)
    assert len(model.poles) == 3

    slowest = 1 / np.min(-model.poles)
    times = np.linspace(0.0, rise_time + 8 * slowest, 41)
    if rise_time > 0:
        times = np.unique(np.append(times, rise_time))
    expected = integrate(descriptor, rise_time, times)
    np.testing.assert_allclose(response(model, rise_time, times), expected, rtol=0, atol=1e-10)
    np.testing.assert_allclose(model.final_values(), [1.0, 1.0], rtol=1e-12)


@pytest.mark.parametrize("threshold", [0.0, 1.0])
def test_t50_refuses_threshold_outside_swing(tmp_path, threshold):
    model = modes(descriptor_of(three_node_ladder(tmp_path)))
    with pytest.raises(ValueError, match="threshold"):
        t50(model, 0.0, input_threshold=0.5, output_threshold=threshold)
    with pytest.raises(ValueError, match="threshold"):
        t50(model, 0.0, input_threshold=threshold, output_threshold=0.5)


def test_t50_near_top_of_swing(tmp_path):
    model = modes(descriptor_of(three_node_ladder(tmp_path)))
    delays = t50(model, 0.0, input_threshold=0.5, output_threshold=0.999)
    values = response(model, 0.0, [delays["n3"], delays["n2"]])
    assert values[0, 0] == pytest.approx(0.999, abs=1e-12)
    assert values[1, 1] == pytest.approx(0.999, abs=1e-12)
