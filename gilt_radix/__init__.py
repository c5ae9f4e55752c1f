"""Measurement code of the gilt-radix converter: radix calibration, product code and linearity."""
