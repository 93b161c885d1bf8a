* settle.sp    Settling of a 2 V differential output step at gain 8

.include ../spice/pga_top.spice
.include ../build/netlist/pga_ctrl.spice
.include pga_fixture.spice
.include trim_zero.spice

* ------------------------------------------------------------------------------
* Supplies and gain code 3
* ------------------------------------------------------------------------------

vvdd     vdd      0 {vdd}
vvddcore vdd_core 0 {vdd_core}
vgain0   gain0    0 {vdd_core}
vgain1   gain1    0 {vdd_core}
vgain2   gain2    0 0

* ------------------------------------------------------------------------------
* Input steps
* ------------------------------------------------------------------------------

* -1 V to +1 V at the output and back, 10 ns edges, each held 5 us. The
* 50 Ohm source drop into the 4 kOhm input part of the string is made up.
.param vc = {vdd / 2}
.param a  = {0.0625 * (1 + 50 * 9 / 36k)}
vsrcp srcp 0 pwl(0 {vc-a} 5u {vc-a} 5.01u {vc+a} 10u {vc+a} 10.01u {vc-a})
vsrcn srcn 0 pwl(0 {vc+a} 5u {vc+a} 5.01u {vc-a} 10u {vc-a} 10.01u {vc+a})

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Settled means within 0.1 % of the 2 V step (2 mV) until the end of the
* slot. The final value is read 0.1 us before the next edge.
.control
save v(outp) v(outn)
tran 2n 15u 0 5n
let vod = v(outp) - v(outn)
meas tran v_rise find vod at=9.9u
meas tran v_fall find vod at=14.9u
let tol = 2m
let out_rise = (abs(vod - v_rise) gt tol) * (time ge 5u) * (time le 9.9u)
let out_fall = (abs(vod - v_fall) gt tol) * (time ge 10u) * (time le 14.9u)
let t_rise = vecmax(out_rise * time) - 5u
let t_fall = vecmax(out_fall * time) - 10u
let step = v_rise - v_fall
let t_settle_us = 1e6 * t_rise
if t_fall > t_rise
  let t_settle_us = 1e6 * t_fall
end
* A step that never happened must not pass as settled
if abs(step - 2) > 0.1
  let t_settle_us = 999
end
echo "t_rise_us = $&t_rise"
echo "step_v = $&step"
echo "t_settle_us = $&t_settle_us"
.endc

.end
