Model track-mode testbench
* ==============================================================================
* model_track.sp    Static transfer, track pole and feedthrough for the model
* ==============================================================================


* ------------------------------------------------------------------------------
* Supply, input and clock
* ------------------------------------------------------------------------------

Vcc   vcc 0 {vdd}

Vcm   cm  0 {vdd-1.10}
Vsp   sp  cm dc 0 ac 0.5
Esn   sn  cm cm sp 1
Rsp   sp  inp 50
Rsn   sn  inn 50

* Clock at rest in hold, TM high, so the switch tracks until TM falls
Vckcm ckcm 0 {vdd-0.30}
Vcp   cpi ckcm -0.4
Vcn   cni ckcm 0.4
Rcp   cpi clkp 50
Rcn   cni clkn 50
Vtm   tm  0 {vdd}

Xdut  vcc 0 inp inn clkp clkn tm outp outn track_hold
Cop   outp 0 150f
Con   outn 0 150f

* Test current into the hold node, with no AC drive until its own run
Ihp   0 xdut.xch_hp dc 0 ac 0

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* Each AC point is echoed as one line "track LEVEL FREQUENCY" and the real and
* imaginary parts of the input, L and hold node of each side.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(xdut.xch_lp) v(xdut.xch_ln) v(xdut.xch_hp) v(xdut.xch_hn) v(outp) v(outn)

dc vsp -0.3 0.3 0.01
wrdata model_dc.dat v(inp) v(inn) v(xdut.xch_lp) v(xdut.xch_ln) v(xdut.xch_hp) v(xdut.xch_hn) v(outp) v(outn)

foreach half -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25
  alter vsp dc=$half
  ac lin 3 484.375e6 1.453125e9
  let ip = v(inp) - v(inn)
  let lp = v(xdut.xch_lp)
  let ln = v(xdut.xch_ln)
  let hp = v(xdut.xch_hp)
  let hn = v(xdut.xch_hn)
  let index = 0
  while index < length(frequency)
    let f = real(frequency[index])
    let a1 = real(ip[index])
    let a2 = imag(ip[index])
    let b1 = real(lp[index])
    let b2 = imag(lp[index])
    let c1 = real(ln[index])
    let c2 = imag(ln[index])
    let d1 = real(hp[index])
    let d2 = imag(hp[index])
    let e1 = real(hn[index])
    let e2 = imag(hn[index])
    echo "track $half $&f $&a1 $&a2 $&b1 $&b2 $&c1 $&c2 $&d1 $&d2 $&e1 $&e2"
    let index = index + 1
  end
end

* Capacitance of the hold node in hold, where R_d is short at 100 MHz,
* echoed as "probe FREQUENCY" and the real and imaginary parts of the
* node voltage for 1 A
alter vsp dc=0
alter vsp acmag=0
alter vtm dc=0
alter ihp acmag=1
ac lin 3 100e6 300e6
let z = v(xdut.xch_hp)
let f = real(frequency[0])
let re = real(z[0])
let im = imag(z[0])
echo "probe $&f $&re $&im"

* Feedthrough in hold
alter ihp acmag=0
alter vsp acmag=0.5
ac dec 10 10e6 1e9
let ip = v(inp) - v(inn)
let op = v(outp) - v(outn)
let index = 0
while index < length(frequency)
  let f = real(frequency[index])
  let a1 = real(ip[index])
  let a2 = imag(ip[index])
  let b1 = real(op[index])
  let b2 = imag(op[index])
  echo "feedthrough $&f $&a1 $&a2 $&b1 $&b2"
  let index = index + 1
end
.endc

.end
