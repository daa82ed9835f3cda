# ==============================================================================
# core.py    Drawn core of the track-and-hold
# ==============================================================================

import math
import os

import pya

OUTPUT = "build/layout"

LAYERS = {
    "GatPoly":     (5,  0),
    "Cont":        (6,  0),
    "Metal1":      (8,  0),
    "Metal1.text": (8,  25),
    "Metal2":      (10, 0),
    "Metal2.text": (10, 25),
    "Metal3":      (30, 0),
    "Metal3.text": (30, 25),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal1":   (126, 0),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


# ==============================================================================
# Helpers
# ==============================================================================

def place(cell, pcell, params, x, y, angle=0, mirror=False):
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise RuntimeError(f"no PCell {pcell}: is KLAYOUT_PATH set to the kit's klayout folder?")
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DCplxTrans(1, angle, mirror, x, y)))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, layer, points, width):
    half = width / 2
    path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, half, half)
    cell.shapes(index[layer]).insert(path)


def via(cell, x, y, bottom="Metal1", top="Metal2", columns=2, rows=1):
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
    place(cell, "via_stack", params, x, y)


def label(cell, layer, text, x, y):
    cell.shapes(index[layer + ".text"]).insert(pya.DText(text, x, y))


# ==============================================================================
# PCell geometry
# ==============================================================================

# npn13G2, relative to the middle of its emitter strap
EMITTER_PITCH = 1.85
COLLECTOR_Y   = 1.24      # Metal1 bar above the emitters
BASE_Y        = -1.14     # Metal1 bar below the emitters
BASE_TAP_X    = -1.525    # base bar's left part, clear of the emitter strap
HBT_RING      = 8.15      # ring width at Nx 2, so rings abut at this pitch

# rppd, relative to its origin: bars centred 0.28 um outside the body
BAR           = 0.28

# Source resistor lengths: a unit (w=2u, 272 ohm) and an eighth of a unit
# (w=1u, 2.18 kohm); k units are one resistor k times as wide
UNIT_L        = 1.83
EIGHTH_L      = 8.16

# nmosHV, relative to the lower left of its diffusion. DRAIN_Y and GATE_BAR_Y
# are for 2 um fingers; drain_height() and gate_bar_height() give them for any.
STRIP_PITCH   = 1.38
STRIP_X       = 0.15
GATE_X        = 0.84
SOURCE_Y      = 0.5
DRAIN_Y       = 1.5
GATE_BAR_Y    = 2.34
SOURCE_PITCH  = 4.0       # most between the cuts along a long source strip


def drain_height(finger=2):
    """Height of the drain strap above the diffusion's lower edge."""
    return finger - 0.5


def gate_bar_height(finger=2):
    """Height of the contacted gate bar above the diffusion's lower edge."""
    return finger + 0.34


def hbt(cell, nx, cx, cy, mirror=False):
    offset = (nx - 1) * EMITTER_PITCH / 2
    params = {"Nx": nx, "le": "0.9u", "we": "0.07u"}
    if mirror:
        place(cell, "npn13G2", params, cx + offset, cy, 180, True)
    else:
        place(cell, "npn13G2", params, cx - offset, cy)


def sink(cell, x, y, fingers, finger=2):
    """nmosHV of `fingers` fingers, each `finger` um wide, with its gates joined
    by a contacted poly bar above the diffusion; gives the strips' x.

    The PCell leaves each gate of a multi-finger device apart and uncontacted,
    so LVS would see fingers with floating gates. The even strips are joined
    in Metal2 at y + SOURCE_Y, the odd ones at y + drain_height(finger), and
    the gate bar lies at y + gate_bar_height(finger). A finger longer than
    2 um gets a Metal2 line along each even strip, cut down to it every 4 um
    or less, so that the source current does not run the length of a 0.16 um
    Metal1 strip.
    """
    params = {"w": f"{finger * fingers:g}u", "l": "1u", "ng": str(fingers)}
    place(cell, "nmosHV", params, x, y)
    gates = [x + GATE_X + STRIP_PITCH * k for k in range(fingers)]
    strips = [x + STRIP_X + STRIP_PITCH * k for k in range(fingers + 1)]
    sources, drains = strips[0::2], strips[1::2]
    gate_y = y + gate_bar_height(finger)
    drain_y = y + drain_height(finger)

    box(cell, "GatPoly", gates[0] - 0.5, gate_y - 0.16, gates[-1] + 0.5, gate_y + 0.16)
    for gx in gates:
        box(cell, "Cont", gx - 0.08, gate_y - 0.08, gx + 0.08, gate_y + 0.08)
    box(cell, "Metal1", gates[0] - 0.13, gate_y - 0.13, gates[-1] + 0.13, gate_y + 0.13)

    # A Via1 straight on a 0.16 um strip breaks V1.c1, so each strip gets a
    # two-cut stack with its own pad. The highest cut on a source strip stays
    # clear of the drain strap.
    top = finger - 1.5
    spans = math.ceil((top - SOURCE_Y) / SOURCE_PITCH) if top - SOURCE_Y >= 1.0 else 0
    heights = [SOURCE_Y + (top - SOURCE_Y) * k / spans for k in range(spans + 1)] if spans else [SOURCE_Y]
    for strip in sources:
        for h in heights:
            via(cell, strip, y + h, columns=1, rows=2)
        if spans:
            box(cell, "Metal2", strip - 0.15, y + SOURCE_Y - 0.35, strip + 0.15, y + top + 0.35)
    for strip in drains:
        via(cell, strip, drain_y, columns=1, rows=2)
    if len(sources) > 1:
        wire(cell, "Metal2", [(sources[0], y + SOURCE_Y), (sources[-1], y + SOURCE_Y)], 0.3)
    if len(drains) > 1:
        wire(cell, "Metal2", [(drains[0], drain_y), (drains[-1], drain_y)], 0.3)
    return strips


# ==============================================================================
# input_buffer
# ==============================================================================

def input_buffer():
    cell = layout.create_cell("input_buffer")
    left, right = -37.5, 37.5

    # Bus heights (Metal3, horizontal)
    bus = {
        "vcasc": 6.4, "xp": 5.5, "xn": 4.6,
        "vss": -4.3, "inp": -5.2, "inn": -6.1,
        "sa1": -10.0, "sa2": -10.9, "sb1": -11.8, "sb2": -12.7,
        "vbn": -17.4,
    }
    taps = {net: [] for net in bus}

    def tap(net, x, y, layer, width, bottom, top, columns=2, rows=2):
        wire(cell, layer, [(x, y), (x, bus[net])], width)
        via(cell, x, bus[net], bottom, top, columns, rows)
        taps[net].append(x)

    # --------------------------------------------------------------------------
    # Doublet row
    # --------------------------------------------------------------------------

    # Units interleaved so that pair A and pair B share the row's centre,
    # with dummies at both ends and in the middle. With three units a pair
    # the inp and inn sides cannot share that centroid too, and sit 2/3 of a
    # pitch either side of it. Each entry gives the collector, base, emitter
    # and tail of a unit.
    row = [
        None,
        ("xn", "inp", "ea1", "sa1"),
        ("xp", "inn", "eb2", "sb2"),
        ("xn", "inp", "eb1", "sb1"),
        None,
        ("xp", "inn", "ea3", "sa2"),
        ("xn", "inp", "ea2", "sa1"),
        ("xp", "inn", "eb3", "sb2"),
        None,
    ]
    ballast_y = -8.6
    for slot, unit in enumerate(row):
        cx = (slot - 4) * HBT_RING
        hbt(cell, 2, cx, 0)
        base_x = cx + BASE_TAP_X

        # Dummy: collector, base and emitter to vss
        if unit is None:
            box(cell, "Metal1", cx + 1.505, BASE_Y - 0.12, cx + 1.85, COLLECTOR_Y + 0.22)
            via(cell, cx + 1.675, 0, columns=1)
            tap("vss", base_x, BASE_Y, "Metal1", 0.3, "Metal1", "Metal3")
            continue

        collector, base, emitter, tail = unit
        via(cell, cx, COLLECTOR_Y)
        tap(collector, cx, COLLECTOR_Y, "Metal2", 0.4, "Metal2", "Metal3")
        tap(base, base_x, BASE_Y, "Metal1", 0.3, "Metal1", "Metal3")

        # Unit ballast under its own unit
        place(cell, "rppd", {"w": "4u", "l": "1.27u"}, cx - 2, ballast_y)
        emitter_y = ballast_y + 1.27 + BAR
        wire(cell, "Metal2", [(cx, -0.5), (cx, emitter_y)], 0.6)
        via(cell, cx, emitter_y)
        label(cell, "Metal2", emitter, cx, -3.0)
        tail_x, tail_y = cx - 1.2, ballast_y - BAR
        via(cell, tail_x, tail_y)
        tap(tail, tail_x, tail_y, "Metal2", 0.4, "Metal2", "Metal3")

    # --------------------------------------------------------------------------
    # Degeneration resistors
    # --------------------------------------------------------------------------

    degeneration_y = -15.6
    for origin, (near, far) in ((-2.0, ("sa1", "sa2")), (13.7, ("sb1", "sb2"))):
        place(cell, "rppd", {"w": "2u", "l": "11.7u"}, origin, degeneration_y, 90)
        ends = (origin + BAR, origin - 11.7 - BAR)
        if origin > 0:
            ends = ends[::-1]
        bar_y = degeneration_y + 1.0
        for x, net in zip(ends, (near, far)):
            via(cell, x, bar_y, columns=1, rows=2)
            tap(net, x, bar_y, "Metal2", 0.3, "Metal2", "Metal3")

    # --------------------------------------------------------------------------
    # Half-tail sinks
    # --------------------------------------------------------------------------

    # One row of four, three 40 um fingers each, in the order sa2 sb1 sb2 sa1:
    # both pairs are centred on the centre line and every sink is drawn the
    # same way round. Each drain rises from the top of its sink to its bus,
    # each source resistor hangs below its own sink from the source strips,
    # and a vbn gate line runs over each half. The vss spine runs up the
    # centre line between the halves.
    finger, fingers, length = 40.0, 3, UNIT_L
    width = STRIP_PITCH * fingers + 0.3
    sink_top = -18.6
    sink_y = sink_top - finger
    gate_y = sink_y + gate_bar_height(finger)
    drain_y = sink_y + drain_height(finger)
    resistor_y = sink_y - 1.4 - BAR - length    # origin of the source resistors
    vss_y = resistor_y - 1.8
    centres = {"sa2": -10.7, "sb1": -3.7, "sb2": 3.7, "sa1": 10.7}
    for net, centre in centres.items():
        x = centre - width / 2
        strips = sink(cell, x, sink_y, fingers, finger)

        # Drain riser to its bus
        via(cell, strips[1], drain_y, "Metal2", "Metal4", 2, 2)
        tap(net, strips[1], drain_y, "Metal4", 0.4, "Metal3", "Metal4", 1, 1)

        # Source resistor, three units side by side, 91 ohm: its top bar
        # takes the source strips straight down, its bottom bar meets the rail.
        place(cell, "rppd", {"w": "6u", "l": f"{length}u"}, centre - 3.0, resistor_y)
        for strip in strips[0::2]:
            box(cell, "Metal1", strip - 0.08, resistor_y + length + BAR, strip + 0.08, sink_y + 0.1)
        box(cell, "Metal1", centre - 2.98, vss_y, centre + 2.98, resistor_y - 0.13)

    # Gate lines over each half, each tapped to the vbn bus
    for half in (("sa2", "sb1"), ("sb2", "sa1")):
        first = min(centres[net] for net in half) - width / 2 + GATE_X
        last = max(centres[net] for net in half) - width / 2 + GATE_X + (fingers - 1) * STRIP_PITCH
        box(cell, "Metal1", first - 0.13, gate_y - 0.13, last + 0.13, gate_y + 0.13)
        tap("vbn", sum(centres[net] for net in half) / 2, gate_y, "Metal1", 0.3, "Metal1", "Metal3")

    # vss rail, substrate ties and the spine up to the riser to the dummies' bus
    spine_top = -16.4
    box(cell, "Metal1", left + 0.5, vss_y - 0.4, right - 0.5, vss_y + 0.4)
    for x in (-30.0, -10.0, 10.0, 30.0):
        place(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, x - 0.39, vss_y - 0.39)
    box(cell, "Metal1", -0.3, vss_y, 0.3, spine_top + 0.3)
    for y in (sink_y + 1.6, sink_y + finger / 2, sink_top - 1.6):
        place(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, -0.39, y - 0.39)
    via(cell, 0, spine_top, "Metal1", "Metal4", 2, 2)
    tap("vss", 0, spine_top, "Metal4", 0.4, "Metal3", "Metal4", 1, 1)

    # --------------------------------------------------------------------------
    # Cascodes, loads and bleeds
    # --------------------------------------------------------------------------

    cascode_y = 10.3
    resistor_y = 15.2
    vcc_y = 25.6
    load_w, load_l = 8.0, 8.02        # 270 ohm; 64 um2 for 0.19 % of match
    bleed_w, bleed_l = 2.0, 9.62      # 1.3 kohm; 19 um2 for 0.35 % of match
    for side, emitter, collector in ((-1, "xn", "outn"), (1, "xp", "outp")):
        cx = 9.0 * side
        hbt(cell, 4, cx, cascode_y, mirror=side > 0)

        base_x = cx + 3.375 * side
        tap("vcasc", base_x, cascode_y + BASE_Y, "Metal1", 0.3, "Metal1", "Metal3")

        via(cell, cx, cascode_y, "Metal2", "Metal4", 2, 2)
        tap(emitter, cx, cascode_y, "Metal4", 0.4, "Metal3", "Metal4", 1, 1)

        # Load, 270 ohm
        place(cell, "rppd", {"w": f"{load_w}u", "l": f"{load_l}u"}, cx - load_w / 2, resistor_y)
        via(cell, cx, cascode_y + COLLECTOR_Y)
        wire(cell, "Metal2", [(cx, cascode_y + COLLECTOR_Y), (cx, resistor_y - BAR)], 0.4)
        via(cell, cx, resistor_y - BAR)
        box(cell, "Metal1", cx - 2.0, resistor_y + load_l + 0.1, cx + 2.0, vcc_y)
        label(cell, "Metal2", collector, cx, cascode_y + 3.0)

        # Bleed, 1.3 kohm
        bleed_x = 16.0 * side
        place(cell, "rppd", {"w": f"{bleed_w}u", "l": f"{bleed_l}u"}, bleed_x - bleed_w / 2, resistor_y)
        via(cell, bleed_x, resistor_y - BAR, "Metal1", "Metal4", 2, 2)
        tap(emitter, bleed_x, resistor_y - BAR, "Metal4", 0.4, "Metal3", "Metal4", 1, 1)
        box(cell, "Metal1", bleed_x - 0.6, resistor_y + bleed_l + 0.1, bleed_x + 0.6, vcc_y)

    box(cell, "Metal1", left + 0.5, vcc_y - 0.4, right - 0.5, vcc_y + 0.4)

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------

    # Each bus runs only between its own taps, to keep the coupling between
    # the degeneration nodes low.
    for net, y in bus.items():
        wire(cell, "Metal3", [(min(taps[net]) - 0.4, y), (max(taps[net]) + 0.4, y)], 0.5)
    for net in ("inp", "inn", "vcasc", "vbn"):
        label(cell, "Metal3", net, min(taps[net]), bus[net])

    # vbn_ptat reaches the block for a later PTAT tail and has no device yet.
    stub_y = bus["vbn"] - 1.0
    wire(cell, "Metal3", [(right - 3.5, stub_y), (right - 0.5, stub_y)], 0.5)
    label(cell, "Metal3", "vbn_ptat", right - 1.0, stub_y)
    label(cell, "Metal1", "vcc", 0, vcc_y)
    label(cell, "Metal1", "vss", 0, vss_y)
    return cell


# ==============================================================================
# sample_switch
# ==============================================================================

# Distances from the centre line. The P half lies left of it, and the N half
# is its mirror image.
INNER      = 12.0       # inner edge of rows 1 and 2
ROW_2      = -13.0
SINK_TOP   = -25.0      # upper edge of the tail and keep-alive diffusions
TAIL_IN    = 17.0       # inner end of the tail fingers
KEEP_IN    = 65.0       # inner end of the keep-alive finger
VSS_Y      = -47.0
CAP_Y      = 14.0
RES_TOP    = -52.0      # top bars of the level resistors
LEVEL_TOP  = -55.0      # upper edge of the level sinks' diffusions
STACK_Y    = 1.45       # Metal1-Metal4 stack on a collector bar, clear of the emitter pads

# Strapped sinks, relative to the lower left of the diffusion
CUT_PITCH  = 0.41       # Via1 along a strap
GATE_EXIT  = 1.2        # gate via beyond the outer strip
DRAIN_COMB = -0.8       # below the diffusion
SOURCE_GAP = 1.0        # source comb above the diffusion
MIRROR     = pya.DCplxTrans(1, 180, True, 0, 0)


def cap(cell, x, y, size):
    place(cell, "cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)


def resistor(cell, x, top, width, length):
    """Vertical rppd hanging from its top bar; gives the bottom bar's height."""
    place(cell, "rppd", {"w": f"{width}u", "l": f"{length}u"}, x, top - BAR - length)
    return top - length - 2 * BAR


def facing(s, frame):
    """The frame as drawn on the N half, or its mirror image on the P half."""
    return frame if s > 0 else MIRROR * frame


def place_framed(cell, pcell, params, frame):
    device = layout.create_cell(pcell, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(device.cell_index(), frame))


def strapped_sink(cell, frame, fingers, width, gate_side, source_comb=None):
    """nmosHV of wide fingers, every strip strapped on Metal2 along its length.

    Drawn upright in the frame: gate bar and source comb above the diffusion,
    drain comb below it. The gate bar runs out past the first strip
    (gate_side -1) or the last (gate_side 1) to a Metal1-Metal2 via. Gives
    the gate via and the comb ends of the sources and drains, in the cell.
    """
    params = {"w": f"{fingers * width}u", "l": "1u", "ng": str(fingers)}
    place_framed(cell, "nmosHV", params, frame)
    gates = [GATE_X + STRIP_PITCH * k for k in range(fingers)]
    strips = [STRIP_X + STRIP_PITCH * k for k in range(fingers + 1)]
    source_comb = width + SOURCE_GAP if source_comb is None else source_comb

    def local_box(layer, x1, y1, x2, y2):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        cell.shapes(index[layer]).insert(shape.transformed(frame))

    def local_via(x, y, columns, rows):
        params = {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": columns, "vn_rows": rows}
        place_framed(cell, "via_stack", params, frame * pya.DCplxTrans(1, 0, False, x, y))

    def point(x, y):
        p = frame * pya.DPoint(x, y)
        return p.x, p.y

    # Gate bar
    exit_x = strips[0] - GATE_EXIT if gate_side < 0 else strips[-1] + GATE_EXIT
    local_box("GatPoly", gates[0] - 0.5, width + 0.18, gates[-1] + 0.5, width + 0.50)
    for gx in gates:
        local_box("Cont", gx - 0.08, width + 0.26, gx + 0.08, width + 0.42)
    local_box("Metal1", min(gates[0] - 0.13, exit_x), width + 0.21,
              max(gates[-1] + 0.13, exit_x), width + 0.47)
    local_via(exit_x, width + 0.34, 2, 1)

    # Straps, each on a column of cuts that stops short of the strip's ends
    cuts = int((width - 0.08) / CUT_PITCH + 1e-6)
    pad = CUT_PITCH * cuts - 0.12
    low, high = (width - pad) / 2, (width + pad) / 2
    for k, x in enumerate(strips):
        local_via(x, width / 2, 1, cuts)
        if k % 2 == 0:
            local_box("Metal2", x - 0.25, low - 0.25, x + 0.25, source_comb + 0.2)
        else:
            local_box("Metal2", x - 0.25, DRAIN_COMB - 0.2, x + 0.25, high + 0.25)

    # Combs
    sources, drains = strips[0::2], strips[1::2]
    local_box("Metal2", sources[0] - 0.25, source_comb - 0.2, sources[-1] + 0.25, source_comb + 0.2)
    local_box("Metal2", drains[0] - 0.25, DRAIN_COMB - 0.2, drains[-1] + 0.25, DRAIN_COMB + 0.2)
    return (point(exit_x, width + 0.34),
            [point(x, source_comb) for x in sources],
            [point(x, DRAIN_COMB) for x in drains])


def sample_switch():
    cell = layout.create_cell("sample_switch")

    # Bus heights (Metal3, horizontal). Hold nodes and L above, clocks below
    # row 2, level generators at the bottom.
    bus = {
        "holdp": 10.0, "holdn": 10.0, "ep": 5.9, "en": 5.9, "c": 5.0,
        "inp": -5.0, "inn": -7.6,
        "vclamp": -17.5, "vcasc_hold": -18.4, "vstop": -19.3, "hp": -20.2, "hn": -20.2,
        "ck_hold": -21.6, "ck_track": -22.5, "tp": -23.8, "tn": -23.8,
        "vbn": -48.5, "vbn_ptat": -49.4, "vcc": -50.3,
        "bcl": -92.5, "vclamp_low": -93.4, "zcl": -94.3, "vstop_low": -95.2, "ycl": -96.1,
        "scz": -97.0, "sst1": -97.9, "sst2": -98.8, "sst3": -99.7,
    }
    taps = {net: [] for net in bus}
    via_for = {"Metal1": ("Metal1", "Metal3", 0.3), "Metal2": ("Metal2", "Metal3", 0.4),
               "Metal4": ("Metal3", "Metal4", 0.4)}

    def tap(net, x, y, layer):
        bottom, top, width = via_for[layer]
        wire(cell, layer, [(x, y), (x, bus[net])], width)
        via(cell, x, bus[net], bottom, top, 2, 2)
        taps[net].append(x)

    def emitter(net, x, y, layer="Metal4"):
        if layer == "Metal4":
            via(cell, x, y, "Metal2", "Metal4", 2, 2)
        tap(net, x, y, layer)

    def collector(net, x, y, layer="Metal4"):
        if layer == "Metal4":
            via(cell, x, y + STACK_Y, "Metal1", "Metal4", 2, 2)
            tap(net, x, y + STACK_Y, layer)
        else:
            via(cell, x, y + COLLECTOR_Y)
            tap(net, x, y + COLLECTOR_Y, layer)

    def side(s):
        own, other = ("inp", "inn") if s < 0 else ("inn", "inp")
        e, hold, h, t, st, sk = ("ep", "holdp", "hp", "tp", "stp", "skp") if s < 0 else \
                                ("en", "holdn", "hn", "tn", "stn", "skn")

        def at(d):
            return s * d

        # ----------------------------------------------------------------------
        # Row 1: SEF units, then the C_ff dummies outside them
        # ----------------------------------------------------------------------

        units = [INNER + HBT_RING / 2 + HBT_RING * k for k in range(8)]
        for k, d in enumerate(units):
            hbt(cell, 2, at(d), 0)
            if k < 4:
                collector("c", at(d + 1.0), 0, "Metal2")
                emitter(e, at(d), 0)
                tap(own, at(d + BASE_TAP_X), BASE_Y, "Metal1")
            else:
                box(cell, "Metal1", at(d + 1.505), BASE_Y - 0.12, at(d + 1.85), COLLECTOR_Y + 0.22)
                collector(hold, at(d - 0.8), 0, "Metal2")
                emitter(other, at(d), 0)

        # ----------------------------------------------------------------------
        # Row 2: steering pair, emitter stop, hold-side cascode and clamp
        # ----------------------------------------------------------------------

        # The track device's collector rises into the first SEF's emitter
        # riser, so no ep wire runs beside the L buses.
        d = INNER + 5.925
        hbt(cell, 4, at(d), ROW_2)
        collector(e, at(units[0]), ROW_2)
        emitter(t, at(d), ROW_2)
        tap("ck_track", at(d - 2.0), ROW_2 + BASE_Y, "Metal1")

        d = INNER + 17.775
        hbt(cell, 4, at(d), ROW_2)
        collector(h, at(d + 2.0), ROW_2)
        emitter(t, at(d), ROW_2)
        tap("ck_hold", at(d - 2.0), ROW_2 + BASE_Y, "Metal1")

        # Emitter stop, its collector bar extended to take the stack
        d = INNER + 26.85
        hbt(cell, 1, at(d), ROW_2)
        box(cell, "Metal1", at(d - 0.8), ROW_2 + 1.01, at(d - 2.6), ROW_2 + 1.76)
        collector("c", at(d - 2.2), ROW_2)
        emitter(e, at(d), ROW_2)
        tap("vstop", at(d), ROW_2 + BASE_Y, "Metal1")

        d = INNER + 35.925
        hbt(cell, 4, at(d), ROW_2)
        collector(own, at(d + 2.0), ROW_2, "Metal2")
        emitter(h, at(d), ROW_2)
        tap("vcasc_hold", at(d - 2.0), ROW_2 + BASE_Y, "Metal1")

        d = INNER + 47.775
        hbt(cell, 4, at(d), ROW_2)
        collector("c", at(d + 2.5), ROW_2)
        emitter(own, at(d), ROW_2, "Metal2")
        tap("vclamp", at(d - 2.0), ROW_2 + BASE_Y, "Metal1")

        # ----------------------------------------------------------------------
        # Sinks
        # ----------------------------------------------------------------------

        # Tail of nine 40 um fingers lying along the row. Its drains are
        # combed at the inner end under the steering pair, and its gates and
        # sources at the outer end, where its 9-unit resistor stands turned.
        tail_out = TAIL_IN + 40 + SOURCE_GAP + 0.5
        frame = facing(s, pya.DCplxTrans(1, 270, False, TAIL_IN, SINK_TOP))
        gate, sources, drains = strapped_sink(cell, frame, 9, 40, 1, tail_out - TAIL_IN)
        tap("vbn", *gate, "Metal2")
        via(cell, *drains[0], "Metal2", "Metal4", 2, 2)
        tap(t, *drains[0], "Metal4")

        resistor_bottom = SINK_TOP - 17.5
        vss_bar = tail_out + UNIT_L + 2 * BAR
        origin = at(vss_bar if s > 0 else tail_out) - BAR
        place(cell, "rppd", {"w": "18u", "l": f"{UNIT_L}u"}, origin, resistor_bottom, 90)
        comb_top, comb_bottom = sources[0][1], sources[-1][1]
        rows = int((comb_top - comb_bottom) / CUT_PITCH)
        via(cell, at(tail_out), (comb_top + comb_bottom) / 2, columns=1, rows=rows)
        wire(cell, "Metal1", [(at(vss_bar), resistor_bottom + 0.5), (at(vss_bar), VSS_Y)], 0.3)
        label(cell, "Metal2", st, *sources[0])

        # Keep-alive, one 5 um finger beside the tail, its 8-unit resistor
        # hanging from the source comb to the vss rail
        frame = facing(s, pya.DCplxTrans(1, 270, False, KEEP_IN, SINK_TOP))
        gate, sources, drains = strapped_sink(cell, frame, 1, 5, 1, 5 + SOURCE_GAP + 0.5)
        tap("vbn", *gate, "Metal2")
        via(cell, *drains[0], "Metal2", "Metal4", 2, 2)
        tap(h, *drains[0], "Metal4")
        source_x, source_y = sources[0]
        top = SINK_TOP - 3.0
        bottom = resistor(cell, source_x - 0.5, top, 1, EIGHTH_L)
        wire(cell, "Metal2", [(source_x, source_y), (source_x, top)], 0.3)
        via(cell, source_x, top)
        wire(cell, "Metal1", [(source_x, bottom), (source_x, VSS_Y)], 0.3)
        label(cell, "Metal2", sk, source_x, top + 0.5)

        # ----------------------------------------------------------------------
        # Capacitors and R_d
        # ----------------------------------------------------------------------

        # C_E (vcc to ep) above the SEF units, C_h (holdp to vss) above the
        # dummies. R_d sits between the ep and hold buses.
        cap(cell, 21.0 if s > 0 else -41.0, CAP_Y, 20)
        box(cell, "Metal5", at(27.3), bus[e] - 0.35, at(29.3), CAP_Y)
        via(cell, at(28.3), bus[e], "Metal3", "Metal5", 2, 2)
        taps[e].append(at(28.3))

        cap(cell, 45.0 if s > 0 else -63.3, CAP_Y, 18.3)
        via(cell, at(54.0), bus[hold], "Metal3", "TopMetal1", 2, 2)
        box(cell, "TopMetal1", at(53.18), bus[hold], at(54.82), CAP_Y + 1.0)
        taps[hold].append(at(54.0))

        # C_h's bottom plate reaches the vss rail down the outer edge
        box(cell, "Metal5", at(63.0), CAP_Y + 6.0, at(82.0), CAP_Y + 8.0)
        box(cell, "Metal5", at(80.0), VSS_Y - 0.35, at(82.0), CAP_Y + 8.0)
        via(cell, at(81.0), VSS_Y, "Metal1", "Metal5", 2, 2)

        place(cell, "rppd", {"w": "2u", "l": "0.88u"}, at(44.6) - 1.0, 7.5)
        tap(e, at(44.6), 7.5 - BAR, "Metal1")
        tap(hold, at(44.6), 7.5 + 0.88 + BAR, "Metal1")

        for net, d in ((e, 30.0), (hold, 60.0), (h, 40.0), (t, 25.0)):
            label(cell, "Metal3", net, at(d), bus[net])

    side(-1)
    side(1)

    # --------------------------------------------------------------------------
    # Shared collector: 80 ohm and 2 pF to vcc
    # --------------------------------------------------------------------------

    place(cell, "rppd", {"w": "16u", "l": "4.85u"}, -8.0, 6.7)
    for x in (-4.0, 4.0):
        tap("c", x, 6.7 - BAR, "Metal1")
    vcc_y = 6.7 + 4.85 + BAR
    via(cell, 0, vcc_y, "Metal1", "TopMetal1", 2, 2)
    box(cell, "TopMetal1", -0.82, vcc_y, 0.82, CAP_Y + 1.0)

    cap(cell, -18.0, CAP_Y, 36)
    for x in (-10.0, 10.0):
        box(cell, "Metal5", x - 1.0, bus["c"] - 0.35, x + 1.0, CAP_Y)
        via(cell, x, bus["c"], "Metal3", "Metal5", 2, 2)
        taps["c"].append(x)

    # C_E and C_cc top plates joined on TopMetal1
    box(cell, "TopMetal1", -31.0, CAP_Y + 8.0, 31.0, CAP_Y + 11.0)

    # vcc down the centre line to the level generators
    tap("vcc", 0, vcc_y, "Metal4")

    # --------------------------------------------------------------------------
    # Clamp and stop level generators
    # --------------------------------------------------------------------------

    # Resistors hang from one line. Those to vcc rise to its bus, those to
    # vss to the rail, and each bottom bar drops to its net's bus.
    resistors = [
        (-9.0,  1, 38.0, "vcc", "bcl"),
        (-12.0, 1, 26.0, "vcc", "vclamp_low"),
        (-16.0, 2, 32.6, "vcc", "zcl"),
        (-19.0, 1, 8.0,  "zcl", "ycl"),
        (8.0,   1, 22.1, "vcc", "vstop_low"),
        (11.0,  1, EIGHTH_L, "vss", "sst1"),
        (14.0,  1, EIGHTH_L, "vss", "sst2"),
        (17.0,  1, EIGHTH_L, "vss", "sst3"),
        (20.0,  1, UNIT_L,   "vss", "scz"),
    ]
    for x, width, length, upper, lower in resistors:
        middle = x + width / 2
        bottom = resistor(cell, x, RES_TOP, width, length)
        tap(lower, middle, bottom, "Metal1")
        if upper == "vcc":
            tap("vcc", middle, RES_TOP, "Metal1")
        elif upper == "vss":
            wire(cell, "Metal1", [(middle, RES_TOP), (middle, VSS_Y)], 0.3)
        else:
            via(cell, middle, RES_TOP)
            wire(cell, "Metal2", [(middle, RES_TOP), (middle + 1.2, RES_TOP)], 0.4)
            tap(upper, middle + 1.2, RES_TOP, "Metal2")

    # Clamp follower, collector bar extended to take its stack
    x, y = -25.0, -59.5
    hbt(cell, 1, x, y)
    box(cell, "Metal1", x + 0.8, y + 1.01, x + 2.6, y + 1.76)
    collector("vclamp_low", x + 2.2, y)
    emitter("ycl", x, y)
    tap("bcl", x, y + BASE_Y, "Metal1")

    # Clamp sink, half a unit
    frame = pya.DCplxTrans(1, 0, False, -37.0, LEVEL_TOP - 20)
    gate, sources, drains = strapped_sink(cell, frame, 1, 20, -1)
    tap("vbn", *gate, "Metal2")
    via(cell, *drains[0], "Metal2", "Metal4", 2, 2)
    tap("zcl", *drains[0], "Metal4")
    via(cell, *sources[0], "Metal2", "Metal4", 2, 2)
    tap("scz", *sources[0], "Metal4")

    # Stop sinks, two PTAT eighths and one constant eighth
    for k, (x, gate_net) in enumerate(((28.0, "vbn_ptat"), (32.0, "vbn_ptat"), (36.0, "vbn")), start=1):
        frame = pya.DCplxTrans(1, 0, False, x, LEVEL_TOP - 5)
        gate, sources, drains = strapped_sink(cell, frame, 1, 5, 1)
        tap(gate_net, *gate, "Metal2")
        via(cell, *drains[0], "Metal2", "Metal4", 2, 2)
        tap("vstop_low", *drains[0], "Metal4")
        via(cell, *sources[0], "Metal2", "Metal4", 2, 2)
        tap(f"sst{k}", *sources[0], "Metal4")

    # Level capacitors, 1 pF and 0.5 pF from vcc
    for x, y, size, net in ((-72.0, -90.0, 26, "vclamp_low"), (44.0, -82.0, 18.3, "vstop_low")):
        cap(cell, x, y, size)
        middle = x + size / 2
        box(cell, "Metal5", middle - 1.0, bus[net] - 0.35, middle + 1.0, y)
        via(cell, middle, bus[net], "Metal3", "Metal5", 2, 2)
        taps[net].append(middle)
        via(cell, middle, bus["vcc"], "Metal3", "TopMetal1", 2, 2)
        box(cell, "TopMetal1", middle - 0.82, bus["vcc"], middle + 0.82, y + size - 1.0)
        taps["vcc"].append(middle)

    # Levels up the centre to row 2's buses
    for x, upper, lower in ((-4.0, "vclamp", "vclamp_low"), (4.0, "vstop", "vstop_low")):
        via(cell, x, bus[lower], "Metal3", "Metal4", 2, 2)
        taps[lower].append(x)
        tap(upper, x, bus[lower], "Metal4")

    # --------------------------------------------------------------------------
    # vss rail, substrate ties and ports
    # --------------------------------------------------------------------------

    box(cell, "Metal1", -82.0, VSS_Y - 0.4, 82.0, VSS_Y + 0.4)
    for x in (-72.0, -40.0, -25.0, 25.0, 40.0, 72.0):
        place(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, x - 0.39, VSS_Y - 0.39)

    for net, y in bus.items():
        wire(cell, "Metal3", [(min(taps[net]) - 0.4, y), (max(taps[net]) + 0.4, y)], 0.5)
    for net in ("c", "inp", "inn", "vclamp", "vcasc_hold", "vstop", "ck_hold", "ck_track", "vbn", "vcc"):
        label(cell, "Metal3", net, 0, bus[net])
    for net in ("vbn_ptat", "bcl", "zcl", "ycl", "scz", "sst1", "sst2", "sst3"):
        label(cell, "Metal3", net, (min(taps[net]) + max(taps[net])) / 2, bus[net])
    label(cell, "Metal1", "vss", 0, VSS_Y)
    return cell


# ==============================================================================
# Output
# ==============================================================================

os.makedirs(OUTPUT, exist_ok=True)
for draw in (input_buffer, sample_switch):
    top = draw()
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    path = os.path.join(OUTPUT, top.name + ".gds")
    layout.write(path, options)
    print("wrote", path, top.dbbox())
