import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from comp_shapes import hull, ring, union, vbox, via
from devices import mos, new_layout

# Drawn in the stage's frame: x from the header's left end, y from the front-end
# rail, so that HOLD and OUT sit under the stage's input and output lines.
X = 1.825                 # diffusion left edge
Y = 0.52                  # diffusion bottom


def draw(d):
    """The auto-zero switch with its dummies on one diffusion in a p-tap ring; returns its pins."""
    pins = {}

    # HOLD dummy, switch, OUT dummy
    hold = mos(d, "n", X, Y, 0.42, 0.15, gate="bottom")
    main = mos(d, "n", X + 0.44, Y, 0.42, 0.3, gate="top")
    out = mos(d, "n", X + 1.03, Y, 0.42, 0.15, gate="bottom")
    hull(d, "m1", *hold["sd"])
    hull(d, "m1", *out["sd"])
    hull(d, "m1", hold["g"], out["g"])

    pins["ONBL"] = (X + 0.365, Y - 0.385)
    pins["ON"] = (X + 0.88, Y + 0.805)
    pins["HOLD"] = (X + 0.145, Y + 0.21)
    pins["OUT"] = (X + 1.615, Y + 0.21)
    for point in pins.values():
        via(d, *point)

    pring = ring(d, union(hold["bbox"], main["bbox"], out["bbox"], vbox(*pins["ONBL"]), vbox(*pins["ON"])), "p")
    pins["pring"] = pring

    # VDDA is a port of the schematic with nothing on it here
    pins["VDDA"] = (X + 2.25, Y + 0.21)
    pad = vbox(*pins["VDDA"])
    d.box("m2", pad.left, pad.top, pad.right, pad.bottom)
    return pins


def label(d, pins):
    for net in ("HOLD", "OUT", "ON", "ONBL", "VDDA"):
        d.pin("m2", net, vbox(*pins[net], 0.07))
    side = pins["pring"]["left"]
    d.pin("m1", "VSSA", side)


def build():
    layout, d = new_layout("stilmon_comp_switch")
    label(d, draw(d))
    layout.write("build/gds/stilmon_comp_switch.gds")


if __name__ == "__main__":
    build()
