"""What a library cell is: its name, width in sites, LEF class, pins and logic function."""
from dataclasses import dataclass, field
from typing import Callable

from ..tech import T


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str            # LEF DIRECTION: INPUT, OUTPUT, INOUT
    use: str = "SIGNAL"       # LEF USE: SIGNAL, POWER, GROUND


@dataclass(frozen=True)
class CellSpec:
    """A cell of the library; `draw` fills an empty klayout.db cell with its layout."""
    base: str                 # name without the library prefix, e.g. 'inv_1'
    sites: int
    lef_class: str            # CORE, CORE WELLTAP, CORE SPACER
    pins: tuple
    draw: Callable
    functions: dict = field(default_factory=dict)   # output pin -> Liberty function
    nearest_kit_cell: str = ""                     # sky130_fd_sc_hd cell it stands beside
    input_driver: str = ""      # pass-transistor inputs: the cell (of ours) its Liberty assumes drives them

    @property
    def name(self):
        return f"{T.LIB}_{self.base}"

    @property
    def width(self):
        return T.snap(self.sites * T.SITE_WIDTH)

    def pins_of(self, direction):
        return [p.name for p in self.pins if p.direction == direction and p.use == "SIGNAL"]


POWER_PINS = (Pin("VPWR", "INOUT", "POWER"), Pin("VGND", "INOUT", "GROUND"))
BODY_PINS = (Pin("VPB", "INOUT", "POWER"), Pin("VNB", "INOUT", "GROUND"))
FULL_ADDER_PINS = (Pin("A", "INPUT"), Pin("B", "INPUT"), Pin("CIN", "INPUT"), Pin("COUT", "OUTPUT"),
                   Pin("SUM", "OUTPUT")) + POWER_PINS + BODY_PINS          # as the kit's fa_1
FULL_ADDER_FUNCTIONS = {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "A^B^CIN"}
