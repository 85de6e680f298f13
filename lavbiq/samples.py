# ----------------------------------------------------------------------
# samples.py  Readers of the model bench's run folder
# ----------------------------------------------------------------------
"""The three files that the model bench writes: biquad B Monte Carlo
samples, the nominal IM3 grid and the nominal .noise of biquad B.

Each is comma-separated, with comment lines starting with # and one header
line. Every reader raises MeasurementError with the file and line on bad
input.
"""

import math
import os
from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError

SAMPLE_COLUMNS = ("group", "member", "k_hi", "f0_hi_hz", "q_hi", "k_lo", "f0_lo_hz", "q_lo", "offset_v")
GRID_COLUMNS = ("row", "q", "f0_hz", "tone_low_hz", "tone_high_hz", "lower_re", "lower_im", "upper_re", "upper_im")
NOISE_COLUMNS = ("frequency_hz", "output_v_rthz", "input_v_rthz")

MINIMUM_GROUPS = 20


# ----------------------------------------------------------------------
# Comma-separated tables
# ----------------------------------------------------------------------

def read_table(path, columns):
    """(line numbers, array of shape (rows, columns)) of a commented CSV file."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    header = None
    numbers, rows = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            words = [word.strip() for word in text.split(",")]
            if header is None:
                header = tuple(words)
                if header != columns:
                    raise MeasurementError(f"{path}:{number}: header {text!r}, expected {','.join(columns)!r}")
                continue
            if len(words) != len(columns):
                raise MeasurementError(f"{path}:{number}: {len(words)} fields, expected {len(columns)}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {text!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasurementError(f"{path}:{number}: holds nan or inf: {text!r}")
            numbers.append(number)
            rows.append(values)
    if header is None:
        raise MeasurementError(f"{path}: no header line, expected {','.join(columns)!r}")
    if not rows:
        raise MeasurementError(f"{path}: no rows after the header")
    return np.array(numbers), np.array(rows, dtype=float)


def _whole(path, numbers, values, name):
    for number, value in zip(numbers, values):
        if value != round(value):
            raise MeasurementError(f"{path}:{number}: {name} {value:g} is not a whole number")
    return values.astype(int)


def _positive(path, numbers, table, columns, names):
    for column in columns:
        bad = np.nonzero(table[:, column] <= 0)[0]
        if bad.size:
            raise MeasurementError(f"{path}:{numbers[bad[0]]}: {names[column]} must be positive")


# ----------------------------------------------------------------------
# Biquad B samples
# ----------------------------------------------------------------------

@dataclass
class Samples:
    """Biquad B samples in pairs that share one bias instance."""

    groups: np.ndarray      # group numbers, rising
    pairs: np.ndarray       # (groups, 2 members, 7 fields k_hi to offset_v)

    @property
    def count(self):
        return 2 * len(self.groups)


def read_samples(path):
    """Samples from biquad_samples.csv, every group with members 0 and 1."""
    numbers, table = read_table(path, SAMPLE_COLUMNS)
    group = _whole(path, numbers, table[:, 0], "group")
    member = _whole(path, numbers, table[:, 1], "member")
    _positive(path, numbers, table, (2, 3, 4, 5, 6, 7), SAMPLE_COLUMNS)

    first_line = {}
    slots = {}
    for number, name, index in zip(numbers, group, member):
        if index not in (0, 1):
            raise MeasurementError(f"{path}:{number}: member {index}, expected 0 or 1")
        first_line.setdefault(name, number)
        if (name, index) in slots:
            raise MeasurementError(f"{path}:{number}: group {name} has member {index} twice")
        slots[name, index] = number
    for name, number in first_line.items():
        if (name, 0) not in slots or (name, 1) not in slots:
            raise MeasurementError(f"{path}:{number}: group {name} is unpaired, it needs members 0 and 1")
    if len(first_line) < MINIMUM_GROUPS:
        raise MeasurementError(f"{path}: {len(first_line)} groups, at least {MINIMUM_GROUPS} needed")

    groups = np.array(sorted(first_line))
    position = {name: index for index, name in enumerate(groups)}
    pairs = np.empty((len(groups), 2, len(SAMPLE_COLUMNS) - 2))
    for row, name, index in zip(table, group, member):
        pairs[position[name], index] = row[2:]
    return Samples(groups, pairs)


# ----------------------------------------------------------------------
# IM3 grid
# ----------------------------------------------------------------------

@dataclass
class Im3Grid:
    """Third-order coefficients of nominal biquads, rows in rising Q.

    Each row holds its tone pairs in rising normalised centre frequency,
    with |coefficient| in dB and its phase unwrapped along that frequency.
    """

    q: np.ndarray
    f0: np.ndarray
    frequency: list
    lower_db: list
    lower_phase: list
    upper_db: list
    upper_phase: list

    @classmethod
    def from_table(cls, table, source="IM3 grid", numbers=None):
        """Grid from rows of row, q, f0_hz, tone_low_hz, tone_high_hz, lower_re, lower_im, upper_re, upper_im."""
        table = np.asarray(table, dtype=float)
        if numbers is None:
            numbers = np.arange(1, len(table) + 1)

        def fail(index, message):
            raise MeasurementError(f"{source}:{numbers[index]}: {message}")

        rows = {}
        for index, line in enumerate(table):
            _, quality, f0, low, high = line[:5]
            if quality <= 0 or f0 <= 0 or low <= 0:
                fail(index, "q, f0_hz and tone_low_hz must be positive")
            if not low < high:
                fail(index, "tone_low_hz must lie below tone_high_hz")
            if line[5] == line[6] == 0 or line[7] == line[8] == 0:
                fail(index, "a coefficient is zero, so it has no level in dB")
            rows.setdefault(line[0], []).append(index)
        if len(rows) < 2:
            raise MeasurementError(f"{source}: {len(rows)} grid rows, at least 2 needed")

        entries = []
        for indices in rows.values():
            first = table[indices[0]]
            for index in indices:
                if table[index, 1] != first[1] or table[index, 2] != first[2]:
                    fail(index, f"row {first[0]:g} changes its q or f0_hz")
            if len(indices) < 2:
                fail(indices[0], f"row {first[0]:g} has {len(indices)} tone pair, at least 2 needed")
            block = table[indices]
            normalised = (block[:, 3] + block[:, 4]) / 2 / first[2]
            order = np.argsort(normalised)
            if np.any(np.diff(normalised[order]) <= 0):
                fail(indices[0], f"row {first[0]:g} repeats a tone centre")
            lower = (block[:, 5] + 1j * block[:, 6])[order]
            upper = (block[:, 7] + 1j * block[:, 8])[order]
            entries.append((first[1], first[2], normalised[order], lower, upper, indices[0]))

        entries.sort(key=lambda entry: entry[0])
        qualities = np.array([entry[0] for entry in entries])
        if np.any(np.diff(qualities) <= 0):
            raise MeasurementError(f"{source}: two grid rows share one q")
        return cls(q=qualities,
                   f0=np.array([entry[1] for entry in entries]),
                   frequency=[entry[2] for entry in entries],
                   lower_db=[20 * np.log10(np.abs(entry[3])) for entry in entries],
                   lower_phase=[np.unwrap(np.angle(entry[3])) for entry in entries],
                   upper_db=[20 * np.log10(np.abs(entry[4])) for entry in entries],
                   upper_phase=[np.unwrap(np.angle(entry[4])) for entry in entries])


def read_im3_grid(path):
    """Im3Grid from im3_grid.csv."""
    numbers, table = read_table(path, GRID_COLUMNS)
    _whole(path, numbers, table[:, 0], "row")
    return Im3Grid.from_table(table, os.fspath(path), numbers)


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

@dataclass
class Noise:
    """Output and input-referred noise density of nominal biquad B, V/rtHz."""

    frequency: np.ndarray
    output: np.ndarray
    input: np.ndarray


def read_noise(path):
    """Noise from noise.csv, frequency rising."""
    numbers, table = read_table(path, NOISE_COLUMNS)
    if len(table) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    _positive(path, numbers, table, (0,), NOISE_COLUMNS)
    for column in (1, 2):
        bad = np.nonzero(table[:, column] < 0)[0]
        if bad.size:
            raise MeasurementError(f"{path}:{numbers[bad[0]]}: {NOISE_COLUMNS[column]} is negative")
    step = np.nonzero(np.diff(table[:, 0]) <= 0)[0]
    if step.size:
        raise MeasurementError(f"{path}:{numbers[step[0] + 1]}: frequency does not rise")
    return Noise(table[:, 0], table[:, 1], table[:, 2])
