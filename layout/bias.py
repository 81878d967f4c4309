"""Layout of the bias block (ip/bias.spice), drawn with klayout.db; writes build/gds/bias.gds."""

from canvas import ROOT, Canvas

GDS = ROOT / "build/gds/bias.gds"

# resistor rows, in um: the reference string below, the divider above it shifted by one column
PITCH = 2.0
LENGTH = 96.0
REFERENCE_Y = 0.0
DIVIDER_Y = LENGTH + 6.0
DIVIDER_SHIFT = 1
NEAR, FAR = 1.0, 2.0  # track distance beyond a resistor's end pad (Rb near, Ra far)
RA_PLACES = (3, 11, 19)  # among the divider's 23 places, symmetric about the middle one

# transistors: the PMOS pair and the NMOS pair side by side under the reference string
DEVICE_Y = -8.0
PMOS_X = 28.0
PMOS_STEP = 6.5
NMOS_X = 44.0
NMOS_STEP = 4.0
LINK_Y = -2.0  # Metal2 row for PC, VCG and NB
VDD_Y = -7.5

# VSS guard ring
RING_LEFT, RING_RIGHT = -2.5, 55.5
RING_BOTTOM, RING_TOP = -11.0, DIVIDER_Y + LENGTH + 0.28 + FAR + 2.5
EDGE_LEFT, EDGE_RIGHT = RING_LEFT - 1.0, RING_RIGHT + 1.0

canvas = Canvas("bias")
layout, top = canvas.layout, canvas.top
box, wire, via, label, place, pcell = canvas.box, canvas.wire, canvas.via, canvas.label, canvas.place, canvas.pcell


def contact(x, y):
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


rppd = pcell("rppd", w="1u", l="96u", b=0)
nmos = pcell("nmosHV", w="4u", l="2u", ng=1)
pmos = pcell("pmosHV", w="2u", l="4u", ng=1)


# rppd units: body from y to y + 96, end pads centred 0.28 beyond it
def column_x(column, row_y):
    shift = DIVIDER_SHIFT if row_y == DIVIDER_Y else 0
    return (column + shift) * PITCH + 0.5


def end_y(row_y, side, track=0.0):
    return row_y + LENGTH + 0.28 + track if side == "top" else row_y - 0.28 - track


def resistor(column, row_y):
    place(rppd, column_x(column, row_y) - 0.5, row_y)


def dummy(column, row_y, ring_x):
    """A unit with both ends on one Metal1 strip, tied to the ring at both ends."""
    resistor(column, row_y)
    x = column_x(column, row_y)
    wire("m1", [(x, end_y(row_y, "top")), (x, end_y(row_y, "bottom"))], 0.8)
    for side in ("top", "bottom"):
        box("m1", x, end_y(row_y, side) - 0.15, ring_x, end_y(row_y, side) + 0.15)


def stub(column, row_y, side, track):
    """Metal1 from an end pad out to its track, with a via to Metal2 there."""
    x = column_x(column, row_y)
    wire("m1", [(x, end_y(row_y, side)), (x, end_y(row_y, side, track))], 0.8)
    via(x, end_y(row_y, side, track))
    return x, end_y(row_y, side, track)


# divider: 23 places between one dummy a side; Ra's three units on the far tracks from VREF
# (bottom) to VB (top), Rb's twenty on the near tracks from VB leftwards to VSS
dummy(0, DIVIDER_Y, RING_LEFT)
dummy(24, DIVIDER_Y, RING_RIGHT)
ra_ends = []
side = "bottom"
for place_index in RA_PLACES:
    column = place_index + 1
    resistor(column, DIVIDER_Y)
    entry = stub(column, DIVIDER_Y, side, FAR)
    side = "top" if side == "bottom" else "bottom"
    ra_ends.append((entry, stub(column, DIVIDER_Y, side, FAR)))
for (_, exit_point), (entry, _) in zip(ra_ends, ra_ends[1:]):
    wire("m2", [exit_point, entry])

rb_columns = [place_index + 1 for place_index in reversed(range(23)) if place_index not in RA_PLACES]
side = "top"
previous = None
for number, column in enumerate(rb_columns, 1):
    resistor(column, DIVIDER_Y)
    entry = stub(column, DIVIDER_Y, side, NEAR)
    if previous:
        wire("m2", [previous, entry])
    else:
        vb_entry = entry
    side = "top" if side == "bottom" else "bottom"
    previous = stub(column, DIVIDER_Y, side, NEAR) if number < len(rb_columns) else None

# XRB20 ends on the top pad beside the left dummy
box("m1", column_x(0, DIVIDER_Y), end_y(DIVIDER_Y, "top") - 0.15, column_x(1, DIVIDER_Y),
    end_y(DIVIDER_Y, "top") + 0.15)

# VB from XRA3's top end along the far track to XRB1, and out to the right edge
vb_x, vb_y = ra_ends[-1][1]
wire("m2", [(vb_x, vb_y), (EDGE_RIGHT, vb_y)])
wire("m2", [(vb_entry[0], vb_y), vb_entry])
label("m2", "VB", EDGE_RIGHT - 0.5, vb_y)

# reference string: 25 units between one dummy a side, joined pad to pad on Metal1,
# from VREF at the top of column 1 to NB at the bottom of column 25
dummy(0, REFERENCE_Y, RING_LEFT)
dummy(26, REFERENCE_Y, RING_RIGHT)
side = "bottom"
for column in range(1, 26):
    resistor(column, REFERENCE_Y)
    if column < 25:
        y = end_y(REFERENCE_Y, side)
        box("m1", column_x(column, REFERENCE_Y) - 0.48, y - 0.15, column_x(column + 1, REFERENCE_Y) + 0.48, y + 0.15)
    side = "top" if side == "bottom" else "bottom"

# VREF: one Metal2 line from the left edge to XRA1's bottom end, down to XRR1's top end
vref_x, vref_y = ra_ends[0][0]
x = column_x(1, REFERENCE_Y)
wire("m1", [(x, end_y(REFERENCE_Y, "top")), (x, vref_y)], 0.8)
via(x, vref_y)
wire("m2", [(EDGE_LEFT, vref_y), (vref_x, vref_y)])
label("m2", "VREF", EDGE_LEFT + 0.5, vref_y)


# transistors, each placed by its active area's lower left corner; the kit's PCell puts the
# source strip at +0.15 and the drain strip at the far end less 0.15
def source_x(x):
    return x + 0.15


def drain_x(x, length):
    return x + length + 0.53


def strip(x, y1, y2):
    box("m1", x - 0.08, y1, x + 0.08, y2)


def gate_bar(x1, x2, y, contact_x):
    """Poly across both gates above the active areas, with one contact at contact_x."""
    box("poly", x1, y + 0.18, x2, y + 0.62)
    contact(contact_x, y + 0.4)
    box("m1", contact_x - 0.2, y + 0.2, contact_x + 0.2, y + 0.6)


# PMOS pair: XMPG left, XMPC right, gates joined, XMPC diode connected
xmpg, xmpc = PMOS_X, PMOS_X + PMOS_STEP
pmos_y = DEVICE_Y + 2.0
for x in (xmpg, xmpc):
    place(pmos, x, pmos_y)
gate_bar(xmpg + 0.34, drain_x(xmpc, 4.0) + 0.2, pmos_y + 2.0, drain_x(xmpc, 4.0))
strip(drain_x(xmpc, 4.0), pmos_y + 2.0, LINK_Y)
via(drain_x(xmpc, 4.0), LINK_Y)
strip(drain_x(xmpg, 4.0), pmos_y + 2.0, LINK_Y)
via(drain_x(xmpg, 4.0), LINK_Y)

# VDD: sources and an n-well tie on one Metal1 rail, out to the left edge on Metal2
for x in (xmpg, xmpc):
    strip(source_x(x), pmos_y, VDD_Y)
tie_left, tie_right = xmpg - 0.3, drain_x(xmpc, 4.0) + 0.3
box("activ", tie_left, VDD_Y - 0.3, tie_right, VDD_Y + 0.3)
box("m1", tie_left, VDD_Y - 0.2, tie_right, VDD_Y + 0.2)
for step in range(int((tie_right - tie_left - 0.2) / 0.5) + 1):
    contact(tie_left + 0.2 + step * 0.5, VDD_Y)
box("nwell", tie_left - 0.62, VDD_Y - 0.92, tie_right + 0.62, pmos_y + 3.24)
box("tgo", tie_left - 0.62, VDD_Y - 0.92, tie_right + 0.62, pmos_y + 3.24)
via(tie_left + 0.2, VDD_Y)
wire("m2", [(EDGE_LEFT, VDD_Y), (tie_left + 0.2, VDD_Y)])
label("m2", "VDD", EDGE_LEFT + 0.5, VDD_Y)

# NMOS pair: XMNC left, XMNR right, gates joined, XMNR diode connected from NB
xmnc, xmnr = NMOS_X, NMOS_X + NMOS_STEP
for x in (xmnc, xmnr):
    place(nmos, x, DEVICE_Y)
    strip(source_x(x), DEVICE_Y, RING_BOTTOM)
gate_bar(xmnc + 0.34, drain_x(xmnr, 2.0) + 0.2, DEVICE_Y + 4.0, drain_x(xmnr, 2.0))
box("tgo", xmnc - 0.27, DEVICE_Y - 0.52, drain_x(xmnr, 2.0) + 0.62, DEVICE_Y + 4.92)
strip(drain_x(xmnc, 2.0), DEVICE_Y + 4.0, LINK_Y)
via(drain_x(xmnc, 2.0), LINK_Y)

# PC, VCG and NB on the Metal2 row under the reference string
wire("m2", [(drain_x(xmpc, 4.0), LINK_Y), (drain_x(xmnc, 2.0), LINK_Y)])
wire("m2", [(EDGE_LEFT, LINK_Y), (drain_x(xmpg, 4.0), LINK_Y)])
label("m2", "VCG", EDGE_LEFT + 0.5, LINK_Y)
nb_x = column_x(25, REFERENCE_Y)
wire("m1", [(nb_x, end_y(REFERENCE_Y, "bottom")), (nb_x, LINK_Y)], 0.4)
box("m1", nb_x - 0.2, DEVICE_Y + 4.2, drain_x(xmnr, 2.0) + 0.2, LINK_Y)
strip(drain_x(xmnr, 2.0), DEVICE_Y + 4.0, DEVICE_Y + 4.6)
via(nb_x, LINK_Y)
wire("m2", [(nb_x, LINK_Y), (EDGE_RIGHT, LINK_Y)])
label("m2", "NB", EDGE_RIGHT - 0.5, LINK_Y)

# VSS guard ring, a p+ tie with contacts every um
for layer, half in (("activ", 0.4), ("psd", 0.6), ("m1", 0.4)):
    box(layer, RING_LEFT - half, RING_BOTTOM - half, RING_RIGHT + half, RING_BOTTOM + half)
    box(layer, RING_LEFT - half, RING_TOP - half, RING_RIGHT + half, RING_TOP + half)
    box(layer, RING_LEFT - half, RING_BOTTOM - half, RING_LEFT + half, RING_TOP + half)
    box(layer, RING_RIGHT - half, RING_BOTTOM - half, RING_RIGHT + half, RING_TOP + half)
for step in range(int(RING_RIGHT - RING_LEFT)):
    x = RING_LEFT + 0.5 + step
    contact(x, RING_BOTTOM)
    contact(x, RING_TOP)
for step in range(int(RING_TOP - RING_BOTTOM)):
    y = RING_BOTTOM + 0.5 + step
    contact(RING_LEFT, y)
    contact(RING_RIGHT, y)
label("m1", "VSS", RING_LEFT, (RING_BOTTOM + RING_TOP) / 2)

GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))
box_um = top.dbbox()
print(f"bias: {box_um.width():.1f} x {box_um.height():.1f} um")
