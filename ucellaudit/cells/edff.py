"""Enable D flip-flop, drive 1: Q = D when DE else Q, taken at CLK rising.

The layout is flop.py's (see there): the mux strip holds the enable inverter (DE -> DEN) and the
mux-inverter with D on the DE-gated nfet and the slave node S (= Q) on the DEN-gated one, as the
schematic has them; S comes from the core's slave region.  Pins CLK, DE, D on their first gate
contacts, Q on the output's drain column.
"""
from .flop import Mux, draw_flop
from .spec import BODY_PINS, POWER_PINS, CellSpec, Flop, Pin

SITES = 19
MUX = Mux(select="DE", select_n="DEN", data_select="DE", data="D", data2="S")
PINS = (Pin("CLK", "INPUT", "CLOCK"), Pin("D", "INPUT"), Pin("DE", "INPUT"), Pin("Q", "OUTPUT"))
# CLK reaches its gates in li1 only: its via keeps a met1 way left (up and right
# leave the clock nets no route)
LEADS = {"CLK": (-1, 0)}

EDFF_1 = CellSpec(
    base="edff_1", sites=SITES, lef_class="CORE",
    pins=PINS + POWER_PINS + BODY_PINS,
    draw=lambda cell: draw_flop(cell, SITES, MUX, PINS, LEADS),
    flop=Flop(clock="CLK", next_state="(D&DE)|(IQ&!DE)"),
    nearest_kit_cell="sky130_fd_sc_hd__edfxtp_1",
)
