import klayout.db as db

from kisa_gmid.layout.guard_ring import guard_ring
from kisa_gmid.layout.pseudores_pair import pseudores_pair
from kisa_gmid.layout.tech import LAYERS, RULES, LayoutError, box, pin, snap

NAME = "lna_pseudores"
BLOCK = "pseudores"
FIELDS = ("device", "w", "l", "elements")
# n-well to the inner edge of the p+ guard ring. The ring's p+ implant reaches
# 0.125 um inside that edge and the elements' p+ implant lies 0.055 um inside
# their wells, and the two must be 0.38 um apart.
RING_SPACE = snap(RULES["implant.space"] + RULES["implant.enclose_diff"]
                  - (RULES["nwell.enclose_pdiff"] - RULES["implant.enclose_diff"]))
PIN_LENGTH = 0.5


def block(sizes, name=BLOCK):
    if not isinstance(sizes, dict) or not isinstance(sizes.get(name), dict):
        raise LayoutError(f"sizes have no {name!r} block")
    entry = sizes[name]
    missing = [field for field in FIELDS if field not in entry]
    if missing:
        raise LayoutError(f"{name} is missing {', '.join(missing)}")
    return entry


def stacks(layout, name, entry, connection):
    """The two stacks in a p+ guard ring on VSS, their ends on metal2 at the cell edge.

    A ends leave at the bottom, B ends at the top. Returns the top cell, the
    pair's terminals and the outer edge of the ring with its metal1 sides.
    """
    pair, terminals = pseudores_pair(layout, f"{name}_pair", entry["device"], entry["w"], entry["l"],
                                     entry["elements"], connection)

    top = layout.create_cell(name)
    top.insert(db.DCellInstArray(pair.cell_index(), db.DTrans()))

    # p+ guard ring at VSS
    wells = pair.dbbox_per_layer(layout.layer(*LAYERS["nwell"]))
    inner = (snap(wells.left - RING_SPACE), snap(wells.bottom - RING_SPACE),
             snap(wells.right + RING_SPACE), snap(wells.top + RING_SPACE))
    outer, metal1_ring = guard_ring(top, *inner, "p")
    left_metal = metal1_ring[2]
    middle = snap((left_metal[1] + left_metal[3]) / 2)
    pin(top, "met1", "VSS", left_metal[0], middle - PIN_LENGTH / 2, left_metal[2], middle + PIN_LENGTH / 2)

    # stack ends on metal2 out to the cell edge
    for node, landing in terminals["ports"].items():
        if node.endswith("A"):
            edge_pin(top, "bottom", node, landing, outer)
        else:
            edge_pin(top, "top", node, landing, outer)
    return top, terminals, outer, metal1_ring


def edge_pin(top, side, net, rect, outer):
    """Carry a metal2 rectangle straight down or up to the cell edge and label its end there."""
    if side == "bottom":
        stub = (rect[0], outer[1], rect[2], rect[3])
        end = (rect[0], outer[1], rect[2], outer[1] + PIN_LENGTH)
    else:
        stub = (rect[0], rect[1], rect[2], outer[3])
        end = (rect[0], outer[3] - PIN_LENGTH, rect[2], outer[3])
    box(top, "met2", *stub)
    pin(top, "met2", net, *end)


def build(layout, sizes):
    entry = block(sizes)
    top, terminals, outer, _ = stacks(layout, NAME, entry, "gate")

    # gate line to the bottom edge, well line to the top edge
    edge_pin(top, "bottom", "G", terminals["gate_line"], outer)
    edge_pin(top, "top", "W", terminals["well_line"], outer)
    return top
