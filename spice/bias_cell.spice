* ==============================================================================
* bias_cell.spice    PTAT and constant-current bias
* ==============================================================================

.subckt bias_cell vcc vss vbn vbn_ptat vcasc vcasc_hold

* ------------------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------------------

* The long resistors are given in their drawn, bent form. Each l keeps the
* effective length of the straight value, because the kit's model counts a
* bend as 2w/1.85 + ps where LVS counts 2w + ps.

* The core takes its current from XRIN, not from its own output, so it has
* no zero-current state and needs no start-up circuit. A self-biased core
* with an injector left the operating point unsolved at some corners and
* mismatch samples.
XMPR    pgate      pgate    vcc    vcc  sg13_hv_pmos w=8u  l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, diode
XRIN    pgate      vss      vss         rhigh w=0.5u l=12.215u b=2 ps=0.18u                      $ 17 uA at 2.1 V, 38 um in three lengths

* ------------------------------------------------------------------------------
* Delta-Vbe core
* ------------------------------------------------------------------------------

* pmos mirrors
XMP1    ncas       pgate    vcc    vcc  sg13_hv_pmos w=8u  l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, feeds XQ1
XMP2    pptat      pptat    vcc    vcc  sg13_hv_pmos w=8u  l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, PTAT mirror diode

* nmos cascodes
XMN1    ncas       ncas     ncore1 vss  sg13_hv_nmos w=4u  l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ low overdrive, holds collectors near Vbe
XMN2    pptat      ncas     ncore2 vss  sg13_hv_nmos w=4u  l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMN1

* hbt pair, 1 and 8 units
XQ1     ncore1     ncore1   vss    vss  npn13G2 Nx=1 le=0.9u we=0.07u                            $ unit
XQ2A    ncore2     ncore1   eptat  vss  npn13G2 Nx=1 le=0.9u we=0.07u                            $ unit, 1 of 8
XQ2B    ncore2     ncore1   eptat  vss  npn13G2 Nx=1 le=0.9u we=0.07u                            $ unit, 2 of 8
XQ2C    ncore2     ncore1   eptat  vss  npn13G2 Nx=1 le=0.9u we=0.07u                            $ unit, 3 of 8
XQ2D    ncore2     ncore1   eptat  vss  npn13G2 Nx=1 le=0.9u we=0.07u                            $ unit, 4 of 8
XQ2E    ncore2     ncore1   eptat  vss  npn13G2 Nx=1 le=0.9u we=0.07u                            $ unit, 5 of 8
XQ2F    ncore2     ncore1   eptat  vss  npn13G2 Nx=1 le=0.9u we=0.07u                            $ unit, 6 of 8
XQ2G    ncore2     ncore1   eptat  vss  npn13G2 Nx=1 le=0.9u we=0.07u                            $ unit, 7 of 8
XQ2H    ncore2     ncore1   eptat  vss  npn13G2 Nx=1 le=0.9u we=0.07u                            $ unit, 8 of 8
XRPTAT  eptat      vss      vss         rppd w=1u l=12.44u                                       $ Vt ln(8) at equal currents

* Each collector is tied to its base, so that it keeps a DC path while its
* cascode is off early in a supply ramp. Without it a 1 us ramp stopped on a
* NaN at tt. In normal operation the two ends are a few millivolts apart.
XRC2    ncore2     ncore1   vss         rhigh w=0.5u l=18.74u b=15 ps=0.18u                      $ 1 Mohm, 310 um in 16 lengths

* ------------------------------------------------------------------------------
* Vbe/R branch
* ------------------------------------------------------------------------------

XMP3    nvbe       pptat    vcc    vcc  sg13_hv_pmos w=8u  l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, PTAT feed of XQ4
XMN4    nvbe       ncas     nctat  vss  sg13_hv_nmos w=4u  l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMN1
XQ4     nctat      bvbe     vss    vss  npn13G2 Nx=1 le=0.9u we=0.07u                            $ unit
XMN5    pctat      nvbe     bvbe   vss  sg13_hv_nmos w=4u  l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ follower for 34 uA
XRVBE   bvbe       vss      vss         rppd w=1u l=15.845u b=4 ps=0.18u                         $ Vbe for 34 uA, 84.3 um in five lengths
XRC4    nctat      bvbe     vss         rhigh w=0.5u l=18.74u b=15 ps=0.18u                      $ 1 Mohm, as XRC2
XMP4A   pctat      pctat    vcc    vcc  sg13_hv_pmos w=8u  l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, diode
XMP4B   pctat      pctat    vcc    vcc  sg13_hv_pmos w=8u  l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, diode
XCVBE   nvbe       vss                  cap_cmim w=18u l=18u                                     $ 0.5 pF, dominant pole of the loop

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* constant current, one PTAT and two Vbe/R units, each 22/3 of the core's own
* Two fingers a device, not eight, keep the extracted netlist at 12
* devices in place of 48. The output currents are 0.16 to 0.18 % below
* those of three fingers.
XMP5    vbn        pptat    vcc    vcc  sg13_hv_pmos w=58.67u l=2u ng=2 as=19.95p ad=11.15p ps=118.7u pd=59.43u  $ 22/3 units
XMP6A   vbn        pctat    vcc    vcc  sg13_hv_pmos w=58.67u l=2u ng=2 as=19.95p ad=11.15p ps=118.7u pd=59.43u  $ 22/3 units
XMP6B   vbn        pctat    vcc    vcc  sg13_hv_pmos w=58.67u l=2u ng=2 as=19.95p ad=11.15p ps=118.7u pd=59.43u  $ 22/3 units
XMREF   vbn        vbn      sref   vss  sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u   $ unit sink, 367 uA
XRREF   sref       vss      vss         rppd w=2u l=1.83u                                        $ unit resistor, 272 ohm

* PTAT, three PTAT units, each 22/3 of the core's own
XMP7A   vbn_ptat   pptat    vcc    vcc  sg13_hv_pmos w=58.67u l=2u ng=2 as=19.95p ad=11.15p ps=118.7u pd=59.43u  $ 22/3 units
XMP7B   vbn_ptat   pptat    vcc    vcc  sg13_hv_pmos w=58.67u l=2u ng=2 as=19.95p ad=11.15p ps=118.7u pd=59.43u  $ 22/3 units
XMP7C   vbn_ptat   pptat    vcc    vcc  sg13_hv_pmos w=58.67u l=2u ng=2 as=19.95p ad=11.15p ps=118.7u pd=59.43u  $ 22/3 units
XMPTAT  vbn_ptat   vbn_ptat sptat  vss  sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u   $ unit sink, 367 uA
XRPTATS sptat      vss      vss         rppd w=2u l=1.83u                                        $ unit resistor, 272 ohm

* decoupling
XCPG    vcc        pgate                cap_cmim w=26u l=26u                                     $ 1 pF, holds Vsg through supply steps
XCPP    vcc        pptat                cap_cmim w=26u l=26u                                     $ 1 pF, holds Vsg through supply steps
XCPC    vcc        pctat                cap_cmim w=26u l=26u                                     $ 1 pF, holds Vsg through supply steps
XCVBN   vbn        vss                  cap_cmim w=36u l=36u                                     $ 2 pF
XCVPT   vbn_ptat   vss                  cap_cmim w=36u l=36u                                     $ 2 pF

* ------------------------------------------------------------------------------
* Levels referred to vcc
* ------------------------------------------------------------------------------

* The string is sized with the full base load on every level (30 and
* 10 uA). With no load the drops fall by 6 to 13 %.
XRCASC  vcc        vcasc    vss         rppd w=2u l=5.29u                                        $ 300 mV at 416 uA
XRHOLD  vcasc      vcasc_hold vss       rppd w=2u l=6.73u                                        $ 350 mV at 386 uA
XMLVL   vcasc_hold vbn      slvl   vss  sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u   $ unit sink, 367 uA
XRLVL   slvl       vss      vss         rppd w=2u l=1.83u                                        $ unit resistor
XCCASC  vcc        vcasc                cap_cmim w=36u l=36u                                     $ 2 pF
XCHOLD  vcc        vcasc_hold           cap_cmim w=36u l=36u                                     $ 2 pF

.ends bias_cell
