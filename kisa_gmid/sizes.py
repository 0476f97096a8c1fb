import json
from pathlib import Path

from kisa_gmid.layout.tech import DEVICES, MIM_UNIT, LayoutError

BLOCKS = {
    "input_pair": {"device": str, "w": float, "l": float, "fingers": int},
    "cap_array": {"unit": str, "unit_ff": float, "cin_units": int, "cf_units": int},
    "pseudores": {"device": str, "w": float, "l": float, "elements": int},
    "input_res": {"device": str, "w": float, "l": float, "elements": int},
}


class SizesError(LayoutError):
    pass


def check(sizes):
    if not isinstance(sizes, dict):
        raise SizesError("sizes must be a JSON object")
    for block, fields in BLOCKS.items():
        if block not in sizes:
            raise SizesError(f"sizes have no {block!r} block")
        entry = sizes[block]
        for field, kind in fields.items():
            if field not in entry:
                raise SizesError(f"{block}.{field} is missing")
            value = entry[field]
            if kind is str:
                if not isinstance(value, str):
                    raise SizesError(f"{block}.{field} must be a name, not {value!r}")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizesError(f"{block}.{field} must be a number, not {value!r}")
            if kind is int and value != int(value):
                raise SizesError(f"{block}.{field} must be a whole number, not {value}")
            if value <= 0:
                raise SizesError(f"{block}.{field} must be positive, not {value}")
        unknown = sorted(set(entry) - set(fields))
        if unknown:
            raise SizesError(f"{block} has unknown fields {', '.join(unknown)}")

    for block in ("input_pair", "pseudores", "input_res"):
        name = sizes[block]["device"]
        if name not in DEVICES:
            raise SizesError(f"{block}.device {name!r} is not a device of this kit; "
                             f"known: {', '.join(sorted(DEVICES))}")
        limits = DEVICES[name]
        entry = sizes[block]
        width = entry["w"] / entry.get("fingers", 1)
        if width < limits["min_w"]:
            raise SizesError(f"{block} finger width {width:.3f} um is below {limits['min_w']} um")
        if entry["l"] < limits["min_l"]:
            raise SizesError(f"{block}.l {entry['l']} um is below {limits['min_l']} um")
    if sizes["cap_array"]["unit"] != MIM_UNIT:
        raise SizesError(f"cap_array.unit {sizes['cap_array']['unit']!r} is not {MIM_UNIT!r}")
    return sizes


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"no sizes file at {path}")
    try:
        sizes = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizesError(f"{path} is not valid JSON: {error}") from None
    return check(sizes)
