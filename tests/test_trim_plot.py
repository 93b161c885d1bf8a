# ==============================================================================
# test_trim_plot.py    Trim code plot from sweep records
# ==============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import trim_plot  # noqa: E402

from trim import procedure  # noqa: E402
from trim.procedure import Reading  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_full_sweep_is_plotted(tmp_path):
    planted = procedure.read_sweep(os.path.join(CASES, "trim_planted.txt"))
    sweep = {gain: {code: [Reading(r.input_v / gain, r.output_v) for r in readings]
                    for code, readings in planted[1].items()}
             for gain in procedure.GAINS}
    record, png = tmp_path / "sweep.txt", tmp_path / "codes.png"
    procedure.write_sweep(record, sweep)
    assert trim_plot.main([str(record), str(png)]) == 0
    assert png.stat().st_size > 1000


def test_sweep_without_every_gain_fails(tmp_path):
    png = tmp_path / "codes.png"
    assert trim_plot.main([os.path.join(CASES, "trim_planted.txt"), str(png)]) == 1
    assert not png.exists()


def test_garbled_sweep_fails(tmp_path):
    png = tmp_path / "codes.png"
    assert trim_plot.main([os.path.join(CASES, "trim_garbled_text.txt"), str(png)]) == 1
    assert not png.exists()
