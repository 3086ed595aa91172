"""Trim code search in one ngspice session.

The code is chosen at 1.8 V and 27 C with the corner's process, and then run at the
row's own supply and temperature.
"""

import fcntl
import hashlib
from pathlib import Path

from hokwakeosc import measure, stimulus, trim
from hokwakeosc.runner import SimulationError, header_at, read_wrdata

SEARCH_VDD = 1.8
SEARCH_TEMP = 27
TARGET = 1e6
START_CODE = 16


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


def prepare(bench):
    """Write the run folder's .spiceinit and the header of the search point."""
    (bench.folder / ".spiceinit").write_text("set num_threads=1\n")
    header = header_at(bench.header.read_text(), SEARCH_VDD, SEARCH_TEMP)
    path = bench.folder / "search_header.spice"
    path.write_text(header)
    return path


def run_code(session, folder, code, vdd, label, span=stimulus.FAST):
    """Run the loaded oscillator at code of the range and return the clk_raw frequency."""
    data = folder / f"{label}_{code}.dat"
    data.unlink(missing_ok=True)
    session.step(*stimulus.trim_commands(code, vdd, span), f"tran {span.step} {span.span:g}",
                 f"wrdata {data.name} v(clk_raw)")
    t, columns = read_wrdata(data, ["clk_raw"])
    try:
        return measure.clock_frequency(t, columns["clk_raw"], vdd, span.skip, span.periods)
    except SimulationError as error:
        raise SimulationError(f"code {code} at {vdd:g} V: {error}") from None


def search(session, bench, log, span=stimulus.FAST):
    """Load the oscillator at the search point and return the code nearest the range's target."""
    code, _ = search_measured(session, bench, log, span)
    return code


def search_measured(session, bench, log, span=stimulus.FAST):
    """As search, and return (code, frequencies) with every code that it measured."""
    header = prepare(bench)
    deck = bench.folder / "search.cir"
    deck.write_text(stimulus.oscillator_deck(header, bench.netlist, SEARCH_VDD, span))
    session.step("set numdgt=12", f"source {deck.name}")

    code, measured = find_code(
        lambda code: run_code(session, bench.folder, code, SEARCH_VDD, "search", span), span.target)
    for each, freq in sorted(measured.items()):
        log.write(f"search code {each}: {freq / 1e3:.4f} kHz\n")
    log.write(f"chosen code {code}\n")
    return code, measured


def share_folder(folder):
    """Folder whose searches a run folder shares: the nearest spec folder above it, else its own."""
    folder = Path(folder)
    for parent in folder.parents:
        if parent.name == "spec":
            return parent
    return folder


def search_key(header_text, netlist_text, span=stimulus.FAST):
    """Key of a search: the range, and the header at the search point with the netlist.

    Comment lines are left out, since signoff names each point of a row in one.
    """
    header = "\n".join(line for line in header_at(header_text, SEARCH_VDD, SEARCH_TEMP).splitlines()
                       if not line.lstrip().startswith("*"))
    text = "\n".join([span.bus, header, netlist_text])
    return hashlib.sha256(text.encode()).hexdigest()[:24]


def read_shared_code(path):
    """Code written by an earlier search of the same corner and netlist."""
    text = Path(path).read_text().strip()
    try:
        return trim.checked_code(int(text))
    except ValueError:
        raise SimulationError(f"{path}: not a trim code: {text!r}") from None


def search_shared(session, bench, log, span=stimulus.FAST, run_search=None):
    """As search, done once for every bench of a run at the same corner, netlist and range.

    The first bench to take the lock runs the search and the others read its code. Every
    session is left with numdgt at 12, as after a search.
    """
    run_search = run_search or search
    folder = share_folder(bench.folder)
    key = search_key(bench.header.read_text(), bench.netlist.read_text(), span)
    path = folder / f"search_{key}.code"
    with open(folder / f"search_{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            code = read_shared_code(path)
            session.step("set numdgt=12")
            log.write(f"code {code} from the shared search {path.name}\n")
            return code
        code = run_search(session, bench, log, span)
        written = path.with_suffix(".part")
        written.write_text(f"{code}\n")
        written.replace(path)
    return code
