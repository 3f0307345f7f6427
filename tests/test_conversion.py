from pathlib import Path

import numpy as np
import pytest

from pautherm import conversion, loop, reading
from pautherm.waveform import WaveformError, crossings, final_levels, read_table

CASES = Path(__file__).parent / "cases"

VDDD = 1.2
PERIOD = 1e-6
EDGE = 2e-9
RELEASE = 10.02e-6
LINEAR_MAP = [-60.0, 400.0, 0.0]   # T = -60 + 400 x, so x = 0.4 reads 100 C


def clock(time):
    phase = np.mod(time, PERIOD)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / EDGE, 0, 1)
    return VDDD * (rise - fall)


def write_table(path, bits, vout=None, stop=None):
    """CLK high in the first half of each period, RST falling 20 ns after a rising edge,
    and each decision appearing on BS 5 ns after the CLK falling edge that makes it."""
    cycles = len(bits) + 4
    stop = stop or RELEASE + (cycles + 20) * PERIOD
    time = np.arange(0, stop, 1e-9)
    reset = VDDD * np.clip((RELEASE + EDGE - time) / EDGE, 0, 1)
    bitstream = np.zeros_like(time)
    first_fall = RELEASE - 0.02e-6 + PERIOD / 2
    for k, bit in enumerate(bits):
        start = first_fall + k * PERIOD + 5e-9
        bitstream[(time >= start) & (time < start + PERIOD)] = VDDD * bit
    if vout is None:
        vout = np.full_like(time, 0.06)
    else:
        vout = vout(time)
    with open(path, "w") as handle:
        handle.write(" time clk rst bs vout\n")
        for row in zip(time, clock(time), reset, bitstream, vout):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def write_vcd(path, s2, valid=1, end=146e-6):
    """The decimator's outputs as eprvcd writes them: all low at the start, then s2 and valid."""
    names = ["d_mod_rst", "d_chop", "d_valid", *(f"d_s2_{bit}" for bit in reversed(range(conversion.S2_WIDTH)))]
    codes = {name: chr(33 + index) for index, name in enumerate(names)}
    final = {"d_mod_rst": 1, "d_chop": 0, "d_valid": valid} | {f"d_s2_{bit}": (s2 >> bit) & 1 for bit in range(conversion.S2_WIDTH)}
    lines = ["$date today $end", "$version ngspice 45 $end", "$timescale 1 ps $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end", "$dumpvars", *(f"0{codes[name]}" for name in names), "$end", f"#{round(end * 1e12)}"]
    lines += [f"1{codes[name]}" for name in names if final[name]]
    path.write_text("\n".join(lines) + "\n\n")
    return path


def test_reading_of_a_known_bitstream(tmp_path):
    bits = loop.decisions(0.4, 128)
    figures = conversion.measure(write_table(tmp_path / "t.txt", bits), 95.0, VDDD, LINEAR_MAP)
    assert figures["modulator_x"] == pytest.approx(0.4, abs=2.5e-4)
    assert figures["error_c"] == pytest.approx(5.0, abs=0.1)
    assert figures["reading_c"] == pytest.approx(100.0, abs=0.1)


def test_error_sign_follows_true_temperature(tmp_path):
    path = write_table(tmp_path / "t.txt", loop.decisions(0.4, 128))
    assert conversion.measure(path, 105.0, VDDD, LINEAR_MAP)["error_c"] == pytest.approx(-5.0, abs=0.1)


def test_bits_counted_one_cycle_late_are_caught(tmp_path):
    bits = loop.decisions(0.4, 129)
    late = write_table(tmp_path / "late.txt", bits[1:])
    x = conversion.measure(late, 100.0, VDDD, LINEAR_MAP)["modulator_x"]
    assert abs(x - 0.4) > 2.5e-3


def test_settling_of_an_exponential(tmp_path):
    tau = 10e-6
    step = 5e-3
    path = write_table(tmp_path / "t.txt", loop.decisions(0.4, 128), vout=lambda t: 0.06 + step * np.exp(-t / tau))
    band = 0.1 / 400 * 1.2 / 8
    expected = tau * np.log(step / band)
    settle = conversion.measure(path, 100.0, VDDD, LINEAR_MAP)["settle_us"] * 1e-6
    assert expected <= settle <= expected + PERIOD + 1e-9


def test_settling_ignores_the_transfer_phase(tmp_path):
    def vout(time):
        late_rising_edge = (time > 100e-6) & (np.mod(time, PERIOD) < 5e-9)
        return np.where(late_rising_edge, 0.5, 0.06)

    path = write_table(tmp_path / "t.txt", loop.decisions(0.4, 128), vout=vout)
    assert conversion.measure(path, 100.0, VDDD, LINEAR_MAP)["settle_us"] < 1.0


def test_settling_sees_the_end_of_the_sampling_phase(tmp_path):
    def vout(time):
        late_falling_edge = (time > 100e-6) & (time < 120e-6) & (np.abs(np.mod(time, PERIOD) - PERIOD / 2) < 5e-9)
        return np.where(late_falling_edge, 0.5, 0.06)

    path = write_table(tmp_path / "t.txt", loop.decisions(0.4, 128), vout=vout)
    assert 119.0 < conversion.measure(path, 100.0, VDDD, LINEAR_MAP)["settle_us"] < 121.0


@pytest.mark.parametrize("sign", [+1, -1])
def test_settle_time_takes_the_last_excursion(sign):
    times = np.arange(10) * 1.0
    values = np.zeros(10)
    values[2] = sign * 5
    values[6] = -sign * 3
    assert conversion.settle_time(times, values, 0.0, 1.0) == 7.0
    values[6] = 0
    assert conversion.settle_time(times, values, 0.0, 1.0) == 3.0


def test_settle_time_of_a_run_that_never_settles():
    times = np.arange(5) * 1.0
    assert conversion.settle_time(times, [0, 0, 0, 0, 9], 0.0, 1.0) == 4.0


def test_too_short_a_run_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", loop.decisions(0.4, 128), stop=RELEASE + 60 * PERIOD)
    with pytest.raises(conversion.ConversionError):
        conversion.measure(path, 27.0, VDDD, LINEAR_MAP)


def test_reset_that_never_falls_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time clk rst bs vout\n 0 0 1.2 0 0.05\n 1e-6 1.2 1.2 0 0.05\n")
    with pytest.raises(conversion.ConversionError):
        conversion.measure(path, 27.0, VDDD, LINEAR_MAP)


def test_missing_file_fails_with_message(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert conversion.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["conversion_garbled.txt", "conversion_no_bs.txt", "conversion_short_row.txt"])
def test_garbled_tables_fail(tmp_path, monkeypatch, capsys, case):
    (tmp_path / conversion.TABLE).write_text((CASES / case).read_text())
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert conversion.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("conversion:")


def test_missing_temperature_fails(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / conversion.TABLE, loop.decisions(0.4, 128))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert conversion.main([str(tmp_path)]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err


def test_crossings_are_interpolated_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, signal, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert crossings(time, signal, 0.25, -1) == pytest.approx([1.75])


def test_table_with_a_text_value_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time clk\n 0 0\n 1 nan\n")
    with pytest.raises(WaveformError):
        read_table(path, ["clk"])


def test_release_margin_is_release_minus_settling(tmp_path):
    tau = 10e-6
    path = write_table(tmp_path / "t.txt", loop.decisions(0.4, 128), vout=lambda t: 0.06 + 5e-3 * np.exp(-t / tau))
    figures = conversion.measure(path, 100.0, VDDD, LINEAR_MAP)
    assert figures["release_margin_us"] == pytest.approx(figures["release_us"] - figures["settle_us"])
    assert figures["release_margin_us"] < 0


# DECIMATOR AGAINST THE BITSTREAM

def test_decimator_s2_is_read_from_its_bits(tmp_path):
    assert conversion.decimator_s2(write_vcd(tmp_path / "d.vcd", 0b101_0000_0000_0110_1001)) == 0b101_0000_0000_0110_1001


def test_decimator_that_never_set_valid_fails(tmp_path):
    with pytest.raises(conversion.ConversionError, match="valid"):
        conversion.decimator_s2(write_vcd(tmp_path / "d.vcd", 4000, valid=0))


def test_both_sums_are_printed_and_agree(tmp_path, monkeypatch, capsys):
    bits = loop.decisions(0.4, 128)
    write_table(tmp_path / conversion.TABLE, bits)
    write_vcd(tmp_path / conversion.DECIMATOR, reading.weighted_sum(bits))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert conversion.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert f"decimator_s2 = {reading.weighted_sum(bits)}\n" in out
    assert f"counted_s2 = {reading.weighted_sum(bits)}\n" in out


def test_sums_that_differ_fail(tmp_path, monkeypatch, capsys):
    bits = loop.decisions(0.4, 128)
    write_table(tmp_path / conversion.TABLE, bits)
    write_vcd(tmp_path / conversion.DECIMATOR, reading.weighted_sum(bits) + 1)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert conversion.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "decimator_s2" in captured.out and "counted_s2" in captured.out
    assert "the decimator's S2" in captured.err


def test_missing_decimator_file_fails(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / conversion.TABLE, loop.decisions(0.4, 128))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert conversion.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err


def test_decimator_of_the_typical_run(tmp_path):
    # s2 of the tt conversion run of bfb79e6, which counted_s2 matched
    assert conversion.decimator_s2(write_vcd(tmp_path / "d.vcd", 2788)) == 2788


def _damaged(path, damage):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(damage(lines)) + "\n")
    return path


def _code(lines, name):
    return next(line.split()[3] for line in lines if line.endswith(f" {name} $end"))


DAMAGES = {
    "unknown": (lambda lines: [f"x{line[1:]}" if line == f"1{_code(lines, 'd_s2_11')}" else line for line in lines],
                "neither 0 nor 1"),
    "no_valid": (lambda lines: [line for line in lines if " d_valid " not in line and line[1:] != _code(lines, "d_valid")],
                 "has no d_valid"),
    "garbled": (lambda lines: [f"l{line[1:]}" if line == f"1{_code(lines, 'd_s2_11')}" else line for line in lines],
                "cannot read the value change"),
}


@pytest.mark.parametrize("case", sorted(DAMAGES))
def test_garbled_decimator_files_fail(tmp_path, case):
    damage, message = DAMAGES[case]
    path = _damaged(write_vcd(tmp_path / "d.vcd", 2788), damage)
    with pytest.raises((conversion.ConversionError, WaveformError), match=message):
        conversion.decimator_s2(path)


def test_wider_signal_fails(tmp_path):
    path = tmp_path / "d.vcd"
    path.write_text("$var wire 19 ! d_s2 $end\n$enddefinitions $end\n#0\nb0 !\n")
    with pytest.raises(WaveformError, match="19 bits wide"):
        final_levels(path)


def test_last_change_of_a_signal_wins(tmp_path):
    path = tmp_path / "d.vcd"
    path.write_text("$var wire 1 ! a $end\n$enddefinitions $end\n$dumpvars\n0!\n$end\n#10\n1!\n#20\nx!\n")
    assert final_levels(path) == {"a": "x"}
