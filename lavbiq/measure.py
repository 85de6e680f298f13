# ----------------------------------------------------------------------
# measure.py  Tones, IM3 and cutoff from ngspice output
# ----------------------------------------------------------------------
"""Measurements that the benches make outside ngspice.

Run as ``python3 -m lavbiq.measure twotone FILE ...``, ``... ac FILE`` or
``... section FILE`` from a bench's post step; each prints ``name = value``
lines.
"""

import argparse
import math
import os
import sys

import numpy as np

from .errors import MeasurementError
from .fit import fit_biquad


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_columns(path, columns):
    """Rows of an ngspice wrdata file as an array of shape (rows, columns)."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise MeasurementError(f"{path}:{number}: {len(words)} columns, expected {columns}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    data = np.array(rows, dtype=float)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds nan or inf")
    return data


# ----------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------

def tone_phasors(time, value, frequencies, start, stop, points=8192):
    """Complex peak amplitude of each frequency over the window [start, stop).

    The window must hold a whole number of periods of every frequency, so
    that each one falls on a bin and no leakage window is needed.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value differ in length, or are empty")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)")
    span = stop - start
    for frequency in frequencies:
        periods = frequency * span
        if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
            raise MeasurementError(f"the window holds {periods:.6g} periods of {frequency:g} Hz, not a whole number")

    # uniform resampling, end point left out
    grid = start + span * np.arange(points) / points
    samples = np.interp(grid, time, value)

    phasors = []
    for frequency in frequencies:
        if frequency * span * 2 >= points:
            raise MeasurementError(f"{points} points cannot resolve {frequency:g} Hz over {span:g} s")
        basis = np.exp(-2j * math.pi * frequency * grid)
        phasors.append(2.0 * np.mean(samples * basis))
    return np.array(phasors)


def two_tone(time, value, low_tone, high_tone, start, stop):
    """Tone and third-order product amplitudes, and IM3 in dBc.

    IM3 is the larger of the products at 2 f1 - f2 and 2 f2 - f1 against the
    smaller of the two output tones.
    """
    if not 0 < low_tone < high_tone:
        raise MeasurementError("tones must be positive and in rising order")
    products = (2 * low_tone - high_tone, 2 * high_tone - low_tone)
    if products[0] <= 0:
        raise MeasurementError("the lower product falls at or below DC")
    amplitude = np.abs(tone_phasors(time, value, (low_tone, high_tone, *products), start, stop))
    tones, third = amplitude[:2], amplitude[2:]
    if tones.min() <= 0:
        raise MeasurementError("an output tone is missing")
    return {
        "tone_low": tones[0],
        "tone_high": tones[1],
        "product_low": third[0],
        "product_high": third[1],
        "im3_dbc": 20 * math.log10(max(third.max(), 1e-30) / tones.min()),
    }


# ----------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------

def cutoff(frequency, magnitude_db, reference_db):
    """First frequency where the response falls through reference - 3 dB.

    Interpolated linearly in dB against log frequency between the two points
    that straddle it.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    if frequency.size < 2 or frequency.shape != magnitude_db.shape:
        raise MeasurementError("frequency and magnitude differ in length, or are empty")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequency must be positive and rising")
    level = reference_db - 3.0
    if magnitude_db[0] <= level:
        raise MeasurementError("the response starts below the -3 dB level")
    below = np.nonzero(magnitude_db <= level)[0]
    if below.size == 0:
        raise MeasurementError("the response never falls 3 dB")
    after = below[0]
    before = after - 1
    share = (magnitude_db[before] - level) / (magnitude_db[before] - magnitude_db[after])
    low, high = math.log10(frequency[before]), math.log10(frequency[after])
    return 10 ** (low + share * (high - low))


def butterworth_deviation(frequency, response, order=4, span=(0.01, 3.0)):
    """Largest deviation in dB from a Butterworth response of the same order.

    The response is normalised to its value at the lowest frequency and to its
    own -3 dB frequency, then compared point by point from span[0] to span[1]
    times that cutoff. Returns (deviation_db, cutoff_hz).
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if np.any(magnitude <= 0):
        raise MeasurementError("the response has a zero or negative magnitude")
    magnitude_db = 20 * np.log10(magnitude)
    corner = cutoff(frequency, magnitude_db, magnitude_db[0])
    if frequency[0] > span[0] * corner or frequency[-1] < span[1] * corner:
        raise MeasurementError(f"the sweep does not cover {span[0]:g} to {span[1]:g} times the cutoff")
    inside = (frequency >= span[0] * corner) & (frequency <= span[1] * corner)
    ideal_db = -10 * np.log10(1 + (frequency[inside] / corner) ** (2 * order))
    deviation = magnitude_db[inside] - magnitude_db[0] - ideal_db
    return float(np.max(np.abs(deviation))), corner


# ----------------------------------------------------------------------
# Bench post steps
# ----------------------------------------------------------------------

def _print(name, value):
    print(f"{name} = {value:.6g}")


def tone_amplitude(given, parameter=None, environment=None):
    """Input peak of each tone, V.

    A run that sets the deck's tone parameter (signoff sim --at tone=...)
    exports it as SIGNOFF_<PARAMETER>, which then replaces the given level.
    """
    environment = os.environ if environment is None else environment
    text = environment.get(f"SIGNOFF_{parameter.upper()}", "") if parameter else ""
    if not text:
        return given
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_{parameter.upper()} is {text!r}, not a level") from None
    if not value > 0:
        raise MeasurementError(f"SIGNOFF_{parameter.upper()} is {value}, not a positive level")
    return value


def _twotone(arguments):
    data = read_columns(arguments.file, 2)
    result = two_tone(data[:, 0], data[:, 1], arguments.tones[0], arguments.tones[1], *arguments.window)
    amplitude = tone_amplitude(arguments.amplitude, arguments.amplitude_parameter)
    _print("im3_dbc", result["im3_dbc"])
    for key in ("tone_low", "tone_high"):
        _print("gain_db", 20 * math.log10(result[key] / amplitude))


def section(frequency, source, output, floor_db=20.0):
    """(K, f0 in Hz, Q) of the section from source to output.

    The fit stops at the first point where the section has fallen floor_db
    below its DC gain, so that poles far above the section do not pull it.
    """
    if not floor_db > 0:
        raise MeasurementError(f"the fit floor must lie below the DC gain, not at {floor_db:g} dB")
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(output, dtype=complex) / np.asarray(source, dtype=complex)
    if not np.all(np.isfinite(ratio)):
        raise MeasurementError("the section response is not finite")
    below = np.nonzero(np.abs(ratio) < 10 ** (-floor_db / 20) * np.abs(ratio[0]))[0]
    if below.size == 0:
        raise MeasurementError(f"the section never falls {floor_db:g} dB, so it is not a low-pass")
    return fit_biquad(frequency, ratio, upper=frequency[below[0]])


def _ac(arguments):
    data = read_columns(arguments.file, 3 * len(arguments.names))
    for index, name in enumerate(arguments.names):
        columns = data[:, 3 * index:3 * index + 3]
        if index and not np.array_equal(columns[:, 0], data[:, 0]):
            raise MeasurementError(f"{arguments.file}: the sweeps do not share one frequency axis")
        deviation, _ = butterworth_deviation(columns[:, 0], columns[:, 1] + 1j * columns[:, 2])
        _print(f"bw_dev_{name}_db", deviation)


def _section(arguments):
    names = arguments.names
    data = read_columns(arguments.file, 6 * len(names))
    for index, name in enumerate(names):
        columns = data[:, 6 * index:6 * index + 6]
        if not (np.array_equal(columns[:, 0], data[:, 0]) and np.array_equal(columns[:, 3], data[:, 0])):
            raise MeasurementError(f"{arguments.file}: the sweeps do not share one frequency axis")
        source = columns[:, 1] + 1j * columns[:, 2]
        output = columns[:, 4] + 1j * columns[:, 5]
        gain, f0, quality = section(data[:, 0], source, output)
        _print(f"q_{name}", quality)
        _print(f"f0_{name}_khz", f0 / 1e3)
        _print(f"k_{name}", gain)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lavbiq.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    tone = commands.add_parser("twotone", help="IM3 and tone gains from time, v(out) columns")
    tone.add_argument("file")
    tone.add_argument("--tones", nargs=2, type=float, required=True, metavar="HZ")
    tone.add_argument("--window", nargs=2, type=float, required=True, metavar="S")
    tone.add_argument("--amplitude", type=float, required=True, help="input peak of each tone, V")
    tone.add_argument("--amplitude-parameter", metavar="NAME",
                      help="deck parameter whose SIGNOFF_NAME, when a run sets it, replaces --amplitude")
    sweep = commands.add_parser("ac", help="Butterworth deviation from frequency, real, imaginary columns")
    sweep.add_argument("file")
    sweep.add_argument("--names", nargs="+", required=True, help="one name a response, in column order")
    fit = commands.add_parser("section", help="Q, pole and gain of a section from its source and output columns")
    fit.add_argument("file")
    fit.add_argument("--names", nargs="+", required=True, help="one name a source and output pair, in column order")
    arguments = parser.parse_args(argv)

    # a bench's post step names files in its run folder
    beside = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.file)
    if os.path.exists(beside):
        arguments.file = beside
    {"twotone": _twotone, "ac": _ac, "section": _section}[arguments.command](arguments)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
