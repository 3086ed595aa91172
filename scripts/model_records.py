import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor

from sweep_tools import ROOT, figures, netlist_note, provenance, signoff_sim

from hokwakeosc import blocks, model, search
from hokwakeosc.runner import Session, SimulationError, header_at

CONFIG = "signoff/hokwakeosc.toml"
FOLDER = ROOT / "build" / "records" / "model"
CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMPS = [-40, -10, 27, 65, 105]
SUPPLIES = [1.6, 1.8, 1.95]
TRIM_POINT = (search.SEARCH_VDD, search.SEARCH_TEMP)
SIGMA_CORNER = "ss_cold"
SAMPLES = 30
FIGURES = ["freq_model_mhz", "freq_transistors_mhz", "error_pct"]


def corner_files(corner, jobs):
    """Header and netlist of the corner, from one signoff run of the model bench."""
    out = FOLDER / "sim" / corner
    code, lines = signoff_sim(CONFIG, ["model"], corner, out, jobs)
    if code != 0:
        raise SimulationError(f"signoff sim of the model at {corner} exited with {code}")
    folder = out / "spec" / "model" / corner
    found = figures(folder, FIGURES, log="command.log")
    return folder / "header.spice", (folder / "cells.spice").resolve(), found, netlist_note(lines)


def corner_record(corner, header, netlist):
    """Trim code chosen with the model at 1.8 V and 27 C, then every supply and temperature."""
    folder = FOLDER / "points" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    header_text = header.read_text()

    with Session(folder, folder / "points.log") as session:
        session.step("set numdgt=12")

        def parameters_at(vdd, temp, code):
            path = folder / f"header_{vdd:g}_{temp:g}.spice"
            path.write_text(header_at(header_text, vdd, temp))
            parameters, _ = blocks.run_blocks(session, folder, path, netlist, vdd, code)
            return parameters

        code, searched = search.find_code(lambda code: model.frequency(parameters_at(*TRIM_POINT, code)))
        points = {(vdd, temp): parameters_at(vdd, temp, code) for temp in TEMPS for vdd in SUPPLIES}

    return {
        "corner": corner,
        "code": code,
        "searched_mhz": {str(each): freq / 1e6 for each, freq in sorted(searched.items())},
        "points": [
            {
                "vdd": vdd,
                "temp": temp,
                "freq_mhz": model.frequency(parameters) / 1e6,
                "error_pct": (model.frequency(parameters) / 1e6 - 1) * 100,
                "parameters": parameters._asdict() | {
                    "ramp_a": parameters.ramp_a._asdict(), "ramp_b": parameters.ramp_b._asdict()},
            }
            for (vdd, temp), parameters in points.items()
        ],
    }


def sigma_record(jobs, rerun=True):
    """Model and transistor frequency of 30 mismatch samples at the low-voltage corner.

    Each term's own sigma comes from the samples' printed parameters. With rerun false the
    samples of the last run are read again.
    """
    out = FOLDER / "sigma"
    output = out / "signoff_sim.log"
    if rerun:
        code, lines = signoff_sim(CONFIG, ["model"], SIGMA_CORNER, out, jobs, samples=SAMPLES)
        output.write_text("\n".join(lines) + "\n")
        if code != 0:
            raise SimulationError(f"signoff sim of {SAMPLES} samples exited with {code}")
    if not output.is_file():
        raise SimulationError(f"no {output}, the samples were not run")
    note = netlist_note(output.read_text().splitlines())

    # signoff also leaves the nominal run of the corner beside its samples
    folders = sorted(path for path in (out / "spec" / "model").glob(f"{SIGMA_CORNER}_sample_*") if path.is_dir())
    if len(folders) != SAMPLES:
        raise SimulationError(f"{len(folders)} sample folders under {out}, expected {SAMPLES}")
    names = FIGURES + model.printed_names()
    samples = [figures(folder, names, log="command.log") | {"run": folder.name} for folder in folders]
    try:
        terms = model.term_sigmas([model.from_printed(sample) for sample in samples])
    except ValueError as error:
        raise SimulationError(f"sample parameters: {error}") from None
    return {
        "corner": SIGMA_CORNER,
        "netlist": note,
        "samples": samples,
        "model_sigma_over_mean_pct": 100 * model.sigma_over_mean([s["freq_model_mhz"] for s in samples]),
        "transistor_sigma_over_mean_pct": 100 * model.sigma_over_mean([s["freq_transistors_mhz"] for s in samples]),
        "worst_error_pct": max(s["error_pct"] for s in samples),
        "term_sigma_pct": terms,
    }


def stored_parameters(stored):
    """Parameters from their form in the records."""
    ramps = [model.Ramp(**stored[f"ramp_{side}"]) for side in ("a", "b")]
    return model.Parameters(stored["v_d"], stored["v_r"], stored["r"], *ramps)


def print_tables(records):
    for record in records["corners"]:
        print(f"\n{record['corner']}, code {record['code']} (model, {records['netlist']})\n")
        print("| temp (C) | " + " | ".join(f"{vdd:g} V (MHz)" for vdd in SUPPLIES) + " |")
        print("|---" * (len(SUPPLIES) + 1) + "|")
        by_point = {(point["vdd"], point["temp"]): point for point in record["points"]}
        for temp in TEMPS:
            print(f"| {temp} | " + " | ".join(f"{by_point[(vdd, temp)]['freq_mhz']:.4f}" for vdd in SUPPLIES) + " |")
        print("\nshares of the change from 1.8 V and 27 C, in percent\n")
        terms = list(model.TERMS) + ["interaction"]
        print("| point | " + " | ".join(terms) + " |")
        print("|---" * (len(terms) + 1) + "|")
        reference = stored_parameters(by_point[TRIM_POINT]["parameters"])
        for vdd, temp in [(1.6, -40), (1.95, -40), (1.6, 105), (1.95, 105)]:
            shares = model.term_shares(reference, stored_parameters(by_point[(vdd, temp)]["parameters"]))
            print(f"| {vdd:g} V {temp} C | " + " | ".join(f"{shares[term]:+.2f}" for term in terms) + " |")
    sigma = records["sigma"]
    print(f"\nmismatch at {sigma['corner']}, {SAMPLES} samples, code 16 ({sigma['netlist']}): "
          f"model sigma/mean {sigma['model_sigma_over_mean_pct']:.3f}%, transistors "
          f"{sigma['transistor_sigma_over_mean_pct']:.3f}%, worst model error {sigma['worst_error_pct']:.3f}%")
    print("\n| term | sigma over mean alone (%) |\n|---|---|")
    for term, value in sigma["term_sigma_pct"].items():
        print(f"| {term} | {value:.3f} |")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--only", choices=["corners", "sigma"],
                        help="run one stage and keep the other's last result")
    parser.add_argument("--sigma-again", action="store_true",
                        help="read the mismatch samples of the last run again instead of running them")
    arguments = parser.parse_args()
    FOLDER.mkdir(parents=True, exist_ok=True)
    corners_path = FOLDER / "corners.json"
    sigma_path = FOLDER / "sigma.json"

    # each stage keeps its own file, so a failure in one leaves the other's result
    if arguments.only != "sigma":
        made_at = provenance()
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            files = list(pool.map(lambda corner: corner_files(corner, 1), CORNERS))
            corners = list(pool.map(lambda item: corner_record(item[0], *item[1][:2]), zip(CORNERS, files)))
        corners_path.write_text(json.dumps({
            "made_at": made_at,
            "netlist": files[0][3],
            "code_16": {corner: found for corner, (_, _, found, _) in zip(CORNERS, files)},
            "corners": corners,
        }, indent=1) + "\n")
    if arguments.only != "corners":
        sigma = sigma_record(arguments.jobs, rerun=not arguments.sigma_again)
        sigma["made_at"] = provenance()
        sigma_path.write_text(json.dumps(sigma, indent=1) + "\n")

    for path in (corners_path, sigma_path):
        if not path.is_file():
            raise SimulationError(f"no {path}, run that stage first")
    records = json.loads(corners_path.read_text())
    records["sigma"] = json.loads(sigma_path.read_text())
    path = FOLDER / "records.json"
    path.write_text(json.dumps(records, indent=1) + "\n")
    print_tables(records)
    print(f"\nwritten {path} (corners at {records['made_at']}, samples at {records['sigma']['made_at']})")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"model records failed: {error}", file=sys.stderr)
        sys.exit(1)
