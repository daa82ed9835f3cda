* ==============================================================================
* tiny_pair.spice    Differential pair and follower for netlist tests
* ==============================================================================

.subckt tiny_pair vcc vss inp inn outp outn tail
XQ1 outn inp tail vss npn13G2 Nx=1 ; left half
xq2 outp inn tail vss npn13g2 $ right half
r1 vcc outn 2k
r2 vcc OUTP 2k
.ends tiny_pair

.subckt tiny_follower vcc vss in out
+ load=5k
xqf vcc in out vss
+ npn13G2
rf out gnd {load}
.ends
