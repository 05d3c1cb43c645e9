"""Session fixtures: the library rebuilt into a temporary build dir, its cell LEF, and a fresh
characterization of the cells this session tests (logic, sequential, tie), at every corner, run on
first use."""
import dataclasses
from pathlib import Path

import pytest

from ucellaudit.cells import CELLS
from ucellaudit.cells.build import build_library
from ucellaudit.lef.writer import write_lef
from ucellaudit.liberty.characterize import characterize_library, characterized_cells
from ucellaudit.liberty.writer import write_liberty
from ucellaudit.tech import T

pytest_plugins = ("stages",)

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def audit(gds, lef, template=None, **inputs):
    """The findings of every audit check on a library (our template and committed views unless given)."""
    from ucellaudit.checks import run_all
    from ucellaudit.checks.view import LibraryView
    from ucellaudit.tech.template import uca12t
    return run_all(LibraryView.load(template or uca12t(), gds=gds, lef=lef, **inputs))


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """(library GDS, its cell LEF) freshly built in a temporary build dir."""
    build = tmp_path_factory.mktemp("build")
    gds_dir = build_library(build / "gds")
    gds = gds_dir / f"{T.LIB}.gds"
    return gds, write_lef(gds, CELLS, build / "lef" / f"{T.LIB}.lef")


@pytest.fixture(scope="session")
def characterized(built, tmp_path_factory, request):
    """A function: cell name (logic, flip-flop or tie) -> its fresh characterization at every corner,
    {'timings': {corner: LibraryTiming of that cell}, 'liberty': {corner: a Liberty holding that
    cell alone}, 'run_dir': the run folder}.  The first call simulates, in one run sharing the
    cores, that cell and every other characterized cell this session's tests are parametrized with
    (CI runs the cells in stages, each its own pytest process); a cell outside them is simulated on
    its call."""
    root = tmp_path_factory.mktemp("characterize")
    known = {spec.name for spec in characterized_cells()}
    done = {}

    def characterize(cell):
        from stages import cells_under_test        # after pytest has registered the stages plugin
        if cell not in done:
            batch = sorted(({cell} | (cells_under_test(request.session) & known)) - set(done))
            run_dir = root / batch[0]
            timings = characterize_library(built[0].parent, run_dir, cells=batch)
            for name in batch:
                mine = {corner: dataclasses.replace(t, cells=[c for c in t.cells if c.cell == name])
                        for corner, t in timings.items()}
                liberty = {corner: write_liberty(t, run_dir / "lib" / name, cells=[name]) for corner, t in mine.items()}
                done[name] = {"timings": mine, "liberty": liberty, "run_dir": run_dir}
        return done[cell]

    return characterize
