Input buffer testbench
* ==============================================================================
* input_buffer.sp    Doublet transfer, HD3, tail nodes and cascode current
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and stand-in bias
* ------------------------------------------------------------------------------

* An ideal 367 uA unit reference and an ideal cascode level stand in for the
* bias cell, so this bench sees the doublet alone.
Vcc   vcc 0 {vdd}
Iref  vcc vbn 366.7u
XMref vbn vbn tref 0 sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRref tref 0 0 rppd w=2u l=1.83u
Vcasc vcc vcasc 0.30

* ------------------------------------------------------------------------------
* Source, 50 ohm per side
* ------------------------------------------------------------------------------

.param cm_drop = 1.10
Vcm   cm  0 {vdd-cm_drop}
Vsp   sp  cm 0
Esn   sn  cm cm sp 1
Rsp   sp  inp 50
Rsn   sn  inn 50

Xdut  vcc 0 inp inn outp outn vbn vbn vcasc input_buffer

* ------------------------------------------------------------------------------
* Transfer at the corner, then at both ends of the temperature range
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(xdut.sa1) v(xdut.sa2) v(xdut.sb1) v(xdut.sb2) @q.xdut.xqcp.qnpn13g2[ic] @q.xdut.xqcn.qnpn13g2[ic]
dc vsp -0.375 0.375 0.005
let cascp = @q.xdut.xqcp.qnpn13g2[ic]
let cascn = @q.xdut.xqcn.qnpn13g2[ic]
wrdata input_buffer_dc.dat v(inp) v(inn) v(outp) v(outn) v(xdut.sa1) v(xdut.sa2) v(xdut.sb1) v(xdut.sb2) cascp cascn

option temp=-20
dc vsp -0.375 0.375 0.005
wrdata input_buffer_cold.dat v(inp) v(inn) v(outp) v(outn)

option temp=85
dc vsp -0.375 0.375 0.005
wrdata input_buffer_hot.dat v(inp) v(inn) v(outp) v(outn)
.endc

.end
