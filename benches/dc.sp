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

* Inputs at +0.4/G, shorted and at -0.4/G a side, as the three points of a
* DC sweep of the differential source. Each point starts from the one before,
* so only the first needs the stepping of the operating point. The settled
* values are the ones that a transient would approach: at tt the rows' 3-sigma
* figures of 30 samples moved by at most 7e-7 % (gain error) and 3e-6 mV
* (offset) from those of a transient that held each level for 2.5 us, at 73 %
* of its CPU time (signoff sim signoff/pga.toml dc --corner tt, both ways).
.param vc = {vdd / 2}
.param a  = {0.4 / gain}
vcm   cm   0    {vc}
vdiff srcp cm   dc 0
ediff srcn cm   srcp cm -1

.csparam a_in       = {a}
.csparam gain_ideal = {gain}
.csparam vdd_half   = {vdd / 2}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
save v(outp) v(outn) v(inp) v(inn) v(srcp) v(srcn)
let a_neg = -a_in
dc vdiff $&a_in $&a_neg $&a_neg
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2 - vdd_half
let vid = v(inp) - v(inn)
let vsd = v(srcp) - v(srcn)
let points = length(vod)
let vo_pos  = vod[0]
let vo_zero = vod[1]
let vo_neg  = vod[2]
let vi_pos  = vid[0]
let vi_neg  = vid[2]
let vs_pos  = vsd[0]
let vs_zero = vsd[1]
let vs_neg  = vsd[2]
let cm_pos  = vocm[0]
let cm_zero = vocm[1]
let cm_neg  = vocm[2]
let g_pins   = (vo_pos - vo_neg) / (vi_pos - vi_neg)
let g_source = (vo_pos - vo_neg) / (vs_pos - vs_neg)
let gain_error_pct        = 100 * (g_pins / gain_ideal - 1)
let gain_error_source_pct = 100 * (g_source / gain_ideal - 1)
let offset_mv             = 1000 * vo_zero / g_pins

* Output common mode from half supply, signed, at the level where it is largest
let vocm_error_mv = 1000 * cm_zero
if abs(cm_pos) > abs(vocm_error_mv / 1000)
  let vocm_error_mv = 1000 * cm_pos
end
if abs(cm_neg) > abs(vocm_error_mv / 1000)
  let vocm_error_mv = 1000 * cm_neg
end

* The figures stand only on three points with the sources shorted at the
* middle one; otherwise none is printed and every row of the bench fails
if points eq 3 and abs(vs_zero) lt 1e-12
  echo "gain_error_pct = $&gain_error_pct"
  echo "gain_error_source_pct = $&gain_error_source_pct"
  echo "offset_mv = $&offset_mv"
  echo "vocm_error_mv = $&vocm_error_mv"
else
  echo "dc sweep gave $&points points with the sources at $&vs_zero V in the middle"
end
.endc

.end
