# CPU time

Every ngspice run is single-threaded, and `signoff run` starts as many runs at once as the machine has cores. `make check` runs `signoff/stage_full.toml` on two cores beside `signoff/adc.toml`, so that its three residue runs fill the cores that adc.toml leaves idle behind its ramps. The times below come from the CI run of commit 0a86dd0 on 2026-12-22 (`bash .ci/run` in a fresh clone with an empty HOME on the 8-core development machine, with nothing else running). The whole CI run took 39.7 minutes of wall time (2,384 s). Its spec check of adc.toml took 39.1 minutes, and stage_full.toml's 13.0 minutes beside it. Each time in the table is the wall time of one run, from the writing of its deck to the end of its log, while eight to ten runs shared the cores. The 54 ngspice runs add up to 330 run-minutes, and the model check, the reset test and the layout checks take under a minute each.

| Bench | Circuit | Simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ramp | whole macro, stage_full extracted | 5.0 us | 34.4 min | 36.7 min | 32.1 min |
| wake, per CMFB start | the same | 2.4 us | 16.2 and 16.4 min | 17.3 and 17.8 min | 12.3 and 12.0 min |
| convert | the same | 2.7 us | 19.6 min | | |
| residue | stages 1 and 2 extracted, stage 3, clkgen, bias | 2.2 us | 4.5 min | 4.4 min | 4.3 min |
| residue, each of ten mismatch samples | the same | 2.2 us | 4.4 to 4.6 min | | |
| residue of stage_full's own configuration | the same, with the testbench's kit cells extracted | 2.2 us | 6.9 min | 6.9 min | 5.8 min |
| comparator, and each of ten samples | stage_full extracted, both comparators with the decode | 9.5 us | 1.6 to 1.7 min | 1.7 min | 1.5 min |
| clkgen | clkgen into two extracted stage_full and four stage_scaled | 0.76 us | 3.4 min | 3.6 min | 3.3 min |
| powerdown, at 85 C | whole macro, EN low | 1.0 us | 1.1 min | 1.1 min | 1.2 min |
| loop | two MDACs, transient and AC | 1.1 us | 0.3 min | 0.4 min | 0.3 min |
| planted fault ota_cascode_wide | loop at every corner | | 0.4 min | 0.4 min | 0.4 min |
| bias, modelcheck (nine runs), logic, layout checks | block, operating points, RTL, layout | | under 1 min each | | |

The ramp at ss_cold is the longest run and sets the floor of the wall time. The ramps and wakes start first, and the residue, comparator and clkgen runs fill the cores behind them.

## Against the last landing

The CI run of commit 78fb801 took 118 minutes on the 8-core machine that ran that landing's CI, and its runs added up to about 815 run-minutes. The benches that did not change ran 2.0 to 2.4 times faster in this run (ramp 34.4 against 69.6 minutes at tt, residue 4.5 against 10.7, clkgen 3.4 against 8.2, convert 19.6 against 35.5), so most of the difference is the machine. The cuts of this tree are measured as ratios on one machine below. The comparator bench now takes 0.46 of its former CPU time, and no other bench changed its cost. On a machine like the one of the 78fb801 run the same tree would therefore take about 710 run-minutes and, with stage_full's configuration running beside adc.toml, about 95 to 100 minutes of wall time. That is an estimate from the ratios, not a run.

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

## Residue and wake benches

The residue and wake decks now save clkgen's preset and print its length in CLK cycles, the residue deck's body moved to a file that the residue decks of both configurations include, and the wake deck takes its EN time from a parameter whose default gives the former edge. None of this changes what is simulated apart from the saved node. The figures of this CI run equal those of the CI run of 78fb801: residue 1.238, 1.142 and 1.830 mV at tt, ss_cold and ff_hot, the ten samples 1.522, 1.293, 1.342, 1.293, 1.581, 1.141, 1.192, 1.315, 1.164 and 1.330 mV, wake 0.900 us at every corner and CMFB start, ramp 0 LSB, convert 0.649 LSB, and every preset three cycles.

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
