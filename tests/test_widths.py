"""Area goals of issue 5: each adder's width in sites beside sky130_fd_sc_hd__fa_1 (16 x 2.72 = 20.02 um2)."""
import pytest

from ucellaudit.cells import by_name
from ucellaudit.tech import T

FA_1_KIT_AREA = 16 * 0.46 * 2.72      # sky130_fd_sc_hd__fa_1: 16 unithd sites of 0.46 x 2.72 um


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
