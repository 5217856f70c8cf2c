# Design notes

Each note is a failure met while building the column, with its cause and the fix or the state it was left in.

## Column and benches

- **Sequencer hung in ngspice.** Icarus' d_cosim shim spun for ever in its step function with a single 74-bit output port (it also hung on 33, 34 and 65 bits in a small test). The outputs now leave the module as four vectors of at most 23 bits, listed in one bracket of the d_cosim instance in declaration order, MSB first.
- **Double clock edges.** An adc_bridge with in_low below in_high passes an unknown state, so Icarus saw 0 to x and x to 1 as two rising edges. Both thresholds are now vdd/2.
- **Column run over an hour.** With the PWL phases a slot costs about 10 s on one core at typical (power bench, 56 slots: 540 s for 9840 accepted time points, 41838 iterations, 88 % of it in device loads), the same as with the earlier tanh phases (540 s). Each time point is about 4.3 iterations of about 11 ms, almost all of it the evaluation of about 750 PSP transistors, and half the points cluster at the six phase edges. A maximum step of 20 ns instead of 5 ns saved 14 % in a 6 us test, and reltol 2e-3 17 %, and neither is used. A whole column run (490 slots) takes about 80 minutes, so its time-out is 100 minutes and it is the longest pole of CI.
- **Column run far too slow.** The first column runs took 25 s per 250 ns slot, most of it at the 16 clock edges a slot, which set breakpoints and switched two drivers. The clock reaches only the sequencer, so it is now given at logic level (d_osc), and the two comparator strobes are made inside the sequencer from both clock edges. The phases have tanh edges with no breakpoints, and the clears are levels held over a line, which drops 17 drivers. A slot now takes about 4.5 s on one core.
- **Logic time reversal.** ngspice processes a logic event inside the analog step that ends at it, and when it then rejects that step it goes back before the event. Icarus cannot go back: its shim reports a time reversal, and the sequencer outputs posted at that edge are lost. With XSPICE's trtol raised to 3 this happened at slot starts. With trtol at 1 the whole column run at typical still met 14 reversals, all at clock edges in the trim's read slots, where the comparator regenerates and kicks the output bus, and after the trim the sequencer's outputs came at wrong times (done fell mid-slot, line_start came once). Delaying the outputs by 2 or 7 ns and Gear integration did not remove them. The clock and every other input now reach Icarus 0.5 ns after their event; on its own that still left three reversals in the first trial read, and guard breakpoints 0.3 and 0.5 ns after each clock edge of the trial reads removed them in the runs at typical. The bench stops at the first reversal, since the run is lost from there.
- **Timestep too small at phase edges.** With guard breakpoints 0.3 and 0.5 ns after each clock edge of the trial reads, the run at typical met no time reversal, but it stopped at 28 us, just before the end of phi2 in the clear slot of a trial, with 'timestep too small'. Mismatch sample 2 of the trim stopped the same way at 12.2 us and slow_cold at 1.2 us. Every stop fell on a phase edge: the tanh edges set no breakpoint, so the solver stepped onto a 0.3 ns edge with its largest step and the rejected step did not recover. The phases are now PWL sources with 0.5 ns edges, whose corners are breakpoints. The bench also lets ngspice run to its end and keeps all it printed, since some warnings only come at exit.
- **Time reversal at a new clock edge.** The comparator's track signal first moved on a falling clock edge just after the read slot, where no guard breakpoint sits, and the memory run at typical met three time reversals there. It now moves on rising edges inside the guarded window (the last integration and the read), and the window reaches the edge that ends the read.
- **Trim lands far above Cptotal.** The one trim run that finished (mismatch sample 1 at typical, in the CI run of 2026-12-19) found code 31 against an array Cptotal of 18.8 LSB, an error of 12.2 LSB. The comparator compared outp alone with VCMTEST, so every millivolt of output common-mode error read as signal, and the common mode was 45 to 56 mV low at the later trial reads. The comparator now stores the differential output of the trial's last integration on capacitors and compares the read with it, so the common mode cancels, and so does most of the OTA offset (about 0.25 Vos reaches the decision instead of 1.5 Vos, because the offset charge alternates in sign with the polarity). VCMTEST comes down by the plate-to-ground gain, 300 mV x Cg/(CH + Cg), so the search aims at the loss-neutral code.
- **Output common mode collapses in phi1.** A memory run at typical (fixed codes 20, 19, 127, 19, with the old comparator) showed the output common mode 35 to 234 mV low at every end of phi1 and 6 to 47 mV low at the ends of phi2, growing with the swing. In phi1 the first stage runs open loop, so its outputs went to the rails (mid_p 0.47 V, mid_n 0.10 V), and one output transistor fought the output short. The first attempt, tying the shorted outputs to vcm while cmfb was held at its bias in the clear slot, pulled the vcm divider itself from 0.54 V to 0.10 V, because vcm is a high-impedance node, and the input buses followed it. A switch now shorts mid_p to mid_n in phi1, which keeps the output stage balanced. The next memory run (with the first cut of the new comparator) kept the common mode within 10 mV of vcm at the ends of phi2 and phi1 through the integrations of a trial, and the read after an over-range trial matched the read after a normal one within 0.001 LSB. The last integration and the read still pulled it 6 to 17 mV low, where the comparator lets go of the output and strobes.
- **Inflated N_eff from an unsettled first integration.** A short run at slow_cold integrated 4.1 mV in the first access of a trial instead of 36.9 mV, because the switches there barely conduct (R12). N_eff is taken against the first integration, so such a run would print a large N_eff. The column bench now fails when the first integration's bright-minus-dark step lies more than 10 % from 37.5 mV.
- **Common mode after an over-range trial.** In the trim at typical the clear slot after the first trial (code 64, outputs at the rails) ends with the input and output common mode 30 mV below vcm, and the next slot 15 mV above it. The later clear slots end within 10 mV. The CMFB recovers from the rails over about two slots, not within the clear slot.
- **Noise island no longer flat.** After the first-stage short of phi1 was added, the island read 210.8 fF at 10 MHz and 206.3 fF at 20 MHz in the CI run at typical, 2.2 % apart, and the noise bench's own 2 % flatness check failed it. A sweep of the new OTA showed a plateau from 0.1 to 4 MHz (220.2 to 219.9 fF), so the island is now read at 2 and 4 MHz.
- **No operating point for the column.** The open-loop OTA and the floating plates stop the DC solution, and ngspice's fallback leaves latches undecided. The column starts from zero with `uic`; reset, the clear slot and the idle line give the CMFB time to settle before the first trial.
- **Noise bench without a DC solution in phi2.** The floating buses and plates made the phi2 operating point fail. A 100 Gohm shunt on every node fixes it, but the shunt is noisy, so the noise is integrated from 1 MHz, where its share is about 15 uV. The first transfer figure was 1.6 mV because the probe read the buses, which include the switch noise; it now reads across the holding capacitor's plates.

- **Settle bench on the drawn array.** The settle bench started cell 3 with initial conditions on its plates and on the MIM model's inner node, which sits behind a 55 mOhm series resistor. The extracted array has no such inner node, so ngspice stopped on the `.ic` line. The bench now charges cell 3 the way the sampler does, with two integrations from bench-driven sampling capacitors, and reads it in the test slot. At typical it gave 76.1 ns on the extracted array.
- **Noise bench without a phi1 operating point.** With the extracted array the noise bench's phi1 operating point did not converge, so the CI run of commit 6cd2065 printed no value. The island drive met the differential feedback inductors through 1 mOhm. With 1 Ohm the operating point converges, and a scratch run of that deck at typical gave 749 uV (reset 539, transfer 499, flush 149 uV) with an island of 350 fF.
- **Noise bench without a phi1 operating point, again.** With the smaller CH and Cx the same operating point failed at 1 Ohm. The phi1 run now opens the differential feedback inductors through a resistor set to 1e15 Ohm and drives the buses through 1 kOhm, which converges. The admittance is read at the bus nodes, so the drive resistance does not enter the island (352 fF, as before).
- **Settle bench far from the trimmed loop.** The settle bench still had Cb at 25 LSB and a 2.1 fF Cx, about 23 fF more positive feedback than the column at its trimmed code, and it gave 98.1 ns at slow_cold once Cx grew. It now has Cb at 17 LSB and the 18.2 fF Cx of the Cb bank, and gave 83.8 ns there.
- **Noise far over budget on the drawn array (open).** The extracted input buses bring the island from 220 fF (schematic array) to 350 fF, and the transfer term from 434 to 499 uV. A noiseless OTA macromodel in the schematic bench still left 338 uV of transfer, which comes from the switches that open together with the holding capacitor.
- **Noise, three attempts (open).** With the smaller CH and Cx the noise bench printed 763.2 uV at typical (transfer 511, flush 171, reset 540 uV, island 352 fF). AC runs with parts removed split the island per side into CS 100 fF, the OTA pair 35 fF, the Cb and Cx switches 3 fF, the sampler's reset switches 2 fF and the array 212 fF, of which 169 fF was wiring (per input bus 40 fF to vss, 35 fF to seln, 18 fF to the other input bus, 17 fF to outp, 15 fF to sels) and 42 fF the 34 input switches. The .noise contributions split the transfer term into 411 uV from the accessed cell's switches (input NMOS 325 uV), 294 uV from the OTA, 63 uV from the sampler and 58 uV from the Cb bank. The switch part is close to kT over CH in series with the bus node, whatever the switch width, and 82 % of the transfer noise lies above 30 MHz. Three attempts were run at typical in a separate branch: the input buses 3.6 um apart with the input track 0.6 um from its neighbours (725.2 uV, island 306 fF), then input-bus switches of 0.8/0.4 um (693.6 uV, 283 fF), then the input-switch drains dropped to their track in Metal4, away from the Metal3 gate wires (674.2 uV, 264 fF, settling 83.3 ns at slow_cold). The two layout changes are in the product, where the bench now prints 707.7 uV (transfer 482, reset 489 uV, island 288 fF). The narrower switch is not, because it doubles the access resistance at slow_cold and no column run has tried it. An estimate from these figures, not a run: an island of CS and the OTA pair alone (about 140 fF) still gives 341 uV of reset, the phi2 switches about 318 uV and the flush 171 uV, about 497 uV before any OTA noise, so with CS = 100 fF the row cannot be met by shrinking parasitics.
- **Column slower with the drawn array.** The memory run at typical took 24.4 minutes with the extracted array and the larger switches, against 15 minutes before. The column bench now limits its step to 20 ns instead of 5 ns between phase edges, which saved 14 % in an earlier 6 us test; the step size is still set by the local error between the edges.
- **Effective plate capacitance.** The AC run of the extracted array gives 15.7 fF from each plate to the rest with its switches off. A plate whose output switch opens also keeps part of that switch's channel charge, which grows with the plate voltage, so the capacitance that a swap moves is about 8 fF larger (17.1 fF against 9.2 fF for the schematic cell). Cx is sized to the effective value of the drawn plate, about 23.5 fF, and the trim level is taken from Cx instead of the switches-off figure. Cx is a MIM and follows the cap corner while the extracted wiring does not, so the residue moves by about 1.4 LSB at the cap corners.
- **Trim 4 LSB high and reads 5 % low.** In the CI run of commit 6cd2065 the trim landed at codes 21, 22, 21 and 22 against Cptotal of 16.8, 15.4, 15.4 and 18.5 LSB, and the moving scene read 4.6 to 6.4 % below its ideal sums. The search aims at Cb = Cptotal + Cx - Cg, where Cg is the capacitance that a swap really moves with each plate, so those codes put Cg at 17.8 to 19.4 fF against the 23.4 fF of Cx. Once Cb cancels the loss, each access adds CS/(CH + Cg) of the pixel signal, so a 400 fF MIM gives 4.8 % less than 100/400. The holding MIM is now 380.8 fF, which with its plate holds 400 fF, and Cx is 18.2 fF. Cx follows the MIM corner and Cg does not, so Cx sits about 0.9 fF below Cg at typical, which centres the trim error between the wcs and bcs cap corners (about +1.5 and -1.5 LSB expected). The trim level now takes CS over the drawn MIM. A column run at typical with these sizes (before the bus and OTA changes below) trimmed to code 17 against 16.8 LSB (0.20 LSB), with N_eff 16.43 and a TDI error of 0.85 %, in 64.5 minutes on one core.
- **Trial memory after an over-range trial.** A memory run at typical (codes 17, 16, 127, 16, with the smaller CH and Cx) read 565.0 mV after the over-range trial against 605.1 mV after a normal one, 2.6 LSB. The waveforms showed why. While the outputs sat at the rails, the first stage ran with all its tail current on one side, and its common mode, which M9 and M10 (about 2 MOhm each) feed back to the load gates, drifted over the whole trial. At the ends of phi1 the shorted outputs fell to 215 to 224 mV below vcm. In the clear slot that followed, phi2 ended with 248 mV of differential output and the input buses 268 mV apart, and the next three integrations gave -3.5, -34.1 and 70.9 mV instead of 36.8, -73.8 and 111.2 mV. The input buses sat up to 106 mV below vcm, which was also the input_cm miss of the CI run. A transmission gate now ties the load gates to the shorted mid nodes in phi1, so the loads run as diodes there and the first stage is back at its operating point within every phi1. The same run then read 606.15 mV after both trials (0.0008 LSB), with the worst input-bus common mode at 21 mV and the output common mode at the reads 3.8 mV.
- **Charge of the load reset.** The load reset's PMOS releases more channel charge onto the load gates than its NMOS, which lifts the output common mode in phi2. Memory runs at fast_hot with the gate at NMOS 0.5/0.3 and PMOS 1/0.3 gave 12.4 mV at the trial reads (8.1 mV at slow_cold), 0.5/0.3 for both 8.0 mV, NMOS 1/0.3 with PMOS 1/0.3 9.9 mV, and NMOS 2/0.3 with PMOS 1/0.3 5.1 mV, which is kept. The CI run of commit a9b9f18, with NMOS 2/0.3, then gave 9.5 mV at slow_cold in the column, where the NMOS's charge wins. Half-size dummies on the load gates, clocked in antiphase, now take back what the gate releases, and memory runs gave 6.0 mV at slow_cold and 6.1 mV at fast_hot with them. Every variant read 0.34 to 0.39 LSB low after the over-range trial at fast_hot. The plates of an idle cell, which a clear only shorts together, sat near 0.5 V in the normal trials and were pulled to 0.1 to 0.3 V by leakage while the over-range trial held the outputs at the rails. In the next trial their off input switches drew charge from the floating input buses in every phi2. Clearing each plate to VCM would remove this, at the cost of a VCM line through the array.
- **Idle plates cleared to vcm (tried, not adopted).** A 0.5/0.3 NMOS from each top plate to a vcm track, gated by the clear line, with the clear TG between the plates, brings both plates of a cleared capacitor to vcm, and the sequencer then clears every capacitor in a trial's clear slot. Memory runs on the drawn array read 0.012 LSB at fast_hot and 0.014 LSB at ff, 85 C, 1.08 V, against 0.39 and 0.77 LSB without it, with the output common mode at 5.7 and 8.4 mV. The vcm track had to run above the switch row, 0.4 um from the top-plate track, since the gate wires leave no room below it, and the switches-off plate capacitance rose from 15.8 to 17.6 fF at fast_hot. The fixed-code reads came out 6.5 % higher at the same code, so Cx must be resized and the column run at every corner before the change can go in. It is kept on the branch work-vcm.
- **Trim error at the cap corners (open).** Three sizings of Cx were run through the column at every corner. The first column compared outp alone and ended 12.2 LSB high. With the differential comparator and Cx at 23.4 fF the codes were 3.5 to 6.6 LSB from Cptotal (CI run of commit 6cd2065). With Cx at 18.2 fF and the 380.8 fF MIM every corner landed at code 17, which is 0.60 LSB from Cptotal at typ, 1.99 at slow_cold, 2.01 at slow_hot and 1.07 at fast_hot (CI run of commit a9b9f18). Cx and the Cb LSB are both MIMs, so their ratio holds over the cap corners, while the plates' capacitance is wiring, junctions and channel charge and moves by about 3.5 LSB against the LSB between wcs and bcs. With the half LSB of the search's rounding that fills the 4 LSB window, so no single MIM Cx can meet the row at every corner. A Cx drawn beside the array from the same wiring and switches as a plate would track it.
- **Planted fault with no operating point.** The fault that joins the two OTA outputs (one output label slipped to outn) stopped failing the gain row in the CI run of commit a9b9f18. At slow_hot the loop bench's full-scale operating point, which needs 600 mV between the joined outputs, has no solution, so ngspice stops and the row gives no value there, which the sign-off does not count as caught. The other three corners fail (25, -34 and 6 dB). The fault stays in and is listed in `signoff/pending`. A second circuit fault swaps the phases of the load reset, which ties the p-half load gate to its mid node in phi2. It moves the small-signal gain little, because the stage then works as a mirror load, but the gain at +-300 mV falls to 63.4 dB at slow_hot.
- **Output common mode under mismatch (open).** The trim bench prints the output common mode at the trial reads for each mismatch sample, though no row judges it there. In the CI run of commit a9b9f18 the eight samples at typical gave 0.2 to 14.7 mV, against 2.0 mV without mismatch, since the switched-capacitor CMFB passes the mismatch of its replica and of the load reset straight to the outputs (R15). The decision does not see the common mode, and every sample trimmed within 0.7 LSB, but the input buses follow it (up to 20 mV in those samples). A CMFB with an error amplifier would divide it.
- **Time reversal at the reset release.** The first memory run with the load reset stopped on an Icarus time reversal at 0.563 us, the first clock edge after rst_n rises. The guard breakpoints now cover every clock edge from the start to the first trial, each trial's clear slot, its last integration and read, and the slots around the start of the scene. The memory run at typical took 14.4 minutes with them, against 15.0 without.
- **CI past its limit.** The CI run of commit c22fac0 took 134 minutes on 8 cores, and a landing run was stopped at 120. The four column runs set the length of the rows (81 to 96 minutes of transient, then about 7 of the model's block runs), the memory bench started only once the trim samples were done because its row is the last, and the Cb-bank fault reran the model bench at four corners in one job (23 minutes). In a 10 us test of the column at typ (reset, idle line and the first trial, the 40 most guarded slots) the array's identical fingers written once with m= took a run from 585 s (beside four other runs) to 512 s (beside one), and with KLU and two guard breakpoints per clock edge instead of three to 451 s. The outputs stayed within 0.05 % of those on Magic's netlist up to the first trial's 990 mV (0.44 mV there), and KLU alone changed nothing. The column bench now starts the model's block runs beside its transient, the memory run goes in the power bench's job, and a short AC bench of the Cb bank's bit weights (cb_bits, about 30 s a corner) catches the bank fault. The CI run of commit b2ddde8 took 83 minutes: the column transients 61 to 70 minutes, a trim sample 23 to 27, the power and memory runs 7 and 16, the rows 81 minutes and the faults 2. Against the run of 848c525 the reads' errors moved by up to 0.07 % FS and the model's N_eff by up to 0.05 stages, and the trim code stayed at every corner. The trim bench's mismatch samples draw afresh, since the array has fewer devices to draw for.
- **Fingers merged into one device.** The first merge wrote each transistor's fingers as one device of the total width with ng fingers and the fingers' junctions summed. The 10 us test took 457 s (beside four other runs), but the over-range first trial grew 1.6 % apart from Magic's netlist within eleven accesses (16 mV at 990 mV). With ng the kit's model treats the finger geometry itself; the cause was not traced further. The fingers are now copies with m=.

## Headroom at slow_cold

This is the analysis behind the common-mode level, the input stage and the switches. It uses DC sweeps of single sg13_lv devices at slow_cold (ss, 1.08 V, -20 C) and at the other corners, run outside CI with the kit's corner models.

At a read of 600 mV, plus the 20 mV of over-compensation that the trim can leave, each output sits 320 mV from VCM. With VCM = VDD/2 the outputs span 0.22 to 0.86 V at slow_cold, which leaves 0.22 V to each rail for the output stage, and 0.34 to 0.98 V at fast_hot. The input buses sit at VCM.

The threshold of these devices depends strongly on channel length, because of the halo implant. The figure of about 0.47 V for both types holds for L = 0.13 um. The on-resistance of a switch with W/L = 7 and plain gate drive (NMOS gate at VDD, PMOS gate at 0, PMOS twice as wide) at slow_cold is:

| L (um) | NMOS at 0.54 V | NMOS at 0.60 V | PMOS at 0.54 V | PMOS at 0.60 V |
|---|---|---|---|---|
| 0.13 | 228 kOhm | 2.2 MOhm | 141 kOhm | 28 kOhm |
| 0.20 | 23 kOhm | 149 kOhm | 45 kOhm | 14 kOhm |
| 0.30 | 7.2 kOhm | 25 kOhm | 27 kOhm | 10 kOhm |
| 0.50 | 3.4 kOhm | 7.6 kOhm | 20 kOhm | 8.1 kOhm |

A transmission gate of 1/2 um at L = 0.13 um peaks at 50 to 90 kOhm between 0.5 and 0.6 V, which is the dead zone that stopped the first column's phi2 from settling. The same gate at 2/4 um and L = 0.3 um stays under 7.6 kOhm from 0.1 to 1.1 V. So the switches move to L of about 0.3 um with plain gate drive, and no gate is boosted. The cost is gate area and charge injection, which the column runs show, and every device stays within its supply, so no stress figure is needed.

Boosted gates were weighed first. A gate boosted by a fixed amount or by a fraction of VDD puts VDD plus the boost across a switch whose channel sits at 0 V, which happens whenever an over-range trial drives an output to the rail, so it exceeds 1.32 V at fast_hot. A boost that vanishes at 1.32 V needs an absolute reference. Referred to a kit resistor it tracks the resistor corner and fails with passives crossed against transistors, and a bandgap with a regulated pump is a block of its own.

For the input stage, an NMOS pair of 20/0.2 um at 25 uA a side needs Vgs = 0.433 V at slow_cold (0.348 V at typ, 0.256 V at fast_hot), so at VCM = 0.54 V its tail keeps about 0.11 V, and a 30/0.2 um pair keeps 0.13 V. The first column's PMOS pair needed 0.476 V at 40/0.3 um and left 63 mV on its tail at VCM = 0.486 V. The NMOS pair of 20/0.2 um has about 26 fF of gate capacitance a side, which keeps the bus node near the 200 fF of the noise budget.

The pixel common mode of 0.4 to 0.8 V with 75 mV a side stays inside the range where the L = 0.3 um gates conduct, so the sampler needs no narrower input range.

## Crossed corners

Each block's short bench ran at the four crossings that the specification's ranges allow beyond the locked corners: ss at -20 C and 1.32 V with the wcs passives, ff at 85 C and 1.08 V with the bcs ones, ss at -20 C and 1.08 V with bcs passives, and ff at 85 C and 1.32 V with wcs passives (`benches/crossed_corners.toml`). The first table is `make crossed` on commit 54bdd39, schematic blocks with the extracted array.

| bench | ss, -20 C, 1.32 V | ff, 85 C, 1.08 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|
| loop: gain / PM / CM PM (dB, deg) | 76.9 / 91.6 / 137.5 | 69.4 / 86.5 / 125.9 | 75.0 / 85.8 / 117.2 | 71.1 / 92.1 / 133.1 |
| loop: gain at +-300 mV (dB) | 76.5 | 67.3 | 73.5 | 69.8 |
| settle (ns) | 77.9 | 58.3 | no settling (285) | 70.9 |
| noise (uV) | 608.2 | 837.4 | no value | 729.9 |
| comparator: threshold error (mV) / decision (ns) | 0.25 / 1.8 | 0.75 / 2.4 | 0.25 / 2.7 | 0.75 / 2.0 |
| memory: trial memory (LSB) / output CM (mV) | 0.0005 / 7.5 | 0.77 / 8.8 | 0.002 / 4.1 | 0.088 / 5.2 |

The memory bench also ran at slow_hot, the one locked corner it had not seen: 0.003 LSB and 0.4 mV.

What failed, and what was done:

- **Settle bench at ss with bcs passives.** The read ended at 536 mV, more than 60 mV from 600 mV, so the bench reported no settling. Its waveform showed no slewing or clipping: each access lost about 4.5 % because the bench integrated twice in normal polarity, and Cx, which only cancels the plate charge that a swap moves, then takes its share of every access. At slow_cold the same bench ended at 549 mV and passed by 11 mV. The bench now swaps the plates and the sample's sign in its second integration, as the column does. It reads 576 mV at ss with bcs passives and settles in 63.0 ns there, and 80.1, 59.6 and 72.3 ns at the other crossings. At the locked corners it gives 69.3 (typ), 82.6 (slow_cold), 79.9 (slow_hot) and 57.2 ns (fast_hot).
- **Noise island at ss with bcs passives.** The island read 318.5 fF at 2 MHz and 304.8 fF at 4 MHz, and the post script refused it. The noise deck now reads the island at 0.25 and 0.5 MHz (see Model below). The noise row is set at typ alone, so no row was missed.
- **Trial memory at ff, 85 C, 1.08 V.** 0.77 LSB against 0.25, from the floating idle plates (see the load reset under Column and benches). It fails at fast_hot as well and is listed in `signoff/pending`.
- **Output common mode in the memory bench.** 7.5 mV at ss, 1.32 V and 8.8 mV at ff, 1.08 V, against the 7 mV of the column's own row. The memory bench reads the output common mode at its four fixed-code reads, one of them over range. Listed in `signoff/pending`.

The block runs made before the array was drawn (stand-in hold cell, scratch decks) gave the access path and leakage of the hold cell at the crossings:

| block and bench | ss, -20 C, 1.32 V | ff, 85 C, 1.08 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|
| hold cell, worst access path (kOhm) | 5.7 | 5.8 | 14.8 | 4.0 |
| hold cell, leakage per capacitor over a line | | 36 to 46 pA (0.13 to 0.16 %) | | 15.7 to 16.1 pA |
| sampler, tracking error after 105 ns | under 5e-4 % | under 5e-4 % | under 5e-4 % | under 5e-4 % |
| drivers, worst edge (ns) | 0.31 | | 0.43 | |

At ff, 85 C and 1.08 V the plates of an idle cell lose 0.13 to 0.16 % of their charge over a line, against the 0.1 % of the leakage budget. It is listed with the leakage at fast_hot in `signoff/pending`.

## Hold array layout

- **Metal5 notch after the MIM shrank.** With the MIM at 15.88 um the metal5 plate, sized from it, ended beside the bottom-plate tab at its outer edge, which left 38 M5.b errors and cut the tab off the plate, so LVS found the bottom plates unconnected. The metal5 plate now keeps the 17.48 um of the 400 fF drawing.
- **Input bus next to the output bus.** The first drawing put the four buses 1.2 um apart and the local input and output tracks of each cell side by side. Cptotal came out at 92.8 fF (87 LSB). The buses now sit 2.4 um apart in the mirror order, the input-bus switches sit next to the channel so that the input track is short, and the output track runs below the device row, away from the input track. Cptotal is now 17.9 fF.
- **Plate wiring beside the output bus.** With every terminal reaching its track above the device row, the metal3 wires of a switch's drain (output bus) and source (plate) ran side by side and crossed each other's tracks. Each plate then had 9 to 16 fF of wiring to the rest, 9 fF of it to outp. Bus terminals now drop to tracks below the row and plate terminals rise to tracks above it, which brings the plate wiring to 9.2 fF (bottom plate) and 6.7 fF (top plate).
- **Generated devices off centre.** With only one gate contact the kit's generator places the device off the centre of its bounding box, so jumpers placed from the box missed their pins and shorted every control line to vdd. The script now reads each pin from the labels that the generator writes.
- **Metal2 notch at small devices.** The generator's drain and source vias on a 0.5 um device come within 0.21 um of the gate contact's metal2. The devices are generated without those vias, and the script adds its own via1 and a pad that leans away from the gate.

## OTA

- **Operating point with the pair off.** The loop and noise benches' DC path for the output common mode allowed a state with the outputs low and the pair off. The benches now feed back only the differential output and hold the bus common mode at vcm.
- **Gain 58 dB at slow_hot, 62 to 66 dB at fast_hot.** First the NMOS cascode and then the PMOS cascode ran in triode. Wider loads, wide low-Vdsat cascodes and a wider vcasp diode fixed both.
- **Output common mode 10 to 24 mV low.** The replica's drain voltage differs from the outputs'. The replica device is now 45 % wider than its 1/24 ratio, which leaves a static offset within 3.5 mV at the four corners.
- **CMFB without authority.** A 60/1.5 output sink put about 0.5 pF on the CMFB node against 150 fF of switched capacitance, and the output common mode wandered between 0.18 and 1.03 V. A 24/0.5 sink with 108 fF and 212 fF capacitors settles it in about four slots. A split sink was tried and gave 65 mV of offset.
- **Settling 89 ns (typ) and 105 ns (slow_hot) with Cc = 4 pF.** The phase margin was 88 deg, so Cc is now about 3 pF.
- **Island of 253 fF.** A 20/0.3 pair and a weak phi1 mid short let the pair's drains follow its inputs in phi1. A 20/0.2 pair and a 4/0.3 plus 8/0.3 mid short make the island flat at 220 fF.
- **Output common mode at full scale (open).** In the block bench the output common mode sits 9 mV (typ) to 24 mV (slow_hot) from vcm at full scale, and after an over-range trial it is 14 to 49 mV off one slot later. The SC CMFB is a unity level shift (R15). A smaller sink with larger capacitors, smaller CMFB switches and a wider or split sink were tried. A CMFB with an error amplifier is the likely fix.

## Switches, sampler, Cb bank and drivers

- **Input-bus capacitance tripled.** An NMOS at VCM needs about 1.5 um to reach 10 kOhm at slow_cold. L = 0.4 um gives the least width for that, and the rest of the path is put on the output TG (5 kOhm). The 17 cells add about 36 fF to each input bus, against 12 fF before.
- **Plate leakage at fast_hot (open).** The PMOS junctions on the plates leak more as the plate voltage falls. A smaller clear TG, a 5/0.3 output PMOS and a flipped output NMOS brought it from 25 to 19 pA differential per capacitor, against 14 pA in the budget. At ff, 85 C and 1.08 V it reaches 36 to 46 pA, 0.16 % a line.
- **Cx set from the switches-off plate.** It left 2 % per access at typ with a zero input, because the output switch's channel charge stays on the plate. Sizing Cx to the switches-on value brought it to 0.09 %.
- **Driver edges of 0.91 ns at slow_cold.** The larger switches load the lines more. nand2_2 and inv_2 bring the worst edge to 0.47 ns.
- **A pin on a wire.** In the redrawn Cb bank a flush gate pin landed on another device's wire and joined `fl` to `vcm`, because the netlister connects a pin that lies on a wire. A device-by-device comparison of the netlists caught it.

## Comparator

- **Wrong decisions under mismatch.** The swap switches joined the floating sampling nodes to preamplifier gates that still held the other side's voltage. Charge sharing left about 0.13 of the stored difference for the second strobe, whose trip point then lay anywhere from -47 to +72 mV. The swap now sits on the preamplifier outputs, which are driven, and a second gain stage follows it.
- **Offset.** The sampling nodes are reset from the preamplifier outputs while track is high, so the preamplifier stores its own offset. Over the 8 mismatch samples at typ the two strobes trip with a sigma of 2.95 and 2.33 mV, and the read threshold (both above) at 1.19 mV mean and 2.26 mV sigma.
- **Leakage at fast_hot.** Between the flip and the read one preamplifier output falls near vss and the off reset switch leaked 0.49 nA from a sampling node. Reset switches of 0.3/0.13 bring the threshold error there to 0.75 mV.

## Sequencer flow

- **phi2 left unclocked.** The first SDC bounded phi2 only by a 5 ns set_max_delay to its sampling register, and check_setup in the slack run then reported an input without set_input_delay and an unconstrained endpoint (phi2_q), which the slack script counts as a failure. A zero input delay on clk now gives the port a clock, and the max delay still governs the path, which has 4.7 ns of slack at the slow corner.
- **phi2 sampled by one register.** The sequencer locks onto phi2 through a single register, phi2_q, whose output feeds logic. In the column bench the rising clock edges fall at multiples of 31.25 ns, so phi2 rises 10 ns ahead of one (at 125 ns into a slot) and falls 5 ns ahead of another (at 250 ns), and the register sees a settled level as long as phi2 reaches it within 5 ns, which the SDC's limit on that path keeps. A phase source that is not locked to the clock would need a second register there.

## Model

- **Integrator run read twice.** The first form of the model bench's integrator run printed each output both by its measure and by an echo, and the bench, which takes a figure only when it is printed once, stopped. The echo lines are gone.
- **No transfer noise on the drawn array.** The model bench's first run at typical read a transfer term of zero. The bench builds the noise deck from the run's header, its netlist and the deck's body, and the deck probes the plates of cell 0 by their schematic names (xarr.xc0.ya), which the extraction flattens to xarr.xc0_ya, so ngspice took them for new, floating nodes. The bench now renames the array's inner nodes as the column bench's AC run does, and a zero term still stops it.
- **Noise island not flat at slow_cold.** The model bench runs the noise deck at every corner, and at slow_cold the island read 332.7 fF at 2 MHz and 317.7 fF at 4 MHz, 4.5 % apart, so the deck's flatness check stopped the bench. Sweeps from 0.1 to 20 MHz at the four corners found the island within 0.2 % from 0.1 to 0.6 MHz (287.9 fF at typical, 341.6 fF at slow_cold) and falling above 1 MHz. The deck now reads it at 0.25 and 0.5 MHz, which moves the typical reset term from 488.6 to 488.7 uV.
- **Model N_eff below the column's (open, three attempts).** The row asks for the model and the column within 0.3 stages. Each attempt changes only where the plates' capacitance to ground comes from, and none fits a term to the column.
  1. The array's AC run with the switches off (14.4 fF top, 17.3 fF bottom at typical). On the bus runs and trim codes of the CI run of commit b53c18f the model gives 15.10, 15.54, 15.57 and 15.32 stages against the column's 16.23, 16.10, 16.31 and 16.41, 0.57 to 1.12 apart. The column's trace at typical shows where: the bright line's first integration is 36.75 mV, the model's 36.8 mV, but each later access keeps 1.002 to 1.006 of the held sum at outputs below 400 mV, where the model keeps 0.993, and 0.997 at full scale.
  2. A transient of the array with the probe cell accessed normal, swapped and normal, its buses held by sources, counting the charge that each arriving plate brings to the input buses. Counted over the whole slot it read -20 fF, because the output step couples through the bus capacitance; counted from 100 ns, after the step, it reads 14.8 fF top and 16.7 fF bottom at typical, about the AC figures, and the model 15.07 stages at code 16 (model bench at typ, schematic blocks and extracted array).
  3. The integrator's own run: the settle bench's deck, OTA, bias and extracted array, with two accesses (normal, then swapped) and a read at half its swing. It keeps 0.9999 with the top plate arriving and 1.0014 with the bottom one at typical, against 0.997 at full swing and 1.001 and 1.004 at a quarter, so the plate charge grows as the output falls. With those effective capacitances (17.8 and 18.5 fF) the model gives about 15.84 stages at code 16, still about 0.4 below the column. The bench keeps this third form. The settle deck has plain MIMs for Cb and Cx and drives CS directly, so the switches of the sampler and the Cb bank, which the column has, are not in it.

## Earlier blocks

- **Hold-cell switches at slow_cold.** At ss, -20 C and 1.08 V the minimum-length switches had a dead zone near 0.5 V, the access path reached 107 to 169 kOhm, phi2 rang and one phi1 left 4.4 % of a capacitor uncleared. Switches of L = 0.3 to 0.4 um (headroom section) bring the worst path to 14.8 kOhm and the clear to 0.03 %.
- **Cx larger than planned.** The switch junctions add about 4 fF to each plate, so the mean plate-to-ground capacitance is about 6 fF, not 2.5 fF. Cx is 6.7 fF. The residue at the hot corners is about 0.14 % per access, near the 0.5 LSB limit.
- **Sampler tracking at slow_cold.** A 0.5/1 um reset TG left -0.28 % after 105 ns. The reset TG is now 1/1 um with two fingers and the input TGs 2/4 um, which leaves under 0.0003 %.
- **Memory after a clear (open).** The clear TG shorts the two plates but leaves them at a floating common level; the bottom plate's ground charge then brings back about 0.8 % of the old value at the next access. Clearing each plate to VCM would remove it, at the cost of a VCM port on the cell.
- **Bit 0 middle node.** Two MIMs in series leave a floating node. A 0.15 um flush NMOS gives it a DC level; the LSB becomes 1.03 fF.
- **Comparator read the output common mode.** The first comparator compared outp alone with VCMTEST. It was replaced by a capacitive front end (89 fF from each output, 178 fF from the reference drives, reset to vdd/4 while the sequencer's track line is high) that stores the differential output of a trial's last integration and compares the read with it.
- **Comparator gates kicked by the latch.** With the PMOS StrongARM pair's gates on the floating sampling nodes, the tail step at each strobe lifted the gates by about 0.2 V through Cgs, by a signal-dependent amount, so threshold errors reached 12 to 24 mV at the slow and fast corners and mismatch offsets -24 to +10 mV. Gate tunnelling of the large pair also drifted the floating nodes by 0.8 mV a strobe. A static preamplifier (PMOS 24/1 pair, rhigh loads of about 45 kOhm, gain about 5) now sits between the sampling nodes and the latch, so they see only static gates. The threshold error is 0.3 to 0.8 mV at the four corners without mismatch.
- **Comparator search in the bench.** At reltol 1e-3 ngspice left about 1 mV of charge error on the floating nodes, and trip points repeated in patterns. The comparator deck runs at reltol 1e-4.
- **Wrong trim decisions under mismatch.** In the trim's mismatch sample 3 at typical the comparator said "below" at the code-20 and code-21 trials, whose change from the last integration to the read was 32 and 62 mV above the 1195 mV threshold, and the search ended at code 21, 2.13 LSB from Cptotal. The other seven samples ended at codes 18 to 20. The block bench swaps the comparator's inputs only between trip-point searches, while the sequencer swaps them between the two strobes of one read with the sampling nodes floating, so that case went into the comparator deck, which found the cause (comparator section).
- **Comparator offset.** Over 8 mismatch samples at typical the offset referred to the differential change is -7.4 to +4.2 mV (sigma 3.9 mV, mean -3.5 mV), above the 4 mV aim. One LSB moves the change by about 25 mV, so this is at most 0.3 LSB. The mismatch of the pair, the loads and the latch taken one group at a time each gave at most 1.8 mV, and the cause of the larger combined spread and the negative mean was the charge sharing at the swap (comparator section).
- **OTA input capacitance.** With gm1 = 0.83 mS for Cc = 4 pF, the PMOS pair needs about 44 fF per side, which pushes the bus node past the 200 fF of the noise budget. The pair's tail also has only 63 mV of headroom at slow_cold. The NMOS pair of 20/0.2 um has about 26 fF a side and 0.09 V on its tail at slow_cold.
- **OTA common-mode loop at slow_cold.** With the tail in triode, the output common mode fed back through CH and the bus into the tail, and the CMFB loop's phase margin fell to 18 deg. The new OTA's common-mode margin is 126 deg there.
- **OTA gain at fast_hot.** Short cascodes went into triode and the gain was 62 dB. The new OTA gives 71 dB there.
- **OTA settling at slow_hot.** 131 ns against 100 ns. The new OTA, at 282 uA, settles in 66 ns there in the block bench.
- **OTA common-mode offset.** The CMFB replica left 6.6 mV of systematic offset from drain-voltage differences; a wider replica device brings it to 1.6 mV at typical.
- **Bias divider current.** The first divider drew 11.3 uA at fast_hot; longer resistors bring it to 9.5 uA.
