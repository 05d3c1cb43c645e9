"""The pin_access check: on-grid access points per signal pin, and the kit rules that decide one.

buf_2's A pin (li1 on the track x = 2.07, crossings y = 0.51 .. 2.21) is the pin under test.
Limits, each at the limit passing and 5 nm past it failing: the template's minimum count (a VPWR
strap coming down over A leaves exactly that many, or one fewer), m1.2 between a pad and other
met1 (the same strap), ct.2 between the mcon and the cell's mcons, the mcon inside the li1 pin
(ct.4), half m1.2 from the cell's side edge, and m1.2 between the met1 lead out of a crossing and
other met1.
"""
import dataclasses

import klayout.db as db
import pytest

from cases import damage_pin_access
from cases.damage_grid import CELL, PIN, layer_shapes, move_pin, redraw_pin
from cases.damage_pin_access import strap
from cases.edits import edit_gds, with_lef
from ucellaudit import gdscell
from ucellaudit.checks import pin_access, run_all
from ucellaudit.checks.view import LibraryView
from ucellaudit.tech import T
from ucellaudit.tech.template import load

TRACK_X = round(T.TRACK_X0 + 4 * T.SITE_WIDTH, 4)     # A's li1 track
CROSSINGS_Y = [round(T.TRACK / 2 + k * T.TRACK, 4) for k in range(1, 7)]   # 0.51 .. 2.21: A's points as built
PAD_HALF_HEIGHT = T.MCON / 2 + T.MET1_MCON_ENC  # the pad laid along the track's crossing met1


def view_of(inputs, template=None):
    return LibraryView.load(template or load(T.LIB), **inputs)


def points_of(inputs, cell=CELL, pin=PIN, template=None):
    return pin_access.access_points(view_of(inputs, template), cell)[pin]


def findings_of(inputs, cell=CELL):
    return [f for f in run_all(view_of(inputs), checks=["pin_access"]) if f.cell == cell]


def test_our_library_has_its_access_points(built):
    gds, lef = built
    assert run_all(view_of({"gds": gds, "lef": lef}), checks=["pin_access"]) == []


def test_the_pin_under_test_as_built(built):
    gds, lef = built
    assert points_of({"gds": gds, "lef": lef}) == [(TRACK_X, y) for y in CROSSINGS_Y]


@pytest.mark.parametrize("lower, kept", [(0.0, 0), (-0.005, -1)], ids=["minimum_left", "one_fewer"])
def test_minimum_access_points(built, tmp_path, lower, kept):
    """A VPWR strap on A's track, down to m1.2 above the pad of the minimum-th crossing (or 5 nm lower)."""
    minimum = load(T.LIB).min_access_points
    bottom = CROSSINGS_Y[minimum - 1] + PAD_HALF_HEIGHT + T.MET1_SPACE + lower
    damaged = strap(built[0], tmp_path, bottom, "strap")
    assert points_of(damaged) == [(TRACK_X, y) for y in CROSSINGS_Y[:minimum + kept]]
    assert bool(findings_of(damaged)) == (kept < 0)


def test_strap_over_the_pin_leaves_no_point(built, tmp_path):
    damaged = damage_pin_access.strap_over_pin(*built, tmp_path)
    found = findings_of(damaged)
    assert [(f.where.split()[:2], f.what.split(" (")[0]) for f in found] == [
        (["PIN", PIN], "0 on-grid access point(s)")]


def test_met1_of_the_own_net_may_be_touched(built, tmp_path):
    """The strap over A: labelled A (apart from the rail) it is the pin's own net; joined to the rail, VPWR's."""
    bottom = T.RAIL_MET1_WIDTH / 2 + T.MET1_SPACE
    assert points_of(strap(built[0], tmp_path, bottom, "own", net=PIN)) == [(TRACK_X, y) for y in CROSSINGS_Y]
    assert points_of(strap(built[0], tmp_path, bottom, "vpwr")) == []


def add_mcon(gds, tmp_path, x0, y0):
    """buf_2 with one more mcon, lower left corner at (x0, y0) micrometres."""
    def edit(layout, cell):
        layer_shapes(cell, "mcon.drawing").insert(db.DBox(x0, y0, x0 + T.MCON, y0 + T.MCON).to_itype(layout.dbu))
    return with_lef(edit_gds(gds, CELL, tmp_path, "mcon", edit), tmp_path)


@pytest.mark.parametrize("gap, kept", [(T.MCON_SPACE, True), (T.MCON_SPACE - 0.005, False)], ids=["ct2", "5nm_closer"])
def test_mcon_spacing(built, tmp_path, gap, kept):
    """An mcon left of the lowest crossing's, `gap` away from it."""
    y = CROSSINGS_Y[0]
    damaged = add_mcon(built[0], tmp_path, TRACK_X - T.MCON / 2 - gap - T.MCON, y - T.MCON / 2)
    assert points_of(damaged) == [(TRACK_X, y) for y in CROSSINGS_Y[0 if kept else 1:]]


def test_an_mcon_already_at_the_crossing(built, tmp_path):
    """It is the access point itself; the next crossing up, 0.17 from it (< ct.2), is lost."""
    y = CROSSINGS_Y[0]
    damaged = add_mcon(built[0], tmp_path, TRACK_X - T.MCON / 2, y - T.MCON / 2)
    assert points_of(damaged) == [(TRACK_X, y) for y in CROSSINGS_Y[:1] + CROSSINGS_Y[2:]]


@pytest.mark.parametrize("raise_top, kept", [(0.0, True), (-0.005, False)], ids=["mcon_inside", "5nm_short"])
def test_mcon_inside_the_pin(built, tmp_path, raise_top, kept):
    """A's top raised to just hold an mcon on the next crossing up (2.55), or 5 nm less."""
    top = CROSSINGS_Y[-1] + T.TRACK + T.MCON / 2 + T.LI1_MCON_ENC + raise_top
    dbu = gdscell.read_layout(built[0]).dbu

    def taller(shape):
        box = shape.bbox()
        return db.Region(db.Box(box.left, box.bottom, box.right, round(top / dbu)))
    damaged = redraw_pin(built[0], tmp_path, "taller", taller)
    extra = [round(CROSSINGS_Y[-1] + T.TRACK, 4)] if kept else []
    assert points_of(damaged) == [(TRACK_X, y) for y in CROSSINGS_Y + extra]


@pytest.mark.parametrize("offset, kept", [(0.0, True), (-0.005, False)], ids=["half_m1_2", "5nm_closer"])
def test_half_spacing_from_the_side_edge(built, tmp_path, offset, kept):
    """li1 tracks moved left so that the narrower pad (m1.4 across) of a crossing on inv_1's A stands
    half m1.2 from the left edge, or 5 nm closer; A widened to the left to hold the mcon there."""
    track = T.MET1_SPACE / 2 + T.MCON / 2 + T.MET1_MCON_ENC + offset
    dbu = gdscell.read_layout(built[0]).dbu

    def wider(shape):
        box = shape.bbox()
        return db.Region(db.Box(round((track - T.MCON / 2) / dbu), box.bottom, box.right, box.top))
    damaged = redraw_pin(built[0], tmp_path, "wider", wider, cell_name="uca12t_inv_1", pin="A")
    template = load(T.LIB)
    moved = dataclasses.replace(template, tracks={**template.tracks,
                                                  "li1": dataclasses.replace(template.tracks["li1"], x_offset=track)})
    points = points_of(damaged, cell="uca12t_inv_1", pin="A", template=moved)
    assert bool(points) == kept


def test_pin_off_its_track_is_left_to_grid(built, tmp_path):
    damaged = move_pin(*built, tmp_path)
    assert PIN not in pin_access.access_points(view_of(damaged), CELL)
    assert findings_of(damaged) == []


def test_kit_library_runs_to_the_end():
    """sky130_fd_sc_hd: every cell is read; the hand-checked finding is among those reported."""
    template = load("sky130_fd_sc_hd")
    view = LibraryView(template, {name: template.inputs[name] for name in ("gds", "lef", "tech_lef")})
    found = run_all(view, checks=["pin_access"])
    assert not [f for f in found if f.rule == "a readable cell"]
    # A2 li1: on the track x = 4.37 only through its 0.17 top bar (y 1.595..1.765), which holds no
    # mcon on a met1 track (1.53, 1.87); at x = 5.29 the bar 5.22..5.39 misses the 0.17 mcon by 15 nm
    assert ("sky130_fd_sc_hd__a21bo_4", "PIN A2 li1 4.025,1.010 .. 5.700,1.765") in {(f.cell, f.where) for f in found}


@pytest.mark.parametrize("closer, kept", [(0.0, True), (0.005, False)], ids=["m1_2", "5nm_closer"])
def test_a_met1_lead_out_of_the_point(built, tmp_path, closer, kept):
    """Floating met1 walls m1.2 (or 5 nm less) beyond the ends of the leads left, up and down from A's
    crossing at y = 1.19; the lead right crosses buf_2's right edge.  The pad stays clear of the walls."""
    x, y = TRACK_X, CROSSINGS_Y[2]
    reach = T.ACCESS_ESCAPE_WIRES * T.MET1_WIRE + T.MET1_WIRE / 2
    gap = T.MET1_SPACE - closer
    walls = [db.DBox(x - reach - gap - T.MET1_WIRE, y - 1.0, x - reach - gap, y + 1.0),
             db.DBox(x - 0.5, y + reach + gap, x + 0.1, y + reach + gap + T.MET1_WIRE),
             db.DBox(x - 0.5, y - reach - gap - T.MET1_WIRE, x + 0.1, y - reach - gap)]

    def edit(layout, cell):
        for wall in walls:
            layer_shapes(cell, "met1.drawing").insert(wall.to_itype(layout.dbu))
    damaged = with_lef(edit_gds(built[0], CELL, tmp_path, "walls", edit), tmp_path)
    assert ((x, y) in points_of(damaged)) == kept
