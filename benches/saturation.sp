* saturation.sp    Saturation margin of every OTA device, schematic

* ------------------------------------------------------------------------------
* Supplies, gain 8 and input
* ------------------------------------------------------------------------------

vvdd     vdd      0 {vdd}
vvddcore vdd_core 0 {vdd_core}
vgain0   gain0    0 {vdd_core}
vgain1   gain1    0 {vdd_core}
vgain2   gain2    0 0

* The input peak of the THD bench, 1 V differential at the output
.param vin_peak = {0.0625 * (1 + 50 * 9 / 36k)}
vsrcp srcp 0 {vdd / 2}
vsrcn srcn 0 {vdd / 2}

.csparam vc = {vdd / 2}
.csparam peak = {vin_peak}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Each device's margin is Vds - Vdsat from the kit's PSP model, which reads
* Vds and Vdsat positive for both types. The instance names are those of the
* schematic, so the deck must never be given an extracted OTA.
.control
let states = vector(3)
let states[0] = 0
let states[1] = 1
let states[2] = -1
let margins = vector(3)
let k = 0
while k < 3
  let vp = vc + states[k] * peak
  let vn = vc - states[k] * peak
  alter vsrcp dc = $&vp
  alter vsrcn dc = $&vn
  op
  let vod = v(outp) - v(outn)
  let worst = 10
  set worst_name = none
  foreach dev mb0 mt m5p m5n mb1 mb2 mb3 mpc mdp1 mdp2 m1a m1b m2a m2b m7p m7n mabpp mabpn mopp mopn
    let margin = @n.xdut.xota.x{$dev}.nsg13_hv_pmos[vds] - @n.xdut.xota.x{$dev}.nsg13_hv_pmos[vdss]
    if margin < worst
      let worst = margin
      set worst_name = $dev
    end
  end
  foreach dev mn0 mn1 mn2 mnc mdn1 mdn2 m11p m11n m9p m9n mabnp mabnn monp monn
    let margin = @n.xdut.xota.x{$dev}.nsg13_hv_nmos[vds] - @n.xdut.xota.x{$dev}.nsg13_hv_nmos[vdss]
    if margin < worst
      let worst = margin
      set worst_name = $dev
    end
  end
  let margins[k] = 1000 * worst
  let worst_mv = margins[k]
  echo "state $&k output $&vod V: least margin $&worst_mv mV at $worst_name"
  let k = k + 1
end

let rest = margins[0]
let peak_worst = margins[1]
if margins[2] < peak_worst
  let peak_worst = margins[2]
end
echo "sat_margin_rest_mv = $&rest"
echo "sat_margin_peak_mv = $&peak_worst"
.endc

.end
