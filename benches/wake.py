import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokwakeosc import measure, runner, search, stimulus, trim
from hokwakeosc.runner import SimulationError, read_wrdata

RTL = ROOT / "rtl" / "hko_wake.sv"
WAKE_LOGIC = ROOT / "benches" / "wake_logic.spice"

# rst_n released, en rise, en-low pulse, end
T_RESET = 0.5e-6
T_ON = 1e-6
T_PULSE = 16e-6
PULSE_WIDTH = 50e-9
T_STOP = 30e-6


def build_logic(folder):
    """Compile the wake-up logic where d_cosim looks for it, the run folder's build/rtl."""
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise SimulationError("iverilog not found on PATH")
    target = folder / "build" / "rtl" / "hko_wake.vvp"
    target.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(
        [compiler, "-g2012", "-o", str(target), str(RTL)], capture_output=True, text=True
    )
    if result.returncode != 0 or not target.is_file():
        raise SimulationError(f"iverilog failed:\n{result.stdout}{result.stderr}")


def wake_deck(header, netlist, vdd, code):
    v = f"{vdd:g}"
    return f"""hokwakeosc wake-up with the logic in d_cosim
.include {header}
.include {netlist}
.include {stimulus.TOP}
.include {WAKE_LOGIC}
.param code={trim.checked_code(code)}
.include {stimulus.OSCILLATOR}

vrst rst_n 0 pwl(0 0 {T_RESET:g} 0 {T_RESET + 2e-9:g} {v})
ven en 0 pwl(0 0 {T_ON:g} 0 {T_ON + 2e-9:g} {v} {T_PULSE:g} {v} {T_PULSE + 2e-9:g} 0
+ {T_PULSE + PULSE_WIDTH:g} 0 {T_PULSE + PULSE_WIDTH + 2e-9:g} {v})

xlogic vdd 0 rst_n en clk_raw core_en clk_out clock_ok hko_wake_cosim
cout clk_out 0 20f

.save v(en) v(clk_raw) v(clk_out) v(clock_ok) v(core_en)
.end
"""


def main(bench):
    build_logic(bench.folder)
    with open(bench.folder / "wake.txt", "w") as notes, \
            runner.Session(bench.folder, bench.folder / "wake.log") as session:
        code = search.search(session, bench, notes)

        # row's point
        deck = bench.folder / "wake.cir"
        deck.write_text(wake_deck(bench.header, bench.netlist, bench.vdd, code))
        data = bench.folder / "wake.dat"
        session.step(f"source {deck.name}", f"tran 2n {T_STOP:g}",
                     f"wrdata {data.name} v(en) v(clk_raw) v(clk_out) v(clock_ok)")

        names = ["en", "clk_raw", "clk_out", "clock_ok"]
        t, columns = read_wrdata(data, names)
        ready, rewake = measure.wake_times(t, columns["en"], columns["clock_ok"], bench.vdd)

        # clk_raw period from the running stretch before the pulse
        running = t < T_PULSE
        freq = measure.clock_frequency(t[running], columns["clk_raw"][running], bench.vdd)
        try:
            ratio = measure.narrowest_pulse_ratio(t, columns["clk_out"], bench.vdd / 2, 1 / freq)
        except ValueError as error:
            raise SimulationError(f"clk_out: {error}") from None
        clean, settled = measure.clean_cycles(t, columns["clk_raw"], columns["clock_ok"], bench.vdd, T_PULSE)
        notes.write(f"code {code} at {bench.vdd:g} V and {bench.temp:g} C: {freq / 1e6:.5f} MHz\n")

    print(f"code = {code}")
    print(f"freq_mhz = {freq / 1e6:.6f}")
    print(f"ready_us = {ready * 1e6:.4f}")
    print(f"rewake_us = {rewake * 1e6:.4f}")
    print(f"pulse_ratio = {ratio:.4f}")
    print(f"clean_cycles = {clean}")
    print(f"settled_ns = {settled * 1e9:.2f}")


if __name__ == "__main__":
    runner.run_command("wake", main)
