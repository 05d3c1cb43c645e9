"""Function sign-off: every cell, extracted with parasitic C, at tt and ss, against the Verilog model
over every ordered change of its inputs, each input driven through the library's weakest driver."""
import itertools

import pytest

from conftest import REPO
from stages import cells_under_test
from ucellaudit.cells import CELLS, by_name
from ucellaudit.signoff.function import at_rail, check_function, rail_bounds, state_sequence
from ucellaudit.tech import T
from ucellaudit.verilog.model import verilog_path


@pytest.fixture(scope="session")
def function_report(built, tmp_path_factory, request):
    """One ngspice run per corner for the cells this session tests."""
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
    if spec.functions:
        states = 2 ** len(spec.pins_of("INPUT"))
        assert len(result.states) == 1 + states * (states - 1)
        low_max, high_min = rail_bounds(T.CORNERS[corner][1])
        assert result.lowest_high >= high_min and result.highest_low <= low_max, \
            f"driven by {result.driver}: lowest high {result.lowest_high} V, highest low {result.highest_low} V"
    else:
        assert result.devices == [] and result.supply_current_a is not None


@pytest.mark.parametrize("inputs", [1, 2, 3])
def test_state_sequence_makes_every_ordered_change_once(inputs):
    sequence = state_sequence(inputs)
    changes = list(zip(sequence, sequence[1:]))
    every = set(itertools.permutations(range(2 ** inputs), 2))
    assert len(changes) == len(every) == {1: 2, 2: 12, 3: 56}[inputs]
    assert set(changes) == every and sequence[0] == sequence[-1] == 0
    assert state_sequence(inputs) == sequence


@pytest.mark.parametrize("vdd", [T.CORNERS[c][1] for c in T.CORNERS])
def test_rail_judge_passes_at_ten_percent_and_fails_just_past(vdd):
    low_max, high_min = rail_bounds(vdd)
    assert (low_max, high_min) == pytest.approx((0.1 * vdd, 0.9 * vdd))
    past = 1e-6
    assert at_rail(high_min, 1, vdd) and not at_rail(high_min - past, 1, vdd)
    assert at_rail(low_max, 0, vdd) and not at_rail(low_max + past, 0, vdd)
    assert not at_rail(vdd, 0, vdd) and not at_rail(0.0, 1, vdd)
