# ----------------------------------------------------------------------
# fit.py  Second-order low-pass fit to an AC response
# ----------------------------------------------------------------------
"""Fits H(s) = K w0^2 / (s^2 + s w0/Q + w0^2) to a measured response.

1/H is linear in a = 1/(K w0^2), b = 1/(K w0 Q) and c = 1/K, so a weighted
linear least-squares fit of a s^2 + b s + c to 1/H gives the three
parameters without a starting guess.
"""

import math

import numpy as np

from .errors import MeasurementError


def fit_biquad(frequency, response, upper=None):
    """(K, f0 in Hz, Q) of the best second-order low-pass fit.

    Points above upper (Hz) are left out, so that far-off parasitic poles do
    not pull the fit.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape:
        raise MeasurementError("frequency and response differ in length")
    keep = np.isfinite(response) & (np.abs(response) > 0) & (frequency > 0)
    if upper is not None:
        keep &= frequency <= upper
    if np.count_nonzero(keep) < 3:
        raise MeasurementError("fewer than three usable points to fit")
    s = 2j * math.pi * frequency[keep]
    inverse = 1 / response[keep]

    # weight each point by |H| so the fit follows the response, not its inverse
    weight = np.abs(response[keep])
    columns = np.column_stack((s * s, s, np.ones_like(s))) * weight[:, None]
    target = inverse * weight
    system = np.vstack((columns.real, columns.imag))
    values = np.concatenate((target.real, target.imag))
    (a, b, c), *_ = np.linalg.lstsq(system, values, rcond=None)
    if a <= 0 or b <= 0 or c <= 0:
        raise MeasurementError("the response is not a second-order low-pass")
    omega = math.sqrt(c / a)
    return 1 / c, omega / (2 * math.pi), math.sqrt(a * c) / b
