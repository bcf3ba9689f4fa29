# CPU time

Every ngspice run is single-threaded, and `signoff run` starts as many runs at once as the machine has cores. `make check` runs `signoff/stage_full.toml` on two cores beside `signoff/adc.toml`, so that its three residue runs fill the cores that adc.toml leaves idle behind its ramps. The times below come from the CI run of commit 6982d98 on 2026-12-22 (`bash .ci/run` in a fresh clone with an empty HOME on the 8-core development machine, with nothing else running). The whole CI run took 59.6 minutes of wall time. Its spec check of adc.toml took 54.5 minutes (3,269 s), the planted faults 4.8 minutes (290 s) after it, and stage_full.toml's configuration 16.5 minutes beside them. Each time in the table is the wall time of one run, from the writing of its deck to the end of its log, while eight to eleven runs shared the cores. The runs add up to 460 run-minutes, 434 of them before the model (the model bench, the logic bench, the flow and the faults that rerun them take the other 27).

| Bench | Circuit | Simulated | tt | ss_cold | ff_hot | Budget a run |
|---|---|---|---|---|---|---|
| ramp | whole macro, stage_full extracted | 5.0 us | 45.3 min | 48.6 min | 42.6 min | 50 |
| wake, per CMFB start | the same | 2.4 us | 21.5 and 21.1 min | 23.6 and 23.1 min | 17.0 and 16.8 min | 19 |
| convert, logic as gates | the same | 2.7 us | 23.4 min | | | 35 |
| residue | stages 1 and 2 extracted, stage 3, clkgen, bias | 2.2 us | 6.8 min | 7.2 min | 6.7 min | 7 |
| residue, each of ten mismatch samples | the same | 2.2 us | 5.4 to 6.0 min | | | 7 |
| residue of stage_full's own configuration | the same, with the testbench's kit cells extracted | 2.2 us | 7.7 min | 7.9 min | 8.2 min | 7 |
| comparator, and each of ten samples | stage_full extracted, both comparators with the decode | 9.5 us | 1.8 min, samples 1.9 to 2.3 | 1.9 min | 1.7 min | 3 |
| clkgen | clkgen into two extracted stage_full and four stage_scaled | 0.76 us | 4.3 min | 4.3 min | 4.3 min | 5 |
| powerdown at 85 C, logic as gates | whole macro, EN low | 1.0 us | 2.2 min | 2.4 min | 2.4 min | |
| loop | two MDACs, transient and AC | 1.1 us | 0.5 min | 0.5 min | 0.5 min | |
| model, block runs and Icarus | stage one, comparators, flash, ota_full's .noise | | 6.2 min | 6.1 min | 5.9 min | 12 CPU minutes |
| flow | the logic through OpenROAD, two corners | | 1.5 min | | | 10 with the logic bench |
| bias, modelcheck (nine runs), logic bench, layout checks | block, operating points, RTL, layout | | under 0.2 min each | | | |
| fault ota_cascode_wide | loop at every corner | | 0.5 min | 0.5 min | 0.5 min | |
| fault ota_cascode_short | model bench at every corner | | 2.2 min | 2.4 min | 2.5 min | |
| faults logic_stage_delay, layout_cf_to_cs | logic bench, LVS | | 0.1 min each | | | |

The budget column is that of the plan's CPU budget (Verification), in run-minutes. The wakes at tt and ss_cold, the residue at ss_cold and stage_full's own residue runs are over their budget a run by 0.2 to 4.6 minutes, while the total before the model, 434 run-minutes, is under its 480. The ramp at ss_cold is the longest run and sets the floor of the wall time. The ramps, wakes and convert start first, and the residue, model, clkgen and comparator runs fill the cores behind them. The cores were full from the second minute to the 53rd, so the wall time follows the sum of the runs and not only the longest one.

Contention makes up much of each run-minute. On the same machine with nothing else running, the residue at tt took 271 CPU seconds (4.5 minutes, `signoff sim signoff/adc.toml residue --corner tt --samples 0` on bef5f0b), against 6.8 minutes in the CI run.

## Model bench

The model bench runs its four block runs at once when the machine has idle cores, and one after another beside a full sign-off run. On an idle machine its run at tt took 254 CPU seconds and 112 s of wall time (`/usr/bin/time signoff sim signoff/adc.toml model --corner tt --samples 0` on bef5f0b). Its block runs took 1.2 minutes for stage one at codes 0 to 7, 1.6 for the comparators, 0.8 for the flash and 0.4 for the .noise run, 4.0 CPU minutes against the 12 of the budget. The Icarus model and the fits take the rest.

## Logic as gates

The convert and powerdown benches run the logic as its Yosys netlist on the kit's cells. Each was run one at a time on the same tree with d_cosim and with gates, while three to seven other runs shared the machine (`/usr/bin/time` around `signoff sim`, user seconds).

| Run | d_cosim | Gates |
|---|---|---|
| convert at tt | 988 s | 814 s |
| powerdown, each corner at 85 C | 85 to 92 s | 127 to 131 s |

The gates do not slow the convert run, probably because the Icarus co-simulation forces time points of its own. A powerdown run costs about 7 s more for the gates and about 40 s more for the short steps of its first 4 ns, which keep a comparator latch from resting at its balance point (design notes, whole converter). The gate netlist builds in under a second.

## This landing's CI runs

CI ran four times on this landing, with the same benches apart from the model bench's scheduling. The run of 57ebca4 has the code of 6982d98.

| Commit | Wall time | Spec check | Faults | Model block runs |
|---|---|---|---|---|
| 154d6f3 | 56.3 min | 2,832 s | 525 s | one after another |
| 3443069 | 67.3 min | 3,626 s | 393 s | always at once, which crowded the spec check |
| 6982d98 | 59.6 min | 3,269 s | 290 s | at once only on idle cores |
| 57ebca4 | 65.1 min | 3,575 s | 310 s | at once only on idle cores |

The values.csv of 3443069, 6982d98 and 57ebca4 are identical. The run of 57ebca4 (`bash .ci/run` in a fresh clone, 2026-12-22) took 479 CPU minutes and 490 run-minutes, with the ramp at ss_cold at 51.6 run-minutes, over its budget of 50, the wakes at 18.8 to 21.5 and the ten residue samples at 6.5 to 8.4. The same machine ran the unchanged benches 10 to 25 % slower in this landing's runs than in the CI run of 0a86dd0 (ramp at ss_cold 48.6 against 36.7 minutes, wake at ss_cold 23.6 against 17.8), so the spread between runs of one tree is of the same order as the cuts the plan asks for. The same tree took 59.6 and 65.1 minutes on one machine, and on a machine twice as slow it would take 120 to 130 minutes, over the limit of CI. The cuts that remain are listed at the end.

## Comparator bench

The comparator bench reads each threshold with three rising ramps of 10, 1 and 0.25 mV per strobe, 82 strobes in all, where it used a 5 mV ramp over 200 mV and a 0.25 mV ramp over 10 mV with ten lead-in strobes each (204 strobes). The ramps use a 2 ns step ceiling. The 14 strobes of overdrive steps are unchanged and now take about half of each run (design notes, comparator note 17). The times below are the CPU seconds of one run on the development machine with six to eight other simulations running (`signoff sim signoff/adc.toml comparator --corner tt,ss_cold,ff_hot --samples 0` and `--corner tt --samples 10`, one run at a time, on commits 9baf254 and 82d182b).

| Comparator run | Simulated | tt | ss_cold | ff_hot | each of ten samples at tt |
|---|---|---|---|---|---|
| commit 9baf254 | 21.7 us | 306 s | 370 s | 400 s | 228 to 416 s |
| commit 82d182b | 9.5 us | 124 s | 128 s | 118 s | 121 to 200 s |

The thresholds are identical in all thirteen runs, and so are the offset sigmas over the ten samples (8.347 and 7.600 mV). The decision times agree within 1 ps (0.064 % at most). The thirteen runs of a CI pass took 72 CPU minutes before and 33 after. A tt run of each, one after the other at a load of 5 to 7, took 261 and 109 s.

| Comparator figure | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| offset_high_mv, offset_low_mv | both | -35.625, 24.875 | -37.375, 31.375 | -31.125, 24.125 |
| t_decide10_ns | 9baf254 | 2.140 | 2.740 | 1.828 |
| t_decide10_ns | 82d182b | 2.140 | 2.740 | 1.829 |
| t_latch10_ns | 9baf254 | 1.792 | 2.255 | 1.552 |
| t_latch10_ns | 82d182b | 1.793 | 2.255 | 1.553 |

## Integration method

Gear integration stays at a 0.5 ns step ceiling in every bench that includes the fixture (design notes, whole converter, note 7). The alternatives were run on the residue bench at tt, commit 0940b14, with only the fixture's option line and the step ceiling changed, four at a time beside up to four other runs (`signoff sim` of copies of the residue deck).

| Method and ceiling | Residue at tt | CPU | Verdict |
|---|---|---|---|
| Gear, 0.5 ns (as committed) | 1.238 mV | 418 s | kept |
| Gear, 0.25 ns | 1.239 mV | 412 s | converged at 0.5 ns |
| Gear, 1 ns | 1.393 mV | 410 s | moves the figure, saves 2 % |
| trapezoidal, xmu 0.45, 0.5 ns | 1.245 mV | 299 s | lost the enable in samples 3 and 8 of ten, moved samples 7 and 9 by 0.042 and 0.058 mV |
| trapezoidal, xmu 0.45, 1 ns | no figure, 15 amplifications | 232 s | preset four cycles |
| trapezoidal, xmu 0.45, 0.1 ns | 1.281 mV | 554 s | does not converge towards Gear |
| trapezoidal, xmu 0.45, step held to 0.1 ns across each clock edge, 0.5 ns | 1.260 mV | 345 s | every sample keeps its enable, samples move by up to 0.047 mV |
| the same at 1 ns | 1.259 mV | 276 s | not qualified |
| trapezoidal, chgtol 1e-16, 0.5 and 1 ns | no figure | over 650 s | stopped, slower than Gear |
| Gear, maxord 3 | 1.238 mV | | the same steps as order 2 |
| Gear, trtol 14 | 1.297 mV | | moves the figure |

The trapezoidal residue moves with the pattern of its steps and does not settle as the step shrinks, so no trapezoidal pair can be shown to leave the residue rows where they are, and Gear's own time hardly depends on its ceiling. The 25 to 30 % that Gear costs against the damped trapezoidal rule is therefore not saved.

## What would cut it further

| Change | Effect, measured or expected |
|---|---|
| Kit flops with their junction areas and wiring in the whole-macro runs (the kit's layout, extracted) | would give the flops' floating nodes a real capacitance, which may let a cheaper method keep their state; it also moves clkgen's timing (design notes, whole converter, note 12) and is a design change to be run at every corner |
| A reset of every inner node of the comparators | removes the memory, so the threshold ramps could use fewer strobes and the 1 mV row would get its figure; a circuit and layout change of stage_full |
| The overdrive steps of the comparator bench at a 0.5 ns ceiling | 11 % less CPU in that part, but the crossings moved by up to 12 ps, so it was not adopted |
| The ramp run split in two runs of 20 conversions, each from its own wake | halves the longest run; the locked ramp row names one bench, so it cannot be split without a second bench that the row does not read |
| A reduced extraction of stage_full | signoff's extraction keeps every coupling capacitance and one device per finger (396 device instances against 195 devices in LVS); a smaller netlist would have to come from a drawing with fewer fingers, which the matching of the input pair and the switches does not allow |
| The model bench's comparator block run | the comparator bench already simulates the same comparators at each corner; the model could read its thresholds from a ramp without the overdrive steps, about 0.7 CPU minutes a corner |
| stage_full's own configuration at one core | ten runs share eight cores for its first eight minutes; at one core its three residue runs would still end well before the ramps |
| The wakes at tt and ss_cold, the ss_cold residue and stage_full's own residue over their budget | a cut of how they simulate must leave every figure where it was, shown before and after on one tree |

## CI run of 8687967

The CI run of commit 8687967 on 2026-12-23 took 90.6 minutes of wall time and 673 CPU minutes (`/usr/bin/time bash .ci/run` in a fresh clone with an empty HOME). Its spec check of adc.toml took 4,905 s and the planted faults 505 s after it, while stage_full.toml and signoff/hot_low.toml ran beside it on two cores each (1,419 and 1,423 s of spec check). The CI of that landing took 98.2 minutes. Its runs add up to 679 run-minutes before the model, read from the run folders as in the first table.

| Bench | Runs | 6982d98, a run | 8687967, a run | 8687967, all runs |
|---|---|---|---|---|
| ramp | 3 | 42.6 to 48.6 min | 61.2 to 69.6 min | 195.5 min |
| wake | 6 | 16.8 to 23.6 min | 22.4 to 33.6 min | 174.7 min |
| convert | 1 | 23.4 min | 32.3 min | 32.3 min |
| residue, three corners and ten samples | 13 | 5.4 to 7.2 min | 8.3 to 8.8 min | 110.5 min |
| residue of stage_full's own configuration | 3 | 7.7 to 8.2 min | 11.1 to 13.2 min | 36.4 min |
| residue of hot_low | 3 | | 11.4 to 12.3 min | 35.6 min |
| comparator, three corners and ten samples | 13 | 1.7 to 2.3 min | 4.3 to 4.7 min | 59.2 min |
| clkgen | 3 | 4.3 min | 6.3 to 6.8 min | 19.6 min |
| powerdown, loop, bias | 9 | under 0.2 to 2.4 min | 0.2 to 3.8 min | 14.7 min |

hot_low adds 35.6 run-minutes, 5 % of the whole. The other benches ran the same decks on the same netlists, apart from the bias cell's vbcp diode and the residue testbench's input steps, and took 643 run-minutes against 434, 1.48 times as long. The machine was slower: on 2026-12-23 the comparator run at tt took 224 CPU seconds alone on an idle machine (`/usr/bin/time signoff sim signoff/adc.toml comparator --corner tt --samples 0` on d9e7c7b), against 109 s at a load of 5 to 7 on commit 82d182b, and the residue run at tt took 529 CPU seconds beside `make crossings` at a load of 7 (`signoff sim signoff/adc.toml residue --corner tt --samples 0` on d9e7c7b), against 271 s alone on bef5f0b. Scaled by 1.48, the run of 8687967 would have taken about 61 minutes on the machine of the 6982d98 run, an estimate. On the machine of 2026-12-23 it is over the plan's 70 minutes.

## CI run of 132e150

The CI run of commit 132e150 on 2026-12-23, on the same tree of circuits and benches as 8687967, took 113.7 minutes of wall time and 841 CPU minutes (`/usr/bin/time -v bash .ci/run` in a fresh clone with an empty HOME, nothing else running). Its values.csv holds the same figures as that of 8687967. adc.toml's spec check took 6,107 s and its faults 617 s; stage_full.toml and hot_low.toml took 2,182 and 2,140 s of spec check beside it. The runs add up to 890 run-minutes before the model: ramp 80.6 to 91.8 minutes a run (256.5 in all), wake 24.6 to 49.9 (244.2), convert 52.1, the thirteen residue runs 121.6, stage_full's and hot_low's residue runs 58.0 and 57.1, the comparator 63.6 and clkgen 20.7. The same tree took 90.6 minutes in the morning run of 8687967, so the machine's speed alone moved the wall time by a quarter within a day, and this run ended six minutes inside the 120 minutes of CI. On a machine twice as slow it would take about 230 minutes, so the tree is outside the plan's budget and the cuts under What would cut it further are owed before any run joins CI.

## CI run of 78759a3

The CI run of commit 78759a3 on 2026-12-24 took 57.7 minutes of wall time and 434 CPU minutes (`/usr/bin/time -v bash .ci/run` in a fresh clone with an empty HOME, nothing else running). adc.toml's spec check took 3,186 s and its faults 258 s; stage_full.toml and hot_low.toml took 1,156 and 1,098 s of spec check beside it. Its residue runs simulate 2.3 us in place of 2.2 us, for the seventeenth level, and every OTA carries 22 % more current. The runs add up to 461 run-minutes before the model, inside the plan's 480, and no run exceeds 55.

| Bench | Runs | 132e150, all runs | 78759a3, a run | 78759a3, all runs |
|---|---|---|---|---|
| ramp | 3 | 256.5 min | 41.4 to 47.1 min | 133.4 min |
| wake | 6 | 244.2 min | 14.9 to 24.2 min | 121.6 min |
| convert | 1 | 52.1 min | 23.7 min | 23.7 min |
| residue, three corners and ten samples | 13 | 121.6 min | 5.3 to 6.2 min | 74.8 min |
| residue of stage_full's own configuration | 3 | 58.0 min | 8.4 to 10.8 min | 29.6 min |
| residue of hot_low | 3 | 57.1 min | 8.3 to 10.9 min | 28.8 min |
| comparator, three corners and ten samples | 13 | 63.6 min | 1.7 to 2.0 min | 23.3 min |
| clkgen | 3 | 20.7 min | 4.6 min | 13.8 min |

The two runs differ in their benches only by the residue's seventeenth level and the bias cell, yet the ramp, wake, comparator and clkgen runs, which the change leaves almost as they were, took about half as long, so the machine ran at twice the speed of the afternoon of 2026-12-23. The budget therefore holds at most at the machine's faster speed, and narrowly: the next CI run of the same tree went over it (below), and the cuts under What would cut it further are still owed.

The CI run of commit 13e28a8 on the same day, with the same circuits and benches and a values table identical to that of 78759a3, took 63.3 minutes of wall time, 476 CPU minutes and 496 run-minutes before the model, over the 480 of the budget; adc.toml's spec check took 3,478 s and its faults 304 s. Two runs of one tree an hour apart thus differ by 8 % in run-minutes and fall either side of the budget.
