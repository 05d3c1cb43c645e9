"""What every cell of the template shares: boundary, rails, wells and implant bands, power pins."""
import klayout.db as db

from ..pcells.geometry import box, label
from ..pcells.library import place
from ..tech import T

PIN_HALF = T.MCON / 2      # half-size of the small VPB/VNB pin marks on the rails


def boundary_and_rails(cell, width):
    """areaid.standardc over the cell; VGND rail on y = 0 and VPWR rail on y = row height."""
    box(cell, "areaid.standardc", 0, 0, width, T.ROW_HEIGHT)
    place(cell, "rail", 0, 0, width=width)
    place(cell, "rail", 0, T.ROW_HEIGHT, width=width)
    half = T.RAIL_MET1_WIDTH / 2
    for net, y in (("VGND", 0.0), ("VPWR", T.ROW_HEIGHT)):
        box(cell, "met1.pin", 0, y - half, width, y + half)
        label(cell, "met1.label", net, T.TRACK_X0, y)


def nwell(cell, width):
    """nwell from the well line past the top edge, and past both sides so that the ntap of a
    tap cell at the end of a row keeps diff/tap.10 (0.18) inside it."""
    o = T.WELL_OVERHANG
    box(cell, "nwell.drawing", -o, T.NWELL_Y, width + o, T.ROW_HEIGHT + o)


def logic_implants(cell, width):
    """nsdm under the implant line, psdm over it, each passing the row edge."""
    box(cell, "nsdm.drawing", 0, -T.WELL_OVERHANG, width, T.IMPLANT_Y)
    box(cell, "psdm.drawing", 0, T.IMPLANT_Y, width, T.ROW_HEIGHT + T.WELL_OVERHANG)


def raised_implants(cell, width):
    """As logic_implants, but nsdm reaches RAISED_IMPLANT_Y in the interior (over the pfet gate contacts),
    keeping the template's line within IMPLANT_EDGE of each side."""
    edge, top = T.IMPLANT_EDGE, T.ROW_HEIGHT + T.WELL_OVERHANG
    box(cell, "nsdm.drawing", 0, -T.WELL_OVERHANG, width, T.IMPLANT_Y)
    box(cell, "nsdm.drawing", edge, T.IMPLANT_Y, width - edge, T.RAISED_IMPLANT_Y)
    box(cell, "psdm.drawing", 0, T.IMPLANT_Y, edge, top)
    box(cell, "psdm.drawing", width - edge, T.IMPLANT_Y, width, top)
    box(cell, "psdm.drawing", edge, T.RAISED_IMPLANT_Y, width - edge, top)


def body_pins(cell):
    """VPB as an nwell pin under the VPWR rail, VNB as a pwell pin under the VGND rail."""
    x, top = T.TRACK_X0, T.ROW_HEIGHT
    box(cell, "nwell.pin", x - PIN_HALF, top - PIN_HALF, x + PIN_HALF, top + PIN_HALF)
    label(cell, "nwell.label", "VPB", x, top)
    box(cell, "pwell.pin", x - PIN_HALF, -PIN_HALF, x + PIN_HALF, PIN_HALF)
    label(cell, "pwell.label", "VNB", x, 0)


def grow_li1_pins(cell):
    """Each li1 pin shape takes in the li1 of its own polygon within li.3 of it (a flat cell): the LEF
    writes the rest of li1 as obstruction, and an obstruction closer than li.3 to its own pin leaves the
    router no room for a via there (OpenROAD found no access point on the flops' CLK).  The growth is
    added as rectangles beside the labelled pin rectangle: Magic makes a port only of a pin rectangle
    under a label, not of a polygon."""
    layout = cell.layout()
    pins = cell.shapes(layout.layer(*T.LAYERS["li1.pin"]))
    drawn = db.Region(cell.shapes(layout.layer(*T.LAYERS["li1.drawing"]))).merged()
    labelled = db.Region(pins)
    near = labelled.sized(round(T.LI1_SPACE / layout.dbu))
    growth = (drawn.interacting(labelled) & near) - labelled
    for part in growth.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        pins.insert(part.bbox())


def logic_frame(cell, width, implants=logic_implants):
    """Everything a logic or fill cell has besides its devices."""
    boundary_and_rails(cell, width)
    nwell(cell, width)
    implants(cell, width)
    body_pins(cell)


def signal_pin(cell, net, x0, y0, x1, y1):
    """A li1 pin: drawing, pin shape and label over the same rectangle."""
    box(cell, "li1.drawing", x0, y0, x1, y1)
    box(cell, "li1.pin", x0, y0, x1, y1)
    label(cell, "li1.label", net, (x0 + x1) / 2, (y0 + y1) / 2)
