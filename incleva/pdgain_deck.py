# ==============================================================================
# pdgain_deck.py  -  detector and pump phase sweep and phase step decks
# ==============================================================================
"""Usage: python3 -m incleva.pdgain_deck [OUTPUT]

Writes benches/pdgain.sp and benches/pdlag.sp, or the pdgain deck alone to
OUTPUT.
"""

import sys
from pathlib import Path

from incleva.decks import UI
from incleva.lane_plan import PARK_V
from incleva.spice import transient_control

ROOT = Path(__file__).resolve().parents[1]
BENCH_DECK = ROOT / "benches" / "pdgain.sp"
BENCH_PHASES = (-0.5, -0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)
WINDOW = 17.4e-9
RAMP = 1e-9

LAG_DECK = ROOT / "benches" / "pdlag.sp"
PATTERN = 6.4e-9
LAG_PHASES = (-0.17, -0.07)
LAG_SETTLE = 2
LAG_JUMP_AT = 1.2e-9
LAG_JUMP = 20e-12
LAG_OBSERVE = 4
LAG_CHAINS = ("_held", "_step")

TITLE = "pdgain bench: detector and charge pump net current against data phase\n"
LAG_TITLE = "pdlag bench: detector and charge pump response to a step of data phase\n"

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

HEAD = """* ==============================================================================
* {banner}
* ==============================================================================
{note}
.param ui       = 800p
.param vlow     = {{vdd - 0.2}}
.param vmid     = {{vdd - 0.1}}

"""

SWEEP_BANNER = "pdgain.sp  -  detector and pump net current against phase"
SWEEP_HEAD_NOTE = """* Written by incleva/pdgain_deck.py, which also writes the characterisation's
* sweep; edit that and run python3 -m incleva.pdgain_deck.
"""

LAG_BANNER = "pdlag.sp  -  detector and pump response to a phase step"
LAG_HEAD_NOTE = """* Written by incleva/pdgain_deck.py with the pdgain deck; edit that and run
* python3 -m incleva.pdgain_deck.
"""

SUPPLIES = """
* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd    vdd   0    {vdd}
Vss    vss   0    0
Ven    en    0    {vdd}
Voff   off   0    0
Xbias  en    vbn  vbp  vcm  vpark  vdd  vss  bias
"""

RING_NOTE = """
* ------------------------------------------------------------------------------
* 625 MHz clock through the lane's clock mux
* ------------------------------------------------------------------------------
* The sources stand for the ring, as in the clocking bench, and the real clock
* mux drives the detector and both clock converters, so the latches see the
* lane's clock swing, edges and common mode at every corner. Both sources
* start at the common mode. Source crossings fall on every multiple of 0.8 ns
* from 0.8 ns on.
"""

RING = """Vckp{s}   ckps{s}  0    pwl(0 {{vmid}} 20p {{vmid}} 80p {{vdd}}  0.77n {{vdd}}  0.83n {{vlow}} 1.57n {{vlow}} 1.63n {{vdd}}  2.37n {{vdd}})  r=0.77n
Vckn{s}   ckns{s}  0    pwl(0 {{vmid}} 20p {{vmid}} 80p {{vlow}} 0.77n {{vlow}} 0.83n {{vdd}}  1.57n {{vdd}}  1.63n {{vlow}} 2.37n {{vlow}}) r=0.77n
Rckp{s}   ckps{s}  ringp{s}  500
Rckn{s}   ckns{s}  ringn{s}  500
Xmux{s}   ringp{s} ringn{s} ringp{s} ringn{s} off  ckp{s}  ckn{s}  en  vdd  vss  clk_mux
"""

SWEEP_DATA_NOTE = """
* ------------------------------------------------------------------------------
* CML data 1110 1000 repeated, 50 ohm sources, phase stepped in one transient
* ------------------------------------------------------------------------------
* Four transitions in eight bits (density 0.5), two on each clock phase. The
* pattern is a function of x = (time - delay) modulo 6.4 ns, with no
* breakpoints, so every phase step is timed by the 10 ps step limit alone and
* no step depends on breakpoints left by an earlier analysis. The delay steps
* through the source phases of the sweep, one every 17.4 ns, each step a 1 ns
* ramp at the start of its window so the data never jumps. At phase 0 the
* data crosses midway between clock crossings; a positive phase moves the
* data earlier, so the clock samples late.
* ngspice takes only literal points in a B-source pwl, so the delays are typed
* out: 0.4 ns - phase * 0.8 ns, with windows of 17.4 ns.
"""

PATTERN_POSITION = ".func xpat{s}(t) {{(t - dly{s}(t)) - 6.4n * floor((t - dly{s}(t)) / 6.4n)}}\n"

PATTERN_LEVELS = """.func pat(x)  {pwl(x, 0, 0, 0.03n, 1, 2.37n, 1, 2.43n, -1, 3.17n, -1, 3.23n, 1,
+                     3.97n, 1, 4.03n, -1, 6.37n, -1, 6.4n, 0)}
"""

DATA = """Bdp{s}    dps{s}   0    v = {{vmid}} + 0.1 * pat(xpat{s}(time))
Bdn{s}    dns{s}   0    v = {{vmid}} - 0.1 * pat(xpat{s}(time))
Rdp{s}    dps{s}   dp{s}   50
Rdn{s}    dns{s}   dn{s}   50
"""

DETECTOR_NOTE = """
* ------------------------------------------------------------------------------
* Detector and its lane loads
* ------------------------------------------------------------------------------
"""

DETECTOR = """Xpd{s}    dp{s}  dn{s}  ckp{s}  ckn{s}  errp{s}  errn{s}  refp{s}  refn{s}  evp{s}  evn{s}  odp{s}  odn{s}  en  vbn  vdd  vss  detector
Xeven{s}  evp{s}   evn{s}   even{s}    en  vdd  vss  cml2cmos
Xodd{s}   odp{s}   odn{s}   odd{s}     en  vdd  vss  cml2cmos
Xck{s}    ckp{s}   ckn{s}   ckcmos{s}  en  vdd  vss  cml2cmos
Xckn{s}   ckn{s}   ckp{s}   ckcmosn{s} en  vdd  vss  cml2cmos
Cw_even{s}     even{s}     vss   6f                   $ 60 um of met2, as in the lane
Cw_odd{s}      odd{s}      vss   6f                   $ 60 um of met2, as in the lane
Cw_ckcmos{s}   ckcmos{s}   vss   15f                  $ 150 um of met2, as in the lane
Cw_ckcmosn{s}  ckcmosn{s}  vss   10f                  $ 100 um of met2, as in the lane
"""

PUMP_NOTE = """
* ------------------------------------------------------------------------------
* Pump into a held vctrl
* ------------------------------------------------------------------------------
* Vctl stands for the loop filter. Its current is the pump's net current into
* vctrl, positive when the pump pushes vctrl up.
"""

PUMP = """Xcp{s}    errp{s}  errn{s}  refp{s}  refn{s}  off  off  off  vctrl{s}  en  vbn  vbp  vdd  vss  cp
"""

HELD = "Vctl{s}   vctrl{s} 0    {park}\n"

LAG_DATA_NOTE = """
* ------------------------------------------------------------------------------
* CML data 1110 1000 repeated, 50 ohm sources, one phase step
* ------------------------------------------------------------------------------
* Two copies of the detector and pump share the supply and bias, each with its
* own clock mux and data source. The held chain keeps its source phase, and the
* stepped chain jumps after two patterns, in 20 ps in the middle of the run of
* three ones, so the data never crosses during the jump. The difference of the
* two net currents is the response to the step alone, free of the pulse train
* and of any settling that both chains share. Delays are 0.4 ns - phase * 0.8 ns.
"""

# ------------------------------------------------------------------------------
# Control
# ------------------------------------------------------------------------------

SWEEP = """
* ------------------------------------------------------------------------------
* Phase sweep
* ------------------------------------------------------------------------------
* One transient of a 17.4 ns window for each phase. In window k the data phase
* ramps to its step over the first 1 ns; the current is then averaged over one
* pattern period (6.4 ns, four transitions) after 10 ns of settling, and over
* the period before, whose difference shows what settling is left. The phase
* is then referred to the detector pins. The clock reaches its pins about 0.12
* UI later than the data, so the source phases from -0.5 to 0.3 UI cover about
* -0.38 to 0.42 UI at the pins.
"""

MEASURES = """
let vcks     = v(ckps) - v(ckns)
let vckp     = v(ckp) - v(ckn)
let vds      = v(dps) - v(dns)
let vdp      = v(dp) - v(dn)
let phase_ui = vector({count})
let i_net_ua = vector({count})
let failed   = 0
let k        = 0
foreach value $phases
  let t0     = k * {window}
  let tmeas  = t0 + 8n
  let tavg0  = t0 + 4.6n
  let tavg1  = t0 + 11n
  let tavg2  = t0 + {window}
  let tcksrc = -1
  let tckpin = -1
  let tdsrc  = -1
  let tdpin  = -1
  let iavg   = 1
  let iprev  = 1

  * clock and data delays, source to pin
  meas tran tcksrc when vcks=0 rise=1 from=$&tmeas
  let ckfrom = tcksrc - 200p
  meas tran tckpin when vckp=0 rise=1 from=$&ckfrom
  meas tran tdsrc  when vds=0  rise=1 from=$&tmeas
  let dfrom  = tdsrc - 200p
  meas tran tdpin  when vdp=0  rise=1 from=$&dfrom
  meas tran iavg   avg i(vctl) from=$&tavg1 to=$&tavg2
  meas tran iprev  avg i(vctl) from=$&tavg0 to=$&tavg1
  let missing = (tcksrc lt 0) + (tckpin lt 0) + (tdsrc lt 0) + (tdpin lt 0) + (iavg eq 1) + (iprev eq 1)
  let failed  = failed + missing

  let pinphase = $value + ((tckpin - tcksrc) - (tdpin - tdsrc)) / {ui}
  let inet     = iavg * 1e6
  let drift    = (iavg - iprev) * 1e6
  let phase_ui[k] = pinphase
  let i_net_ua[k] = inet
  echo "phase $value UI at the sources, $&pinphase UI at the pins, net current $&inet uA, change over the last period $&drift uA"
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Table for the post script
* ------------------------------------------------------------------------------
* A point whose measurement failed leaves no table, so the post script fails
* rather than fitting a stale value.
set tranplot = $curplot
setplot new
let phase_ui = {{$tranplot}}.phase_ui
let i_net_ua = {{$tranplot}}.i_net_ua
let failed   = {{$tranplot}}.failed
if failed > 0
  echo "pdgain: $&failed measurements failed, no table written"
else
  setscale phase_ui
  wrdata pdgain.txt i_net_ua
end
"""

CPU_LINE = "\nshell python3 $ROOT/incleva/cputime.py ngspice_cpu\n"


LAG_RUN = """
* ------------------------------------------------------------------------------
* Phase step
* ------------------------------------------------------------------------------
* Both net currents and the data at both chains' detector pins go to one table
* on the simulator's own time points, for the post script to difference and fit.
save i(vctl_held) i(vctl_step) dp_held dn_held dp_step dn_step
"""

LAG_WRITES = """let i_held    = i(vctl_held)
let i_step    = i(vctl_step)
let data_held = v(dp_held) - v(dn_held)
let data_step = v(dp_step) - v(dn_step)
wrdata pdlag.txt i_held i_step data_held data_step
"""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def source_delay(phase):
    """Delay of the data source at a source phase in UI: 0.4 ns less the phase."""
    return 0.5 * UI - phase * UI


def picoseconds(seconds):
    return f"{seconds * 1e12:.0f}p"


def nanoseconds(seconds):
    return f"{seconds * 1e9:.4g}n"


def delay_function(phases):
    """dly(t) of the data sources: 0.4 ns less the phase, stepped once a window over RAMP.

    The last point holds the last delay to the end of the run, because
    ngspice carries a B-source pwl on past its last point along the last
    segment's slope.
    """
    delays = [source_delay(phase) for phase in phases]
    points = [f"0, {picoseconds(delays[0])}"]
    for k in range(1, len(phases)):
        begin = k * WINDOW
        points.append(f"{nanoseconds(begin)}, {picoseconds(delays[k - 1])}, "
                      f"{nanoseconds(begin + RAMP)}, {picoseconds(delays[k])}")
    points.append(f"{nanoseconds(len(phases) * WINDOW)}, {picoseconds(delays[-1])}")
    return ".func dly(t) {pwl(t, " + ",\n+                 ".join(points) + ")}\n"


def chain(suffixes, park=PARK_V):
    """Data sources, detectors, their loads and pumps into held vctrl nodes, one chain a net suffix."""
    def each(template):
        return "".join(template.format(s=suffix, park=park) for suffix in suffixes)

    return each(DATA) + DETECTOR_NOTE + each(DETECTOR) + PUMP_NOTE + each(PUMP + HELD)


def heading(title, banner, note, env):
    """Title line, includes and parameters; the run folder's includes when env is given."""
    includes = "" if env is None else f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
    detector = "levels/detector.spice" if env is None else ROOT / "levels" / "detector.spice"
    return title + includes + HEAD.format(banner=banner, note=note) + f".include {detector}\n"


def deck(phases, env=None):
    """The sweep over the source phases, in UI.

    Without env this is the bench deck, which signoff completes and whose
    include is found from the project's root. With env it runs in a command
    bench's folder on env's header and netlist.
    """
    if len(phases) < 2 or list(phases) != sorted(set(phases)):
        raise ValueError(f"the phases {list(phases)} are not a rising sweep of at least two")
    count = len(phases)
    circuit = (heading(TITLE, SWEEP_BANNER, SWEEP_HEAD_NOTE, env) + SUPPLIES + RING_NOTE + RING.format(s="") +
               SWEEP_DATA_NOTE + delay_function(phases) + PATTERN_POSITION.format(s="") + PATTERN_LEVELS +
               chain([""]) + "\n")
    setup = SWEEP + "set phases = ( " + " ".join(f"{phase:g}" for phase in phases) + " )\n" + \
        "save i(vctl) ckps ckns ckp ckn dps dns dp dn\n"
    stop = nanoseconds(count * WINDOW)
    measures = MEASURES.format(count=count, window=f"{WINDOW * 1e9:g}n", ui=f"{UI * 1e12:g}p")
    return circuit + transient_control("10p", stop, "10p", measures + ("" if env else CPU_LINE), setup, "klu")


def lag_jump_time(phases=LAG_PHASES):
    """Start of the stepped chain's jump: the middle of the run of ones after LAG_SETTLE patterns."""
    return LAG_SETTLE * PATTERN + LAG_JUMP_AT + source_delay(phases[0])


def lag_stop_time(phases=LAG_PHASES):
    return lag_jump_time(phases) + LAG_OBSERVE * PATTERN


def lag_deck(phases=LAG_PHASES):
    """Held and stepped chains from the first source phase, the stepped one jumping to the second."""
    if len(phases) != 2 or phases[0] == phases[1]:
        raise ValueError(f"a phase step needs two different phases, not {list(phases)}")
    if abs(source_delay(phases[1]) - source_delay(phases[0])) > 0.5 * UI:
        raise ValueError(f"a step of {phases[1] - phases[0]:g} UI would carry the data out of its run of ones")
    before, after = (picoseconds(source_delay(phase)) for phase in phases)
    jump = lag_jump_time(phases)
    held, step = LAG_CHAINS
    functions = (f".func dly{held}(t) {{pwl(t, 0, {before}, {picoseconds(lag_stop_time(phases))}, {before})}}\n"
                 f".func dly{step}(t) {{pwl(t, 0, {before}, {picoseconds(jump)}, {before}, "
                 f"{picoseconds(jump + LAG_JUMP)}, {after}, {picoseconds(lag_stop_time(phases))}, {after})}}\n")
    circuit = (heading(LAG_TITLE, LAG_BANNER, LAG_HEAD_NOTE, None) + SUPPLIES + RING_NOTE +
               "".join(RING.format(s=suffix) for suffix in LAG_CHAINS) + LAG_DATA_NOTE + functions +
               "".join(PATTERN_POSITION.format(s=suffix) for suffix in LAG_CHAINS) + PATTERN_LEVELS +
               chain(LAG_CHAINS) + "\n")
    return circuit + transient_control("10p", picoseconds(lag_stop_time(phases)), "10p", LAG_WRITES + CPU_LINE,
                                       LAG_RUN, "klu")


def main(argv):
    if len(argv) > 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    if len(argv) == 2:
        Path(argv[1]).write_text(deck(BENCH_PHASES))
        return 0
    BENCH_DECK.write_text(deck(BENCH_PHASES))
    LAG_DECK.write_text(lag_deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
