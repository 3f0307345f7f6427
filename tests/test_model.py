import dataclasses
import math

import numpy as np
import pytest

from pautherm import model, reading

K_OVER_Q = model.BOLTZMANN / model.CHARGE
TEMPERATURE = np.arange(-40.0, 126.0, 5.0)
INSIDE_RANGE = 0.3

# npn13G2 at tt from the characterisation deck, R3/R1 as drawn, and ICORR at about
# 0.2 uA of the 2 uA core current, which nulls the curvature that R3 leaves.
LAW = model.CoreLaw(nf0=1.0, tnf=1.5e-4, vaf_v=140.8, var_v=4.617, r3_over_r1=9.5, icorr_fraction=0.10)


def figures(law=LAW, **changes):
    base = model.BlockFigures(
        temperature_c=TEMPERATURE,
        vout_v=model.core_vout(TEMPERATURE, law),
        noise_v_rms=101e-6,
        ota_gain=(1e4, 1e4),
        ota_offset_v=(2e-3, 1e-3),
        capacitors=model.drawn_capacitors(),
    )
    return dataclasses.replace(base, **changes)


def ideal_amplifiers(**changes):
    return figures(ota_gain=(math.inf, math.inf), ota_offset_v=(0.0, 0.0), **changes)


# CORE LAW
def test_ideal_core_gives_k_over_q_ln8_per_kelvin():
    vout = model.core_vout(TEMPERATURE, model.CoreLaw())
    assert vout / (TEMPERATURE + model.ZERO_C) == pytest.approx(K_OVER_Q * math.log(8), rel=1e-13)
    assert np.diff(vout) / np.diff(TEMPERATURE) == pytest.approx(K_OVER_Q * math.log(8), rel=1e-9)


def test_early_terms_cancel_when_r3_over_r1_is_vaf_over_var():
    law = model.CoreLaw(vaf_v=140.8, var_v=4.617, r3_over_r1=140.8 / 4.617)
    terms = model.core_terms(TEMPERATURE, law)
    assert terms["forward_early"] + terms["reverse_early"] == pytest.approx(0, abs=1e-15)
    assert model.core_vout(TEMPERATURE, law) == pytest.approx(model.thermal_voltage(TEMPERATURE) * math.log(8), rel=1e-12)


def test_terms_add_up_to_the_law():
    law = dataclasses.replace(LAW, mirror_error=0.004, area_error=-0.03, a1_offset_v=1e-3, a2_offset_v=-2e-3)
    terms = model.core_terms(TEMPERATURE, law)
    nf_vt = model.emission_coefficient(TEMPERATURE, law.nf0, law.tnf) * model.thermal_voltage(TEMPERATURE)
    vout = model.core_vout(TEMPERATURE, law)
    assert terms["mismatch"] == pytest.approx(nf_vt * math.log(1.004 * 0.97), rel=1e-12)
    assert terms["reverse_early"] == pytest.approx(nf_vt * vout / law.var_v, rel=1e-12)
    assert sum(terms.values()) == pytest.approx(vout, rel=1e-15)


def test_icorr_fraction_is_ptat_and_lowers_vout():
    law = model.CoreLaw(icorr_fraction=0.1)
    fraction = model.icorr_fraction(TEMPERATURE, law)
    assert fraction / (TEMPERATURE + model.ZERO_C) == pytest.approx(0.1 / (27 + model.ZERO_C), rel=1e-12)
    assert model.core_terms(TEMPERATURE, law)["icorr"] == pytest.approx(-model.thermal_voltage(TEMPERATURE) * np.log1p(fraction))


# TRIM
def test_pure_gain_and_offset_error_is_removed_exactly():
    correction = model.Trim.through((0.0, 85.0), (1.07 * 0.0 - 4.2, 1.07 * 85.0 - 4.2))
    read = 1.07 * TEMPERATURE - 4.2
    assert correction.apply(read) == pytest.approx(TEMPERATURE, abs=1e-12)


def test_reading_with_gain_and_offset_error_is_trimmed_to_quantization():
    c0, c1, c2 = reading.load_map()
    target = 1.04 * TEMPERATURE - 3.0
    x = (-c1 + np.sqrt(c1 * c1 - 4 * c2 * (c0 - target))) / (2 * c2)
    base = ideal_amplifiers()
    vout = x / model.input_gain(base.capacitors, base.vref_v)
    _, errors = model.trimmed_errors(dataclasses.replace(base, vout_v=vout), None)
    assert np.abs(errors).max() < 3 * c1 * model.quantization_bound(model.CONVERSION_CYCLES)


# LOOP AND SINC2 READING
@pytest.mark.parametrize("cycles", [128, 1000])
def test_known_x_reads_back_within_quantization_bound(cycles):
    base = ideal_amplifiers()
    gain = model.input_gain(base.capacitors, base.vref_v)
    for x in np.linspace(0.25, 0.55, 31):
        assert abs(model.modulator_x(base, x / gain, cycles) - x) <= model.quantization_bound(cycles)


def test_chopper_removes_the_first_amplifiers_offset():
    straight = ideal_amplifiers()
    offset = dataclasses.replace(straight, ota_offset_v=(2e-3, 0.0))
    unchopped = dataclasses.replace(offset, chopped=False)
    clean = model.reading_c(straight, 27.0, 1000)
    assert abs(model.reading_c(offset, 27.0, 1000) - clean) < 0.01
    assert abs(model.reading_c(unchopped, 27.0, 1000) - clean) > 5.0


# PLANTED ERRORS
@pytest.mark.parametrize("name", ["input1", "reference1"])
def test_factor_of_two_in_cin_over_cref_is_caught(name):
    nominal = figures()
    capacitors = dict(nominal.capacitors)
    capacitors[name] *= 2
    wrong = dataclasses.replace(nominal, capacitors=capacitors)
    shift = model.untrimmed_error_27c_c(wrong, None) - model.untrimmed_error_27c_c(nominal, None)
    assert abs(shift) > 100.0


def test_swapped_icorr_is_caught():
    nominal = model.trimmed_error_c(figures(), np.random.default_rng(3))
    swapped = figures(dataclasses.replace(LAW, icorr_fraction=-LAW.icorr_fraction))
    assert abs(nominal) < INSIDE_RANGE
    assert abs(model.trimmed_error_c(swapped, np.random.default_rng(3))) > 3 * INSIDE_RANGE


# NOISE
def test_white_noise_gain_tends_to_four_thirds_over_n():
    assert model.white_noise_gain(1000) * 1000 == pytest.approx(4 / 3, rel=0.01)
    weights = np.arange(1, 127)
    assert model.white_noise_gain(128) == pytest.approx((weights**2).sum() / (128 * 125 / 2) ** 2, rel=1e-12)


def test_resolution_estimate_matches_the_spread_of_30_readings():
    noisy = figures()
    rng = np.random.default_rng(11)
    readings = [model.reading_c(noisy, noisy.corner_c, 1000, rng) for _ in range(30)]
    spread_mk = 1e3 * np.std(readings, ddof=1)
    assert 0.75 < spread_mk / model.resolution_mk(noisy) < 1.25


def test_fixed_seed_repeats_the_trimmed_error():
    first = model.trimmed_error_c(figures(), np.random.default_rng(5))
    assert model.trimmed_error_c(figures(), np.random.default_rng(5)) == first


# GARBLED INPUTS
@pytest.mark.parametrize(
    "temperature, vout, message",
    [
        (None, None, "no VOUT table"),
        (TEMPERATURE, np.where(TEMPERATURE == 25, np.nan, 0.05), "NaN"),
        (TEMPERATURE[::-1], np.full(TEMPERATURE.size, 0.05), "do not rise"),
        (TEMPERATURE[:4], np.full(4, 0.05), "fewer than 5"),
        (TEMPERATURE[2:], np.full(TEMPERATURE.size - 2, 0.05), "spans"),
        (TEMPERATURE, np.full(TEMPERATURE.size - 1, 0.05), "one length"),
        (TEMPERATURE, ["0.05"] * (TEMPERATURE.size - 1) + ["O.05"], "not numeric"),
    ],
)
def test_garbled_table_is_refused(temperature, vout, message):
    with pytest.raises(model.ModelError, match=message):
        figures(temperature_c=temperature, vout_v=vout)


def test_missing_capacitor_is_refused():
    capacitors = model.drawn_capacitors()
    del capacitors["reference1"]
    with pytest.raises(model.ModelError, match="reference1"):
        figures(capacitors=capacitors)


def test_missing_or_garbled_table_file_is_refused(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_table(tmp_path / "linearity_vout.txt")
    path = tmp_path / "garbled.txt"
    path.write_text(" temp-sweep vout\n -40 0.04\n -35 O.041\n")
    with pytest.raises(model.ModelError, match="expected temperature and VOUT"):
        model.read_table(path)
