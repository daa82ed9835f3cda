* Written for tests/test_offset_groups.py: a few devices of each block,
* named and connected as in an extraction of the drawn core

.subckt input_buffer vcc vss inp inn outp outn vbn vbn_ptat vcasc
X0 eb3 sb2 vss rppd l=1.27u w=4u b=0
X1 sb1 vbn tb1 vss sg13_hv_nmos ad=13.6p pd=80.68u as=7.6p ps=40.38u w=40u l=1u pre_layout=0
X3 sb1 sb2 vss rppd l=11.7u w=2u b=0
X5 vcc outn vss rppd l=8.02u w=8u b=0
X6 vcc xn vss rppd l=9.62u w=2u b=0
X10 ta1 vss vss rppd l=1.83u w=6u b=0
XQCN outp vcasc xp vss npn13g2 nx=4
XQB1 xn inp eb1 vss npn13g2 nx=2
X32 vss vss vss vss npn13g2 nx=2
Cw179 vcc xn 1.195e-17
.ends input_buffer

.subckt sample_switch vcc vss inp inn holdp holdn ck_track ck_hold vbn vbn_ptat vcasc_hold
X0 stp vbn tp vss sg13_hv_nmos ad=7.6p pd=40.38u as=7.6p ps=40.38u w=40u l=1u pre_layout=0
X1 vcc ep cap_cmim l=20u w=20u
X11 stn vss vss rppd l=1.83u w=18u b=0
X20 holdn en vss rppd l=0.88u w=2u b=0
X48 holdp holdp inn vss npn13g2 nx=2
X53 c inp ep vss npn13g2 nx=2
XQTP ep ck_track tp vss npn13g2 nx=4
.ends sample_switch

.subckt output_buffer vcc vss inp inn outp outn vbn vcasc
XQFP1 cp inp outp vss npn13G2 nx=1 le=0.9u we=0.07u
XQCP vcc vcasc cp vss npn13G2 nx=4 le=0.9u we=0.07u
XMSP outp vbn sp vss sg13_hv_nmos w=200u l=1u ng=5 as=44p ad=44p ps=242.2u pd=242.2u
.ends output_buffer

.subckt bias_cell vcc vss vbn vbn_ptat vcasc vcasc_hold
XMPR pgate pgate vcc vcc sg13_hv_pmos w=8u l=2u ng=1 as=4p ad=4p ps=17u pd=17u
XRIN pgate vss vss rhigh w=0.5u l=38u
.ends bias_cell
