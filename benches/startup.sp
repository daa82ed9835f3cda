Bias start-up and supply-step testbench
* ==============================================================================
* startup.sp    Bias start-up after a supply ramp, and supply steps
* ==============================================================================

.include $ROOT/spice/bias_cell.spice

* ------------------------------------------------------------------------------
* Supply and cell
* ------------------------------------------------------------------------------

* ramp 0 to 10 us, step up 5 % at 20 us and back at 25 us,
* step down 5 % at 30 us and back at 35 us
VDD     vdd 0 pwl(0       0
+                 10u     {vdd}
+                 20u     {vdd}      20.0001u {1.05*vdd}
+                 25u     {1.05*vdd} 25.0001u {vdd}
+                 30u     {vdd}      30.0001u {0.95*vdd}
+                 35u     {0.95*vdd} 35.0001u {vdd})
xdut    vdd 0 vbn vbn_ptat vcasc vcasc_hold bias_cell

* second cell, supply ramped in 100 ns
VFAST   vfast 0 pwl(0 0 100n {vdd})
xfast   vfast 0 fvbn fvbn_ptat fvcasc fvcasc_hold bias_cell

* ------------------------------------------------------------------------------
* Stand-ins for the other blocks
* ------------------------------------------------------------------------------

* The cell is alone here, so the gates of the sinks and the bases of the
* cascodes and followers are modelled by their capacitance and base currents.
CVBN    vbn        0 2p
CVPTAT  vbn_ptat   0 2p
ICASC   vcasc      0 30u
IHOLD   vcasc_hold 0 10u
CFVBN   fvbn        0 2p
CFVPTAT fvbn_ptat   0 2p
IFCASC  fvcasc      0 30u
IFHOLD  fvcasc_hold 0 10u

* Each output drives one unit sink of its own, whose current is read: an
* extracted cell renumbers its internal sinks
VDREF   dref   0 1.0
XMREF   dref   vbn       sref   0 sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRREF   sref   0         0         rppd w=2u l=1.83u
VDPTAT  dptat  0 1.0
XMPTAT  dptat  vbn_ptat  sptat  0 sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRPTAT  sptat  0         0         rppd w=2u l=1.83u
VFREF   fref   0 1.0
XMFREF  fref   fvbn      sfref  0 sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRFREF  sfref  0         0         rppd w=2u l=1.83u
VFPTAT  fptat  0 1.0
XMFPTAT fptat  fvbn_ptat sfptat 0 sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRFPTAT sfptat 0         0         rppd w=2u l=1.83u

.tran 5n 40u 0 20n

.control
set num_threads=1
save all
run

let iref = -i(vdref)
let iptat = -i(vdptat)

* samples just before each event
let before_up = floor(mean(time le 20u) * length(time) - 0.5)
let before_back = floor(mean(time le 25u) * length(time) - 0.5)
let before_down = floor(mean(time le 30u) * length(time) - 0.5)
let before_end = floor(mean(time le 35u) * length(time) - 0.5)
let ref_final = iref[before_up]
let ptat_final = iptat[before_up]

* settling after the ramp, and the time from zero to the last entry in the band
let ramped = (time ge 10u) * (time le 20u)
let ref_out = abs(iref - ref_final) gt 0.01 * abs(ref_final)
let ptat_out = abs(iptat - ptat_final) gt 0.01 * abs(ptat_final)
let ref_settle = vecmax(time * ref_out * ramped) - 10u
let ptat_settle = vecmax(time * ptat_out * ramped) - 10u
let settle_us = 1e6 * max(max(ref_settle, ptat_settle), 0)
let ref_inband = vecmax(time * ref_out * (time le 20u))
let ptat_inband = vecmax(time * ptat_out * (time le 20u))
let inband_us = 1e6 * max(ref_inband, ptat_inband)

* overshoot after the steps, against the value the current settles to
let up = (time gt 20u) * (time le 25u)
let down = (time gt 30u) * (time le 35u)
let ref_up = iref[before_back]
let ref_down = iref[before_end]
let ptat_up = iptat[before_back]
let ptat_down = iptat[before_end]
let over_ref_up = vecmax(abs(iref - ref_up) * up) / ref_up
let over_ref_down = vecmax(abs(iref - ref_down) * down) / ref_down
let over_ptat_up = vecmax(abs(iptat - ptat_up) * up) / ptat_up
let over_ptat_down = vecmax(abs(iptat - ptat_down) * down) / ptat_down
let overshoot_pct = 100 * max(max(over_ref_up, over_ref_down), max(over_ptat_up, over_ptat_down))

* fast ramp, settling from the end of the ramp and final current
let fref = -i(vfref)
let fptat = -i(vfptat)
let fref_final = fref[before_up]
let fptat_final = fptat[before_up]
let framped = (time ge 100n) * (time le 20u)
let fref_out = abs(fref - fref_final) gt 0.01 * abs(fref_final)
let fptat_out = abs(fptat - fptat_final) gt 0.01 * abs(fptat_final)
let fref_settle = vecmax(time * fref_out * framped) - 100n
let fptat_settle = vecmax(time * fptat_out * framped) - 100n
let fast_settle_us = 1e6 * max(max(fref_settle, fptat_settle), 0)
let fast_bias_ua = 1e6 * fref_final
let fast_error_pct = 100 * abs(fref_final - 366.7u) / 366.7u

* largest hbt vce once vcc is final
let vce_core1 = v(xdut.ncore1)
let vce_core2 = v(xdut.ncore2) - v(xdut.eptat)
let vce_vbe = v(xdut.nctat)
let vce_max_v = max(vecmax(vce_core1 * (time ge 10u)), vecmax(vce_core2 * (time ge 10u)))
let vce_max_v = max(vce_max_v, vecmax(vce_vbe * (time ge 10u)))

let bias_ua = 1e6 * ref_final
let ptat_ua = 1e6 * ptat_final
let bias_error_pct = 100 * abs(ref_final - 366.7u) / 366.7u

* A dead cell leaves currents near leakage, which would make the band and the
* overshoot meaningless, so those figures are withheld.
echo "bias_ua = $&bias_ua"
echo "ptat_ua = $&ptat_ua"
echo "bias_error_pct = $&bias_error_pct"
if (ref_final gt 1u) and (ptat_final gt 1u) and (ref_down gt 1u) and (ptat_down gt 1u)
  echo "settle_us = $&settle_us"
  echo "overshoot_pct = $&overshoot_pct"
  echo "inband_us = $&inband_us"
else
  echo "settle_us = no start"
  echo "overshoot_pct = no start"
  echo "inband_us = no start"
end
echo "fast_bias_ua = $&fast_bias_ua"
echo "fast_error_pct = $&fast_error_pct"
if (fref_final gt 1u) and (fptat_final gt 1u)
  echo "fast_settle_us = $&fast_settle_us"
else
  echo "fast_settle_us = no start"
end
echo "vce_max_v = $&vce_max_v"
.endc

.end
