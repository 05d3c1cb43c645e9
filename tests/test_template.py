"""The rule table's template, and the cells kept inside it: devices in their windows (the audit's
abutment check keeps every shape half the kit's spacing from the cell edge)."""
import math

import pytest

from ucellaudit import gdscell
from ucellaudit.cells import CELLS
from ucellaudit.tech import T

LOGIC = [spec.name for spec in CELLS if spec.kind != "physical"]        # every cell with devices


def test_row_is_twelve_tracks_and_sites_tile_it():
    assert math.isclose(T.ROW_HEIGHT, 4.08) and T.TRACKS_PER_ROW == 12
    assert math.isclose(T.SITE_WIDTH, 0.46)


def test_tap_pitch_follows_the_latchup_formula():
    ideal = 2 * math.sqrt(T.LATCHUP_REACH ** 2 - T.ROW_HEIGHT ** 2)
    pitch = T.tap_pitch_max()
    assert pitch <= ideal - (T.WIDEST_CELL_SITES + T.TAP_SITES) * T.SITE_WIDTH < pitch + T.SITE_WIDTH
    assert math.isclose(pitch / T.SITE_WIDTH, round(pitch / T.SITE_WIDTH))


def _um(region, dbu):
    return region.bbox().to_dtype(dbu)


@pytest.mark.parametrize("cell_name", LOGIC)
def test_devices_sit_in_their_windows(built, cell_name):
    layout = gdscell.read_layout(built[0])
    cell = layout.cell(cell_name)
    diff = gdscell.region(cell, "diff.drawing")
    nwell = gdscell.region(cell, "nwell.drawing")
    ndiff, pdiff = diff - nwell, diff & nwell
    for region, (low, high), w_min in ((ndiff, T.NDIFF_Y, T.NFET_W_MIN), (pdiff, T.PDIFF_Y, T.PFET_W_MIN)):
        assert not region.is_empty()
        for polygon in region.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            assert low - 1e-6 <= box.bottom and box.top <= high + 1e-6
            assert box.height() >= w_min - 1e-6


def test_windows_of_the_table_keep_the_kit_rules():
    """The heights of the table against the kit rules it was laid out by."""
    assert T.NDIFF_Y[1] + T.NWELL_NDIFF_SPACE <= T.NWELL_Y <= T.PDIFF_Y[0] - T.NWELL_PDIFF_ENC
    assert T.NDIFF_Y[1] + T.NSDM_PSDM_ENC <= T.IMPLANT_Y <= T.PDIFF_Y[0] - T.NSDM_PSDM_ENC
    licon_low, licon_high = T.POLY_CONTACT_Y - T.LICON / 2, T.POLY_CONTACT_Y + T.LICON / 2
    assert T.NDIFF_Y[1] + T.LICON_POLY_DIFF_SPACE <= licon_low and licon_high + T.LICON_POLY_PDIFF_SPACE <= T.PDIFF_Y[0]
    assert (T.RAIL_MET1_WIDTH - T.MCON) / 2 >= T.MET1_MCON_ENC_END
    assert T.NDIFF_Y[1] - T.NDIFF_Y[0] >= T.NFET_W_MIN and T.PDIFF_Y[1] - T.PDIFF_Y[0] >= T.PFET_W_MIN


def test_gate_contacts_keep_licon9_from_psdm():
    """licon.9: every poly licon 0.11 from psdm (the kit keeps it in every cell; neither deck checks it)."""
    assert T.POLY_CONTACT_Y + T.LICON / 2 + T.LICON_POLY_PSDM_SPACE <= T.IMPLANT_Y + 1e-9
    assert T.POLY_CONTACT_HIGH2_Y + T.LICON / 2 + T.LICON_POLY_PSDM_SPACE <= T.RAISED_IMPLANT_Y + 1e-9
    assert T.RAISED_IMPLANT_Y + T.NSDM_PSDM_ENC <= T.PDIFF_RAISED_BOTTOM + 1e-9


def test_contact_rows_keep_poly_and_li1_apart():
    """Pads of neighbouring rows keep poly.2; the main row's and the high row's li1 leave a li1 channel."""
    pad = T.POLY_PAD_HEIGHT
    for low, high in ((T.POLY_CONTACT_LOW_Y, T.POLY_CONTACT_Y), (T.POLY_CONTACT_HIGH_Y, T.POLY_CONTACT_HIGH2_Y)):
        assert high - low >= pad + T.POLY_SPACE - 1e-9
    channel = (T.POLY_CONTACT_HIGH_Y - T.LICON / 2) - (T.POLY_CONTACT_Y + T.LICON / 2)
    assert channel >= 2 * T.LI1_SPACE + T.LI1_WIDTH - 1e-9
    assert T.NDIFF_LOW_TOP - T.NDIFF_BOTTOM >= 0.42 - 1e-9         # the low row still takes a 0.42 nfet


def test_licon9_holds_in_every_cell(built):
    """Geometric check of licon.9 on the built cells: poly licons (not over diffusion) 0.11 from psdm."""
    layout = gdscell.read_layout(built[0])
    dbu = layout.dbu
    for spec in CELLS:
        cell = layout.cell(spec.name)
        licon = gdscell.region(cell, "licon1.drawing")
        poly_licon = licon.interacting(gdscell.region(cell, "poly.drawing")) - licon.interacting(
            gdscell.region(cell, "diff.drawing") + gdscell.region(cell, "tap.drawing"))
        psdm = gdscell.region(cell, "psdm.drawing")
        assert (poly_licon & psdm).is_empty(), spec.name
        assert poly_licon.separation_check(psdm, round(T.LICON_POLY_PSDM_SPACE / dbu)).is_empty(), spec.name


def test_diffusion_passes_each_gate_by_the_kit_extension():
    from ucellaudit.pcells import devices
    assert devices.gate_x(0, T.GATE_L) >= T.DIFF_EXT
