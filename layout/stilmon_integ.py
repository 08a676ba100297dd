import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import mim, mos, new_layout, tap_ring, via_stack

layout, d = new_layout("stilmon_integ")

XMB1_W = 0.6   # buffer bias, VRST alone
XMB7_W = 1.9   # buffer boost while RST is high

TRACK = 0.3
GAP = 3.0      # diffusion to diffusion along a row
EXIT = 0.6     # column exits beside the diffusion

# FLOORPLAN
# NMOS row at the bottom, a channel of metal 3 tracks, the PMOS row with the
# reset switch at its right end, and the capacitors on one metal 3 VSSA plate.
N_TOP = 9.0
Y_N = 1.0
# HELD lies lowest between VSSA tracks, so its stubs from the NMOS row cross
# nothing. VRST follows, far from the reset drives on top, because the
# extraction couples tracks two pitches apart. VBN lies between VMID and VSSA,
# away from the enable lines.
NETS = ["SHIELD_LO", "HELD", "SHIELD_HI", "VRST", "VMID", "VBN", "SHIELD_VBN", "OFFD", "EN", "DA",
        "DB", "SA", "SB", "PB", "TA", "TB", "PA", "QB", "ENB", "NA", "BUF_EN", "OFFDB", "RST",
        "RSTB", "RSTD", "DN", "DP"]
TRACK_Y = {net: 9.8 + 0.8 * i for i, net in enumerate(NETS)}
SHIELDS = ("SHIELD_LO", "SHIELD_HI", "SHIELD_VBN")

P_Y = TRACK_Y["DP"] + 1.0
Y_P = P_Y + 1.5
P_TOP = P_Y + 10.6
ROW_END = 214.0
CAP_Y = P_TOP + 1.7
CAP_PITCH_X = 31.3
CAP_PITCH_Y = 30.0
CAP_X = 2.0
SHEET_Y = P_TOP + 0.8


def vline(layer, x, y1, y2, w=TRACK):
    return d.box(layer, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)


def hline(layer, y, x1, x2, w=TRACK):
    return d.box(layer, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)


def tie_gate(column, gate):
    top = gate.top if gate.bottom > column.top else column.top
    bottom = column.bottom if gate.bottom > column.top else gate.bottom
    d.box("m1", column.left, bottom, column.right, top)
    d.box("m1", min(column.left, gate.right - 0.3), gate.bottom, max(column.right, gate.left + 0.3), gate.top)


# CHANNEL STUBS
# NMOS pins rise to their tracks on metal 2, PMOS and switch pins drop on
# metal 4, so the two sides never cross.
stubs = []


def stub(net, x, y, layer):
    for other in stubs:
        if other[3] == layer and abs(other[1] - x) < 0.75:
            lo, hi = sorted((other[2], TRACK_Y[other[0]]))
            if min(y, TRACK_Y[net]) < hi + 0.6 and max(y, TRACK_Y[net]) > lo - 0.6:
                raise ValueError(f"{net} at {x:.2f} runs into {other[0]} at {other[1]:.2f}")
    stubs.append((net, x, y, layer))


class Device:
    def __init__(self, row, kind, x, w, l, nf=1):
        self.row = row
        gate = "top" if row == "n" else "bottom"
        y = Y_N if row == "n" else Y_P
        self.m = mos(d, kind, x, y, w, l, nf=nf, gate=gate)
        self.sd = self.m["sd"]
        self.bar = self.m["g"]
        self.diff = self.m["diff"]

    def pin(self, net, x, y, lower="m1"):
        if self.row == "n":
            if lower == "m1":
                via_stack(d, x, y, "m1", "m2")
            stub(net, x, y, "m2")
        else:
            via_stack(d, x, y, lower, "m4")
            stub(net, x, y, "m4")

    def gate(self, net, x=None):
        bar = self.bar
        cx = bar.center().x if x is None else x
        if x is not None:
            d.box("m1", min(bar.left, x - 0.16), bar.bottom, max(bar.right, x + 0.16), bar.top)
        y = bar.top + 0.1 if self.row == "n" else bar.bottom - 0.1
        self.pin(net, cx, y)

    def column(self, index, net, side=None):
        col = self.sd[index]
        y = col.center().y
        if side is None:
            self.pin(net, col.center().x, y)
            return
        x = self.diff.left - EXIT if side == "left" else self.diff.right + EXIT
        d.box("m1", min(x, col.left), y - 0.115, max(x, col.right), y + 0.115)
        self.pin(net, x, y)

    def rail(self, *indices):
        for index in indices:
            col = self.sd[index]
            if self.row == "n":
                d.box("m1", col.left, 0.09, col.right, col.top)
            else:
                d.box("m1", col.left, col.bottom, col.right, P_TOP - 0.09)

    def strap(self, indices, y, net, side):
        for index in indices:
            via_stack(d, self.sd[index].center().x, y, "m1", "m2")
        x = self.diff.left - EXIT if side == "left" else self.diff.right + EXIT
        xs = [self.sd[i].center().x for i in indices] + [x]
        hline("m2", y, min(xs), max(xs))
        self.pin(net, x, y, lower="m2")

    def diode(self, index):
        tie_gate(self.sd[index], self.bar)


class Row:
    def __init__(self, row, x):
        self.row, self.x = row, x

    def place(self, kind, w, l, nf=1, gap=GAP):
        device = Device(self.row, kind, self.x, w, l, nf)
        self.x = device.diff.right + gap
        return device


def simple(device, drain, gate):
    """Source on the left column to the rail, drain out to the right."""
    device.rail(0)
    device.gate(gate)
    device.column(1, drain, "right")


def stacked(device, left, gate, right):
    device.column(0, left, "left")
    device.gate(gate)
    device.column(1, right, "right")


def input_units(row, source, drain, gate):
    """Three follower input units sharing the FVF source node."""
    units = row.place("n", 1.0, 0.5, nf=3)
    units.strap([0, 2], Y_N + 0.25, source, "left")
    units.strap([1, 3], Y_N + 0.75, drain, "right")
    units.gate(gate)


def output_mirror(row, kind, width, length, units, gate, strap_y):
    """Diode unit, then the output units with their drains strapped to VRST."""
    diode = row.place(kind, width, length)
    diode.rail(0)
    diode.diode(1)
    diode.gate(gate)
    output = row.place(kind, width, length, nf=units)
    output.rail(*range(0, units + 1, 2))
    output.strap(list(range(1, units + 1, 2)), strap_y, "VRST", "right")
    output.gate(gate)


# RINGS
n_ring = tap_ring(d, 0, 0, ROW_END, N_TOP, "p")
p_ring = tap_ring(d, 0, P_Y, 199.36, P_TOP, "n")
s_ring = tap_ring(d, 200.86, P_Y, 215.0, P_TOP, "p")

# NMOS ROW
# The bias devices sit at the left end beside the PB kick capacitor and join
# their inner nodes on metal 1, so PB stays short and light. Its swing at
# wake-up is XCB1 divided against everything else on PB.
n = Row("n", 15.0)
xmb1 = n.place("n", XMB1_W, 2.0)
xmb2 = n.place("n", 1.0, 0.15)
xmb9 = n.place("n", 1.0, 0.15)
xmb8 = n.place("n", 1.0, 0.15)
xmb7 = n.place("n", XMB7_W, 2.0)
xmb1.rail(0)
xmb7.rail(1)
for left, right in ((xmb1, xmb2), (xmb2, xmb9), (xmb9, xmb8), (xmb8, xmb7)):
    a, b = left.sd[-1], right.sd[0]
    d.box("m1", a.left, Y_N + 0.185, b.right, Y_N + 0.415)
xmb1.gate("VBN")
xmb7.gate("VBN")
xmb8.gate("RST")
en_bar = d.box("m1", xmb2.bar.left, xmb2.bar.bottom, xmb9.bar.right, xmb2.bar.top)
middle = (xmb2.diff.right + xmb9.diff.left) / 2
xmb2.pin("EN", middle + 0.5, en_bar.top + 0.1)
xmb2.pin("PB", middle - 0.5, Y_N + 0.3)
simple(n.place("n", 0.5, 0.5), "ENB", "BUF_EN")       # XME1
simple(n.place("n", 0.5, 0.5), "EN", "ENB")           # XME3
simple(n.place("n", 0.5, 0.5), "OFFD", "EN")          # XME5
simple(n.place("n", 0.5, 0.5), "OFFDB", "OFFD")       # XME7
simple(n.place("n", 0.5, 0.5), "NA", "OFFD")          # XMK3
simple(n.place("n", 4.0, 0.15), "TA", "OFFDB")        # XMK1
simple(n.place("n", 4.0, 0.15), "TB", "OFFDB")        # XMK2
stacked(n.place("n", 6.0, 0.5), "TA", "DA", "SA")              # XMA3
stacked(n.place("n", 1.0, 0.5), "SA", "HELD", "DA")            # XMA1
input_units(n, "SA", "PA", "VRST")                            # XMA20
stacked(n.place("n", 1.0, 0.15), "HELD", "EN", "HELD")         # XMQ1, VMID kick
stacked(n.place("n", 0.42, 0.3), "VMID", "RSTD", "HELD")       # XMH
stacked(n.place("n", 0.42, 0.15), "HELD", "DN", "HELD")        # XMHD
input_units(n, "SB", "QB", "HELD")                            # XMA50
stacked(n.place("n", 1.0, 0.5), "SB", "VRST", "DB")            # XMA4
stacked(n.place("n", 6.0, 0.5), "TB", "DB", "SB")              # XMA6
output_mirror(n, "n", 1.0, 0.35, 20, "NA", Y_N + 0.5)       # XMC3, XMN0
simple(n.place("n", 6.0, 0.35), "RSTB", "RST")        # XMD1
simple(n.place("n", 6.0, 0.35), "RSTD", "RSTB")       # XMD3
simple(n.place("n", 3.0, 0.35), "DN", "RSTD")         # XMD5
simple(n.place("n", 3.0, 0.35), "DP", "DN")           # XMD7
assert n.x < ROW_END - 1.0

# PMOS ROW
p = Row("p", 14.0)
xmb6 = p.place("p", 0.42, 4.0)
xmb3 = p.place("p", 1.0, 1.0)
xmb4 = p.place("p", 1.0, 1.0)
xmb5 = p.place("p", 1.0, 1.0)
for device in (xmb6, xmb3, xmb4, xmb5):
    device.rail(0)
xmb6.gate("EN")
xmb3.diode(1)
xmb4.column(1, "DA", "right")
xmb5.column(1, "DB", "right")
pb_bar = d.box("m1", xmb3.bar.left, xmb3.bar.bottom, xmb5.bar.right, xmb3.bar.top)
col = xmb6.sd[1]
x = xmb6.diff.right + EXIT
d.box("m1", col.left, col.center().y - 0.115, x + 0.115, col.center().y + 0.115)
d.box("m1", x - 0.115, pb_bar.bottom, x + 0.115, col.center().y + 0.115)
d.box("m1", x - 0.115, pb_bar.bottom, pb_bar.left, pb_bar.top)
xmb4.gate("PB")
vrst_x = p.x                                          # reservoir drop
p.x += GAP
simple(p.place("p", 1.0, 0.5), "ENB", "BUF_EN")       # XME2
simple(p.place("p", 1.0, 0.5), "EN", "ENB")           # XME4
simple(p.place("p", 0.42, 8.0), "OFFD", "EN")         # XME6, clamp delay
simple(p.place("p", 1.0, 0.5), "OFFDB", "OFFD")       # XME8
simple(p.place("p", 0.5, 0.5), "PA", "OFFDB")         # XMK4
simple(p.place("p", 0.5, 0.5), "QB", "OFFDB")         # XMK5
xmc10 = p.place("p", 2.0, 0.5, nf=2)
xmc10.rail(0, 2)
xmc10.diode(1)
xmc10.gate("PA")
simple(p.place("p", 2.0, 0.5), "NA", "PA")            # XMC2
output_mirror(p, "p", 2.0, 0.35, 10, "QB", Y_P + 1.0)       # XMC4, XMP0
for drain, gate in (("RSTB", "RST"), ("RSTD", "RSTB")):  # XMD2, XMD4
    driver = p.place("p", 6.0, 0.35, nf=2)
    driver.rail(0, 2)
    driver.column(1, drain)
    driver.gate(gate, driver.diff.left - EXIT)
simple(p.place("p", 6.0, 0.35), "DN", "RSTD")         # XMD6
simple(p.place("p", 6.0, 0.35), "DP", "DN")           # XMD8
assert p.x < 184.46 - 1.0

# RESET SWITCH
# Main devices and dummies share one INT strap at the top of the diffusion,
# away from the gate bars at the bottom, and INT rises from its right end
# straight into the array. VRST runs on a lower strap.
INT_Y = Y_P + 6.3
VRST_Y = Y_P + 1.7
xms4 = Device("p", "p", 184.46, 8.0, 0.15, nf=12)
xms2 = Device("p", "p", 191.03, 8.0, 0.15, nf=16)
xms1 = Device("s", "n", 201.86, 8.0, 0.15, nf=16)
xms3 = Device("s", "n", 210.19, 8.0, 0.15, nf=8)
for device, gate in ((xms4, "DP"), (xms2, "RSTB"), (xms1, "RSTD"), (xms3, "DN")):
    device.gate(gate)
for dummy in (xms4, xms3):
    top = dummy.diff.top + 0.3
    for col in dummy.sd:
        d.box("m1", col.left, col.bottom, col.right, top + 0.3)
    d.box("m1", dummy.sd[0].left, top, dummy.sd[-1].right, top + 0.3)
INT_X = 216.0
RIGHT = CAP_X + 6 * CAP_PITCH_X + 30.0 + 0.14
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
hline("m2", INT_Y, min(int_xs), INT_X)
via_stack(d, INT_X, INT_Y, "m2", "m4")
d.box("m4", INT_X - 0.25, INT_Y - 0.5, RIGHT, CAP_Y + 1.0)
hline("m2", VRST_Y, min(vrst_xs), RIGHT - 0.15)
via_stack(d, 200.11, VRST_Y, "m2", "m4")
stub("VRST", 200.11, VRST_Y, "m4")

# SWITCH RING TO THE PLATE
for x in (203.0, 208.0):
    via_stack(d, x, s_ring[1].center().y, "m1", "m3")
    vline("m3", x, s_ring[1].center().y, SHEET_Y + 0.3, 0.5)

# CAPACITORS
# Slots of 31.3 by 30 um: hold and reservoir in the bottom row at the left,
# INT everywhere else, so INT meets the switch at the bottom right.
d.box("m3", 0.6, SHEET_Y, RIGHT, CAP_Y + 2 * CAP_PITCH_Y + 29.14)
RESERVOIR = {1: 28.0, 2: 28.0, 3: 28.0}  # XCR1 to XCR3, side in um
slots = {}
for row in range(3):
    for column in range(7):
        x, y = CAP_X + column * CAP_PITCH_X, CAP_Y + row * CAP_PITCH_Y
        if row == 0 and column == 0:
            slots[row, column] = ("HELD", mim(d, x, y, 22.0, 22.0))
        elif row == 0 and column in RESERVOIR:
            side = RESERVOIR[column]
            slots[row, column] = ("VRST", mim(d, x, y, side, side))
        else:
            slots[row, column] = ("INT", mim(d, x, y, 30.0, 29.0))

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

# hold and reservoir plates down to their tracks
# The HELD drop passes left of the port tracks and crosses only the buffer
# enable lines, which are at one level while RST samples and at the auto-zero.
held_x = 8.5
stub("HELD", held_x, slots[0, 0][1]["top"].bottom + 0.5, "m4")
top = slots[0, 1][1]["top"]
assert top.left + 0.5 < vrst_x < top.right - 0.5
stub("VRST", vrst_x, top.bottom + 0.5, "m4")

# VSSA from the NMOS ring up to the plate
riser_x = 7.8
via_stack(d, riser_x, n_ring[1].center().y, "m1", "m2")
vline("m2", riser_x, n_ring[1].center().y, SHEET_Y + 0.4)
via_stack(d, riser_x, SHEET_Y + 0.4, "m2", "m3")

# BUFFER DELAY AND KICK CAPACITORS
# Both sit at the left end of the channel, 1.34 um clear of other metal 3 (capm.11).
xce1 = mim(d, 1.8, TRACK_Y["OFFD"] - 2.0, 4.0, 4.0)
xcb1 = mim(d, 1.8, TRACK_Y["OFFD"] + 3.6, 3.0, 3.0)
assert xcb1["top"].bottom + 0.3 < TRACK_Y["PB"] < xcb1["top"].top - 0.3
assert TRACK_Y["ENB"] - 0.25 > xcb1["m3"].top + 1.2
for cap, net in ((xce1, "OFFD"), (xcb1, "PB")):
    y = TRACK_Y[net]
    d.box("m4", cap["top"].right - 0.5, y - 0.25, 7.75, y + 0.25)
    via_stack(d, 7.5, y, "m3", "m4")
    stub(net, 7.5, y, "m4")
land = xce1["bottom"]
vline("m2", land.center().x, land.bottom + 0.2, n_ring[1].center().y)
via_stack(d, land.center().x, n_ring[1].center().y, "m1", "m2")
land = xcb1["bottom"]
vline("m2", land.center().x, land.top - 0.2, TRACK_Y["ENB"])
via_stack(d, land.center().x, TRACK_Y["ENB"], "m2", "m3")
stub("ENB", land.center().x, TRACK_Y["ENB"], "m2")

# SHIELDS
shield_x = 13.3
via_stack(d, shield_x, n_ring[1].center().y, "m1", "m2")
vline("m2", shield_x, n_ring[1].center().y, TRACK_Y["SHIELD_VBN"])
for net in SHIELDS:
    via_stack(d, shield_x, TRACK_Y[net], "m2", "m3")
    stub(net, shield_x, TRACK_Y[net], "m2")
for net, guarded in (("SHIELD_LO", "HELD"), ("SHIELD_HI", "HELD"), ("SHIELD_VBN", "VBN")):
    end = max(x for name, x, _, _ in stubs if name == guarded) + 1.0
    hline("m3", TRACK_Y[net], shield_x, end)

# PORT DROPS
# RST leaves at the right end of the NMOS row, beyond the buffer.
port_pins = {}
for net, x in (("BUF_EN", 10.0), ("VMID", 11.0), ("VBN", 12.0), ("RST", n.x)):
    via_stack(d, x, TRACK_Y[net], "m2", "m3")
    stub(net, x, TRACK_Y[net], "m2")
    vline("m2", x, 0.15, TRACK_Y[net])
    port_pins[net] = d.box("m2", x - 0.15, 0.0, x + 0.15, 0.6)

# TRACKS AND STUBS
for net in NETS:
    xs = [x for name, x, _, _ in stubs if name == net]
    hline("m3", TRACK_Y[net], min(xs), max(xs))
for net, x, y, layer in stubs:
    if abs(y - TRACK_Y[net]) > 1e-6:
        vline(layer, x, y, TRACK_Y[net])
        if layer == "m2":
            via_stack(d, x, TRACK_Y[net], "m2", "m3")
        else:
            via_stack(d, x, TRACK_Y[net], "m3", "m4")

# PORTS
d.pin("m1", "VSSA", n_ring[2])
d.pin("m1", "VDDA", p_ring[2])
for net, box in port_pins.items():
    d.pin("m2", net, box)
d.pin("m4", "INT", d.box("m4", RIGHT - 1.0, INT_Y - 0.5, RIGHT, INT_Y + 0.5))
d.pin("m2", "VRST", d.box("m2", RIGHT - 1.0, VRST_Y - 0.15, RIGHT, VRST_Y + 0.15))

layout.write("build/gds/stilmon_integ.gds")
