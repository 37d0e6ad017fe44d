# ------------------------------------------------------------------------------------------
# sspd_cp.py -- layout of the detector and pump cell
# ------------------------------------------------------------------------------------------
# generates the GDS and docs/plots/sspd_cp_layout.png (committed); units um
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("sspd_cp")
L = {name: ly.layer(*ld) for name, ld in dict(
    nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), polyres=(66, 13),
    li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44),
    m3=(70, 20), via3=(70, 44), m4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20),
    npc=(95, 20), rpm=(86, 20), urpm=(79, 20), lvtn=(125, 44), bound=(235, 4),
    m1txt=(68, 5), m2txt=(69, 5)).items()}

# ---- device sizes as drawn (blocks/sspd_cp.spice): W of one finger (the SPICE W over the
# ---- fingers, or over m, that the columns below give) and L, um; the pulse strip's L is 0.15
SIZE = {
    "XNB1": (1, 1), "XNB2": (0.42, 4), "XI1n": (1, 0.15), "XI2n": (2, 0.15), "XTGn": (2, 0.15),
    "XI3n": (4, 0.15), "XI4n": (4, 0.15), "XRBD": (4, 1), "XRT1": (4, 1), "XRP": (4, 0.3),
    "XDPn": (4, 0.15), "XSPn": (4, 0.15), "XM1": (4, 0.3), "XMT1": (4, 1), "XMB0": (4, 1),
    "XMT2": (4, 1), "XM2": (4, 0.3), "XSNn": (4, 0.15), "XDNn": (4, 0.15), "XRN": (4, 0.3),
    "XRT2": (4, 1), "XMN5": (0.42, 0.3), "XMK3": (0.42, 0.3), "XMK1": (0.42, 0.3),
    "XMK2": (0.42, 0.3), "XGN0": (1, 0.15), "XGN1": (1, 0.15), "XW3": (2, 0.15), "XW4": (2, 0.15),
    "XCC": (4, 0.5), "XCD": (4, 0.5), "XDS": (2, 0.5), "XL2n": (1, 0.15), "XL1n": (1, 0.15),
    "XL3n": (0.5, 0.15), "XG0n": (0.5, 0.15), "XG1n": (0.5, 0.15), "XPB1": (0.5, 2),
    "XPB2": (0.5, 2), "XI1p": (3, 0.15), "XI2p": (3, 0.15), "XTGp": (3, 0.15), "XI3p": (4, 0.15),
    "XI4p": (4, 0.15), "XDPp": (4, 0.35), "XSPp": (4, 0.35), "XMS2": (0.5, 0.35),
    "XMS1": (0.5, 0.35), "XMS3": (0.5, 0.35), "XMP1": (0.5, 0.35), "XMP2": (0.5, 0.35),
    "XMP4": (0.5, 0.35), "XGS1": (1, 0.35), "XGS0": (1, 0.35), "XSNp": (4, 0.35),
    "XDNp": (4, 0.35), "XW1": (2, 0.35), "XW2": (2, 0.35), "XCA": (4, 0.5), "XCB": (4, 0.5),
    "XDK": (4, 0.5), "XL2p": (1.5, 0.15), "XL1p": (1.5, 0.15), "XL3p": (1.5, 0.15),
    "XG0p": (1.5, 0.15), "XG1p": (1.5, 0.15), "XI5n": (1, 0.15), "XI5p": (3, 0.15),
    "XI6n": (0.5, 0.15), "XI6p": (1.5, 0.15), "XI7n": (0.5, 0.15), "XI7p": (1.5, 0.15),
    "XI8n": (1, 0.15), "XI8p": (3, 0.15), "XI9n": (1, 0.15), "XI9p": (3, 0.15),
    "XI10n": (0.5, 0.15), "XI10p": (1.5, 0.15), "XI11n": (1, 0.15), "XI11p": (3, 0.15),
    "XN1": (1.5, 0.15), "XP1": (1, 0.15), "XN2": (1.5, 0.15), "XP2": (1, 0.15),
    "XN3": (1.5, 0.15), "XP3": (1, 0.15), "XI12n": (1, 0.15), "XI12p": (3, 0.15),
}
HOLD = 2.1  # hold MIMs XCHP, XCHN, XCDP, XCDN: side, um
# resistors: W and L of one segment, um (the folded degenerations are two segments each); the
# lines' far heads move with L, and a high-po/xhigh-po swap is its implant box (rpm, urpm) below
RES = {"XRRD": (0.5, 32), "XRD": (0.5, 32), "XR2": (0.35, 29.4), "XR1": (0.35, 3.5),
       "XRB": (0.35, 17)}


MIRROR = [None]  # while a device is drawn mirrored: its axis


def box(layer, x1, y1, x2, y2):
    if MIRROR[0] is not None:
        x1, x2 = 2 * MIRROR[0] - x1, 2 * MIRROR[0] - x2
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def sq(layer, x, y, a):
    box(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


# ---- via stack between two levels (li=0, m1=1 .. m4=4), centred on x, y
CUTS = ["mcon", "via1", "via2", "via3"]
CUT = [0.17, 0.15, 0.2, 0.2]
PAD = ["li", "m1", "m2", "m3", "m4"]
PADW = [0.35, 0.32, 0.4, 0.5, 0.5]


def stack(x, y, lo, hi):
    for k in range(lo, hi):
        sq(CUTS[k], x, y, CUT[k])
    for k in range(lo, hi + 1):
        sq(PAD[k], x, y, PADW[k])


def mim(x, y, a, b, cx, cy):
    """A MIM's top plate (capm), taken up to a met4 pad at cx, cy by four via3."""
    box("capm", x, y, x + a, y + b)
    box("m4", cx - 0.365, cy - 0.365, cx + 0.365, cy + 0.365)
    for i in (-0.2, 0.2):
        for j in (-0.2, 0.2):
            sq("via3", cx + i, cy + j, 0.2)


# ---- rows: y_loc is up from the rail for the NMOS row, mirrored for the PMOS row
class Row:
    def __init__(self, base, flip, rail):
        self.base, self.flip, self.rail, self.pins = base, flip, rail, []

    def y(self, v):
        return self.base - v if self.flip else self.base + v

    def box(self, layer, x1, y1, x2, y2):
        box(layer, x1, self.y(y1), x2, self.y(y2))


TOPD, BAR = 4.0, 4.2  # diffusion tops, gate bar bottom (row coordinates)


def mos(row, x, w, l, g, sd, lvt=False, flip=False):
    """A MOSFET of len(sd)-1 fingers, each w/l, gate contact at the left (flip: drawn mirrored,
    contact at the right); returns its right end."""
    sd = sd.split()
    nf = len(sd) - 1
    dx = x + 0.8
    width = nf * l + (nf - 1) * 0.29 + 0.58
    npins = len(row.pins)
    if flip:
        MIRROR[0] = x + (0.8 + width) / 2
    row.box("diff", dx, TOPD - w, dx + width, TOPD)
    if lvt:
        row.box("lvtn", dx - 0.18, TOPD - w - 0.18, dx + width + 0.18, TOPD + 0.18)
    # gates and the bar that joins them, contact on the bar left of the diffusion
    for i in range(nf):
        gx = dx + 0.29 + i * (l + 0.29)
        row.box("poly", gx, TOPD - w - 0.13, gx + l, BAR + 0.33)
    row.box("poly", dx - 0.515, BAR, dx + 0.29 + nf * l + (nf - 1) * 0.29, BAR + 0.33)
    gxc = dx - 0.35
    row.box("licon", gxc - 0.085, BAR + 0.08, gxc + 0.085, BAR + 0.25)
    row.box("li", gxc - 0.085, BAR - 0.01, gxc + 0.085, BAR + 0.34)
    row.box("mcon", gxc - 0.085, BAR + 0.08, gxc + 0.085, BAR + 0.25)
    row.pins.append((g, gxc, BAR + 0.02))
    # source/drain columns
    n = int((w - 0.12 - 0.17) / 0.34 + 1e-9) + 1
    span = 0.17 + (n - 1) * 0.34
    yb = TOPD - w / 2 - span / 2
    for i, net in enumerate(sd):
        cx = dx + 0.145 + i * (l + 0.29)
        for k in range(n):
            row.box("licon", cx - 0.085, yb + k * 0.34, cx + 0.085, yb + k * 0.34 + 0.17)
        ytop = yb + span
        nm = max(1, int((span - 0.17) / 0.36 + 1e-9) + 1)
        for k in range(nm):
            row.box("mcon", cx - 0.085, ytop - 0.17 - k * 0.36, cx + 0.085, ytop - k * 0.36)
        ylo = ytop - 0.17 - (nm - 1) * 0.36
        if net == row.rail:
            row.box("li", cx - 0.085, ytop + 0.09, cx + 0.085, -0.5)
            row.box("m1", cx - 0.13, ytop + 0.06, cx + 0.13, -0.5)
        else:
            row.box("li", cx - 0.085, yb - 0.09, cx + 0.085, ytop + 0.09)
            row.box("m1", cx - 0.13, ylo - 0.06, cx + 0.13, ytop + 0.06)
            row.pins.append((net, cx, ytop))
    if flip:
        row.pins[npins:] = [(n, 2 * MIRROR[0] - px, py) for n, px, py in row.pins[npins:]]
        MIRROR[0] = None
    return dx + width


POS = {}  # name: left end, right end


def place(row, x, devices):
    """Devices left to right (name, w, l, gate, source/drain columns[, lvt[, flip]]); a number
    moves x. A mirrored device after an unmirrored one keeps the gap its gate contact would need."""
    last = False
    for d in devices:
        if isinstance(d, (int, float)):
            x, last = d, False
            continue
        name, g, sd, *opt = d
        w, l = SIZE[name]
        lvt, flip = (list(opt) + [False, False])[:2]
        x0 = x + (0.8 if flip and not last else 0)
        x = mos(row, x0, w, l, g, sd, bool(lvt), bool(flip))
        POS[name], last = (x0, x), bool(flip)


def rail(row, tap_impl, x1, x2):
    row.box("tap", x1, -0.75, x2, -0.4)
    row.box(tap_impl, x1 - 0.125, -0.875, x2 + 0.125, -0.2)
    row.box("li", x1, -0.74, x2, -0.41)
    row.box("m1", x1, -0.85, x2, -0.3)
    for k in range(int((x2 - x1 - 0.3) / 0.34) + 1):
        row.box("licon", x1 + 0.15 + k * 0.34, -0.66, x1 + 0.32 + k * 0.34, -0.49)
    for k in range(int((x2 - x1 - 0.3) / 0.38) + 1):
        row.box("mcon", x1 + 0.15 + k * 0.38, -0.66, x1 + 0.32 + k * 0.38, -0.49)


# ======================================= resistors ========================================
# horizontal high-po lines; heads 2.2 um with the kit's 0.19 x 2.0 licon slot; a head's
# via stack sits at its offset along the slot (None: a fold, joined in li)
HEAD = 2.2
ends = []  # (net, x, y) of each head's via stack


def res(x, y, w, body, a, b, sa=1.0, sb=1.0):
    box("poly", x, y - w / 2, x + body + 2 * HEAD, y + w / 2)
    box("polyres", x + HEAD, y - w / 2, x + HEAD + body, y + w / 2)
    for hx, net, off in ((x + 0.1, a, sa), (x + HEAD + body + 0.1, b, sb)):
        box("licon", hx, y - 0.095, hx + 2.0, y + 0.095)
        box("li", hx - 0.08, y - 0.175, hx + 2.08, y + 0.175)
        if net:
            ends.append((net, hx + off, y))
    return x + HEAD + body + 0.1 + sb  # the far head's via


def span_x(x, r):
    return x + 2 * HEAD + RES[r][1]  # a line's right end


YA, YB, YC, YD = 1.0, 2.6, 4.8, 6.4
# the degenerations folded: two segments side by side, joined in li at the far ends
RRX = 44.3 - RES["XRRD"][1]                                # far heads by the replica's pins
R1X = res(RRX, YA, *RES["XRRD"], None, "r1", sb=0.2)       # XRRD1
R2X = res(RRX, YB, *RES["XRRD"], None, "r2", sb=1.8)       # XRRD2
box("li", RRX + 0.1, YA, RRX + 2.1, YB)
KX = res(15.0, YC, *RES["XR2"], "m", "k", sa=1.76, sb=0.9)  # XR2, pulse width
FX = res(3.5, YD, *RES["XR1"], "e", "f", sa=1.8, sb=1.44)   # XR1, pulse start
VDX = res(70.0, YC, *RES["XRB"], "rb", "VDD", sb=0.8)      # XRB, replica bias (xhigh-po)
box("rpm", 14.7, 3.15, span_x(15.0, "XR2") + 0.3, YC + 0.475)
box("rpm", 3.2, YD - 0.635, span_x(3.5, "XR1") + 0.3, YD + 0.635)
box("urpm", 69.7, YC - 0.635, span_x(70.0, "XRB") + 0.3, YC + 0.635)
box("psdm", 0.0, 0.35, 94.9, YD + 0.575)
box("npc", 0.0, 0.35, 94.9, YD + 0.575)
for net, x, y in ends:
    stack(x, y, 0, 2)

# ---- the RCs' MIMs beside their resistors' heads, top plates brought to the heads in met4;
# ---- bottom plates on VSS by their own via stacks
mim(6.0, 1.0, 3.7, 3.7, 9.15, 4.15)                    # XC1
mim(11.2, 0.9, 3.85, 3.85, 14.5, 4.2)                  # XC2
HUB = {"f": (FX, YD), "m": (16.86, YC)}
box("m4", 8.9, 4.1, 9.4, 6.65)
box("m4", 8.9, 6.15, FX + 0.25, 6.65)
box("m4", 14.45, 4.25, 17.11, 5.05)
for x1, y1, a in ((6.0, 1.0, 3.7), (11.2, 0.9, 3.85)):
    box("m3", x1 - 0.14, y1 - 0.14, x1 + a + 0.14, y1 + a + 0.14)
    box("m3", x1 + a - 0.36, y1 + a + 0.14, x1 + a + 0.14, 8.1)
for x, y in HUB.values():
    sq("via3", x, y, 0.2)
    sq("m3", x, y, 0.5)

# ======================================= NMOS row ==========================================
N = Row(8.4, False, "VSS")
lv = True
place(N, 1.0, [
    # cascode bias
    ("XNB1", "IB", "VSS vcp"),
    ("XNB2", "vcn", "VSS vcn", lv),
    25.59,                                                 # the pulse strip
    # clocks
    ("XI1n", "REF", "VSS a"),
    ("XI2n", "a", "VSS b"),
    ("XTGn", "VDD", "a c"),
    ("XI3n", "b", "VSS ckn"),
    ("XI4n", "c", "VSS ckp"),
    # replica bias, replica, dummy and main samplers, pair, tails, bias diode; the SN half is
    # the SP half drawn mirrored (last field 1), so the two hold nodes see the same wiring
    ("XRBD", "rb", "VSS rb"),
    ("XRT1", "rb", "VSS r1 VSS"),
    ("XRP", "DP", "r1 VDD r1", lv, 1),
    ("XDPn", "ckp", "VCOP DP", lv, 1),
    ("XSPn", "ckn", "VCOP SP", lv),
    ("XM1", "SP", "d1 s1 d1", lv),
    ("XMT1", "IB", "VSS s1 VSS"),
    ("XMB0", "IB", "VSS IB VSS"),
    ("XMT2", "IB", "VSS s2 VSS", 0, 1),
    ("XM2", "SN", "d2 s2 d2", lv, 1),
    ("XSNn", "ckn", "VCON SN", lv, 1),
    ("XDNn", "ckp", "VCON DN", lv),
    ("XRN", "DN", "r2 VDD r2", lv),
    ("XRT2", "rb", "VSS r2 VSS", 0, 1),
    # sink legs and switches, cascodes, dump diode
    ("XMN5", "d4", "VSS d4 VSS d4"),
    ("XMK3", "d4", "VSS xn VSS xn"),
    ("XMK1", "d4", "VSS xn0"),
    ("XMK2", "d4", "xn1 VSS xn1"),
    ("XGN0", "G0", "xn0 xn", lv),
    ("XGN1", "G1", "xn1 xn", lv),
    ("XW3", "pc", "xn yna", lv),
    ("XW4", "pcb", "xn ynb", lv),
    ("XCC", "vcn", "VCTRL yna VCTRL", lv),
    ("XCD", "vcn", "dsnk ynb dsnk", lv),
    ("XDS", "dsrc", "VSS dsrc"),
    # logic
    ("XL2n", "EN", "VSS xl"),
    ("XL1n", "PULSE", "xl pcb"),
    ("XL3n", "pcb", "VSS pc"),
    ("XG0n", "G0", "VSS g0b"),
    ("XG1n", "G1", "VSS g1b"),
])
# the detector's and the pair's axis (the s1, s2 heads sit either side of it)
AX = (POS["XMB0"][0] + 0.8 + POS["XMB0"][1]) / 2
# the pump's degeneration, drawn once the axis is known: its s1, s2 heads either side of it
RDX = AX - 1.515
res(RDX, YA, *RES["XRD"], "s1", None, sa=1.0)              # XRD1
res(RDX, YB, *RES["XRD"], "s2", None, sa=1.83)             # XRD2
box("li", span_x(RDX, "XRD") - 2.0, YA, span_x(RDX, "XRD") - 0.2, YB)
box("rpm", 0.0, 0.45, span_x(RDX, "XRD") + 0.4, 3.15)
for net, x, y in ends[-2:]:
    stack(x, y, 0, 2)


def join(row, net, xa, xb):
    """A switch's drain column straight onto the next gate contact in met1: one pin (xa) left."""
    row.box("m1", min(xa, xb) - 0.13, BAR - 0.005, max(xa, xb) + 0.13, BAR + 0.335)
    row.pins[:] = [p for p in row.pins if not (p[0] == net and abs(p[1] - xb) < 1e-3)]


SPX = POS["XSPn"][0] + 1.385  # XSPn's drain column
join(N, "SP", SPX, POS["XM1"][0] + 0.45)
join(N, "SN", 2 * AX - SPX, POS["XM2"][1] - 0.45)
DPX = POS["XDPn"][0] + 0.145  # XDPn's drain column, onto the replica's gate
join(N, "DP", DPX, POS["XRP"][1] - 0.45)
join(N, "DN", 2 * AX - DPX, POS["XRN"][0] + 0.45)


# ======================================= pulse strip =======================================
# the pulse chain as CMOS pairs over the VSS rail, one gate each, PMOS in their own well under
# a VDD rail: NMOS from 8.6, gate contacts at 10.6, PMOS from 11.2, rail at 14.5-15.05
YNB, YG, YPB, YV = 8.6, 10.6, 11.2, 14.775


def pair(x, wn, wp, g, n, p):
    """NMOS columns n under PMOS columns p, one finger; returns right end, gate x, columns."""
    dx, cols = x + 0.8, {}
    for y0, w, nets, sup, yr in ((YNB, wn, n, "VSS", N.y(-0.575)), (YPB, wp, p, "VDD", YV)):
        box("diff", dx, y0, dx + 0.73, y0 + w)
        k = int((w - 0.29) / 0.34 + 1e-9) + 1
        yb = y0 + (w - 0.17 - (k - 1) * 0.34) / 2
        yt = yb + 0.17 + (k - 1) * 0.34
        for cx, net in zip((dx + 0.145, dx + 0.585), nets.split()):
            for j in range(k):
                box("licon", cx - 0.085, yb + j * 0.34, cx + 0.085, yb + j * 0.34 + 0.17)
            for j in range(0, k, 2):
                box("mcon", cx - 0.085, yb + j * 0.34, cx + 0.085, yb + j * 0.34 + 0.17)
            if net == sup:
                box("li", cx - 0.085, yt + 0.09 if sup == "VSS" else yb - 0.09, cx + 0.085, yr)
                box("m1", cx - 0.13, yt + 0.06 if sup == "VSS" else yb - 0.06, cx + 0.13, yr)
            else:
                box("li", cx - 0.085, yb - 0.09, cx + 0.085, yt + 0.09)
                box("m1", cx - 0.13, yb - 0.06, cx + 0.13, yt + 0.06)
                cols.setdefault(net, []).append((cx, yb - 0.06, yt + 0.06))
    box("poly", dx + 0.29, YNB - 0.13, dx + 0.44, YPB + wp + 0.13)
    box("poly", dx - 0.515, YG - 0.165, dx + 0.44, YG + 0.165)
    for layer, a in (("licon", 0.17), ("mcon", 0.17), ("m1", 0.32)):
        sq(layer, dx - 0.35, YG, a)
    box("li", dx - 0.435, YG - 0.175, dx - 0.265, YG + 0.175)
    return dx + 0.73, dx - 0.35, cols


G, O = {}, {}  # gate x, and the columns of each net, by device
x = 8.56
for name, g, n, p in (
        ("XI5", "b", "VSS e", "VDD e"),
        ("XI6", "f", "VSS g", "VDD g"),
        ("XI7", "g", "VSS h", "VDD h"),
        ("XI8", "h", "VSS rd1", "VDD rd1"),
        ("XI9", "rd1", "VSS k", "VDD k"),
        ("XI10", "m", "VSS n", "VDD n"),
        ("XI11", "n", "VSS d2b", "VDD d2b"),
        ("XN1", "rd1", "pb x1", "VDD pb"),            # with XP1
        ("XN2", "d2b", "x1 x2", "VDD pb"),            # with XP2
        ("XN3", "EN", "x2 VSS", "VDD pb"),            # with XP3
        ("XI12", "pb", "VSS PULSE", "VDD PULSE")):
    pn = {"XN1": "XP1", "XN2": "XP2", "XN3": "XP3"}.get(name)
    wn, wp = (SIZE[name][0], SIZE[pn][0]) if pn else (SIZE[name + "n"][0], SIZE[name + "p"][0])
    x, G[name], O[name] = pair(x + (0.2 if name == "XI6" else 0), wn, wp, g, n, p)
# inverter outputs: drain to drain; the next gate in the gap, or an m2 lane for a far one
for name in ("XI5", "XI6", "XI7", "XI8", "XI9", "XI10", "XI11", "XI12"):
    (cx, lo, _), (_, _, hi) = next(iter(O[name].values()))
    box("m1", cx - 0.13, lo, cx + 0.13, hi)
for a, b in (("XI6", "XI7"), ("XI7", "XI8"), ("XI8", "XI9"), ("XI10", "XI11")):
    box("m1", next(iter(O[a].values()))[0][0], YG - 0.16, G[b], YG + 0.16)


def lane(y, *xs):
    for x in xs:
        sq("via1", x, y, 0.15)
    box("m2", min(xs) - 0.16, y - 0.15, max(xs) + 0.16, y + 0.15)


for name, y2 in (("XN1", 12.16), ("XN2", 12.76), ("XN3", 12.46)):
    box("m1", G[name] - 0.13, YG, G[name] + 0.13, y2)
lane(12.0, O["XI8"]["rd1"][0][0], G["XN1"])
lane(12.6, O["XI11"]["d2b"][0][0], G["XN2"])
# NAND3 output pb: the series end and the three PMOS drains, on to XI12's gate
pbx = [O["XN1"]["pb"][0][0]] + [O[d]["pb"][-1][0] for d in ("XN1", "XN2", "XN3")]
box("m1", pbx[0] - 0.13, O["XN1"]["pb"][0][2], pbx[0] + 0.13, YG + 0.16)
for cx in pbx[1:]:
    box("m1", cx - 0.13, YG - 0.16, cx + 0.13, YPB + 0.2)
box("m1", pbx[-1], YG - 0.16, G["XI12"], YG + 0.16)
lane(YG, *pbx)
# series nodes x1, x2 in li under the NMOS
for a, b, net in (("XN1", "XN2", "x1"), ("XN2", "XN3", "x2")):
    box("li", O[a][net][0][0] - 0.085, 8.2, O[b][net][0][0] + 0.085, 8.37)
    for d in (a, b):
        box("li", O[d][net][0][0] - 0.085, 8.2, O[d][net][0][0] + 0.085, YNB + 0.3)
# well, implants and the VDD rail
box("nwell", 9.1, 10.75, 25.9, 15.3)
box("psdm", 9.2, YPB - 0.125, 25.8, 14.325)
box("nsdm", 9.175, 14.475, 25.825, 15.075)
box("npc", 8.8, YG - 0.265, 25.6, YG + 0.265)
box("tap", 9.3, 14.6, 25.7, 14.95)
box("li", 9.3, 14.61, 25.7, 14.94)
box("m1", 9.2, 14.5, 25.7, 15.05)
for k in range(47):
    box("licon", 9.45 + k * 0.34, 14.69, 9.62 + k * 0.34, 14.86)
for k in range(43):
    box("mcon", 9.45 + k * 0.38, 14.69, 9.62 + k * 0.38, 14.86)
N.pins.append(("VDD", 24.2, 15.0 - N.base))
# nodes taken out in met3: gate pads, drains
drops = [("b", G["XI5"], YG), ("f", G["XI6"], YG), ("m", G["XI10"], YG),
         ("EN", G["XN3"], 12.3), ("k", O["XI9"]["k"][0][0], 13.2),
         ("PULSE", O["XI12"]["PULSE"][0][0], 12.8)]
# e: from XI5's drains to its resistor line at x 5.4
sq("via1", O["XI5"]["e"][0][0], 11.6, 0.15)
box("m2", 5.2, 11.45, O["XI5"]["e"][0][0] + 0.16, 11.75)

# ======================================= channel tracks ====================================
# one line a track (its nets don't overlap), NMOS tracks from the bottom up, PMOS tracks from
# the top down; analog nets between static ones, and a static one between ckn and ckp
PITCH = 0.44
NT = """DP SP SN DN d4 pcb
VCOP s1 s2 VCON yna
vcp d1 d2 ynb xl g0b
r1 G0
VDD
k r2 xn dsnk
IB xn1 dsrc
vcn g1b
EN
PULSE
REF a ckp xn0 pc
c rb VCTRL
b ckn G1""".splitlines()
PT = """VSS DP xs0 DN ysa dsrc G0
vcp
REF a SP SN pc
vcn VCTRL
c d1 d2 d4 ysb dsnk
b xs1 g0b
VCOP VCON G1
ckn pcb
g1b
ckp PULSE
xs EN""".splitlines()
YT0 = 13.9  # first NMOS track: just over the pulse strip's m2 drops (the row's pins need only m1)
ytn = {net: YT0 + i * PITCH for i, t in enumerate(NT) for net in t.split()}
yp0 = YT0 + len(NT) * PITCH + 0.6 + (len(PT) - 1) * PITCH
ytp = {net: yp0 - i * PITCH for i, t in enumerate(PT) for net in t.split()}

# ======================================= PMOS row ==========================================
P = Row(yp0 + 0.8 + BAR + 0.33, True, "VDD")
place(P, 1.0, [
    # cascode bias
    ("XPB1", "vcp", "VDD vcp", lv),
    ("XPB2", "vcp", "VDD vcn", lv),
    25.59,                                                 # over the pulse strip
    # clocks
    ("XI1p", "REF", "VDD a"),
    ("XI2p", "a", "VDD b VDD"),
    ("XTGp", "VSS", "a c a"),
    ("XI3p", "b", "VDD ckn VDD ckn"),
    ("XI4p", "c", "VDD ckp VDD ckp"),
    # dummy and main samplers, source legs, diode loads, sink mirror (about the pair's axis)
    36.12,
    ("XDPp", "ckn", "DP VCOP", lv),
    ("XSPp", "ckp", "VCOP SP", lv),
    ("XMS2", "d1", "xs1 VDD xs1", lv),
    ("XMS1", "d1", "VDD xs0", lv),
    ("XMS3", "d1", "xs VDD xs VDD", lv),
    ("XMP1", "d1", "VDD d1 VDD d1 VDD", lv),
    ("XMP2", "d2", "VDD d2 VDD d2 VDD", lv),
    ("XMP4", "d2", "VDD d4 VDD d4", lv),
    ("XGS1", "g1b", "xs1 xs", lv),
    ("XGS0", "g0b", "xs0 xs", lv),
])
place(P, 2 * AX - POS["XSPp"][1] - 0.8, [
    ("XSNp", "ckp", "VCON SN", lv, 1),
    ("XDNp", "ckn", "DN VCON", lv, 1),
    # steering switches, cascodes, dump diode
    ("XW1", "pcb", "xs ysa", lv),
    ("XW2", "pc", "xs ysb", lv),
    ("XCA", "vcp", "VCTRL ysa VCTRL ysa VCTRL", lv),
    ("XCB", "vcp", "dsrc ysb dsrc ysb dsrc", lv),
    ("XDK", "dsnk", "VDD dsnk", lv),
    # logic
    ("XL2p", "EN", "VDD pcb"),
    ("XL1p", "PULSE", "VDD pcb"),
    ("XL3p", "pcb", "VDD pc"),
    ("XG0p", "G0", "VDD g0b"),
    ("XG1p", "G1", "VDD g1b"),
])

# ---- mirror gates strapped in li along the gate bars, diode drains dropped onto the strap:
# ---- one pin each to the channel, so d1, d2, d4 stay local to their groups
def strap(row, net, first, last, keep):
    x1 = POS[first][0] + 0.45
    x2 = max([POS[last][0] + 0.45] + [px for n, px, py in row.pins
                                      if n == net and POS[first][0] <= px <= POS[last][1]])
    row.box("li", x1 - 0.085, BAR - 0.01, x2 + 0.085, BAR + 0.34)
    pins = []
    for n, px, py in row.pins:
        if n != net or not POS[first][0] <= px <= POS[last][1]:
            pins.append((n, px, py))
            continue
        if abs(py - BAR - 0.02) > 1e-6:  # a diode's drain column
            row.box("m1", px - 0.13, py, px + 0.13, BAR + 0.335)
            row.box("mcon", px - 0.085, BAR + 0.08, px + 0.085, BAR + 0.25)
        elif abs(px - keep) > 1e-3:
            row.box("m1", px - 0.13, BAR - 0.005, px + 0.13, BAR + 0.335)
        if abs(px - keep) < 1e-3:
            pins.append((n, px, py))
    row.pins[:] = pins


strap(P, "d1", "XMS2", "XMP1", POS["XMP1"][0] + 0.45)
strap(P, "d2", "XMP2", "XMP4", POS["XMP2"][0] + 0.45)
strap(N, "d4", "XMN5", "XMK2", POS["XMN5"][0] + 0.45)
D4X = POS["XMN5"][0] + 0.45

# ======================================= rails and wells ===================================
XR = 102.56
rail(N, "psdm", 0.3, XR)
for x1, x2, y2 in ((0.3, 9.1, TOPD + 0.125), (9.1, 25.9, 10.225 - N.base),
                   (25.9, XR, TOPD + 0.125)):
    N.box("nsdm", x1, -0.2, x2, y2)
rail(P, "nsdm", 0.3, XR)
P.box("psdm", 0.3, -0.2, XR, TOPD + 0.125)
P.box("nwell", 0.1, -1.1, XR + 0.2, TOPD + 0.3)
# npc along the gate bars, 0.1 past each gate contact's licon
for row, x1, x2 in ((N, 0.3, 8.9), (N, 25.8, XR), (P, 0.3, XR)):
    row.box("npc", x1, BAR - 0.02, x2, BAR + 0.35)

# ---- pins into the channel: NMOS pins up to the lower tracks, PMOS pins down to the upper
span = {}
for row, yt in ((N, ytn), (P, ytp)):
    for net, x, y in row.pins:
        ty, y0 = yt[net], row.y(y)
        box("m1", x - 0.13, y0, x + 0.13, ty + (0.16 if ty > y0 else -0.16))
        sq("via1", x, ty, 0.15)
        span.setdefault((ty, net), []).append(x)

# ======================================= MIMs ==============================================
# ---- hold capacitors over the PMOS samplers, top plates down to pads under the row; the
# ---- SN side's are the SP side's mirrored about the pair's axis
YPAD = yp0 + 0.45
YCAP = yp0 + 2.1
MIMS = [  # net, left edge, side, pad x
    ("DP", DPX - 1.615 - HOLD / 2, HOLD, DPX - 1.615),                 # XCDP
    ("SP", SPX - HOLD / 2, HOLD, SPX),                                 # XCHP
]
MIMS += [(net.replace("P", "N"), 2 * AX - x - a, a, 2 * AX - px)    # XCDN, XCHN
         for net, x, a, px in MIMS]
for net, x, a, px in MIMS:
    mim(x, YCAP, a, a, px, YCAP + 0.55)
    box("m4", px - 0.25, YPAD - 0.25, px + 0.25, YCAP + 0.5)
    sq("via3", px, YPAD, 0.2)
    sq("m3", px, YPAD, 0.5)
box("m3", 36.335, YCAP - 0.14, 2 * AX - 36.335, YCAP + 2.24)

# ---- the cascode-bias MIMs over the resistors and the NMOS row: XCN on VSS, XCP on VDD (its
# ---- plate takes the VDD line from XRB), top plates up in met4 to their tracks. Each bias
# ---- runs the cell's length in one channel only (vcn NMOS, vcp PMOS), across the detector once
for net, x, px, yt in (("vcn", 56.0, 64.0, ytn), ("vcp", 75.0, 80.7, ytp)):
    mim(x, 1.8, 10, 10, px, 11.25)
    box("m4", px - 0.25, 11.2, px + 0.25, yt[net] + 0.25)
    sq("via3", px, yt[net], 0.2)
    sq("m3", px, yt[net], 0.5)
VCPX = next(x for n, x, y in N.pins if n == "vcp")  # XNB1's drain up to the PMOS track
VCNX = next(x for n, x, y in P.pins if n == "vcn")  # XPB2's drain down to the NMOS track
box("m3", 55.86, 1.66, 67.5, 11.94)
box("m3", 74.86, 1.66, max(90.3, VDX + 0.2), 11.94)

# ======================================= met3 lines ========================================
# (net, x, bottom, top): from a resistor head, a rail or a track to a track, a rail or a MIM
# pad (N, P: the net's NMOS or PMOS track; none given: from the one to the other)
YRN, YRP = N.y(-0.575), P.y(-0.575)
LINES = [
    ("VSS", 1.0, YRN, "P"), ("VSS", 36.5, YRN, YCAP), ("VDD", XR - 0.7, "N", YRP),
    ("r1", R1X, YA, "N"), ("r2", R2X, YB, "N"),
    ("s1", RDX + 1.1, YA, "N"), ("s2", RDX + 1.93, YB, "N"),
    ("rb", 71.1, YC, "N"), ("k", KX, YC, "N"), ("VDD", VDX, YC, "N"), ("e", 5.4, YD, 11.6),
    ("f", FX, YD, YG), ("m", 16.86, YC, YG),
    *[(net, x, y, "N") for net, x, y in drops if net in ("b", "EN", "k", "PULSE")],
    ("DP", DPX - 1.615, "N", YPAD), ("SP", SPX, "N", YPAD), ("SN", 2 * AX - SPX, "N", YPAD),
    ("DN", 2 * AX - DPX + 1.615, "N", YPAD), ("vcn", 64.0, "N", "N"), ("vcp", 80.7, "P", "P"),
    ("vcp", VCPX), ("vcn", VCNX),
    ("REF", 26.4), ("a", 27.3), ("b", 29.9), ("c", 31.3), ("ckn", 32.3),
    ("ckp", 34.5), ("VCOP", 42.19), ("d1", 45.95), ("d2", 55.0), ("VCON", 2 * AX - 42.19),
    ("d4", D4X),
    ("VCTRL", 84.76), ("dsrc", 87.06), ("dsnk", 88.56), ("EN", 92.86), ("PULSE", 93.56),
    ("pcb", 94.56), ("pc", 95.26), ("G0", 95.96), ("g0b", 97.86), ("G1", 98.56), ("g1b", 99.26),
]
for net, x, *ends_ in LINES:
    lo, hi = [{"N": ytn.get(net), "P": ytp.get(net)}.get(v, v) for v in (ends_ or ("N", "P"))]
    box("m3", x - 0.165, lo - 0.165, x + 0.165, hi + 0.165)
    for yt in (ytn, ytp):
        if net in yt and lo - 1e-6 <= yt[net] <= hi + 1e-6:
            sq("via2", x, yt[net], 0.2)
            span.setdefault((yt[net], net), []).append(x)
for net, x, y in ends + [("e", 5.4, 11.6)]:
    sq("via2", x, y, 0.2)
for net, x, y in drops:
    stack(x, y, 1, 2)
    sq("via2", x, y, 0.2)
for x, y in ((1.0, YRN), (9.59, YRN), (14.94, YRN), (36.5, YRN), (67.1, YRN), (XR - 0.7, YRP)):
    stack(x, y, 1, 3)

# ---- tracks
for (y, net), xs in span.items():
    box("m2", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)

# ======================================= ports =============================================
for net in "VCOP VCON REF EN G1 G0 IB VCTRL SP SN PULSE".split():
    y = ytn[net]
    top.shapes(L["m2txt"]).insert(db.DText(net, db.DTrans(min(span[(y, net)]), y)))
top.shapes(L["m1txt"]).insert(db.DText("VSS", db.DTrans(1.0, YRN)))
top.shapes(L["m1txt"]).insert(db.DText("VDD", db.DTrans(1.0, YRP)))
box("bound", 0, 0, XR + 0.3, P.y(-1.1))
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
ly.write(GDS, options)

# ---- picture
view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, int(900 * P.y(-1.1) / (XR + 0.3)))
