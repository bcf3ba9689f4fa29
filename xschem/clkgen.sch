v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable synchroniser, cleared at once by en low} -100 -100 0 0 0.2 0.2 {}
T {clock gate, so only the synchroniser sees clk in power-down} 800 -100 0 0 0.2 0.2 {}
T {wake sequencer, preset for three clk cycles} -100 120 0 0 0.2 0.2 {}
T {phase requests, each waits for the other phase to be low} -100 320 0 0 0.2 0.2 {}
T {early-phase lead, two clkdlybuf4s50 for a gap of 0.70 to 1.20 ns. Its hvt devices of L 0.5 um pass the model check at every corner, where dlygate4sd3 fails it at ss and runs fast} -100 540 0 0 0.2 0.2 {}
T {non-overlap, four clkdlybuf4s50 from the complement output, the cell with the least corner spread (1.8 times). The clkdlybuf4s15 adds 0.1 ns to lift the fast end above 1.5 ns without pushing ss past 5 ns} -100 940 0 0 0.2 0.2 {}
T {drivers, inv_16 with clkinv_16 balances the edges into 1 pF. nand2_2 and inv_2 ahead of them cut the lag of the complement lines, which counts twice in the non-overlap window} -100 1340 0 0 0.2 0.2 {}
T {inv_8 with clkinv_8 into 0.5 pF} -100 1740 0 0 0.2 0.2 {}
T {preset_n is active low, so its short chain gives preset_b} -100 2140 0 0 0.2 0.2 {}
T {logic clock, buffered off gclk so the logic's clock pins do not slow the phases} 1100 -100 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=en}
C {devices/opin.sym} -400 -140 0 0 {name=p3 lab=ph1}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=ph1_b}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=ph1e}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=ph1e_b}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=ph2}
C {devices/opin.sym} -400 10 0 0 {name=p8 lab=ph2_b}
C {devices/opin.sym} -400 40 0 0 {name=p9 lab=ph2e}
C {devices/opin.sym} -400 70 0 0 {name=p10 lab=ph2e_b}
C {devices/opin.sym} -400 100 0 0 {name=p11 lab=preset}
C {devices/opin.sym} -400 130 0 0 {name=p12 lab=preset_b}
C {devices/opin.sym} -400 160 0 0 {name=p13 lab=ensync}
C {devices/opin.sym} -400 250 0 0 {name=p16 lab=logic_clk}
C {devices/iopin.sym} -400 190 0 0 {name=p14 lab=vddd}
C {devices/iopin.sym} -400 220 0 0 {name=p15 lab=vssd}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=xsync1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 90 -20 0 1 {name=l4 lab=sync1}
C {sky130_stdcells/dfrtp_1.sym} 300 0 0 0 {name=xsync2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 -20 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 210 0 0 0 {name=l6 lab=sync1}
C {devices/lab_pin.sym} 210 20 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 390 -20 0 1 {name=l8 lab=enable}
C {sky130_stdcells/buf_2.sym} 600 0 0 0 {name=xensync VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 0 0 0 {name=l9 lab=enable}
C {devices/lab_pin.sym} 640 0 0 1 {name=l10 lab=ensync}
C {sky130_stdcells/dlclkp_1.sym} 900 0 0 0 {name=xgate VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 -10 0 0 {name=l11 lab=clk}
C {devices/lab_pin.sym} 810 10 0 0 {name=l12 lab=enable}
C {devices/lab_pin.sym} 990 -10 0 1 {name=l13 lab=gclk}
C {sky130_stdcells/dfrtp_1.sym} 0 200 0 0 {name=xwake1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 180 0 0 {name=l14 lab=gclk}
C {devices/lab_pin.sym} -90 200 0 0 {name=l15 lab=enable}
C {devices/lab_pin.sym} -90 220 0 0 {name=l16 lab=enable}
C {devices/lab_pin.sym} 90 180 0 1 {name=l17 lab=wake1}
C {sky130_stdcells/dfrtp_1.sym} 300 200 0 0 {name=xwake2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 180 0 0 {name=l18 lab=gclk}
C {devices/lab_pin.sym} 210 200 0 0 {name=l19 lab=wake1}
C {devices/lab_pin.sym} 210 220 0 0 {name=l20 lab=enable}
C {devices/lab_pin.sym} 390 180 0 1 {name=l21 lab=wake2}
C {sky130_stdcells/dfrbp_1.sym} 600 200 0 0 {name=xwake3 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 180 0 0 {name=l22 lab=gclk}
C {devices/lab_pin.sym} 510 200 0 0 {name=l23 lab=wake2}
C {devices/lab_pin.sym} 510 220 0 0 {name=l24 lab=enable}
C {devices/lab_pin.sym} 690 180 0 1 {name=l25 lab=run}
C {devices/lab_pin.sym} 690 200 0 1 {name=l26 lab=run_b}
C {sky130_stdcells/nand2_1.sym} 900 200 0 0 {name=xpreset VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 180 0 0 {name=l27 lab=enable}
C {devices/lab_pin.sym} 840 220 0 0 {name=l28 lab=run_b}
C {devices/lab_pin.sym} 960 200 0 1 {name=l29 lab=preset_n}
C {sky130_stdcells/inv_1.sym} 0 400 0 0 {name=xgclk VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 400 0 0 {name=l30 lab=gclk}
C {devices/lab_pin.sym} 40 400 0 1 {name=l31 lab=gclk_b}
C {sky130_stdcells/nand3_1.sym} 300 400 0 0 {name=xreq1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 360 0 0 {name=l32 lab=gclk}
C {devices/lab_pin.sym} 240 400 0 0 {name=l33 lab=run}
C {devices/lab_pin.sym} 240 440 0 0 {name=l34 lab=ph2_done}
C {devices/lab_pin.sym} 360 400 0 1 {name=l35 lab=ph1_n}
C {sky130_stdcells/nand3_1.sym} 600 400 0 0 {name=xreq2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 360 0 0 {name=l36 lab=gclk_b}
C {devices/lab_pin.sym} 540 400 0 0 {name=l37 lab=run}
C {devices/lab_pin.sym} 540 440 0 0 {name=l38 lab=ph1_done}
C {devices/lab_pin.sym} 660 400 0 1 {name=l39 lab=ph2_n}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 600 0 0 {name=xlead1a VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 600 0 0 {name=l40 lab=ph1_n}
C {devices/lab_pin.sym} 40 600 0 1 {name=l41 lab=ph1_n_delay}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 200 600 0 0 {name=xlead1b VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 600 0 0 {name=l42 lab=ph1_n_delay}
C {devices/lab_pin.sym} 240 600 0 1 {name=l43 lab=ph1_n_delayed}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 400 600 0 0 {name=xlead2a VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 600 0 0 {name=l44 lab=ph2_n}
C {devices/lab_pin.sym} 440 600 0 1 {name=l45 lab=ph2_n_delay}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 600 600 0 0 {name=xlead2b VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 600 0 0 {name=l46 lab=ph2_n_delay}
C {devices/lab_pin.sym} 640 600 0 1 {name=l47 lab=ph2_n_delayed}
C {sky130_stdcells/nand2_2.sym} 0 800 0 0 {name=xlate1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 780 0 0 {name=l48 lab=ph1_n}
C {devices/lab_pin.sym} -60 820 0 0 {name=l49 lab=ph1_n_delayed}
C {devices/lab_pin.sym} 60 800 0 1 {name=l50 lab=ph1_late}
C {sky130_stdcells/nand2_2.sym} 300 800 0 0 {name=xlate2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 780 0 0 {name=l51 lab=ph2_n}
C {devices/lab_pin.sym} 240 820 0 0 {name=l52 lab=ph2_n_delayed}
C {devices/lab_pin.sym} 360 800 0 1 {name=l53 lab=ph2_late}
C {sky130_stdcells/inv_1.sym} 600 800 0 0 {name=xearly1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 800 0 0 {name=l54 lab=ph1_n}
C {devices/lab_pin.sym} 640 800 0 1 {name=l55 lab=ph1_early}
C {sky130_stdcells/inv_1.sym} 800 800 0 0 {name=xearly2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 800 0 0 {name=l56 lab=ph2_n}
C {devices/lab_pin.sym} 840 800 0 1 {name=l57 lab=ph2_early}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 1000 0 0 {name=xwait1a VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1000 0 0 {name=l58 lab=ph1_b}
C {devices/lab_pin.sym} 40 1000 0 1 {name=l59 lab=ph1_wait1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 200 1000 0 0 {name=xwait1b VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1000 0 0 {name=l60 lab=ph1_wait1}
C {devices/lab_pin.sym} 240 1000 0 1 {name=l61 lab=ph1_wait2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 400 1000 0 0 {name=xwait1c VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 1000 0 0 {name=l62 lab=ph1_wait2}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l63 lab=ph1_wait3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 600 1000 0 0 {name=xwait1d VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 1000 0 0 {name=l64 lab=ph1_wait3}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l65 lab=ph1_wait4}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 1200 0 0 {name=xwait2a VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1200 0 0 {name=l66 lab=ph2_b}
C {devices/lab_pin.sym} 40 1200 0 1 {name=l67 lab=ph2_wait1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 200 1200 0 0 {name=xwait2b VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1200 0 0 {name=l68 lab=ph2_wait1}
C {devices/lab_pin.sym} 240 1200 0 1 {name=l69 lab=ph2_wait2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 400 1200 0 0 {name=xwait2c VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 1200 0 0 {name=l70 lab=ph2_wait2}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l71 lab=ph2_wait3}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 600 1200 0 0 {name=xwait2d VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 1200 0 0 {name=l72 lab=ph2_wait3}
C {devices/lab_pin.sym} 640 1200 0 1 {name=l73 lab=ph2_wait4}
C {sky130_stdcells/inv_4.sym} 0 1400 0 0 {name=xph1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1400 0 0 {name=l74 lab=ph1_late}
C {devices/lab_pin.sym} 40 1400 0 1 {name=l75 lab=ph1_drive}
C {sky130_stdcells/inv_16.sym} 200 1400 0 0 {name=xph1_out1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1400 0 0 {name=l76 lab=ph1_drive}
C {devices/lab_pin.sym} 240 1400 0 1 {name=l77 lab=ph1}
C {sky130_stdcells/clkinv_16.sym} 400 1400 0 0 {name=xph1_out2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 1400 0 0 {name=l78 lab=ph1_drive}
C {devices/lab_pin.sym} 440 1400 0 1 {name=l79 lab=ph1}
C {sky130_stdcells/inv_2.sym} 0 1500 0 0 {name=xph1_b1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1500 0 0 {name=l80 lab=ph1_late}
C {devices/lab_pin.sym} 40 1500 0 1 {name=l81 lab=ph1_b_drive1}
C {sky130_stdcells/inv_4.sym} 200 1500 0 0 {name=xph1_b2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1500 0 0 {name=l82 lab=ph1_b_drive1}
C {devices/lab_pin.sym} 240 1500 0 1 {name=l83 lab=ph1_b_drive2}
C {sky130_stdcells/inv_16.sym} 400 1500 0 0 {name=xph1_b_out1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 1500 0 0 {name=l84 lab=ph1_b_drive2}
C {devices/lab_pin.sym} 440 1500 0 1 {name=l85 lab=ph1_b}
C {sky130_stdcells/clkinv_16.sym} 600 1500 0 0 {name=xph1_b_out2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 1500 0 0 {name=l86 lab=ph1_b_drive2}
C {devices/lab_pin.sym} 640 1500 0 1 {name=l87 lab=ph1_b}
C {sky130_stdcells/inv_4.sym} 0 1600 0 0 {name=xph2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1600 0 0 {name=l88 lab=ph2_late}
C {devices/lab_pin.sym} 40 1600 0 1 {name=l89 lab=ph2_drive}
C {sky130_stdcells/inv_16.sym} 200 1600 0 0 {name=xph2_out1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1600 0 0 {name=l90 lab=ph2_drive}
C {devices/lab_pin.sym} 240 1600 0 1 {name=l91 lab=ph2}
C {sky130_stdcells/clkinv_16.sym} 400 1600 0 0 {name=xph2_out2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 1600 0 0 {name=l92 lab=ph2_drive}
C {devices/lab_pin.sym} 440 1600 0 1 {name=l93 lab=ph2}
C {sky130_stdcells/inv_2.sym} 0 1700 0 0 {name=xph2_b1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1700 0 0 {name=l94 lab=ph2_late}
C {devices/lab_pin.sym} 40 1700 0 1 {name=l95 lab=ph2_b_drive1}
C {sky130_stdcells/inv_4.sym} 200 1700 0 0 {name=xph2_b2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1700 0 0 {name=l96 lab=ph2_b_drive1}
C {devices/lab_pin.sym} 240 1700 0 1 {name=l97 lab=ph2_b_drive2}
C {sky130_stdcells/inv_16.sym} 400 1700 0 0 {name=xph2_b_out1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 1700 0 0 {name=l98 lab=ph2_b_drive2}
C {devices/lab_pin.sym} 440 1700 0 1 {name=l99 lab=ph2_b}
C {sky130_stdcells/clkinv_16.sym} 600 1700 0 0 {name=xph2_b_out2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 1700 0 0 {name=l100 lab=ph2_b_drive2}
C {devices/lab_pin.sym} 640 1700 0 1 {name=l101 lab=ph2_b}
C {sky130_stdcells/inv_2.sym} 0 1800 0 0 {name=xph1e VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1800 0 0 {name=l102 lab=ph1_early}
C {devices/lab_pin.sym} 40 1800 0 1 {name=l103 lab=ph1e_drive}
C {sky130_stdcells/inv_8.sym} 200 1800 0 0 {name=xph1e_out1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1800 0 0 {name=l104 lab=ph1e_drive}
C {devices/lab_pin.sym} 240 1800 0 1 {name=l105 lab=ph1e}
C {sky130_stdcells/clkinv_8.sym} 400 1800 0 0 {name=xph1e_out2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 1800 0 0 {name=l106 lab=ph1e_drive}
C {devices/lab_pin.sym} 440 1800 0 1 {name=l107 lab=ph1e}
C {sky130_stdcells/inv_1.sym} 0 1900 0 0 {name=xph1e_b1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 1900 0 0 {name=l108 lab=ph1_early}
C {devices/lab_pin.sym} 40 1900 0 1 {name=l109 lab=ph1e_b_drive1}
C {sky130_stdcells/inv_2.sym} 200 1900 0 0 {name=xph1e_b2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1900 0 0 {name=l110 lab=ph1e_b_drive1}
C {devices/lab_pin.sym} 240 1900 0 1 {name=l111 lab=ph1e_b_drive2}
C {sky130_stdcells/inv_8.sym} 400 1900 0 0 {name=xph1e_b_out1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 1900 0 0 {name=l112 lab=ph1e_b_drive2}
C {devices/lab_pin.sym} 440 1900 0 1 {name=l113 lab=ph1e_b}
C {sky130_stdcells/clkinv_8.sym} 600 1900 0 0 {name=xph1e_b_out2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 1900 0 0 {name=l114 lab=ph1e_b_drive2}
C {devices/lab_pin.sym} 640 1900 0 1 {name=l115 lab=ph1e_b}
C {sky130_stdcells/inv_2.sym} 0 2000 0 0 {name=xph2e VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 2000 0 0 {name=l116 lab=ph2_early}
C {devices/lab_pin.sym} 40 2000 0 1 {name=l117 lab=ph2e_drive}
C {sky130_stdcells/inv_8.sym} 200 2000 0 0 {name=xph2e_out1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2000 0 0 {name=l118 lab=ph2e_drive}
C {devices/lab_pin.sym} 240 2000 0 1 {name=l119 lab=ph2e}
C {sky130_stdcells/clkinv_8.sym} 400 2000 0 0 {name=xph2e_out2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 2000 0 0 {name=l120 lab=ph2e_drive}
C {devices/lab_pin.sym} 440 2000 0 1 {name=l121 lab=ph2e}
C {sky130_stdcells/inv_1.sym} 0 2100 0 0 {name=xph2e_b1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 2100 0 0 {name=l122 lab=ph2_early}
C {devices/lab_pin.sym} 40 2100 0 1 {name=l123 lab=ph2e_b_drive1}
C {sky130_stdcells/inv_2.sym} 200 2100 0 0 {name=xph2e_b2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2100 0 0 {name=l124 lab=ph2e_b_drive1}
C {devices/lab_pin.sym} 240 2100 0 1 {name=l125 lab=ph2e_b_drive2}
C {sky130_stdcells/inv_8.sym} 400 2100 0 0 {name=xph2e_b_out1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 2100 0 0 {name=l126 lab=ph2e_b_drive2}
C {devices/lab_pin.sym} 440 2100 0 1 {name=l127 lab=ph2e_b}
C {sky130_stdcells/clkinv_8.sym} 600 2100 0 0 {name=xph2e_b_out2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 2100 0 0 {name=l128 lab=ph2e_b_drive2}
C {devices/lab_pin.sym} 640 2100 0 1 {name=l129 lab=ph2e_b}
C {sky130_stdcells/inv_2.sym} 0 2200 0 0 {name=xpreset_b VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 2200 0 0 {name=l130 lab=preset_n}
C {devices/lab_pin.sym} 40 2200 0 1 {name=l131 lab=preset_b_drive}
C {sky130_stdcells/inv_8.sym} 200 2200 0 0 {name=xpreset_b_out1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2200 0 0 {name=l132 lab=preset_b_drive}
C {devices/lab_pin.sym} 240 2200 0 1 {name=l133 lab=preset_b}
C {sky130_stdcells/clkinv_8.sym} 400 2200 0 0 {name=xpreset_b_out2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 2200 0 0 {name=l134 lab=preset_b_drive}
C {devices/lab_pin.sym} 440 2200 0 1 {name=l135 lab=preset_b}
C {sky130_stdcells/inv_1.sym} 0 2300 0 0 {name=xpreset1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 2300 0 0 {name=l136 lab=preset_n}
C {devices/lab_pin.sym} 40 2300 0 1 {name=l137 lab=preset_drive1}
C {sky130_stdcells/inv_2.sym} 200 2300 0 0 {name=xpreset2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2300 0 0 {name=l138 lab=preset_drive1}
C {devices/lab_pin.sym} 240 2300 0 1 {name=l139 lab=preset_drive2}
C {sky130_stdcells/inv_8.sym} 400 2300 0 0 {name=xpreset_out1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 2300 0 0 {name=l140 lab=preset_drive2}
C {devices/lab_pin.sym} 440 2300 0 1 {name=l141 lab=preset}
C {sky130_stdcells/clkinv_8.sym} 600 2300 0 0 {name=xpreset_out2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 2300 0 0 {name=l142 lab=preset_drive2}
C {devices/lab_pin.sym} 640 2300 0 1 {name=l143 lab=preset}
C {sky130_stdcells/clkbuf_4.sym} 1200 0 0 0 {name=xlogic_clk VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 0 0 0 {name=l148 lab=gclk}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l149 lab=logic_clk}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 800 1000 0 0 {name=xwait1e VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1000 0 0 {name=l144 lab=ph1_wait4}
C {devices/lab_pin.sym} 840 1000 0 1 {name=l145 lab=ph1_done}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 800 1200 0 0 {name=xwait2e VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1200 0 0 {name=l146 lab=ph2_wait4}
C {devices/lab_pin.sym} 840 1200 0 1 {name=l147 lab=ph2_done}
