# Crossings

The shortest bench of each block runs once, outside CI, at the crossings that the specification's ranges of process, supply, temperature and passives allow. Every figure is on transistors from the schematic netlists, with the trim code that trim/codes.spice gives the process.

This file was written by `make crossings` on 2026-12-21 00:52 UTC, which ran `signoff run signoff/crossings.toml -j 2`. The run ended in SIGNOFF FAIL crossings (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults.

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
| bias.settle_ns_vbn | 162.933 | 152.034 | 158.616 | 172.823 | 149.795 |
| bias.settle_ns_vbcn | 233.654 | 223.159 | 205.096 | 223.077 | 220.343 |
| bias.settle_ns_vbcp | 175.911 | 166.562 | 173.876 | 197.272 | 169.524 |
| bias.settle_ns_vbp | 117.666 | 111.93 | 118.108 | 129.021 | 108.564 |
| bias.settle_ns_vcmref | 155.99 | 148.814 | 162.917 | 186.097 | 158.351 |
| bias.settle_ns | 233.654 | 223.159 | 205.096 | 223.077 | 220.343 |
| clkgen.nonoverlap_min_ns | 2.8119 | 2.0241 | 1.5548 | 2.9932 | 1.6257 |
| clkgen.nonoverlap_max_ns | 4.6129 | 3.4551 | 2.6706 | 4.6621 | 2.8125 |
| clkgen.gap_min_ns | 1.1702 | 0.8965 | 0.6977 | 1.1751 | 0.726 |
| clkgen.edge_max_ns | 0.589863 | 0.556601 | 0.422102 | 0.620383 | 0.46534 |
| clkgen.preset_cycles | 3.00242 | 3.00208 | 3.00167 | 3.00279 | 3.00097 |
| comparator.threshold_mv | 2.95 | 22.95 | 12.55 | 19.95 | 16.45 |
| comparator.offset_high_mv | -2.05 | -8.65 | -12.55 | -11.15 | -0.55 |
| comparator.offset_low_mv | 2.95 | -22.95 | -6.35 | 19.95 | -16.45 |
| comparator.t_decide10_ns | 1.6508 | 1.2556 | 0.9019 | 1.5574 | 1.0658 |
| comparator.t_decide1_ns | 1.744 | 1.318 | 0.952 | 1.696 | 1.116 |
| powerdown.i_ua | 0.25286 | 1.22361 | 1.73358 | 0.25286 | 1.73358 |
| loop.pm_dm_deg | 73.93 | 78.30 |  | 62.53 | 80.72 |
| loop.pm_cm_deg | 93.22 | 91.49 |  | 94.12 | 91.41 |
| residue.err_mv | 1.044 | 1.211 | 1.059 | 0.601 |  |
| residue.inputs | 16 | 16 | 16 | 16 |  |

## Failures

- fail comparator_decide_10mv: 1 of 5 runs gave no value: at ss_hot_low, the measure out_at found nothing, and other figures rest on it; see build/signoff/crossings/spec/comparator/ss_hot_low/run.log
- fail comparator_decide_1mv: 1 of 5 runs gave no value: at ss_hot_low, the measure out_at found nothing, and other figures rest on it; see build/signoff/crossings/spec/comparator/ss_hot_low/run.log
- error residue: 1 of 5 runs gave no value: at ff_passives_high, the post of bench residue exited with 1: residue: 15 amplifications where 16 are needed; see build/signoff/crossings/spec/residue/ff_passives_high/post.log
- error stability_dm: 1 of 5 runs gave no value: at ff_cold_high, the post of bench loop exited with 1: loop: no phase margin reported; see build/signoff/crossings/spec/loop/ff_cold_high/post.log
- error stability_cm: 1 of 5 runs gave no value: at ff_cold_high, the post of bench loop exited with 1: loop: no phase margin reported; see build/signoff/crossings/spec/loop/ff_cold_high/post.log

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clock generator, shortest non-overlap between an edge that opens a switch of one phase and one that closes a switch of the other, into the switches of six stages | at least 1.5 | 1.5548 | ns | ff_cold_high | 1.5548 | 2.9932 | met on the schematic |
| Clock generator, longest non-overlap between an edge that opens a switch of one phase and one that closes a switch of the other, into the switches of six stages | at most 5 | 4.6621 | ns | ss_passives_low | 2.6706 | 4.6621 | met on the schematic |
| Clock generator, early phase off to late phase off, shortest of both phases | at least 0.6 | 0.6977 | ns | ff_cold_high | 0.6977 | 1.1751 | met on the schematic |
| Stage-one comparators, strobe to the reference-switch gates through the decode at 10 mV overdrive, within the shortest non-overlap | at most 1.5 |  | ns |  |  |  | not measured |
| Stage-one comparators, strobe to the reference-switch gates through the decode at 1 mV overdrive | at most 3 |  | ns |  |  |  | not measured |
| Bias cell into the six OTAs, EN to every bias line within 1 % for good, worst line | at most 250 | 233.65 | ns | ss_hot_low | 205.1 | 233.65 | met on the schematic |
| Stage-one residue at the end of amplification, worst error from ideal | at most 2 |  | mV |  |  |  | not measured |
| Power-down current at 85 C, every pin, on transistors | at most 5 | 1.7336 | uA | ff_cold_high temp=85 | 0.25286 | 1.7336 | met on the schematic |
| Phase margin of each OTA's differential loop in its MDAC | at least 60 |  | deg |  |  |  | not measured |
| Phase margin of each OTA's common-mode feedback loop | at least 45 |  | deg |  |  |  | not measured |
