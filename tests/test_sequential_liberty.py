"""The flip-flops' and the tie cell's Liberty: the committed files against a fresh characterization,
every group sequential_spec.md asks of each cell (read on the fresh Liberty, which the committed one
must equal), and every gate of the characterizer at its limit (pure Python on made-up figures).
(The independent check of every entry: tests/test_flop_check.py.)"""
import itertools

import numpy as np
import pytest

from conftest import REPO
from ucellaudit.cells import by_name
from ucellaudit.errors import AuditError
from ucellaudit.liberty import bench
from ucellaudit.liberty import characterize as ch
from ucellaudit.liberty import sequential_benches as sb
from ucellaudit.liberty import sequential_search as ss
from ucellaudit.liberty import reader
from ucellaudit.liberty.reader import compare, read_liberty
from ucellaudit.liberty.writer import liberty_path
from ucellaudit.tech import T

LIB_DIR = REPO / "library" / "lib"
FLOPS = [f"{T.LIB}_sdff_1", f"{T.LIB}_edff_1"]
TIE = f"{T.LIB}_conb_1"
CORNERS = list(T.CORNERS)
R = ss.RESOLUTION_S


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS + [TIE])
def test_committed_liberty_equals_fresh_characterization(characterized, cell, corner):
    committed = read_liberty(liberty_path(LIB_DIR, corner))
    fresh = read_liberty(characterized(cell)["liberty"][corner])
    assert compare(committed, fresh, cells=[cell]) == []


def states(pins) -> list[str]:
    return ["&".join(p if v else f"!{p}" for p, v in zip(pins, bits))
            for bits in itertools.product((0, 1), repeat=len(pins))]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_each_flop_carries_every_group_of_the_spec(characterized, cell, corner):
    """ff (and test_cell with signal_type on a scan flop), setup and hold with rise and fall constraints
    on every data pin, min_pulse_width high and low on the clock, the clock's and data pins' power, Q's
    clock-to-Q tables and arc power, leakage per state of (inputs, Q) with their mean, capacitances."""
    spec, flop = by_name(cell), by_name(cell).flop
    lib = read_liberty(characterized(cell)["liberty"][corner]).cells[cell]
    assert (lib.ff.state, lib.ff.clocked_on, lib.ff.next_state) == (("IQ", "IQ_N"), flop.clock, flop.next_state)
    data = [p for p in spec.pins_of("INPUT") if p != flop.clock]
    clock = lib.pins[flop.clock]
    assert clock.clock and clock.timing(flop.clock, timing_type="min_pulse_width").tables.keys() == \
        {"rise_constraint", "fall_constraint"}
    for name in spec.pins_of("INPUT"):
        pin = lib.pins[name]
        caps = pin.capacitances
        assert caps["capacitance"] == pytest.approx((caps["rise_capacitance"] + caps["fall_capacitance"]) / 2,
                                                    abs=1.5e-6)
        assert [(p.related_pin, set(p.tables)) for p in pin.internal_powers] == [("", {"rise_power", "fall_power"})]
    for name in data:
        pin = lib.pins[name]
        assert pin.nextstate_type == flop.nextstate_type(name)
        for kind in ("setup_rising", "hold_rising"):
            assert set(pin.timing(flop.clock, timing_type=kind).tables) == {"rise_constraint", "fall_constraint"}
    q = lib.pins[flop.output]
    assert q.function == "IQ"
    arc = q.timing(flop.clock, "non_unate", "rising_edge")
    assert set(arc.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert [(p.related_pin, set(p.tables)) for p in q.internal_powers] == [(flop.clock, {"rise_power", "fall_power"})]
    assert sorted(lib.state_leakage) == sorted(states(spec.pins_of("INPUT") + [flop.output]))
    assert lib.leakage == pytest.approx(np.mean(list(lib.state_leakage.values())), abs=1e-6)
    if flop.test_next_state:
        assert lib.test_cell.ff.next_state == flop.test_next_state
        assert {p: t for p, t in lib.test_cell.signal_types.items() if t} == {
            flop.scan_in: "test_scan_in", flop.scan_enable: "test_scan_enable", flop.output: "test_scan_out"}
    else:
        assert lib.test_cell is None


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", [TIE])
def test_tie_cell_carries_its_functions_and_leakage(characterized, cell, corner):
    """Its outputs' functions and one leakage figure, no state; both its devices conduct with no
    voltage across them, so it leaks next to nothing (but never less than nothing)."""
    lib = read_liberty(characterized(cell)["liberty"][corner]).cells[cell]
    assert {name: pin.function for name, pin in lib.pins.items()} == by_name(cell).functions
    assert lib.leakage >= -reader.ABS_TOL_NW and not lib.state_leakage


# ---------------------------------------------------------------- the gates at their limits
VOLTS = 1.25                   # the 10 % band, 0.125 V, and the rails plus or minus it are exact in binary


@pytest.mark.parametrize("cross, passed", [(1e-9, True), (1e-9 + 1e-15, False), (1e-9 - 1e-15, True)])
def test_switch_passes_no_later_than_the_pushed_out_limit(cross, passed):
    assert ss.switch_passes(cross, 1e-9, VOLTS, 1, VOLTS) is passed


@pytest.mark.parametrize("correct", [0, 1])
@pytest.mark.parametrize("beyond, passed", [(0.0, True), (1e-9, False), (-1e-9, True)])
@pytest.mark.parametrize("side", [-1, 1])       # Q short of its rail, or past it
def test_switch_ends_within_the_band_of_its_rail(correct, beyond, passed, side):
    end = correct * VOLTS + side * (ss.BAND * VOLTS + beyond)
    assert ss.switch_passes(0.0, 1e-9, end, correct, VOLTS) is passed


@pytest.mark.parametrize("beyond, passed", [(0.0, True), (1e-9, False), (-1e-9, True)])
def test_stay_never_leaves_the_band(beyond, passed):
    assert ss.stay_passes(ss.BAND * VOLTS + beyond, VOLTS) is passed


@pytest.mark.parametrize("current", [sb.SETTLED_CURRENT_A, -sb.SETTLED_CURRENT_A])
@pytest.mark.parametrize("factor, caught", [(1 + 1e-9, True), (1.0, False)])
def test_a_step_not_settled_is_an_error(current, factor, caught):
    if caught:
        with pytest.raises(AuditError, match="not settled"):
            sb.settled("x", current * factor)
    else:
        sb.settled("x", current * factor)


def bench_passing_from(boundary):
    return lambda x: ss.Outcome(x, x >= boundary, None)


def searched(search, bench_of):
    while not search.done:
        search.record([bench_of(x) for x in search.proposals()])
    return search


@pytest.mark.parametrize("boundary", [-123.4567e-12, 0.0, 1e-12, 333.3e-12])
def test_search_ends_within_its_resolution_above_the_boundary(boundary):
    search = searched(ss.Search("x", -1e-9, 1e-9, 1.0), bench_passing_from(boundary))
    assert search.low < boundary <= search.value <= search.low + R
    assert search.low_seen and search.high_seen


@pytest.mark.parametrize("width, done", [(R, True), (R * (1 + 1e-6), False)])
def test_search_is_done_at_its_resolution(width, done):
    search = ss.Search("x", -1e-9, 1e-9, 1.0)
    search.record([ss.Outcome(0.0, False), ss.Outcome(width, True)])
    assert search.done is done


@pytest.mark.parametrize("boundary, end", [(-2e-9, "low end passes"), (2e-9, "high end fails")])
def test_search_whose_bracket_does_not_hold_is_an_error_naming_it(boundary, end):
    with pytest.raises(AuditError, match=f"uca12t_x D rise: the bracket .* does not hold: its {end}"):
        searched(ss.Search("uca12t_x D rise", -1e-9, 1e-9, 1.0), bench_passing_from(boundary))


def test_search_still_open_after_its_rounds_is_an_error():
    search = ss.Search("x", -1e-9, 1e-9, 1.0)
    with pytest.raises(AuditError, match=f"after {ss.MAX_ROUNDS} rounds"):
        for _ in range(ss.MAX_ROUNDS):
            search.record([ss.Outcome(search.low + R / 4, False)])      # creeps up a quarter step a round


def test_search_value_is_the_smallest_pass_above_every_fail():
    """Noise near the boundary: a pass below a fail does not count."""
    search = ss.Search("x", -1e-9, 1e-9, 1.0)
    search.record([ss.Outcome(0.0, True), ss.Outcome(1e-12, False), ss.Outcome(2e-12, True), ss.Outcome(1.2e-12, True)])
    assert (search.low, search.high) == (1e-12, 1.2e-12)


def test_search_estimate_interpolates_the_metric_log_linearly():
    """Outcomes on both sides of the limit: the estimate where log(metric) reaches log(limit)."""
    search = ss.Search("x", -1e-9, 1e-9, 4.0)
    search.record([ss.Outcome(10e-12, True, 2.0), ss.Outcome(0.0, False, 8.0)])
    assert search.estimate() == pytest.approx(5e-12)
    assert search.proposals() == pytest.approx([5e-12 - R / 2, 5e-12 + R / 2])


@pytest.mark.parametrize("follower, stopped", [(10e-12, True), (11e-12, False)])
def test_group_follower_stops_at_or_below_its_leader_or_searches_on(follower, stopped):
    """Alike searches: the follower is simulated at its leader's value; at or below it, it stops."""
    group = ss.Group([])
    leader, other = ss.Search("a", -1e-9, 1e-9, 1.0), ss.Search("b", -1e-9, 1e-9, 1.0)
    group.add(leader, (0, 1))
    group.add(other, (0, 1))
    benches = {id(leader): bench_passing_from(10e-12 - R / 3), id(other): bench_passing_from(follower - R / 3)}
    while not group.done:
        proposed = group.proposals()
        for search in {id(s): s for s, _ in proposed}.values():
            group.record(search, [benches[id(search)](x) for s, x in proposed if s is search])
    assert other.stopped is stopped
    assert group.value == pytest.approx(max(leader.value, follower), abs=R)


def test_a_pulse_narrower_than_its_ramps_turns_where_they_meet():
    """Rise from 0 at 1 ns, fall from 1.5 ns, 2.5 ns ramps: they meet at 2.5 ns, 60 % of the supply;
    the two 50 % crossings lie w = 0.5 ns apart."""
    ramp_ns = (2.5 * (bench.SLEW_HIGH - bench.SLEW_LOW))
    points = sb.pwl_points(0, [(1e-9, ramp_ns), (1.5e-9, ramp_ns)], 1.8)
    assert np.ravel(points) == pytest.approx(np.ravel([(0.0, 0.0), (1e-9, 0.0), (2.5e-9, 1.08), (4e-9, 0.0)]))


def test_capture_states_and_constraint_cases_of_the_enable_flop():
    """uca12t_edff_1: capture with DE = 1 only; DE falling for setup and rising for hold keep Q."""
    logic = sb.FlopLogic.of(by_name(f"{T.LIB}_edff_1"))
    assert logic.capture_states() == [({"D": 0, "DE": 1}, 1), ({"D": 1, "DE": 1}, 0)]
    stays = sorted(c.label() for c in sb.constraint_cases(logic) if not c.switch)
    assert stays == ["hold DE rise !D q0=1", "hold DE rise D q0=0", "setup DE fall !D q0=1", "setup DE fall D q0=0"]


@pytest.mark.parametrize("past, caught", [(1e-15, True), (0.0, False), (-1e-15, False)])
@pytest.mark.parametrize("side", ["start", "end"])
def test_clock_to_q_transition_must_lie_inside_its_fine_steps(past, caught, side):
    """Q's 20-80 % (taken as its 50 % crossing +- its transition) must lie where the fine time steps
    of its load class are."""
    cls = sb.CLOCK_TO_Q_CLASSES[0]
    edge = ch.Edge(0, True, 1e-9, 20e-9)                     # a long window: Q settles in it
    transition = 20e-12
    start, end = sb.fine_span(edge, cls)
    cross = end - transition + past if side == "end" else start + transition - past
    meas = {"at": 0.0, "bt": 0.0, "xt": 1e-9, "yt": cross, "tt": transition, "et": 0.0}
    figures = lambda: sb.clock_to_q_figures("x", meas, [("t", {"D": 0}, 0, 0, 0, edge)], cls, 1.8)
    if caught:
        with pytest.raises(AuditError, match="outside the fine time steps"):
            figures()
    else:
        figures()
