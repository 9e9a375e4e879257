#!/usr/bin/env python3
# ==============================================================================
# ring_load.py  -  next-stage input capacitance on the ring outputs
# ==============================================================================
"""Usage: ring_load.py [RING_RUN_FOLDER] [OUTPUT_FOLDER]

Prints the capacitance to ground on each ring output that slows the ring as
much as the stages after it in the lane.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from incleva.lane_plan import PARK_V  # noqa: E402
from incleva.spice import SimulationError, run_deck, transient_control  # noqa: E402

RING_RUN = ROOT / "build/sim/ring_tt/spec/ring/tt"
OUTPUT = ROOT / "build/sim/ring_load"
TEST_FF = 50.0
CHECK_LIMIT_PCT = 0.1
PERIOD = re.compile(r"^period_ns = (\S+)\s*$", re.M)


class LoadError(ValueError):
    """A run that gave no period, or periods that cannot be interpolated."""


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

RING = f"""
Vsup   vdd    0      {{vdd}}
Vctl   vctrl  0      {PARK_V}
Ven    en     0      {{vdd}}
Vb0    b0     0      0
Vb1    b1     0      0
Vb2    b2     0      0
Vb3    b3     0      {{vdd}}

Bunit  vdd    vbn    i = 49.979e-6
XMunit vbn    vbn    0     0    sky130_fd_pr__nfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
Cunit  vbn    0      2p

Xvco   vctrl  b0 b1 b2 b3  outp outn qp qn  en vbn vdd 0  vco
"""

# Lane at full rate: div2 is disabled (half low) and the mux passes the ring to
# the detector's four latches and the two clock converters. The latches get a
# fixture of their own, so that only their clock inputs reach the ring.
LANE = """
.include "{cells}/div2.spice"
.include "{cells}/clk_mux.spice"
.include "{cells}/cml2cmos.spice"
.include "{cells}/cml_latch.spice"

Xdiv2   outp  outn  halfp halfn 0     vdd   0                  div2
Xmux    outp  outn  halfp halfn 0     ckp   ckn  vdd  vdd  0   clk_mux
Xcvco   outp  outn  vcocmos vdd vdd   0                        cml2cmos
Cw_vco  vcocmos  0  20f

Blatch  vdd   vbl   i = 49.979e-6
XMlatch vbl   vbl   0     0    sky130_fd_pr__nfet_01v8  w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
Clatch  vbl   0     2p
Vdp     dp    0     {{vdd-0.1}}
Vdn     dn    0     {{vdd-0.3}}
XL1     dp    dn    ckp   ckn   q1p   q1n   vdd  vbl  vdd  0  cml_latch
XL3     dp    dn    ckn   ckp   q3p   q3n   vdd  vbl  vdd  0  cml_latch
XL2     q1p   q1n   ckn   ckp   evp   evn   vdd  vbl  vdd  0  cml_latch
XL4     q3p   q3n   ckp   ckn   odp   odn   vdd  vbl  vdd  0  cml_latch
Cw_ckp  ckp   0     8f
Cw_ckn  ckn   0     8f

Xcck    ckp   ckn   ckcmos  vdd vdd 0   cml2cmos
Xcckn   ckn   ckp   ckcmosn vdd vdd 0   cml2cmos
Cw_cck  ckcmos   0  15f
Cw_cckn ckcmosn  0  10f
"""

CAPACITORS = """
Cnextp outp   0      {farads:.6g}
Cnextn outn   0      {farads:.6g}
"""

START = """
.ic v(outp)={vdd-0.05} v(outn)={vdd-0.15} v(xvco.s2p)={vdd-0.065} v(xvco.s2n)={vdd-0.135}
+   v(qp)={vdd-0.1} v(qn)={vdd-0.1} v(xvco.s4p)={vdd-0.135} v(xvco.s4n)={vdd-0.065}

"""

MEASURES = """let vdiff = v(outp) - v(outn)
let first = -1
let final = -1
meas tran first when vdiff=0 rise=1 td=8n
meas tran final when vdiff=0 rise=9 td=8n
if final gt first
  if first gt 0
    let period = 1e9 * (final - first) / 8
    echo "period_ns = $&period"
  end
end
"""

RUN = START + transient_control("20p", "32n", writes=MEASURES, options="noinit", tables=False)


def header(ring_run):
    """Models and parameters of a ring run's deck, up to its cells."""
    lines = []
    for line in (Path(ring_run) / "run.sp").read_text().splitlines():
        if line.strip().lower().startswith(".include cells.spice"):
            return "\n".join(lines) + "\n"
        lines.append(line)
    raise LoadError(f"{ring_run}/run.sp: no '.include cells.spice' line")


def deck(ring_run, load, farads=0.0):
    """One ring run with no load ("none"), capacitors ("caps") or the lane's stages ("lane")."""
    title = f"ring at band 8 and vctrl {PARK_V} V, load {load}\n"
    body = header(ring_run) + f'.include "{Path(ring_run).resolve()}/cells.spice"\n' + RING
    if load == "caps":
        body += CAPACITORS.format(farads=farads)
    elif load == "lane":
        body += LANE.format(cells=ROOT / "cells")
    elif load != "none":
        raise LoadError(f"unknown load {load}")
    return title + body + RUN


# ------------------------------------------------------------------------------
# Periods and interpolation
# ------------------------------------------------------------------------------

def read_period(log):
    """Period in ns printed by one run's log text."""
    found = PERIOD.findall(log)
    if len(found) != 1:
        raise LoadError(f"expected one 'period_ns = ' line, found {len(found)}")
    period = float(found[0])
    if not period > 0:
        raise LoadError(f"period {period:g} ns")
    return period


def equivalent_ff(bare_ns, test_ns, lane_ns, test_ff=TEST_FF):
    """Capacitance on each output that gives the lane's period, from a straight line through two runs."""
    if not test_ns > bare_ns:
        raise LoadError(f"the test load did not slow the ring ({bare_ns:g} ns bare, {test_ns:g} ns loaded)")
    if not lane_ns > bare_ns:
        raise LoadError(f"the lane's stages did not slow the ring ({bare_ns:g} ns bare, {lane_ns:g} ns loaded)")
    return test_ff * (lane_ns - bare_ns) / (test_ns - bare_ns)


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    return read_period(run_deck(folder, name, text).read_text())


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    ring_run = Path(argv[1]) if len(argv) > 1 else RING_RUN
    output = Path(argv[2]) if len(argv) > 2 else OUTPUT
    try:
        bare = simulate(output, "bare", deck(ring_run, "none"))
        test = simulate(output, "test", deck(ring_run, "caps", TEST_FF * 1e-15))
        lane = simulate(output, "lane", deck(ring_run, "lane"))
        farads = equivalent_ff(bare, test, lane) * 1e-15
        check = simulate(output, "check", deck(ring_run, "caps", farads))
    except (OSError, LoadError, SimulationError) as error:
        print(f"ring_load: {error}", file=sys.stderr)
        return 1

    error_pct = 100 * (check - lane) / lane
    print(f"bare_period_ns   = {bare:.6f}")
    print(f"test_period_ns   = {test:.6f}")
    print(f"lane_period_ns   = {lane:.6f}")
    print(f"check_period_ns  = {check:.6f}")
    print(f"next_stage_ff    = {farads * 1e15:.2f}")
    print(f"check_error_pct  = {error_pct:.4f}")
    if abs(error_pct) > CHECK_LIMIT_PCT:
        print(f"ring_load: the capacitors miss the lane's period by {error_pct:.3f} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
