# hokwakeosc

hokwakeosc is a relaxation-oscillator hard macro on SKY130 that serves as the always-on system clock of a microcontroller, at 1 MHz or, with the lf pin high, at 32.768 kHz on about a tenth of the current. It runs from 1.6 to 1.95 V over -40 to 105 °C and each range is trimmed once at 27 °C with its own 5-bit code. It draws a few nanoamps in power-down, and a small wake-up block passes the clock on only after eight full cycles, after a wake and after a range change while running, so the system never sees a runt pulse.

Two MIM capacitors are charged in turn by a current that one pw2nd diode voltage sets across a res_high_po timing resistor, and each ramp is compared with that same diode voltage. The diode's spread cancels and the period follows R·C. The pair ratio K = 8 (2 in the 32.768 kHz range) of the self-biased reference adds a PTAT term against the resistor's tempco and the comparator delay's rise with temperature, and the trim taps are geometric (1.95% a step).

The timing resistor has no res_generic_po segment. In the kit's ngspice models the res_high_po body has a first-order tempco of +0.514e-3/K and res_generic_po one of +0.892e-3/K, so both are positive and a series segment of the second can only add to the first. The null is set instead by the pair ratio K, since V_R = V_D + n·U_T·ln K makes V_D/V_R fall with temperature while R rises.

```
         t[4:0], t_lf[4:0]
                 |
           +-----v-----+
           | hko_rtim  |  two timing strings, geometric taps
           +-----^-----+
                 | rtop
           +-----+-----+  vbp, vcas  +-----------+  ramp_a, ramp_b  +-----------+  set_a, set_b
core_en -->| hko_ref   |------------>| hko_ramp  |----------------->| hko_comp  |------+
           |           |--+          | a and b   |              +-->| a and b   |      |
           +-----------+  | vd       +-----^-----+              |   +-----------+      |
                          +----------------|--------------------+                      |
                                           | rst_a, rst_b                       +------v------+
                                           +------------------------------------| hko_latch   |
                                                                                +------+------+
                                                                                       | clk_raw
                      rst_n, en, lf ---------------------------------------------->+---v---------+
                                                            core_en, core_lf <-----| hko_wake    |--> clk_out
                                                                                   | (RTL)       |--> clock_ok
                                                                                   +-------------+
```

## Results

The 32.768 kHz range is built on the drawn blocks, and its whole run is green. `.ci/run` on a clean clone at commit 9f9d19e took 78 minutes on this 8-core machine, against the specification's aim of 30 and the project's own aim of 25 (signoff/pending, ci_time), and every configuration ended SIGNOFF PASS: hko_core, hko_rtim, hko_latch and hokwakeosc_macro (every block drawn, DRC, LVS, the LEF with ORIGIN 0 0 and the antenna check), and hokwakeosc, whose 40 measured rows were all met on the drawn blocks and whose four planted faults were all caught, lf_gate_phase included. Two stretch rows are missed, jitter and lf_clock_stretch; they stand in signoff/pending with the 32.768 kHz model row and the run time. Two design targets are missed as well, the 1 MHz comparator tail's margin and the wake time at ss_cold (doc/datasheet.md, Unmet and open). The run before it, at c2c6bf5, had lost the wake benches to stalls at vd = 0.1 V (doc/failures.md, the last two entries).

Figures of the whole run at 9f9d19e, every block extracted, the worst corner where a row runs at three:

| Row | 1 MHz range | Row | 32.768 kHz range |
|---|---|---|---|
| osc_typical | 0.9918 MHz at tt | lf_typical | 32.40 kHz at tt |
| budget | 21.01 µA at tt | lf_budget | 1.939 µA at tt |
| clock, worst of 18 points | 1.73% at ff_hot (stretch 2% met) | lf_clock, worst of 3 corners × 6 points | 2.27% at ff_hot (stretch 2% missed) |
| lowv_sigma, 30 samples at ss_cold | 1.64% | lf_lowv_sigma, 30 samples at ss_cold | 2.46% |
| lowv_duty | 48.79 to 50.77% | lf_lowv_duty | 48.26 to 51.42% |
| wake_time | 11.53 µs at ss_cold (row 12 µs, design target 11 µs missed) | lf_wake_time | 338.5 µs at ss_cold |
| wake_clean | 8 at ff_hot, 10 at tt and ss_cold | lf_wake_clean | 10 to 11 |
| wake_pulse | 0.4993 | lf_wake_pulse | 0.4995 |
| trim_up, trim_down, trim_step | 33.57%, 26.49%, 1.960% | lf_wake_back, clock_ok after a wake back into 1 MHz | 11.46 µs at ss_cold |
| model, worst corner | 0.31% at ss_cold | lf_switch_handoff_slow and _fast | 0.4979 and 0.4997 periods of the old range |
| ref_start, worst corner | 1.73 µs at ff_hot | lf_switch_ready_slow and _fast | 255.8 µs at ss_cold and 11.06 µs at ff_hot |
| sleep at ff_hot | 5.10 nA | lf_switch_clean_slow and _fast | 8 at every corner, and 8 to 9 |
| jitter, an estimate from .noise | 0.0905% at ff_hot (stretch 0.05% missed) | lf_switch_pulse | 0.4993 |
| flow setup and hold slack | 0 and 0.113 ns | | |

Three clean-cycle figures sit at their limit of 8 (wake_clean at ff_hot, lf_switch_clean_slow at every corner, lf_switch_clean_fast at ff_hot), and clock_ok comes 11.53 µs after en at ss_cold, over the 11 µs design target; it was 10.68 µs at 9283c56, before the power-down clamp started every wake from vd = 0 V (at tt 11.04 µs, against 10.25 µs on the same core before the clamp).

The flow's setup slack of 0 ns comes from the gate latch's time borrowing, which OpenSTA reports as zero slack at the borrowing latch. Each row names its bench in signoff/hokwakeosc.toml and signoff/hokwakeosc.limits.toml.

The rest of this section is the whole run at commit 9283c56, before the range was added.

Every figure in this section is from the whole run of `.ci/run` on a clean clone at commit 9283c56 (`make check`, 15.9 minutes on an idle 8-core machine), in which every analog block is extracted from its layout: the core and the macro from the project's extractions (build/layout/hko_core.extracted.spice and hokwakeosc.extracted.spice), hko_rtim and hko_latch from signoff's, at reltol 1e-4. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.6 V, -40 °C, res and cap high) and ff_hot (ff, 1.95 V, 105 °C, res and cap low). Every configuration ends SIGNOFF PASS, and every planted fault is caught.

| Configuration | Kind | Verdict | Time in the whole run |
|---|---|---|---|
| signoff/hko_core.toml | analog | PASS, with its layout fault caught by LVS | 40 s |
| signoff/hko_rtim.toml | analog | PASS | 32 s |
| signoff/hko_latch.toml | analog | PASS | 33 s |
| signoff/hokwakeosc_macro.toml | analog | PASS, LEF and rebuilt included | 33 s |
| signoff/hokwakeosc.toml | models | PASS, three faults caught | 13.3 min |

The layout build, lint, Python tests and RTL bench took the other 0.4 minutes. The row osc_typical reads 0.9912 MHz at tt in each of the three block configurations and in the models configuration, where each block is extracted alone, and 0.9909 MHz in the macro's configuration, where the wiring between the blocks is extracted too.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| frequency at code 16 (MHz) | 0.95 to 1.05 at tt, 0.5 to 2.0 everywhere | 0.991 | 0.785 | 1.286 | osc |
| duty cycle at code 16 (%) | 40 to 60 | 49.92 | 49.91 | 49.40 | osc |
| active supply current (µA) | 40 at tt | 20.7 | 20.1 | 20.4 | osc |
| trim code chosen at 1.8 V, 27 °C | | 16 | 28 | 3 | clock |
| worst error after trim over 1.6 to 1.95 V, -40 to 105 °C (%) | 5 (stretch 2) | 1.18 | 1.00 | 1.72 | clock |
| reference settling from en or a supply ramp (µs) | 3 | 1.45 | 1.43 | 1.70 | ref |
| reference return ratio (dB) | -6 | -19.8 | -22.4 | -16.6 | ref |
| clock_ok after en (µs) | 12 | 10.32 | 10.68 | 9.55 | wake |
| clean clk_raw periods before clock_ok | 8 | 9 | 10 | 8 | wake |
| clock_ok after an en-low pulse while running (µs) | | 10.40 | 10.76 | 10.41 | wake |
| narrowest clk_out pulse over period | 0.4 | 0.499 | 0.499 | 0.500 | wake |
| power-down supply current (nA) | 100 at ff_hot | | | 4.86 | sleep |
| trim range above and below code 16 (%) | 20 each at tt | 33.5, 26.5 | 33.7, 26.6 | 32.3, 25.5 | trim |
| largest step between codes (%) | 2 at tt | 1.950 | 1.954 | 1.896 | trim |
| model against transistors at code 16 (%) | 2 | 0.23 | 0.41 | 0.08 | model |
| rms period jitter, an estimate from .noise (%) | 0.05, stretch | 0.049 | 0.035 | 0.067 | noise |

The trim figures at ss_cold and ff_hot are not rows of the whole run. They come from `signoff sim signoff/hokwakeosc.toml trim` at each of those corners once, on the drawn blocks of commit 9ed49b6, the circuit of the whole run. Over 30 mismatch samples at ss_cold every sample starts, the duty cycle stays within 48.95 to 51.13%, and the untrimmed frequency has a sigma over mean of 1.53% (limit 4%). The wake-up logic's bench ran 21367 checks with no failure and no unknown output after the reset test. The stock OpenROAD flow placed and routed hko_wake in 85 standard cells on a 60 × 60 µm die with no routing violation, and its worst slacks over the slow and fast corners, with a 5% derate, are 16.63 ns for setup and 0.111 ns for hold.

The active current at tt fell from 21.8 µA in the run at fa07655 to 20.7 µA, because the start-up no longer draws current while the loop runs (`make margins`, under Trim reach, crossings and margins). clock_ok now follows the twelfth clk_raw edge after core_en, so that the eight counted cycles are clean. The first periods after en are 126, 487 and 893 ns at ff_hot before settling at 994 ns (240 and 892 ns at tt, 462 ns at ss_cold), so 8 clean periods lie before clock_ok there, the least that the row allows, and the fourth period, the first of them, is 0.9% short. The jitter estimate misses its stretch limit at ff_hot (signoff/pending, doc/failures.md).

Every one of the clock row's 18 points after trim lies within 1.72%, inside the stretch limit of 2%. The frequency error after trim, in percent:

| Point | tt, code 16 | ss_cold, code 28 | ff_hot, code 3 |
|---|---|---|---|
| 1.6 V, -40 °C | -0.69 | -0.88 | +1.15 |
| 1.95 V, -40 °C | -0.06 | -0.13 | +1.72 |
| 1.6 V, 27 °C | -1.10 | -1.00 | +0.36 |
| 1.95 V, 27 °C | -0.72 | -0.56 | +0.68 |
| 1.6 V, 105 °C | -1.18 | -0.75 | +0.16 |
| 1.95 V, 105 °C | -0.98 | -0.53 | +0.63 |

Most of each column is the half step that the trim leaves at 27 °C. The drift from -40 to 105 °C is at most 1.09% at any corner, since the pair ratio K = 8 adds PTAT to V_R against the resistor's tempco and the rise of the extracted comparator's delay when hot. R(16) is 259.3 kΩ, centred on the trim spread of 30 mismatch samples at the passive crossings rather than on tt, so tt runs at 0.991 MHz at code 16.

## Model

hokwakeosc/model.py gives each half period as C (V_D + V_os - V_0) / (a I) + t_d with I = V_R / R, and the period as the sum of the two halves. Its parameters come from block simulations of the netlist that the corner simulates, the extracted core, through the core's ports (hokwakeosc/blocks.py). With both ramps held in reset by sources, the run reads V_D, V_R and the branch current. Ramp a and then ramp b is released through a source with a 1 ns edge, and a straight-line fit from 25 to 90% of the swing gives the slope a·I/C and V_0, the line's value at the release. V_os is vd at the ramp's crossing of vd less V_D, and the comparator delay runs from that crossing to set at mid-rail, so the comparator's input offset is inside it at the ramp's own slope. A run of hko_latch driving the core's reset switches gives the set-to-release delay, and hko_rtim alone at V_R and the corner's code gives R. The model bench (benches/model.py) then runs the whole oscillator at the same corner and code in the same ngspice session and prints model.error_pct.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| V_D | 0.6025 | 0.7194 | 0.4296 | V |
| V_R | 0.6869 | 0.7908 | 0.5277 | V |
| R at code 16 | 259.87 | 285.30 | 233.70 | kΩ |
| I | 2.643 | 2.772 | 2.258 | µA |
| C/a, ramp a and b | 2.076, 2.072 | 2.338, 2.336 | 1.839, 1.836 | pF |
| V_0, ramp a and b | -3.4, -3.2 | -0.9, -0.8 | -8.0, -7.9 | mV |
| V_os, ramp a and b | +0.06, +0.11 | -0.02, +0.00 | +0.36, +0.43 | mV |
| comparator delay, ramp a and b | 29.7, 28.9 | 30.7, 30.0 | 33.0, 32.1 | ns |
| latch delay, ramp a and b | 0.87, 0.76 | 1.40, 1.09 | 0.66, 0.62 | ns |
| model frequency | 0.9889 | 0.7827 | 1.2837 | MHz |
| transistor frequency | 0.9912 | 0.7859 | 1.2847 | MHz |
| difference | 0.23 | 0.41 | 0.08 | % |

Every block of these runs is extracted: the core with its wiring, the latch driving the core's reset switches, and the drawn resistor at V_R. The model is slow by 0.1 to 0.4% at every corner, and the cause of that small offset was not isolated. Every block deck instantiates the core, the resistor and the latch in the top cell's order, because ngspice draws a mismatch sample anew for each circuit in instance order (doc/failures.md). `make model-records` uses the same block runs for the records too long for CI, listed under Records below. The planted fault reset_switch_long, which draws both ramp reset switches at w=0.42 l=8, is caught by this row: the blocks, with each ramp held in reset for microseconds, see it start about 0.23 V up, while in the loop each ramp is only partly reset within the other's half period, and in the whole run the model misses the transistors by 59.5 to 81.0% over the three corners. The start-up fault (startup_open) is caught by ref_start at 7 µs.

### Records

`make model-records` (scripts/model_records.py) chooses each corner's code with the model at 1.8 V and 27 °C and then runs the block simulations at -40, -10, 27, 65 and 105 °C and 1.6, 1.8 and 1.95 V, on the drawn blocks of commit 9283c56, the circuit of the whole run. The model's frequency after trim stays within 0.998 and 1.014 MHz at every corner. It picks the transistors' code at ff_hot (3), and one code higher at tt (17 against 16) and ss_cold (29 against 28), where the two codes lie either side of 1.000 MHz. Each term's share of the change from 1.8 V and 27 °C, with that term's parameters at the point and the others at the trim point, at tt:

| Point | V_D and V_R | R | C/a | V_0 | V_os | comparator delay | latch delay | cross terms |
|---|---|---|---|---|---|---|---|---|
| 1.6 V, -40 °C | -3.21 | +2.67 | -0.38 | +0.32 | +0.01 | +0.79 | -0.05 | -0.15 |
| 1.95 V, -40 °C | -2.77 | +2.72 | -0.13 | +0.10 | +0.01 | +0.74 | +0.03 | -0.09 |
| 1.6 V, 105 °C | +6.49 | -4.17 | -0.07 | -0.21 | -0.03 | -1.64 | -0.04 | -0.42 |
| 1.95 V, 105 °C | +7.00 | -4.11 | +0.24 | -0.44 | -0.03 | -2.02 | +0.02 | -0.57 |

The shares at ss_cold and ff_hot are within 0.2% of these, except C/a at ff_hot, 1.6 V and 105 °C (-0.52%). K sets the reference's PTAT share against the resistor and the comparator delay, which together take 5.7 to 6.2% off at 105 °C.

The same block runs on 30 mismatch samples at ss_cold and code 16 give a model sigma over mean of 1.587%, equal to the transistors' 1.587% in the same runs, and no sample's model is more than 0.43% from its transistors. The osc bench's 1.53% (row lowv_sigma) times other edges of a longer run. One term at a time, the charging mirror's copy ratio C/a gives 1.17% and the comparator delay, with its offset inside it, 0.95%, while the reference gives 0.09% and the resistor 0.05%. Those two terms set the spread of the trim code.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the period jitter (noise.jitter_pct) is an estimate from .noise at fixed operating points, on the corner's netlist. The noise bench (benches/noise.py, hokwakeosc/noise.py) first releases ramp a in a short transient for the slope, the half period and the comparator delay. It then holds ramp a at the level that puts set_a at mid-rail, found by bisection, and takes the comparator's input-referred density (vd included), the densities of vd and rtop, and those of the current into ramp a and of the difference of the two ramps' currents. The threshold noise is averaged over the comparator delay, with the density above the comparator's -3 dB bandwidth held at its value there, and divided by the slope, which is the model's dT/dV_D. The current noise is averaged over a half period, and the reset switch's kT/C is added. The parts are independent, except that vd and the shared part of the current are correlated between the two halves of a period.

| Part (rms, code 16) | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| comparator threshold, vd included | 329 | 301 | 392 | ps |
| of which vd | 46 | 36 | 60 | ps |
| charging current | 371 | 320 | 333 | ps |
| of which V_R | 41 | 29 | 60 | ps |
| reset kT/C | 50 | 44 | 61 | ps |
| period jitter, estimate | 0.049 | 0.035 | 0.067 | % |

The charging current's part rose from 278, 273 and 284 ps in the run at fa07655, because the set and reset lines now leave the core on lanes that pass over the bias tracks, and 0.51 fF between them and vbp remains after the lanes were shielded. The bench holds set_a at mid-rail, where the comparator's output noise is largest, for the whole half period, so this part overstates that path (doc/failures.md).

Before its spectra the bench runs one res_high_po unit in .noise at the corner and fails unless its density is within 2% of √(4kTR). It read a ratio of 1.0000 at every corner, so the kit's model of the timing resistor does make noise in this analysis, and every deck runs without KLU, which breaks .noise. The estimate leaves out the comparator as a time-varying circuit, the latch's own noise, supply noise and mismatch, and it is made at code 16 only.

## Wake-up logic

benches/logic.py builds rtl/ from source with Icarus and runs rtl/tb_hko_wake.sv under signoff, printing logic.failures and logic.unknown. The testbench forces every flop and the gate latch to 1 with no initial values in the RTL before the reset test, and sweeps en-low pulses of 10 ns to 3 µs over 64 phases of clk_raw. The planted fault gate_latch_high_phase makes the clock gate transparent while clk_raw is high and gives 2063 failures in the whole run.

scripts/flow.sh runs the stock OpenROAD flow of $FLOW_HOME on hko_wake for sky130hd with flow/config.mk, at the slow corner ss_n40C_1v60 and the fast corner ff_n40C_1v95 (CORNERS = slow fast). flow/hko_wake.sdc sets clk_raw at 1000 ns with a 600 ns high phase, a 5% derate on cells and nets, and a 20 ns bound on the asynchronous inputs rst_n and en and on core_en. It disables busy's reset-to-output arc and declares the hold half of the clock gating check false from busy, each with its reason. benches/flow.py reads setup and hold slack at each corner, the routing violations and the cell count from the flow's own reports, and fails on a missing report or a line it cannot read. `make flow` runs it alone, in about 1.5 minutes on one thread.

| Figure | Slow corner | Fast corner |
|---|---|---|
| setup slack (ns) | 16.63 | 17.26 |
| hold slack (ns) | 0.448 | 0.111 |

## Comparator and reference redesign

The comparator's second stage is now a pfet on its first node with an nfet load copied from the fold, so that every mirror pair sees matched drain voltages at any supply, and its tail units are the mirror input's own size. M1 and M2 are at L = 4 µm and P1 at w = 100 l = 4. The design targets of this step, on the schematic:

| Target | Before | After |
|---|---|---|
| supply term, 1.6 to 1.95 V, code 16, every corner at -40, 27 and 105 °C | +2.25 to +3.24% | +0.47 to +0.83% |
| comparator pair margin at ff_hot, code 2 | 28 mV | 147 mV |
| comparator and latch delay, ramp crossing to clk_raw, tt and ss_cold | 4.9 and 15.4 ns | 12.3 and 14.0 ns |
| active supply current at tt | 23.6 µA | 21.0 µA |

On the extracted core the supply term is at most 0.67% at any corner and temperature (clock table above). The delay target of 15 ns at tt holds on the schematic only. The extracted comparator's nodes carry 10 to 15 fF of wiring each, and the extracted oscillator runs about 4.5% slower than the schematic at the same resistor, of which 1.8% is the ramps' own wiring. The attempts are in doc/failures.md.

## Layout

![hokwakeosc layout](doc/hokwakeosc.png)

The macro hokwakeosc is 429.5 × 258.5 µm (111,046 µm²), the core's height and the pin channel under it. Its GDS is 0.125 µm larger at the left, bottom and top edges (signoff's area figure is 111,186 µm²), because the p implant that Magic writes around the substrate rings of the core and the resistor reaches past the abstract's outline, so a halo of at least that much is needed around the macro. It holds the core, the timing resistor to its left and the latch under the core's axis, and layout/hokwakeosc.tcl places them from the labels of their built cells and wires them with straight metal. Its lower-left corner is the origin of its layout, so Magic writes the abstract with ORIGIN 0 0. The resistor is mirrored, so that rtop at the start of its upper string faces the core's rtop exit, and stands on the bottom edge, where its lower string fills the height beside the channel. rtop and the resistor's vdd each cross the 2 µm gap between the two on metal3, with a jog in the gap down to the core's exit. The set and reset lines leave the core on metal5 lanes outside the capacitor row, clear of the ramps, and reach the latch over two tracks above its top edge. The resistor's core_lf drops on metal4 from between its inverter columns and runs on metal3 over the lower string to the core's core_lf lane. Under the core, core_lf and core_en step outwards on metal5, so that vdd widens into a pin over their former lanes, while vss widens the other way under the set and reset tracks. The supply pins must be at least 5 µm wide on metal4 or metal5, so that a chip's power grid can strap them, and the script stops otherwise. Magic writes the abstract, which is committed as lef/hokwakeosc.lef and compared with the build by the rebuilt check of signoff/hokwakeosc_macro.toml (`make lef` copies it after a layout change). OpenROAD reads it after the sky130hd technology LEF without an error.

Every pin is on the bottom edge (x from the macro's lower-left corner):

| Pin | Layer | Width (µm) | x (µm) |
|---|---|---|---|
| vdd | metal5 | 8.40 | 207.19 |
| vss | metal5 | 6.00 | 216.19 |
| core_en | metal5 | 1.60 | 200.39 |
| core_lf | metal5 | 1.60 | 196.99 |
| t0, t1, t2, t3 | metal4 | 0.60 | 65.04, 63.04, 61.04, 59.04 |
| t4 | metal4 | 0.60 | 30.49 |
| t_lf0, t_lf1, t_lf2, t_lf3 | metal4 | 0.60 | 80.47, 82.47, 84.47, 86.47 |
| t_lf4 | metal4 | 0.60 | 104.96 |
| clk_raw | metal2 | 0.28 | 276.83 |

Each block is drawn by its own script from the kit's device generators, and layout/draw.tcl holds the drawing helpers that they share. `make layout` builds the core, the latch, the resistor and then the macro, and writes the project's extractions of the core and of the macro.

| Cell | Size (µm) | Script |
|---|---|---|
| hko_core | 304.6 × 235.4 | layout/hko_core.tcl |
| hko_rtim | 122.3 × 146.8 | layout/hko_rtim.tcl |
| hko_latch | 17.5 × 13.2 | layout/hko_latch.tcl |
| hokwakeosc | 429.5 × 258.5 | layout/hokwakeosc.tcl |

![hko_core layout](doc/hko_core.png)

The core, from the top: the lvt PMOS row of the mirror input, the diode-branch mirror (each w = 100 unit as two 50 µm halves) and both charging sources in common centroid with a dummy at each end; the M1:M2 row as half units, eight of M2, the two of M1 and eight of M2 with p-taps among them and a dummy at each end, with the power-down clamps of vg and vd, the start-up devices and the start capacitor on its left and the two pw2nd units in their deep n-well rings and the hold and kick capacitors on its right; the two comparators mirrored about the vertical axis, each input pair interdigitated ABBA between dummies, with the ramp cascodes and reset switches between them; and the four timing capacitor units in a b b a. Each ramp's 32.768 kHz source, four units of w = 12.5 µm and l = 2 µm in two series pairs, is placed ABBA between n-taps beside the centre tap of the mirror row, and its small cascode (w = 0.5 µm, l = 2 µm, gate on vcas) beside its two cascode halves, whose gates are on vcash. Four of the sixteen M2 halves, two each side of M1 and symmetric about it, stay on vg in the 32.768 kHz range, and the other twelve take vgh. A p-tap ring on vss surrounds the core, and every port is labelled on metal in the top cell. The nets that leave the core are carried to its edges: rtop and a vdd track to the left edge, vbp and vbpm to the right edge (the macro joins them there), and the set, reset, enable and supply nets down to the bottom edge on metal5 lanes. A metal4 strip on vss runs under each set and reset lane, which keeps those lines' coupling into vbp at 0.51 fF (doc/failures.md).

![hko_rtim layout](doc/hko_rtim.png)

The resistor holds two serpentines of res_high_po strips, the 1 MHz string at 1.41 µm on top and the 32.768 kHz string at 0.35 µm under it, turned by 180°. Each is the string's 29 equal head units and 31 segments between taps, with a dummy strip on vss at each end. The 1.41 µm strips stand at the generator's pitch. The 0.35 µm strips stand at a pitch of 1.17 µm, so that the lower string's rtop, which rises through the tree band on metal3, stays clear of the macro's metal3 jogs of t0 to t3. Each tap drops on metal2 straight onto its first switch of the string's 5-level tap tree, each level with its true and complement gate rails, and the trim inverters of levels 0 to 3 stand in one n-well column beside the tree. The switches are w = 4 in the 1 MHz tree and w = 1 in the 32.768 kHz tree, at l = 0.15 and l = 0.5 in the last level. The turned string puts its tree into the corner under the upper string's head units, so the two trees share one band and the cell grows only by the lower string's height. Under each tree's last level a gating row holds the inverter of its top bit and the two NOR gates that drive its last level's rails (t4_on and t4b_on, t_lf4_on and t_lf4b_on) from the range signal, which is core_lf for the 1 MHz tree and lfb, from an inverter of core_lf in the same row, for the 32.768 kHz tree. core_lf crosses the band on metal2 between the two inverter columns, and the lower string's rtop rises to the upper one's on metal3.

The script draws each string with its tree from its list of segment lengths, read from cells/hko_rtim.spice, in one call, so the cell follows R_lf(16) when scripts/gen_rtim.py types the string again. It stays 122.3 µm wide and passed DRC and LVS at every value tried (copies of commit 5a8714c):

| R_lf(16) | Height of hko_rtim |
|---|---|
| 1.6 MΩ | 127.5 µm |
| 2.0 MΩ | 138.0 µm |
| 2.6 MΩ | 153.7 µm |

The extracted body lengths equal the schematic's, 1478.36 µm at 1.41 µm and 3139.12 µm at 0.35 µm in 60 segments each, since the generator types every length on the 10 nm grid. scripts/gen_rtim.py computes each length with the kit model's narrow-width term, which takes 0.0672 · (0.69 - w) off the body's effective width below 0.69 µm. With R(16) at 262.6 kΩ and R_lf(16) at 2.339 MΩ (commit 5a8714c, before both were centred again at 257.0 kΩ and 1.930 MΩ), the resistance from rtop to vss, with rtop at 0.687 V at tt, was the same on the schematic and on signoff's extraction (op runs of a deck that is not committed):

| Code | Through the 1 MHz tree, core_lf low (kΩ) | Through the 32.768 kHz tree, core_lf high (kΩ) |
|---|---|---|
| 0 | 358.406 | 3185.14 |
| 16 | 263.479 | 2340.23 |
| 31 | 197.540 | 1753.23 |

In the 1 MHz range the idle 32.768 kHz string and its tree are charged from rtop at every wake, since rtop is at 0 V in power-down, and that charge adds to the branch current over the first microseconds. The 32.768 kHz string is therefore drawn at the narrowest width, and its tree's switches at w = 1, since its branch current is 8.7 times smaller and w = 1 keeps the tree's share of the path like the 1 MHz tree's. With rtop stepped from 0 to 0.69 V in 10 ns at tt (1 MHz range, code 16, 2.6188 µA settled), the branch current on signoff's extraction of hko_rtim exceeded its settled value by (a transient deck that is not committed, on the resistor of commit 9b7c631 and of 5a8714c):

| Time after the step | 0.69 µm string, w = 4 tree (µA) | 0.35 µm string, w = 1 tree (µA) |
|---|---|---|
| 1 µs | 0.221 | 0.082 |
| 2 µs | 0.140 | 0.019 |
| 4 µs | 0.055 | 0.001 |
| 6 µs | 0.021 | 0.00005 |

On the schematic the narrow string leaves 0.003 µA at 2 µs, so most of what remains on the extraction is the wiring of the taps' drops and the tree, about 160 fF on the string's tap and tree nodes.

The idle tree leaks into the running branch when hot. At ff, 1.95 V and 105 °C with core_lf high, the idle 1 MHz tree drew 1.253 nA, 0.53% of the 235.3 nA that the 32.768 kHz branch carried at R_lf(16) = 2.33 MΩ (schematic, an op deck that is not committed). Its two gated last-level switches pass 31 pA each, 0.026% together, within the plan's 0.1% for the gating switches, and the rest is the reverse current of the tree's other 122 junctions, which no gating reaches. It acts as a small tempco of the resistor in the 32.768 kHz range only, and the clock_lf rows include it (doc/failures.md).

![hko_latch layout](doc/hko_latch.png)

The latch is eleven columns, each a pfet over the nfet that shares its gate, with the rst_a driver at the left end and the rst_b driver as its mirror image at the right end. set_a, set_b, rst_a and rst_b leave on metal2 at its top edge, which faces the core, and clk_raw at its bottom edge.

`make layout` extracts the core and the macro with `signoff extract` and writes the project's own netlists with two corrections, each checked. Every pw2nd line gets rs_int=0, since Magic writes only area and perimeter, and their count must be 2. The metal4 over metal3 area term that Magic adds inside each MIM unit (39.9 fF for a 22.2 µm unit) is taken off the capacitor between its plates. The kit's tech file orders the capm plane after metal5, so the capm plate, on the metal4 net between the two metals, shields nothing in the extraction, while the device model's 2.0 fF/µm² already holds that field. The ramps carry 35.8 and 34.4 fF of wiring besides their MIM devices (1.8% of 2.0 pF), which every extracted frequency, and so the centring of R(16), includes. LVS cannot show where the deep n-well is tied, because Magic extracts no device for it, so `make layout-check` asks Magic for the node of each deep n-well's n-tap ring and fails unless there are exactly two and both are on vd.

Because signoff runs no antenna rules, `make layout-check` also runs Magic's antenna check (scripts/check_antenna.tcl) on hko_core, hko_rtim, hko_latch and hokwakeosc. Each cell is loaded from its build, extracted with the kit's antenna rules and checked with antennacheck. A cell passes only on its own pass line, which needs a clean read of its .mag, at least one extracted device, antennacheck's own report that it finished, and no violation. The run first checks a probe, an nfet whose gate carries a 200 µm strip of metal1, and stops unless the probe's violation is found. A violation is mended in the layout, with a jumper to a higher metal or a diode.

The top cell cells/hokwakeosc.spice had seven estimated wire loads while the blocks were not drawn. They are gone, because LVS refuses ideal elements and the macro's extraction now holds that wiring. The wiring capacitance of those nets in the macro's extraction (build/layout/hokwakeosc.extracted.spice, commit 9283c56), against the estimates and against the core's own extraction, in fF:

| Net | Former estimate | In the core's extraction | In the macro's extraction |
|---|---|---|---|
| rtop | 20 | 56.6 | 58.3 |
| rst_a | 10 | 29.4 | 37.8 |
| rst_b | 10 | 29.3 | 37.5 |
| set_a | 5 | 36.5 | 45.2 |
| set_b | 5 | 34.1 | 42.6 |
| enb | 30 | 116.4 | 127.9 |
| core_en | 10 | 65.4 | 79.5 |

The configuration of kind models simulates the three blocks each from its own extraction, so it holds the first of those two columns but not the wiring between the blocks. The macro's configuration simulates the macro as one extracted cell, and its osc_typical row is set beside the models configuration's under Results.

## Trim reach, crossings and margins

These sweeps run outside CI. `make trim-margin` ran on the drawn blocks of commit 9ed49b6 (the core, the resistor and the latch each extracted, R(16) = 259.3 kΩ). The ideal code is the fractional code that gives 1.000 MHz at 1.8 V and 27 °C, and a sample can be trimmed while it lies within -0.5 to 31.5.

| Corner | Codes chosen | Ideal codes | Spare codes at the near end | Worst clock error of the three nearest the end (%) |
|---|---|---|---|---|
| ss_cold | 27 to 30 | 26.52 to 30.22 | 1.28 | 1.15 |
| ff_hot | 1 to 5 | 0.81 to 4.63 | 1.31 | 2.11 |
| ss_passive_low (ss, res and cap low) | 0 to 4 | 0.25 to 4.04 | 0.75 | 1.58 |
| ff_passive_high (ff, res and cap high) | 27 to 31 | 27.13 to 30.86 | 0.64 | 1.74 |

In this run every one of the 30 samples at each crossing was trimmable with at least 0.64 code to spare, so the design target of 0.5 code was met at all four crossings. The three samples nearest each end stayed within the clock row's 5% over supply and temperature, and all but one within the stretch limit of 2%: sample 30 at ff_hot, code 2, read 2.11% at 1.95 V and -40 °C. The samples span about 30.7 codes at the passive crossings.

R(16) was centred by the method used before the blocks were drawn. The same sweep at R(16) = 261.4 kΩ (commit ddee6dc, the core before its set and reset lanes were shielded) gave ideal codes of 0.61 to 4.41 at ss_passive_low and 27.51 to 31.23 at ff_passive_high, 1.11 and 0.27 code to spare. The codes are geometric, so a move of R(16) by 1.0195^-0.42 shifts every ideal code by -0.42 and splits the spare equally, which set 259.3 kΩ. The run above is at that value and reads 0.75 and 0.64. The earlier spread of 31.31 codes (commit fa07655) came down to about 30.7, because the resistor's body mismatch falls at 1.41 µm and the charging mirror's copy ratio (1.17%) and the comparator delay with its offset (0.95%) set the rest (make model-records, under Records).

At ff_passive_high the top of the range does not reach every part on the current blocks: a second set of 30 samples, on the macro of commit 7a46b59 extracted as one cell, holds one whose ideal code lies above 31.5 (run S in doc/datasheet.md, under Trim).

`make crossings` ran each block's shortest bench in the 1 MHz range on the schematic at commit 7d75ee8 (the circuit of fa07655). It was not run again in that range after the start-up, the timing resistor and the comparator's input pair changed, so its comparator delays are those of the former pair. The reference starts and loops within its rows, the oscillator starts with a duty cycle of 49.3 to 50.0% and within 0.5 to 2.0 MHz, and the comparator bench's delay stays under 15 ns at every crossing:

| Crossing | osc (MHz, duty %, µA) | ref (start µs, return ratio dB) | comparator delay (ns) |
|---|---|---|---|
| ss, 1.6 V, -40 °C | 0.817, 49.98, 20.6 | 1.41, -22.4 | 14.9 |
| ff, 1.6 V, 105 °C | 1.359, 49.63, 19.4 | 1.75, -16.5 | 10.5 |
| ss, 1.6 V, 105 °C | 0.835, 49.94, 13.9 | 2.11, -16.3 | 12.4 |
| ff, 1.95 V, -40 °C | 1.362, 49.99, 30.4 | 1.13, -22.3 | 12.5 |
| ss with res and cap low, 1.6 V, -40 °C | 1.375, 49.96, 27.5 | 1.32, -22.3 | 14.9 |
| ss with res and cap low, 1.95 V, 105 °C | 1.399, 49.32, 20.5 | 1.70, -16.3 | 12.6 |
| ff with res and cap high, 1.6 V, -40 °C | 0.804, 49.99, 20.8 | 1.35, -22.4 | 13.2 |
| ff with res and cap high, 1.95 V, 105 °C | 0.826, 49.91, 16.6 | 1.91, -16.7 | 10.6 |

These are schematic runs at code 16. The schematic's comparator is faster than the extracted one and its delay rises less when hot, so K = 8, chosen on the extraction, overcompensates here: at ss and 1.6 V the frequency at 105 °C is 2.2% above that at -40 °C, where with K = 3 it was 1.8% below.

`make crossings RANGE=lf` ran the same eight crossings in the 32.768 kHz range on the schematic at commit 61d4b97, at code_lf 16, with osc_lf as the oscillator bench. The comparator bench runs there with hfb high, so that one tail unit of five conducts, from 0.3 µA through one mirror unit and a ramp current of a quarter of that, which are the range's currents at tt. The ref bench ties core_lf low inside its loaded core, so the reference's start and return ratio were not run in this range. Every crossing starts, and the comparator delay lies between 7.1 ns when hot and 75.7 ns at -40 °C:

| Crossing | osc_lf (kHz, duty %, µA) | comparator delay (ns) |
|---|---|---|
| ss, 1.6 V, -40 °C | 26.59, 49.98, 1.99 | 75.4 |
| ff, 1.6 V, 105 °C | 57.96, 66.76, 8.51 (at a 10 ns step 43.22, 50.00, 1.58) | 7.1 |
| ss, 1.6 V, 105 °C | 27.34, 49.92, 1.11 | 16.4 |
| ff, 1.95 V, -40 °C | 43.67, 50.00, 2.79 | 68.6 |
| ss with res and cap low, 1.6 V, -40 °C | 45.09, 49.96, 2.67 | 75.7 |
| ss with res and cap low, 1.95 V, 105 °C | 45.76, 49.95, 1.62 | 15.4 |
| ff with res and cap high, 1.6 V, -40 °C | 25.93, 50.01, 1.95 | 72.7 |
| ff with res and cap high, 1.95 V, 105 °C | 26.96, 49.99, 18.80 (at a 10 ns step 26.92, 50.00, 1.33) | 9.0 |

At 61d4b97 osc_lf stepped at up to 100 ns. At the two hot crossings marked, the gear method held the latch at its metastable point for whole half periods, with clk_raw near 0.7 V and current flowing across the latch, so the duty cycle at ff, 1.6 V and 105 °C read 66.76% and `make crossings RANGE=lf` failed on the duty limit of 40 to 60%. The same two decks at a 10 ns step run at 50.00% with no such current, so those figures are the integration's and not the circuit's. The 32.768 kHz decks of clock_lf stepped at up to 100 ns as well. Since then every 32.768 kHz transient steps at 20 ns at most (hokwakeosc/stimulus.py, benches/osc_lf.spice; doc/failures.md, "Latch held at its metastable point by large steps"), and the crossings have not been run again at that step. The comparator delays above are the bench's own and are not affected.

`make margins` ran on the schematic in each range at commit 61d4b97, at the code that clock or clock_lf chooses on the schematic at 1.8 V and 27 °C. Saturation margins (V_DS − V_DSAT) are the smallest over rises 4 to 9 of clk_raw, the comparator's with the ramp at 95% of vd. They are read on the devices that conduct in the range: the charging source xsrc_a1, its cascode xcas_a1 and the tail unit xtail1 in the 1 MHz range, and in the 32.768 kHz range the lower of the two series source units (xsrc_a_lf3), the range's own cascode xcas_a_lf and xtail1. The 32.768 kHz run steps at 10 ns, since at 50 ns the latch stalled at ff_hot as in osc_lf above.

| Device, 1 MHz range | tt, code 13 (mV) | ss_cold, code 25 (mV) | ff_hot, code 0 (mV) |
|---|---|---|---|
| charging source | 337 | 564 | 91 |
| its cascode | 707 | 173 | 1269 |
| cascode bias (xbs) | 769 | 87 | 1458 |
| comparator tail | 582 | 68 | 1138 |
| comparator input pair | 539 | 809 | 201 |
| M1, M2, P1 | 499, 661, 567 | 598, 118, 160 | 379, 1233, 1007 |

| Device, 32.768 kHz range | tt, code_lf 15 (mV) | ss_cold, code_lf 27 (mV) | ff_hot, code_lf 1 (mV) |
|---|---|---|---|
| charging source | 245 | 473 | 16 |
| its cascode | 835 | 288 | 1415 |
| cascode bias (xbs) | 864 | 163 | 1579 |
| comparator tail | 810 | 251 | 1408 |
| comparator input pair | 490 | 775 | 140 |
| M1, M2, P1 | 424, 832, 751 | 537, 260, 311 | 283, 1441, 1238 |

The design target is 80 mV for every margin at ss_cold in both ranges, and for the pair at ff_hot 100 mV in the 1 MHz range and 80 mV in the 32.768 kHz range. The comparator tail misses it in the 1 MHz range with 68 mV at ss_cold. It kept 165 mV in the run at 9283c56, before the input pair went from w = 16.5, l = 1 to w = 8.25, l = 2. The pair's larger V_SG at W/L 4 lifts the common source and is the likely cause, but the former pair was not run again to confirm it. Every other margin meets its target. The 32.768 kHz source keeps only 16 mV at ff_hot, where no target applies, because xcas_a_lf holds cas_a near vbp so that the source works at the mirror input's own V_SD.

The same runs read the start-up branch's current while the loop runs, the drain currents of xsk and xsn averaged over the same cycles, against a design target of 50 nA:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| start-up branch, 1 MHz range (nA) | 0.55 | 0.70 | 0.34 |
| start-up branch, 32.768 kHz range (nA) | 0.009 | 0.020 | 0.008 |
| supply current at the trimmed code, 1 MHz range (µA) | 19.4 | 23.9 | 14.5 |
| supply current at the trimmed code, 32.768 kHz range (µA) | 1.89 | 2.47 | 1.34 |

What remains of the start-up's current is the leakage of the two nfets. In power-down at ff_hot, code 16 of both buses, each cell's supply switches and every other pfet on vdd are summed:

| Cell | core_lf low (nA) | core_lf high (nA) |
|---|---|---|
| reference | 2.99 | 2.72 |
| ramps | 0.02 | 0.02 |
| each comparator | 0.35 | 0.35 |
| rest (latch, tap trees and wells) | 1.38 | 1.38 |
| all | 5.09 | 4.82 |

These runs predate the vd clamp xcv in hko_ref. sleep_cells run again with it (commit e3d9016, schematic) reads the same currents to 0.01 nA, and the runs of the running oscillator were not repeated.

## The deep n-well

The diode's isolated p-well is also a vertical NPN, so its deep n-well is tied to the anode. `make npn` replaces each 9 µm² diode unit with nine 1 × 1 µm npn_05v5 devices in a copy of the project and runs the ref bench there under `signoff sim` (schematic). It ran on the circuit of commit fa07655 (K = 8), before the start-up changed. The supply current is that of the en-edge copy of the reference, averaged from 7 to 8 µs:

| Corner | Junction | Supply current (µA) | V_D (V) |
|---|---|---|---|
| tt | pw2nd diode | 20.50 | 0.6023 |
| tt | npn, collector on the anode | 22.35 | 0.6713 |
| tt | npn, collector on vdd | 160.35 | 0.7725 |
| ss_cold | pw2nd diode | 20.02 | 0.7192 |
| ss_cold | npn, collector on the anode | 21.88 | 0.8034 |
| ss_cold | npn, collector on vdd | 114.24 | 0.8731 |

With the collector on vdd the current budget is broken several times over. On the anode the junction stays a two-terminal diode, and the V_D difference is that between the npn card's emitter and the pw2nd card, not a collector current.

## Use

| Command | What it does |
|---|---|
| `make layout` | draws the core, the latch, the resistor and the macro in Magic (layout/*.tcl), writes the macro's LEF, extracts the core and the macro, writes the project's extractions (build/layout/hko_core.extracted.spice and hokwakeosc.extracted.spice), checks the deep n-well tie and runs Magic's antenna check on every drawn cell |
| `make sim` | builds the layout and runs the oscillator at tt and code 16, printing frequency, duty cycle and supply current |
| `make check` | builds the layout, runs the netlist lint, the Python tests and the wake-up logic's bench, then `signoff run` on signoff/hko_core.toml, hko_rtim.toml, hko_latch.toml, hokwakeosc_macro.toml and hokwakeosc.toml, and prints signoff/pending |
| `make margins` | saturation margins, branch currents and the start-up branch's current at the code each corner is trimmed to, and each cell's power-down current, on the schematic in the 1 MHz range (RANGE=lf for the 32.768 kHz range) |
| `make crossings` | the ref, osc and comparator benches at the crossings of process, supply, temperature and passives, on the schematic in the 1 MHz range (RANGE=lf runs osc_lf and the comparator bench in the 32.768 kHz range) |
| `make trim-margin` | the trim search on 30 mismatch samples at ss_cold, ff_hot and the two passive crossings, on the drawn blocks |
| `make npn` | the ref bench with npn_05v5 devices standing in for the diode junction, on the schematic |
| `make model-records` | the model's frequency over temperature and supply at each corner after a trim chosen with the model, the share of each term, and its mismatch sigma beside the transistors', on the extracted core |
| `make flow` | the stock OpenROAD flow on hko_wake for sky130hd, with its slack and routing figures |
| `make datasheet` | installs matplotlib and draws the datasheet's plots from a whole run and the model records |

`make lint`, `make test`, `make rtl`, `make layout-gds`, `make layout-check`, `make lef` and `make layout-png` run single steps. The sweeps from `make margins` to `make model-records` run outside CI and write their tables under build/sweeps and build/records. CI runs `.ci/run`, which installs what it uses and calls `make check`.

The project needs `signoff`, the sign-off command of this design flow, on the PATH, with ngspice 45, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD and Python 3 with numpy, scipy and pytest, the SKY130 PDK under $PDK_ROOT and OpenROAD-flow-scripts under $FLOW_HOME. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.95 V |
| rst_n | input | low clears the wake-up logic and holds the core off; asserted by the system while vdd ramps |
| en | input | high runs the oscillator, low is power-down |
| lf | input | high selects the 32.768 kHz range; may change at any time |
| t[4:0] | input | trim code of the 1 MHz range, 16 at reset; each step raises the frequency by about 1.95%; static while en is high |
| t_lf[4:0] | input | trim code of the 32.768 kHz range, with the same steps; static while en is high |
| clk_out | output | clock of the selected range, low until clock_ok, never a pulse under 40% of the shorter period |
| clock_ok | output | high from the twelfth rising edge of clk_raw after en, from the ninth after an en-low pulse while running, and after a range change from the tenth edge into 1 MHz or the ninth into 32.768 kHz |

## Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: hko_ref, hko_ramp, hko_comp, the core hko_core that holds them, hko_rtim (typed out by scripts/gen_rtim.py), hko_latch, and the analog top hokwakeosc |
| layout/ | the Magic scripts that draw hko_core, hko_rtim, hko_latch and the macro hokwakeosc, and draw.tcl, the drawing helpers that they share |
| lef/ | hokwakeosc.lef, the macro's abstract as Magic writes it in `make layout`, committed as a view |
| rtl/ | hko_wake.sv and its self-checking bench |
| flow/ | the stock flow's configuration for hko_wake, its SDC and hook scripts |
| benches/ | ngspice decks (osc, osc_lf, ref, sleep, and the schematic-only margins and sleep_cells), the shared oscillator stimulus, the command benches trim, clock (with `lf` for the 32.768 kHz range), wake (with `lf` and `switch` for the range's wakes and changes), reach, model, noise, logic and flow, and block benches |
| hokwakeosc/ | runner.py (ngspice in batch and in a session, log reading, the command benches' environment), measure.py (waveform readers), stimulus.py (trim sources and the oscillator deck), search.py (trim search), trim.py (code arithmetic), model.py (the period model), blocks.py (the model's block simulations), noise.py (the jitter estimate), logic_report.py (logic and flow report readers) and lint.py |
| scripts/ | the extraction writer, the deep n-well check, the antenna check, the layout picture, the sweeps, the model records, the flow script, the datasheet plots and the npn stand-in |
| sweeps/ | the configuration of the sweeps, with the passive crossings as corners |
| tests/ | pytest cases, and in tests/cases the inputs that they and the planted faults use |
| signoff/ | the sign-off configurations (hokwakeosc of kind models, and hko_core, hko_rtim, hko_latch and hokwakeosc_macro of kind analog), the locked limits and the pending list |
| doc/ | the datasheet and its plots, the design review table, the record of design failures and the layout pictures |
