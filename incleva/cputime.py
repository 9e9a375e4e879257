# ==============================================================================
# cputime.py  -  CPU seconds of benches and their simulators
# ==============================================================================

import os
import resource
import sys
from pathlib import Path

PROC = Path("/proc")
MAX_DEPTH = 8


# ------------------------------------------------------------------------------
# Benches and their children
# ------------------------------------------------------------------------------

def used_seconds(who=resource.RUSAGE_CHILDREN):
    """User plus system CPU seconds of every child waited for, or of this process itself with RUSAGE_SELF."""
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


class Meter:
    """CPU seconds of the children since the meter was made, taken in laps."""

    def __init__(self):
        self.started = self.mark = used_seconds()

    def lap(self):
        """Seconds since the last lap, or since the start."""
        now = used_seconds()
        seconds, self.mark = now - self.mark, now
        return seconds

    def total(self, own=False):
        """Seconds since the start, and with own every second of this process as well."""
        return used_seconds() - self.started + (used_seconds(resource.RUSAGE_SELF) if own else 0.0)


# ------------------------------------------------------------------------------
# The simulator, from a shell command in its deck
# ------------------------------------------------------------------------------

def process_stat(pid, proc=PROC):
    """Command name, parent pid and CPU clock ticks (user plus system) of pid."""
    text = (Path(proc) / str(pid) / "stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    if len(fields) < 13:
        raise ValueError(f"process {pid}: stat has {len(fields)} fields after the name")
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def ancestor_cpu_seconds(name, pid=None, proc=PROC, ticks_per_second=None):
    """CPU seconds used so far by the nearest ancestor called name.

    ngspice's shell command runs through sh, so the simulator is the parent
    or the grandparent of this process.
    """
    pid = os.getppid() if pid is None else pid
    ticks_per_second = ticks_per_second or os.sysconf("SC_CLK_TCK")
    for _ in range(MAX_DEPTH):
        command, parent, ticks = process_stat(pid, proc)
        if command == name:
            return ticks / ticks_per_second
        if parent <= 1:
            break
        pid = parent
    raise LookupError(f"no ancestor process named {name}")


def read_seconds(folder, name="ngspice_cpu"):
    """CPU seconds that a deck wrote into its run folder."""
    path = Path(folder) / name
    try:
        seconds = float(path.read_text().strip())
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: no CPU time ({error})") from None
    if not seconds > 0:
        raise ValueError(f"{path}: CPU time {seconds:g} s")
    return seconds


def main(argv):
    if len(argv) != 2:
        print("usage: cputime.py OUTPUT", file=sys.stderr)
        return 2
    seconds = ancestor_cpu_seconds("ngspice")
    Path(argv[1]).write_text(f"{seconds:.2f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
