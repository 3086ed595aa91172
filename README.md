# hokwakeosc

hokwakeosc is a 1 MHz relaxation-oscillator hard macro on SKY130 that serves as the always-on system clock of a microcontroller. It runs from 1.6 to 1.95 V over -40 to 105 °C and is trimmed once at 27 °C with a 5-bit code. It draws a few nanoamps in power-down, and a small wake-up block passes the clock on only after eight full cycles, so the core never sees a runt pulse.

Two MIM capacitors are charged in turn by a current that one pw2nd diode voltage sets across a res_high_po timing resistor, and each ramp is compared with that same diode voltage. The diode's spread cancels and the period follows R·C. The pair ratio K = 8 of the self-biased reference adds a PTAT term against the resistor's tempco and the comparator delay's rise with temperature, and the trim taps are geometric (1.95% a step).

The timing resistor has no res_generic_po segment. In the kit's ngspice models the res_high_po body has a first-order tempco of +0.514e-3/K and res_generic_po one of +0.892e-3/K, so both are positive and a series segment of the second can only add to the first. The null is set instead by the pair ratio K, since V_R = V_D + n·U_T·ln K makes V_D/V_R fall with temperature while R rises.

```
              t[4:0]
                 |
           +-----v-----+
           | hko_rtim  |  timing resistor, geometric taps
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
                          rst_n, en ---------------------------------------------->+---v---------+
                                                                     core_en <-----| hko_wake    |--> clk_out
                                                                                   | (RTL)       |--> clock_ok
                                                                                   +-------------+
```

## Results

Every figure in this section is from the whole run of `.ci/run` on a clean clone at commit fa07655 (`make check`, 21 minutes on 8 cores, and the same table at b35fc3a, with only documents changed, in 29 minutes beside a sweep on three cores), with the core extracted from its layout (build/layout/hko_core.extracted.spice), hko_rtim and hko_latch as schematic with estimated wire loads, at reltol 1e-4. signoff labels the analog rows "met on the schematic" because two of the three blocks have no layout. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.6 V, -40 °C, res and cap high) and ff_hot (ff, 1.95 V, 105 °C, res and cap low). signoff/hokwakeosc.toml ends SIGNOFF PASS, with all three planted faults caught. signoff/hko_core.toml ends SIGNOFF OPEN with DRC, LVS and its layout fault passing and its osc_typical row open (see below).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| frequency at code 16 (MHz) | 0.95 to 1.05 at tt, 0.5 to 2.0 everywhere | 0.986 | 0.784 | 1.276 | osc |
| duty cycle at code 16 (%) | 40 to 60 | 49.94 | 49.94 | 49.36 | osc |
| active supply current (µA) | 40 at tt | 21.8 | 20.5 | 22.0 | osc |
| trim code chosen at 1.8 V, 27 °C | | 17 | 28 | 3 | clock |
| worst error after trim over 1.6 to 1.95 V, -40 to 105 °C (%) | 5 (stretch 2) | 1.37 | 1.13 | 0.84 | clock |
| reference settling from en or a supply ramp (µs) | 3 | 1.53 | 1.53 | 1.79 | ref |
| reference return ratio (dB) | -6 | -19.8 | -22.4 | -16.6 | ref |
| clock_ok after en (µs) | 12 | 7.20 | 7.53 | 6.66 | wake |
| clock_ok after an en-low pulse while running (µs) | | 10.05 | 10.66 | 10.67 | wake |
| narrowest clk_out pulse over period | 0.4 | 0.499 | 0.499 | 0.500 | wake |
| power-down supply current (nA) | 100 at ff_hot | | | 4.86 | sleep |
| trim range above and below code 16 (%) | 20 each at tt | 33.6, 26.5 | | | trim |
| largest step between codes (%) | 2 at tt | 1.952 | | | trim |
| model against transistors at code 16 (%) | 2 | 0.25 | 0.43 | 0.09 | model |
| rms period jitter, an estimate from .noise (%) | 0.05, stretch | 0.043 | 0.032 | 0.063 | noise |

Over 30 mismatch samples at ss_cold every sample starts, the duty cycle stays within 48.96 to 51.22%, and the untrimmed frequency has a sigma over mean of 1.66% (limit 4%). The wake-up logic's bench ran 22815 checks with no failure and no unknown output after the reset test. The stock OpenROAD flow placed and routed hko_wake in 79 standard cells on a 60 × 60 µm die with no routing violation, and its worst slacks over the slow and fast corners, with a 5% derate, are 16.49 ns for setup and 0.078 ns for hold.

The core's own configuration holds its osc_typical row open, because signoff holds a row while a block of its bench (hko_rtim and hko_latch) has no layout. Its osc_typical/schematic item, which runs the extracted core with those two as schematic, passes at 0.986 MHz. The jitter estimate misses its stretch limit at ff_hot, and the trim's spare-code target is missed at the passive crossings (signoff/pending, doc/failures.md).

Every one of the clock row's 18 points after trim lies within 1.37%, so the stretch limit of 2% now holds everywhere. The frequency error after trim, in percent:

| Point | tt, code 17 | ss_cold, code 28 | ff_hot, code 3 |
|---|---|---|---|
| 1.6 V, -40 °C | +0.81 | -0.98 | +0.37 |
| 1.95 V, -40 °C | +1.37 | -0.32 | +0.84 |
| 1.6 V, 27 °C | +0.38 | -1.13 | -0.41 |
| 1.95 V, 27 °C | +0.65 | -0.79 | -0.21 |
| 1.6 V, 105 °C | +0.25 | -0.92 | -0.61 |
| 1.95 V, 105 °C | +0.33 | -0.83 | -0.23 |

Most of each column is the half step that the trim leaves at 27 °C. The drift from -40 to 105 °C is at most 1.04% at any corner since the pair ratio K went from 3 to 8, which adds PTAT to V_R against the resistor's tempco and the rise of the extracted comparator's delay when hot. R(16) is 261.4 kΩ, centred on the trim spread of 30 mismatch samples at the passive crossings rather than on tt, so tt runs at 0.986 MHz at code 16 and trims to code 17.

## Model

hokwakeosc/model.py gives each half period as C (V_D + V_os - V_0) / (a I) + t_d with I = V_R / R, and the period as the sum of the two halves. Its parameters come from block simulations of the netlist that the corner simulates, the extracted core, through the core's ports (hokwakeosc/blocks.py). With both ramps held in reset by sources, the run reads V_D, V_R and the branch current. Ramp a and then ramp b is released through a source with a 1 ns edge, and a straight-line fit from 25 to 90% of the swing gives the slope a·I/C and V_0, the line's value at the release. V_os is vd at the ramp's crossing of vd less V_D, and the comparator delay runs from that crossing to set at mid-rail, so the comparator's input offset is inside it at the ramp's own slope. A run of hko_latch driving the core's reset switches gives the set-to-release delay, and hko_rtim alone at V_R and the corner's code gives R. The model bench (benches/model.py) then runs the whole oscillator at the same corner and code in the same ngspice session and prints model.error_pct.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| V_D | 0.6022 | 0.7193 | 0.4291 | V |
| V_R | 0.6865 | 0.7907 | 0.5271 | V |
| R at code 16 | 261.96 | 286.64 | 236.39 | kΩ |
| I | 2.621 | 2.758 | 2.230 | µA |
| C/a, ramp a and b | 2.076, 2.073 | 2.338, 2.336 | 1.839, 1.836 | pF |
| V_0, ramp a and b | -3.4, -3.2 | -0.9, -0.8 | -8.0, -7.9 | mV |
| V_os, ramp a and b | +0.06, +0.10 | -0.02, -0.00 | +0.35, +0.42 | mV |
| comparator delay, ramp a and b | 28.7, 28.1 | 29.4, 28.8 | 32.5, 31.7 | ns |
| latch delay, ramp a and b | 0.51, 0.52 | 0.80, 0.72 | 0.39, 0.43 | ns |
| model frequency | 0.9837 | 0.7813 | 1.2726 | MHz |
| transistor frequency | 0.9862 | 0.7847 | 1.2737 | MHz |
| difference | 0.25 | 0.43 | 0.09 | % |

The model is slow by 0.1 to 0.4% at every corner, and the cause of that small offset was not isolated. Every block deck instantiates the core, the resistor and the latch in the top cell's order, because ngspice draws a mismatch sample anew for each circuit in instance order (doc/failures.md). `make model-records` uses the same block runs for the records too long for CI, listed under Records below. The planted fault reset_switch_long, which draws both ramp reset switches at w=0.42 l=8, is caught by this row: the blocks, with each ramp held in reset for microseconds, see it start about 0.23 V up, while in the loop each ramp is only partly reset within the other's half period, and in the whole run the model misses the transistors by 60.8 to 81.9% over the three corners. The start-up fault (startup_open) is caught by ref_start at 7 µs.

### Records

`make model-records` (scripts/model_records.py) chooses each corner's code with the model at 1.8 V and 27 °C and then runs the block simulations at -40, -10, 27, 65 and 105 °C and 1.6, 1.8 and 1.95 V, on the extracted core of commit fa07655. The model's frequency after trim stays within 0.990 and 1.012 MHz at every corner. It picks the transistors' codes at tt (17) and ff_hot (3), and code 29 against their 28 at ss_cold, where the two codes lie either side of 1.000 MHz. Each term's share of the change from 1.8 V and 27 °C, with that term's parameters at the point and the others at the trim point, at tt:

| Point | V_D and V_R | R | C/a | V_0 | V_os | comparator delay | latch delay | cross terms |
|---|---|---|---|---|---|---|---|---|
| 1.6 V, -40 °C | -3.22 | +2.71 | -0.38 | +0.32 | +0.01 | +0.80 | -0.03 | -0.15 |
| 1.95 V, -40 °C | -2.78 | +2.76 | -0.13 | +0.10 | +0.01 | +0.72 | +0.02 | -0.09 |
| 1.6 V, 105 °C | +6.52 | -4.23 | -0.06 | -0.20 | -0.03 | -1.59 | -0.03 | -0.42 |
| 1.95 V, 105 °C | +7.03 | -4.17 | +0.24 | -0.44 | -0.03 | -2.05 | +0.01 | -0.57 |

The shares at ss_cold and ff_hot are within 0.2% of these, except C/a at ff_hot, 1.6 V and 105 °C (-0.51%). K sets the reference's PTAT share against the resistor and the comparator delay, which together take 5.7 to 6.2% off at 105 °C.

The same block runs on 30 mismatch samples at ss_cold and code 16 give a model sigma over mean of 1.743%, equal to the transistors' 1.743% in the same runs, and no sample's model is more than 0.45% from its transistors. The osc bench's 1.66% (row lowv_sigma) times other edges of a longer run. One term at a time, the charging mirror's copy ratio C/a gives 1.13% and the comparator delay, with its offset inside it, 1.05%, while the reference and the resistor give 0.07% each. Those two terms set the spread of the trim code.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the period jitter (noise.jitter_pct) is an estimate from .noise at fixed operating points, on the corner's netlist. The noise bench (benches/noise.py, hokwakeosc/noise.py) first releases ramp a in a short transient for the slope, the half period and the comparator delay. It then holds ramp a at the level that puts set_a at mid-rail, found by bisection, and takes the comparator's input-referred density (vd included), the densities of vd and rtop, and those of the current into ramp a and of the difference of the two ramps' currents. The threshold noise is averaged over the comparator delay, with the density above the comparator's -3 dB bandwidth held at its value there, and divided by the slope, which is the model's dT/dV_D. The current noise is averaged over a half period, and the reset switch's kT/C is added. The parts are independent, except that vd and the shared part of the current are correlated between the two halves of a period.

| Part (rms, code 16) | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| comparator threshold, vd included | 336 | 304 | 399 | ps |
| of which vd | 45 | 37 | 60 | ps |
| charging current | 278 | 273 | 284 | ps |
| of which V_R | 40 | 29 | 59 | ps |
| reset kT/C | 50 | 45 | 62 | ps |
| period jitter, estimate | 0.043 | 0.032 | 0.063 | % |

Before its spectra the bench runs one res_high_po unit in .noise at the corner and fails unless its density is within 2% of √(4kTR). It read a ratio of 1.0000 at every corner, so the kit's model of the timing resistor does make noise in this analysis, and every deck runs without KLU, which breaks .noise. The estimate leaves out the comparator as a time-varying circuit, the latch's own noise, supply noise and mismatch, and it is made at code 16 only.

## Wake-up logic

benches/logic.py builds rtl/ from source with Icarus and runs rtl/tb_hko_wake.sv under signoff, printing logic.failures and logic.unknown. The testbench forces every flop and the gate latch to 1 with no initial values in the RTL before the reset test, and sweeps en-low pulses of 10 ns to 3 µs over 64 phases of clk_raw. The planted fault gate_latch_high_phase makes the clock gate transparent while clk_raw is high and gives 2315 failures.

scripts/flow.sh runs the stock OpenROAD flow of $FLOW_HOME on hko_wake for sky130hd with flow/config.mk, at the slow corner ss_n40C_1v60 and the fast corner ff_n40C_1v95 (CORNERS = slow fast). flow/hko_wake.sdc sets clk_raw at 1000 ns with a 600 ns high phase, a 5% derate on cells and nets, and a 20 ns bound on the asynchronous inputs rst_n and en and on core_en. It disables busy's reset-to-output arc and declares the hold half of the clock gating check false from busy, each with its reason. benches/flow.py reads setup and hold slack at each corner, the routing violations and the cell count from the flow's own reports, and fails on a missing report or a line it cannot read. `make flow` runs it alone, in about 1.5 minutes on one thread.

| Figure | Slow corner | Fast corner |
|---|---|---|
| setup slack (ns) | 16.49 | 17.24 |
| hold slack (ns) | 0.249 | 0.078 |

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

![hko_core layout](doc/hko_core.png)

layout/hko_core.tcl draws hko_core, 280.7 × 216.4 µm (60,848 µm²), from the kit's device generators with straight metal. From the top: the lvt PMOS row of the mirror input, the diode-branch mirror (each w = 100 unit as two 50 µm halves) and both charging sources in common centroid with a dummy at each end; the M1:M2 row as half units, eight of M2, the two of M1 and eight of M2 with p-taps among them and a dummy at each end, with the two pw2nd units in their deep n-well rings and the hold and kick capacitors beside it; the two comparators mirrored about the vertical axis, each input pair interdigitated ABBA between dummies, with the ramp cascodes and reset switches between them; and the four timing capacitor units in a b b a. A p-tap ring on vss surrounds the core, and every port is labelled on metal in the top cell. In the whole run it passes Magic's full rules and KLayout's deck with no error, and LVS matches.

`make layout` extracts the core with `signoff extract` and writes the project's own netlist with two corrections, each checked. Every pw2nd line gets rs_int=0, since Magic writes only area and perimeter, and their count must be 2. The metal4 over metal3 area term that Magic adds inside each MIM unit (39.9 fF for a 22.2 µm unit) is taken off the capacitor between its plates. The kit's tech file orders the capm plane after metal5, so the capm plate, on the metal4 net between the two metals, shields nothing in the extraction, while the device model's 2.0 fF/µm² already holds that field. The extraction holds the same MIM devices as the schematic, so each ramp's device capacitance matches exactly, and the ramps carry 35.6 and 34.6 fF of wiring besides (1.8% of 2.0 pF), which every extracted frequency, and so the centring of R(16), includes. LVS cannot show where the deep n-well is tied, because Magic extracts no device for it, so `make layout-check` asks Magic for the node of each deep n-well's n-tap ring and fails unless there are exactly two and both are on vd.

Before the core was drawn, its children lost their estimated wire loads, and the top kept loads only on the nets that leave the core. Each bench was run once at tt on the schematic then (signoff sim, with the cells of commit ff54bb9). The oscillator moved from 0.997 to 1.007 MHz at code 16, the reference settled in 1.09 µs instead of 1.11 µs with the same return ratio (-19.9 dB), clock_ok came at 7.92 µs instead of 7.98 µs, and the power-down current (3.31 nA) and the trim range and step (33.0%, 26.2%, 1.92%) did not move. The clock row's worst point at tt went from 1.84% to 2.78%, because the tt search still chose code 16, now 0.7% fast.

## Trim reach, crossings and margins

These sweeps run outside CI. `make trim-margin` ran on the extracted core of commit fa07655 (K = 8, R(16) = 261.4 kΩ). The ideal code is the fractional code that gives 1.000 MHz at 1.8 V and 27 °C, and a sample can be trimmed while it lies within -0.5 to 31.5.

| Corner | Codes chosen | Ideal codes | Spare codes at the near end | Worst clock error of the three nearest the end (%) |
|---|---|---|---|---|
| ss_cold | 26 to 30 | 26.21 to 30.17 | 1.33 | 1.44 |
| ff_hot | 1 to 5 | 0.81 to 4.92 | 1.31 | 1.62 |
| ss_passive_low (ss, res and cap low) | 0 to 4 | -0.15 to 3.99 | 0.35 | 1.19 |
| ff_passive_high (ff, res and cap high) | 27 to 31 | 27.22 to 31.16 | 0.34 | 1.73 |

Every sample can be trimmed, and the three nearest each end stay within 1.73% over supply and temperature, inside the stretch limit. The design target of 0.5 spare code is missed at both passive crossings by the same margin. The samples span 31.31 codes, so the centring at 261.4 kΩ, which split the spare equally, is the best that R(16) alone can do. The same sweep at R(16) = 257.8 kΩ had put one sample at ss_passive_low at an ideal code of -0.87, out of reach. The model records show where the spread comes from: the charging mirror's copy ratio and the comparator's offset, 1.1% each in sigma (doc/failures.md).

`make crossings` ran each block's shortest bench on the schematic at commit 7d75ee8 (the circuit of fa07655). The reference starts and loops within its rows, the oscillator starts with a duty cycle of 49.3 to 50.0% and within 0.5 to 2.0 MHz, and the comparator bench's delay stays under 15 ns at every crossing:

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

`make margins` ran on the schematic at commit fa07655 at the code each extreme is trimmed to on the schematic, which runs about 4.5% faster than the extraction. Saturation margins (V_DS − V_DSAT) are the smallest over the running cycles, the comparator's with the ramp at 95% of vd:

| Device | ss_cold, code 26 (mV) | ff_hot, code 0 (mV) |
|---|---|---|
| charging source | 563 | 88 |
| its cascode | 172 | 1267 |
| cascode bias (xbs) | 86 | 1456 |
| comparator tail | 165 | 1252 |
| comparator input pair | 759 | 147 |
| M1, M2, P1 | 598, 117, 159 | 378, 1232, 1007 |

Every margin at ss_cold meets the design target of 80 mV, and the pair at ff_hot meets 100 mV. M2 had 138 mV in the run before K went from 3 to 8 (commit a44185d). In power-down at ff_hot, code 16, the reference draws 2.95 nA (1.13 nA with K = 3, since M2 is now eight units), the ramps nothing measurable, each comparator 0.35 nA and the rest (latch, tap tree and wells) 1.19 nA, 4.85 nA in all.

## The deep n-well

The diode's isolated p-well is also a vertical NPN, so its deep n-well is tied to the anode. `make npn` replaces each 9 µm² diode unit with nine 1 × 1 µm npn_05v5 devices in a copy of the project and runs the ref bench there under `signoff sim` (schematic). It ran on the circuit of commit fa07655 (K = 8). The supply current is that of the en-edge copy of the reference, averaged from 7 to 8 µs:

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
| `make layout` | draws the core from layout/hko_core.tcl in Magic, extracts it, writes the project's extraction (build/layout/hko_core.extracted.spice) and checks the deep n-well tie |
| `make sim` | builds the layout and runs the oscillator at tt and code 16, printing frequency, duty cycle and supply current |
| `make check` | builds the layout, runs the netlist lint, the Python tests and the wake-up logic's bench, then `signoff run` on signoff/hko_core.toml and signoff/hokwakeosc.toml, and prints signoff/pending |
| `make margins` | saturation margins and branch currents at the code each extreme is trimmed to, and each cell's power-down current, on the schematic |
| `make crossings` | the ref, osc and comparator benches at the crossings of process, supply, temperature and passives, on the schematic |
| `make trim-margin` | the trim search on 30 mismatch samples at ss_cold, ff_hot and the two passive crossings, on the extracted core |
| `make npn` | the ref bench with npn_05v5 devices standing in for the diode junction, on the schematic |
| `make model-records` | the model's frequency over temperature and supply at each corner after a trim chosen with the model, the share of each term, and its mismatch sigma beside the transistors', on the extracted core |
| `make flow` | the stock OpenROAD flow on hko_wake for sky130hd, with its slack and routing figures |
| `make datasheet` | installs matplotlib and draws the datasheet's plots from a whole run and the model records |

`make lint`, `make test`, `make rtl`, `make layout-gds`, `make layout-check` and `make layout-png` run single steps. The sweeps from `make margins` to `make model-records` run outside CI and write their tables under build/sweeps and build/records. CI runs `.ci/run`, which installs what it uses and calls `make check`.

The project needs `signoff`, the sign-off command of this design flow, on the PATH, with ngspice 45, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD and Python 3 with numpy, scipy and pytest, the SKY130 PDK under $PDK_ROOT and OpenROAD-flow-scripts under $FLOW_HOME. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.95 V |
| rst_n | input | low clears the wake-up logic and holds the core off; asserted by the system while vdd ramps |
| en | input | high runs the oscillator, low is power-down |
| t[4:0] | input | trim code, 16 at reset; each step raises the frequency by about 1.95%; static while en is high |
| clk_out | output | 1 MHz clock, low until clock_ok, never a pulse under 40% of the period |
| clock_ok | output | high from the twelfth rising edge of clk_raw after en, and from the ninth after an en-low pulse while running |

## Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: hko_ref, hko_ramp, hko_comp, the core hko_core that holds them, hko_rtim (typed out by scripts/gen_rtim.py), hko_latch, and the analog top hokwakeosc |
| layout/ | hko_core.tcl, the Magic script that draws the core |
| rtl/ | hko_wake.sv and its self-checking bench |
| flow/ | the stock flow's configuration for hko_wake, its SDC and hook scripts |
| benches/ | ngspice decks (osc, ref, sleep, trim, and the schematic-only margins and sleep_cells), the shared oscillator stimulus, the command benches clock, wake, reach, model, noise, logic and flow, and block benches |
| hokwakeosc/ | runner.py (ngspice in batch and in a session, log reading, the command benches' environment), measure.py (waveform readers), stimulus.py (trim sources and the oscillator deck), search.py (trim search), trim.py (code arithmetic), model.py (the period model), blocks.py (the model's block simulations), noise.py (the jitter estimate), logic_report.py (logic and flow report readers) and lint.py |
| scripts/ | the extraction writer, the deep n-well check, the layout picture, the sweeps, the model records, the flow script, the datasheet plots and the npn stand-in |
| sweeps/ | the configuration of the sweeps, with the passive crossings as corners |
| tests/ | pytest cases, and in tests/cases the inputs that they and the planted faults use |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet and its plots, the design review table, the record of design failures and the layout picture |
