import numpy as np
import pytest

from pautherm import loop, reading

GAINS = loop.LoopGains()


@pytest.mark.parametrize("cycles", [128, 1000])
def test_ideal_amplifiers_give_the_plain_loop(cycles):
    for x in (0.05, 0.3586, 0.5, 0.9):
        assert np.array_equal(loop.amplified_decisions(x, cycles), loop.decisions(x, cycles))


@pytest.mark.parametrize("cycles", [128, 1000])
def test_reading_error_is_the_final_state_residual(cycles):
    for x in (0.28, 0.3586, 0.49):
        states = loop.states(x, cycles)
        residual = states[-1, 0] / GAINS.input_dac - states[-1, 1] / (GAINS.second_input * GAINS.input_dac)
        error = reading.modulator_input(loop.decisions(x, cycles)) - x
        assert error == pytest.approx(residual / (cycles * (cycles - 3) / 2), abs=1e-13)


@pytest.mark.parametrize("cycles", [128, 1000])
def test_chop_signs_are_plus_minus_minus_plus(cycles):
    signs = loop.chop_signs(cycles)
    quarter = cycles // 4
    assert (signs[:quarter] == 1).all() and (signs[quarter:3 * quarter] == -1).all() and (signs[3 * quarter:] == 1).all()


def test_finite_gain_leaks_and_settles():
    amplifier = loop.Amplifier(gain=1e4, load=4.25)
    assert amplifier.settled == pytest.approx(1e4 / 10001)
    assert 1 - amplifier.leak == pytest.approx(4.25 / 10001, rel=1e-3)
    assert loop.Amplifier().leak == 1.0 and loop.Amplifier().settled == 1.0


def test_unchopped_offset_reads_as_input():
    # The charge term is weighted as the input is; the output level reaches the
    # second integrator directly and adds 2 e / (g1 (N - 3)).
    offset, cycles = 1e-3, 1000
    first = loop.Amplifier(offset=offset, load=4.25)
    bits = loop.amplified_decisions(0.35, cycles, GAINS, first, chopped=False)
    expected = 0.35 + (first.load + 2 / (cycles - 3)) * offset / GAINS.input_dac
    assert reading.modulator_input(bits) == pytest.approx(expected, abs=5e-6)


def test_reset_kick_keeps_the_first_decision_low():
    second = loop.Amplifier(offset=5e-4, load=1.5)
    assert loop.amplified_decisions(0.35, 128, second=second)[0] == 1
    assert loop.amplified_decisions(0.35, 128, second=second, second_start=-8e-3)[0] == 0
