"""Whole blocks drawn from the primitives and the router."""
