# ==============================================================================
# logic.py  -  logic bench: Icarus reset test and model cases
# ==============================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from incleva import cputime
from incleva.train import build_model

ROOT = Path(__file__).resolve().parents[1]
FILE_LIST = ROOT / "rtl" / "files.f"
RESET_BENCH = ROOT / "tests" / "rtl" / "reset_tb.sv"
RESET_FIGURES = ("reset_samples", "reset_unknown_bits", "reset_checked_bits")
CASE_LIST = ROOT / "tests" / "cases" / "logic_cases.list"
CASE_FIGURES = ("checks", "failures", "no_band_case")
LOCK_CASE = "lock_"          # training from reset on one corner's recorded parameters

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


def reset_test(folder, sources=None, bench=None, arguments=()):
    """Samples taken, and unknown and checked output bits after reset, with every clock running."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = rtl_sources() if sources is None else list(sources)
    bench = Path(RESET_BENCH if bench is None else bench)
    if not bench.is_file():
        raise FileNotFoundError(f"no reset testbench at {bench}")
    image = folder / "reset.vvp"
    compile_icarus(sources + [bench], image)
    text = run_vvp(image, *arguments)
    (folder / "reset.log").write_text(text)
    figures = read_figures(text, RESET_FIGURES)
    if figures["reset_samples"] == 0 or figures["reset_checked_bits"] == 0:
        raise ValueError("the reset test sampled or checked no output bit")
    return figures


# ------------------------------------------------------------------------------
# Model cases
# ------------------------------------------------------------------------------


def case_files(listing=None):
    """The case files named one a line in listing, each beside it."""
    listing = Path(CASE_LIST if listing is None else listing)
    if not listing.is_file():
        raise FileNotFoundError(f"no case list at {listing}")
    names = [line.split("#", 1)[0].strip() for line in listing.read_text().splitlines()]
    names = [name for name in names if name]
    if not names:
        raise ValueError(f"{listing}: no cases listed")
    if len(set(names)) != len(names):
        raise ValueError(f"{listing}: a case is listed twice")
    return [listing.parent / name for name in names]


@dataclass
class CaseResult:
    name: str
    checks: int
    failures: int
    no_band: bool
    ran: bool


def read_case(text, returncode):
    """Checks, failures and no_band_case of one case's output.

    The figures must each be printed once as whole numbers, and the exit code
    must agree with the failures: 0 with none, 1 with some.
    """
    figures = read_figures(text, CASE_FIGURES)
    checks = [line for line in text.splitlines() if line.startswith("check ")]
    failed = [line for line in checks if re.match(r"check \S+\s+FAIL\b", line)]
    if figures["checks"] == 0 or figures["checks"] != len(checks):
        raise ValueError(f"checks = {figures['checks']} but {len(checks)} check lines")
    if figures["failures"] != len(failed):
        raise ValueError(f"failures = {figures['failures']} but {len(failed)} FAIL lines")
    if figures["no_band_case"] > 1:
        raise ValueError("no_band_case is not 0 or 1")
    if returncode != (1 if figures["failures"] else 0):
        raise ValueError(f"exit {returncode} with failures = {figures['failures']}")
    return figures


def run_case(binary, path, folder):
    """One case through the model; its output is kept as NAME.log in folder.

    A case whose output cannot be read counts as one failure and did not run.
    """
    path = Path(path)
    name = path.name.removesuffix(".case")
    if not path.is_file():
        return CaseResult(name, 0, 1, False, False), f"no case file {path}"
    result = subprocess.run([str(binary), "case", str(path)], capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    try:
        figures = read_case(result.stdout, result.returncode)
    except ValueError as error:
        reason = result.stderr.strip().splitlines()[-1:] or [str(error)]
        return CaseResult(name, 0, 1, False, False), reason[0]
    return CaseResult(name, figures["checks"], figures["failures"], figures["no_band_case"] == 1, True), ""


def summarise(results):
    """Bench figures over all cases, and the names of the cases that missed."""
    missed = [result.name for result in results if result.failures]
    return {
        "cases": len(results),
        "checks": sum(result.checks for result in results),
        "failures": sum(result.failures for result in results),
        "no_band_cases": sum(1 for result in results if result.no_band and result.ran and not result.failures),
        "missed_cases": len(missed),
        "lock_case_failures": sum(result.failures for result in results if result.name.startswith(LOCK_CASE)),
    }, missed


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------


def main(argv):
    if len(argv) > 1:
        print("usage: python3 -m incleva.logic", file=sys.stderr)
        return 2
    meter = cputime.Meter()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    try:
        figures = reset_test(folder / "reset")
        binary = build_model(ROOT)
        cases = case_files()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    logs = folder / "cases"
    logs.mkdir(parents=True, exist_ok=True)
    results = []
    for path in cases:
        result, reason = run_case(binary, path, logs)
        results.append(result)
        state = "ran" if result.ran else f"did not run: {reason}"
        print(f"case {result.name}: {result.checks} checks, {result.failures} failed, {state}")
    totals, missed = summarise(results)

    for name, value in {**figures, **totals}.items():
        print(f"{name} = {value}")
    print("missed cases: " + (", ".join(missed) if missed else "none"))
    print(f"cpu_seconds = {meter.total(own=True):.2f}")
    crashed = [result.name for result in results if not result.ran]
    if crashed:
        print(f"logic bench: no result from {', '.join(crashed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
