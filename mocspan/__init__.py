"""Mocspan measurement code: waveforms, codes, levels and power."""

LSB_VOLTS = 1.0 / 128
BITS = 7
