import klayout.db as db

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "prBoundary": (189, 4),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("pa_bias")


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(name, x, y, size=0.19):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, bottom, upper):
    lo, hi = METALS.index(bottom), METALS.index(upper)
    for k in range(lo, hi):
        cut(CUTS[k], x, y)
    for k in range(lo + 1, hi + 1):
        box(METALS[k], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(name, text, x, y):
    top.shapes(layout.layer(LAYERS[name][0], 25)).insert(db.DText(text, x, y))


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# routing: Metal2 stubs from the pins, Metal3 tracks along the channels between the rows, Metal4 trunks
# and drops across the rows

WIDE = {"vcc": 0.8, "gnd": 0.8}
PITCH = 0.7


class Channel:
    def __init__(self, nets):
        self.nets = nets
        self.y = {}
        self.xs = {net: [] for net in nets}

    def place(self, y):
        y += 0.6
        for net in self.nets:
            step = PITCH + WIDE.get(net, 0.3) - 0.3
            self.y[net] = y + step / 2
            y += step
        return y + 0.1

    def draw(self):
        for net in self.nets:
            if self.xs[net]:
                w = WIDE.get(net, 0.3)
                box("Metal3", min(self.xs[net]) - 0.25, self.y[net] - w / 2, max(self.xs[net]) + 0.25,
                    self.y[net] + w / 2)


def stub(net, x, y, ch, width=0.3):
    ty = ch.y[net]
    if ty < y:
        box("Metal2", x - width / 2, ty - 0.2, x + width / 2, y + 0.15)
    else:
        box("Metal2", x - width / 2, y - 0.15, x + width / 2, ty + 0.2)
    cut("Via2", x, ty)
    ch.xs[net].append(x)


def drop(net, x, y, ch):
    ty = ch.y[net]
    box("Metal4", x - 0.15, min(y, ty) - 0.2, x + 0.15, max(y, ty) + 0.2)
    cut("Via3", x, ty)
    ch.xs[net].append(x)


def trunk(net, x, chans):
    w = WIDE.get(net, 0.3)
    ys = [ch.y[net] for ch in chans]
    box("Metal4", x - w / 2, min(ys) - 0.2, x + w / 2, max(ys) + 0.2)
    for ch in chans:
        cut("Via3", x, ch.y[net])
        ch.xs[net].append(x)


def via1_row(x1, x2, y):
    n = max(1, int((x2 - x1 - 0.19) / 0.41) + 1)
    start = (x1 + x2) / 2 - (n - 1) * 0.41 / 2
    xs = [start + i * 0.41 for i in range(n)]
    for x in xs:
        cut("Via1", x, y)
    return xs


# devices

def hbt_width(nx):
    return 6.7 + (nx - 1) * 1.85


def hbt(x, oy, nx, c, b, e, below, above, e_up=False, vias=1):
    # x is the left edge of the device, oy the emitter centre line
    ox = x + 3.35
    place("npn13G2", {"Nx": nx}, ox, oy)
    xc = ox + (nx - 1) * 1.85 / 2
    span = (vias - 1) * 0.41 / 2

    # collector strip up, base strip down
    cy = oy + (1.24 if nx > 1 else 1.13)
    for k in range(vias):
        cut("Via1", xc - span + k * 0.41, cy)
        cut("Via1", xc - span + k * 0.41, oy - 1.14)
    box("Metal2", xc - span - 0.15, cy - 0.12, xc + span + 0.15, cy + 0.12)
    # the base bar stops 0.245 um short of the PCell's Metal2 emitter strap: with three vias it is wider than
    # 0.39 um and runs 1.12 um beside the strap, so M2.e asks 0.24 um
    box("Metal2", xc - span - 0.15, oy - 1.26, xc + span + 0.15, oy - 1.03)
    stub(c, xc, cy + 0.03, above, 0.3 + 2 * span)
    stub(b, xc, oy - 1.18, below, 0.3 + 2 * span)

    # emitter plate out on the west side
    box("Metal2", ox - 1.75, oy - 0.3, ox - 0.9, oy + 0.3)
    stub(e, ox - 1.6, oy + (0.15 if e_up else -0.15), above if e_up else below)
    return x + hbt_width(nx)


def resistor(kind, x, y, w, l, b, first, second):
    # x, y is the lower left corner of the body; first and second are (net, channel, how) for the bottom
    # pin and for the far end, which is at the bottom too when the resistor has an odd number of bends
    place(kind, {"w": f"{w}u", "l": f"{l}u", "b": str(b)}, x, y)
    far = (x + b * (w + 0.18) + w / 2, y - 0.31 if b % 2 else y + l + 0.28)
    for (px, py), (net, ch, how) in zip([(x + w / 2, y - 0.28), far], [first, second]):
        xs = via1_row(px - w / 2 + 0.07, px + w / 2 - 0.07, py)
        box("Metal2", xs[0] - 0.15, py - 0.15, xs[-1] + 0.15, py + 0.15)
        if how == "drop":
            stack(px, py, "Metal2", "Metal4")
            drop(net, px, py, ch)
        else:
            stub(net, px, py, ch, 0.3 if w < 3 else 0.8)
    return x + (b + 1) * (w + 0.18) - 0.18


def mos(kind, x, y, w, l, ng):
    # x, y is the lower left corner of the active area
    place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y)
    pitch = l + 0.38
    wf = round(w / ng / 0.005) * 0.005
    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    sources, drains = strips[0::2], strips[1::2]

    # gate fingers joined by a contacted poly bar above the active area
    g1, g2 = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
    box("GatPoly", g1, y + wf + 0.1, g2, y + wf + 0.48)
    for i in range(ng):
        cut("Cont", g1 + i * pitch + l / 2, y + wf + 0.33, 0.16)
    box("Metal1", g1 + l / 2 - 0.13, y + wf + 0.23, g2 - l / 2 + 0.13, y + wf + 0.45)

    # sources down to a bar below, drains through Via1 to a bar across the middle
    for sx in sources:
        box("Metal1", sx - 0.08, y - 0.6, sx + 0.08, y)
    box("Metal1", sources[0] - 0.08, y - 0.9, sources[-1] + 0.08, y - 0.6)
    dy = y + round(wf / 2 / 0.005) * 0.005
    for sx in drains:
        box("Metal1", sx - 0.105, dy - 0.145, sx + 0.105, dy + 0.145)
        cut("Via1", sx, dy)
    box("Metal2", drains[0] - 0.15, dy - 0.15, drains[-1] + 0.15, dy + 0.15)
    return {"sources": sources, "drains": drains, "dy": dy, "gate": (g1 + g2) / 2, "gate_y": y + wf + 0.34,
            "right": x + ng * pitch + 0.3}


def mim(x, y, w, l):
    # x, y is the lower left corner of the MIM; the Metal5 plate reaches 0.6 um further
    place("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    return {"north": (y + l, 1), "south": (y, -1)}


def mim_bottom(cap, side, net, x, ch):
    # Via4 pair in the Metal5 border, Metal4 drop to the track
    edge, direction = cap[side]
    y = edge + direction * 0.3
    for dx in (-0.21, 0.21):
        cut("Via4", x + dx, y)
    box("Metal4", x - 0.41, y - 0.2, x + 0.41, y + 0.2)
    drop(net, x, y, ch)


def mim_top(cap, side, net, x, ch):
    # TopMetal1 tab from the top plate out past the Metal5 border to an island with TopVia1 and Via4
    edge, direction = cap[side]
    iy = edge + direction * 2.6
    box("TopMetal1", x - 1.0, edge - direction * 1.5, x + 1.0, iy + direction * 1.0)
    box("Metal5", x - 0.8, iy - 0.8, x + 0.8, iy + 0.8)
    cut("TopVia1", x, iy, 0.42)
    for dx in (-0.3, 0.3):
        for dy in (-0.3, 0.3):
            cut("Via4", x + dx, iy + dy)
    box("Metal4", x - 0.5, iy - 0.5, x + 0.5, iy + 0.5)
    drop(net, x, iy, ch)


def ptap(x1, x2, y, ch, taps):
    place("ptap1", {"w": f"{x2 - x1}u", "l": "0.8u"}, x1, y)
    for px in taps:
        cut("Via1", px, y + 0.4)
        box("Metal2", px - 0.15, y + 0.25, px + 0.15, y + 0.55)
        stub("gnd", px, y + 0.4, ch)


MOS_LEFT = 72.0
EAST_PORTS = [("vbo_a", 0, 137.2, 87.25), ("vbo_b", 2, 138.0, 84.75), ("vco", 2, 138.8, 128.3)]
TRUNKS = [
    ("xa", 105.5, (0, 1, 2, 5)), ("xb", 123.5, (1, 2, 5)), ("vbo_a", 112.0, (0, 2)), ("bsw", 60.0, (0, 1)),
    ("es", 50.0, (1, 2)), ("vco", 89.5, (1, 2)), ("bs", 78.0, (0, 2)), ("ba", 118.0, (0, 2)), ("bb", 135.5, (1, 2)),
    ("iref", 62.9, (2, 6)), ("lo", 65.4, (2, 6)), ("vtd", 80.5, (2, 4, 5)), ("cb", 90.5, (3, 4, 5)),
    ("xr", 97.0, (4, 5)), ("vcd", 26.5, (2, 4)), ("vbd", 38.0, (2, 4)), ("vcc", 99.0, (1, 2)),
]

# floorplan, south to north: vco shunt and segment a, segment b, long resistors, sink and driver base
# references, tail reference, hv MOS; every channel's tracks listed bottom up

ch0 = Channel(["gnd", "vbo_a", "bsw", "xa", "bs", "ba"])
ch1 = Channel(["es", "vco", "vcc", "xa", "bsw", "xb", "bb", "gnd"])
ch2 = Channel(["es", "vcc", "xb", "vbo_b", "gnd", "xa", "iref", "lo", "vtd", "bs", "vco", "ba", "vbo_a", "bb",
               "za", "zb", "vcd", "vbd"])
ch3 = Channel(["vf", "vg", "ecs", "ecd", "ebs", "gnd", "cb"])
ch4 = Channel(["vbd", "vcd", "cb", "vcc", "xr", "gnd", "vtd", "erep", "ta", "est"])
ch5 = Channel(["cs", "crep", "vcc", "gnd", "xr", "vtd", "sw", "cb", "xa", "xb"])
ch6 = Channel(["iref", "hi", "lo"])

HBT_ROW = 9.11
row1 = ch0.place(0.0)
row2 = ch1.place(row1 + HBT_ROW)
row3 = ch2.place(row2 + HBT_ROW)
row4 = ch3.place(row3 + 33.0)
row5 = ch4.place(row4 + HBT_ROW)
row6 = ch5.place(row5 + HBT_ROW)
HEIGHT = ch6.place(row6 + 15.0)

WEST = 3.0
EAST = 141.0

# vco shunt and segment a, the reference at the east edge
oy = row1 + 2.0 + 3.33
x = EAST - 1.0 - 5 * hbt_width(10) - hbt_width(1) - 5 * 1.0
ptap(x - 1.0, EAST - 0.5, row1, ch0, [x - 0.4, EAST - 1.1])
for _ in range(2):
    x = hbt(x, oy, 10, "es", "bsw", "gnd", ch0, ch1, vias=3) + 1.0
x = hbt(x, oy, 10, "vco", "bs", "es", ch0, ch1, e_up=True, vias=3) + 1.0
for _ in range(2):
    x = hbt(x, oy, 10, "vcc", "xa", "vbo_a", ch0, ch1, vias=3) + 1.0
hbt(x, oy, 1, "xa", "ba", "gnd", ch0, ch1)

# the switch's base resistor, west of the row
resistor("rppd", 5.0, row1 + 2.0, 1, 1.67, 0, ("vbo_a", ch0, "stub"), ("bsw", ch1, "stub"))

# segment b, the reference at the east edge
oy = row2 + 2.0 + 3.33
x = EAST - 1.0 - 5 * hbt_width(10) - hbt_width(1) - 5 * 1.0
ptap(x - 1.0, EAST - 0.5, row2, ch1, [x - 0.4, EAST - 1.1])
for _ in range(3):
    x = hbt(x, oy, 10, "es", "bsw", "gnd", ch1, ch2, vias=3) + 1.0
for _ in range(2):
    x = hbt(x, oy, 10, "vcc", "xb", "vbo_b", ch1, ch2, e_up=True, vias=3) + 1.0
hbt(x, oy, 1, "xb", "bb", "gnd", ch1, ch2)

# long resistors; the folded rhigh ones have both ends at the bottom
yb = row3 + 0.9
top3 = row3 + 33.0 - 1.0
x = 19.0
x = resistor("rppd", x, top3 - 3.58, 4, 3.58, 0, ("vcc", ch2, "stub"), ("vf", ch3, "stub")) + 1.5
x = resistor("rppd", x, top3 - 3.58, 4, 3.58, 0, ("vcd", ch2, "stub"), ("vf", ch3, "stub")) + 1.5
x = resistor("rppd", x, top3 - 1.27, 4, 1.27, 0, ("vcc", ch2, "stub"), ("vg", ch3, "stub")) + 1.5
x = resistor("rppd", x, top3 - 5.12, 4, 5.12, 0, ("vbd", ch2, "stub"), ("vg", ch3, "stub")) + 1.5
x = resistor("rppd", x, top3 - 0.56, 8, 0.56, 0, ("gnd", ch2, "stub"), ("ebs", ch3, "stub")) + 1.5
x = resistor("rppd", x, top3 - 0.77, 2, 0.77, 0, ("gnd", ch2, "stub"), ("ecs", ch3, "stub")) + 1.5
x = resistor("rppd", x, top3 - 0.77, 1, 0.77, 0, ("gnd", ch2, "stub"), ("ecd", ch3, "stub")) + 1.5
x = resistor("rhigh", x, yb, 1, 26.82, 5, ("vcc", ch2, "stub"), ("iref", ch2, "stub")) + 1.5
x = resistor("rhigh", x, yb, 1, 28.32, 5, ("lo", ch2, "stub"), ("gnd", ch2, "stub")) + 1.5
x = resistor("rhigh", x, yb, 1, 26.685, 7, ("vtd", ch2, "stub"), ("gnd", ch2, "stub")) + 1.5
x = resistor("rppd", x, yb, 1, 15.3, 0, ("bs", ch2, "stub"), ("es", ch2, "drop")) + 1.5
x += 2.5  # left open, so the drops east of here keep clear of the trunks
x = resistor("rppd", x, yb, 10, 7.5, 0, ("vcc", ch2, "stub"), ("vco", ch2, "drop")) + 1.5
for side in "ab":
    x = resistor("rppd", x, yb, 1, 7.4, 0, ("z" + side, ch2, "stub"), ("gnd", ch2, "drop")) + 1.5
    x = resistor("rhigh", x, yb, 0.5, 28.13, 11, ("x" + side, ch2, "stub"), ("gnd", ch2, "stub")) + 1.5
    x = resistor("rppd", x, yb, 2, 11.8, 0, ("vbo_" + side, ch2, "stub"), ("gnd", ch2, "drop")) + 1.5
    x = resistor("rppd", x, yb, 1, 22.9, 0, ("b" + side, ch2, "stub"), ("vbo_" + side, ch2, "drop")) + 1.5

# the vco multiplier's upper resistor at the west end: three straight rsil, for their +3100 ppm/K, and the
# rppd part in series, their tops level with the row's top, joined by Metal2 bars beyond the heads
x = 4.0
y = top3 - 22.5
heads = []
for _ in range(3):
    place("rsil", {"w": "0.5u", "l": "22.5u"}, x, y)
    heads.append((x + 0.25, y - 0.2, y + 22.5 + 0.2))  # rsil heads sit closer to the body than rppd's
    x += 1.5
place("rppd", {"w": "1u", "l": "6.15u", "b": "0"}, x, top3 - 6.15)
heads.append((x + 0.5, top3 - 6.15 - 0.28, top3 + 0.28))
for hx, lo, hi in heads:
    for py in (lo, hi):
        cut("Via1", hx, py)
        box("Metal2", hx - 0.15, py - 0.15, hx + 0.15, py + 0.15)
stub("vco", heads[0][0], heads[0][1], ch2)
for (ax, alo, ahi), (bx, blo, bhi), at_top in [(heads[0], heads[1], True), (heads[1], heads[2], False),
                                              (heads[2], heads[3], True)]:
    py = ahi if at_top else alo
    box("Metal2", ax - 0.15, py - 0.15, bx + 0.15, py + 0.15)
stub("bs", heads[3][0], heads[3][1], ch2)

# cascode base, sink and driver base references
oy = row4 + 2.0 + 3.33
x = WEST
ptap(x - 1.0, EAST - 0.5, row4, ch3, [x - 0.4, EAST - 1.1])
x = hbt(x, oy, 8, "vcd", "cb", "ecs", ch3, ch4, vias=3) + 1.0
x = hbt(x, oy, 4, "cb", "cb", "ecd", ch3, ch4) + 1.0
for _ in range(5):
    x = hbt(x, oy, 8, "vbd", "cb", "ebs", ch3, ch4, vias=3) + 1.0

# tail reference: qa, qb and the replica side by side
oy = row5 + 2.0 + 3.33
yr = row5 + 2.7
x = WEST
ptap(x - 1.0, EAST - 0.5, row5, ch4, [x - 0.4, EAST - 1.1])
x = hbt(x, oy, 10, "vcc", "vcc", "cs", ch4, ch5, e_up=True) + 1.0
for _ in range(2):
    x = hbt(x, oy, 7, "cs", "xr", "gnd", ch4, ch5) + 1.0
x = resistor("rppd", x + 0.5, yr, 1, 3.8, 0, ("vcc", ch4, "stub"), ("crep", ch5, "stub")) + 1.5
x = hbt(x, oy, 10, "crep", "vtd", "erep", ch4, ch5) + 1.0
x = hbt(x, oy, 1, "xr", "xr", "erep", ch4, ch5) + 1.0
x = hbt(x, oy, 4, "vtd", "ta", "gnd", ch4, ch5) + 1.0
x = resistor("rppd", x + 0.5, yr, 7.5, 2.35, 0, ("erep", ch4, "stub"), ("gnd", ch5, "stub")) + 1.5
x = resistor("rppd", x, yr, 1, 0.5, 0, ("ta", ch4, "stub"), ("xr", ch5, "stub")) + 1.5
x = hbt(x, oy, 2, "vtd", "cb", "est", ch4, ch5) + 1.0
resistor("rppd", x + 0.5, yr, 1, 1.56, 0, ("est", ch4, "stub"), ("sw", ch5, "stub"))

# hv MOS: the iref feeds share one gate line, the range switches one lo line
ya = row6 + 2.6
line = ya + 11.3
x = MOS_LEFT
tie_left = x - 0.8
inv = mos("pmosHV", x, ya, 1, 0.45, 1)

# range select, its gate out to the west
box("Metal1", x - 1.0, inv["gate_y"] - 0.11, inv["gate"], inv["gate_y"] + 0.11)
cut("Via1", x - 0.8, inv["gate_y"])
box("Metal2", x - 0.95, inv["gate_y"] - 0.15, x - 0.65, inv["gate_y"] + 0.15)
stub("hi", x - 0.8, inv["gate_y"], ch6)
stub("lo", inv["drains"][0], inv["dy"], ch6)

# feeds, the reference diode's drain up to the gate line
feeds = []
x = inv["right"] + 1.6
for w, ng, net in [(39.6, 4, "xa"), (39.6, 4, "xb"), (24, 3, "iref"), (38.4, 4, "cb"), (72, 7, "vtd"),
                   (2.25, 1, "xr")]:
    m = mos("pmosHV", x, ya, w, 0.5, ng)
    box("Metal1", m["gate"] - 0.15, m["gate_y"], m["gate"] + 0.15, line)
    if net == "iref":
        d = m["drains"][1]
        box("Metal2", d - 0.15, m["dy"], d + 0.15, line + 0.15)
        cut("Via1", d, line)
    else:
        stub(net, m["drains"][len(m["drains"]) // 2], m["dy"], ch5)
    feeds.append(m)
    x = m["right"] + 1.2
box("Metal1", feeds[0]["gate"] - 0.15, line - 0.15, feeds[-1]["gate"] + 0.15, line + 0.15)
cut("Via1", feeds[0]["gate"] - 0.6, line)
box("Metal1", feeds[0]["gate"] - 0.75, line - 0.15, feeds[0]["gate"], line + 0.15)
box("Metal2", feeds[0]["gate"] - 0.75, line - 0.15, feeds[0]["gate"] - 0.45, line + 0.15)
stub("iref", feeds[0]["gate"] - 0.6, line, ch6)
pmos_right = x - 1.2

# every source to the ntap below, which carries vcc
place("ntap1", {"w": f"{pmos_right - tie_left + 0.5}u", "l": "1u"}, tie_left, row6 + 0.3)
for m in [inv] + feeds:
    for sx in m["sources"][0::2] + m["sources"][-1:]:
        box("Metal1", sx - 0.15, row6 + 1.0, sx + 0.15, ya - 0.6)
for px in (tie_left + 0.5, feeds[2]["sources"][0] - 0.75):
    cut("Via1", px, row6 + 0.8)
    box("Metal2", px - 0.15, row6 + 0.65, px + 0.15, row6 + 0.95)
    stub("vcc", px, row6 + 0.8, ch5, 0.6)
box("NWell", tie_left - 0.6, row6 - 0.1, pmos_right + 1.0, ya + 11.0)

# range switches and their substrate tie
x = pmos_right + 4.5
nleft = x - 0.8
cutter = mos("nmosHV", x, ya, 4, 0.45, 1)
stub("xb", cutter["drains"][0], cutter["dy"], ch5)
switch = mos("nmosHV", cutter["right"] + 1.2, ya, 40, 0.5, 8)
stub("sw", switch["drains"][len(switch["drains"]) // 2], switch["dy"], ch5)
nline = ya + 6.0
for m in (cutter, switch):
    box("Metal1", m["gate"] - 0.15, m["gate_y"], m["gate"] + 0.15, nline)
box("Metal1", cutter["gate"] - 0.15, nline - 0.15, switch["gate"] + 0.15, nline + 0.15)
cut("Via1", switch["gate"], nline)
box("Metal2", switch["gate"] - 0.15, nline - 0.15, switch["gate"] + 0.15, nline + 0.15)
stub("lo", switch["gate"], nline, ch6)
nright = switch["right"] + 0.8
place("ptap1", {"w": f"{nright - nleft}u", "l": "0.8u"}, nleft, row6 + 0.4)
for m in (cutter, switch):
    for sx in m["sources"]:
        box("Metal1", sx - 0.15, row6 + 1.0, sx + 0.15, ya - 0.6)
for px in (nleft + 0.5, nright - 1.5):
    cut("Via1", px, row6 + 0.8)
    box("Metal2", px - 0.15, row6 + 0.65, px + 0.15, row6 + 0.95)
    stub("gnd", px, row6 + 0.8, ch5, 0.6)
box("ThickGateOx", tie_left, ya - 0.62, nright, ya + 10.95)

# capacitors over the circuit; the 10 pF supply filter is two MIMs, the kit's largest being 5625 um2
# x, y, side, then the top plate's exit, net, x and channel, and the bottom plate's
CAPS = [
    (1.6, 1.6, 58, ("north", "vg", 33.0, ch3), ("south", "gnd", 30.0, ch0)),
    (1.6, 65.8, 58, ("south", "vg", 45.0, ch3), ("north", "gnd", 30.0, ch5)),
    (65.8, 1.6, 73, ("north", "vf", 95.0, ch3), ("south", "gnd", 110.0, ch0)),
    (68.2, 81.4, 8, ("north", "cb", 72.2, ch4), ("south", "gnd", 70.0, ch3)),
    (80.0, 81.4, 14.1, ("north", "vtd", 86.4, ch4), ("south", "ta", 83.4, ch4)),
    (96.6, 81.4, 11.5, ("north", "xa", 102.35, ch5), ("south", "za", 98.1, ch2)),
    (113.3, 81.4, 11.5, ("north", "xb", 119.05, ch5), ("south", "zb", 114.8, ch2)),
]
for x, y, size, upper, lower in CAPS:
    cap = mim(x, y, size, size)
    mim_top(cap, *upper)
    mim_bottom(cap, *lower)

# the vco multiplier's base filter, east of the small caps, its plate down to bs in the channel below the
# long resistors
cap = mim(126.6, 81.4, 12.5, 16)
mim_top(cap, "south", "bs", 129.0, ch2)
mim_bottom(cap, "north", "gnd", 128.0, ch4)

# trunks between the channels; the supplies along the west edge
channels = [ch0, ch1, ch2, ch3, ch4, ch5, ch6]
trunk("gnd", 1.0, channels[:6])
trunk("gnd", EAST - 0.7, channels[:6])
trunk("vcc", 2.3, [ch2, ch4, ch5])
for net, x, chans in TRUNKS:
    trunk(net, x, [channels[k] for k in chans])

# ports: supplies and the driver's levels on the west edge, iref and hi on the north edge, the output
# stage's levels on the east edge at the heights of pa_output's west edge pins, the two cells' bottoms level
for net, ch in [("vcc", ch5), ("gnd", ch5), ("vtd", ch4), ("vbd", ch4), ("vcd", ch4)]:
    ch.xs[net].append(0.25)
    label("Metal3", net, 0.1, ch.y[net])
for net in ("iref", "hi"):
    x = min(ch6.xs[net]) - 1.0
    stub(net, x, HEIGHT - 0.15, ch6)
    label("Metal2", net, x, HEIGHT - 0.1)
for net, k, x, y in EAST_PORTS:
    drop(net, x, y, channels[k])
    stack(x, y, "Metal3", "Metal4")
    box("Metal3", x - 0.2, y - 0.2, EAST, y + 0.2)
    label("Metal3", net, EAST - 0.1, y)

for ch in channels:
    ch.draw()
box("prBoundary", 0, 0, EAST, HEIGHT)
layout.write(output)
