"""Pin access: every signal pin offers the router the template's number of on-grid access points.

An access point is a crossing of a vertical li1 track and a horizontal met1 track (template tracks,
cell coordinates) where the router can drop an mcon and land met1 on it, as the kit's rules allow:
- the mcon (ct.1 square) centred on the crossing lies inside the pin's li1 shape (its LEF RECTs) by
  the li1 enclosure of ct.4; its li1 is then the pin's own, which keeps li.3 from other li1 as drawn;
- it keeps ct.2 from every mcon of the cell, unless one stands exactly there already;
- its met1 pad, the mcon grown by m1.4 on one pair of opposite sides and m1.5 on the other (either
  orientation, the tech LEF's L1M1 vias), keeps m1.2 (Euclidean, as the kit's deck measures) from
  every met1 shape of the cell but those of the pin's own net, which it may touch, and half m1.2 from
  the cell's left and right edges, where a neighbour's met1 may stand at the other half;
- a met1 wire leads out of it: m1.1 wide, from the crossing along or across its track for
  ACCESS_ESCAPE_WIRES widths plus half a width, it keeps the pad's m1.2 and edge distances in one of
  the four directions (OpenROAD's pin access judges a via by the same wire: DRT-0073 without one).
Fewer than template.min_access_points is a finding: a router with one point left has no choice when
a neighbour's via takes it.  The pad's area (below m1.6) is left out: the router's wire extends it.
Pins without an li1 shape (met1 pins, reached by a via from met2) are outside this rule, and so are
pins the grid check finds on no track: that is the grid check's finding.
"""
import itertools

import klayout.db as db

from ..tech import T
from . import grid
from .findings import Finding

CHECK = "pin_access"


def rule(view):
    return (f"a signal pin has >= {view.template.min_access_points} on-grid access point(s): li1 x met1 track "
            f"crossings where a {T.MCON:.2f} mcon fits in the li1 pin (ct.4 {T.LI1_MCON_ENC:.2f}), keeps ct.2 "
            f"{T.MCON_SPACE:.2f} from other mcons, and its met1 pad ({T.MET1_MCON_ENC:.2f} / "
            f"{T.MET1_MCON_ENC_END:.2f}, m1.4 / m1.5, either way) keeps m1.2 {T.MET1_SPACE:.2f} from other nets' met1 and half of it from "
            f"the side edges, and so does a {T.MET1_WIRE:.2f} met1 wire from it, {T.ACCESS_ESCAPE_WIRES} widths "
            f"long in one of four directions")


def check_cell(view, name):
    macro = view.macros.get(name)
    if macro is None or view.frame(name) is None:
        return []                       # a missing macro, cell or boundary is the size check's
    findings = []
    for pin, points in access_points(view, name).items():
        if len(points) < view.template.min_access_points:
            bbox = grid.pin_shapes(view, macro.pins[pin])["li1"].bbox()
            listed = ", ".join(f"{x:.3f},{y:.3f}" for x, y in points) or "none"
            findings.append(Finding(name, CHECK, f"PIN {pin} li1 {view.um(bbox)}",
                                    f"{len(points)} on-grid access point(s) ({listed}), the template asks "
                                    f"{view.template.min_access_points}", rule(view), view.marker(bbox)))
    return findings


def access_points(view, name):
    """{pin: sorted [(x, y) in um]} of the cell's signal pins that have an li1 shape on a track."""
    macro = view.macros[name]
    t = view.template
    d = view.layout.dbu
    half = view.dbu(T.MCON / 2)
    landing = half + view.dbu(T.LI1_MCON_ENC)           # the li1 an mcon needs around its centre
    points = {}                         # pin -> its points, for every pin examined
    proposed = {}                       # crossing (x, y) -> the examined pins whose li1 spans it
    li1 = {}
    for pin_name, (shapes, on_track) in grid.tracked_pins(view, macro).items():
        if "li1" not in shapes or not on_track:
            continue
        points[pin_name] = []
        li1[pin_name] = shapes["li1"]
        box = shapes["li1"].bbox()
        for x in t.tracks["li1"].xs(box.left * d, box.right * d):
            for y in t.tracks["met1"].ys(box.bottom * d, box.top * d):
                proposed.setdefault((view.dbu(x), view.dbu(y)), []).append(pin_name)
    # the mcon's li1 inside the pins, all pins at once: pins of two nets never touch, so a fit
    # lies in one pin, the one holding its centre
    landings = grid.drawn([db.Box(x - landing, y - landing, x + landing, y + landing) for x, y in proposed])
    owner = {}                          # crossing (x, y) -> pin
    for fit in landings.inside(sum(li1.values(), db.Region())).each():
        x, y = centre(fit)
        pins = proposed[x, y]
        owner[x, y] = pins[0] if len(pins) == 1 else next(
            pin for pin in pins if any(polygon.inside(db.Point(x, y)) for polygon in li1[pin].each()))
    if not owner:
        return points
    mcons = view.region(name, "mcon.drawing")
    cuts = grid.drawn([db.Box(x - half, y - half, x + half, y + half) for x, y in owner])
    cuts = cuts.in_(mcons) + clear_of(cuts.not_in(mcons), mcons, view.dbu(T.MCON_SPACE))
    between_edges = db.Region(view.frame(name)).sized(-view.dbu(T.MET1_SPACE / 2), 0, 2)
    met1 = view.region(name, "met1.drawing")
    space = view.dbu(T.MET1_SPACE)
    landed = set()
    for across, along in ((T.MET1_MCON_ENC, T.MET1_MCON_ENC_END), (T.MET1_MCON_ENC_END, T.MET1_MCON_ENC)):
        # one orientation at a time: the two pads of a crossing overlap, and a blocked pad's edges
        # would take the other along in clear_of
        pads = grid.drawn([cut.bbox().enlarged(view.dbu(across), view.dbu(along)) for cut in cuts.each()])
        pads = pads.inside(between_edges)
        clear = {centre(pad) for pad in clear_of(pads, met1, space).each()}
        landed |= clear
        blocked = [pad for pad in pads.each() if centre(pad) not in clear]
        for pin_name in sorted({owner[centre(pad)] for pad in blocked}):
            own = view.nets(name).get(pin_name, {}).get("met1.drawing", db.Region())
            if not own.is_empty():      # met1 of the pin's own net may be touched: try again without it
                mine = grid.drawn([pad for pad in blocked if owner[centre(pad)] == pin_name])
                landed |= {centre(pad) for pad in clear_of(mine, met1 - own, space).each()}
    for x, y in sorted(led_out(view, name, landed, owner, between_edges)):
        points[owner[x, y]].append((round(x * d, 4), round(y * d, 4)))
    return points


def led_out(view, name, crossings, owner, between_edges):
    """The crossings from which a met1 wire leads out in one of four directions: m1.1 wide,
    ACCESS_ESCAPE_WIRES widths long from the crossing plus half a width, inside `between_edges` and
    m1.2 from other nets' met1 (the pin's own met1 may be touched).  One direction and every other
    track at a time, so that no two wires judged together overlap (see clear_of)."""
    half = view.dbu(T.MET1_WIRE / 2)
    reach = view.dbu(T.ACCESS_ESCAPE_WIRES * T.MET1_WIRE) + half
    pitch = {False: view.dbu(view.template.tracks["li1"].x_pitch), True: view.dbu(view.template.tracks["met1"].y_pitch)}
    met1 = view.region(name, "met1.drawing")
    others = {pin: met1 - view.nets(name).get(pin, {}).get("met1.drawing", db.Region())
              for pin in set(owner[c] for c in crossings)}
    space = view.dbu(T.MET1_SPACE)
    out = set()
    for vertical, sign, parity in itertools.product((False, True), (1, -1), (0, 1)):
        wires = {}                      # crossing -> its wire this way
        for x, y in crossings:
            if ((y if vertical else x) // pitch[vertical]) % 2 == parity and (x, y) not in out:
                ends = sorted((0, sign * reach))
                wires[x, y] = (db.Box(x - half, y + ends[0], x + half, y + ends[1]) if vertical
                               else db.Box(x + ends[0], y - half, x + ends[1], y + half))
        for pin in sorted(set(owner[c] for c in wires)):
            mine = {c: w for c, w in wires.items() if owner[c] == pin}
            clear = clear_of(grid.drawn(list(mine.values())).inside(between_edges), others[pin], space)
            open_wires = {box_key(p.bbox()) for p in clear.each()}
            out |= {c for c, wire in mine.items() if box_key(wire) in open_wires}
    return out


def box_key(box):
    return box.left, box.bottom, box.right, box.top


def centre(polygon):
    point = polygon.bbox().center()
    return point.x, point.y


def clear_of(candidates, shapes, space):
    """The candidates (unmerged) that neither touch `shapes` nor come closer than `space` to them
    (Euclidean)."""
    near = candidates.separation_check(shapes, space).first_edges()
    return candidates.not_interacting(shapes).not_interacting(near)
