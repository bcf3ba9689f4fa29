odile-stage model_stage: stage one alone at trim codes 0 to 7, eight inputs a code

* one segment a code, each a lead-in cycle and eight conversions
* code c holds from code_start + c segment; every input steps in the non-overlap before ph1
.param segment = 900n
.param code_start = 299.5n
.param in0 = 0
.param in1 = -0.48
.param in2 = -0.36
.param in3 = -0.10
.param in4 = -0.02
.param in5 = 0.03
.param in6 = 0.10
.param in7 = 0.36
.param in8 = 0.48

* trim code as a binary count, one code a segment
vtrim0 trim0_src 0 pulse(0 {vdd} {code_start + segment} 1n 1n {segment - 1n} {2 * segment})
rtrim0 trim0_src trim0 50
vtrim1 trim1_src 0 pulse(0 {vdd} {code_start + 2 * segment} 1n 1n {2 * segment - 1n} {4 * segment})
rtrim1 trim1_src trim1 50
vtrim2 trim2_src 0 pulse(0 {vdd} {code_start + 4 * segment} 1n 1n {4 * segment - 1n} {8 * segment})
rtrim2 trim2_src trim2 50

.include $ROOT/bench/block_fixture.spice

* differential input about vcm through 50 ohm, the same nine levels in every segment
vsrcp srcp 0 pwl(0 0.9 299.5n 0.9
+ 300.5n {0.9 + in0 / 2} 399.5n {0.9 + in0 / 2} 400.5n {0.9 + in1 / 2} 499.5n {0.9 + in1 / 2}
+ 500.5n {0.9 + in2 / 2} 599.5n {0.9 + in2 / 2} 600.5n {0.9 + in3 / 2} 699.5n {0.9 + in3 / 2}
+ 700.5n {0.9 + in4 / 2} 799.5n {0.9 + in4 / 2} 800.5n {0.9 + in5 / 2} 899.5n {0.9 + in5 / 2}
+ 900.5n {0.9 + in6 / 2} 999.5n {0.9 + in6 / 2} 1000.5n {0.9 + in7 / 2} 1099.5n {0.9 + in7 / 2}
+ 1100.5n {0.9 + in8 / 2} 1198.5n {0.9 + in8 / 2} 1199.5n 0.9) r=299.5n
vsrcn srcn 0 pwl(0 0.9 299.5n 0.9
+ 300.5n {0.9 - in0 / 2} 399.5n {0.9 - in0 / 2} 400.5n {0.9 - in1 / 2} 499.5n {0.9 - in1 / 2}
+ 500.5n {0.9 - in2 / 2} 599.5n {0.9 - in2 / 2} 600.5n {0.9 - in3 / 2} 699.5n {0.9 - in3 / 2}
+ 700.5n {0.9 - in4 / 2} 799.5n {0.9 - in4 / 2} 800.5n {0.9 - in5 / 2} 899.5n {0.9 - in5 / 2}
+ 900.5n {0.9 - in6 / 2} 999.5n {0.9 - in6 / 2} 1000.5n {0.9 - in7 / 2} 1099.5n {0.9 - in7 / 2}
+ 1100.5n {0.9 - in8 / 2} 1198.5n {0.9 - in8 / 2} 1199.5n 0.9) r=299.5n
rinp srcp inp 50
rinn srcn inn 50

* stage one as the whole macro has it, sampling in ph1
xstage1 inp inn outp outn vrefp vrefn vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b
+ preset preset_b vbn vbcn vbcp vbp vcmref h l vdda vssa vddd vssd stage_full
xbufh h vssd vssd vddd vddd h_buf sky130_fd_sc_hd__buf_2
xbufl l vssd vssd vddd vddd l_buf sky130_fd_sc_hd__buf_2

* stage two's sampling network: it samples in ph2, auto-zeroes its top plates in ph2e,
* and holds its decision at 0 in ph1
xloadsp outp loadsp ph2 ph2_b vdda vssa sw_sample
xloadfp outp loadfp ph2 ph2_b vdda vssa sw_sample
xloadsn outn loadsn ph2 ph2_b vdda vssa sw_sample
xloadfn outn loadfn ph2 ph2_b vdda vssa sw_sample
xloadazp loadp vcm ph2e ph2e_b vdda vssa sw_reset
xloadazn loadn vcm ph2e ph2e_b vdda vssa sw_reset
xloadrp loadsp vcm ph1 ph1_b vdda vssa sw_ref
xloadrn loadsn vcm ph1 ph1_b vdda vssa sw_ref
xloadflp loadfp vcm ph1 ph1_b vdda vssa sw_sample
xloadfln loadfn vcm ph1 ph1_b vdda vssa sw_sample
xloadcsp1 loadp loadsp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xloadcsp2 loadp loadsp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xloadcfp1 loadp loadfp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xloadcfp2 loadp loadfp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xloadcsn1 loadn loadsn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xloadcsn2 loadn loadsn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xloadcfn1 loadn loadfn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xloadcfn2 loadn loadfn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

* estimated wire loads as in adc_top and the loop bench
cwoutp outp vssa 10f
cwoutn outn vssa 10f
cwloadp loadp vssa 5f
cwloadn loadn vssa 5f

.option klu method=gear

.control
save srcp srcn outp outn h l trim0 trim1 trim2
tran 0.25n 7.5u 0 0.5n
linearize
let vin = v(srcp) - v(srcn)
let residue = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vin residue h l trim0 trim1 trim2
.endc
.end
