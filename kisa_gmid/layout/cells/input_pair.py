import klayout.db as db

from kisa_gmid.layout import centroid_pair as pair
from kisa_gmid.layout.guard_ring import guard_ring
from kisa_gmid.layout.mos_array import instance
from kisa_gmid.layout.tech import LayoutError, box, pin, snap

NAME = "lna_input_pair"
FIELDS = ("device", "w", "l", "fingers")
RING_GAP = 0.4
PIN_LENGTH = 1.0
NETS = {"GA": "GP", "GB": "GN", "DA": "DP", "DB": "DN"}


def check(sizes):
    if not isinstance(sizes, dict) or not isinstance(sizes.get("input_pair"), dict):
        raise LayoutError("sizes have no input_pair block")
    entry = sizes["input_pair"]
    for field in FIELDS:
        if field not in entry:
            raise LayoutError(f"input_pair.{field} is missing")
    if not isinstance(entry["device"], str):
        raise LayoutError(f"input_pair.device must be a name, not {entry['device']!r}")
    try:
        return pair.check(entry["device"], entry["w"], entry["l"], entry["fingers"])
    except LayoutError as error:
        raise LayoutError(f"input_pair: {error}") from None


def middle_piece(rect, length):
    """A piece of a strap about its middle, along its longer side."""
    x1, y1, x2, y2 = rect
    if y2 - y1 >= x2 - x1:
        y = (y1 + y2) / 2
        return (x1, snap(y - length / 2), x2, snap(y + length / 2))
    x = (x1 + x2) / 2
    return (snap(x - length / 2), y1, snap(x + length / 2), y2)


def build(layout: db.Layout, sizes: dict) -> db.Cell:
    check(sizes)
    entry = sizes["input_pair"]
    top = layout.create_cell(NAME)
    cell, terminals = pair.centroid_pair(layout, f"{NAME}_core", entry["device"], entry["w"], entry["l"],
                                         entry["fingers"])
    instance(top, cell, 0, 0)

    # substrate ring outside the well
    well = terminals["well"]
    _, ring_metal = guard_ring(top, well[0] - RING_GAP, well[1] - RING_GAP, well[2] + RING_GAP,
                               well[3] + RING_GAP, "p")

    # ports
    for net, port in NETS.items():
        metal, strap = terminals[net][0]
        piece = middle_piece(strap, PIN_LENGTH)
        box(top, metal, *piece)
        pin(top, metal, port, *piece)
    for port, rect in (("S", next(r for m, r in terminals["S"] if m == "met1")), ("VSS", ring_metal[0])):
        piece = middle_piece(rect, PIN_LENGTH)
        box(top, "met1", *piece)
        pin(top, "met1", port, *piece)
    return top
