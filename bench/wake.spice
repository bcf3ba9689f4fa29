odile-stage wake: enable to first correct code from a CMFB state at either rail
.include $ROOT/trim/codes.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/logic_cosim.spice

* EN rises 50 ps before the CLK edge at 101.5 ns, inside the synchroniser's setup window
* en_ns moves the middle of its 1 ns ramp across that window
.param en_ns = 101.45
ven en_src 0 pwl(0 0 {en_ns * 1e-9 - 0.5e-9} 0 {en_ns * 1e-9 + 0.5e-9} {vdd})
ren en_src en 50

* DC input at the centre of code 200
vsrcp srcp 0 1.041602
vsrcn srcn 0 0.758398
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

* every CMFB control node starts at the rail that cmfb_start names
.ic v(xdut.xstage1.cmfb)={cmfb_start*vdd} v(xdut.xstage2.cmfb)={cmfb_start*vdd}
+ v(xdut.xstage3.cmfb)={cmfb_start*vdd} v(xdut.xstage4.cmfb)={cmfb_start*vdd}
+ v(xdut.xstage5.cmfb)={cmfb_start*vdd} v(xdut.xstage6.cmfb)={cmfb_start*vdd}

.control
save clk en dvalid d0 d1 d2 d3 d4 d5 d6 d7 srcp srcn xdut.ph1e xdut.preset
tran 0.5n 2.4u

let ph1e = v(xdut.ph1e)
let preset = v(xdut.preset)
set wr_singlescale
set wr_vecnames
wrdata wave.txt clk ph1e dvalid d0 d1 d2 d3 d4 d5 d6 d7 srcp srcn en preset
.endc
.end
