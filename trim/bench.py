# ==============================================================================
# bench.py    Trim of one sample at 27 C, its gain error at the corner
# ==============================================================================

import argparse
import os
import sys
from dataclasses import dataclass

from variation import runner
from variation.worstcase import BenchError, environment

from . import procedure
from .procedure import GAINS, TrimError
from .simulator import Simulator, SimulatorError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Production conditions of the trim
TRIM_TEMP     = 27
TRIM_VDD      = 3.3
TRIM_VDD_CORE = 1.2

# +/-0.4 V / G a side about half supply, 0.8 V differential at the output, as
# in the dc bench
INPUT_V = 0.4

# The first operating point took about 400 iterations at gain 16 against
# about 1000 at gain 1, so the trim runs down from gain 16. The corner's
# measurement runs back up from the gain where the trim ended.
GAIN_ORDER = (16, 8, 4, 2, 1)
GAIN_CODE  = {1: 0, 2: 1, 4: 2, 8: 3, 16: 4}

# Points a gain and code: the change at zero input, then the two levels
POINTS = 3

SWEEP_FILE = "trim_sweep.txt"


@dataclass
class Conditions:
    temp: float
    vdd: float
    vdd_core: float

    def __str__(self):
        return f"{self.vdd:g} V, vdd_core {self.vdd_core:g} V, {self.temp:g} C"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(settings, includes):
    lines = [
        f"* Gain trim of one sample, corner {settings['SIGNOFF_CORNER']}",
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        *[f".include {path}" for path in includes],
        "",
        "* Every source below is altered before each analysis and between points",
        ".param trim = 0",
        f".include {os.path.join(ROOT, 'benches', 'pga_fixture.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'trim_code.spice')}",
        f"vvdd     vdd      0 {TRIM_VDD}",
        f"vvddcore vdd_core 0 {TRIM_VDD_CORE}",
        "vgain0   gain0    0 0",
        "vgain1   gain1    0 0",
        "vgain2   gain2    0 0",
        f"vsrcp    srcp     0 {TRIM_VDD / 2}",
        f"vsrcn    srcn     0 {TRIM_VDD / 2}",
        "",
        "* Swept source whose value numbers the points",
        "vcount   count    0 0",
        "",
        "* Thermometer, read at every point: 1 V at 27 C, 10 mV a degree",
        "ithermo  0        thermo 1m",
        "rthermo  thermo   0      1k tc1=0.01",
        "",
        "* KLU takes about a sixth off each run. The bench runs no .noise, which",
        "* KLU breaks.",
        ".options klu",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Part on the tester
# ------------------------------------------------------------------------------

class Part:
    """The sample in its simulator, driven as the tester drives a part."""

    def __init__(self, simulator):
        self.simulator = simulator
        self.conditions = None

    def state(self, gain, code, level):
        """Source values for a gain, code and input level (+1, 0 or -1)."""
        core = self.conditions.vdd_core
        word = code + 64
        half = self.conditions.vdd / 2
        side = level * INPUT_V / gain
        return [
            f"alter vvdd dc={self.conditions.vdd:.6g}",
            f"alter vvddcore dc={core:.6g}",
            *[f"alter vgain{bit} dc={core * ((GAIN_CODE[gain] >> bit) & 1):.6g}"
              for bit in range(3)],
            *[f"alter vtrim{bit} dc={core * ((word >> bit) & 1):.6g}" for bit in range(6)],
            f"alter vsrcp dc={half + side:.9g}",
            f"alter vsrcn dc={half - side:.9g}",
        ]

    def begin(self, conditions, length, gain, code, then=None):
        """A new analysis at these conditions, starting at zero input."""
        self.conditions = conditions
        self.simulator.start(conditions.temp, length, self.state(gain, code, 0),
                           f"start gain {gain} code {code}",
                           then=None if then is None else then.temp)

    def move(self, conditions, gain, code):
        """Go to other conditions at zero input, gain and code unchanged."""
        self.conditions = conditions
        self.simulator.step(self.state(gain, code, 0), f"to {conditions}", conditions.temp)

    def measure(self, gain, code):
        """The two readings of opposite sign at this gain and code."""
        if not procedure.CODE_MIN <= code <= procedure.CODE_MAX:
            raise TrimError(f"code {code} is outside the trim range")
        temp = self.conditions.temp
        self.simulator.step(self.state(gain, code, 0), f"gain {gain} code {code} zero", temp)
        return [self.simulator.step(self.state(gain, code, level),
                                  f"gain {gain} code {code} level {level:+d}", temp)
                for level in (1, -1)]


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run(settings):
    logic = [os.path.join(ROOT, "spice", "pga_top.spice"),
             os.path.join(ROOT, "build", "netlist", "pga_ctrl.spice")]
    for path in logic:
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing")
    fixture = os.path.join(ROOT, "benches", "pga_fixture.spice")
    includes = logic + runner.standard_cells([settings["SIGNOFF_NETLIST"], *logic, fixture])

    nominal = not os.environ.get("SIGNOFF_SEED", "").strip()
    trim_at = Conditions(TRIM_TEMP, TRIM_VDD, TRIM_VDD_CORE)
    corner = Conditions(settings["SIGNOFF_TEMP"], settings["SIGNOFF_VDD"],
                        settings["SIGNOFF_VDD_CORE"])
    sample = "nominal" if nominal else f"seed {os.environ['SIGNOFF_SEED'].strip()}"
    print(f"corner {settings['SIGNOFF_CORNER']} ({sample}): trim at {trim_at}, "
          f"trimmed error at {corner}")

    folder = os.path.join(os.path.abspath(settings["SIGNOFF_DIR"]), "trim")
    simulator = Simulator(folder, deck(settings, includes))
    part = Part(simulator)
    trim_points = 1 + len(GAINS) * 2 * POINTS
    corner_points = 1 + len(GAINS) * POINTS
    try:
        # At 27 C the corner's points follow the trim's in one pass. Elsewhere
        # a second pass at the corner's temperature follows the first.
        if corner.temp == trim_at.temp:
            part.begin(trim_at, trim_points + corner_points, GAIN_ORDER[0], 0)
        else:
            part.begin(trim_at, trim_points, GAIN_ORDER[0], 0, then=corner)

        # Trim at 27 C and 3.3 V, two measurements a gain
        trims = {gain: procedure.trim_gain(gain, lambda code, gain=gain: part.measure(gain, code))
                 for gain in GAIN_ORDER}

        # Stored codes at the corner's own supply and temperature
        last = GAIN_ORDER[-1]
        part.move(corner, last, trims[last].first_code)
        trimmed = {gain: procedure.gain_error_pct(gain, *part.measure(gain, trims[gain].code))
                   for gain in reversed(GAIN_ORDER)}

        # Every code at every gain, nominal runs only
        sweep = None
        if nominal:
            codes = range(procedure.CODE_MIN, procedure.CODE_MAX + 1)
            part.begin(corner, 1 + len(GAINS) * len(codes) * POINTS, GAIN_ORDER[0],
                       procedure.CODE_MIN)
            sweep = {gain: {code: part.measure(gain, code) for code in codes}
                     for gain in GAIN_ORDER}
    except BaseException:
        simulator.kill()
        raise
    return report(trims, trimmed, sweep, folder, simulator.close())


def report(trims, trimmed, sweep, folder, cpu):
    header = ("gain", "untrimmed %", "wanted", "first", "at first %", "stored", "clipped",
              "mean step %", "trimmed %")
    rows = []
    for gain in GAINS:
        trim = trims[gain]
        step = "" if trim.step_pct is None else f"{trim.step_pct:.5f}"
        rows.append((gain, f"{trim.untrimmed_pct:+.4f}", trim.wanted, trim.first_code,
                     f"{trim.first_pct:+.4f}", trim.code, "yes" if trim.clipped else "no",
                     step, f"{trimmed[gain]:+.4f}"))
    table(rows, header)

    figures = {
        "trimmed_error_pct": procedure.worst_signed(trimmed.values()),
        "clipped_codes":     sum(trim.clipped for trim in trims.values()),
    }
    for gain in GAINS:
        figures[f"code_g{gain}"] = trims[gain].code
        figures[f"untrimmed_g{gain}_pct"] = trims[gain].untrimmed_pct
        figures[f"trimmed_g{gain}_pct"] = trimmed[gain]
        if trims[gain].step_pct is not None:
            figures[f"step_mean_g{gain}_pct"] = trims[gain].step_pct

    if sweep is not None:
        path = os.path.join(folder, SWEEP_FILE)
        procedure.write_sweep(path, sweep)
        record = procedure.read_sweep(path)
        ratios = {gain: procedure.step_ratios(record, gain) for gain in GAINS}
        print(f"sweep of every code written to {path}")
        rows = []
        for gain in GAINS:
            step = procedure.NOMINAL_STEP_PCT[gain]
            low, high = min(ratios[gain]), max(ratios[gain])
            figures[f"step_min_g{gain}_pct"] = low * step
            figures[f"step_max_g{gain}_pct"] = high * step
            errors = procedure.sweep_errors(record, gain)
            rows.append((gain, f"{step:.5f}", f"{low * step:.5f}", f"{high * step:.5f}",
                         f"{errors[0]:+.4f}", f"{errors[-1]:+.4f}"))
        table(rows, ("gain", "nominal step %", "least step %", "largest step %",
                     "error at -32 %", "error at 31 %"))
        figures["step_ratio_min"] = min(min(values) for values in ratios.values())
        figures["step_ratio_max"] = max(max(values) for values in ratios.values())

    figures["ngspice_cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


def table(rows, header):
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    for row in [header] + rows:
        print("  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)))
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.bench",
                                     description="Gain trim of one sample at 27 C and 3.3 V, "
                                                 "then its gain error at the signoff corner.")
    parser.parse_args(argv)
    try:
        run(environment())
    except (BenchError, SimulatorError, TrimError, runner.RunError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
