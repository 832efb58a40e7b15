"""Proquad I/Q modulator: sideband measurement and error model."""
