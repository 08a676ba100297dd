import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import new_layout, via_stack
from integ_rows import (EXIT, GAP, RING, RING_GAP, SHEET_Y, TRACK_Y, Y_N, Y_P, Floor, Row, simple, slot,
                        stacked)

XMB1_W = 0.6   # bias, VRST alone
XMB7_W = 2.2   # boost while RST is high
RESERVOIR = {1: (30.0, 29.0), 2: (30.0, 29.0), 3: (30.0, 29.0)}  # XCR1 to XCR3 in the bottom slots, um
JOINED = 0.65  # diffusion gap of two neighbours joined on metal 1, clear of nsdm.1

# The buffer is drawn in the integrator's frame and placed at its origin, so
# its ports lie on the integrator's tracks: VMID on HELD, OUT on VRST and BOOST
# on RST.
PORTS = {"VMID": "HELD", "OUT": "VRST", "INM": "INM", "BOOST": "RST", "VBN": "VBN", "BUF_EN": "BUF_EN"}


def input_units(row, source, drain, gate, gap=GAP):
    """Three follower input units sharing the FVF source node."""
    units = row.place("n", 1.0, 0.5, nf=3, gap=gap)
    units.strap([0, 2], Y_N + 0.25, source, "left")
    units.strap([1, 3], Y_N + 0.75, drain, "right")
    units.gate(gate)


def join(left, right):
    """Facing columns of two neighbours on one net, joined on metal 1 at the diffusion bottom."""
    a, b = left.sd[-1], right.sd[0]
    return left.floor.d.box("m1", a.left, Y_N + 0.185, b.right, Y_N + 0.415)


def bar_wire(d, x, y, device):
    """Metal 1 from (x, y) along y to the level of device's gate bar, then across to the bar."""
    bar = device.bar
    level = bar.center().y
    d.box("m1", x - 0.115, min(y, level) - 0.115, x + 0.115, max(y, level) + 0.115)
    d.box("m1", min(x, bar.left) - 0.115, level - 0.115, max(x, bar.right), level + 0.115)


def tie_bars(d, left, right):
    """Gate bars of two neighbours in one row, joined on metal 1."""
    a, b = left.bar, right.bar
    d.box("m1", a.right - 0.1, a.center().y - 0.115, b.left + 0.1, a.center().y + 0.115)


def exit_point(device, index):
    """The right exit of a column, where Device.column puts its pin."""
    return device.diff.right + EXIT, device.sd[index].center().y


def drain_exit(device, index):
    """Metal 1 from a column to its right exit, for a column with no stub of its own."""
    col = device.sd[index]
    x, y = exit_point(device, index)
    device.floor.d.box("m1", col.left, y - 0.115, x, y + 0.115)
    return x, y


def draw(d, stubs):
    """The buffer's devices, delay and kick capacitors, reservoir and tracks; returns its extent."""
    f = Floor(d, stubs)

    # NMOS ROW
    # The bias devices sit at the left end beside the PB kick capacitor and join
    # their inner nodes on metal 1, so PB stays short and light. Its swing at
    # wake-up is XCB1 divided against everything else on PB.
    n = Row(f, "n", 15.0)
    xmb1 = n.place("n", XMB1_W, 2.0, gap=1.0)
    xmb2 = n.place("n", 1.0, 0.15, gap=3.0)
    xmb9 = n.place("n", 1.0, 0.15, gap=1.0)
    xmb8 = n.place("n", 1.0, 0.15, gap=1.0)
    xmb7 = n.place("n", XMB7_W, 2.0, gap=1.0)
    xmb1.rail(0)
    xmb7.rail(1)
    for left, right in ((xmb1, xmb2), (xmb2, xmb9), (xmb9, xmb8), (xmb8, xmb7)):
        join(left, right)
    xmb1.gate("VBN")
    xmb7.gate("VBN")
    xmb8.gate("RST")
    en_bar = d.box("m1", xmb2.bar.left, xmb2.bar.bottom, xmb9.bar.right, xmb2.bar.top)
    middle = (xmb2.diff.right + xmb9.diff.left) / 2
    xmb2.pin("EN", middle + 1.0, en_bar.top + 0.1)
    xmb2.pin("PB", middle - 1.0, Y_N + 0.3)

    # FVF cores
    # Shunt and follower of each side are neighbours under their PMOS feed, so
    # that the feed nodes DA and DB, which set the loop's second pole, stay a
    # few um long. TA, TB, SA and SB join on metal 1 between facing columns.
    xmk1 = n.place("n", 4.0, 0.15, gap=JOINED)
    xma3 = n.place("n", 4.0, 0.35, gap=JOINED)
    xma1 = n.place("n", 1.0, 0.5, gap=1.2)
    xmk2 = n.place("n", 4.0, 0.15, gap=JOINED)
    xma6 = n.place("n", 4.0, 0.35, gap=JOINED)
    xma4 = n.place("n", 1.0, 0.5, gap=2.0)
    for shunt, switch, follower, feed, gate, source in ((xma3, xmk1, xma1, "DA", "HELD", "SA"),
                                                        (xma6, xmk2, xma4, "DB", "INM", "SB")):
        switch.rail(0)
        switch.gate("OFFDB")
        join(switch, shunt)
        follower.gate(gate)
        follower.column(1, feed, "right")
        # the shunt gate reaches the feed's stub on metal 1 above the follower
        x, _ = exit_point(follower, 1)
        bar_wire(d, x, shunt.bar.center().y, shunt)
        via_stack(d, x, shunt.bar.center().y, "m1", "m2")
        bar = join(shunt, follower)
        follower.pin(source, bar.center().x, bar.center().y)

    input_units(n, "SA", "PA", "INM", gap=2.0)                     # XMA20
    stacked(n.place("n", 1.0, 0.15, gap=2.0), "HELD", "EN", "HELD")  # XMQ1, VMID kick
    input_units(n, "SB", "QB", "HELD", gap=1.0)                    # XMA50
    # NMOS output mirror
    # The clamp, the diode and the output gates join on metal 1 at the gate
    # bars, and NA leaves on the clamp's one stub.
    xmk3 = n.place("n", 0.5, 0.5, gap=1.8)
    simple(xmk3, "NA", "OFFD")
    xmc3 = n.place("n", 1.0, 0.35, gap=1.0)
    xmn0 = n.place("n", 1.0, 0.35, nf=20, gap=2.0)
    xmc3.rail(0)
    xmc3.diode(1)
    xmn0.rail(*range(0, 21, 2))
    xmn0.strap(list(range(1, 21, 2)), Y_N + 0.5, "VRST", "right")
    x, y = exit_point(xmk3, 1)
    bar_wire(d, x, y, xmc3)
    tie_bars(d, xmc3, xmn0)
    simple(n.place("n", 0.5, 0.5, gap=1.0), "ENB", "BUF_EN")       # XME1
    simple(n.place("n", 0.5, 0.5, gap=1.0), "EN", "ENB")           # XME3
    simple(n.place("n", 0.5, 0.5, gap=1.0), "OFFD", "EN")          # XME5
    xme7 = n.place("n", 0.5, 0.5)
    simple(xme7, "OFFDB", "OFFD")
    n_end = xme7.diff.right + RING_GAP + RING

    # PMOS ROW
    # The feeds XMB4 and XMB5 stand over their FVF cores and share one gate
    # bar with the diode XMB3.
    p = Row(f, "p", 14.0)
    xmb6 = p.place("p", 0.42, 4.0)
    p.x = xmb6.diff.right + 1.6
    xmb3 = p.place("p", 1.0, 1.0)
    p.x = xma3.diff.left - 0.5
    xmb4 = p.place("p", 1.0, 1.0)
    p.x = xma6.diff.left - 0.6
    xmb5 = p.place("p", 1.0, 1.0, gap=1.0)
    for device in (xmb6, xmb3, xmb4, xmb5):
        device.rail(0)
    xmb6.gate("EN")
    xmb3.diode(1)
    xmb4.column(1, "DA", "right")
    xmb5.column(1, "DB", "right")
    pb_bar = d.box("m1", xmb3.bar.left, xmb3.bar.bottom, xmb5.bar.right, xmb3.bar.top)
    col = xmb6.sd[1]
    x = xmb6.diff.right + 0.6
    d.box("m1", col.left, col.center().y - 0.115, x + 0.115, col.center().y + 0.115)
    d.box("m1", x - 0.115, pb_bar.bottom, x + 0.115, col.center().y + 0.115)
    d.box("m1", x - 0.115, pb_bar.bottom, pb_bar.left, pb_bar.top)
    xmb3.gate("PB")

    # PMOS mirrors
    # The clamp drains, the diodes and the mirror gates join on metal 1 below
    # the diffusion, and PA and QB each leave on one stub.
    xmk4 = p.place("p", 0.5, 0.5)
    xmc10 = p.place("p", 2.0, 0.5, nf=2, gap=1.47)
    xmc2 = p.place("p", 2.0, 0.5)
    xmk4.rail(0)
    xmk4.gate("OFFDB")
    x, y = drain_exit(xmk4, 1)
    bar_wire(d, x, y, xmc10)
    xmc10.rail(0, 2)
    xmc10.diode(1)
    xmc10.gate("PA")
    tie_bars(d, xmc10, xmc2)
    xmc2.rail(0)
    xmc2.column(1, "NA", "right")
    vrst_x = p.x - GAP / 2                                # reservoir drop
    xmk5 = p.place("p", 0.5, 0.5, gap=1.0)
    xmc4 = p.place("p", 2.0, 0.35, gap=1.0)
    xmp0 = p.place("p", 2.0, 0.35, nf=10)
    xmk5.rail(0)
    xmk5.gate("OFFDB")
    x, y = drain_exit(xmk5, 1)
    bar_wire(d, x, y, xmc4)
    xmc4.rail(0)
    xmc4.diode(1)
    xmc4.gate("QB")
    tie_bars(d, xmc4, xmp0)
    xmp0.rail(*range(0, 11, 2))
    xmp0.strap(list(range(1, 11, 2)), Y_P + 1.0, "VRST", "right")
    simple(p.place("p", 1.0, 0.5, gap=1.0), "ENB", "BUF_EN")       # XME2
    simple(p.place("p", 1.0, 0.5, gap=1.0), "EN", "ENB")           # XME4
    simple(p.place("p", 1.0, 0.5, gap=1.0), "OFFDB", "OFFD")       # XME8
    xme6 = p.place("p", 0.42, 8.0)
    simple(xme6, "OFFD", "EN")                                     # XME6, clamp delay
    p_end = xme6.diff.right + RING_GAP + RING

    # RINGS
    n_ring = f.n_ring(0, n_end)
    p_ring = f.p_ring(0, p_end)
    ring_y = n_ring[1].center().y

    # RESERVOIR
    # Three units in the bottom slots of the integrator's capacitor array, on
    # a VSSA plate of their own that the integrator's plate overlaps.
    sheet_right = 0.0
    caps = {}
    for column, (width, length) in RESERVOIR.items():
        x, y = slot(0, column)
        caps[column] = f.mim(x, y, width, length)
        sheet_right = max(sheet_right, caps[column]["m3"].right)
    for column in RESERVOIR:
        if column + 1 in caps:
            top, other = caps[column]["top"], caps[column + 1]["top"]
            d.box("m4", top.right - 0.5, top.bottom + 0.5, other.left + 0.5, top.bottom + 2.0)
    top = caps[1]["top"]
    assert top.left + 0.5 < vrst_x < top.right - 0.5
    f.stub("VRST", vrst_x, top.bottom + 0.5, "m4")
    d.box("m3", 0.6, SHEET_Y, sheet_right, caps[1]["m3"].top)
    riser_x = 7.8
    via_stack(d, riser_x, ring_y, "m1", "m2")
    f.vline("m2", riser_x, ring_y, SHEET_Y + 0.4)
    via_stack(d, riser_x, SHEET_Y + 0.4, "m2", "m3")

    # DELAY AND KICK CAPACITORS
    # Both sit at the left end of the channel, 1.34 um clear of other metal 3
    # (capm.11) and 1.2 um apart (capm.2b).
    xce1 = f.mim(1.8, TRACK_Y["OFFD"] - 3.54, 4.0, 4.0)
    xcb1 = f.mim(1.8, xce1["m3"].top + 1.34, 3.0, 3.0)
    assert xce1["top"].bottom + 0.3 < TRACK_Y["OFFD"] < xce1["top"].top - 0.3
    assert xcb1["top"].bottom + 0.3 < TRACK_Y["PB"] < xcb1["top"].top - 0.3
    assert TRACK_Y["ENB"] - 0.25 > xcb1["m3"].top + 1.2
    for cap, net in ((xce1, "OFFD"), (xcb1, "PB")):
        y = TRACK_Y[net]
        d.box("m4", cap["top"].right - 0.5, y - 0.25, 7.75, y + 0.25)
        via_stack(d, 7.5, y, "m3", "m4")
        f.stub(net, 7.5, y, "m4")
    land = xce1["bottom"]
    f.vline("m2", land.center().x, land.bottom + 0.2, ring_y)
    via_stack(d, land.center().x, ring_y, "m1", "m2")
    land = xcb1["bottom"]
    f.vline("m2", land.center().x, land.top - 0.2, TRACK_Y["ENB"])
    via_stack(d, land.center().x, TRACK_Y["ENB"], "m2", "m3")
    f.stub("ENB", land.center().x, TRACK_Y["ENB"], "m2")

    f.tracks(f.nets())
    f.risers()
    return {"floor": f, "n_end": n_end, "p_end": p_end, "n_ring": n_ring, "p_ring": p_ring}


def label(d, drawn):
    """Ports on the left end of each port track, and the rings."""
    f = drawn["floor"]
    for port, net in PORTS.items():
        x = min(f.xs(net))
        y = TRACK_Y[net]
        d.pin("m3", port, d.box("m3", x - 0.15, y - 0.15, x + 0.15, y + 0.15))
    d.pin("m1", "VSSA", drawn["n_ring"][2])
    d.pin("m1", "VDDA", drawn["p_ring"][2])


def build():
    layout, d = new_layout("stilmon_integ_buffer")
    label(d, draw(d, []))
    layout.write("build/gds/stilmon_integ_buffer.gds")


if __name__ == "__main__":
    build()
