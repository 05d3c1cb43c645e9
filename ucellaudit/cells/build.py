"""Rebuild the library layout: one flat GDS per cell in build/gds, and one with them all."""
from pathlib import Path

import klayout.db as db

from ..tech import T
from . import CELLS
from .frame import grow_li1_pins

DBU = 0.001


def draw(spec, layout):
    """The flat cell of `spec`, drawn into `layout` (no PCell variants are left), its li1 pins grown
    over their own li1 within li.3 (frame.grow_li1_pins)."""
    cell = layout.create_cell(spec.name)
    spec.draw(cell)
    cell.flatten(-1, True)
    grow_li1_pins(cell)
    for orphan in [c for c in layout.each_cell() if c.is_pcell_variant() and c.parent_cells() == 0]:
        orphan.delete()
    return cell


def build_library(out_dir: Path):
    """Write <out_dir>/<cell>.gds for each cell and <out_dir>/uca12t.gds with all of them (each cell drawn once)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = DBU
    for spec in CELLS:
        one = db.SaveLayoutOptions()
        one.select_cell(draw(spec, layout).cell_index())
        layout.write(str(out_dir / f"{spec.name}.gds"), one)
    layout.write(str(out_dir / f"{T.LIB}.gds"))
    return out_dir
