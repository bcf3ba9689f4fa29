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

Every figure below was made by the CI run of commit b401578 on 2026-12-20 (`bash .ci/run` in a fresh clone with an empty HOME on the 8-core development machine, 40.7 minutes, `signoff run signoff/adc.toml` ending in SIGNOFF OPEN). The CI run of commit 91a73bf gave the same figures. All are on transistors from the schematic netlists, since no block is drawn yet, with the logic co-simulated in Icarus through d_cosim and the trim at code 4, because the trim procedure is not built yet. Corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C) and ff_hot (1.89 V, 85 C). The power-down row runs each corner at 85 C.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| convert_typ, worst code error of 16 near-Nyquist conversions | 1 LSB | 0.654 LSB | | | met |
| power while converting | 6 mW | 1.685 mW | | | met, logic not counted |
| ramp, worst code error of 40 conversions | 1 LSB | 0.000 LSB | 0.000 LSB | 0.000 LSB | met |
| wake, enable to first correct code, either CMFB start | 2 us | 0.900 us | 0.900 us | 0.900 us | met |
| wake_stretch | 1 us | 0.900 us | 0.900 us | 0.900 us | met (stretch) |
| residue, stage one at the end of amplification | 2 mV | 0.680 mV | 0.543 mV | 1.011 mV | met |
| residue_mismatch, worst of ten samples | 2 mV | 1.466 mV | | | met |
| powerdown, every pin, 85 C | 5 uA | 0.845 uA | 7.737 uA | 4.394 uA | not met |
| stability_dm, worst OTA and phase | 60 deg | 78.09 deg | 66.38 deg | 78.56 deg | met |
| stability_cm, worst OTA and phase | 45 deg | 92.00 deg | 93.77 deg | 91.73 deg | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | met |
| model_dnl, model_sndr, model_agreement | | | | | model not built |
| logic_bench, flow_violations, flow_setup, flow_hold | | | | | bench and flow not built |

The convert run also fits an aperture delay of 0.8 ns and a latency of 3.49 CLK cycles from the sampling edge to the output edge. The ramp levels sit at code centres, so a correct code has no error at all. Its last eight levels are one LSB apart, so that stage 6 and the flash see every sub-range. The power row leaves out the logic, which draws no current in d_cosim. Rows that are not met and parts that are not built stand in `signoff/pending`, which `make check` prints. CPU times are in `doc/cpu_time.md`.

## Usage

The project needs the tools of the chip machine on PATH: ngspice 45 with its XSPICE code models and the Icarus bridge (ivlng), xschem, Icarus Verilog, Python 3 with numpy, and `signoff`, the sign-off command that judges every row of the specification. The SKY130 kit must be under `$PDK_ROOT` (default `/opt/pdk`).

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf, builds the logic for co-simulation, and runs the typical conversion (`signoff sim signoff/adc.toml convert --corner tt`) |
| `make check` | installs the Python test packages, runs the pytest tests of the measurements, prints `signoff/pending`, and runs `signoff run` on each configuration in `signoff/` |

`signoff run` ends in one verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, and the first cut ends there.

## Repository

| Folder | Content |
|---|---|
| xschem | leaf schematics (ota_full, ota_scaled, bias, comparator, sw_sample, sw_ref, sw_reset, clkgen) and xschemrc |
| netlist | hand-written SPICE of stage_full, stage_scaled, flash2, adc_top and the co-simulation wrapper of the logic |
| rtl | alignment and correction logic in SystemVerilog, its co-simulation wrapper and reset testbench |
| bench | ngspice decks, the bench fixture and the code and residue measurements |
| trim | trim codes by process |
| signoff | configuration, locked limits and the pending list |
| tests | pytest tests of the measurements |
| doc | design review table, design notes and CPU times |
