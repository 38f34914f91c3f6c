#!/usr/bin/env python3
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# devices of ip/preamp.sp and ip/stage2.sp: kind, W and L (um), fingers, drain gate source
DEVICE = {
    "XMT":   ("pmos", 24.0, 2.0,  4, "t0",   "vbt",  "vdd"),
    "XMTC":  ("pmos", 12.0, 1.0,  2, "t",    "vc2",  "t0"),
    "XMA":   ("pmos", 6.0,  0.5,  4, "da",   "a",    "t"),
    "XMB":   ("pmos", 6.0,  0.5,  4, "ob",   "b",    "t"),
    "XM3":   ("nmos", 4.0,  4.0,  2, "ob",   "ob",   "vss"),
    "XM3A":  ("nmos", 4.0,  4.0,  2, "da",   "da",   "vss"),
    "XM4":   ("nmos", 3.5,  4.0,  1, "pout", "ob",   "vss"),
    "XM5":   ("nmos", 4.0,  4.0,  1, "pm",   "da",   "vss"),
    "XM6":   ("nmos", 0.5,  4.0,  1, "pout", "pout", "vss"),
    "XM8":   ("pmos", 0.7,  2.8,  1, "pm",   "pm",   "x8"),
    "XM7":   ("pmos", 0.7,  2.8,  1, "pout", "pm",   "x7"),
    "XML8":  ("pmos", 5.4,  1.0,  1, "x8",   "lb",   "vdd"),
    "XML7":  ("pmos", 5.4,  1.0,  1, "x7",   "lb",   "vdd"),
    "XMVP":  ("pmos", 1.0,  4.0,  1, "vc2",  "vbt",  "vdd"),
    "XMVN2": ("nmos", 2.0,  1.0,  1, "vc2",  "vc2",  "vcas"),
    "XMVN":  ("nmos", 8.0,  1.0,  2, "vcas", "vcas", "vss"),
    "XMCL":  ("nmos", 2.0,  0.5,  1, "vdd",  "vc2",  "pout"),
    "XSA":   ("nmos", 0.3,  0.45, 1, "a",    "az1",  "pout"),
    "XSB":   ("nmos", 0.3,  0.45, 1, "b",    "az1",  "ob"),
    "XM2N":  ("nmos", 0.8,  0.9,  1, "out",  "g",    "vss"),
    "XM2P":  ("pmos", 8.0,  2.0,  2, "out",  "lb",   "vdd"),
    "XM2R":  ("pmos", 4.0,  2.0,  1, "lb",   "lb",   "vdd"),
    "XM2S":  ("nmos", 2.4,  2.0,  1, "lbs",  "vb2",  "vss"),
    "XM2C":  ("nmos", 2.0,  1.0,  1, "lb",   "vc2",  "lbs"),
    "XS2":   ("nmos", 0.3,  0.45, 1, "g",    "az2",  "out"),
}

# rows, left to right: a device name, a gap (um), or a matched group
PMOS_ROW = ["XMVP", 1.0, "XMT", 1.0, "XMTC", 8.5, "pair", 8.5, "XML8", 1.0, "XM8", 1.0,
            "XM7", 1.0, "XML7", 1.0, "XM2R", 1.0, "XM2P"]
NMOS_ROW = ["XMVN", 1.0, "XMVN2", 1.0, "XMCL", 1.0, "XM5", 1.0, "XSA", 1.0, "loads",
            1.0, "XSB", 1.0, "XM4", 1.0, "XM6", 1.0, "XS2", 1.0, "XM2N", 1.0, "XM2C", 1.0,
            "XM2S"]

# channel tracks (Metal2), top to bottom; a and b first, so that their gate stubs are
# short beside the pair's drain and tail stubs, with empty slots beside them; out and
# vb2 last, so that stage2's output stubs are short beside g's (Miller) and XM2S's
# gate stub is short
TRACKS = ["a", "", "b", "", "vdd", "vbt", "t0", "vc2", "t", "da", "ob", "x8", "pm", "x7",
          "lb", "lbs", "vcas", "pout", "", "g", "", "az1", "az2", "vb2", "out"]

# unit capacitor array, one core row A B G G B A in a ring of dummies: (column, row) ->
# top plate, bottom plate. The row is mirror-symmetric, so b sees the ramp and the column
# line alike and their opposite swings cancel on it; a has no neighbour in g, whose
# swing is the preamp's gain times a's.
UNIT = 8.0
PITCH = 10.0
CORE = {(1, 1): ("a", "ramp"), (2, 1): ("b", "vss"), (3, 1): ("g", "pout"),
        (4, 1): ("g", "pout"), (5, 1): ("b", "vss"), (6, 1): ("a", "col")}
COLS, ROWS = 8, 3

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
         "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
         "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0),
         "tm2": (134, 0), "nwell": (31, 0), "tgo": (44, 0)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m4": (50, 25)}
TRACK_PITCH = 0.5
GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
kit = db.Library.library_by_name("SG13_dev")
index = {name: layout.layer(*gds) for name, gds in LAYER.items()}


def snap(v):
    return round(v / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                            snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, x, y, mirror=False, **params):
    # one PCell at a time: each variant is built before the next is asked for
    decl = kit.layout().pcell_declaration(name)
    cell = layout.cell(layout.add_pcell_variant(kit, decl.id(), params))
    trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


class Device:
    """One PCell of ng fingers; in its own frame the channel is at y < 0."""

    def __init__(self, kind, fw, length, strips, gates, x):
        self.kind, self.fw, self.l = kind, fw, length
        self.strips, self.gates, self.x = strips, gates, x
        self.pitch = length + 0.38
        self.width = 0.3 + len(gates) * self.pitch
        self.rail = "vdd" if kind == "pmos" else "vss"
        self.both = set()
        self.gate_left = False

    def place(self, base):
        self.base = base
        self.sign = 1 if self.kind == "pmos" else -1
        pcell(self.kind + "HV", self.x, base, mirror=self.sign < 0,
              w="%.3fu" % (self.fw * len(self.gates)), l="%.3fu" % self.l, ng=len(self.gates))

    def y(self, local):
        return self.base + self.sign * local

    def strip_x(self, i):
        return self.x + 0.15 + i * self.pitch

    def gate_x(self, i):
        return self.x + 0.34 + self.l / 2 + i * self.pitch

    def nbox(self, layer, x1, y1, x2, y2):
        box(layer, x1, self.y(y1), x2, self.y(y2))

    def terminals(self):
        """Yields (net, x, side) for every strip and gate contact; side is 'channel' or 'rail'."""
        for i, net in enumerate(self.strips):
            if net == self.rail or net in self.both:
                yield net, self.strip_x(i), "rail"
            if net != self.rail or net in self.both:
                yield net, self.strip_x(i), "channel"
        i = 0
        while i < len(self.gates):
            j = i
            while j + 1 < len(self.gates) and self.gates[j + 1] == self.gates[i]:
                j += 1
            side = "rail" if self.gates[i] == self.rail else "channel"
            x1 = self.gate_x(i) - self.l / 2
            x2 = self.gate_x(j) + self.l / 2
            xc = self.gate_x((i + j) // 2)
            if self.gate_left and side == "channel":
                x1, xc = self.x - 0.45, self.x - 0.25
            if side == "channel":
                self.nbox("poly", x1, -0.57, x2, -0.18)
                self.nbox("cont", xc - 0.08, -0.50, xc + 0.08, -0.34)
                self.nbox("m1", xc - 0.08, -0.55, xc + 0.08, -0.29)
            else:
                f = self.fw
                self.nbox("poly", x1, f + 0.18, x2, f + 0.57)
                self.nbox("cont", xc - 0.08, f + 0.34, xc + 0.08, f + 0.50)
                self.nbox("m1", xc - 0.08, f + 0.29, xc + 0.08, f + 0.55)
            yield self.gates[i], xc, side + "-gate"
            i = j + 1


def single(name, x):
    kind, w, length, fingers, d, g, s = DEVICE[name]
    strips = [s if i % 2 == 0 else d for i in range(fingers + 1)]
    device = Device(kind, w / fingers, length, strips, [g] * fingers, x)
    # stage2's gain device: gate contacted beyond its source, so that g's stub keeps
    # clear of the drain (out), whose swing is the stage's gain times g's (Miller)
    device.gate_left = name == "XM2N"
    return [device]


def pair(x):
    # AABBBBAA in two-finger units sharing the tail, one shorted dummy at each end
    _, w, length, fingers, da, a, t = DEVICE["XMA"]
    _, _, _, _, ob, b, _ = DEVICE["XMB"]
    half = fingers // 2
    gates = [t] + [a] * half + [b] * (2 * half) + [a] * half + [t]
    strips = [t, t]
    for net in [da] * (half // 2) + [ob] * half + [da] * (half // 2):
        strips += [net, t]
    strips.append(t)
    assert len(strips) == len(gates) + 1
    return [Device("pmos", w / fingers, length, strips, gates, x)]


def loads(x):
    # ABBA of the two diode loads, dummies on their own active tied to vss
    _, w, length, fingers, ob, _, vss = DEVICE["XM3"]
    _, _, _, _, da, _, _ = DEVICE["XM3A"]
    fw = w / fingers
    dummy = Device("nmos", fw, length, [vss, vss], [vss], x)
    main = Device("nmos", fw, length, [da, vss, ob, vss, da], [da, ob, ob, da],
                  x + dummy.width + 0.21)
    right = Device("nmos", fw, length, [vss, vss], [vss], main.x + main.width + 0.21)
    return [dummy, main, right]


def build_row(row, x0):
    devices, x = [], x0
    for item in row:
        if isinstance(item, float):
            x += item
            continue
        group = {"pair": pair, "loads": loads}.get(item, lambda xx: single(item, xx))(x)
        devices += group
        x = group[-1].x + group[-1].width
    return devices, x


# rows: the pair at x = 0, the NMOS row about centred under it
p_devices, p_end = build_row(PMOS_ROW, 0.0)
pair_device = [d for d in p_devices if len(d.gates) > 2 and d.gates[0] == "t"][0]
p_devices, p_end = build_row(PMOS_ROW, snap(-pair_device.x - pair_device.width / 2))
pair_device = [d for d in p_devices if len(d.gates) > 2 and d.gates[0] == "t"][0]
centre = pair_device.x + pair_device.width / 2
_, n_width = build_row(NMOS_ROW, 0.0)
n_devices, n_end = build_row(NMOS_ROW, snap(2.0 - n_width / 2))

# XMCL's drain takes vdd from the channel, which XM2P's sources also reach
p_devices[-1].both.add("vdd")

# vertical plan
track_y = {net: snap(-2.3 - k * TRACK_PITCH) for k, net in enumerate(TRACKS)}
n_base = snap(track_y[TRACKS[-1]] - 0.75)
for d in p_devices:
    d.place(0.0)
for d in n_devices:
    d.place(n_base)
p_fw = max(d.fw for d in p_devices)
n_fw = max(d.fw for d in n_devices)
vdd_rail = (snap(p_fw + 1.3), snap(p_fw + 2.3))
vss_rail = (snap(n_base - n_fw - 1.5), snap(n_base - n_fw - 0.8))
left = min(p_devices[0].x, n_devices[0].x, centre - COLS * PITCH / 2) - 2.0
right = max(p_end, n_end) + 2.0

# stubs into the channel and up or down to the rails
reach = {}
pmos_stubs = []
for d in p_devices + n_devices:
    for net, x, side in d.terminals():
        gate = side.endswith("-gate")
        side = side.replace("-gate", "")
        if side == "rail":
            start = d.fw + 0.29 if gate else d.fw
            rail = vdd_rail if d.kind == "pmos" else vss_rail
            yr = (rail[0] + rail[1]) / 2
            box("m1", x - 0.08, d.y(start), x + 0.08, yr)
            continue
        yt = track_y[net]
        reach.setdefault(net, []).append(x)
        start = -0.29 if gate else 0.0
        if d.kind == "pmos":
            d.nbox("m1", x - 0.08, start, x + 0.08, -1.25)
            d.nbox("m1", x - 0.105, -1.25, x + 0.105, -0.96)
            d.nbox("v1", x - 0.095, -1.20, x + 0.095, -1.01)
            d.nbox("m2", x - 0.10, -1.70, x + 0.10, -0.96)
            d.nbox("v2", x - 0.095, -1.65, x + 0.095, -1.46)
            box("m3", x - 0.10, -1.41, x + 0.10, yt - 0.145)
            square("v2", x, yt, 0.19)
            pmos_stubs.append((x, yt))
        else:
            box("m1", x - 0.08, d.y(start), x + 0.08, yt + 0.145)
            box("m1", x - 0.105, yt - 0.145, x + 0.105, yt + 0.145)
            square("v1", x, yt, 0.19)


def clear_of_stubs(x, y):
    for xs, ys in pmos_stubs:
        if abs(xs - x) < 0.55 and ys < y + 0.3:
            raise SystemExit("lead at x=%.2f meets a stub at x=%.2f" % (x, xs))


def lead_stack(net, x, y_from):
    """Metal4 lead from y_from down to the net's track, dropped to Metal2."""
    yt = track_y[net]
    clear_of_stubs(x, yt)
    box("m4", x - 0.15, yt - 0.15, x + 0.15, y_from)
    square("v3", x, yt, 0.19)
    square("m3", x, yt, 0.40)
    square("v2", x, yt, 0.19)
    reach.setdefault(net, []).append(x)


# wells, oxide and taps
pair_x1, pair_x2 = pair_device.x, pair_device.x + pair_device.width
tap_y = (snap(pair_device.fw + 0.9), snap(pair_device.fw + 1.9))
tap_x = (snap(centre - 2.0), snap(centre + 2.0))
pcell("ntap1", tap_x[0], tap_y[0], w="%.3fu" % (tap_x[1] - tap_x[0]), l="1.0u")
box("m1", tap_x[0], tap_y[0] + 0.12, tap_x[1], tap_y[1] - 0.12)
t_strip = pair_device.strip_x(len(pair_device.strips) // 2)
box("m1", t_strip - 0.08, pair_device.fw, t_strip + 0.08, tap_y[0] + 0.5)
box("nwell", pair_x1 - 0.62, -0.62, pair_x2 + 0.62, tap_y[1] + 0.62)
p_left = [d for d in p_devices if d.x < pair_x1]
p_right = [d for d in p_devices if d.x > pair_x1]
box("nwell", p_left[0].x - 0.62, -0.62, p_left[-1].x + p_left[-1].width + 0.62, vdd_rail[1])
box("nwell", p_right[0].x - 0.62, -0.62, p_right[-1].x + p_right[-1].width + 0.62, vdd_rail[1])
box("nwell", p_left[0].x - 0.62, vdd_rail[0] - 0.62, p_right[-1].x + p_right[-1].width + 0.62,
    vdd_rail[1] + 0.62)
vx1, vx2 = p_left[0].x, p_right[-1].x + p_right[-1].width
pcell("ntap1", vx1, vdd_rail[0], w="%.3fu" % (vx2 - vx1), l="1.0u")
box("m1", vx1, vdd_rail[0], vx2, vdd_rail[1])
nx1, nx2 = min(left + 1.0, n_devices[0].x), n_end
pcell("ptap1", nx1, vss_rail[0], w="%.3fu" % (nx2 - nx1), l="0.7u")
box("m1", nx1, vss_rail[0], nx2, vss_rail[1])
box("tgo", min(vx1, nx1) - 0.8, vss_rail[0] - 0.8, max(vx2, nx2) + 0.8, vdd_rail[1] + 0.8)

# capacitor array
ax = snap(centre - (COLS * PITCH - PITCH + UNIT) / 2)
ay = snap(vdd_rail[1] + 13.5)


def unit_centre(c, r):
    return ax + c * PITCH + UNIT / 2, ay + r * PITCH + UNIT / 2


for c in range(COLS):
    for r in range(ROWS):
        pcell("cmim", ax + c * PITCH, ay + r * PITCH, w="%.1fu" % UNIT, l="%.1fu" % UNIT)
ring = [(c, 0) for c in range(COLS)] + [(COLS - 1, r) for r in range(1, ROWS)] + \
    [(c, ROWS - 1) for c in range(COLS - 2, -1, -1)] + [(0, r) for r in range(ROWS - 2, 0, -1)]
links = [(ring[k], ring[(k + 1) % len(ring)], True) for k in range(len(ring))]
links += [((c, r), (c + dc, r + dr), False) for (c, r), (top_net, bottom) in CORE.items()
          if bottom == "vss" for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1))
          if (c + dc, r + dr) in ring]
for (c1, r1), (c2, r2), dummies in links:
    x1, y1 = unit_centre(c1, r1)
    x2, y2 = unit_centre(c2, r2)
    xm, ym = (x1 + x2) / 2, (y1 + y2) / 2
    if r1 == r2:
        box("m5", min(x1, x2) + 4.4, ym - 1.0, max(x1, x2) - 4.4, ym + 1.0)
        if dummies:
            box("tm1", min(x1, x2) + 3.6, ym - 1.0, max(x1, x2) - 3.6, ym + 1.0)
    else:
        box("m5", xm - 1.0, min(y1, y2) + 4.4, xm + 1.0, max(y1, y2) - 4.4)
        if dummies:
            box("tm1", xm - 1.0, min(y1, y2) + 3.6, xm + 1.0, max(y1, y2) - 3.6)
    if dummies:
        square("tv1", xm, ym, 0.42)

# top plates: TopMetal2 leads down to TopMetal2 bars below the array, g's nearest, so
# that no lead crosses another net's bar; the drops come down in the lanes beside the
# pair, a and b alike nearest it, g and pout further out on b's side, away from a
x_edge = ax + (COLS - 1) * PITCH + UNIT + 1.5
bar_y = {"g": ay - 3.5, "b": ay - 7.5, "a": ay - 11.5}
drop = {"a": centre - 5.5, "b": centre + 5.5, "g": centre + 11.0}
ends = {}
for (c, r), (net, _) in CORE.items():
    x, y = unit_centre(c, r)
    if net == "g":
        x += 2.5 if c < COLS / 2 else -2.5
    square("tv2", x, y, 0.9)
    box("tm2", x - 1.0, bar_y[net] - 1.0, x + 1.0, y + 1.0)
    ends.setdefault(net, []).append(x)
for net, x in drop.items():
    y = bar_y[net]
    xs = ends[net] + [x]
    box("tm2", min(xs) - 1.0, y - 1.0, max(xs) + 1.0, y + 1.0)
    square("tv2", x, y, 0.9)
    box("tm1", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    square("tv1", x, y, 0.42)
    square("m5", x, y, 0.66)
    square("v4", x, y, 0.19)
    lead_stack(net, x, y + 0.15)

# bottom plates: Metal4 under the units
x3, y1 = unit_centre(3, 1)
x4, _ = unit_centre(4, 1)
xp = centre + 12.5
box("m4", x3 - 2.0, y1 - 0.5, xp + 0.5, y1 + 0.5)
box("m4", xp - 0.15, ay, xp + 0.15, y1 + 0.5)
lead_stack("pout", xp, ay)
xr, _ = unit_centre(1, 1)
box("m4", ax - 1.5, y1 - 0.5, xr + 2.0, y1 + 0.5)
xc, _ = unit_centre(6, 1)
box("m4", xc - 2.0, y1 - 0.5, x_edge, y1 + 0.5)
for x in (xr, x3, x4, xc):
    for k in range(-1, 2):
        square("v4", x + k * 1.5, y1, 0.19)
yr = yc = y1
x0, y0 = unit_centre(0, 0)
vss_y = (vss_rail[0] + vss_rail[1]) / 2
box("m4", x0 - 0.5, vss_y - 0.15, x0 + 0.5, y0 + 2.0)
for k in range(-1, 2):
    square("v4", x0, y0 + k * 1.5, 0.19)
for layer in ("v3", "v2", "v1"):
    square(layer, x0, vss_y, 0.19)
square("m3", x0, vss_y, 0.40)
square("m2", x0, vss_y, 0.40)

# tracks
for net, xs in reach.items():
    y = track_y[net]
    x1, x2 = min(xs) - 0.15, max(xs) + 0.15
    grow = max(0.0, 0.62 - (x2 - x1)) / 2
    box("m2", x1 - grow, y - 0.12, x2 + grow, y + 0.12)
labels = {"vdd": ("m1", vx1 + 0.5, (vdd_rail[0] + vdd_rail[1]) / 2),
          "vss": ("m1", nx1 + 0.5, vss_y),
          "ramp": ("m4", ax - 1.0, yr), "col": ("m4", x_edge - 0.5, yc)}
for net in ("out", "az1", "az2", "vbt", "vb2"):
    labels[net] = ("m2", min(reach[net]) - 0.05, track_y[net])

# flatten; the PCells' own texts would name nets, so only the port labels stay
top.flatten(-1, True)
for li in layout.layer_indexes():
    for shape in list(top.shapes(li).each(db.Shapes.STexts)):
        top.shapes(li).erase(shape)
for net, (layer, x, y) in labels.items():
    li = layout.layer(*TEXT[layer])
    top.shapes(li).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
bbox = top.dbbox()
print("comparator: %.1f x %.1f um" % (bbox.width(), bbox.height()))
