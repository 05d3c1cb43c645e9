"""Carry delay through 1..4 chained full adders: the hybrid, the mirror and the kit's fa_1.

The hybrid passes CIN to COUT through a transmission gate, so a chain of hybrids is an RC ladder
whose Elmore delay grows with the square of the stage count m (shared/references/
hybrid_fa16_180nm.txt, eq. (3)):  t(m) = 0.69 [R (C1 + C2) m (m + 1) / 2 + m R (CL - C1)].
The mirror and fa_1 restore the carry in every stage, so theirs grows linearly.

One ngspice run per corner holds, for each adder, four separate chains of 1, 2, 3 and 4 stages
(an m-stage chain is eq. (3)'s circuit; the nodes of one long chain would also carry the
capacitance downstream of them).  Every stage has A = 1 and B = 0, so COUT follows CIN; the first
CIN is driven by uca12t_buf_2 (the driver the hybrid's Liberty names) from an ideal ramp, and the
last COUT loads the input of one more uca12t_buf_2 (CL = Cinbuf, the paper's eq. (4)).  The delay
is the first CIN's 50 % to the last COUT's 50 %, for a rising and a falling carry.  Netlists are
C-only Magic extractions of our cells (the build GDS) and of the kit's fa_1 (the kit GDS).
"""
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..drivers import ngspice
from ..drivers._process import cores
from ..liberty import bench
from ..tech import T
from .fa_bench import ADDERS, extracted_netlists

STAGES = (1, 2, 3, 4)
EDGES = {"rise": True, "fall": False}
RISE_AT_S, FALL_AT_S, STOP_S = 0.5e-9, 4.5e-9, 8.5e-9    # one carry edge each way, 4 ns apart
SOURCE_SLEW_NS = 0.1                     # 20-80 % time of the ideal ramp into the drivers
# 10 ps largest step: every delay within 0.5 ps of a 1 ps run (tt), at half the time of a 5 ps run
TRAN_STEP_S, TRAN_MAX_STEP_S = 1e-12, 10e-12
CROSSING_SEARCH = 32                     # longest chain the fits are extrapolated to in the report


def node(adder: str, stages: int, position: int) -> str:
    """Carry node `position` (0: the first CIN, m: the last COUT) of the `stages`-stage chain of `adder`."""
    return f"{adder[0]}{stages}_c{position}"


def chain_deck(netlists: dict, corner: bench.Corner) -> str:
    """The deck of one corner: every adder's chains of 1..4 stages on one ramp."""
    vdd = corner.volts
    lines = bench.deck_head(f"carry chains of 1..{STAGES[-1]} stages, {corner.name}", corner,
                            list({n.path: n for n in netlists.values()}.values()))
    lines.append(bench.edge_source("ramp", "ramp", [(RISE_AT_S, SOURCE_SLEW_NS, True),
                                                    (FALL_AT_S, SOURCE_SLEW_NS, False)], vdd))
    driver = netlists["buffer"]
    for adder in ADDERS:
        for m in STAGES:
            first, last = node(adder, m, 0), node(adder, m, m)
            lines.append(bench.instance(f"{adder[0]}{m}drive", driver, {"A": "ramp", "X": first}))
            for s in range(1, m + 1):
                lines.append(bench.instance(f"{adder[0]}{m}fa{s}", netlists[adder], {
                    "A": "vpwr", "B": "0", "CIN": node(adder, m, s - 1), "COUT": node(adder, m, s),
                    "SUM": f"{adder[0]}{m}_s{s}"}))
            lines.append(bench.instance(f"{adder[0]}{m}load", driver, {"A": last, "X": f"{adder[0]}{m}_y"}))
            lines += [bench.delay_meas(f"{adder[0]}{m}_{edge}", first, rising, last, rising, vdd)
                      for edge, rising in EDGES.items()]
    lines += [f".tran {TRAN_STEP_S:g} {STOP_S:.6e} 0 {TRAN_MAX_STEP_S:g}", ".end", ""]
    return "\n".join(lines)


@dataclass
class Growth:
    """Least-squares fit of eq. (3) plus a constant over the measured m:
    t(m) = ladder m (m + 1) / 2 + stage m + offset.  The offset takes up the first stage, whose CIN
    comes from the buffer and not from an adder."""
    ladder_s: float              # 0.69 R (C1 + C2): the term that grows with m squared
    stage_s: float               # 0.69 R (CL - C1): the term linear in m
    offset_s: float
    worst_residual_s: float

    @classmethod
    def fit(cls, delays: dict) -> "Growth":
        m = np.array(sorted(delays), dtype=float)
        t = np.array([delays[k] for k in sorted(delays)])
        basis = np.column_stack([m * (m + 1) / 2, m, np.ones_like(m)])
        coefficients, *_ = np.linalg.lstsq(basis, t, rcond=None)
        residual = float(np.max(np.abs(basis @ coefficients - t)))
        return cls(*map(float, coefficients), residual)

    def at(self, stages: int) -> float:
        """The fitted delay of `stages` stages, s (beyond the measured ones: extrapolated)."""
        return self.ladder_s * stages * (stages + 1) / 2 + self.stage_s * stages + self.offset_s


@dataclass
class CornerChains:
    corner: str
    delays: dict                 # (adder, edge) -> {stages: s}
    seconds: float               # ngspice wall time

    def growth(self, adder: str, edge: str) -> Growth:
        return Growth.fit(self.delays[(adder, edge)])

    def crossing(self, adder: str, other: str, edge: str, longest: int = CROSSING_SEARCH) -> int | None:
        """The fewest stages at which the fitted delay of `adder` exceeds that of `other`, up to `longest`."""
        mine, theirs = self.growth(adder, edge), self.growth(other, edge)
        return next((m for m in range(1, longest + 1) if mine.at(m) > theirs.at(m)), None)

    def increments(self, adder: str, edge: str) -> list[float]:
        """Delay added by each further stage, s: t(1), t(2) - t(1), ..."""
        t = self.delays[(adder, edge)]
        return [t[m] - t.get(m - 1, 0.0) for m in STAGES]


def run_corner(netlists: dict, corner: bench.Corner, run_dir: Path) -> CornerChains:
    start = time.monotonic()
    meas = ngspice.simulate(chain_deck(netlists, corner), run_dir)
    delays = {(adder, edge): {m: meas[f"{adder[0]}{m}_{edge}"] for m in STAGES}
              for adder in ADDERS for edge in EDGES}
    return CornerChains(corner.name, delays, round(time.monotonic() - start, 1))


def run_chains(gds_dir: Path, run_dir: Path, corners=None) -> dict:
    """Extract the cells once, then one ngspice run per corner, in parallel: {corner: CornerChains}."""
    run_dir = Path(run_dir).resolve()
    netlists = extracted_netlists(gds_dir, run_dir / "extract")
    corners = [bench.Corner.of(c) for c in (corners or T.CORNERS)]
    with ThreadPoolExecutor(max_workers=min(len(corners), cores())) as pool:
        runs = list(pool.map(lambda c: run_corner(netlists, c, run_dir / c.name), corners))
    return {r.corner: r for r in runs}
