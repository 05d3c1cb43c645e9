"""Cell sign-off: DRC (Magic full, kit KLayout deck) in context and LVS, clean on every cell;
the kit XOR; the tap pitch proved against latch-up; and the layout damages, each caught by
the check written for it and by no other."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from cases import damage, damage_rails
from conftest import REPO, audit
from stages import cells_under_test
from ucellaudit import kit
from ucellaudit.cells import CELLS, by_name
from ucellaudit.drivers._process import cores
from ucellaudit.signoff.cell import signoff_cell, signoff_library
from ucellaudit.signoff.function import check_function
from ucellaudit.signoff.kit_xor import kit_twins
from ucellaudit.signoff.latchup import prove_tap_pitch
from ucellaudit.tech import T

SCHEMATIC = REPO / "library" / "spice" / "uca12t.spice"
VERILOG = REPO / "library" / "verilog" / "uca12t.v"
DAMAGED_CELL = "uca12t_inv_1"
CELL_NAMES = [spec.name for spec in CELLS]


@pytest.fixture(scope="session")
def signoff(built, tmp_path_factory, request):
    """Sign-off of the cells this session's tests name (a CI stage runs only its own), in parallel."""
    cells = sorted(cells_under_test(request.session) & set(CELL_NAMES))
    results = signoff_library(built[0], SCHEMATIC, tmp_path_factory.mktemp("signoff"), cells=cells)
    return {r.cell: r for r in results}


@pytest.mark.parametrize("cell", CELL_NAMES)
def test_drc_clean_between_taps_and_in_array(signoff, cell):
    reports = signoff[cell].drc
    assert set(reports) == {(tool, ctx) for tool in ("magic", "klayout") for ctx in ("tap", "arr")}
    assert {key: (r.total, r.rules) for key, r in reports.items() if not r.clean} == {}


@pytest.mark.parametrize("cell", CELL_NAMES)
def test_lvs_matches_hand_schematic(signoff, cell):
    assert signoff[cell].lvs.match, signoff[cell].lvs.reasons
    assert signoff[cell].row_lvs.match, signoff[cell].row_lvs.reasons


def test_no_cell_equals_a_kit_cell(built):
    result = kit_twins(built[0], CELL_NAMES)
    assert result.compared > 0 and result.twins == []


def test_kit_xor_finds_a_kit_cell_equal_to_itself():
    result = kit_twins(kit.reference_gds(), ["sky130_fd_sc_hd__inv_1"])
    assert ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_1") in result.twins


def test_tap_pitch_of_the_rule_table_keeps_latchup(built, tmp_path):
    assert prove_tap_pitch(built[0], tmp_path).clean


def test_latchup_rules_bite_without_the_closing_tap(built, tmp_path):
    rules = prove_tap_pitch(built[0], tmp_path, pitch_sites=80, closing_tap=False).rules
    assert {"LU.2", "LU.3"} <= set(rules)


def fired(gds, lef, result):
    """The checks that fire on a damaged library: audit checks plus the cell's sign-off."""
    names = {f.check for f in audit(gds, lef)}
    for (tool, context), report in result.drc.items():
        if not report.clean:
            names.add(f"{tool}_drc")
    if not (result.lvs.match and result.row_lvs.match):
        names.add("lvs")
    return names


LAYOUT_DAMAGES = {
    "rail_narrowed": (lambda gds, out: tuple(damage_rails.rail_notched(gds, out, T.RAIL_MET1_WIDTH / 4, "narrowed",
                                                                        DAMAGED_CELL).values()), {"rails"}),
    "li1_spacing_cut": (lambda gds, out: damage.li1_spacing_cut(gds, DAMAGED_CELL, out), {"magic_drc", "klayout_drc"}),
    "only_contact_removed": (lambda gds, out: damage.only_contact_removed(gds, DAMAGED_CELL, out), {"lvs"}),
}


@pytest.fixture(scope="session")
def damaged(built, tmp_path_factory):
    """Each layout damage planted and signed off, in parallel: {name: (gds, lef, sign-off)}."""
    def plant(name):
        out = tmp_path_factory.mktemp(name)
        made = LAYOUT_DAMAGES[name][0](built[0], out)
        gds, lef = made if isinstance(made, tuple) else (made, built[1])
        return name, (gds, lef, signoff_cell(DAMAGED_CELL, gds, SCHEMATIC, out / "signoff"))
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        return dict(pool.map(plant, LAYOUT_DAMAGES))


@pytest.mark.parametrize("name", LAYOUT_DAMAGES)
def test_layout_damage_caught_by_its_own_check_only(damaged, name):
    gds, lef, result = damaged[name]
    assert fired(gds, lef, result) == LAYOUT_DAMAGES[name][1]


@pytest.mark.parametrize("cell", ["uca12t_fa16_1"])
def test_hybrid_with_an_inner_node_cut_fails_its_model_and_lvs_and_stays_drc_clean(built, tmp_path, cell):
    """X cut between its li1 and its met1 (the mcons removed): the extracted cell no longer follows its
    Verilog model at either corner, LVS fails too, and neither DRC deck nor the audit checks see anything.
    (Cutting BN from the weak inverter's nfet is not enough: X still pulls BN down through Mp2.)"""
    gds_dir = damage.hybrid_node_cut(built[0].parent, tmp_path / "cut")
    function = check_function(gds_dir, VERILOG, tmp_path / "function", cells=[by_name(cell)])
    assert all(not c.passed for results in function.corners.values() for c in results if c.cell == cell)
    result = signoff_cell(cell, gds_dir / built[0].name, SCHEMATIC, tmp_path / "signoff")
    assert all(r.clean for r in result.drc.values())
    assert not result.lvs.match
    assert audit(gds_dir / built[0].name, built[1]) == []


@pytest.mark.parametrize("cell", [f"{T.LIB}_sdff_1"])
def test_sdff_with_d_and_scd_swapped_fails_its_model_and_lvs_and_stays_clean(built, tmp_path, cell):
    """The labels of D and SCD exchanged by code (no shape moves) and the LEF regenerated from that
    GDS: the extracted cell takes SCD where its model takes D and back, so the clocked sequence fails
    the model comparison at both corners; LVS fails (netgen matches pins by name); neither DRC deck
    nor any audit check sees anything (the LEF follows the labels)."""
    gds_dir, lef = damage.pins_swapped(built[0].parent, tmp_path / "swap", cell, ("D", "SCD"))
    function = check_function(gds_dir, VERILOG, tmp_path / "function", cells=[by_name(cell)])
    assert all(not c.passed for results in function.corners.values() for c in results if c.cell == cell)
    result = signoff_cell(cell, gds_dir / built[0].name, SCHEMATIC, tmp_path / "signoff")
    assert all(r.clean for r in result.drc.values())
    assert not result.lvs.match
    assert audit(gds_dir / built[0].name, lef) == []
