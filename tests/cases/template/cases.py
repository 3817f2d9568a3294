# ------------------------------------------------------------------
# cases.py : row template cases for template_rules
# ------------------------------------------------------------------
"""Cells as shape tables in cell-local nm, with the problems each must raise.

Entries of "shapes":
    ("pin", layer, net, box)          drawing, pin shape and a label at its centre
    ("rect", layer, purpose, box)
    ("label", layer, net, (x, y))     label on the layer's label purpose
    ("child", (dx, dy), [entries])    entries in a subcell placed at (dx, dy)

Every cell gets both rails with their VGND and VPWR pins unless "rails" is False.
"pins" lists the signal pins of the cell's model; without it they are the nets
of the "pin" and "label" entries other than the supplies.
"expect" holds one tuple of text fragments per problem; an empty list means pass.
Columns of a 3-site cell: 230, 690, 1150. Tracks: t1 510, t2 850, t3 1190, t4 1530, t5 1870.
"""

# ==================================================================
# Shapes reused below
# ==================================================================

PIN_A       = ("pin", "li1", "A", (605, 765, 775, 1275))        # t2 and t3, exactly
PIN_Y       = ("pin", "li1", "Y", (1065, 765, 1235, 1615))      # t2, t3 and t4
PIN_A_SHORT = ("pin", "li1", "A", (605, 765, 775, 1270))        # t3 landing 5 nm short
PIN_B       = ("pin", "li1", "B", (1065, 765, 1235, 1275))
PIN_B_SHORT = ("pin", "li1", "B", (1065, 765, 1235, 1270))
PHI_BAR     = ("pin", "li1", "PHI", (145, 425, 315, 1955))      # t1 and t5, exactly

# bar A with a 0.05 and a 0.03 hole in its t3 landing, the wide one left, then mirrored about x = 0.69
HOLES_WIDE_LEFT  = [(605, 765, 775, 1165), (605, 1215, 775, 1275), (605, 1165, 615, 1215), (665, 1165, 705, 1215),
                    (735, 1165, 775, 1215), (705, 1165, 735, 1175), (705, 1205, 735, 1215)]
HOLES_WIDE_RIGHT = [(1380 - x1, y0, 1380 - x0, y1) for x0, y0, x1, y1 in HOLES_WIDE_LEFT]

MET1_T1_FAR  = ("rect", "met1", "drawing", (400, 720, 980, 860))     # 0.21 above t1


def pfet(gate_x, top=2010, width=420):
    """A pfet_01v8 with its gate from gate_x, 0.15 long, and its diffusion's top edge at top."""
    return [("rect", "diff", "drawing", (gate_x - 270, top - width, gate_x + 420, top)),
            ("rect", "poly", "drawing", (gate_x, top - width - 130, gate_x + 150, top + 130)),
            ("rect", "psdm", "drawing", (0, 1250, 1380, 2570))]


HVTP_WELL = ("rect", "hvtp", "drawing", (0, 1190, 1380, 2570))   # a static cell's hvtp over its n-well
PSDM_WIDE = ("rect", "psdm", "drawing", (0, 1250, 2760, 2570))   # psdm over a 6-site cell
MET1_T1_NEAR = ("rect", "met1", "drawing", (400, 715, 980, 855))     # 0.205 above t1

# ==================================================================
# Cases
# ==================================================================

CASES = {
    # clean cells
    "signal_clean":        {"shapes": [PIN_A, PIN_Y], "expect": []},
    "phase_clean":         {"sites": 4,
                            "shapes": [PHI_BAR, PIN_A, PIN_Y,
                                       ("rect", "met1", "drawing", (560, 1120, 1280, 1260))],
                            "expect": []},
    "rails_only":          {"shapes": [], "expect": []},

    # signal landings
    "landing_exact_t3":    {"shapes": [PIN_A], "expect": []},
    "landing_short_t3":    {"shapes": [PIN_A_SHORT],
                            "expect": [("pin A", "lands on 1 of", "t3 short by 0.005 um", "t4 missed")]},
    "landing_short_t2":    {"shapes": [("pin", "li1", "A", (605, 770, 775, 1615))], "expect": []},
    "landing_one_track":   {"shapes": [("pin", "li1", "A", (605, 765, 775, 935))],
                            "expect": [("pin A", "t3 missed", "t4 missed")]},
    "landing_narrow":      {"shapes": [("pin", "li1", "A", (610, 765, 770, 1275))],
                            "expect": [("pin A", "lands on 0 of", "t2 short by 0.005 um",
                                        "t3 short by 0.005 um")]},
    "pin_off_track":       {"shapes": [("pin", "li1", "A", (610, 765, 780, 1275))],
                            "expect": [("pin A", "0.005 um off vertical track x = 0.690")]},
    "pin_off_track_left":  {"shapes": [("pin", "li1", "A", (600, 765, 770, 1275))],
                            "expect": [("pin A", "0.005 um off vertical track x = 0.690")]},
    "pins_b_bad_first":    {"shapes": [PIN_B_SHORT, PIN_A], "expect": [("pin B", "t3 short by 0.005 um")]},
    "pins_b_bad_last":     {"shapes": [PIN_A, PIN_B_SHORT], "expect": [("pin B", "t3 short by 0.005 um")]},
    "pins_a_bad_first":    {"shapes": [PIN_B, PIN_A_SHORT], "expect": [("pin A", "t3 short by 0.005 um")]},
    "pins_a_bad_last":     {"shapes": [PIN_A_SHORT, PIN_B], "expect": [("pin A", "t3 short by 0.005 um")]},
    "short_more_in_y":     {"shapes": [("pin", "li1", "A", (610, 765, 770, 1265))],
                            "expect": [("pin A", "lands on 0 of", "t2 short by 0.005 um", "t3 short by 0.010 um")]},
    "short_more_in_x":     {"shapes": [("pin", "li1", "A", (615, 765, 765, 1270))],
                            "expect": [("pin A", "lands on 0 of", "t2 short by 0.010 um", "t3 short by 0.010 um")]},
    "hole_in_t3_landing":  {"shapes": [("rect", "li1", "drawing", (605, 765, 775, 1275)),
                                       ("rect", "li1", "pin", (605, 765, 775, 1165)),
                                       ("rect", "li1", "pin", (605, 1215, 775, 1275)),
                                       ("rect", "li1", "pin", (605, 1165, 665, 1215)),
                                       ("rect", "li1", "pin", (715, 1165, 775, 1215)),
                                       ("label", "li1", "A", (690, 900))],
                            "expect": [("pin A", "lands on 1 of", "t3 short by 0.050 um", "t4 missed")]},
    "holes_wide_left":     {"shapes": [("rect", "li1", "pin", box) for box in HOLES_WIDE_LEFT]
                                      + [("label", "li1", "A", (690, 900))],
                            "expect": [("pin A", "lands on 1 of", "t3 short by 0.050 um", "t4 missed")]},
    "holes_wide_right":    {"shapes": [("rect", "li1", "pin", box) for box in HOLES_WIDE_RIGHT]
                                      + [("label", "li1", "A", (690, 900))],
                            "expect": [("pin A", "lands on 1 of", "t3 short by 0.050 um", "t4 missed")]},

    # pin shapes and labels
    "label_without_pin":   {"shapes": [("rect", "li1", "drawing", (605, 765, 775, 1275)),
                                       ("label", "li1", "A", (690, 1020))],
                            "expect": [("pin A", "on no li1 pin shape")]},
    "signal_on_met1":      {"shapes": [("pin", "met1", "A", (560, 1120, 820, 1260))],
                            "expect": [("pin A", "labelled on met1")]},
    "pin_split":           {"shapes": [("pin", "li1", "A", (605, 765, 775, 935)),
                                       ("pin", "li1", "A", (605, 1105, 775, 1275))],
                            "expect": [("pin A", "2 separate li1 pin shapes")]},
    "pin_in_pieces":       {"shapes": [("pin", "li1", "A", (605, 765, 775, 1020)),
                                       ("rect", "li1", "pin", (605, 1020, 775, 1275))],
                            "expect": []},
    "pins_touching":       {"shapes": [PIN_A, ("pin", "li1", "B", (775, 765, 945, 1275))],
                            "expect": [("pins A and B share one li1 pin shape (0.605, 0.765)-(0.945, 1.275)",),
                                       ("pin A", "off vertical track"), ("pin B", "off vertical track")]},
    "label_missing":       {"pins": ["A", "Y"], "shapes": [PIN_A], "expect": [("pin Y", "no label in the layout")]},
    "phase_label_missing": {"pins": ["A", "PHI"], "shapes": [PIN_A], "expect": [("PHI", "no label in the layout")]},
    "logic_no_labels":     {"pins": ["A", "Y"], "shapes": [],
                            "expect": [("pin A", "no label in the layout"), ("pin Y", "no label in the layout")]},
    "label_not_in_model":  {"pins": ["A"], "shapes": [PIN_A, PIN_Y],
                            "expect": [("label Y", "no pin Y in the cell's model")]},
    "label_without_logic": {"pins": [], "shapes": [PIN_A], "expect": [("label A", "no pin A in the cell's model")]},
    "no_pins":             {"rails": False,
                            "shapes": [("rect", "met1", "drawing", (0, -240, 1380, 240)),
                                       ("rect", "met1", "drawing", (0, 2140, 1380, 2620))],
                            "expect": [("no pin labels",)]},

    # PHI bar
    "phase_misses_t5":     {"sites": 4, "shapes": [("pin", "li1", "PHI", (145, 425, 315, 1950)), PIN_A],
                            "expect": [("PHI", "phi2 landing t5 short by 0.005 um")]},
    "phase_misses_t1":     {"sites": 4, "shapes": [("pin", "li1", "PHI", (145, 430, 315, 1955)), PIN_A],
                            "expect": [("PHI", "phi1 landing t1 short by 0.005 um")]},
    "phase_off_track":     {"sites": 4, "shapes": [("pin", "li1", "PHI", (150, 425, 320, 1955)), PIN_A],
                            "expect": [("PHI", "0.005 um off vertical track x = 0.230")]},
    "phase_two_bars":      {"sites": 4,
                            "shapes": [PHI_BAR, ("pin", "li1", "PHI", (1525, 425, 1695, 1955))],
                            "expect": [("PHI", "2 separate li1 pin shapes")]},

    # phase strap keep-out, t1 at 510 and t5 at 1870
    "t1_above_near":       {"shapes": [MET1_T1_NEAR], "expect": [("met1 (0.400, 0.715)", "0.205 um", "t1")]},
    "t1_above_limit":      {"shapes": [MET1_T1_FAR], "expect": []},
    "t1_below_near":       {"shapes": [("rect", "met1", "drawing", (400, 165, 980, 305))],
                            "expect": [("0.205 um", "t1", "phi1")]},
    "t1_below_limit":      {"shapes": [("rect", "met1", "drawing", (400, 160, 980, 300))], "expect": []},
    "t5_below_near":       {"shapes": [("rect", "met1", "drawing", (400, 1525, 980, 1665))],
                            "expect": [("0.205 um", "t5", "phi2")]},
    "t5_below_limit":      {"shapes": [("rect", "met1", "drawing", (400, 1520, 980, 1660))], "expect": []},
    "t5_above_near":       {"shapes": [("rect", "met1", "drawing", (400, 2075, 980, 2215))],
                            "expect": [("0.205 um", "t5", "phi2")]},
    "t5_above_limit":      {"shapes": [("rect", "met1", "drawing", (400, 2080, 980, 2220))], "expect": []},
    "t1_crossed":          {"shapes": [("rect", "met1", "drawing", (400, 440, 980, 580))],
                            "expect": [("crosses the t1 centre line",)]},
    "t1_touched":          {"shapes": [("rect", "met1", "drawing", (400, 370, 980, 510))],
                            "expect": [("crosses the t1 centre line",)]},
    "t1_t5_spanned":       {"shapes": [("rect", "met1", "drawing", (400, 300, 540, 2100))],
                            "expect": [("crosses the t1",), ("crosses the t5",)]},
    "keepout_limits_both": {"shapes": [("rect", "met1", "drawing", (560, 720, 1280, 1660))], "expect": []},
    "keepout_met1_pin":    {"shapes": [("rect", "met1", "pin", (400, 1525, 980, 1665))],
                            "expect": [("met1 pin", "0.205 um", "t5")]},
    "shapes_bad_first":    {"shapes": [MET1_T1_NEAR, ("rect", "met1", "drawing", (400, 1100, 980, 1240))],
                            "expect": [("0.715", "0.205 um", "t1")]},
    "shapes_bad_last":     {"shapes": [("rect", "met1", "drawing", (400, 1100, 980, 1240)), MET1_T1_NEAR],
                            "expect": [("0.715", "0.205 um", "t1")]},
    "rail_tab":            {"shapes": [("rect", "met1", "drawing", (400, 0, 540, 305))],
                            "expect": [("0.205 um", "t1")]},

    # pfet gates outside hvtp: top at most 2.01, 0.18 from the sides and from
    # the cell's own hvtp (hvtp.4); gate from x = 615 in a 3-site cell unless moved
    "pfet_top_limit":      {"shapes": pfet(615), "expect": []},
    "pfet_top_over":       {"shapes": pfet(615, top=2015),
                            "expect": [("pfet gate outside hvtp (0.615, 1.595)-(0.765, 2.015)",
                                        "0.005 um above y = 2.010", "hvtp.4")]},
    "pfet_left_limit":     {"shapes": pfet(180), "expect": []},
    "pfet_left_near":      {"shapes": pfet(175), "expect": [("0.175 um from the left side", "hvtp.4")]},
    "pfet_right_limit":    {"shapes": pfet(1050), "expect": []},
    "pfet_right_near":     {"shapes": pfet(1055), "expect": [("0.175 um from the right side", "hvtp.4")]},
    "pfet_both_near":      {"sites": 1, "shapes": [("rect", "diff", "drawing", (0, 1590, 460, 2010)),
                                                   ("rect", "poly", "drawing", (160, 1460, 310, 2140)),
                                                   ("rect", "psdm", "drawing", (0, 1250, 460, 2570))],
                            "expect": [("0.160 um from the left side",), ("0.150 um from the right side",)]},
    "pfet_hvt_covered":    {"shapes": pfet(615, top=2145) + [HVTP_WELL], "expect": []},
    "pfet_own_hvtp_limit": {"shapes": pfet(615) + [("rect", "hvtp", "drawing", (945, 1190, 1380, 2570))],
                            "expect": []},
    "pfet_own_hvtp_near":  {"shapes": pfet(615) + [("rect", "hvtp", "drawing", (940, 1190, 1380, 2570))],
                            "expect": [("within 0.180 um of the cell's own hvtp", "hvtp.4")]},
    "pfets_bad_first":     {"sites": 6, "shapes": pfet(615, top=2015) + pfet(2000)[:2] + [PSDM_WIDE],
                            "expect": [("(0.615, 1.595)-(0.765, 2.015)", "0.005 um above")]},
    "pfets_bad_last":      {"sites": 6, "shapes": pfet(615) + pfet(2000, top=2015)[:2] + [PSDM_WIDE],
                            "expect": [("(2.000, 1.595)-(2.150, 2.015)", "0.005 um above")]},
    "pfet_no_rails":       {"rails": False,
                            "shapes": pfet(615) + [PIN_A],
                            "expect": [("pfet gates but no cell boundary or rails",)]},

    # hierarchy, flattened before checking
    "child_met1_near":     {"shapes": [("child", (0, 715), [("rect", "met1", "drawing", (400, 0, 980, 140))])],
                            "expect": [("met1 (0.400, 0.715)", "0.205 um", "t1")]},
    "child_pin_clean":     {"shapes": [("child", (460, 0), [("pin", "li1", "A", (145, 765, 315, 1275))])],
                            "expect": []},
    "child_pin_shifted":   {"shapes": [("child", (5, 0), [PIN_A])],
                            "expect": [("pin A", "0.005 um off vertical track")]},
}
