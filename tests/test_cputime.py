# ==============================================================================
# test_cputime.py  -  CPU time of benches and of the simulator
# ==============================================================================

import subprocess
import sys

import pytest

from incleva import cputime


def write_stat(proc, pid, name, parent, user, system):
    folder = proc / str(pid)
    folder.mkdir()
    fields = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 30
    (folder / "stat").write_text(f"{pid} ({name}) " + " ".join(fields) + "\n")


def test_finds_the_simulator_above_the_shell(tmp_path):
    write_stat(tmp_path, 40, "ngspice", 10, 1500, 230)
    write_stat(tmp_path, 41, "sh", 40, 2, 1)
    assert cputime.ancestor_cpu_seconds("ngspice", pid=41, proc=tmp_path, ticks_per_second=100) == pytest.approx(17.3)


def test_command_name_with_parentheses(tmp_path):
    write_stat(tmp_path, 40, "ngspice", 1, 700, 0)
    write_stat(tmp_path, 41, "python3 (x)", 40, 5, 5)
    assert cputime.ancestor_cpu_seconds("ngspice", pid=41, proc=tmp_path, ticks_per_second=100) == pytest.approx(7.0)


def test_no_simulator_among_the_ancestors_raises(tmp_path):
    write_stat(tmp_path, 40, "bash", 1, 10, 10)
    write_stat(tmp_path, 41, "sh", 40, 1, 1)
    with pytest.raises(LookupError):
        cputime.ancestor_cpu_seconds("ngspice", pid=41, proc=tmp_path, ticks_per_second=100)


def test_garbled_stat_raises(tmp_path):
    (tmp_path / "41").mkdir()
    (tmp_path / "41" / "stat").write_text("41 (sh) S 40\n")
    with pytest.raises(ValueError):
        cputime.ancestor_cpu_seconds("ngspice", pid=41, proc=tmp_path, ticks_per_second=100)


def test_missing_process_raises(tmp_path):
    with pytest.raises(OSError):
        cputime.ancestor_cpu_seconds("ngspice", pid=41, proc=tmp_path, ticks_per_second=100)


def test_reads_seconds_from_the_run_folder(tmp_path):
    (tmp_path / "ngspice_cpu").write_text("61.25\n")
    assert cputime.read_seconds(tmp_path) == pytest.approx(61.25)


@pytest.mark.parametrize("text", ["", "61,25", "0", "-3.5", "nan"])
def test_garbled_or_empty_cpu_time_raises(tmp_path, text):
    (tmp_path / "ngspice_cpu").write_text(text)
    with pytest.raises(ValueError):
        cputime.read_seconds(tmp_path)


def test_missing_cpu_time_raises(tmp_path):
    with pytest.raises(ValueError):
        cputime.read_seconds(tmp_path)


def burn(seconds):
    """A child process that uses seconds of its own CPU time."""
    script = f"import time\nwhile time.process_time() < {seconds}:\n    pass\n"
    subprocess.run([sys.executable, "-c", script], check=True)


def test_meter_counts_each_child_once():
    meter = cputime.Meter()
    burn(0.3)
    first = meter.lap()
    burn(0.3)
    second = meter.lap()
    assert 0.3 <= first < 0.55 and 0.3 <= second < 0.55
    assert meter.total() == pytest.approx(first + second, abs=1e-6)
    assert meter.total(own=True) > meter.total()
