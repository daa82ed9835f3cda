Output buffer testbench
* ==============================================================================
* output_buffer.sp    Differential gain of the output buffer
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and stand-in bias
* ------------------------------------------------------------------------------

* A 367 uA reference into one diode-connected unit sink and an ideal cascode
* level stand in for the bias cell.
Vcc   vcc 0 {vdd}
Iref  vcc vbn 366.7u
XMref vbn vbn tref 0 sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRref tref 0 0 rppd w=2u l=1.83u
Vcasc vcc vcasc 0.30

* ------------------------------------------------------------------------------
* Held levels, buffer and loads
* ------------------------------------------------------------------------------

Vinp  inp 0 dc {vdd-1.40} ac 0.5
Vinn  inn 0 dc {vdd-1.40} ac 0.5 180

Xdut  vcc 0 inp inn outp outn vbn vcasc output_buffer
Cop   outp 0 150f
Con   outn 0 150f

* ------------------------------------------------------------------------------
* Gain at the Nyquist tone
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let out_cm_v = (v(outp) + v(outn))/2
let side_ma  = (-i(vcc)*1e3 - 0.3667)/2
echo "out_cm_v = $&out_cm_v"
echo "side_ma = $&side_ma"

ac lin 1 484.375e6 484.375e6
let gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
echo "gain = $&gain"
.endc

.end
