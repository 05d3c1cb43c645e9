"""The cell LEF: written from our GDS and read back, the kit's LEFs read, malformed LEF reported by line."""
import re

import pytest

from conftest import CASES, REPO
from ucellaudit import gdscell, kit
from ucellaudit.cells import CELLS
from ucellaudit.errors import AuditError
from ucellaudit.lef.reader import read_lef
from ucellaudit.lef.writer import site_definition, write_lef
from ucellaudit.tech import T


def test_round_trip_matches_specs_and_gds(built):
    gds, lef = built
    macros = read_lef(lef).macros
    layout = gdscell.read_layout(gds)
    assert sorted(macros) == sorted(spec.name for spec in CELLS)
    for spec in CELLS:
        macro = macros[spec.name]
        assert (macro.cls, macro.site, macro.symmetry, macro.origin) == (spec.lef_class, T.SITE, ("X", "Y"), (0, 0))
        assert macro.size == (spec.width, T.snap(T.ROW_HEIGHT))
        assert {p.name: (p.direction, p.use) for p in spec.pins} == \
               {name: (pin.direction, pin.use) for name, pin in macro.pins.items()}
        cell = layout.cell(spec.name)
        for layer in gdscell.pin_layers():
            for net, shapes in gdscell.labelled_pins(cell, layer, gds).items():
                drawn = {(b.left, b.bottom, b.right, b.top) for b in gdscell.rectangles(shapes, gds, net)}
                read = {tuple(round(v * 1000) for v in r[1:]) for r in macro.pins[net].rects if r[0] == layer}
                assert read == drawn, (spec.name, net, layer)
        for name, pin in macro.pins.items():
            assert (pin.shape == "ABUTMENT") == (pin.supply and {r[0] for r in pin.rects} == {"met1"})


def test_writing_twice_gives_the_same_bytes(built, tmp_path):
    gds, lef = built
    again = write_lef(gds, reversed(CELLS), tmp_path / "again.lef")
    assert again.read_bytes() == lef.read_bytes()


def test_committed_lef_equals_regenerated(built):
    _, lef = built
    assert (REPO / "library" / "lef" / f"{T.LIB}.lef").read_bytes() == lef.read_bytes()


def test_site_definition_reads_back(tmp_path):
    path = tmp_path / "site.lef"
    path.write_text(site_definition() + "END LIBRARY\n")
    site = read_lef(path).sites[T.SITE]
    assert (site.cls, site.symmetry, site.size) == ("CORE", ("Y",), (T.SITE_WIDTH, T.snap(T.ROW_HEIGHT)))


def test_reads_every_macro_of_the_kit_lef():
    path = kit.reference_lef()
    macros = read_lef(path).macros
    assert len(macros) == len(re.findall(r"^MACRO ", path.read_text(), re.M))
    for macro in macros.values():
        assert macro.size and macro.site and macro.cls and macro.pins, macro.name
        assert all(pin.direction and pin.rects for pin in macro.pins.values()), macro.name
    inverter = macros["sky130_fd_sc_hd__inv_1"]
    assert inverter.pins["A"].rects == [("li1", 0.32, 1.075, 0.65, 1.315)]
    assert inverter.pins["VGND"].shape == "ABUTMENT"


def test_reads_the_sites_of_the_kit_tech_lef():
    sites = read_lef(kit.reference_tech_lef()).sites
    assert sites["unithd"].size == (0.46, 2.72)


@pytest.mark.parametrize("case, line, cause", [
    ("malformed_size.lef", 8, "expected ';' after SIZE"),
    ("malformed_rect.lef", 10, "expected a number in RECT, got 'oops'"),
    ("malformed_unterminated.lef", 7, "end of file inside PIN A of MACRO broken_cell"),
])
def test_malformed_lef_is_one_line_naming_file_and_line(case, line, cause):
    path = CASES / case
    with pytest.raises(AuditError) as raised:
        read_lef(path)
    assert str(raised.value) == f"{path}:{line}: {cause}"
