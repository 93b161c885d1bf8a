# ==============================================================================
# test_kit_rules.py    Latch-up and wide-metal figures on known layouts
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "kit_rules.py"

sys.path.insert(0, str(ROOT / "tools"))
import kit_rules  # noqa: E402


def write_gds(case, folder):
    """Turns a case of 'LAYER/DATATYPE x1 y1 x2 y2' rows (um) into a GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for line in (CASES / case).read_text().splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        layer, *corners = line.split()
        number, datatype = map(int, layer.split("/"))
        box = db.DBox(*map(float, corners))
        top.shapes(layout.layer(number, datatype)).insert(box)
    path = Path(folder) / (Path(case).stem + ".gds")
    layout.write(str(path))
    return path


def figures(case, folder):
    rows = kit_rules.measure(write_gds(case, folder))
    return {name: (value, violated) for name, _, value, _, violated in rows}


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, distance, violated", [
    ("kit_rules_latchup_near.txt", 14.0, False),
    ("kit_rules_latchup_far.txt", 24.0, True),
    ("kit_rules_latchup_order_a.txt", 13.0, False),
    ("kit_rules_latchup_order_b.txt", 13.0, False),
    ("kit_rules_latchup_diagonal.txt", 6.403, False),
])
def test_latchup_distance(tmp_path, case, distance, violated):
    value, flagged = figures(case, tmp_path)["LU.b"]
    assert value == pytest.approx(distance, abs=0.01)
    assert flagged == violated


def test_latchup_without_tie_is_a_violation(tmp_path):
    value, flagged = figures("kit_rules_latchup_no_tie.txt", tmp_path)["LU.b"]
    assert value == float("inf")
    assert flagged
    result = run(write_gds("kit_rules_latchup_no_tie.txt", tmp_path))
    assert result.returncode == 1
    assert "no tie" in result.stdout


def test_far_tie_exits_nonzero(tmp_path):
    result = run(write_gds("kit_rules_latchup_far.txt", tmp_path))
    assert result.returncode == 1
    assert "VIOLATION" in result.stdout


# ------------------------------------------------------------------------------
# Space beside wide lines
# ------------------------------------------------------------------------------

def test_close_neighbour_of_wide_metal1(tmp_path):
    found = figures("kit_rules_wide_close.txt", tmp_path)
    assert found["M1.e"][0] == pytest.approx(0.20, abs=1e-6)
    assert found["M1.e"][1]
    assert found["M2.e"][0] is None
    assert run(write_gds("kit_rules_wide_close.txt", tmp_path)).returncode == 1


def test_clear_neighbour_of_wide_metal1(tmp_path):
    found = figures("kit_rules_wide_clear.txt", tmp_path)
    assert found["M1.e"][0] == pytest.approx(0.25, abs=1e-6)
    assert not found["M1.e"][1]
    result = run(write_gds("kit_rules_wide_clear.txt", tmp_path))
    assert result.returncode == 0
    assert "0.250" in result.stdout


def test_width_and_run_thresholds(tmp_path):
    found = figures("kit_rules_wide_thresholds.txt", tmp_path)
    assert found["M1.e"][0] == pytest.approx(0.22, abs=1e-6)
    assert not found["M1.e"][1]
    assert found["M2.e"][0] is None


@pytest.mark.parametrize("case", ["kit_rules_wide_order_a.txt",
                                  "kit_rules_wide_order_b.txt"])
def test_least_space_in_either_order(tmp_path, case):
    found = figures(case, tmp_path)
    assert found["M3.e"][0] == pytest.approx(0.25, abs=1e-6)
    assert found["M1.e"][0] is None


def test_large_lines(tmp_path):
    found = figures("kit_rules_wide_large.txt", tmp_path)
    assert found["M4.e"] == (pytest.approx(0.5, abs=1e-6), False)
    assert found["M4.f"] == (pytest.approx(0.5, abs=1e-6), True)
    assert found["TM2.bR"] == (pytest.approx(4.0, abs=1e-6), True)


# ------------------------------------------------------------------------------
# Files that can't be measured
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "ERROR" in result.stderr
    assert "met" not in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result = run(path)
    assert result.returncode == 2
    assert "met" not in result.stdout


def test_empty_gds_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    result = run(path)
    assert result.returncode == 2


def test_one_bad_file_fails_the_run(tmp_path):
    good = write_gds("kit_rules_wide_clear.txt", tmp_path)
    result = run(good, tmp_path / "absent.gds")
    assert result.returncode == 2
