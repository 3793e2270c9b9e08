import pytest

from nodred.characterise import grid

SLEWS = [10e-12, 40e-12, 200e-12]
LOADS = [1e-15, 5e-15, 20e-15, 50e-15]


def plane(slew, load):
    return 1e-10 + 0.3 * slew + 2e3 * load + 4e12 * slew * load


def table_of(function, slews=SLEWS, loads=LOADS):
    return [[function(slew, load) for load in loads] for slew in slews]


# interpolation, on a table whose corners all differ

@pytest.mark.parametrize("slew, load", [(25e-12, 3e-15), (120e-12, 35e-15), (150e-12, 2e-15), (11e-12, 49e-15)])
def test_a_bilinear_surface_is_interpolated_exactly_off_the_grid_in_both_axes(slew, load):
    assert grid.interpolate(SLEWS, LOADS, table_of(plane), slew, load) == pytest.approx(plane(slew, load), rel=1e-12)


def test_the_last_interval_interpolates_between_its_own_ends():
    table = table_of(lambda slew, load: slew * 1e3 + load * 1e9 + (slew > 100e-12) * 7.0)
    # between 40 and 200 ps the step lies inside the interval, so the value is the straight line
    low, high = table[1][3], table[2][3]
    assert grid.interpolate(SLEWS, LOADS, table, 120e-12, 50e-15) == pytest.approx((low + high) / 2, rel=1e-12)


def test_grid_points_return_their_own_values():
    table = table_of(lambda slew, load: slew ** 0.5 + load ** 0.3)
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert grid.interpolate(SLEWS, LOADS, table, slew, load) == pytest.approx(table[i][j], rel=1e-12)


def test_beyond_the_axes_the_end_intervals_extrapolate():
    assert grid.interpolate(SLEWS, LOADS, table_of(plane), 400e-12, 80e-15) == pytest.approx(plane(400e-12, 80e-15))
    assert grid.interpolate(SLEWS, LOADS, table_of(plane), 1e-12, 0.0) == pytest.approx(plane(1e-12, 0.0))


def test_the_axes_are_not_swapped():
    table = table_of(lambda slew, load: slew * 1e9)
    assert grid.interpolate(SLEWS, LOADS, table, 40e-12, 1e-15) == pytest.approx(0.04)


@pytest.mark.parametrize("axis, message", [([1.0], "two"), ([1.0, 1.0], "rise"), ([2.0, 1.0], "rise"),
                                           ([-1.0, 1.0], "below zero")])
def test_a_bad_axis_fails(axis, message):
    with pytest.raises(grid.GridError, match=message):
        grid.interpolate(axis, LOADS, [[0.0] * 4] * len(axis), 1.0, 1e-15)


def test_a_table_that_does_not_fit_its_axes_fails():
    with pytest.raises(grid.GridError, match="does not fit"):
        grid.interpolate(SLEWS, LOADS, table_of(plane)[:2], 20e-12, 2e-15)


# tolerance at the centres

def centre_table(function, slews=SLEWS, loads=LOADS):
    return [[function(slew, load) for load in grid.centres(loads)] for slew in grid.centres(slews)]


def test_a_centre_just_past_two_percent_misses_and_one_just_inside_passes():
    flat = table_of(lambda slew, load: 1e-9)
    inside = centre_table(lambda slew, load: 1e-9 / (1 - 0.0199))
    outside = centre_table(lambda slew, load: 1e-9 / (1 - 0.0201))
    assert grid.misses(SLEWS, LOADS, {"cell_rise": flat}, {"cell_rise": inside}) == []
    found = grid.misses(SLEWS, LOADS, {"cell_rise": flat}, {"cell_rise": outside})
    assert len(found) == 6 and all(miss.table == "cell_rise" for miss in found)


def test_a_small_value_is_held_to_the_floor():
    flat = table_of(lambda slew, load: 10e-12)
    assert grid.misses(SLEWS, LOADS, {"slew": flat}, {"slew": centre_table(lambda s, l: 10.79e-12)}) == []
    assert len(grid.misses(SLEWS, LOADS, {"slew": flat}, {"slew": centre_table(lambda s, l: 10.81e-12)})) == 6


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_worst_centre_is_named_whichever_table_comes_first(order):
    flat = table_of(lambda slew, load: 1e-9)
    errors = {"a": 0.01, "b": 0.03}
    centres = {name: centre_table(lambda s, l, e=errors[name]: 1e-9 * (1 + e)) for name in order}
    worst = grid.worst(SLEWS, LOADS, {name: flat for name in order}, centres)
    assert worst.table == "b" and worst.of_tolerance == pytest.approx(0.03 / 1.03 / 0.02, rel=1e-9)


def test_the_worst_centre_within_a_table_is_the_largest():
    flat = table_of(lambda slew, load: 1e-9)
    centres = centre_table(lambda slew, load: 1e-9 * (1.05 if (slew > 100e-12 and load < 4e-15) else 1.001))
    worst = grid.worst(SLEWS, LOADS, {"t": flat}, {"t": centres})
    assert worst.slew == pytest.approx(120e-12) and worst.load == pytest.approx(3e-15)


# refinement

def test_a_bend_along_the_slew_axis_adds_a_slew_point_only():
    table = table_of(lambda slew, load: (slew * 1e10) ** 2 + load * 1e12)
    centres = centre_table(lambda slew, load: (slew * 1e10) ** 2 + load * 1e12)
    found = grid.misses(SLEWS, LOADS, {"t": table}, {"t": centres})
    slews, loads = grid.refine(SLEWS, LOADS, {"t": table}, found)
    assert loads == LOADS and len(slews) > len(SLEWS)


def test_a_bend_along_the_load_axis_adds_a_load_point_only():
    table = table_of(lambda slew, load: slew * 1e9 + (load * 1e14) ** 2)
    centres = centre_table(lambda slew, load: slew * 1e9 + (load * 1e14) ** 2)
    found = grid.misses(SLEWS, LOADS, {"t": table}, {"t": centres})
    slews, loads = grid.refine(SLEWS, LOADS, {"t": table}, found)
    assert slews == SLEWS and len(loads) > len(LOADS)
