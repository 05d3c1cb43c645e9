"""The Liberty check of the flip-flops and the tie cell: every entry of the committed Liberty against
an independent simulation at a point off each table's grid, its gates and search, the setup and hold
margin tests, and the damaged copies it must catch (while OpenSTA reads them without a message and
the Verilog model's specify entries read the same values)."""
import numpy as np
import pytest

from cases import flop_liberty_damage
from conftest import REPO
from stages import cells_under_test
from ucellaudit.cells import CELLS, by_name
from ucellaudit.drivers import sta
from ucellaudit.errors import AuditError
from ucellaudit.liberty.reader import read_liberty
from ucellaudit.signoff import flop_check, liberty_check
from ucellaudit.signoff.flop_check import BAND, MAX_WIDENINGS, PUSH_OUT, RESOLUTION, Case, Search
from ucellaudit.signoff.liberty_check import CONSTRAINT_TOLERANCES, within
from ucellaudit.tech import T
from ucellaudit.verilog.model import specify_differences, verilog_path

FLOPS = [spec.name for spec in CELLS if spec.kind == "sequential"]
TIES = [spec.name for spec in CELLS if spec.kind == "tie"]
CORNERS = list(T.CORNERS)
FLOP_ENTRIES = {"delay", "transition", "setup", "hold", "min_pulse_width", "capacitance", "energy", "leakage"}
VERILOG = verilog_path(REPO / "library" / "verilog")


@pytest.fixture(scope="session")
def flop_simulations(built, tmp_path_factory, request):
    """{(cell, corner): FlopSimulation} of the flip-flops and tie cells this session tests, every corner."""
    cells = [c for c in FLOPS + TIES if c in cells_under_test(request.session)]
    if not cells:
        return {}
    return liberty_check.simulate_library(built[0].parent, tmp_path_factory.mktemp("flop_check"), cells)


def committed(corner):
    return liberty_check.liberty_path(corner)


def checked(simulations, cell, corner, liberty=None):
    library = read_liberty(liberty or committed(corner))
    return flop_check.judge(simulations[(cell, corner)], by_name(cell), library.cells[cell])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS + TIES)
def test_every_liberty_entry_matches_the_simulation(flop_simulations, cell, corner):
    check = checked(flop_simulations, cell, corner)
    assert {f.entry for f in check.figures} == (FLOP_ENTRIES if cell in FLOPS else {"leakage"})
    assert [f"{f.what}: simulated {f.simulated:.5g}, Liberty {f.liberty:.5g}" for f in check.failed] == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_setup_and_hold_pass_a_margin_early_and_fail_a_margin_late(flop_simulations, cell, corner):
    margins = checked(flop_simulations, cell, corner).margins
    assert len(margins) == 4 * len(flop_check.data_pins(by_name(cell)))
    assert [f"{m.what}: Liberty {m.liberty:.5f} ns, L + m passes {m.early}, L - m fails {m.late}"
            for m in margins if not m.passed] == []


def _tables(spec, library_cell, points):
    """(table, point, grid positions the Verilog model reads) of every table the check reads."""
    clock, output = spec.flop.clock, spec.flop.output
    found = [(flop_check.timing_of(library_cell, output, "rising_edge").tables[t], points.clock_to_q, [(2, 3)])
             for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    found += [(flop_check.power_of(library_cell, output, clock).tables[t], points.clock_to_q, [])
              for t in ("rise_power", "fall_power")]
    found += [(flop_check.timing_of(library_cell, pin, flop_check.CONSTRAINT_TYPES[kind]).tables[table], point,
               [(0, 0)]) for (pin, kind, table), point in points.constraint.items()]
    found += [(flop_check.timing_of(library_cell, clock, "min_pulse_width").tables[table], (point,), [(0, 0)])
              for table, point in points.min_pulse_width.items()]
    found += [(flop_check.power_of(library_cell, pin).tables[t], (point,), [])
              for pin, point in points.power.items() for t in ("rise_power", "fall_power")]
    return found


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_the_point_lies_off_the_grid(flop_simulations, cell, corner):
    """Each table's point lies inside its grid, 1 % or more from every grid line, and the grid values
    interpolation reads there leave out the ones the Verilog model reads."""
    spec, sim = by_name(cell), flop_simulations[(cell, corner)]
    tables = _tables(spec, read_liberty(committed(corner)).cells[cell], sim.points)
    assert len(tables) == 6 + 4 * len(flop_check.data_pins(spec)) + 2 + 2 * len(spec.pins_of("INPUT"))
    for table, point, specify in tables:
        for value, index in zip(point, (table.index_1, table.index_2)):
            assert index[0] < value < index[-1] and min(abs(index - value)) > 0.01 * value
        assert not set(flop_liberty_damage.around(table, *point)) & set(specify)


@pytest.mark.parametrize("entry", list(CONSTRAINT_TOLERANCES))
def test_gate_passes_at_the_tolerance_and_fails_just_past_it(entry):
    relative, floor = CONSTRAINT_TOLERANCES[entry]
    for simulated in (1000 * floor, -1000 * floor):                # the relative part rules
        for sign in (1, -1):
            assert within(entry, simulated, simulated + sign * relative * abs(simulated))
            assert not within(entry, simulated, simulated + sign * relative * 1.01 * abs(simulated))
    small = floor / relative / 10                                  # the floor rules
    for sign in (1, -1):
        assert within(entry, small, small + sign * floor)
        assert not within(entry, small, small + sign * floor * 1.01)


EVENT_S = flop_check.OPEN_AT_S + flop_check.SETTLED_S + 0.5e-9   # a measured edge, after the bench settled
T_END_S = EVENT_S + 2e-9


def _q(volts, crosses_at, end):
    """A made-up Q rising from 0 to `end` (fraction of the supply), crossing 50 % at `crosses_at` s."""
    t = np.linspace(0, T_END_S, 8001)
    q = np.interp(t, [0, crosses_at - 20e-12, crosses_at + 20e-12, T_END_S],
                  [0, 0.5 * volts - 0.1, 0.5 * volts + 0.1, end * volts])
    return t, q


def test_capture_criterion_at_its_push_out_and_band():
    """Q switching passes by exactly PUSH_OUT x the reference delay and within BAND of its rail,
    and fails just past either; Q that must stay passes inside BAND and fails just outside."""
    volts, event, reference = 1.8, EVENT_S, 200e-12
    switch = Case((("D", 1),), 0, 1, (("D", 1),))
    limit = event + PUSH_OUT * reference
    for crosses_at, end, passes in ((limit - 1e-13, 1.0, True), (limit + 1e-13, 1.0, False),
                                    (event + reference, 1 - BAND * 0.99, True),
                                    (event + reference, 1 - BAND * 1.01, False)):
        assert flop_check.captured(*_q(volts, crosses_at, end), event, volts, switch, reference) == passes
    stay = Case((("D", 0),), 0, 0, None)
    t = np.linspace(0, T_END_S, 8001)
    for peak, passes in ((BAND * 0.99, True), (BAND * 1.01, False)):
        q = np.interp(t, [0, event + 0.1e-9, event + 0.2e-9, event + 0.3e-9, T_END_S], [0, 0, peak * volts, 0, 0])
        assert flop_check.captured(t, q, event, volts, stay, None) == passes


def _search(liberty, margin=0.002, entry="setup"):
    return Search(entry, "D setup_rising rise_constraint", "test", "setup", "D", (), (0.1, 0.1), liberty, margin)


def _run(search, threshold):
    """The search driven by a made-up cell that passes at offsets from `threshold` ns on."""
    while offsets := search.next_offsets():
        search.trials += [(x, x >= threshold) for x in offsets]
    return search


@pytest.mark.parametrize("threshold", [0.1, 0.1019, 0.0981, 0.13, 0.02, 0.1 + 0.002 * 2 ** MAX_WIDENINGS * 0.99])
def test_search_finds_the_threshold_to_its_resolution(threshold):
    """From the Liberty's value 0.1 ns: the first step is the margin test, a side that does not hold
    is widened, and the figure lies within half the resolution of the threshold."""
    search = _run(_search(0.1), threshold)
    assert [x for x, _ in search.trials[:2]] == pytest.approx([0.098, 0.102])
    assert search.margin_test() == (threshold <= 0.102, threshold > 0.098)
    assert abs(search.value - threshold) <= RESOLUTION * 0.002 / 2 + 1e-12


def test_search_past_its_widenings_is_an_error():
    with pytest.raises(AuditError, match="no offset passes"):
        _run(_search(0.1), 0.1 + 0.002 * 2 ** MAX_WIDENINGS * 1.01)
    with pytest.raises(AuditError, match="no offset fails"):
        _run(_search(0.01, entry="min_pulse_width"), 0.0)


# ---------------------------------------------------------------- damaged copies


def _group(search):
    """(pin, timing_type, table) of a search's figure."""
    pin, timing_type, table = search.what.split()
    return pin, timing_type, table


def _searches(simulations, cell, corner, entry):
    return [s for s in simulations[(cell, corner)].searches if s.entry == entry]


def _points(simulations, cell, corner, pin, timing_type, table, point):
    library_cell = read_liberty(committed(corner)).cells[cell]
    return flop_liberty_damage.around(flop_check.timing_of(library_cell, pin, timing_type).tables[table], *point)


def setup_hold_swapped(simulations, cell, corner, out):
    """A data pin's setup_rising and hold_rising tables exchanged around the point (both edges)."""
    pin = flop_check.data_pins(by_name(cell))[0]
    point = simulations[(cell, corner)].points.constraint[(pin, "setup", "rise_constraint")]
    for table in flop_check.EDGES:
        points = _points(simulations, cell, corner, pin, "setup_rising", table, point)
        flop_liberty_damage.tables_swapped(out if table == "fall_constraint" else committed(corner), out, cell,
                                           (pin, "setup_rising", table), (pin, "hold_rising", table), points)
    return {f"{pin} {kind} {table}" for kind in ("setup_rising", "hold_rising") for table in flop_check.EDGES}


def rise_fall_swapped(simulations, cell, corner, out):
    """rise_constraint and fall_constraint exchanged around the point in the constraint group whose
    two differ most."""
    by_what = {s.what: s for entry in ("setup", "hold") for s in _searches(simulations, cell, corner, entry)}
    pin, timing_type, _ = max((_group(s) for s in by_what.values()), key=lambda g: abs(
        by_what[f"{g[0]} {g[1]} rise_constraint"].value - by_what[f"{g[0]} {g[1]} fall_constraint"].value))
    point = by_what[f"{pin} {timing_type} rise_constraint"].transitions
    points = _points(simulations, cell, corner, pin, timing_type, "rise_constraint", point)
    flop_liberty_damage.tables_swapped(committed(corner), out, cell, (pin, timing_type, "rise_constraint"),
                                       (pin, timing_type, "fall_constraint"), points)
    return {f"{pin} {timing_type} {table}" for table in flop_check.EDGES}


def setup_halved(simulations, cell, corner, out):
    """The first data pin's setup rise_constraint halved around the point."""
    search = _searches(simulations, cell, corner, "setup")[0]
    pin, timing_type, table = _group(search)
    points = _points(simulations, cell, corner, pin, timing_type, table, search.transitions)
    flop_liberty_damage.tables_scaled(committed(corner), out, cell, pin, timing_type, {table: 0.5}, points)
    return {search.what}


def clock_to_q_halved(simulations, cell, corner, out):
    """Q's cell_rise halved around the point."""
    spec, library_cell = by_name(cell), read_liberty(committed(corner)).cells[cell]
    output = spec.flop.output
    table = flop_check.timing_of(library_cell, output, "rising_edge").tables["cell_rise"]
    points = flop_liberty_damage.around(table, *simulations[(cell, corner)].points.clock_to_q)
    flop_liberty_damage.tables_scaled(committed(corner), out, cell, output, "rising_edge", {"cell_rise": 0.5}, points)
    return {f"{output} from {spec.flop.clock} rising_edge cell_rise"}


def min_pulse_width_for_max(simulations, cell, corner, out):
    """Min for max: the min_pulse_width table whose capture states' widths differ most gets the
    smallest of them where the Liberty holds the largest (its values around the point scaled by the
    simulated smallest / largest)."""
    widths = {}
    for s in _searches(simulations, cell, corner, "min_pulse_width"):
        widths.setdefault(s.what, []).append(s)
    what, states = max(widths.items(), key=lambda kv: max(s.value for s in kv[1]) / min(s.value for s in kv[1]))
    pin, timing_type, table = what.split()
    points = _points(simulations, cell, corner, pin, timing_type, table, states[0].transitions[1:])
    factor = min(s.value for s in states) / max(s.value for s in states)
    flop_liberty_damage.tables_scaled(committed(corner), out, cell, pin, timing_type, {table: factor}, points)
    return {what}


DAMAGES = [(d, c) for d in (setup_hold_swapped, rise_fall_swapped, setup_halved, clock_to_q_halved,
                            min_pulse_width_for_max) for c in FLOPS]


@pytest.mark.parametrize("damage_of,cell", DAMAGES, ids=[f"{d.__name__}-{c}" for d, c in DAMAGES])
def test_damaged_liberty_is_caught_by_the_flop_check_only(flop_simulations, damage_of, cell, tmp_path):
    """The damage makes the figures of the damaged entries fail, and no other figure fail that passed
    before; OpenSTA reads the damaged file without a message, and the damage changes none of the
    values the Verilog model reads."""
    corner = "tt_025C_1v80"
    damaged = tmp_path / "damaged.lib"
    expected = damage_of(flop_simulations, cell, corner, damaged)
    before = {f.what for f in checked(flop_simulations, cell, corner).failed}
    after = {f.what for f in checked(flop_simulations, cell, corner, damaged).failed}
    assert expected <= after and after - before <= expected
    assert sta.read_liberty(damaged, tmp_path / "sta") == []
    assert specify_differences(VERILOG, damaged) == specify_differences(VERILOG, committed(corner))
