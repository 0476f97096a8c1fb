import math

import klayout.db as db

from kisa_gmid.layout.tech import RULES, LayoutError, box, cut_array, snap

# kit model at the nominal corner, sw_cap_mim_ca and sw_cap_mim_dw
AREA_FF_PER_UM2 = 2.0
WIDTH_OFFSET = 0.15

# capm.6 in the kit's KLayout deck flags a capm wider than 40 um both ways
SIDE_MAX = 40.0

# capm.2b, between bottom plates
BOTTOM_PLATE_SPACE = 1.2

COLUMN_GAP = 3.2
ROW_GAP = 4.0
TRACK_OFFSET = 0.16
TAB_HALF = 0.6
RING_OUTER = 0.6
TRACK_WIDTH = 0.4
TRACK_INSET = 0.8
COLLECTOR_WIDTH = 1.0
COLLECTOR_GAP = 0.5
LEAD_LENGTH = 2.5

GROUPS = ("cin_p", "cin_n", "cf_p", "cf_n", "dummy")


def unit_side(unit_ff):
    """Side of the square capm that gives unit_ff at the nominal corner."""
    if isinstance(unit_ff, bool) or not isinstance(unit_ff, (int, float)):
        raise LayoutError(f"unit capacitance must be a number, not {unit_ff!r}")
    if not unit_ff > 0:
        raise LayoutError(f"unit capacitance must be positive, not {unit_ff} fF")
    side = math.sqrt(unit_ff / AREA_FF_PER_UM2) - WIDTH_OFFSET
    side = round(side / 0.01) * 0.01
    if side < RULES["capm.width"] - 1e-9:
        raise LayoutError(f"a {unit_ff} fF unit is {side:.2f} um square, below the "
                          f"capm width of {RULES['capm.width']} um")
    if side > SIDE_MAX + 1e-9:
        raise LayoutError(f"a {unit_ff} fF unit is {side:.2f} um square, above the "
                          f"largest capm of {SIDE_MAX} um")
    return round(side, 2)


def unit_capacitance(width, length):
    """Capacitance in fF of one unit at the nominal corner."""
    return AREA_FF_PER_UM2 * (width + WIDTH_OFFSET) * (length + WIDTH_OFFSET)


def grid(cin_units, cf_units):
    """Rows and columns of the active array, both even.

    The active cells are the two input groups, the two feedback units and
    the two inner dummies. The shape closest to square with no more rows
    than columns is taken.
    """
    for name, value in (("cin_units", cin_units), ("cf_units", cf_units)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise LayoutError(f"{name} must be a whole number, not {value!r}")
        if value <= 0:
            raise LayoutError(f"{name} must be positive, not {value}")
    if cf_units != 1:
        raise LayoutError(f"cf_units is {cf_units}; the array holds one feedback unit "
                          "per side, on the diagonal of its centre four cells")
    if cin_units % 2:
        raise LayoutError(f"cin_units {cin_units} is odd; each input group takes half of "
                          "a checkerboard with an even count of rows and columns, "
                          "so the count must be even for a common centroid")
    half = (2 * cin_units + 2 * cf_units + 2) // 4
    shape = None
    for height in range(1, half + 1):
        if half % height == 0 and height <= half // height:
            shape = (2 * height, 2 * (half // height))
    return shape


def plan(unit_ff_value, cin_units, cf_units):
    """Check the sizes and place every unit; nothing is drawn."""
    side = unit_side(unit_ff_value)
    rows, columns = grid(cin_units, cf_units)
    pitch_x = snap(side + column_gap())
    pitch_y = snap(side + ROW_GAP)

    low_row, low_column = rows // 2 - 1, columns // 2 - 1
    centre = {
        (low_row, low_column): "cf_p",
        (low_row + 1, low_column + 1): "cf_n",
        (low_row, low_column + 1): "dummy",
        (low_row + 1, low_column): "dummy",
    }
    parity = (low_row + low_column) % 2

    units = []
    for row in range(-1, rows + 1):
        for column in range(-1, columns + 1):
            ring = row in (-1, rows) or column in (-1, columns)
            if ring:
                group = "dummy"
            elif (row, column) in centre:
                group = centre[(row, column)]
            elif (row + column) % 2 == parity:
                group = "cin_p"
            else:
                group = "cin_n"
            x = snap((column - (columns - 1) / 2) * pitch_x)
            y = snap((row - (rows - 1) / 2) * pitch_y)
            units.append({"group": group, "row": row, "column": column,
                          "ring": ring, "x": x, "y": y})
    return {"side": side, "rows": rows, "columns": columns,
            "pitch": (pitch_x, pitch_y), "centre": (0.0, 0.0), "units": units}


def _unit_cell(layout, side):
    name = f"mim_unit_{int(round(side * 1000))}"
    existing = layout.cell(name)
    if existing is not None:
        return existing
    cell = layout.create_cell(name)
    half = side / 2
    enclose = RULES["capm.met3_enclose"]
    box(cell, "capm", -half, -half, half, half)
    box(cell, "met3", -half - enclose, -half - enclose, half + enclose, half + enclose)

    # top plate contacts
    reach = _contact_half(side)
    cut_array(cell, "via3", -reach, -reach, reach, reach, RULES["via3.size"], RULES["via3.space"])
    pad = _pad_half(side)
    box(cell, "met4", -pad, -pad, pad, pad)
    return cell


def _contact_half(side):
    return min(0.7, side / 2 - RULES["capm.enclose_via3"])


def _pad_half(side):
    return snap(_contact_half(side) + 0.07)


def _span(edge, way, near, far):
    """The interval near..far from an edge, outward in direction way."""
    return tuple(sorted((edge + way * near, edge + way * far)))


def _channel():
    """Offsets from a capm edge into its column channel.

    The bottom-plate track runs at near..far; a centre cell's tab reaches
    past it to a via stack at a met1 track.
    """
    near = TRACK_OFFSET
    far = snap(near + 0.28)
    return {"near": near, "far": far, "via2": (snap(near + 0.04), snap(near + 0.24)),
            "reach": snap(near + 0.34), "stack": snap(far + 0.31), "reach_long": snap(far + 0.5)}


def column_gap():
    """capm to capm across a column channel.

    Two centre cells face each other across the centre channel with long
    tabs, whose plates keep capm.2b apart.
    """
    gap = 2 * _channel()["reach_long"] + BOTTOM_PLATE_SPACE
    return max(COLUMN_GAP, math.ceil(gap / 0.1 - 1e-9) * 0.1)


def _tab(cell, x, y, half, side, reach):
    """Bottom-plate tab on the left (side -1) or right (side 1) of a unit."""
    edge = x + side * half
    box(cell, "met3", edge, y - TAB_HALF, edge + side * reach, y + TAB_HALF)
    return edge


def _via2_column(cell, x1, x2, y):
    cut_array(cell, "via2", x1, y - 0.5, x2, y + 0.5, RULES["via2.size"], RULES["via2.space"])


def _via3_column(cell, x1, x2, y):
    cut_array(cell, "via3", x1, y - 0.5, x2, y + 0.5, RULES["via3.size"], RULES["via3.space"])


def _down_to_met1(cell, centre, y):
    """via2 and via1 from a tab at (centre, y) onto a met1 track."""
    box(cell, "met2", centre - 0.14, y - TAB_HALF, centre + 0.14, y + TAB_HALF)
    cut_array(cell, "via2", centre - 0.1, y - 0.5, centre + 0.1, y + 0.5,
              RULES["via2.size"], RULES["via2.space"])
    cut_array(cell, "via1", centre - 0.075, y - 0.515, centre + 0.075, y + 0.515,
              RULES["via1.size"], RULES["via1.space"])


def mim_array(layout, name, unit_ff_value, cin_units, cf_units):
    """Draw the array into a new cell; returns the cell and its placement.

    The two input groups share a checkerboard, so each is point-symmetric
    about the array centre. The feedback units take one diagonal of the
    centre four cells and two inner dummies the other. Top plates join met4
    tracks in the row channels and bottom plates join met2 tracks in the
    column channels, so the two kinds of wiring meet only where they cross.

    The placement lists every unit with its group, grid position and centre,
    and the terminals: a metal and a box for each net of the array.
    """
    placement = plan(unit_ff_value, cin_units, cf_units)
    if layout.cell(name) is not None:
        raise LayoutError(f"cell {name!r} exists already")
    side = placement["side"]
    rows, columns = placement["rows"], placement["columns"]
    half = side / 2
    pad = _pad_half(side)
    enclose = RULES["capm.met3_enclose"]
    channel = _channel()
    via2 = channel["via2"]

    cell = layout.create_cell(name)
    unit_cell = _unit_cell(layout, side)
    at = {(unit["row"], unit["column"]): unit for unit in placement["units"]}

    def x_of(column):
        return at[(0, column)]["x"]

    def y_of(row):
        return at[(row, 0)]["y"]

    for unit in placement["units"]:
        cell.insert(db.DCellInstArray(unit_cell.cell_index(), db.DTrans(unit["x"], unit["y"])))

    left_ring = x_of(-1) - half - RING_OUTER
    right_ring = x_of(columns) + half + RING_OUTER
    bottom_ring = y_of(-1) - half - RING_OUTER
    top_ring = y_of(rows) + half + RING_OUTER
    active_left = x_of(0) - half
    active_right = x_of(columns - 1) + half
    terminals = {}

    # dummy ring plates
    box(cell, "met3", left_ring, bottom_ring, right_ring, y_of(-1) + half + enclose)
    box(cell, "met3", left_ring, y_of(rows) - half - enclose, right_ring, top_ring)
    box(cell, "met3", left_ring, bottom_ring, x_of(-1) + half + enclose, top_ring)
    box(cell, "met3", x_of(columns) - half - enclose, bottom_ring, right_ring, top_ring)
    # each dummy ties its top plate to its own bottom plate, on the outer side
    outer = max(pad, 0.57)
    for unit in placement["units"]:
        if not unit["ring"]:
            continue
        x, y = unit["x"], unit["y"]
        if unit["row"] in (-1, rows):
            way = -1 if unit["row"] == -1 else 1
            edge = y + way * half
            y1, y2 = _span(edge, way, 0.2, 0.4)
            cut_array(cell, "via3", x - 0.5, y1, x + 0.5, y2, RULES["via3.size"], RULES["via3.space"])
            box(cell, "met4", x - outer, y, x + outer, edge + way * 0.465)
        else:
            way = -1 if unit["column"] == -1 else 1
            edge = x + way * half
            _via3_column(cell, *_span(edge, way, 0.2, 0.4), y)
            box(cell, "met4", x, y - outer, edge + way * 0.465, y + outer)
    terminals["dummy"] = ("met3", (left_ring, y_of(0) - 0.5, left_ring + 0.3, y_of(0) + 0.5))

    # top plate tracks
    gp_collector = (left_ring - COLLECTOR_GAP - COLLECTOR_WIDTH, left_ring - COLLECTOR_GAP)
    gn_collector = (right_ring + COLLECTOR_GAP, right_ring + COLLECTOR_GAP + COLLECTOR_WIDTH)
    gp_tracks, gn_tracks = [], []
    for row in range(rows):
        top = y_of(row) + half
        bottom = y_of(row) - half
        gp_tracks.append(box(cell, "met4", gp_collector[0], top + TRACK_INSET,
                             active_right, top + TRACK_INSET + TRACK_WIDTH))
        gn_tracks.append(box(cell, "met4", active_left, bottom - TRACK_INSET - TRACK_WIDTH,
                             gn_collector[1], bottom - TRACK_INSET))
    terminals["cin_p.top"] = ("met4", box(cell, "met4", gp_collector[0], gp_tracks[0][1],
                                          gp_collector[1], gp_tracks[-1][3]))
    terminals["cin_n.top"] = ("met4", box(cell, "met4", gn_collector[0], gn_tracks[0][1],
                                          gn_collector[1], gn_tracks[-1][3]))

    # bottom plate tracks
    inp_collector = (bottom_ring - COLLECTOR_GAP - COLLECTOR_WIDTH, bottom_ring - COLLECTOR_GAP)
    inn_collector = (top_ring + COLLECTOR_GAP, top_ring + COLLECTOR_GAP + COLLECTOR_WIDTH)
    inp_tracks, inn_tracks = [], []
    for column in range(columns):
        left = x_of(column) - half
        right = x_of(column) + half
        inp_tracks.append(box(cell, "met2", left - channel["far"], inp_collector[0],
                              left - channel["near"], y_of(rows - 1) + TAB_HALF))
        inn_tracks.append(box(cell, "met2", right + channel["near"], y_of(0) - TAB_HALF,
                              right + channel["far"], inn_collector[1]))
    terminals["cin_p.bottom"] = ("met2", box(cell, "met2", inp_tracks[0][0], inp_collector[0],
                                             inp_tracks[-1][2], inp_collector[1]))
    terminals["cin_n.bottom"] = ("met2", box(cell, "met2", inn_tracks[0][0], inn_collector[0],
                                             inn_tracks[-1][2], inn_collector[1]))

    low_row, low_column = rows // 2 - 1, columns // 2 - 1
    lead_bottom = inp_collector[0] - LEAD_LENGTH
    lead_top = inn_collector[1] + LEAD_LENGTH
    for unit in placement["units"]:
        if unit["ring"]:
            continue
        x, y, group = unit["x"], unit["y"], unit["group"]
        if group == "cin_p":
            edge = _tab(cell, x, y, half, -1, channel["reach"])
            _via2_column(cell, edge - via2[1], edge - via2[0], y)
        elif group == "cin_n":
            edge = _tab(cell, x, y, half, 1, channel["reach"])
            _via2_column(cell, edge + via2[0], edge + via2[1], y)

        if group in ("cin_p", "cf_p"):
            box(cell, "met4", x - pad, y + pad, x + pad, y + half + TRACK_INSET + TRACK_WIDTH)
        elif group in ("cin_n", "cf_n"):
            box(cell, "met4", x - pad, y - half - TRACK_INSET - TRACK_WIDTH, x + pad, y - pad)

        if group in ("cin_p", "cin_n"):
            continue

        # centre cells leave on met1 through the centre column channel
        side = 1 if unit["column"] == low_column else -1
        way = -1 if unit["row"] == low_row else 1
        edge = _tab(cell, x, y, half, side, channel["reach_long"])
        track = edge + side * channel["stack"]
        _down_to_met1(cell, track, y)
        if group == "dummy":
            _via3_column(cell, *_span(edge, side, 0.2, 0.4), y)
            box(cell, "met4", x, y - outer, edge + side * 0.465, y + outer)
            ring_y = y_of(-1) if way < 0 else y_of(rows)
            box(cell, "met1", track - 0.15, y - way * TAB_HALF, track + 0.15, ring_y + way * TAB_HALF)
            _down_to_met1(cell, track, ring_y)
        else:
            end = lead_bottom if way < 0 else lead_top
            box(cell, "met1", track - 0.15, y - way * TAB_HALF, track + 0.15, end)
            pin = (track - 0.15, end, track + 0.15, end - way * 1.0)
            terminals[f"{group}.bottom"] = ("met1", pin)

    placement["terminals"] = terminals
    placement["cell"] = name
    return cell, placement
