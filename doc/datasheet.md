# hokwakeosc datasheet

hokwakeosc is a 1 MHz relaxation oscillator for SKY130, built as a hard macro with 1.8 V devices, that serves as the always-on system clock of a microcontroller. It runs from a 1.6 to 1.95 V supply over -40 to 105 °C, is trimmed once at 27 °C with a 5-bit code, and draws a few nanoamps in power-down. A small wake-up logic block, hko_wake, turns the core on and passes the clock to the system only after eight full cycles, so the system never sees a runt pulse.

Two MIM capacitors are charged in turn by a current that one pw2nd diode voltage sets across a res_high_po timing resistor, and each ramp is compared with that same diode voltage. Each half period is therefore

    T/2 = C (V_D + V_os - V_0) / (a I) + t_d,   I = V_R / R,   V_R = V_D + n U_T ln K

where V_D is the diode voltage, V_os the comparator's trip offset, V_0 the ramp's level at release, a the copy ratio of the charging source, t_d the comparator and latch delay, and n U_T ln K the PTAT voltage that the 1:K pair of the self-biased reference adds to V_R, with K = 8 (2 in the 32.768 kHz range). V_D cancels to first order and the period follows R·C. The PTAT share of V_R is set against the resistor's positive tempco. The trim taps on the resistor are geometric, 1.95 % a step.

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
| hko_ref | two pw2nd diode units in an isolated p-well, NMOS pair M1:M2 of 1:8 (1:2 in the 32.768 kHz range), lvt PMOS mirror, replica cascode bias, start-up with its 0.2 pF start capacitor, power-down clamps on vbp, vg and vd, 0.5 pF hold and 0.13 pF kick capacitors on vd | in hko_core |
| hko_ramp | both ramps, each with an lvt PMOS charging source for each range (for 32.768 kHz four units, two in series by two in parallel), a cascode of two halves, a small cascode that alone runs in the 32.768 kHz range, an NMOS reset switch and two 22.2 µm cap_mim_m3_1 units (2.0 pF) | in hko_core |
| hko_comp | continuous-time comparator with an lvt PMOS input pair (n-well on its common source), folded mirror and second stage, used twice | in hko_core |
| hko_core | the analog core, hko_ref, hko_ramp and both hko_comp as one cell | layout, extracted |
| hko_rtim | res_high_po timing resistor at 1.41 µm with 31 geometric taps and a 5-level NMOS tap tree to vss | layout, extracted |
| hko_latch | SR latch forced by core_en, ramp reset drivers, clk_raw buffer | layout, extracted |
| hokwakeosc | the analog macro, hko_core, hko_rtim and hko_latch placed and wired | layout, extracted, LEF |
| hko_wake | rtl/hko_wake.sv, start-up counter, latch-based clock gate, core_en hand-off | RTL, for the stock OpenROAD flow |

## Ports

The analog macro hokwakeosc, 429.5 × 258.5 µm, with every pin on its bottom edge (lef/hokwakeosc.lef):

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.6 to 1.95 V |
| vss | supply | ground |
| core_en | input | high runs the core and low powers it down, with both ramps held in reset and the latch forced. Driven by hko_wake. |
| t0 to t4 | input | trim code, t4 the most significant bit, at full-swing levels and static while core_en is high |
| core_lf | input | high selects the 32.768 kHz range. Driven by hko_wake. |
| t_lf0 to t_lf4 | input | trim code of the 32.768 kHz range, t_lf4 the most significant bit, static while core_en is high |
| clk_raw | output | oscillator clock, about 50 % duty cycle, to hko_wake only |

The wake-up logic hko_wake:

| Pin | Direction | Description |
|---|---|---|
| rst_n | input | low clears every flop and the gate latch asynchronously and holds core_en low whatever en is. Asserted by the system while vdd ramps. |
| en | input | high runs the oscillator and low powers it down. It may be asynchronous to clk_raw. |
| lf | input | high selects the 32.768 kHz range. It may change at any time and asynchronously to clk_raw. |
| clk_raw | input | clock from hokwakeosc |
| core_en | output | enable of hokwakeosc, rst_n AND (en OR busy) |
| core_lf | output | range of hokwakeosc, follows lf only with the clock gate closed, and follows it at once while the core is stopped |
| clk_out | output | system clock, low until clock_ok, never a pulse under 40 % of the shorter period |
| clock_ok | output | high from the twelfth rising edge of clk_raw after core_en rises, from the ninth after a restart, and after a range change from the tenth edge after core_lf falls or the ninth after it rises |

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

Each figure in this datasheet names one of these runs. In every run but P, M and S each analog block is the extraction of its layout (the core from build/layout/hko_core.extracted.spice, hko_rtim and hko_latch from signoff's extraction), at reltol 1e-4 with ngspice 45.

| Run | What was run | Data |
|---|---|---|
| W | whole run of `.ci/run` on a clean clone at commit 9283c56: the five signoff configurations, with the model, noise, logic and flow benches, the Python tests and `make rtl` | every block extracted, model, estimate from .noise, RTL and routed logic |
| R | `make model-records` (scripts/model_records.py) on the circuit of commit 9283c56 | model, parameters from the extracted blocks |
| T | `make trim-margin` on the drawn blocks of commit 9ed49b6 (R(16) = 259.3 kΩ), 30 mismatch samples at each of four crossings | every block extracted |
| S | the trim search at 1.8 V and 27 °C on 30 fixed-seed mismatch samples at ff with res and cap high, on the macro of commit 7a46b59 extracted as one cell (build/layout/hokwakeosc.extracted.spice), and the sample above the range held at code 31 over 1.6 to 1.95 V and -40 to 105 °C | macro extracted |
| M | `make margins` at commit 9283c56 | schematic |
| V | whole run of `.ci/run` on a clean clone at commit 9f9d19e, the 32.768 kHz range added: every configuration SIGNOFF PASS, 78 minutes on 8 cores | every block extracted, estimate from .noise |
| P | `make npn` on the circuit of commit fa07655, before the start-up and the timing resistor changed | schematic |

## Electrical characteristics

Typ is the tt corner, and Min and Max are the least and greatest over the three corners, unless the condition names one corner. Frequency, duty cycle and current are at code 16 unless a trimmed code is named.

| Parameter | Condition | Min | Typ | Max | Unit | Specification's limit | Run |
|---|---|---|---|---|---|---|---|
| frequency, untrimmed | code 16 | 0.785 | 0.991 | 1.286 | MHz | 0.95 to 1.05 at tt, 0.5 to 2.0 at every corner | W, osc |
| duty cycle | code 16 | 49.40 | 49.92 | 49.92 | % | 40 to 60 | W, osc |
| active supply current | code 16 | 20.1 | 20.7 | 20.7 | µA | 40 at tt | W, osc |
| frequency error after trim | worst of 1.6 and 1.95 V at -40, 27 and 105 °C, for each corner | 1.00 | 1.18 | 1.72 | % | 5, stretch 2 | W, clock |
| start-up of 30 mismatch samples | ss_cold, code 16 | 30 of 30 | | | | every sample | W, osc |
| duty cycle of 30 mismatch samples | ss_cold, code 16 | 48.95 | | 51.13 | % | 40 to 60 | W, osc |
| frequency sigma over mean, untrimmed | ss_cold, 30 samples | | | 1.53 | % | 4 | W, osc |
| reference settling | after en and after a supply ramp | 1.43 | 1.45 | 1.70 | µs | 3 | W, ref |
| peak return ratio of the reference loop | | -22.4 | -19.8 | -16.6 | dB | -6 | W, ref |
| clock_ok after en | trimmed code | 9.55 | 10.32 | 10.68 | µs | 12 | W, wake |
| clean clk_raw periods before clock_ok | trimmed code, within 5 % of the settled period | 8 | 9 | 10 | | 8 | W, wake |
| clock_ok after an en-low pulse of 50 ns | trimmed code, from the end of the pulse | 10.40 | 10.40 | 10.76 | µs | | W, wake |
| narrowest clk_out pulse over the period | trimmed code | 0.499 | 0.499 | 0.500 | | 0.4 | W, wake |
| power-down supply current | ff_hot, worst of codes 0, 16 and 31 | | | 4.86 | nA | 100 | W, sleep |
| start-up branch current while running | trimmed code | 0.30 | 0.64 | 0.94 | nA | | M |
| trim range above code 16 | tt | | 33.5 | | % | 20 | W, trim |
| trim range below code 16 | tt | | 26.5 | | % | 20 | W, trim |
| largest step between adjacent codes | tt | | 1.950 | | % | 2 | W, trim |
| model against transistors | code 16 | 0.08 | 0.23 | 0.41 | % | 2 | W, model |
| rms period jitter, estimate from .noise | code 16 | 0.0346 | 0.0493 | 0.0665 | % | 0.05, stretch | W, noise |

The wake-up logic is held to limits of its own (run W):

| Logic figure | Value | Specification's limit |
|---|---|---|
| self-checking bench failures, of 21367 checks | 0 | 0 |
| outputs unknown after reset, in Icarus | 0 | 0 |
| worst setup slack, slow and fast corners, 5 % derate | 16.63 ns (17.26 ns at the fast corner) | 0 ns or more |
| worst hold slack, slow and fast corners, 5 % derate | 0.111 ns at the fast corner (0.448 ns at the slow) | 0 ns or more |
| routing violations after detailed route | 0 | 0 |
| standard cells after the flow | 85, with fill besides | |
| die | 60 × 60 µm (3600 µm²) | |

The flow is the stock OpenROAD flow of OpenROAD-flow-scripts for sky130hd, with ss_n40C_1v60 as the slow and ff_n40C_1v95 as the fast corner.

### Frequency after trim

Each corner is trimmed at 1.8 V and 27 °C and then run at every supply and temperature point of the clock row (run W, clock bench, every block extracted). Frequencies are in MHz with their error from 1.000 MHz.

| Point | tt, code 16 | ss_cold, code 28 | ff_hot, code 3 |
|---|---|---|---|
| 1.6 V, -40 °C | 0.9931 (-0.69 %) | 0.9912 (-0.88 %) | 1.0115 (+1.15 %) |
| 1.95 V, -40 °C | 0.9994 (-0.06 %) | 0.9987 (-0.13 %) | 1.0172 (+1.72 %) |
| 1.6 V, 27 °C | 0.9890 (-1.10 %) | 0.9900 (-1.00 %) | 1.0036 (+0.36 %) |
| 1.95 V, 27 °C | 0.9928 (-0.72 %) | 0.9944 (-0.56 %) | 1.0068 (+0.68 %) |
| 1.6 V, 105 °C | 0.9882 (-1.18 %) | 0.9925 (-0.75 %) | 1.0016 (+0.16 %) |
| 1.95 V, 105 °C | 0.9902 (-0.98 %) | 0.9947 (-0.53 %) | 1.0063 (+0.63 %) |

Most of each column is the half step that the trim leaves at 27 °C. The frequency moves by at most 1.09 % over temperature and 0.76 % over supply at any corner, so the stretch limit of ±2 % holds at all 18 points. With K = 3, before the comparator's extracted delay was accounted for, the frequency fell 3.7 to 4.7 % from -40 to 105 °C and the stretch limit was missed at 6 points (doc/failures.md).

Figures 1 and 2 set the model (run R) beside the clock bench of run W. The model chose each corner's code with its own frequencies at 1.8 V and 27 °C, the same code as the transistors at ff_hot, and one code higher at tt (17 against 16) and ss_cold (29 against 28), because it runs 0.23 and 0.41 % slow there and the two codes lie either side of 1.000 MHz. Over -40 to 105 °C and 1.6 to 1.95 V the model's frequency after trim stays within 0.998 and 1.014 MHz at every corner.

![Frequency over temperature after trim](datasheet_temperature.png)

Figure 1. Frequency after trim over temperature, model lines at 1.6, 1.8 and 1.95 V (run R) and the clock bench's points at 1.6 and 1.95 V (run W), a panel for each corner. The grey band is the specification's ±5 % and the dotted lines the ±2 % stretch limit.

![Frequency over supply after trim](datasheet_supply.png)

Figure 2. Frequency after trim over supply at -40, 27 and 105 °C, model (run R) and clock bench (run W).

In the model, the change from 27 to 105 °C at 1.6 V is made up of +6.5 to +6.6 % from the reference (V_R over V_D), -4.1 to -4.2 % from the resistor, -1.5 to -1.6 % from the comparator delay and a few tenths from the rest, at each corner (run R). K sets the first of these against the other two.

### Model

hokwakeosc/model.py evaluates the half-period equation for each ramp. Its parameters come from block simulations of the netlist that the corner simulates, through the core's ports: V_D, V_R and the branch current with both ramps in reset, the slope a·I/C from one released ramp with every junction and wire on it, V_os and the comparator delay from set_a in the same run, and the latch delay from a run of hko_latch. The model bench then compares the model's frequency with the whole transient at code 16 (run W).

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| V_D | 0.6025 | 0.7194 | 0.4296 | V |
| V_R | 0.6869 | 0.7908 | 0.5277 | V |
| R, code 16 | 259.87 | 285.30 | 233.70 | kΩ |
| I | 2.643 | 2.772 | 2.258 | µA |
| C/a, ramp a and b | 2.076, 2.072 | 2.338, 2.336 | 1.839, 1.836 | pF |
| slope a·I/C, ramp a | 1.273 | 1.185 | 1.228 | V/µs |
| V_0, ramp a and b | -3.4, -3.2 | -0.9, -0.8 | -8.0, -7.9 | mV |
| V_os, ramp a and b | +0.06, +0.11 | -0.02, +0.00 | +0.36, +0.43 | mV |
| comparator delay, ramp a and b | 29.7, 28.9 | 30.7, 30.0 | 33.0, 32.1 | ns |
| latch delay, ramp a and b | 0.87, 0.76 | 1.40, 1.09 | 0.66, 0.62 | ns |
| model frequency | 0.9889 | 0.7827 | 1.2837 | MHz |
| transistor frequency | 0.9912 | 0.7859 | 1.2847 | MHz |
| difference | 0.23 | 0.41 | 0.08 | % |

Over 30 mismatch samples at ss_cold and code 16, the model's frequency has a sigma over mean of 1.587 %, equal to the transistors' 1.587 % in the same runs, and no sample's model is more than 0.43 % from its transistors (run R). Taken one term at a time, the charging mirror's copy ratio (C/a) gives 1.17 % and the comparator delay, with the comparator's offset inside it, 0.95 %, while the reference, the resistor and the rest give under 0.1 % each. The comparator and latch delays take about 6 % of the period at tt. Every block deck instantiates the core, the resistor and the latch in the top cell's order, so that under mismatch each block sees the same draw as the whole oscillator.

### Jitter

The period jitter is an estimate from .noise, not a measurement (run W, noise bench). The noise bench takes .noise spectra of the comparator at its trip point, of vd and rtop, and of the ramp currents at fixed operating points, and integrates each through the ramp's slope into a period jitter. The three parts add in power.

| Part (rms, at code 16) | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| comparator threshold | 329 | 301 | 392 | ps |
| charging current | 371 | 320 | 333 | ps |
| reset kT/C on the ramp capacitor | 50 | 44 | 61 | ps |
| period jitter, estimate | 0.0493 | 0.0346 | 0.0665 | % |

The charging-current part includes the coupling of the set and reset lines into vbp (0.51 fF), with the comparator held at its trip point for the whole half period, so it overstates that path.

At every corner the timing resistor's noise in .noise matched 4kTR (ratio 1.0000), so the kit's res_high_po model is not silent in this analysis.

## Trim

The trim code selects one of 32 taps of the timing resistor, R(k) = R(16) · 1.0195^(16 - k), so a higher code runs faster. R(16) is 257.0 kΩ of res_high_po at 1.41 µm, set so that tt runs at 0.991 MHz at code 16 on the drawn blocks as in run T, where that centred the spread of 30 mismatch samples; run T has not been repeated on the current blocks. The 32.768 kHz range has its own string and bus with the same taps, R_lf(16) = 1.930 MΩ at 0.35 µm, set so that tt runs at 32.45 kHz (0.99 of its target, as in the 1 MHz range); no mismatch sweep of that range's trim reach has been run. The code on t[4:0] (or t_lf[4:0]) is binary, code = 16·t4 + 8·t3 + 4·t2 + 2·t1 + t0, and must not change while core_en is high. A change while running is not guaranteed.

The code is chosen once for each part, at 1.8 V and 27 °C, as the code whose clock frequency is nearest 1.000 MHz. The benches measure code 16, predict the code from the 1.95 % step with 3 % of the period taken as fixed delay, measure that code, and then step to its neighbours towards 1.000 MHz for as long as the frequency stays on the same side, at most four steps. The nearest measured code is kept, which leaves at most half a step (about 1 %) of error at 27 °C. The codes chosen in run W are 16 at tt, 28 at ss_cold and 3 at ff_hot.

Frequency of every code at tt, 1.8 V and 27 °C (run W, trim bench, every block extracted, at R(16) = 259.3 kΩ on the core before the 32.768 kHz range was added):

| Code | t[4:0] | MHz | Code | t[4:0] | MHz |
|---|---|---|---|---|---|
| 0 | 00000 | 0.7288 | 16 | 10000 | 0.9917 |
| 1 | 00001 | 0.7430 | 17 | 10001 | 1.0110 |
| 2 | 00010 | 0.7574 | 18 | 10010 | 1.0306 |
| 3 | 00011 | 0.7721 | 19 | 10011 | 1.0507 |
| 4 | 00100 | 0.7871 | 20 | 10100 | 1.0711 |
| 5 | 00101 | 0.8024 | 21 | 10101 | 1.0920 |
| 6 | 00110 | 0.8180 | 22 | 10110 | 1.1132 |
| 7 | 00111 | 0.8339 | 23 | 10111 | 1.1349 |
| 8 | 01000 | 0.8501 | 24 | 11000 | 1.1570 |
| 9 | 01001 | 0.8666 | 25 | 11001 | 1.1795 |
| 10 | 01010 | 0.8835 | 26 | 11010 | 1.2025 |
| 11 | 01011 | 0.9006 | 27 | 11011 | 1.2259 |
| 12 | 01100 | 0.9182 | 28 | 11100 | 1.2498 |
| 13 | 01101 | 0.9360 | 29 | 11101 | 1.2741 |
| 14 | 01110 | 0.9542 | 30 | 11110 | 1.2990 |
| 15 | 01111 | 0.9728 | 31 | 11111 | 1.3243 |

The trim bench times rising edges 3 to 6 of a run cut short for each code and reads 0.9917 MHz at code 16, where the osc bench, timing edges 4 to 9, reads 0.9912 MHz. At ss_cold and ff_hot the trim bench, run once at each (`signoff sim`, every block extracted, the circuit of run W), reads a range of +33.7 and -26.6 % with a largest step of 1.954 %, and +32.3 and -25.5 % with 1.896 %.

![Frequency against trim code](datasheet_trim.png)

Figure 3. Frequency against trim code at tt, and the step between adjacent codes against the specification's 2 % (run W, trim bench, every block extracted).

A part is trimmable while its ideal code, the fractional code that gives 1.000 MHz at 1.8 V and 27 °C, lies within -0.5 to 31.5. In run T every one of the 30 mismatch samples at each of four crossings was trimmable, and the three nearest each end met the clock row within 2.11 % (all but one within 1.74 %), with these spare codes at the near end of the range:

| Corner | Codes chosen | Ideal codes | Spare codes |
|---|---|---|---|
| ss_cold | 27 to 30 | 26.52 to 30.22 | 1.28 |
| ff_hot | 1 to 5 | 0.81 to 4.63 | 1.31 |
| ss, res and cap low | 0 to 4 | 0.25 to 4.04 | 0.75 |
| ff, res and cap high | 27 to 31 | 27.13 to 30.86 | 0.64 |

At ff with res and cap high the top of the range does not reach every part. Of 30 samples on the current blocks (run S), with ideal codes of 26.47 to 32.22, one lies above 31.5. Held at code 31 that part runs 1.0 to 3.9 % slow over 1.6 to 1.95 V and -40 to 105 °C, inside the clock row's 5 %.

## Power-down and wake-up

While en is low the core is off. core_en is low, every branch of the core is switched off by a standard-Vt header or footer, both ramps are held in reset and the latch is forced, so clk_raw is low. The macro then draws 4.86 nA at ff_hot (run W, sleep bench).

When en rises, core_en rises with it, the kick capacitor and the start capacitor start the reference, and the ramps leave reset at once, so the first half period overlaps the reference's settling. The start capacitor lifts the gate of the start-up pull-down, which then holds its charge until the loop runs, so the start-up draws no current afterwards. The reference settles over the first three clk_raw periods, so hko_wake counts rising edges of clk_raw and raises clock_ok at the twelfth rising edge after core_en rose, after eight clean cycles. clk_raw itself is not fit for use before then: while the reference settles its first pulses are short, 56 ns high and then 184 ns low at tt in run W (Figure 4), and only clk_out, which stays low until clock_ok, may clock the system. The clock gate is a latch that is transparent only while clk_raw is low, so clk_out starts with the next whole high phase of clk_raw. clock_ok came 10.32 µs after en at tt and 10.68 µs at ss_cold (run W), against the specification's 12 µs and a design target of 11 µs, and the eight periods before it were within 5 % of the settled period at every corner.

When en falls while the clock runs, clock_ok falls at the next rising edge of clk_raw, the gate closes in the low phase that follows, and the last clk_out pulse is whole. At the second rising edge after the fall busy clears, and core_en then follows en. If en is still low the core powers down. If en has returned, core_en stays high, the core keeps running and the count of eight starts again, so clock_ok returns after eight full cycles (10.40 µs after a 50 ns en-low pulse at tt in run W). en is synchronised on clk_raw by two flops, and the logic's asynchronous reset acts only while core_en is low. Since core_en follows en from the edge that clears busy, an en-low pulse that ends just after that edge reaches core_en as a shorter low pulse, of any width. The RTL bench runs en-low pulses of 10 ns to 3 µs at 64 phases of clk_raw, both while running and while counting, and checks clock_ok, clk_out and the edge counts to clock_ok after each. It does not check the width of a low pulse on core_en.

rst_n low clears every flop and the gate latch and holds core_en low whatever en is. The system must hold rst_n low while vdd ramps.

![Wake-up waveform](datasheet_wake.png)

Figure 4. Wake-up at tt with a 50 ns en-low pulse at 16 µs (run W, wake bench with hko_wake in d_cosim, every block extracted). The dotted lines mark clock_ok rising after en and after en returns.

## The 32.768 kHz range

With lf high, hko_wake drives core_lf high and the core runs at 32.768 kHz on about a tenth of its current, with the same capacitors. The 32.768 kHz string of hko_rtim takes over from the 1 MHz string, six of the eight M2 units turn off at their gates (K = 2), each ramp charges from its own quarter-scale source, and each comparator keeps one tail unit of five. Each range has its own trim bus, t[4:0] at 1 MHz and t_lf[4:0] at 32.768 kHz, with the same geometric taps (1.95 % a step) and the same binary code. Both codes are chosen once for each part at 1.8 V and 27 °C, each as the code nearest its range's frequency, and both must stay static while core_en is high. Only the selected range's bus is read.

lf may change at any time. hko_wake samples it on both edges of clk_raw, drops clock_ok at once and closes the clock gate, and moves core_lf in the next low phase of clk_raw, so the hand-off takes at most about one period of the old range. clk_out stays low from then on, and clock_ok returns after the new range has settled: at the tenth rising edge of clk_raw after core_lf falls, or at the ninth after it rises, so that at least eight clean periods of the new range come first. While the core is stopped core_lf follows lf at once, so a wake in either range is a cold start in that range.

Figures of the range in the whole run at commit 9f9d19e (run V, every block extracted), the worst of tt, ss_cold and ff_hot where a row runs at all three.

| Figure | Limit | Value |
|---|---|---|
| frequency at tt, code 16 (kHz) | 31.13 to 34.41 | 32.40 |
| active supply current at tt (µA) | 2 | 1.939 |
| worst error after trim, 1.6 and 1.95 V, -40, 27 and 105 °C, any corner (%) | 5 (stretch 2) | 2.27 (ff_hot) |
| untrimmed sigma over mean, 30 samples at ss_cold (%) | 4 | 2.46 |
| duty cycle, 30 samples at ss_cold (%) | 40 to 60 | 48.26 to 51.42 |
| clock_ok after en in this range (µs) | 400 | 338.5 (ss_cold) |
| clean periods before clock_ok, wake in this range | at least 8 | 10 (tt, ff_hot) |
| narrowest clk_out pulse over the period, wake in this range | at least 0.4 | 0.4995 |
| clock_ok after a wake back into 1 MHz (µs) | 12 | 11.46 (ss_cold) |
| hand-off from lf to core_lf, into 32.768 kHz and into 1 MHz (periods of the old range) | 1.5 | 0.4979 and 0.4997 |
| clock_ok after core_lf changes, into 32.768 kHz and into 1 MHz (µs) | 400 and 12 | 255.8 (ss_cold) and 11.06 (ff_hot) |
| clean periods of the new range before clock_ok, into 32.768 kHz and into 1 MHz | at least 8 | 8 (every corner) and 8 (ff_hot) |
| narrowest clk_out pulse over the shorter period, range change | at least 0.4 | 0.4993 |

The clean-period counts of a range change sit at their limit: the count after core_lf changes (ten edges into 1 MHz, nine into 32.768 kHz) leaves no spare clean period at ff_hot into 1 MHz or at any corner into 32.768 kHz.

## Layout

![hokwakeosc layout](hokwakeosc.png)

The macro is 429.5 × 258.5 µm (111,046 µm²), drawn by layout/hokwakeosc.tcl from the three drawn blocks with straight metal, with its lower-left corner at the origin of the layout and of the abstract. The timing resistor stands on the bottom edge to the left of the core, mirrored so that rtop faces the core's rtop exit across the 2 µm gap between them, and the latch sits under the core's axis, its top edge facing the core. The set and reset lines leave the core on metal5 lanes outside the capacitor row, each over a metal4 strip on vss that keeps it off the bias lines under it. Every pin is on the bottom edge: t0 to t4 and t_lf0 to t_lf4 on metal4, core_en and core_lf on metal5, vdd (8.4 µm wide) and vss (6.0 µm wide) on metal5, and clk_raw on metal2. Magic writes the abstract, lef/hokwakeosc.lef.

hko_core is 304.6 × 235.4 µm, drawn by layout/hko_core.tcl. The top band is a common-centroid row of lvt PMOS units: the mirror input, the diode-branch mirror and both charging sources, with a dummy at each end. Below it the M1:M2 pair is placed in half units, eight of M2, the two of M1 and eight of M2, with p-taps among them and a dummy at each end, between the start-up devices with the start capacitor on one side and the two pw2nd diodes in their deep n-well rings with the hold and kick capacitors on the other. The two comparators are mirrored about the vertical axis, each input pair interdigitated ABBA between dummies, with the ramp cascodes and reset switches between them. The four timing capacitor units are placed a b b a along the bottom. Each ramp's 32.768 kHz source, four units of w = 12.5 µm and l = 2 µm in two series pairs, is placed ABBA between n-taps beside the centre tap of the mirror row, and its small cascode (w = 0.5 µm, l = 2 µm, gate on vcas) beside its two cascode halves, whose gates are on vcash. Four of the sixteen M2 halves, two each side of M1 and symmetric about it, stay on vg in the 32.768 kHz range, and the other twelve take vgh. A p-tap ring on vss surrounds the core.

hko_rtim is 122.3 × 146.8 µm: two serpentines of 60 res_high_po strips, the 1 MHz string at 1.41 µm and under it the 32.768 kHz string at 0.35 µm, turned by 180°, each with a dummy strip at each end, each tap dropping on metal2 onto the first switch of its string's tap tree, and the trim inverters beside each tree. hko_latch is 17.5 × 13.2 µm: eleven pfet-over-nfet columns with the two reset drivers at the ends as mirror images.

Every block and the macro pass Magic's full rules and KLayout's DRC deck with no violation and match their schematics in LVS. `make layout` writes the extractions that the benches simulate, with rs_int=0 on each pw2nd diode and the metal4 over metal3 area term of each MIM unit taken off, since the device model already holds that field. The pictures are made by `make layout-png`.

## Design notes

**No res_generic_po segment.** A ratiometric oscillator usually nulls its timing resistor's tempco with a series segment of opposite sign. In the kit's ngspice models the res_high_po body has a first-order tempco of +0.514e-3/K and res_generic_po one of +0.892e-3/K. Both are positive, so a res_generic_po segment could only add to the drift, and the timing resistor is res_high_po alone. The null is set by the pair ratio K instead, because V_R = V_D + n U_T ln K makes V_D/V_R fall with temperature as R rises.

**Deep n-well on the anode.** Each diode's isolated p-well forms a vertical NPN with the deep n-well as its collector. With the deep n-well on vdd the supply current at tt was 160.4 µA against 20.5 µA with the plain diode (run P, npn_05v5 devices standing in for the junction). The deep n-well and its n-tap ring are therefore tied to the anode (vd), where the junction stays a two-terminal diode. LVS cannot show this tie, because Magic extracts no device for it, so `make layout-check` fails unless both deep n-well rings are on vd.

**Kick capacitor from core_en to vd.** A 0.13 pF MIM capacitor kicks vd up by about 0.3 V on the rising edge of core_en, which shortens the start of the self-biased loop. It also carries vd quickly past 0.1 V, where the sidewall depletion charge of ngspice 45's diode model steps by about 0.14 fC a unit and a slow crossing stalls with "timestep too small". That step belongs to the simulator, not to the silicon. The kick does not help on a supply ramp, so the supply-ramp start of the ref bench sets vd to 0.12 V at its start. Elsewhere the power-down clamp holds vd at 0 V until en rises, and the wake benches, which power the core down and wake it again, run with the trapezoidal method, with which they cross the step where gear stalled (doc/failures.md).

**Jitter as an estimate.** ngspice has no periodic noise analysis and its devices are silent in transient, so no transient run can show jitter. The jitter figures are estimates from .noise at fixed operating points and are labelled as such wherever they appear.

**Start capacitor.** The start-up pull-down of the reference loop (an nfet from vbp to vss) has its gate on a node that a 0.2 pF capacitor from core_en lifts to about 0.7 of vdd on the enable edge, or with vdd while en is high. The node keeps that charge until the loop runs and vg turns on the nfet that discharges it, so the start-up draws no current while the loop runs (under 1 nA of leakage in `make margins`), where a static pull-up had drawn 0.7 to 2.1 µA.

## Unmet and open

- clock_ok comes 11.53 µs after en at ss_cold in run V, over the design target of 11 µs (the limit is 12 µs). It was 10.68 µs in run W, before the power-down clamp on vd started every wake from 0 V.
- wake_clean is 8 at ff_hot in run V, the least its row allows, and so are the clean-period counts of a range change named above.
- The stretch jitter estimate of 0.05 % rms is missed at ff_hot with 0.0905 % in run V (0.0665 % in run W). The estimate holds the comparator at its trip point for the whole half period.
- The stretch limit of 2 % on the 32.768 kHz range's error after trim is missed at ff_hot with 2.27 % (run V).
- The model does not take the 32.768 kHz range yet.
- The design target of 0.5 spare code at each end of the trim range is missed at ff with res and cap high, where one of 30 samples lies above the range (run S, under Trim).
- The 1 MHz comparator tail keeps 68 mV of saturation margin at ss_cold (schematic, `make margins`), under the design target of 80 mV.
- Run V took 78 minutes on 8 cores against the specification's aim of 30 minutes.

## Plots

The figures are generated by scripts/datasheet_plots.py, which `make datasheet` runs, and they are committed with it. The script reads the whole run of `make check` in build/signoff/hokwakeosc (or the folder given in DATASHEET_RUN) and the model records in build/records/model/records.json. It fails rather than draw from a missing file, a missing point, a line it cannot read, or model records of other circuit files than the whole run's, and it prints the trim table and the frequency table of this datasheet from the same run. Each picture names its runs in its bottom line. Every figure was drawn from run W, and Figures 1 and 2 also from run R.
