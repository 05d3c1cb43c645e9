"""Mirror full adder, 28 transistors: the static CMOS reference beside the hybrid.

The p network mirrors the n network, so nfets and pfets share one gate order and every column is one
poly line:  COUTN A B CIN A B || A B CIN COUTN A B CIN SUMN.  Each strip is an Euler path of its
devices; series nodes are contacted too (a bare node would put two gates 0.36 um apart, too close
for a contact beside either).  Gate contacts alternate over the four rows of a raised-pfet cell, one
row per input net, so that each input runs as one li1 line along its row (the two end columns in the low
row: the high rows keep licon.9 from the psdm at the cell's sides); output pins are the pfet
drains of COUT and SUM, inputs a bar on a routing track through one of their contacts.
"""
from ..tech import T
from .placement import (contact_gate, pin_box, place_strip, raised_cell, route_with_pins, sd_box, strap_rails,
                        strip_places)
from .spec import FULL_ADDER_FUNCTIONS, FULL_ADDER_PINS, CellSpec
from .wires import poly

SITES = 16
GATES = (("COUTN", "A", "B", "CIN", "A", "B"), ("A", "B", "CIN", "COUTN", "A", "B", "CIN", "SUMN"))
N_SD = (("COUT", "VGND", "I1", "COUTN", "I2", "VGND", "I2"),
        ("VGND", "K1", "K2", "SUMN", "K3", "VGND", "K3", "VGND", "SUM"))
P_SD = (("COUT", "VPWR", "J1", "COUTN", "J2", "VPWR", "J2"),
        ("VPWR", "L1", "L2", "SUMN", "L3", "VPWR", "L3", "VPWR", "SUM"))
NFET_W, PFET_W = 0.42, 0.65
LOW, MAIN, HIGH, HIGH2 = (T.POLY_CONTACT_LOW_Y, T.POLY_CONTACT_Y, T.POLY_CONTACT_HIGH_Y,
                          T.POLY_CONTACT_HIGH2_Y)
ROW_OF = {"B": LOW, "A": MAIN, "CIN": HIGH, "COUTN": HIGH2, "SUMN": HIGH2}
# the end columns (COUTN, SUMN) sit within licon.9 of the psdm the raised implant keeps at the sides
END_ROW = LOW
# input pins: a bar on a track through one contact of the net, over its row and the free band next to it
PIN_SPAN = {LOW: (LOW - T.LICON / 2, T.POLY_CONTACT_Y - T.POLY_PAD_HEIGHT / 2 - T.LI1_SPACE + T.LICON / 2),
            MAIN: (MAIN - T.LICON / 2 - 0.055, MAIN + T.LICON / 2 + T.LI1_SPACE + T.LICON + 0.035),
            HIGH: (HIGH - T.LICON / 2 - 0.055, HIGH + T.LICON / 2)}
ROUTE_ORDER = ("A", "B", "CIN", "COUTN", "SUMN", "I2", "K3", "J2", "L3", "COUT", "SUM")
STRIPS_X = 0.16                # puts a routing track through one contact of each input (pins)


def draw_fa(cell):
    nets = raised_cell(cell, SITES * T.SITE_WIDTH)
    n_top, p_bottom = T.NDIFF_LOW_TOP, T.PDIFF_RAISED_BOTTOM
    n_strips = [((NFET_W,) * len(g), sd, g, (0,) * (len(g) - 1)) for g, sd in zip(GATES, N_SD)]
    p_strips = [((PFET_W,) * len(g), sd, g, (0,) * (len(g) - 1)) for g, sd in zip(GATES, P_SD)]
    n_places = strip_places(n_strips, T.NDIFF_BOTTOM, STRIPS_X)
    p_places = strip_places(p_strips, p_bottom, STRIPS_X)
    gates = [g for x, y, w, sd, gn, st in n_places for g in place_strip(cell, nets, x, y, w, sd, gn, list(st))]
    for x, y, w, sd, gn, st in p_places:
        place_strip(cell, nets, x, y, w, sd, gn, list(st))
    for k, (net, left, _) in enumerate(gates):
        poly(cell, left, n_top, left + T.GATE_L, p_bottom)
        contact_gate(cell, nets, net, left, n_top, END_ROW if k in (0, len(gates) - 1) else ROW_OF[net])
    strap_rails(cell, n_places, "VGND", 0.0)
    strap_rails(cell, p_places, "VPWR", T.ROW_HEIGHT)
    pins = {}
    for net, place_index, side in (("COUT", 0, -1), ("SUM", 1, +1)):     # outward, away from VPWR
        x, y, w, sd, _, st = p_places[place_index]
        x0, y0, x1, _ = sd_box(x, y, w, sd, sd.index(net), list(st))
        pins[net] = pin_box(x0, y0, x1, T.ROW_HEIGHT - T.RAIL_LI1_WIDTH / 2 - T.LI1_SPACE, side)
    for net in ("A", "B", "CIN"):
        centres = [left + T.GATE_L / 2 for n, left, _ in gates if n == net]
        track, centre = min(((T.TRACK_X0 + round((c - T.TRACK_X0) / T.SITE_WIDTH) * T.SITE_WIDTH, c)
                             for c in centres), key=lambda tc: abs(tc[0] - tc[1]))
        assert abs(track - centre) <= (T.POLY_PAD_HEIGHT - T.LICON) / 2 + 1e-9, f"no track through a {net} contact"
        low, high = PIN_SPAN[ROW_OF[net]]
        pins[net] = (track - T.LICON / 2, low, track + T.LICON / 2, high)
    route_with_pins(cell, nets, ROUTE_ORDER, pins, {})


FA_1 = CellSpec(
    base="fa_1", sites=SITES, lef_class="CORE",
    pins=FULL_ADDER_PINS,
    draw=draw_fa,
    functions=FULL_ADDER_FUNCTIONS,
    nearest_kit_cell="sky130_fd_sc_hd__fa_1",
)
