* loop_gain.sp    Differential loop gain and phase at gains 1 and 16

.include ../../build/netlist/pga_ctrl.spice
.include ../../build/netlist/pga_ota.spice
.include ../../build/netlist/pga_cmfb.spice
.include ../../build/netlist/pga_bias.spice
.include ../../build/netlist/pga_rnet.spice
.include ../../build/netlist/pga_lvlshift.spice
.include ../trim_zero.spice

* ------------------------------------------------------------------------------
* Amplifier with the loop opened at the OTA outputs
* ------------------------------------------------------------------------------

* The blocks are wired as in pga_top, with a probe in series with each OTA
* output. Each probe is a 0 V source for voltage injection and a current
* source for current injection, so the loop keeps its bias and loading.
xctrl pin_gain0 pin_gain1 pin_gain2 pin_trim0 pin_trim1 pin_trim2 pin_trim3
+ pin_trim4 pin_trim5 sel0 sel1 sel2 sel3 sel4 legsel0 legsel1 legsel2 legsel3
+ legsel4 legsel5 vdd_core vss pga_ctrl
xls0  sel0 tap0 vdd vdd_core vss pga_lvlshift
xls1  sel1 tap1 vdd vdd_core vss pga_lvlshift
xls2  sel2 tap2 vdd vdd_core vss pga_lvlshift
xls3  sel3 tap3 vdd vdd_core vss pga_lvlshift
xls4  sel4 tap4 vdd vdd_core vss pga_lvlshift
xlsl0 legsel0 leg0 vdd vdd_core vss pga_lvlshift
xlsl1 legsel1 leg1 vdd vdd_core vss pga_lvlshift
xlsl2 legsel2 leg2 vdd vdd_core vss pga_lvlshift
xlsl3 legsel3 leg3 vdd vdd_core vss pga_lvlshift
xlsl4 legsel4 leg4 vdd vdd_core vss pga_lvlshift
xlsl5 legsel5 leg5 vdd vdd_core vss pga_lvlshift
xrnet inp inn outp outn vgp vgn tap0 tap1 tap2 tap3 tap4 leg0 leg1 leg2 leg3 leg4
+ leg5 vdd vss pga_rnet
xota  vgp vgn otap otan cmc ib_ota vdd vss pga_ota
xcmfb outp outn cmc ib_cmfb vdd vss pga_cmfb
xbias ib_ota ib_cmfb vdd vss pga_bias

vprobep otap outp dc 0 ac 0
vproben otan outn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

* ------------------------------------------------------------------------------
* Source, load and supplies
* ------------------------------------------------------------------------------

rsrcp srcp inp 50
rsrcn srcn inn 50
vsrcp srcp 0 {vdd / 2}
vsrcn srcn 0 {vdd / 2}
rload outp outn 10k
cloadp outp vss 5p
cloadn outn vss 5p
vss vss 0 0

vvdd     vdd      0 {vdd}
vvddcore vdd_core 0 {vdd_core}
vgain0   gain0    0 0
vgain1   gain1    0 0
vgain2   gain2    0 0

* Gain and trim pins through kit cells on vdd_core, as in the fixture. The
* deck drives trim0 to trim5.
xdrvg0 pin_gain0 gain0 vdd_core vss sg13g2_buf_1
xdrvg1 pin_gain1 gain1 vdd_core vss sg13g2_buf_1
xdrvg2 pin_gain2 gain2 vdd_core vss sg13g2_buf_1
xdrvt0 pin_trim0 trim0 vdd_core vss sg13g2_buf_1
xdrvt1 pin_trim1 trim1 vdd_core vss sg13g2_buf_1
xdrvt2 pin_trim2 trim2 vdd_core vss sg13g2_buf_1
xdrvt3 pin_trim3 trim3 vdd_core vss sg13g2_buf_1
xdrvt4 pin_trim4 trim4 vdd_core vss sg13g2_buf_1
xdrvt5 pin_trim5 trim5 vdd_core vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Double injection as in the loop bench, differential mode only. Each code
* writes loop_codeN with frequency, |T| in dB and the phase of T in degrees.
.csparam vcore = {vdd_core}

.control
save otap otan outp outn vprobep#branch vproben#branch

compose codes values 0 4
let n = 0
while n < 2
  let code = codes[n]
  let b0 = vcore * ((code eq 1) or (code eq 3))
  let b1 = vcore * ((code eq 2) or (code eq 3))
  let b2 = vcore * (code eq 4)
  alter vgain0 dc = $&b0
  alter vgain1 dc = $&b1
  alter vgain2 dc = $&b2

  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = -1
  ac dec 40 10 1g
  let tv = -(v(otap) - v(otan)) / (v(outp) - v(outn))
  set run1 = $curplot

  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = -1
  ac dec 40 10 1g
  let ip = (i(vprobep) - i(vproben)) / 2
  let ti = -ip / (ip + 1)
  let t = ({$run1}.tv * ti - 1) / ({$run1}.tv + ti + 2)
  let t_db = db(t)
  let t_ph = 180 / pi * cph(t)
  meas ac f_unity when t_db = 0 fall=1
  meas ac ph_unity find t_ph at=f_unity
  let pm = 180 + ph_unity
  set outfile = "loop_code$&code"
  wrdata $outfile t_db t_ph
  echo "pm_deg_$&code = $&pm"
  destroy $run1
  let n = n + 1
end
.endc

.end
