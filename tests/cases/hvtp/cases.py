# ------------------------------------------------------------------
# cases.py : shape tables for lowtide.layout.check_hvtp
# ------------------------------------------------------------------
"""Cells as (layer, box) tables in nm, with the items of each rule that KLayout must report.

Each case holds one pfet_01v8-like gate (poly over diffusion under psdm)
unless it says otherwise; the gate runs from x = 615 to 765 and from
y = 1590 to 2010, as the CPAL cells' P1 and P2 now stand.
"""

GATE = [("diff", (345, 1590, 1035, 2010)),
        ("poly", (615, 1460, 765, 2140)),
        ("psdm", (220, 1250, 1160, 2570))]

CASES = {
    # hvtp.4: a gate outside hvtp keeps 0.18 from it; KLayout reports a
    # corner as one edge pair for each of its two edges
    "above_limit":     {"shapes": GATE + [("hvtp", (0, 2190, 1380, 2570))], "expect": {"hvtp.4": 0}},
    "above_near":      {"shapes": GATE + [("hvtp", (0, 2185, 1380, 2570))], "expect": {"hvtp.4": 1}},
    "right_limit":     {"shapes": GATE + [("hvtp", (945, 1190, 1380, 2570))], "expect": {"hvtp.4": 0}},
    "right_near":      {"shapes": GATE + [("hvtp", (940, 1190, 1380, 2570))], "expect": {"hvtp.4": 1}},
    "corner_limit":    {"shapes": GATE + [("hvtp", (893, 2138, 1380, 2570))], "expect": {"hvtp.4": 0}},
    "corner_near":     {"shapes": GATE + [("hvtp", (890, 2135, 1380, 2570))], "expect": {"hvtp.4": 2}},
    # hvtp.3: hvtp over a gate encloses it by 0.18
    "enclosed_limit":  {"shapes": GATE + [("hvtp", (0, 1190, 1380, 2190))], "expect": {"hvtp.3": 0}},
    "enclosed_near":   {"shapes": GATE + [("hvtp", (0, 1190, 1380, 2185))], "expect": {"hvtp.3": 1}},
    "enclosed_left":   {"shapes": GATE + [("hvtp", (440, 1190, 1380, 2570))], "expect": {"hvtp.3": 1}},
    # an nfet gate (no psdm) is not a pfet gate
    "nfet_near":       {"shapes": GATE[:2] + [("nsdm", (220, 1250, 1160, 2570)), ("hvtp", (0, 2100, 1380, 2570))],
                        "expect": {"hvtp.4": 0, "hvtp.3": 0}},
}
