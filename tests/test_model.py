# ----------------------------------------------------------------------
# test_model.py  Yield model of the bootstrapped filter
# ----------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lavbiq.biquad import BUTTERWORTH_Q, capacitors, parameters
from lavbiq.cascade import (DESIGN_LOSS, S1, S2, Filters, Stages, bank_tangent, bin_noise, capacitor_scaling,
                            cascade_products, cutoff_frequency, filter_response, integrated_noise, interpolate_im3,
                            output_noise_density, scale_biquad, scale_low_range)
from lavbiq.measure import MeasurementError, cutoff
from lavbiq.model import (Distributions, bootstrap_filters, error_pct, fit_distributions, main, output_offset,
                          population_yield, sample_vectors, yield_interval)
from lavbiq.samples import (GRID_COLUMNS, NOISE_COLUMNS, SAMPLE_COLUMNS, Im3Grid, Noise, read_im3_grid, read_noise,
                            read_samples)
from lavbiq.shorttest import (ShortTest, bin_counts, capability, figures_of_merit, inside, measured_figures,
                              true_figures, use_limits)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
Q_A, Q_B = BUTTERWORTH_Q
K_DESIGN = 1 / (1 + DESIGN_LOSS * (1 + DESIGN_LOSS))


def write_csv(path, columns, rows):
    lines = ["# written by test_model.py", ",".join(columns)]
    lines += [",".join(f"{value:.10g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def quiet_grid(quality=(0.4, 2.0), level=1e-3):
    """A grid whose products sit near -100 dBc, so IM3 passes every part."""
    rows = []
    for row, q in enumerate(quality):
        for centre in (0.2, 0.5, 0.8, 1.1):
            rows.append((row, q, 200e3, centre * 200e3 - 2.5e3, centre * 200e3 + 2.5e3, level, 0.0, level, 0.0))
    return Im3Grid.from_table(rows)


def synthetic_run(folder, groups=200, f0=160e3, seed=3):
    """Run folder of biquad B samples with a shared bias draw, a two-row IM3 grid and flat noise."""
    generator = np.random.default_rng(seed)
    rows = []
    for group in range(groups):
        bias = generator.normal(0, (0.03, 0.005, 0.002, 0.002, 2e-3))
        for member in (0, 1):
            local = generator.normal(0, (0.004, 0.004, 0.001, 0.001, 2.5e-3))
            shift = math.exp(bias[0] + local[0])
            quality = Q_B + bias[1] + local[1]
            gain = K_DESIGN + bias[2] + local[2]
            ratio = 0.5 * (1 + bias[3] + local[3])
            rows.append((group, member, gain, f0 * shift, quality, gain, ratio * f0 * shift, quality,
                         bias[4] + local[4]))
    write_csv(folder / "biquad_samples.csv", SAMPLE_COLUMNS, rows)

    grid = []
    for row, (quality, pole) in enumerate(((0.5412, 190e3), (1.3066, 195e3))):
        for centre in (0.4, 0.475, 0.55, 0.625, 0.7):
            lower = 0.3 * quality * (1 + centre) * np.exp(-1j * (0.5 + 2 * centre))
            upper = 0.3 * quality * (1 + 0.8 * centre) * np.exp(-1j * (0.7 + 2.2 * centre))
            grid.append((row, quality, pole, centre * pole - 2.5e3, centre * pole + 2.5e3,
                         lower.real, lower.imag, upper.real, upper.imag))
    write_csv(folder / "im3_grid.csv", GRID_COLUMNS, grid)

    frequency = np.logspace(3, math.log10(200e3), 116)
    density = 0.15e-6 * np.sqrt(1 + 2e3 / frequency)
    write_csv(folder / "noise.csv", NOISE_COLUMNS, np.column_stack((frequency, density, density)))
    return folder


# ----------------------------------------------------------------------
# IM3 of cascaded stages
# ----------------------------------------------------------------------

def test_equal_stages_in_phase_add_their_products():
    coefficient, amplitude = 0.4 * np.exp(0.7j), 0.08
    one, _, _ = cascade_products(amplitude, amplitude, [coefficient], [1.0], [1.0], [1.0])
    two, _, _ = cascade_products(amplitude, amplitude, [coefficient, coefficient], [1.0, 1.0], [1.0, 1.0], [1.0, 1.0])
    assert 20 * math.log10(abs(two) / abs(one)) == pytest.approx(20 * math.log10(2), abs=0.01)


def test_stages_in_antiphase_cancel():
    coefficient, amplitude = 0.4 * np.exp(0.7j), 0.08
    one, _, _ = cascade_products(amplitude, amplitude, [coefficient], [1.0], [1.0], [1.0])
    two, _, _ = cascade_products(amplitude, amplitude, [coefficient, -coefficient], [1.0, 1.0], [1.0, 1.0],
                                 [1.0, 1.0])
    assert abs(two) < 1e-5 * abs(one)


def test_two_stage_sum_weights_each_stage_by_its_responses():
    # unequal complex responses, so a swapped tone, product or stage shows
    amplitude = 0.08
    c_a, c_b = 0.3 - 0.2j, -0.1 + 0.5j
    h_a1, h_a2, h_ap = 0.9 - 0.3j, 0.7 - 0.6j, 1.0 - 0.1j
    h_b1, h_b2, h_bp = 1.1 - 0.4j, 0.8 - 0.9j, 1.2 - 0.2j
    product, tone_1, tone_2 = cascade_products(amplitude, amplitude, [c_a, c_b], [h_a1, h_b1], [h_a2, h_b2],
                                               [h_ap, h_bp])
    b1, b2 = h_a1 * amplitude, h_a2 * amplitude
    assert product == pytest.approx(c_a * amplitude ** 3 * h_bp + c_b * b1 * b1 * np.conj(b2), rel=1e-12)
    assert tone_1 == pytest.approx(h_a1 * h_b1 * amplitude, rel=1e-12)
    assert tone_2 == pytest.approx(h_a2 * h_b2 * amplitude, rel=1e-12)


# ----------------------------------------------------------------------
# Bins
# ----------------------------------------------------------------------

def population(pp, pf, fp, ff):
    test = [True] * pp + [True] * pf + [False] * fp + [False] * ff
    use = [True] * pp + [False] * pf + [True] * fp + [False] * ff
    order = np.random.default_rng(7).permutation(len(test))
    return np.array(test)[order], np.array(use)[order]


@pytest.mark.parametrize("counts, yield_loss, overkill, defect_level", [
    ((6, 1, 2, 1), 3 / 10, 2 / 10, 1 / 7),
    # FP with FF and PF with PP swapped
    ((1, 6, 1, 2), 3 / 10, 1 / 10, 6 / 7),
    # test and use swapped, so PF with FP
    ((6, 2, 1, 1), 2 / 10, 1 / 10, 2 / 8),
])
def test_bins_and_figures_of_merit(counts, yield_loss, overkill, defect_level):
    bins = bin_counts(*population(*counts))
    assert (bins.pp, bins.pf, bins.fp, bins.ff) == counts
    merit = figures_of_merit(bins)
    assert merit["yield_loss"] == pytest.approx(yield_loss, abs=1e-12)
    assert merit["overkill"] == pytest.approx(overkill, abs=1e-12)
    assert merit["defect_level"] == pytest.approx(defect_level, abs=1e-12)
    assert merit["yield"] == pytest.approx((counts[0] + counts[2]) / 10, abs=1e-12)


def test_empty_population_fails():
    with pytest.raises(MeasurementError):
        figures_of_merit(bin_counts(*population(0, 0, 0, 0)))


# ----------------------------------------------------------------------
# Lossy scaling of B to A
# ----------------------------------------------------------------------

def test_design_scaling_matches_the_capacitor_table():
    # 5 % loss gives C1 1.825, C2 0.577 for A and 0.695, 1.514 for B (normalised to gm and w0)
    s1, s2 = capacitor_scaling(0.05)
    assert s1 == pytest.approx(1.825 / 0.695, rel=2e-3)
    assert s2 == pytest.approx(0.577 / 1.514, rel=2e-3)
    assert capacitor_scaling() == (S1, S2)


@pytest.mark.parametrize("f0, quality, s1, s2", [(192e3, Q_B, S1, S2), (160e3, 1.25, S1, S2),
                                                (192e3, Q_B, 2.0, 0.5)])
def test_lossy_scaling_matches_the_analytic_stage(f0, quality, s1, s2):
    gm = 12.1e-6
    loss = 0.05 * gm
    c1, c2 = capacitors(gm, f0, quality, loss, loss)
    sample = parameters(gm, c1, c2, loss, loss)
    expected = parameters(gm, s1 * c1, s2 * c2, loss, loss)
    found = scale_biquad(*sample, s1=s1, s2=s2)
    assert [float(value) for value in found] == pytest.approx(expected, rel=1e-3)

    # the lossless mapping, Q from sqrt(C2/C1), misses A by more than 1 %
    lossless_q = sample[2] * math.sqrt(s2 / s1)
    assert abs(lossless_q / expected[2] - 1) > 0.01


def banked_biquad(tangent, output_share=1.0, gm=12.1e-6, f0=192e3, quality=Q_B, s1=1.0, s2=1.0):
    """Both ranges of a biquad whose banks double C1 and C2 times output_share, with loss tangent tangent."""
    loss = 0.025 * gm
    c1, c2 = capacitors(gm, f0, quality, loss, loss)
    c1, c2 = s1 * c1, s2 * c2
    return (parameters(gm, c1, c2, loss, loss),
            parameters(gm, 2 * c1, 2 * c2 * output_share, loss, loss, tangent))


@pytest.mark.parametrize("tangent, share", [(0.01, 1.0), (0.005, 1.012), (0.0, 0.99)])
def test_bank_tangent_is_read_back_from_both_ranges(tangent, share):
    high, low = banked_biquad(tangent, share)
    _, _, found, _ = bank_tangent(high, low)
    assert float(found) == pytest.approx(tangent, abs=1e-9)


@pytest.mark.parametrize("tangent, share", [(0.01, 1.0), (0.01, 1.015), (0.004, 0.985)])
def test_bank_loss_scaled_to_a_matches_the_analytic_stage(tangent, share):
    high, low = banked_biquad(tangent, share)
    expected = banked_biquad(tangent, share, s1=S1, s2=S2)[1]
    found = scale_low_range(high, low)
    assert [float(value) for value in found] == pytest.approx(expected, rel=1e-9)

    # a scaling that takes the whole damping for node loss puts Q of A low by
    # about 0.86 tan(d)
    ignored = scale_biquad(*low)
    assert float(ignored[1]) == pytest.approx(expected[1], rel=1e-9)
    assert float(ignored[2]) / expected[2] - 1 < -tangent / 2


def test_without_bank_loss_both_scalings_agree():
    high, low = banked_biquad(0.0)
    assert [float(value) for value in scale_low_range(high, low)] == pytest.approx(
        [float(value) for value in scale_biquad(*low)], rel=1e-9)


def test_bank_loss_adds_its_tangent_to_one_over_q():
    high, low = banked_biquad(0.0)
    lossy = banked_biquad(0.01)[1]
    assert 1 / lossy[2] - 1 / low[2] == pytest.approx(0.01, rel=1e-9)
    assert lossy[:2] == pytest.approx(low[:2], rel=1e-12)


def test_lossless_scaling_gives_the_low_q_of_the_review():
    s1, s2 = capacitor_scaling(0.05)
    assert Q_B * math.sqrt(s2 / s1) == pytest.approx(0.498, abs=1e-3)


# ----------------------------------------------------------------------
# Response and cutoff
# ----------------------------------------------------------------------

def test_butterworth_pair_cuts_off_at_its_pole_frequency():
    # 3.000 dB down, a hair under the pole frequency of a Butterworth pair
    f0 = np.array([150e3, 192e3, 250e3])
    stages = Stages(np.ones((2, 3)), np.vstack((f0, f0)), np.tile([[Q_A], [Q_B]], (1, 3)))
    assert cutoff_frequency(stages) == pytest.approx(f0 * (10 ** 0.3 - 1) ** 0.125, rel=1e-6)


def test_cutoff_agrees_with_a_dense_sweep():
    stages = Stages(np.array([[0.95], [0.97]]), np.array([[180e3], [200e3]]), np.array([[0.6], [1.45]]))
    frequency = np.logspace(3, 6, 30001)
    level = 20 * np.log10(np.abs(filter_response(frequency, stages)))
    assert cutoff_frequency(stages)[0] == pytest.approx(cutoff(frequency, level, level[0]), rel=1e-5)


# ----------------------------------------------------------------------
# IM3 grid
# ----------------------------------------------------------------------

def plane(q, normalised):
    lower = 10 ** ((-20 + 10 * normalised - 4 * q) / 20) * np.exp(1j * (2.5 + 3 * normalised + 0.3 * q))
    upper = 10 ** ((-26 + 6 * normalised + 2 * q) / 20) * np.exp(1j * (-1.0 - 2 * normalised + 0.8 * q))
    return lower, upper


def plane_grid():
    rows = []
    for row, (q, f0) in enumerate(((0.5, 190e3), (1.0, 196e3), (1.5, 200e3))):
        for normalised in (0.4, 0.55, 0.7):
            lower, upper = plane(q, normalised)
            centre = normalised * f0
            rows.append((row, q, f0, centre - 2.5e3, centre + 2.5e3, lower.real, lower.imag, upper.real, upper.imag))
    return Im3Grid.from_table(rows)


def test_interpolation_returns_a_grid_point():
    lower, upper, clamped = interpolate_im3(plane_grid(), 1.0, 196e3, 0.55 * 196e3)
    assert lower == pytest.approx(plane(1.0, 0.55)[0], rel=1e-12)
    assert upper == pytest.approx(plane(1.0, 0.55)[1], rel=1e-12)
    assert not clamped


def test_interpolation_follows_a_plane_in_between():
    q = np.array([0.7, 1.2, 1.45])
    f0 = np.array([185e3, 192e3, 210e3])
    normalised = np.array([0.45, 0.6, 0.68])
    lower, upper, clamped = interpolate_im3(plane_grid(), q, f0, normalised * f0)
    assert lower == pytest.approx(plane(q, normalised)[0], rel=1e-9)
    assert upper == pytest.approx(plane(q, normalised)[1], rel=1e-9)
    assert not np.any(clamped)


def test_interpolation_clamps_and_flags_outside_the_grid():
    lower, _, clamped = interpolate_im3(plane_grid(), np.array([0.3, 1.7, 1.0]), 200e3,
                                        np.array([0.5, 0.5, 0.9]) * 200e3)
    assert list(clamped) == [True, True, True]
    assert lower[0] == pytest.approx(plane(0.5, 0.5)[0], rel=1e-9)
    assert lower[1] == pytest.approx(plane(1.5, 0.5)[0], rel=1e-9)
    assert lower[2] == pytest.approx(plane(1.0, 0.7)[0], rel=1e-9)


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

def stage(k, f0, quality, frequency):
    s = 1j * frequency / f0
    return k / (s * s + s / quality + 1)


def test_noise_of_two_stages():
    noise = Noise(np.array([1e2, 1e6]), np.array([2e-7, 2e-7]), np.array([1e-7, 1e-7]))
    stages = Stages(np.array([[0.9], [0.95]]), np.array([[190e3], [195e3]]), np.array([[Q_A], [Q_B]]))
    h_a, h_b = stage(0.9, 190e3, Q_A, 150e3), stage(0.95, 195e3, Q_B, 150e3)
    expected = 1e-14 * (abs(h_a * h_b) ** 2 + abs(h_b) ** 2)
    assert output_noise_density(noise, 150e3, stages)[0] == pytest.approx(expected, rel=1e-9)


def test_integrated_noise_of_flat_stages():
    # unit stages far above the band pass twice the input density
    noise = Noise(np.array([1e3, 200e3]), np.array([1e-7, 1e-7]), np.array([1e-7, 1e-7]))
    stages = Stages(np.ones((2, 1)), np.full((2, 1), 1e12), np.full((2, 1), 0.7))
    assert integrated_noise(noise, stages)[0] == pytest.approx(1e-7 * math.sqrt(2 * 199e3), rel=1e-6)


def test_bin_noise_power():
    draws = bin_noise(np.full(400000, 1e-14), 200e-6, np.random.default_rng(2))
    assert np.mean(np.abs(draws) ** 2) == pytest.approx(2 * 1e-14 / 200e-6, rel=0.01)


# ----------------------------------------------------------------------
# Short test definitions
# ----------------------------------------------------------------------

# Ten parts, both stages at one pole frequency (kHz), K of 1, Q of A at the
# Butterworth value. Butterworth parts cut off at their pole frequency. Part 8
# (Q_B 1.2) cuts off at 148.95 kHz and reads 153.38 kHz through the tone
# levels. Part 9 (Q_B 1.45) cuts off at 153.00 kHz and reads 148.30 kHz.
PARTS = [(149.0, Q_B), (149.8, Q_B), (150.5, Q_B), (192.0, Q_B), (200.0, Q_B),
         (247.5, Q_B), (251.0, Q_B), (156.0, 1.2), (146.0, 1.45), (220.0, Q_B)]


def part_filters():
    f0 = np.array([part[0] for part in PARTS]) * 1e3
    quality = np.vstack((np.full(len(PARTS), Q_A), [part[1] for part in PARTS]))
    gain = np.ones((2, len(PARTS)))
    return Filters(high=Stages(gain, np.vstack((f0, f0)), quality),
                   low=Stages(gain, np.vstack((f0, f0)) / 2, quality),
                   offset=np.zeros((2, len(PARTS))))


def test_no_defect_level_when_nothing_ships():
    merit = figures_of_merit(bin_counts([False, False, False], [True, False, True]))
    assert merit["defect_level"] is None
    assert merit["yield_loss"] == 1 and merit["overkill"] == pytest.approx(2 / 3)


def test_two_short_test_definitions_give_their_own_defect_levels():
    filters, grid, generator = part_filters(), quiet_grid(), np.random.default_rng(1)
    true, _ = true_figures(filters, grid)
    use = inside(true, use_limits())
    assert list(use) == [False, False, True, True, True, True, False, False, True, True]

    # direct reading 2 kHz high, so it passes 149.5 to 246.5 kHz of true cutoff
    direct = ShortTest(cutoff_reading="direct", cutoff_offset_khz=2.0, im3_sigma_db=0)
    measured = measured_figures(filters, grid, None, direct, generator)
    bins = bin_counts(inside(measured, direct.limits()), use)
    assert (bins.pp, bins.pf, bins.fp, bins.ff) == (5, 1, 1, 3)
    assert figures_of_merit(bins)["defect_level"] == pytest.approx(1 / 6, abs=1e-12)

    # level reading, exact for the Butterworth parts
    levels = ShortTest(level_sigma_db=0, im3_sigma_db=0)
    measured = measured_figures(filters, grid, None, levels, generator)
    assert measured["f3db_hi_khz"][7] == pytest.approx(153.38, abs=0.01)
    assert measured["f3db_hi_khz"][8] == pytest.approx(148.30, abs=0.01)
    bins = bin_counts(inside(measured, levels.limits()), use)
    assert (bins.pp, bins.pf, bins.fp, bins.ff) == (4, 1, 2, 3)
    assert figures_of_merit(bins)["defect_level"] == pytest.approx(1 / 5, abs=1e-12)


def test_short_test_prints_without_equals_signs():
    for test in (ShortTest(), ShortTest(cutoff_reading="direct", cutoff_sigma_khz=0.5)):
        lines = test.describe()
        assert len(lines) > 5
        assert not any("=" in line for line in lines)


def test_short_test_refuses_tones_off_the_bins():
    with pytest.raises(ValueError, match="bin"):
        ShortTest(im3_tones=(95e3, 101e3))


# ----------------------------------------------------------------------
# Capability
# ----------------------------------------------------------------------

@pytest.mark.parametrize("mean, cpk", [(180.0, 1.0), (230.0, 2 / 3)])
def test_capability_of_an_off_centre_gaussian(mean, cpk):
    values = np.random.default_rng(4).standard_normal(500)
    values = mean + 10 * (values - values.mean()) / values.std(ddof=1)
    found_cp, found_cpk = capability(values, 150, 250)
    assert found_cp == pytest.approx(100 / 60, rel=1e-12)
    assert found_cpk == pytest.approx(cpk, rel=1e-12)


# ----------------------------------------------------------------------
# Distributions and yield
# ----------------------------------------------------------------------

def test_fit_separates_bias_and_local_shares():
    generator = np.random.default_rng(5)
    groups = 20000
    bias = generator.normal(0, 0.02, (groups, 1, 7))
    local = generator.normal(0, 0.01, (groups, 2, 7))
    fitted = fit_distributions(bias + local + 1.0)
    assert np.diag(fitted.bias) == pytest.approx(np.full(7, 0.02 ** 2), rel=0.05)
    assert np.diag(fitted.local) == pytest.approx(np.full(7, 0.01 ** 2), rel=0.05)


def test_stages_of_a_filter_share_the_bias_draw():
    # all variation is bias, so A and B move together and the filter stays Butterworth
    mean = np.array([math.log(192e3), Q_B, K_DESIGN, math.log(96e3), Q_B, K_DESIGN, 0.0])
    bias = np.diag([0.03 ** 2, 0, 0, 0, 0, 0, 1e-6])
    bias[0, 3] = bias[3, 0] = bias[3, 3] = 0.03 ** 2
    fitted = Distributions(mean, bias, np.zeros((7, 7)))
    filters = bootstrap_filters(fitted, 1000, np.random.default_rng(6))
    assert filters.high.f0[0] == pytest.approx(filters.high.f0[1], rel=1e-9)
    assert filters.high.q[0] == pytest.approx(Q_A, rel=1e-9)
    assert cutoff_frequency(filters.high) == pytest.approx(filters.high.f0[1] * (10 ** 0.3 - 1) ** 0.125, rel=1e-6)
    assert output_offset(filters) == pytest.approx(K_DESIGN * filters.offset[0] + filters.offset[1])


def test_known_yield_lies_in_the_interval():
    # identical members, ln f0 Gaussian with exactly the sample mean and sigma below
    groups, centre, sigma = 150, math.log(192e3), 0.12
    draws = np.random.default_rng(8).standard_normal(groups)
    ln_f0 = centre + sigma * (draws - draws.mean()) / draws.std()
    rows = np.column_stack((np.full(groups, K_DESIGN), np.exp(ln_f0), np.full(groups, Q_B),
                            np.full(groups, K_DESIGN), np.exp(ln_f0) / 2, np.full(groups, Q_B), np.zeros(groups)))
    vectors = sample_vectors(np.stack((rows, rows), axis=1))

    def normal(x):
        return 0.5 * (1 + math.erf(x / math.sqrt(2)))

    expected = normal((math.log(250e3) - centre) / sigma) - normal((math.log(150e3) - centre) / sigma)
    grid = quiet_grid()
    point = population_yield(fit_distributions(vectors), grid, 20000, np.random.default_rng(9))
    low, high = yield_interval(vectors, grid, 4000, 100, seed=10)
    assert point == pytest.approx(expected, abs=0.004)
    assert low < expected < high


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("model_missing.csv", "no such file"),
    ("model_samples_garbled.csv", r":4: not a number"),
    ("model_samples_short_row.csv", r":6: 8 fields"),
    ("model_samples_unpaired.csv", r":5: group 2 is unpaired"),
])
def test_bad_sample_file_fails(name, message):
    with pytest.raises(MeasurementError, match=name.replace(".", r"\.") + ".*" + message):
        read_samples(CASES / name)


def test_too_few_groups_fail(tmp_path):
    rows = [(group, member, 0.95, 192e3, Q_B, 0.95, 96e3, Q_B, 0.0) for group in range(19) for member in (0, 1)]
    with pytest.raises(MeasurementError, match="19 groups"):
        read_samples(write_csv(tmp_path / "biquad_samples.csv", SAMPLE_COLUMNS, rows))


@pytest.mark.parametrize("header, row, message", [
    ("group,member,k_hi,f0_hi_hz,q_hi,k_lo,f0_lo_hz,q_lo", "0,0,0.95,192e3,1.3,0.95,96e3,1.3", "header"),
    (",".join(SAMPLE_COLUMNS), "0,0,0.95,nan,1.3,0.95,96e3,1.3,0", "nan or inf"),
    (",".join(SAMPLE_COLUMNS), "0,0,0.95,inf,1.3,0.95,96e3,1.3,0", "nan or inf"),
    (None, None, "no header"),
])
def test_bad_header_or_value_fails(tmp_path, header, row, message):
    path = tmp_path / "biquad_samples.csv"
    path.write_text("# comment\n" + "\n".join(line for line in (header, row) if line) + "\n")
    with pytest.raises(MeasurementError, match=f"biquad_samples.csv.*{message}"):
        read_samples(path)


def test_grid_needs_two_rows_of_two_tone_pairs(tmp_path):
    one_row = [(0, 1.3, 192e3, 95e3, 100e3, 0.1, 0.1, 0.1, 0.1), (0, 1.3, 192e3, 100e3, 105e3, 0.1, 0.1, 0.1, 0.1)]
    with pytest.raises(MeasurementError, match="1 grid rows"):
        read_im3_grid(write_csv(tmp_path / "im3_grid.csv", GRID_COLUMNS, one_row))
    one_pair = one_row + [(1, 0.5, 192e3, 95e3, 100e3, 0.1, 0.1, 0.1, 0.1)]
    with pytest.raises(MeasurementError, match=r"im3_grid.csv:5: row 1 has 1 tone pair"):
        read_im3_grid(write_csv(tmp_path / "im3_grid.csv", GRID_COLUMNS, one_pair))


def test_noise_must_rise_in_frequency(tmp_path):
    rows = [(1e3, 1e-7, 1e-7), (2e3, 1e-7, 1e-7), (1.5e3, 1e-7, 1e-7)]
    with pytest.raises(MeasurementError, match="noise.csv:5: frequency does not rise"):
        read_noise(write_csv(tmp_path / "noise.csv", NOISE_COLUMNS, rows))


def test_good_files_read_back(tmp_path):
    synthetic_run(tmp_path, groups=30)
    samples = read_samples(tmp_path / "biquad_samples.csv")
    assert samples.count == 60 and len(samples.groups) == 30
    grid = read_im3_grid(tmp_path / "im3_grid.csv")
    assert list(grid.q) == [0.5412, 1.3066]
    assert read_noise(tmp_path / "noise.csv").frequency[-1] == pytest.approx(200e3)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_prints_the_test_and_every_figure(tmp_path, capsys):
    synthetic_run(tmp_path)
    assert main([str(tmp_path), "--transistor-khz", "160", "--transistor-ratio", "0.5", "--filters", "4000",
                 "--refits", "20"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert lines[0] == "Short production test"
    assert not any("=" in line for line in lines[:len(lines) - len(figures)])
    for name in ("f3db_err_pct", "f3db_model_khz", "f3db_mean_khz", "f3db_sigma_khz", "ratio_model", "ratio_err_pct",
                 "bank_loss_deg", "ratio_mean", "yield_pct",
                 "yield_point_pct", "yield_upper_pct", "dl_pct", "yl_pct", "ol_pct", "cp", "cpk", "im3_median_dbc",
                 "im3_worst_dbc", "offset_sigma_mv", "vn_uvrms", "samples", "groups", "clamped"):
        float(figures[name])
    assert float(figures["samples"]) == 400 and float(figures["groups"]) == 200
    # the synthetic B sits at the design loss and Q, so the nominal filter cuts off at its f0
    assert float(figures["f3db_model_khz"]) == pytest.approx(160, rel=2e-3)
    assert float(figures["f3db_err_pct"]) < 0.2
    # the synthetic low range is the high one at half the pole, with no bank loss
    assert float(figures["ratio_model"]) == pytest.approx(0.5, rel=2e-3)
    assert float(figures["ratio_err_pct"]) == pytest.approx(abs(float(figures["ratio_model"]) / 0.5 - 1) * 100, abs=1e-4)
    assert abs(float(figures["bank_loss_deg"])) < 0.05
    assert float(figures["yield_pct"]) <= float(figures["yield_point_pct"]) <= float(figures["yield_upper_pct"])


@pytest.mark.parametrize("model, reference", [(0.4912, 0.4969), (0.4969, 0.4912)])
def test_error_is_the_size_of_the_relative_difference_in_either_order(model, reference):
    assert error_pct(model, reference) == pytest.approx(abs(model - reference) / reference * 100, rel=1e-12)
    assert error_pct(0.4912, 0.4969) == pytest.approx(1.1471, abs=1e-4)


@pytest.mark.parametrize("reference", [0.0, -0.5, float("nan")])
def test_error_against_no_reference_fails(reference):
    with pytest.raises(MeasurementError):
        error_pct(0.5, reference)


@pytest.mark.parametrize("ratio", ["0", "-0.5"])
def test_command_refuses_a_ratio_that_is_not_positive(tmp_path, ratio):
    synthetic_run(tmp_path, groups=30)
    with pytest.raises(SystemExit):
        main([str(tmp_path), "--transistor-khz", "160", "--transistor-ratio", ratio])


def test_low_range_scaling_refuses_an_impossible_high_range():
    high, low = banked_biquad(0.01)
    with pytest.raises(MeasurementError):
        scale_low_range((1.5, high[1], high[2]), low)


def test_command_fails_cleanly_on_a_missing_folder(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lavbiq.model", str(tmp_path / "absent"), "--transistor-khz", "192",
                             "--transistor-ratio", "0.5"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "biquad_samples.csv: no such file" in result.stderr
    assert result.stdout == ""
