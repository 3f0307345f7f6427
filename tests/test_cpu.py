import pytest

from pautherm import cpu, cpu_watch

RUSAGE = """Total elapsed time (seconds) = 999
Transient timepoints = 1234
Total analysis time (seconds) = 1.5
"""


def _run(folder, bench, run, seconds, cpu_table):
    path = folder / bench / run
    path.mkdir(parents=True)
    (path / "run.log").write_text("Circuit: x\n" + RUSAGE)
    (path / "run.sp").write_text("deck\n")
    cpu_table[str((path / "run.sp").resolve())] = seconds


def test_table_sums_cpu_not_elapsed(tmp_path):
    seconds = {}
    _run(tmp_path, "conversion", "tt", 600, seconds)
    _run(tmp_path, "conversion", "slow_cold", 720, seconds)
    _run(tmp_path, "linearity", "tt", 6, seconds)
    rows = cpu.table(tmp_path, seconds)
    assert "| conversion | 2 | slow_cold | 12.0 | 22.0 | 1,234 |" in rows
    assert rows[-1] == "| all | 3 | | | 22.1 | |"


def test_longest_run_is_picked_in_either_order(tmp_path):
    seconds = {}
    _run(tmp_path, "conversion", "fast_hot", 900, seconds)
    _run(tmp_path, "conversion", "tt", 300, seconds)
    assert "| conversion | 2 | fast_hot | 15.0 | 20.0 | 1,234 |" in cpu.table(tmp_path, seconds)


def test_run_without_cpu_record_fails(tmp_path):
    seconds = {}
    _run(tmp_path, "linearity", "tt", 6, seconds)
    seconds.clear()
    with pytest.raises(cpu.CpuError):
        cpu.table(tmp_path, seconds)


def test_log_without_rusage_fails(tmp_path):
    seconds = {}
    _run(tmp_path, "linearity", "tt", 6, seconds)
    (tmp_path / "linearity" / "tt" / "run.log").write_text("Circuit: x\nError: no such vector\n")
    with pytest.raises(cpu.CpuError):
        cpu.table(tmp_path, seconds)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cpu.CpuError):
        cpu.table(tmp_path, {})


def test_readme_without_markers_fails(tmp_path):
    seconds = {}
    _run(tmp_path / "spec", "linearity", "tt", 6, seconds)
    cpu_watch.write(tmp_path / "cpu.csv", seconds)
    readme = tmp_path / "README.md"
    readme.write_text("# title\n")
    assert cpu.main([str(tmp_path / "spec"), "--cpu", str(tmp_path / "cpu.csv"), "--run", "test", "--readme", str(readme)]) == 1


def test_readme_block_is_replaced(tmp_path):
    seconds = {}
    _run(tmp_path / "spec", "linearity", "tt", 6, seconds)
    cpu_watch.write(tmp_path / "cpu.csv", seconds)
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{cpu.BEGIN}\nold\n{cpu.END}\nafter\n")
    assert cpu.main([str(tmp_path / "spec"), "--cpu", str(tmp_path / "cpu.csv"), "--run", "test run", "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "old" not in text and "From `test run`." in text and text.endswith(f"{cpu.END}\nafter\n")


def test_command_bench_gives_its_own_cpu(tmp_path):
    seconds = {}
    _run(tmp_path, "conversion", "tt", 600, seconds)
    flow = tmp_path / "flow" / "tt"
    flow.mkdir(parents=True)
    (flow / "command.log").write_text("flow CPU time: 135.8 s (user 123.9 s, system 11.9 s)\nsetup_slack_ns = 5.5\n")
    rows = cpu.table(tmp_path, seconds)
    assert "| flow | 1 | tt | 2.3 | 2.3 |  |" in rows
    assert rows[-1] == "| all | 2 | | | 12.3 | |"


def test_command_bench_without_cpu_line_fails(tmp_path):
    flow = tmp_path / "flow" / "tt"
    flow.mkdir(parents=True)
    (flow / "command.log").write_text("setup_slack_ns = 5.5\n")
    with pytest.raises(cpu.CpuError):
        cpu.table(tmp_path, {})
