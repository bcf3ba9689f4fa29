odile-stage convert: sixteen conversions of a near-Nyquist sine after wake
.include $ROOT/trim/codes.spice
.include $ROOT/bench/fixture.spice

* the logic as its synthesised gates on the kit's cells, so that its current is counted
.include $ROOT/build/rtl/adc_logic_gates.spice

* enable at 50 ns
ven en_src 0 pwl(0 0 50n 0 51n {vdd})
ren en_src en 50

* coherent tone, 7 cycles in 16 samples at 10 MS/s, 0.45 V peak differential (-0.9 dBFS)
vsrcp srcp 0 sin(0.9 0.225 4.375meg 0 0 30)
vsrcn srcn 0 sin(0.9 -0.225 4.375meg 0 0 30)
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
+ vdda_src vddd_src vrefp_src vrefn_src vcm_src ibias_sup
+ vvdda#branch vvddd#branch vvrefp#branch vvrefn#branch vvcm#branch vmibias#branch
tran 0.5n 2.7u

let ph1e = v(xdut.ph1e)
set wr_singlescale
set wr_vecnames
wrdata wave.txt clk ph1e dvalid d0 d1 d2 d3 d4 d5 d6 d7 srcp srcn en

* power of every supply, reference and the bias input, while converting
let p_total = -(v(vdda_src)*i(vvdda) + v(vddd_src)*i(vvddd) + v(vrefp_src)*i(vvrefp) + v(vrefn_src)*i(vvrefn) + v(vcm_src)*i(vvcm)) + v(ibias_sup)*i(vmibias)
meas tran p_w avg p_total from=1u to=2.7u
let p_mw = p_w * 1000
echo "p_mw = $&p_mw"
.endc
.end
