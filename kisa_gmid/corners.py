import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"

# tt at the temperatures of the cold and hot corners, beside the locked five
EXTRA = ({"name": "tt_cold", "process": "tt", "temp": 0.0},
         {"name": "tt_hot", "process": "tt", "temp": 100.0})


class CornerError(ValueError):
    pass


def locked(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"no limits file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path} is not valid TOML: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append({"name": entry["name"], "process": entry["process"],
                            "temp": float(entry["temp"])})
        except (KeyError, TypeError, ValueError):
            raise CornerError(f"{path} has a corner without name, process and temp: {entry}") from None
    if not corners:
        raise CornerError(f"{path} names no corner")
    return corners


def table_corners(path=LIMITS):
    """The locked corners, then tt at 0 C and 100 C."""
    corners = locked(path)
    names = {corner["name"] for corner in corners}
    return corners + [dict(corner) for corner in EXTRA if corner["name"] not in names]


def find(name, corners):
    for corner in corners:
        if corner["name"] == name:
            return corner
    known = ", ".join(corner["name"] for corner in corners)
    raise CornerError(f"unknown corner {name!r}; the corners are {known}")
