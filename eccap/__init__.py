"""Characterisation of sky130 devices and standard cells with ngspice."""

__version__ = "0.1.0"
