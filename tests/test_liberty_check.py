"""The Liberty check: every entry of the committed Liberty against an independent simulation at a
point off the grid, its gate, the damaged copies it must catch (and no other Liberty check does),
the input driver claim of the pass-transistor adder, and a halved delay that only the comparison
with a fresh characterization catches."""
import pytest

from cases import damage, liberty_damage
from conftest import REPO
from stages import cells_under_test
from ucellaudit.cells import CELLS, by_name
from ucellaudit.drivers import sta
from ucellaudit.liberty.reader import compare, read_liberty
from ucellaudit.signoff import liberty_check
from ucellaudit.signoff.liberty_check import CLAIM_TOLERANCE, TOLERANCES, claim_holds, judge, within
from ucellaudit.tech import T
from ucellaudit.verilog.model import specify_differences, verilog_path

LOGIC = [spec.name for spec in CELLS if spec.kind == "combinational"]
DRIVEN = [spec.name for spec in CELLS if spec.input_driver]


def binate_arc(cell):
    """The first (output, input) of a cell that the input moves both ways (SUM from A), or None."""
    spec = by_name(cell)
    for pin in spec.pins_of("INPUT"):
        senses = {}
        for _, moved in liberty_check.sensitizing_states(spec, pin):
            for output, follows in moved:
                senses.setdefault(output, set()).add(follows)
        for output in spec.pins_of("OUTPUT"):
            if senses.get(output) == {True, False}:
                return output, pin
    return None


BINATE = [cell for cell in LOGIC if binate_arc(cell)]
CORNERS = list(T.CORNERS)
VERILOG = verilog_path(REPO / "library" / "verilog")


@pytest.fixture(scope="session")
def simulations(built, tmp_path_factory, request):
    """{(cell, corner): Simulation} of the logic cells this session tests, every corner."""
    cells = [c for c in LOGIC if c in cells_under_test(request.session)]
    if not cells:
        return {}
    return liberty_check.simulate_library(built[0].parent, tmp_path_factory.mktemp("liberty_check"), cells)


def committed(corner):
    return liberty_check.liberty_path(corner)


def checked(simulations, cell, corner, liberty=None):
    library = read_liberty(liberty or committed(corner))
    return judge(simulations[(cell, corner)], by_name(cell), library.cells[cell])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LOGIC)
def test_every_liberty_entry_matches_the_simulation(simulations, cell, corner):
    check = checked(simulations, cell, corner)
    assert {f.entry for f in check.figures} == set(TOLERANCES)
    assert check.failed == []


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LOGIC)
def test_the_point_lies_off_the_grid(simulations, cell, corner):
    """Every timing and power figure lies inside the table, its load 1 % or more from every grid line,
    and so its transition, where an ideal ramp sets it (a driven pin's transition is measured)."""
    library = read_liberty(committed(corner)).cells[cell]
    table = library.pins[by_name(cell).pins_of("OUTPUT")[0]].timings[0].tables["cell_rise"]
    for f in checked(simulations, cell, corner).figures:
        if f.entry in ("delay", "transition", "energy"):
            for value, index, off in ((f.slew, table.index_1, not by_name(cell).input_driver),
                                      (f.load, table.index_2, True)):
                assert index[0] < value < index[-1], f
                assert not off or min(abs(index - value)) > 0.01 * value, f


@pytest.mark.parametrize("entry", list(TOLERANCES))
def test_gate_passes_at_the_tolerance_and_fails_just_past_it(entry):
    relative, floor = TOLERANCES[entry]
    simulated = 1.0 if not floor else 1000 * floor          # the relative part rules
    assert within(entry, simulated, simulated * (1 + relative))
    assert within(entry, simulated, simulated * (1 - relative))
    assert not within(entry, simulated, simulated * (1 + relative * 1.01))
    assert not within(entry, simulated, simulated * (1 - relative * 1.01))
    if floor:                                               # the floor rules
        small = floor / relative / 10
        assert within(entry, small, small + floor) and within(entry, small, small - floor)
        assert not within(entry, small, small + floor * 1.01)
        assert not within(entry, small, small - floor * 1.01)


def test_claim_gate_passes_at_ten_percent_and_fails_just_past_it():
    for sign in (1, -1):
        assert claim_holds(liberty_check.Figure("delay", "claim", 0.2, 0.2 * (1 + sign * CLAIM_TOLERANCE)))
        assert not claim_holds(liberty_check.Figure("delay", "claim", 0.2, 0.2 * (1 + sign * CLAIM_TOLERANCE * 1.01)))


# ---------------------------------------------------------------- damaged copies


def _figure(check, what):
    (figure,) = [f for f in check.figures if f.what == what]
    return figure


def _square(timing, figure):
    """The four grid points around a figure's point, heaviest first."""
    table = timing.tables["cell_rise"]
    return liberty_damage.square(table.index_1, table.index_2, figure.slew, figure.load)


def delay_value_halved(simulations, cell, corner, out):
    """The heaviest of the four grid values around the point, in the first group's cell_fall."""
    spec, library = by_name(cell), read_liberty(committed(corner)).cells[cell]
    output = spec.pins_of("OUTPUT")[0]
    timing = library.pins[output].timings[0]
    what = f"{output} from {timing.related_pin} {timing.sense} cell_fall"
    point = _square(timing, _figure(checked(simulations, cell, corner), what))[0]
    liberty_damage.table_value_scaled(committed(corner), out, cell, output, timing.related_pin, timing.sense,
                                      "cell_fall", [point], 0.5)
    return {what}


def delay_rise_fall_swapped(simulations, cell, corner, out):
    """cell_rise and cell_fall of the first group exchanged around the point."""
    spec, library = by_name(cell), read_liberty(committed(corner)).cells[cell]
    output = spec.pins_of("OUTPUT")[0]
    timing = library.pins[output].timings[0]
    group = f"{output} from {timing.related_pin} {timing.sense}"
    check = checked(simulations, cell, corner)
    points = {p for edge in ("rise", "fall") for p in _square(timing, _figure(check, f"{group} cell_{edge}"))}
    liberty_damage.rise_fall_swapped(committed(corner), out, cell, output, timing.related_pin, timing.sense,
                                     sorted(points))
    return {f"{group} cell_rise", f"{group} cell_fall"}


def power_rise_fall_swapped(simulations, cell, corner, out):
    """rise_power and fall_power of the first internal_power group exchanged."""
    spec, library = by_name(cell), read_liberty(committed(corner)).cells[cell]
    output = spec.pins_of("OUTPUT")[0]
    related = library.pins[output].internal_powers[0].related_pin
    liberty_damage.power_rise_fall_swapped(committed(corner), out, cell, output, related)
    return {f"{output} from {related} rise_power", f"{output} from {related} fall_power"}


def senses_swapped(simulations, cell, corner, out):
    """The timing senses of the first binate arc (SUM from A) exchanged: figures of those two groups
    fail, and no other.  Which ones depends on the cell (an edge may take as long in both senses)."""
    output, pin = binate_arc(cell)
    liberty_damage.senses_swapped(committed(corner), out, cell, output, pin)
    return set(), {f"{output} from {pin} {sense} {table}" for sense in ("positive_unate", "negative_unate")
                   for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def best_for_worst(simulations, cell, corner, out):
    """Min for max: the group and output edge whose states' delays differ most at the point get the
    best state's delay and transition, by scaling the four grid values around the point by the
    simulated best / worst ratio of each."""
    spec, library = by_name(cell), read_liberty(committed(corner)).cells[cell]
    edges = [e for e in simulations[(cell, corner)].edges if e.probe.kind == "timing"]
    spread = {}
    for output in spec.pins_of("OUTPUT"):
        for timing in library.pins[output].timings:
            for up, edge in ((True, "rise"), (False, "fall")):
                states = [e for e in edges if (e.output, e.probe.pin) == (output, timing.related_pin)
                          and e.output_rising == up and e.follows in liberty_check.SENSES[timing.sense]]
                if len(states) > 1:
                    spread[(output, timing.related_pin, timing.sense, edge)] = states
    (output, related, sense, edge), states = max(
        spread.items(), key=lambda kv: max(e.delay for e in kv[1]) / min(e.delay for e in kv[1]))
    group = f"{output} from {related} {sense}"
    timing = library.pins[output].timing(related, sense)
    points = _square(timing, _figure(checked(simulations, cell, corner), f"{group} cell_{edge}"))
    factors = {f"cell_{edge}": min(e.delay for e in states) / max(e.delay for e in states),
               f"{edge}_transition": min(e.transition for e in states) / max(e.transition for e in states)}
    liberty_damage.tables_scaled(committed(corner), out, cell, output, related, sense, factors, points)
    return {f"{group} cell_{edge}"}, {f"{group} {edge}_transition"}


def capacitance_halved(simulations, cell, corner, out):
    pin = by_name(cell).pins_of("INPUT")[0]
    liberty_damage.capacitance_halved(committed(corner), out, cell, pin)
    return {f"{pin} capacitance"}


def leakage_halved(simulations, cell, corner, out):
    """The largest leakage_power (the state that sets cell_leakage_power) halved."""
    states = read_liberty(committed(corner)).cells[cell].state_leakage
    when = max(states, key=states.get)
    liberty_damage.leakage_halved(committed(corner), out, cell, when)
    return {f"leakage_power when {when}"}


DAMAGES = [(d, c) for d in (delay_value_halved, delay_rise_fall_swapped, power_rise_fall_swapped,
                            best_for_worst, capacitance_halved, leakage_halved) for c in LOGIC
           if d is not best_for_worst or c in BINATE] + [(senses_swapped, c) for c in BINATE]


@pytest.mark.parametrize("damage_of,cell", DAMAGES, ids=[f"{d.__name__}-{c}" for d, c in DAMAGES])
def test_damaged_liberty_is_caught_by_the_liberty_check_only(simulations, damage_of, cell, tmp_path):
    """The damage makes figures of the damaged entry fail, and no other (figures failing on the
    committed file aside); OpenSTA and the specify check, which read the same file, see nothing
    (the comparison with a fresh characterization sees any change)."""
    corner = "tt_025C_1v80"
    damaged = tmp_path / "damaged.lib"
    expected = damage_of(simulations, cell, corner, damaged)
    must, may = expected if isinstance(expected, tuple) else (expected, set())
    before = {f.what for f in checked(simulations, cell, corner).failed}
    failed = {f.what for f in checked(simulations, cell, corner, damaged).failed} - before
    assert failed and must <= failed <= must | may
    assert sta.read_liberty(damaged, tmp_path / "sta") == []
    assert specify_differences(VERILOG, damaged) == []


# ---------------------------------------------------------------- the input driver claim


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DRIVEN)
def test_named_driver_delays_match_the_liberty_within_ten_percent(simulations, cell, corner):
    driver = by_name(cell).input_driver
    claims = [f for f in checked(simulations, cell, corner).claims if f.what.endswith(f"through {driver}")]
    assert claims and [f for f in claims if not claim_holds(f)] == []


# ---------------------------------------------------------------- moved from test_liberty.py


@pytest.mark.parametrize("cell", [f"{T.LIB}_inv_1"])
def test_halved_delay_is_caught_by_the_comparison_only(simulations, characterized, cell, tmp_path):
    """A delay away from the specify point and the Liberty check's grid square: the comparison
    catches it; OpenSTA, the specify check and the Liberty check, which read the same file, do not."""
    corner = "tt_025C_1v80"
    damaged, before, after = damage.liberty_delay_halved(committed(corner), tmp_path / "damaged.lib",
                                                         cell, "Y", "A", "cell_rise", 5, 5)
    differences = compare(read_liberty(damaged), read_liberty(characterized(cell)["liberty"][corner]), cells=[cell])
    assert len(differences) == 1 and differences[0].startswith(f"{cell}/Y from A cell_rise[5,5]:")
    assert sta.read_liberty(damaged, tmp_path / "sta") == []
    assert specify_differences(VERILOG, damaged) == []
    assert ({f.what for f in checked(simulations, cell, corner, damaged).failed}
            == {f.what for f in checked(simulations, cell, corner).failed})
