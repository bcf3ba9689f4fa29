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

Every figure below was made by the CI run of commit 0a86dd0 on 2026-12-22 (`bash .ci/run` in a fresh clone with an empty HOME on the 8-core development machine, 39.7 minutes, `signoff run signoff/adc.toml` ending in SIGNOFF OPEN and `signoff run signoff/stage_full.toml` in SIGNOFF PASS). Both instances of stage_full (stages 1 and 2) run as the netlist extracted from its layout, capacitance only, in every whole-macro row, in the residue rows and in the comparator and clkgen benches, which instantiate the drawn cell. Every other block is simulated from its schematic, with estimated wire loads. The logic is co-simulated in Icarus through d_cosim, and the trim is at code 4, because the trim procedure is not built yet. Corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C) and ff_hot (1.89 V, 85 C), and the power-down row runs each corner at 85 C.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| convert_typ, worst code error of 16 near-Nyquist conversions | 1 LSB | 0.649 LSB | | | extracted | met |
| power while converting | 6 mW | 1.764 mW | | | extracted | met, logic not counted |
| ramp, worst code error of 40 conversions | 1 LSB | 0.000 LSB | 0.000 LSB | 0.000 LSB | extracted | met |
| wake, enable to first correct code, either CMFB start | 2 us | 0.900 us | 0.900 us | 0.900 us | extracted | met |
| wake_stretch | 1 us | 0.900 us | 0.900 us | 0.900 us | extracted | met (stretch) |
| wake_preset, preset length after EN, either CMFB start | 3 cycles | 3 | 3 | 3 | extracted | met |
| residue, stage one at the end of amplification | 2 mV | 1.238 mV | 1.142 mV | 1.830 mV | extracted | met |
| residue_mismatch, worst of ten samples | 2 mV | 1.581 mV | | | extracted | met |
| residue_preset and residue_preset_mismatch, preset length | 3 cycles | 3, and 3 in every sample | 3 | 3 | extracted | met |
| powerdown, every pin, 85 C | 5 uA | 0.446 uA | 0.245 uA | 1.712 uA | extracted | met |
| stability_dm, worst OTA and phase | 60 deg | 76.69 deg | 65.35 deg | 77.01 deg | schematic | met |
| stability_cm, worst OTA and phase | 45 deg | 91.99 deg | 93.76 deg | 91.68 deg | schematic | met |
| modelcheck, sizes in a failing model bin, at -40, 27 and 85 C | 0 | 0 | 0 | 0 | schematic and extracted | met |
| clkgen non-overlap, shortest and longest | 1.5 to 5 ns | 2.103 to 3.538 ns | 3.019 to 4.801 ns | 1.682 to 2.906 ns | schematic, two extracted stage_full loads | met |
| clkgen early-to-late gap | 0.6 ns | 0.935 ns | 1.197 ns | 0.761 ns | schematic, two extracted stage_full loads | met |
| comparator offset sigma, ten samples, +Vref/4 and -Vref/4 | 15 mV | 8.35 and 7.60 mV | | | extracted | met |
| comparator decision at 10 mV overdrive, through the decode | 1.5 ns | 2.140 ns | 2.740 ns | 1.829 ns | extracted | not met |
| comparator decision at 1 mV overdrive | 3 ns | no figure | no figure | no figure | extracted | not met, see below |
| bias lines within 1 % after EN | 250 ns | 199.3 ns | 227.4 ns | 191.5 ns | schematic | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | RTL | met |
| stage_full alone: DRC errors, LVS | 0, match | 0, match | | | layout | met |
| stage_full alone: residue, with the kit cells of clkgen, bias and stage_scaled extracted | 2 mV | 1.297 mV | 1.206 mV | 1.876 mV | extracted | met |
| model_dnl, model_sndr, model_agreement | | | | | | model not built |
| logic_bench, flow_violations, flow_setup, flow_hold | | | | | | bench and flow not built |

The comparators run with their own extracted wiring, and the drawn ones are slower than the schematic and remember earlier decisions by more than 1 mV, so a 1 mV step from the measured threshold does not flip them and that row has no figure (design notes, comparator notes 14 to 16). The memory lasts about one decision, so the threshold bench reads each threshold with three short rising ramps of 10, 1 and 0.25 mV (comparator note 17). The ten mismatch samples of the residue spread from 1.141 to 1.581 mV (mean 1.317 mV, sigma 0.143 mV, mean plus three sigma 1.75 mV), against the 1.4 mV that the mismatch-margin row of `signoff/pending` asks for. A second draw of ten samples (seed 7, outside CI) reached 2.084 mV in one sample, over the 2 mV limit. Mismatch moves stage one's output common mode by tens of millivolts (894 to 959 mV over the ten samples of the CI run of f248e5a), and the residue's gain error grows steeply above 0.9 V of common mode (design notes, OTAs, note 12); which devices carry the spread is not traced yet.

The convert run fits an aperture delay of 0.9 ns and a latency of 3.49 CLK cycles from the sampling edge to the output edge. The ramp levels sit at code centres, so a correct code has no error at all, and its last eight levels are one LSB apart, so that stage 6 and the flash see every sub-range. The power row leaves out the logic, which draws no current in d_cosim. stage_full's own configuration lists the drawn cell alone, and its residue testbench takes clkgen, bias and stage_scaled from their netlists. signoff then extracts the kit cells of that testbench from the kit's layout, while the whole-macro runs take clkgen's kit cells from the kit's SPICE netlists, which have no junction areas and no wiring. The clock phases are slower there, and the residue error reads 0.05 to 0.06 mV higher than in the whole-macro row at every corner (design notes, whole converter, note 12). The whole-macro rows are still to be run with extracted kit cells. The clkgen bench with its kit cells extracted reads a longest non-overlap of 6.189 ns at ss_cold, over the 5 ns maximum that the whole-macro row meets at 4.801 ns (design notes, comparator note 18), and `signoff/pending` lists both. Rows that are not met and parts that are not built stand in `signoff/pending`, which `make check` prints. CPU times are in `doc/cpu_time.md`, and the runs made once outside CI (power-down by block, mismatch samples, EN pulse, model check, crossings, trim-code sweep) are in `doc/records.md`, `doc/crossings.md` and `doc/trim_sweep.md`.

The layout of stage_full (136 x 296 um, 40,311 um2) is drawn by `layout/stage_full.tcl`. The eight 200 fF units of Cs and Cf sit in one row inside a ring of dummies, each side a common-centroid Cs Cf Cf Cs group, the N side mirroring the P side. The OTA input pair is interdigitated between dummies, and the switch sets, the OTA and the CMFB rows are mirror images about one axis. The decode row sits between the reference switches and the two comparator rows, so that the select lines and latch outputs cross one row each.

![stage_full layout](doc/stage_full_layout.png)

## Usage

The project needs the tools of the chip machine on PATH: ngspice 45 with its XSPICE code models and the Icarus bridge (ivlng), xschem, Icarus Verilog, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Python 3 with numpy, and `signoff`, the sign-off command that judges every row of the specification. The SKY130 kit must be under `$PDK_ROOT` (default `/opt/pdk`).

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf, draws stage_full, builds the logic for co-simulation, and runs the typical conversion (`signoff sim signoff/adc.toml convert --corner tt`) |
| `make check` | installs the Python test packages, runs the pytest tests of the measurements, prints `signoff/pending`, and runs `signoff run` on `signoff/adc.toml` and, beside it on two cores, on `signoff/stage_full.toml`, whose log follows adc's |
| `make layout`, `make layout-png` | draws stage_full into `build/layout/stage_full.gds`, and renders `doc/stage_full_layout.png` from it |
| `make en-pulse` | the recorded whole-macro run with a 30 ns EN pulse at every corner (`signoff/records.toml`) |
| `make crossings` | the block benches at the crossings of the ranges, written to `doc/crossings.md` |
| `make trim-sweep` | residue and loop at trim codes 1 to 7 at every corner, written to `doc/trim_sweep.md` |

`signoff run` ends in one verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. `signoff/crossings.toml` and `signoff/records.toml` hold runs made once outside CI, so `make check` leaves them out.

## Repository

| Folder | Content |
|---|---|
| xschem | leaf schematics (ota_full, ota_scaled, bias, comparator, sw_sample, sw_ref, sw_reset, clkgen) and xschemrc |
| netlist | hand-written SPICE of stage_full, stage_scaled, flash2, adc_top and the co-simulation wrapper of the logic |
| layout | Magic Tcl script of stage_full and the script that renders its PNG |
| rtl | alignment and correction logic in SystemVerilog, its co-simulation wrapper and reset testbench |
| bench | ngspice decks, the bench fixture, the block benches, and the code, residue, loop and model-check measurements |
| trim | trim codes by process and the trim-code sweep |
| signoff | configurations, locked limits and the pending list |
| tests | pytest tests of the measurements, and the planted faults |
| doc | design review table, design notes, CPU times, recorded runs and the layout plot |
