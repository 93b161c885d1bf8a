# ==============================================================================
# test_worstcase.py    Bench inputs that must stop the search
# ==============================================================================

import os
import subprocess
import sys

import pytest

from variation import worstcase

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
            + 3 + worstcase.REFITS + len(worstcase.SPREAD_SEEDS))
    assert runs <= worstcase.RUN_LIMIT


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
