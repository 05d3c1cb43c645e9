"""Function sign-off at each corner: the extracted cells, simulated, against the Verilog model.

Logic cells: one transient per corner takes every logic cell (its C-only Magic extraction) through
a sequence of input states that makes every ordered change of its inputs exactly once (state i to
state j for every i != j: 56 changes for three inputs, 2 for one), each state held HOLD_S.  Every
input is driven through the extracted DRIVER cell, the weakest driver the library allows: the
named input driver of the pass-transistor cells (CellSpec.input_driver), and for one bench the
same cell for the CMOS-input cells.  At the end of each hold every output must equal the Verilog
model's output after the same sequence (library/verilog/uca12t.v simulated by iverilog) and lie
within RAIL_MARGIN of the supply of that rail; each cell and corner records its lowest high and
highest low level.  Tap and fill cells, in the same run: the extraction holds no device, and with
VPWR at the corner voltage (VGND and VNB at 0, VPB on VPWR) the supply draws under 1 nA.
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

    @property
    def passed(self):
        if self.supply_current_a is not None:
            return not self.devices and abs(self.supply_current_a) < LEAKAGE_LIMIT_A
        return bool(self.states) and all(s.passed for s in self.states)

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


def input_states(spec) -> list:
    """The state sequence of `spec` as {input pin: 0/1} per step."""
    inputs = spec.pins_of("INPUT")
    width = len(inputs)
    return [{p: (state >> (width - 1 - i)) & 1 for i, p in enumerate(inputs)}
            for state in state_sequence(width)]


def model_outputs(verilog: Path, run_dir: Path, cells=CELLS) -> dict:
    """{cell: [{output: 0/1} per step of its state sequence]} from the Verilog models under iverilog."""
    logic = [s for s in cells if s.functions]
    lines = ["`timescale 1ns / 1ps", "module function_bench;"]
    for k, spec in enumerate(logic):
        inputs, outputs = spec.pins_of("INPUT"), spec.pins_of("OUTPUT")
        lines += [f"  reg [{len(inputs) - 1}:0] in{k};", f"  wire [{len(outputs) - 1}:0] out{k};"]
        ports = [f".{p}(in{k}[{len(inputs) - 1 - i}])" for i, p in enumerate(inputs)]
        ports += [f".{p}(out{k}[{len(outputs) - 1 - i}])" for i, p in enumerate(outputs)]
        lines.append(f"  {spec.name} dut{k} ({', '.join(ports)});")
    lines.append("  initial begin")
    for k, spec in enumerate(logic):
        for step, state in enumerate(state_sequence(len(spec.pins_of("INPUT")))):
            lines += [f"    in{k} = {state}; #10;", f'    $display("STEP {spec.name} {step} %b", out{k});']
    lines += ["    $finish;", "  end", "endmodule", ""]
    bench_file = Path(run_dir) / "function_bench.v"
    bench_file.parent.mkdir(parents=True, exist_ok=True)
    bench_file.write_text("\n".join(lines))
    out = iverilog.simulate([verilog, bench_file], "function_bench", run_dir)
    steps = {s.name: [None] * len(state_sequence(len(s.pins_of("INPUT")))) for s in logic}
    for cell, step, bits in re.findall(r"^STEP (\S+) (\d+) (\S+)$", out, re.M):
        spec = by_name(cell)
        if not re.fullmatch(r"[01]+", bits):
            raise AuditError(f"{verilog}: {cell} gives {bits} at step {step} of its input sequence")
        steps[cell][int(step)] = dict(zip(spec.pins_of("OUTPUT"), map(int, bits)))
    missing = [c for c, rows in steps.items() if None in rows]
    if missing:
        raise AuditError(f"{verilog}: no model output for {', '.join(missing)} (see {run_dir}/vvp.log)")
    return steps


def driver_of(spec) -> str:
    """The cell that drives every input of `spec` in the bench."""
    return spec.input_driver or DRIVER


def _state_end(k):
    return (k + 1) * HOLD_S


def function_deck(netlists: dict, corner: bench.Corner, cells=CELLS) -> str:
    """One transient for all `cells` at one corner."""
    vdd = corner.volts
    lines = bench.deck_head("function sign-off", corner, netlists.values())
    tstop = HOLD_S
    for c, spec in enumerate(cells):
        netlist = netlists[spec.name]
        if not spec.functions:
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
        driver = by_name(driver_of(spec))
        (driver_in,), (driver_out,) = driver.pins_of("INPUT"), driver.pins_of("OUTPUT")
        ramp = bench.ramp_seconds(EDGE_SLEW_NS)
        for pin in spec.pins_of("INPUT"):
            source = f"{nets[pin]}_src"
            lines.append(bench.instance(f"{c}{pin}", netlists[driver.name],
                                        {driver_in: source, driver_out: nets[pin]}))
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
    meas = ngspice.simulate(function_deck(netlists, corner, cells), run_dir)
    vdd, results = corner.volts, []
    for c, spec in enumerate(cells):
        if not spec.functions:
            results.append(CellFunction(spec.name, corner.name, devices=device_lines(netlists[spec.name].path),
                                        supply_current_a=meas[f"i{c}"]))
            continue
        checks = []
        for k, state in enumerate(input_states(spec)):
            wanted = expected[spec.name][k]
            volts = {o: meas[f"v{c}_{o.lower()}_{k}"] for o in spec.pins_of("OUTPUT")}
            checks.append(StateCheck(state, wanted, volts, all(at_rail(v, wanted[o], vdd) for o, v in volts.items())))
        results.append(CellFunction(spec.name, corner.name, driver_of(spec), states=checks))
    return results


@dataclass
class FunctionReport:
    corners: dict                # corner -> [CellFunction per cell]
    seconds: dict                # corner -> wall time of its ngspice run

    @property
    def passed(self):
        return all(c.passed for cells in self.corners.values() for c in cells)


def check_function(gds_dir: Path, verilog: Path, run_dir: Path, corners=None, cells=CELLS) -> FunctionReport:
    """Extract `cells` (every cell by default) and their drivers, take the model's outputs, run one
    ngspice job per corner (in parallel)."""
    run_dir = Path(run_dir).resolve()
    library = {s.name for s in CELLS}
    drivers = {driver_of(s) for s in cells if s.functions}
    if drivers - library:
        raise AuditError(f"input driver(s) {', '.join(sorted(drivers - library))} not a cell of the library")
    netlists = {name: bench.extract_cell(name, gds_dir, run_dir / name)
                for name in sorted({s.name for s in cells} | drivers)}
    expected = model_outputs(verilog, run_dir / "model", cells)
    corners = [bench.Corner.of(c) for c in (corners or T.CORNERS)]

    def run(corner):
        start = time.monotonic()
        return check_corner(netlists, expected, corner, run_dir / corner.name, cells), time.monotonic() - start

    with ThreadPoolExecutor(max_workers=min(len(corners), cores())) as pool:
        done = list(pool.map(run, corners))
    return FunctionReport({c.name: r for c, (r, _) in zip(corners, done)},
                          {c.name: t for c, (_, t) in zip(corners, done)})
