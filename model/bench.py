# ==============================================================================
# bench.py    Model parameters from transistors, model THD against them
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from variation import noise, runner, spectrum
from variation.worstcase import BenchError, environment

from trim import procedure

from . import decks, fit

ROOT          = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI          = os.path.join(ROOT, "build", "model", "pga.osdi")
GAIN          = 8
NOISE_GAIN    = 16
TRIM_GAIN     = 16
TRIM_CODES    = (-20, 20)
OUTPUT_VPP    = 2.0
FIT_VPP       = 1.0
TRIAL_CUBIC   = 0.01
WORKERS       = 2
RUN_TIMEOUT_S = 600
VPP_TOLERANCE = 0.01
VALUE         = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


@dataclass
class Setup:
    folder: str
    header: str
    netlist: str
    vdd: float
    vdd_core: float
    temp: float
    osdi: str = OSDI
    top: str = os.path.join(ROOT, "spice", "pga_top.spice")
    logic: str = os.path.join(ROOT, "build", "netlist", "pga_ctrl.spice")
    fixture: str = os.path.join(ROOT, "benches", "pga_fixture.spice")
    trim_zero: str = os.path.join(ROOT, "benches", "trim_zero.spice")
    trim_code: int = 0
    includes: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder, name, text):
    """Run one deck in its own folder; return the printed values."""
    where = os.path.join(folder, name)
    os.makedirs(where, exist_ok=True)
    with open(os.path.join(where, "run.sp"), "w") as handle:
        handle.write(text)

    # stdout and stderr apart, because ngspice's notes cut into printed values
    with open(os.path.join(where, "run.log"), "w") as log, \
            open(os.path.join(where, "run.err"), "w") as err:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=where, stdout=log,
                                   stderr=err, stdin=subprocess.DEVNULL)
        timer = threading.Timer(RUN_TIMEOUT_S, process.kill)
        timer.start()
        try:
            status = process.wait()
        finally:
            timer.cancel()

    text = ""
    for log in ("run.log", "run.err"):
        with open(os.path.join(where, log), errors="replace") as handle:
            text += handle.read() + "\n"
    if status != 0:
        raise BenchError(f"{name} ({where}): ngspice exited with {status}")
    errors = [line.strip() for line in text.splitlines() if runner.ERROR.search(line)]
    if errors:
        raise BenchError(f"{name} ({where}): ngspice reported: {errors[0][:160]}")
    if "run_complete" not in text:
        raise BenchError(f"{name} ({where}): ngspice stopped before the end of its control block")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return where, values


def harmonics(where, vpp):
    try:
        result = spectrum.analyse(os.path.join(where, "thd.dat"))
    except spectrum.RecordError as error:
        raise BenchError(str(error))
    if abs(result["fund_vpp"] / vpp - 1) > VPP_TOLERANCE:
        raise BenchError(f"{where}: THD taken at {result['fund_vpp']:.4g} Vpp, not {vpp:g} Vpp")
    return result


def feedback_factor(string_ohm, gain):
    """OTA input over OTA output through one string, the source included."""
    input_part = string_ohm / (1 + gain) + decks.SOURCE_OHM
    return input_part / (string_ohm + decks.SOURCE_OHM)


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def extract(setup, extraction):
    where, values = extraction
    if "vocm_offset" not in values or "noise_nv" not in values:
        raise BenchError(f"{where}: operating point or noise at gain {NOISE_GAIN} not printed")

    try:
        sweep, (vod, vid, drop, current) = fit.read_columns(os.path.join(where, "dc.dat"), 4)
        dc = fit.dc_parameters(sweep, vod, vid, drop, current, GAIN)
        frequency, (magnitude, phase) = fit.read_columns(os.path.join(where, "loop.dat"), 2)
        beta = feedback_factor(dc["string_ohm"], GAIN)
        loop = fit.loop_parameters(frequency, magnitude, phase, beta)
        vectors = noise.read_raw(os.path.join(where, "noise.raw"))
        noise_frequency, density = fit.amplifier_noise(vectors)
        input_density = fit.refer_to_input(noise_frequency, density, beta, frequency,
                                           magnitude, phase)
        input_noise = fit.noise_parameters(noise_frequency, input_density)
    except (fit.FitError, noise.RawError) as error:
        raise BenchError(f"{where}: {error}")

    parameters = {
        "string_ohm":         dc["string_ohm"],
        "dc_gain_db":         loop["dc_gain_db"],
        "gbw_hz":             loop["gbw_hz"],
        "second_pole_hz":     loop["second_pole_hz"],
        "cubic_per_v2":       TRIAL_CUBIC,
        "output_cm_offset_v": values["vocm_offset"],
        "noise_white_nv":     input_noise["noise_white_nv"],
        "flicker_corner_hz":  input_noise["flicker_corner_hz"],
        "flicker_exponent":   input_noise["flicker_exponent"],
    }
    checks = {
        "closed_gain_g8":    dc["closed_gain"],
        "dc_gain_sweep_db":  dc["dc_gain_sweep_db"],
        "unity_g8_mhz":      loop["unity_hz"] / 1e6,
        "margin_g8_deg":     loop["margin_deg"],
        "noise_g16_nv":      values["noise_nv"],
    }
    return parameters, checks


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run(settings):
    if not os.path.isfile(OSDI):
        raise BenchError(f"{OSDI} is missing (make model)")
    for path in (os.path.join(ROOT, "spice", "pga_top.spice"),
                 os.path.join(ROOT, "build", "netlist", "pga_ctrl.spice")):
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing")
    folder = os.path.join(os.path.abspath(settings["SIGNOFF_DIR"]), "model")
    setup = Setup(folder=folder, header=os.path.abspath(settings["SIGNOFF_HEADER"]),
                  netlist=os.path.abspath(settings["SIGNOFF_NETLIST"]),
                  vdd=settings["SIGNOFF_VDD"], vdd_core=settings["SIGNOFF_VDD_CORE"],
                  temp=settings["SIGNOFF_TEMP"])
    setup.includes = runner.standard_cells([setup.netlist, setup.logic, setup.fixture])
    print(f"corner {settings['SIGNOFF_CORNER']}, {setup.vdd:g} V, vdd_core {setup.vdd_core:g} V, "
          f"{setup.temp:g} C")

    # Transistors: parameters, THD at the fit amplitude, THD at 2 Vpp
    jobs = {
        "transistor_extract": decks.transistor_extract(setup, GAIN, NOISE_GAIN),
        "transistor_thd_fit": decks.transistor_thd(setup, GAIN, FIT_VPP),
        "transistor_thd":     decks.transistor_thd(setup, GAIN, OUTPUT_VPP),
    }
    # The two THD runs are the longest, so they start first
    order = ("transistor_thd_fit", "transistor_thd", "transistor_extract")
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(simulate, folder, name, jobs[name]) for name in order}
        results, failures = {}, []
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except BenchError as error:
                failures.append(str(error))
    if failures:
        raise BenchError(f"{len(failures)} of {len(jobs)} transistor runs failed, first: {failures[0]}")

    parameters, checks = extract(setup, results["transistor_extract"])
    fit_thd = harmonics(results["transistor_thd_fit"][0], FIT_VPP)
    transistor = harmonics(results["transistor_thd"][0], OUTPUT_VPP)

    # Cubic from one trial run of the model at the fit amplitude
    where, _ = simulate(folder, "model_thd_trial",
                        decks.model_thd(setup, parameters, GAIN, FIT_VPP))
    trial = harmonics(where, FIT_VPP)
    try:
        parameters["cubic_per_v2"] = fit.scale_cubic(TRIAL_CUBIC, trial["hd3_dbc"],
                                                     fit_thd["hd3_dbc"])
    except fit.FitError as error:
        raise BenchError(f"cubic: {error}")
    where, _ = simulate(folder, "model_thd_fit",
                        decks.model_thd(setup, parameters, GAIN, FIT_VPP))
    model_fit = harmonics(where, FIT_VPP)

    # Model against transistors
    where, _ = simulate(folder, "model_thd", decks.model_thd(setup, parameters, GAIN, OUTPUT_VPP))
    model = harmonics(where, OUTPUT_VPP)
    _, noise_values = simulate(folder, "model_noise",
                               decks.model_noise(setup, parameters, NOISE_GAIN))
    if "noise_nv" not in noise_values:
        raise BenchError("model noise at 10 kHz not printed")

    # Trim step of the model at gain 16 against the design equation
    gains = {}
    for code in TRIM_CODES:
        trimmed = Setup(**{**setup.__dict__, "trim_code": code})
        _, values = simulate(folder, f"model_trim_{code:+d}".replace("+", "p").replace("-", "m"),
                             decks.model_gain(trimmed, parameters, TRIM_GAIN))
        missing = [name for name in ("vod_high", "vid_high", "vod_low", "vid_low")
                   if name not in values]
        if missing:
            raise BenchError(f"model gain at trim code {code}: {', '.join(missing)} not printed")
        gains[code] = ((values["vod_high"] - values["vod_low"])
                       / (values["vid_high"] - values["vid_low"]))
    low, high = TRIM_CODES
    trim_step = 100 * (gains[high] - gains[low]) / TRIM_GAIN / (high - low)

    print()
    print(f"model card: {decks.model_card(parameters)}")
    print()
    rows = [
        ("THD at gain 8, 2 Vpp, dBc", transistor["thd_dbc"], model["thd_dbc"]),
        ("HD3 at gain 8, 2 Vpp, dBc", transistor["hd3_dbc"], model["hd3_dbc"]),
        (f"HD3 at gain 8, {FIT_VPP:g} Vpp (fitted), dBc", fit_thd["hd3_dbc"], model_fit["hd3_dbc"]),
        ("noise at gain 16, 10 kHz, nV/rtHz", checks["noise_g16_nv"], noise_values["noise_nv"]),
    ]
    print(f"{'figure':44s} {'transistors':>12s} {'model':>12s}")
    for label, left, right in rows:
        print(f"{label:44s} {left:12.3f} {right:12.3f}")
    print()

    figures = dict(parameters)
    figures.update({
        "dc_gain_sweep_db":   checks["dc_gain_sweep_db"],
        "gbw_mhz":            parameters["gbw_hz"] / 1e6,
        "unity_g8_mhz":       checks["unity_g8_mhz"],
        "margin_g8_deg":      checks["margin_g8_deg"],
        "closed_gain_g8":     checks["closed_gain_g8"],
        "output_cm_offset_mv": parameters["output_cm_offset_v"] * 1e3,
        "hd3_fit_dbc":        fit_thd["hd3_dbc"],
        "thd_transistor_dbc": transistor["thd_dbc"],
        "thd_model_dbc":      model["thd_dbc"],
        "noise_g16_nv":       checks["noise_g16_nv"],
        "noise_g16_model_nv": noise_values["noise_nv"],
        "noise_delta_db":     abs(20 * math.log10(noise_values["noise_nv"] / checks["noise_g16_nv"])),
        "thd_delta_db":       abs(model["thd_dbc"] - transistor["thd_dbc"]),
        "model_trim_step_g16_pct":   trim_step,
        "nominal_trim_step_g16_pct": procedure.NOMINAL_STEP_PCT[TRIM_GAIN],
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench",
                                     description="Model parameters from transistors at the "
                                                 "signoff corner, and model THD against them.")
    parser.parse_args(argv)
    try:
        run(environment())
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
