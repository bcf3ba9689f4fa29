# Recorded runs

These runs were made once outside the sign-off rows, or break a row's figure down. Each table names the command and the tree that made it. The crossings and the trim-code sweep have their own pages, `doc/crossings.md` and `doc/trim_sweep.md`.

## Power-down current by block

The power-down bench feeds each block's supplies and references through its own zero-volt source, so every run of it prints one current per block and pin (`i_vdda_xstage1` and so on) beside the row's figure. The table sums them by block at ff_hot and 85 C, the worst corner. The first column is the first-cut circuit with the new logic clock (commit 8b1251d), the second adds the hvt reset and buffer PMOS of the comparators (commit 57e3b3e), both on the schematic stage_full with the clkgen of the first cut (`signoff sim signoff/adc.toml powerdown --corner ff_hot`). The third column is the CI run named in the README, with the new clkgen and the extracted stage_full.

| Block | Before (uA) | hvt comparator PMOS (uA) | CI run (uA) |
|---|---|---|---|
| flash2, three comparators | 0.771 | 0.245 | 0.245 |
| each of stages 1 to 6, two comparators each | 0.514 | 0.164 | 0.164 |
| clkgen | 0.501 | 0.501 | 0.481 |
| output buffers, bias, logic | 0.003 | 0.003 | 0.003 |
| Whole macro, every pin | 4.361 | 1.733 | 1.712 |

Each comparator drew 0.257 uA before the change and 82 nA after it. In power-down its clock stays high, so the latch sits in its evaluate state with its reset PMOS, one latch PMOS and one output-buffer PMOS off across the supply. The remaining 82 nA is mostly the standard-Vt latch PMOS, which sets the decision speed and was left alone.

## Residue error across the mismatch run

Residue bench at tt, ten samples unless stated, error in mV. Offset and gain come from a fit of each sample's sixteen signed errors to offset, gain times residue and a step at the decision, with the gain given at 0.5 V of residue.

| Sample | First cut, seed 1 | Offset | Gain at 0.5 V | NMOS auto-zero, seed 1 | NMOS auto-zero, seed 7 | Extracted stage_full, seed 1 | Extracted, cascodes at L 0.75, seed 1 | Refresh caps 7 x 7, seed 1 |
|---|---|---|---|---|---|---|---|---|
| 1 | 1.272 | +0.71 | -0.64 | 0.735 | 0.732 | 1.363 | 1.152 | 1.522 |
| 2 | 1.096 | +0.03 | -0.69 | 0.720 | 0.636 | 1.483 | 1.301 | 1.293 |
| 3 | 1.426 | +0.21 | -1.07 | no figure | 0.793 | 1.353 | 1.152 | 1.342 |
| 4 | 0.483 | +0.23 | -0.47 | 0.598 | 0.719 | 1.352 | 1.133 | 1.293 |
| 5 | 1.161 | -0.01 | -0.74 | 0.685 | | 1.391 | 1.168 | 1.581 |
| 6 | 1.352 | -0.63 | -0.65 | 0.675 | | 1.282 | 1.055 | 1.141 |
| 7 | 0.960 | +0.51 | -0.61 | 0.725 | | 1.475 | 1.235 | 1.192 |
| 8 | no figure | | | 0.594 | | 1.357 | 1.217 | 1.315 |
| 9 | 0.674 | 0.00 | -0.56 | 0.670 | | 1.321 | 1.156 | 1.164 |
| 10 | 0.798 | +0.25 | -0.72 | 0.727 | | 1.396 | 1.315 | 1.330 |
| Mean plus three sigma | 1.99 | | | 0.84 | 0.91 | 1.57 | 1.43 | 1.75 |

The first three result columns are on the schematic stage_full with trapezoidal integration (`signoff sim signoff/adc.toml residue --corner tt --samples 10`, and `--samples 4 --seed 7`). A sample with no figure lost a phase cycle to the trapezoidal ringing of a wake flop (design notes, whole converter, note 7). The column of the extracted stage_full is the residue_mismatch row of the CI run of commit cc24205, with Gear integration and both stage_full instances extracted, and the same command on commit 3f41e10 gave the same first four samples. The NMOS auto-zero switches bring the spread down to a sigma of 0.05 to 0.06 mV, and the mean plus three sigma is under 1.4 mV on the schematic. The extracted cell adds about 0.7 mV to every sample (1.33 mV at tt without mismatch), so the mean plus three sigma there is 1.57 mV, under the 2 mV row but not under 1.4 mV. The last column is the residue_mismatch row of the CI run of commit 6e85780, after ota_full's NMOS cascodes went to L 0.75 (design notes, whole converter, note 9). The higher loop gain takes about 0.15 mV off every sample, and the mean plus three sigma is 1.43 mV (mean 1.188 mV, sigma 0.079 mV), still just over 1.4 mV. The column of the larger refresh capacitors is the residue_mismatch row of the CI run of commit 78fb801, with the decode row moved, the high_po vbcn leg and ota_full's refresh capacitors at 7 x 7 um (design notes, OTAs, note 12): mean 1.317 mV, sigma 0.143 mV, mean plus three sigma 1.75 mV. The unfinished CI run of f248e5a, without the larger refresh capacitors, gave 1.185 to 1.643 mV (mean 1.349 mV, mean plus three sigma 1.72 mV), and its samples' output common mode during amplification ran from 894 to 959 mV.

## EN pulse

`make en-pulse` (`signoff sim signoff/records.toml en_pulse`) runs the whole macro with EN rising inside the synchroniser's setup window, EN low for 30 ns across a CLK falling edge at 1.33 us, and the input stepped from the centre of code 200 to the centre of code 60 20 ns before the pulse, so that a sample from before the pulse marked valid after it would read wrong. The run was made on the tree of commit c1a5bf0, with both stage_full instances extracted from the drawn cell, Gear integration and the vbcn leg on its high_po resistor. The earlier run on commit 8bb10c4, with the schematic stage_full and trapezoidal integration, gave the same counts and times.

| Corner | Valid codes before the pulse | Valid codes after | Wrong valid codes | End of pulse to first correct code |
|---|---|---|---|---|
| tt | 3 | 4 | 0 | 0.841 us |
| ss_cold | 3 | 4 | 0 | 0.841 us |
| ff_hot | 3 | 4 | 0 | 0.841 us |

## Model parameter check

The modelcheck row runs in every CI run. It lists every MOS size, per finger, of the listed cells (the extracted stage_full among them), the hand-written netlists and the kit cells they use, and runs an operating point of all of them through signoff's model header with ngspice's parameter check on, at -40, 27 and 85 C at each corner. On the first-cut clkgen it found one size, the hvt PMOS of W 0.42 um and L 0.5 um in dlygate4sd3, fatal at ss at all three temperatures (`signoff sim signoff/adc.toml modelcheck --corner ss_cold`, commit 8b1251d). On commit 3f41e10 it finds none of 45 sizes at any corner and temperature.
