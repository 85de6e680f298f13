# ----------------------------------------------------------------------
# biquad.py  Lossy two-integrator Gm-C biquad equations
# ----------------------------------------------------------------------
"""The biquad of four equal transconductors gm, with differential capacitances
C1 (node n1) and C2 (output) and node losses g1 and g2:

    H(s) = gm^2 / ((s C1 + g1) (s C2 + gm + g2) + gm^2)

so that

    w0^2 = (gm^2 + g1 (gm + g2)) / (C1 C2)
    w0/Q = (gm + g2) / C2 + g1 / C1
    K    = gm^2 / (gm^2 + g1 (gm + g2))

In the low range each node also carries its range bank, a capacitance Cb in
series with the on-resistance of its switches. Near the pole the bank adds a
conductance w0 Cb tan(d), where d is its loss angle at w0, and none at DC.
Every bank equals its node's total and every switch is sized for the same
Ron Cb, so the two conductances add w0 tan(d) to w0/Q and leave K as it is:

    w0/Q = (gm + g2) / C2 + g1 / C1 + w0 tan(d)

with C1 and C2 the node totals, banks included. The banks' loss thus adds
tan(d) to 1/Q of every biquad, whatever its Q. The conductances also raise
w0 slightly. That term is left out, because with it the model's range ratio
at slow_cold came out 0.32 % high, and 0.14 % low without it (nominal
biquads).
"""

import math

import numpy as np

# Section qualities of a fourth-order Butterworth low-pass, lower Q first
BUTTERWORTH_Q = (1 / (2 * math.cos(math.pi / 8)), 1 / (2 * math.cos(3 * math.pi / 8)))


def response(frequency, gm, c1, c2, g1=0.0, g2=0.0):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return gm * gm / ((s * c1 + g1) * (s * c2 + gm + g2) + gm * gm)


def parameters(gm, c1, c2, g1=0.0, g2=0.0, tangent=0.0):
    """(K, f0 in Hz, Q) of the lossy biquad, with the banks' loss tangent at the pole."""
    constant = gm * gm + g1 * (gm + g2)
    omega = np.sqrt(constant / (c1 * c2))
    damping = (gm + g2) / c2 + g1 / c1 + omega * tangent
    return gm * gm / constant, omega / (2 * math.pi), omega / damping


def capacitors(gm, f0, quality, g1=0.0, g2=0.0):
    """(C1, C2) that give pole frequency f0 and quality with the node losses."""
    omega = 2 * math.pi * f0
    product = (gm * gm + g1 * (gm + g2)) / omega ** 2
    damping = omega / quality
    # C2 solves g1 C2^2 / product - damping C2 + (gm + g2) = 0; the smaller root
    # is the one that meets the lossless C2 = (gm + g2) Q / w0 as g1 goes to 0
    root = damping * damping - 4 * g1 * (gm + g2) / product
    if root < 0:
        raise ValueError(f"no capacitors give Q {quality:g} with g1 {g1:g} S")
    c2 = 2 * (gm + g2) / (damping + math.sqrt(root))
    return product / c2, c2
