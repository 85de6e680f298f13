# ----------------------------------------------------------------------
# model.py  Bootstrapped filter yield from biquad B samples
# ----------------------------------------------------------------------
"""Run as ``python3 -m lavbiq.model RUNDIR --transistor-khz X --transistor-ratio R``
from the model bench. RUNDIR holds biquad_samples.csv, im3_grid.csv and
noise.csv. The short test is printed first, then ``name = value`` lines.
"""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from .cascade import (S1, S2, Filters, Stages, bank_tangent, cutoff_frequency, integrated_noise, scale_biquad,
                      scale_low_range)
from .measure import MeasurementError
from .samples import read_im3_grid, read_noise, read_samples
from .shorttest import (SPECIFICATION, ShortTest, bin_counts, capability, figures_of_merit, inside, measured_figures,
                        true_figures, use_limits)

# Fields of a sample vector
FIELDS = ("ln_f0_hi", "q_hi", "k_hi", "ln_f0_lo", "q_lo", "k_lo", "offset_v")


# ----------------------------------------------------------------------
# Fitted distributions
# ----------------------------------------------------------------------

@dataclass
class Distributions:
    """Mean sample vector, and the covariance shares of the bias and of the local cells."""

    mean: np.ndarray
    bias: np.ndarray
    local: np.ndarray


def sample_vectors(pairs):
    """Vectors [ln f0_hi, q_hi, k_hi, ln f0_lo, q_lo, k_lo, offset_v] of the samples, shape (groups, 2, 7)."""
    k_hi, f0_hi, q_hi, k_lo, f0_lo, q_lo, offset = np.moveaxis(np.asarray(pairs, dtype=float), -1, 0)
    return np.stack((np.log(f0_hi), q_hi, k_hi, np.log(f0_lo), q_lo, k_lo, offset), axis=-1)


def _positive_semidefinite(matrix):
    values, vectors = np.linalg.eigh((matrix + matrix.T) / 2)
    return (vectors * np.clip(values, 0, None)) @ vectors.T


def _root(covariance):
    values, vectors = np.linalg.eigh(covariance)
    return vectors * np.sqrt(np.clip(values, 0, None))


def fit_distributions(vectors):
    """Mean, bias share and local share of sample vectors in pairs that share one bias.

    Analog Statistical Design for Manufacturability Using Linear and Nonlinear Response, Section V.

    The bias share is the covariance between the two members of a group and
    the local share is the rest of the total, each projected to positive
    semi-definite. Both use the group count as divisor, so that groups of
    identical members give a local share of zero.
    """
    vectors = np.asarray(vectors, dtype=float)
    groups = len(vectors)
    mean = vectors.reshape(-1, vectors.shape[-1]).mean(axis=0)
    deviation = vectors - mean
    total = np.einsum("gmi,gmj->ij", deviation, deviation) / (2 * groups)
    cross = deviation[:, 0].T @ deviation[:, 1] / groups
    bias = _positive_semidefinite(cross)
    return Distributions(mean, bias, _positive_semidefinite(total - bias))


# ----------------------------------------------------------------------
# Bootstrapped filters
# ----------------------------------------------------------------------

def build_filters(source_a, vectors_b, s1=S1, s2=S2):
    """Filters from sample vectors of A's source (before scaling) and of B, shape (filters, 7)."""
    source_a = np.atleast_2d(source_a)
    vectors_b = np.atleast_2d(vectors_b)
    high, low = biquad_ranges(source_a)
    scaled = {"high": scale_biquad(*high, s1, s2), "low": scale_low_range(high, low, s1, s2)}
    ranges = []
    for name, (f0, q, k) in (("high", (0, 1, 2)), ("low", (3, 4, 5))):
        ranges.append(Stages(k=np.stack((scaled[name][0], vectors_b[:, k])),
                             f0=np.stack((scaled[name][1], np.exp(vectors_b[:, f0]))),
                             q=np.stack((scaled[name][2], vectors_b[:, q]))))
    return Filters(high=ranges[0], low=ranges[1], offset=np.stack((source_a[:, 6], vectors_b[:, 6])))


def biquad_ranges(vectors):
    """((K, f0, Q) high, (K, f0, Q) low) of sample vectors, shape (filters, 7)."""
    vectors = np.atleast_2d(vectors)
    return ((vectors[:, 2], np.exp(vectors[:, 0]), vectors[:, 1]),
            (vectors[:, 5], np.exp(vectors[:, 3]), vectors[:, 4]))


def bootstrap_filters(distributions, count, generator, s1=S1, s2=S2):
    """Filters whose two stages share one bias draw and take one local draw each.

    Analog Statistical Design for Manufacturability Using Linear and Nonlinear Response, Section V, Figure 6.
    """
    size = len(distributions.mean)
    shared = generator.standard_normal((count, size)) @ _root(distributions.bias).T
    local = _root(distributions.local)
    source_a = distributions.mean + shared + generator.standard_normal((count, size)) @ local.T
    vectors_b = distributions.mean + shared + generator.standard_normal((count, size)) @ local.T
    return build_filters(source_a, vectors_b, s1, s2)


def output_offset(filters):
    """Output offset of every filter, K of B times the offset of A plus that of B (V)."""
    return filters.high.k[1] * filters.offset[0] + filters.offset[1]


# ----------------------------------------------------------------------
# Yield interval
# ----------------------------------------------------------------------

def population_yield(distributions, grid, count, generator):
    """Share of bootstrapped filters that meet every use limit."""
    figures, _ = true_figures(bootstrap_filters(distributions, count, generator), grid)
    return float(np.mean(inside(figures, use_limits())))


def yield_interval(vectors, grid, count, refits, seed, confidence=0.95):
    """(low, high) yield from refits on groups resampled with replacement.

    Analog Statistical Design for Manufacturability Using Linear and Nonlinear Response, Section V (bootstrap).
    """
    if refits < 2:
        raise MeasurementError("the yield interval needs at least two refits")
    if not isinstance(seed, np.random.SeedSequence):
        seed = np.random.SeedSequence(seed)
    resampling, *streams = seed.spawn(refits + 1)
    picker = np.random.default_rng(resampling)
    groups = len(vectors)
    yields = []
    for stream in streams:
        chosen = picker.integers(0, groups, groups)
        yields.append(population_yield(fit_distributions(vectors[chosen]), grid, count, np.random.default_rng(stream)))
    tail = (1 - confidence) / 2 * 100
    low, high = np.percentile(yields, (tail, 100 - tail))
    return float(low), float(high)


# ----------------------------------------------------------------------
# Whole evaluation
# ----------------------------------------------------------------------

def error_pct(model, reference):
    """|model / reference - 1| in percent."""
    if not reference > 0:
        raise MeasurementError(f"the reference {reference:g} must be positive")
    return abs(model / reference - 1) * 100


def evaluate(folder, transistor_khz, transistor_ratio, filters=20000, refits=200, seed=1, test=None,
             refit_filters=None):
    """Every figure of the model bench, by name, and the high-range cutoff of every bootstrapped filter (kHz)."""
    test = test or ShortTest()
    refit_filters = refit_filters or filters
    samples = read_samples(os.path.join(folder, "biquad_samples.csv"))
    grid = read_im3_grid(os.path.join(folder, "im3_grid.csv"))
    noise = read_noise(os.path.join(folder, "noise.csv"))
    point_seed, interval_seed = np.random.SeedSequence(seed).spawn(2)

    vectors = sample_vectors(samples.pairs)
    distributions = fit_distributions(vectors)
    nominal = build_filters(distributions.mean, distributions.mean)
    f3db_model = cutoff_frequency(nominal.high)[0] / 1e3
    ratio_model = cutoff_frequency(nominal.low)[0] / (f3db_model * 1e3)
    _, _, tangent, _ = bank_tangent(*biquad_ranges(vectors.reshape(-1, vectors.shape[-1])))

    generator = np.random.default_rng(point_seed)
    population = bootstrap_filters(distributions, filters, generator)
    true, clamped = true_figures(population, grid)
    measured = measured_figures(population, grid, noise, test, generator)
    bins = bin_counts(inside(measured, test.limits()), inside(true, use_limits()))
    merit = figures_of_merit(bins)
    _, low, high, _ = SPECIFICATION["f3db_high"]
    cp, cpk = capability(true["f3db_hi_khz"], low, high)
    yield_low, yield_high = yield_interval(vectors, grid, refit_filters, refits, interval_seed)

    figures = {
        "f3db_err_pct":    error_pct(f3db_model, transistor_khz),
        "f3db_model_khz":  f3db_model,
        "f3db_mean_khz":   float(np.mean(true["f3db_hi_khz"])),
        "f3db_sigma_khz":  float(np.std(true["f3db_hi_khz"], ddof=1)),
        "ratio_model":     ratio_model,
        "ratio_err_pct":   error_pct(ratio_model, transistor_ratio),
        "bank_loss_deg":   float(np.degrees(np.arctan(np.mean(tangent)))),
        "ratio_mean":      float(np.mean(true["ratio"])),
        "ratio_sigma":     float(np.std(true["ratio"], ddof=1)),
        "yield_pct":       yield_low * 100,
        "yield_point_pct": merit["yield"] * 100,
        "yield_upper_pct": yield_high * 100,
        "dl_pct":          None if merit["defect_level"] is None else merit["defect_level"] * 100,
        "yl_pct":          merit["yield_loss"] * 100,
        "ol_pct":          merit["overkill"] * 100,
        "bins_pp":         bins.pp,
        "bins_pf":         bins.pf,
        "bins_fp":         bins.fp,
        "bins_ff":         bins.ff,
        "cp":              cp,
        "cpk":             cpk,
        "im3_median_dbc":  float(np.median(true["im3_dbc"])),
        "im3_worst_dbc":   float(np.percentile(true["im3_dbc"], 99.9)),
        "offset_sigma_mv": float(np.std(output_offset(population), ddof=1)) * 1e3,
        "vn_uvrms":        float(integrated_noise(noise, nominal.high)[0]) * 1e6,
        "samples":         samples.count,
        "groups":          len(samples.groups),
        "clamped":         clamped,
    }
    return figures, true["f3db_hi_khz"]


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def _number(value):
    return np.format_float_positional(float(value), precision=6, unique=True, fractional=False, trim="-")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lavbiq.model")
    parser.add_argument("folder", metavar="RUNDIR", help="run folder with the three sample files")
    parser.add_argument("--transistor-khz", type=float, required=True,
                        help="high-range -3 dB frequency of the transistor filter at the same corner")
    parser.add_argument("--transistor-ratio", type=float, required=True,
                        help="low-range to high-range cutoff ratio of the transistor filter at the same corner")
    parser.add_argument("--filters", type=int, default=20000, help="bootstrapped filters at the point estimate")
    parser.add_argument("--refits", type=int, default=200, help="refits on resampled groups for the interval")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    if arguments.transistor_khz <= 0 or arguments.transistor_ratio <= 0 or arguments.filters < 2:
        parser.error("--transistor-khz and --transistor-ratio must be positive and --filters at least 2")

    test = ShortTest()
    results, cutoffs = evaluate(arguments.folder, arguments.transistor_khz, arguments.transistor_ratio,
                                arguments.filters, arguments.refits, arguments.seed, test)
    # kept beside the samples for the datasheet's distribution plot
    np.savetxt(os.path.join(arguments.folder, "model_cutoff_khz.txt"), cutoffs, fmt="%.4f")
    for line in test.describe():
        print(line)
    for name, value in results.items():
        if value is None:
            print(f"{name} is not printed: no bootstrapped part passes the test, so none ships")
            continue
        print(f"{name} = {_number(value)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
