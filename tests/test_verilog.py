"""The committed Verilog models: specify delays equal the tt Liberty's, the larger of two senses where
an input has two timing groups to an output, and the file equals a regenerated one."""
import itertools

import pytest

from conftest import REPO
from ucellaudit.liberty.boolean import parse
from ucellaudit.liberty.characterize import logic_cells
from ucellaudit.liberty.reader import read_liberty
from ucellaudit.liberty.writer import liberty_path
from ucellaudit.verilog.model import (SPECIFY_CORNER, SPECIFY_POINT, specify_delays, specify_differences,
                                      verilog_path, verilog_text)

LIBERTY = liberty_path(REPO / "library" / "lib", SPECIFY_CORNER)
VERILOG = verilog_path(REPO / "library" / "verilog")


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
    assert specify_delays(VERILOG)[(cell, pin, output)] == (rise, fall)


def test_committed_verilog_equals_regenerated():
    assert VERILOG.read_text() == verilog_text(LIBERTY)
