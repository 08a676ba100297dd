import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import GRID, IMPLANT, LICON, LICON_SP, MCON, MCON_SP, SD, WELL, _cuts, mim, mos, new_layout, tap_ring, via_stack

layout, d = new_layout("stilmon_cell")

M1 = 0.23  # wire widths
M2 = 0.3
M3 = 0.3
PITCH = 0.6  # metal 2 track pitch
GAP = 1.0  # between matched devices
TAP = 0.41


# WIRING HELPERS
def hline(layer, x1, x2, y, w):
    return d.box(layer, min(x1, x2), y - w / 2, max(x1, x2), y + w / 2)


def vline(layer, x, y1, y2, w):
    return d.box(layer, x - w / 2, min(y1, y2), x + w / 2, max(y1, y2))


def cx(b):
    return b.center().x


def cy(b):
    return b.center().y


def via1(x, y):
    via_stack(d, x, y, "m1", "m2")


def stub(box, y, via=True):
    """Metal 1 from a source, drain or gate box to the height y, with a via to metal 2 there."""
    vline("m1", cx(box), min(y, box.bottom), max(y, box.top), M1)
    if via:
        via1(cx(box), y)


def gate_link(x, y_from, y_gate, gate, via_at=None):
    """Metal 1 along a gap at x to the height of a gate bar, then across to it."""
    vline("m1", x, y_from, y_gate, M1)
    hline("m1", x - M1 / 2, cx(gate), y_gate, M1)
    if via_at is not None:
        via1(x, via_at)


# TAPS
def on_grid(lo, hi, size, space):
    room = hi - lo
    n = int((room - size) / (size + space) + 1e-9) + 1
    first = lo + (room - n * size - (n - 1) * space) / 2
    return abs(first / GRID - round(first / GRID)) < 1e-6


def ring(x1, y1, x2, y2, kind):
    """tap_ring, grown by a few grid steps so that every contact row starts on the grid.

    A row that starts half a step off is rounded to even, which leaves some
    contacts 0.185 apart."""
    while not all(on_grid(x1 + m, x2 - m, z, sp) for m, z, sp in ((0.12, LICON, LICON_SP), (0.07, MCON, MCON_SP))):
        x2 += GRID
    while not all(on_grid(y1 + TAP + m, y2 - TAP - m, z, sp) for m, z, sp in ((0.17, LICON, LICON_SP), (0.2, MCON, MCON_SP))):
        y2 += GRID
    return tap_ring(d, x1, y1, x2, y2, kind), x2


def tap_strip(x1, y1, x2, kind):
    """A contacted tap row from x1 to x2 whose li and metal 1 reach 0.3 to the left, onto a ring."""
    imp = "psdm" if kind == "p" else "nsdm"
    d.box("tap", x1, y1, x2, y1 + TAP)
    d.box(imp, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y1 + TAP + IMPLANT)
    c = y1 + TAP / 2
    for x in _cuts(x1 + 0.12, x2 - 0.12, LICON, LICON_SP, 0.0):
        d.box("licon", x - LICON / 2, c - LICON / 2, x + LICON / 2, c + LICON / 2)
    d.box("li", x1 - 0.3, c - 0.085, x2 - 0.04, c + 0.085)
    for x in _cuts(x1 + 0.07, x2 - 0.07, MCON, MCON_SP, 0.0):
        d.box("mcon", x - MCON / 2, c - MCON / 2, x + MCON / 2, c + MCON / 2)
    return d.box("m1", x1 - 0.3, c - 0.115, x2 - 0.01, c + 0.115)


def span(l, nf=1):
    return nf * l + (nf + 1) * SD


# FLOORPLAN
# Sources and drains leave their rows towards one horizontal band where the
# metal 2 tracks run. PMOS rows sit above the band with their gates up, NMOS
# rows below it with their gates down, and the trim row at the bottom with its
# gates up. Tracks are named by net.
track = {
    "af": 2 * PITCH, "au": PITCH, "VDDA": 0.0,  # VDDA lies over the PMOS ring
    "VSSA": -2 * PITCH,  # over the NMOS ring
    "sig": -3 * PITCH, "dk": -4 * PITCH, "et": -5 * PITCH,
    "an": -6 * PITCH, "ani": -7 * PITCH, "nsm": -8 * PITCH, "ndm": -9 * PITCH,
}

# PMOS MATCHED ARRAY
# ABBA between dummies, all sources on the left
PW, PL = 7.5, 20.0
p_bottom = track["af"] + PITCH
p_top = p_bottom + PW
parr = {}
x = TAP + GAP
for name in ("DPL", "XPU1", "XPF1", "XPF2", "XPU2", "DPR"):
    parr[name] = mos(d, "p", x, p_bottom, PW, PL, gate="top")
    x += span(PL) + GAP
pring, p_x2 = ring(0.0, -TAP / 2, x + TAP, p_top + GAP + TAP, "n")
p_ring_low, p_ring_high = pring[0], pring[1]

for name in ("DPL", "DPR"):
    for col in parr[name]["sd"]:
        stub(col, cy(p_ring_low), via=False)
    stub(parr[name]["g"], cy(p_ring_high), via=False)
for name in ("XPU1", "XPF1", "XPF2", "XPU2"):
    source, drain = parr[name]["sd"]
    stub(source, cy(p_ring_low), via=False)
    stub(drain, track["au" if name.startswith("XPU") else "af"])
vbp = hline("m1", parr["XPU1"]["g"].left, parr["XPU2"]["g"].right, cy(parr["XPU1"]["g"]), M1)
d.pin("m1", "VBP", vbp)
for x in (20.0, 60.0, 100.0):
    via1(x, track["VDDA"])

# NMOS MATCHED ARRAY
# ABBA between dummies: diode, sink, sink, diode, each a series pair
NL = 14.6
n_top = track["ndm"] - 0.7
n_bottom = n_top - 3.4
narr = {}
x = TAP + GAP
for name, w in (("DNL", 3.4), ("XND1", 3.4), ("XNS1", 3.148), ("XNS2", 3.148), ("XND2", 3.4), ("DNR", 3.4)):
    narr[name] = mos(d, "n", x, n_bottom, w, NL, gate="bottom")
    x += span(NL) + GAP
n_ring_y = n_bottom - GAP - TAP
nring, n_x2 = ring(0.0, n_ring_y, x + TAP, track["VSSA"] + TAP / 2, "p")
n_ring_low, n_ring_high = nring[0], nring[1]

for name in ("DNL", "DNR"):
    for col in narr[name]["sd"]:
        stub(col, cy(n_ring_high), via=False)
    stub(narr[name]["g"], cy(n_ring_low), via=False)
for name, nets in (("XND1", ("ndm", "ani")), ("XNS1", ("nsm", "an")), ("XNS2", ("VSSA", "nsm")), ("XND2", ("VSSA", "ndm"))):
    for col, net in zip(narr[name]["sd"], nets):
        if net == "VSSA":
            stub(col, cy(n_ring_high), via=False)
        else:
            stub(col, track[net])
nd_array = hline("m1", narr["XND1"]["g"].left, narr["XND2"]["g"].right, cy(narr["XND1"]["g"]), M1)
hline("m2", cx(narr["XND1"]["sd"][0]), cx(narr["XND2"]["sd"][1]), track["ndm"], M2)
hline("m2", cx(narr["XNS1"]["sd"][0]), cx(narr["XNS2"]["sd"][1]), track["nsm"], M2)
for x in (20.0, 60.0, 90.0):
    via1(x, track["VSSA"])

# TRIM ROW
# Dummy, the six-part trim source on one diffusion, dummy, the fifteen
# divider units in bit order, dummy. The two rings keep 0.8 um apart so
# that their implants do not come within 0.38 um.
TL, DL = 16.1, 8.0
t_ring_top = n_ring_y - 0.8
t_top = t_ring_top - TAP - GAP
x = TAP + GAP
dummy_left = mos(d, "n", x, t_top - 2.0, 2.0, TL)
x += span(TL) + GAP
source = mos(d, "n", x, t_top - 2.0, 2.0, TL, nf=6)
x += span(TL, 6) + GAP
dummy_mid = mos(d, "n", x, t_top - 0.84, 0.84, DL)
units = []
for bit in (3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3):
    x += span(DL) + GAP
    units.append((bit, mos(d, "n", x, t_top - 0.84, 0.84, DL)))
x += span(DL) + GAP
dummy_right = mos(d, "n", x, t_top - 0.84, 0.84, DL)
trim_track = {"tn": t_top - 2.0 - PITCH}
for k in range(4):
    trim_track[k] = trim_track["tn"] - (k + 1) * PITCH
tring, t_x2 = ring(0.0, trim_track[3] - PITCH - 0.31, x + span(DL) + GAP + TAP, t_ring_top, "p")
t_ring_low, t_ring_high = tring[0], tring[1]

for dev in (dummy_left, dummy_mid, dummy_right):
    for col in dev["sd"]:
        stub(col, cy(t_ring_low), via=False)
    stub(dev["g"], cy(t_ring_high), via=False)
stub(source["sd"][0], cy(t_ring_low), via=False)
stub(source["sd"][-1], trim_track["tn"])
for bit, dev in units:
    stub(dev["sd"][0], trim_track["tn"])
    stub(dev["sd"][1], trim_track[bit])
hline("m2", cx(source["sd"][-1]), cx(units[-1][1]["sd"][0]), trim_track["tn"], M2)
for k in range(4):
    hline("m2", units[0][1]["diff"].left, units[-1][1]["diff"].right, trim_track[k], M2)

# gate line, over the middle dummy on metal 2, and up to the NMOS array
gate_y = cy(source["g"])
hline("m1", units[0][1]["g"].left, units[-1][1]["g"].right, gate_y, M1)
hop = (source["g"].right - 0.3, units[0][1]["g"].left + 0.3)
for x in hop:
    via1(x, gate_y)
hline("m2", hop[0], hop[1], gate_y, M2)
via1(50.0, cy(nd_array))
via1(50.0, gate_y)
vline("m2", 50.0, gate_y, cy(nd_array), M2)

# ring to ring
for x in (5.0, 95.0):
    vline("m1", x, cy(t_ring_high), cy(n_ring_low), M1)

# PERIPHERY
# PMOS row above the band, NMOS row below it, aligned where a drain crosses
# the band (OUT, nd and the inverter outputs)
SW, SL = 0.42, 0.15
CW, CL = 4.0, 1.0
SMALL, CASCODE = span(SL), span(CL)
pgate_y = p_ring_high.bottom - 1.7
ngate_y = t_ring_top + 1.7


def pdev(x, w, l):
    return mos(d, "p", x, pgate_y - 0.385 - w, w, l, gate="top")


def ndev(x, w, l):
    return mos(d, "n", x, ngate_y + 0.385, w, l, gate="bottom")


P, N = {}, {}
periph_x = p_x2 + 1.0
pair_x = [periph_x + 1.0]
pair_x.append(pair_x[0] + SMALL + 0.7 + CASCODE + 2.4)
pair_x.append(pair_x[1] + SMALL + 0.7 + CASCODE + 2.4)
pairs = (("XSUO", "XCUO", "XSNO", "XCNO"), ("XSUD", "XCUD", "XSND", "XCND"), ("XSF", "XCF", "XSNI", "XCNI"))
for x, (pswitch, pcascode, nswitch, ncascode) in zip(pair_x, pairs):
    P[pswitch] = pdev(x, SW, SL)
    P[pcascode] = pdev(x + SMALL + 0.7, CW, CL)
    N[nswitch] = ndev(x, SW, SL)
    N[ncascode] = ndev(x + SMALL + 0.7, CW, CL)
up_x = pair_x[2] + SMALL + 0.7 + CASCODE + 1.2
dn_x = up_x + SMALL + 1.2
P["XIUP"], N["XIUN"] = pdev(up_x, SW, SL), ndev(up_x, SW, SL)
P["XIDP"], N["XIDN"] = pdev(dn_x, SW, SL), ndev(dn_x, SW, SL)
bit_x = [dn_x + SMALL + 1.2 + k * (3 * SMALL + 0.7 + 2 * 1.2) for k in range(4)]
for k in range(4):
    P[f"XIT{k}P"] = pdev(bit_x[k], SW, SL)
    N[f"XIT{k}N"] = ndev(bit_x[k], SW, SL)
    N[f"XTS{k}"] = ndev(bit_x[k] + SMALL + 0.7, SW, SL)
    N[f"XTD{k}"] = ndev(bit_x[k] + 2 * SMALL + 0.7 + 1.2, SW, SL)
N["XCT"] = ndev(N["XTD3"]["diff"].right + 0.7, 0.84, CL)
periph_end = N["XCT"]["diff"].right + 1.0

# well and tap
tap_strip(p_x2, p_ring_high.bottom - 0.09, periph_end, "n")
d.box("nwell", p_x2 - 1.0, -TAP / 2 - WELL, periph_end + WELL, p_ring_high.top + 0.09 + WELL)

# switch to cascode
for switch, cascode in (("XSUO", "XCUO"), ("XSUD", "XCUD"), ("XSF", "XCF")):
    s, c = P[switch]["sd"][1], P[cascode]["sd"][0]
    d.box("m1", s.left, s.bottom, c.right, s.top)
for switch, cascode in (("XSNO", "XCNO"), ("XSND", "XCND"), ("XSNI", "XCNI")):
    s, c = N[switch]["sd"][1], N[cascode]["sd"][0]
    d.box("m1", s.left, s.bottom, c.right, s.top)

# drains across the band
for pname, nname in (("XCUO", "XCNO"), ("XCF", "XCNI"), ("XIUP", "XIUN"), ("XIDP", "XIDN")) + tuple((f"XIT{k}P", f"XIT{k}N") for k in range(4)):
    top, bottom = P[pname]["sd"][1], N[nname]["sd"][1]
    wire = d.box("m1", top.left, bottom.bottom, top.right, top.top)
    if pname == "XCUO":
        d.pin("m1", "OUT", wire)

# band stubs
stub(P["XSUO"]["sd"][0], track["au"])
stub(P["XSUD"]["sd"][0], track["au"])
stub(P["XSF"]["sd"][0], track["af"])
for name in ["XIUP", "XIDP"] + [f"XIT{k}P" for k in range(4)]:
    stub(P[name]["sd"][0], track["VDDA"])
stub(N["XSNO"]["sd"][0], track["an"])
stub(N["XSND"]["sd"][0], track["an"])
stub(N["XSNI"]["sd"][0], track["ani"])
stub(N["XCND"]["sd"][1], track["VDDA"])
for name in ["XIUN", "XIDN"] + [f"XIT{k}N" for k in range(4)]:
    stub(N[name]["sd"][0], track["VSSA"])
for k in range(4):
    stub(N[f"XTS{k}"]["sd"][0], track["dk"])
    stub(N[f"XTS{k}"]["sd"][1], track["an"])
    stub(N[f"XTD{k}"]["sd"][0], track["dk"])
    stub(N[f"XTD{k}"]["sd"][1], track["et"])
stub(N["XCT"]["sd"][0], track["et"])
stub(N["XCT"]["sd"][1], track["VDDA"])

# band tracks
hline("m2", 0.0, cx(P["XSF"]["sd"][0]), track["af"], M2)
hline("m2", 0.0, cx(P["XSUD"]["sd"][0]), track["au"], M2)
hline("m2", 0.0, cx(N["XSNI"]["sd"][0]), track["ani"], M2)
hline("m2", 0.0, cx(N["XTS3"]["sd"][1]), track["an"], M2)
hline("m2", cx(N["XTD0"]["sd"][1]), cx(N["XCT"]["sd"][0]), track["et"], M2)
for k in range(4):
    hline("m2", cx(N[f"XTS{k}"]["sd"][0]), cx(N[f"XTD{k}"]["sd"][0]), track["dk"], M2)

# upb to the up output switch
upb_x = pair_x[0] - 1.7
via1(cx(P["XIUP"]["sd"][1]), track["sig"])
hline("m2", upb_x, cx(P["XIUP"]["sd"][1]), track["sig"], M2)
gate_link(upb_x, track["sig"], pgate_y, P["XSUO"]["g"], via_at=track["sig"])

# dnb to the sink dump switch
dnb_x = N["XCNO"]["diff"].right + 1.2
via1(cx(P["XIDP"]["sd"][1]), track["dk"])
hline("m2", dnb_x, cx(P["XIDP"]["sd"][1]), track["dk"], M2)
gate_link(dnb_x, track["dk"], ngate_y, N["XSND"]["g"], via_at=track["dk"])

# A VSSA line on the empty et track keeps the upb and dnb runs off the an
# track. One femtofarad from a switch gate line to an costs about 1 fC a swap.
shield = hline("m2", upb_x - 0.3, cx(P["XIDP"]["sd"][1]) + 0.3, track["et"], M2)
jumper_x = dnb_x + 2.0
via_stack(d, jumper_x, track["VSSA"], "m2", "m3")
via_stack(d, jumper_x, track["et"], "m2", "m3")
vline("m3", jumper_x, track["et"], track["VSSA"], M3)

# VSSA to the XCUD drain and the XSF gate, VDDA to the XSNI gate
vssa_x = P["XCUD"]["diff"].right + 0.6
gate_link(vssa_x, track["VSSA"], pgate_y, P["XSF"]["g"], via_at=track["VSSA"])
drain = P["XCUD"]["sd"][1]
d.box("m1", drain.left, cy(drain) - 0.2, vssa_x + M1 / 2, cy(drain) + 0.2)
vdda_x = vssa_x + 1.2
gate_link(vdda_x, track["VDDA"], ngate_y, N["XSNI"]["g"], via_at=track["VDDA"])

# inverter inputs
inputs = [("UP", "XIUP", "XIUN", up_x - 0.6), ("DN", "XIDP", "XIDN", dn_x - 0.6)]
inputs += [(f"TRIM{k}", f"XIT{k}P", f"XIT{k}N", bit_x[k] - 0.6) for k in range(4)]
for name, pname, nname, x in inputs:
    wire = vline("m1", x, ngate_y, pgate_y, M1)
    hline("m1", x - M1 / 2, cx(P[pname]["g"]), pgate_y, M1)
    hline("m1", x - M1 / 2, cx(N[nname]["g"]), ngate_y, M1)
    d.pin("m1", name, d.box("m1", x - M1 / 2, cy(wire) - 1.0, x + M1 / 2, cy(wire) + 1.0))

# trim select gates
for k in range(4):
    hline("m1", cx(N[f"XIT{k}N"]["g"]), cx(N[f"XTS{k}"]["g"]), ngate_y, M1)
    x = N[f"XTD{k}"]["diff"].left - 0.6
    drain = N[f"XIT{k}N"]["sd"][1]
    via1(cx(drain), track["sig"])
    hline("m2", cx(drain), x, track["sig"], M2)
    gate_link(x, track["sig"], ngate_y, N[f"XTD{k}"]["g"], via_at=track["sig"])

# gate tracks
up_y, vbpc_y = pgate_y + PITCH, pgate_y + 2 * PITCH
vbnc_y, dn_y = ngate_y - PITCH, ngate_y - 2 * PITCH
stub(P["XSUD"]["g"], up_y)
stub(P["XIUP"]["g"], up_y)
hline("m2", cx(P["XSUD"]["g"]), cx(P["XIUP"]["g"]), up_y, M2)
for name in ("XCUO", "XCUD", "XCF"):
    stub(P[name]["g"], vbpc_y)
for name in ("XCNO", "XCND", "XCNI", "XCT"):
    stub(N[name]["g"], vbnc_y)
stub(N["XSNO"]["g"], dn_y)
stub(N["XIDN"]["g"], dn_y)
hline("m2", cx(N["XSNO"]["g"]), cx(N["XIDN"]["g"]), dn_y, M2)

# nd from the feed cascode to the trim gate line
drain = N["XCNI"]["sd"][1]
via_stack(d, cx(drain), cy(drain), "m1", "m3")
via_stack(d, cx(drain), gate_y, "m1", "m3")
vline("m3", cx(drain), gate_y, cy(drain), M3)

# divider drains to the select switches
for k in range(4):
    x = (cx(N[f"XTS{k}"]["sd"][0]) + cx(N[f"XTD{k}"]["sd"][0])) / 2 + 0.4
    via_stack(d, x, track["dk"], "m2", "m3")
    via_stack(d, x, trim_track[k], "m2", "m3")
    vline("m3", x, trim_track[k], track["dk"], M3)

# DECOUPLING
# Both MIMs sit above the trim row right of the periphery, XCDN first. No
# metal 1 or 2 runs under a capm, and every metal 3 pad keeps 1.2 um from a
# bottom plate. VDDA reaches the far bottom plate along the foot of the
# two capacitors, below the capm.
mim_y = t_ring_top + 1.2
foot_y = t_ring_top + 0.5
cdn = mim(d, periph_end + 4.0, mim_y, 16.0, 16.0)
cdp = mim(d, cdn["m3"].right + 2.5 + 1.0, mim_y, 16.0, 16.0)

hline("m2", 0.0, cx(cdn["bottom"]), track["VSSA"], M2)
vline("m2", cx(cdn["bottom"]), track["VSSA"], cy(cdn["bottom"]), M2)

jog_x = periph_end + 0.5
hline("m2", 0.0, jog_x, track["VDDA"], M2)
via1(jog_x, track["VDDA"])
vline("m1", jog_x, foot_y, track["VDDA"], M1)
via1(jog_x, foot_y)
hline("m2", jog_x, cx(cdp["bottom"]), foot_y, M2)
vline("m2", cx(cdp["bottom"]), foot_y, cy(cdp["bottom"]), M2)

x, y = cdn["m3"].left - 1.2 - 0.5, cdn["top"].bottom + 1.0
hline("m2", cx(N["XCNO"]["g"]), x, vbnc_y, M2)
vline("m2", x, vbnc_y, y, M2)
via_stack(d, x, y, "m2", "m4")
hline("m4", x - 0.25, cdn["top"].left + 1.0, y, 0.5)
d.pin("m4", "VBNC", cdn["top"])

x = cx(cdp["top"])
via_stack(d, x, vbpc_y, "m2", "m4")
vline("m4", x, vbpc_y + 0.25, cdp["top"].top - 1.0, 0.5)
hline("m2", cx(P["XCUO"]["g"]), x, vbpc_y, M2)
d.pin("m4", "VBPC", cdp["top"])

# SUPPLY PINS
d.pin("m1", "VDDA", p_ring_high)
d.pin("m1", "VSSA", t_ring_low)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/stilmon_cell.gds")
