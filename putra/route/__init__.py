"""Metal1 to Metal3 routes between placed primitives."""

from putra.route.block import Block, Pin, Placement
from putra.route.width import RouteError, branch_current, via_count, wire_width

__all__ = ["Block", "Pin", "Placement", "RouteError", "branch_current", "via_count", "wire_width"]
