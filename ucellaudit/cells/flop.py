"""Master-slave D flip-flop layout, shared by the mux-scan (sdff) and the enable (edff) flip-flops.

A raised-pfet cell (placement.raised_cell): one row of nfet strips, one of pfet strips above, every
gate column's nfet and pfet in line.  Seventeen columns in three strips, left to right (nfet gate /
pfet gate where they differ; SEL, SELN the select inverter's input and output, DATA, DATA2 the mux's
data inputs, each with its own select phase on its nfet):

    mux:    SEL | SELN/SEL | DATA | DATA2 | SEL/SELN         select inverter; mux-inverter into MX
    clock:  CLK | CKN                                        CKN = !CLK, CKP = !CKN
    core:   CKN/CKP | CKP/CKN | MB | M | CKP/CKN | CKN/CKP | SB | SB | SB | S
            master gate MX -> M, its clocked feedback from MB; MB = !M; slave gate MB -> S, its clocked
            feedback from SB; Q = !SB (two fingers); SB = !S

Each strip is an Euler path of its devices, the same source/drain nets below and above (VGND / VPWR,
N / P of the series nodes).  Three strips are the fewest: six nets end an odd number of devices in
each diffusion (the rail, CKN, CKP, SELN, MX, SB).  The clock strip stands between the mux and the core,
so both phases come out next to the master's clocked columns and four columns from the slave's; MX
leaves the mux's middle for the core's first region, and each latch's nodes (M, MB, S, SB) stay within
the core.

Two series nodes are bare (0.36 um between their gates, poly.2): the mux's last (DATA2 | SEL/SELN,
at the strip's end) and the master feedback's (CKP/CKN | MB).  A gate's pad would meet its bare
neighbour's poly, so each split column beside a bare node moves its pads away from it (PAD_SHIFT):
the mux's end column, pads in the low and high2 rows, passes DATA2's line by poly.2 while DATA2's pad
(main) sits above its poly's end; the master's two, both in the main and high rows, face each other
0.48 um apart, their li1 standing (li.3), between split columns contacted in the low and high2 rows
whose poly stops short of those pads.  M and MB, split there, join their two pads by a li1 strap on
the column.

Gate contacts: split columns have their nfet gate in the low or main row and their pfet gate in one
of the two rows above the li1 channel; shared gates take one row; neighbours (0.43 um apart) never
share a row, and the cell's end columns keep to the nfet rows (licon.9 from the psdm at the sides).  The
three SB gates are one poly comb contacted once, so that Q's drain column between its fingers runs free
from nfet to pfet: that column, widened onto a track, is the Q pin.  Each input pin is a li1 bar on a
track beside the net's first gate contact (the nearest whose bar keeps li.3 from other nets), down or up
to an mcon on the nearest met1 track between the diffusion rows.  The lowest access point of each pin
holds its own via pad (placement.pin_via), which other nets' met1 keeps clear of (with a met1 way out
of it for the pins the router joins in li1 only: the cell's LEADS); pcells/router.py wires
the rest on li1 and met1.

Width: 17 gates, 12 contacted regions, two bare ones and three strip ends make 8.73 um: 19 sites.  All
pfets are 0.65 um: a width step beside a contact costs 0.06 um (licon.5a) and one beside a bare node
breaks poly.7, and every strip order keeps at least one step between the schematic's 0.42 and 0.65 um
pfets.
"""
from dataclasses import dataclass

import klayout.db as db

from ..pcells import devices
from ..tech import T
from .placement import (DBU, contact_gate, dbox, pin_box, place_strip, raised_cell, route_with_pins, sd_box,
                        strap_rails)
from .wires import li1, poly

LOW, MAIN, HIGH, HIGH2 = (T.POLY_CONTACT_LOW_Y, T.POLY_CONTACT_Y, T.POLY_CONTACT_HIGH_Y,
                          T.POLY_CONTACT_HIGH2_Y)
NFET_W, PFET_W = 0.42, 0.65
BRIDGED = None                         # a shared gate without a pad: poly joins it to its left neighbour's
# a pad this far off its gate clears, by poly.2, the pad or gate 0.36 um away across a bare node
PAD_SHIFT = (T.LICON + 2 * T.LICON_POLY_ENC - T.GATE_L) / 2
INTERNAL = ("MX", "M", "MB", "S", "SB")


@dataclass(frozen=True)
class Mux:
    """A flop's own part, before its master: the select inverter (select -> select_n) and the
    mux-inverter's inputs, `data` through the nfet gated by `data_select` and the pfet gated by the other
    select phase, `data2` the other way round."""
    select: str
    select_n: str
    data_select: str
    data: str
    data2: str

    @property
    def data2_select(self):
        return self.select_n if self.data_select == self.select else self.select


@dataclass(frozen=True)
class Strip:
    """An nfet strip and the pfet strip above it, gates in line: source/drain nets (None: a bare node) and
    gate nets left to right, and per gate column its contact row (one poly line), (nfet row, pfet row) or
    BRIDGED."""
    n_sd: tuple
    p_sd: tuple
    n_gates: tuple
    p_gates: tuple
    rows: tuple


def mux_strip(mux: Mux):
    """SELN -[SEL]- rail -[SELN/SEL]- series node -[DATA]- MX -[DATA2]- series node -[SEL/SELN]- rail."""
    return Strip(n_sd=(mux.select_n, "VGND", "N1", "MX", None, "VGND"),
                 p_sd=(mux.select_n, "VPWR", "P1", "MX", None, "VPWR"),
                 n_gates=(mux.select, mux.data_select, mux.data, mux.data2, mux.data2_select),
                 p_gates=(mux.select, mux.data2_select, mux.data, mux.data2, mux.data_select),
                 rows=(MAIN, (LOW, HIGH), HIGH2, MAIN, (LOW, HIGH2)))


CLOCK = Strip(n_sd=("CKN", "VGND", "CKP"), p_sd=("CKN", "VPWR", "CKP"), n_gates=("CLK", "CKN"),
              p_gates=("CLK", "CKN"), rows=(LOW, MAIN))

CORE = Strip(n_sd=("MX", "M", None, "VGND", "MB", "S", "N4", "VGND", "Q", "VGND", "SB"),
             p_sd=("MX", "M", None, "VPWR", "MB", "S", "P4", "VPWR", "Q", "VPWR", "SB"),
             n_gates=("CKN", "CKP", "MB", "M", "CKP", "CKN", "SB", "SB", "SB", "S"),
             p_gates=("CKP", "CKN", "MB", "M", "CKN", "CKP", "SB", "SB", "SB", "S"),
             rows=((LOW, HIGH2), (MAIN, HIGH), (MAIN, HIGH), (LOW, HIGH2), (MAIN, HIGH), (LOW, HIGH2), MAIN, BRIDGED,
                   BRIDGED, LOW))


def place_strips(cell, nets, strips):
    """Place each strip pair left to right from the cell's edge margin, difftap.3 apart; returns per
    strip the nfet and pfet places (as placement.strip_places gives them) and the gates' left edges."""
    placed = []
    x = T.EDGE_DIFF
    for strip in strips:
        n_widths, p_widths = (NFET_W,) * len(strip.n_gates), (PFET_W,) * len(strip.p_gates)
        lefts = [left for _, left, _ in place_strip(cell, nets, x, T.NDIFF_BOTTOM, n_widths, strip.n_sd,
                                                     strip.n_gates)]
        place_strip(cell, nets, x, T.PDIFF_RAISED_BOTTOM, p_widths, strip.p_sd, strip.p_gates)
        placed.append(((x, T.NDIFF_BOTTOM, n_widths, strip.n_sd, strip.n_gates, ()),
                       (x, T.PDIFF_RAISED_BOTTOM, p_widths, strip.p_sd, strip.p_gates, ()), lefts))
        x += devices.strip_layout([net is not None for net in strip.n_sd], T.GATE_L, list(n_widths))[2]
        x += T.DIFF_SPACE
    return placed


def pad_shift(strip, k):
    """-1, +1: split column k moves its pads away from the bare node on its right or left; 0 otherwise."""
    if not isinstance(strip.rows[k], tuple):
        return 0
    left_bare, right_bare = strip.n_sd[k] is None, strip.n_sd[k + 1] is None
    assert not (left_bare and right_bare), "a split column between two bare nodes"
    return 1 if left_bare else -1 if right_bare else 0


def contact_columns(cell, nets, strip, lefts):
    """Gate poly and contacts of one strip's columns; a BRIDGED gate joins its left neighbour's pad, a
    split column with one net on both gates joins its pads by a li1 strap."""
    n_top, p_bottom = T.NDIFF_LOW_TOP, T.PDIFF_RAISED_BOTTOM
    for k, (rows, n_net, p_net, left) in enumerate(zip(strip.rows, strip.n_gates, strip.p_gates, lefts)):
        if isinstance(rows, tuple):
            shift = pad_shift(strip, k) * PAD_SHIFT
            for net, edge, row in ((n_net, n_top, rows[0]), (p_net, p_bottom, rows[1])):
                # pads shifted in the inner rows face each other across a bare node: their li1 stands
                contact_gate(cell, nets, net, left, edge, row, shift, "y" if shift and row in (MAIN, HIGH) else "x")
            if n_net == p_net:
                x = left + T.GATE_L / 2 + shift
                li1(cell, x - T.LICON / 2, rows[0], x + T.LICON / 2, rows[1])
                nets.add(n_net, "li1", dbox(x - T.LICON / 2, rows[0], x + T.LICON / 2, rows[1]))
            continue
        poly(cell, left, n_top, left + T.GATE_L, p_bottom)
        if rows is BRIDGED:
            pad = max(j for j in range(k) if strip.rows[j] is not BRIDGED)
            row = strip.rows[pad]
            poly(cell, lefts[pad], row - T.GATE_L / 2, left + T.GATE_L, row + T.GATE_L / 2)
        else:
            contact_gate(cell, nets, n_net, left, n_top, rows)


def gate_pin(nets, net, left, row):
    """A li1 pin bar on a track beside a gate contact (its left edge, row): the pad's li1 and an mcon on
    the nearest met1 track whose mcon keeps li.3 from the source/drain li1 of both diffusion rows, widened
    onto the nearer of the tracks on either side whose bar keeps li.3 from every other net's li1."""
    centre = left + T.GATE_L / 2
    h = T.LICON / 2
    low = T.NDIFF_BOTTOM + devices.sd_li1_span(NFET_W)[1] + T.LI1_SPACE + h
    high = T.PDIFF_RAISED_BOTTOM + devices.sd_li1_span(PFET_W)[0] - T.LI1_SPACE - h
    tracks = [T.TRACK / 2 + j * T.TRACK for j in range(T.TRACKS_PER_ROW)]
    y = min((t for t in tracks if low - 1e-9 <= t <= high + 1e-9), key=lambda t: abs(t - row))
    others = db.Region()
    for other, layers in nets.shapes.items():
        if other != net:
            others += layers.get("li1", db.Region())
    space = round(T.LI1_SPACE / DBU)
    bars = sorted((pin_box(centre - h, min(row - h, y - h), centre + h, max(row + h, y + h), side) for side in (-1, 1)),
                  key=lambda bar: bar[2] - bar[0])
    return next(bar for bar in bars if db.Region(dbox(*bar)).sized(space - 1).interacting(others).is_empty())


def first_contact(strips, placed, net):
    """(gate left, row) of the first gate contact of `net`, left to right."""
    for strip, (_, _, lefts) in zip(strips, placed):
        for rows, n_net, p_net, left in zip(strip.rows, strip.n_gates, strip.p_gates, lefts):
            if rows is not BRIDGED and net in (n_net, p_net):
                return left, rows if not isinstance(rows, tuple) else rows[0 if n_net == net else 1]
    raise ValueError(f"no gate of {net}")


def draw_flop(cell, sites, mux: Mux, pins, leads):
    """The flop of `mux` in `sites` sites, with the signal `pins` (spec.Pin) of its cell: the input pins are
    gate nets, the output Q; `leads` {pin: (dx, dy)}: the pins the router joins in li1 only, whose via
    keeps a met1 way out that way (placement.pin_via)."""
    inputs = [pin.name for pin in pins if pin.direction == "INPUT"]
    nets = raised_cell(cell, sites * T.SITE_WIDTH)
    strips = (mux_strip(mux), CLOCK, CORE)
    placed = place_strips(cell, nets, strips)
    for strip, (_, _, lefts) in zip(strips, placed):
        contact_columns(cell, nets, strip, lefts)
    strap_rails(cell, [n for n, _, _ in placed], "VGND", 0.0)
    strap_rails(cell, [p for _, p, _ in placed], "VPWR", T.ROW_HEIGHT)
    shapes = {net: gate_pin(nets, net, *first_contact(strips, placed, net)) for net in inputs}
    n_place, p_place, _ = placed[-1]
    x0, y0, x1, _ = sd_box(*n_place[:4], n_place[3].index("Q"), list(n_place[5]))
    top = sd_box(*p_place[:4], p_place[3].index("Q"), list(p_place[5]))[3]
    shapes["Q"] = pin_box(x0, y0, x1, top)
    order = ("CKN", "CKP", mux.select, mux.select_n, *INTERNAL,
             *(net for net in inputs if net not in ("CLK", mux.select)), "CLK", "Q")
    route_with_pins(cell, nets, order, shapes, {}, dict.fromkeys(shapes, 0), leads)
