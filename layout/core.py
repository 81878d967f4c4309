"""Common-centroid layout of the Brokaw core (ip/core.spice), drawn with klayout.db.

Writes build/gds/core.gds and build/layout/core_positions.json (device centres in um from the
pair's centre, for the heating map)."""

import json

import klayout.db as db

from canvas import METALS, PDK, ROOT, VIAS, Canvas
GDS = ROOT / "build/gds/core.gds"
POSITIONS = ROOT / "build/layout/core_positions.json"

# pair array and heaters, in um
PITCH = 9.0
Q1_PLACES = [(-2.5, 0.5), (-0.5, -2.5), (0.5, 2.5), (2.5, -0.5)]
NEAR_DISTANCE = 40.5
NEAR_OFFSETS = (15.055, 24.0)
HEATER_DISTANCE = 48.5
HEATER_OFFSET = 22.615
DRIVER = (0.0, 300.0)
GUARD = 36.5
HC_RING = HEATER_DISTANCE + 5.0
VSSH_RING = HEATER_DISTANCE + 10.0

# resistor rows and tap switches
RES_PITCH = 3.4
RES_TOP = -VSSH_RING - 19.5
ROW_PITCH = 18.6
R1_COLUMNS = (2, 7, 12, 17, 22, 27)
COLUMNS = 30
NEAR, FAR = 1.0, 2.0  # track distance beyond a resistor's ends (R2 near, R1 far)
FEED_E2, FEED_E = -VSSH_RING - 2.0, -VSSH_RING - 4.0

canvas = Canvas("core")
layout, top = canvas.layout, canvas.top
box, wire, stack, label, place, pcell = canvas.box, canvas.wire, canvas.stack, canvas.label, canvas.place, canvas.pcell


# cut size, cuts a side and pitch, and pad half widths, for the heaters' current
CUTS = {"via1": (0.19, 3, 0.5), "via2": (0.19, 3, 0.5), "via3": (0.19, 3, 0.5), "via4": (0.19, 3, 0.5),
        "tv1": (0.42, 2, 0.84), "tv2": (0.9, 1, 0.0)}
PADS = {"m1": 0.8, "m2": 0.8, "m3": 0.8, "m4": 0.8, "m5": 0.8, "tm1": 1.2, "tm2": 1.2}


def array(x, y, lower, upper):
    """Stacked via arrays for a few mA: nine cuts a level below Metal5, four TopVia1, one TopVia2."""
    for below, cut, above in VIAS[METALS.index(lower):METALS.index(upper)]:
        size, count, pitch = CUTS[cut]
        for metal in (below, above):
            box(metal, x - PADS[metal], y - PADS[metal], x + PADS[metal], y + PADS[metal])
        for i in range(count):
            for j in range(count):
                cx, cy = x + (i - (count - 1) / 2) * pitch, y + (j - (count - 1) / 2) * pitch
                box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def kit_npn():
    # The kit's drawn npn13G2, since the generator's GDS fails the kit's DRC deck.
    source = db.Layout()
    source.read(str(PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(source.cell("npn13G2"))
    return cell


npn = kit_npn()
rppd = pcell("rppd", w="2u", l="11u", b=0)
nmos = pcell("nmos", w="4u", l="0.13u", ng=2)
positions = {}

# npn13G2 unit, relative to its emitter: collector pad (M1) from +1.01 to +1.25, base pad (M1)
# centred at -1.14, emitter on M2 over the centre
B_PAD = -1.14


def shorted_npn(x, y):
    place(npn, x, y)
    box("m1", x - 0.975, y - 1.26, x + 0.975, y + 1.25)


# pair array with its dummy ring
q1 = {(round(px * PITCH, 3), round(py * PITCH, 3)) for px, py in Q1_PLACES}
tracks = {"C1": 2.9, "C2": 1.9, "E": -1.9, "E2": -2.9}
spines = {"C1": -9.0, "C2": 9.0, "VB": 0.0, "E": -27.0, "E2": 27.0}
counts = {"XQ1": 0, "XQ2": 0}
for row in range(8):
    y = (row - 3.5) * PITCH
    reach = {net: [spines[net]] for net in tracks}
    for column in range(8):
        x = (column - 3.5) * PITCH
        if row in (0, 7) or column in (0, 7):
            shorted_npn(x, y)
            if row == 0:
                wire("m1", [(x, y), (x, -GUARD)], 0.8)
            elif row == 7:
                wire("m1", [(x, y), (x, GUARD)], 0.8)
            else:
                wire("m1", [(x, y), (-GUARD if column == 0 else GUARD, y)], 0.8)
            continue
        place(npn, x, y)
        device = "XQ1" if (round(x, 3), round(y, 3)) in q1 else "XQ2"
        counts[device] += 1
        positions[f"{device}_{counts[device]}"] = [x, y]
        collector, emitter = ("C1", "E") if device == "XQ1" else ("C2", "E2")
        box("m1", x - 0.2, y + 1.01, x + 0.2, y + tracks[collector])
        stack(x, y + tracks[collector], "m1", "m3")
        wire("m2", [(x, y), (x, y + tracks[emitter])])
        stack(x, y + tracks[emitter], "m2", "m3")
        reach[collector].append(x)
        reach[emitter].append(x)
    if row in (0, 7):
        continue
    box("m1", -2.5 * PITCH - 0.975, y - 1.26, 2.5 * PITCH + 0.975, y - 1.02)
    stack(0.0, y + B_PAD, "m1", "m4")

    # Each track runs only from its spine to the row's last unit on that net, to keep the
    # coupling between C1, C2, E and E2 low.
    for net, offset in tracks.items():
        if len(reach[net]) > 1:
            wire("m3", [(min(reach[net]), y + offset), (max(reach[net]), y + offset)])
            stack(spines[net], y + offset, "m3", "m4")

pair_bottom, pair_top = -2.5 * PITCH + B_PAD, 2.5 * PITCH + tracks["C1"]
for net in ("C1", "C2", "VB"):
    wire("m4", [(spines[net], pair_bottom), (spines[net], VSSH_RING + 4.0)], 0.6)
    label("m4", net, spines[net], VSSH_RING + 3.5)

# substrate guard ring around the pair (VSS)
for inner, outer, layer in ((GUARD - 0.4, GUARD + 0.4, "activ"), (GUARD - 0.6, GUARD + 0.6, "psd"), (GUARD - 0.4, GUARD + 0.4, "m1")):
    for sign in (-1, 1):
        box(layer, -outer, sign * inner, outer, sign * outer)
        box(layer, sign * inner, -outer, sign * outer, outer)
steps = int(2 * GUARD)
for step in range(steps):
    along = -GUARD + 0.5 + step
    for x, y in ((along, GUARD), (along, -GUARD), (GUARD, along), (-GUARD, along)):
        box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
label("m1", "VSS", 0.0, GUARD)

# heaters, one stack of two diode-connected units a side; collector and base joined by an
# M1 loop on the unit's right
LOOP = 1.45


def heater(name, x, y):
    place(npn, x, y)
    box("m1", x + 0.9, y + 1.01, x + LOOP + 0.15, y + 1.25)
    box("m1", x + 0.9, y - 1.26, x + LOOP + 0.15, y - 1.02)
    box("m1", x + LOOP - 0.15, y - 1.26, x + LOOP + 0.15, y + 1.25)
    stack(x + LOOP, y, "m1", "m3")
    stack(x, y, "m2", "m3")
    positions[name] = [x, y]


d, s = HEATER_DISTANCE, HEATER_OFFSET
for number, (x, y) in enumerate([(-s, d), (s, d), (-s, -d), (s, -d), (-d, s), (-d, -s), (d, s), (d, -s)], 1):
    heater(f"XH{number}", x, y)
# top and bottom: upper unit on the left
# The stacks' middle nets are labelled so that the benches can read each heater's VCE.
for sign, middle in ((1, "HM1"), (-1, "HM2")):
    wire("m3", [(-s, sign * d), (-s, sign * (d - 2)), (s + LOOP, sign * (d - 2)), (s + LOOP, sign * d)])
    label("m3", middle, 0.0, sign * (d - 2))
    wire("m3", [(-s + LOOP, sign * d), (-s + LOOP, sign * HC_RING)])
    stack(-s + LOOP, sign * HC_RING, "m3", "m5")
    wire("m3", [(s, sign * d), (s, sign * VSSH_RING)])
    array(s, sign * VSSH_RING, "m3", "tm1")
# left and right: upper unit on top
for sign, middle in ((-1, "HM3"), (1, "HM4")):
    x = sign * d
    wire("m3", [(x, s), (x, -s + 2), (x + LOOP, -s + 2), (x + LOOP, -s)])
    label("m3", middle, x + LOOP / 2, -s + 2)
    wire("m3", [(x + LOOP, s), (x + LOOP, s + 2), (sign * HC_RING, s + 2)])
    stack(sign * HC_RING, s + 2, "m3", "m5")
    wire("m3", [(x, -s), (x, -s - 2), (sign * VSSH_RING, -s - 2)])
    array(sign * VSSH_RING, -s - 2, "m3", "tm1")


# near heaters of the steered mode, all in one orientation: collector and base joined on an M1
# plate above the unit and stacked up to HN, the emitter stacked to Metal5 and moved sideways
# by JOG before it rises to its VSSH strap
JOG = 4.5


def near_heater(name, x, y):
    place(npn, x, y)
    box("m1", x - 1.2, y + 1.01, x + 1.6, y + 2.9)
    box("m1", x + 0.9, y - 1.26, x + 1.6, y - 1.02)
    box("m1", x + 1.3, y - 1.26, x + 1.6, y + 1.01)
    array(x, y + 2.1, "m1", "tm2")
    array(x, y, "m2", "m5")
    side = 1 if x > 0 else -1
    wire("m5", [(x, y), (x + side * JOG, y)], 2.0)
    array(x + side * JOG, y, "m5", "tm1")
    if abs(y) > abs(x):
        wire("tm1", [(x + side * JOG, y), (x + side * JOG, (1 if y > 0 else -1) * VSSH_RING)], 2.4)
    else:
        wire("tm1", [(x + side * JOG, y), (side * VSSH_RING, y)], 2.4)
    positions[name] = [x, y]


near = [(x, y) for y in (NEAR_DISTANCE, -NEAR_DISTANCE)
        for x in (-NEAR_OFFSETS[1], -NEAR_OFFSETS[0], NEAR_OFFSETS[0], NEAR_OFFSETS[1])]
near += [(y, x) for x, y in near]
for number, (x, y) in enumerate(near, 1):
    near_heater(f"XHN{number}", x, y)
    # Each unit's p+ ring ends under 0.5 um from the guard ring, so pSD fills the gap, and on the
    # bottom row, where the Activ rings are 0.02 um apart, Activ too.
    if abs(y) > abs(x):
        inward = 1 if y > 0 else -1
        box("psd", x - 3.35, inward * GUARD, x + 3.35, y - inward * 3.0)
        if y < 0:
            box("activ", x - 3.15, y + 3.5, x + 3.15, -GUARD)
    else:
        inward = 1 if x > 0 else -1
        box("psd", inward * GUARD, y - 3.33, x - inward * 3.0, y + 3.78)

# rings: HC on Metal5 (under 1 mA). HN and VSSH carry up to 38 mA in the steered mode, HN on a
# 6.4 um TopMetal2 ring over the near heaters and VSSH on a 6 um TopMetal1 ring outside HC, both
# under 7 mA/um against the kit's 16 and 15. The VSSH ring's drop sets most of the spread of the
# heaters' currents, which is why it is 6 um and not the 2.5 um that the current alone needs.
for layer, net, radius, width in (("m5", "HC", HC_RING, 1.0), ("tm1", "VSSH", VSSH_RING, 6.0),
                                  ("tm2", "HN", NEAR_DISTANCE, 6.4)):
    wire(layer, [(-radius, -radius), (radius, -radius), (radius, radius), (-radius, radius), (-radius, -radius)], width)
    label(layer, net, 0.0, radius)


# resistor rows: R1 in six columns of every row, R2 in the rest, dummies at the ends
def column_x(column):
    return (column - (COLUMNS - 1) / 2) * RES_PITCH


def row_y(row):
    return RES_TOP - row * ROW_PITCH


def end_y(row, side, track=0.0):
    """y of a resistor's end pad (track 0) or of a track beyond it."""
    return row_y(row) + 11.28 + track if side == "top" else row_y(row) - 0.28 - track


def resistor(name, row, column):
    place(rppd, column_x(column) - 1.0, row_y(row))
    if name:
        positions[name] = [column_x(column), row_y(row) + 5.5]


def end_point(row, column, side, track):
    """M1 from the pad out to the track, with a via up to M2 there."""
    x = column_x(column)
    wire("m1", [(x, end_y(row, side)), (x, end_y(row, side, track))], 0.8)
    stack(x, end_y(row, side, track), "m1", "m2")
    return x, end_y(row, side, track)


def chain(names, columns_by_row, track):
    """Series resistors laid out row by row, joined alternately at the top and bottom.

    Returns, for each resistor, the points (entry, exit) of its two ends on the track."""
    ends, count = {}, 0
    for row, columns in enumerate(columns_by_row):
        side = "top"
        previous = None
        for column in columns:
            name = names[count]
            count += 1
            resistor(name, row, column)
            entry = end_point(row, column, side, track)
            if previous:
                wire("m2", [previous, entry])
            side = "bottom" if side == "top" else "top"
            # XRS1's lower end is joined to the dummy beside it, further down
            exit_point = None if name == "XRS1" else end_point(row, column, side, track)
            ends[name] = (entry, exit_point, row, side)
            previous = exit_point
    return ends


r2_columns = [c for c in range(COLUMNS) if c not in R1_COLUMNS]
r1_rows = [list(reversed(R1_COLUMNS)), list(R1_COLUMNS), list(reversed(R1_COLUMNS))]
r2_rows = [list(reversed(r2_columns)), list(r2_columns), [c for c in reversed(r2_columns) if c != 0]]
r1_names = [f"XR1_{k}" for k in range(1, 19)]
r2_names = [f"XR2_{k}" for k in range(1, 57)] + [f"XRS{k}" for k in range(15, 0, -1)]
r1 = chain(r1_names, r1_rows, FAR)
r2 = chain(r2_names, r2_rows, NEAR)


def link(first, second):
    """M3 down from a row's last resistor to the next row's first."""
    (x1, y1), (x2, y2) = first, second
    stack(x1, y1, "m2", "m3")
    stack(x2, y2, "m2", "m3")
    wire("m3", [(x1, y1), (x2, y2)])


for row_end, row_start in ((5, 6), (11, 12)):
    link(r1[r1_names[row_end]][1], r1[r1_names[row_start]][0])
for row_end, row_start in ((23, 24), (47, 48)):
    link(r2[r2_names[row_end]][1], r2[r2_names[row_start]][0])

# E2 into R1, E between R1's end and R2's start
x, y = r1["XR1_1"][0]
stack(x, y, "m2", "m3")
wire("m3", [(x, y), (x, FEED_E2)])
stack(x, FEED_E2, "m3", "m4")
wire("m4", [(spines["E2"], pair_top), (spines["E2"], FEED_E2), (x, FEED_E2)], 0.6)
x, y = r2["XR2_1"][0]
stack(x, y, "m2", "m3")
wire("m3", [(x, y), (x, FEED_E)])
stack(x, FEED_E, "m3", "m4")
x_end, y_end = r1["XR1_18"][1]
feed_low = (row_y(1) - 2.2 + end_y(2, "top", FAR) + 0.2) / 2
wire("m4", [(x, FEED_E), (spines["E"], FEED_E)], 0.6)
wire("m4", [(spines["E"], pair_top), (spines["E"], feed_low), (x_end, feed_low)], 0.6)
stack(x_end, feed_low, "m3", "m4")
stack(x_end, y_end, "m2", "m3")
wire("m3", [(x_end, feed_low), (x_end, y_end)])

# tap switches below the last row: drain to Tk, gate TAPk, source and bulk VSS
switch_y = row_y(2) - 6.3
vss_left, vss_right = column_x(-2) - 2.2, column_x(COLUMNS + 1) + 2.2
for k in range(1, 16):
    x, y = r2[f"XRS{k}"][0]
    origin = x - 0.66
    place(nmos, origin, switch_y)
    positions[f"XS{k}"] = [x, switch_y + 1.0]
    box("poly", origin + 0.34, switch_y - 0.62, origin + 0.98, switch_y - 0.18)
    box("cont", origin + 0.58, switch_y - 0.48, origin + 0.74, switch_y - 0.32)
    box("m1", origin + 0.46, switch_y - 0.6, origin + 0.86, switch_y - 0.2)
    label("m1", f"TAP{k}", x, switch_y - 0.4)
    box("m1", origin + 0.58, switch_y + 2.0, origin + 0.74, switch_y + 2.45)
    stack(x, switch_y + 2.45, "m1", "m3")
    stack(x, y, "m2", "m3")
    wire("m3", [(x, y), (x, switch_y + 2.45)])
    for source in (0.15, 1.17):
        stack(origin + source, switch_y + 1.0, "m1", "m2")
wire("m2", [(vss_left, switch_y + 1.0), (r2["XRS15"][0][0] + 1.0, switch_y + 1.0)])
stack(vss_left, switch_y + 1.0, "m1", "m2")

# substrate tie under the switches
tie_y = switch_y - 1.4
tie_right = r2["XRS15"][0][0] + 1.0
box("activ", vss_left, tie_y - 0.25, tie_right, tie_y + 0.25)
box("psd", vss_left - 0.2, tie_y - 0.45, tie_right + 0.2, tie_y + 0.45)
box("m1", vss_left - 0.4, tie_y - 0.2, tie_right, tie_y + 0.2)
for step in range(int(tie_right - vss_left) - 1):
    x = vss_left + 0.5 + step
    box("cont", x - 0.08, tie_y - 0.08, x + 0.08, tie_y + 0.08)

# dummy resistors, shorted and tied to VSS, and the VSS lines that join them
for row in range(3):
    dummies = [-2, -1] + ([0] if row == 2 else [])
    for group, outside in ((dummies, vss_left), ([COLUMNS, COLUMNS + 1], vss_right)):
        for column in group:
            resistor(None, row, column)
            wire("m1", [(column_x(column), end_y(row, "top")), (column_x(column), end_y(row, "bottom"))], 0.8)
        for side in ("top", "bottom"):
            far_column = max(group) if outside == vss_left else min(group)
            box("m1", outside, end_y(row, side) - 0.15, column_x(far_column) + (1.0 if outside == vss_left else -1.0), end_y(row, side) + 0.15)
# XRS1's lower end joins the dummy beside it
box("m1", column_x(0), end_y(2, "bottom") - 0.15, column_x(1) + 1.0, end_y(2, "bottom") + 0.15)
bottom = tie_y
for x in (vss_left, vss_right):
    wire("m1", [(x, bottom), (x, 0.0), (-GUARD if x < 0 else GUARD, 0.0)], 0.8)
wire("m1", [(vss_left, bottom), (vss_right, bottom)], 0.8)

GDS.parent.mkdir(parents=True, exist_ok=True)
POSITIONS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))
POSITIONS.write_text(json.dumps({"unit_um": PITCH, "driver": list(DRIVER), "devices": positions}, indent=1) + "\n")
box_um = top.dbbox()
print(f"core: {box_um.width():.1f} x {box_um.height():.1f} um, {len(positions)} devices placed")
