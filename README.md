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

Every figure below is on transistors, from the schematic netlists (no block is drawn yet), with the logic co-simulated in Icarus through d_cosim, and at trim code 4 (the trim procedure is not built yet). The run that made each figure is named in the last column.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|

Rows that are not met and parts that are not built stand in `signoff/pending`, which `make check` prints.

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
