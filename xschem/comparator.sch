v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signal pair, 9 mV offset sigma at tt} -40 -120 0 0 0.2 0.2 {}
T {reference pair, half the signal pair} 360 -120 0 0 0.2 0.2 {}
T {one long tail per input device, so the pair weights follow the tail ratio at every reference common mode} -40 140 0 0 0.2 0.2 {}
T {reference tails 0.6 of the signal tails, trimming the threshold to 120 and 255 mV} 360 300 0 0 0.2 0.2 {}
T {latch} -40 380 0 0 0.2 0.2 {}
T {reset, no static current while clk is low. The PMOS are hvt, because they sit off across vdda while clk stays high in power-down} -40 780 0 0 0.2 0.2 {}
T {buffers keep the latch load independent of the held state, hvt PMOS against the same leakage} -40 980 0 0 0.2 0.2 {}
T {nor latch holds the decision through reset} -40 1180 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -400 40 0 0 {name=p7 lab=outn}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=vdda}
C {devices/iopin.sym} -400 120 0 0 {name=p9 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=pp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=s1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=pn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=s2}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=pp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=refn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=s3}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M4 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=pn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=refp}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=s4}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=s1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M6 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l21 lab=s2}
C {devices/lab_pin.sym} 180 200 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 220 230 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 220 200 0 1 {name=l24 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M7 L=1 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l25 lab=s3}
C {devices/lab_pin.sym} 380 200 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 420 230 0 1 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 420 200 0 1 {name=l28 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M8 L=1 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 1 {name=l29 lab=s4}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 620 230 0 1 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 620 200 0 1 {name=l32 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 lab=xp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=xn}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 lab=pp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 570 0 1 {name=l37 lab=xn}
C {devices/lab_pin.sym} 180 600 0 0 {name=l38 lab=xp}
C {devices/lab_pin.sym} 220 630 0 1 {name=l39 lab=pn}
C {devices/lab_pin.sym} 220 600 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 420 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} -20 450 0 0 {name=l42 lab=xn}
C {devices/lab_pin.sym} 20 480 0 1 {name=l43 lab=xp}
C {devices/lab_pin.sym} 20 450 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 450 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 420 0 1 {name=l45 lab=vdda}
C {devices/lab_pin.sym} 180 450 0 0 {name=l46 lab=xp}
C {devices/lab_pin.sym} 220 480 0 1 {name=l47 lab=xn}
C {devices/lab_pin.sym} 220 450 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 850 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 820 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} -20 850 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 20 880 0 1 {name=l51 lab=xp}
C {devices/lab_pin.sym} 20 850 0 1 {name=l52 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 850 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 820 0 1 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 180 850 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 220 880 0 1 {name=l55 lab=xn}
C {devices/lab_pin.sym} 220 850 0 1 {name=l56 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 850 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 820 0 1 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 380 850 0 0 {name=l58 lab=clk}
C {devices/lab_pin.sym} 420 880 0 1 {name=l59 lab=pp}
C {devices/lab_pin.sym} 420 850 0 1 {name=l60 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 850 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 820 0 1 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 580 850 0 0 {name=l62 lab=clk}
C {devices/lab_pin.sym} 620 880 0 1 {name=l63 lab=pn}
C {devices/lab_pin.sym} 620 850 0 1 {name=l64 lab=vdda}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1050 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l65 lab=vdda}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l66 lab=xp}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l67 lab=sp}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l68 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1130 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l69 lab=sp}
C {devices/lab_pin.sym} -20 1130 0 0 {name=l70 lab=xp}
C {devices/lab_pin.sym} 20 1160 0 1 {name=l71 lab=vssa}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l72 lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1050 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1020 0 1 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 180 1050 0 0 {name=l74 lab=xn}
C {devices/lab_pin.sym} 220 1080 0 1 {name=l75 lab=sn}
C {devices/lab_pin.sym} 220 1050 0 1 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 1130 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l77 lab=sn}
C {devices/lab_pin.sym} 180 1130 0 0 {name=l78 lab=xn}
C {devices/lab_pin.sym} 220 1160 0 1 {name=l79 lab=vssa}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l80 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l81 lab=vdda}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l82 lab=sn}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l83 lab=ap}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l84 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 1350 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l85 lab=ap}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l86 lab=outn}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l87 lab=outp}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l88 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1450 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l89 lab=outp}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l90 lab=sn}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l91 lab=vssa}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l92 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 150 1450 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 170 1420 0 1 {name=l93 lab=outp}
C {devices/lab_pin.sym} 130 1450 0 0 {name=l94 lab=outn}
C {devices/lab_pin.sym} 170 1480 0 1 {name=l95 lab=vssa}
C {devices/lab_pin.sym} 170 1450 0 1 {name=l96 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 1250 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1220 0 1 {name=l97 lab=vdda}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l98 lab=sp}
C {devices/lab_pin.sym} 420 1280 0 1 {name=l99 lab=an}
C {devices/lab_pin.sym} 420 1250 0 1 {name=l100 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 1350 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1320 0 1 {name=l101 lab=an}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l102 lab=outp}
C {devices/lab_pin.sym} 420 1380 0 1 {name=l103 lab=outn}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l104 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 1450 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1420 0 1 {name=l105 lab=outn}
C {devices/lab_pin.sym} 380 1450 0 0 {name=l106 lab=sp}
C {devices/lab_pin.sym} 420 1480 0 1 {name=l107 lab=vssa}
C {devices/lab_pin.sym} 420 1450 0 1 {name=l108 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 550 1450 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 570 1420 0 1 {name=l109 lab=outn}
C {devices/lab_pin.sym} 530 1450 0 0 {name=l110 lab=outp}
C {devices/lab_pin.sym} 570 1480 0 1 {name=l111 lab=vssa}
C {devices/lab_pin.sym} 570 1450 0 1 {name=l112 lab=vssa}
