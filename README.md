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

Figures from one `.ci/run` (`make test`, whole `signoff run`) on a clean clone of commit 6cd2065 on 2026-12-20, which ended SIGNOFF FAIL after 113 minutes on 8 cores: tdi_typ and trial_memory failed without a row in `signoff/pending`, and output_cm stood there although it was met. The commits after it list those three correctly, cut the column's scene from 20 to 18 lines (the reads that N_eff and the TDI error use are unchanged, so are their figures) and let the noise bench converge on the drawn array. The column and its benches run on the extracted hold array (`extracted`); the OTA, bias, sampler, Cb bank, comparator and drivers are schematics. Every miss stands in `signoff/pending` with its reason.

| row | limit | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Effective stages after trim, column (stages) | >= 15.2 | 16.17 | 16.06 | 15.93 | 16.39 |
| Trim code against Cptotal, column (LSB) | <= 2 | 4.21 (missed) | 6.63 (missed) | 5.65 (missed) | 3.50 (missed) |
| Largest TDI read error of a moving scene (% FS) | <= 5 | 5.41 (missed) | 5.51 (missed) | 6.42 (missed) | 4.55 |
| OTA DC gain, transfer configuration (dB) | >= 66 | 73.1 | 75.0 | 70.2 | 71.1 |
| OTA gain at +-300 mV differential output (dB, own row) | >= 66 | 72.5 | 73.7 | 69.8 | 69.8 |
| Differential loop phase margin (deg) | >= 55 | 89.0 | 89.7 | 87.9 | 87.6 |
| CMFB loop phase margin (deg) | >= 55 | 132.6 | 125.9 | 126.0 | 128.3 |
| Settling of a 600 mV step to 0.1 %, OTA with the extracted array (ns) | <= 100 | 76.0 | 93.5 | 90.0 | 63.5 |
| Output common mode at the in-range trial reads (mV, own row) | <= 7 | 1.7 | 3.2 | 4.6 | 6.1 |
| Input-bus common mode at phi2 ends (mV, own row) | <= 30 | 111.6 (missed) | 84.6 (missed) | 125.6 (missed) | 138.5 (missed) |
| Column power, two lines of TDI (mW) | <= 0.6 | 0.397 | | | |
| Input-referred noise per integration, from .noise (uV) | <= 500 | no value in CI; 749 in a scratch run (missed) | | | |
| Trim code against Cptotal, 8 mismatch samples at typ (LSB) | <= 2 | 4.0 to 4.3 (missed) | | | |
| Trial memory, read after an over-range trial (LSB, own row) | <= 0.25 | no value (missed) | | | |
| Logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | |

The trim codes were 21, 22, 21 and 22 against Cptotal of 16.8, 15.4, 15.4 and 18.5 LSB (typ, slow_cold, slow_hot, fast_hot). Cx came out at 23.4 fF, about 4 LSB more than the plates' effective capacitance, so the search aims 4 LSB high, and all 8 mismatch samples land at code 21. The over-trim keeps N_eff above 16, while the reads stay 4.5 to 6.4 % below their ideal sums because the net feedback capacitance CH + Cx costs that much gain. The noise bench printed no value in CI, since its phi1 operating point did not converge on the drawn array. The memory run stopped on an Icarus time reversal in a clear slot.

From the AC run of the extracted array at typical, Cptotal is 17.9 fF (16.8 LSB of 1.066 fF), each plate has 15.7 fF to the rest with its switches off, and Cx is 23.4 fF. The trim's VCMTEST is then 286.6 mV above vcm.

The column runs one ngspice thread. In that CI run a whole column run (trim and 20-line scene, 490 slots) took 93 to 108 minutes, a trim sample 33 to 36 minutes and the power run 11 minutes.

## Hold array

The 17 hold cells are drawn by one Magic script, `layout/hold_array.tcl`, with the kit's device generators for the transistors and the MIM layers painted in place. Each cell is 30.4 um tall and 71 um wide, and the array with its dummies covers 0.041 mm2. Its two holding capacitors sit side by side about a central channel that carries the four buses on Metal4 in the mirror order outp, inn, inp, outn. The input buses stand 3.6 um apart and each output bus 3.0 um outside its neighbour, and the input-switch drains drop to their track in Metal4, away from the Metal3 gate wires, which keeps the bus node small. The switches of each capacitor form a row below it. A bus terminal drops from the row to its track below, while the plates rise to theirs above, so no bus wire runs beside a plate wire. Nothing is wired under the MIM bottom plates, and a row of dummy capacitors, both plates on vss, closes each end.

![the drawn hold array, turned on its side](doc/hold_array.png)

![two hold cells](doc/hold_cell_layout.png)

`signoff/hold_array.toml` checks the array alone: DRC with the kit's KLayout deck, LVS against `spice/hold_array.spice` and the hold cell, and the array's Cptotal from the extracted netlist (17.9 fF at typical in the run of `signoff run signoff/hold_array.toml` on commit 6cd2065). A planted slip in the script, the nMOS of a swapped-access output switch drawn onto the wrong plate, must fail LVS. The column configuration takes the extracted array in every run.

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

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | in | pixel, common mode 0.4 to 0.8 V, up to 150 mV differential |
| ibias | in | 10 uA into the column |
| clk | in | 32 MHz, eight cycles a slot, logic level; it reaches only the sequencer |
| phi1, phi1e, phi2 | in | non-overlapping phases |
| rst_n, test, load, code_in[6:0] | in | reset, test mode, direct code load |
| vcmtest | in | comparison level for the trim, about 304 mV above vcm (see above) |
| outp, outn | out | integrator outputs |
| vcm | out | VDD/2, sense only |
| code[6:0], done | out | Cb code, end of search |
| line_start, read_valid | out | slot 0 of a line, complete read |

## Files

| path | contents |
|---|---|
| xschem/ | leaf cells: ota, bias, sampler, hold_cell, cb_bank, comparator, driver (one driver a control line) |
| spice/hold_array.spice | 17 hold cells on the buses (the schematic that the drawn array is checked against) |
| layout/ | the Magic script that draws the hold array, and the script of its pictures |
| spice/tdi_column.spice | column top, with the sequencer through d_cosim |
| rtl/tdi_ctrl.sv | sequencer and trim search |
| benches/ | column, trim, memory and power (column.py), loop, settle, noise, comparator and array decks, measurement code, crossed corners |
| signoff/ | sign-off configurations of the column and of the drawn array, locked limits, open items |
| doc/ | design review and design notes |

## Commands

The column at typical, and a plot of its TDI frame (`doc/tdi_frame.png`, needs matplotlib):

    make frame

Pictures of the drawn array (`doc/hold_array.png`, `doc/hold_cell_layout.png`, needs KLayout), and the short bench of every block at the crossed corners, outside CI:

    make pictures
    make crossed

The test command, which CI runs:

    make test

It builds the netlists, the sequencer and the hold-array layout from source, runs the unit tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. The project needs `signoff`, the sign-off command installed on these machines, besides ngspice, xschem, Icarus Verilog and Magic. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.
