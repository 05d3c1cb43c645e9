"""Function sign-off at each corner: the extracted cells, simulated, against the Verilog model.

Combinational cells: one transient per corner takes every one (its C-only Magic extraction) through a
sequence of input states that makes every ordered change of its inputs exactly once (state i to
state j for every i != j: 56 changes for three inputs, 2 for one), each state held HOLD_S.  Every
input is driven through the extracted DRIVER cell, the weakest driver the library allows: the
named input driver of the pass-transistor cells (CellSpec.input_driver), and for one bench the
same cell for the CMOS-input cells.  At the end of each hold every output must equal the Verilog
model's output after the same sequence (library/verilog/uca12t.v simulated by iverilog) and lie
within RAIL_MARGIN of the supply of that rail; each cell and corner records its lowest high and
highest low level.  Tie cells, in the same run, a DC test: HI within RAIL_MARGIN of VPWR while it
sources TIE_LOAD_A (an ideal current source to VGND) and LO within RAIL_MARGIN of VGND while it sinks
TIE_LOAD_A (an ideal source from VPWR), the loads ramped up from 0 after the unloaded cell settled,
read at HOLD_S, both levels also compared with the Verilog model's; and, on a
second instance with both outputs held by voltage sources at the band's edge (HI at 90 %, LO at 10 %
of the supply), each output carries at least TIE_LOAD_A (the margin: the current it holds in the
band).  Tap and fill cells, in the same run: the extraction holds no device, and with VPWR at the
corner voltage (VGND and VNB at 0, VPB on VPWR) the supply draws under 1 nA.  Flip-flops: a clocked
sequence in their own run per corner (clocked_function.py).
"""
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import CELLS, by_name
from ..drivers import iverilog, ngspice
from ..drivers._process import cores
from ..errors import AuditError
from ..liberty import bench
from ..liberty.boolean import parse
from ..netlists import device_lines
from ..tech import T

DRIVER = f"{T.LIB}_buf_2"      # drives every logic cell input (unless its spec names another driver)
# Each input state is held this long: the slowest output, fa16_1 SUM at ss, settles into the 10 % band
# 1.2 ns and to 1 % of the supply 1.7 ns after its change (worst of the 56).
HOLD_S = 2.5e-9
EDGE_SLEW_NS = 0.05            # 20-80 % time of the ideal steps into the drivers
FUNCTION_LOAD_PF = 0.005       # load on every output
RAIL_MARGIN = 0.10             # an output settles within 10 % of the supply of its rail
LEAKAGE_LIMIT_A = 1e-9         # tap and fill: DC supply current limit
TIE_LOAD_A = 10e-6             # tie cells: each output stays in the band while it carries this current
TIE_LOAD_RAMP_S = 1e-9         # the tie load rises from 0 over this time; the levels are read at HOLD_S


@dataclass
class StateCheck:
    inputs: dict                 # pin -> 0/1
    expected: dict               # output -> 0/1 (Verilog model)
    volts: dict                  # output -> simulated V at the end of the hold
    passed: bool


@dataclass
class CellFunction:
    cell: str
    corner: str
    driver: str = ""                                # the cell driving every input
    states: list = field(default_factory=list)     # StateCheck per step, logic cells
    devices: list = field(default_factory=list)    # device lines, tap and fill cells
    supply_current_a: float | None = None           # tap and fill cells
    edge_currents_a: dict = field(default_factory=dict)   # tie cells: output -> A it carries at the band edge

    @property
    def passed(self):
        if self.supply_current_a is not None:
            return not self.devices and abs(self.supply_current_a) < LEAKAGE_LIMIT_A
        return (bool(self.states) and all(s.passed for s in self.states)
                and all(holds_tie_load(a) for a in self.edge_currents_a.values()))

    def _levels(self, high):
        return [v for s in self.states for o, v in s.volts.items() if s.expected[o] == high]

    @property
    def lowest_high(self):
        """The lowest level of an output the model says is high (V), None if none is."""
        return min(self._levels(1), default=None)

    @property
    def highest_low(self):
        """The highest level of an output the model says is low (V), None if none is."""
        return max(self._levels(0), default=None)


def rail_bounds(vdd: float) -> tuple:
    """(highest low, lowest high) an output may settle at: within RAIL_MARGIN of its rail."""
    return RAIL_MARGIN * vdd, (1 - RAIL_MARGIN) * vdd


def at_rail(volts: float, expected: int, vdd: float) -> bool:
    """The output level is the expected logic value, within RAIL_MARGIN of its rail."""
    low_max, high_min = rail_bounds(vdd)
    return volts >= high_min if expected else volts <= low_max


def holds_tie_load(current_a: float) -> bool:
    """A tie output at its band's edge carries at least TIE_LOAD_A (sourced by HI, sunk by LO)."""
    return current_a >= TIE_LOAD_A


def state_sequence(inputs: int) -> list:
    """Input states (first input pin most significant) from state 0 back to state 0 making every
    ordered change i -> j (i != j) exactly once: the Eulerian circuit of the complete directed graph
    on the 2^inputs states (Hierholzer's algorithm, lowest next state first)."""
    count = 2 ** inputs
    unused = {i: [j for j in range(count) if j != i] for i in range(count)}
    path, circuit = [0], []
    while path:
        if unused[path[-1]]:
            path.append(unused[path[-1]].pop(0))
        else:
            circuit.append(path.pop())
    return circuit[::-1]


def pin_states(pins: list) -> list:
    """The state sequence of `pins` as {pin: 0/1} per step (the first pin most significant)."""
    width = len(pins)
    return [{p: (state >> (width - 1 - i)) & 1 for i, p in enumerate(pins)} for state in state_sequence(width)]


def input_states(spec) -> list:
    """The state sequence of the inputs of `spec`."""
    return pin_states(spec.pins_of("INPUT"))


def model_steps(verilog: Path, run_dir: Path, bench: str, lines: list, steps: dict) -> dict:
    """Simulate the bench module `bench` (its `lines`) with the models in `verilog` under iverilog;
    it prints "STEP <cell> <step> <bits>" per step.  `steps`: {cell: its step count}.  Returns
    {cell: [bit string per step]}; a step printed with X or Z, or never printed, is an AuditError."""
    bench_file = Path(run_dir) / f"{bench}.v"
    bench_file.parent.mkdir(parents=True, exist_ok=True)
    bench_file.write_text("\n".join(lines))
    out = iverilog.simulate([verilog, bench_file], bench, run_dir)
    found = {cell: [None] * count for cell, count in steps.items()}
    for cell, step, bits in re.findall(r"^STEP (\S+) (\d+) (\S+)$", out, re.M):
        if not re.fullmatch(r"[01]+", bits):
            raise AuditError(f"{verilog}: {cell} gives {bits} at step {step} of its input sequence")
        found[cell][int(step)] = bits
    missing = [c for c, rows in found.items() if None in rows]
    if missing:
        raise AuditError(f"{verilog}: no model output for {', '.join(missing)} (see {run_dir}/vvp.log)")
    return found


def model_outputs(verilog: Path, run_dir: Path, cells=CELLS) -> dict:
    """{cell: [{output: 0/1} per step of its state sequence]} of the combinational and tie cells, from
    the Verilog models under iverilog (a tie cell: one step, no input)."""
    logic = [s for s in cells if s.kind in ("combinational", "tie")]
    lines = ["`timescale 1ns / 1ps", "module function_bench;"]
    for k, spec in enumerate(logic):
        inputs, outputs = spec.pins_of("INPUT"), spec.pins_of("OUTPUT")
        if inputs:
            lines.append(f"  reg [{len(inputs) - 1}:0] in{k};")
        lines.append(f"  wire [{len(outputs) - 1}:0] out{k};")
        ports = [f".{p}(in{k}[{len(inputs) - 1 - i}])" for i, p in enumerate(inputs)]
        ports += [f".{p}(out{k}[{len(outputs) - 1 - i}])" for i, p in enumerate(outputs)]
        lines.append(f"  {spec.name} dut{k} ({', '.join(ports)});")
    lines.append("  initial begin")
    for k, spec in enumerate(logic):
        for step, state in enumerate(state_sequence(len(spec.pins_of("INPUT")))):
            lines += [f"    {f'in{k} = {state}; ' if spec.pins_of('INPUT') else ''}#10;",
                      f'    $display("STEP {spec.name} {step} %b", out{k});']
    lines += ["    $finish;", "  end", "endmodule", ""]
    found = model_steps(verilog, run_dir, "function_bench", lines,
                        {s.name: len(state_sequence(len(s.pins_of("INPUT")))) for s in logic})
    return {cell: [dict(zip(by_name(cell).pins_of("OUTPUT"), map(int, bits))) for bits in rows]
            for cell, rows in found.items()}


def driver_of(spec) -> str:
    """The cell that drives every input of `spec` in the bench."""
    return spec.input_driver or DRIVER


def _state_end(k):
    return (k + 1) * HOLD_S


def driven(name: str, netlists: dict, spec, node: str) -> str:
    """The instance of the cell that drives an input of `spec`: its output on `node`, its input on
    `node`_src (where the bench's source goes)."""
    driver = by_name(driver_of(spec))
    (driver_in,), (driver_out,) = driver.pins_of("INPUT"), driver.pins_of("OUTPUT")
    return bench.instance(name, netlists[driver.name], {driver_in: f"{node}_src", driver_out: node})


def tie_lines(c: int, netlist, spec, vdd: float) -> list:
    """Two instances of a tie cell: one with TIE_LOAD_A drawn from each output (its levels measured),
    one with each output held at its band's edge (the current it carries measured)."""
    low_max, high_min = rail_bounds(vdd)
    outputs = spec.pins_of("OUTPUT")
    lines = [bench.instance(f"{c}", netlist, {o: f"c{c}_{o.lower()}" for o in outputs}),
             bench.instance(f"{c}edge", netlist, {o: f"c{c}_{o.lower()}_edge" for o in outputs})]
    for output in outputs:
        node, edge, name = f"c{c}_{output.lower()}", f"c{c}_{output.lower()}_edge", f"{c}{output}"
        # ideal sources: the load from a high output to VGND or from VPWR into a low one, ramped up from
        # 0 once the unloaded cell has settled (with the whole load at time 0 the operating point may be
        # the loads' own: LO pushed far above VPWR, HI below VGND); the holding source oriented so that
        # its current (+ node to - node through it) is what the output carries
        load = f"PWL(0 0 {TIE_LOAD_RAMP_S:.6e} {TIE_LOAD_A:g})"
        if parse(spec.functions[output], spec.name).evaluate({}):
            lines += [f"I{name} {node} 0 {load}", f"V{name}edge {edge} 0 DC {high_min:.4f}"]
        else:
            lines += [f"I{name} vpwr {node} {load}", f"V{name}edge 0 {edge} DC {-low_max:.4f}"]
        lines += [f".meas tran v{c}_{output.lower()}_0 FIND v({node}) AT={HOLD_S:.6e}",
                  f".meas tran i{c}_{output.lower()} FIND i(V{name}edge) AT={HOLD_S:.6e}"]
    return lines


def function_deck(netlists: dict, corner: bench.Corner, cells=CELLS) -> str:
    """One transient for all `cells` at one corner."""
    vdd = corner.volts
    lines = bench.deck_head("function sign-off", corner, netlists.values())
    tstop = HOLD_S
    for c, spec in enumerate(cells):
        netlist = netlists[spec.name]
        if spec.kind == "tie":
            lines += tie_lines(c, netlist, spec, vdd)
            continue
        if spec.kind == "physical":
            supply = f"vdd{c}"
            nets = {"VPWR": supply, "VPB": supply}
            lines.append(f"X{c} {' '.join(nets.get(p, bench.RAIL_NET[p]) for p in netlist.ports)} {spec.name}")
            lines += [f"Vsupply{c} {supply} 0 DC {vdd:.3f}",
                      f".meas tran i{c} FIND i(Vsupply{c}) AT={HOLD_S:.6e}"]
            continue
        states = input_states(spec)
        tstop = max(tstop, _state_end(len(states) - 1))
        nets = {p: f"c{c}_{p.lower()}" for p in spec.pins_of("INPUT") + spec.pins_of("OUTPUT")}
        lines.append(bench.instance(str(c), netlist, nets))
        ramp = bench.ramp_seconds(EDGE_SLEW_NS)
        for pin in spec.pins_of("INPUT"):
            source = f"{nets[pin]}_src"
            lines.append(driven(f"{c}{pin}", netlists, spec, nets[pin]))
            points, level = [f"0 {states[0][pin] * vdd:.3f}"], states[0][pin]
            for k, state in enumerate(states[1:], start=1):
                if state[pin] != level:
                    points += [f"{k * HOLD_S:.6e} {level * vdd:.3f}", f"{k * HOLD_S + ramp:.6e} {state[pin] * vdd:.3f}"]
                    level = state[pin]
            lines.append(f"V{c}{pin} {source} 0 PWL({' '.join(points)})")
        for output in spec.pins_of("OUTPUT"):
            lines.append(f"C{c}{output} {nets[output]} 0 {FUNCTION_LOAD_PF:g}p")
            lines += [f".meas tran v{c}_{output.lower()}_{k} FIND v({nets[output]}) AT={_state_end(k):.6e}"
                      for k in range(len(states))]
    # largest step 50 ps: the settled levels agree with a 10 ps step's within 0.2 mV, at half the cost
    lines += [f".tran 10p {tstop:.6e} 0 50p", ".end", ""]
    return "\n".join(lines)


def check_corner(netlists: dict, expected: dict, corner: bench.Corner, run_dir: Path, cells=CELLS) -> list:
    """One run of the combinational, tie and physical `cells` at one corner: [CellFunction per cell]."""
    meas = ngspice.simulate(function_deck(netlists, corner, cells), run_dir)
    vdd, results = corner.volts, []
    for c, spec in enumerate(cells):
        if spec.kind == "physical":
            results.append(CellFunction(spec.name, corner.name, devices=device_lines(netlists[spec.name].path),
                                        supply_current_a=meas[f"i{c}"]))
            continue
        checks = []
        for k, state in enumerate(input_states(spec)):
            wanted = expected[spec.name][k]
            volts = {o: meas[f"v{c}_{o.lower()}_{k}"] for o in spec.pins_of("OUTPUT")}
            checks.append(StateCheck(state, wanted, volts, all(at_rail(v, wanted[o], vdd) for o, v in volts.items())))
        if spec.kind == "tie":
            results.append(CellFunction(spec.name, corner.name, states=checks, edge_currents_a={
                o: meas[f"i{c}_{o.lower()}"] for o in spec.pins_of("OUTPUT")}))
        else:
            results.append(CellFunction(spec.name, corner.name, driver_of(spec), states=checks))
    return results


@dataclass
class FunctionReport:
    corners: dict                # corner -> [CellFunction per cell]
    seconds: dict                # corner -> wall time of its ngspice runs (summed)

    @property
    def passed(self):
        return all(c.passed for cells in self.corners.values() for c in cells)


def check_function(gds_dir: Path, verilog: Path, run_dir: Path, corners=None, cells=CELLS) -> FunctionReport:
    """Extract `cells` (every cell by default) and their drivers, take the model's outputs, run per
    corner one ngspice job for the combinational, tie and physical cells and one for the flip-flops
    (all jobs in parallel)."""
    from . import clocked_function        # the flip-flops' bench builds on this module
    run_dir = Path(run_dir).resolve()
    library = {s.name for s in CELLS}
    drivers = {driver_of(s) for s in cells if s.kind in ("combinational", "sequential")}
    if drivers - library:
        raise AuditError(f"input driver(s) {', '.join(sorted(drivers - library))} not a cell of the library")
    netlists = {name: bench.extract_cell(name, gds_dir, run_dir / name)
                for name in sorted({s.name for s in cells} | drivers)}
    flops = [s for s in cells if s.kind == "sequential"]
    others = [s for s in cells if s.kind != "sequential"]
    expected = model_outputs(verilog, run_dir / "model", others) if others else {}
    captures = clocked_function.model_captures(verilog, run_dir / "model", flops) if flops else {}
    corners = [bench.Corner.of(c) for c in (corners or T.CORNERS)]
    jobs = [(corner, group) for corner in corners for group in (others, flops) if group]

    def run(job):
        corner, group = job
        start = time.monotonic()
        if group is flops:
            results = clocked_function.check_corner(netlists, captures, corner, run_dir / corner.name / "flops", flops)
        else:
            results = check_corner(netlists, expected, corner, run_dir / corner.name, others)
        return results, time.monotonic() - start

    with ThreadPoolExecutor(max_workers=min(len(jobs), cores())) as pool:
        done = list(pool.map(run, jobs))
    report = FunctionReport({c.name: [] for c in corners}, {c.name: 0.0 for c in corners})
    for (corner, _), (results, seconds) in zip(jobs, done):
        report.corners[corner.name] += results
        report.seconds[corner.name] += seconds
    order = [s.name for s in cells]
    for results in report.corners.values():
        results.sort(key=lambda r: order.index(r.cell))
    return report
