v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {telescopic core} 0 -160 0 0 0.3 0.3 {}
T {input pair 3 uA/um, no wider so the auto-zero loop keeps its margin at ss_cold} -40 -120 0 0 0.2 0.2 {}
T {tail 200 uA at code 4, 1 um fingers as the bias diode} 1000 -120 0 0 0.2 0.2 {}
T {nmos cascode at L 0.75 for gain at the 0.65 V output low, longer costs auto-zero margin at ss_cold} 360 -90 0 0 0.2 0.2 {}
T {pmos cascode, 2 uA/um} 760 -90 0 0 0.2 0.2 {}
T {loads split between vbp and cmfb, 1 uA/um at 0.33 V} 1200 -90 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -400 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 -370 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -340 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 -310 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=vbcn}
C {devices/ipin.sym} -400 -250 0 0 {name=p8 lab=vbcp}
C {devices/ipin.sym} -400 -220 0 0 {name=p9 lab=vbp}
C {devices/ipin.sym} -400 -190 0 0 {name=p10 lab=vcmref}
C {devices/ipin.sym} -400 -160 0 0 {name=p11 lab=p1}
C {devices/ipin.sym} -400 -130 0 0 {name=p12 lab=p1_b}
C {devices/ipin.sym} -400 -100 0 0 {name=p13 lab=p2}
C {devices/ipin.sym} -400 -70 0 0 {name=p14 lab=p2_b}
C {devices/ipin.sym} -400 -40 0 0 {name=p15 lab=preset}
C {devices/ipin.sym} -400 -10 0 0 {name=p16 lab=preset_b}
C {devices/opin.sym} -300 -280 0 0 {name=p19 lab=cmfb}
C {devices/ipin.sym} -400 20 0 0 {name=p20 lab=cmfb_gate}
C {devices/iopin.sym} -300 -340 0 0 {name=p17 lab=vdda}
C {devices/iopin.sym} -300 -310 0 0 {name=p18 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=32 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=dn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=0.5 W=32 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=dp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.75 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=outn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=vbcn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=dn}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=0.75 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=vbcn}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=dp}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 L=0.5 W=50 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=un}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=vbcp}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=outn}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M6 L=0.5 W=50 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l21 lab=up}
C {devices/lab_pin.sym} 980 200 0 0 {name=l22 lab=vbcp}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l23 lab=outp}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M11 L=0.5 W=40 nf=40 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l28 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.5 W=50 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l31 lab=un}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M8 L=0.5 W=50 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l35 lab=up}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l36 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M9 L=0.5 W=50 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=cmfb_gate}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l39 lab=un}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M10 L=0.5 W=50 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l42 lab=cmfb_gate}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l43 lab=up}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l44 lab=vdda}
T {switched-capacitor cmfb} 0 300 0 0 0.3 0.3 {}
T {main caps 100 fF} 0 340 0 0 0.2 0.2 {}
T {refresh caps 100 fF as the main caps, so the clock charge on their plates moves the output common mode half as much and a wrong state halves each cycle} 400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=C1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 420 0 1 {name=l45 lab=cmfb}
C {devices/lab_pin.sym} 0 480 0 1 {name=l46 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 450 0 0 {name=C2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 420 0 1 {name=l47 lab=cmfb}
C {devices/lab_pin.sym} 200 480 0 1 {name=l48 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 450 0 0 {name=C3 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 420 0 1 {name=l49 lab=bp}
C {devices/lab_pin.sym} 400 480 0 1 {name=l50 lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 450 0 0 {name=C4 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 420 0 1 {name=l51 lab=bn}
C {devices/lab_pin.sym} 600 480 0 1 {name=l52 lab=an}
T {minimum low-Vt gates, their charge injection sets the output common-mode error} 0 540 0 0 0.2 0.2 {}
T {refresh caps across the outputs in p1, between vcm and vcmref in p2} 0 560 0 0 0.2 0.2 {}
T {preset writes vcm and vcmref on every cap and ties the ota pins to vcm} 0 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 670 0 1 {name=l101 lab=ap}
C {devices/lab_pin.sym} -20 700 0 0 {name=l102 lab=p1}
C {devices/lab_pin.sym} 20 730 0 1 {name=l103 lab=outp}
C {devices/lab_pin.sym} 20 700 0 1 {name=l104 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MP1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 870 0 1 {name=l105 lab=ap}
C {devices/lab_pin.sym} -20 900 0 0 {name=l106 lab=p1_b}
C {devices/lab_pin.sym} 20 930 0 1 {name=l107 lab=outp}
C {devices/lab_pin.sym} 20 900 0 1 {name=l108 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 700 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 670 0 1 {name=l109 lab=bp}
C {devices/lab_pin.sym} 180 700 0 0 {name=l110 lab=p1}
C {devices/lab_pin.sym} 220 730 0 1 {name=l111 lab=cmfb}
C {devices/lab_pin.sym} 220 700 0 1 {name=l112 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 900 0 0 {name=MP2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 870 0 1 {name=l113 lab=bp}
C {devices/lab_pin.sym} 180 900 0 0 {name=l114 lab=p1_b}
C {devices/lab_pin.sym} 220 930 0 1 {name=l115 lab=cmfb}
C {devices/lab_pin.sym} 220 900 0 1 {name=l116 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 670 0 1 {name=l117 lab=an}
C {devices/lab_pin.sym} 380 700 0 0 {name=l118 lab=p1}
C {devices/lab_pin.sym} 420 730 0 1 {name=l119 lab=outn}
C {devices/lab_pin.sym} 420 700 0 1 {name=l120 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MP3 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 870 0 1 {name=l121 lab=an}
C {devices/lab_pin.sym} 380 900 0 0 {name=l122 lab=p1_b}
C {devices/lab_pin.sym} 420 930 0 1 {name=l123 lab=outn}
C {devices/lab_pin.sym} 420 900 0 1 {name=l124 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 700 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 670 0 1 {name=l125 lab=bn}
C {devices/lab_pin.sym} 580 700 0 0 {name=l126 lab=p1}
C {devices/lab_pin.sym} 620 730 0 1 {name=l127 lab=cmfb}
C {devices/lab_pin.sym} 620 700 0 1 {name=l128 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 900 0 0 {name=MP4 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 870 0 1 {name=l129 lab=bn}
C {devices/lab_pin.sym} 580 900 0 0 {name=l130 lab=p1_b}
C {devices/lab_pin.sym} 620 930 0 1 {name=l131 lab=cmfb}
C {devices/lab_pin.sym} 620 900 0 1 {name=l132 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 700 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 670 0 1 {name=l133 lab=ap}
C {devices/lab_pin.sym} 780 700 0 0 {name=l134 lab=p2}
C {devices/lab_pin.sym} 820 730 0 1 {name=l135 lab=vcm}
C {devices/lab_pin.sym} 820 700 0 1 {name=l136 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=MP5 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 870 0 1 {name=l137 lab=ap}
C {devices/lab_pin.sym} 780 900 0 0 {name=l138 lab=p2_b}
C {devices/lab_pin.sym} 820 930 0 1 {name=l139 lab=vcm}
C {devices/lab_pin.sym} 820 900 0 1 {name=l140 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 700 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l141 lab=bp}
C {devices/lab_pin.sym} 980 700 0 0 {name=l142 lab=p2}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l143 lab=vcmref}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l144 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 900 0 0 {name=MP6 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l145 lab=bp}
C {devices/lab_pin.sym} 980 900 0 0 {name=l146 lab=p2_b}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l147 lab=vcmref}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l148 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 700 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l149 lab=an}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l150 lab=p2}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l151 lab=vcm}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l152 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=MP7 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l153 lab=an}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l154 lab=p2_b}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l155 lab=vcm}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l156 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 700 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l157 lab=bn}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l158 lab=p2}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l159 lab=vcmref}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l160 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 900 0 0 {name=MP8 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l161 lab=bn}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l162 lab=p2_b}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l163 lab=vcmref}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l164 lab=vdda}
T {output preset gates 4 um so the amplifier current cannot pull the outputs off vcm} 1600 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l165 lab=ap}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l166 lab=preset}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l167 lab=vcm}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l168 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MP9 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l169 lab=ap}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l170 lab=preset_b}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l171 lab=vcm}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l172 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1100 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l173 lab=bp}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l174 lab=preset}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l175 lab=vcmref}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l176 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1300 0 0 {name=MP10 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l177 lab=bp}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l178 lab=preset_b}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l179 lab=vcmref}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l180 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1100 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l181 lab=an}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l182 lab=preset}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l183 lab=vcm}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l184 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1300 0 0 {name=MP11 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l185 lab=an}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l186 lab=preset_b}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l187 lab=vcm}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l188 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1100 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l189 lab=bn}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l190 lab=preset}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l191 lab=vcmref}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l192 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1300 0 0 {name=MP12 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l193 lab=bn}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l194 lab=preset_b}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l195 lab=vcmref}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l196 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1100 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l197 lab=cmfb}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l198 lab=preset}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l199 lab=vcmref}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l200 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1300 0 0 {name=MP13 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l201 lab=cmfb}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l202 lab=preset_b}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l203 lab=vcmref}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l204 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1100 0 0 {name=MN14 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1070 0 1 {name=l205 lab=outp}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l206 lab=preset}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l207 lab=vcm}
C {devices/lab_pin.sym} 1020 1100 0 1 {name=l208 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1300 0 0 {name=MP14 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1270 0 1 {name=l209 lab=outp}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l210 lab=preset_b}
C {devices/lab_pin.sym} 1020 1330 0 1 {name=l211 lab=vcm}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l212 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1100 0 0 {name=MN15 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l213 lab=outn}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l214 lab=preset}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l215 lab=vcm}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l216 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1300 0 0 {name=MP15 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l217 lab=outn}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l218 lab=preset_b}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l219 lab=vcm}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l220 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1100 0 0 {name=MN16 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l221 lab=inp}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l222 lab=preset}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l223 lab=vcm}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l224 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1300 0 0 {name=MP16 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l225 lab=inp}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l226 lab=preset_b}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l227 lab=vcm}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l228 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1100 0 0 {name=MN17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l229 lab=inn}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l230 lab=preset}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l231 lab=vcm}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l232 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1300 0 0 {name=MP17 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l233 lab=inn}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l234 lab=preset_b}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l235 lab=vcm}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l236 lab=vdda}
