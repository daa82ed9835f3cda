clock_buffer block testbench
* ==============================================================================
* clock_buffer.sp    Clock buffer levels, edges and test mode
* ==============================================================================

* The generator's EMF swings 0.8 Vpp per side, so that the pins, which the
* on-die terminations load with 50 ohm, see 0.4 Vpp per side.
.param vcm    = {vdd-0.3}
.param vhi    = {vcm+0.4}
.param vlo    = {vcm-0.4}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* separate block supply, so supply_ma counts the block alone
VCCB  vccb  0 {vdd}
VCCL  vccl  0 {vdd}

* stand-in for the bias cell: 367 uA into one diode-connected unit sink
IREF  vccl  vbn  366.7u
XMREF vbn vbn sref 0 sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRREF sref 0 0 rppd w=2u l=1.83u

* ------------------------------------------------------------------------------
* Clock, 50 ohm per side, stops in hold after 12 cycles
* ------------------------------------------------------------------------------

VCKP  srcp  0 PULSE({vlo} {vhi} 0.2n 30p 30p 470p 1n 12)
VCKN  srcn  0 PULSE({vhi} {vlo} 0.2n 30p 30p 470p 1n 12)
RCKP  srcp  clkp 50
RCKN  srcn  clkn 50

* test mode on from 8 ns to 16 ns
VTM   tm    0 PWL(0 0 8n 0 8.2n {vdd} 16n {vdd} 16.2n 0)

* ------------------------------------------------------------------------------
* Block
* ------------------------------------------------------------------------------

XDUT vccb 0 clkp clkn tm ck_track ck_hold vbn clock_buffer
XCKI vccb 0 clkp clkn vbn clock_input

* ------------------------------------------------------------------------------
* Load of two steering pairs and line wiring
* ------------------------------------------------------------------------------

XQLTP vccl ck_track elp 0 npn13G2 Nx=4 le=0.9u we=0.07u
XQLHP vccl ck_hold  elp 0 npn13G2 Nx=4 le=0.9u we=0.07u
ILP   elp   0 3.2m
XQLTN vccl ck_track eln 0 npn13G2 Nx=4 le=0.9u we=0.07u
XQLHN vccl ck_hold  eln 0 npn13G2 Nx=4 le=0.9u we=0.07u
ILN   eln   0 3.2m
CWT   ck_track 0 30f
CWH   ck_hold  0 30f

* ------------------------------------------------------------------------------
* Operating point guesses
* ------------------------------------------------------------------------------

* Without these guesses the operating point of the self-heating HBTs fails to
* converge at some temperatures and supplies, and the transient fallback fails.
.nodeset v(vbn)=1.5 v(xdut.vbf)=1.5 v(xdut.vsteer)={vdd-0.8} v(xdut.t1)=1.2
.nodeset v(xdut.n1c)={vdd-0.1}  v(xdut.n1p)={vdd-0.43}  v(xdut.n1n)={vdd-0.1}
.nodeset v(xdut.e1)={vdd-0.95}  v(xdut.e2)={vdd-0.95}
.nodeset v(xdut.n2t)={vdd-0.4}  v(xdut.n2h)={vdd}
.nodeset v(xdut.c3t)={vdd-0.15} v(xdut.c3h)={vdd-0.15}
.nodeset v(xdut.e3t)={vdd-1.25} v(xdut.e3h)={vdd-0.85}
.nodeset v(ck_track)={vdd-1.75} v(ck_hold)={vdd-1.35}
.nodeset v(elp)={vdd-2.2}       v(eln)={vdd-2.2}

.tran 1p 18n

.control
set num_threads=1
run

* ------------------------------------------------------------------------------
* Levels and edges, TM low, cycles 5 to 7
* ------------------------------------------------------------------------------

let vcc     = v(vccb)
let track   = v(ck_track)
let diff    = v(ck_track) - v(ck_hold)
let clkdiff = v(clkp) - v(clkn)

* settled levels, last 100 ps before each clock edge
meas tran track_high avg track from=4.55n to=4.65n
meas tran track_low  avg track from=5.05n to=5.15n
meas tran vcc_avg    avg vcc   from=4.2n  to=7.2n
let track_high_drop_v = vcc_avg - track_high
let track_low_drop_v  = vcc_avg - track_low
let swing_v           = track_high - track_low
let v20 = track_low + 0.2*swing_v
let v80 = track_low + 0.8*swing_v

meas tran t_rise20 when track=$&v20 rise=5
meas tran t_rise80 when track=$&v80 rise=5
meas tran t_fall80 when track=$&v80 fall=5
meas tran t_fall20 when track=$&v20 fall=5
let rise_ps = (t_rise80 - t_rise20)*1e12
let fall_ps = (t_fall20 - t_fall80)*1e12

* track-to-hold edge of cycle 5
meas tran t_clk_fall when clkdiff=0 fall=5
meas tran t_out_fall when diff=0    fall=5
let delay_ps = (t_out_fall - t_clk_fall)*1e12

* duty cycle, cycles 5 to 7
meas tran t_up1 when diff=0 rise=5
meas tran t_dn1 when diff=0 fall=5
meas tran t_up2 when diff=0 rise=7
let duty_pct = 100*(t_dn1 - t_up1)/((t_up2 - t_up1)/2)

* ------------------------------------------------------------------------------
* Test mode, clock running and then stopped in hold
* ------------------------------------------------------------------------------

meas tran tm_run  min diff from=9n  to=12n
meas tran tm_stop min diff from=13n to=16n
let tm_margin_v = (tm_run + tm_stop - abs(tm_run - tm_stop))/2

* hold restored once test mode is released
meas tran release_min max diff from=17n to=18n
let release_margin_v = -release_min

* ------------------------------------------------------------------------------
* Supply and collector-emitter voltages
* ------------------------------------------------------------------------------

meas tran supply_avg avg i(VCCB) from=4.2n to=7.2n
let supply_ma = -supply_avg*1e3

let vce_q1p = v(xdut.n1p) - v(xdut.e1)
let vce_q1n = v(xdut.n1n) - v(xdut.e1)
let vce_q2t = v(xdut.n2t) - v(xdut.e2)
let vce_q2h = v(xdut.n2h) - v(xdut.e2)
let vce_q3t = v(xdut.c3t) - v(xdut.e3t)
let vce_q3h = v(xdut.c3h) - v(xdut.e3h)
meas tran vce_1p max vce_q1p from=1n to=18n
meas tran vce_1n max vce_q1n from=1n to=18n
meas tran vce_2t max vce_q2t from=1n to=18n
meas tran vce_2h max vce_q2h from=1n to=18n
meas tran vce_3t max vce_q3t from=1n to=18n
meas tran vce_3h max vce_q3h from=1n to=18n
* ngspice has no two-argument max, so the larger and smaller of two values
* are formed from their sum and absolute difference.
let vce_a     = (vce_1p + vce_1n + abs(vce_1p - vce_1n))/2
let vce_b     = (vce_2t + vce_2h + abs(vce_2t - vce_2h))/2
let vce_c     = (vce_3t + vce_3h + abs(vce_3t - vce_3h))/2
let vce_ab    = (vce_a + vce_b + abs(vce_a - vce_b))/2
let vce_max_v = (vce_ab + vce_c + abs(vce_ab - vce_c))/2

* smallest Vce while the pairs carry current, test mode off
meas tran vcl_1p min vce_q1p from=1n to=8n
meas tran vcl_1n min vce_q1n from=1n to=8n
meas tran vcl_2t min vce_q2t from=1n to=8n
meas tran vcl_2h min vce_q2h from=1n to=8n
meas tran vcl_3t min vce_q3t from=1n to=8n
meas tran vcl_3h min vce_q3h from=1n to=8n
let vcl_a     = (vcl_1p + vcl_1n - abs(vcl_1p - vcl_1n))/2
let vcl_b     = (vcl_2t + vcl_2h - abs(vcl_2t - vcl_2h))/2
let vcl_c     = (vcl_3t + vcl_3h - abs(vcl_3t - vcl_3h))/2
let vcl_ab    = (vcl_a + vcl_b - abs(vcl_a - vcl_b))/2
let vce_min_v = (vcl_ab + vcl_c - abs(vcl_ab - vcl_c))/2

echo "track_high_drop_v = $&track_high_drop_v"
echo "track_low_drop_v = $&track_low_drop_v"
echo "swing_v = $&swing_v"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "duty_pct = $&duty_pct"
echo "tm_margin_v = $&tm_margin_v"
echo "release_margin_v = $&release_margin_v"
echo "supply_ma = $&supply_ma"
echo "vce_max_v = $&vce_max_v"
echo "vce_min_v = $&vce_min_v"
.endc

.end
