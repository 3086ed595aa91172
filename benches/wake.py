import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokwakeosc import measure, runner, search, stimulus, trim
from hokwakeosc.runner import SimulationError, read_wrdata

RTL = ROOT / "rtl" / "hko_wake.sv"
WAKE_LOGIC = ROOT / "benches" / "wake_logic.spice"
NAMES = ["en", "lf", "clk_raw", "clk_out", "clock_ok", "core_lf"]

# rst_n released, en rise, en-low pulse, end
T_RESET = 0.5e-6
T_ON = 1e-6
T_PULSE = 16e-6
PULSE_WIDTH = 50e-9
T_STOP = 30e-6

# wakes after a range flip: 1 MHz start, en low, lf high, en high, and back
# lf flips only once core_en has fallen, two clk_raw edges after en in either range
T_FLIP_OFF = 13e-6
T_FLIP_LF = 17e-6
T_FLIP_ON = 18e-6
T_BACK_OFF = 460e-6
T_BACK_LF = 545e-6
T_BACK_ON = 547e-6
T_FLIP_STOP = 563e-6

# range changes while running, each lf edge passed on at a clk_raw rise
T_INTO_SLOW = 14e-6
T_INTO_FAST = 400e-6
T_SWITCH_STOP = 462e-6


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


def pwl(vdd, steps):
    """PWL points of a 0/1 signal from (time, level) steps with 2 ns edges, low at t = 0."""
    points, level = ["0 0"], 0
    for time, following in steps:
        points += [f"{time:g} {level * vdd:g}", f"{time + 2e-9:g} {following * vdd:g}"]
        level = following
    return " ".join(points)


def wake_deck(header, netlist, vdd, code, code_lf, en_steps, lf_source):
    v = f"{vdd:g}"
    return f"""hokwakeosc wake-up with the logic in d_cosim
.include {header}
.include {netlist}
.include {stimulus.TOP}
.include {WAKE_LOGIC}
.param code={trim.checked_code(code)} code_lf={trim.checked_code(code_lf)}
.include {stimulus.OSCILLATOR}

* trap rather than the header's gear, which stalls where a power-down takes vd through the
* diode model's 0.1 V sidewall charge step (doc/failures.md)
.option method=trap

vrst rst_n 0 pwl(0 0 {T_RESET:g} 0 {T_RESET + 2e-9:g} {v})
ven en 0 pwl({pwl(vdd, en_steps)})
{lf_source}

xlogic vdd 0 rst_n en lf clk_raw core_en core_lf clk_out clock_ok hko_wake_cosim
cout clk_out 0 20f

.save v(en) v(lf) v(clk_raw) v(clk_out) v(clock_ok) v(core_lf)
.end
"""


def lf_at_rises(vdd, request_steps):
    """lf from a request passed on by a flop at the next clk_raw rise, as a system clocked by clk_raw would."""
    return f"""vrequest request 0 pwl({pwl(vdd, request_steps)})
arequest [%vd(request 0) %vd(clk_raw 0)] [request_d clk_raw_d] request_in
.model request_in adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1p fall_delay=1p
aflop request_d clk_raw_d null null lf_d lf_b request_flop
.model request_flop d_dff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n
alf [lf_d] [%vd(lf_drive 0)] lf_out
.model lf_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=300p t_fall=300p
rlf lf_drive lf 1k"""


def simulate(session, bench, deck_text, stop, step):
    deck = bench.folder / "wake.cir"
    deck.write_text(deck_text)
    data = bench.folder / "wake.dat"
    data.unlink(missing_ok=True)
    session.step(f"source {deck.name}", f"tran {step} {stop:g}",
                 f"wrdata {data.name} " + " ".join(f"v({name})" for name in NAMES))
    return read_wrdata(data, NAMES)


def pulse_ratio(t, clk_out, vdd, period):
    try:
        return measure.narrowest_pulse_ratio(t, clk_out, vdd / 2, period)
    except ValueError as error:
        raise SimulationError(f"clk_out: {error}") from None


def ready_after(t, columns, vdd, after):
    """Time of the first clock_ok rise after the time after."""
    try:
        return measure.first_crossing(t, columns["clock_ok"], vdd / 2, "rise", after)
    except ValueError:
        raise SimulationError(f"clock_ok does not rise after {after * 1e6:.2f} us") from None


def running_frequency(t, clk_raw, vdd, start, end, span):
    window = (t >= start) & (t <= end)
    return measure.clock_frequency(t[window], clk_raw[window], vdd, span.skip, span.periods)


def fast_wake(session, bench, notes):
    code = search.search_shared(session, bench, notes)
    t, columns = simulate(session, bench, wake_deck(
        bench.header, bench.netlist, bench.vdd, code, 16,
        [(T_ON, 1), (T_PULSE, 0), (T_PULSE + PULSE_WIDTH, 1)], "vlf lf 0 0"), T_STOP, "2n")
    ready, rewake = measure.wake_times(t, columns["en"], columns["clock_ok"], bench.vdd)

    # clk_raw period from the running stretch before the pulse
    running = t < T_PULSE
    freq = measure.clock_frequency(t[running], columns["clk_raw"][running], bench.vdd)
    ratio = pulse_ratio(t, columns["clk_out"], bench.vdd, 1 / freq)
    clean, settled = measure.clean_cycles(t, columns["clk_raw"], columns["clock_ok"], bench.vdd, T_PULSE)
    notes.write(f"code {code} at {bench.vdd:g} V and {bench.temp:g} C: {freq / 1e6:.5f} MHz\n")
    return {"code": code, "freq_mhz": f"{freq / 1e6:.6f}", "ready_us": f"{ready * 1e6:.4f}",
            "rewake_us": f"{rewake * 1e6:.4f}", "pulse_ratio": f"{ratio:.4f}",
            "clean_cycles": clean, "settled_ns": f"{settled * 1e9:.2f}"}


def codes(session, bench, notes):
    code = search.search_shared(session, bench, notes)
    code_lf = search.search_shared(session, bench, notes, stimulus.SLOW)
    return code, code_lf


def flipped_wakes(session, bench, notes):
    """A 1 MHz start, en low, lf high, en high, then en low, lf low, en high."""
    code, code_lf = codes(session, bench, notes)
    en = [(T_ON, 1), (T_FLIP_OFF, 0), (T_FLIP_ON, 1), (T_BACK_OFF, 0), (T_BACK_ON, 1)]
    lf = f"vlf lf 0 pwl({pwl(bench.vdd, [(T_FLIP_LF, 1), (T_BACK_LF, 0)])})"
    t, columns = simulate(session, bench, wake_deck(
        bench.header, bench.netlist, bench.vdd, code, code_lf, en, lf), T_FLIP_STOP, "20n")
    vdd, half = bench.vdd, bench.vdd / 2

    # each wake is a cold start in its own range
    for moment, expected in ((T_FLIP_ON, 1), (T_BACK_ON, 0)):
        level = np.interp(moment, t, columns["core_lf"])
        if (level > half) != bool(expected):
            raise SimulationError(f"core_lf is {level:.3f} V at the en rise of {moment * 1e6:g} us")

    ready = ready_after(t, columns, vdd, T_FLIP_ON)
    back = ready_after(t, columns, vdd, T_BACK_ON)
    if ready > T_BACK_OFF:
        raise SimulationError("clock_ok does not rise before en falls again")
    freq = running_frequency(t, columns["clk_raw"], vdd, T_FLIP_ON, T_BACK_OFF, stimulus.SLOW)
    slow = t < T_BACK_OFF
    ratio = pulse_ratio(t[slow & (t > T_FLIP_ON)], columns["clk_out"][slow & (t > T_FLIP_ON)], vdd, 1 / freq)
    clean, settled = measure.clean_cycles_before(t, columns["clk_raw"], vdd, ready, T_BACK_OFF, T_FLIP_ON)
    notes.write(f"codes {code} and {code_lf} at {vdd:g} V and {bench.temp:g} C: {freq / 1e3:.4f} kHz\n")
    return {"code": code, "code_lf": code_lf, "freq_khz": f"{freq / 1e3:.5f}",
            "ready_us": f"{(ready - T_FLIP_ON) * 1e6:.3f}", "clean_cycles": clean,
            "settled_us": f"{settled * 1e6:.4f}", "pulse_ratio": f"{ratio:.4f}",
            "back_ready_us": f"{(back - T_BACK_ON) * 1e6:.4f}"}


def switches(session, bench, notes):
    """A 1 MHz start, then the range changed each way while running."""
    code, code_lf = codes(session, bench, notes)
    lf = lf_at_rises(bench.vdd, [(T_INTO_SLOW, 1), (T_INTO_FAST, 0)])
    t, columns = simulate(session, bench, wake_deck(
        bench.header, bench.netlist, bench.vdd, code, code_lf, [(T_ON, 1)], lf), T_SWITCH_STOP, "20n")
    vdd, half = bench.vdd, bench.vdd / 2
    clk_raw = columns["clk_raw"]

    fast = running_frequency(t, clk_raw, vdd, T_ON, T_INTO_SLOW, stimulus.FAST)
    figures = {"code": code, "code_lf": code_lf}
    into = ((T_INTO_SLOW, "rise", "slow", 1 / fast, T_INTO_FAST),
            (T_INTO_FAST, "fall", "fast", None, T_SWITCH_STOP))
    narrowest = []
    for moment, edge, name, old_period, end in into:
        try:
            change, handoff = measure.delay_after(t, columns["lf"], columns["core_lf"], half, edge, moment)
        except ValueError as error:
            raise SimulationError(f"range change into {name}: {error}") from None
        if old_period is None:
            old_period = 1 / running_frequency(t, clk_raw, vdd, T_INTO_SLOW + handoff, change, stimulus.SLOW)
        moved = change + handoff
        ready = ready_after(t, columns, vdd, moved)
        if ready > end:
            raise SimulationError(f"clock_ok does not return after the change into {name}")
        clean, settled = measure.clean_cycles_before(t, clk_raw, vdd, ready, end, moved)
        figures[f"{name}_handoff_periods"] = f"{handoff / old_period:.4f}"
        figures[f"{name}_ready_us"] = f"{(ready - moved) * 1e6:.4f}"
        figures[f"{name}_clean_cycles"] = clean
        if name == "slow":
            figures["slow_settled_us"] = f"{settled * 1e6:.4f}"
        narrowest.append(settled)

    # every clk_out pulse against the shorter of the two periods
    figures["pulse_ratio"] = f"{pulse_ratio(t, columns['clk_out'], vdd, min(narrowest)):.4f}"
    notes.write(f"codes {code} and {code_lf} at {vdd:g} V and {bench.temp:g} C: {fast / 1e6:.5f} MHz\n")
    return figures


SCENARIOS = {"hf": fast_wake, "lf": flipped_wakes, "switch": switches}


def main(bench, scenario):
    build_logic(bench.folder)
    with open(bench.folder / "wake.txt", "w") as notes, \
            runner.Session(bench.folder, bench.folder / "wake.log") as session:
        figures = scenario(session, bench, notes)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    name = sys.argv[1] if len(sys.argv) > 1 else "hf"
    if name not in SCENARIOS:
        print(f"unknown wake scenario {name!r}, expected one of {', '.join(SCENARIOS)}", file=sys.stderr)
        sys.exit(2)
    runner.run_command("wake", lambda bench: main(bench, SCENARIOS[name]))
