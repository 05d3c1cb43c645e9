"""Write library/verilog/uca12t.v: one module per cell, and read its specify entries back.

Ports follow the hand schematic (library/spice); power and body pins sit under
`ifdef USE_POWER_PINS, as in the kit's models.  Combinational cells: the Liberty function as a
continuous assign, and a specify block whose (in => out) rise and fall delays are the tt
Liberty's cell_rise and cell_fall at one table point, SPECIFY_POINT; where a pin has two timing
groups to an output (a binate arc: positive_unate and negative_unate), the larger rise and the
larger fall of the two.  Flip-flops: a register taken at the rising edge of the delayed clock from
the next state of the delayed data pins (spec.flop), made X by a notifier that the timing checks
toggle; each data pin's $setuphold applies (&&&) only while its edge changes the next state, and
the specify block carries (posedge CLK => (Q : next_state)) from the rising_edge arc at
SPECIFY_POINT, (setup, hold) from the setup_rising/hold_rising constraints at CONSTRAINT_POINT and
$width from min_pulse_width at PULSE_POINT.  Tie cells: constant assigns, no specify.  Tap and
fill cells: empty modules.
"""
import itertools
import re
from dataclasses import replace
from pathlib import Path

from ..cells import CELLS
from ..errors import AuditError
from ..liberty.bench import SCHEMATIC
from ..liberty.boolean import parse
from ..liberty.reader import read_liberty
from ..netlists import subckt_ports
from ..tech import T

SPECIFY_CORNER = "tt_025C_1v80"
SPECIFY_POINT = (2, 3)         # (index_1, index_2) position: input transition 0.09 ns, load 0.005 pF
CONSTRAINT_POINT = (0, 0)      # setup and hold: the fastest data and clock transitions of the table
PULSE_POINT = 0                # min_pulse_width: the fastest clock transition of the table
DELAY_FORMAT = "{:.5f}"        # the Liberty's own format, so the figures compare exactly
STATE = "IQ"                   # the register of a flip-flop model, named as the Liberty's ff group
EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
_NUM = r"[-+]?[\d.]+(?:[eE][-+]?\d+)?"


def verilog_path(verilog_dir: Path) -> Path:
    return Path(verilog_dir) / f"{T.LIB}.v"


def _ports(spec, schematic):
    header = subckt_ports(schematic, spec.name)
    power = {p.name for p in spec.pins if p.supply}
    return [p for p in header if p not in power], [p for p in header if p in power]


def _number(value) -> str:
    return DELAY_FORMAT.format(value)


def _renamed(expr, names: dict):
    """`expr` with its variables renamed by `names` (the others kept)."""
    if expr.op == "var":
        return replace(expr, name=names.get(expr.name, expr.name))
    return replace(expr, args=tuple(_renamed(a, names) for a in expr.args))


def _delayed(pin):
    return f"{pin}_delayed"


def pin_matters(next_state: str, pin: str, variables: list):
    """When an edge of `pin` changes the next state (a function of `variables`): (the variables
    that decide it, [their values, as bit tuples, in which it does]); ([], [()]) if it always
    does, None if never."""
    expr = parse(next_state)
    others = [v for v in variables if v != pin]

    def differs(values):
        return expr.evaluate({**values, pin: 0}) != expr.evaluate({**values, pin: 1})

    table = {bits: differs(dict(zip(others, bits))) for bits in itertools.product((0, 1), repeat=len(others))}
    if not any(table.values()):
        return None
    support = [v for k, v in enumerate(others)
               if any(table[bits] != table[bits[:k] + (1 - bits[k],) + bits[k + 1:]] for bits in table)]
    where = sorted({tuple(bits[others.index(v)] for v in support) for bits, d in table.items() if d})
    return support, where


def _condition(support: list, where: list, names: dict) -> str:
    """A Verilog condition true (with known values) in the assignments `where` of `support`."""
    signal = names[support[0]] if len(support) == 1 else "{" + ", ".join(names[v] for v in support) + "}"
    return " || ".join(f"{signal} === {len(support)}'b{''.join(map(str, bits))}" for bits in where)


def _flop_body(spec, cell) -> list[str]:
    """The register, its delayed signals and the specify block of a flip-flop."""
    flop, data = spec.flop, [p for p in spec.pins_of("INPUT") if p != spec.flop.clock]
    names = {p: _delayed(p) for p in spec.pins_of("INPUT")} | {STATE: STATE}
    lines = [f"    reg {STATE};", "    reg notifier;",
             f"    wire {', '.join(names[p] for p in spec.pins_of('INPUT'))};",
             f"    wire next_state = {_renamed(parse(flop.next_state, spec.name), names).verilog()};"]
    checked = {}
    for pin in data:
        matters = pin_matters(flop.next_state, pin, data + [STATE])
        if matters is None:
            raise AuditError(f"{spec.name}: the next state {flop.next_state!r} does not depend on {pin}")
        if matters[0]:
            lines.append(f"    wire check_{pin} = {_condition(*matters, names)};")
        checked[pin] = f" &&& check_{pin}" if matters[0] else ""
    lines += [f"    always @(posedge {names[flop.clock]}) {STATE} <= next_state;",
              f"    always @(notifier) {STATE} <= 1'bx;",
              f"    assign {flop.output} = {STATE};", "    specify"]
    entries = liberty_entries(cell)
    for (kind, source, target), values in entries.items():
        numbers = ", ".join(_number(v) for v in values)
        if kind == "path":
            lines.append(f"        ({source} => ({target} : next_state)) = ({numbers});")
        elif kind == "setuphold":
            pin = target.split()[1]
            lines.append(f"        $setuphold({source}, {target}{checked[pin]}, {numbers}, notifier, , , "
                         f"{names[flop.clock]}, {names[pin]});")
        else:
            lines.append(f"        $width({source}, {numbers}, 0, notifier);")
    return lines + ["    endspecify"]


def _module(spec, library, schematic) -> list[str]:
    signals, power = _ports(spec, schematic)
    ports = ", ".join(signals)
    lines = [f"module {spec.name} ({ports}"]
    if power:
        lines += ["`ifdef USE_POWER_PINS", f"    {', ' if signals else ''}{', '.join(power)}", "`endif"]
    lines.append(");")
    direction = {p.name: p.direction for p in spec.pins}
    for pin in signals:
        lines.append(f"    {direction[pin].lower()} {pin};")
    if power:
        lines += ["`ifdef USE_POWER_PINS"] + [f"    inout {p};" for p in power] + ["`endif"]
    for output, text in spec.functions.items():
        lines.append(f"    assign {output} = {parse(text, spec.name).verilog()};")
    if spec.kind in ("combinational", "sequential"):
        cell = library.cells.get(spec.name)
        if cell is None:
            raise AuditError(f"{library.path}: no cell {spec.name}")
        if spec.kind == "sequential":
            lines += _flop_body(spec, cell)
        else:
            lines.append("    specify")
            for (_, related, output), values in liberty_entries(cell).items():
                lines.append(f"        ({related} => {output}) = ({', '.join(_number(v) for v in values)});")
            lines.append("    endspecify")
    return lines + ["endmodule", ""]


def liberty_entries(cell) -> dict:
    """The specify entries a Liberty cell gives, in the Liberty's order, each value rounded to
    DELAY_FORMAT: {("path", source, output): (rise, fall)} from cell_rise/cell_fall at SPECIFY_POINT
    (source: the related pin, or "posedge CLK" for a rising_edge arc; the larger rise and the
    larger fall over the groups of one source and output); {("setuphold", "posedge CLK",
    "posedge D"|"negedge D"): (setup, hold)} from setup_rising/hold_rising rise_constraint (D
    rising) or fall_constraint at CONSTRAINT_POINT; {("width", "posedge CLK"|"negedge CLK", ""):
    (width,)} from min_pulse_width rise_constraint (high pulse) or fall_constraint at PULSE_POINT."""
    i, j = SPECIFY_POINT
    paths, constraints, widths = {}, {}, {}
    for pin in cell.pins.values():
        for timing in pin.timings:
            kind = timing.key[2]
            if kind in ("combinational", "rising_edge"):
                source = timing.related_pin if kind == "combinational" else f"posedge {timing.related_pin}"
                rise, fall = (timing.tables[k].values[i, j] for k in ("cell_rise", "cell_fall"))
                before = paths.get(("path", source, pin.name), (rise, fall))
                paths[("path", source, pin.name)] = (max(before[0], rise), max(before[1], fall))
            elif kind in ("setup_rising", "hold_rising"):
                for table, edge in EDGES.items():
                    key = ("setuphold", f"posedge {timing.related_pin}", f"{edge} {pin.name}")
                    constraints.setdefault(key, {})[kind] = timing.tables[table].values[CONSTRAINT_POINT]
            elif kind == "min_pulse_width":
                for table, edge in EDGES.items():
                    widths[("width", f"{edge} {timing.related_pin}", "")] = (timing.tables[table].values[PULSE_POINT, 0],)
            else:
                raise AuditError(f"{cell.name}/{pin.name}: timing_type {kind} has no specify entry here")
    for key, pair in constraints.items():
        if set(pair) != {"setup_rising", "hold_rising"}:
            raise AuditError(f"{cell.name}: {key[2]} has {' '.join(pair)} but not both setup_rising and hold_rising")
    out = paths | {key: (pair["setup_rising"], pair["hold_rising"]) for key, pair in constraints.items()} | widths
    return {key: tuple(float(_number(v)) for v in values) for key, values in out.items()}


def verilog_text(liberty: Path, schematic: Path = SCHEMATIC) -> str:
    """The whole Verilog view, delays from `liberty` (the tt corner's)."""
    library = read_liberty(liberty)
    some_table = next(t for c in library.cells.values() for p in c.pins.values()
                      for t in p.timings).tables["cell_rise"]
    i, j = SPECIFY_POINT
    lines = [
        f"// {T.LIB}: behavioural models of the library cells.",
        "// Generated by ucellaudit.verilog.model from the cell list, library/spice and the Liberty: do not edit.",
        "// Specify delays: (input => output) = (cell_rise, cell_fall) of",
        f"// {Path(liberty).name} at the table point index_1[{i}], index_2[{j}] (e.g. {some_table.index_1[i]:g} ns",
        f"// input transition and {some_table.index_2[j]:g} pF load; cells with their own grid use its point);",
        "// where an input has two timing groups to an output (positive_unate and negative_unate),",
        "// the larger rise and the larger fall of the two.",
        "// Flip-flops: (posedge CLK => (Q : next_state)) = (cell_rise, cell_fall) of the rising_edge arc at",
        "// the same point (index_1 the clock transition, index_2 the load).  $setuphold per data pin and",
        "// edge = (setup_rising, hold_rising), posedge from rise_constraint, negedge from fall_constraint, at",
        f"// index_1[{CONSTRAINT_POINT[0]}], index_2[{CONSTRAINT_POINT[1]}] (the fastest data and clock transitions of "
        "the table),",
        "// each check applying (&&&) only while an edge of its pin changes the next state.  $width =",
        f"// min_pulse_width at index_1[{PULSE_POINT}]: posedge CLK (high pulse) rise_constraint, negedge CLK (low",
        "// pulse) fall_constraint.  A violation toggles the notifier, which makes the register X, in",
        "// simulators that run timing checks.  Icarus Verilog parses them but does not run them (\"Timing",
        "// checks are not supported. Delayed reference and data signals become copies\"): there the model",
        "// is the plain register of the next state, taken at the clock's rising edge.",
        "// Power and body pins exist only with USE_POWER_PINS defined.",
        "`timescale 1ns / 1ps",
        "",
    ]
    for spec in CELLS:
        lines += _module(spec, library, schematic)
    return "\n".join(lines)


def write_verilog(liberty: Path, verilog_dir: Path, schematic: Path = SCHEMATIC) -> Path:
    path = verilog_path(verilog_dir)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(verilog_text(liberty, schematic))
    return path


_ENTRY = {
    "path": re.compile(rf"\s*\(((?:posedge |negedge )?\w+)\s*=>\s*\(?(\w+)(?:\s*:\s*\w+\))?\)\s*=\s*"
                       rf"\(\s*({_NUM})\s*,\s*({_NUM})\s*\)\s*;"),
    "setuphold": re.compile(rf"\s*\$setuphold\s*\(\s*((?:posedge|negedge) \w+)\s*,\s*((?:posedge|negedge) \w+)"
                            rf"(?:\s*&&&\s*\w+)?\s*,\s*({_NUM})\s*,\s*({_NUM})\s*,"),
    "width": re.compile(rf"\s*\$width\s*\(\s*((?:posedge|negedge) \w+)()(?:\s*&&&\s*\w+)?\s*,\s*({_NUM})\s*,"),
}


def specify_entries(verilog: Path) -> dict:
    """{(module, kind, source, target): values} from the specify blocks of a Verilog file, keyed as
    liberty_entries: ("path", "A", "Y") or ("path", "posedge CLK", "Q"): (rise, fall);
    ("setuphold", "posedge CLK", "negedge D"): (setup, hold); ("width", "posedge CLK", ""): (width,)."""
    out, module = {}, None
    for line in Path(verilog).read_text().splitlines():
        m = re.match(r"\s*module\s+(\w+)", line)
        if m:
            module = m.group(1)
        for kind, pattern in _ENTRY.items():
            m = pattern.match(line)
            if m and module:
                out[(module, kind, m.group(1), m.group(2))] = tuple(float(v) for v in m.groups()[2:])
    return out


def entry_differences(found: dict, library) -> list[str]:
    """Specify entries `found` (as specify_entries gives them) that differ from the Liberty `library`'s
    figures at their stated points, or that only the Verilog holds."""
    expected = {(cell.name, *key): values for cell in library.cells.values()
                for key, values in liberty_entries(cell).items()}
    if not expected:
        return [f"{library.path}: no timing arc"]
    return [f"{' '.join(filter(None, entry))}: specify {found.get(entry)} vs Liberty {values}"
            for entry, values in sorted(expected.items()) if found.get(entry) != values] + \
           [f"{' '.join(filter(None, entry))}: in the Verilog only" for entry in sorted(set(found) - set(expected))]


def specify_differences(verilog: Path, liberty: Path) -> list[str]:
    """Specify entries (path delays, setup/hold, pulse widths) of a Verilog file that differ from the
    Liberty file's figures at their stated points, or are in the Verilog only."""
    return entry_differences(specify_entries(verilog), read_liberty(liberty))
