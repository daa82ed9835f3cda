* input_buffer.sp    doublet HD3, tail nodes and cascode current

* ------------------------------------------------------------------------------
* Supply and stand-in bias
* ------------------------------------------------------------------------------

* The bias cell is replaced by an ideal 50 uA unit reference and an ideal
* cascode level, so this bench sees the doublet alone.
Vcc   vcc 0 {vdd}
Iref  vcc vbn 50u
XMref vbn vbn tref 0 sg13_hv_nmos w=2u l=1u ng=1 as=1e-12 ad=1e-12 ps=5u pd=5u
XRref tref 0 0 rppd w=1u l=15.1u
Vcasc vcc vcasc 0.30

* ------------------------------------------------------------------------------
* Source, 50 ohm per side
* ------------------------------------------------------------------------------

Vcm  cm  0 {vdd-1.10}
Vsp  sp  cm 0
Esn  sn  cm cm sp 1
Rsp  sp  inp 50
Rsn  sn  inn 50

Xdut vcc 0 inp inn outp outn vbn vbn vcasc input_buffer

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.sa1) v(xdut.sa2) v(xdut.sb1) v(xdut.sb2) v(xdut.xn) v(xdut.xp) v(vcc) @n.xmref.nsg13_hv_nmos[ids]
dc vsp -0.375 0.375 0.005
let vd = v(inp) - v(inn)
let vo = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata dc_corner.dat vd vo v(xdut.xn) v(xdut.sa1) v(xdut.sa2) v(xdut.sb1) v(xdut.sb2) v(outp) v(outn)
let gain = (vo[85]-vo[65])/(vd[85]-vd[65])
echo "gain = $&gain"
let tail = v(xdut.sa1)
let tmin = vecmin(v(xdut.sa1))
let tmin = min(tmin, vecmin(v(xdut.sa2)))
let tmin = min(tmin, vecmin(v(xdut.sb1)))
let tmin = min(tmin, vecmin(v(xdut.sb2)))
echo "tail_min_v = $&tmin"
let icp = (v(vcc) - v(outn))/270
let lmin = vecmin(v(outp))
echo "l_low_drop_v = $&lmin"
option temp=-20
dc vsp -0.375 0.375 0.005
let vd = v(inp) - v(inn)
let vo = v(outp) - v(outn)
wrdata dc_cold.dat vd vo
option temp=85
dc vsp -0.375 0.375 0.005
let vd = v(inp) - v(inn)
let vo = v(outp) - v(outn)
wrdata dc_hot.dat vd vo
.endc
.end
