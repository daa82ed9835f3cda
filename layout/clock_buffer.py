# ==============================================================================
# clock_buffer.py    Drawn clock buffer
# ==============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import *  # noqa: E402,F401,F403

NWELL = layout.layer(31, 0)

# Stage 1, stage 2 and the followers share one row. The track side of
# stage 2, the followers, the level shifts and their tails lie left of the
# centre line, and the hold side is their mirror image.
STAGE_1    = {"n1": -9.45, "p": -3.15, "n2": 3.15, "n3": 9.45}
STAGE_2    = 15.75
FOLLOWER   = 22.975
STACK_Y    = 1.45       # Metal1-Metal4 stack on a collector bar
LOAD_BAR   = 6.3        # bottom bars of the loads
WEST       = -40.0
EAST       = 47.0
VCC_Y      = 15.4
VSS_Y      = -69.0
RAIL       = 3.0
LEVEL_TOP  = -12.8      # top bars of the level shift resistors
FEEDBACK_Y = 4.4        # lower edge of the feedback resistors
CROSS_Y    = 3.4        # n1p on Metal4 over stage 1 to its feedback resistor
STEER_Y    = -14.56     # lower edge of the steering diffusions
STEER_IN   = 8.0        # inner end of the XMTM and XMD fingers
CAP_TOP    = -22.0      # upper edge of the level shift and bias capacitors
CAP_IN     = 12.2       # inner edge of the level shift capacitors
SINK_TOP   = -23.5      # upper edge of the 40 um tail diffusions
TAIL_X     = 25.2
REF_TOP    = -24.0      # upper edge of the steering reference sink
REF_X      = 7.0        # east edge of the steering reference sink
VSS_TRUNK  = 9.0
TM_Y       = -15.8
TIE_X      = 20.6       # substrate strip inside each stage 2 tail, clear of its resistor

# Steering devices, l = 0.5 um, two 12 um fingers
STEER_FINGER = 12.0
STEER_GATES  = (0.59, 1.47)
STEER_STRIPS = (0.15, 1.03, 1.91)
STEER_EXIT   = 3.11     # gate via, 1.2 um above the upper strip
STEER_LINK   = -0.6     # t1 and vss links under the diffusion


def steering_device(cell, frame, source_x, drain_x):
    """nmosHV of l = 0.5 um and two 12 um fingers, lying along x in the frame
    from 0 to 12 with the gate bar at the x = 0 end and its via above the
    diffusion. The outer strips are the sources, each on a two-cut via at
    source_x and joined by a Metal2 bar that runs on down to the link
    height. The middle strip is the drain, on a two-cut via at drain_x.

    No straps along the strips, which would add a femtofarad or two from
    drain to source on nodes that set the clock edges. Gives the gate via,
    the lower end of the source bar and the drain via, in the cell.
    """
    params = {"w": f"{2 * STEER_FINGER:g}u", "l": "0.5u", "ng": "2"}
    place_framed(cell, "nmosHV", params, frame * pya.DCplxTrans(1, 90, False, STEER_FINGER, 0))

    local = Framed(cell, frame)
    local_box, local_via, point = local.box, local.via, local.point

    # Gate bar across the finger ends
    local_box("GatPoly", -0.50, STEER_GATES[0] - 0.25, -0.18, STEER_GATES[-1] + 0.25)
    for gy in STEER_GATES:
        local_box("Cont", -0.42, gy - 0.08, -0.26, gy + 0.08)
    local_box("Metal1", -0.47, STEER_GATES[0] - 0.13, -0.21, STEER_EXIT)
    local_via(-0.34, STEER_EXIT, 1, 2)

    # Sources and drain
    source_low, drain, source_high = STEER_STRIPS
    for y in (source_low, source_high):
        local_via(source_x, y, 2, 1)
    local_box("Metal2", source_x - 0.15, STEER_LINK - 0.15, source_x + 0.15, source_high + 0.1)
    local_via(drain_x, drain, 2, 1)
    return point(-0.34, STEER_EXIT), point(source_x, STEER_LINK), point(drain_x, drain)


def small_mos(cell, pcell, width, length, x, y, flipped=False):
    """Single-finger hv MOS with a contacted gate pad beyond the diffusion:
    above it, or below it when flipped (turned 180 degrees about the
    diffusion's centre). Gives the left and right strips and the gate pad."""
    params = {"w": f"{width}u", "l": f"{length}u", "ng": "1"}
    diffusion = 2 * STRIP_X + 2 * 0.19 + length
    if flipped:
        place(cell, pcell, params, x + diffusion, y + width, 180)
    else:
        place(cell, pcell, params, x, y)
    gate = x + diffusion / 2
    edge = y - 0.34 if flipped else y + width + 0.34
    box(cell, "GatPoly", gate - length / 2, edge - 0.16, gate + length / 2, edge + 0.16)
    box(cell, "Cont", gate - 0.08, edge - 0.08, gate + 0.08, edge + 0.08)
    box(cell, "Metal1", gate - length / 2, edge - 0.13, gate + length / 2, edge + 0.13)
    return x + STRIP_X, x + diffusion - STRIP_X, (gate, edge)


def substrate_strip(cell, x, top, bottom):
    """Substrate tie from top to bottom, centred on x, with its Metal1
    carried on down to the vss rail."""
    place(cell, "ptap1", {"w": "0.78u", "l": f"{top - bottom:g}u"}, x - 0.39, bottom)
    box(cell, "Metal1", x - 0.25, VSS_Y, x + 0.25, bottom + 1.0)


def draw():
    cell = layout.create_cell("clock_buffer")

    # Bus heights (Metal3, horizontal). The stage 1 collectors above the
    # row, the stage 2 collectors, bases and emitters below it, the clock
    # lines under the middle row and the sink gates at the bottom.
    bus = {
        "n1n": 4.6,
        "n2t": -4.1, "n2h": -4.1, "clkp": -5.0, "clkn": -5.9, "e1": -6.8, "e2": -7.7,
        "n1p": -8.9, "n1n_low": -8.9, "tmi": -10.1, "vsteer": -11.0,
        "ck_hold": -19.6, "ck_track": -20.5,
        "vbf": SINK_TOP - 40.34,
    }
    buses = Buses(cell, bus)
    taps, tap = buses.taps, buses.tap

    def riser(net, x, y):
        via(cell, x, y, "Metal2", "Metal4", 2, 2)
        tap(net, x, y, "Metal4")

    def to_vcc(x, y, half):
        box(cell, "Metal1", x - half, y - 0.15, x + half, VCC_Y)

    # --------------------------------------------------------------------------
    # Stage 1
    # --------------------------------------------------------------------------

    for name, cx in STAGE_1.items():
        hbt(cell, 1, cx, 0)
        tap("clkp" if name == "p" else "clkn", cx - 0.55, BASE_Y, "Metal1")
        wire(cell, "Metal2", [(cx + 0.45, -0.5), (cx + 0.45, bus["e1"])], 0.4)
        via(cell, cx + 0.45, bus["e1"], "Metal2", "Metal3", 2, 2)
        taps["e1"].append(cx + 0.45)
        if name in ("n1", "n3"):
            via(cell, cx, COLLECTOR_Y)
            tap("n1n", cx, COLLECTOR_Y, "Metal2")

    # Loads. P and N2 take theirs straight above, and their collectors drop
    # on Metal4 to the stage 2 base of their own side.
    common_y = LOAD_BAR + 3.2 + 2 * BAR + 0.9
    for name, net in (("p", "n1p"), ("n2", "n1n_low")):
        cx = STAGE_1[name]
        via(cell, cx, STACK_Y, "Metal1", "Metal4", 2, 2)
        wire(cell, "Metal2", [(cx, STACK_Y), (cx, LOAD_BAR)], 0.4)
        via(cell, cx, LOAD_BAR)
        top = LOAD_BAR + 3.2 + 2 * BAR
        resistor(cell, cx - 1.0, top, 2, 3.2)
        box(cell, "Metal1", cx - 0.5, top, cx + 0.5, common_y)
        tap(net, cx, STACK_Y, "Metal4")
    via(cell, STAGE_1["n2"], bus["n1n"], "Metal2", "Metal3", 2, 2)
    taps["n1n"].append(STAGE_1["n2"])

    box(cell, "Metal1", STAGE_1["p"] - 0.5, common_y - 0.15, STAGE_1["n2"] + 0.5, common_y + 0.15)
    top = VCC_Y - RAIL / 2 - 0.3
    bottom = resistor(cell, -2.0, top, 4, 1.83)
    box(cell, "Metal1", -1.0, common_y, 1.0, bottom)
    to_vcc(0, top, 1.98)

    # --------------------------------------------------------------------------
    # Stage 2, followers, level shifts and tails, track side and its mirror
    # --------------------------------------------------------------------------

    def side(s):
        n2, n1, ck = ("n2t", "n1p", "ck_track") if s < 0 else ("n2h", "n1n_low", "ck_hold")

        def at(d):
            return s * d

        # Stage 2 device and load
        cx = at(STAGE_2)
        hbt(cell, 1, cx, 0)
        via(cell, cx, STACK_Y, "Metal1", "Metal4", 2, 2)
        wire(cell, "Metal2", [(cx, STACK_Y), (cx, LOAD_BAR)], 0.4)
        via(cell, cx, LOAD_BAR)
        top = LOAD_BAR + 3.93 + 2 * BAR
        resistor(cell, cx - 1.0, top, 2, 3.93)
        to_vcc(cx, top, 0.5)
        tap(n2, cx, STACK_Y, "Metal4")
        tap(n1, at(STAGE_2 + 0.55), BASE_Y, "Metal1")
        wire(cell, "Metal2", [(at(STAGE_2 - 0.45), -0.5), (at(STAGE_2 - 0.45), bus["e2"])], 0.4)
        via(cell, at(STAGE_2 - 0.45), bus["e2"], "Metal2", "Metal3", 2, 2)
        taps["e2"].append(at(STAGE_2 - 0.45))

        # Follower and its collector resistor
        cx = at(FOLLOWER)
        hbt(cell, 2, cx, 0, mirror=s > 0)
        via(cell, cx, COLLECTOR_Y)
        wire(cell, "Metal2", [(cx, COLLECTOR_Y), (cx, LOAD_BAR)], 0.4)
        via(cell, cx, LOAD_BAR)
        top = LOAD_BAR + 1.3 + 2 * BAR
        resistor(cell, cx - 2.0, top, 4, 1.3)
        to_vcc(cx, top, 1.5)
        tap(n2, at(FOLLOWER - BASE_TAP_X), BASE_Y, "Metal1")

        # Level shift resistor, and the emitter on to the capacitor's top
        # plate through a stack beside it
        wire(cell, "Metal2", [(cx, -0.5), (cx, LEVEL_TOP)], 0.6)
        via(cell, cx, LEVEL_TOP)
        bottom = resistor(cell, cx - 1.0, LEVEL_TOP, 2, 1.85)
        tap(ck, cx, bottom, "Metal1")
        stack_x, stack_y = at(FOLLOWER + 3.825), -17.0
        wire(cell, "Metal2", [(cx, LEVEL_TOP), (stack_x, LEVEL_TOP), (stack_x, stack_y)], 0.6)
        via(cell, stack_x, stack_y, "Metal2", "TopMetal1", 2, 2)
        box(cell, "TopMetal1", stack_x - 0.82, stack_y - 0.82, stack_x + 0.82, CAP_TOP - 1.5)

        # Level shift capacitor, its bottom plate tabbed up to the clock line
        cap(cell, CAP_IN if s > 0 else -CAP_IN - 26, CAP_TOP - 26, 26)
        tab_x = at(CAP_IN + 1.8)
        box(cell, "Metal5", tab_x - 1.0, CAP_TOP + 0.5, tab_x + 1.0, bus[ck])
        via(cell, tab_x, bus[ck], "Metal3", "Metal5", 2, 2)
        taps[ck].append(tab_x)

        # Feedback resistor above the row between stage 2 and stage 1: its
        # outer bar on the stage 2 collector, its inner bar on the stage 1
        # node of the other phase (the n1n bus, or n1p brought over on Metal4)
        origin = at(14.5) if s > 0 else at(11.7)
        place(cell, "rppd", {"w": "1u", "l": "2.8u"}, origin, FEEDBACK_Y, 90)
        bar_y = FEEDBACK_Y + 0.5
        outer, inner = at(14.78), at(11.42)
        via(cell, at(STAGE_2), bar_y)
        wire(cell, "Metal1", [(at(STAGE_2), bar_y), (outer, bar_y)], 0.3)
        if s < 0:
            via(cell, inner, bus["n1n"], "Metal1", "Metal3", 2, 2)
            taps["n1n"].append(inner)
        else:
            via(cell, inner, bar_y, "Metal1", "Metal4", 2, 2)
            p = STAGE_1["p"]
            wire(cell, "Metal4", [(p, STACK_Y), (p, CROSS_Y), (inner, CROSS_Y), (inner, bar_y)], 0.3)

        # Tail, four 40 um fingers under the capacitor, drains combed at the
        # top and risen to the clock line, and its resistor below
        frame = facing(s, pya.DCplxTrans(1, 180, False, TAIL_X + 2.91, SINK_TOP))
        gate, sources, drains = strapped_sink(cell, frame, 4, 40, -1)
        via(cell, *gate, "Metal2", "Metal3", 2, 2)
        taps["vbf"].append(gate[0])
        riser(ck, *drains[0])
        source_resistor(cell, at(TAIL_X), sources, 8)

        label(cell, "Metal2", "e3t" if s < 0 else "e3h", stack_x, LEVEL_TOP)

    def source_resistor(cell, x, sources, width):
        comb_y = sources[0][1]
        top = comb_y - 1.1
        resistor(cell, x - width / 2, top, width, 1.83)
        xs = [p[0] for p in sources]
        box(cell, "Metal2", min(xs) - 0.25, top - 0.15, max(xs) + 0.25, comb_y + 0.2)
        columns = max(2, int((max(xs) - min(xs)) / 0.41))
        via(cell, x, top, columns=columns, rows=1)

    side(-1)
    side(1)

    # --------------------------------------------------------------------------
    # Steering devices
    # --------------------------------------------------------------------------

    # One row under the buses: XMTM on n1p at the west, its dummy XMD on n1n
    # as its mirror image at the east, gates and sources at their inner ends,
    # and XMS1 between them with its gate at the east end. The XMTM and XMD
    # drains rise on Metal2 into the stage 2 base vias, so the n1p and n1n
    # lines grow no longer, and XMS1's drain continues a stage 1 emitter
    # wire straight down.
    base_x = STAGE_2 + 0.55
    frame = pya.DCplxTrans(1, 0, False, STEER_IN, STEER_Y)
    gate_d, source_d, drain_d = steering_device(cell, frame, 0.5, base_x - STEER_IN)
    gate_tm, source_tm, drain_tm = steering_device(cell, MIRROR * frame, 0.5, base_x - STEER_IN)
    half = STEER_FINGER / 2
    e1_x = STAGE_1["n2"] + 0.45
    frame = pya.DCplxTrans(1, 180, True, half, STEER_Y)
    gate_s, source_s, drain_s = steering_device(cell, frame, STEER_FINGER - 0.5, half - e1_x)

    wire(cell, "Metal2", [drain_tm, (drain_tm[0], bus["n1p"])], 0.4)
    wire(cell, "Metal2", [drain_d, (drain_d[0], bus["n1n_low"])], 0.4)
    wire(cell, "Metal2", [drain_s, (drain_s[0], bus["e1"])], 0.4)
    tap("tmi", *gate_tm, "Metal2")

    # XMS1's gate joins vsteer at the reference sink's riser, because a via
    # of its own would leave a Metal3 notch beside the riser's pad
    riser_x = REF_X - STRIP_X - STRIP_PITCH
    gx, gy = gate_s
    wire(cell, "Metal2", [(gx, gy), (gx, bus["vsteer"]), (riser_x, bus["vsteer"])], 0.4)
    via(cell, riser_x, bus["vsteer"], "Metal2", "Metal3", 2, 2)

    # t1, the sources of XMTM and XMS1, down to the stage 1 tail
    t1_y = source_s[1]
    wire(cell, "Metal2", [source_tm, source_s], 0.3)

    # XMD's gate and sources to vss
    gx, gy = gate_d
    sx = source_d[0]
    box(cell, "Metal2", gx - 0.1, STEER_Y + STEER_STRIPS[-1], sx + 0.15, gy)
    wire(cell, "Metal2", [source_d, (VSS_TRUNK, t1_y)], 0.3)

    # --------------------------------------------------------------------------
    # Stage 1 and stage 2 tails, steering reference
    # --------------------------------------------------------------------------

    frame = pya.DCplxTrans(1, 180, False, 1.53, SINK_TOP)
    gate, sources, drains = strapped_sink(cell, frame, 2, 40, -1)
    via(cell, *gate, "Metal2", "Metal3", 2, 2)
    taps["vbf"].append(gate[0])
    via(cell, *drains[0], "Metal2", "Metal4", 2, 2)
    tap("e2", *drains[0], "Metal4")
    source_resistor(cell, 0.0, sources, 4)

    frame = pya.DCplxTrans(1, 180, False, -6.0 + 1.53, SINK_TOP)
    gate, sources, drains = strapped_sink(cell, frame, 2, 40, 1)
    via(cell, *gate, "Metal2", "Metal3", 2, 2)
    taps["vbf"].append(gate[0])
    t1_x = drains[0][0]
    via(cell, t1_x, drains[0][1], "Metal2", "Metal4", 2, 2)
    via(cell, t1_x, t1_y, "Metal2", "Metal4", 2, 2)
    wire(cell, "Metal4", [(t1_x, drains[0][1]), (t1_x, t1_y)], 0.4)
    source_resistor(cell, -6.0, sources, 4)

    # Steering reference sink, an eighth of a unit, its resistor beside it
    # down to the vss trunk
    frame = pya.DCplxTrans(1, 180, False, REF_X, REF_TOP)
    gate, sources, drains = strapped_sink(cell, frame, 1, 5, 1)
    riser("vsteer", *drains[0])
    source_x, source_y = sources[0]
    ref_top = source_y - 1.0
    ref_bottom = resistor(cell, VSS_TRUNK - 0.5, ref_top, 1, EIGHTH_L)
    wire(cell, "Metal2", [(source_x, source_y), (VSS_TRUNK, source_y), (VSS_TRUNK, ref_top)], 0.4)
    via(cell, VSS_TRUNK, ref_top)
    via(cell, VSS_TRUNK, ref_bottom, "Metal1", "Metal4", 2, 2)

    # Its gate drops to the vbf line, and the bias capacitor's top plate
    # joins on the way
    gx, gy = gate
    wire(cell, "Metal2", [(gx, gy), (gx, bus["vbf"])], 0.4)
    via(cell, gx, bus["vbf"], "Metal2", "Metal3", 2, 2)
    taps["vbf"].append(gx)

    cap(cell, -10.0, CAP_TOP - 20, 20)
    plate_y = CAP_TOP - 20 - 2.5
    via(cell, gx, plate_y, "Metal2", "TopMetal1", 2, 2)
    box(cell, "TopMetal1", gx - 0.82, plate_y - 0.82, gx + 0.82, CAP_TOP - 19.0)
    box(cell, "Metal5", VSS_TRUNK - 0.7, CAP_TOP - 20.5, VSS_TRUNK + 0.7, CAP_TOP - 22.3)
    via(cell, VSS_TRUNK, CAP_TOP - 21.8, "Metal4", "Metal5", 2, 2)

    # A substrate tie beside the reference sink, which is too far from the
    # rail's ties for latch-up rule LU.b
    place(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, VSS_TRUNK - 0.39, REF_TOP - 3.39)
    via(cell, VSS_TRUNK, REF_TOP - 3.0, "Metal1", "Metal4", 2, 2)

    # Substrate tie strips the length of the 40 um tails, so that no part of
    # their diffusion lies more than 20 um from a tie (latch-up rule LU.b):
    # one between the two stage 1 tails, and one inside each stage 2 tail.
    # Each strip's Metal1 runs on down to the vss rail, past its tail's
    # source resistor.
    for x in (-3.0, -TIE_X, TIE_X):
        substrate_strip(cell, x, SINK_TOP, SINK_TOP - 40)

    # vss trunk from the rail up to XMD
    via(cell, VSS_TRUNK, t1_y, "Metal2", "Metal4", 2, 2)
    via(cell, VSS_TRUNK, VSS_Y, "Metal1", "Metal4", 2, 2)
    wire(cell, "Metal4", [(VSS_TRUNK, VSS_Y), (VSS_TRUNK, t1_y)], 0.6)

    # --------------------------------------------------------------------------
    # Bias filter and steering reference resistors
    # --------------------------------------------------------------------------

    # 62 um along the bottom edge, vbn at the west end, vbf at the east end
    # under the hold tail's gate
    filter_y = VSS_Y - RAIL / 2 - 2.0
    east_bar = TAIL_X + 2.91 + 1.05
    place(cell, "rppd", {"w": "1u", "l": "62u"}, east_bar - BAR, filter_y, 90)
    west_bar = east_bar - 62.0 - 2 * BAR
    via(cell, east_bar, filter_y + 0.5, columns=1, rows=2)
    tap("vbf", east_bar, filter_y + 0.5, "Metal2")
    via(cell, west_bar, filter_y + 0.5, "Metal1", "Metal3", 2, 2)
    wire(cell, "Metal3", [(west_bar, filter_y + 0.5), (WEST + 0.25, filter_y + 0.5)], 0.5)
    label(cell, "Metal3", "vbn", WEST + 0.5, filter_y + 0.5)

    # 67.6 um along the top edge, from vcc at the west end to vsteer, which
    # runs down the east side on Metal2
    reference_y = VCC_Y + RAIL / 2 + 1.0
    vsteer_x = 33.8 + BAR
    place(cell, "rppd", {"w": "1u", "l": "67.6u"}, vsteer_x - BAR, reference_y, 90)
    vcc_x = vsteer_x - 67.6 - 2 * BAR
    box(cell, "Metal1", vcc_x - 0.15, VCC_Y, vcc_x + 0.15, reference_y + 0.5)
    via(cell, vsteer_x, reference_y + 0.5, columns=1, rows=2)
    tap("vsteer", vsteer_x, reference_y + 0.5, "Metal2")

    # Steering reference capacitor, 0.34 pF from vcc to vsteer, east of the
    # row. Its bottom plate reaches down to the vsteer wire, its top plate
    # over to the vcc rail.
    cap(cell, 29.5, -1.0, 15)
    box(cell, "Metal5", vsteer_x - 0.7, -2.9, vsteer_x + 0.7, -1.0)
    via(cell, vsteer_x, -2.4, "Metal2", "Metal5", 2, 2)
    via(cell, 27.8, VCC_Y, "Metal1", "TopMetal1", 2, 2)
    box(cell, "TopMetal1", 26.98, 12.2, 31.0, VCC_Y + 0.82)

    # --------------------------------------------------------------------------
    # Test-mode input
    # --------------------------------------------------------------------------

    # Two inverters, PMOS turned over above the NMOS so that their gate pads
    # face each other, the first at the west
    vcc_line, vss_line = -12.6, -21.0
    p_top = -13.5
    first, second = 31.0, 35.0
    n1 = small_mos(cell, "nmosHV", 1, 1, first, -19.5)
    p1 = small_mos(cell, "pmosHV", 1, 1, first, p_top - 1, flipped=True)
    n2 = small_mos(cell, "nmosHV", 2, 0.5, second, -20.5)
    p2 = small_mos(cell, "pmosHV", 2, 0.5, second, p_top - 2, flipped=True)
    for n, p in ((n1, p1), (n2, p2)):
        box(cell, "Metal1", n[2][0] - 0.25, n[2][1], p[2][0] + 0.25, p[2][1])

    # Drains on the right strips joined on Metal2, sources to the supply lines
    for n, p, low, high in ((n1, p1, -19.0, p_top - 0.5), (n2, p2, -19.5, p_top - 1.0)):
        via(cell, n[1], low, columns=1, rows=2)
        via(cell, p[1], high, columns=1, rows=2)
        wire(cell, "Metal2", [(n[1], low), (p[1], high)], 0.2)
    box(cell, "Metal1", n1[0] - 0.08, vss_line, n1[0] + 0.08, -19.5)
    box(cell, "Metal1", n2[0] - 0.08, vss_line, n2[0] + 0.08, -20.5)
    box(cell, "Metal1", p1[0] - 0.08, p_top, p1[0] + 0.08, vcc_line)
    box(cell, "Metal1", p2[0] - 0.08, p_top, p2[0] + 0.08, vcc_line)
    box(cell, "Metal1", 30.5, vcc_line - 0.15, 45.3, vcc_line + 0.15)
    box(cell, "Metal1", 30.5, vss_line - 0.15, EAST - 0.4, vss_line + 0.15)

    # Well and its tie
    place(cell, "ntap1", {"w": "1u", "l": "1u"}, 38.0, p_top - 1.0)
    box(cell, "Metal1", 38.2, p_top - 0.5, 38.8, vcc_line)
    cell.shapes(NWELL).insert(pya.DBox(30.2, -16.3, 39.4, -12.7))

    # tmb from the first inverter's drains to the second's gates
    mid_y = -17.3
    wire(cell, "Metal2", [(n1[1], mid_y), (n2[2][0] - 0.1, mid_y)], 0.3)
    via(cell, n2[2][0], mid_y, columns=1, rows=2)

    # tmi from the second inverter's drains up to its line
    wire(cell, "Metal2", [(p2[1], p_top - 1.0), (p2[1], bus["tmi"])], 0.3)
    via(cell, p2[1], bus["tmi"], "Metal2", "Metal3", 2, 2)
    taps["tmi"].append(p2[1])

    # Pull-down along the east edge, and the tm line to the edge
    pull_x = 44.0
    pull_top = vss_line - 0.9
    place(cell, "rhigh", {"w": "0.5u", "l": "31u"}, pull_x - 0.25, pull_top - BAR - 31.0)
    pull_bottom = pull_top - 31.0 - 2 * BAR
    via(cell, pull_x, pull_top)
    wire(cell, "Metal2", [(pull_x, pull_top), (pull_x, TM_Y)], 0.3)
    via(cell, pull_x, TM_Y, "Metal2", "Metal3", 2, 2)
    via(cell, n1[2][0], TM_Y, "Metal1", "Metal3", 1, 3)
    wire(cell, "Metal3", [(n1[2][0], TM_Y), (EAST - 0.25, TM_Y)], 0.5)
    label(cell, "Metal3", "tm", EAST - 0.5, TM_Y)
    box(cell, "Metal1", pull_x - 0.2, pull_bottom - 0.15, EAST - 0.4, pull_bottom + 0.15)

    # Supplies of the test-mode block: vcc down the east edge from its rail,
    # vss up from its rail
    box(cell, "Metal1", EAST - 1.0, VSS_Y, EAST - 0.4, vss_line + 0.15)
    via(cell, 45.0, VCC_Y, columns=1, rows=2)
    via(cell, 45.0, vcc_line, columns=1, rows=2)
    wire(cell, "Metal2", [(45.0, VCC_Y), (45.0, vcc_line)], 0.4)

    # --------------------------------------------------------------------------
    # Rails, substrate ties and ports
    # --------------------------------------------------------------------------

    box(cell, "Metal1", WEST, VCC_Y - RAIL / 2, EAST, VCC_Y + RAIL / 2)
    box(cell, "Metal1", WEST, VSS_Y - RAIL / 2, EAST, VSS_Y + RAIL / 2)
    for x in (-35.0, -15.0, 5.0, 15.0, 35.0, 42.0):
        place(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, x - 0.39, VSS_Y - 0.39)
    place(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, 41.6, vss_line - 0.39)

    for net in ("ck_track", "ck_hold"):
        taps[net].append(WEST + 0.65)
    for net in ("clkp", "clkn"):
        taps[net].append(EAST - 0.65)
    buses.draw()
    for net in ("ck_track", "ck_hold"):
        label(cell, "Metal3", net, WEST + 0.5, bus[net])
    for net in ("clkp", "clkn"):
        label(cell, "Metal3", net, EAST - 0.5, bus[net])
    label(cell, "Metal1", "vcc", 0, VCC_Y)
    label(cell, "Metal1", "vss", 0, VSS_Y)
    return cell


if __name__ == "__main__":
    write(draw())
