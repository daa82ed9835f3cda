# ==============================================================================
# draw.py    Shared layout, kit PCells and drawing helpers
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
    "Metal4.text": (50, 25),
    "Metal5":      (67, 0),
    "Metal5.text": (67, 25),
    "TopMetal1":   (126, 0),
    "TopMetal1.text": (126, 25),
    "TopMetal2":   (134, 0),
    "TopMetal2.text": (134, 25),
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
# Strapped sinks and other devices
# ==============================================================================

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


def snap(value):
    """Nearest point of the kit's 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def strapped_sink(cell, frame, fingers, width, gate_side, source_comb=None, pcell="nmosHV", length="1u",
                  total=None, gate_x=GATE_X, pitch=STRIP_PITCH, overhang=0.5):
    """nmosHV of wide fingers, every strip strapped on Metal2 along its length.

    Drawn upright in the frame: gate bar and source comb above the diffusion,
    drain comb below it. The gate bar runs out past the first strip
    (gate_side -1) or the last (gate_side 1) to a Metal1-Metal2 via. Gives
    the gate via and the comb ends of the sources and drains, in the cell.
    A pmosHV takes its own PCell, length, gate pitch and poly overhang.
    """
    params = {"w": total or f"{fingers * width}u", "l": length, "ng": str(fingers)}
    place_framed(cell, pcell, params, frame)
    gates = [gate_x + pitch * k for k in range(fingers)]
    strips = [STRIP_X + pitch * k for k in range(fingers + 1)]
    source_comb = width + SOURCE_GAP if source_comb is None else source_comb

    local = Framed(cell, frame)
    local_box, local_via, point = local.box, local.via, local.point

    # Gate bar
    exit_x = strips[0] - GATE_EXIT if gate_side < 0 else strips[-1] + GATE_EXIT
    local_box("GatPoly", gates[0] - overhang, width + 0.18, gates[-1] + overhang, width + 0.50)
    for gx in gates:
        local_box("Cont", gx - 0.08, width + 0.26, gx + 0.08, width + 0.42)
    local_box("Metal1", min(gates[0] - 0.13, exit_x), width + 0.21,
              max(gates[-1] + 0.13, exit_x), width + 0.47)
    local_via(exit_x, width + 0.34, 2, 1)

    # Straps, each on a column of cuts that stops short of the strip's ends
    cuts = int((width - 0.08) / CUT_PITCH + 1e-6)
    pad = CUT_PITCH * cuts - 0.12
    middle = snap(width / 2)
    low, high = middle - pad / 2, middle + pad / 2
    for k, x in enumerate(strips):
        local_via(x, middle, 1, cuts)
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


def turned_resistor(cell, at, s, near, width, bottom, sources):
    """A sink's source resistor turned along the row at the sink's outer end,
    its near bar on the source comb's cuts. at() mirrors a distance from the
    centre line onto side s. Gives the distance of its far (vss) bar."""
    far = near + UNIT_L + 2 * BAR
    origin = at(far if s > 0 else near) - BAR
    place(cell, "rppd", {"w": f"{width}u", "l": f"{UNIT_L}u"}, origin, bottom, 90)
    comb_top, comb_bottom = sources[0][1], sources[-1][1]
    rows = int((comb_top - comb_bottom) / CUT_PITCH)
    via(cell, at(near), (comb_top + comb_bottom) / 2, columns=1, rows=rows)
    return far

# ==============================================================================
# Buses and framed devices
# ==============================================================================

TAP_VIAS = {"Metal1": ("Metal1", "Metal3", 0.3), "Metal2": ("Metal2", "Metal3", 0.4),
            "Metal4": ("Metal3", "Metal4", 0.4)}


class Buses:
    """Horizontal Metal3 buses at fixed heights, each drawn between its taps."""

    def __init__(self, cell, heights):
        self.cell, self.y = cell, heights
        self.taps = {net: [] for net in heights}

    def tap(self, net, x, y, layer):
        """A riser on the layer from (x, y) to the net's bus, with its via."""
        bottom, top, width = TAP_VIAS[layer]
        wire(self.cell, layer, [(x, y), (x, self.y[net])], width)
        via(self.cell, x, self.y[net], bottom, top, 2, 2)
        self.taps[net].append(x)

    def draw(self):
        """Each bus from its first tap to its last."""
        for net, y in self.y.items():
            if self.taps[net]:
                wire(self.cell, "Metal3", [(min(self.taps[net]) - 0.4, y), (max(self.taps[net]) + 0.4, y)], 0.5)


class Framed:
    """Shapes of a device drawn in its own frame, placed in the cell."""

    def __init__(self, cell, frame):
        self.cell, self.frame = cell, frame

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(index[layer]).insert(shape.transformed(self.frame))

    def via(self, x, y, columns, rows):
        params = {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": columns, "vn_rows": rows}
        place_framed(self.cell, "via_stack", params, self.frame * pya.DCplxTrans(1, 0, False, x, y))

    def point(self, x, y):
        p = self.frame * pya.DPoint(x, y)
        return p.x, p.y


# ==============================================================================
# Output
# ==============================================================================

def write(cell):
    """Writes the cell and everything under it to build/layout/CELL.gds."""
    os.makedirs(OUTPUT, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    path = os.path.join(OUTPUT, cell.name + ".gds")
    layout.write(path, options)
    print("wrote", path, cell.dbbox())
