# TDI accumulator column datasheet

The column is a 16-stage charge-compensated analog time-delay-integration (TDI) accumulator for push-broom image sensors on IHP SG13G2, built from sg13_lv devices for a 1.08 to 1.32 V supply and -20 to 85 C. One fully differential switched-capacitor integrator sums 16 looks at the same scene line, taken by 16 pixel rows one line time apart, on one of 17 holding capacitors, and reads the sum after the 16th look. Each integration adds CS/CH = 100/400 fF of the pixel's differential signal, so 16 looks of 150 mV give the full scale of 600 mV differential.

Long capacitor buses would take a little of the charge at every access, and over 16 accesses that loss adds up. Two measures cancel it. Every access swaps the top and bottom plates of the holding capacitor, so the bus coupling of one access is undone by the next. A positive-feedback capacitor Cb, trimmed in test mode by a successive-approximation search in the sequencer, cancels the bus capacitance Cptotal during the hold phase. A fixed capacitor Cx in negative feedback takes out the charge that each plate carries to ground when it is swapped. The technique follows "A 128-stage analog-domain TDI accumulator with charge compensation for CMOS image sensors" (Sensors, vol. 22, article 7050, 2022), sections 2, 3.1 and 3.2.

```
 vinp,vinn --[sampler: TGs, polarity cross, CS 2 x 100 fF]--+ input buses inp, inn (VCM in phi1)
                                                             |
             +--[hold_array: 17 x (2 x CH 400 fF, swap switches, clear)]--+
             +--[cb_bank: 2 x 7 bits, positive feedback; Cx, negative]----+
             +-----------------[ota: two-stage Miller, SC CMFB]-----------+-- outp, outn
 ibias --[bias: mirror, VCM = VDD/2]-- vcm (sense pin)                    |
 clk, phi1, phi1e, phi2, rst_n, test, code_in, load --[tdi_ctrl]--[drivers]--> switches
 vcmtest -------------------------------[comparator: StrongARM, input swap]<--+
```

The hold array is drawn in Magic and is 0.041 mm2 with its dummies. Each of its 17 cells is 30.4 um by 71 um and holds two 380.8 fF MIMs side by side about a channel that carries the four buses. The other blocks are xschem schematics, and the sequencer (`rtl/tdi_ctrl.sv`) runs in every column simulation through d_cosim. The sequencer also goes through the kit's stock OpenROAD flow to a routed layout (see Sequencer layout).

![the drawn hold array, turned on its side](hold_array.png)

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | in | pixel signal, common mode 0.4 to 0.8 V, up to 150 mV differential (the benches drive it through 2 kOhm) |
| ibias | in | 10 uA into the column |
| clk | in | 32 MHz, eight cycles a slot, logic level, used by the sequencer only |
| phi1, phi1e, phi2 | in | non-overlapping phases, timing below, which the column benches drive with 0.5 ns edges through 100 Ohm |
| rst_n | in | reset, active low |
| test | in | test mode, runs the Cb search |
| load, code_in[6:0] | in | direct load of the Cb code |
| vcmtest | in | comparison level of the search, one fixed level, 304.3 mV above vcm (see Trim) |
| outp, outn | out | integrator outputs, read at the end of phi2 in the read slot |
| vcm | out | VDD/2, sense only |
| code[6:0], done | out | Cb code in use, end of a search |
| line_start | out | high in slot 0 of every line |
| read_valid | out | high in a read slot that holds all 16 rows |

## Operation

A line is 17 slots of 250 ns (4.25 us, a line rate of 235 kHz). In slot r (0 to 15) pixel row r is integrated onto capacitor (L - r) mod 17 of line L, so one scene line always lands on the same capacitor, and slot 16 reads the capacitor that took row 15. The polarity of an access follows the parity of its row and the sampler crosses its inputs on the swapped accesses, so the charge always adds. The read is a normal access, so every capacitor starts and ends positive. The capacitor that will take row 0 in the next line is the idle one and is cleared over the whole line.

| time in slot | phase | what happens |
|---|---|---|
| 0 to 110 ns | phi1 | CS tracks the pixel, input buses held at VCM, outputs shorted, Cb and Cx flushed |
| 105 ns | phi1e falls | the input-bus reset opens first, so the sample is taken here |
| 115 to 245 ns | phi2 | CS input plates shorted, the selected capacitor in feedback, Cb and Cx connected |

The sum is valid on outp - outn at the end of phi2 in a slot where read_valid is high. The outputs are shorted in every phi1, so the read must be sampled before phi2 falls. The column benches load the outputs with the comparator only, and no ADC input has been simulated on them.

The scene must move one row pitch in 17/16 of a line time (about 4.5 us), because successive looks at one scene line are 18 slots apart. For example, in the column bench scene line 2 is bright in all 16 looks and is read in slot 16 of TDI line 17, at 596.4 mV against its ideal 600 mV after the dark line's read is taken off. After reset, and whenever test falls, the sequencer clears every capacitor for one slot and then starts at slot 0 of line 0, which line_start marks.

![TDI frame at typ](tdi_frame.png)

The frame above is the column bench at typ in the CI run of commit b2ddde8 (extracted hold array, other blocks schematic). It shows the differential output from the first TDI line after the trim to the read of scene line 2, and below it the three scored reads against their ideal sums.

## Trim

In test mode (test high) the sequencer runs one idle line and then seven trials on capacitor 0, most significant bit first, which take 143 slots (35.75 us) from the first idle slot to done. A trial clears the capacitor, integrates a 150 mV test step 16 times and reads it. The comparator stores the differential output of the last integration, which carries the sum with the opposite sign, and compares the change to the read with 4 (VCMTEST - vcm). The output common mode therefore never reaches the decision, and the OTA offset reaches it only as about 0.25 Vos. The comparator decides twice with its inputs swapped between the strobes, and the trial's bit is cleared only when both say "above" (too much Cb). The search runs in a working register, and the code loads when done rises, so a search cut short by test falling leaves the previous code in use.

VCMTEST is set against the vcm pin so that the threshold lies half an output step above the change at the loss-neutral code:

    VCMTEST - vcm = (2 x 16 x 150 mV x CS/(C_MIM + Cg) + 0.5 x 256 x 150 mV x CS x LSB/C_MIM^2) / 4

Here C_MIM is the drawn 380.8 fF holding MIM, LSB the Cb step and Cg the capacitance that a swap moves with each plate, for which the bench takes Cx. With the figures of the typical corner below this is 304.3 mV. A code can also be loaded directly through code_in and load. With load held high in test mode every trial runs at code_in, which is how the trim is characterised.

Column bench, CI run of commit b2ddde8, extracted hold array (Cptotal, Cx and LSB from the bench's AC run of the array):

| corner | Cptotal (fF) | Cb LSB (fF) | Cptotal (LSB) | Cx (fF) | VCMTEST - vcm (mV) | code | error (LSB) |
|---|---|---|---|---|---|---|---|
| typ | 17.47 | 1.066 | 16.40 | 18.20 | 304.3 | 16 | 0.40 |
| slow_cold | 17.45 | 1.163 | 15.01 | 19.96 | 303.3 | 17 | 1.99 |
| slow_hot | 17.43 | 1.163 | 14.99 | 19.96 | 303.3 | 17 | 2.01 |
| fast_hot | 17.50 | 0.968 | 18.07 | 16.43 | 305.3 | 17 | 1.07 |

The column benches recompute the level at each corner from that corner's Cx and LSB, which a chip cannot do. With the typical level held at every corner and the phases from kit buffers, the trim fails its row at slow_cold.

The eight fixed-seed mismatch samples of the trim bench at typ landed at codes 16 and 17, from 0.38 to 0.61 LSB from their Cptotal of 16.38 to 16.57 LSB.

![trim reads at typ](trim_typ.png)

![trim reads at slow_hot](trim_slow_hot.png)

Both plots come from the column bench's traces in the same run. The upper panel is the differential output through the seven trials, with the level stored from each last integration (just before the comparator lets go of the output, 219 ns into the slot) and the read at the end of phi2. The lower panel is the change from one to the other against the threshold, with the trial's code on the axis and its bit as the code lines show it after done. Four trials run off the panel, and every trial carries its value at the foot. At typ the code-17 trial lies 1.8 mV above the threshold and its bit is cleared, so the search ends at 16 against 16.40 LSB. At slow_hot the same trial lies 3.4 mV below and the search ends at 17 against 14.99 LSB, which is the 2.01 LSB miss below.

## Results

The figures come from one `.ci/run` (`make test`, whole `signoff run`) on a clean clone of commit b2ddde8, started on 2026-12-21 and ending SIGNOFF OPEN after 83 minutes. The column benches (column, trim, memory, power), the settling bench and the noise bench run on the extracted hold array with every other block as a schematic, marked "extracted" below. The OTA loop benches run on schematics alone. Rows marked "model" come from the Python model, whose parameters come from block runs at the same corner, and the flow row from the sequencer's layout flow. The array's netlist has each transistor's identical fingers written once with m=, which against the CI run of commit 848c525 (every finger a device, same circuit) moves the reads' errors by up to 0.07 % FS and the model's N_eff by up to 0.05 stages and leaves the trim code at every corner as it was; the mismatch samples draw afresh, since the array has fewer devices to draw for.

| corner | process | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| typ | tt | 1.2 V | 27 C | typical |
| slow_cold | ss | 1.08 V | -20 C | wcs |
| slow_hot | ss | 1.08 V | 85 C | wcs |
| fast_hot | ff | 1.32 V | 85 C | bcs |

Limits are the specification's, or the project's own where marked.

| row | source | limit | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| Effective stages after trim (stages) | extracted | >= 15.2 | 16.24 | 16.11 | 16.31 | 16.41 |
| Trim code against Cptotal (LSB) | extracted | <= 2 | 0.40 | 1.99 | 2.01, missed | 1.07 |
| Trim code against Cptotal, 8 mismatch samples (LSB) | extracted | <= 2 | 0.38 to 0.61 | | | |
| Largest error of the three reads of the bench's scene at the code that its trim found (% FS) | extracted | <= 5 | 0.54 | 1.43 | 0.65 | 0.35 |
| OTA DC gain, transfer configuration (dB) | schematic | >= 66 | 73.1 | 75.0 | 70.2 | 71.1 |
| OTA gain at +-300 mV differential output (dB, own row) | schematic | >= 66 | 72.5 | 73.7 | 69.8 | 69.8 |
| Differential loop phase margin, loop deck with plain capacitors for the array, sampler and Cb bank (deg) | schematic | >= 55 | 89.0 | 89.7 | 87.9 | 87.6 |
| Common-mode loop phase margin, the same loop deck (deg) | schematic | >= 55 | 132.5 | 125.7 | 125.9 | 128.2 |
| Settling of a 600 mV step to 0.1 % (ns) | extracted | <= 100 | 69.3 | 82.7 | 80.0 | 57.2 |
| Output common mode at the in-range trial reads (mV, own row) | extracted | <= 7 | 0.9 | 6.2 | 1.1 | 6.0 |
| Input-bus common mode at the phi2 ends (mV, own row) | extracted | <= 30 | 21.4 | 25.2 | 27.8 | 28.7 |
| Trial read after an over-range trial (LSB, own row) | extracted | <= 0.25 | 0.0007 | | | |
| Input-referred noise per integration, from .noise (uV rms) | extracted | <= 500 | 707.9, missed | | | |
| Column power in TDI operation (mW) | extracted | <= 0.6 | 0.396 | | | |
| Largest departure of a Cb bit from its binary share of the bank (LSB, own row) | schematic | <= 0.5 | 0.034 | 0.032 | 0.032 | 0.036 |
| Array Cptotal inside the Cb range (fF, hold array configuration) | extracted | 13.9 to 121 | 17.52 | 17.49 | | 17.53 |
| Logic bench failures / unknown outputs after reset | RTL | 0 / 0 | 0 / 0 | | | |
| Model against transistors on effective stages (stages) | model | <= 0.3 | 0.36, missed | 3.42, missed | 0.11 | 0.14 |
| SNR improvement at 16 stages (dB) | model | >= 11.6 | 11.93 | 11.95 | 11.92 | 11.92 |
| Effective stages after trim on the model (stages, stretch) | model | >= 15.6 | 15.87 | 18.64 | 15.51, missed | 16.93 |
| Extracted Cptotal inside the Cb range (LSB) | model | 13 to 114 | 16.40 | 15.01 | 14.99 | 18.07 |
| Routing violations, worst setup and hold slack of the sequencer (ns) | flow | 0, >= 0, >= 0 | 0, 4.70, 0.133 | | | |

The column bench reads three scene lines, lines 0 and 1 dark and line 2 at 150 mV in all 16 looks. An empty cell is a corner at which the row is not run. The specification sets noise and power at typ only. The mismatch samples run at typ, and CI runs the trial-memory run at typ only, since a run takes about 16 minutes. The logic bench runs in Icarus and the flow at the standard cells' own slow and fast corners, where no analog corner applies. The hold array's own configuration checks DRC, LVS and its Cptotal at typ, slow_cold and fast_hot.

![effective stages and trim error against corner](corners.png)

The plot shows the two trimmed rows of the table at each corner with their limits, and the eight mismatch samples of the trim beside typ.

### Unmet rows

- Trim error at slow_hot, 2.01 LSB against 2 LSB (code 17 against 14.99 LSB). Cx and the Cb LSB are both MIMs, so their ratio holds over the cap corners, while the plates' capacitance to ground is wiring, junctions and channel charge and moves by about 3.5 LSB between wcs and bcs. With the half LSB of the search's rounding that fills the 4 LSB window, so no single MIM Cx can meet the row at every corner. Three sizings of Cx have been run. A Cx drawn beside the array from the same wiring and switches as a plate would track it. The row also fails at slow_cold with VCMTEST held at its typical level and the phases from kit buffers.
- Noise at typ, 707.9 uV against 500 uV, after three attempts on the bus node. With CS = 100 fF the reset term of CS and the OTA pair alone and the kT/C of the phi2 switches come to about 500 uV, so the row cannot be met by shrinking parasitics (see Noise).
- Model against transistors, 0.36 stages at typ against 0.3, after three attempts at the plates' capacitance to ground (see Model against transistors). The 3.42 at slow_cold is a fault of the model bench's integrator run there, not of the column.

Other open items stand in `signoff/pending`. The ones that a user of the column would notice are the plate leakage at fast_hot (19 pA differential per capacitor, against 14 pA in the budget) and the trial memory at fast_hot, where a run outside CI on commit dd7234a (the circuit of 848c525) read 0.39 LSB after an over-range trial, and 0.77 LSB at ff, 85 C, 1.08 V. Clearing every plate to vcm in each trial's clear slot brought both under 0.015 LSB in trial runs, and is not in the column yet because it raises the plates' capacitance to ground.

## Model against transistors

The Python model (`model/`) follows one holding capacitor through its 16 integrations and the read. Each access balances the charge on the input node: the sample on CS, what the arriving plate brings back of the held sum, Cptotal less Cb at its code, Cx, the OTA's DC gain and the node capacitance. A plate that leaves the output bus brings its charge to ground back at the next swap, so its capacitance to ground is a gain per access that Cx cancels, while Cptotal is a loss that Cb cancels. The model bench takes every parameter from block runs at the run's corner, and the column bench runs the same model at its own trim code.

| corner | column's code | model N_eff (stages) | column N_eff (stages) | gap (stages) |
|---|---|---|---|---|
| typ | 16 | 15.87 | 16.24 | 0.36 |
| slow_cold | 17 | 19.53 | 16.11 | 3.42 |
| slow_hot | 17 | 16.21 | 16.31 | 0.11 |
| fast_hot | 17 | 16.55 | 16.41 | 0.14 |

CI run of commit b2ddde8, model against the column on the extracted array. The specification asks for agreement within 0.3 stages. The model gives the first integration right (36.8 mV against the column's 36.75 mV at typ), but the column keeps 1.002 to 1.006 of its sum at each access below 400 mV, a little more than the plates' capacitance to ground explains. The bench takes that capacitance from the integrator's own run of two accesses and a read, which comes closest of the three ways tried (the design notes give all three). At slow_cold the figure is wrong: the bench switches that reset the input buses in that run, of L = 0.13 um, barely conduct at VCM there, so its first access falls short and the bench reads the shortfall as plate charge.

For the SNR, 200000 frames with a fixed seed look at a dim scene line of 2500 electrons a look at 15 uV per electron (37.5 mV, with 0.75 mV rms of photon noise), and every integration and the read add the noise bench's circuit noise. The SNR after 16 stages is 11.92 to 11.95 dB above that of one integration at the four corners, against the ideal 12.04 dB and the specification's 11.6 dB.

## Sequencer layout

The sequencer goes through the kit's stock ORFS flow for ihp-sg13g2 (`flow/run.sh`) up to the finished, filled layout, with the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5 % derate. The flow's LVS step fails as installed and is not run. In the CI run of b2ddde8 detailed routing left no violation, the worst setup slack was 4.70 ns at the slow corner and the worst hold slack 0.133 ns at the fast corner. The worst setup path is phi2's 5 ns limit into its sampling register, which the clock's relation to the phases needs (phi2 rises 10 ns and falls 5 ns ahead of a rising clock edge).

## Power

The column draws 0.396 mW at typ against the specification's 0.6 mW (power bench, CI run of commit b2ddde8, extracted hold array). The bench runs three lines of TDI with test low and averages the supply current over the last two, so the figure includes the OTA, the bias with its 10 uA input current, the drivers and the comparator. The phases and the clock come from the bench's own sources and are not counted.

## Noise

The input-referred noise per integration is 707.9 uV rms at typ, against the specification's 500 uV (noise bench, CI run of commit b2ddde8, extracted hold array, schematic OTA). ngspice has no periodic noise analysis, so the figure is an estimate from .noise runs at the operating points of the two phases.

| term | uV rms |
|---|---|
| input-bus reset, whole island of 288.5 fF | 489 |
| transfer, charge left on CH in phi2 | 482 |
| Cb and Cx flush | 171 |
| total | 707.9 |

The reset term covers the whole input-bus node at the moment phi1e opens, not CS alone. Its floor with CS alone is sqrt(2kT/CS), 288 uV at 27 C. Most of the transfer term comes from the switches that open together with the holding capacitor, and it stays near kT over CH in series with the bus node whatever the switch width. The design notes give the three layout attempts and the split of the island.

## Changes from the reference design

The reference design of "A 128-stage analog-domain TDI accumulator with charge compensation for CMOS image sensors" is a 128-stage column in 55 nm with CS = CH = 850 fF, an 84 dB OTA and a 1 us integration (section 4). Four things change here.

- **Swing of a 1.2 V supply.** The reference trims with a 1 V test step, for which Vout+ ideally sits 500 mV above VCM (section 3.2). On sg13_lv devices at 1.08 to 1.32 V we keep full scale at 600 mV differential, so each output sits 300 mV from VCM = VDD/2 at a read (320 mV with the trim's over-compensation), and at slow_cold the outputs span 0.22 to 0.86 V with 0.22 V left to each rail. The gain is set to CS/CH = 1/4 so that 16 looks of 150 mV fill that swing. Because thresholds are about 0.47 V for both device types at slow_cold, the switches use L = 0.3 to 0.4 um, which conducts over the whole swing with plain gate drive, and the OTA has an NMOS input pair working at VCM.
- **cap_cmim density.** The kit's MIM gives about 1.5 fF/um2, so a 400 fF holding capacitor is about 16 um square, and the 34 of them with their metal5 plates take about a quarter of the 0.041 mm2 array. The reference's 850 fF would more than double that. Each plate also carries about 19 fF to ground through its wiring, junctions and switch channel, so the drawn MIM is 380.8 fF and holds 400 fF with its plate. The smallest MIM is about 2.1 fF, so the Cb LSB is two minimum MIMs in series (1.066 fF at typ). CS is 100 fF, and with it the noise row is out of reach (see Noise).
- **A slot four times faster.** A slot is 250 ns against 1 us, for a line rate of 235 kHz against the reference's 7.75 kHz, which suits high-line-rate inspection sensors where digital accumulation costs too much power per column. phi2 lasts 130 ns, so a 600 mV step must settle to 0.1 % within 100 ns, and the OTA is a two-stage Miller amplifier with a nulling resistor.
- **Cb range refit to the extracted bus.** The reference's 7-bit Cb reaches 127 fF and is stepped down from the top code until Vout+ passes VCMtest (section 3.2). Here the 7-bit bank, with a step of about 1 fF (1.066 fF at typ), must hold the extracted Cptotal with 10 % of its range spare at each end (13 to 114 LSB). The drawn array's buses were placed for it, and their Cptotal of 17.5 fF (16.4 LSB at typ) came down from 92.8 fF in the first drawing. The search is a seven-trial successive approximation with a differential comparison, and it aims at Cb = Cptotal + Cx - Cg, because Cx cancels the plates' charge to ground, which the reference does not treat.

## Redrawing the plots

The plots of this datasheet are drawn from a whole sign-off run folder with

    make datasheet-plots RUN=build/signoff/tdi_column

which writes `tdi_frame.png`, `corners.png`, `trim_typ.png` and `trim_slow_hot.png` into `doc/` and installs matplotlib where it is missing. The committed plots come from the folder of the CI run of commit b2ddde8. The layout pictures come from `make pictures`.
