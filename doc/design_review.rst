Design review
=============

The plan was reviewed before design work by hand calculation from the kit's model files. Each fault below was shown with a failing case, and the plan carries its fix. A second reading of the plan and the specification added cases 10 to 12, a reading after the first whole run added cases 13 to 17, and a reading of the whole run at commit fa07655, before the whole macro was drawn and the 32.768 kHz range added, gave cases 18 to 24, and a reading after every block was drawn gave cases 25 to 36, of which this table holds those of the macro and the 32.768 kHz range. No limit was eased for any of them.

The last column names the test or run that covers the fault, or says that it is still to come. "The whole run" is ``signoff run signoff/hokwakeosc.toml`` as ``make check`` runs it on a clean clone (last at commit 9f9d19e, with the 32.768 kHz range; rows 1 to 19 cite earlier runs by their commit), with every analog block extracted from its layout. Parts still to come stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - serious
     - The diode in its isolated p-well is also a vertical NPN with the deep n-well as collector. With the deep n-well on vdd about 94 µA flows from vdd at tt, which breaks the current budget and moves V_D.
     - The deep n-well and its ring are tied to the anode (vd), so the collected current returns to the anode.
     - ``make npn`` runs the ref bench with npn_05v5 devices standing in for the junction, outside CI (README). LVS cannot show the tie, because Magic extracts no device for the p-well to deep n-well junction, so ``make layout-check`` (the last step of ``make layout``) asks Magic for the node of the n-tap ring of every deep n-well in the drawn core and fails unless there are exactly two and each is on vd.
   * - 2
     - serious
     - At ss, 1.6 V, -40 °C the loop as first planned leaves M2 25 to 40 mV of V_DS, so V_R collapses and the frequency follows vdd. The comparator tail keeps about zero margin.
     - Loop diode connections swapped, mirror at W/L 100, diode as low-density units, comparator pair n-well on its common source, pair W/L 66. The charging sources were later cascoded from a replica bias to fix their supply dependence.
     - ``make margins`` runs the margins bench on the schematic at the code each extreme is trimmed to and prints the margins of the charging source, its cascode and bias, the comparator tail and pair, M1, M2 and P1. The smallest at ss_cold is 84 mV (xbs, code 28), and the pair keeps 147 mV at ff_hot (code 2) (README). The whole run meets clock and lowv_start.
   * - 3
     - serious
     - At ff, 1.95 V, 105 °C an lvt PMOS with its gate at vdd leaks about 1 nA per square, and the charging sources, tails and selector inverters exceed 100 nA.
     - Every branch with an lvt device has a standard-Vt switch that core_en turns off, selector devices at L ≥ 0.5 µm.
     - The sleep bench at ff_hot prints the current at codes 0, 16 and 31 on the extracted core (row sleep), and ``make margins`` prints each cell's share on the schematic.
   * - 4
     - serious
     - Magic's MIM generator clamps a side to 30 µm, so one 31 µm capacitor is drawn 6.3% small and the extracted frequency is over osc_typical.
     - Each 2 pF ramp is two 22.2 µm units, placed with the other ramp's units in common centroid.
     - The extraction holds the same four 22.2 µm units as the schematic, so the MIM device capacitance matches exactly. Each ramp also carries about 35 fF of wiring (1.8%), and Magic's metal4 over metal3 area term inside each unit (39.9 fF), a second count of the device's own field, is taken off by scripts/extract_core.py (README). R(16) is centred on the extracted core, and osc_typical and clock run on it in the whole run.
   * - 5
     - serious
     - The trim leaves 0.5 to 1.3 spare codes at ff_hot when t_d is 18 ns, so the clock row fails for a fast sample.
     - t_d ≤ 15 ns at tt and ≤ 25 ns at ss_cold, code-16 resistance centred for equal spare codes.
     - ``make trim-margin`` runs the trim search on 30 mismatch samples at ss_cold, ff_hot and the two passive crossings on the extracted core and records each sample's ideal code, its spare codes and the clock error of the three worst (README). In run S of the datasheet one sample at ff with res and cap high needs a code above 31 and, held at 31, stays within the clock row.
   * - 6
     - serious
     - A short en-low pulse while running releases the asynchronous reset out of step with clk_raw, so flops can go metastable and clock_ok can rise early.
     - core_en = en OR busy, the reset is the inverse of core_en, en is synchronised on clk_raw.
     - rtl/tb_hko_wake.sv sweeps en-low widths against clk_raw phases (``make rtl``, 22815 checks, no failure). The wake bench includes one 50 ns en-low pulse, and in the whole run clock_ok returns 10.05 to 10.67 µs after it at every corner. Under signoff the logic bench runs the same testbench (row logic_bench), and the planted fault that opens the gate latch in the high phase of clk_raw is caught there. The bench does not check the width of a low pulse on core_en, which follows en once busy has cleared, so an en-low pulse ending just after that edge reaches core_en at any width (datasheet, Power-down and wake-up, and doc/failures.md).
   * - 7
     - serious
     - A failed operating point silently becomes a transient one, so a bench with en high from the start never shows the start-up.
     - Every transient deck starts with en low and steps en through a source with a real edge. The runner fails a log that shows a transient operating point.
     - tests/test_runner.py on a log with a transient operating point. In the whole run the startup_open fault is caught by ref_start.
   * - 8
     - minor
     - The wake-up margin rests on the reference settling well inside its own row.
     - Design target of 1.5 µs settling at ss_cold, ramps released at en.
     - The wake bench at every corner (row wake_time). The whole run gives 7.53 µs at ss_cold, inside the 11 µs design target, and the reference settles in 1.53 µs there (ref).
   * - 9
     - minor
     - A fresh ngspice for every search step repeats the library load and exceeds the CI time.
     - The clock and wake benches run their whole search in one ngspice session, a code-16 run, the predicted code and its neighbours.
     - hokwakeosc/runner.py (the session) and hokwakeosc/search.py (the search), with tests/test_runner.py and tests/test_search.py. A point costs two to four search transients and one at the row's point. On the extracted core the whole run took 21 minutes on 8 cores with the model, noise, logic and flow benches (README).
   * - 10
     - serious
     - The reference loop as first drawn had its diode connections the wrong way round, which gives a return ratio near 11 and a 40 mV margin at 1.6 V.
     - M1 is diode-connected over the diode and the PMOS mirror input over M2 and the resistor.
     - The ref bench breaks the loop at the mirror gate (vbpm, a port of hko_core). In the whole run the peak return ratio is -19.8, -22.4 and -16.6 dB at tt, ss_cold and ff_hot (row ref_loop).
   * - 11
     - serious
     - busy can hold off its own reset at power-on, so outputs start high while vdd ramps.
     - An rst_n input, asserted by the system while vdd ramps, clears the logic and forces core_en low.
     - rtl/tb_hko_wake.sv starts every flop and the gate latch at 1 without initial values in the RTL, and the logic bench runs it under signoff (row logic_reset, no unknown output). The wake bench releases rst_n before en.
   * - 12
     - serious
     - The analog core is never drawn as one cell, so its wiring is neither checked nor extracted, and one ramp cell used twice cannot match a layout that interleaves both ramps.
     - Both ramps are in one schematic cell, hko_ramp, and the reference, ramps and comparators in one drawn core cell, hko_core.
     - ``signoff run signoff/hko_core.toml`` passes DRC (KLayout's deck and Magic's rules) and LVS on layout/hko_core.tcl, and its layout fault (a capacitor unit of ramp a wired to ramp b) is caught by LVS.
   * - 13
     - serious
     - Magic writes each pw2nd diode with area and perimeter only, so the extracted diode takes the kit's 981 pΩ rs_int and its internal node, and every run from power-down fails on a singular matrix or falls back to a transient operating point.
     - ``make layout`` writes the project's own extraction with rs_int=0 on every pw2nd line and checks their count against the two drawn units.
     - tests/test_extract_core.py, and tests/test_lint.py with a pw2nd line in an extraction that lacks rs_int=0. ``make lint`` checks the built extraction. osc and ref at tt on the extracted core log no transient operating point.
   * - 14
     - serious
     - The benches probed devices and built their own copies of the core, so on the extraction ten locked rows would be void or silently judged on the schematic.
     - Every bench instantiates hokwakeosc or hko_core and probes only ports of hko_core. Device margins and cell currents moved to schematic-only benches run by ``make margins``.
     - The whole run on the extracted core. ``make margins`` at ss_cold and ff_hot (README).
   * - 15
     - serious
     - A start-up fault that patches only the schematic leaves the extraction unchanged, so it is no catch once the core is drawn.
     - The start-up fault patches cells/hko_ref.spice and layout/hko_core.tcl together, with ``build = "make layout"``.
     - The whole run catches it through ref_start.
   * - 16
     - serious
     - Three spare codes at each extreme over 30 samples cannot be had within the 2% step limit, and no code 0 or 31 is stricter than the trim needs.
     - A sample is trimmable while its ideal code lies within -0.5 to 31.5, with 0.5 code to spare at both extremes and both passive crossings, R(16) centred.
     - ``make trim-margin`` on the drawn blocks of commit 9ed49b6 kept at least 0.64 code to spare (README). On the macro of commit 7a46b59 one of 30 samples at ff with res and cap high lies above 31.5 (run S of the datasheet), listed in signoff/pending as trim_spare_codes.
   * - 17
     - serious
     - Model parameters read from separate schematic blocks leave out the ramp's junction and wiring capacitance and the latch delay, so the model is fast at every corner.
     - The model takes its parameters from the extracted core through its ports and from a run of hko_latch.
     - Row model at every corner on the extracted core: 0.25, 0.43 and 0.09% at tt, ss_cold and ff_hot in the whole run at commit fa07655. The planted fault reset_switch_long, whose effect the held blocks and the loop see differently, is caught there at 60.8 to 81.9%.
   * - 18
     - serious
     - hko_wake counted every clk_raw edge from core_en while the reference was still settling. The first periods were 124, 498 and 903 ns at ff_hot before settling near 1 µs, so only 5 of the eight counted cycles lay within 5% of the settled period (6 at tt, 7 at ss_cold).
     - A start from core_en counts three more edges (clock_ok on the twelfth), while a restart after an en-low pulse still counts nine, so its return time does not grow.
     - The wake bench prints wake.clean_cycles (measure.clean_cycles, tests in tests/test_measure.py), held to at least 8 at every corner by the row wake_clean of signoff/hokwakeosc.toml: 9, 10 and 8 at tt, ss_cold and ff_hot in the whole run at commit 9283c56, with clock_ok at 10.68 µs at ss_cold against the design target of 11 µs. The RTL bench checks the twelfth edge after core_en and the ninth after a restart.
   * - 19
     - serious
     - The start-up pull-up xsp stayed on while the core ran and fed xsn, 1.40 µA at tt, 0.72 µA at ss_cold and 2.06 µA at ff_hot.
     - The static pull-up is gone. A 0.2 pF capacitor from core_en lifts su on the enable edge (or with vdd while en is high), and su keeps that charge until xsn pulls it down once vg is up.
     - ``make margins`` prints the start-up branch's current at tt, ss_cold and ff_hot against a design target of 50 nA: 0.64, 0.94 and 0.30 nA (README). ref_start at every corner in the whole run (1.43 to 1.70 µs), and the start-up fault still caught there at 7 µs. The active current at tt is 20.7 µA.
   * - 20
     - serious
     - The count held only once busy was set, so a range change before busy let core_lf follow at once and clock_ok rise after a mixed period.
     - Whenever lf differs from core_lf the count is forced to its hold value and clock_ok falls, and core_lf changes only with the gate closed.
     - The RTL bench (``make rtl``) toggles lf at each of the first four edges of a start-up and while running, at 64 phases of clk_raw, in both directions, with clk_raw high for 40% and for 60% of the period, and asserts the edge count from core_lf's change to clock_ok and core_lf equal to lf after every wake. The rows lf_switch_* of the bench switch at every corner, all met in the whole run at 9f9d19e: hand-off 0.4979 and 0.4997 periods, clock_ok 255.8 µs (ss_cold) and 11.06 µs (ff_hot) after core_lf changes (README).
   * - 21
     - serious
     - One trim bus for both ranges had no code for the new range after a change while running.
     - Each range has its own tap tree and bus (t and t_lf), so a change moves only core_lf.
     - The bench switch trims both codes at 1.8 V and 27 °C and changes the range each way while running, rows lf_switch_* at every corner, met in the whole run at 9f9d19e (row 20). The sleep row reads both strings with core_lf high and low.
   * - 22
     - serious
     - K = 8 nulls the drift of the 1 MHz range only. In the 32.768 kHz range the first cut (K = 4) ran 8.1% fast at ff_hot, 105 °C after trim on the extraction: the mirror input's V_SG is 105 mV there and the diode sits at 0.33 V.
     - The range's sources at the mirror's length, a small cascode on vcas that holds each source at the mirror input's V_SD, and K = 2 (six of the eight M2 units off at their gates), chosen from schematic estimates at ff, tt and ss at -40, 27 and 105 °C (doc/failures.md).
     - Row lf_clock at every corner: at most 2.27% (ff_hot) in the whole run at 9f9d19e (README); the stretch 2% is missed there and stands in signoff/pending.
   * - 23
     - serious
     - The 32.768 kHz benches and the new configurations could take the whole run past its aim of 25 minutes.
     - Every deck runs on one thread, the 32.768 kHz clock bench trims once a corner and runs its six points in one session, the benches of a run share each corner's trim search, and the trim bench runs its codes in four sessions.
     - The time of the whole run on 8 cores: 78 minutes at 9f9d19e against the aim of 25 (30 in the specification), in signoff/pending (ci_time) with the one-thread time of each bench.
   * - 24
     - serious
     - Magic's res_high_po generator draws only the widths 0.35, 0.69, 1.41, 2.85 and 5.73 µm, and every segment of hko_rtim was w = 1, so the timing resistor could not be drawn.
     - scripts/gen_rtim.py types the string at 1.41 µm as sky130_fd_pr__res_high_po_1p41 segments with the same geometric taps, and layout/hko_rtim.tcl draws it as one serpentine beside its tap tree.
     - signoff/hko_rtim.toml passes DRC and LVS, and its osc_typical row runs on the drawn resistor. The trim and clock rows of the whole run use the extracted resistor.
   * - 25
     - minor
     - wake.clean_cycles was 8 at ff_hot, the least the row allows, because the first counted period was 0.9% short.
     - Still to come: a spare clean period at every corner in both ranges, with clock_ok at or under 11 µs at ss_cold.
     - Rows wake_clean, lf_wake_clean and lf_switch_clean_* at every corner. In the whole run at 9f9d19e wake_clean is still 8 at ff_hot, lf_switch_clean_slow 8 at every corner and lf_switch_clean_fast 8 at ff_hot, while lf_wake_clean is 10 to 11, and clock_ok comes 11.53 µs after en at ss_cold, over the 11 µs target, since the power-down clamp on vd starts every wake from 0 V (README).
   * - 26
     - minor
     - Magic wrote the macro's LEF with ORIGIN 264.630 27.175, and the supply pins were 1.6 µm stubs on metal5.
     - The macro's lower-left corner is the origin of its layout, and vdd (8.4 µm) and vss (6.0 µm) reach its bottom edge on metal5.
     - signoff/hokwakeosc_macro.toml's lef and rebuilt checks, and lef/hokwakeosc.lef reads ORIGIN 0 0.
   * - 27
     - minor
     - signoff runs no antenna rules, while the macro carries lanes up to 175 µm long into gates.
     - ``make layout-check`` runs Magic's antenna check on the extraction of every drawn cell and fails on any violation or an unfinished run.
     - CI's ``make layout-check``, with a probe cell that must be caught first (scripts/check_antenna.tcl).
   * - 30
     - serious
     - After a range change the count restarted with the edges sized for an en-low pulse while the reference still moved, and a wake into the other range switched inside the start-up settling.
     - After core_lf changes the count covers the new range's settling (ten edges into 1 MHz, nine into 32.768 kHz), and core_lf follows lf while the core is stopped, so every wake is a cold start in its own range.
     - Rows lf_switch_clean_slow and lf_switch_clean_fast (at least 8 clean periods of the new range before clock_ok) and lf_wake_* (a wake after lf flipped while stopped, each way) at every corner, all met in the whole run at 9f9d19e: 8 clean periods into 32.768 kHz at every corner and 8 to 9 into 1 MHz, the least the rows allow at ff_hot, and lf_wake_clean 10 to 11 (README).
   * - 31
     - serious
     - A range change seen at the next rising edge and passed on at the following fall took T + duty·T, over 1.5 periods for a duty cycle above 50%.
     - lf is sampled on both clk_raw edges, so the hand-off takes about one period of the old range at any duty cycle.
     - The RTL bench's lf sweep at 40% and 60% high asserts a hand-off of at most 1.5 periods. Rows lf_switch_handoff_slow and lf_switch_handoff_fast, with one lf edge placed just after a clk_raw rise, at every corner (see row 30 for the whole run).
   * - 33
     - serious
     - The comparator pair's margin at ff_hot would fall to about 57 mV in the 32.768 kHz range against the design target of 80 mV.
     - The pair is drawn at w = 8.25, l = 2 in place of w = 16.5, l = 1, which raises its common source.
     - ``make margins RANGE=lf`` at ss_cold and ff_hot at the trimmed codes, and the comparator's delay in both ranges in ``make crossings`` (README).
   * - 34
     - minor
     - Four source units in series would give a = 1/16, not 1/4.
     - Each ramp's 32.768 kHz source is four units at the mirror's length, two in series by two in parallel, W/L 6.25 against the mirror input unit's 25 (a = 1/4).
     - Row lf_typical at tt: 32.40 kHz in the whole run at 9f9d19e, and lf_lowv_sigma 2.46% at ss_cold.
