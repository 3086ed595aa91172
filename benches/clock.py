import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hokwakeosc import measure, runner, search, stimulus


def main(bench):
    with open(bench.folder / "clock.txt", "w") as notes, \
            runner.Session(bench.folder, bench.folder / "clock.log") as session:
        code = search.search(session, bench, notes)

        # row's point
        deck = bench.folder / "clock.cir"
        deck.write_text(stimulus.oscillator_deck(bench.header, bench.netlist, bench.vdd))
        session.step(f"source {deck.name}")
        freq = search.run_code(session, bench.folder, code, bench.vdd, "clock")
        notes.write(f"code {code} at {bench.vdd:g} V and {bench.temp:g} C: {freq / 1e6:.5f} MHz\n")

    print(f"code = {code}")
    print(f"freq_mhz = {freq / 1e6:.6f}")
    print(f"error_pct = {measure.error_pct(freq):.4f}")


if __name__ == "__main__":
    runner.run_command("clock", main)
