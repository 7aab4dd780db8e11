# ----------------------------------------------------------------------------
# ngspice.py    guarded ngspice runs outside sign-off
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)")
ERROR_LINE = re.compile(r"^\s*error\b|\berror:|simulation\(s\) aborted", re.IGNORECASE)
WARNING_LINE = re.compile(r"^\s*warning\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Kit paths
# ----------------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def kit_file(*parts):
    path = pdk_root().joinpath(KIT, *parts)
    if not path.is_file():
        raise SimulationError(f"kit file missing: $PDK_ROOT/{KIT}/{'/'.join(parts)}")
    return path


def corner_library():
    return kit_file("libs.tech", "ngspice", "models", "cornerMOShv.lib")


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def prepare_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit_file("libs.tech", "ngspice", ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    return folder


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def parse_figures(text, figures):
    wanted = set(figures)
    found = {}
    for line in text.splitlines():
        if ERROR_LINE.search(line) or WARNING_LINE.search(line):
            raise SimulationError(f"ngspice reported: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        try:
            number = float(value.rstrip(","))
        except ValueError:
            raise SimulationError(f"garbled figure line: {line.strip()}") from None
        if not math.isfinite(number):
            raise SimulationError(f"figure {name} is not finite: {line.strip()}")
        if name in found and found[name] != number:
            raise SimulationError(f"figure {name} printed twice with different values")
        found[name] = number
    missing = [name for name in figures if name not in found]
    if missing:
        raise SimulationError(f"missing figure(s): {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Guarded run
# ----------------------------------------------------------------------------

def run(deck, folder, figures, limit_s, name="deck"):
    """Run one deck on one thread and return the named figures.

    The wall-clock limit is a guard only. The work of a deck is set by its
    point counts, and a run that reaches the limit raises.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice not found on PATH")
    folder = prepare_folder(folder)
    deck_path = folder / f"{name}.spice"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"

    env = dict(os.environ, PDK=KIT)
    with open(log_path, "w") as log:
        process = subprocess.Popen(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            code = process.wait(timeout=limit_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise SimulationError(
                f"{name}: no {', '.join(figures) or 'output'} within {limit_s} s "
                f"(wall-clock guard, log in {log_path})") from None

    text = log_path.read_text(errors="replace")
    if code != 0:
        first = next((line.strip() for line in text.splitlines() if ERROR_LINE.search(line)),
                     "no error line")
        raise SimulationError(f"{name}: ngspice exited with {code} ({first}), log in {log_path}")
    try:
        return parse_figures(text, figures)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error} (log in {log_path})") from None
