import sys
from concurrent.futures import ThreadPoolExecutor

from sweep_tools import ROOT, figures, jobs_argument, provenance, run_folder, signoff_sim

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

# design targets of the plan, least margins in mV and the most start-up current in nA
TARGETS = {"tt": {}, "ss_cold": {name: 80 for name in MARGINS}, "ff_hot": {"margin_pair_mv": 100}}
CEILINGS = {corner: {"startup_na": 50} for corner in CORNERS}


def trimmed_code(corner):
    out = FOLDER / f"clock_{corner}"
    status, _ = signoff_sim(CONFIG, ["clock"], corner, out, 1, at=[("vdd", 1.8), ("temp", 27)], schematic=True)
    if status != 0:
        raise SimulationError(f"{corner}: clock search failed, exit {status}")
    code = figures(run_folder(out, "clock"), ["code"], "command.log")["code"]
    return trim.checked_code(code)


def margins_at(corner):
    code = trimmed_code(corner)
    out = FOLDER / f"margins_{corner}"
    status, _ = signoff_sim(CONFIG, ["margins"], corner, out, 1, at=[("code", code)], schematic=True)
    if status != 0:
        raise SimulationError(f"{corner}: margins bench failed at code {code}, exit {status}")
    return code, figures(run_folder(out, "margins"), MARGINS + CURRENTS)


def sleep_cells():
    out = FOLDER / f"sleep_cells_{SLEEP_CORNER}"
    status, _ = signoff_sim(CONFIG, ["sleep_cells"], SLEEP_CORNER, out, 1, schematic=True)
    if status != 0:
        raise SimulationError(f"{SLEEP_CORNER}: sleep_cells bench failed, exit {status}")
    return figures(run_folder(out, "sleep_cells"), SLEEP)


def main():
    jobs = jobs_argument()
    source = provenance()

    results, failures = {}, []
    sleep = None
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(CORNERS) + 1))) as pool:
        running = {corner: pool.submit(margins_at, corner) for corner in CORNERS}
        sleeping = pool.submit(sleep_cells)
        for corner, future in running.items():
            try:
                results[corner] = future.result()
            except SimulationError as error:
                failures.append(str(error))
        try:
            sleep = sleeping.result()
        except SimulationError as error:
            failures.append(str(error))

    lines = [f"Saturation margins and branch currents at the trimmed code, schematic, {source}.", "",
             "| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    lines.append("| code chosen at 1.8 V, 27 °C | "
                 + " | ".join(str(results[corner][0]) if corner in results else "failed" for corner in CORNERS) + " |")
    missed = []
    for name in MARGINS + CURRENTS:
        cells = []
        for corner in CORNERS:
            if corner not in results:
                cells.append("failed")
                continue
            value = results[corner][1][name]
            target = TARGETS[corner].get(name)
            ceiling = CEILINGS[corner].get(name)
            if ceiling is not None:
                met = "met" if value <= ceiling else "missed"
                cells.append(f"{value:.3f} (target at most {ceiling}, {met})")
                if value > ceiling:
                    missed.append(f"{corner} {name} {value:.3f} over {ceiling}")
            elif target is None:
                cells.append(f"{value:.1f}")
            elif value >= target:
                cells.append(f"{value:.1f} (target {target}, met)")
            else:
                cells.append(f"{value:.1f} (target {target}, missed)")
                missed.append(f"{corner} {name} {value:.1f} mV under {target} mV")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")

    lines += ["", f"Power-down current of each cell at {SLEEP_CORNER}, code 16, schematic (comp_a is one comparator).", "",
              "| Figure | nA |", "|---|---|"]
    lines += [f"| {name} | {sleep[name]:.3f} |" if sleep else f"| {name} | failed |" for name in SLEEP]

    text = "\n".join(lines) + "\n"
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "margins.md").write_text(text)
    print(text, end="")
    print(f"written: {FOLDER / 'margins.md'}")

    if failures or missed:
        print("margins failed:\n  " + "\n  ".join(failures + missed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
