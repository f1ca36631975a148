"""Own layout checks."""

from putra.checks.layout import CheckError, Design
from putra.checks.rules import CHECKS, Result, centroid, dummies, ring_closed, run

__all__ = ["CHECKS", "CheckError", "Design", "Result", "centroid", "dummies", "ring_closed", "run"]
