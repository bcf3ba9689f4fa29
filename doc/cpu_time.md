# CPU time

Every ngspice run is single-threaded, and `signoff run` starts as many runs at once as the machine has cores. The times below come from the CI run of commit 91a73bf on 2026-12-20 (`bash .ci/run` in a fresh clone on the 8-core development machine), which took 35.9 minutes of wall time and 277.5 CPU minutes. Each time is the wall time of one run while eight runs shared the cores, so it is close to the CPU time of that run.

| Bench | Circuit | Simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| convert | whole macro | 2.7 us | 18.4 min | | |
| ramp | whole macro | 5.0 us | 35.6 min | 33.8 min | 33.4 min |
| wake, per CMFB start | whole macro | 2.4 us | 14.8 and 15.0 min | 14.1 and 14.3 min | 13.7 and 14.2 min |
| residue | stages 1 to 3, clkgen, bias | 2.2 us | 4.8 min | 4.6 min | 4.7 min |
| residue, each of ten mismatch samples | the same | 2.2 us | 4.4 to 5.1 min | | |
| powerdown, at 85 C | whole macro, EN low | 1.0 us | 2.1 min | 1.8 min | 2.2 min |
| loop | two MDACs, transient and AC | 1.1 us | 1.0 min | 0.9 min | 0.9 min |
| logic | RTL in Icarus | | under 1 s | | |

While it converts, the whole macro runs at 6.7 to 7.1 CPU minutes per simulated microsecond (convert 6.8, ramp 6.7 to 7.1). That is 1.7 times the 4 minutes of the plan. The wake runs spend part of their time in power-down and come to about 6. A whole sign-off run takes 277 CPU minutes against the 200 of the plan: ramp 103, wake 87, residue and its mismatch run 62, convert 18, power-down, loop and logic 9. On 8 cores the longest single run, a ramp of 36 minutes, sets the wall time. On 2 cores the same work would take about 140 minutes, over the 120 minutes that CI allows.

## What would cut it

| Change | Effect, measured or expected |
|---|---|
| A 1 ns print step, so that ngspice's step ceiling rises from 0.5 to 1 ns | 13 % less on an 800 ns whole-macro window (measured) |
| reltol 2e-3 instead of 1e-3 | 14 % less on the same window (measured); the residue accuracy must be checked again |
| Clock drivers of clkgen as one large inverter each, instead of kit inv_16 and clkinv_16 in parallel | fewer devices to evaluate; not measured |

Two settings already in place cut the rate by a factor of eight from the first run: KLU instead of the default sparse solver, and a 0.5 ns print step instead of 0.1 ns, since ngspice's step ceiling defaults to the print step.
