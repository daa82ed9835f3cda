# ==============================================================================
# track_hold.py    Drawn macro: blocks, channel, top cell and LEF
# ==============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import *  # noqa: E402,F401,F403

import bias_cell      # noqa: E402
import clock_buffer   # noqa: E402
import clock_input    # noqa: E402
import input_buffer   # noqa: E402
import output_buffer  # noqa: E402
import sample_switch  # noqa: E402

LEF_OUTPUT  = "build/lef"

# Channel floorplan, on the switch's own coordinates
IB_Y        = -132.0     # input buffer origin, drawn mirrored about x = 0
OB_GAP      = 2.4        # switch top to output buffer
CB_LEFT     = 97.0       # west edge of the clock buffer
L_X         = 88.0       # L wires rise at -L_X and +L_X on Metal5
IN_X        = 21.0       # input pin wires at -IN_X (inn) and +IN_X (inp)
STUB_X      = 91.0       # east ends of the bias stubs that twin the west lines
VBN_EAST_X  = 93.0       # vbn riser to the clock buffer
HOLD_PLATE  = 30.0       # inside the switch's C_h top plates, 14 to 32.3 um
SPINE_X     = {"vbn": -100.0, "vbn_ptat": -98.5, "vcasc": -97.0, "vcasc_hold": -95.5}

# Supply straps. The kit's technology LEF allows 15 mA per um of TopMetal1,
# 16 mA per um of TopMetal2, 2 mA per um of Metal2 to Metal5, 1 mA per um of
# Metal1, 0.4 mA per Via1 to Via4 cut and 1.4 mA per TopVia1 cut. The macro
# draws 24 mA at ff_cold, so one 4 um strap would carry it with a margin of
# 2.5, and each block's supply stack has 20 cuts a level (8 mA).
STRAP_W     = 4.0
STRAP_GAP   = 3.0        # from the outermost block or wire to the inner strap
STACK       = (5, 4)
EDGE        = 4.0        # from the outermost shape to the pin edges
BIAS_GAP    = 6.0        # west spine to the bias cell
CI_GAP      = 8.0        # clock buffer to clock input


# ==============================================================================
# Reading the blocks
# ==============================================================================

def port(cell, name):
    """Label position of a port, in the cell's own coordinates."""
    for layer in ("Metal3", "Metal1", "Metal2"):
        for shape in cell.shapes(index[layer + ".text"]).each():
            if shape.is_text() and shape.text_string == name:
                return layer, shape.text_dpos.x, shape.text_dpos.y
    raise RuntimeError(f"{cell.name}: no port label {name}")


def shape_at(cell, layer, x, y):
    """Bounding box of the merged shape of a layer under a point of the cell."""
    region = pya.Region(cell.begin_shapes_rec(index[layer])).merged()
    probe = pya.Region(pya.DBox(x - 0.005, y - 0.005, x + 0.005, y + 0.005).to_itype(layout.dbu))
    hits = list(region.interacting(probe).each())
    if len(hits) != 1:
        raise RuntimeError(f"{cell.name}: {len(hits)} {layer} shapes at ({x:g}, {y:g})")
    return hits[0].bbox().to_dtype(layout.dbu)


def rail_of(cell, net):
    """A supply rail under its label: layer, label point, width and the x of
    both ends, in the cell's own coordinates. The rail is the run of metal
    along the label's height, so shapes that touch it do not count."""
    layer, x, y = port(cell, net)
    region = pya.Region(cell.begin_shapes_rec(index[layer])).merged()
    dbu = layout.dbu
    edge = cell.dbbox()
    line = region & pya.Region(pya.DBox(edge.left, y - 0.005, edge.right, y + 0.005).to_itype(dbu))
    spans = [piece.bbox().to_dtype(dbu) for piece in line.merged().each()]
    span = [b for b in spans if b.left <= x <= b.right][0]
    column = region & pya.Region(pya.DBox(x - 0.005, y - 10, x + 0.005, y + 10).to_itype(dbu))
    heights = [piece.bbox().to_dtype(dbu) for piece in column.merged().each()]
    height = [b for b in heights if b.bottom <= y <= b.top][0]
    return layer, x, y, height.height(), (span.left, span.right)


class Placed:
    """A cell placed in a parent, read in the parent's coordinates."""

    def __init__(self, parent, child, trans):
        self.child, self.trans = child, trans
        parent.insert(pya.DCellInstArray(child.cell_index(), trans))

    def port(self, name):
        _, x, y = port(self.child, name)
        p = self.trans * pya.DPoint(x, y)
        return p.x, p.y

    def box(self, name):
        """Box of the shape under a port's label."""
        layer, x, y = port(self.child, name)
        return self.trans * shape_at(self.child, layer, x, y)

    def bbox(self):
        return self.trans * self.child.dbbox()


def stack(cell, x, y, bottom, top, size=(2, 2)):
    via(cell, x, y, bottom, top, *size)


def run(cell, layer, points, width=0.5):
    wire(cell, layer, points, width)


# ==============================================================================
# channel
# ==============================================================================

def channel(blocks):
    cell = layout.create_cell("channel")
    switch = Placed(cell, blocks["sample_switch"], pya.DCplxTrans())
    ib = Placed(cell, blocks["input_buffer"], pya.DCplxTrans(1, 180, True, 0, IB_Y))
    ob_cell = blocks["output_buffer"]
    ob = Placed(cell, ob_cell, pya.DCplxTrans(0, switch.bbox().top + OB_GAP - ob_cell.dbbox().bottom))

    # The clock buffer's lines meet the switch's clock buses at their heights
    cb_cell = blocks["clock_buffer"]
    track_y = switch.box("ck_track").center().y
    cb = Placed(cell, cb_cell, pya.DCplxTrans(CB_LEFT - cb_cell.dbbox().left, track_y - port(cb_cell, "ck_track")[2]))

    # --------------------------------------------------------------------------
    # L, input buffer to switch
    # --------------------------------------------------------------------------

    # Each wire leaves its load on Metal3, rises outside the switch on Metal5
    # and enters its own bus at the outer end. The clock lines cross the N
    # wire at right angles over a grounded Metal4 plate, and the P wire gets
    # the same plate, so the twins load alike.
    ck_low, ck_high = switch.box("ck_track").bottom, switch.box("ck_hold").top
    vss_y = switch.port("vss")[1]
    rise = {}
    for net, bus, side in (("outp", "inp", -1), ("outn", "inn", 1)):
        x0, y0 = ib.port(net)
        bus_box = switch.box(bus)
        bus_y = bus_box.center().y
        x1 = side * L_X
        stack(cell, x0, y0, "Metal2", "Metal3")
        run(cell, "Metal3", [(x0, y0), (x1, y0)])
        stack(cell, x1, y0, "Metal3", "Metal5")
        run(cell, "Metal5", [(x1, y0), (x1, bus_y)])
        stack(cell, x1, bus_y, "Metal3", "Metal5")
        run(cell, "Metal3", [(x1, bus_y), (bus_box.left if side < 0 else bus_box.right, bus_y)])
        rise[side] = bus_y - y0

        plate_y = ck_low - 2.2
        box(cell, "Metal4", x1 - 1.2, ck_low - 1.0, x1 + 1.2, ck_high + 1.0)
        box(cell, "Metal4", x1 - 0.5, plate_y, x1 + 0.5, ck_low - 1.0)
        stack(cell, x1, plate_y, "Metal1", "Metal4")
        run(cell, "Metal1", [(x1, plate_y), (x1, vss_y), (side * 81.6, vss_y)], 0.8)

    # The N bus lies lower, so its wire is shorter by the difference, which a
    # Metal5 stub beside the N riser makes up
    extra = rise[-1] - rise[1]
    if extra > 0.5:
        y0 = ib.port("outn")[1] + 4.0
        run(cell, "Metal5", [(L_X, y0), (L_X + extra, y0)])

    # --------------------------------------------------------------------------
    # Clock lines, clock buffer to switch
    # --------------------------------------------------------------------------

    for net in ("ck_track", "ck_hold"):
        bus_box = switch.box(net)
        y = bus_box.center().y
        run(cell, "Metal3", [(bus_box.right, y), (cb.box(net).left + 0.3, y)])

    # --------------------------------------------------------------------------
    # Hold nodes, C_h top plates straight up to the output buffer
    # --------------------------------------------------------------------------

    for net in ("inp", "inn"):
        x, y = ob.port(net)
        stack(cell, x, y, "Metal3", "TopMetal1")
        run(cell, "TopMetal1", [(x, HOLD_PLATE), (x, y)], 2.0)

    # --------------------------------------------------------------------------
    # Bias spine on the west side, with twin stubs on the east
    # --------------------------------------------------------------------------

    low = ib.bbox().bottom
    high = ob.bbox().top
    for net, x in SPINE_X.items():
        run(cell, "Metal4", [(x, low), (x, high)])

    # Each block's bias buses run west to their spine lines
    for net in ("vbn", "vbn_ptat", "vcasc"):
        bus_box = ib.box(net)
        y = bus_box.center().y
        run(cell, "Metal3", [(bus_box.left, y), (SPINE_X[net], y)])
        stack(cell, SPINE_X[net], y, "Metal3", "Metal4", (1, 2))
    for net in ("vbn", "vbn_ptat", "vcasc_hold"):
        bus_box = switch.box(net)
        y = bus_box.center().y
        run(cell, "Metal3", [(bus_box.left, y), (SPINE_X[net], y)])
        stack(cell, SPINE_X[net], y, "Metal3", "Metal4", (1, 2))
        if net != "vbn":
            run(cell, "Metal3", [(bus_box.right, y), (STUB_X, y)])
    for net in ("vbn", "vcasc"):
        bus_box = ob.box(net)
        y = bus_box.center().y
        run(cell, "Metal3", [(bus_box.left, y), (SPINE_X[net], y)])
        stack(cell, SPINE_X[net], y, "Metal3", "Metal4", (1, 2))

    # vbn east to the clock buffer, and on to the channel's east edge for the
    # clock input
    vbn_box = switch.box("vbn")
    vbn_y = vbn_box.center().y
    cb_vbn = cb.box("vbn")
    run(cell, "Metal3", [(vbn_box.right, vbn_y), (VBN_EAST_X, vbn_y)])
    stack(cell, VBN_EAST_X, vbn_y, "Metal3", "Metal4", (1, 2))
    run(cell, "Metal4", [(VBN_EAST_X, vbn_y), (VBN_EAST_X, cb_vbn.center().y)])
    stack(cell, VBN_EAST_X, cb_vbn.center().y, "Metal3", "Metal4", (1, 2))
    run(cell, "Metal3", [(VBN_EAST_X, cb_vbn.center().y), (cb_vbn.left + 0.3, cb_vbn.center().y)])

    return cell, {"switch": switch, "ib": ib, "ob": ob, "cb": cb}


# ==============================================================================
# track_hold
# ==============================================================================

def track_hold(blocks):
    chan_cell, inner = channel(blocks)
    cell = layout.create_cell("track_hold")
    chan = Placed(cell, chan_cell, pya.DCplxTrans())
    ib, ob, cb = inner["ib"], inner["ob"], inner["cb"]

    # --------------------------------------------------------------------------
    # Bias cell, west of the spine and clear of the switch's supply rails
    # --------------------------------------------------------------------------

    bias_cell_ = blocks["bias_cell"]
    bias_box = bias_cell_.dbbox()
    rail_top = inner["switch"].port("vss")[1] + 3.0
    bias = Placed(cell, bias_cell_, pya.DCplxTrans(min(SPINE_X.values()) - BIAS_GAP - bias_box.right,
                                                    rail_top - bias_box.bottom))
    for net, x in SPINE_X.items():
        bus_box = bias.box(net)
        y = bus_box.center().y
        run(cell, "Metal3", [(bus_box.right - 0.3, y), (x, y)])
        stack(cell, x, y, "Metal3", "Metal4", (1, 2))

    # --------------------------------------------------------------------------
    # Clock input, south-east of the clock buffer
    # --------------------------------------------------------------------------

    ci_cell = blocks["clock_input"]
    ci_box = ci_cell.dbbox()
    cb_box = cb.bbox()
    ci = Placed(cell, ci_cell, pya.DCplxTrans(cb_box.right + CI_GAP - ci_box.left,
                                              cb_box.bottom - CI_GAP - ci_box.top))

    # Each clock line jogs up from the input cell to the buffer's port on
    # Metal4, the two jogs side by side
    for k, net in enumerate(("clkp", "clkn")):
        start = ci.box(net)
        end = cb.box(net)
        x = cb_box.right + 2.0 + 2.0 * k
        run(cell, "Metal3", [(start.left + 0.3, start.center().y), (x, start.center().y)])
        stack(cell, x, start.center().y, "Metal3", "Metal4", (1, 2))
        run(cell, "Metal4", [(x, start.center().y), (x, end.center().y)])
        stack(cell, x, end.center().y, "Metal3", "Metal4", (1, 2))
        run(cell, "Metal3", [(x, end.center().y), (end.right - 0.3, end.center().y)])

    # vbn down the channel's east riser to the clock input
    vbn = ci.box("vbn")
    y = vbn.center().y
    run(cell, "Metal4", [(VBN_EAST_X, inner["switch"].box("vbn").center().y), (VBN_EAST_X, y)])
    stack(cell, VBN_EAST_X, y, "Metal3", "Metal4", (1, 2))
    run(cell, "Metal3", [(VBN_EAST_X, y), (vbn.left + 0.3, y)])

    # --------------------------------------------------------------------------
    # Outline
    # --------------------------------------------------------------------------

    drawn = cell.dbbox()
    west = drawn.left - STRAP_GAP - 2 * STRAP_W - STRAP_GAP
    east = drawn.right + STRAP_GAP + 2 * STRAP_W + STRAP_GAP
    south = drawn.bottom - STRAP_GAP - STRAP_W - EDGE
    north = drawn.top + EDGE
    pins = []

    def pin(layer, net, x1, y1, x2, y2):
        box(cell, layer, x1, y1, x2, y2)
        label(cell, layer, net, (x1 + x2) / 2, (y1 + y2) / 2)
        pins.append((net, layer, pya.DBox(x1, y1, x2, y2)))

    # --------------------------------------------------------------------------
    # Supply straps
    # --------------------------------------------------------------------------

    # VSS on TopMetal1 and VCC on TopMetal2, each a strap down both sides
    # joined by a band along the south edge. Each block's rails meet the
    # straps of the side that they can reach without crossing another block,
    # and the output buffer's both.
    vss_x = {-1: drawn.left - STRAP_GAP - STRAP_W / 2, 1: drawn.right + STRAP_GAP + STRAP_W / 2}
    vcc_x = {side: x + side * (STRAP_W + STRAP_GAP) for side, x in vss_x.items()}
    for net, layer, xs in (("vss", "TopMetal1", vss_x), ("vcc", "TopMetal2", vcc_x)):
        for side, x in xs.items():
            pin(layer, net, x - STRAP_W / 2, south, x + STRAP_W / 2, north)
        box(cell, layer, xs[-1] - STRAP_W / 2, south, xs[1] + STRAP_W / 2, south + STRAP_W)

    def rail(placed, net, side):
        layer, x, y, width, ends = rail_of(placed.child, net)
        xs = sorted((placed.trans * pya.DPoint(end, y)).x for end in ends)
        x0 = xs[0] if side < 0 else xs[1]
        y = (placed.trans * pya.DPoint(x, y)).y
        target = (vss_x if net == "vss" else vcc_x)[side]
        width = min(width, 3.0)
        run(cell, layer, [(x0, y), (target, y)], width)
        top = "TopMetal1" if net == "vss" else "TopMetal2"
        stack(cell, target, y, layer, top, STACK if width >= 2.5 else (5, 2))

    for placed, side in ((bias, -1), (ib, -1), (inner["switch"], -1), (ob, -1), (ob, 1), (cb, 1), (ci, 1)):
        for net in ("vcc", "vss"):
            rail(placed, net, side)

    # --------------------------------------------------------------------------
    # Signal pins
    # --------------------------------------------------------------------------

    # Inputs on the south edge, up to the input buffer's buses on Metal4
    for net, x in (("inp", IN_X), ("inn", -IN_X)):
        bus_y = ib.box(net).center().y
        stack(cell, x, bus_y, "Metal3", "Metal4", (1, 2))
        run(cell, "Metal4", [(x, south + 0.25), (x, bus_y)])
        pin("Metal4", net, x - 0.5, south, x + 0.5, south + 1.0)

    # Outputs on the north edge
    for net in ("outp", "outn"):
        end = ob.box(net)
        x = end.center().x
        run(cell, "Metal3", [(x, end.top - 0.3), (x, north - 0.25)])
        pin("Metal3", net, x - 0.5, north - 1.0, x + 0.5, north)

    # Clock and test mode on the east edge
    for placed, net in ((ci, "clkp"), (ci, "clkn"), (cb, "tm")):
        end = placed.box(net)
        y = end.center().y
        run(cell, "Metal3", [(end.right - 0.3, y), (east - 0.25, y)])
        pin("Metal3", net, east - 1.0, y - 0.5, east, y + 0.5)

    return cell, pya.DBox(west, south, east, north), pins


# ==============================================================================
# LEF
# ==============================================================================

LEF_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
DIRECTIONS = {"vcc": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "outp": ("OUTPUT", "SIGNAL"),
              "outn": ("OUTPUT", "SIGNAL")}


def lef(cell, outline, pins):
    """Abstract of the macro: its size, each pin on its own metal, and the
    rest of every metal layer that it uses as obstruction."""
    dbu = layout.dbu

    def rect(b):
        return f"RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;"

    lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  SIZE {outline.width():.3f} BY {outline.height():.3f} ;", "  SYMMETRY X Y ;"]
    for name in sorted({p[0] for p in pins}):
        direction, use = DIRECTIONS.get(name, ("INPUT", "SIGNAL"))
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for _, layer, b in (p for p in pins if p[0] == name):
            lines += [f"      LAYER {layer} ;", f"        {rect(b)}"]
        lines += ["    END", f"  END {name}"]

    # Obstructions: every metal layer's drawn area less its pins, as rectangles
    lines.append("  OBS")
    for layer in LEF_LAYERS:
        metal = pya.Region(cell.begin_shapes_rec(index[layer])).merged()
        if metal.is_empty():
            continue
        pin_area = pya.Region()
        for _, pin_layer, b in pins:
            if pin_layer == layer:
                pin_area.insert(b.to_itype(dbu))
        blocked = pya.Region(metal.bbox()) - pin_area
        lines.append(f"    LAYER {layer} ;")
        for piece in blocked.decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids).each():
            lines.append(f"      {rect(piece.bbox().to_dtype(dbu))}")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]

    os.makedirs(LEF_OUTPUT, exist_ok=True)
    path = os.path.join(LEF_OUTPUT, cell.name + ".lef")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    print("wrote", path)


# ==============================================================================
# Output
# ==============================================================================

if __name__ == "__main__":
    blocks = {}
    for module in (input_buffer, sample_switch, output_buffer, clock_buffer, clock_input, bias_cell):
        blocks[module.__name__] = module.draw()
        write(blocks[module.__name__])
    top, outline, pins = track_hold(blocks)

    # The macro's lower left corner is its origin
    shift = pya.DTrans(-outline.left, -outline.bottom)
    top.transform(shift)
    outline = shift * outline
    pins = [(net, layer, shift * b) for net, layer, b in pins]
    write(top)
    lef(top, outline, pins)
