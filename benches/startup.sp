* startup.sp    Start-up after a 1 us ramp of both supplies

.include ../spice/pga_top.spice
.include ../build/netlist/pga_ctrl.spice
.include pga_fixture.spice
.include trim_zero.spice

* ------------------------------------------------------------------------------
* Supplies, gain code 0 and inputs at half supply
* ------------------------------------------------------------------------------

* Both supplies ramp from 1 us to 2 us, and the source tracks VDD/2
vvdd     vdd      0 pwl(0 0 1u 0 2u {vdd})
vvddcore vdd_core 0 pwl(0 0 1u 0 2u {vdd_core})
vgain0   gain0    0 0
vgain1   gain1    0 0
vgain2   gain2    0 0
vsrcp    srcp     0 pwl(0 0 1u 0 2u {vdd / 2})
vsrcn    srcn     0 pwl(0 0 1u 0 2u {vdd / 2})

.csparam vdd_final = {vdd}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Settled means the output common mode within 10 mV of VDD/2 and the OTA
* bias line within 10 mV of its final value, from then to the end. Taps are
* counted as closed when their switch control is above VDD/2, from the
* moment VDD passes 2 V.
.control
save v(vdd) v(outp) v(outn) v(xdut.ib_ota) i(vvdd)
+ v(xdut.xrnet.close0) v(xdut.xrnet.close1) v(xdut.xrnet.close2)
+ v(xdut.xrnet.close3) v(xdut.xrnet.close4)
tran 5n 50u 0 20n

let vocm = (v(outp) + v(outn)) / 2
let bias = v(xdut.ib_ota)
meas tran bias_end avg bias from=48u to=50u
let late = (abs(vocm - vdd_final / 2) gt 10m) or (abs(bias - bias_end) gt 10m)
let t_start_us = 1e6 * (vecmax(late * time) - 1u)

meas tran idd_avg avg i(vvdd) from=45u to=50u
let idd_ma = -1000 * idd_avg

let half = v(vdd) / 2
let closed = (v(xdut.xrnet.close0) gt half) + (v(xdut.xrnet.close1) gt half)
+          + (v(xdut.xrnet.close2) gt half) + (v(xdut.xrnet.close3) gt half)
+          + (v(xdut.xrnet.close4) gt half)
let powered = v(vdd) gt 2
let taps_min = vecmin(closed + 10 * (1 - powered))
let taps_max = vecmax(closed * powered)
let taps_end = closed[length(closed) - 1]

echo "t_start_us = $&t_start_us"
echo "idd_ma = $&idd_ma"
echo "taps_min = $&taps_min"
echo "taps_max = $&taps_max"
echo "taps_end = $&taps_end"
.endc

.end
