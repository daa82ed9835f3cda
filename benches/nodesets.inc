* ==============================================================================
* nodesets.inc    Operating-point guess of the whole-macro benches
* ==============================================================================

* The clock buffer is guessed in its hold state, with the levels of its own
* bench. With the clock pins balanced or open, where its hysteresis allows
* either state, the operating point of the drawn macro otherwise ended in
* NaN. The first cut held every HBT's thermal node at no rise instead, but in
* the flat extraction of the drawn macro a device's inner node has no name
* that a bench can give.
.nodeset v(xdut.xch.xclk.vbf)=1.2 v(xdut.xch.xclk.vsteer)={vdd-0.8} v(xdut.xch.xclk.t1)=1.2
.nodeset v(xdut.xch.xclk.n1c)={vdd-0.1} v(xdut.xch.xclk.n1p)={vdd-0.43} v(xdut.xch.xclk.n1n)={vdd-0.1}
.nodeset v(xdut.xch.xclk.e1)={vdd-0.95} v(xdut.xch.xclk.e2)={vdd-0.95}
.nodeset v(xdut.xch.xclk.n2t)={vdd-0.4} v(xdut.xch.xclk.n2h)={vdd}
.nodeset v(xdut.xch.xclk.c3t)={vdd-0.15} v(xdut.xch.xclk.c3h)={vdd-0.15}
.nodeset v(xdut.xch.xclk.e3t)={vdd-1.25} v(xdut.xch.xclk.e3h)={vdd-0.85}
