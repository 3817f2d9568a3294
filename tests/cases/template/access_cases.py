# ------------------------------------------------------------------
# access_cases.py : cell layouts for the pin access check
# ------------------------------------------------------------------
"""Cell layouts as shape tables in cell-local nm, with the problems each must raise.

Entries of "shapes":
    ("pin", net, layer, box)      pin shape, drawn and recorded as a pin of the layout
    ("wire", net, layer, box)     drawn shape of the net (None for no net)
    ("obs", layer, box)           a shape of no net

Every layout gets VGND and VPWR rails as met1 pins. "signals" lists the pins of
the cell's model; without it they are the nets of the "pin" entries.
"expect" holds one tuple of text fragments per problem; an empty list means pass.
Columns of a 3-site cell: 230, 690, 1150. Tracks: t2 850, t3 1190, t4 1530.
Landing met1 on column 690: x 545 to 835; t2 y 735 to 965, t3 1075 to 1305, t4 1415 to 1645.
"""

# ==================================================================
# Shapes reused below
# ==================================================================

PIN_A       = ("pin", "A", "li1", (605, 765, 775, 1275))       # t2 and t3, exactly
PIN_A_SHORT = ("pin", "A", "li1", (605, 765, 775, 1270))       # t3 landing 5 nm short
PIN_B       = ("pin", "B", "li1", (1065, 765, 1235, 1275))     # t2 and t3 on column 1150
PIN_Y       = ("pin", "Y", "li1", (1065, 765, 1235, 1615))     # t2, t3 and t4
PHI_BAR     = ("pin", "PHI", "li1", (145, 425, 315, 1955))

OBS_NEAR_A_T3 = ("obs", "met1", (400, 1440, 860, 1580))        # 0.135 above A's t3 landing
OBS_NEAR_B_T3 = ("obs", "met1", (1000, 1440, 1380, 1580))      # 0.135 above B's t3 landing
OBS_ON_T4     = ("obs", "met1", (0, 1460, 1380, 1600))         # another net's jumper along t4
Y_ON_T3       = ("wire", "Y", "met1", (400, 1120, 1300, 1260)) # Y's jumper along t3

# ==================================================================
# Cases
# ==================================================================

CASES = {
    # landings on li1
    "two_tracks":           {"shapes": [PIN_A], "expect": []},
    "three_tracks":         {"shapes": [PIN_Y], "expect": []},
    "li1_short_t3":         {"shapes": [PIN_A_SHORT],
                             "expect": [("pin A", "reaches t2 only", "t3 short by 0.005 um at x = 0.690",
                                         "t4 missed at x = 0.690")]},
    "li1_off_track":        {"shapes": [("pin", "A", "li1", (610, 765, 780, 1275))],
                             "expect": [("pin A", "no li1 on a vertical track")]},
    "li1_missing":          {"shapes": [("pin", "A", "met1", (545, 1075, 835, 1305))],
                             "expect": [("pin A", "no li1 in the layout")]},
    "li1_from_pieces":      {"shapes": [("pin", "A", "li1", (605, 765, 775, 1020)),
                                        ("pin", "A", "li1", (605, 1020, 775, 1275))],
                             "expect": []},
    "li1_from_wire":        {"shapes": [("pin", "A", "li1", (605, 765, 775, 1020)),
                                        ("wire", "A", "li1", (605, 1020, 775, 1275))],
                             "expect": []},
    "li1_of_no_net":        {"shapes": [("pin", "A", "li1", (605, 765, 775, 1020)),
                                        ("wire", None, "li1", (605, 1020, 775, 1275))],
                             "expect": [("pin A", "reaches t2 only", "t3 missed at x = 0.690")]},

    # obstructions about the t3 landing, m1.2 at 0.14
    "obs_above_t3_near":    {"shapes": [PIN_A, ("obs", "met1", (400, 1440, 980, 1580))],
                             "expect": [("pin A", "reaches t2 only",
                                         "t3 at x = 0.690 blocked by met1 of no net (0.400, 1.440)-(0.980, 1.580) "
                                         "0.135 um away")]},
    "obs_above_t3_limit":   {"shapes": [PIN_A, ("obs", "met1", (400, 1445, 980, 1585))], "expect": []},
    "obs_beside_t3_near":   {"shapes": [PIN_A, ("obs", "met1", (970, 1100, 1110, 1280))],
                             "expect": [("pin A", "t3 at x = 0.690 blocked", "0.135 um away")]},
    "obs_beside_t3_limit":  {"shapes": [PIN_A, ("obs", "met1", (975, 1100, 1115, 1280))], "expect": []},
    "obs_corner_t3_near":   {"shapes": [PIN_A, ("obs", "met1", (933, 1403, 1073, 1543))],
                             "expect": [("pin A", "t3 at x = 0.690 blocked", "0.139 um away")]},
    "obs_corner_t3_clear":  {"shapes": [PIN_A, ("obs", "met1", (935, 1405, 1075, 1545))], "expect": []},
    "obs_across_t3":        {"shapes": [PIN_A, ("obs", "met1", (0, 1120, 1380, 1260))],
                             "expect": [("pin A", "reaches t2 only", "(0.000, 1.120)-(1.380, 1.260) overlapping")]},
    "obs_touching_t3":      {"shapes": [PIN_A, ("obs", "met1", (835, 1200, 975, 1400))],
                             "expect": [("pin A", "t3 at x = 0.690 blocked", "touching")]},
    "obs_across_t2_t3":     {"shapes": [PIN_A, ("obs", "met1", (0, 800, 1380, 1260))],
                             "expect": [("pin A", "reaches no access track", "t2 at x = 0.690 blocked",
                                         "t3 at x = 0.690 blocked", "t4 missed")]},
    "obs_on_t4_spares_t3":  {"shapes": [PIN_A, OBS_ON_T4], "expect": []},
    "obs_on_t4_takes_one":  {"shapes": [PIN_Y, OBS_ON_T4], "expect": []},
    "obs_on_other_layers":  {"shapes": [PIN_A, ("obs", "met2", (0, 1120, 1380, 1260)),
                                        ("obs", "li1", (400, 1000, 560, 1300))],
                             "expect": []},

    # met1 of the pin's own net, of other nets and of no net
    "own_met1_on_t3":       {"shapes": [PIN_A, ("wire", "A", "met1", (400, 1120, 1380, 1260))], "expect": []},
    "own_met1_pad_on_t2":   {"shapes": [PIN_A, ("pin", "A", "met1", (545, 735, 835, 965))], "expect": []},
    "other_net_met1_t3":    {"shapes": [PIN_A, PIN_Y, Y_ON_T3],
                             "expect": [("pin A", "reaches t2 only", "met1 of Y (0.400, 1.120)-(1.300, 1.260)",
                                         "overlapping")]},
    "other_net_met1_first": {"shapes": [PIN_Y, Y_ON_T3, PIN_A],
                             "expect": [("pin A", "reaches t2 only", "met1 of Y")]},
    "no_net_met1_t3":       {"shapes": [PIN_A, ("wire", None, "met1", (400, 1440, 980, 1580))],
                             "expect": [("pin A", "reaches t2 only", "met1 of no net", "0.135 um away")]},
    "supply_met1_t3":       {"shapes": [PIN_A, ("wire", "VPWR", "met1", (400, 1445, 980, 1585)),
                                        ("wire", "VGND", "met1", (400, 1440, 980, 1580))],
                             "expect": [("pin A", "reaches t2 only", "met1 of VGND", "0.135 um away")]},
    "phase_pad_beside_t3":  {"shapes": [PHI_BAR, ("pin", "PHI", "met1", (575, 1075, 905, 1305)),
                                        PIN_Y, OBS_ON_T4],
                             "expect": [("pin Y", "reaches t2 only",
                                         "t3 at x = 1.150 blocked by met1 of PHI", "0.100 um away",
                                         "t4 at x = 1.150 blocked by met1 of no net")]},
    "other_net_met2":       {"shapes": [PIN_A, PIN_Y, ("wire", "Y", "met2", (400, 1120, 1300, 1260))],
                             "expect": []},

    # one good pin, one bad, both orders
    "pins_b_bad_first":     {"shapes": [PIN_B, PIN_A, OBS_NEAR_B_T3], "expect": [("pin B", "0.135 um away")]},
    "pins_b_bad_last":      {"shapes": [PIN_A, PIN_B, OBS_NEAR_B_T3], "expect": [("pin B", "0.135 um away")]},
    "pins_a_bad_first":     {"shapes": [PIN_A, PIN_B, OBS_NEAR_A_T3], "expect": [("pin A", "0.135 um away")]},
    "pins_a_bad_last":      {"shapes": [PIN_B, PIN_A, OBS_NEAR_A_T3], "expect": [("pin A", "0.135 um away")]},

    # pins left out of the rule
    "phase_not_checked":    {"shapes": [PHI_BAR, PIN_A, ("obs", "met1", (0, 700, 380, 1650))], "expect": []},
    "supplies_only":        {"shapes": [], "expect": []},

    # pins against the cell's model
    "model_pin_missing":    {"signals": ["A", "Y"], "shapes": [PIN_A],
                             "expect": [("pin Y", "not a pin of the layout")]},
    "model_phase_missing":  {"signals": ["A", "PHI"], "shapes": [PIN_A],
                             "expect": [("pin PHI", "not a pin of the layout")]},
    "layout_pin_extra":     {"signals": ["A"], "shapes": [PIN_A, PIN_Y],
                             "expect": [("pin Y", "no pin Y in the cell's model")]},
    "logic_without_pins":   {"signals": ["A", "Y"], "shapes": [],
                             "expect": [("pin A", "not a pin of the layout"), ("pin Y", "not a pin of the layout")]},
}
