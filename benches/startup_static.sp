* startup_static.sp    Bias start-up from the zero-current state

.include ../spice/pga_top.spice
.include ../build/netlist/pga_ctrl.spice
.include pga_fixture.spice
.include trim_zero.spice

* ------------------------------------------------------------------------------
* Fixed supplies, gain code 0
* ------------------------------------------------------------------------------

vvdd     vdd      0 {vdd}
vvddcore vdd_core 0 {vdd_core}
vgain0   gain0    0 0
vgain1   gain1    0 0
vgain2   gain2    0 0
vsrcp    srcp     0 {vdd / 2}
vsrcn    srcn     0 {vdd / 2}

* ------------------------------------------------------------------------------
* Zero-current state of the bias core
* ------------------------------------------------------------------------------

* The bench clamps the core nodes off through kit transistors whose gates
* release at 100 ns with 10 ns edges. Neither .ic with uic (the devices'
* inner nodes start at 0 V and their step to VDD kicks the core as a ramp
* would) nor .ic alone (the clamped operating point fails, and the transient
* operating point that ngspice falls back to ignores .ic) holds the state.
vclampn clampn 0 pwl(0 {vdd} 100n {vdd} 110n 0)
vclampp clampp 0 pwl(0 0 100n 0 110n {vdd})
xclampnb xdut.xbias.nb clampn vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xclampnr xdut.xbias.nr clampn vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xclamppb xdut.xbias.pb clampp vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1

.csparam vdd_final = {vdd}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Settled means the OTA bias line within 10 mV of its final value and the
* output common mode within 10 mV of VDD/2, from then to the end
.control
save v(outp) v(outn) v(xdut.ib_ota) v(xdut.xbias.nb)
tran 2n 30u 0 20n
meas tran nb_clamped find v(xdut.xbias.nb) at=90n
let vocm = (v(outp) + v(outn)) / 2
let bias = v(xdut.ib_ota)
meas tran bias_end avg bias from=28u to=30u
let late = (abs(vocm - vdd_final / 2) gt 10m) or (abs(bias - bias_end) gt 10m)
let t_start_us = 1e6 * (vecmax(late * time) - 110n)
echo "t_start_us = $&t_start_us"
.endc

.end
