Untrimmed offset testbench
* ==============================================================================
* offset.sp    Test-mode input offset with the clock resting in hold
* ==============================================================================


* ------------------------------------------------------------------------------
* Supply, input and clock
* ------------------------------------------------------------------------------

Vcc   vcc 0 {vdd}

* The negative side mirrors the positive one about the CM
Vcm   cm  0 {vdd-1.10}
Vsp   sp  cm dc 0
Esn   sn  cm cm sp 1
Rsp   sp  inp 50
Rsn   sn  inn 50

* CLKN above CLKP holds the switch, and TM high overrides it
Vckcm ckcm 0 {vdd-0.30}
Vck   ckd  0 -0.2
Ecp   cpi ckcm ckd 0 1
Ecn   cni ckcm ckd 0 -1
Rcp   cpi clkp 50
Rcn   cni clkn 50
Vtm   tm  0 {vdd}

Xdut  vcc 0 inp inn clkp clkn tm outp outn track_hold
Cop   outp 0 150f
Con   outn 0 150f

* ------------------------------------------------------------------------------
* Sweep, then a short transient for the bias current
* ------------------------------------------------------------------------------

.save v(inp) v(inn) v(outp) v(outn) v(xdut.xbias_sref)

.control
set wr_singlescale
set wr_vecnames
dc vsp -0.25 0.25 0.005
wrdata offset_dc.dat all

tran 0.1n 20n
wrdata offset_tran.dat all
.endc

.end
