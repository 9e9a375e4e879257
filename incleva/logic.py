# ==============================================================================
# logic.py  -  logic bench: Icarus reset test
# ==============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FILE_LIST = ROOT / "rtl" / "files.f"
RESET_BENCH = ROOT / "tests" / "rtl" / "reset_tb.sv"
RESET_FIGURES = ("reset_unknown_bits", "reset_checked_bits")

# ------------------------------------------------------------------------------
# Sources and Icarus
# ------------------------------------------------------------------------------


def rtl_sources(file_list=FILE_LIST, root=ROOT):
    """The RTL files in compile order, as listed one a line in file_list."""
    names = [line.strip() for line in Path(file_list).read_text().splitlines()]
    sources = [Path(root) / name for name in names if name and not name.startswith("#")]
    if not sources:
        raise ValueError(f"{file_list}: no sources listed")
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"{file_list}: missing {', '.join(missing)}")
    return sources


def compile_icarus(sources, image):
    """Compile with iverilog -g2012; any message from the compiler is a failure."""
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    messages = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or messages:
        raise RuntimeError(f"iverilog failed (exit {result.returncode}):\n{messages}")


def run_vvp(image, *arguments):
    """Run a compiled image and return what it printed."""
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"vvp {image.name} exited {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


# ------------------------------------------------------------------------------
# Figures printed by a testbench
# ------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_figures(text, names):
    """Non-negative integer figures printed once each as 'name = value'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"{name} = {value} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------


def reset_test(folder, sources=None, bench=None):
    """Unknown and checked output bits after reset, with every clock running."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = rtl_sources() if sources is None else list(sources)
    bench = Path(RESET_BENCH if bench is None else bench)
    if not bench.is_file():
        raise FileNotFoundError(f"no reset testbench at {bench}")
    image = folder / "reset.vvp"
    compile_icarus(sources + [bench], image)
    text = run_vvp(image)
    (folder / "reset.log").write_text(text)
    figures = read_figures(text, RESET_FIGURES)
    if figures["reset_checked_bits"] == 0:
        raise ValueError("the reset test checked no output bit")
    return figures


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------


def cpu_seconds():
    """CPU seconds of this process and every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main(argv):
    if len(argv) > 1:
        print("usage: python3 -m incleva.logic", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    try:
        figures = reset_test(folder / "reset")
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_seconds = {cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
