"""The committed Verilog models: specify delays equal the tt Liberty's, the larger of two senses where
an input has two timing groups to an output; the flip-flops carry the Liberty's CLK->Q, setup, hold
and pulse widths at the stated points, and a damage of the Liberty there is seen while one away from
them is not; their timing checks apply only while the pin matters, and the notifier makes Q X; the
file equals a regenerated one."""
import copy
import itertools
import re

import pytest

from conftest import REPO
from ucellaudit.cells import CELLS
from ucellaudit.drivers import iverilog
from ucellaudit.liberty.boolean import parse
from ucellaudit.liberty.characterize import logic_cells
from ucellaudit.liberty.reader import read_liberty
from ucellaudit.liberty.writer import liberty_path
from ucellaudit.signoff.clocked_function import data_pins
from ucellaudit.verilog.model import (CONSTRAINT_POINT, DELAY_FORMAT, EDGES, PULSE_POINT, SPECIFY_CORNER,
                                      SPECIFY_POINT, STATE, entry_differences, specify_differences,
                                      specify_entries, verilog_path, verilog_text)

LIBERTY = liberty_path(REPO / "library" / "lib", SPECIFY_CORNER)
VERILOG = verilog_path(REPO / "library" / "verilog")
FLOPS = [spec for spec in CELLS if spec.kind == "sequential"]
FLOP_NAMES = [spec.name for spec in FLOPS]


def binate_arcs():
    """(cell, input, output) where the function moves the output both ways with the input."""
    arcs = []
    for spec in logic_cells():
        inputs = spec.pins_of("INPUT")
        for output, text in spec.functions.items():
            expr = parse(text)
            for pin in inputs:
                others = [p for p in inputs if p != pin]
                senses = set()
                for bits in itertools.product((0, 1), repeat=len(others)):
                    values = dict(zip(others, bits))
                    low, high = expr.evaluate({**values, pin: 0}), expr.evaluate({**values, pin: 1})
                    if low != high:
                        senses.add(high)
                if len(senses) == 2:
                    arcs.append((spec.name, pin, output))
    return arcs


def test_specify_delays_equal_the_liberty_at_the_stated_point():
    assert specify_differences(VERILOG, LIBERTY) == []


@pytest.mark.parametrize("cell, pin, output", binate_arcs())
def test_specify_takes_the_larger_rise_and_fall_of_two_senses(cell, pin, output):
    i, j = SPECIFY_POINT
    timings = [t for t in read_liberty(LIBERTY).cells[cell].pins[output].timings if t.related_pin == pin]
    assert sorted(t.sense for t in timings) == ["negative_unate", "positive_unate"]
    rise = max(t.tables["cell_rise"].values[i, j] for t in timings)
    fall = max(t.tables["cell_fall"].values[i, j] for t in timings)
    assert specify_entries(VERILOG)[(cell, "path", pin, output)] == (rise, fall)


def rounded(*values):
    return tuple(float(DELAY_FORMAT.format(v)) for v in values)


@pytest.mark.parametrize("spec", FLOPS, ids=FLOP_NAMES)
def test_flop_model_carries_clk_to_q_setup_hold_and_width_at_the_stated_points(spec):
    """(posedge CLK => Q) from the rising_edge arc at SPECIFY_POINT; a $setuphold per data pin and
    edge from setup_rising/hold_rising (posedge: rise_constraint, negedge: fall_constraint) at
    CONSTRAINT_POINT; $width per clock edge from min_pulse_width at PULSE_POINT; nothing else."""
    cell = read_liberty(LIBERTY).cells[spec.name]
    clock, output = spec.flop.clock, spec.flop.output
    found = {key[1:]: values for key, values in specify_entries(VERILOG).items() if key[0] == spec.name}
    arc = cell.pins[output].timing(clock, timing_type="rising_edge")
    wanted = {("path", f"posedge {clock}", output): rounded(*(arc.tables[t].values[SPECIFY_POINT]
                                                              for t in ("cell_rise", "cell_fall")))}
    width = cell.pins[clock].timing(clock, timing_type="min_pulse_width")
    for table, edge in EDGES.items():
        wanted[("width", f"{edge} {clock}", "")] = rounded(width.tables[table].values[PULSE_POINT, 0])
        for pin in data_pins(spec):
            setup, hold = (cell.pins[pin].timing(clock, timing_type=kind) for kind in ("setup_rising", "hold_rising"))
            wanted[("setuphold", f"posedge {clock}", f"{edge} {pin}")] = rounded(
                setup.tables[table].values[CONSTRAINT_POINT], hold.tables[table].values[CONSTRAINT_POINT])
    assert found == wanted


# (pin, timing_type, table, the specify point, a grid point away from it, the entry the point gives)
FLOP_DAMAGES = {
    "clk_to_q_rise": ("Q", "rising_edge", "cell_rise", SPECIFY_POINT, (3, 4), ("path", "posedge CLK", "Q")),
    "setup_rise": ("D", "setup_rising", "rise_constraint", CONSTRAINT_POINT, (1, 0), ("setuphold", "posedge CLK", "posedge D")),
    "hold_fall": ("D", "hold_rising", "fall_constraint", CONSTRAINT_POINT, (0, 1), ("setuphold", "posedge CLK", "negedge D")),
    "low_pulse": ("CLK", "min_pulse_width", "fall_constraint", (PULSE_POINT, 0), (PULSE_POINT + 1, 0), ("width", "negedge CLK", "")),
}


@pytest.mark.parametrize("where", ["at_point", "away"])
@pytest.mark.parametrize("damage", list(FLOP_DAMAGES))
@pytest.mark.parametrize("spec", FLOPS, ids=FLOP_NAMES)
def test_flop_liberty_damage_at_the_point_is_seen_and_away_from_it_is_not(spec, damage, where):
    """One Liberty value times 1.5 (plus 0.01 ns, so a zero moves too): at the stated point the
    entry it gives differs, and only that one; at another grid point nothing does."""
    pin, kind, table, point, away, entry = FLOP_DAMAGES[damage]
    library = read_liberty(LIBERTY)
    damaged = copy.deepcopy(library)
    values = damaged.cells[spec.name].pins[pin].timing("CLK", timing_type=kind).tables[table].values
    at = point if where == "at_point" else away
    values[at] = values[at] * 1.5 + 0.01
    found = specify_entries(VERILOG)
    assert entry_differences(found, library) == []
    differences = entry_differences(found, damaged)
    if where == "at_point":
        assert len(differences) == 1 and differences[0].startswith(" ".join(filter(None, (spec.name, *entry))) + ":")
    else:
        assert differences == []


def _matters(spec, pin, state: dict) -> bool:
    """An edge of `pin` changes the flop's next state in `state` (the other data pins and IQ)."""
    expr = parse(spec.flop.next_state)
    return expr.evaluate({**state, pin: 0}) != expr.evaluate({**state, pin: 1})


@pytest.mark.parametrize("spec", FLOPS, ids=FLOP_NAMES)
def test_flop_checks_apply_only_while_the_pin_matters_and_the_notifier_makes_q_x(spec, tmp_path):
    """Under iverilog, in every state of the data pins and IQ, each data pin's &&& condition is 1
    exactly where an edge of that pin changes the next state; a toggled notifier makes Q X."""
    pins = data_pins(spec)
    variables = pins + [STATE]
    text = VERILOG.read_text()
    body = text[text.index(f"module {spec.name} "):]
    body = body[:body.index("endmodule")]
    for pin in pins:
        assert re.search(rf"\$setuphold\(posedge {spec.flop.clock}, posedge {pin} &&& check_{pin},", body)
        assert re.search(rf"\$setuphold\(posedge {spec.flop.clock}, negedge {pin} &&& check_{pin},", body)
    lines = ["`timescale 1ns / 1ps", "module checks_bench;", f"  reg {', '.join(p.lower() for p in pins)};",
             "  wire q;",
             f"  {spec.name} dut (.{spec.flop.clock}(1'b0), {', '.join(f'.{p}({p.lower()})' for p in pins)}, "
             f".{spec.flop.output}(q));", "  initial begin"]
    states = [dict(zip(variables, bits)) for bits in itertools.product((0, 1), repeat=len(variables))]
    for k, state in enumerate(states):
        lines += [f"    {p.lower()} = {state[p]};" for p in pins] + [f"    dut.{STATE} = {state[STATE]}; #1;"]
        lines.append(f'    $display("STATE {k} %b", {{{", ".join(f"dut.check_{p}" for p in pins)}}});')
    lines += ["    dut.notifier = 0; #1;", '    $display("NOTIFIED %b", q);', "  end", "endmodule", ""]
    (tmp_path / "checks_bench.v").write_text("\n".join(lines))
    out = iverilog.simulate([VERILOG, tmp_path / "checks_bench.v"], "checks_bench", tmp_path)
    found = dict(re.findall(r"^STATE (\d+) (\S+)$", out, re.M))
    for k, state in enumerate(states):
        wanted = "".join(str(int(_matters(spec, p, state))) for p in pins)
        assert found[str(k)] == wanted, state
    assert re.search(r"^NOTIFIED x$", out, re.M)


def test_committed_verilog_equals_regenerated():
    assert VERILOG.read_text() == verilog_text(LIBERTY)
