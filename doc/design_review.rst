=======================
Design review of the PGA
=======================

1 Review of the plan
====================

The plan was read by reviewers who had no part in it, each of whom worked concrete failing cases through it. Every finding was fixed in the plan before design work started, and no limit was eased. A second reading of the plan and the specification later gave five more cases (S1 to S5). The table below gives each finding with its failing case, its severity, the fix or the reason for none, and the bench or run that covers it. The last column says whether that bench or run has been made, because several parts are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 22 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - HD3 lies at 30 kHz, where the loop gain is 9.5 dB below its 10 kHz value, so THD at gain 8 was budgeted 5.5 dB too well.
     - high
     - THD budgeted with the loop gain at 30 kHz, class-AB output stage.
     - loop bench prints ``t_g8_10k_db`` and ``t_g8_30k_db``; thd bench prints ``hd2_dbc`` and ``hd3_dbc`` at every corner.
     - run in sign-off
   * - R2
     - A class-A output stage biased from the beta multiplier keeps 0.6 of its current at slow and cold, and THD reaches -62 to -68 dBc.
     - high
     - Class-AB output stage whose peak drive does not depend on its quiescent current.
     - thd bench at slow; the crossing of ff, res wcs and -40 C outside CI, with the least drain current of each output device logged.
     - thd at slow run in sign-off; crossing run by ``make crossings``, with the least current of each output device printed by the output_current bench (see D2 and D3)
   * - R3
     - With vdd_core absent every level shifter input is low, so either no tap or every tap closes.
     - high
     - The tap-0 switch closes whenever no other tap is selected (a VDD-domain gate in pga_rnet), and each level shifter resolves low with vdd_core absent.
     - power_order bench: VDD first with vdd_core held at 0 for 100 us, then ramped in 1 us and 1 ms, and the reverse, with closed taps counted throughout.
     - run in sign-off
   * - R4
     - An undriven gain code makes the selects unknown, so a reset test from unknown inputs can't pass.
     - high
     - The reset test drives the pins from unknown to each code and fails on any unknown output once they are driven.
     - logic bench in Icarus (benches/pga_ctrl_reset_tb.sv on the RTL and the gates), and the fault ``high_codes_gain16``.
     - run in sign-off, fault caught
   * - R5
     - The worst-case search needed about 85 CPU minutes a corner.
     - high
     - At most 50 candidates, one THD run at most 10 s, at most 120 runs a corner, no planted fault on its row.
     - worstcase bench at every corner, with ``runs``, ``cpu_s`` and ``run_cpu_max_s`` printed.
     - run in sign-off, at most 120 runs a corner (the nominal screen run and 35 candidates at most, 62 sample points, three worst points, two refits, the THD worst point again at the thd bench's step, 16 seeded samples), held by a test of variation/. The worstcase bench prints ``runs``, ``cpu_s`` and ``run_cpu_max_s``.
   * - R6
     - Offset at gain 1 is twice the OTA offset, and a 30-sample 3-sigma estimate scatters by 13 %.
     - medium
     - OTA offset 3.5 mV at 3 sigma, input pair of at least 50 um2 a side, load gm ratio at most 0.5.
     - offset row; 300-sample run outside CI.
     - run: 5.07 mV at 3 sigma of 300 samples at gain 1 (``make offset300``, record doc/records/offset_300.txt)
   * - R7
     - At 0.5 pF on each virtual ground the feedback pole costs 12 degrees of phase margin at gain 1.
     - medium
     - Virtual-ground capacitance at most 0.35 pF with wiring, and a 60 degree worst-case target.
     - loop bench at every corner, and with 0.1 pF added at each virtual ground (``pm_vg_extra_deg``).
     - run in sign-off on the extracted OTA and CMFB
   * - R8
     - Every supply ramp starts the beta multiplier by displacement current, so a start-up bench passes with the start-up device removed.
     - medium
     - A start-up case at a fixed supply from the zero-current state, and a planted fault that removes the start-up device.
     - startup_static bench at 3.0 and 3.6 V, and the fault ``no_startup_device``.
     - run in sign-off, fault caught
   * - R9
     - A clock-less decoder gives the flow no timed path, so the slack rows pass on infinite slack.
     - medium
     - A 20 ns virtual clock with input and output delays, and a flow script that fails with no timed endpoint.
     - flow bench: flow/run.sh fails when an output has no timed path (every select is timed at slow and fast).
     - run in sign-off
   * - R10
     - At gain 16 a 50 Ohm source lowers the gain by 2.3 %.
     - medium
     - Gain referred to the input pins, and a source limit of 5 Ohm for 0.25 % in the datasheet.
     - dc bench prints ``gain_error_pct`` at the pins and ``gain_error_source_pct`` from the source.
     - run in sign-off
   * - R11
     - The noise budget at gain 16 left out the switches, the noise gain and the source.
     - medium
     - OTA noise at most 17 nV/rtHz, switches at most 250 Ohm.
     - noise bench at every corner, with each device's share printed.
     - run in sign-off
   * - R12
     - An NMOS-only tap switch has 0.07 to 0.12 V of overdrive at slow, 3.0 V, gain 16 and the top of the input range.
     - medium
     - Transmission-gate tap switches.
     - noise and loop benches at slow.
     - run in sign-off
   * - R13
     - A 1 um wide unit gives 1.9 % ratio error at gain 16 and 3 sigma.
     - medium
     - Units at least 3.5 um wide (4 um drawn).
     - gain_error_g16 row.
     - run in sign-off
   * - S1
     - With both outputs at VDD at slow, 3.0 V, gain 1 and inputs at 1.75 V, the PMOS pair is cut off and a telescopic first stage has no path to pull the outputs down.
     - high
     - The first stage is a folded cascode whose folding sources carry their own current, so the CMFB can pull the gates up with the pair off.
     - cm_recover bench, from outputs latched at VDD at every corner.
     - fixed, run in sign-off
   * - S2
     - Once the OTA is extracted, an alter on a schematic device name reaches no finger or one finger only, so the worst point has a matched OTA.
     - high
     - Every alter is read back, and the run fails on a variable that is unmapped or unchanged. Each schematic device is mapped to all its extracted fingers by its model and nets (a resistor by the units between its outer nets), and the fingers must add up to the schematic's area.
     - worstcase bench on the extracted core, and the tests of variation/ (fingers, swapped source and drain, series units, dummies, a missing finger).
     - fixed, run in sign-off
   * - S3
     - One shared list of six variables, ranked in unlike units, can leave out all the mismatch that sets THD or gain error.
     - high
     - One difference variable per matched pair, places reserved for each figure by its effect against its limit, share of variance left out printed. The free places now go to the figure with the most variance left out (see D6).
     - worstcase bench.
     - fixed, run in sign-off
   * - S4
     - The worst-point row can pass although the sample already holds a failing point, and a fit error above 1 dB after the last refit does not fail the run.
     - medium
     - The reported THD is the worst of the re-simulated point and every simulated sample inside the box and ball, and a fit error above 1 dB after the last refit fails the run.
     - worstcase bench, and the tests of variation/.
     - fixed, run in sign-off
   * - S5
     - A Miller capacitor switched with gain raises the common-mode loop bandwidth by up to 8.5, while both stability rows are checked at gain 1 only.
     - medium
     - The Miller capacitor is not switched (THD at slow keeps more than 14 dB of margin), and both margins are rows at every gain code.
     - loop bench rows ``phase_margin_all_gains`` and ``cm_phase_margin_all_gains``.
     - run in sign-off

2 Review of the changes made during design
==========================================

The changes that the design made to the plan were read by a reviewer who had no part in them, by reading the netlists and benches and by arithmetic from the recorded operating points, with no simulation. The changes were the VDD-domain tap-0 gate and the level shifter's power-up state, the folded-cascode first stage, the class-AB output stage, the 7.2 kOhm nulling resistors that make up for 0.45 to 0.51 pF at each virtual ground (against the plan's 0.35 pF), the faster CMFB loop, the sg13_lv input inverter of the level shifter, the 1 TOhm shunts of every simulation, the clamped start-up bench and the bias range. Seven of the nine held up. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 25 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - The gate that closed tap 0 and the tap inverters switched at 1.26 V and 1.39 V of the tap input, so tap 0 could open before a rising tap closed, and a fast loss of vdd_core left no tap closed for about 3 ns.
     - low
     - A second NOR of the buffered controls keeps tap 0 closed until a rising tap has closed, and the thresholds are skewed so that tap 0 closes before a falling tap opens (failures F18 and F19).
     - tap_handover bench: codes 3, 4, 3, 0, 1, 3 and a vdd_core ramp-down in 1 us at a 0.5 ns step, and in 1 ms, fewest closed taps counted.
     - fixed, run in sign-off
   * - C2
     - The least bias current was quoted as 7.1 uA at slow, but at ff, res wcs and -40 C the core gives 6.6 uA, because the current goes as 1/(mu R^2).
     - low
     - The least current is quoted at that crossing.
     - ``make crossings``, corner fast_wcs_cold, where every row passed.
     - fixed in the documents
   * - C3
     - The worst differential margin was quoted at ff, while the crossing of ff, 3.0 V and 85 C gives 67.2 deg, and 65.0 deg with 0.1 pF added.
     - low
     - The crossing figures are quoted.
     - ``make crossings``, corner fast_hot_low.
     - fixed in the documents

The reviewer also noted two unbenched cases that held up by arithmetic: the level shifter at VDD 3.6 V with vdd_core 1.08 V at ss and -40 C (input pull-down about 2.4 times the latch PMOS it must beat), and the output common mode under mismatch (about 26 mV at 3 sigma estimated, against the 50 mV row). The level-shifter case is not simulated. The output common mode under mismatch is now the row ``output_cm_mismatch`` (case D4).

3 Review of the first circuit
=============================

The whole amplifier on transistors was read as netlists and simulated at its operating points, at the three corners and at ff at 3.0 V, with the outputs at rest and at their peaks. Case D6 came from comparing the worst-case search's own printout with the kit's statistical mismatch. The cases and what was done are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 23 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - The NMOS cascodes M9 left saturation at ff, 3.6 V and 85 C (Vds - Vdsat -44.6 mV at rest, -83.6 mV at +/-1 V), and the DC gain fell to 79 dB, because vcn came from a long diode that did not follow the fold-node window.
     - high
     - Replica stacks for both cascode biases (MNC over the triode MNR and three rppd units, MPC over the triode MPR), M9 twice as wide, the output NMOS and its replica MDN1 half as wide (failure F23).
     - Rows ``ota_saturation_rest`` and ``ota_saturation_peak`` (at least 50 mV, saturation bench on the schematic OTA, VDD 3.0 and 3.6 V at every corner), and ``loop_gain_g16_lf`` (at least 50.4 dB, the 75 dB DC-gain budget through the gain-16 feedback factor, loop bench on the extracted core). The saturation rows are D1's guard, because the OTA before the fix still gives 53.9 dB of loop gain.
     - fixed, run in sign-off
   * - D2
     - At ff, res wcs, 3.6 V and -40 C the function bench's gain change and the power-order bench (VDD first, 1 us ramp) stopped with 'timestep too small' at node inp.
     - medium
     - A numerical runaway of Newton during steps that crossed the gates' switching (failure F21). Both benches take trtol 1, so the step follows the edges at every corner.
     - ``make crossings``, record doc/records/crossings.txt, and the function and power_order benches in sign-off.
     - fixed, run in sign-off and by ``make crossings``
   * - D3
     - The least drain current of each output device over a THD period was not logged.
     - low
     - The output_current bench prints it for MONP, MOPP, MONN and MOPN over one period at gain 8, on the schematic OTA.
     - ``make crossings``, stretch rows ``output_current_*``, record doc/records/crossings.txt.
     - run
   * - D4
     - The output common mode under mismatch was only estimated (26 mV at 3 sigma).
     - low
     - The dc bench prints the output common-mode error, and the row ``output_cm_mismatch`` holds it within 50 mV at 3 sigma of the 30 samples of the offset row.
     - dc bench with 30 samples at every corner.
     - run in sign-off
   * - D5
     - The noise stretch row misses at fast (33 nV/rtHz against 25), 65 % flicker at 10 kHz.
     - stretch
     - One attempt was made by sizing only: twice the gate area of M11 and of the CMFB diodes MDC1 and MDC2 at the same W/L gave 31.6 nV/rtHz and a common-mode margin of 54.5 deg at fast (from 67.0 deg), so it was not kept. The sinks carry about 21 % of the noise power and the input pair 54 %, so sizing the sinks alone can't reach 25 nV/rtHz, and the input pair needs new compensation. The row stays missed and gates nothing.
     - noise bench at every corner.
     - missed, listed
   * - D6
     - The worst-case search missed the mismatch that sets THD. Its candidates were pair differences, which move offset and HD2, while HD3 moves with the bias core, the class-AB replicas and the common part of the output stages. At slow its THD worst point re-simulated better than nominal, and the worst-case deck drove 1.977 Vpp.
     - high
     - Single devices and the common parts of pairs are candidates, a screen record of every device bounds the ones that the search leaves out, each figure's unexplained variance gets the free places among the six kept variables, the THD surface's predicted sigma at the corner must reach 0.6 of the sigma of 16 seeded samples of the kit's statistical sections, a worst point better than nominal fails the run, and the drive makes up the 50 Ohm drop (failure F24).
     - worstcase bench at every corner (``spread_ratio_thd``, ``thd_nominal_dbc``, ``thd_worst_point_dbc``, ``fund_vpp``), ``make screen`` with its record doc/records/screen.txt, and the tests of variation/.
     - fixed, run in sign-off

4 Review of the repairs
=======================

The repairs of D1 and D6 were read by a reviewer who had no part in them, at commit af5e68b. The reviewer simulated operating points at sixteen process, supply and temperature cases, the saturation margins under 40 and 30 seeded mismatch samples, the replica stacks released from both rails, and the kit's statistical THD, gain and offset at slow (32 seeds), and ran the worstcase bench once at tt. The cascode-bias repair held in every case: the least margin was 59.9 mV (M9 at fast and the peaks), 33.9 mV at 3 sigma of the mismatch samples at fast, and both stacks returned from either rail in under 40 ns. The findings on the search are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 7 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - With 8 seeded samples and a bound of 0.5 on the sigma ratio, a THD surface that explains 25 % of the variance passed 57 % of the time, and the fixed seeds 101 to 108 gave 0.667 dB at slow where 32 seeds give 0.905 dB.
     - medium
     - 16 seeds and a bound of 0.6. A surface that explains 10 % of the variance then passes with a chance of 0.3 %, 25 % with 21 %, and one that explains 62 % (the slow screen) fails with 4 %. The search keeps at most 35 candidates, so that the run stays within 120 runs.
     - worstcase bench; tests of the spread bound and of the run budget.
   * - E2
     - The figures in the reasons of the entries left out of the search did not match a screen of the current design, and no screen record was committed.
     - low
     - ``make screen`` records every entry at tt, slow and fast and fails when an entry left out moves THD by more than 0.05 dB, gain error by more than 0.002 % or offset by more than 0.1 mV a sigma. The reasons are restated from that record.
     - ``make screen``, record doc/records/screen.txt; test of the bound.
   * - E3
     - MNR, MPR, the RCN string, the common parts of M9 and M11 and several current factors were in no entry and no exclusion.
     - low
     - Entries for every device of the OTA, CMFB and bias, and the screen run fails when a device is in none.
     - ``make screen``; test of the coverage list.
   * - E4
     - Two screen-only entries repeated the moves of searched variables, so the record would count them twice.
     - low
     - Two candidates with the same moves are refused.
     - test of repeated moves.
   * - E5
     - A pair with sides of unequal area gets a difference and a common part that are correlated, and each side's sigma is wrong by 13 to 22 % in the worked case.
     - low
     - A common part of a pair with unequal sides is refused. No pair of the design has unequal sides.
     - test of unequal sides.
   * - E6
     - The candidates leave out the kit's rppd width and length mismatch and the MOS dW and dL terms, about 12 % of the gain-error variance and 7 % of the offset variance at slow.
     - low
     - Not fixed. The seeded samples of the spread check carry every term of the kit, so the spread ratios printed by the bench include them.
     - worstcase bench, ``spread_ratio_gain_error`` and ``spread_ratio_offset`` (printed, not gated).
   * - E7
     - ``loop_gain_g16_lf`` passes the OTA from before the D1 fix (53.9 dB at fast and 85 C).
     - low
     - The saturation rows are named as D1's guard.
     - ``ota_saturation_rest`` and ``ota_saturation_peak``.
   * - E8
     - Documents out of date (the README's description of the search, the run count, the output stage's idle current). The settling bench stepped 1.977 V for the same 50 Ohm drop as D6.
     - low
     - Text corrected, and the settling bench makes up the drop (2.002 V step at slow).
     - settle bench prints ``step_v``.

5 Review of the drawn core and the sign-off benches
===================================================

The drawn OTA and CMFB were read from their scripts, their GDS and their extraction, and the benches, planted faults and documents were read against the specification's bench rules, with single benches run again at one corner each. Every figure that was run again matched. The findings repaired so far are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 23 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - E1
     - The open item on THD mismatch samples blamed signoff, but its command left out ``--at gain=8``, so the deck's gain was undefined. A false open item would block a release.
     - high
     - The item left the open items (failure F61), and a make target records a THD mismatch run.
     - ``make thd-samples``, record doc/records/thd_samples_slow.txt: 30 samples at slow and gain 8, THD -85.75 to -81.58 dBc, sigma 0.96 dB.
     - fixed, run
   * - E2
     - No row bounds the amplitude that the THD rows are measured at, so a wrong gain code or a smaller swing would read better.
     - medium
     - Project row ``thd_amplitude`` on the thd bench's fundamental, 1.98 to 2.02 Vpp at gains 1 and 8 (failure F62).
     - thd bench at tt, slow and fast: 1.9972 to 2.0018 Vpp.
     - fixed, run
   * - E3
     - After a refit, the worst-case bench judged the THD fit next to the point it had just added, so the 1 dB check could not fail where the surface was too optimistic.
     - medium
     - Each THD check is taken against a fit without the added points that together weigh more than half of the prediction at the point, and the bench prints the fit error of every check (failure F63).
     - Tests of variation/: a planted bump missed by +3 dB stays at +2.9 dB after two refits and fails, where the old check read +0.17 dB, and a planted dip passes after one refit, each with the feature on two different inputs.
     - fixed, tested
   * - E4
     - Figures named runs that do not exist or could not have made them (a commit hash, 5411fed, that is not in the history, 70.92 deg and 0.52 us "at tt and 27 C", 5.24 mV against the record's 5.07 mV), and the results were copied by hand into the README and the datasheet.
     - medium
     - tools/results_table.py writes one results table from signoff's values of one named run into the README's results section and into the file that the datasheet includes. It fails on a missing row, an unparsed value or a commit that is not in the history. The cited figures are corrected (failure F67).
     - Tests of tools/results_table.py (a known table, a missing row, a garbled value, a commit not in the history, a stale table); ``make results`` and ``make check-results``.
     - fixed, the table waits for the values of a sign-off run
   * - E11
     - ``.ci/run`` installed its Python packages into whichever python3 came first on PATH, which Debian's python3 refuses.
     - low
     - A virtual environment under build/, first on PATH, with python3-venv installed (failure F66).
     - The packages, build and tests part of ``.ci/run`` on a clone, with Debian's python3 (3.13.5) first on PATH and an empty HOME: 224 tests passed.
     - fixed, run
   * - E13
     - The THD worst point at slow (-81.08 dBc) was better than the nominal plus three seeded sigmas (-80.50 dBc), because the kept variables leave out 31 % of THD's variance.
     - medium
     - The THD ball is widened by the ratio of the seeded sigma to the kept variables' linear sigma, and the bench prints ``thd_three_sigma_dbc`` beside ``thd_worst_point_dbc`` (failure F64).
     - worstcase bench at tt, slow and fast: at slow the worst point is -80.69 dBc against -80.49 dBc, ball 3.52 sigma (tt -84.79 against -87.08 dBc, fast -89.22 against -96.01 dBc). Run beside the previous search on one worker each, it took 116 runs and 2,272 CPU-s of ngspice against 115 runs and 2,308 CPU-s. Tests of the widening.
     - fixed, run
   * - E5
     - The gain pins were driven by ideal sources straight into the decoder's gates, with no source impedance.
     - low
     - benches/pga_fixture.spice drives every gain and trim pin through a kit buffer (sg13g2_buf_1) on vdd_core from the deck's nodes, and the worst-case and model decks do the same.
     - Every bench. The function, dc, thd, loop and trim benches were run at tt with the buffers in place.
     - fixed, run
   * - E6, E7, E8, E12
     - Centroid measure of the matched groups, current density of the output stacks, mirrored virtual-ground pins and one shared core subcircuit, as the review gives them.
     - medium to low
     - Not built yet.
     - Listed in signoff/pending.
     - open
   * - E9, E10
     - Input common-mode range, the skew corners, supply and common-mode rejection and the supply current at every corner, as the review gives them.
     - medium
     - Not built yet. They belong with the redesign of the input stage.
     - Listed in signoff/pending.
     - open

6 Review of the gain trim
=========================

The gain trim (section 8 of the datasheet) was read by a reviewer who had no part in it, from cells/pga_rnet.py, the benches and the sign-off configuration at commit 54db00a, with short simulations at tt on the schematic. The reviewer found the values, the nominal steps, the range at gains 1 and 16, the step's temperature drift from the two rppd geometries (-48 ppm/K of the step), the ladder's mismatch (0.05 LSB of DNL at the MSB at 1 sigma), the power-up state, the level shifters' current (1.8 uA at most), the common-mode path (0.29 uA a side for a 0.25 V input common-mode shift) and the loads at the virtual grounds and outputs consistent. THD and the loop margins at the trim's ends, the slow and fast corners and the mismatch samples were not simulated in the review. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 23 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - The model decks (model/decks.py) and the loop-gain plot deck still wired pga_top, pga_ctrl and pga_rnet with their pins from before the trim, so the model bench stopped on "Too few parameters", model_gbw had no value and the ota_bias_half fault could only crash.
     - high
     - The decks wire the trim pins as the loop bench does, and model/pga.va has the trim pins and the trim's injection.
     - Model bench at tt, slow and fast; the ota_bias_half fault in the sign-off run.
     - fixed
   * - T2
     - R_O ended on the virtual ground, so the trim current flowed through the closed tap switch, and its 110 to 221 Ohm scaled the step by Ron / (Rin || Rfb), 5 % at gain 16. At tt, gain 16 and code -32 the trim's share of the gain moved by 0.41 of a step from 27 C and 3.3 V to 3.0 V, and by 0.62 of a step at 85 C and 3.0 V, against the tenth of a step allowed for a switch that carries the trim current.
     - medium
     - R_O ends on a trim point that a selector switch joins to the selected tap, gated as the tap switch is, so the tap switch carries no trim current (failure F49).
     - Row ``trim_switch_shift``, which now counts the selector: 0.058 of a step at most (slow, 85 C, code 31), 0.025 at least, over tt, slow and fast at -40 and 85 C.
     - fixed, run
   * - T3
     - The step, monotonicity and trimmed-error requirements had no row on the reviewed branch, and the planted ladder fault had no entry.
     - medium
     - The trim bench's rows ``trim_error``, ``trim_clipped``, ``trim_step_min`` and ``trim_step_max``, and the fault ``trim_legs_swapped`` against ``trim_step_min``.
     - Trim bench at tt: steps 0.957 to 1.031 of nominal. With the fault applied the least step is -7.0 of nominal.
     - fixed, run
   * - T4
     - The datasheet said that the tap switches carry no DC current, and the pin table had no trim pins.
     - low
     - Pin table and description corrected. After T2 the tap switches carry no trim current, and the selector carries it, with its common-mode part (0.29 uA a side for a 0.25 V input common-mode shift).
     - Reading of the datasheet.
     - fixed
