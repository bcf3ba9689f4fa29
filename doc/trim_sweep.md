# Trim-code sweep

Stage-one residue and the loop margins of both OTAs at every trim code that the trim procedure can write, at each corner, on transistors, with stage_full extracted from its layout as in signoff/adc.toml and every other block from its schematic (signoff's netlist column reads schematic). The tail currents scale as (8 + c)/12 with the code c, and every OTA budget must hold at code 1. A figure outside its row's limit is marked missed, and a run that gave no figure says so.

The table was made by `python3 trim/sweep.py --jobs 3` (`make trim-sweep` runs every code) on commit c1a5bf0, which runs `signoff sim signoff/adc.toml residue loop --corner tt,ss_cold,ff_hot --samples 0 --at trim_override=1,2,3,4,5,6,7 -j 3 --out build/trim_sweep/run`. The trim_override given with --at takes the place of the code that trim/codes.spice gives the process. Where a run gives no figure, signoff leaves its row out of its table, so the figures of that row's other runs are read from their own post logs.

## Residue error

Limit at most 2 mV.

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 1.159 | 1.154 | 1.667 |
| 2 | 1.163 | 1.148 | 1.686 |
| 3 | 1.167 | 1.151 | 1.704 |
| 4 | 1.207 | 1.150 | 1.738 |
| 5 | 1.285 | 1.163 | 1.779 |
| 6 | 1.331 | 1.241 | 1.826 |
| 7 | 1.391 | 1.283 | 1.882 |

## Worst DM phase margin

Limit at least 60 deg.

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 75.85 | 67.66 | 75.38 |
| 2 | 75.83 | 66.84 | 75.48 |
| 3 | 75.75 | 66.03 | 75.57 |
| 4 | 75.73 | 65.26 | 75.66 |
| 5 | 75.76 | 64.48 | no figure (ota_full amplify: output common mode 0.9206 V is more than 20 mV from 0.9 V) |
| 6 | 75.68 | 63.72 | no figure (ota_full amplify: output common mode 0.9216 V is more than 20 mV from 0.9 V) |
| 7 | 75.65 | 62.97 | no figure (ota_full autozero: output common mode 0.9202 V is more than 20 mV from 0.9 V) |

## Worst CM phase margin

Limit at least 45 deg.

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 91.40 | 92.75 | 91.26 |
| 2 | 91.59 | 93.07 | 91.40 |
| 3 | 91.78 | 93.37 | 91.55 |
| 4 | 91.99 | 93.76 | 91.68 |
| 5 | 92.21 | 94.11 | no figure (ota_full amplify: output common mode 0.9206 V is more than 20 mV from 0.9 V) |
| 6 | 92.45 | 94.50 | no figure (ota_full amplify: output common mode 0.9216 V is more than 20 mV from 0.9 V) |
| 7 | 92.71 | 94.88 | no figure (ota_full autozero: output common mode 0.9202 V is more than 20 mV from 0.9 V) |

## Tail current check

The vdsat of ota_full's tail device in the amplifying phase at tt, from the loop runs, shows that each run took its own code.

| Code | Tail vdsat (mV) |
|---|---|
| 1 | 124.1 |
| 2 | 128.9 |
| 3 | 133.5 |
| 4 | 137.9 |
| 5 | 142.1 |
| 6 | 146.1 |
| 7 | 149.9 |
