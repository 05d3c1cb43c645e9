"""The uca12t PCell library: klayout.db PCells wrapping the drawing functions of devices.py.

Cells place these with parameters (`place`) and are flattened before they are written, so
the GDS of a cell holds plain shapes and no PCell variant names.
"""
import klayout.db as db

from ..tech import T
from . import devices

LIBRARY_NAME = T.LIB + "_pcells"


class Mos(db.PCellDeclarationHelper):
    """Fingered nfet_01v8 / pfet_01v8 body (diff, gates, contacts, li1 per column)."""

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "Width per finger (um)", default=0.65)
        self.param("l", self.TypeDouble, "Gate length (um)", default=T.GATE_L)
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("poly_below", self.TypeDouble, "Poly below diff (um)", default=T.POLY_ENDCAP)
        self.param("poly_above", self.TypeDouble, "Poly above diff (um)", default=T.POLY_ENDCAP)

    def produce_impl(self):
        devices.draw_mos(self.cell, self.w, self.l, self.fingers,
                         self.poly_below, self.poly_above)


class Strip(db.PCellDeclarationHelper):
    """Diffusion strip of devices sharing source/drain regions, contacted where flagged."""

    def __init__(self):
        super().__init__()
        self.param("widths", self.TypeList, "Device widths, left to right (um)", default=["0.42"])
        self.param("contacts", self.TypeString, "1/0 per source/drain region: contacted or bare",
                   default="11")
        self.param("l", self.TypeDouble, "Gate length (um)", default=T.GATE_L)
        self.param("stretch", self.TypeList, "Extra width per inner region (um)", default=[])

    def produce_impl(self):
        devices.draw_strip(self.cell, [float(w) for w in self.widths], [c == "1" for c in self.contacts],
                           self.l, T.POLY_ENDCAP, T.POLY_ENDCAP, [float(s) for s in self.stretch] or None)


class PolyContact(db.PCellDeclarationHelper):
    """licon1 on a poly pad with li1 over it."""

    def __init__(self):
        super().__init__()
        self.param("li1_along", self.TypeString, "li1 enclosure direction (x or y)", default="y")

    def produce_impl(self):
        devices.draw_poly_contact(self.cell, self.li1_along)


class Rail(db.PCellDeclarationHelper):
    """met1 + li1 power rail with one mcon per site."""

    def __init__(self):
        super().__init__()
        self.param("width", self.TypeDouble, "Rail length (um)", default=T.SITE_WIDTH)

    def produce_impl(self):
        devices.draw_rail(self.cell, self.width)


class Tap(db.PCellDeclarationHelper):
    """Tap stripe with licons and a li1 strap to a rail."""

    def __init__(self):
        super().__init__()
        self.param("length", self.TypeDouble, "Tap length (um)", default=0.75)
        self.param("strap_to", self.TypeDouble, "li1 strap end, y (um)", default=0.0)

    def produce_impl(self):
        devices.draw_tap(self.cell, self.length, self.strap_to)


PCELLS = {"mos": Mos, "strip": Strip, "poly_contact": PolyContact, "rail": Rail, "tap": Tap}


def _library():
    existing = db.Library.library_by_name(LIBRARY_NAME)
    if existing is not None:
        return existing
    lib = db.Library()
    lib.description = "uca12t PCells: MOSFETs, contacts, rails, taps"
    for name, declaration in PCELLS.items():
        lib.layout().register_pcell(name, declaration())
    lib.register(LIBRARY_NAME)
    return lib


def place(cell, pcell, x, y, mirror_y=False, **params):
    """Instantiate PCell `pcell` with `params` in `cell` at (x, y); mirror_y flips it about y = 0."""
    _library()
    variant = cell.layout().create_cell(pcell, LIBRARY_NAME, params)
    if variant is None:
        raise ValueError(f"unknown PCell {pcell}")
    trans = db.DTrans(db.DTrans.M0 if mirror_y else db.DTrans.R0, db.DVector(T.snap(x), T.snap(y)))
    cell.insert(db.DCellInstArray(variant.cell_index(), trans))
