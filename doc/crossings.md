# Crossings

The shortest bench of each block runs once, outside CI, at the crossings that the specification's ranges of process, supply, temperature and passives allow. Each figure is on transistors, with stage_full extracted from its layout and every other block from its schematic, and with the trim code that trim/codes.spice gives the process.

This file was written by `python3 bench/crossings.py` from the run `signoff run signoff/crossings.toml -j 6` on commit e1ec834, whose log ends in SIGNOFF FAIL crossings (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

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
| bias.settle_ns_vbn | 189.118 | 177.107 | 185.437 | 201.869 | 174.775 |
| bias.settle_ns_vbcn | 227.746 | 217.618 | 220.987 | 236.265 | 218.351 |
| bias.settle_ns_vbcp | 176.23 | 163.192 | 171.578 | 215.929 | 161.96 |
| bias.settle_ns_vbp | 143.093 | 135.902 | 144.258 | 157.438 | 131.948 |
| bias.settle_ns_vcmref | 186.562 | 153.09 | 165.408 | 220.004 | 156.836 |
| bias.settle_ns | 227.746 | 217.618 | 220.987 | 236.265 | 218.351 |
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
| powerdown.i_ua | 0.288087 | 1.28044 | 1.74276 | 0.287822 | 1.74274 |
| loop.pm_dm_deg | 71.03 | 76.40 | 78.03 | 62.15 | 79.87 |
| loop.pm_cm_deg | 92.90 | 91.40 | 91.14 | 93.80 | 91.31 |
| residue.err_mv | 1.413 | 1.560 | 1.147 | 1.348 | 1.586 |
| residue.offset_mv | 0.155 | 0.171 | 0.169 | 0.163 | 0.184 |
| residue.gain_error_pct | -0.2750 | -0.2968 | -0.2345 | -0.2728 | -0.2808 |
| residue.inputs | 17 | 17 | 17 | 17 | 17 |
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
| Bias cell into the six OTAs, EN to every bias line within 1 % for good, worst line | at most 250 | 236.26 | ns | ss_passives_low | 217.62 | 236.26 | met on the schematic |
| Stage-one residue at the end of amplification, worst error from ideal | at most 2 | 1.586 | mV | ff_passives_high | 1.147 | 1.586 | met on the schematic |
| Power-down current at 85 C, every pin, on transistors | at most 5 | 1.7428 | uA | ff_cold_high temp=85 | 0.28782 | 1.7428 | met on the schematic |
| Phase margin of each OTA's differential loop in its MDAC | at least 60 | 62.15 | deg | ss_passives_low | 62.15 | 79.87 | met on the schematic |
| Phase margin of each OTA's common-mode feedback loop | at least 45 | 91.14 | deg | ff_cold_high | 91.14 | 93.8 | met on the schematic |
