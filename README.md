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

Every figure in this table is from the whole run of `make check` on a clean clone (`.ci/run`, commit 11ffb3f), with the core extracted from its layout (build/layout/hko_core.extracted.spice), hko_rtim and hko_latch as schematic with estimated wire loads, at reltol 1e-4. signoff labels these rows "met on the schematic" because two of the three blocks have no layout. The model is not built yet. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.6 V, -40 °C, res and cap high) and ff_hot (ff, 1.95 V, 105 °C, res and cap low).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| frequency at code 16 (MHz) | 0.95 to 1.05 at tt, 0.5 to 2.0 everywhere | 1.003 | 0.807 | 1.263 | osc |
| duty cycle at code 16 (%) | 40 to 60 | 49.94 | 49.93 | 49.66 | osc |
| active supply current (µA) | 40 at tt | 22.1 | 21.1 | 21.8 | osc |
| trim code chosen at 1.8 V, 27 °C | | 16 | 28 | 2 | clock |
| worst error after trim over 1.6 to 1.95 V, -40 to 105 °C (%) | 5 (stretch 2) | 2.61 | 2.54 | 3.44 | clock |
| reference settling from en or a supply ramp (µs) | 3 | 1.49 | 1.43 | 2.14 | ref |
| reference return ratio (dB) | -6 | -19.4 | -22.1 | -16.0 | ref |
| clock_ok after en (µs) | 12 | 7.48 | 7.75 | 7.12 | wake |
| clock_ok after an en-low pulse while running (µs) | | 10.38 | 10.37 | 10.64 | wake |
| narrowest clk_out pulse over period | 0.4 | 0.499 | 0.499 | 0.500 | wake |
| power-down supply current (nA) | 100 at ff_hot | | | 3.05 | sleep |
| trim range above and below code 16 (%) | 20 each at tt | 33.5, 26.5 | | | trim |
| largest step between codes (%) | 2 at tt | 1.95 | | | trim |

Over 30 mismatch samples at ss_cold every sample starts, the duty cycle stays within 48.9 to 51.3%, and the untrimmed frequency has a sigma over mean of 1.60% (limit 4%, design target 1.2%). The 27 °C code at code 16 (osc_typical) also passes in the core's own configuration, signoff/hko_core.toml, at 1.0029 MHz, together with DRC and LVS. That row stays open there (signoff/pending), because signoff holds it while hko_rtim and hko_latch have no layout.

The clock row's 18 points lie from 0.12% to 3.44%, and the stretch limit of 2% is missed at 6 of them. The supply term is now under 0.5% at every corner and temperature. What is left is temperature: the frequency falls 3.7 to 4.7% from -40 to 105 °C at 1.6 V, because K = 3 was set for the comparator before its redesign (doc/failures.md).

| Error after trim (%) | tt, code 16 | ss_cold, code 28 | ff_hot, code 2 |
|---|---|---|---|
| 1.6 V, -40 °C | +1.72 | +1.86 | +1.29 |
| 1.95 V, -40 °C | +2.29 | +2.54 | +1.78 |
| 1.6 V, 27 °C | +0.12 | +0.52 | -0.65 |
| 1.95 V, 27 °C | +0.41 | +0.88 | -0.43 |
| 1.6 V, 105 °C | -2.61 | -1.87 | -3.44 |
| 1.95 V, 105 °C | -2.48 | -1.73 | -3.01 |

The whole run took 20 minutes on 8 cores with nothing else running (commit b1f16ac, the same figures), and 36 minutes with a trim-reach sweep beside it on four cores. Its spec check takes 17 of those 20 minutes, and the trim bench, 32 transients in series on the extracted core, is the long pole.

## Comparator and reference redesign

The comparator's second stage is now a pfet on its first node with an nfet load copied from the fold, so that every mirror pair sees matched drain voltages at any supply, and its tail units are the mirror input's own size. M1 and M2 are at L = 4 µm and P1 at w = 100 l = 4. The design targets of this step, on the schematic:

| Target | Before | After |
|---|---|---|
| supply term, 1.6 to 1.95 V, code 16, every corner at -40, 27 and 105 °C | +2.25 to +3.24% | +0.47 to +0.83% |
| comparator pair margin at ff_hot, code 2 | 28 mV | 147 mV |
| comparator and latch delay, ramp crossing to clk_raw, tt and ss_cold | 4.9 and 15.4 ns | 12.3 and 14.0 ns |
| active supply current at tt | 23.6 µA | 21.0 µA |

On the extracted core the supply term is under 0.5% at every corner (clock table above). The delay target of 15 ns at tt holds on the schematic only. The extracted comparator's nodes carry 10 to 15 fF of wiring each, and the extracted oscillator runs about 4.5% slower than the schematic at the same resistor, of which 1.8% is the ramps' own wiring. The attempts are in doc/failures.md.

## Layout

![hko_core layout](doc/hko_core.png)

layout/hko_core.tcl draws hko_core, 280.7 × 216.4 µm (60,848 µm²), from the kit's device generators with straight metal. From the top: the lvt PMOS row of the mirror input, the diode-branch mirror (each w = 100 unit as two 50 µm halves) and both charging sources in common centroid with a dummy at each end; the M1:M2 row as half units, eight of M2, the two of M1 and eight of M2 with p-taps among them and a dummy at each end, with the two pw2nd units in their deep n-well rings and the hold and kick capacitors beside it; the two comparators mirrored about the vertical axis, each input pair interdigitated ABBA between dummies, with the ramp cascodes and reset switches between them; and the four timing capacitor units in a b b a. A p-tap ring on vss surrounds the core, and every port is labelled on metal in the top cell. In the whole run it passes Magic's full rules and KLayout's deck with no error, and LVS matches.

`make layout` extracts the core with `signoff extract` and writes the project's own netlist with two corrections, each checked. Every pw2nd line gets rs_int=0, since Magic writes only area and perimeter, and their count must be 2. The metal4 over metal3 area term that Magic adds inside each MIM unit (39.9 fF for a 22.2 µm unit) is taken off the capacitor between its plates. The kit's tech file orders the capm plane after metal5, so the capm plate, on the metal4 net between the two metals, shields nothing in the extraction, while the device model's 2.0 fF/µm² already holds that field. The extraction holds the same MIM devices as the schematic, so each ramp's device capacitance matches exactly, and the ramps carry 35.6 and 34.6 fF of wiring besides (1.8% of 2.0 pF), which R(16) is centred on (257.8 kΩ since K = 8). LVS cannot show where the deep n-well is tied, because Magic extracts no device for it, so `make layout-check` asks Magic for the node of each deep n-well's n-tap ring and fails unless there are exactly two and both are on vd.

Before the core was drawn, its children lost their estimated wire loads, and the top kept loads only on the nets that leave the core. Each bench was run once at tt on the schematic then (signoff sim, with the cells of commit ff54bb9). The oscillator moved from 0.997 to 1.007 MHz at code 16, the reference settled in 1.09 µs instead of 1.11 µs with the same return ratio (-19.9 dB), clock_ok came at 7.92 µs instead of 7.98 µs, and the power-down current (3.31 nA) and the trim range and step (33.0%, 26.2%, 1.92%) did not move. The clock row's worst point at tt went from 1.84% to 2.78%, because the tt search still chose code 16, now 0.7% fast.

## Trim reach, crossings and margins

These sweeps run outside CI. `make trim-margin` ran on the extracted core at commit 6e98c63 (R(16) = 244.2 kΩ). The ideal code is the fractional code that gives 1.000 MHz at 1.8 V and 27 °C, and a sample can be trimmed while it lies within -0.5 to 31.5.

| Corner | Codes chosen | Ideal codes | Spare codes at the near end | Worst clock error of the three nearest the end (%) |
|---|---|---|---|---|
| ss_cold | 26 to 30 | 26.28 to 30.30 | 1.20 | 3.97 |
| ff_hot | 1 to 5 | 0.91 to 5.02 | 1.41 | 2.75 |
| ss_passive_low (ss, res and cap low) | 0 to 4 | -0.03 to 4.05 | 0.47 | 3.04 |
| ff_passive_high (ff, res and cap high) | 27 to 31 | 27.26 to 31.33 | 0.17 | 4.36 |

Every sample can be trimmed and meets the clock row, but the design target of 0.5 spare code is missed at both passive crossings. The sigma of the ideal code is 0.95 code at every corner, and the samples span 31.36 codes in all, so centring alone leaves at best 0.32 code at each end (signoff/pending, doc/failures.md).

`make crossings` ran each block's shortest bench on the schematic at commit a037be2 (the present cells, with R(16) at its earlier 256.9 kΩ, about 5% slower). The reference starts and loops within its rows, the oscillator starts with a duty cycle of 49.7 to 50.0% and within 0.5 to 2.0 MHz, and the comparator bench's delay stays under 15 ns at every crossing:

| Crossing | osc (MHz, duty %, µA) | ref (start µs, return ratio dB) | comparator delay (ns) |
|---|---|---|---|
| ss, 1.6 V, -40 °C | 0.800, 49.98, 20.1 | 1.36, -22.1 | 14.9 |
| ff, 1.6 V, 105 °C | 1.280, 49.80, 18.3 | 1.70, -15.9 | 10.5 |
| ss, 1.6 V, 105 °C | 0.786, 49.97, 13.1 | 2.12, -15.7 | 12.4 |
| ff, 1.95 V, -40 °C | 1.332, 49.99, 29.8 | 1.11, -22.0 | 12.5 |
| ss with res and cap low, 1.6 V, -40 °C | 1.345, 49.97, 26.9 | 1.27, -22.0 | 14.9 |
| ss with res and cap low, 1.95 V, 105 °C | 1.316, 49.70, 19.3 | 1.70, -15.8 | 12.6 |
| ff with res and cap high, 1.6 V, -40 °C | 0.787, 49.99, 20.4 | 1.33, -22.2 | 13.2 |
| ff with res and cap high, 1.95 V, 105 °C | 0.779, 49.96, 15.7 | 1.88, -16.1 | 10.6 |

`make margins` ran on the schematic at commit a44185d (R(16) at 256.9 kΩ) at the code each extreme is trimmed to. Saturation margins (V_DS − V_DSAT) are the smallest over the running cycles, the comparator's with the ramp at 95% of vd:

| Device | ss_cold, code 28 (mV) | ff_hot, code 2 (mV) |
|---|---|---|
| charging source | 564 | 87 |
| its cascode | 171 | 1274 |
| cascode bias (xbs) | 84 | 1463 |
| comparator tail | 164 | 1255 |
| comparator input pair | 760 | 147 |
| M1, M2, P1 | 598, 138, 158 | 377, 1269, 1012 |

Every margin at ss_cold meets the design target of 80 mV, and the pair at ff_hot meets 100 mV. In power-down at ff_hot, code 16, the reference draws 1.13 nA, the ramps nothing measurable, each comparator 0.35 nA and the rest (latch, tap tree and wells) 1.19 nA, 3.03 nA in all.

## The deep n-well

The diode's isolated p-well is also a vertical NPN, so its deep n-well is tied to the anode. `make npn` replaces each 9 µm² diode unit with nine 1 × 1 µm npn_05v5 devices in a copy of the project and runs the ref bench there under `signoff sim` (schematic). It ran on the present cells (commit b1f16ac). The supply current is that of the en-edge copy of the reference, averaged from 7 to 8 µs:

| Corner | Junction | Supply current (µA) | V_D (V) |
|---|---|---|---|
| tt | pw2nd diode | 20.83 | 0.6029 |
| tt | npn, collector on the anode | 22.80 | 0.6719 |
| tt | npn, collector on vdd | 164.53 | 0.7732 |
| ss_cold | pw2nd diode | 20.59 | 0.7200 |
| ss_cold | npn, collector on the anode | 22.57 | 0.8041 |
| ss_cold | npn, collector on vdd | 117.36 | 0.8736 |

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
| t[4:0] | input | trim code, 16 at reset; each step raises the frequency by about 1.85%; static while en is high |
| clk_out | output | 1 MHz clock, low until clock_ok, never a pulse under 40% of the period |
| clock_ok | output | high from the ninth rising edge of clk_raw after en |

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
