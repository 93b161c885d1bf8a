* ==============================================================================
* pga_top.spice    SG13G2 programmable-gain amplifier, top level
* ==============================================================================

.subckt pga_top inp inn outp outn gain0 gain1 gain2 trim0 trim1 trim2 trim3 trim4
+ trim5 vdd vdd_core vss

* ------------------------------------------------------------------------------
* Gain and trim logic, level shifters
* ------------------------------------------------------------------------------

xctrl gain0 gain1 gain2 trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 sel3
+ sel4 legsel0 legsel1 legsel2 legsel3 legsel4 legsel5 vdd_core vss pga_ctrl
xls0  sel0 tap0 vdd vdd_core vss pga_lvlshift
xls1  sel1 tap1 vdd vdd_core vss pga_lvlshift
xls2  sel2 tap2 vdd vdd_core vss pga_lvlshift
xls3  sel3 tap3 vdd vdd_core vss pga_lvlshift
xls4  sel4 tap4 vdd vdd_core vss pga_lvlshift

* Each shifter output resolves low with vdd_core absent, which pga_rnet takes
* as trim code 0
xlsl0 legsel0 leg0 vdd vdd_core vss pga_lvlshift
xlsl1 legsel1 leg1 vdd vdd_core vss pga_lvlshift
xlsl2 legsel2 leg2 vdd vdd_core vss pga_lvlshift
xlsl3 legsel3 leg3 vdd vdd_core vss pga_lvlshift
xlsl4 legsel4 leg4 vdd vdd_core vss pga_lvlshift
xlsl5 legsel5 leg5 vdd vdd_core vss pga_lvlshift

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

xrnet inp inn outp outn vgp vgn tap0 tap1 tap2 tap3 tap4 leg0 leg1 leg2 leg3 leg4
+ leg5 vdd vss pga_rnet
xota  vgp vgn outp outn cmc ib_ota vdd vss pga_ota
xcmfb outp outn cmc ib_cmfb vdd vss pga_cmfb
xbias ib_ota ib_cmfb vdd vss pga_bias

.ends pga_top
