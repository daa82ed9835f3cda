Overdrive testbench
* ==============================================================================
* overdrive.sp    Clocked run at 1.5 times full scale, 484.375 MHz
* ==============================================================================

.include $ROOT/benches/hbt_probes.inc

* ------------------------------------------------------------------------------
* Supply, input and clock
* ------------------------------------------------------------------------------

Vcc   vcc 0 {vdd}

Vcm   cm  0 {vdd-1.10}
Vsp   sp  cm sin(0 0.375 484.375e6)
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
Vtm   tm  0 0

* The run starts from the operating point with the clock resting in hold,
* the state after a long hold, whose first track edge stresses the SEF most.
* That point is found at ff_hot only with a larger gmin, 100 fA per volt
* (10 fA per volt lost it once the loads and output followers were enlarged);
* on the whole drawn macro at ss_cold it also needs the 1 Tohm shunt that
* every bench has.
.option gmin=1e-13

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
tran 10p 24n 0 10p
wrdata overdrive_tran.dat all
.endc

.end
