"""The adders' hand schematics proved before their layouts: at tt and ss, every one of the 8 input
codes gives COUT = majority and SUM = parity of A B CIN, each within 10 % of its rail.

One ngspice run per corner: 8 instances of each adder, their inputs tied to the rails, solved at
the DC operating point (a one-point DC sweep of the supply, so that .meas reads the levels).
"""
import itertools
from concurrent.futures import ThreadPoolExecutor

import pytest

from ucellaudit.drivers import ngspice
from ucellaudit.drivers._process import cores
from ucellaudit.liberty import bench
from ucellaudit.netlists import subckt_ports
from ucellaudit.signoff.function import at_rail, rail_bounds
from ucellaudit.tech import T

ADDERS = ("uca12t_fa16_1", "uca12t_fa_1")
CODES = list(itertools.product((0, 1), repeat=3))          # (A, B, CIN)


def full_adder(a, b, cin):
    return {"COUT": int(a + b + cin >= 2), "SUM": (a + b + cin) % 2}


def code_deck(corner: bench.Corner) -> str:
    lines = bench.deck_head("adder schematics at every input code", corner, [])
    lines.append(f'.include "{bench.SCHEMATIC}"')
    for cell in ADDERS:
        netlist = bench.CellNetlist(cell, bench.SCHEMATIC, tuple(subckt_ports(bench.SCHEMATIC, cell)))
        for code in CODES:
            tag = f"{cell}_{''.join(map(str, code))}"
            nets = {pin: bench.RAIL_NET["VPWR"] if bit else bench.RAIL_NET["VGND"]
                    for pin, bit in zip(("A", "B", "CIN"), code)}
            nets |= {output: f"{tag}_{output.lower()}" for output in ("COUT", "SUM")}
            lines.append(bench.instance(tag, netlist, nets))
            # MAX over a one-point sweep reads its only value
            lines += [f".meas dc {nets[o]} MAX v({nets[o]})" for o in ("COUT", "SUM")]
    lines += [f".dc Vvpwr {corner.volts:.3f} {corner.volts:.3f} 1", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def code_levels(tmp_path_factory):
    """{corner: {measure name: volts}}, one ngspice run per corner, in parallel."""
    run_dir = tmp_path_factory.mktemp("schematic")
    corners = [bench.Corner.of(name) for name in T.CORNERS]
    with ThreadPoolExecutor(max_workers=min(len(corners), cores())) as pool:
        levels = pool.map(lambda c: ngspice.simulate(code_deck(c), run_dir / c.name), corners)
    return dict(zip(T.CORNERS, levels))


@pytest.mark.parametrize("corner", list(T.CORNERS))
@pytest.mark.parametrize("cell", ADDERS)
def test_schematic_adds_every_input_code(code_levels, cell, corner):
    vdd = T.CORNERS[corner][1]
    wrong, highs, lows = [], [], []
    for code in CODES:
        tag = f"{cell}_{''.join(map(str, code))}"
        for output, bit in full_adder(*code).items():
            volts = code_levels[corner][f"{tag}_{output.lower()}"]
            (highs if bit else lows).append(volts)
            if not at_rail(volts, bit, vdd):
                wrong.append((code, output, volts))
    low_max, high_min = rail_bounds(vdd)
    assert not wrong, f"(A, B, CIN), output, V off the function or past {low_max:.2f}/{high_min:.2f} V: {wrong}"
    assert min(highs) >= high_min and max(lows) <= low_max
