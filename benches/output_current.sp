* output_current.sp    Least drain current of each output device over a THD period

* ------------------------------------------------------------------------------
* Supplies, gain 8 and stimulus of the THD bench
* ------------------------------------------------------------------------------

vvdd     vdd      0 {vdd}
vvddcore vdd_core 0 {vdd_core}
vgain0   gain0    0 {vdd_core}
vgain1   gain1    0 {vdd_core}
vgain2   gain2    0 0

.param vin_peak = {0.0625 * (1 + 50 * 9 / 36k)}
vsrcp srcp 0 sin({vdd / 2} {vin_peak} 10k 0 0 0)
vsrcn srcn 0 sin({vdd / 2} {vin_peak} 10k 0 0 180)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* One period after 20 us of settling, as in the THD record. The currents
* are read by schematic instance name, so the deck must never be given an
* extracted OTA.
.control
save v(outp) v(outn)
+ @n.xdut.xota.xmonp.nsg13_hv_nmos[ids] @n.xdut.xota.xmonn.nsg13_hv_nmos[ids]
+ @n.xdut.xota.xmopp.nsg13_hv_pmos[ids] @n.xdut.xota.xmopn.nsg13_hv_pmos[ids]
tran 20n 120u 20u 20n

let vod = v(outp) - v(outn)
let swing = vecmax(vod) - vecmin(vod)
echo "output swing $&swing Vpp differential"

let monp = 1e6 * vecmin(@n.xdut.xota.xmonp.nsg13_hv_nmos[ids])
let monn = 1e6 * vecmin(@n.xdut.xota.xmonn.nsg13_hv_nmos[ids])
let mopp = 1e6 * vecmin(@n.xdut.xota.xmopp.nsg13_hv_pmos[ids])
let mopn = 1e6 * vecmin(@n.xdut.xota.xmopn.nsg13_hv_pmos[ids])
echo "i_monp_min_ua = $&monp"
echo "i_monn_min_ua = $&monn"
echo "i_mopp_min_ua = $&mopp"
echo "i_mopn_min_ua = $&mopn"
echo "output_swing_vpp = $&swing"
.endc

.end
