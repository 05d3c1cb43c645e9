"""The paper's adder bench (shared/references/hybrid_fa16_180nm.txt, section 3) with the kit's fa_1 beside ours.

One ngspice run per corner holds three adders, each on its own sources: the hybrid uca12t_fa16_1,
the mirror uca12t_fa_1 and the kit's sky130_fd_sc_hd__fa_1.  Every adder input is driven by an
ideal ramp through three chained uca12t_buf_2 (the last one on a supply of its own), every output
loads two chained uca12t_buf_2.  The inputs make all 56 ordered changes between the 8 input states
(function.state_sequence), one per WINDOW_S window after a first settling window.  The deck is
filled from the hand-written templates benches/fa_bench_{head,adder,run}.sp.

Netlists: C-only Magic extractions (ext2spice cthresh 0) of our cells from the build GDS and of the
kit's fa_1 from the kit GDS (ports ordered as the kit's SPICE netlist, through readspice); not the
extresist RC netlists, since Magic 8.3.629's extresist counts coupling C on pin nets twice
(upstream issue 550).

Measured with numpy on the `wrdata` output:
- delays, input 50 % to the output's last 50 % crossing in the window, over the 24 single-input
  changes: from the last buffer's input (the goal's) and pin to pin;
- glitch: the largest distance from its rail of an output that should not change in a window;
- energy per operation: the integral of V * I of the adder's sources over the 56 changes / 56,
  from the adder's supply, plus its last input buffers, plus the rest of its bench (the other
  buffers and the ideal ramps);
- leakage: VPWR current x supply in a separate .op per input state, mean of the 8 states.
The same arcs go through OpenSTA on the Liberty (ours and the kit's) with the structural netlist
benches/fa_bench.v.  The bench's figures are compared with STA's delays through the same arcs
(sta_agreement): per adder, input and output edge, the worst delay from the last buffer's input
against STA's last buffer plus adder arc; and CIN -> COUT pin to pin against the Liberty arc at the
pin transition and load STA computes.  Each must lie within STA_TOLERANCE of the bench's figure.
"""
import argparse
import re
import string
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from ..drivers import magic, ngspice, sta
from ..drivers._process import cores
from ..errors import AuditError
from ..lef.reader import read_lef
from ..liberty import bench
from ..netlists import subckt_ports, write_subckt
from ..tech import T
from .function import at_rail, state_sequence

REPO = Path(__file__).resolve().parents[2]
BENCHES = Path(__file__).resolve().parent / "benches"
LEF = REPO / "library" / "lef" / f"{T.LIB}.lef"
LIBERTY_DIR = REPO / "library" / "lib"
REPORT = REPO / "reports" / "fa_bench.md"
BUFFER = f"{T.LIB}_buf_2"
BUFFER_PORTS = ("A", "X", "VPWR", "VGND", "VPB", "VNB")     # as benches/fa_bench_adder.sp wires it
KIT_ADDER = f"{T.KIT_REFERENCE_LIBRARY}__fa_1"
ADDERS = {"hybrid": f"{T.LIB}_fa16_1", "mirror": f"{T.LIB}_fa_1", "kit": KIT_ADDER}
INPUTS = ("A", "B", "CIN")               # state bits, A most significant
OUTPUTS = ("COUT", "SUM")
INPUT_CHAIN = 3                          # buffers in front of every input (benches/fa_bench_adder.sp)
LAST, PIN = INPUT_CHAIN - 1, INPUT_CHAIN  # chain positions: the last buffer's input, the adder pin
WINDOW_S = 5e-9                          # one input change per window
SOURCE_SLEW_NS = 0.1                     # 20-80 % time of the ideal ramps in front of the chains
# 20 ps largest step: against a 5 ps run of the extracted cells (tt and ss), every delay within 3.5 ps
# (the goals' worst delay and carry within 1.5 ps) and every energy within 0.5 %, at a third of its time.
TRAN_STEP_S, TRAN_MAX_STEP_S = 1e-12, 20e-12
STA_TOLERANCE = 0.20                     # |STA - bench| / bench, each figure
GOALS = {"energy": 0.9, "worst delay": 0.65, "carry rise": 0.35, "carry fall": 0.35}   # hybrid / kit fa_1


def bits(state: int) -> dict:
    return {pin: (state >> (len(INPUTS) - 1 - i)) & 1 for i, pin in enumerate(INPUTS)}


def outputs_of(state: int) -> dict:
    total = sum(bits(state).values())
    return {"COUT": int(total >= 2), "SUM": total & 1}


def key(adder: str) -> str:
    """The one-letter prefix of an adder's instances, nets and sources in the deck and fa_bench.v."""
    return adder[0]


def net(adder: str, pin: str, position: int | None = None) -> str:
    """An input chain's net (position 0 the ideal ramp ... PIN the adder pin), or an output's."""
    name = f"{key(adder)}_{pin.lower()}"
    return name if position in (None, PIN) else f"{name}{position}"


def source(adder: str, role: str, pin: str = "") -> str:
    """Voltage source names: role a (adder supply), b (bench), l (last buffer of pin), s (ramp of pin)."""
    return f"v{role}{key(adder)}{pin.lower()}"


# ------------------------------------------------------------------ netlists

def kit_adder(run_dir: Path) -> bench.CellNetlist:
    """The kit's fa_1 extracted from the kit GDS, C-only, ports ordered as the kit's SPICE netlist."""
    lib = T.KIT_REFERENCE_LIBRARY
    ports_file = write_subckt(kit.kit_file(f"libs.ref/{lib}/spice/{lib}.spice"), KIT_ADDER,
                              Path(run_dir) / "ports.spice")
    extraction = magic.extract(kit.reference_gds(), KIT_ADDER, Path(run_dir) / "extract", ports_from=ports_file)
    ports = tuple(subckt_ports(extraction.c, KIT_ADDER))
    if ports != tuple(subckt_ports(ports_file, KIT_ADDER)):
        raise AuditError(f"{extraction.c}: ports {' '.join(ports)} differ from the kit netlist's")
    return bench.CellNetlist(KIT_ADDER, extraction.c, ports)


def extracted_netlists(gds_dir: Path, run_dir: Path) -> dict:
    """{'buffer', 'hybrid', 'mirror', 'kit'}: the C-only extractions the bench simulates."""
    run_dir = Path(run_dir)
    netlists = {"buffer": bench.extract_cell(BUFFER, gds_dir, run_dir / BUFFER)}
    netlists |= {a: bench.extract_cell(ADDERS[a], gds_dir, run_dir / ADDERS[a]) for a in ("hybrid", "mirror")}
    netlists["kit"] = kit_adder(run_dir / KIT_ADDER)
    return netlists


# ------------------------------------------------------------------ deck

def _template(name: str) -> string.Template:
    return string.Template((BENCHES / name).read_text())


def _ramp(pin: str, states: list, volts: float) -> str:
    """PWL points of one input's ideal ramp: an edge at the start of each window where the pin changes."""
    ramp = bench.ramp_seconds(SOURCE_SLEW_NS)
    level = bits(states[0])[pin]
    points = [f"0 {level * volts:.3f}"]
    for n, state in enumerate(states[1:], start=1):
        if bits(state)[pin] != level:
            points += [f"{n * WINDOW_S:.6e} {level * volts:.3f}", f"{n * WINDOW_S + ramp:.6e} {(1 - level) * volts:.3f}"]
            level = 1 - level
    return " ".join(points)


def saved_vectors() -> list[str]:
    """What the transient keeps: every input chain net, the outputs, every source current."""
    saves = []
    for adder in ADDERS:
        saves += [f"v({net(adder, p, i)})" for p in INPUTS for i in range(PIN + 1)]
        saves += [f"v({net(adder, o)})" for o in OUTPUTS]
        saves += [f"i({source(adder, r)})" for r in "ab"]
        saves += [f"i({source(adder, r, p)})" for r in "ls" for p in INPUTS]
    return saves


def bench_deck(netlists: dict, corner: bench.Corner, states: list) -> str:
    """The one deck of a corner: the three adder benches, the transient, one .op per input state."""
    if netlists["buffer"].ports != BUFFER_PORTS:
        raise AuditError(f"{netlists['buffer'].path}: {BUFFER} ports {' '.join(netlists['buffer'].ports)}, "
                         f"the bench wires {' '.join(BUFFER_PORTS)}")
    vdd = f"{corner.volts:.3f}"
    text = _template("fa_bench_head.sp").substitute(
        title=f"{T.LIB} full adders beside {KIT_ADDER}, {corner.name}", corner=corner.name,
        section=corner.section, volts=vdd, celsius=f"{corner.celsius:.1f}", models=kit.spice_models(),
        includes="\n".join(f'.include "{p}"' for p in dict.fromkeys(str(n.path) for n in netlists.values())))
    for adder, cell in ADDERS.items():
        k = key(adder)
        wiring = {p: net(adder, p) for p in INPUTS + OUTPUTS} | {"VGND": "0", "VNB": "0"}
        wiring |= {"VPWR": f"{k}_vadder", "VPB": f"{k}_vadder"}
        ramps = {}
        for pin in INPUTS:
            ramps[f"{pin.lower()}_dc"] = f"{bits(states[0])[pin] * corner.volts:.3f}"
            ramps[f"{pin.lower()}_pwl"] = _ramp(pin, states, corner.volts)
        text += _template("fa_bench_adder.sp").substitute(
            k=k, adder=cell, volts=vdd, buffer=BUFFER, **ramps,
            adder_ports=" ".join(wiring[p] for p in netlists[adder].ports))
    ops = []
    for state in range(2 ** len(INPUTS)):
        ops += [f"alter {source(a, 's', p)} dc = {bits(state)[p] * corner.volts:.3f}" for a in ADDERS for p in INPUTS]
        ops += ["op", "wrdata leakage.txt " + " ".join(f"i({source(a, 'a')})" for a in ADDERS)]
    saves = " ".join(saved_vectors())
    text += _template("fa_bench_run.sp").substitute(
        saves=saves, step=f"{TRAN_STEP_S:g}", stop=f"{len(states) * WINDOW_S:.6e}",
        max_step=f"{TRAN_MAX_STEP_S:g}", state_ops="\n".join(ops))
    return text


# ------------------------------------------------------------------ measurements

def read_wrdata(path: Path) -> dict:
    """{vector name: array} of a `wrdata` file (wr_singlescale, wr_vecnames; appended headers skipped)."""
    if not Path(path).is_file():
        raise AuditError(f"{path}: ngspice wrote no data")
    lines = Path(path).read_text().splitlines()
    names = lines[0].split() if lines else []
    rows = [line for line in lines[1:] if line.strip() and line.split() != names]
    data = np.fromstring("\n".join(rows), sep=" ") if rows else np.zeros(0)
    if not names or data.size != len(rows) * len(names):
        raise AuditError(f"{path}: not {len(names)} numbers on each of its {len(rows)} rows")
    data = data.reshape(len(rows), len(names))
    return {name: data[:, i] for i, name in enumerate(names)}


def crossings(t, v, level: float, rising: bool, t0: float, t1: float) -> np.ndarray:
    """Times in [t0, t1] at which v crosses level in the given direction (linear interpolation)."""
    lo, hi = np.searchsorted(t, t0), np.searchsorted(t, t1, side="right")
    tt, vv = t[lo:hi], v[lo:hi] - level
    edge = (vv[:-1] < 0) & (vv[1:] >= 0) if rising else (vv[:-1] > 0) & (vv[1:] <= 0)
    i = np.nonzero(edge)[0]
    return tt[i] + (tt[i + 1] - tt[i]) * (-vv[i]) / (vv[i + 1] - vv[i])


@dataclass(frozen=True)
class Delay:
    """One output edge after a single-input change."""
    window: int
    pin: str
    output: str
    input_rising: bool
    output_rising: bool
    from_last_s: float           # last buffer's input 50 % -> output 50 %
    pin_to_pin_s: float          # adder pin 50 % -> output 50 %


@dataclass
class AdderFigures:
    adder: str
    cell: str
    delays: list = field(default_factory=list)
    glitches: dict = field(default_factory=lambda: {"all": (0.0, 0, ""), "single": (0.0, 0, "")})
    # 'all' changes, 'single'-input changes -> (largest excursion V, window, output)
    energy_j: dict = field(default_factory=dict)    # 'adder', 'adder+last', 'bench' -> J per operation
    leakage_w: float = 0.0
    area_um2: float = 0.0
    unsettled: list = field(default_factory=list)   # (window, output, volts)

    def delay(self, output: str, how: str = "worst", reference: str = "from_last_s") -> float:
        values = [getattr(d, reference) for d in self.delays if output in (d.output, "any")]
        return max(values) if how == "worst" else float(np.mean(values))

    def carry(self, rising: bool, reference: str = "pin_to_pin_s") -> float:
        """Worst CIN -> COUT delay, COUT rising (or falling)."""
        return max(getattr(d, reference) for d in self.delays
                   if (d.pin, d.output, d.output_rising) == ("CIN", "COUT", rising))


def _energy(data, start: float, stop: float, currents: list, volts) -> float:
    """Energy the sources deliver in [start, stop]: integral of -V * I (ngspice's source current
    flows from + to - through the source); volts is the supply, or a node for each ramp."""
    t = data["time"]
    lo, hi = np.searchsorted(t, start), np.searchsorted(t, stop, side="right")
    total = 0.0
    for i, current in enumerate(currents):
        v = volts if np.isscalar(volts) else data[volts[i]][lo:hi]
        total += float(np.trapezoid(-v * data[current][lo:hi], t[lo:hi]))
    return total


def measure(data: dict, leakage: dict, corner: bench.Corner, states: list, areas: dict) -> dict:
    """{adder: AdderFigures} from the transient and the .op currents."""
    t, vdd, half = data["time"], corner.volts, corner.volts / 2
    changes = len(states) - 1
    figures = {}
    for adder, cell in ADDERS.items():
        fig = AdderFigures(adder, cell, area_um2=areas[adder])
        for n, state in enumerate(states):
            t0, t1 = n * WINDOW_S, (n + 1) * WINDOW_S
            lo, end = np.searchsorted(t, t0), np.searchsorted(t, t1, side="right") - 1
            want = outputs_of(state)
            fig.unsettled += [(n, o, float(data[f"v({net(adder, o)})"][end])) for o in OUTPUTS
                              if not at_rail(data[f"v({net(adder, o)})"][end], want[o], vdd)]
            if n == 0:
                continue
            before, now, was = bits(states[n - 1]), bits(state), outputs_of(states[n - 1])
            moved = [p for p in INPUTS if before[p] != now[p]]
            for output in (o for o in OUTPUTS if was[o] == want[o]):
                excursion = float(np.max(np.abs(data[f"v({net(adder, output)})"][lo:end + 1] - want[output] * vdd)))
                for kind in ("all", "single") if len(moved) == 1 else ("all",):
                    if excursion > fig.glitches[kind][0]:
                        fig.glitches[kind] = (excursion, n, output)
            if len(moved) != 1:
                continue
            pin, rising = moved[0], now[moved[0]] == 1
            edges = [crossings(t, data[f"v({net(adder, pin, i)})"], half, rising, t0, t1) for i in range(PIN + 1)]
            if not all(len(e) for e in edges):
                raise AuditError(f"fa_bench {corner.name}: {adder} window {n}: the {pin} chain does not switch")
            for output in (o for o in OUTPUTS if was[o] != want[o]):
                out = crossings(t, data[f"v({net(adder, output)})"], half, want[output] == 1, t0, t1)
                if not len(out):
                    raise AuditError(f"fa_bench {corner.name}: {adder} window {n}: {output} does not cross 50 %")
                fig.delays.append(Delay(n, pin, output, rising, want[output] == 1,
                                        float(out[-1] - edges[LAST][0]), float(out[-1] - edges[PIN][0])))
        span = (WINDOW_S, len(states) * WINDOW_S)
        adder_e = _energy(data, *span, [f"i({source(adder, 'a')})"], vdd)
        last_e = _energy(data, *span, [f"i({source(adder, 'l', p)})" for p in INPUTS], vdd)
        rest_e = _energy(data, *span, [f"i({source(adder, 'b')})"], vdd) + \
            _energy(data, *span, [f"i({source(adder, 's', p)})" for p in INPUTS], [f"v({net(adder, p, 0)})" for p in INPUTS])
        fig.energy_j = {"adder": adder_e / changes, "adder+last": (adder_e + last_e) / changes,
                        "bench": (adder_e + last_e + rest_e) / changes}
        fig.leakage_w = float(np.mean(-leakage[f"i({source(adder, 'a')})"])) * vdd
        figures[adder] = fig
    return figures


def areas() -> dict:
    """Cell area (um^2, LEF SIZE) of each adder: ours from the library LEF, fa_1 from the kit LEF."""
    ours, theirs = read_lef(LEF).macros, read_lef(kit.reference_lef()).macros
    out = {}
    for adder, cell in ADDERS.items():
        lef, macros = (kit.reference_lef(), theirs) if adder == "kit" else (LEF, ours)
        if cell not in macros or not macros[cell].size:
            raise AuditError(f"{lef}: no MACRO {cell} with a SIZE")
        out[adder] = macros[cell].size[0] * macros[cell].size[1]
    return out


# ------------------------------------------------------------------ STA on the same arcs

@dataclass(frozen=True)
class ArcAgreement:
    """A bench figure beside STA's delay through the same arcs."""
    adder: str
    arc: str                     # e.g. "A ^ -> SUM v"
    reference: str               # "from last buffer input" or "pin to pin"
    sta_s: float
    bench_s: float               # the bench's worst over the single-input changes making that edge

    @property
    def error(self) -> float:
        return (self.sta_s - self.bench_s) / self.bench_s

    @property
    def passed(self) -> bool:
        return abs(self.sta_s - self.bench_s) <= STA_TOLERANCE * self.bench_s * (1 + 1e-9)

    @property
    def library(self) -> str:
        """Whose Liberty timed the adder's arc: the kit's for its fa_1, ours for the rest."""
        return "kit" if self.adder == "kit" else "ours"


def liberty_files(corner: str) -> list[Path]:
    """Our Liberty and the kit's of the same corner."""
    lib = T.KIT_REFERENCE_LIBRARY
    files = [LIBERTY_DIR / f"{T.LIB}__{corner}.lib", kit.kit_file(f"libs.ref/{lib}/lib/{lib}__{corner}.lib")]
    for path in files:
        if not path.is_file():
            raise AuditError(f"{path}: no such Liberty file")
    return files


def last_buffer(adder: str, pin: str) -> str:
    """The instance of the last buffer in front of an adder pin (benches/fa_bench.v)."""
    return f"{key(adder)}i{pin.lower()}{LAST}"


def sta_arcs() -> list[tuple]:
    """(instance, from pin, to pin) of every last input buffer and every adder arc."""
    arcs = []
    for adder in ADDERS:
        arcs += [(last_buffer(adder, p), "A", "X") for p in INPUTS]
        arcs += [(f"{key(adder)}adder", p, o) for p in INPUTS for o in OUTPUTS]
    return arcs


def sta_delays(liberty: list, run_dir: Path) -> dict:
    """{(instance, from, to, sense, input rising, output rising): delay s} from OpenSTA's report_dcalc."""
    pairs = " ".join(f"{inst}/{a} {inst}/{b}" for inst, a, b in sta_arcs())
    out = sta.run_script(BENCHES / "fa_bench_sta.tcl", run_dir, {
        "LIBERTY": " ".join(str(p) for p in liberty), "VERILOG": BENCHES / "fa_bench.v",
        "INPUT_SLEW_NS": f"{SOURCE_SLEW_NS:g}", "ARCS": pairs})
    delays, arc, sense, edge = {}, None, "", None
    for line in out.splitlines():
        if m := re.match(r"ARC (\S+)/(\S+) \S+/(\S+)$", line):
            arc = m.groups()
        elif m := re.match(r"Arc sense: (\S+)", line):
            sense = m.group(1)
        elif m := re.match(r"(\S+) ([\^v]) -> (\S+) ([\^v])$", line):
            edge = (m.group(2) == "^", m.group(4) == "^")
        elif (m := re.match(r"Delay = (\S+)", line)) and arc and edge:
            delays[(*arc, sense, *edge)] = float(m.group(1)) * 1e-9
    missing = [(i, a, b) for i, a, b in sta_arcs() if not any(k[:3] == (i, a, b) for k in delays)]
    if missing:
        raise AuditError(f"sta: no delay for {', '.join('/'.join(m) for m in missing)} (see {run_dir}/sta.log)")
    return delays


def _edge(rising: bool) -> str:
    return "^" if rising else "v"


def sta_agreement(figures: dict, delays: dict) -> list[ArcAgreement]:
    """The bench's figures beside STA through the same arcs: per adder, input and output edge, the
    worst delay from the last buffer's input against STA's last buffer (A -> X, the input's edge)
    plus the adder's arc of the sense the edges make; and CIN -> COUT pin to pin, rise and fall,
    against the adder's arc alone (the Liberty at STA's pin transition and load)."""
    out = []
    for adder, fig in figures.items():
        groups = {}
        for d in fig.delays:
            groups.setdefault((d.pin, d.output, d.input_rising, d.output_rising), []).append(d)
        for (pin, output, in_rise, out_rise), mine in groups.items():
            sense = "positive_unate" if in_rise == out_rise else "negative_unate"
            adder_s = delays.get((f"{key(adder)}adder", pin, output, sense, in_rise, out_rise))
            buffer_s = delays.get((last_buffer(adder, pin), "A", "X", "positive_unate", in_rise, in_rise))
            if adder_s is None or buffer_s is None:
                raise AuditError(f"sta: no delay of {adder} {pin} {_edge(in_rise)} -> {output} {_edge(out_rise)} "
                                 f"({sense}) or of its last buffer")
            arc = f"{pin} {_edge(in_rise)} -> {output} {_edge(out_rise)}"
            out.append(ArcAgreement(adder, arc, "from last buffer input", buffer_s + adder_s,
                                    max(d.from_last_s for d in mine)))
            if (pin, output) == ("CIN", "COUT"):
                out.append(ArcAgreement(adder, arc, "pin to pin", adder_s, max(d.pin_to_pin_s for d in mine)))
    return out


# ------------------------------------------------------------------ runs

@dataclass
class CornerRun:
    corner: str
    changes: int
    adders: dict                 # adder -> AdderFigures
    agreement: list              # ArcAgreement
    seconds: float               # ngspice wall time
    sta_liberty: list            # the Liberty files STA read

    def ratio(self, goal: str) -> float:
        """Hybrid over the kit's fa_1 for a goal of GOALS."""
        h, k = self.adders["hybrid"], self.adders["kit"]
        if goal == "energy":
            return h.energy_j["adder+last"] / k.energy_j["adder+last"]
        if goal == "worst delay":
            return h.delay("any") / k.delay("any")
        return h.carry(goal == "carry rise") / k.carry(goal == "carry rise")

    def goal_met(self, goal: str) -> bool:
        return self.ratio(goal) <= GOALS[goal]


def run_corner(netlists: dict, corner: bench.Corner, run_dir: Path, cell_areas: dict, liberty: list) -> CornerRun:
    """Write and run the corner's deck, measure it, and run STA on the same arcs."""
    states = state_sequence(len(INPUTS))
    run_dir = Path(run_dir).resolve()
    for data in ("bench.txt", "leakage.txt"):           # the deck appends to leakage.txt
        (run_dir / data).unlink(missing_ok=True)
    start = time.monotonic()
    ngspice.simulate(bench_deck(netlists, corner, states), run_dir)
    seconds = time.monotonic() - start
    data = read_wrdata(run_dir / "bench.txt")
    if abs(data["time"][-1] - len(states) * WINDOW_S) > 1e-12:
        raise AuditError(f"{run_dir}/bench.txt: the transient stopped at {data['time'][-1]:.3e} s")
    leakage = read_wrdata(run_dir / "leakage.txt")
    if len(leakage[f"i({source('kit', 'a')})"]) != 2 ** len(INPUTS):
        raise AuditError(f"{run_dir}/leakage.txt: not one row per input state")
    figures = measure(data, leakage, corner, states, cell_areas)
    agreement = sta_agreement(figures, sta_delays(liberty, run_dir / "sta"))
    return CornerRun(corner.name, len(states) - 1, figures, agreement, seconds, liberty)


def run_bench(gds_dir: Path, run_dir: Path, corners=None) -> dict:
    """Extract the cells once, then one ngspice run per corner, in parallel: {corner: CornerRun}."""
    run_dir = Path(run_dir).resolve()
    netlists = extracted_netlists(gds_dir, run_dir / "extract")
    cell_areas = areas()
    corners = [bench.Corner.of(c) for c in (corners or T.CORNERS)]
    with ThreadPoolExecutor(max_workers=min(len(corners), cores())) as pool:
        runs = list(pool.map(lambda c: run_corner(netlists, c, run_dir / c.name, cell_areas, liberty_files(c.name)),
                             corners))
    return {r.corner: r for r in runs}


# ------------------------------------------------------------------ report

def _ps(s):
    return f"{s * 1e12:.0f}"


def corner_rows(run: CornerRun) -> list[tuple]:
    """(figure, hybrid, mirror, kit, hybrid/kit, goal) rows of one corner."""
    a = run.adders
    rows = []

    def row(name, get, fmt, goal=None, ratio=True):
        values = [get(a[x]) for x in ADDERS]
        rows.append((name, *(fmt(v) for v in values), f"{values[0] / values[2]:.2f}" if ratio else "",
                     "" if goal is None else f"<= {GOALS[goal]}: {'met' if run.goal_met(goal) else 'MISSED'}"))

    for output in OUTPUTS:
        for how in ("worst", "average"):
            row(f"{how} delay to {output}, from last buffer input (ps)", lambda f: f.delay(output, how), _ps)
            row(f"{how} delay to {output}, pin to pin (ps)", lambda f: f.delay(output, how, "pin_to_pin_s"), _ps)
    row("worst delay, from last buffer input (ps)", lambda f: f.delay("any"), _ps, "worst delay")
    for rising, edge in ((True, "rise"), (False, "fall")):
        row(f"CIN -> COUT {edge}, pin to pin (ps)", lambda f: f.carry(rising), _ps, f"carry {edge}")
        row(f"CIN -> COUT {edge}, from last buffer input (ps)", lambda f: f.carry(rising, "from_last_s"), _ps)
    for kind, what in (("all", "all 56 changes"), ("single", "single-input changes")):
        row(f"largest glitch, {what} (V)", lambda f: f.glitches[kind][0], lambda v: f"{v:.2f}", ratio=False)
    row("energy/op, adder supply (fJ)", lambda f: f.energy_j["adder"] * 1e15, lambda v: f"{v:.1f}")
    row("energy/op, adder + last input buffers (fJ)", lambda f: f.energy_j["adder+last"] * 1e15,
        lambda v: f"{v:.1f}", "energy")
    row("energy/op, whole bench (fJ)", lambda f: f.energy_j["bench"] * 1e15, lambda v: f"{v:.1f}")
    row("leakage (nW)", lambda f: f.leakage_w * 1e9, lambda v: f"{v:.3f}")
    row("area (um^2)", lambda f: f.area_um2, lambda v: f"{v:.2f}")
    return rows


def _change(states: list, window: int) -> str:
    """A window's input change, e.g. 'A 0->1 (B 0, CIN 0)'."""
    before, after = bits(states[window - 1]), bits(states[window])
    moved = [f"{p} {before[p]}->{after[p]}" for p in INPUTS if before[p] != after[p]]
    held = [f"{p} {after[p]}" for p in INPUTS if before[p] == after[p]]
    return ", ".join(moved) + (f" ({', '.join(held)})" if held else "")


def _markdown_table(columns, rows) -> list[str]:
    return ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)] + \
        ["| " + " | ".join(map(str, row)) + " |" for row in rows]


def report_text(runs: dict) -> str:
    """reports/fa_bench.md: the bench, its table at each corner, the glitches, the STA agreement."""
    states = state_sequence(len(INPUTS))
    lines = ["# Full-adder bench: uca12t hybrid and mirror beside the kit's fa_1", "",
             "Written by `python -m ucellaudit.signoff.fa_bench` (the paper's bench, "
             "shared/references/hybrid_fa16_180nm.txt section 3).", "",
             f"- Extraction: C-only Magic (ext2spice cthresh 0) of {ADDERS['hybrid']}, {ADDERS['mirror']} and "
             f"{BUFFER} from the build GDS, and of {KIT_ADDER} from the kit GDS (its pfets are pfet_01v8_hvt); "
             "not RC, since Magic 8.3.629's extresist counts coupling C on pin nets twice (upstream issue 550).",
             f"- Bench, per adder, all in one ngspice run per corner: an ideal ramp ({SOURCE_SLEW_NS:g} ns "
             f"20-80 %) and three chained {BUFFER} on every input, the last on its own supply; two chained "
             f"{BUFFER} loading every output; the 56 ordered input changes, {WINDOW_S * 1e9:g} ns each; "
             f"largest time step {TRAN_MAX_STEP_S * 1e12:g} ps.",
             "- Delays: input 50 % to the output's last 50 % crossing, over the 24 single-input changes.  "
             "Worst delay (goal): from the last buffer's input, both outputs.  CIN -> COUT (goal): pin to pin.",
             "- Glitch: largest distance from its rail of an output that should not change in a window.  "
             "Energy per operation: integral of V * I over the 56 changes / 56 (whole bench: the adder, its "
             "last input buffers, its other buffers and ideal ramps).  Leakage: supply current x supply in a "
             ".op per input state, mean of the 8 states.  Area: LEF SIZE (ours library/lef, fa_1 the kit LEF).",
             f"- Goals, hybrid / kit fa_1 at each corner: energy (adder + last buffers) <= {GOALS['energy']}, "
             f"worst delay <= {GOALS['worst delay']}, CIN -> COUT rise and fall each <= {GOALS['carry rise']}.",
             f"- STA: OpenSTA on library/lib/{T.LIB}__<corner>.lib and the kit's "
             f"{T.KIT_REFERENCE_LIBRARY}__<corner>.lib (fa_1) with benches/fa_bench.v, its input ramps "
             f"{SOURCE_SLEW_NS:g} ns.  Per adder, input and output edge, the bench's worst delay from the last "
             "buffer's input against STA's last buffer plus adder arc (the arc of the sense the edges make); "
             "and CIN -> COUT pin to pin against STA's adder arc alone (the Liberty at the pin transition and "
             f"load STA computes).  Tolerance {STA_TOLERANCE * 100:.0f} % of the bench's figure.", ""]
    for corner, run in runs.items():
        settled = not any(f.unsettled for f in run.adders.values())
        lines += [f"## {corner}", "", *_markdown_table(("figure", *ADDERS, "hybrid/kit", "goal"), corner_rows(run)),
                  "", f"{run.changes} changes; every output within 10 % of its rail at the end of every window: "
                  f"{'yes' if settled else 'NO'}.  ngspice {run.seconds:.0f} s (one thread).", ""]
        for adder, fig in run.adders.items():
            volts, window, output = fig.glitches["single"]
            if volts > 0.1 * T.CORNERS[corner][1]:
                lines.append(f"- {adder}: largest single-input glitch {volts:.2f} V on {output}, "
                             f"{_change(states, window)}.")
        for adder in ADDERS:
            mine = [x for x in run.agreement if x.adder == adder]
            worst = max(mine, key=lambda x: abs(x.error))
            lines.append(f"- STA against the bench, {adder} ({'kit' if adder == 'kit' else 'our'} Liberty): "
                         f"{len(mine)} figures, largest difference {worst.error * 100:+.1f} % ({worst.arc}, "
                         f"{worst.reference}), {sum(not x.passed for x in mine)} beyond tolerance.")
        lines.append("")
    lines += ["## STA against the bench, hybrid", "",
              f"Delays in ps, bench / STA (difference); {len(runs)} corners.", ""]
    rows = {}
    for corner, run in runs.items():
        for x in [x for x in run.agreement if x.adder == "hybrid"]:
            rows.setdefault((x.reference, x.arc), []).append(
                f"{_ps(x.bench_s)} / {_ps(x.sta_s)} ({x.error * 100:+.1f} %)")
    lines += _markdown_table(("figure", "arc", *runs), [(ref, arc, *cells) for (ref, arc), cells in sorted(rows.items())])
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    """python -m ucellaudit.signoff.fa_bench --build build: run the bench and write reports/fa_bench.md."""
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", type=Path, default=REPO / "build")
    parser.add_argument("--report", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    try:
        runs = run_bench(args.build / "gds", args.build / "fa_bench")
    except AuditError as error:
        print(error, file=sys.stderr)
        return 2
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report_text(runs))
    print(args.report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
