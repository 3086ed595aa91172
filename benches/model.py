import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hokwakeosc import blocks, model, runner, search, stimulus
from hokwakeosc.runner import SimulationError

CODE = 16

# branch current read at rtop against V_R / R from the resistor alone
CURRENT_TOLERANCE = 0.005


def main(bench):
    (bench.folder / ".spiceinit").write_text("set num_threads=1\n")
    with runner.Session(bench.folder, bench.folder / "model.log") as session:
        session.step("set numdgt=12")
        parameters, branch = blocks.run_blocks(session, bench.folder, bench.header, bench.netlist,
                                               bench.vdd, CODE)
        if abs(branch / model.current(parameters) - 1) > CURRENT_TOLERANCE:
            raise SimulationError(
                f"branch current {branch:g} A against V_R / R = {model.current(parameters):g} A")
        f_model = model.frequency(parameters)

        # whole oscillator at the same corner and code
        deck = bench.folder / "oscillator.cir"
        deck.write_text(stimulus.oscillator_deck(bench.header, bench.netlist, bench.vdd))
        session.step(f"source {deck.name}")
        f_transistors = search.run_code(session, bench.folder, CODE, bench.vdd, "oscillator")

    print(f"code = {CODE}")
    print(f"v_d_v = {parameters.v_d:.6f}")
    print(f"v_r_v = {parameters.v_r:.6f}")
    print(f"r_kohm = {parameters.r / 1e3:.4f}")
    print(f"current_ua = {model.current(parameters) * 1e6:.5f}")
    for side in ("a", "b"):
        ramp = getattr(parameters, f"ramp_{side}")
        print(f"c_per_a_{side}_pf = {ramp.capacitance_per_gain * 1e12:.5f}")
        print(f"slope_{side}_v_per_us = {model.slope(parameters, ramp) * 1e-6:.5f}")
        print(f"v_0_{side}_mv = {ramp.v_0 * 1e3:.3f}")
        print(f"v_os_{side}_mv = {ramp.v_os * 1e3:.3f}")
        print(f"t_comparator_{side}_ns = {ramp.t_comparator * 1e9:.3f}")
        print(f"t_latch_{side}_ns = {ramp.t_latch * 1e9:.3f}")
    print(f"freq_model_mhz = {f_model / 1e6:.6f}")
    print(f"freq_transistors_mhz = {f_transistors / 1e6:.6f}")
    print(f"error_pct = {model.error_pct(f_model, f_transistors):.4f}")


if __name__ == "__main__":
    runner.run_command("model", main)
