# ==============================================================================
# test_datasheet_plots.py    THD record reader of the datasheet plots
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "tools"))
import datasheet_plots  # noqa: E402


# ------------------------------------------------------------------------------
# Known record
# ------------------------------------------------------------------------------

def test_record_points_and_corner():
    points, corner = datasheet_plots.read_thd_record(CASES / "model_thd_amplitude.txt")
    assert corner == "tt"
    assert sorted(points) == [1, 2, 4, 8, 16]
    assert points[8][0] == (0.1, -114.02)
    assert points[8][-1] == (2.4, -86.42)
    assert points[1][4] == (2.0, -101.0)


def test_record_sorted_by_amplitude(tmp_path):
    record = tmp_path / "record.txt"
    lines = []
    for gain in (1, 2, 4, 8, 16):
        lines += [f"gain={gain} vpp=2.400 thd_dbc=-80.00", f"gain={gain} vpp=0.100 thd_dbc=-110.00"]
    record.write_text("\n".join(lines) + "\n")
    points, corner = datasheet_plots.read_thd_record(record)
    assert corner is None
    assert points[16] == [(0.1, -110.0), (2.4, -80.0)]


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError, match="not found"):
        datasheet_plots.read_thd_record(tmp_path / "absent.txt")


def test_garbled_line_fails():
    with pytest.raises(datasheet_plots.PlotError, match=":3: garbled"):
        datasheet_plots.read_thd_record(CASES / "model_thd_amplitude_garbled.txt")


def test_missing_gain_fails():
    with pytest.raises(datasheet_plots.PlotError, match="gain 16"):
        datasheet_plots.read_thd_record(CASES / "model_thd_amplitude_no_gain16.txt")


def test_short_span_fails(tmp_path):
    record = tmp_path / "record.txt"
    lines = []
    for gain in (1, 2, 4, 8, 16):
        lines += [f"gain={gain} vpp=0.100 thd_dbc=-110.00", f"gain={gain} vpp=2.000 thd_dbc=-84.12"]
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet_plots.PlotError, match="short of"):
        datasheet_plots.read_thd_record(record)


def test_repeated_point_fails(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text("gain=8 vpp=2.000 thd_dbc=-84.12\ngain=8 vpp=2.000 thd_dbc=-84.30\n")
    with pytest.raises(datasheet_plots.PlotError, match="given twice"):
        datasheet_plots.read_thd_record(record)


def test_main_refuses_test_record_in_doc():
    status = datasheet_plots.main(["--only", "thd_amplitude",
                                   "--thd-record", "tests/cases/model_thd_amplitude.txt"])
    assert status == 2
