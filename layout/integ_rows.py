from devices import mim, mos, tap_ring, via_stack

TRACK = 0.3
GAP = 3.0      # diffusion to diffusion along a row
EXIT = 0.6     # column exits beside the diffusion

# FLOORPLAN
# The integrator and its reset buffer are drawn in one frame: an NMOS row, a
# channel of metal 3 tracks, a PMOS row, and MIM slots on a VSSA plate above.
N_TOP = 9.0
Y_N = 1.0
# HELD lies lowest between VSSA tracks, so its stubs from the NMOS row cross
# nothing. VRST and the buffer's inverting input follow, far from the reset
# drives on top, because the extraction couples tracks two pitches apart.
# VBN lies between VMID and VSSA, away from the enable lines. The buffer's
# feed and mirror gates (DA, DB, NA) come next, since most of their pins are
# in the NMOS row, and PA and QB, whose pins are mostly PMOS, lie high. At
# wake-up PB must fall while EN, BUF_EN and RST rise and ENB falls, so PB
# has neither EN nor BUF_EN beside it, and ENB neither RST nor BUF_EN.
NETS = ["SHIELD_LO", "HELD", "SHIELD_HI", "VRST", "INM", "VMID", "VBN", "SHIELD_VBN", "DA", "DB",
        "OFFD", "NA", "EN", "SA", "PB", "SB", "OFFDB", "BUF_EN", "PA", "ENB", "QB", "RST", "RSTB",
        "RSTD", "DN", "DP"]
TRACK_Y = {net: 9.8 + 0.8 * i for i, net in enumerate(NETS)}
SHIELDS = ("SHIELD_LO", "SHIELD_HI", "SHIELD_VBN")

P_Y = TRACK_Y["DP"] + 1.0
Y_P = P_Y + 1.5
P_TOP = P_Y + 10.6
CAP_Y = P_TOP + 1.7
CAP_PITCH_X = 31.3
CAP_PITCH_Y = 30.0
CAP_X = 2.0
SHEET_Y = P_TOP + 0.8
RIGHT = CAP_X + 6 * CAP_PITCH_X + 30.0 + 0.14

RING = 0.41    # tap ring width
RING_GAP = 1.2  # diffusion to the tap ring between two cells


def slot(row, column):
    return CAP_X + column * CAP_PITCH_X, CAP_Y + row * CAP_PITCH_Y


class Floor:
    """One cell's shapes in the shared frame. Stubs are checked against every
    cell of the frame, because the cells overlap in the channel."""

    def __init__(self, d, stubs):
        self.d = d
        self.stubs = stubs

    def vline(self, layer, x, y1, y2, w=TRACK):
        return self.d.box(layer, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)

    def hline(self, layer, y, x1, x2, w=TRACK):
        return self.d.box(layer, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)

    def stub(self, net, x, y, layer):
        for other in self.stubs:
            if other[3] == layer and abs(other[1] - x) < 0.75:
                lo, hi = sorted((other[2], TRACK_Y[other[0]]))
                if min(y, TRACK_Y[net]) < hi + 0.6 and max(y, TRACK_Y[net]) > lo - 0.6:
                    raise ValueError(f"{net} at {x:.2f} runs into {other[0]} at {other[1]:.2f}")
        self.stubs.append((net, x, y, layer, self))

    def nets(self):
        return sorted({net for net, _, _, _, floor in self.stubs if floor is self})

    def xs(self, net, floors=None):
        return [x for name, x, _, _, floor in self.stubs
                if name == net and (floor is self or (floors and floor in floors))]

    def tracks(self, nets, floors=None):
        """Metal 3 tracks over this cell's stubs, and those of `floors` too."""
        for net in nets:
            xs = sorted(self.xs(net, floors))
            if xs:
                self.hline("m3", TRACK_Y[net], xs[0], xs[-1])
            # via pads closer than their spacing are filled across
            for left, right in zip(xs, xs[1:]):
                if right - left < 0.8:
                    self.hline("m3", TRACK_Y[net], left, right, 0.5)

    def risers(self):
        for net, x, y, layer, floor in self.stubs:
            if floor is not self or abs(y - TRACK_Y[net]) < 1e-6:
                continue
            self.vline(layer, x, y, TRACK_Y[net])
            if layer == "m2":
                via_stack(self.d, x, TRACK_Y[net], "m2", "m3")
            else:
                via_stack(self.d, x, TRACK_Y[net], "m3", "m4")

    def tie_gate(self, column, gate):
        top = gate.top if gate.bottom > column.top else column.top
        bottom = column.bottom if gate.bottom > column.top else gate.bottom
        self.d.box("m1", column.left, bottom, column.right, top)
        self.d.box("m1", min(column.left, gate.right - 0.3), gate.bottom, max(column.right, gate.left + 0.3), gate.top)

    def n_ring(self, x1, x2):
        return tap_ring(self.d, x1, 0, x2, N_TOP, "p")

    def p_ring(self, x1, x2):
        return tap_ring(self.d, x1, P_Y, x2, P_TOP, "n")

    def mim(self, x, y, w, l):
        return mim(self.d, x, y, w, l)


class Device:
    def __init__(self, floor, row, kind, x, w, l, nf=1):
        self.floor = floor
        self.row = row
        gate = "top" if row == "n" else "bottom"
        y = Y_N if row == "n" else Y_P
        self.m = mos(floor.d, kind, x, y, w, l, nf=nf, gate=gate)
        self.sd = self.m["sd"]
        self.bar = self.m["g"]
        self.diff = self.m["diff"]

    def pin(self, net, x, y, lower="m1"):
        d = self.floor.d
        if self.row == "n":
            if lower == "m1":
                via_stack(d, x, y, "m1", "m2")
            self.floor.stub(net, x, y, "m2")
        else:
            via_stack(d, x, y, lower, "m4")
            self.floor.stub(net, x, y, "m4")

    def gate(self, net, x=None):
        bar = self.bar
        cx = bar.center().x if x is None else x
        if x is not None:
            self.floor.d.box("m1", min(bar.left, x - 0.16), bar.bottom, max(bar.right, x + 0.16), bar.top)
        y = bar.top + 0.1 if self.row == "n" else bar.bottom - 0.1
        self.pin(net, cx, y)

    def column(self, index, net, side=None):
        col = self.sd[index]
        y = col.center().y
        if side is None:
            self.pin(net, col.center().x, y)
            return
        x = self.diff.left - EXIT if side == "left" else self.diff.right + EXIT
        self.floor.d.box("m1", min(x, col.left), y - 0.115, max(x, col.right), y + 0.115)
        self.pin(net, x, y)

    def rail(self, *indices):
        for index in indices:
            col = self.sd[index]
            if self.row == "n":
                self.floor.d.box("m1", col.left, 0.09, col.right, col.top)
            else:
                self.floor.d.box("m1", col.left, col.bottom, col.right, P_TOP - 0.09)

    def strap(self, indices, y, net, side):
        d = self.floor.d
        for index in indices:
            via_stack(d, self.sd[index].center().x, y, "m1", "m2")
        x = self.diff.left - EXIT if side == "left" else self.diff.right + EXIT
        xs = [self.sd[i].center().x for i in indices] + [x]
        self.floor.hline("m2", y, min(xs), max(xs))
        self.pin(net, x, y, lower="m2")

    def diode(self, index):
        self.floor.tie_gate(self.sd[index], self.bar)


class Row:
    def __init__(self, floor, row, x):
        self.floor, self.row, self.x = floor, row, x

    def place(self, kind, w, l, nf=1, gap=GAP):
        device = Device(self.floor, self.row, kind, self.x, w, l, nf)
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
