import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db
from devices import Drawing, via_stack

layout = db.Layout()
layout.dbu = 0.001
for block in ("stilmon_bias", "stilmon_cell", "stilmon_comp", "stilmon_integ"):
    layout.read(f"build/gds/{block}.gds")
top = layout.create_cell("stilmon")
d = Drawing(layout, top)
for name, ld in (("m5", (72, 20)), ("via4", (71, 44)), ("m5.label", (72, 5)), ("m5.pin", (72, 16))):
    d.index[name] = layout.layer(*ld)

# INTEGRATOR
# Its origin, size and pins in its own um. The straps below are drawn from
# these, so a new integrator GDS needs only this block to change.
INTEG = (49.925, 0.8)  # lifted so that INT meets the comparator's input at 39.4 um
INTEG_SIZE = (219.94, 132.24)
INTEG_PINS = {
    "INT": ("m4", 219.94, 38.6), "VRST": ("m2", 219.94, 34.0),
    "BUF_EN": ("m2", 10.0, 0.0), "VMID": ("m2", 11.0, 0.0), "VBN": ("m2", 12.0, 0.0), "RST": ("m2", 139.93, 0.0),
    "VSSA": ("m1", 0.205, 4.5), "VDDA": ("m1", 0.205, 36.1),
}

# OTHER BLOCKS
# The cell's OUT sits under the gap between the integrator and the
# comparator, and the comparator is mirrored so that its IN meets INT at the
# integrator's height with REF and VBN below and the controls above.
CELL = (136.0, -22.895)
BIAS = (0.0, -54.93)
CELL_OUT = (136.165, 4.0)  # on OUT's metal 1 line, in the cell's own um
COMP_LEFT, COMP_IN_Y = -1.07, 20.85  # in the comparator's own um
GAP = 10.0  # integrator to comparator
EDGE = INTEG[0] + INTEG_SIZE[0]  # integrator's right edge
INT_X = EDGE + 2.3
COMP = (EDGE + GAP - COMP_LEFT, INTEG[1] + INTEG_PINS["INT"][2] + COMP_IN_Y)
assert abs(CELL[0] + CELL_OUT[0] - INT_X) < 1e-6

# macro outline: the blocks, then the VDDA ring and the VSSA ring outside it
CORE = (-0.18, BIAS[1] - 0.125, CELL[0] + 282.115, INTEG[1] + INTEG_SIZE[1])
RING = 2.0  # metal 5 ring width
LEFT, BOTTOM = CORE[0] - 9.0, CORE[1] - 9.0
RIGHT, TOP = CORE[2] + 9.0, CORE[3] + 9.0


def place(name, x, y, mirror=False):
    cell = layout.cell(name)
    trans = db.DCplxTrans(1.0, 0.0, mirror, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


place("stilmon_bias", *BIAS)
place("stilmon_cell", *CELL)
place("stilmon_integ", *INTEG)
place("stilmon_comp", *COMP, mirror=True)


def integ(pin):
    _, x, y = INTEG_PINS[pin]
    return INTEG[0] + x, INTEG[1] + y


def bias(x, y):
    return BIAS[0] + x, BIAS[1] + y


def cell(x, y):
    return CELL[0] + x, CELL[1] + y


def comp(x, y):
    return COMP[0] + x, COMP[1] - y


def check_integ_pins():
    """Stop if the integrator's GDS has moved a pin away from INTEG_PINS."""
    block = layout.cell("stilmon_integ")
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 5:
            continue
        for shape in block.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (shape.dtext.x, shape.dtext.y)
    for pin, (_, x, y) in INTEG_PINS.items():
        fx, fy = found[pin]
        if abs(fx - x) > 0.6 or abs(fy - y) > 0.6:
            raise SystemExit(f"stilmon_integ moved {pin} to ({fx}, {fy})")


check_integ_pins()


# LINES, VIAS AND PORTS
# Lines run w/2 past both ends, so that two of them meet in a square
# corner, but never past the macro's edge.
def hline(layer, y, x1, x2, w=0.3):
    return d.box(layer, max(LEFT, min(x1, x2) - w / 2), y - w / 2, min(RIGHT, max(x1, x2) + w / 2), y + w / 2)


def vline(layer, x, y1, y2, w=0.3):
    return d.box(layer, x - w / 2, max(BOTTOM, min(y1, y2) - w / 2), x + w / 2, min(TOP, max(y1, y2) + w / 2))


def via(x, y, lower, upper):
    """via_stack, extended with via4 to metal 5."""
    if upper != "m5":
        return via_stack(d, x, y, lower, upper)
    if lower != "m4":
        via_stack(d, x, y, lower, "m4")
    d.box("m4", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    d.box("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    return d.box("m5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)


def port(layer, name, x, y, side, w=0.3):
    """A pin at the macro's edge, 1 um long, on the line that reaches it."""
    if side in ("left", "right"):
        edge = LEFT if side == "left" else RIGHT
        inner = edge + 1.0 if side == "left" else edge - 1.0
        d.pin(layer, name, d.box(layer, edge, y - w / 2, inner, y + w / 2))
    else:
        edge = TOP if side == "top" else BOTTOM
        inner = edge - 1.0 if side == "top" else edge + 1.0
        d.pin(layer, name, d.box(layer, x - w / 2, edge, x + w / 2, inner))


# RINGS
# VDDA inside, VSSA outside, both on metal 5, so every strap passes under them.
def ring(offset):
    x1, y1, x2, y2 = CORE[0] - offset, CORE[1] - offset, CORE[2] + offset, CORE[3] + offset
    d.box("m5", x1 - RING, y1 - RING, x2 + RING, y1)
    d.box("m5", x1 - RING, y2, x2 + RING, y2 + RING)
    d.box("m5", x1 - RING, y1, x1, y2)
    d.box("m5", x2, y1, x2 + RING, y2)
    return x1 - RING / 2, y1 - RING / 2, x2 + RING / 2, y2 + RING / 2


vdda = ring(3.0)  # centre lines: left, bottom, right, top
vssa = ring(7.0)

# supply pins: VDDA on a metal 4 tab under the VSSA ring, VSSA on its ring
via(vdda[0], 20.0, "m4", "m5")
port("m4", "VDDA", 0.0, 20.0, "left", w=1.2)
hline("m4", 20.0, LEFT + 0.5, vdda[0], 1.2)
d.pin("m5", "VSSA", d.box("m5", LEFT, 24.0, LEFT + RING, 26.0))

# BIAS SUPPLIES
# Both rails reach the bias's left edge on metal 1.
for y, net_ring in ((7.305, vdda), (0.205, vssa)):
    x, y = bias(0.2, y)
    hline("m1", y, net_ring[0], x, 0.23)
    via(net_ring[0], y, "m1", "m5")

# INTEGRATOR SUPPLIES
for pin, net_ring in (("VSSA", vssa), ("VDDA", vdda)):
    x, y = integ(pin)
    d.box("m1", net_ring[0] - 0.25, y - 0.25, x + 0.1, y + 0.25)
    via(net_ring[0], y, "m1", "m5")

# CELL SUPPLIES
# Two metal 4 spokes rise from the bottom rings between the bias and the
# cell to the cell's left ring sides.
for local_y, spoke_x, net_ring in ((5.0, 133.2, vdda), (-5.0, 134.7, vssa)):
    x, y = cell(0.205, local_y)
    via(spoke_x, net_ring[1], "m4", "m5")
    vline("m4", spoke_x, net_ring[1], y, 0.8)
    hline("m4", y, spoke_x, x, 0.5)
    via(x, y, "m1", "m4")

# COMPARATOR SUPPLIES
# Metal 3 from its two metal 2 straps on the right edge. VDDA's crosses the
# VSSA strap.
for local_x, y, net_ring in ((87.78, 24.0, vssa), (86.78, 33.0, vdda)):
    x, _ = comp(local_x, 0.0)
    via(x, y, "m2", "m3")
    hline("m3", y, x, net_ring[2], 0.5)
    via(net_ring[2], y, "m3", "m5")

# STRIP UNDER THE INTEGRATOR
# Rows between the tops of the bias and the cell (y = -10 and -12) and the
# integrator. RST and BUF_EN come from the left edge, VMID from the bias's
# top, VBN from its right end. VSSA rows keep the controls off the bias
# lines. RST must cross the VMID drop, so VMID runs lowest, on metal 2
# under the VSSA rows.
RST_Y, BUF_EN_Y = -1.2, -1.9
VBN_Y, VBP_Y, VMID_Y = -5.5, -7.5, -8.5
SHIELD_YS = (-2.7, -4.5, -6.5)
SHIELD_X = integ("BUF_EN")[0] - 0.6

x, _ = integ("RST")
hline("m4", RST_Y, LEFT, x)
via(x, RST_Y, "m2", "m4")
vline("m2", x, RST_Y, integ("RST")[1] + 0.3)
port("m4", "RST", 0.0, RST_Y, "left")

x, _ = integ("BUF_EN")
hline("m3", BUF_EN_Y, LEFT, x)
via(x, BUF_EN_Y, "m2", "m3")
vline("m2", x, BUF_EN_Y, integ("BUF_EN")[1] + 0.3)
port("m3", "BUF_EN", 0.0, BUF_EN_Y, "left")

# VMID from the bias's metal 4 pin, then on metal 2 along the strip
vmid_x, _ = bias(24.7, 0.0)
x, _ = integ("VMID")
vline("m4", vmid_x, bias(0.0, 39.0)[1], VMID_Y, 0.5)
via(vmid_x, VMID_Y, "m2", "m4")
hline("m2", VMID_Y, vmid_x, x)
vline("m2", x, VMID_Y, integ("VMID")[1] + 0.3)

# VBN leaves the bias's metal 2 line on metal 2 and turns onto its row
vbn_riser, _ = bias(98.0, 0.0)
x, _ = integ("VBN")
vline("m2", vbn_riser, bias(0.0, 20.79)[1], VBN_Y)
via(vbn_riser, VBN_Y, "m2", "m3")
hline("m3", VBN_Y, x, INT_X - 4.165)
via(x, VBN_Y, "m2", "m3")
vline("m2", x, VBN_Y, integ("VBN")[1] + 0.3)

# VBP from the bias's metal 2 drop to the cell's gate line
vbp_x, _ = bias(100.0, 0.0)
drop_x, drop_y = cell(40.0, 9.685)
via(vbp_x, bias(0.0, 17.0)[1], "m2", "m3")
vline("m3", vbp_x, bias(0.0, 17.0)[1], VBP_Y)
hline("m3", VBP_Y, vbp_x, drop_x)
vline("m3", drop_x, VBP_Y, drop_y)
via(drop_x, drop_y, "m1", "m3")

# VSSA rows, the joint that ties them, and a shield between the VBN and VBP risers
hline("m3", SHIELD_YS[0], SHIELD_X, integ("RST")[0] + 1.0)
for y in SHIELD_YS[1:]:
    hline("m3", y, vmid_x - 4.0, INT_X - 3.0)
vline("m3", SHIELD_X, SHIELD_YS[2], SHIELD_YS[0])
vline("m3", vbn_riser + 1.0, bias(0.0, 21.5)[1], SHIELD_YS[2])

# Where RST crosses VMID and VBN, a VSSA plate on metal 3 lies between them.
x, _ = integ("VMID")
d.box("m3", x - 0.4, SHIELD_YS[0], integ("VBN")[0] + 0.6, RST_Y + 0.7)

# a narrow VSSA line on metal 2 between the BUF_EN and VMID drops
x = (integ("BUF_EN")[0] + integ("VMID")[0]) / 2
via(x, SHIELD_YS[0], "m2", "m3")
vline("m2", x, SHIELD_YS[0], -0.2, 0.14)

# BOTTOM STRIP
# VBNC and VBPC leave the bias low on metal 3 and run under the cell to its
# decoupling plates, which they reach on metal 4. VBNC turns up first, so it
# runs above VBPC, and it steps onto metal 2 under VBPC's drop.
VBNC_Y, VBPC_Y = bias(0.0, 7.0)[1], bias(0.0, 3.0)[1]
LOW_SHIELDS = (bias(0.0, 8.5)[1], bias(0.0, 5.0)[1], bias(0.0, 1.5)[1])
vbnc_x, _ = bias(65.0, 0.0)
vbpc_x, _ = bias(90.45, 0.0)
vbnc_up, _ = cell(206.0, 0.0)
vbpc_up, _ = cell(226.0, 0.0)
plate_y = cell(0.0, -10.41)[1] + 0.5
tie_x = cell(229.0, 0.0)[0] + 3.0

via(vbnc_x, VBNC_Y, "m2", "m3")
hline("m3", VBNC_Y, vbnc_x, vbpc_x - 1.45)
via(vbpc_x - 1.45, VBNC_Y, "m2", "m3")
hline("m2", VBNC_Y, vbpc_x - 1.45, vbpc_x + 1.55)
via(vbpc_x + 1.55, VBNC_Y, "m2", "m3")
hline("m3", VBNC_Y, vbpc_x + 1.55, vbnc_up)
via(vbnc_up, VBNC_Y, "m3", "m4")
vline("m4", vbnc_up, VBNC_Y, plate_y, 0.5)

x, y = bias(90.45, 22.89)
via(x, y, "m1", "m2")
vline("m2", x, y, bias(0.0, 15.0)[1])
via(x, bias(0.0, 15.0)[1], "m2", "m3")
vline("m3", x, bias(0.0, 15.0)[1], VBPC_Y)
hline("m3", VBPC_Y, x, vbpc_up)
via(vbpc_up, VBPC_Y, "m3", "m4")
vline("m4", vbpc_up, VBPC_Y, plate_y, 0.5)

hline("m3", LOW_SHIELDS[0], CORE[0] + 132.5, tie_x)
for y in LOW_SHIELDS[1:]:
    hline("m3", y, vbpc_x + 0.65, tie_x)
vline("m3", tie_x, LOW_SHIELDS[0], vssa[1])
via(tie_x, vssa[1], "m3", "m5")

# IREF on metal 4 from the bias's resistor to the left edge
x, y = bias(103.6, 19.89)
via(x, y, "m1", "m4")
hline("m4", y, LEFT, x)
port("m4", "IREF", 0.0, y, "left")

# INT
# OUT rises on metal 4 from the cell straight up the gap to the integrator's
# pin, the comparator's IN and the top edge, between two VSSA metal 4 lines.
# VRST and VBN cross under it on metal 2 with a VSSA plate on metal 3 between.
int_y = integ("INT")[1]
out_x, out_y = cell(*CELL_OUT)
via(out_x, out_y, "m1", "m4")
vline("m4", INT_X, out_y, TOP, 0.5)
d.box("m4", EDGE - 0.5, int_y - 0.5, EDGE + 8.75, int_y + 0.5)
in_x = EDGE + 8.5
via(in_x, int_y, "m1", "m4")
hline("m1", int_y, in_x, EDGE + GAP, 0.3)
port("m4", "INT", INT_X, 0.0, "top", w=0.5)

shield_bottom = out_y - 0.6
for x in (INT_X - 1.3, INT_X + 1.3):
    vline("m4", x, shield_bottom, int_y - 1.1, 0.5)
    vline("m4", x, int_y + 1.1, vssa[3], 0.5)
    via(x, vssa[3], "m4", "m5")

# plate under INT where VBN crosses, which also joins the strip's VSSA rows,
# the INT shields and both VBN shields
d.box("m3", INT_X - 3.615, SHIELD_YS[2] - 0.15, INT_X + 4.135, SHIELD_YS[1] + 0.15)
for x in (INT_X - 1.3, INT_X + 1.3):
    via(x, VBN_Y, "m3", "m4")

# VBN to the comparator's left edge, up the gap between two VSSA lines
vbn_x = EDGE + 7.0
_, vbn_y = comp(0.0, 40.805)
via(INT_X - 4.165, VBN_Y, "m2", "m3")
hline("m2", VBN_Y, INT_X - 4.165, vbn_x)
via(vbn_x, VBN_Y, "m2", "m3")
vline("m3", vbn_x, VBN_Y, vbn_y)
via(vbn_x, vbn_y, "m2", "m3")
hline("m2", vbn_y, vbn_x, EDGE + GAP)
vline("m3", vbn_x - 1.0, SHIELD_YS[1], vbn_y + 1.0, 0.4)
vline("m3", vbn_x + 1.0, -7.3, vbn_y + 1.0, 0.4)
d.box("m3", INT_X + 4.135, SHIELD_YS[2] - 0.15, vbn_x + 1.2, SHIELD_YS[2] + 0.15)

# VRST to REF and on to the top edge, with VSSA plates under both INT crossings
vrst_y = integ("VRST")[1]
_, ref_y = comp(0.0, 21.45)
vrst_x = EDGE + 5.5
hline("m2", vrst_y, EDGE - 0.5, vrst_x)
vline("m2", vrst_x, vrst_y, TOP)
hline("m2", ref_y, vrst_x, EDGE + GAP)
port("m2", "VRST", vrst_x, 0.0, "top")
d.box("m3", EDGE + 0.6, vrst_y - 0.5, EDGE + 4.0, vrst_y + 0.5)
for x in (INT_X - 1.3, INT_X + 1.3):
    via(x, vrst_y, "m3", "m4")
d.box("m3", INT_X + 1.05, int_y - 1.4, in_x - 0.6, int_y + 1.3)
via(INT_X + 1.3, int_y - 1.15, "m3", "m4")
via(INT_X + 1.3, int_y + 1.05, "m3", "m4")

# CONTROLS OF THE COMPARATOR
# EN and AZ leave its left edge on metal 1 and rise to the top edge on
# metal 2, with a VSSA line between them and VRST.
_, en_y = comp(0.0, 4.5)
_, az_y = comp(0.0, 5.0)
for name, y, x in (("CMP_EN", en_y, EDGE + 8.5), ("AZ", az_y, EDGE + 7.0)):
    hline("m1", y, x, EDGE + GAP, 0.2)
    via(x, y, "m1", "m2")
    vline("m2", x, y, TOP)
    port("m2", name, x, 0.0, "top")
shield_x = EDGE + 6.25
vline("m2", shield_x, int_y + 0.8, vssa[3])
via(shield_x, int_y + 0.8, "m2", "m3")
via(shield_x, vssa[3], "m2", "m5")

# LATCH and DOUT leave its right edge on metal 1
for name, local_y in (("DOUT", 4.5), ("LATCH", 6.0)):
    x, y = comp(88.2, local_y)
    hline("m1", y, x, RIGHT, 0.2)
    port("m1", name, 0.0, y, "right", w=0.2)

# CONTROLS OF THE CELL
# Each pin rises on metal 4 out of the cell and turns right on its own
# metal 2 row under the comparator, the leftmost pin on the highest row. A
# VSSA row on metal 3 lies between the rows and the comparator's capacitors,
# and one on metal 2 between the rows and the cell's VBPC line below them.
CONTROL_TOP = -8.2
controls = (("UP", 151.63), ("DN", 154.13), ("TRIM0", 159.53), ("TRIM1", 164.82), ("TRIM2", 170.11), ("TRIM3", 175.4))
for index, (name, local_x) in enumerate(controls):
    x, y = cell(local_x, -0.6)
    row = CONTROL_TOP - 0.5 * index
    via(x, y, "m1", "m4")
    vline("m4", x, y, row)
    via(x, row, "m2", "m4")
    hline("m2", row, x, RIGHT)
    port("m2", name, 0.0, row, "right")
hline("m3", -7.3, vbn_x + 1.0, vssa[2], 0.5)
via(vssa[2], -7.3, "m3", "m5")
low_row = CONTROL_TOP - 0.5 * len(controls) - 0.1
hline("m2", low_row, cell(controls[0][1], 0.0)[0] - 1.0, vssa[2])
via(vssa[2], low_row, "m2", "m5")

layout.write("build/gds/stilmon.gds")
