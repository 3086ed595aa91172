import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hokwakeosc import measure, noise, runner
from hokwakeosc.runner import SimulationError, read_wrdata

# en rise, ramp a release, and 1.2 us for the ramp to trip
T_ENABLE = 1e-6
T_RELEASE = 5e-6
T_STOP = 6.2e-6
EDGE = 2e-9

SWEEP = "dec 20 1 10g"
BISECTIONS = 32
TRIP_WINDOW = 0.1
RESISTOR_TOLERANCE = 0.02

ESTIMATE_NOTE = (
    "jitter_pct is an estimate from .noise, because ngspice has no periodic noise analysis "
    "and its devices are silent in transient"
)

# timing resistor at code 16, and the latch as the comparators' load with its reset outputs
# left open, so that the bench drives rst_a and rst_b
CORE = """\
xcore vdd 0 core_en 0 enb rtop rst_a rst_b set_a set_b vd vg vbp vbp vcas ramp_a ramp_b hko_core
xrtim vdd 0 rtop 0 0 0 0 0 vdd 0 0 0 0 0 hko_rtim
xlatch vdd 0 core_en enb set_a set_b rst_a_open rst_b_open clk_raw hko_latch
cclk clk_raw 0 20f
"""

# .options sparse comes after the header so that it wins over any klu there, since KLU
# breaks .noise
SOLVER = ".options sparse"


def resistor_deck(header):
    return f"""hokwakeosc noise bench, res_high_po thermal noise against 4kTR
.include {header}
{SOLVER}
iin 0 out dc 0 ac 1
xr out 0 0 sky130_fd_pr__res_high_po w=1 l=69.0635
.end
"""


def released_deck(header, netlist, vdd):
    v = f"{vdd:g}"
    return f"""hokwakeosc noise bench, ramp a released from reset
.include {header}
.include {netlist}
{SOLVER}
vsupply vdd 0 {v}
ven en_drive 0 pwl(0 0 {T_ENABLE:g} 0 {T_ENABLE + EDGE:g} {v})
ren en_drive core_en 1k
vrst_a rst_a_drive 0 pwl(0 {v} {T_RELEASE:g} {v} {T_RELEASE + EDGE:g} 0)
rrst_a rst_a_drive rst_a 1k
vrst_b rst_b_drive 0 {v}
rrst_b rst_b_drive rst_b 1k
{CORE}
.save v(rst_a) v(ramp_a) v(set_a) v(vd) v(rtop) v(vbp) v(vg) v(vcas)
.end
"""


def held_deck(header, netlist, vdd, nodes):
    v = f"{vdd:g}"
    nodeset = " ".join(f"v({name})={value:.6g}" for name, value in nodes.items())
    return f"""hokwakeosc noise bench, ramp a held at its comparator's trip point
.include {header}
.include {netlist}
{SOLVER}
vsupply vdd 0 {v}
ven en_drive 0 {v}
ren en_drive core_en 1k
vrst_a rst_a_drive 0 0
rrst_a rst_a_drive rst_a 1k
vrst_b rst_b_drive 0 {v}
rrst_b rst_b_drive rst_b 1k
{CORE}
* each ramp is held through a noiseless 1 ohm, whose voltage is the ramp's current
vhold_a hold_a 0 dc 0 ac 1
rsense_a hold_a ramp_a 1 noisy=0
vhold_b hold_b 0 dc 0
rsense_b hold_b ramp_b 1 noisy=0

* the running reference, not the dead state of the self-biased loop
.nodeset {nodeset}
.end
"""


def check_resistor(session, bench):
    """Ratio of res_high_po's .noise density to sqrt(4kTR), R from the same run."""
    deck = bench.folder / "noise_resistor.cir"
    deck.write_text(resistor_deck(bench.header))
    values = session.step(
        f"source {deck.name}",
        "noise v(out) iin dec 1 1k 100k",
        "setplot previous",
        "let resistor_output = onoise_spectrum[0]",
        "let resistor_input = inoise_spectrum[0]",
        "print resistor_output resistor_input",
    )
    output, current = runner.require(values, ["resistor_output", "resistor_input"])
    ratio = output / noise.thermal_density(bench.temp, output / current)
    if abs(ratio - 1) > RESISTOR_TOLERANCE:
        raise SimulationError(f"res_high_po makes {ratio:.4f} of its 4kTR noise in .noise")
    return ratio


def run_released(session, bench):
    """Run ramp a from reset, and return its waveforms and the settled reference nodes."""
    deck = bench.folder / "noise_released.cir"
    deck.write_text(released_deck(bench.header, bench.netlist, bench.vdd))
    data = bench.folder / "noise_released.dat"
    data.unlink(missing_ok=True)
    settled = T_RELEASE - 0.1e-6
    names = ["vd", "rtop", "vbp", "vg", "vcas"]
    values = session.step(
        f"source {deck.name}",
        f"tran 1n {T_STOP:g}",
        *(f"meas tran settled_{name} find v({name}) at={settled:g}" for name in names),
        f"wrdata {data.name} v(rst_a) v(ramp_a) v(set_a)",
    )
    nodes = dict(zip(names, runner.require(values, [f"settled_{name}" for name in names])))
    t, columns = read_wrdata(data, ["rst_a", "ramp_a", "set_a"])
    return t, columns, nodes


def find_trip(session, vdd, vd):
    """Level of vhold_a that puts set_a at mid-rail, by bisection around vd."""
    def set_a_at(level):
        return runner.require(session.step(f"alter vhold_a dc={level:.12g}", "op", "print v(set_a)"), "v(set_a)")[0]

    low, high = vd - TRIP_WINDOW, vd + TRIP_WINDOW
    if not set_a_at(low) < vdd / 2 < set_a_at(high):
        raise SimulationError(f"set_a does not cross mid-rail between {low:.3f} and {high:.3f} V")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if set_a_at(middle) < vdd / 2:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def write_spectrum(session, output, path, vectors="onoise_spectrum"):
    path.unlink(missing_ok=True)
    session.step(f"noise {output} vhold_a {SWEEP}", "setplot previous", f"wrdata {path.name} {vectors}")


def run_held(session, bench, nodes):
    """Spectra and operating point with ramp a held at its trip point."""
    deck = bench.folder / "noise_held.cir"
    deck.write_text(held_deck(bench.header, bench.netlist, bench.vdd, nodes))
    session.step(f"source {deck.name}")
    trip = find_trip(session, bench.vdd, nodes["vd"])

    point = session.step(
        f"alter vhold_a dc={trip:.12g}", "op",
        "print v(set_a) v(ramp_a) v(vd) v(rtop) i(vhold_a)",
    )
    set_a, ramp_a, vd, rtop, current = runner.require(
        point, ["v(set_a)", "v(ramp_a)", "v(vd)", "v(rtop)", "i(vhold_a)"]
    )
    if not 0.25 * bench.vdd < set_a < 0.75 * bench.vdd:
        raise SimulationError(f"set_a sits at {set_a:.3f} V at the trip point, not near mid-rail")
    if abs(vd / nodes["vd"] - 1) > 0.01:
        raise SimulationError(f"held vd {vd:.4f} V differs from the running {nodes['vd']:.4f} V")
    if current <= 0:
        raise SimulationError(f"ramp a's charging current reads {current:g} A")

    # threshold, vd and V_R with ramp b in reset
    folder = bench.folder
    write_spectrum(session, "v(set_a)", folder / "noise_threshold.dat", "onoise_spectrum inoise_spectrum")
    write_spectrum(session, "v(vd)", folder / "noise_vd.dat")
    write_spectrum(session, "v(rtop)", folder / "noise_rtop.dat")

    # currents with both ramps released and held at the trip level
    session.step("alter vrst_b dc=0", f"alter vhold_b dc={trip:.12g}", "op")
    write_spectrum(session, "v(hold_a,ramp_a)", folder / "noise_ramp.dat")
    write_spectrum(session, "v(ramp_b,ramp_a)", folder / "noise_difference.dat")

    spectra = {}
    threshold = noise.read_spectra(folder / "noise_threshold.dat", ["threshold_out", "threshold"])
    spectra.update(threshold)
    for name in ("vd", "rtop", "ramp", "difference"):
        spectra.update(noise.read_spectra(folder / f"noise_{name}.dat", [name]))
    return spectra, ramp_a, rtop, current


def ramp_timing(t, columns, vdd, vd, trip):
    """Slope, half period and comparator delay of the released ramp, in V/s and s."""
    try:
        release = measure.first_crossing(t, columns["rst_a"], vdd / 2, "fall", T_ENABLE)
        slope, intercept = measure.ramp_line(t, columns["ramp_a"], release, 0.2 * vd, 0.8 * vd)
        tripped = measure.first_crossing(t, columns["set_a"], vdd / 2, "rise", release)
    except ValueError as error:
        raise SimulationError(f"released ramp: {error}") from None
    crossing = (trip - intercept) / slope
    if not release < crossing < tripped:
        raise SimulationError(
            f"the ramp meets the trip level at {crossing:g} s, outside release {release:g} s to set {tripped:g} s"
        )
    return slope, tripped - release, tripped - crossing


def main(bench):
    (bench.folder / ".spiceinit").write_text("set num_threads=1\n")
    log_path = bench.folder / "noise.log"
    with runner.Session(bench.folder, log_path) as session:
        session.step("set numdgt=12")
        ratio = check_resistor(session, bench)
        t, columns, nodes = run_released(session, bench)
        spectra, trip, v_r, current = run_held(session, bench, nodes)
    if "Using KLU" in log_path.read_text(errors="replace"):
        raise SimulationError("an analysis ran on KLU, which breaks .noise")

    slope, half_period, delay = ramp_timing(t, columns, bench.vdd, nodes["vd"], trip)
    estimate = noise.estimate(spectra, slope, half_period, delay, current, v_r, bench.temp)

    with open(bench.folder / "noise.txt", "w") as notes:
        notes.write(ESTIMATE_NOTE + "\n")
        notes.write(f"trip level {trip:.6f} V, vd {nodes['vd']:.6f} V, V_R {v_r:.6f} V, I {current * 1e6:.4f} uA\n")
        notes.write(f"{estimate}\n")

    print(ESTIMATE_NOTE)
    print(f"jitter_pct = {estimate.jitter_pct:.5f}")
    print(f"jitter_ps = {estimate.total_s * 1e12:.2f}")
    print(f"period_us = {estimate.period_s * 1e6:.5f}")
    print(f"slope_v_per_us = {slope / 1e6:.5f}")
    print(f"delay_ns = {delay * 1e9:.3f}")
    print(f"bandwidth_mhz = {estimate.bandwidth_hz / 1e6:.4f}")
    print(f"ramp_pf = {estimate.capacitance_f * 1e12:.4f}")
    print(f"threshold_ps = {estimate.threshold_s * 1e12:.2f}")
    print(f"vd_ps = {estimate.vd_s * 1e12:.2f}")
    print(f"current_ps = {estimate.current_s * 1e12:.2f}")
    print(f"reference_ps = {estimate.reference_s * 1e12:.2f}")
    print(f"reset_ps = {estimate.reset_s * 1e12:.2f}")
    print(f"res_noise_ratio = {ratio:.5f}")


if __name__ == "__main__":
    runner.run_command("noise", main)
