"""Difference equations of the second-order 1-bit incremental modulator."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class LoopGains:
    input_dac: float = 0.25     # g1 = Cref/Cint1, also Cin/Cint1 in units of x
    second_input: float = 1.0   # b2 = C2in/Cint2
    second_dac: float = 0.5     # g2, twice the first DAC gain


def decisions(x, cycles, gains=LoopGains(), threshold=0.0, offset=(0.0, 0.0)):
    """Bits d[0..cycles-1] after the integrators are released from reset.

    The comparator decides on the second integrator's state before each transfer,
    and the transfer that follows uses that decision: d[n] = (u2[n] > threshold).
    offset adds a constant per cycle to each integrator, in units of VREF.
    """
    first, second = 0.0, 0.0
    bits = np.empty(cycles, dtype=int)
    for n in range(cycles):
        bit = 1 if second > threshold else 0
        bits[n] = bit
        first, second = (
            first + gains.input_dac * (x - bit) + offset[0],
            second + gains.second_input * first - gains.second_dac * bit + offset[1],
        )
    return bits


def states(x, cycles, gains=LoopGains()):
    """Integrator states u1 and u2 over a conversion, in units of VREF."""
    first, second = 0.0, 0.0
    trace = np.empty((cycles + 1, 2))
    trace[0] = first, second
    for n in range(cycles):
        bit = 1 if second > 0.0 else 0
        first, second = (
            first + gains.input_dac * (x - bit),
            second + gains.second_input * first - gains.second_dac * bit,
        )
        trace[n + 1] = first, second
    return trace
