# SG13G2 programmable-gain amplifier

This IP is a fully differential programmable-gain amplifier for the ADC front end of a mixed-signal microcontroller on IHP SG13G2. It runs on the 3.3 V sg13_hv devices from 3.0 to 3.6 V over -40 to 85 C, gives gains of 1, 2, 4, 8 and 16 set by three static 1.2 V pins, trims each gain's error by a 6-bit code on six more, holds its output common mode at half supply, and drives a 10 kOhm differential, 5 pF a side sampling load at -70 dBc THD or better for 2 Vpp differential output.

## 1 Block diagram

The amplifier is inverting. One rppd string a side runs from an input pin to the opposite output, and the OTA input is switched to one tap of it, so the tap switches carry no DC current and the gain is a ratio of identical units. The gain trim adds a current proportional to the output at the selected tap, from one R-2R ladder a side whose legs are switched between outp and outn, through an attenuator, a 400 kOhm resistor and a selector switch.

```
 gain[2:0] --> pga_ctrl --sel[4:0]---> pga_lvlshift x5 --tap[4:0] (VDD levels)
 trim[5:0] --> (stdcells, --legsel[5:0]-> pga_lvlshift x6 --leg[5:0] (VDD levels)
  (1.2 V)       1.2 V)                                    |
                                                          v
 inp --[ string P: input part | taps | feedback part ]-- outn
                               |vgp   ^ trim current into the selected tap
                          +----------+|
                          | pga_ota  |==> outp, outn --> 10 kOhm, 5 pF a side
                          +----------+|    |
                               |vgn   |  R-2R ladders and attenuator (pga_rnet)
 inn --[ string N: input part | taps | feedback part ]-- outp
            (pga_rnet)           pga_cmfb      pga_bias
```

The signal polarity is outp - outn = G (inp - inn). The blocks are listed below.

| Cell | Content |
|---|---|
| pga_ota | Folded-cascode first stage with a PMOS input pair drawn as a cross-quad (two devices a side), cascode biases from replica stacks that track the degenerated sinks, Monticelli class-AB output stage, 0.95 pF Miller capacitors with nulling resistors. Drawn in layout/pga_ota.tcl |
| pga_cmfb | 100 kOhm rppd sense resistors with bypass capacitors, VDD/2 reference divider, degenerated PMOS error amplifier driving cmc. Drawn in layout/pga_cmfb.tcl |
| pga_bias | Beta multiplier with an rppd resistor and its start-up device, 10 uA sinks to the OTA and the CMFB |
| pga_rnet | Two strings of 103 rppd units (4 um by 5.9 um), ten transmission-gate tap switches, a VDD-domain gate that closes the gain-1 tap whenever no other tap is selected, and the gain trim: one 6-bit R-2R ladder a side switched between the outputs, an attenuator, and 400 kOhm into the selected tap through a selector switch |
| pga_lvlshift | 1.2 V to VDD level shifter whose output resolves low with vdd_core absent |
| pga_ctrl | Gain decoder and trim buffers in SystemVerilog, synthesised to the kit's 1.2 V standard cells |

## 2 Results

The results come from the values of one sign-off run of signoff/pga.toml, in `.ci/run` on a clean clone of commit f5c51fd, which took 24 min 19 s on 8 cores and 167 CPU-minutes of user time (`time bash .ci/run`, with an empty HOME). `make results` writes this section, and doc/results.rst that the datasheet includes, with tools/results_table.py from the values file (doc/records/signoff_values.csv, copied from that run's build/signoff/pga/spec/values.csv), commit and command named in the Makefile. `make check-results`, which `.ci/run` calls, fails when either differs from the script's output.

<!-- begin results table -->

Results of `signoff run signoff/pga.toml` on commit f5c51fd. Each result is the value nearest its limit, and the column Worst at names its corner, sweep point and samples.

| Row | Description | Limit | Result | Worst at | Source |
|---|---|---|---|---|---|
| function_typical | Gain error, worst of gains 1 to 16, typical | at most 1.5 % | 0.023538 % | tt | specification |
| function_corners | Gain error, worst of gains 1 to 16 | at most 1.5 % | 0.038422 % | fast | specification |
| output_cm | Output common mode from half supply, worst of gains 1 to 16 | at most 50 mV | 4.37 mV | fast | specification |
| thd_g8 | THD at gain 8, 10 kHz, 2 Vpp differential output | at most -70 dBc | -83.026 dBc | slow gain=8 | specification |
| thd_g8_worst | THD at gain 8, re-simulated at the fitted worst point of the corner | at most -70 dBc | -80.344 dBc | slow | specification |
| thd_g1 | THD at gain 1, 10 kHz, 2 Vpp differential output (stretch) | at most -80 dBc | -99.969 dBc | tt gain=1 | specification |
| gain_error_g16 | Gain error at gain 16, finite loop gain included, 3 sigma | -1.5 to 1.5 % | -0.36263 % | fast gain=16, 3sigma of 30 samples | specification |
| offset | Input-referred offset, 3 sigma | -10 to 10 mV | -6.8632 mV | tt gain=1, 3sigma of 30 samples | specification |
| settling_g8 | Settling of a 2 V output step to 0.1 %, gain 8, into the load | at most 1.5 us | 0.66025 us | slow temp=85 | specification |
| phase_margin_g1 | Differential loop phase margin at gain 1 | at least 55 deg | 61.905 deg | fast temp=85 | specification |
| cm_phase_margin | Common-mode loop phase margin at gain 1 | at least 45 deg | 63.41 deg | fast temp=85 | specification |
| startup | Start-up after a supply ramp, bias and output common mode settled | at most 20 us | 1.2007 us | slow | specification |
| supply_current | Quiescent current from the 3.3 V supply | at most 1.2 mA | 0.47584 mA | tt | specification |
| noise_g16 | Input-referred noise density at gain 16 and 10 kHz, from .noise (stretch) | at most 25 nV/rtHz | 33.361 nV/rtHz | fast gain=16 | specification |
| model_thd_g8 | Model THD at gain 8 against the transistors | at most 3 dB | 0.71401 dB | tt | specification |
| logic_bench | Failures of the self-checking and reset benches of the gain logic | at most 0 | 0 | tt | specification |
| logic_setup_slack | Worst setup slack of the routed logic, slow and fast, 5 % derate | at least 0 ns | 11.35 ns | tt | specification |
| logic_hold_slack | Worst hold slack of the routed logic, slow and fast, 5 % derate | at least 0 ns | 8.06 ns | tt | specification |
| logic_violations | Routing and design-rule violations of the routed logic | at most 0 | 0 | tt | specification |
| power_order_taps_min | Closed taps, fewest while VDD is up, either supply order | at least 1 | 1 | tt order=0 ramp=1e-06 | project |
| power_order_taps_end | Closed taps once both supplies are up | 1 to 1 | 1 | tt order=0 ramp=1e-06 | project |
| tap_handover_taps_min | Closed taps, fewest through gain changes and a vdd_core ramp-down | at least 1 | 1 | tt ramp=1e-06 | project |
| tap_handover_gain1_tap | The gain-1 tap is the one closed once vdd_core is gone | at least 1 | 1 | tt ramp=1e-06 | project |
| phase_margin_all_gains | Differential loop phase margin, worst of gain codes 0 to 4 | at least 55 deg | 61.905 deg | fast temp=85 | project |
| cm_phase_margin_all_gains | Common-mode loop phase margin, worst of gain codes 0 to 4 | at least 45 deg | 63.41 deg | fast temp=85 | project |
| loop_gain_g16_lf | Differential loop gain at 10 Hz, gain 16 | at least 50.4 dB | 68.346 dB | fast temp=85 | project |
| power_order_gain_tap | The tap of the driven gain code is the one closed at the end | at least 1 | 1 | tt order=0 ramp=1e-06 | project |
| startup_static | Start-up from the zero-current state at a fixed supply | at most 20 us | 0.23789 us | slow vdd=3.0 | project |
| cm_recover | Output common mode 20 us after release from outputs latched at VDD | at most 50 mV | 4.155 mV | fast | project |
| output_cm_mismatch | Output common mode from half supply, 3 sigma | -50 to 50 mV | -28.043 mV | tt gain=1, 3sigma of 30 samples | project |
| ota_saturation_rest | Least Vds - Vdsat of the OTA devices at rest, gain 8, schematic | at least 50 mV | 60.225 mV | slow vdd=3.0 | project |
| ota_saturation_peak | Least Vds - Vdsat of the OTA devices at +/-1 V differential output, gain 8, schematic | at least 50 mV | 59.312 mV | fast vdd=3.6 | project |
| model_gbw | OTA gain-bandwidth with its load, extracted for the model at gain 8 | at least 14 MHz | 15.523 MHz | slow | project |
| thd_amplitude | Fundamental of the differential output in the THD runs, gains 1 and 8 | 1.98 to 2.02 Vpp | 1.9972 Vpp | fast gain=8 | project |
| thd_g8_trim | THD at gain 8, 10 kHz, 2 Vpp, trim code -32 and 31 | at most -70 dBc | -82.635 dBc | slow gain=8 trim=31 | project |
| phase_margin_g1_trim | Differential loop phase margin at gain 1, trim code -32 and 31 | at least 55 deg | 61.724 deg | fast temp=85 trim=-32 | project |
| cm_phase_margin_g1_trim | Common-mode loop phase margin at gain 1, trim code -32 and 31 | at least 45 deg | 63.41 deg | fast temp=85 trim=-32 | project |
| trim_switch_shift | Gain moved by the ladder and tap-selector switches' on-resistance, in trim steps, code -32 and 31 | at most 0.1 | 0.057991 | slow temp=85 trim=31 | project |
| trim_error | Gain error after trim, worst of gains 1 to 16, 3 sigma | -0.05 to 0.05 % | -0.018799 % | tt, 3sigma of 30 samples | project |
| trim_clipped | Trim codes clipped at the end of the range, gains 1 to 16 | at most 0 | 0 | tt sample 1 | project |
| trim_step_min | Least step of one trim code over its nominal step, every code and gain | at least 0.5 | 0.95679 | tt | project |
| trim_step_max | Largest step of one trim code over its nominal step, every code and gain | at most 1.5 | 1.031 | tt | project |

<!-- end results table -->

In the same run pga_ota.toml and pga_cmfb.toml passed DRC and LVS, with a differential phase margin at gain 1 of 61.9 deg on the OTA's extraction and a common-mode phase margin of 65.0 deg on the CMFB's extraction, both worst at fast and 85 C. The worst-case search, the 30-sample THD run at slow, the 300-sample offset run and the crossings of the ranges are described with their records in the datasheet, section 6 Design-specific corners. The open items are listed in signoff/pending.

## 3 Use

Two commands are needed. The first runs the sign-off of the whole amplifier, the second passes the tests.

```
make signoff
make test
```

`make signoff` builds every netlist from source (xschem for the leaf cells, Yosys and tools/vlog2spice.py for the logic), draws the core (Magic), and runs `signoff run signoff/pga.toml`. The project needs the `signoff` command, which judges every row of the specification against the benches under benches/ at the tt, slow and fast corners and over mismatch. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints. `make test` runs the Python tests (pytest) of the measurement and search code, the netlist converter and the kit-rule measure. `.ci/run` installs what it uses and runs both.

Longer sweeps are make targets whose output is recorded under doc/records/: `make offset300` for the 300-sample offset run, `make thd-samples` for 30 mismatch samples of the thd bench at slow and gain 8, `make crossings` for the shortest benches at the crossings of the ranges, `make screen` for the mismatch screen of every candidate, `make trim-steps` for the gain at every trim code (section 9), `make model-thd` and `make model-spectrum` for the model's records (section 7), and `make trim-plot` for the plot of gain error against trim code, doc/pga_trim_codes.png (section 9).

## 4 Pins

The IP is the SPICE top cell pga_top (spice/pga_top.spice). Its pins are listed below.

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | Differential input, common mode VDD/2 +/- 0.25 V |
| outp, outn | output | Differential output, common mode VDD/2 |
| gain0, gain1, gain2 | input, 1.2 V | Code k selects gain 2^k (k = 0 to 4), codes 5 to 7 select gain 1, always driven |
| trim0 to trim5 | input, 1.2 V | Trim code of the selected gain, two's complement with trim5 the sign (section 9), code 0 with vdd_core absent, always driven |
| vdd | supply | 3.0 to 3.6 V |
| vdd_core | supply | 1.08 to 1.32 V, gain logic and level-shifter inputs |
| vss | ground | Substrate and both domains |

Gain and offset are referred to the input pins. The source impedance adds to the input part of the string (0.047 % of gain per Ohm at gain 16), so the source must stay below 5 Ohm for 0.25 % of gain. The input resistance is 18.0, 12.0, 7.2, 4.0 and 2.1 kOhm at gains 1 to 16.

## 5 Design-specific corners

The Python package variation/ builds the error budget of THD, gain error and offset on corners of this design. It runs as the worstcase bench of the sign-off (`python3 -m variation.worstcase`) at each corner, on three workers (fewer when the process may use fewer cores) and at most 120 runs. Each run simulates THD at gain 8 with the thd bench's stimulus and record at twice its step (400 ns), gain 16 from two input levels and the offset at gain 1. The THD worst point runs once more at the thd bench's 200 ns step, and the bench fails when the two differ by more than 0.1 dB (`thd_step_error_db`).

1. The candidates are listed in variation/candidates.toml: the difference of each matched pair that moves offset or gain, the common part of the class-AB and output pairs, the unpaired devices of the bias core and of the class-AB replicas, and the string parts before and after the gain-16 tap. Each is moved by one sigma with ngspice's alter, every move is read back, and on the drawn OTA each schematic device is found among the extracted fingers by its model and nets.
2. Each figure keeps the variable with the largest effect against its limit, and the other places of the six go to the figure with the largest share of its linear variance still left out.
3. 16 seeded samples of the kit's statistical sections are simulated at the corner. The THD ball is widened from 3 sigma by the ratio of their THD sigma to the linear THD sigma of the kept variables (at least 1, at most 1/0.6), so that its worst point carries the variance that the six variables leave out.
4. A quadratic surface, with third and fourth powers of temperature, is fitted over supply, temperature and the six variables from 62 points in the box of supply and temperature and the widened ball. Each figure's worst point is searched in the box and its ball (3 sigma for gain error and offset).
5. The transistors are simulated again at each worst point. When the THD fit misses by more than 1 dB, the point is added to the fit and the search repeated, at most twice. Each THD point is judged against a fit without the added points that pin it there (together more than half of the fit's weight at the point), so a refit is never judged next to its own point. A fit error above 1 dB after the last refit, or a worst point better than nominal, fails the run.
6. The THD sigma that the surface predicts at the corner must reach 0.6 of the sigma of the seeded samples (`spread_ratio_thd`). With 16 samples a surface that explains 10 % of the THD variance passes with a chance of 0.3 %, and one that explains 62 % fails with a chance of 4 %.

Each figure is reported as the worst simulated point inside its box and ball, seeded samples included. Beside the THD worst point (`thd_worst_point_dbc`) the bench prints the nominal THD plus three seeded sigmas (`thd_three_sigma_dbc`) and the fit error of every THD check. `make screen` screens every device of the OTA, CMFB and bias at tt, slow and fast, and fails when an entry left out of the search moves THD by more than 0.05 dB, gain error by more than 0.002 % or offset by more than 0.1 mV a sigma, or when a device is in no entry. Its record is doc/records/screen.txt. The candidates leave out the kit's rppd width and length mismatch and the MOS dW and dL terms, which the seeded samples carry.

## 6 Layout

pga_ota and pga_cmfb are drawn by one Magic Tcl script each under layout/, which `make layout` runs in batch to write build/gds/CELL.gds. The GDS is never committed. Each drawn cell has its own configuration of kind analog (signoff/pga_ota.toml, signoff/pga_cmfb.toml) with DRC, LVS against the schematic and its stability row on the extraction (benches/loop_g1.sp, the loop bench at gain 1 only), and every bench of signoff/pga.toml simulates their C-only extraction inside the schematic network. The plots doc/pga_ota_layout.png and doc/pga_cmfb_layout.png are written by `make plots`, which also writes the datasheet's curves (doc/datasheet.rst) from the plot testbenches of sweeps/plots.toml at tt on the extracted core.

| Cell | Size | Matching |
|---|---|---|
| pga_ota | 168 um by 103.7 um (17,428 um2) | Input pair as a cross-quad of two rows of ten fingers with end dummies, folding sources, sinks with their degeneration, cascodes, class-AB devices, output stages, nulling resistors and Miller capacitors mirrored about the cell's axis |
| pga_cmfb | 10,691 um2 | Sense and reference resistors interleaved in one row (c a b d d b a c) with end dummies, error pair mirrored about the centre line, diode loads and tail mirror interdigitated with dummies |

`make rules` runs tools/kit_rules.py, the project's own measure of two of the kit's rules on every drawn GDS: the largest distance from an N+ area outside a well to a substrate tie (LU.b, 20 um), and the least space beside a wide line on Metal1 to Metal5 and TopMetal2. Three planted layout faults are caught by the drawn cells' configurations: the swapped drains of one half of the input quad (LVS), the resistors' EXTBlock left out (LVS) and the CMFB's substrate ties left out (the kit's DRC and the project's own measure).

## 7 Behavioural model

model/pga.va is a Verilog-A model of the whole amplifier with the pins of pga_top, the trim pins included. `make model` compiles it with OpenVAF to build/model/pga.osdi, which ngspice loads with `pre_osdi`. The gain code is read from gain0 to gain2 against half of vdd_core, and it sets the tap of two 36 kOhm strings of ideal resistors with their thermal noise. The closed-loop gain, its error and its bandwidth therefore come from the model's own feedback. The trim code is read from trim0 to trim5 in the same way, and each ladder's injection into its virtual ground is a source at the output common mode plus or minus trim_alpha vod c / 64 behind trim_ohm, which the model bench sets from the design equation of trim/procedure.py. Its step at gain 16 is 0.01650 % against the nominal 0.01651 % (model bench at tt on the tree of commit 29e7178). The OTA is a voltage gain with two poles and an input noise source, followed by a cubic of the differential output and an output common mode at VDD/2 plus an offset. Its parameters are listed below.

| Parameter | Meaning | tt |
|---|---|---|
| string_ohm | Total resistance of one string | 35,987 Ohm |
| dc_gain_db | OTA DC gain with its load | 97.27 dB |
| gbw_hz | OTA gain-bandwidth with its load | 18.51 MHz |
| second_pole_hz | Second pole of the OTA | 42.96 MHz |
| cubic_per_v2 | Cubic of the differential output, y + c y^3 | 0.01004 /V^2 |
| output_cm_offset_v | Output common mode from VDD/2 | -3.85 mV |
| noise_white_nv | White noise at the OTA input | 14.75 nV/rtHz |
| flicker_corner_hz | Corner of the flicker noise | 22.4 kHz |
| flicker_exponent | Exponent of the flicker noise power | 1.12 |

The model bench (`python3 -m model.bench`, a command bench of signoff/pga.toml) takes these parameters from transistor runs at the corner, through the corner's models and the extracted core.

1. One deck wires the blocks as pga_top does at gain 8, with a probe at each OTA output. Its operating point gives the output common mode. A closed-loop DC sweep gives the string resistance from the input current. Middlebrook's double injection gives the loop gain T, and with the feedback factor of the string and the 50 Ohm source, the DC gain, the gain-bandwidth at 100 kHz and the second pole from the phase at the unity-gain frequency.
2. The same deck runs .noise. The output noise of the OTA, CMFB and bias devices is referred to the OTA input through the feedback factor and (1 + 1/T), and fitted from 10 Hz to 1 MHz as white noise plus flicker noise with its corner and exponent.
3. The cubic is fitted to HD3 of a transistor run at gain 8, 10 kHz and 1 Vpp, with one trial run of the model.
4. The model and the transistors are then run at gain 8, 10 kHz and 2 Vpp with the thd bench's stimulus, 50 Ohm source and load. The bench prints `thd_delta_db`, the absolute difference of their THD, and every parameter.

The transistor run at 2 Vpp takes no part in the fit, so the comparison can fail. The model's noise at gain 16 and 10 kHz is compared with the transistors' in the same bench as a check of the noise fit. The bench takes about 55 s on two workers. The figures of its runs are listed below.

| Figure | tt | slow | fast |
|---|---|---|---|
| THD at gain 8, 2 Vpp, transistors | -89.84 dBc | -83.49 dBc | -98.53 dBc |
| THD at gain 8, 2 Vpp, model | -89.15 dBc | -81.86 dBc | -98.32 dBc |
| thd_delta_db (row at most 3 dB, tt only) | 0.69 dB | 1.63 dB | 0.21 dB |
| Noise at gain 16 and 10 kHz, transistors | 30.66 nV/rtHz | 27.04 nV/rtHz | 33.21 nV/rtHz |
| Noise at gain 16 and 10 kHz, model | 30.49 nV/rtHz | 26.90 nV/rtHz | 33.10 nV/rtHz |
| Gain-bandwidth (row at least 14 MHz) | 18.51 MHz | 15.70 MHz | 23.22 MHz |

The tt column comes from `make model-parameters`, which runs `signoff sim signoff/pga.toml model --corner tt` and writes the parameters to model/parameters_tt.txt. The other columns come from `signoff sim signoff/pga.toml model --corner slow,fast`. The model bench of the `.ci/run` of commit c09f178 gave the same figures at all three corners. The model gives -102.13 dBc at gain 1 and 2 Vpp against -100.58 dBc from the thd bench at tt.

The records of the model use the tt parameters of model/parameters_tt.txt. `make model-thd` writes doc/records/model_thd.txt, THD against output amplitude from 0.1 to 2.4 Vpp at each gain. `make model-spectrum` writes doc/records/model_spectrum.txt, the harmonics of 64 periods at gain 8 and 2 Vpp. The model's THD at 2 Vpp is -102.13, -98.62, -94.21, -89.15 and -83.73 dBc at gains 1 to 16, and -80.69 dBc at gain 16 and 2.4 Vpp. The model has no slew limit, no supply current and no clipping at the rails, so its records hold only where the transistors stay linear.

A planted fault checks that the model's figures follow the circuit. tests/faults/ota_bias_half.patch draws the OTA's bias sink M5 in pga_bias (a schematic cell, so the fault reaches every simulation) at half the width of M1. The OTA then runs on half its current, and the gain-bandwidth extracted at tt falls from 18.51 to 10.53 MHz against the row's 14 MHz (`signoff sim signoff/pga.toml model --corner tt` on a patched clone). The row's limit is the budget's worst-case gain-bandwidth, which gives 34 dB of loop gain at gain 8 and 30 kHz. In the `.ci/run` of commit c09f178 signoff's own replay of the fault gave 9.01 to 13.31 MHz over the three corners, so row model_gbw caught it.

## 8 Gain and trim logic

pga_ctrl decodes the gain pins into one select for each tap and passes each trim pin to its ladder leg through a buffer. The sign leg is inverted in pga_rnet rather than in the logic, so that the level shifters' low outputs with vdd_core absent give trim code 0. Its Yosys netlist (build/netlist/pga_ctrl.v, 15 cells) is converted by tools/vlog2spice.py into the transistor-level netlist that every analog bench simulates, so the analog figures include the logic's own gates. The same netlist is placed and routed with the OpenROAD flow (flow/, `make flow`), which gives the area, timing and rule figures that a SPICE run does not give. The routed block is not part of the IP's SPICE view.

The logic bench (`make logic`) runs two testbenches under Icarus, each on the RTL and on the gate netlist with the kit's cell models. The truth-table testbench compares the five selects with the decoding of section 4 and the six leg selects with the trim pins, for every trim code at every gain code (512 cases). The reset testbench starts with every gain and trim pin unknown, drives each of the 512 cases and counts outputs that are still x or z. With unknown pins the RTL case falls to its default and gives a known select, so that testbench catches only unknowns that the logic makes from driven pins (an undriven or doubly driven output). The planted fault tests/faults/high_codes_gain16.patch decodes codes 5 to 7 to gain 16, and gives 384 failures (3 gain codes at 64 trim codes, on the RTL and on the gates) in `signoff sim signoff/pga.toml logic` on a copy with the patch applied and `make netlists` run.

The flow runs the platform ihp-sg13g2 at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. The SDC has a 20 ns virtual clock, 4 ns input and output delays on every port, and a 5 % derate (0.95 early, 1.05 late). The report times the paths to every output and from every input. The die is 100 um square with a 65 um core, because the stock power grid needs room for its TopMetal1 and TopMetal2 straps. Placement is not timing-driven, because its first step removes buffers and would leave each trim pin wired straight to its output. The flow adds a buffer at the three gain inputs and the eleven outputs, so the routed block has 29 cells against the 15 that the analog benches simulate.

The figures of the routed decoder are listed below. They come from the logic and flow benches of the `.ci/run` of commit c09f178.

| Figure | Value | Corner |
|---|---|---|
| Testbench failures (RTL and gates) | 0 | |
| Worst setup slack | 11.35 ns (gain1, gain2 and sel0) | slow |
| Worst hold slack | 8.06 ns (legsel1) | fast |
| Router, antenna and electrical violations | 0 | slow and fast |
| Cell area | 218 um2 (116 um2 without the port buffers) | |
| Decoder delay, gain pin to select | 0.65 ns at most | slow |
| Trim pin to leg select | 0.17 ns at most | slow |

## 9 Gain trim

The trim adds a current proportional to the output to the string at the selected tap. One 6-bit R-2R ladder of 200 kOhm rppd units a side has its legs switched between outp and outn by transmission gates, so its output sits at the output common mode plus or minus vod c / 64. Each ladder output drives an attenuator (R_A = 400 kOhm, R_B = 57 kOhm), and 400 kOhm carries the attenuated voltage into the tap that the gain code selects, through a selector switch beside the tap switch, so the tap switch carries none of it (failure F49). The switches carry only the current of a 400 kOhm leg and see the low impedance of the OTA outputs, so the loading does not change with the code. The values and the reason for each are kept in cells/pga_rnet.py. The nominal step, alpha Rfb(G) / (32 R_T), is listed below with the simulated figures.

Each gain is trimmed by a 6-bit two's complement code on trim0 to trim5 (1.2 V pins, trim5 the sign), c = -32 trim5 + 16 trim4 + 8 trim3 + 4 trim2 + 2 trim1 + trim0. Code 0 leaves the gain untrimmed, a positive code raises it, and with vdd_core absent the trim is at code 0. One step is alpha Rfb(G) / (32 R_T) of the gain: 0.00877, 0.01169, 0.01403, 0.01559 and 0.01651 % at gains 1 to 16. The microcontroller stores one code for each gain and drives the code of the gain that it selects.

The production procedure (trim/procedure.py, datasheet section 8.1) runs at 27 C, 3.3 V and vdd_core 1.2 V. For each gain it reads the differential input and output at the pins for +/-0.4 V / G a side at code 0, computes the gain error and a code from the nominal step, reads again at that code and moves the code by at most one step. A code beyond -32 to 31 is stored at the end of the range and reported as clipped. A part takes 10 measurements, and the tester must read each gain error to within 0.01 % at 3 sigma.

The trim bench (`python3 -m trim.bench`) runs the procedure on each seeded sample and reads the stored codes at the corner's own supply and temperature. Its results are listed below, from `signoff sim signoff/pga.toml trim --corner CORNER --samples 30 -j 2` on commit 7cf02fe, extracted core, before the tap selector.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Gain error after trim, 3 sigma of 30 samples | within 0.05 % | 0.0187 % | 0.0209 % | -0.0319 % |
| Clipped codes | none | 0 | 0 | 0 |
| Least and largest step over nominal (tt rows) | 0.5 to 1.5 | 0.990, 1.095 | 0.988, 1.097 | 0.991, 1.114 |

A sample takes 12 to 13 CPU-s of ngspice on average. `make trim-plot` runs the nominal tt run and plots its sweep of every code into doc/pga_trim_codes.png.

| Gain | Nominal step | Largest step | Step against nominal | Range, code -32 to 31 |
|---|---|---|---|---|
| 1 | 0.00877 % | 0.00902 % | 0.990 to 1.028 | -0.283 % to +0.276 % |
| 2 | 0.01169 % | 0.01208 % | 0.993 to 1.033 | -0.378 % to +0.369 % |
| 4 | 0.01403 % | 0.01466 % | 0.992 to 1.045 | -0.456 % to +0.446 % |
| 8 | 0.01559 % | 0.01667 % | 0.990 to 1.069 | -0.513 % to +0.502 % |
| 16 | 0.01651 % | 0.01848 % | 0.986 to 1.120 | -0.556 % to +0.545 % |

Each figure is the worst over tt, slow and fast from `make trim-steps` (doc/records/trim_steps.txt), which takes the gain at every code from an operating point and a 1 Hz run of the schematic network with the extracted core. These figures come from the circuit before the tap selector, whose tap switch raised the steps at gain 16 by up to 12 %. With the selector, the trim bench's sweep at tt gives 0.957 to 1.031 of nominal. The range column gives the least range over the corners. The rows of the trim, all met in `signoff sim` of their benches at tt, slow and fast, are listed below. The switch row counts the tap selector and comes from the run of commit 6093b15, the others from the circuit before the selector.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| THD at gain 8, codes -32 and 31 (thd_g8_trim) | at most -70 dBc | -82.63 dBc | slow, code 31 |
| Phase margin at gain 1, codes -32 and 31 (phase_margin_g1_trim) | at least 55 deg | 65.05 deg | fast, 85 C, code -32 |
| Common-mode phase margin, codes -32 and 31 (cm_phase_margin_g1_trim) | at least 45 deg | 63.43 deg | fast, 85 C |
| Gain moved by the switches' on-resistance (trim_switch_shift) | at most 0.1 step | 0.058 step | slow, 85 C, code 31 |

The planted fault tests/faults/trim_legs_swapped.patch puts legs 3 and 4 of string P's ladder on each other's rungs. The step rows of the trim bench catch it. The trim_steps sweep of the patched copy at tt gives a least step of -7.11 times nominal at gain 1 and -7.45 at gain 16, against 0.992 and 1.016 on the clean circuit.

## 10 Notes

- Each bias output sinks about 10 uA at tt. The current goes as 1/(mu R^2), so it is lowest at the crossing of ff, res wcs and -40 C, where the voltage across the bias resistor in the operating point of `make crossings` gives about 6.6 uA.
- The level shifter's input inverter uses sg13_lv devices on vdd_core, because they keep about 0.6 V of overdrive at 1.08 V. Each shifter draws about 0.3 uA from VDD while its output is high.
- During power-up with VDD first, two taps are closed for about 0.7 us while the gain-1 tap hands over to the selected one.
- pga_ctrl.spice instantiates the kit's sg13g2 standard cells, which the kit supplies.
- The OTA and CMFB schematics are written by cells/pga_ota_cmfb.py and the network schematic by cells/pga_rnet.py. `make check-generated` fails when a committed schematic differs from its script's output.
- Each figure of the results says whether it comes from the extracted core, the schematic or the model.
