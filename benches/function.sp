* function.sp    Gain and output common mode at every gain code

.include ../spice/pga_top.spice
.include ../build/netlist/pga_ctrl.spice
.include pga_fixture.spice
.include trim_zero.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvdd     vdd      0 {vdd}
vvddcore vdd_core 0 {vdd_core}

* ------------------------------------------------------------------------------
* Gain code sequence
* ------------------------------------------------------------------------------

* One 8 us slot a code, in the order 0 1 2 3 4 7, with 10 ns edges. The
* input steps to +0.4/G and -0.4/G a side in each slot, so the output swings
* 1.6 V differential at every gain.
.param slot = 8u
.param edge = 10n
.param vc   = {vdd / 2}
.param hi   = {vdd_core}

vgain0 gain0 0 pwl(0 0 {1*slot} 0 {1*slot+edge} {hi} {2*slot} {hi} {2*slot+edge} 0
+                  {3*slot} 0 {3*slot+edge} {hi} {4*slot} {hi} {4*slot+edge} 0
+                  {5*slot} 0 {5*slot+edge} {hi})
vgain1 gain1 0 pwl(0 0 {2*slot} 0 {2*slot+edge} {hi} {4*slot} {hi} {4*slot+edge} 0
+                  {5*slot} 0 {5*slot+edge} {hi})
vgain2 gain2 0 pwl(0 0 {4*slot} 0 {4*slot+edge} {hi})

* ------------------------------------------------------------------------------
* Input steps
* ------------------------------------------------------------------------------

.param a0 = 0.4
.param a1 = 0.2
.param a2 = 0.1
.param a3 = 0.05
.param a4 = 0.025
.param a7 = 0.4
vsrcp srcp 0 pwl(0 {vc+a0}
+ {0.5*slot} {vc+a0} {0.5*slot+edge} {vc-a0} {1*slot} {vc-a0} {1*slot+edge} {vc+a1}
+ {1.5*slot} {vc+a1} {1.5*slot+edge} {vc-a1} {2*slot} {vc-a1} {2*slot+edge} {vc+a2}
+ {2.5*slot} {vc+a2} {2.5*slot+edge} {vc-a2} {3*slot} {vc-a2} {3*slot+edge} {vc+a3}
+ {3.5*slot} {vc+a3} {3.5*slot+edge} {vc-a3} {4*slot} {vc-a3} {4*slot+edge} {vc+a4}
+ {4.5*slot} {vc+a4} {4.5*slot+edge} {vc-a4} {5*slot} {vc-a4} {5*slot+edge} {vc+a7}
+ {5.5*slot} {vc+a7} {5.5*slot+edge} {vc-a7})
vsrcn srcn 0 pwl(0 {vc-a0}
+ {0.5*slot} {vc-a0} {0.5*slot+edge} {vc+a0} {1*slot} {vc+a0} {1*slot+edge} {vc-a1}
+ {1.5*slot} {vc-a1} {1.5*slot+edge} {vc+a1} {2*slot} {vc+a1} {2*slot+edge} {vc-a2}
+ {2.5*slot} {vc-a2} {2.5*slot+edge} {vc+a2} {3*slot} {vc+a2} {3*slot+edge} {vc-a3}
+ {3.5*slot} {vc-a3} {3.5*slot+edge} {vc+a3} {4*slot} {vc+a3} {4*slot+edge} {vc-a4}
+ {4.5*slot} {vc-a4} {4.5*slot+edge} {vc+a4} {5*slot} {vc+a4} {5*slot+edge} {vc-a7}
+ {5.5*slot} {vc-a7} {5.5*slot+edge} {vc+a7})

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.csparam vdd_half = {vdd / 2}

* trtol 1 rather than 7 makes the step follow the gain code's edges. With the
* default, a step across the gates' switching let Newton run away on their
* stack nodes at ff, 3.6 V and -40 C (failure F21).
.option trtol=1

.control
save v(outp) v(outn) v(inp) v(inn)
tran 5n 48u 0 20n
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vocm = (v(outp) + v(outn)) / 2

* Read each half slot 0.2 us before its end
let slot = 8u
let gains = vector(6)
let gains[0] = 1
let gains[1] = 2
let gains[2] = 4
let gains[3] = 8
let gains[4] = 16
let gains[5] = 1
let gerr_max = 0
let vocm_max = 0
let k = 0
while k < 6
  let t_pos = (k + 0.5) * slot - 0.2u
  let t_neg = (k + 1) * slot - 0.2u
  unlet vo_pos vo_neg vi_pos vi_neg cm_pos cm_neg
  meas tran vo_pos find vod   at=$&t_pos
  meas tran vo_neg find vod   at=$&t_neg
  meas tran vi_pos find vid at=$&t_pos
  meas tran vi_neg find vid at=$&t_neg
  meas tran cm_pos find vocm at=$&t_pos
  meas tran cm_neg find vocm at=$&t_neg
  let g = (vo_pos - vo_neg) / (vi_pos - vi_neg)
  let gerr = 100 * (g / gains[k] - 1)
  let e_pos = 1000 * abs(cm_pos - vdd_half)
  let e_neg = 1000 * abs(cm_neg - vdd_half)
  echo "code slot $&k gain $&g error $&gerr %"
  if abs(gerr) > gerr_max
    let gerr_max = abs(gerr)
  end
  if e_pos > vocm_max
    let vocm_max = e_pos
  end
  if e_neg > vocm_max
    let vocm_max = e_neg
  end
  let k = k + 1
end
echo "gain_error_max_pct = $&gerr_max"
echo "vocm_error_max_mv = $&vocm_max"
.endc

.end
