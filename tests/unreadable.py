"""GDS inputs that no check can judge."""

import gdstk


def garbled(path):
    path.write_bytes(b"this is not a GDS stream\n" * 8)
    return path


def no_cell(path):
    gdstk.Library(unit=1e-6, precision=1e-9).write_gds(str(path))
    return path


def two_tops(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in ("first", "second"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (5, 1), layer=8))
    library.write_gds(str(path))
    return path
