import json
import math
from dataclasses import replace

import numpy as np
import pytest
import scipy.sparse as sp

from nodred import cases, choose, cli, corners, flow, reduced
from nodred.descriptor import factorise, stamp, terminate
from nodred.krylov import DEFLATION_RTOL, Deflation, block_arnoldi
from nodred.moments import moments, state_moments, transfer_moments
from nodred.modes import modes
from nodred.netlist import read
from nodred.prima import Expansion, prima
from nodred.reduce import playback_form

SAMPLE = [case.name for case in cases.sample()]
CORNERS = [corner.name for corner in corners.load()]

# matched moments and Elmore delays agree within 1e-11 and the first unmatched moment
# misses by 3e-7 or more on the nets below, so the two bounds leave room on both sides
MATCHED_RTOL = 1e-10
DIFFERS_RTOL = 1e-8
ORTHONORMAL_ATOL = 1e-12

TREE_LOADS = {"sa": 1.5e-15, "sb": 2.0e-15}


def write_net(tmp_path, name, ports, elements):
    text = f"* {name}\n.subckt {name} {' '.join(ports)}\n" + "\n".join(elements) + f"\n.ends {name}\n"
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return read(path)[name]


def tree(tmp_path):
    return write_net(tmp_path, "tree", ["drv", "sa", "sb"], [
        "R1 drv n1 40", "R2 n1 n2 75", "R3 n2 n3 60", "R4 n3 sa 120", "R5 n1 n4 30",
        "R6 n4 n5 210", "R7 n5 sb 90", "R8 n2 n6 150", "R9 n6 n7 45",
        "C1 n1 0 1.2f", "C2 n2 0 0.8f", "C3 n3 0 2.5f", "C4 sa 0 0.6f", "C5 n4 0 1.7f",
        "C6 n5 0 0.9f", "C7 sb 0 3.1f", "C8 n6 0 1.4f", "C9 n7 0 2.2f",
    ])


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    out = tmp_path_factory.mktemp("nets")
    paths = flow.write_nets(cases.sample(), corners.load(), out)
    return {key: flow.read_net(path, key[1]) for key, path in paths.items()}


def errors(full, model, loads, point, count):
    """Relative error of each sink transfer moment about point, worst over the sinks."""
    wanted = transfer_moments(terminate(full, loads), count, point)
    found = transfer_moments(terminate(model, loads), count, point)
    return np.max(np.abs(found - wanted) / np.abs(wanted), axis=0)


def assert_matches_2k(full, reduction, loads):
    for expansion in reduction.expansions:
        count = 2 * expansion.blocks
        found = errors(full, reduction.model, loads, expansion.point, count + 1)
        assert np.all(found[:count] <= MATCHED_RTOL), (expansion, found)
        assert found[count] > DIFFERS_RTOL, (expansion, found)


def slowest_point(full, loads):
    return 1.0 / max(moments(terminate(full, loads), 1).elmore.values())


# moments

@pytest.mark.parametrize("blocks", [1, 2])
def test_k_blocks_match_2k_moments_of_a_tree(tmp_path, blocks):
    """G and E are symmetric and the outputs are the inputs' own ports, so congruence with k blocks at
    s0 matches the first 2k moments of the sink transfer about s0, and moment 2k in general differs."""
    full = playback_form(tree(tmp_path))
    reduction = prima(full, [Expansion(0.0, blocks)])
    assert reduction.order == 3 * blocks < len(full.states)
    assert_matches_2k(full, reduction, TREE_LOADS)
    assert errors(full, reduction.model, TREE_LOADS, 0.0, 2 * blocks + 1)[-1] > 1e-4


@pytest.mark.parametrize("name", ["sdlclkp4_fan2_2800um", "dlclkp2_loop_fan4_300um"])
def test_two_blocks_match_four_moments_of_an_extracted_net(sample, name):
    net, loads = sample["tt_025C_1v80", name]
    full = playback_form(net)
    assert_matches_2k(full, prima(full, [Expansion(0.0, 2)]), loads)


def test_two_points_each_match_their_own_moments_on_a_tree(tmp_path):
    full = playback_form(tree(tmp_path))
    point = slowest_point(full, TREE_LOADS)
    reduction = prima(full, [Expansion(0.0, 1), Expansion(point, 1)])
    assert reduction.order == 6
    assert_matches_2k(full, reduction, TREE_LOADS)


def test_two_points_each_match_their_own_moments_on_an_extracted_net(sample):
    net, loads = sample["tt_025C_1v80", "sdlclkp4_fan2_2800um"]
    full = playback_form(net)
    reduction = prima(full, [Expansion(0.0, 1), Expansion(slowest_point(full, loads), 1)])
    assert_matches_2k(full, reduction, loads)


# orthonormal basis

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", SAMPLE)
def test_basis_is_orthonormal_at_the_chosen_and_the_stress_order(sample, corner, name):
    net, _ = sample[corner, name]
    full = playback_form(net)
    chosen, order = choose.lookup(name, corner)
    for expansions in (chosen, choose.STRESS):
        reduction = prima(full, expansions)
        basis = reduction.basis
        assert np.linalg.norm(basis.T @ basis - np.eye(reduction.order)) <= ORTHONORMAL_ATOL, expansions
    assert prima(full, chosen).order == order


# deflation

@pytest.mark.parametrize("position, dropped", [(1, 2), (3, 3)])
def test_a_repeated_input_column_deflates_exactly_once(tmp_path, position, dropped):
    full = playback_form(tree(tmp_path))
    lu = factorise(full.G, full.name, full.states)
    start = full.B.toarray()
    start = np.insert(start, position, start[:, 1], axis=1)

    columns, deflations = block_arnoldi(lu.solve, full.E, start, 2)
    assert [(drop.block, drop.column) for drop in deflations] == [(0, dropped)]
    assert deflations[0].ratio <= DEFLATION_RTOL
    assert columns.shape[1] == 6


def test_a_block_whose_every_column_deflates_ends_the_run(tmp_path):
    full = playback_form(tree(tmp_path))
    lu = factorise(full.G, full.name, full.states)
    size = len(full.states)
    calls = []

    def solve(block):
        calls.append(block.shape)
        return lu.solve(block)

    columns, deflations = block_arnoldi(solve, full.E, np.eye(size), 4)
    assert columns.shape[1] == size
    assert [(drop.block, drop.column) for drop in deflations] == [(1, column) for column in range(size)]
    assert len(calls) == 2


def test_a_net_with_no_input_fails(tmp_path):
    full = playback_form(tree(tmp_path))
    empty = replace(full, B=sp.csc_matrix(full.B.shape))
    columns, deflations = block_arnoldi(lambda block: block, full.E, empty.B.toarray(), 3)
    assert columns.shape[1] == 0 and deflations == [Deflation(0, column, 0.0) for column in range(3)]
    with pytest.raises(ArithmeticError, match="tree: every Krylov vector deflated"):
        prima(empty, [Expansion(0.0, 2)])


@pytest.mark.parametrize("blocks", [1, 2, 3])
def test_a_repeated_column_leaves_the_model_order_as_it_was(tmp_path, blocks):
    full = playback_form(tree(tmp_path))
    repeated = replace(full, B=sp.hstack([full.B, full.B[:, [1]]], format="csc"), sinks=[*full.sinks, "sa_again"])
    plain, doubled = prima(full, [Expansion(0.0, blocks)]), prima(repeated, [Expansion(0.0, blocks)])
    assert doubled.order == plain.order
    assert [item[:3] for item in doubled.deflations] == [(0.0, 0, 3)] + [item[:3] for item in plain.deflations]
    np.testing.assert_allclose(doubled.basis, plain.basis, rtol=0, atol=1e-12)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", ["dlclkp2_fan2_1500um", "sdlclkp4_fan2_2800um"])
def test_an_extracted_deflation_names_its_point_block_and_column(sample, corner, name):
    full = playback_form(sample[corner, name][0])
    reduction = prima(full, [Expansion(0.0, 2)])
    assert [item[:3] for item in reduction.deflations] == [(0.0, 1, 2)]
    assert reduction.deflations[0][3] <= DEFLATION_RTOL
    assert reduction.order == 5


# refused expansions

BAD_EXPANSIONS = [
    pytest.param((), "no expansion point", id="none"),
    pytest.param((Expansion(0.0, 1), Expansion(0.0, 2)), "repeat", id="repeated"),
    pytest.param((Expansion(1e9, 1), Expansion(1e9, 1)), "repeat", id="repeated_nonzero"),
    pytest.param((Expansion(-5e-324, 1),), "not finite and non-negative", id="least_negative"),
    pytest.param((Expansion(-1e9, 1),), "not finite and non-negative", id="negative"),
    pytest.param((Expansion(0.0, 1), Expansion(math.nan, 1)), "not finite", id="nan"),
    pytest.param((Expansion(math.inf, 1),), "not finite", id="infinite"),
    pytest.param((Expansion(0.0, 0),), "0 blocks", id="zero_blocks"),
    pytest.param((Expansion(0.0, -1),), "-1 blocks", id="negative_blocks"),
]


@pytest.mark.parametrize("expansions, fragment", BAD_EXPANSIONS)
def test_bad_expansions_fail(tmp_path, expansions, fragment):
    with pytest.raises(ValueError, match=fragment):
        prima(playback_form(tree(tmp_path)), expansions)


@pytest.mark.parametrize("expansions", [
    pytest.param(case.values[0], id=case.id) for case in BAD_EXPANSIONS])
def test_a_bad_expansion_error_names_the_net(tmp_path, expansions):
    with pytest.raises(ValueError, match="tree"):
        prima(playback_form(tree(tmp_path)), expansions)


def test_the_least_expansion_is_taken(tmp_path):
    assert prima(playback_form(tree(tmp_path)), [Expansion(0.0, 1)]).order == 3


# congruence

@pytest.mark.parametrize("expansions", [(Expansion(0.0, 2),), (Expansion(0.0, 1), Expansion(3e9, 1))])
def test_the_model_is_the_congruence_of_the_full_net(sample, expansions):
    full = playback_form(sample["tt_025C_1v80", "sdlclkp4_fan2_2800um"][0])
    reduction = prima(full, expansions)
    basis, model = reduction.basis, reduction.model
    for found, wanted in ((model.G, basis.T @ full.G.toarray() @ basis),
                          (model.E, basis.T @ full.E.toarray() @ basis),
                          (model.B, basis.T @ full.B.toarray()),
                          (model.L, basis.T @ full.L.toarray())):
        np.testing.assert_allclose(found.toarray(), wanted, rtol=0, atol=1e-13 * np.abs(wanted).max())
    assert model.sink_index is None
    assert model.sinks == full.sinks and model.driver == full.driver
    assert (model.G_dd, model.C_dd) == (full.G_dd, full.C_dd)


def test_the_sink_columns_read_the_sink_voltages_of_the_full_net(sample):
    net, loads = sample["tt_025C_1v80", "dlclkp2_loop_fan4_300um"]
    full = terminate(playback_form(net), loads)
    states = state_moments(full, 4)
    rows = [full.sink_index[sink] for sink in full.sinks]
    np.testing.assert_array_equal(full.L.T @ states, states[rows])


@pytest.mark.parametrize("blocks", [1, 2, 3])
@pytest.mark.parametrize("name", ["sdlclkp4_fan2_2800um", "dlclkp2_loop_fan4_300um"])
def test_the_model_gives_the_elmore_delays_of_the_full_net(sample, name, blocks):
    net, loads = sample["tt_025C_1v80", name]
    full = playback_form(net)
    model = terminate(prima(full, [Expansion(0.0, blocks)]).model, loads)
    wanted = moments(terminate(full, loads), 1).elmore
    found = moments(model, 1).elmore
    poles = modes(model)
    from_poles = dict(zip(poles.sinks, (poles.residues / poles.poles ** 2).sum(axis=1)))
    for sink, delay in wanted.items():
        assert found[sink] == pytest.approx(delay, rel=MATCHED_RTOL, abs=0)
        assert from_poles[sink] == pytest.approx(delay, rel=MATCHED_RTOL, abs=0)


# terminations

def assert_same(first, second):
    for key in ("E", "G", "B"):
        np.testing.assert_array_equal(getattr(first, key).toarray(), getattr(second, key).toarray())
    assert (first.G_dd, first.C_dd, first.terminations) == (second.G_dd, second.C_dd, second.terminations)


def test_terminating_the_playback_form_of_a_tree_is_the_stamp_with_loads(tmp_path):
    net = tree(tmp_path)
    assert_same(terminate(playback_form(net), TREE_LOADS), stamp(net, "drv", ["sa", "sb"], TREE_LOADS))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", SAMPLE)
def test_terminating_the_playback_form_is_the_stamp_with_loads(sample, corner, name):
    net, loads = sample[corner, name]
    assert_same(terminate(playback_form(net), loads), stamp(net, net.ports[0], net.ports[1:], loads))


@pytest.mark.parametrize("loads, fragment", [
    ({"sa": 1e-15}, "loads are given for"),
    ({"sa": 1e-15, "sb": 1e-15, "sc": 1e-15}, "loads are given for"),
    ({"sa": 1e-15, "SB": 1e-15}, "loads are given for"),
    ({"sa": 1e-15, "sb": -5e-324}, "not all finite and non-negative"),
    ({"sa": -1e-15, "sb": 1e-15}, "not all finite and non-negative"),
    ({"sa": math.nan, "sb": 1e-15}, "not all finite and non-negative"),
    ({"sa": 1e-15, "sb": math.inf}, "not all finite and non-negative"),
])
def test_bad_loads_fail_on_the_net_and_on_the_model(tmp_path, loads, fragment):
    full = playback_form(tree(tmp_path))
    model = prima(full, [Expansion(0.0, 1)]).model
    for descriptor in (full, model):
        with pytest.raises(ValueError, match=fragment) as caught:
            terminate(descriptor, loads)
        assert descriptor.name in str(caught.value)


def test_zero_loads_leave_the_model_as_it_was(tmp_path):
    full = playback_form(tree(tmp_path))
    assert_same(terminate(full, {"sa": 0.0, "sb": 0.0}), full)


# model files

@pytest.fixture
def written(tmp_path):
    reduction = prima(playback_form(tree(tmp_path)), [Expansion(0.0, 2), Expansion(4e11, 1)])
    path = reduced.write(reduction, "tree", "tt_025C_1v80", tmp_path / "reduced" / "tree.json")
    return reduction, path


def test_a_written_model_reads_back_exactly(written):
    reduction, path = written
    model, record = reduced.read(path)
    for key in ("G", "E", "B"):
        np.testing.assert_array_equal(getattr(model, key).toarray(), getattr(reduction.model, key).toarray())
    assert (model.name, model.driver, model.sinks) == (reduction.model.name, "drv", ["sa", "sb"])
    assert (model.G_dd, model.C_dd) == (reduction.model.G_dd, reduction.model.C_dd)
    assert record["expansions"] == reduction.expansions
    assert (record["net"], record["corner"], record["order"]) == ("tree", "tt_025C_1v80", reduction.order)
    assert not path.with_suffix(".json.part").exists()


def edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


GARBLED = {
    "format": lambda data: data.update(format="nodred reduced model 2"),
    "format_null": lambda data: data.update(format=None),
    "g_shape": lambda data: data["G"].pop(),
    "b_shape": lambda data: [row.pop() for row in data["B"]],
    "e_ragged": lambda data: data["E"][0].pop(),
    "order": lambda data: data.update(order=data["order"] + 1),
    "zero_order": lambda data: data.update(order=0),
    "g_nan": lambda data: data["G"][1].__setitem__(0, math.nan),
    "b_infinite": lambda data: data["B"][2].__setitem__(1, math.inf),
    "g_dd_nan": lambda data: data.update(G_dd=math.nan),
    "c_dd_text": lambda data: data.update(C_dd="1f"),
    "no_sinks": lambda data: data.update(sinks=[]),
    "expansions": lambda data: data.update(expansions=[{"point": 0.0}]),
}
KEYS = ["format", "name", "driver", "sinks", "order", "G_dd", "C_dd", "expansions", "G", "E", "B"]


@pytest.mark.parametrize("change", [
    *(pytest.param(change, id=name) for name, change in GARBLED.items()),
    *(pytest.param(lambda data, key=key: data.pop(key), id=f"no_{key}") for key in KEYS),
    pytest.param(lambda data: data["E"][0].__setitem__(0, "1e-15"), id="e_text"),
    pytest.param(lambda data: data["expansions"][0].__setitem__("point", float("nan")), id="nan_point"),
    pytest.param(lambda data: data["expansions"][0].__setitem__("blocks", 0), id="zero_blocks"),
])
def test_a_garbled_model_file_fails_and_is_named(written, change):
    _, path = written
    edit(path, change)
    with pytest.raises(reduced.ModelFileError) as caught:
        reduced.read(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("content", [None, b"", b"{", b"\xff\xfe model", b"[1, 2]"],
                         ids=["missing", "empty", "not_json", "not_text", "not_a_table"])
def test_a_missing_or_unreadable_model_file_fails_and_is_named(tmp_path, content):
    path = tmp_path / "model.json"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(reduced.ModelFileError) as caught:
        reduced.read(path)
    assert str(path) in str(caught.value)


# passivity command

def test_the_passivity_command_passes_a_written_clean_model(written, capsys):
    _, path = written
    assert cli.main(["passivity", str(path)]) == 0
    assert "passive" in capsys.readouterr().out


@pytest.mark.parametrize("content", [None, "{", '{"format": "nodred reduced model 1"}'],
                         ids=["missing", "not_json", "no_matrices"])
def test_the_passivity_command_fails_a_missing_or_garbled_file(written, tmp_path, capsys, content):
    _, clean = written
    path = tmp_path / "bad.json"
    if content is not None:
        path.write_text(content)
    assert cli.main(["passivity", str(path)]) == 1
    assert str(path) in capsys.readouterr().err
    assert cli.main(["passivity", str(clean), str(path)]) == 1
