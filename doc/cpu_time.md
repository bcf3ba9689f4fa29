# CPU time

Every ngspice run is single-threaded, and `signoff run` starts as many runs at once as the machine has cores. The times below are the wall times of single runs during a sign-off run of this tree on the 8-core development machine on 2026-12-20, with eight runs sharing the cores, so each is close to the CPU time of its run. That run was stopped after the figures below, before its last power-down, loop and typical ramp runs. The loop figure comes from the scratch run of the loop bench at tt, and the power-down figure from `signoff sim signoff/adc.toml powerdown --corner ff_hot`.

| Bench | Circuit | Simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| convert | whole macro | 2.7 us | 19.1 min | | |
| ramp | whole macro | 5.0 us | not finished | 35.5 min | 35.3 min |
| wake, per CMFB start | whole macro | 2.4 us | 15.2 and 15.5 min | 14.9 and 14.6 min | 15.8 and 16.0 min |
| residue | stages 1 to 3, clkgen, bias | 2.2 us | 6.0 min | 5.7 min | 5.8 min |
| residue, mismatch sample | the same | 2.2 us | 5.1 to 5.8 min each | | |
| powerdown | whole macro, EN low | 1.0 us | | | about 5 min |
| loop | two MDACs, transient and AC | 1.1 us | 1.0 min | 1.5 min | 1.3 min |
| logic | RTL in Icarus | | 1 s | | |

The whole macro runs at about 7 CPU minutes per simulated microsecond (convert 7.1, ramp 7.1, wake 6.3), 1.75 times the 4 minutes of the plan. A whole sign-off run takes about 300 CPU minutes against the 200 of the plan: ramp 107, wake 92, residue and its mismatch run 74, convert 19 and the short benches less than 20. On 8 cores the longest single run, a ramp of 35 minutes, sets a wall time of about 45 minutes. On 2 cores the same run would take about 150 minutes, over the 120 minutes that CI allows.

## What would cut it

| Change | Effect measured or expected |
|---|---|
| A 1 ns print step, so ngspice's step ceiling rises from 0.5 to 1 ns | 13 % less on an 800 ns whole-macro window (measured) |
| reltol 2e-3 instead of 1e-3 | 14 % less on the same window (measured); needs a check of the residue accuracy |
| Clock drivers of clkgen as one large inverter each instead of kit inv_16 and clkinv_16 in parallel | fewer devices to evaluate; not measured |
| The residue mismatch run at five samples per corner of interest instead of ten at tt | 28 CPU minutes less; the row fixes ten samples, so this is not open to the project |

Two settings already applied cut the rate by a factor of eight: KLU instead of the default sparse solver, and a 0.5 ns print step instead of 0.1 ns, since ngspice's default step ceiling equals the print step.
