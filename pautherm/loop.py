"""Difference equations of the second-order 1-bit incremental modulator."""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class LoopGains:
    input_dac: float = 0.25     # g1 = Cref/Cint1, also Cin/Cint1 in units of x
    second_input: float = 1.0   # b2 = C2in/Cint2
    second_dac: float = 0.5     # g2, twice the first DAC gain


@dataclass(frozen=True)
class Amplifier:
    """An integrator's OTA in its capacitor network."""

    gain: float = math.inf      # DC gain A
    offset: float = 0.0         # input-referred, on each side, in units of VREF
    load: float = 0.0           # sampling capacitance that joins the summing node in a transfer, over Cint

    @property
    def settled(self):
        """A / (A + 1): the output over the integrating capacitor's voltage plus the offset."""
        return 1.0 if math.isinf(self.gain) else self.gain / (self.gain + 1.0)

    @property
    def leak(self):
        """1 / (1 + load / (A + 1)): the share of the integrating capacitor's charge kept by a transfer."""
        return 1.0 if math.isinf(self.gain) else 1.0 / (1.0 + self.load / (self.gain + 1.0))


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


def chop_signs(cycles):
    """Sign of the first OTA's offset in each cycle: + - - + over the quarters of a conversion.

    CHOP toggles after d[N/4 - 1] and d[3N/4 - 1] and is retimed into the next P1,
    so cycle n keeps one sign through its sampling and its transfer.
    """
    n = np.arange(cycles)
    return np.where((n >= cycles // 4) & (n < 3 * cycles // 4), -1.0, 1.0)


def amplified_decisions(x, cycles, gains=LoopGains(), first=Amplifier(), second=Amplifier(),
                        chopped=True, first_noise=None, second_start=0.0):
    """Bits of a conversion through OTAs of finite gain and offset.

    x and first_noise (the first OTA's input noise) may hold one value a cycle,
    in units of VREF. held1 and held2 are the integrating capacitors' voltages, which
    the reset clears; second_start is what the reset leaves on the second. Each
    output is A/(A+1) times its held voltage plus its offset, and each transfer adds
    load * A/(A+1) times the offset, which the sampled plates see as they move
    from VCM to the summing node.
    """
    inputs = np.broadcast_to(np.asarray(x, dtype=float), (cycles,)).tolist()
    signs = chop_signs(cycles) if chopped else np.ones(cycles)
    noise = 0.0 if first_noise is None else np.asarray(first_noise, dtype=float)
    offsets = (signs * (first.offset + noise)).tolist()
    held1, held2 = 0.0, float(second_start)
    bits = np.empty(cycles, dtype=int)
    for n in range(cycles):
        output1 = first.settled * (held1 + offsets[n])
        output2 = second.settled * (held2 + second.offset)
        bit = 1 if output2 > 0.0 else 0
        bits[n] = bit
        held1 = first.leak * (held1 + gains.input_dac * (inputs[n] - bit) + first.load * first.settled * offsets[n])
        held2 = second.leak * (held2 + gains.second_input * output1 - gains.second_dac * bit
                               + second.load * second.settled * second.offset)
    return bits
