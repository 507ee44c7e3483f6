"""Bicubic table tests"""

import timeit

import numpy as np
import pytest
from scipy.interpolate import CubicSpline

from aft_clock.surrogate import SurrogateError
from aft_clock.surrogate.interpolate import Bicubic, Joint, OutsideTable, TableError, merge

# Non-uniform grids; the last interval of each axis is the narrowest
X = np.array([-0.1, 0.15, 0.6, 0.95, 1.4, 1.7, 1.9])
Y = np.array([-0.1, 0.3, 0.55, 1.1, 1.6, 1.75])

# Coefficients c[k, p, q] of x^p y^q for two made-up bicubic tables
COEFFICIENTS = np.array([
    [[0.3, -1.1, 0.7, 0.25], [1.3, 0.4, -0.6, 0.15], [-0.8, 0.35, 0.2, -0.05], [0.45, -0.12, 0.09, 0.03]],
    [[-2.0, 0.5, 0.33, -0.4], [0.7, -1.5, 0.1, 0.2], [0.25, 0.6, -0.45, 0.07], [-0.3, 0.05, 0.11, -0.02]],
])


def polynomial(x, y, along_x=0, along_y=0):
    """Values or first derivatives of the COEFFICIENTS tables, shaped (2, n)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    powers_x = np.stack([p * x ** max(p - 1, 0) if along_x else x ** p for p in range(4)])
    powers_y = np.stack([q * y ** max(q - 1, 0) if along_y else y ** q for q in range(4)])
    return np.einsum("kpq,p...,q...->k...", COEFFICIENTS, powers_x, powers_y)


def polynomial_tables():
    grid_x, grid_y = np.meshgrid(X, Y, indexing="ij")
    return Bicubic(X, Y, polynomial(grid_x, grid_y), ["first", "second"], axes=("vd", "vi"), label="driver")


def off_grid_points():
    """Points off the grid in both axes, inside the last interval of each axis and at the far corner."""
    rng = np.random.default_rng(7)
    inside_x = rng.uniform(X[0], X[-1], 40)
    inside_y = rng.uniform(Y[0], Y[-1], 40)
    last_x = np.array([1.71, 1.83, 1.899, 1.75])
    last_y = np.array([0.2, 1.62, 1.749, 1.7])
    return np.concatenate([inside_x, last_x, rng.uniform(X[0], X[-1], 4), [X[-1]]]), \
        np.concatenate([inside_y, rng.uniform(Y[0], Y[-1], 4), last_y, [Y[-1]]])


# Exactness on a bicubic polynomial

def test_corners_all_differ():
    grid_x, grid_y = np.meshgrid(X, Y, indexing="ij")
    values = polynomial(grid_x, grid_y)
    for table in values:
        corners = [table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]]
        assert len(set(np.round(corners, 12))) == 4, corners


def test_polynomial_exact_off_grid_and_in_last_interval():
    tables = polynomial_tables()
    x, y = off_grid_points()
    print("checking %d points off the grid, %d of them in a last interval" % (x.size, 9))
    value, by_x, by_y = tables(x, y)
    assert value.shape == by_x.shape == by_y.shape == (2, x.size)
    np.testing.assert_allclose(value, polynomial(x, y), rtol=0, atol=1e-12)
    np.testing.assert_allclose(by_x, polynomial(x, y, along_x=1), rtol=0, atol=1e-11)
    np.testing.assert_allclose(by_y, polynomial(x, y, along_y=1), rtol=0, atol=1e-11)


def test_polynomial_exact_at_every_node():
    tables = polynomial_tables()
    grid_x, grid_y = np.meshgrid(X, Y, indexing="ij")
    x, y = grid_x.ravel(), grid_y.ravel()
    value, by_x, by_y = tables(x, y)
    np.testing.assert_allclose(value, polynomial(x, y), rtol=0, atol=1e-12)
    np.testing.assert_allclose(by_x, polynomial(x, y, along_x=1), rtol=0, atol=1e-11)
    np.testing.assert_allclose(by_y, polynomial(x, y, along_y=1), rtol=0, atol=1e-11)


def test_last_interval_only_in_x_and_only_in_y():
    tables = polynomial_tables()
    x = np.array([1.8, 1.8, 0.4, 1.88])
    y = np.array([0.7, 1.7, 1.72, 1.74])
    value, by_x, by_y = tables(x, y)
    np.testing.assert_allclose(value, polynomial(x, y), rtol=0, atol=1e-12)
    np.testing.assert_allclose(by_x, polynomial(x, y, along_x=1), rtol=0, atol=1e-11)
    np.testing.assert_allclose(by_y, polynomial(x, y, along_y=1), rtol=0, atol=1e-11)


def test_scalar_point():
    tables = polynomial_tables()
    value, by_x, by_y = tables(0.77, 1.31)
    assert value.shape == (2, 1)
    np.testing.assert_allclose(value[:, 0], polynomial(0.77, 1.31), atol=1e-12)


# The tensor-product not-a-knot spline

def tensor_spline(x, y, table, point_x, point_y):
    """Reference: not-a-knot spline along y at every x node, then along x."""
    along_y = CubicSpline(y, table, axis=1)(point_y)
    return np.array([CubicSpline(x, along_y[:, n])(px) for n, px in enumerate(point_x)])


def test_matches_tensor_product_spline_of_a_smooth_table():
    grid_x, grid_y = np.meshgrid(X, Y, indexing="ij")
    table = np.sin(2.1 * grid_x) * np.exp(0.7 * grid_y) + np.tanh(3.0 * (grid_x - grid_y))
    tables = Bicubic(X, Y, table[None], ["current"])
    x, y = off_grid_points()
    print("comparing with a spline along y and then along x at %d points" % x.size)
    np.testing.assert_allclose(tables(x, y)[0][0], tensor_spline(X, Y, table, x, y), rtol=0, atol=1e-12)


def test_second_derivative_one_sided_limits_agree_at_nodes():
    # One-sided differences of the slope over 1 uV differ by about 1e-6 times d3f/dx3, far below
    # the jump that a spline without a continuous second derivative would show
    grid_x, grid_y = np.meshgrid(X, Y, indexing="ij")
    table = np.cos(1.7 * grid_x + 0.4 * grid_y) * (1 + grid_y ** 2)
    tables = Bicubic(X, Y, table[None], ["current"])
    step = 1e-6
    for node in X[1:-1]:
        x = np.array([node - step, node, node + step])
        slope = tables(x, np.full(3, 0.81))[1][0]
        left = (slope[1] - slope[0]) / step
        right = (slope[2] - slope[1]) / step
        print("x = %.2f: d2f/dx2 %.6f from the left, %.6f from the right" % (node, left, right))
        assert abs(left - right) < 1e-3 * max(1.0, abs(left)), "d2f/dx2 jumps at x = %g" % node
    for node in Y[1:-1]:
        y = np.array([node - step, node, node + step])
        slope = tables(np.full(3, 1.23), y)[2][0]
        left = (slope[1] - slope[0]) / step
        right = (slope[2] - slope[1]) / step
        assert abs(left - right) < 1e-3 * max(1.0, abs(left)), "d2f/dy2 jumps at y = %g" % node


# Points outside the grid

@pytest.mark.parametrize("axis, edge, sign", [(0, 0, -1), (0, -1, 1), (1, 0, -1), (1, -1, 1)],
                         ids=["below x", "above x", "below y", "above y"])
def test_point_just_past_each_edge_raises(axis, edge, sign):
    tables = polynomial_tables()
    grids = (X, Y)
    past = grids[axis][edge] + sign * 1e-9
    x = np.array([0.5, 0.7])
    y = np.array([0.9, 1.2])
    (x if axis == 0 else y)[1] = past
    with pytest.raises(OutsideTable) as caught:
        tables(x, y)
    message = str(caught.value)
    assert "driver" in message and ("vd" if axis == 0 else "vi") in message
    assert ("%.6g" % past) in message
    assert caught.value.axis == ("vd" if axis == 0 else "vi")
    assert caught.value.values == pytest.approx((past,))


def test_points_on_each_edge_pass():
    tables = polynomial_tables()
    x = np.array([X[0], X[-1], 0.5, 0.5])
    y = np.array([1.0, 1.0, Y[0], Y[-1]])
    np.testing.assert_allclose(tables(x, y)[0], polynomial(x, y), atol=1e-12)


def test_not_a_number_point_raises():
    with pytest.raises(OutsideTable, match="nan"):
        polynomial_tables()(np.array([0.5, np.nan]), np.array([0.5, 0.5]))


def test_unequal_point_shapes_raise():
    with pytest.raises(TableError, match="shapes"):
        polynomial_tables()(np.array([0.5, 0.6]), np.array([0.5]))


# Garbled tables

def good_table():
    return np.ones((1, X.size, Y.size))


@pytest.mark.parametrize("x, y, tables, names, match", [
    (X[::-1], Y, good_table(), ["a"], "not strictly increasing"),
    (np.array([-0.1, 0.2, 0.2, 0.9, 1.9, 2.0, 2.1]), Y, good_table(), ["a"], "not strictly increasing"),
    (X, Y, np.ones((1, Y.size, X.size)), ["a"], "shape"),
    (X, Y, np.ones((X.size, Y.size)), ["a"], "shape"),
    (X, Y, good_table(), ["a", "b"], "shape"),
    (X, Y, np.where(np.arange(Y.size) == 3, np.nan, good_table()), ["a"], "not finite"),
    (np.where(np.arange(X.size) == 2, np.nan, X), Y, good_table(), ["a"], "not finite"),
    (X[:3], Y, np.ones((1, 3, Y.size)), ["a"], "at least 4"),
    (X, Y[:3], np.ones((1, X.size, 3)), ["a"], "at least 4"),
    (X, Y, np.ones((2, X.size, Y.size)), ["a", "a"], "repeat"),
    (X, Y, good_table(), [""], "non-empty"),
    (X, Y, "garbled", ["a"], "numeric"),
], ids=["reversed axis", "repeated node", "swapped shape", "two dimensions", "names and tables",
        "nan in table", "nan in axis", "three x points", "three y points", "repeated name", "empty name",
        "text"])
def test_garbled_tables_fail(x, y, tables, names, match):
    with pytest.raises(TableError, match=match):
        Bicubic(x, y, tables, names)


def test_four_points_are_enough():
    x = np.array([0.0, 0.5, 1.2, 1.8])
    y = np.array([0.1, 0.4, 1.0, 1.7])
    grid_x, grid_y = np.meshgrid(x, y, indexing="ij")
    tables = Bicubic(x, y, polynomial(grid_x, grid_y), ["first", "second"])
    points = (np.array([0.3, 1.75]), np.array([1.65, 0.2]))
    np.testing.assert_allclose(tables(*points)[0], polynomial(*points), atol=1e-12)


def test_unknown_table_name_fails():
    with pytest.raises(TableError, match="no table miller_in"):
        polynomial_tables().index("miller_in")


def test_errors_are_surrogate_errors():
    assert issubclass(TableError, SurrogateError) and issubclass(OutsideTable, SurrogateError)


# Merged table sets

def merge_sets():
    fine_x = np.linspace(-0.1, 1.9, 21)
    fine_y = np.linspace(-0.1, 1.9, 17)
    coarse_x = np.array([-0.2, 0.4, 0.9, 1.3, 2.0])
    coarse_y = np.array([-0.1, 0.35, 0.8, 1.45, 1.8])
    grid_x, grid_y = np.meshgrid(fine_x, fine_y, indexing="ij")
    current = Bicubic(fine_x, fine_y, [np.sin(grid_x) * grid_y ** 2], ["current"], axes=("vi", "vo"))
    grid_x, grid_y = np.meshgrid(coarse_x, coarse_y, indexing="ij")
    capacitance = Bicubic(coarse_x, coarse_y, polynomial(grid_x, grid_y), ["miller", "output"], axes=("vi", "vo"))
    return current, capacitance


def test_merge_reproduces_each_set_on_the_shared_range():
    current, capacitance = merge_sets()
    merged = merge([current, capacitance], label="output")
    assert merged.names == ("current", "miller", "output")
    np.testing.assert_allclose(merged.bounds, [[-0.1, 1.9], [-0.1, 1.8]])
    rng = np.random.default_rng(3)
    x = np.concatenate([rng.uniform(-0.1, 1.9, 30), [1.88, 1.5, -0.1, 1.9]])
    y = np.concatenate([rng.uniform(-0.1, 1.8, 30), [0.9, 1.78, -0.1, 1.8]])
    print("merged grid %d by %d" % (merged.x.size, merged.y.size))
    value, by_x, by_y = merged(x, y)
    for rows, tables in ((slice(0, 1), current), (slice(1, 3), capacitance)):
        expected = tables(x, y)
        np.testing.assert_allclose(value[rows], expected[0], rtol=0, atol=1e-11)
        np.testing.assert_allclose(by_x[rows], expected[1], rtol=0, atol=1e-10)
        np.testing.assert_allclose(by_y[rows], expected[2], rtol=0, atol=1e-10)


def test_merge_outside_shared_range_raises():
    merged = merge(merge_sets(), label="output")
    with pytest.raises(OutsideTable, match="output: vo"):
        merged(np.array([0.5]), np.array([1.85]))


def test_merge_of_disjoint_sets_fails():
    current, _ = merge_sets()
    far = Bicubic(np.array([2.0, 2.1, 2.2, 2.3]), np.array([0.0, 0.5, 1.0, 1.5]), np.ones((1, 4, 4)), ["far"],
                  axes=("vi", "vo"))
    with pytest.raises(TableError, match="share no range of vi"):
        merge([current, far])


def test_merge_of_different_axes_fails():
    current, capacitance = merge_sets()
    other = Bicubic(capacitance.x, capacitance.y, np.ones((1, 5, 5)), ["input"], axes=("vd", "vi"))
    with pytest.raises(TableError, match="different axes"):
        merge([current, other])


def test_merge_of_repeated_names_fails():
    current, _ = merge_sets()
    with pytest.raises(TableError, match="repeat"):
        merge([current, current])


def test_merge_of_nothing_fails():
    with pytest.raises(TableError):
        merge([])


# Joint evaluation of several sets

def test_joint_matches_each_set():
    current, capacitance = merge_sets()
    driver = polynomial_tables()
    joint = Joint([driver, current, capacitance])
    rng = np.random.default_rng(11)
    points = [(rng.uniform(X[0], X[-1], 5), rng.uniform(Y[0], Y[-1], 5)),
              (np.array([1.9, -0.1, 0.33]), np.array([1.9, 0.77, -0.1])),
              (rng.uniform(-0.2, 2.0, 4), rng.uniform(-0.1, 1.8, 4))]
    results = joint(*points)
    assert joint.width == 2
    for tables, (x, y), result in zip((driver, current, capacitance), points, results):
        k = len(tables.names)
        np.testing.assert_allclose(result[:, :, :k], tables._evaluate(x, y), rtol=0, atol=1e-12)
        assert np.all(result[:, :, k:] == 0.0)


def test_joint_names_the_set_that_a_point_leaves():
    current, capacitance = merge_sets()
    joint = Joint([current, capacitance])
    with pytest.raises(OutsideTable, match="miller/output: vo = 1.9"):
        joint((np.array([0.5]), np.array([1.9])), (np.array([0.5]), np.array([1.9])))


def test_joint_with_wrong_number_of_point_sets_fails():
    with pytest.raises(TableError, match="2 table sets got 1"):
        Joint(merge_sets())((np.array([0.5]), np.array([0.5])))


# Work of one evaluation

def test_one_pass_for_49_points_and_4_tables():
    """The time per call is printed; what is held is that all points and tables come from one
    vectorised pass, which the shapes show."""
    grid = np.linspace(-0.1, 1.9, 39)
    grid_x, grid_y = np.meshgrid(grid, grid, indexing="ij")
    tables = Bicubic(grid, grid, np.stack([np.sin(grid_x + k * grid_y) for k in range(4)]), list("abcd"))
    rng = np.random.default_rng(5)
    x = rng.uniform(-0.1, 1.9, 49)
    y = rng.uniform(-0.1, 1.9, 49)
    calls = 2000
    best = min(timeit.repeat(lambda: tables(x, y), number=calls, repeat=5)) / calls
    print("49 points, 4 tables of 39 by 39: %.1f us per call (best of 5 runs of %d)" % (best * 1e6, calls))
    value, along_x, along_y = tables(x, y)
    assert value.shape == along_x.shape == along_y.shape == (4, 49)
    assert np.allclose(value[2], np.sin(x + 2 * y), atol=1e-5)
