from kisa_gmid.layout.tech import LayoutError, RULES, box, snap

RING_WIDTH = snap(RULES["licon.size"] + 2 * RULES["licon.tap_enclose_end"])
METAL1_WIDTH = snap(RULES["mcon.size"] + 2 * RULES["met1.enclose_mcon_end"])


def cuts_along(cell, layer, x1, y1, x2, y2, size, space, end):
    """One line of square cuts centred in a rectangle, along its longer side."""
    pitch = size + space
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = int((length - 2 * end + space + 1e-9) // pitch)
    if count < 1:
        return
    first = snap((x1 + x2 if horizontal else y1 + y2) / 2 - (count * pitch - space) / 2)
    for k in range(count):
        start = first + k * pitch
        if horizontal:
            y = snap((y1 + y2) / 2 - size / 2)
            box(cell, layer, start, y, start + size, y + size)
        else:
            x = snap((x1 + x2) / 2 - size / 2)
            box(cell, layer, x, start, x + size, start + size)


def guard_ring(cell, x1, y1, x2, y2, kind):
    """A closed tap ring whose inner edge is the rectangle given.

    kind "p" is a p+ substrate ring; kind "n" is an n+ ring in an n-well of its
    own that also encloses the inner rectangle. The ring carries local
    interconnect and metal1 all round; the caller labels or wires its net.
    Returns the outer rectangle of the tap and the metal1 ring's rectangles.
    """
    if kind not in ("p", "n"):
        raise LayoutError(f"guard ring kind must be 'p' or 'n', not {kind!r}")
    if x2 - x1 <= 0 or y2 - y1 <= 0:
        raise LayoutError("guard ring around an empty rectangle")
    width = RING_WIDTH
    outer = (snap(x1 - width), snap(y1 - width), snap(x2 + width), snap(y2 + width))
    sides = [
        (outer[0], outer[1], outer[2], y1),
        (outer[0], y2, outer[2], outer[3]),
        (outer[0], y1, x1, y2),
        (x2, y1, outer[2], y2),
    ]
    for side in sides:
        box(cell, "tap", *side)

    # contacts, local interconnect and metal1 along each side
    size = RULES["licon.size"]
    corner = 0.2
    metal1_ring = []
    for number, (sx1, sy1, sx2, sy2) in enumerate(sides):
        horizontal = number < 2
        if horizontal:
            cuts_along(cell, "licon", sx1, sy1, sx2, sy2, size, RULES["licon.space"], corner)
        else:
            cuts_along(cell, "licon", sx1, sy1 + 0.1, sx2, sy2 - 0.1, size, RULES["licon.space"], 0.1)
        centre = ((sx1 + sx2) / 2, (sy1 + sy2) / 2)
        if horizontal:
            li = (sx1 + 0.1, centre[1] - size / 2, sx2 - 0.1, centre[1] + size / 2)
            metal1 = (sx1 + 0.07, centre[1] - METAL1_WIDTH / 2, sx2 - 0.07, centre[1] + METAL1_WIDTH / 2)
        else:
            li = (centre[0] - size / 2, sy1 - 0.2, centre[0] + size / 2, sy2 + 0.2)
            metal1 = (centre[0] - METAL1_WIDTH / 2, sy1 - 0.2, centre[0] + METAL1_WIDTH / 2, sy2 + 0.2)
        box(cell, "li", *li)
        mcon_end = RULES["met1.enclose_mcon_end"]
        if horizontal:
            cuts_along(cell, "mcon", metal1[0], li[1], metal1[2], li[3], RULES["mcon.size"],
                       RULES["mcon.space"], mcon_end + 0.1)
        else:
            cuts_along(cell, "mcon", li[0], sy1 + 0.15, li[2], sy2 - 0.15, RULES["mcon.size"],
                       RULES["mcon.space"], mcon_end)
        metal1_ring.append(box(cell, "met1", *metal1))

    # implant and well
    implant = RULES["implant.enclose_diff"]
    implant_name = "psdm" if kind == "p" else "nsdm"
    ring_implant = [
        (outer[0] - implant, outer[1] - implant, outer[2] + implant, y1 + implant),
        (outer[0] - implant, y2 - implant, outer[2] + implant, outer[3] + implant),
        (outer[0] - implant, y1 + implant, x1 + implant, y2 - implant),
        (x2 - implant, y1 + implant, outer[2] + implant, y2 - implant),
    ]
    for side in ring_implant:
        box(cell, implant_name, *side)
    if kind == "n":
        well = RULES["nwell.enclose_ntap"]
        box(cell, "nwell", outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)
    return outer, metal1_ring
