# ==============================================================================
# spice.py  -  ngspice runs and netlist reading for command benches
# ==============================================================================

import os
import subprocess
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no results."""


# ------------------------------------------------------------------------------
# Running decks
# ------------------------------------------------------------------------------

def run_deck(folder, name, text, outputs=()):
    """Write NAME.sp in folder, run ngspice on it, and check its outputs.

    Fails on a non-zero exit, an error line in the log, or a missing output.
    """
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    bad = [line for line in log.read_text().splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}; " + "; ".join(bad[:3]))
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{deck}: no {output} written; see {log}")
    return log


# ------------------------------------------------------------------------------
# Control blocks
# ------------------------------------------------------------------------------

def whole_lines(text):
    """text empty or ending in a newline."""
    return text if not text or text.endswith("\n") else text + "\n"


def tran_line(step, stop, max_step=None):
    """A transient analysis line; each value is a string as written or a number in seconds.

    A stop time is written to five significant digits and a step in %g.
    """
    def word(value, form):
        return value if isinstance(value, str) else format(value, form)

    words = ["tran", word(step, "g"), word(stop, ".4e")]
    if max_step is not None:
        words += ["0", word(max_step, "g")]
    return " ".join(words) + "\n"


def control_block(body, options=None, tables=True):
    """The .option line, then a .control block that runs body and ends the deck.

    tables sets the form of wrdata output that incleva.waves reads.
    """
    head = f".option {options}\n" if options else ""
    sets = "set wr_singlescale\nset wr_vecnames\n" if tables else ""
    return f"{head}.control\n{sets}{whole_lines(body)}.endc\n.end\n"


def transient_control(step, stop, max_step=None, writes="", setup="", options=None, tables=True):
    """A control block of one transient: setup lines, the tran, then the writes or measures."""
    return control_block(whole_lines(setup) + tran_line(step, stop, max_step) + whole_lines(writes), options, tables)


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def numbered_lines(text):
    """(number, line) for each line with its continuations joined and comments dropped.

    number is that of the line's first physical line. A continuation with no
    line before it stays a line of its own, starting with +.
    """
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1][1] += " " + line.lstrip()[1:]
        else:
            lines.append([number, line.strip()])
    return [(number, line) for number, line in lines]


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    return [line for _, line in numbered_lines(text)]


def subckt_nets(text, name):
    """Ports and internal nets of one subcircuit in a netlist."""
    ports, nets, inside = None, set(), False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == name.lower():
            ports = [w for w in words[2:] if "=" not in w]
            inside = True
            continue
        if not inside:
            continue
        if head.startswith(".ends"):
            break
        plain = [w for w in words if "=" not in w]
        kind = head[0]
        if kind == "x":
            nets.update(plain[1:-1])
        elif kind in "rcl":
            nets.update(plain[1:3])
        elif kind == "m":
            nets.update(plain[1:5])
    if ports is None:
        raise SimulationError(f"no subcircuit {name} in the netlist")
    internal = sorted(n for n in nets - set(ports) if n not in ("0", "gnd"))
    return ports, internal


def environment():
    """The signoff command-bench settings, failing when one is missing."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
             "SIGNOFF_TEMP"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {n: os.environ[n] for n in names} | {"SIGNOFF_SEED": os.environ.get("SIGNOFF_SEED", "")}
