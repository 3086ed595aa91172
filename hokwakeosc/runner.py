"""ngspice runs, batch and in a session, the reading of their logs, and the command benches' environment."""

import math
import os
import re
import shutil
import subprocess
import sys
import traceback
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
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)$", re.IGNORECASE)
VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)$", re.IGNORECASE)
VDD_ANYWHERE = re.compile(r"^\.param\b.*\bvdd\s*=", re.IGNORECASE)
TEMP_OPTION = re.compile(r"^\.options?\b.*\btemp\s*=", re.IGNORECASE)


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


class Bench(NamedTuple):
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temp: float


def bench_from(environment):
    """Run folder, header, netlist, supply and temperature of a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise SimulationError("not set: " + ", ".join(missing))

    folder = Path(environment["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise SimulationError(f"run folder not found: {folder}")
    files = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = Path(environment[name])
        if not path.is_file():
            raise SimulationError(f"{name} file not found: {path}")
        files.append(path.resolve())

    values = []
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            value = float(environment[name])
        except ValueError:
            raise SimulationError(f"{name} is not a number: {environment[name]!r}") from None
        if not np.isfinite(value):
            raise SimulationError(f"{name} is not finite")
        values.append(value)
    if values[0] <= 0:
        raise SimulationError("SIGNOFF_VDD must be positive")
    return Bench(folder.resolve(), *files, *values)


def header_at(text, vdd, temp):
    """Header text with its one supply and one temperature line set to vdd and temp."""
    lines = text.splitlines()
    found = {"temp": [], "vdd": []}
    for index, line in enumerate(lines):
        line = line.strip()
        if TEMP_LINE.match(line):
            found["temp"].append(index)
        elif VDD_LINE.match(line):
            found["vdd"].append(index)
        elif VDD_ANYWHERE.match(line) or TEMP_OPTION.match(line):
            raise SimulationError(f"header line {index + 1} sets vdd or temp in a form not handled: {line}")
    for name, indices in found.items():
        if len(indices) != 1:
            raise SimulationError(f"header has {len(indices)} {name} lines, needs exactly 1")

    lines[found["temp"][0]] = f".temp {temp:g}"
    lines[found["vdd"][0]] = f".param vdd={vdd:g}"
    return "\n".join(lines) + "\n"


class Session:
    """One ngspice process in pipe mode, fed a step of commands at a time."""

    def __init__(self, folder, log_path, executable="ngspice"):
        path = shutil.which(executable)
        if path is None:
            raise SimulationError(f"{executable} not found on PATH")
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(
            [path, "-p"],
            cwd=folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
            bufsize=1,
        )
        self.steps = 0

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()

    def step(self, *commands):
        """Run commands and return the values they print.

        Raises SimulationError when the output shows a failure or ngspice ends first.
        """
        self.steps += 1
        marker = f"step {self.steps} done"
        try:
            for command in (*commands, f"echo {marker}"):
                self.process.stdin.write(command + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice ended before step {self.steps}") from None

        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise SimulationError(f"ngspice ended in step {self.steps}, see {self.log.name}")
        self.log.flush()

        text = "".join(lines)
        try:
            check_log(text)
        except SimulationError as error:
            raise SimulationError(f"step {self.steps}, see {self.log.name}:\n{error}") from None
        return read_log(text)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        code = self.process.wait()
        if code != 0:
            raise SimulationError(f"ngspice exited with code {code}")
        check_log(rest)


def report_failure(bench_name, error, folder=None):
    """Write error to the run folder and a short note to stderr, with no '=' in it.

    The command's stderr is read for figures like its stdout, so any '=' becomes ':'.
    """
    text = f"{bench_name} failed: {error}"
    if folder is not None:
        with open(Path(folder) / f"{bench_name}_failure.txt", "w") as note:
            note.write(text + "\n")
    print(text.replace("=", ":"), file=sys.stderr)


def run_command(bench_name, main):
    """Run main on the command bench's environment, and exit non-zero on any failure."""
    bench = None
    try:
        bench = bench_from(os.environ)
        main(bench)
    except Exception:
        report_failure(bench_name, traceback.format_exc(), bench and bench.folder)
        sys.exit(1)
