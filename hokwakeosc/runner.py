"""Batch ngspice runs and the reading of their logs."""

import math
import re
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np


class SimulationError(RuntimeError):
    """A run that failed, or whose log or output cannot be trusted."""


class Log(NamedTuple):
    path: Path
    text: str
    values: dict


FALLBACK = "transient operating-point fallback after Newton, gmin and source stepping failed"

FAILURE_PHRASES = (
    ("Timestep too small", "timestep too small"),
    ("simulation(s) aborted", "simulation aborted"),
    ("no such command", "unknown command"),
    ("Unable to open", "file not opened"),
    ("Too few parameters", "too few subcircuit parameters"),
    ("Too many parameters", "too many subcircuit parameters"),
    ("Transient op started", FALLBACK),
    ("Transient op finished", FALLBACK),
)

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]#:-]*)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+)\s.*\bfailed!?\s*$", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*Error:\s*measure\s+(\S+)", re.IGNORECASE)


def check_log(text):
    """Raise SimulationError when an ngspice log shows a failed or untrustworthy run.

    A failed measure ("Error: measure NAME ...") is left to read_log and require, which
    treat the name as missing.
    """
    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if MEASURE_ERROR.match(stripped):
            continue
        if stripped.startswith(("Error", "ERROR", "error:")):
            problems.append(f"line {number}: error: {stripped}")
            continue
        for phrase, reason in FAILURE_PHRASES:
            if phrase.lower() in stripped.lower():
                problems.append(f"line {number}: {reason}: {stripped}")
                break
    if problems:
        raise SimulationError("\n".join(problems))


def read_log(text):
    """Return the `name = number` values of an ngspice log.

    A name that failed anywhere in the log is absent, even if it also has a value.
    Otherwise the last value printed for a name is kept.
    """
    values = {}
    failed = set()
    for line in text.splitlines():
        match = FAILED_MEASURE.match(line) or MEASURE_ERROR.match(line)
        if match:
            failed.add(match.group(1).lower())
            continue

        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, token = match.groups()
        if token.lower().startswith("failed"):
            failed.add(name.lower())
            continue
        try:
            value = float(token)
        except ValueError:
            continue
        if math.isfinite(value):
            values[name] = value
        else:
            failed.add(name.lower())

    return {name: value for name, value in values.items() if name.lower() not in failed}


def require(values, names):
    """Return the values of names in order, raising SimulationError if any is missing."""
    if isinstance(names, str):
        names = [names]
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError("missing or failed measures: " + ", ".join(missing))
    return [values[name] for name in names]


def run(deck_path, folder=None):
    """Run `ngspice -b` on a deck and return its checked log.

    The run's folder is the deck's own unless folder is given, and the log goes there
    as <deck stem>.log.
    """
    deck = Path(deck_path).resolve()
    if not deck.is_file():
        raise SimulationError(f"deck not found: {deck}")
    folder = Path(folder).resolve() if folder is not None else deck.parent
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice not found on PATH")

    log_path = folder / f"{deck.stem}.log"
    with open(log_path, "w") as log_file:
        result = subprocess.run(
            [executable, "-b", str(deck)],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=log_file,
            stderr=subprocess.STDOUT,
        )
    text = log_path.read_text(errors="replace")

    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with code {result.returncode}, see {log_path}")
    try:
        check_log(text)
    except SimulationError as error:
        raise SimulationError(f"{log_path}:\n{error}") from None
    return Log(log_path, text, read_log(text))


def read_wrdata(path, names):
    """Read an ngspice wrdata file of the vectors names, in the order written.

    wrdata writes a (scale, value) column pair per vector. Returns the first scale
    column and a dict of the value columns, and raises SimulationError when the file
    does not match.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise SimulationError("no vector names given")
    if not path.is_file():
        raise SimulationError(f"wrdata file not found: {path}")

    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise SimulationError(
                f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)} for {names}"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number: {line.strip()}") from None
    if not rows:
        raise SimulationError(f"{path}: empty")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: non-finite value")
    t = table[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(table[:, 2 * index], t):
            raise SimulationError(f"{path}: scale column of {names[index]} differs from the first")
    return t, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
