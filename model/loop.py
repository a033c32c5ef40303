"""Ideal discrete-time loop of the modulator: CIFB, two delaying integrators, 1-bit quantiser."""

import numpy as np

B1 = A1 = 0.25
C1 = 0.5
A2 = 0.25
FULL_SCALE = 0.5  # differential reference, V


def modulate(vin, clip=None):
    """Bits (0/1) and both integrator states for the differential input vin (V, one value a clock)."""
    first = second = 0.0
    bits = np.empty(len(vin), dtype=int)
    states = np.empty((len(vin), 2))
    for index, sample in enumerate(vin):
        bit = 1 if second >= 0 else 0
        feedback = FULL_SCALE if bit else -FULL_SCALE
        bits[index] = bit
        states[index] = first, second
        next_second = second + C1 * first - A2 * feedback
        first = first + B1 * sample - A1 * feedback
        second = next_second
        if clip is not None:
            first = float(np.clip(first, -clip, clip))
            second = float(np.clip(second, -clip, clip))
    return bits, states
