import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from comp_shapes import m2_line, m2_run, ring, union, vbox, via
from devices import IMPLANT, mos, new_layout

# The frame is shared with stilmon_comp_switch: x from the header's left
# end, y from the front-end rail below the switch. Vertical metal 2 lines at
# fixed x: stage input 1.97, sink gate 2.9, output 3.44.
HEADER_L = 0.5
SINK_Y = 3.44             # sink diffusion bottom, clear of the switch ring
TALLEST = 12.0            # tallest sink finger of the stage cells
PFET_Y = SINK_Y + 3.56 + TALLEST   # pfet diffusion bottom, one line for every stage
IN_X, VB_X, OUT_X = 1.97, 2.9, 3.44


def draw(d, wsink, nf):
    """Header, input pfet and an nf-finger sink of wsink um; returns its pins and rings."""
    pins = {}

    # sink, sources at both ends and between finger pairs
    w = wsink / nf
    sink = mos(d, "n", 1.005, SINK_Y, w, 2.0, nf=nf, gate="top")
    pins["VBN"] = (VB_X, sink["g"].center().y)
    sources, drains = sink["sd"][0::2], sink["sd"][1::2]
    out = drains[0].center()
    pins["OUT_SINK"] = (out.x, out.y)
    pring = ring(d, union(sink["bbox"], vbox(*pins["VBN"])), "p")
    for col, side in ((sources[0], pring["left"]), (sources[-1], pring["right"])):
        cy = col.center().y
        d.box("m1", min(col.left, side.left), cy - 0.15, max(col.right, side.right), cy + 0.15)
    for col in sources[1:-1]:
        d.box("m1", col.left, pring["bottom"].bottom, col.right, col.top)
    for col in drains[1:]:
        via(d, col.center().x, out.y)
    m2_run(d, out.x, drains[-1].center().x, out.y)

    # header and input pfet, gates below. The header grows to the left from a
    # fixed right end, so the stage lines keep their places.
    yp = PFET_Y
    hx = 1.08 - 0.58 - HEADER_L
    head = mos(d, "p", hx, yp, 1.0, HEADER_L, gate="bottom")
    amp = mos(d, "p", 1.43, yp, 4.0, 0.5, gate="bottom")
    link = head["sd"][1]
    d.box("m1", link.left, link.bottom, amp["sd"][0].right, link.top)
    pins["ENB"] = (head["g"].center().x, head["g"].center().y)
    pins["IN"] = (IN_X, amp["g"].center().y)
    drain = amp["sd"][1]
    d.box("m1", drain.left, yp + 0.2, 3.6, yp + 0.52)
    pins["OUT"] = (OUT_X, yp + 0.36)
    d.box("psdm", hx - IMPLANT, yp - IMPLANT, 2.635, yp + 1.0 + IMPLANT)
    nring = ring(d, union(head["bbox"], amp["bbox"], vbox(*pins["OUT"])), "n")
    col = head["sd"][0]
    d.box("m1", nring["left"].left, col.bottom, col.right, col.top)

    for key in ("ENB", "IN", "OUT", "VBN", "OUT_SINK"):
        via(d, *pins[key])
    m2_line(d, OUT_X, pins["OUT_SINK"][1], pins["OUT"][1])
    pins["pring"], pins["nring"] = pring, nring
    return pins


def label(d, pins):
    for net in ("ENB", "IN", "OUT", "VBN"):
        d.pin("m2", net, vbox(*pins[net], 0.07))
    d.pin("m1", "VDDA", pins["nring"]["top"])
    d.pin("m1", "VSSA", pins["pring"]["bottom"])


# CELLS
# XS1 and XS3 share the 24 um stage, XS2 has the 32 um one.
STAGES = {"stilmon_comp_stage": (24, 2), "stilmon_comp_stage_wide": (32, 4)}


def build(name):
    layout, d = new_layout(name)
    label(d, draw(d, *STAGES[name]))
    layout.write("build/gds/%s.gds" % name)


if __name__ == "__main__":
    build("stilmon_comp_stage")
