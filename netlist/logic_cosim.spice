* adc_logic co-simulated in Icarus through d_cosim

.subckt adc_logic clk rst_n preset s1_h s1_l s2_h s2_l s3_h s3_l s4_h s4_l s5_h s5_l s6_h s6_l
+ f_lo f_mid f_hi d0 d1 d2 d3 d4 d5 d6 d7 dvalid vddd vssd

* input load
cclk clk vssd 10f
crst_n rst_n vssd 10f
cpreset preset vssd 2f
cs1_h s1_h vssd 2f
cs1_l s1_l vssd 2f
cs2_h s2_h vssd 2f
cs2_l s2_l vssd 2f
cs3_h s3_h vssd 2f
cs3_l s3_l vssd 2f
cs4_h s4_h vssd 2f
cs4_l s4_l vssd 2f
cs5_h s5_h vssd 2f
cs5_l s5_l vssd 2f
cs6_h s6_h vssd 2f
cs6_l s6_l vssd 2f
cf_lo f_lo vssd 2f
cf_mid f_mid vssd 2f
cf_hi f_hi vssd 2f

* logic levels
* the bridges read and drive fixed levels against ground, so vddd is unused
* and vssd must be the ground of the deck
ainputs [clk rst_n preset s1_h s1_l s2_h s2_l s3_h s3_l s4_h s4_l s5_h s5_l s6_h s6_l f_lo f_mid f_hi]
+ [clk_q rst_n_q preset_q s1_h_q s1_l_q s2_h_q s2_l_q s3_h_q s3_l_q s4_h_q s4_l_q s5_h_q s5_l_q
+ s6_h_q s6_l_q f_lo_q f_mid_q f_hi_q] threshold
.model threshold adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* logic
* the flop delay stands in for clock to output of the synthesised gates
acore [clk_q rst_n_q preset_q s1_h_q s1_l_q s2_h_q s2_l_q s3_h_q s3_l_q s4_h_q s4_l_q s5_h_q s5_l_q
+ s6_h_q s6_l_q f_lo_q f_mid_q f_hi_q] [d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q dvalid_q] core
.model core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_logic_cosim.vvp"] delay=0.5n

* output drivers
aoutputs [d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q dvalid_q] [d7_v d6_v d5_v d4_v d3_v d2_v d1_v d0_v dvalid_v] driver
.model driver dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.5n t_fall=0.5n
rd7 d7_v d7 200
rd6 d6_v d6 200
rd5 d5_v d5 200
rd4 d4_v d4 200
rd3 d3_v d3 200
rd2 d2_v d2 200
rd1 d1_v d1 200
rd0 d0_v d0 200
rdvalid dvalid_v dvalid 200

.ends
