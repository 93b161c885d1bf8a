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
* Trim code and input, both swept
* ------------------------------------------------------------------------------

* The signed code is the voltage of node code. Each trim node takes its bit
* of the two's complement code at vdd_core levels. The 0.5 keeps floor away
* from the sweep's rounding at whole codes.
vcode code 0 0
.func bit(k) {floor((v(code) + 64.5) / 2^k) - 2 * floor((v(code) + 64.5) / 2^(k + 1))}
btrim0 trim0 0 v = {vdd_core} * bit(0)
btrim1 trim1 0 v = {vdd_core} * bit(1)
btrim2 trim2 0 v = {vdd_core} * bit(2)
btrim3 trim3 0 v = {vdd_core} * bit(3)
btrim4 trim4 0 v = {vdd_core} * bit(4)
btrim5 trim5 0 v = {vdd_core} * bit(5)

* Differential source of +/-0.4 V / gain about half supply, 0.8 V at the output
.param input = {0.4 / gain}
vdiff diff  0 0
bsrcp srcp  0 v = {vdd / 2} + v(diff) / 2
bsrcn srcn  0 v = {vdd / 2} - v(diff) / 2

* ------------------------------------------------------------------------------
* Nominal step
* ------------------------------------------------------------------------------

* step(G) = alpha Rfb(G) / (32 R_T), Rfb(G) = 36 kOhm G / (1 + G)
.param alpha = {1 / (1 + 400k * (2 / 57k + 1 / 400k))}
.csparam step_nominal_pct = {100 * alpha * 36k * gain / (1 + gain) / (32 * 400k)}
.csparam input_v = {input}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* A step is 1e-4 of the gain, so each point is solved to far tighter
* tolerances than the default reltol of 1e-4 allows
.option reltol=1e-8 vntol=1e-12 abstol=1e-15

* The code is the inner sweep, so each point starts from its neighbour's
* solution. Gain is read at the pins, steps in % of the gain at code 0.

.control
save inp inn outp outn
let low = -input_v
let high = input_v
let span = 2 * input_v
dc vcode -32 31 1 vdiff $&low $&high $&span
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let gains = vector(64)
let k = 0
while k < 64
  let gains[k] = (vod[k + 64] - vod[k]) / (vid[k + 64] - vid[k])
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
