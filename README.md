# hokwakeosc

hokwakeosc is a 1 MHz relaxation-oscillator hard macro on SKY130 that serves as the always-on system clock of a microcontroller. It runs from 1.6 to 1.95 V over -40 to 105 °C and is trimmed once at 27 °C with a 5-bit code. It draws a few nanoamps in power-down, and a small wake-up block passes the clock on only after eight full cycles, so the core never sees a runt pulse.

Two MIM capacitors are charged in turn by a current that one pw2nd diode voltage sets across a res_high_po timing resistor, and each ramp is compared with that same diode voltage. The diode's spread cancels and the period follows R·C. The pair ratio K of the self-biased reference adds a PTAT term that nulls the resistor's tempco, and the trim taps are geometric (1.95% a step).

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

Every figure below is from the schematic with estimated wire loads, at reltol 1e-4, in a run of `signoff run signoff/hokwakeosc.toml`, the last step of `make check`. No block is drawn yet, so nothing here is extracted, and the model is not built yet. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.6 V, -40 °C, res and cap high) and ff_hot (ff, 1.95 V, 105 °C, res and cap low).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| frequency at code 16 (MHz) | 0.95 to 1.05 at tt, 0.5 to 2.0 everywhere | 0.997 | 0.779 | 1.337 | osc |
| duty cycle at code 16 (%) | 40 to 60 | 49.99 | 49.98 | 49.99 | osc |
| active supply current (µA) | 40 at tt | 23.5 | 22.0 | 25.1 | osc |
| trim code chosen at 1.8 V, 27 °C | | 16 | 28 | 2 | clock |
| worst error after trim over 1.6 to 1.95 V, -40 to 105 °C (%) | 5 (stretch 2) | 1.84 | 2.11 | 3.67 | clock |
| reference settling from en or a supply ramp (µs) | 3 | 1.11 | 1.12 | 1.19 | ref |
| reference return ratio (dB) | -6 | -19.9 | -22.5 | -16.5 | ref |
| clock_ok after en (µs) | 12 | 7.98 | 8.34 | 7.31 | wake |
| clock_ok after an en-low pulse while running (µs) | | 10.98 | 10.62 | 10.59 | wake |
| narrowest clk_out pulse over period | 0.4 | 0.500 | 0.500 | 0.500 | wake |
| power-down supply current (nA) | 100 at ff_hot | | | 3.31 | sleep |
| trim range above and below code 16 (%) | 20 each at tt | 33.0, 26.2 | | | trim |
| largest step between codes (%) | 2 at tt | 1.92 | | | trim |

Over 30 mismatch samples at ss_cold every sample starts, the duty cycle stays within 48.4 to 51.0%, and the untrimmed frequency has a sigma over mean of 1.61% (limit 4%, design target 0.6%). The clock row's 18 points, six at each corner, lie from -2.11% to +3.67%, so the stretch limit of 2% is missed at two of them (ss_cold at 1.6 V and 27 °C, and ff_hot at 1.95 V and 105 °C). Rows still unmet, and parts not built yet, are listed in signoff/pending. Three design targets of the plan are missed without a row failing: the supply term of the frequency error (-1.37% at 1.6 V against ±1.0%, doc/failures.md), the untrimmed sigma above, and the comparator pair's margin at ff_hot below.

Saturation margins (V_DS − V_DSAT) at ss_cold from the osc bench in the same run, the smallest over the running cycles, are 564 mV for the charging source, 193 mV for its cascode, 90 mV for the cascode bias (xbs), 183 mV for M2, 214 mV for the mirror input P1 and 576 mV for M1. The comparator's tail keeps 296 mV and its input pair 650 mV with the ramp at 95% of vd. At ff_hot the input pair keeps only 34 mV there. No row or review bar applies at ff_hot, but the comparator redesign that the supply term needs must raise it too.

The diode's isolated p-well is also a vertical NPN, so its deep n-well is tied to the anode. `make npn` replaces each 9 µm² diode unit with nine 1 × 1 µm npn_05v5 devices in a copy of the project and runs the ref bench there under `signoff sim` (schematic). The supply current is that of the en-edge copy of the reference, averaged from 7 to 8 µs:

| Corner | Junction | Supply current (µA) | V_D (V) |
|---|---|---|---|
| tt | pw2nd diode | 22.67 | 0.5975 |
| tt | npn, collector on the anode | 24.74 | 0.6675 |
| tt | npn, collector on vdd | 144.70 | 0.7685 |
| ss_cold | pw2nd diode | 21.86 | 0.7124 |
| ss_cold | npn, collector on the anode | 23.99 | 0.7981 |
| ss_cold | npn, collector on vdd | 105.11 | 0.8701 |

With the collector on vdd the current budget is broken several times over. On the anode the junction stays a two-terminal diode, and the V_D difference is that between the npn card's emitter and the pw2nd card, not a collector current.

## Use

| Command | What it does |
|---|---|
| `make sim` | runs the oscillator at tt and code 16 and prints frequency, duty cycle and supply current |
| `make check` | runs the netlist lint, the Python tests, the wake-up logic's bench and `signoff run signoff/hokwakeosc.toml`, then prints signoff/pending |

`make lint`, `make test` and `make rtl` run the parts of `make check` alone. `make npn` runs the ref bench at tt and ss_cold with npn_05v5 devices standing in for the diode junction, outside CI. CI runs `.ci/run`, which installs what it uses and calls `make check`.

The project needs `signoff`, the sign-off command of this design flow, on the PATH, with ngspice 45, Icarus Verilog and Python 3 with numpy, scipy and pytest. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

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
| cells/ | one SPICE subcircuit a block: hko_ref, hko_rtim (typed out by scripts/gen_rtim.py), hko_ramp, hko_comp, hko_latch, and the analog top hokwakeosc |
| rtl/ | hko_wake.sv and its self-checking bench |
| benches/ | ngspice decks (osc, ref, sleep, trim) and the command benches clock and wake |
| hokwakeosc/ | ngspice runner and log reader, measurements, trim search and netlist lint |
| tests/ | pytest cases, and in tests/cases the inputs that they and the planted fault use |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and the record of design failures |
