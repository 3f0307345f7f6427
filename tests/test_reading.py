import json

import numpy as np
import pytest

from pautherm import loop, reading

CYCLES = 128
KNOWN_X = 0.3586
TOLERANCE = 2.5e-4


def test_known_input_is_read_back():
    bits = loop.decisions(KNOWN_X, CYCLES)
    assert abs(reading.modulator_input(bits) - KNOWN_X) < TOLERANCE


@pytest.mark.parametrize("x", np.linspace(0.28, 0.49, 22))
def test_whole_range_within_quantization(x):
    bits = loop.decisions(x, CYCLES)
    assert abs(reading.modulator_input(bits) - x) <= TOLERANCE + 1e-12


def test_weight_sum_normalization_would_fail():
    bits = loop.decisions(KNOWN_X, CYCLES)
    wrong = reading.weighted_sum(bits) / (CYCLES * (CYCLES + 1) / 2)
    assert abs(wrong - KNOWN_X) > 10 * TOLERANCE


def test_one_bit_late_stream_is_not_read_as_the_input():
    late = loop.decisions(KNOWN_X, CYCLES + 1)[1:]
    assert abs(reading.modulator_input(late) - KNOWN_X) > 10 * TOLERANCE


def test_inverted_bits_read_the_complement():
    bits = loop.decisions(KNOWN_X, CYCLES)
    assert abs(reading.modulator_input(1 - bits) - KNOWN_X) > 0.1


def test_weights_fall_with_index():
    assert reading.weighted_sum([1, 0, 0, 0, 0]) == 5
    assert reading.weighted_sum([0, 0, 0, 0, 1]) == 1
    assert reading.weighted_sum([1, 1, 0, 0, 0]) == 9
    assert reading.weighted_sum([0, 0, 0, 1, 1]) == 3


def test_all_ones_reads_above_one():
    ones = np.ones(CYCLES, dtype=int)
    assert reading.modulator_input(ones) == pytest.approx((CYCLES + 1) / (CYCLES - 3))


@pytest.mark.parametrize("bits", [[0, 1, 2, 1, 0], [1, 0, 1], [[0, 1], [1, 0]], [0.5, 0, 1, 1]])
def test_garbled_bits_are_refused(bits):
    with pytest.raises(reading.ReadingError):
        reading.modulator_input(bits)


def test_map_is_applied_as_written():
    coefficients = [-300.0, 1000.0, 50.0]
    assert reading.temperature(0.2, coefficients) == pytest.approx(-300 + 200 + 2)
    assert reading.slope(0.2, coefficients) == pytest.approx(1000 + 20)


def test_frozen_map_is_monotonic_over_the_range():
    x = np.linspace(0.25, 0.55, 31)
    assert np.all(np.diff(reading.temperature(x)) > 0)


def test_missing_map_fails(tmp_path):
    with pytest.raises(reading.ReadingError):
        reading.load_map(tmp_path / "none.json")


def test_garbled_map_fails(tmp_path):
    path = tmp_path / "map.json"
    path.write_text(json.dumps({"coefficients": [1.0, 2.0]}))
    with pytest.raises(reading.ReadingError):
        reading.load_map(path)
    path.write_text("{coefficients: ")
    with pytest.raises(reading.ReadingError):
        reading.load_map(path)
