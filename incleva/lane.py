# ==============================================================================
# lane.py  -  lane bench: model-trained codes on the transistor lane
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np

from incleva import clock, cputime
from incleva.characterise import characterisation, inputs_digest, write_params
from incleva.decks import UI, capture_deck, lane_deck, patterns, read_reference, reference_deck, source_points
from incleva.frontend import data_delay, noise_density
from incleva.lane_plan import TARGET_HZ
from incleva.lane_analysis import analyse, capture_figures, eye_figures, flop_timing, model_eye_error, read_model_lane
from incleva.prbs import noise_points
from incleva.spice import SimulationError, environment, run_deck
from incleva.train import PARAMS, TrainError, build_model
from incleva.waves import WaveError, column, crossings, frequency, read_wrdata

SENT_BITS    = 190
NOISE_SEED   = 20261219
NOISE_STEP   = 100e-12
START_PHASE  = 0.2             # UI from the detector's zero
LATE_CORNERS = ("ss_hot", "ff_cold")


# ------------------------------------------------------------------------------
# Model and ring start
# ------------------------------------------------------------------------------

def start_phase(corner):
    """Early data (positive) at most corners, late at the hot slow and cold fast ones."""
    return -START_PHASE if corner in LATE_CORNERS else START_PHASE


def write_pattern(path, victim, aggressor, phase):
    def bits(values):
        return "".join(str(int(bit)) for bit in values)

    Path(path).write_text(f"# written by incleva/lane.py\nstart_phase_ui {phase:+.3f}\n"
                          f"victim {bits(victim)}\naggressor {bits(aggressor)}\n")


def run_model_lane(binary, params, pattern, folder):
    """The model's trained codes, clock instants and latch-input waveform over the pattern."""
    output = Path(folder).resolve() / "model_lane.txt"
    result = subprocess.run([str(binary), "lane", str(params), str(pattern), str(output)], cwd=folder,
                            capture_output=True, text=True)
    (Path(folder) / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrainError(f"incleva_model lane exit {result.returncode}: {result.stderr.strip()[-300:]}")
    return read_model_lane(output)


def steady_ring(env, folder, band, vctrl):
    """Ring state at a rising crossing of its steady oscillation, and the detector clock edges after it."""
    nets = clock.ring_nets(env)
    kick = clock.ring_kick(float(env["SIGNOFF_VDD"]))
    deck = clock.clock_deck(env, band, vctrl, clock.SNAPSHOT_RUN, nets, kick)
    run_deck(folder, f"clock_b{band}_{vctrl:.4f}", deck, ["clock.txt"])
    table = read_wrdata(Path(folder) / "clock.txt")
    time = table["time"]
    names = list(table)
    freq = frequency(time, table[names[1]], 0.0, settle=clock.SNAPSHOT_WAIT)

    rises = crossings(time, table[names[1]], 0.0, "rise")
    later = rises[rises > 0.6 * clock.SNAPSHOT_RUN]
    if later.size == 0:
        raise SimulationError("the ring made no rising crossing late in the snapshot run")
    taken = later[0]
    state = clock.ring_state(table, nets, taken, 1 / freq)
    edges = crossings(time, table[names[2]], 0.0, "both")
    return freq, state, edges[edges > taken] - taken


def capture_timing(env, folder):
    """Setup and hold of the demultiplexers' capture flop at the corner, in seconds."""
    run_deck(folder, "capture", capture_deck(env), ["capture.txt"])
    table = read_wrdata(Path(folder) / "capture.txt")
    return flop_timing(table["time"], column(table, "v(xdm.dd)"), column(table, "v(xdm.ckd)"),
                       column(table, "v(xdm.s0)"), float(env["SIGNOFF_VDD"]) / 2)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    meter = cputime.Meter()
    cpu = {}

    params, _ = characterisation(env, folder)
    write_params(folder / PARAMS, params, inputs_digest(folder))
    cpu["cpu_seconds_characterise"] = meter.lap()

    # codes and latch-input waveform from the model's training
    victim, aggressor = patterns(SENT_BITS)
    phase = start_phase(env["SIGNOFF_CORNER"])
    write_pattern(folder / "pattern.txt", victim, aggressor, phase)
    binary = build_model(Path.cwd())
    model, model_clock, model_time, model_wave = run_model_lane(binary, folder / PARAMS, folder / "pattern.txt",
                                                                folder)
    band, vctrl = int(model["band"]), model["vctrl_v"]
    model_eye = eye_figures(model_time, model_wave, model_clock, victim, params["pd_zero_ui"])
    cpu["cpu_seconds_model"] = meter.lap()

    freq, ring, clock_edges = steady_ring(env, folder, band, vctrl)
    cpu["cpu_seconds_snapshot"] = meter.lap()

    setup, hold = capture_timing(env, folder)
    cpu["cpu_seconds_capture"] = meter.lap()

    # PRBS timed so the data crossings sit phase UI early of the detector's zero
    delay = data_delay(env, folder, victim, aggressor, start=2 * UI)
    target = 0.5 - params["pd_zero_ui"] - phase
    start = (clock_edges[0] + target * UI - delay) % UI + UI
    victim_points, aggressor_points = source_points(victim, aggressor, start)
    stop = start + (SENT_BITS - 4) * UI
    density = noise_density(env, folder)
    sigma = density / np.sqrt(2 * NOISE_STEP)
    noise = noise_points(sigma, NOISE_STEP, stop, seed=NOISE_SEED)

    log = run_deck(folder, "reference", reference_deck(env))
    reference = read_reference(log.read_text())
    run_deck(folder, "lane", lane_deck(env, band, vctrl, ring, victim_points, aggressor_points, noise, start, stop,
                                       reference), ["lane.txt"])
    table = read_wrdata(folder / "lane.txt")
    figures = analyse(table, victim, start, vdd, params["pd_zero_ui"])
    figures |= capture_figures(table, victim, start, vdd, setup, hold)
    cpu["cpu_seconds_lane"] = meter.lap()

    figures |= {
        "model_eye_error_pct": model_eye_error(model_eye["eye_width_ui"], figures["eye_width_ui"]),
        "model_eye_width_ui": model_eye["eye_width_ui"],
        "model_eye_height_mv": model_eye["eye_height_mv"],
        "model_phase_error_end_ui": model_eye["phase_error_end_ui"],
        "model_lock_us": model["lock_us"],
        "band": band,
        "vctrl_v": vctrl,
        "start_phase_offset_ui": phase,
        "preload_error_ppm": (freq / TARGET_HZ - 1) * 1e6,
        "noise_in_nv_rthz": density * 1e9,
        "reference_gate_v": reference,
    } | cpu | {
        "cpu_seconds_per_bit": cpu["cpu_seconds_lane"] / (stop / UI),
        "cpu_seconds": meter.total(own=True),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveError, TrainError, OSError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
