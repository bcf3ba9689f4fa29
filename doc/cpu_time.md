# CPU time

Every ngspice run is single-threaded, and `signoff run` starts as many runs at once as the machine has cores. The times below come from the CI run of commit 6e85780 on 2026-12-21 (`bash .ci/run` in a fresh clone on the 8-core development machine). The whole CI run took 73.4 minutes of wall time and 528 CPU minutes, of which `signoff run signoff/adc.toml` took 64 minutes and `signoff run signoff/stage_full.toml` 9 minutes. Each time is the wall time of one run while eight runs shared the cores, so it is close to the CPU time of that run.

| Bench | Circuit | Simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| convert | whole macro, stage_full extracted | 2.7 us | 28.7 min | | |
| ramp | the same | 5.0 us | 57.1 min | 61.5 min | 53.3 min |
| wake, per CMFB start | the same | 2.4 us | 23.3 and 23.2 min | 25.3 and 25.4 min | 22.6 and 22.1 min |
| residue | stages 1 and 2 extracted, stage 3, clkgen, bias | 2.2 us | 8.0 min | 7.8 min | 8.2 min |
| residue, each of ten mismatch samples | the same | 2.2 us | 8.1 to 9.3 min | | |
| residue of stage_full's own configuration | the same | 2.2 us | 8 min | 8 min | 7 min |
| powerdown, at 85 C | whole macro, EN low | 1.0 us | 1.9 min | 2.0 min | 2.1 min |
| clkgen | clkgen into the switch loads of six stages | | 4.6 min | 4.7 min | 4.5 min |
| comparator, and each of ten samples | one comparator with its decode | | 1.8 to 2.4 min | 2.1 min | 2.0 min |
| loop | two MDACs, transient and AC | 1.1 us | 0.7 min | 0.9 min | 0.6 min |
| bias, modelcheck (nine runs), logic | block, operating points, RTL | | under 1 min each | | |
| planted faults ota_cascode_wide and layout_cf_to_cs | loop at every corner, LVS | | 1 min and 0.2 min | | |

The whole macro runs at about 11 CPU minutes per simulated microsecond (convert 10.6, ramp 10.7 to 12.3, wake 9.2 to 10.6), against 6.7 to 7.1 in the first cut. Gear integration, which the fixture sets because trapezoidal steps of 0.5 ns let a wake flop flip at a clock edge (design notes, whole converter, note 7), costs about 25 %, measured on a 750 ns residue run of one mismatch sample (1.45 against 1.93 CPU minutes). The extracted stage_full brings its coupling capacitors and one device instance for each finger into each of its two instances, and costs the rest. The models configuration adds up to about 505 CPU minutes, ramp 172, wake 142, residue and its mismatch run 110, convert 29 and the block benches 48. On 8 cores the longest single run, a ramp of 62 minutes, sets the wall time. On 2 cores the same work would take about 265 minutes, well over the 120 minutes that CI allows, so the rate must come down before the model bench and the logic as gates are added.

The CI run of commit f248e5a, in a fresh clone on 2026-12-21, did not finish its rows: signoff stopped the tt and ss_cold ramps at their 90-minute time-out, after 65 to 66 CPU minutes each, while the ff_hot ramp ended after more than 66 CPU minutes against 53.3 before. Its runs took 25 to 30 % more CPU time than those of the CI run of 6e85780 (wake at ff_hot 28.7 and 29.0 against 22.1 and 22.6 minutes, each residue mismatch sample 10.4 to 11.1 against 8.1 to 9.3 minutes, the latter with the machine to CI alone). For its first 51 minutes it shared the machine with a crossings run of six simulations. The cause of the higher CPU time is not measured. The comparator bench, now on the drawn stage_full, takes about 10 CPU minutes per run and per mismatch sample against about 2, and clkgen 7 to 8 minutes against about 4.6 (runs of the cmpbench branch with `signoff sim`). The time-outs of ramp, convert, wake and residue were raised to 150, 90, 90 and 45 minutes after that run.

## What would cut it

Most of the whole-macro time goes into short steps around clock and comparator edges. In the CI run of commit cc24205, ngspice took 21,324 time points for the 2.7 us of the convert run at tt, and only 4,630 of them (22 %) ran at the 0.5 ns ceiling that the print step sets, although they covered 86 % of the simulated time. The ramp (18 to 21 %), wake (25 %) and residue runs (48 %) show the same split. A higher ceiling can therefore save at most about a tenth of the points in a whole-macro run. The same convert and wake decks with a 1 ns print step, run at tt on commit 1400617 (`signoff sim` of a copy of both decks), gave the same figures (0.649 LSB, 1.733 mW, wake 0.900 us) with 11 to 12 % fewer points (19,000 and 14,959 against 21,324 and 17,038). They ran beside six other simulations and took 42 and 33 minutes, so the saving in CPU time was not measured, and the step was left at 0.5 ns.

| Change | Effect, measured or expected |
|---|---|
| Gear integration only around the wake sequence, or a 0.25 ns step ceiling only in the clock generator's flops, instead of Gear everywhere | up to the 25 % that Gear costs; ngspice sets the method for the whole circuit, so this needs the flop fixed rather than the integrator |
| A 1 ns print step | 11 to 12 % fewer time points in convert and wake at tt with the same figures; the wake flop's behaviour at the larger step across the mismatch run is not checked |
| reltol 2e-3 instead of 1e-3 | 14 % less on an 800 ns window in the first cut; the residue rows keep too little margin at ff_hot for a looser tolerance |
| The ramp run split in two runs of 20 conversions, each from its own wake | halves the longest run and so the wall time on 8 cores; the locked ramp row names one bench, so it cannot be split without a second bench that the row does not read |
| A reduced extraction of stage_full | signoff's extraction keeps every coupling capacitance and one device per finger (396 device instances against 195 devices in LVS); a smaller netlist would have to come from a drawing with fewer fingers, which the matching of the input pair and the switches does not allow |
