* ==============================================================================
* loop_body.spice    Loop bench shared by loop.sp and loop_trim.sp
* ==============================================================================

.include ../build/netlist/pga_ctrl.spice
.include ../build/netlist/pga_ota.spice
.include ../build/netlist/pga_cmfb.spice
.include ../build/netlist/pga_bias.spice
.include ../build/netlist/pga_rnet.spice
.include ../build/netlist/pga_lvlshift.spice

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

* Extra virtual-ground capacitance, stepped by alter for the wiring case
cvgp vgp vss 1a
cvgn vgn vss 1a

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

* Middlebrook's double injection: run 1 drives the probe sources and gives
* the voltage return ratio Tv = -v(ota side) / v(load side), run 2 drives
* the current sources and gives the current return ratio Ti. Then
* T = (Tv Ti - 1) / (Tv + Ti + 2), and the margin is read where |T| is 1.
* A loop whose phase at 10 Hz is not near 0 deg is positive feedback and
* gets a margin of -180 deg. T at 10 Hz is the low-frequency loop gain. The
* deck runs the first {cases} cases, each figure printed once its case ran.
* A case whose analysis fails prints 'failed' for its margin and for the
* worst margins, so the rows that read them fail too. Every plot is
* destroyed at the end of a case, so a failed case can't read the figures
* of the case before it.
.csparam vcore = {vdd_core}

* ngspice falls back to a transient operating point when gmin and source
* stepping fail. Its default 100 ns step stops with 'timestep too small' at
* gain 1, tt and -40 C with the drawn OTA and the schematic CMFB, where a
* 10 ns step converges (failure F47).
.control
optran 1 1 1 10n 30u 0
save otap otan outp outn vprobep#branch vproben#branch

* Cases: gain code, mode (0 differential, 1 common), extra 0.1 pF a ground
compose codes values  0 0  0  1 1  2 2  3 3  4 4
compose modes values  0 1  0  0 1  0 1  0 1  0 1
compose extra values  0 0  1  0 0  0 0  0 0  0 0
set pm_min = 1000
set cm_pm_min = 1000
set failed = 0
let n = 0
while n < cases
  let code = codes[n]
  let mode = 2 * modes[n] - 1
  let b0 = vcore * ((code eq 1) or (code eq 3))
  let b1 = vcore * ((code eq 2) or (code eq 3))
  let b2 = vcore * (code eq 4)
  let cvg = 1e-18 + 0.1p * extra[n]
  alter vgain0 dc = $&b0
  alter vgain1 dc = $&b1
  alter vgain2 dc = $&b2
  alter cvgp = $&cvg
  alter cvgn = $&cvg

  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = $&mode
  ac dec 40 10 1g
  let tv = -(v(otap) + mode * v(otan)) / (v(outp) + mode * v(outn))
  set run1 = $curplot

  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = $&mode
  ac dec 40 10 1g
  let pm = -1000
  let ip = (i(vprobep) + mode * i(vproben)) / 2
  let ti = -ip / (ip + 1)
  let t = ({$run1}.tv * ti - 1) / ({$run1}.tv + ti + 2)
  let t_db = db(t)
  let t_ph = 180 / pi * cph(t)
  meas ac f_unity when t_db = 0 fall=1
  meas ac ph_unity find t_ph at=f_unity
  meas ac t_10k find t_db at=10k
  meas ac t_30k find t_db at=30k
  let t_lf = t_db[0]
  let pm = 180 + ph_unity
  if abs(t_ph[0]) > 90
    let pm = -180
  end
  let f_mhz = f_unity / 1e6
  let ok = pm gt -999
  if ok
    set pm_text = "$&pm"
    echo "case $&n code $&code mode $&mode extra $&cvg F: unity $&f_mhz MHz, margin $&pm deg, T $&t_lf dB at 10 Hz, $&t_10k dB at 10 kHz, $&t_30k dB at 30 kHz"
  else
    set pm_text = "failed"
    set failed = 1
    echo "case $&n code $&code mode $&mode extra $&cvg F: failed"
  end

  if n eq 0
    set pm_deg = "$pm_text"
    set ugf_mhz = "$&f_mhz"
  end
  if n eq 1
    set cm_pm_deg = "$pm_text"
    set cm_ugf_mhz = "$&f_mhz"
  end
  if n eq 2
    set pm_vg_extra_deg = "$pm_text"
  end
  if n eq 7
    set t_g8_10k_db = "$&t_10k"
    set t_g8_30k_db = "$&t_30k"
  end
  if n eq 9
    set t_g16_lf_db = "$&t_lf"
  end
  if ok and (extra[n] eq 0)
    if mode lt 0
      if pm < $pm_min
        set pm_min = "$&pm"
      end
    else
      if pm < $cm_pm_min
        set cm_pm_min = "$&pm"
      end
    end
  end
  destroy all
  let n = n + 1
end

echo "pm_deg = $pm_deg"
echo "ugf_mhz = $ugf_mhz"
echo "cm_pm_deg = $cm_pm_deg"
echo "cm_ugf_mhz = $cm_ugf_mhz"
if $?pm_vg_extra_deg
  echo "pm_vg_extra_deg = $pm_vg_extra_deg"
end
if $?t_g8_10k_db
  echo "t_g8_10k_db = $t_g8_10k_db"
  echo "t_g8_30k_db = $t_g8_30k_db"
end
if $?t_g16_lf_db
  echo "t_g16_lf_db = $t_g16_lf_db"
end
if cases ge 11
  if $failed
    echo "pm_min_deg = failed"
    echo "cm_pm_min_deg = failed"
  else
    echo "pm_min_deg = $pm_min"
    echo "cm_pm_min_deg = $cm_pm_min"
  end
end
.endc

