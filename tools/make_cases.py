#!/usr/bin/env python3
# ==============================================================================
# make_cases.py  -  logic bench parameter sets and case files
# ==============================================================================

import argparse
import math
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from incleva.characterise import ParamsError, param_lines, read_params  # noqa: E402
from incleva.lane_plan import BANDS, PARK_V, TARGET_HZ  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BASE = "tt"
TARGET = f"{TARGET_HZ / 1e6:g} MHz"
SUPPLY_V = (1.71, 1.89)
LIST_NAME = "logic_cases.list"

# ------------------------------------------------------------------------------
# Bounds the cases hold the logic to
# ------------------------------------------------------------------------------

LOCK_US = 50            # lock from reset, the specification's
RELOCK_US = 2           # relock from idle, the specification's
RETRAIN_US = 50         # relock after lost lock, as from reset
NO_BAND_US = 100        # two band searches, an FLL time-out and margin
FLL_TIMEOUT_US = 40     # power-up, band search, the 20 us time-out and margin
CLEAR_US = 1            # 64 cycles of vctrl outside the window, synchroniser and margin
GAP_US = 65             # two searches, one FLL time-out, the neighbour's retry and margin
RECHECK_US = 20         # handover and one 1024-cycle lock check after the reference returns
VALID_CYCLES = 40       # 32 quiet rclk cycles, the toggle's period and its synchroniser
IDLE_US = 20
DRIFT_US = 1000
DATA_PPM = 500
FAR_PPM = 1500          # beyond the lock check's 0.1 %
WAKE_AFTER_US = (20, 505)   # before the first refresh of a locked lane, and inside it
WATCH_US = 60
STOP_US = 5
RIPPLE_MV_PP = (40, 60)
RIPPLE_MHZ = 9.84       # PRBS7's pattern rate at 1.25 Gb/s
RIPPLE_US = 40          # three 1024-cycle lock counts
GAP_SCALE = (0.9, 1.1)  # bands 0 to 7, and 8 to 15
WEAK_LEGS = 0.01
END_STEPS = (0.6, 0.8, 1.1)
BEYOND_STEPS = 0.3      # past the end band's frequency at the window's end
WINDOW_V = (0.6, 1.1)
FAR_STEPS = 3.0


class CaseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def load(path):
    """A characterisation's parameters, read and checked as the model reads them."""
    try:
        return read_params(path)
    except (OSError, ParamsError) as error:
        raise CaseError(str(error)) from None


def park_table(params, source="parameters"):
    """Frequency of every band at the park level."""
    table = {}
    for band, vctrl, freq in params["vco"]:
        if not 0 <= band < BANDS or not math.isfinite(freq) or freq <= 0:
            raise CaseError(f"{source}: bad vco record {band} {vctrl:g} {freq:g}")
        if abs(vctrl - PARK_V) < 1e-3:
            table[band] = freq
    missing = [band for band in range(BANDS) if band not in table]
    if missing:
        raise CaseError(f"{source}: no {PARK_V:g} V point for bands {missing}")
    return table


def scaled(params, vco_scale=1.0, leg_scale=1.0, band_scale=None):
    """The parameters with every VCO frequency and both FLL legs scaled.

    band_scale, where given, maps a band to a further scale of its own.
    """
    def scale(band):
        return vco_scale * (band_scale(band) if band_scale else 1.0)

    return params | {
        "vco": [(band, vctrl, freq * scale(band)) for band, vctrl, freq in params["vco"]],
        "fll_up_a": params["fll_up_a"] * leg_scale,
        "fll_dn_a": params["fll_dn_a"] * leg_scale,
    }


# ------------------------------------------------------------------------------
# Where the target lies
# ------------------------------------------------------------------------------

def end_scale(table, end, steps):
    """VCO scale that puts 625 MHz the given number of band steps beyond an end band.

    A step is the ratio of the end band's park frequency to its neighbour's.
    """
    if end == "top":
        step = table[BANDS - 1] / table[BANDS - 2]
        return TARGET_HZ / (table[BANDS - 1] * step ** steps)
    if end == "bottom":
        step = table[1] / table[0]
        return TARGET_HZ * step ** steps / table[0]
    raise CaseError(f"no end {end}")


def window_end(params, band, vctrl, source="parameters"):
    """Frequency of one band at one end of vwin's window, from its own record."""
    for code, level, freq in params["vco"]:
        if code == band and abs(level - vctrl) < 1e-3:
            return freq
    raise CaseError(f"{source}: no {vctrl:g} V point for band {band}")


def beyond_scale(table, params, end, steps):
    """VCO scale that puts 625 MHz the given number of band steps past what an end band reaches inside the window."""
    if end == "top":
        step = table[BANDS - 1] / table[BANDS - 2]
        return TARGET_HZ / (window_end(params, BANDS - 1, WINDOW_V[1]) * step ** steps)
    if end == "bottom":
        step = table[1] / table[0]
        return TARGET_HZ * step ** steps / window_end(params, 0, WINDOW_V[0])
    raise CaseError(f"no end {end}")


def step_label(steps):
    return f"{steps:.1f}".replace(".", "p")


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def header(name, sources, lines):
    rule = "# " + "=" * 78
    origin = textwrap.wrap(f"Written by tools/make_cases.py from {', '.join(sources)}.", 98)
    text = [rule, f"# {name}  -  logic bench case input", rule]
    text += [f"# {line}" for line in origin + list(lines)]
    return "\n".join(text) + "\n\n"


def write_params(folder, name, params, sources, notes):
    try:
        body = "".join(f"{line}\n" for line in param_lines(params))
    except ParamsError as error:
        raise CaseError(f"{name}: {error}") from None
    (folder / name).write_text(header(name, sources, notes) + body)


def write_case(folder, name, fields, sources, notes):
    body = "".join(f"{key:<17} {value}\n" for key, value in [("case", name)] + fields)
    (folder / f"{name}.case").write_text(header(f"{name}.case", sources, notes) + body)
    return f"{name}.case"


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def make_cases(sources, folder, stand_ins=()):
    """Parameter sets and case files in folder; returns the case file names.

    sources maps each corner to its parameter file, and stand_ins names the
    corners whose file stands in for a characterisation not yet recorded.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = {corner: load(sources[corner]) for corner in CORNERS}
    origin = {corner: relative(sources[corner]) for corner in CORNERS}
    base, base_source = params[BASE], [origin[BASE]]
    table = park_table(base, origin[BASE])
    cases = []

    def corner_params(corner):
        return f"corner_{corner}.params"

    for corner in CORNERS:
        park_table(params[corner], origin[corner])
        kind = (f"A stand-in for the {corner} characterisation, which is not recorded yet."
                if corner in stand_ins else f"The {corner} characterisation, unchanged.")
        write_params(folder, corner_params(corner), params[corner], [origin[corner]], [kind])
        cases.append(write_case(folder, f"lock_{corner}", [
            ("scenario", "train"), ("params", corner_params(corner)), ("expect", "lock"),
            ("within_us", LOCK_US)], [origin[corner]],
            [f"Training from reset on the {corner} parameters must lock and hold."]))

    # no band anywhere near the target
    far = end_scale(table, "top", FAR_STEPS)
    write_params(folder, "no_band_far.params", scaled(base, vco_scale=far), base_source,
                 [f"Every VCO frequency times {far:.6f}, so band {BANDS - 1} parks {FAR_STEPS:g} steps below {TARGET}."])
    cases.append(write_case(folder, "no_band_far", [
        ("scenario", "train"), ("params", "no_band_far.params"), ("expect", "no_band"),
        ("within_us", NO_BAND_US)], base_source,
        [f"No band reaches {TARGET}: no-band must be raised with the pump off and lock low."]))

    # targets beyond an end band
    for end, band in (("top", BANDS - 1), ("bottom", 0)):
        for steps in END_STEPS:
            name = f"end_{end}_{step_label(steps)}"
            scale = end_scale(table, end, steps)
            side = "above" if end == "top" else "below"
            write_params(folder, f"{name}.params", scaled(base, vco_scale=scale), base_source,
                         [f"Every VCO frequency times {scale:.6f}, so {TARGET} lies {steps:g} step {side} band "
                          f"{band}'s park frequency."])
            expect = "lock" if steps < 1 else "no_band"
            within = LOCK_US if expect == "lock" else NO_BAND_US
            cases.append(write_case(folder, name, [
                ("scenario", "train"), ("params", f"{name}.params"), ("expect", expect),
                ("within_us", within)], base_source,
                [f"The target {steps:g} step {side} band {band}: "
                 + ("the end band's FLL must lock with no sticky bit." if expect == "lock"
                    else "no-band with the pump off and lock low.")]))

    # targets past what an end band reaches inside the window
    for end, band in (("top", BANDS - 1), ("bottom", 0)):
        name = f"end_{end}_beyond"
        scale = beyond_scale(table, base, end, BEYOND_STEPS)
        side, level = ("above", WINDOW_V[1]) if end == "top" else ("below", WINDOW_V[0])
        write_params(folder, f"{name}.params", scaled(base, vco_scale=scale), base_source,
                     [f"Every VCO frequency times {scale:.6f}, so {TARGET} lies {BEYOND_STEPS:g} step {side} "
                      f"band {band}'s frequency at {level:g} V."])
        cases.append(write_case(folder, name, [
            ("scenario", "train"), ("params", f"{name}.params"), ("expect", "no_band"),
            ("within_us", NO_BAND_US)], base_source,
            [f"The target {BEYOND_STEPS:g} step {side} what band {band} reaches inside the window: "
             "no-band with the pump off and lock low."]))

    # FLL legs that give almost no current
    write_params(folder, "fll_weak.params", scaled(base, leg_scale=WEAK_LEGS), base_source,
                 [f"Both FLL legs times {WEAK_LEGS:g}."])
    cases.append(write_case(folder, "fll_timeout", [
        ("scenario", "fll_timeout"), ("params", "fll_weak.params"), ("within_us", FLL_TIMEOUT_US),
        ("run_us", 2 * NO_BAND_US)], base_source,
        ["An FLL too weak to reach the target must time out and rerun the band search, never lock,",
         "raise no no-band while a band covers the target, and stop training after its third failure."]))

    # a gap in the middle of the band table
    low, high = GAP_SCALE
    write_params(folder, "gap.params",
                 scaled(base, band_scale=lambda band: low if band < BANDS // 2 else high), base_source,
                 [f"Bands 0 to {BANDS // 2 - 1} times {low:g} and bands {BANDS // 2} to {BANDS - 1} times {high:g}, "
                  f"so {TARGET} falls between",
                  "two interior bands."])
    cases.append(write_case(folder, "gap_mid", [
        ("scenario", "gap"), ("params", "gap.params"), ("within_us", GAP_US), ("hold_us", IDLE_US)],
        base_source,
        ["A gap between two interior bands must stop training with the sticky cal_fail bit,",
         "the pump off and lock low."]))

    # temperature and supply drift after lock
    for name, first, second, supply in (("drift_cold_to_hot", "ss_cold", "ss_hot", SUPPLY_V[::-1]),
                                        ("drift_hot_to_cold", "ss_hot", "ss_cold", SUPPLY_V)):
        cases.append(write_case(folder, name, [
            ("scenario", "drift"), ("params", corner_params(first)), ("drift_params", corner_params(second)),
            ("supply_v", f"{supply[0]:.2f} {supply[1]:.2f}"), ("ramp_us", DRIFT_US),
            ("lock_within_us", LOCK_US), ("relock_within_us", RETRAIN_US)],
            [origin[first], origin[second]],
            [f"Locked on {first} at {supply[0]:.2f} V, the VCO table moves to {second}'s and the supply to "
             f"{supply[1]:.2f} V,",
             "so lock and rx_valid must fall and the lane retrain, with no valid word slipped."]))

    # vctrl held at an end of the pump's range
    compliance = {"high": 1.2, "low": 0.5}
    for end, sign in (("high", 1), ("low", -1)):
        cases.append(write_case(folder, f"pinned_{end}", [
            ("scenario", "pinned"), ("params", corner_params(BASE)), ("pin_v", compliance[end]),
            ("data_ppm", sign * DATA_PPM), ("clear_within_us", CLEAR_US), ("lock_within_us", LOCK_US),
            ("relock_within_us", RETRAIN_US)], [origin[BASE]],
            [f"vctrl held at {compliance[end]} V with the data {sign * DATA_PPM:+d} ppm off and the count in "
             f"tolerance: lock must clear within {CLEAR_US} us."]))

    # idle, wake and mode
    common = [("params", corner_params(BASE))]
    cases.append(write_case(folder, "wake_in_refresh", [("scenario", "wake_in_refresh")] + common + [
        ("wake_fractions", "0.05 0.3 0.5 0.7 0.95"), ("lock_within_us", LOCK_US),
        ("relock_within_us", RELOCK_US)], [origin[BASE]],
        ["Wake requests at points through an idle refresh must each relock within 2 us."]))
    cases.append(write_case(folder, "idle_in_training", [("scenario", "idle_in_training")] + common + [
        ("idle_during", "search fll lock_check"), ("idle_us", IDLE_US), ("lock_within_us", LOCK_US)],
        [origin[BASE]],
        ["Idle requested in each training step must idle cleanly and train to lock after the wake."]))
    cases.append(write_case(folder, "idle_in_lock_check", [("scenario", "idle_in_lock_check")] + common + [
        ("data_ppm", FAR_PPM), ("wake_after_us", " ".join(str(wake) for wake in WAKE_AFTER_US)),
        ("watch_us", WATCH_US)], [origin[BASE]],
        [f"Idle entered during the first lock check with the data {FAR_PPM} ppm off, woken before the first",
         "refresh of a locked lane would start and while it would run: no refresh, and lock and rx_valid",
         "stay low."]))
    cases.append(write_case(folder, "half_while_enabled", [("scenario", "half_while_enabled")] + common + [
        ("idle_us", IDLE_US), ("lock_within_us", LOCK_US), ("relock_within_us", RELOCK_US)],
        [origin[BASE]],
        ["Half requested while en is high must not move half_o until en is low."]))
    cases.append(write_case(folder, "idle_entry", [("scenario", "idle_entry")] + common + [
        ("idle_us", IDLE_US), ("lock_within_us", LOCK_US), ("relock_within_us", RELOCK_US)],
        [origin[BASE]],
        ["rx_valid must be low before rclk stops at idle entry."]))

    # reference and window faults while locked
    cases.append(write_case(folder, "ref_stop", [("scenario", "ref_stop")] + common + [
        ("stop_us", STOP_US), ("valid_within_cycles", VALID_CYCLES), ("lock_within_us", LOCK_US),
        ("relock_within_us", RECHECK_US)], [origin[BASE]],
        [f"The reference stopped for {STOP_US} us while locked: rx_valid low within {VALID_CYCLES} rclk cycles,",
         "the sticky ref_lost bit set, and lock checked again once the reference runs."]))
    cases.append(write_case(folder, "window_ripple", [("scenario", "window_ripple")] + common + [
        ("ripple_mv_pp", " ".join(str(swing) for swing in RIPPLE_MV_PP)), ("ripple_mhz", RIPPLE_MHZ),
        ("hold_us", RIPPLE_US), ("lock_within_us", LOCK_US)], [origin[BASE]],
        ["vctrl rippling across each of vwin's thresholds and its hysteresis while locked: lock must hold."]))

    listing = header(LIST_NAME, sorted(set(origin.values())), ["Every logic bench case, one a line."])
    (folder / LIST_NAME).write_text(listing + "".join(f"{case}\n" for case in cases))
    return cases


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def source_files(folder, stand_in=None):
    """Each corner's recorded parameters, or stand_in where none is recorded.

    Returns the sources by corner and the corners that took the stand-in.
    """
    sources, stand_ins, missing = {}, set(), []
    for corner in CORNERS:
        path = Path(folder) / f"{corner}.params"
        if path.is_file():
            sources[corner] = path
        elif stand_in is not None:
            sources[corner] = Path(stand_in)
            stand_ins.add(corner)
        else:
            missing.append(str(path))
    if missing:
        raise CaseError("no recorded characterisation: " + ", ".join(missing))
    return sources, stand_ins


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the logic bench's cases into tests/cases.")
    parser.add_argument("--source", default=str(ROOT / "runs" / "characterise"),
                        help="folder of the recorded characterisations, CORNER.params")
    parser.add_argument("--stand-in", help="parameter file for every corner that has no record")
    parser.add_argument("--out", default=str(ROOT / "tests" / "cases"))
    args = parser.parse_args(argv)
    try:
        sources, stand_ins = source_files(args.source, args.stand_in)
        cases = make_cases(sources, args.out, stand_ins)
    except (CaseError, OSError) as error:
        print(f"make_cases: {error}", file=sys.stderr)
        return 1
    print(f"make_cases: {len(cases)} cases in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
