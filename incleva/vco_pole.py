# ==============================================================================
# vco_pole.py  -  control-stage pole of the ring from its AC runs
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from incleva import cputime, waves
from incleva.vco_post import LEVELS

FIT_LOW = 4e6
FIT_HIGH = 13e6
LOOP_BANDWIDTH = 12e6
MIN_FIT_POINTS = 8
START_PHASE_DEG = 10.0
MAX_LAG_DEG = 80.0


class PoleError(ValueError):
    """An AC run that is missing, garbled or not a low-pass response."""


# ------------------------------------------------------------------------------
# One response
# ------------------------------------------------------------------------------

def equivalent_pole(frequency, response):
    """Single pole, Hz, with the response's phase lag between FIT_LOW and FIT_HIGH.

    The control path holds more than one pole. Only their summed lag reaches
    the loop, so one pole is fitted to tan(lag) = f/p over the loop's band.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) != len(response) or len(frequency) < 2:
        raise PoleError("frequency and response differ in length or hold fewer than two points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise PoleError("frequencies are not positive and rising")
    start = np.degrees(np.angle(response[0]))
    if abs(start) > START_PHASE_DEG:
        raise PoleError(f"the response starts at {start:.1f} degrees at {frequency[0] / 1e6:g} MHz, not near 0")
    inside = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    if np.count_nonzero(inside) < MIN_FIT_POINTS:
        raise PoleError(f"fewer than {MIN_FIT_POINTS} points between {FIT_LOW / 1e6:g} and {FIT_HIGH / 1e6:g} MHz")
    lag = -np.unwrap(np.angle(response))[inside]
    if np.any(lag <= 0) or np.any(lag >= np.radians(MAX_LAG_DEG)):
        raise PoleError(f"phase lag of {np.degrees(lag.min()):.2f} to {np.degrees(lag.max()):.2f} degrees "
                        "in the fit band is not that of a low-pass response")
    f = frequency[inside]
    return float(np.sum(f * f) / np.sum(f * np.tan(lag)))


def corner_frequency(frequency, response):
    """First frequency at which the gain falls 3 dB below its value at the lowest frequency, Hz."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(response, dtype=complex))
    if not gain[0] > 0:
        raise PoleError("the response has no gain at its lowest frequency")
    level = gain[0] / np.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if not len(below):
        raise PoleError(f"the gain never falls 3 dB below its start up to {frequency[-1] / 1e6:g} MHz")
    k = below[0]
    a, b = np.log(frequency[k - 1]), np.log(frequency[k])
    return float(np.exp(a + (b - a) * (gain[k - 1] - level) / (gain[k - 1] - gain[k])))


def lag_at(frequency, response, at=LOOP_BANDWIDTH):
    """Phase lag of the response at one frequency, degrees."""
    phase = np.unwrap(np.angle(np.asarray(response, dtype=complex)))
    return float(-np.degrees(np.interp(np.log(at), np.log(np.asarray(frequency, dtype=float)), phase)))


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def level_name(level):
    return f"{level:.3f}".replace(".", "v")


def read_response(path):
    table = waves.read_wrdata(path)
    frequency = waves.column(table, "frequency")
    response = waves.column(table, "gain_re") + 1j * waves.column(table, "gain_im")
    return frequency, response


def analyse(folder):
    folder = Path(folder)
    figures = {}
    poles = {}
    for level in LEVELS:
        path = folder / f"vco_pole_{level:g}"
        try:
            frequency, response = read_response(path)
            pole = equivalent_pole(frequency, response)
            corner = corner_frequency(frequency, response)
        except PoleError as error:
            raise PoleError(f"{path}: {error}") from None
        poles[level] = pole
        name = level_name(level)
        figures[f"pole_{name}_mhz"] = pole / 1e6
        figures[f"corner_{name}_mhz"] = corner / 1e6
        figures[f"lag_{name}_deg"] = lag_at(frequency, response)
    worst = min(poles, key=poles.get)
    figures["pole_mhz"] = poles[worst] / 1e6
    figures["pole_level_v"] = worst
    try:
        figures["cpu_seconds"] = cputime.read_seconds(folder)
    except ValueError as error:
        raise PoleError(str(error)) from None
    return figures


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("vco_pole: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if argv:
        print("usage: vco_pole", file=sys.stderr)
        return 2
    try:
        figures = analyse(folder)
    except (PoleError, waves.WaveError) as error:
        print(f"vco_pole: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
