"""Read a Liberty file (liberty-parser) into simple objects, and compare two of them figure by figure."""
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken

from ..errors import AuditError

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")     # setup, hold, min_pulse_width groups
POWER_KINDS = ("rise_power", "fall_power")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")
REL_TOL = 0.01                 # compare(): 1 % ...
ABS_TOL_NS = 0.0005            # ... or 0.5 ps for times, whichever is larger
ABS_TOL_PF = 0.00001           # ... or 0.01 fF for capacitances and loads
ABS_TOL_PJ = 0.00001           # ... or 0.01 fJ for internal energies
ABS_TOL_NW = 0.0001            # ... or 0.1 pW for leakage powers


@dataclass
class Table:
    index_1: np.ndarray          # its template's variable_1 (input or constrained-pin transition), ns;
                                 # empty in a "scalar" table
    index_2: np.ndarray          # variable_2 (output load pF, or related-pin transition ns); empty in a
                                 # "scalar" table and in a table of one variable
    values: np.ndarray           # len(index_1) x len(index_2); len(index_1) x 1 in a table of one
                                 # variable; 1 x 1 in a "scalar" table

    def interpolate(self, slew: float, load: float | None = None) -> float:
        """Bilinear interpolation inside the grid (no extrapolation); linear in index_1 alone for a
        table of one variable (`load` unused)."""
        x, y = self.index_1, self.index_2
        if not y.size:
            if not x[0] <= slew <= x[-1]:
                raise ValueError(f"{slew} lies outside the table")
            return float(np.interp(slew, x, self.values[:, 0]))
        if not (x[0] <= slew <= x[-1] and y[0] <= load <= y[-1]):
            raise ValueError(f"({slew}, {load}) lies outside the table")
        i = min(int(np.searchsorted(x, slew, side="right")) - 1, len(x) - 2)
        j = min(int(np.searchsorted(y, load, side="right")) - 1, len(y) - 2)
        u = (slew - x[i]) / (x[i + 1] - x[i])
        v = (load - y[j]) / (y[j + 1] - y[j])
        z = self.values
        return float((1 - u) * (1 - v) * z[i, j] + u * (1 - v) * z[i + 1, j]
                     + (1 - u) * v * z[i, j + 1] + u * v * z[i + 1, j + 1])


@dataclass
class Timing:
    related_pin: str
    sense: str
    tables: dict                 # cell_rise, ..., rise_constraint, fall_constraint -> Table
    timing_type: str = ""        # as written ("" when absent: combinational)
    when: str = ""               # the state condition of the arc, "" when absent

    @property
    def key(self) -> tuple:
        """What tells a pin's timing groups apart: (related_pin, timing_sense, timing_type, when)."""
        return self.related_pin, self.sense, self.timing_type or "combinational", self.when


@dataclass
class InternalPower:
    related_pin: str             # "" for an input pin's own power (its tables over its transition)
    tables: dict                 # rise_power, fall_power -> Table (pJ)
    when: str = ""


@dataclass
class Pin:
    name: str
    direction: str
    capacitances: dict = field(default_factory=dict)   # capacitance, rise_capacitance, ... -> pF
    function: str | None = None
    timings: list = field(default_factory=list)
    internal_powers: list = field(default_factory=list)
    max_transition: float | None = None                # ns
    state_function: str | None = None                  # an output of internal nodes (clock gates' GCLK)
    clock: bool = False                                # clock : true
    nextstate_type: str = ""                           # data, scan_in, scan_enable, ... ("" when absent)

    @property
    def capacitance(self) -> float | None:
        return self.capacitances.get("capacitance")

    def timing(self, related_pin: str, sense: str | None = None, timing_type: str | None = None) -> Timing:
        """The timing group from related_pin with `sense` and `timing_type` (combinational when absent);
        without them, the only group from it."""
        found = [t for t in self.timings if t.related_pin == related_pin and sense in (None, t.sense)
                 and timing_type in (None, t.key[2])]
        if len(found) != 1:
            what = "no" if not found else f"{len(found)}"
            raise KeyError(f"{self.name}: {what} timing group(s) from {related_pin}"
                           + (f" with sense {sense}" if sense else "")
                           + (f" of type {timing_type}" if timing_type else ""))
        return found[0]


@dataclass
class Flop:
    """A cell's ff group: its state names, clocked_on and next_state."""
    state: tuple                 # ("IQ", "IQ_N")
    clocked_on: str
    next_state: str


@dataclass
class TestCell:
    """A scan cell's test_cell group: its plain flip-flop and its pins' signal_type."""
    ff: Flop | None
    signal_types: dict           # pin -> signal_type ("" when absent)


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: dict                # name -> pg_type
    pins: dict                   # name -> Pin
    leakage: float | None = None                       # cell_leakage_power, leakage_power_unit
    state_leakage: dict = field(default_factory=dict)  # `when` -> leakage_power value
    area_text: str = ""                                # the area as the file prints it (its precision)
    ff: Flop | None = None
    test_cell: TestCell | None = None


@dataclass
class Library:
    name: str
    path: Path
    nom_voltage: float
    nom_temperature: float
    cells: dict                  # name -> Cell
    units: dict = field(default_factory=dict)          # time_unit, leakage_power_unit, ... -> text


def _text(value) -> str:
    return str(getattr(value, "value", value)).strip('"')


def _number(group, key, where):
    value = group.get(key)
    if value is None:
        raise ValueError(f"{where}: no {key}")
    return float(_text(value))


def _optional_number(group, key):
    value = group.get(key)
    return float(_text(value)) if value is not None else None


def _numbers(group, key, where) -> np.ndarray:
    try:
        return np.asarray(group.get_array(key), dtype=float)
    except Exception:
        raise ValueError(f"{where}: {key} holds something other than numbers") from None


def _table(group, templates, where) -> Table:
    name = _text(group.args[0]) if group.args else ""
    if name == "scalar":                    # Liberty's predefined template: one value, no indices
        values = np.atleast_2d(_numbers(group, "values", where)) if "values" in group else np.empty((0, 0))
        if values.shape != (1, 1):
            raise ValueError(f"{where}: a scalar table holds {values.size} values, not one")
        return Table(np.empty(0), np.empty(0), values)
    template = templates.get(name, {})
    variables = template.get("variables", 2)
    indices = []
    for key in ("index_1", "index_2")[:variables]:
        if key in group:
            indices.append(_numbers(group, key, where).ravel())
        elif key in template:
            indices.append(template[key].ravel())
        else:
            raise ValueError(f"{where}: no {key} in the table or its template")
    index_1, index_2 = indices if variables == 2 else (indices[0], np.empty(0))
    if "values" not in group:
        raise ValueError(f"{where}: no values")
    values = np.atleast_2d(_numbers(group, "values", where))
    if variables == 1:
        if values.size != index_1.size:
            raise ValueError(f"{where}: {values.size} values, index_1 {index_1.size}")
        values = values.reshape(index_1.size, 1)
    elif values.shape != (index_1.size, index_2.size):
        raise ValueError(f"{where}: values are {values.shape[0]}x{values.shape[1]}, "
                         f"indices {index_1.size}x{index_2.size}")
    if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
        raise ValueError(f"{where}: indices do not increase")
    return Table(index_1, index_2, values)


def _tables(group, kinds, templates, where) -> dict:
    return {k.group_name: _table(k, templates, f"{where} {k.group_name}") for k in group.groups if k.group_name in kinds}


def _related(group, where) -> str:
    related = group.get("related_pin")
    if related is None:
        raise ValueError(f"{where}: {group.group_name} without related_pin")
    return _text(related)


def _pin(p, templates, cell) -> Pin:
    name = _text(p.args[0])
    where = f"cell {cell} pin {name}"
    direction = p.get("direction")
    if direction is None:
        raise ValueError(f"{where}: no direction")
    function = p.get("function")
    timings = []
    for t in p.get_groups("timing"):
        related = _related(t, where)
        timings.append(Timing(related, _text(t.get("timing_sense", "")),
                              _tables(t, TABLE_KINDS + CONSTRAINT_KINDS, templates, f"{where} timing from {related}"),
                              _text(t.get("timing_type", "")), _text(t.get("when", ""))))
    powers = []
    for g in p.get_groups("internal_power"):
        # an input's own power (no related_pin: tables over its own transition)
        related = _related(g, where) if "related_pin" in g or _text(direction) != "input" else ""
        powers.append(InternalPower(related, _tables(g, POWER_KINDS, templates,
                                                     f"{where} internal_power from {related or name}"),
                                    _text(g.get("when", ""))))
    capacitances = {k: v for k in CAPACITANCES if (v := _optional_number(p, k)) is not None}
    state_function = p.get("state_function")
    return Pin(name, _text(direction), capacitances, _text(function) if function is not None else None,
               timings, powers, _optional_number(p, "max_transition"),
               _text(state_function) if state_function is not None else None,
               _text(p.get("clock", "false")) == "true", _text(p.get("nextstate_type", "")))


def _flop(g, where) -> Flop | None:
    """The cell's (or test_cell's) ff group, or None."""
    groups = g.get_groups("ff")
    if not groups:
        return None
    if len(groups) > 1:
        raise ValueError(f"{where}: {len(groups)} ff groups")
    ff = groups[0]
    for key in ("clocked_on", "next_state"):
        if ff.get(key) is None:
            raise ValueError(f"{where}: ff without {key}")
    return Flop(tuple(_text(a) for a in ff.args), _text(ff.get("clocked_on")), _text(ff.get("next_state")))


def _test_cell(g, where) -> TestCell | None:
    groups = g.get_groups("test_cell")
    if not groups:
        return None
    test = groups[0]
    return TestCell(_flop(test, f"{where} test_cell"),
                    {_text(p.args[0]): _text(p.get("signal_type", "")) for p in test.get_groups("pin")})


def _cell(g, templates) -> Cell:
    name = _text(g.args[0])
    pins = {_text(p.args[0]): _pin(p, templates, name) for p in g.get_groups("pin")}
    pg = {_text(p.args[0]): _text(p.get("pg_type", "")) for p in g.get_groups("pg_pin")}
    states = {}
    for leak in g.get_groups("leakage_power"):
        when = _text(leak.get("when", ""))
        if when in states:
            raise ValueError(f"cell {name}: two leakage_power groups when {when!r}")
        states[when] = _number(leak, "value", f"cell {name} leakage_power when {when!r}")
    return Cell(name, _number(g, "area", f"cell {name}"), pg, pins, _optional_number(g, "cell_leakage_power"), states,
                ff=_flop(g, f"cell {name}"), test_cell=_test_cell(g, f"cell {name}"))


_CELL_OR_AREA = re.compile(r'\bcell\s*\(\s*"?([^"\s)]+)"?\s*\)'                          # a cell group, or
                           r'|\barea\s*:\s*"?([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)')    # an area


def _printed_areas(text) -> dict:
    """{cell: its area as printed}: the parser keeps numbers as floats, the precision is in the text."""
    areas, cell = {}, None
    for match in _CELL_OR_AREA.finditer(text):
        if match[1]:
            cell = match[1]
        elif cell is not None:
            areas.setdefault(cell, match[2])
    return areas


def _library(top, path, areas) -> Library:
    """The Library of a parsed file; `areas` {cell: area as printed} (_printed_areas of its text)."""
    if top.group_name != "library":
        raise ValueError(f"top group is {top.group_name}, not library")
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for t in top.get_groups(kind):
            name = _text(t.args[0])
            templates[name] = {k: _numbers(t, k, f"{kind} {name}") for k in ("index_1", "index_2") if k in t}
            templates[name]["variables"] = 2 if t.get("variable_2") is not None else 1
    cells = {c.name: c for c in (_cell(g, templates) for g in top.get_groups("cell"))}
    for name, printed in areas.items():
        if name in cells and float(printed) == cells[name].area:
            cells[name].area_text = printed
    units = {k: _text(top.get(k)) for k in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit")
             if top.get(k) is not None}
    return Library(_text(top.args[0]) if top.args else "", Path(path),
                   _number(top, "nom_voltage", "library"), _number(top, "nom_temperature", "library"), cells, units)


def read_liberty(path) -> Library:
    """Parse a Liberty file; AuditError '<file>: <cause>' (one line) if it is missing or malformed."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise AuditError(f"{path}: cannot read ({e.strerror})") from None
    try:
        return _library(parse_liberty(text), path, _printed_areas(text))
    except Exception as e:          # the parser raises its own errors, AssertionError and ValueError
        raise AuditError(f"{path}: {_cause(e)}") from None


def _cause(error) -> str:
    """One line for a parser or reader error."""
    inner = getattr(error, "e", None)
    if isinstance(inner, (UnexpectedToken, UnexpectedEndOfFile)):
        where = f"line {error.line_num}"
        if isinstance(inner, UnexpectedEndOfFile) or inner.actual is None:
            return f"{where}: the file ends inside a group"
        return f"{where}: found {inner.actual!r} where {inner.expected} belongs"
    return " ".join(str(error).split()) or type(error).__name__


def _label(key: tuple) -> str:
    """A group's key as text: its parts that are set, a combinational type left out (as it is when
    absent), e.g. 'A negative_unate', 'CLK setup_rising', 'CLK non_unate rising_edge'."""
    return " ".join(part for part in key if part and part != "combinational")


def _close(a: float, b: float, floor: float) -> bool:
    return abs(a - b) <= max(REL_TOL * max(abs(a), abs(b)), floor)


def compare(committed: Library, fresh: Library, cells=None) -> list[str]:
    """Figures that differ by more than 1 % or an absolute floor, whichever is larger (0.5 ps for
    times, constraints and max_transition, 0.01 fF for capacitances and loads, 0.01 fJ for internal
    energies, 0.1 pW for leakage; 1 % alone for areas); any cell, pin, timing group (per related pin,
    sense, timing type and when), power group (per related pin and when), leakage state or table
    present in one library only; and any difference in a flip-flop's ff or test_cell group or a
    pin's clock, nextstate_type or direction/function.  `cells`: compare only these."""
    out = []

    def figure(what, a, b, floor=0.0):
        if a is None or b is None:
            if a != b:
                out.append(f"{what}: {a} vs {b}")
        elif not _close(a, b, floor):
            out.append(f"{what}: {a:.6g} vs {b:.6g}")

    def presence(what, a, b):
        for name in sorted(set(a) ^ set(b)):
            label = " ".join(name) if isinstance(name, tuple) else name
            out.append(f"{what}{label}: only in {'committed' if name in a else 'fresh'}")
        return sorted(set(a) & set(b))

    def tables(what, a, b, floor):
        for kind in presence(f"{what} ", a, b):
            x, y = a[kind], b[kind]
            if x.values.shape != y.values.shape:
                out.append(f"{what} {kind}: shape {x.values.shape} vs {y.values.shape}")
                continue
            for name, ia, ib, index_floor in (("index_1", x.index_1, y.index_1, ABS_TOL_NS),
                                              ("index_2", x.index_2, y.index_2, ABS_TOL_PF)):
                for k, (u, v) in enumerate(zip(ia, ib)):
                    figure(f"{what} {kind} {name}[{k}]", u, v, index_floor)
            for i, j in np.ndindex(x.values.shape):
                figure(f"{what} {kind}[{i},{j}]", x.values[i, j], y.values[i, j], floor)

    figure("nom_voltage", committed.nom_voltage, fresh.nom_voltage)
    figure("nom_temperature", committed.nom_temperature, fresh.nom_temperature)
    if committed.units != fresh.units:
        out.append(f"units: {committed.units} vs {fresh.units}")
    names = presence("cell ", committed.cells, fresh.cells) if cells is None else list(cells)
    for cname in names:
        ca, cb = committed.cells.get(cname), fresh.cells.get(cname)
        if ca is None or cb is None:
            out.append(f"cell {cname}: only in {'fresh' if ca is None else 'committed'}")
            continue
        figure(f"{cname} area", ca.area, cb.area)
        if ca.pg_pins != cb.pg_pins:
            out.append(f"{cname} pg_pins: {ca.pg_pins} vs {cb.pg_pins}")
        for group in ("ff", "test_cell"):
            if getattr(ca, group) != getattr(cb, group):
                out.append(f"{cname} {group}: {getattr(ca, group)} vs {getattr(cb, group)}")
        figure(f"{cname} cell_leakage_power", ca.leakage, cb.leakage, ABS_TOL_NW)
        for when in presence(f"{cname} leakage_power when ", ca.state_leakage, cb.state_leakage):
            figure(f"{cname} leakage_power when {when}", ca.state_leakage[when], cb.state_leakage[when], ABS_TOL_NW)
        for pname in presence(f"{cname} pin ", ca.pins, cb.pins):
            pa, pb = ca.pins[pname], cb.pins[pname]
            where = f"{cname}/{pname}"
            if (pa.direction, pa.function) != (pb.direction, pb.function):
                out.append(f"{where}: direction/function {pa.direction} {pa.function} vs {pb.direction} {pb.function}")
            if (pa.clock, pa.nextstate_type) != (pb.clock, pb.nextstate_type):
                out.append(f"{where}: clock/nextstate_type {pa.clock} {pa.nextstate_type} vs "
                           f"{pb.clock} {pb.nextstate_type}")
            for kind in CAPACITANCES:
                figure(f"{where} {kind}", pa.capacitances.get(kind), pb.capacitances.get(kind), ABS_TOL_PF)
            figure(f"{where} max_transition", pa.max_transition, pb.max_transition, ABS_TOL_NS)
            ta = {_label(t.key): t for t in pa.timings}
            tb = {_label(t.key): t for t in pb.timings}
            if len(ta) != len(pa.timings) or len(tb) != len(pb.timings):
                out.append(f"{where}: two timing groups with one related pin, sense, type and when")
            groups_from = Counter(label.split()[0] for label in set(ta) | set(tb))
            for label in presence(f"{where} timing from ", ta, tb):
                arc = label if groups_from[label.split()[0]] > 1 else label.split()[0]   # more only where needed
                tables(f"{where} from {arc}", ta[label].tables, tb[label].tables, ABS_TOL_NS)
            pwa = {_label((p.related_pin or pname, p.when)): p for p in pa.internal_powers}
            pwb = {_label((p.related_pin or pname, p.when)): p for p in pb.internal_powers}
            for label in presence(f"{where} internal_power from ", pwa, pwb):
                tables(f"{where} internal_power from {label}", pwa[label].tables, pwb[label].tables, ABS_TOL_PJ)
    return out
