# TDI accumulator column

A 16-stage charge-compensated analog time-delay-integration (TDI) accumulator column for IHP SG13G2, for high-line-rate push-broom image sensors. One fully differential switched-capacitor integrator sums 16 looks at the same scene line on one of 17 holding capacitors (temporal oversampling 17/16) and reads the sum after the 16th integration. Each integration adds CS/CH = 100/400 fF of the pixel's differential signal, so 16 looks of 150 mV give 600 mV. The holding capacitance CH is a 380.8 fF MIM plus the capacitance of its plate to ground (about 19 fF on the drawn array), because the plate that leaves the output bus hands its charge to the next access.

Two measures cancel the charge that the long capacitor buses take. Every access swaps the top and bottom plates of the holding capacitor, so the bus coupling of one access is undone by the next. A positive-feedback capacitor Cb, trimmed in test mode by a successive-approximation search in the sequencer, cancels the bus capacitance Cptotal during the hold phase. The technique follows "A 128-stage analog-domain TDI accumulator with charge compensation for CMOS image sensors" (Sensors, vol. 22, article 7050, 2022), sections 2, 3.1 and 3.2. This column differs from it in its 1.2 V swing, MIM density, a slot four times shorter (250 ns against 1 us) and a Cb range fitted to the bus capacitance of this array.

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

## Results

Figures from one `.ci/run` (`make test`, whole `signoff run`) on a clean clone of commit b2ddde8, started on 2026-12-21, which ended SIGNOFF OPEN (every miss listed) after 83 minutes on 8 cores; `hold_array` ended SIGNOFF PASS. The column and its benches run on the extracted hold array (`extracted`). The OTA, bias, sampler, Cb bank, comparator and drivers are schematics, so the loop and noise figures are `schematic` with the extracted array where the bench uses it. Rows marked model come from the Python model with its parameters from block runs at the same corner. Every miss stands in `signoff/pending` with its reason.

| row | limit | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Effective stages after trim, column, extracted (stages) | >= 15.2 | 16.24 | 16.11 | 16.31 | 16.41 |
| Trim code against Cptotal, column, extracted (LSB) | <= 2 | 0.40 | 1.99 | 2.01 (missed) | 1.07 |
| Largest error of the three reads of the column bench's scene at the code that its trim found, extracted (% FS) | <= 5 | 0.54 | 1.43 | 0.65 | 0.35 |
| OTA DC gain, transfer configuration, schematic (dB) | >= 66 | 73.1 | 75.0 | 70.2 | 71.1 |
| OTA gain at +-300 mV differential output, schematic (dB, own row) | >= 66 | 72.5 | 73.7 | 69.8 | 69.8 |
| Differential loop phase margin, schematic, loop deck with plain capacitors for the array, sampler and Cb bank (deg) | >= 55 | 89.0 | 89.7 | 87.9 | 87.6 |
| CMFB loop phase margin, schematic, the same loop deck (deg) | >= 55 | 132.5 | 125.7 | 125.9 | 128.2 |
| Settling of a 600 mV step to 0.1 %, schematic OTA with the extracted array (ns) | <= 100 | 69.3 | 82.7 | 80.0 | 57.2 |
| Output common mode at the in-range trial reads, extracted (mV, own row) | <= 7 | 0.9 | 6.2 | 1.1 | 6.0 |
| Input-bus common mode at phi2 ends, extracted (mV, own row) | <= 30 | 21.4 | 25.2 | 27.8 | 28.7 |
| Column power, two lines of TDI, extracted (mW) | <= 0.6 | 0.396 | | | |
| Input-referred noise per integration, from .noise, extracted array (uV) | <= 500 | 707.9 (missed) | | | |
| Trim code against Cptotal, 8 mismatch samples at typ, extracted (LSB) | <= 2 | 0.38 to 0.61 (8 samples) | | | |
| Trial memory, read after an over-range trial, extracted (LSB, own row) | <= 0.25 | 0.0007 | | | |
| Largest departure of a Cb bit from its binary share of the bank, schematic (LSB, own row) | <= 0.5 | 0.034 | 0.032 | 0.032 | 0.036 |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | |
| Model against the column on effective stages (stages) | <= 0.3 | 0.36 (missed) | 3.42 (missed) | 0.11 | 0.14 |
| Effective stages on the model at the column's trim code (stages, printed) | | 15.87 | 19.53 | 16.21 | 16.55 |
| SNR improvement at 16 stages, model (dB) | >= 11.6 | 11.93 | 11.95 | 11.92 | 11.92 |
| Effective stages after trim on the model (stages, stretch) | >= 15.6 | 15.87 | 18.64 | 15.51 (missed) | 16.93 |
| Extracted Cptotal inside the Cb range, model bench (LSB) | 13 to 114 | 16.40 | 15.01 | 14.99 | 18.07 |
| Sequencer, stock ORFS flow: routing violations / worst setup / worst hold slack (ns), slow and fast Liberty, 5 % derate | 0 / >= 0 / >= 0 | 0 / 4.70 / 0.133 | | | |

The trim landed at codes 16, 17, 17 and 17 against Cptotal of 16.4, 15.0, 15.0 and 18.1 LSB (typ, slow_cold, slow_hot, fast_hot), and the eight mismatch samples at codes 16 and 17. Cx and the Cb LSB are both MIMs, while the plates' capacitance to ground is wiring, junctions and channel charge, so the trim error moves by about 3.5 LSB between the cap corners and slow_hot ends 0.01 LSB outside the limit. The column benches recompute VCMTEST at each corner from that corner's Cx and LSB, which a chip cannot do. With the typical level held at every corner and the phases from kit buffers, the trim fails its row at slow_cold. Once Cb cancels the loss, each access adds CS/(CH + Cg) of the signal, and the 380.8 fF MIM with its plate makes that 100/400, so the three reads of the bench's scene (scene lines 0 and 1 dark, line 2 at 150 mV in all 16 looks) stay within 1.5 % FS of their ideal sums at the codes that the trim found. The noise is 707.9 uV at typical with an island of 288.5 fF. The design notes trace it to the bus node and the switches' kT/C, and with CS = 100 fF it cannot be met by shrinking parasitics.

The model agrees with the column within 0.11 and 0.14 stages at slow_hot and fast_hot and misses by 0.36 at typ. At slow_cold its 19.5 stages are not a prediction: the integrator run that gives the model its plate capacitances has its own bus-reset switches, of L = 0.13 um, which barely conduct at VCM there, so its first access comes out short and the bench reads that as plate charge (see Model).

From the AC run of the extracted array at typical, Cptotal is 17.5 fF (16.4 LSB of 1.066 fF), each plate has 15.8 fF to the rest with its switches off, and Cx is 18.2 fF. The trim's VCMTEST is then 304.3 mV above vcm.

The column runs one ngspice thread a run. In that CI run a column run's transient (trim and 18-line scene, 456 slots) took 61 to 70 minutes, with the model's block runs beside it on a second core, a trim sample 23 to 27 minutes, the power and memory runs 7 and 16 minutes one after the other in the power bench's job, and the model bench about 4 minutes a corner. The rows took 81 minutes and the planted faults 2, since the Cb-bank slip is caught by the AC bench of the bank's bit weights (`benches/cb_bits.sp`, about 30 s a corner). The array runs as Magic's netlist with each transistor's identical fingers written once with m=, and the column transients use KLU. Against the CI run of 848c525, with every finger a device, that moves the reads' errors by up to 0.07 % FS and the model's N_eff by up to 0.05 stages, and leaves the trim code at every corner as it was; the mismatch samples draw afresh, since the array has fewer devices to draw for (design notes). The CI run of c22fac0, with every finger a device and the bank slip caught on the model bench, took 134 minutes, past CI's limit.

Outside CI, the memory bench ran at slow_cold (0.007 LSB, output common mode 6.0 mV, commit dd7234a, whose circuit is that of b53c18f and of 848c525), at slow_hot (0.003 LSB, 0.4 mV, commit 54bdd39) and at fast_hot (0.39 LSB, missed, and 6.1 mV, commit dd7234a). At fast_hot the idle plates, which a clear only shorts together, leak toward the rails during the over-range trial and then leak from the input buses in the next one. `make crossed` ran every block's short bench at the four crossings (design notes).

## Hold array

The 17 hold cells are drawn by one Magic script, `layout/hold_array.tcl`, with the kit's device generators for the transistors and the MIM layers painted in place. Each cell is 30.4 um tall and 71 um wide, and the array with its dummies covers 0.041 mm2. Its two holding capacitors sit side by side about a central channel that carries the four buses on Metal4 in the mirror order outp, inn, inp, outn. The input buses stand 3.6 um apart and each output bus 3.0 um outside its neighbour, and the input-switch drains drop to their track in Metal4, away from the Metal3 gate wires, which keeps the bus node small. The switches of each capacitor form a row below it. A bus terminal drops from the row to its track below, while the plates rise to theirs above, so no bus wire runs beside a plate wire. Nothing is wired under the MIM bottom plates, and a row of dummy capacitors, both plates on vss, closes each end.

![the drawn hold array, turned on its side](doc/hold_array.png)

![two hold cells](doc/hold_cell_layout.png)

`signoff/hold_array.toml` checks the array alone: DRC with the kit's KLayout deck, LVS against `spice/hold_array.spice` and the hold cell, and the array's Cptotal from the extracted netlist (17.5 fF at typical in the CI run of commit b53c18f). A planted slip in the script, the nMOS of a swapped-access output switch drawn onto the wrong plate, must fail LVS. The column configuration takes the extracted array in every run, as `layout/merge_fingers.py` rewrites Magic's netlist (`make extracted`): the identical fingers of each transistor become one line with m=, which ngspice evaluates once, so the array's 476 fingers are 272 devices, as in the schematic.

## Operation

A line is 17 slots of 250 ns. In slot r (0 to 15) pixel row r is integrated onto capacitor (L - r) mod 17 of line L, so one scene line always lands on the same capacitor, and slot 16 reads the capacitor that took row 15. The polarity of an access follows the parity of its row, and the read is a normal access, so every capacitor starts and ends positive. The idle capacitor is cleared over the whole line before its first use.

| time in slot | phase | what happens |
|---|---|---|
| 0 to 110 ns | phi1 | CS tracks the pixel; input buses held at VCM, outputs shorted, Cb and Cx flushed |
| 105 ns | phi1e falls | the input-bus reset opens first |
| 115 to 245 ns | phi2 | CS input plates shorted, the selected capacitor in feedback, Cb and Cx connected |

The scene must move one row pitch in 17/16 of a line time (about 4.5 us), because successive looks at one scene line are 18 slots apart. `line_start` marks slot 0 of every line, and `read_valid` marks a read that holds all 16 rows. After reset, and whenever test falls, the sequencer clears every capacitor for one slot and then starts at slot 0 of line 0.

In test mode (test high) the sequencer runs one idle line and then seven trials on capacitor 0, most significant bit first. A trial clears the capacitor, integrates the 150 mV test step 16 times and reads it. The comparator stores the differential output of the last integration (which carries the sum with the opposite sign) on capacitors and compares the change to the read with 4 (VCMTEST - vcm), so the output common mode never reaches the decision and the OTA offset reaches it only as about 0.25 Vos. It decides twice, with its inputs swapped between the strobes, and the bit is cleared only when both say "above". The search runs in a working register, and the Cb code loads when `done` rises.

VCMTEST is set against the `vcm` sense pin so that the threshold sits half an output step above the change at the loss-neutral code, where the read is 16 x 150 mV x CS/(C_MIM + Cg), C_MIM is the drawn holding MIM and Cg the capacitance that a swap moves with each plate:

    VCMTEST - vcm = (2 x 16 x 150 mV x CS/(C_MIM + Cg) + 0.5 x 256 x 150 mV x CS x LSB/C_MIM^2) / 4

The bench takes Cg as the value of Cx, which is sized to the plates' effective capacitance; with Cx = 18.2 fF and an LSB of 1.066 fF (the column bench's AC run of the extracted array at typical) that is 304.3 mV. A code can also be loaded directly through `code_in` and `load`. With `load` held high in test mode, every trial runs at `code_in` instead of the search's trial code, which characterises the trim (the memory bench uses it).

## Model

The Python model in `model/` follows one holding capacitor through its 16 integrations and the read. At each access the charge balance of the input node gives the output from the charge that the accessed plate brings back, the sample on CS, Cptotal, Cb at its code, Cx, the OTA's DC gain and the capacitance of the input node. A plate that leaves the output bus keeps its charge to ground and brings it onto the input node at the next swap, so Cg is a gain per access that Cx cancels, while Cptotal is a loss that Cb cancels. N_eff is taken the way the column bench takes it, the read over the first integration, bright minus dark.

For the SNR, 200000 frames (fixed seed) look at a dim line of a push-broom scene, 2500 electrons a look at 15 uV per electron, which is 37.5 mV with 0.75 mV rms of photon noise. Every integration and the read add the noise bench's reset, transfer and flush terms. snr_gain_db is the read's SNR over that of the first integration. The ideal gain is 10 log10(16) = 12.04 dB, and the read's own circuit noise takes about 0.13 dB of it.

`benches/model.py` runs the blocks at the corner: the array's AC run of the column bench (Cptotal, the Cb LSB, Cx), an AC run with one cell accessed (CH), the loop deck (OTA gain), the noise deck with its island, and the integrator's own run of two accesses and a read (the settle bench's deck at half its swing). That last run gives what each plate brings back at a swap, its effective capacitance to ground, which is larger than the plate's switches-off capacitance because the output switch leaves part of its channel charge on the plate. The bench writes `model_parameters.txt` into its run folder, takes the code nearest Cptotal, which is where the trim search aims, and runs the model from that file. The column bench runs the same model at its own trim code and prints neff_model and neff_gap.

| figure (model, CI run of b2ddde8) | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Cptotal (LSB), limits 13 to 114 | 16.40 | 15.01 | 14.99 | 18.07 |
| Cb code nearest Cptotal | 16 | 15 | 15 | 18 |
| Plate capacitance to ground, top / bottom, from the integrator run (fF) | 18.0 / 18.6 | 29.3 / 26.7 | 18.1 / 18.7 | 18.6 / 19.4 |
| N_eff at that code (stages), stretch 15.6 | 15.87 | 18.64 | 15.51 | 16.93 |
| N_eff at the column's trim code (stages) | 15.87 | 19.53 | 16.21 | 16.55 |
| Column's N_eff (stages, transistors) | 16.24 | 16.11 | 16.31 | 16.41 |
| SNR gain at 16 stages (dB), limit 11.6 | 11.93 | 11.95 | 11.92 | 11.92 |
| Noise of one integration (uV) | 708.4 | 618.2 | 728.6 | 838.2 |

The model meets the specification's agreement within 0.3 stages at slow_hot and fast_hot (0.11 and 0.14) and misses it at typ (0.36). The three ways of taking the plates' capacitance that were tried are in the design notes. The column keeps 1.002 to 1.006 of its sum at each access below 400 mV, more than the blocks run alone keep, and the integrator run comes closest. Its slow_cold figures are wrong: the deck's bench switches that reset the input buses (L = 0.13 um) barely conduct at VCM there, so the first access falls short and the bench reads the shortfall as plate charge. The SNR gain holds at every corner, since photon and circuit noise both add in power over the 16 looks and the read adds one more integration's circuit noise.

## Sequencer flow

`flow/run.sh` runs the stock ORFS flow on `rtl/tdi_ctrl.sv` for ihp-sg13g2 up to the finished, filled layout (the flow's LVS step fails as installed and is not run), with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the platform and a 5 % derate in `flow/constraint.sdc`. It then reads the routing violations and the worst setup and hold slack from the final database, one corner at a time. In the CI run of b2ddde8 the router left no violation, the worst setup slack was 4.70 ns (slow corner; 4.88 ns fast) and the worst hold slack 0.133 ns (fast corner; 0.384 ns slow). The worst setup path is phi2's 5 ns limit into its sampling register (`phi2_q`), as the flow's finish report shows. The flow takes about 5 minutes on two threads.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | in | pixel, common mode 0.4 to 0.8 V, up to 150 mV differential |
| ibias | in | 10 uA into the column |
| clk | in | 32 MHz, eight cycles a slot, logic level; it reaches only the sequencer |
| phi1, phi1e, phi2 | in | non-overlapping phases, which the column benches drive with 0.5 ns edges through 100 Ohm |
| rst_n, test, load, code_in[6:0] | in | reset, test mode, direct code load |
| vcmtest | in | comparison level for the trim, one fixed level, 304.3 mV above vcm (see above) |
| outp, outn | out | integrator outputs |
| vcm | out | VDD/2, sense only |
| code[6:0], done | out | Cb code, end of search |
| line_start, read_valid | out | slot 0 of a line, complete read |

## Files

| path | contents |
|---|---|
| xschem/ | leaf cells: ota, bias, sampler, hold_cell, cb_bank, comparator, driver (one driver a control line) |
| spice/hold_array.spice | 17 hold cells on the buses (the schematic that the drawn array is checked against) |
| layout/ | the Magic script that draws the hold array, the script that merges the fingers of its extracted netlist, and the script of its pictures |
| spice/tdi_column.spice | column top, with the sequencer through d_cosim |
| rtl/tdi_ctrl.sv | sequencer and trim search |
| flow/ | the stock ORFS flow of the sequencer on ihp-sg13g2 (configuration, SDC, run script, slack and violation readers) |
| benches/ | column, trim, memory and power (column.py), the model bench (model.py), loop, settle, noise, comparator, array and Cb-bit decks, measurement code, crossed corners, the datasheet's plots |
| model/ | Python model of errors and noise: charge recursion, effective stages, SNR over frames, parameter file |
| signoff/ | sign-off configurations of the column and of the drawn array, locked limits, open items |
| doc/ | datasheet with its plots, design review and design notes |

## Commands

The column at typical, and a plot of its TDI frame (`doc/tdi_frame.png`, matplotlib is installed when missing):

    make frame

The plots of `doc/datasheet.md` from the folder of a whole sign-off run:

    make datasheet-plots RUN=build/signoff/tdi_column

Pictures of the drawn array (`doc/hold_array.png`, `doc/hold_cell_layout.png`, needs KLayout), the trial-memory bench at the three other corners, and the short bench of every block at the crossed corners, outside CI:

    make pictures
    make memory-corners
    make crossed

The test command, which CI runs:

    make test

It builds the netlists, the sequencer, the hold-array layout and its merged netlist from source, runs the unit tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. The project needs `signoff`, the sign-off command installed on these machines, besides ngspice, xschem, Icarus Verilog and Magic. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.
