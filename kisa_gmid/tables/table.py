import json
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy import optimize

from kisa_gmid import corners as corner_list

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "tables"
FORMAT = 1
DEVICES = ("nfet_01v8", "pfet_01v8")
AXES = ("lengths", "vsb", "vds", "vgs", "frequencies")
DERIVED = ("gm_id", "gm_gds", "ft", "id_w", "flicker_exponent")

# Positive quantities that vary exponentially with Vgs in weak inversion are
# interpolated in their logarithm, so that a point between two 20 mV steps
# does not read up to 7% high.
LOGARITHMIC = ("id", "gm", "gds", "gmb")
NOISE_PREFIXES = ("thermal_", "flicker_")

# a request this close to the end of an axis is taken as on it
EDGE = 1e-9


class TableError(ValueError):
    pass


class Table:
    def __init__(self, meta, axes, quantities):
        self.meta = meta
        self.axes = axes
        self.quantities = quantities

    @property
    def names(self):
        return tuple(self.quantities) + DERIVED

    def frequencies(self):
        return [float(value) for value in self.axes["frequencies"]]

    def curve(self, quantity, length, vds, vsb):
        """A quantity along the Vgs axis at one length, Vds and Vsb."""
        if quantity not in self.names:
            raise TableError(f"unknown quantity {quantity!r} in the {self.meta['device']} table; "
                             f"known: {', '.join(self.names)}")
        if quantity in DERIVED:
            return self._derived(quantity, length, vds, vsb)
        weights = [
            bracket(self.axes["lengths"], length, "L", logarithmic=True),
            bracket(self.axes["vsb"], vsb, "vsb"),
            bracket(self.axes["vds"], vds, "vds"),
        ]
        data = self.quantities[quantity]
        terms = []
        for i, wi in ((weights[0][0], 1 - weights[0][2]), (weights[0][1], weights[0][2])):
            for j, wj in ((weights[1][0], 1 - weights[1][2]), (weights[1][1], weights[1][2])):
                for k, wk in ((weights[2][0], 1 - weights[2][2]), (weights[2][1], weights[2][2])):
                    terms.append((data[i, j, k], wi * wj * wk))
        if is_logarithmic(quantity) and all(np.all(values > 0) for values, _ in terms):
            result = np.exp(sum(weight * np.log(values) for values, weight in terms))
        else:
            result = sum(weight * values for values, weight in terms)
        return np.asarray(result, dtype=float)

    def _derived(self, quantity, length, vds, vsb):
        with np.errstate(divide="ignore", invalid="ignore"):
            return derive(quantity, lambda name: self.curve(name, length, vds, vsb), self)


def derive(quantity, part, table):
    """A derived quantity from its parts, given by name through part()."""
    if quantity == "gm_id":
        return part("gm") / part("id")
    if quantity == "gm_gds":
        return part("gm") / part("gds")
    if quantity == "ft":
        return part("gm") / (2 * math.pi * part("cgg"))
    if quantity == "id_w":
        return part("id") / table.meta["width"]
    low, high = table.frequencies()[0], table.frequencies()[-1]
    return np.log(part(f"flicker_{low:g}hz") / part(f"flicker_{high:g}hz")) / math.log(high / low)


def is_logarithmic(name):
    return name in LOGARITHMIC or (name.startswith(NOISE_PREFIXES) and name.endswith("hz"))


def bracket(axis, value, name, logarithmic=False):
    """Indices on either side of a value and the weight of the upper one."""
    axis = np.asarray(axis, dtype=float)
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise TableError(f"{name} must be a number, not {value!r}")
    value = float(value)
    low, high = axis[0], axis[-1]
    span = max(abs(high - low), 1.0)
    if not math.isfinite(value) or value < low - EDGE * span or value > high + EDGE * span:
        raise TableError(f"{name}={value:g} is outside the table, which runs from {low:g} to {high:g}")
    value = min(max(value, low), high)
    if len(axis) == 1:
        return 0, 0, 0.0
    upper = int(np.searchsorted(axis, value, side="left"))
    upper = min(max(upper, 1), len(axis) - 1)
    lower = upper - 1
    if logarithmic:
        weight = math.log(value / axis[lower]) / math.log(axis[upper] / axis[lower])
    else:
        weight = (value - axis[lower]) / (axis[upper] - axis[lower])
    return lower, upper, min(max(weight, 0.0), 1.0)


def along(curve, vgs_axis, vgs, name):
    lower, upper, weight = bracket(vgs_axis, vgs, "vgs")
    a, b = curve[lower], curve[upper]
    if is_logarithmic(name) and a > 0 and b > 0:
        return float(math.exp((1 - weight) * math.log(a) + weight * math.log(b)))
    return float((1 - weight) * a + weight * b)


def vgs_at(gm_id, table, length, vds, vsb):
    """Vgs at which gm/ID first falls to a value, going up from its peak.

    Below the peak, junction leakage and the off current make gm/ID fall
    again, so a value there would have two answers. Above it, a model may
    leave a small rise in strong inversion, and the first crossing is taken.
    """
    if isinstance(gm_id, bool) or not isinstance(gm_id, (int, float, np.floating)) or not math.isfinite(gm_id):
        raise TableError(f"gm_id must be a number, not {gm_id!r}")
    gm = table.curve("gm", length, vds, vsb)
    current = table.curve("id", length, vds, vsb)
    with np.errstate(divide="ignore", invalid="ignore"):
        curve = gm / current
    vgs_axis = table.axes["vgs"]
    if not np.all(np.isfinite(curve)):
        raise TableError(f"the table has a gm/ID that is not finite at L={length:g}, vds={vds:g}, vsb={vsb:g}")
    peak = int(np.argmax(curve))
    branch = curve[peak:]
    least, greatest = branch.min(), branch[0]
    span = max(abs(greatest), 1.0) * EDGE
    if gm_id > greatest + span or gm_id < least - span:
        raise TableError(f"gm_id={gm_id:g} S/A is outside the table at L={length:g}, vds={vds:g}, "
                         f"vsb={vsb:g}, which reaches {least:.3g} to {greatest:.3g} S/A")
    gm_id = min(max(gm_id, least), greatest)
    crossing = int(np.argmax(branch <= gm_id))
    if crossing == 0:
        return float(vgs_axis[peak])
    start, stop = vgs_axis[peak + crossing - 1], vgs_axis[peak + crossing]
    if branch[crossing] == gm_id:
        return float(stop)

    # solve on the same interpolation that value_at uses, so that a lookup of
    # gm_id at the returned bias gives back the gm/ID asked for
    def error(vgs):
        return along(gm, vgs_axis, vgs, "gm") / along(current, vgs_axis, vgs, "id") - gm_id

    return float(optimize.brentq(error, start, stop, xtol=1e-12, rtol=1e-12, maxiter=200))


def path_for(folder, device, corner):
    return Path(folder) / f"{device}_{corner}.npz"


def save(table, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = path_for(folder, table.meta["device"], table.meta["corner"])
    arrays = {f"axis_{name}": np.asarray(values) for name, values in table.axes.items()}
    arrays.update({f"q_{name}": np.asarray(values) for name, values in table.quantities.items()})
    meta = dict(table.meta, format=FORMAT)
    arrays["meta"] = np.array(json.dumps(meta, sort_keys=True))
    temporary = path.with_suffix(".partial.npz")
    np.savez_compressed(temporary, **arrays)
    temporary.replace(path)
    return path


def check_names(device, corner):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")
    corner_list.find(corner, corner_list.table_corners())


_cache = {}


def load(device, corner, folder=FOLDER):
    try:
        check_names(device, corner)
    except corner_list.CornerError as error:
        raise TableError(str(error)) from None
    path = path_for(folder, device, corner)
    if not path.is_file():
        raise TableError(f"no table for {device} at {corner}: {path} is missing; "
                         "build the tables with 'kisa-gmid tables'")
    stamp = path.stat().st_mtime_ns
    key = (str(path), stamp)
    if key in _cache:
        return _cache[key]
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
        raise TableError(f"{path} is not a readable table: {error}") from None
    table = read(arrays, path, device, corner)
    _cache.clear()
    _cache[key] = table
    return table


def read(arrays, path, device, corner):
    if "meta" not in arrays:
        raise TableError(f"{path} has no meta record")
    try:
        meta = json.loads(str(arrays["meta"]))
    except json.JSONDecodeError as error:
        raise TableError(f"{path} has a garbled meta record: {error}") from None
    if meta.get("format") != FORMAT:
        raise TableError(f"{path} is table format {meta.get('format')!r}, not {FORMAT}")
    if meta.get("device") != device or meta.get("corner") != corner:
        raise TableError(f"{path} holds {meta.get('device')} at {meta.get('corner')}, "
                         f"not {device} at {corner}")
    axes = {}
    for name in AXES:
        values = arrays.get(f"axis_{name}")
        if values is None or values.ndim != 1 or len(values) == 0:
            raise TableError(f"{path} has no {name} axis")
        if not np.all(np.isfinite(values)) or (len(values) > 1 and np.any(np.diff(values) <= 0)):
            raise TableError(f"{path} has a {name} axis that is not finite and rising")
        axes[name] = values
    shape = tuple(len(axes[name]) for name in AXES[:4])
    quantities = {}
    for key, values in arrays.items():
        if not key.startswith("q_"):
            continue
        if values.shape != shape:
            raise TableError(f"{path}: {key[2:]} has shape {values.shape}, the axes give {shape}")
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: {key[2:]} holds a value that is not finite")
        quantities[key[2:]] = values
    for name in ("id", "gm", "gds", "cgg"):
        if name not in quantities:
            raise TableError(f"{path} has no {name}")
    return Table(meta, axes, quantities)


def value_at(table, quantity, length, vds, vsb, vgs):
    """A quantity at one bias. Derived quantities are formed from their parts
    at that bias, so that each part keeps its own interpolation."""
    if quantity in DERIVED:
        return derive(quantity, lambda name: value_at(table, name, length, vds, vsb, vgs), table)
    curve = table.curve(quantity, length, vds, vsb)
    return along(curve, table.axes["vgs"], vgs, quantity)


def lookup(device, quantity, *, corner, L, gm_id=None, vgs=None, vds, vsb=0.0, folder=FOLDER):
    """One quantity of a device at a bias, interpolated and never extrapolated.

    The bias is either vgs or gm_id, with vds and vsb; all voltages are
    magnitudes in the sense of the device. Currents, conductances,
    capacitances and noise densities are those of one finger of the table
    width (meta["width"] um); id_w is per micrometre of width.
    """
    if (gm_id is None) == (vgs is None):
        raise TableError("give exactly one of gm_id and vgs")
    table = load(device, corner, folder)
    if quantity not in table.names:
        raise TableError(f"unknown quantity {quantity!r}; the {device} table has {', '.join(table.names)}")
    if gm_id is not None:
        vgs = vgs_at(gm_id, table, L, vds, vsb)
    return float(value_at(table, quantity, L, vds, vsb, vgs))
