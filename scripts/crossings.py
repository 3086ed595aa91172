import re
import sys
from concurrent.futures import ThreadPoolExecutor

from sweep_tools import ROOT, SWEEPS, arguments, figures, provenance, row_status, run_folder, signoff_sim

from hokwakeosc.runner import SimulationError, run

FOLDER = ROOT / "build" / "sweeps" / "crossings"
COMPARATOR = ROOT / "benches" / "blocks" / "comp_tb.spice"

# name, corner of the sweep configuration, kit section for the comparator, supply, temperature
CROSSINGS = [
    ("ss, RC high, 1.6 V, -40 °C", "ss_cold", "ss", 1.6, -40),
    ("ff, RC low, 1.6 V, 105 °C", "ff_hot", "ff", 1.6, 105),
    ("ss, RC high, 1.6 V, 105 °C", "ss_cold", "ss", 1.6, 105),
    ("ff, RC low, 1.95 V, -40 °C", "ff_hot", "ff", 1.95, -40),
    ("ss, RC low, 1.6 V, -40 °C", "ss_passive_low", "ss", 1.6, -40),
    ("ss, RC low, 1.95 V, 105 °C", "ss_passive_low", "ss", 1.95, 105),
    ("ff, RC high, 1.6 V, -40 °C", "ff_passive_high", "ff", 1.6, -40),
    ("ff, RC high, 1.95 V, 105 °C", "ff_passive_high", "ff", 1.95, 105),
]

REF = ["start_us", "start_en_us", "start_ramp_us", "loop_gain_db", "v_d", "supply_ua"]
COMP = ["t_d_ns", "out_rise_ns", "t_fall_ns", "idd_ua", "idd_tripped_ua", "sleep_na", "kick_mv",
        "kick_settle_ns", "en_out_max_v"]

# The ref bench ties core_lf low inside its loaded core, so it runs in the 1 MHz range only.
# The 32.768 kHz range has no row on osc_lf that holds at every corner, so its duty cycle is
# held here to the limits of its duty row.
RANGES = {
    "hf": {"title": "1 MHz range", "osc": "osc", "freq": "freq_mhz", "unit": "MHz", "lf": 0, "ref": True,
           "rows": {"osc": ["osc_duty", "osc_range"], "ref": ["ref_start", "ref_loop"]}, "duty": None},
    "lf": {"title": "32.768 kHz range", "osc": "osc_lf", "freq": "freq_khz", "unit": "kHz", "lf": 1, "ref": False,
           "rows": {}, "duty": (40, 60)},
}

LIB_LINE = re.compile(r"^\.lib\s+(\S+)\s+tt\s*$", re.MULTILINE)
INCLUDE_LINE = re.compile(r"^\.include\s+\.\./\.\./cells/hko_comp\.spice\s*$", re.MULTILINE)
PARAM_LINE = re.compile(r"^\.param\s+supply=1\.8\s+vd=0\.60\s*$", re.MULTILINE)
RANGE_LINE = re.compile(r"^\.param\s+lf=0\s*$", re.MULTILINE)
TEMP_LINE = re.compile(r"^\.temp\s+27\s*$", re.MULTILINE)


def slug(corner, vdd, temp):
    return f"{corner}_{vdd:g}V_{temp:g}C"


def comparator_deck(text, section, supply, vd, temp, lf=0):
    """The comparator's block bench moved to a kit section, supply, threshold, temperature and range."""
    replacements = [
        (LIB_LINE, lambda match: f".lib {match.group(1)} {section}"),
        (INCLUDE_LINE, lambda match: f".include {ROOT / 'cells' / 'hko_comp.spice'}"),
        (PARAM_LINE, lambda match: f".param supply={supply:g} vd={vd:.4f}"),
        (RANGE_LINE, lambda match: f".param lf={lf:d}"),
        (TEMP_LINE, lambda match: f".temp {temp:g}"),
    ]
    for pattern, replacement in replacements:
        text, count = pattern.subn(replacement, text)
        if count != 1:
            raise SimulationError(f"comparator bench: {count} lines match {pattern.pattern}, expected 1")
    return text


def run_comparator(range_name, name, section, supply, vd, temp):
    folder = FOLDER / range_name / "comp" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "comp_tb.spice"
    deck.write_text(comparator_deck(COMPARATOR.read_text(), section, supply, vd, temp, RANGES[range_name]["lf"]))
    log = run(deck)
    return figures(folder, COMP, log.path.name)


def oscillator_names(range_name):
    return ["started", RANGES[range_name]["freq"], "duty_pct", "idd_ua", "v_d"]


def run_crossing(range_name, crossing, jobs):
    settings = RANGES[range_name]
    label, corner, section, vdd, temp = crossing
    name = slug(corner, vdd, temp)
    out = FOLDER / range_name / name
    benches = [(settings["osc"], "osc", oscillator_names(range_name))]
    if settings["ref"]:
        benches.append(("ref", "ref", REF))

    # the comparator's block bench has only the schematic, so the whole table stays on it
    code, lines = signoff_sim(SWEEPS, [bench for bench, _, _ in benches], corner, out, jobs,
                              at=[("vdd", vdd), ("temp", temp)], schematic=True)
    status = row_status(lines)
    result = {"label": label, "status": status, "failures": [], "errors": {}}

    # signoff also judges rows outside this table here, such as osc_typical, so exit code 1 is read row by row
    if code not in (0, 1):
        result["failures"].append(f"{label}: signoff sim exited with {code}")

    for bench, key, names in benches:
        try:
            result[key] = figures(run_folder(out, bench), names)
        except SimulationError as error:
            result["failures"].append(f"{label}, {bench}: {error}")
            result["errors"][key] = reason(error)

    # the comparator sees the threshold that the whole loop holds there
    if "osc" in result:
        try:
            result["comp"] = run_comparator(range_name, name, section, vdd, result["osc"]["v_d"], temp)
        except SimulationError as error:
            result["failures"].append(f"{label}, comparator: {error}")
            result["errors"]["comp"] = reason(error)
    else:
        result["failures"].append(f"{label}, comparator: not run, no v_d from osc")
    return result


def reason(error):
    """The first problem of a failed run, short enough for a table cell."""
    text = str(error).strip() or "no reason given"
    found = re.search(r"line \d+: .*", text)
    text = found.group(0) if found else text.splitlines()[0]
    return text.replace("|", "/")[:140]


def duty_status(range_name, duty):
    """'met' or 'missed' against the range's own duty limits, or None where a row judges it."""
    limits = RANGES[range_name]["duty"]
    if limits is None:
        return None
    low, high = limits
    return "met" if low <= duty <= high else "missed"


def row_cells(range_name, result, bench):
    cells = []
    for row in RANGES[range_name]["rows"].get(bench, []):
        cells.append(f"{row} {result['status'].get(row, 'no status printed')}")
    duty = result.get(bench, {}).get("duty_pct")
    if bench == "osc" and duty is not None and duty_status(range_name, duty) is not None:
        low, high = RANGES[range_name]["duty"]
        cells.append(f"duty {low} to {high}% {duty_status(range_name, duty)}")
    return "; ".join(cells) if cells else "no row"


def table(range_name, results):
    settings = RANGES[range_name]
    lines = ["| Crossing | Bench | Figures | Rows |", "|---|---|---|---|"]
    for result in results:
        osc = result.get("osc")
        if osc:
            text = (f"started {osc['started']:g}, {osc[settings['freq']]:.4f} {settings['unit']}, "
                    f"duty {osc['duty_pct']:.2f}%, idd {osc['idd_ua']:.2f} µA, v_d {osc['v_d']:.4f} V")
            started = "started 1" if osc["started"] == 1 else f"started {osc['started']:g}, not running"
        else:
            text = "failed: " + result["errors"].get("osc", "no figures")
            started = "started not printed"
        lines.append(f"| {result['label']} | {settings['osc']} | {text} | {started}; "
                     f"{row_cells(range_name, result, 'osc')} |")

        if settings["ref"]:
            ref = result.get("ref")
            if ref:
                text = (f"start {ref['start_us']:.2f} µs (en {ref['start_en_us']:.2f}, "
                        f"ramp {ref['start_ramp_us']:.2f}), loop {ref['loop_gain_db']:.1f} dB, "
                        f"v_d {ref['v_d']:.4f} V, {ref['supply_ua']:.2f} µA")
            else:
                text = "failed: " + result["errors"].get("ref", "no figures")
            lines.append(f"| {result['label']} | ref | {text} | {row_cells(range_name, result, 'ref')} |")

        comp = result.get("comp")
        if comp:
            text = (f"t_d {comp['t_d_ns']:.2f} ns, rise {comp['out_rise_ns']:.2f} ns, reset {comp['t_fall_ns']:.1f} ns, "
                    f"{comp['idd_ua']:.2f} µA ({comp['idd_tripped_ua']:.2f} tripped), sleep {comp['sleep_na']:.2f} nA, "
                    f"kick {comp['kick_mv']:.1f} mV ({comp['kick_settle_ns']:.1f} ns)")
        else:
            text = "failed: " + result["errors"].get("comp", "no figures")
        lines.append(f"| {result['label']} | comp_tb | {text} | no row |")
    return lines


def summary(range_name, source):
    settings = RANGES[range_name]
    benches = (f"{settings['osc']} and ref" if settings["ref"]
               else f"{settings['osc']} (ref not run, its bench ties core_lf low)")
    return (f"Crossings, {settings['title']}, schematic, {source}. {benches} under signoff sim with {SWEEPS}; "
            f"comp_tb in ngspice at the kit's ss or ff section, biased as in the range, with v_d from "
            f"{settings['osc']}.")


def missed_rows(range_name, results):
    rows = [row for bench_rows in RANGES[range_name]["rows"].values() for row in bench_rows]
    missed = [f"{result['label']}: {row} {result['status'].get(row, 'no status printed')}"
              for result in results for row in rows if not result["status"].get(row, "").startswith("met")]
    for result in results:
        osc = result.get("osc")
        if not osc:
            continue
        if osc["started"] != 1:
            missed.append(f"{result['label']}: not started")
        if duty_status(range_name, osc["duty_pct"]) == "missed":
            missed.append(f"{result['label']}: duty {osc['duty_pct']:.2f}% outside {RANGES[range_name]['duty']}")
    return missed


def main():
    options = arguments(ranges=True)
    source = provenance()

    # a crossing runs its benches side by side, so crossings share what jobs are left
    benches = 2 if RANGES[options.range]["ref"] else 1
    with ThreadPoolExecutor(max_workers=max(1, options.jobs // benches)) as pool:
        results = list(pool.map(lambda crossing: run_crossing(options.range, crossing, min(options.jobs, benches)),
                                CROSSINGS))

    text = "\n".join([summary(options.range, source), ""] + table(options.range, results)) + "\n"
    folder = FOLDER / options.range
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "crossings.md").write_text(text)
    print(text, end="")
    print(f"written: {folder / 'crossings.md'}")

    failures = [failure for result in results for failure in result["failures"]]
    missed = missed_rows(options.range, results)
    if failures or missed:
        print("crossings failed:\n  " + "\n  ".join(failures + missed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
