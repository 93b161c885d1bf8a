# ==============================================================================
# test_worstcase.py    Bench inputs that must stop the search
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from variation import runner, surface, worstcase

CASES = os.path.join(os.path.dirname(__file__), "cases")


def settings(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.temp 27\n.param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(open(os.path.join(CASES, "candidates_cells.spice")).read())
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3",
            "SIGNOFF_TEMP": "27", "SIGNOFF_VDD_CORE": "1.2", "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}


def bench(env, *arguments, cwd=None):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    clean["PYTHONPATH"] = os.path.dirname(os.path.dirname(os.path.abspath(worstcase.__file__)))
    return subprocess.run([sys.executable, "-m", "variation.worstcase", *arguments],
                          capture_output=True, text=True, env=dict(clean, **env), cwd=cwd)


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_VDD": ""}, "lacks SIGNOFF_VDD"),
    ({"SIGNOFF_TEMP": "27C"}, "not a number"),
    ({"SIGNOFF_VDD_CORE": "nan"}, "not finite"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "missing or empty"),
    ({"SIGNOFF_DIR": "/nonexistent"}, "not a folder"),
])
def test_bad_environment_fails(tmp_path, change, message):
    done = bench(dict(settings(tmp_path), **change), cwd=tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert " = " not in done.stdout


def test_empty_header_fails(tmp_path):
    env = settings(tmp_path)
    open(env["SIGNOFF_HEADER"], "w").close()
    done = bench(env, cwd=tmp_path)
    assert done.returncode != 0 and "missing or empty" in done.stderr


def test_unfilled_candidates_fail(tmp_path):
    done = bench(settings(tmp_path), "--root", str(tmp_path), cwd=tmp_path)
    assert done.returncode != 0
    assert "worstcase: " in done.stderr


def test_missing_logic_netlist_fails(tmp_path):
    done = bench(settings(tmp_path), "--candidates", os.path.join(CASES, "candidates_good.toml"),
                 "--root", str(tmp_path), cwd=tmp_path)
    assert done.returncode != 0
    assert "pga_ctrl.spice is missing" in done.stderr


def test_normalised_box():
    assert worstcase.to_physical([-1, -1]) == pytest.approx((3.0, -40.0))
    assert worstcase.to_physical([1, 1]) == pytest.approx((3.6, 85.0))
    assert worstcase.to_normal(3.3, 22.5) == pytest.approx([0.0, 0.0])


# ------------------------------------------------------------------------------
# Checks of the search's own result
# ------------------------------------------------------------------------------

def test_worst_point_at_least_as_bad_as_nominal():
    worstcase.check_worst_point(-84.0, -83.2)
    worstcase.check_worst_point(-84.0, -84.0)
    with pytest.raises(worstcase.BenchError, match="better than the nominal"):
        worstcase.check_worst_point(-83.2, -84.0)
    with pytest.raises(worstcase.BenchError):
        worstcase.check_worst_point(-84.0, float("nan"))


def test_spread_bound():
    worstcase.check_spread(0.8)
    worstcase.check_spread(worstcase.SPREAD_BOUND)
    with pytest.raises(worstcase.BenchError, match="under 60 %"):
        worstcase.check_spread(0.3)
    with pytest.raises(worstcase.BenchError):
        worstcase.check_spread(float("nan"))


def test_run_budget_holds_the_spread_samples():
    # screen, sample, worst points, refits and seeded samples within the limit
    from variation import candidates, surface
    runs = (candidates.MAX_CANDIDATES + 1 + surface.minimum_points(worstcase.BOX + 6, 4)
            + 3 + worstcase.REFITS + 1 + len(worstcase.SPREAD_SEEDS))
    assert runs <= worstcase.RUN_LIMIT


def test_step_error_bound():
    worstcase.check_step_error(0.03)
    worstcase.check_step_error(-worstcase.STEP_ERROR_DB)
    with pytest.raises(worstcase.BenchError, match="over 0.1 dB"):
        worstcase.check_step_error(0.25)
    with pytest.raises(worstcase.BenchError, match="over 0.1 dB"):
        worstcase.check_step_error(-0.25)
    with pytest.raises(worstcase.BenchError):
        worstcase.check_step_error(float("nan"))


def test_thd_step_reaches_the_deck(tmp_path):
    setup = runner.Setup(folder=str(tmp_path), header="h.spice", netlist="n.spice",
                         root=str(tmp_path), vdd_core=1.2, limit=1)
    coarse = runner.deck(runner.Point("coarse", 3.3, 27.0), setup)
    fine = runner.deck(runner.Point("fine", 3.3, 27.0, thd_step=runner.THD_FINE_STEP_S), setup)
    assert "tran 4e-07 0.00012 1.9e-05 4e-07" in coarse
    assert "tran 2e-07 0.00012 1.9e-05 2e-07" in fine


def test_left_out_entries_stay_under_their_bounds():
    effects = {"a": {"thd_dbc": 0.3, "gain_error_pct": 0.0, "offset_mv": 0.0},
               "b": {"thd_dbc": -0.04, "gain_error_pct": 0.001, "offset_mv": 0.05}}
    worstcase.check_left_out(effects, {"a": True, "b": False})
    with pytest.raises(worstcase.BenchError, match="a moves thd_dbc by"):
        worstcase.check_left_out(effects, {"a": False, "b": True})
    effects["b"]["offset_mv"] = -0.2
    with pytest.raises(worstcase.BenchError, match="b moves offset_mv by -0.2"):
        worstcase.check_left_out(effects, {"a": True, "b": False})
    effects["b"]["offset_mv"] = float("nan")
    with pytest.raises(worstcase.BenchError):
        worstcase.check_left_out(effects, {"a": True, "b": False})


# ------------------------------------------------------------------------------
# Fit error of a refitted THD surface
# ------------------------------------------------------------------------------

INPUTS = 8


def quadratic(u):
    u = np.asarray(u, dtype=float)
    return (-85 + 0.2 * u[..., 0] - 0.3 * u[..., 1] ** 2 + 0.3 * u[..., 2]
            + 0.25 * u[..., 2] ** 2 + 0.1 * u[..., 3] ** 2)


def planted(amplitude, width, axis=2):
    """The quadratic with a bump (or dip) at its own worst point, which no fit sees."""
    centre = np.zeros(INPUTS)
    centre[0], centre[axis] = 1.0, 3.0
    if axis != 2:
        centre[2] = 0.0

    def truth(u):
        u = np.asarray(u, dtype=float)
        shifted = u.copy()
        shifted[..., [2, axis]] = u[..., [axis, 2]]
        distance = np.sum((u - centre) ** 2, axis=-1)
        return quadratic(shifted) + amplitude * np.exp(-distance / (2 * width ** 2))
    return truth


def search(truth, **options):
    x = surface.sample_design(62, INPUTS, worstcase.BOX, worstcase.RADIUS, seed=1,
                              axis=worstcase.TEMP_AXIS, degree=worstcase.TEMP_DEGREE)
    simulated = []

    def simulate(u, attempt):
        simulated.append(attempt)
        return float(truth(u))

    refined = worstcase.refine(x, truth(x), simulate, worstcase.RADIUS, **options)
    assert simulated == list(range(len(refined.checks)))
    return refined


def error(check):
    return check[4] - check[3]


def test_good_first_fit_needs_no_refit():
    refined = search(planted(0.0, 1.0))
    assert len(refined.checks) == 1
    assert abs(error(refined.checks[0])) < 1e-6
    assert refined.u[2] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("axis", [2, 5])
def test_refit_pinned_on_a_missed_bump_still_misses(axis):
    refined = search(planted(6.0, 1.5, axis))
    assert error(refined.checks[0]) > 3.0
    assert len(refined.checks) == worstcase.REFITS + 1
    assert all(left_out >= 1 for _, _, left_out, _, _ in refined.checks[1:])
    assert error(refined.checks[-1]) > 2 * worstcase.THD_FIT_DB


def test_refit_judged_next_to_its_own_point_would_pass():
    # The same bump judged by the refit that holds the point just added
    refined = search(planted(6.0, 1.5), pin=math.inf)
    assert len(refined.checks) == 2
    assert error(refined.checks[1]) == pytest.approx(0.17, abs=0.05)


@pytest.mark.parametrize("axis", [2, 5])
def test_refit_away_from_a_missed_dip_holds(axis):
    refined = search(planted(-6.0, 1.0, axis))
    assert error(refined.checks[0]) < -5.0
    assert len(refined.checks) == 2
    assert refined.checks[1][2] == 1
    assert abs(error(refined.checks[1])) < 0.5


def test_judged_prediction_leaves_out_only_a_pinning_point():
    x = surface.sample_design(62, INPUTS, worstcase.BOX, worstcase.RADIUS, seed=1,
                              axis=worstcase.TEMP_AXIS, degree=worstcase.TEMP_DEGREE)
    shape = dict(axis=worstcase.TEMP_AXIS, degree=worstcase.TEMP_DEGREE)
    pin = np.zeros(INPUTS)
    pin[2] = 3.0
    x = np.vstack([x, pin])
    y = np.append(quadratic(x[:-1]), quadratic(pin) + 4.0)

    judged, weight, left_out = worstcase.judged_prediction(x, y, pin, [62], **shape)
    assert judged == pytest.approx(quadratic(pin), abs=1e-6)
    assert weight > worstcase.PIN_WEIGHT and left_out == 1

    far = np.zeros(INPUTS)
    far[3] = 3.0
    judged, weight, left_out = worstcase.judged_prediction(x, y, far, [62], **shape)
    model, _ = surface.fit(x, y, **shape)
    assert judged == pytest.approx(float(model(far)), abs=1e-9)
    assert weight <= worstcase.PIN_WEIGHT and left_out == 0

    judged, weight, left_out = worstcase.judged_prediction(x[:-1], y[:-1], pin, [], **shape)
    assert judged == pytest.approx(quadratic(pin), abs=1e-6)
    assert weight == 0.0 and left_out == 0


# ------------------------------------------------------------------------------
# THD ball widened for the variance that the kept variables leave out
# ------------------------------------------------------------------------------

def test_widening_is_the_ratio_of_sigmas():
    assert worstcase.widen(1.00, 0.80) == pytest.approx(1.25)
    assert worstcase.widen(0.80, 1.00) == 1.0
    assert worstcase.widen(2.00, 0.50) == pytest.approx(worstcase.WIDEN_LIMIT)
    assert worstcase.widen(1.00, 0.0) == pytest.approx(worstcase.WIDEN_LIMIT)


@pytest.mark.parametrize("total, explained", [(float("nan"), 1.0), (1.0, float("nan")),
                                              (-1.0, 1.0), (1.0, float("inf"))])
def test_widening_refuses_bad_sigmas(total, explained):
    with pytest.raises(worstcase.BenchError):
        worstcase.widen(total, explained)


def test_widened_ball_reaches_three_seeded_sigmas():
    # A linear THD of 0.8 dB a sigma in the kept variables and 1.0 dB in all:
    # the worst point of the widened ball lies three total sigmas out
    gradient = np.zeros(INPUTS)
    gradient[2:4] = [0.48, 0.64]
    model = surface.Quadratic(-84.0, gradient, np.zeros((INPUTS, INPUTS)))
    radius = worstcase.RADIUS * worstcase.widen(1.0, float(np.linalg.norm(gradient)))
    _, value = surface.worst_point(model, "max", worstcase.BOX, radius)
    assert value == pytest.approx(-84.0 + 3 * 1.0, abs=1e-6)


def test_workers_follow_the_cores_allowed():
    assert 1 <= worstcase.workers() <= min(len(os.sched_getaffinity(0)), 3)


# ------------------------------------------------------------------------------
# Sample points run again after a failed simulation
# ------------------------------------------------------------------------------

class Pool:
    def __init__(self, failing):
        self.setup = runner.Setup(folder="", header="", netlist="", root="", vdd_core=1.2,
                                  limit=10, workers=2)
        self.failing = set(failing)
        self.count = 0

    def run(self, points):
        self.count += len(points)
        point = points[0]
        if point.label in self.failing:
            raise runner.RunError(f"run {point.label}: ngspice exited with 1")
        return [{"thd_dbc": -80.0 - point.temp}]


def sample_points():
    return [runner.Point("sample_000", 3.3, 4.4887), runner.Point("sample_001", 3.0, 85.0),
            runner.Point("sample_002", 3.6, -40.0)]


def test_samples_that_run_are_kept():
    pool = Pool([])
    points, results = worstcase.run_samples(pool, sample_points())
    assert [p.label for p in points] == ["sample_000", "sample_001", "sample_002"]
    assert [r["thd_dbc"] for r in results] == pytest.approx([-84.4887, -165.0, -40.0])
    assert pool.count == 3


@pytest.mark.parametrize("label, temp", [("sample_000", 4.5387), ("sample_001", 84.95)])
def test_failed_sample_runs_again_nearby(label, temp):
    pool = Pool([label])
    points, results = worstcase.run_samples(pool, sample_points())
    index = int(label[-1])
    assert points[index].label == f"{label}_rerun"
    assert points[index].temp == pytest.approx(temp)
    assert results[index]["thd_dbc"] == pytest.approx(-80.0 - temp)
    assert pool.count == 4


def test_sample_failing_twice_stops_the_bench():
    pool = Pool(["sample_002", "sample_002_rerun"])
    with pytest.raises(runner.RunError, match="sample_002_rerun"):
        worstcase.run_samples(pool, sample_points())
