import klayout.db as db

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut size, gap across x and y, margin to the edge of the overlap of both metals; the wider x gap keeps
# large arrays clear of the array spacing rule
CUTS = {
    "Via1": (0.19, 0.31, 0.22, 0.06), "Via2": (0.19, 0.31, 0.22, 0.06), "Via3": (0.19, 0.31, 0.22, 0.06),
    "Via4": (0.19, 0.31, 0.22, 0.06), "TopVia1": (0.42, 0.42, 0.42, 0.45), "TopVia2": (0.9, 1.06, 1.06, 0.55),
}
BETWEEN = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("pa_output")


def grid(v):
    return round(v / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(
        db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def cuts(name, x1, y1, x2, y2, margin=None):
    size, gx, gy, default = CUTS[name]
    margin = default if margin is None else margin
    x1, y1, x2, y2 = min(x1, x2) + margin, min(y1, y2) + margin, max(x1, x2) - margin, max(y1, y2) - margin
    nx = int((x2 - x1 + gx) / (size + gx) + 1e-6)
    ny = int((y2 - y1 + gy) / (size + gy) + 1e-6)
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for {name} in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
    sx = grid(x1 + (x2 - x1 - nx * size - (nx - 1) * gx) / 2)
    sy = grid(y1 + (y2 - y1 - ny * size - (ny - 1) * gy) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * (size + gx), sy + j * (size + gy)
            box(name, x, y, x + size, y + size)
    return nx * ny


def stack(x1, y1, x2, y2, bottom, upper):
    lo, hi = METALS.index(bottom), METALS.index(upper)
    for k in range(lo, hi + 1):
        box(METALS[k], x1, y1, x2, y2)
    return [cuts(BETWEEN[k], x1, y1, x2, y2) for k in range(lo, hi)]


def pin(name, text, x1, y1, x2, y2):
    layer, _ = LAYERS[name]
    box(name, x1, y1, x2, y2)
    top.shapes(layout.layer(layer, 2)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(layer, 2)).insert(db.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))


def place(pcell, params, x, y, rotation=0, mirror=False):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, x, y)))


# floor plan, south to north: input buses, coupling caps, bias lines and ballasts, base buses, substrate
# ties and ground band, row S (CE south of CB), the channel (cascode base buses, damping resistors, vco, and
# over them the output buses), row N (mirrored, CB south of CE), ground band and substrate ties, base buses,
# cascode base decaps, dret. Each row holds six columns of segment A and four of segment B, and a column
# is a CE device with its CB device on the channel side.

ROW_S = ["ap", "an", "ap", "an", "ap", "an", "bp", "bn", "bp", "bn"]
ROW_N = ["an", "ap", "an", "ap", "an", "ap", "bn", "bp", "bn", "bp"]
PITCH = 24.0
X0 = 14.0
XS = [X0 + k * PITCH for k in range(len(ROW_S))]
RANGES = {"a": range(0, 6), "b": range(6, 10)}
EAST = XS[-1] + 26.0

INN = (0.0, 8.0)
INP = (14.0, 22.0)
CAP_TOP = 79.6
VBO = {"b": (84.0, 85.5), "a": (86.5, 88.0)}
RB_Y = 90.1
BASE_S = {"n": (93.0, 95.0), "p": (96.0, 98.0)}
TAP_S = 102.0
GND_S = (101.6, 108.2)
CE_S = 107.0
MID_S = {"p": (110.0, 110.5), "n": (112.5, 113.0)}
CBASE = {"p": (119.0, 120.5), "n": (121.5, 123.0)}
RD_Y = 125.2
VCO = (127.3, 129.3)
OUT = {"p": (115.0, 122.5), "n": (127.5, 134.5)}
CE_N = 141.11
MID_N = {"n": (135.4, 135.9), "p": (137.4, 137.9)}
GND_N = (139.9, 146.6)
TAP_N = 145.1
BASE_N = {"p": (148.0, 149.5), "n": (150.5, 152.0)}
FEED = (153.5, 157.5)
DECAP_Y = 164.0
DRET = (213.0, 221.0)
CB_GAP = 7.11

# npn13G2 with Nx = 10, relative to its origin before mirroring: metal span of the strips, collector and
# base strips on Metal1, emitter bar on Metal2, base track west of the device
DEV = (-0.925, 17.575)
C_STRIP = (1.02, 1.46)
B_STRIP = (-1.26, -1.02)
E_BAR = (-0.785, 0.77)
TRACK = (-2.35, -1.35)

# peak collector current is taken as 12 mA per Nx = 10 device (1.2 mA an emitter). The kit's process
# specification (maximum current densities, 11 years at 105 C) gives 1 mA/um on Metal1, 2 mA/um on Metal2 to
# Metal5, 15 mA/um on TopMetal1, 16 mA/um on TopMetal2, 0.4 mA per Via1 to Via4, 1.4 mA per TopVia1 and
# 10 mA per TopVia2. Collector and emitter straps are checked below against that current. A CB collector
# leaves its device straight up to a TopMetal1 strip along it and crosses the channel on 4.5 um of TopMetal1
# (67 mA). An output bus carries ten devices, 120 mA, on 7.5 um of TopMetal2.
PEAK_MA = 12.0
LIMIT_MA = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}


def enough(name, count):
    if count * LIMIT_MA[name] < PEAK_MA:
        raise ValueError(f"{count} {name} carry less than {PEAK_MA} mA")


def span(origin, a, b, sign):
    return origin + sign * a, origin + sign * b


def strip(sign):
    # CB collector strip of row S (+1) or row N (-1), from Metal3 to TopMetal1 along the whole device
    ce_y = CE_S if sign > 0 else CE_N
    lo, hi = span(ce_y + sign * (CB_GAP + (C_STRIP[0] + C_STRIP[1]) / 2), -0.145, 1.495, sign)
    return min(lo, hi), max(lo, hi)


def column(x, half, ce_y, sign, base, mid):
    # sign +1 puts the CB device north of its CE device, -1 south of it (the cells are mirrored)
    side = half[1]
    cb_y = ce_y + sign * CB_GAP
    place("npn13G2", {"Nx": 10}, x, ce_y, 0, sign < 0)
    place("npn13G2", {"Nx": 10}, x, cb_y, 0, sign < 0)
    left, right = x + DEV[0], x + DEV[1]

    # emitter of the CE device up to the ground band
    y1, y2 = span(ce_y, *E_BAR, sign)
    for name in ("Via2", "Via3", "Via4"):
        enough(name, cuts(name, left, y1, right, y2))
    for name in ("Metal3", "Metal4", "Metal5"):
        box(name, left, y1, right, y2)
    enough("TopVia1", cuts("TopVia1", left, y1, right, y2, 0.1))

    # CE collector to CB emitter across the CB base strip, and up to this half's Metal5 bus
    y1, y2 = span(ce_y, *C_STRIP, sign)
    enough("Via1", cuts("Via1", left, y1, right, y2))
    box("Metal2", left, ce_y + sign * C_STRIP[0], right, cb_y + sign * E_BAR[1])
    stack(left + 8.0, mid[side][0], left + 11.0, mid[side][1], "Metal2", "Metal5")

    # CB collector strip up to a TopMetal1 strap across the channel to this half's output bus
    # Via1 and Via2 are stacked on small Metal2 pads, whose edges stay further from the CE collector
    # plate than a full strip would, for less capacitance between the collector and that node
    centre = cb_y + sign * (C_STRIP[0] + C_STRIP[1]) / 2
    count = int((DEV[1] - DEV[0] - 0.12 + 0.31) / 0.5)
    y1, y2 = span(centre, -0.145, 0.36, sign)
    first = left + (DEV[1] - DEV[0] - count * 0.5 + 0.31) / 2
    for k in range(count):
        vx = first + k * 0.5
        box("Via1", vx, centre - 0.095, vx + 0.19, centre + 0.095)
        box("Via2", vx, centre - 0.095, vx + 0.19, centre + 0.095)
        box("Metal2", vx - 0.05, y1, vx + 0.24, y2)
    enough("Via1", count)
    enough("Via2", count)
    box("Metal3", left, y1, right, y2)
    p1, p2 = strip(sign)
    for name, count in zip(("Via3", "Via4", "TopVia1"), stack(left, p1, right, p2, "Metal3", "TopMetal1")):
        enough(name, count)

    # the strap stops short of the other row's TopMetal1 strip
    tx1, tx2 = (left + 0.5, left + 5.0) if sign > 0 else (right - 5.0, right - 0.5)
    bus = OUT[side]
    if sign > 0:
        far = min(bus[1], strip(-1)[0] - 1.7)
    else:
        far = max(bus[0], strip(1)[1] + 1.7)
    near = cb_y + sign * C_STRIP[0]
    box("TopMetal1", tx1, near, tx2, far)
    lo, hi = max(bus[0], min(near, far)), min(bus[1], max(near, far))
    enough("TopVia2", cuts("TopVia2", tx1, lo, tx2, hi))

    # base strips out past the end of each device, then Metal2 tracks to the base buses (CE) and to the
    # cascode base buses in the channel (CB). Row N's CB tracks leave east, so that they never meet row S's
    # in the channel.
    for oy, buses, east in ((ce_y, base, False), (cb_y, CBASE, sign < 0)):
        t1, t2 = (right + 0.4, right + 1.4) if east else (x + TRACK[0], x + TRACK[1])
        b1, b2 = buses[side]
        s1, s2 = span(oy, *B_STRIP, sign)
        box("Metal1", right if east else t1, s1, t2 if east else left, s2)
        p1, p2 = span(oy, -1.4, -0.88, sign)
        box("Metal1", t1, p1, t2, p2)
        cuts("Via1", t1, p1, t2, p2)
        box("Metal2", t1, min(p1, p2, b1), t2, max(p1, p2, b2))
        cuts("Via2", t1, b1, t2, b2)


def ties(x, y):
    # substrate tie beside the CE device, on the ground band
    place("ptap1", {"w": "14u", "l": "1u"}, x + 1.0, y)
    stack(x + 1.12, y + 0.03, x + 14.88, y + 0.97, "Metal1", "Metal5")
    cuts("TopVia1", x + 1.12, y + 0.03, x + 14.88, y + 0.97, 0.1)


def ballast(segment, side, x, length):
    # rppd with its lower pin on the segment's bias line and its upper pin on the base bus
    place("rppd", {"w": "2u", "l": f"{length}u", "b": "0"}, x, RB_Y)
    low = (RB_Y - 0.43, RB_Y - 0.13)
    high = (RB_Y + length + 0.13, RB_Y + length + 0.43)
    for (p1, p2), (t1, t2) in ((low, VBO[segment]), (high, BASE_S[side])):
        cuts("Via1", x + 0.02, p1, x + 1.98, p2, 0.05)
        box("Metal2", x + 0.02, min(p1, t1), x + 1.98, max(p2, t2))
        cuts("Via2", x + 0.02, t1, x + 1.98, t2)


def interiors(x, width):
    spans = []
    for cx in XS:
        f1, f2 = max(x + 0.1, cx + 0.5), min(x + width - 0.1, cx + 16.5)
        if f2 - f1 > 2.0:
            spans.append((f1, f2))
    return spans


def damping(side, x, width):
    # rppd with its lower pin on the cascode base bus and its upper pin on vco. Its Metal2 fingers stay
    # within the columns, clear of the base tracks between them.
    place("rppd", {"w": f"{width}u", "l": "0.5u", "b": "0"}, x, RD_Y)
    low = (RD_Y - 0.43, RD_Y - 0.13)
    high = (RD_Y + 0.63, RD_Y + 0.93)
    bus = CBASE[side]
    for f1, f2 in interiors(x, width):
        cuts("Via1", f1, low[0], f2, low[1], 0.05)
        box("Metal2", f1, bus[0], f2, low[1])
        cuts("Via2", f1, bus[0], f2, bus[1])
        cuts("Via1", f1, high[0], f2, high[1], 0.05)
        box("Metal2", f1, high[0], f2, VCO[1])
        cuts("Via2", f1, VCO[0], f2, VCO[1])


def coupling(side, x, size, bus):
    # cap_cmim, top plate on the input bus through a TopMetal1 tab, bottom plate on the base bus through
    # a Metal5 tab and a Metal4 strap
    y = CAP_TOP - size
    place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y)
    inbus = INP if side == "p" else INN
    tx1, tx2 = x + size / 2 - 10.0, x + size / 2 + 10.0
    box("TopMetal1", tx1, inbus[0] + 0.5, tx2, y + 2.0)
    cuts("TopVia2", tx1, inbus[0] + 0.5, tx2, inbus[1] - 0.5)
    box("Metal5", tx1, CAP_TOP, tx2, CAP_TOP + 3.6)
    cuts("Via4", tx1, CAP_TOP + 0.7, tx2, CAP_TOP + 3.6)
    box("Metal4", tx1, CAP_TOP + 0.7, tx2, bus[1])
    cuts("Via3", tx1, bus[0], tx2, bus[1])
    return (tx1 + tx2) / 2


def decap(x, size, column_x):
    # cap_rfcmim turned by 90 degrees: the TopMetal1 feed (vco) faces south, the Metal5 feed (dret) north.
    # vco comes up from the channel on a Metal4 strap in the gap west of the given column of row N.
    ox = x + size + 5.63
    place("rfcmim", {"w": f"{size}u", "l": f"{size}u", "wfeed": "10u"}, ox, DECAP_Y, 1)
    f1, f2 = ox - size / 2 - 5.0, ox - size / 2 + 5.0
    box("TopMetal1", f1, FEED[0], f2, DECAP_Y - 5.0)
    stack(f1 + 0.5, FEED[0] + 0.4, f2 - 0.5, FEED[1], "Metal4", "TopMetal1")
    m1, m2 = column_x - 6.0, column_x - 2.8
    box("Metal4", m1, VCO[0], m2, FEED[1])
    box("Metal4", min(m1, f1 + 0.5), FEED[0] + 0.4, max(m2, f2 - 0.5), FEED[1])
    cuts("Via3", m1, VCO[0], m2, VCO[1])
    box("Metal5", f1, DECAP_Y + size + 1.0, f2, DRET[1] - 0.5)
    stack(f1, DRET[0] + 0.5, f2, DRET[1] - 0.5, "Metal5", "TopMetal2")
    return f1, f2


# HBT rows: the halves of each segment alternate along a row and swap between the rows
for x, half in zip(XS, ROW_S):
    column(x, half, CE_S, 1, BASE_S, MID_S)
    ties(x, TAP_S)
for x, half in zip(XS, ROW_N):
    column(x, half, CE_N, -1, BASE_N, MID_N)
    ties(x, TAP_N)

# buses of each segment. The base and CE collector buses of the two rows meet on vertical links beyond the
# segment's end columns, west for segment A and east for segment B; Metal5 links are placed so that
# no link crosses the other half's bus.
for segment, cols in RANGES.items():
    first, last = XS[cols[0]] + TRACK[0], XS[cols[-1]] + DEV[1]
    for side in "pn":
        box("Metal3", first, CBASE[side][0], last + 1.5, CBASE[side][1])
    if segment == "a":
        links = {"p": (X0 - 7.0, X0 - 6.0), "n": (X0 - 9.0, X0 - 8.0)}
        mids = {"p": (X0 - 9.0, X0 - 8.0), "n": (X0 - 7.0, X0 - 6.0)}
    else:
        links = {"p": (last + 3.5, last + 4.5), "n": (last + 5.5, last + 6.5)}
        mids = {"p": (last + 5.5, last + 6.5), "n": (last + 3.5, last + 4.5)}
    for side in "pn":
        l1, l2 = links[side]
        for buses in (BASE_S, BASE_N):
            b1, b2 = buses[side]
            box("Metal3", min(first, l1), b1, max(last, l2), b2)
            cuts("Via2", l1, b1, l2, b2)
        box("Metal2", l1, BASE_S[side][0], l2, BASE_N[side][1])
        m1, m2 = mids[side]
        for buses in (MID_S, MID_N):
            b1, b2 = buses[side]
            box("Metal5", min(first, m1), b1, max(last, m2), b2)
        box("Metal5", m1, MID_S[side][0], m2, MID_N[side][1])

# base ballasts at the first column of each segment, on its bias line
ballast("a", "p", XS[0] + 1.0, 0.5)
ballast("a", "n", XS[0] + 6.0, 0.5)
ballast("b", "p", XS[6] + 1.0, 0.89)
ballast("b", "n", XS[6] + 6.0, 0.89)
for segment, (y1, y2) in VBO.items():
    end = XS[0] if segment == "a" else XS[6]
    box("Metal3", 0.0, y1, end + 8.0, y2)
    pin("Metal3", f"vbo_{segment}", 0.0, y1, 1.0, y2)

# cascode base damping, one resistor a half, across the columns of its own segment
damping("p", XS[0], 50)
damping("n", XS[3], 50)
damping("p", XS[6], 33)
damping("n", XS[8], 33)
box("Metal3", 0.0, VCO[0], XS[-1] + DEV[1], VCO[1])
pin("Metal3", "vco", 0.0, VCO[0], 1.0, VCO[1])

# coupling caps under their own segment, on the two input buses
taps = {
    "ap": coupling("p", 14.0, 51.6, BASE_S["p"]),
    "an": coupling("n", 90.0, 51.6, BASE_S["n"]),
    "bp": coupling("p", 158.0, 42.4, BASE_S["p"]),
    "bn": coupling("n", 205.0, 42.4, BASE_S["n"]),
}
box("TopMetal2", taps["ap"] - 10.0, INP[0], taps["bp"] + 10.0, INP[1])
box("TopMetal2", taps["an"] - 10.0, INN[0], taps["bn"] + 10.0, INN[1])
pin("TopMetal2", "inp", taps["ap"] - 10.0, INP[0], taps["ap"] - 7.0, INP[1])
pin("TopMetal2", "inn", taps["an"] - 10.0, INN[0], taps["an"] - 7.0, INN[1])

# ground bands over the CE emitters and the substrate ties, joined west of the rows
for y1, y2 in (GND_S, GND_N):
    box("TopMetal1", 2.0, y1, EAST, y2)
    box("TopMetal2", 2.0, y1, EAST, y2)
    cuts("TopVia2", 2.0, y1, EAST, y2)
box("TopMetal1", 2.0, GND_S[0], 8.0, GND_N[1])
box("TopMetal2", 2.0, GND_S[0], 8.0, GND_N[1])
cuts("TopVia2", 2.0, GND_S[1], 8.0, GND_N[0])
pin("TopMetal2", "gnd", 2.0, GND_S[1], 8.0, GND_S[1] + 3.0)

# output buses over the channel, out to the east edge
for side in "pn":
    y1, y2 = OUT[side]
    box("TopMetal2", X0 - 2.0, y1, EAST, y2)
    pin("TopMetal2", f"out{side}", EAST - 3.0, y1, EAST, y2)

# cascode base decaps, two a segment, returned on dret
feeds = [decap(11.0, 40, XS[1]), decap(66.0, 40, XS[4]), decap(121.0, 32, XS[5]), decap(168.0, 32, XS[8])]
box("TopMetal2", feeds[0][0], DRET[0], feeds[-1][1], DRET[1])
pin("TopMetal2", "dret", feeds[0][0], DRET[0], feeds[0][0] + 3.0, DRET[1])

layout.write(output)
