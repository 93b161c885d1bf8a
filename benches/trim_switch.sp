* trim_switch.sp    Gain moved by the trim switches' on-resistance, in steps

.include ../spice/pga_top.spice
.include ../build/netlist/pga_ctrl.spice
.include pga_fixture.spice
.include trim_code.spice

* ------------------------------------------------------------------------------
* Supplies, gain code 0 and a held input
* ------------------------------------------------------------------------------

vvdd     vdd      0 {vdd}
vvddcore vdd_core 0 {vdd_core}
vgain0   gain0    0 0
vgain1   gain1    0 0
vgain2   gain2    0 0

* +/-0.5 V a side, the peak of a 2 Vpp output
vsrcp srcp 0 {vdd / 2 + 0.5}
vsrcn srcn 0 {vdd / 2 - 0.5}

.csparam vdd_half = {vdd / 2}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Each ladder is ideal rppd units, so its output is the weighted sum of its
* leg nodes, 2^k / 64 for leg k and 1 / 64 for the termination. With ideal
* switches each leg node would sit on outp or outn as its control says. The
* difference of the two sums, over one step of the ladder (vod / 64), is
* how far the switches move that side's injection, and the gain moves by the
* mean of the two sides.
.control
op
let vod = v(outp) - v(outn)
let sum_p = v(xdut.xrnet.pterm) / 64
let sum_n = v(xdut.xrnet.nterm) / 64
let ideal_p = v(outn) / 64
let ideal_n = v(outp) / 64
let drop_max = 0
let k = 0
while k < 6
  let weight = 2^k / 64
  let high = v(xdut.xrnet.up$&k) gt vdd_half
  let to_p = high * v(outp) + (1 - high) * v(outn)
  let to_n = high * v(outn) + (1 - high) * v(outp)
  let sum_p = sum_p + weight * v(xdut.xrnet.pleg$&k)
  let sum_n = sum_n + weight * v(xdut.xrnet.nleg$&k)
  let ideal_p = ideal_p + weight * to_p
  let ideal_n = ideal_n + weight * to_n
  let drop = abs(v(xdut.xrnet.pleg$&k) - to_p)
  if drop > drop_max
    let drop_max = drop
  end
  let drop = abs(v(xdut.xrnet.nleg$&k) - to_n)
  if drop > drop_max
    let drop_max = drop
  end
  echo "leg $&k high $&high drops $&drop V"
  let k = k + 1
end

* A step raises string P's ladder by vod / 64 and lowers string N's
let shift_p_steps = 64 * (sum_p - ideal_p) / vod
let shift_n_steps = 64 * (ideal_n - sum_n) / vod
let shift_steps = (shift_p_steps + shift_n_steps) / 2
let shift_abs_steps = abs(shift_steps)
let drop_max_uv = 1e6 * drop_max
echo "vod_v = $&vod"
echo "drop_max_uv = $&drop_max_uv"
echo "shift_p_steps = $&shift_p_steps"
echo "shift_n_steps = $&shift_n_steps"
echo "shift_steps = $&shift_steps"
echo "shift_abs_steps = $&shift_abs_steps"
.endc

.end
