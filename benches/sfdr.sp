SFDR testbench
* ==============================================================================
* sfdr.sp    Clocked full-scale run at 484.375 MHz, or at a swept tone
* ==============================================================================

.include $ROOT/benches/hbt_probes.inc

* ------------------------------------------------------------------------------
* Supply, input and clock
* ------------------------------------------------------------------------------

Vcc   vcc 0 {vdd}

* The input common mode sits cm_drop below VCC. The window's edges are
* reached with --at cm_drop=1.05 and 1.15.
.param cm_drop = 1.10
Vcm   cm  0 {vdd-cm_drop}
* The tone is a coherent bin of the 64 held samples. A sweep sets it with
* --at tone=VALUE, and the post reads the same 484.375 MHz when none is set.
.param tone = 484.375e6
Vsp   sp  cm sin(0 0.25 {tone})
Esn   sn  cm cm sp 1
Rsp   sp  inp 50
Rsn   sn  inn 50

* Track-to-hold edges fall on whole nanoseconds. The on-die terminations halve
* the EMF, so the pins see 0.4 Vpp per side.
Vckcm ckcm 0 {vdd-0.30}
Vck   ckd  0 pulse(-0.4 0.4 0.485n 30p 30p 0.47n 1n)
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

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(inp) v(inn) v(outp) v(outn) i(vcc) v(xdut.xbias_sref)

.control
set wr_singlescale
set wr_vecnames
tran 10p 80n 0 10p
wrdata sfdr_tran.dat all
.endc

.end
