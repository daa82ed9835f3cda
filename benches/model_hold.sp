Model hold testbench
* ==============================================================================
* model_hold.sp    Pedestal and drift against the held value
* ==============================================================================


* ------------------------------------------------------------------------------
* Supply, input and clock
* ------------------------------------------------------------------------------

Vcc   vcc 0 {vdd}

* Seven differential levels from -0.5 to 0.5 V, three periods each up to
* 36 ns, so that the last of each three holds follows a settled track of
* the same level. A level moves a quarter period after an edge, in hold.
Vcm   cm  0 {vdd-1.10}
Vsp   sp  cm pwl(0 -0.25 18.25n -0.25 18.28n -0.17 21.25n -0.17 21.28n -0.08 24.25n -0.08 24.28n 0
+     27.25n 0 27.28n 0.08 30.25n 0.08 30.28n 0.17 33.25n 0.17 33.28n 0.25)
Esn   sn  cm cm sp 1
Rsp   sp  inp 50
Rsn   sn  inn 50

* Track-to-hold edges on whole nanoseconds, as in the sfdr bench
Vckcm ckcm 0 {vdd-0.30}
Vck   ckd  0 pulse(-0.4 0.4 0.485n 30p 30p 0.47n 1n)
Ecp   cpi ckcm ckd 0 1
Ecn   cni ckcm ckd 0 -1
Rcp   cpi clkp 50
Rcn   cni clkn 50
* The run starts in test mode and TM falls at 0.3 ns, as in the sfdr bench:
* with a full-scale DC input the operating point with the clock resting in
* hold is not found at tt, while the one in track is.
Vtm   tm  0 dc {vdd} pwl(0 {vdd} 0.3n {vdd} 0.35n 0)

Xdut  vcc 0 inp inn clkp clkn tm outp outn track_hold
Cop   outp 0 150f
Con   outn 0 150f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(inp) v(inn) v(xdut.xch_lp) v(xdut.xch_ln) v(xdut.xch_hp) v(xdut.xch_hn) v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 36.5n 0 5p
wrdata model_hold.dat v(inp) v(inn) v(xdut.xch_lp) v(xdut.xch_ln) v(xdut.xch_hp) v(xdut.xch_hn) v(outp) v(outn)
.endc

.end
