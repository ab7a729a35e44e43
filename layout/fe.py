import os
import sys

import klayout.db as db

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds")
PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "capm": (89, 44), "urpm": (79, 20), "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("fe")
mirror = 1


def rect(name, x0, y0, x1, y1):
    x0, x1 = sorted((mirror * x0, mirror * x1))
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, min(y0, y1), x1, max(y0, y1)))


def label(metal, text, x, y):
    top.shapes(layout.layer(*TEXT[metal])).insert(db.DText(text, mirror * x, y))


# centred array of square cuts in a box, returning the box that they fill
def cuts(name, x0, y0, x1, y1, size, space):
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = (x0 + x1 - (nx - 1) * pitch - size) / 2
    sy = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(name, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
    return sx, sy, sx + (nx - 1) * pitch + size, sy + (ny - 1) * pitch + size


# li runs 0.08 past the end cuts along one axis, as li.5 asks
def li_over(box, along_x):
    x0, y0, x1, y1 = box
    if along_x:
        rect("li", x0 - 0.08, y0, x1 + 0.08, y1)
    else:
        rect("li", x0, y0 - 0.08, x1, y1 + 0.08)


VIAS = {
    "mcon": ("li", "met1", 0.17, 0.19, 0.0, 0.06),
    "via": ("met1", "met2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("met2", "met3", 0.2, 0.2, 0.085, 0.065),
    "via3": ("met3", "met4", 0.2, 0.2, 0.09, 0.065),
    "via4": ("met4", "met5", 0.8, 0.8, 0.19, 0.31),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT = {"met1": "mcon", "met2": "via", "met3": "via2", "met4": "via3", "met5": "via4"}
MIN_PAD = {"li": 0.33, "met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5, "met5": 1.6}


# via stack with landing pads, from one metal up to another
def via(x, y, lower, upper, nx=1, ny=1):
    levels = STACK[STACK.index(lower):STACK.index(upper) + 1]
    for below, above in zip(levels, levels[1:]):
        cut = CUT[above]
        _, _, size, space, enc_below, enc_above = VIAS[cut]
        wx = nx * size + (nx - 1) * space
        wy = ny * size + (ny - 1) * space
        cuts(cut, x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2, size, space)
        for metal, enc in ((below, enc_below), (above, enc_above)):
            hx = max(wx / 2 + enc, MIN_PAD[metal] / 2)
            hy = max(wy / 2 + enc, MIN_PAD[metal] / 2 if metal != "li" else wy / 2)
            rect(metal, x - hx, y - hy, x + hx, y + hy)


# source and drain stripes between gates, along one axis from start
def stripes(start, gates, l, middle):
    spans, gate_spans, at = [], [], start
    for g in range(gates + 1):
        width = 0.29 if g in (0, gates) else middle
        spans.append((at, at + width))
        at += width
        if g < gates:
            gate_spans.append((at, at + l))
            at += l
    return spans, gate_spans, at


# channel along x, gate heads above or below; returns the stripe and gate spans
def mos_x(x0, y0, w, l, kind, gates=1, middle=0.46, head="top", sd_met1=True, bare=()):
    spans, gate_spans, x = stripes(x0, gates, l, middle)
    rect("diff", x0, y0, x, y0 + w)
    rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x + 0.125, y0 + w + 0.125)
    for n, (a, b) in enumerate(spans):
        if n in bare:
            continue
        box = cuts("licon", a + 0.06, y0 + 0.075, b - 0.06, y0 + w - 0.075, 0.17, 0.17)
        li_over(box, False)
        if sd_met1:
            cuts("mcon", a + 0.06, box[1], b - 0.06, box[3], 0.17, 0.19)
            rect("met1", a + 0.03, y0 + 0.015, b - 0.03, y0 + w - 0.015)
    for a, b in gate_spans:
        if head == "top":
            rect("poly", a, y0 - 0.13, b, y0 + w + 0.485)
            gy0, gy1 = y0 + w + 0.235, y0 + w + 0.405
        else:
            rect("poly", a, y0 - 0.485, b, y0 + w + 0.13)
            gy0, gy1 = y0 - 0.405, y0 - 0.235
        inset = 0.05 if b - a >= 0.27 else 0.0
        li_over(cuts("licon", a + inset + 0.08 * (b - a > 0.6), gy0, b - inset - 0.08 * (b - a > 0.6), gy1, 0.17, 0.17), True)
        rect("npc", a - 0.1 * (b - a < 0.37), gy0 - 0.1, b + 0.1 * (b - a < 0.37), gy1 + 0.1)
    return spans, gate_spans


# channel along y, gate heads to one side
def mos_y(x0, y0, w, l, kind, gates=1, middle=0.58, head="right"):
    spans, gate_spans, y = stripes(y0, gates, l, middle)
    rect("diff", x0, y0, x0 + w, y)
    rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x0 + w + 0.125, y + 0.125)
    for a, b in spans:
        li_over(cuts("licon", x0 + 0.075, a + 0.06, x0 + w - 0.075, b - 0.06, 0.17, 0.17), True)
    for a, b in gate_spans:
        if head == "right":
            rect("poly", x0 - 0.13, a, x0 + w + 0.485, b)
            gx0, gx1 = x0 + w + 0.235, x0 + w + 0.405
        else:
            rect("poly", x0 - 0.485, a, x0 + w + 0.13, b)
            gx0, gx1 = x0 - 0.405, x0 - 0.235
        cuts("licon", gx0, a + 0.05, gx1, b - 0.05, 0.17, 0.17)
        rect("npc", gx0 - 0.1, a - 0.1 * (b - a < 0.37), gx1 + 0.1, b + 0.1 * (b - a < 0.37))
    return spans, gate_spans


# n tap in an n-well or p tap on the substrate, up to met1
def tap_stripe(x0, y0, x1, y1, kind):
    rect("tap", x0, y0, x1, y1)
    rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    horizontal = x1 - x0 > y1 - y0
    if horizontal:
        box = cuts("licon", x0 + 0.14, y0 + 0.06, x1 - 0.14, y1 - 0.06, 0.17, 0.17)
        li_over(box, True)
        cuts("mcon", box[0], y0 + 0.06, box[2], y1 - 0.06, 0.17, 0.19)
        rect("met1", x0, y0 + 0.03, x1, y1 - 0.03)
    else:
        box = cuts("licon", x0 + 0.06, y0 + 0.14, x1 - 0.06, y1 - 0.14, 0.17, 0.17)
        li_over(box, False)
        cuts("mcon", x0 + 0.06, box[1], x1 - 0.06, box[3], 0.17, 0.19)
        rect("met1", x0 + 0.03, y0, x1 - 0.03, y1)


# unit array
# rows 0 and 7 are dummies; the eight dem units sit in rows 2 to 5, point-symmetric
# about the array centre, with i and 7 - i opposite each other
PITCH = 2.6
SLOTS = {
    (1, -1): "ib1", (1, 1): "srcb",
    (2, -1): "src0", (2, 1): "src1",
    (3, -1): "src2", (3, 1): "src3",
    (4, -1): "src4", (4, 1): "src5",
    (5, -1): "src6", (5, 1): "src7",
    (6, -1): "ib2", (6, 1): "dummy",
}
DRAIN_NET = {"ib1": "ib1", "srcb": "nb", "ib2": "ib2"}
UNIT_Y = 0.6
VG_X = 10.3
CAS_X = 21.3
BUS_ER = (21.4, 22.0)
BUS_NL = (22.6, 23.2)
ARRAY_TOP = 8 * PITCH
BAR_ER = -2.6
BAR_NL = -3.6
EDGE = 27.0

rect("nwell", -25.2, -1.9, 25.2, ARRAY_TOP + 0.9)

for row in range(8):
    y = row * PITCH + UNIT_Y
    for side in (-1, 1):
        mirror = side
        unit = SLOTS.get((row, side), "dummy")
        spans, gates = mos_x(0.0, y, 1.0, 20.0, "p", sd_met1=False, bare=(0,))
        drain = spans[1]
        gate = gates[0]
        gate_y = (y + 1.235, y + 1.405)
        if side == 1:
            li_over(cuts("licon", -0.085, y + 0.075, 0.085, y + 0.925, 0.17, 0.17), False)
            cuts("mcon", -0.085, y + 0.095, 0.085, y + 0.905, 0.17, 0.19)
        # a dummy's gate and drain reach vdd through the nearest tap row, so lvs drops it as shorted
        if unit == "dummy":
            rect("li", drain[0] + 0.06, y + 1.0, drain[1] - 0.06, gate_y[1])
            rect("li", gate[0] + 0.05, gate_y[0], drain[1] - 0.06, gate_y[1])
            cuts("mcon", drain[0] + 0.06, y + 0.075, drain[1] - 0.06, y + 0.925, 0.17, 0.19)
            going_up = row >= 6
            rect("met1", drain[0] + 0.03, y + 0.015 if going_up else y + 0.985, drain[1] - 0.03,
                 ARRAY_TOP + 0.45 if going_up else -1.2)
            continue
        via(VG_X, (gate_y[0] + gate_y[1]) / 2, "li", "met1")
        cuts("mcon", drain[0] + 0.06, y + 0.075, drain[1] - 0.06, y + 0.925, 0.17, 0.19)
        rect("met1", drain[0] + 0.03, y + 0.015, drain[1] - 0.03, y + 0.985)
        if unit in DRAIN_NET:
            net = DRAIN_NET[unit]
            rect("met1", drain[0] + 0.03, y + 0.35, EDGE, y + 0.65)
            label("met1", net, EDGE - 0.2, y + 0.5)
            continue

        # cascodes, e_r below, n_l above, drains joined in li
        index = int(unit[3:])
        yb = row * PITCH + 0.22
        cspans, cgates = mos_y(CAS_X, yb, 2.0, 0.5, "p", gates=2, head="right")
        rect("li", drain[0] + 0.06, yb + 0.995, CAS_X + 0.2, yb + 1.165)
        for (a, b), net, bus in ((cspans[0], "e_r", BUS_ER), (cspans[2], "n_l", BUS_NL)):
            cuts("mcon", CAS_X + 0.2, a + 0.06, CAS_X + 1.8, b - 0.06, 0.17, 0.19)
            low = a - 0.1 if net == "e_r" else a + 0.03
            high = b - 0.03 if net == "e_r" else b + 0.1
            rect("met1", CAS_X + 0.1, low, CAS_X + 1.9, high)
            via((bus[0] + bus[1]) / 2, (low + high) / 2, "met1", "met2")
        for (a, b), net in ((cgates[0], f"gr{index}"), (cgates[1], f"gl{index}")):
            middle = (a + b) / 2
            gx = CAS_X + 2.0 + 0.32
            rect("li", gx - 0.165, middle - 0.085, gx + 0.165, middle + 0.085)
            cuts("mcon", gx - 0.085, middle - 0.085, gx + 0.085, middle + 0.085, 0.17, 0.19)
            rect("met1", gx - 0.145, middle - 0.15, EDGE, middle + 0.15)
            label("met1", net, EDGE - 0.2, middle)

for side in (-1, 1):
    mirror = side
    rect("psdm", CAS_X - 0.125, 2 * PITCH + 0.095, CAS_X + 2.125, 5 * PITCH + 2.505)
mirror = 1

# n-well taps above and below the array, and the vdd spine
for y0 in (-1.4, ARRAY_TOP + 0.1):
    tap_stripe(-24.7, y0, 24.7, y0 + 0.34, "n")
mirror = 1
rect("met1", -0.115, -1.4, 0.115, ARRAY_TOP + 0.44)

# n_l and e_r buses, joined under the array
for side in (-1, 1):
    mirror = side
    rect("met2", BUS_ER[0], BAR_ER - 0.2, BUS_ER[1], 5 * PITCH + 2.4)
    rect("met2", BUS_NL[0], BAR_NL - 0.2, BUS_NL[1], 5 * PITCH + 2.4)
mirror = 1
rect("met2", -BUS_ER[1], BAR_ER - 0.2, BUS_ER[1], BAR_ER + 0.2)
rect("met2", -BUS_NL[1], BAR_NL - 0.2, BUS_NL[1], BAR_NL + 0.2)

# vg spines on met1 inside the array, met2 above it
for side in (-1, 1):
    mirror = side
    rect("met1", VG_X - 0.16, PITCH + UNIT_Y + 1.1, VG_X + 0.16, 6 * PITCH + UNIT_Y + 2.1)
    via(VG_X, 6 * PITCH + UNIT_Y + 1.9, "met1", "met2")
    rect("met2", VG_X - 0.2, 6 * PITCH + UNIT_Y + 1.7, VG_X + 0.2, ARRAY_TOP + 1.1)
mirror = 1

# hold capacitor, vg on the met4 top plate and vdd on the met3 bottom plate
CAP_Y = ARRAY_TOP + 3.5
CAP = (-25.0, CAP_Y, 25.0, CAP_Y + 50.0)
rect("capm", *CAP)
# the bottom plate runs well past the top plate, so the top plate's fringe ends on vdd
rect("met3", CAP[0] - 4.0, CAP[1] - 1.15, CAP[2] + 3.0, CAP[3] + 3.0)
rect("met4", CAP[0] + 0.2, CAP[1] + 0.2, CAP[2] - 0.2, CAP[3] - 0.2)
for i in range(24):
    for j in range(24):
        x = CAP[0] + 1.1 + 2.0 * i
        y = CAP[1] + 1.1 + 2.0 * j
        cuts("via3", x, y, x + 0.8, y + 0.8, 0.2, 0.2)
label("met4", "vg", 0.0, CAP_Y + 25.0)

# vg climbs to the top plate below the bottom plate's edge
for side in (-1, 1):
    mirror = side
    via(VG_X, ARRAY_TOP + 0.9, "met2", "met4")
    rect("met4", VG_X - 0.25, ARRAY_TOP + 0.65, VG_X + 0.25, CAP_Y + 0.6)
mirror = 1

# vdd from the top tap row to the bottom plate, and up to the shield
rect("met1", -27.2, ARRAY_TOP + 0.13, -24.7, ARRAY_TOP + 0.41)
via(-27.0, ARRAY_TOP + 0.27, "met1", "met2")
rect("met2", -27.2, ARRAY_TOP + 0.1, -26.8, CAP_Y + 1.0)
via(-27.0, CAP_Y + 0.8, "met2", "met3")
via(-27.0, CAP_Y + 20.0, "met3", "met5")
label("met1", "vdd", -26.0, ARRAY_TOP + 0.27)

# shield over c_s, the vg spines and the hold switch
rect("met5", -29.0, -2.0, 44.0, CAP[3] + 3.0)

# hold switch in its own p-well over deep n-well, body on vf
D0 = CAP_Y + 2.0
rect("dnwell", 30.0, D0, 37.0, D0 + 6.0)
ring = db.Region(db.DBox(29.6, D0 - 0.4, 37.4, D0 + 6.4).to_itype(layout.dbu))
ring -= db.Region(db.DBox(31.03, D0 + 1.03, 35.97, D0 + 4.97).to_itype(layout.dbu))
top.shapes(layout.layer(*LAYERS["nwell"])).insert(ring)
tap_stripe(29.85, D0 + 0.2, 30.35, D0 + 5.8, "n")
via(30.1, D0 + 5.0, "met1", "met5")
hold_spans, hold_gates = mos_x(31.6, D0 + 2.0, 0.42, 1.0, "n")
tap_stripe(34.2, D0 + 1.6, 34.6, D0 + 3.4, "p")
via((hold_spans[0][0] + hold_spans[0][1]) / 2, D0 + 2.21, "met1", "met4")
rect("met4", CAP[2] - 0.6, D0 + 1.96, (hold_spans[0][0] + hold_spans[0][1]) / 2 + 0.19, D0 + 2.46)
gate_x = sum(hold_gates[0]) / 2
via(gate_x, D0 + 2.42 + 0.32, "li", "met1")
rect("met1", gate_x - 0.16, D0 + 2.6, gate_x + 0.16, D0 + 4.6)
rect("met1", gate_x - 0.16, D0 + 4.3, 43.0, D0 + 4.6)
label("met1", "hold", 42.8, D0 + 4.45)

# middle-node switch on the substrate, its gate head below
fsw_spans, fsw_gates = mos_x(40.0, D0 + 2.0, 0.42, 1.0, "n", head="bottom")
gate_x = sum(fsw_gates[0]) / 2
via(gate_x, D0 + 2.0 - 0.32, "li", "met1")
rect("met1", gate_x - 0.16, D0 + 0.8, gate_x + 0.16, D0 + 1.84)
rect("met1", gate_x - 0.16, D0 + 0.8, 43.0, D0 + 1.1)
label("met1", "hold_b", 42.8, D0 + 0.95)
tap_stripe(42.6, D0 + 1.6, 43.0, D0 + 3.4, "p")

# va and vf on met2
va_left = sum(hold_spans[1]) / 2
va_right = sum(fsw_spans[0]) / 2
via(va_left, D0 + 2.21, "met1", "met2")
via(va_right, D0 + 2.21, "met1", "met2")
rect("met2", va_left, D0 + 2.01, va_right, D0 + 2.41)
label("met2", "va", 38.0, D0 + 2.21)
vf_x = sum(fsw_spans[1]) / 2
rect("met1", fsw_spans[1][0] + 0.03, D0 + 2.0, fsw_spans[1][1] - 0.03, D0 + 3.76)
via(vf_x, D0 + 3.6, "met1", "met2")
via(34.4, D0 + 3.2, "met1", "met2")
rect("met2", 34.2, D0 + 3.4, vf_x + 0.2, D0 + 3.8)
rect("met2", 34.2, D0 + 3.0, 34.6, D0 + 3.8)

# vg follower pair, sharing ft
F0 = D0 + 11.5
rect("nwell", 30.4, F0, 40.9, F0 + 6.3)
fol_spans, fol_gates = mos_x(31.0, F0 + 0.8, 4.0, 4.0, "p", gates=2)
rect("lvtn", fol_gates[0][0] - 0.18, F0 + 0.62, fol_gates[1][1] + 0.18, F0 + 4.98)
tap_stripe(31.0, F0 + 5.65, 40.0, F0 + 5.99, "n")
via(39.0, F0 + 5.82, "met1", "met5")
via(sum(fol_gates[0]) / 2, F0 + 4.8 + 0.32, "li", "met4")
rect("met4", CAP[2] - 0.6, F0 + 4.87, sum(fol_gates[0]) / 2 + 0.19, F0 + 5.37)
rect("li", fol_gates[1][0] + 0.05, F0 + 5.035, fol_spans[2][1] - 0.06, F0 + 5.205)
rect("li", fol_spans[2][0] + 0.06, F0 + 4.0, fol_spans[2][1] - 0.06, F0 + 5.205)
label("met1", "fd1", sum(fol_spans[0]) / 2, F0 + 2.8)
label("met1", "ft", sum(fol_spans[1]) / 2, F0 + 2.8)
via(sum(fol_spans[2]) / 2, F0 + 1.2, "met1", "met2")
rect("met2", vf_x - 0.2, D0 + 3.4, vf_x + 0.2, F0 + 1.4)
rect("met2", sum(fol_spans[2]) / 2 - 0.2, F0 + 1.0, vf_x + 0.2, F0 + 1.4)
label("met2", "vf", vf_x, F0 - 2.0)

# power-down pull-up in its own n-well on vu
P0 = F0 + 8.0
rect("nwell", 31.5, P0, 35.4, P0 + 1.9)
pull_spans, pull_gates = mos_x(32.0, P0 + 0.6, 0.42, 1.0, "p")
tap_stripe(34.5, P0 + 0.3, 34.84, P0 + 1.5, "n")
rect("met1", pull_spans[1][0] + 0.03, P0 + 0.62, 34.8, P0 + 0.95)
label("met1", "vu", 34.67, P0 + 1.2)
via(sum(pull_spans[0]) / 2, P0 + 0.81, "met1", "met4")
rect("met4", CAP[2] - 0.6, P0 + 0.56, sum(pull_spans[0]) / 2 + 0.25, P0 + 1.06)
gate_x = sum(pull_gates[0]) / 2
via(gate_x, P0 + 1.02 + 0.32, "li", "met1")
label("met1", "pd_b", gate_x, P0 + 1.34)

# r_bias, four xhigh_po strips in series between two dummies on each side
STRIP_Y = [-5.0 - 0.83 * k for k in range(8)]
R_HALF = 19.08
for y in STRIP_Y:
    rect("poly", -R_HALF, y - 0.175, R_HALF, y + 0.175)
    rect("polyres", -17.0, y - 0.175, 17.0, y + 0.175)
    rect("npc", -R_HALF - 0.095, y - 0.27, R_HALF + 0.095, y + 0.27)
    for end in (-1, 1):
        mirror = end
        rect("licon", 17.0, y - 0.095, 19.0, y + 0.095)
        rect("li", 16.92, y - 0.175, 19.08, y + 0.175)
        cuts("mcon", 17.0, y - 0.085, 19.0, y + 0.085, 0.17, 0.19)
        rect("met1", 16.945, y - 0.125, 19.05, y + 0.125)
    mirror = 1
rect("urpm", -R_HALF - 0.2, STRIP_Y[-1] - 0.635, R_HALF + 0.2, STRIP_Y[0] + 0.635)
rect("psdm", -R_HALF - 0.11, STRIP_Y[-1] - 0.285, R_HALF + 0.11, STRIP_Y[0] + 0.285)


def jumper(side, first, second):
    global mirror
    mirror = side
    rect("met1", 16.945, STRIP_Y[first] + 0.125, 19.05, STRIP_Y[second] - 0.125)
    mirror = 1


jumper(1, 2, 3)
jumper(-1, 3, 4)
jumper(1, 4, 5)
for side in (-1, 1):
    jumper(side, 0, 1)
    jumper(side, 6, 7)
# the benches set nodesets on rb1 to rb3, so the extracted nets keep these names
label("met1", "rb1", 18.0, (STRIP_Y[2] + STRIP_Y[3]) / 2)
label("met1", "rb2", -18.0, (STRIP_Y[3] + STRIP_Y[4]) / 2)
label("met1", "rb3", 18.0, (STRIP_Y[4] + STRIP_Y[5]) / 2)

# substrate taps and the vss bar
tap_stripe(-24.7, -4.15, 24.7, -3.81, "p")
VSS_Y = -27.0
tap_stripe(-26.0, VSS_Y, 46.6, VSS_Y + 0.34, "p")
tap_stripe(-25.6, -12.0, -25.26, -5.0, "p")
rect("met1", -25.57, VSS_Y, -25.29, -5.0)
label("met1", "vss", 0.0, VSS_Y + 0.17)
for side in (-1, 1):
    mirror = side
    rect("met1", 17.5, STRIP_Y[1], 18.5, -4.0)
    rect("met1", 17.5, VSS_Y + 0.1, 18.5, STRIP_Y[6])
mirror = 1
via(24.0, -3.98, "met1", "met2")
rect("met2", 23.8, VSS_Y + 0.17, 24.2, -3.98)
via(24.0, VSS_Y + 0.17, "met1", "met2")
via(46.3, VSS_Y + 0.17, "met1", "met2")
rect("met2", 46.1, VSS_Y + 0.17, 46.5, D0 + 2.5)
via(42.8, D0 + 2.5, "met1", "met2")
rect("met2", 42.8, D0 + 2.3, 46.5, D0 + 2.7)

# n_l from the bus to the first strip and the bypass
byp_spans, byp_gates = mos_x(-22.95, STRIP_Y[5] - 0.5, 1.0, 0.5, "n", head="bottom")
rect("met2", -BUS_NL[1], STRIP_Y[5] - 0.2, -BUS_NL[0], BAR_NL)
nl_x = sum(byp_spans[0]) / 2
via(nl_x, STRIP_Y[5], "met1", "met2")
via(-(BUS_NL[0] + BUS_NL[1]) / 2, STRIP_Y[2], "met1", "met2")
rect("met1", -19.0, STRIP_Y[2] - 0.15, -(BUS_NL[0] + BUS_NL[1]) / 2 + 0.16, STRIP_Y[2] + 0.15)
label("met2", "n_l", 0.0, BAR_NL)
label("met2", "e_r", 0.0, BAR_ER)
gate_x = sum(byp_gates[0]) / 2
via(gate_x, STRIP_Y[5] - 0.5 - 0.32, "li", "met1")
label("met1", "pre_db", gate_x, STRIP_Y[5] - 0.82)

# e_l from the last strip and the bypass to q_l
el_x = sum(byp_spans[1]) / 2
rect("met1", el_x - 0.1, STRIP_Y[5] - 0.15, -17.0, STRIP_Y[5] + 0.15)
via(el_x, STRIP_Y[5], "met1", "met2")

# q_l and q_r side by side. The kit's fixed cell is read from the PDK at build time,
# so the project holds no copy of it.
kit = db.Layout()
kit.read(KIT_GDS)
pnp = layout.create_cell(PNP)
pnp.copy_tree(kit.cell(PNP))
Q_Y = -20.5
for name, x in (("q_l", -7.2), ("q_r", 0.5)):
    top.insert(db.DCellInstArray(pnp.cell_index(), db.DTrans(x, Q_Y)))
    rect("li", x + 3.0, Q_Y + 0.13, x + 3.7, Q_Y + 1.285)
    cuts("mcon", x + 1.5, Q_Y + 0.215, x + 5.2, Q_Y + 0.385, 0.17, 0.19)
    rect("met1", x + 1.4, Q_Y + 0.16, x + 5.3, Q_Y + 0.44)
    rect("met1", x + 1.4, VSS_Y, x + 1.8, Q_Y + 0.44)
    via(x + 3.35, Q_Y + 3.35, "met1", "met2")
    rect("met2", x + 3.15, Q_Y + 3.35, x + 3.55, -12.2)
rect("met2", el_x - 0.2, -12.6, -7.2 + 3.55, -12.2)
rect("met2", el_x - 0.2, -12.6, el_x + 0.2, STRIP_Y[5])
label("met2", "e_l", -10.0, -12.4)
via(20.5, BAR_ER, "met2", "met3")
rect("met3", 20.3, -12.6, 20.7, BAR_ER)
via(20.5, -12.4, "met2", "met3")
rect("met2", 0.5 + 3.15, -12.6, 20.7, -12.2)

layout.write(sys.argv[1] if len(sys.argv) > 1 else "fe.gds")
