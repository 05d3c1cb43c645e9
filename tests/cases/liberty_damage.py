"""Liberty damages for the Liberty check, made by code from the committed text: each changes one
entry (or a pair) and leaves the rest of the file as it was.

Table damages touch only the four grid values around the check's point off the grid (those the
interpolation there reads), so the specify point and every other table value stay as they were.
"""
import re
from pathlib import Path

import numpy as np


def _block_end(lines: list, start: int) -> int:
    """The line closing the group opened on line `start`."""
    depth = 0
    for k in range(start, len(lines)):
        depth += lines[k].count("{") - lines[k].count("}")
        if depth <= 0:
            return k
    raise ValueError(f"group at line {start + 1} never closes")


def _groups(lines: list, lo: int, hi: int, name: str, args: str | None = None) -> list:
    """(start, end) of each outermost group `name (args) {` inside lines[lo:hi]."""
    pattern = re.compile(rf"\s*{name}\s*\(\s*{re.escape(args) if args is not None else '[^)]*'}\s*\)\s*\{{")
    found, k = [], lo
    while k < hi:
        if pattern.match(lines[k]):
            end = _block_end(lines, k)
            found.append((k, end))
            k = end
        k += 1
    return found


def _attribute(lines: list, lo: int, hi: int, name: str) -> tuple[int, str] | None:
    """(line, value) of the first simple attribute `name : value ;` in lines[lo:hi]."""
    for k in range(lo, hi):
        m = re.match(rf"\s*{name}\s*:\s*\"?([^\";]*)\"?\s*;", lines[k])
        if m:
            return k, m.group(1)
    return None


def _cell(lines, cell):
    (span,) = _groups(lines, 0, len(lines), "cell", f'"{cell}"')
    return span


def _pin(lines, cell, pin):
    lo, hi = _cell(lines, cell)
    (span,) = _groups(lines, lo, hi, "pin", f'"{pin}"')
    return span


def _timing(lines, cell, output, related_pin, sense):
    lo, hi = _pin(lines, cell, output)
    found = [(a, b) for a, b in _groups(lines, lo, hi, "timing")
             if _attribute(lines, a, b, "related_pin")[1] == related_pin
             and _attribute(lines, a, b, "timing_sense")[1] == sense]
    (span,) = found
    return span


def _power(lines, cell, output, related_pin):
    lo, hi = _pin(lines, cell, output)
    (span,) = [(a, b) for a, b in _groups(lines, lo, hi, "internal_power")
               if _attribute(lines, a, b, "related_pin")[1] == related_pin]
    return span


class Values:
    """The values statement of one table, one quoted row a line; each number keeps its text,
    and a changed one is written with as many decimals as it had."""

    def __init__(self, lines, group_span, table):
        (span,) = _groups(lines, *group_span, table)
        self.lines = lines
        self.first = next(k for k in range(*span) if lines[k].strip().startswith("values"))
        self.rows = [r.split(",") for r in re.findall(r'"([^"]*)"', lines[self.first])]
        k = self.first
        while not lines[k].rstrip().endswith(";"):
            k += 1
            self.rows += [r.split(",") for r in re.findall(r'"([^"]*)"', lines[k])]
        if k - self.first + 1 != len(self.rows):
            raise ValueError(f"line {self.first + 1}: {table} does not hold one row a line")

    def __getitem__(self, ij):
        i, j = ij
        return float(self.rows[i][j])

    def __setitem__(self, ij, value):
        i, j = ij
        old = self.rows[i][j]
        decimals = len(old.strip().split(".")[1]) if "." in old else 0
        self.rows[i][j] = old[:len(old) - len(old.lstrip())] + f"{value:.{decimals}f}"
        line = self.first + i
        self.lines[line] = re.sub(r'"[^"]*"', '"' + ",".join(self.rows[i]) + '"', self.lines[line], count=1)


def square(index_1, index_2, slew: float, load: float) -> list:
    """The four grid points (i, j) around (slew, load), largest bilinear weight first."""
    i = min(int(np.searchsorted(index_1, slew, side="right")) - 1, len(index_1) - 2)
    j = min(int(np.searchsorted(index_2, load, side="right")) - 1, len(index_2) - 2)
    u = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    weights = {(i, j): (1 - u) * (1 - v), (i + 1, j): u * (1 - v), (i, j + 1): (1 - u) * v, (i + 1, j + 1): u * v}
    return sorted(weights, key=weights.get, reverse=True)


def _edit(liberty: Path, out: Path, change) -> Path:
    lines = Path(liberty).read_text().split("\n")
    change(lines)
    Path(out).write_text("\n".join(lines))
    return Path(out)


def table_value_scaled(liberty: Path, out: Path, cell: str, output: str, related_pin: str, sense: str,
                       table: str, points: list, factor: float) -> Path:
    """`table` of the timing group (related_pin, sense) of `output` times `factor` at `points`."""
    def change(lines):
        values = Values(lines, _timing(lines, cell, output, related_pin, sense), table)
        for point in points:
            values[point] = values[point] * factor
    return _edit(liberty, out, change)


def tables_scaled(liberty: Path, out: Path, cell: str, output: str, related_pin: str, sense: str,
                  factors: dict, points: list) -> Path:
    """Several tables of one timing group scaled at `points`: {table: factor}."""
    def change(lines):
        span = _timing(lines, cell, output, related_pin, sense)
        for table, factor in factors.items():
            values = Values(lines, span, table)
            for point in points:
                values[point] = values[point] * factor
    return _edit(liberty, out, change)


def rise_fall_swapped(liberty: Path, out: Path, cell: str, output: str, related_pin: str, sense: str,
                      points: list) -> Path:
    """cell_rise and cell_fall of one timing group exchanged at `points`."""
    def change(lines):
        span = _timing(lines, cell, output, related_pin, sense)
        rise, fall = Values(lines, span, "cell_rise"), Values(lines, span, "cell_fall")
        for point in points:
            rise[point], fall[point] = fall[point], rise[point]
    return _edit(liberty, out, change)


def power_rise_fall_swapped(liberty: Path, out: Path, cell: str, output: str, related_pin: str) -> Path:
    """The names rise_power and fall_power exchanged in one internal_power group."""
    def change(lines):
        lo, hi = _power(lines, cell, output, related_pin)
        for k in range(lo, hi):
            lines[k] = re.sub(r"\b(rise|fall)_power\b", lambda m: {"rise": "fall", "fall": "rise"}[m[1]] + "_power",
                              lines[k])
    return _edit(liberty, out, change)


def senses_swapped(liberty: Path, out: Path, cell: str, output: str, related_pin: str) -> Path:
    """The timing_sense of the positive_unate and the negative_unate group from one pin exchanged."""
    def change(lines):
        spans = [_timing(lines, cell, output, related_pin, s) for s in ("positive_unate", "negative_unate")]
        for (lo, hi), new in zip(spans, ("negative_unate", "positive_unate")):
            k, old = _attribute(lines, lo, hi, "timing_sense")
            lines[k] = lines[k].replace(old, new)
    return _edit(liberty, out, change)


def capacitance_halved(liberty: Path, out: Path, cell: str, pin: str) -> Path:
    """The `capacitance` of an input pin halved."""
    def change(lines):
        k, value = _attribute(lines, *_pin(lines, cell, pin), "capacitance")
        lines[k] = lines[k].replace(value, f"{float(value) / 2:.6f}")
    return _edit(liberty, out, change)


def leakage_halved(liberty: Path, out: Path, cell: str, when: str) -> Path:
    """The leakage_power value of one input state halved."""
    def change(lines):
        (span,) = [(a, b) for a, b in _groups(lines, *_cell(lines, cell), "leakage_power")
                   if _attribute(lines, a, b, "when")[1] == when]
        k, value = _attribute(lines, *span, "value")
        lines[k] = lines[k].replace(value, f"{float(value) / 2:.6g}")
    return _edit(liberty, out, change)
