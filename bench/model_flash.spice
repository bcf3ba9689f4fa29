odile-stage model_flash: thresholds of the flash and of a scaled stage's comparators on a slow ramp

* five segments, one about each nominal threshold, each a lead-in and a ramp of 2 mV a strobe
* the thresholds of the reference pairs move by 25 mV and more between ss_cold and ff_hot
* the ramp only rises, because the comparators remember their last decision by a millivolt or more
* the latches resolve a 1 mV step only with tight tolerances
.option klu reltol=1e-5 vntol=1e-8

.param lead = 200n
.param ramp = 5u
.param span = 50m
.param segment = {lead + ramp}

* supplies and references straight from their sources
vvdda vdda 0 {vdd}
vvssa vssa 0 0
vvrefp vrefp 0 1.15
vvrefn vrefn 0 0.65
vvcm vcm 0 0.9

* strobe as ps_b and ph1e_b, rising at 51.5 ns + k 100 ns
vstrobe strobe_src 0 pulse(0 {vdd} 51n 1n 1n 49n 100n)
rstrobe strobe_src strobe 50

* differential input about vcm through 50 ohm, rising past -Vref/2, -Vref/4, 0, +Vref/4 and +Vref/2
vsrcp srcp 0 pwl(0 {0.9 + (-0.25 - span) / 2}
+ {lead} {0.9 + (-0.25 - span) / 2} {segment} {0.9 + (-0.25 + span) / 2}
+ {segment + lead} {0.9 + (-0.125 - span) / 2} {2 * segment} {0.9 + (-0.125 + span) / 2}
+ {2 * segment + lead} {0.9 + (-span) / 2} {3 * segment} {0.9 + span / 2}
+ {3 * segment + lead} {0.9 + (0.125 - span) / 2} {4 * segment} {0.9 + (0.125 + span) / 2}
+ {4 * segment + lead} {0.9 + (0.25 - span) / 2} {5 * segment} {0.9 + (0.25 + span) / 2})
vsrcn srcn 0 pwl(0 {0.9 - (-0.25 - span) / 2}
+ {lead} {0.9 - (-0.25 - span) / 2} {segment} {0.9 - (-0.25 + span) / 2}
+ {segment + lead} {0.9 - (-0.125 - span) / 2} {2 * segment} {0.9 - (-0.125 + span) / 2}
+ {2 * segment + lead} {0.9 - (-span) / 2} {3 * segment} {0.9 - span / 2}
+ {3 * segment + lead} {0.9 - (0.125 - span) / 2} {4 * segment} {0.9 - (0.125 + span) / 2}
+ {4 * segment + lead} {0.9 - (0.25 - span) / 2} {5 * segment} {0.9 - (0.25 + span) / 2})
rinp srcp vinp 50
rinn srcn vinn 50

* the flash, and the two comparators of a scaled stage as stage_scaled connects them
xflash vinp vinn vrefp vrefn vcm strobe f_lo f_mid f_hi vdda vssa flash2
xcmph vinp vinn vrefp vcm strobe h h_b vdda vssa comparator
xcmpl vinp vinn vrefn vcm strobe l l_b vdda vssa comparator

.control
save srcp srcn strobe f_lo f_mid f_hi h l
tran 0.5n 26u 0 2n
let vin = v(srcp) - v(srcn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vin strobe f_lo f_mid f_hi h l
.endc
.end
