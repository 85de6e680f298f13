# ----------------------------------------------------------------------
# shorttest.py  Short production test, bins and capability
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from .cascade import bin_noise, cutoff_frequency, filter_im3, filter_response, im3_dbc, output_noise_density
from .measure import MeasurementError

# Use limits of the specification's rows
SPECIFICATION = {
    # row            figure          low          high     unit
    "f3db_high":    ("f3db_hi_khz",  150.0,       250.0,   "kHz"),
    "cutoff_ratio": ("ratio",        0.485,       0.515,   ""),
    "im3":          ("im3_dbc",      -math.inf,   -40.0,   "dBc"),
}
GUARD_UNITS = {"f3db_hi_khz": " kHz", "ratio": "", "im3_dbc": " dB"}

# Use condition of the im3 row
IM3_TONES     = (95e3, 100e3)
IM3_AMPLITUDE = 0.08


# ----------------------------------------------------------------------
# Test definition
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class ShortTest:
    """Tones, record, tester error, guard bands and readings of the production test.

    Analog Statistical Design for Manufacturability Using Linear and Nonlinear Response, Section II, equation 1.

    cutoff_reading is "levels" (two tone levels through the fourth-order
    Butterworth magnitude) or "direct" (the true cutoff plus a fixed and a
    Gaussian tester error in kHz).
    """

    cutoff_tones_high:  tuple = (20e3, 200e3)
    cutoff_tones_low:   tuple = (10e3, 100e3)
    cutoff_amplitude:   float = 0.08
    cutoff_record:      float = 200e-6
    cutoff_reading:     str   = "levels"
    level_sigma_db:     float = 0.02
    cutoff_sigma_khz:   float = 0.0
    cutoff_offset_khz:  float = 0.0
    im3_tones:          tuple = IM3_TONES
    im3_amplitude:      float = IM3_AMPLITUDE
    im3_record:         float = 200e-6
    im3_sigma_db:       float = 0.5
    guard_cutoff_khz:   float = 1.5
    guard_ratio:        float = 0.003
    guard_im3_db:       float = 1.0

    def __post_init__(self):
        if self.cutoff_reading not in ("levels", "direct"):
            raise ValueError(f"cutoff_reading {self.cutoff_reading!r} is neither 'levels' nor 'direct'")
        records = ((self.cutoff_tones_high, self.cutoff_record), (self.cutoff_tones_low, self.cutoff_record),
                   (self.im3_tones, self.im3_record))
        for tones, record in records:
            low, high = tones
            if not 0 < low < high:
                raise ValueError(f"tones {low:g} and {high:g} Hz must be positive and rising")
            for frequency in (*tones, 2 * low - high, 2 * high - low):
                periods = frequency * record
                if abs(periods - round(periods)) > 1e-6:
                    raise ValueError(f"{frequency:g} Hz does not fall on a bin of a {record * 1e6:g} us record")

    def guard(self, figure):
        return {"f3db_hi_khz": self.guard_cutoff_khz, "ratio": self.guard_ratio, "im3_dbc": self.guard_im3_db}[figure]

    def limits(self):
        """Test limits of every figure, the use limits moved inside by the guard bands."""
        return {figure: (low + self.guard(figure), high - self.guard(figure))
                for figure, low, high, _ in SPECIFICATION.values()}

    def describe(self):
        """The test as plain text lines, with no '=' in them."""
        def khz(tones):
            return f"{tones[0] / 1e3:g} kHz and {tones[1] / 1e3:g} kHz"

        lines = ["Short production test"]
        if self.cutoff_reading == "levels":
            lines += [
                f"  cutoff, high range: tones {khz(self.cutoff_tones_high)}, {self.cutoff_amplitude * 1e3:g} mV peak "
                f"each, record {self.cutoff_record * 1e6:g} us",
                f"  cutoff, low range: tones {khz(self.cutoff_tones_low)}, same amplitude and record",
                f"  level L(f): 20 log10 of the output tone phasor plus its bin noise, with tester sigma "
                f"{self.level_sigma_db:g} dB",
                "  cutoff reading: fc is f2 (10^(-G/10) - 1)^(-1/8), G being L(f2) - L(f1) in dB "
                "(fourth-order Butterworth magnitude)",
            ]
        else:
            lines += [
                f"  cutoff reading: the true -3 dB frequency of each range plus {self.cutoff_offset_khz:g} kHz "
                f"and a tester sigma of {self.cutoff_sigma_khz:g} kHz",
            ]
        lines += [
            "  ratio reading: fc of the low range over fc of the high range",
            f"  IM3: tones {khz(self.im3_tones)}, {self.im3_amplitude * 1e3:g} mV peak each, "
            f"record {self.im3_record * 1e6:g} us",
            "  IM3 reading: 20 log10 of the larger product over the smaller tone, every phasor with its bin noise, "
            f"then tester sigma {self.im3_sigma_db:g} dB",
        ]
        limits = self.limits()
        for row, (figure, low, high, unit) in SPECIFICATION.items():
            unit = f" {unit}" if unit else ""
            test_low, test_high = limits[figure]
            if math.isinf(low):
                span, test_span = f"at most {high:g}", f"at most {test_high:g}"
            else:
                span, test_span = f"{low:g} to {high:g}", f"{test_low:g} to {test_high:g}"
            lines.append(f"  {row}: {figure} {test_span}{unit} at test, {span}{unit} in use "
                         f"(guard band {self.guard(figure):g}{GUARD_UNITS[figure]})")
        return lines


# ----------------------------------------------------------------------
# Figures of every filter
# ----------------------------------------------------------------------

def true_figures(filters, grid):
    """True figures of every filter against the specification, and the count of stages clamped in the grid.

    Analog Statistical Design for Manufacturability Using Linear and Nonlinear Response, Section II, equations 1 to 3.
    """
    high = cutoff_frequency(filters.high)
    low = cutoff_frequency(filters.low)
    phasors, clamped = filter_im3(filters.high, grid, IM3_TONES, IM3_AMPLITUDE)
    figures = {"f3db_hi_khz": high / 1e3, "f3db_lo_khz": low / 1e3, "ratio": low / high, "im3_dbc": im3_dbc(*phasors)}
    return figures, clamped


def _with_noise(phasor, frequency, stages, noise, record, generator):
    if noise is None:
        return phasor
    density = output_noise_density(noise, frequency, stages)
    return phasor + bin_noise(np.broadcast_to(density, np.shape(phasor)), record, generator)


def _level_cutoff(stages, tones, test, noise, generator):
    levels = []
    for tone in tones:
        phasor = _with_noise(filter_response(tone, stages) * test.cutoff_amplitude, tone, stages, noise,
                             test.cutoff_record, generator)
        levels.append(20 * np.log10(np.abs(phasor)) + test.level_sigma_db * generator.standard_normal(phasor.shape))
    excess = 10 ** (-(levels[1] - levels[0]) / 10) - 1
    # a record that shows no roll-off at f2 reads an infinite cutoff, so it fails
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(excess > 0, tones[1] * excess ** (-1 / 8), np.inf)


def measured_figures(filters, grid, noise, test, generator):
    """Figures of every filter as the short test reads them.

    Analog Statistical Design for Manufacturability Using Linear and Nonlinear Response, Section II, equation 1.

    noise of None leaves the bin noise out.
    """
    # the low range reuses the high-range input-referred density, the only .noise run
    if test.cutoff_reading == "levels":
        high = _level_cutoff(filters.high, test.cutoff_tones_high, test, noise, generator)
        low = _level_cutoff(filters.low, test.cutoff_tones_low, test, noise, generator)
    else:
        cutoffs = []
        for stages in (filters.high, filters.low):
            true = cutoff_frequency(stages) / 1e3
            error = test.cutoff_offset_khz + test.cutoff_sigma_khz * generator.standard_normal(true.shape)
            cutoffs.append((true + error) * 1e3)
        high, low = cutoffs

    low_tone, high_tone = test.im3_tones
    (lower, upper, tone_low, tone_high), _ = filter_im3(filters.high, grid, test.im3_tones, test.im3_amplitude)
    frequencies = (2 * low_tone - high_tone, 2 * high_tone - low_tone, low_tone, high_tone)
    phasors = [_with_noise(phasor, frequency, filters.high, noise, test.im3_record, generator)
               for phasor, frequency in zip((lower, upper, tone_low, tone_high), frequencies)]
    im3 = im3_dbc(*phasors) + test.im3_sigma_db * generator.standard_normal(lower.shape)
    return {"f3db_hi_khz": high / 1e3, "ratio": low / high, "im3_dbc": im3}


def inside(figures, limits):
    """True for every filter whose figures all lie inside their limits."""
    passing = True
    for figure, (low, high) in limits.items():
        value = np.asarray(figures[figure])
        passing = passing & (value >= low) & (value <= high)
    return passing


def use_limits():
    return {figure: (low, high) for figure, low, high, _ in SPECIFICATION.values()}


# ----------------------------------------------------------------------
# Bins and figures of merit
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Bins:
    """Test and use bin counts, test outcome first (PF passes test and fails use)."""

    pp: int
    pf: int
    fp: int
    ff: int

    @property
    def total(self):
        return self.pp + self.pf + self.fp + self.ff


def bin_counts(test_pass, use_pass):
    """Bins of a population from its test and use outcomes.

    Analog Statistical Design for Manufacturability Using Linear and Nonlinear Response, Section II, equation 1.
    """
    test_pass = np.asarray(test_pass, dtype=bool)
    use_pass = np.asarray(use_pass, dtype=bool)
    if test_pass.shape != use_pass.shape:
        raise ValueError("test and use outcomes differ in length")
    return Bins(pp=int(np.count_nonzero(test_pass & use_pass)), pf=int(np.count_nonzero(test_pass & ~use_pass)),
                fp=int(np.count_nonzero(~test_pass & use_pass)), ff=int(np.count_nonzero(~test_pass & ~use_pass)))


def figures_of_merit(bins):
    """Yield loss, overkill, defect level and yield, as fractions.

    The defect level is None when no part passes the test, as nothing ships.

    Analog Statistical Design for Manufacturability Using Linear and Nonlinear Response, Section II, equation 1.
    """
    if bins.total == 0:
        raise MeasurementError("the population is empty")
    shipped = bins.pf + bins.pp
    return {"yield_loss": (bins.ff + bins.fp) / bins.total,
            "overkill": bins.fp / bins.total,
            "defect_level": bins.pf / shipped if shipped else None,
            "yield": (bins.pp + bins.fp) / bins.total}


# ----------------------------------------------------------------------
# Capability
# ----------------------------------------------------------------------

def capability(values, lower, upper):
    """(Cp, Cpk) of values against the lower and upper specification limits.

    Efficient Analog Circuit Synthesis with simultaneous Yield and Robustness Optimization,
    Section III.B, equations 2 and 3.
    """
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasurementError("capability needs at least two values")
    mean = np.mean(values)
    sigma = np.std(values, ddof=1)
    if sigma == 0:
        raise MeasurementError("the values do not vary, so Cp and Cpk are unbounded")
    return (upper - lower) / (6 * sigma), min(upper - mean, mean - lower) / (3 * sigma)
