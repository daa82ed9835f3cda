Clock input window testbench
* ==============================================================================
* clock_window.sp    Clock buffer at the corners of its input window
* ==============================================================================

* Pin amplitude per side, which is the generator's amplitude into 50 ohm. The
* on-die terminations halve the EMF, which is therefore twice as large.
.param cm_low  = {vdd-0.6}
.param cm_high = {vdd-0.2}
.param small   = 0.1
.param large   = 0.2

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VCCB  vccb  0 {vdd}
VCCL  vccl  0 {vdd}

* stand-in for the bias cell: 367 uA into one diode-connected unit sink
IREF  vccl  vbn  366.7u
XMREF vbn vbn sref 0 sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XRREF sref 0 0 rppd w=2u l=1.83u

* ------------------------------------------------------------------------------
* Generators, 50 ohm per side
* ------------------------------------------------------------------------------

* unit clock, track-to-hold edges on whole nanoseconds
Vck   ckd   0    pulse(-1 1 0.485n 30p 30p 0.47n 1n)

* The AC-coupled generators start from their mean, as they would after the
* blocking capacitors have charged.
Vzero ckz   ckd  pwl(0 1 10p 0)

* cases 1 to 4 at the lowest and highest common mode, 5 and 6 AC-coupled
Vcm1  cm1   0     {cm_low}
Ecp1  cpi1  cm1   ckd 0 {2*small}
Ecn1  cni1  cm1   ckd 0 {-2*small}
Rcp1  cpi1  clkp1 50
Rcn1  cni1  clkn1 50

Vcm2  cm2   0     {cm_low}
Ecp2  cpi2  cm2   ckd 0 {2*large}
Ecn2  cni2  cm2   ckd 0 {-2*large}
Rcp2  cpi2  clkp2 50
Rcn2  cni2  clkn2 50

Vcm3  cm3   0     {cm_high}
Ecp3  cpi3  cm3   ckd 0 {2*small}
Ecn3  cni3  cm3   ckd 0 {-2*small}
Rcp3  cpi3  clkp3 50
Rcn3  cni3  clkn3 50

Vcm4  cm4   0     {cm_high}
Ecp4  cpi4  cm4   ckd 0 {2*large}
Ecn4  cni4  cm4   ckd 0 {-2*large}
Rcp4  cpi4  clkp4 50
Rcn4  cni4  clkn4 50

Ecp5  cpi5  0     ckz 0 {2*small}
Ecn5  cni5  0     ckz 0 {-2*small}
Rcp5  cpi5  cpc5  50
Rcn5  cni5  cnc5  50
Ccp5  cpc5  clkp5 10n
Ccn5  cnc5  clkn5 10n

Ecp6  cpi6  0     ckz 0 {2*large}
Ecn6  cni6  0     ckz 0 {-2*large}
Rcp6  cpi6  cpc6  50
Rcn6  cni6  cnc6  50
Ccp6  cpc6  clkp6 10n
Ccn6  cnc6  clkn6 10n

* ------------------------------------------------------------------------------
* Blocks and their loads of two steering pairs
* ------------------------------------------------------------------------------

XCASE1 vccb 0 clkp1 clkn1 0 ckt1 ckh1 vbn clock_buffer
XTERM1 vccb 0 clkp1 clkn1 vbn clock_input
XCASE2 vccb 0 clkp2 clkn2 0 ckt2 ckh2 vbn clock_buffer
XTERM2 vccb 0 clkp2 clkn2 vbn clock_input
XCASE3 vccb 0 clkp3 clkn3 0 ckt3 ckh3 vbn clock_buffer
XTERM3 vccb 0 clkp3 clkn3 vbn clock_input
XCASE4 vccb 0 clkp4 clkn4 0 ckt4 ckh4 vbn clock_buffer
XTERM4 vccb 0 clkp4 clkn4 vbn clock_input
XCASE5 vccb 0 clkp5 clkn5 0 ckt5 ckh5 vbn clock_buffer
XTERM5 vccb 0 clkp5 clkn5 vbn clock_input
XCASE6 vccb 0 clkp6 clkn6 0 ckt6 ckh6 vbn clock_buffer
XTERM6 vccb 0 clkp6 clkn6 vbn clock_input

XQTP1 vccl ckt1 elp1 0 npn13G2 Nx=4 le=0.9u we=0.07u
XQHP1 vccl ckh1 elp1 0 npn13G2 Nx=4 le=0.9u we=0.07u
ILP1  elp1 0 3.2m
XQTN1 vccl ckt1 eln1 0 npn13G2 Nx=4 le=0.9u we=0.07u
XQHN1 vccl ckh1 eln1 0 npn13G2 Nx=4 le=0.9u we=0.07u
ILN1  eln1 0 3.2m
CWT1  ckt1 0 30f
CWH1  ckh1 0 30f

XQTP2 vccl ckt2 elp2 0 npn13G2 Nx=4 le=0.9u we=0.07u
XQHP2 vccl ckh2 elp2 0 npn13G2 Nx=4 le=0.9u we=0.07u
ILP2  elp2 0 3.2m
XQTN2 vccl ckt2 eln2 0 npn13G2 Nx=4 le=0.9u we=0.07u
XQHN2 vccl ckh2 eln2 0 npn13G2 Nx=4 le=0.9u we=0.07u
ILN2  eln2 0 3.2m
CWT2  ckt2 0 30f
CWH2  ckh2 0 30f

XQTP3 vccl ckt3 elp3 0 npn13G2 Nx=4 le=0.9u we=0.07u
XQHP3 vccl ckh3 elp3 0 npn13G2 Nx=4 le=0.9u we=0.07u
ILP3  elp3 0 3.2m
XQTN3 vccl ckt3 eln3 0 npn13G2 Nx=4 le=0.9u we=0.07u
XQHN3 vccl ckh3 eln3 0 npn13G2 Nx=4 le=0.9u we=0.07u
ILN3  eln3 0 3.2m
CWT3  ckt3 0 30f
CWH3  ckh3 0 30f

XQTP4 vccl ckt4 elp4 0 npn13G2 Nx=4 le=0.9u we=0.07u
XQHP4 vccl ckh4 elp4 0 npn13G2 Nx=4 le=0.9u we=0.07u
ILP4  elp4 0 3.2m
XQTN4 vccl ckt4 eln4 0 npn13G2 Nx=4 le=0.9u we=0.07u
XQHN4 vccl ckh4 eln4 0 npn13G2 Nx=4 le=0.9u we=0.07u
ILN4  eln4 0 3.2m
CWT4  ckt4 0 30f
CWH4  ckh4 0 30f

XQTP5 vccl ckt5 elp5 0 npn13G2 Nx=4 le=0.9u we=0.07u
XQHP5 vccl ckh5 elp5 0 npn13G2 Nx=4 le=0.9u we=0.07u
ILP5  elp5 0 3.2m
XQTN5 vccl ckt5 eln5 0 npn13G2 Nx=4 le=0.9u we=0.07u
XQHN5 vccl ckh5 eln5 0 npn13G2 Nx=4 le=0.9u we=0.07u
ILN5  eln5 0 3.2m
CWT5  ckt5 0 30f
CWH5  ckh5 0 30f

XQTP6 vccl ckt6 elp6 0 npn13G2 Nx=4 le=0.9u we=0.07u
XQHP6 vccl ckh6 elp6 0 npn13G2 Nx=4 le=0.9u we=0.07u
ILP6  elp6 0 3.2m
XQTN6 vccl ckt6 eln6 0 npn13G2 Nx=4 le=0.9u we=0.07u
XQHN6 vccl ckh6 eln6 0 npn13G2 Nx=4 le=0.9u we=0.07u
ILN6  eln6 0 3.2m
CWT6  ckt6 0 30f
CWH6  ckh6 0 30f

.save v(clkp1) v(clkn1) v(ckt1) v(ckh1)
.save v(xcase1.n1p) v(xcase1.n1n) v(xcase1.e1) v(xcase1.n2t) v(xcase1.n2h) v(xcase1.e2) v(xcase1.c3t) v(xcase1.c3h) v(xcase1.e3t) v(xcase1.e3h)
.save v(clkp2) v(clkn2) v(ckt2) v(ckh2)
.save v(xcase2.n1p) v(xcase2.n1n) v(xcase2.e1) v(xcase2.n2t) v(xcase2.n2h) v(xcase2.e2) v(xcase2.c3t) v(xcase2.c3h) v(xcase2.e3t) v(xcase2.e3h)
.save v(clkp3) v(clkn3) v(ckt3) v(ckh3)
.save v(xcase3.n1p) v(xcase3.n1n) v(xcase3.e1) v(xcase3.n2t) v(xcase3.n2h) v(xcase3.e2) v(xcase3.c3t) v(xcase3.c3h) v(xcase3.e3t) v(xcase3.e3h)
.save v(clkp4) v(clkn4) v(ckt4) v(ckh4)
.save v(xcase4.n1p) v(xcase4.n1n) v(xcase4.e1) v(xcase4.n2t) v(xcase4.n2h) v(xcase4.e2) v(xcase4.c3t) v(xcase4.c3h) v(xcase4.e3t) v(xcase4.e3h)
.save v(clkp5) v(clkn5) v(ckt5) v(ckh5)
.save v(xcase5.n1p) v(xcase5.n1n) v(xcase5.e1) v(xcase5.n2t) v(xcase5.n2h) v(xcase5.e2) v(xcase5.c3t) v(xcase5.c3h) v(xcase5.e3t) v(xcase5.e3h)
.save v(clkp6) v(clkn6) v(ckt6) v(ckh6)
.save v(xcase6.n1p) v(xcase6.n1n) v(xcase6.e1) v(xcase6.n2t) v(xcase6.n2h) v(xcase6.e2) v(xcase6.c3t) v(xcase6.c3h) v(xcase6.e3t) v(xcase6.e3h)

* ------------------------------------------------------------------------------
* Operating point guesses, in hold
* ------------------------------------------------------------------------------

* Without these guesses the operating point of the self-heating HBTs fails to
* converge at some corners.
.nodeset v(vbn)=1.5
.nodeset v(xcase1.vbf)=1.5 v(xcase1.vsteer)={vdd-0.8} v(xcase1.t1)={cm_low-1.5} v(xterm1.ckcm)={cm_low}
.nodeset v(xcase1.n1c)={vdd-0.1} v(xcase1.n1p)={vdd-0.1} v(xcase1.n1n)={vdd-0.43} v(xcase1.e1)={cm_low-0.8}
.nodeset v(xcase1.n2t)={vdd-0.4} v(xcase1.n2h)={vdd} v(xcase1.e2)={vdd-0.95} v(xcase1.c3t)={vdd-0.15} v(xcase1.c3h)={vdd-0.15}
.nodeset v(xcase1.e3t)={vdd-1.25} v(xcase1.e3h)={vdd-0.85} v(ckt1)={vdd-1.75} v(ckh1)={vdd-1.35}
.nodeset v(xcase2.vbf)=1.5 v(xcase2.vsteer)={vdd-0.8} v(xcase2.t1)={cm_low-1.5} v(xterm2.ckcm)={cm_low}
.nodeset v(xcase2.n1c)={vdd-0.1} v(xcase2.n1p)={vdd-0.1} v(xcase2.n1n)={vdd-0.43} v(xcase2.e1)={cm_low-0.8}
.nodeset v(xcase2.n2t)={vdd-0.4} v(xcase2.n2h)={vdd} v(xcase2.e2)={vdd-0.95} v(xcase2.c3t)={vdd-0.15} v(xcase2.c3h)={vdd-0.15}
.nodeset v(xcase2.e3t)={vdd-1.25} v(xcase2.e3h)={vdd-0.85} v(ckt2)={vdd-1.75} v(ckh2)={vdd-1.35}
.nodeset v(xcase3.vbf)=1.5 v(xcase3.vsteer)={vdd-0.8} v(xcase3.t1)={cm_high-1.5} v(xterm3.ckcm)={cm_high}
.nodeset v(xcase3.n1c)={vdd-0.1} v(xcase3.n1p)={vdd-0.1} v(xcase3.n1n)={vdd-0.43} v(xcase3.e1)={cm_high-0.8}
.nodeset v(xcase3.n2t)={vdd-0.4} v(xcase3.n2h)={vdd} v(xcase3.e2)={vdd-0.95} v(xcase3.c3t)={vdd-0.15} v(xcase3.c3h)={vdd-0.15}
.nodeset v(xcase3.e3t)={vdd-1.25} v(xcase3.e3h)={vdd-0.85} v(ckt3)={vdd-1.75} v(ckh3)={vdd-1.35}
.nodeset v(xcase4.vbf)=1.5 v(xcase4.vsteer)={vdd-0.8} v(xcase4.t1)={cm_high-1.5} v(xterm4.ckcm)={cm_high}
.nodeset v(xcase4.n1c)={vdd-0.1} v(xcase4.n1p)={vdd-0.1} v(xcase4.n1n)={vdd-0.43} v(xcase4.e1)={cm_high-0.8}
.nodeset v(xcase4.n2t)={vdd-0.4} v(xcase4.n2h)={vdd} v(xcase4.e2)={vdd-0.95} v(xcase4.c3t)={vdd-0.15} v(xcase4.c3h)={vdd-0.15}
.nodeset v(xcase4.e3t)={vdd-1.25} v(xcase4.e3h)={vdd-0.85} v(ckt4)={vdd-1.75} v(ckh4)={vdd-1.35}
.nodeset v(xcase5.vbf)=1.5 v(xcase5.vsteer)={vdd-0.8} v(xcase5.t1)={vdd-0.3-1.5} v(xterm5.ckcm)={vdd-0.3}
.nodeset v(xcase5.n1c)={vdd-0.1} v(xcase5.n1p)={vdd-0.1} v(xcase5.n1n)={vdd-0.43} v(xcase5.e1)={vdd-0.3-0.8}
.nodeset v(xcase5.n2t)={vdd-0.4} v(xcase5.n2h)={vdd} v(xcase5.e2)={vdd-0.95} v(xcase5.c3t)={vdd-0.15} v(xcase5.c3h)={vdd-0.15}
.nodeset v(xcase5.e3t)={vdd-1.25} v(xcase5.e3h)={vdd-0.85} v(ckt5)={vdd-1.75} v(ckh5)={vdd-1.35}
.nodeset v(xcase6.vbf)=1.5 v(xcase6.vsteer)={vdd-0.8} v(xcase6.t1)={vdd-0.3-1.5} v(xterm6.ckcm)={vdd-0.3}
.nodeset v(xcase6.n1c)={vdd-0.1} v(xcase6.n1p)={vdd-0.1} v(xcase6.n1n)={vdd-0.43} v(xcase6.e1)={vdd-0.3-0.8}
.nodeset v(xcase6.n2t)={vdd-0.4} v(xcase6.n2h)={vdd} v(xcase6.e2)={vdd-0.95} v(xcase6.c3t)={vdd-0.15} v(xcase6.c3h)={vdd-0.15}
.nodeset v(xcase6.e3t)={vdd-1.25} v(xcase6.e3h)={vdd-0.85} v(ckt6)={vdd-1.75} v(ckh6)={vdd-1.35}

* The sparse solver that the other benches use spent most of this run
* factoring the matrix of the six buffers (415 of 512 s at ff_cold); KLU
* factors it in 6 s. A gmin of 1e-13, with the 1 Tohm shunt that every bench
* has, lets its operating point solve at ss_cold in the sign-off's set-up.
.option klu gmin=1e-13

.tran 2p 8n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata clock_window.dat all
.endc

.end
