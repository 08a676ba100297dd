import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from comp_shapes import ceil, floor, hull, m2_box, m2_line, m2_run, moved, place, ring, subcell, union, vbox, via
from devices import IMPLANT, LICON, MCON, _cuts, mim, mos, new_layout, via_stack
from stilmon_comp_stage import PFET_Y, STAGES, draw as draw_stage, label as label_stage
from stilmon_comp_switch import draw as draw_switch, label as label_switch

# LOGIC ROW GRID
# Offsets from the row base: p-tap strip, nfets, gate pads, pfets in the n-well, n-tap strip.
TAP_W = 0.41
Y_N = 0.70                # nfet diffusion bottom
Y_P = 2.37                # pfet diffusion bottom
Y_NPAD = 1.505            # nfet gate pad centre
Y_PPAD = 1.985            # pfet gate pad centre
Y_VDD = 3.50              # n-tap strip bottom
ROW_H = 4.09              # n-well top
TRACK = 0.5               # channel pitch
TRACK_W = 0.2


def tap_strip(d, x1, x2, y, kind):
    """A horizontal tap from x1 to x2 with its lower edge at y; returns its metal 1 rail."""
    x1, x2 = floor(x1), ceil(x2)
    imp = "psdm" if kind == "p" else "nsdm"
    d.box("tap", x1, y, x2, y + TAP_W)
    d.box(imp, x1 - IMPLANT, y - IMPLANT, x2 + IMPLANT, y + TAP_W + IMPLANT)
    cy = y + TAP_W / 2
    for cx in _cuts(x1 + 0.12, x2 - 0.12, LICON, 0.17, 0.0):
        d.box("licon", cx - LICON / 2, cy - LICON / 2, cx + LICON / 2, cy + LICON / 2)
    d.box("li", x1 + 0.04, cy - 0.085, x2 - 0.04, cy + 0.085)
    for cx in _cuts(x1 + 0.07, x2 - 0.07, MCON, 0.19, 0.0):
        d.box("mcon", cx - MCON / 2, cy - MCON / 2, cx + MCON / 2, cy + MCON / 2)
    return d.box("m1", x1 + 0.01, cy - 0.115, x2 - 0.01, cy + 0.115)


class Row:
    """A row of logic: VSSA tap at the bottom, nfets, pfets in an n-well, VDDA tap on top.

    Every gate has its nfet and pfet on one vertical axis gc; the nfet gate pad
    sits above the nfet and the pfet gate pad below the pfet, so that a net can
    join them in the band between. Pins go up to the channel on metal 2."""

    def __init__(self, d, y):
        self.d, self.y = d, y

    def finish(self, x1, x2):
        d, y = self.d, self.y
        self.vss = tap_strip(d, x1, x2, y, "p")
        self.vdd = tap_strip(d, x1, x2, y + Y_VDD, "n")
        d.box("nwell", x1 - 0.18, y + 1.80, x2 + 0.18, y + ROW_H)
        d.box("nsdm", x1, y + Y_N - IMPLANT, x2, y + 1.245)
        d.box("psdm", x1, y + Y_P - IMPLANT, x2, y + 3.335)
        d.box("npc", x1, y + 1.32, x2, y + 2.17)

    def nfet(self, gc, l=0.15, w=0.42):
        return mos(self.d, "n", gc - 0.29 - l / 2, self.y + Y_N, w, l, gate="top")

    def pfet(self, gc, l=0.5, w=0.84):
        return mos(self.d, "p", gc - 0.29 - l / 2, self.y + Y_P, w, l, gate="bottom")

    def to_vss(self, col):
        self.d.box("m1", col.left, self.y + 0.09, col.right, col.bottom + 0.05)

    def to_vdd(self, col):
        self.d.box("m1", col.left, col.top - 0.05, col.right, self.y + Y_VDD + 0.32)

    def join_gates(self, n, p, gc):
        """Metal 1 from the nfet gate pad up to the pfet gate pad."""
        return self.d.box("m1", gc - 0.185, n["g"].bottom, gc + 0.185, p["g"].top)

    def line(self, cols, x):
        """A vertical output line of metal 1 at x (left edge) joining the given columns."""
        lo = min([c.bottom for c in cols] + [self.y + 1.55])
        hi = max([c.top for c in cols] + [self.y + 1.95])
        line = self.d.box("m1", x, lo, x + 0.23, hi)
        for c in cols:
            self.d.box("m1", min(c.left, x), c.bottom, max(c.right, x + 0.23), c.bottom + 0.37)
        return line

    def band(self, x1, x2):
        """A metal 1 link across the gate pad band, from one line to the next pad."""
        return self.d.box("m1", x1, self.y + 1.60, x2, self.y + 1.89)


# LOGIC CELLS
# Each takes the left edge x of its cell and returns its pins, as points on
# metal 1 that can be taken up to the channel, and its right edge.

def inv(row, x, ln=0.15, lp=0.5, wp=0.84):
    gc = x + 0.29 + max(ln, lp) / 2
    n = row.nfet(gc, ln)
    p = row.pfet(gc, lp, wp)
    row.to_vss(n["sd"][0])
    row.to_vdd(p["sd"][0])
    row.join_gates(n, p, gc)
    xl = max(n["g"].right, p["g"].right) + 0.14
    line = row.line([n["sd"][1], p["sd"][1]], xl)
    return {"A": (gc, row.y + 1.745), "Y": (xl + 0.115, row.y + 2.6), "line": line,
            "right": max(xl + 0.23, p["diff"].right, n["diff"].right)}


def nand2(row, x):
    """Inputs B (left) and A (right); Y leaves in two pieces that the channel joins."""
    gb = x + 0.54
    ga = gb + 1.35
    n2, n1 = row.nfet(gb), row.nfet(ga)
    p2, p1 = row.pfet(gb, 0.5, 0.42), row.pfet(ga, 0.5, 0.42)
    row.to_vss(n2["sd"][0])
    hull(row.d, "m1", n2["sd"][1], n1["sd"][0])
    row.to_vdd(p2["sd"][0])
    row.to_vdd(p1["sd"][1])
    row.join_gates(n2, p2, gb)
    pa = row.join_gates(n1, p1, ga)
    mid = hull(row.d, "m1", p2["sd"][1], p1["sd"][0])
    xl = pa.right + 0.14
    line = row.line([n1["sd"][1]], xl)
    return {"B": (gb, row.y + 1.745), "A": (ga, row.y + 1.745),
            "Y": ((gb + ga) / 2, mid.center().y), "Y2": (xl + 0.115, row.y + 0.91), "line": line,
            "right": max(xl + 0.23, p1["diff"].right)}


def nor(row, x, inputs=2):
    """Inputs left to right A, B (, C); Y leaves in two pieces that the channel joins."""
    g = [x + 0.54 + 1.35 * i for i in range(inputs)]
    ns = [row.nfet(gc) for gc in g]
    ps = [row.pfet(gc, 0.5, 0.84) for gc in g]
    pads = [row.join_gates(n, p, gc) for n, p, gc in zip(ns, ps, g)]
    # nfets VSSA | A | Y | B | VSSA (| C | Y), pfets in series from VDDA at the left
    row.to_vss(ns[0]["sd"][0])
    mid = hull(row.d, "m1", ns[0]["sd"][1], ns[1]["sd"][0])
    row.to_vss(ns[1]["sd"][1])
    row.to_vdd(ps[0]["sd"][0])
    for a, b in zip(ps[:-1], ps[1:]):
        hull(row.d, "m1", a["sd"][1], b["sd"][0])
    xl = pads[-1].right + 0.14
    cols = [ps[-1]["sd"][1]]
    if inputs == 3:
        row.to_vss(ns[2]["sd"][0])
        cols.append(ns[2]["sd"][1])
    line = row.line(cols, xl)
    pins = {k: (gc, row.y + 1.745) for k, gc in zip("ABC", g)}
    pins["Y"] = ((g[0] + g[1]) / 2, mid.center().y)
    pins["Y2"] = (xl + 0.115, row.y + 2.6)
    pins["line"] = line
    pins["right"] = max(xl + 0.23, ps[-1]["diff"].right)
    return pins


def tgate(row, x):
    """nfet gate N and pfet gate P (0.5 to the right), both between a left line L and a right line R."""
    gc = x + 0.555
    gp = gc + 0.5
    n = row.nfet(gc)
    p = row.pfet(gp, 0.5, 0.42)
    xl = min(n["g"].left, p["g"].left) - 0.14 - 0.23
    xr = max(n["g"].right, p["g"].right) + 0.14
    left = row.line([n["sd"][0], p["sd"][0]], xl)
    right = row.line([n["sd"][1], p["sd"][1]], xr)
    return {"N": (gc, row.y + Y_NPAD), "P": (gp, row.y + Y_PPAD), "L": (xl + 0.115, row.y + 2.6),
            "R": (xr + 0.115, row.y + 2.6), "Lline": left, "line": right,
            "right": max(xr + 0.23, p["diff"].right)}


def delay(row, x):
    """A slow inverter into a 4 um MIM, then a fast one. The MIM sits below the row."""
    d = row.d
    slow = inv(row, x, 2.0, 1.0, 0.42)
    fast = inv(row, slow["right"] + 0.3)
    link(row, slow, fast["A"])
    xs, ys = slow["line"].center().x, row.y + 1.1
    via_stack(d, xs, ys, "m1", "m4")
    mx, my = x + 0.5, row.y - 4.6
    cap = mim(d, mx, my, 4, 4)
    d.box("m4", xs - 0.25, my + 2.0, xs + 0.25, ys + 0.25)
    land = cap["bottom"]
    lx = land.center().x
    m2_line(d, lx, land.bottom + 0.1, my - 0.35)
    via(d, lx, my - 0.35)
    d.box("m1", lx - 0.16, my - 0.51, lx + 0.16, row.y + 0.2)
    return {"A": slow["A"], "Y": fast["Y"], "line": fast["line"], "right": x + 6.2}


def link(row, a, pad):
    """Output line of cell a to the next input pad (its axis at pad), across the pad band."""
    return row.band(a["line"].left, pad[0] + 0.185)


# LOGIC ROW
# Left to right: enable chain, auto-zero chain, switch drives, latch, refresh drive.
# Returns the channel pins of each net.

def logic(d, x0, y=0.0):
    row = Row(d, y)
    pins = {}

    def add(net, point):
        pins.setdefault(net, []).append(point)

    def place(cell, *args):
        c = cell(row, place.x, *args)
        place.x = c["right"] + 0.3
        return c
    place.x = x0

    ie1 = place(inv)
    ie2 = place(inv)
    link(row, ie1, ie2["A"])
    de1 = place(delay)
    link(row, ie2, de1["A"])
    de2 = place(delay)
    link(row, de1, de2["A"])
    ie3 = place(inv)
    link(row, de2, ie3["A"])
    ie4 = place(inv)
    add("EN", ie1["A"])
    add("ENB", ie1["Y"])
    add("ENS", ie2["Y"])
    add("E1", de1["Y"])
    add("E2B", ie3["Y"])
    add("E1", ie4["A"])
    add("HEADB", ie4["Y"])

    ia1 = place(inv)
    ia2 = place(inv)
    link(row, ia1, ia2["A"])
    da1 = place(delay)
    link(row, ia2, da1["A"])
    da2 = place(delay)
    link(row, da1, da2["A"])
    add("AZ", ia1["A"])
    add("AZB", ia1["Y"])
    add("AZS", ia2["Y"])
    add("D1", da1["Y"])

    gz = place(nand2)
    link(row, da2, gz["B"])
    iz = place(inv)
    link(row, gz, iz["A"])
    iz2 = place(inv)
    link(row, iz, iz2["A"])
    add("D2", da2["Y"])
    add("AZS", gz["A"])
    add("ZSB", gz["Y"])
    add("ZSB", gz["Y2"])
    add("ZS", iz["Y"])
    add("ZSBL", iz2["Y"])

    gr = place(nor, 2)
    ir = place(inv)
    link(row, gr, ir["A"])
    add("D1", gr["A"])
    add("E2B", gr["B"])
    add("RSB", gr["Y"])
    add("RSB", gr["Y2"])
    add("RS", ir["Y"])

    gi = place(nor, 3)
    ii = place(inv)
    link(row, gi, ii["A"])
    add("ENB", gi["A"])
    add("AZS", gi["B"])
    add("D2", gi["C"])
    add("IS", gi["Y"])
    add("IS", gi["Y2"])
    add("ISB", ii["Y"])

    gb = place(nand2)
    add("AZB", gb["B"])
    add("ENS", gb["A"])
    add("BUFB", gb["Y"])
    add("BUFB", gb["Y2"])

    # latch clock, master, slave, output
    il1 = place(inv)
    il2 = place(inv)
    link(row, il1, il2["A"])
    add("LATCH", il1["A"])
    add("LB", il1["Y"])
    add("LC", il2["Y"])
    t1 = place(tgate)
    im = place(inv, 1.0, 1.0, 0.42)
    link(row, t1, im["A"])
    fm = place(inv, 0.15, 0.5, 0.42)
    link(row, im, fm["A"])
    t2 = place(tgate)
    row.band(fm["line"].left, t2["Lline"].right)
    t3 = place(tgate)
    si = place(inv, 0.15, 0.5, 0.42)
    link(row, t3, si["A"])
    sf = place(inv, 0.15, 0.5, 0.42)
    link(row, si, sf["A"])
    t4 = place(tgate)
    row.band(sf["line"].left, t4["Lline"].right)
    io = place(inv)
    for t, n, p in ((t1, "LB", "LC"), (t2, "LC", "LB"), (t3, "LC", "LB"), (t4, "LB", "LC")):
        add(n, t["N"])
        add(p, t["P"])
    add("OUT3", t1["L"])
    add("M1", t1["R"])
    add("M1", t2["R"])
    add("M2", im["Y"])
    add("M2", t3["L"])
    add("S1", t3["R"])
    add("S1", t4["R"])
    add("S2", si["Y"])
    add("S2", io["A"])
    add("DOUT", io["Y"])

    # refresh drive, output straight up
    rf = place(inv, 4.0, 2.0, 0.42)
    add("ENS", rf["A"])
    return row, pins, rf


# GAIN STAGES
# Each stage cell and the switch cell below it are drawn in one frame, placed
# with its origin at the header's left end hx and the front-end rail by.

def stage(d, cells, name, hx, by, fy, switch=True):
    cell, inner = cells[name]
    place(d, cell, hx, by)
    shift = db.DVector(hx, by)
    pins = moved({k: v for k, v in inner.items() if isinstance(v, tuple)}, hx, by)
    pins["pring"] = {k: v.moved(shift) for k, v in inner["pring"].items()}
    pins["nring"] = {k: v.moved(shift) for k, v in inner["nring"].items()}
    pins["right"] = pins["pring"]["outline"].right

    # the switch's HOLD and OUT sit under the stage's input and output lines
    top = pins["OUT"][1]
    if switch:
        cell, inner = cells["stilmon_comp_switch"]
        place(d, cell, hx, by)
        sw = moved({k: v for k, v in inner.items() if isinstance(v, tuple)}, hx, by)
        m2_line(d, sw["HOLD"][0], sw["HOLD"][1], pins["IN"][1])
        m2_line(d, sw["OUT"][0], sw["OUT"][1], top)
        pins["ZS"], pins["ZSBL"] = sw["ON"], sw["ONBL"]
        # one implant across the gap between the two rings, which is narrower than the psdm spacing
        lower = inner["pring"]["outline"].moved(shift)
        upper = pins["pring"]["outline"]
        d.box("psdm", lower.left - IMPLANT, lower.top, lower.right + IMPLANT, upper.bottom)
    else:
        m2_line(d, pins["OUT_SINK"][0], pins["OUT_SINK"][1], top)

    # sink ring down to the front-end VSSA rail, past the switch ring
    side = pins["pring"]["left"]
    d.box("m1", side.left, fy + 0.09, side.right, side.bottom + 0.1)
    return pins


def stage_cells(d):
    cells = {}
    for name, (wsink, nf) in STAGES.items():
        sub = subcell(d, name)
        cells[name] = (sub, draw_stage(sub, wsink, nf))
        label_stage(sub, cells[name][1])
    sub = subcell(d, "stilmon_comp_switch")
    cells["stilmon_comp_switch"] = (sub, draw_switch(sub))
    label_switch(sub, cells["stilmon_comp_switch"][1])
    return cells


# PLATE SWITCHES
# Four two-finger devices, gates below. The middle columns are PLATE and go up to
# the coupling capacitor's bottom plate on metal 3; the outer columns (REF or IN)
# are strapped above each device.

def plate_switches(d, x0, y0, lift=1.2):
    pins = {}
    nets = (("n", 2.0, "REF", "RS"), ("n", 2.0, "IN", "IS"), ("p", 4.0, "IN", "ISB"), ("p", 4.0, "REF", "RSB"))
    x = x0
    devs = []
    for kind, w, outer, gate in nets:
        if kind == "p" and devs and devs[-1][0] == "n":
            x += 2.6
        yd = y0 + (lift if kind == "p" else 0.0)
        dv = mos(d, kind, x, yd, w, 0.15, nf=2, gate="bottom")
        devs.append((kind, dv, outer, gate))
        a, m, b = dv["sd"]
        top = a.top + 0.2
        for c in (a, b):
            d.box("m1", c.left, c.top - 0.05, c.right, top + 0.3)
        strap = d.box("m1", a.left, top, b.right, top + 0.3)
        cx = m.center().x
        pins.setdefault(outer, []).append((cx, strap.center().y))
        pins.setdefault("PLATE", []).append((cx, yd + 0.6))
        pins[gate] = (cx, dv["g"].center().y)
        via(d, cx, strap.center().y)
        via_stack(d, cx, yd + 0.6, "m1", "m3")
        via(d, *pins[gate])
        x = dv["diff"].right + 0.6
    # one implant over each pair, so that the gap between them is no implant gap
    for pair, imp in ((devs[:2], "nsdm"), (devs[2:], "psdm")):
        diff = pair[0][1]["diff"]
        d.box(imp, diff.left - IMPLANT, diff.bottom - IMPLANT, pair[1][1]["diff"].right + IMPLANT, diff.top + IMPLANT)
    pins["pring"] = ring(d, union(devs[0][1]["bbox"], devs[1][1]["bbox"], vbox(*pins["RS"]),
                                  vbox(*pins["REF"][0], 0.185)), "p")
    pins["nring"] = ring(d, union(devs[2][1]["bbox"], devs[3][1]["bbox"], vbox(*pins["RSB"]),
                                  vbox(*pins["REF"][1], 0.185)), "n")
    return pins


# FLOORPLAN
# Bottom to top: delay capacitors, the logic row, the routing channel, the front
# end (plate switches, coupling capacitor, three stages), the bias refresh
# switches and the hold capacitors.

CHANNEL = 4.5             # first track
TRACKS = 15
LEFT = -1.0               # ports on the left edge

# Channel tracks, counted upwards. A net that comes down from the front end must
# sit above any net whose pin rises at nearly the same x (D2 under ZSBL, ZS and
# HEADB, ISB under ZS, LC and OUT3 under BUFB, ENS under ISB).
TRACK_OF = {
    "EN": 0, "E1": 0, "D1": 0, "M1": 0, "S1": 0, "DOUT": 0,
    "AZ": 1, "D2": 1, "M2": 1, "S2": 1,
    "ENS": 2,
    "ZSB": 3, "LATCH": 3,
    "RS": 4, "LB": 4,
    "IS": 5, "LC": 5,
    "ENB": 6, "OUT3": 6,
    "ISB": 7, "BUFB": 7,
    "RSB": 8,
    "E2B": 9,
    "HEADB": 10,
    "AZB": 11,
    "AZS": 12,
    "ZSBL": 13,
    "ZS": 14,
}


def channel(d, pins, down, rail_right, fixed):
    """Each net's pins taken up (logic) or down (front end) on metal 2 to its metal 1 track.

    Raises on two nets that would touch, on one track or on metal 2 lines
    closer than two via pads, since neither shows as a DRC error."""
    runs, lines = [], [(x, y1, y2, None) for x, y1, y2 in fixed]
    for net, track in TRACK_OF.items():
        ty = CHANNEL + track * TRACK
        xs = []
        for x, y in pins.get(net, []):
            via(d, x, y)
            m2_line(d, x, y, ty)
            via(d, x, ty)
            xs.append(x)
            lines.append((x, y, ty, net))
        for x, y in down.get(net, []):
            m2_line(d, x, y, ty)
            via(d, x, ty)
            xs.append(x)
            lines.append((x, y, ty, net))
        lo, hi = min(xs) - 0.16, max(xs) + 0.16
        if net in ("EN", "AZ"):
            lo = LEFT - 0.07
        if net in ("LATCH", "DOUT"):
            hi = rail_right + 1.67
        d.box("m1", lo, ty - TRACK_W / 2, hi, ty + TRACK_W / 2)
        runs.append((track, lo, hi, net))
        edge = lo if net in ("EN", "AZ") else hi - 0.5
        if net in ("EN", "AZ", "LATCH", "DOUT"):
            d.pin("m1", net, db.DBox(edge, ty - TRACK_W / 2, edge + 0.5, ty + TRACK_W / 2))

    for t1, lo1, hi1, n1 in runs:
        for t2, lo2, hi2, n2 in runs:
            if n1 < n2 and t1 == t2 and lo1 < hi2 + 0.14 and lo2 < hi1 + 0.14:
                raise ValueError("%s and %s share track %d" % (n1, n2, t1))
    shapes = []
    for x, y1, y2, net in lines:
        shapes += [(vbox(x, y1), net), (vbox(x, y2), net), (m2_box(x, y1, y2), net)]
    for i, (b1, n1) in enumerate(shapes):
        for b2, n2 in shapes[:i]:
            apart = max(b1.left - b2.right, b2.left - b1.right, b1.bottom - b2.top, b2.bottom - b1.top)
            if n1 != n2 and apart < 0.14:
                raise ValueError("metal 2 of %s and %s meet at (%.2f, %.2f)" % (n1, n2, b1.center().x, b1.center().y))


def build():
    layout, d = new_layout("stilmon_comp")
    fy = CHANNEL + TRACKS * TRACK + 0.6
    down = {}             # net: [(x, y)] metal 2 ends to be taken down to the channel

    # logic row, refresh drive at its right end
    row, pins, rf = logic(d, 11.3)
    xr = rf["Y"][0]
    rail_right = ceil(xr + 1.0)
    # The row is finished once, over the full width. A second tap strip over the
    # first puts two contact rows on top of each other.
    row.finish(LEFT + 0.4, rail_right + 1.3)

    # front end
    y0 = fy + 1.305
    ps = plate_switches(d, 0.8, y0)
    cx, cy = ps["nring"]["outline"].right + 0.3, y0 + 0.5
    mim(d, cx, cy, 22, 22)
    # PLATE on metal 3 straight into the bottom plate of XC0
    d.box("m3", ps["PLATE"][0][0] - 0.25, y0 + 0.35, cx, y0 + 2.05)
    for net in ("RS", "IS", "ISB", "RSB"):
        down[net] = [ps[net]]

    # stages, pfets on one line above the tallest sink
    cells = stage_cells(d)
    by = fy + 0.785
    yp = by + PFET_Y
    hx1 = cx + 23.2
    hx2 = hx1 + 17.1
    s1 = stage(d, cells, "stilmon_comp_stage", hx1, by, fy)
    s2 = stage(d, cells, "stilmon_comp_stage_wide", hx2, by, fy)
    hx3 = s2["right"] + 1.23
    s3 = stage(d, cells, "stilmon_comp_stage", hx3, by, fy, switch=False)
    c1x, c1y = hx1 + 7.0, by + 3.0
    c1 = mim(d, c1x, c1y, 9, 9)

    # stage inputs and outputs
    via_stack(d, hx1 + 1.97, by + 3.5, "m2", "m4")
    d.box("m4", cx + 21.0, by + 3.25, hx1 + 1.97 + 0.25, by + 3.75)
    m2_run(d, hx1 + 3.44, c1["bottom"].center().x, c1y + 0.4)
    via_stack(d, hx2 + 1.97, c1y + 4.5, "m2", "m4")
    d.box("m4", c1x + 8.0, c1y + 4.25, hx2 + 1.97 + 0.25, c1y + 4.75)
    m2_run(d, hx2 + 3.44, hx3 + 1.97, yp + 0.36)
    m2_line(d, hx3 + 1.97, yp + 0.36, s3["IN"][1])
    for net, st in (("HEADB", s1), ("HEADB", s2), ("BUFB", s3)):
        down.setdefault(net, []).append(st["ENB"])
    for st in (s1, s2):
        down.setdefault("ZS", []).append(st["ZS"])
        down.setdefault("ZSBL", []).append(st["ZSBL"])
    down["OUT3"] = [s3["OUT_SINK"]]

    # inner nets that the testbenches probe
    ym = (by + yp) / 2
    for net, x in (("HOLD1", hx1 + 1.97), ("OUT1", hx1 + 3.44), ("HOLD2", hx2 + 1.97), ("OUT2", hx2 + 3.44), ("OUT3", hx3 + 3.44)):
        d.label("m2", net, x, ym)
    d.label("m3", "PLATE", cx - 0.5, y0 + 1.2)

    # plate switch terminals and ports
    nring = ps["nring"]["outline"]
    y_in, y_ref = nring.top + 0.5, nring.top + 1.1
    (x1, yr1), (x4, yr4) = ps["REF"]
    (x2, yi2), (x3, yi3) = ps["IN"]
    for x, y, y_to in ((x1, yr1, y_ref), (x4, yr4, y_ref), (x2, yi2, y_in), (x3, yi3, y_in)):
        m2_line(d, x, y, y_to)
    m2_run(d, LEFT, x4, y_ref)
    m2_run(d, x2, x3, y_in)
    via(d, x2, y_in)
    d.box("m1", LEFT - 0.07, y_in - 0.15, x2 + 0.16, y_in + 0.15)
    d.pin("m2", "REF", db.DBox(LEFT - 0.07, y_ref - 0.07, LEFT + 0.5, y_ref + 0.07))
    d.pin("m1", "IN", db.DBox(LEFT - 0.07, y_in - 0.15, LEFT + 0.5, y_in + 0.15))

    # rails: VSSA under the front end, VDDA over the stages, both to the right edge
    d.box("m1", ps["pring"]["bottom"].left, fy + 0.09, rail_right + 1.3, fy + 0.32)
    top = s1["nring"]["top"]
    d.box("m1", top.left, top.bottom, rail_right + 0.3, top.top)
    xv = nring.right - 0.45
    yv = ps["nring"]["bottom"].center().y
    via(d, xv, yv)
    m2_line(d, xv, yv, Y_VDD + 0.205)
    via(d, xv, Y_VDD + 0.205)

    # bias refresh switches
    t0 = cy + 22 + 1.5
    yr = t0 + 3.4
    sw = []
    for st, hx in ((s1, hx1), (s2, hx2), (s3, hx3)):
        dv = mos(d, "n", hx + 2.165, yr, 0.42, 0.3, gate="top")
        sw.append(dv)
        via(d, hx + 2.9, yr + 0.21)
        m2_line(d, hx + 2.9, st["VBN"][1], yr + 0.21)
        col = dv["sd"][0]
        d.box("m1", col.left, yr - 0.65, col.right, col.bottom + 0.05)
    vbn = d.box("m1", hx1 + 1.55, yr - 0.65, sw[-1]["sd"][0].right, yr - 0.35)
    refresh = d.box("m1", sw[0]["g"].left, sw[0]["g"].bottom, xr + 0.16, sw[0]["g"].top)
    via(d, xr, refresh.center().y)
    via(d, hx1 + 1.7, vbn.center().y)
    m2_run(d, LEFT, hx1 + 1.7, vbn.center().y)
    d.pin("m2", "VBN", db.DBox(LEFT - 0.07, vbn.center().y - 0.07, LEFT + 0.5, vbn.center().y + 0.07))
    rr = ring(d, union(vbn, refresh, *[dv["bbox"] for dv in sw]), "p")
    d.box("nsdm", sw[0]["diff"].left - IMPLANT, yr - IMPLANT, sw[-1]["diff"].right + IMPLANT, yr + 0.42 + IMPLANT)

    # hold capacitors, bottom plates on a VSSA rail along the refresh ring
    yc = rr["outline"].top + 0.9
    caps = {}
    x = 0.5
    for net, size in (("VB1", 22), ("VB2", 16), ("VB3", 10), ("REFRESH", 10)):
        caps[net] = mim(d, x, yc, size, size)
        x += size + 0.14 + 1.3 + 1.0
    cap_rail = d.box("m1", LEFT, rr["top"].bottom, rail_right + 1.3, rr["top"].top)
    for m in caps.values():
        lx = m["bottom"].center().x
        m2_line(d, lx, m["bottom"].bottom + 0.1, cap_rail.center().y)
        via(d, lx, cap_rail.center().y)

    # hold capacitor top plates
    for i, (net, hx) in enumerate((("VB1", hx1), ("VB2", hx2), ("VB3", hx3))):
        y = t0 + i * 1.0
        via_stack(d, hx + 2.9, y, "m2", "m4")
        xt = caps[net]["top"].right - 0.4
        d.box("m4", xt - 0.25, y - 0.25, hx + 2.9 + 0.25, y + 0.25)
        d.box("m4", xt - 0.25, y - 0.25, xt + 0.25, yc + 1.0)
    # REFRESH runs above VB3, whose run passes under the REFRESH capacitor
    xt = caps["REFRESH"]["top"].right - 0.4
    via_stack(d, xr, t0 + 3.0, "m2", "m4")
    d.box("m4", xt - 0.25, t0 + 2.75, xr + 0.25, t0 + 3.25)
    d.box("m4", xt - 0.25, t0 + 2.75, xt + 0.25, yc + 1.0)
    via(d, *rf["Y"])
    m2_line(d, xr, rf["Y"][1], refresh.center().y)

    channel(d, pins, down, rail_right, [(xv, Y_VDD, yv)])

    # SUPPLY STRAPS
    vdda = d.box("m2", rail_right - 0.25, Y_VDD + 0.05, rail_right + 0.25, top.top)
    vssa = d.box("m2", rail_right + 0.75, 0.05, rail_right + 1.25, cap_rail.top)
    for y in (Y_VDD + 0.205, top.center().y):
        via(d, rail_right, y)
    for y in (0.205, fy + 0.205, cap_rail.center().y):
        via(d, rail_right + 1.0, y)
    d.pin("m2", "VDDA", vdda)
    d.pin("m2", "VSSA", vssa)

    layout.write("build/gds/stilmon_comp.gds")


if __name__ == "__main__":
    build()
