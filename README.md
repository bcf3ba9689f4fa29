# odile-stage

odile-stage is an 8-bit, 10 MS/s pipelined ADC hard macro on SKY130 for the baseband of a duty-cycled radio receiver. It sleeps with every bias current off and wakes from power-down to a correct code within 2 us, so the receiver can power it down between packets. Six fully differential 1.5-bit stages and a 2-bit flash resolve 8 bits. Each stage is a flip-around MDAC with bottom-plate sampling, OTA auto-zero and equal sampling and feedback capacitors of cap_mim_m3_1. The redundancy of the 1.5-bit stages absorbs comparator offsets up to a quarter of the reference.

```
INP,INN ─► stage 1 ─► stage 2 ─► stage 3 ─► stage 4 ─► stage 5 ─► stage 6 ─► flash2
           stage_full stage_full stage_scaled (one cell, four instances)     │
              │2         │2         │2 ...                                    │2
              └──────────┴──────────┴──── align + correct (SystemVerilog) ───► D[7:0], DVALID
CLK, EN ─► clkgen (kit cells, synchroniser, wake sequencer) ─► ph1, ph1e, ph2, ph2e, preset
IBIAS, TRIM[2:0], EN ─► bias ─► tail and cascode bias lines to every OTA
```

The instant-on wake sets the design apart. In power-down every bias line is clamped to its off rail and the clocks stop with every switch open, so only leakage flows. On EN the bias is released at once and clkgen holds a preset for three CLK cycles, during which every OTA output and top plate is tied to VCM and every CMFB capacitor, main and refresh, is charged directly between VCM and its nominal control voltage. Whatever state the CMFB held before is overwritten within the preset, instead of decaying over tens of refresh cycles. DVALID rises with the code of the first sample taken after the preset.

## Results

Every figure below was made by the CI run of commit 78759a3 on 2026-12-24 (`bash .ci/run` in a fresh clone with an empty HOME on the 8-core development machine, `signoff run signoff/adc.toml` ending in SIGNOFF OPEN, and `signoff run signoff/stage_full.toml` and `signoff run signoff/hot_low.toml` in SIGNOFF PASS). Both instances of stage_full (stages 1 and 2) run as the netlist extracted from its layout, capacitance only, in every whole-macro row, in the residue rows, in the comparator and clkgen benches and in the model's block runs. Every other block is simulated from its schematic, with estimated wire loads. The convert and powerdown benches run the logic as its Yosys netlist on the kit's SPICE cells, and the other whole-macro benches co-simulate it in Icarus through d_cosim. The trim is at code 1 for every process, the code that `make trim` found. Corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C) and ff_hot (1.89 V, 85 C), and the power-down row runs each corner at 85 C. The datasheet, `doc/datasheet.md`, is the reference manual of the macro, with its pins, timing, wake sequence, trim procedure, performance by corner, power, area and plots.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| convert_typ, worst code error of 16 near-Nyquist conversions | 1 LSB | 0.637 LSB | | | extracted, logic as gates | met |
| power while converting | 6 mW | 1.676 mW | | | extracted, logic as gates | met |
| ramp, worst code error of 40 conversions | 1 LSB | 0.000 LSB | 0.000 LSB | 1.000 LSB | extracted | met, one code off at ff_hot |
| wake, enable to first correct code, either CMFB start | 2 us | 0.900 us | 0.900 us | 0.900 us | extracted | met |
| wake_stretch | 1 us | 0.900 us | 0.900 us | 0.900 us | extracted | met (stretch) |
| wake_preset, preset length after EN, either CMFB start | 3 cycles | 3 | 3 | 3 | extracted | met |
| residue, stage one at the end of amplification | 2 mV | 1.182 mV | 0.980 mV | 1.669 mV | extracted | met |
| residue_mismatch, worst of ten samples | 2 mV | 1.534 mV | | | extracted | met |
| residue_preset and residue_preset_mismatch, preset length | 3 cycles | 3, and 3 in every sample | 3 | 3 | extracted | met |
| powerdown, every pin, 85 C | 5 uA | 0.520 uA | 0.288 uA | 1.743 uA | extracted, logic as gates | met |
| model_dnl, slow-ramp histogram after trim | 0.5 LSB | 0.155 LSB | 0.248 LSB | 0.328 LSB | model | met |
| model_sndr, 4.978 MHz at -1 dBFS, noise an estimate from kT/C and .noise | 47 dB | 48.546 dB | 48.398 dB | 48.380 dB | model | met, stretch 48 dB met |
| model_agreement, stage-one residue, model against transistors | 1 mV | 0.383 mV | 0.373 mV | 0.504 mV | model and extracted | met |
| model_trim_code, the search at tt against the committed code | 0 | 0 | | | model | met |
| stability_dm, worst OTA and phase | 60 deg | 76.85 deg | 66.41 deg | 76.93 deg | schematic | met |
| stability_cm, worst OTA and phase | 45 deg | 91.82 deg | 93.45 deg | 91.57 deg | schematic | met |
| modelcheck, sizes in a failing model bin, at -40, 27 and 85 C | 0 | 0 | 0 | 0 | schematic and extracted | met |
| clkgen non-overlap, shortest and longest | 1.5 to 5 ns | 2.103 to 3.538 ns | 3.019 to 4.801 ns | 1.682 to 2.906 ns | schematic, two extracted stage_full loads | met |
| clkgen early-to-late gap | 0.6 ns | 0.935 ns | 1.197 ns | 0.761 ns | schematic, two extracted stage_full loads | met |
| comparator offset sigma, ten samples, +Vref/4 and -Vref/4 | 15 mV | 8.35 and 7.60 mV | | | extracted | met |
| comparator decision at 10 mV overdrive, through the decode | 1.5 ns | 2.140 ns | 2.740 ns | 1.829 ns | extracted | not met |
| comparator decision at 1 mV overdrive | 3 ns | no figure | no figure | no figure | extracted | not met, see below |
| bias lines within 1 % after EN | 250 ns | 223.1 ns | 241.4 ns | 211.2 ns | schematic | met |
| logic_bench, failed checks of the logic around the model | 0 | 0 of 29,735 codes | | | RTL | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | RTL | met |
| flow_violations, flow_setup, flow_hold, slow and fast Liberty with a 5 % derate | 0, 0 ns, 0 ns | 0, 33.734 ns, 0.165 ns | | | layout of the logic | met |
| stage_full alone: DRC errors, LVS | 0, match | 0, match | | | layout | met |
| stage_full alone: residue, with the kit cells of clkgen, bias and stage_scaled extracted | 2 mV | 1.200 mV | 1.019 mV | 1.691 mV | extracted | met |
| hot_low: residue of stage_full alone at 1.71 V and 85 C, both end inputs at full scale, each after the other, in the tt, ss and ff columns | 2 mV | 1.625 mV | 1.658 mV | 1.937 mV | extracted | met |

The comparators run with their own extracted wiring, and the drawn ones are slower than the schematic and remember earlier decisions by more than 1 mV, so a 1 mV step from the measured threshold does not flip them and that row has no figure (design notes, comparator notes 14 to 16). The memory lasts about one decision, so the threshold bench reads each threshold with three short rising ramps of 10, 1 and 0.25 mV (comparator note 17). The ten mismatch samples of the residue spread from 1.093 to 1.534 mV (mean 1.263 mV, sample sigma 0.142 mV, mean plus three sigma 1.69 mV), against the 1.4 mV that the mismatch-margin row of `signoff/pending` asks for. A second draw of ten samples at the former code 4 (seed 7, outside CI) reached 2.084 mV in one sample, over the 2 mV limit. Mismatch moves stage one's output common mode by tens of millivolts, and the residue's gain error grows steeply above 0.9 V of common mode (design notes, OTAs, note 12).

The model is real-number SystemVerilog (model/) that follows the stage equation: capacitor ratio, gain error against output swing, offset, settling time constant and slew, comparator thresholds and input-referred noise. The model bench (bench/model.py) takes them at each corner from block runs: stage one alone at trim codes 0 to 7 with its phases from sources through 50 ohm, loaded by stage two's sampling network, its comparators and the flash on slow ramps, and both OTAs' .noise. Its noise is an estimate from kT/C and .noise. Stages 3 to 6 take stage one's fitted amplifier figures with their own capacitors, thresholds and noise, because stage_scaled has no block run of its own. `make trim` runs the bench's search at 27 C and 1.80 V for each process and writes the codes to `trim/codes.spice` (design notes, model and trim). At code 1 the bias lines first settled in 269 ns at ss_cold, and the bias cell was changed so that they settle within 250 ns (model and trim, note 3). The logic holds preset at the falling edge of its clock, since its bench showed DVALID rising a cycle early once its clock lagged preset (logic, note 8).

signoff/hot_low.toml holds the residue row of stage_full alone at 1.71 V and 85 C for each process, with both end inputs at full scale, where the PMOS cascodes of ota_full have least headroom. vbcp's diode was widened so that the cascodes and their loads share that headroom (design notes, OTAs, note 13), and the residue testbench's inputs step 4 ns after each CLK rising edge, because a step during the last nanosecond of amplification fed through the open sampling switches onto the held bottom plates (whole converter, note 15). Every residue testbench takes the low end after mid-scale and again after the high end, and the high end after the low end, because stage one still settles in the last nanoseconds of amplification and part of a full-scale step between samples reaches the residue. The bias cell's vbp and vcmref diodes are sized so that every OTA carries 22 % more current at each code than its trim legs alone give, which lets stage one settle after a full-scale step at ss, 1.71 V and 85 C (design notes, whole converter, note 17).

The convert run fits an aperture delay of 1.0 ns, the time by which the effective sampling instant precedes ph1e's falling edge (about 0.3 ns before the CLK falling edge at tt), and a latency of 3.49 CLK cycles from the sampling edge to the output edge. The ramp levels sit at code centres, so a correct code has no error at all. At ff_hot the lowest level, code 4, carries half an LSB of error from stages 1 to 4 at full swing, and it lands one code off since vbcp's diode was widened (design notes, whole converter, note 16). The last eight levels are one LSB apart, so that stage 6 and the flash see every sub-range. stage_full's own configuration lists the drawn cell alone, and its residue testbench takes clkgen, bias and stage_scaled from their netlists. signoff then extracts the kit cells of that testbench from the kit's layout, while the whole-macro runs take clkgen's and the logic's kit cells from the kit's SPICE netlists, which have no junction areas and no wiring. The clock phases are slower there, and the residue error reads 0.018 to 0.039 mV higher than in the whole-macro row (design notes, whole converter, note 12). The clkgen bench with its kit cells extracted reads a longest non-overlap of 6.189 ns at ss_cold, over the 5 ns maximum that the whole-macro row meets at 4.801 ns (design notes, comparator note 18), and `signoff/pending` lists both.

Four planted faults, each a patch to a copy, are caught in the CI run: the NMOS cascodes of ota_full ten times too wide (stability_dm), stage one's NMOS cascodes drawn at minimum length (model_dnl), stage 6's bits caught half a cycle late (logic_bench), and a feedback unit wired as a sampling unit in the layout (LVS of stage_full). Rows that are not met and parts that are not built stand in `signoff/pending`, which `make check` prints. CPU times are in `doc/cpu_time.md`, and the runs made once outside CI (power-down by block, mismatch samples, EN pulse, model check, crossings, trim-code sweep) are in `doc/records.md`, `doc/crossings.md` and `doc/trim_sweep.md`.

The layout of stage_full (136 x 296 um, 40,311 um2) is drawn by `layout/stage_full.tcl`. The eight 200 fF units of Cs and Cf sit in one row inside a ring of dummies, each side a common-centroid Cs Cf Cf Cs group, the N side mirroring the P side. The OTA input pair is interdigitated between dummies, and the switch sets, the OTA and the CMFB rows are mirror images about one axis. The decode row sits between the reference switches and the two comparator rows, so that the select lines and latch outputs cross one row each.

![stage_full layout](doc/stage_full_layout.png)

## Usage

The project needs the tools of the chip machine on PATH: ngspice 45 with its XSPICE code models and the Icarus bridge (ivlng), xschem, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Python 3 with numpy, and `signoff`, the sign-off command that judges every row of the specification. The SKY130 kit must be under `$PDK_ROOT` (default `/opt/pdk`).

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf, draws stage_full, builds the logic for co-simulation and as kit cells (Yosys), builds the model, and runs the typical conversion (`signoff sim signoff/adc.toml convert --corner tt`) |
| `make check` | installs the Python test packages, runs the pytest tests of the measurements, prints `signoff/pending`, and runs `signoff run` on `signoff/adc.toml` and, beside it on two cores, on `signoff/stage_full.toml`, whose log follows adc's |
| `make layout`, `make layout-png` | draws stage_full into `build/layout/stage_full.gds`, and renders `doc/stage_full_layout.png` from it |
| `make en-pulse` | the recorded whole-macro run with a 30 ns EN pulse at every corner (`signoff/records.toml`) |
| `make crossings` | the block benches at the crossings of the ranges, written to `doc/crossings.md` |
| `make trim-sweep` | residue and loop at trim codes 1 to 7 at every corner, written to `doc/trim_sweep.md` |
| `make trim` | the production trim: the model bench at 27 C and 1.80 V for each process, written to `trim/codes.spice` |
| `make flow` | the logic through the kit's stock OpenROAD flow into `build/flow` |
| `make plots`, `make area` | the datasheet's plots from a model and a wake run folder (matplotlib in a venv under `build/`), and the macro's area estimate |

`signoff run` ends in one verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. `signoff/crossings.toml` and `signoff/records.toml` hold runs made once outside CI, so `make check` leaves them out.

## Repository

| Folder | Content |
|---|---|
| xschem | leaf schematics (ota_full, ota_scaled, bias, comparator, sw_sample, sw_ref, sw_reset, clkgen) and xschemrc |
| netlist | hand-written SPICE of stage_full, stage_scaled, flash2, adc_top and the co-simulation wrapper of the logic |
| layout | Magic Tcl script of stage_full and the script that renders its PNG |
| rtl | alignment and correction logic in SystemVerilog, its co-simulation wrapper, its synthesis script and the converter of its gate netlist to SPICE, its self-checking bench with a stand-in for clkgen, and its reset testbench |
| model | real-number SystemVerilog model of the stages and the flash, and its testbench |
| flow | OpenROAD configuration, constraints, the flow script and the flow bench of the logic |
| bench | ngspice decks, the bench fixtures, the block benches, the model bench and its block runs, and the code, residue, loop and model-check measurements |
| trim | the trim procedure, the trim codes it generates and the trim-code sweep |
| signoff | configurations, locked limits and the pending list |
| tests | pytest tests of the measurements, and the planted faults |
| doc | datasheet with its plots and their script, area estimate, design review table, design notes, CPU times and recorded runs |
