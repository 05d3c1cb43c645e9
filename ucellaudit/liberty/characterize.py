"""NLDM timing, internal power and leakage of the logic cells, on their Magic-extracted netlists with C.

Bench.  One instance of the cell per (related pin, side-input state, output load): the other inputs
sit at the state, every output carries the same load (the table's index_2), and the related pin
steps through every input transition of the sweep in turn, fastest first, a rising then a falling
edge each, every edge in its own window long enough for the outputs to settle.  The instances of
one load class share a deck (one ngspice run, one thread) whose window length and largest time
step suit that class; decks run side by side on the cores.  Each instance has its own VPWR
source, so its supply current is its own.  Thresholds: delay from the related pin's 50 % to the
output's 50 %; transition 20-80 % of the supply; input ramps are linear and given by their 20-80 %
time (slew_derate_from_library 1.0).

Cells with an input driver (CellSpec.input_driver, the pass-transistor adder): every input is driven
by that driver's extracted netlist, whose own input takes the ramps, and slower pin edges come from
extra capacitance on the pin net (the driving net's other fanout, Sweep.nets); index_1 is the
transition measured at the cell's pin, and every figure is re-gridded onto index_1 by linear
interpolation in that transition (clamped below the fastest transition the driver makes).
index_1 ends at the transition OpenSTA computes at the pin from the driver's own tables at the
pin's declared capacitance (sta_pin_transition), so that every transition STA derives for the
named driver lies inside the tables.

Every deck of the library (these, and the flip-flops' and tie cells' of sequential.py and tie.py)
runs in one pool of as many ngspice processes as there are cores (drive): a job yields the runs it
needs next, so that the flip-flops' searches, round after round, share the cores with the rest.

Tables per (related pin, output, sense) hold the maximum over the side-input states of that sense,
every state simulated at every grid point.  What each entry means (energies, capacitances, leakage)
is written in the Liberty header (writer.py); every deck is checked for outputs that have not
settled within their window and for time steps too coarse for their transitions.
"""
import itertools
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..cells import CELLS, by_name
from ..drivers import ngspice
from ..drivers._process import cores
from ..errors import AuditError
from ..netlists import device_lines
from ..tech import T
from . import bench
from .boolean import parse

# Characterization settings (not template numbers).  The 7 x 7 grid, input transition 20-80 % in ns
# and output load in pF, was chosen from a 17 x 17 sweep of uca12t_inv_1 at both corners: no 5 x 5
# grid keeps bilinear interpolation within the re-simulation tolerance (5 % or 2 ps), these 7 x 7
# points do.
SLEWS_NS = (0.01, 0.035, 0.09, 0.23, 0.43, 0.8, 1.5)                   # index_1
LOADS_PF = (0.0005, 0.0009, 0.0021, 0.005, 0.009, 0.021, 0.05)         # index_2
EDGE_START_S = 0.1e-9          # the first input edge starts here


@dataclass(frozen=True)
class LoadClass:
    """Loads up to `max_pf` share a deck: each edge window lasts the ramp plus `settle_s`, and the
    time step never exceeds `max_step_s`."""
    max_pf: float
    settle_s: float
    max_step_s: float


@dataclass(frozen=True)
class Sweep:
    """How a cell is swept: its input ramps (20-80 % ns: index_1, or its input driver's ramps), its
    loads (index_2; the last is max_capacitance) and its load classes (one deck each per corner);
    for a cell with an input driver, `nets`: extra capacitances (pF) on the pin net, an instance
    each besides the one without, every instance taking every ramp."""
    ramps: tuple
    loads: tuple
    classes: tuple
    nets: tuple = ()

    @property
    def settings(self) -> list[tuple]:
        """(ramp, extra pin-net pF) of every input edge: each ramp without extra capacitance, then
        with each of `nets` (a driven cell's pin edges slow down along them)."""
        return [(r, n) for n in (0.0,) + self.nets for r in self.ramps]


# The small cells (inverter, buffer) in one deck: finest step, longest window.
SWEEP = Sweep(SLEWS_NS, LOADS_PF, (LoadClass(0.05, 4.2e-9, 2.5e-12),))
# Larger cells in decks per load class, tuned to their extracted netlists' transitions (steps) and
# settling (windows) at both corners, with some margin; the checks below guard every deck.  The
# hybrid adder: its outputs are its inputs' load (see the pin capacitance), so they stop at
# HYBRID_MAX_PF, one small gate, and its pass-transistor outputs settle slowly, the more so on slow
# pin edges.  Its pin edges: uca12t_buf_2 fed by a 0.01 ns ramp, the pin net carrying 0 to 46 fF
# besides (falling 0.026 to 0.12 ns at tt, 0.037 to 0.18 ns at ss), past the transition STA computes
# for uca12t_buf_2 at the pins' declared capacitance in every state and load.  At the same pin
# transition, buf_2 fed by its 0.1 to 1.5 ns ramps gives delays within +1.7 % and -14 % of this
# family's (tt, 3.9 fF): the tables are not optimistic for slower driver inputs.
HYBRID_MAX_PF = 0.003
SWEEPS = {
    f"{T.LIB}_fa_1": Sweep(SLEWS_NS, LOADS_PF, (LoadClass(0.0025, 1.05e-9, 5e-12), LoadClass(0.012, 1.75e-9, 8e-12),
                                                 LoadClass(0.05, 5.8e-9, 20e-12))),
    f"{T.LIB}_fa16_1": Sweep((0.01,), (0.0005, 0.001, 0.0018, HYBRID_MAX_PF), (LoadClass(HYBRID_MAX_PF, 4.0e-9, 5e-12),),
                             nets=(0.010, 0.024, 0.046)),
}
DRIVEN_SLEWS = 5               # index_1 points of a cell with an input driver, geometric over the pin's range
MAX_TRANSITION_ROUNDS = 10     # rounds that settle a driven cell's max_transition and pin capacitance
CAP_SLEW = 1                   # input capacitance of cells without a driver: the edge of SLEWS_NS[1] ...
CAP_LOAD = 1                   # ... with the outputs at LOADS_PF[1]
SETTLED_TRANSITIONS = 5        # a window runs on for at least 5 output transitions past the output's 50 %
# A 20-80 % time read off time points h apart errs by about STEP_ERROR x h^2 / transition (measured
# on uca12t_inv_1 against 0.25 ps steps); a deck's step must keep that within 1 % or 0.5 ps, what
# the comparison of two Liberty files treats as equal (reader.py).
STEP_ERROR = 0.5
STEP_TOLERANCE = (0.01, 0.5e-12)
GMIN_S = 1e-15                 # ngspice gmin of every deck
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


@dataclass(frozen=True)
class Arc:
    """A timing group: related_pin -> output with one sense, and the side-input states of that sense."""
    related_pin: str
    output: str
    sense: str                   # positive_unate (the output follows the input) or negative_unate
    sides: tuple                 # (((pin, 0 or 1), ...), ...)


@dataclass
class ArcTables:
    arc: Arc
    tables: dict                 # cell_rise, ... -> len(slews) x len(loads) array, ns


@dataclass
class PowerTables:
    related_pin: str
    output: str
    tables: dict                 # rise_power, fall_power -> len(slews) x len(loads) array, pJ


@dataclass
class CellTiming:
    cell: str
    slews: tuple                 # index_1, ns
    loads: tuple                 # index_2, pF
    capacitance: dict            # input pin -> {'capacitance', 'rise_capacitance', 'fall_capacitance'} pF
    arcs: list                   # ArcTables
    powers: list                 # PowerTables
    leakage: dict                # `when` -> nW, one per input state
    driver: str = ""             # the input driver the tables assume, if any
    seconds: float = 0.0         # wall time of its ngspice runs, summed

    @property
    def cell_leakage(self) -> float:
        return float(np.mean(list(self.leakage.values())))


@dataclass
class LibraryTiming:
    """Everything the Liberty of one corner says about simulation."""
    corner: bench.Corner
    cells: list
    ngspice_version: str
    seconds: dict = field(default_factory=dict)


def logic_cells():
    """The combinational cells: outputs a function of their inputs (this module's tables)."""
    return [spec for spec in CELLS if spec.kind == "combinational"]


def sweep_of(cell: str) -> Sweep:
    return SWEEPS.get(cell, SWEEP)


def _functions(spec) -> dict:
    inputs = spec.pins_of("INPUT")
    out = {}
    for output, text in spec.functions.items():
        expr = parse(text, f"{spec.name}/{output}")
        unknown = expr.variables() - set(inputs)
        if unknown:
            raise AuditError(f"{spec.name}: function of {output} names non-input pins {sorted(unknown)}")
        out[output] = expr
    return out


def side_states(spec) -> dict:
    """{input pin: [(side, {output: follows})]}: the states of the other inputs (in binary order of the
    cell's input pins) under which the pin moves at least one output, and whether each output moved
    follows the pin (True) or opposes it (False)."""
    inputs = spec.pins_of("INPUT")
    functions = _functions(spec)
    out = {}
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        states = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            values = dict(zip(others, bits))
            moved = {}
            for output, expr in functions.items():
                low, high = expr.evaluate({**values, pin: 0}), expr.evaluate({**values, pin: 1})
                if low != high:
                    moved[output] = high == 1
            if moved:
                states.append((tuple(zip(others, bits)), moved))
        out[pin] = states
    return out


def arcs_of(spec) -> list[Arc]:
    """Every timing group of a cell: per output, per related pin, positive_unate then negative_unate."""
    states = side_states(spec)
    arcs = []
    for output in spec.functions:
        for pin in spec.pins_of("INPUT"):
            for sense, follows in (("positive_unate", True), ("negative_unate", False)):
                sides = tuple(side for side, moved in states[pin] if moved.get(output) is follows)
                if sides:
                    arcs.append(Arc(pin, output, sense, sides))
    return arcs


def input_states(spec) -> list[dict]:
    """All input assignments, the first input pin most significant."""
    inputs = spec.pins_of("INPUT")
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when(state: dict) -> str:
    """Liberty `when` of an input state, e.g. '!A&B&CIN'."""
    return "&".join(pin if v else f"!{pin}" for pin, v in state.items())


@dataclass(frozen=True)
class Stimulus:
    """One instance of the cell: `pin` swept with the other inputs at `side`, every output at
    loads[load]; for a driven cell, the pin net carries nets[net - 1] besides (net 0: nothing)."""
    pin: str
    side: tuple
    moved: tuple                 # ((output, follows), ...)
    load: int
    net: int = 0

    @property
    def key(self):
        net = f"n{self.net}" if self.net else ""
        return f"{self.pin}{''.join(str(v) for _, v in self.side)}l{self.load}{net}".lower()

    def setting(self, edge, sweep: Sweep) -> int:
        """The index in Sweep.settings of this instance's edge."""
        return self.net * len(sweep.ramps) + edge.ramp


@dataclass(frozen=True)
class Edge:
    ramp: int                    # index into the sweep's ramps
    rising: bool
    start_s: float
    end_s: float

    @property
    def tag(self):
        return f"{'r' if self.rising else 'f'}{self.ramp}"


def edges_of(ramps, load_class: LoadClass) -> list[Edge]:
    """The input edges every instance of a deck makes: per ramp, fastest first, a rise then a fall."""
    edges, t = [], EDGE_START_S
    for i, slew in enumerate(ramps):
        for rising in (True, False):
            end = t + bench.ramp_seconds(slew) + load_class.settle_s
            edges.append(Edge(i, rising, t, end))
            t = end
    return edges


@dataclass(frozen=True)
class Deck:
    """One ngspice run: a cell at a corner, the stimuli of one load class (and the leakage states)."""
    spec: object
    corner: bench.Corner
    load_class: LoadClass
    stimuli: tuple
    leakage: bool

    @property
    def sweep(self) -> Sweep:
        return sweep_of(self.spec.name)

    @property
    def edges(self) -> list[Edge]:
        return edges_of(self.sweep.ramps, self.load_class)

    @property
    def name(self) -> str:
        net = self.stimuli[0].net
        return f"loads_to_{self.load_class.max_pf:g}pF" + (f"_net_{self.sweep.nets[net - 1]:g}pF" if net else "")


def decks_of(spec, corner: bench.Corner) -> list[Deck]:
    """The decks of a cell at a corner, one per load class and extra pin-net capacitance (ngspice's
    cost grows faster than its instances); the first also holds the leakage states."""
    sweep = sweep_of(spec.name)
    states = side_states(spec)
    stimuli = [Stimulus(pin, side, tuple(moved.items()), j, net) for net in range(len(sweep.nets) + 1)
               for j in range(len(sweep.loads)) for pin in spec.pins_of("INPUT") for side, moved in states[pin]]
    decks, low = [], 0.0
    for load_class in sweep.classes:
        for net in range(len(sweep.nets) + 1):
            mine = tuple(s for s in stimuli if low < sweep.loads[s.load] <= load_class.max_pf and s.net == net)
            if mine:
                decks.append(Deck(spec, corner, load_class, mine, leakage=not decks))
        low = load_class.max_pf
    if sweep.loads[-1] > low:
        raise AuditError(f"{spec.name}: load {sweep.loads[-1]} pF lies beyond its last load class ({low} pF)")
    return decks


def deck_text(deck: Deck, netlists: dict) -> str:
    """The deck: the stimuli with their ramps (or driver), loads and measurements, and the leakage states."""
    spec, vdd, sweep, edges = deck.spec, deck.corner.volts, deck.sweep, deck.edges
    driver = spec.input_driver
    cell = netlists[spec.name]
    used = [cell] + ([netlists[driver]] if driver else [])
    lines = bench.deck_head(f"{spec.name} characterization, loads to {deck.load_class.max_pf:g} pF", deck.corner, used)
    lines += ["* ngspice's default gmin (1e-12 S across every junction) draws 1.8 pA at 1.8 V, more than an",
              "* off nfet leaks; the leakage states need it far smaller", f".option gmin={GMIN_S:g}"]
    ramps = [(e.start_s, sweep.ramps[e.ramp], e.rising) for e in edges]
    for s in deck.stimuli:
        k = s.key
        pin_node = f"pin{k}"
        nets = {p: ("vpwr" if v else "0") for p, v in s.side}
        nets.update({s.pin: pin_node, "VPWR": f"p{k}"})
        nets.update({o: f"{o.lower()}{k}" for o in spec.functions})
        lines.append(bench.instance(k, cell, nets))
        lines.append(f"Vp{k} p{k} 0 DC {vdd:.3f}")
        lines += [f"C{o.lower()}{k} {o.lower()}{k} 0 {sweep.loads[s.load]:g}p" for o in spec.functions]
        if driver:
            lines.append(bench.instance(f"d{k}", netlists[driver], {"A": f"in{k}", "X": f"d{k}"}))
            lines.append(f"Vs{k} d{k} {pin_node} DC 0")
            if s.net:
                lines.append(f"Cn{k} d{k} 0 {sweep.nets[s.net - 1]:g}p")
            lines.append(bench.edge_source(k, f"in{k}", ramps, vdd))
            charge_source = f"s{k}"
        else:
            lines.append(bench.edge_source(k, pin_node, ramps, vdd))
            charge_source = k
        for e in edges:
            m = f"{k}{e.tag}"
            lines.append(bench.crossing_meas(f"x{m}", pin_node, e.rising, vdd, e.start_s))
            if driver:
                lines.append(bench.slew_meas(f"tp{m}", pin_node, e.rising, vdd, e.start_s))
            for output, follows in s.moved:
                out_node, out_rising = f"{output.lower()}{k}", e.rising == follows
                lines.append(bench.crossing_meas(f"x{output.lower()}{m}", out_node, out_rising, vdd, e.start_s))
                lines.append(bench.slew_meas(f"t{output.lower()}{m}", out_node, out_rising, vdd, e.start_s))
            lines.append(bench.charge_meas(f"e{m}", f"p{k}", e.start_s, e.end_s))
            lines.append(bench.charge_meas(f"q{m}", charge_source, e.start_s, e.end_s))
    if deck.leakage:
        for state in input_states(spec):
            k = "lk" + "".join(str(v) for v in state.values())
            nets = {p: ("vpwr" if v else "0") for p, v in state.items()}
            nets.update({"VPWR": f"p{k}"})
            nets.update({o: f"{o.lower()}{k}" for o in spec.functions})
            lines += [bench.instance(k, cell, nets), f"Vp{k} p{k} 0 DC {vdd:.3f}",
                      bench.current_meas(k, f"p{k}", EDGE_START_S)]
    step = deck.load_class.max_step_s
    lines += [bench.save_card(lines), f".tran {step:g} {edges[-1].end_s:.6e} 0 {step:g}", ".end", ""]
    return "\n".join(lines)


@dataclass
class DeckResult:
    deck: Deck
    meas: dict
    seconds: float               # wall time of its ngspice run


@dataclass(frozen=True)
class Run:
    """One ngspice run: its deck and its folder (under its job's)."""
    text: str
    folder: str


@dataclass
class Job:
    """Runs that depend on earlier runs' figures: `steps` yields lists of Runs and receives each list's
    measurements ({meas name: value} per Run); what it returns is the job's result.  Ready runs of
    lower `priority` start first."""
    folder: Path
    steps: object
    priority: float = 0.0


def _timed_simulate(text: str, folder: Path) -> tuple[dict, float]:
    start = time.monotonic()
    return ngspice.simulate(text, folder), time.monotonic() - start


def drive(jobs: list, workers: int) -> list[tuple]:
    """Run every job's runs on `workers` ngspice processes at a time (one thread each), a job's next
    runs as soon as its last ones are done.  Returns [(result, seconds of its runs)] in job order."""
    results, seconds = [None] * len(jobs), [0.0] * len(jobs)
    ready, waiting, running, order = [], {}, {}, itertools.count()

    def advance(n, measurements):
        try:
            runs = jobs[n].steps.send(measurements)
        except StopIteration as stop:
            results[n] = stop.value
            return
        if not runs:
            raise AuditError(f"{jobs[n].folder}: a job asked for no runs")
        waiting[n] = [None] * len(runs)
        ready.extend((jobs[n].priority, next(order), n, k, run) for k, run in enumerate(runs))
        ready.sort(key=lambda r: r[:2])

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for n in range(len(jobs)):
            advance(n, None)
        while ready or running:
            while ready and len(running) < workers:
                _, _, n, k, run = ready.pop(0)
                running[pool.submit(_timed_simulate, run.text, jobs[n].folder / run.folder)] = (n, k)
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                n, k = running.pop(future)
                waiting[n][k], spent = future.result()
                seconds[n] += spent
                if all(m is not None for m in waiting[n]):
                    advance(n, waiting.pop(n))
    return list(zip(results, seconds))


def _deck_job(deck: Deck, netlists: dict, folder: Path) -> Job:
    """A logic cell's deck as a job of one run (its result the measurements); longest first."""
    def steps():
        meas, = yield [Run(deck_text(deck, netlists), "")]
        return meas
    return Job(folder, steps(), -_cost(deck, netlists))


def check_edge(where: str, edge: Edge, step: float, cross: float, transition: float):
    """The output settled inside its window, and the time step resolves its transition."""
    if cross + SETTLED_TRANSITIONS * transition > edge.end_s:
        raise AuditError(f"{where}: the output has not settled by the end of its window "
                         f"({edge.end_s * 1e9:.3f} ns); lengthen the settle time of its load class")
    relative, floor = STEP_TOLERANCE
    if STEP_ERROR * step * step / transition > max(relative * transition, floor):
        raise AuditError(f"{where}: a {step * 1e12:g} ps time step is too coarse for its "
                         f"{transition * 1e12:.2f} ps transition")


def event_figures(result: DeckResult) -> dict:
    """{(pin, side, input rising, load index): {quantity: {setting: value}}} of one deck, a setting
    being an index into the sweep's settings (its ramps, for cells without a driver).

    Quantities: delay_<out> and transition_<out> (ns); energy (pJ: the VPWR energy less C_load Vdd^2
    for each output that rises); charge (pC into the pin); pin_transition (ns, input-driver cells)."""
    deck, meas = result.deck, result.meas
    vdd, sweep = deck.corner.volts, deck.sweep
    out = {}
    for s in deck.stimuli:
        load = sweep.loads[s.load]
        for rising in (True, False):
            figures = out.setdefault((s.pin, s.side, rising, s.load), {})
            for e in [e for e in deck.edges if e.rising == rising]:
                m, setting = f"{s.key}{e.tag}", s.setting(e, sweep)
                energy = -vdd * meas[f"e{m}"]
                for output, follows in s.moved:
                    o = output.lower()
                    cross, transition = meas[f"x{o}{m}"], meas[f"t{o}{m}"]
                    check_edge(f"{deck.spec.name} {deck.corner.name} {s.pin} {dict(s.side)} {e.tag} "
                               f"load {load:g} pF net {s.net} {output}", e, deck.load_class.max_step_s, cross, transition)
                    figures.setdefault(f"delay_{output}", {})[setting] = (cross - meas[f"x{m}"]) * 1e9
                    figures.setdefault(f"transition_{output}", {})[setting] = transition * 1e9
                    if rising == follows:
                        energy -= load * 1e-12 * vdd * vdd
                figures.setdefault("energy", {})[setting] = energy * 1e12
                figures.setdefault("charge", {})[setting] = meas[f"q{m}"] * 1e12
                if deck.spec.input_driver:
                    figures.setdefault("pin_transition", {})[setting] = meas[f"tp{m}"] * 1e9
    return out


def merged_events(results: list, settings: int) -> dict:
    """The events of a cell's decks, every quantity an array over the `settings` settings."""
    merged = {}
    for result in results:
        for event, figures in event_figures(result).items():
            mine = merged.setdefault(event, {})
            for quantity, values in figures.items():
                mine.setdefault(quantity, {}).update(values)
    for event, figures in merged.items():
        for quantity, values in figures.items():
            if sorted(values) != list(range(settings)):
                raise AuditError(f"{event}: {quantity} measured at settings {sorted(values)} of {settings}")
            figures[quantity] = np.array([values[k] for k in range(settings)])
    return merged


def sta_pin_transition(driver, capacitance: dict) -> float:
    """The slowest transition OpenSTA computes at a pin of `capacitance` ({'rise_capacitance',
    'fall_capacitance'} pF) driven by `driver` (CellTiming) alone: its rise_transition and
    fall_transition tables at that load (linear in the load, as the values are written), over every
    input transition of its index_1."""
    worst = 0.0
    for arc in driver.arcs:
        for table, kind in (("rise_transition", "rise_capacitance"), ("fall_transition", "fall_capacitance")):
            load = round(capacitance[kind], 6)
            if not driver.loads[0] <= load <= driver.loads[-1]:
                raise AuditError(f"{driver.cell}: a {load} pF pin lies outside its index_2")
            for row in arc.tables[table]:
                worst = max(worst, float(np.interp(load, driver.loads, np.round(row, 5))))
    return worst


def driven_max_transition(spec, corner: bench.Corner, events: dict, driver) -> tuple[float, dict]:
    """(the end of a driven cell's index_1 in ns, its pin capacitances): the slowest transition STA
    computes at its pins for `driver`, their capacitance the largest charge over the pin edges up to
    that transition.  From every simulated edge down, the two settle on their largest consistent
    pair within MAX_TRANSITION_ROUNDS rounds (the charge barely grows with the pin transition)."""
    slowest = np.inf
    for _ in range(MAX_TRANSITION_ROUNDS):
        capacitance = pin_capacitance(spec, corner, events, slowest)
        new = max(sta_pin_transition(driver, capacitance[pin]) for pin in spec.pins_of("INPUT"))
        if abs(new - slowest) < 0.5e-6:
            return new, capacitance
        slowest = new
    raise AuditError(f"{spec.name} {corner.name}: max_transition and pin capacitance still move after "
                     f"{MAX_TRANSITION_ROUNDS} rounds")


def driven_slews(events: dict, slowest: float) -> tuple:
    """index_1 of an input-driver cell: DRIVEN_SLEWS points, geometric, from the fastest pin transition
    of any event to `slowest` (rounded up to 0.01 ps)."""
    fastest = min(f["pin_transition"].min() for f in events.values())
    if slowest <= fastest * 1.05:
        raise AuditError(f"the pin transitions span only {fastest:.5f}-{slowest:.5f} ns")
    slews = [round(float(x), 5) for x in np.geomspace(fastest, slowest, DRIVEN_SLEWS)]
    return tuple(slews[:-1] + [np.ceil(slowest * 1e5 - 1e-6) / 1e5])


def _chain(pin_transitions: np.ndarray, values: np.ndarray) -> tuple[list, list]:
    """The settings from the fastest pin transition on, each kept only if its transition grows past
    the previous one's (dropping the driver's saturated fast end): (transitions, values)."""
    first = int(np.argmin(pin_transitions))
    xs, ys = [pin_transitions[first]], [values[first]]
    for x, y in zip(pin_transitions[first + 1:], values[first + 1:]):
        if x > xs[-1]:
            xs.append(x)
            ys.append(y)
    return xs, ys


def regrid(pin_transitions: np.ndarray, values: np.ndarray, slews) -> np.ndarray:
    """Values at the pin transitions `slews`: linear in the pin transition between the driver's
    settings (_chain), held at the fastest transition's value below it."""
    xs, ys = _chain(pin_transitions, values)
    if slews[-1] > xs[-1] + 0.5e-5:
        raise AuditError(f"index_1 {slews[-1]} ns lies beyond the slowest pin transition {xs[-1]:.5f} ns")
    return np.interp(slews, xs, ys)


def largest_up_to(pin_transitions: np.ndarray, values: np.ndarray, slowest: float) -> float:
    """The largest value over the pin edges no slower than `slowest`, linear in the pin transition
    between the driver's settings (_chain), as the tables are."""
    xs, ys = _chain(pin_transitions, values)
    return float(max([y for x, y in zip(xs, ys) if x <= slowest] + [np.interp(slowest, xs, ys)]))


def pin_capacitance(spec, corner: bench.Corner, events: dict, slowest: float = np.inf) -> dict:
    """{input pin: {'capacitance', 'rise_capacitance', 'fall_capacitance'}} pF.  With an input driver:
    the largest charge it delivers into the pin over an edge, over the side-input states and the pin
    edges up to `slowest` ns (largest_up_to), outputs at max_capacitance; `capacitance` the larger of
    rise and fall.  Without: the edge of SLEWS_NS[CAP_SLEW] at the first state, outputs at
    LOADS_PF[CAP_LOAD]; `capacitance` their mean."""
    states, last = side_states(spec), len(sweep_of(spec.name).loads) - 1
    capacitance = {}
    for pin in spec.pins_of("INPUT"):
        if spec.input_driver:
            charge = {rising: max(largest_up_to(f["pin_transition"], np.abs(f["charge"]), slowest)
                                  for f in (events[(pin, side, rising, last)] for side, _ in states[pin]))
                      for rising in (True, False)}
        else:
            side = states[pin][0][0]
            charge = {rising: abs(events[(pin, side, rising, CAP_LOAD)]["charge"][CAP_SLEW]) for rising in (True, False)}
        rise, fall = charge[True] / corner.volts, charge[False] / corner.volts
        capacitance[pin] = {"capacitance": max(rise, fall) if spec.input_driver else (rise + fall) / 2,
                            "rise_capacitance": rise, "fall_capacitance": fall}
    return capacitance


def fold(spec, corner: bench.Corner, results: list, driver=None) -> CellTiming:
    """Tables, capacitances and leakage of one cell at one corner from its decks' measurements;
    `driver`: the CellTiming of its input driver at that corner, if it has one."""
    sweep = sweep_of(spec.name)
    events = merged_events(results, len(sweep.settings))
    if spec.input_driver:
        slowest, capacitance = driven_max_transition(spec, corner, events, driver)
        slews = driven_slews(events, slowest)
        for figures in events.values():
            for q in [q for q in figures if q not in ("pin_transition", "charge")]:
                figures[q] = regrid(figures["pin_transition"], figures[q], slews)
    else:
        capacitance = pin_capacitance(spec, corner, events)
        slews = sweep.ramps
    shape = (len(slews), len(sweep.loads))

    def worst(pin, sides, rising, quantity):
        """The maximum over `sides` of a quantity, as a table."""
        table = np.full(shape, -np.inf)
        for side in sides:
            for j in range(shape[1]):
                table[:, j] = np.maximum(table[:, j], events[(pin, side, rising, j)][quantity])
        return table

    arcs = []
    for arc in arcs_of(spec):
        tables = {}
        for in_rising in (True, False):
            out = "rise" if in_rising == (arc.sense == "positive_unate") else "fall"
            tables[f"cell_{out}"] = worst(arc.related_pin, arc.sides, in_rising, f"delay_{arc.output}")
            tables[f"{out}_transition"] = worst(arc.related_pin, arc.sides, in_rising, f"transition_{arc.output}")
        arcs.append(ArcTables(arc, {k: tables[k] for k in TABLES}))
    states = side_states(spec)
    powers = []
    for output in spec.functions:
        for pin in spec.pins_of("INPUT"):
            moving = [(side, moved[output]) for side, moved in states[pin] if output in moved]
            if moving:
                tables = {kind: np.maximum.reduce([worst(pin, [side], out_rising == follows, "energy")
                                                   for side, follows in moving])
                          for out_rising, kind in ((True, "rise_power"), (False, "fall_power"))}
                powers.append(PowerTables(pin, output, tables))
    meas = next(r.meas for r in results if r.deck.leakage)
    leakage = {when(state): -corner.volts * meas["lk" + "".join(str(v) for v in state.values())] * 1e9
               for state in input_states(spec)}
    return CellTiming(spec.name, tuple(slews), sweep.loads, capacitance, arcs, powers, leakage, spec.input_driver,
                      sum(r.seconds for r in results))


def characterized_cells():
    """The cells the Liberty characterizes: combinational, sequential and tie (not tap or fill)."""
    return [spec for spec in CELLS if spec.kind in ("combinational", "sequential", "tie")]


def characterize_library(gds_dir: Path, run_dir: Path, corners=None, cells=None) -> dict:
    """Characterize every characterized cell (or `cells`) at `corners` (default all of T.CORNERS).

    Extracts each cell (and each input driver) once into <run_dir>/<cell>/, then runs its decks in
    <run_dir>/<cell>/<corner>/..., as many at a time as there are cores.  Returns {corner name:
    LibraryTiming}.
    """
    run_dir = Path(run_dir).resolve()
    corners = [bench.Corner.of(c) for c in (corners or T.CORNERS)]
    specs = [by_name(c) for c in cells] if cells else characterized_cells()
    needed = {s.name for s in specs} | {s.input_driver for s in specs if s.input_driver}
    netlists = {name: bench.extract_cell(name, gds_dir, run_dir / name) for name in sorted(needed)}
    return characterize(specs, netlists, corners, run_dir)


def characterize(specs, netlists: dict, corners, run_dir: Path) -> dict:
    """Run the decks of `specs` at `corners` on `netlists` ({cell: CellNetlist}, drivers included), all
    in one pool sharing the cores: a logic cell's decks (longest first), a flop's clock-to-Q, static and
    search jobs (sequential.py; the searches first, their rounds being the longest chain), a tie cell's
    operating point (tie.py).  An input driver is characterized too (its tables set a driven cell's
    index_1), but only `specs` are returned: CellTiming, FlopTiming or TieTiming, in the order given."""
    from . import sequential, tie                 # they build on this module's settings
    version = bench.ngspice_version(run_dir)
    names = [s.name for s in specs]
    simulated = [by_name(n) for n in dict.fromkeys([s.input_driver for s in specs if s.input_driver] + names)]
    jobs, owners = [], []
    for corner, spec in itertools.product(corners, simulated):
        folder = Path(run_dir) / spec.name / corner.name
        if spec.kind == "combinational":
            mine = [_deck_job(deck, netlists, folder / deck.name) for deck in decks_of(spec, corner)]
        elif spec.kind == "sequential":
            mine = sequential.jobs(spec, corner, netlists[spec.name], folder)
        elif spec.kind == "tie":
            mine = [Job(folder, tie.steps(spec, corner, netlists[spec.name]))]
        else:
            raise AuditError(f"{spec.name}: a {spec.kind} cell has no Liberty figures to characterize")
        jobs += mine
        owners += [(spec, corner)] * len(mine)
    done = drive(jobs, max(1, min(len(jobs), cores())))
    out = {}
    for corner in corners:
        folded = {}
        for spec in simulated:           # drivers first
            mine = [(job, result) for job, owner, result in zip(jobs, owners, done) if owner == (spec, corner)]
            seconds = sum(spent for _, (_, spent) in mine)
            if spec.kind == "combinational":
                results = [DeckResult(deck, meas, spent) for deck, (_, (meas, spent))
                           in zip(decks_of(spec, corner), mine)]
                folded[spec.name] = fold(spec, corner, results, folded.get(spec.input_driver))
            elif spec.kind == "sequential":
                folded[spec.name] = sequential.fold(spec, corner, [result for _, (result, _) in mine], seconds)
            else:
                folded[spec.name] = tie.TieTiming(spec.name, mine[0][1][0], seconds)
        timings = [folded[n] for n in names]
        out[corner.name] = LibraryTiming(corner, timings, version, seconds={t.cell: t.seconds for t in timings})
    return out


def _cost(deck: Deck, netlists: dict) -> float:
    """A rough ngspice cost of a deck, to start the longest first: devices x time steps."""
    cells = [deck.spec.name] + ([deck.spec.input_driver] if deck.spec.input_driver else [])
    devices = sum(len(device_lines(netlists[c].path)) for c in cells)
    return len(deck.stimuli) * devices * deck.edges[-1].end_s / deck.load_class.max_step_s
