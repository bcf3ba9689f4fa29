v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ibias diode, 12 units of 1 um so every leg is a whole number of units} -40 80 0 0 0.2 0.2 {}
T {load trim legs, 8 fixed units plus 1, 2 and 4 switched give (8 + c)/12} 380 80 0 0 0.2 0.2 {}
T {vcmref legs 3 times the vbp legs, 22.5 uA at code 1, the code that the trim writes, so every cmfb node slews inside the preset} 380 480 0 0 0.2 0.2 {}
T {load replicas at W 7.35 and 22.1, 22 % denser than the legs' share of W 9 and 27, for 22 % more current in every ota, so stage one settles after a full-scale step at ss, 1.71 V and 85 C} 380 -620 0 0 0.2 0.2 {}
T {tail replica in 1 um fingers as the tails, 4.6 uA at code 1} 1180 80 0 0 0.2 0.2 {}
T {cascode lines run from ibias untrimmed, so the input pair drain stays near 0.5 V at every code; vbcp's sink at L 1 halves its gate load on the ibias diode, so the lines settle within the preset at ss_cold; vbcp's diode at W 9 splits the headroom above a 1.15 V output between the PMOS cascodes and loads at 85 C and 1.71 V} 980 -620 0 0 0.2 0.2 {}
T {diode of lower overdrive on a high_po resistor, 30 uA for the L 0.75 cascode gates of ota_full; the diode alone rises 1 mV/K, so the resistor carries part of vbcn and the input pairs stay saturated at -40 C} 1780 80 0 0 0.2 0.2 {}
T {power-down clamps, minimum size for leakage} -40 700 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=trim0}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=trim1}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=trim2}
C {devices/opin.sym} -300 -400 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -300 -370 0 0 {name=p7 lab=vbcn}
C {devices/opin.sym} -300 -340 0 0 {name=p8 lab=vbcp}
C {devices/opin.sym} -300 -310 0 0 {name=p9 lab=vbp}
C {devices/opin.sym} -300 -280 0 0 {name=p10 lab=vcmref}
C {devices/iopin.sym} -300 -250 0 0 {name=p11 lab=vdda}
C {devices/iopin.sym} -300 -220 0 0 {name=p12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ng}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=2 W=12 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=ng}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=ng}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=2 W=8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=ng}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=t0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=ng}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=2 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=t1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=ng}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 L=2 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=t2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=ng}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l26 lab=trim0}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l27 lab=t0}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l28 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l30 lab=trim1}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l31 lab=t1}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l32 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l34 lab=trim2}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l35 lab=t2}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M10 L=2 W=24 nf=24 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l37 lab=vcmref}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 lab=ng}
C {devices/lab_pin.sym} 420 430 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 420 400 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M11 L=2 W=3 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 1 {name=l41 lab=u0}
C {devices/lab_pin.sym} 580 400 0 0 {name=l42 lab=ng}
C {devices/lab_pin.sym} 620 430 0 1 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 620 400 0 1 {name=l44 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M12 L=2 W=6 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l45 lab=u1}
C {devices/lab_pin.sym} 780 400 0 0 {name=l46 lab=ng}
C {devices/lab_pin.sym} 820 430 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 820 400 0 1 {name=l48 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M13 L=2 W=12 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l49 lab=u2}
C {devices/lab_pin.sym} 980 400 0 0 {name=l50 lab=ng}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l51 lab=vssa}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 1 {name=l53 lab=vcmref}
C {devices/lab_pin.sym} 580 200 0 0 {name=l54 lab=trim0}
C {devices/lab_pin.sym} 620 230 0 1 {name=l55 lab=u0}
C {devices/lab_pin.sym} 620 200 0 1 {name=l56 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l57 lab=vcmref}
C {devices/lab_pin.sym} 780 200 0 0 {name=l58 lab=trim1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l59 lab=u1}
C {devices/lab_pin.sym} 820 200 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l61 lab=vcmref}
C {devices/lab_pin.sym} 980 200 0 0 {name=l62 lab=trim2}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l63 lab=u2}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l64 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=M17 L=0.5 W=7.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l67 lab=vbp}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l68 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=M18 L=0.5 W=22.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l69 lab=vdda}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l70 lab=vcmref}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l71 lab=vcmref}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l72 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=M19 L=0.5 W=4.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l74 lab=vbp}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l75 lab=vbn}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M20 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l77 lab=vbn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l78 lab=vbn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l79 lab=vssa}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l80 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M21 L=1 W=24 nf=24 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l81 lab=vbcp}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l82 lab=ng}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l83 lab=vssa}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l84 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=M22 L=2 W=9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l85 lab=vdda}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l86 lab=vbcp}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l87 lab=vbcp}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l88 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M23 L=2 W=6 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l89 lab=pref}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l90 lab=ng}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l91 lab=vssa}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l92 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=M24 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l93 lab=vdda}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l94 lab=pref}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l95 lab=pref}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l96 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=M25 L=1 W=30 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l97 lab=vdda}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l98 lab=pref}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l99 lab=vbcn}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l100 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M26 L=4.6 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l101 lab=vbcn}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l102 lab=vbcn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l103 lab=vbcn_r}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l104 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l105 lab=ng}
C {devices/lab_pin.sym} -20 800 0 0 {name=l106 lab=en_b}
C {devices/lab_pin.sym} 20 830 0 1 {name=l107 lab=vssa}
C {devices/lab_pin.sym} 20 800 0 1 {name=l108 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 770 0 1 {name=l109 lab=vbn}
C {devices/lab_pin.sym} 180 800 0 0 {name=l110 lab=en_b}
C {devices/lab_pin.sym} 220 830 0 1 {name=l111 lab=vssa}
C {devices/lab_pin.sym} 220 800 0 1 {name=l112 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l113 lab=vbcn}
C {devices/lab_pin.sym} 380 800 0 0 {name=l114 lab=en_b}
C {devices/lab_pin.sym} 420 830 0 1 {name=l115 lab=vssa}
C {devices/lab_pin.sym} 420 800 0 1 {name=l116 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 1 {name=l117 lab=vdda}
C {devices/lab_pin.sym} 580 800 0 0 {name=l118 lab=en}
C {devices/lab_pin.sym} 620 830 0 1 {name=l119 lab=vbp}
C {devices/lab_pin.sym} 620 800 0 1 {name=l120 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l121 lab=vdda}
C {devices/lab_pin.sym} 780 800 0 0 {name=l122 lab=en}
C {devices/lab_pin.sym} 820 830 0 1 {name=l123 lab=vcmref}
C {devices/lab_pin.sym} 820 800 0 1 {name=l124 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l125 lab=vdda}
C {devices/lab_pin.sym} 980 800 0 0 {name=l126 lab=en}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l127 lab=vbcp}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l128 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l129 lab=vdda}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l130 lab=en}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l131 lab=pref}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l132 lab=vdda}
C {sky130_stdcells/inv_1.sym} 1500 800 0 0 {name=x1 VGND=vssa VNB=vssa VPB=vdda VPWR=vdda prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l133 lab=en}
C {devices/lab_pin.sym} 1540 800 0 1 {name=l134 lab=en_b}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 300 0 0 {name=R1 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l135 lab=vbcn_r}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l136 lab=vssa}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l137 lab=vssa}
