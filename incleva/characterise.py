# ==============================================================================
# characterise.py  -  block parameters of the bit-level model at a corner
# ==============================================================================

import ast
import hashlib
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from incleva import clock, cputime, droop, frontend, loop, pdgain_post, vwin
from incleva.decks import ROOT, patterns
from incleva.lane_plan import BANDS, PARK_V, TARGET_HZ
from incleva.spice import SimulationError, environment, logical_lines
from incleva.vco_post import VcoError, lock_point
from incleva.waves import WaveError

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

PUSH_STEP = 0.1                # supply raise of the pushing run, V
LIMIT_BITS = 32

SCALARS = ("corner", "process", "vdd_v", "temp_c", "pd_zero_ui", "fll_up_a", "fll_dn_a", "idle_droop_v_per_s",
           "filter_r_ohm", "filter_c1_f", "filter_c2_f", "park_v", "park_slew_v_per_us", "pulse_step_s", "limit_v",
           "noise_v_rms", "clock_delay_s")
RECORDS = {"vco": 3, "vco_pushing": 2, "pd_charge": 2, "vwin_low_v": 2, "vwin_high_v": 2}
SERIES = ("pulse_v", "xtalk_v")
ONE_RECORD = ("vwin_low_v", "vwin_high_v")
LEAST = {"pd_charge": 2, "pulse_v": 2, "xtalk_v": 2}
TEXT = ("corner", "process")
KEY_WIDTH = 19
GENERATOR = "incleva/characterise.py"
# the drawn VCO is simulated as its extraction, so its drawing script and the
# two steps of make pex count too, and the detector's sweep deck is written by
# incleva/pdgain_deck.py
CIRCUIT_SOURCES = ("cells/*.spice", "levels/*.spice", "layout/*.py", "benches/channel_ladder.spice",
                   "incleva/pdgain_deck.py", "incleva/pex_heads.py", "incleva/pex_mim.py")


# made by make characterised, before signoff run, at every corner the train and lane benches run
MADE = Path("build") / "characterised"


class ParamsError(ValueError):
    """A parameter set that does not make a complete model parameter file."""


def number(value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ParamsError(f"{value!r} is not a number")
    if not math.isfinite(value):
        raise ParamsError(f"{value!r} is not finite")
    return f"{int(value)}" if isinstance(value, (int, np.integer)) else f"{float(value):.10g}"


def circuit_digest(root=ROOT):
    """SHA-256 of the circuit sources that the characterisation reads, each by its path and content."""
    root = Path(root)
    files = sorted({path for pattern in CIRCUIT_SOURCES for path in root.glob(pattern)})
    if not files:
        raise ParamsError(f"no circuit sources under {root}")
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.relative_to(root).as_posix().encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def characterisation_sources(root=ROOT):
    """This module and every incleva module that it imports, directly or through another, from their import lines."""
    package = Path(root) / "incleva"
    found, todo = set(), ["characterise"]
    while todo:
        name = todo.pop()
        if name in found:
            continue
        found.add(name)
        tree = ast.parse((package / f"{name}.py").read_text())
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom) and node.module == "incleva":
                todo += [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("incleva."):
                todo.append(node.module.split(".")[1])
            elif isinstance(node, ast.Import):
                todo += [alias.name.split(".")[1] for alias in node.names if alias.name.startswith("incleva.")]
    return sorted(package / f"{name}.py" for name in found)


def ngspice_version():
    """The line in which ngspice names its version."""
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    lines = [line.strip(" *") for line in result.stdout.splitlines() if "ngspice-" in line]
    if result.returncode != 0 or not lines:
        raise SimulationError(f"ngspice -v exit {result.returncode} named no version")
    return lines[0]


def code_digest(root=ROOT):
    """SHA-256 of the characterisation's own code and the version of ngspice that runs it."""
    root = Path(root)
    digest = hashlib.sha256()
    for path in characterisation_sources(root):
        digest.update(path.relative_to(root).as_posix().encode() + b"\0" + path.read_bytes() + b"\0")
    digest.update(ngspice_version().encode())
    return digest.hexdigest()[:16]


NUMBER = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?(?![\w.])")


def plain_numbers(line):
    """line with every bare number written alike.

    signoff writes a point's temperature as the row gives it (.temp 105) or as
    the command line parses it (.temp 105.0).
    """
    return NUMBER.sub(lambda match: format(float(match.group()), ".12g"), line)


def inputs_digest(folder, root=ROOT):
    """SHA-256 of all that a characterisation in a bench folder reads.

    That is the corner's models and the cells that signoff hands the bench
    (header.spice and cells.spice, each without its comments, so the bench's
    name in the first line does not count) and the code digest. Two runs with
    the same digest simulate the same decks on the same netlists, one thread
    and fixed seeds, and so give the same parameters.
    """
    folder = Path(folder)
    digest = hashlib.sha256()
    for name in ("header.spice", "cells.spice"):
        path = folder / name
        if not path.is_file():
            raise ParamsError(f"no {path}: the folder is not a bench folder of signoff")
        lines = logical_lines(path.read_text())
        if name == "header.spice":
            lines = [plain_numbers(line) for line in lines]
        digest.update(name.encode() + b"\0" + "\n".join(lines).encode() + b"\0")
    digest.update(code_digest(root).encode())
    return digest.hexdigest()[:16]


def header(corner, root=ROOT):
    """First line of every recorded characterisation: its generator, corner and circuit digest."""
    return (f"# Generated by {GENERATOR} at corner {corner} from circuits sha256 {circuit_digest(root)} "
            f"({' '.join(CIRCUIT_SOURCES)})")


def recorded_digest(path):
    """The circuit digest named in a recorded file's first line."""
    lines = Path(path).read_text().splitlines()
    words = lines[0].split() if lines else []
    if len(words) < 3 or words[:3] != ["#", "Generated", "by"] or "sha256" not in words[:-1]:
        raise ParamsError(f"{path}: the first line names no generator and circuit digest")
    return words[words.index("sha256") + 1]


def check_params(params):
    """Every required key once, no unknown key, and the records the model relies on."""
    known = set(SCALARS) | set(RECORDS) | set(SERIES)
    unknown = sorted(set(params) - known)
    missing = sorted(known - set(params))
    if unknown or missing:
        raise ParamsError(f"unknown keys {unknown}, missing keys {missing}")
    for key in ONE_RECORD:
        if len(params[key]) != 1:
            raise ParamsError(f"{key} takes exactly one record")
    for key, width in RECORDS.items():
        for record in params.get(key, []):
            if len(record) != width:
                raise ParamsError(f"{key} records have {width} fields, not {len(record)}")
    for key, least in LEAST.items():
        if len(params[key]) < least:
            raise ParamsError(f"{key} has {len(params[key])} entries, fewer than {least}")
    points = [(band, vctrl) for band, vctrl, _ in params["vco"]]
    if len(set(points)) != len(points):
        raise ParamsError("a vco point is given twice")
    outside = sorted({band for band, _ in points} - set(range(BANDS)))
    if outside:
        raise ParamsError(f"vco bands {outside} are not codes 0 to {BANDS - 1}")
    for level in clock.SWEEP_LEVELS:
        held = {band for band, vctrl in points if abs(vctrl - level) < 1e-9}
        if held != set(range(BANDS)):
            raise ParamsError(f"bands {sorted(set(range(BANDS)) - held)} have no {level} V point")
    pushed = [record[0] for record in params["vco_pushing"]]
    if sorted(pushed) != list(range(BANDS)):
        raise ParamsError(f"vco_pushing needs each band once, not {sorted(pushed)}")
    # a non-number is refused when the line is written
    for key, low, high in (("park_v", clock.SWEEP_LEVELS[0], clock.SWEEP_LEVELS[-1]),
                           ("park_slew_v_per_us", 0.0, math.inf)):
        value = params[key]
        if isinstance(value, (int, float, np.integer, np.floating)) and not low < value < high:
            raise ParamsError(f"{key} {value!r} lies outside {low} to {high}")


def param_lines(params):
    """The records of a parameter file, one a line, key first, checked."""
    check_params(params)
    for key in TEXT:
        if not isinstance(params[key], str) or len(params[key].split()) != 1 or "#" in params[key]:
            raise ParamsError(f"{key} must be one word, not {params[key]!r}")
    lines = []
    for key in SCALARS:
        value = params[key] if key in TEXT else number(params[key])
        lines.append(f"{key:<{KEY_WIDTH}}{value}")
    for key in RECORDS:
        for record in sorted(params.get(key, [])):
            lines.append(f"{key:<{KEY_WIDTH}}" + " ".join(number(field) for field in record))
    for key in SERIES:
        lines.append(f"{key:<{KEY_WIDTH}}" + " ".join(number(value) for value in params[key]))
    return lines


INPUTS_NOTE = ("(header.spice and cells.spice of the bench folder and the code digest: incleva/characterise.py, "
               "the modules it imports and the ngspice version)")


def write_params(path, params, inputs=None):
    """The model's parameter file, headed by its generator and circuits, and by the inputs digest if given."""
    lines = param_lines(params)
    heads = [header(params["corner"])]
    if inputs:
        heads.append(f"# inputs sha256 {inputs} code sha256 {code_digest()} {INPUTS_NOTE}")
    Path(path).write_text("\n".join(heads + lines) + "\n")


def recorded_inputs(path, kind="inputs"):
    """The inputs or code digest in a parameter file's second line, or None where the line names none."""
    lines = Path(path).read_text().splitlines()
    words = lines[1].split() if len(lines) > 1 else []
    if words[:3] != ["#", "inputs", "sha256"]:
        return None
    if len(words) < 7 or words[4:6] != ["code", "sha256"] or any(
            len(word) != 16 or any(c not in "0123456789abcdef" for c in word) for word in (words[3], words[6])):
        raise ParamsError(f"{path}: unreadable digests in {lines[1]!r}")
    return words[3] if kind == "inputs" else words[6]


def read_params(path):
    """A parameter file back as the dictionary that wrote it."""
    params = {}
    for line_number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        key, fields = line[0], line[1:]
        try:
            if key in TEXT and len(fields) == 1:
                value = fields[0]
            elif key in SCALARS and len(fields) == 1:
                value = float(fields[0])
            elif key in RECORDS and len(fields) == RECORDS[key]:
                params.setdefault(key, []).append(tuple(float(field) for field in fields))
                continue
            elif key in SERIES and fields:
                value = [float(field) for field in fields]
            else:
                raise ParamsError(f"{path}:{line_number}: unknown key or wrong field count: {raw!r}")
        except ParamsError:
            raise
        except ValueError as error:
            raise ParamsError(f"{path}:{line_number}: {error}") from None
        if key in params:
            raise ParamsError(f"{path}:{line_number}: {key} given twice")
        params[key] = value
    for key in ("vco", "vco_pushing"):
        records = params.get(key, [])
        if any(record[0] != int(record[0]) for record in records):
            raise ParamsError(f"{path}: a {key} band is not a whole number")
        params[key] = [(int(record[0]), *record[1:]) for record in records]
    try:
        check_params(params)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from None
    return params


# ------------------------------------------------------------------------------
# VCO figures
# ------------------------------------------------------------------------------

def curve_bands(sweep):
    """The band nearest 625 MHz at the park voltage and one band either side."""
    holding = min(sweep, key=lambda band: abs(sweep[band] - TARGET_HZ))
    low = min(max(holding - 1, 0), BANDS - 3)
    return holding, list(range(low, low + 3))


def band_curve(points, band):
    """(vctrl, Hz) of one band, rising vctrl."""
    curve = sorted((vctrl, freq) for code, vctrl, freq in points if code == band)
    if len(curve) < 2:
        raise SimulationError(f"band {band} has fewer than two vctrl points")
    return curve


def nearest_point(curve, target=TARGET_HZ):
    """vctrl that gives target on a rising (vctrl, Hz) curve, and the slope there in Hz/V.

    The crossing is the vco bench's lock point. A VCO whose bands leave a gap
    at 625 MHz still gets a parameter file, from the end of the curve nearest
    target, so the model shows the training that fails on it.
    """
    levels, freqs = zip(*curve)
    try:
        vctrl, slope = lock_point(freqs, levels, target)
        return float(vctrl), float(slope)
    except VcoError:
        if abs(curve[0][1] - target) <= abs(curve[-1][1] - target):
            (v0, f0), (v1, f1) = curve[0], curve[1]
            end = v0
        else:
            (v0, f0), (v1, f1) = curve[-2], curve[-1]
            end = v1
        return end, (f1 - f0) / (v1 - v0)


def pushing(nominal, raised):
    """Per band, the relative frequency change for the raised supply, % per 100 mV."""
    return {band: (raised[band] / freq - 1) * 100 * 0.1 / PUSH_STEP for band, freq in nominal.items()}


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def characterise(env, folder, figures=None):
    """Every parameter of the model measured at the corner of env.

    figures, if given, receives the CPU seconds of each step.
    """
    folder = Path(folder)
    figures = {} if figures is None else figures
    vdd = float(env["SIGNOFF_VDD"])
    params = {
        "corner": env["SIGNOFF_CORNER"],
        "process": env["SIGNOFF_PROCESS"],
        "vdd_v": vdd,
        "temp_c": float(env["SIGNOFF_TEMP"]),
    }
    kick = clock.ring_kick(vdd)
    meter = cputime.Meter()

    def took(step):
        seconds = figures[f"cpu_seconds_{step}"] = meter.lap()
        print(f"characterise: {step}, {seconds:.1f} CPU s", file=sys.stderr)

    # VCO: a probe sizes the plateaus, then every band at three levels and with the supply raised
    (probed,), _, _ = clock.run_levels(env, folder, "vco_probe", clock.probe_plateaus(), [(PARK_V, 0.0, 1.0)],
                                       vdd, kick)
    took("vco_probe")
    slowest = {band: hz * clock.SLOW_SHARE for band, hz in clock.predicted_hz(probed[clock.PROBE_BAND]).items()}
    faster = 1 / clock.SLOW_SHARE
    conditions = [(clock.SWEEP_LEVELS[0], 0.0, 1.0)] + [(level, 0.0, faster) for level in clock.SWEEP_LEVELS[1:]]
    conditions.append((PARK_V, PUSH_STEP, faster))
    sweep = clock.sweep_plateaus(slowest)
    try:
        swept, _, _ = clock.run_levels(env, folder, "vco_sweep", sweep, conditions, vdd, kick)
    except SimulationError as error:
        # a band far slower than equal steps from the probe outruns its
        # window, so the sweep runs again with room for it
        took("vco_sweep")
        print(f"characterise: {error}; sweeping again with wider windows", file=sys.stderr)
        sweep = clock.sweep_plateaus(slowest, clock.WIDE_MARGIN)
        swept, _, _ = clock.run_levels(env, folder, "vco_sweep", sweep, conditions, vdd, kick)
        took("vco_sweep_wide")
    else:
        took("vco_sweep")
    *levels, raised = swept
    points = {(band, level): freq for level, measured in zip(clock.SWEEP_LEVELS, levels)
              for band, freq in measured.items()}
    parked = {band: points[(band, PARK_V)] for band in range(BANDS)}
    pushed = pushing(parked, raised)

    # the band nearest 625 MHz again, alone at every level from its own operating point, with finer levels
    # about its 625 MHz point and the supply raised
    holding, _ = curve_bands(parked)
    estimate, _ = nearest_point(band_curve([(band, level, freq) for (band, level), freq in points.items()], holding))
    holding_levels = sorted(set(clock.SWEEP_LEVELS) | set(clock.curve_levels(estimate)))
    held = clock.holding_plateaus(holding, levels[0][holding])
    held_conditions = [(level, 0.0, 1.0) for level in holding_levels] + [(PARK_V, PUSH_STEP, 1.0)]
    measured, tables, windows = clock.run_levels(env, folder, "vco_holding", held, held_conditions, vdd, kick)
    took("vco_holding")
    *on_levels, on_raised = measured
    points |= {(holding, level): freq[holding] for level, freq in zip(holding_levels, on_levels)}
    pushed |= pushing({holding: points[(holding, PARK_V)]}, on_raised)
    params["vco"] = [(band, level, freq) for (band, level), freq in sorted(points.items())]
    params["vco_pushing"] = sorted(pushed.items())

    # ring to detector clock, on the holding band's level nearest 625 MHz
    nearest = min(range(len(holding_levels)), key=lambda index: abs(on_levels[index][holding] - TARGET_HZ))
    table = tables[nearest]
    names = list(table)
    params["clock_delay_s"] = clock.clock_delay(table["time"], table[names[1]], table[names[2]], *windows[nearest][0],
                                                1 / on_levels[nearest][holding])

    # detector and pump
    phase, current = loop.pd_curve(env, folder)
    took("pdgain")
    params["pd_charge"] = list(zip(phase, loop.charge_per_transition(current)))
    params["pd_zero_ui"] = pdgain_post.zero_phase(phase, current)

    # vctrl: FLL legs, idle leakage and the filter
    currents = loop.vctrl_currents(env, folder)
    took("vctrl")
    params["fll_up_a"], params["fll_dn_a"] = loop.fll_legs(currents)
    r, c1, c2 = loop.filter_values(env, folder)
    took("filter")
    params["filter_r_ohm"], params["filter_c1_f"], params["filter_c2_f"] = r, c1, c2
    params["idle_droop_v_per_s"] = currents["idle"] / (c1 + c2)

    # park level and the park buffer's slew, from 1.2 V on the filter
    params["park_v"], params["park_slew_v_per_us"] = droop.park_point(env, folder)
    took("park")

    # front end at the latch input
    victim, aggressor = patterns(LIMIT_BITS)
    pulse, xtalk, (time, data, trains) = frontend.front_end_responses(env, folder, victim, aggressor)
    took("front_end")
    params["pulse_step_s"] = frontend.PULSE_STEP
    params["pulse_v"], params["xtalk_v"] = list(pulse), list(xtalk)
    grid = np.arange(trains, time[-1], frontend.PULSE_STEP)
    linear = frontend.superpose(grid, victim, aggressor, trains, pulse, xtalk)
    params["limit_v"] = frontend.fit_limit(linear, np.interp(grid, time, data))
    spectrum = frontend.noise_table(env, folder, stop=frontend.NOISE_WIDE)
    took("noise")
    params["noise_v_rms"] = frontend.output_rms(spectrum)

    # window monitor
    window = vwin.thresholds(env, folder)
    took("vwin")
    params["vwin_low_v"] = [(window.low_assert, window.low_release)]
    params["vwin_high_v"] = [(window.high_assert, window.high_release)]
    return params


def characterisation(env, folder, made=MADE, figures=None):
    """The model's parameters at the corner of env, and the file they were read from, if any.

    make characterised runs the characterise bench at every corner of the
    train and lane benches before signoff run, in the same build. A parameter
    file there whose inputs digest is that of this bench folder holds what
    this run would measure, so the train and lane benches read it instead of
    simulating the blocks a second and third time. Any other netlist, corner,
    code or ngspice, a planted fault included, characterises afresh.
    """
    folder = Path(folder)
    inputs = inputs_digest(folder)
    files = sorted((ROOT / made).glob("*.params"))
    matches = [path for path in files if recorded_inputs(path) == inputs]
    if not matches:
        print(f"characterise: none of the {len(files)} parameter files in {made} has inputs sha256 {inputs}; "
              "characterising", file=sys.stderr)
        return characterise(env, folder, figures), None
    params = read_params(matches[0])
    asked = (env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]))
    if (params["corner"], params["vdd_v"], params["temp_c"]) != asked:
        raise ParamsError(f"{matches[0]} has this folder's inputs but was made at {params['corner']}, "
                          f"{params['vdd_v']} V, {params['temp_c']} C, not {asked}")
    print(f"characterise: {matches[0]} was made by the characterise bench from the same inputs "
          f"(sha256 {inputs}); its parameters stand", file=sys.stderr)
    return params, matches[0]


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def summary(params, figures):
    sweep = {band: freq for band, vctrl, freq in params["vco"] if vctrl == PARK_V}
    holding, _ = curve_bands(sweep)
    vctrl, kvco = nearest_point(band_curve(params["vco"], holding))
    phase, charge = (np.array(column) for column in zip(*params["pd_charge"]))
    current = charge / (loop.PD_PATTERN / loop.PD_TRANSITIONS) * 1e6
    return {
        "band": holding,
        "vctrl_v": vctrl,
        "kvco_mhz_per_v": kvco / 1e6,
        "pushing_pct_per_100mv": dict(params["vco_pushing"])[holding],
        "pushing_max_pct_per_100mv": max(value for _, value in params["vco_pushing"]),
        "band0_0v60_mhz": dict(((band, vctrl), freq) for band, vctrl, freq in params["vco"])[(0, 0.6)] / 1e6,
        "band15_1v10_mhz": dict(((band, vctrl), freq) for band, vctrl, freq in params["vco"])[(15, 1.1)] / 1e6,
        "kpd_ua_per_ui": pdgain_post.slope(phase, current, params["pd_zero_ui"]),
        "pd_zero_ui": params["pd_zero_ui"],
        "fll_up_ua": params["fll_up_a"] * 1e6,
        "fll_dn_ua": params["fll_dn_a"] * 1e6,
        "idle_droop_mv_per_ms": params["idle_droop_v_per_s"],
        "filter_r_kohm": params["filter_r_ohm"] / 1e3,
        "filter_c1_pf": params["filter_c1_f"] * 1e12,
        "filter_c2_pf": params["filter_c2_f"] * 1e12,
        "park_v": params["park_v"],
        "park_slew_v_per_us": params["park_slew_v_per_us"],
        "pulse_peak_mv": max(params["pulse_v"]) * 1e3,
        "xtalk_peak_mv": max(params["xtalk_v"], key=abs) * 1e3,
        "limit_mv": params["limit_v"] * 1e3,
        "noise_uv_rms": params["noise_v_rms"] * 1e6,
        "clock_delay_ps": params["clock_delay_s"] * 1e12,
        "vwin_low_assert_v": params["vwin_low_v"][0][0],
        "vwin_high_assert_v": params["vwin_high_v"][0][0],
    } | figures | {"cpu_seconds": sum(value for name, value in figures.items() if name.startswith("cpu_seconds_"))}


def record(corner, params_path, printed_path, folder):
    """Copy one corner's parameter file and printed figures into folder, each headed by its generator.

    Fails when the circuits changed while the bench ran.
    """
    folder = Path(folder)
    if recorded_digest(params_path) != circuit_digest():
        raise ParamsError(f"{params_path}: the circuits changed after this characterisation ran")
    if recorded_inputs(params_path) is None or recorded_inputs(params_path, "code") != code_digest():
        raise ParamsError(f"{params_path}: names no inputs digest, or the characterisation's code changed since")
    read_params(params_path)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(params_path, folder / f"{corner}.params")
    (folder / f"{corner}.txt").write_text(header(corner) + "\n" + Path(printed_path).read_text())


def check(folder, points):
    """Characterised against steady-ring frequencies at (band, vctrl) points, from a characterise run folder."""
    folder = Path(folder).resolve()
    params = read_params(folder / "model.params")
    env = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
           "SIGNOFF_VDD": str(params["vdd_v"])}
    table = {(band, vctrl): freq for band, vctrl, freq in params["vco"]}
    print(f"{'band':>4} {'vctrl_v':>8} {'model_mhz':>11} {'steady_mhz':>11} {'ppm':>7} {'cpu_s':>6}")
    meter = cputime.Meter()
    for band, vctrl in points:
        curve = band_curve(params["vco"], band)
        model = table.get((band, vctrl), float(np.interp(vctrl, *zip(*curve))))
        steady = clock.steady_hz(env, folder, band, vctrl)
        seconds = meter.lap()
        print(f"{band:>4} {vctrl:>8.4f} {model / 1e6:>11.3f} {steady / 1e6:>11.3f} "
              f"{(model / steady - 1) * 1e6:>+7.0f} {seconds:>6.1f}")


def main():
    if sys.argv[1:2] == ["check"]:
        if len(sys.argv) < 4:
            raise ParamsError("usage: python3 -m incleva.characterise check FOLDER BAND:VCTRL ...")
        check(sys.argv[2], [(int(point.split(":")[0]), float(point.split(":")[1])) for point in sys.argv[3:]])
        return
    if sys.argv[1:2] == ["record"]:
        if len(sys.argv) != 6:
            raise ParamsError("usage: python3 -m incleva.characterise record CORNER PARAMS PRINTED FOLDER")
        record(*sys.argv[2:])
        return
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    figures = {}
    params = characterise(env, folder, figures)
    write_params(folder / "model.params", params, inputs_digest(folder))
    for name, value in summary(params, figures).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WaveError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
