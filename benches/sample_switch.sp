Sample switch testbench
* ==============================================================================
* sample_switch.sp    Track gain and hold isolation of the switch
* ==============================================================================

.include $ROOT/spice/output_buffer.spice

* ------------------------------------------------------------------------------
* Supply and stand-in bias
* ------------------------------------------------------------------------------

* Ideal 367 uA references and ideal levels stand in for the bias cell, and
* the clock buffer's settled levels for its outputs.
Vcc    vcc 0 {vdd}
Iref   vcc vbn 366.7u
XMref  vbn vbn tref 0 sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRref  tref 0 0 rppd w=2u l=1.83u
Iptat  vcc vbn_ptat 366.7u
XMptat vbn_ptat vbn_ptat tptat 0 sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRptat tptat 0 0 rppd w=2u l=1.83u
Vcasc  vcc vcasc 0.30
Vcasch vcc vcasc_hold 0.65
Vtrack vcc ck_track 1.40
Vhold  vcc ck_hold 1.79

* ------------------------------------------------------------------------------
* L through the input buffer's 270 ohm loads, output buffer behind
* ------------------------------------------------------------------------------

Vlp    sp 0 dc {vdd-0.33} ac 0.5
Vln    sn 0 dc {vdd-0.33} ac 0.5 180
Rlp    sp inp 270
Rln    sn inn 270

Xdut   vcc 0 inp inn holdp holdn ck_track ck_hold vbn vbn_ptat vcasc_hold sample_switch
Xout   vcc 0 holdp holdn outp outn vbn vcasc output_buffer
Cop    outp 0 150f
Con    outn 0 150f

* ------------------------------------------------------------------------------
* Track, then hold with the clock levels swapped
* ------------------------------------------------------------------------------

* In hold the clamp holds L, so the isolation is referred to the source
* behind the 270 ohm loads.
.control
ac lin 1 484.375e6 484.375e6
let track_gain = mag(v(holdp) - v(holdn))/mag(v(inp) - v(inn))
echo "track_gain = $&track_gain"

alter vtrack dc=1.79
alter vhold dc=1.40
ac lin 1 484.375e6 484.375e6
let hold_isolation_db = db(mag(v(holdp) - v(holdn))/mag(v(sp) - v(sn)))
echo "hold_isolation_db = $&hold_isolation_db"
.endc

.end
