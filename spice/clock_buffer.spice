* ==============================================================================
* clock_buffer.spice    CML clock buffer with test-mode override
* ==============================================================================

.subckt clock_buffer vcc vss clkp clkn tm ck_track ck_hold vbn

* ------------------------------------------------------------------------------
* Bias filter
* ------------------------------------------------------------------------------

* The sinks take their gate bias through an RC filter, so that clock edges
* coupled through their gate-drain capacitance stay off the shared vbn line.
XRBF  vbn      vbf      vss rppd w=1u l=62u        ; 16 kohm
XCBF  vbf      vss      cap_cmim w=20u l=20u       ; 0.6 pF, 10 ns with XRBF

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------

* loads
* The common resistor drops stage 2's bases by 0.1 V. That raises the Vce of
* the conducting stage 2 device, which is only Vbe - 0.4 V when hot.
XR1C  vcc      n1c      vss rppd w=4u l=1.83u      ; 136 ohm, 0.1 V at 0.73 mA
XR1P  n1c      n1p      vss rppd w=2u l=3.2u       ; 450 ohm, 0.33 V swing at 0.73 mA
XR1N  n1c      n1n      vss rppd w=2u l=3.2u       ; as XR1P

* pair
* The CLKN side has three times the emitter area, so a balanced or open
* clock gives hold. The offset is V_T ln 3, about 28 mV at the pins.
XQ1P  n1p      clkp     e1  vss npn13G2 Nx=1 le=0.9u we=0.07u  ; 0.73 mA, below peak fT
XQ1N1 n1n      clkn     e1  vss npn13G2 Nx=1 le=0.9u we=0.07u  ; as XQ1P
XQ1N2 n1n      clkn     e1  vss npn13G2 Nx=1 le=0.9u we=0.07u  ; as XQ1P
XQ1N3 n1n      clkn     e1  vss npn13G2 Nx=1 le=0.9u we=0.07u  ; as XQ1P

* hysteresis
* Each stage 2 output feeds back to the stage 1 node of the same phase. The
* loop gain stays above one until the lines are near full swing, so they
* never rest half way, whatever the clock or TM does.
XRFP  n2h      n1p      vss rppd w=1u l=2.8u       ; 800 ohm
XRFN  n2t      n1n      vss rppd w=1u l=2.8u       ; as XRFP

* Test mode steers the tail from the pair into the n1p load. XMS1 takes its
* gate from a fixed reference, not from an inverted TM, to keep the sink drain
* from collapsing while TM changes, which would kick the pair on release.
* Junctions are the drawn totals of the two fingers, sources on the outer strips.
XMS1  e1       vsteer   t1  vss sg13_hv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u  ; t1 above 0.5 V at ss_cold
XMTM  n1p      tmi      t1  vss sg13_hv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u  ; low Vgs keeps XMS1 off in test mode
XMD   n1n      vss      vss vss sg13_hv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u  ; dummy, matches XMTM drain on n1p

* tail, 2 units
XM1   t1       vbf      s1  vss sg13_hv_nmos w=80u l=1u ng=2 as=27.2p ad=15.2p ps=161.36u pd=80.76u   ; 0.73 mA
XRS1  s1       vss      vss rppd w=4u l=1.83u      ; 2 unit resistors

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------

* loads
XR2T  vcc      n2t      vss rppd w=2u l=3.93u      ; 545 ohm, 0.4 V swing at 0.73 mA
XR2H  vcc      n2h      vss rppd w=2u l=3.93u      ; as XR2T

* pair
XQ2T  n2t      n1p      e2  vss npn13G2 Nx=1 le=0.9u we=0.07u  ; 0.73 mA, near peak fT
XQ2H  n2h      n1n      e2  vss npn13G2 Nx=1 le=0.9u we=0.07u  ; as XQ2T

* tail, 2 units
XM2   e2       vbf      s2  vss sg13_hv_nmos w=80u l=1u ng=2 as=27.2p ad=15.2p ps=161.36u pd=80.76u   ; 0.73 mA
XRS2  s2       vss      vss rppd w=4u l=1.83u      ; 2 unit resistors

* ------------------------------------------------------------------------------
* Output followers and level shift
* ------------------------------------------------------------------------------

* The collector resistors take 0.15 V off the follower Vce, which is
* Vbe + 0.4 V in the low state and otherwise nears 1.5 V when cold.
XRC3T vcc      c3t      vss rppd w=4u l=1.3u       ; 100 ohm
XRC3H vcc      c3h      vss rppd w=4u l=1.3u       ; as XRC3T

XQ3T  c3t      n2t      e3t vss npn13G2 Nx=2 le=0.9u we=0.07u  ; 1.47 mA, 0.73 mA per stripe
XQ3H  c3h      n2h      e3h vss npn13G2 Nx=2 le=0.9u we=0.07u  ; as XQ3T

* level shift
XR3T  e3t      ck_track vss rppd w=2u l=1.85u      ; 270 ohm, 0.4 V at 1.47 mA, keeps XQTP and XQTN under 1.5 V after the hold edge
XR3H  e3h      ck_hold  vss rppd w=2u l=1.85u      ; as XR3T
XC3T  e3t      ck_track cap_cmim w=26u l=26u       ; 1 pF, keeps most of the edge on the line
XC3H  e3h      ck_hold  cap_cmim w=26u l=26u       ; as XC3T

* tails, 4 units each
XM3T  ck_track vbf      s3t vss sg13_hv_nmos w=160u l=1u ng=4 as=42.4p ad=30.4p ps=242.12u pd=161.52u  ; 1.47 mA, sets the fall edge
XRS3T s3t      vss      vss rppd w=8u l=1.83u      ; 4 unit resistors
XM3H  ck_hold  vbf      s3h vss sg13_hv_nmos w=160u l=1u ng=4 as=42.4p ad=30.4p ps=242.12u pd=161.52u  ; as XM3T
XRS3H s3h      vss      vss rppd w=8u l=1.83u      ; as XRS3T

* ------------------------------------------------------------------------------
* Test mode
* ------------------------------------------------------------------------------

* pull-down
XRTM  tm       vss      vss rhigh w=0.5u l=31u     ; 100 kohm, 33 uA with TM high

* CMOS input, threshold near 1.3 V
XMTP1 tmb      tm       vcc vcc sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTN1 tmb      tm       vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTP2 tmi      tmb      vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTN2 tmi      tmb      vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* steering reference, VCC - 0.8 V
XRST  vcc      vsteer   vss rppd w=1u l=67.6u      ; 17.5 kohm at an eighth of a unit
XMST  vsteer   vbf      sst vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; an eighth of a unit, 46 uA
XRSS  sst      vss      vss rppd w=1u l=8.16u      ; 8 unit resistors
XCST  vcc      vsteer   cap_cmim w=15u l=15u       ; 0.34 pF, holds vsteer to VCC

.ends clock_buffer
