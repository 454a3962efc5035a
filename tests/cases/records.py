# ------------------------------------------------------------------------------
# records.py    synthetic quantizer records with known linearity
# ------------------------------------------------------------------------------

import numpy as np

BITS = 8


def transitions(bits=BITS, changes=None):
    """Transition levels in LSB, T[k] at the start of code k, index 0 unused.

    changes maps an inner code to the change of its width in LSB, so
    {100: 0.4, 101: -0.4} widens code 100 and narrows code 101 to match.
    """
    levels = 2**bits
    widths = np.ones(levels)
    for code, change in (changes or {}).items():
        widths[code] += change
    starts = np.full(levels, np.nan)
    starts[1:] = 1 + np.concatenate(([0.0], np.cumsum(widths[1:-1])))
    return starts


def quantize(inputs, starts):
    """Codes of inputs in LSB, code k for T[k] <= input < T[k+1]."""
    return np.searchsorted(starts[1:], np.asarray(inputs, dtype=float), side="right")


def ramp(bits=BITS, per_lsb=100, overrange=2.0):
    """A ramp in LSB from -overrange to full scale plus overrange, per_lsb samples each LSB.

    Samples sit half a step off the grid, so none falls on a transition that
    is a multiple of 1 / per_lsb and every count is exact.
    """
    steps = int(round((2**bits + 2 * overrange) * per_lsb))
    return -overrange + (np.arange(steps) + 0.5) / per_lsb


def sine(length, cycles, amplitude, bits=BITS, phase=0.3, error=0.0):
    """A sine in LSB about mid-scale, of cycles + error periods in the record."""
    times = np.arange(length) / length
    return 2 ** (bits - 1) + amplitude * np.sin(2 * np.pi * (cycles + error) * times + phase)


def full_scale(bits=BITS, dbfs=0.0):
    """Amplitude in LSB of a sine of dbfs against half the full-scale range."""
    return 2 ** (bits - 1) * 10 ** (dbfs / 20)
