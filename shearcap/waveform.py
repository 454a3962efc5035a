# ------------------------------------------------------------------------------
# waveform.py    reading ngspice wrdata tables and finding edges
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A table that is missing, cut short, garbled or lacks a signal."""


@dataclass
class Table:
    time: np.ndarray
    signals: dict

    def __getitem__(self, name):
        try:
            return self.signals[name.lower()]
        except KeyError:
            raise WaveformError(f"the table has no signal {name}") from None

    def at(self, name, when):
        """Value of a signal at a time, linearly interpolated."""
        if not self.time[0] <= when <= self.time[-1]:
            raise WaveformError(f"{when:.4g} s lies outside the table ({self.time[0]:.4g} to {self.time[-1]:.4g} s)")
        return float(np.interp(when, self.time, self[name]))


def read_table(path, required=(), aliases=None):
    """A wrdata table written with wr_singlescale and wr_vecnames, with signals renamed by aliases."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path} holds {len(lines)} lines, too few for a waveform")

    aliases = {key.lower(): value.lower() for key, value in (aliases or {}).items()}
    names = [aliases.get(name.lower(), name.lower()) for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise WaveformError(f"{path}: the header does not start with time or repeats a name")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: a value is not a number") from None
        if not all(map(math.isfinite, row)):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(row)

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    table = Table(time, {name: data[:, column] for column, name in enumerate(names) if column})
    for name in required:
        table[name]
    return table


def crossings(time, values, level, rising):
    """Times at which values cross level upwards (rising) or downwards."""
    above = values > level
    if rising:
        places = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        places = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = values[places], values[places + 1]
    share = (level - start) / (end - start)
    return time[places] + share * (time[places + 1] - time[places])
