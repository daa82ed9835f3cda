Track bandwidth testbench
* ==============================================================================
* track.sp    Track-mode bandwidth with TM high
* ==============================================================================


Vcc   vcc 0 {vdd}

Vcm   cm  0 {vdd-1.10}
Vsp   sp  cm dc 0 ac 0.5
Vsn   sn  cm dc 0 ac 0.5 180
Rsp   sp  inp 50
Rsn   sn  inn 50

* Clock held in hold, so the bandwidth also shows TM overriding it. The pins
* see half the EMF, because of the on-die terminations.
Vckcm ckcm 0 {vdd-0.30}
Vcp   cpi ckcm -0.4
Vcn   cni ckcm 0.4
Rcp   cpi clkp 50
Rcn   cni clkn 50
Vtm   tm  0 {vdd}

Xdut  vcc 0 inp inn clkp clkn tm outp outn track_hold
Cop   outp 0 150f
Con   outn 0 150f

.save v(outp) v(outn) v(xdut.xbias_sref)

.control
tran 1n 200n
* reference sink current, from the drop on its unit source resistor
* at the resistor's typical 272 ohm
let bias = v(xdut.xbias_sref) / 272
let bias_ua = bias[length(bias)-1]*1e6
echo "bias_ua = $&bias_ua"

ac dec 40 1e6 20e9
let gain = mag(v(outp) - v(outn))
let gain_db = db(gain)
let lowfreq_gain = gain[0]
let target_db = gain_db[0] - 3
echo "lowfreq_gain = $&lowfreq_gain"
meas ac bandwidth when gain_db = $&target_db fall=1
let bandwidth_ghz = bandwidth/1e9
echo "bandwidth_ghz = $&bandwidth_ghz"
.endc

.end
