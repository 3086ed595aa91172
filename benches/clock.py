import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hokwakeosc import measure, runner, search, stimulus

# the 32.768 khz row's points, all run after one trim search
SUPPLIES = (1.6, 1.95)
TEMPERATURES = (-40, 27, 105)


def point_frequency(session, bench, span, code, vdd, temp, label):
    header = bench.folder / f"{label}_header.spice"
    header.write_text(runner.header_at(bench.header.read_text(), vdd, temp))
    deck = bench.folder / f"{label}.cir"
    deck.write_text(stimulus.oscillator_deck(header, bench.netlist, vdd, span))
    session.step(f"source {deck.name}")
    freq = search.run_code(session, bench.folder, code, vdd, label, span)
    session.step("remcirc")
    return freq


def main(bench, span):
    with open(bench.folder / "clock.txt", "w") as notes, \
            runner.Session(bench.folder, bench.folder / "clock.log") as session:
        code = search.search_shared(session, bench, notes, span)

        # the 1 mhz row's point comes from signoff, each 32.768 khz point is run here
        if span is stimulus.FAST:
            points = [(bench.vdd, bench.temp)]
        else:
            points = [(vdd, temp) for temp in TEMPERATURES for vdd in SUPPLIES]
        errors = {}
        for vdd, temp in points:
            label = f"clock_{vdd:g}V_{temp:g}C"
            freq = point_frequency(session, bench, span, code, vdd, temp, label)
            errors[(vdd, temp)] = (freq, measure.error_pct(freq, span.target))
            notes.write(f"{span.name} code {code} at {vdd:g} V and {temp:g} C: {freq / 1e3:.4f} kHz\n")

    print(f"code = {code}")
    if span is stimulus.FAST:
        freq, error = errors[points[0]]
        print(f"freq_mhz = {freq / 1e6:.6f}")
        print(f"error_pct = {error:.4f}")
        return
    for (vdd, temp), (freq, error) in errors.items():
        name = f"{vdd:g}v_{temp:g}c".replace(".", "p").replace("-", "m")
        print(f"freq_khz_{name} = {freq / 1e3:.5f}")
        print(f"error_pct_{name} = {error:.4f}")
    print(f"error_pct = {measure.worst([error for _, error in errors.values()]):.4f}")


if __name__ == "__main__":
    span = stimulus.range_named(sys.argv[1] if len(sys.argv) > 1 else "hf")
    runner.run_command("clock", lambda bench: main(bench, span))
