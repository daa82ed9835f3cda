* ==============================================================================
* clock_input.spice    Clock pin termination and centre-tap bias
* ==============================================================================

.subckt clock_input vcc vss clkp clkn vbn

* ------------------------------------------------------------------------------
* Termination
* ------------------------------------------------------------------------------

XRTP  clkp     ckcm     vss rppd w=8u l=1.27u      ; 50 ohm
XRTN  clkn     ckcm     vss rppd w=8u l=1.27u      ; as XRTP
XCTC  vcc      ckcm     cap_cmim w=26u l=26u       ; 1 pF

* ------------------------------------------------------------------------------
* Centre-tap bias
* ------------------------------------------------------------------------------

* The centre tap is held at VCC - 0.3 V only through 6 kohm, so that a
* DC-coupled clock sets its own common mode and an AC-coupled one finds a
* bias on the bases.
XRCB  vcc      ckcm     vss rppd w=1u l=25.1u      ; 6.5 kohm, 0.3 V at 46 uA
XMCB  ckcm     vbn      scb vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; an eighth of a unit, 46 uA
XRCS  scb      vss      vss rppd w=1u l=8.16u      ; 8 unit resistors

.ends clock_input
