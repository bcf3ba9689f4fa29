* supplies, references, bias, enable, preset and phases for a block bench
* trim pins and signal inputs come from the deck

* supplies and references
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 0.5
vvddd vddd_src 0 {vdd}
rvddd vddd_src vddd 0.5
vvssd vssd 0 0
vvssa vssa 0 0
vvrefp vrefp_src 0 1.15
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 0.65
rvrefn vrefn_src vrefn 50
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50

* bias current from a kit PMOS mirror at vdd
vvibias ibias_sup 0 {vdd}
iibias pmirror 0 10u
xpdiode pmirror pmirror ibias_sup ibias_sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xpmirror ibias pmirror ibias_sup ibias_sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* enable
ven en_src 0 dc {vdd} pwl(0 0 10n 0 11n {vdd})
ren en_src en 50

xbias ibias en trim0 trim1 trim2 vbn vbcn vbcp vbp vcmref vdda vssa bias

* preset for 300 ns, then 10 MHz phases through 50 ohm
* op and ac see the dc values, which a control section can set to the phase under test
vpreset preset_src 0 dc 0 pwl(0 {vdd} 300n {vdd} 301n 0)
rpreset preset_src preset 50
vpreset_b preset_b_src 0 dc {vdd} pwl(0 0 300n 0 301n {vdd})
rpreset_b preset_b_src preset_b 50
vph1 ph1_src 0 dc 0 pulse(0 {vdd} 302n 1n 1n 45n 100n)
rph1 ph1_src ph1 50
vph1_b ph1_b_src 0 dc {vdd} pulse({vdd} 0 302n 1n 1n 45n 100n)
rph1_b ph1_b_src ph1_b 50
vph1e ph1e_src 0 dc 0 pulse(0 {vdd} 302n 1n 1n 44.3n 100n)
rph1e ph1e_src ph1e 50
vph1e_b ph1e_b_src 0 dc {vdd} pulse({vdd} 0 302n 1n 1n 44.3n 100n)
rph1e_b ph1e_b_src ph1e_b 50
vph2 ph2_src 0 dc 0 pulse(0 {vdd} 352n 1n 1n 45n 100n)
rph2 ph2_src ph2 50
vph2_b ph2_b_src 0 dc {vdd} pulse({vdd} 0 352n 1n 1n 45n 100n)
rph2_b ph2_b_src ph2_b 50
vph2e ph2e_src 0 dc 0 pulse(0 {vdd} 352n 1n 1n 44.3n 100n)
rph2e ph2e_src ph2e 50
vph2e_b ph2e_b_src 0 dc {vdd} pulse({vdd} 0 352n 1n 1n 44.3n 100n)
rph2e_b ph2e_b_src ph2e_b 50
