* trim_steps.sp    Gain at every trim code, steps against the nominal step

.include ../spice/pga_top.spice
.include ../build/netlist/pga_ctrl.spice
.include pga_fixture.spice

* ------------------------------------------------------------------------------
* Supplies and gain code
* ------------------------------------------------------------------------------

.param gcode = {gain > 12 ? 4 : gain > 6 ? 3 : gain > 3 ? 2 : gain > 1.5 ? 1 : 0}
vvdd     vdd      0 {vdd}
vvddcore vdd_core 0 {vdd_core}
vgain0   gain0    0 {(gcode == 1 || gcode == 3) ? vdd_core : 0}
vgain1   gain1    0 {(gcode == 2 || gcode == 3) ? vdd_core : 0}
vgain2   gain2    0 {gcode == 4 ? vdd_core : 0}

* ------------------------------------------------------------------------------
* Trim code and input
* ------------------------------------------------------------------------------

* The trim nodes start at code 0 and are set code by code below
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0

vsrcp srcp 0 dc {vdd / 2} ac 0.5
vsrcn srcn 0 dc {vdd / 2} ac 0.5 180

* ------------------------------------------------------------------------------
* Nominal step
* ------------------------------------------------------------------------------

* step(G) = alpha Rfb(G) / (32 R_T), Rfb(G) = 36 kOhm G / (1 + G), with
* alpha = (R_B/2 || R_O) / (R_A + R_B/2 || R_O)
.param alpha = {1 / (1 + 400k * (2 / 57k + 1 / 400k))}
.csparam step_nominal_pct = {100 * alpha * 36k * gain / (1 + gain) / (32 * 400k)}
.csparam vcore = {vdd_core}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Gain at the pins from a 1 Hz run at each code's operating point. A DC
* sweep of the code stopped at slow, where Newton could not follow the level
* shifters from one code to the next (failure F46). Steps are in % of the
* gain at code 0.
.control
save inp inn outp outn
let gains = vector(64)
let k = 0
while k < 64
  let word = k + 32
  let bit = 0
  while bit < 6
    let level = vcore * (floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1)))
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  op
  ac lin 1 1 1
  let ratio = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gains[k] = real(ratio)
  destroy all
  let k = k + 1
end
let g0 = gains[32]
let steps = vector(63)
let k = 0
while k < 63
  let steps[k] = 100 * (gains[k + 1] - gains[k]) / g0
  let k = k + 1
end
let ratio = steps / step_nominal_pct
let step_ratio_min = vecmin(ratio)
let step_ratio_max = vecmax(ratio)
let step_mean_pct = mean(steps)
let step_max_pct = vecmax(steps)
let range_low_pct = 100 * (gains[0] / g0 - 1)
let range_high_pct = 100 * (gains[63] / g0 - 1)

let k = 0
while k < 64
  let code = k - 32
  let gain_k = gains[k]
  let dev = 100 * (gain_k / g0 - 1)
  echo "code $&code gain $&gain_k from code 0 $&dev %"
  let k = k + 1
end
echo "gain_code0 = $&g0"
echo "step_nominal_pct = $&step_nominal_pct"
echo "step_mean_pct = $&step_mean_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_ratio_min = $&step_ratio_min"
echo "step_ratio_max = $&step_ratio_max"
echo "range_low_pct = $&range_low_pct"
echo "range_high_pct = $&range_high_pct"
.endc

.end
