# ==============================================================================
# surface.py    Quadratic response surfaces and their worst points
# ==============================================================================
"""Quadratic fits over the box of supply and temperature and a mismatch ball.

Inputs are normalised: the first `box` coordinates run from -1 to 1 (supply
and temperature), the others are mismatch variables in sigma units inside a
ball of radius `radius`.

A fit can add powers above two of one box input (`axis`, up to `degree`) to
the full quadratic, for a figure that bends faster than a parabola along
that input alone.
"""

import csv
import itertools
import math
import sys

import numpy as np

OVERSAMPLING = 1.3


class SampleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Models
# ------------------------------------------------------------------------------

def term_count(inputs, degree=2):
    return 1 + inputs + inputs * (inputs + 1) // 2 + max(degree - 2, 0)


def minimum_points(inputs, degree=2):
    return math.ceil(OVERSAMPLING * term_count(inputs, degree))


def design_matrix(x, axis=None, degree=2):
    x = np.atleast_2d(np.asarray(x, dtype=float))
    columns = [np.ones(len(x))]
    columns += [x[:, i] for i in range(x.shape[1])]
    columns += [x[:, i] * x[:, j] for i in range(x.shape[1]) for j in range(i, x.shape[1])]
    if degree > 2:
        columns += [x[:, axis] ** power for power in range(3, degree + 1)]
    return np.column_stack(columns)


class Quadratic:
    """f(x) = constant + linear . x + x' matrix x, with a symmetric matrix."""

    def __init__(self, constant, linear, matrix):
        self.constant = float(constant)
        self.linear = np.asarray(linear, dtype=float)
        matrix = np.asarray(matrix, dtype=float)
        self.matrix = (matrix + matrix.T) / 2
        self.inputs = len(self.linear)

    @classmethod
    def from_coefficients(cls, coefficients, inputs):
        coefficients = np.asarray(coefficients, dtype=float)
        linear = coefficients[1:1 + inputs]
        matrix = np.zeros((inputs, inputs))
        k = 1 + inputs
        for i in range(inputs):
            for j in range(i, inputs):
                if i == j:
                    matrix[i, i] = coefficients[k]
                else:
                    matrix[i, j] = matrix[j, i] = coefficients[k] / 2
                k += 1
        return cls(coefficients[0], linear, matrix)

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        return self.constant + x @ self.linear + np.einsum("...i,ij,...j->...", x, self.matrix, x)

    def gradient(self, x):
        return self.linear + 2 * np.asarray(x, dtype=float) @ self.matrix

    def __neg__(self):
        return Quadratic(-self.constant, -self.linear, -self.matrix)

    def curvature(self):
        """Bound on the gradient's Lipschitz constant in the domain."""
        return 2 * np.linalg.norm(self.matrix, 2)


class AxisSurface:
    """A quadratic plus powers 3, 4, ... of input `axis`, which must lie in [-1, 1]."""

    def __init__(self, quadratic, axis, powers):
        self.quadratic = quadratic
        self.axis = int(axis)
        self.powers = np.asarray(powers, dtype=float)
        self.inputs = quadratic.inputs

    @classmethod
    def from_coefficients(cls, coefficients, inputs, axis):
        coefficients = np.asarray(coefficients, dtype=float)
        quadratic_terms = term_count(inputs)
        return cls(Quadratic.from_coefficients(coefficients[:quadratic_terms], inputs), axis,
                   coefficients[quadratic_terms:])

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        t = x[..., self.axis]
        return self.quadratic(x) + sum(c * t ** p for p, c in enumerate(self.powers, 3))

    def gradient(self, x):
        x = np.asarray(x, dtype=float)
        t = x[..., self.axis]
        gradient = np.array(self.quadratic.gradient(x), dtype=float)
        gradient[..., self.axis] += sum(p * c * t ** (p - 1) for p, c in enumerate(self.powers, 3))
        return gradient

    def __neg__(self):
        return AxisSurface(-self.quadratic, self.axis, -self.powers)

    def curvature(self):
        return self.quadratic.curvature() + sum(p * (p - 1) * abs(c)
                                                for p, c in enumerate(self.powers, 3))


# ------------------------------------------------------------------------------
# Least-squares fit
# ------------------------------------------------------------------------------

def check_sample(x, y, degree=2):
    x = np.atleast_2d(np.asarray(x, dtype=float))
    y = np.asarray(y, dtype=float)
    if x.shape[0] != y.shape[0]:
        raise SampleError(f"{x.shape[0]} input rows against {y.shape[0]} figures")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise SampleError("sample holds nan or inf")
    terms = term_count(x.shape[1], degree)
    if x.shape[0] < terms:
        raise SampleError(f"{x.shape[0]} points are too few for the {terms} terms of a "
                          f"surface in {x.shape[1]} inputs")
    return x, y


def fit(x, y, axis=None, degree=2):
    """Return (model, leave-one-out residuals).

    The model is a Quadratic, or an AxisSurface when degree is above 2.
    """
    if degree > 2 and axis is None:
        raise ValueError("powers above two need an axis")
    x, y = check_sample(x, y, degree)
    a = design_matrix(x, axis, degree)
    q, r = np.linalg.qr(a)
    diagonal = np.abs(np.diag(r))
    if diagonal.min() <= 1e-10 * diagonal.max():
        raise SampleError("sample points leave the quadratic undetermined")
    coefficients = np.linalg.solve(r, q.T @ y)
    residual = y - a @ coefficients

    # Leave-one-out from the hat matrix, exact for linear least squares
    leverage = np.sum(q ** 2, axis=1)
    with np.errstate(divide="ignore", invalid="ignore"):
        loo = np.where(leverage < 1 - 1e-9, residual / (1 - leverage), np.inf)
    if degree > 2:
        return AxisSurface.from_coefficients(coefficients, x.shape[1], axis), loo
    return Quadratic.from_coefficients(coefficients, x.shape[1]), loo


def rms(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values ** 2)))


# ------------------------------------------------------------------------------
# Domain
# ------------------------------------------------------------------------------

def project(x, box, radius):
    x = np.array(x, dtype=float)
    x[..., :box] = np.clip(x[..., :box], -1, 1)
    tail = x[..., box:]
    norm = np.linalg.norm(tail, axis=-1, keepdims=True)
    x[..., box:] = np.where(norm > radius, tail * radius / np.maximum(norm, 1e-300), tail)
    return x


def inside(x, box, radius, tolerance=1e-9):
    x = np.asarray(x, dtype=float)
    return bool(np.all(np.abs(x[:box]) <= 1 + tolerance)
                and np.linalg.norm(x[box:]) <= radius * (1 + tolerance))


def sample_design(points, inputs, box, radius, seed=1, tries=40, axis=None, degree=2):
    """Latin hypercube in the box and ball, best-conditioned of `tries` seeds.

    The mismatch part of each cube point is pushed radially onto the sphere of
    the same max-norm, which maps the cube onto the ball shell by shell.
    """
    if points < term_count(inputs, degree):
        raise SampleError(f"{points} points are too few for {term_count(inputs, degree)} terms")
    generator = np.random.default_rng(seed)
    best, best_condition = None, np.inf
    for _ in range(tries):
        strata = np.column_stack([generator.permutation(points) for _ in range(inputs)])
        cube = 2 * (strata + generator.random((points, inputs))) / points - 1
        x = cube.copy()
        tail = cube[:, box:]
        norm = np.linalg.norm(tail, axis=1, keepdims=True)
        maxnorm = np.max(np.abs(tail), axis=1, keepdims=True)
        x[:, box:] = radius * tail * np.where(norm > 0, maxnorm / np.maximum(norm, 1e-300), 0)
        condition = np.linalg.cond(design_matrix(x, axis, degree))
        if condition < best_condition:
            best, best_condition = x, condition
    return best


# ------------------------------------------------------------------------------
# Worst-point search
# ------------------------------------------------------------------------------

def maximise(model, box, radius, starts=48, seed=7, iterations=3000):
    """Largest value of a fitted surface in the box and ball, by projected ascent.

    Returns (x, value). The starts are random points of the domain, its centre
    and the box corners, so a nonconvex surface is searched from many sides.
    """
    inputs = model.inputs
    generator = np.random.default_rng(seed)
    x = np.concatenate([np.zeros((1, inputs)), generator.uniform(-1, 1, (starts, inputs))])
    direction = generator.normal(size=(starts + 1, inputs - box))
    direction /= np.linalg.norm(direction, axis=1, keepdims=True)
    x[:, box:] = direction * radius * generator.random((starts + 1, 1)) ** (1 / max(inputs - box, 1))
    x[0] = 0
    corners = np.array(list(itertools.product((-1.0, 1.0), repeat=box)))
    extra = np.zeros((len(corners), inputs))
    extra[:, :box] = corners
    x = np.concatenate([x, extra])
    x = project(x, box, radius)

    lipschitz = model.curvature() + 1e-12
    step = 1 / lipschitz
    for _ in range(iterations):
        moved = project(x + step * model.gradient(x), box, radius)
        if np.max(np.abs(moved - x)) < 1e-13:
            x = moved
            break
        x = moved

    values = model(x)
    best = int(np.argmax(values))
    return x[best], float(values[best])


def worst_point(model, kind, box, radius, **options):
    """Worst of a figure: 'max' is its largest value, 'abs' its largest magnitude."""
    if kind == "max":
        return maximise(model, box, radius, **options)
    if kind == "abs":
        high_x, high = maximise(model, box, radius, **options)
        low_x, low = maximise(-model, box, radius, **options)
        return (high_x, high) if abs(high) >= abs(low) else (low_x, -low)
    raise ValueError(f"unknown kind of worst '{kind}'")


def predicted_spread(model, fixed, count=20000, seed=11):
    """Standard deviation of a surface with its first inputs fixed and the rest
    drawn as independent unit normals, as the mismatch variables are."""
    fixed = np.asarray(fixed, dtype=float)
    free = model.inputs - len(fixed)
    if free < 1:
        raise ValueError("no mismatch inputs left to draw")
    draws = np.random.default_rng(seed).standard_normal((count, free))
    x = np.hstack([np.tile(fixed, (count, 1)), draws])
    values = model(x)
    if not np.all(np.isfinite(values)):
        raise SampleError("surface is not finite over the draws")
    return float(np.std(values, ddof=1))


def sample_spread(values):
    """Standard deviation of a direct sample, at least three finite values."""
    values = np.asarray(values, dtype=float)
    if values.size < 3:
        raise SampleError(f"{values.size} values are too few for a spread")
    if not np.all(np.isfinite(values)):
        raise SampleError("sample holds nan or inf")
    return float(np.std(values, ddof=1))


def pick_worst(items, kind):
    """Worst (label, value) pair: 'max' by value, 'abs' by magnitude. Ties keep the first."""
    items = list(items)
    if not items:
        raise SampleError("no values to pick a worst from")
    if kind == "max":
        key = lambda item: item[1]
    elif kind == "abs":
        key = lambda item: abs(item[1])
    else:
        raise ValueError(f"unknown kind of worst '{kind}'")
    best = items[0]
    for item in items[1:]:
        if not math.isfinite(item[1]):
            raise SampleError(f"value of {item[0]} is not finite")
        if key(item) > key(best):
            best = item
    if not math.isfinite(best[1]):
        raise SampleError(f"value of {best[0]} is not finite")
    return best


# ------------------------------------------------------------------------------
# Sample files
# ------------------------------------------------------------------------------

def write_samples(path, input_names, figure_names, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run"] + list(input_names) + list(figure_names))
        for label, x, y in rows:
            writer.writerow([label] + [f"{value:.10g}" for value in list(x) + list(y)])


def read_samples(path, input_names, figure_names, degree=2):
    """Return (labels, x, {figure: y}) from a sample CSV, refusing anything garbled."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.reader(handle))
    except OSError as error:
        raise SampleError(f"{path}: can't read the sample set ({error.strerror})")
    table = [row for row in table if any(field.strip() for field in row)]
    if not table:
        raise SampleError(f"{path}: sample set is empty")

    header = [field.strip() for field in table[0]]
    wanted = ["run"] + list(input_names) + list(figure_names)
    missing = [name for name in wanted if name not in header]
    if missing:
        raise SampleError(f"{path}: columns missing: {', '.join(missing)}")
    index = [header.index(name) for name in wanted]

    labels, values = [], []
    for number, row in enumerate(table[1:], 2):
        if len(row) != len(header):
            raise SampleError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        labels.append(row[index[0]].strip())
        parsed = []
        for name, column in zip(wanted[1:], index[1:]):
            text = row[column].strip()
            try:
                value = float(text)
            except ValueError:
                raise SampleError(f"{path}:{number}: {name} is '{text}', not a number")
            if not math.isfinite(value):
                raise SampleError(f"{path}:{number}: {name} is '{text}', not finite")
            parsed.append(value)
        values.append(parsed)
    if not values:
        raise SampleError(f"{path}: sample set has a header and no points")

    data = np.array(values)
    inputs = len(input_names)
    x = data[:, :inputs]
    figures = {name: data[:, inputs + k] for k, name in enumerate(figure_names)}
    if len(x) < minimum_points(inputs, degree):
        raise SampleError(f"{path}: {len(x)} points, a surface in {inputs} inputs needs "
                          f"at least {minimum_points(inputs, degree)}")
    return labels, x, figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    """Fit a sample CSV: python3 -m variation.surface FILE INPUTS... -- FIGURES..."""
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) < 4 or "--" not in argv:
        print("usage: python3 -m variation.surface FILE INPUT... -- FIGURE...", file=sys.stderr)
        return 2
    split = argv.index("--")
    path, input_names, figure_names = argv[0], argv[1:split], argv[split + 1:]
    try:
        _, x, figures = read_samples(path, input_names, figure_names)
        for name in figure_names:
            _, loo = fit(x, figures[name])
            print(f"{name}_loo_rms = {rms(loo):.4g}")
    except SampleError as error:
        print(f"surface: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
