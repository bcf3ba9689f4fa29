* enable at 50 ns
ven en_src 0 pwl(0 0 50n 0 51n {vdd})
ren en_src en 50

* either side of both decision levels at +-125 mV, and both ends at end_input from VCM
* on each side, which the deck sets
vsrcp srcp 0 pwl(
+ 0 0.9
+ 501.5n 0.9000 502.5n {0.9 - end_input}
+ 601.5n {0.9 - end_input} 602.5n 0.7000
+ 701.5n 0.7000 702.5n 0.7500
+ 801.5n 0.7500 802.5n 0.8000
+ 901.5n 0.8000 902.5n 0.8325
+ 1001.5n 0.8325 1002.5n 0.8425
+ 1101.5n 0.8425 1102.5n 0.8700
+ 1201.5n 0.8700 1202.5n 0.8950
+ 1301.5n 0.8950 1302.5n 0.9100
+ 1401.5n 0.9100 1402.5n 0.9350
+ 1501.5n 0.9350 1502.5n 0.9575
+ 1601.5n 0.9575 1602.5n 0.9675
+ 1701.5n 0.9675 1702.5n 1.0000
+ 1801.5n 1.0000 1802.5n 1.0500
+ 1901.5n 1.0500 1902.5n 1.1000
+ 2001.5n 1.1000 2002.5n {0.9 + end_input}
+ )
vsrcn srcn 0 pwl(
+ 0 0.9
+ 501.5n 0.9000 502.5n {0.9 + end_input}
+ 601.5n {0.9 + end_input} 602.5n 1.1000
+ 701.5n 1.1000 702.5n 1.0500
+ 801.5n 1.0500 802.5n 1.0000
+ 901.5n 1.0000 902.5n 0.9675
+ 1001.5n 0.9675 1002.5n 0.9575
+ 1101.5n 0.9575 1102.5n 0.9300
+ 1201.5n 0.9300 1202.5n 0.9050
+ 1301.5n 0.9050 1302.5n 0.8900
+ 1401.5n 0.8900 1402.5n 0.8650
+ 1501.5n 0.8650 1502.5n 0.8425
+ 1601.5n 0.8425 1602.5n 0.8325
+ 1701.5n 0.8325 1702.5n 0.8000
+ 1801.5n 0.8000 1802.5n 0.7500
+ 1901.5n 0.7500 1902.5n 0.7000
+ 2001.5n 0.7000 2002.5n {0.9 - end_input}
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
tran 0.5n 2.2u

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
