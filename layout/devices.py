"""Device shapes for the drawn Stilmon blocks on SKY130, drawn with klayout.db.

Every routine draws flat shapes into a cell, in um, and returns the boxes that
the block script wires to. Sizes follow the kit's periphery rules; the rule
that fixes each number is named beside it.
"""

import klayout.db as db

GRID = 0.005  # manufacturing grid

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44),
    "li.label": (67, 5), "m1.label": (68, 5), "m2.label": (69, 5),
    "m3.label": (70, 5), "m4.label": (71, 5),
    "li.pin": (67, 16), "m1.pin": (68, 16), "m2.pin": (69, 16),
    "m3.pin": (70, 16), "m4.pin": (71, 16),
}

# contacts and their metal pads
LICON = 0.17      # licon.1
LICON_SP = 0.17   # licon.2
MCON = 0.17       # ct.1
MCON_SP = 0.19    # ct.2
VIA = 0.15        # via.1a
VIA_SP = 0.17     # via.2
VIA2 = 0.2        # via2.1a
VIA2_SP = 0.2     # via2.2
VIA3 = 0.2        # via3.1a
VIA3_SP = 0.2     # via3.2

# MOSFET
SD = 0.29         # source/drain length: licon 0.17 with 0.06 to the gate (licon.11) each side
ENDCAP = 0.13     # poly.8
BAR_GAP = 0.25    # diffusion to the gate contact bar; its licon then sits 0.30 off (licon.14 asks 0.19)
BAR_H = 0.27      # licon 0.17 with 0.05 of poly above and below (licon.8)
IMPLANT = 0.125   # n/psdm.5a
WELL = 0.18       # difftap.8, difftap.10


def snap(v):
    return round(v / GRID) * GRID


class Drawing:
    """A cell and its layers, with a transform for the shapes drawn next."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        b = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(b)
        return b

    def label(self, layer, text, x, y):
        """A port: its text on the label layer and a pin shape under it, on metal."""
        self.cell.shapes(self.index[layer + ".label"]).insert(db.DText(text, snap(x), snap(y)))

    def pin(self, layer, text, b):
        self.cell.shapes(self.index[layer + ".pin"]).insert(b)
        c = b.center()
        self.label(layer, text, c.x, c.y)


def _cuts(lo, hi, size, space, margin):
    """Centres of as many cuts of one size as fit between lo and hi, with margin at each end."""
    room = hi - lo - 2 * margin
    if room < size - 1e-9:
        return []
    n = int((room - size) / (size + space) + 1e-9) + 1
    span = n * size + (n - 1) * space
    first = lo + margin + (room - span) / 2 + size / 2
    return [snap(first + i * (size + space)) for i in range(n)]


def contact_column(d, cx, y1, y2):
    """Licons, li, mcons and metal 1 up a source or drain column at cx from y1 to y2.

    Returns the metal 1 box. Licons keep 0.04 from the diffusion ends (licon.5);
    li covers them with 0.08 at the ends (li.5); metal 1 covers the mcons with
    0.06 at the ends (m1.5) and is at least 0.37 long for its area (m1.6)."""
    ys = _cuts(y1, y2, LICON, LICON_SP, 0.04)
    for y in ys:
        d.box("licon", cx - LICON / 2, y - LICON / 2, cx + LICON / 2, y + LICON / 2)
    li_lo, li_hi = ys[0] - LICON / 2 - 0.08, ys[-1] + LICON / 2 + 0.08
    d.box("li", cx - 0.085, li_lo, cx + 0.085, li_hi)
    ms = _cuts(li_lo, li_hi, MCON, MCON_SP, 0.0)
    for y in ms:
        d.box("mcon", cx - MCON / 2, y - MCON / 2, cx + MCON / 2, y + MCON / 2)
    m_lo, m_hi = ms[0] - MCON / 2 - 0.06, ms[-1] + MCON / 2 + 0.06
    if m_hi - m_lo < 0.37:
        mid = (m_lo + m_hi) / 2
        m_lo, m_hi = mid - 0.185, mid + 0.185
    return d.box("m1", cx - 0.115, m_lo, cx + 0.115, m_hi)


def mos(d, kind, x, y, w, l, nf=1, gate="top"):
    """A MOSFET with vertical gates, its diffusion's lower left corner at (x, y).

    kind is "n" (nfet_01v8) or "p" (pfet_01v8; the caller draws the n-well).
    Fingers share their sources and drains; the gates join in one poly bar
    above (gate="top") or below (gate="bottom") the diffusion, contacted on
    metal 1 along its length. Returns a dict: "sd" the metal 1 boxes of the
    source and drain columns from left to right, "g" the metal 1 gate bar,
    "diff" and "bbox"."""
    length = nf * l + (nf + 1) * SD
    diff = d.box("diff", x, y, x + length, y + w)
    imp = "nsdm" if kind == "n" else "psdm"
    d.box(imp, x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + w + IMPLANT)

    sign = 1 if gate == "top" else -1
    edge = y + w if gate == "top" else y
    far = y if gate == "top" else y + w
    bar_in = edge + sign * BAR_GAP
    bar_out = bar_in + sign * BAR_H
    gx = [x + SD + i * (l + SD) for i in range(nf)]
    for g in gx:
        d.box("poly", g, far - sign * ENDCAP, g + l, bar_in)
    # the bar reaches 0.08 past its outer licons (licon.8a) and is at least
    # 0.33 long so that one licon fits on a minimum gate. Fingers are contacted
    # across their whole length, so a bar over several fingers runs 0.08 past
    # the outer gates.
    ext = max(0.08 if nf > 1 else 0.0, (LICON + 0.16 - l) / 2)
    bx1, bx2 = gx[0] - ext, gx[-1] + l + ext
    d.box("poly", bx1, bar_in, bx2, bar_out)
    lc_lo, lc_hi = (bar_in + 0.05, bar_out - 0.05) if sign > 0 else (bar_out + 0.05, bar_in - 0.05)
    lcs = []
    for g in gx:
        lcs += _cuts(g - ext if nf == 1 else g, g + l + (ext if nf == 1 else 0), LICON, LICON_SP, 0.08 if nf == 1 else 0.0) or [snap(g + l / 2)]
    lcs = sorted(set(lcs))
    ly = (lc_lo + lc_hi) / 2
    for cx in lcs:
        d.box("licon", cx - LICON / 2, ly - LICON / 2, cx + LICON / 2, ly + LICON / 2)
    # npc covers the poly licons by 0.1 (licon.15) and keeps 0.15 off the gate (npc.4 asks 0.09)
    d.box("npc", bx1 - 0.1, lc_lo - 0.1, bx2 + 0.1, lc_hi + 0.1)
    li = d.box("li", lcs[0] - LICON / 2 - 0.08, lc_lo, lcs[-1] + LICON / 2 + 0.08, lc_hi)
    ms = _cuts(li.left, li.right, MCON, MCON_SP, 0.0)
    for cx in ms:
        d.box("mcon", cx - MCON / 2, ly - MCON / 2, cx + MCON / 2, ly + MCON / 2)
    g = d.box("m1", ms[0] - MCON / 2 - 0.06, ly - MCON / 2 - 0.03, ms[-1] + MCON / 2 + 0.06, ly + MCON / 2 + 0.03)
    if g.width() * g.height() < 0.083:
        g = d.box("m1", g.center().x - 0.185, g.bottom, g.center().x + 0.185, g.top)

    sd = [contact_column(d, x + SD / 2 + i * (l + SD), y, y + w) for i in range(nf + 1)]
    poly_lo = min(far - sign * ENDCAP, bar_out)
    poly_hi = max(far - sign * ENDCAP, bar_out)
    bbox = db.DBox(x - IMPLANT, min(poly_lo, y - IMPLANT), x + length + IMPLANT, max(poly_hi, y + w + IMPLANT))
    return {"sd": sd, "g": g, "diff": diff, "bbox": bbox}


def tap_ring(d, x1, y1, x2, y2, kind, width=0.41):
    """A guard ring of tap whose outer edge is the box (x1, y1, x2, y2).

    kind "p" is a substrate tap (psdm); kind "n" is a well tap (nsdm) and
    draws the n-well over the whole ring and what it encloses. The tap is
    0.41 wide so a licon has 0.12 on both sides (licon.7). Returns the metal 1
    ring's four boxes (bottom, top, left, right)."""
    w = width
    sides = [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1 + w, x1 + w, y2 - w), (x2 - w, y1 + w, x2, y2 - w)]
    imp = "psdm" if kind == "p" else "nsdm"
    for s in sides[:2]:
        d.box("tap", *s)
    d.box("tap", x1, y1, x1 + w, y2)
    d.box("tap", x2 - w, y1, x2, y2)
    d.box(imp, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y1 + w + IMPLANT)
    d.box(imp, x1 - IMPLANT, y2 - w - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    d.box(imp, x1 - IMPLANT, y1 - IMPLANT, x1 + w + IMPLANT, y2 + IMPLANT)
    d.box(imp, x2 - w - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    if kind == "n":
        d.box("nwell", x1 - WELL, y1 - WELL, x2 + WELL, y2 + WELL)
    c = w / 2
    metal = []
    # bottom and top rows run the full length; the columns stop short of them
    for (a1, b1, a2, b2), horizontal in ((sides[0], True), (sides[1], True), (sides[2], False), (sides[3], False)):
        if horizontal:
            cy = (b1 + b2) / 2
            lo, hi = a1 + 0.12, a2 - 0.12
            for cx in _cuts(lo, hi, LICON, LICON_SP, 0.0):
                d.box("licon", cx - LICON / 2, cy - LICON / 2, cx + LICON / 2, cy + LICON / 2)
            d.box("li", a1 + 0.04, cy - 0.085, a2 - 0.04, cy + 0.085)
            for cx in _cuts(a1 + 0.07, a2 - 0.07, MCON, MCON_SP, 0.0):
                d.box("mcon", cx - MCON / 2, cy - MCON / 2, cx + MCON / 2, cy + MCON / 2)
            metal.append(d.box("m1", a1 + 0.01, cy - 0.115, a2 - 0.01, cy + 0.115))
        else:
            cx = (a1 + a2) / 2
            lo, hi = b1 + 0.17, b2 - 0.17
            for cy in _cuts(lo, hi, LICON, LICON_SP, 0.0):
                d.box("licon", cx - LICON / 2, cy - LICON / 2, cx + LICON / 2, cy + LICON / 2)
            d.box("li", cx - 0.085, b1 - c + 0.04, cx + 0.085, b2 + c - 0.04)
            for cy in _cuts(b1 + 0.2, b2 - 0.2, MCON, MCON_SP, 0.0):
                d.box("mcon", cx - MCON / 2, cy - MCON / 2, cx + MCON / 2, cy + MCON / 2)
            metal.append(d.box("m1", cx - 0.115, b1 - c + 0.01, cx + 0.115, b2 + c - 0.01))
    return metal


# via stacks: (cut layer, lower metal, upper metal, cut, lower pad, upper pad)
# pads are square and wide enough for the two-edge enclosures and the areas
STACK = [
    ("mcon", "li", "m1", MCON, 0.35, 0.29),   # li.6 area, m1.5 and m1.6
    ("via", "m1", "m2", VIA, 0.32, 0.32),     # via1.5a, m2.5
    ("via2", "m2", "m3", VIA2, 0.37, 0.5),    # via2.5, m3.6 area
    ("via3", "m3", "m4", VIA3, 0.5, 0.5),     # via3.5, m4.4 area
]
ORDER = ["li", "m1", "m2", "m3", "m4"]


def via_stack(d, cx, cy, lower, upper):
    """Single cuts from metal `lower` to metal `upper` centred at (cx, cy); returns the top pad."""
    top = None
    for cut, lo, hi, size, lo_pad, hi_pad in STACK:
        if ORDER.index(lo) < ORDER.index(lower) or ORDER.index(hi) > ORDER.index(upper):
            continue
        if lo == "li":
            d.box("li", cx - 0.085, cy - lo_pad / 2, cx + 0.085, cy + lo_pad / 2)
        else:
            d.box(lo, cx - lo_pad / 2, cy - lo_pad / 2, cx + lo_pad / 2, cy + lo_pad / 2)
        d.box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        top = d.box(hi, cx - hi_pad / 2, cy - hi_pad / 2, cx + hi_pad / 2, cy + hi_pad / 2)
    return top


def mim(d, x, y, w, l):
    """cap_mim_m3_1 of w by l um with its capm's lower left corner at (x, y).

    The bottom plate is metal 3, 0.14 past the capm on three sides (capm.3)
    and 1.0 past it on the left for two via2 to metal 2 (capm.5 keeps them
    0.14 off the capm). The top plate is reached by via3 to metal 4, 0.14
    inside the capm (capm.4). Returns {"top": metal 4 box, "bottom": metal 2
    landing box, "bbox"}. No metal 1 or 2 may run under the capm (capm.10,
    capm.11 in the kit's deck)."""
    d.box("capm", x, y, x + w, y + l)
    m3 = d.box("m3", x - 1.0, y - 0.14, x + w + 0.14, y + l + 0.14)
    cols = _cuts(x, x + w, VIA3, VIA3_SP, 0.14 + 0.05)
    rows = _cuts(y, y + l, VIA3, VIA3_SP, 0.14 + 0.05)
    for cx in cols:
        for cy in rows:
            d.box("via3", cx - VIA3 / 2, cy - VIA3 / 2, cx + VIA3 / 2, cy + VIA3 / 2)
    top = d.box("m4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)
    vx = x - 0.55
    ys = _cuts(y, y + l, VIA2, VIA2_SP, 0.1)
    ys = ys[:2] if len(ys) > 1 else ys
    for cy in ys:
        d.box("via2", vx - VIA2 / 2, cy - VIA2 / 2, vx + VIA2 / 2, cy + VIA2 / 2)
    bottom = d.box("m2", vx - 0.185, ys[0] - 0.185, vx + 0.185, ys[-1] + 0.185)
    bbox = db.DBox(m3.left, m3.bottom, m3.right, m3.top)
    return {"top": top, "bottom": bottom, "bbox": bbox, "m3": m3}


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    return layout, Drawing(layout, cell)
