"""Waveform records written by ngspice's wrdata, and the edges and samples taken from them."""

import math
import re
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A record that can't be measured."""


class Wave:
    """Columns of one record on a common, possibly uneven time axis."""

    def __init__(self, time, columns, source="record"):
        self.time = np.asarray(time, dtype=float)
        self.columns = {name: np.asarray(values, dtype=float) for name, values in columns.items()}
        self.source = source

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise WaveError(f"{self.source} has no column {name}") from None

    @property
    def end(self):
        return self.time[-1]

    def at(self, name, times):
        """Values of a column at the given times, linearly interpolated."""
        times = np.asarray(times, dtype=float)
        if np.any(times < self.time[0]) or np.any(times > self.time[-1]):
            raise WaveError(f"{self.source} ends at {self.time[-1]:.6g} s, before a sample that is needed")
        return np.interp(times, self.time, self[name])

    def crossings(self, name, level, rising):
        """Times at which a column crosses a level upwards (rising) or downwards."""
        values = self[name]
        above = values > level
        if rising:
            index = np.nonzero(~above[:-1] & above[1:])[0]
        else:
            index = np.nonzero(above[:-1] & ~above[1:])[0]
        before, after = values[index], values[index + 1]
        share = (level - before) / (after - before)
        return self.time[index] + share * (self.time[index + 1] - self.time[index])


def _name(word):
    """wrdata writes a vector either bare or as v(name)."""
    match = re.fullmatch(r"v\((.+)\)", word, re.IGNORECASE)
    return (match[1] if match else word).lower()


def read_wave(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    The first line names the columns, the first of which is time. Every following line must hold one
    finite number for each column, and time must never run backwards.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise WaveError(f"{path} is empty")

    names = [_name(word) for word in lines[0].split()]
    if len(names) < 2:
        raise WaveError(f"{path} names fewer than two columns")
    if any(re.fullmatch(r"[-+.\deE]+", name) for name in names):
        raise WaveError(f"{path} has no header line of column names")
    missing = [name for name in required if name not in names[1:]]
    if missing:
        raise WaveError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise WaveError(f"{path} line {number} holds {len(words)} fields for {len(names)} columns (truncated or garbled)")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path} line {number} holds a field that is not a number") from None
        if not all(map(math.isfinite, row)):
            raise WaveError(f"{path} line {number} holds a value that is not finite")
        rows.append(row)
    if not text.endswith("\n"):
        raise WaveError(f"{path} ends in the middle of a line (truncated)")
    if len(rows) < 2:
        raise WaveError(f"{path} holds fewer than two rows of data")

    data = np.array(rows)
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        first = int(np.nonzero(steps < 0)[0][0]) + 3
        raise WaveError(f"{path} runs backwards in time at line {first}")
    if time[-1] <= time[0]:
        raise WaveError(f"{path} spans no time")

    columns = {}
    for index, name in enumerate(names[1:], start=1):
        columns.setdefault(name, data[:, index])
    return Wave(time, columns, source=str(path))
