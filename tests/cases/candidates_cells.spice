* Cells for the candidate tests, hand-written
.subckt pga_top inp inn outp outn vdd vss
xota  vgp vgn outp outn vdd vss pga_ota
xrnet inp inn outp outn vgp vgn vss pga_rnet
.ends pga_top

.subckt pga_ota vgp vgn outp outn vdd vss
XM1 n1 vgp tail vdd sg13_hv_pmos w=10u l=2u ng=2 m=1
XM2 n2 vgn tail vdd sg13_hv_pmos w=10u l=2u ng=2 m=1
XM3 n1 n1 vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XM4a n2 n1 vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XM4b n2 n1 vss vss sg13_hv_nmos w=2u
+ l=1u ng=1 m=1
XMT tail tail vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
XR11 tail rm vss rppd w=1u l=2u m=1 b=0
XR12 rm vss vss rppd w=1u l=2u m=1 b=0
XR9 n1 vss vss rppd w=1u l=1u m=1 b=0
XR10 n2 vss vss rppd w=1u l=4u m=1 b=0
.ends pga_ota

.subckt pga_rnet inp inn outp outn vgp vgn vss
XR1 inp a vss rppd w=4u l=6u m=1 b=0
XR2 a vgp vss rppd w=4u l=6u m=1 b=0
XR3 inn c vss rppd w=4u l=6u m=1 b=0
XR4 inn c vss rppd w=4u l=6u m=1 b=0
XR5 c vgn vss rppd w=4u l=6u m=1 b=0
.ends pga_rnet
