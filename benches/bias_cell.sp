Bias cell block testbench
* ==============================================================================
* bias_cell.sp    Bias cell settled from its own start-up
* ==============================================================================

.include $ROOT/spice/bias_cell.spice

* ------------------------------------------------------------------------------
* Supply and cell
* ------------------------------------------------------------------------------

VDD     vdd 0 pwl(0 0 1u {vdd})
xdut    vdd 0 vbn vbn_ptat vcasc vcasc_hold bias_cell

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* unit sinks
VDUNIT  dunit  0        1.0
XMUNIT  dunit  vbn      sunit  0  sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRUNIT  sunit  0        0         rppd w=2u l=1.83u
VDPTAT  dptat  0        1.0
XMPTAT  dptat  vbn_ptat sptat  0  sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRPTAT  sptat  0        0         rppd w=2u l=1.83u

* base currents of the cascodes and followers
ICASC   vcasc      0 30u
IHOLD   vcasc_hold 0 10u

.tran 5n 20u 0 20n

.control
set num_threads=1
save all
run

* final values
let last = length(time) - 1
let unit_ua = -1e6 * i(vdunit)[last]
let ptat_ua = -1e6 * i(vdptat)[last]
let vcasc_drop_v = v(vdd)[last] - v(vcasc)[last]
let vcasc_hold_drop_v = v(vdd)[last] - v(vcasc_hold)[last]
let supply_ma = -1e3 * i(vdd)[last]
let vbn_v = v(vbn)[last]
let vbn_ptat_v = v(vbn_ptat)[last]

* largest hbt vce once vcc is final
let ramped = time ge 1u
let vce_core1 = v(xdut.ncore1)
let vce_core2 = v(xdut.ncore2) - v(xdut.eptat)
let vce_vbe = v(xdut.nctat)
let vce_max_v = max(vecmax(vce_core1 * ramped), vecmax(vce_core2 * ramped))
let vce_max_v = max(vce_max_v, vecmax(vce_vbe * ramped))

echo "unit_ua = $&unit_ua"
echo "ptat_ua = $&ptat_ua"
echo "vbn_v = $&vbn_v"
echo "vbn_ptat_v = $&vbn_ptat_v"
echo "vcasc_drop_v = $&vcasc_drop_v"
echo "vcasc_hold_drop_v = $&vcasc_hold_drop_v"
echo "supply_ma = $&supply_ma"
echo "vce_max_v = $&vce_max_v"
.endc

.end
