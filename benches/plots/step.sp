* step.sp    2 V differential output step at gain 8

.include ../../spice/pga_top.spice
.include ../../build/netlist/pga_ctrl.spice
.include ../pga_fixture.spice
.include ../trim_zero.spice

* ------------------------------------------------------------------------------
* Supplies and gain code 3
* ------------------------------------------------------------------------------

vvdd     vdd      0 {vdd}
vvddcore vdd_core 0 {vdd_core}
vgain0   gain0    0 {vdd_core}
vgain1   gain1    0 {vdd_core}
vgain2   gain2    0 0

* ------------------------------------------------------------------------------
* Input step
* ------------------------------------------------------------------------------

* The rising step of the settle bench, -1 V to +1 V at the output with a
* 10 ns edge at 5 us, and its make-up for the source drop
.param vc = {vdd / 2}
.param a  = {0.0625 * (1 + 50 * 9 / 36k)}
vsrcp srcp 0 pwl(0 {vc-a} 5u {vc-a} 5.01u {vc+a})
vsrcn srcn 0 pwl(0 {vc+a} 5u {vc+a} 5.01u {vc-a})

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Same step limits as the settle bench, so the edge is resolved alike
.control
save v(outp) v(outn)
tran 2n 10u 0 5n
let vod = v(outp) - v(outn)
wrdata step.dat vod
meas tran v_final find vod at=9.9u
echo "v_final = $&v_final"
.endc

.end
