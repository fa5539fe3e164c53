#!/usr/bin/env python3
# ==================================================================================================
# cint1.py: section 1 drawn from the kit's PCells
# ==================================================================================================
"""cint1: complex integrator section 1 of godualiffilter, drawn from the IHP SG13G2 PCells.

    $PYTHON_EXE layout/cint1.py build/layout/cint1.gds
    klayout -zz -rd out=build/layout/cint1.gds -r layout/cint1.py

(KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout.) The schematic is ip/cint1.sp with ip/ccii.sp,
ip/doccii.sp and ip/pchsw.sp. Every size comes from the tables below; placement and wiring follow them.

Floor plan, left to right. The CCII column: MI, MQ, KI, KQ from the top, like cells adjacent and each
pair mirrored about the horizontal axis between its two cells (MQ and KQ are the cells of MI and KI
flipped, their NMOS rows facing across the axis), so that a gradient along the axis moves I and Q alike
and one across it moves them by mirror images; the cells end where the channel starts (the mains,
narrower, leave room at their left), the precharge switches under the column. A channel of vertical
Metal3 lines, one per net between the parts; the cells' Metal4 tracks come in from the left, the
passives' Metal2 stubs from the right. The passives: the four C1 units in a cross-coupled quad (I top
left and bottom right) with a grounded TopMetal1 cross between the plates, over a row of resistor
stripes in which each path's parts of Ro, R_X and R_IF sit mirrored about the row's centre, I and Q
interleaved, with dummies at the ends.
A CCII cell is a pair of device rows (NMOS below, PMOS above, each with its tap strip) around a channel of
Metal4 tracks, one per net; every device terminal has a Metal2 bar and reaches its track by a Metal3 drop
at a slot of its own. Left of the rows: the Miller MIMs over the channel and the nulling resistor.
Matching inside a cell: copies that share a gate and a source are one diffusion (INTERLEAVE): push X, Z
(and the couplers' Z- copy C), pull X, Z (C), and the couplers' Z- mirror pairs D, O (NMOS and PMOS).
Each drain strip, with the two fingers beside it, is one copy's, in the order whose copies' centroids
agree best; at the scales below, by strips: mains' push and pull X Z X Z Z X Z X; couplers' push and pull
C X Z X Z C Z C X; NMOS mirror D O D O D O O D O D O D; PMOS mirror D O D O O D (3 + 3 strips can't
share a centroid: 0.92 um apart). A dummy finger, gate and both sides on the rail, closes each end, so
that every copy's fingers have inner neighbours alike (the kit's rules ask for no dummy). A kit antenna
diode (dpantenna, p+ in NWell) sits on the en and the enb track of each CCII cell, where the power-down
gates (0.3 by 0.13 um) hang on long tracks (Ant.b); `make layout` runs the kit's antenna deck. The diodes
open the PMOS row, inside its NWell, so their cathode is that NWell, on vdd by the row's ntap strip (the
PCell's own NWell has no tap). Not dantenna: its model (three diodes with internal nodes, tt = 700 ns)
stops ngspice's transient at the en/enb edge.
"""
import math
import os
import sys

# =================================================================================================
# Section 1's scales, as ip/cint1.sp sets them (the netlists in ip/ are the judge: LVS)
# =================================================================================================
K_MAIN, K_COUPLER = 3.5, 2.5   # ccii k: np = ceil(k) push and pull fingers a copy (16 and 21 uA peak)
A = 2                          # copy scale of mains and couplers: X/Z copies at 4x area, M1's copies set the image
BN, BP = 4, 2                  # couplers' Z- mirrors: NMOS pair 16x area (their largest error), PMOS 4x
LAG_COUPLER = 5                # couplers' Z+ lag units: Z+ lags as their longer, slower Z- mirrors
# rppd w, l (um) and the parts drawn in series (even: each path's parts sit mirrored about the row's
# centre; each part adds two heads of rzspec/w)
R_X = (2.0, 56.80, 2)          # X of a main to its VB: Ro/2 less 2 % (noise against the extra loss)
R_IF1 = (2.0, 62.00, 2)        # X of a coupler to the other path's VB: 3 % long (centre with the lagging cross terms)
R_O = (2.0, 95.00, 4)          # loss, node to VB: Ro less the cross terms' lag (peak gain at ff_hot)
C1_UNIT = 58.59                # cap_cmim side; two units a path (node to vss)

# MOS of ccii_core (ip/ccii.sp): name, type, finger width, fingers, L, drain, gate, source; fingers and L
# in np, a, lag (and bn, bp below). The bulk is vss for n and vdd for p.
CCII_MOS = [
    ("MO1",  "n", 0.3, "1",      "0.13",  "on",  "enb", "vss"),
    ("MO2",  "n", 0.3, "1",      "0.13",  "f1",  "enb", "vss"),
    ("MO3",  "n", 0.3, "1",      "0.13",  "vgn", "enb", "vss"),
    ("BP",   "n", 2.0, "1",      "1",     "vgp", "vbn", "vss"),
    ("DNA",  "n", 4.0, "a",      "1*a",   "dna", "dna", "vss"),
    ("DNB",  "n", 2.0, "4",      "1",     "vgn", "vgn", "dna"),
    ("MFN",  "n", 2.0, "2",      "1",     "op",  "vgn", "on"),
    ("MN1",  "n", 1.0, "2",      "0.5",   "f1",  "f1",  "vss"),
    ("MN2",  "n", 1.0, "2",      "0.5",   "on",  "f1",  "vss"),
    ("MT",   "n", 2.0, "3",      "2",     "tl",  "vbn", "vss"),
    ("M1",   "n", 5.0, "4",      "0.5",   "p1",  "x",   "tl"),
    ("M2",   "n", 5.0, "4",      "0.5",   "p2",  "y",   "tl"),
    ("MNX",  "n", 4.0, "a*np",   "1*a",   "xn",  "on",  "vss"),
    ("MNXC", "n", 2.0, "2*np",   "1",     "x",   "vcn", "xn"),
    ("MNZC", "n", 2.0, "2*np",   "1",     "z",   "vcn", "zn"),
    ("MNZ",  "n", 4.0, "a*np",   "1*a",   "zn",  "on",  "vss"),
    ("CDP",  "n", 2.0, "lag*np", "1.5",   "vss", "zp",  "vss"),
    ("MO4",  "p", 0.3, "1",      "0.13",  "op",  "en",  "vdd"),
    ("MO5",  "p", 0.3, "1",      "0.13",  "vgp", "en",  "vdd"),
    ("BN",   "p", 6.0, "1",      "1",     "vgn", "vbp", "vdd"),
    ("DPA",  "p", 6.0, "a",      "0.5*a", "dpa", "dpa", "vdd"),
    ("DPB",  "p", 6.0, "4",      "0.5",   "vgp", "vgp", "dpa"),
    ("MFP",  "p", 6.0, "2",      "0.5",   "on",  "vgp", "op"),
    ("MP1",  "p", 6.0, "2",      "1",     "p1",  "vbp", "vdd"),
    ("MC1",  "p", 3.0, "2",      "0.3",   "f1",  "vcp", "p1"),
    ("MC2",  "p", 3.0, "2",      "0.3",   "op",  "vcp", "p2"),
    ("MP2",  "p", 6.0, "2",      "1",     "p2",  "vbp", "vdd"),
    ("MPX",  "p", 6.0, "a*np",   "0.5*a", "xp",  "op",  "vdd"),
    ("MPXC", "p", 6.0, "2*np",   "1",     "x",   "vcp", "xp"),
    ("MPZC", "p", 6.0, "2*np",   "1",     "z",   "vcp", "zp"),
    ("MPZ",  "p", 6.0, "a*np",   "0.5*a", "zp",  "op",  "vdd"),
    ("CDN",  "p", 3.0, "lag*np", "2",     "vdd", "zn",  "vdd"),
]
# MOS of doccii_zn (ip/doccii.sp), the Z- copy of the couplers; its output is zm.
DOCCII_MOS = [
    ("MNC",  "n", 4.0, "a*np",   "1*a",    "nc",  "on",  "vss"),
    ("MNCC", "n", 2.0, "2*np",   "1",      "pd",  "vcn", "nc"),
    ("MNDC", "n", 2.0, "4*np",   "1",      "nd",  "vcn", "nds"),
    ("MND",  "n", 2.0, "bn*np",  "0.5*bn", "nds", "nd",  "vss"),
    ("MNO",  "n", 2.0, "bn*np",  "0.5*bn", "nos", "nd",  "vss"),
    ("MNOC", "n", 2.0, "4*np",   "1",      "zm",  "vcn", "nos"),
    ("MPC",  "p", 6.0, "a*np",   "0.5*a",  "pc",  "op",  "vdd"),
    ("MPCC", "p", 6.0, "2*np",   "1",      "nd",  "vcp", "pc"),
    ("MPDC", "p", 6.0, "2*np",   "1",      "pd",  "vcp", "pds"),
    ("MPD",  "p", 6.0, "bp*np",  "0.5*bp", "pds", "pd",  "vdd"),
    ("MPO",  "p", 6.0, "bp*np",  "0.5*bp", "pos", "pd",  "vdd"),
    ("MPOC", "p", 6.0, "2*np",   "1",      "zm",  "vcp", "pos"),
]
# Copies drawn as one diffusion, drain strips interleaved, a dummy finger at each end (named by the first)
INTERLEAVE = [("MPX", "MPZ", "MPC"), ("MNX", "MNZ", "MNC"), ("MND", "MNO"), ("MPD", "MPO")]
ANTENNA = [("DEN", "en"), ("DENB", "enb")]   # dpantenna on each power-down track of a CCII cell (Ant.b)
DIODE = 0.78                                 # the kit's default dpantenna, 0.61 um2 (Ant.g: at least 0.16)
RZ_W, RZ_L, RZ_PARTS = "0.5*np", 15.0, 1     # Miller nulling rppd (x to xc), drawn as parts in series
CC_W = 11.0                                  # Miller cap_cmim, square: op to xc and on to xc

# Placement, left to right (a name not in the cell is skipped; a group by its first name): the devices on
# Y, Z and Z- sit at the channel's end of the rows, so that the tracks of the filter's nodes stay short.
# The antenna diodes open the PMOS row: their cathode is its NWell (vdd).
PLACE_N = ["MO1", "MO2", "MO3", "BP", "DNA", "DNB", "MFN", "MN1", "MN2", "MT", "MNX", "MNXC",
           "MNCC", "MNDC", "MND", "M1", "M2", "CDP", "MNZC", "MNOC"]
PLACE_P = ["DEN", "DENB", "MO4", "MO5", "BN", "DPA", "DPB", "MFP", "MP1", "MC1", "MC2", "MP2", "MPX", "MPXC",
           "MPCC", "MPDC", "MPD", "CDN", "MPZC", "MPOC"]

SW_MOS = [("n", 5.0, 1, 1.0), ("p", 5.0, 1, 1.0)]   # pchsw (ip/pchsw.sp): type, wf, ng, L; a-pre/preb-b
DUMMY_R = 1                                  # dummy stripes (as an R_X part, shorted to vss) at each end

# =================================================================================================
# Kit, layers, rules (um)
# =================================================================================================
KL = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KL, "python"), os.path.join(KL, "python", "pycell4klayout-api", "source", "python")]
import pya                    # noqa: E402
import sg13g2_pycell_lib      # noqa: E402,F401  (registers the library SG13_dev)

L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "pSD": (14, 0), "NWell": (31, 0),
     "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0),
     "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0)}
METAL = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUT = {1: ("V1", 0.19), 2: ("V2", 0.19), 3: ("V3", 0.19), 4: ("V4", 0.19), 5: ("TV1", 0.42)}
PAD = 0.38                  # a lone via pad on Metal2..5: 0.144 um2 (M2.d)
W = 0.29                    # drops, tracks, bars: a 0.19 via with 0.05 on every side
SLOT = 1.1                  # drop pitch in a row; the other row's drops sit half a pitch over
TRACK = 0.55                # track pitch in a channel
TM1_W = 1.64                # TopMetal1 width and space (TM1.a, TM1.b)


def g(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


def npf(k):
    return math.ceil(k - 0.001)


class Cell:
    """A cell and the shapes drawn into it, in um."""

    def __init__(self, ly, name):
        self.ly, self.cell = ly, ly.create_cell(name)
        self.drops = []          # (net, x, y, cut): a Metal3 drop from (x, y), by Via2 (cut 2) onto Metal2
                                 # or by Via3 (cut 3) onto a Metal4 pad, to the net's track
        self.pins = {}           # net: (x, y) of a track end at the right edge (external nets)
        self.m5 = []             # (net, x, y): a Metal5 strip from (x, y) to the net's track, Via4 there

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((g(x1), g(x2)))
        y1, y2 = sorted((g(y1), g(y2)))
        self.cell.shapes(self.ly.layer(*L[layer])).insert(pya.DBox(x1, y1, x2, y2))

    def sq(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via(self, k, x, y, pads=True):
        """Cut k (1: Via1 .. 5: TopVia1) at (x, y), with pads on both metals unless told not to."""
        name, side = CUT[k]
        self.sq(name, x, y, side)
        if pads:
            lo = 0.29 if k == 1 else (0.62 if k == 5 else PAD)
            self.sq(METAL[k - 1], x, y, lo)
            self.sq(METAL[k], x, y, TM1_W if k == 5 else PAD)

    def text(self, metal, label, x, y):
        number = L[metal][0]
        self.cell.shapes(self.ly.layer(number, 25)).insert(pya.DText(label, g(x), g(y)))

    def put(self, pcell, x, y):
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(g(x), g(y))))


_PCELLS = {}


def pcell(ly, name, **params):
    """One IHP PCell variant at a time, parameters as strings ('2u')."""
    key = (name, tuple(sorted(params.items())))
    if key not in _PCELLS:
        _PCELLS[key] = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if _PCELLS[key] is None:
            raise SystemExit(f"SG13_dev has no PCell {name}")
    return _PCELLS[key]


def um(v):
    return f"{g(v):.3f}u"


# =================================================================================================
# Devices
# =================================================================================================
def mos(c, kind, wf, l, strips, dummy, x, y):
    """A MOS PCell with its active's lower left at (x, y), a finger between each two strips. Gate: a poly
    bar over the fingers' upper ends, contacted, with a Metal1 bar; with dummy, the end fingers get heads
    of their own, tied on Metal1 to their outer strips. Each strip runs down on Metal1 to Via1 on its
    net's Metal2 bar under the device (the first net nearest). Returns the bars' y, the gate's y and x."""
    ly, ng = c.ly, len(strips) - 1
    p = l + 0.38                                    # strip pitch of the PCell
    c.put(pcell(ly, "nmos" if kind == "n" else "pmos", w=um(wf * ng), l=um(l), ng=str(ng)), x, y)
    top = y + wf
    first, last = (1, ng - 2) if dummy else (0, ng - 1)
    gx1, gx2 = x + 0.34 + first * p, x + 0.34 + last * p + l
    if gx2 - gx1 < 0.30:
        mid = (gx1 + gx2) / 2
        gx1, gx2 = mid - 0.15, mid + 0.15
    c.box("GatPoly", gx1, top + 0.10, gx2, top + 0.56)
    n = max(1, int((gx2 - gx1 - 0.14 + 0.20) // 0.36))
    c0 = (gx1 + gx2) / 2 - (n - 1) * 0.18
    for i in range(n):
        c.sq("Cont", c0 + i * 0.36, top + 0.40, 0.16)
    yg = top + 0.40
    mx1, mx2 = min(gx1, c0 - 0.13), max(gx2, c0 + (n - 1) * 0.36 + 0.13)
    if mx2 - mx1 < 0.4:                             # M1.d: 0.09 um2
        mx1, mx2 = (mx1 + mx2) / 2 - 0.2, (mx1 + mx2) / 2 + 0.2
    c.box("M1", mx1, yg - 0.13, mx2, yg + 0.13)
    if dummy:                                       # the end fingers' heads, on their outer strips (the rail)
        for f, sx in ((0, x + 0.15), (ng - 1, x + 0.15 + ng * p)):
            px = x + 0.34 + f * p
            c.box("GatPoly", px, top + 0.10, px + l, top + 0.56)
            c.sq("Cont", px + l / 2, yg, 0.16)
            c.box("M1", sx - 0.08, top - 0.1, sx + 0.08, yg + 0.13)
            c.box("M1", min(sx - 0.08, px + l / 2 - 0.13), yg - 0.13, max(sx + 0.08, px + l / 2 + 0.13), yg + 0.13)
    # strips down to their bars
    bars = {net: y - 0.645 - 0.71 * k for k, net in enumerate(dict.fromkeys(strips))}
    for i, net in enumerate(strips):
        sx, yb = x + 0.15 + i * p, bars[net]
        c.box("M1", sx - 0.08, yb, sx + 0.08, y + 0.1)
        c.sq("M1", sx, yb, 0.29)
        c.via(1, sx, yb, pads=False)
    return {"bars": bars, "yg": yg, "gx": (gx1, gx2)}


def interleave(drains, fingers, source):
    """Strips of copies that share gate and source: each drain strip with its two fingers goes to one
    copy, in the order whose copies' centroids agree best (then a palindrome, then fewest neighbours
    alike); a dummy finger on the source closes each end."""
    def orders(left):                               # every distinct order of the strips
        if not any(left.values()):
            yield ()
        for d, k in left.items():
            if k:
                yield from ((d,) + rest for rest in orders({**left, d: k - 1}))

    def score(order):
        mean = [sum(i for i, o in enumerate(order) if o == d) / order.count(d) for d in drains]
        return (round(max(mean) - min(mean), 9), order != order[::-1],
                sum(u == v for u, v in zip(order, order[1:])), order)
    best = min(orders({d: f // 2 for d, f in zip(drains, fingers)}), key=score)
    return [source, source] + [s for d in best for s in (d, source)] + [source]


def rppd(c, w, l, x, y):
    """An rppd stripe, body from (x, y) up; returns the centres of its lower and upper Metal1 heads."""
    c.put(pcell(c.ly, "rppd", w=um(w), l=um(l), b="0"), x, y)
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


def cmim(c, side, x, y):
    c.put(pcell(c.ly, "cmim", w=um(side), l=um(side)), x, y)


# =================================================================================================
# A row cell: NMOS row and its ptap strip below, PMOS row and its ntap strip above, tracks between
# =================================================================================================
def slots(x1, x2, offset):
    """Drop slots of a row inside [x1, x2]."""
    k = math.ceil((x1 - offset) / SLOT - 1e-9)
    out = []
    while offset + k * SLOT <= x2 + 1e-9:
        out.append(g(offset + k * SLOT))
        k += 1
    return out


def place_row(c, devices, x0, y, offset):
    """Places one row from x0: devices (name, type, wf, l, gate, strips, dummy) and antenna diodes (name,
    "d", side, side, None, [net], False); each terminal net gets a slot of its own, the gate one too."""
    x = x0
    for name, kind, wf, l, gnet, strips, dummy in devices:
        nets = list(dict.fromkeys(strips))
        need, inset = len(nets) + (gnet is not None), (0.69 if kind == "d" else 0.345)
        aw = wf if kind == "d" else 0.3 + (len(strips) - 1) * (l + 0.38)
        width = aw + 0.6
        while len(slots(x + inset, x + width - inset, offset)) < need:
            width += 0.05
        sl = slots(x + inset, x + width - inset, offset)
        pick = [sl[round(i * (len(sl) - 1) / (need - 1))] for i in range(need)] if need > 1 else sl[len(sl) // 2:][:1]
        if kind == "d":                             # dpantenna: Via1 and the drop on its Metal1, grown by M1.c1;
            xd = pick[0]                            # its 1.4 um NWell lies inside the PMOS row's (vdd)
            c.put(pcell(c.ly, "dpantenna", w=um(wf), l=um(wf)), xd - wf / 2, y)
            c.box("M1", xd - wf / 2 + 0.09, y + 0.09, xd + wf / 2 - 0.09, y + wf - 0.09)
            c.via(1, xd, y + wf / 2)
            c.drops.append((nets[0], xd, y + wf / 2, 2))
            x += width
            continue
        ax = g(x + (width - aw) / 2)
        geo = mos(c, kind, wf, l, strips, dummy, ax, y)
        xg = pick.pop(len(pick) // 2)
        for net, xs in zip(nets, pick):             # bars across the device, a drop each
            yb = geo["bars"][net]
            c.box("M2", x + 0.15, yb - W / 2, x + width - 0.15, yb + W / 2)
            c.drops.append((net, xs, yb, 2))      # cut 2: onto Metal2
        c.box("M2", x + 0.15, geo["yg"] - 0.13, x + width - 0.15, geo["yg"] + 0.13)
        c.box("M1", min(geo["gx"][0], xg - 0.15), geo["yg"] - 0.13, max(geo["gx"][1], xg + 0.15), geo["yg"] + 0.13)
        c.via(1, xg, geo["yg"], pads=False)
        c.drops.append((gnet, xg, geo["yg"], 2))
        x += width
    return x


def route(c, nets, y0, x_right, external):
    """Tracks (Metal4) from y0 up, one per net in order; each drop (Metal3) runs to its net's track.
    External nets run on to x_right; the others span their drops."""
    ty = {net: g(y0 + W / 2 + i * TRACK) for i, net in enumerate(nets) if net}   # "": a track left empty
    spans = {}
    for net, x, y, layer in c.drops:
        t = ty[net]
        c.box("M3", x - W / 2, min(y, t) - W / 2, x + W / 2, max(y, t) + W / 2)
        c.via(layer, x, y, pads=False)
        c.via(3, x, t, pads=False)
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    # no two drops may meet
    segs = sorted((x, min(y, ty[n]), max(y, ty[n]), n) for n, x, y, _ in c.drops)
    for i, (x, a, b, n) in enumerate(segs):
        for x2, a2, b2, n2 in segs[i + 1:]:
            if x2 - x >= W + 0.21 - 1e-9:
                break
            if n2 != n and a2 <= b + W + 0.21 and a <= b2 + W + 0.21:
                raise SystemExit(f"{c.cell.name}: drops of {n} and {n2} meet at x = {x:.3f}")
    for net, x, y in c.m5:
        c.box("M5", x - 0.3, min(y, ty[net]) - 0.3, x + 0.3, max(y, ty[net]) + 0.3)
        c.via(4, x, ty[net], pads=False)
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    for net, t in ty.items():
        lo, hi = (spans[net][0], x_right) if net in external else spans[net]
        c.box("M4", lo - W / 2 - 0.05, t - W / 2, hi + W / 2 + 0.05, t + W / 2)
        if net in external:
            c.pins[net] = (x_right, t)
    return ty


def row_cell(ly, name, nmos, pmos, external, extras=None):
    """nmos, pmos: [(name, type, wf, l, gate, strips, dummy)], left to right. external: the ports' tracks
    in order ("" leaves a track empty), each run to the right edge. extras: the side column at x < 0, its
    nets and a function that draws it and adds its drops. Returns the cell."""
    c = Cell(ly, name)
    wn = max(d[2] for d in nmos)
    wp = max(d[2] for d in pmos)
    bars = [max(2, max(len(set(d[5])) for d in row)) - 2 for row in (nmos, pmos)]   # Metal2 bars past two
    yn = g(3.1 + 0.71 * bars[0])                    # NMOS actives; ptap strip at 0..1
    xr0 = 1.2                                       # rows start here; tap risers at x = 0.3 and 0.85
    xn_end = place_row(c, nmos, xr0, yn, 0.0)
    # nets in track order: external first, then the others as they come
    nets = list(external)
    for d in nmos + pmos:
        for net in [d[4]] + d[5]:
            if net is not None and net not in nets:
                nets.append(net)
    side_nets = extras["nets"] if extras else []
    for net in side_nets:
        if net not in nets:
            nets.append(net)
    yc0 = yn + wn + 0.56 + 0.6
    yp = g(yc0 + len(nets) * TRACK + 0.6 + 1.5 + 0.71 * bars[1])
    xp_end = place_row(c, pmos, xr0, yp, SLOT / 2)
    xr1 = g(max(xn_end, xp_end))
    if extras:
        extras["draw"](c, yc0, yp)
    # taps: ptap strip under the NMOS row, ntap strip over the PMOS row, tied at both ends
    ly_t = g(yp + wp + 0.56 + 0.7)
    c.put(pcell(ly, "ptap1", w=um(xr1 - xr0), l="1u"), xr0, 0.0)
    c.put(pcell(ly, "ntap1", w=um(xr1 - xr0), l="1u"), xr0, ly_t)
    c.box("NWell", xr0 - 0.6, yp - 0.9, xr1 + 0.6, ly_t + 1.6)
    c.box("pSD", xr0 - 0.3, yp - 0.3, xr1 + 0.3, yp + wp + 0.8)
    for yt, net, dx in ((0.5, "vss", 0.3), (ly_t + 0.5, "vdd", 0.85)):
        for xt, xe in ((dx, xr0 + 1.0), (xr1 + 1.15 - dx, xr1 - 1.0)):
            c.box("M1", xt, yt - 0.2, xe, yt + 0.2)
            c.via(1, xt, yt)
            c.drops.append((net, xt, yt, 2))
    route(c, nets, yc0, xr1 + 1.2, external)
    c.width = xr1 + 1.2                             # the tracks' right end
    return c


# =================================================================================================
# The CCII cells
# =================================================================================================
def plain(name, kind, wf, ng, l, d, gate, s):
    """A row item of one device: sources on the even strips, drains on the odd ones."""
    return (name, kind, wf, l, gate, [d if i % 2 else s for i in range(ng + 1)], False)


def sized(table, scale):
    """Row items of a table at the scales (np, a, lag, bn, bp): INTERLEAVE's copies as one item each, by
    the first name, and the antenna diodes."""
    dev = {n: (n, t, w, int(eval(f, {}, scale)), g(eval(l, {}, scale)), d, gn, s) for n, t, w, f, l, d, gn, s in table}
    items = {n: plain(*d) for n, d in dev.items()}
    for group in INTERLEAVE:
        copies = [dev[n] for n in group if n in dev]
        if not copies:
            continue
        (n, t, w, _, l, _, gn, s) = copies[0]
        assert all((c[1], c[2], c[4], c[6], c[7]) == (t, w, l, gn, s) for c in copies), f"{group}: not copies"
        for c in copies:
            del items[c[0]]
        items[n] = (n, t, w, l, gn, interleave([c[5] for c in copies], [c[3] for c in copies], s), True)
    items.update({n: (n, "d", DIODE, DIODE, None, [net], False) for n, net in ANTENNA})
    return items


def miller_column(k):
    """The nulling rppd (x to xc, in RZ_PARTS parts in series) and the Miller MIMs (op, on to xc), drawn
    at x < 0 beside the rows: the MIMs side by side over the channel, their bottom plates on one Metal5
    sheet (xc) that meets the xc track by a Via4, their top plates out over and under the sheet."""
    np = npf(k)
    w = g(eval(RZ_W, {}, {"np": np}))
    parts = [g(RZ_L * (i + 1) / RZ_PARTS) - g(RZ_L * i / RZ_PARTS) for i in range(RZ_PARTS)]

    def draw(c, yc0, yp):
        xn = g(-(2 * CC_W + 3.2))                   # CCN; CCP 2 um to its right (TM1.b); the sheet ends at -0.6
        xp = g(xn + CC_W + 2.0)
        ym = g((yc0 + yp - 2.1) / 2 - CC_W / 2)     # centred on the channel
        cmim(c, CC_W, xn, ym)
        cmim(c, CC_W, xp, ym)
        c.box("M5", xn - 0.6, ym - 0.6, xp + CC_W + 0.6, ym + CC_W + 0.6)
        c.m5.append(("xc", xn + CC_W + 1.0, ym + CC_W / 2))
        for net, cx, yi in (("on", xn + CC_W / 2, ym - 1.3), ("op", xp + CC_W / 2, ym + CC_W + 1.3)):
            c.box("TM1", cx - TM1_W / 2, min(yi, ym + CC_W / 2) - TM1_W / 2, cx + TM1_W / 2, max(yi, ym + CC_W / 2) + TM1_W / 2)
            c.via(5, cx, yi)
            c.via(4, cx, yi)
            c.drops.append((net, cx, yi, 3))
        # the nulling resistor, left of the MIMs; its ends' drops sit apart when they share a stripe
        x0 = g(xn - 1.6 - RZ_PARTS * (w + 1.0))
        heads = [rppd(c, w, l, x0 + i * (w + 1.0), 1.0) for i, l in enumerate(parts)]
        for i in range(RZ_PARTS - 1):               # joints: alternately top and bottom heads
            end = 1 if i % 2 == 0 else 0
            (xa, ya), (xb, _) = heads[i][end], heads[i + 1][end]
            c.box("M1", xa - w / 2 + 0.02, ya - 0.15, xb + w / 2 - 0.02, ya + 0.15)
        for net, (hx, hy), dx in (("x", heads[0][0], -0.35), ("xc", heads[-1][1 - (RZ_PARTS - 1) % 2], 0.35)):
            c.via(1, hx + dx, hy)
            c.drops.append((net, hx + dx, hy, 2))

    return {"nets": ["x", "xc", "op", "on"], "draw": draw}


# Track order of a CCII cell's ports (the coupler adds zm): the tracks of Y, X, Z and Z-, which carry
# the filter's nodes, have empty tracks beside them.
CCII_TRACKS = ["vss", "vbn", "", "y", "", "x", "", "z", "", "zm", "", "vcn", "en", "enb", "vbp", "vcp", "vdd"]


def ccii_cell(ly, name, k, coupler):
    """ccii (coupler = False) or doccii with its Z- output zm (coupler = True), at k."""
    scale = {"np": npf(k), "a": A, "lag": LAG_COUPLER if coupler else 1, "bn": BN, "bp": BP}
    mos_ = sized(CCII_MOS + (DOCCII_MOS if coupler else []), scale)
    tracks = CCII_TRACKS if coupler else CCII_TRACKS[:9] + CCII_TRACKS[11:]
    return row_cell(ly, name, [mos_[n] for n in PLACE_N if n in mos_], [mos_[n] for n in PLACE_P if n in mos_],
                    tracks, miller_column(k))


def switch_cell(ly):
    """The two precharge switches (ip/pchsw.sp): a transmission gate from each node to its VB."""
    (tn, wn, gn, ln), (tp, wp, gp, lp) = SW_MOS
    nmos = [plain(f"MN{p}", tn, wn, gn, ln, f"n{p}", "pre", f"vb{p.lower()}") for p in "IQ"]
    pmos = [plain(f"MP{p}", tp, wp, gp, lp, f"n{p}", "preb", f"vb{p.lower()}") for p in "IQ"]
    return row_cell(ly, "cint1_sw", nmos, pmos, ["vss", "nI", "vbi", "pre", "preb", "vbq", "nQ", "vdd"])


# =================================================================================================
# The section
# =================================================================================================
PORTS = ["yI", "yQ", "xI", "xQ", "nI", "nQ", "vbi", "vbq", "pre", "preb", "en", "enb",
         "vbn", "vbp", "vcn", "vcp", "vdd", "vss"]
LINES = ["vss", "nI", "vbi", "xI", "yI", "xkI", "en", "enb", "vbn", "vbp", "vcn", "vcp", "pre", "preb",
         "xkQ", "yQ", "xQ", "vbq", "nQ", "vdd"]          # the channel, left to right: nI and nQ far apart
WIDE = {"vss": 1.5, "vdd": 1.5}                                                   # line widths; others 0.5
# CCII column from the top: name, coupler, flipped (mirrored about the pair's axis), ports. Like cells in
# pairs, I over Q, each pair mirrored about the axis between its NMOS rows.
STACK = [("MI", False, False, {"y": "yI", "x": "xI", "z": "nI"}),
         ("MQ", False, True, {"y": "yQ", "x": "xQ", "z": "nQ"}),
         ("KI", True, False, {"y": "nQ", "x": "xkI", "z": "vbi", "zm": "nI"}),
         ("KQ", True, True, {"y": "nI", "x": "xkQ", "z": "nQ", "zm": "vbq"})]


def stripes():
    """The resistor row, left to right: (w, l, top net, bottom net). Each path's parts sit mirrored about
    the centre, I and Q alternating; a part's joints with the next alternate bottom and top."""
    left, right = [], []
    for name, (w, l, p), ends in (("ro", R_O, {"I": ("nI", "vbi"), "Q": ("nQ", "vbq")}),
                                  ("rx", R_X, {"I": ("xI", "vbi"), "Q": ("xQ", "vbq")}),
                                  ("rif", R_IF1, {"I": ("xkI", "vbq"), "Q": ("xkQ", "vbi")})):
        assert p % 2 == 0, "parts in series must be even"
        parts = {}
        for path, (a, b) in ends.items():
            chain = [a] + [f"{name}{path}{j}" for j in range(1, p)] + [b]
            cuts = [g(l * j / p) for j in range(p + 1)]
            parts[path] = [(w, g(cuts[j + 1] - cuts[j])) + ((chain[j], chain[j + 1]) if j % 2 == 0 else (chain[j + 1], chain[j]))
                           for j in range(p)]
        half = []
        for j in range(p // 2):                     # I0 Q0 Q1 I1 I2 Q2 ...
            half += [parts["I"][j], parts["Q"][j]] if j % 2 == 0 else [parts["Q"][j], parts["I"][j]]
        mirror = {parts[path][j]: parts[path][p - 1 - j] for path in "IQ" for j in range(p)}
        left += half
        right = [mirror[s] for s in reversed(half)] + right
    dummy = (R_X[0], g(R_X[1] / R_X[2]), "vss", "vss")
    return [dummy] * DUMMY_R + left + right + [dummy] * DUMMY_R


def section(ly):
    top = Cell(ly, "cint1")
    main = ccii_cell(ly, "cint1_main", K_MAIN, False)
    coupler = ccii_cell(ly, "cint1_coupler", K_COUPLER, True)
    sw = switch_cell(ly)
    left, right = [], []                            # (net, x, y): track ends from the left, stubs from the right
    y = 0.0
    xc0 = g(max(c.width - c.cell.dbbox().left for c in (main, coupler)) + 2.0)   # the channel's left edge
    for cell, flip, nets in [(sw, False, {})] + [((coupler if k else main), f, m) for _, k, f, m in reversed(STACK)]:
        bb, s = cell.cell.dbbox(), (-1 if flip else 1)
        dx, dy = g(xc0 - 1.5 - cell.width), g(y - (-bb.top if flip else bb.bottom))   # tracks' ends at the channel
        top.cell.insert(pya.DCellInstArray(cell.cell.cell_index(), pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, dx, dy)))
        left += [(nets.get(n, n), dx + x, dy + s * t) for n, (x, t) in cell.pins.items()]
        y = dy + (-bb.bottom if flip else bb.top) + 1.0
    # the channel
    x, lx = xc0, {}
    for net in LINES:
        w, gap = WIDE.get(net, 0.5), (1.2 if net in ("nI", "nQ") else 0.4)
        x += gap - 0.4
        lx[net] = g(x + w / 2)
        x += w + gap
    ch_right = g(x)
    # passives: the C1 quad over the resistor row
    xq = g(ch_right + 3.0)
    xi = xq - 1.4                                   # islands: TopMetal1 down to Metal2
    rows = stripes()
    rank = {n: i for i, n in enumerate(LINES)}
    def order(nets):                                # stub rows; the nodes' rows get empty rows beside them
        out = []
        for n in sorted(dict.fromkeys(nets), key=lambda n: rank.get(n, len(LINES))):
            out += ["", n, ""] if n in ("nI", "nQ") else [n]
        return out
    tops, bots = order(s[2] for s in rows), order(s[3] for s in rows)
    yb0 = 0.5
    yr = g(yb0 + len(bots) * TRACK + 1.0 + 0.61)    # bodies start here
    ytop = g(yr + max(s[1] for s in rows) + 0.61 + 0.7)
    row_y = {("b", n): g(yb0 + W / 2 + i * TRACK) for i, n in enumerate(bots)}
    row_y.update({("t", n): g(ytop + W / 2 + i * TRACK) for i, n in enumerate(tops)})
    spans = {}
    for i, (w, l, tn, bn) in enumerate(rows):
        xs = xq + 0.5 + i * 3.0
        for (hx, hy), side, net in zip(rppd(top, w, l, xs, yr), "bt", (bn, tn)):
            ry = row_y[(side, net)]
            top.via(1, hx, hy)
            top.box("M3", hx - W / 2, min(hy, ry) - W / 2, hx + W / 2, max(hy, ry) + W / 2)
            top.via(2, hx, hy, pads=False)
            top.via(2, hx, ry, pads=False)
            lo, hi = spans.get((side, net), (hx, hx))
            spans[(side, net)] = (min(lo, hx), max(hi, hx))
    for (side, net), (lo, hi) in spans.items():
        ry = row_y[(side, net)]
        top.box("M2", lo - W / 2 - 0.05, ry - W / 2, hi + W / 2 + 0.05, ry + W / 2)
        if net in lx:
            right.append((net, lo, ry))
    # C1: TL (I) TR (Q) over BL (Q) BR (I); bottom plates on one Metal5 sheet (vss)
    U, GX, GY, EX = C1_UNIT, 4.4, 4.4, 6.0        # gaps (TM1.b from the cross to a top plate inset 0.3 um); exits EX over and under
    qb = g(ytop + len(tops) * TRACK + EX + 2.0)
    qt = g(qb + 2 * U + GY)
    units = {"BL": (xq, qb, "nQ"), "BR": (xq + U + GX, qb, "nI"),
             "TL": (xq, qb + U + GY, "nI"), "TR": (xq + U + GX, qb + U + GY, "nQ")}
    for name, (ux, uy, net) in units.items():
        cmim(top, U, ux, uy)
    top.box("M5", xq - 0.6, qb - 0.6, xq + 2 * U + GX + 0.6, qt + 0.6)
    # a grounded TopMetal1 cross in the gaps between I and Q plates, down to the Metal5 sheet
    gx, gy = xq + U + GX / 2, qb + U + GY / 2
    top.box("TM1", gx - TM1_W / 2, qb, gx + TM1_W / 2, qt)
    top.box("TM1", xq, gy - TM1_W / 2, xq + 2 * U + GX, gy + TM1_W / 2)
    for i in range(1, 12):
        top.via(5, gx, qb + i * (qt - qb) / 12, pads=False)
        top.via(5, xq + i * (2 * U + GX) / 12, gy, pads=False)
    exits = {"TL": qb + U + GY + U / 2, "BL": qb + U / 2, "TR": qt + EX, "BR": qb - EX}
    for name, yi in exits.items():
        ux, uy, net = units[name]
        top.box("TM1", xi - TM1_W / 2, yi - TM1_W / 2, ux + U / 2 + TM1_W / 2, yi + TM1_W / 2)
        if name in ("TR", "BR"):
            top.box("TM1", ux + U / 2 - TM1_W / 2, uy + U / 2, ux + U / 2 + TM1_W / 2, yi)
        for k in (5, 4, 3, 2):
            top.via(k, xi, yi)
        right.append((net, xi, yi))
    for yv in (qb + U / 2 + 12.0, qb + U + GY + U / 2 + 12.0):
        for k in (4, 3, 2):
            top.via(k, xq - 0.3, yv)
        right.append(("vss", xq - 0.3, yv))
    # the lines and their joints: Metal4 from the cells, Metal2 from the passives
    reach = {}
    for net, px, py in left:
        top.box("M4", px - 0.2, py - W / 2, lx[net] + W / 2 + 0.05, py + W / 2)
        top.via(3, lx[net], py, pads=False)
        reach.setdefault(net, []).append(py)
    for net, px, py in right:
        top.box("M2", lx[net] - W / 2 - 0.05, py - W / 2, px, py + W / 2)
        top.via(2, lx[net], py, pads=False)
        reach.setdefault(net, []).append(py)
    for net in LINES:
        w = WIDE.get(net, 0.5)
        lo, hi = min(reach[net]) - 0.4, max(reach[net]) + 0.4
        top.box("M3", lx[net] - w / 2, lo, lx[net] + w / 2, hi)
        if net in PORTS:
            top.text("M3", net, lx[net], hi - 0.2)
    return top


def main(out):
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = section(ly)
    ly.write(out)
    bb = top.cell.dbbox()
    print(f"cint1: {bb.width():.2f} x {bb.height():.2f} um")


if __name__ == "__main__":
    out = globals().get("out") or (sys.argv[1] if len(sys.argv) > 1 else "build/layout/cint1.gds")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    main(out)
