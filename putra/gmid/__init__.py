"""gm/ID tables for SG13G2 devices."""

from putra.gmid.sweep import CORNERS, KINDS, LENGTHS, TEMPS, VSBS, SweepError, TableError, build
from putra.gmid.tables import Point, Tables, TableRangeError

__all__ = ["CORNERS", "KINDS", "LENGTHS", "TEMPS", "VSBS", "Point", "SweepError", "TableError", "TableRangeError",
           "Tables", "build"]
