* stage_full: 1.5-bit flip-around MDAC of stages 1 and 2

.subckt stage_full vinp vinn voutp voutn vrefp vrefn vcm ps ps_b pse pse_b pa pa_b
+ preset preset_b vbn vbcn vbcp vbp vcmref h l vdda vssa vddd vssd

* sampling and feedback capacitors, 200 fF units, top plate to the OTA input
* each unit is its own instance so that units mismatch apart
xcsp1 xp bcsp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcsp2 xp bcsp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcfp1 xp bcfp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcfp2 xp bcfp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcsn1 xn bcsn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcsn2 xn bcsn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcfn1 xn bcfn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcfn2 xn bcfn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

* P-side feedback returns to the inverting input inn
* the CMFB loop closes here, so that the loop bench can break it
xota xn xp voutp voutn vcm vbn vbcn vbcp vbp vcmref ps ps_b pa pa_b preset preset_b cmfb cmfb vdda vssa ota_full

* bottom-plate sampling
xsscp vinp bcsp ps ps_b vdda vssa sw_sample
xsscn vinn bcsn ps ps_b vdda vssa sw_sample
xsscfp vinp bcfp ps ps_b vdda vssa sw_sample
xsscfn vinn bcfn ps ps_b vdda vssa sw_sample

* auto-zero, opened early to fix the sample
* nmos only, since the pmos of sw_reset set most of the stage-one offset through its threshold mismatch
* w 12 for 1.3 kohm at 0.9 V at ss_cold, which keeps the auto-zero phase margin
xazp voutp pse xp vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
xazn voutn pse xn vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1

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
* each line has its own gate on both latch outputs, so the decision passes one stage
* the decision takes the input nearest the output node
* _2 for the reference-switch gates, 0.26 ns ahead of _1 at ss_cold
xdecp pa_b h_b vssd vssd vddd vddd selp sky130_fd_sc_hd__nor2_2
xdecpb h pa vssd vssd vddd vddd selp_b sky130_fd_sc_hd__nand2_2
xdecn pa_b l vssd vssd vddd vddd seln sky130_fd_sc_hd__nor2_2
xdecnb l_b pa vssd vssd vddd vddd seln_b sky130_fd_sc_hd__nand2_2
xdec0 pa_b h l_b vssd vssd vddd vddd sel0 sky130_fd_sc_hd__nor3_2
xdec0b l h_b pa vssd vssd vddd vddd sel0_b sky130_fd_sc_hd__nand3_2
.ends
