"""The routed adder block rca4 (issue 5): a hybrid and a mirror 4-bit ripple-carry adder, inputs through
uca12t_buf_2, placed and routed by OpenROAD with taps and fills; the merged GDS clean in Magic and
KLayout DRC and matching in LVS; all 512 input combinations of each adder right on the routed netlist;
the carry delay of 1..4 chained stages of the hybrid, the mirror and the kit's fa_1 at every corner."""
import pytest

from cases import rca4_damage
from ucellaudit.signoff import block, carry_chain, rca4
from ucellaudit.tech import T

CELLS_PER_ADDER = {f"{T.LIB}_buf_2": 9, f"{T.LIB}_fa16_1": 4, f"{T.LIB}_fa_1": 4}   # a, b, cin buffers; stages


@pytest.fixture(scope="session")
def rca4_routed(built, tmp_path_factory):
    """rca4 routed on the freshly built library and signed off: (BlockResult, sign-off reports)."""
    gds, lef = built
    library = block.Library.of_repo()
    library.lef, library.gds_dir = lef, gds.parent
    run_dir = tmp_path_factory.mktemp("rca4")
    result = block.route_block(rca4.BLOCK, run_dir, library)
    return result, block.signoff_block(result, run_dir / "signoff")


@pytest.fixture(scope="session")
def chains(built, tmp_path_factory):
    """The carry chains of every adder at every corner: {corner: CornerChains}."""
    return carry_chain.run_chains(built[0].parent, tmp_path_factory.mktemp("carry_chain"))


def test_rca4_routes_the_adders_with_taps_and_fills_without_violations(rca4_routed):
    result, _ = rca4_routed
    counts = rca4.cell_counts(result.powered_verilog)
    assert counts[f"{T.LIB}_buf_2"] == 2 * CELLS_PER_ADDER[f"{T.LIB}_buf_2"]
    assert counts[f"{T.LIB}_fa16_1"] == counts[f"{T.LIB}_fa_1"] == 4
    assert counts[block.TAP_CELL] == result.figures["taps"] > 0
    assert sum(counts[c] for c in block.FILL_CELLS) == result.figures["fillers"] > 0
    assert result.figures["logic"] == 26 and result.figures["drt_violations"] == 0
    assert 0 < result.figures["logic_area_um2"] < result.figures["core_area_um2"]


def test_rca4_merged_gds_is_drc_clean(rca4_routed):
    _, reports = rca4_routed
    assert reports["magic_drc"].clean, reports["magic_drc"].rules
    assert reports["klayout_drc"].clean, reports["klayout_drc"].rules


def test_rca4_lvs_matches_powered_netlist(rca4_routed):
    _, reports = rca4_routed
    assert reports["lvs"].match, reports["lvs"].reasons


def test_rca4_routed_netlist_adds_all_512_combinations(rca4_routed, tmp_path):
    result, _ = rca4_routed
    sums = rca4.check_sums(result.powered_verilog, tmp_path)
    assert {a: (s.checked, s.wrong) for a, s in sums.items()} == {"hybrid": (512, 0), "mirror": (512, 0)}
    assert all(s.passed for s in sums.values())


def test_cut_carry_is_caught_by_the_sums_on_its_adder_only(rca4_routed, tmp_path):
    """The hybrid's stage 2 takes CIN from VSS: wrong exactly when a[1:0] + b[1:0] + cin carries into it."""
    result, _ = rca4_routed
    damaged = rca4_damage.carry_cut(result.powered_verilog, tmp_path / "cut.pwr.v", "hfa2")
    sums = rca4.check_sums(damaged, tmp_path / "sums")
    carries = sum((a & 3) + (b & 3) + cin >= 4 for a in range(16) for b in range(16) for cin in (0, 1))
    assert (sums["hybrid"].checked, sums["hybrid"].wrong) == (512, carries) and not sums["hybrid"].passed
    assert sums["mirror"].passed


@pytest.mark.parametrize("checked, wrong, passed", [(512, 0, True), (512, 1, False), (511, 0, False),
                                                    (513, 0, False)])
def test_sums_pass_at_the_limit_only(checked, wrong, passed):
    assert rca4.Sums("hybrid", checked, wrong, []).passed is passed


@pytest.mark.parametrize("corner", list(T.CORNERS))
def test_carry_chains_ran_whole(chains, corner):
    """Every adder, edge and stage count timed, and a longer chain always slower."""
    run = chains[corner]
    assert set(run.delays) == {(a, e) for a in carry_chain.ADDERS for e in carry_chain.EDGES}
    for delays in run.delays.values():
        t = [delays[m] for m in carry_chain.STAGES]
        assert 0 < t[0] and all(x < y for x, y in zip(t, t[1:])), t


def test_growth_fit_recovers_eq3_and_the_crossing():
    """Delays made from known terms come back from the fit; the crossing is where the made delays cross."""
    ladder = {m: (40 * m * (m + 1) / 2 - 10 * m + 5) * 1e-12 for m in carry_chain.STAGES}
    linear = {m: (150 * m - 30) * 1e-12 for m in carry_chain.STAGES}
    g = carry_chain.Growth.fit(ladder)
    assert (g.ladder_s, g.stage_s, g.offset_s) == pytest.approx((40e-12, -10e-12, 5e-12), abs=1e-15)
    assert g.worst_residual_s < 1e-15
    assert carry_chain.Growth.fit(linear).ladder_s == pytest.approx(0, abs=1e-15)
    run = carry_chain.CornerChains("tt_025C_1v80", {("hybrid", "rise"): ladder, ("kit", "rise"): linear}, 0.0)
    # 20 m^2 + 10 m + 5 > 150 m - 30 first at m = 7 (6: 785 < 870; 7: 1055 > 1020)
    assert run.crossing("hybrid", "kit", "rise") == 7
    assert run.crossing("kit", "hybrid", "rise") == 1
