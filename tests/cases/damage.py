"""Damages for the sign-off and Liberty tests, made by code from the rebuilt library: layout cuts that DRC,
LVS or the model comparison must catch, and Liberty edits for the independent check.  The audit
checks' damages are tests/cases/damage_<check>.py."""
import re
from pathlib import Path

import klayout.db as db

from ucellaudit import gdscell
from ucellaudit.cells import CELLS
from ucellaudit.tech import T

from .edits import edit_gds, with_lef


def li1_spacing_cut(gds: Path, cell_name: str, out_dir: Path, pin="A", gap=0.13):
    """li1 drawing widened right of the `pin` bar until it stands `gap` (< li.3, 0.17) from the
    next li1 shape; pin shapes are untouched.  Returns (gds, the LEF regenerated from it: its OBS
    covers the new li1, so only DRC is left to see the cut)."""
    def edit(layout, cell):
        li1 = db.Region(cell.shapes(layout.find_layer(*T.LAYERS["li1.drawing"])))   # unmerged: the rails stay apart
        bar = gdscell.labelled_pins(cell, "li1", gds)[pin].bbox()
        right = [p.bbox() for p in li1.each() if p.bbox().left > bar.right
                 and p.bbox().bottom < bar.top and p.bbox().top > bar.bottom]
        neighbour = min(right, key=lambda b: b.left)
        grown = db.Box(bar.right, max(bar.bottom, neighbour.bottom),
                       neighbour.left - round(gap / layout.dbu), min(bar.top, neighbour.top))
        cell.shapes(layout.find_layer(*T.LAYERS["li1.drawing"])).insert(grown)
    return tuple(with_lef(edit_gds(gds, cell_name, out_dir, "li1_spacing_cut", edit), out_dir).values())


def only_contact_removed(gds: Path, cell_name: str, out_dir: Path):
    """The poly licon, the only contact of the input node, deleted: the gate floats from pin A."""
    def edit(layout, cell):
        poly = db.Region(cell.shapes(layout.find_layer(*T.LAYERS["poly.drawing"])))
        licons = cell.shapes(layout.find_layer(*T.LAYERS["licon1.drawing"]))
        on_poly = [s for s in licons.each() if not (db.Region(s.polygon) & poly).is_empty()]
        assert len(on_poly) == 1, "expected one poly contact"
        licons.erase(on_poly[0])
    return edit_gds(gds, cell_name, out_dir, "only_contact_removed", edit)


def library_with_cell_edited(gds_dir: Path, cell_name: str, out_dir: Path, edit) -> Path:
    """Every cell's GDS and the library GDS of gds_dir copied into out_dir, with `edit(layout, cell)`
    applied to `cell_name` in its own GDS and in the library's.  Returns out_dir."""
    out_dir.mkdir(parents=True, exist_ok=True)
    for name in (T.LIB, cell_name):
        layout = gdscell.read_layout(gds_dir / f"{name}.gds")
        edit(layout, layout.cell(cell_name))
        layout.write(str(out_dir / f"{name}.gds"))
    for spec in CELLS:
        if spec.name != cell_name:
            (out_dir / f"{spec.name}.gds").write_bytes((gds_dir / f"{spec.name}.gds").read_bytes())
    return out_dir


def hybrid_node_cut(gds_dir: Path, out_dir: Path, net="X"):
    """The hybrid adder with an inner node of its XNOR module cut: the mcons on the li1 that holds the
    nfet sources/drains of `net` removed, so that li1 no longer reaches the rest of its net (X: its
    nfet side, with the XNOR's nfets and the gate contacts it strings along, parts from its met1 side).  Removing cuts adds no shape, so the cut is DRC clean.  Writes every
    cell's GDS (the hybrid's damaged) and the library GDS into out_dir; returns out_dir."""
    from ucellaudit.cells import fa16
    from ucellaudit.cells.placement import sd_box

    def edit(layout, cell):
        li1 = gdscell.region(cell, "li1.drawing")
        mcon = cell.shapes(layout.find_layer(*T.LAYERS["mcon.drawing"]))
        cut = 0
        for x, y, widths, sd_nets, _, stretch in fa16.strip_places(fa16.N_STRIPS, T.NDIFF_BOTTOM):
            for k, name in enumerate(sd_nets):
                if name == net:
                    where = db.DBox(*sd_box(x, y, widths, sd_nets, k, list(stretch))).to_itype(layout.dbu)
                    strap = li1.interacting(db.Region(where))
                    for shape in [s for s in mcon.each() if not strap.interacting(db.Region(s.polygon)).is_empty()]:
                        mcon.erase(shape)
                        cut += 1
        assert cut, f"no mcon on the nfet source/drain li1 of {net}"
    return library_with_cell_edited(gds_dir, fa16.FA16_1.name, out_dir, edit)


def pins_swapped(gds_dir: Path, out_dir: Path, cell_name: str, pins=("D", "SCD")):
    """`cell_name` with the labels of two pins exchanged by name (every text of one renamed to the
    other; no shape moves), so each pin shape now names the other's net.  Writes every cell's GDS
    and the library GDS into out_dir, and the LEF regenerated from that library GDS (its pins follow
    the labels, so the views still agree).  Returns (out_dir, the LEF)."""
    first, second = pins

    def edit(layout, cell):
        swapped = 0
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            for shape in [s for s in shapes.each() if s.is_text() and s.text_string in pins]:
                text = shape.text.dup()
                text.string = second if text.string == first else first
                shapes.replace(shape, text)
                swapped += 1
        names = {s.text_string for layer in layout.layer_indexes() for s in cell.shapes(layer).each() if s.is_text()}
        assert swapped >= 2 and set(pins) <= names, f"{cell_name}: no labels of both {first} and {second}"
    out = library_with_cell_edited(gds_dir, cell_name, out_dir, edit)
    return out, with_lef(out / f"{T.LIB}.gds", out)["lef"]


def liberty_delay_halved(liberty: Path, out: Path, cell_name: str, output: str, related_pin: str,
                         table="cell_rise", row=2, column=3):
    """One delay of a Liberty file halved: `table` of the arc related_pin -> output of `cell_name`,
    at values[row][column].  Returns (out, the value before, the value after)."""
    lines = liberty.read_text().split("\n")
    cell_at = lines.index(next(l for l in lines if l.strip() == f'cell ("{cell_name}") {{'))
    pin_at = next(k for k in range(cell_at, len(lines)) if lines[k].strip() == f'pin ("{output}") {{')
    arc_at = next(k for k in range(pin_at, len(lines)) if lines[k].strip() == f'related_pin : "{related_pin}";')
    table_at = next(k for k in range(arc_at, len(lines)) if lines[k].strip().startswith(f"{table} ("))
    values_at = next(k for k in range(table_at, len(lines)) if lines[k].strip().startswith("values ("))
    k = values_at + row
    quoted = re.search(r'"([^"]*)"', lines[k])
    numbers = quoted.group(1).split(", ")
    before = float(numbers[column])
    numbers[column] = f"{before / 2:.5f}"
    lines[k] = lines[k][:quoted.start(1)] + ", ".join(numbers) + lines[k][quoted.end(1):]
    out.write_text("\n".join(lines))
    return out, before, float(numbers[column])
