"""The command line: audit exit codes and report, LEF regeneration, one-line errors, unknown kit."""
import os
import subprocess
import sys

from cases import damage
from conftest import CASES, REPO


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
                           damage.size_one_site_off(lef, "uca12t_inv_1", tmp_path / "size.lef"))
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
