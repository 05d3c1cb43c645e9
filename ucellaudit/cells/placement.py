"""Placing devices and gate contacts of a routed cell, and handing their li1 to the router by net.

Cells with many independent nets (the adders) are drawn in two steps: this module places diffusion
strips and gate contacts and records every li1 terminal under its net; pcells/router.py then wires the
nets on li1 and met1.
"""
import math

import klayout.db as db

from ..pcells import devices
from ..pcells.library import place
from ..pcells.router import VIA_PAD, CellNets, route
from ..tech import T
from ..pcells.geometry import box
from .frame import logic_frame, raised_implants, signal_pin
from .wires import gate_contact, li1, poly

DBU = 0.001


def dbox(x0, y0, x1, y1):
    return db.DBox(T.snap(x0), T.snap(y0), T.snap(x1), T.snap(y1)).to_itype(DBU)


def raised_cell(cell, width) -> CellNets:
    """Frame of a raised-pfet cell (rails, wells, raised implants, npc over all four contact rows); the
    CellNets the router starts from, holding the rails."""
    logic_frame(cell, width, implants=raised_implants)
    box(cell, "npc.drawing", 0, T.NPC_LOW_Y[0], width, T.NPC_LOW_Y[1])
    box(cell, "npc.drawing", 0, T.NPC_HIGH_Y[0], width, T.NPC_HIGH_Y[1])
    nets = CellNets(width, T.ROW_HEIGHT)
    rails(nets, width)
    return nets


def strip_places(strips, y, x=T.EDGE_DIFF):
    """(x, y, widths, sd_nets, gate_nets, stretch) of each strip of a row, left to right from x, difftap.3
    apart."""
    places = []
    for widths, sd_nets, gate_nets, stretch in strips:
        places.append((x, y, widths, sd_nets, gate_nets, stretch))
        x += devices.strip_layout([n is not None for n in sd_nets], T.GATE_L, list(widths), list(stretch))[2]
        x += T.DIFF_SPACE
    return places


def strap_rails(cell, places, rail, y_rail):
    """li1 from every source/drain region of net `rail` (VGND, VPWR) in the placed strips to its rail."""
    for x, y, widths, sd_nets, _, stretch in places:
        for k, net in enumerate(sd_nets):
            if net == rail:
                x0, y0, x1, y1 = sd_box(x, y, widths, sd_nets, k, list(stretch))
                li1(cell, x0, min(y0, y_rail), x1, max(y1, y_rail))


def pin_box(x0, y0, x1, y1, side=0):
    """A li1 box (x0, y0, x1, y1) widened onto a vertical routing track: the nearest, or the first one on
    `side` (-1 left, +1 right) of its centre, away from a neighbour."""
    steps = ((x0 + x1) / 2 - T.TRACK_X0) / T.SITE_WIDTH
    k = round(steps) if side == 0 else (math.floor(steps + 1e-9) if side < 0 else math.ceil(steps - 1e-9))
    centre = T.TRACK_X0 + k * T.SITE_WIDTH
    return min(x0, centre - T.LICON / 2), y0, max(x1, centre + T.LICON / 2), y1


def place_strip(cell, nets: CellNets, x, y, widths, sd_nets, gate_nets, stretch=None):
    """A diffusion strip at (x, y): regions named by `sd_nets` (None: bare), gates by `gate_nets`.

    Records each contacted region's li1 under its net; returns [(gate net, gate left x, width)].
    """
    contacts = "".join("0" if net is None else "1" for net in sd_nets)
    place(cell, "strip", x, y, widths=[f"{w:g}" for w in widths], contacts=contacts, l=T.GATE_L,
          stretch=[f"{s:g}" for s in stretch or []])
    columns, gates, _ = devices.strip_layout([c == "1" for c in contacts], T.GATE_L, list(widths), stretch)
    for k, (net, column) in enumerate(zip(sd_nets, columns)):
        if net is None:
            continue
        height = max(widths[max(k - 1, 0)], widths[min(k, len(widths) - 1)])
        bottom, top = devices.sd_li1_span(height)
        nets.add(net, "li1", dbox(x + column, y + bottom, x + column + T.LICON, y + top))
    return [(net, x + g, w) for net, g, w in zip(gate_nets, gates, widths)]


def sd_box(x, y, widths, sd_nets, k, stretch=None):
    """(x0, y0, x1, y1) of the li1 over region k of a strip placed as place_strip places it."""
    contacts = [net is not None for net in sd_nets]
    columns, _, _ = devices.strip_layout(contacts, T.GATE_L, list(widths), stretch)
    height = max(widths[max(k - 1, 0)], widths[min(k, len(widths) - 1)])
    bottom, top = devices.sd_li1_span(height)
    return x + columns[k], y + bottom, x + columns[k] + T.LICON, y + top


def contact_gate(cell, nets: CellNets, net, gate_left, diff_edge, pad_y, shift=0.0, li1_along="x"):
    """A gate contact on row pad_y over the gate's centre (or `shift`ed along x), its poly run from the
    gate's diffusion edge (diff_edge) to the pad; the pad's li1 (lying flat, or standing: li1_along "y")
    is recorded under `net`."""
    l = T.GATE_L
    centre = gate_left + l / 2
    poly(cell, gate_left, min(diff_edge, pad_y), gate_left + l, max(diff_edge, pad_y))
    x, h, e = centre + shift, T.LICON / 2, T.LI1_LICON_ENC_END
    gate_contact(cell, x, pad_y, li1_along=li1_along)
    half_x, half_y = (h + e, h) if li1_along == "x" else (h, h + e)
    nets.add(net, "li1", dbox(x - half_x, pad_y - half_y, x + half_x, pad_y + half_y))


def rails(nets: CellNets, width):
    """The rails' li1 and met1 as shapes of VGND and VPWR."""
    half_li, half_m = T.RAIL_LI1_WIDTH / 2, T.RAIL_MET1_WIDTH / 2
    for net, y in (("VGND", 0.0), ("VPWR", T.ROW_HEIGHT)):
        nets.add(net, "li1", dbox(0, y - half_li, width, y + half_li))
        nets.add(net, "met1", dbox(0, y - half_m, width, y + half_m))


def access_points(x0, y0, x1, y1):
    """Crossings of a vertical li1 track and a horizontal met1 track where an mcon fits inside the pin
    (x0, y0, x1, y1), bottom to top."""
    h = T.MCON / 2
    points = []
    k = math.ceil((x0 + h - T.TRACK_X0) / T.SITE_WIDTH - 1e-9)
    while T.TRACK_X0 + k * T.SITE_WIDTH + h <= x1 + 1e-9:
        j = math.ceil((y0 + h - T.TRACK / 2) / T.TRACK - 1e-9)
        while T.TRACK / 2 + j * T.TRACK + h <= y1 + 1e-9:
            points.append((T.TRACK_X0 + k * T.SITE_WIDTH, T.TRACK / 2 + j * T.TRACK))
            j += 1
        k += 1
    return sorted(points, key=lambda p: (p[1], p[0]))


def reserve_access(nets: CellNets, net, points):
    """Keep other nets' met1 off a pin's access points: a via pad square at each, a keep-out of its own
    ("NET:access", never drawn) that only the pin's net may cross."""
    pad = T.MCON / 2 + T.MET1_MCON_ENC_END
    for x, y in points:
        nets.add(f"{net}:access", "met1", dbox(x - pad, y - pad, x + pad, y + pad))


def pin_via(nets: CellNets, net, point, lead=None):
    """The pin's own via on one of its access points (x, y): an mcon centred on the crossing under a met1
    pad of m1.5 across the track and m1.4 along it, lengthened towards the row's middle to the router's
    via pad (its area, m1.6), so that it keeps m1.2 from a rail where a square pad would not.  The router
    joins the pin through it and keeps other nets' met1 m1.2 from the pad: the point stays open.  With a
    `lead` (dx, dy), a unit step, also from a wire leading out of it that way (pin_access:
    ACCESS_ESCAPE_WIRES), for a pin whose net the router may join in li1 only, leaving the pad no met1
    way out."""
    x, y = point
    half, across, along = T.MCON / 2, T.MCON / 2 + T.MET1_MCON_ENC_END, T.MCON / 2 + T.MET1_MCON_ENC
    height = VIA_PAD - 2 * along
    low, high = (y - along, y + along + height) if y < T.ROW_HEIGHT / 2 else (y - along - height, y + along)
    nets.add(net, "mcon", dbox(x - half, y - half, x + half, y + half))
    nets.add(net, "met1", dbox(x - across, low, x + across, high))
    if lead:
        wire, reach = T.MET1_WIRE / 2, T.ACCESS_ESCAPE_WIRES * T.MET1_WIRE + T.MET1_WIRE / 2
        dx, dy = lead
        xs = sorted((x, x + dx * reach)) if dx else (x - wire, x + wire)
        ys = sorted((y, y + dy * reach)) if dy else (y - wire, y + wire)
        nets.add(f"{net}:access", "met1", dbox(xs[0], ys[0], xs[1], ys[1]))


def draw_routes(cell, wires):
    """Insert the router's wiring (li1, met1, mcon regions per net) into the cell."""
    layout = cell.layout()
    for layers in wires.values():
        for layer, region in layers.items():
            name = "mcon.drawing" if layer == "mcon" else f"{layer}.drawing"
            cell.shapes(layout.layer(*T.LAYERS[name])).insert(region)


def route_with_pins(cell, nets: CellNets, order, pins, kept_access, vias=None, leads=None):
    """Draw the li1 pins {net: (x0, y0, x1, y1)}, keep their access points {net: [point index]} free of
    other nets' met1 (all of a pin not listed), or put a pin's own via on one of them {net: point index}
    (and for a net of `leads` {net: (dx, dy)}, a met1 way out of it: pin_via), route `order` and draw
    the result.

    The met1 wiring of each pin's net becomes part of that pin (met1.pin, labelled on every piece):
    a block router reaches the pin there, where otherwise the cell's own met1 would be an obstruction
    over the li1 pin beneath it."""
    vias = vias or {}
    for net, corners in pins.items():
        nets.add(net, "li1", dbox(*corners))
        points = access_points(*corners)
        if net in vias:
            pin_via(nets, net, points[vias[net]], (leads or {}).get(net))
        else:
            reserve_access(nets, net, [points[k] for k in kept_access.get(net, range(len(points)))])
    wires = route(nets, order, DBU)
    draw_routes(cell, wires)
    layout = cell.layout()
    for net in pins:
        metal = wires.get(net, {}).get("met1", db.Region())
        for polygon in metal.merged().each():
            cell.shapes(layout.layer(*T.LAYERS["met1.pin"])).insert(polygon)
            inner = next(db.Region(polygon).decompose_trapezoids_to_region().each()).bbox().center()
            cell.shapes(layout.layer(*T.LAYERS["met1.label"])).insert(db.Text(net, inner.x, inner.y))
    for net, corners in pins.items():
        signal_pin(cell, net, *corners)


