* ==============================================================================
* track_hold.spice    Top level of the 1 GS/s track-and-hold
* ==============================================================================

.subckt track_hold vcc vss inp inn clkp clkn tm outp outn

Xbias vcc vss vbn vbn_ptat vcasc vcasc_hold bias_cell
Xcki  vcc vss clkp clkn vbn clock_input
Xch   vcc vss inp inn clkp clkn tm outp outn vbn vbn_ptat vcasc vcasc_hold channel

.ends track_hold
