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
   * - F41
     - With the attenuator across the outputs feeding the two ladders, the trim steps at gain 1 ran from 0.15 to 2.3 times the nominal step (trim_steps sweep, tt).
     - The ladders load the attenuator nodes by an amount that changes with the code, and those nodes have 3.5 kOhm of differential source resistance against the ladders' 100 to 200 kOhm. A linear model of the network gave the same spread.
     - The ladders take their legs from outp and outn, which the OTA holds at a low impedance, and the attenuator follows the ladder outputs. The steps at gain 1 then ran from 0.96 to 1.02 of nominal.
   * - F42
     - With a 50 kOhm ladder unit on the outputs, the steps at gain 16 ran from 0.91 to 1.15 of nominal in a pattern that followed the number of legs switched, and the largest was 0.0216 % of gain against 0.02 % (trim_steps sweep, tt).
     - The ladders' load on the outputs changes with the code, and through the loop's finite gain at gain 16 that moves the gain by up to 0.15 of a step. The operating points of the codes agreed within 1 pV, while the OTA input's share of the output changed by 10 % from code to code in a 1 Hz run.
     - A 200 kOhm unit (0.5 um by 393.6 um), R_B 57 kOhm and R_O 400 kOhm cut that load four times. The steps at gain 16 run from 1.02 to 1.10 of nominal, the largest 0.0181 %.
   * - F43
     - The reset testbench of the logic counted all 512 gain and trim codes as unknown, on the RTL and on the gates, while the outputs it printed were all known.
     - Icarus Verilog 13 returns 1 from ``$isunknown`` of a concatenation of known vectors (a two-line test gives 1 for ``{a, b}`` and 0 for a and b alone).
     - One ``$isunknown`` a vector, joined by ``||``.
   * - F44
     - The loop_trim deck stopped at tt, -40 C and trim code -32 (operating point failed after gmin and source stepping and the transient fallback), while the other 11 cases of the row ran.
     - Newton ran the pin drivers' nodes to nan. The same deck converged at codes 0 and -31.
     - trim_code.spice sets a nodeset on each pin driver's output at its driven level. A 1e11 shunt also converged, but it would have changed every bench.
   * - F45
     - The routed logic had trim0 to trim5 wired straight to legsel0 to legsel5, 17 cells in all, so the routed block was not the simulated gate netlist.
     - Timing-driven global placement starts with remove_buffers, which took out the six sg13g2_buf_1 that synthesis puts on the direct connections, and port buffering skips a feedthrough.
     - GPL_TIMING_DRIVEN = 0 in flow/config.mk. The routed block has the six trim buffers and 14 port buffers, 29 cells.
   * - F46
     - The first trim_steps sweep stopped at slow at every gain ('timestep too small' in the operating point, at code -32 or part way through), while tt and fast ran.
     - The deck swept the code as a DC sweep, so each point started from the previous code's solution, and at ss and -40 C Newton could not follow the level shifters' latches to their new state. Each point needed gmin stepping, and some failed it.
     - An operating point and a 1 Hz run for each code, with the trim sources altered between them. At tt and gain 8 its steps agree with the DC sweep's within 0.001 of a step ratio (1.0055 to 1.0574 against 1.006 to 1.057).
   * - F47
     - In the .ci/run of commit a8c5879 the loop runs of pga_ota.toml at tt and slow, -40 C, were still in their operating point after 16 minutes. The same bench in pga.toml, with the CMFB extracted as well, met every row.
     - The operating point at gain 1 fails every stepping method with this netlist order, with noopiter, nodesets at the converged node voltages of the OTA, CMFB and bias, 100 gmin and source steps, or KLU. ngspice's transient fallback then stops with 'timestep too small' at its default 100 ns step, also with a supply ramp. A power-up transient of the same deck at a 20 ns step settles cleanly (outputs 1.647 V, equal), so the circuit has its operating point and the fallback's step is what fails.
     - The loop bench sets the fallback's step to 10 ns over 30 us (``optran 1 1 1 10n 30u 0``), so stepping is still tried first. The tt case at -40 C then gives 67.10 deg and T 92.95 dB at 10 Hz, as the schematic gives (67.06 deg, 92.95 dB), and pga_ota.toml's loop ran at every corner and temperature in 7 minutes on 8 cores (worst 61.9 deg at fast, 85 C). The fallback starts from where stepping left off: with source stepping skipped it failed again, and with ngspice's supply ramp it settled on a wrong point (-180 deg, T -117 dB), so neither is used. signoff notes each run whose operating point came from the fallback.
   * - F48
     - The power_order bench stopped with 'timestep too small' with vdd_core first and the 1 ms VDD ramp: at slow in the .ci/run of commit a8c5879 (0.487 ms, node xdut.xbias.pb), and at tt once the operating points went back to plain Newton (0.358 ms, node inp). The same case ran on the circuit before the trim.
     - The trim network and the tap selectors add nodes whose step control, with the 1 us largest step, lets Newton run away while the bias wakes up on a slow ramp. Without noopiter, or with trtol 2, a different case of the twelve stopped, so the case is sensitive to the path rather than to one option.
     - The largest step of the bench is 200 ns (100 ns ran too). All twelve cases then ran at tt, slow and fast, with noopiter and without it.
   * - F49
     - With R_O on the virtual ground, the trim's share of the gain at gain 16 and code -32 moved by 0.41 of a step between 27 C, 3.3 V and 3.0 V, and by 0.62 of a step at 85 C and 3.0 V, at tt (run of the design review of the trim).
     - The trim current flowed through the closed tap switch, whose on-resistance (110 Ohm at tt, 221 Ohm at ss and 85 C) scaled the step by Ron / (Rin || Rfb), 5 % at gain 16, so the switch's spread over supply and temperature moved the trimmed gain.
     - R_O ends on a trim point that a selector (NMOS 8 um, PMOS 24 um) joins to the selected tap, gated by close0..4, so the trim current enters the string at the tap. With the leg switch's size the selector left 0.093 of a step at slow and 85 C, so it is twice that size: 0.058 of a step at most in ``trim_switch_shift``.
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
   * - F61
     - ``signoff sim signoff/pga.toml thd --corner slow --samples 3`` stopped every sample on an undefined parameter, and the case stood in the open items as a fault of signoff.
     - signoff sim sets a bench's sweep only for rows that carry samples, and the thd rows carry none, so the deck's gain was never set.
     - The gain is given with ``--at gain=8``. ``make thd-samples`` records 30 samples at slow (THD -85.75 to -81.58 dBc, sigma 0.96 dB), and the open item was removed.
   * - F62
     - The THD rows would have passed a wrong gain code or a smaller swing, which both read better.
     - The thd bench printed the fundamental (fund_vpp), but no row held it.
     - Project row ``thd_amplitude``, 1.98 to 2.02 Vpp at gains 1 and 8 at every corner. The thd bench gave 1.9972 to 2.0018 Vpp at tt, slow and fast.
   * - F63
     - On a planted THD surface whose first fit missed its worst point by +3.04 dB, the refitted surface was judged at +0.17 dB and passed (tests of variation/).
     - The refit's worst point lay next to the point that had just been added, and the fit error was read from the refit that held that point.
     - Each THD check uses a fit without the added points that together weigh more than half of the prediction there. The planted case then stays at +2.9 dB and fails.
   * - F64
     - At slow the THD worst point of the search (-81.08 dBc) was better than the nominal plus three seeded sigmas (-80.50 dBc), worstcase bench of the ``.ci/run`` of commit c09f178.
     - The six kept variables leave out 31 % of THD's variance, and the search stayed in the 3-sigma ball.
     - The THD ball is widened by the ratio of the seeded THD sigma to the kept variables' linear sigma (1.174 at slow). The worst point at slow then re-simulated at -80.69 dBc against -80.49 dBc.
   * - F65
     - The worstcase bench at slow stopped on sample_007 (3.186 V, 4.49 C), whose gain-1 operating point failed with 'timestep too small' at node xdut.xctrl._03_ of the gate netlist.
     - ngspice's operating point does not converge at that one point. The same deck converges without the mismatch moves and at 4.6 C, and itl1=500, itl4=100, gmin=1e-11 and gminsteps=50 with srcsteps=50 did not help.
     - A sample point whose simulation fails runs once more 0.05 C warmer (cooler at 85 C) within the run limit, and a second failure stops the bench. sample_007 ran at 4.54 C.
   * - F66
     - With Debian's python3 first on PATH, the first step of ``.ci/run`` stopped, because pip refused to install into an externally managed environment.
     - ``.ci/run`` installed its packages into whichever python3 came first.
     - The packages go into a virtual environment under build/, which comes first on PATH, and python3-venv is installed.
   * - F67
     - Documents cited runs that did not exist or could not have made the figure: a commit hash, 5411fed, which is not in the history, loop and settle figures at tt and 27 C, where their rows run at -40 and 85 C, and 5.24 mV for the 300-sample offset run, whose record gives 5.07 mV.
     - Figures were copied by hand from several runs.
     - The results table is written by tools/results_table.py from the values of one named run and fails on a commit that is not in the history. The cited figures were corrected, and the loop and settle benches were run at tt with ``--at temp=27`` (70.92 deg and 0.521 us) for the figures quoted beside the curves.
   * - F68
     - In the loop bench a case whose operating point failed was left out of the worst margins without a trace: at tt and -40 C in the .ci/run of commit a8c5879 the first three cases gave no value, and pm_min_deg still printed 73.97 deg from the other cases.
     - The worst margins were updated by a comparison that ngspice skips with an error when the margin was never computed, and the figures of a case were read from the plot of the case before it when its own analysis failed.
     - Each case starts its margin at -1000 after its analyses and destroys every plot at its end. A case left at -1000 prints 'failed', which the margin rows and both worst margins print too, so the rows fail. A run whose operating point was made to fail printed 'failed' for every margin.
   * - F69
     - A loop bench that injected both loops in each analysis, to halve its operating points (a differential voltage with a common-mode current, then a common-mode voltage with a differential current), gave 64.85 deg and 48.47 deg at gain 1, tt and -40 C, where separate injections give 67.06 and 67.74 deg (schematic, ``signoff sim``).
     - The differential voltage drive leaks about 1e-3 of itself into the common mode near the unity-gain frequency (1.0e-3 at 6.3 MHz, 0.7e-3 at 10 MHz, tt and 85 C, schematic). The injections are weighed 1 V against 1 A, so a leak of that size from the larger response can be as large as the other loop's own signal. This cause was not checked further, for example by scaling the current injection.
     - Not used: the bench keeps one injection an analysis. The configurations of the drawn cells run only the two cases at gain 1 that their rows read (benches/loop_g1.sp).
   * - F70
     - Worstcase runs that read gain 16 from a DC sweep of the two input levels and the offset from a gain-1 operating point, in place of their two transients, took 1794 CPU-s at tt against 1827 (``signoff sim signoff/pga.toml worstcase --corner tt``). A single DC sweep across the gain change (gain 16, then gain 1) stopped on two sample points and the THD worst point.
     - The transients' own steps were cheap (436 of a run's 3688 iterations). The operating points cost most, about 900 iterations at gain 1 in any order of the analyses, and the gain-1 operating point at the THD worst point (3.0 V, -40 C) failed from every state tried but the old one, ending in 'timestep too small' at node xdut.xctrl._03_.
     - Not used: the runs keep their two transients. The THD record, half of a run, takes twice the thd bench's step instead, and the THD worst point runs again at the thd bench's step (``thd_step_error_db``).
   * - F71
     - With the THD record of the worstcase runs at 400 ns, two sample points at tt (-16.0 and -30.5 C) failed their gain-1 operating point and ran again 0.05 C warmer (``sample_reruns = 2``, ``signoff sim signoff/pga.toml worstcase --corner tt``). At 200 ns the same points had converged.
     - The gain-1 operating point converges or not depending on the state that the analyses before it leave, as in failure F65; the coarser record left another state. Gmin and source stepping and the transient fallback at its default step all failed there.
     - Before the gain-1 analysis the runs take the loop bench's settings of the stepping and of the transient fallback (``optran 1 1 1 10n 30u 0``, failure F47). Both points then converged, and tt, slow and fast ran without a rerun, alone and in the ``.ci/run`` of commit f5c51fd. The setting added about 220 iterations to the nominal run's 2844.
