==============================
Design failures and their fixes
==============================

Each failure met while the PGA was designed is listed below with its cause and the fix that was made. Failures of a testbench are listed too, because each one hid or faked a figure until it was mended. Each figure in a row comes from the bench that the row names, run with `signoff sim signoff/pga.toml BENCH --corner CORNER` on the netlist of that time, or from the scratch testbench of the block for F2 to F7.

.. list-table::
   :header-rows: 1
   :widths: 5 30 33 32

   * - No.
     - Failure
     - Cause
     - Fix
   * - F1
     - The bias start-up case passed with the start-up device removed.
     - With ``uic`` the devices' inner nodes start at 0 V, and their step to VDD at t = 0 kicks the beta multiplier as a supply ramp would. ``.ic`` can't reach those nodes.
     - The zero-current state is held by the bench and released after the operating point (F9).
   * - F2
     - The level shifter settled high with vdd_core absent (0.3 V after a 1 us VDD ramp at ff, 2.7 V from the operating point at ss and 85 C).
     - With both inputs off, the low side was held only by leakage of the wide input NMOS. A stronger pull-down worked but drew 2.5 uA.
     - A weak PMOS pull-up (0.15/60 um) on the other side leaves one stable state with both inputs off, and 37 fF MIM capacitors bias the latch during fast ramps.
   * - F3
     - The first-stage sinks M11 had 0.64 of the input pair's gm, above the 0.5 allowed by the offset budget.
     - The sinks were not degenerated.
     - 5 kOhm of source degeneration from two 10 kOhm rppd units brought the ratio to 0.35.
   * - F4
     - With the output NMOS at L = 0.5 um, the fold node sat at 0.40 V and M11 left saturation.
     - The output NMOS gate sat at only 0.77 V.
     - L = 0.8 um at about 4 uA a square raised the gate to 0.86 V and the fold node to 0.55 V.
   * - F5
     - Each output idled at 169 uA instead of 140 uA.
     - The class-AB replica diodes sit at Vds = Vgs while the outputs sit at VDD/2, so channel-length modulation differs.
     - The output devices were cut from 14 to 12 fingers, giving 137 uA.
   * - F6
     - Gain-bandwidth was 17 MHz with 1.1 pF Miller capacitors.
     - The capacitors were oversized for the output-stage gm.
     - 0.95 pF gave 19 MHz.
   * - F7
     - The open-loop HD3 testbench of the OTA showed -40 dBc of HD2.
     - A sine starting at phase 0 leaves a decaying DC step through the 500 Hz open-loop pole.
     - The record starts after 20 settling periods.
   * - F8
     - The loop bench stalled for more than 10 minutes at ff and -40 C.
     - The AC operating point failed every stepping method, and ngspice's transient fallback stalled.
     - 1 TOhm shunts on every node (``rshunt``) in the solver options of every bench.
   * - F9
     - The start-up case from the zero-current state started the core at once, and at 3.6 V its operating point failed.
     - Without ``uic`` the held operating point did not converge, and ngspice's transient fallback ignores ``.ic``.
     - Kit transistors in the bench clamp the core nodes off and release them at 100 ns, with the shunts of F8.
   * - F10
     - The first common-mode recovery case recovered in 1 ns, which proved nothing.
     - Its preset put the output NMOS gates at VDD, so the output stage discharged the outputs at once and the state was never latched.
     - The preset now holds the outputs at VDD through the output PMOS, with every output-stage gate and fold node low, the tail at VDD and cmc at VDD.
   * - F11
     - In the whole PGA the differential phase margin at gain 1 was 59.7 deg at tt and 55.9 deg at ff and -40 C, against 73.6 deg in the OTA's own testbench.
     - The string's distributed capacitance (0.45 to 0.51 pF at each virtual ground) and the switch resistance add a pole in the feedback path that the OTA testbench did not have.
     - The nulling resistors grew from 1 kOhm to 7.2 kOhm, which puts the left-half-plane zero near 25 MHz. Margin is now 67.4 deg worst at fast, with the same Miller capacitance and loop gain.
   * - F12
     - The 3-sigma offset at gain 1 was 8.25 mV over 30 samples at tt, against a 7 mV budget.
     - The input pair, the folding sources M5, the sinks M11 and the sinks' degeneration resistors contributed about equally.
     - The pair grew to 102 um2 a side at the same W/L, M5 to four times its gate area, and the degeneration resistors to 2 um by 76.8 um. The offset fell to 5.76 mV.
   * - F13
     - With M5 at 20/4 um the output common-mode error rose to 20.5 mV and the start-up bench took 49 us.
     - The longer channel cut the mirror current by 7 %, which the CMFB had to absorb.
     - W = 21.5 um restores the unit current.
   * - F14
     - Larger M11 and CMFB diodes dropped the common-mode margin to 37.9 deg at ff and -40 C.
     - Their gate capacitance on cmc added a pole to the common-mode loop.
     - Reverted to the earlier sizes.
   * - F15
     - The operating point of the PGA failed between about -30 and 0 C on 7 of 60 worst-case samples, and with no mismatch at -2.4 C.
     - The matrix went singular inside rppd units of pga_rnet during stepping.
     - The 1 TOhm shunts of F8, which moved the gain error by 0.0002 %.
   * - F16
     - Switching the gain pins inside one transient of the worst-case run stopped with 'timestep too small' in the gain logic.
     - The standard cells' fast edges at -40 C.
     - Each gain code of a worst-case run gets an analysis of its own.
   * - F17
     - The worst-case run at fast failed, because the THD surface still missed its re-simulated worst point by 2.9 dB after two refits (fit -89.5, simulated -92.4 dBc).
     - THD at ff rises nearly exponentially with temperature (the in-phase HD3 doubles about every 18 C toward 85 C), which a quadratic in dB can't follow, so the fit put its worst point at the cold end. Repeated runs with other steps and reltol moved THD by 0.006 dB, so numerical noise was ruled out.
     - Every surface gets third and fourth powers of temperature (47 terms, 62 samples). Leave-one-out rms at fast fell from 1.18 to 0.24 dB and the fit error to -0.41 dB, with the refit rule unchanged.
   * - F18
     - Tap 0 could open before a rising tap closed, so for a few nanoseconds no tap was closed (found by reading, worked through the logic thresholds).
     - The gate that closes tap 0 decoded the raw tap inputs, whose threshold lay below that of the tap inverters, so the order of the two edges was a race.
     - A second NOR of the buffered controls close1 to close4 keeps tap 0 closed until a rising tap has closed.
   * - F19
     - With vdd_core falling in 1 ms under a running amplifier, no tap was closed for part of the ramp (tap_handover bench, tt, fewest closed taps 0).
     - The level-shifter output falls slowly through the region where the tap inverter had already opened its switch (threshold near 1.4 V) and the NOR of the raw taps had not yet closed tap 0 (near 1.26 V).
     - The NOR of the raw taps was skewed up to about 1.7 V (wide series PMOS) and the tap inverters down to about 1.2 V, so tap 0 closes before a slowly falling tap opens.
   * - F20
     - The power-order bench stopped with 'timestep too small' during the tap handover, first at tt with the 1 ms ramp and, after a first change of tolerances, at ss with the 1 us ramp.
     - The gain logic and the new tap-0 gates switch with fast edges while a supply ramps slowly, and the default absolute tolerances left the solver no step that converged.
     - abstol 1e-11 and vntol 2 uV in this bench alone, which ran all twelve cases at the three corners. The bench only counts closed switches.
   * - F21
     - At the crossing of ff, res wcs, 3.6 V and -40 C, the function bench (gain code 0 to 1) and the power-order bench (VDD first, 1 us ramp) stopped with 'timestep too small' at node inp (``make crossings``). The same cases failed with the tap-0 gates as they were before failures F18 and F19 (two of nine runs), so the gate change was not the cause.
     - A numerical runaway, not a fault of the circuit. ngspice's debug output showed Newton leaving the physical range during a step that crossed the gates' switching, first on stack nodes of the gain logic, then on the tap-0 NOR's stack nodes or_s1 and or_s2 (+1315 V). A rejected step restarted from the diverged point, so the step shrank to its least. No device gave a NaN at a physical bias. With the default truncation-error factor (trtol 7) the step controller let single steps of 20 ns (function bench) and 1 us (power-order bench) cross an edge.
     - Three attempts failed first. A step bound (5 ns and 20 ns) ran the crossing cases but stopped the power-order bench at slow with the 1 ms ramp. Changing reltol moved which cases failed (five of nine and three of nine). 1 pF of pin capacitance ran the function case but not the power-order one and was not kept. trtol 1 in both benches, at every corner, lets the truncation error follow the edges. Both benches then ran every case at the four crossing corners and the three sign-off corners (``signoff sim`` of each bench on sweeps/crossings.toml and signoff/pga.toml), in 61 s and 26 s of wall time.
   * - F22
     - The THD record of the worst-case runs was just short of one period, so the spectrum was refused.
     - ngspice's first written point lies one step after the start of the record.
     - Both the worst-case runs and the thd bench start their record 1 us early, and the spectrum uses the last whole periods.
   * - F23
     - The NMOS cascodes M9 of the folded cascode were out of saturation at ff, 3.6 V and 85 C, by 44.6 mV at rest and 83.6 mV at +/-1 V differential output (saturation bench on the netlist before the fix), and the DC gain fell to 79 dB.
     - The fold-node window at fast was 68 mV wide (output-NMOS gate 0.838 V, M9 Vdsat 0.205 V, sink drop 0.249 V, M11 Vdsat 0.315 V), and the long diode MNC put vcn 1.56 V high.
     - Replica stacks for both cascode biases, M9 twice as wide and the output NMOS half as wide. The least margin is now 59.9 mV. The replica took four sizings: MNR at 7 um left M11 118 mV out of saturation at fast, at 2 um it tracked M11 poorly, and at 4 um with 20 kOhm it tracked within 1 mV but left no margin, so a third 10 kOhm unit was added.
   * - F24
     - The worst-case search's THD worst point at slow re-simulated better than nominal (-84.10 against -83.98 dBc), and eight seeded samples spread THD by 1.1 dB where its screen found at most 0.006 dB a sigma.
     - The candidates were differences of matched pairs. HD3 moves with what both halves share, the bias core (0.59 dB a sigma for M1 of the core at slow) and the class-AB replicas (0.36 dB for MDN1).
     - Single devices and common parts are candidates, the free places among the six kept variables go to the figure with the most variance left out, and a check compares the surface's THD sigma with 16 seeded samples. The THD worst point at slow is now 2.4 dB worse than nominal (-81.08 against -83.49 dBc in the worstcase bench of `.ci/run` on commit c999083).
   * - F25
     - A screen run with 91 resistor moves failed with 'not in the circuit' for a device that was there.
     - ngspice's notes on stderr cut into a printed value in the shared log ('back_62 = 5.9019Note: Starting dynamic gmin stepping').
     - The runner keeps stdout and stderr in separate files and reads them one after the other.
   * - F26
     - The first LVS of pga_cmfb found no rppd in the layout against 7 in the schematic.
     - The MASKHINTS_EXTBLOCK property of the top cell, holding 15 boxes, came out of Magic as one box in the GDS. Small test cells kept every box, and the exact cause is not known.
     - The hint is set on each rppd device cell, as its poly box grown by 0.18 um. The planted fault ``cmfb_no_extblock`` guards it.
   * - F27
     - The first DRC of pga_cmfb found M2.b and M3.b notches on the cmc bus.
     - The drain vias of MDC1 and ME1 landed 0.15 um apart.
     - One joined landing pad.
   * - F28
     - Six kit devices placed with the generator's default vias gave 34 M2.b errors.
     - The generator's source and drain via strips come 0.105 um from its gate-via bars.
     - The OTA's devices are drawn without source and drain vias, and the script straps the columns on Metal2.
   * - F29
     - The first full drawing of pga_ota gave 3 NW.b and 11 M2.b errors, then one M3.d error.
     - Gaps of 0.2 to 0.58 um between the wells of the second PMOS row, notches at the diode links, via pads 0.175 um from gate bars, strap ends 0.17 um apart, and a gate via not joined to its vertical.
     - One well under the row, full gate bars at the diodes, 0.3 um via pads, a shorter strap and a longer vertical.
   * - F30
     - With the OTA extracted, vabn sat at 1.757 V against 1.805 V on the schematic (tt, -40 C), and the output-stage gates were 20 mV off.
     - The replicas MDN1 and MDP1 of one output finger were drawn as two narrower fingers, so their edges differed from the output fingers that they copy.
     - Single fingers like the output fingers. Every OTA node now agrees with the schematic within 0.1 mV, except vabn at 3.7 mV.
   * - F31
     - LVS of pga_ota shorted vcp and vabp to vdd after the cascode-bias redraw.
     - The MPC gate drop on Metal3 overlapped the vdd drop of MT.
     - The drop was moved.
   * - F32
     - LVS of pga_ota gave MPC a width of 20 um against 10 um.
     - Magic's w is per finger, while the schematic's is per device.
     - Drawn as two fingers of 5 um.
   * - F33
     - The one recorded attempt at the noise stretch row, twice the gate area of M11 and of the CMFB diodes at the same W/L, gave 31.6 nV/rtHz at fast (from 33.2) and cut the common-mode margin at fast from 67.0 to 54.5 deg.
     - The sinks carry about 21 % of the noise power and the input pair 54 %, and the larger diodes load cmc.
     - Not kept. The noise row stays missed (it gates nothing).
   * - F34
     - The model bench's noise run stopped with "no data saved for Noise analysis".
     - The save list of the operating point, DC sweep and loop-gain runs in the same deck left out every noise vector.
     - ``save all`` before the noise runs.
   * - F35
     - ``setplot noise1`` named no plot in the model bench, and its second noise run read the integrated noise of the first.
     - Noise plots are numbered across the deck, so after other analyses the first spectrum is not noise1.
     - ``setplot previous`` right after each noise run, which selects the spectrum in front of the integrated plot.
   * - F36
     - The fit of the OTA input noise as white plus 1/f over 10 Hz to 20 kHz gave a negative white power at tt.
     - The flicker corner lies near 22 kHz, above the band, and the flicker power falls as 1/f^1.12.
     - Fit from 10 Hz to 1 MHz with the noise gain's roll-off taken out by the measured loop gain (1 + 1/T), and the exponent chosen on a grid from 0.70 to 1.50. The model's noise at gain 16 and 10 kHz then lands within 0.05 dB of the transistors.
   * - F37
     - A cubic taken from the OTA's closed-loop DC transfer at gain 8 (0.037 /V^2 referred to the output, from a scratch DC sweep at tt) gave a model THD of -78.6 dBc against -89.8 dBc on the transistors.
     - At DC the output stage's gain change with swing is seen whole, while at 10 kHz the Miller loop around the output stage suppresses it, which a model with its nonlinearity after both poles can't show.
     - The cubic is fitted to HD3 of a transistor run at 1 Vpp, gain 8 and 10 kHz, and the model is compared at 2 Vpp, which gives 0.69 dB at tt.
   * - F38
     - The first slack report of the routed decoder held a path header for every output and no path.
     - OpenROAD's report_checks writes to the terminal and returns an empty string, so the report file got nothing from it.
     - flow/report.tcl catches each report with sta::redirect_string_begin and sta::redirect_string_end, and flow/run.sh fails on any output check without exactly one slack line.
   * - F39
     - The slack report stopped with a segmentation fault (exit 139) in its electrical check.
     - sta::max_fanout_violation_count crashes OpenROAD on this design.
     - The slew, capacitance and fanout violators are counted from report_check_types -violators.
   * - F40
     - With the planted fault high_codes_gain16, ``make netlists`` stopped in tools/vlog2spice.py, so the fault could not be built.
     - The fault drives sel4 from gain2 alone, and Yosys writes that connection as an assign, for which the converter has no cell.
     - synth/pga_ctrl.ys maps direct connections to sg13g2_buf_1 (insbuf) and constants to tie cells (hilomap). The netlist of the decoder is unchanged.
   * - F51
     - In a probe of the trim bench (one ngspice process, tt, seed 7), ``alterparam`` and ``reset`` between two operating points at the same input gave outputs 2.2 mV apart, where a sample without mismatch repeated to 1e-10 V.
     - ``reset`` parses the deck again, and the kit's statistical sections draw the mismatch anew, so the part under trim changed between its measurements.
     - The trim bench never resets. Its sources are altered between the points of one dc sweep, which keeps the sample's draw for the whole run.
   * - F52
     - Each operating point of the whole PGA took 560 to 1000 Newton iterations of gmin stepping (about 3 s), and with a seeded header some failed gmin and source stepping, so one analysis a measurement would have cost about a minute a sample.
     - Every new analysis starts from the initial junction guesses, not from the solution before it.
     - One dc sweep of a counting source, paused after every point (``stop when`` and ``resume`` in pipe mode), so each point starts from the one before. Input level changes then take 4 or 5 iterations.
   * - F53
     - In that sweep every trim code change fell back to gmin stepping (550 to 990 iterations), even a change of the lowest bit alone.
     - The code changed at the same point as the input, from -0.8 V to +0.8 V at the output, while the level shifters of the trim legs flipped.
     - Each change of code or gain is made at zero input, and the two input levels follow. A code change then takes about 50 iterations.
   * - F54
     - Gain changes at zero input still fell back to gmin stepping (600 to 1400 iterations) in about half the cases, and the expensive pairs of gains differed between samples. A sample run took 15 to 18 CPU-s against an aim of about 8.
     - Not found. Ramped gain pins (failing at the logic threshold), shunts from every node to ground during the change (failing on the way back) and an order of gains from one sample did not help.
     - Not fixed. The run starts at gain 16, where its first operating point took about 400 iterations against 1000 at gain 1, measures the corner in a second temperature pass of the same sweep rather than a new analysis, and uses KLU. A sample run now takes 12 to 15 CPU-s on average and 23 at most (the 30-sample runs at tt, slow and fast, and a second one at tt).
   * - F55
     - A trim code changed with ``alter`` inside a running transient stopped with 'Timestep too small', and a 3 us level at gain 1 was still 0.53 mV from its DC value.
     - The code step is abrupt at a time step of tens of ns, and the output settles to 1 ppm only after several microseconds.
     - The transient was not used. The bench solves DC points (F52).
   * - F56
     - ``option temp`` sent between the points of a running sweep changed nothing: a resistor with tc1 = 0.01 still read its 27 C value.
     - ngspice applies the temperature when an analysis starts.
     - The corner's points are the second pass of a dc sweep with temperature as its outer variable. A thermometer in the deck (1 mA into 1 kOhm with tc1 = 0.01) is read at every point, and a point more than 0.01 C from its temperature fails the run.
   * - F57
     - The first reading of each sweep stopped with 'indexing a scalar', and ngspice printed 'Too many iterations without convergence' after points that had converged by gmin stepping.
     - A vector of one point is a scalar in ngspice, and the message is left over from the direct iteration that failed before gmin stepping.
     - The first point of each sweep is a start point that is not read. A point counts as solved only when the sweep's length and its counting source read back as expected, whatever ngspice printed.
