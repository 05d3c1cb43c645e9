"""Function sign-off of the flip-flops: a clocked sequence on the extracted cell against the Verilog model.

Per corner, one transient holds every flip-flop (its C-only Magic extraction).  The data pins (the
inputs other than the clock) step through every ordered change of their states once
(function.state_sequence: 56 changes of the sdff's D, SCD, SCE, 12 of the edff's D, DE), after a
first state whose next state does not depend on the stored value, so that the cell and the model's
register (X at time 0) start from one known value.  One capture per step of STEP_S: the data
sources ramp at the start of the step, the clock's rises CLOCK_RISE_S later and falls CLOCK_HIGH_S
after that, and Q is read at the end of the step, just before the next data change.  So every data
state meets a clock edge with Q both 0 and 1 before it (capture_sequence proves it for each cell: the
sdff's next state takes both values over the other states; the edff's holding states, DE = 0, meet
both values through the order of the changes).  Every data pin
and the clock are driven through function.DRIVER, uca12t_buf_2, the library's weakest driver, whose
inputs take EDGE_SLEW_NS ramps; Q carries FUNCTION_LOAD_PF.  After each step Q must equal the
Verilog model's Q after the same sequence (library/verilog/uca12t.v under iverilog, the same step
times) and lie within RAIL_MARGIN of the supply of its rail.

Margins, against the extracted sdff with its inputs through uca12t_buf_2 and 5 fF on Q (searched in
50 ps steps while the layout was drawn: a guide, not the Liberty's figures).  Data and clock pass
through the same driver, so the data reach their pins CLOCK_RISE_S = 2 ns before the clock's 50 %
crossing, against setup times up to 0.25 ns (tt) and 0.35 ns (ss); the next data change comes
STEP_S - CLOCK_RISE_S = 2 ns after the clock's rising edge, against hold times below zero (D moving
at the clock's edge is not taken); the clock stays high 1 ns and low 3 ns, against pulse widths up to
0.15 ns high and 0.3 ns low (tt), 0.3 ns and 0.4 ns (ss); Q is read 2 ns after the clock's rising edge,
against CLK->Q delays of 0.30-0.32 ns (tt) and 0.48-0.51 ns (ss).
"""
import itertools
from pathlib import Path

from ..drivers import ngspice
from ..errors import AuditError
from ..liberty import bench
from ..liberty.boolean import parse
from ..verilog.model import STATE
from .function import (EDGE_SLEW_NS, FUNCTION_LOAD_PF, CellFunction, StateCheck, at_rail, driven, driver_of,
                       model_steps, pin_states)

STEP_S = 4e-9                  # one capture per step
CLOCK_RISE_S = 2e-9            # the clock's ramp starts this long after the data's (the setup margin)
CLOCK_HIGH_S = 1e-9            # and falls this long after it rose


def data_pins(spec) -> list:
    """The inputs of a flip-flop other than its clock, in pin order."""
    return [p for p in spec.pins_of("INPUT") if p != spec.flop.clock]


def _captured(spec, state: dict, stored: int) -> int:
    return parse(spec.flop.next_state, spec.name).evaluate({**state, STATE: stored})


def visits(spec, sequence: list) -> set:
    """{(data bits, Q before the edge)} the captures after the first meet."""
    pins, seen = data_pins(spec), set()
    stored = _captured(spec, sequence[0], 0)
    for state in sequence[1:]:
        seen.add((tuple(state[p] for p in pins), stored))
        stored = _captured(spec, state, stored)
    return seen


def capture_sequence(spec) -> list:
    """The data states of a flip-flop, one per capture: the first (in binary order) whose next state
    does not depend on the stored value, then every ordered change of the data states.  An
    AuditError if no state sets the flop, or if some data state does not meet Q at 0 and at 1."""
    pins = data_pins(spec)
    states = [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]
    first = next((s for s in states if _captured(spec, s, 0) == _captured(spec, s, 1)), None)
    if first is None:
        raise AuditError(f"{spec.name}: no data state sets the flip-flop whatever it holds")
    sequence = [first] + pin_states(pins)
    missing = {(tuple(s.values()), q) for s in states for q in (0, 1)} - visits(spec, sequence)
    if missing:
        raise AuditError(f"{spec.name}: the capture sequence never meets (data, Q) {sorted(missing)}")
    return sequence


def model_captures(verilog: Path, run_dir: Path, flops: list) -> dict:
    """{cell: [Q per step of its capture sequence]} from the Verilog models under iverilog."""
    ns = 1e9
    lines = ["`timescale 1ns / 1ps", "module clocked_bench;"]
    for k, spec in enumerate(flops):
        pins = data_pins(spec)
        lines += [f"  reg clk{k};", f"  reg [{len(pins) - 1}:0] data{k};", f"  wire q{k};"]
        ports = [f".{spec.flop.clock}(clk{k})"] + [f".{p}(data{k}[{len(pins) - 1 - i}])" for i, p in enumerate(pins)]
        lines.append(f"  {spec.name} dut{k} ({', '.join(ports + [f'.{spec.flop.output}(q{k})'])});")
        lines += ["  initial begin", f"    clk{k} = 0;"]
        for step, state in enumerate(capture_sequence(spec)):
            bits = "".join(str(state[p]) for p in pins)
            lines += [f"    data{k} = {len(pins)}'b{bits}; #{CLOCK_RISE_S * ns:g} clk{k} = 1; "
                      f"#{CLOCK_HIGH_S * ns:g} clk{k} = 0; #{(STEP_S - CLOCK_RISE_S - CLOCK_HIGH_S) * ns:g};",
                      f'    $display("STEP {spec.name} {step} %b", q{k});']
        lines.append("  end")
    lines += ["endmodule", ""]
    found = model_steps(verilog, run_dir, "clocked_bench", lines, {s.name: len(capture_sequence(s)) for s in flops})
    return {cell: [int(bits) for bits in rows] for cell, rows in found.items()}


def flop_deck(netlists: dict, corner: bench.Corner, flops: list) -> str:
    """One transient for all `flops` at one corner."""
    vdd = corner.volts
    lines = bench.deck_head("function sign-off of the flip-flops", corner, netlists.values())
    tstop = 0.0
    for c, spec in enumerate(flops):
        sequence, output = capture_sequence(spec), spec.flop.output
        tstop = max(tstop, len(sequence) * STEP_S)
        nets = {p: f"f{c}_{p.lower()}" for p in spec.pins_of("INPUT") + [output]}
        lines.append(bench.instance(f"f{c}", netlists[spec.name], nets))
        edges = {spec.flop.clock: [(k * STEP_S + CLOCK_RISE_S + t, EDGE_SLEW_NS, t == 0)
                                   for k in range(len(sequence)) for t in (0, CLOCK_HIGH_S)]}
        for pin in data_pins(spec):
            edges[pin] = [(k * STEP_S, EDGE_SLEW_NS, bool(state[pin])) for k, state in enumerate(sequence)
                          if k and state[pin] != sequence[k - 1][pin]]
        for pin in spec.pins_of("INPUT"):
            lines += [driven(f"f{c}{pin}", netlists, spec, nets[pin]),
                      bench.edge_source(f"f{c}{pin}", f"{nets[pin]}_src", edges[pin], vdd)]
        lines.append(f"C{c}{output} {nets[output]} 0 {FUNCTION_LOAD_PF:g}p")
        lines += [f".meas tran q{c}_{k} FIND v({nets[output]}) AT={(k + 1) * STEP_S:.6e}" for k in range(len(sequence))]
    # largest step 50 ps, as the combinational cells' deck: the levels are read long after every edge
    lines += [f".tran 10p {tstop:.6e} 0 50p", ".end", ""]
    return "\n".join(lines)


def check_corner(netlists: dict, captures: dict, corner: bench.Corner, run_dir: Path, flops: list) -> list:
    """One run of the flip-flops at one corner: [CellFunction per flop], a StateCheck per capture."""
    meas = ngspice.simulate(flop_deck(netlists, corner, flops), run_dir)
    results = []
    for c, spec in enumerate(flops):
        output, checks = spec.flop.output, []
        for k, state in enumerate(capture_sequence(spec)):
            wanted, volts = captures[spec.name][k], meas[f"q{c}_{k}"]
            checks.append(StateCheck(state, {output: wanted}, {output: volts}, at_rail(volts, wanted, corner.volts)))
        results.append(CellFunction(spec.name, corner.name, driver_of(spec), states=checks))
    return results
