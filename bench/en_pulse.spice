odile-stage en_pulse: EN low for 30 ns after the first valid codes, input stepped just before
.include $ROOT/trim/codes.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/logic_cosim.spice

* EN rises inside the synchroniser's setup window, then falls for 30 ns across a CLK falling edge
ven en_src 0 pwl(0 0 100.95n 0 101.95n {vdd} 1329.5n {vdd} 1330.5n 0 1359.5n 0 1360.5n {vdd})
ren en_src en 50

* centre of code 200, then of code 60, so a sample from before the pulse marked valid after it reads wrong
vsrcp srcp 0 pwl(0 1.041602 1309.5n 1.041602 1310.5n 0.768164)
vsrcn srcn 0 pwl(0 0.758398 1309.5n 0.758398 1310.5n 1.031836)
rinp srcp inp 50
rinn srcn inn 50

xdut inp inn vrefp vrefn vcm ibias clk en trim0 trim1 trim2
+ d0 d1 d2 d3 d4 d5 d6 d7 dvalid vdda vddd vssa vssd adc_top
* output loads
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cd4 d4 0 20f
cd5 d5 0 20f
cd6 d6 0 20f
cd7 d7 0 20f
cdvalid dvalid 0 20f

.control
save clk en dvalid d0 d1 d2 d3 d4 d5 d6 d7 srcp srcn xdut.ph1e
tran 0.5n 2.6u

let ph1e = v(xdut.ph1e)
set wr_singlescale
set wr_vecnames
wrdata wave.txt clk ph1e dvalid d0 d1 d2 d3 d4 d5 d6 d7 srcp srcn en
.endc
.end
