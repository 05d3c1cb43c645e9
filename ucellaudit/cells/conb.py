"""Tie cell: HI = 1 and LO = 0, each reached through a device, no gate tied to a rail (as the kit's conb_1).

Three sites, because two cannot hold a device whose gate is contacted.  A finger with both
source/drain regions contacted is 0.68 um of diffusion across its gate: licon.5a 0.04 + licon 0.17 +
licon.11 0.055 on each side of the 0.15 gate.  With half of difftap.3 (0.135) to each side edge that
makes 0.95 um, and two sites are 0.92 um.  Turned by 90 degrees, the gate has to leave the diffusion
sideways.  Beside the diffusion a pad would keep licon.14 from it, so the gate has to pass a contacted
region (full width for poly.7) to reach a pad beyond the diffusion's end.  That takes poly.8 0.13 +
0.42 (pfet_01v8's least width, and the schematic's) + poly.4 0.075 + a 0.15 poly line + half of
poly.2 (0.105) to each edge = 0.985 um.

The nfet (VGND | gate | LO) and the pfet (HI | gate | VPWR) have their drains on the middle track, one
above the other, and those drain columns are the pins LO and HI.  The two gates lie on opposite sides
of that track, so each reaches the other device's drain without a crossing.  The pfet's gate (LO) runs
down to a contact in the low row, and its li1 lies flat onto the LO pin.  The nfet's gate (HI) runs up
to a contact in the main row, and its li1 lies flat onto the HI pin.  At the schematic's 0.42 um the
nfet ends at NDIFF_LOW_TOP, which keeps licon.14 from the low row; the pfet takes 0.65 um, room the
third site leaves, so that HI holds its 10 % band at ss with margin.
"""
from ..pcells import devices
from ..pcells.geometry import box
from ..pcells.library import place
from ..tech import T
from .frame import logic_frame, signal_pin
from .spec import BODY_PINS, POWER_PINS, CellSpec, Pin
from .wires import gate_contact, li1

SITES = 3
NFET_W, PFET_W = 0.42, 0.65                      # as the hand schematic
DRAIN_TRACK = T.TRACK_X0 + T.SITE_WIDTH          # the middle track: both drains, both pins
# the nfet's drain is its right column and the pfet's its left, both centred on the drain track
NFET_X = DRAIN_TRACK - T.LICON / 2 - devices.sd_column_x(1, T.GATE_L)
PFET_X = DRAIN_TRACK - T.LICON / 2 - devices.sd_column_x(0, T.GATE_L)


def draw_conb(cell):
    width = SITES * T.SITE_WIDTH
    logic_frame(cell, width)
    box(cell, "npc.drawing", 0, T.NPC_LOW_Y[0], width, T.NPC_LOW_Y[1])
    l, ny, py = T.GATE_L, T.NDIFF_Y[0], T.PDIFF_Y[0]
    low, main, half = T.POLY_CONTACT_LOW_Y, T.POLY_CONTACT_Y, T.LICON / 2
    # each gate runs to its contact row: the nfet's (HI) up to the main row, the pfet's (LO) down to the low row
    place(cell, "mos", NFET_X, ny, w=NFET_W, l=l, fingers=1, poly_above=main - (ny + NFET_W))
    place(cell, "mos", PFET_X, py, w=PFET_W, l=l, fingers=1, poly_below=py - low)
    gate_centre = devices.gate_x(0, l) + l / 2
    gate_contact(cell, NFET_X + gate_centre, main, li1_along="x")
    gate_contact(cell, PFET_X + gate_centre, low, li1_along="x")
    # sources to the rails
    n_low, n_high = devices.sd_li1_span(NFET_W)
    p_low, p_high = devices.sd_li1_span(PFET_W)
    nfet_source = NFET_X + devices.sd_column_x(0, l)
    pfet_source = PFET_X + devices.sd_column_x(1, l)
    li1(cell, nfet_source, 0, nfet_source + T.LICON, ny + n_high)
    li1(cell, pfet_source, py + p_low, pfet_source + T.LICON, T.ROW_HEIGHT)
    # pins on the drain track: each one runs from its drain to the flat li1 of the other device's gate contact
    signal_pin(cell, "LO", DRAIN_TRACK - half, ny + n_low, DRAIN_TRACK + half, low + half)
    signal_pin(cell, "HI", DRAIN_TRACK - half, main - half, DRAIN_TRACK + half, py + p_high)


CONB_1 = CellSpec(
    base="conb_1", sites=SITES, lef_class="CORE",
    pins=(Pin("HI", "OUTPUT"), Pin("LO", "OUTPUT")) + POWER_PINS + BODY_PINS,
    draw=draw_conb,
    functions={"HI": "1", "LO": "0"},
    nearest_kit_cell="sky130_fd_sc_hd__conb_1",
)
