==============================================
SG13G2 programmable-gain amplifier (pga_top)
==============================================

1 Description
=============

pga_top is a fully differential programmable-gain amplifier for the ADC front end of a mixed-signal microcontroller on IHP SG13G2. It gives gains of 1, 2, 4, 8 and 16, set by three static 1.2 V pins, and drives a 10 kOhm differential, 5 pF a side sampling load at 2 Vpp differential output with -70 dBc THD or better at 10 kHz. It runs on the 3.3 V sg13_hv devices from 3.0 to 3.6 V over -40 to 85 C, and holds its output common mode at half supply.

The amplifier is inverting. One rppd string a side runs from an input pin to the opposite output, and the OTA input is switched to one tap of it. The tap switches therefore carry no DC current, and each gain is a ratio of identical resistor units. The trim of section 8 feeds its current into the selected tap through a selector of its own. The signal polarity is outp - outn = G (inp - inn).

.. code-block:: text

    gain[2:0] --> pga_ctrl --sel[4:0]--> pga_lvlshift x5 --tap[4:0] (VDD levels)
    trim[5:0]     (stdcells, 1.2 V)                          |
     (1.2 V)           --legsel[5:0]--> pga_lvlshift x6 --leg[5:0] (VDD levels)
                                                             v
    inp --[ string P: input part | taps | feedback part ]-- outn
                                  |vgp
                             +----------+
                             | pga_ota  |==> outp, outn --> 10 kOhm, 5 pF a side
                             +----------+
                                  |vgn   ^cmc        ^ibias
    inn --[ string N: input part | taps | feedback part ]-- outp
               (pga_rnet)           pga_cmfb      pga_bias

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Content
   * - pga_ota
     - Folded-cascode first stage with a PMOS input pair drawn as a cross-quad, cascode biases from replica stacks, Monticelli class-AB output stage, 0.95 pF Miller capacitors with nulling resistors
   * - pga_cmfb
     - 100 kOhm rppd sense resistors with bypass capacitors, VDD/2 reference divider, degenerated PMOS error amplifier driving cmc
   * - pga_bias
     - Beta multiplier with an rppd resistor and its start-up device, 10 uA sinks to the OTA and the CMFB
   * - pga_rnet
     - Two strings of 103 rppd units (4 um by 5.9 um), ten transmission-gate tap switches, and a VDD-domain gate that closes the gain-1 tap whenever no other tap is selected. The gain trim: one 6-bit R-2R ladder of 200 kOhm rppd units a side with its legs switched between outp and outn, an attenuator after the ladders, and 400 kOhm from the attenuator into each virtual ground
   * - pga_lvlshift
     - 1.2 V to VDD level shifter whose output resolves low with vdd_core absent
   * - pga_ctrl
     - Gain decoder and trim leg drivers in SystemVerilog, synthesised to the kit's 1.2 V standard cells

2 Pins
======

The pins of the SPICE top cell pga_top (spice/pga_top.spice) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - Differential input, common mode VDD/2 +/- 0.25 V
   * - outp, outn
     - output
     - Differential output, common mode VDD/2
   * - gain0, gain1, gain2
     - input, 1.2 V
     - Code k selects gain 2^k (k = 0 to 4). Codes 5 to 7 select gain 1. Always driven.
   * - trim0 to trim5
     - input, 1.2 V
     - Trim code c = -32 trim5 + 16 trim4 + 8 trim3 + 4 trim2 + 2 trim1 + trim0, from -32 to 31. Code 0 leaves the gain untrimmed, a positive code raises it, and with vdd_core absent the trim is at code 0. Always driven.
   * - vdd
     - supply
     - Analog supply
   * - vdd_core
     - supply
     - Gain logic and level-shifter inputs
   * - vss
     - ground
     - Substrate and both supply domains

The gain code is decoded as below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Code (gain2 gain1 gain0)
     - Gain
     - Input resistance
   * - 000
     - 1
     - 18.0 kOhm
   * - 001
     - 2
     - 12.0 kOhm
   * - 010
     - 4
     - 7.2 kOhm
   * - 011
     - 8
     - 4.0 kOhm
   * - 100
     - 16
     - 2.1 kOhm
   * - 101, 110, 111
     - 1
     - 18.0 kOhm

3 Operating conditions
======================

The amplifier is specified over the conditions below. The testbenches drive the inputs through 50 Ohm a side, and gain and offset are referred to the input pins.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Logic supply vdd_core
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Load, differential
     -
     - 10
     -
     - kOhm
   * - Load, each output to vss
     -
     - 5
     -
     - pF
   * - Differential output, THD rows
     -
     - 2
     -
     - Vpp
   * - Source resistance of the testbenches, each input
     -
     - 50
     -
     - Ohm

The source resistance adds to the input part of the string, so it lowers the gain by 0.047 % per Ohm at gain 16. A source below 5 Ohm keeps this under 0.25 %. The sign-off corners are tt (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, resistors, capacitors and bipolars wcs) and fast (ff, 3.6 V, 85 C, bcs), with vdd_core at 1.2, 1.08 and 1.32 V.

4 Electrical characteristics
============================

The results of the sign-off rows are listed below. ``make results`` writes the table with tools/results_table.py from the values of one sign-off run of signoff/pga.toml, named with its commit and command. pga_ota and pga_cmfb are simulated from their C-only extraction inside the schematic netlists of the other cells in every bench. Note that signoff's notes on these rows say "on the schematic", because pga_bias, pga_rnet and pga_lvlshift are listed cells without a layout.

.. include:: results.rst

The behavioural model, the figures of its parameter runs and the routed gain decoder are described in the project's README (SG13G2 programmable-gain amplifier), sections 7 Behavioural model and 8 Gain logic. The routed decoder is not part of the IP's SPICE view, which simulates the same gate netlist at transistor level.

5 Typical performance curves
============================

Every curve below is simulated at tt (3.3 V, 27 C) on the extracted core, as signoff simulates it, by ``make plots``. That target runs tools/datasheet_plots.py, which runs each plot testbench with the command given under its figure and reads the vectors that the testbench writes into its run folder under build/plots. The figures quoted in this section come from that run.

.. figure:: pga_closed_loop.png

   Closed-loop gain at every gain code, read at the input pins. The -3 dB bandwidth is 13.2 MHz at gain 1 and 1.11 MHz at gain 16. Run: ``signoff sim sweeps/plots.toml closed_loop --corner tt --out build/plots/closed_loop``.

.. figure:: pga_loop_gain.png

   Differential loop gain T and its phase at gains 1 and 16, by double injection at the OTA outputs as in the loop bench. The phase margin is 70.9 deg at 8.91 MHz (gain 1) and 88.9 deg at 1.11 MHz (gain 16). The loop bench gives the same 70.92 deg at tt when its temperature sweep is set to 27 C (``signoff sim signoff/pga.toml loop settle --corner tt --at temp=27``), although its rows run at -40 and 85 C. Run: ``signoff sim sweeps/plots.toml loop_gain --corner tt --out build/plots/loop_gain``.

.. figure:: pga_step_g8.png

   Rising 2 V differential output step at gain 8 into the load, with the 0.1 % band (2 mV) about the final value. The output stays in the band from 0.521 us after the input edge, as the settle bench's 0.521 us in the same run at tt and 27 C. Run: ``signoff sim sweeps/plots.toml step --corner tt --out build/plots/step``.

.. figure:: pga_spectrum_g8.png

   Output spectrum at gain 8 for 2 Vpp at 10 kHz, with the thd bench's stimulus and record, analysed as by the THD measure (two coherent periods, no window). THD is -89.84 dBc, set by HD3. Run: ``signoff sim sweeps/plots.toml thd --corner tt --at gain=8 --out build/plots/thd``.

.. figure:: pga_noise_g16.png

   Input-referred noise density at gain 16 from 10 Hz to 10 MHz, with the noise bench's source. It is 30.7 nV/rtHz at 10 kHz, as in the noise bench at tt. Flicker noise sets the density below about 30 kHz, and the white floor is 18.1 nV/rtHz near 1.6 MHz. Run: ``signoff sim sweeps/plots.toml noise_density --corner tt --at gain=16 --out build/plots/noise_density``.

.. figure:: pga_thd_amplitude.png

   THD at 10 kHz against differential output amplitude from 0.1 to 2.4 Vpp at every gain, from the behavioural model with the parameters that the model bench extracted at tt. At 2 Vpp it is -102.13, -98.62, -94.21, -89.15 and -83.73 dBc at gains 1 to 16. The model has no slew limit and no clipping at the rails. Run: ``make model-thd`` (record doc/records/model_thd.txt), plotted by ``make plots``.

6 Design-specific corners
=========================

THD, gain error and offset are budgeted on corners of this design, found by the package variation/ (``python3 -m variation.worstcase``), which runs as the worstcase bench at tt, slow and fast. Its candidates are the difference of each matched pair that moves offset or gain, the common part of the class-AB and output pairs, the unpaired devices of the bias core and of the class-AB replicas, and the string parts before and after the gain-16 tap. Each is moved by one sigma with ngspice's alter. Each run simulates THD at gain 8 with the thd bench's stimulus and record at twice its step (400 ns), gain 16 from two input levels and the offset at gain 1; the THD worst point runs once more at the thd bench's 200 ns step, and the bench fails when the two differ by more than 0.1 dB. Six variables are kept, and 16 seeded samples of the kit's statistical sections are simulated at the corner. The THD ball is widened from 3 sigma by the ratio of the samples' THD sigma to the linear THD sigma of the kept variables, so that the THD worst point carries the variance that the six variables leave out. A quadratic surface in supply, temperature and the six variables is fitted from 62 points, and each figure's worst point in the supply and temperature box and its ball (the widened one for THD, 3 sigma for gain error and offset) is simulated again on the transistors. A THD point that the fit misses by more than 1 dB is added to the fit, at most twice, and every THD point is judged against a fit that leaves out the added points pinning it there.

The screen of every candidate (``make screen``, doc/records/screen.txt) ran 95 simulations a corner over 94 candidates at tt, slow and fast, and kept the same six variables at each corner. They are listed below with their change per sigma at tt.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Variable
     - THD (dB)
     - Gain error (%)
     - Offset (mV)
   * - ota_input_delvto
     - +0.0016
     - -0.00001
     - +1.2761
   * - ota_sink_delvto
     - +0.0007
     - -0.00000
     - -0.8216
   * - ota_mdn1_delvto
     - -0.6614
     - +0.00090
     - +0.0000
   * - bias_m1_delvto
     - -0.5715
     - +0.00036
     - +0.0000
   * - p_input_rsh
     - -0.0074
     - -0.06243
     - -0.0003
   * - n_input_rsh
     - -0.0074
     - -0.06243
     - +0.0003

THD moves with what both halves share (the class-AB replica MDN1 and device M1 of the bias core) rather than with the differences of matched pairs. The kept variables leave out 27.1 % of the linear THD variance at tt, 31.4 % at slow and 26.3 % at fast. With the 3-sigma ball, the worst point at slow (-81.08 dBc in the worstcase bench of the ``.ci/run`` of commit c09f178) fell short of the nominal THD plus three seeded sigmas (-80.50 dBc). The widened ball gives the figures below (``signoff sim signoff/pga.toml worstcase --corner CORNER -j 2`` at each corner). Every THD worst point is worse than its nominal point and met its fit within 0.14 dB with no refit. At fast the seeded sigma lies below the kept variables' sigma, so the ball stays at 3 sigma.

.. list-table::
   :header-rows: 1
   :widths: 14 16 18 14 18 20

   * - Corner
     - Nominal THD
     - Nominal plus three seeded sigmas
     - THD ball
     - THD at the worst point
     - spread_ratio_thd (at least 0.6)
   * - tt
     - -89.84 dBc
     - -87.08 dBc
     - 3.15 sigma
     - -84.79 dBc
     - 0.95
   * - slow
     - -83.49 dBc
     - -80.49 dBc
     - 3.52 sigma
     - -80.69 dBc
     - 0.85
   * - fast
     - -98.53 dBc
     - -96.01 dBc
     - 3.00 sigma
     - -89.22 dBc
     - 1.06

The worst points at tt and fast lie at the edges of the supply and temperature box, so they are far worse than the corner's own three sigmas. Each run took 115 or 116 runs, the most at slow, where one sample point failed its operating point and ran again 0.05 C warmer.

The thd bench's own mismatch samples agree. ``make thd-samples`` (record doc/records/thd_samples_slow.txt) ran 30 samples at slow and gain 8, which gave THD from -85.75 to -81.58 dBc with a sigma of 0.96 dB.

The shortest benches were also run at the crossings of the ranges (``make crossings``, doc/records/crossings.txt), where process, supply, temperature and passives cross where the sign-off corners keep them apart. Every row held there. The worst THD at gain 8 was -83.49 dBc at ss, 3.0 V and -40 C, the least phase margin 65.9 deg and the least common-mode margin 64.1 deg at ff, 3.0 V and 85 C with passives bcs, and each output device kept at least 56.4 uA over a THD period. The 300-sample offset run (``make offset300``, doc/records/offset_300.txt) at tt gave an offset of -5.07 mV at 3 sigma (gain 1), a gain error of -0.32 % at 3 sigma (gain 16) and an output common mode of -29.9 mV at 3 sigma.

7 Layout
========

pga_ota and pga_cmfb are drawn by one Magic Tcl script each (layout/pga_ota.tcl and layout/pga_cmfb.tcl), which ``make layout`` runs in batch to write build/gds/CELL.gds. Each drawn cell passes DRC and LVS against its schematic in its own configuration (signoff/pga_ota.toml and signoff/pga_cmfb.toml), and every bench of the amplifier simulates its C-only extraction. The two cells are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 24 62

   * - Cell
     - Size
     - Matching
   * - pga_ota
     - 168 um by 103.7 um (17,428 um2)
     - Input pair as a cross-quad of two rows of ten fingers with end dummies. Folding sources, sinks with their degeneration, cascodes, class-AB devices, output stages, nulling resistors and Miller capacitors mirrored about the cell's axis.
   * - pga_cmfb
     - 10,691 um2
     - Sense and reference resistors interleaved in one row (c a b d d b a c) with end dummies, error pair mirrored about the centre line, diode loads and tail mirror interdigitated with dummies.

The project's own measure of the kit's latch-up rule (LU.b, 20 um) gives at most 3.54 um from N+ to a substrate tie in pga_ota and 7.70 um in pga_cmfb (``make rules`` in the ``.ci/run`` of commit c09f178).

.. figure:: pga_ota_layout.png

   pga_ota, wells, diffusion, poly, salicide block and routing. Run: ``make plots`` (tools/layout_png.py on build/gds/pga_ota.gds).

.. figure:: pga_cmfb_layout.png

   pga_cmfb, same layers. Run: ``make plots`` (tools/layout_png.py on build/gds/pga_cmfb.gds).

8 Gain trim
===========

Each gain can be trimmed by a 6-bit code on pins trim0 to trim5. In pga_rnet one R-2R ladder a side has its legs switched between outp and outn, so that its output sits at the output common mode plus (string P) or minus (string N) vod c / 64. An attenuator passes alpha = 0.06236 of this voltage, and R_T = 400 kOhm carries it as a current into the tap that the gain code selects, through a selector switch beside the tap switch, so the tap switch itself carries none of it. Each code therefore moves the gain by a step of alpha Rfb(G) / (32 R_T), where Rfb(G) is the feedback part of the string. The code is two's complement, c = -32 trim5 + 16 trim4 + 8 trim3 + 4 trim2 + 2 trim1 + trim0, from -32 to 31. Code 0 leaves the gain untrimmed, a positive code raises it, and with vdd_core absent the trim is at code 0. The microcontroller stores one code for each gain and drives the code of the gain that it selects.

The steps are listed below. The nominal step comes from the design equation and is the one that the procedure uses (trim/procedure.py). The least and largest steps and the range come from the sweep of every code in the trim bench's nominal run at tt (``make trim-plot`` on commit 29e7178). These figures come from the circuit before the tap selector, in which the trim current passed through the closed tap switch and raised the steps at gain 16 by up to 9.5 % (failure F49). With the selector, the nominal run at tt gave every step within 0.957 to 1.031 of nominal (``signoff sim signoff/pga.toml trim --corner tt --samples 0 -j 2`` on commit 6093b15).

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 20 20 20

   * - Gain
     - Rfb(G)
     - Nominal step
     - Least and largest step
     - Error at code -32
     - Error at code 31
   * - 1
     - 18.0 kOhm
     - 0.00877 %
     - 0.00869 to 0.00897 %
     - -0.287 %
     - +0.273 %
   * - 2
     - 24.0 kOhm
     - 0.01169 %
     - 0.01161 to 0.01201 %
     - -0.383 %
     - +0.365 %
   * - 4
     - 28.8 kOhm
     - 0.01403 %
     - 0.01406 to 0.01454 %
     - -0.463 %
     - +0.439 %
   * - 8
     - 32.0 kOhm
     - 0.01559 %
     - 0.01570 to 0.01646 %
     - -0.526 %
     - +0.490 %
   * - 16
     - 33.88 kOhm
     - 0.01651 %
     - 0.01681 to 0.01808 %
     - -0.581 %
     - +0.522 %

.. figure:: pga_trim_codes.png

   Gain error against trim code at every gain, tt, 3.3 V and 27 C, extracted core, with the band of +/-0.05 %. Run: ``make trim-plot``, which runs ``signoff sim signoff/pga.toml trim --corner tt --samples 0 -j 2 --out build/trim_plot`` and plots its sweep record with tools/trim_plot.py.

8.1 Production procedure
------------------------

The procedure runs at 27 C with vdd at 3.3 V and vdd_core at 1.2 V, one gain at a time. The inputs are driven through 50 Ohm a side, and both differences are read at the pins, so the offset of the part and of the tester cancels and the gain is referred to the pins as in the dc bench. The steps for gain G are listed below, with s(G) the nominal step of the table above and rounding of halves away from zero.

.. list-table::
   :header-rows: 1
   :widths: 6 22 24 22 26

   * - Step
     - Condition
     - Input
     - Measurement
     - Formula
   * - 1
     - Gain G, trim code 0
     - inp and inn at VDD/2 +/- 0.4 V / G, first one sign, then the other (+/-0.8 V / G differential)
     - Vid and Vod at the pins at each level (Vid+, Vod+, Vid-, Vod-)
     - e0 = 100 ((Vod+ - Vod-) / (Vid+ - Vid-) / G - 1) %
   * - 2
     - None
     - None
     - None
     - c1 = round(-e0 / s(G)), limited to -32 to 31
   * - 3
     - Gain G, trim code c1
     - As step 1
     - As step 1
     - e1 by the formula of step 1
   * - 4
     - None
     - None
     - None
     - c = c1 + d with d = round(-e1 / s(G)) limited to -1 to +1. A value of c1 + d outside -32 to 31 is stored at the end of the range and the part is reported as clipped.
   * - 5
     - None
     - None
     - None
     - Store c as the code of gain G

A part therefore takes 10 measurements (two at each of the five gains). Each measurement sets two input levels and reads the differential input and output at each, so a part takes 20 DC input settings and 40 differential voltage readings, and 5 codes are stored.

The tester must read each gain error to within 0.01 % at 3 sigma. An error in the reading of step 3 moves the stored code and adds to the trimmed error almost one for one, and the worst trimmed error of the bench below is 0.032 % at 3 sigma, which leaves 0.018 % of the 0.05 % limit. Each of the two differences must then be read to within 50 ppm, as listed below. A scale error that the two readings share (one meter on one range) cancels in the ratio, and otherwise each range's scale error counts against these figures.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Gain
     - Vid+ - Vid-
     - Accuracy of Vid+ - Vid-
     - Vod+ - Vod-
     - Accuracy of Vod+ - Vod-
   * - 1
     - 1.6 V
     - 80 uV
     - 1.6 V
     - 80 uV
   * - 2
     - 0.8 V
     - 40 uV
     - 1.6 V
     - 80 uV
   * - 4
     - 0.4 V
     - 20 uV
     - 1.6 V
     - 80 uV
   * - 8
     - 0.2 V
     - 10 uV
     - 1.6 V
     - 80 uV
   * - 16
     - 0.1 V
     - 5 uV
     - 1.6 V
     - 80 uV

8.2 Trimmed gain error
----------------------

The trim bench (``python3 -m trim.bench``, a command bench of signoff/pga.toml) runs the procedure of section 8.1 on each seeded sample at 27 C, 3.3 V and the corner's process, then reads every gain's error with the stored codes at the corner's own supply and temperature, so the drift of a trim made at room temperature is part of the figure. Each sample stays in one ngspice process, in one dc sweep paused after every point, because a reset draws the mismatch anew. The nominal run also sweeps every code at every gain for the step rows. The bench's rows are listed below. Every figure comes from ``signoff sim signoff/pga.toml trim --corner CORNER --samples 30 -j 2 --out build/sim_trim_CORNER`` on commit 7cf02fe, with the extracted OTA and CMFB, and each row was met. That commit predates the tap selector (failure F49), and the figures of the circuit as it stands are those of the results table.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - Gain error after trim, worst of gains 1 to 16, 3 sigma of 30 samples (trim_error)
     - within 0.05 %
     - 0.0187 %
     - 0.0209 %
     - -0.0319 %
   * - Least and greatest of the 30 samples
     -
     - -0.0091 to +0.0082 %
     - -0.0044 to +0.0180 %
     - -0.0288 to -0.0040 %
   * - Clipped codes, every sample (trim_clipped)
     - none
     - 0
     - 0
     - 0
   * - Least step over its nominal step (trim_step_min, tt)
     - at least 0.5
     - 0.990
     - 0.988
     - 0.991
   * - Largest step over its nominal step (trim_step_max, tt)
     - at most 1.5
     - 1.095
     - 1.097
     - 1.114
   * - ngspice CPU time a sample, mean and greatest
     -
     - 13.1 s, 23.2 s
     - 12.4 s, 20.1 s
     - 12.8 s, 19.8 s
   * - ngspice CPU time of the nominal run with its sweep
     -
     - 65 s
     - 85 s
     - 53 s

The step rows run at tt in a sign-off. The slow and fast columns come from the nominal runs of the same commands, in which ``--corner`` sets the corner of every row. The 3-sigma figure is taken about the mean. At fast the trimmed errors all fall below zero, because the gain at 85 C and 3.6 V is lower than at 27 C, by 0.015 % on average at gain 16. The same runs print every gain's figures, whose spread (the mean's magnitude plus three sigma) is listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Gain
     - Untrimmed at 27 C
     - Trimmed, tt
     - Trimmed, slow
     - Trimmed, fast
   * - 1
     - 0.141 %
     - 0.0080 %
     - 0.0083 %
     - 0.0104 %
   * - 2
     - 0.146 %
     - 0.0119 %
     - 0.0124 %
     - 0.0144 %
   * - 4
     - 0.170 %
     - 0.0132 %
     - 0.0145 %
     - 0.0173 %
   * - 8
     - 0.268 %
     - 0.0147 %
     - 0.0171 %
     - 0.0235 %
   * - 16
     - 0.348 %
     - 0.0141 %
     - 0.0201 %
     - 0.0324 %

The step rows catch a ladder whose steps are not monotonic. On a copy of commit 27962bf with the planted fault tests/faults/trim_legs_swapped.patch applied (legs 3 and 4 of one ladder on each other's rungs) and ``make netlists`` run, the nominal run at tt gave a least step ratio of -7.45 and a largest of 5.37, so both step rows missed, while its trimmed error at codes 0 and 1 stayed at 0.0070 %.

The untrimmed column is the procedure's first reading on the tt samples. The stored codes lay between -13 and +18 at every corner, so the range keeps 13 codes in hand at gain 16. The behavioural model takes the trim pins and the same equation, and its step at gain 16 is 0.01650 % against the nominal 0.01651 % (model bench at tt, ``signoff sim signoff/pga.toml model --corner tt -j 2`` on the tree of commit 29e7178, where model_thd_g8 gave 0.71 dB and model_gbw 18.30 MHz).

9 Open items
============

The items below are not met or not built, and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Noise at gain 16 (stretch)
     - 33.2 nV/rtHz at fast against 25 nV/rtHz (noise bench). One sizing attempt of the sinks gave 31.6 nV/rtHz and cut the common-mode margin to 54.5 deg. The input pair needs new compensation. The stretch row gates nothing.
