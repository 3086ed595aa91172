import sys
from concurrent.futures import ThreadPoolExecutor

from sweep_tools import ROOT, arguments, figures, provenance, run_folder, signoff_sim

from hokwakeosc import trim
from hokwakeosc.runner import SimulationError

CONFIG = "signoff/hokwakeosc.toml"
FOLDER = ROOT / "build" / "sweeps" / "margins"
CORNERS = ["tt", "ss_cold", "ff_hot"]

MARGINS = ["margin_src_mv", "margin_cas_mv", "margin_bias_mv", "margin_tail_mv", "margin_pair_mv",
           "margin_m1_mv", "margin_m2_mv", "margin_p1_mv"]
CURRENTS = ["ref_ua", "ramp_ua", "comp_a_ua", "rest_ua", "supply_ua", "startup_na"]
SLEEP = ["ref_na", "ramp_na", "comp_a_na", "rest_na", "idd_na"]
SLEEP_CORNER = "ff_hot"

# name in the title, clock bench that trims the range, its trim parameter and the deck's lf
RANGES = {
    "hf": {"title": "1 MHz range", "clock": "clock", "code": "code", "lf": 0},
    "lf": {"title": "32.768 kHz range", "clock": "clock_lf", "code": "code_lf", "lf": 1},
}

# design targets, least margins in mV and the most start-up current in nA
TARGETS = {
    "hf": {"tt": {}, "ss_cold": {name: 80 for name in MARGINS}, "ff_hot": {"margin_pair_mv": 100}},
    "lf": {"tt": {}, "ss_cold": {name: 80 for name in MARGINS}, "ff_hot": {"margin_pair_mv": 80}},
}
CEILINGS = {corner: {"startup_na": 50} for corner in CORNERS}


def trimmed_code(range_name, corner):
    out = FOLDER / range_name / f"clock_{corner}"
    clock = RANGES[range_name]["clock"]
    status, _ = signoff_sim(CONFIG, [clock], corner, out, 1, at=[("vdd", 1.8), ("temp", 27)], schematic=True)
    if status != 0:
        raise SimulationError(f"{corner}: {clock} search failed, exit {status}")
    code = figures(run_folder(out, clock), ["code"], "command.log")["code"]
    try:
        return trim.checked_code(code)
    except ValueError as error:
        raise SimulationError(f"{corner}: {clock} {error}") from None


def margins_at(range_name, corner):
    code = trimmed_code(range_name, corner)
    settings = RANGES[range_name]
    out = FOLDER / range_name / f"margins_{corner}"
    status, _ = signoff_sim(CONFIG, ["margins"], corner, out, 1, at=[(settings["code"], code), ("lf", settings["lf"])],
                            schematic=True)
    if status != 0:
        raise SimulationError(f"{corner}: margins bench failed at {settings['code']} {code}, exit {status}")
    found = figures(run_folder(out, "margins"), ["range_lf"] + MARGINS + CURRENTS)
    if found.pop("range_lf") != settings["lf"]:
        raise SimulationError(f"{corner}: margins bench ran outside the {settings['title']}")
    return code, found


def sleep_cells(range_name):
    out = FOLDER / range_name / f"sleep_cells_{SLEEP_CORNER}"
    status, _ = signoff_sim(CONFIG, ["sleep_cells"], SLEEP_CORNER, out, 1, at=[("lf", RANGES[range_name]["lf"])],
                            schematic=True)
    if status != 0:
        raise SimulationError(f"{SLEEP_CORNER}: sleep_cells bench failed, exit {status}")
    return figures(run_folder(out, "sleep_cells"), SLEEP)


def judged(value, target=None, ceiling=None):
    """A table cell for value against a least target or a ceiling, and whether it missed."""
    if ceiling is not None:
        met = value <= ceiling
        return f"{value:.3f} (target at most {ceiling}, {'met' if met else 'missed'})", not met
    if target is None:
        return f"{value:.1f}", False
    met = value >= target
    return f"{value:.1f} (target {target}, {'met' if met else 'missed'})", not met


def table(range_name, results, sleep, source):
    title = RANGES[range_name]["title"]
    lines = [f"Saturation margins and branch currents at the trimmed code, {title}, schematic, {source}.", "",
             "| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    lines.append(f"| {RANGES[range_name]['code']} chosen at 1.8 V, 27 °C | "
                 + " | ".join(str(results[corner][0]) if corner in results else "failed" for corner in CORNERS) + " |")
    missed = []
    for name in MARGINS + CURRENTS:
        cells = []
        for corner in CORNERS:
            if corner not in results:
                cells.append("failed")
                continue
            value = results[corner][1][name]
            cell, miss = judged(value, TARGETS[range_name][corner].get(name), CEILINGS[corner].get(name))
            cells.append(cell)
            if miss:
                missed.append(f"{corner} {name} {cell}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")

    lines += ["", f"Power-down current of each cell at {SLEEP_CORNER}, code 16, {title}, schematic "
              "(comp_a is one comparator).", "", "| Figure | nA |", "|---|---|"]
    lines += [f"| {name} | {sleep[name]:.3f} |" if sleep else f"| {name} | failed |" for name in SLEEP]
    return lines, missed


def main():
    options = arguments(ranges=True)
    source = provenance()

    results, failures = {}, []
    sleep = None
    with ThreadPoolExecutor(max_workers=max(1, min(options.jobs, len(CORNERS) + 1))) as pool:
        running = {corner: pool.submit(margins_at, options.range, corner) for corner in CORNERS}
        sleeping = pool.submit(sleep_cells, options.range)
        for corner, future in running.items():
            try:
                results[corner] = future.result()
            except SimulationError as error:
                failures.append(str(error))
        try:
            sleep = sleeping.result()
        except SimulationError as error:
            failures.append(str(error))

    lines, missed = table(options.range, results, sleep, source)
    text = "\n".join(lines) + "\n"
    folder = FOLDER / options.range
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "margins.md").write_text(text)
    print(text, end="")
    print(f"written: {folder / 'margins.md'}")

    if failures or missed:
        print("margins failed:\n  " + "\n  ".join(failures + missed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
