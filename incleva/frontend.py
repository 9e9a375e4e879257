# ==============================================================================
# frontend.py  -  data timing and noise at the latch input
# ==============================================================================

from pathlib import Path

import numpy as np

from incleva.decks import MAX_STEP, UI, channel_lines, preamble, source_points, supply
from incleva.spice import SimulationError, run_deck
from incleva.waves import WaveError, column, crossings, read_wrdata

# The detector latches load the CTLE as in the lane. Their clock is a bench
# source, since only the data is wanted here.
FRONT_END = """
Ren en vlogic 1
xbias en vbn vbp vcm vpark vdd 0 bias
xterm padp padn vcm vdd 0 term
xctle padp padn dp dn en vbn vdd 0 ctle
Vckp ckp 0 pulse({vdd} {vdd-0.2} 0 50p 50p 750p 1.6n)
Vckn ckn 0 pulse({vdd-0.2} {vdd} 0 50p 50p 750p 1.6n)
xpd dp dn ckp ckn errp errn refp refn evp evn odp odn en vbn vdd 0 detector
"""

NOISE_FROM = 10e6
NOISE_TO   = 2.5e9


# ------------------------------------------------------------------------------
# Data delay
# ------------------------------------------------------------------------------

def data_delay(env, folder, victim, aggressor, start):
    """Delay modulo one UI from a source bit boundary to the CTLE output crossing."""
    victim_points, aggressor_points = source_points(victim[:48], aggressor[:48], start)
    stop = start + 44 * UI
    deck = preamble(env, "* front-end data delay") + supply(0) + FRONT_END + \
        channel_lines(victim_points, aggressor_points) + f"""
.option klu
.control
set wr_singlescale
set wr_vecnames
tran 2p {stop:.4e} 0 {MAX_STEP:g}
wrdata frontend.txt v(dp)-v(dn)
.endc
.end
"""
    run_deck(folder, "frontend", deck, ["frontend.txt"])
    table = read_wrdata(Path(folder) / "frontend.txt")
    time, data = table["time"], table[list(table)[1]]
    return crossing_phase(time, data, start)


def crossing_phase(time, data, start, skip=8):
    """Mean position of the data's 0 V crossings within the UI, from start, in seconds."""
    edges = crossings(time, data, 0.0, "both")
    edges = edges[edges > start + skip * UI]
    if edges.size < 8:
        raise SimulationError(f"only {edges.size} data crossings at the CTLE output")
    phase = np.angle(np.mean(np.exp(2j * np.pi * (edges - start) / UI)))
    return float(phase / (2 * np.pi) * UI % UI)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def noise_table(env, folder):
    """Input-referred and output noise spectra of term and CTLE, V/rtHz."""
    deck = preamble(env, "* front-end noise") + supply(0) + f"""
Ren en vlogic 1
xbias en vbn vbp vcm vpark vdd 0 bias
xterm padp padn vcm vdd 0 term
xctle padp padn dp dn en vbn vdd 0 ctle
Cldp dp 0 20f
Cldn dn 0 20f
Vsrc srcp 0 dc 0 ac 1
Einv srcn 0 srcp 0 -1
Rsp srcp sp 50
Rsn srcn sn 50
Csp sp padp 1n
Csn sn padn 1n
.control
set wr_singlescale
set wr_vecnames
noise v(dp,dn) vsrc dec 20 {NOISE_FROM / 1e6:g}meg {NOISE_TO / 1e9:g}g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
"""
    run_deck(folder, "noise", deck, ["noise.txt"])
    return read_wrdata(Path(folder) / "noise.txt")


def input_density(table):
    """Median input-referred differential density, V/rtHz, referred to the source EMF."""
    density = column(table, "inoise_spectrum")
    if density.size < 2 or np.any(density < 0):
        raise WaveError("the input noise spectrum is empty or negative")
    # the differential EMF is twice the source, so its density is too
    return 2.0 * float(np.median(density))


def output_rms(table):
    """Differential rms noise at the CTLE output over the analysed band, V."""
    frequency = column(table, next(iter(table)))
    density = column(table, "onoise_spectrum")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise WaveError("the output noise spectrum is not a rising sweep of densities")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def noise_density(env, folder):
    """Input-referred differential noise density of term and CTLE, V/rtHz."""
    return input_density(noise_table(env, folder))
