* Extracted OTA for the candidate tests, hand-written: one instance a finger,
* R10 drawn as two units in series, and the inner net of R11 and R12 renamed
.subckt pga_ota vgp vgn outp outn vdd vss
X0 n1 vgp tail vdd sg13_hv_pmos w=5u l=2u
X1 tail vgn n2 vdd sg13_hv_pmos w=5u l=2u
X2 n1 vgp tail vdd sg13_hv_pmos w=5u l=2u
X3 n2 vgn tail vdd sg13_hv_pmos w=5u l=2u
X4 n1 n1 vss vss sg13_hv_nmos w=4u l=1u
X5 vss n1 n2 vss sg13_hv_nmos w=2u l=1u
X6 n2 n1 vss vss sg13_hv_nmos w=2u l=1u
X7 n1 vss vss rppd w=1u l=1u
X8 r10m n2 vss rppd w=1u l=2u
X11 vss r10m vss rppd w=1u l=2u
X9 vdd vdd vdd vdd sg13_hv_pmos w=5u l=2u
X10 tail tail vdd vdd sg13_hv_pmos w=4u l=1u
X12 tail net_1 vss rppd w=1u l=2u
X13 net_1 vss vss rppd w=1u l=2u
.ends pga_ota
