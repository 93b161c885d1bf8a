# ==============================================================================
# test_results_table.py    Results table from signoff's values
# ==============================================================================

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "tools", "results_table.py")
COMMIT = "c09f178"
COMMAND = "signoff sim signoff/pga.toml thd dc"

sys.path.insert(0, os.path.join(ROOT, "tools"))
import results_table  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def table(tmp_path, values="results_values.csv", *extra, commit=COMMIT):
    readme = tmp_path / "README.md"
    if not readme.exists():
        shutil.copy(case("results_readme.md"), readme)
    return subprocess.run([sys.executable, SCRIPT, case(values), "--commit", commit,
                           "--command", COMMAND, "--config", case("results_config.toml"),
                           "--root", ROOT, "--readme", str(readme),
                           "--rst", str(tmp_path / "results.rst"), *extra],
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known table
# ------------------------------------------------------------------------------

def test_known_table(tmp_path):
    done = table(tmp_path)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "README.md").read_text() == open(case("results_known.md")).read()
    assert (tmp_path / "results.rst").read_text() == open(case("results_known.rst")).read()


def test_known_figures():
    rows = results_table.read_config(case("results_config.toml"), ROOT)
    lines = {line[0]: line for line in
             results_table.build(rows, results_table.read_values(case("results_values.csv")))}
    assert lines["thd_g8"][2:5] == ["at most -70 dBc", "-83.491 dBc", "slow gain=8"]
    assert lines["gain_error_g16"][3] == "-0.50777 %"
    assert lines["thd_amplitude"][3:5] == ["1.9972 Vpp", "fast gain=8"]
    assert lines["output_cm_mismatch"][3] == "48.154 mV"
    assert lines["thd_g1"][1].endswith("(stretch)")
    assert [lines[name][5] for name in ("thd_g8", "thd_amplitude")] == ["specification",
                                                                       "project"]


def test_pick_does_not_follow_the_order():
    rows = results_table.read_config(case("results_config.toml"), ROOT)
    forward = results_table.build(rows, results_table.read_values(case("results_values.csv")))
    backward = results_table.build(rows,
                                   results_table.read_values(case("results_values_reversed.csv")))
    assert forward == backward


@pytest.mark.parametrize("low, high, values, where", [
    (None, -70, [("a", -83.0), ("b", -81.0)], "b"),
    (None, -70, [("b", -81.0), ("a", -83.0)], "b"),
    (55, None, [("a", 66.0), ("b", 70.0)], "a"),
    (55, None, [("b", 70.0), ("a", 66.0)], "a"),
    (-10, 10, [("a", -6.5), ("b", 4.0)], "a"),
    (-10, 10, [("b", 4.0), ("a", -6.5)], "a"),
    (-10, 10, [("a", -4.0), ("b", 6.5)], "b"),
])
def test_value_nearest_its_limit(low, high, values, where):
    row = {"min": low, "max": high}
    assert results_table.nearest_limit(row, [(w, v, "") for w, v in values])[0] == where


def test_check_passes_on_the_written_table(tmp_path):
    assert table(tmp_path).returncode == 0
    done = table(tmp_path, "results_values.csv", "--check")
    assert done.returncode == 0, done.stderr


def test_check_fails_on_a_stale_table(tmp_path):
    done = table(tmp_path, "results_values.csv", "--check")
    assert done.returncode == 1
    assert "README.md" in done.stderr and "results.rst" in done.stderr
    assert (tmp_path / "README.md").read_text() == open(case("results_readme.md")).read()
    assert not (tmp_path / "results.rst").exists()


def test_check_fails_on_an_edited_figure(tmp_path):
    assert table(tmp_path).returncode == 0
    rst = tmp_path / "results.rst"
    rst.write_text(rst.read_text().replace("-83.491 dBc", "-84.491 dBc"))
    done = table(tmp_path, "results_values.csv", "--check")
    assert done.returncode == 1 and "results.rst" in done.stderr


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, message", [
    ("results_values_missing_row.csv", "no value for rows: thd_amplitude"),
    ("results_values_garbled.csv", "value of thd_g8 is '-83.49O9', not a number"),
    ("results_values_nan.csv", "value of offset is 'nan', not finite"),
    ("results_values_unknown_row.csv", "configuration lacks: noise_g16"),
    ("results_readme.md", "header is"),
    ("results_values_absent.csv", "can't read"),
])
def test_bad_values_fail(tmp_path, values, message):
    done = table(tmp_path, values)
    assert done.returncode == 1
    assert message in done.stderr
    assert (tmp_path / "README.md").read_text() == open(case("results_readme.md")).read()
    assert not (tmp_path / "results.rst").exists()


@pytest.mark.parametrize("commit", ["5411fed", "nokit", ""])
def test_commit_not_in_the_history_fails(tmp_path, commit):
    done = table(tmp_path, commit=commit)
    assert done.returncode == 1
    assert "commit" in done.stderr


def test_readme_without_markers_fails(tmp_path):
    (tmp_path / "README.md").write_text("# Test amplifier\n\nNo markers.\n")
    done = table(tmp_path)
    assert done.returncode == 1 and "results marker" in done.stderr
