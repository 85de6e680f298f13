# ----------------------------------------------------------------------
# plots.py  Datasheet plots from the signoff sim run folders
# ----------------------------------------------------------------------
"""Plots from the run folders of signoff sim: the response and spectra at
tt, and the model's cutoff distribution against the transistor filter's
mismatch samples at slow.

    python3 -m lavbiq.plots [build folder] [output folder] [typical] [slow]
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import cutoff, read_columns  # noqa: E402

RUNS = {"ac": "lavbiq.sim.ac/spec/ac/tt/ac_response.txt",
        "twotone": "lavbiq.sim.twotone/spec/twotone/tt/twotone.txt",
        "twotone_lo": "lavbiq.sim.twotone_lo/spec/twotone_lo/tt/twotone.txt"}
SLOW = {"model": "lavbiq.sim.model/spec/model/slow/model_cutoff_khz.txt",
        "samples": "lavbiq.sim.ac/spec/ac/slow_sample_*/ac_response.txt",
        "nominal": "lavbiq.sim.model/spec/model/slow/filter/filter.txt"}
WINDOWS = {"twotone": (50e-6, 250e-6, (95e3, 100e3)), "twotone_lo": (80e-6, 480e-6, (47.5e3, 50e3))}


def response_plot(path, out):
    data = read_columns(path, 6)
    frequency = data[:, 0]
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for offset, label in ((0, "high range"), (3, "low range")):
        magnitude = np.hypot(data[:, offset + 1], data[:, offset + 2])
        level = 20 * np.log10(magnitude)
        corner = cutoff(frequency, level, level[0])
        ideal = level[0] - 10 * np.log10(1 + (frequency / corner) ** 8)
        axis.semilogx(frequency, level, label=f"{label}, -3 dB at {corner / 1e3:.1f} kHz")
        axis.semilogx(frequency, ideal, "k:", linewidth=0.8)
    axis.set_xlim(1e3, 3e6)
    axis.set_ylim(-100, 5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(title="whole filter extracted, tt; dotted: Butterworth", fontsize=8, title_fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def spectrum_plot(path, window, out, title):
    start, stop, tones = window
    data = read_columns(path, 2)
    points = 1 << 14
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, data[:, 0], data[:, 1])
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / points
    frequency = np.fft.rfftfreq(points, (stop - start) / points)
    level = 20 * np.log10(np.maximum(spectrum, 1e-12) / max(spectrum[np.argmin(abs(frequency - f))] for f in tones))
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    # one bin a 1/(stop - start), which falls on every tone and product
    axis.vlines(frequency / 1e3, -120, level, linewidth=1.2)
    axis.set_xlim(0, 3.2 * tones[1] / 1e3)
    axis.set_ylim(-100, 5)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Level (dBc)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def distribution_plot(build, out):
    model = np.loadtxt(build / SLOW["model"], ndmin=1)
    files = sorted(build.glob(SLOW["samples"]))
    if model.size < 100 or len(files) < 10:
        raise SystemExit(f"plots: {model.size} model cutoffs and {len(files)} transistor samples, too few to plot")
    samples = []
    for path in files:
        data = read_columns(path, 6)
        level = 20 * np.log10(np.hypot(data[:, 1], data[:, 2]))
        samples.append(cutoff(data[:, 0], level, level[0]) / 1e3)
    nominal = read_columns(build / SLOW["nominal"], 6)
    level = 20 * np.log10(np.hypot(nominal[:, 1], nominal[:, 2]))
    transistor = cutoff(nominal[:, 0], level, level[0]) / 1e3

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    bins = np.linspace(min(model.min(), min(samples)) - 0.5, max(model.max(), max(samples)) + 0.5, 60)
    axis.hist(model, bins=bins, density=True, alpha=0.6,
              label=f"model, {model.size} bootstrapped filters (mean {model.mean():.2f}, sigma {model.std(ddof=1):.2f})")
    axis.hist(samples, bins=bins, density=True, histtype="step", linewidth=1.5, color="k",
              label=f"transistor filter, {len(samples)} mismatch samples (mean {np.mean(samples):.2f}, "
                    f"sigma {np.std(samples, ddof=1):.2f})")
    axis.axvline(transistor, color="k", linestyle=":", linewidth=1, label=f"transistor filter, nominal {transistor:.2f}")
    axis.set_xlabel("High-range -3 dB frequency (kHz)")
    axis.set_ylabel("Density (1/kHz)")
    axis.set_title("slow corner (ss, wcs, 1.08 V, 85 C), model and extracted filter", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    build = Path(argv[0] if argv else "build/signoff")
    out = Path(argv[1] if len(argv) > 1 else "build/plots")
    views = argv[2:] or ["typical"]
    unknown = set(views) - {"typical", "slow"}
    if unknown:
        raise SystemExit(f"plots: no view named {', '.join(sorted(unknown))}; the views are typical and slow")
    out.mkdir(parents=True, exist_ok=True)
    names = []
    if "typical" in views:
        response_plot(build / RUNS["ac"], out / "response.png")
        spectrum_plot(build / RUNS["twotone"], WINDOWS["twotone"], out / "twotone.png",
                      "Output spectrum, 95 and 100 kHz at 80 mV each, high range (whole filter extracted, tt)")
        spectrum_plot(build / RUNS["twotone_lo"], WINDOWS["twotone_lo"], out / "twotone_lo.png",
                      "Output spectrum, 47.5 and 50 kHz at 80 mV each, low range (whole filter extracted, tt)")
        names += ["response", "twotone", "twotone_lo"]
    if "slow" in views:
        distribution_plot(build, out / "cutoff_slow.png")
        names.append("cutoff_slow")
    for name in names:
        print(f"wrote {out / name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
