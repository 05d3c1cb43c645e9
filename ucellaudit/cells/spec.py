"""What a library cell is: its name, width in sites, LEF class, pins and logic function (combinational,
constant, or a flip-flop's next state)."""
from dataclasses import dataclass, field
from typing import Callable

from ..tech import T


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str            # LEF DIRECTION: INPUT, OUTPUT, INOUT
    use: str = "SIGNAL"       # LEF USE: SIGNAL, CLOCK, POWER, GROUND

    @property
    def supply(self):
        """A power or body pin (POWER, GROUND), not a signal (SIGNAL, CLOCK)."""
        return self.use in ("POWER", "GROUND")


@dataclass(frozen=True)
class Flop:
    """A positive-edge flip-flop, as its Liberty ff group says it: the clock pin, the next state (IQ
    the stored value), the output that shows it (function IQ); for a mux-scan flop the scan-in and
    scan-enable pins and the next state of its test_cell, the plain D flip-flop a tool maps and
    scan-replaces."""
    clock: str
    next_state: str
    output: str = "Q"
    scan_in: str = ""
    scan_enable: str = ""
    test_next_state: str = ""

    def nextstate_type(self, pin):
        """The Liberty nextstate_type of an input pin."""
        return {self.scan_in: "scan_in", self.scan_enable: "scan_enable"}.get(pin, "data")


@dataclass(frozen=True)
class CellSpec:
    """A cell of the library; `draw` fills an empty klayout.db cell with its layout."""
    base: str                 # name without the library prefix, e.g. 'inv_1'
    sites: int
    lef_class: str            # CORE, CORE WELLTAP, CORE SPACER
    pins: tuple
    draw: Callable
    functions: dict = field(default_factory=dict)   # output pin -> Liberty function of the inputs (or "0"/"1")
    flop: Flop | None = None                       # a flip-flop: its ff group (its output has no function here)
    nearest_kit_cell: str = ""                     # sky130_fd_sc_hd cell it stands beside
    input_driver: str = ""      # pass-transistor inputs: the cell (of ours) its Liberty assumes drives them

    @property
    def name(self):
        return f"{T.LIB}_{self.base}"

    @property
    def width(self):
        return T.snap(self.sites * T.SITE_WIDTH)

    def pins_of(self, direction):
        return [p.name for p in self.pins if p.direction == direction and not p.supply]

    @property
    def kind(self):
        """sequential (a flip-flop), combinational (outputs a function of inputs), tie (constant
        outputs, no input) or physical (no signal pin: tap, fill)."""
        if self.flop:
            return "sequential"
        if self.functions:
            return "combinational" if self.pins_of("INPUT") else "tie"
        return "physical"


POWER_PINS = (Pin("VPWR", "INOUT", "POWER"), Pin("VGND", "INOUT", "GROUND"))
BODY_PINS = (Pin("VPB", "INOUT", "POWER"), Pin("VNB", "INOUT", "GROUND"))
FULL_ADDER_PINS = (Pin("A", "INPUT"), Pin("B", "INPUT"), Pin("CIN", "INPUT"), Pin("COUT", "OUTPUT"),
                   Pin("SUM", "OUTPUT")) + POWER_PINS + BODY_PINS          # as the kit's fa_1
FULL_ADDER_FUNCTIONS = {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "A^B^CIN"}
