* closed_loop.sp    Closed-loop gain against frequency at every gain code

.include ../../spice/pga_top.spice
.include ../../build/netlist/pga_ctrl.spice
.include ../pga_fixture.spice
.include ../trim_zero.spice

* ------------------------------------------------------------------------------
* Supplies and gain code, set per run
* ------------------------------------------------------------------------------

vvdd     vdd      0 {vdd}
vvddcore vdd_core 0 {vdd_core}
vgain0   gain0    0 0
vgain1   gain1    0 0
vgain2   gain2    0 0

* ------------------------------------------------------------------------------
* Differential source
* ------------------------------------------------------------------------------

vsrcp srcp 0 dc {vdd / 2} ac 0.5
vsrcn srcn 0 dc {vdd / 2} ac 0.5 180

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Gain is read at the pins, as in the function bench. wrdata takes no file
* extension after a variable, so the files are named closed_loop_codeN.
.csparam vcore = {vdd_core}

.control
save outp outn inp inn
let code = 0
while code < 5
  let b0 = vcore * ((code eq 1) or (code eq 3))
  let b1 = vcore * ((code eq 2) or (code eq 3))
  let b2 = vcore * (code eq 4)
  alter vgain0 dc = $&b0
  alter vgain1 dc = $&b1
  alter vgain2 dc = $&b2
  ac dec 20 10 100meg
  let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let gain_deg = 180 / pi * cph((v(outp) - v(outn)) / (v(inp) - v(inn)))
  set outfile = "closed_loop_code$&code"
  wrdata $outfile gain_db gain_deg
  let lf_db = gain_db[0]
  echo "gain_lf_db_$&code = $&lf_db"
  let code = code + 1
end
.endc

.end
