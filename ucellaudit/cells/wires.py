"""Wiring inside a cell: li1 and met1 straps, mcon vias, poly straps and gate contacts.

Coordinates are the cell's, in micrometres; every shape lands on the manufacturing grid (geometry.box).
"""
from ..pcells.geometry import box
from ..pcells.library import place
from ..tech import T


def li1(cell, x0, y0, x1, y1):
    box(cell, "li1.drawing", x0, y0, x1, y1)


def met1(cell, x0, y0, x1, y1):
    box(cell, "met1.drawing", x0, y0, x1, y1)


def poly(cell, x0, y0, x1, y1):
    box(cell, "poly.drawing", x0, y0, x1, y1)


def mcon(cell, x, y, along="x"):
    """An mcon centred on (x, y) with its met1 pad: m1.5 along `along`, m1.4 across. The li1 under it
    (ct.4) is the caller's."""
    h = T.MCON / 2
    box(cell, "mcon.drawing", x - h, y - h, x + h, y + h)
    ex, ey = ((T.MET1_MCON_ENC_END, T.MET1_MCON_ENC) if along == "x" else
              (T.MET1_MCON_ENC, T.MET1_MCON_ENC_END))
    met1(cell, x - h - ex, y - h - ey, x + h + ex, y + h + ey)


def met1_strap(cell, x0, x1, y):
    """A horizontal met1 strap joining mcons centred at x0 and x1 on height y (pads included)."""
    h = T.MCON / 2
    mcon(cell, x0, y)
    mcon(cell, x1, y)
    met1(cell, min(x0, x1) - h - T.MET1_MCON_ENC_END, y - h - T.MET1_MCON_ENC,
         max(x0, x1) + h + T.MET1_MCON_ENC_END, y + h + T.MET1_MCON_ENC)


def gate_contact(cell, x, y, li1_along="y"):
    """A poly contact (licon, poly pad, li1) centred on (x, y)."""
    place(cell, "poly_contact", x, y, li1_along=li1_along)
