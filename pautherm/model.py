"""Model of the sensor: ΔVBE core, chopped second-order loop, sinc² reading and two-point trim."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pautherm import loop, reading
from pautherm.fit_map import read_vout

# PHYSICAL CONSTANTS
BOLTZMANN = 1.380649e-23        # J/K
CHARGE = 1.602176634e-19        # C
ZERO_C = 273.15
NOMINAL_C = 27.0

# CORE
DENSITY_RATIO = 8.0             # Q2 over Q1, and Q4 over Q3 in the bias cell

# MODULATOR
CAPACITORS = ("input1", "reference1", "integrator1", "input2", "reference2", "integrator2")
DRAWN_UNITS = {"input1": 16, "reference1": 1, "integrator1": 4, "input2": 2, "reference2": 1, "integrator2": 2}
UNIT_F = 0.25e-12
RESET_KICK_V = 20e-3            # xkick lifts O2N as RSTH falls, so that d[0] = 0

# The ideal loop keeps |u1/g1 - u2/(b2 g1)| within 2.3 for x from 0.25 to 0.55, the
# sensor's range with margin, at every cycle of a 1000-cycle conversion.
QUANTIZATION_SPAN = 2.5

# CONVERSION AND TRIM
CONVERSION_CYCLES = 1000
TRIM_POINTS_C = (0.0, 85.0)
TRIM_READINGS = 4
RANGE_C = (-40.0, 125.0)
ERROR_STEP_C = 5.0
SHORTEST_TABLE = 5


class ModelError(ValueError):
    pass


# ΔVBE LAW
def thermal_voltage(temperature_c):
    """VT = kT/q."""
    return BOLTZMANN * (np.asarray(temperature_c, dtype=float) + ZERO_C) / CHARGE


def emission_coefficient(temperature_c, nf0=1.0, tnf=0.0):
    """NF(T) = NF0 (1 + TNF (T - 27 C))."""
    return nf0 * (1.0 + tnf * (np.asarray(temperature_c, dtype=float) - NOMINAL_C))


@dataclass(frozen=True)
class CoreLaw:
    nf0: float = 1.0
    tnf: float = 0.0                # 1/K
    vaf_v: float = math.inf         # forward Early voltage
    var_v: float = math.inf         # reverse Early voltage
    r3_over_r1: float = 0.0         # Q1's VCB over the bias cell's ΔVBE
    icorr_fraction: float = 0.0     # ICORR over the core current at 27 C, positive into Q2's collector
    mirror_error: float = 0.0       # I(M1) / I(M2) - 1
    area_error: float = 0.0         # IS(Q2) / (8 IS(Q1)) - 1, the VBE mismatch
    a1_offset_v: float = 0.0        # adds to Q1's VCB
    a2_offset_v: float = 0.0        # Q2's VCB, zero for an ideal virtual diode

    def nf_vt(self, temperature_c):
        return emission_coefficient(temperature_c, self.nf0, self.tnf) * thermal_voltage(temperature_c)


def bias_delta_vbe(temperature_c, law):
    """ΔVBE of the bias cell, Q3 against eight Q4 units near VCB = 0: NF VT ln 8."""
    return law.nf_vt(temperature_c) * math.log(DENSITY_RATIO)


def icorr_fraction(temperature_c, law):
    """ICORR / I: the PTAT current squared over a bandgap-like reference, so the fraction is PTAT."""
    return law.icorr_fraction * bias_delta_vbe(temperature_c, law) / bias_delta_vbe(NOMINAL_C, law)


def collector_base_voltages(temperature_c, law):
    """VCB of Q1, which carries R3's drop (R3/R1 times the bias cell's ΔVBE), and of Q2."""
    first = law.r3_over_r1 * bias_delta_vbe(temperature_c, law) + law.a1_offset_v
    return first, np.full_like(first, law.a2_offset_v)


def forward_early(temperature_c, law):
    """NF VT (VCB1 - VCB2) / VAF: Q1's wider base-collector voltage lowers its VBE."""
    first, second = collector_base_voltages(temperature_c, law)
    return law.nf_vt(temperature_c) * (first - second) / law.vaf_v


def reverse_early(temperature_c, delta_vbe, law):
    """NF VT ΔVBE / VAR: Q1's larger VBE narrows its base more than Q2's."""
    return law.nf_vt(temperature_c) * delta_vbe / law.var_v


def core_terms(temperature_c, law):
    """The terms of ΔVBE = NF VT [ln 8 + ln(1 + mirror) + ln(1 + area) - ln(1 + ICORR/I) - VCB/VAF + ΔVBE/VAR].

    The reverse Early term holds ΔVBE itself, which is solved for first. The terms add
    up to core_vout.
    """
    temperature_c = np.asarray(temperature_c, dtype=float)
    vt = thermal_voltage(temperature_c)
    nf_vt = law.nf_vt(temperature_c)
    icorr = nf_vt * np.log1p(icorr_fraction(temperature_c, law))
    mismatch = nf_vt * (math.log1p(law.mirror_error) + math.log1p(law.area_error))
    forward = forward_early(temperature_c, law)
    delta_vbe = (nf_vt * math.log(DENSITY_RATIO) + mismatch - icorr - forward) / (1.0 - nf_vt / law.var_v)
    return {
        "ideal": vt * math.log(DENSITY_RATIO),
        "emission": (nf_vt - vt) * math.log(DENSITY_RATIO),
        "mismatch": mismatch,
        "icorr": -icorr,
        "forward_early": -forward,
        "reverse_early": reverse_early(temperature_c, delta_vbe, law),
    }


def core_vout(temperature_c, law):
    """V(OUTP) - V(OUTN) = VBE1 - VBE2 by the law."""
    return sum(core_terms(temperature_c, law).values())


# BLOCK FIGURES
@dataclass(frozen=True)
class BlockFigures:
    temperature_c: np.ndarray
    vout_v: np.ndarray
    noise_v_rms: float
    ota_gain: tuple[float, float]
    ota_offset_v: tuple[float, float]
    capacitors: dict[str, float]
    vref_v: float = 1.2
    chopped: bool = True
    ota_noise_v_rms: float = 0.0    # first OTA, input-referred and differential, rms in each transfer
    corner_c: float = NOMINAL_C     # where noise_v_rms was taken

    def __post_init__(self):
        temperature, vout = _table(self.temperature_c, self.vout_v)
        object.__setattr__(self, "temperature_c", temperature)
        object.__setattr__(self, "vout_v", vout)
        _check_capacitors(self.capacitors)
        if len(self.ota_gain) != 2 or not all(gain > 0 for gain in self.ota_gain):
            raise ModelError(f"ota_gain must be two positive gains, got {self.ota_gain}")
        if len(self.ota_offset_v) != 2 or not all(math.isfinite(offset) for offset in self.ota_offset_v):
            raise ModelError(f"ota_offset_v must be two finite offsets, got {self.ota_offset_v}")
        for name in ("noise_v_rms", "ota_noise_v_rms"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"{name} must be a finite rms, got {value}")
        if not (math.isfinite(self.vref_v) and self.vref_v > 0):
            raise ModelError(f"vref_v must be positive, got {self.vref_v}")
        if not temperature[0] <= self.corner_c <= temperature[-1]:
            raise ModelError(f"the corner's temperature {self.corner_c} C is outside the table")


def _table(temperature_c, vout_v):
    if temperature_c is None or vout_v is None:
        raise ModelError("no VOUT table")
    try:
        temperature = np.asarray(temperature_c, dtype=float)
        vout = np.asarray(vout_v, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"the VOUT table is not numeric: {error}") from error
    if temperature.ndim != 1 or vout.shape != temperature.shape:
        raise ModelError(f"temperature and VOUT must be two columns of one length, got {temperature.shape} and {vout.shape}")
    if temperature.size < SHORTEST_TABLE:
        raise ModelError(f"the VOUT table holds {temperature.size} points, fewer than {SHORTEST_TABLE}")
    if not (np.isfinite(temperature).all() and np.isfinite(vout).all()):
        raise ModelError("the VOUT table holds NaN or infinite values")
    if not (np.diff(temperature) > 0).all():
        raise ModelError("the VOUT table's temperatures do not rise from row to row")
    if temperature[0] > RANGE_C[0] or temperature[-1] < RANGE_C[1]:
        raise ModelError(f"the VOUT table spans {temperature[0]} to {temperature[-1]} C, not {RANGE_C[0]} to {RANGE_C[1]} C")
    return temperature, vout


def _check_capacitors(capacitors):
    missing = [name for name in CAPACITORS if name not in capacitors]
    if missing:
        raise ModelError(f"capacitors lack {', '.join(missing)}")
    bad = [name for name in CAPACITORS if not (math.isfinite(capacitors[name]) and capacitors[name] > 0)]
    if bad:
        raise ModelError(f"capacitors {', '.join(bad)} must be positive")


def read_table(path):
    """Temperature and VOUT from a linearity run's linearity_vout.txt, rising in temperature."""
    try:
        return read_vout(Path(path))
    except ValueError as error:
        raise ModelError(str(error)) from error


def drawn_capacitors(unit_f=UNIT_F):
    """The capacitors of design/sd_modulator.sp, from their unit counts."""
    return {name: units * unit_f for name, units in DRAWN_UNITS.items()}


# MODULATOR
def input_gain(capacitors, vref_v):
    """x = Cin1 / (2 Cref1) * VOUT / VREF: through the shorted plates each side takes Cin1 VOUT / 2."""
    return capacitors["input1"] / (2.0 * capacitors["reference1"] * vref_v)


def loop_gains(capacitors):
    """g1 = Cref1 / Cint1, b2 = Cin2 / Cint2, g2 = Cref2 / Cint2."""
    return loop.LoopGains(
        input_dac=capacitors["reference1"] / capacitors["integrator1"],
        second_input=capacitors["input2"] / capacitors["integrator2"],
        second_dac=capacitors["reference2"] / capacitors["integrator2"],
    )


def amplifiers(figures):
    """Both OTAs in units of VREF on each side; each sees its input and reference capacitors in a transfer."""
    capacitors = figures.capacitors
    side = 2.0 * figures.vref_v
    first = loop.Amplifier(
        gain=figures.ota_gain[0],
        offset=figures.ota_offset_v[0] / side,
        load=(capacitors["input1"] + capacitors["reference1"]) / capacitors["integrator1"],
    )
    second = loop.Amplifier(
        gain=figures.ota_gain[1],
        offset=figures.ota_offset_v[1] / side,
        load=(capacitors["input2"] + capacitors["reference2"]) / capacitors["integrator2"],
    )
    return first, second


def sampling_noise_v(temperature_c, capacitors):
    """kT/C of the 4 pF input sampling, referred to VOUT: sqrt(4 kT / Cin1) a cycle.

    Each side samples its core output onto Cin1 in P1, and the transfer through the
    shorted plates adds as much again: 2 kT/Cin1 of differential VOUT from each phase.
    The reference capacitors, 1/16 of that variance, are left out.
    """
    kelvin = np.asarray(temperature_c, dtype=float) + ZERO_C
    return np.sqrt(4.0 * BOLTZMANN * kelvin / capacitors["input1"])


def vout_at(figures, temperature_c):
    if not figures.temperature_c[0] <= temperature_c <= figures.temperature_c[-1]:
        raise ModelError(f"{temperature_c} C is outside the VOUT table")
    return float(np.interp(temperature_c, figures.temperature_c, figures.vout_v))


def modulator_x(figures, vout_v, cycles, ota_noise_v=None):
    """x read by the sinc² weighting from a conversion of `cycles` decisions.

    vout_v is the sampled VOUT, one value or one a cycle; ota_noise_v the first OTA's
    differential input noise of each cycle.
    """
    side = 2.0 * figures.vref_v
    first, second = amplifiers(figures)
    bits = loop.amplified_decisions(
        input_gain(figures.capacitors, figures.vref_v) * np.asarray(vout_v, dtype=float),
        cycles,
        loop_gains(figures.capacitors),
        first,
        second,
        chopped=figures.chopped,
        first_noise=None if ota_noise_v is None else np.asarray(ota_noise_v) / side,
        second_start=-RESET_KICK_V / side,
    )
    return reading.modulator_input(bits)


def reading_c(figures, temperature_c, cycles, rng=None):
    """Untrimmed temperature of one conversion; with rng, each cycle samples its own noise.

    The core's full-band rms is folded once per cycle, so each sample draws it afresh.
    noise_v_rms, taken at the corner's temperature, stands for every temperature.
    """
    vout = vout_at(figures, temperature_c)
    ota_noise = None
    if rng is not None:
        core = rng.normal(0.0, figures.noise_v_rms, cycles)
        sampling = rng.normal(0.0, sampling_noise_v(temperature_c, figures.capacitors), cycles)
        vout = vout + core + sampling
        if figures.ota_noise_v_rms > 0:
            ota_noise = rng.normal(0.0, figures.ota_noise_v_rms, cycles)
    return float(reading.temperature(modulator_x(figures, vout, cycles, ota_noise)))


# TRIM
@dataclass(frozen=True)
class Trim:
    """T = offset_c + gain * reading."""

    gain: float
    offset_c: float

    @classmethod
    def through(cls, true_c, read_c):
        (true_low, true_high), (read_low, read_high) = true_c, read_c
        gain = (true_high - true_low) / (read_high - read_low)
        return cls(gain, true_low - gain * read_low)

    def apply(self, reading):
        return self.offset_c + self.gain * reading


def trim(figures, rng):
    """Two-point trim at 0 and 85 C, each point the mean of four 1000-cycle readings."""
    means = [
        np.mean([reading_c(figures, point, CONVERSION_CYCLES, rng) for _ in range(TRIM_READINGS)])
        for point in TRIM_POINTS_C
    ]
    return Trim.through(TRIM_POINTS_C, means)


def trimmed_errors(figures, rng):
    """Trimmed reading minus temperature at every 5 C from -40 to 125 C, one 1000-cycle reading each."""
    correction = trim(figures, rng)
    temperatures = np.arange(RANGE_C[0], RANGE_C[1] + ERROR_STEP_C / 2, ERROR_STEP_C)
    errors = np.array([correction.apply(reading_c(figures, t, CONVERSION_CYCLES, rng)) - t for t in temperatures])
    return temperatures, errors


def trimmed_error_c(figures, rng):
    """Signed worst trimmed error from -40 to 125 C."""
    _, errors = trimmed_errors(figures, rng)
    return float(errors[np.argmax(np.abs(errors))])


def untrimmed_error_27c_c(figures, rng, cycles=CONVERSION_CYCLES):
    """Fixed-map reading minus temperature at 27 C, with the chopped integrator's residual offset in it."""
    return reading_c(figures, NOMINAL_C, cycles, rng) - NOMINAL_C


# RESOLUTION
def white_noise_gain(cycles):
    """Variance of x = S2 / (N(N-3)/2) per unit variance of white noise on each cycle's input.

    For the ideal loop S2 = sum over k of (N - 2 - k) x[k] + u1[N]/g1 - u2[N]/(b2 g1),
    and x[N-2] and x[N-1] reach no decision, so the weights run from N - 2 down to 1:
    the sum of j² for j = 1 .. N-2 over (N(N-3)/2)², about 4 / (3N).
    """
    n = cycles
    return (n - 2) * (n - 1) * (2 * n - 3) / 6.0 / (n * (n - 3) / 2.0) ** 2


def quantization_bound(cycles):
    """Largest |x read - x| of the ideal loop for x from 0.25 to 0.55."""
    return QUANTIZATION_SPAN / (cycles * (cycles - 3) / 2.0)


def quantization_rms(x, cycles, gains):
    """rms of the residual u1/g1 - u2/(b2 g1) over the ideal loop's states, over N(N-3)/2.

    Noise scrambles the bit pattern, so a reading ends on an unrelated state of the
    same trajectory.
    """
    states = loop.states(x, cycles, gains)
    residual = states[:, 0] / gains.input_dac - states[:, 1] / (gains.second_input * gains.input_dac)
    return float(np.std(residual)) / (cycles * (cycles - 3) / 2.0)


def resolution_mk(figures, cycles=CONVERSION_CYCLES):
    """Estimated rms of repeated readings at the corner's temperature, in mK.

    Core noise, kT/C and the first OTA's noise are white from cycle to cycle and
    read with white_noise_gain; the OTA's noise reaches x through both its
    capacitors, (Cin1 + Cref1) / (2 Cref1 VREF). Quantization adds in quadrature,
    and the fixed map's slope turns x into temperature.
    """
    capacitors = figures.capacitors
    gain = input_gain(capacitors, figures.vref_v)
    ota_gain = (capacitors["input1"] + capacitors["reference1"]) / (2.0 * capacitors["reference1"] * figures.vref_v)
    x = gain * vout_at(figures, figures.corner_c)
    cycle_variance = (
        gain**2 * (figures.noise_v_rms**2 + sampling_noise_v(figures.corner_c, capacitors) ** 2)
        + ota_gain**2 * figures.ota_noise_v_rms**2
    )
    variance = white_noise_gain(cycles) * cycle_variance + quantization_rms(x, cycles, loop_gains(capacitors)) ** 2
    return 1e3 * abs(float(reading.slope(x))) * math.sqrt(variance)
