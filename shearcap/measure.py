# ------------------------------------------------------------------------------
# measure.py    DNL, INL and SNDR of converter records
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError

BITS = 8
STIMULI = ("ramp", "sine")
MIN_SAMPLES_PER_CODE = 32
LEAKAGE_LIMIT_DB = -40.0


class MeasureError(WaveformError):
    """A record that is truncated, garbled or not coherently sampled."""


@dataclass
class Linearity:
    counts: np.ndarray
    transitions: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    worst_dnl: float
    worst_dnl_code: int
    worst_inl: float
    worst_inl_code: int


# ------------------------------------------------------------------------------
# Record checks
# ------------------------------------------------------------------------------

def _samples(record):
    """The record as one row of finite floats."""
    try:
        values = np.asarray(record, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("garbled record: its samples are not numbers") from None
    if values.ndim != 1:
        raise MeasureError(f"garbled record: {values.ndim} dimensions, not one row of samples")
    if not len(values):
        raise MeasureError("truncated record: it holds no samples")
    bad = np.count_nonzero(~np.isfinite(values))
    if bad:
        raise MeasureError(f"garbled record: {bad} samples are NaN or infinite")
    return values


def _codes(record, bits):
    values = _samples(record)
    fractional = np.count_nonzero(values != np.round(values))
    if fractional:
        raise MeasureError(f"garbled record: {fractional} codes are not whole numbers")
    outside = np.count_nonzero((values < 0) | (values > 2**bits - 1))
    if outside:
        raise MeasureError(f"garbled record: {outside} codes lie outside 0 to {2**bits - 1}")
    return values.astype(int)


def _length(values, length):
    if length is None:
        return
    if len(values) < length:
        raise MeasureError(f"truncated record: {len(values)} samples, not {length}")
    if len(values) != length:
        raise MeasureError(f"record of {len(values)} samples, not {length}")


# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------

def worst(values):
    """Index and value of the largest magnitude, keeping its sign.

    NaN entries (the end codes of DNL and INL) are passed over, and of equal
    magnitudes the first is taken.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.any(np.isfinite(values)):
        raise MeasureError("no finite value to take the worst of")
    index = int(np.nanargmax(np.where(np.isfinite(values), np.abs(values), np.nan)))
    return index, float(values[index])


def code_density(codes, bits=BITS, stimulus="sine"):
    """DNL and INL in LSB from the histogram of a ramp or a sine record.

    The transition level T[k] is the input at which code k begins, from the
    share of samples below code k, H[k-1] / N. A ramp gives T[k] = H[k-1] / N
    in units of its span, and a sine gives T[k] = C - A cos(pi H[k-1] / N)
    (IEEE Std 1241, the section on code-density testing). The offset C and
    amplitude A drop out of the end-point fit, so C = 0 and A = 1 are used.

    The LSB is the mean width of the inner codes, (T[M-1] - T[1]) / (M - 2)
    for M codes, and for every inner code k

        DNL[k] = (T[k+1] - T[k]) / LSB - 1
        INL[k] = (T[k] - T[1]) / LSB - (k - 1)

    so INL is the deviation of a code's lower transition from the end-point
    line, equal to the sum of the DNL of the codes below it. Both are NaN at
    codes 0 and M-1, whose widths are set by the overdrive. A missing inner
    code has DNL -1. The record must reach both end codes and hold at least
    MIN_SAMPLES_PER_CODE samples for every code on average, where the standard
    error of one code's DNL from random phases is about 0.18 LSB.
    """
    if stimulus not in STIMULI:
        raise MeasureError(f"garbled record: unknown stimulus {stimulus!r}, not ramp or sine")
    levels = 2**bits
    values = _codes(codes, bits)
    if len(values) < MIN_SAMPLES_PER_CODE * levels:
        raise MeasureError(
            f"truncated record: {len(values)} samples, fewer than {MIN_SAMPLES_PER_CODE * levels} "
            f"({MIN_SAMPLES_PER_CODE} for each of {levels} codes)"
        )

    counts = np.bincount(values, minlength=levels)
    if not counts[0] or not counts[-1]:
        reached = [end for end in (0, levels - 1) if counts[end]]
        raise MeasureError(f"garbled record: the {stimulus} does not reach both end codes (reaches {reached or 'neither'})")
    if not counts[1:-1].any():
        raise MeasureError("garbled record: no sample falls in an inner code")

    # transition levels
    below = np.cumsum(counts)[:-1] / len(values)
    transitions = np.full(levels, np.nan)
    transitions[1:] = below if stimulus == "ramp" else -np.cos(np.pi * below)

    # end-point fit
    inner = np.arange(1, levels - 1)
    lsb = (transitions[-1] - transitions[1]) / (levels - 2)
    dnl = np.full(levels, np.nan)
    inl = np.full(levels, np.nan)
    dnl[inner] = (transitions[inner + 1] - transitions[inner]) / lsb - 1
    inl[inner] = (transitions[inner] - transitions[1]) / lsb - (inner - 1)

    dnl_code, worst_dnl = worst(dnl)
    inl_code, worst_inl = worst(inl)
    return Linearity(counts, transitions, dnl, inl, worst_dnl, dnl_code, worst_inl, inl_code)


# ------------------------------------------------------------------------------
# Spectrum and SNDR
# ------------------------------------------------------------------------------

def _power(values):
    """One-sided power of bins 0 to N/2, each bin but DC and Nyquist doubled."""
    power = np.abs(np.fft.rfft(values)) ** 2
    power[1:] *= 2
    if len(values) % 2 == 0:
        power[-1] /= 2
    return power


def coherence(values, cycles):
    """Fail unless the record holds exactly cycles whole periods of its tone.

    The tone must be the largest bin, and the weaker of its two neighbours must
    lie below LEAKAGE_LIMIT_DB against it. A frequency error of d bins leaks
    about 20 log10(d) dB into both neighbours, so the limit trips above about
    0.01 bin (0.1 bin leaks -21 dB). An ideal 8-bit quantizer leaves the
    weaker neighbour below -60 dB for a sine of -6 dBFS or more in 32 samples
    or more, and below -46 dB even at -20 dBFS. Taking the weaker neighbour
    keeps a harmonic that folds next to the tone from tripping the limit.
    """
    length = len(values)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise MeasureError(f"non-coherent record: cycles {cycles!r} is not a whole number")
    if cycles < 2:
        raise MeasureError(f"non-coherent record: cycles {cycles} leaves no bin below the tone but DC")
    if 2 * cycles >= length:
        raise MeasureError(f"non-coherent record: cycles {cycles} is at or above half the length {length}")
    if math.gcd(int(cycles), length) != 1:
        raise MeasureError(f"non-coherent record: cycles {cycles} and length {length} share the factor {math.gcd(int(cycles), length)}")

    magnitude = np.abs(np.fft.rfft(values))
    tone = 1 + int(np.argmax(magnitude[1:]))
    if tone != cycles:
        raise MeasureError(f"non-coherent record: the tone lies in bin {tone}, not in bin {cycles}")
    neighbour = min(magnitude[cycles - 1], magnitude[cycles + 1])
    leakage = 20 * math.log10(neighbour / magnitude[cycles]) if neighbour else -math.inf
    if leakage > LEAKAGE_LIMIT_DB:
        raise MeasureError(
            f"non-coherent record: {leakage:.1f} dB leaks into both bins next to the tone, above {LEAKAGE_LIMIT_DB:.0f} dB"
        )


def sndr_db(record, cycles, length=None):
    """SNDR in dB of a coherent record (codes or volts) of cycles whole periods.

    The signal is bin cycles of the FFT, and every other bin but DC is noise
    and distortion. A record without any is given as infinity.
    """
    values = _samples(record)
    _length(values, length)
    coherence(values, cycles)

    power = _power(values)
    signal = power[cycles]
    noise = power[1:].sum() - signal
    if noise <= 0:
        return math.inf
    return float(10 * np.log10(signal / noise))


def spectrum_db(record, cycles=None):
    """One-sided power of bins 0 to N/2 in dB against the signal bin.

    The signal bin is cycles when given, else the largest bin but DC. Empty
    bins are floored at -300 dB to keep plots finite.
    """
    values = _samples(record)
    power = _power(values)
    if len(power) < 2:
        raise MeasureError(f"truncated record: {len(values)} samples hold no bin but DC")
    if cycles is not None and not 0 < cycles < len(power):
        raise MeasureError(f"garbled record: no bin {cycles} among bins 1 to {len(power) - 1}")
    signal = power[cycles] if cycles is not None else power[1:].max()
    if not signal:
        raise MeasureError("garbled record: the signal bin is empty")
    return 10 * np.log10(np.maximum(power / signal, 1e-30))
