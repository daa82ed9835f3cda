clock_input block testbench
* ==============================================================================
* clock_input.sp    Differential termination and centre-tap level
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and stand-in bias
* ------------------------------------------------------------------------------

* An ideal 367 uA unit reference into one diode-connected unit sink stands
* in for the bias cell.
VCC   vcc  0 {vdd}
IREF  vcc  vbn 366.7u
XMREF vbn  vbn sref 0 sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRREF sref 0 0 rppd w=2u l=1.83u

* ------------------------------------------------------------------------------
* Block, pins open but for a differential current
* ------------------------------------------------------------------------------

* A purely differential current leaves the centre tap where its bias holds
* it, so one operating point gives both figures.
XDUT  vcc  0 clkp clkn vbn clock_input
IDIFF clkn clkp 1m

.control
set num_threads=1
op
let rdiff_ohm   = (v(clkp) - v(clkn))/1m
let ckcm_drop_v = v(vcc) - v(xdut.ckcm)
echo "rdiff_ohm = $&rdiff_ohm"
echo "ckcm_drop_v = $&ckcm_drop_v"
.endc

.end
