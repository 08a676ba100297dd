import sys

sys.path.insert(0, "layout")
from devices import mos, mim, new_layout, tap_ring, via_stack

layout, d = new_layout("stilmon_bias")
d.index["m1.res"] = layout.layer(68, 13)  # metal 1 resistor marker

WIDTH = 131.5
TRACK = 0.3  # metal 2 and 3 routing width


def vline(layer, x, y1, y2, w=0.23):
    return d.box(layer, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)


def hline(layer, y, x1, x2, w=0.23):
    return d.box(layer, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)


def via(x, y, lower="m1", upper="m2"):
    return via_stack(d, x, y, lower, upper)


def mid(b):
    return b.center().x, b.center().y


def tie_gate(column, gate):
    """Join a source or drain column to its own gate bar on metal 1."""
    top = gate.top if gate.bottom > column.top else column.top
    bottom = column.bottom if gate.bottom > column.top else gate.bottom
    d.box("m1", column.left, bottom, column.right, top)
    d.box("m1", min(column.left, gate.right - 0.3), gate.bottom, max(column.right, gate.left + 0.3), gate.top)


# NMOS STACKS
# Both six-device stacks share the VBNC gate, so their bars face each other
# and one metal 1 plate joins them.
nmos_ring = tap_ring(d, 0, 0, WIDTH, 5.6, "p")
dn = mos(d, "n", 1.0, 1.0, 1.0, 20.0, nf=6, gate="top")
sn = mos(d, "n", 1.0, 3.6, 1.0, 20.0, nf=6, gate="bottom")
plate = d.box("m1", dn["g"].left, dn["g"].bottom, dn["g"].right, sn["g"].top)
tie_gate(dn["sd"][0], plate)
column = dn["sd"][6]
d.box("m1", column.left, nmos_ring[0].bottom, column.right, column.top)
column = sn["sd"][6]
d.box("m1", column.left, column.bottom, column.right, nmos_ring[1].top)

# VBN diode
xdb = mos(d, "n", 125.6, 1.0, 1.0, 2.0, gate="top")
column = xdb["sd"][0]
d.box("m1", column.left, nmos_ring[0].bottom, column.right, column.top)
tie_gate(xdb["sd"][1], xdb["g"])

# PMOS UNIT ROW
# Dummy, XMR1, XMNC, XMB, XMR2, dummy: every unit has its source on the left.
unit_y = 7.1
unit_ring = tap_ring(d, 0, unit_y, WIDTH, unit_y + 10.2, "n")
pitch = 20.58 + 1.2
units = [mos(d, "p", 1.0 + i * pitch, unit_y + 1.0, 7.5, 20.0) for i in range(6)]
dummy_left, xmr1, xmnc, xmb, xmr2, dummy_right = units
for unit in units:
    column = unit["sd"][0]
    d.box("m1", column.left, unit_ring[0].bottom, column.right, column.top)
for dummy in (dummy_left, dummy_right):
    column = dummy["sd"][1]
    d.box("m1", column.left, unit_ring[0].bottom, column.right, column.top)
    bar = dummy["g"]
    vline("m1", bar.center().x, bar.center().y, unit_ring[1].center().y)
vbp_strip = d.box("m1", xmr1["g"].left, xmr1["g"].bottom, xmr2["g"].right, xmr1["g"].top)

# unit drains onto metal 2
ar_y, vbnc_y, ab_y = unit_y + 3.0, unit_y + 1.9, unit_y + 4.9
ar_left, ar_right = xmr1["sd"][1].center().x, xmr2["sd"][1].center().x
via(ar_left, ar_y)
via(ar_right, ar_y)
hline("m2", ar_y, ar_left, ar_right, TRACK)
vbnc_x = xmnc["sd"][1].center().x
via(vbnc_x, vbnc_y)
ab_x = xmb["sd"][1].center().x
via(ab_x, ab_y)

# SMALL PMOS ROW
# All diffusion tops are level, so every gate bar sits at one height.
small_y = unit_ring[1].bottom - 0.09
small_ring = tap_ring(d, 0, small_y, WIDTH, small_y + 6.99, "n")
top = small_y + 5.0
xdp = mos(d, "p", 2.0, top - 1.0, 1.0, 20.0, nf=2)
xsr = mos(d, "p", 45.0, top - 0.42, 0.42, 0.15)
xcr = mos(d, "p", 46.6, top - 4.0, 4.0, 1.0)
xsb = mos(d, "p", 88.0, top - 0.42, 0.42, 0.15)
xcb = mos(d, "p", 89.6, top - 4.0, 4.0, 1.0)
column = xdp["sd"][0]
d.box("m1", column.left, small_ring[0].bottom, column.right, column.top)
tie_gate(xdp["sd"][2], xdp["g"])

# switch copy into its cascode
for switch, cascode in ((xsr, xcr), (xsb, xcb)):
    a, b = switch["sd"][1], cascode["sd"][0]
    d.box("m1", a.left, a.bottom + 0.05, b.right, a.top - 0.05)

# ar and ab up to the switch sources
turn_y = small_y + 1.1
for start, start_y, switch in ((ar_left, ar_y, xsr), (ab_x, ab_y, xsb)):
    x, y = mid(switch["sd"][0])
    vline("m2", start, start_y, turn_y, TRACK)
    hline("m2", turn_y, start, x, TRACK)
    vline("m2", x, turn_y, y, TRACK)
    via(x, y)

# VBPC rail above the gate bars
rail_y = top + 1.0
vbpc_rail = hline("m1", rail_y, 1.145, xcb["g"].right - 0.2)
for bar, x in ((xdp["g"], 20.0), (xcr["g"], None), (xcb["g"], None)):
    x = bar.center().x if x is None else x
    vline("m1", x, bar.center().y, rail_y)

# VBP from the unit gates to the reference cascode drain
vbp_x = xcr["sd"][1].center().x
vbp_y = small_y + 1.6
via(vbp_x, vbp_strip.center().y)
vline("m2", vbp_x, vbp_strip.center().y, vbp_y, TRACK)
via(vbp_x, vbp_y)

# IREF through a short metal 1 resistor, so the two ports are two nets
res_x, res_y = 100.0, small_y + 3.0
via(res_x, vbp_strip.center().y)
vbp_pin = vline("m2", res_x, vbp_strip.center().y, res_y, TRACK)
via(res_x, res_y)
d.box("m1", res_x - 0.16, res_y - 0.25, res_x + 4.0, res_y + 0.25)
d.box("m1.res", res_x + 1.5, res_y - 0.25, res_x + 2.5, res_y + 0.25)
iref_pin = d.box("m1", res_x + 3.2, res_y - 0.25, res_x + 4.0, res_y + 0.25)

# VBN from the cascode drain down to the diode
vbn_x, vbn_y = 127.0, small_y + 3.9
x = xcb["sd"][1].center().x
via(x, vbn_y)
vbn_pin = hline("m2", vbn_y, x, vbn_x, TRACK)
vline("m2", vbn_x, vbn_y, xdb["g"].center().y, TRACK)
via(vbn_x, xdb["g"].center().y)

# VBNC down to the stack plate
vbnc_pin = vline("m2", vbnc_x, vbnc_y, plate.center().y, TRACK)
via(vbnc_x, plate.center().y)

# VBPC from the copy stack up to the rail
x, y = mid(sn["sd"][0])
via(x, y)
vline("m2", x, y, rail_y, TRACK)
via(x, rail_y)

# VSSA on metal 3 from the substrate ring to the switch gates
vss_y = xsr["g"].center().y
via(10.0, nmos_ring[1].center().y, "m1", "m3")
vline("m3", 10.0, nmos_ring[1].center().y, vss_y, TRACK)
for switch in (xsr, xsb):
    via(switch["g"].center().x, vss_y, "m1", "m3")
vss_rail = hline("m3", vss_y, 10.0, xsb["g"].center().x, 0.5)

# MIDRAIL STACK
# Each diode has its own well, 2 um apart (nwell.2a asks 1.27).
v1_y = small_ring[1].top + 2.0
v1_ring = tap_ring(d, 0, v1_y, 22.58, v1_y + 7.5, "n")
xv1 = mos(d, "p", 1.0, v1_y + 1.0, 5.0, 20.0)
v2_y = v1_ring[1].top + 0.09 + 2.0
v2_ring = tap_ring(d, 0, v2_y, 22.58, v2_y + 7.5, "n")
xv2 = mos(d, "p", 1.0, v2_y + 1.0, 5.0, 20.0)
for device, ring in ((xv1, v1_ring), (xv2, v2_ring)):
    column = device["sd"][0]
    d.box("m1", column.left, ring[0].bottom, column.right, column.top)
    tie_gate(device["sd"][1], device["g"])
d.box("m1", 5.0, small_ring[1].bottom, 6.0, v1_ring[0].top)

# VMID from the upper diode's drain to the lower diode's well
x, y = mid(xv1["sd"][1])
via(x, y)
vline("m2", x, y, v2_ring[0].center().y, TRACK)
via(x, v2_ring[0].center().y)

# VSSA to the lower diode's drain and gate
x, y = mid(xv2["sd"][1])
via(x, y, "m1", "m3")
vline("m3", x, vss_y, y, TRACK)

# DECOUPLING
# Both top plates are VMID, joined on metal 4.
cap_y = v1_y - 1.0
cv1 = mim(d, 26.0, cap_y, 20.0, 20.0)
cv2 = mim(d, 48.64, cap_y, 20.0, 20.0)
x, y = cv1["bottom"].center().x, cv1["bottom"].bottom
vline("m2", x, y, small_ring[1].center().y, TRACK)
via(x, small_ring[1].center().y)
x, y = cv2["bottom"].center().x, cv2["bottom"].bottom
vline("m2", x, y, vss_y, TRACK)
via(x, vss_y, "m2", "m3")
d.box("m4", cv1["top"].right - 1.0, cap_y + 9.0, cv2["top"].left + 1.0, cap_y + 11.0)
x, y = v2_ring[3].center().x, v2_ring[3].center().y
via(x, y, "m1", "m4")
vmid_pin = hline("m4", y, x, cv1["top"].left + 1.0, 1.0)

# VMID BALANCE
# The lower diode's well adds about 27 fF from VMID to the substrate, which
# tilts the ramp of VMID low, and the stack takes hundreds of us to correct it
# at ss_cold. A metal 4 plate on VMID over a metal 3 plate on VDDA puts the
# same load on the other side.
balance = d.box("m3", 72.0, cap_y, 92.0, cap_y + 17.0)
d.box("m4", balance.left + 0.3, balance.bottom + 0.3, balance.right - 0.3, balance.top - 0.3)
d.box("m4", cv2["top"].right - 1.0, cap_y + 9.0, balance.left + 1.0, cap_y + 11.0)
via(balance.center().x, small_ring[1].center().y, "m1", "m3")
vline("m3", balance.center().x, small_ring[1].center().y, balance.bottom, 0.5)

# PORTS
d.pin("m1", "VDDA", unit_ring[0])
d.pin("m1", "VSSA", nmos_ring[0])
d.pin("m1", "IREF", iref_pin)
d.pin("m2", "VBP", vbp_pin)
d.pin("m1", "VBPC", vbpc_rail)
d.pin("m2", "VBNC", vbnc_pin)
d.pin("m4", "VMID", vmid_pin)
d.pin("m2", "VBN", vbn_pin)

layout.write("build/gds/stilmon_bias.gds")
