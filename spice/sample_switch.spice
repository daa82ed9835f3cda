* ==============================================================================
* sample_switch.spice    Switched emitter follower with clamp and hold capacitors
* ==============================================================================

.subckt sample_switch vcc vss inp inn holdp holdn ck_track ck_hold vbn vcasc_hold vclamp

* ------------------------------------------------------------------------------
* Positive side
* ------------------------------------------------------------------------------

* SEF, four unit instances of Nx 2. The collector resistor drops 0.25 V in
* track and carries the clamp current in hold, so the SEF's Vce stays below
* 1.5 V at the hold-to-track edge, when its emitter falls before L has left
* the clamp.
XRCP  vcc cp  vss rppd w=8u l=2.13u                  ; 78 ohm, 0.25 V at 3.2 mA
XCCP  vcc cp  cap_cmim w=26u l=26u                   ; 1 pF, keeps the clamp's drop through the edge
XQSP1 cp inp ep vss npn13G2 Nx=2 le=0.9u we=0.07u   ; Nx 8 in all keeps self-heating low
XQSP2 cp inp ep vss npn13G2 Nx=2 le=0.9u we=0.07u
XQSP3 cp inp ep vss npn13G2 Nx=2 le=0.9u we=0.07u
XQSP4 cp inp ep vss npn13G2 Nx=2 le=0.9u we=0.07u
XRDP  ep  holdp vss rppd w=2u l=0.88u                ; R_d 150 ohm, track pole near 1.9 GHz
XCHP  holdp vss cap_cmim w=18.3u l=18.3u             ; C_h 500 fF

* Slows the emitter's fall at the hold-to-track edge until L has left its
* clamp, and costs no bandwidth behind the SEF's r_e
XCEP  vcc ep cap_cmim w=20u l=20u                    ; 600 fF

* Steering pair and hold-side cascode
XQTP  ep  ck_track tp vss npn13G2 Nx=4 le=0.9u we=0.07u   ; 3.2 mA in track
XQHP  hp  ck_hold  tp vss npn13G2 Nx=4 le=0.9u we=0.07u   ; 3.2 mA in hold
XQKP  inp vcasc_hold hp vss npn13G2 Nx=4 le=0.9u we=0.07u ; pulls L down in hold
XQLP  cp  vclamp inp vss npn13G2 Nx=4 le=0.9u we=0.07u    ; clamp catches L

* The dummy's junction stays reverse biased in both phases, so it acts as
* a capacitor that tracks the SEF's C_je over process.
XQFP1 holdp holdp inn vss npn13G2 Nx=2 le=0.9u we=0.07u   ; C_ff from the other side's L
XQFP2 holdp holdp inn vss npn13G2 Nx=2 le=0.9u we=0.07u
XQFP3 holdp holdp inn vss npn13G2 Nx=2 le=0.9u we=0.07u
XQFP4 holdp holdp inn vss npn13G2 Nx=2 le=0.9u we=0.07u

* Emitter stop. After a long hold the output buffer's base current
* discharges the hold node until the SEF conducts again with 1.6 V across
* it. This follower catches the emitter near VCC - 1.45 V instead, below the
* lowest held value, and by hand calculation stays under 1 uA in normal
* hold. Its collector current also drops the SEF's collector when it
* catches an edge.
XQEP  cp  vstop ep vss npn13G2 Nx=1 le=0.9u we=0.07u   ; smallest device, least C_je on ep

* Sinks
XMTP  tp  vbn stp vss sg13_hv_nmos w=128u l=1u ng=64 as=32e-12 ad=32e-12 ps=192u pd=192u   ; 64 units, 3.2 mA
XRTP  stp vss vss rppd w=8u l=1.65u                  ; 4k/64 ohm
XMKP  hp  vbn skp vss sg13_hv_nmos w=2u l=1u ng=1 as=1e-12 ad=1e-12 ps=5u pd=5u             ; keep-alive, 50 uA
XRKP  skp vss vss rppd w=1u l=15.3u                  ; 4 kohm

* ------------------------------------------------------------------------------
* Emitter stop level, VCC - 0.70 V
* ------------------------------------------------------------------------------

XRST  vcc vstop vss rppd w=1u l=53.6u               ; 14 kohm, 0.70 V at 50 uA
XMST  vstop vbn sst vss sg13_hv_nmos w=2u l=1u ng=1 as=1e-12 ad=1e-12 ps=5u pd=5u   ; one unit, 50 uA
XRSS  sst vss vss rppd w=1u l=15.3u                  ; 4 kohm

* ------------------------------------------------------------------------------
* Negative side
* ------------------------------------------------------------------------------

XRCN  vcc cn  vss rppd w=8u l=2.13u
XCCN  vcc cn  cap_cmim w=26u l=26u
XQSN1 cn inn en vss npn13G2 Nx=2 le=0.9u we=0.07u
XQSN2 cn inn en vss npn13G2 Nx=2 le=0.9u we=0.07u
XQSN3 cn inn en vss npn13G2 Nx=2 le=0.9u we=0.07u
XQSN4 cn inn en vss npn13G2 Nx=2 le=0.9u we=0.07u
XRDN  en  holdn vss rppd w=2u l=0.88u
XCHN  holdn vss cap_cmim w=18.3u l=18.3u
XCEN  vcc en cap_cmim w=20u l=20u

XQTN  en  ck_track tn vss npn13G2 Nx=4 le=0.9u we=0.07u
XQHN  hn  ck_hold  tn vss npn13G2 Nx=4 le=0.9u we=0.07u
XQKN  inn vcasc_hold hn vss npn13G2 Nx=4 le=0.9u we=0.07u
XQLN  cn  vclamp inn vss npn13G2 Nx=4 le=0.9u we=0.07u

XQFN1 holdn holdn inp vss npn13G2 Nx=2 le=0.9u we=0.07u
XQFN2 holdn holdn inp vss npn13G2 Nx=2 le=0.9u we=0.07u
XQFN3 holdn holdn inp vss npn13G2 Nx=2 le=0.9u we=0.07u
XQFN4 holdn holdn inp vss npn13G2 Nx=2 le=0.9u we=0.07u

XQEN  cn  vstop en vss npn13G2 Nx=1 le=0.9u we=0.07u

XMTN  tn  vbn stn vss sg13_hv_nmos w=128u l=1u ng=64 as=32e-12 ad=32e-12 ps=192u pd=192u
XRTN  stn vss vss rppd w=8u l=1.65u
XMKN  hn  vbn skn vss sg13_hv_nmos w=2u l=1u ng=1 as=1e-12 ad=1e-12 ps=5u pd=5u
XRKN  skn vss vss rppd w=1u l=15.3u

.ends sample_switch
