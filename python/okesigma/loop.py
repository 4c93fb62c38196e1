# Ideal loop
import numpy as np

from okesigma.coefficients import feedback_coefficients, full_scale


def phase_edges(alpha, beta):
    """Quarter-period edges plus the DAC pulse edges, in periods."""
    edges = {0.0, 0.25, 0.5, 0.75, 1.0, float(alpha), float(beta)}
    return sorted(edge for edge in edges if 0.0 <= edge <= 1.0)


def simulate(u, periods=None, alpha=0.25, beta=0.75, k1=None, k2=None, states=False):
    """Run the ideal CT loop and return its bitstream (1 = positive decision).

    u is a DC value or one value a period, held for that period. With states=True
    the integrator states sampled at every t = nT are returned as well.
    """
    if alpha < 0.0 or beta > 1.0 or alpha >= beta:
        raise ValueError(f"DAC pulse must lie inside one period, got {alpha}..{beta}")
    if k1 is None or k2 is None:
        nominal_k1, nominal_k2 = feedback_coefficients(alpha, beta)
        k1 = nominal_k1 if k1 is None else k1
        k2 = nominal_k2 if k2 is None else k2

    # expand the input to one value a period
    u = np.asarray(u, dtype=float)
    if u.ndim == 0:
        if periods is None:
            raise ValueError("a DC input needs a period count")
        u = np.full(periods, float(u))
    elif periods is None:
        periods = len(u)
    elif len(u) < periods:
        raise ValueError(f"input has {len(u)} values for {periods} periods")

    # list the phases as (length, pulse on)
    edges = phase_edges(alpha, beta)
    phases = [(stop - start, alpha <= start < beta) for start, stop in zip(edges[:-1], edges[1:])]

    bits = np.zeros(periods, dtype=np.uint8)
    x1_samples = np.zeros(periods)
    x2_samples = np.zeros(periods)
    x1 = 0.0
    x2 = 0.0
    for n in range(periods):
        x1_samples[n] = x1
        x2_samples[n] = x2

        # decide at t = nT
        v = 1.0 if x2 >= 0.0 else -1.0
        bits[n] = v > 0.0

        # integrate each phase in closed form
        for length, pulse in phases:
            slope = u[n] - k1 * v if pulse else u[n]
            x2 += x1 * length + 0.5 * slope * length * length - (k2 * v * length if pulse else 0.0)
            x1 += slope * length

    if states:
        return bits, x1_samples, x2_samples
    return bits


def bit_density(bits):
    """Bitstream mean on the -1..+1 scale."""
    return 2.0 * float(np.mean(bits)) - 1.0


def sine_input(periods, cycles, points, level_db, alpha=0.25, beta=0.75):
    """Sine at level_db relative to FS with exactly `cycles` cycles in every `points` periods."""
    amplitude = full_scale(alpha, beta) * 10.0 ** (level_db / 20.0)
    return amplitude * np.sin(2.0 * np.pi * cycles * np.arange(periods) / points)
