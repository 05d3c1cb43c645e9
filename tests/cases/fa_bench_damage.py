"""Damages for the full-adder bench's STA comparison, made by code from the committed views."""
import re
from pathlib import Path


def liberty_table_scaled(liberty: Path, out: Path, cell_name: str, output: str, related_pin: str,
                         table: str, factor: float) -> Path:
    """Every value of `table` of the arc related_pin -> output of `cell_name` times `factor`."""
    lines = Path(liberty).read_text().split("\n")
    cell_at = lines.index(next(l for l in lines if l.strip() == f'cell ("{cell_name}") {{'))
    pin_at = next(k for k in range(cell_at, len(lines)) if lines[k].strip() == f'pin ("{output}") {{')
    arc_at = next(k for k in range(pin_at, len(lines)) if lines[k].strip() == f'related_pin : "{related_pin}";')
    table_at = next(k for k in range(arc_at, len(lines)) if lines[k].strip().startswith(f"{table} ("))
    k = next(k for k in range(table_at, len(lines)) if lines[k].strip().startswith("values ("))
    while True:
        quoted = re.search(r'"([^"]*)"', lines[k])
        numbers = [f"{float(x) * factor:.5f}" for x in quoted.group(1).split(",")]
        lines[k] = lines[k][:quoted.start(1)] + ", ".join(numbers) + lines[k][quoted.end(1):]
        if lines[k].rstrip().endswith(");"):
            break
        k += 1
    Path(out).write_text("\n".join(lines))
    return Path(out)
