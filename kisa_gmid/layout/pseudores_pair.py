import klayout.db as db

from kisa_gmid.layout.mos_array import METAL1_STRIP, mos_array
from kisa_gmid.layout.tech import LAYERS, RULES, LayoutError, box, cut_array, device, snap

MIN_ELEMENTS = 2
MAX_ELEMENTS = 8
# a via1 landing on a source or drain strip, with the end enclosures of via.5a
# and m2.5 along the strip so that it is no wider than the strip
LANDING_X = METAL1_STRIP
LANDING_Y = snap(RULES["via1.size"] + 2 * RULES["via1.enclose_end"])
STACKS = ("P", "N")
# diode: gate tied to the element's source; gate: gate on a line of its own
CONNECTIONS = ("diode", "gate")
# the gate and well lines run on metal2 in the gap between the two columns,
# this far each side of the centre line when both are drawn
LINE_OFFSET = 0.3


def check(device_name, width, length, elements):
    """Refuse sizes that the mirror-symmetric stacks cannot be drawn with."""
    kind = device(device_name)
    if not kind["well"]:
        raise LayoutError(f"pseudo-resistor element {device_name} has no well of its own; "
                          "each element needs its own n-well")
    for label, value in (("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LayoutError(f"pseudo-resistor element {label} must be a number, not {value!r}")
        if value <= 0:
            raise LayoutError(f"pseudo-resistor element {label} must be positive, not {value}")
    if width < kind["min_w"]:
        raise LayoutError(f"pseudo-resistor element width {width} um is below {kind['min_w']} um")
    if length < kind["min_l"]:
        raise LayoutError(f"pseudo-resistor element length {length} um is below {kind['min_l']} um")
    if isinstance(elements, bool) or not isinstance(elements, (int, float)) or elements != int(elements):
        raise LayoutError(f"pseudo-resistor element count must be a whole number, not {elements!r}")
    elements = int(elements)
    if elements < MIN_ELEMENTS or elements > MAX_ELEMENTS:
        raise LayoutError(f"pseudo-resistor stacks need {MIN_ELEMENTS} to {MAX_ELEMENTS} elements, "
                          f"not {elements}")
    if elements % 2:
        raise LayoutError(f"pseudo-resistor stacks are mirror-symmetric and need an even element "
                          f"count, not {elements}")
    return elements


def node_names(stack, elements):
    return [f"{stack}A"] + [f"{stack}{k}" for k in range(1, elements)] + [f"{stack}B"]


def element_cell(layout, name, device_name, width, length, connection="diode"):
    """One finger with its well tap above and its gate bar below.

    A diode element has its gate tied to its source in li; a gate element
    has metal1 over its gate contacts. The tap's metal1 strip is left for the
    caller to wire, so that the well goes where the cell asks.
    """
    if connection not in CONNECTIONS:
        raise LayoutError(f"element connection must be one of {', '.join(CONNECTIONS)}, not {connection!r}")
    cell, terminals = mos_array(layout, name, device_name, width, length, "A", {"A": "bottom"}, tap="top",
                                tap_to_source=False)
    source = terminals["regions"][0]["strip"]
    pad = terminals["bars"][0]["pad"]
    if connection == "diode":
        inset = (METAL1_STRIP - RULES["li.width"]) / 2
        box(cell, "li", source[0] + inset, pad[1], source[2] - inset, source[3])
        box(cell, "li", source[0] + inset, pad[1], pad[0] + RULES["li.width"], pad[3])
        terminals["gate"] = None
    else:
        size = RULES["mcon.size"]
        middle = (pad[1] + pad[3]) / 2
        end = RULES["met1.enclose_mcon_end"]
        cut_array(cell, "mcon", pad[0] + end, middle - size / 2, pad[2] - end, middle + size / 2, size,
                  RULES["mcon.space"])
        terminals["gate"] = box(cell, "met1", pad[0], middle - LANDING_Y / 2, pad[2], middle + LANDING_Y / 2)
    well = cell.dbbox_per_layer(layout.layer(*LAYERS["nwell"]))
    terminals["well"] = (snap(well.left), snap(well.bottom), snap(well.right), snap(well.top))
    return cell, terminals


def via1_landing(cell, rect):
    x1, y1, x2, y2 = rect
    size = RULES["via1.size"]
    x = (x1 + x2 - size) / 2
    y = (y1 + y2 - size) / 2
    box(cell, "via1", x, y, x + size, y + size)
    box(cell, "met1", *rect)
    box(cell, "met2", *rect)


def strip_centre(strip):
    return (snap((strip[0] + strip[2]) / 2), snap((strip[1] + strip[3]) / 2))


def line_landing(cell, x, rect):
    """A via1 landing at x on a horizontal metal1 bar, as tall as the bar."""
    landing = (snap(x - LANDING_X / 2), rect[1], snap(x + LANDING_X / 2), rect[3])
    via1_landing(cell, landing)
    return landing


def pseudores_pair(layout, name, device_name, width, length, elements, connection="diode"):
    """Two matched pseudo-resistor stacks, each element in its own n-well.

    Element k of a stack lies between nodes k-1 and k. Elements of the first
    half have their source on their left node, those of the second half on
    their right node; a diode element has its gate on its source. The
    elements of a stack are rows of one column that the stack's nodes cross
    as a serpentine, so that every node joins two rows at one side. The N
    column is the P column mirrored about the pair's vertical centre line, so
    the two stacks have the same wiring.

    Every well tap, and every gate of a gate connection, is brought across
    the gap between the columns on a metal1 bar of its row, and the bars of
    all rows meet on a metal2 line in that gap: the well line, and the gate
    line left of it. The caller takes the lines to their nets.
    Returns the cell and a dictionary with the metal2 landing of each end
    node, the two lines, the well of each element with its source node, and
    each element's place.
    """
    elements = check(device_name, width, length, elements)

    element, parts = element_cell(layout, f"{name}_element", device_name, width, length, connection)
    diff = parts["diff"]
    well = parts["well"]
    row_pitch = snap(well[3] - well[1] + RULES["nwell.space"])
    source_x, source_y = strip_centre(parts["regions"][0]["strip"])
    drain_x, _ = strip_centre(parts["regions"][1]["strip"])
    right = diff[2]
    outer_x = source_x
    inner_x = snap(right - source_x)
    if abs(inner_x - drain_x) > 1e-6:
        raise LayoutError(f"{name}: source and drain strips are not symmetric in the element")

    # one stack as a column of rows
    column = layout.create_cell(f"{name}_stack")
    half = elements // 2
    landings = []
    placements = []
    for k in range(elements):
        y = snap(k * row_pitch)
        left_side = "outer" if k % 2 == 0 else "inner"
        right_side = "inner" if left_side == "outer" else "outer"
        source_side = left_side if k < half else right_side
        mirrored = source_side == "inner"
        if mirrored:
            trans = db.DTrans(db.DTrans.M90, db.DVector(right, y))
        else:
            trans = db.DTrans(db.DTrans.R0, db.DVector(0, y))
        column.insert(db.DCellInstArray(element.cell_index(), trans))
        sides = {}
        for side, x in (("outer", outer_x), ("inner", inner_x)):
            centre_y = snap(y + source_y)
            landing = (snap(x - LANDING_X / 2), snap(centre_y - LANDING_Y / 2),
                       snap(x + LANDING_X / 2), snap(centre_y + LANDING_Y / 2))
            via1_landing(column, landing)
            sides[side] = landing
        landings.append({"left": sides[left_side], "right": sides[right_side]})
        placements.append({"mirrored": mirrored, "y": y,
                           "well": (well[0], snap(well[1] + y), well[2], snap(well[3] + y))})

    # nodes between rows, metal2 along one side
    for k in range(1, elements):
        lower = landings[k - 1]["right"]
        upper = landings[k]["left"]
        box(column, "met2", lower[0], lower[1], lower[2], upper[3])

    # the N column mirrors the P column about the centre line
    pair = layout.create_cell(name)
    offset = snap(2 * well[2] + RULES["nwell.space"])
    axis = snap(offset / 2)
    pair.insert(db.DCellInstArray(column.cell_index(), db.DTrans(db.DTrans.R0, db.DVector(0, 0))))
    pair.insert(db.DCellInstArray(column.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(offset, 0))))

    def mirror(rect):
        return (snap(offset - rect[2]), rect[1], snap(offset - rect[0]), rect[3])

    # well taps and gates across the gap, one bar a row, to their lines
    tap = parts["tap_strip"]
    tap_middle = (tap[1] + tap[3]) / 2
    bars = {"well": (tap[0], snap(tap_middle - LANDING_Y / 2), tap[2], snap(tap_middle + LANDING_Y / 2))}
    lines_x = {"well": axis}
    if connection == "gate":
        bars["gate"] = parts["gate"]
        lines_x = {"gate": snap(axis - LINE_OFFSET), "well": snap(axis + LINE_OFFSET)}
    lines = {"gate": None}
    for net, bar in bars.items():
        ends = []
        for row in placements:
            rect = (bar[0], snap(bar[1] + row["y"]), snap(offset - bar[0]), snap(bar[3] + row["y"]))
            box(pair, "met1", *rect)
            ends.append(line_landing(pair, lines_x[net], rect))
        lines[net] = box(pair, "met2", ends[0][0], ends[0][1], ends[-1][2], ends[-1][3])

    ports = {}
    wells = []
    for stack in STACKS:
        place = (lambda rect: rect) if stack == "P" else mirror
        nodes = node_names(stack, elements)
        ports[nodes[0]] = place(landings[0]["left"])
        ports[nodes[-1]] = place(landings[-1]["right"])
        for k, row in enumerate(placements):
            source_node = nodes[k] if k < half else nodes[k + 1]
            wells.append({"element": f"{stack}{k + 1}", "source": source_node, "left": nodes[k],
                          "right": nodes[k + 1], "mirrored": row["mirrored"] != (stack == "N"),
                          "rect": place(row["well"])})

    terminals = {
        "ports": ports,
        "gate_line": lines["gate"],
        "well_line": lines["well"],
        "wells": wells,
        "nodes": {stack: node_names(stack, elements) for stack in STACKS},
        "element": {"width": snap(width), "length": snap(length), "diff": diff, "well": well},
        "connection": connection,
        "row_pitch": row_pitch,
        "axis": axis,
    }
    return pair, terminals
