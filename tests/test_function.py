"""Function sign-off: every cell, extracted with parasitic C, at tt and ss, against the Verilog model:
combinational cells over every ordered change of their inputs, flip-flops over a clocked sequence
that meets every data state with Q at 0 and at 1, each input driven through the library's weakest
driver; the tie cell's levels under a 10 uA load and the current it holds at the band's edge."""
import dataclasses
import itertools

import pytest

from conftest import REPO
from stages import cells_under_test
from ucellaudit.cells import CELLS, by_name
from ucellaudit.cells.spec import Flop
from ucellaudit.errors import AuditError
from ucellaudit.signoff.clocked_function import capture_sequence, data_pins, visits
from ucellaudit.signoff.function import (TIE_LOAD_A, CellFunction, StateCheck, at_rail, check_function,
                                         holds_tie_load, rail_bounds, state_sequence)
from ucellaudit.tech import T
from ucellaudit.verilog.model import verilog_path

FLOPS = [spec.name for spec in CELLS if spec.kind == "sequential"]
TIES = [spec.name for spec in CELLS if spec.kind == "tie"]


@pytest.fixture(scope="session")
def function_report(built, tmp_path_factory, request):
    """One ngspice run per corner and group (flip-flops, the others) for the cells this session tests."""
    cells = [spec for spec in CELLS if spec.name in cells_under_test(request.session)]
    return check_function(built[0].parent, verilog_path(REPO / "library" / "verilog"),
                          tmp_path_factory.mktemp("function"), cells=cells)


@pytest.mark.parametrize("corner", list(T.CORNERS))
@pytest.mark.parametrize("cell", [spec.name for spec in CELLS])
def test_cell_follows_its_model_at_every_corner(function_report, corner, cell):
    result = next(r for r in function_report.corners[corner] if r.cell == cell)
    failed = [s for s in result.states if not s.passed]
    assert result.passed, failed or result
    spec = by_name(cell)
    if spec.kind == "physical":
        assert result.devices == [] and result.supply_current_a is not None
        return
    if spec.kind == "combinational":
        states = 2 ** len(spec.pins_of("INPUT"))
        assert len(result.states) == 1 + states * (states - 1)
    elif spec.kind == "sequential":
        assert [s.inputs for s in result.states] == capture_sequence(spec)
    else:
        assert len(result.states) == 1 and set(result.edge_currents_a) == set(spec.pins_of("OUTPUT"))
        assert min(result.edge_currents_a.values()) >= TIE_LOAD_A
    low_max, high_min = rail_bounds(T.CORNERS[corner][1])
    assert result.lowest_high >= high_min and result.highest_low <= low_max, \
        f"driven by {result.driver}: lowest high {result.lowest_high} V, highest low {result.highest_low} V"


@pytest.mark.parametrize("inputs", [1, 2, 3])
def test_state_sequence_makes_every_ordered_change_once(inputs):
    sequence = state_sequence(inputs)
    changes = list(zip(sequence, sequence[1:]))
    every = set(itertools.permutations(range(2 ** inputs), 2))
    assert len(changes) == len(every) == {1: 2, 2: 12, 3: 56}[inputs]
    assert set(changes) == every and sequence[0] == sequence[-1] == 0
    assert state_sequence(inputs) == sequence


@pytest.mark.parametrize("cell", FLOPS)
def test_capture_sequence_meets_every_data_state_with_q_at_0_and_1(cell):
    """A first capture that sets the flop whatever it held, then every ordered change of the data
    states: each data state (the edff's holding states too) meets a clock edge with Q 0 and with Q 1."""
    spec = by_name(cell)
    sequence = capture_sequence(spec)
    pins = data_pins(spec)
    states = 2 ** len(pins)
    assert len(sequence) == 2 + states * (states - 1)
    assert visits(spec, sequence) == set(itertools.product(itertools.product((0, 1), repeat=len(pins)), (0, 1)))


@pytest.mark.parametrize("next_state, error", [
    ("D^IQ", "no data state sets the flip-flop"),         # a toggle: every capture depends on Q
    ("D&IQ", "never meets"),                              # cleared once, it never holds a 1
])
def test_capture_sequence_refuses_a_flop_it_cannot_cover(next_state, error):
    spec = dataclasses.replace(by_name(FLOPS[0]), flop=Flop(clock="CLK", next_state=next_state))
    with pytest.raises(AuditError, match=error):
        capture_sequence(spec)


@pytest.mark.parametrize("vdd", [T.CORNERS[c][1] for c in T.CORNERS])
def test_rail_judge_passes_at_ten_percent_and_fails_just_past(vdd):
    low_max, high_min = rail_bounds(vdd)
    assert (low_max, high_min) == pytest.approx((0.1 * vdd, 0.9 * vdd))
    past = 1e-6
    assert at_rail(high_min, 1, vdd) and not at_rail(high_min - past, 1, vdd)
    assert at_rail(low_max, 0, vdd) and not at_rail(low_max + past, 0, vdd)
    assert not at_rail(vdd, 0, vdd) and not at_rail(0.0, 1, vdd)


def tie_result(vdd, high, low, current_hi, current_lo):
    """A tie cell's result with the given HI and LO levels (V) and band-edge currents (A)."""
    levels = {"HI": high, "LO": low}
    state = StateCheck({}, {"HI": 1, "LO": 0}, levels, at_rail(high, 1, vdd) and at_rail(low, 0, vdd))
    return CellFunction(TIES[0], "x", states=[state], edge_currents_a={"HI": current_hi, "LO": current_lo})


# Just past each limit of the tie judge: a nV outside the band, a pA short of the load.
JUST_PAST = {"HI level": -1e-9, "LO level": 1e-9, "HI current": -1e-12, "LO current": -1e-12}


@pytest.mark.parametrize("vdd", [T.CORNERS[c][1] for c in T.CORNERS])
@pytest.mark.parametrize("past, passed", [(0, True), (1, False)])
@pytest.mark.parametrize("where", list(JUST_PAST))
def test_tie_judge_passes_at_its_limits_and_fails_just_past(vdd, where, past, passed):
    """Levels at the band's edges and currents of exactly TIE_LOAD_A pass; just past one of them fails."""
    low_max, high_min = rail_bounds(vdd)
    figures = {"HI level": high_min, "LO level": low_max, "HI current": TIE_LOAD_A, "LO current": TIE_LOAD_A}
    figures[where] += past * JUST_PAST[where]
    result = tie_result(vdd, figures["HI level"], figures["LO level"], figures["HI current"], figures["LO current"])
    assert result.passed == passed
    if where.endswith("current"):
        assert holds_tie_load(figures[where]) == passed
