* adc_top: odile-stage macro, six 1.5-bit stages, a 2-bit flash, clocks, bias and logic

.subckt adc_top inp inn vrefp vrefn vcm ibias clk en trim0 trim1 trim2
+ d0 d1 d2 d3 d4 d5 d6 d7 dvalid vdda vddd vssa vssd

xclkgen clk en ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b preset preset_b ensync logic_clk vddd vssd clkgen
xbias ibias en trim0 trim1 trim2 vbn vbcn vbcp vbp vcmref vdda vssa bias

* odd stages sample in ph1, even stages in ph2
xstage1 inp inn r1p r1n vrefp vrefn vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b
+ preset preset_b vbn vbcn vbcp vbp vcmref s1_h s1_l vdda vssa vddd vssd stage_full
xstage2 r1p r1n r2p r2n vrefp vrefn vcm ph2 ph2_b ph2e ph2e_b ph1 ph1_b
+ preset preset_b vbn vbcn vbcp vbp vcmref s2_h s2_l vdda vssa vddd vssd stage_full
xstage3 r2p r2n r3p r3n vrefp vrefn vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b
+ preset preset_b vbn vbcn vbcp vbp vcmref s3_h s3_l vdda vssa vddd vssd stage_scaled
xstage4 r3p r3n r4p r4n vrefp vrefn vcm ph2 ph2_b ph2e ph2e_b ph1 ph1_b
+ preset preset_b vbn vbcn vbcp vbp vcmref s4_h s4_l vdda vssa vddd vssd stage_scaled
xstage5 r4p r4n r5p r5n vrefp vrefn vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b
+ preset preset_b vbn vbcn vbcp vbp vcmref s5_h s5_l vdda vssa vddd vssd stage_scaled
xstage6 r5p r5n r6p r6n vrefp vrefn vcm ph2 ph2_b ph2e ph2e_b ph1 ph1_b
+ preset preset_b vbn vbcn vbcp vbp vcmref s6_h s6_l vdda vssa vddd vssd stage_scaled

* the flash compares the residue of stage 6 as its amplifying phase ph1 ends
xflash r6p r6n vrefp vrefn vcm ph1e_b f_lo f_mid f_hi vdda vssa flash2

* output buffers on the stage bits
xbuf_s1_h s1_h vssd vssd vddd vddd s1_h_buf sky130_fd_sc_hd__buf_2
xbuf_s1_l s1_l vssd vssd vddd vddd s1_l_buf sky130_fd_sc_hd__buf_2
xbuf_s2_h s2_h vssd vssd vddd vddd s2_h_buf sky130_fd_sc_hd__buf_2
xbuf_s2_l s2_l vssd vssd vddd vddd s2_l_buf sky130_fd_sc_hd__buf_2
xbuf_s3_h s3_h vssd vssd vddd vddd s3_h_buf sky130_fd_sc_hd__buf_2
xbuf_s3_l s3_l vssd vssd vddd vddd s3_l_buf sky130_fd_sc_hd__buf_2
xbuf_s4_h s4_h vssd vssd vddd vddd s4_h_buf sky130_fd_sc_hd__buf_2
xbuf_s4_l s4_l vssd vssd vddd vddd s4_l_buf sky130_fd_sc_hd__buf_2
xbuf_s5_h s5_h vssd vssd vddd vddd s5_h_buf sky130_fd_sc_hd__buf_2
xbuf_s5_l s5_l vssd vssd vddd vddd s5_l_buf sky130_fd_sc_hd__buf_2
xbuf_s6_h s6_h vssd vssd vddd vddd s6_h_buf sky130_fd_sc_hd__buf_2
xbuf_s6_l s6_l vssd vssd vddd vddd s6_l_buf sky130_fd_sc_hd__buf_2
xbuf_f_lo f_lo vssd vssd vddd vddd f_lo_buf sky130_fd_sc_hd__buf_2
xbuf_f_mid f_mid vssd vssd vddd vddd f_mid_buf sky130_fd_sc_hd__buf_2
xbuf_f_hi f_hi vssd vssd vddd vddd f_hi_buf sky130_fd_sc_hd__buf_2

* logic, which each deck includes co-simulated or as gates
xlogic logic_clk ensync preset s1_h_buf s1_l_buf s2_h_buf s2_l_buf s3_h_buf s3_l_buf s4_h_buf s4_l_buf s5_h_buf s5_l_buf s6_h_buf s6_l_buf f_lo_buf f_mid_buf f_hi_buf d0 d1 d2 d3 d4 d5 d6 d7 dvalid vddd vssd adc_logic

* estimated wire loads
cwr1p r1p vssa 10f
cwr1n r1n vssa 10f
cwr2p r2p vssa 10f
cwr2n r2n vssa 10f
cwr3p r3p vssa 10f
cwr3n r3n vssa 10f
cwr4p r4p vssa 10f
cwr4n r4n vssa 10f
cwr5p r5p vssa 10f
cwr5n r5n vssa 10f
cwr6p r6p vssa 10f
cwr6n r6n vssa 10f
cwph1 ph1 vssd 50f
cwph1_b ph1_b vssd 50f
cwph1e ph1e vssd 50f
cwph1e_b ph1e_b vssd 50f
cwph2 ph2 vssd 50f
cwph2_b ph2_b vssd 50f
cwph2e ph2e vssd 50f
cwph2e_b ph2e_b vssd 50f
cwpreset preset vssd 50f
cwpreset_b preset_b vssd 50f
cwlogic_clk logic_clk vssd 30f
cwvbn vbn vssa 30f
cwvbcn vbcn vssa 30f
cwvbcp vbcp vssa 30f
cwvbp vbp vssa 30f
cwvcmref vcmref vssa 30f
cwvrefp vrefp vssa 50f
cwvrefn vrefn vssa 50f
cwvcm vcm vssa 50f
cwinp inp vssa 50f
cwinn inn vssa 50f
.ends
