# Ideal loop tests
import numpy as np
import pytest

from okesigma.coefficients import feedback_coefficients, full_scale
from okesigma.loop import bit_density, simulate

SETTLE = 32
WINDOW = 256
LEVELS = [-0.5, -0.3, -0.1, 0.0, 0.05, 0.2, 0.5]

# The window mean misses u/FS by exactly the change of x1 over the window divided
# by 256 FS, so an x1 held within a span of 4 FS bounds the error by 4/256.
X1_SPAN = 4.0
BOUND = X1_SPAN / WINDOW


def density_check(u, **loop):
    """Return (density error in FS, x1 span in FS) over the window."""
    fs = full_scale()
    bits, x1, _ = simulate(u * fs, SETTLE + WINDOW + 1, states=True, **loop)
    error = bit_density(bits[SETTLE:SETTLE + WINDOW]) - u
    span = (x1[SETTLE:].max() - x1[SETTLE:].min()) / fs
    return error, span


@pytest.mark.parametrize("u", LEVELS)
def test_dc_density(u):
    error, span = density_check(u)
    print(f"loop: u = {u:+.2f} FS, density error {error * WINDOW:+.2f}/256, x1 span {span:.2f} FS")
    assert span <= X1_SPAN
    assert abs(error) <= BOUND


def test_window_identity():
    # x1 must account for every period's charge exactly
    fs = full_scale()
    u = 0.3
    bits, x1, _ = simulate(u * fs, SETTLE + WINDOW + 1, states=True)
    density = bit_density(bits[SETTLE:SETTLE + WINDOW])
    expected = u - (x1[SETTLE + WINDOW] - x1[SETTLE]) / (WINDOW * fs)
    print(f"loop: density {density:.6f}, from x1 {expected:.6f}")
    assert density == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("alpha, beta", [(0.25, 0.75), (0.0, 1.0), (0.0, 0.5)])
def test_samples_match_prototype(alpha, beta):
    # rebuild x2 at t = nT from the prototype response l[n] = n + 1 and a held DC input
    u = 0.37
    periods = 400
    bits, _, x2 = simulate(u, periods, alpha=alpha, beta=beta, states=True)
    decisions = 2.0 * bits - 1.0
    response = np.concatenate(([0.0], np.arange(2.0, periods + 1.0)))
    time = np.arange(periods)
    expected = 0.5 * u * time ** 2 - np.convolve(decisions, response)[:periods]
    mismatch = np.max(np.abs(x2 - expected))
    print(f"loop: pulse {alpha}..{beta} x2 against prototype, worst mismatch {mismatch:.2e}")
    assert mismatch < 1e-6 * max(1.0, np.max(np.abs(expected)))


def test_sequence_input_matches_dc():
    dc = simulate(0.2, 300)
    sequence = simulate(np.full(300, 0.2))
    print(f"loop: DC and sequence input agree on {np.sum(dc == sequence)} of 300 bits")
    assert np.array_equal(dc, sequence)
    assert set(np.unique(dc)) <= {0, 1}


@pytest.mark.parametrize("fault, scale_k1, scale_k2", [
    ("feedback sign", -1.0, -1.0),
    ("k2 removed", 1.0, 0.0),
    ("k2 a quarter", 1.0, 0.25),
    ("FS doubled", 2.0, 2.0),
    ("FS halved", 0.5, 0.5),
])
def test_faults_are_caught(fault, scale_k1, scale_k2):
    k1, k2 = feedback_coefficients()
    caught = []
    for u in (-0.5, 0.0, 0.2, 0.5):
        error, span = density_check(u, k1=scale_k1 * k1, k2=scale_k2 * k2)
        caught.append(span > X1_SPAN or abs(error) > BOUND)
    print(f"loop: fault '{fault}' caught at {sum(caught)} of {len(caught)} levels")
    assert any(caught)


def test_feedback_sign_diverges():
    k1, k2 = feedback_coefficients()
    _, x1, x2 = simulate(0.1, 500, k1=-k1, k2=-k2, states=True)
    print(f"loop: sign fault reaches |x1| = {abs(x1).max():.0f}, |x2| = {abs(x2).max():.0f}")
    assert abs(x2).max() > 1000.0
