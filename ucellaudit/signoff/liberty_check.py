"""Every Liberty entry of the logic cells against an independent simulation at a point off the grid.

The flip-flops and the tie cell have their own benches (flop_check.py); simulate_library,
check_library, report and main cover every cell with a Liberty function or a flip-flop.

Independent of the characterizer (ucellaudit/liberty/bench.py, characterize.py, writer.py): the
decks are filled from the hand-written templates benches/liberty_check_*.sp, the waveforms come
back through ngspice's `wrdata`, and every figure is measured here with numpy (crossings,
integrals).  Shared with it: the Liberty reader, the function parser, the C-only Magic extraction
(the circuit both describe) and ngspice with the kit's combined models.

Two ngspice runs per cell and corner, each instance with its own VPWR source:
- the edge run (short, fine steps): an instance per input, per state of the other inputs under
  which it moves an output, per input edge, every output loaded by the load of one point off the
  table grid (off_grid_point).  A timing group (related_pin, timing_sense) is judged on the states
  of its sense: delay (input 50 % to output 50 %) and transition (20-80 % of the supply), the
  largest over those states.  The same instances give internal_power: Vdd * the integral of the
  VPWR current over the run, less C_load * Vdd^2 for each output that rises, the largest over the
  states that make each output edge.
- the charge run (long, coarser steps): the charge into each input over a whole edge / Vdd, both
  edges, the other inputs at the first state (binary order) in which the input moves an output;
  and one DC instance per input state (inputs on ideal sources, outputs unloaded): leakage_power
  is Vdd * the VPWR current, cell_leakage_power their mean.
A cell with an input driver (CellSpec.input_driver: the pass-transistor adder) has every input
driven by that cell, itself fed by an ideal ramp of DRIVEN_RAMP_NS: its tables are indexed by the
transition measured at the pin, so each instance is judged at its own measured pin transition.  Its
timing and power are judged on two sets of instances: the driver alone, and the driver with
DRIVEN_NET_PF more on the pin net (the net's other fanout), whose slower pin edges reach the part of
index_1 that only such edges give.  Its pin capacitance is the largest charge the driver delivers
over the states and the pin edges up to the pin's max_transition, every output at max_capacitance:
edges from the driver's fastest and slowest ramps in the Liberty and from the slowest with each of
CAP_NETS_PF on the net, the charge taken linear in the measured pin transition between them.  It
also gets the driver claim: the delays through the named driver alone within CLAIM_TOLERANCE of the
Liberty at the measured pin transition; through the weaker REPORTED_DRIVER (same ramp and load) the
difference is only reported.
"""
import argparse
import itertools
import string
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from ..cells import CELLS, by_name
from ..drivers import magic
from ..drivers._process import cores, run_tool
from ..errors import AuditError
from ..liberty.boolean import parse
from ..liberty.reader import read_liberty
from ..netlists import subckt_ports, write_subckt
from ..tech import T

REPO = Path(__file__).resolve().parents[2]
BENCHES = Path(__file__).resolve().parent / "benches"
SCHEMATIC = REPO / "library" / "spice" / f"{T.LIB}.spice"
LIBERTY_DIR = REPO / "library" / "lib"
REPORT = REPO / "reports" / "liberty_check.md"

LOW, MID, HIGH = 0.2, 0.5, 0.8      # transition and delay thresholds, fractions of the supply
EDGE_AT_S = 0.2e-9                  # every ramp starts here
FINE_STEP_S = 2e-12                 # largest step of the edge run (crossings; pin transitions of 25 ps)
FINE_SETTLE_S = 2e-9                # the edge run, and the energy window, end this long after the ramps
LONG_STEP_S = 10e-12                # largest step of the charge run (charges within 0.2 % of 2 ps steps)
LONG_SETTLE_S = 10e-9               # the charge run, and the charge window, end this long after the ramps
VECTORS_PER_FILE = 16               # columns of one wrdata file

# (relative, absolute floor) per entry type; a figure passes when |Liberty - simulated| is at most
# the larger of relative * |simulated| and the floor.  Units: ns, pF, pJ, nW.  The energy floor,
# 0.2 fJ, is what 0.06 fF charged to 1.8 V takes: below the smallest coupling an input has to an
# output, and a twentieth of the inverter's rise energy, so a swap of rise and fall stays visible.
# The leakage floor, 1e-6 nW, is the Liberty's print resolution: the tie cell draws no VPWR current
# but numerical noise (1e-18 A), and the smallest other leakage figure is 200 times the floor.
TOLERANCES = {
    "delay": (0.05, 0.002),
    "transition": (0.05, 0.002),
    "capacitance": (0.05, 0.0),
    "energy": (0.10, 0.0002),
    "leakage": (0.10, 1e-6),
}
DRIVEN_RAMP_NS = 0.3                # a driven cell's point: its driver's input ramp (20-80 %), which puts
                                    # the pin transitions inside the hybrid's index_1 at both corners
DRIVEN_NET_PF = 0.010               # and its second point: this much more on the pin net, which puts them
                                    # in the upper half of index_1, short of max_transition
CAP_NETS_PF = (0.010, 0.040)        # a driven pin's capacitance: pin-net capacitances whose edges reach past
                                    # max_transition in every state at both corners
CLAIM_TOLERANCE = 0.10              # delays through the named input driver within 10 % of the Liberty
REPORTED_DRIVER = f"{T.LIB}_inv_1"  # a weaker driver: its difference is reported, not judged

RAILS = {"VGND": "0", "VPB": "vdd", "VNB": "0"}   # VPWR: the instance's own source (drivers: vdd)
SENSES = {"positive_unate": (True,), "negative_unate": (False,), "non_unate": (True, False)}


# The flip-flops' timing constraints (flop_check.py): times, gated as the delays are.
CONSTRAINT_TOLERANCES = {entry: TOLERANCES["delay"] for entry in ("setup", "hold", "min_pulse_width")}


def within(entry: str, simulated: float, liberty: float) -> bool:
    """The gate: |Liberty - simulated| <= max(relative * |simulated|, floor) of the entry type."""
    relative, floor = {**TOLERANCES, **CONSTRAINT_TOLERANCES}[entry]
    return abs(liberty - simulated) <= max(relative * abs(simulated), floor) * (1 + 1e-9)


@dataclass
class Figure:
    entry: str                   # delay, transition, capacitance, energy, leakage
    what: str                    # e.g. "Y from A negative_unate cell_rise"
    simulated: float
    liberty: float
    slew: float = float("nan")   # ns: the (pin) transition of the point, if any
    load: float = float("nan")   # pF

    @property
    def passed(self):
        return within(self.entry, self.simulated, self.liberty)

    @property
    def error(self):
        return (self.liberty - self.simulated) / self.simulated if self.simulated else float("nan")


@dataclass
class Probe:
    """One instance of the cell in the deck and what it measures."""
    key: str
    kind: str                    # timing, claim, capacitance, leakage
    state: tuple                 # ((pin, 0 or 1), ...): the other inputs, or every input (leakage)
    pin: str = ""                # the switching input
    rising: bool = True          # its edge
    moved: tuple = ()            # ((output, follows), ...): the outputs it moves, following it or not
    ramp_ns: float = 0.0         # 20-80 % time of the ideal ramp (on the pin, or on the driver's input)
    load_pf: float = 0.0         # on every output
    driver: str = ""             # the cell driving the pin, "" for an ideal ramp
    net_pf: float = 0.0          # on the driven pin's net besides the pin (the driver's other fanout)


@dataclass
class Edge:
    """What a timing (or claim) instance measured at one output it moves: ns, pJ.  The energy is
    the instance's, one for every output that the edge moves."""
    probe: Probe
    output: str
    follows: bool
    pin_transition: float
    delay: float
    transition: float
    energy: float

    @property
    def output_rising(self):
        return self.probe.rising == self.follows


@dataclass
class Simulation:
    """Everything one run measured for one cell at one corner."""
    cell: str
    corner: str
    edges: list                  # Edge
    charges: list                # (Probe, charge / Vdd in pF, pin transition in ns or NaN)
    leakage: dict                # input state -> nW
    seconds: float               # wall time of its ngspice runs, added


@dataclass
class CellCheck:
    cell: str
    corner: str
    figures: list
    claims: list                 # Figure of the driver claim (entry "delay", what names the driver)
    seconds: float
    margins: list = field(default_factory=list)   # flop_check.Margin of a flip-flop's setup and hold

    @property
    def failed(self):
        return [f for f in self.figures if not f.passed]


@dataclass(frozen=True)
class Netlist:
    cell: str
    path: Path
    ports: tuple


# ---------------------------------------------------------------- netlists, functions, the point


def extract(cell: str, gds_dir: Path, run_dir: Path) -> Netlist:
    """The C-only Magic extraction of <gds_dir>/<cell>.gds, ports ordered as the hand schematic."""
    order = write_subckt(SCHEMATIC, cell, Path(run_dir) / "ports.spice")
    extraction = magic.extract(Path(gds_dir) / f"{cell}.gds", cell, Path(run_dir), ports_from=order)
    ports = tuple(subckt_ports(extraction.c, cell))
    if ports != tuple(subckt_ports(order, cell)):
        raise AuditError(f"{extraction.c}: ports {' '.join(ports)} differ from {SCHEMATIC}'s")
    return Netlist(cell, extraction.c, ports)


def netlists_of(spec, gds_dir: Path, run_dir: Path) -> dict:
    """{cell: Netlist} of the cell and, if it has one, its input driver and REPORTED_DRIVER."""
    cells = [spec.name] + ([spec.input_driver, REPORTED_DRIVER] if spec.input_driver else [])
    return {c: extract(c, gds_dir, Path(run_dir) / c) for c in cells}


def sensitizing_states(spec, pin: str) -> list[tuple]:
    """[(side state, moved)]: every state of the other inputs (binary order, the first pin most
    significant) under which `pin` moves an output, with ((output, follows), ...) of the outputs it
    moves and whether each follows the pin (positive) or opposes it (negative)."""
    functions = {o: parse(f, f"{spec.name}/{o}") for o, f in spec.functions.items()}
    found = []
    for side in input_states([p for p in spec.pins_of("INPUT") if p != pin]):
        moved = []
        for output in spec.pins_of("OUTPUT"):
            low, high = (functions[output].evaluate({**dict(side), pin: v}) for v in (0, 1))
            if low != high:
                moved.append((output, high == 1))
        if moved:
            found.append((side, tuple(moved)))
    return found


def input_states(pins) -> list[tuple]:
    return [tuple(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def off_grid_point(table) -> tuple[float, float]:
    """(input transition, load): the geometric centre of the grid square between index_1[n/2] and
    the next, and index_2[n/2 + 1] and the next (7 x 7: index_1[3..4], index_2[4..5]), away from
    the specify point (2, 3) and from the table's last row and column."""
    i = len(table.index_1) // 2
    j = min(len(table.index_2) // 2 + 1, len(table.index_2) - 2)
    x, y = table.index_1, table.index_2
    return float(np.sqrt(x[i] * x[i + 1])), float(np.sqrt(y[j] * y[j + 1]))


def max_capacitance(library_cell, spec) -> float:
    """The largest max_capacitance of the cell's outputs (pF)."""
    values = [library_cell.pins[o].capacitances.get("max_capacitance") for o in spec.pins_of("OUTPUT")]
    if any(v is None for v in values):
        raise AuditError(f"{spec.name}: an output without max_capacitance in the Liberty")
    return max(values)


def first_table(library, cell: str):
    """The cell_rise table of the first timing group of the cell's first output in the Liberty."""
    spec = by_name(cell)
    timings = library.cells[cell].pins[spec.pins_of("OUTPUT")[0]].timings
    if not timings:
        raise AuditError(f"{library.path}: no timing group on {cell}/{spec.pins_of('OUTPUT')[0]}")
    return timings[0].tables["cell_rise"]


def plan(spec, library) -> list[Probe]:
    """The instances of one cell.  The point: the load from the grid of its first timing table, the
    ramp too for an ideal-ramp cell; a driven cell's driver takes DRIVEN_RAMP_NS, alone and with
    DRIVEN_NET_PF on the pin net, and for its pin capacitance, at max_capacitance, the fastest and the
    slowest ramp the Liberty gives the driver (its index_1 ends), the slowest also with each of
    CAP_NETS_PF."""
    outputs, inputs, driver = spec.pins_of("OUTPUT"), spec.pins_of("INPUT"), spec.input_driver
    library_cell = library.cells[spec.name]
    slew, load = off_grid_point(first_table(library, spec.name))
    ramp = DRIVEN_RAMP_NS if driver else slew
    nets = (0.0, DRIVEN_NET_PF) if driver else (0.0,)
    # pin capacitance: a driven pin at max_capacitance, every state; an ideal ramp, the first state
    if driver:
        ramps = first_table(library, driver).index_1
        cap_load = max_capacitance(library_cell, spec)
        cap_edges = [(float(ramps[0]), 0.0), (float(ramps[-1]), 0.0)] + [(float(ramps[-1]), n) for n in CAP_NETS_PF]
    else:
        cap_load, cap_edges = load, [(ramp, 0.0)]
    count = itertools.count()
    probes = []
    for pin in inputs:
        states = sensitizing_states(spec, pin)
        for (side, moved), rising in itertools.product(states, (True, False)):
            probes += [Probe(f"t{next(count)}", "timing", side, pin, rising, moved, ramp, load, driver, net)
                       for net in nets]
            if driver:
                probes.append(Probe(f"d{next(count)}", "claim", side, pin, rising, moved, ramp, load,
                                    REPORTED_DRIVER))
        for (side, moved), rising in itertools.product(states if driver else states[:1], (True, False)):
            probes += [Probe(f"c{next(count)}", "capacitance", side, pin, rising, moved, cap_ramp, cap_load,
                             driver, net) for cap_ramp, net in cap_edges]
    probes += [Probe(f"l{next(count)}", "leakage", state) for state in input_states(inputs)]
    return probes


# ---------------------------------------------------------------- the deck


def template(name: str, prefix: str = "liberty_check", **values) -> str:
    """benches/<prefix>_<name>.sp with `values` filled in."""
    return string.Template((BENCHES / f"{prefix}_{name}.sp").read_text()).substitute(values)


def port_nets(netlist: Netlist, nets: dict) -> str:
    """The instance's nets in the netlist's port order: `nets` {port: net}, the rails for the rest."""
    return " ".join(nets.get(p) or RAILS[p] for p in netlist.ports)


def probe_text(probe: Probe, spec, netlists: dict, volts: float) -> str:
    """The lines of one instance, from its template."""
    key, netlist = probe.key, netlists[spec.name]
    outputs = spec.pins_of("OUTPUT")
    nets = {"VPWR": f"{key}_vpwr", **{p: ("vdd" if v else "0") for p, v in probe.state},
            **{o: f"{key}_{o.lower()}" for o in outputs}}
    side = " ".join(f"{p}={v}" for p, v in probe.state) or "-"
    if probe.kind == "leakage":
        return template("dc", key=key, what=f"DC, inputs {side}", volts=f"{volts:.3f}",
                        ports=port_nets(netlist, nets), cell=netlist.cell)
    nets[probe.pin] = f"{key}_in"
    loads = "\n".join(f"C{key}_{o.lower()} {key}_{o.lower()} 0 {probe.load_pf:.6g}p" for o in outputs)
    what = (f"{probe.kind}: {probe.pin} {'rising' if probe.rising else 'falling'}, other inputs {side}, "
            f"ramp {probe.ramp_ns:g} ns{' into ' + probe.driver if probe.driver else ''}"
            f"{f' with {probe.net_pf:g} pF on the pin net' if probe.net_pf else ''}, "
            f"every output loaded by {probe.load_pf:g} pF")
    ramp_end = EDGE_AT_S + probe.ramp_ns * 1e-9 / (HIGH - LOW)
    high = probe.rising
    fields = dict(key=key, what=what, volts=f"{volts:.3f}", ports=port_nets(netlist, nets), cell=netlist.cell,
                  loads=loads, t0=f"{EDGE_AT_S:.6e}", t1=f"{ramp_end:.6e}")
    if probe.driver:
        driver = by_name(probe.driver)
        d_in, d_out = driver.pins_of("INPUT")[0], driver.pins_of("OUTPUT")[0]
        if parse(driver.functions[d_out]).evaluate({d_in: 1}) == 0:
            high = not high                  # an inverting driver gets the opposite ramp
        fields.update(driver=probe.driver, driver_ports=port_nets(
            netlists[probe.driver], {d_in: f"{key}_src", d_out: f"{key}_drv", "VPWR": "vdd"}),
            net=(f"* the pin net's other fanout, on the driver's side of the current source\n"
                 f"C{key}_net {key}_drv 0 {probe.net_pf:.6g}p") if probe.net_pf else "* nothing else on the pin net")
    v0, v1 = (0.0, volts) if high else (volts, 0.0)
    return template("driven" if probe.driver else "ramp", v0=f"{v0:.3f}", v1=f"{v1:.3f}", **fields)


def probe_vectors(probe: Probe) -> dict:
    """{quantity: ngspice vector} written for one instance."""
    key = probe.key
    if probe.kind == "leakage":
        return {"supply": f"i(v{key}_vpwr)"}
    if probe.kind == "capacitance":
        return {"charge": f"i(v{key}_pin)", "pin": f"v({key}_in)"} if probe.driver else {"charge": f"i(v{key}_in)"}
    return {"pin": f"v({key}_in)", "supply": f"i(v{key}_vpwr)",
            **{output: f"v({key}_{output.lower()})" for output, _ in probe.moved}}


def deck_head(cell: str, netlists: dict, corner: str) -> str:
    """The head of a deck: models and temperature of the corner, the netlists, the shared rail."""
    section, volts, celsius = T.CORNERS[corner]
    includes = "\n".join(f'.include "{path}"' for path in dict.fromkeys(n.path for n in netlists.values()))
    return template("head", title=f"{cell} Liberty check at {corner}", corner=corner, section=section,
                    volts=f"{volts:.3f}", celsius=f"{celsius:.1f}", models=kit.spice_models(), includes=includes)


def deck_run(columns: list, step_s: float, stop_s: float) -> tuple[str, list]:
    """The transient to stop_s with steps of at most step_s, writing `columns` [(instance key, quantity,
    ngspice vector)]; and its data files [(file name, [(instance key, quantity), ...])]."""
    files, writes = [], []
    for n in range(0, len(columns), VECTORS_PER_FILE):
        chunk = columns[n:n + VECTORS_PER_FILE]
        files.append((f"data{n // VECTORS_PER_FILE:03d}.txt", [(k, q) for k, q, _ in chunk]))
        writes.append(f"wrdata {files[-1][0]} {' '.join(v for _, _, v in chunk)}")
    return template("run", step=f"{step_s:g}", stop=f"{stop_s:.6e}", writes="\n".join(writes)), files


def deck(spec, netlists: dict, corner: str, probes: list, step_s: float, settle_s: float) -> tuple[str, list]:
    """The deck of `probes` and its data files [(file name, [(probe key, quantity), ...])]."""
    volts = T.CORNERS[corner][1]
    columns = [(p.key, q, v) for p in probes for q, v in probe_vectors(p).items()]
    stop = EDGE_AT_S + max(p.ramp_ns for p in probes) * 1e-9 / (HIGH - LOW) + settle_s
    run, files = deck_run(columns, step_s, stop)
    parts = [deck_head(spec.name, netlists, corner)] + [probe_text(p, spec, netlists, volts) for p in probes] + [run]
    return "\n".join(parts), files


def run_deck(text: str, files: list, run_dir: Path) -> tuple:
    """Run the deck in run_dir, one thread; return its waveforms (read_waveforms)."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "bench.sp").write_text(text)
    (run_dir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    for name, _ in files:
        (run_dir / name).unlink(missing_ok=True)
    proc = run_tool(["ngspice", "-b", "bench.sp"], run_dir, {"OMP_NUM_THREADS": "1"})
    if proc.returncode != 0:
        raise AuditError(f"{run_dir / 'bench.sp'}: ngspice exit code {proc.returncode} (see {run_dir}/ngspice.log)")
    return read_waveforms(files, run_dir)


def read_waveforms(files: list, run_dir: Path) -> tuple:
    """(time, {(probe key, quantity): waveform}) from the wrdata files of a run."""
    t, waves = None, {}
    for name, columns in files:
        path = Path(run_dir) / name
        if not path.is_file():
            raise AuditError(f"{Path(run_dir) / 'bench.sp'}: ngspice wrote no {name} (see {run_dir}/ngspice.log)")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[1] != len(columns) + 1:
            raise AuditError(f"{path}: {data.shape[1] - 1} columns where {len(columns)} were written")
        t = data[:, 0]
        waves.update({c: data[:, k + 1] for k, c in enumerate(columns)})
    return t, waves


# ---------------------------------------------------------------- measurements


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> float:
    """The time of the last crossing of `level` in the given direction, linear between points."""
    s = (v - level) if rising else (level - v)
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if not k.size:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V")
    k = k[-1]
    return float(t[k] + (t[k + 1] - t[k]) * -s[k] / (s[k + 1] - s[k]))


def integral(t: np.ndarray, i: np.ndarray, start: float = EDGE_AT_S, end: float = np.inf) -> float:
    """The integral of i from `start` (the edges' start) to `end` (the end of the run); each end a
    time point of the run (a ramp's corner is one)."""
    w = (t >= start) & (t <= end)
    return float(np.trapezoid(i[w], t[w]))


def measure_edges(probe: Probe, t: np.ndarray, waves: dict, volts: float) -> list[Edge]:
    """An Edge per output the instance moves."""
    pin = waves[(probe.key, "pin")]
    energy = -volts * integral(t, waves[(probe.key, "supply")])
    energy -= sum(probe.rising == follows for _, follows in probe.moved) * probe.load_pf * 1e-12 * volts ** 2
    edges = []
    for output, follows in probe.moved:
        out, up = waves[(probe.key, output)], probe.rising == follows
        try:
            delay = crossing(t, out, MID * volts, up) - crossing(t, pin, MID * volts, probe.rising)
            pin_slew = abs(crossing(t, pin, HIGH * volts, probe.rising) - crossing(t, pin, LOW * volts, probe.rising))
            out_slew = abs(crossing(t, out, HIGH * volts, up) - crossing(t, out, LOW * volts, up))
        except ValueError as e:
            raise AuditError(f"{probe.key} ({probe.pin} -> {output}): {e}") from None
        edges.append(Edge(probe, output, follows, pin_slew * 1e9, delay * 1e9, out_slew * 1e9, energy * 1e12))
    return edges


def simulation_jobs(spec, library, netlists: dict, corner: str, run_dir: Path) -> list:
    """The two runs of a cell at a corner, [(deck, files, probes, run dir)]: the edges (timing
    and claim instances: fine steps, short) and the charges (capacitance and DC instances: the
    slow settling of max_capacitance through pass gates needs a long run; coarser steps suffice)."""
    probes = plan(spec, library)
    runs = [("edges", ("timing", "claim"), FINE_STEP_S, FINE_SETTLE_S),
            ("charges", ("capacitance", "leakage"), LONG_STEP_S, LONG_SETTLE_S)]
    jobs = []
    for name, kinds, step, settle in runs:
        mine = [p for p in probes if p.kind in kinds]
        jobs.append((*deck(spec, netlists, corner, mine, step, settle), mine, Path(run_dir) / name))
    return jobs


def measure(spec, corner: str, results: list) -> Simulation:
    """The Simulation of a cell from its runs [(probes, (time, waves), seconds)]."""
    volts = T.CORNERS[corner][1]
    edges, charges, leakage = [], [], {}
    for probes, (t, waves), _ in results:
        for p in probes:
            if p.kind in ("timing", "claim"):
                edges += measure_edges(p, t, waves, volts)
            elif p.kind == "capacitance":
                pin = waves.get((p.key, "pin"))
                slew = float("nan") if pin is None else abs(crossing(t, pin, HIGH * volts, p.rising)
                                                             - crossing(t, pin, LOW * volts, p.rising)) * 1e9
                charges.append((p, abs(integral(t, waves[(p.key, "charge")])) / volts * 1e12, slew))
            else:
                leakage[p.state] = -volts * waves[(p.key, "supply")][0] * 1e9
    return Simulation(spec.name, corner, edges, charges, leakage, sum(s for _, _, s in results))


def timed_run(text: str, files: list, run_dir: Path) -> tuple:
    """(waveforms, wall seconds) of one run."""
    start = time.monotonic()
    waves = run_deck(text, files, run_dir)
    return waves, time.monotonic() - start


# ---------------------------------------------------------------- judging a Liberty


def _worst(pairs):
    """The (simulated, Liberty, Edge) whose simulation exceeds the Liberty most: the Liberty holds
    the largest over the states, and each state is simulated at its own point."""
    return max(pairs, key=lambda p: p[0] - p[1])


def table_at(table, slew: float, load: float) -> float:
    """The table interpolated at (slew, load); NaN (a failed figure) outside its grid."""
    try:
        return table.interpolate(slew, load)
    except ValueError:
        return float("nan")


def _extrapolated(table, slew: float, load: float) -> float:
    """The table at (slew, load), extrapolated linearly from its edge squares beyond the grid, as
    OpenSTA does: for the reported driver, whose pin transitions may pass index_1's end."""
    x, y, z = table.index_1, table.index_2, table.values
    i = int(np.clip(np.searchsorted(x, slew, side="right") - 1, 0, len(x) - 2))
    j = int(np.clip(np.searchsorted(y, load, side="right") - 1, 0, len(y) - 2))
    u, v = (slew - x[i]) / (x[i + 1] - x[i]), (load - y[j]) / (y[j + 1] - y[j])
    return float((1 - u) * (1 - v) * z[i, j] + u * (1 - v) * z[i + 1, j]
                 + (1 - u) * v * z[i, j + 1] + u * v * z[i + 1, j + 1])


def missing_figure(entry: str, what: str) -> Figure:
    """A failed figure for an entry the Liberty lacks."""
    return Figure(entry, f"{what}: not in the Liberty", float("nan"), float("nan"))


def timing_figures(spec, library_cell, edges: list, entries=("delay", "transition"), at=table_at) -> list:
    """Per timing group and output edge: the largest over the states of its sense; `at` reads a table."""
    figures = []
    for output in spec.pins_of("OUTPUT"):
        for timing in library_cell.pins[output].timings:
            group = f"{output} from {timing.related_pin} {timing.sense}"
            mine = [e for e in edges if (e.output, e.probe.pin) == (output, timing.related_pin)
                    and e.follows in SENSES.get(timing.sense, ())]
            for up, edge in ((True, "rise"), (False, "fall")):
                chosen = [e for e in mine if e.output_rising == up]
                for entry, table, value in (("delay", f"cell_{edge}", "delay"),
                                            ("transition", f"{edge}_transition", "transition")):
                    if entry not in entries:
                        continue
                    if not chosen or table not in timing.tables:
                        what = f"{group} {table}" + ("" if chosen else " (no such state)")
                        figures.append(missing_figure(entry, what))
                        continue
                    sim, lib, e = _worst([(getattr(e, value), at(timing.tables[table], e.pin_transition,
                                                                 e.probe.load_pf), e) for e in chosen])
                    figures.append(Figure(entry, f"{group} {table}", sim, lib, e.pin_transition, e.probe.load_pf))
    return figures


def power_figures(spec, library_cell, edges: list) -> list:
    """Per output and related pin: rise_power and fall_power, the largest over all states."""
    figures = []
    for output, pin in itertools.product(spec.pins_of("OUTPUT"), spec.pins_of("INPUT")):
        mine = [e for e in edges if (e.output, e.probe.pin) == (output, pin)]
        if not mine:
            continue
        groups = [g for g in library_cell.pins[output].internal_powers if g.related_pin == pin]
        for up, table in ((True, "rise_power"), (False, "fall_power")):
            what = f"{output} from {pin} {table}"
            if not groups or table not in groups[0].tables:
                figures.append(missing_figure("energy", what))
                continue
            sim, lib, e = _worst([(e.energy, table_at(groups[0].tables[table], e.pin_transition,
                                                      e.probe.load_pf), e) for e in mine if e.output_rising == up])
            figures.append(Figure("energy", what, sim, lib, e.pin_transition, e.probe.load_pf))
    return figures


def charge_up_to(points: list, slowest: float) -> float:
    """The largest charge over pin edges no slower than `slowest` ns, from [(pin transition, charge)]
    of one state and edge: linear in the transition between the measured edges; nan if no edge
    reaches `slowest`."""
    slews, values = (np.array(column) for column in zip(*sorted(points)))
    if slews[-1] < slowest:
        return float("nan")
    return float(max(list(values[slews <= slowest]) + [np.interp(slowest, slews, values)]))


def capacitance_figures(spec, library_cell, charges: list) -> list:
    """Per input: the largest charge / Vdd over the other inputs' states, per edge; `capacitance` is
    their mean for an ideal ramp, their larger for a driven pin, whose charge is the largest over the
    pin edges up to its max_transition (charge_up_to)."""
    figures = []
    for pin in spec.pins_of("INPUT"):
        library_pin = library_cell.pins[pin]
        mine = [(p, c, slew) for p, c, slew in charges if p.pin == pin]
        if spec.input_driver:
            if library_pin.max_transition is None:
                figures.append(missing_figure("capacitance", f"{pin} max_transition"))
                continue
            by_edge = {}
            for p, c, slew in mine:
                by_edge.setdefault((p.state, p.rising), []).append((slew, c))
            rise = max(charge_up_to(v, library_pin.max_transition) for (_, up), v in by_edge.items() if up)
            fall = max(charge_up_to(v, library_pin.max_transition) for (_, up), v in by_edge.items() if not up)
        else:
            rise = max(c for p, c, _ in mine if p.rising)
            fall = max(c for p, c, _ in mine if not p.rising)
        load = mine[0][0].load_pf
        whole = max(rise, fall) if spec.input_driver else (rise + fall) / 2
        for name, value in (("capacitance", whole), ("rise_capacitance", rise), ("fall_capacitance", fall)):
            liberty = library_pin.capacitances.get(name)
            if liberty is None:
                figures.append(missing_figure("capacitance", f"{pin} {name}"))
            else:
                figures.append(Figure("capacitance", f"{pin} {name}", value, liberty, load=load))
    return figures


def leakage_figures(spec, library_cell, leakage: dict) -> list:
    """leakage_power per `when` state and cell_leakage_power, nW."""
    figures = []
    groups = library_cell.state_leakage
    for when, value in groups.items():
        expr = parse(when, f"{spec.name} leakage_power when")
        states = [s for s in leakage if expr.evaluate(dict(s))]
        if len(states) == 1:
            figures.append(Figure("leakage", f"leakage_power when {when}", leakage[states[0]], value))
        else:
            figures.append(Figure("leakage", f"leakage_power when {when}: {len(states)} input states",
                                  float("nan"), value))
    covered = {s for when in groups for s in leakage if parse(when).evaluate(dict(s))}
    figures += [missing_figure("leakage", "leakage_power when " + "&".join(p if v else "!" + p for p, v in s))
                for s in leakage if s not in covered]
    total = library_cell.leakage
    mean = float(np.mean(list(leakage.values())))
    figures.append(Figure("leakage", "cell_leakage_power", mean, total) if total is not None
                   else missing_figure("leakage", "cell_leakage_power"))
    return figures


def judge(simulation: Simulation, spec, library_cell) -> CellCheck:
    """Every Liberty entry of the cell against the simulation."""
    timing = [e for e in simulation.edges if e.probe.kind == "timing"]
    figures = (timing_figures(spec, library_cell, timing) + power_figures(spec, library_cell, timing)
               + capacitance_figures(spec, library_cell, simulation.charges)
               + leakage_figures(spec, library_cell, simulation.leakage))
    claims = []
    if spec.input_driver:
        alone = [e for e in timing if not e.probe.net_pf]
        claim = [e for e in simulation.edges if e.probe.kind == "claim"]
        for driver, edges, at in ((spec.input_driver, alone, table_at), (REPORTED_DRIVER, claim, _extrapolated)):
            for f in timing_figures(spec, library_cell, edges, ("delay",), at):
                f.what = f"{f.what} through {driver}"
                claims.append(f)
    return CellCheck(simulation.cell, simulation.corner, figures, claims, simulation.seconds)


def claim_holds(figure: Figure) -> bool:
    return abs(figure.liberty - figure.simulated) <= CLAIM_TOLERANCE * abs(figure.simulated) * (1 + 1e-9)


# ---------------------------------------------------------------- the library, the report


def liberty_path(corner: str, lib_dir: Path = LIBERTY_DIR) -> Path:
    return Path(lib_dir) / f"{T.LIB}__{corner}.lib"


def checked_cells() -> list:
    """The cells the check covers: every cell with a Liberty function or a flip-flop."""
    return [s for s in CELLS if s.kind != "physical"]


def simulate_library(gds_dir: Path, run_dir: Path, cells=None, corners=None, lib_dir: Path = LIBERTY_DIR) -> dict:
    """{(cell, corner): Simulation (a logic cell) or flop_check.FlopSimulation (a flip-flop or a tie
    cell)} of the checked cells (or `cells`) at `corners` (default all): the points come from the
    Liberty files in lib_dir; every ngspice job of every cell and corner in one pool, as many at a
    time as there are cores, the flip-flops' searches (several runs in a row) first."""
    from . import flop_check           # it builds on this module
    run_dir = Path(run_dir).resolve()
    specs = [by_name(c) for c in cells] if cells else checked_cells()
    corners = list(corners or T.CORNERS)
    libraries = {c: read_liberty(liberty_path(c, lib_dir)) for c in corners}
    for library in libraries.values():
        missing = [s.name for s in specs if s.name not in library.cells]
        if missing:
            raise AuditError(f"{library.path}: no cell {', '.join(missing)}")
    netlists = {s.name: netlists_of(s, gds_dir, run_dir / s.name / "extract") for s in specs}
    cells = [(s, c) for s in specs for c in corners]
    jobs = []                                   # (cell index, the job's place in the queue, callable)
    for k, (s, c) in enumerate(cells):
        where = run_dir / s.name / c
        if s.kind == "combinational":
            jobs += [(k, 1, lambda job=job: (job[2], *timed_run(job[0], job[1], job[3])))
                     for job in simulation_jobs(s, libraries[c], netlists[s.name], c, where)]
        else:
            jobs += [(k, int(n > 0), job) for n, job in enumerate(
                flop_check.simulation_jobs(s, libraries[c], netlists[s.name][s.name], c, where))]
    jobs.sort(key=lambda job: job[1])
    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), cores()))) as pool:
        done = list(pool.map(lambda job: job[2](), jobs))
    results = {k: [] for k in range(len(cells))}
    for (k, _, _), result in zip(jobs, done):
        results[k].append(result)
    return {(s.name, c): measure(s, c, results[k]) if s.kind == "combinational"
            else flop_check.simulation(s.name, c, results[k]) for k, (s, c) in enumerate(cells)}


def check_library(gds_dir: Path, run_dir: Path, cells=None, corners=None, lib_dir: Path = LIBERTY_DIR) -> list:
    """CellCheck per checked cell (or `cells`) and corner against the Liberty files in lib_dir."""
    from . import flop_check           # it builds on this module
    simulations = simulate_library(gds_dir, run_dir, cells, corners, lib_dir)
    libraries = {c: read_liberty(liberty_path(c, lib_dir)) for c in {c for _, c in simulations}}
    return [(judge if by_name(cell).kind == "combinational" else flop_check.judge)(
        sim, by_name(cell), libraries[corner].cells[cell]) for (cell, corner), sim in simulations.items()]


def worst_error(figures, entry) -> str:
    """The largest difference (Liberty - simulated) / simulated of an entry type, signed."""
    errors = [f.error for f in figures if f.entry == entry]
    return f"{max(errors, key=abs) * 100:+.1f} %" if errors else "-"


def report(checks: list) -> str:
    """The short Markdown report: per logic cell and corner the largest difference per entry type and
    the run time, the driver claim per arc, the flip-flops' and the tie cell's section, and every
    failed figure."""
    from . import flop_check           # it builds on this module
    logic = [c for c in checks if by_name(c.cell).kind == "combinational"]
    flops = [c for c in checks if by_name(c.cell).kind != "combinational"]
    tolerance = ", ".join(f"{k} {r * 100:g} %" + (f" or {f:g}" if f else "") for k, (r, f) in TOLERANCES.items())
    entries = list(TOLERANCES)
    lines = ["# Liberty check", "",
             "Every Liberty entry of the logic cells against an independent simulation: written by",
             "`python -m ucellaudit.signoff.liberty_check`, decks from ucellaudit/signoff/benches/liberty_check_*.sp",
             "(ngspice gmin 1e-15 S), measured with numpy; no deck or measuring code is shared with the",
             "characterizer.",
             "One point off the table grid per cell (a driven cell's pins: its driver alone, and with",
             f"{DRIVEN_NET_PF * 1000:g} fF more on the pin net); timing and power at every sensitizing state, the",
             "largest over the states.  Tolerance, whichever is larger:",
             f"{tolerance} (ns, pF, pJ, nW).",
             "Columns: the largest (Liberty - simulated) / simulated of each entry type; ngspice s: wall",
             "time of the cell's two runs.", "",
             "| cell | corner | figures | failed | " + " | ".join(entries) + " | ngspice s |",
             "|---" * (len(entries) + 5) + "|"]
    lines += [f"| {c.cell} | {c.corner} | {len(c.figures)} | {len(c.failed)} | "
              + " | ".join(worst_error(c.figures, e) for e in entries) + f" | {c.seconds:.1f} |" for c in logic]
    lines.append("")
    lines += [f"{corner}: {sum(c.seconds for c in logic if c.corner == corner):.0f} s of ngspice in all."
              for corner in dict.fromkeys(c.corner for c in logic)]
    for c in [c for c in logic if c.claims]:
        drivers = list(dict.fromkeys(f.what.rsplit(" through ", 1)[1] for f in c.claims))
        arcs = list(dict.fromkeys(f.what.rsplit(" through ", 1)[0] for f in c.claims))
        by = {tuple(f.what.rsplit(" through ", 1)): f for f in c.claims}
        lines += ["", f"## Input driver claim: {c.cell}, {c.corner}", "",
                  f"Delay (the largest over the states), each pin driven by the driver fed by a {DRIVEN_RAMP_NS:g} ns",
                  f"ramp, every output at {c.claims[0].load:.5f} pF, against the Liberty at the measured pin",
                  f"transition: within {CLAIM_TOLERANCE * 100:g} % for {drivers[0]}; {REPORTED_DRIVER} is only",
                  "reported, its Liberty value extrapolated linearly past index_1 where its pin transition lies",
                  "beyond (as OpenSTA does).", "",
                  "| arc | " + " | ".join(f"{d} pin transition ns | difference" for d in drivers) + " |",
                  "|---" * (1 + 2 * len(drivers)) + "|"]
        lines += ["| " + a + " | " + " | ".join(f"{by[a, d].slew:.4f} | {by[a, d].error * 100:+.1f} %"
                                               for d in drivers) + " |" for a in arcs]
    if flops:
        lines += flop_check.report_section(flops)
    failed = [(c, f) for c in checks for f in c.failed]
    lines += ["", "## Failed figures", ""]
    lines += [f"- {c.cell} {c.corner}: {f.what}: simulated {f.simulated:.5g}, Liberty {f.liberty:.5g}"
              for c, f in failed] + [f"- {c.cell} {c.corner}: {m.what}: the margin test failed"
                                     for c in checks for m in c.margins if m.passed is False] or ["None."]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ucellaudit.signoff.liberty_check",
                                     description=__doc__.split("\n")[0])
    parser.add_argument("--gds-dir", type=Path, default=REPO / "build" / "gds", help="the built cells' GDS files")
    parser.add_argument("--run-dir", type=Path, default=REPO / "build" / "liberty_check")
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--cell", action="append", help="a logic, flip-flop or tie cell (default: all)")
    args = parser.parse_args(argv)
    try:
        checks = check_library(args.gds_dir, args.run_dir, args.cell)
    except AuditError as e:
        print(e, file=sys.stderr)
        return 2
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(checks))
    failed = [f"{c.cell} {c.corner} {f.what}" for c in checks for f in c.failed]
    failed += [f"{c.cell} {c.corner} {m.what} margin" for c in checks for m in c.margins if m.passed is False]
    print(f"{sum(len(c.figures) + len(c.margins) for c in checks)} figures and margin tests, {len(failed)} failed; "
          f"report {args.report}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
