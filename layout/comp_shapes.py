import math

import klayout.db as db

from devices import Drawing, tap_ring, via_stack


def floor(v):
    return math.floor(round(v * 100, 6)) / 100


def ceil(v):
    return math.ceil(round(v * 100, 6)) / 100


def hull(d, layer, *boxes):
    return d.box(layer, min(b.left for b in boxes), min(b.bottom for b in boxes),
                 max(b.right for b in boxes), max(b.top for b in boxes))


def union(*boxes):
    return db.DBox(min(b.left for b in boxes), min(b.bottom for b in boxes),
                   max(b.right for b in boxes), max(b.top for b in boxes))


def vbox(x, y, half=0.16):
    return db.DBox(x - half, y - half, x + half, y + half)


def via(d, x, y, lower="m1", upper="m2"):
    return via_stack(d, x, y, lower, upper)


def m2_box(x, y1, y2):
    return db.DBox(x - 0.07, min(y1, y2) - 0.07, x + 0.07, max(y1, y2) + 0.07)


def m2_line(d, x, y1, y2):
    b = m2_box(x, y1, y2)
    return d.box("m2", b.left, b.bottom, b.right, b.top)


def m2_run(d, x1, x2, y):
    return d.box("m2", min(x1, x2) - 0.07, y - 0.07, max(x1, x2) + 0.07, y + 0.07)


def ring(d, b, kind, margin=0.35):
    """A guard ring with its inner edge margin outside the box b; returns its sides and outline."""
    # the outline is kept on a 10 nm grid so that the cut rows stay on the 5 nm grid
    w = 0.41
    x1, y1 = floor(b.left - margin - w), floor(b.bottom - margin - w)
    x2, y2 = ceil(b.right + margin + w), ceil(b.top + margin + w)
    bottom, top, left, right = tap_ring(d, x1, y1, x2, y2, kind)
    return {"bottom": bottom, "top": top, "left": left, "right": right,
            "outline": db.DBox(x1, y1, x2, y2)}


def subcell(parent, name):
    """A new cell in the parent's layout, with a Drawing of its own."""
    cell = parent.layout.create_cell(name)
    return Drawing(parent.layout, cell)


def place(parent, child, x, y):
    parent.cell.insert(db.DCellInstArray(child.cell.cell_index(), db.DTrans(x, y)))


def moved(pins, x, y):
    """Pin points of a placed cell, in the parent's coordinates."""
    return {k: (px + x, py + y) for k, (px, py) in pins.items()}
