* power_order.sp    Closed taps while the two supplies come up in turn

.include ../spice/pga_top.spice
.include ../build/netlist/pga_ctrl.spice
.include pga_fixture.spice
.include trim_zero.spice

* ------------------------------------------------------------------------------
* Supplies in either order
* ------------------------------------------------------------------------------

* order 0 brings VDD up first and holds vdd_core at 0 for 100 us, order 1
* the reverse. The second supply then ramps in {ramp}. Gain code 3 is
* driven as vdd_core rises, as the register that feeds the pins would be.
.param second     = {order}
.param ramp_slow  = {ramp}
.param t_first    = 1u
.param t_second   = {t_first + 100u}
.param t_end      = {t_second + ramp_slow + 50u}
.param start_vdd  = {second == 0 ? t_first : t_second}
.param start_core = {second == 0 ? t_second : t_first}
.param ramp_vdd   = {second == 0 ? 1u : ramp_slow}
.param ramp_core  = {second == 0 ? ramp_slow : 1u}

vvdd     vdd      0 pwl(0 0 {start_vdd} 0 {start_vdd + ramp_vdd} {vdd})
vvddcore vdd_core 0 pwl(0 0 {start_core} 0 {start_core + ramp_core} {vdd_core})
vgain0   gain0    0 pwl(0 0 {start_core} 0 {start_core + ramp_core} {vdd_core})
vgain1   gain1    0 pwl(0 0 {start_core} 0 {start_core + ramp_core} {vdd_core})
vgain2   gain2    0 0
vsrcp    srcp     0 pwl(0 0 {start_vdd} 0 {start_vdd + ramp_vdd} {vdd / 2})
vsrcn    srcn     0 pwl(0 0 {start_vdd} 0 {start_vdd + ramp_vdd} {vdd / 2})

.csparam t_stop = {t_end}

* With the default tolerances the tap handover stops with 'timestep too
* small' in some of the twelve cases (tt and ff with the 1 ms ramp), and with
* abstol 1e-10 in others (ss with the 1 us ramp). abstol 1e-11 with vntol
* 2 uV ran all twelve, and this bench only counts closed switches.
.option abstol=1e-11 vntol=2e-6

* trtol 1 rather than 7 makes the step follow the logic's edges while a supply
* ramps. With the default, a step across the gates' switching let Newton run
* away on their stack nodes at ff, 3.6 V and -40 C (failure F21). The largest
* step is 200 ns, because with 1 us the 1 ms ramp stopped while the bias woke
* up (failure F48).
.option trtol=1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Taps are counted as closed when their switch control is above VDD/2, from
* the moment VDD passes 2 V. At the end exactly the gain-8 tap must be closed.
.control
save v(vdd) v(xdut.xrnet.close0) v(xdut.xrnet.close1) v(xdut.xrnet.close2)
+ v(xdut.xrnet.close3) v(xdut.xrnet.close4)
tran 10n $&t_stop 0 200n

let half = v(vdd) / 2
let closed = (v(xdut.xrnet.close0) gt half) + (v(xdut.xrnet.close1) gt half)
+          + (v(xdut.xrnet.close2) gt half) + (v(xdut.xrnet.close3) gt half)
+          + (v(xdut.xrnet.close4) gt half)
let powered = v(vdd) gt 2
let taps_min = vecmin(closed + 10 * (1 - powered))
let taps_max = vecmax(closed * powered)
let last = length(closed) - 1
let taps_end = closed[last]
let tap3_end = v(xdut.xrnet.close3)[last] gt half[last]

echo "taps_min = $&taps_min"
echo "taps_max = $&taps_max"
echo "taps_end = $&taps_end"
echo "tap3_end = $&tap3_end"
.endc

.end
