# ==============================================================================
# channel_post.py  -  channel loss, crosstalk and pulse check
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

from incleva.lane_plan import TARGET_HZ
from incleva.waves import WaveError, column, read_table, read_wrdata, run_post

FFT_STEP = 2e-12


# ------------------------------------------------------------------------------
# AC tables
# ------------------------------------------------------------------------------

def read_ac(path):
    """Read an AC wrdata table into (frequency, {name: complex array}).

    ngspice writes each complex vector as two columns under the same name,
    real part first.
    """
    names, data = read_table(path, "AC table")
    if len(names) < 3 or len(names) % 2 == 0:
        raise WaveError(f"{path}: header {names} is not a scale and complex pairs")
    pairs = names[1:]
    if any(pairs[k] != pairs[k + 1] for k in range(0, len(pairs), 2)):
        raise WaveError(f"{path}: header {names} is not a scale and complex pairs")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise WaveError(f"{path}: frequency does not rise")
    vectors = {pairs[k]: data[:, k + 1] + 1j * data[:, k + 2] for k in range(0, len(pairs), 2)}
    return frequency, vectors


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def gain_db(frequency, response, at):
    """20 log10 |response| at one frequency, interpolated in dB."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise WaveError(f"{at:g} Hz lies outside the table ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    magnitude = np.abs(np.asarray(response))
    if np.any(magnitude <= 0):
        raise WaveError("zero magnitude in the response")
    return float(np.interp(at, frequency, 20 * np.log10(magnitude)))


def loss_db(frequency, s21, at):
    """Insertion loss in dB at one frequency, positive for a lossy channel."""
    return -gain_db(frequency, s21, at)


def phase_delay(frequency, s21, at):
    """Phase delay in seconds at one frequency, from the unwrapped phase."""
    phase = np.unwrap(np.angle(s21))
    return float(-np.interp(at, frequency, phase) / (2 * np.pi * at))


def pulse_from_s21(frequency, s21, time, emf):
    """Receiver voltage from S21 and a source EMF, by inverse FFT.

    frequency must be the uniform grid df, 2 df, ... of ngspice's linear sweep.
    A matched source launches half its EMF, so the output is S21 times half
    the EMF spectrum. Returns a uniform time grid and the voltage on it.
    """
    frequency = np.asarray(frequency, dtype=float)
    step = frequency[0]
    if step <= 0 or not np.allclose(np.diff(frequency), step, rtol=1e-6, atol=0):
        raise WaveError("the S21 grid must be uniform and start at one step above 0 Hz")
    time = np.asarray(time, dtype=float)
    emf = np.asarray(emf, dtype=float)
    if abs(emf[-1]) > 1e-3 * np.max(np.abs(emf)):
        raise WaveError("the source pulse has not returned to zero by the end of the table")
    if time[-1] >= 1 / step:
        raise WaveError("the transient is longer than the inverse FFT window")

    count = 1 << int(np.ceil(np.log2(1 / (step * FFT_STEP))))
    dt = 1 / (count * step)
    grid = np.arange(count) * dt
    source = np.interp(grid, time, emf, left=0.0, right=0.0)
    spectrum = np.fft.rfft(source) * dt

    # the sweep starts one step above 0 Hz, so DC takes the first point's magnitude
    response = np.zeros(len(spectrum), dtype=complex)
    response[0] = np.abs(s21[0])
    bins = min(len(s21), len(spectrum) - 1)
    response[1:bins + 1] = s21[:bins]
    voltage = np.fft.irfft(0.5 * response * spectrum, count) / dt
    return grid, voltage


def peak_deviation_pct(reference_time, reference, time, value):
    """Largest |value - reference| over the span of time, in % of the reference peak."""
    reference = np.asarray(reference, dtype=float)
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise WaveError("the reference pulse is zero")
    aligned = np.interp(time, reference_time, reference)
    return float(100 * np.max(np.abs(np.asarray(value) - aligned)) / peak)


# ------------------------------------------------------------------------------
# Bench run
# ------------------------------------------------------------------------------

def measure(folder):
    folder = Path(folder)
    frequency, victim = read_ac(folder / "channel_s21.txt")
    next_frequency, aggressor = read_ac(folder / "channel_next.txt")
    s21 = victim.get("sdd21")
    coupling = aggressor.get("sdd_next")
    if s21 is None or coupling is None:
        raise WaveError("the AC tables lack sdd21 or sdd_next")

    pulse = read_wrdata(folder / "channel_pulse.txt")
    time = column(pulse, "time")
    grid, expected = pulse_from_s21(frequency, s21, time, column(pulse, "emf"))

    return {
        "loss_625m_db": loss_db(frequency, s21, TARGET_HZ),
        "xtalk_625m_db": gain_db(next_frequency, coupling, TARGET_HZ),
        "pulse_fft_error_pct": peak_deviation_pct(grid, expected, time, column(pulse, "vout")),
    }


def main():
    return run_post("channel_post", measure, digits=4)


if __name__ == "__main__":
    sys.exit(main())
