# ==============================================================================
# spectrum.py    Harmonic distortion of a coherent output record
# ==============================================================================
"""THD, HD2 and HD3 of a coherent record of the differential output.

The record file is the text that ngspice's `wrdata FILE v(outp) v(outn)`
writes: whitespace-separated numbers, one time point a line, in columns
(time, outp, time, outn). Three columns (time, outp, outn, as written with
`set wr_singlescale`) and two columns (time, outp - outn) are accepted too.
Header lines, blank fields and text are refused.

The record must hold a whole number of periods of the fundamental, with the
last point at its end. The last whole periods are resampled uniformly and
transformed with no window, so the fundamental must fall exactly on its bin.
"""

import argparse
import math
import os
import sys

import numpy as np

FUNDAMENTAL_HZ     = 10e3
HARMONICS          = 10
POINTS_PER_PERIOD  = 512
MIN_RAW_PER_PERIOD = 16
LEAKAGE_LIMIT_DBC  = -60.0
DEFAULT_FILE       = "thd.dat"


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Record file
# ------------------------------------------------------------------------------

def read_rows(path):
    """Rows of equal width from a whitespace table, as a finite array."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: can't read ({error.strerror})")

    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{line.strip()[:60]}'")
        if rows and len(row) != len(rows[0]):
            raise RecordError(f"{path}:{number}: {len(row)} columns, expected {len(rows[0])}")
        rows.append(row)
    if not rows:
        raise RecordError(f"{path}: empty record")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: record holds nan or inf")
    return data


def read_columns(path, count):
    """Scale and `count` vectors of a wrdata record.

    wrdata writes a scale column before each vector, so a record of n vectors
    has 2 n columns. Every scale column must equal the first.
    """
    data = read_rows(path)
    if data.shape[1] != 2 * count:
        raise RecordError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    for column in range(2, 2 * count, 2):
        if not np.allclose(data[:, column], data[:, 0], rtol=1e-12, atol=0):
            raise RecordError(f"{path}: scale column {column + 1} differs from the first")
    return data[:, 0], [data[:, column] for column in range(1, 2 * count, 2)]


def read_record(path):
    """Return (time, outp - outn) from a record file."""
    data = read_rows(path)
    width = data.shape[1]
    if width not in (2, 3, 4):
        raise RecordError(f"{path}: {width} columns, expected 2, 3 or 4")

    time = data[:, 0]
    if width == 2:
        differential = data[:, 1]
    elif width == 3:
        differential = data[:, 1] - data[:, 2]
    else:
        if not np.allclose(data[:, 0], data[:, 2], rtol=0, atol=1e-15):
            raise RecordError(f"{path}: the two time columns differ")
        differential = data[:, 1] - data[:, 3]
    return time, differential


# ------------------------------------------------------------------------------
# Harmonics
# ------------------------------------------------------------------------------

def harmonics(time, signal, fundamental=FUNDAMENTAL_HZ, count=HARMONICS):
    """Return a dict of thd_dbc, hd2_dbc, hd3_dbc, fund_vpp, leak_dbc, periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise RecordError("time and signal differ in shape")
    if len(time) < 2:
        raise RecordError(f"record has {len(time)} points")
    if np.any(np.diff(time) < 0):
        raise RecordError("time runs backwards")

    # ngspice repeats a time point at some breakpoints, so keep the last value
    keep = np.append(np.diff(time) > 0, True)
    time, signal = time[keep], signal[keep]

    period = 1.0 / fundamental
    span = time[-1] - time[0]
    periods = math.floor(span / period * (1 + 1e-9) + 1e-6)
    if periods < 1:
        raise RecordError(f"record is {span / period:.3f} periods long, shorter than one")
    if len(time) < MIN_RAW_PER_PERIOD * periods:
        raise RecordError(f"record has {len(time)} points for {periods} periods, "
                          f"fewer than {MIN_RAW_PER_PERIOD} a period")

    # Resample the last whole periods
    points = POINTS_PER_PERIOD * periods
    start = time[-1] - periods * period
    grid = start + np.arange(points) * (periods * period / points)
    grid[0] = max(grid[0], time[0])
    uniform = np.interp(grid, time, signal)

    spectrum = np.abs(np.fft.rfft(uniform)) * 2 / points
    spectrum[0] /= 2
    peak = 1 + int(np.argmax(spectrum[1:]))
    if peak != periods:
        raise RecordError(f"largest line at bin {peak}, fundamental expected at bin {periods}")

    fund = spectrum[periods]
    orders = [order for order in range(2, count + 1) if order * periods < points // 2]
    amplitudes = {order: spectrum[order * periods] for order in orders}
    harmonic_power = sum(value ** 2 for value in amplitudes.values())

    # Leakage is everything off DC and off the harmonic bins
    others = np.ones(len(spectrum), dtype=bool)
    others[0] = False
    others[[order * periods for order in [1] + orders]] = False
    leakage = float(np.sum(spectrum[others] ** 2))

    def dbc(power):
        return 10 * math.log10(max(power, 1e-300) / fund ** 2)

    result = {
        "thd_dbc":  dbc(harmonic_power),
        "hd2_dbc":  dbc(amplitudes.get(2, 0.0) ** 2),
        "hd3_dbc":  dbc(amplitudes.get(3, 0.0) ** 2),
        "fund_vpp": 2 * fund,
        "leak_dbc": dbc(leakage),
        "periods":  periods,
    }
    if result["leak_dbc"] > LEAKAGE_LIMIT_DBC:
        raise RecordError(f"record is not coherent: {result['leak_dbc']:.1f} dBc off the "
                          f"harmonic bins (limit {LEAKAGE_LIMIT_DBC:.0f} dBc)")
    return result


def analyse(path, fundamental=FUNDAMENTAL_HZ, count=HARMONICS):
    time, signal = read_record(path)
    try:
        return harmonics(time, signal, fundamental, count)
    except RecordError as error:
        raise RecordError(f"{path}: {error}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m variation.spectrum",
                                     description="THD, HD2 and HD3 of an ngspice wrdata record.")
    parser.add_argument("file", nargs="?",
                        help=f"record file (default: $SIGNOFF_DIR/{DEFAULT_FILE})")
    parser.add_argument("--fundamental", type=float, default=FUNDAMENTAL_HZ, help="Hz")
    parser.add_argument("--harmonics", type=int, default=HARMONICS)
    options = parser.parse_args(argv)

    path = options.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("spectrum: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, DEFAULT_FILE)

    try:
        result = analyse(path, options.fundamental, options.harmonics)
    except RecordError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    for name in ("thd_dbc", "hd2_dbc", "hd3_dbc", "fund_vpp"):
        print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
