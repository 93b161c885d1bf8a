Each row below is a row of the specification with its limit, and its result is the worst over the tt, slow and fast corners (and over the mismatch samples where the row has them). Every figure comes from one run of ``.ci/run`` on a clean clone of commit c09f178, which ran ``signoff run signoff/pga.toml`` and ended SIGNOFF PASS. The last column names the bench. "Extracted core" means that pga_ota and pga_cmfb are simulated from their C-only extraction inside the schematic netlists of the other cells.

.. list-table::
   :header-rows: 1
   :widths: 26 12 14 10 12 12 14

   * - Row
     - Limit
     - Result
     - Worst at
     - From
     - Status
     - Run (bench)
   * - Gain error, gains 1 to 16, typical (function_typical)
     - at most 1.5 %
     - 0.023 %
     - tt
     - extracted core
     - met
     - function
   * - Gain error, gains 1 to 16 (function_corners)
     - at most 1.5 %
     - 0.037 %
     - fast
     - extracted core
     - met
     - function
   * - Output common mode from VDD/2, gains 1 to 16 (output_cm)
     - at most 50 mV
     - 4.37 mV
     - fast
     - extracted core
     - met
     - function
   * - THD at gain 8, 10 kHz, 2 Vpp (thd_g8)
     - at most -70 dBc
     - -83.49 dBc
     - slow
     - extracted core
     - met
     - thd
   * - THD at gain 8 at the worst point of the search (thd_g8_worst)
     - at most -70 dBc
     - -81.08 dBc
     - slow
     - extracted core
     - met
     - worstcase
   * - THD at gain 1, 10 kHz, 2 Vpp, stretch (thd_g1)
     - at most -80 dBc
     - -100.58 dBc
     - tt
     - extracted core
     - met
     - thd
   * - Gain error at gain 16 before trim, 3 sigma of 30 samples (gain_error_g16)
     - within 1.5 %
     - -0.333 %
     - fast
     - extracted core
     - met
     - dc
   * - Input-referred offset before trim, 3 sigma of 30 samples (offset)
     - within 10 mV
     - -5.98 mV
     - tt, gain 1
     - extracted core
     - met
     - dc
   * - Settling of a 2 V output step to 0.1 %, gain 8 (settling_g8)
     - at most 1.5 us
     - 0.661 us
     - slow, 85 C
     - extracted core
     - met
     - settle
   * - Differential phase margin at gain 1 (phase_margin_g1)
     - at least 55 deg
     - 66.1 deg
     - fast, 85 C
     - extracted core
     - met
     - loop
   * - Common-mode phase margin at gain 1 (cm_phase_margin)
     - at least 45 deg
     - 64.5 deg
     - fast, 85 C
     - extracted core
     - met
     - loop
   * - Start-up after a supply ramp (startup)
     - at most 20 us
     - 1.20 us
     - slow
     - extracted core
     - met
     - startup
   * - Quiescent supply current (supply_current)
     - at most 1.2 mA
     - 0.476 mA
     - tt
     - extracted core
     - met
     - startup
   * - Input-referred noise at gain 16, 10 kHz, stretch (noise_g16)
     - at most 25 nV/rtHz
     - 33.2 nV/rtHz
     - fast
     - extracted core
     - missed
     - noise
   * - Model THD at gain 8 against the transistors (model_thd_g8)
     - within 3 dB
     - 0.69 dB
     - tt
     - model against extracted core
     - met
     - model
   * - Failures of the gain logic testbenches (logic_bench)
     - none
     - 0
     -
     - RTL and gate netlist
     - met
     - logic
   * - Setup slack of the routed logic, slow and fast (logic_setup_slack)
     - at least 0 ns
     - 11.35 ns
     - slow
     - routed logic
     - met
     - flow
   * - Hold slack of the routed logic, slow and fast (logic_hold_slack)
     - at least 0 ns
     - 8.11 ns
     - fast
     - routed logic
     - met
     - flow
   * - Routing and design-rule violations of the logic (logic_violations)
     - none
     - 0
     -
     - routed logic
     - met
     - flow

The project's own rows of signoff/pga.toml passed in the same run. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 16 14 16 14

   * - Row
     - Limit
     - Result
     - Worst at
     - From
   * - Phase margin, every gain code (phase_margin_all_gains)
     - at least 55 deg
     - 66.1 deg
     - fast, 85 C
     - extracted core
   * - Common-mode phase margin, every gain code (cm_phase_margin_all_gains)
     - at least 45 deg
     - 64.5 deg
     - fast, 85 C
     - extracted core
   * - Loop gain at gain 16, low frequency (loop_gain_g16_lf)
     - at least 50.4 dB
     - 68.6 dB
     - fast, 85 C
     - extracted core
   * - Least Vds - Vdsat of the OTA at rest (ota_saturation_rest)
     - at least 50 mV
     - 60.2 mV
     - slow, 3.0 V
     - schematic OTA
   * - Least Vds - Vdsat of the OTA at the output peaks (ota_saturation_peak)
     - at least 50 mV
     - 59.9 mV
     - fast, 3.6 V
     - schematic OTA
   * - Output common mode, 3 sigma of 30 samples (output_cm_mismatch)
     - within 50 mV
     - -32.2 mV
     - tt
     - extracted core
   * - Start-up from the zero-current state (startup_static)
     - at most 20 us
     - 0.24 us
     - slow, 3.0 V
     - extracted core
   * - Recovery from outputs latched at VDD (cm_recover)
     - at most 50 mV
     - 4.15 mV
     - fast
     - extracted core
   * - Closed taps through supply orders, gain changes and tap handover
     - at least 1, one at the end
     - 1
     - every case
     - extracted core
   * - OTA gain-bandwidth with its load, from the model bench (model_gbw)
     - at least 14 MHz
     - 15.7 MHz
     - slow
     - extracted core
