* enable at 50 ns
ven en_src 0 pwl(0 0 50n 0 51n {vdd})
ren en_src en 50

* either side of both decision levels at +-125 mV, and both ends at end_input from VCM
* on each side, which the deck sets
* the low end comes first after mid-scale and again after the high end, and the high end
* after the low end, since the residue still carries part of a full-scale step between samples
* each level starts 4 ns after a CLK rising edge, once stage two has taken its sample, because
* a step in the last nanosecond of amplification feeds through the open sampling switches
* onto the held bottom plates and moves the residue by up to 0.4 mV
vsrcp srcp 0 pwl(
+ 0 0.9
+ 505.5n 0.9000 506.5n {0.9 - end_input}
+ 605.5n {0.9 - end_input} 606.5n {0.9 + end_input}
+ 705.5n {0.9 + end_input} 706.5n {0.9 - end_input}
+ 805.5n {0.9 - end_input} 806.5n 0.7000
+ 905.5n 0.7000 906.5n 0.7500
+ 1005.5n 0.7500 1006.5n 0.8000
+ 1105.5n 0.8000 1106.5n 0.8325
+ 1205.5n 0.8325 1206.5n 0.8425
+ 1305.5n 0.8425 1306.5n 0.8700
+ 1405.5n 0.8700 1406.5n 0.8950
+ 1505.5n 0.8950 1506.5n 0.9100
+ 1605.5n 0.9100 1606.5n 0.9350
+ 1705.5n 0.9350 1706.5n 0.9575
+ 1805.5n 0.9575 1806.5n 0.9675
+ 1905.5n 0.9675 1906.5n 1.0000
+ 2005.5n 1.0000 2006.5n 1.0500
+ 2105.5n 1.0500 2106.5n 1.1000
+ )
vsrcn srcn 0 pwl(
+ 0 0.9
+ 505.5n 0.9000 506.5n {0.9 + end_input}
+ 605.5n {0.9 + end_input} 606.5n {0.9 - end_input}
+ 705.5n {0.9 - end_input} 706.5n {0.9 + end_input}
+ 805.5n {0.9 + end_input} 806.5n 1.1000
+ 905.5n 1.1000 906.5n 1.0500
+ 1005.5n 1.0500 1006.5n 1.0000
+ 1105.5n 1.0000 1106.5n 0.9675
+ 1205.5n 0.9675 1206.5n 0.9575
+ 1305.5n 0.9575 1306.5n 0.9300
+ 1405.5n 0.9300 1406.5n 0.9050
+ 1505.5n 0.9050 1506.5n 0.8900
+ 1605.5n 0.8900 1606.5n 0.8650
+ 1705.5n 0.8650 1706.5n 0.8425
+ 1805.5n 0.8425 1806.5n 0.8325
+ 1905.5n 0.8325 1906.5n 0.8000
+ 2005.5n 0.8000 2006.5n 0.7500
+ 2105.5n 0.7500 2106.5n 0.7000
+ )
rinp srcp inp 50
rinn srcn inn 50

* stage one with its own clocks and bias, loaded by stage two, which stage three loads
xclkgen clk en ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b preset preset_b ensync logic_clk vddd vssd clkgen
xbias ibias en trim0 trim1 trim2 vbn vbcn vbcp vbp vcmref vdda vssa bias
xstage1 inp inn r1p r1n vrefp vrefn vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b
+ preset preset_b vbn vbcn vbcp vbp vcmref s1_h s1_l vdda vssa vddd vssd stage_full
xstage2 r1p r1n r2p r2n vrefp vrefn vcm ph2 ph2_b ph2e ph2e_b ph1 ph1_b
+ preset preset_b vbn vbcn vbcp vbp vcmref s2_h s2_l vdda vssa vddd vssd stage_full
xstage3 r2p r2n r3p r3n vrefp vrefn vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b
+ preset preset_b vbn vbcn vbcp vbp vcmref s3_h s3_l vdda vssa vddd vssd stage_scaled
xbufh s1_h vssd vssd vddd vddd s1_h_buf sky130_fd_sc_hd__buf_2
xbufl s1_l vssd vssd vddd vddd s1_l_buf sky130_fd_sc_hd__buf_2

* estimated wire loads as in adc_top
cwr1p r1p vssa 10f
cwr1n r1n vssa 10f
cwr2p r2p vssa 10f
cwr2n r2n vssa 10f
cwr3p r3p vssa 10f
cwr3n r3n vssa 10f

.control
save clk preset srcp srcn vrefp_src vrefn_src ph1e ph2e r1p r1n s1_h s1_l
tran 0.5n 2.3u

let outp = v(r1p)
let outn = v(r1n)
let h = v(s1_h)
let l = v(s1_l)
let vrefp = v(vrefp_src)
let vrefn = v(vrefn_src)
set wr_singlescale
set wr_vecnames
wrdata wave.txt clk preset ph2e ph1e outp outn h l srcp srcn vrefp vrefn
.endc
