import json
from pathlib import Path

from kisa_gmid.layout.tech import DEVICES, MIM_UNIT, LayoutError

DEVICE = {"device": str, "w": float, "l": float, "m": int}

FIRST_BLOCKS = {
    "input_pair": {"device": str, "w": float, "l": float, "fingers": int},
    "cap_array": {"unit": str, "unit_ff": float, "cin_units": int, "cf_units": int},
    "pseudores": {"device": str, "w": float, "l": float, "elements": int},
    "input_res": {"device": str, "w": float, "l": float, "elements": int},
}

# The blocks of the whole amplifier come as a set. A file with none of them
# sizes the first cells only, as tests/cases/lna.nominal.json does.
AMPLIFIER_BLOCKS = {
    "nunit": {"device": str, "w": float, "l": float, "series": int},
    "punit": {"device": str, "w": float, "l": float, "series": int},
    "ota": {"tail_units": int, "source_units": int, "fixed_units": int, "steered_units": int,
            "ncascode": DEVICE, "pcascode": DEVICE},
    "cmfb": {"tail_units": int, "sense_units": int, "pair": DEVICE},
    "servo": {"units": int, "element_series": int, "tail_series": int, "pair": DEVICE, "cap": DEVICE},
    "bias": {"iref_na": float, "ncascode_replica": DEVICE, "sink_replica_units": int,
             "pcascode_units": int},
    "vcm": {"device": str, "w": float, "l": float},
    "prbias": {"replica": DEVICE, "leak": DEVICE, "sense_replica": DEVICE, "sense_leak": DEVICE},
}

BLOCKS = {**FIRST_BLOCKS, **AMPLIFIER_BLOCKS}

OPTIONAL_BLOCKS = ()


class SizesError(LayoutError):
    pass


def check_fields(path, entry, fields):
    if not isinstance(entry, dict):
        raise SizesError(f"{path} must be an object, not {entry!r}")
    for field, kind in fields.items():
        if field not in entry:
            raise SizesError(f"{path}.{field} is missing")
        value = entry[field]
        if isinstance(kind, dict):
            check_fields(f"{path}.{field}", value, kind)
        elif kind is str:
            if not isinstance(value, str):
                raise SizesError(f"{path}.{field} must be a name, not {value!r}")
        else:
            check_number(f"{path}.{field}", value, kind)
    unknown = sorted(set(entry) - set(fields))
    if unknown:
        raise SizesError(f"{path} has unknown fields {', '.join(unknown)}")


def check_number(path, value, kind):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{path} must be a number, not {value!r}")
    if kind is int and value != int(value):
        raise SizesError(f"{path} must be a whole number, not {value}")
    if value <= 0:
        raise SizesError(f"{path} must be positive, not {value}")


def check_free_block(block, entry):
    if not isinstance(entry, dict):
        raise SizesError(f"{block} must be an object, not {entry!r}")
    if "device" in entry:
        for field in ("w", "l"):
            if field not in entry:
                raise SizesError(f"{block}.{field} is missing")
    for field, value in entry.items():
        if isinstance(value, dict):
            check_fields(f"{block}.{field}", value, DEVICE)
        elif field == "device":
            if not isinstance(value, str):
                raise SizesError(f"{block}.device must be a name, not {value!r}")
        else:
            whole = field.endswith("_units") or field in ("m", "series", "elements", "fingers")
            check_number(f"{block}.{field}", value, int if whole else float)


def device_entries(path, entry):
    """Every entry under path that names a device, with its dotted path."""
    if not isinstance(entry, dict):
        return []
    found = [(path, entry)] if "device" in entry else []
    for field, value in entry.items():
        found += device_entries(f"{path}.{field}", value)
    return found


def check_device(path, entry):
    name = entry["device"]
    if name not in DEVICES:
        raise SizesError(f"{path}.device {name!r} is not a device of this kit; "
                         f"known: {', '.join(sorted(DEVICES))}")
    limits = DEVICES[name]
    width = entry["w"] / entry.get("fingers", 1)
    if width < limits["min_w"]:
        raise SizesError(f"{path} finger width {width:.3f} um is below {limits['min_w']} um")
    if entry["l"] < limits["min_l"]:
        raise SizesError(f"{path}.l {entry['l']} um is below {limits['min_l']} um")


def has_amplifier(sizes):
    return any(block in sizes for block in AMPLIFIER_BLOCKS)


def check(sizes):
    if not isinstance(sizes, dict):
        raise SizesError("sizes must be a JSON object")
    blocks = dict(FIRST_BLOCKS)
    if has_amplifier(sizes):
        missing = [block for block in AMPLIFIER_BLOCKS if block not in sizes]
        if missing:
            raise SizesError(f"sizes have no {', '.join(repr(block) for block in missing)} "
                             f"{'block' if len(missing) == 1 else 'blocks'}; the amplifier needs "
                             f"all of {', '.join(AMPLIFIER_BLOCKS)}")
        blocks.update(AMPLIFIER_BLOCKS)
    for block, fields in blocks.items():
        if block not in sizes:
            raise SizesError(f"sizes have no {block!r} block")
        check_fields(block, sizes[block], fields)
    for block in OPTIONAL_BLOCKS:
        if block in sizes:
            check_free_block(block, sizes[block])

    for block in [*blocks, *OPTIONAL_BLOCKS]:
        for path, entry in device_entries(block, sizes.get(block)):
            check_device(path, entry)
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
