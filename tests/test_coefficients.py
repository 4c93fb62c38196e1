# Loop coefficient tests
import numpy as np
import pytest

from okesigma.coefficients import (feedback_coefficients, full_scale, prototype_response,
                                   sampled_responses)

PULSES = [
    ("NRZ", 0.0, 1.0, 1.0, 1.5),
    ("RZ", 0.0, 0.5, 2.0, 2.5),
    ("delayed RZ", 0.25, 0.75, 2.0, 3.0),
]


def test_prototype_response():
    response = prototype_response(count=8)
    print(f"coefficients: prototype l[n] = {response.tolist()}")
    assert response == pytest.approx([0, 2, 3, 4, 5, 6, 7, 8], abs=1e-12)


@pytest.mark.parametrize("name, alpha, beta, k1_expected, k2_expected", PULSES)
def test_known_pulses(name, alpha, beta, k1_expected, k2_expected):
    k1, k2 = feedback_coefficients(alpha, beta)
    print(f"coefficients: {name} pulse {alpha}..{beta} k1={k1:.12f}, k2={k2:.12f}")
    assert abs(k1 - k1_expected) < 1e-9
    assert abs(k2 - k2_expected) < 1e-9


@pytest.mark.parametrize("alpha, beta", [(0.0, 0.5), (0.5, 1.0), (0.1, 0.4), (0.3, 0.9)])
def test_pulse_edges_against_hand_algebra(alpha, beta):
    # check k1 = 1/(beta-alpha) and k2 = (1 + (alpha+beta)/2)/(beta-alpha)
    k1, k2 = feedback_coefficients(alpha, beta)
    width = beta - alpha
    print(f"coefficients: pulse {alpha}..{beta} k1={k1:.6f}, k2={k2:.6f}")
    assert k1 == pytest.approx(1.0 / width, abs=1e-9)
    assert k2 == pytest.approx((1.0 + 0.5 * (alpha + beta)) / width, abs=1e-9)


def test_swapped_edges_are_caught():
    # compare an early and a late pulse of equal width
    early = feedback_coefficients(0.0, 0.5)
    late = feedback_coefficients(0.5, 1.0)
    print(f"coefficients: early pulse {early}, late pulse {late}")
    assert late[1] - early[1] == pytest.approx(1.0, abs=1e-9)

    with pytest.raises(ValueError):
        feedback_coefficients(0.75, 0.25)


def test_factor_of_two_is_caught():
    # rebuild the sampled loop response from k1, k2 and compare
    k1, k2 = feedback_coefficients(0.25, 0.75)
    responses = sampled_responses(0.25, 0.75, count=10)
    target = prototype_response(count=10)
    matched = responses @ np.array([k1, k2])
    print(f"coefficients: sampled CT response {np.round(matched, 9).tolist()}")
    assert np.max(np.abs(matched - target)) < 1e-9

    for scale_k1, scale_k2 in ((2.0, 1.0), (0.5, 1.0), (1.0, 2.0), (1.0, 0.5)):
        wrong = responses @ np.array([scale_k1 * k1, scale_k2 * k2])
        assert np.max(np.abs(wrong - target)) > 0.4


def test_full_scale():
    for name, alpha, beta, _, _ in PULSES:
        value = full_scale(alpha, beta)
        print(f"coefficients: {name} full scale {value:.12f}")
        assert value == pytest.approx(1.0, abs=1e-9)


def test_pulse_past_the_sample_is_rejected():
    print("coefficients: pulse 0..1.25 must be rejected")
    with pytest.raises(ValueError):
        feedback_coefficients(0.0, 1.25)
