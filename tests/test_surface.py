# ==============================================================================
# test_surface.py    Quadratic fit and constrained worst points
# ==============================================================================

import numpy as np
import pytest

from variation import surface

BOX, RADIUS, INPUTS, TEMP = 2, 3.0, 8, 1


def planted(constant=0.0, linear=None, matrix=None):
    linear = np.zeros(INPUTS) if linear is None else np.asarray(linear, dtype=float)
    matrix = np.zeros((INPUTS, INPUTS)) if matrix is None else np.asarray(matrix, dtype=float)
    return surface.Quadratic(constant, linear, matrix)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_term_count():
    assert surface.term_count(8) == 45
    assert surface.minimum_points(8) == 59
    assert surface.term_count(8, degree=4) == 47
    assert surface.minimum_points(8, degree=4) == 62


def test_fit_recovers_planted_coefficients():
    generator = np.random.default_rng(11)
    a = generator.normal(size=(INPUTS, INPUTS))
    truth = planted(-71.5, generator.normal(size=INPUTS), (a + a.T) / 2)
    x = surface.sample_design(60, INPUTS, BOX, RADIUS, seed=1)
    model, loo = surface.fit(x, truth(x))
    assert model.constant == pytest.approx(-71.5, abs=1e-9)
    assert np.allclose(model.linear, truth.linear, atol=1e-9)
    assert np.allclose(model.matrix, truth.matrix, atol=1e-9)
    assert surface.rms(loo) < 1e-8


def test_loo_matches_refits():
    generator = np.random.default_rng(5)
    x = surface.sample_design(60, INPUTS, BOX, RADIUS, seed=2)
    y = planted(1.0, np.ones(INPUTS))(x) + generator.normal(scale=0.1, size=len(x))
    _, loo = surface.fit(x, y)
    for k in (0, 17, 59):
        rest = np.delete(np.arange(len(x)), k)
        model, _ = surface.fit(x[rest], y[rest])
        assert loo[k] == pytest.approx(y[k] - model(x[k]), rel=1e-6)


def test_design_stays_in_box_and_ball():
    x = surface.sample_design(60, INPUTS, BOX, RADIUS, seed=1)
    assert x.shape == (60, INPUTS)
    assert all(surface.inside(point, BOX, RADIUS) for point in x)
    assert np.max(np.linalg.norm(x[:, BOX:], axis=1)) > 0.9 * RADIUS
    assert np.array_equal(x, surface.sample_design(60, INPUTS, BOX, RADIUS, seed=1))


def test_fit_refuses_too_few_points():
    x = surface.sample_design(45, INPUTS, BOX, RADIUS, seed=1)[:44]
    with pytest.raises(surface.SampleError, match="too few"):
        surface.fit(x, np.zeros(len(x)))


def test_fit_recovers_planted_temperature_powers():
    generator = np.random.default_rng(13)
    a = generator.normal(size=(INPUTS, INPUTS))
    truth = surface.AxisSurface(planted(-90.0, generator.normal(size=INPUTS), (a + a.T) / 2),
                                TEMP, [1.5, -2.5])
    x = surface.sample_design(62, INPUTS, BOX, RADIUS, seed=1, axis=TEMP, degree=4)
    model, loo = surface.fit(x, truth(x), axis=TEMP, degree=4)
    assert isinstance(model, surface.AxisSurface)
    assert model.quadratic.constant == pytest.approx(-90.0, abs=1e-9)
    assert np.allclose(model.quadratic.matrix, truth.quadratic.matrix, atol=1e-9)
    assert np.allclose(model.powers, [1.5, -2.5], atol=1e-9)
    assert surface.rms(loo) < 1e-8


def test_temperature_powers_follow_exponential_rise():
    # In-phase HD3 growing as exp(2.4 t) towards the hot edge, as seen at ff
    def thd(x):
        t, v = x[:, TEMP], x[:, 0]
        h3 = (2.6 + 24.5 * np.exp(2.4 * (t - 1)) - v) + 1j * (17.5 - 5.5 * t - 1.5 * v)
        return 20 * np.log10(np.abs(h3) * 1e-6) + 0.02 * x[:, BOX]

    x = surface.sample_design(62, INPUTS, BOX, RADIUS, seed=1, axis=TEMP, degree=4)
    hot = np.array([[-1, 1, 0, 0, 0, 0, 0, 0]], dtype=float)
    _, plain = surface.fit(x, thd(x))
    model, loo = surface.fit(x, thd(x), axis=TEMP, degree=4)
    assert surface.rms(plain) > 1.0
    assert surface.rms(loo) < 0.3
    assert abs(model(hot)[0] - thd(hot)[0]) < 0.6


def test_powers_need_an_axis():
    x = surface.sample_design(62, INPUTS, BOX, RADIUS, seed=1)
    with pytest.raises(ValueError, match="axis"):
        surface.fit(x, x[:, 0], degree=4)


def test_fit_refuses_degenerate_points():
    x = np.zeros((60, INPUTS))
    x[:, 0] = np.linspace(-1, 1, 60)
    with pytest.raises(surface.SampleError, match="undetermined"):
        surface.fit(x, x[:, 0])


# ------------------------------------------------------------------------------
# Worst points with answers worked by hand
# ------------------------------------------------------------------------------

def test_maximum_on_ball_surface():
    # -(x0 - 0.2)^2 - (x1 + 0.3)^2 + g.y, with |g| = 3: peak at y = 3 g / |g|, value 9
    matrix = np.zeros((INPUTS, INPUTS))
    matrix[0, 0] = matrix[1, 1] = -1
    linear = np.array([0.4, -0.6, 1, 2, 0, 0, -2, 0])
    model = planted(-0.2 ** 2 - 0.3 ** 2, linear, matrix)
    x, value = surface.worst_point(model, "max", BOX, RADIUS)
    expected = np.array([0.2, -0.3, 1, 2, 0, 0, -2, 0])
    expected[BOX:] *= RADIUS / 3
    assert value == pytest.approx(9.0, abs=1e-9)
    assert np.allclose(x, expected, atol=1e-6)


def test_maximum_on_box_face():
    # 2 x0 - x1^2 - |y - y0|^2 with |y0| < 3: peak at x0 = 1, x1 = 0, y = y0, value 2
    y0 = np.array([0.5, -1.0, 0.3, 0.0, 1.2, -0.4])
    matrix = -np.eye(INPUTS)
    matrix[0, 0] = 0
    linear = np.concatenate([[2, 0], 2 * y0])
    model = planted(-y0 @ y0, linear, matrix)
    x, value = surface.worst_point(model, "max", BOX, RADIUS)
    assert value == pytest.approx(2.0, abs=1e-9)
    assert np.allclose(x, np.concatenate([[1, 0], y0]), atol=1e-6)


def test_maximum_of_convex_surface():
    # y'Dy + 0.3 y1, largest at y = 3 e1 (multiplier 1.05 above D's top 1.0), value 9.9
    matrix = np.diag([0, 0, 1, 0.5, 0.2, 0.1, 0.1, 0.05])
    linear = np.zeros(INPUTS)
    linear[2] = 0.3
    model = planted(0.0, linear, matrix)
    x, value = surface.worst_point(model, "max", BOX, RADIUS)
    assert value == pytest.approx(9.9, abs=1e-9)
    assert np.allclose(x[BOX:], [3, 0, 0, 0, 0, 0], atol=1e-6)


def test_largest_magnitude_can_be_a_minimum():
    # -5 + y1 reaches -2 at y1 = 3 and -8 at y1 = -3, so -8 is the worst
    linear = np.zeros(INPUTS)
    linear[2] = 1
    x, value = surface.worst_point(planted(-5.0, linear), "abs", BOX, RADIUS)
    assert value == pytest.approx(-8.0, abs=1e-9)
    assert x[2] == pytest.approx(-3.0, abs=1e-6)
    x, value = surface.worst_point(planted(5.0, linear), "abs", BOX, RADIUS)
    assert value == pytest.approx(8.0, abs=1e-9)
    assert x[2] == pytest.approx(3.0, abs=1e-6)


def test_maximum_inside_temperature_range():
    # -3 t^4 + 2 t^3 peaks inside at t = 0.5 (0.0625), -(x0 - 0.2)^2 at 0.2, y1 at 3: value 3.0625
    matrix = np.zeros((INPUTS, INPUTS))
    matrix[0, 0] = -1
    linear = np.zeros(INPUTS)
    linear[0], linear[BOX] = 0.4, 1
    model = surface.AxisSurface(planted(-0.04, linear, matrix), TEMP, [2, -3])
    x, value = surface.worst_point(model, "max", BOX, RADIUS)
    assert value == pytest.approx(3.0625, abs=1e-9)
    assert np.allclose(x, [0.2, 0.5, 3, 0, 0, 0, 0, 0], atol=1e-5)


def test_largest_magnitude_with_temperature_powers():
    # -5 + t^3 reaches -4 at t = 1 and -6 at t = -1, so -6 is the worst
    model = surface.AxisSurface(planted(-5.0), TEMP, [1, 0])
    x, value = surface.worst_point(model, "abs", BOX, RADIUS)
    assert value == pytest.approx(-6.0, abs=1e-9)
    assert x[TEMP] == pytest.approx(-1.0, abs=1e-9)
    x, value = surface.worst_point(-model, "abs", BOX, RADIUS)
    assert value == pytest.approx(6.0, abs=1e-9)
    assert x[TEMP] == pytest.approx(-1.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Picks in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("items, kind, label", [
    ([("sample_001", -72.0), ("worst_thd", -65.0)], "max", "worst_thd"),
    ([("sample_001", -80.0), ("worst_thd", -65.5)], "max", "worst_thd"),
    ([("sample_001", 0.8), ("worst_gain", -1.2)], "abs", "worst_gain"),
    ([("sample_001", -3.0), ("worst_offset", 2.0)], "abs", "sample_001"),
])
def test_pick_worst_in_both_orders(items, kind, label):
    assert surface.pick_worst(items, kind)[0] == label
    assert surface.pick_worst(list(reversed(items)), kind)[0] == label


def test_pick_worst_refuses_nan_and_nothing():
    with pytest.raises(surface.SampleError):
        surface.pick_worst([("a", -70.0), ("b", float("nan"))], "max")
    with pytest.raises(surface.SampleError):
        surface.pick_worst([], "max")


# ------------------------------------------------------------------------------
# Predicted spread against a direct sample
# ------------------------------------------------------------------------------

def test_spread_of_a_linear_surface():
    # 2 z1 - 1 z2 over unit normals: sigma sqrt(5); the box inputs only shift it
    linear = np.zeros(INPUTS)
    linear[:BOX] = [4.0, -3.0]
    linear[BOX:BOX + 2] = [2.0, -1.0]
    spread = surface.predicted_spread(planted(linear=linear), [0.5, -1.0])
    assert spread == pytest.approx(np.sqrt(5), rel=0.02)


def test_spread_of_a_square():
    # z1^2 has a variance of 2
    matrix = np.zeros((INPUTS, INPUTS))
    matrix[BOX, BOX] = 1.0
    assert surface.predicted_spread(planted(matrix=matrix), [0, 0]) == pytest.approx(
        np.sqrt(2), rel=0.03)


def test_spread_sees_box_and_mismatch_cross_terms():
    # 0.5 t z1: the spread grows with the fixed temperature
    matrix = np.zeros((INPUTS, INPUTS))
    matrix[TEMP, BOX] = matrix[BOX, TEMP] = 0.25
    model = planted(matrix=matrix)
    assert surface.predicted_spread(model, [0, 1.0]) == pytest.approx(0.5, rel=0.02)
    assert surface.predicted_spread(model, [0, -0.2]) == pytest.approx(0.1, rel=0.02)


def test_spread_needs_mismatch_inputs():
    with pytest.raises(ValueError):
        surface.predicted_spread(planted(), np.zeros(INPUTS))


def test_sample_spread():
    assert surface.sample_spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(np.std([1, 2, 3, 4], ddof=1))
    with pytest.raises(surface.SampleError, match="too few"):
        surface.sample_spread([1.0, 2.0])
    with pytest.raises(surface.SampleError, match="nan"):
        surface.sample_spread([1.0, float("nan"), 2.0])
