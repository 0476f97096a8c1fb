import functools
import math
from dataclasses import dataclass

from scipy import optimize

from kisa_gmid.sizing import equations
from kisa_gmid.tables import table as tables

# The tables hold one finger of this width at each length.
FINGER = 4.5
# drain-source voltage at which a device counts as saturated for its reference current
SATURATED = 0.9


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """A device (or a series stack taken as one long device) at one bias."""

    current: float
    vgs: float
    gm: float
    gds: float
    cgs: float
    cgg: float
    cdd: float
    thermal: float
    flicker_20hz: float
    flicker_exponent: float

    @property
    def gm_id(self):
        return self.gm / self.current


@functools.lru_cache(maxsize=65536)
def density_bias(device, corner, length, id_per_um, vds, vsb, folder):
    """Vgs at which the table device carries id_per_um (A per um of width)."""
    table = tables.load(device, corner, folder)
    axis = table.axes["vgs"]

    def error(vgs):
        return math.log(tables.value_at(table, "id_w", length, vds, vsb, vgs) / id_per_um)

    low, high = float(axis[1]), float(axis[-1])
    try:
        if error(low) > 0 or error(high) < 0:
            raise DeviceError(f"{device} at {corner}, L={length:g} um cannot carry {id_per_um:.3g} A/um "
                              f"between vgs {low:g} and {high:g} V")
    except tables.TableError as problem:
        raise DeviceError(str(problem)) from None
    return float(optimize.brentq(error, low, high, xtol=1e-7, maxiter=200))


@functools.lru_cache(maxsize=65536)
def point(device, corner, *, width, length, current, vds, vsb=0.0, series=1, folder=tables.FOLDER):
    """A device of this width and length carrying current, or a stack of `series` such devices.

    A stack of k long devices in series is taken as one device of length kL:
    at the same Vgs it carries the current that one device of length L carries
    at k times the density, its gm and thermal noise are 1/k of that device's,
    its gds 1/k^2, its flicker current density 1/k^3 (k times the gate area),
    and its gate capacitance k times.
    """
    if width <= 0 or length <= 0 or current <= 0 or series < 1:
        raise DeviceError(f"{device}: width, length, current and series must be positive")
    table = tables.load(device, corner, folder)
    density = current * series / width
    vgs = density_bias(device, corner, length, density, vds, vsb, folder)
    scale = width / FINGER

    def read(name):
        return tables.value_at(table, name, length, vds, vsb, vgs) * scale

    return Point(
        current=current,
        vgs=vgs,
        gm=read("gm") / series,
        gds=read("gds") / series ** 2,
        cgs=read("cgs") * series,
        cgg=read("cgg") * series,
        cdd=read("cdd"),
        thermal=read("thermal_20hz") / series,
        flicker_20hz=read("flicker_20hz") / series ** 3,
        flicker_exponent=tables.value_at(table, "flicker_exponent", length, vds, vsb, vgs),
    )


def current_at(device, corner, *, width, length, vgs, vds, vsb=0.0, series=1, folder=tables.FOLDER):
    table = tables.load(device, corner, folder)
    return tables.value_at(table, "id_w", length, vds, vsb, vgs) * width / series


def saturation_voltage(device, corner, *, width, length, current, vsb=0.0, series=1, share=0.98,
                       folder=tables.FOLDER):
    """Vds at which the device carries `share` of its saturated current at that Vds.

    The saturated current is the straight line through the table's two
    highest Vds points, so that channel-length modulation is not taken for a
    shortfall. Between the lower Vds points the shortfall is taken as
    exponential in Vds, as it is in weak inversion.
    """
    table = tables.load(device, corner, folder)
    density = current * series / width
    vgs = density_bias(device, corner, length, density, SATURATED, vsb, folder)
    axis = [float(v) for v in table.axes["vds"]]
    currents = [tables.value_at(table, "id_w", length, v, vsb, vgs) for v in axis]
    slope = (currents[-1] - currents[-2]) / (axis[-1] - axis[-2])

    def saturated(v):
        return currents[-2] + slope * (v - axis[-2])

    shortfall = [1 - i / saturated(v) for v, i in zip(axis, currents)]
    target = 1 - share
    if shortfall[0] < target:
        return axis[0]
    for (v0, s0), (v1, s1) in zip(zip(axis, shortfall), zip(axis[1:], shortfall[1:])):
        if s0 >= target > s1:
            if s1 <= 0:
                return v0 + (v1 - v0) * (s0 - target) / (s0 - s1)
            weight = math.log(s0 / target) / math.log(s0 / s1)
            return v0 + weight * (v1 - v0)
    raise DeviceError(f"{device} at {corner}, L={length:g} um never reaches {share:.0%} of its current")


def solve(function, low, high, what):
    try:
        return float(optimize.brentq(function, low, high, xtol=1e-7, maxiter=200))
    except ValueError:
        raise DeviceError(f"no solution for {what} between {low:g} and {high:g} V") from None


def flicker_band(point_, low, high):
    """Power of the device's drain-current noise over low to high, A^2."""
    return equations.band_power(point_.thermal, point_.flicker_20hz, 20.0, point_.flicker_exponent, low, high)
