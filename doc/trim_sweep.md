# Trim-code sweep

Stage-one residue and the loop margins of both OTAs at every trim code that the trim procedure can write, at each corner, on the schematic netlists. The tail currents scale as (8 + c)/12 with the code c, and every OTA budget must hold at code 1. A figure outside its row's limit is marked missed, and a run that gave no figure says so.

This record holds codes 1, 7 only. The other codes were not run.

The table was made by `python3 trim/sweep.py --codes 1,7 --jobs 2` (`make trim-sweep` runs every code), which runs `signoff sim signoff/adc.toml residue loop --corner tt,ss_cold,ff_hot --samples 0 --at sweep_code=1,7 -j 2 --out build/trim_sweep/run` in a copy of the project whose trim/codes.spice reads the code from sweep_code.

## Residue error

Limit at most 2 mV.

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 0.600 | 0.513 | 0.922 |
| 7 | 0.755 | 0.633 | 1.147 |

## Worst DM phase margin

Limit at least 60 deg.

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 78.28 | 68.43 | 78.65 |
| 7 | 77.77 | 64.83 | 78.49 |

## Worst CM phase margin

Limit at least 45 deg.

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 91.41 | 92.75 | 91.30 |
| 7 | 92.72 | 94.88 | 92.28 |

## Tail current check

The vdsat of ota_full's tail device in the amplifying phase at tt, from the loop runs, shows that each run took its own code.

| Code | Tail vdsat (mV) |
|---|---|
| 1 | 124.1 |
| 7 | 149.9 |
