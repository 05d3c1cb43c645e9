"""The tie cell's Liberty figure (CellSpec.kind 'tie': constant outputs, no input): its leakage.

One instance, outputs unloaded, its own VPWR source; the figure is Vdd x the VPWR current of the DC
operating point (read at the start of a short transient, as the logic cells' leakage states are),
after checking that every output sits within BAND of the rail its function gives.
"""
from dataclasses import dataclass

from ..errors import AuditError
from . import bench
from . import characterize as ch
from .sequential_search import BAND

SPAN_S = 1e-9                  # the transient that carries the operating point


@dataclass
class TieTiming:
    cell: str
    cell_leakage: float        # nW
    seconds: float = 0.0       # wall time of its ngspice run


def deck(spec, corner: bench.Corner, netlist) -> str:
    outputs = spec.pins_of("OUTPUT")
    lines = bench.deck_head(f"{spec.name} leakage", corner, [netlist])
    lines += [f".option gmin={ch.GMIN_S:g}", bench.instance("t", netlist, {**{o: o.lower() for o in outputs},
                                                                          "VPWR": "pt"}),
              f"Vpt pt 0 DC {corner.volts:.3f}", bench.current_meas("leak", "pt", ch.EDGE_START_S)]
    lines += [f".meas tran v{o.lower()} FIND v({o.lower()}) AT={ch.EDGE_START_S:.6e}" for o in outputs]
    lines += [bench.save_card(lines), f".tran 10p {SPAN_S:g}", ".end", ""]
    return "\n".join(lines)


def steps(spec, corner: bench.Corner, netlist):
    """A characterize.Job's steps: one run; its result the leakage in nW."""
    meas, = yield [ch.Run(deck(spec, corner, netlist), "leakage")]
    for output, function in spec.functions.items():
        level = meas[f"v{output.lower()}"]
        if abs(level - int(function) * corner.volts) > BAND * corner.volts:
            raise AuditError(f"{spec.name} {corner.name}: {output} sits at {level:.3f} V, not at the rail of {function}")
    return -corner.volts * meas["leak"] * 1e9
