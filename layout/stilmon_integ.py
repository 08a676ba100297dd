import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from comp_shapes import place, subcell
from devices import IMPLANT, new_layout, tap_ring, via_stack
from integ_rows import (CAP_Y, GAP, N_TOP, NETS, P_TOP, P_Y, RIGHT, RING, RING_GAP, SHEET_Y, SHIELDS, TRACK_Y,
                        Y_P, Device, Floor, Row, simple, slot, stacked)
from stilmon_integ_buffer import RESERVOIR, draw as draw_buffer, label as label_buffer

layout, d = new_layout("stilmon_integ")
stubs = []
f = Floor(d, stubs)

# FLOORPLAN
# The reset buffer is a cell of its own in the same frame, at the left end of
# both rows, so that a testbench can open its loop on the extracted cell. The
# VMID sample, the reset drives and the switch follow it, and the capacitors
# lie on one metal 3 VSSA plate above.
ROW_END = 214.0
RST_X = 139.93  # on the bottom edge, where the macro expects it

buffer = subcell(d, "stilmon_integ_buffer")
drawn = draw_buffer(buffer, stubs)
label_buffer(buffer, drawn)
place(d, buffer, 0.0, 0.0)
inner = [drawn["floor"]]

# RINGS
# The first two start just right of the buffer's, so that the cut rows of
# the two rings never meet.
RING_SPACE = 0.3  # tap to tap
n_ring = f.n_ring(drawn["n_end"] + RING_SPACE, ROW_END)
p_ring = f.p_ring(drawn["p_end"] + RING_SPACE, 199.36)
s_ring = tap_ring(d, 200.86, P_Y, 215.0, P_TOP, "p")
# The rings' metal is joined across the gap, and their implants fill it.
for left, right, implant, y1, y2 in ((drawn["n_ring"], n_ring, "psdm", 0.0, N_TOP),
                                     (drawn["p_ring"], p_ring, "nsdm", P_Y, P_TOP)):
    gap_x1, gap_x2 = left[3].right, right[2].left
    for side in (0, 1):
        d.box("m1", gap_x1 - 0.2, left[side].bottom, gap_x2 + 0.2, left[side].top)
    d.box(implant, gap_x1, y1 - IMPLANT, gap_x2, y2 + IMPLANT)
ring_y = n_ring[1].center().y

# NMOS ROW
n = Row(f, "n", drawn["n_end"] + RING_SPACE + RING + RING_GAP)
stacked(n.place("n", 0.42, 0.3), "VMID", "RSTD", "HELD")       # XMH
stacked(n.place("n", 0.42, 0.15), "HELD", "DN", "HELD")        # XMHD
simple(n.place("n", 6.0, 0.35), "RSTB", "RST")        # XMD1
simple(n.place("n", 6.0, 0.35), "RSTD", "RSTB")       # XMD3
simple(n.place("n", 3.0, 0.35), "DN", "RSTD")         # XMD5
simple(n.place("n", 3.0, 0.35), "DP", "DN")           # XMD7
assert n.x - GAP + 0.6 < RST_X - 0.75

# PMOS ROW
p = Row(f, "p", drawn["p_end"] + RING_SPACE + RING + RING_GAP)
for drain, gate in (("RSTB", "RST"), ("RSTD", "RSTB")):  # XMD2, XMD4
    driver = p.place("p", 6.0, 0.35, nf=2)
    driver.rail(0, 2)
    driver.column(1, drain)
    driver.gate(gate, driver.diff.left - 0.6)
simple(p.place("p", 6.0, 0.35), "DN", "RSTD")         # XMD6
simple(p.place("p", 6.0, 0.35), "DP", "DN")           # XMD8
assert p.x < 184.46 - 1.0

# RESET SWITCH
# Main devices and dummies share one INT strap at the top of the diffusion,
# away from the gate bars at the bottom, and INT rises from its right end
# straight into the array. VRST runs on a lower strap.
INT_Y = Y_P + 6.3
VRST_Y = Y_P + 1.7
xms4 = Device(f, "p", "p", 184.46, 8.0, 0.15, nf=12)
xms2 = Device(f, "p", "p", 191.03, 8.0, 0.15, nf=16)
xms1 = Device(f, "s", "n", 201.86, 8.0, 0.15, nf=16)
xms3 = Device(f, "s", "n", 210.19, 8.0, 0.15, nf=8)
for device, gate in ((xms4, "DP"), (xms2, "RSTB"), (xms1, "RSTD"), (xms3, "DN")):
    device.gate(gate)
for dummy in (xms4, xms3):
    top = dummy.diff.top + 0.3
    for col in dummy.sd:
        d.box("m1", col.left, col.bottom, col.right, top + 0.3)
    d.box("m1", dummy.sd[0].left, top, dummy.sd[-1].right, top + 0.3)
INT_X = 216.0
int_xs = []
vrst_xs = []
for device in (xms4, xms2, xms1, xms3):
    for index, col in enumerate(device.sd):
        if index % 2 == 0:
            via_stack(d, col.center().x, INT_Y, "m1", "m2")
            int_xs.append(col.center().x)
        elif device in (xms2, xms1):
            via_stack(d, col.center().x, VRST_Y, "m1", "m2")
            vrst_xs.append(col.center().x)
f.hline("m2", INT_Y, min(int_xs), INT_X)
via_stack(d, INT_X, INT_Y, "m2", "m4")
d.box("m4", INT_X - 0.25, INT_Y - 0.5, RIGHT, CAP_Y + 1.0)
f.hline("m2", VRST_Y, min(vrst_xs), RIGHT - 0.15)
via_stack(d, 200.11, VRST_Y, "m2", "m4")
f.stub("VRST", 200.11, VRST_Y, "m4")

# SWITCH RING TO THE PLATE
for x in (203.0, 208.0):
    via_stack(d, x, s_ring[1].center().y, "m1", "m3")
    f.vline("m3", x, s_ring[1].center().y, SHEET_Y + 0.3, 0.5)

# CAPACITORS
# Slots of 31.3 by 30 um: hold at the bottom left, the buffer's reservoir
# beside it, INT everywhere else, so INT meets the switch at the bottom right.
d.box("m3", 0.6, SHEET_Y, RIGHT, slot(2, 0)[1] + 29.14)
slots = {}
for row in range(3):
    for column in range(7):
        x, y = slot(row, column)
        if row == 0 and column == 0:
            slots[row, column] = ("HELD", f.mim(x, y, 22.0, 22.0))
        elif row > 0 or column not in RESERVOIR:
            slots[row, column] = ("INT", f.mim(x, y, 30.0, 29.0))

# plates of one net joined on metal 4 across the gaps, near their bottom edges
for (row, column), (net, cap) in slots.items():
    right = slots.get((row, column + 1))
    if right and right[0] == net:
        top, other = cap["top"], right[1]["top"]
        d.box("m4", top.right - 0.5, top.bottom + 0.5, other.left + 0.5, top.bottom + 2.0)
    above = slots.get((row + 1, column))
    if above and above[0] == net:
        top, other = cap["top"], above[1]["top"]
        d.box("m4", top.center().x - 1.0, top.top - 0.5, top.center().x + 1.0, other.bottom + 0.5)

# The HELD drop passes left of the port tracks and crosses only the buffer
# enable lines, which are at one level while RST samples and at the auto-zero.
f.stub("HELD", 8.5, slots[0, 0][1]["top"].bottom + 0.5, "m4")

# SHIELDS
# Tied to the buffer's ring, which the NMOS ring continues.
shield_x = 13.3
via_stack(d, shield_x, ring_y, "m1", "m2")
f.vline("m2", shield_x, ring_y, TRACK_Y["SHIELD_VBN"])
for net in SHIELDS:
    via_stack(d, shield_x, TRACK_Y[net], "m2", "m3")
    f.stub(net, shield_x, TRACK_Y[net], "m2")
for net, guarded in (("SHIELD_LO", "HELD"), ("SHIELD_HI", "HELD"), ("SHIELD_VBN", "VBN")):
    end = max(f.xs(guarded, inner)) + 1.0
    f.hline("m3", TRACK_Y[net], shield_x, end)

# PORT DROPS
port_pins = {}
for net, x in (("BUF_EN", 10.0), ("VMID", 11.0), ("VBN", 12.0), ("RST", RST_X)):
    via_stack(d, x, TRACK_Y[net], "m2", "m3")
    f.stub(net, x, TRACK_Y[net], "m2")
    f.vline("m2", x, 0.15, TRACK_Y[net])
    port_pins[net] = d.box("m2", x - 0.15, 0.0, x + 0.15, 0.6)

# TRACKS AND STUBS
# Tracks of the nets that the buffer shares run over its stubs too.
f.tracks([net for net in NETS if net not in SHIELDS + ("INM",)], inner)
f.risers()

# The inverting input joins VRST on the adjacent track, at the first VRST stub
# past the last input gate.
inm_end = max(f.xs("INM", inner))
x = min(v for v in f.xs("VRST", inner) if v >= inm_end)
f.hline("m3", TRACK_Y["INM"], inm_end, x)
d.box("m3", x - 0.15, TRACK_Y["VRST"], x + 0.15, TRACK_Y["INM"])

# PORTS
# The supplies are labelled on the buffer's ring sides at the left edge.
for net, side in (("VSSA", drawn["n_ring"][2]), ("VDDA", drawn["p_ring"][2])):
    d.pin("m1", net, d.box("m1", side.left, side.bottom, side.right, side.top))
for net, box in port_pins.items():
    d.pin("m2", net, box)
d.pin("m4", "INT", d.box("m4", RIGHT - 1.0, INT_Y - 0.5, RIGHT, INT_Y + 0.5))
d.pin("m2", "VRST", d.box("m2", RIGHT - 1.0, VRST_Y - 0.15, RIGHT, VRST_Y + 0.15))

layout.write("build/gds/stilmon_integ.gds")
