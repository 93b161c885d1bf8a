# ==============================================================================
# procedure.py    Production gain trim: measurements to stored codes
# ==============================================================================

import math
from dataclasses import dataclass

GAINS     = (1, 2, 4, 8, 16)
CODE_MIN  = -32
CODE_MAX  = 31

# ------------------------------------------------------------------------------
# Design equation of the trim
# ------------------------------------------------------------------------------

# Trim network of pga_rnet, as its generator cells/pga_rnet.py gives it
STRING_OHM     = 36e3       # one string, input pin to output
ATTENUATOR_OHM = 400e3      # R_A, ladder output to ap (or an)
BRIDGE_OHM     = 57e3       # R_B, between ap and an
INJECTION_OHM  = 400e3      # R_T = R_O, into each virtual ground
HALF_SPAN      = 32         # codes from the centre to either end of the ladder


def feedback_ohm(gain):
    """Feedback part of the string at this gain, output to the tap."""
    return STRING_OHM * gain / (1 + gain)


def attenuation():
    """Share of the differential output between ap and an, R_O's load included."""
    return 1 / (1 + ATTENUATOR_OHM * (2 / BRIDGE_OHM + 1 / INJECTION_OHM))


def nominal_step_pct(gain):
    """Gain step of one code in % of gain: alpha Rfb(G) / (32 R_T)."""
    return 100 * attenuation() * feedback_ohm(gain) / (HALF_SPAN * INJECTION_OHM)


NOMINAL_STEP_PCT = {gain: nominal_step_pct(gain) for gain in GAINS}


class TrimError(Exception):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Reading:
    """Differential voltages at the input and output pins, one DC input level."""
    input_v: float
    output_v: float


def check_gain(gain):
    if gain not in GAINS:
        raise TrimError(f"gain {gain!r} is not one of {', '.join(map(str, GAINS))}")


def check_reading(reading, where):
    if not isinstance(reading, Reading):
        raise TrimError(f"{where}: {reading!r} is not a reading")
    for name in ("input_v", "output_v"):
        value = getattr(reading, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise TrimError(f"{where}: {name} is {value!r}, not a finite number")


def gain_error_pct(gain, first, second, where=None):
    """Gain error in % from two readings of opposite input sign, in either order.

    Offset cancels in the difference, and the gain is referred to the pins.
    """
    check_gain(gain)
    where = where or f"gain {gain}"
    check_reading(first, where)
    check_reading(second, where)
    if not first.input_v * second.input_v < 0:
        raise TrimError(f"{where}: inputs {first.input_v:.6g} V and {second.input_v:.6g} V "
                        f"are not of opposite sign")
    measured = (first.output_v - second.output_v) / (first.input_v - second.input_v)
    if measured <= 0:
        raise TrimError(f"{where}: gain {measured:.6g}, the output does not follow the input")
    return 100 * (measured / gain - 1)


# ------------------------------------------------------------------------------
# Procedure
# ------------------------------------------------------------------------------

@dataclass
class Trim:
    gain: int
    untrimmed_pct: float    # code 0
    wanted: int             # from the nominal step, before clipping
    first_code: int
    first_pct: float        # measured at first_code
    code: int               # stored
    clipped: bool
    expected_pct: float     # first_pct moved by the correction, nominal step

    @property
    def step_pct(self):
        """Mean step from code 0 to the first code, None when that code is 0."""
        if self.first_code == 0:
            return None
        return (self.first_pct - self.untrimmed_pct) / self.first_code


def nearest(value):
    """Nearest whole number, halves away from zero."""
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


def clip(code):
    return min(CODE_MAX, max(CODE_MIN, code))


def measured_error(gain, code, measure):
    where = f"gain {gain}, code {code}"
    try:
        readings = measure(code)
    except LookupError as error:
        raise TrimError(f"{where}: no measurement ({error})")
    if not isinstance(readings, (tuple, list)) or len(readings) != 2:
        raise TrimError(f"{where}: expected two readings, got {readings!r}")
    return gain_error_pct(gain, readings[0], readings[1], where)


def trim_gain(gain, measure):
    """Trim one gain. measure(code) returns the two readings at that code."""
    check_gain(gain)
    step = NOMINAL_STEP_PCT[gain]

    # Untrimmed error, code from the nominal step
    untrimmed = measured_error(gain, 0, measure)
    wanted = nearest(-untrimmed / step)
    first = clip(wanted)

    # One more measurement, then at most one step either way
    first_pct = measured_error(gain, first, measure)
    correction = max(-1, min(1, nearest(-first_pct / step)))
    stored = clip(first + correction)

    return Trim(gain=gain, untrimmed_pct=untrimmed, wanted=wanted, first_code=first,
                first_pct=first_pct, code=stored, clipped=stored != first + correction,
                expected_pct=first_pct + correction * step)


def trim_part(measure):
    """Trim every gain. measure(gain, code) returns the two readings."""
    return {gain: trim_gain(gain, lambda code, gain=gain: measure(gain, code))
            for gain in GAINS}


def worst_signed(values):
    """The value of largest magnitude, the positive one on a tie."""
    values = list(values)
    if not values:
        raise TrimError("no values to pick the worst from")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"{value!r} is not a finite number")
    return max(values, key=lambda value: (abs(value), value))


# ------------------------------------------------------------------------------
# Code sweeps
# ------------------------------------------------------------------------------

SWEEP_HEADER = "# gain code input_v output_v"


def read_sweep(path):
    """Readings by gain and code from a sweep record, two a code."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TrimError(f"{path}: can't read ({error.strerror})")

    sweep = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        where = f"{path}:{number}"
        fields = text.split()
        if len(fields) != 4:
            raise TrimError(f"{where}: {len(fields)} fields, expected gain, code, input "
                            f"and output")
        try:
            gain, code = int(fields[0]), int(fields[1])
            input_v, output_v = float(fields[2]), float(fields[3])
        except ValueError:
            raise TrimError(f"{where}: not a number in '{text[:60]}'")
        check_gain(gain)
        if not CODE_MIN <= code <= CODE_MAX:
            raise TrimError(f"{where}: code {code} is outside {CODE_MIN} to {CODE_MAX}")
        reading = Reading(input_v, output_v)
        check_reading(reading, where)
        readings = sweep.setdefault(gain, {}).setdefault(code, [])
        if len(readings) == 2:
            raise TrimError(f"{where}: a third reading at gain {gain}, code {code}")
        readings.append(reading)

    if not sweep:
        raise TrimError(f"{path}: no readings")
    for gain, codes in sweep.items():
        for code, readings in codes.items():
            if len(readings) != 2:
                raise TrimError(f"{path}: one reading at gain {gain}, code {code}")
    return sweep


def write_sweep(path, sweep):
    with open(path, "w") as handle:
        handle.write(SWEEP_HEADER + "\n")
        for gain in sorted(sweep):
            for code in sorted(sweep[gain]):
                for reading in sweep[gain][code]:
                    handle.write(f"{gain} {code} {reading.input_v:.12e} "
                                 f"{reading.output_v:.12e}\n")


def sweep_errors(sweep, gain):
    """Gain error in % at every code from CODE_MIN to CODE_MAX."""
    check_gain(gain)
    codes = sweep.get(gain, {})
    missing = [code for code in range(CODE_MIN, CODE_MAX + 1) if code not in codes]
    if missing:
        raise TrimError(f"gain {gain}: {len(missing)} codes missing from the sweep, "
                        f"first {missing[0]}")
    return [gain_error_pct(gain, *codes[code], where=f"gain {gain}, code {code}")
            for code in range(CODE_MIN, CODE_MAX + 1)]


def step_ratios(sweep, gain):
    """Each step from one code to the next over the nominal step, in code order."""
    errors = sweep_errors(sweep, gain)
    step = NOMINAL_STEP_PCT[gain]
    return [(errors[k + 1] - errors[k]) / step for k in range(len(errors) - 1)]
