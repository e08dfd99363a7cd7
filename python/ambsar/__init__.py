"""Measurements and simulation drivers of the ambsar current-mode SAR ADC macro."""

LSB = 200e-9
CODES = 256
FULL_SCALE = LSB * CODES
T255_IDEAL = 255 * LSB
