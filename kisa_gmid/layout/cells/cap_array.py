import klayout.db as db

from kisa_gmid.layout import tech
from kisa_gmid.layout.mim_array import mim_array, plan
from kisa_gmid.layout.tech import MIM_UNIT, LayoutError

NAME = "lna_cap_array"
ARRAY = NAME + "_mim"

# port of the cell for each terminal of the array
PORTS = {
    "INP": "cin_p.bottom",
    "INN": "cin_n.bottom",
    "GP": "cin_p.top",
    "GN": "cin_n.top",
    "OUTP": "cf_n.bottom",
    "OUTN": "cf_p.bottom",
    "VSS": "dummy",
}


def _entry(sizes):
    if not isinstance(sizes, dict) or not isinstance(sizes.get("cap_array"), dict):
        raise LayoutError("sizes have no cap_array block")
    entry = sizes["cap_array"]
    for field in ("unit", "unit_ff", "cin_units", "cf_units"):
        if field not in entry:
            raise LayoutError(f"cap_array.{field} is missing")
    if entry["unit"] != MIM_UNIT:
        raise LayoutError(f"cap_array.unit {entry['unit']!r} is not {MIM_UNIT!r}")
    return entry


def _whole(value):
    if isinstance(value, float) and value.is_integer():
        return int(value)
    return value


def build(layout: db.Layout, sizes: dict) -> db.Cell:
    entry = _entry(sizes)
    unit_ff = entry["unit_ff"]
    cin_units = _whole(entry["cin_units"])
    cf_units = _whole(entry["cf_units"])
    plan(unit_ff, cin_units, cf_units)
    for name in (NAME, ARRAY):
        if layout.cell(name) is not None:
            raise LayoutError(f"layout has a cell {name!r} already")

    top = layout.create_cell(NAME)
    array, report = mim_array(layout, ARRAY, unit_ff, cin_units, cf_units)
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans()))

    for net, terminal in PORTS.items():
        metal, (x1, y1, x2, y2) = report["terminals"][terminal]
        tech.box(top, metal, x1, y1, x2, y2)
        tech.pin(top, metal, net, x1, y1, x2, y2)

    outline = top.dbbox()
    tech.box(top, "boundary", outline.left, outline.bottom, outline.right, outline.top)
    return top


def placement(sizes):
    """Where build() puts each unit, without drawing."""
    entry = _entry(sizes)
    return plan(entry["unit_ff"], _whole(entry["cin_units"]), _whole(entry["cf_units"]))
