"""Planted damages, made by code from the rebuilt library, each meant to trip exactly one audit check."""
import re
from pathlib import Path

import klayout.db as db

from ucellaudit import gdscell
from ucellaudit.cells import CELLS
from ucellaudit.lef.writer import write_lef
from ucellaudit.tech import T


def narrow_rail_at_edge(gds: Path, cell_name: str, out_dir: Path, depth=0.25):
    """The top rail of `cell_name` loses `depth` of its width (from its outer side) over its last
    half site at the right edge, drawing and pin alike; depth 1 leaves it short of the edge.
    The LEF is regenerated from the damaged GDS.  Returns (gds, lef)."""
    layout = gdscell.read_layout(gds)
    cell = layout.cell(cell_name)
    frame = gdscell.boundary(cell)
    dbu = layout.dbu
    top = round((T.ROW_HEIGHT + T.RAIL_MET1_WIDTH / 2) / dbu)
    notch = db.Box(frame.right - round(T.SITE_WIDTH / 2 / dbu), top - round(depth * T.RAIL_MET1_WIDTH / dbu),
                   frame.right, top)
    for name in ("met1.drawing", "met1.pin"):
        index = layout.find_layer(*T.LAYERS[name])
        shapes = cell.shapes(index)
        kept = db.Region(shapes) - db.Region(notch)
        shapes.clear()
        shapes.insert(kept)
    out_dir.mkdir(parents=True, exist_ok=True)
    damaged = out_dir / gds.name
    layout.write(str(damaged))
    return damaged, write_lef(damaged, CELLS, out_dir / "narrow_rail.lef")


def macro_span(lines, cell_name):
    start = lines.index(f"MACRO {cell_name}")
    return start, lines.index(f"END {cell_name}", start)


def size_one_site_off(lef: Path, cell_name: str, out: Path):
    """The LEF SIZE of `cell_name` one site wider than drawn."""
    lines = lef.read_text().split("\n")
    start, end = macro_span(lines, cell_name)
    for k in range(start, end):
        match = re.fullmatch(r"  SIZE (\S+) BY (\S+) ;", lines[k])
        if match:
            lines[k] = f"  SIZE {float(match[1]) + T.SITE_WIDTH:.3f} BY {match[2]} ;"
    out.write_text("\n".join(lines))
    return out


def pin_moved_off_shape(lef: Path, cell_name: str, pin: str, out: Path):
    """Every RECT of `pin` in `cell_name` shifted one site to the right in the LEF."""
    lines = lef.read_text().split("\n")
    start, end = macro_span(lines, cell_name)
    first = lines.index(f"  PIN {pin}", start, end)
    for k in range(first, lines.index(f"  END {pin}", first, end)):
        match = re.fullmatch(r"(\s+)RECT (\S+) (\S+) (\S+) (\S+) ;", lines[k])
        if match:
            x0, y0, x1, y1 = (float(v) for v in match.groups()[1:])
            lines[k] = f"{match[1]}RECT {x0 + T.SITE_WIDTH:.3f} {y0:.3f} {x1 + T.SITE_WIDTH:.3f} {y1:.3f} ;"
    out.write_text("\n".join(lines))
    return out


def _edit_cell(gds: Path, cell_name: str, out_dir: Path, name: str, edit):
    """Copy the library GDS with `edit(layout, cell)` applied to one cell; returns the new GDS."""
    layout = gdscell.read_layout(gds)
    edit(layout, layout.cell(cell_name))
    out_dir.mkdir(parents=True, exist_ok=True)
    damaged = out_dir / f"{name}.gds"
    layout.write(str(damaged))
    return damaged


def li1_spacing_cut(gds: Path, cell_name: str, out_dir: Path, pin="A", gap=0.13):
    """li1 drawing widened right of the `pin` bar until it stands `gap` (< li.3, 0.17) from the
    next li1 shape; pin shapes are untouched, so the LEF still fits the GDS."""
    def edit(layout, cell):
        li1 = db.Region(cell.shapes(layout.find_layer(*T.LAYERS["li1.drawing"])))   # unmerged: the rails stay apart
        bar = gdscell.labelled_pins(cell, "li1", gds)[pin].bbox()
        right = [p.bbox() for p in li1.each() if p.bbox().left > bar.right
                 and p.bbox().bottom < bar.top and p.bbox().top > bar.bottom]
        neighbour = min(right, key=lambda b: b.left)
        grown = db.Box(bar.right, max(bar.bottom, neighbour.bottom),
                       neighbour.left - round(gap / layout.dbu), min(bar.top, neighbour.top))
        cell.shapes(layout.find_layer(*T.LAYERS["li1.drawing"])).insert(grown)
    return _edit_cell(gds, cell_name, out_dir, "li1_spacing_cut", edit)


def only_contact_removed(gds: Path, cell_name: str, out_dir: Path):
    """The poly licon, the only contact of the input node, deleted: the gate floats from pin A."""
    def edit(layout, cell):
        poly = db.Region(cell.shapes(layout.find_layer(*T.LAYERS["poly.drawing"])))
        licons = cell.shapes(layout.find_layer(*T.LAYERS["licon1.drawing"]))
        on_poly = [s for s in licons.each() if not (db.Region(s.polygon) & poly).is_empty()]
        assert len(on_poly) == 1, "expected one poly contact"
        licons.erase(on_poly[0])
    return _edit_cell(gds, cell_name, out_dir, "only_contact_removed", edit)


def hybrid_node_cut(gds_dir: Path, out_dir: Path, net="X"):
    """The hybrid adder with an inner node of its XNOR module cut: the mcons on the li1 that holds the
    nfet sources/drains of `net` removed, so that li1 no longer reaches the rest of its net (X: its
    nfet side, with the XNOR's nfets and the gate contacts it strings along, parts from its met1 side).  Removing cuts adds no shape, so the cut is DRC clean.  Writes every
    cell's GDS (the hybrid's damaged) and the library GDS into out_dir; returns out_dir."""
    from ucellaudit.cells import fa16
    from ucellaudit.cells.placement import sd_box

    cell_name = fa16.FA16_1.name
    out_dir.mkdir(parents=True, exist_ok=True)
    library = gdscell.read_layout(gds_dir / f"{T.LIB}.gds")
    for layout, path in ((library, out_dir / f"{T.LIB}.gds"),
                         (gdscell.read_layout(gds_dir / f"{cell_name}.gds"), out_dir / f"{cell_name}.gds")):
        cell = layout.cell(cell_name)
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
        layout.write(str(path))
    for spec in CELLS:
        if spec.name != cell_name:
            (out_dir / f"{spec.name}.gds").write_bytes((gds_dir / f"{spec.name}.gds").read_bytes())
    return out_dir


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
