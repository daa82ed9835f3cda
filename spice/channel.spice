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

.ends channel
