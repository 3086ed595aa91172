"""Block simulations of the core, the latch and the trim resistor, and their model parameters.

Every deck reaches the core through its ports, so the same decks run the schematic and
the extracted layout. Every deck also instantiates the core, the resistor and the latch in
the order of the top cell, because ngspice draws a mismatch sample anew for each circuit in
instance order, and only then does each block see the draw of the whole oscillator.
"""

import numpy as np

from hokwakeosc import measure, model, stimulus, trim
from hokwakeosc.runner import SimulationError, read_wrdata

T_ENABLE = 1e-6
T_HOLD = 5e-6
GAP = 0.5e-6
EDGE = 1e-9
SLOWEST_HZ = 0.75e6

# levels of the ramp fit, as shares of the swing from release to V_D
FIT_LOW = 0.25
FIT_HIGH = 0.9

RAMP_VECTORS = ["vd", "rtop", "branch", "ramp_a", "ramp_b", "set_a", "set_b", "rst_a", "rst_b"]
LATCH_VECTORS = ["set_a", "set_b", "rst_a", "rst_b"]


def window(code):
    """Time a released ramp is given to trip: 1.5 half periods of the slowest corner."""
    return 1.5 * 0.5 / trim.predicted_frequency(code, SLOWEST_HZ)


def release_times(code):
    """Release of ramp a, release of ramp b and the end of the run, s."""
    span = window(code)
    release_a = T_HOLD
    release_b = release_a + span + GAP
    return release_a, release_b, release_b + span


def _supply_and_trim(vdd, code):
    lines = [f"vsupply vdd 0 {vdd:g}"]
    lines += [f"v{name} {name} 0 {level * vdd:g}" for name, level in stimulus.trim_bits(code).items()]
    return "\n".join(lines)


def _head(title, header, netlist, vdd, code):
    """Title, models, cells, supply and trim sources of a block deck."""
    return f"""{title}
.include {header}
.include {netlist}

{_supply_and_trim(vdd, code)}"""


def _pulse(name, vdd, fall, rise):
    """Source held at vdd that falls at fall and rises again at rise, with real edges."""
    v = f"{vdd:g}"
    return (f"v{name} {name}_drive 0 pwl(0 {v} {fall:g} {v} {fall + EDGE:g} 0 {rise:g} 0 {rise + EDGE:g} {v})\n"
            f"r{name} {name}_drive {name} 1k")


def _enable(vdd):
    return (f"ven en_drive 0 pwl(0 0 {T_ENABLE:g} 0 {T_ENABLE + 2e-9:g} {vdd:g})\n"
            "ren en_drive core_en 1k")


def ramp_deck(header, netlist, vdd, code):
    """Core with both ramps held in reset, then ramp a and ramp b released in turn."""
    release_a, release_b, stop = release_times(code)
    span = window(code)
    return f"""{_head("hokwakeosc core with its ramps held and released in turn", header, netlist, vdd, code)}
xcore vdd 0 core_en 0 enb rtop_core rst_a rst_b set_a set_b vd vg vbp vbp vcas ramp_a ramp_b hko_core
xrtim vdd 0 rtop 0 t0 t1 t2 t3 t4 0 0 0 0 0 hko_rtim
vbranch rtop_core rtop 0

* the latch loads the comparators, its outputs drive nothing
xlatch vdd 0 core_en enb set_a set_b free_a free_b free_clock hko_latch

{_enable(vdd)}
{_pulse("rst_a", vdd, release_a, release_a + span)}
{_pulse("rst_b", vdd, release_b, stop + 1e-6)}
.end
"""


LATCH_SET_B_FIRST = 3e-6
LATCH_SET_A = 4e-6
LATCH_SET_B = 5e-6
LATCH_STOP = 5.5e-6
SET_WIDTH = 50e-9
SET_EDGE = 0.5e-9


def _set_pulses(vdd, starts):
    points = ["0 0"]
    for start in starts:
        points += [f"{start:g} 0", f"{start + SET_EDGE:g} {vdd:g}",
                   f"{start + SET_WIDTH:g} {vdd:g}", f"{start + SET_WIDTH + SET_EDGE:g} 0"]
    return " ".join(points)


def latch_deck(header, netlist, vdd, code):
    """Latch driving the core's reset switches, set from sources with real edges."""
    return f"""{_head("hokwakeosc latch set to release", header, netlist, vdd, code)}
xcore vdd 0 core_en 0 enb rtop rst_a rst_b free_a free_b vd vg vbp vbp vcas ramp_a ramp_b hko_core
xrtim vdd 0 rtop 0 t0 t1 t2 t3 t4 0 0 0 0 0 hko_rtim
xlatch vdd 0 core_en enb set_a set_b rst_a rst_b clk_raw hko_latch
cclk clk_raw 0 20f

{_enable(vdd)}
* set pulses through the comparator output's resistance, b then a then b
vset_a set_a_drive 0 pwl({_set_pulses(vdd, [LATCH_SET_A])})
rset_a set_a_drive set_a 2k
vset_b set_b_drive 0 pwl({_set_pulses(vdd, [LATCH_SET_B_FIRST, LATCH_SET_B])})
rset_b set_b_drive set_b 2k
.end
"""


def resistor_deck(header, netlist, vdd, code, v_r):
    """Trim resistor alone at the code, held at V_R."""
    return f"""{_head("hokwakeosc trim resistor at its code", header, netlist, vdd, code)}
* the core and the latch stay in power-down and take their places in the draw
xcore vdd 0 0 0 free_enb 0 vdd vdd free_a free_b free_vd free_vg free_vbp free_vbp free_vcas 0 0 hko_core
xrtim vdd 0 rtop 0 t0 t1 t2 t3 t4 0 0 0 0 0 hko_rtim
xlatch vdd 0 0 free_enb free_a free_b free_rst_a free_rst_b free_clock hko_latch
vr rtop 0 {v_r:.9g}
.end
"""


def hold_level(t, v, start, end):
    """Mean of v over samples from start to end."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 3:
        raise SimulationError(f"{np.count_nonzero(inside)} samples from {start:g} to {end:g} s, need 3")
    values = v[inside]
    if not np.all(np.isfinite(values)):
        raise SimulationError("non-finite sample in the held level")
    return float(np.mean(values))


def released_ramp(t, ramp, vd, rst, set_out, vdd, v_d, after):
    """Slope, V_0, V_os and comparator delay of the ramp released by rst's first fall after after.

    V_0 is the fitted line at the release, V_os is vd at the ramp's crossing of vd less the
    held V_D, and the comparator delay runs from that crossing to set at mid-rail. The
    comparator's own input offset is inside its delay, at the ramp's own slope.
    """
    level = vdd / 2
    try:
        release = measure.first_crossing(t, rst, level, "fall", after)
        if np.interp(release, t, set_out) >= level:
            raise SimulationError("set is high when its ramp is released")
        start = float(np.interp(release, t, ramp))
        low = start + FIT_LOW * (v_d - start)
        high = start + FIT_HIGH * (v_d - start)
        slope, intercept = measure.ramp_line(t, ramp, release, low, high)
        crossing = measure.first_crossing(t, np.asarray(ramp) - np.asarray(vd), 0.0, "rise", release)
        trip = measure.first_crossing(t, set_out, level, "rise", release)
    except ValueError as error:
        raise SimulationError(f"released ramp: {error}") from None
    if trip < crossing:
        raise SimulationError("set rises before the ramp crosses vd")
    v_os = float(np.interp(crossing, t, vd)) - v_d
    return slope, slope * release + intercept, v_os, trip - crossing


def latch_delay(t, set_in, rst_out, vdd, after):
    """Time from set's first rise after after to the fall of the other ramp's reset."""
    level = vdd / 2
    try:
        trip = measure.first_crossing(t, set_in, level, "rise", after)
        release = measure.first_crossing(t, rst_out, level, "fall", trip)
    except ValueError as error:
        raise SimulationError(f"latch: {error}") from None
    if release - trip > 100e-9:
        raise SimulationError(f"latch takes {release - trip:g} s, it is not answering its set")
    return release - trip


def run_blocks(session, folder, header, netlist, vdd, code):
    """Run the three block simulations and return (Parameters, branch current in A)."""
    release_a, release_b, stop = release_times(code)

    # ramps held, then released
    deck = folder / "blocks_ramp.cir"
    deck.write_text(ramp_deck(header, netlist, vdd, code))
    data = folder / "blocks_ramp.dat"
    data.unlink(missing_ok=True)
    session.step(f"source {deck.name}", f"tran 1n {stop:g} 0 2n",
                 f"wrdata {data.name} v(vd) v(rtop) i(vbranch) v(ramp_a) v(ramp_b) v(set_a) v(set_b) v(rst_a) v(rst_b)",
                 "remcirc")
    t, run = read_wrdata(data, RAMP_VECTORS)
    held = (release_a - 0.5e-6, release_a - 10e-9)
    v_d = hold_level(t, run["vd"], *held)
    v_r = hold_level(t, run["rtop"], *held)
    branch = hold_level(t, run["branch"], *held)
    sides = {}
    for side, after in (("a", release_a - 0.1e-6), ("b", release_b - 0.1e-6)):
        sides[side] = released_ramp(t, run[f"ramp_{side}"], run["vd"], run[f"rst_{side}"],
                                    run[f"set_{side}"], vdd, v_d, after)

    # latch set to release
    deck = folder / "blocks_latch.cir"
    deck.write_text(latch_deck(header, netlist, vdd, code))
    data = folder / "blocks_latch.dat"
    data.unlink(missing_ok=True)
    session.step(f"source {deck.name}", f"tran 0.1n {LATCH_STOP:g} 0 0.5n",
                 f"wrdata {data.name} v(set_a) v(set_b) v(rst_a) v(rst_b)", "remcirc")
    t, run = read_wrdata(data, LATCH_VECTORS)
    t_latch = {
        "a": latch_delay(t, run["set_a"], run["rst_b"], vdd, LATCH_SET_A - 0.1e-6),
        "b": latch_delay(t, run["set_b"], run["rst_a"], vdd, LATCH_SET_B - 0.1e-6),
    }

    # trim resistor at V_R
    deck = folder / "blocks_resistor.cir"
    deck.write_text(resistor_deck(header, netlist, vdd, code, v_r))
    values = session.step(f"source {deck.name}", "op", "let r_ohm = v(rtop) / (-i(vr))", "print r_ohm", "remcirc")
    if "r_ohm" not in values:
        raise SimulationError("the resistor run printed no r_ohm")
    r = values["r_ohm"]

    current = v_r / r
    ramps = {}
    for side, (slope, v_0, v_os, t_comparator) in sides.items():
        ramps[side] = model.Ramp(current / slope, v_0, v_os, t_comparator, t_latch[side])
    return model.Parameters(v_d, v_r, r, ramps["a"], ramps["b"]), abs(branch)
