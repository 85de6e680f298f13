# ----------------------------------------------------------------------
# cascade.py  Scaled biquad stages, response, IM3 and noise
# ----------------------------------------------------------------------
"""Arrays of filters, each a cascade of second-order stages.

Stage parameters are arrays of shape (stages, filters), stage A first.
"""

import math
from dataclasses import dataclass

import numpy as np

from .biquad import BUTTERWORTH_Q, capacitors, parameters
from .measure import MeasurementError

# Node loss as a fraction of gm that the capacitors were sized for at tt
DESIGN_LOSS = 0.025

# |H(0) / H|^2 at the cutoff; 3 dB exactly, as the benches read it
THREE_DB = 10 ** 0.3


@dataclass
class Stages:
    """K, pole frequency (Hz) and Q of every stage of every filter."""

    k: np.ndarray
    f0: np.ndarray
    q: np.ndarray


@dataclass
class Filters:
    """Stages of every filter in both ranges, and each stage's output offset (V)."""

    high: Stages
    low: Stages
    offset: np.ndarray


# ----------------------------------------------------------------------
# Lossy scaling of biquad B to biquad A
# ----------------------------------------------------------------------

def capacitor_scaling(loss=DESIGN_LOSS):
    """(S1, S2), the design ratios C1 of A over C1 of B and C2 of A over C2 of B.

    Analog Statistical Design for Manufacturability Using Linear and Nonlinear Response, Section V, equation 6.
    """
    quality_a, quality_b = BUTTERWORTH_Q
    c1_a, c2_a = capacitors(1.0, 1.0, quality_a, loss, loss)
    c1_b, c2_b = capacitors(1.0, 1.0, quality_b, loss, loss)
    return c1_a / c1_b, c2_a / c2_b


S1, S2 = capacitor_scaling()


def node_rates(k, f0, q):
    """(u, v, loss) of biquads with equal loss at both nodes.

    u = gm/C1 and v = gm/C2 in rad/s, and loss the node loss as a share of
    gm, from K = 1 / (1 + loss (1 + loss)), w0^2 = u v / K and
    w0/Q = v (1 + loss) + u loss.
    """
    k, f0, q = (np.asarray(value, dtype=float) for value in (k, f0, q))
    excess = 1 / k - 1
    if np.any(1 + 4 * excess < 0):
        raise MeasurementError("a sample has K above 4/3, which no equal node loss gives")
    loss = (np.sqrt(1 + 4 * excess) - 1) / 2
    omega = 2 * math.pi * f0
    product = k * omega ** 2
    damping = omega / q
    root = damping ** 2 - 4 * excess * product
    if np.any(root < 0):
        raise MeasurementError("a sample has too low a Q for its K to be a biquad with equal node loss")
    v = (damping + np.sqrt(root)) / (2 * (1 + loss))
    return product / v, v, loss


def scaled(u, v, loss, s1, s2, tangent=0.0):
    """(f0, Q) of biquads of node rates u and v with C1 times s1 and C2 times s2.

    The lossy biquad equations with gm of 1, so C1 = 1/u, C2 = 1/v and each
    node loss is loss.
    """
    _, f0, quality = parameters(1.0, s1 / u, s2 / v, loss, loss, tangent)
    return f0, quality


def scale_biquad(k, f0, q, s1=S1, s2=S2):
    """(K, f0, Q) of the biquad with C1 times s1 and C2 times s2, equal loss at both nodes.

    Analog Statistical Design for Manufacturability Using Linear and Nonlinear Response, Section V, equation 6 (lossy).
    """
    u, v, loss = node_rates(k, f0, q)
    return (np.asarray(k, dtype=float), *scaled(u, v, loss, s1, s2))


def bank_tangent(high, low):
    """(u, v, tan d, loss) of the low range of biquads, from their (K, f0, Q) in both ranges.

    The high range gives u, v and the node loss. The n1 bank equals its
    node's total, so u halves. The output node's total is left free, because
    the 2 pF sampling load on it does not follow cap_cmim over the corners,
    and the rest of the low-range damping is the banks' loss:

        w^2 = u v c0,  c0 = 1 + loss (1 + loss)
        w/Q = v (1 + loss) + u loss + w tan(d)
    """
    u, v, loss = node_rates(*high)
    _, f0, q = (np.asarray(value, dtype=float) for value in low)
    omega = 2 * math.pi * f0
    u = u / 2
    v = omega ** 2 / (u * (1 + loss * (1 + loss)))
    return u, v, (omega / q - v * (1 + loss) - u * loss) / omega, loss


def scale_low_range(high, low, s1=S1, s2=S2):
    """(K, f0, Q) of the low range of the biquads with C1 times s1 and C2 times s2.

    Both ranges of each biquad are needed. The capacitors scale the node
    rates, while the banks' loss tangent carries over unchanged and adds to
    1/Q, as it does in every biquad of the filter.
    """
    u, v, tangent, loss = bank_tangent(high, low)
    return (np.asarray(low[0], dtype=float), *scaled(u, v, loss, s1, s2, tangent))


# ----------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------

def stage_response(frequency, stages):
    """H_i(j 2 pi f) of every stage, shape (stages, filters).

    Analog Statistical Design for Manufacturability Using Linear and Nonlinear Response, Section II, equation 3.
    """
    s = 1j * np.asarray(frequency, dtype=float) / stages.f0
    return stages.k / (s * s + s / stages.q + 1)


def filter_response(frequency, stages):
    """H of every filter, the product of its stages.

    Analog Statistical Design for Manufacturability Using Linear and Nonlinear Response, Section II, equation 2.
    """
    return np.prod(stage_response(frequency, stages), axis=0)


def _attenuation(frequency, stages):
    # |H(0) / H|^2 from the stage denominators
    x = frequency / stages.f0
    x = x * x
    return np.prod((1 - x) ** 2 + x / (stages.q * stages.q), axis=-2)


def cutoff_frequency(stages, tolerance=1e-7):
    """First frequency of every filter where |H| falls 3 dB below |H(0)|, Hz.

    Analog Statistical Design for Manufacturability Using Linear and Nonlinear Response, Section II, equations 2 and 3.
    """
    centre = np.exp(np.mean(np.log(stages.f0), axis=0))

    # coarse scan for the first crossing, then bisection on log f
    ratios = np.logspace(-1.5, 1.5, 31)
    scan = _attenuation(ratios[:, None, None] * centre, Stages(stages.k[None], stages.f0[None], stages.q[None]))
    above = scan >= THREE_DB
    if np.any(above[0]) or not np.all(np.any(above, axis=0)):
        raise MeasurementError("a filter has no -3 dB frequency between 0.03 and 30 times its pole frequency")
    first = np.argmax(above, axis=0)
    low = np.log(ratios[first - 1] * centre)
    high = np.log(ratios[first] * centre)
    while np.max(high - low) > tolerance:
        middle = (low + high) / 2
        below = _attenuation(np.exp(middle), stages) < THREE_DB
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    return np.exp((low + high) / 2)


# ----------------------------------------------------------------------
# IM3
# ----------------------------------------------------------------------

def _wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


def interpolate_im3(grid, q, f0, centre):
    """Lower and upper IM3 coefficients (1/V^2) of biquads at (q, f0) for tones centred at centre (Hz).

    Analog Statistical Design for Manufacturability Using Linear and Nonlinear Response, Section VI, Figure 8.

    Returns (lower, upper, clamped), where clamped marks the biquads that lie
    outside the grid in Q or in normalised frequency and took its edge value.
    """
    q = np.asarray(q, dtype=float)
    normalised = centre / np.asarray(f0, dtype=float)
    shape = np.broadcast(q, normalised).shape
    q = np.broadcast_to(q, shape).ravel()
    normalised = np.broadcast_to(normalised, shape).ravel()

    # along normalised frequency within each row
    rows = len(grid.q)
    values = np.empty((4, rows, q.size))
    outside = np.empty((rows, q.size), dtype=bool)
    for row in range(rows):
        axis = grid.frequency[row]
        for slot, table in enumerate((grid.lower_db, grid.lower_phase, grid.upper_db, grid.upper_phase)):
            values[slot, row] = np.interp(normalised, axis, table[row])
        outside[row] = (normalised < axis[0]) | (normalised > axis[-1])

    # along Q between the two rows that bracket it
    index = np.clip(np.searchsorted(grid.q, q) - 1, 0, rows - 2)
    weight = np.clip((q - grid.q[index]) / (grid.q[index + 1] - grid.q[index]), 0.0, 1.0)
    columns = np.arange(q.size)
    clamped = (q < grid.q[0]) | (q > grid.q[-1]) | outside[index, columns] | outside[index + 1, columns]
    result = []
    for magnitude, phase in ((0, 1), (2, 3)):
        db = (1 - weight) * values[magnitude, index, columns] + weight * values[magnitude, index + 1, columns]
        # the neighbouring row's phase is taken within half a turn of this row's
        below = values[phase, index, columns]
        above = below + _wrap(values[phase, index + 1, columns] - below)
        angle = (1 - weight) * below + weight * above
        result.append((10 ** (db / 20) * np.exp(1j * angle)).reshape(shape))
    return result[0], result[1], clamped.reshape(shape)


def cascade_products(first, second, coefficients, first_responses, second_responses, product_responses):
    """Third-order product at 2 f_first - f_second at the output of a cascade, and the two output tones.

    Analog Statistical Design for Manufacturability Using Linear and Nonlinear Response, Section VI, equation 8.

    first and second are the input tone phasors. Stage i adds
    coefficients[i] t1^2 conj(t2) of the tones at its own input to the
    product that reaches it, and passes the sum on through
    product_responses[i]. The three response sequences give each stage's H
    at f_first, f_second and the product frequency.
    """
    product = 0
    for coefficient, first_response, second_response, product_response in zip(
            coefficients, first_responses, second_responses, product_responses):
        product = product * product_response + coefficient * first * first * np.conj(second)
        first = first * first_response
        second = second * second_response
    return product, first, second


def filter_im3(stages, grid, tones, amplitude):
    """(lower, upper, tone_low, tone_high) output phasors of every filter, and the count of clamped stages.

    Analog Statistical Design for Manufacturability Using Linear and Nonlinear Response, Section VI, equation 8.

    Both input tones are real, of peak amplitude (V), at tones[0] < tones[1].
    """
    low, high = tones
    lower_coefficient, upper_coefficient, clamped = interpolate_im3(grid, stages.q, stages.f0, (low + high) / 2)
    at_low = stage_response(low, stages)
    at_high = stage_response(high, stages)
    lower, tone_low, tone_high = cascade_products(amplitude, amplitude, lower_coefficient, at_low, at_high,
                                                  stage_response(2 * low - high, stages))
    upper, _, _ = cascade_products(amplitude, amplitude, upper_coefficient, at_high, at_low,
                                   stage_response(2 * high - low, stages))
    return (lower, upper, tone_low, tone_high), int(np.count_nonzero(clamped))


def im3_dbc(lower, upper, tone_low, tone_high):
    """The larger product against the smaller output tone, dBc."""
    return 20 * np.log10(np.maximum(np.abs(lower), np.abs(upper)) / np.minimum(np.abs(tone_low), np.abs(tone_high)))


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

def output_noise_density(noise, frequency, stages):
    """Output noise density of every filter, V^2/Hz.

    Every stage adds the biquad's own input-referred density at its input,
    which reaches the output through that stage and the ones after it.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.interp(np.log(frequency), np.log(noise.frequency), noise.input) ** 2
    gain = np.abs(stage_response(frequency, stages)) ** 2
    after = np.cumprod(gain[::-1], axis=0)[::-1]
    return density * np.sum(after, axis=0)


def integrated_noise(noise, stages, low=1e3, high=200e3, points=801):
    """Output noise of every filter from low to high (Hz), V rms."""
    if noise.frequency[0] > low * 1.01 or noise.frequency[-1] < high * 0.99:
        raise MeasurementError(f"the noise sweep ({noise.frequency[0]:g} to {noise.frequency[-1]:g} Hz) "
                               f"does not cover {low:g} to {high:g} Hz")
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    density = output_noise_density(noise, frequency[:, None], Stages(stages.k[:, None], stages.f0[:, None],
                                                                     stages.q[:, None]))
    return np.sqrt(np.trapezoid(density, frequency, axis=0))


def bin_noise(density, record, generator):
    """Noise phasor in one FFT bin of a record of length record (s), peak convention.

    A complex Gaussian with E|n|^2 of 2 S / T for the one-sided density S.
    """
    density = np.asarray(density, dtype=float)
    scale = np.sqrt(density / record)
    return scale * (generator.standard_normal(density.shape) + 1j * generator.standard_normal(density.shape))
