* fixture: supplies, references, clock, trim and bias current for a whole-macro bench
* process_index and vdd come from the corner

* KLU cuts the matrix factor time of the whole macro by a factor of six
* Gear integration, because trapezoidal steps of 0.5 ns made a wake flop's output
* flip at a falling clock edge in one mismatch sample and shifted the phases a cycle
.option klu method=gear

.param trim0_level = {vdd * (trim_code - 2 * floor(trim_code / 2))}
.param trim1_level = {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
.param trim2_level = {vdd * floor(trim_code / 4)}

* supplies
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 0.5
vvddd vddd_src 0 {vdd}
rvddd vddd_src vddd 0.5
vvssa vssa 0 0
vvssd vssd 0 0

* references and common mode through 50 ohm
vvrefp vrefp_src 0 1.15
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 0.65
rvrefn vrefn_src vrefn 50
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50

* bias current from a kit PMOS mirror at vdd
vvibias ibias_sup 0 {vdd}
iibias pmirror 0 10u
vmibias ibias_mirror ibias 0
xpdiode pmirror pmirror ibias_sup ibias_sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xpmirror ibias_mirror pmirror ibias_sup ibias_sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* 10 MHz clock through 50 ohm, rising edges centred at 1.5 ns + k 100 ns
vclk clk_src 0 pulse(0 {vdd} 1n 1n 1n 49n 100n)
rclk clk_src clk 50

* trim code through 50 ohm
vtrim0 trim0_src 0 {trim0_level}
rtrim0 trim0_src trim0 50
vtrim1 trim1_src 0 {trim1_level}
rtrim1 trim1_src trim1 50
vtrim2 trim2_src 0 {trim2_level}
rtrim2 trim2_src trim2 50

.include $ROOT/netlist/stage_full.spice
.include $ROOT/netlist/stage_scaled.spice
.include $ROOT/netlist/flash2.spice
.include $ROOT/netlist/adc_top.spice
