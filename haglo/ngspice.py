"""Running ngspice in batch and reading what it prints and writes.

Every failure raises: an ngspice error line, a failed measure, a missing output file or a line
that can't be read is never taken as a result.
"""

import re
import subprocess
from pathlib import Path

import numpy as np

from . import corners

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|"
                   r"^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", re.M)


class SimulationError(RuntimeError):
    pass


def check_log(text):
    """Raise on any line that voids a run; return the text."""
    errors = [m.group(0).strip() for m in ERROR.finditer(text)]
    if errors:
        raise SimulationError(f"ngspice: {errors[0]}")
    failed = [a or b for a, b in FAILED_MEASURE.findall(text)]
    if failed:
        raise SimulationError(f"measure failed: {', '.join(failed)}")
    return text


def values(text):
    """The 'name = number' lines of a log, as a dict (the last of a name wins)."""
    return {name: float(number) for name, number in VALUE.findall(text)}


def run(deck_text, folder, name="run", minutes=30, raw=False, osdi=()):
    """Write the deck into the folder, run ngspice there in batch, return the checked log text.
    With raw, ngspice also writes the saved vectors to NAME.raw in the folder. osdi: compiled
    Verilog-A models that ngspice loads beside the kit's."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corners.spiceinit(folder)
    if osdi:
        add_osdi(folder, osdi)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        command = ["ngspice", "-b", *(["-r", f"{name}.raw"] if raw else []), deck.name]
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=_env(folder))
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran over {minutes} minutes on {deck}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exit {done.returncode} on {deck}; see {log}")
    return check_log(text)


def add_osdi(folder, paths):
    """Add compiled models to the start-up file of the run folder (a missing one raises)."""
    lines = []
    for path in paths:
        path = Path(path).resolve()
        if not path.is_file():
            raise SimulationError(f"no compiled model {path}")
        lines.append(f"osdi {path}")
    init = Path(folder, ".spiceinit")
    init.write_text(init.read_text() + "\n".join(lines) + "\n")


def compile_va(source, folder):
    """Compile a Verilog-A file with openvaf into the folder; returns the .osdi path."""
    source, folder = Path(source).resolve(), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{source.stem}.osdi"
    try:
        done = subprocess.run(["openvaf", str(source), "-o", str(out)], cwd=folder, capture_output=True,
                              text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"openvaf on {source}: {error}") from None
    if done.returncode != 0 or not out.is_file():
        raise SimulationError(f"openvaf on {source} failed (exit {done.returncode}): {done.stderr.strip()[-400:]}")
    return out


def _env(folder):
    import os
    env = dict(os.environ)
    env["SPICE_USERINIT_DIR"] = str(folder)
    env.setdefault("PDK", "ihp-sg13g2")
    env["OMP_NUM_THREADS"] = "1"
    return env


def read_raw(path):
    """Read an ngspice binary raw file: dict of vector name (lower case) to numpy array."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no raw file {path}")
    data = path.read_bytes()
    head_end = data.find(b"Binary:\n")
    if head_end < 0:
        raise SimulationError(f"{path}: no Binary: section (the benches write binary raw files)")
    header = data[:head_end].decode(errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    try:
        nvars = int(fields["No. Variables"])
        npoints = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: header lacks its variable or point count") from None
    flags = fields.get("Flags", "real")
    if "complex" in flags:
        raise SimulationError(f"{path}: complex data is not read here")
    names = []
    var_block = header.split("\nVariables:", 1)[1].strip().splitlines() if "\nVariables:" in header else []
    for line in var_block[:nvars]:
        parts = line.split()
        if len(parts) < 3:
            raise SimulationError(f"{path}: unreadable variable line {line!r}")
        names.append(parts[1].lower())
    if len(names) != nvars:
        raise SimulationError(f"{path}: {len(names)} variables listed, {nvars} announced")
    body = data[head_end + len(b"Binary:\n"):]
    expected = nvars * npoints * 8
    if len(body) < expected or npoints < 1:
        raise SimulationError(f"{path}: {len(body)} bytes of data, {expected} expected")
    table = np.frombuffer(body[:expected], dtype="<f8").reshape(npoints, nvars)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: data holds a value that is not finite")
    return {name: table[:, i].copy() for i, name in enumerate(names)}
