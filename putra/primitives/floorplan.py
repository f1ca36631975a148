"""Common-centroid unit orders."""


class FloorplanError(ValueError):
    pass


def centroid_rows(groups, units_per_group, rows):
    """Rows of group names whose every group shares one centroid.

    Each row is a palindrome holding every group equally often, so every group's centroid
    lies at the row's middle in x and at the array's middle in y.
    """
    if rows < 1 or units_per_group < 1:
        raise FloorplanError("rows and units must be positive")
    if units_per_group % rows:
        raise FloorplanError(f"{units_per_group} units per group do not split into {rows} rows")
    per_row = units_per_group // rows
    if per_row % 2:
        raise FloorplanError(f"{per_row} units per group in a row is odd, so a row can't be mirrored")
    half = len(groups) * per_row // 2
    order = []
    for row in range(rows):
        first = [groups[(index + row) % len(groups)] for index in range(half)]
        order.append(first + first[::-1])
    return order


def centroid(order, group):
    """The (x, y) centroid of a group in unit pitches."""
    places = [(x, y) for y, row in enumerate(order) for x, name in enumerate(row) if name == group]
    if not places:
        raise FloorplanError(f"group {group} is not in the floorplan")
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


def check_size(value, least, what):
    """Refuse a size in um under least or off the 10 nm grid.

    The kit's grid is 5 nm, but units are mirrored about their middle, so a size must keep its half on
    that grid.
    """
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value < float("inf"):
        raise FloorplanError(f"{what} {value!r} is not a size in um")
    if value < least:
        raise FloorplanError(f"{what} {value!r} um must be {least} um or more")
    if abs(value * 100 - round(value * 100)) > 1e-6:
        raise FloorplanError(f"{what} {value!r} um must be a multiple of 10 nm, so that its half, about which "
                             "the unit is mirrored, lies on the kit's 5 nm grid")


def check_count(value, least, what):
    """Refuse a count that is not a whole number of least or more."""
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise FloorplanError(f"{what} {value!r} must be a whole number of {least} or more")


def check_name(name):
    """Refuse a cell name that can't name a GDS cell, a file and a subcircuit alike."""
    if not isinstance(name, str) or not name or not (name[0].isalpha() or name[0] == "_") or \
            not all(character.isalnum() or character == "_" for character in name) or not name.isascii():
        raise FloorplanError(f"cell name {name!r} must be letters, digits and underscores, starting with a letter")
