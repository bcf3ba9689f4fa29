# CPU time

Every ngspice run is single-threaded, and `signoff run` starts as many runs at once as the machine has cores. The times below come from the CI run of commit cc24205 on 2026-12-21 (`bash .ci/run` in a fresh clone on the 8-core development machine). The whole CI run took 76.5 minutes of wall time and 548 CPU minutes, of which `signoff run signoff/adc.toml` took 67 minutes and `signoff run signoff/stage_full.toml` 8.5 minutes. Each time is the wall time of one run while eight runs shared the cores, so it is close to the CPU time of that run.

| Bench | Circuit | Simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| convert | whole macro, stage_full extracted | 2.7 us | 31.7 min | | |
| ramp | the same | 5.0 us | 62.0 min | 67.0 min | 56.5 min |
| wake, per CMFB start | the same | 2.4 us | 25.1 and 24.6 min | 27.3 and 29.2 min | 22.9 and 22.4 min |
| residue | stages 1 and 2 extracted, stage 3, clkgen, bias | 2.2 us | 9.0 min | 8.1 min | 7.9 min |
| residue, each of ten mismatch samples | the same | 2.2 us | 7.9 to 9.5 min | | |
| powerdown, at 85 C | whole macro, EN low | 1.0 us | 2.1 min | 2.3 min | 2.2 min |
| clkgen | clkgen into the switch loads of six stages | | 4.7 min | 4.6 min | 4.5 min |
| comparator, and each of ten samples | one comparator with its decode | | 1.4 to 1.8 min | 1.4 min | 1.4 min |
| loop | two MDACs, transient and AC | 1.1 us | 0.8 min | 1.0 min | 0.8 min |
| bias, modelcheck (nine runs), logic | block, operating points, RTL | | under 1 min each | | |
| planted fault ota_cascode_wide | loop at every corner | | under 1 min each | | |

The whole macro now runs at about 12 CPU minutes per simulated microsecond (convert 11.7, ramp 11.3 to 13.4), against 6.7 to 7.1 in the first cut. Two changes of this tree cost it. Gear integration, which the fixture sets because trapezoidal steps of 0.5 ns let a wake flop flip at a clock edge (design notes, whole converter, note 7), costs about 25 %, measured on a 750 ns residue run of one mismatch sample (1.45 against 1.93 CPU minutes). The extracted stage_full brings 969 capacitors and 366 device instances, one for each finger, into each of its two instances, and costs the rest. The models configuration adds up to about 530 CPU minutes, ramp 186, wake 151, residue and its mismatch run 114, convert 32, the block benches 40 and the rest 10. On 8 cores the longest single run, a ramp of 67 minutes, sets the wall time. On 2 cores the same work would take about 270 minutes, well over the 120 minutes that CI allows, so the rate must come down before the model bench and the logic as gates are added.

## What would cut it

| Change | Effect, measured or expected |
|---|---|
| Gear integration only around the wake sequence, or a 0.25 ns step ceiling only in the clock generator's flops, instead of Gear everywhere | up to the 25 % that Gear costs; not measured |
| A reduced extraction of stage_full, with the coupling capacitors under a threshold merged to ground | fewer nodes in each instance; must be checked against the residue rows, which keep only 0.07 mV of margin at ff_hot |
| The ramp run split in two runs of 20 conversions, each from its own wake | halves the longest run and so the wall time on 8 cores, at about 10 % more CPU for the second wake |
| A 1 ns print step, so that ngspice's step ceiling rises from 0.5 to 1 ns | 13 % less on an 800 ns whole-macro window in the first cut; the flop glitch must be checked again |
| reltol 2e-3 instead of 1e-3 | 14 % less on the same window in the first cut; the residue accuracy must be checked again |
