"""Reduced models of extracted gated clock nets, checked against ngspice."""

__version__ = "0.1.0"
