import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ["KLAYOUT_PATH"] = KIT
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/aalder_rect.gds"

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
         "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "nBuLay": (32, 0), "Substrate": (40, 0), "ThickGateOx": (44, 0),
         "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
CUT = {"Cont": (0.16, 0.2, 0.07), "Via1": (0.19, 0.29, 0.06), "Via2": (0.19, 0.29, 0.06), "Via3": (0.19, 0.29, 0.06),
       "Via4": (0.19, 0.29, 0.06), "TopVia1": (0.42, 0.42, 0.42)}  # size, space, enclosure
GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("aalder_rect")


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def cuts(cell, layer, x1, y1, x2, y2, space=None):
    size, least, enclosure = CUT[layer]
    space = space or least
    x1, y1, x2, y2 = x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure
    columns, rows = int((x2 - x1 + space) // (size + space)), int((y2 - y1 + space) // (size + space))
    assert columns > 0 and rows > 0, f"no room for {layer} in {x1, y1, x2, y2}"
    left = snap((x1 + x2 - columns * (size + space) + space) / 2)
    bottom = snap((y1 + y2 - rows * (size + space) + space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


PCELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(name, "SG13_dev", dict(params))
    return PCELLS[key]


def place(cell, child, x=0, y=0, quarter_turns=0, mirror=False):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(quarter_turns, mirror, snap(x), snap(y))))


def stack(cell, lower, upper, x, y):
    place(cell, pcell("via_stack", b_layer=lower, t_layer=upper, vn_columns=2, vn_rows=2), x, y)


STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4", "TopMetal1": "TopVia1"}


def slab(cell, layers, x1, y1, x2, y2, space=None, around=None):
    """A box on each layer, with cuts between every two layers that are next to each other in the stack.
    On the layer named by around, only the parts of the box 0.6 um clear of that layer's shapes, and wide
    enough for cuts, are drawn."""
    box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    pieces = {}
    for layer in layers:
        pieces[layer] = [box]
        if layer == around:
            others = db.Region(cell.begin_shapes_rec(layout.layer(*LAYER[layer]))).sized(600)
            free = [part for polygon in (db.Region(box.to_itype(layout.dbu)) - others).each()
                    for part in polygon.decompose_trapezoids()]
            assert all(part.is_box() for part in free), f"{layer} crossings leave more than boxes in {box}"
            free = [part.bbox().to_dtype(layout.dbu) for part in free]
            pieces[layer] = [part for part in free if min(part.width(), part.height()) >= 2.0]
        for part in pieces[layer]:
            rect(cell, layer, part.left, part.bottom, part.right, part.top)

    # Cuts stay 0.25 um inside, so that the arrays of two slabs that abut keep apart. Long runs take
    # sparse arrays, since full ones there would add little but extraction time.
    for lower, upper in zip(layers, layers[1:]):
        if STACK.index(upper) != STACK.index(lower) + 1:
            continue
        for a in pieces[lower]:
            for b in pieces[upper]:
                both = a & b
                if not both.empty() and min(both.width(), both.height()) >= 2.0:
                    cuts(cell, VIA_BELOW[upper], both.left + 0.25, both.bottom + 0.25, both.right - 0.25, both.top - 0.25, space)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(LAYER[layer][0], 25)).insert(db.DText(text, snap(x), snap(y)))


# SIZES

UNIT = pcell("cmim", w="10u", l="20u")
PITCH_X, PITCH_Y = 12.0, 27.2     # 0.8 um between bottom plates, 6 um channels for two buses
SPINE = 2.0
DUMMY_GAP = 16.0                  # dummy column pitch, leaves room for the spine at TopMetal1 spacing
TAB = 3.0
BUS = 1.5                         # bottom-plate buses carry the capacitor current only, under 0.5 mA
COLLECTOR, LINE, LINE_PITCH = 2.0, 3.0, 5.0
# The pass devices carry peaks near 10 mA, so every high-current path is stacked from Metal2 or Metal3
# up to TopMetal1. The RF rails are 12 um wide from the far NMOS finger to the far PMOS finger. VSTORE
# runs over the top of its ring and VSS along the bottom of the substrate ring, and both pins sit at the
# middle, so that the two devices of a side see the same path. With the kit's typical 88 mohm/sq on
# Metal2 to Metal5, 18 mohm/sq on TopMetal1, 110 mohm/sq on Metal1, 9 ohm a Via1 to Via4 cut and
# 2.2 ohm a TopVia1 cut, the estimate from each pin to the far finger, with the finger stubs in
# parallel, is:
#   RF_P or RF_N to its NMOS    0.25 ohm
#   RF_P or RF_N to its PMOS    0.41 ohm
#   VSTORE to either PMOS       0.41 ohm
#   VSS to either NMOS          0.40 ohm
# The kit's highest sheet and cut resistances raise these to 0.44 to 0.58 ohm. The PCells' own 0.16 um
# Metal1 along each 20 um finger is not counted. Every space beside the wide metal is at least 0.6 um.
RAIL = 5.0                        # RF rails where they only reach the band lines
RF_STACK = 12.0
STRAP = 30.0                      # height of the NMOS source straps
SPARSE = 1.0                      # cut space in long stacked runs
BAND = 100.0                      # first band line above and below each block centre
DEVICE_X = -145.0                 # origin of the left pass devices, whose drain bars lie under the RF rails
BLOCK_GAP = 2 * BAND + 5 * LINE_PITCH
WELL_X, WELL_Y = 162.5, 90.5      # centre line of the VSTORE ring
LINK_X, RING_X = 170.0, 183.5
VSS_INNER = LINK_X + 7.0
VSS_BOTTOM, VSS_EDGE = -155.0, -BAND - 5 * LINE_PITCH - 4.0

SIDES = {
    "n": dict(device=("nmosHV", "400u", "0.45u", "20"), tap="ptap1", columns=7, inputs=(2, 4), spare=True,
              resistor=dict(w="0.5u", l="66.045u", b="11")),
    "p": dict(device=("pmosHV", "1000u", "0.4u", "50"), tap="ntap1", columns=14, inputs=(3, 5, 8, 10), spare=False,
              resistor=dict(w="0.5u", l="56.1u", b="5")),
}


def tap_ring(cell, tap, x1, y1, x2, y2, opening=None):
    """A 1 um ring of kit taps. Plain layers join the sides, so that no two taps' contacts meet at a corner."""
    tops = [(x1, opening[0]), (opening[1], x2)] if opening else [(x1, x2)]
    sides = [(x1, y1, x2, y1 + 1), (x1, y1, x1 + 1, y2), (x2 - 1, y1, x2, y2)] + [(a, y2 - 1, b, y2) for a, b in tops]
    for left, bottom, right, top_y in sides:
        rect(cell, "Activ", left, bottom, right, top_y)
        rect(cell, "Metal1", left + 0.08, bottom + 0.08, right - 0.08, top_y - 0.08)
        grow = 0.03 if tap == "ptap1" else 0.24
        rect(cell, "pSD" if tap == "ptap1" else "nBuLay", left - grow, bottom - grow, right + grow, top_y + grow)
        if right - left > top_y - bottom:
            place(cell, pcell(tap, w=f"{right - left - 1.0:.3f}u", l="1u"), left + 0.5, bottom)
        else:
            place(cell, pcell(tap, w="1u", l=f"{top_y - bottom - 3.0:.3f}u"), left, bottom + 1.5)
    if opening:
        rect(cell, "Activ", opening[0], y2 - 1, opening[1], y2)
        if tap == "ptap1":
            rect(cell, "pSD", opening[0], y2 - 1.03, opening[1], y2 + 0.03)


# DUMMY UNITS

DUMMY_TIE = pcell("ptap1", w="1u", l="1u")


def dummy(tab_up):
    """A unit with both plates on a local substrate tie."""
    cell = layout.create_cell("dummy_end" if tab_up else "dummy_side")
    place(cell, UNIT)
    if tab_up:
        x, y = 5.0, 20.6 + TAB / 2 - 0.2
        rect(cell, "Metal5", x - TAB / 2, 20.0, x + TAB / 2, 20.6 + TAB)
        rect(cell, "TopMetal1", x - TAB / 2, 19.0, x + TAB / 2, 20.6 + TAB)
    else:
        x, y = -0.6 - TAB / 2 + 0.2, 10.0
        rect(cell, "Metal5", -0.6 - TAB, y - TAB / 2, 0.0, y + TAB / 2)
        rect(cell, "TopMetal1", -0.6 - TAB, y - TAB / 2, 0.5, y + TAB / 2)
    stack(cell, "Metal1", "TopMetal1", x, y)
    place(cell, DUMMY_TIE, x - 0.5, y - 0.5)
    return cell


DUMMY_END, DUMMY_SIDE = dummy(True), dummy(False)


# PASS DEVICE

def device(side):
    """One pass device with its gate strap at the top, drain and source bars below, and its tap ring."""
    model, width, length, fingers = SIDES[side]["device"]
    cell = layout.create_cell(f"pass_{side}")
    mos = pcell(model, w=width, l=length, ng=fingers)
    place(cell, mos)
    stripes = sorted(db.Region(mos.begin_shapes_rec(layout.layer(*LAYER["Metal1"]))).each(), key=lambda p: p.bbox().left)
    gates = [p.bbox().to_dtype(layout.dbu) for p in db.Region(mos.begin_shapes_rec(layout.layer(*LAYER["GatPoly"]))).each()]
    active = db.Region(mos.begin_shapes_rec(layout.layer(*LAYER["Activ"]))).bbox().to_dtype(layout.dbu)
    span, middle = active.right, active.right / 2

    # gate strap
    for gate in gates:
        rect(cell, "GatPoly", gate.left, gate.top - 0.01, gate.right, 20.68)
    left, right = min(g.left for g in gates), max(g.right for g in gates)
    rect(cell, "GatPoly", left, 20.68, right, 21.18)
    rect(cell, "Metal1", left, 20.68, right, 21.18)
    cuts(cell, "Cont", left, 20.68, right, 21.18)
    rect(cell, "Metal1", middle - 0.4, 21.0, middle + 0.4, 23.0)
    stack(cell, "Metal1", "TopMetal1", middle, 22.5)
    oxide = db.Region(mos.begin_shapes_rec(layout.layer(*LAYER["ThickGateOx"]))).bbox().to_dtype(layout.dbu)
    rect(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, 21.6)

    # drain and source bars
    # The 0.36 um neck clears the poly end caps. Below it each stub leaves 0.24 um to its neighbours,
    # just over the 0.22 um wide-metal space.
    pitch = stripes[1].bbox().center().x * layout.dbu - stripes[0].bbox().center().x * layout.dbu
    stub = snap(pitch - 0.24)
    for n, stripe in enumerate(stripes):
        centre, end = stripe.bbox().to_dtype(layout.dbu).center().x, -6.3 if n % 2 else -11.6
        rect(cell, "Metal1", centre - 0.18, -0.45, centre + 0.18, 0.0)
        rect(cell, "Metal1", centre - stub / 2, end, centre + stub / 2, -0.4)
        if n % 2:
            cuts(cell, "Via1", centre - stub / 2, -6.3, centre + stub / 2, -1.0)
    rect(cell, "Metal2", -0.5, -6.5, span + 0.5, -1.0)
    rect(cell, "Metal1", -2.0, -11.6, span + 2.0, -7.5)
    rect(cell, "Metal2", -0.5, -11.5, span + 0.5, -7.5)
    cuts(cell, "Via1", -0.5, -11.5, span + 0.5, -7.5)

    # tap ring, opened on Metal1 where the floating gate leaves
    tap_ring(cell, SIDES[side]["tap"], -2.5, -12.5, span + 2.5, 24.5, (middle - 2.5, middle + 2.5))
    return cell, span


# LEG

def leg(side):
    """The left leg of a side around its array centre. The right leg is the same cell turned half a turn."""
    spec = SIDES[side]
    cell = layout.create_cell(f"leg_{side}")
    columns = spec["columns"]
    x0 = -(columns - 1) / 2 * PITCH_X - 5.0
    unit_x = [x0 + j * PITCH_X for j in range(columns)]
    row_y = {r: (2.5 - r) * PITCH_Y - 10.0 for r in range(6)}  # bottom of each row's MIM
    left_dummy, right_dummy = x0 - DUMMY_GAP, unit_x[-1] + DUMMY_GAP
    left_tab, right_tab = left_dummy - 0.6 - TAB, right_dummy + 10.6 + TAB

    # dummy ring: top row and left column; the other leg completes it
    for x in [left_dummy, *unit_x, right_dummy]:
        place(cell, DUMMY_END, x, row_y[0])
    for r in range(1, 5):
        place(cell, DUMMY_SIDE, left_dummy, row_y[r])

    # units of rows 1 and 3, buses and collectors
    spine_x = x0 - 0.04 - 1.64 - SPINE
    for r, up in ((1, True), (3, False)):
        used = columns - (1 if spec["spare"] and r == 3 else 0)
        y = row_y[r]
        edge = y + 20.6 if up else y - 0.6
        sign = 1 if up else -1
        buses = [edge + sign * (1.0 + k * (BUS + 1.0)) for k in range(2)]  # near edge of each bus: C_c, then C_in
        for j in range(used):
            place(cell, UNIT, unit_x[j], y)
            k = 1 if j in spec["inputs"] else 0
            far = buses[1] + sign * BUS
            rect(cell, "Metal5", unit_x[j] + 4.0, min(edge, far), unit_x[j] + 6.0, max(edge, far))
            near, outer = buses[k], buses[k] + sign * BUS
            cuts(cell, "Via4", unit_x[j] + 4.0, min(near, outer), unit_x[j] + 6.0, max(near, outer))
        if used < columns:
            place(cell, DUMMY_END, unit_x[-1], y)
        rect(cell, "TopMetal1", spine_x, y + 8.5, unit_x[used - 1] + 10.0, y + 11.5)

        # buses leave to the right above the array and to the left below it
        for k in range(2):
            low, high = sorted((buses[k], buses[k] + sign * BUS))
            if up:
                x = right_tab + 2.0 + 3.0 * k
                rect(cell, "Metal4", unit_x[0] + 4.0, low, x + COLLECTOR, high)
                band = BAND + (0 if k else LINE_PITCH)
                rect(cell, "Metal3", x, low, x + COLLECTOR, band + LINE / 2)
            else:
                x = left_tab - 2.0 - 3.0 * (k + 2) - COLLECTOR
                rect(cell, "Metal4", x, low, unit_x[used - 1] + 6.0, high)
                band = -(BAND + (5 if k else 1) * LINE_PITCH)
                rect(cell, "Metal3", x, band - LINE / 2, x + COLLECTOR, high)
            cuts(cell, "Via3", x, low, x + COLLECTOR, high)
            cuts(cell, "Via2", x, band - LINE / 2, x + COLLECTOR, band + LINE / 2)

    # floating gate spine and path to the gate strap, which faces the array
    rect(cell, "TopMetal1", spine_x, row_y[3] + 8.5, spine_x + SPINE, row_y[1] + 11.5)
    mos, span = DEVICES[side]
    place(cell, mos, DEVICE_X, span / 2, 3)
    gate_x = DEVICE_X + 22.5
    rect(cell, "TopMetal1", gate_x - 0.82, -1.0, spine_x + SPINE, 1.0)

    # R_Q above the path, its bias end routed up to the band
    resistor = pcell("rhigh", **spec["resistor"])
    heads = sorted(db.Region(resistor.begin_shapes_rec(layout.layer(*LAYER["Metal1"]))).each(), key=lambda p: p.bbox().left)
    route_x = DEVICE_X + 24.5 + 2.5
    resistor_x, resistor_y = route_x + 2.0, 3.0
    place(cell, resistor, resistor_x, resistor_y)
    bias, floating = (head.bbox().to_dtype(layout.dbu).moved(resistor_x, resistor_y) for head in (heads[0], heads[-1]))
    rect(cell, "Metal1", route_x - 0.4, bias.bottom, bias.right, bias.top)
    stack(cell, "Metal1", "Metal3", route_x, bias.center().y)
    band = BAND + 2 * LINE_PITCH
    rect(cell, "Metal3", route_x - COLLECTOR / 2, bias.center().y - 0.4, route_x + COLLECTOR / 2, band + LINE / 2)
    cuts(cell, "Via2", route_x - COLLECTOR / 2, band - LINE / 2, route_x + COLLECTOR / 2, band + LINE / 2)
    centre = floating.center().x
    rect(cell, "Metal1", centre - 0.25, 0.6, centre + 0.25, floating.top)
    stack(cell, "Metal1", "TopMetal1", centre, 1.0)
    return cell


DEVICES = {side: device(side) for side in SIDES}
LEGS = {side: leg(side) for side in SIDES}


# CORE

RAIL_X = -DEVICE_X + 3.75
BLOCKS = {"n": 0.0, "p": BLOCK_GAP}
for side, y in BLOCKS.items():
    place(top, LEGS[side], 0, y)
    place(top, LEGS[side], 0, y, 2)

# bands of lines between the blocks: (line y, net)
lines = [(BAND + k * LINE_PITCH, net) for k, net in enumerate(["RF_N", "VCN", "VBN", "VBP", "VCP", "RF_P"])]
lines += [(-BAND - k * LINE_PITCH, net) for k, net in ((0, "RF_P"), (1, "VCN"), (2, "VBN"), (5, "RF_N"))]
lines += [(BLOCK_GAP + BAND + k * LINE_PITCH, net) for k, net in ((0, "RF_N"), (1, "VCP"), (2, "VBP"), (5, "RF_P"))]
for y, net in lines:
    rect(top, "Metal2", -LINK_X - 6.0, y - LINE / 2, LINK_X + 6.0, y + LINE / 2)
low, high = min(y for y, _ in lines) - LINE / 2, max(y for y, _ in lines) + LINE / 2

# RF rails over the drain bars, and links of the bias and compensation lines
verticals = [(-RAIL_X, RAIL, "RF_P", low, high), (RAIL_X, RAIL, "RF_N", low, high)]
verticals += [(-LINK_X, COLLECTOR, "VBN", -BAND - 2 * LINE_PITCH, BAND + 2 * LINE_PITCH),
              (-LINK_X - 3.5, COLLECTOR, "VCN", -BAND - LINE_PITCH, BAND + LINE_PITCH),
              (LINK_X, COLLECTOR, "VBP", BAND + 3 * LINE_PITCH, BLOCK_GAP + BAND + 2 * LINE_PITCH),
              (LINK_X + 3.5, COLLECTOR, "VCP", BAND + 4 * LINE_PITCH, BLOCK_GAP + BAND + LINE_PITCH)]
for x, width, net, bottom, top_y in verticals:
    rect(top, "Metal3", x - width / 2, bottom - LINE / 2, x + width / 2, top_y + LINE / 2)
    for y, line_net in lines:
        if line_net == net:
            cuts(top, "Via2", x - width / 2, y - LINE / 2, x + width / 2, y + LINE / 2)

# drains to the rails, sources to their supply ring
SPANS = {side: DEVICES[side][1] for side in SIDES}
STACK_EDGE = RAIL_X - RAIL / 2 + RF_STACK + 1.75   # inner edge of the supply stacks beside the RF rails
for side, y in BLOCKS.items():
    span = SPANS[side]
    supply, reach = (STACK_EDGE, STRAP / 2) if side == "n" else (WELL_X - RAIL / 2, span / 2 - 0.5)
    for sign in (1, -1):
        rail = -sign * RAIL_X
        cuts(top, "Via2", rail - RAIL / 2, y - span / 2, rail + RAIL / 2, y + span / 2)
        x1, x2 = sorted((sign * (DEVICE_X - 7.5), -sign * supply))
        rect(top, "Metal2", x1, y - reach, x2, y + reach)

# wide RF rails, from the far NMOS finger to the far PMOS finger
# Full via arrays are kept to the ends, where the current changes layer.
n_end, p_end = SPANS["n"] / 2 + 10.0, BLOCK_GAP - SPANS["p"] / 2 - 10.0
for sign in (1, -1):
    x1, x2 = sorted((sign * (RAIL_X - RAIL / 2), sign * (RAIL_X - RAIL / 2 + RF_STACK)))
    for bottom, top_y, space in ((-SPANS["n"] / 2 - 1.0, n_end, None), (n_end, p_end, SPARSE),
                                 (p_end, BLOCK_GAP + SPANS["p"] / 2 + 1.0, None)):
        slab(top, ["Metal3", "Metal4", "Metal5", "TopMetal1"], x1, bottom, x2, top_y, space)


def ring(cell, tap, x, y, centre, width):
    """A tap ring of centre half-sizes x and y, with a Metal2 band of the given width over it."""
    tap_ring(cell, tap, -x - 0.5, centre - y - 0.5, x + 0.5, centre + y + 0.5)
    for sx in (-1, 1):
        rect(cell, "Metal2", sx * x - width / 2, centre - y - width / 2, sx * x + width / 2, centre + y + width / 2)
        cuts(cell, "Via1", sx * x - 0.42, centre - y + 0.5, sx * x + 0.42, centre + y - 0.5)
    for sy in (-1, 1):
        rect(cell, "Metal2", -x - width / 2, centre + sy * y - width / 2, x + width / 2, centre + sy * y + width / 2)
        cuts(cell, "Via1", -x + 0.5, centre + sy * y - 0.42, x - 0.5, centre + sy * y + 0.42)


# VSTORE ring and well of the high side, opened around the dummies' substrate ties
ring(top, "ntap1", WELL_X, WELL_Y, BLOCK_GAP, RAIL)
edge = 0.5 + 0.24
well = db.Region(db.DBox(-WELL_X - edge, BLOCK_GAP - WELL_Y - edge, WELL_X + edge, BLOCK_GAP + WELL_Y + edge).to_itype(layout.dbu))
ties = top.begin_shapes_rec(layout.layer(*LAYER["Activ"]))
ties.unselect_all_cells()
ties.select_cells([DUMMY_TIE.cell_index()])
top.shapes(layout.layer(*LAYER["NWell"])).insert(well - (db.Region(ties) & well).sized(1200))

# substrate ring of the core
ring(top, "ptap1", RING_X, BLOCK_GAP / 2 + BAND + 5 * LINE_PITCH + 12.0, BLOCK_GAP / 2, 6.0)

# VSTORE stacked down the sides to the PMOS sources and over the top of its ring
well_side = WELL_X - RAIL / 2
edge_low, edge_high = BLOCK_GAP + WELL_Y - 6.5, BLOCK_GAP + WELL_Y + 6.0
for sign in (1, -1):
    x1, x2 = sorted((sign * well_side, sign * (VSS_INNER - 1.75)))
    slab(top, STACK[1:], x1, BLOCK_GAP - SPANS["p"] / 2 - 5.0, x2, edge_high, around="Metal3")
for left, right, space in ((-well_side, -20.0, SPARSE), (-20.0, 20.0, None), (20.0, well_side, SPARSE)):
    slab(top, STACK[1:], left, edge_low, right, edge_high, space, around="Metal3")

# VSS stacked along the bottom of its ring and up the sides to the NMOS sources
outer = RING_X + 3.0
for left, right, space in ((-outer, -20.0, SPARSE), (-20.0, 20.0, None), (20.0, outer, SPARSE)):
    slab(top, STACK[1:], left, VSS_BOTTOM, right, VSS_EDGE, space)
for sign in (1, -1):
    x1, x2 = sorted((sign * VSS_INNER, sign * outer))
    slab(top, STACK[1:], x1, VSS_EDGE, x2, STRAP / 2, SPARSE)
    x1, x2 = sorted((sign * VSS_INNER, sign * STACK_EDGE))
    slab(top, STACK[2:], x1, VSS_EDGE, x2, -STRAP / 2, SPARSE, around="Metal3")
    slab(top, STACK[1:], x1, -STRAP / 2, x2, STRAP / 2, around="Metal3")


# PORTS
label(top, "Metal3", "RF_P", -RAIL_X, 0.0)
label(top, "Metal3", "RF_N", RAIL_X, 0.0)
label(top, "Metal2", "VSS", 0.0, (VSS_BOTTOM + VSS_EDGE) / 2)
label(top, "Metal2", "VSTORE", 0.0, (edge_low + edge_high) / 2)
for y, net in lines[1:5]:
    label(top, "Metal2", net, 0.0, y)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
