"""What every ngspice bench of a library cell shares: the extracted netlist, the supplies, the ramps.

Benches simulate the C-only Magic extraction (ext2spice cthresh 0) of the lone cell, its ports
ordered as the hand schematic.  Magic 8.3.629's extresist counts coupling C on pin nets twice
(upstream issue 550), so its RC netlist is not used.  Body pins tie to the rails.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from ..drivers import magic, ngspice
from ..drivers._process import run_tool
from ..errors import AuditError
from ..netlists import subckt_ports, write_subckt
from ..tech import T

REPO = Path(__file__).resolve().parents[2]
SCHEMATIC = REPO / "library" / "spice" / f"{T.LIB}.spice"
SLEW_LOW, SLEW_HIGH = 0.2, 0.8          # slew thresholds (fractions of the supply)
RAIL_NET = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}


@dataclass(frozen=True)
class Corner:
    name: str            # Liberty corner, e.g. tt_025C_1v80
    section: str         # models file section
    volts: float
    celsius: float

    @classmethod
    def of(cls, name):
        section, volts, celsius = T.CORNERS[name]
        return cls(name, section, volts, celsius)


@dataclass(frozen=True)
class CellNetlist:
    """The simulated netlist of one cell and its port order."""
    cell: str
    path: Path
    ports: tuple


def extract_cell(cell: str, gds_dir: Path, run_dir: Path, schematic: Path = SCHEMATIC) -> CellNetlist:
    """Magic-extract <gds_dir>/<cell>.gds with parasitic C, ports ordered as the hand schematic."""
    ports_file = write_subckt(schematic, cell, Path(run_dir) / "ports.spice")
    extraction = magic.extract(Path(gds_dir) / f"{cell}.gds", cell, Path(run_dir) / "extract",
                               ports_from=ports_file)
    ports = tuple(subckt_ports(extraction.c, cell))
    wanted = tuple(subckt_ports(ports_file, cell))
    if ports != wanted:
        raise AuditError(f"{extraction.c}: ports {' '.join(ports)} differ from the schematic's {' '.join(wanted)}")
    return CellNetlist(cell, extraction.c, ports)


def deck_head(title: str, corner: Corner, netlists) -> list[str]:
    """Title, models, netlists, temperature and the supply of one corner (VGND is node 0)."""
    lines = [f"* {title}", f"* corner {corner.name}: models section {corner.section}, "
             f"{corner.volts:.2f} V, {corner.celsius:.1f} C",
             ngspice.models_lib_line(corner.section)]
    lines += [f'.include "{n.path}"' for n in netlists]
    lines += [f".temp {corner.celsius:.1f}", f"Vvpwr vpwr 0 DC {corner.volts:.3f}"]
    return lines


def instance(name: str, netlist: CellNetlist, signal_nets: dict) -> str:
    """An X line of the cell: signal pins on the given nets, power and body pins on the rails."""
    nets = [signal_nets[p] if p in signal_nets else RAIL_NET[p] for p in netlist.ports]
    return f"X{name} {' '.join(nets)} {netlist.cell}"


def ramp_seconds(slew_ns: float) -> float:
    """Duration of the full linear ramp whose 20-80 % time is slew_ns, in seconds."""
    return slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)


def edge_source(name: str, node: str, edges, volts: float) -> str:
    """A PWL source stepping through `edges`, each (start_s, 20-80 % time in ns, rising), in time order."""
    level = 0.0 if edges[0][2] else volts
    points = [(0.0, level)]
    for start, slew_ns, rising in edges:
        end_level = volts if rising else 0.0
        points += [(start, level), (start + ramp_seconds(slew_ns), end_level)]
        level = end_level
    return f"V{name} {node} 0 PWL({' '.join(f'{t:.6e} {v:.3f}' for t, v in points)})"


def delay_meas(name: str, node_in: str, in_rising: bool, node_out: str, out_rising: bool, volts: float) -> str:
    """Input 50 % to output 50 %."""
    half = volts / 2
    return (f".meas tran {name} TRIG v({node_in}) VAL={half:.4f} {'RISE' if in_rising else 'FALL'}=1 "
            f"TARG v({node_out}) VAL={half:.4f} {'RISE' if out_rising else 'FALL'}=1")


def slew_meas(name: str, node: str, rising: bool, volts: float, after_s: float = 0.0) -> str:
    """20 % to 80 % (rising) or 80 % to 20 % (falling) of the supply, first edge after after_s."""
    lo, hi = SLEW_LOW * volts, SLEW_HIGH * volts
    first, second = (lo, hi) if rising else (hi, lo)
    edge = "RISE" if rising else "FALL"
    td = f" TD={after_s:.6e}" if after_s else ""
    return (f".meas tran {name} TRIG v({node}) VAL={first:.4f}{td} {edge}=1 "
            f"TARG v({node}) VAL={second:.4f}{td} {edge}=1")


def crossing_meas(name: str, node: str, rising: bool, volts: float, after_s: float) -> str:
    """Time at which `node` first crosses 50 % of the supply in the direction given, after after_s."""
    return (f".meas tran {name} WHEN v({node})={volts / 2:.4f} TD={after_s:.6e} "
            f"{'RISE' if rising else 'FALL'}=1")


def charge_meas(name: str, source: str, from_s: float, to_s: float) -> str:
    """Charge through voltage source `source` (into its + node, through it) from from_s to to_s."""
    return f".meas tran {name} INTEG i(V{source}) FROM={from_s:.6e} TO={to_s:.6e}"


def current_meas(name: str, source: str, at_s: float) -> str:
    """Current through voltage source `source` at at_s."""
    return f".meas tran {name} FIND i(V{source}) AT={at_s:.6e}"


def save_card(lines) -> str:
    """A .save of every voltage and current the .meas cards read, so the run keeps no other vector."""
    wanted = sorted({m for line in lines if line.startswith(".meas")
                     for m in re.findall(r"\b[vi]\([^)]+\)", line)})
    return ".save " + " ".join(wanted)


def ngspice_version(run_dir: Path) -> str:
    """The ngspice release, e.g. 'ngspice-45'."""
    proc = run_tool(["ngspice", "-v"], Path(run_dir))
    m = re.search(r"(ngspice-\S+)", proc.stdout + proc.stderr)
    if not m:
        raise AuditError(f"ngspice -v: no version in its output (see {run_dir}/ngspice.log)")
    return m.group(1)

