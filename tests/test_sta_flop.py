"""OpenSTA times a one-flop design (tests/cases/one_flop.v: an input port to uca12t_sdff_1's D, the
clock port to CLK, Q to an output port, the tie cell holding SCD and SCE) with each corner's
committed Liberty: at every point of the constraint grid (the data transition set on the input
port, the clock's on the ideal clock), the library setup time and hold time of the path ends at D,
D rising and falling, are the Liberty's setup_rising and hold_rising rise_constraint and
fall_constraint there.  (OpenSTA reading each Liberty file with no message: tests/test_liberty.py.)"""
import re

import pytest

from conftest import CASES, REPO
from ucellaudit.drivers import sta
from ucellaudit.liberty.reader import read_liberty
from ucellaudit.liberty.writer import liberty_path
from ucellaudit.tech import T

LIB_DIR = REPO / "library" / "lib"
# One report_checks path end: its type, the edge at D, the library check time (Delay column).
PATH_END = re.compile(r"Path Type: (max|min)\n.*?([\^v]) flop/D \(.*?\n\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+"
                      r"library (setup|hold) time", re.S)


def sta_check_times(liberty, data_slews, clock_slews, run_dir) -> dict:
    """{(data transition, clock transition, D edge 'rise'/'fall', 'setup'/'hold'): ns} from OpenSTA's
    path ends at the flop's D; setup as the Liberty gives it (OpenSTA subtracts it: its Delay
    column shows the negative)."""
    out = sta.run_script(CASES / "one_flop.tcl", run_dir, {
        "LIBERTY": liberty, "VERILOG": CASES / "one_flop.v",
        "DATA_SLEWS_NS": " ".join(f"{s:g}" for s in data_slews), "CLOCK_SLEWS_NS": " ".join(f"{s:g}" for s in clock_slews)})
    found = {}
    for block in re.split(r"^POINT ", out, flags=re.M)[1:]:
        data_slew, clock_slew = map(float, block.split()[:2])
        for delay, edge, value, check in PATH_END.findall(block):
            assert (delay, check) in (("max", "setup"), ("min", "hold"))
            found[(data_slew, clock_slew, "rise" if edge == "^" else "fall", check)] = \
                -float(value) if check == "setup" else float(value)
    return found


@pytest.mark.parametrize("corner", list(T.CORNERS))
@pytest.mark.parametrize("cell", [f"{T.LIB}_sdff_1"])
def test_sta_setup_and_hold_at_d_are_the_liberty_entries(cell, corner, tmp_path):
    liberty = liberty_path(LIB_DIR, corner)
    pin = read_liberty(liberty).cells[cell].pins["D"]
    tables = {(edge, check): pin.timing("CLK", timing_type=f"{check}_rising").tables[f"{edge}_constraint"]
              for edge in ("rise", "fall") for check in ("setup", "hold")}
    grid = tables["rise", "setup"]
    assert all(list(t.index_1) == list(grid.index_1) and list(t.index_2) == list(grid.index_2) for t in tables.values())
    found = sta_check_times(liberty, grid.index_1, grid.index_2, tmp_path)
    wanted = {(float(f"{a:g}"), float(f"{b:g}"), edge, check): table.values[i, j]
              for (edge, check), table in tables.items()
              for i, a in enumerate(grid.index_1) for j, b in enumerate(grid.index_2)}
    assert found.keys() == wanted.keys()
    assert {k: round(v, 5) for k, v in found.items()} == {k: round(v, 5) for k, v in wanted.items()}
