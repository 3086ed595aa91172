# Design failures

Each entry is a failure met in simulation or in the layout, with its cause, the fix that went in and the run that showed it. Every figure is from the schematic with estimated wire loads unless the entry names the extracted core. "osc at tt" means `signoff sim signoff/hokwakeosc.toml osc --corner tt --samples 0`, and so on for the other benches and corners. Runs marked as a copy used a bench netlist with the supply, temperature or code changed by hand in ngspice outside the repository, and those decks are not committed.

## Every transient stalled in the reference

Every run of the whole oscillator (osc at tt) crawled at femtosecond timesteps, about 26 Newton iterations a point, with vd chattering by millivolts. The pw2nd diode model carries a series resistance of 981 pΩ, which puts a 1e10 S internal node under the anode. A tighter abstol only delayed the stall, and gear, trap, itl4 and the KLU solver did not help.

Fix: every diode instance sets rs_int=0, so the internal node is dropped. The unit's real series resistance is a few ohms against a 100 kΩ level of impedance on vd.

## Runs stalled where vd crosses 0.1 V

The supply-ramp start of ref at tt failed with "timestep too small" on vd at 0.1 V. Later the search of clock at ss_cold (ss, 1.8 V, 27 °C, code 29) failed the same way 54 ns after en, and the wake deck at tt did too once the kick below was in but with 100 ps logic edges. In ngspice 45 the diode's sidewall depletion charge above fc·php (0.1 V for pw2nd) is computed with the bottom junction's F1 rather than its own, so the charge steps up by about a third of the sidewall capacitance times one volt, about 0.27 fC for the two units. A run can only cross the step in one timestep of at least ΔQ/I. In the clock case the start-up drove only 0.15 µA into vd at the crossing (a 1.8 ns step) while the rest of the circuit held the step near 40 ps. In a copy of that search deck, bigger capacitance on vd passed or failed with no pattern (15, 18, 22 and 25 µm sides passed, 20 µm failed), and so did tolerance options.

Fix: a 0.13 pF MIM capacitor from core_en to vd (xck) kicks vd up by about 0.3 V on the enable edge, where the current is large, and also shortens the start. The 0.5 pF capacitor on vd (xcd) went in first for the supply-ramp case and stays to hold the threshold against comparator kickback. The wake bench's logic bridges use 300 ps edges. The step belongs to the simulator's diode model, not to the silicon, and the kick is a circuit change made for it, so it remains a hazard for any new bench that powers the core down through vd = 0.1 V.

## Frequency 18% high at the first code-16 resistance

The first schematic ran at 1.179 MHz (osc at tt, code 16) with R(16) = 259 kΩ. The charging sources delivered more than V_R/R, because the lvt PMOS copies at L = 2 µm saw a much larger V_SD than the diode-connected mirror input, and drain-induced barrier lowering raised their current.

Fix: R(16) was raised to 308 kΩ in scripts/gen_rtim.py, which gave 1.002 MHz in osc at tt. The cause itself is the next entry, and its fix brought R(16) back to 256.9 kΩ.

## Frequency follows the supply and temperature

In copies of the osc bench at tt and code 16 (reltol 1e-3), the frequency was 0.958, 1.002 and 1.037 MHz at 1.6, 1.8 and 1.95 V, about ±4% against a ±1.0% budget for the supply term, and it rose 5.4% from 27 to 105 °C. The charging sources saw V_SD from about 1.2 to 1.8 V while the mirror input sat at its own V_SG near 0.4 V, so the copy ratio (one source unit over one mirror-input unit) was 1.174, 1.213 and 1.241 over the three supplies.

Fix: each charging source has a pfet_01v8_lvt cascode whose gate (vcas) comes from a replica stack in hko_ref at one eighth of the current, which holds the source at a V_SD equal to the mirror input's V_SG. The copy ratio is now 0.9996 to 1.0017. With the ratio right the hot end still rose 2.8%, and the pair ratio K was lowered from 5 to 3 to null it, since the comparator also fires earlier when hot. R(16) went from 308 kΩ to 256.9 kΩ. The same copies then give -1.37% and +0.91% at 1.6 and 1.95 V, and +0.32% and +0.88% at -40 and 105 °C, against 27 °C.

The supply term then still missed its budget at 1.6 V. The comparator's trip offset moved from -9.7 to -17.3 mV between 1.6 and 1.95 V, and longer channels in its mirror and folds cut the DC drift to 3.6 mV but slowed it to 44 ns. The next entry is the redesign that closed it.

## Cascode headroom in the replica bias

A cascode on the mirror input itself, with vbp taken at its drain, was tried first in a copy of osc at ff_hot. There V_SG of the mirror input is only 0.15 V, so the input and its cascode could not both saturate (margins of -125 to -211 mV) and the copy ratio was 1.05. The input was left bare and only the charging sources were cascoded. In the replica stack xbs at w=1 l=4 kept 72 mV in osc at ss_cold, with vcas near 0.16 V, and w=4 l=4 for xbs and xbn gives 90 mV.

## Wake-up logic clocked twice by the input bridge

The first d_cosim bridge on clk_raw had a 0.45 to 0.55 vdd window. Verilog takes 0 to x and x to 1 as two rising edges, so a timestep that landed inside the window clocked the logic twice. Fix: a single threshold at vdd/2 on clk_raw.

## Trim bench set no code

The first trim deck destroyed each operating-point plot before the alter commands that used its vectors, so every alter failed and all 32 runs of trim at tt ran at code 0 (0.750 MHz each). Fix: the alter commands run before the plot is destroyed.

## Trim step over 2% from simulator tolerance

Trim at tt gave a largest step of 2.03%, with steps scattered from 1.62% to 2.03%, while a DC copy of hko_rtim alone gave 1.94% on every resistor step. At the default reltol of 1e-3 each code's limit cycle carried its own timestep error of up to 0.4% of the period. Fix: every bench runs at reltol = 1e-4, which at a 2 ns step limit gave the same periods as a 0.5 ns limit to 0.01 ns (copies of trim at codes 15 and 16, 1018.86 and 1000.65 ns).

## Start-up read as settled on a dead reference

The first ref bench took each start time from the last 1% crossing of the run's own final value. A reference that never starts settles on its own dead level, so with the start-up disconnected the bench gave either a tiny start time or no value at all. Fix: the target is the operating point of the loop copy in the same deck, and each start time is the last sample outside its 1% band, so a dead reference reads as the whole 7 µs record. With the planted fault, ref at tt gives 7 µs.

## Comparator margins not found at ff_hot

Osc at ff_hot lost every figure because the pair and tail margins were read where ramp a crosses vd. The comparator fires a few millivolts early by design, so at ff_hot the ramp never reaches vd. Fix: the margins are read with the ramp at 95% of vd.

## Too few edges at ss_cold

Osc at ss_cold counted exactly 10 rising edges in its 14 µs run at 0.779 MHz, the least that "started" accepts, so a slower mismatch sample would have read as not started. Fix: the run is 18 µs long.

## Layout tracks joined only the last stub of each net

The first build of layout/hko_core.tcl gave LVS 123 nets against the schematic's 46. The script gathered each net's stubs per channel with Tcl's `dict lappend`, which takes one key, so every track carried only the last stub it was given. Fix: an array keyed by channel and net.

## GDS top cell named after its path

Magic's `save` with a path renamed the cell to build/layout/hko_core, and the GDS written after it carried that name. Fix: the GDS is written before the .mag is saved.

## Magic's rules in the first layout

Magic's full rules reported capm.11 between neighbouring capacitor units, LU.3 where p-diffusion in the 50 µm rows lay more than 15 µm from an n-tap, and met3.6 (also in KLayout's deck) on single-stub tracks under the minimum area. Fix: a 1 µm gap between capacitor units, an n-tap after every fourth mirror unit, and tracks of at least 0.6 µm.

## Wiring capacitance from risers at the edge of the core

The first layout placed each net's vertical riser at the first free channel from the edge, so long parallel runs loaded the comparator's first node with 52 fF and its second with 60 fF, and coupled 26 fF between ramp_a and enb. The extracted oscillator ran at 0.897 MHz at tt. Fix: risers next to their terminals, with 3 µm clearance for the ramp risers, which halved the comparator nodes and gave 0.909 MHz.

## Extracted core 9% slow from a doubled MIM field

With every MIM unit extracted, the oscillator at tt and code 16 ran at 0.909 MHz against 1.007 MHz on the schematic (osc at tt, extracted core, first layout). Each 22.2 µm ramp unit carried 43.9 fF between its plates as wiring, of which 39.9 fF is Magic's metal4 over metal3 area term (84.03 aF/µm² on the 21.8 µm contact plate) and 4.0 fF its edge term. The kit's tech file orders the capm plane after metal5, so the capm plate, which lies between the two metals on the metal4 net, shields nothing in the extraction, while the device model's 2.0 fF/µm² already holds that field. Fix: scripts/extract_core.py takes the area term off the capacitor between the two plate nets of every MIM unit and fails when that capacitor is missing or smaller. The edge term stays, which errs slow. The rest of the shift is real wiring on the ramps and the comparator nodes, and R(16) is centred on the extracted core.

## Layout fault broke its own build

`make layout` runs `signoff extract`, which runs the match, so a layout that does not match stops the build and the fault would count as a crash rather than a catch. Fix: the layout fault builds with `make layout-gds`, which draws the GDS alone, and LVS then fails on it.

## Supply term of the comparator and reference

From 1.6 to 1.95 V at code 16 the frequency rose 2.25 to 3.24% at tt, ss_cold and ff_hot over -40, 27 and 105 °C (osc with `--at vdd` and `--at temp`, schematic), against a design target of ±1.0%. The comparator's mirror output and fold_n output saw drain voltages that followed vdd while their diodes did not, so channel-length modulation moved the trip. A DC source in series with one drain at a time showed the reference's share: P1's V_SD moved V_R/V_D by +0.33% and M2's V_DS, whose drain is vbp, by about +0.5%.

First attempt: the second stage became a pfet on first (xgain) with an nfet load copied from fold_n (xgain_load), so first trips one V_SG below vdd, level with the mirror node, and every mirror pair sees matched drains. xgain_switch and xsecond_pullup went, the pair went to w=16.5 l=1 at the same area, and M1 and M2 to l=4. The term fell to +0.79 to +1.14%, still over at ss_cold -40 °C (+1.14%) and ff_hot 105 °C (+1.00%). P1 was untouched, and the l=1 tail units gave 11% more current at 1.95 V, which made the comparator faster there.

Second attempt, adopted: the first plus tail units of the mirror input's own size (w=50 l=2) and P1 at w=100 l=4. The term is +0.47 to +0.83% over the nine points, the pair keeps 146 mV at ff_hot and code 2, the delay from the ramp crossing to clk_raw is 12.3 ns at tt and 14.0 ns at ss_cold, and the supply current at tt fell from 23.6 to 21.0 µA (all schematic). A third attempt was not needed. The hko_comp block bench's bias stand-in was then resized to the new tail unit, since it had under-biased the tail and read 16.8 ns at tt.

## Replica bias under its margin at ss_cold

At ss_cold and code 28, the code that corner is trimmed to, the replica bias sink xbs kept 61 mV of saturation margin against a design target of 80 mV (margins bench, schematic). vcas sits about 0.16 V above vss there, and at W/L 1 the sink's V_DSAT took most of it. Widening xbs and xbn alone reached 68, 74 and 78 mV at W/L 2, 4 and 8, because the device was already near weak inversion. Fix: xbs and xbn at w=16 l=4, and the replica cascode xbk at w=10 instead of w=5, which lifts vcas by about 15 mV. xbs keeps 84 mV at ss_cold and the charging sources 87 mV at ff_hot and code 2 (make margins).

## Runs stalled where vd crosses 0.1 V, again

With the wire loads taken out of the core, the supply-ramp start of ref stalled at tt on the extracted core and at ss_cold on the schematic, and the wake bench stalled at ss_cold on the core_en edge, each with "timestep too small" as vd reached 0.100 V (the sidewall charge step of the earlier entry). Pass or fail followed the timestep, the ramp time and the tolerances with no pattern, and the kick capacitor did not help on a supply ramp, whose kick is as slow as the ramp. In ngspice 45's diode load the sidewall depletion charge above its corner point takes the bottom junction's F1, so the step is (F1 - php·fc)·cjsw, about 0.14 fC a unit, and no instance parameter of the kit's diode moves it. Fix: every transient bench starts vd at 0.12 V with `.ic` (benches/oscillator.spice and benches/ref.spice). The diode carries picoamps at 0.12 V, so the core is still off at the start, and the start-up fault still leaves the reference dead (7 µs in ref at tt). The sleep bench holds the core off and needs none.

## Trim reach short of its spare codes

On the extracted core with R(16) = 244.2 kΩ, the ideal codes of 30 mismatch samples span 26.28 to 30.30 at ss_cold, 0.91 to 5.02 at ff_hot, -0.03 to 4.05 at ss_passive_low and 27.26 to 31.33 at ff_passive_high (make trim-margin). Every sample can be trimmed, but ff_passive_high keeps 0.17 code and ss_passive_low 0.47 code to the end of the range, against a design target of 0.5. The samples span 31.36 codes, and the range gives 31 with half a code at each end, so centring R(16) alone leaves at best 0.32 code at both ends. The sigma of the ideal code is about 0.95 code (1.85% in frequency), the same seeds are the extremes at every corner, and the spread is the mismatch, not the corners. The means left are a smaller mismatch sigma (a larger mirror) and the centring, and neither was tried here. After K went to 8 with R(16) at 257.8 kΩ, the same sweep (make trim-margin) put the ideal codes at -0.87 to 3.27 at ss_passive_low and 26.50 to 30.44 at ff_passive_high, so one sample could no longer be trimmed. R(16) was then centred on that spread at 261.4 kΩ, which moves every ideal code up by 0.71 code, and the sweep at fa07655 then left 0.35 code at ss_passive_low and 0.34 code at ff_passive_high. That is the centring's best, and the 0.5 code target is still missed. The model records name the spread: over 30 samples at ss_cold the mirror's copy ratio C/a alone gives 1.13% sigma over mean and the comparator delay, with its offset inside it, 1.05%, while the reference and the resistor give 0.07% each.

## Temperature term after the comparator redesign

With the supply term closed, the clock row on the extracted core lies from -3.44% (ff_hot, 1.6 V, 105 °C) to +2.54% (ss_cold, 1.95 V, -40 °C). At every corner the frequency falls from -40 to 105 °C by 3.7 to 4.7% at 1.6 V, while it moves less than 0.5% over supply. K = 3 was chosen to null the temperature term with the old comparator, which fired earlier when hot, and the extracted comparator's delay, a larger share of the period than on the schematic, grows when hot. The clock row (5%) holds, and the stretch row (2%) is missed at 6 of 18 points. Fix: K = 8, which adds PTAT to V_R through n·U_T·ln K. On the schematic at tt, K = 6 took the drift over -40 to 105 °C from -2.6% to zero, about 3.9% for each factor e of K, so the extracted drift of 3.7 to 4.7% asked for K near 9. M2 became eight units drawn as sixteen half units in the m1:m2 row, which kept the core at 280.7 x 216.4 µm, and R(16) went from 244.2 to 257.8 kΩ, since V_R rose and the code-16 frequency with it by 5.6%. The clock bench on the extracted core then gave 0.10 to 1.14% over the 18 points, with the code chosen at 1.8 V and 27 °C unchanged at each corner (16, 28 and 2), and the code-16 frequencies at the trim point moved by less than 0.3% at ss_cold and ff_hot.

## Extracted comparator slowed by its own wiring

After the comparator redesign the extracted oscillator ran at 0.912 MHz at tt against 0.997 MHz on the schematic at the same resistor (osc at tt, extracted core). The second stage runs on the 1.5 µA copy of the fold current, and first, second and the mirror node each carried 31 to 40 fF of wiring, because the comparator rows were as long as five 50 µm tail units. Fix: each tail is drawn as twenty short units, and the small devices that share first, second and the mirror sit by the input pair with their drains in one channel. Those nets fell to 10 to 15 fF, and the extracted oscillator ran at 0.953 MHz before R(16) was centred on it.

## Trim bench timed out on the extracted core

Trim at tt on the extracted core had finished 26 of its 32 codes when signoff's 20 minute limit ended it, with other runs beside it on the machine. Every transient ran 13 µs, far past the edges it measures for the fast codes. Fix: each run stops about two periods after its sixth rising edge, predicted from the code, and the period is read from edges 3 to 6. Trim at tt then finished, with +33.5% and -26.5% of range and a largest step of 1.949%.

## Hold check at the clock gate of the wake-up logic

The first run of the stock flow reported a hold slack of -599.6 ns. The slang front end turns the gate latch's clear into logic on its enable, a NAND of clk_raw and core_en, and OpenSTA put a clock gating check there, which busy, through core_en, failed in its hold half against the falling edge of clk_raw. busy falls only at an edge where clock_ok, and with it the gate, is already low, so no clk_out pulse is cut. Fix: the SDC declares the hold half of that check false from busy, with the reason beside it.

## Clock waveform lost after global route

The stock flow writes its reference SDC again after global route and recreates clk_raw with the default 50% waveform, so every stage from there on timed a clock that the SDC had not asked for. Fix: a post-global-route hook reads the project's SDC again, and the flow bench fails unless the final SDC's clock line equals the synthesised one.

## Jitter estimate over the stretch row at ff_hot

The noise bench estimates 0.063% rms period jitter at ff_hot, against the stretch row of 0.05% (0.043% at tt and 0.032% at ss_cold, K = 3, extracted core). V_D falls to 0.43 V when hot, so the same threshold noise is a larger share of a smaller swing. On the schematic at tt the comparator's four lvt fold nfets carry 68% of its output noise power, its pfet mirror 16% and the input pair only 13%, and the charging current's noise comes mostly from the weak-inversion mirror (the mirror input 43% and the ramp sources 34% at 100 kHz), with the timing resistor a few percent. Lowering the fold devices' gm against the input pair's (longer devices or degeneration) and running the charging mirror at a lower gm/I are the means left. Both change the headroom at ss_cold and ff_hot that set today's sizes, and neither was tried.

## Model against mismatch samples

Run on 30 mismatch samples at ss_cold, the model bench put the model's frequency up to 7.2% away from the whole transient's, while the nominal corners agreed within 0.44%. ngspice draws a mismatch sample anew for every circuit that a session loads, in the order of its instances, and the block decks placed the trim resistor ahead of the core, so each block saw other draws than the oscillator. Fix: every block deck instantiates the core, the resistor and the latch in the top cell's order (the resistor deck keeps the core and the latch in power-down for that). Samples 1 and 22, the worst two, then agreed within 0.44%.

## Start-up branch current while running

The start-up pull-up xsp (pfet_01v8 w=0.42 l=8, gate on enb) stayed on while the core ran and fed xsn, 1.40 µA at tt, 0.72 µA at ss_cold and 2.06 µA at ff_hot (schematic probe of the running oscillator at fa07655).

First attempt: xsq in series with xsp, its gate on a node run that a lvt copy of the mirror input (w=1 l=2 on vbp) charged once current flowed. At tt the branch fell to 0.07 nA and the start from en took 0.70 µs, but from a supply ramp with en high the ramp's displacement current through the mirror input also went through the copy, run rose with vdd and turned xsq off before su had risen. ss_cold did not start within 7 µs, and ff_hot took 3.21 µs (ref bench, schematic).

Second attempt: no static pull-up, and a 5 µm MIM capacitor from core_en lifts su. From en no corner started within 6.7 µs, because xsd (w=0.5 l=0.5, gate on enb) drained the lift while enb fell. With xsd at w=0.42 l=8 the schematic started in 0.63 to 1.04 µs from en and 1.37 to 1.58 µs from a ramp. On the extracted core su carried 40 fF of wiring across the row, the lift fell to 0.6 V, and at ff, 1.8 V and 27 °C the reference did not start within 7 µs, so the wake bench's trim search at ff_hot failed.

Fix: a 10 µm capacitor (about 0.2 pF) placed beside xsk in the row, which cut su's wiring to 16 fF and lifts su to about 1.3 V at 1.8 V. On the extracted core the reference settled in 0.63 to 1.11 µs from en and 1.35 to 1.70 µs from a ramp at tt, ss_cold, ff_hot, and ff at 1.8 V and 27 °C.

## Macro assembly

The first macro script failed Magic's rules on metal3: the resistor's vdd ran 0.68 µm from the via pad of the t3 rail, and stacked vias left metal3 pads under the minimum area. Fix: the resistor's vdd runs on metal2, the trim inputs on metal3 and then metal4, and every stacked landing on metal3 or metal4 gets a pad of the minimum area.

Magic's `save` renamed the macro after its path, so the first LEF named its macro build/layout/hokwakeosc. Fix: the LEF is written before the save, with `-hide`.

After R(16) moved to 259.3 kΩ the resistor became 0.24 µm shorter, and its vdd, joined at the height of the core's vdd exit, fell within 0.6 µm of the t3 rail, so the macro script stopped. Fix: the join takes the nearest height clear of every trim rail, with a metal2 jog between the blocks.

## Set and reset lanes coupled into vbp

The first cut of the core's exits ran the set and reset lines on metal5 lanes over the comparator rows and carried rst_a's metal3 track under the vbp riser. The core's extraction then held 1.39 fF between those four lines and vbp, against 0.04 fF before. The noise bench, which holds the comparator at its trip point with set_a at mid-rail, read a charging-current term of 732 ps at ff_hot against 284 ps before, and a jitter estimate of 0.106% against 0.063% (extracted core, the same bench with these couplings taken out of the netlist read 0.0626%). In the running circuit every set and reset edge kicks the mirror gate by about 2 mV. Fix: a 3 µm metal4 strip on vss under each switching lane, up to its own drop. The coupling fell to 0.51 fF and the estimate to 0.0666% (charging current 336 ps). The rest comes from the rst_a track crossing under the vbp riser and from the ends of the lanes, and was not chased further.

## Idle tap tree leaking into the 32.768 kHz branch

With core_lf high the idle 1 MHz string drew 1.253 nA at ff, 1.95 V and 105 °C, 0.53% of the 235.3 nA in the 32.768 kHz branch, where the plan's target of 0.1% was set for the gating switches alone (schematic, rtop held at 0.5 V, code 16 on both trees, `.option gmin=1e-15`, a short op deck that is not committed). The idle tree's two last-level switches, standard-Vt at w=4 l=0.5 with their gates low, pass 31 pA each. The other 1.19 nA is the reverse current of the tree's remaining 122 drain and source junctions (ad = 1.16 µm², 9.8 pA each), because no current flows in the idle string and every node of its tree sits near rtop's voltage. Gating the last level cannot reach these junctions. The share falls to 1.1 pA at tt and 27 °C, so it acts as a tempco of the resistor in the 32.768 kHz range only. With core_lf low the idle 32.768 kHz tree draws the same current, 0.069% of the 1 MHz branch. Less junction area on the 1 MHz tree (narrower switches, or drains shared between neighbours) would cut it in proportion, and a switch between rtop and the idle string, which the range's design avoids, would remove it. Neither was tried.

## 32.768 kHz range running fast when hot

The first cut of the range ran one of the four source units of each ramp and the whole mirror, K = 4 (four of the eight M2 units off at their gates). On the schematic at ff it ran at 42.7 kHz at 27 °C and 58.5 kHz at 105 °C, 28% apart, while the 1 MHz range moves by about 1%. At that density the mirror input's V_SG fell to about 52 mV at ff and 105 °C, under two thermal voltages, and there the copies no longer follow their W/L: a probe of the running core read the source unit at 1.27 times its share of the M2 branch and M1 at 1.67 times M2. Turning off half of each ramp's cascode alone gained 2.7%. Fix: the range runs one mirror unit of each branch as well (the reference's P1 and P2 on their own 2.5 µm headers), and each ramp gets a quarter-size source unit (w = 25, l = 4) of its own, so the mirror's current density stays near that of the 1 MHz range. ff then moved by 2.4% from 27 to 105 °C. A sweep of K on the schematic at tt in this range gave a drift from 27 °C of +4.3% at -40 °C and -1.4% at 105 °C for K = 2, +3.7% and +0.1% for K = 3, and +3.3% and +1.1% for K = 4; K = 4 stands.

## A via cut short in the macro after the strings moved

After R(16) and R_lf(16) were centred again on the redrawn core, the resistor grew by 1.04 µm, the centre of its core_lf port fell on a half step of Magic's 5 nm grid, and the via2 under it was rounded at both edges to 0.275 µm. Magic refused it ("Via2 height must be at least 0.28um"), the drop from core_lf reached nothing, and the macro's LVS found the resistor's six core_lf gates on a net of their own. Fix: layout/draw.tcl puts each via's centre on the grid before its box is drawn.

## 32.768 kHz range 8% fast at ff 105 °C

With one mirror unit of each branch and the w = 25, l = 4 source units, clock_lf on the extraction at ff_hot read 2.97 and 3.10% at -40 °C and 7.82 and 8.08% at 105 °C after the trim at 27 °C (1.6 and 1.95 V, code 4), against the row's 5%. A probe of the extracted core with both ramps held, at ff and 1.95 V, split it into the copy ratio of the source (0.2938, 0.2858 and 0.2952 of the branch current at -40, 27 and 105 °C), V_R/V_D (1.069, 1.099 and 1.197) and the resistor (1.969, 2.026 and 2.106 MΩ at code 16). At 105 °C the mirror input's V_SG is 105 mV, about three thermal voltages, and V_D is 0.33 V. There a diode-connected input loses about 4% of its current to its own low V_DS, which a source at a larger V_DS does not, and the PTAT share of V_R grows as 1/V_D.

A schematic estimate of the frequency from the held core (ramp current over V_D) compared the choices at ff, tt and ss at -40, 27 and 105 °C. K = 3 or 2 with the l = 4 source left +7.6 or +6.3% at ff 105 °C and raised the cold end at tt to +3.2 or +3.8%. A source at the mirror's length (w = 12.5, l = 2) removed the cold error but left +10 to +11% hot. Holding the source's drain at vbp with an ideal controlled source left +5.6% at K = 4, and a real cascode of w = 0.5, l = 2 on vcas, with both cascode halves turned off in the range, did the same (cas within 2 mV of vbp at ff 105 °C). Fix: that cascode, the l = 2 source and K = 2, which the estimate put within +1.2% at -40 °C and +2.9% at 105 °C at ff, +1.1 and +1.7% at tt and +1.1 and +2.3% at ss. clock_lf on the schematic at ff_hot then read at most 2.10% (1.95 V, 105 °C).

## Idle 32.768 kHz string charging at a wake

rtop is at 0 V in power-down, so at every wake of the 1 MHz range the idle 32.768 kHz string (2.3 MΩ at 0.69 µm) and its w = 4 tree were charged from rtop. That charge added to the branch current and decayed with a time constant of about 1.8 µs. On the extracted resistor, with rtop stepped to 0.69 V at tt, the excess was 0.221, 0.140, 0.055 and 0.021 µA at 1, 2, 4 and 6 µs against 2.619 µA settled. The 1 MHz periods crept up after a wake, the wake bench found only 7 clean cycles before clock_ok at ff_hot, and the model bench read the held branch 2.4% above V_R/R. The osc bench times rises 4 to 9 after en, which fall inside that charge, so it read 0.991 MHz at tt against 0.971 MHz once settled (rises 15 to 23). Fix: the 32.768 kHz string at 0.35 µm (res_high_po_0p35, its lengths with the model's narrow-width term) and its tree's switches at w = 1, which is enough for a branch 8.7 times smaller. The excess on the extraction fell to 0.082, 0.019, 0.001 and 0.00005 µA, and the wake bench found 8 clean cycles at ff_hot. The first layout of the narrow string at a strip pitch of 0.95 µm brought its rtop riser on metal3 across the macro's metal3 jogs of t0 to t3, and the macro's LVS found t2 and t3 shorted. The 0.35 µm strips now stand at a pitch of 1.17 µm.

## Untrimmed sigma of the 32.768 kHz range at ss_cold

With one w = 12.5, l = 2 source unit a ramp, 30 mismatch samples of osc_lf at ss_cold on the extraction gave a frequency sigma over mean of 4.49% (limit 4%), and the schematic 4.97%, against 1.53% in the 1 MHz range. The copy ratio of each ramp's source to the single mirror input unit carries most of it, since the source had a quarter of that unit's gate area, where the 1 MHz range copies four big units onto four. Fix: each source is four w = 12.5, l = 2 units, two in series by two in parallel, so the copy keeps W/L 6.25 at the mirror's length, which the drift correction needs, with the input unit's area. The schematic then read 2.69% and the extraction 2.68%, with every sample started and a duty cycle of 48.0 to 52.1%, and the schematic estimate of the drift at ff stayed within -0.2 and +2.7% from 27 °C.

## clock_ok late after a change into the 1 MHz range at ff_hot

Counting eleven edges after core_lf fell, the range change at ff_hot raised clock_ok 12.05 µs after core_lf fell, against the 1 MHz wake time of 12 µs, while ss_cold and tt read 11.60 and 11.13 µs. The M2 units switched back onto vg draw their gate charge, about 4 pF, from it, and at ff_hot the first edge came 1.87 µs after the change and the first period ran 1235 ns against 994 ns. Fix: ten edges are counted into 1 MHz (nine into 32.768 kHz as before), which gave 11.05 µs with 8 clean periods at ff_hot, the least the row allows. At ss_cold and tt eleven edges had left 10 clean periods, so ten leave one to spare there.

## The 32.768 kHz wake bench stalled at power-down

wake_lf at ff_hot stopped with "timestep too small" 0.63 µs after core_en fell, as vd crept down through 0.100 V on the diode after the kick capacitor had pulled it to 0.12 V, the diode model's sidewall charge step of the earlier entries. The runs with gmin at 1e-11, rshunt at 1e12 and trtol at 1 stopped at the same point. The 1 MHz benches never power the core down in a transient, so this had not been met. Fix: a weak clamp (w = 0.42, l = 1, gate on enb) pulls vd to vss in power-down, so vd passes 0.1 V within tens of nanoseconds, and every wake then starts from the same vd.

## Latch held at its metastable point by large steps

In `make crossings RANGE=lf` at ff, 1.6 V, 105 °C the oscillator read a duty cycle of 66.8%, and at ff with the passives high, 1.95 V and 105 °C a current of 18.8 µA. At a 100 ns step limit the gear method kept the latch near its metastable point for whole half periods, with clk_raw near 0.7 V. osc_lf on the schematic at ff, 1.6 V and 105 °C read 43.45 kHz and 6.75 µA at 100 ns against 43.23 kHz and 1.58 µA at 20 ns. Fix: every 32.768 kHz transient steps at 20 ns at most (the margins deck at 10 ns), which costs about 60% more time a run (osc_lf at tt on the extraction, 78 s against 49 s on one thread).

## Comparator bench not converging in power-down at ss_cold

The comparator bench's power-down operating point fell back to a transient operating point at ss and -40 °C in both ranges. Fix: `.option itl1=1000`, with which all 216 operating points of the crossings converged directly.

## Comparator tail under its margin at ss_cold

`make margins` on the schematic at 61d4b97 read 68.0 mV of saturation margin on the 1 MHz comparator tail at ss_cold (code 25), against the design target of 80 mV; it was 165 mV at 9283c56. The input pair moved from w = 16.5, l = 1 to w = 8.25, l = 2 to raise its common source for the 32.768 kHz range's margin at ff_hot (now 140 mV there), and the tail's drain rose by about as much. No change has been tried; it is listed under Unmet and open in doc/datasheet.md.

## Wake benches stalled at their start after the vd clamp

In the whole run at c2c6bf5 the wake bench stopped at two of its three corners, wake_lf at two and switch at one, each with "timestep too small" about 1.6 ns into the wake transient. benches/oscillator.spice still set vd to 0.12 V with `.ic`, which the earlier stall at 0.1 V had needed, while the new power-down clamp pulls vd to vss as long as en is low, so every run began with vd crossing 0.1 V on its way down. Fix: no initial condition on vd in the oscillator stimulus; the clamp holds vd at 0 V until en rises and the kick then carries it past 0.1 V at once. The ref, model and noise decks lost their `.ic` on vd for the same reason, except the ref bench's supply-ramp start, where the clamp is off. That alone did not clear the wake benches (next entry).

## Wake benches stalled at vd = 0.1 V in power-down

With that fix, wake_lf stopped with "timestep too small" at ss_cold 14.58 µs and at tt 500.17 µs, each about 20 ns after core_en fell, as the clamp pulled vd down through 0.100 V (the diode model's sidewall charge step of the entries above); wake and switch ran through at ss_cold, tt and ff_hot, and wake_lf at ff_hot. In a copy of the ss_cold deck on the extraction, with gear, the run stalled at step limits of 20 and 13 ns and ran through at 19 and 17 ns; `.option itl4=100` and the gear method of order 1 did not help, and a clamp of w = 1, l = 0.5, a clamp of l = 8 or a kick capacitor of 15 x 17 µm only moved the stall. Repeating a stalled run at a smaller step limit was tried in the bench: at tt all three limits (20, 19 and 17 ns) stalled. With the trapezoidal method the ss_cold deck ran through at 13, 17 and 20 ns, the clamp and capacitor variants that had stalled ran through, and the tt deck ran past 505 µs at 20 ns. Fix: the wake decks (benches/wake.py) set `.option method=trap`; every other bench keeps the header's gear. In the whole run at 9f9d19e the wake, wake_lf and switch benches then ran through at every corner and met every row; where gear had also run through (wake at every corner, switch at ss_cold, wake_lf at ff_hot), the times moved by at most 2 ns (wake at ff_hot 9.9455 against 9.9467 µs) and the clean-period counts not at all.

## Trim range short of a part at ff with res and cap high

Of 30 mismatch samples at ff with res and cap high, on the macro of 7a46b59 extracted as one cell (run S of doc/datasheet.md), one has an ideal code of 32.22, above the range's 31.5, and the set spans 26.47 to 32.22. Held at code 31 that part runs 1.0 to 3.9% slow over 1.6 to 1.95 V and -40 to 105 °C, inside the clock row. make trim-margin on the drawn blocks of 9ed49b6 had spanned 27.13 to 30.86 there. The cause has not been found. Since that run the 32.768 kHz range was added (the second string, the core_lf switches and the comparator pair at w = 8.25, l = 2) and R(16) moved from 259.3 to 257.0 kΩ, and run S took the macro's extraction, so the two sets cannot be compared sample by sample. No change has been tried. make trim-margin on the current blocks at all four crossings is the run that would separate the mean shift from a wider spread.

## core_en low for less than a period after an en-low pulse

core_en = rst_n && (en || busy), and from the clk_raw edge that clears busy core_en follows en without a register, so an en-low pulse that ends just after that edge reaches core_en shortened to any width. A testbench of rtl/hko_wake.sv around a behavioural 1 MHz oscillator, not committed, gave core_en low pulses of 60 and 13 ns for 2 of 48 en-low pulses. The RTL bench checks clock_ok, clk_out and the edge counts after each pulse, not the width of a low pulse on core_en, so it passed. In runs of the extracted macro outside the repository, core_en low for 5, 13 and 60 ns at tt and 13 ns at ss_cold restarted the core with clk_out low throughout, so no row is missed. Not mended: the datasheet states the behaviour, and holding core_en low for a least time after busy clears has not been tried.
