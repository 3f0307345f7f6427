import pytest

from pautherm import cpu

RUSAGE = """Total elapsed time (seconds) = {seconds}
Transient timepoints = 1234
Total analysis time (seconds) = 1.5
"""


def _run(folder, bench, run, seconds):
    path = folder / bench / run
    path.mkdir(parents=True)
    (path / "run.log").write_text("Circuit: x\n" + RUSAGE.format(seconds=seconds))


def test_table_sums_every_run(tmp_path):
    _run(tmp_path, "conversion", "tt", 600)
    _run(tmp_path, "conversion", "slow_cold", 720)
    _run(tmp_path, "linearity", "tt", 6)
    rows = cpu.table(tmp_path)
    assert "| conversion | 2 | slow_cold | 12.0 | 22.0 | 1,234 |" in rows
    assert rows[-1] == "| all | 3 | | | 22.1 | |"


def test_log_without_rusage_fails(tmp_path):
    (tmp_path / "linearity" / "tt").mkdir(parents=True)
    (tmp_path / "linearity" / "tt" / "run.log").write_text("Circuit: x\nError: no such vector\n")
    with pytest.raises(cpu.CpuError):
        cpu.table(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cpu.CpuError):
        cpu.table(tmp_path)


def test_readme_without_markers_fails(tmp_path):
    _run(tmp_path, "linearity", "tt", 6)
    readme = tmp_path / "README.md"
    readme.write_text("# title\n")
    assert cpu.main([str(tmp_path), "--run", "test", "--readme", str(readme)]) == 1


def test_readme_block_is_replaced(tmp_path):
    _run(tmp_path / "spec", "linearity", "tt", 6)
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{cpu.BEGIN}\nold\n{cpu.END}\nafter\n")
    assert cpu.main([str(tmp_path / "spec"), "--run", "test run", "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "old" not in text and "From `test run`." in text and text.endswith(f"{cpu.END}\nafter\n")
