import argparse
import sys
from pathlib import Path

import klayout.db as db

from kisa_gmid import sizes as sizes_file
from kisa_gmid.layout.cells import cap_array, input_pair, input_res, pseudores
from kisa_gmid.layout.tech import DBU, LayoutError

CELLS = {
    "lna_input_pair": input_pair.build,
    "lna_cap_array": cap_array.build,
    "lna_pseudores": pseudores.build,
    "lna_input_res": input_res.build,
}


def draw(sizes, names=None):
    """Draw every cell in memory, one layout each, before anything is written."""
    names = list(CELLS) if names is None else names
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise LayoutError(f"unknown cell {', '.join(unknown)}; cells are {', '.join(CELLS)}")
    layouts = {}
    for name in names:
        layout = db.Layout()
        layout.dbu = DBU
        top = CELLS[name](layout, sizes)
        if top.name != name:
            raise LayoutError(f"builder of {name} made a top cell named {top.name}")
        layouts[name] = layout
    return layouts


def write(layouts, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, layout in layouts.items():
        path = folder / f"{name}.gds"
        layout.write(str(path))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kisa_gmid.layout.build",
                                     description="Draw the LNA cells into GDS files.")
    parser.add_argument("--sizes", default="design/lna.sizes.json")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", help="cells to draw; all when none are named")
    args = parser.parse_args(argv)
    try:
        sizes = sizes_file.load(args.sizes)
        layouts = draw(sizes, args.cells or None)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for path in write(layouts, args.out):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
