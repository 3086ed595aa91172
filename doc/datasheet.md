# hokwakeosc datasheet

hokwakeosc is a 1 MHz relaxation oscillator for SKY130, built as a hard macro with 1.8 V devices, that serves as the always-on system clock of a microcontroller. It runs from a 1.6 to 1.95 V supply over -40 to 105 °C, is trimmed once at 27 °C with a 5-bit code, and draws a few nanoamps in power-down. A small wake-up logic block, hko_wake, turns the core on and passes the clock to the system only after eight full cycles, so the system never sees a runt pulse.

Two MIM capacitors are charged in turn by a current that one pw2nd diode voltage sets across a res_high_po timing resistor, and each ramp is compared with that same diode voltage. Each half period is therefore

    T/2 = C (V_D + V_os - V_0) / (a I) + t_d,   I = V_R / R,   V_R = V_D + n U_T ln K

where V_D is the diode voltage, V_os the comparator's trip offset, V_0 the ramp's level at release, a the copy ratio of the charging source, t_d the comparator and latch delay, and n U_T ln K the PTAT voltage that the 1:K pair of the self-biased reference adds to V_R, with K = 8. V_D cancels to first order and the period follows R·C. The PTAT share of V_R is set against the resistor's positive tempco. The trim taps on the resistor are geometric, 1.95 % a step.

## Block diagram

```
              t[4:0]
                 |
           +-----v-----+
           | hko_rtim  |  timing resistor, geometric taps
           +-----^-----+
                 | rtop
 . . . . . . . . | . . . . . . . . . . . . . . . . . . . . . hko_core (drawn)
 .         +-----+-----+  vbp, vcas  +-----------+  ramp_a, ramp_b  +-----------+ .  set_a, set_b
 core_en ->| hko_ref   |------------>| hko_ramp  |----------------->| hko_comp  |------+
 .         |           |--+          | a and b   |              +-->| a and b   | .    |
 .         +-----------+  | vd       +-----^-----+              |   +-----------+ .    |
 .                        +----------------|--------------------+                 .    |
 . . . . . . . . . . . . . . . . . . . . . | rst_a, rst_b . . . . . . . . . . . . .    |
                                           +-------------------------------------+-----v-----+
                                                                                 | hko_latch |
                                                                                 +-----+-----+
                                                                                       | clk_raw
                          rst_n, en ---------------------------------------------->+---v---------+
                                                                     core_en <-----| hko_wake    |--> clk_out
                                                                                   | (RTL)       |--> clock_ok
                                                                                   +-------------+
```

| Cell | Contents | View |
|---|---|---|
| hko_ref | two pw2nd diode units in an isolated p-well, NMOS pair M1:M2 of 1:8, lvt PMOS mirror, replica cascode bias, start-up, power-down clamps, 0.5 pF hold and 0.13 pF kick capacitors on vd | in hko_core |
| hko_ramp | both ramps, each an lvt PMOS charging source with its cascode, an NMOS reset switch and two 22.2 µm cap_mim_m3_1 units (2.0 pF) | in hko_core |
| hko_comp | continuous-time comparator with an lvt PMOS input pair (n-well on its common source), folded mirror and second stage, used twice | in hko_core |
| hko_core | the analog core, hko_ref, hko_ramp and both hko_comp as one cell | layout, extracted |
| hko_rtim | res_high_po timing resistor with 31 geometric taps and a 5-level NMOS tap tree to vss | schematic |
| hko_latch | SR latch forced by core_en, ramp reset drivers, clk_raw buffer | schematic |
| hokwakeosc | the analog macro, hko_core, hko_rtim and hko_latch | netlist |
| hko_wake | rtl/hko_wake.sv, start-up counter, latch-based clock gate, core_en hand-off | RTL, for the stock OpenROAD flow |

## Ports

The analog macro hokwakeosc:

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.6 to 1.95 V |
| vss | supply | ground |
| core_en | input | high runs the core and low powers it down, with both ramps held in reset and the latch forced. Driven by hko_wake. |
| t0 to t4 | input | trim code, t4 the most significant bit, at full-swing levels and static while core_en is high |
| clk_raw | output | oscillator clock, about 50 % duty cycle, to hko_wake only |

The wake-up logic hko_wake:

| Pin | Direction | Description |
|---|---|---|
| rst_n | input | low clears every flop and the gate latch asynchronously and holds core_en low whatever en is. Asserted by the system while vdd ramps. |
| en | input | high runs the oscillator and low powers it down. It may be asynchronous to clk_raw. |
| clk_raw | input | clock from hokwakeosc |
| core_en | output | enable of hokwakeosc, rst_n AND (en OR busy) |
| clk_out | output | system clock, low until clock_ok, never a pulse under 40 % of the period |
| clock_ok | output | high from the ninth rising edge of clk_raw after core_en rises |

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| supply vdd | 1.6 | 1.95 | V |
| temperature | -40 | 105 | °C |
| trim code t[4:0] | 0 | 31 | |

Every figure below is given at three corners, the specification's own (signoff/hokwakeosc.limits.toml). The clock row is also run at 1.6 and 1.95 V and at -40, 27 and 105 °C with each corner's process and passives.

| Corner | Process | vdd (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.6 | -40 | high |
| ff_hot | ff | 1.95 | 105 | low |

## Runs behind the figures

Each figure in this datasheet names one of these runs. In every run but P the core is the extraction of its layout (build/layout/hko_core.extracted.spice), and hko_rtim and hko_latch are simulated from their schematics with estimated wire loads, at reltol 1e-4 with ngspice 45.

Runs W, M, N, P and T were made before the pair ratio K went from 3 to 8 and R(16) from 244.2 to 257.8 kΩ (commit ec86a9e). Their figures are those of the K = 3 design and will be replaced from the next whole run. The size of the core did not change.

| Run | What was run | Data |
|---|---|---|
| W | whole run of `make check` at commit b1f16ac (both signoff configurations, the Python tests and `make rtl`) | extracted core |
| M | `signoff sim` of the model bench at each corner, the bench of commit 4ac40e5 on the cells of b1f16ac | model and extracted core |
| N | `signoff sim` of the noise bench at each corner, the bench of commit 125c952 on the cells of b1f16ac | estimate from .noise, extracted core |
| R | `make model-records` (scripts/model_records.py), not yet completed | model, parameters from the extracted core |
| T | `make trim-margin` at commit 6e98c63, 30 mismatch samples at each of four crossings | extracted core |
| P | `make npn` at commit b1f16ac | schematic |
| L | logic bench and OpenROAD flow of hko_wake in the next whole run | pending |

## Electrical characteristics

Typ is the tt corner, and Min and Max are the least and greatest over the three corners, unless the condition names one corner. Frequency, duty cycle and current are at code 16 unless a trimmed code is named.

| Parameter | Condition | Min | Typ | Max | Unit | Specification's limit | Run |
|---|---|---|---|---|---|---|---|
| frequency, untrimmed | code 16 | 0.807 | 1.003 | 1.263 | MHz | 0.95 to 1.05 at tt, 0.5 to 2.0 at every corner | W, osc |
| duty cycle | code 16 | 49.66 | 49.94 | 49.94 | % | 40 to 60 | W, osc |
| active supply current | code 16 | 21.1 | 22.1 | 22.1 | µA | 40 at tt | W, osc |
| frequency error after trim | worst of 1.6 and 1.95 V at -40, 27 and 105 °C, for each corner | 2.54 | 2.61 | 3.44 | % | 5, stretch 2 | W, clock |
| start-up of 30 mismatch samples | ss_cold, code 16 | 30 of 30 | | | | every sample | W, osc |
| duty cycle of 30 mismatch samples | ss_cold, code 16 | 48.9 | | 51.3 | % | 40 to 60 | W, osc |
| frequency sigma over mean, untrimmed | ss_cold, 30 samples | | | 1.60 | % | 4 | W, osc |
| reference settling | after en and after a supply ramp | 1.43 | 1.49 | 2.14 | µs | 3 | W, ref |
| peak return ratio of the reference loop | | -22.1 | -19.4 | -16.0 | dB | -6 | W, ref |
| clock_ok after en | trimmed code | 7.12 | 7.48 | 7.75 | µs | 12 | W, wake |
| clock_ok after an en-low pulse of 50 ns | trimmed code, from the end of the pulse | 10.37 | 10.38 | 10.64 | µs | | W, wake |
| narrowest clk_out pulse over the period | trimmed code | 0.499 | 0.499 | 0.500 | | 0.4 | W, wake |
| power-down supply current | ff_hot, worst of codes 0, 16 and 31 | | | 3.05 | nA | 100 | W, sleep |
| trim range above code 16 | tt | | 33.5 | | % | 20 | W, trim |
| trim range below code 16 | tt | | 26.5 | | % | 20 | W, trim |
| largest step between adjacent codes | tt | | 1.949 | | % | 2 | W, trim |
| model against transistors | code 16 | 0.04 | 0.25 | 0.44 | % | 2 | M |
| rms period jitter, estimate from .noise | code 16 | 0.0322 | 0.0432 | 0.0632 | % | 0.05, stretch | N |

The logic rows are held to limits of their own, and their figures come from the next whole run (run L):

| Logic figure (run L, pending) | Value | Specification's limit |
|---|---|---|
| self-checking bench failures | pending, run L | 0 |
| outputs unknown after reset, in Icarus | pending, run L | 0 |
| worst setup slack, slow and fast corners, 5 % derate | pending, run L | 0 ns or more |
| worst hold slack, slow and fast corners, 5 % derate | pending, run L | 0 ns or more |
| routing violations after detailed route | pending, run L | 0 |
| standard cells | pending, run L | |
| area | pending, run L | |

In run W `make rtl` ran the self-checking bench rtl/tb_hko_wake.sv in Icarus outside signoff, with 22815 checks passed, 0 failures and 0 unknown outputs.

### Frequency after trim

Each corner is trimmed at 1.8 V and 27 °C and then run at every supply and temperature point of the clock row (run W, clock bench, extracted core). Frequencies are in MHz with their error from 1.000 MHz.

| Point | tt, code 16 | ss_cold, code 28 | ff_hot, code 2 |
|---|---|---|---|
| 1.6 V, -40 °C | 1.0172 (+1.72 %) | 1.0186 (+1.86 %) | 1.0129 (+1.29 %) |
| 1.95 V, -40 °C | 1.0229 (+2.29 %) | 1.0254 (+2.54 %) | 1.0178 (+1.78 %) |
| 1.6 V, 27 °C | 1.0012 (+0.12 %) | 1.0052 (+0.52 %) | 0.9935 (-0.65 %) |
| 1.95 V, 27 °C | 1.0041 (+0.41 %) | 1.0088 (+0.88 %) | 0.9957 (-0.43 %) |
| 1.6 V, 105 °C | 0.9739 (-2.61 %) | 0.9813 (-1.87 %) | 0.9656 (-3.44 %) |
| 1.95 V, 105 °C | 0.9752 (-2.48 %) | 0.9827 (-1.73 %) | 0.9699 (-3.01 %) |

The supply term is under 0.5 % at every corner and temperature. What remains in run W is temperature, a fall of 3.7 to 4.7 % from -40 to 105 °C at 1.6 V, which K = 8 was chosen to null. With K = 8 the clock bench on the extracted core gave errors of 0.10 to 1.14 % over the same 18 points with the same codes (commit ec86a9e, recorded in doc/failures.md).

Figures 1 and 2 set the model (run R) beside the clock bench of a whole run. Figure 1 is the frequency after trim over temperature, with model lines at 1.6, 1.8 and 1.95 V and the clock bench's points at 1.6 and 1.95 V, a panel for each corner. Figure 2 is the same over supply at -40, 27 and 105 °C. The grey band is the specification's ±5 % and the dotted lines the ±2 % stretch limit, and a panel's title gives the model's code where it differs from the transistors' code. scripts/datasheet_plots.py draws them only from model records and a whole run of the same circuit files. No model records of run W's circuit (K = 3) were completed, so Figures 1 and 2 are not drawn yet. They come with the next whole run and model records of the same circuit, as datasheet_temperature.png and datasheet_supply.png.

### Model

hokwakeosc/model.py evaluates the half-period equation for each ramp. Its parameters come from block simulations of the netlist that the corner simulates, through the core's ports: V_D, V_R and the branch current with both ramps in reset, the slope a·I/C from one released ramp with every junction and wire on it, V_os and the comparator delay from set_a in the same run, and the latch delay from a run of hko_latch. The model bench then compares the model's frequency with the whole transient at code 16 (run M).

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| V_D | 0.6028 | 0.7200 | 0.4287 | V |
| V_R | 0.6530 | 0.7611 | 0.4878 | V |
| R, code 16 | 244.79 | 267.85 | 220.89 | kΩ |
| I | 2.6675 | 2.8417 | 2.2081 | µA |
| C/a, ramp a and b | 2.076, 2.073 | 2.339, 2.336 | 1.839, 1.836 | pF |
| slope a·I/C, ramp a | 1.285 | 1.215 | 1.201 | V/µs |
| V_0, ramp a and b | -3.3, -3.2 | -0.9, -0.7 | -8.0, -7.9 | mV |
| V_os, ramp a and b | +0.05, +0.08 | -0.03, -0.01 | +0.34, +0.39 | mV |
| comparator delay, ramp a and b | 28.3, 27.5 | 28.5, 27.9 | 32.8, 31.8 | ns |
| latch delay, ramp a and b | 0.51, 0.52 | 0.80, 0.71 | 0.39, 0.43 | ns |
| model frequency | 1.0004 | 0.8040 | 1.2615 | MHz |
| transistor frequency | 1.0029 | 0.8076 | 1.2621 | MHz |
| difference | 0.25 | 0.44 | 0.04 | % |

The comparator and latch delays take about 6 % of the period at tt.

### Jitter

The period jitter is an estimate from .noise, not a measurement (run N). The noise bench takes .noise spectra of the comparator at its trip point, of vd and rtop, and of the ramp currents at fixed operating points, and integrates each through the ramp's slope into a period jitter. The three parts are independent and add in power.

| Part (rms, at code 16) | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| comparator threshold | 331 | 295 | 403 | ps |
| charging current | 274 | 266 | 290 | ps |
| reset kT/C on the ramp capacitor | 49 | 43 | 63 | ps |
| period jitter, estimate | 0.0432 | 0.0322 | 0.0632 | % |

At every corner the timing resistor's noise in .noise matched 4kTR (ratio 1.0000), so the kit's res_high_po model is not silent in this analysis.

## Trim

The trim code selects one of 32 taps of the timing resistor, R(k) = R(16) · 1.0195^(16 - k), so a higher code runs faster. R(16) is 257.8 kΩ of res_high_po at typical, centred on the extracted core with K = 8. Runs W, M and T used 244.2 kΩ with K = 3. The code on t[4:0] is binary, code = 16·t4 + 8·t3 + 4·t2 + 2·t1 + t0, and must not change while core_en is high. A change while running is not guaranteed.

The code is chosen once for each part, at 1.8 V and 27 °C, as the code whose clock frequency is nearest 1.000 MHz. The benches measure code 16, predict the code from the 1.95 % step with 3 % of the period taken as fixed delay, measure that code, and then step to its neighbours towards 1.000 MHz for as long as the frequency stays on the same side, at most four steps. The nearest measured code is kept, which leaves at most half a step (about 1 %) of error at 27 °C. The codes chosen in run W are 16 at tt, 28 at ss_cold and 2 at ff_hot.

Frequency of every code at tt, 1.8 V and 27 °C (run W, trim bench, extracted core):

| Code | t[4:0] | MHz | Code | t[4:0] | MHz |
|---|---|---|---|---|---|
| 0 | 00000 | 0.7373 | 16 | 10000 | 1.0031 |
| 1 | 00001 | 0.7516 | 17 | 10001 | 1.0226 |
| 2 | 00010 | 0.7662 | 18 | 10010 | 1.0424 |
| 3 | 00011 | 0.7811 | 19 | 10011 | 1.0627 |
| 4 | 00100 | 0.7962 | 20 | 10100 | 1.0834 |
| 5 | 00101 | 0.8117 | 21 | 10101 | 1.1044 |
| 6 | 00110 | 0.8275 | 22 | 10110 | 1.1259 |
| 7 | 00111 | 0.8435 | 23 | 10111 | 1.1478 |
| 8 | 01000 | 0.8599 | 24 | 11000 | 1.1702 |
| 9 | 01001 | 0.8766 | 25 | 11001 | 1.1929 |
| 10 | 01010 | 0.8937 | 26 | 11010 | 1.2161 |
| 11 | 01011 | 0.9110 | 27 | 11011 | 1.2398 |
| 12 | 01100 | 0.9287 | 28 | 11100 | 1.2639 |
| 13 | 01101 | 0.9468 | 29 | 11101 | 1.2885 |
| 14 | 01110 | 0.9652 | 30 | 11110 | 1.3136 |
| 15 | 01111 | 0.9839 | 31 | 11111 | 1.3392 |

The trim bench times rising edges 3 to 6 of a run cut short for each code and reads 1.0031 MHz at code 16, where the osc bench, timing edges 4 to 9, reads 1.0029 MHz.

![Frequency against trim code](datasheet_trim.png)

Figure 3. Frequency against trim code at tt, and the step between adjacent codes against the specification's 2 % (run W, trim bench, extracted core).

A part is trimmable while its ideal code, the fractional code that gives 1.000 MHz at 1.8 V and 27 °C, lies within -0.5 to 31.5. Over 30 mismatch samples at each of four crossings (run T) every sample is trimmable and meets the clock row, with these spare codes at the near end of the range:

| Corner | Codes chosen | Ideal codes | Spare codes |
|---|---|---|---|
| ss_cold | 26 to 30 | 26.28 to 30.30 | 1.20 |
| ff_hot | 1 to 5 | 0.91 to 5.02 | 1.41 |
| ss, res and cap low | 0 to 4 | -0.03 to 4.05 | 0.47 |
| ff, res and cap high | 27 to 31 | 27.26 to 31.33 | 0.17 |

## Power-down and wake-up

While en is low the core is off. core_en is low, every branch of the core is switched off by a standard-Vt header or footer, both ramps are held in reset and the latch is forced, so clk_raw is low. The macro then draws 3.05 nA at ff_hot (run W, sleep bench).

When en rises, core_en rises with it, the kick capacitor and the start-up branch start the reference, and the ramps leave reset at once, so the first half period overlaps the reference's settling. hko_wake counts rising edges of clk_raw and raises clock_ok at the ninth rising edge after core_en rose. The clock gate is a latch that is transparent only while clk_raw is low, so clk_out starts with the next whole high phase of clk_raw. clock_ok came 7.48 µs after en at tt and 7.75 µs at ss_cold (run W), against the specification's 12 µs and a design target of 11 µs.

When en falls while the clock runs, clock_ok falls at the next rising edge of clk_raw, the gate closes in the low phase that follows, and the last clk_out pulse is whole. At the second rising edge after the fall busy clears, and core_en then follows en. If en is still low the core powers down. If en has returned, core_en stays high, the core keeps running and the count of eight starts again, so clock_ok returns after eight full cycles (10.38 µs after a 50 ns en-low pulse at tt in run W). en is synchronised on clk_raw by two flops, and the logic's asynchronous reset acts only while core_en is low, so an en pulse cannot glitch core_en or release the logic out of step with clk_raw. The RTL bench checks this with en-low pulses of 10 ns to 3 µs at 64 phases of clk_raw, both while running and while counting.

rst_n low clears every flop and the gate latch and holds core_en low whatever en is. The system must hold rst_n low while vdd ramps.

![Wake-up waveform](datasheet_wake.png)

Figure 4. Wake-up at tt with a 50 ns en-low pulse at 16 µs (run W, wake bench with hko_wake in d_cosim, extracted core). The dotted lines mark clock_ok rising after en and after en returns.

## Layout

![hko_core layout](hko_core.png)

hko_core is 280.7 × 216.4 µm (60,848 µm²), drawn by layout/hko_core.tcl from the kit's device generators with straight metal. The top band is a common-centroid row of lvt PMOS units: the mirror input, the diode-branch mirror and both charging sources, with a dummy at each end. Below it the M1:M2 pair is placed in half units, eight of M2, the two of M1 and eight of M2, with p-taps among them and a dummy at each end, beside the two pw2nd diodes in their deep n-well rings and the hold and kick capacitors. The two comparators are mirrored about the vertical axis, each input pair interdigitated ABBA between dummies, with the ramp cascodes and reset switches between them. The four timing capacitor units are placed a b b a along the bottom. A p-tap ring on vss surrounds the core, and every port is labelled on metal in the top cell.

In run W (K = 3) the core passed Magic's full rules and KLayout's DRC deck with no violation, and LVS matched 97 devices and 16 ports. The picture above was drawn from that layout, before the M1:M2 row grew to K = 8. `make layout` writes the extraction that every bench simulates, with rs_int=0 on each pw2nd diode and the metal4 over metal3 area term of each MIM unit taken off, since the device model already holds that field. The picture is made by `make layout-png`.

## Design notes

**No res_generic_po segment.** A ratiometric oscillator usually nulls its timing resistor's tempco with a series segment of opposite sign. In the kit's ngspice models the res_high_po body has a first-order tempco of +0.514e-3/K and res_generic_po one of +0.892e-3/K. Both are positive, so a res_generic_po segment could only add to the drift, and the timing resistor is res_high_po alone. The null is set by the pair ratio K instead, because V_R = V_D + n U_T ln K makes V_D/V_R fall with temperature as R rises.

**Deep n-well on the anode.** Each diode's isolated p-well forms a vertical NPN with the deep n-well as its collector. With the deep n-well on vdd the supply current at tt was 164.5 µA against 20.8 µA with the plain diode (run P, npn_05v5 devices standing in for the junction). The deep n-well and its n-tap ring are therefore tied to the anode (vd), where the junction stays a two-terminal diode. LVS cannot show this tie, because Magic extracts no device for it, so `make layout-check` fails unless both deep n-well rings are on vd.

**Kick capacitor from core_en to vd.** A 0.13 pF MIM capacitor kicks vd up by about 0.3 V on the rising edge of core_en, which shortens the start of the self-biased loop. It also carries vd quickly past 0.1 V, where the sidewall depletion charge of ngspice 45's diode model steps by about 0.14 fC a unit and a slow crossing stalls with "timestep too small". That step belongs to the simulator, not to the silicon. The kick does not help on a supply ramp, so every transient bench also starts vd at 0.12 V.

**Jitter as an estimate.** ngspice has no periodic noise analysis and its devices are silent in transient, so no transient run can show jitter. The jitter figures are estimates from .noise at fixed operating points and are labelled as such wherever they appear.

**hko_rtim and hko_latch stay schematic.** Only the analog core is drawn. The timing resistor and the latch are simulated from their schematics with estimated wire loads on the nets that leave the core (20 fF on rtop, 10 fF on rst_a, rst_b and core_en, 5 fF on set_a and set_b, 30 fF on enb). signoff therefore labels every row of the macro "met on the schematic", and the core's own osc_typical row (1.0029 MHz at tt on the extracted core) stays open while those two cells have no layout.

## Unmet and open

- The stretch row of ±2 % after trim is missed in run W at 6 of 18 points, worst -3.44 % at ff_hot, 1.6 V and 105 °C. The cause is the temperature term, because K = 3 was chosen before the comparator redesign and the extracted comparator's delay grows when hot. K = 8 with R(16) centred again gave 0.10 to 1.14 % at every point in the clock bench (commit ec86a9e), and a whole run on K = 8 has not been made yet.
- The stretch jitter estimate of 0.05 % rms is missed at ff_hot with 0.0632 %, and met at tt (0.0432 %) and ss_cold (0.0322 %) (run N, K = 3). V_D falls to 0.43 V when hot, so the same threshold noise is a larger share of a smaller swing. The estimate was made at code 16 only, where ff_hot runs at 1.26 MHz, and not at the trimmed code.
- The design target of 0.5 spare code at each end of the trim range is missed at the passive crossings, 0.17 code with ff and res and cap high and 0.47 code with ss and res and cap low (run T). Every sample is trimmable. The samples span 31.36 codes, so centring R(16) alone leaves at best 0.32 code at each end, and a smaller mismatch sigma is the remaining means.
- The logic bench, the reset test and the OpenROAD flow of hko_wake have signoff benches now, and their figures (run L) come with the next whole run.
- hko_core's osc_typical row stays open while hko_rtim and hko_latch have no layout.

## Plots

The figures are generated by scripts/datasheet_plots.py, which `make datasheet` runs, and they are committed with it. The script reads the whole run of `make check` in build/signoff/hokwakeosc (or the folder given in DATASHEET_RUN) and the model records in build/records/model/records.json. It fails rather than draw from a missing file, a missing point, a line it cannot read, or model records of other circuit files than the whole run's, and it prints the trim table and the frequency table of this datasheet from the same run. Each picture names its runs in its bottom line. Figures 3 and 4 were drawn from run W (`scripts/datasheet_plots.py RUN --plots trim,wake`, with RUN the folder of run W).
