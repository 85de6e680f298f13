# ----------------------------------------------------------------------
# linearity.py  IM3 against tone level, and dynamic range
# ----------------------------------------------------------------------
"""IM3 of the high-range two-tone bench at several tone levels, the level
at which IM3 reaches -40 dBc, and the dynamic range it gives against the
integrated output noise.

    python3 -m lavbiq.linearity [build folder] [output folder]

reads the runs of ``make linearity`` (``signoff sim ... twotone --corner tt
--at tone=...`` and ``... noise --corner tt``).
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .measure import read_columns, two_tone

TONES = (95e3, 100e3)
WINDOW = (50e-6, 250e-6)
LIMIT_DBC = -40.0
RUNS = "lavbiq.sim.twotone/spec/twotone"
NOISE_LOG = "lavbiq.sim.noise/spec/noise/tt/run.log"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")


# ----------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------

def crossing(levels, im3_dbc, target=LIMIT_DBC):
    """(level at which IM3 reaches target, slope in dB per dB of level, extrapolated).

    IM3 in dBc is taken as straight against 20 log10(level) between
    neighbouring runs, so a pure third-order term gives a slope of 2. The
    first rising segment that brackets the target is used. Where no run
    brackets it, the end segment nearest to it is extended, and the result
    says so.
    """
    levels = np.asarray(levels, dtype=float)
    im3_dbc = np.asarray(im3_dbc, dtype=float)
    if levels.shape != im3_dbc.shape or levels.ndim != 1:
        raise MeasurementError("levels and IM3 figures differ in length")
    if levels.size < 2 or np.unique(levels).size < levels.size:
        raise MeasurementError("fewer than two distinct tone levels, or one level twice")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(im3_dbc)) and np.all(levels > 0)):
        raise MeasurementError("a tone level or IM3 figure is not a positive finite number")
    order = np.argsort(levels)
    decibels, im3_dbc = 20 * np.log10(levels[order]), im3_dbc[order]
    slopes = np.diff(im3_dbc) / np.diff(decibels)

    bracketing = [k for k in range(slopes.size)
                  if slopes[k] > 0 and im3_dbc[k] <= target <= im3_dbc[k + 1]]
    if bracketing:
        k, extrapolated = bracketing[0], False
    elif np.all(im3_dbc < target):
        k, extrapolated = slopes.size - 1, True
    elif np.all(im3_dbc > target):
        k, extrapolated = 0, True
    else:
        raise MeasurementError("IM3 crosses the target only while falling, so the sweep has no crossing")
    if slopes[k] <= 0:
        raise MeasurementError(f"IM3 falls as the tones rise (slope {slopes[k]:.2f} dB/dB), so it has no crossing")
    level_db = decibels[k] + (target - im3_dbc[k]) / slopes[k]
    return 10 ** (level_db / 20), float(slopes[k]), extrapolated


def dynamic_range_db(output_peak, noise_rms):
    """Output rms of one tone over the integrated output noise, dB."""
    if not (output_peak > 0 and noise_rms > 0):
        raise MeasurementError("the output level and the noise must be positive")
    return 20 * math.log10(output_peak / math.sqrt(2) / noise_rms)


def printed_figure(path, name):
    """The last value printed as 'name = number' in an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = [float(match.group(2)) for match in map(FIGURE.match, path.read_text().splitlines())
             if match and match.group(1) == name]
    if not found:
        raise MeasurementError(f"{path}: prints no {name}")
    return found[-1]


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def sweep(build):
    """[(tone level V, IM3 dBc, smaller output tone V)] of the tone runs, by level."""
    folders = sorted(Path(build, RUNS).glob("tt_tone_*"))
    if len(folders) < 2:
        raise MeasurementError(f"{Path(build, RUNS)}: fewer than two tone runs")
    rows = []
    for folder in folders:
        try:
            level = float(folder.name[len("tt_tone_"):])
        except ValueError:
            raise MeasurementError(f"{folder}: no tone level in the folder's name") from None
        data = read_columns(folder / "twotone.txt", 2)
        result = two_tone(data[:, 0], data[:, 1], *TONES, *WINDOW)
        rows.append((level, result["im3_dbc"], min(result["tone_low"], result["tone_high"])))
    return sorted(rows)


def plot(rows, level, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    levels = np.array([row[0] for row in rows])
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.semilogx(levels * 1e3, [row[1] for row in rows], "o-", label="two-tone transient")
    axis.axhline(LIMIT_DBC, color="r", linewidth=0.8)
    axis.axvline(level * 1e3, color="r", linewidth=0.8, linestyle="--",
                 label=f"-40 dBc at {level * 1e3:.0f} mV peak each")
    axis.set_xlabel("Tone level, peak differential each (mV)")
    axis.set_ylabel("IM3 (dBc)")
    axis.set_title("95 and 100 kHz, high range, tt, whole filter extracted", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    build = Path(argv[0] if argv else "build/signoff")
    out = Path(argv[1] if len(argv) > 1 else "build/plots")
    try:
        rows = sweep(build)
        level, slope, extrapolated = crossing([row[0] for row in rows], [row[1] for row in rows])
        gains = [row[2] / row[0] for row in rows]
        gain = float(np.interp(level, [row[0] for row in rows], gains))
        noise = printed_figure(build / NOISE_LOG, "vn_uvrms") * 1e-6
        dynamic_range = dynamic_range_db(level * gain, noise)
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for tone, im3, output in rows:
        print(f"im3_dbc_{tone * 1e3:.0f}mv = {im3:.2f}")
        print(f"tone_out_{tone * 1e3:.0f}mv = {output:.5f}")
    print(f"im3_slope_db_per_db = {slope:.3f}")
    print(f"tone_at_limit_mv = {level * 1e3:.1f}")
    if extrapolated:
        print("note: no two runs bracket -40 dBc, so tone_at_limit_mv extends the nearest segment")
    print(f"noise_uvrms = {noise * 1e6:.1f}")
    print(f"dynamic_range_db = {dynamic_range:.1f}")
    out.mkdir(parents=True, exist_ok=True)
    plot(rows, level, out / "linearity.png")
    print(f"wrote {out / 'linearity.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
