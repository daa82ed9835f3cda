* ==============================================================================
* tiny_top.spice    Two-level hierarchy for netlist tests
* ==============================================================================

.include tiny_pair.spice

.subckt tiny_top vcc vss inp inn outp outn params: bias=20k
xpair vcc vss inp inn mid_p mid_n tail tiny_pair
xqt tail base 0 vss npn13G2
xqb base base 0 vss npn13G2
rb vcc base {bias}
xfp vcc vss mid_n outp tiny_follower load = 4k
xfn vcc vss mid_p outn tiny_follower
c1 outp outn 10f
.ends
