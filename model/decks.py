# ==============================================================================
# decks.py    ngspice decks of the model bench
# ==============================================================================

from trim import procedure

SOURCE_OHM   = 50
LOAD_OHM     = 10e3
LOAD_FARAD   = 5e-12
STRING_OHM   = 36e3
FUNDAMENTAL  = 10e3
MODEL_NAME   = "pga_model"
MODEL_OPTIONS = "method=gear reltol=1e-7 abstol=1e-15 vntol=1e-12"

# The model's record: two coherent periods after 19 us of settling, at a
# 20 ns step, as in the model's THD and spectrum records (make model-thd,
# make model-spectrum)
TRAN         = "tran 20n 220u 19u 20n"

# The transistors' record: one period after 19 us of settling at a 200 ns
# step, as in the thd bench. At tt and gain 8 it gave THD 0.003 dB from the
# model's record (-100.350 against -100.353 dBc at 1 Vpp, -89.277 against
# -89.279 dBc at 2 Vpp, model bench decks of the .ci/run of commit e8e2fdc
# run both ways) in 16 CPU-s against 139.
TRANSISTOR_TRAN = "tran 200n 120u 19u 200n"

# Input-referred density at 10 kHz, read from the spectrum in front of the
# integrated plot, because meas does not work on noise plots
NOISE_AT_10K = (
    "setplot previous",
    "let at_10k = abs(frequency - 10k) eq vecmin(abs(frequency - 10k))",
    "let noise_nv = 1e9 * vecmax(at_10k * inoise_spectrum)",
    "print noise_nv",
)


def code_of(gain):
    codes = {1: 0, 2: 1, 4: 2, 8: 3, 16: 4}
    if gain not in codes:
        raise ValueError(f"gain {gain} is not one of 1, 2, 4, 8, 16")
    return codes[gain]


def gain_pins(gain, vdd_core):
    code = code_of(gain)
    return [f"vgain{bit} gain{bit} 0 {vdd_core * ((code >> bit) & 1):.6g}" for bit in range(3)]


def trim_pins(code, vdd_core):
    """Trim nodes at the two's complement bits of code."""
    if not -32 <= code <= 31:
        raise ValueError(f"trim code {code} is outside -32 to 31")
    word = code + 64
    return [f"vtrim{bit} trim{bit} 0 {vdd_core * ((word >> bit) & 1):.6g}" for bit in range(6)]


PINS = [f"gain{bit}" for bit in range(3)] + [f"trim{bit}" for bit in range(6)]


def pin_drivers():
    """Each pin driven from its deck node through a kit buffer, as in the fixture."""
    return [f"xdrv_{pin} pin_{pin} {pin} vdd_core vss sg13g2_buf_1" for pin in PINS]


def input_peak(gain, vpp):
    """Peak on each input for vpp differential at the output, the source drop made up."""
    return vpp / 4 / gain * (1 + SOURCE_OHM * (1 + gain) / STRING_OHM)


def fixture(instance):
    return [
        f"rsrcp srcp inp {SOURCE_OHM}",
        f"rsrcn srcn inn {SOURCE_OHM}",
        instance,
        f"rload outp outn {LOAD_OHM:g}",
        f"cloadp outp vss {LOAD_FARAD:g}",
        f"cloadn outn vss {LOAD_FARAD:g}",
        "vss vss 0 0",
    ]


def stimulus(gain, vpp, vdd):
    peak = input_peak(gain, vpp)
    return [
        f"vsrcp srcp 0 sin({vdd / 2:.6g} {peak:.9g} {FUNDAMENTAL:g} 0 0 0)",
        f"vsrcn srcn 0 sin({vdd / 2:.6g} {peak:.9g} {FUNDAMENTAL:g} 0 0 180)",
    ]


def transistor_includes(setup):
    return [f".include {setup.header}", f".include {setup.netlist}",
            f".include {setup.logic}", *[f".include {path}" for path in setup.includes]]


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

def transistor_thd(setup, gain, vpp):
    lines = [
        f"* PGA THD on transistors, gain {gain}, {vpp:g} Vpp",
        *transistor_includes(setup),
        f".include {setup.top}",
        f".include {setup.fixture}",
        f".include {setup.trim_zero}",
        "",
        f"vvdd vdd 0 {setup.vdd:.6g}",
        f"vvddcore vdd_core 0 {setup.vdd_core:.6g}",
        *gain_pins(gain, setup.vdd_core),
        *stimulus(gain, vpp, setup.vdd),
        "",
        ".control",
        "save v(outp) v(outn)",
        TRANSISTOR_TRAN,
        "wrdata thd.dat v(outp) v(outn)",
        "echo run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transistor_extract(setup, gain, noise_gain):
    """Loop gain, DC sweep and noise at gain, then noise at noise_gain.

    The blocks are wired as in pga_top with a probe in series with each OTA
    output, as the loop bench does. The probes carry no DC, so the DC sweep
    and the noise runs see the closed loop.
    """
    core = setup.vdd_core
    lines = [
        f"* PGA model parameters from transistors, gain {gain}",
        *transistor_includes(setup),
        "",
        *pin_drivers(),
        "xctrl " + " ".join(f"pin_{pin}" for pin in PINS)
        + " sel0 sel1 sel2 sel3 sel4 legsel0 legsel1 legsel2 legsel3 legsel4 legsel5"
        + " vdd_core vss pga_ctrl",
        *[f"xls{k} sel{k} tap{k} vdd vdd_core vss pga_lvlshift" for k in range(5)],
        *[f"xlsl{k} legsel{k} leg{k} vdd vdd_core vss pga_lvlshift" for k in range(6)],
        "xrnet inp inn outp outn vgp vgn tap0 tap1 tap2 tap3 tap4 leg0 leg1 leg2 leg3 leg4 leg5"
        + " vdd vss pga_rnet",
        "xota vgp vgn otap otan cmc ib_ota vdd vss pga_ota",
        "xcmfb outp outn cmc ib_cmfb vdd vss pga_cmfb",
        "xbias ib_ota ib_cmfb vdd vss pga_bias",
        "vprobep otap outp dc 0 ac 0",
        "vproben otan outn dc 0 ac 0",
        "iprobep 0 outp dc 0 ac 0",
        "iproben 0 outn dc 0 ac 0",
        "",
        f"vcm cm 0 {setup.vdd / 2:.6g}",
        "vinp srcp cm dc 0 ac 0",
        "vinn srcn cm dc 0",
        *fixture(""),
        f"vvdd vdd 0 {setup.vdd:.6g}",
        f"vvddcore vdd_core 0 {core:.6g}",
        *gain_pins(gain, core),
        *trim_pins(0, core),
        "",
        ".control",
        "set numdgt=15",
        "save outp outn otap otan inp vgp vgn vprobep#branch vproben#branch vinp#branch",
        "",
        "* Output common mode at rest",
        "op",
        f"let vocm_offset = (v(outp) + v(outn)) / 2 - {setup.vdd / 2:.9g}",
        "print vocm_offset",
        "",
        "* Closed-loop DC sweep",
        "dc vinp -0.05 0.05 0.01",
        "let vod = v(outp) - v(outn)",
        "let vid = v(vgp) - v(vgn)",
        "let drop = v(inp) - v(vgp)",
        "let current = -i(vinp)",
        "wrdata dc.dat vod vid drop current",
        "",
        "* Differential loop gain, voltage then current injection",
        "alter @vprobep[acmag] = 1",
        "alter @vproben[acmag] = -1",
        "ac dec 20 1 100meg",
        "let tv = -(v(otap) - v(otan)) / (v(outp) - v(outn))",
        "set run1 = $curplot",
        "alter @vprobep[acmag] = 0",
        "alter @vproben[acmag] = 0",
        "alter @iprobep[acmag] = 1",
        "alter @iproben[acmag] = -1",
        "ac dec 20 1 100meg",
        "let ip = (i(vprobep) - i(vproben)) / 2",
        "let ti = -ip / (ip + 1)",
        "let t = ({$run1}.tv * ti - 1) / ({$run1}.tv + ti + 2)",
        "let t_mag = mag(t)",
        "let t_ph = 180 / pi * cph(t)",
        "wrdata loop.dat t_mag t_ph",
        "alter @iprobep[acmag] = 0",
        "alter @iproben[acmag] = 0",
        "",
        "* Noise with each device's share, which the save list above would hide",
        "save all",
        "alter @vinp[acmag] = 1",
        "noise v(outp,outn) vinp dec 10 1 1meg 1",
        "setplot previous",
        "set filetype=ascii",
        "write noise.raw",
        "setplot const",
        "",
        f"* Noise at gain {noise_gain}, for the comparison with the model",
        *[f"alter vgain{bit} dc = {core * ((code_of(noise_gain) >> bit) & 1):.6g}"
          for bit in range(3)],
        "noise v(outp,outn) vinp dec 10 1k 100k",
        *NOISE_AT_10K,
        "echo run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_card(parameters):
    """The fitted parameters with the trim network of the design equation."""
    card = dict(parameters)
    card.update({"trim_alpha": procedure.attenuation(), "trim_ohm": procedure.INJECTION_OHM})
    values = " ".join(f"{name}={value:.9g}" for name, value in card.items())
    return f".model {MODEL_NAME} pga {values}"


def model_preamble(setup, parameters, title):
    return [
        f"* {title}",
        model_card(parameters),
        f".temp {setup.temp:.6g}",
        "",
        "* Tight tolerances, because the model is cheap and the records reach",
        "* harmonics far below -120 dBc at small amplitudes",
        f".options {MODEL_OPTIONS}",
        "",
        *fixture(f"ndut inp inn outp outn {' '.join(PINS)} vdd vdd_core vss {MODEL_NAME}"),
        f"vvdd vdd 0 {setup.vdd:.6g}",
        f"vvddcore vdd_core 0 {setup.vdd_core:.6g}",
        *trim_pins(setup.trim_code, setup.vdd_core),
    ]


def model_thd(setup, parameters, gain, vpp, periods=2, record="thd.dat"):
    period = 1 / FUNDAMENTAL
    tran = (TRAN if periods == 2 else
            f"tran 20n {19e-6 + periods * period + 1e-6:.9g} 19u 20n")
    lines = [
        *model_preamble(setup, parameters, f"PGA model THD, gain {gain}, {vpp:g} Vpp"),
        *gain_pins(gain, setup.vdd_core),
        *stimulus(gain, vpp, setup.vdd),
        "",
        ".control",
        f"pre_osdi {setup.osdi}",
        "set num_threads=1",
        "save v(outp) v(outn)",
        tran,
        f"wrdata {record} v(outp) v(outn)",
        "echo run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def model_noise(setup, parameters, gain):
    lines = [
        *model_preamble(setup, parameters, f"PGA model noise, gain {gain}"),
        *gain_pins(gain, setup.vdd_core),
        f"vcm cm 0 {setup.vdd / 2:.6g}",
        "vsrcp srcp cm dc 0 ac 1",
        "vsrcn srcn cm dc 0",
        "",
        ".control",
        f"pre_osdi {setup.osdi}",
        "set num_threads=1",
        "noise v(outp,outn) vsrcp dec 10 1k 100k",
        *NOISE_AT_10K,
        "echo run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def model_gain(setup, parameters, gain):
    """DC gain at the pins from +/-0.4 V / G a side, as the trim bench reads it."""
    side = 0.4 / gain
    half = setup.vdd / 2
    lines = [
        *model_preamble(setup, parameters, f"PGA model DC gain, gain {gain}, trim {setup.trim_code}"),
        *gain_pins(gain, setup.vdd_core),
        f"vsrcp srcp 0 dc {half + side:.9g}",
        f"vsrcn srcn 0 dc {half - side:.9g}",
        "",
        ".control",
        f"pre_osdi {setup.osdi}",
        "set num_threads=1",
        "set numdgt=15",
        "op",
        "let vod_high = v(outp) - v(outn)",
        "let vid_high = v(inp) - v(inn)",
        "print vod_high vid_high",
        f"alter vsrcp dc = {half - side:.9g}",
        f"alter vsrcn dc = {half + side:.9g}",
        "op",
        "let vod_low = v(outp) - v(outn)",
        "let vid_low = v(inp) - v(inn)",
        "print vod_low vid_low",
        "echo run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
