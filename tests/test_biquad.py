# ----------------------------------------------------------------------
# test_biquad.py  Lossy biquad equations
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from lavbiq.biquad import BUTTERWORTH_Q, capacitors, parameters, response


def test_butterworth_qualities():
    assert BUTTERWORTH_Q == pytest.approx((0.5412, 1.3066), abs=1e-4)


def test_lossless_values():
    gm = 12.1e-6
    c1, c2 = capacitors(gm, 192e3, 0.5412)
    omega = 2 * math.pi * 192e3
    assert c1 == pytest.approx(gm / omega / 0.5412, rel=1e-9)
    assert c2 == pytest.approx(gm / omega * 0.5412, rel=1e-9)


@pytest.mark.parametrize("quality", BUTTERWORTH_Q)
@pytest.mark.parametrize("g1, g2", [(0.05, 0.0), (0.05, 0.08), (0.02, 0.0)])
def test_lossy_round_trip(quality, g1, g2):
    gm = 12.1e-6
    c1, c2 = capacitors(gm, 192e3, quality, g1 * gm, g2 * gm)
    gain, f0, found = parameters(gm, c1, c2, g1 * gm, g2 * gm)
    assert f0 == pytest.approx(192e3, rel=1e-9)
    assert found == pytest.approx(quality, rel=1e-9)
    assert gain == pytest.approx(1 / (1 + g1 * (1 + g2)), rel=1e-9)


def test_five_percent_loss_moves_both_capacitors():
    # normalised to gm and w0 = 1, the lower-Q section with 5 % loss at n1 only
    c1, c2 = capacitors(1.0, 1 / (2 * math.pi), 0.5412, 0.05)
    assert c1 == pytest.approx(1.913, abs=2e-3)
    assert c2 == pytest.approx(0.549, abs=2e-3)


def test_response_at_dc_and_pole():
    gm, g1, g2 = 12.1e-6, 0.6e-6, 0.3e-6
    c1, c2 = capacitors(gm, 192e3, 1.3066, g1, g2)
    gain, f0, quality = parameters(gm, c1, c2, g1, g2)
    h = response(np.array([1e-3, f0]), gm, c1, c2, g1, g2)
    assert abs(h[0]) == pytest.approx(gain, rel=1e-9)
    # at the pole frequency a biquad low-pass has gain K Q and lags 90 degrees
    assert abs(h[1]) == pytest.approx(gain * quality, rel=1e-9)
    assert np.angle(h[1]) == pytest.approx(-math.pi / 2, abs=1e-9)
