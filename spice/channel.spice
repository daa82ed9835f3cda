* ==============================================================================
* channel.spice    One track-and-hold channel
* ==============================================================================

.subckt channel vcc vss inp inn clkp clkn tm outp outn vbn vbn_ptat vcasc vcasc_hold

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xclk  vcc vss clkp clkn tm ck_track ck_hold vbn clock_buffer
Xin   vcc vss inp inn lp ln vbn vbn_ptat vcasc input_buffer
Xsw   vcc vss lp ln hp hn ck_track ck_hold vbn vbn_ptat vcasc_hold sample_switch
Xout  vcc vss hp hn outp outn vbn vcasc output_buffer

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* Input buffer to switch, about 60 um of Metal2 each
XWLP  lp       vss cparasitic c=12f
XWLN  ln       vss cparasitic c=12f

* Hold nodes to the output buffer, short and shielded
XWHP  hp       vss cparasitic c=8f
XWHN  hn       vss cparasitic c=8f

* Clock lines run to both switch sides, about 150 um each
XWCT  ck_track vss cparasitic c=30f
XWCH  ck_hold  vss cparasitic c=30f

* Outputs to the macro edge
XWOP  outp     vss cparasitic c=15f
XWON  outn     vss cparasitic c=15f

.ends channel
