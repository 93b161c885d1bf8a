* noise.sp    Input-referred noise density with each device's share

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
* Differential source
* ------------------------------------------------------------------------------

* One source across the two 50 Ohm source resistors, so the noise is
* referred to the differential input
vcm   srccm 0     {vdd / 2}
vsrcn srcn  srccm 0
vdiff srcp  srccm dc 0 ac 1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
noise v(outp,outn) vdiff dec 20 1k 100k 1
setplot noise1
let at_10k = abs(frequency - 10k) eq vecmin(abs(frequency - 10k))
let vn_nv = 1e9 * vecmax(at_10k * inoise_spectrum)
echo "vn_nv = $&vn_nv"
set filetype=ascii
write noise.raw
.endc

.end
