# Loop coefficients
import math

import numpy as np

PROTOTYPE_NUMERATOR = (0.0, 2.0, -1.0)
PROTOTYPE_DENOMINATOR = (1.0, -2.0, 1.0)
MATCHED_PERIODS = 6


def prototype_response(numerator=PROTOTYPE_NUMERATOR,
                       denominator=PROTOTYPE_DENOMINATOR,
                       count=MATCHED_PERIODS):
    """Impulse response l[0..count-1] of a loop filter given in powers of z^-1."""
    numerator = np.asarray(numerator, dtype=float)
    denominator = np.asarray(denominator, dtype=float)
    response = np.zeros(count)

    # divide the series term by term
    for n in range(count):
        value = numerator[n] if n < len(numerator) else 0.0
        for m in range(1, min(n, len(denominator) - 1) + 1):
            value -= denominator[m] * response[n - m]
        response[n] = value / denominator[0]
    return response


def integrated_pulse(order, alpha, beta, t):
    """Unit pulse from alpha to beta passed through `order` integrators 1/(sT), at time t (in T)."""
    def ramp(start):
        return max(t - start, 0.0) ** order / math.factorial(order)

    return ramp(alpha) - ramp(beta)


def sampled_responses(alpha, beta, count=MATCHED_PERIODS):
    """Columns: DAC pulse into integrator 1 and into integrator 2, seen at the quantizer at t = nT."""
    return np.array([[integrated_pulse(2, alpha, beta, n),
                      integrated_pulse(1, alpha, beta, n)]
                     for n in range(count)])


def feedback_coefficients(alpha=0.25, beta=0.75):
    """Return (k1, k2) that make the CT loop's sampled pulse response equal the prototype's."""
    if not 0.0 <= alpha < beta:
        raise ValueError(f"DAC pulse must satisfy 0 <= alpha < beta, got {alpha}, {beta}")

    # solve the sampled responses in the least-squares sense
    responses = sampled_responses(alpha, beta)
    target = prototype_response()
    solution, _, _, _ = np.linalg.lstsq(responses, target, rcond=None)

    # reject a pulse that two feedback paths cannot match
    residual = np.max(np.abs(responses @ solution - target))
    if residual > 1e-9:
        raise ValueError(f"pulse {alpha}..{beta} leaves a residual of {residual:g}")
    return float(solution[0]), float(solution[1])


def full_scale(alpha=0.25, beta=0.75, k1=None):
    """Input that balances a DAC1 held at +1, so the bitstream mean is 1."""
    if k1 is None:
        k1, _ = feedback_coefficients(alpha, beta)
    return k1 * (beta - alpha)


if __name__ == "__main__":
    for name, alpha, beta in (("NRZ", 0.0, 1.0), ("RZ", 0.0, 0.5), ("delayed RZ", 0.25, 0.75)):
        k1, k2 = feedback_coefficients(alpha, beta)
        print(f"{name} pulse {alpha}..{beta}: k1 = {k1:.6f}, k2 = {k2:.6f}")
