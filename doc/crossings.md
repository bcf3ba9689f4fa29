# Crossings

The shortest bench of each block runs once, outside CI, at the crossings that the specification's ranges of process, supply, temperature and passives allow. Each figure is on transistors, with stage_full extracted from its layout and every other block from its schematic, and with the trim code that trim/codes.spice gives the process.

This file was written by `python3 bench/crossings.py` from the run `signoff run signoff/crossings.toml -j 6` on commit 9d812b3, whose log ends in SIGNOFF FAIL crossings (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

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
| bias.settle_ns_vbn | 164.178 | 153.655 | 159.26 | 173.123 | 151.619 |
| bias.settle_ns_vbcn | 204.16 | 197.853 | 195.886 | 206.324 | 199.406 |
| bias.settle_ns_vbcp | 190.879 | 180.163 | 187.137 | 187.001 | 182.307 |
| bias.settle_ns_vbp | 117.604 | 111.818 | 118.057 | 128.95 | 108.504 |
| bias.settle_ns_vcmref | 171.468 | 163.402 | 178.056 | 170.25 | 173.657 |
| bias.settle_ns | 204.16 | 197.853 | 195.886 | 206.324 | 199.406 |
| clkgen.nonoverlap_min_ns | 2.8619 | 2.0376 | 1.594 | 3.0186 | 1.6804 |
| clkgen.nonoverlap_max_ns | 4.7197 | 3.5456 | 2.725 | 4.8012 | 2.9065 |
| clkgen.gap_min_ns | 1.2199 | 0.8968 | 0.7215 | 1.1965 | 0.7615 |
| clkgen.edge_max_ns | 0.705931 | 0.649809 | 0.501267 | 0.759826 | 0.552655 |
| clkgen.preset_cycles | 3.00255 | 3.00207 | 3.00156 | 3.0026 | 3.00094 |
| comparator.threshold_mv | 48.625 | 40.125 | 35.125 | 37.375 | 31.125 |
| comparator.offset_high_mv | -48.625 | -40.125 | -35.125 | -37.375 | -31.125 |
| comparator.offset_low_mv | 24.625 | 19.625 | 25.625 | 31.375 | 24.125 |
| comparator.t_decide10_ns | 2.804 | 2.071 | 1.635 | 2.741 | 1.829 |
| comparator.t_latch10_ns | 2.301 | 1.737 | 1.395 | 2.255 | 1.552 |
| powerdown.i_ua | 0.245713 | 1.20526 | 1.71176 | 0.245014 | 1.71175 |
| loop.pm_dm_deg | 70.27 | 76.25 | 78.13 | 60.98 | 79.88 |
| loop.pm_cm_deg | 93.23 | 91.48 | 91.21 | 94.12 | 91.41 |
| residue.err_mv | 1.819 | 1.810 | 1.207 | 1.716 | 1.672 |
| residue.offset_mv | 0.356 | 0.308 | 0.278 | 0.392 | 0.279 |
| residue.gain_error_pct | -0.3036 | -0.3223 | -0.2407 | -0.3071 | -0.2802 |
| residue.inputs | 16 | 16 | 16 | 16 | 16 |
| residue.preset_cycles | 3 | 3 | 3 | 3 | 3 |

## Failures

- fail comparator_decide_10mv: 2.806 ns (at most 1.5) at ss_hot_low; 5 values from 1.635 to 2.806, 5 outside
- fail comparator_decide_1mv: 5 of 5 runs gave no value: at ss_hot_low, no line 't_decide1_ns = number' was printed (only: flip_low, flip_high, strobe_at, state_before, state_after, flip_at, out_at, threshold_mv and 4 more); see build/signoff/crossings/spec/comparator/ss_hot_low/run.log

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clock generator, shortest non-overlap between an edge that opens a switch of one phase and one that closes a switch of the other, into the switches of six stages | at least 1.5 | 1.594 | ns | ff_cold_high | 1.594 | 3.0186 | met on the schematic |
| Clock generator, longest non-overlap between an edge that opens a switch of one phase and one that closes a switch of the other, into the switches of six stages | at most 5 | 4.8012 | ns | ss_passives_low | 2.725 | 4.8012 | met on the schematic |
| Clock generator, early phase off to late phase off, shortest of both phases | at least 0.6 | 0.7215 | ns | ff_cold_high | 0.7215 | 1.2199 | met on the schematic |
| Stage-one comparator at +Vref/4, threshold offset sigma across the mismatch run | at most 15 | 9.291 | mV | ss_hot_low, sigma of 10 samples | 9.291 | 9.291 | met |
| Stage-one comparator at -Vref/4, threshold offset sigma across the mismatch run | at most 15 | 8.4897 | mV | ss_hot_low, sigma of 10 samples | 8.4897 | 8.4897 | met |
| Stage-one comparators, strobe to the reference-switch gates through the decode at 10 mV overdrive, within the shortest non-overlap | at most 1.5 | 2.806 | ns | ss_hot_low | 1.635 | 2.806 | missed |
| Stage-one comparators, strobe to the reference-switch gates through the decode at 1 mV overdrive | at most 3 |  | ns |  |  |  | not measured |
| Bias cell into the six OTAs, EN to every bias line within 1 % for good, worst line | at most 250 | 206.32 | ns | ss_passives_low | 195.89 | 206.32 | met on the schematic |
| Stage-one residue at the end of amplification, worst error from ideal | at most 2 | 1.819 | mV | ss_hot_low | 1.207 | 1.819 | met on the schematic |
| Power-down current at 85 C, every pin, on transistors | at most 5 | 1.7118 | uA | ff_cold_high temp=85 | 0.24501 | 1.7118 | met on the schematic |
| Phase margin of each OTA's differential loop in its MDAC | at least 60 | 60.98 | deg | ss_passives_low | 60.98 | 79.88 | met on the schematic |
| Phase margin of each OTA's common-mode feedback loop | at least 45 | 91.21 | deg | ff_cold_high | 91.21 | 94.12 | met on the schematic |
