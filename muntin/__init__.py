"""Measurement and calibration code of the muntin-loop clock generator."""
