Hold feedthrough testbench
* ==============================================================================
* hold.sp    Hold-mode feedthrough at 484.375 MHz
* ==============================================================================


* ------------------------------------------------------------------------------
* Supply, input and clock
* ------------------------------------------------------------------------------

Vcc   vcc 0 {vdd}

Vcm   cm  0 {vdd-1.10}
Vsp   sp  cm dc 0 ac 0.5 sin(0 0.25 484.375e6)
Esn   sn  cm cm sp 1
Rsp   sp  inp 50
Rsn   sn  inn 50

* Two clock periods, then the clock stops in hold at 2 ns. The on-die
* terminations halve the EMF, so the pins see 0.4 Vpp per side.
Vckcm ckcm 0 {vdd-0.30}
Vck   ckd  0 pwl(0 -0.4 0.485n -0.4 0.515n 0.4 0.985n 0.4 1.015n -0.4
+                1.485n -0.4 1.515n 0.4 1.985n 0.4 2.015n -0.4)
Ecp   cpi ckcm ckd 0 1
Ecn   cni ckcm ckd 0 -1
Rcp   cpi clkp 50
Rcn   cni clkn 50
* The transient starts in test mode and TM falls at 0.3 ns, because the
* operating point with the clock resting in hold is not found at every
* corner and mismatch sample, while the one in track is. The overdrive
* bench keeps the start from a long hold.
Vtm   tm  0 dc {vdd} pwl(0 {vdd} 0.3n {vdd} 0.35n 0)

Xdut  vcc 0 inp inn clkp clkn tm outp outn track_hold
Cop   outp 0 150f
Con   outn 0 150f

.save v(inp) v(inn) v(outp) v(outn) v(xdut.xbias_sref)

* ------------------------------------------------------------------------------
* Track gain at the tone, then the held run
* ------------------------------------------------------------------------------

* The held output is referred to the track-mode gain at the same frequency,
* taken with TM high so that the switch is on.
.control
set wr_singlescale
set wr_vecnames
ac lin 1 484.375e6 484.375e6
let track_gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
echo "track_gain = $&track_gain"

tran 2p 12.5n 0 2p
wrdata hold_tran.dat all
.endc

.end
