#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py    Typical performance curves of the PGA datasheet
# ==============================================================================

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from variation import spectrum  # noqa: E402

CORNER       = "tt"
THD_RECORD   = "doc/records/model_thd.txt"
GAINS        = (1, 2, 4, 8, 16)
THD_VPP_SPAN = (0.1, 2.4)
SETTLE_BAND  = 2e-3
SCRIPT       = "python3 tools/datasheet_plots.py"


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Plots and the commands that make them
# ------------------------------------------------------------------------------

# Each PNG in doc/ and the command that simulates it. make plots runs them all
# through this script, and the THD curves are read from the model record.
PLOTS = {
    "closed_loop": {
        "png":     "pga_closed_loop.png",
        "command": "signoff sim sweeps/plots.toml closed_loop --corner tt --out build/plots/closed_loop",
    },
    "loop_gain": {
        "png":     "pga_loop_gain.png",
        "command": "signoff sim sweeps/plots.toml loop_gain --corner tt --out build/plots/loop_gain",
    },
    "step": {
        "png":     "pga_step_g8.png",
        "command": "signoff sim sweeps/plots.toml step --corner tt --out build/plots/step",
    },
    "spectrum": {
        "png":     "pga_spectrum_g8.png",
        "command": "signoff sim sweeps/plots.toml thd --corner tt --at gain=8 --out build/plots/thd",
    },
    "noise": {
        "png":     "pga_noise_g16.png",
        "command": "signoff sim sweeps/plots.toml noise_density --corner tt --at gain=16 "
                   "--out build/plots/noise_density",
    },
    "thd_amplitude": {
        "png":     "pga_thd_amplitude.png",
        "command": None,
    },
}


# ------------------------------------------------------------------------------
# Simulation runs
# ------------------------------------------------------------------------------

def run_bench(command):
    """Run one plot bench through signoff and return (run folder, provenance)."""
    words = command.split()
    bench = words[3]
    out = Path(words[words.index("--out") + 1])
    print(f"running: {command}", flush=True)
    result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    log = ROOT / out / "sim.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PlotError(f"{command} exited {result.returncode}, see {log}")

    folders = sorted((ROOT / out / "spec" / bench).glob(f"{CORNER}*"))
    if len(folders) != 1:
        raise PlotError(f"{command}: expected one run folder, found {len(folders)}")
    return folders[0], provenance(folders[0])


def provenance(folder):
    """Corner line and core view of a run, read from its deck and cells."""
    deck = (folder / "run.sp").read_text().splitlines()
    match = re.match(r"\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C", deck[0]) if deck else None
    if not match or match.group(1) != CORNER:
        raise PlotError(f"{folder}/run.sp: no '* run at {CORNER}' title line")
    corner = f"{match.group(1)}, {match.group(2)} V, {match.group(3)} C"

    cells = (folder / "cells.spice").read_text()
    extracted = [cell for cell in ("pga_ota", "pga_cmfb")
                 if f"* {cell}, extracted by Magic" in cells]
    if len(extracted) == 2:
        core = "extracted OTA and CMFB"
    elif extracted:
        core = f"extracted {extracted[0]} only"
    else:
        core = "schematic core"
    return f"{corner}, {core}"


def figures(folder):
    """Every 'name = number' line that the run printed."""
    text = (folder / "run.log").read_text()
    post = folder / "post.log"
    if post.is_file():
        text += post.read_text()
    values = {}
    for match in re.finditer(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", text, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


def read_columns(path, columns):
    """Numeric columns of a wrdata file: x first, then each vector's value."""
    if not path.is_file():
        raise PlotError(f"{path} was not written")
    try:
        scale, vectors = spectrum.read_columns(path, columns)
    except spectrum.RecordError as error:
        raise PlotError(str(error))
    return [scale] + vectors


# ------------------------------------------------------------------------------
# Figure frame
# ------------------------------------------------------------------------------

def new_figure(rows=1, height=3.4):
    figure, axes = plt.subplots(rows, 1, figsize=(6.0, height), sharex=True, squeeze=False)
    return figure, axes[:, 0]


def finish(figure, title, command, png):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.005, command, fontsize=6, color="0.4", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(png, dpi=100, metadata={"Software": SCRIPT, "Description": command})
    plt.close(figure)
    print(f"wrote {png}")


def crossing(x, y, level):
    """First x where y falls through level, interpolated on a log axis."""
    below = np.nonzero(y < level)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    index = below[0]
    share = (y[index - 1] - level) / (y[index - 1] - y[index])
    return 10 ** (np.log10(x[index - 1]) + share * np.log10(x[index] / x[index - 1]))


# ------------------------------------------------------------------------------
# Closed-loop gain
# ------------------------------------------------------------------------------

def plot_closed_loop(folder, where, command, png):
    figure, (axis,) = new_figure()
    for code, gain in enumerate(GAINS):
        frequency, gain_db, _ = read_columns(folder / f"closed_loop_code{code}", 2)
        expected = 20 * math.log10(gain)
        if abs(gain_db[0] - expected) > 0.1:
            raise PlotError(f"gain code {code}: {gain_db[0]:.3f} dB at {frequency[0]:g} Hz, "
                            f"expected {expected:.3f} dB")
        bandwidth = crossing(frequency, gain_db, gain_db[0] - 3)
        label = f"G = {gain}" + (f", {bandwidth / 1e6:.2f} MHz" if bandwidth else "")
        axis.semilogx(frequency, gain_db, label=label)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain (dB)")
    axis.set_ylim(-40, 35)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, title="-3 dB bandwidth", title_fontsize=7)
    finish(figure, f"Closed-loop gain, {where}", command, png)


# ------------------------------------------------------------------------------
# Loop gain and phase
# ------------------------------------------------------------------------------

def plot_loop_gain(folder, where, command, png):
    printed = figures(folder)
    figure, (magnitude, phase) = new_figure(2, 4.6)
    for code, gain in ((0, 1), (4, 16)):
        frequency, loop_db, loop_deg = read_columns(folder / f"loop_code{code}", 2)
        unity = crossing(frequency, loop_db, 0.0)
        if unity is None:
            raise PlotError(f"gain {gain}: the loop gain never falls through 0 dB")
        margin = 180 + np.interp(np.log10(unity), np.log10(frequency), loop_deg)
        deck_margin = printed.get(f"pm_deg_{code}")
        if deck_margin is None or abs(margin - deck_margin) > 0.5:
            raise PlotError(f"gain {gain}: margin {margin:.2f} deg read from the vectors, "
                            f"{deck_margin} deg printed by the deck")
        label = f"G = {gain}, {unity / 1e6:.2f} MHz, {margin:.1f} deg"
        magnitude.semilogx(frequency, loop_db, label=label)
        phase.semilogx(frequency, loop_deg)
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.legend(fontsize=7, title="Unity gain, phase margin", title_fontsize=7)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    phase.set_ylabel("Phase of T (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_ylim(-270, 30)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    finish(figure, f"Differential loop gain, {where}", command, png)


# ------------------------------------------------------------------------------
# Output step
# ------------------------------------------------------------------------------

def plot_step(folder, where, command, png):
    time, vod = read_columns(folder / "step.dat", 1)
    start = 5e-6
    final = float(np.interp(9.9e-6, time, vod))
    if abs(final - 1.0) > 0.05:
        raise PlotError(f"step ends at {final:.4f} V, expected +1 V")
    outside = (np.abs(vod - final) > SETTLE_BAND) & (time >= start) & (time <= 9.9e-6)
    settle = time[outside].max() - start if outside.any() else 0.0

    figure, (whole, error) = new_figure(2, 4.6)
    shown = time >= 4.5e-6
    micro = (time[shown] - start) * 1e6
    whole.plot(micro, vod[shown])
    whole.set_ylabel("Output (V)")
    whole.axhline(final, color="0.5", linewidth=0.8)
    error.plot(micro, 1e3 * (vod[shown] - final))
    error.axhspan(-1e3 * SETTLE_BAND, 1e3 * SETTLE_BAND, color="tab:green", alpha=0.2,
                  label="0.1 % of 2 V")
    error.axvline(settle * 1e6, color="0.4", linestyle="--",
                  label=f"settled at {settle * 1e6:.3f} us")
    error.set_ylim(-10, 10)
    error.set_xlim(-0.2, 2.0)
    error.set_ylabel("Error (mV)")
    error.set_xlabel("Time after the input edge (us)")
    error.legend(fontsize=7)
    for axis in (whole, error):
        axis.grid(True, alpha=0.3)
    finish(figure, f"2 V output step at gain 8, {where}", command, png)


# ------------------------------------------------------------------------------
# Output spectrum
# ------------------------------------------------------------------------------

def plot_spectrum(folder, where, command, png):
    record = folder / "thd.dat"
    try:
        time, signal = spectrum.read_record(record)
        result = spectrum.harmonics(time, signal)
    except spectrum.RecordError as error:
        raise PlotError(f"{record}: {error}")

    # Same resampling as variation.spectrum, so the lines are its lines
    keep = np.append(np.diff(time) > 0, True)
    time, signal = time[keep], signal[keep]
    periods = result["periods"]
    period = 1 / spectrum.FUNDAMENTAL_HZ
    points = spectrum.POINTS_PER_PERIOD * periods
    grid = time[-1] - periods * period + np.arange(points) * (periods * period / points)
    grid[0] = max(grid[0], time[0])
    lines = np.abs(np.fft.rfft(np.interp(grid, time, signal))) * 2 / points
    frequency = np.arange(len(lines)) / (periods * period)
    level = 20 * np.log10(np.maximum(lines, 1e-12) / lines[periods])

    orders = range(2, spectrum.HARMONICS + 1)
    thd = 10 * math.log10(sum(10 ** (level[order * periods] / 10) for order in orders))
    if abs(thd - result["thd_dbc"]) > 0.01:
        raise PlotError(f"THD {thd:.3f} dBc from the plotted lines, "
                        f"{result['thd_dbc']:.3f} dBc from variation.spectrum")

    figure, (axis,) = new_figure()
    shown = (frequency > 0) & (frequency <= 105e3)
    axis.vlines(frequency[shown] / 1e3, -180, level[shown], linewidth=1.2)
    axis.set_ylim(-180, 10)
    axis.set_xlim(0, 105)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Level (dBc)")
    axis.grid(True, alpha=0.3)
    axis.text(0.98, 0.95, f"{result['fund_vpp']:.3f} Vpp, THD {result['thd_dbc']:.2f} dBc\n"
              f"HD2 {result['hd2_dbc']:.1f} dBc, HD3 {result['hd3_dbc']:.1f} dBc",
              transform=axis.transAxes, ha="right", va="top", fontsize=8)
    finish(figure, f"Output spectrum at gain 8, 10 kHz, {where}", command, png)


# ------------------------------------------------------------------------------
# Noise density
# ------------------------------------------------------------------------------

def plot_noise(folder, where, command, png):
    frequency, density = read_columns(folder / "noise_density.dat", 1)
    density = 1e9 * density
    at_10k = float(np.interp(np.log10(10e3), np.log10(frequency), density))
    printed = figures(folder).get("vn_nv")
    if printed is None or abs(at_10k - printed) > 0.01 * printed:
        raise PlotError(f"{at_10k:.2f} nV/rtHz at 10 kHz from the vectors, {printed} printed")

    figure, (axis,) = new_figure()
    axis.loglog(frequency, density)
    axis.plot([10e3], [at_10k], "o", label=f"{at_10k:.1f} nV/rtHz at 10 kHz")
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    finish(figure, f"Input-referred noise at gain 16, {where}", command, png)


# ------------------------------------------------------------------------------
# THD against amplitude, from the model record
# ------------------------------------------------------------------------------

POINT = re.compile(r"gain=(\d+) vpp=(\d+\.\d+) thd_dbc=(-?\d+\.\d+)")


def read_thd_record(path):
    """{gain: [(vpp, thd_dbc)]} from the point lines of a THD record."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"THD record {path} not found; it is written by the model's "
                        f"amplitude sweep, and no THD plot is made without it")
    points = {}
    corner = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped.startswith("gain"):
            found = re.search(r"\bcorner[ =:]+(\w+)", stripped)
            corner = corner or (found.group(1) if found else None)
            continue
        match = POINT.fullmatch(stripped)
        if not match:
            raise PlotError(f"{path}:{number}: garbled point line '{stripped[:60]}'")
        gain, vpp, thd = int(match.group(1)), float(match.group(2)), float(match.group(3))
        if gain not in GAINS:
            raise PlotError(f"{path}:{number}: gain {gain} is not one of {GAINS}")
        if any(abs(vpp - known) < 1e-9 for known, _ in points.get(gain, [])):
            raise PlotError(f"{path}:{number}: gain {gain} at {vpp} Vpp given twice")
        points.setdefault(gain, []).append((vpp, thd))

    for gain in GAINS:
        if len(points.get(gain, [])) < 2:
            raise PlotError(f"{path}: fewer than two points at gain {gain}")
        amplitudes = [vpp for vpp, _ in points[gain]]
        if min(amplitudes) > THD_VPP_SPAN[0] + 1e-9 or max(amplitudes) < THD_VPP_SPAN[1] - 1e-9:
            raise PlotError(f"{path}: gain {gain} spans {min(amplitudes)} to "
                            f"{max(amplitudes)} Vpp, short of {THD_VPP_SPAN[0]} to "
                            f"{THD_VPP_SPAN[1]} Vpp")
        points[gain].sort()
    return points, corner


def plot_thd_amplitude(record, png):
    points, corner = read_thd_record(record)
    where = f"{corner}, behavioural model" if corner else \
        "behavioural model, corner not stated in the record"
    figure, (axis,) = new_figure()
    for gain in GAINS:
        amplitudes, thd = zip(*points[gain])
        axis.plot(amplitudes, thd, marker="o", markersize=3, label=f"G = {gain}")
    axis.plot([2.0], [-70], "kx", label="limit at gain 8, 2 Vpp")
    axis.set_xlabel("Differential output (Vpp)")
    axis.set_ylabel("THD (dBc)")
    axis.set_xlim(0, 2.5)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    finish(figure, f"THD at 10 kHz against output amplitude, {where}",
           f"{SCRIPT} from {Path(record).resolve().relative_to(ROOT)}",
           png)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

DRAW = {
    "closed_loop": plot_closed_loop,
    "loop_gain":   plot_loop_gain,
    "step":        plot_step,
    "spectrum":    plot_spectrum,
    "noise":       plot_noise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves of the PGA at tt.")
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), help="plots to make")
    parser.add_argument("--thd-record", default=THD_RECORD,
                        help=f"THD against amplitude record (default {THD_RECORD})")
    parser.add_argument("--png-dir", default="doc", help="folder of the PNGs (default doc)")
    options = parser.parse_args(argv)

    png_dir = ROOT / options.png_dir
    record = ROOT / options.thd_record
    if record != ROOT / THD_RECORD and png_dir.resolve() == (ROOT / "doc").resolve():
        print("datasheet_plots: a THD record other than the model record can't be "
              "plotted into doc/", file=sys.stderr)
        return 2
    png_dir.mkdir(parents=True, exist_ok=True)
    chosen = options.only or list(PLOTS)

    try:
        # The record is read first, so a missing one stops the run before any
        # simulation and before any PNG is written
        if "thd_amplitude" in chosen:
            read_thd_record(record)

        for name in chosen:
            plot = PLOTS[name]
            png = png_dir / plot["png"]
            if plot["command"] is None:
                plot_thd_amplitude(record, png)
                continue
            folder, where = run_bench(plot["command"])
            DRAW[name](folder, where, plot["command"], png)
    except (PlotError, OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
