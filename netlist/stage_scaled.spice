* stage_scaled: 1.5-bit flip-around MDAC of stages 3 to 6, a quarter of the capacitance

.subckt stage_scaled vinp vinn voutp voutn vrefp vrefn vcm ps ps_b pse pse_b pa pa_b
+ preset preset_b vbn vbcn vbcp vbp vcmref h l vdda vssa vddd vssd

* sampling and feedback capacitors, one 100 fF unit each
xcsp xp bcsp sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 MF=1 m=1
xcfp xp bcfp sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 MF=1 m=1
xcsn xn bcsn sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 MF=1 m=1
xcfn xn bcfn sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 MF=1 m=1

* P-side feedback returns to the inverting input inn
* the CMFB loop closes here, so that the loop bench can break it
xota xn xp voutp voutn vcm vbn vbcn vbcp vbp vcmref ps ps_b pa pa_b preset preset_b cmfb cmfb vdda vssa ota_scaled

* bottom-plate sampling
xsscp vinp bcsp ps ps_b vdda vssa sw_sample
xsscn vinn bcsn ps ps_b vdda vssa sw_sample
xsscfp vinp bcfp ps ps_b vdda vssa sw_sample
xsscfn vinn bcfn ps ps_b vdda vssa sw_sample

* auto-zero, opened early to fix the sample
xazp voutp xp pse pse_b vdda vssa sw_reset
xazn voutn xn pse pse_b vdda vssa sw_reset

* flip-around
xflp bcfp voutp pa pa_b vdda vssa sw_sample
xfln bcfn voutn pa pa_b vdda vssa sw_sample

* reference selection by the decision
xrpp bcsp vrefp selp selp_b vdda vssa sw_ref
xrp0 bcsp vcm sel0 sel0_b vdda vssa sw_ref
xrpn bcsp vrefn seln seln_b vdda vssa sw_ref
xrnp bcsn vrefn selp selp_b vdda vssa sw_ref
xrn0 bcsn vcm sel0 sel0_b vdda vssa sw_ref
xrnn bcsn vrefp seln seln_b vdda vssa sw_ref

* comparators at +Vref/4 and -Vref/4, strobed as ps falls
* the top plates opened on pse just before, so their kickback cannot reach the sample
xcmph vinp vinn vrefp vcm ps_b h h_b vdda vssa comparator
xcmpl vinp vinn vrefn vcm ps_b l l_b vdda vssa comparator

* decode: selp = pa.h, seln = pa.!l, sel0 = pa.l.!h
xdecp pa h vssd vssd vddd vddd selp_b sky130_fd_sc_hd__nand2_1
xdecpi selp_b vssd vssd vddd vddd selp sky130_fd_sc_hd__inv_2
xdecn l pa_b vssd vssd vddd vddd seln sky130_fd_sc_hd__nor2_1
xdecni seln vssd vssd vddd vddd seln_b sky130_fd_sc_hd__inv_2
xdec0 pa l h_b vssd vssd vddd vddd sel0_b sky130_fd_sc_hd__nand3_1
xdec0i sel0_b vssd vssd vddd vddd sel0 sky130_fd_sc_hd__inv_2

* estimated wire loads
cwxp xp vssa 5f
cwxn xn vssa 5f
cwbsp bcsp vssa 8f
cwbsn bcsn vssa 8f
cwbfp bcfp vssa 5f
cwbfn bcfn vssa 5f
cwop voutp vssa 10f
cwon voutn vssa 10f
cwh h vssa 3f
cwl l vssa 3f
cwsp selp vssa 3f
cwsn seln vssa 3f
cws0 sel0 vssa 3f
.ends
