"""ngspice runs"""

import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from bados.errors import BadosError

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# A run that prints more lines than this is stopped. Sweeps print one
# "Reference value" line per point, so the limit sits well above the
# longest sweep that the tool writes.
MAX_OUTPUT_LINES = 2_000_000

PROGRESS_MARK = "bados:"

# One line per call, written whole, so that parallel workers never share a line
PRINT_LOCK = threading.Lock()

ERROR_PATTERN = re.compile(
    r"\berror\b|\bfatal\b|aborted|iteration limit|timestep too small|singular matrix"
    r"|could not|can't|cannot|no such (vector|device|parameter|file)|not parsed"
    r"|unknown (subckt|model|device|parameter)|unable to find",
    flags=re.IGNORECASE,
)

WARNING_PATTERN = re.compile(r"\bwarning\b", flags=re.IGNORECASE)

# Warning lines printed with a run's end, the rest only counted
SHOWN_WARNINGS = 3


def ngspice_program():
    program = shutil.which("ngspice")
    if program is None:
        raise BadosError("ngspice is not on PATH")
    return program


def error_lines(lines):
    return [line for line in lines if ERROR_PATTERN.search(line)]


def say(label, message):
    line = f"[{label}] {message}\n"
    with PRINT_LOCK:
        sys.stdout.write(line)
        sys.stdout.flush()


def run_deck(deck, run_dir, label, max_lines=MAX_OUTPUT_LINES, start=None):
    """Write deck.spice into run_dir, run ngspice on it and return its output lines.

    Lines of the deck that echo PROGRESS_MARK are printed as they come, with
    the seconds since start (a time.monotonic value, by default the start of
    ngspice). Warning lines are printed at the end, and any error line in the
    output is a BadosError.
    """
    program = ngspice_program()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / "deck.spice").write_text(deck)
    log_path = run_dir / "ngspice.log"

    # run with the deck's folder as working directory so that .spiceinit is read
    start = time.monotonic() if start is None else start
    say(label, f"ngspice started in {run_dir} ({time.monotonic() - start:.1f} s)")
    lines = []

    # keep an OpenMP build of ngspice to one thread, whatever the deck says
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with subprocess.Popen(
        [program, "-b", "deck.spice"],
        cwd=run_dir,
        env=environment,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
    ) as process, log_path.open("w") as log:
        for line in process.stdout:
            line = line.rstrip("\n")
            if line.lstrip().startswith("Reference value"):
                continue
            lines.append(line)
            log.write(line + "\n")
            if line.startswith(PROGRESS_MARK):
                say(label, f"{line[len(PROGRESS_MARK):].strip()} ({time.monotonic() - start:.1f} s)")
            if len(lines) > max_lines:
                process.kill()
                raise BadosError(f"{label}: ngspice printed more than {max_lines} lines; stopped (log {log_path})")
        status = process.wait()
    say(label, f"ngspice finished ({time.monotonic() - start:.1f} s)")
    warnings = [line for line in lines if WARNING_PATTERN.search(line)]
    for line in warnings[:SHOWN_WARNINGS]:
        say(label, f"ngspice warning: {line.strip()}")
    if len(warnings) > SHOWN_WARNINGS:
        say(label, f"{len(warnings) - SHOWN_WARNINGS} more ngspice warning line(s) in {log_path}")

    errors = error_lines(lines)
    if errors:
        shown = "\n  ".join(errors[:5])
        raise BadosError(f"{label}: ngspice reported errors (log {log_path}):\n  {shown}")
    if status != 0:
        raise BadosError(f"{label}: ngspice exited with status {status} (log {log_path})")
    return lines


def read_raw(path, points=None):
    """Read a binary raw file of real data into a dict of name -> array."""
    path = Path(path)
    if not path.is_file():
        raise BadosError(f"ngspice output {path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BadosError(f"ngspice output {path} is not a binary raw file")

    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [entry.split("\t")[2] for entry in header[number + 1:] if entry.startswith("\t")]
            break
        fields[key] = value.strip()
    try:
        count = int(fields["No. Variables"])
        rows = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BadosError(f"ngspice output {path} has no variable or point count") from None
    if fields.get("Flags", "") != "real":
        raise BadosError(f"ngspice output {path} holds {fields.get('Flags')!r} data, not real")
    if len(names) != count:
        raise BadosError(f"ngspice output {path} lists {len(names)} variables, header says {count}")
    if points is not None and rows != points:
        raise BadosError(f"ngspice output {path} has {rows} points, expected {points}")

    payload = data[marker + len(b"Binary:\n"):]
    if len(payload) != rows * count * 8:
        raise BadosError(f"ngspice output {path} is truncated ({len(payload)} of {rows * count * 8} bytes)")
    values = np.frombuffer(payload, dtype="<f8").reshape(rows, count)
    return {name: values[:, column].copy() for column, name in enumerate(names)}


def vector(raw, name, path="ngspice output"):
    """One vector of a raw dict, found under its plain or wrapped name."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in raw:
            return raw[key]
    raise BadosError(f"{path} has no vector {name}")
