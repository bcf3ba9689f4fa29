# odile-stage datasheet

odile-stage is an 8-bit, 10 MS/s pipelined analog-to-digital converter, a hard macro on SKY130 for the baseband of a duty-cycled radio receiver. It draws only leakage in power-down and delivers a correct code within 2 us of enable, so the receiver can switch it off between packets. Six fully differential 1.5-bit stages and a 2-bit flash resolve the 8 bits, and synthesisable logic aligns and corrects their decisions into an offset-binary code with a valid flag.

Every figure in this datasheet names the run that made it, by a label that the table under Runs resolves into a command and a commit. Every row of the specification comes from the CI run of commit 6982d98, and the plots, the wake steps and the area estimate are drawn from that run's folders.

## Function

```
INP,INN ─► stage 1 ─► stage 2 ─► stage 3 ─► stage 4 ─► stage 5 ─► stage 6 ─► flash2
           stage_full stage_full stage_scaled (one cell, four instances)     │
              │2         │2         │2 ...                                    │2
              └──────────┴──────────┴──── align + correct (logic) ──────────► D[7:0], DVALID
CLK, EN ─► clkgen (kit cells, synchroniser, wake sequencer) ─► ph1, ph1e, ph2, ph2e, preset
IBIAS, TRIM[2:0], EN ─► bias ─► tail and cascode bias lines to every OTA
```

Each stage is a flip-around MDAC with bottom-plate sampling and OTA auto-zero, whose sampling and feedback capacitors are equal. Stages 1 and 2 (stage_full, ota_full) use 400 fF per side of cap_mim_m3_1, and stages 3 to 6 (stage_scaled, ota_scaled) use 100 fF per side. Both OTAs are telescopic cascodes with switched-capacitor common-mode feedback. Two comparators at +Vref/4 and -Vref/4 give each stage a decision D of -1, 0 or +1, and the stage passes on the residue 2 Vin - D Vref. The redundancy of this 1.5-bit step absorbs comparator offsets up to a quarter of the reference. A 2-bit flash with thresholds at -Vref/2, 0 and +Vref/2 resolves the last residue.

Stage k decides (k - 1)/2 CLK cycles after stage one. The logic takes d = D + 1 from each stage and the flash code F, delays them so that the decisions of one sample meet, and outputs the sum of d_i 2^(7-i) over the six stages plus F. The sum spans 0 to 255 and is never clipped. An input of -0.5 V (differential) gives code 0 and +0.5 V gives code 255, so the ideal code of a differential input v is (v / 1 V + 0.5) 256 - 0.5 at code centres.

In power-down (EN low) every bias line is clamped to its off rail and the clocks stop with every switch open. On EN the bias is released at once and clkgen holds a preset for three CLK cycles, during which every OTA output and top plate is tied to VCM and every CMFB capacitor is charged directly to its nominal voltage. Whatever state the CMFB held before is overwritten within the preset, so the code of the first sample after the preset is already correct, from either rail (wake row).

## Pins

| Pin | Direction | Level or range | Function |
|---|---|---|---|
| INP, INN | analog in | 0.65 to 1.15 V each, about VCM, 1 V peak-to-peak differential full scale | differential input |
| VREFP | analog in | 1.15 V | positive reference |
| VREFN | analog in | 0.65 V | negative reference, Vref = VREFP - VREFN = 0.5 V |
| VCM | analog in | 0.90 V | input, output and OTA input common mode |
| IBIAS | analog in | 10 uA into the macro | bias reference current |
| CLK | digital in | 0 to VDDD, 10 MHz, 50 % duty | sample clock |
| EN | digital in | 0 to VDDD, asynchronous | high converts, low is power-down and resets the logic; hold low until the supplies, references and IBIAS have settled (Wake sequence) |
| TRIM[2:0] | digital in | 0 to VDDD, static | tail-current trim code, see Trim |
| D[7:0] | digital out | 0 to VDDD | output code, offset binary |
| DVALID | digital out | 0 to VDDD | high while D holds the code of a sample taken after wake |
| VDDA | supply | 1.71 to 1.89 V, 1.80 V typical | analog supply |
| VDDD | supply | 1.71 to 1.89 V, 1.80 V typical | digital supply (clkgen, decode, logic, output buffers) |
| VSSA, VSSD | ground | 0 V | analog and digital grounds |

The whole-macro testbenches drive the references, VCM, the input, CLK, EN and TRIM[2:0] through 50 ohm with 1 ns edges, and IBIAS from a kit PMOS mirror at the supply. Each output was loaded with 20 fF. The corners and crossings of Performance span 1.71 to 1.89 V and -40 to 85 C.

## Timing

Stage one samples on the falling edge of its early phase ph1e, which follows a falling edge of CLK by less than a nanosecond. The code of that sample is launched onto D by the CLK rising edge 3.5 cycles later and should be read on the next CLK falling edge, half a cycle after it changed. The figures below give the delays on transistors and in the logic alone.

| Quantity | Figure | Run |
|---|---|---|
| Latency, sampling edge (ph1e falling) to the CLK edge that launches the code | 3.49 CLK cycles | CI |
| Latency in the logic bench, from the stand-in's sampling edge | 3.5 CLK cycles | CI |
| Aperture delay: the effective sampling instant precedes ph1e's falling edge by this time, about 0.3 ns before the CLK falling edge at tt (fit to 16 near-Nyquist conversions, bounded to 0 to 5 ns) | 1.0 ns | CI |
| CLK falling to ph1e falling, tt, median of the run | 0.70 ns | CI, read by P1 |

DVALID is launched on the same CLK edge as the code that it marks, and travels through the same alignment delays as stage one's decisions. It rises with the code of the first sample taken after the preset and stays high while EN is high. EN low resets the synchroniser, the wake sequencer and the logic asynchronously, so D and DVALID fall to 0 at once and the clocks stop.

### Wake sequence

EN must be held low until VDDA, VDDD, VREFP, VREFN, VCM and IBIAS have settled, because EN low is the only reset of the synchroniser, the wake sequencer and the logic. Codes of samples taken while the supplies ramp with EN high can be marked valid and be wrong. EN passes a two-flop synchroniser on CLK rising edges. The synchronised enable starts the gated clock and raises the preset, which is held for three CLK cycles. The first sample is taken at the CLK falling edge after the preset ends, and its code leaves with DVALID 3.5 cycles later.

| Step, tt, CMFB nodes starting at VSSA, EN 50 ps before a CLK rising edge | Time after EN (us) | Run |
|---|---|---|
| Preset rises | 0.201 | CI, read by P1 |
| Preset falls, after three CLK cycles | 0.501 | CI, read by P1 |
| CLK edge that launches the first correct code | 0.900 | CI |
| DVALID rises with that code | 0.901 | CI, read by P1 |

In this run EN missed the first CLK edge, so the synchroniser took two further edges. Both CMFB starts gave 0.900 us and a preset of three cycles at every corner.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| wake, EN to first correct code, CMFB nodes starting at either rail | 2 us (stretch 1 us) | 0.900 us | 0.900 us | 0.900 us | extracted | CI |
| wake_preset, CLK rising edges inside the preset | 3 | 3 | 3 | 3 | extracted | CI |
| bias lines within 1 % of final after EN | 250 ns | 223.1 ns | 241.4 ns | 211.2 ns | schematic | CI |
| wake in the logic bench, worst of 912 wakes with EN across the synchroniser's window | | 0.901 us | | | RTL | CI |

A 30 ns low pulse of EN across a CLK falling edge was recorded at every corner on commit c1a5bf0 (`make en-pulse`). No code was marked valid while EN was low, none was wrong, and the first correct code followed the end of the pulse by 0.841 us.

## Trim

The tail current of every OTA follows a 3-bit code c on TRIM[2:0] (TRIM[0] the least significant bit).

| TRIM[2:0] | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| Tail current, (8 + c)/12 of nominal | 0.667 | 0.750 | 0.833 | 0.917 | 1.000 | 1.083 | 1.167 | 1.250 |

The OTAs are sized to meet their budgets at code 1, and the trim-code sweep (doc/trim_sweep.md, commit c1a5bf0) shows the residue and both phase margins met at code 1 at every corner. That sweep predates the narrower vbp and vcmref diodes of commit e1ec834, with which each code carries 22 % more current than in the sweep, so today's code 1 matches its code 3 and codes 5 to 7 lie beyond its range. A lower code therefore saves power rather than rescuing a die. Code 0 is never written, because the procedure always adds one code of margin.

The code is found per process by `make trim` (trim/trim.py). For each of tt, ss and ff it runs the model bench at 27 C and 1.80 V, three processes at once: block runs of stage one at each code, of its comparators and the flash, and a .noise run of both OTAs set the model's parameters, and the model converts a slow ramp of 64 points per code at codes 0 to 6. The procedure keeps the lowest code whose worst |DNL| over codes 1 to 254 is under 0.5 LSB and adds one, then writes the three codes to trim/codes.spice. That file is generated and sets trim_code from the corner's process_index (0 typical, -1 slow, +1 fast). Every transistor testbench includes it and drives TRIM[2:0] from trim_code, so every figure in this datasheet is taken at the trim code of its process.

`make trim` stops with an error and leaves trim/codes.spice as it was when:

- no code from 0 to 6 has |DNL| under 0.5 LSB (code 7 would leave no margin, and 7 + 1 does not fit TRIM[2:0])
- the model bench fails at any process
- a histogram is missing, garbled, out of order, short of 256 codes, or has no hit between the end codes

At tt, whose conditions are those of the trim, the model bench checks that the search finds the committed code (row model_trim_code). `make trim` on commit 2d5d1b3 found code 1 for every process, since code 0 already read |DNL| under 0.25 LSB at each, and trim/codes.spice holds those codes. The bias cell changed after that run (commits 43e4435 and e1ec834), and the search of the CI run at tt finds the same code; the searches for ss and ff at 27 C were not rerun. The worst |DNL| by code at each corner's own conditions, in the CI run, was:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| tt | 0.1546 | 0.1547 | 0.1547 | 0.1861 | 0.1862 | 0.1864 | 0.2020 |
| ss_cold | 0.2477 | 0.2477 | 0.2477 | 0.2477 | 0.2479 | 0.2479 | 0.2637 |
| ff_hot | 0.3280 | 0.3281 | 0.3594 | 0.3595 | 0.3752 | 0.3753 | 0.3910 |

## Performance

Conditions are those of the corners below, with trim code 1, the code that `make trim` wrote for every process. Stages 1 and 2 are simulated as the netlist extracted from the drawn stage_full (capacitance only) wherever the table says extracted, and every other block from its schematic with estimated wire loads. The model's noise is an estimate from kT/C and the OTAs' .noise, since ngspice has no periodic noise analysis.

| Corner | Process | Supply | Temperature |
|---|---|---|---|
| tt | tt | 1.80 V | 27 C |
| ss_cold | ss | 1.71 V | -40 C |
| ff_hot | ff | 1.89 V | 85 C |

### Conversion

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| convert_typ, worst code error of 16 near-Nyquist conversions | 1 LSB | 0.637 LSB | | | extracted | CI |
| ramp, worst code error of 40 conversions across full scale | 1 LSB | 0.000 LSB | 0.000 LSB | 1.000 LSB | extracted | CI |
| residue, stage one at the end of amplification | 2 mV | 1.182 mV | 0.980 mV | 1.669 mV | extracted | CI |
| residue_mismatch, worst of ten samples | 2 mV | 1.534 mV | | | extracted | CI |
| residue of stage_full's own configuration, kit cells of its testbench extracted | 2 mV | 1.200 mV | 1.019 mV | 1.691 mV | extracted | CI |
| model_dnl, worst \|DNL\| of a slow ramp | 0.5 LSB | 0.1547 LSB | 0.2477 LSB | 0.3281 LSB | model | CI |
| model_sndr, 4.978 MHz at -1 dBFS, 4096 points | 47 dB (stretch 48 dB) | 48.546 dB | 48.398 dB | 48.380 dB | model | CI |
| model_agreement, stage-one residue, model against transistors | 1 mV | 0.383 mV | 0.373 mV | 0.504 mV | model and extracted | CI |
| model_trim_code, codes between the search at tt and the committed code | 0 | 0 | | | model | CI |
| noise estimate of stage one, referred to its input (kT/C and .noise) | | 143.3 uV | 135.8 uV | 158.0 uV | model | CI |

The residue testbench's end inputs sit 10 mV inside full scale, and it takes the low end after mid-scale and again after the high end, and the high end after the low end, so that the row includes a full-scale step between samples. The same residue row is also held at 1.71 V and 85 C for each process, with both end inputs at full scale, on stage_full's own testbench (`signoff/hot_low.toml`).

| Row | Limit | tt, 1.71 V, 85 C | ss, 1.71 V, 85 C | ff, 1.71 V, 85 C | Netlist | Run |
|---|---|---|---|---|---|---|
| residue, both end inputs at full scale, each after the other, kit cells of the testbench extracted | 2 mV | 1.625 mV | 1.658 mV | 1.937 mV | extracted | CI |

The crossings run (X1, `doc/crossings.md`) reads the residue at 1.147 to 1.586 mV over five crossings of process, supply, temperature and passives, worst at ff, 1.89 V, 85 C with resistors and capacitors high, with clkgen's kit cells from the kit's SPICE netlists.

The ramp levels sit at code centres, so a correct code has no error. At ff_hot the lowest level, code 4 at -0.483 V, lands one code off (1.000 LSB, within the row): the errors of stages 1 to 4 at full swing add up to half an LSB there, and the flash input sits within 1 mV of the flash's low threshold, so sub-millivolt changes decide the code (design notes, whole converter, note 16). The model's parameters come from block runs at each corner (stage one alone at codes 0 to 7, its comparators, the flash and the OTAs' .noise), and its stages 3 to 6 take stage one's fitted amplifier figures with their own capacitors, thresholds and noise, since stage_scaled has no block run of its own.

### Blocks

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| stability_dm, worst OTA and phase | 60 deg | 76.85 deg | 66.41 deg | 76.93 deg | schematic | CI |
| stability_cm, worst OTA and phase | 45 deg | 91.82 deg | 93.45 deg | 91.57 deg | schematic | CI |
| clkgen non-overlap, shortest to longest | 1.5 to 5 ns | 2.103 to 3.538 ns | 3.019 to 4.801 ns | 1.682 to 2.906 ns | schematic, extracted stage_full loads | CI |
| clkgen early-to-late gap | 0.6 ns | 0.935 ns | 1.197 ns | 0.761 ns | schematic, extracted stage_full loads | CI |
| comparator offset sigma, ten samples, high and low | 15 mV | 8.35 and 7.60 mV | | | extracted | CI |
| comparator decision at 10 mV overdrive, through the decode | 1.5 ns | 2.140 ns | 2.740 ns | 1.829 ns | extracted | CI, not met |
| comparator decision at 1 mV overdrive | 3 ns | no figure | no figure | no figure | extracted | CI, not met |
| modelcheck, device sizes in a failing model bin | 0 | 0 | 0 | 0 | schematic and extracted | CI |

The drawn comparators are slower than their schematic and remember earlier decisions by more than 1 mV, so the two decision rows are open (design notes, comparator notes 14 to 16). With clkgen's kit cells extracted from the kit's layout instead of taken from its SPICE netlists, the longest non-overlap at ss_cold reads 6.189 ns against the 5 ns maximum (design notes, comparator note 18). Both stand in signoff/pending.

### Logic

| Row | Limit | Figure | Netlist | Run |
|---|---|---|---|---|
| logic_bench, failed checks around the model | 0 | 0 of 29,735 codes checked | RTL | CI |
| logic_reset, unknown outputs after reset | 0 | 0 | RTL | CI |
| flow_violations, routing and DRC | 0 | 0 | layout of the logic | CI |
| flow_setup, worst slack at ss_100C_1v60 and ff_n40C_1v95, 5 % derate | 0 ns | 33.734 ns | layout of the logic | CI |
| flow_hold, the same | 0 ns | 0.165 ns | layout of the logic | CI |

The logic has no LVS, because the flow's LVS step does not run as installed.

## Power

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| power while converting, every supply, reference and IBIAS | 6 mW | 1.676 mW | | | extracted | CI |
| powerdown, every pin, EN low, CLK running, 85 C | 5 uA | 0.520 uA | 0.288 uA | 1.743 uA | extracted | CI |

The convert and powerdown runs take the logic as its Yosys netlist on the kit's SPICE cells, so both rows include it; the other whole-macro runs co-simulate it in Icarus. Both runs take the kit cells of clkgen and of the logic from the kit's SPICE netlists, without junctions or wiring, so the power-down figures leave out part of the EN synchroniser's clocked current. In power-down only the EN synchroniser sees CLK, the logic's clock and reset stay within 7 uV of ground, and the bias lines are clamped off.

| Power-down current at ff_hot and 85 C, by block | Current (uA) | Run |
|---|---|---|
| flash2, three comparators | 0.245 | CI |
| each of stages 1 to 6, two comparators each | 0.164 | CI |
| clkgen | 0.499 | CI |
| output buffers, bias and logic (logic 0.012) | 0.015 | CI |
| whole macro, every pin | 1.743 | CI |

These figures take the kit cells of clkgen and the logic from the kit's SPICE netlists, without junctions or wiring, so the clkgen figure leaves out part of the EN synchroniser's clocked current.

## Area

stage_full, which holds stages 1 and 2, is drawn by layout/stage_full.tcl and measures 136.19 x 295.98 um (40,311 um2), clean in DRC and LVS (run CI). The other blocks are not drawn yet, so the area of the macro is an estimate, made by doc/area.py (run A1) as follows:

- stage_full twice, at its drawn area
- stage_scaled four times, as stage_full with the bounding boxes of its capacitor array (dummies included) scaled by the ratio of plate areas and those of its OTA scaled by the ratio of the device areas (gates, plates and resistors) of ota_scaled to ota_full, the switches, comparators and decode kept, and the whole multiplied by stage_full's ratio of cell area to the sum of its instances' bounding boxes (6.03)
- flash2 as 1.5 times stage_full's two comparators, with the same ratio
- bias as stage_full's OTA scaled by the device areas of bias to ota_full, with the same ratio
- clkgen and the 15 output buffers as their kit cells' area at the 55 % utilisation of the logic's floorplan
- the logic as the die of its flow run

| Block | Count | Area each (um2) | Total (um2) | Basis |
|---|---|---|---|---|
| stage_full, stages 1 and 2 | 2 | 40,311 | 80,622 | drawn, 136.19 x 295.98 um |
| stage_scaled, stages 3 to 6 | 4 | 17,753 | 71,014 | capacitor array x 0.249, OTA x 0.364 |
| flash2 | 1 | 4,464 | 4,464 | three comparators of stage_full |
| bias | 1 | 4,596 | 4,596 | stage_full's OTA x 0.504 |
| clkgen and output buffers | 1 | 1,533 | 1,533 | 843 um2 of kit cells |
| logic | 1 | 2,561 | 2,561 | die of the flow, 50.61 x 50.61 um |
| Sum of blocks | | | 164,790 | |

The sum leaves out the wiring between blocks and the reference, supply and clock distribution of the top level, so the macro will be larger than 0.165 mm2.

## Plots

The plots are drawn by `make plots`, which installs matplotlib into a venv under build/ and runs doc/plots.py on the CI run's folders of the model bench at tt and of the wake bench at tt (run P1). No figure in them is typed in.

![Stage-one residue error](residue_error.png)

Stage one's residue error against 2 Vin - D Vref at trim code 1 and tt, from the transistor block run of stage_full (extracted) inside the model bench and from the model's own residue at the same inputs and decisions (run CI). The dotted lines mark the decision levels.

![Model DNL](model_dnl.png)

The model's DNL at trim code 1 and tt, from its slow-ramp histogram (run CI).

![Model spectrum](model_spectrum.png)

The model's spectrum of a coherent 4.978 MHz tone at -1 dBFS, 4096 points, at trim code 1 and tt, with its SNDR (run CI).

![Wake sequence](wake.png)

EN, the preset, DVALID and the code on D at each CLK falling edge during a wake at tt with every CMFB node starting at VSSA, on the whole macro with stage_full extracted (run CI). The input sits at the centre of code 200.

![stage_full layout](stage_full_layout.png)

The layout of stage_full, rendered by `make layout-png` (layout/plot.py) and last committed with commit 78fb801.

## Runs

| Run | Command | Commit | CPU |
|---|---|---|---|
| CI | `bash .ci/run` in a fresh clone with an empty HOME: `signoff run signoff/adc.toml` ending in SIGNOFF OPEN, `signoff run signoff/stage_full.toml` and `signoff run signoff/hot_low.toml` in SIGNOFF PASS | 78759a3 | see doc/cpu_time.md |
| A1 | `make area FLOW_LOG=...`, which runs `$PYTHON_EXE doc/area.py` on the layout drawn by `make layout` and the flow bench's log of run CI | 6982d98 | under 1 s |
| X1 | `make crossings`, which runs `signoff run signoff/crossings.toml -j 6` and writes `doc/crossings.md` | e1ec834 | 94 CPU minutes, 17 minutes of wall time |
| P1 | `make plots MODEL_RUN=... WAKE_RUN=...` on the CI run's folders spec/model/tt and spec/wake/tt_cmfb_start_0 | 78759a3 | 13 s, with the venv's set-up |

After a CI run, its figures replace those labelled CI and its commit goes into this table. The plots and the wake steps are refreshed by `make plots` on that run's folders, which prints every figure that it draws.
