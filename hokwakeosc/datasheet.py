"""Readers of a whole run of make check and of the model records, for the datasheet's plots."""

import hashlib
import json
import math
import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

from hokwakeosc import measure, trim
from hokwakeosc.runner import SimulationError, read_wrdata

CORNERS = ("tt", "ss_cold", "ff_hot")
CLOCK_TEMPS = (-40, 27, 105)
CLOCK_SUPPLIES = (1.6, 1.95)
MODEL_TEMPS = (-40, -10, 27, 65, 105)
MODEL_SUPPLIES = (1.6, 1.8, 1.95)
WAKE_COLUMNS = ("en", "clk_raw", "clk_out", "clock_ok")
CODES = trim.HIGHEST - trim.LOWEST + 1

COMMAND_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
POINT_FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?\d+(?:\.\d+)?)_vdd_(?P<vdd>\d+(?:\.\d+)?)$")
CELL_NOTE = re.compile(r"^\* (hko_\w+)(, extracted\b)?")
BLOCKS = ("hko_core", "hko_rtim", "hko_latch")
DESIGN_PATHS = ("cells/", "layout/", "scripts/gen_rtim.py")


class ClockPoint(NamedTuple):
    corner: str
    vdd: float
    temp: float
    code: int
    freq_mhz: float


class Wake(NamedTuple):
    t: object
    columns: dict
    code: int
    ready_us: float
    rewake_us: float
    en_edges: tuple  # rise, fall and rise again of en, s


def _positive(where, name, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise SimulationError(f"{where}: {name} must be positive and finite, not {value}")
    return value


def read_command_log(path, names):
    """Values of names from a command bench's log, in which every line is `name = number`."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no {path}")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = COMMAND_LINE.match(line.strip())
        if not match:
            raise SimulationError(f"{path}:{number}: not a figure: {line.strip()}")
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{path}:{number}: not finite: {line.strip()}")
        if name in values and values[name] != value:
            raise SimulationError(f"{path}: {name} printed twice with different values")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{path}: missing " + ", ".join(missing))
    return {name: values[name] for name in names}


def _code(where, value):
    try:
        return trim.checked_code(value)
    except ValueError as error:
        raise SimulationError(f"{where}: {error}") from None


def read_clock_point(folder):
    """Corner, supply, temperature, code and frequency of one point of the clock bench."""
    folder = Path(folder)
    match = POINT_FOLDER.match(folder.name)
    if not match:
        raise SimulationError(f"{folder}: not a clock point folder (corner_temp_T_vdd_V)")
    log = folder / "command.log"
    values = read_command_log(log, ["code", "freq_mhz", "error_pct"])
    freq_mhz = _positive(log, "freq_mhz", values["freq_mhz"])

    # error_pct is printed from the same frequency, so a mismatch means a garbled line
    if abs(abs(freq_mhz - 1) * 100 - values["error_pct"]) > 1e-3:
        raise SimulationError(f"{log}: error_pct {values['error_pct']} does not match freq_mhz {freq_mhz}")
    return ClockPoint(match["corner"], float(match["vdd"]), float(match["temp"]),
                      _code(log, values["code"]), freq_mhz)


def read_clock_points(run):
    """Every point of the clock row from a whole run's folder, checked against the row's grid."""
    spec = Path(run) / "spec" / "clock"
    if not spec.is_dir():
        raise SimulationError(f"no clock bench in {run}")
    points = [read_clock_point(folder) for folder in sorted(spec.iterdir()) if folder.is_dir()]

    found = {(point.corner, point.vdd, point.temp): point for point in points}
    if len(found) != len(points):
        raise SimulationError(f"{spec}: a point is there twice")
    expected = {(corner, vdd, temp) for corner in CORNERS for vdd in CLOCK_SUPPLIES for temp in CLOCK_TEMPS}
    missing = sorted(expected - set(found))
    extra = sorted(set(found) - expected)
    if missing or extra:
        raise SimulationError(f"{spec}: missing points {missing}, unexpected points {extra}")

    # the code is chosen once a corner, at 1.8 V and 27 C
    for corner in CORNERS:
        codes = {point.code for point in points if point.corner == corner}
        if len(codes) != 1:
            raise SimulationError(f"{spec}: {corner} points use codes {sorted(codes)}")
    return sorted(points, key=lambda point: (CORNERS.index(point.corner), point.vdd, point.temp))


def read_trim_log(path):
    """Per-code frequencies in MHz from the trim bench's command log, checked against its range figures."""
    names = [f"freq_mhz_{code:02d}" for code in range(CODES)]
    printed = read_command_log(path, names + ["freq16_mhz", "up_pct", "down_pct", "step_pct"])
    freqs = [_positive(str(path), name, printed[name]) for name in names]
    try:
        figures = trim.range_figures(freqs)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    checks = {"freq16_mhz": figures["freq16"], "up_pct": figures["up_pct"],
              "down_pct": figures["down_pct"], "step_pct": figures["step_pct"]}
    for name, value in checks.items():
        if not math.isclose(printed[name], value, rel_tol=1e-6):
            raise SimulationError(f"{path}: {name} is {printed[name]}, the codes give {value}")
    return freqs


def read_wake(folder):
    """Waveform, en edges and wake-up times of the wake bench's run folder.

    The times printed in command.log are measured again on wake.dat, which catches a
    waveform from another run or columns in another order.
    """
    folder = Path(folder)
    log = folder / "command.log"
    values = read_command_log(log, ["code", "ready_us", "rewake_us"])
    t, columns = read_wrdata(folder / "wake.dat", WAKE_COLUMNS)
    vdd = float(columns["en"].max())
    if not vdd > 0:
        raise SimulationError(f"{folder / 'wake.dat'}: en never rises")
    ready, rewake = measure.wake_times(t, columns["en"], columns["clock_ok"], vdd)
    for name, value in (("ready_us", ready), ("rewake_us", rewake)):
        if abs(value * 1e6 - values[name]) > 1e-3:
            raise SimulationError(f"{log}: {name} is {values[name]}, wake.dat gives {value * 1e6:.4f}")
    rises = measure.crossings(t, columns["en"], vdd / 2, "rise")
    falls = measure.crossings(t, columns["en"], vdd / 2, "fall")
    return Wake(t, columns, _code(log, values["code"]), values["ready_us"], values["rewake_us"],
                (float(rises[0]), float(falls[0]), float(rises[1])))


def _kind(extracted):
    if all(extracted.get(block) for block in BLOCKS):
        return "every block extracted"
    return "extracted core" if extracted.get("hko_core") else "schematic core"


def netlist_kind(cells):
    """Whether the blocks in a bench's cells.spice are their extractions or their schematics."""
    cells = Path(cells)
    if not cells.is_file():
        raise SimulationError(f"no {cells}")
    extracted = {}
    for line in cells.read_text(errors="replace").splitlines():
        match = CELL_NOTE.match(line)
        if match:
            extracted[match[1]] = extracted.get(match[1], False) or bool(match[2])
    if "hko_core" not in extracted:
        raise SimulationError(f"{cells}: no hko_core named in its comments")
    return _kind(extracted)


def model_netlist_kind(note):
    """Which blocks were extracted, from signoff's note of the netlists it simulated."""
    if str(note) == "Configured netlists":
        return _kind({block: True for block in BLOCKS})
    match = re.match(r"^Schematic of (.+)$", str(note))
    if not match:
        raise SimulationError(f"model records: netlist note not understood: {note!r}")
    cells = [cell.strip() for cell in match[1].split(",")]
    return _kind({block: block not in cells for block in BLOCKS})


def run_commit(run):
    """Commit of the work tree that holds a whole run, and the run's inputs that changed since."""
    run = Path(run).resolve()
    report = run / "report.json"
    if not report.is_file():
        raise SimulationError(f"no {report}")
    root = run.parents[2]
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    commit = result.stdout.strip()
    if result.returncode != 0 or not commit:
        raise SimulationError(f"{root} is not a git work tree")

    try:
        inputs = json.loads(report.read_text())["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise SimulationError(f"{report}: no inputs") from None
    changed = []
    for name, digest in sorted(inputs.items()):
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(os.path.normpath(name))
    return commit, changed


def records_commit(made_at):
    """Commit of the model records, which must not have been made on uncommitted circuit files."""
    match = re.match(r"^commit ([0-9a-f]{7,40})(?:, with changes in (.+))?$", str(made_at))
    if not match:
        raise SimulationError(f"model records: provenance not understood: {made_at!r}")
    changed = [name.strip() for name in (match[2] or "").split(",") if name.strip()]
    circuit = [name for name in changed if name.startswith(DESIGN_PATHS)]
    if circuit:
        raise SimulationError("model records were made with uncommitted changes in " + ", ".join(circuit))
    return match[1]


def same_design(first, second, root):
    """Whether two commits hold the same circuit and layout files."""
    result = subprocess.run(["git", "-C", str(root), "diff", "--quiet", first, second, "--", *DESIGN_PATHS],
                            capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise SimulationError(f"git cannot compare {first} and {second}: {result.stderr.strip()}")
    return result.returncode == 0


def _number(where, record, name):
    if not isinstance(record, dict) or name not in record:
        raise SimulationError(f"{where}: no {name}")
    try:
        value = float(record[name])
    except (TypeError, ValueError):
        raise SimulationError(f"{where}: {name} is not a number: {record[name]!r}") from None
    return _positive(where, name, value) if name == "freq_mhz" else value


def read_model_records(path):
    """Model frequency of every corner, supply and temperature, keyed by corner then (vdd, temp).

    Returns (records, frequencies, codes): the file's own provenance fields, the
    frequencies in MHz and the code that the model chose at each corner.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no {path}")
    try:
        records = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SimulationError(f"{path}: {error}") from None
    if not isinstance(records, dict):
        raise SimulationError(f"{path}: not an object")
    for name in ("made_at", "netlist", "corners"):
        if name not in records:
            raise SimulationError(f"{path}: no {name}")

    frequencies, codes = {}, {}
    for record in records["corners"]:
        if not isinstance(record, dict):
            raise SimulationError(f"{path}: a corner record is not an object")
        corner = record.get("corner")
        if corner not in CORNERS or corner in frequencies:
            raise SimulationError(f"{path}: unexpected or repeated corner {corner}")
        codes[corner] = _code(f"{path}: {corner}", record.get("code"))
        points = {}
        for point in record.get("points", []):
            where = f"{path}: {corner}"
            key = (_number(where, point, "vdd"), _number(where, point, "temp"))
            if key in points:
                raise SimulationError(f"{where}: point {key} is there twice")
            points[key] = _number(where, point, "freq_mhz")
        expected = {(vdd, temp) for vdd in MODEL_SUPPLIES for temp in MODEL_TEMPS}
        if set(points) != expected:
            raise SimulationError(f"{path}: {corner} lacks points {sorted(expected - set(points))} "
                                  f"or has others {sorted(set(points) - expected)}")
        frequencies[corner] = points
    if set(frequencies) != set(CORNERS):
        raise SimulationError(f"{path}: corners {sorted(frequencies)}, expected {list(CORNERS)}")
    return {"made_at": records["made_at"], "netlist": records["netlist"]}, frequencies, codes
