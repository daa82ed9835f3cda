* ==============================================================================
* output_buffer.spice    Cascoded emitter-follower output buffer
* ==============================================================================

.subckt output_buffer vcc vss inp inn outp outn vbn vcasc

* ------------------------------------------------------------------------------
* Positive side
* ------------------------------------------------------------------------------

* The cascode holds the follower's collector one Vbe below vcasc, which
* keeps its Vce near 0.9 V against the 2 V from VCC to the output.
XQFP1 cp   inp outp vss npn13G2 Nx=1 le=0.9u we=0.07u   ; Nx 8 in all, small self-heating and r_e; eight instances, as the kit spreads each one by 10 %
XQFP2 cp   inp outp vss npn13G2 Nx=1 le=0.9u we=0.07u
XQFP3 cp   inp outp vss npn13G2 Nx=1 le=0.9u we=0.07u
XQFP4 cp   inp outp vss npn13G2 Nx=1 le=0.9u we=0.07u
XQFP5 cp   inp outp vss npn13G2 Nx=1 le=0.9u we=0.07u
XQFP6 cp   inp outp vss npn13G2 Nx=1 le=0.9u we=0.07u
XQFP7 cp   inp outp vss npn13G2 Nx=1 le=0.9u we=0.07u
XQFP8 cp   inp outp vss npn13G2 Nx=1 le=0.9u we=0.07u
XQCP  vcc  vcasc cp vss npn13G2 Nx=4 le=0.9u we=0.07u   ; cascode, 1.83 mA
XMSP  outp vbn sp vss sg13_hv_nmos w=200u l=1u ng=5 as=44p ad=44p ps=242.2u pd=242.2u   ; 5 units, 1.83 mA
XRSP  sp   vss vss rppd w=10u l=1.83u                   ; 5 unit resistors

* ------------------------------------------------------------------------------
* Negative side
* ------------------------------------------------------------------------------

XQFN1 cn   inn outn vss npn13G2 Nx=1 le=0.9u we=0.07u
XQFN2 cn   inn outn vss npn13G2 Nx=1 le=0.9u we=0.07u
XQFN3 cn   inn outn vss npn13G2 Nx=1 le=0.9u we=0.07u
XQFN4 cn   inn outn vss npn13G2 Nx=1 le=0.9u we=0.07u
XQFN5 cn   inn outn vss npn13G2 Nx=1 le=0.9u we=0.07u
XQFN6 cn   inn outn vss npn13G2 Nx=1 le=0.9u we=0.07u
XQFN7 cn   inn outn vss npn13G2 Nx=1 le=0.9u we=0.07u
XQFN8 cn   inn outn vss npn13G2 Nx=1 le=0.9u we=0.07u
XQCN  vcc  vcasc cn vss npn13G2 Nx=4 le=0.9u we=0.07u
XMSN  outn vbn sn vss sg13_hv_nmos w=200u l=1u ng=5 as=44p ad=44p ps=242.2u pd=242.2u
XRSN  sn   vss vss rppd w=10u l=1.83u

.ends output_buffer
