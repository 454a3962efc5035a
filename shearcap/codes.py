# ------------------------------------------------------------------------------
# codes.py    output codes picked by time from co-simulated runs
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, crossings

BITS = 8
DECISION_CYCLES = 8


class MissingCode(WaveformError):
    """A conversion whose bit-0 decision is not followed by its valid."""


@dataclass
class Conversion:
    sampled: float
    decided: float
    code: int | None
    valid_at: float | None


def clock_period(table, threshold):
    edges = crossings(table.time, table["clk"], threshold, rising=True)
    if len(edges) < 3:
        raise WaveformError("fewer than three rising clock edges")
    return float(np.median(np.diff(edges)))


def conversions(table, threshold):
    """Every conversion that sampled in the run, with the code that its own valid carried.

    The sampling instant is the falling edge of tsw, and the bit-0 decision
    follows it by eight clock cycles. The code is read from the first rising
    edge of valid after that decision and within one clock period of it,
    never by counting pulses, so a stale or missing valid cannot shift codes
    onto the wrong input.
    """
    period = clock_period(table, threshold)
    rises = crossings(table.time, table["valid"], threshold, rising=True)
    found = []
    for sampled in crossings(table.time, table["tsw"], threshold, rising=False):
        decided = sampled + DECISION_CYCLES * period
        if decided > table.time[-1]:
            break
        after = rises[(rises > decided) & (rises <= decided + period)]
        if not len(after):
            found.append(Conversion(sampled, decided, None, None))
            continue
        middle = after[0] + period / 4
        bits = [table.at(f"data{bit}", middle) > threshold for bit in range(BITS)]
        found.append(Conversion(sampled, decided, sum(bit << place for place, bit in enumerate(bits)), float(after[0])))
    return found


def complete(found):
    """The conversions, failing if any lacks its code."""
    for conversion in found:
        if conversion.code is None:
            raise MissingCode(f"no valid within one cycle of the bit-0 decision at {conversion.decided * 1e6:.3f} us")
    return found


def ideal_code(volts, vref):
    return int(np.clip(np.floor(volts / vref * 2**BITS), 0, 2**BITS - 1))


def worst_error(codes, ideals):
    """Largest code error in LSB, by magnitude, keeping its sign."""
    if not codes or len(codes) != len(ideals):
        raise ValueError("codes and ideal codes differ in number or are empty")
    errors = [code - ideal for code, ideal in zip(codes, ideals)]
    return max(errors, key=abs)


def transfer_fit(volts, codes, vref):
    """Offset and gain error in LSB from a straight line through the codes.

    The line code + 1/2 = gain * vin / LSB + offset is fitted by least squares,
    so an ideal converter gives 0 and 0 when its inputs are spread over
    fractions of an LSB. The gain error is the line's error at full scale less
    its offset. With eight inputs the quantisation alone leaves about 0.2 LSB
    of spread on the offset and 0.4 LSB on the gain.
    """
    volts = np.asarray(volts, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if volts.ndim != 1 or volts.shape != codes.shape or len(volts) < 3:
        raise ValueError("the fit needs at least three inputs, each with its code")
    if np.ptp(volts) < vref / 4:
        raise ValueError("the inputs span less than a quarter of the range")
    lsb = vref / 2**BITS
    gain, offset = np.polyfit(volts / lsb, codes + 0.5, 1)
    return float(offset), float((gain - 1) * 2**BITS)
