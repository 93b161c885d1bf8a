* tap_handover.sp    Closed taps through gain changes and a vdd_core loss

.include ../spice/pga_top.spice
.include ../build/netlist/pga_ctrl.spice
.include pga_fixture.spice
.include trim_zero.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* VDD stays up. vdd_core falls to 0 in {ramp} from 3 us, as when the core
* domain is switched off under a running amplifier.
.param ramp_down = {ramp}
.param t_down    = 3u
vvdd     vdd      0 {vdd}
vvddcore vdd_core 0 pwl(0 {vdd_core} {t_down} {vdd_core} {t_down + ramp_down} 0)

* ------------------------------------------------------------------------------
* Gain codes 3, 4, 3, 0, 1, 3 every 0.5 us, 10 ns edges
* ------------------------------------------------------------------------------

* Each handover is over within 15 ns of its edge at tt (closed taps written
* out at a 5 ns step), so 0.5 us between edges leaves it thirty times that.
* The codes change only ahead of the fast ramp-down. Ahead of the 1 ms one
* they hold code 3, because a long step stops with 'timestep too small' at
* the gain edges. The pins follow vdd_core down, as the register that drives
* them would.
.param hi = {vdd_core}
.param lo = {ramp_down < 10u ? 0 : vdd_core}
.param up = {ramp_down < 10u ? vdd_core : 0}
vgain0 gain0 0 pwl(0 {hi} 0.5u {hi} 0.51u {lo} 1u {lo} 1.01u {hi} 1.5u {hi} 1.51u {lo}
+                  2u {lo} 2.01u {hi} {t_down} {hi} {t_down + ramp_down} 0)
vgain1 gain1 0 pwl(0 {hi} 0.5u {hi} 0.51u {lo} 1u {lo} 1.01u {hi} 1.5u {hi} 1.51u {lo}
+                  2.5u {lo} 2.51u {hi} {t_down} {hi} {t_down + ramp_down} 0)
vgain2 gain2 0 pwl(0 0 0.5u 0 0.51u {up} 1u {up} 1.01u 0)
vsrcp  srcp  0 {vdd / 2}
vsrcn  srcn  0 {vdd / 2}

* The last tap closes within 1 us of the end of the fast ramp-down at tt, so
* the run ends 3 us after the ramp. In the 1 ms ramp-down at tt the gain-1
* tap closes at vdd_core 0.531 V and the gain-8 tap opens 0.6 us later, and
* around each flip the solver's own step falls below 1 ns, so a 200 ns
* largest step still resolves a gap of a few nanoseconds, as in the
* power_order bench.
.csparam t_stop = {t_down + ramp_down + 3u}
.csparam t_step = {ramp_down < 10u ? 0.5n : 200n}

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
