# ==============================================================================
# clock_input.py    Drawn clock termination and centre-tap bias
# ==============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import *  # noqa: E402,F401,F403

WEST       = 0.0
EAST       = 33.0
VCC_Y      = 40.5
VSS_Y      = -3.1
RAIL       = 3.0
CAP_X      = 1.0        # lower left of the centre-tap capacitor's MIM
CENTRE     = CAP_X + 13.0
TERM_Y     = 28.0       # lower end of the terminations
CLKP_Y     = 37.6
CLKN_Y     = 36.1
LINE       = 1.0        # the clock lines carry the termination current
BIAS_X     = 29.0       # bias resistor and sink column
BIAS_TOP   = 38.5
SINK_TOP   = 10.5
SOURCE_X   = 32.0


def draw():
    cell = layout.create_cell("clock_input")

    # --------------------------------------------------------------------------
    # Terminations
    # --------------------------------------------------------------------------

    # Two 50 ohm resistors turned to lie across the centre line, mirror
    # images about it. The inner bars form the centre tap, the outer bars
    # rise to their clock lines.
    for s, net, line_y in ((-1, "clkp", CLKP_Y), (1, "clkn", CLKN_Y)):
        outer = CENTRE + s * (0.9 + 1.27 + BAR)
        origin = CENTRE + 0.9 + 1.27 if s > 0 else CENTRE - 0.9
        place(cell, "rppd", {"w": "8u", "l": "1.27u"}, origin, TERM_Y, 90)
        via(cell, outer, TERM_Y + 4.0, columns=1, rows=18)
        box(cell, "Metal2", outer - 0.5, TERM_Y + 0.2, outer + 0.5, line_y)
        via(cell, outer, line_y, "Metal2", "Metal3", 3, 2)

    # Centre tap between the inner bars, down to the capacitor's bottom plate
    box(cell, "Metal1", CENTRE - 0.77, TERM_Y - 1.1, CENTRE + 0.77, TERM_Y + 7.98)
    box(cell, "Metal5", CENTRE - 1.0, 26.0, CENTRE + 1.0, TERM_Y - 0.8)
    via(cell, CENTRE, TERM_Y - 0.8, "Metal1", "Metal5", 2, 2)
    label(cell, "Metal1", "ckcm", CENTRE, TERM_Y + 4.0)

    # --------------------------------------------------------------------------
    # Centre-tap capacitor, 1 pF to vcc
    # --------------------------------------------------------------------------

    cap(cell, CAP_X, 0.0, 26)
    bridge_x = CAP_X + 4.0
    via(cell, bridge_x, VCC_Y, "Metal1", "TopMetal1", 2, 2)
    box(cell, "TopMetal1", bridge_x - 0.82, 24.0, bridge_x + 0.82, VCC_Y + 0.82)

    # --------------------------------------------------------------------------
    # Centre-tap bias
    # --------------------------------------------------------------------------

    # 6.5 kohm from vcc beside the capacitor, its lower bar on a tab of the
    # bottom plate
    bottom = resistor(cell, BIAS_X - 0.5, BIAS_TOP, 1, 25.1)
    box(cell, "Metal1", BIAS_X - 0.3, BIAS_TOP, BIAS_X + 0.3, VCC_Y)
    box(cell, "Metal5", CAP_X + 26.0, bottom - 0.6, BIAS_X + 0.4, bottom + 0.6)
    via(cell, BIAS_X, bottom, "Metal1", "Metal5", 2, 2)

    # Sink, an eighth of a unit, drain up to the bias resistor
    frame = pya.DCplxTrans(1, 180, False, BIAS_X + 1.0, SINK_TOP)
    gate, sources, drains = strapped_sink(cell, frame, 1, 5, 1)
    drain_x, drain_y = drains[0]
    box(cell, "Metal2", drain_x - 0.25, drain_y, BIAS_X + 0.35, bottom + 0.3)

    # Its gate on the vbn line to the west edge
    via(cell, *gate, "Metal2", "Metal3", 2, 2)
    wire(cell, "Metal3", [(gate[0], gate[1]), (WEST + 0.25, gate[1])], 0.5)
    label(cell, "Metal3", "vbn", WEST + 0.5, gate[1])

    # Source resistor, eight units, in its own column down to the vss rail
    source_x, source_y = sources[0]
    top = SINK_TOP - 0.5
    low = resistor(cell, SOURCE_X - 0.5, top, 1, EIGHTH_L)
    wire(cell, "Metal2", [(source_x, source_y), (SOURCE_X, source_y), (SOURCE_X, top)], 0.4)
    via(cell, SOURCE_X, top)
    box(cell, "Metal1", SOURCE_X - 0.3, VSS_Y, SOURCE_X + 0.3, low)
    label(cell, "Metal2", "scb", SOURCE_X, source_y)

    # --------------------------------------------------------------------------
    # Rails, substrate ties and ports
    # --------------------------------------------------------------------------

    box(cell, "Metal1", WEST, VCC_Y - RAIL / 2, EAST, VCC_Y + RAIL / 2)
    box(cell, "Metal1", WEST, VSS_Y - RAIL / 2, EAST, VSS_Y + RAIL / 2)
    for x in (4.0, 14.0, 24.0):
        place(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, x - 0.39, VSS_Y - 0.39)
    for net, y in (("clkp", CLKP_Y), ("clkn", CLKN_Y)):
        box(cell, "Metal3", WEST, y - LINE / 2, EAST, y + LINE / 2)
        label(cell, "Metal3", net, EAST - 0.5, y)
    label(cell, "Metal1", "vcc", CENTRE, VCC_Y)
    label(cell, "Metal1", "vss", CENTRE, VSS_Y)
    return cell


if __name__ == "__main__":
    write(draw())
