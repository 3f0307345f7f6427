import pytest

from pautherm import decimator_bench


def test_figures_and_mismatch_lines_are_read():
    text = "mismatch: case 0, rising edge 39: chop = 0, expected 1\ncases = 17\nmismatches = 1\n"
    figures, mismatches = decimator_bench.parse("bench", text)
    assert figures == {"cases": 17, "mismatches": 1}
    assert len(mismatches) == 1


@pytest.mark.parametrize("text", [
    "mismatches = 0\nmismatches = 0\n",
    "mismatches = -1\n",
    "mismatches: 0\n",
    "VCD info: dumpfile opened\nmismatches = 0\n",
])
def test_other_lines_stop_the_bench(text):
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.parse("bench", text)


def test_missing_figure_stops_the_bench():
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.require("bench", {"mismatches": 0}, ["mismatches", "unknown_outputs"])


def test_missing_simulator_stops_the_bench(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PATH", "")
    assert decimator_bench.main([str(tmp_path / "run")]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err
