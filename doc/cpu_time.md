# CPU time

Every ngspice run is single-threaded, and `signoff run` starts as many runs at once as the machine has cores. The times below come from the CI run of commit 78fb801 on 2026-12-21 (`bash .ci/run` in a fresh clone on the 8-core development machine, with nothing else running). The whole CI run took 118 minutes of wall time, of which `signoff run signoff/adc.toml` took about 104 minutes and `signoff run signoff/stage_full.toml` 12 minutes. Each time is the wall time of one run while eight runs shared the cores, so it is close to the CPU time of that run; the runs add up to about 815 minutes.

| Bench | Circuit | Simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| convert | whole macro, stage_full extracted | 2.7 us | 35.5 min | | |
| ramp | the same | 5.0 us | 69.6 min | 74.9 min | 64.0 min |
| wake, per CMFB start | the same | 2.4 us | 27.0 and 26.8 min | 30.1 and 30.6 min | 28.7 and 28.5 min |
| residue | stages 1 and 2 extracted, stage 3, clkgen, bias | 2.2 us | 10.7 min | 10.6 min | 10.7 min |
| residue, each of ten mismatch samples | the same | 2.2 us | 9.8 to 10.5 min | | |
| residue of stage_full's own configuration | the same | 2.2 us | 11.3 min | 11.6 min | 11.0 min |
| powerdown, at 85 C | whole macro, EN low | 1.0 us | 2.5 min | 2.4 min | 2.7 min |
| clkgen | clkgen into two extracted stage_full and four stage_scaled | | 8.2 min | 8.6 min | 8.0 min |
| comparator, and each of ten samples | stage_full extracted, both comparators with the decode | | 13.7 to 15.6 min | 15.2 min | 13.5 min |
| loop | two MDACs, transient and AC | 1.1 us | 0.9 min | 1.2 min | 1.0 min |
| bias, modelcheck (nine runs), logic | block, operating points, RTL | | under 1 min each | | |
| planted faults ota_cascode_wide and layout_cf_to_cs | loop at every corner, LVS | | 1.5 min and 0.4 min | | |

Against the CI run of commit 6e85780 (73.4 minutes), the comparator bench grew from about 26 to 195 run-minutes, because it now simulates the extracted stage_full instead of one comparator with typed wire loads, and clkgen from 14 to 25. The whole-macro runs took 20 to 30 % longer than in that run (ramp at ss_cold 74.9 against 61.5 minutes, wake at ff_hot 28.7 against 22.1), with the drawn stage_full's new wiring and the high_po vbcn leg, and the cause of that rise is not measured. The ramp at ss_cold, the longest run, starts first and ends after 75 minutes, and the comparator and clkgen runs fill the cores behind it, so the wall time of 118 minutes sits just under two hours; the comparator bench must get cheaper before the model bench and the logic as gates are added.

The whole macro now runs at 11 to 15 CPU minutes per simulated microsecond (convert 13.1, ramp 12.8 to 15.0, wake 11.2 to 12.8), against 6.7 to 7.1 in the first cut. Gear integration, which the fixture sets because trapezoidal steps of 0.5 ns let a wake flop flip at a clock edge (design notes, whole converter, note 7), costs about 25 %, measured on a 750 ns residue run of one mismatch sample (1.45 against 1.93 CPU minutes). The extracted stage_full brings its coupling capacitors and one device instance for each finger into each of its two instances, and costs most of the rest.

## What would cut it

Most of the whole-macro time goes into short steps around clock and comparator edges. In the CI run of commit cc24205, ngspice took 21,324 time points for the 2.7 us of the convert run at tt, and only 4,630 of them (22 %) ran at the 0.5 ns ceiling that the print step sets, although they covered 86 % of the simulated time. The ramp (18 to 21 %), wake (25 %) and residue runs (48 %) show the same split. A higher ceiling can therefore save at most about a tenth of the points in a whole-macro run. The same convert and wake decks with a 1 ns print step, run at tt on commit 1400617 (`signoff sim` of a copy of both decks), gave the same figures (0.649 LSB, 1.733 mW, wake 0.900 us) with 11 to 12 % fewer points (19,000 and 14,959 against 21,324 and 17,038). They ran beside six other simulations and took 42 and 33 minutes, so the saving in CPU time was not measured, and the step was left at 0.5 ns.

| Change | Effect, measured or expected |
|---|---|
| Gear integration only around the wake sequence, or a 0.25 ns step ceiling only in the clock generator's flops, instead of Gear everywhere | up to the 25 % that Gear costs; ngspice sets the method for the whole circuit, so this needs the flop fixed rather than the integrator |
| A 1 ns print step | 11 to 12 % fewer time points in convert and wake at tt with the same figures; the wake flop's behaviour at the larger step across the mismatch run is not checked |
| reltol 2e-3 instead of 1e-3 | 14 % less on an 800 ns window in the first cut; the residue rows keep too little margin at ff_hot for a looser tolerance |
| The ramp run split in two runs of 20 conversions, each from its own wake | halves the longest run and so the wall time on 8 cores; the locked ramp row names one bench, so it cannot be split without a second bench that the row does not read |
| A reduced extraction of stage_full | signoff's extraction keeps every coupling capacitance and one device per finger (396 device instances against 195 devices in LVS); a smaller netlist would have to come from a drawing with fewer fingers, which the matching of the input pair and the switches does not allow |
