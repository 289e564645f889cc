"""Logical effort of sky130 hd cells from genetically extracted BSIM3v3 cards."""

__version__ = "0.1.0"
