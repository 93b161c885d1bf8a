* tap_handover.sp    Closed taps through gain changes and a vdd_core loss

.include ../spice/pga_top.spice
.include ../build/netlist/pga_ctrl.spice
.include pga_fixture.spice
.include trim_zero.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* VDD stays up. vdd_core falls to 0 in {ramp} from 12 us, as when the core
* domain is switched off under a running amplifier.
.param ramp_down = {ramp}
.param t_down    = 12u
vvdd     vdd      0 {vdd}
vvddcore vdd_core 0 pwl(0 {vdd_core} {t_down} {vdd_core} {t_down + ramp_down} 0)

* ------------------------------------------------------------------------------
* Gain codes 3, 4, 3, 0, 1, 3 every 2 us, 10 ns edges
* ------------------------------------------------------------------------------

* The codes change only ahead of the fast ramp-down. Ahead of the 1 ms one
* they hold code 3, because the 20 ns step that such a long run needs stops
* with 'timestep too small' at the gain edges. The pins follow vdd_core down,
* as the register that drives them would.
.param hi = {vdd_core}
.param lo = {ramp_down < 10u ? 0 : vdd_core}
.param up = {ramp_down < 10u ? vdd_core : 0}
vgain0 gain0 0 pwl(0 {hi} 2u {hi} 2.01u {lo} 4u {lo} 4.01u {hi} 6u {hi} 6.01u {lo}
+                  8u {lo} 8.01u {hi} {t_down} {hi} {t_down + ramp_down} 0)
vgain1 gain1 0 pwl(0 {hi} 2u {hi} 2.01u {lo} 4u {lo} 4.01u {hi} 6u {hi} 6.01u {lo}
+                  10u {lo} 10.01u {hi} {t_down} {hi} {t_down + ramp_down} 0)
vgain2 gain2 0 pwl(0 0 2u 0 2.01u {up} 4u {up} 4.01u 0)
vsrcp  srcp  0 {vdd / 2}
vsrcn  srcn  0 {vdd / 2}

.csparam t_stop = {t_down + ramp_down + 20u}
.csparam t_step = {ramp_down < 10u ? 0.5n : 20n}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* A gap of a few nanoseconds between two switches is what this bench looks
* for, so the step is held to 0.5 ns wherever the edges are fast
.control
save v(vdd) v(xdut.xrnet.close0) v(xdut.xrnet.close1) v(xdut.xrnet.close2)
+ v(xdut.xrnet.close3) v(xdut.xrnet.close4)
tran $&t_step $&t_stop 0 $&t_step

let half = v(vdd) / 2
let closed = (v(xdut.xrnet.close0) gt half) + (v(xdut.xrnet.close1) gt half)
+          + (v(xdut.xrnet.close2) gt half) + (v(xdut.xrnet.close3) gt half)
+          + (v(xdut.xrnet.close4) gt half)
let taps_min = vecmin(closed)
let last = length(closed) - 1
let taps_end = closed[last]
let tap0_end = v(xdut.xrnet.close0)[last] gt half[last]

echo "taps_min = $&taps_min"
echo "taps_end = $&taps_end"
echo "tap0_end = $&tap0_end"
.endc

.end
