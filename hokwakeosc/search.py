"""Trim code search and wake-up figures for the command benches, in one ngspice session.

The code is chosen at 1.8 V and 27 C with the corner's process, and then run at the
row's own supply and temperature.
"""

import os
import re
import sys
import traceback
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from hokwakeosc import measure, trim
from hokwakeosc.runner import SimulationError, check_log, read_log, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "hokwakeosc.spice"
OSCILLATOR = ROOT / "benches" / "oscillator.spice"

SEARCH_VDD = 1.8
SEARCH_TEMP = 27
TARGET = 1e6
START_CODE = 16
BITS = 5

# clk_raw edges
SKIP = 3
PERIODS = 4

TEMP_LINE = re.compile(r"^\.temp\s+(\S+)$", re.IGNORECASE)
VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)$", re.IGNORECASE)
VDD_ANYWHERE = re.compile(r"^\.param\b.*\bvdd\s*=", re.IGNORECASE)
TEMP_OPTION = re.compile(r"^\.options?\b.*\btemp\s*=", re.IGNORECASE)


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


def trim_bits(code):
    """Levels of t0 to t4 for code, 0 or 1, with t4 the most significant bit."""
    code = trim.checked_code(code)
    return {f"t{bit}": (code >> bit) & 1 for bit in range(BITS)}


def trim_commands(code, vdd):
    """alter commands that set the trim sources vt0 to vt4 to code."""
    return [f"alter v{name} dc={level * vdd:g}" for name, level in trim_bits(code).items()]


def clock_frequency(t, v, vdd):
    """Frequency of clk_raw from its rising edges after start-up.

    Raises SimulationError when clk_raw does not swing rail to rail, has too few edges
    or stops before the end of the record.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    try:
        rises = measure.rises_after_skip(t, v, vdd / 2, SKIP, PERIODS)
    except ValueError as error:
        raise SimulationError(f"clk_raw does not run: {error}") from None

    running = v[t >= rises[0]]
    if running.min() > 0.1 * vdd or running.max() < 0.9 * vdd:
        raise SimulationError(
            f"clk_raw swings from {running.min():.3f} V to {running.max():.3f} V, not rail to rail"
        )
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    if t[-1] - rises[-1] > 2 * period:
        raise SimulationError(f"clk_raw stops after {rises[-1]:g} s")
    return 1 / period


def find_code(frequency_at, target=TARGET, steps=4):
    """Return (code, frequencies) for the code measured nearest target.

    frequency_at(code) runs one code. The code predicted from the code 16 frequency is
    run, and then its neighbours towards target, for as long as each stays on the same
    side of target and at most steps of them.
    """
    measured = {}

    def run(code):
        if code not in measured:
            measured[code] = frequency_at(code)
        return measured[code]

    code, _ = trim.predict_code(run(START_CODE), target)
    freq = run(code)
    for _ in range(steps):
        following = trim.neighbour(code, freq, target)
        if following == code:
            break
        following_freq = run(following)
        if (following_freq < target) != (freq < target):
            break
        code, freq = following, following_freq
    return trim.nearest(measured, target), measured


def _crossings(t, v, level, edge, name):
    try:
        return measure.crossings(t, v, level, edge)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from None


def wake_times(t, en, clock_ok, vdd):
    """Return (ready, rewake) in seconds from a run with one en-low pulse after clock_ok.

    ready is from the first en rise to the first clock_ok rise, and rewake from the en
    rise that ends the pulse to the clock_ok rise that follows its fall.
    """
    level = vdd / 2
    en_rises = _crossings(t, en, level, "rise", "en")
    en_falls = _crossings(t, en, level, "fall", "en")
    if len(en_rises) != 2 or len(en_falls) != 1 or not en_rises[0] < en_falls[0] < en_rises[1]:
        raise SimulationError(
            f"en has {len(en_rises)} rises and {len(en_falls)} falls, needs a rise, one low pulse and a rise"
        )
    on, pulse, back = en_rises[0], en_falls[0], en_rises[1]

    ok_rises = _crossings(t, clock_ok, level, "rise", "clock_ok")
    ok_falls = _crossings(t, clock_ok, level, "fall", "clock_ok")
    if np.interp(on, t, clock_ok) >= level:
        raise SimulationError("clock_ok is high when en rises")
    ready = ok_rises[ok_rises > on]
    if len(ready) == 0 or ready[0] > pulse:
        raise SimulationError("clock_ok does not rise between the en rise and the en-low pulse")
    dropped = ok_falls[ok_falls > pulse]
    if len(dropped) == 0:
        raise SimulationError("clock_ok does not fall after the en-low pulse")
    again = ok_rises[ok_rises > max(dropped[0], back)]
    if len(again) == 0:
        raise SimulationError("clock_ok does not rise again after the en-low pulse")
    return float(ready[0] - on), float(again[0] - back)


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


def prepare(bench):
    """Write the run folder's .spiceinit and the header of the search point."""
    (bench.folder / ".spiceinit").write_text("set num_threads=1\n")
    header = header_at(bench.header.read_text(), SEARCH_VDD, SEARCH_TEMP)
    path = bench.folder / "search_header.spice"
    path.write_text(header)
    return path


def oscillator_deck(header, netlist, vdd):
    """Oscillator at code 16, en low until 1 us and then stepped through 1 kohm."""
    return f"""hokwakeosc oscillator
.include {header}
.include {netlist}
.include {TOP}
.param code=16
.include {OSCILLATOR}

ven en_drive 0 pwl(0 0 1u 0 1.002u {vdd:g})
ren en_drive core_en 1k

.save v(clk_raw)
.end
"""


def run_code(session, folder, code, vdd, label):
    """Run the loaded oscillator at code and return the clk_raw frequency."""
    data = folder / f"{label}_{code}.dat"
    data.unlink(missing_ok=True)
    session.step(*trim_commands(code, vdd), "tran 2n 14u", f"wrdata {data.name} v(clk_raw)")
    t, columns = read_wrdata(data, ["clk_raw"])
    try:
        return clock_frequency(t, columns["clk_raw"], vdd)
    except SimulationError as error:
        raise SimulationError(f"code {code} at {vdd:g} V: {error}") from None


def search(session, bench, log):
    """Load the oscillator at the search point and return the code nearest 1.000 MHz."""
    code, _ = search_measured(session, bench, log)
    return code


def search_measured(session, bench, log):
    """As search, and return (code, frequencies) with every code that it measured."""
    header = prepare(bench)
    deck = bench.folder / "search.cir"
    deck.write_text(oscillator_deck(header, bench.netlist, SEARCH_VDD))
    session.step("set numdgt=12", f"source {deck.name}")

    code, measured = find_code(lambda code: run_code(session, bench.folder, code, SEARCH_VDD, "search"))
    for each, freq in sorted(measured.items()):
        log.write(f"search code {each}: {freq / 1e6:.5f} MHz\n")
    log.write(f"chosen code {code}\n")
    return code, measured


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
