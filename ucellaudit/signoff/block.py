"""The routed test block: place and route a block of uca12t cells with OpenROAD, merge its GDS, sign it off.

A block folder (blocks/<name>/) holds <name>.v, a netlist of library cells; the platform folder
blocks/platform/uca12t/ holds flow.tcl, the one place-and-route script, and the files it sources.  Template numbers reach the Tcl through the environment,
taken from the rule table.
"""
import re
import time
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..drivers import openroad
from ..errors import AuditError
from ..tech import T

REPO = Path(__file__).resolve().parents[2]
PLATFORM_DIR = REPO / "blocks" / "platform" / T.LIB
OR_SEED = 42
TAP_CELL = f"{T.LIB}_tap_1"
FILL_CELLS = [f"{T.LIB}_fill_1"]
TIMING_CORNER = "tt_025C_1v80"          # the Liberty corner the flow reads, when it exists
TECH_LEF_NAME = f"{T.LIB}_tech.tlef"    # its basename must differ from the cell LEF's (OpenROAD library names)


@dataclass
class Library:
    """The cell views a block is built from."""
    lef: Path
    spice: Path
    gds_dir: Path
    liberty: list

    @classmethod
    def of_repo(cls, root=REPO):
        """The library as the repo builds it: library/lef, library/spice, library/lib, build/gds."""
        lib = root / "library"
        return cls(lef=lib / "lef" / f"{T.LIB}.lef", spice=lib / "spice" / f"{T.LIB}.spice",
                   gds_dir=root / "build" / "gds", liberty=[lib / "lib" / f"{T.LIB}__{TIMING_CORNER}.lib"])


@dataclass
class BlockResult:
    """What route_block produced; every path lies in run_dir."""
    design: str
    run_dir: Path
    library: Library
    tech_lef: Path
    def_file: Path
    odb: Path
    powered_verilog: Path
    gds: Path
    figures: dict
    seconds: float


def write_tech_lef(path: Path) -> Path:
    """Write the kit's hd tech LEF without its SITEs (never stored in the repo): the template
    SITE comes with the cell LEF."""
    source = kit.reference_tech_lef()
    text = source.read_text()
    sites = re.compile(r"^SITE (\S+)\n.*?^END \1\n", re.S | re.M)
    if not sites.search(text):
        raise AuditError(f"{source}: no SITE definition to replace")
    path.write_text(sites.sub("", text))
    return path


def flow_environment(design, block_dir, library, tech_lef):
    """The ORFS-style variables flow.tcl and the platform files read."""
    return {
        "DESIGN_NAME": design, "VERILOG_FILES": block_dir / f"{design}.v", "PLATFORM_DIR": PLATFORM_DIR,
        "TECH_LEF": tech_lef, "SC_LEF": library.lef, "LIB_FILES": " ".join(map(str, library.liberty)),
        "OR_SEED": OR_SEED, "PLACE_SITE": T.SITE, "SITE_WIDTH": T.SITE_WIDTH, "TRACK_PITCH": T.TRACK,
        "ROW_HEIGHT": T.ROW_HEIGHT, "RAIL_WIDTH": T.RAIL_MET1_WIDTH, "TAP_PITCH_MAX": T.tap_pitch_max(),
        "TAP_CELL_NAME": TAP_CELL, "FILL_CELLS": " ".join(FILL_CELLS),
    }


def route_block(block_dir: Path, run_dir: Path, library: Library = None) -> BlockResult:
    """Place and route block_dir with OpenROAD in run_dir/route, then merge the routed GDS."""
    started = time.monotonic()
    block_dir, run_dir = Path(block_dir).resolve(), Path(run_dir).resolve()
    library = library or Library.of_repo()
    design = block_dir.name
    for needed in (block_dir / f"{design}.v", PLATFORM_DIR / "flow.tcl", library.lef, *library.liberty):
        if not needed.is_file():
            raise AuditError(f"{needed}: missing, cannot route block {design}")
    route_dir = run_dir / "route"
    route_dir.mkdir(parents=True, exist_ok=True)
    tech_lef = write_tech_lef(route_dir / TECH_LEF_NAME)
    openroad.run_script(PLATFORM_DIR / "flow.tcl", route_dir, flow_environment(design, block_dir, library, tech_lef))
    figures = {name: int(value) for name, value in
               (line.split() for line in (route_dir / "figures.txt").read_text().splitlines())}
    def_file = route_dir / f"{design}.def"
    gds = merge_gds(def_file, [tech_lef, library.lef], library.gds_dir, design, run_dir / "gds" / f"{design}.gds")
    return BlockResult(design=design, run_dir=run_dir, library=library, tech_lef=tech_lef, def_file=def_file,
                       odb=route_dir / f"{design}.odb", powered_verilog=route_dir / f"{design}.pwr.v",
                       gds=gds, figures=figures, seconds=round(time.monotonic() - started, 1))


def lef_macros(lef: Path):
    """Names of the MACROs a LEF file defines."""
    return re.findall(r"^MACRO\s+(\S+)", lef.read_text(), re.M)


def merge_gds(def_file: Path, lef_files, gds_dir: Path, top: str, out: Path) -> Path:
    """Stream the routed DEF (kit layer map) and replace each cell abstract by its GDS from gds_dir."""
    import klayout.db as db
    options = db.LoadLayoutOptions()
    options.lefdef_config.map_file = str(kit.kit_file(f"libs.tech/klayout/tech/{T.KIT}.map"))
    options.lefdef_config.lef_files = [str(p) for p in lef_files]
    layout = db.Layout()
    layout.read(str(def_file), options)
    macros = set(lef_macros(Path(lef_files[-1])))
    used = [cell for cell in layout.each_cell() if cell.name in macros]
    for cell in used:
        cell.clear()
    for cell in used:
        gds = gds_dir / f"{cell.name}.gds"
        if not gds.is_file():
            raise AuditError(f"{gds}: missing, the block {top} places {cell.name}")
        layout.read(str(gds))
    empty = [cell.name for cell in used if cell.is_empty()]
    if empty:
        raise AuditError(f"{gds_dir}: no layout for cell(s) {', '.join(empty)} in their GDS files")
    orphans = [cell.name for cell in layout.top_cells() if cell.name != top]
    if orphans:
        raise AuditError(f"{gds_dir}: cell GDS files bring top cells the block does not use: {', '.join(orphans)}")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def unescape_verilog(source: Path, target: Path) -> Path:
    """Rewrite Verilog escaped identifiers (\\n[0] ) as plain names (n_0_) that netgen reads."""
    plain = re.sub(r"\\(\S+)\s", lambda m: re.sub(r"[^A-Za-z0-9_]", "_", m.group(1)) + " ", source.read_text())
    target.write_text(plain)
    return target


def signoff_block(result: BlockResult, run_dir: Path) -> dict:
    """Magic full DRC, the kit KLayout deck, and Magic extraction + netgen LVS of the merged block GDS.

    LVS compares the extraction with the routed powered netlist (every instance, power pins
    included) read over the library SPICE.  Returns {"magic_drc", "klayout_drc", "lvs", "seconds"}.
    """
    from ..drivers import klayout_drc, magic, netgen
    started = time.monotonic()
    run_dir = Path(run_dir).resolve()
    top = result.design
    reports = {
        "magic_drc": magic.drc(result.gds, top, run_dir / "magic_drc"),
        "klayout_drc": klayout_drc.drc(result.gds, top, run_dir / "klayout_drc",
                                       threads=openroad.thread_count(), pins_to_drawing=True),
    }
    extraction = magic.extract(result.gds, top, run_dir / "extract", parasitics=False)
    lvs_dir = run_dir / "lvs"
    lvs_dir.mkdir(parents=True, exist_ok=True)
    verilog = unescape_verilog(result.powered_verilog, lvs_dir / f"{top}.lvs.v")
    reports["lvs"] = netgen.lvs(extraction.lvs, top, result.library.spice, top, lvs_dir, verilog=verilog)
    reports["seconds"] = round(time.monotonic() - started, 1)
    return reports


def main(argv=None) -> int:
    """python -m ucellaudit.signoff.block BLOCK_DIR RUN_DIR: route, sign off, print the figures; 0 iff clean."""
    import argparse
    import sys
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("block_dir", type=Path)
    parser.add_argument("run_dir", type=Path)
    args = parser.parse_args(argv)
    try:
        result = route_block(args.block_dir, args.run_dir)
        reports = signoff_block(result, args.run_dir / "signoff")
    except AuditError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in result.figures.items():
        print(f"{name} {value}")
    print(f"route_seconds {result.seconds}\nsignoff_seconds {reports['seconds']}")
    for name in ("magic_drc", "klayout_drc"):
        print(f"{name} {reports[name].total} {reports[name].rules}")
    print(f"lvs {'MATCH' if reports['lvs'].match else 'MISMATCH ' + '; '.join(reports['lvs'].reasons[:3])}")
    clean = (result.figures["drt_violations"] == 0 and reports["magic_drc"].clean
             and reports["klayout_drc"].clean and reports["lvs"].match)
    return 0 if clean else 1


if __name__ == "__main__":
    raise SystemExit(main())
