# ==============================================================================
# core.py    Drawn core of the track-and-hold
# ==============================================================================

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

# nmosHV, relative to the lower left of its diffusion
STRIP_PITCH   = 1.38
STRIP_X       = 0.15
GATE_X        = 0.84
SOURCE_Y      = 0.5
DRAIN_Y       = 1.5
GATE_BAR_Y    = 2.34


def hbt(cell, nx, cx, cy, mirror=False):
    offset = (nx - 1) * EMITTER_PITCH / 2
    params = {"Nx": nx, "le": "0.9u", "we": "0.07u"}
    if mirror:
        place(cell, "npn13G2", params, cx + offset, cy, 180, True)
    else:
        place(cell, "npn13G2", params, cx - offset, cy)


def sink(cell, x, y, fingers):
    """nmosHV with its gates joined by a contacted poly bar above the diffusion.

    The PCell leaves each gate of a multi-finger device apart and uncontacted,
    so LVS would see fingers with floating gates.
    """
    params = {"w": f"{2 * fingers}u", "l": "1u", "ng": str(fingers)}
    place(cell, "nmosHV", params, x, y)
    gates = [x + GATE_X + STRIP_PITCH * k for k in range(fingers)]
    strips = [x + STRIP_X + STRIP_PITCH * k for k in range(fingers + 1)]

    box(cell, "GatPoly", gates[0] - 0.5, y + 2.18, gates[-1] + 0.5, y + 2.50)
    for gx in gates:
        box(cell, "Cont", gx - 0.08, y + 2.26, gx + 0.08, y + 2.42)
    box(cell, "Metal1", gates[0] - 0.13, y + 2.21, gates[-1] + 0.13, y + 2.47)

    # A Via1 straight on a 0.16 um strip breaks V1.c1, so each strip gets a
    # two-cut stack with its own pad.
    for strip in strips[0::2]:
        via(cell, strip, y + SOURCE_Y, columns=1, rows=2)
    for strip in strips[1::2]:
        via(cell, strip, y + DRAIN_Y, columns=1, rows=2)
    wire(cell, "Metal2", [(strips[0], y + SOURCE_Y), (strips[-1], y + SOURCE_Y)], 0.3)
    wire(cell, "Metal2", [(strips[1], y + DRAIN_Y), (strips[-2], y + DRAIN_Y)], 0.3)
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
        "vbn": -29.0,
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

    # Two rows, pair A's sinks on one diagonal and pair B's on the other.
    # The source resistors sit in the middle around a vss spine, and vbn
    # runs down both outer edges.
    fingers = 22
    width = STRIP_PITCH * fingers + 0.3
    inner = 5.27
    sink_rows = (
        (-19.5, ("sa1", "sb2"), 11),
        (-25.0, ("sb1", "sa2"), 9),
    )
    top_y = sink_rows[0][0]
    spine_top = top_y + 3.0
    for sink_y, (left_net, right_net), riser in sink_rows:
        for side, net in ((-1, left_net), (1, right_net)):
            x = -inner - width if side < 0 else inner
            strips = sink(cell, x, sink_y, fingers)

            # Drain riser to its bus
            k = riser if side < 0 else fingers - riser
            drain_x = strips[k]
            via(cell, drain_x, sink_y + DRAIN_Y, "Metal2", "Metal4", 2, 2)
            tap(net, drain_x, sink_y + DRAIN_Y, "Metal4", 0.4, "Metal3", "Metal4", 1, 1)

            # Source resistor, 4k/22 ohm
            resistor_x = -1.23 if side < 0 else 3.76
            place(cell, "rppd", {"w": "4u", "l": "2.53u"}, resistor_x, sink_y - 1.0, 90)
            source_bar = -4.04 if side < 0 else 4.04
            source_end = strips[0] if side < 0 else strips[-1]
            via(cell, source_bar, sink_y + SOURCE_Y, columns=1, rows=2)
            wire(cell, "Metal2", [(source_end, sink_y + SOURCE_Y), (source_bar, sink_y + SOURCE_Y)], 0.3)

            # Gate bar out to the vbn line at the edge
            edge_x = x - 1.0 if side < 0 else x + width + 1.0
            gate_y = sink_y + GATE_BAR_Y
            box(cell, "Metal1", edge_x, gate_y - 0.13, x + width / 2, gate_y + 0.13)
            via(cell, edge_x, gate_y)

    vss_y = -27.5
    box(cell, "Metal1", -1.1, vss_y, 1.1, spine_top)
    for edge_x in (-inner - width - 1.0, inner + width + 1.0):
        tap("vbn", edge_x, top_y + GATE_BAR_Y, "Metal2", 0.3, "Metal2", "Metal3")

    # vss rail, substrate ties and the riser to the dummies' bus
    box(cell, "Metal1", left + 0.5, vss_y - 0.4, right - 0.5, vss_y + 0.4)
    for x in (-30.0, -10.0, 10.0, 30.0):
        place(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, x - 0.39, vss_y - 0.39)
    via(cell, 0, spine_top - 1.0, "Metal1", "Metal4", 2, 2)
    tap("vss", 0, spine_top - 1.0, "Metal4", 0.4, "Metal3", "Metal4", 1, 1)

    # --------------------------------------------------------------------------
    # Cascodes, loads and bleeds
    # --------------------------------------------------------------------------

    cascode_y = 10.3
    resistor_y = 15.2
    vcc_y = 21.4
    for side, emitter, collector in ((-1, "xn", "outn"), (1, "xp", "outp")):
        cx = 9.0 * side
        hbt(cell, 4, cx, cascode_y, mirror=side > 0)

        base_x = cx + 3.375 * side
        tap("vcasc", base_x, cascode_y + BASE_Y, "Metal1", 0.3, "Metal1", "Metal3")

        via(cell, cx, cascode_y, "Metal2", "Metal4", 2, 2)
        tap(emitter, cx, cascode_y, "Metal4", 0.4, "Metal3", "Metal4", 1, 1)

        # Load, 270 ohm
        place(cell, "rppd", {"w": "4u", "l": "3.88u"}, cx - 2, resistor_y)
        via(cell, cx, cascode_y + COLLECTOR_Y)
        wire(cell, "Metal2", [(cx, cascode_y + COLLECTOR_Y), (cx, resistor_y - BAR)], 0.4)
        via(cell, cx, resistor_y - BAR)
        box(cell, "Metal1", cx - 1.0, resistor_y + 3.88 + 0.1, cx + 1.0, vcc_y)
        label(cell, "Metal2", collector, cx, cascode_y + 3.0)

        # Bleed, 1.3 kohm
        bleed_x = 14.5 * side
        place(cell, "rppd", {"w": "1u", "l": "4.7u"}, bleed_x - 0.5, resistor_y)
        via(cell, bleed_x, resistor_y - BAR, "Metal1", "Metal4", 2, 2)
        tap(emitter, bleed_x, resistor_y - BAR, "Metal4", 0.4, "Metal3", "Metal4", 1, 1)
        box(cell, "Metal1", bleed_x - 0.3, resistor_y + 4.7 + 0.1, bleed_x + 0.3, vcc_y)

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
# Output
# ==============================================================================

os.makedirs(OUTPUT, exist_ok=True)
for draw in (input_buffer,):
    top = draw()
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    path = os.path.join(OUTPUT, top.name + ".gds")
    layout.write(path, options)
    print("wrote", path, top.dbbox())
