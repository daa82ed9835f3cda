# ==============================================================================
# sample_switch.py    Drawn sample switch
# ==============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import *  # noqa: E402,F401,F403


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


def draw():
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
    buses = Buses(cell, bus)
    taps, tap = buses.taps, buses.tap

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
        vss_bar = turned_resistor(cell, at, s, tail_out, 18, resistor_bottom, sources)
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
        (8.0,   1, 21.0, "vcc", "vstop_low"),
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

    # Stop sinks, one PTAT eighth and two constant eighths
    for k, (x, gate_net) in enumerate(((28.0, "vbn_ptat"), (32.0, "vbn"), (36.0, "vbn")), start=1):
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

    buses.draw()
    for net in ("c", "inp", "inn", "vclamp", "vcasc_hold", "vstop", "ck_hold", "ck_track", "vbn", "vcc"):
        label(cell, "Metal3", net, 0, bus[net])
    for net in ("vbn_ptat", "bcl", "zcl", "ycl", "scz", "sst1", "sst2", "sst3"):
        label(cell, "Metal3", net, (min(taps[net]) + max(taps[net])) / 2, bus[net])
    label(cell, "Metal1", "vss", 0, VSS_Y)
    return cell



if __name__ == "__main__":
    write(draw())
