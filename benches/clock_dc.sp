Clock DC testbench
* ==============================================================================
* clock_dc.sp    Clock and TM swept slowly, full-scale input
* ==============================================================================

.include $ROOT/benches/hbt_probes.inc

* ------------------------------------------------------------------------------
* Supply, input, clock and TM
* ------------------------------------------------------------------------------

Vcc   vcc 0 {vdd}

* full-scale DC input, +0.5 V differential
Vcm   cm  0 {vdd-1.10}
Vsp   sp  cm 0.25
Esn   sn  cm cm sp 1
Rsp   sp  inp 50
Rsn   sn  inn 50

* One slow ramp of s drives the clock's differential EMF up from -0.4 to
* 0.4 V and down to 0, then TM up to VCC with the clock balanced, 10 ns for
* each. It runs as a transient, because a DC sweep loses the operating point
* where the clock buffer's hysteresis snaps (ff_hot) or where TM releases.
Vs    s    0 dc 0 pwl(0 0 10n 1 20n 2 30n 3)
Bck   ckd  0 V = pwl(v(s), 0, -0.4, 1, 0.4, 2, 0, 3, 0)
Btmf  tmf  0 V = pwl(v(s), 0, 0, 2, 0, 3, 1)
Vtmr  tmr  0 pwl(0 0 100n 0)

* generator of 50 ohm per side, halved at the pins by the terminations
Vckcm ckcm 0 {vdd-0.30}
Ecp   cpi ckcm ckd 0 0.5
Ecn   cni ckcm ckd 0 -0.5
Rcp   cpi clkp 50
Rcn   cni clkn 50

Etmf  tmi tmx tmf 0 {vdd}
Etmr  tmx 0   tmr 0 {vdd}
Rtm   tmi tm  50

Xdut  vcc 0 inp inn clkp clkn tm outp outn track_hold
Cop   outp 0 150f
Con   outn 0 150f

.save v(inp) v(inn) v(outp) v(outn) v(clkp) v(clkn) v(ckd) v(tm) v(xdut.xch_ck_track) v(xdut.xch_ck_hold)
.save v(xdut.xbias_sref)

* ------------------------------------------------------------------------------
* Clock and TM ramps, clock pins open, then the TM ramp
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 30n 0 20p
wrdata clock_dc_sweep.dat all

* balanced clock, pins open, TM low
alter @vs[pwl] = [ 0 2 100n 2 ]
alter rcp 1e12
alter rcn 1e12
tran 10p 5n
wrdata clock_dc_open.dat all

* balanced clock, TM up in 10 ns and down in 10 ns
alter rcp 50
alter rcn 50
alter @vtmr[pwl] = [ 0 0 6n 0 16n 1 18n 1 28n 0 ]
tran 10p 30n 0 20p
wrdata clock_dc_ramp.dat all
.endc

.end
