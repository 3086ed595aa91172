import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hokwakeosc import measure, runner, stimulus, trim
from hokwakeosc.runner import SimulationError, read_wrdata

# four ngspice sessions of one thread each, so that the 32 runs fit in CI's time
WORKERS = 4
T_ON = 1e-6

# period from rising edges 3 to 6
FIRST_RISE = 3
LAST_RISE = 6


def stop_time(code):
    """End of a code's run, about two periods after the sixth edge expected at tt.

    A code that runs much slower loses its edge, and the run fails.
    """
    return T_ON + LAST_RISE * 1.1e-6 * 1.0195 ** (16 - code)


def run_codes(bench, worker, codes):
    folder = bench.folder / f"worker_{worker}"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "trim.cir"
    deck.write_text(stimulus.oscillator_deck(bench.header, bench.netlist, bench.vdd))
    freqs = {}
    with runner.Session(folder, folder / "trim.log") as session:
        session.step(f"source {deck.name}")
        for code in codes:
            data = folder / f"code_{code}.dat"
            data.unlink(missing_ok=True)
            session.step(*stimulus.trim_commands(code, bench.vdd), f"tran 2n {stop_time(code):.4g}",
                         f"wrdata {data.name} v(clk_raw)", "destroy all")
            t, columns = read_wrdata(data, ["clk_raw"])
            try:
                freqs[code] = measure.rise_frequency(t, columns["clk_raw"], bench.vdd, FIRST_RISE, LAST_RISE)
            except SimulationError as error:
                raise SimulationError(f"code {code}: {error}") from None
    return freqs


def main(bench):
    codes = list(range(trim.LOWEST, trim.HIGHEST + 1))
    shares = [codes[worker::WORKERS] for worker in range(WORKERS)]
    freqs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for result in pool.map(lambda args: run_codes(bench, *args), enumerate(shares)):
            freqs.update(result)

    ordered = [freqs[code] for code in codes]
    figures = trim.range_figures(ordered)
    for code, freq in zip(codes, ordered):
        print(f"freq_mhz_{code:02d} = {freq / 1e6:.10g}")
    print(f"freq16_mhz = {figures['freq16'] / 1e6:.10g}")
    print(f"up_pct = {figures['up_pct']:.10g}")
    print(f"down_pct = {figures['down_pct']:.10g}")
    print(f"step_pct = {figures['step_pct']:.10g}")


if __name__ == "__main__":
    runner.run_command("trim", main)
