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


# The kit's own ss Liberty was characterized on the original binned models, whose ss devices are
# slower against tt than those of the combined (continuous) models the bench simulates: its fa_1's
# CIN -> COUT ss/tt delay ratios (1.80 rise, 2.18 fall) are the binned models' (1.84, 2.20 on the kit
# schematic, libs.tech/ngspice), not the combined models' (1.58, 1.66); its falling delays run up to
# 21 % over the bench's at ss.
KIT_SS = pytest.mark.xfail(strict=True, reason="UNMET.md: STA on the kit's ss_100C_1v60 Liberty against the "
                                               "bench's fa_1 (combined vs binned ss models)")
AGREEMENT = [pytest.param(corner, library, marks=[KIT_SS] if (library, corner) == ("kit", "ss_100C_1v60") else [])
             for corner in T.CORNERS for library in ("ours", "kit")]


@pytest.mark.parametrize("corner, library", AGREEMENT)
def test_bench_agrees_with_sta_on_the_liberty(fa_runs, corner, library):
    """The bench's figures within STA_TOLERANCE of STA through the same arcs, for the adders that
    Liberty times (the last buffers always on ours): every single-input edge from the last buffer's
    input (18 per adder: SUM from each input both ways, COUT from each input following it) and
    CIN -> COUT pin to pin, rise and fall."""
    run = fa_runs[corner]
    mine = [a for a in run.agreement if a.library == library]
    adders = {"ours": {"hybrid", "mirror"}, "kit": {"kit"}}[library]
    assert {a.adder for a in mine} == adders
    for adder in adders:
        figures = [a.reference for a in mine if a.adder == adder]
        assert (figures.count("from last buffer input"), figures.count("pin to pin")) == (18, 2)
    off = [(a.adder, a.arc, a.reference, f"STA {a.sta_s * 1e12:.1f} ps, bench {a.bench_s * 1e12:.1f} ps")
           for a in mine if not a.passed]
    assert off == []


def test_scaled_liberty_delay_is_caught_by_the_sta_comparison_only(fa_runs, tmp_path):
    """The hybrid's CIN -> COUT cell_rise table doubled in our Liberty: the STA comparison flags the
    hybrid's rising CIN -> COUT figures (from the last buffer's input and pin to pin) and nothing
    else; the bench itself is untouched."""
    corner = "tt_025C_1v80"
    run = fa_runs[corner]
    ours, theirs = run.sta_liberty
    damaged = fa_bench_damage.liberty_table_scaled(ours, tmp_path / ours.name, fb.ADDERS["hybrid"],
                                                   "COUT", "CIN", "cell_rise", 2.0)
    agreement = fb.sta_agreement(run.adders, fb.sta_delays([damaged, theirs], tmp_path / "sta"))
    newly_off = {(a.adder, a.arc, a.reference) for a in agreement if not a.passed} - \
        {(a.adder, a.arc, a.reference) for a in run.agreement if not a.passed}
    assert newly_off == {("hybrid", "CIN ^ -> COUT ^", reference)
                         for reference in ("from last buffer input", "pin to pin")}
    assert not any(f.unsettled for f in run.adders.values())


@pytest.mark.parametrize("factor, passed", [(1 + fb.STA_TOLERANCE, True), ((1 + fb.STA_TOLERANCE) * 1.0001, False),
                                            (1 - fb.STA_TOLERANCE, True), ((1 - fb.STA_TOLERANCE) * 0.9999, False)])
def test_sta_tolerance_at_its_limit(factor, passed):
    bench_s = 100e-12
    assert fb.ArcAgreement("hybrid", "A ^ -> SUM ^", "from last buffer input", bench_s * factor, bench_s).passed is passed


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


ENERGY_ROW = "energy per operation of the hybrid adder plus its last input buffers, beside fa_1"
DELAY_ROW = "worst delay of the hybrid adder from the last input buffer's input, beside fa_1"
UNMET_GOALS = {("energy", "tt_025C_1v80"): ENERGY_ROW, ("energy", "ss_100C_1v60"): ENERGY_ROW,
               ("worst delay", "tt_025C_1v80"): DELAY_ROW}
GOAL_CASES = [pytest.param(goal, corner, marks=[pytest.mark.xfail(strict=True, reason=f"UNMET.md: {UNMET_GOALS[goal, corner]}")]
                           if (goal, corner) in UNMET_GOALS else [])
              for corner in T.CORNERS for goal in fb.GOALS]


@pytest.mark.parametrize("goal, corner", GOAL_CASES)
def test_hybrid_goal_against_kit_fa_1(fa_runs, corner, goal):
    met, ratio = fa_runs[corner].goal_met(goal), fa_runs[corner].ratio(goal)
    assert met, f"hybrid / kit fa_1 = {ratio:.3f}, goal <= {fb.GOALS[goal]}"
