* ==============================================================================
* thd_body.spice    THD bench shared by thd.sp and thd_trim.sp
* ==============================================================================

.include ../spice/pga_top.spice
.include ../build/netlist/pga_ctrl.spice
.include pga_fixture.spice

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
* Stimulus
* ------------------------------------------------------------------------------

* 1 V peak differential at the output, so 0.5 / gain peak on each input,
* raised by the drop across the 50 Ohm source into the input part of the
* 36 kOhm string
.param vin_peak = {0.5 / gain * (1 + 50 * (1 + gain) / 36k)}
vsrcp srcp 0 sin({vdd / 2} {vin_peak} 10k 0 0 0)
vsrcn srcn 0 sin({vdd / 2} {vin_peak} 10k 0 0 180)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Two coherent periods after 19 us of settling, with 1 us spare because
* the first point written lies one step after the start of the record
.control
save v(outp) v(outn)
tran 20n 220u 19u 20n
wrdata thd.dat v(outp) v(outn)
.endc

