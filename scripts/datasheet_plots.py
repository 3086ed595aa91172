import argparse
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

from hokwakeosc import datasheet
from hokwakeosc.runner import SimulationError

RUN = "build/signoff/hokwakeosc"
RECORDS = "build/records/model/records.json"
OUT = "doc"
WIDTH = 7.2
DPI = 110
MAX_BYTES = 300_000
COLOURS = ("C0", "C1", "C2")
PLOTS = ("temperature", "supply", "trim", "wake")

plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7, "lines.linewidth": 1.2})


def run_label(run, bench_folders):
    """Which run made a bench's figures, and on what netlist."""
    commit, changed = datasheet.run_commit(run)
    kinds = {datasheet.netlist_kind(folder / "cells.spice") for folder in bench_folders}
    if len(kinds) != 1:
        raise SimulationError(f"the runs of one bench mix netlists: {sorted(kinds)}")
    if changed:
        print(f"warning: inputs changed since the run: {', '.join(changed)}", file=sys.stderr)
        where = f"work tree at {commit}, since changed in {', '.join(changed)}"
    else:
        where = f"commit {commit}"
    return f"whole run of make check ({where}), {kinds.pop()}"


def save(figure, path, footer):
    lines = [wrapped for line in footer.split("\n") for wrapped in textwrap.wrap(line, 170)]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.35", ha="left", va="bottom")
    metadata = {"Software": "scripts/datasheet_plots.py", "Description": footer}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise SimulationError(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path} ({size / 1000:.0f} kB)")


def limit_bands(axes):
    axes.axhspan(0.95, 1.05, color="0.93", zorder=0)
    for level in (0.98, 1.02):
        axes.axhline(level, color="0.6", linestyle=":", linewidth=0.8, zorder=0)


def corner_title(corner, run_code, model_code):
    if run_code == model_code:
        return f"{corner}, code {run_code}"
    return f"{corner}, code {run_code} (model {model_code})"


def sweep_figure(points, model, model_codes, along, path, footer):
    """Frequency over temperature (along = "temp") or supply (along = "vdd"), a panel a corner."""
    across = "vdd" if along == "temp" else "temp"
    model_steps = datasheet.MODEL_TEMPS if along == "temp" else datasheet.MODEL_SUPPLIES
    curves = datasheet.MODEL_SUPPLIES if along == "temp" else datasheet.CLOCK_TEMPS
    unit = {"vdd": "V", "temp": "°C"}

    figure, panels = plt.subplots(1, 3, figsize=(WIDTH, 2.9), sharey=True)
    for axes, corner in zip(panels, datasheet.CORNERS):
        limit_bands(axes)
        measured = [point for point in points if point.corner == corner]
        for colour, level in zip(COLOURS, curves):
            key = (lambda step: (level, step)) if along == "temp" else (lambda step: (step, level))
            axes.plot(model_steps, [model[corner][key(step)] for step in model_steps], color=colour,
                      label=f"model, {level:g} {unit[across]}")
            chosen = sorted((point for point in measured if getattr(point, across) == level),
                            key=lambda point: getattr(point, along))
            axes.plot([getattr(point, along) for point in chosen], [point.freq_mhz for point in chosen],
                      "o", color=colour, markersize=4, markerfacecolor="none")
        axes.set_title(corner_title(corner, measured[0].code, model_codes[corner]))
        axes.set_xlabel("temperature (°C)" if along == "temp" else "supply (V)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("frequency (MHz)")
    handles, labels = panels[0].get_legend_handles_labels()
    handles.append(Line2D([], [], marker="o", linestyle="none", color="0.3", markersize=4, markerfacecolor="none"))
    labels.append("transistors, same colours")
    figure.legend(handles, labels, loc="lower center", ncol=len(labels), bbox_to_anchor=(0.5, 0.06),
                  frameon=False)
    figure.subplots_adjust(left=0.08, right=0.99, top=0.91, bottom=0.34, wspace=0.08)
    save(figure, path, footer)


def trim_figure(freqs, path, footer):
    codes = list(range(len(freqs)))
    steps = [(upper / lower - 1) * 100 for lower, upper in zip(freqs, freqs[1:])]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH, 3.6), sharex=True,
                                         gridspec_kw={"height_ratios": [2.2, 1]})
    top.plot(codes, freqs, "o-", markersize=3)
    top.axhline(1.0, color="0.6", linestyle=":", linewidth=0.8)
    top.axvline(16, color="0.6", linestyle=":", linewidth=0.8)
    top.set_ylabel("frequency (MHz)")
    top.set_title(f"tt, 1.8 V, 27 °C: {freqs[16]:.4f} MHz at code 16, "
                  f"+{(freqs[-1] / freqs[16] - 1) * 100:.1f} % and -{(1 - freqs[0] / freqs[16]) * 100:.1f} %")
    top.grid(True, linewidth=0.3)

    bottom.bar([code + 0.5 for code in codes[:-1]], steps, width=0.6, color="C0")
    bottom.axhline(2.0, color="C3", linestyle="--", linewidth=0.8)
    bottom.set_ylim(0, 2.4)
    bottom.set_ylabel("step (%)")
    bottom.set_xlabel("trim code")
    bottom.set_xticks(range(0, len(freqs), 4))
    bottom.grid(True, axis="y", linewidth=0.3)
    figure.subplots_adjust(left=0.09, right=0.99, top=0.93, bottom=0.17, hspace=0.12)
    save(figure, path, footer)


def wake_figure(wake, path, footer):
    on, pulse, back = (edge * 1e6 for edge in wake.en_edges)
    time_us = wake.t * 1e6
    figure, panels = plt.subplots(len(datasheet.WAKE_COLUMNS), 1, figsize=(WIDTH, 3.6), sharex=True)
    for axes, name in zip(panels, datasheet.WAKE_COLUMNS):
        axes.plot(time_us, wake.columns[name], color="C0", linewidth=0.6)
        axes.set_ylabel(name, rotation=0, ha="right", va="center")
        axes.set_yticks([])
        axes.set_ylim(-0.3, 2.2)
        for edge in (on + wake.ready_us, back + wake.rewake_us):
            axes.axvline(edge, color="C3", linestyle=":", linewidth=0.8)
        for side in ("top", "right"):
            axes.spines[side].set_visible(False)

    panels[0].annotate(f"en low for {(back - pulse) * 1e3:.0f} ns", xy=(pulse, 0.9), xytext=(pulse + 1.5, 1.0),
                       arrowprops={"arrowstyle": "->", "linewidth": 0.6}, va="center")
    panels[-1].text(on + wake.ready_us - 0.3, 1.0, f"{wake.ready_us:.2f} µs after en", ha="right", va="center")
    panels[-1].text(back + wake.rewake_us - 0.3, 1.0, f"{wake.rewake_us:.2f} µs after en returns",
                    ha="right", va="center")
    panels[-1].set_xlabel("time (µs)")
    panels[-1].set_xlim(0, time_us[-1])
    panels[0].set_title(f"tt, 1.8 V, 27 °C, code {wake.code}")
    figure.subplots_adjust(left=0.11, right=0.99, top=0.93, bottom=0.17, hspace=0.15)
    save(figure, path, footer)


def print_tables(points, freqs):
    """The datasheet's trim and clock tables, as Markdown, from the same run as the plots."""
    half = len(freqs) // 2
    print("\n| Code | t[4:0] | MHz | Code | t[4:0] | MHz |\n|---|---|---|---|---|---|")
    for code in range(half):
        cells = [f"{each} | {each:05b} | {freqs[each]:.4f}" for each in (code, code + half)]
        print(f"| {cells[0]} | {cells[1]} |")

    codes = {point.corner: point.code for point in points}
    print("\n| Point | " + " | ".join(f"{corner}, code {codes[corner]}" for corner in datasheet.CORNERS)
          + " |\n|---" * 1 + "|---" * len(datasheet.CORNERS) + "|")
    by_key = {(point.corner, point.vdd, point.temp): point for point in points}
    for temp in datasheet.CLOCK_TEMPS:
        for vdd in datasheet.CLOCK_SUPPLIES:
            values = [by_key[(corner, vdd, temp)].freq_mhz for corner in datasheet.CORNERS]
            print(f"| {vdd:g} V, {temp} °C | " + " | ".join(f"{value:.4f} ({(value - 1) * 100:+.2f} %)"
                                                          for value in values) + " |")


def model_label(run, records):
    """Label of the model records, which must be of the same circuit as the whole run."""
    provenance, model, codes = datasheet.read_model_records(records)
    commit = datasheet.records_commit(provenance["made_at"])
    run_at, _ = datasheet.run_commit(run)
    if not datasheet.same_design(run_at, commit, ROOT):
        raise SimulationError(f"the model records ({commit}) and the whole run ({run_at}) are of different circuits")
    label = (f"model: make model-records ({provenance['made_at']}), "
             f"{datasheet.model_netlist_kind(provenance['netlist'])}")
    return model, codes, label


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a whole run and the model records.")
    parser.add_argument("run", nargs="?", default=RUN, help=f"the whole run's folder (default {RUN})")
    parser.add_argument("--records", default=RECORDS, help=f"model records (default {RECORDS})")
    parser.add_argument("--out", default=OUT, help=f"folder for the PNGs (default {OUT})")
    parser.add_argument("--plots", default=",".join(PLOTS),
                        help=f"comma-separated plots to draw, from {', '.join(PLOTS)} (default all)")
    arguments = parser.parse_args()
    run, out = Path(arguments.run), Path(arguments.out)
    spec = run / "spec"
    chosen = [name.strip() for name in arguments.plots.split(",") if name.strip()]
    unknown = sorted(set(chosen) - set(PLOTS))
    if unknown or not chosen:
        raise SimulationError(f"unknown plots {unknown}, choose from {', '.join(PLOTS)}")

    # every source of the chosen plots read before anything is drawn
    points = datasheet.read_clock_points(run)
    freqs = datasheet.read_trim_log(spec / "trim" / "tt" / "command.log")
    drawings = []
    if "temperature" in chosen or "supply" in chosen:
        model, codes, label = model_label(run, arguments.records)
        clock_label = run_label(run, sorted(path for path in (spec / "clock").iterdir() if path.is_dir()))
        footer = f"{label}\ntransistors: clock bench, {clock_label}"
        for name, along in (("temperature", "temp"), ("supply", "vdd")):
            if name in chosen:
                drawings.append((sweep_figure, (points, model, codes, along), name, footer))
    if "trim" in chosen:
        drawings.append((trim_figure, (freqs,), "trim", f"trim bench at tt, {run_label(run, [spec / 'trim' / 'tt'])}"))
    if "wake" in chosen:
        wake = datasheet.read_wake(spec / "wake" / "tt")
        drawings.append((wake_figure, (wake,), "wake", f"wake bench at tt, {run_label(run, [spec / 'wake' / 'tt'])}"))

    out.mkdir(parents=True, exist_ok=True)
    for draw, inputs, name, footer in drawings:
        draw(*inputs, out / f"datasheet_{name}.png", footer)
    print_tables(points, freqs)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        sys.exit(1)
