Hold gain testbench
* ==============================================================================
* hold_gain.sp    Clocked holds and test mode at two DC levels
* ==============================================================================

.include $ROOT/benches/hbt_probes.inc

* ------------------------------------------------------------------------------
* Supply, input and clock
* ------------------------------------------------------------------------------

Vcc   vcc 0 {vdd}

* Two DC levels, 0.8 V apart differentially. The step falls in the hold
* phase after the edge at 5 ns, so the track phase at 5.5 ns acquires the
* new level.
Vcm   cm  0 {vdd-1.10}
Vsp   sp  cm dc 0.2 pwl(0 0.2 5.40n 0.2 5.45n -0.2)
Esn   sn  cm cm sp 1
Rsp   sp  inp 50
Rsn   sn  inn 50

* Track-to-hold edges fall on whole nanoseconds, as in the sfdr bench
Vckcm ckcm 0 {vdd-0.30}
Vck   ckd  0 pulse(-0.4 0.4 0.485n 30p 30p 0.47n 1n)
Ecp   cpi ckcm ckd 0 1
Ecn   cni ckcm ckd 0 -1
Rcp   cpi clkp 50
Rcn   cni clkn 50
* The run starts in test mode and TM falls at 0.3 ns, so the SEF starts at
* its test-mode temperature rather than cold from a hold.
Vtm   tm  0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)

Xdut  vcc 0 inp inn clkp clkn tm outp outn track_hold
Cop   outp 0 150f
Con   outn 0 150f

* ------------------------------------------------------------------------------
* Test mode at the two levels, then the clocked holds
* ------------------------------------------------------------------------------

.save v(inp) v(inn) v(outp) v(outn) v(xdut.xbias_sref)

.control
set wr_singlescale
set wr_vecnames
dc vsp -0.2 0.2 0.4
wrdata hold_gain_dc.dat all

tran 10p 10.5n 0 10p
wrdata hold_gain_tran.dat all
.endc

.end
