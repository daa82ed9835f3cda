* ==============================================================================
* sample_switch.spice    Switched emitter follower with clamp and hold capacitors
* ==============================================================================

.subckt sample_switch vcc vss inp inn holdp holdn ck_track ck_hold vbn vbn_ptat vcasc_hold

* ------------------------------------------------------------------------------
* Shared collector
* ------------------------------------------------------------------------------

* Both SEFs, both clamps and both stops share one collector node. It drops
* 0.53 V in track and carries both clamp currents in hold, so the SEF's Vce
* stays below 1.5 V at the hold-to-track edge, when its emitter falls before
* L has left the clamp, and after a long hold on the side whose clamp
* carries little current.
XRC   vcc c   vss rppd w=16u l=4.85u                 ; 80 ohm, 0.53 V at 6.6 mA
XCC   vcc c   cap_cmim w=36u l=36u                   ; 2 pF, keeps the clamps' drop through the edge

* ------------------------------------------------------------------------------
* Positive side
* ------------------------------------------------------------------------------

* SEF, four unit instances of Nx 2
XQSP1 c  inp ep vss npn13G2 Nx=2 le=0.9u we=0.07u   ; Nx 8 in all keeps self-heating low
XQSP2 c  inp ep vss npn13G2 Nx=2 le=0.9u we=0.07u
XQSP3 c  inp ep vss npn13G2 Nx=2 le=0.9u we=0.07u
XQSP4 c  inp ep vss npn13G2 Nx=2 le=0.9u we=0.07u
XRDP  ep  holdp vss rppd w=2u l=0.88u                ; R_d 150 ohm, track pole near 1.9 GHz
XCHP  holdp vss cap_cmim w=18.3u l=18.3u             ; C_h 500 fF

* Slows the emitter's fall at the hold-to-track edge until L has left its
* clamp, and costs no bandwidth behind the SEF's r_e
XCEP  vcc ep cap_cmim w=20u l=20u                    ; 600 fF

* Steering pair and hold-side cascode
XQTP  ep  ck_track tp vss npn13G2 Nx=4 le=0.9u we=0.07u   ; 3.3 mA in track
XQHP  hp  ck_hold  tp vss npn13G2 Nx=4 le=0.9u we=0.07u   ; 3.3 mA in hold
XQKP  inp vcasc_hold hp vss npn13G2 Nx=4 le=0.9u we=0.07u ; pulls L down in hold
XQLP  c   vclamp inp vss npn13G2 Nx=4 le=0.9u we=0.07u    ; clamp catches L

* The dummy's junction stays reverse biased in both phases, so it acts as
* a capacitor that tracks the SEF's C_je over process.
XQFP1 holdp holdp inn vss npn13G2 Nx=2 le=0.9u we=0.07u   ; C_ff from the other side's L
XQFP2 holdp holdp inn vss npn13G2 Nx=2 le=0.9u we=0.07u
XQFP3 holdp holdp inn vss npn13G2 Nx=2 le=0.9u we=0.07u
XQFP4 holdp holdp inn vss npn13G2 Nx=2 le=0.9u we=0.07u

* Emitter stop. After a long hold the output buffer's base current
* discharges the hold node until the SEF conducts again with 1.6 V across
* it. This follower catches the emitter about 0.1 V below the lowest held
* value instead.
XQEP  c   vstop ep vss npn13G2 Nx=1 le=0.9u we=0.07u   ; smallest device, least C_je on ep

* Sinks. The keep-alive is an eighth of a unit, one finger of an eighth of
* the unit's width over eight unit resistors.
XMTP  tp  vbn stp vss sg13_hv_nmos w=360u l=1u ng=9 as=74.4p ad=74.4p ps=403.7u pd=403.7u   ; 9 units, 3.3 mA
XRTP  stp vss vss rppd w=18u l=1.83u                 ; 9 unit resistors
XMKP  hp  vbn skp vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; keep-alive, 46 uA
XRKP  skp vss vss rppd w=1u l=8.16u                  ; 8 unit resistors

* ------------------------------------------------------------------------------
* Clamp and stop levels
* ------------------------------------------------------------------------------

* Both levels move away from VCC as the temperature rises, because the SEF
* and the stop leak into the hold node exponentially in the held value and
* their saturation currents grow about a thousandfold from -20 to 85 C. A
* level deep enough for 85 C would, when cold, put the SEF over 1.5 V at the
* hold-to-track edge (clamp) or after a long hold (stop).

* Clamp level, VCC - 0.06 V at -20 C to VCC - 0.20 V at 85 C in the clocked
* macro, of which 10 to 30 mV is the clamps' own base current. XQCL carries
* (0.78 V - Vbe)/6 kohm, which rises steeply with temperature.
XRCL  vcc   vclamp vss rppd w=1u l=26u               ; 6.8 kohm
XCCL  vcc   vclamp cap_cmim w=26u l=26u              ; 1 pF, holds the clamps' base current pulses
XQCL  vclamp bcl ycl vss npn13G2 Nx=1 le=0.9u we=0.07u
XRCB  vcc   bcl    vss rppd w=1u l=38u               ; 10 kohm, keeps the base off the supply rail
XRCE  ycl   zcl    vss rppd w=1u l=8u                ; 2.1 kohm
XRCZ  vcc   zcl    vss rppd w=2u l=32.6u             ; 4.3 kohm, 0.78 V at 183 uA
XMCZ  zcl   vbn    scz vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; half a unit, 183 uA
XRCS  scz   vss    vss rppd w=1u l=1.83u             ; 2 unit resistors

* Stop level, VCC - 0.76 to 0.82 V at -20 C and VCC - 0.81 to 0.90 V at
* 85 C over process and supply, from one PTAT eighth and two constant
* eighths of a unit. In a resting hold the stop carries the output buffer's
* base current, and the SEF, with L clamped, takes 8 exp((L - vstop)/V_T)
* times the stop's current, so the stop must sit several V_T above L at
* 85 C. It must also stay off at the lowest held value of a clocked hold,
* so a level nearer VCC costs hold leak at ss_hot (design notes, 1.12).
XRST  vcc   vstop  vss rppd w=1u l=21u               ; 5.5 kohm
XCST  vcc   vstop  cap_cmim w=18.3u l=18.3u          ; 0.5 pF
XMST1 vstop vbn_ptat sst1 vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; PTAT eighth
XRSS1 sst1  vss    vss rppd w=1u l=8.16u             ; 8 unit resistors
XMST2 vstop vbn sst2 vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; constant eighth
XRSS2 sst2  vss    vss rppd w=1u l=8.16u             ; 8 unit resistors
XMST3 vstop vbn sst3 vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; constant eighth
XRSS3 sst3  vss    vss rppd w=1u l=8.16u             ; 8 unit resistors

* ------------------------------------------------------------------------------
* Negative side
* ------------------------------------------------------------------------------

XQSN1 c  inn en vss npn13G2 Nx=2 le=0.9u we=0.07u
XQSN2 c  inn en vss npn13G2 Nx=2 le=0.9u we=0.07u
XQSN3 c  inn en vss npn13G2 Nx=2 le=0.9u we=0.07u
XQSN4 c  inn en vss npn13G2 Nx=2 le=0.9u we=0.07u
XRDN  en  holdn vss rppd w=2u l=0.88u
XCHN  holdn vss cap_cmim w=18.3u l=18.3u
XCEN  vcc en cap_cmim w=20u l=20u

XQTN  en  ck_track tn vss npn13G2 Nx=4 le=0.9u we=0.07u
XQHN  hn  ck_hold  tn vss npn13G2 Nx=4 le=0.9u we=0.07u
XQKN  inn vcasc_hold hn vss npn13G2 Nx=4 le=0.9u we=0.07u
XQLN  c   vclamp inn vss npn13G2 Nx=4 le=0.9u we=0.07u

XQFN1 holdn holdn inp vss npn13G2 Nx=2 le=0.9u we=0.07u
XQFN2 holdn holdn inp vss npn13G2 Nx=2 le=0.9u we=0.07u
XQFN3 holdn holdn inp vss npn13G2 Nx=2 le=0.9u we=0.07u
XQFN4 holdn holdn inp vss npn13G2 Nx=2 le=0.9u we=0.07u

XQEN  c   vstop en vss npn13G2 Nx=1 le=0.9u we=0.07u

XMTN  tn  vbn stn vss sg13_hv_nmos w=360u l=1u ng=9 as=74.4p ad=74.4p ps=403.7u pd=403.7u
XRTN  stn vss vss rppd w=18u l=1.83u
XMKN  hn  vbn skn vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRKN  skn vss vss rppd w=1u l=8.16u

.ends sample_switch
