"""Drawing functions of the PCells: fingered MOSFETs, contacts, rails and taps.

Each function draws into a cell at the cell origin; pcells/library.py wraps each one in a
klayout.db PCell so that cells place them with parameters.  Implants, nwell and npc are
drawn by the cell as bands at the rule table's heights, not here.
"""
from ..tech import T
from .geometry import box, contact_row


def gap_x(contacted, step=False):
    """Diffusion between two neighbouring gates: a contact column (licon.11 each side), or bare (poly.2).

    Where the two devices differ in width (`step`), a contact column needs more room: the wider
    device's diffusion must enclose the licons (licon.5a) and stop poly.4 short of the narrower gate.
    """
    if not contacted:
        return T.POLY_SPACE
    extra = T.LICON_DIFF_ENC + T.POLY_DIFF_SPACE - T.LICON_GATE_SPACE if step else 0.0
    return T.LICON + 2 * T.LICON_GATE_SPACE + extra


def strip_layout(contacts, gate_l, widths=None, stretch=None):
    """x of every source/drain column and gate of a diffusion strip, from its left edge.

    `contacts` holds one flag per source/drain region (gates + 1 of them; both ends contacted);
    `widths` (one per gate) matter where neighbours differ; `stretch` (one per inner region) widens
    regions beyond the rules, so that two strips can keep their gates in line.  Returns
    (columns, gates, length): the left edge of each region's licon column (None where the region is
    bare; next to the wider gate where widths differ, next to the right gate where a region is
    stretched), the left edge of each gate, and the strip's length.
    """
    if not (contacts[0] and contacts[-1]):
        raise ValueError("both ends of a diffusion strip carry contacts")
    widths = widths or [1.0] * (len(contacts) - 1)
    stretch = stretch or [0.0] * (len(contacts) - 2)
    columns, gates = [T.LICON_DIFF_ENC], []
    x = T.LICON_DIFF_ENC + T.LICON + T.LICON_GATE_SPACE
    for k, contacted in enumerate(contacts[1:]):
        gates.append(x)
        x += gate_l
        if k == len(contacts) - 2:
            columns.append(x + T.LICON_GATE_SPACE)
            break
        gap = gap_x(contacted, widths[k] != widths[k + 1]) + stretch[k]
        if not contacted:
            columns.append(None)
        elif widths[k + 1] > widths[k] or (widths[k + 1] == widths[k] and stretch[k] > 0):
            columns.append(x + gap - T.LICON_GATE_SPACE - T.LICON)
        else:
            columns.append(x + T.LICON_GATE_SPACE)
        x += gap
    return columns, gates, x + T.LICON_GATE_SPACE + T.LICON + T.LICON_DIFF_ENC


def sd_column_x(k, gate_l):
    """x of the left edge of source/drain contact column k of a fingered device (all regions contacted)."""
    return strip_layout([True] * (k + 2), gate_l)[0][k]


def gate_x(k, gate_l):
    """x of the left edge of gate k of a fingered device."""
    return strip_layout([True] * (k + 2), gate_l)[1][k]


def sd_contact_span(w):
    """(bottom, top) of the licon stack on a source/drain column of a finger `w` wide."""
    centres = contact_row(w, T.LICON, T.LICON_SPACE, T.LICON_DIFF_ENC_END)
    return centres[0] - T.LICON / 2, centres[-1] + T.LICON / 2


def sd_li1_span(w):
    """(bottom, top) of the li1 strip over a source/drain column of a finger `w` wide (li.5 at both ends)."""
    low, high = sd_contact_span(w)
    return low - T.LI1_LICON_ENC_END, high + T.LI1_LICON_ENC_END


def draw_strip(cell, widths, contacts, l, poly_below, poly_above, stretch=None):
    """A diffusion strip of series/shared devices: gates of widths `widths` (x order), their diffusion
    bottom-aligned at y = 0, licon columns with li1 over them on every region flagged in `contacts`.

    A source/drain region is as tall as the wider of its two devices next to that device, and steps
    down poly.4 short of the narrower one; its contacts follow its height.
    Gates run `poly_below` under and `poly_above` over their own diffusion (at least the poly endcap).
    The device type (n or p) follows from the implant band the cell places it in.
    """
    poly_below = max(poly_below, T.POLY_ENDCAP)
    poly_above = max(poly_above, T.POLY_ENDCAP)
    columns, gates, length = strip_layout(contacts, l, widths, stretch)
    for k in range(len(contacts)):
        left_w, right_w = widths[max(k - 1, 0)], widths[min(k, len(widths) - 1)]
        left = 0.0 if k == 0 else gates[k - 1] + l
        right = length if k == len(contacts) - 1 else gates[k]
        low = min(left_w, right_w)
        box(cell, "diff.drawing", left, 0, right, low)
        height = max(left_w, right_w)
        if left_w > right_w:
            box(cell, "diff.drawing", left, 0, right - T.POLY_DIFF_SPACE, height)
        elif right_w > left_w:
            box(cell, "diff.drawing", left + T.POLY_DIFF_SPACE, 0, right, height)
        if columns[k] is None:
            continue
        x = columns[k]
        for y in contact_row(height, T.LICON, T.LICON_SPACE, T.LICON_DIFF_ENC_END):
            box(cell, "licon1.drawing", x, y - T.LICON / 2, x + T.LICON, y + T.LICON / 2)
        bottom, top = sd_li1_span(height)
        box(cell, "li1.drawing", x, bottom, x + T.LICON, top)
    for x, w in zip(gates, widths):
        box(cell, "diff.drawing", x, 0, x + l, w)
        box(cell, "poly.drawing", x, -poly_below, x + l, w + poly_above)


def draw_mos(cell, w, l, fingers, poly_below, poly_above):
    """A fingered nfet_01v8/pfet_01v8: a strip of `fingers` equal gates, every region contacted.

    Straps to rails and nets are the cell's.
    """
    draw_strip(cell, [w] * fingers, [True] * (fingers + 1), l, poly_below, poly_above)


def draw_poly_contact(cell, li1_along="y"):
    """A licon on a poly pad with li1 over it; the licon is centred on the origin.

    The pad encloses the licon by licon.8 across and licon.8a along y; the li1 by li.5 along
    `li1_along` ("y" stands up, "x" lies flat, for a pad with a li1 neighbour above or below).
    The npc around it is the cell's band.
    """
    h = T.LICON / 2
    e = T.LI1_LICON_ENC_END
    box(cell, "licon1.drawing", -h, -h, h, h)
    box(cell, "poly.drawing", -h - T.LICON_POLY_ENC, -h - T.LICON_POLY_ENC_END,
        h + T.LICON_POLY_ENC, h + T.LICON_POLY_ENC_END)
    if li1_along == "y":
        box(cell, "li1.drawing", -h, -h - e, h, h + e)
    else:
        box(cell, "li1.drawing", -h - e, -h, h + e, h)


def draw_rail(cell, width):
    """A power rail centred on y = 0 across `width`: met1, li1 and one mcon per site."""
    box(cell, "met1.drawing", 0, -T.RAIL_MET1_WIDTH / 2, width, T.RAIL_MET1_WIDTH / 2)
    box(cell, "li1.drawing", 0, -T.RAIL_LI1_WIDTH / 2, width, T.RAIL_LI1_WIDTH / 2)
    sites = round(width / T.SITE_WIDTH)
    for k in range(sites):
        x = T.TRACK_X0 + k * T.SITE_WIDTH
        box(cell, "mcon.drawing", x - T.MCON / 2, -T.MCON / 2, x + T.MCON / 2, T.MCON / 2)


def draw_tap(cell, length, strap_to):
    """A tap stripe (tap layer) one licon wide, `length` tall, from y = 0.

    Licons keep licon.7 to the stripe ends; a li1 strap over them runs to y = `strap_to`
    (the rail the tap ties to, below or above).
    """
    centres = contact_row(length, T.LICON, T.LICON_SPACE, T.LICON_TAP_ENC_END)
    box(cell, "tap.drawing", 0, 0, T.LICON, length)
    for y in centres:
        box(cell, "licon1.drawing", 0, y - T.LICON / 2, T.LICON, y + T.LICON / 2)
    low = min(strap_to, centres[0] - T.LICON / 2 - T.LI1_LICON_ENC_END)
    high = max(strap_to, centres[-1] + T.LICON / 2 + T.LI1_LICON_ENC_END)
    box(cell, "li1.drawing", 0, low, T.LICON, high)
