"""Every Liberty entry of the flip-flops and the tie cell against an independent simulation at a
point off each table's grid (sequential_spec.md's definitions).

Independent of the characterizer (ucellaudit/liberty/bench.py, characterize.py, sequential*.py,
writer.py): each flop instance comes from the hand-written template benches/flop_check_flop.sp (the
deck's head and run, and the tie cell's DC instance, from liberty_check's templates), the waveforms
come back through ngspice's wrdata, and every figure, criterion and search is this module's, in
numpy.  Shared with the characterizer: the Liberty reader, the function parser, the C-only Magic
extraction and ngspice with the kit's combined models; with liberty_check: its deck, waveform,
crossing and gate helpers.

A flop instance has its own VPWR source and every input an ideal source.  All instances of a deck
share one time line: a CLK edge writes Q (q0) with the data pins at the first value that gives q0
whatever the stored state, CLK falls (unless the bench keeps it high) as the inputs take the
bench's state, and SETTLED_S later the measured edges follow, aligned on the deck's event time.

The point of each table (table_point): the geometric centre of the grid interval n // 2 .. n // 2 + 1
of each index, inside the grid, far from its lines and from index 0, where the Verilog model reads
the constraint and min_pulse_width tables (a 3-line index: the centre of its upper interval);
clock-to-Q and Q's power at liberty_check's off_grid_point (away from the specify point (2, 3)).
Q's load: the clock-to-Q point's for clock-to-Q and Q's power, BENCH_LOAD_PF elsewhere.

Per cell and corner: the edge runs (each capture state at the clock-to-Q point: delay, transition
and the clock edge's energy; CLK edges that leave Q as it is; data pin edges with CLK low; each
input's charge over CAP_RAMP_NS edges), the leakage run (every state of the inputs and Q, reached by
clocking, its supply current read after LEAKAGE_STOP_S of Gear integration), and the searches of
setup, hold and min_pulse_width in lock-step: one step at a time, every open search's trials in
runs of at most INSTANCES_PER_RUN instances (the first step also holds the reference captures: the
same state with the moving edge far away).  A search starts from the Liberty's value L and the
gate's tolerance there, the margin m = max(5 % x |L|, 2 ps): its first step is the margin test (L + m
must pass, L - m fail); a side that does not hold is widened to L +- 2^k m (k up to MAX_WIDENINGS),
then the bracket is halved until it is no wider than RESOLUTION x m; the figure is its middle.  An
offset passes when Q crosses 50 % towards the right value by PUSH_OUT x the reference delay and ends
within BAND of its rail, or, where Q must stay, never leaves that band.  Setup and hold search all
side states at once (an offset passes when every one passes: the largest over them); min_pulse_width
searches each capture state alone (the figure is their largest).  The tie cell: the supply current
of its DC operating point.
"""
import itertools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..cells import by_name
from ..errors import AuditError
from ..liberty.boolean import parse
from ..tech import T
from .liberty_check import (CONSTRAINT_TOLERANCES, HIGH, LOW, MID, CellCheck, Figure,
                            crossing, deck_head, deck_run, integral, leakage_figures, missing_figure,
                            off_grid_point, port_nets, table_at, template, timed_run, worst_error)

WRITE_RAMP_NS = 0.02        # 20-80 % of the edges that set a bench's state (not measured)
WRITE_AT_S = 0.05e-9        # 50 % of the CLK edge that writes q0
OPEN_AT_S = 1.5e-9          # CLK falls here (master open, slave holding) unless the bench keeps it high,
                            # and the data pins take the bench's state (the slave has long taken q0)
SETTLED_S = 2.0e-9          # no measured ramp starts before OPEN_AT_S + SETTLED_S: after the CLK fall that
                            # opens the master with the data changed, the ss extraction draws 20-40 uA for
                            # 0.6 ns and settles under SETTLED_CURRENT_A within 1.3 ns
SETTLED_CURRENT_A = 0.2e-6  # a bench drawing more than this from VPWR when its first measured ramp starts
                            # has not settled (an energy window would hold the tail of the edge before:
                            # 0.2 uA over 1 ns at 1.8 V is 0.36 fJ, 2 % of a data pin's edge)
STEP_S = 5e-12              # largest step of the edge run: crossings within 0.2 ps, energies within 0.3 %
                            # of 2 ps steps (measured on sdff captures), 2.5 times faster
SEARCH_STEP_S = 10e-12      # largest step of the search runs: the thresholds as with 5 ps steps but for
                            # one resolution step in 3 of sdff's 28 searches per corner (1.3 % at most),
                            # 25 % faster
SETTLE_S = 1e-9             # the edge run, and each energy or charge window, ends this long after its
                            # ramps: the energies are within 0.1 % of their value 1 ns later (sdff at tt)
INSTANCES_PER_RUN = 24      # an edge or search run holds at most this many: its cost per instance grows
                            # with its instances (each adds time points): sdff's 88 first-step benches
                            # took 66 s in one run, 51 s in two, 40 s in four
JUDGE_SETTLE_S = 0.5e-9     # a search run ends this long after its ramps: Q has settled (at ss, 0.3 ns
                            # after the end of the capturing clock ramp)
LEAKAGE_STEP_S = 10e-6      # the leakage run (Gear): largest step, and its end: the stacks' inner nodes
LEAKAGE_STOP_S = 100e-6     # settle slowly (sdff, one state: 2.4 % above this end's current at 1 us, 0.4 % at 10 us)
CAP_RAMP_NS = 0.035         # pin capacitance: the definition's ramp (sequential_spec.md)
BENCH_LOAD_PF = 0.0009      # Q's load where a table has no load index (capacitance, pin power,
                            # constraints, min_pulse_width): the spec's pin-capacitance load
PUSH_OUT = 1.1              # a capture passes when Q crosses 50 % by 1.1 x the reference CLK->Q delay ...
BAND = 0.1                  # ... and ends within 10 % of the supply of the right rail
RESOLUTION = 1 / 4          # a search ends when its bracket is no wider than this fraction of its margin
MAX_WIDENINGS = 10          # a bracket side is widened to L +- 2^k m, k up to this, before an AuditError
SHORTEST_PULSE_NS = 0.001   # a min_pulse_width search tries no narrower pulse


# ---------------------------------------------------------------- the cell's logic


def data_pins(spec) -> list:
    return [p for p in spec.pins_of("INPUT") if p != spec.flop.clock]


def next_state(spec):
    """f(values, q): the flop's next state for data pin values {pin: 0/1} and stored value q."""
    expr = parse(spec.flop.next_state, f"{spec.name} next_state")
    return lambda values, q: expr.evaluate({**values, "IQ": q})


def assignments(pins) -> list[dict]:
    """Every assignment of the pins, binary order, the first pin most significant."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def writer(spec, q: int) -> dict:
    """The first data assignment whose next state is q whatever the stored value."""
    f = next_state(spec)
    return next(a for a in assignments(data_pins(spec)) if f(a, 0) == f(a, 1) == q)


def capture_states(spec) -> list[tuple]:
    """[(data assignment, q0)]: the captures that switch Q, f(S, q0) != q0."""
    f = next_state(spec)
    return [(a, q0) for a in assignments(data_pins(spec)) for q0 in (0, 1) if f(a, q0) != q0]


def held_states(spec) -> list[tuple]:
    """[(data assignment, q0)] with q0 = f(S, q0): a clock edge leaves Q and the latches as they are."""
    f = next_state(spec)
    return [(a, q0) for a in assignments(data_pins(spec)) for q0 in (0, 1) if f(a, q0) == q0]


@dataclass(frozen=True)
class Case:
    """One side state of a constraint search (or one capture state of a min_pulse_width search)."""
    data: tuple                  # ((pin, 0 or 1), ...): every data pin before the measured edges
    q0: int
    correct: int                 # Q after a capture that passes
    reference: tuple | None      # the data of the reference capture (Q switches), None: Q must stay

    @property
    def label(self) -> str:
        return " ".join(f"{p}={v}" for p, v in self.data) + f" q0={self.q0}"


def constraint_cases(spec, pin: str, rising: bool, setup: bool) -> list[Case]:
    """The side states of pin's edge: every assignment S of the other data pins for which the edge
    changes the next state for some q0; that q0 chosen so Q switches if it can (else Q must stay)."""
    f = next_state(spec)
    before, after = (0, 1) if rising else (1, 0)
    cases = []
    for side in assignments([p for p in data_pins(spec) if p != pin]):
        moved = [q for q in (0, 1) if f({**side, pin: before}, q) != f({**side, pin: after}, q)]
        if not moved:
            continue
        correct = {q: f({**side, pin: after if setup else before}, q) for q in moved}
        switching = [q for q in moved if q != correct[q]]
        q0 = switching[0] if switching else moved[0]
        reference = {**side, pin: after if setup else before}
        cases.append(Case(_ordered(spec, {**side, pin: before}), q0, correct[q0],
                          _ordered(spec, reference) if switching else None))
    return cases


def _ordered(spec, values: dict) -> tuple:
    return tuple((p, values[p]) for p in data_pins(spec))


# ---------------------------------------------------------------- the points


def table_point(index) -> float:
    """The geometric centre of the grid interval n // 2 .. n // 2 + 1 (at most the last): inside the
    grid, away from its lines and from index 0; a grid of fewer than 3 lines has no such interval."""
    if len(index) < 3:
        raise AuditError(f"a table index of {len(index)} values leaves no point away from index 0")
    i = min(len(index) // 2, len(index) - 2)
    return float(np.sqrt(index[i] * index[i + 1]))


def timing_of(library_cell, pin: str, timing_type: str):
    """The timing group of `pin` of that type, or None."""
    if pin not in library_cell.pins:
        return None
    found = [t for t in library_cell.pins[pin].timings if t.timing_type == timing_type]
    return found[0] if len(found) == 1 else None


def power_of(library_cell, pin: str, related: str = ""):
    """The internal_power group of `pin` from `related` ("" for an input's own), or None."""
    if pin not in library_cell.pins:
        return None
    found = [g for g in library_cell.pins[pin].internal_powers if g.related_pin == related]
    return found[0] if len(found) == 1 else None


CONSTRAINT_TYPES = {"setup": "setup_rising", "hold": "hold_rising"}
EDGES = {"rise_constraint": True, "fall_constraint": False}


@dataclass(frozen=True)
class Points:
    """Where each entry is simulated: ns and pF; {} where the Liberty has no such table."""
    clock_to_q: tuple                       # (clock transition, load) of Q's tables
    constraint: dict                        # (pin, setup/hold, table) -> (data transition, clock transition)
    min_pulse_width: dict                   # table -> clock transition
    power: dict                             # input -> its transition for its own power tables


def points_of(spec, library_cell) -> Points:
    flop = spec.flop
    arc = timing_of(library_cell, flop.output, "rising_edge")
    clock_to_q = off_grid_point(arc.tables["cell_rise"]) if arc and "cell_rise" in arc.tables else ()
    constraint = {}
    for pin, (kind, timing_type) in itertools.product(data_pins(spec), CONSTRAINT_TYPES.items()):
        timing = timing_of(library_cell, pin, timing_type)
        for table in EDGES:
            if timing and table in timing.tables:
                t = timing.tables[table]
                constraint[(pin, kind, table)] = (table_point(t.index_1), table_point(t.index_2))
    pulse = timing_of(library_cell, flop.clock, "min_pulse_width")
    widths = {table: table_point(pulse.tables[table].index_1) for table in EDGES
              if pulse and table in pulse.tables}
    power = {}
    for pin in spec.pins_of("INPUT"):
        group = power_of(library_cell, pin)
        if group and "rise_power" in group.tables:
            power[pin] = table_point(group.tables["rise_power"].index_1)
    return Points(clock_to_q, constraint, widths, power)


# ---------------------------------------------------------------- benches and decks


def pwl(start: int, ramps: list, volts: float) -> str:
    """The PWL points of an ideal source starting at `start` (0 or 1) that makes `ramps` [(50 % time s,
    20-80 % time ns)], alternately away from and back to its start, in time order: each ramp a straight
    line from rail to rail, and two ramps that overlap (a pulse narrower than its edges) meet where
    their lines cross."""
    lines = [(at, ramp * 1e-9 / (HIGH - LOW)) for at, ramp in ramps]
    corners = {0.0} | {at + side * d / 2 for at, d in lines for side in (-1, 1)}
    corners |= {(a1 / d1 + a2 / d2) / (1 / d1 + 1 / d2) for (a1, d1), (a2, d2) in zip(lines, lines[1:])}
    times = np.unique(np.round(sorted(corners), 15))
    level, rising = np.full(times.shape, float(start)), not start
    for at, d in lines:
        line = np.clip(0.5 + (times - at) / d * (1 if rising else -1), 0, 1)
        level = np.maximum(level, line) if rising else np.minimum(level, line)
        rising = not rising
    return " ".join(f"{t:.6e} {v * volts:.4f}" for t, v in zip(times, level))


@dataclass(frozen=True)
class Bench:
    """One instance of the flop in a deck."""
    key: str
    role: str                    # capture, clock, data, charge, leakage, trial
    state: tuple                 # ((input, 0 or 1), ...): every input before the measured edges
    q0: int                      # Q, written by a CLK edge before them
    edges: tuple = ()            # ((input, 50 % time from the deck's event in s, 20-80 % ns), ...) in time
                                 # order; each pin's edges alternate away from its state and back
    load_pf: float = 0.0         # on Q; 0 leaves Q unloaded

    def starts(self) -> list:
        """When each measured ramp starts, from the deck's event (s)."""
        return [at - ramp * 1e-9 / (HIGH - LOW) / 2 for _, at, ramp in self.edges]

    def ends(self) -> list:
        return [at + ramp * 1e-9 / (HIGH - LOW) / 2 for _, at, ramp in self.edges]


def bench_text(bench: Bench, spec, netlist, volts: float, event_s: float) -> str:
    """The lines of one flop instance, from its template."""
    key, clock, state = bench.key, spec.flop.clock, dict(bench.state)
    write = writer(spec, bench.q0)
    sources = []
    for pin in spec.pins_of("INPUT"):
        if pin == clock:
            start, ramps = 0, [(WRITE_AT_S, WRITE_RAMP_NS)] + ([] if state[pin] else [(OPEN_AT_S, WRITE_RAMP_NS)])
        else:
            start, ramps = write[pin], ([(OPEN_AT_S, WRITE_RAMP_NS)] if write[pin] != state[pin] else [])
        ramps += [(event_s + at, ramp) for p, at, ramp in bench.edges if p == pin]
        sources.append(f"V{key}_{pin.lower()} {key}_{pin.lower()} 0 PWL({pwl(start, ramps, volts)})")
    output = spec.flop.output
    nets = {"VPWR": f"{key}_vpwr", output: f"{key}_{output.lower()}",
            **{p: f"{key}_{p.lower()}" for p in spec.pins_of("INPUT")}}
    edges = ", ".join(f"{p} {at * 1e12:+.2f} ps ({ramp:g} ns)" for p, at, ramp in bench.edges) or "none"
    what = (f"{bench.role}: Q written {bench.q0}, then {' '.join(f'{p}={v}' for p, v in bench.state)}; "
            f"measured edges (50 % from the event): {edges}")
    load = (f"C{key}_{output.lower()} {key}_{output.lower()} 0 {bench.load_pf:.6g}p" if bench.load_pf
            else f"* {output} unloaded")
    return template("flop", prefix="flop_check", key=key, what=what, volts=f"{volts:.3f}",
                    sources="\n".join(sources), ports=port_nets(netlist, nets), cell=netlist.cell, load=load)


def bench_vectors(bench: Bench, spec) -> dict:
    """{quantity: ngspice vector} written for one instance."""
    key, q = bench.key, f"v({bench.key}_{spec.flop.output.lower()})"
    supply = f"i(v{key}_vpwr)"
    if bench.role == "charge":
        return {"charge": f"i(v{key}_{bench.edges[0][0].lower()})"}
    if bench.role in ("clock", "data"):
        return {"supply": supply}
    return {"q": q, "supply": supply}


@dataclass(frozen=True)
class Deck:
    text: str
    files: list                  # its data files (liberty_check.deck_run)
    benches: list
    event_s: float               # the measured edges' time origin


def portions(benches: list) -> list:
    """The benches in as few runs as INSTANCES_PER_RUN allows, of even sizes, in their order."""
    runs = -(-len(benches) // INSTANCES_PER_RUN)
    size, extra = divmod(len(benches), runs)
    bounds = np.cumsum([0] + [size + (k < extra) for k in range(runs)])
    return [benches[a:b] for a, b in zip(bounds, bounds[1:])]


def flop_deck(spec, netlist, corner: str, benches: list, settle_s: float = SETTLE_S, step_s: float = STEP_S,
              gear: bool = False) -> Deck:
    """One deck of flop instances on a shared time line: the event as early as every bench's
    measured ramps allow, the end settle_s after the last of them; Gear integration if `gear`."""
    volts = T.CORNERS[corner][1]
    event = OPEN_AT_S + SETTLED_S + max([0.0] + [-s for b in benches for s in b.starts()])
    stop = event + max([0.0] + [e for b in benches for e in b.ends()]) + settle_s
    columns = [(b.key, q, v) for b in benches for q, v in bench_vectors(b, spec).items()]
    run, files = deck_run(columns, step_s, stop)
    text = "\n".join([deck_head(spec.name, {spec.name: netlist}, corner)]
                     + [bench_text(b, spec, netlist, volts, event) for b in benches]
                     + ([template("gear", prefix="flop_check")] if gear else []) + [run])
    return Deck(text, files, benches, event)


# ---------------------------------------------------------------- measurements


def require_settled(bench: Bench, t, supply, event_s: float, where: str):
    """An AuditError if the bench draws SETTLED_CURRENT_A or more when its first measured ramp starts."""
    start = event_s + min(bench.starts())
    current = float(np.interp(start, t, supply))
    if abs(current) >= SETTLED_CURRENT_A:
        raise AuditError(f"{where}: bench {bench.key} ({bench.role}, {' '.join(f'{p}={v}' for p, v in bench.state)} "
                         f"q0={bench.q0}) still draws {abs(current) * 1e6:.3f} uA when its measured edges start "
                         f"({start * 1e9:.3f} ns); lengthen SETTLED_S")


def edge_integrals(bench: Bench, t, wave, event_s: float) -> list:
    """The integral of `wave` over each measured ramp's window: from its start to the next one's
    (the last to the end of the run)."""
    starts = [event_s + s for s in bench.starts()]
    return [integral(t, wave, a, b) for a, b in zip(starts, starts[1:] + [np.inf])]


def q_edge(t, q, volts: float, rising: bool, clock_s: float) -> tuple:
    """(CLK 50 % to Q 50 % delay, Q's 20-80 % transition) in s, from Q's last edge that way."""
    w = t >= clock_s - 1e-9
    delay = crossing(t[w], q[w], MID * volts, rising) - clock_s
    transition = abs(crossing(t[w], q[w], HIGH * volts, rising) - crossing(t[w], q[w], LOW * volts, rising))
    return delay, transition


def captured(t, q, event_s: float, volts: float, case: Case, reference_s: float | None) -> bool:
    """The criterion: Q crosses 50 % towards the right value by PUSH_OUT x the reference delay and
    ends within BAND of its rail (Q switches), or never leaves that band (Q must stay)."""
    band, target = BAND * volts, case.correct * volts
    w = t >= OPEN_AT_S + SETTLED_S
    if reference_s is None:
        return bool(np.all(np.abs(q[w] - target) <= band))
    if abs(q[-1] - target) > band:
        return False
    try:
        return crossing(t[w], q[w], MID * volts, bool(case.correct)) - event_s <= PUSH_OUT * reference_s
    except ValueError:
        return False


# ---------------------------------------------------------------- searches


@dataclass
class Search:
    """The search of one constraint figure over all its side states at once (an offset passes when
    every case passes: the largest over them), or of one capture state's min_pulse_width: the
    smallest offset (ns) that passes.  Offsets: setup, P's 50 % before CLK's; hold, after it; a
    pulse's width between CLK's 50 % crossings."""
    entry: str                   # setup, hold, min_pulse_width
    what: str                    # the figure, e.g. "D setup_rising rise_constraint"
    where: str                   # cell, corner, figure and states, for messages
    kind: str                    # setup, hold, high, low
    pin: str                     # the pin the offset moves (CLK for a pulse)
    cases: tuple                 # Case: one instance each per offset
    transitions: tuple           # (data, clock) ns at the point
    liberty: float               # ns: the Liberty's value at the point, the seed
    margin: float                # ns: the gate's tolerance at it
    trials: list = field(default_factory=list)   # [(offset ns, every case passed)], in the order run

    def bracket(self) -> tuple:
        """(largest failing offset, smallest passing offset), None for a side not found yet."""
        fails = [x for x, ok in self.trials if not ok]
        passes = [x for x, ok in self.trials if ok]
        lo, hi = max(fails, default=None), min(passes, default=None)
        if lo is not None and hi is not None and lo > hi:
            raise AuditError(f"{self.where}: passes at {hi:.5f} ns but fails at {lo:.5f} ns (not monotone)")
        return lo, hi

    def next_offsets(self) -> list:
        """The offsets of the next step: L -+ m first, then a side widened, then the bracket halved;
        [] when the bracket is no wider than RESOLUTION x m."""
        floor = SHORTEST_PULSE_NS if self.entry == "min_pulse_width" else -np.inf
        liberty, margin = self.liberty, self.margin
        if not self.trials:
            return [max(liberty - margin, floor), liberty + margin]
        lo, hi = self.bracket()
        if hi is None or lo is None:
            widened = sum(1 for x, _ in self.trials if (x > liberty) == (hi is None))
            if widened > MAX_WIDENINGS or (lo is None and min(x for x, _ in self.trials) <= floor):
                side = "passes" if hi is None else "fails"
                raise AuditError(f"{self.where}: no offset {side} within {margin * 2 ** MAX_WIDENINGS:.5f} ns "
                                 f"of the Liberty's {liberty:.5f} ns")
            step = margin * 2 ** widened
            return [liberty + step] if hi is None else [max(liberty - step, floor)]
        return [(lo + hi) / 2] if hi - lo > RESOLUTION * margin * (1 + 1e-9) else []

    @property
    def value(self) -> float:
        lo, hi = self.bracket()
        return (lo + hi) / 2

    def margin_test(self) -> tuple:
        """(L + m passed, L - m failed): the first step."""
        (low, low_ok), (high, high_ok) = sorted(self.trials[:2])
        return high_ok, not low_ok

    def trial_edges(self, offset: float, clock: str) -> tuple:
        """The measured edges of a trial at `offset` ns."""
        data, ramp = self.transitions
        x = offset * 1e-9
        return {"setup": ((self.pin, -x, data), (clock, 0.0, ramp)),
                "hold": ((clock, 0.0, ramp), (self.pin, x, data)),
                "high": ((clock, 0.0, ramp), (clock, x, ramp)),
                "low": ((clock, -x, ramp), (clock, 0.0, ramp))}[self.kind]


def _gate_margin(entry: str, value: float) -> float:
    relative, floor = CONSTRAINT_TOLERANCES[entry]
    return max(relative * abs(value), floor)


def searches_of(spec, library_cell, points: Points, corner: str) -> list:
    """The setup and hold search of every constraint table, the min_pulse_width search of every
    capture state, each seeded with the Liberty's value at its point."""
    clock, f = spec.flop.clock, next_state(spec)
    searches = []
    for (pin, kind, table), (data, ramp) in points.constraint.items():
        liberty = timing_of(library_cell, pin, CONSTRAINT_TYPES[kind]).tables[table].interpolate(data, ramp)
        cases = tuple(constraint_cases(spec, pin, EDGES[table], kind == "setup"))
        what = f"{pin} {CONSTRAINT_TYPES[kind]} {table}"
        where = f"{spec.name} {corner} {what} ({', '.join(c.label for c in cases)})"
        searches.append(Search(kind, what, where, kind, pin, cases, (data, ramp), liberty,
                               _gate_margin(kind, liberty)))
    for table, ramp in points.min_pulse_width.items():
        liberty = timing_of(library_cell, clock, "min_pulse_width").tables[table].interpolate(ramp)
        what = f"{clock} min_pulse_width {table}"
        for data, q0 in capture_states(spec):
            case = Case(_ordered(spec, data), q0, f(data, q0), _ordered(spec, data))
            searches.append(Search("min_pulse_width", what, f"{spec.name} {corner} {what} ({case.label})",
                                   "high" if EDGES[table] else "low", clock, (case,), (0.0, ramp), liberty,
                                   _gate_margin("min_pulse_width", liberty)))
    return searches


def run_searches(spec, netlist, corner: str, searches: list, run_dir: Path) -> float:
    """Every search in lock-step, one ngspice run per step; the first also measures the reference
    captures (the same state, the moving edge far away).  Returns the wall seconds."""
    volts, clock = T.CORNERS[corner][1], spec.flop.clock
    references = sorted({(c.reference, c.q0, s.transitions[1]) for s in searches for c in s.cases
                         if c.reference is not None})
    delays, seconds, step = {}, 0.0, 0
    while todo := [(s, x) for s in searches for x in s.next_offsets()]:
        captures = [Bench(f"r{n}", "capture", data + ((clock, 0),), q0, ((clock, 0.0, ramp),), BENCH_LOAD_PF)
                    for n, (data, q0, ramp) in enumerate(references)] if not step else []
        trials = [(k, case, Bench(f"t{k}_{n}", "trial", case.data + ((clock, int(s.kind == "low")),), case.q0,
                                  s.trial_edges(x, clock), BENCH_LOAD_PF))
                  for k, (s, x) in enumerate(todo) for n, case in enumerate(s.cases)]
        q = {}                                  # bench key -> (time, Q, the deck's event)
        for n, part in enumerate(portions(captures + [b for _, _, b in trials])):
            deck = flop_deck(spec, netlist, corner, part, JUDGE_SETTLE_S, SEARCH_STEP_S)
            (t, waves), wall = timed_run(deck.text, deck.files, Path(run_dir) / f"step{step:02d}_{n}")
            seconds += wall
            for b in part:
                require_settled(b, t, waves[(b.key, "supply")], deck.event_s, f"{spec.name} {corner}")
                q[b.key] = (t, waves[(b.key, "q")], deck.event_s)
        for bench, reference in zip(captures, references):
            delays[reference] = _capture(bench, *q[bench.key], volts, f"{spec.name} {corner}")[0]
        passed = [True] * len(todo)
        for k, case, bench in trials:
            ramp = todo[k][0].transitions[1]
            reference = delays[case.reference, case.q0, ramp] if case.reference is not None else None
            passed[k] &= captured(*q[bench.key], volts, case, reference)
        for (s, x), ok in zip(todo, passed):
            s.trials.append((x, ok))
        step += 1
    return seconds


def _capture(bench: Bench, t, q, event_s: float, volts: float, where: str) -> tuple:
    """(delay s, transition s, Q rising) of a capture bench; an AuditError if Q does not switch."""
    rising = not bench.q0
    try:
        delay, transition = q_edge(t, q, volts, rising, event_s)
    except ValueError as e:
        raise AuditError(f"{where}: the capture {' '.join(f'{p}={v}' for p, v in bench.state)} q0={bench.q0} "
                         f"({event_s * 1e9:.3f} ns, bench {bench.key}): Q does not switch: {e}") from None
    return delay, transition, rising


# ---------------------------------------------------------------- the fixed benches


def edge_benches(spec, points: Points) -> list:
    """Captures at the clock-to-Q point, CLK edges that leave Q, data pin edges with CLK low (each at
    its own power point) and every input's charge benches; two-edge benches make their second edge
    when everything has settled after the slowest first one."""
    clock, pins, count = spec.flop.clock, spec.pins_of("INPUT"), itertools.count()
    ramps = [CAP_RAMP_NS] + list(points.power.values()) + list(points.clock_to_q[:1])
    gap = max(ramps) * 1e-9 / (HIGH - LOW) + SETTLE_S
    benches = []
    if points.clock_to_q:
        ramp, load = points.clock_to_q
        benches += [Bench(f"c{next(count)}", "capture", _ordered(spec, data) + ((clock, 0),), q0,
                          ((clock, 0.0, ramp),), load) for data, q0 in capture_states(spec)]
    for pin, ramp in points.power.items():
        if pin == clock:
            states = [(_ordered(spec, data), q0) for data, q0 in held_states(spec)]
        else:
            others = [p for p in data_pins(spec) if p != pin]
            states = [(_ordered(spec, {**side, pin: 0}), q0) for side in assignments(others) for q0 in (0, 1)]
        benches += [Bench(f"e{next(count)}", "clock" if pin == clock else "data", data + ((clock, 0),), q0,
                          ((pin, 0.0, ramp), (pin, gap, ramp)), BENCH_LOAD_PF) for data, q0 in states]
    benches += [Bench(f"q{next(count)}", "charge", tuple((p, 0) for p in pins), 0,
                      ((pin, 0.0, CAP_RAMP_NS), (pin, gap, CAP_RAMP_NS)), BENCH_LOAD_PF) for pin in pins]
    return benches


def leakage_benches(spec) -> list:
    """One unloaded instance per state of every input and Q."""
    pins = spec.pins_of("INPUT")
    return [Bench(f"l{n}", "leakage", tuple(state.items()), q) for n, (state, q) in
            enumerate((state, q) for state in assignments(pins) for q in (0, 1))]


@dataclass
class Capture:
    """What a capture bench measured."""
    data: tuple
    q0: int
    rising: bool                 # Q's edge
    delay: float                 # ns
    transition: float            # ns
    energy: float                # pJ: the clock edge's, C_load Vdd^2 included when Q rises


def measure_edges(spec, deck: Deck, waves, volts: float) -> dict:
    """Captures, the CLK edges' and data pins' energies and every input's charges of the edge run."""
    t, waves = waves
    captures, edges, charges = [], [], {}
    for b in deck.benches:
        if b.role != "charge":
            require_settled(b, t, waves[(b.key, "supply")], deck.event_s, spec.name)
        if b.role == "capture":
            delay, transition, rising = _capture(b, t, waves[(b.key, "q")], deck.event_s, volts, spec.name)
            energy = -volts * edge_integrals(b, t, waves[(b.key, "supply")], deck.event_s)[0]
            captures.append(Capture(b.state[:-1], b.q0, rising, delay * 1e9, transition * 1e9, energy * 1e12))
        elif b.role == "charge":
            charges[b.edges[0][0]] = tuple(abs(c) / volts * 1e12 for c in
                                           edge_integrals(b, t, waves[(b.key, "charge")], deck.event_s))
        else:
            rise, fall = (-volts * e * 1e12 for e in edge_integrals(b, t, waves[(b.key, "supply")], deck.event_s))
            edges.append((b.edges[0][0], b.state, b.q0, rise, fall))
    return {"captures": captures, "pin_edges": edges, "charges": charges}


def measure_leakage(spec, deck: Deck, waves, volts: float) -> dict:
    """{state of every input and Q: nW} at the end of the leakage run; an AuditError where Q is not
    the state's."""
    t, waves = waves
    leakage = {}
    for b in deck.benches:
        q = waves[(b.key, "q")][-1]
        if abs(q - b.q0 * volts) > BAND * volts:
            raise AuditError(f"{spec.name}: the leakage bench {b.key} ({b.state}) holds Q at {q:.3f} V, "
                             f"not {b.q0}")
        leakage[b.state + ((spec.flop.output, b.q0),)] = -volts * waves[(b.key, "supply")][-1] * 1e9
    return {"leakage": leakage}


# ---------------------------------------------------------------- the tie cell


TIE_STEP_S = 10e-12         # the tie cell's run: its first point is the DC operating point that is read
TIE_STOP_S = 0.1e-9


def tie_deck(spec, netlist, corner: str) -> Deck:
    """One unloaded tie instance (liberty_check's DC template), its supply current and outputs written."""
    volts, key = T.CORNERS[corner][1], "l0"
    outputs = spec.pins_of("OUTPUT")
    nets = {"VPWR": f"{key}_vpwr", **{o: f"{key}_{o.lower()}" for o in outputs}}
    columns = [(key, "supply", f"i(v{key}_vpwr)")] + [(key, o, f"v({key}_{o.lower()})") for o in outputs]
    run, files = deck_run(columns, TIE_STEP_S, TIE_STOP_S)
    instance = template("dc", key=key, what="DC, the tie cell's one state, outputs unloaded", volts=f"{volts:.3f}",
                        ports=port_nets(netlist, nets), cell=netlist.cell)
    return Deck("\n".join([deck_head(spec.name, {spec.name: netlist}, corner), instance, run]), files, [], 0.0)


def measure_tie(spec, deck: Deck, waves, volts: float) -> dict:
    """{(): nW} of the DC operating point; an AuditError if an output is not at its constant."""
    _, waves = waves
    for output, function in spec.functions.items():
        level = waves[("l0", output)][0]
        if abs(level - parse(function, f"{spec.name}/{output}").evaluate({}) * volts) > BAND * volts:
            raise AuditError(f"{spec.name}: {output} sits at {level:.3f} V at DC, not at {function}")
    return {"leakage": {(): -volts * waves[("l0", "supply")][0] * 1e9}}


# ---------------------------------------------------------------- the simulation of a cell


@dataclass
class FlopSimulation:
    """Everything the runs of a flop (or the tie cell) measured at one corner."""
    cell: str
    corner: str
    points: Points | None = None
    captures: list = field(default_factory=list)     # Capture
    pin_edges: list = field(default_factory=list)    # (pin, state, q0, rise pJ, fall pJ): CLK and data pins
    charges: dict = field(default_factory=dict)      # input -> (rise pF, fall pF)
    leakage: dict = field(default_factory=dict)      # state of every input and Q (tie: ()) -> nW
    searches: list = field(default_factory=list)     # Search
    seconds: float = 0.0                             # wall time of its ngspice runs, added


def _measured(measure, spec, deck: Deck, corner: str, run_dir: Path) -> dict:
    """What `measure` reads from the run of `deck`, and the run's wall seconds."""
    waves, seconds = timed_run(deck.text, deck.files, run_dir)
    return {**measure(spec, deck, waves, T.CORNERS[corner][1]), "seconds": seconds}


def simulation_jobs(spec, library, netlist, corner: str, run_dir: Path) -> list:
    """The runs of a cell at a corner as callables, the longest first, each returning fields of its
    FlopSimulation: the searches (lock-step, several runs), the edges (in portions) and the leakage;
    the tie cell's DC."""
    run_dir = Path(run_dir)
    if spec.kind == "tie":
        return [lambda: _measured(measure_tie, spec, tie_deck(spec, netlist, corner), corner, run_dir / "dc")]
    library_cell = library.cells[spec.name]
    points = points_of(spec, library_cell)
    searches = searches_of(spec, library_cell, points, corner)
    edges = [flop_deck(spec, netlist, corner, part) for part in portions(edge_benches(spec, points))]
    leakage = flop_deck(spec, netlist, corner, leakage_benches(spec), LEAKAGE_STOP_S, LEAKAGE_STEP_S, gear=True)
    return ([lambda: {"points": points, "searches": searches,
                      "seconds": run_searches(spec, netlist, corner, searches, run_dir / "searches")}]
            + [lambda deck=deck, n=n: _measured(measure_edges, spec, deck, corner, run_dir / f"edges{n}")
               for n, deck in enumerate(edges)]
            + [lambda: _measured(measure_leakage, spec, leakage, corner, run_dir / "leakage")])


def simulation(cell: str, corner: str, parts: list) -> FlopSimulation:
    """The FlopSimulation of a cell from what its jobs returned: lists joined, dicts merged, seconds added."""
    sim = FlopSimulation(cell, corner)
    for part in parts:
        for name, value in part.items():
            mine = getattr(sim, name)
            if isinstance(mine, list):
                mine.extend(value)
            elif isinstance(mine, dict):
                mine.update(value)
            else:
                setattr(sim, name, mine + value if name == "seconds" else value)
    return sim


# ---------------------------------------------------------------- judging a Liberty


@dataclass
class Margin:
    """The margin test of a setup or hold figure: the data a margin on the passing side of the
    Liberty's limit captured, and a margin on the failing side did not.  None where the Liberty
    judged is not the one the search started from (the trials were not made at its limit)."""
    what: str
    liberty: float               # ns
    margin: float                # ns
    early: bool | None           # L + m passed (every side state)
    late: bool | None            # L - m failed (some side state)

    @property
    def passed(self) -> bool | None:
        return None if self.early is None else self.early and self.late


def _table(group, name: str):
    return group.tables.get(name) if group is not None else None


def clock_to_q_figures(spec, library_cell, sim: FlopSimulation) -> list:
    """cell_rise, rise_transition (the largest over the captures whose Q rises), cell_fall, fall_transition."""
    clock, output = spec.flop.clock, spec.flop.output
    arc = timing_of(library_cell, output, "rising_edge")
    figures = []
    for rising, edge in ((True, "rise"), (False, "fall")):
        chosen = [c for c in sim.captures if c.rising == rising]
        for entry, table in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition")):
            what = f"{output} from {clock} rising_edge {table}"
            if not chosen or _table(arc, table) is None:
                figures.append(missing_figure(entry, what))
                continue
            slew, load = sim.points.clock_to_q
            simulated = max(c.delay if entry == "delay" else c.transition for c in chosen)
            figures.append(Figure(entry, what, simulated, table_at(arc.tables[table], slew, load), slew, load))
    return figures


def constraint_figures(spec, library_cell, sim: FlopSimulation) -> tuple:
    """(figures, margins): setup and hold, rise and fall, of every data pin; min_pulse_width high
    (rise_constraint) and low (fall_constraint), the largest over the capture states."""
    figures, margins = [], []
    searches = {}
    for s in sim.searches:
        searches.setdefault(s.what, []).append(s)
    expected = [(kind, f"{pin} {timing_type} {table}", pin, timing_type, table) for pin in data_pins(spec)
                for kind, timing_type in CONSTRAINT_TYPES.items() for table in EDGES]
    expected += [("min_pulse_width", f"{spec.flop.clock} min_pulse_width {table}", spec.flop.clock, "min_pulse_width",
                  table) for table in EDGES]
    for entry, what, pin, timing_type, table in expected:
        mine, liberty_table = searches.get(what), _table(timing_of(library_cell, pin, timing_type), table)
        if not mine or liberty_table is None:
            figures.append(missing_figure(entry, what))
            continue
        data, ramp = mine[0].transitions
        liberty = table_at(liberty_table, data if entry != "min_pulse_width" else ramp, ramp)
        figures.append(Figure(entry, what, max(s.value for s in mine), liberty, data if data else ramp))
        if entry != "min_pulse_width":
            (search,) = mine
            same = np.isclose(liberty, search.liberty, rtol=0, atol=1e-9)
            early, late = search.margin_test() if same else (None, None)
            margins.append(Margin(what, liberty, _gate_margin(entry, liberty), early, late))
    return figures, margins


def capacitance_figures(spec, library_cell, sim: FlopSimulation) -> list:
    """Every input's rise_capacitance, fall_capacitance and capacitance (their mean)."""
    figures = []
    for pin in spec.pins_of("INPUT"):
        rise, fall = sim.charges[pin]
        for name, value in (("capacitance", (rise + fall) / 2), ("rise_capacitance", rise), ("fall_capacitance", fall)):
            liberty = library_cell.pins[pin].capacitances.get(name) if pin in library_cell.pins else None
            figures.append(Figure("capacitance", f"{pin} {name}", value, liberty, load=BENCH_LOAD_PF)
                           if liberty is not None else missing_figure("capacitance", f"{pin} {name}"))
    return figures


def energy_figures(spec, library_cell, sim: FlopSimulation, volts: float) -> list:
    """Each input's own rise_power and fall_power (the largest over its benches), and Q's arc: the
    energy of a clock edge that switches Q, less C_load Vdd^2 when Q rises, against the CLK pin's
    rise_power plus Q's rise_power or fall_power (the largest over the captures)."""
    clock, output = spec.flop.clock, spec.flop.output
    figures = []
    for pin, slew in sim.points.power.items():
        group = power_of(library_cell, pin)
        for k, table in enumerate(("rise_power", "fall_power")):
            what = f"{pin} {table}"
            if _table(group, table) is None:
                figures.append(missing_figure("energy", what))
                continue
            simulated = max(e[3 + k] for e in sim.pin_edges if e[0] == pin)
            figures.append(Figure("energy", what, simulated, table_at(group.tables[table], slew, None), slew))
    clock_power, arc = power_of(library_cell, clock), power_of(library_cell, output, clock)
    for rising, table in ((True, "rise_power"), (False, "fall_power")):
        what = f"{output} from {clock} {table} (with {clock} rise_power)"
        chosen = [c for c in sim.captures if c.rising == rising]
        if not chosen or _table(arc, table) is None or _table(clock_power, "rise_power") is None:
            figures.append(missing_figure("energy", what))
            continue
        slew, load = sim.points.clock_to_q
        simulated = max(c.energy - (load * 1e-12 * volts ** 2 * 1e12 if rising else 0.0) for c in chosen)
        liberty = table_at(clock_power.tables["rise_power"], slew, None) + table_at(arc.tables[table], slew, load)
        figures.append(Figure("energy", what, simulated, liberty, slew, load))
    return figures


def tie_figures(spec, library_cell, sim: FlopSimulation) -> list:
    """cell_leakage_power (and any leakage_power group) against the DC operating point."""
    value = sim.leakage[()]
    figures = [Figure("leakage", "cell_leakage_power", value, library_cell.leakage)
               if library_cell.leakage is not None else missing_figure("leakage", "cell_leakage_power")]
    return figures + [Figure("leakage", f"leakage_power{' when ' + when if when else ''}", value, liberty)
                      for when, liberty in library_cell.state_leakage.items()]


def judge(sim: FlopSimulation, spec, library_cell) -> CellCheck:
    """Every Liberty entry of the cell against the simulation, and the setup and hold margin tests."""
    if spec.kind == "tie":
        return CellCheck(sim.cell, sim.corner, tie_figures(spec, library_cell, sim), [], sim.seconds)
    constraints, margins = constraint_figures(spec, library_cell, sim)
    figures = (clock_to_q_figures(spec, library_cell, sim) + constraints
               + capacitance_figures(spec, library_cell, sim)
               + energy_figures(spec, library_cell, sim, T.CORNERS[sim.corner][1])
               + leakage_figures(spec, library_cell, sim.leakage))
    return CellCheck(sim.cell, sim.corner, figures, [], sim.seconds, margins)


# ---------------------------------------------------------------- the report


REPORTED_ENTRIES = {"delay": "clock-to-Q", "transition": "transition", "setup": "setup", "hold": "hold",
                    "min_pulse_width": "min pulse width", "capacitance": "capacitance", "energy": "energy",
                    "leakage": "leakage"}


def report_section(checks: list) -> list:
    """The Markdown lines of the flip-flops' and the tie cell's section of the Liberty check report:
    per cell and corner the largest difference per entry type, and every setup and hold margin test."""
    lines = ["", "## Flip-flops and the tie cell", "",
             "Decks from ucellaudit/signoff/benches/flop_check_*.sp (`ucellaudit.signoff.flop_check`); each",
             "table at one point off its grid (the centre of the grid interval n // 2 .. n // 2 + 1 of each",
             "index; clock-to-Q and Q's power at the logic cells' point).  Clock-to-Q and its transition: the",
             "largest over the capture states; setup and hold: the smallest passing offset of the data pin's",
             f"50 % from CLK's (Q by {PUSH_OUT:g} x the reference delay, within {BAND * 100:g} % of its rail), the",
             "largest over the side states, searched from the Liberty's value to a quarter of the gate's",
             "tolerance; min_pulse_width: the same criterion per capture state, the largest; energies: CLK",
             "edges that leave Q, data pin edges with CLK low, and a clock edge that switches Q (less C Vdd^2",
             "when Q rises) against the CLK pin's rise_power plus Q's arc power; leakage: the supply current",
             f"per state of every input and Q, reached by clocking, after {LEAKAGE_STOP_S * 1e6:g} us (Gear).",
             "Tolerances as above; setup, hold and min pulse width as delays.", "",
             "| cell | corner | figures | failed | " + " | ".join(REPORTED_ENTRIES.values()) + " | ngspice s |",
             "|---" * (len(REPORTED_ENTRIES) + 5) + "|"]
    lines += [f"| {c.cell} | {c.corner} | {len(c.figures)} | {len(c.failed)} | "
              + " | ".join(_difference(c, e) for e in REPORTED_ENTRIES) + f" | {c.seconds:.1f} |" for c in checks]
    lines += ["", "### Setup and hold margin tests", "",
              "The data pin's edge a margin m (the gate's tolerance) on the passing side of the Liberty's",
              "limit L must capture in every side state, and m on the failing side must not in one at least",
              "(setup: L + m before CLK passes, L - m fails; hold: L + m after CLK passes, L - m fails).", "",
              "| cell | corner | figure | Liberty ns | m ns | simulated ns | L + m passes | L - m fails |",
              "|---|---|---|---|---|---|---|---|"]
    for c in checks:
        simulated = {f.what: f.simulated for f in c.figures}
        lines += [f"| {c.cell} | {c.corner} | {m.what} | {m.liberty:.5f} | {m.margin:.5f} | "
                  f"{simulated.get(m.what, float('nan')):.5f} | {_yes(m.early)} | {_yes(m.late)} |" for m in c.margins]
    return lines


def _difference(check, entry: str) -> str:
    """The largest relative difference of an entry type; a tie cell's leakage, zero as printed (its
    VPWR current is numerical noise), as both values."""
    if entry == "leakage" and by_name(check.cell).kind == "tie":
        (f, *_) = check.figures
        return f"{f.simulated:.1e} nW (Liberty {f.liberty:.1e})"
    return worst_error(check.figures, entry)


def _yes(result: bool | None) -> str:
    return {True: "yes", False: "NO", None: "-"}[result]
