# Design failures

Each entry is a failure met in simulation, with its cause and the fix that went in. Figures are from the schematic.

## Every transient stalled in the reference

Every run of the whole oscillator crawled at femtosecond timesteps, about 26 Newton iterations a point, with vd chattering by millivolts. The pw2nd diode model carries a series resistance of 981 pΩ, which puts a 1e10 S internal node under the anode. A tighter abstol only delayed the stall, and gear, trap, itl4 and the KLU solver did not help.

Fix: every diode instance sets rs_int=0, so the internal node is dropped. The unit's real series resistance is a few ohms against a 100 kΩ level of impedance on vd.

## Reference stalled at vd = 0.1 V on a supply ramp

The ref bench's supply-ramp start failed with "timestep too small" on vd. The diode's sidewall capacitance has a step where the junction crosses fc·php (0.1 V), and a node with nothing else on it and a current source into it cannot step across it. The bare diode node also took 44 mV of comparator kickback at tt.

Fix: a 0.5 pF MIM capacitor (15 × 15 µm) on vd in hko_ref. It holds the threshold against kickback and smooths the step.

## Frequency 18% high at the first code-16 resistance

The first schematic ran at 1.179 MHz at tt and code 16 with R(16) = 259 kΩ. The charging sources deliver more than V_R/R, because the lvt PMOS copies at L = 2 µm see a much larger V_SD than the diode-connected mirror input and drain-induced barrier lowering raises their current.

Fix: R(16) raised to 308 kΩ in scripts/gen_rtim.py, which gives 1.002 MHz at tt (osc bench, schematic). The cause itself is the next entry.

## Frequency follows the supply

With R(16) = 259 kΩ the frequency at tt and code 16 was 1.127 MHz at 1.6 V and 1.216 MHz at 1.95 V, about ±3.8% against a budget of ±1.0% for the supply term. The charging sources see V_SD from about 1.2 to 1.8 V while the mirror input sits at its own V_SG near 0.4 V, so the copy ratio follows vdd through channel-length modulation and drain-induced barrier lowering.

## Wake-up logic clocked twice by the input bridge

The first d_cosim bridge on clk_raw had a 0.45 to 0.55 vdd window. Verilog takes 0 to x and x to 1 as two rising edges, so a timestep that landed inside the window clocked the logic twice. Fix: a single threshold at vdd/2 on clk_raw.

## Trim bench set no code

The first trim deck destroyed each operating-point plot before the alter commands that used its vectors, so every alter failed and all 32 runs ran at code 0 (0.750 MHz each). Fix: the alter commands run before the plot is destroyed.

## Trim step over 2% from simulator tolerance

The trim bench gave a largest step of 2.03% at tt, with steps scattered from 1.62% to 2.03%, while a DC run of hko_rtim alone gave exactly 1.94% on every resistor step. At the default reltol of 1e-3 each code's limit cycle carried its own timestep error of up to 0.4% of the period. Fix: every bench runs at reltol = 1e-4, which at a 2 ns step limit gives the same periods as a 0.5 ns limit to 0.01 ns (codes 15 and 16, 1018.86 and 1000.65 ns).
