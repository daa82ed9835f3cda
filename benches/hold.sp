Hold feedthrough testbench
* ==============================================================================
* hold.sp    Hold-mode feedthrough at 484.375 MHz, clock resting in hold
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

* The clock rests in hold. The on-die terminations halve the EMF, so the
* pins sit 0.2 V either side of the common mode.
Vckcm ckcm 0 {vdd-0.30}
Vck   ckd  0 dc -0.4
Ecp   cpi ckcm ckd 0 1
Ecn   cni ckcm ckd 0 -1
Rcp   cpi clkp 50
Rcn   cni clkn 50
Vtm   tm  0 dc {vdd}

* The overdrive bench's larger gmin, 100 fA per volt: at the default, one of
* twelve mismatch samples at ss, 3.465 V and 85 C lost the operating point
* with the clock pins open.
.option gmin=1e-13

Xdut  vcc 0 inp inn clkp clkn tm outp outn track_hold
Cop   outp 0 150f
Con   outn 0 150f

.save v(inp) v(inn) v(outp) v(outn) v(xdut.xbias_sref)

* ------------------------------------------------------------------------------
* Track gain, then the resting hold
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
* Track-mode gain at the tone, TM high so that the switch is on
ac lin 1 484.375e6 484.375e6
let track_gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
echo "track_gain = $&track_gain"

* Hold with TM low, about the operating point that the hold nodes come to
* once the output buffer's base current has discharged them
alter vtm dc = 0
ac lin 1 484.375e6 484.375e6
let held_gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
echo "held_gain = $&held_gain"

* The same with CLKP equal to CLKN
alter vck dc = 0
ac lin 1 484.375e6 484.375e6
let balanced_gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
echo "balanced_gain = $&balanced_gain"

* The same with the clock pins open: the generator behind 1 Tohm
alter rcp = 1e12
alter rcn = 1e12
ac lin 1 484.375e6 484.375e6
let open_gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
echo "open_gain = $&open_gain"

* The full-scale tone from the resting operating point, read over four tone
* periods from 2 ns; every read is referred to the track-mode gain
alter rcp = 50
alter rcn = 50
alter vck dc = -0.4
tran 10p 10.5n 0 10p
wrdata hold_tran.dat all
.endc

.end
