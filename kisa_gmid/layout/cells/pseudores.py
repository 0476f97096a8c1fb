import klayout.db as db

from kisa_gmid.layout.guard_ring import guard_ring
from kisa_gmid.layout.pseudores_pair import pseudores_pair
from kisa_gmid.layout.tech import LAYERS, RULES, LayoutError, box, pin, snap

NAME = "lna_pseudores"
FIELDS = ("device", "w", "l", "elements")
# n-well to the inner edge of the p+ guard ring. The ring's p+ implant reaches
# 0.125 um inside that edge and the elements' p+ implant lies 0.055 um inside
# their wells, and the two must be 0.38 um apart.
RING_SPACE = snap(RULES["implant.space"] + RULES["implant.enclose_diff"]
                  - (RULES["nwell.enclose_pdiff"] - RULES["implant.enclose_diff"]))
PIN_LENGTH = 0.5


def block(sizes):
    if not isinstance(sizes, dict) or not isinstance(sizes.get("pseudores"), dict):
        raise LayoutError("sizes have no 'pseudores' block")
    entry = sizes["pseudores"]
    missing = [field for field in FIELDS if field not in entry]
    if missing:
        raise LayoutError(f"pseudores is missing {', '.join(missing)}")
    return entry


def build(layout, sizes):
    entry = block(sizes)
    pair, terminals = pseudores_pair(layout, f"{NAME}_pair", entry["device"], entry["w"], entry["l"],
                                     entry["elements"])

    top = layout.create_cell(NAME)
    top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans()))

    # p+ guard ring at VSS
    wells = pair.dbbox_per_layer(layout.layer(*LAYERS["nwell"]))
    inner = (snap(wells.left - RING_SPACE), snap(wells.bottom - RING_SPACE),
             snap(wells.right + RING_SPACE), snap(wells.top + RING_SPACE))
    outer, metal1_ring = guard_ring(top, *inner, "p")
    bottom_metal = metal1_ring[0]
    middle = snap((bottom_metal[0] + bottom_metal[2]) / 2)
    pin(top, "met1", "VSS", middle - PIN_LENGTH / 2, bottom_metal[1], middle + PIN_LENGTH / 2, bottom_metal[3])

    # stack ends on metal2 out to the cell edge
    for node, landing in terminals["ports"].items():
        if node.endswith("A"):
            stub = (landing[0], outer[1], landing[2], landing[3])
            end = (landing[0], outer[1], landing[2], outer[1] + PIN_LENGTH)
        else:
            stub = (landing[0], landing[1], landing[2], outer[3])
            end = (landing[0], outer[3] - PIN_LENGTH, landing[2], outer[3])
        box(top, "met2", *stub)
        pin(top, "met2", node, *end)
    return top
