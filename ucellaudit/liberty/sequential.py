"""The Liberty figures of a flip-flop (CellSpec.kind 'sequential') at a corner, from its benches.

A flop at a corner is three jobs that run side by side with every other deck of the library
(characterize.drive): its clock-to-Q decks, its static and leakage decks (pin power, capacitance,
leakage) and its searches (a reference run, then rounds of setup, hold and pulse-width benches until
every search has its value to RESOLUTION_S; the longest chain of runs, so it starts first).  Each job
is a generator: it yields the ngspice runs it needs next and receives their measurements.  The
benches are in sequential_benches.py, the search in sequential_search.py, the definitions of every
figure in the Liberty header (writer.py).
"""
import itertools
from dataclasses import dataclass, replace

import numpy as np

from ..errors import AuditError
from . import bench
from . import characterize as ch
from .sequential_benches import (CONSTRAINT_SLEWS_NS, FlopLogic, Test,
                                 clock_to_q_figures, clock_to_q_runs, constraint_cases, leakage_run, outcome, slot_runs,
                                 static_figures, static_run, when)
from .sequential_search import BAND, PUSHOUT, Group, Search

# The brackets the searches start from.  A data pin's edge acts where it crosses a gate's threshold,
# within 30 % of the supply of its 50 % point (so within 0.3 of its ramp), and the latch it reaches
# takes less than a clock-to-Q delay to settle: setup and hold lie within +-(the slowest reference
# delay at that clock transition + BRACKET_RAMPS x (both ramps) + BRACKET_MARGIN_S); a clock pulse wider
# than half its ramp plus two such delays (and the margin) always writes the slave.  A bracket that does
# not hold is an AuditError (sequential_search.py).
BRACKET_RAMPS = 0.3
BRACKET_MARGIN_S = 0.1e-9
# A round with fewer than ROUND_TESTS benches spends more on ngspice's start-up than on them: its
# searches then propose up to MAX_POINTS offsets each (the bracket shrinks more a round).
ROUND_TESTS = 40
MAX_POINTS = 7
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")      # the data pin rising, falling
PULSES = {"rise_constraint": "high", "fall_constraint": "low"}  # min_pulse_width tables: the pulse


@dataclass
class FlopTiming:
    """Everything the Liberty says about a flop at a corner (ns, pF, pJ, nW)."""
    cell: str
    clock_to_q: dict             # TABLES -> len(SLEWS_NS) x len(LOADS_PF): clock transition x Q load
    q_power: dict                # rise_power, fall_power -> the same shape
    constraints: dict            # (data pin, 'setup' or 'hold') -> rise_constraint, fall_constraint ->
                                 # len(CONSTRAINT_SLEWS_NS) x len(...): data pin transition x clock transition
    min_pulse_width: dict        # rise_constraint (high pulse), fall_constraint (low) -> per clock transition
    pin_power: dict              # input pin -> rise_power, fall_power -> per transition of SLEWS_NS
    capacitance: dict            # input pin -> capacitance, rise_capacitance, fall_capacitance
    leakage: dict                # `when` -> nW, every state of the inputs and Q
    searches: dict               # statistics: searches, simulated benches, rounds
    seconds: float = 0.0         # wall time of its ngspice runs, summed
    slews: tuple = ch.SLEWS_NS
    loads: tuple = ch.LOADS_PF
    constraint_slews: tuple = CONSTRAINT_SLEWS_NS

    @property
    def cell_leakage(self) -> float:
        return float(np.mean(list(self.leakage.values())))


def _clock_to_q(logic, corner, netlist, where):
    runs = clock_to_q_runs(logic, corner, netlist)
    results = yield [run for run, _, _ in runs]
    figures = {}
    for (_, captures, cls), meas in zip(runs, results):
        figures.update(clock_to_q_figures(where, meas, captures, cls, corner.volts))
    return figures


def _static(logic, corner, netlist, where):
    """Pin power and capacitance (the static deck) and leakage (the leakage deck)."""
    (static, plan), (leak, states) = static_run(logic, corner, netlist), leakage_run(logic, corner, netlist)
    meas, leaked = yield [static, leak]
    power, capacitance = static_figures(where, meas, plan, logic, corner.volts)
    return power, capacitance, {state: -corner.volts * leaked[name] * 1e9 for state, name in states.items()}


def _outcomes(runs, results, where, volts):
    """[(placed test, Outcome)] of slot runs, in the order of their tests."""
    return [(p, outcome(f"{where} {p.test.kind} {p.tag}", p, meas, volts))
            for (_, placed), meas in zip(runs, results) for p in placed]


def _references(logic, corner, netlist, where):
    """{(data state items, q0, clock transition): CLK->Q delay (s)} of every capture state at every
    clock transition of the grid, Q at the search benches' load: the reference the push-out scales."""
    captures = [(logic.items(s), q) for s, q in logic.capture_states()]
    tests = [Test("capture", s, q, 1 - q, slew) for (s, q), slew in itertools.product(captures, CONSTRAINT_SLEWS_NS)]
    runs = slot_runs(tests, logic, corner, netlist, "reference")
    reference = {}
    for p, o in _outcomes(runs, (yield [r for r, _ in runs]), where, corner.volts):
        if o.metric is None:
            raise AuditError(f"{where}: the reference capture {when(dict(p.test.state))} q0={p.test.q0} clock "
                             f"{p.test.clock_slew:g} ns does not switch Q")
        reference[(p.test.state, p.test.q0, p.test.clock_slew)] = o.metric
    return reference


def _groups(logic, corner, reference, where) -> tuple[dict, dict]:
    """The table entries and their searches: ({key: Group}, {id(search): its Test at offset 0}); keys
    (pin, kind, rising, data index, clock index) and ('pulse', high or low, clock index)."""
    groups, templates = {}, {}

    def add(key, name, template, low, high):
        limit = (PUSHOUT - 1) * template.reference if template.switch else BAND * corner.volts
        search = Search(f"{where} {name}", low, high, limit)
        groups.setdefault(key, Group([])).add(search, (template.q0, template.correct))
        templates[id(search)] = template

    slowest = {clock: max(d for (_, _, c), d in reference.items() if c == clock) for clock in CONSTRAINT_SLEWS_NS}
    for case in constraint_cases(logic):
        at_capture = {**case.before, case.pin: int(case.rising)} if case.kind == "setup" else case.before
        for (i, data), (j, clock) in itertools.product(enumerate(CONSTRAINT_SLEWS_NS), repeat=2):
            span = slowest[clock] + BRACKET_RAMPS * (bench.ramp_seconds(data) + bench.ramp_seconds(clock)) \
                + BRACKET_MARGIN_S
            ref = reference[(logic.items(at_capture), case.q0, clock)] if case.switch else 0.0
            template = Test(case.kind, logic.items(case.before), case.q0, case.correct, clock, case.pin, data,
                            reference=ref)
            add((case.pin, case.kind, case.rising, i, j), f"{case.label()} data {data:g} ns clock {clock:g} ns",
                template, -span, span)
    captures = [(logic.items(s), q) for s, q in logic.capture_states()]
    for (state, q0), kind, (j, clock) in itertools.product(captures, ("high", "low"), enumerate(CONSTRAINT_SLEWS_NS)):
        template = Test(kind, state, q0, 1 - q0, clock, reference=reference[(state, q0, clock)])
        add(("pulse", kind, j), f"{kind} pulse {when(dict(state))} q0={q0} clock {clock:g} ns", template,
            0.0, bench.ramp_seconds(clock) / 2 + 2 * slowest[clock] + BRACKET_MARGIN_S)
    return groups, templates


def _rounds(groups, templates, logic, corner, netlist, where):
    """Search rounds until every group is done; returns (benches simulated, rounds)."""
    simulated, rounds = 0, 0
    while True:
        points = max(1, min(MAX_POINTS, ROUND_TESTS // max(1, sum(g.open for g in groups.values()))))
        proposed = [(group, search, replace(templates[id(search)], offset=x))
                    for group in groups.values() for search, x in group.proposals(points)]
        if not proposed:
            return simulated, rounds
        proposed.sort(key=lambda b: (b[2].kind, b[2].clock_slew, b[2].data_slew, b[2].offset))
        runs = slot_runs([t for _, _, t in proposed], logic, corner, netlist, f"search {rounds}")
        found = {}
        for (group, search, _), (_, o) in zip(proposed, _outcomes(runs, (yield [r for r, _ in runs]), where,
                                                                  corner.volts)):
            found.setdefault(id(search), (group, search, []))[2].append(o)
        for group, search, outcomes in found.values():
            group.record(search, outcomes)
        simulated, rounds = simulated + len(proposed), rounds + 1


def _searches(logic, corner, netlist, where):
    """The reference run, then the search rounds: {'constraints': ..., 'min_pulse_width': ..., 'stats': ...}."""
    reference = yield from _references(logic, corner, netlist, where)
    groups, templates = _groups(logic, corner, reference, where)
    simulated, rounds = yield from _rounds(groups, templates, logic, corner, netlist, where)
    size = len(CONSTRAINT_SLEWS_NS)
    constraints = {}
    for key, group in groups.items():
        if key[0] != "pulse":
            pin, kind, rising, i, j = key
            tables = constraints.setdefault((pin, kind), {t: np.full((size, size), np.nan) for t in CONSTRAINT_TABLES})
            tables["rise_constraint" if rising else "fall_constraint"][i, j] = group.value * 1e9
    pulses = {table: np.array([groups[("pulse", kind, j)].value * 1e9 for j in range(size)])
              for table, kind in PULSES.items()}
    stats = {"searches": len(templates), "benches": simulated + len(reference), "rounds": rounds + 1}
    return {"constraints": constraints, "min_pulse_width": pulses, "stats": stats}


def jobs(spec, corner: bench.Corner, netlist, folder) -> list:
    """The characterize.Jobs of a flop at a corner, run in `folder`: clock-to-Q, static, searches (first:
    the longest chain)."""
    logic = FlopLogic.of(spec)
    where = f"{spec.name} {corner.name}"
    return [ch.Job(folder, _clock_to_q(logic, corner, netlist, where)),
            ch.Job(folder, _static(logic, corner, netlist, where)),
            ch.Job(folder, _searches(logic, corner, netlist, where), priority=-np.inf)]


def fold(spec, corner: bench.Corner, results: list, seconds: float) -> FlopTiming:
    """The FlopTiming of a flop from its jobs' results (in the order of jobs())."""
    captures, (pin_power, capacitance, leakage), searched = results
    clock = spec.flop.clock
    shape = (len(ch.SLEWS_NS), len(ch.LOADS_PF))
    tables = {name: np.full(shape, -np.inf) for name in (*ch.TABLES, *ch.POWER_TABLES)}
    clock_rise = pin_power[clock]["rise_power"]
    for (_, q0, i, j), (delay, transition, energy) in captures.items():
        rise = q0 == 0
        figures = {"cell_rise" if rise else "cell_fall": delay, "rise_transition" if rise else "fall_transition":
                   transition, "rise_power" if rise else "fall_power":
                   energy - clock_rise[i] - (ch.LOADS_PF[j] * corner.volts ** 2 if rise else 0.0)}   # pF V^2 = pJ
        for name, value in figures.items():
            tables[name][i, j] = max(tables[name][i, j], value)
    if not np.all(np.isfinite(list(tables.values()))):
        raise AuditError(f"{spec.name} {corner.name}: a clock-to-Q table point has no capture")
    return FlopTiming(spec.name, {k: tables[k] for k in ch.TABLES}, {k: tables[k] for k in ch.POWER_TABLES},
                      searched["constraints"], searched["min_pulse_width"], pin_power, capacitance, leakage,
                      searched["stats"], seconds)
