"""The paper's bench beside the kit's fa_1 (ucellaudit/signoff/fa_bench.py, reports/fa_bench.md): it ran
whole, its delays agree with OpenSTA on the Liberty, and the hybrid's goals against fa_1 at each corner."""
import pytest

from cases import fa_bench_damage
from ucellaudit.signoff import fa_bench as fb
from ucellaudit.tech import T

CHANGES = 8 * 7                  # every ordered change between the 8 input states
SINGLE_INPUT_EDGES = {"SUM": 24, "COUT": 12}     # a single-input change always flips SUM, COUT half the time


@pytest.fixture(scope="session")
def fa_runs(built, tmp_path_factory):
    """One bench run per corner on the freshly built library: {corner: CornerRun}."""
    return fb.run_bench(built[0].parent, tmp_path_factory.mktemp("fa_bench"))


@pytest.mark.parametrize("corner", list(T.CORNERS))
def test_bench_ran_whole(fa_runs, corner):
    """56 changes, every output of every adder within 10 % of its rail at the end of every window,
    and every single-input change timed."""
    run = fa_runs[corner]
    assert run.changes == CHANGES
    for fig in run.adders.values():
        assert fig.unsettled == [], f"{fig.cell}: (window, output, V) {fig.unsettled}"
        assert {o: sum(d.output == o for d in fig.delays) for o in fb.OUTPUTS} == SINGLE_INPUT_EDGES
        assert len(fig.energy_j) == 3 and fig.leakage_w > 0


@pytest.mark.parametrize("library", ["ours", "kit"])
@pytest.mark.parametrize("corner", list(T.CORNERS))
def test_bench_agrees_with_sta_on_the_liberty(fa_runs, corner, library):
    """STA within STA_TOLERANCE of the bench on every arc timed by that Liberty: ours for every input
    buffer stage and our adders' arcs, the kit's for its fa_1's arcs."""
    run = fa_runs[corner]
    mine = [a for a in run.agreement if a.library == library]
    expected = {"ours": {(adder, is_adder) for adder in fb.ADDERS for is_adder in (True, False)} - {("kit", True)},
                "kit": {("kit", True)}}[library]
    assert {(a.adder, a.instance.endswith("adder")) for a in mine} == expected
    off = [(a.instance, a.arc, f"STA {a.sta_s * 1e12:.1f} ps, bench {a.bench_s * 1e12:.1f} ps")
           for a in mine if not a.passed]
    assert off == []


def test_scaled_liberty_delay_is_caught_by_the_sta_comparison_only(fa_runs, tmp_path):
    """The hybrid's CIN -> COUT cell_rise table doubled in our Liberty: the STA comparison flags the
    CIN -> COUT rising arcs of the hybrid and nothing else; the bench itself is untouched."""
    corner = "tt_025C_1v80"
    run = fa_runs[corner]
    ours, theirs = run.sta_liberty
    damaged = fa_bench_damage.liberty_table_scaled(ours, tmp_path / ours.name, fb.ADDERS["hybrid"],
                                                   "COUT", "CIN", "cell_rise", 2.0)
    agreement = fb.sta_agreement(run.adders, fb.sta_delays([damaged, theirs], tmp_path / "sta"))
    newly_off = {(a.instance, a.arc) for a in agreement if not a.passed} - \
        {(a.instance, a.arc) for a in run.agreement if not a.passed}
    carry_rise = {(a.instance, a.arc) for a in agreement
                  if a.instance == "hadder" and a.arc.startswith("CIN") and "-> COUT ^" in a.arc}
    assert carry_rise and newly_off == carry_rise
    assert not any(f.unsettled for f in run.adders.values())


@pytest.mark.parametrize("factor, passed", [(1 + fb.STA_TOLERANCE, True), ((1 + fb.STA_TOLERANCE) * 1.0001, False),
                                            (1 - fb.STA_TOLERANCE, True), ((1 - fb.STA_TOLERANCE) * 0.9999, False)])
def test_sta_tolerance_at_its_limit(factor, passed):
    bench_s = 100e-12
    assert fb.ArcAgreement("hybrid", "hadder", "A ^ -> SUM ^", bench_s * factor, bench_s).passed is passed


def _run_of(hybrid: dict, kit: dict) -> fb.CornerRun:
    """A CornerRun holding only the figures the goals read: energy (adder + last) J, worst and carry delays s."""
    figures = {}
    for adder, given in (("hybrid", hybrid), ("mirror", kit), ("kit", kit)):
        delays = [fb.Delay(1, "A", "SUM", True, True, given["worst"], given["worst"])]
        delays += [fb.Delay(2, "CIN", "COUT", rising, rising, given["carry"], given["carry"]) for rising in (True, False)]
        figures[adder] = fb.AdderFigures(adder, fb.ADDERS[adder], delays=delays,
                                         energy_j={"adder+last": given["energy"]})
    return fb.CornerRun("tt_025C_1v80", CHANGES, figures, [], 0.0, [])


@pytest.mark.parametrize("goal", list(fb.GOALS))
@pytest.mark.parametrize("scale, met", [(1.0, True), (1.0001, False), (0.9999, True)])
def test_goal_at_its_limit(goal, scale, met):
    kit = {"energy": 1.0, "worst": 2.0, "carry": 1.0}        # units do not matter; exact ratios
    figure = {"energy": "energy", "worst delay": "worst", "carry rise": "carry", "carry fall": "carry"}[goal]
    hybrid = dict(kit) | {figure: kit[figure] * fb.GOALS[goal] * scale}
    assert _run_of(hybrid, kit).goal_met(goal) is met


@pytest.mark.parametrize("corner", list(T.CORNERS))
@pytest.mark.parametrize("goal", list(fb.GOALS))
def test_hybrid_goal_against_kit_fa_1(fa_runs, corner, goal):
    met, ratio = fa_runs[corner].goal_met(goal), fa_runs[corner].ratio(goal)
    assert met, f"hybrid / kit fa_1 = {ratio:.3f}, goal <= {fb.GOALS[goal]}"
