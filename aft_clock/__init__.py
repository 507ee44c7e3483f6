"""aft-clock: characteriser for sky130 sequential cells."""

__version__ = "0.1.0"
