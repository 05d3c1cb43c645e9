"""Mux-scan D flip-flop, drive 1: Q = SCD when SCE else D, taken at CLK rising.

The layout is flop.py's (see there): the mux strip holds the scan-select inverter (SCE -> SCEN) and
the mux-inverter with D on the SCEN-gated nfet and SCD on the SCE-gated one, as the schematic has them.
Pins CLK, SCE, D, SCD on their first gate contacts, Q on the output's drain column.
"""
from .flop import Mux, draw_flop
from .spec import BODY_PINS, POWER_PINS, CellSpec, Flop, Pin

SITES = 19
MUX = Mux(select="SCE", select_n="SCEN", data_select="SCEN", data="D", data2="SCD")
PINS = (Pin("CLK", "INPUT", "CLOCK"), Pin("D", "INPUT"), Pin("SCD", "INPUT"), Pin("SCE", "INPUT"), Pin("Q", "OUTPUT"))
# CLK and SCD reach their gates in li1 only: their vias keep a met1 way up
LEADS = {"CLK": (0, 1), "SCD": (0, 1)}

SDFF_1 = CellSpec(
    base="sdff_1", sites=SITES, lef_class="CORE",
    pins=PINS + POWER_PINS + BODY_PINS,
    draw=lambda cell: draw_flop(cell, SITES, MUX, PINS, LEADS),
    flop=Flop(clock="CLK", next_state="(D&!SCE)|(SCD&SCE)", scan_in="SCD", scan_enable="SCE", test_next_state="D"),
    nearest_kit_cell="sky130_fd_sc_hd__sdfxtp_1",
)
