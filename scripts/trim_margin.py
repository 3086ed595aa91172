import json
import sys
from concurrent.futures import ThreadPoolExecutor

from sweep_tools import ROOT, SWEEPS, jobs_argument, netlist_note, provenance, signoff_sim

from hokwakeosc import measure, search, stimulus, trim
from hokwakeosc.runner import Session, SimulationError, header_at

FOLDER = ROOT / "build" / "sweeps" / "trim_margin"
CORNERS = ["ss_cold", "ff_hot", "ss_passive_low", "ff_passive_high"]
SAMPLES = 30
WORST = 3
POINTS = [(vdd, temp) for temp in (-40, 27, 105) for vdd in (1.6, 1.95)]
TARGET_SPARE = 0.5

# The search point is run again last in the session, from a freshly sourced deck, to
# show that the sample's mismatch draw came back at every point before it.
REPEAT_TOLERANCE = 1e-4


def sample_folder(corner, seed):
    return FOLDER / "reach" / "spec" / "reach" / f"{corner}_sample_{seed}"


def read_sample(corner, seed):
    path = sample_folder(corner, seed) / "reach.json"
    if not path.is_file():
        raise SimulationError(f"{corner} sample {seed}: no {path.name}")
    try:
        record = json.loads(path.read_text())
        measured = {int(code): float(freq) for code, freq in record["measured"].items()}
        code = trim.checked_code(record["code"])
    except (ValueError, KeyError, TypeError) as error:
        raise SimulationError(f"{corner} sample {seed}: {path} unreadable: {error}") from None
    if str(record.get("seed")) != str(seed) or record.get("corner") != corner:
        raise SimulationError(f"{corner} sample {seed}: {path} is from another run")
    if code not in measured:
        raise SimulationError(f"{corner} sample {seed}: chosen code {code} was not measured")

    # recomputed here, so that the table never rests on a printed rounding
    ideal = trim.ideal_code(measured)
    return {"corner": corner, "seed": seed, "code": code, "measured": measured,
            "ideal": ideal, "spare": trim.spare_codes(ideal),
            "error_pct": measure.error_pct(measured[code])}


def run_points(sample):
    """Frequencies of a sample at its chosen code at the search point and the six clock points."""
    source = sample_folder(sample["corner"], sample["seed"])
    folder = FOLDER / "points" / f"{sample['corner']}_sample_{sample['seed']}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    header_text = (source / "header.spice").read_text()
    netlist = (source / "cells.spice").resolve()
    code = sample["code"]

    frequencies = {}
    with Session(folder, folder / "points.log") as session:
        session.step("set numdgt=12")
        for vdd, temp in POINTS + [(search.SEARCH_VDD, search.SEARCH_TEMP)]:
            label = f"point_{vdd:g}_{temp:g}"
            header = folder / f"{label}_header.spice"
            header.write_text(header_at(header_text, vdd, temp))
            deck = folder / f"{label}.cir"
            deck.write_text(stimulus.oscillator_deck(header, netlist, vdd))
            session.step(f"source {deck.name}")
            frequencies[(vdd, temp)] = search.run_code(session, folder, code, vdd, label)

    again = frequencies.pop((search.SEARCH_VDD, search.SEARCH_TEMP))
    before = sample["measured"][code]
    if abs(again / before - 1) > REPEAT_TOLERANCE:
        raise SimulationError(
            f"{sample['corner']} sample {sample['seed']}: code {code} at the search point gave "
            f"{before:.1f} Hz in the search and {again:.1f} Hz again, so the draw was not repeated")
    return frequencies


def summary_table(samples):
    lines = ["| Corner | Samples | Codes chosen | Lowest ideal code | Highest ideal code "
             "| Spare codes, low end | Spare codes, high end | Worst 27 °C error (%) | Target |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        rows = [sample for sample in samples if sample["corner"] == corner]
        if not rows:
            lines.append(f"| {corner} | 0 | | | | | | | failed |")
            continue
        ideals = [sample["ideal"] for sample in rows]
        codes = [sample["code"] for sample in rows]
        low_spare = min(ideals) - trim.REACH_LOW
        high_spare = trim.REACH_HIGH - max(ideals)
        met = len(rows) == SAMPLES and min(low_spare, high_spare) >= TARGET_SPARE
        lines.append(
            f"| {corner} | {len(rows)} | {min(codes)} to {max(codes)} | {min(ideals):.2f} | {max(ideals):.2f} "
            f"| {low_spare:.2f} | {high_spare:.2f} "
            f"| {measure.worst([sample['error_pct'] for sample in rows]):.2f} | {'met' if met else 'missed'} |")
    return lines


def worst_table(worst, points):
    heads = " | ".join(f"{vdd:g} V, {temp:g} °C" for vdd, temp in POINTS)
    lines = [f"| Corner | Sample | Code | Ideal code | Spare codes | {heads} | Worst error (%) |",
             "|---|---|---|---|---|" + "---|" * len(POINTS) + "---|"]
    for sample in worst:
        key = (sample["corner"], sample["seed"])
        found = points.get(key)
        if found is None:
            cells = " | ".join("failed" for _ in POINTS)
            worst_error = "failed"
        else:
            cells = " | ".join(f"{found[point] / 1e6:.4f}" for point in POINTS)
            worst_error = f"{measure.worst([measure.error_pct(found[point]) for point in POINTS]):.2f}"
        lines.append(f"| {sample['corner']} | {sample['seed']} | {sample['code']} | {sample['ideal']:.2f} "
                     f"| {sample['spare']:.2f} | {cells} | {worst_error} |")
    return lines


def sample_table(samples):
    lines = ["corner,seed,code,ideal_code,spare_codes,error_27c_pct,measured_codes"]
    for sample in samples:
        measured = " ".join(f"{code}:{freq:.1f}" for code, freq in sorted(sample["measured"].items()))
        lines.append(f"{sample['corner']},{sample['seed']},{sample['code']},{sample['ideal']:.4f},"
                     f"{sample['spare']:.4f},{sample['error_pct']:.4f},{measured}")
    return lines


def main():
    jobs = jobs_argument()
    source = provenance()
    failures = []

    # every sample's search
    status, lines = signoff_sim(SWEEPS, ["reach"], ",".join(CORNERS), FOLDER / "reach", jobs, samples=SAMPLES)
    if status != 0:
        failures.append("signoff sim of the reach bench failed for some runs, see its output above")
    try:
        netlist = netlist_note(lines)
    except SimulationError as error:
        failures.append(str(error))
        netlist = "netlist not stated"
    samples = []
    for corner in CORNERS:
        for seed in range(1, SAMPLES + 1):
            try:
                samples.append(read_sample(corner, seed))
            except (SimulationError, ValueError) as error:
                failures.append(str(error))

    # the clock row's points for the samples nearest an end
    worst = []
    for corner in CORNERS:
        spares = {sample["seed"]: sample["spare"] for sample in samples if sample["corner"] == corner}
        if len(spares) < WORST:
            failures.append(f"{corner}: only {len(spares)} samples read")
            continue
        chosen = trim.closest_to_end(spares, WORST)
        worst += [sample for seed in chosen for sample in samples
                  if sample["corner"] == corner and sample["seed"] == seed]

    points = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {(sample["corner"], sample["seed"]): pool.submit(run_points, sample) for sample in worst}
        for key, future in running.items():
            try:
                points[key] = future.result()
            except Exception as error:
                failures.append(f"{key[0]} sample {key[1]} points: {error}")

    text = "\n".join(
        [f"Trim reach over {SAMPLES} mismatch samples, {netlist}, {source}.",
         f"Ideal code at 1.8 V and 27 °C, trimmable from {trim.REACH_LOW} to {trim.REACH_HIGH}, "
         f"target {TARGET_SPARE} spare codes at each end.", ""]
        + summary_table(samples)
        + ["", f"Frequency (MHz) at the chosen code of the {WORST} samples nearest an end at each corner.", ""]
        + worst_table(worst, points)) + "\n"
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "trim_margin.md").write_text(text)
    (FOLDER / "samples.csv").write_text("\n".join(sample_table(samples)) + "\n")
    print(text, end="")
    print(f"written: {FOLDER / 'trim_margin.md'} and {FOLDER / 'samples.csv'}")

    if failures:
        print("trim-margin failed:\n  " + "\n  ".join(failures), file=sys.stderr)
        return 1
    missed = [line for line in summary_table(samples) if line.endswith("| missed |")]
    if missed:
        print(f"trim-margin: target of {TARGET_SPARE} spare codes missed at {len(missed)} corners", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
