Function and test-mode testbench
* ==============================================================================
* function.sp    Test-mode transfer and clocked sampling at 15.625 MHz
* ==============================================================================

.include $ROOT/benches/hbt_probes.inc

* ------------------------------------------------------------------------------
* Supply, input and clock
* ------------------------------------------------------------------------------

Vcc   vcc 0 {vdd}

* The DC value is swept for the test-mode transfer, the sine drives the
* clocked run. The negative side mirrors the positive one about the CM.
Vcm   cm  0 {vdd-1.10}
Vsp   sp  cm dc 0 sin(0 0.25 15.625e6)
Esn   sn  cm cm sp 1
Rsp   sp  inp 50
Rsn   sn  inn 50

* Track is CLKP above CLKN. The clock rests in hold at DC and in the first
* half period, so every track-to-hold edge falls on a whole nanosecond. The
* on-die terminations halve the EMF, so the pins see 0.4 Vpp per side.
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
* Test-mode sweep, then the clocked run
* ------------------------------------------------------------------------------

.save v(inp) v(inn) v(outp) v(outn) i(vcc) v(xdut.xbias_sref)

.control
set wr_singlescale
set wr_vecnames
dc vsp -0.375 0.375 0.005
wrdata function_dc.dat all

tran 10p 80n 0 10p
wrdata function_tran.dat all
.endc

.end
