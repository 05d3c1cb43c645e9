"""OpenSTA as a Liberty reader: the library must load without errors or warnings.

OpenROAD and the ORFS flow read our Liberty with the same parser, so a warning
here is a warning in every timing run.
"""
import re
from pathlib import Path

from ..errors import AuditError
from ._process import run_tool

_TCL = "read_liberty $::env(LIBERTY)\nputs STA_DONE\nexit\n"


def read_liberty(lib: Path, run_dir: Path) -> list[str]:
    """Read lib with `sta` in batch; return its Error/Warning lines ([] when clean)."""
    lib = Path(lib).resolve()
    if not lib.is_file():
        raise AuditError(f"{lib}: no such Liberty file")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / "read_liberty.tcl"
    tcl.write_text(_TCL)
    proc = run_tool(["sta", "-no_init", "-no_splash", "-exit", tcl], run_dir, {"LIBERTY": lib})
    lines = [l.strip() for l in (proc.stdout + "\n" + proc.stderr).splitlines()
             if re.match(r"\s*(\[?(Error|Warning)|ERROR|WARNING)", l)]
    if "STA_DONE" not in proc.stdout and not lines:
        lines.append(f"Error: sta stopped before the end of read_liberty (rc {proc.returncode})")
    return lines


def run_script(tcl: Path, run_dir: Path, env: dict) -> str:
    """Run a Tcl script with `sta` in batch (paths through env); return its stdout.  The script
    ends by printing STA_DONE; without it, or with an Error line, the run is an AuditError."""
    tcl = Path(tcl).resolve()
    if not tcl.is_file():
        raise AuditError(f"{tcl}: no such Tcl script")
    run_dir = Path(run_dir).resolve()
    proc = run_tool(["sta", "-no_init", "-no_splash", "-exit", tcl], run_dir, env)
    errors = [l.strip() for l in (proc.stdout + "\n" + proc.stderr).splitlines() if re.match(r"\s*\[?(Error|ERROR)", l)]
    if errors or "STA_DONE" not in proc.stdout:
        cause = errors[0] if errors else f"stopped before the end (rc {proc.returncode})"
        raise AuditError(f"{tcl.name}: sta: {cause} (see {run_dir}/sta.log)")
    return proc.stdout
