import math

from kisa_gmid.layout.guard_ring import guard_ring
from kisa_gmid.layout.mos_array import instance, mos_array
from kisa_gmid.layout.tech import LayoutError, RULES, box, device, snap, via_stack

# the met2 buses over each row sit on the 0.26 um metal1 strips: four
# (S DA DB S from the top) where the fingers are wide enough, else three
# (DA S DB); fingers of 1.65 um and wider hold three
MIN_FINGER_WIDTH = 1.65
WIDE_TRACK = 0.4
WIDE_SPACE = 0.3
NARROW_TRACK = 0.34
NARROW_SPACE = 0.2
STRAP = 0.4
GATE_BUS = 0.3
GATE_BUS_SPACE = 1.2
SIDE = 0.9
RING_MARGIN_X = 1.4
RING_MARGIN_Y = 1.2
VIA1_END = 0.085


def segment_count(fingers):
    if (isinstance(fingers, bool) or not isinstance(fingers, (int, float)) or not math.isfinite(fingers)
            or fingers != int(fingers)):
        raise LayoutError(f"fingers must be a whole number, not {fingers!r}")
    if fingers <= 0:
        raise LayoutError(f"fingers must be positive, not {fingers}")
    fingers = int(fingers)
    if fingers % 8:
        raise LayoutError(
            f"{fingers} fingers cannot form the ABBA centroid: each device is split into four "
            "segments with an even finger count, so fingers must be a multiple of 8")
    return fingers // 4


def check(device_name, width, length, fingers):
    """Validate a pair before drawing; returns the finger width and the fingers of a segment.

    The finger width is snapped to the 5 nm grid. The length is drawn as
    given and must lie on that grid.
    """
    kind = device(device_name)
    if kind["well"] != "nwell":
        raise LayoutError(f"the centroid pair sits in an n-well and needs a pfet, not {device_name!r}")
    for label, value in (("w", width), ("l", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LayoutError(f"{label} must be a number, not {value!r}")
        if value <= 0:
            raise LayoutError(f"{label} must be positive, not {value} um")
    segment = segment_count(fingers)
    fingers = 4 * segment
    finger_width = snap(width / fingers)
    if finger_width < MIN_FINGER_WIDTH:
        raise LayoutError(
            f"finger width {width} / {fingers} = {finger_width} um is below {MIN_FINGER_WIDTH} um, "
            "the least that holds the met2 buses over the diffusion")
    if abs(snap(length) - length) > 1e-9:
        raise LayoutError(f"l {length} um is not on the 5 nm grid")
    if length < kind["min_l"]:
        raise LayoutError(f"l {length} um is below {kind['min_l']} um")
    return finger_width, segment


def moved(rect, dy, mirror_top=None):
    """A rectangle of a row cell in the pair's coordinates."""
    x1, y1, x2, y2 = rect
    if mirror_top is None:
        return (x1, snap(y1 + dy), x2, snap(y2 + dy))
    return (x1, snap(mirror_top - y2), x2, snap(mirror_top - y1))


def via1(cell, x_centre, y_centre):
    size = RULES["via1.size"]
    box(cell, "via1", x_centre - size / 2, y_centre - size / 2, x_centre + size / 2, y_centre + size / 2)


def spread(low, high, count, track, space):
    """Evenly spread tracks between two heights, bottom first, or None when they do not fit."""
    margin = VIA1_END - (track - RULES["via1.size"]) / 2 + 0.04
    low += margin
    high -= margin
    gap = (high - low - count * track) / (count - 1)
    if gap < space:
        return None
    return [(snap(low + k * (track + gap)), snap(low + k * (track + gap) + track)) for k in range(count)]


def tracks_of(strip_low, strip_high):
    """Bus tracks with their nets over one row, bottom first.

    The same order in both rows keeps the pair point symmetric with A and B
    exchanged, because the strips are centred on the diffusion.
    """
    wide = spread(strip_low, strip_high, 4, WIDE_TRACK, WIDE_SPACE)
    if wide:
        return list(zip(["S", "DB", "DA", "S"], wide))
    narrow = spread(strip_low, strip_high, 3, NARROW_TRACK, NARROW_SPACE)
    if narrow:
        return list(zip(["DB", "S", "DA"], narrow))
    raise LayoutError(f"metal1 strips of {strip_high - strip_low:.3f} um hold no three buses")


def centroid_pair(layout, name, device_name, width, length, fingers):
    """Two devices A and B in an ABBA common centroid mirrored in two dimensions.

    Each device has `fingers` fingers of width/fingers in four segments. Row 1
    (upper) reads A B B A and row 2 reads B A A B, with the A gates on top in
    both rows. The rows, their dummies and an n+ tap ring sit in one n-well on
    the common source S. Layout and routing are point symmetric about the
    centre with A and B exchanged, so the two gates and the two drains have
    equal wiring. Returns the cell and the terminals, a list of (metal,
    rectangle) for each net GA, GB, DA, DB and S, with the outer rectangles of
    the n-well under "well" and of the tap ring under "ring".
    """
    finger_width, segment = check(device_name, width, length, fingers)
    length = snap(length)
    upper = "d" + "A" * segment + "B" * 2 * segment + "A" * segment + "d"
    lower = "d" + "B" * segment + "A" * 2 * segment + "B" * segment + "d"

    cell = layout.create_cell(name)
    row_upper, upper_terminals = mos_array(layout, f"{name}_row1", device_name, finger_width, length,
                                           upper, {"A": "top", "B": "bottom"})
    row_lower, lower_terminals = mos_array(layout, f"{name}_row2", device_name, finger_width, length,
                                           lower, {"A": "bottom", "B": "top"})

    # row 2 is mirrored so that its A gates face row 1's B gates
    def pad_centre(terminals, owner):
        pad = next(bar["pad"] for bar in terminals["bars"] if bar["owner"] == owner)
        return (pad[1] + pad[3]) / 2

    lower_gate_a = snap(finger_width - pad_centre(lower_terminals, "A"))
    upper_gate_b = snap(lower_gate_a + GATE_BUS + GATE_BUS_SPACE)
    offset = snap(upper_gate_b - pad_centre(upper_terminals, "B"))
    instance(cell, row_lower, 0, finger_width, mirror_x=True)
    instance(cell, row_upper, 0, offset)

    rows = []
    placements = ((upper_terminals, {"dy": offset}), (lower_terminals, {"dy": 0, "mirror_top": finger_width}))
    for terminals, place in placements:
        rows.append({
            "regions": [(region["net"], moved(region["strip"], **place)) for region in terminals["regions"]],
            "bars": [dict(bar, pad=moved(bar["pad"], **place)) for bar in terminals["bars"]],
            "diff": moved(terminals["diff"], **place),
        })
    right = rows[0]["diff"][2]
    centre_x = right / 2
    pitch = upper_terminals["pitch"]

    # met2 buses over the diffusion
    buses = {"S": [], "DA": [], "DB": []}
    for row in rows:
        strips = [strip for _, strip in row["regions"]]
        strip_low = max(strip[1] for strip in strips)
        strip_high = min(strip[3] for strip in strips)
        x1 = strips[0][0]
        x2 = strips[-1][2]
        for net, (y1, y2) in tracks_of(strip_low, strip_high):
            box(cell, "met2", x1, y1, x2, y2)
            buses[net].append((x1, y1, x2, y2))
            for region_net, strip in row["regions"]:
                if region_net == net:
                    via1(cell, (strip[0] + strip[2]) / 2, (y1 + y2) / 2)

    # gate buses over the pads
    def gate_pads(row, owner):
        return [bar["pad"] for bar in row["bars"] if bar["owner"] == owner]

    left_side = snap(-SIDE)
    right_side = snap(right + SIDE)
    gate_buses = {"GA": [], "GB": []}
    for row, owner, toward in ((rows[0], "A", "left"), (rows[1], "A", "left"),
                               (rows[0], "B", "right"), (rows[1], "B", "right")):
        pads = gate_pads(row, owner)
        middle = snap((pads[0][1] + pads[0][3]) / 2)
        y1 = snap(middle - GATE_BUS / 2)
        y2 = snap(middle + GATE_BUS / 2)
        for pad in pads:
            via_stack(cell, pad[0], y1, pad[2], y2, "li", "met2")
        if toward == "left":
            bus = (left_side, y1, max(pad[2] for pad in pads), y2)
        else:
            bus = (min(pad[0] for pad in pads), y1, right_side, y2)
        box(cell, "met2", *bus)
        gate_buses["G" + owner].append(bus)

    # gate joins on met3 at the sides
    terminals = {"GA": [], "GB": [], "DA": [], "DB": [], "S": []}
    for net, x1 in (("GA", left_side), ("GB", snap(right_side - STRAP))):
        ends = sorted((bus[1] + bus[3]) / 2 for bus in gate_buses[net])
        for middle in ends:
            low = snap(middle - STRAP / 2)
            via_stack(cell, x1, low, x1 + STRAP, low + STRAP, "met2", "met3")
        strap = box(cell, "met3", x1, ends[0] - STRAP / 2, x1 + STRAP, ends[-1] + STRAP / 2)
        terminals[net].append(("met3", strap))
        terminals[net] += [("met2", bus) for bus in gate_buses[net]]

    # drain joins on met3 across both rows, over a gate each side of the middle
    quarter = segment // 2
    for net, sign in (("DA", -1), ("DB", 1)):
        x = snap(centre_x + sign * (pitch / 2 + quarter * pitch))
        x1 = snap(x - STRAP / 2)
        x2 = snap(x + STRAP / 2)
        ends = sorted(buses[net], key=lambda bus: bus[1])
        for bus in ends:
            via_stack(cell, x1, bus[1], x2, bus[3], "met2", "met3")
        strap = box(cell, "met3", x1, ends[0][1], x2, ends[-1][3])
        terminals[net].append(("met3", strap))
        terminals[net] += [("met2", bus) for bus in buses[net]]
    terminals["S"] += [("met2", bus) for bus in buses["S"]]

    # n+ tap ring in the pair's well
    lower_diff = rows[1]["diff"]
    upper_diff = rows[0]["diff"]
    inner = (snap(-RING_MARGIN_X), snap(lower_diff[1] - RING_MARGIN_Y),
             snap(right + RING_MARGIN_X), snap(upper_diff[3] + RING_MARGIN_Y))
    outer, ring_metal = guard_ring(cell, *inner, "n")
    terminals["S"] += [("met1", rect) for rect in ring_metal]

    # source to the ring, beside row 2 on the left and row 1 on the right
    left_metal = ring_metal[2]
    right_metal = ring_metal[3]
    for row, side in ((rows[1], "left"), (rows[0], "right")):
        diff = row["diff"]
        middle = (diff[1] + diff[3]) / 2
        y1 = snap(middle - WIDE_TRACK / 2)
        y2 = snap(middle + WIDE_TRACK / 2)
        if side == "left":
            strip = row["regions"][0][1]
            box(cell, "met1", left_metal[0], y1, strip[2], y2)
        else:
            strip = row["regions"][-1][1]
            box(cell, "met1", strip[0], y1, right_metal[2], y2)

    well = RULES["nwell.enclose_ntap"]
    terminals["well"] = (snap(outer[0] - well), snap(outer[1] - well),
                         snap(outer[2] + well), snap(outer[3] + well))
    terminals["ring"] = outer
    return cell, terminals
