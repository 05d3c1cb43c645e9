"""Damages for the rca4 sums check, made by code from the routed powered netlist."""
import re
from pathlib import Path


def carry_cut(powered_verilog: Path, out: Path, instance: str) -> Path:
    """A copy of the routed netlist whose `instance` takes its CIN from VSS instead of the carry chain."""
    text = Path(powered_verilog).read_text()
    cut, count = re.subn(rf"(\b{instance} \([^;]*?\.CIN\()[^)]*(\))", r"\1VSS\2", text, flags=re.S)
    if count != 1:
        raise ValueError(f"{powered_verilog}: no single instance {instance} with a CIN pin")
    Path(out).write_text(cut)
    return Path(out)
