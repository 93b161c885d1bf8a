#!/usr/bin/env python3
# ==============================================================================
# trim_plot.py    Gain error against trim code, from a sweep record
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from trim import procedure  # noqa: E402

SCRIPT = "python3 tools/trim_plot.py"


def plot(record, png, source):
    sweep = procedure.read_sweep(record)
    missing = [gain for gain in procedure.GAINS if gain not in sweep]
    if missing:
        raise procedure.TrimError(f"{record}: no sweep at gain {missing[0]}")
    codes = list(range(procedure.CODE_MIN, procedure.CODE_MAX + 1))

    figure, axis = plt.subplots(figsize=(6.0, 3.8))
    for gain in procedure.GAINS:
        errors = procedure.sweep_errors(sweep, gain)
        axis.plot(codes, errors, marker=".", markersize=3, linewidth=0.8, label=f"gain {gain}")
    axis.axhline(0, color="0.5", linewidth=0.6)
    axis.axhspan(-0.05, 0.05, color="0.9", zorder=0)
    axis.set_xlabel("trim code")
    axis.set_ylabel("gain error (%)")
    axis.set_xlim(procedure.CODE_MIN - 1, procedure.CODE_MAX + 1)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")

    figure.suptitle("Gain error against trim code, tt, 3.3 V, 27 C", fontsize=10)
    figure.text(0.01, 0.005, source, fontsize=6, color="0.4", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png, dpi=100, metadata={"Software": SCRIPT, "Description": source})
    plt.close(figure)
    print(f"wrote {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain error against trim code at every gain.")
    parser.add_argument("record", help="sweep record written by the trim bench's nominal run")
    parser.add_argument("png", help="PNG to write")
    parser.add_argument("--source", default="",
                        help="command that made the record, printed under the plot")
    options = parser.parse_args(argv)
    try:
        plot(options.record, options.png, options.source or options.record)
    except (procedure.TrimError, OSError) as error:
        print(f"trim_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
