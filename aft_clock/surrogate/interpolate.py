"""Bicubic table interpolation"""

import numpy as np
from scipy.interpolate import CubicSpline

from . import SurrogateError

MINIMUM_POINTS = 4

# Grid nodes of two table sets closer than this fraction of the span are taken as one node
NODE_MERGE = 1e-9

# Hermite basis: coefficients of 1, u, u^2, u^3 from f(0), f(1), f'(0), f'(1)
HERMITE = np.array([[1.0, 0.0, 0.0, 0.0],
                    [0.0, 0.0, 1.0, 0.0],
                    [-3.0, 3.0, -2.0, -1.0],
                    [2.0, -2.0, 1.0, 1.0]])


class TableError(SurrogateError):
    pass


class OutsideTable(SurrogateError):
    halvings = None

    def __init__(self, message, label=None, axis=None, values=()):
        super().__init__(message)
        self.label = label
        self.axis = axis
        self.values = tuple(values)


def _axis(values, name, label):
    try:
        axis = np.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError("table set %s: axis %s is not numeric (%s)" % (label, name, error)) from None
    if axis.ndim != 1:
        raise TableError("table set %s: axis %s has shape %s, not one dimension" % (label, name, axis.shape))
    if axis.size < MINIMUM_POINTS:
        raise TableError("table set %s: axis %s has %d points, at least %d are needed"
                         % (label, name, axis.size, MINIMUM_POINTS))
    if not np.all(np.isfinite(axis)):
        raise TableError("table set %s: axis %s holds a value that is not finite" % (label, name))
    steps = np.diff(axis)
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0))
        raise TableError("table set %s: axis %s is not strictly increasing at %.6g, %.6g"
                         % (label, name, axis[where], axis[where + 1]))
    return axis


def _patches(x, y, f, fx, fy, fxy):
    """Coefficients a[p, q] of u^p w^q for every cell, shaped (cells, 4 k, 4) with rows (p, k)."""
    nx, ny = x.size, y.size
    hx = np.diff(x)[None, :, None]
    hy = np.diff(y)[None, None, :]
    sources = {(False, False): f, (True, False): fx, (False, True): fy, (True, True): fxy}
    corners = np.empty((f.shape[0], nx - 1, ny - 1, 4, 4))
    for row in range(4):
        lower, along_x = row % 2, row >= 2
        for column in range(4):
            left, along_y = column % 2, column >= 2
            block = sources[along_x, along_y][:, lower:lower + nx - 1, left:left + ny - 1]
            scale = (hx if along_x else 1.0) * (hy if along_y else 1.0)
            corners[..., row, column] = block * scale
    coefficients = HERMITE @ corners @ HERMITE.T
    return np.ascontiguousarray(coefficients.transpose(1, 2, 3, 0, 4).reshape(-1, 4 * f.shape[0], 4))


class Bicubic:
    """Tensor-product not-a-knot cubic spline of k tables on one rectilinear grid."""

    def __init__(self, x, y, tables, names, axes=("x", "y"), label=None):
        names, axes, label = _labels(names, axes, label)
        x = _axis(x, axes[0], label)
        y = _axis(y, axes[1], label)
        try:
            tables = np.array(tables, dtype=float)
        except (TypeError, ValueError) as error:
            raise TableError("table set %s: tables are not numeric (%s)" % (label, error)) from None
        if tables.shape != (len(names), x.size, y.size):
            raise TableError("table set %s: tables have shape %s, not %s for %d names on a %d by %d grid"
                             % (label, tables.shape, (len(names), x.size, y.size), len(names), x.size, y.size))
        if not np.all(np.isfinite(tables)):
            name = names[int(np.argmax(~np.isfinite(tables).reshape(len(names), -1).all(axis=1)))]
            raise TableError("table set %s: table %s holds a value that is not finite" % (label, name))

        fx = CubicSpline(x, tables, axis=1)(x, 1)
        fy = CubicSpline(y, tables, axis=2)(y, 1)
        fxy = CubicSpline(y, fx, axis=2)(y, 1)
        self._setup(x, y, _patches(x, y, tables, fx, fy, fxy), names, axes, label)

    def _setup(self, x, y, coefficients, names, axes, label):
        self.x = x
        self.y = y
        self.names = names
        self.axes = axes
        self.label = label
        self.coefficients = coefficients
        self._joint = None

    @property
    def bounds(self):
        return np.array([[self.x[0], self.x[-1]], [self.y[0], self.y[-1]]])

    def index(self, name):
        if name not in self.names:
            raise TableError("table set %s has no table %s (it has %s)" % (self.label, name, ", ".join(self.names)))
        return self.names.index(name)

    def _check(self, values, axis, grid):
        if values.size and values.min() >= grid[0] and values.max() <= grid[-1]:
            return
        wrong = values[~((values >= grid[0]) & (values <= grid[-1]))]
        shown = ", ".join("%.6g" % value for value in wrong[:6])
        if wrong.size > 6:
            shown += " and %d more" % (wrong.size - 6)
        raise OutsideTable("table set %s: %s = %s outside %.6g to %.6g"
                           % (self.label, self.axes[axis], shown, grid[0], grid[-1]),
                           self.label, self.axes[axis], wrong)

    def _evaluate(self, x, y):
        """Value and derivatives as (n, 2, k, 2), indexed by the orders of d/dx and d/dy."""
        x, y = _points(x, y, self.label)
        if self._joint is None:
            self._joint = Joint([self])
        coordinates = np.empty((2, x.size))
        coordinates[0] = x
        coordinates[1] = y
        return self._joint.evaluate(coordinates, (x.size,))

    def __call__(self, x, y):
        """Values, d/dx and d/dy of every table at n points, each shaped (k, n)."""
        result = self._evaluate(x, y)
        return result[:, 0, :, 0].T, result[:, 1, :, 0].T, result[:, 0, :, 1].T

    def __repr__(self):
        return "Bicubic(%s: %s over %s %d by %d)" % (
            self.label, ", ".join(self.names), " and ".join(self.axes), self.x.size, self.y.size)


def _points(x, y, label):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim == 0 and y.ndim == 0:
        x, y = x[None], y[None]
    if x.ndim != 1 or x.shape != y.shape:
        raise TableError("table set %s: points have shapes %s and %s, not two equal vectors"
                         % (label, x.shape, y.shape))
    return x, y


def _contract(patch, local, scale, k):
    """Patches (n, 4 k, 4) at local coordinates (2, n) as (n, 2, k, 2)."""
    n = local.shape[1]
    local *= scale
    basis = np.empty((2, n, 2, 4))
    basis[..., 0, 0] = 1.0
    basis[..., 0, 1] = local
    np.multiply(local, local, out=basis[..., 0, 2])
    np.multiply(basis[..., 0, 2], local, out=basis[..., 0, 3])
    basis[..., 1, 0] = 0.0
    basis[..., 1, 1] = scale
    np.multiply(local, 2.0 * scale, out=basis[..., 1, 2])
    np.multiply(basis[..., 0, 2], 3.0 * scale, out=basis[..., 1, 3])

    # Contract w first, so that both products are one small matrix per point
    partial = (patch @ basis[1].transpose(0, 2, 1)).reshape(n, 4, 2 * k)
    return (basis[0] @ partial).reshape(n, 2, k, 2)


class Joint:
    """Several table sets, each at its own points, in one vectorised pass.

    Each result is shaped (n, 2, width, 2) as Bicubic._evaluate gives it, with the sets padded
    to the widest set's number of tables.
    """

    def __init__(self, sets):
        self.sets = tuple(sets)
        if not self.sets or not all(isinstance(item, Bicubic) for item in self.sets):
            raise TableError("a joint evaluation needs Bicubic table sets, not %r" % (sets,))
        self.width = max(len(item.names) for item in self.sets)
        blocks, patch_offsets = [], []
        offset = 0
        for item in self.sets:
            k = len(item.names)
            if k == self.width:
                blocks.append(item.coefficients)
            else:
                block = np.zeros((item.coefficients.shape[0], 4, self.width, 4))
                block[:, :, :k] = item.coefficients.reshape(-1, 4, k, 4)
                blocks.append(block.reshape(-1, 4 * self.width, 4))
            patch_offsets.append(offset)
            offset += item.coefficients.shape[0]
        self.coefficients = blocks[0] if len(blocks) == 1 else np.concatenate(blocks)

        # Every axis of every set is shifted onto its own stretch of one line, with a separator
        # node after it, so that one search finds the cells of all coordinates
        grids = [item.x for item in self.sets] + [item.y for item in self.sets]
        gap = 1.0 + max(abs(grid[0]) + abs(grid[-1]) for grid in grids)
        inner, starts, inverses, shifts, bases = [], [], [], [], []
        position = 0.0
        for grid in grids:
            shift = position - grid[0]
            shifts.append(shift)
            bases.append(sum(part.size for part in inner))
            inner += [grid[1:-1] + shift, np.array([grid[-1] + shift + 0.5 * gap])]
            starts.append(grid[:-1])
            inverses.append(1.0 / np.diff(grid))
            position = grid[-1] + shift + gap
        self._inner = np.concatenate(inner)
        self._starts = np.concatenate(starts)
        self._inverses = np.concatenate(inverses)
        count = len(self.sets)
        self._shifts = np.array(shifts).reshape(2, count)
        self._lows = np.array([[item.x[0] for item in self.sets], [item.y[0] for item in self.sets]])
        self._highs = np.array([[item.x[-1] for item in self.sets], [item.y[-1] for item in self.sets]])

        # Patch of every pair of x and y cells that belong to one set
        bases = np.array(bases).reshape(2, count)
        self._patches = np.full((self._inner.size + 1, self._inner.size + 1), -1, dtype=np.intp)
        for number, item in enumerate(self.sets):
            rows = bases[0, number] + np.arange(item.x.size - 1)
            columns = bases[1, number] + np.arange(item.y.size - 1)
            cells = np.arange((item.x.size - 1) * (item.y.size - 1)).reshape(item.x.size - 1, item.y.size - 1)
            self._patches[np.ix_(rows, columns)] = patch_offsets[number] + cells
        self._layouts = {}

    def layout(self, sizes):
        """Per-point shifts and limits, and the slice of each set, for one split of the points."""
        sizes = tuple(sizes)
        if sizes not in self._layouts:
            if len(sizes) != len(self.sets) or min(sizes) < 0:
                raise TableError("a joint evaluation of %d table sets cannot take %r points"
                                 % (len(self.sets), sizes))
            ends = np.cumsum(sizes)
            self._layouts[sizes] = (np.repeat(self._shifts, sizes, axis=1), np.repeat(self._lows, sizes, axis=1),
                                    np.repeat(self._highs, sizes, axis=1),
                                    [slice(end - size, end) for end, size in zip(ends, sizes)])
        return self._layouts[sizes]

    def evaluate(self, coordinates, sizes):
        """All sets at coordinates (2, n) whose columns run through the sets in order.

        Returns (n, 2, width, 2) for all points; `sizes` gives the points of each set.
        """
        shifts, lows, highs, parts = self.layout(sizes)
        if coordinates.shape != shifts.shape:
            raise TableError("joint coordinates have shape %s, not %s" % (coordinates.shape, shifts.shape))
        if not ((coordinates >= lows).all() and (coordinates <= highs).all()):
            for item, part in zip(self.sets, parts):
                item._check(coordinates[0, part], 0, item.x)
                item._check(coordinates[1, part], 1, item.y)
        cell = np.searchsorted(self._inner, coordinates + shifts, side="right")
        local = coordinates - self._starts[cell]
        patch = self.coefficients[self._patches[cell[0], cell[1]]]
        return _contract(patch, local, self._inverses[cell], self.width)

    def __call__(self, *points):
        if len(points) != len(self.sets):
            raise TableError("a joint evaluation of %d table sets got %d point sets" % (len(self.sets), len(points)))
        pairs = [_points(x, y, item.label) for item, (x, y) in zip(self.sets, points)]
        sizes = tuple(x.size for x, _ in pairs)
        parts = self.layout(sizes)[3]
        coordinates = np.empty((2, sum(sizes)))
        for (x, y), part in zip(pairs, parts):
            coordinates[0, part] = x
            coordinates[1, part] = y
        result = self.evaluate(coordinates, sizes)
        return [result[part] for part in parts]


def _labels(names, axes, label):
    if isinstance(names, str):
        names = (names,)
    names = tuple(names)
    if not names or not all(isinstance(name, str) and name for name in names):
        raise TableError("table names must be non-empty strings, not %r" % (names,))
    if len(set(names)) != len(names):
        raise TableError("table names %s repeat" % ", ".join(names))
    axes = tuple(axes)
    if len(axes) != 2 or not all(isinstance(name, str) and name for name in axes) or axes[0] == axes[1]:
        raise TableError("a table set needs two different axis names, not %r" % (axes,))
    if label is None:
        label = "/".join(names)
    if not isinstance(label, str) or not label:
        raise TableError("table set label must be a non-empty string, not %r" % (label,))
    return names, axes, label


def _union(grids, low, high):
    nodes = np.concatenate([grid[(grid > low) & (grid < high)] for grid in grids])
    nodes = np.concatenate(([low], np.unique(nodes), [high]))
    close = NODE_MERGE * (high - low)
    kept = [nodes[0]]
    for node in nodes[1:-1]:
        if node - kept[-1] > close and high - node > close:
            kept.append(node)
    kept.append(high)
    return np.array(kept)


def merge(sets, label=None):
    """One table set on the union grid of several sets over the same axes.

    Every cell of the union grid lies inside one cell of each set, so the merged patches
    reproduce each set exactly on the range that all sets cover.
    """
    sets = list(sets)
    if not sets or not all(isinstance(item, Bicubic) for item in sets):
        raise TableError("merge needs one or more Bicubic table sets, not %r" % (sets,))
    axes = sets[0].axes
    for item in sets[1:]:
        if item.axes != axes:
            raise TableError("table sets %s and %s have different axes (%s and %s)"
                             % (sets[0].label, item.label, ", ".join(axes), ", ".join(item.axes)))
    names, axes, label = _labels([name for item in sets for name in item.names], axes, label)

    edges = []
    for axis in range(2):
        grids = [item.x if axis == 0 else item.y for item in sets]
        low = max(grid[0] for grid in grids)
        high = min(grid[-1] for grid in grids)
        if not high > low:
            raise TableError("table sets %s share no range of %s"
                             % (", ".join(item.label for item in sets), axes[axis]))
        edges.append(_union(grids, low, high))
    x, y = edges

    grid_x, grid_y = np.meshgrid(x, y, indexing="ij")
    parts = [item._evaluate(grid_x.ravel(), grid_y.ravel()) for item in sets]
    result = np.concatenate(parts, axis=2).transpose(2, 1, 3, 0).reshape(len(names), 2, 2, x.size, y.size)
    merged = Bicubic.__new__(Bicubic)
    coefficients = _patches(x, y, result[:, 0, 0], result[:, 1, 0], result[:, 0, 1], result[:, 1, 1])
    merged._setup(x, y, coefficients, names, axes, label)
    return merged
