# SG13G2 programmable-gain amplifier

This IP is a fully differential programmable-gain amplifier for the ADC front end of a mixed-signal microcontroller on IHP SG13G2. It runs on the 3.3 V sg13_hv devices from 3.0 to 3.6 V over -40 to 85 C, gives gains of 1, 2, 4, 8 and 16 set by three static 1.2 V pins, holds its output common mode at half supply, and drives a 10 kOhm differential, 5 pF a side sampling load at -70 dBc THD or better for 2 Vpp differential output.

## 1 Block diagram

The amplifier is inverting. One rppd string a side runs from an input pin to the opposite output, and the OTA input is switched to one tap of it, so the tap switches carry no DC current and the gain is a ratio of identical units.

```
 gain[2:0] --> pga_ctrl --sel[4:0]--> pga_lvlshift x5 --tap[4:0] (VDD levels)
  (1.2 V)      (stdcells, 1.2 V)                          |
                                                          v
 inp --[ string P: input part | taps | feedback part ]-- outn
                               |vgp
                          +----------+
                          | pga_ota  |==> outp, outn --> 10 kOhm, 5 pF a side
                          +----------+
                               |vgn   ^cmc        ^ibias
 inn --[ string N: input part | taps | feedback part ]-- outp
            (pga_rnet)           pga_cmfb      pga_bias
```

The signal polarity is outp - outn = G (inp - inn). The blocks are listed below.

| Cell | Content |
|---|---|
| pga_ota | Folded-cascode first stage with a PMOS input pair drawn as a cross-quad (two devices a side), cascode biases from replica stacks that track the degenerated sinks, Monticelli class-AB output stage, 0.95 pF Miller capacitors with nulling resistors. Drawn in layout/pga_ota.tcl |
| pga_cmfb | 100 kOhm rppd sense resistors with bypass capacitors, VDD/2 reference divider, degenerated PMOS error amplifier driving cmc. Drawn in layout/pga_cmfb.tcl |
| pga_bias | Beta multiplier with an rppd resistor and its start-up device, 10 uA sinks to the OTA and the CMFB |
| pga_rnet | Two strings of 103 rppd units (4 um by 5.9 um), ten transmission-gate tap switches, and a VDD-domain gate that closes the gain-1 tap whenever no other tap is selected |
| pga_lvlshift | 1.2 V to VDD level shifter whose output resolves low with vdd_core absent |
| pga_ctrl | Gain decoder in SystemVerilog, synthesised to the kit's 1.2 V standard cells |

## 2 Results

Every figure below is the worst over the tt, slow and fast corners (and the mismatch samples where the row has them) from one run of `.ci/run` on a clean clone of commit c09f178, which ran `signoff run` on signoff/pga.toml, signoff/pga_ota.toml and signoff/pga_cmfb.toml, each ending SIGNOFF PASS, in 25.8 minutes. Later runs on commits 29d7a23 and 42b297d gave the same figures in 26.8 and 27.0 minutes. "Extracted core" means that pga_ota and pga_cmfb were simulated from their C-only extraction inside the schematic netlists of the other cells. The datasheet, doc/datasheet.rst, gives the same figures with their benches.

| Row | Limit | Result | Worst at | From | Status |
|---|---|---|---|---|---|
| THD at gain 8, 10 kHz, 2 Vpp | at most -70 dBc | -83.49 dBc | slow | extracted core | met |
| THD at gain 8, worst point of the search | at most -70 dBc | -81.08 dBc | slow | extracted core | met |
| THD at gain 1 (stretch) | at most -80 dBc | -100.58 dBc | tt | extracted core | met |
| Gain error at gain 16, 3 sigma of 30 samples | within 1.5 % | -0.333 % | fast | extracted core | met |
| Gain error, gains 1 to 16, typical | at most 1.5 % | 0.023 % | tt | extracted core | met |
| Gain error, gains 1 to 16 | at most 1.5 % | 0.037 % | fast | extracted core | met |
| Input-referred offset, 3 sigma of 30 samples | within 10 mV | -5.98 mV | tt, gain 1 | extracted core | met |
| Settling of a 2 V step to 0.1 %, gain 8 | at most 1.5 us | 0.661 us | slow, 85 C | extracted core | met |
| Differential phase margin at gain 1 | at least 55 deg | 66.1 deg | fast, 85 C | extracted core | met |
| Common-mode phase margin at gain 1 | at least 45 deg | 64.5 deg | fast, 85 C | extracted core | met |
| Start-up after a supply ramp | at most 20 us | 1.20 us | slow | extracted core | met |
| Quiescent supply current, typical | at most 1.2 mA | 0.476 mA | tt | extracted core | met |
| Output common mode from VDD/2 | at most 50 mV | 4.37 mV | fast | extracted core | met |
| Noise at gain 16, 10 kHz (stretch) | at most 25 nV/rtHz | 33.2 nV/rtHz | fast | extracted core | missed |
| Model THD against transistors, gain 8 | within 3 dB | 0.69 dB | tt | model against extracted core | met |
| Gain logic testbenches, RTL and gates | no failure | 0 | | logic bench | met |
| Setup and hold slack of the routed logic | at least 0 ns | 11.35 ns (slow), 8.11 ns (fast) | | flow bench | met |
| Routing and rule violations of the routed logic | none | 0 | | flow bench | met |

The project's own rows hold in the same run. They are listed below.

| Row | Limit | Result | Worst at | From |
|---|---|---|---|---|
| Phase margin, every gain code | at least 55 deg | 66.1 deg | fast, 85 C | extracted core |
| Common-mode phase margin, every gain code | at least 45 deg | 64.5 deg | fast, 85 C | extracted core |
| Loop gain at gain 16, low frequency | at least 50.4 dB | 68.6 dB | fast, 85 C | extracted core |
| Least Vds - Vdsat of the OTA, at rest | at least 50 mV | 60.2 mV | slow, 3.0 V | schematic OTA |
| Least Vds - Vdsat of the OTA, output peaks | at least 50 mV | 59.9 mV | fast, 3.6 V | schematic OTA |
| Output common mode, 3 sigma of 30 samples | within 50 mV | -32.2 mV | tt | extracted core |
| Start-up from the zero-current state | at most 20 us | 0.24 us | slow, 3.0 V | extracted core |
| Recovery from outputs latched at VDD | at most 50 mV | 4.15 mV | fast | extracted core |
| Closed taps through supply orders and gain changes | at least 1, one at the end | 1 | every case | extracted core |
| OTA gain-bandwidth with its load, for the model | at least 14 MHz | 15.70 MHz | slow | extracted core |

pga_ota.toml and pga_cmfb.toml pass DRC and LVS, with a phase margin of 66.1 deg (gain 1) and a common-mode phase margin of 66.1 deg on each cell's extraction at fast and 85 C. The worst-case search's THD worst point is worse than its nominal point at every corner (-84.91 against -89.84 dBc at tt, -81.08 against -83.49 at slow, -89.22 against -98.53 at fast), and its surface explains the seeded THD spread (`spread_ratio_thd` 0.95, 0.85 and 1.06 against 0.6). The 300-sample offset run (`make offset300`, doc/records/offset_300.txt) gives -5.07 mV at 3 sigma and an output common mode of -29.9 mV, and the crossings of the ranges (`make crossings`, doc/records/crossings.txt) meet every row there, with THD -83.49 dBc worst at ss, 3.0 V and -40 C, where the output devices keep at least 56.4 uA over a THD period. The open items are listed in signoff/pending.

## 3 Use

Two commands are needed. The first runs the sign-off of the whole amplifier, the second passes the tests.

```
make signoff
make test
```

`make signoff` builds every netlist from source (xschem for the leaf cells, Yosys and tools/vlog2spice.py for the logic), draws the core (Magic), and runs `signoff run signoff/pga.toml`. The project needs the `signoff` command, which judges every row of the specification against the benches under benches/ at the tt, slow and fast corners and over mismatch. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints. `make test` runs the Python tests (pytest) of the measurement and search code, the netlist converter and the kit-rule measure. `.ci/run` installs what it uses and runs both.

Longer sweeps are make targets whose output is recorded under doc/records/: `make offset300` for the 300-sample offset run, `make crossings` for the shortest benches at the crossings of the ranges, `make screen` for the mismatch screen of every candidate, and `make model-thd` and `make model-spectrum` for the model's records (section 7). `make trim-plot` plots the gain error against trim code into doc/pga_trim_codes.png (section 9).

## 4 Pins

The IP is the SPICE top cell pga_top (spice/pga_top.spice). Its pins are listed below.

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | Differential input, common mode VDD/2 +/- 0.25 V |
| outp, outn | output | Differential output, common mode VDD/2 |
| gain0, gain1, gain2 | input, 1.2 V | Code k selects gain 2^k (k = 0 to 4), codes 5 to 7 select gain 1, always driven |
| vdd | supply | 3.0 to 3.6 V |
| vdd_core | supply | 1.08 to 1.32 V, gain logic and level-shifter inputs |
| vss | ground | Substrate and both domains |

Gain and offset are referred to the input pins. The source impedance adds to the input part of the string (0.047 % of gain per Ohm at gain 16), so the source must stay below 5 Ohm for 0.25 % of gain. The input resistance is 18.0, 12.0, 7.2, 4.0 and 2.1 kOhm at gains 1 to 16.

## 5 Design-specific corners

The Python package variation/ builds the error budget of THD, gain error and offset on corners of this design. It runs as the worstcase bench of the sign-off (`python3 -m variation.worstcase`) at each corner, on three workers and at most 120 runs.

1. The candidates are listed in variation/candidates.toml: the difference of each matched pair that moves offset or gain, the common part of the class-AB and output pairs, the unpaired devices of the bias core and of the class-AB replicas, and the string parts before and after the gain-16 tap. Each is moved by one sigma with ngspice's alter, every move is read back, and on the drawn OTA each schematic device is found among the extracted fingers by its model and nets.
2. Each figure keeps the variable with the largest effect against its limit, and the other places of the six go to the figure with the largest share of its linear variance still left out.
3. A quadratic surface, with third and fourth powers of temperature, is fitted over supply, temperature and the six variables from 62 points, and each figure's worst point is searched in the box of supply and temperature and the 3-sigma ball.
4. The transistors are simulated again at each worst point, and the THD surface is fitted again with the point when it misses by more than 1 dB, at most twice. A worst point better than nominal fails the run.
5. The THD sigma that the surface predicts at the corner must reach 0.6 of the sigma of 16 seeded samples of the kit's statistical sections at the same corner (`spread_ratio_thd`). With 16 samples a surface that explains 10 % of the THD variance passes with a chance of 0.3 %, and one that explains 62 % fails with a chance of 4 %.

The reported THD is the worst of every simulated point, seeded samples included. `make screen` screens every device of the OTA, CMFB and bias at tt, slow and fast, and fails when an entry left out of the search moves THD by more than 0.05 dB, gain error by more than 0.002 % or offset by more than 0.1 mV a sigma, or when a device is in no entry. Its record is doc/records/screen.txt. The candidates leave out the kit's rppd width and length mismatch and the MOS dW and dL terms, which the seeded samples carry.

## 6 Layout

pga_ota and pga_cmfb are drawn by one Magic Tcl script each under layout/, which `make layout` runs in batch to write build/gds/CELL.gds. The GDS is never committed. Each drawn cell has its own configuration of kind analog (signoff/pga_ota.toml, signoff/pga_cmfb.toml) with DRC, LVS against the schematic and its stability row on the extraction, and every bench of signoff/pga.toml simulates their C-only extraction inside the schematic network. The plots doc/pga_ota_layout.png and doc/pga_cmfb_layout.png are written by `make plots`, which also writes the datasheet's curves (doc/datasheet.rst) from the plot testbenches of sweeps/plots.toml at tt on the extracted core.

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

## 8 Gain logic

pga_ctrl decodes the gain pins into one select for each tap. Its Yosys netlist (build/netlist/pga_ctrl.v, nine cells) is converted by tools/vlog2spice.py into the transistor-level netlist that every analog bench simulates, so the analog figures include the decoder's own gates. The same netlist is placed and routed with the OpenROAD flow (flow/, `make flow`), which gives the area, timing and rule figures that a SPICE run does not give. The routed block is not part of the IP's SPICE view.

The logic bench (`make logic`) runs two testbenches under Icarus, each on the RTL and on the gate netlist with the kit's cell models. The truth-table testbench compares the five selects with the decoding of section 4 for every code. The reset testbench starts with every gain pin unknown, drives each code and counts selects that are still x or z. With unknown pins the RTL case falls to its default and gives a known select, so that testbench catches only unknowns that the logic makes from driven pins (an undriven or doubly driven select). The planted fault tests/faults/high_codes_gain16.patch decodes codes 5 to 7 to gain 16, and gives 6 failures (3 codes on the RTL and 3 on the gates) in `signoff sim signoff/pga.toml logic` on a copy with the patch applied and `make netlists` run.

The flow runs the platform ihp-sg13g2 at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. The SDC has a 20 ns virtual clock, 4 ns input and output delays on every port, and a 5 % derate (0.95 early, 1.05 late). The die is 100 um square with a 65 um core, because the stock power grid needs room for its TopMetal1 and TopMetal2 straps. The flow adds a buffer at each of the eight ports, so the routed block has 17 cells against the nine that the analog benches simulate.

The figures of the routed decoder are listed below. They come from `signoff sim signoff/pga.toml logic --out build/sim_logic` and `signoff sim signoff/pga.toml flow --out build/sim_flow` on a clean clone of commit 5411fed, and the logic and flow benches of the `.ci/run` of commit c09f178 gave the same.

| Figure | Value | Corner |
|---|---|---|
| Testbench failures (RTL and gates) | 0 | |
| Worst setup slack | 11.35 ns (sel3) | slow |
| Worst hold slack | 8.11 ns (sel1) | fast |
| Router, antenna and electrical violations | 0 | slow and fast |
| Cell area | 131 um2 (73 um2 without the port buffers) | |
| Decoder delay, gain pin to select | 0.65 ns at most | slow |

## 9 Gain trim

Each gain is trimmed by a 6-bit two's complement code on trim0 to trim5 (1.2 V pins, trim5 the sign), c = -32 trim5 + 16 trim4 + 8 trim3 + 4 trim2 + 2 trim1 + trim0. Code 0 leaves the gain untrimmed, a positive code raises it, and with vdd_core absent the trim is at code 0. One step is alpha Rfb(G) / (32 R_T) of the gain: 0.00877, 0.01169, 0.01403, 0.01559 and 0.01651 % at gains 1 to 16. The microcontroller stores one code for each gain and drives the code of the gain that it selects.

The production procedure (trim/procedure.py, datasheet section 8.1) runs at 27 C, 3.3 V and vdd_core 1.2 V. For each gain it reads the differential input and output at the pins for +/-0.4 V / G a side at code 0, computes the gain error and a code from the nominal step, reads again at that code and moves the code by at most one step. A code beyond -32 to 31 is stored at the end of the range and reported as clipped. A part takes 10 measurements, and the tester must read each gain error to within 0.01 % at 3 sigma.

The trim bench (`python3 -m trim.bench`) runs the procedure on each seeded sample and reads the stored codes at the corner's own supply and temperature. Its results are listed below, from `signoff sim signoff/pga.toml trim --corner CORNER --samples 30 -j 2` on commit 7cf02fe, extracted core.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Gain error after trim, 3 sigma of 30 samples | within 0.05 % | 0.0187 % | 0.0209 % | -0.0319 % |
| Clipped codes | none | 0 | 0 | 0 |
| Least and largest step over nominal (tt rows) | 0.5 to 1.5 | 0.990, 1.095 | 0.988, 1.097 | 0.991, 1.114 |

A sample takes 12 to 15 CPU-s of ngspice on average, which stands in signoff/pending against an aim of about 8. `make trim-plot` runs the nominal tt run and plots its sweep of every code into doc/pga_trim_codes.png.

## 10 Notes

- Each bias output sinks about 10 uA at tt. The current goes as 1/(mu R^2), so it is lowest at the crossing of ff, res wcs and -40 C, where the voltage across the bias resistor in the operating point of `make crossings` gives about 6.6 uA.
- The level shifter's input inverter uses sg13_lv devices on vdd_core, because they keep about 0.6 V of overdrive at 1.08 V. Each shifter draws about 0.3 uA from VDD while its output is high.
- During power-up with VDD first, two taps are closed for about 0.7 us while the gain-1 tap hands over to the selected one.
- pga_ctrl.spice instantiates the kit's sg13g2 standard cells, which the kit supplies.
- The OTA and CMFB schematics are written by cells/pga_ota_cmfb.py and the network schematic by cells/pga_rnet.py. `make check-generated` fails when a committed schematic differs from its script's output.
- Each figure of the results says whether it comes from the extracted core, the schematic or the model.
