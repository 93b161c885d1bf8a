# ==============================================================================
# runner.py    ngspice runs of the PGA testbench
# ==============================================================================

import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from . import spectrum

WORKERS         = 3
RUN_TIMEOUT_S   = 300
FUNDAMENTAL_HZ  = 10e3
THD_SETTLE_S    = 20e-6
THD_STEP_S      = 400e-9
THD_FINE_STEP_S = 200e-9
GAIN_THD        = 8
OUTPUT_VPP      = 2.0
OUTPUT_TOLERANCE = 0.01
STRING_OHM      = 36e3
STEP_AMPLITUDE  = 0.03
SOURCE_OHM      = 50
LOAD_OHM        = 10e3
LOAD_FARAD      = 5e-12
GAIN_DC         = 16
FIGURES         = ("thd_dbc", "hd2_dbc", "hd3_dbc", "fund_vpp", "gain_error_pct", "offset_mv")
VALUE           = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
TEMPERATURE     = re.compile(r"Doing analysis at TEMP = ([-+\d.eE]+)")
ERROR           = re.compile(r"^\s*error\b|\berror:|timestep too small|failed!", re.I)
PINS            = ("gain0", "gain1", "gain2", "trim0", "trim1", "trim2", "trim3", "trim4",
                   "trim5")
STATISTICAL_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                    "cornerHBT.lib")

# The source drives the input part of the string, Rtot / (1 + G), through
# 50 Ohm, so the drop across it is made up to keep 2 Vpp at the output
INPUT_AMPLITUDE = (OUTPUT_VPP / 4 / GAIN_THD
                   * (1 + SOURCE_OHM * (1 + GAIN_THD) / STRING_OHM))


class RunError(Exception):
    pass


@dataclass
class Point:
    label: str
    vdd: float
    temp: float
    values: dict = field(default_factory=dict)
    seed: int = None
    thd_step: float = THD_STEP_S


@dataclass
class Setup:
    folder: str
    header: str
    netlist: str
    root: str
    vdd_core: float
    limit: int
    workers: int = WORKERS
    includes: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def statistical_header(text, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    lines, changed, seeded = [], [], False
    for line in text.splitlines():
        words = line.split()
        if (len(words) == 3 and words[0].lower() == ".lib"
                and os.path.basename(words[1]) in STATISTICAL_LIBS
                and not words[2].endswith("_mismatch")):
            section = words[2] + "_mismatch"
            try:
                with open(words[1]) as handle:
                    library = handle.read()
            except OSError as error:
                raise RunError(f"{words[1]}: can't read ({error.strerror})")
            if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", library, re.M | re.I):
                raise RunError(f"{words[1]} has no section {section}")
            line = f".lib {words[1]} {section}"
            changed.append(os.path.basename(words[1]))
        elif re.match(r"^\.options?\s.*\bseed\s*=", line, re.I):
            line = re.sub(r"\bseed\s*=\s*\S+", f"seed={seed}", line, flags=re.I)
            seeded = True
        lines.append(line)
    for name in ("cornerMOShv.lib", "cornerRES.lib"):
        if name not in changed:
            raise RunError(f"the header has no {name} section to draw mismatch from")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def deck(point, setup, header=None):
    core = setup.vdd_core
    cm = point.vdd / 2
    step = STEP_AMPLITUDE
    lines = [
        f"* PGA worst-case testbench, run {point.label}",
        f".include {header or setup.header}",
        f".include {setup.netlist}",
        f".include {os.path.join(setup.root, 'spice', 'pga_top.spice')}",
        f".include {os.path.join(setup.root, 'build', 'netlist', 'pga_ctrl.spice')}",
        *[f".include {path}" for path in setup.includes],
        "",
        "* Supply and temperature of this run, after the header so that they win",
        f".temp {point.temp:.6g}",
        f".param vdd={point.vdd:.6g}",
        "",
        "* rshunt puts 1 TOhm from every node to ground (3 pA at VDD), because the",
        "* operating point failed without it between -30 and 0 C",
        ".options method=gear reltol=1e-4 rshunt=1e12",
        "",
        "xdut inp inn outp outn pin_gain0 pin_gain1 pin_gain2 pin_trim0 pin_trim1 pin_trim2",
        "+ pin_trim3 pin_trim4 pin_trim5 vdd vdd_core vss pga_top",
        f"vvdd   vdd      0  {point.vdd:.6g}",
        f"vcore  vdd_core 0  {core:.6g}",
        "vvss   vss      0  0",
        "",
        "* Gain and trim pins through kit cells on vdd_core, as in the fixture",
        *[f"xdrv{pin} pin_{pin} {pin} vdd_core vss sg13g2_buf_1" for pin in PINS],
        "",
        f"* Gain code 3 (gain {GAIN_THD}), trim code 0",
        f"vgain0 gain0    0  {core:.6g}",
        f"vgain1 gain1    0  {core:.6g}",
        "vgain2 gain2    0  0",
        *[f"v{pin} {pin}    0  0" for pin in PINS if pin.startswith("trim")],
        "",
        "* Sources behind 50 Ohm a side, load across the outputs",
        f"vcm    cm       0  {cm:.6g}",
        "vstepp stepp    cm pwl(0 0 1 0)",
        f"vsinp  sinp     stepp sin(0 {INPUT_AMPLITUDE:.9g} {FUNDAMENTAL_HZ:g})",
        f"rsrcp  sinp     inp {SOURCE_OHM}",
        "vstepn stepn    cm pwl(0 0 1 0)",
        f"vsinn  sinn     stepn sin(0 {-INPUT_AMPLITUDE:.9g} {FUNDAMENTAL_HZ:g})",
        f"rsrcn  sinn     inn {SOURCE_OHM}",
        f"rload  outp     outn {LOAD_OHM:g}",
        f"cloadp outp     vss {LOAD_FARAD:g}",
        f"cloadn outn     vss {LOAD_FARAD:g}",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "",
    ]

    # Mismatch moves, each read back
    k = 0
    for variable, value in point.values.items():
        for move in variable.moves:
            change = (f"base_{k} * (1 + {move.step * value:.12e})" if move.relative
                      else f"base_{k} + {move.step * value:.12e}")
            lines += [f"let base_{k} = {move.device}",
                      f"print base_{k}",
                      f"alter {move.device} = {change}",
                      f"let back_{k} = {move.device}",
                      f"print back_{k}"]
            k += 1

    period = 1 / FUNDAMENTAL_HZ
    lines += [
        "",
        "* THD at gain 8, one period after 20 us of settling, as in the thd bench,",
        "* at twice its 200 ns step except where the fine step is asked for",
        "* The record starts 1 us early because ngspice saves its first point after tstart.",
        f"tran {point.thd_step:.6g} {THD_SETTLE_S + period:.6g} {THD_SETTLE_S - 1e-6:.6g} "
        f"{point.thd_step:.6g}",
        "wrdata thd.dat v(outp) v(outn)",
        "",
        "* Gain 16 from two input levels",
        "alter vgain0 dc=0",
        "alter vgain1 dc=0",
        f"alter vgain2 dc={core:.6g}",
        f"alter @vsinp[sin] = [ 0 0 {FUNDAMENTAL_HZ:g} ]",
        f"alter @vsinn[sin] = [ 0 0 {FUNDAMENTAL_HZ:g} ]",
        f"alter @vstepp[pwl] = [ 0 {step:g} 10u {step:g} 10.01u {-step:g} 20u {-step:g} ]",
        f"alter @vstepn[pwl] = [ 0 {-step:g} 10u {-step:g} 10.01u {step:g} 20u {step:g} ]",
        "tran 100n 20u 0 200n",
        "let out_diff = v(outp) - v(outn)",
        "let in_diff = v(inp) - v(inn)",
        "meas tran out_high avg out_diff from=8u to=10u",
        "meas tran in_high avg in_diff from=8u to=10u",
        "meas tran out_low avg out_diff from=18u to=20u",
        "meas tran in_low avg in_diff from=18u to=20u",
        "print out_high in_high out_low in_low",
        "",
        "* Offset at gain 1 with the inputs at common mode. The gain code is changed",
        "* between analyses, because the logic stopped on 'timestep too small' when",
        "* it switched inside a transient. The loop bench's settings of the stepping",
        "* and of the transient fallback (10 ns step) converge this operating point",
        "* where the header's failed at two sample points at tt (failure F71).",
        "alter vgain2 dc=0",
        "optran 1 1 1 10n 30u 0",
        "alter @vstepp[pwl] = [ 0 0 1 0 ]",
        "alter @vstepn[pwl] = [ 0 0 1 0 ]",
        "tran 100n 10u 0 200n",
        "let out_diff = v(outp) - v(outn)",
        "meas tran out_zero avg out_diff from=8u to=10u",
        "print out_zero",
        "echo run_complete",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def parse_log(text, point, folder):
    where = f"run {point.label} ({folder})"
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise RunError(f"{where}: ngspice reported: {errors[0][:160]}")
    if "run_complete" not in text:
        raise RunError(f"{where}: ngspice stopped before the end of the control block")

    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            if match.group(1) in values:
                raise RunError(f"{where}: {match.group(1)} printed twice")
            values[match.group(1)] = float(match.group(2))

    temperatures = {float(t) for t in TEMPERATURE.findall(text)}
    if not temperatures or any(abs(t - point.temp) > 1e-6 for t in temperatures):
        raise RunError(f"{where}: simulated at {sorted(temperatures)} C, not {point.temp:g} C")

    # Every move must land where it was sent
    k = 0
    for variable, value in point.values.items():
        for move in variable.moves:
            base, back = values.get(f"base_{k}"), values.get(f"back_{k}")
            if base is None or back is None:
                raise RunError(f"{where}: {move.device} of {variable.name} is not in the circuit")
            wanted = base * (1 + move.step * value) if move.relative else base + move.step * value
            if not math.isclose(back, wanted, rel_tol=1e-9, abs_tol=1e-15):
                raise RunError(f"{where}: {move.device} reads {back:.9g}, expected {wanted:.9g}")
            if move.step * value != 0 and back == base:
                raise RunError(f"{where}: {move.device} of {variable.name} is unchanged")
            k += 1

    needed = ("out_high", "in_high", "out_low", "in_low", "out_zero")
    missing = [name for name in needed if name not in values]
    if missing:
        raise RunError(f"{where}: measures missing: {', '.join(missing)}")
    swing = values["in_high"] - values["in_low"]
    if abs(swing) < 1e-6:
        raise RunError(f"{where}: input levels did not move")

    try:
        thd = spectrum.analyse(os.path.join(folder, "thd.dat"), FUNDAMENTAL_HZ)
    except spectrum.RecordError as error:
        raise RunError(f"{where}: {error}")
    if abs(thd["fund_vpp"] / OUTPUT_VPP - 1) > OUTPUT_TOLERANCE:
        raise RunError(f"{where}: THD taken at {thd['fund_vpp']:.4g} Vpp, not {OUTPUT_VPP:g} Vpp")
    gain = (values["out_high"] - values["out_low"]) / swing
    return {
        "thd_dbc":        thd["thd_dbc"],
        "hd2_dbc":        thd["hd2_dbc"],
        "hd3_dbc":        thd["hd3_dbc"],
        "fund_vpp":       thd["fund_vpp"],
        "gain_error_pct": (gain / GAIN_DC - 1) * 100,
        "offset_mv":      values["out_zero"] * 1e3,
    }


# ------------------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------------------

class Runner:
    def __init__(self, setup):
        self.setup = setup
        self.count = 0
        self.cpu_s = 0.0
        self.cpu_max_s = 0.0
        self.lock = threading.Lock()

    def one(self, point):
        folder = os.path.join(self.setup.folder, point.label)
        os.makedirs(folder, exist_ok=True)
        for name in ("thd.dat", "run.log", "run.err"):
            if os.path.exists(os.path.join(folder, name)):
                os.remove(os.path.join(folder, name))
        header = None
        if point.seed is not None:
            with open(self.setup.header) as handle:
                text = handle.read()
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as handle:
                handle.write(statistical_header(text, point.seed))
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck(point, self.setup, header))

        # ngspice's notes on stderr cut into its printed values when both share
        # one file, so the two streams are kept apart and read one after the other
        with open(os.path.join(folder, "run.log"), "w") as log, \
                open(os.path.join(folder, "run.err"), "w") as err:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                       stdout=log, stderr=err, stdin=subprocess.DEVNULL)
            timer = threading.Timer(RUN_TIMEOUT_S, process.kill)
            timer.start()
            try:
                _, status, usage = os.wait4(process.pid, 0)
            finally:
                timer.cancel()
            process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu_s += cpu
            self.cpu_max_s = max(self.cpu_max_s, cpu)

        text = ""
        for name in ("run.log", "run.err"):
            with open(os.path.join(folder, name), errors="replace") as log:
                text += log.read() + "\n"
        if process.returncode != 0:
            raise RunError(f"run {point.label} ({folder}): ngspice exited with {process.returncode}")
        return parse_log(text, point, folder)

    def run(self, points):
        """Simulate points on the pool; return their figures in order."""
        with self.lock:
            if self.count + len(points) > self.setup.limit:
                raise RunError(f"{self.count + len(points)} runs would pass the limit of "
                               f"{self.setup.limit}")
            self.count += len(points)
        with ThreadPoolExecutor(self.setup.workers) as pool:
            futures = [pool.submit(self.one, point) for point in points]
            failures = []
            results = []
            for future in futures:
                try:
                    results.append(future.result())
                except RunError as error:
                    failures.append(str(error))
        if failures:
            raise RunError(f"{len(failures)} of {len(points)} runs failed, first: {failures[0]}")
        return results


def standard_cells(paths, pdk_root=None):
    """The kit's standard-cell netlist when the logic uses cells that no file defines."""
    used, defined = False, False
    for path in paths:
        with open(path) as handle:
            text = handle.read().lower()
        defined |= bool(re.search(r"^\s*\.subckt\s+sg13g2_", text, re.M))
        used |= bool(re.search(r"^\s*x\S*\s.*\bsg13g2_\w+\s*$", text, re.M))
    if not used or defined:
        return []
    root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")
    if not os.path.isfile(path):
        raise RunError(f"the logic uses the kit's standard cells, and {path} is missing")
    return [path]
