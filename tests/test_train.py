# ==============================================================================
# test_train.py  -  the train bench's build lock, figures and flow
# ==============================================================================

import fcntl
import os
import subprocess

import pytest

from incleva import train
from incleva.train import TrainError, parse_figures

GOOD = """lock_us = 39.75
relock_us = 1.6768
idle_drift_pct = 0.0914
errors_plus300ppm = 0
errors_minus300ppm = 3
tracked_bits = 1000000
jtol_5mhz_uipp = 0.8068
jtf_bandwidth_mhz = 11.63
jtf_peaking_db = 0.43
jtf_db_0.1mhz = 0
noise_v_rms = 0.002
rj_ps_rms = 2.25
seed = 20261219
bits = 4150163
cpu_seconds_model = 14.8
tracking: model estimate of bit errors from lock on, PRBS31, noise 2.00 mV rms
"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_are_read_with_their_values():
    figures = parse_figures(GOOD)
    assert figures["lock_us"] == 39.75
    assert figures["errors_minus300ppm"] == 3
    assert figures["tracked_bits"] == 1e6
    assert figures["jtf_db_0.1mhz"] == 0
    assert figures["idle_drift_pct"] == 0.0914
    assert len(figures) == 15


@pytest.mark.parametrize("name", ["relock_us", "idle_drift_pct", "tracked_bits", "errors_minus300ppm",
                                  "cpu_seconds_model"])
def test_a_missing_figure_fails(name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name + " "))
    with pytest.raises(TrainError, match=name):
        parse_figures(text)


@pytest.mark.parametrize("bad", ["lock_us = nan", "lock_us = inf", "lock_us = 39.75 us", "Lock us = 3",
                                 "lock_us = 12.0"])
def test_garbled_or_repeated_figure_fails(bad):
    with pytest.raises(TrainError):
        parse_figures(GOOD + bad + "\n")


def test_empty_output_fails():
    with pytest.raises(TrainError):
        parse_figures("")


# ------------------------------------------------------------------------------
# Build under a lock
# ------------------------------------------------------------------------------

def test_build_holds_the_lock_while_make_runs(tmp_path, monkeypatch):
    seen = {}

    def fake_run(command, cwd, capture_output, text):
        with open(tmp_path / "build" / "model.lock", "w") as other:
            try:
                fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
                seen["locked"] = False
            except BlockingIOError:
                seen["locked"] = True
        seen["command"] = command
        binary = tmp_path / "build" / "model" / "incleva_model"
        binary.parent.mkdir(parents=True, exist_ok=True)
        binary.write_text("")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(train.subprocess, "run", fake_run)
    assert train.build_model(tmp_path) == tmp_path / "build" / "model" / "incleva_model"
    assert seen == {"locked": True, "command": ["make", "--no-print-directory", "model"]}


def test_failed_build_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(train.subprocess, "run",
                        lambda command, **kw: subprocess.CompletedProcess(command, 2, "", "no rtl"))
    with pytest.raises(TrainError, match="make model failed"):
        train.build_model(tmp_path)


# ------------------------------------------------------------------------------
# Whole bench with a stand-in model
# ------------------------------------------------------------------------------

def bench(tmp_path, monkeypatch, model_text, status=0):
    folder = tmp_path / "run"
    folder.mkdir()
    for name, value in {"SIGNOFF_HEADER": "h.sp", "SIGNOFF_NETLIST": "n.sp", "SIGNOFF_DIR": str(folder),
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
                        "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)
    (tmp_path / "figures.txt").write_text(model_text)
    binary = tmp_path / "incleva_model"
    binary.write_text(f"#!/bin/sh\ncat {tmp_path / 'figures.txt'}\necho model ran >&2\nexit {status}\n")
    binary.chmod(0o755)
    written = {}
    monkeypatch.setattr(train, "characterisation", lambda env, where: ({"corner": env["SIGNOFF_CORNER"]}, None))
    monkeypatch.setattr(train, "inputs_digest", lambda where: "0123456789abcdef")
    monkeypatch.setattr(train, "write_params",
                        lambda path, params, inputs: written.update(path=path, params=params, inputs=inputs))
    monkeypatch.setattr(train, "build_model", lambda root: binary)
    return folder, written


def test_bench_prints_the_model_figures_and_its_cpu(tmp_path, monkeypatch, capsys):
    folder, written = bench(tmp_path, monkeypatch, GOOD)
    train.main()
    printed = capsys.readouterr().out
    assert written == {"path": folder / "model.params", "params": {"corner": "tt"}, "inputs": "0123456789abcdef"}
    assert "errors_minus300ppm = 3" in printed
    assert "cpu_seconds = " in printed and "cpu_seconds_build = " in printed
    assert "model ran" in (folder / "model.log").read_text()


def test_bench_fails_when_the_model_fails(tmp_path, monkeypatch):
    bench(tmp_path, monkeypatch, GOOD, status=1)
    with pytest.raises(TrainError, match="exit 1"):
        train.main()


def test_bench_fails_when_a_figure_is_missing(tmp_path, monkeypatch):
    bench(tmp_path, monkeypatch, GOOD.replace("relock_us = 1.6768\n", ""))
    with pytest.raises(TrainError, match="relock_us"):
        train.main()


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(train.SimulationError):
        train.main()
    assert "SIGNOFF_DIR" not in os.environ
