import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokwakeosc.runner import SimulationError, check_log, read_log, require

SWEEPS = "sweeps/hokwakeosc_sweeps.toml"
RANGES = ("hf", "lf")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+):")
NETLIST_LINE = re.compile(r"Not a sign-off\. (.+?); runs in ")


def signoff_sim(config, benches, corner, out, jobs, at=(), schematic=False, samples=0):
    """Run signoff sim, echo its output as it comes, and return (exit code, lines)."""
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)]
    for name, value in at:
        command += ["--at", f"{name}={value:g}"]
    if schematic:
        command.append("--schematic")
    print(" ".join(command), flush=True)
    lines = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, errors="replace") as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line.rstrip("\n"))
    return process.returncode, lines


def netlist_note(lines):
    """What signoff says it simulated, for example the schematic of each cell."""
    for line in lines:
        found = NETLIST_LINE.search(line)
        if found:
            return found.group(1)
    raise SimulationError("signoff sim did not say which netlist it simulated")


def row_status(lines):
    """Status that signoff printed for each row, by row name."""
    return {match.group(1): match.group(2) for match in map(ROW_LINE.match, lines) if match}


def run_folder(out, bench):
    """The one run folder of bench under a signoff sim output folder."""
    folders = sorted(path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise SimulationError(f"{len(folders)} run folders of {bench} under {out}, expected 1")
    return folders[0]


def figures(folder, names, log="run.log"):
    """Values of names printed in a run's log, or SimulationError when any is missing."""
    path = Path(folder) / log
    if not path.is_file():
        raise SimulationError(f"no {path}")
    text = path.read_text(errors="replace")

    # an aborted run still prints what its control block computes from a cut record
    try:
        check_log(text)
        return dict(zip(names, require(read_log(text), names)))
    except SimulationError as error:
        raise SimulationError(f"{path}: {error}") from None


def provenance():
    """Commit of the work tree, and a note when the circuit or its configuration differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    if not commit:
        raise SimulationError("no git commit found")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "signoff"],
                             cwd=ROOT, capture_output=True, text=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    if changed:
        return f"commit {commit}, with changes in " + ", ".join(changed)
    return f"commit {commit}"


def jobs_argument():
    """The -j count of runs side by side, from the command line."""
    return arguments().jobs


def arguments(argv=None, ranges=False):
    """-j, the count of runs side by side, and with ranges the oscillator's range, hf or lf."""
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=3)
    if ranges:
        parser.add_argument("--range", choices=RANGES, default="hf")
    return parser.parse_args(argv)
