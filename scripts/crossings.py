import re
import sys
from concurrent.futures import ThreadPoolExecutor

from sweep_tools import ROOT, SWEEPS, figures, jobs_argument, provenance, row_status, run_folder, signoff_sim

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

OSC = ["started", "freq_mhz", "duty_pct", "idd_ua", "v_d"]
REF = ["start_us", "start_en_us", "start_ramp_us", "loop_gain_db", "v_d", "supply_ua"]
COMP = ["t_d_ns", "out_rise_ns", "t_fall_ns", "idd_ua", "idd_tripped_ua", "sleep_na", "kick_mv",
        "kick_settle_ns", "en_out_max_v"]
ROWS = {"osc": ["osc_duty", "osc_range"], "ref": ["ref_start", "ref_loop"]}

LIB_LINE = re.compile(r"^\.lib\s+(\S+)\s+tt\s*$", re.MULTILINE)
INCLUDE_LINE = re.compile(r"^\.include\s+\.\./\.\./cells/hko_comp\.spice\s*$", re.MULTILINE)
PARAM_LINE = re.compile(r"^\.param\s+supply=1\.8\s+vd=0\.60\s*$", re.MULTILINE)
TEMP_LINE = re.compile(r"^\.temp\s+27\s*$", re.MULTILINE)


def slug(corner, vdd, temp):
    return f"{corner}_{vdd:g}V_{temp:g}C"


def comparator_deck(text, section, supply, vd, temp):
    """The comparator's block bench moved to a kit section, supply, threshold and temperature."""
    replacements = [
        (LIB_LINE, lambda match: f".lib {match.group(1)} {section}"),
        (INCLUDE_LINE, lambda match: f".include {ROOT / 'cells' / 'hko_comp.spice'}"),
        (PARAM_LINE, lambda match: f".param supply={supply:g} vd={vd:.4f}"),
        (TEMP_LINE, lambda match: f".temp {temp:g}"),
    ]
    for pattern, replacement in replacements:
        text, count = pattern.subn(replacement, text)
        if count != 1:
            raise SimulationError(f"comparator bench: {count} lines match {pattern.pattern}, expected 1")
    return text


def run_comparator(name, section, supply, vd, temp):
    folder = FOLDER / "comp" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "comp_tb.spice"
    deck.write_text(comparator_deck(COMPARATOR.read_text(), section, supply, vd, temp))
    log = run(deck)
    return figures(folder, COMP, log.path.name)


def run_crossing(crossing, jobs):
    label, corner, section, vdd, temp = crossing
    name = slug(corner, vdd, temp)
    out = FOLDER / name
    # the comparator's block bench has only the schematic, so the whole table stays on it
    code, lines = signoff_sim(SWEEPS, ["osc", "ref"], corner, out, jobs, at=[("vdd", vdd), ("temp", temp)],
                              schematic=True)
    status = row_status(lines)
    result = {"label": label, "status": status, "failures": [], "errors": {}}

    # signoff also judges rows outside this table here, such as osc_typical, so exit code 1 is read row by row
    if code not in (0, 1):
        result["failures"].append(f"{label}: signoff sim exited with {code}")

    for bench, names in (("osc", OSC), ("ref", REF)):
        try:
            result[bench] = figures(run_folder(out, bench), names)
        except SimulationError as error:
            result["failures"].append(f"{label}, {bench}: {error}")
            result["errors"][bench] = reason(error)

    # the comparator sees the threshold that the whole loop holds there
    if "osc" in result:
        try:
            result["comp"] = run_comparator(name, section, vdd, result["osc"]["v_d"], temp)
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


def row_cells(result, bench):
    cells = []
    for row in ROWS.get(bench, []):
        cells.append(f"{row} {result['status'].get(row, 'no status printed')}")
    return "; ".join(cells) if cells else "no row"


def table(results):
    lines = ["| Crossing | Bench | Figures | Rows |", "|---|---|---|---|"]
    for result in results:
        osc = result.get("osc")
        if osc:
            text = (f"started {osc['started']:g}, {osc['freq_mhz']:.4f} MHz, duty {osc['duty_pct']:.2f}%, "
                    f"idd {osc['idd_ua']:.2f} µA, v_d {osc['v_d']:.4f} V")
            started = "started 1" if osc["started"] == 1 else f"started {osc['started']:g}, not running"
        else:
            text = "failed: " + result["errors"].get("osc", "no figures")
            started = "started not printed"
        lines.append(f"| {result['label']} | osc | {text} | {started}; {row_cells(result, 'osc')} |")

        ref = result.get("ref")
        if ref:
            text = (f"start {ref['start_us']:.2f} µs (en {ref['start_en_us']:.2f}, ramp {ref['start_ramp_us']:.2f}), "
                    f"loop {ref['loop_gain_db']:.1f} dB, v_d {ref['v_d']:.4f} V, {ref['supply_ua']:.2f} µA")
        else:
            text = "failed: " + result["errors"].get("ref", "no figures")
        lines.append(f"| {result['label']} | ref | {text} | {row_cells(result, 'ref')} |")

        comp = result.get("comp")
        if comp:
            text = (f"t_d {comp['t_d_ns']:.2f} ns, rise {comp['out_rise_ns']:.2f} ns, reset {comp['t_fall_ns']:.1f} ns, "
                    f"{comp['idd_ua']:.2f} µA ({comp['idd_tripped_ua']:.2f} tripped), sleep {comp['sleep_na']:.2f} nA, "
                    f"kick {comp['kick_mv']:.1f} mV ({comp['kick_settle_ns']:.1f} ns)")
        else:
            text = "failed: " + result["errors"].get("comp", "no figures")
        lines.append(f"| {result['label']} | comp_tb | {text} | no row |")
    return lines


def main():
    jobs = jobs_argument()
    source = provenance()

    # two benches a crossing, so crossings run side by side only past two cores
    with ThreadPoolExecutor(max_workers=max(1, jobs // 2)) as pool:
        results = list(pool.map(lambda crossing: run_crossing(crossing, min(jobs, 2)), CROSSINGS))

    text = "\n".join(
        [f"Crossings, schematic, {source}. osc and ref under signoff sim with "
         f"{SWEEPS}; comp_tb in ngspice at the kit's ss or ff section with v_d from osc.", ""]
        + table(results)) + "\n"
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "crossings.md").write_text(text)
    print(text, end="")
    print(f"written: {FOLDER / 'crossings.md'}")

    failures = [failure for result in results for failure in result["failures"]]
    missed = [f"{result['label']}: {row} {result['status'].get(row, 'no status printed')}"
              for result in results for row in ROWS["osc"] + ROWS["ref"]
              if not result["status"].get(row, "").startswith("met")]
    missed += [f"{result['label']}: not started" for result in results
               if result.get("osc") and result["osc"]["started"] != 1]
    if failures or missed:
        print("crossings failed:\n  " + "\n  ".join(failures + missed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
