* ==============================================================================
* pga_fixture.spice    Source resistance, pin drivers, PGA and ADC load
* ==============================================================================

* 50 Ohm source a side, so gain is read at the pins and from the source
rsrcp srcp inp 50
rsrcn srcn inn 50

* Gain and trim pins driven by kit cells on vdd_core, as the register that
* feeds them would. The deck drives gain0 to gain2 and trim0 to trim5.
xdrvg0 pin_gain0 gain0 vdd_core vss sg13g2_buf_1
xdrvg1 pin_gain1 gain1 vdd_core vss sg13g2_buf_1
xdrvg2 pin_gain2 gain2 vdd_core vss sg13g2_buf_1
xdrvt0 pin_trim0 trim0 vdd_core vss sg13g2_buf_1
xdrvt1 pin_trim1 trim1 vdd_core vss sg13g2_buf_1
xdrvt2 pin_trim2 trim2 vdd_core vss sg13g2_buf_1
xdrvt3 pin_trim3 trim3 vdd_core vss sg13g2_buf_1
xdrvt4 pin_trim4 trim4 vdd_core vss sg13g2_buf_1
xdrvt5 pin_trim5 trim5 vdd_core vss sg13g2_buf_1

xdut inp inn outp outn pin_gain0 pin_gain1 pin_gain2 pin_trim0 pin_trim1
+ pin_trim2 pin_trim3 pin_trim4 pin_trim5 vdd vdd_core vss pga_top

* ADC sampling load
rload outp outn 10k
cloadp outp vss 5p
cloadn outn vss 5p

vss vss 0 0
