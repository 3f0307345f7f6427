import pytest

from pautherm import cpu_watch

# utime 1500 and stime 100 clock ticks; the command field holds a space and a parenthesis
STAT = "4242 (ngs (x) pice) R 1 4242 4242 0 -1 4194304 100 0 0 0 1500 100 0 0 20 0 1 0 100 1000 10\n"


def _process(proc, pid, comm, deck, utime, stime=0):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    (folder / "comm").write_text(comm + "\n")
    (folder / "cmdline").write_bytes(b"\0".join([b"ngspice", b"-b", deck.encode()]) + b"\0")
    (folder / "stat").write_text(f"{pid} ({comm}) R 1 1 1 0 -1 0 0 0 0 0 {utime} {stime} 0 0 20 0 1 0 1 1 1\n")
    return folder


def test_stat_seconds_known_answer():
    assert cpu_watch.stat_seconds(STAT, tick=100) == 16.0


def test_garbled_stat_fails():
    with pytest.raises(ValueError):
        cpu_watch.stat_seconds("4242 (ngspice) R 1 2 3", tick=100)
    with pytest.raises(ValueError):
        cpu_watch.stat_seconds("4242 ngspice R 1 2 3 4 5 6 7 8 9 10 11 12 13 14", tick=100)


def test_deck_of_takes_the_deck_argument():
    assert cpu_watch.deck_of(b"ngspice\0-b\0/a/b/run.sp\0") == "/a/b/run.sp"
    assert cpu_watch.deck_of(b"ngspice\0-v\0") is None


def test_poll_keeps_largest_and_sums_processes(tmp_path):
    seen = {}
    _process(tmp_path, 10, "ngspice", "/x/conversion/tt/run.sp", 1000, 200)
    _process(tmp_path, 11, "python3", "/x/other.sp", 9999)
    cpu_watch.poll(tmp_path, seen, tick=100)
    (tmp_path / "10" / "stat").write_text("10 (ngspice) R 1 1 1 0 -1 0 0 0 0 0 3000 300 0 0 20 0 1 0 1 1 1\n")
    _process(tmp_path, 12, "ngspice", "/x/conversion/tt/run.sp", 50, 50)
    cpu_watch.poll(tmp_path, seen, tick=100)
    assert cpu_watch.totals(seen) == {"/x/conversion/tt/run.sp": 34.0}


def test_table_round_trip_and_garbled_file(tmp_path):
    cpu_watch.write(tmp_path / "cpu.csv", {"/x/a,b/run.sp": 12.5, "/x/c/run.sp": 3.0})
    assert cpu_watch.read(tmp_path / "cpu.csv") == {"/x/a,b/run.sp": 12.5, "/x/c/run.sp": 3.0}
    (tmp_path / "bad.csv").write_text("deck,cpu_seconds\n/x/a/run.sp,many\n")
    with pytest.raises(ValueError):
        cpu_watch.read(tmp_path / "bad.csv")
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(ValueError):
        cpu_watch.read(tmp_path / "empty.csv")
