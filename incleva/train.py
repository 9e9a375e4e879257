# ==============================================================================
# train.py  -  train bench: block parameters, then the model
# ==============================================================================

import fcntl
import math
import re
import subprocess
import sys
from pathlib import Path

from incleva import cputime
from incleva.characterise import characterisation, inputs_digest, write_params
from incleva.spice import SimulationError, environment

PARAMS = "model.params"
MODEL = Path("build") / "model" / "incleva_model"
BUILD_LOCK = Path("build") / "model.lock"
NAME = re.compile(r"^[a-z][a-z0-9_.]*$")

# The jitter transfer needs a lane that locks at 625 MHz. Where none does, the
# model prints no transfer and its rows read as not measured, while lock_us
# shows the failure.
REQUIRED = ("lock_us", "relock_us", "idle_drift_pct", "errors_plus300ppm", "errors_minus300ppm", "tracked_bits",
            "jtol_5mhz_uipp", "noise_v_rms", "rj_ps_rms", "seed", "bits", "cpu_seconds_model")


class TrainError(RuntimeError):
    """A model that could not be built or run, or printed no usable figures."""


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def build_model(root):
    """make model in root, holding an exclusive lock on build/model.lock.

    Corners started together build once, and a tree patched by a planted
    fault rebuilds, since make compares the sources with the binary.
    """
    root = Path(root)
    lock = root / BUILD_LOCK
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        result = subprocess.run(["make", "--no-print-directory", "model"], cwd=root,
                                capture_output=True, text=True)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise TrainError("make model failed: " + " | ".join(tail))
    binary = root / MODEL
    if not binary.is_file():
        raise TrainError(f"make model left no {binary}")
    return binary


def run_model(binary, params, folder):
    """The model's train output; its log is kept in folder as model.log."""
    result = subprocess.run([str(binary), "train", str(params)], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrainError(f"incleva_model exit {result.returncode}: {result.stderr.strip()[-300:]}")
    return result.stdout


def parse_figures(text):
    """name = value lines of the model's output, checked; other lines are its notes."""
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, value = (part.strip() for part in line.split(" = ", 1))
        if not NAME.match(name):
            raise TrainError(f"unreadable figure name in {line!r}")
        try:
            number = float(value)
        except ValueError:
            raise TrainError(f"unreadable figure in {line!r}") from None
        if not math.isfinite(number):
            raise TrainError(f"{name} is {value}")
        if name in figures:
            raise TrainError(f"{name} printed twice")
        figures[name] = number
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise TrainError("the model printed no " + ", ".join(missing))
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    meter = cputime.Meter()

    params, _ = characterisation(env, folder)
    write_params(folder / PARAMS, params, inputs_digest(folder))
    characterised = meter.lap()

    binary = build_model(Path.cwd())
    built = meter.lap()

    output = run_model(binary, folder / PARAMS, folder)
    parse_figures(output)
    print(output, end="")
    print(f"cpu_seconds_characterise = {characterised:.2f}")
    print(f"cpu_seconds_build = {built:.2f}")
    print(f"cpu_seconds = {meter.total(own=True):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TrainError, OSError, ValueError) as error:
        print(f"train: {error}", file=sys.stderr)
        sys.exit(1)
