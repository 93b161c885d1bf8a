* cm_recover.sp    Recovery from both outputs latched at VDD

.include ../spice/pga_top.spice
.include ../build/netlist/pga_ctrl.spice
.include pga_fixture.spice
.include trim_zero.spice

* ------------------------------------------------------------------------------
* Fixed supplies, gain code 0, inputs at the top of their range
* ------------------------------------------------------------------------------

vvdd     vdd      0 {vdd}
vvddcore vdd_core 0 {vdd_core}
vgain0   gain0    0 0
vgain1   gain1    0 0
vgain2   gain2    0 0
vsrcp    srcp     0 {vdd / 2 + 0.25}
vsrcn    srcn     0 {vdd / 2 + 0.25}

* ------------------------------------------------------------------------------
* Latched state
* ------------------------------------------------------------------------------

* Outputs at VDD, held there by the output PMOS with the output NMOS off:
* every output-stage gate and fold node low, the tail at VDD with the pair
* cut off, and the CMFB output at VDD, as a source powered before VDD can
* leave them. The state is held for the operating point and released at 0.
.ic v(outp)={vdd} v(outn)={vdd} v(xdut.xota.gnp)=0 v(xdut.xota.gpp)=0
+   v(xdut.xota.gnn)=0 v(xdut.xota.gpn)=0 v(xdut.xota.fp)=0
+   v(xdut.xota.fn)=0 v(xdut.xota.tail)={vdd} v(xdut.cmc)={vdd}

.csparam vdd_final = {vdd}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
save v(outp) v(outn)
tran 2n 20u 0 20n
let vocm = (v(outp) + v(outn)) / 2
meas tran vocm_start find vocm at=1n
meas tran vocm_end avg vocm from=19u to=20u
let recovered = abs(vocm - vdd_final / 2) gt 50m
let t_recover_us = 1e6 * vecmax(recovered * time)
let vocm_error_mv = 1000 * abs(vocm_end - vdd_final / 2)
echo "t_recover_us = $&t_recover_us"
echo "vocm_error_mv = $&vocm_error_mv"
.endc

.end
