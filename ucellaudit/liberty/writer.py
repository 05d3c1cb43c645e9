"""Write library/lib/uca12t__<corner>.lib from a characterization.

Fixed number formats (time and transition %.5f ns, capacitance %.6f pF, energy %.6f pJ, leakage
%.6f nW) make the text a function of the figures alone, so a committed file and a regenerated one
compare figure by figure.
"""
import textwrap
from pathlib import Path

import numpy as np

from ..cells import CELLS
from ..tech import T
from . import characterize as ch
from . import sequential as sq
from . import sequential_benches as sb
from . import sequential_search as ss
from . import tie
from .characterize import POWER_TABLES, TABLES, LibraryTiming

PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
BIAS_OF = {"VPWR": "VPB", "VGND": "VNB"}


def ns(x):
    return f"{x:.5f}"


def pf(x):
    return f"{x:.6f}"


def pj(x):
    return f"{x:.6f}"


def nw(x):
    return f"{round(x, 6) + 0.0:.6f}"          # + 0.0: a leakage of -0.0000001 nW prints as 0.000000


def liberty_path(lib_dir: Path, corner: str) -> Path:
    return Path(lib_dir) / f"{T.LIB}__{corner}.lib"


def _driven_notes(timing: LibraryTiming) -> list[str]:
    lines = []
    for c in [c for c in timing.cells if isinstance(c, ch.CellTiming) and c.driver]:
        sweep = ch.sweep_of(c.cell)
        ramps = ", ".join(f"{x:g}" for x in sweep.ramps)
        nets = ", ".join(f"{x:g}" for x in sweep.nets)
        text = (
            f"{c.cell}: tables hold for inputs driven by {c.driver} or a stronger driver, with both outputs "
            "at index_2 (each output's delay also grows with the other's load: both are charged through the "
            f"same input pins).  Its inputs conduct to its outputs: each input is driven by the extracted "
            f"netlist of {c.driver}, whose input takes {ramps} ns ramps, the pin net carrying nothing else or "
            f"{nets} pF (the driving net's other fanout) to make slower pin edges.  index_1 is the 20-80 % "
            "transition measured at the cell's pin, delays run from that pin's 50 %, and each figure is "
            "interpolated linearly in the pin transition between these edges; below the fastest pin "
            "transition of a state and load a table holds its value there (clamped).  Pin edges of "
            f"{c.driver} fed by slower ramps are not tabled apart: at the same pin transition they give "
            "shorter delays (by up to 14 % at tt), so the tables are not optimistic for them.  index_1 ends "
            "at, and the inputs' max_transition is, the slowest transition OpenSTA computes at any of its "
            f"input pins from the {c.driver} tables in this file, at that pin's rise_capacitance (rising) or "
            "fall_capacitance (falling) and every input transition of their index_1: "
            f"{ns(c.slews[-1])} ns.  Its internal_power counts its own VPWR only, not the driver's supply.  "
            "Pin capacitance (capacitance, rise_capacitance, fall_capacitance): the largest charge the "
            "driver delivers into the pin over an edge / supply, over the side-input states and the pin "
            "edges up to max_transition (linear in the pin transition between the edges above), every "
            f"output at max_capacitance ({pf(c.loads[-1])} pF); capacitance is the larger of rise and fall, "
            f"so upstream delays are never optimistic.  max_capacitance {pf(c.loads[-1])} pF: an output drives "
            "one small gate (our inverter's and buffer's inputs take under 3 fF); more load takes a buffer, "
            "since every fF on the outputs adds about 1 fF to the input pins' capacitance, and so to the "
            "delays upstream.")
        lines += [" * " + line for line in textwrap.wrap(text, 95)]
    return lines


def _sequential_notes(timing: LibraryTiming) -> list[str]:
    """The definitions of the flip-flops' and the tie cell's entries."""
    flops = [c.cell for c in _flops(timing)]
    ties = [c.cell for c in timing.cells if isinstance(c, tie.TieTiming)]
    paragraphs = []
    if flops:
        load, slews = pf(ch.LOADS_PF[sb.BENCH_LOAD]), ", ".join(f"{x:g}" for x in sb.CONSTRAINT_SLEWS_NS)
        paragraphs += [
            f"Flip-flops ({', '.join(flops)}; sequential.py, sequential_benches.py, sequential_search.py).  Every "
            "bench is an instance with its own VPWR source, Q loaded, inputs driven by ideal linear ramps.  It "
            "starts from a state made by clocking: the data pins at a state that writes q0 whatever the flop "
            f"holds, the clock low; {sb.SETTLE_S * 1e9:g} ns later a clock edge writes q0; "
            f"{sb.WRITE_HOLD_S * 1e9:g} ns after it the data pins move to the bench's state; "
            f"{sb.SETTLE_S * 1e9:g} ns later the clock falls; {sb.SETTLE_S * 1e9:g} ns later the bench begins.  "
            f"Edges that only set a state ramp in {sb.SET_SLEW_NS:g} ns.  Each step is checked settled: the "
            f"cell's supply current below {sb.SETTLED_CURRENT_A * 1e6:g} uA ({sb.SAMPLE_GUARD_S * 1e12:g} ps before "
            "the next edge).  "
            "ngspice integrates with gear (the trapezoidal rule rings in the supply current at rest); "
            "breakpoints hold the time step small over every edge that decides a figure (see below).  "
            "Capture states: every (data state, q0) whose clock edge switches Q (next_state != q0).",
            "rising_edge (CLK -> Q, non_unate): index_1 the clock's transition, index_2 Q's load; the data "
            f"state set {sb.SETTLE_S * 1e9:g} ns before the edge; delay clock 50 % to Q 50 %, transition 20-80 %; "
            "cell_rise and rise_transition the largest over the capture states in which Q rises, cell_fall and "
            "fall_transition over those in which it falls.  Time step within "
            f"{', '.join(f'{c.step_s * 1e12:g}' for c in sb.CLOCK_TO_Q_CLASSES)} ps (Q loads up to "
            f"{', '.join(f'{c.max_pf * 1e3:g}' for c in sb.CLOCK_TO_Q_CLASSES)} fF) over the middle of the "
            "clock's ramp and Q's transition, each checked as the logic cells' are and Q's 20-80 % checked "
            "to lie there.",
            "setup_rising, hold_rising of each data pin P (rise_constraint: P rising, fall_constraint: P "
            f"falling; index_1 P's transition, index_2 the clock's: {slews} ns): for each state S of the other "
            "data pins under which P's edge changes the next state for some q0 (q0 != the correct value if "
            "such a q0 exists: Q must switch; else q0 = it: Q must stay), correct value = next_state after P's "
            "edge (setup) or before it (hold).  P's 50 % lies s before (setup) or h after (hold) the clock's "
            "50 %.  A bench that switches Q passes if Q crosses 50 % towards the correct value no later than "
            f"{ss.PUSHOUT:g} x its reference delay (clock 50 % to Q 50 % of the same capture with P's edge long "
            "before, setup, or long after, hold: the data state set before the edge) and ends within "
            f"{ss.BAND * 100:g} % of the supply of the correct rail; one that holds Q passes if Q never leaves "
            f"the {ss.BAND * 100:g} % band around its rail.  Q at {load} pF.  The value is the smallest s (h) "
            f"that passes, found by a search to {ss.RESOLUTION_S * 1e12:g} ps: a bracket known to hold (its "
            "low end fails, its high end passes: else an error), bisection, and estimates of the boundary from "
            "Q's push-out near it; the value is the smallest offset that passed above the largest that failed "
            "(every offset simulated above it passed).  The table entry is the largest over the side states "
            "S.  Negative values: P may move before the clock edge (hold) or after it (setup).  Time steps "
            f"within {sb.TICK_STEP * sb.FINE_STEP_S * 1e12:g} ps (breakpoints every {sb.FINE_STEP_S * 1e12:g} ps) "
            f"over the middle {2 * sb.FINE_EDGE * 100:g} % of each edge of the bench and, where Q must switch, "
            f"on from there to {sb.FINE_MARGIN_S * 1e12:g} ps past Q's limit: the benches carry some 0.3 ps of "
            "noise near a limit.",
            f"min_pulse_width (pin CLK; index_1 the clock's transition, {slews} ns): for each capture state "
            "with its data set long before, a high pulse (rise_constraint: CLK rises, stays w from 50% to "
            "50%, falls) or a low pulse (fall_constraint: CLK high long, falls, stays low w, rises); a pulse "
            "narrower than its ramps turns where the two ramps meet.  It passes if Q crosses 50 % towards the "
            f"captured value no later than {ss.PUSHOUT:g} x the reference delay after the rising edge that makes "
            f"it, and ends within {ss.BAND * 100:g} % of its rail.  w the smallest that passes (search as "
            "above), the largest over the capture states.",
            "internal_power (pJ per transition, Vdd x the integral of the cell's VPWR current over the edge's "
            f"window: its ramp and {sb.POWER_SETTLE_S * 1e9:g} ns, settled).  The clock pin: an edge that leaves "
            "Q and both latches as they are (data pins and q0 held, q0 = next_state), the largest over those "
            "states.  Q, related_pin CLK: rise_power = the energy of a clock edge that makes Q rise - C_load "
            "x Vdd^2 - the clock pin's rise_power at the same clock transition, fall_power = that of an edge "
            "that makes Q fall - the clock pin's rise_power, the largest over the capture states: the clock "
            "pin's power plus Q's arc power is the energy of a clock edge that switches Q.  A data pin: an "
            "edge of the pin with the clock low (the master follows, the slave holds Q), the largest over the "
            f"states of the other data pins and q0; Q at {load} pF.",
            f"Capacitance of every input: the charge its {sb.SET_SLEW_NS:g} ns ramp delivers over a whole edge "
            "(its window as above) / Vdd; rise_capacitance from the rising edge, fall_capacitance from the "
            f"falling, capacitance their mean; the other inputs and q0 at 0, Q at {load} pF.",
            "Leakage: every state of the inputs and Q (pin order, then Q), reached by clocking Q in, then "
            f"setting the clock and the data pins; held {sb.LEAKAGE_HOLD_S * 1e6:g} us (internal stack nodes "
            "settle slowly: twice the DC current after 20 ns), then Vdd x the VPWR current; outputs unloaded; "
            "cell_leakage_power the mean over the states."]
    if ties:
        paragraphs.append(f"Tie cells ({', '.join(ties)}; tie.py): cell_leakage_power is Vdd x the VPWR current of "
                          "the DC operating point, outputs unloaded, each output checked at its function's rail.")
    lines = []
    for text in paragraphs:
        lines += [" *"] + [" * " + line for line in textwrap.wrap(text, 95)]
    return lines


def _header(timing: LibraryTiming) -> list[str]:
    c = timing.corner
    cmos_loads = ch.LOADS_PF[ch.CAP_LOAD]
    return [
        "/*",
        f" * {T.LIB} standard cells (SKY130, {T.TRACKS_PER_ROW} tracks), corner {c.name}.",
        " * Generated by ucellaudit.liberty (characterize.py, writer.py): do not edit.",
        " * Simulated: each logic cell's C-only Magic extraction (ext2spice cthresh 0, ports ordered",
        " * as library/spice), not the extresist RC netlist, because Magic 8.3.629's extresist counts",
        " * coupling C on pin nets twice (upstream issue 550).",
        f" * Simulator: {timing.ngspice_version}, one thread; models $PDK_ROOT/{T.KIT}/libs.tech/combined/"
        f"sky130.lib.spice section {c.section}; {c.volts:.2f} V, {c.celsius:.1f} C.",
        f" * ngspice option gmin {ch.GMIN_S:g} S: its default, 1e-12 S across every junction, draws more",
        " * than an off nfet leaks.  Largest time step and edge window per cell and load class",
        " * (characterize.py); each deck is checked: every output settles in its window, and the step",
        " * reads its transition within 1 % or 0.5 ps.",
        " * Delay: input 50 % to output 50 %.  Transition: 20-80 % of the supply; input ramps are",
        " * linear and given by their 20-80 % time (slew_derate_from_library 1.0).  Every output of the",
        " * cell carries the same load, index_2, while an input moves.",
        " * Timing groups: one per (related_pin, output, timing_sense).  An output that an input moves",
        " * both ways (binate, e.g. SUM) has two: positive_unate from the side-input states in which the",
        " * output follows the input, negative_unate from those in which it opposes it.  Each value is",
        " * the maximum over the side-input states of its sense, every state simulated at every grid",
        " * point; no `when` on timing groups.",
        " * internal_power: one group per related_pin in each output pin; rise_power (output rising) and",
        " * fall_power in pJ per transition: integral of Vdd x i(VPWR of the cell) over the edge window",
        " * (from the input edge to the next, the outputs settled: at least 5 output transitions past",
        " * their 50 %) less C_load x Vdd^2 for each output that rises in it (every output the edge moves is",
        " * counted in the energy of each), the maximum over the side-input states and input edges that",
        " * make that output edge.  Values may be negative where outputs are charged through input pins.",
        " * Leakage (leakage_power_unit 1nW): Vdd x I(VPWR) at DC per input state (`when`), inputs held at",
        " * the rails by ideal sources, outputs unloaded; cell_leakage_power is the mean over the states.",
        " * Input capacitance of cells with ideal-ramp inputs: charge the ramp source delivers over a",
        f" * whole edge ({ch.SLEWS_NS[ch.CAP_SLEW]:g} ns) / supply, rise_capacitance from the rising, fall_capacitance",
        " * from the falling edge, capacitance their mean; the other inputs at the first state (binary",
        f" * order of the input pins) in which the pin moves an output, outputs at {pf(cmos_loads)} pF.",
        *_driven_notes(timing),
        *_sequential_notes(timing),
        " */",
    ]


def _shapes(timing: LibraryTiming) -> list[tuple]:
    return sorted({(len(c.slews), len(c.loads)) for c in timing.cells
                   if isinstance(c, (ch.CellTiming, sq.FlopTiming))}, reverse=True)


def _flops(timing: LibraryTiming) -> list:
    return [c for c in timing.cells if isinstance(c, sq.FlopTiming)]


def _template(kind: str, shape) -> str:
    return f"{kind}_template_{shape[0]}x{shape[1]}"


def _library_attributes(timing: LibraryTiming) -> list[str]:
    c = timing.corner
    lines = [
        'delay_model : "table_lookup";',
        'time_unit : "1ns";', 'voltage_unit : "1V";', 'current_unit : "1mA";',
        'pulling_resistance_unit : "1kohm";', 'leakage_power_unit : "1nW";', 'capacitive_load_unit (1.0, "pf");',
        "nom_process : 1.0;", f"nom_temperature : {c.celsius:.1f};", f"nom_voltage : {c.volts:.2f};",
        f'operating_conditions ("{c.name}") {{',
        f"  process : 1.0;", f"  temperature : {c.celsius:.1f};", f"  voltage : {c.volts:.2f};",
        "}",
        f'default_operating_conditions : "{c.name}";',
    ]
    for net in ("VPWR", "VGND", "VPB", "VNB"):
        volts = c.volts if PG_TYPES[net] in ("primary_power", "nwell") else 0.0
        lines.append(f'voltage_map ("{net}", {volts:.2f});')
    for edge in ("rise", "fall"):
        lines += [f"input_threshold_pct_{edge} : 50.0;", f"output_threshold_pct_{edge} : 50.0;",
                  f"slew_lower_threshold_pct_{edge} : 20.0;", f"slew_upper_threshold_pct_{edge} : 80.0;"]
    lines += ["slew_derate_from_library : 1.0;", f"default_max_transition : {ns(ch.SLEWS_NS[-1])};"]
    for shape in _shapes(timing):
        for group, kind, variable in (("lu_table_template", "delay", "input_net_transition"),
                                      ("power_lut_template", "energy", "input_transition_time")):
            lines += [f'{group} ("{_template(kind, shape)}") {{',
                      f'  variable_1 : "{variable}";',
                      '  variable_2 : "total_output_net_capacitance";',
                      f'  index_1 ("{", ".join(ns(x) for x in ch.SLEWS_NS[:shape[0]])}");',
                      f'  index_2 ("{", ".join(pf(x) for x in ch.LOADS_PF[:shape[1]])}");',
                      "}"]
    if _flops(timing):
        size, slews = len(sb.CONSTRAINT_SLEWS_NS), ", ".join(ns(x) for x in sb.CONSTRAINT_SLEWS_NS)
        lines += [f'lu_table_template ("constraint_template_{size}x{size}") {{',
                  '  variable_1 : "constrained_pin_transition";', '  variable_2 : "related_pin_transition";',
                  f'  index_1 ("{slews}");', f'  index_2 ("{slews}");', "}",
                  f'lu_table_template ("mpw_template_{size}") {{', '  variable_1 : "related_pin_transition";',
                  f'  index_1 ("{slews}");', "}",
                  f'power_lut_template ("energy_template_{len(ch.SLEWS_NS)}") {{',
                  '  variable_1 : "input_transition_time";',
                  f'  index_1 ("{", ".join(ns(x) for x in ch.SLEWS_NS)}");', "}"]
    return lines


def _pg_pins(spec) -> list[str]:
    lines = []
    present = {p.name for p in spec.pins}
    for net in ("VPWR", "VGND", "VPB", "VNB"):
        if net not in present:
            continue
        lines += [f'pg_pin ("{net}") {{', f'  pg_type : "{PG_TYPES[net]}";', f'  voltage_name : "{net}";']
        if net in ("VPB", "VNB"):
            lines.append('  physical_connection : "device_layer";')
        elif BIAS_OF[net] in present:
            lines.append(f'  related_bias_pin : "{BIAS_OF[net]}";')
        lines.append("}")
    return lines


def _table(kind, template, values, number, index_1, index_2=None) -> list[str]:
    """A table group: index_1 (ns), index_2 (pF loads, or ns for a constraint's clock transition; none
    in a table of one variable), values (rows of index_1, or one row)."""
    rows = [", ".join(number(v) for v in row) for row in np.atleast_2d(values)]
    body = ", \\\n          ".join(f'"{r}"' for r in rows)
    lines = [f'{kind} ("{template}") {{', f'  index_1 ("{", ".join(ns(x) for x in index_1)}");']
    if index_2 is not None:
        lines.append(f'  index_2 ("{", ".join(index_2)}");')
    return lines + [f"  values ({body});", "}"]


def _nldm(kind, template, values, cell_timing, number) -> list[str]:
    """A table over input transition x output load."""
    return _table(kind, template, values, number, cell_timing.slews, [pf(x) for x in cell_timing.loads])


RELATED = ['related_power_pin : "VPWR";', 'related_ground_pin : "VGND";']
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")


def _leakage(c) -> list[str]:
    lines = [f"cell_leakage_power : {nw(c.cell_leakage)};"]
    for state, value in c.leakage.items():
        lines += ["leakage_power () {", f'  when : "{state}";', '  related_pg_pin : "VPWR";',
                  f"  value : {nw(value)};", "}"]
    return lines


def _input_pin(pin, caps, max_transition, extra=()) -> list[str]:
    """An input pin's head: direction (and `extra` attributes), capacitances, max_transition, rails."""
    lines = [f'pin ("{pin}") {{', '  direction : "input";', *("  " + e for e in extra)]
    lines += [f"  {kind} : {pf(caps[kind])};" for kind in CAPACITANCES]
    return lines + [f"  max_transition : {ns(max_transition)};"] + ["  " + r for r in RELATED]


def _group(head, body) -> list[str]:
    return [f"{head} {{"] + ["  " + l for l in body] + ["}"]


def _logic_body(spec, c) -> list[str]:
    shape = (len(c.slews), len(c.loads))
    lines = _leakage(c)
    for pin in spec.pins_of("INPUT"):
        lines += _input_pin(pin, c.capacitance[pin], c.slews[-1]) + ["}"]
    for pin in spec.pins_of("OUTPUT"):
        lines += [f'pin ("{pin}") {{', '  direction : "output";', f'  function : "{spec.functions[pin]}";',
                  f"  max_capacitance : {pf(c.loads[-1])};", f"  max_transition : {ns(ch.SLEWS_NS[-1])};"]
        lines += ["  " + r for r in RELATED]
        for arc_tables in [a for a in c.arcs if a.arc.output == pin]:
            arc = arc_tables.arc
            body = [f'related_pin : "{arc.related_pin}";', f'timing_sense : "{arc.sense}";',
                    'timing_type : "combinational";']
            for kind in TABLES:
                body += _nldm(kind, _template("delay", shape), arc_tables.tables[kind], c, ns)
            lines += ["  " + l for l in _group("timing ()", body)]
        for power in [p for p in c.powers if p.output == pin]:
            body = [f'related_pin : "{power.related_pin}";', 'related_pg_pin : "VPWR";']
            for kind in POWER_TABLES:
                body += _nldm(kind, _template("energy", shape), power.tables[kind], c, pj)
            lines += ["  " + l for l in _group("internal_power ()", body)]
        lines.append("}")
    return lines


def _ff(clock, next_state) -> list[str]:
    return _group(f'ff ("{sb.IQ}", "{sb.IQ}_N")', [f'clocked_on : "{clock}";', f'next_state : "{next_state}";'])


def _pin_power(tables) -> list[str]:
    """An input pin's own internal_power: energy per transition of the pin."""
    body = ['related_pg_pin : "VPWR";']
    for kind in POWER_TABLES:
        body += _table(kind, f"energy_template_{len(ch.SLEWS_NS)}", tables[kind], pj, ch.SLEWS_NS)
    return _group("internal_power ()", body)


def _flop_body(spec, c) -> list[str]:
    flop, size = spec.flop, len(c.constraint_slews)
    slews = [ns(x) for x in c.constraint_slews]
    lines = _leakage(c) + _ff(flop.clock, flop.next_state)
    lines += _input_pin(flop.clock, c.capacitance[flop.clock], c.slews[-1], ['clock : "true";'])
    lines += ["  " + l for l in _pin_power(c.pin_power[flop.clock])]
    body = [f'related_pin : "{flop.clock}";', 'timing_type : "min_pulse_width";']
    for kind in sq.CONSTRAINT_TABLES:
        body += _table(kind, f"mpw_template_{size}", c.min_pulse_width[kind], ns, c.constraint_slews)
    lines += ["  " + l for l in _group("timing ()", body)] + ["}"]
    for pin in [p for p in spec.pins_of("INPUT") if p != flop.clock]:
        lines += _input_pin(pin, c.capacitance[pin], c.constraint_slews[-1],
                            [f'nextstate_type : "{flop.nextstate_type(pin)}";'])
        lines += ["  " + l for l in _pin_power(c.pin_power[pin])]
        for kind in ("setup", "hold"):
            body = [f'related_pin : "{flop.clock}";', f'timing_type : "{kind}_rising";']
            for table in sq.CONSTRAINT_TABLES:
                body += _table(table, f"constraint_template_{size}x{size}", c.constraints[(pin, kind)][table], ns,
                               c.constraint_slews, slews)
            lines += ["  " + l for l in _group("timing ()", body)]
        lines.append("}")
    body = [f'related_pin : "{flop.clock}";', 'timing_type : "rising_edge";', 'timing_sense : "non_unate";']
    shape = (len(c.slews), len(c.loads))
    for kind in TABLES:
        body += _nldm(kind, _template("delay", shape), c.clock_to_q[kind], c, ns)
    power = [f'related_pin : "{flop.clock}";', 'related_pg_pin : "VPWR";']
    for kind in POWER_TABLES:
        power += _nldm(kind, _template("energy", shape), c.q_power[kind], c, pj)
    lines += [f'pin ("{flop.output}") {{', '  direction : "output";', f'  function : "{sb.IQ}";',
              f"  max_capacitance : {pf(c.loads[-1])};", f"  max_transition : {ns(ch.SLEWS_NS[-1])};"]
    lines += ["  " + r for r in RELATED] + ["  " + l for l in _group("timing ()", body)]
    lines += ["  " + l for l in _group("internal_power ()", power)] + ["}"]
    if flop.test_next_state:
        signals = {flop.scan_in: "test_scan_in", flop.scan_enable: "test_scan_enable"}
        test = _ff(flop.clock, flop.test_next_state)
        for pin in spec.pins_of("INPUT"):
            test += [f'pin ("{pin}") {{', '  direction : "input";']
            test += ([f'  signal_type : "{signals[pin]}";'] if pin in signals else []) + ["}"]
        test += [f'pin ("{flop.output}") {{', '  direction : "output";', f'  function : "{sb.IQ}";',
                 '  signal_type : "test_scan_out";', "}"]
        lines += _group("test_cell ()", test)
    return lines


def _tie_body(spec, c) -> list[str]:
    lines = [f"cell_leakage_power : {nw(c.cell_leakage)};"]
    for pin in spec.pins_of("OUTPUT"):
        lines += _group(f'pin ("{pin}")', ['direction : "output";', f'function : "{spec.functions[pin]}";', *RELATED])
    return lines


BODIES = {"combinational": _logic_body, "sequential": _flop_body, "tie": _tie_body}


def _cell(spec, cell_timing) -> list[str]:
    lines = [f"area : {spec.width * T.ROW_HEIGHT:.4f};"] + _pg_pins(spec)
    if cell_timing is not None:
        lines += BODIES[spec.kind](spec, cell_timing)
    return _group(f'cell ("{spec.name}")', lines)


def liberty_text(timing: LibraryTiming, cells=None) -> str:
    """The Liberty of one corner: characterized logic, sequential and tie cells, area-only tap and fill cells.
    `cells`: only these (a partial library, for comparing one cell); default all of CELLS."""
    by_cell = {c.cell: c for c in timing.cells}
    body = _library_attributes(timing)
    for spec in [s for s in CELLS if cells is None or s.name in cells]:
        if spec.kind != "physical" and spec.name not in by_cell:
            raise ValueError(f"no characterization of {spec.name} at {timing.corner.name}")
        body += _cell(spec, by_cell.get(spec.name))
    lines = _header(timing) + [f'library ("{T.LIB}__{timing.corner.name}") {{']
    lines += ["  " + l for l in body] + ["}", ""]
    return "\n".join(lines)


def write_liberty(timing: LibraryTiming, lib_dir: Path, cells=None) -> Path:
    """Write <lib_dir>/uca12t__<corner>.lib (of `cells` only, if given); return its path."""
    path = liberty_path(lib_dir, timing.corner.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty_text(timing, cells))
    return path
