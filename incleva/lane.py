# ==============================================================================
# lane.py  -  lane bench: PRBS7 through the channel on transistors
# ==============================================================================
"""Command bench `lane`, run by signoff once per corner.

The VCO is characterised at the corner inside the lane itself, with vctrl
forced: one ring start steps through every band, then secant steps on vctrl
bring the chosen band to 625 MHz. The ring is then started from a snapshot of
that steady oscillation, and the PRBS source is timed from the snapshot's
clock edges and the front end's measured data delay.
"""

import resource
import sys
from pathlib import Path

import numpy as np

from incleva.clock import snapshot, sweep_bands
from incleva.decks import TARGET_HZ, UI, lane_deck, patterns, source_points
from incleva.frontend import data_delay, noise_density
from incleva.lane_analysis import analyse
from incleva.prbs import noise_points
from incleva.spice import SimulationError, environment, run_deck
from incleva.waves import WaveError, read_wrdata

SENT_BITS  = 190
NOISE_SEED = 20261219
NOISE_STEP = 100e-12


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    kick = {"vcop": vdd, "vcon": vdd - 0.3}
    bands = sweep_bands(env, folder, kick)
    band, vctrl, freq, ring, clock_edges, refine_runs = snapshot(env, folder, bands, kick)
    search_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started.ru_utime

    # PRBS timed so data crossings fall midway between detector clock edges
    victim, aggressor = patterns(SENT_BITS)
    delay = data_delay(env, folder, victim, aggressor, start=2 * UI)
    first_edge = clock_edges[0]
    start = (first_edge + UI / 2 - delay) % UI + UI
    victim_points, aggressor_points = source_points(victim, aggressor, start)
    stop = start + (SENT_BITS - 4) * UI
    density = noise_density(env, folder)
    sigma = density / np.sqrt(2 * NOISE_STEP)
    noise = noise_points(sigma, NOISE_STEP, stop, seed=NOISE_SEED)

    lane_started = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_deck(folder, "lane", lane_deck(env, band, vctrl, ring, victim_points, aggressor_points, noise, start, stop),
             ["lane.txt"])
    lane_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - lane_started.ru_utime
    figures = analyse(read_wrdata(folder / "lane.txt"), victim, start, vdd)
    total_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started.ru_utime

    figures |= {
        "band": band,
        "vctrl_v": vctrl,
        "preload_error_ppm": (freq / TARGET_HZ - 1) * 1e6,
        "noise_in_nv_rthz": density * 1e9,
        "refine_runs": refine_runs,
        "cpu_seconds_search": search_cpu,
        "cpu_seconds_per_bit": lane_cpu / (stop / UI),
        "cpu_seconds_total": total_cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
