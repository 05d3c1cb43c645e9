"""Buffer, drive 2: a small inverter (A -> XB) and a two-finger inverter (XB -> X) in one diffusion strip.

Columns, left to right, on both strips: rail | XB gate | X | XB gate | rail | A gate | XB.  The output
stage shares its rail column with the input stage.  A enters on a poly contact right of the strip and
reaches its gate under the XB column; the two XB gates join in the npc band under the X column, and XB
goes from its drain column to their contact (left end) on a met1 strap over X.
"""
from ..pcells import devices
from ..pcells.library import place
from ..pcells.geometry import box
from ..tech import T
from .frame import logic_frame, signal_pin
from .spec import BODY_PINS, POWER_PINS, CellSpec, Pin
from .wires import gate_contact, li1, met1_strap, poly

SITES = 5
N_WIDTHS = (0.65, 0.65, 0.42)      # output fingers, then the input stage
P_WIDTHS = (1.0, 1.0, 0.65)
CONTACTS = "1111"
STRIP_X = T.EDGE_DIFF


def draw_buffer(cell):
    width = SITES * T.SITE_WIDTH
    logic_frame(cell, width)
    box(cell, "npc.drawing", 0, T.NPC_Y[0], width, T.NPC_Y[1])
    l, ny, py = T.GATE_L, T.NDIFF_Y[0], T.PDIFF_Y[0]
    for y, widths in ((ny, N_WIDTHS), (py, P_WIDTHS)):
        place(cell, "strip", STRIP_X, y, widths=[f"{w:g}" for w in widths], contacts=CONTACTS, l=l)
    columns, gates, length = devices.strip_layout([c == "1" for c in CONTACTS], l, N_WIDTHS)
    col = [STRIP_X + c for c in columns]
    gate = [STRIP_X + g for g in gates]
    centre = [c + T.LICON / 2 for c in col]
    # gates run from the nfet to the pfet: one poly line per column
    for g, wp in zip(gate, P_WIDTHS):
        poly(cell, g, ny - T.POLY_ENDCAP, g + l, py + wp + T.POLY_ENDCAP)
    n_li1 = [devices.sd_li1_span(max(N_WIDTHS[max(k - 1, 0)], N_WIDTHS[min(k, 2)])) for k in range(4)]
    p_li1 = [devices.sd_li1_span(max(P_WIDTHS[max(k - 1, 0)], P_WIDTHS[min(k, 2)])) for k in range(4)]
    half = T.LICON / 2
    for k in (0, 2):                  # sources to the rails
        li1(cell, col[k], 0, col[k] + T.LICON, ny + n_li1[k][1])
        li1(cell, col[k], py + p_li1[k][0], col[k] + T.LICON, T.ROW_HEIGHT)
    # X: drains of the output fingers, from nfet to pfet, on the second track
    signal_pin(cell, "X", col[1], ny + n_li1[1][0], col[1] + T.LICON, py + p_li1[1][1])
    # XB: drains of the input stage, nfet to pfet
    li1(cell, col[3], ny + n_li1[3][0], col[3] + T.LICON, py + p_li1[3][1])
    # XB gates: joined in the band, contacted over the left rail column (li1 lying flat, clear of VPWR)
    y = T.POLY_CONTACT_Y
    gate_contact(cell, centre[0], y, li1_along="x")
    poly(cell, centre[0], y - T.POLY_PAD_HEIGHT / 2, gate[0], y + T.POLY_PAD_HEIGHT / 2)
    poly(cell, gate[0], y - l / 2, gate[1] + l, y + l / 2)
    met1_strap(cell, centre[0], centre[3], y)
    # A: poly contact right of the strip (licon.14 from the diffusion), strapped to its gate
    a_x = STRIP_X + length + T.LICON_POLY_DIFF_SPACE + half
    gate_contact(cell, a_x, y)
    poly(cell, gate[2], y - l / 2, a_x, y + l / 2)
    track = T.TRACK_X0 + (SITES - 1) * T.SITE_WIDTH
    signal_pin(cell, "A", a_x - half, ny + n_li1[3][0], track + half, py + p_li1[3][1])


BUF_2 = CellSpec(
    base="buf_2", sites=SITES, lef_class="CORE",
    pins=(Pin("A", "INPUT"), Pin("X", "OUTPUT")) + POWER_PINS + BODY_PINS,
    draw=draw_buffer, functions={"X": "A"},
    nearest_kit_cell="sky130_fd_sc_hd__buf_2",
)
