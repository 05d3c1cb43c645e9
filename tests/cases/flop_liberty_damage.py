"""Liberty damages for the flip-flop check, made by code from the committed text: each changes the
grid values the check reads around its point (the four of a table of two variables, the two of a
table of one) and leaves the rest of the file, the specify points included, as it was."""
from pathlib import Path

import numpy as np

from cases.liberty_damage import Values, _attribute, _cell, _edit, _groups, square


def _flop_pin(lines, cell: str, pin: str):
    """(start, end) of the cell's pin group, not its namesake in the test_cell group."""
    lo, hi = _cell(lines, cell)
    tests = _groups(lines, lo, hi, "test_cell")
    (span,) = [(a, b) for a, b in _groups(lines, lo, hi, "pin", f'"{pin}"') if not any(c < a < d for c, d in tests)]
    return span


def _typed_timing(lines, cell: str, pin: str, timing_type: str):
    """(start, end) of the one timing group of `pin` with that timing_type."""
    lo, hi = _flop_pin(lines, cell, pin)
    (span,) = [(a, b) for a, b in _groups(lines, lo, hi, "timing")
               if (_attribute(lines, a, b, "timing_type") or (0, ""))[1] == timing_type]
    return span


def around(table, *point) -> list:
    """The grid positions (row, column) interpolation at `point` reads: the four of a table of two
    variables (largest weight first), the two of a table of one (a single row of values)."""
    if len(point) == 2:
        return square(table.index_1, table.index_2, *point)
    i = min(int(np.searchsorted(table.index_1, point[0], side="right")) - 1, len(table.index_1) - 2)
    return [(0, i), (0, i + 1)]


def tables_swapped(liberty: Path, out: Path, cell: str, first: tuple, second: tuple, points: list) -> Path:
    """The values of two tables exchanged at `points`; each table named (pin, timing_type, table)."""
    def change(lines):
        a, b = (Values(lines, _typed_timing(lines, cell, pin, kind), table) for pin, kind, table in (first, second))
        for point in points:
            a[point], b[point] = b[point], a[point]
    return _edit(liberty, out, change)


def tables_scaled(liberty: Path, out: Path, cell: str, pin: str, timing_type: str, factors: dict,
                  points: list) -> Path:
    """Tables of one timing group scaled at `points`: {table: factor}."""
    def change(lines):
        span = _typed_timing(lines, cell, pin, timing_type)
        for table, factor in factors.items():
            values = Values(lines, span, table)
            for point in points:
                values[point] = values[point] * factor
    return _edit(liberty, out, change)
