"""The committed Liberty against a fresh characterization (per cell), what each cell must carry,
the comparison's limits on every kind of figure, OpenSTA reading each file, and malformed input.
(The Liberty check, the independent simulation of every entry, and the halved delay that only the
comparison catches: tests/test_liberty_check.py.)"""
import copy
import itertools
import re

import numpy as np
import pytest

from conftest import CASES, REPO
from ucellaudit.cells import by_name
from ucellaudit.drivers import sta
from ucellaudit.errors import AuditError
from ucellaudit.liberty import characterize as ch
from ucellaudit.liberty import reader
from ucellaudit.liberty.boolean import parse
from ucellaudit.liberty.reader import compare, read_liberty
from ucellaudit.liberty.writer import liberty_path
from ucellaudit.tech import T

LIB_DIR = REPO / "library" / "lib"
LOGIC_CELLS = [spec.name for spec in ch.logic_cells()]


@pytest.mark.parametrize("corner", list(T.CORNERS))
@pytest.mark.parametrize("cell", LOGIC_CELLS)
def test_committed_liberty_equals_fresh_characterization(characterized, cell, corner):
    committed = read_liberty(liberty_path(LIB_DIR, corner))
    fresh = read_liberty(characterized(cell)["liberty"][corner])
    assert compare(committed, fresh, cells=[cell]) == []


def senses(spec, output, pin) -> set:
    """The timing senses the function gives (output, pin), from its truth table."""
    expr = parse(spec.functions[output])
    others = [p for p in spec.pins_of("INPUT") if p != pin]
    found = set()
    for bits in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, bits))
        low, high = expr.evaluate({**values, pin: 0}), expr.evaluate({**values, pin: 1})
        if low != high:
            found.add("positive_unate" if high else "negative_unate")
    return found


@pytest.mark.parametrize("corner", list(T.CORNERS))
@pytest.mark.parametrize("spec", ch.logic_cells(), ids=LOGIC_CELLS)
def test_each_cell_carries_both_senses_power_leakage_and_capacitances(spec, corner):
    """A timing group per sense the function gives each (input, output), internal_power per
    (input, output), leakage per input state with their mean, and the capacitances the header
    defines (inputs with a driver: the larger of rise and fall, else their mean)."""
    cell = read_liberty(liberty_path(LIB_DIR, corner)).cells[spec.name]
    inputs = spec.pins_of("INPUT")
    for output in spec.functions:
        pin = cell.pins[output]
        groups = sorted((t.related_pin, t.sense) for t in pin.timings)
        assert groups == sorted((i, s) for i in inputs for s in senses(spec, output, i))
        assert sorted(p.related_pin for p in pin.internal_powers) == sorted(i for i in inputs if senses(spec, output, i))
        assert all(set(p.tables) == {"rise_power", "fall_power"} for p in pin.internal_powers)
        assert pin.capacitances["max_capacitance"] > 0
    states = ["&".join(p if v else f"!{p}" for p, v in zip(inputs, bits))
              for bits in itertools.product((0, 1), repeat=len(inputs))]
    assert sorted(cell.state_leakage) == sorted(states)
    assert cell.leakage == pytest.approx(np.mean(list(cell.state_leakage.values())), abs=1e-6)
    for name in inputs:
        caps = cell.pins[name].capacitances
        rise, fall = caps["rise_capacitance"], caps["fall_capacitance"]
        combined = max(rise, fall) if spec.input_driver else (rise + fall) / 2
        assert caps["capacitance"] == pytest.approx(combined, abs=1.5e-6)


# One figure of each kind the comparison covers: (what, how to reach it in a Library, its floor).
FIGURES = {
    "delay": (lambda c: c.pins["Y"].timing("A").tables["cell_rise"].values, (5, 5), reader.ABS_TOL_NS),
    "transition": (lambda c: c.pins["Y"].timing("A").tables["fall_transition"].values, (6, 6), reader.ABS_TOL_NS),
    "energy": (lambda c: c.pins["Y"].internal_powers[0].tables["rise_power"].values, (6, 6), reader.ABS_TOL_PJ),
}
SCALARS = {
    "rise_capacitance": (lambda c: c.pins["A"].capacitances, "rise_capacitance", reader.ABS_TOL_PF),
    "leakage state": (lambda c: c.state_leakage, "A", reader.ABS_TOL_NW),
    "max_transition": (lambda c: vars(c.pins["A"]), "max_transition", reader.ABS_TOL_NS),
}


def perturbed(library, kind, factor):
    """A copy of `library` with one inverter figure of `kind` moved by `factor` times the comparison's
    limit: 1 % of the larger of the two values, or the floor, whichever is larger."""
    damaged = copy.deepcopy(library)
    reach, at, floor = {**FIGURES, **SCALARS}[kind]
    holder = reach(damaged.cells[f"{T.LIB}_inv_1"])
    value, r = holder[at], reader.REL_TOL
    relative = r * abs(value) / (1 - r * factor) if factor > 0 else r * abs(value)   # the limit after the move
    holder[at] = value + factor * max(relative, floor)
    return damaged


@pytest.mark.parametrize("kind", list(FIGURES) + list(SCALARS))
@pytest.mark.parametrize("factor, caught", [(1.01, True), (-1.01, True), (0.99, False), (-0.99, False)])
def test_comparison_catches_a_figure_just_past_its_limit(kind, factor, caught):
    library = read_liberty(liberty_path(LIB_DIR, "tt_025C_1v80"))
    damaged = perturbed(library, kind, factor)
    differences = compare(library, damaged)
    assert len(differences) == (1 if caught else 0), differences


def test_comparison_keys_timing_groups_by_sense():
    """A timing group whose sense changes is one library's only, and the other's only."""
    library = read_liberty(liberty_path(LIB_DIR, "tt_025C_1v80"))
    damaged = copy.deepcopy(library)
    timing = damaged.cells[f"{T.LIB}_inv_1"].pins["Y"].timing("A")
    timing.sense = "positive_unate"
    assert compare(library, damaged) == [f"{T.LIB}_inv_1/Y timing from A negative_unate: only in committed",
                                         f"{T.LIB}_inv_1/Y timing from A positive_unate: only in fresh"]


@pytest.mark.parametrize("past, caught", [(1e-15, True), (0.0, False), (-1e-15, False)])
def test_deck_check_catches_an_output_not_settled_by_the_end_of_its_window(past, caught):
    """The window must run SETTLED_TRANSITIONS output transitions past the output's 50 % crossing."""
    transition, cross = 0.1e-9, 0.3e-9
    edge = ch.Edge(0, True, 0.0, cross + ch.SETTLED_TRANSITIONS * transition - past)
    if caught:
        with pytest.raises(AuditError, match="has not settled"):
            ch.check_edge("x", edge, 1e-12, cross, transition)
    else:
        ch.check_edge("x", edge, 1e-12, cross, transition)


@pytest.mark.parametrize("transition", [20e-12, 200e-12])      # the 0.5 ps floor rules, then the 1 %
@pytest.mark.parametrize("factor, caught", [(1 + 1e-6, True), (1 - 1e-9, False), (0.9, False)])
def test_deck_check_catches_a_time_step_too_coarse_for_a_transition(transition, factor, caught):
    """The step h may err STEP_ERROR h^2 / transition, at most 1 % of the transition or 0.5 ps."""
    relative, floor = ch.STEP_TOLERANCE
    limit = (max(relative * transition, floor) * transition / ch.STEP_ERROR) ** 0.5
    edge = ch.Edge(0, True, 0.0, 1.0)
    if caught:
        with pytest.raises(AuditError, match="too coarse"):
            ch.check_edge("x", edge, limit * factor, 0.0, transition)
    else:
        ch.check_edge("x", edge, limit * factor, 0.0, transition)


def test_regrid_holds_the_fastest_value_below_the_driver_and_refuses_beyond_its_slowest():
    """Driver-fed tables: linear in the pin transition, clamped below the fastest the driver makes
    (its saturated fast ramps dropped), and no index_1 point past the slowest it reaches."""
    pin = np.array([0.020, 0.019, 0.030, 0.050])           # the second ramp is no slower at the pin
    values = np.array([1.0, 2.0, 3.0, 5.0])
    assert list(ch.regrid(pin, values, (0.010, 0.019, 0.040, 0.050))) == pytest.approx([2.0, 2.0, 4.0, 5.0])
    with pytest.raises(AuditError, match="beyond the slowest pin transition"):
        ch.regrid(pin, values, (0.019, 0.0501))


HYBRID = f"{T.LIB}_fa16_1"
NET_PAST_PF = 0.0001           # 0.1 fF of wire on each driven net: the slowest pin just past max_transition


def hybrid_pin_slews(corner, net_pf, run_dir):
    """OpenSTA on tests/cases/buf_drives_hybrid.v: {pin: (rise, fall) slew ns} at the hybrid's inputs,
    each driven by uca12t_buf_2 alone from the slowest input transition of its table, with `net_pf`
    more on each net; and the max_slew violators."""
    lib = liberty_path(LIB_DIR, corner)
    slowest = read_liberty(lib).cells[f"{T.LIB}_buf_2"].pins["X"].timing("A").tables["rise_transition"].index_1[-1]
    out = sta.run_script(CASES / "buf_drives_hybrid.tcl", run_dir, {
        "LIBERTY": lib, "VERILOG": CASES / "buf_drives_hybrid.v", "INPUT_SLEW_NS": f"{slowest:g}",
        "NET_PF": f"{net_pf:g}"})
    slews = {m[1]: (float(m[2]), float(m[3]))
             for m in re.finditer(r"^adder/(\S+) \^ \S+:(\S+) v \S+:(\S+)$", out, re.M)}
    violators = re.findall(r"^adder/(\S+) .*\(VIOLATED\)$", out, re.M)
    return slews, violators


@pytest.mark.parametrize("corner", list(T.CORNERS))
@pytest.mark.parametrize("cell, net_pf, violated", [(HYBRID, 0.0, False), (HYBRID, NET_PAST_PF, True)])
def test_hybrid_max_transition_is_what_sta_computes_for_its_driver(cell, corner, net_pf, violated, tmp_path):
    """The hybrid's index_1 ends at (its inputs' max_transition is) the slowest transition OpenSTA
    computes at its pins for uca12t_buf_2 alone (within the Liberty's 0.01 ps rounding): no max_slew
    violation; 0.1 fF more on each net (a fanout beyond the named driver alone) is one."""
    spec = by_name(cell)
    assert spec.input_driver == f"{T.LIB}_buf_2"
    library = read_liberty(liberty_path(LIB_DIR, corner)).cells[cell]
    limit = library.pins[spec.pins_of("OUTPUT")[0]].timings[0].tables["cell_rise"].index_1[-1]
    slews, violators = hybrid_pin_slews(corner, net_pf, tmp_path)
    assert sorted(slews) == sorted(spec.pins_of("INPUT"))
    assert {library.pins[p].max_transition for p in slews} == {limit}
    slowest = max(max(pair) for pair in slews.values())
    if violated:
        assert slowest > limit and violators
    else:
        assert limit - 0.00002 <= slowest <= limit and violators == []


def test_pin_charge_is_the_largest_up_to_the_slowest_edge_the_tables_cover():
    """A driven pin's charge: the largest over its edges no slower than max_transition, linear in
    the pin transition between them (the saturated fast end dropped, as in the tables)."""
    pin = np.array([0.020, 0.019, 0.040, 0.080])           # the second edge is no slower at the pin
    charge = np.array([9.0, 5.0, 6.0, 8.0])
    assert ch.largest_up_to(pin, charge, 0.060) == pytest.approx(7.0)
    assert ch.largest_up_to(pin, charge, 0.0295) == pytest.approx(5.5)
    assert ch.largest_up_to(pin, np.array([9.0, 5.0, 8.0, 6.0]), 0.060) == pytest.approx(8.0)


@pytest.mark.parametrize("corner", list(T.CORNERS))
def test_sta_reads_each_liberty_without_error(corner, tmp_path):
    assert sta.read_liberty(liberty_path(LIB_DIR, corner), tmp_path) == []


@pytest.mark.parametrize("case", ["malformed_values.lib", "malformed_unclosed.lib"])
def test_malformed_liberty_is_one_line_naming_the_file(case):
    with pytest.raises(AuditError) as error:
        read_liberty(CASES / case)
    message = str(error.value)
    assert "\n" not in message and message.startswith(f"{CASES / case}: ")
