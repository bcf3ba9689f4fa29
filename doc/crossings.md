# Crossings

The shortest bench of each block runs once, outside CI, at the crossings that the specification's ranges of process, supply, temperature and passives allow. Each figure is on transistors, with stage_full extracted from its layout and every other block from its schematic, and with the trim code that trim/codes.spice gives the process.

This file was written by `python3 bench/crossings.py` from the run `signoff run signoff/crossings.toml -j 6` on commit d87e5bf, whose log ends in SIGNOFF FAIL crossings (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

## Corners

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.71 V | 85 C | typical |
| ff_hot_low | ff | 1.71 V | 85 C | typical |
| ff_cold_high | ff | 1.89 V | -40 C | typical |
| ss_passives_low | ss | 1.71 V | -40 C | low |
| ff_passives_high | ff | 1.89 V | 85 C | high |

The power-down row runs every crossing at 85 C, as in the locked rows.

## Figures by crossing

Every figure that a bench printed, by crossing. A blank cell is a figure that the run did not print. A run that signoff voided (listed under Failures) can still have printed figures, which are then not judged.

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bias.settle_ns_vbn | 164.28 | 153.966 | 159.229 | 173.238 | 151.775 |
| bias.settle_ns_vbcn | 195.497 | 185.069 | 180.865 | 198.844 | 182.116 |
| bias.settle_ns_vbcp | 176.673 | 167.482 | 174.157 | 195.184 | 170.138 |
| bias.settle_ns_vbp | 117.671 | 111.935 | 118.112 | 129.018 | 108.568 |
| bias.settle_ns_vcmref | 156.354 | 149.349 | 163.235 | 185.687 | 158.946 |
| bias.settle_ns | 195.497 | 185.069 | 180.865 | 198.844 | 182.116 |
| clkgen.nonoverlap_min_ns | 2.8423 | 2.0529 | 1.6319 | 3.0139 | 1.6957 |
| clkgen.nonoverlap_max_ns | 4.6769 | 3.5069 | 2.7932 | 4.8364 | 2.928 |
| clkgen.gap_min_ns | 1.1982 | 0.8906 | 0.7227 | 1.2167 | 0.764 |
| clkgen.edge_max_ns | 0.697136 | 0.646718 | 0.499165 | 0.747598 | 0.549048 |
| clkgen.preset_cycles | 3.0025 | 3.00202 | 3.00155 | 3.00261 | 3.00091 |
| comparator.threshold_mv | 6.95 | 22.95 | 12.55 | 19.95 | 16.45 |
| comparator.offset_high_mv | 3.75 | -8.65 | -12.55 | -11.15 | -0.55 |
| comparator.offset_low_mv | 6.95 | -22.95 | -6.35 | 19.95 | -16.45 |
| comparator.t_decide10_ns | 1.987 | 1.454 | 1.223 | 2.163 | 1.263 |
| comparator.t_decide1_ns | 2.0802 | 1.515 | 1.274 | 2.309 | 1.312 |
| powerdown.i_ua | 0.245015 | 1.20506 | 1.71205 | 0.245015 | 1.71205 |
| loop.pm_dm_deg | 69.82 | 75.00 |  | 60.67 | 78.61 |
| loop.pm_cm_deg | 93.22 | 91.49 |  | 94.12 | 91.40 |
| residue.err_mv | 1.857 | 1.800 | 1.312 | 1.461 | 1.556 |
| residue.offset_mv | 0.389 | 0.363 | 0.324 | 0.448 | 0.322 |
| residue.gain_error_pct | -0.2950 | -0.2884 | -0.2547 | -0.2570 | -0.2506 |
| residue.inputs | 16 | 16 | 16 | 16 | 16 |

## Failures

- fail comparator_decide_10mv: 2.163 ns (at most 1.5) at ss_passives_low; 5 values from 1.223 to 2.163, 2 outside
- error stability_dm: 1 of 5 runs gave no value: at ff_cold_high, the post of bench loop exited with 1: loop: no phase margin reported; see build/signoff/crossings/spec/loop/ff_cold_high/post.log
- error stability_cm: 1 of 5 runs gave no value: at ff_cold_high, the post of bench loop exited with 1: loop: no phase margin reported; see build/signoff/crossings/spec/loop/ff_cold_high/post.log

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clock generator, shortest non-overlap between an edge that opens a switch of one phase and one that closes a switch of the other, into the switches of six stages | at least 1.5 | 1.6319 | ns | ff_cold_high | 1.6319 | 3.0139 | met on the schematic |
| Clock generator, longest non-overlap between an edge that opens a switch of one phase and one that closes a switch of the other, into the switches of six stages | at most 5 | 4.8364 | ns | ss_passives_low | 2.7932 | 4.8364 | met on the schematic |
| Clock generator, early phase off to late phase off, shortest of both phases | at least 0.6 | 0.7227 | ns | ff_cold_high | 0.7227 | 1.2167 | met on the schematic |
| Stage-one comparator at +Vref/4, threshold offset sigma across the mismatch run | at most 15 | 6.8955 | mV | ss_hot_low, sigma of 10 samples | 6.8955 | 6.8955 | met on the schematic |
| Stage-one comparator at -Vref/4, threshold offset sigma across the mismatch run | at most 15 | 6.9601 | mV | ss_hot_low, sigma of 10 samples | 6.9601 | 6.9601 | met on the schematic |
| Stage-one comparators, strobe to the reference-switch gates through the decode at 10 mV overdrive, within the shortest non-overlap | at most 1.5 | 2.163 | ns | ss_passives_low | 1.223 | 2.163 | missed on the schematic |
| Stage-one comparators, strobe to the reference-switch gates through the decode at 1 mV overdrive | at most 3 | 2.309 | ns | ss_passives_low | 1.274 | 2.309 | met on the schematic |
| Bias cell into the six OTAs, EN to every bias line within 1 % for good, worst line | at most 250 | 198.84 | ns | ss_passives_low | 180.87 | 198.84 | met on the schematic |
| Stage-one residue at the end of amplification, worst error from ideal | at most 2 | 1.857 | mV | ss_hot_low | 1.312 | 1.857 | met on the schematic |
| Power-down current at 85 C, every pin, on transistors | at most 5 | 1.7121 | uA | ff_cold_high temp=85 | 0.24502 | 1.7121 | met on the schematic |
| Phase margin of each OTA's differential loop in its MDAC | at least 60 |  | deg |  |  |  | not measured |
| Phase margin of each OTA's common-mode feedback loop | at least 45 |  | deg |  |  |  | not measured |
