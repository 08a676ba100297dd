import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import new_layout, via_stack
from integ_rows import (GAP, N_TOP, P_TOP, RING, RING_GAP, SHEET_Y, TRACK_Y, Y_N, Y_P, Floor, Row,
                        simple, slot, stacked)

XMB1_W = 0.6   # bias, VRST alone
XMB7_W = 1.9   # boost while RST is high
RESERVOIR = {1: 28.0, 2: 28.0, 3: 28.0}  # XCR1 to XCR3 in the bottom slots, side in um

# The buffer is drawn in the integrator's frame and placed at its origin, so
# its ports lie on the integrator's tracks: VMID on HELD, OUT on VRST and BOOST
# on RST.
PORTS = {"VMID": "HELD", "OUT": "VRST", "INM": "INM", "BOOST": "RST", "VBN": "VBN", "BUF_EN": "BUF_EN"}
NETS = ["HELD", "VRST", "INM", "VBN", "OFFD", "EN", "DA", "DB", "SA", "SB", "PB", "TA", "TB", "PA",
        "QB", "ENB", "NA", "BUF_EN", "OFFDB", "RST"]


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
    return output


def draw(d, stubs):
    """The buffer's devices, delay and kick capacitors, reservoir and tracks; returns its extent."""
    f = Floor(d, stubs)

    # NMOS ROW
    # The bias devices sit at the left end beside the PB kick capacitor and join
    # their inner nodes on metal 1, so PB stays short and light. Its swing at
    # wake-up is XCB1 divided against everything else on PB.
    n = Row(f, "n", 15.0)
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
    input_units(n, "SA", "PA", "INM")                             # XMA20
    stacked(n.place("n", 1.0, 0.15), "HELD", "EN", "HELD")         # XMQ1, VMID kick
    input_units(n, "SB", "QB", "HELD")                            # XMA50
    stacked(n.place("n", 1.0, 0.5), "SB", "INM", "DB")             # XMA4
    stacked(n.place("n", 6.0, 0.5), "TB", "DB", "SB")              # XMA6
    xmn0 = output_mirror(n, "n", 1.0, 0.35, 20, "NA", Y_N + 0.5)   # XMC3, XMN0
    n_end = xmn0.diff.right + RING_GAP + RING

    # PMOS ROW
    p = Row(f, "p", 14.0)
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
    x = xmb6.diff.right + 0.6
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
    xmp0 = output_mirror(p, "p", 2.0, 0.35, 10, "QB", Y_P + 1.0)   # XMC4, XMP0
    p_end = xmp0.diff.right + RING_GAP + RING

    # RINGS
    n_ring = f.n_ring(0, n_end)
    p_ring = f.p_ring(0, p_end)
    ring_y = n_ring[1].center().y

    # RESERVOIR
    # Three units in the bottom slots of the integrator's capacitor array, on
    # a VSSA plate of their own that the integrator's plate overlaps.
    sheet_right = 0.0
    caps = {}
    for column, side in RESERVOIR.items():
        x, y = slot(0, column)
        caps[column] = f.mim(x, y, side, side)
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
    # Both sit at the left end of the channel, 1.34 um clear of other metal 3 (capm.11).
    xce1 = f.mim(1.8, TRACK_Y["OFFD"] - 2.0, 4.0, 4.0)
    xcb1 = f.mim(1.8, TRACK_Y["OFFD"] + 3.6, 3.0, 3.0)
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

    f.tracks(NETS)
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
