Hold noise testbench
* ==============================================================================
* noise.sp    Hold-mode output noise estimate from .noise
* ==============================================================================


* ------------------------------------------------------------------------------
* Supply, input and clock
* ------------------------------------------------------------------------------

Vcc   vcc 0 {vdd}

Vcm   cm  0 {vdd-1.10}
Vsp   sp  cm dc 0 ac 1
Esn   sn  cm cm sp 1
Rsp   sp  inp 50
Rsn   sn  inn 50

* clock at rest in hold, 0.2 V per side at the terminated pins
Vckcm ckcm 0 {vdd-0.30}
Vcp   cpi ckcm -0.4
Vcn   cni ckcm 0.4
Rcp   cpi clkp 50
Rcn   cni clkn 50
Vtm   tm  0 {vdd}

Xdut  vcc 0 inp inn clkp clkn tm outp outn track_hold
Cop   outp 0 150f
Con   outn 0 150f

* Probe of the sampling capacitance, with no AC drive of its own in noise
Iprobe 0 xdut.xch_hp dc 0 ac 0

* ------------------------------------------------------------------------------
* Track noise at the hold capacitors, hold noise at the outputs
* ------------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so the held noise is estimated:
* track-mode noise at the hold nodes without the SEF and R_d (sampled, so
* folded into the first Nyquist zone whole), 2kT/C_h for the sampling
* itself, and the hold-mode output noise to 5 GHz.
.control
set wr_singlescale
set wr_vecnames
save v(xdut.xbias_sref)
tran 1n 200n
* reference sink current, from the drop on its unit source resistor
* at the resistor's typical 272 ohm
let bias = v(xdut.xbias_sref) / 272
let bias_ua = bias[length(bias)-1]*1e6
echo "bias_ua = $&bias_ua"

save all
noise v(xdut.xch_hp, xdut.xch_hn) vsp dec 20 1e6 60e9 1
setplot noise1

* Every part is written, because an extracted block renumbers its devices.
* The post takes out the SEF and R_d, and checks that the kit's resistors are
* noisy, without which this estimate would mean nothing.
write noise_parts.raw

alter vtm dc=0
alter iprobe acmag=1
ac dec 5 1e8 1e9
let c_hold = mag(1/(2*pi*frequency*v(xdut.xch_hp)))
let c_hold_ff = c_hold[2]*1e15
echo "c_hold_ff = $&c_hold_ff"
alter iprobe acmag=0

noise v(outp, outn) vsp dec 20 1e6 6e9
setplot noise3
wrdata noise_hold.dat onoise_spectrum
.endc

.end
