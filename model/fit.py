# ==============================================================================
# fit.py    Model parameters from transistor records
# ==============================================================================

import math

import numpy as np

from variation import noise, spectrum

AMPLIFIER_BLOCKS  = ("ota", "cmfb", "bias")
LOW_LIMIT_HZ      = 2.0
GBW_AT_HZ         = 100e3
NOISE_BAND_HZ     = (10.0, 1e6)
FLICKER_EXPONENTS = np.round(np.arange(0.70, 1.501, 0.01), 2)
DC_PHASE_DEG      = 10.0


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_columns(path, count):
    """Scale and `count` vectors of a wrdata record, at least three rows."""
    try:
        scale, vectors = spectrum.read_columns(path, count)
    except spectrum.RecordError as error:
        raise FitError(str(error))
    if len(scale) < 3:
        raise FitError(f"{path}: {len(scale)} rows, too few to fit")
    return scale, vectors


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def unity_crossing(frequency, magnitude):
    """First frequency where |T| falls through 1, interpolated on log axes."""
    for k in range(1, len(frequency)):
        if magnitude[k - 1] >= 1 > magnitude[k]:
            x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
            y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
            return 10 ** (x0 + (0 - y0) * (x1 - x0) / (y1 - y0)), k
    raise FitError("loop gain never falls through 1")


def loop_parameters(frequency, magnitude, phase_deg, feedback):
    """DC gain, gain-bandwidth and second pole of the OTA from its loop gain.

    T = A beta with beta the feedback factor of the string. A is taken as
    A0 / ((1 + s/p1) (1 + s/p2)): A0 from the lowest frequency, p1 from |A|
    at GBW_AT_HZ, and p2 from the phase at the unity-gain frequency of T.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if not 0 < feedback < 1:
        raise FitError(f"feedback factor {feedback} outside (0, 1)")
    if np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies do not rise")
    if frequency[0] > LOW_LIMIT_HZ:
        raise FitError(f"lowest frequency {frequency[0]:g} Hz, above {LOW_LIMIT_HZ:g} Hz")
    if abs(phase_deg[0]) > DC_PHASE_DEG:
        raise FitError(f"loop phase {phase_deg[0]:.1f} deg at {frequency[0]:g} Hz, "
                       "not a negative feedback loop")
    if not frequency[0] < GBW_AT_HZ < frequency[-1]:
        raise FitError(f"record does not span {GBW_AT_HZ:g} Hz")

    # A0 and p1, with the small roll-off at the lowest frequency taken out
    gain_low = magnitude[0] / feedback
    gain_mid = float(np.interp(math.log10(GBW_AT_HZ), np.log10(frequency), magnitude)) / feedback
    if not gain_low > gain_mid > 0:
        raise FitError("loop gain does not fall between the lowest frequency and "
                       f"{GBW_AT_HZ:g} Hz")
    dc_gain = gain_low
    for _ in range(3):
        pole1 = GBW_AT_HZ / math.sqrt((dc_gain / gain_mid) ** 2 - 1)
        dc_gain = gain_low * math.sqrt(1 + (frequency[0] / pole1) ** 2)

    unity, k = unity_crossing(frequency, magnitude)
    x = math.log10(unity)
    phase = np.interp(x, np.log10(frequency[k - 1:k + 1]), phase_deg[k - 1:k + 1])
    second = -phase - math.degrees(math.atan(unity / pole1))
    if not 0 < second < 90:
        raise FitError(f"phase {phase:.1f} deg at {unity:.4g} Hz leaves no second pole")
    pole2 = unity / math.tan(math.radians(second))
    return {
        "dc_gain_db":     20 * math.log10(dc_gain),
        "gbw_hz":         dc_gain * pole1,
        "second_pole_hz": pole2,
        "unity_hz":       unity,
        "margin_deg":     180 + phase,
    }


# ------------------------------------------------------------------------------
# Closed-loop DC
# ------------------------------------------------------------------------------

def slope(x, y):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if np.ptp(x) == 0:
        raise FitError("sweep does not move")
    return float(np.polyfit(x, y, 1)[0])


def dc_parameters(sweep, output, error, string_drop, source_current, gain):
    """Closed-loop gain, DC gain, string resistance and common mode at zero.

    sweep is the input source, output the differential output, error the
    differential OTA input, string_drop the voltage across one input part of
    the string and source_current the current into it.
    """
    closed = slope(sweep, output)
    open_loop = slope(error, output)
    if not open_loop > 0:
        raise FitError(f"OTA gain {open_loop:.4g} from the DC sweep is not positive")
    input_ohm = slope(source_current, string_drop)
    if not input_ohm > 0:
        raise FitError(f"input resistance {input_ohm:.4g} Ohm is not positive")
    return {
        "closed_gain":  closed,
        "dc_gain_sweep_db": 20 * math.log10(open_loop),
        "string_ohm":   input_ohm * (1 + gain),
    }


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def amplifier_noise(vectors):
    """Output noise density of the OTA, CMFB and bias devices at each frequency."""
    if "frequency" not in vectors:
        raise FitError("noise record has no frequency")
    devices = {name[len("onoise_"):] for name in vectors
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    power = np.zeros(len(vectors["frequency"]))
    found = 0
    for device in devices:
        parts = device.split("_")
        if any("_".join(parts[:cut]) in devices for cut in range(1, len(parts))):
            continue
        if noise.block_of(device) in AMPLIFIER_BLOCKS:
            power += vectors["onoise_" + device] ** 2
            found += 1
    if not found:
        raise FitError("noise record holds no OTA, CMFB or bias device")
    return np.asarray(vectors["frequency"], dtype=float), np.sqrt(power)


def refer_to_input(frequency, density, feedback, loop_frequency, magnitude, phase_deg):
    """OTA input noise from its output noise, density (1 + 1/T) beta.

    Output noise from the OTA input is en A / (1 + A beta), so the loop gain
    T = A beta measured at the same frequencies takes out the roll-off of the
    noise gain near the loop's unity gain.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_frequency = np.asarray(loop_frequency, dtype=float)
    if frequency[0] < loop_frequency[0] * (1 - 1e-9) or frequency[-1] > loop_frequency[-1] * (1 + 1e-9):
        raise FitError("noise frequencies reach outside the loop-gain record")
    logs = np.log10(loop_frequency)
    loop = (10 ** np.interp(np.log10(frequency), logs, np.log10(magnitude))
            * np.exp(1j * np.radians(np.interp(np.log10(frequency), logs, phase_deg))))
    return np.asarray(density, dtype=float) * feedback * np.abs(1 + 1 / loop)


def noise_parameters(frequency, density, band=NOISE_BAND_HZ, exponents=FLICKER_EXPONENTS):
    """White level, flicker corner and exponent of density^2 = W + F / f^a, in band.

    W and F come from least squares relative to each point, so that the white
    floor counts as much as the flicker, for each exponent on a grid; the
    exponent with the least residual is kept.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 6:
        raise FitError(f"{inside.sum()} noise points between {band[0]:g} and {band[1]:g} Hz")
    if not np.all(np.isfinite(density[inside])) or np.any(density[inside] <= 0):
        raise FitError("noise density is not positive")
    f, power = frequency[inside], density[inside] ** 2

    best = None
    for exponent in exponents:
        matrix = np.column_stack([np.ones_like(f), f ** -exponent]) / power[:, None]
        (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
        residual = float(np.sum((matrix @ [white, flicker] - 1) ** 2))
        if white > 0 and flicker >= 0 and (best is None or residual < best[0]):
            best = (residual, white, flicker, exponent)
    if best is None:
        raise FitError("no exponent gives a positive white and flicker noise")
    _, white, flicker, exponent = best
    return {"noise_white_nv":    1e9 * math.sqrt(white),
            "flicker_corner_hz": (flicker / white) ** (1 / exponent),
            "flicker_exponent":  float(exponent)}


# ------------------------------------------------------------------------------
# Output nonlinearity
# ------------------------------------------------------------------------------

def scale_cubic(trial, hd3_trial_dbc, hd3_wanted_dbc):
    """Cubic coefficient that moves HD3 from hd3_trial to hd3_wanted.

    HD3 is proportional to the cubic while it is small, so one trial run
    gives the coefficient.
    """
    for name, value in (("trial", trial), ("HD3 of the trial", hd3_trial_dbc),
                        ("wanted HD3", hd3_wanted_dbc)):
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
    if trial == 0:
        raise FitError("trial cubic is zero")
    return trial * 10 ** ((hd3_wanted_dbc - hd3_trial_dbc) / 20)
