"""Test stages: every collected test belongs to one stage, selected with `pytest -m <stage>`.

`make test` runs the stages in the order of STAGES, each in its own pytest process, a stage only
when the ones before it passed: the central cells and their block first, then the sequential cells
with their Liberty arcs, then every other test.  A test belongs to the first stage whose cells its
id names (or, for the central stage, whose module is the central block's); all else is "rest".
Run as one stage of the whole suite, a stage fails when a cell of it is named by no test of it,
and any stage when it collects nothing.
Session fixtures are rebuilt in each stage's process: a fixture costly per cell takes the cells of
this session's tests (cells_under_test) rather than every cell.
"""
import fnmatch

import pytest

STAGES = ("central", "sequential", "rest")
STAGE_CELLS = {
    "central": ("uca12t_fa16_1", "uca12t_fa_1", "uca12t_buf_2"),    # the adders and the hybrid's driver
    "sequential": ("uca12t_sdff_1", "uca12t_edff_1"),               # the flip-flops and their Liberty arcs
}
CENTRAL_MODULES = ("test_fa_bench.py", "test_rca4*.py")             # the central cells' block and bench


def stage_of(item) -> str:
    if any(fnmatch.fnmatch(item.path.name, pattern) for pattern in CENTRAL_MODULES):
        return "central"
    return next((stage for stage, cells in STAGE_CELLS.items() if any(cell in item.nodeid for cell in cells)),
                "rest")


def cells_under_test(session, param="cell") -> set:
    """The cells the selected tests of this session are parametrized with (argument `param`)."""
    return {item.callspec.params[param] for item in session.items
            if hasattr(item, "callspec") and param in item.callspec.params}


def pytest_configure(config):
    for stage in STAGES:
        config.addinivalue_line("markers", f"{stage}: test stage (tests/stages.py)")


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(items):
    """Mark every test with its stage before `-m` selects."""
    for item in items:
        item.add_marker(stage_of(item))


@pytest.hookimpl(trylast=True)
def pytest_collection_finish(session):
    """A stage run over the whole suite must name each of its cells in some selected test."""
    config = session.config
    stage = config.getoption("markexpr")
    if stage not in STAGE_CELLS or config.args_source != pytest.Config.ArgsSource.TESTPATHS:
        return
    missing = [cell for cell in STAGE_CELLS[stage] if not any(cell in item.nodeid for item in session.items)]
    if missing:
        raise pytest.UsageError(f"stage {stage}: no test names {', '.join(missing)}")

