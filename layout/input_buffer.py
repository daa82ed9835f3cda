# ==============================================================================
# input_buffer.py    Drawn input buffer
# ==============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import *  # noqa: E402,F401,F403

def draw():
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



if __name__ == "__main__":
    write(draw())
