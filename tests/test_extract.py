import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from nodred import cases, extract
from nodred.extract import ExtractError, KitCell

HERE = Path(__file__).parent
INPUTS = HERE / "cases" / "extract"
ROUTED_RES = INPUTS / "tiny_routed.res.ext"
ROUTED_EXT = INPUTS / "tiny_routed.ext"
BARE_EXT = INPUTS / "tiny_bare.ext"

TINY = cases.Case(name="tiny", driver="sky130_fd_sc_hd__dlclkp_2", driver_pin="GCLK",
                  sinks=(cases.Sink("sky130_fd_sc_hd__dfxbp_1", "CLK", 0, 7.5),),
                  trunk_layer="met2", trunk_width_um=0.14, segment_um=2.5)
PORTS = ["drv_GCLK", "s1_CLK"]
TAPS = ["trunk_1"]


def edited(tmp_path, source, old=None, new="", append=""):
    text = source.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / source.name
    path.write_text(text + append)
    return path


def line_of(path, fragment):
    return next(number for number, line in enumerate(path.read_text().splitlines(), 1) if fragment in line)


def tiny_network(routed_res=ROUTED_RES, routed_ext=ROUTED_EXT, bare_ext=BARE_EXT, taps=TAPS):
    return extract.network("nom", TINY, extract.read_ext(routed_ext), extract.read_res_ext(routed_res),
                           extract.read_ext(bare_ext), taps)


# reading

def test_read_ext():
    ext = extract.read_ext(ROUTED_EXT)
    assert ext.nodes == {"drv_GCLK": 120.0, "a_957_369#": 158.075, "a_2707_47#": 338.975}
    assert ext.equiv == [("drv_GCLK", "trunk_1"), ("drv_GCLK", "s1_CLK")]
    assert ext.caps[1] == ("a_2707_47#", "drv_GCLK", 3.0)
    assert extract.net_names(ext, "s1_CLK") == {"drv_GCLK", "trunk_1", "s1_CLK"}


def test_read_res_ext():
    res = extract.read_res_ext(ROUTED_RES)
    assert len(res.rnodes) == 10
    assert res.rnodes["trunk_1"] == (32.0, 1743, 816)
    assert res.resistors[3] == ("drv_GCLK.n0", "trunk_1", 15.2734)
    assert {"drv_GCLK.t0", "drv_GCLK.t1", "a_957_369.t5"} <= res.terminals
    assert "drv_GCLK.n3" not in res.terminals


@pytest.mark.parametrize("reader, source", [(extract.read_ext, ROUTED_EXT), (extract.read_res_ext, ROUTED_RES)])
def test_wrong_scale_fails(tmp_path, reader, source):
    path = edited(tmp_path, source, "scale 1000 1 500000", "scale 1000 1 250000")
    with pytest.raises(ExtractError, match=re.escape(f"{path}:{line_of(path, 'scale')}: expected 'scale 1000 1 500000'")):
        reader(path)


@pytest.mark.parametrize("reader, source", [(extract.read_ext, ROUTED_EXT), (extract.read_res_ext, ROUTED_RES)])
def test_missing_scale_fails(tmp_path, reader, source):
    path = edited(tmp_path, source, "scale 1000 1 500000\n")
    with pytest.raises(ExtractError, match=re.escape(f"{path}: expected 'scale 1000 1 500000', found None")):
        reader(path)


@pytest.mark.parametrize("reader, source, old, new", [
    (extract.read_ext, ROUTED_EXT, 'node "drv_GCLK" 2373 120', 'node "drv_GCLK" 2373 12O'),
    (extract.read_ext, ROUTED_EXT, 'cap "a_2707_47#" "drv_GCLK" 3', 'cap "a_2707_47#" "drv_GCLK"'),
    (extract.read_res_ext, ROUTED_RES, 'rnode "trunk_1" 0 32 1743 816 0', 'rnode "trunk_1" 0 32 1743.5 816 0'),
    (extract.read_res_ext, ROUTED_RES, 'resist "trunk_1" "drv_GCLK.n2" 8.92857', 'resist "trunk_1" "drv_GCLK.n2"'),
])
def test_unreadable_line_is_named(tmp_path, reader, source, old, new):
    path = edited(tmp_path, source, old, new)
    with pytest.raises(ExtractError, match=re.escape(f"{path}:{line_of(path, new)}: unreadable line: {new}")):
        reader(path)


@pytest.mark.parametrize("reader", [extract.read_ext, extract.read_res_ext])
def test_missing_file_fails(tmp_path, reader):
    with pytest.raises(ExtractError, match=re.escape(f"{tmp_path / 'none.ext'}: missing")):
        reader(tmp_path / "none.ext")


def test_rnode_named_twice_fails(tmp_path):
    path = edited(tmp_path, ROUTED_RES, append='rnode "trunk_1" 0 3 1800 816 0\n')
    with pytest.raises(ExtractError, match=re.escape(f"{path}:24: rnode trunk_1 is named twice")):
        extract.read_res_ext(path)


# cut at the pins

def test_cut_drops_cell_side():
    graph, attach, dropped = extract.cut(extract.read_res_ext(ROUTED_RES), PORTS, TAPS)
    assert attach == {"drv_GCLK": "drv_GCLK.n0", "s1_CLK": "drv_GCLK.n3"}
    assert set(graph) == {"drv_GCLK.n0", "trunk_1", "drv_GCLK.n2", "drv_GCLK.n3"}
    assert dropped == 6


def test_device_terminal_on_route_fails(tmp_path):
    device = ('device msubckt sky130_fd_pr__nfet_01v8 2243 47 2244 48  "w_n38_n48.t2" "drv_GCLK.n2" 60 0 '
              '"a_2200_47.t0" 84 4368,272 "a_2289_47.t0" 84 2268,138\n')
    path = edited(tmp_path, ROUTED_RES, append=device)
    with pytest.raises(ExtractError, match=re.escape("device terminals ['drv_GCLK.n2'] remain on the route")):
        extract.cut(extract.read_res_ext(path), PORTS, TAPS)


@pytest.mark.parametrize("ports, taps, missing", [
    (PORTS, ["trunk_1", "trunk_2"], "trunk_2"),
    (PORTS + ["s2_CLK"], TAPS, "s2_CLK"),
])
def test_label_off_the_network_fails(ports, taps, missing):
    with pytest.raises(ExtractError, match=f"label {missing} is not on the resistor network"):
        extract.cut(extract.read_res_ext(ROUTED_RES), ports, taps)


def test_label_apart_from_driver_fails(tmp_path):
    island = ('rnode "trunk_2" 0 3 4000 816 0\nrnode "drv_GCLK.n9" 0 3 4100 816 0\n'
              'resist "trunk_2" "drv_GCLK.n9" 8.92857\n')
    path = edited(tmp_path, ROUTED_RES, append=island)
    with pytest.raises(ExtractError, match=re.escape("['trunk_2'] are not connected to drv_GCLK")):
        extract.cut(extract.read_res_ext(path), PORTS, ["trunk_1", "trunk_2"])


def test_two_pins_on_one_node_fail(tmp_path):
    path = edited(tmp_path, ROUTED_RES, 'resist "s1_CLK" "drv_GCLK.n3"', 'resist "s1_CLK" "drv_GCLK.n0"')
    with pytest.raises(ExtractError, match="do not cut the net cleanly"):
        extract.cut(extract.read_res_ext(path), PORTS, TAPS)


# network

def test_route_capacitance_is_routed_less_bare_pins():
    net = tiny_network()

    # routed 120 + 7.5 + 3, bare pins 20 + 2.5 and 15 + 1, the 0.4 between the pins left out
    assert net.route_af == (120 + 7.5 + 3) - ((20 + 2.5) + (15 + 1))
    assert net.coupling == {"a_957_369#": 7.5 - 2.5, "a_2707_47#": 3 - 1}
    assert net.dropped == 6


def test_route_capacitance_spread_by_rnode_area():
    net = tiny_network()
    weights = {"drv_GCLK": 4, "trunk_1": 32, "n1": 8, "s1_CLK": 20}
    assert set(net.capacitors) == set(weights)
    for node, weight in weights.items():
        assert net.capacitors[node] == pytest.approx(92e-18 * weight / 64, rel=1e-15)
    assert math.fsum(net.capacitors.values()) == pytest.approx(net.route_af * 1e-18, rel=1e-15)


def test_network_renames_and_keeps_route_resistors():
    net = tiny_network()
    assert net.ports == PORTS
    assert len(net.resistors) == 3
    assert {(frozenset((a, b)), ohms) for a, b, ohms in net.resistors} == {
        (frozenset(("drv_GCLK", "trunk_1")), 15.2734),
        (frozenset(("trunk_1", "n1")), 8.92857),
        (frozenset(("n1", "s1_CLK")), 15.8046),
    }


def test_network_ignores_resistor_order_and_direction(tmp_path):
    lines = ROUTED_RES.read_text().splitlines()
    resistors = [line for line in lines if line.startswith("resist ")]
    flipped = [re.sub(r"^resist (\S+) (\S+) ", r"resist \2 \1 ", line) for line in reversed(resistors)]
    path = tmp_path / ROUTED_RES.name
    path.write_text("\n".join([line for line in lines if not line.startswith("resist ")] + flipped) + "\n")
    assert tiny_network(routed_res=path).resistors == tiny_network().resistors


def test_network_ignores_hash_seed():
    script = (f"from nodred import extract\nfrom nodred.cases import Case, Sink\n"
              f"net = extract.network('nom', {TINY!r}, extract.read_ext({str(ROUTED_EXT)!r}), "
              f"extract.read_res_ext({str(ROUTED_RES)!r}), extract.read_ext({str(BARE_EXT)!r}), {TAPS!r})\n"
              "print(net.resistors, sorted(net.capacitors.items()))\n")
    outputs = set()
    for seed in range(6):
        done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=HERE.parent,
                              env=os.environ | {"PYTHONHASHSEED": str(seed)})
        assert done.returncode == 0, done.stderr
        outputs.add(done.stdout)
    assert len(outputs) == 1


def test_route_adding_nothing_fails(tmp_path):
    bare = edited(tmp_path, BARE_EXT, 'node "drv_GCLK" 1151 20 ', 'node "drv_GCLK" 1151 112 ')
    with pytest.raises(ExtractError, match=re.escape(f"{ROUTED_EXT}: the route adds 0 aF")):
        tiny_network(bare_ext=bare)


def test_route_adding_half_an_attofarad_passes(tmp_path):
    bare = edited(tmp_path, BARE_EXT, 'node "drv_GCLK" 1151 20 ', 'node "drv_GCLK" 1151 111.5 ')
    assert tiny_network(bare_ext=bare).route_af == 0.5


def test_pins_sharing_a_net_before_routing_fail(tmp_path):
    bare = edited(tmp_path, BARE_EXT, append='equiv "drv_GCLK" "s1_CLK"\n')
    with pytest.raises(ExtractError, match=re.escape(f"{bare}: two pins share a net before routing")):
        tiny_network(bare_ext=bare)


def test_port_off_the_routed_net_fails(tmp_path):
    routed = edited(tmp_path, ROUTED_EXT, 'equiv "drv_GCLK" "s1_CLK"\n')
    with pytest.raises(ExtractError, match=re.escape(f"{routed}: ['s1_CLK'] are not on the routed net")):
        tiny_network(routed_ext=routed)


def test_route_node_without_rnode_line_fails(tmp_path):
    path = edited(tmp_path, ROUTED_RES, 'rnode "drv_GCLK.n2" 0 8 2243 816 0\n')
    with pytest.raises(ExtractError, match=re.escape("no rnode line for ['drv_GCLK.n2']")):
        tiny_network(routed_res=path)


# pin site

# spacings in 5 nm units: metal1 to the via pad 28 (0.14 um), mcon to the pin square 38 (0.19 um)
SITE = (100, 100, 134, 134)


def beside(side, gap, box):
    x1, y1, x2, y2 = box
    return {"left": (x1 - gap - 50, y1, x1 - gap, y2),
            "right": (x2 + gap, y1, x2 + gap + 50, y2),
            "below": (x1, y1 - gap - 50, x2, y1 - gap),
            "above": (x1, y2 + gap, x2, y2 + gap + 50)}[side]


def cell(sites, metal1=(), mcon=()):
    return KitCell("handmade", 460, {"CLK": list(sites)}, list(metal1), list(mcon))


def pad(site):
    return (site[0] - extract.PAD_X, site[1] - extract.PAD_Y, site[2] + extract.PAD_X, site[3] + extract.PAD_Y)


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
def test_metal1_at_spacing_passes(side):
    assert extract.pin_site(cell([SITE], metal1=[beside(side, 28, pad(SITE))]), "CLK") == SITE


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
def test_metal1_just_inside_spacing_fails(side):
    with pytest.raises(ExtractError, match="handmade: no site of pin CLK leaves room for a via stack"):
        extract.pin_site(cell([SITE], metal1=[beside(side, 27, pad(SITE))]), "CLK")


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
def test_mcon_spacing(side):
    assert extract.pin_site(cell([SITE], mcon=[beside(side, 38, SITE)]), "CLK") == SITE
    with pytest.raises(ExtractError, match="no site of pin CLK"):
        extract.pin_site(cell([SITE], mcon=[beside(side, 37, SITE)]), "CLK")


def test_every_site_clashing_fails():
    high = (100, 300, 134, 334)
    metal1 = [beside("left", 10, pad(SITE)), beside("right", 0, pad(high))]
    with pytest.raises(ExtractError, match="no site of pin CLK"):
        extract.pin_site(cell([SITE, high], metal1=metal1), "CLK")


def test_pin_without_site_fails():
    with pytest.raises(ExtractError, match="no site of pin GATE"):
        extract.pin_site(cell([SITE]), "GATE")


@pytest.mark.parametrize("order", [1, -1])
def test_site_nearest_channel_is_picked(order):
    high, right = (100, 300, 134, 334), (300, 100, 334, 134)
    assert extract.pin_site(cell([SITE, high][::order]), "CLK") == high
    assert extract.pin_site(cell([SITE, right][::order]), "CLK") == SITE
    assert extract.pin_site(cell([SITE, high][::order], metal1=[beside("above", 20, pad(high))]), "CLK") == SITE


# placement

def placed_case(taps, width=0.14, segment=10.0, row=1):
    sinks = tuple(cases.Sink("sky130_fd_sc_hd__dfxbp_1", "CLK", row, tap) for tap in taps)
    return cases.Case(name="plan", driver="sky130_fd_sc_hd__dlclkp_2", driver_pin="GCLK", sinks=sinks,
                      trunk_layer="met2", trunk_width_um=width, segment_um=segment)


def sink_width_um():
    return extract.read_kit_cell("sky130_fd_sc_hd__dfxbp_1").width * extract.UNIT_UM


@pytest.mark.parametrize("order", [1, -1])
def test_abutting_sinks_pass(order):
    taps = [20.0, round(20.0 + sink_width_um(), 3)][::order]
    layout_plan = extract.plan(placed_case(taps))
    origin = layout_plan.placed[0].tap[0]
    for one, tap in zip(layout_plan.placed[1:], taps):
        assert abs(one.tap[0] - origin - tap / extract.UNIT_UM) <= extract.SITE / 2


@pytest.mark.parametrize("order", [1, -1])
def test_overlapping_sinks_fail(order):
    taps = [20.0, round(20.0 + sink_width_um() - 0.46, 3)][::order]
    with pytest.raises(ExtractError, match=r"plan: s\d_CLK and s\d_CLK overlap in row 1"):
        extract.plan(placed_case(taps))


def test_sink_over_driver_fails():
    with pytest.raises(ExtractError, match="plan: drv_GCLK and s1_CLK overlap in row 0"):
        extract.plan(placed_case([0.5], row=0))


@pytest.mark.parametrize("width, message", [
    (0.142, "0.142 um is off the 5 nm grid"),
    (0.145, "plan: trunk width must be an even number of 5 nm units"),
])
def test_trunk_width_off_grid_fails(width, message):
    with pytest.raises(ExtractError, match=message):
        extract.plan(placed_case([20.0], width=width))


def test_trunk_width_on_grid_passes():
    trunk = extract.plan(placed_case([20.0], width=0.15)).trunk
    assert trunk[3] - trunk[1] == 30


@pytest.mark.parametrize("taps, segment", [([20.002], 10.0), ([20.0], 10.001)])
def test_tap_or_pitch_off_grid_fails(taps, segment):
    with pytest.raises(ExtractError, match="off the 5 nm grid"):
        extract.plan(placed_case(taps, segment=segment))


# magic

def test_build_repeats_committed_fixture(tmp_path):
    case = cases.load()["seg_met2_100um"]
    fixture = tmp_path / "seg_met2_100um.spice"
    extract.build(case, tmp_path / "layout", fixture)
    assert fixture.read_text().splitlines() == (HERE / "cases" / "seg_met2_100um.spice").read_text().splitlines()


# loops

def looped_case(start=20.0, end=60.0, offset=0.6, taps=(30.0, 80.0)):
    sinks = tuple(cases.Sink("sky130_fd_sc_hd__dfxbp_1", "CLK", 1, tap) for tap in taps)
    return cases.Case(name="ring", driver="sky130_fd_sc_hd__dlclkp_2", driver_pin="GCLK", sinks=sinks,
                      trunk_layer="met1", trunk_width_um=0.14, segment_um=10.0,
                      loop={"start_um": start, "end_um": end, "offset_um": offset})


def test_a_loop_adds_a_wire_below_the_trunk_and_two_straps():
    layout_plan = extract.plan(looped_case())
    wire, *straps = layout_plan.shunt
    origin = layout_plan.placed[0].tap[0]
    assert (wire[0] + 14, wire[2] - 14) == (origin + 4000, origin + 12000)
    assert (wire[1] + wire[3]) // 2 == extract.TRUNK_Y - 120
    assert [(strap[0] + 14, strap[3]) for strap in straps] == [(origin + 4000, extract.TRUNK_Y),
                                                               (origin + 12000, extract.TRUNK_Y)]
    plain = extract.plan(placed_case([30.0, 80.0]))
    assert layout_plan.route_um == pytest.approx(plain.route_um + 40.0 + 0.14 + 2 * (120 + 14) * extract.UNIT_UM)
    assert "wire metal1" in extract.case_script(layout_plan).split("extract_bare")[1]


@pytest.mark.parametrize("offset, fails", [(0.37, False), (0.365, True), (0.91, False), (0.915, True)])
def test_a_loop_offset_at_and_past_the_channel_edges(offset, fails):
    if fails:
        with pytest.raises(ExtractError, match="leaves the channel"):
            extract.plan(looped_case(offset=offset))
    else:
        assert extract.plan(looped_case(offset=offset)).shunt


def test_a_strap_on_a_via_pad_fails():
    with pytest.raises(ExtractError, match="a loop strap at 30 um touches a via pad"):
        extract.plan(looped_case(start=30.0))


def test_labels_keep_clear_of_the_straps():
    layout_plan = extract.plan(looped_case())
    origin = layout_plan.placed[0].tap[0]
    joins = [origin + 4000, origin + 12000]
    assert all(abs(x - join) > 2000 // 4 + extract.STUB for _, x, _ in layout_plan.labels for join in joins)


def test_build_repeats_committed_loop_fixture(tmp_path):
    case = cases.load()["dlclkp2_loop_fan4_300um"]
    fixture = tmp_path / f"{case.name}.spice"
    extract.build(case, tmp_path / "layout", fixture)
    assert fixture.read_text().splitlines() == (HERE / "cases" / f"{case.name}.spice").read_text().splitlines()
