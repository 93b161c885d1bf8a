.. Written by tools/results_table.py, edit there

Results of ``signoff run signoff/pga.toml`` on commit f5c51fd. Each result is the value nearest its limit, and the column Worst at names its corner, sweep point and samples.

.. list-table::
   :header-rows: 1
   :widths: 16 34 14 12 16 8

   * - Row
     - Description
     - Limit
     - Result
     - Worst at
     - Source
   * - function_typical
     - Gain error, worst of gains 1 to 16, typical
     - at most 1.5 %
     - 0.023538 %
     - tt
     - specification
   * - function_corners
     - Gain error, worst of gains 1 to 16
     - at most 1.5 %
     - 0.038422 %
     - fast
     - specification
   * - output_cm
     - Output common mode from half supply, worst of gains 1 to 16
     - at most 50 mV
     - 4.37 mV
     - fast
     - specification
   * - thd_g8
     - THD at gain 8, 10 kHz, 2 Vpp differential output
     - at most -70 dBc
     - -83.026 dBc
     - slow gain=8
     - specification
   * - thd_g8_worst
     - THD at gain 8, re-simulated at the fitted worst point of the corner
     - at most -70 dBc
     - -80.344 dBc
     - slow
     - specification
   * - thd_g1
     - THD at gain 1, 10 kHz, 2 Vpp differential output (stretch)
     - at most -80 dBc
     - -99.969 dBc
     - tt gain=1
     - specification
   * - gain_error_g16
     - Gain error at gain 16, finite loop gain included, 3 sigma
     - -1.5 to 1.5 %
     - -0.36263 %
     - fast gain=16, 3sigma of 30 samples
     - specification
   * - offset
     - Input-referred offset, 3 sigma
     - -10 to 10 mV
     - -6.8632 mV
     - tt gain=1, 3sigma of 30 samples
     - specification
   * - settling_g8
     - Settling of a 2 V output step to 0.1 %, gain 8, into the load
     - at most 1.5 us
     - 0.66025 us
     - slow temp=85
     - specification
   * - phase_margin_g1
     - Differential loop phase margin at gain 1
     - at least 55 deg
     - 61.905 deg
     - fast temp=85
     - specification
   * - cm_phase_margin
     - Common-mode loop phase margin at gain 1
     - at least 45 deg
     - 63.41 deg
     - fast temp=85
     - specification
   * - startup
     - Start-up after a supply ramp, bias and output common mode settled
     - at most 20 us
     - 1.2007 us
     - slow
     - specification
   * - supply_current
     - Quiescent current from the 3.3 V supply
     - at most 1.2 mA
     - 0.47584 mA
     - tt
     - specification
   * - noise_g16
     - Input-referred noise density at gain 16 and 10 kHz, from .noise (stretch)
     - at most 25 nV/rtHz
     - 33.361 nV/rtHz
     - fast gain=16
     - specification
   * - model_thd_g8
     - Model THD at gain 8 against the transistors
     - at most 3 dB
     - 0.71401 dB
     - tt
     - specification
   * - logic_bench
     - Failures of the self-checking and reset benches of the gain logic
     - at most 0
     - 0
     - tt
     - specification
   * - logic_setup_slack
     - Worst setup slack of the routed logic, slow and fast, 5 % derate
     - at least 0 ns
     - 11.35 ns
     - tt
     - specification
   * - logic_hold_slack
     - Worst hold slack of the routed logic, slow and fast, 5 % derate
     - at least 0 ns
     - 8.06 ns
     - tt
     - specification
   * - logic_violations
     - Routing and design-rule violations of the routed logic
     - at most 0
     - 0
     - tt
     - specification
   * - power_order_taps_min
     - Closed taps, fewest while VDD is up, either supply order
     - at least 1
     - 1
     - tt order=0 ramp=1e-06
     - project
   * - power_order_taps_end
     - Closed taps once both supplies are up
     - 1 to 1
     - 1
     - tt order=0 ramp=1e-06
     - project
   * - tap_handover_taps_min
     - Closed taps, fewest through gain changes and a vdd_core ramp-down
     - at least 1
     - 1
     - tt ramp=1e-06
     - project
   * - tap_handover_gain1_tap
     - The gain-1 tap is the one closed once vdd_core is gone
     - at least 1
     - 1
     - tt ramp=1e-06
     - project
   * - phase_margin_all_gains
     - Differential loop phase margin, worst of gain codes 0 to 4
     - at least 55 deg
     - 61.905 deg
     - fast temp=85
     - project
   * - cm_phase_margin_all_gains
     - Common-mode loop phase margin, worst of gain codes 0 to 4
     - at least 45 deg
     - 63.41 deg
     - fast temp=85
     - project
   * - loop_gain_g16_lf
     - Differential loop gain at 10 Hz, gain 16
     - at least 50.4 dB
     - 68.346 dB
     - fast temp=85
     - project
   * - power_order_gain_tap
     - The tap of the driven gain code is the one closed at the end
     - at least 1
     - 1
     - tt order=0 ramp=1e-06
     - project
   * - startup_static
     - Start-up from the zero-current state at a fixed supply
     - at most 20 us
     - 0.23789 us
     - slow vdd=3.0
     - project
   * - cm_recover
     - Output common mode 20 us after release from outputs latched at VDD
     - at most 50 mV
     - 4.155 mV
     - fast
     - project
   * - output_cm_mismatch
     - Output common mode from half supply, 3 sigma
     - -50 to 50 mV
     - -28.043 mV
     - tt gain=1, 3sigma of 30 samples
     - project
   * - ota_saturation_rest
     - Least Vds - Vdsat of the OTA devices at rest, gain 8, schematic
     - at least 50 mV
     - 60.225 mV
     - slow vdd=3.0
     - project
   * - ota_saturation_peak
     - Least Vds - Vdsat of the OTA devices at +/-1 V differential output, gain 8, schematic
     - at least 50 mV
     - 59.312 mV
     - fast vdd=3.6
     - project
   * - model_gbw
     - OTA gain-bandwidth with its load, extracted for the model at gain 8
     - at least 14 MHz
     - 15.523 MHz
     - slow
     - project
   * - thd_amplitude
     - Fundamental of the differential output in the THD runs, gains 1 and 8
     - 1.98 to 2.02 Vpp
     - 1.9972 Vpp
     - fast gain=8
     - project
   * - thd_g8_trim
     - THD at gain 8, 10 kHz, 2 Vpp, trim code -32 and 31
     - at most -70 dBc
     - -82.635 dBc
     - slow gain=8 trim=31
     - project
   * - phase_margin_g1_trim
     - Differential loop phase margin at gain 1, trim code -32 and 31
     - at least 55 deg
     - 61.724 deg
     - fast temp=85 trim=-32
     - project
   * - cm_phase_margin_g1_trim
     - Common-mode loop phase margin at gain 1, trim code -32 and 31
     - at least 45 deg
     - 63.41 deg
     - fast temp=85 trim=-32
     - project
   * - trim_switch_shift
     - Gain moved by the ladder and tap-selector switches' on-resistance, in trim steps, code -32 and 31
     - at most 0.1
     - 0.057991
     - slow temp=85 trim=31
     - project
   * - trim_error
     - Gain error after trim, worst of gains 1 to 16, 3 sigma
     - -0.05 to 0.05 %
     - -0.018799 %
     - tt, 3sigma of 30 samples
     - project
   * - trim_clipped
     - Trim codes clipped at the end of the range, gains 1 to 16
     - at most 0
     - 0
     - tt sample 1
     - project
   * - trim_step_min
     - Least step of one trim code over its nominal step, every code and gain
     - at least 0.5
     - 0.95679
     - tt
     - project
   * - trim_step_max
     - Largest step of one trim code over its nominal step, every code and gain
     - at most 1.5
     - 1.031
     - tt
     - project
