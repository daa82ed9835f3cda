# ==============================================================================
# bias_cell.py    Drawn PTAT and constant-current bias cell
# ==============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import *  # noqa: E402,F401,F403

# Heights. The PMOS row hangs from the vcc rail at the top, the sinks and
# resistors stand on the vss rail at the bottom. The output PMOS reach down
# through the bus band, which crosses them on Metal3.
RAIL        = 3.0
PMOS_TOP    = 81.2      # upper edge of every PMOS diffusion
CASCODE_TOP = 48.0      # upper edge of the cascode diffusions
SINK_TOP    = 48.5      # upper edge of the reference sink diffusions
HBT_Y       = 34.0
TOP         = PMOS_TOP + 1.0 + RAIL
EAST        = 89.1

# pmosHV at l = 2 um, relative to the lower left of its diffusion
PMOS_PITCH  = 2.38
PMOS_GATE_X = 1.34
UNIT_W      = 8.0
OUTPUT_W    = 29.335    # 58.67 um in two fingers
OUTPUT_X    = 39.0      # west end of the output row
OUTPUT_STEP = 7.2       # thick oxide of neighbours 0.9 um apart (TGO.e)

HBT_PITCH   = 6.7       # npn13G2 ring width at Nx 1, so rings abut at this pitch

NWELL       = layout.layer(31, 0)


def strapped_pmos(cell, frame, total, fingers, width, gate_side, source_comb):
    """pmosHV at l = 2 um, drawn as strapped_sink draws an nmosHV."""
    return strapped_sink(cell, frame, fingers, width, gate_side, source_comb, pcell="pmosHV", length="2u",
                         total=total, gate_x=PMOS_GATE_X, pitch=PMOS_PITCH, overhang=1.0)


def hanging(x, top):
    """Frame of an nmosHV drawn upside down: drain comb above, gate bar and
    source comb below the diffusion, whose upper edge is at `top`."""
    return pya.DCplxTrans(1, 0, True, x, top)


def draw():
    cell = layout.create_cell("bias_cell")

    # Bus heights (Metal3, horizontal): under the unit PMOS and across the
    # lower ends of the outputs, above the HBT row and under it. The four
    # ports run out to the east edge 1.6 um apart.
    bus = {
        "pgate": 59.6, "ncas": 58.7, "pctat": 57.8, "nvbe": 56.9, "pptat": 56.0,
        "vbn": 55.1, "vbn_ptat": 53.5, "vcasc": 51.9, "vcasc_hold": 50.3,
        "ncore1_upper": 41.6, "ncore2": 40.7, "nctat": 39.8, "bvbe_upper": 38.9,
        "ncore1": 30.0, "bvbe": 29.1, "eptat": 28.2, "vss": 27.3,
        "ncore2_lower": 26.4, "nctat_lower": 25.5, "pgate_lower": 24.6,
    }
    buses = Buses(cell, bus)
    taps = buses.taps

    def tap(net, x, y, layer="Metal2"):
        buses.tap(net, x, y, layer)

    def lift(net, x, y):
        """Metal4 tap from a Metal2 point, clear of the Metal2 taps."""
        via(cell, x, y, "Metal2", "Metal4", 2, 2)
        tap(net, x, y, "Metal4")

    def riser(upper, lower, x):
        """Metal4 link between two buses of one net."""
        for net in (upper, lower):
            via(cell, x, bus[net], "Metal3", "Metal4", 2, 2)
            taps[net].append(x)
        wire(cell, "Metal4", [(x, bus[upper]), (x, bus[lower])], 0.5)

    # --------------------------------------------------------------------------
    # PMOS mirrors
    # --------------------------------------------------------------------------

    # Six unit diodes and mirrors side by side, then the six outputs of 22/3
    # units. Every source comb lies under the vcc rail.
    rail_y = PMOS_TOP + 1.0 + RAIL / 2
    units = [("pgate", "pgate"), ("ncas", "pgate"), ("pptat", "pptat"),
             ("nvbe", "pptat"), ("pctat", "pctat"), ("pctat", "pctat")]
    outputs = [("vbn", "pptat"), ("vbn", "pctat"), ("vbn", "pctat"),
               ("vbn_ptat", "pptat"), ("vbn_ptat", "pptat"), ("vbn_ptat", "pptat")]
    devices = [(9.0 + 5.0 * k, UNIT_W, "8u", 1, nets) for k, nets in enumerate(units)]
    devices += [(OUTPUT_X + OUTPUT_STEP * k, OUTPUT_W, "58.67u", 2, nets) for k, nets in enumerate(outputs)]
    for x, width, total, fingers, (drain, gate_net) in devices:
        frame = pya.DCplxTrans(1, 0, False, x, PMOS_TOP - width)
        gate, sources, drains = strapped_pmos(cell, frame, total, fingers, width, -1,
                                              width + rail_y - PMOS_TOP)
        for source_x, source_y in sources:
            via(cell, source_x, source_y, columns=1, rows=2)
        tap(gate_net, *gate)

        # An output's drain strap runs under its own bus, so it takes the
        # via there in place of a tap from its comb.
        drain_x, drain_y = drains[-1]
        if width == OUTPUT_W:
            via(cell, drain_x, bus[drain], "Metal2", "Metal3", 2, 2)
            taps[drain].append(drain_x)
        else:
            tap(drain, drain_x, drain_y)

    # One well for the row, tied under the rail and, because the outputs
    # are longer than the latch-up distance, along their lower ends too.
    # That row of ties reaches the rail past the east end of the row.
    tie_y = PMOS_TOP - OUTPUT_W - 1.45
    well_east = OUTPUT_X + OUTPUT_STEP * (len(outputs) - 1) + 6.0
    cell.shapes(NWELL).insert(pya.DBox(6.9, tie_y - 0.75, well_east, PMOS_TOP + 3.3))
    for x in (17.0, 27.0, 37.0, 47.0, 57.0, 67.0, 77.0):
        place(cell, "ntap1", {"w": "1u", "l": "1u"}, x - 0.5, rail_y - 0.5)
    for k in range(len(outputs)):
        x = OUTPUT_X + OUTPUT_STEP * k + 1.5
        place(cell, "ntap1", {"w": "1u", "l": "1u"}, x - 0.5, tie_y - 0.5)
    box(cell, "Metal1", OUTPUT_X + 0.9, tie_y - 0.3, well_east + 0.6, tie_y + 0.3)
    box(cell, "Metal1", well_east, tie_y - 0.3, well_east + 0.6, PMOS_TOP + 1.2)

    # --------------------------------------------------------------------------
    # Level string
    # --------------------------------------------------------------------------

    # Hangs from the vcc rail west of the PMOS row. The two resistors meet on
    # one Metal1 bar at vcasc.
    level_top = PMOS_TOP + 0.7
    casc_bottom = resistor(cell, 0.5, level_top, 2, 5.29)
    box(cell, "Metal1", 0.52, level_top, 2.48, PMOS_TOP + 1.2)
    hold_bottom = resistor(cell, 3.5, casc_bottom, 2, 6.73)
    box(cell, "Metal1", 0.52, casc_bottom - 0.15, 5.48, casc_bottom + 0.15)
    via(cell, 1.5, casc_bottom)
    tap("vcasc", 1.5, casc_bottom)
    via(cell, 4.5, hold_bottom)
    tap("vcasc_hold", 4.5, hold_bottom)

    # --------------------------------------------------------------------------
    # Cascodes
    # --------------------------------------------------------------------------

    cascodes = [(32.0, "ncas", "ncas", "ncore1_upper"), (40.0, "pptat", "ncas", "ncore2"),
                (66.0, "nvbe", "ncas", "nctat"), (71.0, "pctat", "nvbe", "bvbe_upper")]
    for x, drain, gate_net, source in cascodes:
        gate, sources, drains = strapped_sink(cell, hanging(x, CASCODE_TOP), 1, 4, 1)
        lift(drain, *drains[0])
        lift(gate_net, *gate)
        tap(source, *sources[0])

    # --------------------------------------------------------------------------
    # Delta-Vbe core and Vbe/R transistor
    # --------------------------------------------------------------------------

    # One row of nine units, XQ1 in the middle. Collectors rise to the
    # cascode buses, bases and emitters drop to the buses below the row.
    def unit(cx):
        """npn13G2 of one emitter, its base bar run out to the tap."""
        hbt(cell, 1, cx, HBT_Y)
        box(cell, "Metal1", cx + BASE_TAP_X - 0.15, HBT_Y + BASE_Y - 0.12, cx - 0.9, HBT_Y + BASE_Y + 0.12)

    core = [8.0 + HBT_PITCH * k for k in range(9)]
    for k, cx in enumerate(core):
        unit(cx)
        via(cell, cx, HBT_Y + COLLECTOR_Y)
        tap("ncore1_upper" if k == 4 else "ncore2", cx, HBT_Y + COLLECTOR_Y)
        tap("ncore1", cx + BASE_TAP_X, HBT_Y + BASE_Y, "Metal1")
        tap("vss" if k == 4 else "eptat", cx, HBT_Y - 0.5)

    # XQ1's collector and base bars joined beside its emitter
    box(cell, "Metal1", core[4] + 0.6, HBT_Y + BASE_Y - 0.12, core[4] + 0.975, HBT_Y + COLLECTOR_Y + 0.01)

    q4 = 73.0
    unit(q4)
    via(cell, q4, HBT_Y + COLLECTOR_Y)
    tap("nctat", q4, HBT_Y + COLLECTOR_Y)
    tap("bvbe", q4 + BASE_TAP_X, HBT_Y + BASE_Y, "Metal1")
    tap("vss", q4, HBT_Y - 0.5)

    # Links across the row
    riser("ncore2", "ncore2_lower", 65.5)
    riser("nctat", "nctat_lower", 66.5)
    riser("bvbe_upper", "bvbe", 67.5)
    riser("pgate", "pgate_lower", 63.5)

    # --------------------------------------------------------------------------
    # Core resistors
    # --------------------------------------------------------------------------

    # The collector ties have an odd number of bends and are turned over, so
    # both ends reach the buses above. The resistors to vss have an even
    # number, which puts one end on the rail.
    resistor_top = 23.6

    # XRC2, ncore2 to ncore1
    place(cell, "rhigh", {"w": "0.5u", "l": "18.74u", "b": "15", "ps": "0.18u"}, 9.0, resistor_top, 0, True)
    tap("ncore1", 9.25, resistor_top + 0.28, "Metal1")
    tap("ncore2_lower", 19.45, resistor_top + 0.32, "Metal1")

    # XRC4, nctat to bvbe
    place(cell, "rhigh", {"w": "0.5u", "l": "18.74u", "b": "15", "ps": "0.18u"}, 33.5, resistor_top, 0, True)
    tap("nctat_lower", 33.75, resistor_top + 0.28, "Metal1")
    tap("bvbe", 43.95, resistor_top + 0.32, "Metal1")

    # XRPTAT, eptat to vss
    bottom = resistor(cell, 20.9, resistor_top, 1, 12.44)
    tap("eptat", 21.4, resistor_top, "Metal1")
    box(cell, "Metal1", 21.25, RAIL - 0.1, 21.55, bottom)

    # XRIN, pgate to vss
    xrin_y = resistor_top - 13.435
    place(cell, "rhigh", {"w": "0.5u", "l": "12.215u", "b": "2", "ps": "0.18u"}, 23.0, xrin_y)
    tap("pgate_lower", 24.61, resistor_top, "Metal1")
    box(cell, "Metal1", 23.1, RAIL - 0.1, 23.4, xrin_y - 0.15)

    # XRVBE, bvbe to vss
    xrvbe_y = resistor_top - 18.065
    place(cell, "rppd", {"w": "1u", "l": "15.845u", "b": "4", "ps": "0.18u"}, 26.25, xrvbe_y)
    tap("bvbe", 31.47, resistor_top, "Metal1")
    box(cell, "Metal1", 26.6, RAIL - 0.1, 26.9, xrvbe_y - 0.13)

    # --------------------------------------------------------------------------
    # Reference sinks
    # --------------------------------------------------------------------------

    # Three alike unit sinks east of the core, each over its own unit
    # resistor on the vss rail
    sinks = [(77.5, "vbn", "vbn"), (81.5, "vbn_ptat", "vbn_ptat"), (85.5, "vcasc_hold", "vbn")]
    for x, drain, gate_net in sinks:
        gate, sources, drains = strapped_sink(cell, hanging(x, SINK_TOP), 1, 40, 1)
        lift(drain, *drains[0])
        lift(gate_net, *gate)
        source_x, source_y = sources[0]
        top = source_y - 1.2
        bottom = resistor(cell, source_x - 1.0, top, 2, UNIT_L)
        wire(cell, "Metal2", [(source_x, source_y), (source_x, top)], 0.4)
        via(cell, source_x, top)
        box(cell, "Metal1", source_x - 0.5, RAIL - 0.1, source_x + 0.5, bottom)

    # --------------------------------------------------------------------------
    # Decoupling capacitors
    # --------------------------------------------------------------------------

    # Three columns west of the devices, the capacitors to vcc on top so
    # that they reach the rail. Each plate leaves its column on a tab to a
    # via stack in the channel beside it, and long runs go on Metal4.
    column_a, column_b, column_c = -113.4, -72.2, -32.0
    cap(cell, column_a, 48.2, 36)           # XCCASC
    cap(cell, column_a, 3.5, 36)            # XCVPT
    cap(cell, column_b, 48.2, 36)           # XCHOLD
    cap(cell, column_b, 3.5, 36)            # XCVBN
    cap(cell, column_c, 58.2, 26)           # XCPG
    cap(cell, column_c, 29.5, 26)           # XCPP
    cap(cell, column_c, 0.8, 26)            # XCPC

    def plate_stack(net, x, y, top):
        via(cell, x, y, "Metal3", top, 2, 2)
        taps[net].append(x)

    def lane(net, x, y):
        """Metal4 from a top plate's stack at y up to the net's bus."""
        via(cell, x, y, "Metal4", "TopMetal1", 2, 2)
        wire(cell, "Metal4", [(x, y), (x, bus[net])], 0.5)
        plate_stack(net, x, bus[net], "Metal4")

    # Bottom plates on tabs
    box(cell, "Metal5", column_b - 4.8, 51.55, -73.45, 52.25)
    plate_stack("vcasc", -73.8, bus["vcasc"], "Metal5")
    box(cell, "Metal5", column_c - 3.8, 49.95, -32.95, 50.65)
    plate_stack("vcasc_hold", -33.3, bus["vcasc_hold"], "Metal5")
    box(cell, "Metal5", -33.65, 55.65, column_c, 56.35)
    plate_stack("pptat", -33.3, bus["pptat"], "Metal5")
    box(cell, "Metal5", -6.0, 59.25, -3.65, 59.95)
    plate_stack("pgate", -4.0, bus["pgate"], "Metal5")
    box(cell, "Metal5", -6.0, 25.5, -3.6, 26.5)
    wire(cell, "Metal5", [(-4.0, 26.0), (-4.0, bus["pctat"])], 0.8)
    plate_stack("pctat", -4.0, bus["pctat"], "Metal5")

    # Top plates of XCVPT and XCVBN
    box(cell, "TopMetal1", column_b - 5.8, 19.18, -74.68, 20.82)
    lane("vbn_ptat", -75.5, 20.0)
    box(cell, "TopMetal1", column_c - 5.0, 19.18, -33.78, 20.82)
    lane("vbn", -34.6, 20.0)

    # Top plates to vcc: bridges within column C, one strap over the top row
    for y in (26.3, 55.0):
        box(cell, "TopMetal1", column_c + 7.0, y, column_c + 19.0, y + 3.7)
    box(cell, "TopMetal1", column_a + 0.5, TOP - 2.6, -3.18, TOP - 0.4)
    for x in (-75.0, -34.1, -4.0):
        via(cell, x, TOP - RAIL / 2, "Metal1", "TopMetal1", 2, 2)

    # Bottom plates of XCVPT and XCVBN to vss
    for column in (column_a, column_b):
        box(cell, "Metal5", column + 2.0, 0.2, column + 34.0, 3.0)
        for x in (6.0, 18.0, 30.0):
            via(cell, column + x, RAIL / 2, "Metal1", "Metal5", 2, 2)

    # XCVBE beside the core resistors, nvbe on Metal4 up to its bus
    cap(cell, 53.0, 4.5, 18)
    box(cell, "TopMetal1", 50.38, 19.18, 54.0, 20.82)
    via(cell, 51.2, 20.0, "Metal4", "TopMetal1", 2, 2)
    wire(cell, "Metal4", [(51.2, 20.0), (51.2, bus["nvbe"])], 0.5)
    plate_stack("nvbe", 51.2, bus["nvbe"], "Metal4")
    box(cell, "Metal5", 54.0, 0.2, 70.0, 4.0)
    for x in (56.0, 62.0, 68.0):
        via(cell, x, RAIL / 2, "Metal1", "Metal5", 2, 2)

    # --------------------------------------------------------------------------
    # Rails, substrate ties and ports
    # --------------------------------------------------------------------------

    west = column_a - 0.6
    box(cell, "Metal1", west, 0, EAST, RAIL)
    box(cell, "Metal1", west, TOP - RAIL, EAST, TOP)
    for x in range(5, 86, 10):
        place(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, x - 0.39, RAIL / 2 - 0.39)

    # vss bus under the HBT row down to the rail
    via(cell, 50.0, bus["vss"], "Metal3", "Metal4", 2, 2)
    taps["vss"].append(50.0)
    wire(cell, "Metal4", [(50.0, bus["vss"]), (50.0, RAIL / 2)], 0.5)
    via(cell, 50.0, RAIL / 2, "Metal1", "Metal4", 2, 2)

    for net in ("vbn", "vbn_ptat", "vcasc", "vcasc_hold"):
        taps[net].append(EAST - 0.65)
    buses.draw()
    for net in ("vbn", "vbn_ptat", "vcasc", "vcasc_hold"):
        label(cell, "Metal3", net, EAST - 0.5, bus[net])
    label(cell, "Metal1", "vcc", EAST / 2, TOP - RAIL / 2)
    label(cell, "Metal1", "vss", EAST / 2, RAIL / 2)
    return cell


if __name__ == "__main__":
    write(draw())
