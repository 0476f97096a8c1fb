import klayout.db as db

from kisa_gmid.layout.tech import LayoutError, RULES, box, cut_array, device, snap

DUMMY = "d"
SOURCE = "S"

# contacted source and drain region between two gates: licon.11 on each side
REGION = snap(RULES["licon.size"] + 2 * RULES["licon.space_gate"])
# outer region, past the last gate
OUTER = 0.29
METAL1_STRIP = 0.26
BAR_GAP = 0.3
BAR_HEIGHT = snap(RULES["licon.size"] + 2 * RULES["licon.poly_enclose_end"])
TAP_HEIGHT = snap(RULES["licon.size"] + 2 * RULES["licon.tap_enclose_end"])
TAP_GAP = 0.34


def lone_finger_junctions(width):
    """Drain and source area (um2) and perimeter (um) of one finger with an
    outer diffusion region on each side, as the simulators take them."""
    area = round(OUTER * width, 6)
    perimeter = round(2 * (width + OUTER), 6)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def region_nets(pattern):
    """Net of each diffusion region between and beside the fingers.

    Every real segment starts on the source, so a segment that is followed by
    another one needs an even finger count. Dummy fingers sit on the source.
    """
    if not pattern:
        raise LayoutError("a MOS array needs at least one finger")
    segments = []
    for index, owner in enumerate(pattern):
        if segments and segments[-1][0] == owner:
            segments[-1][2] += 1
        else:
            segments.append([owner, index, 1])
    for number, (owner, start, count) in enumerate(segments):
        last = number == len(segments) - 1
        if owner != DUMMY and count % 2 and not last:
            raise LayoutError(
                f"segment of {owner!r} at finger {start} has {count} fingers; "
                "a segment followed by another needs an even count")
    nets = [SOURCE] * (len(pattern) + 1)
    for owner, start, count in segments:
        if owner == DUMMY:
            continue
        for step in range(1, count + 1, 2):
            nets[start + step] = f"D{owner}"
    return nets


def check_pattern(pattern):
    real = pattern.strip(DUMMY)
    if DUMMY in real:
        raise LayoutError("dummy fingers must sit at the ends of a MOS array")
    if not real:
        raise LayoutError("a MOS array needs a real finger")
    return region_nets(pattern)


def contact_column(cell, x_centre, y_low, y_high):
    """Diffusion contacts, local interconnect and a metal1 strip over one region."""
    half = RULES["licon.size"] / 2
    end = RULES["licon.diff_enclose_end"]
    licons = cut_array(cell, "licon", x_centre - half, y_low + end, x_centre + half, y_high - end,
                       RULES["licon.size"], RULES["licon.space"])
    li_low = licons[1] - RULES["li.enclose_end"]
    li_high = licons[3] + RULES["li.enclose_end"]
    box(cell, "li", x_centre - RULES["li.width"] / 2, li_low, x_centre + RULES["li.width"] / 2, li_high)

    half = RULES["mcon.size"] / 2
    end = RULES["met1.enclose_mcon_end"]
    mcons = cut_array(cell, "mcon", x_centre - half, li_low + end, x_centre + half, li_high - end,
                      RULES["mcon.size"], RULES["mcon.space"])
    low = min(li_low, mcons[1] - end)
    high = max(li_high, mcons[3] + end)
    box(cell, "met1", x_centre - METAL1_STRIP / 2, low, x_centre + METAL1_STRIP / 2, high)
    return (snap(x_centre - METAL1_STRIP / 2), snap(low), snap(x_centre + METAL1_STRIP / 2), snap(high))


def poly_contacts(cell, x1, x2, y1):
    """A row of poly contacts on a bar that starts at y1, with its pad of local interconnect."""
    size = RULES["licon.size"]
    pitch = size + RULES["licon.space"]
    inset = RULES["licon.poly_enclose"] + 0.1
    count = int((x2 - x1 - 2 * inset + RULES["licon.space"] + 1e-9) // pitch)
    if count < 1:
        inset = RULES["licon.poly_enclose"]
        count = 1
    first = snap((x1 + x2) / 2 - (count * pitch - RULES["licon.space"]) / 2)
    y = y1 + RULES["licon.poly_enclose_end"]
    for k in range(count):
        x = first + k * pitch
        box(cell, "licon", x, y, x + size, y + size)
    last = first + count * pitch - RULES["licon.space"]
    extend = RULES["li.enclose_end"]
    pad = box(cell, "li", first - extend, y - 0.03, last + extend, y + size + 0.03)
    npc = RULES["npc.enclose_licon"]
    box(cell, "npc", first - npc, y - npc, last + npc, y + size + npc)
    return pad


def mos_array(layout, name, device_name, width, length, pattern, gate_sides, tap=None, tap_to_source=True):
    """Draw one row of fingers on a shared diffusion strip.

    `pattern` has one letter per finger: the owner of its gate, or 'd' for a
    dummy. `gate_sides` maps each owner to "top" or "bottom", where the gate
    bar of each of its segments is drawn. `tap` is None, "top" or "bottom":
    a well or substrate tap strip beside the row, on the source net unless
    `tap_to_source` is false, when the caller wires its metal1 strip.
    Returns the cell and a dictionary of terminal shapes for routing.
    """
    kind = device(device_name)
    if width <= 0 or length <= 0:
        raise LayoutError(f"{name}: finger width and length must be positive")
    if width < kind["min_w"]:
        raise LayoutError(f"{name}: finger width {width} um is below {kind['min_w']} um")
    if length < kind["min_l"]:
        raise LayoutError(f"{name}: length {length} um is below {kind['min_l']} um")
    nets = check_pattern(pattern)
    owners = sorted(set(pattern) - {DUMMY})
    for owner in owners:
        if gate_sides.get(owner) not in ("top", "bottom"):
            raise LayoutError(f"{name}: no gate side for owner {owner!r}")

    cell = layout.create_cell(name)
    width = snap(width)
    length = snap(length)
    pitch = snap(length + REGION)
    count = len(pattern)
    gate_x = [snap(OUTER + k * pitch) for k in range(count)]
    right = snap(gate_x[-1] + length + OUTER)

    # diffusion and implant
    box(cell, "diff", 0, 0, right, width)

    # source and drain contacts
    centres = [snap(OUTER - RULES["licon.space_gate"] - RULES["licon.size"] / 2)]
    centres += [snap(x - REGION / 2) for x in gate_x[1:]]
    centres.append(snap(right - OUTER + RULES["licon.space_gate"] + RULES["licon.size"] / 2))
    strips = [contact_column(cell, x, 0, width) for x in centres]

    # gate bars, one for each segment, and a pad for each dummy
    top_bar = (snap(width + BAR_GAP), snap(width + BAR_GAP + BAR_HEIGHT))
    bottom_bar = (snap(-BAR_GAP - BAR_HEIGHT), snap(-BAR_GAP))
    endcap = RULES["poly.endcap"]
    bars = []
    index = 0
    while index < count:
        owner = pattern[index]
        end = index
        while end + 1 < count and pattern[end + 1] == owner and owner != DUMMY:
            end += 1
        side = "top" if owner == DUMMY else gate_sides[owner]
        low, high = top_bar if side == "top" else bottom_bar
        x1 = gate_x[index]
        x2 = gate_x[end] + length
        # a pad wider than its finger grows away from the real fingers
        if x2 - x1 < BAR_HEIGHT:
            if owner == DUMMY and index == 0:
                x1 = snap(x2 - BAR_HEIGHT)
            elif owner == DUMMY:
                x2 = snap(x1 + BAR_HEIGHT)
            else:
                middle = (x1 + x2) / 2
                x1, x2 = snap(middle - BAR_HEIGHT / 2), snap(middle + BAR_HEIGHT / 2)
        for k in range(index, end + 1):
            if side == "top":
                box(cell, "poly", gate_x[k], -endcap, gate_x[k] + length, low)
            else:
                box(cell, "poly", gate_x[k], high, gate_x[k] + length, width + endcap)
        box(cell, "poly", x1, low, x2, high)
        pad = poly_contacts(cell, x1, x2, low)
        bars.append({"owner": owner, "side": side, "first": index, "last": end, "pad": pad})
        index = end + 1

    # dummy gates to the source, through the outer region's strip
    for bar in bars:
        if bar["owner"] != DUMMY:
            continue
        region = bar["first"] if bar["first"] == 0 else bar["last"] + 1
        strip = strips[region]
        pad = bar["pad"]
        x_low = min(strip[0] + 0.045, pad[0])
        x_high = max(strip[2] - 0.045, pad[2])
        box(cell, "li", strip[0] + 0.045, strip[1], strip[2] - 0.045, pad[3])
        box(cell, "li", x_low, pad[1], x_high, pad[3])

    implant = RULES["implant.enclose_diff"]
    enclosure = RULES["nwell.enclose_pdiff"]
    low_edge = bottom_bar[0] if any(b["side"] == "bottom" for b in bars) else -endcap
    high_edge = top_bar[1] if any(b["side"] == "top" for b in bars) else width + endcap
    diff_implant = [-implant, -implant, right + implant, width + implant]

    tap_box = None
    tap_strip = None
    if tap is not None:
        if tap == "bottom":
            tap_high = snap(min(low_edge, -implant) - TAP_GAP)
            tap_box = (0, snap(tap_high - TAP_HEIGHT), right, tap_high)
            middle = snap((tap_high + 0) / 2)
            diff_implant[1] = middle
        elif tap == "top":
            tap_low = snap(max(high_edge, width + implant) + TAP_GAP)
            tap_box = (0, tap_low, right, snap(tap_low + TAP_HEIGHT))
            middle = snap((tap_low + width) / 2)
            diff_implant[3] = middle
        else:
            raise LayoutError(f"{name}: tap must be top, bottom or None, not {tap!r}")
        box(cell, "tap", *tap_box)
        tap_implant = [-implant, tap_box[1] - implant, right + implant, tap_box[3] + implant]
        if tap == "bottom":
            tap_implant[3] = middle
        else:
            tap_implant[1] = middle
        box(cell, kind["tap_implant"], *tap_implant)
        tap_strip = tap_contacts(cell, tap_box)
        source = strips[0]
        if tap_to_source and tap == "bottom":
            box(cell, "met1", source[0], tap_strip[1], source[2], source[3])
        elif tap_to_source:
            box(cell, "met1", source[0], source[1], source[2], tap_strip[3])
    box(cell, kind["implant"], *diff_implant)

    # well
    if kind["well"]:
        low = min(-enclosure, low_edge - 0.1)
        high = max(width + enclosure, high_edge + 0.1)
        if tap_box is not None:
            low = min(low, tap_box[1] - RULES["nwell.enclose_ntap"])
            high = max(high, tap_box[3] + RULES["nwell.enclose_ntap"])
        box(cell, kind["well"], -enclosure, low, right + enclosure, high)

    terminals = {
        "regions": [{"net": net, "strip": strip} for net, strip in zip(nets, strips)],
        "bars": bars,
        "diff": (0, 0, right, width),
        "tap": tap_box,
        "tap_strip": tap_strip,
        "pitch": pitch,
        "gate_x": gate_x,
    }
    return cell, terminals


def tap_contacts(cell, tap_box):
    """Contacts along a tap strip, with local interconnect and metal1 over them."""
    x1, y1, x2, y2 = tap_box
    size = RULES["licon.size"]
    inset = RULES["licon.tap_enclose_end"]
    y = snap((y1 + y2) / 2 - size / 2)
    licons = cut_array(cell, "licon", x1 + inset, y, x2 - inset, y + size, size, RULES["licon.space"])
    low = licons[0] - RULES["li.enclose_end"]
    high = licons[2] + RULES["li.enclose_end"]
    box(cell, "li", low, y, high, y + size)

    end = RULES["met1.enclose_mcon_end"]
    cut_array(cell, "mcon", low + end, y, high - end, y + RULES["mcon.size"],
              RULES["mcon.size"], RULES["mcon.space"])
    edge = RULES["met1.enclose_mcon"]
    strip = (snap(low), snap(y - edge), snap(high), snap(y + size + edge))
    box(cell, "met1", *strip)
    return strip


def instance(parent, child, x, y, mirror_x=False):
    """Place a cell; mirror_x flips it about the x axis before the shift."""
    trans = db.DTrans(db.DTrans.M0 if mirror_x else db.DTrans.R0, db.DVector(x, y))
    parent.insert(db.DCellInstArray(child.cell_index(), trans))
