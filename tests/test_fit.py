# ----------------------------------------------------------------------
# test_fit.py  Second-order fit
# ----------------------------------------------------------------------

import numpy as np
import pytest

from lavbiq.biquad import capacitors, parameters, response
from lavbiq.fit import fit_biquad
from lavbiq.measure import MeasurementError


@pytest.mark.parametrize("gain, f0, quality", [(0.95, 192e3, 0.5412), (0.9, 96e3, 1.3066), (1.02, 150e3, 3.0)])
def test_fit_recovers_a_known_biquad(gain, f0, quality):
    frequency = np.logspace(2, 6.5, 200)
    s = 2j * np.pi * frequency
    omega = 2 * np.pi * f0
    h = gain * omega ** 2 / (s * s + s * omega / quality + omega ** 2)
    found = fit_biquad(frequency, h)
    assert found == pytest.approx((gain, f0, quality), rel=1e-6)


def test_fit_of_the_lossy_gm_c_biquad():
    gm, g1, g2 = 12.1e-6, 0.6e-6, 0.4e-6
    c1, c2 = capacitors(gm, 192e3, 1.3066, g1, g2)
    frequency = np.logspace(2, 6, 120)
    found = fit_biquad(frequency, response(frequency, gm, c1, c2, g1, g2))
    assert found == pytest.approx(parameters(gm, c1, c2, g1, g2), rel=1e-6)


def test_far_pole_is_kept_out_by_the_upper_limit():
    frequency = np.logspace(2, 7, 300)
    s = 2j * np.pi * frequency
    omega = 2 * np.pi * 192e3
    h = omega ** 2 / (s * s + s * omega / 1.3 + omega ** 2) / (1 + s / (2 * np.pi * 20e6))
    _, f0, quality = fit_biquad(frequency, h, upper=400e3)
    assert f0 == pytest.approx(192e3, rel=0.01)
    assert quality == pytest.approx(1.3, rel=0.02)


def test_a_high_pass_is_refused():
    frequency = np.logspace(2, 6, 50)
    s = 2j * np.pi * frequency
    omega = 2 * np.pi * 1e5
    with pytest.raises(MeasurementError):
        fit_biquad(frequency, s * s / (s * s + s * omega + omega ** 2))


def test_too_few_points_fail():
    with pytest.raises(MeasurementError, match="fewer"):
        fit_biquad([1e3, 2e3], [1.0, 1.0])
