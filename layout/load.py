"""Collector loads and cascodes (ip/load.spice), drawn with klayout.db; writes build/gds/load.gds."""

from canvas import ROOT, Canvas

GDS = ROOT / "build/gds/load.gds"

# resistor row, in um
PITCH = 2.4
ORDER = "ABBA" * 5
DUMMIES = (-2, -1, len(ORDER), len(ORDER) + 1)
LENGTH = 96.0
PAD = 0.28  # end pad centre beyond the body
PAD_HALF = 0.48
TRACK = 1.2  # links between units that are not neighbours, beyond the pads

# cascode row above the resistors
DEVICE_PITCH = 3.0
DEVICE_Y = 102.0
STRIPS = (0.15, 1.53)  # source and drain Metal1 of the unit, from its origin
GATE_Y = -0.48
D2_Y, D1_Y = 99.0, 100.0
RING = 2.5  # guard ring centre beyond the dummies
RING_TOP = DEVICE_Y + 7.0
PORT_Y = RING_TOP + 2.0

canvas = Canvas("load")
layout, top = canvas.layout, canvas.top
box, wire, via, label, place, pcell = canvas.box, canvas.wire, canvas.via, canvas.label, canvas.place, canvas.pcell

rppd = pcell("rppd", w="1u", l="96u", b=0)
nmos = pcell("nmosHV", w="4u", l="1u", ng=1)


def column_x(column):
    return column * PITCH


def pad_y(side, track=0.0):
    return LENGTH + PAD + track if side == "top" else -PAD - track


# loads in ABBA order, each chain joined alternately at the top and bottom
# Neighbours are joined by a Metal1 bar between their pads, the others by a Metal1 track
# further out; the tracks of one chain always span the bars of the other, so nothing crosses.
ends = {}
for chain in "AB":
    columns = [column for column, unit in enumerate(ORDER) if unit == chain]
    side = "top"
    for previous, column in zip([None] + columns, columns):
        place(rppd, column_x(column) - 0.5, 0.0)
        if previous is not None:
            if column - previous == 1:
                box("m1", column_x(previous), pad_y(side) - 0.15, column_x(column), pad_y(side) + 0.15)
            else:
                wire("m1", [(column_x(previous), pad_y(side)), (column_x(previous), pad_y(side, TRACK)),
                            (column_x(column), pad_y(side, TRACK)), (column_x(column), pad_y(side))])
        side = "bottom" if side == "top" else "top"
    ends[chain] = (columns[0], columns[-1])

# shorted dummies, tied to the guard ring
left, right = column_x(min(DUMMIES)) - RING, column_x(max(DUMMIES)) + RING
for column in DUMMIES:
    place(rppd, column_x(column) - 0.5, 0.0)
    wire("m1", [(column_x(column), pad_y("bottom")), (column_x(column), pad_y("top"))], 0.8)
    outside = left if column < 0 else right
    for side in ("top", "bottom"):
        box("m1", outside, pad_y(side) - 0.15, column_x(column), pad_y(side) + 0.15)

# VDD at the first unit of each chain, D1 and D2 from the last
first_a, last_a = ends["A"]
first_b, last_b = ends["B"]
box("m1", column_x(first_a), pad_y("top") - 0.15, column_x(first_b), pad_y("top") + 0.15)
vdd_x = (column_x(first_a) + column_x(first_b)) / 2
riser = pad_y("top", 2.0)
wire("m1", [(vdd_x, pad_y("top")), (vdd_x, riser)])
via(vdd_x, riser)
wire("m2", [(vdd_x, riser), (vdd_x, PORT_Y)])
label("m2", "VDD", vdd_x, PORT_Y - 0.5)

# cascodes with the gate diode between them, MC1 and MC2 mirrored about MG
middle = column_x((len(ORDER) - 1) / 2)
origins = {name: middle - 0.84 + shift * DEVICE_PITCH for name, shift in (("MC2", -1), ("MG", 0), ("MC1", 1))}
for x in origins.values():
    place(nmos, x, DEVICE_Y)
    box("poly", x + 0.34, DEVICE_Y + GATE_Y - 0.3, x + 1.34, DEVICE_Y - 0.18)
    box("cont", x + 0.76, DEVICE_Y + GATE_Y - 0.08, x + 0.92, DEVICE_Y + GATE_Y + 0.08)
box("tgo", origins["MC2"] - 0.27, DEVICE_Y + GATE_Y - 0.6, origins["MC1"] + 1.95, DEVICE_Y + 4.52)
wire("m1", [(origins["MC2"] + 0.84, DEVICE_Y + GATE_Y), (origins["MC1"] + 0.84, DEVICE_Y + GATE_Y)])

strips = {"D2": origins["MC2"] + STRIPS[0], "C2": origins["MC2"] + STRIPS[1],
          "VREF": origins["MG"] + STRIPS[0], "VCG": origins["MG"] + STRIPS[1],
          "C1": origins["MC1"] + STRIPS[0], "D1": origins["MC1"] + STRIPS[1]}
box("m1", strips["VCG"] - 0.08, DEVICE_Y + GATE_Y, strips["VCG"] + 0.08, DEVICE_Y)
for net, x in strips.items():
    box("m1", x - 0.08, DEVICE_Y, x + 0.08, DEVICE_Y + 5.0)
    via(x, DEVICE_Y + 5.0)
    wire("m2", [(x, DEVICE_Y + 5.0), (x, PORT_Y)])
    label("m2", net, x, PORT_Y - 0.5)

# D1 and D2 from the loads' last units on Metal2, D1 above D2
for net, column, height in (("D1", last_a, D1_Y), ("D2", last_b, D2_Y)):
    x = column_x(column)
    wire("m1", [(x, pad_y("top")), (x, riser)])
    via(x, riser)
    wire("m2", [(x, riser), (x, height), (strips[net], height), (strips[net], DEVICE_Y + 5.0)])

# substrate guard ring (VSS)
bottom = pad_y("bottom", TRACK + 2.5)
for half, layer in ((0.4, "activ"), (0.6, "psd"), (0.4, "m1")):
    box(layer, left - half, bottom - half, right + half, bottom + half)
    box(layer, left - half, RING_TOP - half, right + half, RING_TOP + half)
    box(layer, left - half, bottom - half, left + half, RING_TOP + half)
    box(layer, right - half, bottom - half, right + half, RING_TOP + half)
for step in range(int(right - left) - 1):
    x = left + 1.0 + step
    for y in (bottom, RING_TOP):
        box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
for step in range(int(RING_TOP - bottom) - 1):
    y = bottom + 1.0 + step
    for x in (left, right):
        box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
label("m1", "VSS", left, (bottom + RING_TOP) / 2)

GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))
size = top.dbbox()
print(f"load: {size.width():.1f} x {size.height():.1f} um")
