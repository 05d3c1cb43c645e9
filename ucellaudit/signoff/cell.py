"""Sign-off of each library cell: Magic and KLayout DRC in context, and LVS against the hand schematic.

A cell is judged between two tap cells and in an abutment array (signoff/arrange.py); LVS
compares the Magic extraction of the lone cell with its subcircuit in library/spice, written
by hand.  One run folder per cell and tool; cells run in parallel, one tool thread each.
"""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..cells import CELLS, by_name
from ..drivers import klayout_drc, magic, netgen
from ..drivers._process import cores
from ..netlists import device_lines, subckt_ports, write_subckt
from . import arrange

CONTEXTS = {"tap": arrange.tap_framed, "arr": arrange.abutment_array}


@dataclass
class CellSignoff:
    cell: str
    drc: dict          # (tool, context) -> DrcReport
    lvs: object        # netgen.LvsReport of the lone cell
    row_lvs: object    # netgen.LvsReport of the cell in a row with taps and the inverter

    @property
    def clean(self):
        return self.lvs.match and self.row_lvs.match and all(r.clean for r in self.drc.values())


def write_layout(layout, top, run_dir: Path):
    """Write a test layout as <run_dir>/<top>.gds; returns the path."""
    gds = run_dir / f"{top}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    return gds


def drc_cell(cell, library_gds: Path, run_dir: Path):
    """Magic full DRC and the kit KLayout deck on each context layout of `cell`."""
    reports = {}
    for context, make in CONTEXTS.items():
        layout, top = make(library_gds, cell)
        gds = write_layout(layout, top, run_dir / "layouts")
        reports[("magic", context)] = magic.drc(gds, top, run_dir / f"magic_drc_{context}")
        reports[("klayout", context)] = klayout_drc.drc(gds, top, run_dir / f"klayout_drc_{context}")
    return reports


def lvs_cell(cell, library_gds: Path, schematic: Path, run_dir: Path):
    """Extract `cell` from its GDS (ports ordered as the schematic) and compare in netgen.

    netgen compares nothing in a cell without devices, so a tap or fill cell must extract
    with no device and exactly its schematic's ports; what it does shows in the row LVS.
    """
    ports = write_subckt(schematic, cell, run_dir / "ports.spice")
    extraction = magic.extract(library_gds, cell, run_dir / "extract", ports_from=ports, parasitics=False)
    if device_lines(ports):
        return netgen.lvs(extraction.lvs, cell, schematic, cell, run_dir / "lvs")
    reasons = [f"extracted device: {line}" for line in device_lines(extraction.lvs)]
    layout_ports, schematic_ports = subckt_ports(extraction.lvs, cell), subckt_ports(ports, cell)
    if sorted(layout_ports) != sorted(schematic_ports):
        reasons.append(f"ports {layout_ports} vs {schematic_ports}")
    return netgen.LvsReport(not reasons, reasons)


def lvs_row(cell, library_gds: Path, schematic: Path, run_dir: Path):
    """LVS of the row tap | inverter | cell | tap against a netlist composed of the hand subcircuits."""
    layout, top, names = arrange.lvs_row(library_gds, cell)
    gds = write_layout(layout, top, run_dir)
    netlist = run_dir / f"{top}_schematic.spice"
    netlist.write_text(schematic.read_text() + row_subckt(top, names, schematic))
    extraction = magic.extract(gds, top, run_dir / "row_extract", parasitics=False)
    return netgen.lvs(extraction.lvs, top, netlist, top, run_dir / "row_lvs")


def row_subckt(top, names, schematic):
    """A row of hand subcircuits on shared rails: body pins tie to the rails, as the taps do.

    The inverter's signals are the row's pins; any other cell's signals are nets of their own."""
    logic = by_name(arrange.INVERTER)
    signals = logic.pins_of("INPUT") + logic.pins_of("OUTPUT")
    tie = {"VPB": "VPWR", "VGND": "VGND", "VPWR": "VPWR", "VNB": "VGND"}
    lines = [f".subckt {top} {' '.join(signals)} VPWR VGND"]
    for k, name in enumerate(names):
        ports = subckt_ports(schematic, name)
        nets = [tie.get(p, p if name == arrange.INVERTER else f"x{k}_{p}") for p in ports]
        lines.append(f"X{k} {' '.join(nets)} {name}")
    return "\n".join(lines + [f".ends {top}", ""])


def signoff_cell(cell, library_gds: Path, schematic: Path, run_dir: Path) -> CellSignoff:
    return CellSignoff(cell, drc_cell(cell, library_gds, run_dir),
                       lvs_cell(cell, library_gds, schematic, run_dir),
                       lvs_row(cell, library_gds, schematic, run_dir))


def signoff_library(library_gds: Path, schematic: Path, run_dir: Path, cells=None):
    """Sign off every cell (or `cells`) of the library GDS, in parallel over the usable cores."""
    names = cells or [spec.name for spec in CELLS]
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        jobs = [pool.submit(signoff_cell, name, library_gds, schematic, run_dir / name) for name in names]
        return [job.result() for job in jobs]
