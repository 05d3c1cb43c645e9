"""Area goals: each adder's width in sites beside sky130_fd_sc_hd__fa_1 (16 x 2.72 = 20.02 um2, issue 5);
each flip-flop's and the tie cell's area no larger than its kit cell's (issue 7: sdfxtp_1 21 sites,
edfxtp_1 24 sites, conb_1 3 sites of 0.46 x 2.72 um; ours at 4.08 um rows: sdff <= 14 sites, edff <= 16)."""
import pytest

from ucellaudit.cells import by_name
from ucellaudit.tech import T

KIT_SITE_AREA = 0.46 * 2.72          # one unithd site of sky130_fd_sc_hd
FA_1_KIT_AREA = 16 * KIT_SITE_AREA    # sky130_fd_sc_hd__fa_1: 16 unithd sites


def area(cell):
    return by_name(cell).width * T.ROW_HEIGHT


@pytest.mark.parametrize("cell", ["uca12t_fa16_1"])
def test_hybrid_fits_ten_sites_and_less_area_than_fa_1(cell):
    assert by_name(cell).sites <= 10
    assert area(cell) < FA_1_KIT_AREA


@pytest.mark.parametrize("cell", ["uca12t_fa_1"])
@pytest.mark.xfail(strict=True, reason="UNMET.md: width of the mirror adder uca12t_fa_1")
def test_mirror_fits_fifteen_sites(cell):
    assert by_name(cell).sites <= 15


@pytest.mark.parametrize("cell, kit_sites, sites", [("uca12t_sdff_1", 21, 14), ("uca12t_edff_1", 24, 16)])
@pytest.mark.xfail(strict=True, reason="UNMET.md: width of the flip-flops uca12t_sdff_1 and uca12t_edff_1")
def test_flip_flop_no_larger_than_its_kit_cell(cell, kit_sites, sites):
    assert by_name(cell).sites <= sites
    assert area(cell) <= kit_sites * KIT_SITE_AREA + 1e-9


@pytest.mark.parametrize("cell", ["uca12t_conb_1"])
@pytest.mark.xfail(strict=True, reason="UNMET.md: width of the tie cell uca12t_conb_1")
def test_tie_cell_no_larger_than_conb_1(cell):
    assert area(cell) <= 3 * KIT_SITE_AREA + 1e-9

