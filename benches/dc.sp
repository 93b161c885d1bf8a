* dc.sp    Gain error and input-referred offset before trim

.include ../spice/pga_top.spice
.include ../build/netlist/pga_ctrl.spice
.include pga_fixture.spice
.include trim_zero.spice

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
* Input levels
* ------------------------------------------------------------------------------

* Shorted inputs for 1 us, then +0.4/G and -0.4/G a side for 2.5 us each
.param vc = {vdd / 2}
.param a  = {0.4 / gain}
vsrcp srcp 0 pwl(0 {vc} 1u {vc} 1.01u {vc+a} 3.5u {vc+a} 3.51u {vc-a})
vsrcn srcn 0 pwl(0 {vc} 1u {vc} 1.01u {vc-a} 3.5u {vc-a} 3.51u {vc+a})

.csparam gain_ideal = {gain}
.csparam vdd_half   = {vdd / 2}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
save v(outp) v(outn) v(inp) v(inn) v(srcp) v(srcn)
tran 20n 6u 0 50n
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2 - vdd_half
let vid = v(inp) - v(inn)
let vsd = v(srcp) - v(srcn)
meas tran vo_zero find vod at=0.9u
meas tran vo_pos  find vod at=3.4u
meas tran vo_neg  find vod at=5.9u
meas tran vi_pos  find vid at=3.4u
meas tran vi_neg  find vid at=5.9u
meas tran vs_pos  find vsd at=3.4u
meas tran vs_neg  find vsd at=5.9u
meas tran cm_zero find vocm at=0.9u
meas tran cm_pos  find vocm at=3.4u
meas tran cm_neg  find vocm at=5.9u
let g_pins   = (vo_pos - vo_neg) / (vi_pos - vi_neg)
let g_source = (vo_pos - vo_neg) / (vs_pos - vs_neg)
let gain_error_pct        = 100 * (g_pins / gain_ideal - 1)
let gain_error_source_pct = 100 * (g_source / gain_ideal - 1)
let offset_mv             = 1000 * vo_zero / g_pins
echo "gain_error_pct = $&gain_error_pct"
echo "gain_error_source_pct = $&gain_error_source_pct"
echo "offset_mv = $&offset_mv"

* Output common mode from half supply, signed, at the level where it is largest
let vocm_error_mv = 1000 * cm_zero
if abs(cm_pos) > abs(vocm_error_mv / 1000)
  let vocm_error_mv = 1000 * cm_pos
end
if abs(cm_neg) > abs(vocm_error_mv / 1000)
  let vocm_error_mv = 1000 * cm_neg
end
echo "vocm_error_mv = $&vocm_error_mv"
.endc

.end
