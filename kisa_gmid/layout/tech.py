# Rule values are in micrometres; the names in comments are the identifiers
# of the SKY130 periphery rules.

import klayout.db as db

DBU = 0.001

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}

# label and pin purposes, by drawing layer
LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}
PINS = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}

RULES = {
    "nwell.width": 0.84,
    "nwell.space": 1.27,  # nwell.2a
    "nwell.enclose_pdiff": 0.18,  # difftap.8
    "nwell.enclose_ntap": 0.18,  # difftap.10
    "nwell.space_ndiff": 0.34,  # difftap.9
    "nwell.space_ptap": 0.13,  # difftap.11
    "diff.width": 0.15,
    "diff.space": 0.27,  # difftap.3
    "tap.space_diff": 0.13,  # difftap.4 across a well edge
    "mos.width_min": 0.42,
    "poly.width": 0.15,
    "poly.space": 0.21,  # poly.2
    "poly.space_diff": 0.075,  # poly.4
    "poly.endcap": 0.13,  # poly.8
    "poly.space_tap": 0.055,  # poly.5
    "diff.extend_gate": 0.25,  # poly.7
    "licon.size": 0.17,
    "licon.space": 0.17,  # licon.2
    "licon.diff_enclose": 0.04,  # licon.5a
    "licon.diff_enclose_end": 0.06,  # licon.5c
    "licon.tap_enclose_end": 0.12,  # licon.7
    "licon.poly_enclose": 0.05,  # licon.8
    "licon.poly_enclose_end": 0.08,  # licon.8a
    "licon.space_gate": 0.055,  # licon.11
    "licon.poly_space_pdiff": 0.235,  # licon.9 with psdm.5a
    "npc.enclose_licon": 0.1,  # licon.13
    "implant.enclose_diff": 0.125,  # nsd.5a and psd.5a
    "implant.width": 0.38,
    "implant.space": 0.38,
    "li.width": 0.17,
    "li.space": 0.17,
    "li.enclose_end": 0.08,  # li.5
    "li.area": 0.0561,
    "mcon.size": 0.17,
    "mcon.space": 0.19,
    "met1.enclose_mcon": 0.03,  # m1.4
    "met1.enclose_mcon_end": 0.06,  # m1.5
    "met1.width": 0.14,
    "met1.space": 0.14,
    "met1.area": 0.083,
    "via1.size": 0.15,
    "via1.space": 0.17,
    "via1.enclose": 0.055,  # via.4a and m2.4
    "via1.enclose_end": 0.085,  # via.5a and m2.5
    "met2.width": 0.14,
    "met2.space": 0.14,
    "met2.area": 0.0676,
    "via2.size": 0.2,
    "via2.space": 0.2,
    "via2.met2_enclose": 0.04,
    "via2.met2_enclose_end": 0.085,
    "via2.met3_enclose": 0.065,
    "met3.width": 0.3,
    "met3.space": 0.3,
    "via3.size": 0.2,
    "via3.space": 0.2,
    "via3.met3_enclose": 0.06,
    "via3.met3_enclose_end": 0.09,
    "via3.met4_enclose": 0.065,
    "met4.width": 0.3,
    "met4.space": 0.3,
    "via4.size": 0.8,
    "via4.space": 0.8,
    "via4.met4_enclose": 0.19,
    "via4.met5_enclose": 0.31,
    "met5.width": 1.6,
    "met5.space": 1.6,
    "capm.width": 1.0,
    "capm.space": 0.84,  # capm.2a
    "capm.met3_enclose": 0.14,  # capm.3
    "capm.enclose_via3": 0.14,  # capm.4
    "capm.space_via3": 0.14,  # capm.5
    "capm.space_met3": 1.34,  # capm.11, unrelated metal3
}

DEVICES = {
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "well": "nwell", "implant": "psdm",
                  "tap_implant": "nsdm", "min_l": 0.15, "min_w": 0.42},
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "well": None, "implant": "nsdm",
                  "tap_implant": "psdm", "min_l": 0.15, "min_w": 0.42},
}

MIM_UNIT = "cap_mim_m3_1"


class LayoutError(ValueError):
    pass


def device(name):
    if name not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise LayoutError(f"unknown device {name!r}; this kit has {known}")
    return DEVICES[name]


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


def layer(layout, name):
    if name in LAYERS:
        return layout.layer(*LAYERS[name])
    raise LayoutError(f"unknown layer {name!r}")


def box(cell, name, x1, y1, x2, y2):
    """Draw a rectangle, corners in micrometres, snapped to the 5 nm grid."""
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    if x2 - x1 <= 0 or y2 - y1 <= 0:
        raise LayoutError(f"empty {name} box at {x1}, {y1}")
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def cut_array(cell, name, x1, y1, x2, y2, size, space):
    """Fill a region with as many square cuts as fit, centred in it.

    Returns the rectangle that the cuts cover.
    """
    count_x = int((x2 - x1 + space + 1e-9) // (size + space))
    count_y = int((y2 - y1 + space + 1e-9) // (size + space))
    if count_x < 1 or count_y < 1:
        raise LayoutError(f"no {name} cut fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    pitch = size + space
    start_x = snap((x1 + x2) / 2 - (count_x * pitch - space) / 2)
    start_y = snap((y1 + y2) / 2 - (count_y * pitch - space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * pitch
            y = start_y + j * pitch
            box(cell, name, x, y, x + size, y + size)
    return (start_x, start_y, snap(start_x + count_x * pitch - space), snap(start_y + count_y * pitch - space))


def pin(cell, metal, net, x1, y1, x2, y2):
    """Label a port on metal: the pin shape and its text, in this cell."""
    layout = cell.layout()
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(layout.layer(*PINS[metal])).insert(db.DBox(x1, y1, x2, y2))
    centre = db.DPoint((x1 + x2) / 2, (y1 + y2) / 2)
    text = db.DText(net, db.DTrans(centre))
    cell.shapes(layout.layer(*LABELS[metal])).insert(text)


METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut between each metal and the one above, with the enclosures of the lower
# and upper metal (all sides) and the size and space of the cut
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.03),
    "met1": ("via1", 0.15, 0.17, 0.055, 0.055),
    "met2": ("via2", 0.2, 0.2, 0.04, 0.065),
    "met3": ("via3", 0.2, 0.2, 0.06, 0.065),
    "met4": ("via4", 0.8, 0.8, 0.19, 0.31),
}

# end enclosures on the two ends of the long side, where they exceed the
# all-round value (m1.5, via.5a, m2.5, via2.4a, via3.5)
CUT_END = {
    "li": (0.0, 0.06),
    "met1": (0.085, 0.085),
    "met2": (0.085, 0.065),
    "met3": (0.09, 0.065),
    "met4": (0.19, 0.31),
}


def via_stack(cell, x1, y1, x2, y2, bottom, top):
    """Connect metal `bottom` to metal `top` over a rectangle.

    The metal of every level is drawn over the whole rectangle, grown where
    a cut needs more enclosure; cuts fill the rectangle.
    """
    low = METALS.index(bottom)
    high = METALS.index(top)
    if high <= low:
        raise LayoutError(f"via stack from {bottom} to {top}")
    for level in range(low, high):
        metal = METALS[level]
        cut, size, space, enclose_low, enclose_high = CUTS[metal]
        end_low, end_high = CUT_END[metal]
        inset_x = max(enclose_low, enclose_high, end_low, end_high)
        inset_y = max(enclose_low, enclose_high)
        cut_array(cell, cut, x1 + inset_x, y1 + inset_y, x2 - inset_x, y2 - inset_y, size, space)
    for level in range(low, high + 1):
        box(cell, METALS[level], x1, y1, x2, y2)
