odile-stage powerdown: every pin's current with EN low and CLK running
.include $ROOT/trim/codes.spice
.include $ROOT/bench/fixture.spice

* the logic as its synthesised gates on the kit's cells, so that its current is counted
.include $ROOT/build/rtl/adc_logic_gates.spice

ven en_src 0 0
ren en_src en 50

* corners every 40 ps for the first 4 ns hold the steps short, so that a latch which the operating
* point leaves at its balance point regenerates; Gear's 0.5 ns steps would hold it there at tens of uA
vbreakpoints breakpoints 0 pulse(0 1 0 40p 40p 40p 160p 25)
rbreakpoints breakpoints 0 1k

vsrcp srcp 0 1.041602
vsrcn srcn 0 0.758398
rinp srcp inp 50
rinn srcn inn 50

* the macro with each block's supplies and references through its own source, for the table by block
.include $ROOT/build/powerdown/adc_top_split.spice
.include $ROOT/build/powerdown/measures.spice
xdut inp inn vrefp vrefn vcm ibias clk en trim0 trim1 trim2
+ d0 d1 d2 d3 d4 d5 d6 d7 dvalid vdda vddd vssa vssd adc_top_split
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
save vvdda#branch vvddd#branch vvrefp#branch vvrefn#branch vvcm#branch vmibias#branch
+ vsrcp#branch vsrcn#branch vclk#branch ven#branch vtrim0#branch vtrim1#branch vtrim2#branch
+ xdut.logic_clk xdut.ensync
tran 0.5n 1u

* the logic's clock and reset must stay low while CLK runs
meas tran logic_clk_max_v max v(xdut.logic_clk) from=0.5u to=1u
meas tran ensync_max_v max v(xdut.ensync) from=0.5u to=1u

* the last five clock cycles, each pin's mean current, summed by magnitude
let total = 0
foreach pin vvdda vvddd vvrefp vvrefn vvcm vmibias vsrcp vsrcn vclk ven vtrim0 vtrim1 vtrim2
  meas tran mean_$pin avg i($pin) from=0.5u to=1u
  let total = total + abs(mean_$pin)
end
let i_ua = total * 1e6
echo "i_ua = $&i_ua"
.endc
.end
