* ==============================================================================
* input_buffer.spice    Multi-tanh doublet with cascoded outputs
* ==============================================================================

.subckt input_buffer vcc vss inp inn outp outn vbn vbn_ptat vcasc

* ------------------------------------------------------------------------------
* Pair A, areas 2:1
* ------------------------------------------------------------------------------

* Each side has its own half-tail sink and the degeneration resistor joins
* the two sides, so it carries no standing current and costs no headroom.
XQA1 xn  inp ea1 vss npn13G2 Nx=2 le=0.9u we=0.07u   ; unit cell, 0.55 mA
XQA2 xn  inp ea2 vss npn13G2 Nx=2 le=0.9u we=0.07u   ; unit cell, 0.55 mA
XQA3 xp  inn ea3 vss npn13G2 Nx=2 le=0.9u we=0.07u   ; unit cell, 1.1 mA
XRA1 ea1 sa1 vss rppd w=4u l=1.27u                   ; unit ballast, 100 ohm
XRA2 ea2 sa1 vss rppd w=4u l=1.27u                   ; unit ballast, 100 ohm
XRA3 ea3 sa2 vss rppd w=4u l=1.27u                   ; unit ballast, 100 ohm
XRAD sa1 sa2 vss rppd w=2u l=11.7u                   ; 1.55 kohm, gain 0.6 with R_L

* ------------------------------------------------------------------------------
* Pair B, areas 1:2
* ------------------------------------------------------------------------------

XQB1 xn  inp eb1 vss npn13G2 Nx=2 le=0.9u we=0.07u   ; unit cell, 1.1 mA
XQB2 xp  inn eb2 vss npn13G2 Nx=2 le=0.9u we=0.07u   ; unit cell, 0.55 mA
XQB3 xp  inn eb3 vss npn13G2 Nx=2 le=0.9u we=0.07u   ; unit cell, 0.55 mA
XRB1 eb1 sb1 vss rppd w=4u l=1.27u                   ; unit ballast, 100 ohm
XRB2 eb2 sb2 vss rppd w=4u l=1.27u                   ; unit ballast, 100 ohm
XRB3 eb3 sb2 vss rppd w=4u l=1.27u                   ; unit ballast, 100 ohm
XRBD sb1 sb2 vss rppd w=2u l=11.7u                   ; 1.55 kohm, gain 0.6 with R_L

* ------------------------------------------------------------------------------
* Half-tail sinks, 1.1 mA each
* ------------------------------------------------------------------------------

* Three units each. Junctions are the drawn totals of the three fingers,
* source on the first strip.
XMA1 sa1 vbn ta1 vss sg13_hv_nmos w=120u l=1u ng=3 as=28.8p ad=28.8p ps=161.44u pd=161.44u   ; 3 units, 1.1 mA
XMA2 sa2 vbn ta2 vss sg13_hv_nmos w=120u l=1u ng=3 as=28.8p ad=28.8p ps=161.44u pd=161.44u   ; 3 units
XMB1 sb1 vbn tb1 vss sg13_hv_nmos w=120u l=1u ng=3 as=28.8p ad=28.8p ps=161.44u pd=161.44u   ; 3 units
XMB2 sb2 vbn tb2 vss sg13_hv_nmos w=120u l=1u ng=3 as=28.8p ad=28.8p ps=161.44u pd=161.44u   ; 3 units
XRA1S ta1 vss vss rppd w=6u l=1.83u                  ; 3 unit resistors, 91 ohm
XRA2S ta2 vss vss rppd w=6u l=1.83u                  ; 3 unit resistors
XRB1S tb1 vss vss rppd w=6u l=1.83u                  ; 3 unit resistors
XRB2S tb2 vss vss rppd w=6u l=1.83u                  ; 3 unit resistors

* ------------------------------------------------------------------------------
* Cascodes, bleeds and loads
* ------------------------------------------------------------------------------

* The bleeds are resistors because a degenerated PMOS can't reach the
* noise of a 1 kohm resistor in the 1.15 V left above the cascode emitter.
XQCP outn vcasc xn vss npn13G2 Nx=4 le=0.9u we=0.07u ; 1.4 mA, low r_e at X
XQCN outp vcasc xp vss npn13G2 Nx=4 le=0.9u we=0.07u ; 1.4 mA, low r_e at X
XRBP vcc xn vss rppd w=2u l=9.62u                    ; bleed 1.3 kohm, 0.88 mA, keeps L near VCC - 0.36 V; 19 um2 for 0.35 % match
XRBN vcc xp vss rppd w=2u l=9.62u                    ; bleed 1.3 kohm, 0.88 mA at VCC - 1.15 V
XRLP vcc outn vss rppd w=8u l=8.02u                  ; R_L 270 ohm, L at VCC - 0.38 V; 64 um2 for 0.19 % match
XRLN vcc outp vss rppd w=8u l=8.02u                  ; R_L 270 ohm, L at VCC - 0.38 V

.ends input_buffer
