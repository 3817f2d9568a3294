# ------------------------------------------------------------------
# tech.py : SKY130 layers and device rules for lowtide
# ------------------------------------------------------------------
"""SKY130 layer numbers and the rule values that the generators draw to, in nm."""

# ==================================================================
# GDS layers (layer, datatype)
# ==================================================================

LAYERS = {
    "nwell":    {"drawing": (64, 20), "pin": (64, 16), "label": (64, 5)},
    "pwell":    {"pin": (122, 16), "label": (64, 59)},
    "diff":     {"drawing": (65, 20)},
    "tap":      {"drawing": (65, 44)},
    "poly":     {"drawing": (66, 20)},
    "licon1":   {"drawing": (66, 44)},
    "li1":      {"drawing": (67, 20), "pin": (67, 16), "label": (67, 5)},
    "mcon":     {"drawing": (67, 44)},
    "met1":     {"drawing": (68, 20), "pin": (68, 16), "label": (68, 5)},
    "via":      {"drawing": (68, 44)},
    "met2":     {"drawing": (69, 20), "pin": (69, 16), "label": (69, 5)},
    "nsdm":     {"drawing": (93, 44)},
    "psdm":     {"drawing": (94, 20)},
    "npc":      {"drawing": (95, 20)},
    "hvtp":     {"drawing": (78, 44)},
    "lvtn":     {"drawing": (125, 44)},
    "areaid":   {"standardc": (81, 4)},
    "prBoundary": {"drawing": (235, 4)},
}

# LEF names of the routing layers that carry pins and obstructions
LEF_LAYER = {"li1": "li1", "met1": "met1", "met2": "met2", "nwell": "nwell", "pwell": "pwell"}


def gds_number(layer, purpose="drawing"):
    try:
        return LAYERS[layer][purpose]
    except KeyError:
        raise KeyError(f"no GDS number for layer {layer}/{purpose}") from None


# ==================================================================
# Rule values (nm)
# ==================================================================

GRID = 5

GATE_LENGTH = 150
POLY_WIDTH = 150
POLY_SPACE = 210             # poly.2
POLY_ENDCAP = 130            # poly.8, poly past diffusion
POLY_DIFF_SPACE = 75         # poly.4

DIFF_SPACE = 270             # difftap.3
DIFF_MIN_WIDTH = 420         # narrowest transistor

CONTACT = 170                # licon1 and mcon
LICON_SPACE = 170            # licon.2
LICON_GATE_SPACE = 55        # licon.11, diffusion contact to gate
LICON_DIFF_ENCLOSURE = 40    # licon.5a
LICON_DIFF_END = 60          # licon.5c, in one direction
LICON_TAP_END = 120          # licon.7, in one direction
LICON_POLY_ENCLOSURE = 50    # licon.8
LICON_POLY_END = 80          # licon.8a, in one direction
POLY_LICON_DIFF_SPACE = 190  # licon.14
POLY_LICON_PDIFF_SPACE = 235 # licon.9 with psdm.5a
NPC_ENCLOSURE = 100          # npc enclosure of a poly contact
NPC_SPACE = 270              # npc.2
LICON_NPC_SPACE = 90         # licon.4, diffusion contact to npc

LI_WIDTH = 170               # li.1
LI_SPACE = 170               # li.3
LI_LICON_END = 80            # li.5, on two opposite edges
LI_MIN_AREA = 56100          # li.6, nm2

MCON_SPACE = 190             # ct.2
MET1_WIDTH = 140             # m1.1
MET1_SPACE = 140             # m1.2
MET1_MCON_ENCLOSURE = 30     # m1.4
MET1_MCON_END = 60           # m1.5, on two opposite edges
MET1_MIN_AREA = 83000        # m1.6, nm2

LVTN_GATE_ENCLOSURE = 180    # lvtn.4b
LVTN_HVTP_SPACE = 380        # lvtn.9
IMPLANT_ENCLOSURE = 125      # nsd.5a and psd.5a
IMPLANT_WIDTH = 380          # nsd.1 and psd.1

CONTACTED_PITCH = GATE_LENGTH + 2 * LICON_GATE_SPACE + CONTACT    # 430
DIFF_END = CONTACT // 2 + LICON_DIFF_ENCLOSURE                    # 125, contact centre to diffusion end

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
