import math
from dataclasses import replace

import numpy as np
import pytest
import scipy.linalg as la
import scipy.sparse as sp

from nodred import cases, choose, corners, flow, modes, ngspice, passivity
from nodred.descriptor import Descriptor, stamp, terminate
from nodred.netlist import read
from nodred.ngspice import Figure
from nodred.passivity import (DEFINITE_RTOL, DRIVER_RTOL, HERMITIAN_RTOL, REFERENCE_RESISTANCE, SWEEP_MARGIN,
                              SWEEP_POINTS, SYMMETRY_RTOL)
from nodred.prima import prima
from nodred.reduce import playback_form

CORNERS = [corner.name for corner in corners.load()]

# cases just past and just inside a tolerance sit this far from it, relative, which is
# far above the rounding of the ratios tested (1e-15) and far below any real margin
STEP = 1e-6

# one resistor to a sink with a capacitor there, and a capacitor at the driver pin
R, C, NEAR = 250.0, 20e-15, 4e-15

# star conductances in powers of two keep G_dd and b^T G^-1 b exact, so the driver figure
# resolves a step of 1e-16 in G_dd, and they are small enough that the sweep sees a shortfall
# of 1e-10 of G_dd as about 1e-10 of its largest eigenvalue, inside its own limit
EXACT = (2.0 ** -11, 2.0 ** -11, 2.0 ** -10)


def model(G, E, B, G_dd, C_dd=0.0):
    G, E, B = (np.atleast_2d(np.asarray(matrix, dtype=float)) for matrix in (G, E, B))
    sinks = [f"s{index}" for index in range(1, B.shape[1])]
    return Descriptor(name="model", driver="d", sinks=sinks, states=[f"x{index}" for index in range(B.shape[0])],
                      E=sp.csc_matrix(E), G=sp.csc_matrix(G), B=sp.csc_matrix(B), G_dd=G_dd, C_dd=C_dd,
                      terminations={sink: 0.0 for sink in sinks})


def star(conductances=(5e-3, 1e-2, 2e-3), capacitances=(10e-15, 30e-15, 20e-15)):
    """The driver pin joined to each sink by one resistor, with a grounded capacitor at each sink."""
    conductances = np.asarray(conductances, dtype=float)
    B = np.column_stack([conductances, np.eye(len(conductances))])
    return model(np.diag(conductances), np.diag(capacitances), B, float(conductances.sum()))


def skewed(base, which, asymmetry):
    """The model with G or E given the asymmetry asked for, by an antisymmetric pair off the diagonal."""
    matrix = getattr(base, which).toarray()
    pair = np.zeros_like(matrix)
    pair[0, 1], pair[1, 0] = 1.0, -1.0
    amount = asymmetry * la.norm(matrix) / (2 * la.norm(pair))
    return replace(base, **{which: sp.csc_matrix(matrix + amount * pair)})


def only(record, test):
    return len(record.failures) == 1 and record.failures[0].startswith(f"{test}:")


def failed_tests(record):
    return [failure.split(":")[0] for failure in record.failures]


# hybrid matrix against its closed form

def one_state(tmp_path, near):
    elements = [f"R1 drv snk {R!r}", f"C1 snk 0 {C!r}"] + ([f"C0 drv 0 {near!r}"] if near else [])
    path = tmp_path / "wire.spice"
    path.write_text("* wire\n.subckt wire drv snk\n" + "\n".join(elements) + "\n.ends wire\n")
    return stamp(read(path)["wire"], "drv", ["snk"], {"snk": 0.0})


@pytest.mark.parametrize("near", [0.0, NEAR])
@pytest.mark.parametrize("scale", [0.1, 1.0, 10.0])
def test_hybrid_matrix_of_one_resistor_and_capacitor(tmp_path, near, scale):
    omega = scale / (R * C)
    transfer = 1 / (1 + 1j * omega * R * C)
    wanted = np.array([[1j * omega * near + 1j * omega * C * transfer, -transfer],
                       [transfer, R * transfer]])
    found = passivity.hybrid(one_state(tmp_path, near), omega)
    np.testing.assert_allclose(found, wanted, rtol=1e-12, atol=0)


def test_port_power_is_the_hermitian_form_and_the_resistor_loss(tmp_path):
    omega = 1 / (R * C)
    drive, current = 0.7 - 0.2j, 1e-3 * (0.3 + 0.9j)

    # node voltage and driver current from the circuit itself
    node = (drive / R + current) / (1 / R + 1j * omega * C)
    driver_current = (drive - node) / R + 1j * omega * NEAR * drive
    power = (drive * np.conj(driver_current) + node * np.conj(current)).real
    assert power == pytest.approx(abs(drive - node) ** 2 / R, rel=1e-12)

    u = np.array([drive, current])
    matrix = passivity.hybrid(one_state(tmp_path, NEAR), omega)
    form = u.conj() @ ((matrix + matrix.conj().T) / 2) @ u
    assert abs(form.imag) <= 1e-15 * abs(form)
    assert form.real == pytest.approx(power, rel=1e-12)
    assert (u.conj() @ matrix @ u).real == pytest.approx(power, rel=1e-12)


# driving-point admittance against ngspice

NET, CORNER = "dlclkp2_fan2_1500um", "tt_025C_1v80"


def admittance_deck(folder, path, net, frequency):
    """The net with open sinks and a copy terminated by its load, each driven by 1 V AC."""
    driver, sinks = net.ports[0], net.ports[1:]
    lines = [f"* {net.name} driving-point admittance at {CORNER}", f'.include "{path}"']
    for copy in ("open", "terminated"):
        lines += [f"X{copy} {' '.join(f'{copy}_{port}' for port in net.ports)} {net.name}",
                  f"V{copy} {copy}_{driver} 0 dc 0 ac 1"]
    lines.append(f"Xload {' '.join(f'terminated_{sink}' for sink in sinks)} {net.name}__load")
    lines += [f".ac lin 1 {frequency!r} {frequency!r}", ".control", "set num_threads=1", "set numdgt=12", "version -s", "run"]
    figures = {}
    for copy in ("open", "terminated"):
        for part in ("real", "imag"):
            figure = figures[copy, part] = Figure(net.name, None, f"{part}_current_{copy}")
            lines += [f"let {figure.name} = {part}(i(V{copy}))", f"print {figure.name}"]
    lines += [".endc", ".end"]
    folder.mkdir(parents=True)
    deck = folder / "admittance.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, figures


def test_reduced_driving_point_conductance_agrees_with_ngspice(tmp_path):
    corner = next(corner for corner in corners.load() if corner.name == CORNER)
    path = flow.write_nets([cases.load()[NET]], [corner], tmp_path / "nets")[CORNER, NET]
    net, loads = flow.read_net(path, NET)
    playback = playback_form(net)
    expansions, order = choose.lookup(NET, CORNER)
    reduction = prima(playback, expansions)
    assert reduction.order == order

    # near the slowest pole of the terminated net, to four digits so that the deck carries it exactly
    rate = -max(modes.modes(terminate(playback, loads)).poles)
    frequency = float(f"{rate / (2 * math.pi):.4g}")
    omega = 2 * math.pi * frequency

    deck, figures = admittance_deck(tmp_path / "ac", path, net, frequency)
    log = ngspice.run_ngspice(deck, CORNER, list(figures.values()))
    values = ngspice.read_figures(log, list(figures.values()), CORNER)

    for copy, full, reduced in (("open", playback, reduction.model),
                                ("terminated", terminate(playback, loads), terminate(reduction.model, loads))):
        # ngspice counts the source current into its positive terminal, so the charging current is negative
        spice = -(values[figures[copy, "real"]] + 1j * values[figures[copy, "imag"]])
        assert spice.real > 0.3 * abs(spice), f"{copy}: Re(y) {spice.real:.6g} S of |y| {abs(spice):.6g} S"
        whole = passivity.hybrid(full, omega)[0, 0]
        assert whole == pytest.approx(spice, rel=1e-9), f"{copy}: full net {whole:.12g} S, ngspice {spice:.12g} S"
        driving = passivity.hybrid(reduced, omega)[0, 0]
        assert driving.real == pytest.approx(spice.real, rel=1e-3), \
            f"{copy}: q = {reduction.order} gives Re(y) {driving.real:.9g} S, ngspice {spice.real:.9g} S at {frequency:g} Hz"


# tolerances

@pytest.mark.parametrize("which", ["G", "E"])
@pytest.mark.parametrize("factor", [1 - STEP, 1 + STEP])
def test_symmetry_tolerance(which, factor):
    record = passivity.check(skewed(star(), which, SYMMETRY_RTOL * factor))
    assert record.asymmetry == pytest.approx(SYMMETRY_RTOL * factor, rel=1e-9)
    if factor < 1:
        assert record.passive, record.failures
    else:
        assert only(record, "symmetry"), record.failures


@pytest.mark.parametrize("skews", [(2e-10, 5e-11), (5e-11, 2e-10), (4e-11, 1e-11), (1e-11, 4e-11)])
def test_asymmetry_is_the_worse_of_G_and_E_in_either_order(skews):
    found = skewed(skewed(star(), "G", skews[0]), "E", skews[1])
    record = passivity.check(found)
    assert record.asymmetry == pytest.approx(max(skews), rel=1e-9)
    assert record.passive is (max(skews) <= SYMMETRY_RTOL), record.failures


@pytest.mark.parametrize("which", ["G", "E"])
@pytest.mark.parametrize("position", [0, 2])
@pytest.mark.parametrize("factor", [1 + STEP, 1 - STEP])
def test_definite_tolerance(which, position, factor):
    values = {"G": [5e-3, 1e-2, 2e-3], "E": [10e-15, 30e-15, 20e-15]}
    values[which][position] = DEFINITE_RTOL * factor * max(values[which])
    record = passivity.check(star(values["G"], values["E"]))
    smallest = {"G": record.g_smallest, "E": record.e_smallest}
    assert smallest[which] == pytest.approx(DEFINITE_RTOL * factor, rel=1e-9)
    if factor > 1:
        assert record.passive, record.failures
    else:
        assert only(record, "definite") and f"of {which} " in record.failures[0], record.failures


def driving_point(ratio):
    """A sink RC with no path to the driver, whose pin conductance is negative by the scaled ratio at the top of the sweep."""
    conductance, capacitance = 1e-3, 50e-15
    top = SWEEP_MARGIN * conductance / capacitance
    resistance = conductance / (conductance ** 2 + (top * capacitance) ** 2)
    wrong = ratio * resistance / REFERENCE_RESISTANCE ** 2
    return model([[conductance]], [[capacitance]], [[0.0, 1.0]], -wrong), top


@pytest.mark.parametrize("factor", [1 - STEP, 1 + STEP])
def test_hermitian_tolerance_on_the_scaled_driving_point_conductance(factor):
    found, top = driving_point(HERMITIAN_RTOL * factor)
    record = passivity.check(found)
    assert record.hermitian_smallest == pytest.approx(-HERMITIAN_RTOL * factor, rel=1e-9)
    assert record.frequency == pytest.approx(top, rel=1e-12)

    # a negative pin conductance with no network behind it fails the driver test on both sides
    assert record.driver == -1.0
    assert failed_tests(record) == (["driver", "sweep"] if factor > 1 else ["driver"]), record.failures


@pytest.mark.parametrize("factor", [1 - STEP, 1 + STEP])
def test_hermitian_tolerance_alone_on_a_faked_sweep(monkeypatch, factor):
    ratios = np.ones(SWEEP_POINTS)
    ratios[SWEEP_POINTS // 2] = -HERMITIAN_RTOL * factor
    seen = fake_sweep(monkeypatch, ratios)
    record = passivity.check(star())
    assert record.hermitian_smallest == pytest.approx(-HERMITIAN_RTOL * factor, rel=1e-12)
    assert record.frequency == seen[SWEEP_POINTS // 2]
    if factor < 1:
        assert record.passive, record.failures
    else:
        assert only(record, "sweep"), record.failures


@pytest.mark.parametrize("factor", [1 - STEP, 1 + STEP])
def test_driver_tolerance(factor):
    base = star(EXACT)
    found = replace(base, G_dd=base.G_dd * (1 - DRIVER_RTOL * factor))
    wanted = (found.G_dd - base.G_dd) / found.G_dd
    assert (wanted < -DRIVER_RTOL) is (factor > 1)

    record = passivity.check(found)
    assert record.driver == pytest.approx(wanted, rel=1e-12)
    assert record.hermitian_smallest >= -HERMITIAN_RTOL
    if factor < 1:
        assert record.passive, record.failures
    else:
        assert only(record, "driver") and "G_dd" in record.failures[0], record.failures


# C_dd stays off the hermitian part on the j omega axis, so only the driver test can see it
@pytest.mark.parametrize("capacitance", [-math.ulp(0.0), -NEAR * STEP, 0.0, math.ulp(0.0), NEAR * STEP])
def test_driver_capacitance_below_zero_fails(capacitance):
    record = passivity.check(replace(star(), C_dd=capacitance))
    assert record.hermitian_smallest >= -HERMITIAN_RTOL
    if capacitance >= 0:
        assert record.passive, record.failures
    else:
        assert only(record, "driver") and "C_dd" in record.failures[0], record.failures


def test_a_grossly_non_symmetric_G_fails():
    record = passivity.check(skewed(star(), "G", 0.5))
    assert not record.passive
    assert any(failure.startswith("symmetry:") for failure in record.failures), record.failures


def test_an_indefinite_E_fails():
    record = passivity.check(star(capacitances=(10e-15, -5e-15, 20e-15)))
    assert record.e_smallest < 0
    assert not record.passive
    assert any(failure.startswith("definite:") and "of E " in failure for failure in record.failures), record.failures


def hybrid_without_sign(model, omega):
    """The hybrid matrix built with J = I in place of diag(-1, 1, ..., 1)."""
    B = model.B.toarray()
    matrix = B.T @ la.solve(model.G.toarray() + 1j * omega * model.E.toarray(), B)
    matrix[0, 0] += model.G_dd + 1j * omega * model.C_dd
    return matrix


# a shortfall of 1e-6 leaves Re(y) of the driving point positive at every sweep point, so the
# negative eigenvalue comes only through the imaginary coupling of the driver to the sinks
@pytest.mark.parametrize("shortfall", [0.5, 1e-3, 1e-6])
def test_a_driver_conductance_short_of_the_network_fails_the_sweep_too(monkeypatch, shortfall):
    base = star()
    found = replace(base, G_dd=(1 - shortfall) * base.G_dd)
    low = passivity.sweep_span(found)[0]
    assert bool(passivity.hybrid(found, low)[0, 0].real > 0) is (shortfall < 1e-3)
    record = passivity.check(found)
    assert record.driver == pytest.approx(-shortfall / (1 - shortfall), rel=1e-8)
    assert record.hermitian_smallest < -HERMITIAN_RTOL
    assert failed_tests(record) == ["driver", "sweep"], record.failures

    # with J = I the coupling adds to the driving point, so the sweep passes and only the driver test fails
    monkeypatch.setattr(passivity, "hybrid", hybrid_without_sign)
    record = passivity.check(found)
    assert record.hermitian_smallest >= -HERMITIAN_RTOL
    assert only(record, "driver"), record.failures


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("where", ["G", "E", "B", "G_dd", "C_dd"])
def test_a_matrix_entry_that_is_not_finite_fails_evaluation(where, value):
    base = star()
    if where in ("G_dd", "C_dd"):
        found = replace(base, **{where: value})
    else:
        matrix = getattr(base, where).toarray()
        matrix[1, 1] = value
        found = replace(base, **{where: sp.csc_matrix(matrix)})
    record = passivity.check(found)
    assert only(record, "evaluation"), record.failures


@pytest.mark.parametrize("G, E, reason", [
    (np.diag([1e-3, 2e-3]), np.zeros((2, 2)), "G or E is zero"),
    (np.zeros((2, 2)), np.diag([1e-14, 2e-14]), "G or E is zero"),
    (np.diag([1e-3, 0.0]), np.diag([1e-14, 0.0]), "singular"),
])
def test_a_model_that_cannot_be_evaluated_fails_and_does_not_raise(G, E, reason):
    record = passivity.check(model(G, E, [[1e-3, 1.0], [0.0, 0.0]], 1e-3))
    assert not record.passive
    evaluation = [failure for failure in record.failures if failure.startswith("evaluation:")]
    assert len(evaluation) == 1 and reason in evaluation[0], record.failures


def test_a_singular_G_with_a_definite_E_fails_as_not_definite():
    found = model([[1e-3, -1e-3], [-1e-3, 1e-3]], np.diag([1e-14, 2e-14]), [[1e-3, 1.0], [0.0, 0.0]], 1e-3)
    record = passivity.check(found)
    assert not record.passive
    assert any(failure.startswith("definite:") and "of G " in failure for failure in record.failures), record.failures


@pytest.mark.parametrize("shape", ["B rows", "G columns"])
def test_matrices_of_mismatched_size_fail_evaluation(shape):
    base = star()
    if shape == "B rows":
        found = replace(base, B=sp.csc_matrix(base.B.toarray()[:2]))
    else:
        found = replace(base, G=sp.csc_matrix(base.G.toarray()[:, :2]))
    record = passivity.check(found)
    assert not record.passive
    assert any(failure.startswith("evaluation:") for failure in record.failures), record.failures


def test_a_model_with_no_state_fails_and_does_not_raise():
    record = passivity.check(model(np.zeros((0, 0)), np.zeros((0, 0)), np.zeros((0, 2)), 1e-3))
    assert record.failures == ["evaluation: the model has no state"]


# worst sweep point

def split(driver_time, sink_time):
    """A driver RC without the driver's own conductance, beside a sink RC that it does not reach."""
    conductance = 1e-3
    capacitances = [driver_time * conductance, sink_time * conductance]
    return model(np.diag([conductance, conductance]), np.diag(capacitances),
                 [[conductance, 0.0], [0.0, 1.0]], 0.0)


@pytest.mark.parametrize("driver_time, sink_time, end", [(40e-12, 10e-12, "first"), (10e-12, 40e-12, "last")])
def test_worst_point_of_a_model_is_reported_at_either_end(driver_time, sink_time, end):
    # scaled, the driving point is -R0 g / (1 + (w td)^2) and the sink R0^-1 / (g (1 + (w ts)^2))
    slow, fast = max(driver_time, sink_time), min(driver_time, sink_time)
    omega = 1 / (SWEEP_MARGIN * slow) if end == "first" else SWEEP_MARGIN / fast
    wanted = -(1e-3 * REFERENCE_RESISTANCE) ** 2 * (1 + (omega * sink_time) ** 2) / (1 + (omega * driver_time) ** 2)
    record = passivity.check(split(driver_time, sink_time))
    assert record.frequency == pytest.approx(omega, rel=1e-12)
    assert record.hermitian_smallest == pytest.approx(wanted, rel=1e-9)

    # G_dd is zero, so the driver test fails as well
    assert record.driver == -math.inf
    assert failed_tests(record) == ["driver", "sweep"], record.failures
    assert f"{omega:.4g} rad/s" in record.failures[1], record.failures


def fake_sweep(monkeypatch, ratios):
    """Make the scaled hybrid matrix at the k-th sweep point diag(ratios[k], 1), and keep the points."""
    seen = []

    def fake(found, omega):
        seen.append(omega)
        return np.diag([ratios[len(seen) - 1] / REFERENCE_RESISTANCE, REFERENCE_RESISTANCE]).astype(complex)

    monkeypatch.setattr(passivity, "hybrid", fake)
    return seen


@pytest.mark.parametrize("sign", [-1.0, 1.0])
@pytest.mark.parametrize("position", [0, SWEEP_POINTS - 1])
def test_worst_point_of_the_sweep_is_reported_first_or_last(monkeypatch, sign, position):
    # unequal at every point, so that a tie cannot hide which point was taken
    spread = 2e-9 * (1 + np.arange(SWEEP_POINTS) / SWEEP_POINTS)
    ratios = sign * spread
    if np.argmin(ratios) != position:
        ratios = ratios[::-1]
    seen = fake_sweep(monkeypatch, ratios)
    record = passivity.check(star())
    assert len(seen) == SWEEP_POINTS
    assert np.argmin(ratios) == position
    assert record.hermitian_smallest == pytest.approx(ratios[position], rel=1e-12)
    assert record.frequency == seen[position]
    if sign > 0:
        assert record.passive, record.failures
    else:
        assert only(record, "sweep") and f"{seen[position]:.4g} rad/s" in record.failures[0], record.failures


@pytest.mark.parametrize("value", [-2e-9, 0.5])
def test_a_tie_over_the_sweep_is_reported_at_its_first_point(monkeypatch, value):
    seen = fake_sweep(monkeypatch, np.full(SWEEP_POINTS, value))
    record = passivity.check(star())
    assert len(seen) == SWEEP_POINTS
    assert record.hermitian_smallest == pytest.approx(value, rel=1e-12)
    assert record.frequency == seen[0]


# sweep span

@pytest.mark.parametrize("rates", [(1e9, 4e10, 2.5e11), (2.5e11, 4e10, 1e9)])
def test_sweep_runs_from_below_the_slowest_to_above_the_fastest_pole(monkeypatch, rates):
    conductances = np.array([2e-3, 5e-3, 1e-2])
    found = star(conductances, conductances / np.array(rates))
    low, high = passivity.sweep_span(found)
    assert low == pytest.approx(min(rates) / SWEEP_MARGIN, rel=1e-12)
    assert high == pytest.approx(max(rates) * SWEEP_MARGIN, rel=1e-12)

    seen = []
    real = passivity.hybrid
    monkeypatch.setattr(passivity, "hybrid", lambda model, omega: seen.append(omega) or real(model, omega))
    record = passivity.check(found)
    assert record.passive, record.failures
    assert record.sweep == (low, high)
    assert len(seen) == SWEEP_POINTS and seen[0] == pytest.approx(low, rel=1e-12)
    assert seen[-1] == pytest.approx(high, rel=1e-12)
    steps = np.diff(np.log(seen))
    assert np.allclose(steps, math.log(SWEEP_MARGIN ** 2 * max(rates) / min(rates)) / (SWEEP_POINTS - 1), rtol=1e-9)


def test_a_model_with_no_finite_pole_fails():
    found = star(capacitances=(0.0, 0.0, 0.0))
    with pytest.raises(ArithmeticError, match="no finite pole"):
        passivity.sweep_span(found)
    record = passivity.check(found)
    assert not record.passive
    assert record.failures == ["evaluation: G or E is zero"]


# sample nets

@pytest.fixture(scope="module")
def sample_nets(tmp_path_factory):
    return flow.write_nets(cases.sample(), corners.load(), tmp_path_factory.mktemp("nets"))


@pytest.mark.parametrize("corner", CORNERS)
def test_clean_models_of_the_sample_nets_are_passive(sample_nets, corner):
    rows = []
    for case in cases.sample():
        net, _ = flow.read_net(sample_nets[corner, case.name], case.name)
        playback = playback_form(net)
        chosen, order = choose.lookup(case.name, corner)
        for role, expansions in (("chosen", chosen), ("stress", choose.STRESS)):
            reduction = prima(playback, expansions)
            if role == "chosen":
                assert reduction.order == order, f"{case.name}: recorded q = {order}, PRIMA gives {reduction.order}"
            record = passivity.check(reduction.model)
            assert record.name == reduction.model.name
            rows.append((record, f"{case.name} {role} q = {reduction.order}"))
    lines = [f"{label}: asymmetry {record.asymmetry:.2g}, G {record.g_smallest:.3g}, E {record.e_smallest:.3g}, "
             f"driver {record.driver:.3g}, hermitian {record.hermitian_smallest:.3g} at {record.frequency:.3g} rad/s "
             f"{record.failures}"
             for record, label in sorted(rows, key=lambda row: row[0].hermitian_smallest)]
    assert all(record.passive for record, _ in rows), "\n".join(lines)
    assert max(record.asymmetry for record, _ in rows) <= SYMMETRY_RTOL
    assert min(min(record.g_smallest, record.e_smallest) for record, _ in rows) > DEFINITE_RTOL, "\n".join(lines)
