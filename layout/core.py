#!/usr/bin/env python3
"""Rigtap drawn core: the res_high_po string and the tap tree with its bit drivers.

Writes build/layout/core.gds with one top cell, core, whose ports are those of
netlist/core.spice. The unit devices come from the kit's Magic generators
(layout/devices.tcl, under build/layout/devices); this script places, matches and
wires them. Run from the project root with the kit's Python: $PYTHON_EXE layout/core.py

Floor plan (half one on the left, half two its mirror on the right):

    column one | tree levels 0 1 2 3 4 | dacin | 4 3 2 1 0 | column two
                     (tree rows at the taps; control lines at each level's left)
    ------------------ vdd and vss rails, control bus -----------------------
                          bit drivers at the tree's foot

Column one holds units 1..32 (rb at its foot up to n16 at its head), column two units
33..64 (n16 at its head down to rt at its foot). Column two sits two unit pitches
lower, so that both tree halves are the same rows mirrored and dacin is one short bar.
"""
import os
import sys

import klayout.db as db

DEVICES = "build/layout/devices"
OUT = "build/layout/core.gds"

# layers (GDS layer, datatype)
NWELL, TAP, LICON, LI, MCON = (64, 20), (65, 44), (66, 44), (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM = (93, 44), (94, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5)}

# tap of each tree row, row 0 at the foot; half two is the mirror of half one
TREE_TAPS = [
    ["rb"] + ["n%d" % i for i in range(1, 16)],
    ["n%d" % i for i in range(31, 15, -1)],
]
# bit drivers: first inverter code_k -> cb_k, second cb_k -> ct_k
DRIVERS = [("code%d" % k, "cb%d" % k, "ct%d" % k) for k in range(5)]

LEVELS = 5
WIRE = 0.26        # met1 tap lines and jumpers
BAR = 0.32         # met2 bars over the fingers
LINE = 0.30        # met2 control and node lines
TRACK = 0.34       # met3 control bus

ly = db.Layout()
ly.dbu = 0.001
for name in ["column", "drvn", "drvp"] + ["tg%d%s" % (k, t) for k in range(LEVELS) for t in "np"]:
    ly.read(os.path.join(DEVICES, name + ".gds"))
top = ly.create_cell("core")


def boxes(cell, layer):
    return [s.dbox for s in cell.shapes(ly.layer(*layer)).each() if not s.is_text()]


class Device:
    """A generated unit: its diffusion box, source/drain strips and gate pads (met1)."""

    def __init__(self, name):
        self.cell = ly.cell(name)
        d = db.DBox()
        for b in boxes(self.cell, (65, 20)):
            d += b
        self.diff = d
        m1 = boxes(self.cell, M1)
        self.strips = sorted([b for b in m1 if b.bottom >= d.bottom - 1e-6 and b.top <= d.top + 1e-6],
                             key=lambda b: b.left)
        self.top_pads = sorted([b for b in m1 if b.bottom > d.top], key=lambda b: b.left)
        self.bot_pads = sorted([b for b in m1 if b.top < d.bottom], key=lambda b: b.left)


def snap(v):
    """On the kit's 5 nm grid."""
    return round(v / 0.005) * 0.005


class Draw:
    """Shapes into the top cell; half two is drawn in half one's frame, mirrored in x."""

    def __init__(self):
        self.mirror = False

    def x(self, x):
        return -x if self.mirror else x

    def rect(self, layer, x0, y0, x1, y1):
        a, b = sorted((snap(self.x(x0)), snap(self.x(x1))))
        y0, y1 = sorted((snap(y0), snap(y1)))
        top.shapes(ly.layer(*layer)).insert(db.DBox(a, y0, b, y1))

    def label(self, layer, text, x, y):
        top.shapes(ly.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(db.DVector(snap(self.x(x)), snap(y)))))

    def place(self, dev, dx, dy, rot=False):
        """Instance of a device moved by (dx, dy) in the half's frame (rot: turned 90 degrees)."""
        t = db.DTrans(db.DTrans.R90 if rot else db.DTrans.R0, db.DVector(snap(dx), snap(dy)))
        if self.mirror:
            t = db.DTrans(db.DTrans.M90, db.DVector(0, 0)) * t
        top.insert(db.DCellInstArray(dev.cell.cell_index(), t))

    # contacts and vias, centred at (x, y)
    def via1(self, x, y, vertical=True):
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        if vertical:
            self.rect(M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        else:
            self.rect(M1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.rect(M2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(M2, x - 0.15, y - 0.185, x + 0.15, y + 0.185)
        self.rect(M3, x - 0.17, y - 0.17, x + 0.17, y + 0.17)

    def mcons(self, x0, x1, y0, y1):
        """mcons on a 0.17 li strip over [x0, x1] x [y0, y1] (one row or one column)."""
        if x1 - x0 > y1 - y0:
            n = int((x1 - x0 - 0.17) / 0.4) + 1
            start = snap((x0 + x1) / 2 - (n - 1) * 0.2)
            for i in range(n):
                cx = start + 0.4 * i
                self.rect(MCON, cx - 0.085, y0, cx + 0.085, y1)
        else:
            n = int((y1 - y0 - 0.17) / 0.4) + 1
            start = snap((y0 + y1) / 2 - (n - 1) * 0.2)
            for i in range(n):
                cy = start + 0.4 * i
                self.rect(MCON, x0, cy - 0.085, x1, cy + 0.085)

    def tie(self, kind, x0, y0, x1, y1):
        """Substrate (p) or well (n) tie strip 0.17 wide with its li, licons every 0.34 um."""
        self.rect(TAP, x0, y0, x1, y1)
        self.rect(LI, x0, y0, x1, y1)
        self.rect(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if x1 - x0 > y1 - y0:
            n = int((x1 - x0 - 0.41) / 0.34) + 1
            start = snap((x0 + x1) / 2 - (n - 1) * 0.17)
            for i in range(n):
                cx = start + 0.34 * i
                self.rect(LICON, cx - 0.085, y0, cx + 0.085, y1)
        else:
            n = int((y1 - y0 - 0.41) / 0.34) + 1
            start = snap((y0 + y1) / 2 - (n - 1) * 0.17)
            for i in range(n):
                cy = start + 0.34 * i
                self.rect(LICON, x0, cy - 0.085, x1, cy + 0.085)


d = Draw()
col = Device("column")
units = sorted(boxes(col.cell, (66, 13)), key=lambda b: b.left)     # unit bodies, along x
heads = boxes(col.cell, M1)
PITCH = units[1].left - units[0].left                               # unit pitch, 1.89 um
ring = db.DBox()
for b in boxes(col.cell, TAP):
    ring += b
ROWS = len(units)                                                   # 34: a dummy at each end

# Turned 90 degrees the column's units lie along x, stacked in y; (x, y) -> (-y, x).
# In a half's frame the tap side is +x. Row 0 of column one is centred at y = 0.
def unit_heads(i):
    """(tap-side head, far-side head) boxes of unit i, in the turned column's own frame."""
    u = units[i]
    mine = [b for b in heads if b.left >= u.left - 0.1 and b.right <= u.right + 0.1]
    turned = [db.DBox(-b.top, b.left, -b.bottom, b.right) for b in mine]
    return max(turned, key=lambda b: b.left), min(turned, key=lambda b: b.left)


HEAD_TAP, HEAD_FAR = unit_heads(0)
ROW0 = (units[0].left + units[0].right) / 2          # row 0 centre in the turned frame
RING_HALF = -ring.bottom                               # the ring's half width across the units


def nets_of_column(half):
    """Node at each boundary b (between local rows b and b+1), b = 0..32."""
    names = ["rb"]
    for s in range(32):
        names += ["m%d" % s if s != 15 else "ctr", "n%d" % (s + 1) if s < 31 else "rt"]
    col_one = names[:33]                       # boundaries 0..32: rb .. n16
    col_two = list(reversed(names[32:]))       # local boundary 0 is rt at the foot
    return col_one if half == 0 else col_two


# ---------------------------------------------------------------- tree geometry
P = PITCH
NDEV = [Device("tg%dn" % k) for k in range(LEVELS)]
PDEV = [Device("tg%dp" % k) for k in range(LEVELS)]


def stripes():
    """x of every part of each level's stripe in half one's frame, from dacin (x = 0) out."""
    out = [None] * LEVELS
    xnode = 0.0
    for k in reversed(range(LEVELS)):
        s = {"node": xnode}
        s["ntap_r"] = xnode - 0.55
        s["ntap_l"] = s["ntap_r"] - 0.17
        s["pdiff_r"] = s["ntap_l"] - 0.45
        s["pdiff_l"] = s["pdiff_r"] - PDEV[k].diff.width()
        s["ndiff_r"] = s["pdiff_l"] - 0.6
        s["ndiff_l"] = s["ndiff_r"] - NDEV[k].diff.width()
        s["ct"] = s["ndiff_l"] - 0.7
        s["cb"] = s["ct"] - 0.6
        s["ptap_r"] = s["cb"] - 0.45
        s["ptap_l"] = s["ptap_r"] - 0.17
        out[k] = s
        xnode = s["ptap_l"] - 0.8
    return out


ST = stripes()
COL_X = ST[0]["ptap_l"] - 1.2 - RING_HALF - 0.125      # column centre line
RING_R = COL_X + RING_HALF                               # tap-side edge of the guard ring


def row_y(k, j):
    """y of the tap line (node A) of tree row j at level k."""
    return (2 ** (k + 1) * j + 2 ** k - 0.5) * P


def tap_y(half, b):
    """y of boundary b's tap line (between local rows b and b+1) in a half."""
    return (b + 0.5 - 2 * half) * P


def line_x(k, net):
    return ST[k]["cb"] if net.startswith("cb") else ST[k]["ct"]


# ---------------------------------------------------------------- string column
def column(half):
    y0 = -2 * half * P                                  # row 0 centre
    d.place(col, COL_X, y0 - ROW0, rot=True)
    # turned frame -> half frame: (x + COL_X, y + y0 - ROW0)
    def head(i, tap_side):
        h = unit_heads(i)[0 if tap_side else 1]
        return db.DBox(h.left + COL_X, h.bottom + y0 - ROW0, h.right + COL_X, h.top + y0 - ROW0)
    names = nets_of_column(half)
    top_row = ROWS - 1
    # series jumpers: boundary b joins rows b and b+1, even on the tap side, odd on the far side
    for b in range(0, 33):
        tap_side = b % 2 == 0
        lo, hi = head(b, tap_side), head(b + 1, tap_side)
        x0, x1 = (lo.right - 0.5, lo.right) if tap_side else (lo.left, lo.left + 0.5)
        ya, yb = (lo.center().y, hi.center().y)
        if b == 0:                                      # foot: row 1 alone, down to the tap line
            ya = tap_y(half, 0) - WIRE / 2
        if b == 32:                                     # head: row 32 alone, up to the tap line
            yb = tap_y(half, 32) + WIRE / 2
        d.rect(M1, x0, ya, x1, yb)
        if names[b] == "ctr":
            d.label(M1, "ctr", (x0 + x1) / 2, (ya + yb) / 2)
    # dummies: both heads to the guard ring, with mcons on its li
    for i, edge in ((0, -1), (top_row, 1)):
        outer = y0 - ROW0 + (ring.left if edge < 0 else ring.right)
        inner = outer - 0.17 * edge
        for tap_side in (True, False):
            h = head(i, tap_side)
            ya, yb = sorted((outer + 0.06 * edge, h.center().y))
            d.rect(M1, h.left + 0.1, ya, h.right - 0.1, yb)
            d.mcons(h.left + 0.25, h.right - 0.25, *sorted((outer, inner)))
    return names


# ---------------------------------------------------------------- tree
def gate_bar(pads, x_line):
    """met1 bar from gate pads at one height to a control line, with its via1."""
    y0 = min(p.bottom for p in pads)
    y1 = max(p.top for p in pads)
    d.rect(M1, x_line - 0.16, y0, max(p.right for p in pads), y1)
    d.via1(x_line, (y0 + y1) / 2, vertical=False)


def tree_row(k, j, gn, gp):
    """One transmission gate: node A at the tap line row_y, node B on a met2 bar above."""
    s, n, p = ST[k], NDEV[k], PDEV[k]
    ya = row_y(k, j)
    yb = ya + 0.6
    dn = (s["ndiff_l"] - n.diff.left, ya - 0.45 - n.diff.bottom)
    dp = (s["pdiff_l"] - p.diff.left, ya - 0.9 - p.diff.bottom)
    d.place(n, *dn)
    d.place(p, *dp)
    mv = lambda b, o: db.DBox(b.left + o[0], b.bottom + o[1], b.right + o[0], b.top + o[1])
    ns = [mv(b, dn) for b in n.strips]
    ps = [mv(b, dp) for b in p.strips]
    # node A: outer strips (sources); node B: inner strips (shared drains)
    a_strips = ns[0::2] + ps[0::2]
    b_strips = ns[1::2] + ps[1::2]
    for b in a_strips:
        d.via1(b.center().x, ya)
    for b in b_strips:
        d.via1(b.center().x, yb)
    d.rect(M2, a_strips[0].center().x - 0.16, ya - BAR / 2, a_strips[-1].center().x + 0.16, ya + BAR / 2)
    d.rect(M2, b_strips[0].center().x - 0.16, yb - BAR / 2, s["node"] + LINE / 2, yb + BAR / 2)
    # gates: n pads at both ends (interleaved), p pads at the foot, bars to the control lines
    for pads in (n.top_pads, n.bot_pads):
        if pads:
            gate_bar([mv(b, dn) for b in pads], line_x(k, gn))
    gate_bar([mv(b, dp) for b in p.bot_pads], line_x(k, gp))
    top_y = max(mv(b, dn).top for b in n.top_pads) if n.top_pads else ns[0].top
    return ns[0], max(top_y, ps[0].top), mv(p.bot_pads[0], dp).bottom


def tree(half, names):
    """Rows of every level, node lines, jumpers, control lines, ties and wells."""
    for k in range(LEVELS):
        rows = 2 ** (LEVELS - 1 - k)
        lo, hi = 1e9, -1e9
        for j in range(rows):
            glob = j if half == 0 else 2 ** (LEVELS - k) - 1 - j     # netlist index of this gate
            gn, gp = ("cb%d" % k, "ct%d" % k) if glob % 2 == 0 else ("ct%d" % k, "cb%d" % k)
            strip0, ytop, ybot = tree_row(k, j, gn, gp)
            lo, hi = min(lo, ybot), max(hi, ytop)
            ya = row_y(k, j)
            if k == 0:
                tap_line(half, names, j, strip0)
            else:
                d.rect(M1, ST[k - 1]["node"] - 0.16, ya - WIRE / 2, strip0.right, ya + WIRE / 2)
                d.via1(ST[k - 1]["node"], ya, vertical=False)
                # node line of the two rows below
                y_lo, y_hi = row_y(k - 1, 2 * j) + 0.6, row_y(k - 1, 2 * j + 1) + 0.6
                d.rect(M2, ST[k - 1]["node"] - LINE / 2, min(y_lo, ya) - 0.16,
                       ST[k - 1]["node"] + LINE / 2, max(y_hi, ya) + 0.16)
        s = ST[k]
        # control lines from the bus up to the last gate bar
        for net in ("cb%d" % k, "ct%d" % k):
            d.rect(M2, line_x(k, net) - LINE / 2, BUS_Y[net] - 0.2, line_x(k, net) + LINE / 2, hi)
            d.via2(line_x(k, net), BUS_Y[net])
            BUS_X[net] += [d.x(line_x(k, net))]
        # substrate ties in the channel, down to the vss rail
        d.tie("p", s["ptap_l"], lo, s["ptap_r"], hi)
        d.rect(LI, s["ptap_l"], VSS_Y - 0.3, s["ptap_r"], lo)
        d.mcons(s["ptap_l"], s["ptap_r"], VSS_Y - 0.2, VSS_Y + 0.2)
        # well and its ties, down to the vdd rail
        d.rect(NWELL, s["pdiff_l"] - 0.2, lo - 0.5, s["ntap_r"] + 0.18 if k < LEVELS - 1 else 0.0, hi + 0.5)
        d.tie("n", s["ntap_l"], lo, s["ntap_r"], hi)
        d.rect(LI, s["ntap_l"], VDD_Y - 0.3, s["ntap_r"], lo)
        d.mcons(s["ntap_l"], s["ntap_r"], VDD_Y - 0.2, VDD_Y + 0.2)


def tap_line(half, names, row, strip0):
    """met1 from the string's tap to the level-0 gate's first strip, straight when in place."""
    tap = TREE_TAPS[half][row]
    b = names.index(tap)
    y_src, y_row = tap_y(half, b), row_y(0, row)
    x_start = COL_X + HEAD_TAP.right - 0.5
    if abs(y_src - y_row) < 1e-6:
        d.rect(M1, x_start, y_row - WIRE / 2, strip0.right, y_row + WIRE / 2)
    elif y_src > y_row:                        # out of place, down: met1, met2, met1
        xj = RING_R + 0.95
        d.rect(M1, x_start, y_src - WIRE / 2, xj + 0.16, y_src + WIRE / 2)
        d.via1(xj, y_src, vertical=False)
        d.rect(M2, xj - LINE / 2, y_row - 0.16, xj + LINE / 2, y_src + 0.16)
        d.via1(xj, y_row, vertical=False)
        d.rect(M1, xj - 0.16, y_row - WIRE / 2, strip0.right, y_row + WIRE / 2)
    else:                                      # out of place, up: met1, then met3 onto the A bar
        xj = RING_R + 0.4
        d.rect(M1, x_start, y_src - WIRE / 2, xj + 0.16, y_src + WIRE / 2)
        d.via1(xj, y_src, vertical=False)
        d.via2(xj, y_src)
        d.rect(M3, xj - TRACK / 2, y_src, xj + TRACK / 2, y_row + TRACK / 2)
        xa = strip0.center().x + 0.5
        d.rect(M3, xj - TRACK / 2, y_row - TRACK / 2, xa + 0.17, y_row + TRACK / 2)
        d.via2(xa, y_row)
    if tap in ("rb",):
        d.label(M1, tap, x_start + 0.25, y_src)


# ---------------------------------------------------------------- rails, bus, drivers
VDD_Y = -3.9          # tree vdd rail (met1), spans the tree only
VSS_Y = -6.6          # tree vss rail (met1), spans the columns too
BUS0 = -8.2           # first control track (met3), 0.8 um apart
BUS_Y = {}
for i, (_, a, b) in enumerate(DRIVERS):
    BUS_Y[a] = BUS0 - 0.8 * (2 * i)
    BUS_Y[b] = BUS0 - 0.8 * (2 * i + 1)
BUS_X = {net: [] for net in BUS_Y}


def drivers(x_free):
    """Ten inverters in a row under the bus; returns the x span used."""
    n, p = Device("drvn"), Device("drvp")
    dvdd = BUS0 - 0.8 * (len(BUS_Y) - 1) - 1.4
    pd_top = dvdd - 0.8
    pd_bot = pd_top - p.diff.height()
    nd_top = pd_bot - 1.6
    nd_bot = nd_top - n.diff.height()
    dvss = nd_bot - 0.8
    y_mid = (nd_top + pd_bot) / 2
    xs = []
    for i, (code, a, b) in enumerate(DRIVERS):
        for inv, (inp, out) in enumerate(((code, a), (a, b))):
            xc = x_free(len(xs))
            xs.append(xc)
            dn = (xc - (n.diff.left + n.diff.right) / 2, nd_bot - n.diff.bottom)
            dp = (xc - (p.diff.left + p.diff.right) / 2, pd_bot - p.diff.bottom)
            d.place(n, *dn)
            d.place(p, *dp)
            ns = [db.DBox(b_.left + dn[0], b_.bottom + dn[1], b_.right + dn[0], b_.top + dn[1]) for b_ in n.strips]
            ps = [db.DBox(b_.left + dp[0], b_.bottom + dp[1], b_.right + dp[0], b_.top + dp[1]) for b_ in p.strips]
            # gate: n pad (top) to p pad (foot), jog to the input via
            d.rect(M1, xc - 0.145, nd_top + 0.16, xc + 0.145, pd_bot - 0.205)
            d.rect(M1, xc - 1.01, y_mid - 0.13, xc + 0.145, y_mid + 0.13)
            d.via1(xc - 0.85, y_mid, vertical=False)
            # sources to the rails
            d.rect(M1, ns[0].left, dvss, ns[0].right, ns[0].bottom + 0.1)
            d.rect(M1, ps[0].left, ps[0].top - 0.1, ps[0].right, dvdd)
            # output: drains joined on met2, up to the bus
            xo = ns[1].center().x
            d.via1(xo, nd_top - 0.4)
            d.via1(xo, pd_bot + 0.4)
            d.rect(M2, xo - LINE / 2, nd_top - 0.56, xo + LINE / 2, BUS_Y[out] + 0.2)
            d.via2(xo, BUS_Y[out])
            BUS_X[out] += [xo]
            if inv == 0:
                # input pin at the foot
                d.rect(M2, xc - 0.85 - LINE / 2, dvss - 1.2, xc - 0.85 + LINE / 2, y_mid + 0.16)
                d.label(M2, inp, xc - 0.85, dvss - 1.0)
                x_prev_out = xo
            else:
                d.rect(M2, x_prev_out - LINE / 2, y_mid - 0.16, xc - 0.85 + 0.16, y_mid + 0.16)
    x0, x1 = min(xs) - 1.5, max(xs) + 1.0
    d.tie("n", x0, dvdd - 0.085, x1, dvdd + 0.085)
    d.rect(M1, x0 - 0.2, dvdd - 0.3, x1 + 0.2, dvdd + 0.3)
    d.mcons(x0 + 0.1, x1 - 0.1, dvdd - 0.085, dvdd + 0.085)
    d.rect(NWELL, x0 - 0.4, pd_bot - 0.6, x1 + 0.4, dvdd + 0.5)
    d.tie("p", x0, dvss - 0.085, x1, dvss + 0.085)
    d.rect(M1, x0 - 0.2, dvss - 0.3, x1 + 0.2, dvss + 0.3)
    d.mcons(x0 + 0.1, x1 - 0.1, dvss - 0.085, dvss + 0.085)
    return dvdd, dvss, x0 - 0.2, x1 + 0.2


def main():
    for half in (0, 1):
        d.mirror = half == 1
        names = column(half)
        tree(half, names)
        # column guard ring to the vss rail, under the foot dummy's far-side head
        y_ring = -2 * half * P - ROW0 + ring.left
        far = COL_X + HEAD_FAR.center().x
        d.rect(M1, far - 0.5, VSS_Y, far + 0.5, y_ring + 0.1)
    # rt: column two's foot boundary, a stub toward the tree
    y_rt = tap_y(1, 0)
    d.rect(M1, COL_X + HEAD_TAP.right - 0.5, y_rt - WIRE / 2, RING_R + 0.9, y_rt + WIRE / 2)
    d.label(M1, "rt", RING_R + 0.6, y_rt)
    d.mirror = False
    # fold n16: column one's head boundary over the top of the tree to column two's n16 line
    y1, y2 = tap_y(0, 32), tap_y(1, 32)
    x_a = COL_X + HEAD_TAP.right - 0.5
    x_f = -(RING_R + 0.6)
    d.rect(M1, x_a, y1 - WIRE / 2, x_f + WIRE / 2, y1 + WIRE / 2)
    d.rect(M1, x_f - WIRE / 2, y2 - WIRE / 2, x_f + WIRE / 2, y1 + WIRE / 2)
    # dacin: the two level-4 B bars meet at x = 0
    d.label(M2, "dacin", 0.0, row_y(LEVELS - 1, 0) + 0.6)

    # drivers: keep every driver riser clear of the control lines coming down
    busy = sorted(x for xs in BUS_X.values() for x in xs)
    placed = []

    def x_free(i):
        x = placed[-1] + 2.6 if placed else -13.0
        while any(abs(x + 0.22 - b) < 0.75 or abs(x - 0.85 - b) < 0.75 for b in busy):
            x += 0.2
        placed.append(x)
        return x
    dvdd, dvss, dx0, dx1 = drivers(x_free)

    # rails of the tree and straps to the driver rails
    x_out = COL_X - RING_HALF - 1.0
    x_tree = ST[0]["ptap_l"] - 0.6
    d.rect(M1, x_out, VSS_Y - 0.3, -x_out, VSS_Y + 0.3)
    d.rect(M1, x_tree, VDD_Y - 0.3, -x_tree, VDD_Y + 0.3)
    d.label(M1, "vss", x_out + 1.0, VSS_Y)
    d.label(M1, "vdd", x_tree + 0.5, VDD_Y)
    d.rect(M1, x_out, dvss - 0.3, -x_out, dvss + 0.3)
    d.rect(M1, x_tree, dvdd - 0.3, -x_tree, dvdd + 0.3)
    for sx in (x_out + 0.5, -x_out - 0.5):
        d.rect(M2, sx - 0.16, dvss - 0.16, sx + 0.16, VSS_Y + 0.16)
        for y in (dvss, VSS_Y):
            d.via1(sx, y)
    for sx in (x_tree + 0.3, -x_tree - 0.3):
        d.rect(M2, sx - 0.16, dvdd - 0.16, sx + 0.16, VDD_Y + 0.16)
        for y in (dvdd, VDD_Y):
            d.via1(sx, y)
    # control bus
    for net, xs in BUS_X.items():
        d.rect(M3, min(xs) - 0.17, BUS_Y[net] - TRACK / 2, max(xs) + 0.17, BUS_Y[net] + TRACK / 2)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    bb = top.dbbox()
    print("core %.2f x %.2f um, %.0f um2" % (bb.width(), bb.height(), bb.width() * bb.height()))


if __name__ == "__main__":
    main()
