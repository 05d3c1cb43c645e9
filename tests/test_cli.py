"""The command line: audit exit codes and report, LEF regeneration, one-line errors, unknown kit."""
import os
import subprocess
import sys

from cases import damage_size
from conftest import CASES, REPO
from ucellaudit.tech import T


def run_cli(*args, env=None):
    result = subprocess.run([sys.executable, "-m", "ucellaudit", *map(str, args)], cwd=REPO,
                            capture_output=True, text=True, env=env)
    return result.returncode, result.stdout, result.stderr


def test_audit_clean_library_exits_0_and_writes_report(built, tmp_path):
    gds, lef = built
    report = tmp_path / "audit.md"
    code, out, err = run_cli("audit", "--gds", gds, "--lef", lef, "--report", report)
    assert (code, err) == (0, "")
    for cell, sites, kit_cell, kit_sites in (("uca12t_inv_1", 3, "sky130_fd_sc_hd__inv_1", 3),
                                             ("uca12t_buf_2", 5, "sky130_fd_sc_hd__buf_2", 4),
                                             ("uca12t_fa16_1", 10, "sky130_fd_sc_hd__fa_1", 16),
                                             ("uca12t_fa_1", 16, "sky130_fd_sc_hd__fa_1", 16),
                                             ("uca12t_tap_1", 1, "sky130_fd_sc_hd__tapvpwrvgnd_1", 1),
                                             ("uca12t_fill_1", 1, "sky130_fd_sc_hd__fill_1", 1)):
        assert [cell, str(sites), kit_cell, str(kit_sites)] in [line.split() for line in out.splitlines()]
    assert "0 finding(s)" in report.read_text()


def test_audit_with_findings_exits_1(built, tmp_path):
    gds, lef = built
    code, out, _ = run_cli("audit", "--gds", gds, "--lef",
                           damage_size.width_changed(lef, tmp_path / "size.lef", T.SITE_WIDTH))
    assert code == 1
    assert any(line.split()[:2] == ["uca12t_inv_1", "size"] for line in out.splitlines() if line.strip())


def test_lef_command_writes_the_regenerated_lef(built, tmp_path):
    gds, lef = built
    out = tmp_path / "out.lef"
    assert run_cli("lef", "--gds", gds, "--out", out)[0] == 0
    assert out.read_bytes() == lef.read_bytes()


def test_malformed_lef_is_one_line_exit_2(built):
    code, out, err = run_cli("audit", "--gds", built[0], "--lef", CASES / "malformed_size.lef")
    assert (code, out) == (2, "")
    assert err.splitlines() == [f"{CASES / 'malformed_size.lef'}:8: expected ';' after SIZE"]


def test_missing_gds_is_one_line_exit_2(built, tmp_path):
    code, out, err = run_cli("audit", "--gds", tmp_path / "none.gds", "--lef", built[1])
    assert (code, out, len(err.splitlines())) == (2, "", 1)
    assert "none.gds: no such GDS file" in err


def nokit_run(built, pdk_root):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return run_cli("audit", "--gds", built[0], "--lef", built[1], env=env)


def test_nokit_when_pdk_root_unset(built):
    code, out, err = nokit_run(built, None)
    assert code != 0 and out == ""
    assert len(err.splitlines()) == 1 and err.startswith("nokit:")


def test_nokit_when_pdk_root_is_an_empty_dir(built, tmp_path):
    code, out, err = nokit_run(built, tmp_path)
    assert code != 0 and out == ""
    assert len(err.splitlines()) == 1 and err.startswith("nokit:")


def test_audit_writes_junit_and_a_marker_database_klayout_reads(built, tmp_path):
    """A damaged cell: exit 1; JUnit holds a testcase per cell and check, failing for that cell's rails;
    the marker database holds the rail findings as boxes on that cell, and reads back in klayout.rdb."""
    import xml.etree.ElementTree as ET

    import klayout.rdb as rdb

    from cases import damage_rails
    from ucellaudit.cells import CELLS
    from ucellaudit.checks import CHECKS
    inputs = damage_rails.rail_notched(built[0], tmp_path, T.RAIL_MET1_WIDTH, "short")
    junit, lyrdb = tmp_path / "audit.xml", tmp_path / "audit.lyrdb"
    code, out, err = run_cli("audit", "--gds", inputs["gds"], "--lef", inputs["lef"], "--junit", junit, "--lyrdb", lyrdb)
    assert (code, err) == (1, "")
    cases = ET.parse(junit).getroot().findall("testcase")
    assert len(cases) == len(CELLS) * len(CHECKS)
    failed = {(c.get("classname"), c.get("name")) for c in cases if c.find("failure") is not None}
    assert failed == {(damage_rails.CELL, "rails")}
    report = rdb.ReportDatabase()
    report.load(str(lyrdb))
    assert [c.name() for c in report.each_cell()] == [damage_rails.CELL]
    items = list(report.each_item())
    assert items and all(report.category_by_id(i.category_id()).name() == "rails" for i in items)
    boxes = [v.box() for i in items for v in i.each_value() if v.is_box()]
    assert len(boxes) == len(items) and all(b.top > T.ROW_HEIGHT for b in boxes)


def test_audit_of_a_template_file_reads_its_numbers(built, tmp_path):
    """--template FILE: a TOML based on uca12t with one number changed; its findings name that number."""
    template = tmp_path / "narrow_rails.toml"
    template.write_text('base = "uca12t"\nname = "narrow_rails"\n[values.rail_width]\nvalue = 0.47\n'
                        'source = "a test: rails 10 nm narrower than ours"\n')
    code, out, err = run_cli("audit", "--gds", built[0], "--lef", built[1], "--template", template)
    assert (code, err) == (1, "")
    assert "met1 rail 0.470 wide" in out


def test_malformed_template_is_one_line_exit_2(built, tmp_path):
    template = tmp_path / "bad.toml"
    template.write_text("base = \n")
    code, out, err = run_cli("audit", "--gds", built[0], "--lef", built[1], "--template", template)
    assert (code, out, len(err.splitlines())) == (2, "", 1)
    assert err.startswith(f"{template}: not a readable template")


def test_kit_library_audit_runs_to_the_end(tmp_path):
    """sky130_fd_sc_hd: every cell audited (a testcase per cell and check), findings listed, exit 1."""
    import xml.etree.ElementTree as ET

    from ucellaudit.checks import CHECKS
    junit, report = tmp_path / "hd.xml", tmp_path / "hd.md"
    code, out, err = run_cli("audit", "--template", "sky130_fd_sc_hd", "--junit", junit, "--report", report)
    assert (code, err) == (1, "")
    cells = {c.get("classname") for c in ET.parse(junit).getroot().findall("testcase")}
    assert len(cells) == 446 and "sky130_fd_sc_hd__fa_1" in cells
    assert "## Findings per check" in report.read_text()
    assert out.splitlines()[-1].startswith(f"{out.splitlines()[-1].split()[0]} finding(s) in 446 cell(s)")
