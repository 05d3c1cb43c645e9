"""The one rule table of the uca12t template: every number of the 12-track SKY130 library.

No other module holds a template dimension; cells, PCells, LEF, checks and the
routed block read them from here.  Units are micrometres on the kit's 0.005 um grid.
Kit rule names (difftap.3, licon.5, LU.2 ...) follow the SkyWater design rule manual.
"""
import math

LIB = "uca12t"                 # library prefix: cells are uca12t_<name>
SITE = "uca12t_site"           # the LEF SITE of the row
GRID = 0.005                   # manufacturing grid

# ---------------------------------------------------------------- row and site
TRACK = 0.34                   # met1 / li1 horizontal track pitch
TRACKS_PER_ROW = 12
ROW_HEIGHT = TRACKS_PER_ROW * TRACK       # 4.08
SITE_WIDTH = 0.46              # one vertical track (li1/met2) per site
TRACK_X0 = SITE_WIDTH / 2      # vertical li1 tracks at x = 0.23 + 0.46 k; horizontal at y = 0.17 + 0.34 j

# ---------------------------------------------------------------- power rails
RAIL_MET1_WIDTH = 0.48         # met1 rail centred on the row edge (y = 0 and y = ROW_HEIGHT)
RAIL_LI1_WIDTH = 0.17          # li1 under the met1 rail, strapped by one mcon per site

# ---------------------------------------------------------------- well and implant heights
NWELL_Y = 1.78                 # nwell bottom edge; nwell runs to ROW_HEIGHT + WELL_OVERHANG
WELL_OVERHANG = 0.19           # nwell / implants pass the row edge so mirrored rows merge
IMPLANT_Y = NWELL_Y            # nsdm below, psdm above, in logic and fill cells
IMPLANT_SPACE = 0.38           # nsd.2 / psd.2
TAP_PSDM_TOP = IMPLANT_Y - IMPLANT_SPACE       # tap psdm stops psd.2-apart from a neighbour's psdm
TAP_NSDM_BOTTOM = IMPLANT_Y + IMPLANT_SPACE    # tap nsdm starts nsd.2-apart from a neighbour's nsdm

# ---------------------------------------------------------------- device limits
NFET_W_MIN = 0.36              # allowed inside areaid.standardc
PFET_W_MIN = 0.42
GATE_L = 0.15

# ---------------------------------------------------------------- kit rules the PCells draw to
LICON = 0.17                   # licon.1
LICON_SPACE = 0.17             # licon.2
LICON_DIFF_ENC = 0.04          # licon.5a
LICON_DIFF_ENC_END = 0.06      # licon.5c, along the finger
LICON_TAP_ENC_END = 0.12       # licon.7
LICON_GATE_SPACE = 0.055       # licon.11
LICON_POLY_ENC = 0.05          # licon.8
LICON_POLY_ENC_END = 0.08      # licon.8a
LICON_POLY_DIFF_SPACE = 0.19   # licon.14
NPC_LICON_ENC = 0.10           # licon.15
LICON_POLY_PSDM_SPACE = 0.11   # licon.9: a poly licon keeps this far from psdm
LICON_POLY_PDIFF_SPACE = 0.235 # licon.9 + psdm.5a, as Magic checks it against p diffusion
LI1_LICON_ENC_END = 0.08       # li.5
LI1_WIDTH = 0.17               # li.1
LI1_SPACE = 0.17               # li.3
MCON = 0.17                    # ct.1
MCON_SPACE = 0.19              # ct.2
MET1_WIRE = 0.14               # m1.1
MET1_SPACE = 0.14              # m1.2
MET1_MCON_ENC = 0.03           # m1.4
MET1_MCON_ENC_END = 0.06       # m1.5
LI1_MCON_ENC = 0.0             # ct.4: mcon covered by li1 (the tech LEF's mcon ENCLOSURE BELOW 0 0)
POLY_ENDCAP = 0.13             # poly.8
POLY_SPACE = 0.21              # poly.2
POLY_DIFF_SPACE = 0.075        # poly.4
DIFF_SPACE = 0.27              # difftap.3
DIFF_EXT = 0.25                # poly.7
NSDM_PSDM_ENC = 0.125          # nsd.5a / psd.5a
NWELL_PDIFF_ENC = 0.18         # diff/tap.8
NWELL_NDIFF_SPACE = 0.34       # diff/tap.9
NWELL_SPACE = 1.27             # nwell.2a
NWELL_WIDTH = 0.84             # nwell.1

# shapes keep half a spacing rule from the cell edge, so that any neighbour (or the cell's mirror) keeps it
EDGE_DIFF = DIFF_SPACE / 2     # 0.135
EDGE_LI1 = LI1_SPACE / 2       # 0.085
EDGE_POLY = POLY_SPACE / 2     # 0.105

# kit spacing rules the abutment audit applies at the cell edge (half of each), for any library on this kit
ABUTMENT_SPACING = {"diff.drawing": ("difftap.3", DIFF_SPACE), "tap.drawing": ("difftap.3", DIFF_SPACE),
                    "poly.drawing": ("poly.2", POLY_SPACE), "licon1.drawing": ("licon.2", LICON_SPACE),
                    "li1.drawing": ("li.3", LI1_SPACE), "mcon.drawing": ("ct.2", MCON_SPACE),
                    "met1.drawing": ("m1.2", MET1_SPACE), "nwell.drawing": ("nwell.2a", NWELL_SPACE)}
# kit spacing rules the wells audit applies at a side edge: the well and implant lines run unbroken for half
# of each from the edge, and a tap cell's own implants keep each from a neighbour's of the same kind
WELL_SPACING = {"nwell.drawing": ABUTMENT_SPACING["nwell.drawing"], "nsdm.drawing": ("nsd.2", IMPLANT_SPACE),
                "psdm.drawing": ("psd.2", IMPLANT_SPACE)}

# kit minimum widths of the routing layers: the wire the grid audit centres on a track
MIN_WIDTH = {"li1": ("li.1", LI1_WIDTH), "met1": ("m1.1", MET1_WIRE), "met2": ("m2.1", 0.14),
             "met3": ("m3.1", 0.30), "met4": ("m4.1", 0.30), "met5": ("m5.1", 1.60)}

# ---------------------------------------------------------------- gate contacts and device windows
# Gate contacts sit in rows below the implant line: a poly licon keeps licon.9 from psdm.  The main
# row serves every cell; cells whose nfets stay under NDIFF_LOW_TOP also use the low row, one pad
# height and a poly space under it, so that neighbouring gates can both be contacted.
POLY_PAD_HEIGHT = LICON + 2 * LICON_POLY_ENC_END
POLY_CONTACT_Y = IMPLANT_Y - LICON_POLY_PSDM_SPACE - LICON / 2          # 1.585
POLY_CONTACT_LOW_Y = POLY_CONTACT_Y - POLY_PAD_HEIGHT - POLY_SPACE      # 1.045
NDIFF_BOTTOM = 0.35            # nfet diffusion starts here (its contacts' li1 clears the VGND rail's by far)
NDIFF_Y = (NDIFF_BOTTOM, POLY_CONTACT_Y - LICON / 2 - LICON_POLY_DIFF_SPACE)          # widest nfet 0.96
NDIFF_LOW_TOP = POLY_CONTACT_LOW_Y - LICON / 2 - LICON_POLY_DIFF_SPACE               # 0.77: nfet 0.42
# pfet contacts' li1 stays li.3 under the VPWR rail's li1 (non-VPWR nets)
PDIFF_TOP = ROW_HEIGHT - RAIL_LI1_WIDTH / 2 - LI1_SPACE - LI1_LICON_ENC_END + LICON_DIFF_ENC_END  # 3.805
PDIFF_Y = (max(IMPLANT_Y + NSDM_PSDM_ENC, NWELL_Y + NWELL_PDIFF_ENC,
               POLY_CONTACT_Y + LICON / 2 + LICON_POLY_PDIFF_SPACE), PDIFF_TOP)    # widest pfet 1.845
NPC_Y = (POLY_CONTACT_Y - LICON / 2 - NPC_LICON_ENC,     # the poly-contact band (npc), full cell width
         POLY_CONTACT_Y + LICON / 2 + NPC_LICON_ENC)
NPC_LOW_Y = (POLY_CONTACT_LOW_Y - LICON / 2 - NPC_LICON_ENC, NPC_Y[1])   # band of cells using both rows

# Cells with raised pfets (many independent gates, e.g. the hybrid adder): pfet gates are contacted in two
# rows of their own above a li1 channel over the main row, and the cell's interior keeps nsdm up to
# RAISED_IMPLANT_Y (licon.9 from those contacts); within IMPLANT_EDGE of each side the implant line stays
# at IMPLANT_Y, so neighbours abut as usual.
POLY_CONTACT_HIGH_Y = POLY_CONTACT_Y + LICON + 2 * LI1_SPACE + LI1_WIDTH          # 2.265
POLY_CONTACT_HIGH2_Y = POLY_CONTACT_HIGH_Y + POLY_PAD_HEIGHT + POLY_SPACE         # 2.805
RAISED_IMPLANT_Y = POLY_CONTACT_HIGH2_Y + LICON / 2 + LICON_POLY_PSDM_SPACE       # 3.0
PDIFF_RAISED_BOTTOM = RAISED_IMPLANT_Y + NSDM_PSDM_ENC                             # 3.125
IMPLANT_EDGE = 0.38            # nsd.2 / psd.2 width: the implant line's run at each side
NPC_HIGH_Y = (POLY_CONTACT_HIGH_Y - LICON / 2 - NPC_LICON_ENC, POLY_CONTACT_HIGH2_Y + LICON / 2 + NPC_LICON_ENC)


# ---------------------------------------------------------------- latch-up and taps
LATCHUP_REACH = 15.0           # LU.2 / LU.3: every diffusion within 15 um of a tap contact
WIDEST_CELL_SITES = 24         # the widest cell the library will hold (room for the full adder)
TAP_SITES = 1
MIN_ACCESS_POINTS = 1          # on-grid access points per signal pin: the one the detailed router needs (DRT-0073 without)
ACCESS_ESCAPE_WIRES = 3        # an access point's met1 leads out: a wire this many m1.1 widths long (plus half
                               # a width at its end) from the crossing, along or across the track, keeps m1.2
                               # from other nets (OpenROAD FlexPA: the planar step it judges a via's top by)


def tap_pitch_max():
    """Largest tap-to-tap pitch (tap centre to tap centre, in one row) that keeps LU.2/LU.3.

    A diffusion point lies at most one row height (dy <= ROW_HEIGHT) above or below the tap
    contacts of its own row and, between two taps at pitch P, at most P/2 across from one:
        sqrt((P/2)^2 + ROW_HEIGHT^2) <= LATCHUP_REACH  ->  P <= 2 sqrt(L^2 - H^2).
    A tap can land up to one widest cell away from its ideal spot (it is placed between
    cells), so that width and the tap's own width come off:
        P_max = 2 sqrt(L^2 - H^2) - W_widest - W_tap, rounded down to whole sites.
    """
    ideal = 2 * math.sqrt(LATCHUP_REACH ** 2 - ROW_HEIGHT ** 2)
    slack = (WIDEST_CELL_SITES + TAP_SITES) * SITE_WIDTH
    return math.floor((ideal - slack) / SITE_WIDTH + 1e-9) * SITE_WIDTH


# ---------------------------------------------------------------- kit layers (name: (layer, datatype))
LAYERS = {
    "nwell.drawing": (64, 20), "nwell.pin": (64, 16), "nwell.label": (64, 5),
    "pwell.label": (64, 59), "pwell.pin": (122, 16),
    "diff.drawing": (65, 20), "tap.drawing": (65, 44),
    "poly.drawing": (66, 20), "licon1.drawing": (66, 44),
    "npc.drawing": (95, 20), "nsdm.drawing": (93, 44), "psdm.drawing": (94, 20),
    "li1.drawing": (67, 20), "li1.pin": (67, 16), "li1.label": (67, 5),
    "mcon.drawing": (67, 44),
    "met1.drawing": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5),
    "via.drawing": (68, 44), "met2.drawing": (69, 20), "met2.pin": (69, 16), "met2.label": (69, 5),
    "via2.drawing": (69, 44), "met3.drawing": (70, 20), "met3.pin": (70, 16), "met3.label": (70, 5),
    "via3.drawing": (70, 44), "met4.drawing": (71, 20), "met4.pin": (71, 16), "met4.label": (71, 5),
    "via4.drawing": (71, 44), "met5.drawing": (72, 20), "met5.pin": (72, 16), "met5.label": (72, 5),
    "areaid.standardc": (81, 4),
}

# ---------------------------------------------------------------- the kit this table is for
KIT = "sky130A"
KIT_REFERENCE_LIBRARY = "sky130_fd_sc_hd"
CORNERS = {                     # Liberty corner name: (ngspice lib section, volts, celsius)
    "tt_025C_1v80": ("tt", 1.80, 25.0),
    "ss_100C_1v60": ("ss", 1.60, 100.0),
}


def snap(value):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)
