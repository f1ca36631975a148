"""Wire widths and via counts from branch currents."""

import math
from fractions import Fraction

# DC current density limits of the kit's technology LEF, in mA per um of width and mA per cut
DENSITY = {"Metal1": Fraction(1), "Metal2": Fraction(2), "Metal3": Fraction(2), "Metal4": Fraction(2), "Metal5": Fraction(2)}
VIA_CURRENT = Fraction(2, 5)

# Routes are drawn for twice the current that reaches the kit's limits
MARGIN = 2

MIN_WIDTH = {"Metal1": Fraction(16, 100), "Metal2": Fraction(20, 100), "Metal3": Fraction(20, 100),
             "Metal4": Fraction(20, 100), "Metal5": Fraction(20, 100)}
WIDTH_STEP = Fraction(1, 100)


class RouteError(ValueError):
    pass


def branch_current(currents):
    """The largest branch current in uA, after refusing a missing, negative or non-numeric one."""
    if currents is None or isinstance(currents, (str, bytes)):
        raise RouteError(f"branch currents must be a list of uA values, not {currents!r}")
    values = list(currents)
    if not values:
        raise RouteError("a route needs the current of at least one branch")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float, Fraction)) or not math.isfinite(value):
            raise RouteError(f"branch current {value!r} is not a number of uA")
        if value < 0:
            raise RouteError(f"branch current {value} uA is negative")
    return max(Fraction(value) for value in values)


def wire_width(layer, currents):
    """Width in um for the largest branch current, on the 10 nm step and never under the kit's minimum."""
    if layer not in DENSITY:
        raise RouteError(f"routes run on Metal1 to Metal5, not {layer}")
    need = MARGIN * branch_current(currents) / 1000 / DENSITY[layer]
    steps = math.ceil(need / WIDTH_STEP)
    return max(MIN_WIDTH[layer], steps * WIDTH_STEP)


def via_count(currents):
    """Cuts of each via array for the largest branch current, at least one."""
    need = MARGIN * branch_current(currents) / 1000 / VIA_CURRENT
    return max(1, math.ceil(need))
