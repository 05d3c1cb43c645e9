"""The benches that characterize a flip-flop (CellSpec.kind 'sequential') at a corner, as
/work/briefs/sequential_spec.md defines every entry (the Liberty header, writer.py, repeats it).

Every bench is an instance of the cell with its own VPWR source (its supply current is its own), Q
loaded, each input an ideal linear ramp (20-80 % time).  It starts from a state made by clocking
(write): the data pins at a state that writes q0 whatever the flop holds, a clock pulse, then the
data pins at the bench's state; every edge that only sets a state ramps in SET_SLEW_NS.  That each
step has settled is checked: the cell's supply current must have fallen below SETTLED_CURRENT_A just
before the next edge (a cell at rest draws its leakage; a node still moving draws far more).  ngspice
integrates with gear: the trapezoidal rule rings in the supply current once the nodes rest.

Instances of one deck cost one another time points (each instance's edges set the time step of
all), so the benches of an input pin, of a Q load or of a search round run one after the other in a
single instance rather than side by side:
- clock-to-Q decks (one per Q load class): an instance per load, the clock rising at every
  transition of SLEWS_NS for every pair of capture states (one making Q rise, one making it fall),
  the pair alternating so that every rising edge switches Q: delay, transition and the supply energy
  of each edge's window (Q's arc power);
- the static deck: an instance per input pin, its power states one after the other (the clock's
  steady states, the clock toggling at every transition; a data pin's states, the pin toggling with
  the clock low), which also give the pin capacitances;
- the leakage deck: an instance per state of the inputs and Q, held LEAKAGE_HOLD_S;
- search decks: an instance running up to SLOTS_PER_DECK benches of a search round (Test), each in
  its own slot of the time line: a reference capture, or a setup, hold or pulse-width bench at one
  offset (sequential_search.py decides the offsets).
Time steps: ngspice's own control (gear, default tolerances) misplaces a crossing near a setup limit
by up to 18 ps; breakpoints every FINE_STEP_S over the edges that decide a figure keep it within
about 0.3 ps (QLoadClass, Test.windows), larger steps elsewhere.
"""
import itertools
from dataclasses import dataclass, field

import numpy as np

from ..errors import AuditError
from . import bench
from . import characterize as ch
from .boolean import parse
from .sequential_search import PUSHOUT, Outcome, stay_passes, switch_passes

IQ = "IQ"                              # the stored value in next_state (the ff group's first name)
SET_SLEW_NS = ch.SLEWS_NS[ch.CAP_SLEW]  # every edge that only sets a state (writes, data set long before)
# Setup, hold: index_1 the data pin's transition, index_2 the clock's; min_pulse_width: index_1 the
# clock's.  The independent check (flop_check.py) at the centre of the middle interval of each index finds
# the kit's 3 x 3 (0.01, 0.5, 1.5) 10.6 % off at (0.87, 0.87) (hold fall_constraint of D and SCD at ss)
# and a 4 x 4 (0.01, 0.2, 0.75, 1.5) 5.6 % off at (1.06, 1.06) (SCD, the same table); these five points
# hold 5 % or 2 ps there, at 1.6 times the search time of the 4 x 4.  A sweep of 9 x 9 transitions of both
# flops, extracted, tt and ss, shows where linear interpolation between them still misses 5 % or 2 ps: at
# 8 % of the sweep's off-grid points, by up to 22 ps (SCE setup rise_constraint, ss, data 0.01 ns, clock
# 0.75 ns), where the state that sets a constraint changes and the surface bends.
CONSTRAINT_SLEWS_NS = (0.01, 0.2, 0.5, 1.0, 1.5)
BENCH_LOAD = ch.CAP_LOAD               # Q's load on the search, power and capacitance benches: LOADS_PF[1]
SETTLE_S = 1.5e-9                      # between the steps that set a state (ss, extracted: 1.3 ns to < 0.2 uA)
WRITE_HOLD_S = 0.3e-9                  # the data pins move this long after the clock edge that writes q0
WRITE_S = 3 * SETTLE_S + WRITE_HOLD_S  # a write and the state after it, settled
SETTLED_CURRENT_A = 0.2e-6             # a cell drawing less than this has settled (leakage: under 0.02 uA)
SAMPLE_GUARD_S = 50e-12                # the settled current is read this long before the next edge starts
TICK_STEP = 0.4                        # within breakpoints s apart, ngspice's steps stay within 0.4 s (it cuts
                                       # the step after each to a tenth of the spacing, then at most doubles it)
QUIET_STEP_S = 50e-12                  # largest time step of a clock-to-Q deck away from its captures
POWER_SETTLE_S = 1.5e-9                # a clock or data pin edge's energy window runs this long past its ramp
STATIC_STEP_S = 10e-12                 # largest time step of the static deck (energies, charges: 3 % of 2 ps steps)
LEAKAGE_HOLD_S = 2e-6                  # a leakage state is held this long: its supply current is then within
                                       # about 1 % of its DC value (slow stack nodes: 2x at 20 ns, 2 % at 0.5 us)
LEAKAGE_STEP_S = 20e-9                 # largest time step of the leakage deck (nothing moves once set)
SEARCH_STEP_S = 100e-12                # largest time step of a search deck away from its fine windows, which
FINE_STEP_S = 10e-12                   # have a breakpoint every 10 ps (steps within 4 ps) over the middle of
FINE_EDGE = 0.2                        # each test edge (30-70 % of its ramp, 30 ps more) and, where Q must
FINE_MARGIN_S = 30e-12                 # switch, on from the first of them to 30 ps past Q's limit (20 ps
                                       # breakpoints: 3 ps of noise near a limit; 30-70 %: as 15-85 %; fine
                                       # over Q's crossing alone, the response between ran on up to 100 ps
                                       # steps, unlike the reference's: sdff SCE hold at ss came 7 ps low)
SLOTS_PER_DECK = 200                   # benches of a search deck
OBSERVE_S = 1.0e-9                     # a search bench runs on this long past its limit and its last edge
AUX_S = 50e-12                         # Q's crossing detectors are forced past 50 % this long at a slot's end


@dataclass(frozen=True)
class QLoadClass:
    """Clock-to-Q loads up to max_pf, one deck: each capture's window runs settle_s past the clock's
    ramp; a breakpoint every tick_s over the middle of the ramp (as a search's) and fine_s past it
    holds the step within TICK_STEP x tick_s (check_edge's rule on Q's transition), elsewhere it grows
    to QUIET_STEP_S."""
    max_pf: float
    settle_s: float
    tick_s: float
    fine_s: float

    @property
    def step_s(self) -> float:
        return TICK_STEP * self.tick_s


# Steps from Q's fastest transitions at tt (12.9, 29.6, 80.9 ps falling at 0.5, 5, 21 fF) by
# check_edge's rule (3.2, 4.8, 10 ps); Q's 20-80 % must lie inside the fine span (checked).
CLOCK_TO_Q_CLASSES = (QLoadClass(0.0021, 1.5e-9, 8e-12, 0.7e-9), QLoadClass(0.009, 2.0e-9, 12e-12, 1.0e-9),
                      QLoadClass(0.05, 5.0e-9, 25e-12, 2.5e-9))


# ---------------------------------------------------------------- the logic of a flop
@dataclass(frozen=True)
class FlopLogic:
    """A flop's clock, data pins (its other inputs, in pin order), output and next-state function."""
    clock: str
    data: tuple
    output: str
    expr: object

    @classmethod
    def of(cls, spec):
        expr = parse(spec.flop.next_state, f"{spec.name} next_state")
        data = tuple(p for p in spec.pins_of("INPUT") if p != spec.flop.clock)
        unknown = expr.variables() - set(data) - {IQ}
        if unknown:
            raise AuditError(f"{spec.name}: next_state names {sorted(unknown)}, neither data pins nor {IQ}")
        return cls(spec.flop.clock, data, spec.flop.output, expr)

    def next(self, state: dict, q0: int) -> int:
        return self.expr.evaluate({**state, IQ: q0})

    def items(self, state: dict) -> tuple:
        """A data state as ((pin, value), ...) in pin order: a key."""
        return tuple((p, state[p]) for p in self.data)

    def states(self, pins=None) -> list[dict]:
        """Every assignment of `pins` (default the data pins), the first most significant."""
        pins = self.data if pins is None else pins
        return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]

    def capture_states(self) -> list[tuple]:
        """(data state, q0) pairs whose capture switches Q."""
        return [(s, q) for s in self.states() for q in (0, 1) if self.next(s, q) != q]

    def steady_states(self) -> list[tuple]:
        """(data state, q0) pairs that a clock edge leaves as they are."""
        return [(s, q) for s in self.states() for q in (0, 1) if self.next(s, q) == q]

    def writer(self, q: int) -> dict:
        """The first data state that captures q whatever the flop holds."""
        for state in self.states():
            if self.next(state, 0) == self.next(state, 1) == q:
                return state
        raise AuditError(f"no data state writes {q} whatever the flop holds")


def when(state: dict) -> str:
    """Liberty `when` of a state, e.g. 'CLK&!D&Q'."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


@dataclass(frozen=True)
class ConstraintCase:
    """A setup or hold bench of data pin `pin` (its edge rising or falling) with the other data pins
    at `side` and Q at q0 before: Q switches to `correct` ("switch") or must stay there."""
    pin: str
    rising: bool
    kind: str                    # setup or hold
    side: tuple                  # ((pin, value), ...)
    q0: int
    correct: int

    @property
    def switch(self) -> bool:
        return self.q0 != self.correct

    @property
    def before(self) -> dict:
        return {**dict(self.side), self.pin: int(not self.rising)}

    def label(self) -> str:
        edge = "rise" if self.rising else "fall"
        return f"{self.kind} {self.pin} {edge} {when(dict(self.side)) or '-'} q0={self.q0}"


def constraint_cases(logic: FlopLogic) -> list[ConstraintCase]:
    """Per data pin, edge and kind, one case per side state under which the edge changes the next
    state for some q0: q0 != the correct value if such a q0 is among them, else q0 = correct."""
    cases = []
    for pin in logic.data:
        others = [p for p in logic.data if p != pin]
        for rising, kind in itertools.product((True, False), ("setup", "hold")):
            for side in logic.states(others):
                before, after = {**side, pin: int(not rising)}, {**side, pin: int(rising)}
                moved = [q for q in (0, 1) if logic.next(before, q) != logic.next(after, q)]
                correct = {q: logic.next(after if kind == "setup" else before, q) for q in moved}
                switching = [q for q in moved if q != correct[q]]
                if moved:
                    q0 = (switching or moved)[0] if switching else next(q for q in moved if q == correct[q])
                    cases.append(ConstraintCase(pin, rising, kind, tuple(side.items()), q0, correct[q0]))
    return cases


# ---------------------------------------------------------------- input waveforms and instances
def pwl_points(start: int, edges, volts: float) -> list[tuple]:
    """(time, level) points of a pin starting at rail `start` (0 or 1) and toggling at each edge
    (start_s, 20-80 % ns).  An edge that begins before the previous one has ended cuts it where the two
    ramps meet: a pulse narrower than its ramps turns before the rail."""
    value, points = start, [(0.0, start * volts)]
    for at, slew_ns in edges:
        value = 1 - value
        origin, target = (1 - value) * volts, value * volts
        (t0, v0), (t1, v1) = points[-2:] if len(points) > 1 else points * 2
        if at < t1:
            slope_before, slope = (v1 - v0) / (t1 - t0), (target - origin) / bench.ramp_seconds(slew_ns)
            meet = (origin - v0 - slope * at + slope_before * t0) / (slope_before - slope)
            if not t0 <= meet <= t1:
                raise AuditError(f"an edge at {at:.4e} s cuts more than the ramp before it")
            points[-1] = (meet, v0 + slope_before * (meet - t0))
        elif at > t1:
            points.append((at, origin))
        points.append((at + bench.ramp_seconds(slew_ns), target))
    return points


class Timeline:
    """One instance's input waveforms: each pin's level at t = 0 and its edges in time order."""

    def __init__(self, levels: dict):
        self.start = dict(levels)
        self.level = dict(levels)
        self.edges = {p: [] for p in levels}

    def set(self, pin: str, value: int, at_s: float, slew_ns: float = SET_SLEW_NS):
        if self.level[pin] != value:
            self.edges[pin].append((at_s, slew_ns))
            self.level[pin] = value

    def set_state(self, state: dict, at_s: float):
        for pin, value in state.items():
            self.set(pin, value, at_s)

    def edge_at_half(self, pin: str, value: int, half_s: float, slew_ns: float):
        """An edge of `pin` to `value` whose 50 % crossing lies at half_s."""
        self.set(pin, value, half_s - bench.ramp_seconds(slew_ns) / 2, slew_ns)

    def source(self, pin: str, node_name: str, volts: float) -> str:
        if not self.edges[pin]:
            return f"V{node_name} {node_name} 0 DC {self.start[pin] * volts:.3f}"
        points = pwl_points(self.start[pin], self.edges[pin], volts)       # times to 1e-24 s: offsets of 0.5 ps
        return f"V{node_name} {node_name} 0 PWL({' '.join(f'{t:.12e} {v:.4f}' for t, v in points)})"  # late in a deck


def node(pin: str, key: str) -> str:
    return f"{pin.lower()}_{key}"


@dataclass
class Instance:
    """One instance of the cell: its input waveforms, Q's load (0: none) and its other cards (.meas)."""
    key: str
    timeline: Timeline
    load_pf: float
    cards: list = field(default_factory=list)

    def lines(self, netlist, logic: FlopLogic, volts: float) -> list[str]:
        k = self.key
        nets = {p: node(p, k) for p in (logic.clock, *logic.data, logic.output)}
        nets["VPWR"] = f"p{k}"
        out = [bench.instance(k, netlist, nets), f"Vp{k} p{k} 0 DC {volts:.3f}"]
        if self.load_pf:
            out.append(f"C{k} {node(logic.output, k)} 0 {self.load_pf:g}p")
        out += [self.timeline.source(p, node(p, k), volts) for p in (logic.clock, *logic.data)]
        return out + self.cards


def deck_text(title: str, corner: bench.Corner, netlist, logic: FlopLogic, instances, step_s: float,
              stop_s: float, extra=()) -> str:
    lines = bench.deck_head(f"{netlist.cell} {title}", corner, [netlist])
    lines += [f"* gmin {ch.GMIN_S:g} S: the default 1e-12 S draws more than the leakage states leak;",
              "* gear integration: the trapezoidal rule rings in the supply current (0.5 uA) once nodes rest",
              f".option gmin={ch.GMIN_S:g} method=gear", *extra]
    for inst in instances:
        lines += inst.lines(netlist, logic, corner.volts)
    lines += [bench.save_card(lines), f".tran {step_s:g} {stop_s:.12e} 0 {step_s:g}", ".end", ""]
    return "\n".join(lines)


def settled(where: str, current_a: float):
    """The gate of every step that sets a state: the supply current has fallen below SETTLED_CURRENT_A."""
    if abs(current_a) > SETTLED_CURRENT_A:
        raise AuditError(f"{where}: not settled, the supply still draws {abs(current_a) * 1e6:.3f} uA "
                         f"(more than {SETTLED_CURRENT_A * 1e6:g} uA); lengthen SETTLE_S or the window")


def write(line: Timeline, logic: FlopLogic, q0: int, state: dict, start_s: float, clock_high=False) -> float:
    """From start_s: the clock low and the data pins at writer(q0); SETTLE_S later a clock edge writes
    q0; WRITE_HOLD_S after it (the master closed) the data pins go to `state`; SETTLE_S after that the
    clock falls (unless `clock_high`) and the master takes `state`.  Returns start_s + WRITE_S, when
    all of it has settled."""
    line.set(logic.clock, 0, start_s)
    line.set_state(logic.writer(q0), start_s)
    line.set(logic.clock, 1, start_s + SETTLE_S)
    line.set_state(state, start_s + SETTLE_S + WRITE_HOLD_S)
    if not clock_high:
        line.set(logic.clock, 0, start_s + 2 * SETTLE_S + WRITE_HOLD_S)
    return start_s + WRITE_S


def fresh_timeline(logic: FlopLogic, q0: int) -> Timeline:
    """Inputs at t = 0: the clock low, the data pins writing q0."""
    return Timeline({logic.clock: 0, **logic.writer(q0)})


# ---------------------------------------------------------------- clock-to-Q decks
def capture_pairs(logic: FlopLogic) -> list[tuple]:
    """The capture states in pairs (Q rising, Q falling): alternating them switches Q at every edge."""
    rising = [c for c in logic.capture_states() if c[1] == 0]
    falling = [c for c in logic.capture_states() if c[1] == 1]
    if len(rising) != len(falling):
        raise AuditError(f"{len(rising)} capture states make Q rise, {len(falling)} make it fall")
    return list(zip(rising, falling))


def capture_meas(tag: str, key: str, logic: FlopLogic, edge, volts: float) -> list[str]:
    """A capture edge: clock 50 %, Q 50 % and transition, the supply charge over the window, the supply
    current when the window starts (the data set long before) and when it ends (settled)."""
    clk, q = node(logic.clock, key), node(logic.output, key)
    return [bench.crossing_meas(f"x{tag}", clk, True, volts, edge.start_s),
            bench.crossing_meas(f"y{tag}", q, edge.rising, volts, edge.start_s),
            bench.slew_meas(f"t{tag}", q, edge.rising, volts, edge.start_s),
            bench.charge_meas(f"e{tag}", f"p{key}", edge.start_s, edge.end_s),
            bench.current_meas(f"a{tag}", f"p{key}", edge.start_s - SAMPLE_GUARD_S),
            bench.current_meas(f"b{tag}", f"p{key}", edge.end_s - SAMPLE_GUARD_S)]


def clock_to_q_runs(logic: FlopLogic, corner: bench.Corner, netlist) -> list[tuple]:
    """[(ch.Run, captures, load class)] per Q load class holding a load of LOADS_PF; captures: [(tag,
    state, q0, slew index, load index, Edge)]."""
    runs, low = [], 0.0
    for cls in CLOCK_TO_Q_CLASSES:
        instances, captures = [], []
        loads = [j for j, load in enumerate(ch.LOADS_PF) if low < load <= cls.max_pf]
        low = cls.max_pf
        if not loads:
            continue
        pairs = capture_pairs(logic)
        for j in loads:
            inst = Instance(f"c{j}", fresh_timeline(logic, pairs[0][0][1]), ch.LOADS_PF[j])
            t = write(inst.timeline, logic, pairs[0][0][1], {}, 0.0)
            for (p, pair), (i, slew) in itertools.product(enumerate(pairs), enumerate(ch.SLEWS_NS)):
                for n, (state, q0) in enumerate(pair):
                    inst.timeline.set_state(state, t)
                    start = t + SETTLE_S
                    edge = ch.Edge(i, logic.next(state, q0) == 1, start,
                                   start + bench.ramp_seconds(slew) + cls.settle_s)
                    inst.timeline.set(logic.clock, 1, start, slew)
                    inst.timeline.set(logic.clock, 0, edge.end_s)
                    tag = f"{inst.key}p{p}s{i}{n}"
                    inst.cards += capture_meas(tag, inst.key, logic, edge, corner.volts)
                    captures.append((tag, state, q0, i, j, edge))
                    t = edge.end_s + SETTLE_S
            instances.append(inst)
        stop = max(c[5].end_s for c in captures) + SETTLE_S
        fine = breakpoints("bp", [(*fine_span(e, cls), cls.tick_s) for *_, e in captures], cls.tick_s)
        runs.append((ch.Run(deck_text(f"clock to Q, loads to {cls.max_pf:g} pF", corner, netlist, logic, instances,
                                      QUIET_STEP_S, stop, [fine]), f"clock_to_q_{cls.max_pf:g}pF"), captures, cls))
    if low < ch.LOADS_PF[-1]:
        raise AuditError(f"load {ch.LOADS_PF[-1]} pF lies beyond the last clock-to-Q load class ({low} pF)")
    return runs


def fine_span(edge, cls: QLoadClass) -> tuple[float, float]:
    """The fine time steps of a capture: the middle of the clock's ramp (as a search's edges) and
    cls.fine_s past it."""
    ramp = bench.ramp_seconds(ch.SLEWS_NS[edge.ramp])
    reach = FINE_EDGE * ramp + FINE_MARGIN_S
    return edge.start_s + ramp / 2 - reach, edge.start_s + ramp / 2 + reach + cls.fine_s


def clock_to_q_figures(where: str, meas: dict, captures, cls, volts: float) -> dict:
    """{(state items, q0, slew index, load index): (delay ns, transition ns, energy pJ)} of one deck."""
    out = {}
    for tag, state, q0, i, j, edge in captures:
        here = f"{where} clock to Q {when(state)} q0={q0} slew {ch.SLEWS_NS[i]:g} load {ch.LOADS_PF[j]:g}"
        settled(f"{here} before the edge", meas[f"a{tag}"])
        settled(f"{here} end of window", meas[f"b{tag}"])
        cross, transition = meas[f"y{tag}"], meas[f"t{tag}"]
        ch.check_edge(here, edge, cls.step_s, cross, transition)
        start, end = fine_span(edge, cls)
        if not (start <= cross - transition and cross + transition <= end):
            raise AuditError(f"{here}: Q's transition lies outside the fine time steps ({start * 1e9:.3f} to "
                             f"{end * 1e9:.3f} ns); lengthen the fine span of its load class")
        out[(tuple(state.items()), q0, i, j)] = ((cross - meas[f"x{tag}"]) * 1e9, transition * 1e9,
                                                 -volts * meas[f"e{tag}"] * 1e12)
    return out


# ---------------------------------------------------------------- the static deck: power, capacitance, leakage
def toggles(inst: Instance, pin: str, t: float, tag: str) -> tuple[float, list]:
    """`pin` rises then falls at every transition of SLEWS_NS, each edge in a window of its ramp plus
    POWER_SETTLE_S: the supply charge, the pin's charge, the settled current.  Returns (end, [(meas
    tag, slew index, rising)])."""
    edges = []
    for (i, slew), rising in itertools.product(enumerate(ch.SLEWS_NS), (True, False)):
        end = t + bench.ramp_seconds(slew) + POWER_SETTLE_S
        inst.timeline.set(pin, int(rising), t, slew)
        m = f"{tag}{'r' if rising else 'f'}{i}"
        inst.cards += [bench.charge_meas(f"e{m}", f"p{inst.key}", t, end),
                       bench.charge_meas(f"q{m}", node(pin, inst.key), t, end),
                       bench.current_meas(f"b{m}", f"p{inst.key}", end - SAMPLE_GUARD_S)]
        edges.append((m, i, rising))
        t = end
    return t, edges


def static_run(logic: FlopLogic, corner: bench.Corner, netlist) -> tuple:
    """The static deck and its plan {(pin, other data pins' state items, q0): (settled-current meas,
    edges)}: an instance per input pin (instances' events cost one another time points), running its
    states one after the other: the clock's steady states; a data pin's every state of the other data
    pins and q0, the clock low."""
    plan, instances, stop = {}, [], 0.0
    for pin in (logic.clock, *logic.data):
        if pin == logic.clock:
            benches = logic.steady_states()
        else:
            benches = [({p: v for p, v in s.items() if p != pin}, q) for s in logic.states() if s[pin] == 0
                       for q in (0, 1)]
        inst = Instance(pin.lower(), fresh_timeline(logic, benches[0][1]), ch.LOADS_PF[BENCH_LOAD])
        t = 0.0
        for n, (state, q0) in enumerate(benches):
            ready = write(inst.timeline, logic, q0, {**state, pin: 0} if pin != logic.clock else state, t)
            inst.cards.append(bench.current_meas(f"r{inst.key}{n}", f"p{inst.key}", ready - SAMPLE_GUARD_S))
            t, edges = toggles(inst, pin, ready, f"{inst.key}{n}")
            plan[(pin, tuple(state.items()), q0)] = (f"r{inst.key}{n}", edges)
        instances.append(inst)
        stop = max(stop, t)
    text = deck_text("pin power and capacitance", corner, netlist, logic, instances, STATIC_STEP_S, stop)
    return ch.Run(text, "static"), plan


def leakage_run(logic: FlopLogic, corner: bench.Corner, netlist) -> tuple:
    """The leakage deck and its plan {when: meas}: an instance per state of the inputs and Q (in pin
    order, then Q), reached by clocking Q in and setting the clock and data pins, held LEAKAGE_HOLD_S,
    then the supply current (outputs unloaded)."""
    plan, instances = {}, []
    for n, state in enumerate(logic.states((logic.clock, *logic.data, logic.output))):
        inst = Instance(f"k{n}", fresh_timeline(logic, state[logic.output]), 0.0)
        ready = write(inst.timeline, logic, state[logic.output], {p: state[p] for p in logic.data}, 0.0,
                      clock_high=bool(state[logic.clock]))
        inst.cards.append(bench.current_meas(f"k{n}", f"pk{n}", ready + LEAKAGE_HOLD_S - SAMPLE_GUARD_S))
        instances.append(inst)
        plan[when(state)] = f"k{n}"
    stop = WRITE_S + LEAKAGE_HOLD_S
    text = deck_text("leakage", corner, netlist, logic, instances, LEAKAGE_STEP_S, stop)
    return ch.Run(text, "leakage"), plan


def static_figures(where: str, meas: dict, plan: dict, logic: FlopLogic, volts: float) -> tuple:
    """(pin power {pin: {'rise_power', 'fall_power': array over SLEWS_NS}}, capacitance {pin: {...}})."""
    power, capacitance = {}, {}
    for (pin, state, q0), (ready, edges) in plan.items():
        here = f"{where} {pin} power {when(dict(state)) or '-'} q0={q0}"
        settled(f"{here} before its edges", meas[ready])
        tables = power.setdefault(pin, {k: np.full(len(ch.SLEWS_NS), -np.inf) for k in ch.POWER_TABLES})
        first = q0 == 0 and not any(v for _, v in state)
        for tag, i, rising in edges:
            settled(f"{here} edge {tag}", meas[f"b{tag}"])
            kind = "rise_power" if rising else "fall_power"
            tables[kind][i] = max(tables[kind][i], -volts * meas[f"e{tag}"] * 1e12)
            if first and i == ch.CAP_SLEW:
                kind = "rise_capacitance" if rising else "fall_capacitance"
                capacitance.setdefault(pin, {})[kind] = abs(meas[f"q{tag}"]) / volts * 1e12
    for caps in capacitance.values():
        caps["capacitance"] = (caps["rise_capacitance"] + caps["fall_capacitance"]) / 2
    missing = [p for p in (logic.clock, *logic.data) if p not in capacitance]
    if missing:
        raise AuditError(f"{where}: no capacitance bench at the first state for {missing} (the clock's first "
                         "state must hold Q)")
    return power, capacitance


# ---------------------------------------------------------------- search benches, in slots
@dataclass(frozen=True)
class Test:
    """One search bench at one offset, or a reference capture.  kind: capture (the data at `state` long
    before a clock edge), setup or hold (data pin `pin` moves from `state` at offset s before, or h
    after, the clock's 50 %), high or low (a clock pulse of width w, capturing `state`).  Q holds q0
    before and must reach (or keep) `correct`; `reference`: the CLK->Q delay the push-out scales (s)."""
    kind: str
    state: tuple                 # data pins before the test edges ((pin, value), ...)
    q0: int
    correct: int
    clock_slew: float            # ns
    pin: str = ""
    data_slew: float = 0.0       # ns
    offset: float = 0.0          # s
    reference: float = 0.0       # s

    @property
    def switch(self) -> bool:
        return self.q0 != self.correct

    def reach(self) -> tuple[float, float]:
        """(lead, tail): from the first test edge's start to the clock's 50 %, and from it to the last
        test edge's end."""
        edges = [(half, bench.ramp_seconds(slew) / 2) for _, _, half, slew in self.halves("", 0.0)]
        return max(ramp - half for half, ramp in edges), max(half + ramp for half, ramp in edges)

    def halves(self, clock: str, clock_half: float) -> list[tuple]:
        """The test edges: (pin, level after, 50 % time, 20-80 % ns), the capturing clock edge at
        clock_half."""
        edges = [(clock, 1, clock_half, self.clock_slew)]
        if self.kind == "low":
            edges.insert(0, (clock, 0, clock_half - self.offset, self.clock_slew))
        if self.kind == "high":
            edges.append((clock, 0, clock_half + self.offset, self.clock_slew))
        if self.kind in ("setup", "hold"):
            half = clock_half - self.offset if self.kind == "setup" else clock_half + self.offset
            edges.append((self.pin, 1 - dict(self.state)[self.pin], half, self.data_slew))
        return edges

    def edges(self, line: Timeline, logic: FlopLogic, clock_half: float):
        for pin, level, half, slew in sorted(self.halves(logic.clock, clock_half), key=lambda e: e[2]):
            line.edge_at_half(pin, level, half, slew)

    def end(self, clock_half: float) -> float:
        return clock_half + max(self.reach()[1], PUSHOUT * self.reference) + OBSERVE_S

    def windows(self, clock_half: float) -> list[tuple]:
        """(start, end, FINE_STEP_S) of the spans that need fine time steps: the middle of each test
        edge, and where Q must switch everything from the first of them to past the criterion's limit
        (the whole window of a reference capture)."""
        spans = []
        for _, _, half, slew in self.halves("", clock_half):
            reach = FINE_EDGE * bench.ramp_seconds(slew) + FINE_MARGIN_S
            spans.append((half - reach, half + reach, FINE_STEP_S))
        if self.kind == "capture":
            return spans + [(clock_half, clock_half + OBSERVE_S, FINE_STEP_S)]
        if not self.switch:
            return spans
        return spans + [(min(start for start, _, _ in spans),
                         clock_half + PUSHOUT * self.reference + FINE_MARGIN_S, FINE_STEP_S)]


@dataclass(frozen=True)
class Placed:
    """A test in its slot: its meas tag, the time its state had settled, the clock's 50 % and the end
    of its window."""
    test: Test
    tag: str
    ready: float
    clock_half: float
    end: float


SEARCHER = "s"                         # the instance of a search deck


def detectors(logic: FlopLogic, volts: float) -> list[str]:
    """Q's 50 % crossing detectors: Q, but forced past 50 % by the aux line at the end of every slot,
    so that a crossing measurement always finds one (at the slot's end if Q never crossed)."""
    k, q = SEARCHER, node(logic.output, SEARCHER)
    return [f"Bgr{k} gr_{k} 0 V=max(v({q}),v(aux))", f"Bgf{k} gf_{k} 0 V=min(v({q}),{volts:.3f}-v(aux))"]


def test_cards(placed: Placed, logic: FlopLogic, volts: float) -> list[str]:
    """The current before `ready` (settled), and Q's crossing and final level (capture or switch) or
    its largest deviation from its rail (stay)."""
    t, k, m = placed.test, SEARCHER, placed.tag
    q = node(logic.output, k)
    cards = [bench.current_meas(f"i{m}", f"p{k}", placed.ready - SAMPLE_GUARD_S)]
    if t.kind == "capture" or t.switch:
        rising = t.correct == 1
        cards.append(f".meas tran x{m} WHEN v(g{'r' if rising else 'f'}_{k})={volts / 2:.4f} TD={placed.ready:.12e} "
                     f"{'RISE' if rising else 'FALL'}=1")
        cards.append(f".meas tran v{m} FIND v({q}) AT={placed.end:.12e}")
    else:
        cards.append(f".meas tran d{m} {'MAX' if t.correct == 0 else 'MIN'} v({q}) FROM={placed.ready:.12e} "
                     f"TO={placed.end:.12e}")
    return cards


def breakpoints(name: str, windows, unit: float = 0.0) -> str:
    """A source that drives nothing: its PWL corners are breakpoints, so ngspice takes a time point at
    least every `step` inside each window (start, end, step: a multiple of `unit`, default
    FINE_STEP_S), whatever its largest step elsewhere."""
    unit = unit or FINE_STEP_S
    ticks = set()                                    # in units: windows of one step share their points
    for start, end, step in windows:
        every = round(step / unit)
        ticks.update(range(every * int(np.floor(start / step)), every * int(np.ceil(end / step)) + 1, every))
    return f"V{name} {name} 0 PWL({' '.join(f'{k * unit:.12e} 0' for k in sorted(ticks))})"


def slot_runs(tests: list, logic: FlopLogic, corner: bench.Corner, netlist, title: str) -> list[tuple]:
    """[(ch.Run, [Placed])]: the tests, in order, in decks of one instance running up to SLOTS_PER_DECK
    of them one after the other (the decks of a round as even as can be)."""
    decks = -(-len(tests) // SLOTS_PER_DECK)
    share = -(-len(tests) // max(decks, 1))
    runs = []
    for d in range(decks):
        chunk = tests[d * share:(d + 1) * share]
        line, aux = fresh_timeline(logic, chunk[0].q0), Timeline({"aux": 0})
        start, placed, extra = 0.0, [], []
        for n, t in enumerate(chunk):
            ready = write(line, logic, t.q0, dict(t.state), start, clock_high=t.kind == "low")
            clock_half = ready + t.reach()[0]
            t.edges(line, logic, clock_half)
            placed.append(Placed(t, f"s{n}", ready, clock_half, t.end(clock_half)))
            extra.append(breakpoints(f"bp{n}", t.windows(clock_half)))
            aux.set("aux", 1, placed[-1].end, ch.SLEWS_NS[0])
            aux.set("aux", 0, placed[-1].end + AUX_S, ch.SLEWS_NS[0])
            start = placed[-1].end + AUX_S + bench.ramp_seconds(ch.SLEWS_NS[0])
        inst = Instance(SEARCHER, line, ch.LOADS_PF[BENCH_LOAD], detectors(logic, corner.volts))
        inst.cards += [c for p in placed for c in test_cards(p, logic, corner.volts)]
        text = deck_text(title, corner, netlist, logic, [inst], SEARCH_STEP_S, start,
                         [aux.source("aux", "aux", corner.volts), *extra])
        runs.append((ch.Run(text, f"{title.replace(' ', '_')}_{d}"), placed))
    return runs


def outcome(where: str, placed: Placed, meas: dict, volts: float) -> Outcome:
    """The pass and metric of a placed test: for a switch, Q's delay past its reference (None if it
    never crossed or did not end at its rail); for a stay, Q's largest deviation from its rail."""
    t, m = placed.test, placed.tag
    settled(f"{where} before its test edges", meas[f"i{m}"])
    if t.kind != "capture" and not t.switch:
        deviation = meas[f"d{m}"] if t.correct == 0 else volts - meas[f"d{m}"]
        return Outcome(t.offset, stay_passes(deviation, volts), deviation)
    cross, end_v = meas[f"x{m}"], meas[f"v{m}"]
    limit = placed.clock_half + PUSHOUT * t.reference
    crossed = cross <= placed.end and switch_passes(cross, placed.end, end_v, t.correct, volts)
    metric = cross - placed.clock_half - t.reference if crossed else None
    return Outcome(t.offset, crossed and switch_passes(cross, limit, end_v, t.correct, volts), metric)
