# ==============================================================================
# output_buffer.py    Drawn output buffer
# ==============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import *  # noqa: E402,F401,F403


# Distances from the centre line. The P half lies left of it, and the N half
# is its mirror image.
UNIT_RING  = 6.3        # Nx 1 ring width, so rings abut at this pitch
ROW_MIDDLE = 53.0       # follower row, as near the hold capacitors as the width allows
CASCODE    = 12.0
SINK_IN    = 30.0       # inner end of the sink fingers
EDGE       = ROW_MIDDLE + 5 * UNIT_RING + 0.2     # outer dummy's implant edge

# Heights
ROW_Y      = 3.4
CASCODE_Y  = 15.6
SINK_TOP   = 20.6       # upper edge of the sink diffusion
VSS_Y      = 24.0
VCC_Y      = 28.0
TOP        = 31.5
RAIL       = 3.0


def draw():
    cell = layout.create_cell("output_buffer")

    # Bus heights and widths (Metal3, horizontal). The inputs run along the
    # south edge, so each is its own port.
    bus = {
        "inp": (0.35, 0.7), "inn": (0.35, 0.7),
        "cp": (7.6, 1.0), "cn": (7.6, 1.0),
        "outp": (9.1, 1.0), "outn": (9.1, 1.0),
        "vbn": (11.0, 0.6), "vcasc": (12.7, 0.6),
    }
    taps = {net: [] for net in bus}
    via_for = {"Metal1": ("Metal1", "Metal3"), "Metal2": ("Metal2", "Metal3"),
               "Metal4": ("Metal3", "Metal4")}

    def tap(net, x, y, layer, width):
        bottom, top = via_for[layer]
        wire(cell, layer, [(x, y), (x, bus[net][0])], width)
        via(cell, x, bus[net][0], bottom, top, 2, 2)
        taps[net].append(x)

    def side(s):
        own, out, collector, source = ("inp", "outp", "cp", "sp") if s < 0 else \
                                      ("inn", "outn", "cn", "sn")

        def at(d):
            return s * d

        # ----------------------------------------------------------------------
        # Follower row
        # ----------------------------------------------------------------------

        # Eight units with a dummy at each end, tied to the vss rail on
        # Metal1 through gaps in the sink row
        for k in range(10):
            x = at(ROW_MIDDLE + (k - 4.5) * UNIT_RING)
            hbt(cell, 1, x, ROW_Y, mirror=s < 0)
            if k in (0, 9):
                box(cell, "Metal1", x + s * 0.58, ROW_Y + BASE_Y - 0.12, x + s * 0.925, ROW_Y + 1.25)
                via(cell, x + s * 0.75, ROW_Y, columns=1)
                wire(cell, "Metal1", [(x, ROW_Y + COLLECTOR_Y), (x, VSS_Y)], 0.3)
                continue
            tap(own, x, ROW_Y + BASE_Y, "Metal1", 0.3)
            via(cell, x, ROW_Y + COLLECTOR_Y)
            tap(collector, x, ROW_Y + COLLECTOR_Y, "Metal2", 0.4)
            via(cell, x, ROW_Y, "Metal2", "Metal4", 2, 2)
            tap(out, x, ROW_Y, "Metal4", 0.6)
        label(cell, "Metal2", collector, at(ROW_MIDDLE - 3.5 * UNIT_RING), ROW_Y + 3.0)

        # ----------------------------------------------------------------------
        # Cascode
        # ----------------------------------------------------------------------

        x = at(CASCODE)
        hbt(cell, 4, x, CASCODE_Y, mirror=s < 0)
        tap("vcasc", at(CASCODE - 2.0), CASCODE_Y + BASE_Y, "Metal1", 0.3)
        via(cell, x, CASCODE_Y, "Metal2", "Metal4", 2, 2)
        tap(collector, x, CASCODE_Y, "Metal4", 1.0)

        # Collector strap over the vss rail to the vcc rail
        via(cell, x, CASCODE_Y + COLLECTOR_Y, columns=8)
        box(cell, "Metal2", x - 1.6, CASCODE_Y + COLLECTOR_Y, x + 1.6, VCC_Y)
        via(cell, x, VCC_Y, columns=8, rows=4)

        # ----------------------------------------------------------------------
        # Sink and source resistor
        # ----------------------------------------------------------------------

        # Five 40 um fingers along the row, drains combed at the inner end,
        # gate and sources at the outer end, where the resistor stands turned
        sink_out = SINK_IN + 40 + SOURCE_GAP + 0.5
        frame = facing(s, pya.DCplxTrans(1, 270, False, SINK_IN, SINK_TOP))
        gate, sources, drains = strapped_sink(cell, frame, 5, 40, 1, sink_out - SINK_IN)
        tap("vbn", *gate, "Metal2", 0.3)
        label(cell, "Metal2", source, *sources[0])

        # The output rises from the drain comb to the north edge, over both rails.
        drain_x, drain_y = drains[1]
        via(cell, drain_x, drain_y, "Metal2", "Metal4", 2, 4)
        tap(out, drain_x, drain_y, "Metal4", 1.0)
        wire(cell, "Metal4", [(drain_x, drain_y), (drain_x, TOP - 0.5)], 1.0)
        via(cell, drain_x, TOP - 0.5, "Metal3", "Metal4", 2, 2)
        box(cell, "Metal3", drain_x - 0.5, TOP - 1.0, drain_x + 0.5, TOP)
        label(cell, "Metal3", out, drain_x, TOP - 0.5)

        # Source resistor, five units side by side, 54 ohm
        resistor_y = SINK_TOP - 8.6
        vss_bar = turned_resistor(cell, at, s, sink_out, 10, resistor_y, sources)
        box(cell, "Metal1", at(vss_bar - 0.15), resistor_y + 0.02, at(vss_bar + 1.2), VSS_Y)

    side(-1)
    side(1)

    # --------------------------------------------------------------------------
    # Rails, substrate ties and ports
    # --------------------------------------------------------------------------

    box(cell, "Metal1", -EDGE, VSS_Y - RAIL / 2, EDGE, VSS_Y + RAIL / 2)
    box(cell, "Metal1", -EDGE, VCC_Y - RAIL / 2, EDGE, VCC_Y + RAIL / 2)
    for x in (-80.0, -60.0, -40.0, -20.0, 0.0, 20.0, 40.0, 60.0, 80.0):
        place(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, x - 0.39, VSS_Y - 0.39)

    # The bias buses run the full width, so that both halves see the same.
    for net, (y, width) in bus.items():
        if net in ("vbn", "vcasc"):
            box(cell, "Metal3", -EDGE, y - width / 2, EDGE, y + width / 2)
        else:
            wire(cell, "Metal3", [(min(taps[net]) - 0.4, y), (max(taps[net]) + 0.4, y)], width)

    label(cell, "Metal3", "inp", -54.0, bus["inp"][0])
    label(cell, "Metal3", "inn", 54.0, bus["inn"][0])
    for net in ("vbn", "vcasc"):
        label(cell, "Metal3", net, -EDGE + 0.4, bus[net][0])
    label(cell, "Metal1", "vss", 0, VSS_Y)
    label(cell, "Metal1", "vcc", 0, VCC_Y)
    return cell



if __name__ == "__main__":
    write(draw())
