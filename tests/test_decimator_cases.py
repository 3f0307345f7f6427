import numpy as np
import pytest

from pautherm import decimator_cases, loop, reading
from test_conversion import write_table


def read_stimulus(path):
    lines = path.read_text().split("\n")
    count = int(lines[0])
    position, found = 1, []
    for _ in range(count):
        long_value, length, s2 = (int(field) for field in lines[position].split())
        bits = np.array([int(line) for line in lines[position + 1:position + 1 + length]])
        found.append((long_value, length, s2, bits))
        position += 1 + length
    assert lines[position:] == [""]
    return found


def test_every_case_has_a_supported_length_and_both_lengths_alternate():
    cases = decimator_cases.cases()
    lengths = [len(bits) for _, bits in cases]
    assert set(lengths) == set(decimator_cases.LENGTHS)
    assert all(a != b for a, b in zip(lengths, lengths[1:]))
    assert len({name for name, _ in cases}) == len(cases)


def test_model_cases_are_the_loop_decisions():
    cases = dict(decimator_cases.cases())
    for x in decimator_cases.MODEL_INPUTS:
        for length in decimator_cases.LENGTHS:
            bits = cases[f"loop model x = {x}, N = {length}"]
            assert np.array_equal(bits, loop.decisions(x, length))


def test_stimulus_holds_flag_length_decisions_and_weighted_sum(tmp_path):
    cases = decimator_cases.cases()
    path = tmp_path / "cases.txt"
    decimator_cases.write_stimulus(path, cases)
    written = read_stimulus(path)
    assert len(written) == len(cases)
    for (_, bits), (long_value, length, s2, read_back) in zip(cases, written):
        assert long_value == (length == 1000)
        assert length == len(bits)
        assert np.array_equal(read_back, bits)
        assert s2 == reading.weighted_sum(bits)


def test_largest_sum_fits_the_19_bit_output(tmp_path):
    path = tmp_path / "cases.txt"
    decimator_cases.write_stimulus(path, decimator_cases.cases())
    assert max(s2 for _, _, s2, _ in read_stimulus(path)) == 1000 * 1001 // 2 < 2**19


def test_stimulus_refuses_an_unsupported_length(tmp_path):
    with pytest.raises(decimator_cases.CaseError):
        decimator_cases.write_stimulus(tmp_path / "cases.txt", [("short", np.ones(100, dtype=int))])


def test_committed_transistor_case_is_the_tt_conversion():
    lines = decimator_cases.TRANSISTOR_BITS.read_text().splitlines()
    header = [line for line in lines if line.startswith("#")]
    assert "signoff sim signoff/pautherm.toml conversion --corner tt" in header[0]
    assert any("pautherm.conversion.conversion_bits" in line for line in header)
    bits = decimator_cases.read_bits(decimator_cases.TRANSISTOR_BITS)
    assert bits.size == 128 and bits.sum() == 44
    assert reading.modulator_input(bits) == pytest.approx(0.34825, abs=5e-6)


@pytest.mark.parametrize("text", ["# only a comment\n", "0101\n", "01x1" * 32 + "\n"])
def test_bad_bit_files_are_refused(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(decimator_cases.CaseError):
        decimator_cases.read_bits(path)


def test_extract_copies_the_decisions_of_a_table(tmp_path):
    bits = loop.decisions(0.37, 128)
    table = tmp_path / "conversion.txt"
    write_table(table, bits)
    output = tmp_path / "bits.txt"
    assert decimator_cases.main(["extract", str(table), "--vddd", "1.2", "--run", "a test table",
                                 "--output", str(output)]) == 0
    assert output.read_text().startswith("# Made by a test table.")
    assert np.array_equal(decimator_cases.read_bits(output), bits)
