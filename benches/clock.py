import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hokwakeosc import measure, runner, search, stimulus


def main(bench, span):
    with open(bench.folder / "clock.txt", "w") as notes, \
            runner.Session(bench.folder, bench.folder / "clock.log") as session:
        code = search.search(session, bench, notes, span)

        # row's point
        deck = bench.folder / "clock.cir"
        deck.write_text(stimulus.oscillator_deck(bench.header, bench.netlist, bench.vdd, span))
        session.step(f"source {deck.name}")
        freq = search.run_code(session, bench.folder, code, bench.vdd, "clock", span)
        notes.write(f"{span.name} code {code} at {bench.vdd:g} V and {bench.temp:g} C: {freq / 1e3:.4f} kHz\n")

    print(f"code = {code}")
    if span is stimulus.FAST:
        print(f"freq_mhz = {freq / 1e6:.6f}")
    else:
        print(f"freq_khz = {freq / 1e3:.5f}")
    print(f"error_pct = {measure.error_pct(freq, span.target):.4f}")


if __name__ == "__main__":
    span = stimulus.range_named(sys.argv[1] if len(sys.argv) > 1 else "hf")
    runner.run_command("clock", lambda bench: main(bench, span))
